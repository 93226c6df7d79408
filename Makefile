# ------------------------------------------------------------------
# Makefile  Junrail PLL tests, sign-off and plots
# ------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/junrail.toml
CORNER     ?= tt
PIP        := $(PYTHON) -m pip install --quiet --disable-pip-version-check

.PHONY: all setup test signoff sim-vco sim-model sim-loop sim-pbias sim-switch sim-duty sim-ripple sim-pump sim-divider sim-logic sim-flow tables wires crossings settling plots clean

all: test

# ---------------------------------------------------------------- set-up
setup:
	$(PIP) -r requirements.txt

# ---------------------------------------------------------------- checks
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

sim-vco sim-model sim-loop sim-pbias sim-switch sim-duty sim-ripple sim-pump sim-divider: setup
	signoff sim $(CONFIG) $(@:sim-%=%) --corner $(CORNER)

sim-logic: setup
	signoff sim $(CONFIG) logic

sim-flow: setup
	signoff sim $(CONFIG) flow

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
# Outside CI. make wires compares with the figures at 1x wire load of a
# sign-off run of the same commit (make signoff), or of a signoff sim of
# the same benches named by SIGNED.
STUDY_BENCHES := loop model duty switch vco ripple pump pbias divider
CROSS_BENCHES := model switch vco pump pbias divider
SIGNED        ?= build/signoff/junrail/spec/values.csv
JOBS          ?= $(shell nproc)

# Every corner again with doubled wire loads. signoff sim exits 1 when a
# row is missed, as the stretch row supply_ripple is, and the table is
# still written.
wires: setup
	test -f $(SIGNED) || { echo "no sign-off run in build/signoff to compare with" >&2; exit 1; }
	-signoff sim $(CONFIG) $(STUDY_BENCHES) --corner tt,ss,ff -j $(JOBS) --at cwire=0.3e-15 --out build/wires
	$(PYTHON) -m junrail.margins signoff/junrail.limits.toml $(SIGNED) build/wires/spec/values.csv --own $(CONFIG) \
	    > build/wires/margins.rst
	cat build/wires/margins.rst

# The shortest bench of each block at the crossings of the ranges.
crossings: setup
	-signoff sim $(CONFIG) $(CROSS_BENCHES) --corner ss -j $(JOBS) --at temp=-40  --out build/crossings/ss_cold
	-signoff sim $(CONFIG) $(CROSS_BENCHES) --corner ff -j $(JOBS) --at temp=125  --out build/crossings/ff_hot
	-signoff sim $(CONFIG) $(CROSS_BENCHES) --corner tt -j $(JOBS) --at vdd=0.665 --out build/crossings/tt_low
	-signoff sim $(CONFIG) $(CROSS_BENCHES) --corner tt -j $(JOBS) --at vdd=0.735 --out build/crossings/tt_high

# The duty corrector settling from each clamp at the worst seed, at
# every corner, with the duty bench's figures alongside.
settling: setup
	-DUTY_SETTLING=1 signoff sim $(CONFIG) duty --corner tt,ss,ff -j 3 --out build/settling
	grep -h "settle_" build/settling/spec/duty/*/command.log

# The layout plot needs the klayout module of $(PYTHON_EXE) and a flow
# run under build/ (make sim-flow or make signoff).
plots: setup
	$(PYTHON) doc/plots/make_plots.py
	$(PYTHON_EXE) doc/plots/layout_plot.py

clean:
	rm -rf build
