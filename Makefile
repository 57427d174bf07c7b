# Brequa: build every case of tests/cases/ into build/, test it, sign it off.
#   make         venv from pyproject.toml, then build/gds, build/spice, build/lef for every case
#   make test    pytest, then signoff run signoff/primitives.toml, then the pending list
#   make bench   build time of every case (scripts/bench_build.py); not a test
#   make clean   remove build/

PYTHON ?= python3
VENV   := .venv
BUILD  := build

CASES   := $(wildcard tests/cases/*.toml)
# One stamp per case: the cell name is only known to the generator, so the stamp stands in for
# the case's GDS, SPICE and LEF.
STAMPS  := $(patsubst tests/cases/%.toml,$(BUILD)/stamp/%.built,$(CASES))
# A case is rebuilt when any file of the package changes, not only its generator.
SOURCES := $(shell find brequa -type f ! -path '*/__pycache__/*' 2>/dev/null)

.PHONY: all test bench clean

all: $(VENV)/.stamp $(STAMPS)

# Re-created only when pyproject.toml changes.
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

$(BUILD)/stamp/%.built: tests/cases/%.toml $(SOURCES) $(VENV)/.stamp
	$(VENV)/bin/brequa build $< --out $(BUILD)
	@mkdir -p $(@D)
	@touch $@

# signoff exits 0 for SIGNOFF PASS and SIGNOFF OPEN (all that fails is pending), non-zero otherwise.
test: all
	$(VENV)/bin/pytest -q tests
	signoff run signoff/primitives.toml
	@echo
	@echo '## Pending (signoff/pending)'
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending || echo '(none)'

bench: $(VENV)/.stamp
	$(VENV)/bin/python scripts/bench_build.py

clean:
	rm -rf $(BUILD)
