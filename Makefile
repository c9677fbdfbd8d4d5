# Arophase

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/arophase.toml

.DEFAULT_GOAL := all
.PHONY: all sim test check signoff logic flow mismatch model-mismatch power-sweep crossings ground-sweep clean

all: netlists ctrl layout model

include mk/xschem.mk
include mk/ctrl.mk
include mk/layout.mk
include mk/model.mk

# run the rf, tran and board benches at the typical corner, side by side
sim: netlists layout
	$(SIGNOFF) sim $(CONFIG) rf tran board --corner tt --samples 0

# unit tests of the trim, the measurements, the records and the logic
test:
	$(PYTHON) -m pytest -q tests

# rebuild the generated views and compare them with the committed ones
check: check-netlists check-ctrl

signoff:
	$(SIGNOFF) run $(CONFIG)

# run the lna_ctrl testbench on the RTL
logic:
	$(PYTHON) benches/logic.py --dir build/logic

# place and route lna_ctrl with the stock flow into build/flow
flow:
	sh flow/run.sh build/flow

# Longer records, outside CI; failures are recorded, not fatal
MISMATCH_SAMPLES ?= 30
MISMATCH_CORNERS ?= tt ff_cold
MISMATCH_DIR = build/mismatch

mismatch: netlists layout
	@rm -rf $(MISMATCH_DIR) && mkdir -p $(MISMATCH_DIR)/runs
	@for corner in $(MISMATCH_CORNERS); do \
	  echo "mismatch: rf at $$corner, $(MISMATCH_SAMPLES) samples"; \
	  $(SIGNOFF) sim $(CONFIG) rf --corner $$corner --samples $(MISMATCH_SAMPLES) > $(MISMATCH_DIR)/$$corner.log 2>&1; \
	  echo "mismatch: signoff sim ended with exit $$? at $$corner"; \
	  cp -r build/signoff/arophase.sim.rf/spec/rf/. $(MISMATCH_DIR)/runs/; \
	done
	$(PYTHON) scripts/mismatch_record.py $(MISMATCH_DIR)/runs $(MISMATCH_CORNERS) > $(MISMATCH_DIR)/record.md
	@echo "mismatch: record in $(MISMATCH_DIR)/record.md"
	$(PYTHON) scripts/mismatch_spread.py $(MISMATCH_DIR)/runs tt model/mismatch_spread.csv
	@echo "mismatch: tester-table spread at tt in model/mismatch_spread.csv"

# The model at tt drawn over the spread that make mismatch recorded, each draw trimmed
MODEL_DRAWS ?= 1000
MODEL_MISMATCH_DIR = build/model_mismatch

model-mismatch: netlists layout model
	@rm -rf $(MODEL_MISMATCH_DIR) && mkdir -p $(MODEL_MISMATCH_DIR)
	$(SIGNOFF) sim $(CONFIG) model --corner tt > $(MODEL_MISMATCH_DIR)/model_tt.log 2>&1
	cp build/signoff/arophase.sim.model/spec/model/tt/model.json $(MODEL_MISMATCH_DIR)/
	$(PYTHON) scripts/model_mismatch.py $(MODEL_MISMATCH_DIR)/model.json model/mismatch_spread.csv \
	  $(MODEL_MISMATCH_DIR) --draws $(MODEL_DRAWS) --command "make model-mismatch"
	@echo "model-mismatch: record in $(MODEL_MISMATCH_DIR)/record.md"

# Input P1dB and IIP3 of every mode at tt; a failed run is recorded, then fails the target
POWER_DIR = build/power
POWER_RUN = build/signoff/power-arophase.sim.power/spec/power/tt

power-sweep: netlists layout
	@rm -rf $(POWER_DIR)/run $(POWER_RUN) && mkdir -p $(POWER_DIR)
	@echo "power-sweep: signoff sim sweeps/power.toml power --corner tt"
	@$(SIGNOFF) sim sweeps/power.toml power --corner tt > $(POWER_DIR)/sim.log 2>&1; \
	  status=$$?; echo "power-sweep: signoff sim ended with exit $$status"; \
	  if [ -d $(POWER_RUN) ]; then cp -r $(POWER_RUN) $(POWER_DIR)/run; fi; \
	  $(PYTHON) scripts/power_record.py $(POWER_DIR)/run/command.log $$status \
	    --record $(POWER_DIR)/record.md --csv model/compression.csv

# Each block's shortest bench once at each crossing of the ranges
CROSSING_BENCHES ?= lna_input:loop lna_core:gain lna_load:impedance lna_output:pad lna_bias:mirror lna_decap:filter arophase:rf
CROSSING_CORNERS ?= x_slow_cold x_fast_hot_low x_ss_low_rc x_ff_high_rc
CROSSING_DIR = build/crossings

crossings: netlists layout
	@rm -rf $(CROSSING_DIR) && mkdir -p $(CROSSING_DIR)
	@for pair in $(CROSSING_BENCHES); do \
	  config=$${pair%%:*}; bench=$${pair##*:}; \
	  for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim crossings/$$config.toml $$bench --corner $$corner --samples 0 \
	      > $(CROSSING_DIR)/$$config.$$corner.log 2>&1; \
	    echo "crossings: $$config $$bench $$corner exit $$?"; \
	    grep -E "^(row|$$bench )" $(CROSSING_DIR)/$$config.$$corner.log | sed 's/^/  /'; \
	  done; \
	done | tee $(CROSSING_DIR)/record.txt

# K, S11 and supply rejection of the rf bench against the inductance from each
# ground pin to the board in turn (VSS, VSSC, VSSO, and VSSF1 and VSSF2
# together), the others at the board's 0.1 nH, every corner
GROUND_NH ?= 0,0.05,0.1,0.15,0.2,0.5,1
GROUND_PARAMETERS ?= ground_nh ground_core_nh ground_out_nh ground_filter_nh
GROUND_CORNERS ?= tt ss_hot ss_cold ff_cold
GROUND_JOBS ?= 5
GROUND_DIR = build/ground

ground-sweep: netlists layout
	@rm -rf $(GROUND_DIR) && mkdir -p $(GROUND_DIR)/runs
	@for parameter in $(GROUND_PARAMETERS); do for corner in $(GROUND_CORNERS); do \
	  echo "ground-sweep: rf at $$corner, $$parameter = $(GROUND_NH)"; \
	  $(SIGNOFF) sim $(CONFIG) rf --corner $$corner --samples 0 -j $(GROUND_JOBS) --at $$parameter=$(GROUND_NH) \
	    --out $(GROUND_DIR)/$$parameter.$$corner > $(GROUND_DIR)/$$parameter.$$corner.log 2>&1; \
	  echo "ground-sweep: signoff sim ended with exit $$? at $$corner"; \
	  cp -r $(GROUND_DIR)/$$parameter.$$corner/spec/rf/. $(GROUND_DIR)/runs/; \
	done; done
	$(PYTHON) scripts/ground_record.py $(GROUND_DIR)/runs > $(GROUND_DIR)/record.md
	@echo "ground-sweep: record in $(GROUND_DIR)/record.md"

clean:
	rm -rf build
