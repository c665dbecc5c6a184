# ---------------------------------------------------------------------------
# Makefile  build, simulation and checks of the qsdac macro
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
comma   := ,
space   := $() $()
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlists netlists-check gradients tables sim test check pending plots tight tight-sine sine-single crossings trim-iref layout layout-plot clean \
        model-yield model-codes model-frequency model-samples model-compare step-record decap supply cost \
        model-compare-sample model-compare-sample-table model-compare-sample-pairs

all: deps netlists-check rtl layout

# ---------------------------------------------------------------- Python packages
deps:
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest gdstk

include rtl/rtl.mk

# ---------------------------------------------------------------- netlists
netlists:
	$(PYTHON) tools/netlists.py

netlists-check:
	$(PYTHON) tools/netlists.py --check

# ---------------------------------------------------------------- array gradients
# INL of 1 % gradients for the placement in use. Fails on a missed limit or a garbled placement.
gradients:
	$(PYTHON) tools/floorplan.py

# ---------------------------------------------------------------- drawn array
# The kit's PCell is drawn once by KLayout; the array script reads it and prints the VSS drop.
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/cs_unit_nmos.gds
	$(PYTHON) layout/cs_array.py

build/layout/cs_unit_nmos.gds: layout/unit_pcell.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/unit_pcell.py

layout-plot: layout
	$${PYTHON_EXE:?needs PYTHON_EXE, a Python with the klayout module} layout/cs_array_plot.py

# ---------------------------------------------------------------- device tables
tables:
	JOBS=$(JOBS) $(PYTHON) tools/tables.py

# ---------------------------------------------------------------- whole circuit at typical
sim: all
	$(SIGNOFF) sim signoff/qsdac.toml dac_function --corner tt --out build/sim

# ---------------------------------------------------------------- tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests

check: test
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet curves
# PLOT_RUNS is the spec folder of the runs to draw, build/signoff/qsdac/spec by default, and
# PLOTS a subset of step, sine and model.
PLOT_RUNS ?= build/signoff/qsdac/spec
PLOTS     ?= step sine model

plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) tools/plots.py $(PLOTS) --runs $(PLOT_RUNS)

# ---------------------------------------------------------------- recorded runs outside CI
# Level benches at ten times tighter reltol, typical corner.
tight: all
	$(SIGNOFF) sim signoff/qsdac.toml dac_static trim dac_step dac_function --corner tt --samples 0 \
	  --at reltol_scale=0.1 --out build/tight

# dac_sine at ten times tighter reltol, segments side by side as in CI. Its configuration
# raises signoff's patience; everything else is signoff/qsdac.toml.
tight-sine: all
	@mkdir -p build
	printf 'include = "signoff/qsdac.toml"\nname = "qsdac"\npatience = 3\n' > build/tight-sine.toml
	$(SIGNOFF) sim build/tight-sine.toml dac_sine --corner tt --samples 0 --at reltol_scale=0.1 --out build/tight-sine

# The tone as one run, the reference for the segments of dac_sine. Compare the two
# with: python3 benches/levels.py compare RUN_FOLDER/levels.dat SEGMENTS_FOLDER
sine-single: all
	@mkdir -p build
	printf 'include = "signoff/qsdac.toml"\nname = "qsdac"\npatience = 3\n\n[[bench]]\nname = "dac_sine_single"\ncommand = "python3 benches/transient.py sine-single"\ncell = ["bias", "trim_dac", "cs_array", "dac_cell", "driver", "clkbuf", "decap"]\nminutes = 120\n' > build/sine-single.toml
	$(SIGNOFF) sim build/sine-single.toml dac_sine_single --corner tt --samples 0 --out build/sine-single

# Each block's shortest bench at the crossings that the specification's ranges allow: slow
# devices with best-case passives, fast devices with worst-case passives, fast and hot at low
# supply, slow and hot with best-case passives.
CROSSINGS       := ss_cold_bcs ff_cold_wcs ff_hot_low ss_hot_bcs
CROSSING_BENCHES = handoff bias trim dac_static

crossings: all
	@mkdir -p build/crossings
	printf '%s\n' 'include = "signoff/qsdac.toml"' 'name = "qsdac"' \
	  '[[corner]]' 'name = "ss_cold_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = 0' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {dvdd = 1.08}' \
	  '[[corner]]' 'name = "ff_cold_wcs"' 'process = "ff"' 'vdd = 1.32' 'temp = 0' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {dvdd = 1.32}' \
	  '[[corner]]' 'name = "ff_hot_low"' 'process = "ff"' 'vdd = 1.08' 'temp = 85' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {dvdd = 1.08}' \
	  '[[corner]]' 'name = "ss_hot_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = 85' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {dvdd = 1.08}' \
	  > build/crossings.toml
	@status=0; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim build/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1 || { echo "crossing $$corner: a bench failed"; status=1; }; \
	  grep -E "^row " build/crossings/$$corner.log; \
	done; exit $$status

# Trim procedure with the reference current 12 % high and 10 % low.
trim-iref: all
	$(SIGNOFF) sim signoff/qsdac.toml trim --corner tt --samples 0 --at iref=112u,90u --out build/trim-iref

# ---------------------------------------------------------------- model records outside CI
# Long model records, written to build/model/*.txt. MODEL_PARAMS names a folder of static.json
# and dynamics.json (a model run) for the yield and frequency sweeps; without it the synthetic
# nominal set of model/sweeps.py is used.
MODEL_PARAMS ?=

model-yield:
	$(PYTHON) model/sweeps.py yield $(if $(MODEL_PARAMS),--base $(MODEL_PARAMS))

model-codes:
	$(PYTHON) model/sweeps.py codes

model-frequency:
	$(PYTHON) model/sweeps.py frequency $(MODEL_PARAMS)

# RUN names the folder of a signoff run for the records below that read one.
RUN ?= build/signoff/qsdac

# Newton iterations, time points and CPU of every ngspice run of a signoff run folder.
cost:
	$(PYTHON) tools/cost.py $(RUN)

# ---------------------------------------------------------------- supplies, recorded outside CI
# Capacitance and gate leakage of the decoupling cell at tt, ff_cold and ss_hot.
decap: all
	$(SIGNOFF) sim signoff/qsdac.toml decap --out build/decap

# The tone at tt with the draws of the eighth CI sample, behind 1 nH and 0.5 ohm on AVDD, DVDD
# and VSS and again with ideal supplies. Droop and difference spectrum in supply.txt.
supply: all
	@mkdir -p build
	printf '%s\n' 'include = "signoff/qsdac.toml"' 'name = "qsdac"' '[[bench]]' 'name = "supply"' \
	  'command = "python3 benches/supply.py"' \
	  'cell = ["bias", "trim_dac", "cs_array", "dac_cell", "driver", "clkbuf", "decap"]' 'minutes = 300' \
	  > build/supply.toml
	$(SIGNOFF) sim build/supply.toml supply --corner tt --out build/supply/run

# ---------------------------------------------------------------- model against transistors
# The seven-code step sequence (carry, plain step and handoff on each pair) at tt, ss_cold and
# ff_cold: delay, carry excess and handoff area. CI plays its first five codes alone.
COMPARE_CORNERS := tt ss_cold ff_cold
STEPS           ?= build/step-record

step-record: all
	@mkdir -p build
	printf '%s\n' 'include = "signoff/qsdac.toml"' 'name = "qsdac"' '[[bench]]' 'name = "dac_step_record"' \
	  'command = "python3 benches/transient.py step-record"' \
	  'cell = ["bias", "trim_dac", "cs_array", "dac_cell", "driver", "clkbuf", "decap"]' 'minutes = 60' \
	  > build/step-record.toml
	$(SIGNOFF) sim build/step-record.toml dac_step_record --corner $(subst $(space),$(comma),$(COMPARE_CORNERS)) \
	  --samples 0 --out $(STEPS)

# The model against the transistor records: the step records above, dac_sine's error spur at tt
# and dac_static's eight tt samples of the signoff run RUN. The run has the model only with
# mismatch, so the nominal model runs of the three corners are made beside it when missing.
model-compare:
	@test -d $(STEPS)/spec/dac_step_record || { echo "no step records in $(STEPS): make step-record"; exit 1; }
	@for corner in $(COMPARE_CORNERS); do \
	  test -f $(RUN)/nominal/$$corner/spec/model/$$corner/dynamics.json || \
	    $(SIGNOFF) sim signoff/qsdac.toml model --corner $$corner --samples 0 --out $(RUN)/nominal/$$corner || exit 1; \
	done
	$(PYTHON) model/compare.py $(RUN) --nominal $(RUN)/nominal --steps $(STEPS)

# The model's dynamic error against the tone played with the draws of CI sample SAMPLE, near
# fs/10 at tt and fs_cold and near Nyquist at fs_cold, each beside dac_static and the model bench
# of the same corner and sample. Each corner is a target of its own, so that both can run side by
# side (make -j2). SAMPLE_JOBS benches run at once within a corner, or SAMPLE_JOBS_<corner> in
# one corner, and each tone's segments QSDAC_SEGMENT_WORKERS at a time. The table reads the model
# runs under SAMPLE_MODEL_RUNS, by default those made here.
SAMPLE            ?= 8
SAMPLE_JOBS       ?= 1
SAMPLE_CORNERS    := tt fs_cold
SAMPLE_RUNS       := build/model-compare-sample
SAMPLE_MODEL_RUNS ?= $(SAMPLE_RUNS)
SAMPLE_CELLS      := 'cell = ["bias", "trim_dac", "cs_array", "dac_cell", "driver", "clkbuf", "decap"]'
SAMPLE_BENCHES_tt      := sample_static sample_model sample_sine
SAMPLE_BENCHES_fs_cold := sample_static sample_model sample_sine sample_nyquist

.PHONY: $(addprefix model-compare-sample-,$(SAMPLE_CORNERS))

build/model-compare-sample.toml: Makefile
	@mkdir -p build
	printf '%s\n' 'include = "signoff/qsdac.toml"' 'name = "qsdac"' \
	  '[[bench]]' 'name = "sample_static"' 'command = "python3 benches/sampled.py static $(SAMPLE)"' $(SAMPLE_CELLS) 'minutes = 30' \
	  '[[bench]]' 'name = "sample_pairs"' 'command = "python3 benches/sampled.py pairs $(SAMPLE)"' $(SAMPLE_CELLS) 'minutes = 30' \
	  '[[bench]]' 'name = "sample_model"' 'command = "python3 benches/sampled.py model $(SAMPLE)"' $(SAMPLE_CELLS) 'minutes = 15' \
	  '[[bench]]' 'name = "sample_sine"' 'command = "python3 benches/sampled.py sine $(SAMPLE)"' $(SAMPLE_CELLS) 'minutes = 300' \
	  '[[bench]]' 'name = "sample_nyquist"' 'command = "python3 benches/sampled.py nyquist $(SAMPLE)"' $(SAMPLE_CELLS) 'minutes = 300' \
	  > $@

$(addprefix model-compare-sample-,$(SAMPLE_CORNERS)): model-compare-sample-%: all build/model-compare-sample.toml
	$(SIGNOFF) sim build/model-compare-sample.toml $(SAMPLE_BENCHES_$*) --corner $* -j $(or $(SAMPLE_JOBS_$*),$(SAMPLE_JOBS)) --out $(SAMPLE_RUNS)/$*

model-compare-sample-table:
	$(PYTHON) model/sample_compare.py --out $(SAMPLE_RUNS)/sample_compare.txt \
	  $(foreach corner,$(SAMPLE_CORNERS),--tone $(SAMPLE_RUNS)/$(corner)/spec/sample_sine/$(corner) $(SAMPLE_RUNS)/$(corner)/spec/sample_static/$(corner) $(SAMPLE_MODEL_RUNS)/$(corner)/spec/sample_model/$(corner)) \
	  --tone $(SAMPLE_RUNS)/fs_cold/spec/sample_nyquist/fs_cold $(SAMPLE_RUNS)/fs_cold/spec/sample_static/fs_cold $(SAMPLE_MODEL_RUNS)/fs_cold/spec/sample_model/fs_cold

model-compare-sample: $(addprefix model-compare-sample-,$(SAMPLE_CORNERS))
	$(MAKE) --no-print-directory model-compare-sample-table

# Pair B's static levels against pair A's at codes 0 and 1023, same corners and sample.
model-compare-sample-pairs: all build/model-compare-sample.toml
	$(SIGNOFF) sim build/model-compare-sample.toml sample_pairs --corner $(subst $(space),$(comma),$(SAMPLE_CORNERS)) \
	  -j $(SAMPLE_JOBS) --out build/model-compare-sample-pairs

# Cell currents of 100 transistor mismatch samples at tt (the cell bench alone), then the INL,
# DNL and static SFDR of each through the model.
model-samples: all
	@mkdir -p build
	printf '%s\n' 'include = "signoff/qsdac.toml"' 'name = "qsdac"' \
	  '[[bench]]' 'name = "cells"' 'command = "python3 benches/cells.py"' 'cell = ["bias", "trim_dac", "cs_array", "dac_cell"]' \
	  '[[spec]]' 'name = "cells_full_scale"' 'figure = "cells.full_scale_ma"' 'stretch = true' 'samples = 100' 'corners = ["tt"]' \
	  > build/model-samples.toml
	$(SIGNOFF) sim build/model-samples.toml cells --corner tt --samples 100 --out build/model-samples
	$(PYTHON) model/sweeps.py samples build/model-samples/spec
