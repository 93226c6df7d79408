Junrail PLL datasheet
=====================

1. Design
---------

Junrail multiplies a 250 MHz reference by N = 12, 14, 16 or 18 to give a 3.0 to 4.5 GHz clock for system-on-chip use. It is a type II, third-order charge-pump loop on the ASAP7 FinFET kit at 0.7 V. The oscillator is a five-stage ring of matched-current inverters, in the form of "Low Power Clock Generator Design With CMOS Signaling" (section II), carried to FinFETs with stacked fins in place of long channels. A replica half cell and an amplifier referenced to VDD/2 set pbias, so that the pull-up current of every stage equals its pull-down current and the duty cycle is near 50 % without a correction circuit.

The design is pre-layout on the kit's predictive BSIM-CMG models, and nothing is drawn. Every analog block is a hand-written ngspice subcircuit, with a 0.15 fF wire load on every net and the corner's spread on every resistor and capacitor. The controller is not built in this release, so the loop benches preset its outputs as static inputs through 1 kohm source impedances.

2. Ports
--------

The top netlist (circuits/pll.sp) has the ports below.

=========== ========= ==========================================================
Port        Direction Function
=========== ========= ==========================================================
ref_in      in        250 MHz reference
clk_out     out       output clock, the reference or the PLL clock, 20 fF load
band0..2    in        oscillator band, 0 to 7
icp0..3     in        pump code, Icp = code x 2 uA
div_sel0..1 in        N = 12, 14, 16, 18 for div_sel = 0 to 3
force       in        connects nbias to vmid and parks the pump, for band search
park        in        opens both pump current switches, so C1 holds nbias
sel         in        high selects the PLL clock at clk_out
rst_n       in        low clears the PLL side of the clock switch and selects the reference
vdd, vss    supply    0.7 V +-5 %
=========== ========= ==========================================================

3. Blocks
---------

Each block is one subcircuit file in circuits/. The table gives the devices of each, which set the simulation time of the whole loop.

============== ======= ============================================================================
Block          Devices Design
============== ======= ============================================================================
ref_buffer     4       two inverters, with a series resistor that sets 16 to 22 ps edges at tt
pfd            42      dynamic arm and fire stages, reset ramp from rvt stacks biased near VDD/2
charge_pump    33      current steering, three unit stacks a side, unity-gain replica on the dummy
bias           22      unit current (VDD/2)/R, binary resistor DAC for the pump, nfix diode at 4 units
loop_filter    0       R 7 kohm, C1 25 pF, C2 0.6 pF, each scaled by the corner
band_decoder   48      binary to seven thermometer enables, both polarities
pbias_gen      45      fixed and tuned currents summed into nleg, replica half cell, amplifier, 1.5 pF to vdd
mc_inverter    27      pbias stack, slvt switches, base leg and seven enabled legs on nleg
ring_vco       143     five mc_inverter stages and equal dummy loads on ph1 to ph4
out_buffer     28      four-stage taper, the first two stages from six parallel unit instances
tspc_div2      13      TSPC divide by 2 with an output taper
prog_counter   56      four TSPC flops with next-state gates in the first stage, self-starting
clock_switch   90      two falling-edge flops a domain, output gate, charge-sharing 8-cycle timeout
============== ======= ============================================================================

The whole PLL has 524 BSIM-CMG devices. The design figures in this section come from block runs made while the blocks were designed, in scratch decks that are not kept in the project; the figures of section 7 come from the sign-off run.

The plan put a fixed part on nfix and a tuned part on nbias into every leg of every stage. That needed about 258 devices for the ring alone. pbias_gen instead adds a fixed current (a mirror of nfix) and a tuned current (a degenerated slvt stack on nbias) once, and mirrors the sum into the diode that sets nleg. Every leg of the ring and of the replica mirrors nleg, so every band tunes by the same ratio, as the split legs would.

4. Loop
-------

The loop filter and pump code follow the oscillator gain that the loop bench measures at vmid of the band in use. In the sign-off run of section 7, at tt in band 4, that gain is 3.55 GHz/V at 3.58 GHz, and the loop locks 4.0 GHz at nbias = 0.420 V, where the local gain is 5.8 GHz/V. With Icp = 20 uA (code 10) and N = 16, the natural frequency is sqrt(Icp Kv / (N C1)) = 2.1 to 2.7 MHz and the damping R C1 wn / 2 = 1.2 to 1.5 over that range of gain. This is a hand calculation from the measured gains, not the model, which is not built. The filter keeps the plan's values because the measured gain lies within 0.7 to 1.4 of the plan's 5 GHz/V.

5. Lock criterion
-----------------

The loop bench decides lock from the rising edges at the two PFD inputs. The last two windows of eight reference cycles must each hold exactly one feedback edge per reference cycle, counted over cycles centred on the reference edges. The phase error t(fb) - t(ref) must spread by no more than 5 ps over the last window, and its mean must move by no more than 2.5 ps from the window before. The static phase error is the mean magnitude of t(fb) - t(ref) over the last window. A run that does not lock prints locked = 0 and no phase error or power.

6. Benches
----------

The benches are run by the sign-off command at tt, ss and ff. The table lists them with the figures they print.

======= ============= ==================================================================================
Bench   Kind          Figures
======= ============= ==================================================================================
vco     command       per band fmin, fmax, f and Kv at vmid, reach from vmid, overlap of all seven pairs
loop    command       Kv at vmid, probe rate and form, locked, static phase error, power, phase error per cycle
switch  deck and post narrowest clk_out pulse over 21 cases as a share of the faster clock's period
======= ============= ==================================================================================

The loop bench measures the oscillator gain at vmid, then probes 2 ns of the whole netlist and prints the rate and the projected minutes. At ss and ff, where the projection passes 20 minutes, it needs the two-run form, which is not built yet, so those corners print no loop figures. At tt it always runs the whole transistor loop. Open-loop pre-runs of the whole netlist with the pump parked find the nbias that gives 4.0 GHz within 0.03 %, the phase of the first feedback edge and the delay of the reference buffer. The closed run then starts with the reference leading the feedback by 100 ps at the PFD and runs 200 ns.

7. Results
----------

The figures below come from the sign-off run that .ci/run made on a clean clone of commit 880aac1 on 2026-12-20. Every figure is from transistors in ngspice, none from the model or an extracted layout. Rows without a figure are listed in signoff/pending.

=================== ================ ========= ========= ========= ====================================
Row                 Limit            tt        ss        ff        Source, bench
=================== ================ ========= ========= ========= ====================================
range_low (fmin)    at most 3.0 GHz  1.60 GHz  1.45 GHz  1.76 GHz  transistors, vco
range_high (fmax)   at least 4.5 GHz 6.55 GHz  5.23 GHz  7.85 GHz  transistors, vco
band_overlap        at least 10 %    54.1 %    43.2 %    58.1 %    transistors, vco
lock_typical        locked           locked    \-        \-        transistors, whole loop
static_phase_error  at most 25 ps    2.30 ps   not run   not run   transistors, whole loop
power at 4.0 GHz    at most 20 mW    0.332 mW  \-        \-        transistors, whole loop
switch_pulse        at least 45 %    47.5 %    38.8 %    48.4 %    transistors, switch (ss unmet)
=================== ================ ========= ========= ========= ====================================

The duty, jitter, bandwidth, peaking, cold-start, lost-reference, model-agreement, logic and flow rows have no figure yet, because their benches are not built.

The whole transistor loop at tt ran 200 ns in 19.5 minutes of one core, after a 2 ns probe at 10.9 s/ns (including the operating point) and four open-loop pre-runs. It started with a phase step of 89.8 ps at the PFD. The phase error fell below 4 ps after 48 ns and then moved by about 0.4 ps every 16 ns, to 2.65 ps at 192 ns, which is the slow tail of the integrating path. The lock decision holds on the last two windows.

The plots doc/plots/tuning_tt.png and doc/plots/lock_tt.png, drawn by doc/plots/make_plots.py from the same run, show the tuning curves of all eight bands and the lock transient at tt. The tuning curves kink at vmid because the vco bench measures each step before pbias_gen has settled, which the pending list records.

8. Open items
-------------

Every row that is not met, and every part of the specification that is not built, is listed with its reason in signoff/pending, which CI prints after every run. The controller's rules from the design review are kept in doc/controller.rst, and each design failure met so far is in doc/failures.rst.
