# Block schematics and netlists

xschem_outer_goal := $(.DEFAULT_GOAL)

XSCHEM ?= xschem
XSCHEM_SCHEMATIC_DIR ?= xschem
XSCHEM_NETLIST_DIR ?= spice
XSCHEM_BUILD ?= build/xschem
XSCHEM_BLOCKS ?= $(sort $(basename $(notdir $(wildcard $(XSCHEM_SCHEMATIC_DIR)/*.sch))))

XSCHEM_HOME = $(XSCHEM_BUILD)/home
XSCHEM_CHECK_DIR = $(XSCHEM_BUILD)/check
XSCHEM_NETLISTS = $(XSCHEM_BLOCKS:%=$(XSCHEM_NETLIST_DIR)/%.spice)
XSCHEM_CHECK_NETLISTS = $(XSCHEM_BLOCKS:%=$(XSCHEM_CHECK_DIR)/spice/%.spice)
XSCHEM_RC = xschem/xschemrc

# Keep undo in memory, because many runs started in the same second can clash on disk
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEM_RC)
XSCHEM_TCL = set top_is_subckt 1; set undo_type memory

.PHONY: netlists check-netlists xschem-force

netlists: $(XSCHEM_NETLISTS)

# Netlist a schematic. xschem can exit 1 without a netlist when HOME has no .xschem
# folder, so it runs with its own HOME under build/. It exits non-zero on a missing
# symbol. The sch_path line is rewritten so that the file holds no absolute path.
define xschem-netlist
@mkdir -p $(XSCHEM_HOME)/.xschem $(XSCHEM_BUILD)/raw/$(@D) $(@D)
@rm -f $(XSCHEM_BUILD)/raw/$(@D)/$*.spice
HOME=$(abspath $(XSCHEM_HOME)) $(XSCHEM) $(XSCHEM_FLAGS) --tcl '$(XSCHEM_TCL)' -o $(XSCHEM_BUILD)/raw/$(@D) -N $*.spice $<
@test -s $(XSCHEM_BUILD)/raw/$(@D)/$*.spice || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
@{ echo '* Written by xschem from $(XSCHEM_SCHEMATIC_DIR)/$*.sch by make netlists. Do not edit.'; \
  sed -e 's|^\*\* sch_path: .*|** sch_path: $(XSCHEM_SCHEMATIC_DIR)/$*.sch|' $(XSCHEM_BUILD)/raw/$(@D)/$*.spice; } > $@
endef

$(XSCHEM_NETLISTS): $(XSCHEM_NETLIST_DIR)/%.spice: $(XSCHEM_SCHEMATIC_DIR)/%.sch $(XSCHEM_RC)
	$(call xschem-netlist)

$(XSCHEM_CHECK_NETLISTS): $(XSCHEM_CHECK_DIR)/spice/%.spice: $(XSCHEM_SCHEMATIC_DIR)/%.sch xschem-force
	$(call xschem-netlist)

# Netlist every schematic into build/ and compare it with the committed file
check-netlists: $(XSCHEM_CHECK_NETLISTS)
	@test -n "$(XSCHEM_BLOCKS)" || { echo "check-netlists: no schematics in $(XSCHEM_SCHEMATIC_DIR)" >&2; exit 1; }
	@status=0; \
	for block in $(XSCHEM_BLOCKS); do \
	  committed=$(XSCHEM_NETLIST_DIR)/$$block.spice; \
	  if [ ! -f $$committed ]; then echo "check-netlists: $$committed is missing, run make netlists" >&2; status=1; \
	  elif cmp -s $$committed $(XSCHEM_CHECK_DIR)/spice/$$block.spice; then echo "check-netlists: $$committed up to date"; \
	  else echo "check-netlists: $$committed differs from a fresh run, run make netlists" >&2; \
	    diff -u $$committed $(XSCHEM_CHECK_DIR)/spice/$$block.spice | head -n 40 >&2; status=1; fi; \
	done; \
	for file in $(wildcard $(XSCHEM_NETLIST_DIR)/*.spice); do \
	  block=$$(basename $${file%.*}); \
	  case " $(XSCHEM_BLOCKS) " in *" $$block "*) continue;; esac; \
	  if head -n 1 $$file | grep -q 'Written by xschem from'; then \
	    echo "check-netlists: $$file is written by xschem but has no schematic in $(XSCHEM_SCHEMATIC_DIR)" >&2; status=1; \
	  fi; \
	done; \
	exit $$status

# Leave the outer default goal alone, run netlists when used on its own
ifeq ($(firstword $(MAKEFILE_LIST)),$(lastword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := netlists
else
.DEFAULT_GOAL := $(xschem_outer_goal)
endif
