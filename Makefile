PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/ironshunt.toml
BENCHES := function gain offset ac step power noise startup loop_sense loop_filter
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test typical signoff crossings clean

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

# the crossings that the locked corners leave out, outside CI; figures land in build/signoff
CROSSINGS := ss_hot_low ss_hot_high ff_cold_low ff_cold_high ff_hot_low ss_cold_passives_low ff_hot_passives_high
crossings: $(VENV)/ready
	for corner in $(CROSSINGS); do for bench in ac step startup function bias loop_sense loop_filter; do \
	  signoff sim runs/crossings.toml $$bench --corner $$corner || exit 1; done; done
