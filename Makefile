# ---------------------------------------------------------------------------
# Makefile   benches, sign-off and tests of sutter-charge
# ---------------------------------------------------------------------------

CONFIG  := signoff/sutter_charge.toml
CORNER  ?= tt
PYTHON  ?= .venv/bin/python
BENCHES := gain train baseline noise leakage loop booster power startup recovery supply \
           shaper shaper_loop column_gain column_train column_noise column_power \
           column_baseline column_supply trim_transfer trim_search trim_powerup trim_load input
SCHEMATIC_CONFIG := signoff/sutter_charge_schematic.toml
CROSSINGS := ss_3v0_85c ff_3v6_m40c ff_3v0_85c tt_passives_high tt_passives_low
CROSSING_BENCHES := bias_tree range_bank booster loop power gain train startup \
                    shaper shaper_loop column_train trim_transfer trim_powerup

.PHONY: all setup layout plots signoff test clean crossings $(BENCHES) \
        spectra linearity spread curves loading model-runs baseline-schematic trim-records \
        logic flow flow-plot input-plot

LAYOUTS := $(wildcard layout/sutter_*.py)

all: layout signoff test

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

setup: .venv/done

.venv/done:
	python3 -m venv .venv
	.venv/bin/pip install --quiet numpy pytest klayout matplotlib
	touch $@

# ---------------------------------------------------------------------------
# Layouts, each script writes build/gds/CELL.gds
# ---------------------------------------------------------------------------
# Phony on purpose: a fault that patches a script must rebuild its GDS.

layout: setup
	mkdir -p build/gds
	for script in $(LAYOUTS); do $(PYTHON) $$script || exit 1; done

plots: layout
	$(PYTHON) -m sutter.layout_png $(notdir $(basename $(LAYOUTS)))

# ---------------------------------------------------------------------------
# One bench at one corner (make gain CORNER=slow_cold)
# ---------------------------------------------------------------------------

$(BENCHES): setup layout
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) $@ --corner $(CORNER)

# trim register's Icarus testbenches, no corner and no layout
logic: setup
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) logic --corner tt

# baseline spread with every block from its schematic
baseline-schematic: setup
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(SCHEMATIC_CONFIG) baseline --corner tt --samples 30

# ---------------------------------------------------------------------------
# Block testbenches (make unit-range_bank CORNER=fast_hot)
# ---------------------------------------------------------------------------

# A drawn block's testbench runs from its own configuration, extracted.

unit-%: setup layout
	mkdir -p build/unit
	if [ -f signoff/sutter_$*.toml ]; then \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/sutter_$*.toml $* --corner $(CORNER); \
	else \
	  sed -n '1,/^# Benches/p' $(CONFIG) > build/unit/unit.toml; \
	  printf '[[bench]]\nname = "%s"\ndeck = "benches/unit/%s.sp"\n' $* $* >> build/unit/unit.toml; \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim build/unit/unit.toml $* --corner $(CORNER); \
	fi

# ---------------------------------------------------------------------------
# Crossings, outside CI (logs in build/crossings)
# ---------------------------------------------------------------------------

crossings: setup layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$corner.$$bench.log 2>&1 || exit 1; \
	  grep "^$$bench $$corner:" build/crossings/$$corner.$$bench.log; \
	done; done

# ---------------------------------------------------------------------------
# Records from the model, outside CI (figures in build/records, plots in doc)
# ---------------------------------------------------------------------------
# Each signoff sim empties its bench folder, so every corner's model run is
# copied to build/model_runs/CORNER before the next one starts.

MODEL_SIM := build/signoff/sutter_charge.sim.model/spec/model
TRAIN_SIM := build/signoff/sutter_charge.sim.train/spec/train
MODEL_CORNERS := tt slow_cold fast_hot
SIM := PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG)

model-runs: setup layout
	mkdir -p build/records
	for corner in $(MODEL_CORNERS); do \
	  $(SIM) model --corner $$corner --samples 0 || exit 1; \
	  rm -rf build/model_runs/$$corner; mkdir -p build/model_runs/$$corner; \
	  cp $(MODEL_SIM)/$$corner/*.json $(MODEL_SIM)/$$corner/*.raw $(MODEL_SIM)/$$corner/*.log build/model_runs/$$corner/; \
	  $(SIM) train --corner $$corner --samples 0 || exit 1; \
	  cp $(TRAIN_SIM)/$$corner/post.log build/model_runs/$$corner/train_post.log; \
	done

loading: model-runs
	for corner in $(MODEL_CORNERS); do \
	  $(SIM) detector --corner $$corner --samples 0 || exit 1; \
	  cp build/signoff/sutter_charge.sim.detector/spec/detector/$$corner/run.log build/model_runs/$$corner/detector.log; \
	done
	$(PYTHON) -m sutter.loading build/model_runs | tee build/records/loading.txt

spectra: model-runs
	$(PYTHON) -m sutter.spectra build/model_runs/tt/parameters.json doc/spectra.png | tee build/records/spectra.txt

linearity: model-runs
	$(PYTHON) -m sutter.linearity build/model_runs doc/linearity.png | tee build/records/linearity.txt

spread: model-runs
	$(SIM) model --corner tt --samples 30
	rm -rf build/model_runs/samples; mkdir -p build/model_runs/samples
	cp -r $(MODEL_SIM)/tt_sample_* build/model_runs/samples/
	$(PYTHON) -m sutter.spread build/model_runs/tt/parameters.json build/model_runs/samples doc/spread.png \
	  | tee build/records/spread.txt

curves: model-runs
	for corner in $(MODEL_CORNERS); do \
	  $(SIM) supply --corner $$corner --samples 0 || exit 1; \
	  cp build/signoff/sutter_charge.sim.supply/spec/supply/$$corner/supply.raw build/model_runs/$$corner/; \
	done
	$(SIM) recovery --corner tt --samples 0
	cp build/signoff/sutter_charge.sim.recovery/spec/recovery/tt/recovery.raw build/model_runs/tt/
	$(PYTHON) -m sutter.curves --model-run build/model_runs/tt --recovery build/model_runs/tt/recovery.raw \
	  $(foreach corner,$(MODEL_CORNERS),--supply $(corner)=build/model_runs/$(corner)/supply.raw) \
	  --output doc | tee build/records/curves.txt

# Share of the input current at INT, high range at tt
INPUT_SIM := build/signoff/sutter_charge.sim.input/spec/input/tt

input-plot: setup layout
	$(SIM) input --corner tt --samples 0
	$(PYTHON) -m sutter.input_plot $(INPUT_SIM)/input.raw doc/input.png

# Trim transfer at each corner and the trim search's 30 seeds at tt
TRIM_SIM := build/signoff/sutter_charge.sim

trim-records: setup layout
	mkdir -p build/records
	for corner in $(MODEL_CORNERS); do \
	  $(SIM) trim_transfer --corner $$corner --samples 0 || exit 1; \
	  mkdir -p build/trim_runs/$$corner; \
	  cp $(TRIM_SIM).trim_transfer/spec/trim_transfer/$$corner/run.log build/trim_runs/$$corner/trim_transfer.log; \
	done
	$(SIM) trim_search --corner tt --samples 30
	rm -rf build/trim_runs/trim_search; mkdir -p build/trim_runs/trim_search
	cp -r $(TRIM_SIM).trim_search/spec/trim_search/tt_sample_* build/trim_runs/trim_search/
	$(PYTHON) -m sutter.trim_curve build/trim_runs doc/trim.png | tee build/records/trim.txt

# ---------------------------------------------------------------------------
# Trim register through the OpenROAD flow (run folder build/flow)
# ---------------------------------------------------------------------------

flow: setup
	$(PYTHON) flow/run_flow.py

flow-plot: flow
	$(PYTHON) -m sutter.layout_png --gds build/flow/results/sky130hd/sutter_trim_register/base/6_final.gds \
	  sutter_trim_register

# ---------------------------------------------------------------------------
# Whole sign-off and tests
# ---------------------------------------------------------------------------

signoff: setup layout
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $(CONFIG)
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $(SCHEMATIC_CONFIG)

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build .venv
