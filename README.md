# Junrail

Junrail is a 4.0 GHz integer-N charge-pump PLL for system-on-chip clocking, on the ASAP7 FinFET kit at 0.7 V. Its oscillator is a five-stage ring of matched-current inverters, whose replica bias loop holds the pull-up current equal to the pull-down current, so the nominal output duty cycle is near 50 %. Under the specification's 15 mV threshold mismatch the ring's single-instance devices spread it by about 2 % sigma, and a continuous duty-cycle corrector at the output buffer (duty_corrector) brings every mismatch seed back within the duty rows. A 250 MHz reference, a TSPC divide-by-2 and a programmable counter of 6 to 9 give N = 12, 14, 16 or 18 and an output of 3.0 to 4.5 GHz. The design is pre-layout on the kit's predictive models, and nothing is drawn. Every analog block is a hand-written ngspice subcircuit of the kit's BSIM-CMG devices. A SystemVerilog controller on the reference clock starts the loop from reset, searches the oscillator band, and flags lock, loss of lock and loss of reference (doc/controller.rst).

## 1. Block diagram

```
 ref_in --+--> ref_buffer --> pfd ==up/dn==> charge_pump --+--> loop_filter
          |                    ^                 ^         |
          |                    | fb     bias ----+         +-- nbias --> pbias_gen --pbias, nfix--> ring_vco
          |                    |   (unit current, pump DAC,                                       (band<2:0>)
          |                    |    nfix, vmid)                                                        |
          |                    +-- prog_counter <-- tspc_div2 <--+                                     | ph0
          |                        (6..9)                        +-- out_buffer (20 fF) <--------------+
          |                                                      |        ^ dcc
          |                                                      +--> duty_corrector
          |                                                      |
          +-------------------------------------------> clock_switch (sel, rst_n) --> clk_out
```

## 2. Results

The figures below come from the clean-clone CI run of commit 38419b8, which the datasheet (doc/datasheet.rst, section 8) names with every figure. Range, phase margin, lock, phase error, power, duty, switch, spur and ripple figures are from transistors in ngspice. Jitter, bandwidth and peaking are from the phase-domain model, fed with that run's transistor measurements, with the reference floor assumed at -150 dBc/Hz. Cold start and lost reference come from the real-number loop around the controller RTL with the same run's measurements, the logic rows from the controller's testbench, and the flow rows from the controller routed by the stock OpenROAD flow and timed at its slow and fast corners. The margin is the distance to the limit at the worst corner, positive where the row is met. Rows not met are listed in signoff/pending.

| Row | Limit | tt | ss | ff | Margin | Source, bench |
|---|---|---|---|---|---|---|
| range_low (fmin) | at most 3.0 GHz | 1.73 GHz | 1.48 GHz | 1.93 GHz | 1.07 ff | transistors, vco |
| range_high (fmax) | at least 4.5 GHz | 5.83 GHz | 4.93 GHz | 6.53 GHz | 0.43 ss | transistors, vco |
| band_overlap | at least 10 % | 62.8 % | 56.1 % | 66.3 % | 46.1 ss | transistors, vco |
| pbias_phase_margin | at least 45 deg | 87.7 deg | 88.7 deg | 86.0 deg | 41.0 ff | transistors, pbias |
| jitter | at most 4 ps | 1.50 ps | 1.78 ps | 1.32 ps | 2.22 ss | model, model |
| bandwidth_low | at least 5 MHz | 8.43 MHz | 6.77 MHz | 9.97 MHz | 1.77 ss | model, model |
| bandwidth_high | at most 15 MHz | 8.73 MHz | 8.24 MHz | 11.51 MHz | 3.49 ff | model, model |
| peaking | at most 2 dB | 0.76 dB | 0.81 dB | 1.07 dB | 0.93 ff | model, model |
| cold_start | at most 2 us | 1.52 us | 1.65 us | 1.52 us | 0.35 ss | model and RTL, model |
| lost_reference | at most 8 periods | 6.70 | 6.58 | 6.84 | 1.16 ff | model and RTL, model |
| logic_bench | no failed check | 0 | - | - | 0 | RTL, logic |
| logic_reset | no unknown | 0 | - | - | 0 | RTL, logic |
| flow_violations | none | 0 | - | - | 0 | layout, flow |
| flow_setup | at least 0 ns | 0.702 ns | - | - | 0.702 | layout, flow |
| flow_hold | at least 0 ns | 0.020 ns | - | - | 0.020 | layout, flow |
| lock_typical, lock_corners | locked (1) | 1 | 1 | 1 | 0 | transistors, loop |
| static_phase_error | at most 25 ps | 3.80 ps | 5.62 ps | 2.36 ps | 19.4 ss | transistors, loop |
| model_agreement | at most 20 % | 5.23 % | 6.08 % | 2.44 % | 13.9 ss | model and transistors, loop |
| power | at most 20 mW | 2.97 mW | - | - | 17.0 tt | transistors, loop |
| duty_low | at least 48.5 % | 49.59 % | 49.63 % | 49.58 % | 1.08 ff | transistors, duty |
| duty_high | at most 51.5 % | 50.64 % | 50.68 % | 50.68 % | 0.82 ss | transistors, duty |
| mismatch_sigma | at least 15 mV | 15 mV | 15 mV | 15 mV | 0 | duty |
| mismatch_seeds | at least 20 | 20 | 20 | 20 | 0 | duty |
| switch_pulse | at least 45 % | 48.29 % | 47.64 % | 48.55 % | 2.64 ss | transistors, switch |
| reference_spur (stretch) | at least 35 dB | 55.4 dB | 68.4 dB | 64.0 dB | 20.4 tt | transistors, loop |
| supply_ripple (stretch) | at most 20 ps | 180 ps | 166 ps | 186 ps | -166 ff | transistors, ripple (unmet) |

The rows of the project's own configuration under mismatch come from the mismatch bench, which offsets every device of bias, charge_pump, pfd, pbias_gen and the ring over the 20 seeds (clean-clone CI run of commit 38419b8, datasheet, section 8).

| Row | Limit | tt | ss | ff | Margin | Source, bench |
|---|---|---|---|---|---|---|
| seed_icp_sigma | at most 3 % | 4.43 % | 3.62 % | 5.12 % | -2.12 ff | transistors, mismatch (unmet) |
| seed_fixed_sigma | at most 3 % | 2.17 % | 2.00 % | 2.27 % | 0.73 ff | transistors, mismatch |
| seed_on_time_low | at least 30 ps | 29.58 ps | 34.29 ps | 29.40 ps | -0.60 ff | transistors, mismatch (unmet) |
| seed_on_time_high | at most 40 ps | 33.49 ps | 38.96 ps | 33.73 ps | 1.04 ss | transistors, mismatch |
| seed_dn_release | no seed holds DN | 0 | 0 | 0 | 0 | transistors, mismatch |
| seed_pump_charge | at most 25 ps | 10.40 ps | 16.23 ps | 8.76 ps | 8.77 ss | transistors, mismatch |
| seed_range_high | at least 4.5 GHz | 4.450 GHz | 4.474 GHz | 5.014 GHz | -0.050 tt | transistors, mismatch (unmet) |
| seed_range_low | at most 3.0 GHz | 1.857 GHz | 1.563 GHz | 2.071 GHz | 0.929 ff | transistors, mismatch |
| seed_bandwidth_low | at least 5 MHz | 7.55 MHz | 5.44 MHz | 8.81 MHz | 0.44 ss | model, mismatch |
| seed_bandwidth_high | at most 15 MHz | 9.56 MHz | 8.67 MHz | 14.74 MHz | 0.26 ff | model, mismatch |
| seed_peaking | at most 2 dB | 0.81 dB | 0.97 dB | 0.99 dB | 1.01 ff | model, mismatch |

The duty corrector holds every one of the 20 mismatch seeds at 3.0, 4.0 and 4.5 GHz within 49.58 to 50.68 %, against 45.3 to 57.6 % without it, and its own offset (0.27 % sigma) is nearly all of what is left. Its loop has a unity-gain frequency of 6.1, 3.3 and 10.5 MHz with 72, 77 and 68 deg of phase margin at tt, ss and ff, it settles within 0.1 % 88 to 254 ns after starting from either clamp, and it adds 0.08 to 0.09 ps to the jitter and about 0.02 mW. The whole transistor loop with the corrector locks at tt and ss, and the two-run form at ff. Every bench prints its own CPU, and a sign-off run with its faults took 231.1 core-minutes and 41 minutes on eight cores in the clean-clone CI run of commit 38419b8, against the 200 core-minutes and 30 minutes aimed at (datasheet, section 8). The loop bench also gives the power of every block from the locked run (datasheet, section 3), and the controller routes to a 22.75 um square with no violation and 0.70 ns of setup and 0.020 ns of hold slack (datasheet, section 10). With every wire load doubled each row stays met, and at the four crossings of the supply and temperature ranges every row measured is met, the detector's reset on-time included (datasheet, section 9).

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the design machines and judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

The sign-off run, which is the main job:

    make signoff

The tests of the project's own code (measurements and benches), which CI runs first:

    make test

One bench at one corner while designing: `signoff sim signoff/junrail.toml BENCH --corner tt` (BENCH is loop, model, duty, switch, vco, ripple, pump, pbias, divider, mismatch or filter), or `make sim-BENCH CORNER=tt`. The logic bench and the flow bench have no corner: `make sim-logic` and `make sim-flow`. The flow bench takes the controller through the kit's stock OpenROAD flow (flow/) and times the routed block at the slow and fast corners. `make tables` reruns the model bench at tt, ss and ff and copies the oscillator tables that it writes into tb/tables/, where the logic bench reads them.

`make settling` runs the duty bench at tt, ss and ff with the duty corrector's settling from each clamp at the worst seed (DUTY_SETTLING=1), into build/settling/. Two more studies run outside CI, after `make signoff` on the same commit. `make wires` reruns every bench at tt, ss and ff with the wire load doubled (cwire = 0.3 fF) and prints each row's margin at 1x and 2x (build/wires/margins.rst). `make crossings` runs the shortest bench of each block at the crossings of the ranges (ss at -40 C, ff at 125 C, tt at 0.665 V and at 0.735 V) into build/crossings/. `make worst-seed` runs the whole transistor loop at ss with the mismatch bench's worst seed for the pump's charge on every device of bias, charge_pump, pfd, pbias_gen and the ring, for 1200 ns, into build/worst_seed/.

Both `make test` and `make signoff` first install the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest) with pip. Beyond them they need ngspice, Icarus Verilog 13 (iverilog and vvp), Verilator, Yosys with its built-in read_slang, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, the sign-off command and the ASAP7 kit under PDK_ROOT, all of which .ci/run checks before it starts. `make plots` also needs the klayout module of the Python named by PYTHON_EXE, for the layout plot.

## 4. Files

The table below lists the folders of the project.

| Folder      | Contents                                                          |
|-------------|-------------------------------------------------------------------|
| circuits/   | one subcircuit a file, and the top netlist pll.sp                  |
| rtl/        | the controller in SystemVerilog, one module a file, listed in sources.f |
| flow/       | the controller's OpenROAD flow settings, its SDC, and the script that runs the flow and times the layout |
| tb/         | the controller's testbench, the real-number loop, and the oscillator tables of tt, ss and ff |
| benches/    | the command benches (model, whose second form is the loop bench, duty, vco, ripple, pump, pbias, divider, mismatch and logic) and the switch deck |
| junrail/    | Python package: the phase-domain loop model, waveform extractors, ngspice runs, bench decks, per-instance mismatch, start-up settling, real-number loop runs, register reset values, the wire-load margin table |
| signoff/    | sign-off configuration, the copied locked limits, the pending list |
| tests/      | pytest cases, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/        | datasheet, port note, controller, design review, failure notes, plots |

Python 3.11 with numpy and scipy runs the benches and the model, pytest runs the tests, and matplotlib draws the plots (`make plots`).
