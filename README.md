# Junrail

Junrail is a 4.0 GHz integer-N charge-pump PLL for system-on-chip clocking, on the ASAP7 FinFET kit at 0.7 V. Its oscillator is a five-stage ring of matched-current inverters, whose replica bias loop holds the pull-up current equal to the pull-down current, so the output duty cycle is 50 % without a correction circuit. A 250 MHz reference, a TSPC divide-by-2 and a programmable counter of 6 to 9 give N = 12, 14, 16 or 18 and an output of 3.0 to 4.5 GHz. The design is pre-layout on the kit's predictive models, and nothing is drawn. Every block is a hand-written ngspice subcircuit of the kit's BSIM-CMG devices.

## 1. Block diagram

```
 ref_in --+--> ref_buffer --> pfd ==up/dn==> charge_pump --+--> loop_filter --nbias--+
          |                    ^                |  (steering, park, force)          |
          |                    | fb            bias (unit current, pump DAC, nfix)  v
          |                    |                                   pbias_gen --nleg, pbias--> ring_vco (band<2:0>)
          |                    +-- prog_counter <-- tspc_div2 <-- out_buffer <-- ph0 ----+
          |                        (6..9)                            (20 fF)
          +-----------------------------------------------> clock_switch <-- out_buffer
                                                               ^ sel, rst_n      |
                                                               +--> clk_out
```

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the design machines and judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

The sign-off run, which is the main job:

    make signoff

The tests of the project's own code (measurements and benches), which CI runs first:

    make test

One bench at one corner while designing: `signoff sim signoff/junrail.toml BENCH --corner tt` (BENCH is vco, loop or switch).

## 4. Files

The table below lists the folders of the project.

| Folder      | Contents                                                          |
|-------------|-------------------------------------------------------------------|
| circuits/   | one subcircuit a file, and the top netlist pll.sp                  |
| benches/    | the vco and loop command benches and the switch deck               |
| junrail/    | Python package: waveform extractors, ngspice runs, bench decks     |
| behavioural/| behavioural loop used to settle the loop bench, not the product    |
| signoff/    | sign-off configuration, the copied locked limits, the pending list |
| tests/      | pytest cases, with test inputs in tests/cases/                     |
| doc/        | datasheet, design review, failure notes, controller rules, plots   |

Python 3.11 with numpy runs the benches, pytest runs the tests, and matplotlib draws the plots (`make plots`). scipy is not used yet.
