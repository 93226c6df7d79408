# Junrail

Junrail is a 4.0 GHz integer-N charge-pump PLL for system-on-chip clocking, on the ASAP7 FinFET kit at 0.7 V. Its oscillator is a five-stage ring of matched-current inverters, whose replica bias loop holds the pull-up current equal to the pull-down current, so the output duty cycle is 50 % without a correction circuit. A 250 MHz reference, a TSPC divide-by-2 and a programmable counter of 6 to 9 give N = 12, 14, 16 or 18 and an output of 3.0 to 4.5 GHz. The design is pre-layout on the kit's predictive models, and nothing is drawn. Every block is a hand-written ngspice subcircuit of the kit's BSIM-CMG devices.

## 1. Block diagram

```
 ref_in --+--> ref_buffer --> pfd ==up/dn==> charge_pump --+--> loop_filter
          |                    ^                 ^         |
          |                    | fb     bias ----+         +-- nbias --> pbias_gen --nleg, pbias--> ring_vco
          |                    |   (unit current, pump DAC,                                       (band<2:0>)
          |                    |    nfix, vmid)                                                        |
          |                    +-- prog_counter <-- tspc_div2 <--+                                     | ph0
          |                        (6..9)                        +-- out_buffer (20 fF) <--------------+
          |                                                      |
          +-------------------------------------------> clock_switch (sel, rst_n) --> clk_out
```

## 2. Results

The figures below come from the sign-off run that .ci/run made on a clean clone of commit @COMMIT@ on 2026-12-20. Range, phase margin, lock, phase error, power and switch figures are from transistors in ngspice. Jitter, bandwidth and peaking are from the phase-domain model, fed with that run's transistor measurements, with the reference floor assumed at -150 dBc/Hz. Rows without a figure are listed in signoff/pending.

| Row                 | Limit            | tt | ss | ff | Source, bench |
|---------------------|------------------|----|----|----|---------------|
@mdrows@

@mdloop@

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the design machines and judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

The sign-off run, which is the main job:

    make signoff

The tests of the project's own code (measurements and benches), which CI runs first:

    make test

One bench at one corner while designing: `signoff sim signoff/junrail.toml BENCH --corner tt` (BENCH is vco, pbias, model, loop or switch), or `make sim-BENCH CORNER=tt`.

Both `make test` and `make signoff` first install the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest) with pip, so they need nothing else set up beyond ngspice, the sign-off command and the ASAP7 kit under PDK_ROOT.

## 4. Files

The table below lists the folders of the project.

| Folder      | Contents                                                          |
|-------------|-------------------------------------------------------------------|
| circuits/   | one subcircuit a file, and the top netlist pll.sp                  |
| benches/    | the vco, pbias and model command benches (the model bench's second form is the loop bench) and the switch deck |
| junrail/    | Python package: the phase-domain loop model, waveform extractors, ngspice runs, bench decks, register reset values |
| signoff/    | sign-off configuration, the copied locked limits, the pending list |
| tests/      | pytest cases, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/        | datasheet, design review, failure notes, controller rules, plots   |

Python 3.11 with numpy and scipy runs the benches and the model, pytest runs the tests, and matplotlib draws the plots (`make plots`).
