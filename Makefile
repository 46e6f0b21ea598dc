# OLODAC build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists check-generated cosim sim pytest test signoff clean

all: netlists cosim

include logic/Makefile.inc

# Regenerate the array netlist
netlists: cells/dac_core.spice

cells/dac_core.spice: scripts/gen_dac_core.py
	$(PYTHON) scripts/gen_dac_core.py $@

# Compare the committed array netlist with a fresh one
check-generated:
	@mkdir -p build/generated
	$(PYTHON) scripts/gen_dac_core.py build/generated/dac_core.spice
	diff -u cells/dac_core.spice build/generated/dac_core.spice
	@echo "check-generated: cells/dac_core.spice matches its generator"

# Run the whole circuit with its logic at typical
sim: cosim
	$(SIGNOFF) sim signoff/olodac.toml function --corner tt

pytest:
	$(PYTHON) -m pytest -v tests

# Sign off every configuration in signoff/
signoff: cosim
	@for config in $(RUNS); do \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: check-generated cosim pytest signoff

clean:
	rm -rf build
