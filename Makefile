SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest
CONFIG := signoff/inirung.toml
CONFIGS := signoff/inirung.toml signoff/core.toml
BENCHES := bias sparam ground supply noise loop pincap tone twotone
CORNER := tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all benches test venv clean

all: benches

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PACKAGES)
	touch $@

venv: $(VENV)/.installed

# Every bench once at one corner, printing its figures
benches: venv gds
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) | grep "^$$bench $(CORNER):" || exit 1; \
	done

# Both configurations run even when the first fails, so that CI reports both
test: venv gds
	$(PYTHON) -m pytest -q
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

CROSSINGS_CONFIG := crossings/inirung.toml
CROSSINGS_CORNERS := slow_cold_high fast_hot_low slow_rc_fast_hbt_hot slow_rc_fast_hbt_cold fast_rc_slow_hbt_hot fast_rc_slow_hbt_cold
CROSSINGS_BENCHES := bias sparam ground supply loop noise pincap tone
CROSSINGS_LOGS := $(foreach corner,$(CROSSINGS_CORNERS),$(foreach bench,$(CROSSINGS_BENCHES),build/crossings/$(corner)/$(bench).log))

.PHONY: crossings

# The short benches at the crossings of the corner ranges, outside CI. A run
# counts once it printed its figures, because signoff sim also exits 1 for
# the rows that hold at tt alone.
crossings: venv gds
	rm -rf build/crossings
	@$(MAKE) --no-print-directory -j 4 $(CROSSINGS_LOGS)
	@cat $(CROSSINGS_LOGS) | grep -v "^Not a sign-off" > build/crossings/summary.txt

build/crossings/%.log:
	@mkdir -p $(@D)
	@corner=$(word 1,$(subst /, ,$*)); bench=$(word 2,$(subst /, ,$*)); \
	signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
		--out build/crossings/$*.run > $@.part 2>&1; \
	grep -q "^$$bench $$corner:" $@.part && mv $@.part $@

# Core layout from the kit's PCells, and its picture for the notes
.PHONY: gds layout-png
gds:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core.py

layout-png: gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core_png.py

clean:
	rm -rf build
