# ---------------------------------------------------------------------------
# Makefile  build, simulation and checks of the qsdac macro
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlists netlists-check tables sim test check pending plots tight tight-sine trim-iref clean

all: deps netlists-check rtl

# ---------------------------------------------------------------- Python packages
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

include rtl/rtl.mk

# ---------------------------------------------------------------- netlists
netlists:
	$(PYTHON) tools/netlists.py

netlists-check:
	$(PYTHON) tools/netlists.py --check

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
plots:
	$(PYTHON) tools/plots.py

# ---------------------------------------------------------------- recorded runs outside CI
# Level benches at ten times tighter reltol, typical corner.
tight: all
	$(SIGNOFF) sim signoff/qsdac.toml dac_static trim dac_step dac_function --corner tt --samples 0 \
	  --at reltol_scale=0.1 --out build/tight

# dac_sine at ten times tighter reltol. It runs about twice as long as in CI, so its
# configuration raises signoff's patience; everything else is signoff/qsdac.toml.
tight-sine: all
	@mkdir -p build
	printf 'include = "signoff/qsdac.toml"\nname = "qsdac"\npatience = 3\n' > build/tight-sine.toml
	$(SIGNOFF) sim build/tight-sine.toml dac_sine --corner tt --samples 0 --at reltol_scale=0.1 --out build/tight-sine

# Trim procedure with the reference current 12 % high and 10 % low.
trim-iref: all
	$(SIGNOFF) sim signoff/qsdac.toml trim --corner tt --samples 0 --at iref=112u,90u --out build/trim-iref
