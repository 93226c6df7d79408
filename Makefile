# ------------------------------------------------------------------
# Makefile  Junrail PLL tests, sign-off and plots
# ------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/junrail.toml
CORNER  ?= tt
PIP     := $(PYTHON) -m pip install --quiet --disable-pip-version-check

.PHONY: all setup test signoff sim-vco sim-model sim-loop sim-pbias sim-switch wires plots clean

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
