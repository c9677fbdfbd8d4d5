# Drawn blocks: one Magic script a block, written into build/layout/NAME/

MAGIC ?= magic
LAYOUT_DIR ?= layout
LAYOUT_BUILD ?= build/layout
LAYOUT_BLOCKS ?= $(sort $(basename $(notdir $(wildcard $(LAYOUT_DIR)/*.tcl))))
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_FLAGS = -dnull -noconsole -rcfile $(MAGIC_RC)

.PHONY: layout

layout: $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%/%.gds)

# Draw the block, then write its GDS from the saved views
$(LAYOUT_BUILD)/%/%.gds: $(LAYOUT_DIR)/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	@rm -rf $(LAYOUT_BUILD)/$* && mkdir -p $(LAYOUT_BUILD)/$*
	cd $(LAYOUT_BUILD)/$* && $(MAGIC) $(MAGIC_FLAGS) $(abspath $<) </dev/null > draw.out 2>&1 || { tail -n 20 draw.out >&2; exit 1; }
	@test -s $(LAYOUT_BUILD)/$*/$*.mag || { echo "layout: $< wrote no $*.mag" >&2; tail -n 20 $(LAYOUT_BUILD)/$*/draw.out >&2; exit 1; }
	cd $(LAYOUT_BUILD)/$* && printf 'load $*\ngds write $*.gds\nquit -noprompt\n' > gds.tcl && \
	  $(MAGIC) $(MAGIC_FLAGS) gds.tcl </dev/null > gds.out 2>&1 || { tail -n 20 gds.out >&2; exit 1; }
	@test -s $@ || { echo "layout: no GDS for $*" >&2; exit 1; }
