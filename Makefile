SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest
CONFIG := signoff/inirung.toml
CONFIGS := signoff/inirung.toml signoff/core.toml
BENCHES := bias sparam ground supply noise loop pincap tone twotone compression powerdown wakeup enable modes startup model model_twotone
CORNER := tt
# A bench whose rows all name an at point (modes, startup) prints only lines such as
# "modes tt vdd=2.625: ..."
AT_POINTS := ( [a-z_]+=[^ :]+)*
JOBS ?= $(shell cores=$$(nproc 2>/dev/null || echo 2); echo $$(( cores < 6 ? cores : 6 )))
# compression, the longest bench at one corner, starts first
BENCH_LOGS := $(foreach bench,compression $(filter-out compression,$(BENCHES)),build/benches/$(bench).log)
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

# Every bench once at one corner, without mismatch samples, and its figures in
# bench order. A bench fails only when it printed no figures, because signoff
# sim also exits 1 for the rows that are unmet or pending. All benches run
# before the target fails.
benches: venv gds
	rm -rf build/benches
	@status=0; \
	$(MAKE) --no-print-directory -k -j $(JOBS) $(BENCH_LOGS) || status=1; \
	echo; \
	failed=""; \
	for bench in $(BENCHES); do \
		grep -E "^$$bench $(CORNER)$(AT_POINTS): [a-z0-9_]+=" build/benches/$$bench.log 2>/dev/null || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "benches without figures:$$failed (logs in build/benches)"; status=1; fi; \
	exit $$status

build/benches/%.log:
	$(call signoff_sim,$*,$(CORNER))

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
	grep -Eq "^$$bench $$corner$(AT_POINTS): [a-z0-9_]+=" $@.part && mv $@.part $@

# Core layout from the kit's PCells, and its picture for the notes
.PHONY: gds layout-png
# The kit's PCell library writes preprocessed copies of some of its modules
# under fixed names in the temporary folder, so builds that run side by side
# (the planted faults) each get a folder of their own.
gds:
	mkdir -p build/gds
	scratch=$$(mktemp -d) && status=0; \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$scratch $(PYTHON_EXE) layout/core.py || status=$$?; \
	rm -rf $$scratch; exit $$status

layout-png: gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core_png.py

clean:
	rm -rf build

# PER-CORNER VIEWS AND DATASHEET
CORNERS := tt slow_cold slow_hot fast_hot fast_cold
VIEWS_BENCHES := sparam noise model model_twotone
VIEWS_LOGS := $(foreach corner,$(CORNERS),$(foreach bench,$(VIEWS_BENCHES),build/views/$(corner)/$(bench).log))
SCHEMATIC_BENCHES := twotone compression bias ground sparam noise
EXTRACTED_BENCHES := twotone compression bias ground
TWOTONE_SWEEP_GHZ := 3.1 4 5 6 7 7.9
DATASHEET_LOGS := $(foreach bench,$(EXTRACTED_BENCHES),$(foreach corner,$(CORNERS),build/datasheet/extracted/$(bench)/$(corner).log)) \
	$(foreach ghz,$(TWOTONE_SWEEP_GHZ),build/datasheet/twotone_tt/$(ghz)ghz.log) \
	$(foreach bench,$(SCHEMATIC_BENCHES),$(foreach corner,$(CORNERS),build/datasheet/schematic/$(bench)/$(corner).log))

MODES_BENCHES := bias powerdown modes startup wakeup enable sparam
MODES_LOGS := $(foreach bench,$(MODES_BENCHES),$(foreach corner,$(CORNERS),build/datasheet/modes/$(bench)/$(corner).log))

.PHONY: views datasheet modes

# A run counts once it printed its figures, as for the crossings. The command
# line is kept beside the log, because the datasheet names its configuration.
# A run without figures shows the end of its log and keeps it as LOG.part.
# The arguments are the bench, the corner and further options of signoff sim.
define signoff_sim
	@mkdir -p $(@D)
	@command="signoff sim $(CONFIG) $(1) --corner $(2) $(3) --samples 0 -j 1 --out $(@:.log=)"; \
	echo "$$command" > $@.cmd; \
	$$command > $@.part 2>&1; \
	grep -Eq "^$(1) $(2)$(AT_POINTS): [a-z0-9_]+=" $@.part && mv $@.part $@ || \
	{ echo "$(1) $(2) printed no figures, end of $@.part:"; tail -n 20 $@.part; exit 1; }
endef

# sparam, noise and both model benches at every corner, with
# build/views/inirung_CORNER.s2p, inirung_CORNER_nf.csv and model_CORNER.csv
views: venv gds
	rm -rf build/views
	@$(MAKE) --no-print-directory -j 4 $(VIEWS_LOGS)
	$(PYTHON) doc/datasheet.py views

build/views/%.log:
	$(call signoff_sim,$(notdir $*),$(patsubst %/,%,$(dir $*)))

# The plots and doc/datasheet_figures.rst, from schematic and extracted runs at
# every corner, the views and a two-tone sweep at tt. The twotone runs take
# minutes each, so they are listed first.
datasheet: views layout-png
	rm -rf build/datasheet
	@$(MAKE) --no-print-directory -j 4 $(DATASHEET_LOGS) $(MODES_LOGS)
	$(PYTHON) doc/datasheet.py figures --sweep $(TWOTONE_SWEEP_GHZ)
	$(PYTHON) doc/datasheet.py modes

# The modes table and the wake-up plot alone, from bias, powerdown, modes,
# startup, wakeup, enable and sparam on the extracted core at every corner
modes: venv gds
	rm -rf build/datasheet/modes
	@$(MAKE) --no-print-directory -j 4 $(MODES_LOGS)
	$(PYTHON) doc/datasheet.py modes

build/datasheet/modes/%.log:
	$(call signoff_sim,$(patsubst %/,%,$(dir $*)),$(notdir $*))

build/datasheet/schematic/%.log:
	$(call signoff_sim,$(patsubst %/,%,$(dir $*)),$(notdir $*),--schematic)

build/datasheet/extracted/%.log:
	$(call signoff_sim,$(patsubst %/,%,$(dir $*)),$(notdir $*))

# Copies of the extracted tt two-tone deck at other lower tones, with the
# environment that signoff gives its own runs
build/datasheet/twotone_tt/%ghz.log: build/datasheet/extracted/twotone/tt.log
	@$(PYTHON) doc/datasheet.py deck $*
	@cd $(@:.log=) && SPICE_USERINIT_DIR=$$PWD/spice ngspice -b run.sp > ../$(@F).part 2>&1 && \
	mv ../$(@F).part ../$(@F) || { cat ../$(@F).part; exit 1; }
