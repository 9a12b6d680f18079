SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest
CONFIG := signoff/inirung.toml
BENCHES := bias sparam noise loop pincap tone twotone
CORNER := tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all benches test venv clean

all: benches

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PACKAGES)
	touch $@

venv: $(VENV)/.installed

# Every bench once at one corner, printing its figures
benches: venv
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) | grep "^$$bench $(CORNER):" || exit 1; \
	done

test: venv
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
