# ------------------------------------------------------------------
# Makefile  Junrail PLL tests, sign-off and plots
# ------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/junrail.toml
CORNER  ?= tt
PIP     := $(PYTHON) -m pip install --quiet --disable-pip-version-check

.PHONY: all setup test signoff sim-vco sim-model sim-loop sim-pbias sim-switch sim-logic tables wires plots clean

all: test

# ---------------------------------------------------------------- set-up
setup:
	$(PIP) -r requirements.txt

# ---------------------------------------------------------------- checks
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

sim-vco sim-model sim-loop sim-pbias sim-switch: setup
	signoff sim $(CONFIG) $(@:sim-%=%) --corner $(CORNER)

sim-logic: setup
	signoff sim $(CONFIG) logic

# ---------------------------------------------------------------- loop tables
# The logic bench's oscillator tables are written by the model bench at
# each corner and copied here, with the commit they were measured at.
tables: setup
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 3 --out build/tables
	for corner in tt ss ff; do \
	    { echo "# copied from build/tables by make tables at commit $$(git rev-parse --short HEAD)"; \
	      cat build/tables/spec/model/$$corner/loop_table.txt; } > tb/tables/$$corner.txt || exit 1; \
	done

# ---------------------------------------------------------------- studies
# Every corner again with doubled wire loads.
wires: setup
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) vco --corner $$corner --at cwire=0.3e-15; \
	done

plots: setup
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
