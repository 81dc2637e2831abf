# ==============================================================================
# Makefile      Setup, the CI sample, tests and sign-off
# ==============================================================================

PYTHON   ?= python3.11
VENV     := .venv
PY       := $(VENV)/bin/python
BUILD    := build
JOBS     ?= $(shell nproc)

# cells and corners built so far; the CI sample is all of them
CELLS    := DFFHQNx1
CORNERS  := tt

SOURCES  := $(wildcard strobewave/*.py strobewave/measure/*.py decks/*.sp) pyproject.toml
VIEWS    := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(BUILD)/stamp/$(corner)/$(cell).views))
SAMPLE   := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(cell)/$(corner)))

.PHONY: all setup test pytest check check-constraints signoff clean
.SECONDEXPANSION:
.SECONDARY:

all: $(VIEWS)

setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------------

$(BUILD)/stamp/%.model: $(SOURCES) strobewave/cells/$$(notdir $$*).toml $(VENV)/ready
	$(PY) -m strobewave --build $(BUILD) model $(notdir $*) $(patsubst %/,%,$(dir $*)) -j $(JOBS)
	mkdir -p $(dir $@) && touch $@

$(BUILD)/stamp/%.views: $(BUILD)/stamp/%.model
	$(PY) -m strobewave --build $(BUILD) liberty $(notdir $*) $(patsubst %/,%,$(dir $*))
	$(PY) -m strobewave --build $(BUILD) verilog $(notdir $*) $(patsubst %/,%,$(dir $*))
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory check
	$(MAKE) --no-print-directory signoff

pytest: $(VENV)/ready
	@start=$$(date +%s); $(PY) -m pytest -q; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

# own checks of the sample, each an accuracy or record gate
check: check-searches check-constraints

check-constraints: all
	@start=$$(date +%s); $(PY) -m strobewave.qa.constraints $(SAMPLE) --build $(BUILD) -j $(JOBS) \
	    --report reports/constraints.md; status=$$?; \
	echo "stage check-constraints: $$(( $$(date +%s) - start )) s"; exit $$status

# only SIGNOFF PASS on the last line is signed off
signoff: all
	@start=$$(date +%s); signoff run signoff/sample.toml | tee $(BUILD)/signoff.txt; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	tail -n 1 $(BUILD)/signoff.txt | grep -q '^SIGNOFF PASS'

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Model file from the cache, and the searches check
# ------------------------------------------------------------------------------

CELL     ?= DFFHQNx1
CORNER   ?= tt
MODELS   := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(BUILD)/model/$(corner)/$(cell)_ASAP7_75t_R.json))

.PHONY: model-only check-searches

# decks found in the cache are read back, so only missing ones reach ngspice
model-only: | $(VENV)/ready
	$(PY) -m strobewave --build $(BUILD) model $(CELL) $(CORNER) -j $(JOBS)

check-searches: | $(VENV)/ready
	$(PY) -m strobewave.qa.searches $(MODELS)
