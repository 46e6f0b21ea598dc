# OLODAC build and test

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists check-generated cosim sim pytest pytest-extracted test signoff layout extract crossings mismatch seed plots clean

all: netlists cosim

include logic/Makefile.inc
include flow/Makefile.inc

SEQUENCES := function carry glitch power settle agree

# Regenerate the array netlist and the code sequences
netlists: cells/dac_core.spice $(SEQUENCES:%=benches/codes_%.inc)

benches/codes_%.inc: scripts/gen_codes.py olodac/sequences.py
	$(PYTHON) scripts/gen_codes.py $* $@

cells/dac_core.spice: scripts/gen_dac_core.py
	$(PYTHON) scripts/gen_dac_core.py $@

# Draw dac_core with the kit's PCells
layout: build/gds/dac_core.gds

build/gds/dac_core.gds: layout/dac_core.py scripts/gen_dac_core.py
	$(PYTHON_EXE) layout/dac_core.py

# Extract dac_core and merge the drivers' fingers back into the schematic's devices.
# The extraction runs with merged= because signoff refuses a listed netlist that
# does not exist yet.
extract: build/extracted/dac_core_merged.spice

build/extracted/dac_core_merged.spice: build/gds/dac_core.gds cells/dac_core.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/dac_core.toml dac_core -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/dac_core.spice $@

# Compare the committed generated files with fresh ones
check-generated:
	@mkdir -p build/generated
	$(PYTHON) scripts/gen_dac_core.py build/generated/dac_core.spice
	diff -u cells/dac_core.spice build/generated/dac_core.spice
	@for name in $(SEQUENCES); do \
	  $(PYTHON) scripts/gen_codes.py $$name build/generated/codes_$$name.inc || exit 1; \
	  diff -u benches/codes_$$name.inc build/generated/codes_$$name.inc || exit 1; \
	done
	@echo "check-generated: the array netlist and code sequences match their generators"

# Run the whole circuit with its logic at typical
sim: cosim
	$(SIGNOFF) sim signoff/olodac.toml function --corner tt

# Run the unit tests, and the tests of the extracted dac_core after its extraction.
# A skipped test fails either run.
pytest:
	$(PYTHON) -m pytest -v --fail-on-skip -m "not extracted" tests

pytest-extracted: extract
	$(PYTHON) -m pytest -v --fail-on-skip -m extracted tests

# Sign off every configuration in signoff/
# The configurations run side by side, because the block's run is short and
# leaves cores free. Each log is printed whole once its run ends.
signoff: cosim layout extract
	@mkdir -p build/logs
	@for config in $(RUNS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff: starting $$config"; \
	  ( $(SIGNOFF) run $$config > build/logs/signoff-$$name.log 2>&1; \
	    echo $$? > build/logs/signoff-$$name.status ) & \
	done; \
	wait; \
	failed=0; \
	for config in $(RUNS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff: $$config"; \
	  cat build/logs/signoff-$$name.log; \
	  status=$$(cat build/logs/signoff-$$name.status 2>/dev/null || echo missing); \
	  if [ "$$status" != 0 ]; then echo "signoff: $$config exited with $$status"; failed=1; fi; \
	done; \
	exit $$failed

test: check-generated cosim pytest pytest-extracted signoff

# Sweeps outside CI, written into doc/crossings.rst
crossings: cosim
	$(PYTHON) scripts/sweeps.py crossings

mismatch: cosim layout extract
	$(PYTHON) scripts/sweeps.py mismatch

seed: cosim layout extract
	$(PYTHON) scripts/sweeps.py seed

# Draw the datasheet's plots from the last signoff run of the whole circuit
plots:
	$(PYTHON) scripts/plots.py --run build/signoff/olodac --corner tt

clean:
	rm -rf build
