PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/ironshunt.toml
BENCHES := function gain offset ac step power noise startup loop_sense loop_filter bias headroom
# block benches that give a row of their own
ROW_BLOCKS := sense_z filter_ac
# two simulations at once on the shared machine
JOBS := 2
LOCKED_CORNERS := tt ss_cold ff_hot
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test layout layout-png typical signoff crossings offset-budget offset-seeds datasheet-plots distributions model-loads clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: $(VENV)/ready
	python -m pytest -q tests

# the whole channel at the typical corner, every bench and row block once, with the mismatch
# samples of the rows that ask for them, one line a row
typical: $(VENV)/ready
	@mkdir -p build/typical; status=0; \
	for bench in $(BENCHES) $(ROW_BLOCKS); do \
	  log=build/typical/$$bench.log; \
	  signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS) > $$log 2>&1 || status=1; \
	  grep '^row ' $$log || grep "^$$bench " $$log || cat $$log; \
	done; exit $$status

# the commit and run time go beside the report, for scripts/results_table.py
signoff: $(VENV)/ready
	@started=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	if [ -d build/signoff/ironshunt ]; then \
	  printf '{"commit": "%s", "dirty": %s, "seconds": %d}\n' "$$(git rev-parse HEAD)" \
	    "$$([ -z "$$(git status --porcelain)" ] && echo false || echo true)" \
	    "$$(( $$(date +%s) - started ))" > build/signoff/ironshunt/run.json; \
	fi; exit $$status

# the drawn sense core; magic writes only the gds, so nothing lands in the source tree
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ironshunt_sense.gds

build/layout/ironshunt_sense.gds: layout/ironshunt_sense.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ironshunt_sense.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^ironshunt_sense:' build/layout/magic.log
	@test -s $@

# the committed picture of the layout
layout-png: build/layout/ironshunt_sense.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/ironshunt_sense_layout.png 360

clean:
	rm -rf build

# the crossings that the locked corners leave out, outside CI; each call of signoff sim empties
# its folder, so its printed lines, values and the extraction headers of its netlists are copied
# out before the next one
CROSSINGS := ss_hot_low ss_hot_high ff_cold_low ff_cold_high ff_hot_low ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := $(BENCHES) $(ROW_BLOCKS) sense_dc filter_dc
RECORD := build/crossings
crossings: $(VENV)/ready
	@rm -rf $(RECORD); mkdir -p $(RECORD); \
	{ git rev-parse HEAD; git status --porcelain | cut -c4- | grep -vx runs/crossings.md; } > $(RECORD)/commit; \
	echo $(CROSSINGS) > $(RECORD)/corners; echo $(CROSSING_BENCHES) > $(RECORD)/benches; \
	date +%s > $(RECORD)/started; \
	for corner in $(CROSSINGS); do mkdir -p $(RECORD)/$$corner; for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench at $$corner"; \
	  rm -rf build/signoff/crossings.sim.$$bench/spec; \
	  status=0; signoff sim runs/crossings.toml $$bench --corner $$corner -j $(JOBS) > $(RECORD)/$$corner/$$bench.log 2>&1 || status=$$?; \
	  echo $$status > $(RECORD)/$$corner/$$bench.status; \
	  if [ -f build/signoff/crossings.sim.$$bench/spec/values.csv ]; then \
	    cp build/signoff/crossings.sim.$$bench/spec/values.csv $(RECORD)/$$corner/$$bench.csv; fi; \
	  cat build/signoff/crossings.sim.$$bench/spec/*/*/cells.spice 2>/dev/null \
	    | grep 'extracted by Magic$$' | sort -u > $(RECORD)/$$corner/$$bench.cells || true; \
	done; done; \
	date +%s > $(RECORD)/ended; \
	python3 scripts/crossings_table.py $(RECORD) runs/crossings.md

# offset sigma from each device's sensitivity at ff_hot and 1.1 V common mode, outside CI, printed and
# written to runs/offset_budget.md
BUDGET_CORNER := ff_hot
offset-budget: $(VENV)/ready
	python3 scripts/offset_budget.py write build/offset_budget
	signoff sim runs/offset_budget.toml sensitivity --corner $(BUDGET_CORNER) --samples 0 > build/offset_budget/sim.log 2>&1 || { cat build/offset_budget/sim.log; exit 1; }
	python3 scripts/offset_budget.py sum build/signoff/offset_budget.sim.sensitivity/spec/sensitivity/$(BUDGET_CORNER)/run.log
	python3 scripts/offset_budget.py record build/signoff/offset_budget.sim.sensitivity/spec/sensitivity/$(BUDGET_CORNER)/run.log \
	  runs/offset_budget.md $$(git rev-parse HEAD) \
	  "$$([ -z "$$(git status --porcelain | cut -c4- | grep -vx runs/offset_budget.md)" ] && echo clean || echo with local changes)"

# the datasheet's curves, outside CI; each call of signoff sim empties its folder, so its data file
# is copied out before the next one. An operating point that falls back to a transient one is
# refused, and so is a run whose sense core was not the extracted one.
DATASHEET_BENCHES := ac step error
DATASHEET := build/datasheet
datasheet-plots: $(VENV)/ready build/layout/ironshunt_sense.gds
	@rm -rf $(DATASHEET); mkdir -p $(DATASHEET); started=$$(date +%s); \
	commit=$$(git rev-parse HEAD); \
	changed=$$(git status --porcelain | cut -c4- | grep -v '^doc/datasheet_[a-z]*\.png$$'); \
	for corner in $(LOCKED_CORNERS); do mkdir -p $(DATASHEET)/$$corner; for bench in $(DATASHEET_BENCHES); do \
	  echo "datasheet-plots: $$bench at $$corner"; \
	  log=$(DATASHEET)/$$corner/$$bench.log; \
	  run=build/signoff/datasheet.sim.datasheet_$$bench/spec/datasheet_$$bench/$$corner; \
	  signoff sim runs/datasheet.toml datasheet_$$bench --corner $$corner -j $(JOBS) --samples 0 > $$log 2>&1 \
	    || { cat $$log; exit 1; }; \
	  grep '^datasheet_' $$log; \
	  if grep -q 'Transient op' $$run/run.log; then \
	    echo "datasheet-plots: an operating point of $$bench at $$corner failed"; exit 1; fi; \
	  grep -q 'ironshunt_sense, extracted by Magic$$' $$run/cells.spice \
	    || { echo "datasheet-plots: $$bench at $$corner did not simulate the extracted sense core"; exit 1; }; \
	  cp $$run/datasheet_$$bench.txt $(DATASHEET)/$$corner/ || exit 1; \
	done; done; \
	python3 scripts/datasheet_plots.py $(DATASHEET) doc --commit $$commit $${changed:+--dirty} || exit 1; \
	echo "datasheet-plots: doc/datasheet_ac.png, doc/datasheet_step.png and doc/datasheet_error.png from commit $$commit$${changed:+ with local changes}, $$(( $$(date +%s) - started )) s"

# long offset and gain distributions on the DVCC model, outside CI: the model bench and the offset
# bench's 30 mismatch samples at each locked corner, then 100,000 model samples a corner and common mode
DISTRIBUTIONS := build/distributions
distributions: $(VENV)/ready build/layout/ironshunt_sense.gds
	@rm -rf $(DISTRIBUTIONS); mkdir -p $(DISTRIBUTIONS); \
	for corner in $(LOCKED_CORNERS); do mkdir -p $(DISTRIBUTIONS)/$$corner; \
	  echo "distributions: model and offset benches at $$corner"; \
	  signoff sim $(CONFIG) model --corner $$corner -j $(JOBS) > $(DISTRIBUTIONS)/$$corner/model.log 2>&1 \
	    || { cat $(DISTRIBUTIONS)/$$corner/model.log; exit 1; }; \
	  cp build/signoff/ironshunt.sim.model/spec/model/$$corner/model_parameters.json $(DISTRIBUTIONS)/$$corner/ || exit 1; \
	  signoff sim $(CONFIG) offset --corner $$corner -j $(JOBS) > $(DISTRIBUTIONS)/$$corner/offset.log 2>&1; \
	  grep '^row ' $(DISTRIBUTIONS)/$$corner/offset.log; \
	  python3 -m model.distributions collect build/signoff/ironshunt.sim.offset/spec/offset $$corner \
	    $(DISTRIBUTIONS)/$$corner/samples.csv || exit 1; \
	done; \
	python3 -m model.distributions $(DISTRIBUTIONS) runs/distributions.md doc

# the channel's ac at 0, 2 and 4 pF on OUT against the model's cutoff, outside CI
LOADS_RUN := build/signoff/model_loads.sim.model_loads/spec/model_loads
model-loads: $(VENV)/ready build/layout/ironshunt_sense.gds
	@mkdir -p build/model_loads; for corner in $(LOCKED_CORNERS); do \
	  signoff sim runs/model_loads.toml model_loads --corner $$corner -j $(JOBS) > build/model_loads/$$corner.log 2>&1 \
	    || { cat build/model_loads/$$corner.log; exit 1; }; \
	  cp $(LOADS_RUN)/$$corner/command.log build/model_loads/$$corner.command.log || exit 1; \
	done; \
	python3 -m model.loads runs/model_loads.md $(foreach corner,$(LOCKED_CORNERS),$(corner)=build/model_loads/$(corner).command.log)

# the offset row over several sets of fixed seeds at ff_hot, outside CI, for HEAD and any other
# commit named in SEED_COMMITS (each in a worktree of its own). signoff sim exits non-zero on a
# missed row, so a run is judged by its samples, which collect refuses when any is missing.
SEED_COMMITS := HEAD
SEED_SETS := default 1 2 3 4 5
SEEDS := build/offset_seeds
offset-seeds: $(VENV)/ready build/layout/ironshunt_sense.gds
	@rm -rf $(SEEDS); mkdir -p $(SEEDS); git worktree prune; \
	for commit in $(SEED_COMMITS); do \
	  hash=$$(git rev-parse --verify $$commit^{commit}) || exit 1; short=$$(echo $$hash | cut -c1-12); \
	  if [ "$$hash" = "$$(git rev-parse HEAD)" ]; then tree=$(CURDIR); \
	    state=$$([ -z "$$(git status --porcelain | cut -c4- | grep -vx runs/offset_seeds.md)" ] && echo clean || echo "with local changes"); \
	  else tree=$(CURDIR)/$(SEEDS)/tree_$$short; state=clean; \
	    git worktree add --detach $$tree $$hash > /dev/null 2>&1 && $(MAKE) -s -C $$tree layout > /dev/null || exit 1; fi; \
	  mkdir -p $(SEEDS)/$$short; echo "$$hash $$state" > $(SEEDS)/$$short/commit; \
	  for set in $(SEED_SETS); do \
	    echo "offset-seeds: set $$set on $$short"; \
	    seed=$$([ $$set = default ] || echo "--seed $$set"); run=$(CURDIR)/$(SEEDS)/$$short/run_$$set; \
	    (cd $$tree && signoff sim signoff/ironshunt.toml offset --corner ff_hot $$seed -j $(JOBS) --out $$run) \
	      > $(SEEDS)/$$short/$$set.log 2>&1; \
	    python3 -m model.distributions collect $$run/spec/offset ff_hot $(SEEDS)/$$short/$$set.csv \
	      || { tail -5 $(SEEDS)/$$short/$$set.log; exit 1; }; \
	  done; \
	  if [ "$$tree" != "$(CURDIR)" ]; then git worktree remove --force $$tree; fi; \
	done; \
	python3 scripts/offset_seeds.py $(SEEDS) runs/offset_seeds.md
