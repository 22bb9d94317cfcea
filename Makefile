PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/ironshunt.toml
BENCHES := function gain offset ac step power noise startup loop_sense loop_filter
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test typical signoff clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: $(VENV)/ready
	python -m pytest -q tests

# the whole channel at the typical corner, every bench once
typical: $(VENV)/ready
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

signoff: $(VENV)/ready
	signoff run $(CONFIG)

clean:
	rm -rf build
