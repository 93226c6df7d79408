# ------------------------------------------------------------------
# Makefile  Junrail PLL tests, sign-off and plots
# ------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/junrail.toml
CORNER     ?= tt
PIP        := $(PYTHON) -m pip install --quiet --disable-pip-version-check

.PHONY: all setup test signoff sim-vco sim-model sim-loop sim-pbias sim-switch sim-duty sim-ripple sim-pump sim-divider sim-mismatch sim-filter sim-logic sim-flow tables worst-seed wires crossings settling plots clean

all: test

# ---------------------------------------------------------------- set-up
setup:
	$(PIP) -r requirements.txt

# ---------------------------------------------------------------- checks
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

sim-vco sim-model sim-loop sim-pbias sim-switch sim-duty sim-ripple sim-pump sim-divider sim-mismatch sim-filter: setup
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

# The whole transistor loop at ss with the mismatch bench's worst seed for
# the pump's charge on every device of bias, charge_pump, pfd, pbias_gen
# and the ring, run long enough to settle past the filter zero and the
# replica pole. The duty corrector keeps its units joined, because apart
# they run about 35 times slower. SEED defaults to the worst seed of the
# last sign-off run.
SEED_RUN   ?= build/signoff/junrail/spec/mismatch/ss/command.log
SEED       ?= $(shell sed -n 's/^charge_worst_seed = //p' $(SEED_RUN) 2>/dev/null)
SEED_NS    ?= 1200

worst-seed: setup
	test -n "$(SEED)" || { echo "no worst seed: run make signoff or give SEED=" >&2; exit 1; }
	JUNRAIL_SEED=$(SEED) JUNRAIL_SEED_BLOCKS="charge_pump bias pfd pbias_gen ring_vco" JUNRAIL_RUN_NS=$(SEED_NS) \
	    signoff sim $(CONFIG) loop --corner ss --out build/worst_seed
	grep -h "spe_\|locked\|study run" build/worst_seed/spec/loop/ss/command.log

# The layout plot needs the klayout module of $(PYTHON_EXE) and a flow
# run under build/ (make sim-flow or make signoff).
plots: setup
	$(PYTHON) doc/plots/make_plots.py
	$(PYTHON_EXE) doc/plots/layout_plot.py

clean:
	rm -rf build
