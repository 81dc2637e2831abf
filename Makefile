# ==============================================================================
# Makefile      Setup, the CI sample, tests and sign-off
# ==============================================================================

PYTHON   ?= python3.11
VENV     := .venv
PY       := $(VENV)/bin/python
BUILD    := build
JOBS     ?= $(shell nproc)

# cells and corners built so far, and the CI sample among them
CELLS          := DFFHQNx1
CORNERS        := ff tt ss
SAMPLE_CELLS   := DFFHQNx1
SAMPLE_CORNERS := tt

SOURCES  := $(wildcard strobewave/*.py strobewave/measure/*.py decks/*.sp) pyproject.toml
views     = $(foreach corner,$(2),$(foreach cell,$(1),$(BUILD)/stamp/$(corner)/$(cell).views))
VIEWS    := $(call views,$(CELLS),$(CORNERS))
SAMPLE   := $(foreach corner,$(SAMPLE_CORNERS),$(foreach cell,$(SAMPLE_CELLS),$(cell)/$(corner)))

.PHONY: all sample setup test pytest check check-constraints check-leakage check-energy signoff signoff-library clean
.SECONDEXPANSION:
.SECONDARY:

all: $(VIEWS)

sample: $(call views,$(SAMPLE_CELLS),$(SAMPLE_CORNERS))

setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------------

$(BUILD)/stamp/%.model: $(SOURCES) $(wildcard strobewave/cells/*.toml) $(VENV)/ready
	$(PY) -m strobewave --build $(BUILD) model $(notdir $*) $(patsubst %/,%,$(dir $*)) -j $(JOBS)
	mkdir -p $(dir $@) && touch $@

$(BUILD)/stamp/%.views: $(BUILD)/stamp/%.model
	$(PY) -m strobewave --build $(BUILD) liberty $(notdir $*) $(patsubst %/,%,$(dir $*))
	$(PY) -m strobewave --build $(BUILD) verilog $(notdir $*) $(patsubst %/,%,$(dir $*))
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: sample
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory check
	$(MAKE) --no-print-directory signoff

pytest: $(VENV)/ready
	@start=$$(date +%s); $(PY) -m pytest -q; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

# own checks of the sample, each an accuracy or record gate
check: check-searches check-constraints check-pulse check-leakage check-energy

check-constraints: sample
	@start=$$(date +%s); $(PY) -m strobewave.qa.constraints $(SAMPLE) --build $(BUILD) -j $(JOBS) \
	    --report reports/constraints.md; status=$$?; \
	echo "stage check-constraints: $$(( $$(date +%s) - start )) s"; exit $$status

check-leakage: sample
	@start=$$(date +%s); $(PY) -m strobewave.qa.leakage $(SAMPLE) --build $(BUILD) -j $(JOBS) \
	    --report reports/leakage.md; status=$$?; \
	echo "stage check-leakage: $$(( $$(date +%s) - start )) s"; exit $$status

check-energy: sample
	@start=$$(date +%s); $(PY) -m strobewave.qa.energy $(SAMPLE) --build $(BUILD) -j $(JOBS) \
	    --report reports/energy.md; status=$$?; \
	echo "stage check-energy: $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: check-pulse

check-pulse: sample
	@start=$$(date +%s); $(PY) -m strobewave.qa.pulse $(SAMPLE) --build $(BUILD) -j $(JOBS) \
	    --report reports/pulse.md; status=$$?; \
	echo "stage check-pulse: $$(( $$(date +%s) - start )) s"; exit $$status

# only SIGNOFF PASS on the last line is signed off
signoff: sample
	@start=$$(date +%s); signoff run signoff/sample.toml | tee $(BUILD)/signoff.txt; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	tail -n 1 $(BUILD)/signoff.txt | grep -q '^SIGNOFF PASS'

# every cell and corner of the library, judged by signoff/library.toml; its
# verdict and figures go to reports/library.md
signoff-library: all
	@start=$$(date +%s); signoff run signoff/library.toml > $(BUILD)/signoff-library.txt; \
	cat $(BUILD)/signoff-library.txt; \
	$(PY) -m strobewave signoff-report build/signoff/library/report.json \
	    $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(cell)/$(corner))) -o reports/library.md; \
	echo "stage signoff-library: $$(( $$(date +%s) - start )) s"; \
	tail -n 1 $(BUILD)/signoff-library.txt | grep -q '^SIGNOFF PASS'

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Model file from the cache, and the searches check
# ------------------------------------------------------------------------------

CELL     ?= DFFHQNx1
CORNER   ?= tt
MODELS   := $(foreach corner,$(SAMPLE_CORNERS),$(foreach cell,$(SAMPLE_CELLS),$(BUILD)/model/$(corner)/$(cell)_ASAP7_75t_R.json))

.PHONY: model-only check-searches

# decks found in the cache are read back, so only missing ones reach ngspice
model-only: | $(VENV)/ready
	$(PY) -m strobewave --build $(BUILD) model $(CELL) $(CORNER) -j $(JOBS)

check-searches: | $(VENV)/ready
	$(PY) -m strobewave.qa.searches $(MODELS)
