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

The figures below come from the sign-off run that .ci/run made on a clean clone of commit 880aac1 on 2026-12-20. Every figure is from transistors in ngspice, none from the model or an extracted layout. Rows without a figure are listed in signoff/pending.

| Row                         | Limit            | tt          | ss          | ff          | Source, run                         |
|-----------------------------|------------------|-------------|-------------|-------------|-------------------------------------|
| range_low (fmin)            | at most 3.0 GHz  | 1.60 GHz    | 1.45 GHz    | 1.76 GHz    | transistors, vco bench              |
| range_high (fmax)           | at least 4.5 GHz | 6.55 GHz    | 5.23 GHz    | 7.85 GHz    | transistors, vco bench              |
| band_overlap                | at least 10 %    | 54.1 %      | 43.2 %      | 58.1 %      | transistors, vco bench              |
| lock_typical                | locked           | locked      | -           | -           | transistors, whole loop, loop bench |
| static_phase_error          | at most 25 ps    | 2.30 ps     | not run     | not run     | transistors, whole loop, loop bench |
| power at 4.0 GHz            | at most 20 mW    | 0.332 mW    | -           | -           | transistors, whole loop, loop bench |
| switch_pulse                | at least 45 %    | 47.5 %      | 38.8 % (unmet) | 48.4 %    | transistors, switch bench           |
| duty, jitter, bandwidth, peaking, cold start, lost reference, model agreement, logic, flow | | not built | | | pending |

The whole transistor loop at tt ran 200 ns in 19.5 minutes of one core, after a 2 ns probe at 10.9 s/ns (including the operating point) and four open-loop pre-runs. It started with a phase step of 89.8 ps at the PFD. The phase error fell below 4 ps after 48 ns and then moved by about 0.4 ps every 16 ns, to 2.65 ps at 192 ns, which is the slow tail of the integrating path. The lock decision holds on the last two windows.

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
