# Arophase

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/arophase.toml

.DEFAULT_GOAL := all
.PHONY: all sim test check signoff clean

all: netlists ctrl

include mk/xschem.mk
include mk/ctrl.mk
include mk/layout.mk

# run the rf and tran benches at the typical corner
sim: netlists
	$(SIGNOFF) sim $(CONFIG) rf --corner tt
	$(SIGNOFF) sim $(CONFIG) tran --corner tt

# unit tests of the trim, measurements, schematics and logic
test:
	$(PYTHON) -m pytest -q tests

# rebuild the generated views and compare them with the committed ones
check: check-netlists check-ctrl

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
