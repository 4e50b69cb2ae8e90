# ravtrim build and sign-off

SYSTEM_PYTHON ?= python3
SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
PACKAGES := numpy scipy matplotlib pytest
CONFIGS := $(sort $(wildcard signoff/*.toml))
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
LAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(filter-out layout/kit.py,$(wildcard layout/*.py)))

# Put the project environment first, so that the benches' python3 is its own
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all test unit layout signoff record trim sweep review search sizing tables plots clean

all: test

# Python environment with the packages that the project imports
$(STAMP): pyproject.toml
	@echo "making the Python environment in $(VENV)"
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q $(PACKAGES)
	@touch $@

# Python tests, then every sign-off configuration whole
test: unit signoff

unit: $(STAMP)
	$(PYTHON) -m pytest -v tests

# drawn core: one KLayout script a block, each writing its GDS and picture
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/kit.py
	@test -n "$(LAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set: point it at a Python with the klayout module" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2" >&2; exit 1; }
	$(LAYOUT_PYTHON) $<

signoff: $(STAMP) layout
	@echo "open items in signoff/pending:"; cat signoff/pending
	@set -e; for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# sign-off figures into the datasheet and bench times into the records, from the runs of make signoff
record: $(STAMP)
	$(PYTHON) -m ravtrim.signoff_record

# trim procedure at one corner on the transistors, following the bench's log
# signoff sim prints only when the bench ends, so the bench's own log is
# followed while it runs.
TRIM_OUT := build/trim
trim: $(STAMP) layout
	@mkdir -p build
	@echo "trim bench at $(CORNER): results in $(TRIM_OUT), progress from $(TRIM_OUT)/spec/trim/$(CORNER)/command.log"
	@$(SIGNOFF) sim signoff/ravtrim.toml trim --corner $(CORNER) -j 3 --out $(TRIM_OUT) > build/trim.log 2>&1 & pid=$$!; \
	  tail -F --pid=$$pid -n +1 $(TRIM_OUT)/spec/trim/$(CORNER)/command.log 2>/dev/null; \
	  wait $$pid; status=$$?; cat build/trim.log; exit $$status

# exhaustive schematic sweep: 16 codes, three corners, VDD in five steps, with the
# model beside it, then the extracted core at each corner's supply
sweep: $(STAMP) layout
	@mkdir -p build/sweep
	@set -e; for corner in tt ss ff; do \
	  $(SIGNOFF) sim signoff/ravtrim.toml sweep --schematic --corner $$corner --at vdd=0.3,0.54,0.78,1.02,1.26 \
	    -j 1 --out build/sweep/$$corner | tee build/sweep/$$corner.log; \
	  $(SIGNOFF) sim signoff/ravtrim.toml model --schematic --corner $$corner \
	    -j 1 --out build/sweep/model_$$corner | tee build/sweep/model_$$corner.log; \
	done
	$(SIGNOFF) sim signoff/ravtrim.toml sweep --corner tt,ss,ff -j 1 --out build/sweep/extracted \
	  | tee build/sweep/extracted.log
	$(SIGNOFF) sim signoff/ravtrim.toml model --corner tt,ss,ff -j 3 --out build/sweep/model_extracted \
	  | tee build/sweep/model_extracted.log
	$(PYTHON) -m ravtrim.sweep_record

# design-review benches, once each at typical
review: $(STAMP)
	@mkdir -p build
	@set -e; for bench in network stack_qv bank_split sampler_timing strobe_phase threshold strongarm_hold parked; do \
	  $(SIGNOFF) sim signoff/ravtrim.toml $$bench --corner tt | tee build/review.$$bench.log; \
	done

# kit tables and stage sizing
tables: $(STAMP)
	$(PYTHON) -m ravtrim.tables

sizing: $(STAMP)
	$(PYTHON) -m ravtrim.sizing

# datasheet plots from a finished trim run and the extracted code sweep
plots: $(STAMP)
	$(PYTHON) -m ravtrim.plots --run $(or $(RUN),$(TRIM_OUT)) --sweep $(or $(SWEEP),build/sweep/extracted)

clean:
	rm -rf build

# stage operating-point search on transistors, recorded in doc/records.rst
search: $(STAMP)
	$(PYTHON) -m ravtrim.search --count $(or $(COUNT),24) --workers $(or $(WORKERS),4)
