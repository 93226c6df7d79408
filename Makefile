# ------------------------------------------------------------------
# Makefile  Junrail PLL tests, sign-off and plots
# ------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/junrail.toml
CORNER  ?= tt

.PHONY: all test signoff sim-vco sim-loop sim-switch behavioural wires plots clean

all: test

# ---------------------------------------------------------------- checks
test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim-vco:
	signoff sim $(CONFIG) vco --corner $(CORNER)

sim-loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

sim-switch:
	signoff sim $(CONFIG) switch --corner $(CORNER)

# ---------------------------------------------------------------- studies
# Behavioural loop used to settle the loop bench and the lock criterion.
behavioural:
	$(PYTHON) behavioural/check.py

# Every corner again with doubled wire loads.
wires:
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) vco --corner $$corner --at cwire=0.3e-15; \
	done

plots:
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
