# ==============================================================================
# Makefile
# Brequa build, test, sign-off, score and build timing
# ==============================================================================

PYTHON ?= python3
VENV   := .venv
BUILD  := build
SEED   ?= 1
COUNT  ?= 20
# ngspice runs at once for the gm/ID tables, at most the machine's cores
GMID_JOBS ?= 2

# Run from this folder's own source, never the venv's editable link to where it was installed,
# so that a copy of the project (a [[fault]] run) builds and checks its own code.
BREQUA := $(VENV)/bin/python -m brequa.cli

CASES   := $(wildcard tests/cases/*.toml)
SEEN    := $(patsubst tests/cases/%.toml,$(BUILD)/stamp/%.seen,$(CASES))
SOURCES := $(shell find brequa -type f ! -path '*/__pycache__/*' 2>/dev/null)

KIT_MODELS := $(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/*.spice)
GMID_SOURCES := $(wildcard brequa/gmid/*.py)

.PHONY: all centroid ring test score bench clean

all: $(VENV)/.stamp $(BUILD)/stamp/cases.built $(BUILD)/stamp/gmid.swept

# ------------------------------------------------------------------------------
# Virtual environment
# ------------------------------------------------------------------------------

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# A case's marker is touched when the case is new or edited, so a new case copied with an old
# time is still seen as stale.
$(BUILD)/stamp/%.seen: tests/cases/%.toml
	@mkdir -p $(@D)
	@touch $@

# One brequa process takes every stale case, and every case when the package or the venv changed.
# The stamp is touched only when all of them built, so a failed case is tried again next time.
$(BUILD)/stamp/cases.built: $(SEEN) $(SOURCES) $(VENV)/.stamp
	$(BREQUA) build --out $(BUILD) \
	    $(if $(filter-out $(SEEN),$?),$(CASES),$(patsubst $(BUILD)/stamp/%.seen,tests/cases/%.toml,$?))
	@touch $@

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------

# The sweep itself passes over every table whose stored settings and kit version still hold,
# so the stamp only spares starting it.
$(BUILD)/stamp/gmid.swept: $(GMID_SOURCES) $(KIT_MODELS) $(VENV)/.stamp
	@mkdir -p $(@D)
	$(BREQUA) gmid --out $(BUILD)/gmid --jobs $(GMID_JOBS)
	@touch $@

# ------------------------------------------------------------------------------
# Test and timing
# ------------------------------------------------------------------------------

# Own checks: the centroid check on the cells of matched devices, the ring check on every cell
CENTROID := $(BREQUA) centroid $(BUILD)/gds/diffpair_*.gds $(BUILD)/gds/mirror_*.gds \
            $(BUILD)/gds/resarray_*.gds $(BUILD)/gds/mimarray_*.gds
RING     := $(BREQUA) ring $(BUILD)/gds/*.gds

centroid: all
	$(CENTROID)

ring: all
	$(RING)

# signoff exits 0 on SIGNOFF OPEN too, when everything that fails stands in signoff/pending.
test: all
	$(VENV)/bin/pytest -q tests
	$(CENTROID)
	$(RING)
	signoff run signoff/primitives.toml
	@echo
	@echo '## Pending (signoff/pending)'
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending || echo '(none)'
	@echo
	@echo '## Listed misses (tests/misses/README.md)'
	@grep -E '^\|[[:space:]]*[0-9]' tests/misses/README.md || echo '(none)'

# A score, not a gate: drawn sets are built into build/score/ and run through signoff's drc,
# lvs, pex and lef and the own checks, and it exits 0 whatever the score, unless signoff or a
# check could not run.
score: $(VENV)/.stamp
	$(VENV)/bin/python scripts/score.py --seed $(SEED) --count $(COUNT)

bench: $(VENV)/.stamp
	$(VENV)/bin/python scripts/bench_build.py

clean:
	rm -rf $(BUILD)
