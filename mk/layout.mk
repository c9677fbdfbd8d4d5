# Drawn blocks: one Magic script a block, written into build/layout/NAME/

MAGIC ?= magic
LAYOUT_DIR ?= layout
LAYOUT_BUILD ?= build/layout
LAYOUT_BLOCKS ?= $(sort $(basename $(notdir $(wildcard $(LAYOUT_DIR)/*.tcl))))
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_FLAGS = -dnull -noconsole -rcfile $(MAGIC_RC)

.PHONY: layout layout-plots

layout: $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT_BUILD)/$(block)/$(block).gds)

# Draw the block, then write its GDS from the saved views
define layout-block
$(LAYOUT_BUILD)/$(1)/$(1).gds: $(LAYOUT_DIR)/$(1).tcl
	@test -n "$$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	@rm -rf $(LAYOUT_BUILD)/$(1) && mkdir -p $(LAYOUT_BUILD)/$(1)
	cd $(LAYOUT_BUILD)/$(1) && $$(MAGIC) $$(MAGIC_FLAGS) $$(abspath $$<) </dev/null > draw.out 2>&1 || { tail -n 20 draw.out >&2; exit 1; }
	@test -s $(LAYOUT_BUILD)/$(1)/$(1).mag || { echo "layout: $$< wrote no $(1).mag" >&2; tail -n 20 $(LAYOUT_BUILD)/$(1)/draw.out >&2; exit 1; }
	cd $(LAYOUT_BUILD)/$(1) && printf 'load $(1)\ngds write $(1).gds\nquit -noprompt\n' > gds.tcl && \
	  $$(MAGIC) $$(MAGIC_FLAGS) gds.tcl </dev/null > gds.out 2>&1 || { tail -n 20 gds.out >&2; exit 1; }
	@test -s $$@ || { echo "layout: no GDS for $(1)" >&2; exit 1; }
endef
$(foreach block,$(LAYOUT_BLOCKS),$(eval $(call layout-block,$(block))))

# Draw a picture of each built block into doc/plots
layout-plots:
	@test -n "$(PYTHON_EXE)" || { echo "layout-plots: PYTHON_EXE is not set (it needs the klayout module)" >&2; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_BLOCKS)
