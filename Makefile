# ravtrim build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(sort $(wildcard signoff/*.toml))
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all test unit signoff trim sweep review sizing tables clean

all: test

# Python tests, then every sign-off configuration whole
test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	@echo "open items in signoff/pending:"; cat signoff/pending
	@set -e; for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# trim procedure at one corner on the transistors
trim:
	$(SIGNOFF) sim signoff/ravtrim.toml trim --corner $(CORNER)

# exhaustive schematic sweep: 16 codes, three corners, VDD in five steps
sweep:
	@set -e; for corner in tt ss ff; do \
	  $(SIGNOFF) sim signoff/ravtrim.toml sweep --corner $$corner --at vdd=0.3,0.54,0.78,1.02,1.26 | tee build/sweep.$$corner.log; \
	done

# design-review benches, once each at typical
review:
	@set -e; for bench in network stack_qv sampler_timing strobe_phase threshold strongarm_hold parked; do \
	  $(SIGNOFF) sim signoff/ravtrim.toml $$bench --corner tt | tee build/review.$$bench.log; \
	done

# kit tables and stage sizing
tables:
	$(PYTHON) -m ravtrim.tables

sizing:
	$(PYTHON) -m ravtrim.sizing

clean:
	rm -rf build
