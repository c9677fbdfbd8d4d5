# Arophase

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/arophase.toml

.DEFAULT_GOAL := all
.PHONY: all sim test check signoff mismatch crossings clean

all: netlists ctrl layout

include mk/xschem.mk
include mk/ctrl.mk
include mk/layout.mk

# run the rf and tran benches at the typical corner
sim: netlists
	$(SIGNOFF) sim $(CONFIG) rf --corner tt
	$(SIGNOFF) sim $(CONFIG) tran --corner tt

# unit tests of the trim, the measurements, the records and the logic
test:
	$(PYTHON) -m pytest -q tests

# rebuild the generated views and compare them with the committed ones
check: check-netlists check-ctrl

signoff:
	$(SIGNOFF) run $(CONFIG)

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

# Each block's shortest bench once at each crossing of the ranges
CROSSING_BENCHES ?= lna_core:gain lna_load:impedance lna_bias:mirror lna_decap:filter arophase:rf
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

clean:
	rm -rf build
