Junrail PLL datasheet
=====================

1. Design
---------

Junrail multiplies a 250 MHz reference by N = 12, 14, 16 or 18 to give a 3.0 to 4.5 GHz clock for system-on-chip use. It is a type II, third-order charge-pump loop on the ASAP7 FinFET kit at 0.7 V. The oscillator is a five-stage ring of matched-current inverters, in the form of "Low Power Clock Generator Design With CMOS Signaling" (section II), carried to FinFETs with stacked fins in place of long channels. A replica half cell and an amplifier referenced to VDD/2 set pbias, so that the pull-up current of every stage equals its pull-down current and the nominal duty cycle is near 50 %. Under the specification's threshold mismatch the ring's and the replica's single-instance devices spread the duty cycle by about 2 % sigma, so a continuous duty-cycle corrector at the output buffer holds clk at 50 % (section 3).

The design is pre-layout on the kit's predictive BSIM-CMG models, and nothing is drawn. Every analog block is a hand-written ngspice subcircuit, with a 0.15 fF wire load on every net and the corner's spread on every resistor and capacitor. The controller (rtl/, junrail_ctrl) is synthesizable SystemVerilog on the reference clock. It starts the PLL from reset, searches the band, closes the loop and flags lock, loss of lock and loss of reference. Its ports and registers are in section 2, and its sequence in doc/controller.rst. The transistor loop bench presets the controller's outputs as static inputs through 1 kohm source impedances, and the controller is verified in its own logic bench around a real-number model of the loop.

2. Ports and registers
----------------------

2.1 PLL
~~~~~~~

The top netlist (circuits/pll.sp) has the ports below.

=========== ========= ====================================================================================
Port        Direction Function
=========== ========= ====================================================================================
ref_in      in        250 MHz reference
clk_out     out       output clock, the reference or the PLL clock, 20 fF load
band0..2    in        oscillator band, 0 to 7
icp0..3     in        pump code, Icp = code x 2 uA
div_sel0..1 in        N = 12, 14, 16, 18 for div_sel = 0 to 3
force       in        connects nbias and C1 to vmid and parks the pump, for the start wait and band search
park        in        opens both pump current switches, so C1 holds nbias
sel         in        high selects the PLL clock at clk_out
rst_n       in        low clears the PLL side of the clock switch and selects the reference at once.
                      Asserted while the PLL clock is selected, it can cut the pulse in progress, so
                      sel must fall first where clk_out has to stay clean
vdd, vss    supply    0.7 V +-5 %
=========== ========= ====================================================================================

2.2 Controller
~~~~~~~~~~~~~~

The controller (junrail_ctrl) has the ports below. Its analog controls connect to the ports of the same name on the PLL top netlist, and force_vmid drives force.

============== ====== ========= ==========================================================
Port           Width  Direction Function
============== ====== ========= ==========================================================
ref_clk        1      in        buffered reference, clocks the sequencer and the registers
fb_clk         1      in        divided oscillator clock at the PFD
rst_n          1      in        asynchronous reset, active low, released through a synchroniser in each domain
reg_write      1      in        register write strobe, sampled on ref_clk
reg_address    4      in        register address
reg_write_data 8      in        register write data (bits 7 to 5 reserved)
reg_read_data  8      out       register read data, combinational from reg_address
band           3      out       oscillator band
icp            4      out       pump code
div_sel        2      out       feedback divider, N = 12, 14, 16, 18 for 0 to 3
force_vmid     1      out       holds nbias at vmid and stops the pump (analog port force)
park           1      out       stops the pump, C1 holds nbias
sel            1      out       clk_out source of the clock switch, 1 for the PLL clock
lock           1      out       loop in lock
lol            1      out       loss of lock since the last clear (sticky)
lor            1      out       reference lost, from a feedback-domain flop with no reference clock in its path
cal_done       1      out       the sequence has ended, in lock or in failure
cal_fail       1      out       the sequence ended without lock
============== ====== ========= ==========================================================

2.3 Registers
~~~~~~~~~~~~~

The registers sit on ref_clk. A write takes effect on the reference edge that samples reg_write. Registers pump_n12 to pump_n18 hold one pump code for each N, and their reset values, the codes of section 4, are the parameters PUMP_N12 to PUMP_N18 of junrail_ctrl.

======= ========= ======================================================= ====================== ======
Address Name      Bits                                                    Reset                  Access
======= ========= ======================================================= ====================== ======
0x0     ctrl      0 enable, 1 bypass, 2 start_cal, 3 band_manual,          0x01 (enable set)      RW
                  4 icp_manual
0x1     div_sel   1:0 divider for the next sequence                       2 (N = 16)             RW
0x2     band      2:0 band used when band_manual is set                   4                      RW
0x3     icp       3:0 pump code used when icp_manual is set               14                     RW
0x4     lock_cfg  2:0 exact windows for lock, 2 to 7 (0 and 1 act as 2)   3                      RW
0x5     status    0 lock, 1 lol, 2 lor, 3 cal_done, 4 cal_fail            0                      R, W1C
0x6     applied   2:0 band in use, 5:4 div_sel in use                     4, 2                   R
0x7     pump      3:0 pump code in use                                    14                     R
0x8     pump_n12  3:0 pump code for N = 12                                14                     RW
0x9     pump_n14  3:0 pump code for N = 14                                14                     RW
0xa     pump_n16  3:0 pump code for N = 16                                14                     RW
0xb     pump_n18  3:0 pump code for N = 18                                14                     RW
======= ========= ======================================================= ====================== ======

start_cal reads as 0 and restarts the sequence when written as 1. A write to div_sel also restarts the sequence, and only the restart applies the new value. Writing 1 to status bit 1 or 2 clears the sticky lol or lor bit. The register table of "Junrail architecture" (section 6) gives ctrl a reset value of 0. ctrl resets with enable set instead, so that the PLL starts from reset alone, as a clock source of the chip must.

3. Blocks
---------

Each block is one subcircuit file in circuits/. The table gives the devices of each, which set the simulation time of the whole loop.

============== ======= ================================================================================================
Block          Devices Design
============== ======= ================================================================================================
ref_buffer     4       two inverters, with a series resistor that sets 16 to 22 ps edges at tt
pfd            248     dynamic arm and fire stages, reset ramp from a Vgs-over-R unit reference and degenerated unit mirrors
charge_pump    390     current steering, 18 UP and 24 DN unit stacks, series park and force switches, unit replica on dummy
bias           1206    pump DAC of 216 one-fin unit stacks, DN reference of 72, nfix of 100 unit diode stacks, filter
loop_filter    4       R 7 kohm, C1 40 pF, C2 0.5 pF, each scaled by the corner, and a switch across R1 closed by force
band_decoder   48      binary to seven thermometer enables, both polarities
pbias_gen      384     replica half cell (one mc_inverter), two-mode amplifier with a unit tail, start legs, 200 pF
mc_inverter    53      four pull-up unit stacks, slvt switches, base leg and seven band legs, split
ring_vco       273     five mc_inverter stages and equal dummy loads on ph1 to ph4
out_buffer     28      four-stage taper, the first two stages from six parallel unit instances, first stage AC-coupled
duty_corrector 639     clk average against an exact VDD/2, 160-unit sense pair, Miller integrator onto dcc, activity detector
tspc_div2      13      TSPC divide by 2 with an output taper
prog_counter   56      four TSPC flops with next-state gates in the first stage, self-starting
clock_switch   94      two falling-edge flops a domain, output gate and buffer pair, charge-sharing timeout
============== ======= ================================================================================================

The whole PLL has 3387 BSIM-CMG devices, 1206 of them in bias and 639 in the duty corrector. The loop decks join parallel units that share their nodes, which leaves 708 devices to evaluate (loop deck of the loop bench at tt). The design figures in this section come from block runs made while the blocks were designed, in scratch decks that are not kept in the project; the figures of sections 5 and 9 come from the benches.

The power of each block in the locked transistor loop at N = 16 is listed below, averaged over the last ten reference cycles of the loop bench's locked run (clean-clone CI run of commit 38419b8, the ten transistor cycles of the two-run form at ff). Each block of pll.sp is fed from vdd through its own 0 V source in that run, and the shares add up to the total within 0.01 %. The 20 fF load at clk_out is charged by the clock switch. The filter and the band decoder draw under 0.1 uW.

=================== ====== ====== ======
Block (mW)          tt     ss     ff
=================== ====== ====== ======
ring_vco            1.383  1.272  1.699
pbias_gen           0.771  0.691  0.958
bias                0.498  0.382  0.681
pfd                 0.124  0.095  0.168
out_buffer          0.078  0.075  0.081
clock_switch        0.055  0.055  0.046
charge_pump         0.033  0.025  0.045
duty_corrector      0.018  0.016  0.022
tspc_div2           0.004  0.003  0.004
prog_counter        0.003  0.003  0.004
ref_buffer          0.000  0.000  0.000
total               2.966  2.617  3.708
=================== ====== ====== ======

The ring's current is set by the jitter budget (section 5). pbias_gen draws the next largest share, because its replica half cell, one mc_inverter held at VDD/2, conducts its legs' current at all times. The controller is not in the transistor netlist, and its power is not included.

Every leg of every stage is split, as the plan has it: a fixed part, two stacked lvt devices on nfix, and a tuned part, two stacked slvt devices on nbias over a degeneration resistor. The base leg carries the lowest band and seven enabled band legs add to it. The enables sit below the stacks, so every leg hangs on the pull-down node in every band and the duty cycle does not move with the band. The ring draws about 2 mA at 4 GHz, which the model's ring noise share set (section 5). The pull-up is four parallel unit stacks on pbias and every base leg two, so that mismatch averages.

pbias_gen holds a replica half cell (one mc_inverter with its input tied to its output) at vmid. Its amplifier has two modes. In fast mode, while force is high, a wide mirror and a tail 260 times the slow one make it settle in tens of nanoseconds for band search. In slow mode, with the loop closed, its unity-gain frequency lies near 0.5 MHz, so that its noise and the replica's lie far below the loop bandwidth. The tail is copied from pbias, so the amplifier's gain follows the band. One nfix unit always feeds the tail, so the amplifier starts with pbias at vdd, and 320 more feed it in fast mode, so pbias comes within 2 mV of its level 148, 187 and 93 ns after a supply ramp at tt, ss and ff (model bench, run feb1bef).

nfix comes from a diode of 160 unit currents through a 100 kohm, 100 pF filter (pole near 16 kHz), which force bypasses during the start wait and band search. While force is high, a 500 ohm divider stiffens vmid and a switch across R1 precharges C1, so the ring's frequency settles within 0.5 % 210, 302 and 131 ns after a supply ramp at tt, ss and ff (model bench, run feb1bef, and failure notes, 8.3). vmid comes from a 10 kohm divider with 50 pF (pole near 640 kHz). Both poles lie far below the loop bandwidth, where the loop removes the frequency noise they pass.

The detector's reset on-time is set by a ramp, charged once both halves have fired and sensed by a skewed inverter that drives the reset of both halves. The ramp current is the Vgs of 24 lvt units over a resistor, mirrored through 48 unit devices to two lvt and 36 rvt legs into a MOS capacitor that tracks the gate oxide. The mirror input, its feed and the legs each sit on a resistor to VDD that drops about 50 mV at tt. The resistors carry no offset, so the offsets of the units move the ramp current about half as much as without them, and the rvt legs restore the rise of current with temperature that the degeneration takes away. A keeper holds the ramp high once the sense has tripped, until both halves have cleared, so a half left part-way after a runt reads as fired and never holds its output. The on-time lies within 31.28 to 39.18 ps at tt, ss, ff and the four crossings of the supply and temperature ranges (scratch runs of the model bench's on-time deck with this detector, failure notes, 12.14). It was not checked again with the wire loads doubled, where the detector before the degeneration gave 30.60 to 39.64 ps (failure notes, 2.8). The model bench at the corners gives the on-time of each sign-off run (section 8).

The duty-cycle corrector (duty_corrector) closes a slow loop around out_buffer. ph0 reaches the buffer's first stage through a 10 fF coupling capacitor onto the node gate, which is biased 600 kohm from dcc and 1.5 Mohm to each rail, so gate's DC level is VDD/2 plus 0.556 of dcc's distance from VDD/2. The corrector averages clk over about 3 ns (300 kohm and 10 fF), compares the average with VDD/2 from a resistor divider, which is exact by construction, on a pair of 160 single-fin units a side with resistor loads, and integrates the difference onto dcc through a second pair and mirror of 64 units a side and a Miller stage (470 fF, with its zero near 28 MHz). Raising dcc raises gate's level and clk's duty, by about 40 % of duty a volt at 4 GHz, so the loop settles where clk is high half the time. The sense pair's units set the corrector's own offset, 15 mV over the square root of half the unit count. With dcc at either rail the first stage's threshold stays between 18 and 81 % of ph0's swing, so clk toggles full swing at either clamp and the divider never loses an edge. The corrector has no control input and runs in every mode. Because the divider counts clk's rising edges, a correction moves the feedback edge by about half its size, which the loop follows as a slow phase drift.

With no edges on ph0 (every operating point, power-up before pbias settles, a stall) the coupling capacitor is open and dcc would drive the buffer's four stages at DC, a loop that in silicon oscillates and in ngspice holds clk at VDD/2. An activity detector therefore parks dcc at vss: a 2 fF, 500 kohm high-pass from clk drives an slvt device that discharges the node idle at every edge, idle rises through 500 kohm into 20 fF about 10 ns after the last edge, and two inverters then turn on a clamp device on dcc. clk then rests low, and the DC gain left around the buffer and corrector is far below one.

The corrector's loop is characterised by the model bench at the lock point of N = 16 (signoff sim of the model bench at each corner on commit 247d23a). Two copies of the buffer on one ring with dcc held 40 mV either side of VDD/2 give the duty slope and the rising edge's shift, and the loop gain, the stopped ring's DC gain and the noise come from .ac and .noise runs of the corrector with the buffer's bias network and the buffer represented by that slope. The table below lists the figures.

=============================== ======== ======== ========
Duty corrector, N = 16          tt       ss       ff
=============================== ======== ======== ========
duty slope (% a volt of dcc)    41.0     41.0     39.0
rising edge shift (ps/mV)       0.0590   0.0583   0.0531
DC loop gain                    243      150      247
unity-gain frequency (MHz)      6.12     3.34     10.48
phase margin (deg)              72.0     77.0     67.7
dcc at balance (V)              0.347    0.324    0.353
stopped ring, DC loop gain      2e-26    5e-18    1e-32
edge noise, unfiltered (ps rms) 0.097    0.098    0.087
jitter share in the loop (ps)   0.086    0.084    0.079
power (mW)                      0.0179   0.0159   0.0223
=============================== ======== ======== ========

The corrector's noise comes mostly from its averaging resistor and the reference divider, and the buffer's bias resistors are counted with it. It moves clk's rising edge inside the loop, so the model takes it through the oscillator's transfer, which removes it below the loop bandwidth. The offset, range, drift and settling under mismatch come from the duty bench (section 8).

4. Loop
-------

The loop filter and the pump code table come from the model of section 5, fed with the model bench's measured Kv, pump currents and nbias-to-frequency dynamics at tt, ss and ff. Band search keeps Kv/f nearly the same in every band, so Icp Kv / N hardly moves with N, and one code, 14 (Icp = 28 uA at tt), serves N = 12 to 18. The resistor and C1 were chosen for the least worst-corner jitter among the filters whose bandwidth lies within 6 to 12 MHz and peaking within 1.5 dB for every N and corner. The zero lies near 570 kHz and the ripple pole near 46 MHz. The register reset values are in junrail/registers.py, which the benches read.

The pump code table gives the reset value of pump_n12 to pump_n18, with the band that search keeps, Icp, and the model's closed-loop bandwidth and peaking at each corner (model bench, clean-clone CI run of commit 743b38a). Icp is the mean of UP and DN at the lock nbias.

==== ======= ==== ============= ===================== ==================== ==================
N    div_sel Code Band tt ss ff Icp tt, ss, ff (uA)   Bandwidth (MHz)      Peaking (dB)
==== ======= ==== ============= ===================== ==================== ==================
12   0       14   3  4  2       27.4  21.9  35.8      8.17  6.61  10.85    0.77  0.76  0.91
14   1       14   4  6  4       27.4  22.1  35.8      8.43  8.20  11.65    0.75  0.72  1.05
16   2       14   5  7  5       27.4  22.1  35.8      8.58  8.12  11.61    0.74  0.72  1.03
18   3       14   6  7  5       27.4  21.9  35.8      8.45  6.94  10.34    0.73  0.67  0.89
==== ======= ==== ============= ===================== ==================== ==================

5. Model
--------

junrail/model.py is a linear phase-domain model of the loop, in the terms of the architecture's section 3. Its inputs are all measured by the model bench at the corner it runs, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and none is read from another bench or a cache.

Open-loop gain, with Z(s) the filter impedance and D(s) the oscillator's nbias-to-frequency dynamics, one at DC:

    L(s) = Icp Kv D(s) Z(s) / (N s),    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),    Cs = C1 C2 / (C1 + C2)

    D(s) = a + (1 - a) / (1 + s tau)

Kv is in Hz/V and s in rad/s, so the 2 pi of the phase detector (Icp / 2 pi) and of the oscillator (2 pi Kv) cancel. a is the share of the frequency step that follows nbias at once (the tuned stacks), and tau the replica loop's time constant, with which pbias then takes the rest. The closed loop is H = L / (1 + L) and the error transfer E = 1 / (1 + L). Bandwidth is the highest frequency where \|H\| falls through 1/sqrt(2), and peaking is the largest \|H\| in dB.

Phase noise at the output, each source through its own transfer:

* reference, S_ref N^2 \|H\|^2, with the reference floor assumed at -150 dBc/Hz (S_ref = 2 x 10^(-15) rad^2/Hz) at every offset;
* pump, S_i (2 pi N / Icp)^2 \|H\|^2, with S_i the pump's output noise during its on-time times t_on f_ref;
* loop resistor, 4 k T R through the filter divider to nbias, then (Kv / f)^2 \|D\|^2 \|E\|^2;
* vmid, nfix and pbias_gen, each as frequency noise S_f (Hz^2/Hz) from .noise of their own devices, (1 / f)^2 S_f \|E\|^2;
* ring, the free-running phase noise S_phi \|E\|^2, with S_phi from the impulse sensitivity of the stage's output node and the cyclostationary noise of every device of one stage, taken at 16 points of the cycle, times five stages, after "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), section III.
* duty corrector, the timing noise S_t of clk's rising edge from .noise of the corrector and the buffer's bias network, (2 pi f0)^2 S_t \|E\|^2, because the divider counts that edge.

Jitter is sqrt(2 integral of L(f)) from 10 kHz to 100 MHz, over 2 pi 4.0 GHz, and each source's share is given alone.

The model's inputs and the measurements that give them:

================================= ================================================================================================================================
Input                             Measurement in the model bench
================================= ================================================================================================================================
band kept by search               f at vmid of all eight bands from settled points, the band nearest N x 250 MHz
Kv at lock                        two settled points 10 mV either side of the lock nbias, each from its own operating point
a, tau                            held-bias runs for the nbias and pbias sensitivities, and an AC run of the replica loop (pbias over nbias), fitted with one pole
Icp, UP and DN                    DC currents of every code at the lock nbias of every N, at 0.25 and 0.45 V and vmid
t_on                              PFD reset on-time with the reference and feedback edges aligned
switching charge                  loop bench: charge into out per cycle with both edges aligned, out at the lock nbias, less UP less DN over t_on
R, C1, C2                         AC impedance of loop_filter at the corner, fitted
pump noise                        .noise of the pump at the lock nbias, code of N = 16
vmid, nfix, pbias noise           .noise of the bias and pbias_gen to a source Knfix v(nfix) + Kpbias v(pbias), split by device
ring noise                        charge kicks of alternating sign, 24 in one transient at 200 steps a cycle, and .noise at 16 bias points of the cycle
corrector noise                   .noise of the duty corrector and the buffer's bias network, loop closed through the duty slope of two held buffer copies
================================= ================================================================================================================================

Noise is computed at N = 16, in the band search keeps. Bandwidth and peaking are computed for N = 12, 14, 16 and 18, each in its own band, at its lock nbias and with its register pump code. The step response that the loop bench compares with the transistors is the same loop followed edge by edge: the earlier of the two edges turns its source on, both sources stay on for the on-time after the later edge, and the pump's UP to DN mismatch and the static current into nbias act throughout. The charge that the pump's switch edges add each cycle beyond its DC currents is delivered in the reset. The loop bench measures it at the lock point from four reference cycles of the detector and pump, with both inputs from reference buffers fed by one source and out held at the lock nbias, as the net charge of the last cycle less the DC mismatch over the on-time; the last two cycles must agree within 1 %.

6. Lock criterion
-----------------

The loop bench decides lock from the rising edges at the two PFD inputs. Every reference cycle of the last two windows of eight, counted over cycles centred on the reference edges, must hold exactly one feedback edge. The phase error e = t(fb) - t(ref) must spread by no more than 5 ps over the last window, and its mean must move by no more than 2.5 ps from the window before. In the whole transistor loop the error from 60 ns after the step on is fitted with e(t) = e_inf + A exp(-t / tau), and the fit must leave at most 2.5 ps rms. tau may not exceed 1.5 times the slowest closed-loop time constant of the model at that corner (loop_slowest_tau_ns, 286 to 405 ns), because the loop has no slower mode and a 200 ns tail would otherwise be carried out as a straight line (failure notes, 9.23). The static phase error is \|e_inf\|, and the error the fit projects still to come after the last edge, \|A\| exp(-(t_end - t_0) / tau), is printed beside it (spe_remaining_ps). In the two-run form (section 7) the settling run is judged by its last two windows of eight and its error is the mean of the last window, and the transistor run by its last two windows of four, whose last window gives the static phase error as the mean of \|e\|. A run that does not lock prints locked = 0 and no phase error, power or spur.

7. Benches
----------

The benches are run by the sign-off command at tt, ss and ff, except logic and flow, which have no corner. The table lists them with the figures they print. Every command bench also prints its own CPU time (bench_cpu_min).

======== ============= ===================================================================================================
Bench    Kind          Figures
======== ============= ===================================================================================================
loop     command       the model's inputs at N = 16, then the transistor loop in the form its run time allows: locked,
                       settled phase error, power, reference spur, and in the whole form the model's and the
                       transistors' phase error per cycle
model    command       the measured inputs of section 5, bandwidth and peaking per N, jitter and its share by source,
                       the start-up settling, the cold start and lost reference of the real-number loop, and the
                       detector's on-time at the corner and its crossings
duty     command       clk duty cycle over 20 mismatch seeds at 3.0, 4.0 and 4.5 GHz, each in its search band, the
                       nominal duty, the ring's own duty at ph0, and the share of the spread from ring, replica and buffer
switch   deck and post narrowest clk_out pulse over 18 cases as a share of the faster clock's period, the steady PLL
                       pulses through the switch, the timeout of a stopped PLL clock and the deck's own CPU
vco      command       per band fmin, fmax, f and Kv at vmid from settled points, reach from vmid, overlap, ring duty
ripple   command       peak-to-peak time error at clk for 10 mV of 50 MHz ripple on every supply, nbias held
pump     command       pump headroom over 0.20 to 0.50 V, and over 20 mismatch seeds the UP to DN mismatch, the
                       reset on-time and the static phase error they give
pbias    command       unity-gain frequency and phase margin of the replica loop in every band and both modes
divider  command       exact count of tspc_div2 and prog_counter at 1.4, 4.0 and 7.0 GHz for every div_sel, and the
                       highest input frequency that still counts exactly
logic    command       failed checks of the controller's testbench cases and outputs unknown after reset
flow     command       route violations of the controller after the stock OpenROAD flow, worst setup and hold slack
                       at the slow and fast corners, cell count and area (section 10)
mismatch command       over 20 seeds, pump current and fixed current sigma, detector on-time, DN release, pump charge
                       at zero phase error, band edges at the extreme fixed-current seeds, and the model's bandwidth
                       and peaking at the extreme pump-current seeds (section 8)
filter   command       R1, C1 and C2 fitted to the netlisted filter's impedance, and bandwidth and peaking per N with
                       Kv, the lock code's pump current and the replica dynamics of the committed loop table
======== ============= ===================================================================================================

The loop bench is the model bench's second form (benches/model.py --loop). It measures the model's inputs for N = 16 alone and presets the band that search would keep and the register pump code. The bands rise in frequency at vmid, so it measures them at vmid from band 5 towards 4.0 GHz until the target is bracketed, which finds the band nearest in frequency, as search keeps it, with two or three settled points instead of eight. A 2 ns probe and a 4 ns snapshot run of the whole netlist, both open loop with the pump parked, give the simulation rate as the difference of their CPU, and the bench projects the whole run from it, one operating point a run included. The form is fixed by corner from recorded runs and printed: the whole transistor loop at tt and ss, whose closed runs took 17.1 and 15.4 minutes of one core in the clean-clone run of commit dcb01e9, and the two-run form at ff, where the whole loop projected 55 minutes there against the specification's limit of 30. A projection moves by about a quarter with the machine's load, so a choice made in every run would change the form from run to run near the limit, and the bench only says when the projection disagrees. Every run starts the ring's phases from a rising edge of ph0 in the snapshot, because a ring started from a static pattern puts about 5 mV on nbias in its first cycles (failure notes, 7.17), and starts the divide-by-2 in its precharge state and the detector with neither half fired. Open-loop pre-runs of 8 ns then find the nbias that gives 4.0 GHz and the delay of the reference buffer. The last pre-run is extended by a reference period at a time until two consecutive feedback periods after an edge equal N/f within 1 ps, with at least 1 ns from the edge before it, and the step is set against that edge. The divider's starting state gives one or more feedback edges ahead of it, and the closed run gets a clearing reference pulse just after each, so the detector starts the step idle (failure notes, 10.2). The bench prints the pre-run's feedback edges, the chosen edge, its two periods and the clearing pulses, checks that the closed run gives the same early edges, and prints v(vco_clk) at the operating point of every deck of the whole netlist.

In the whole form the pre-runs come within 0.03 % of 4.0 GHz, and the closed run starts with the reference leading the feedback by 100 ps at the PFD and runs 200 ns. The model is given the step that the transistors saw at the first edge, and step_error_pct is the largest difference of the two phase errors over all cycles, as a share of that step. The reference spur is the largest of the first three harmonics of the reference in the time error of vco_clk's rising edges over the settled tail, against a fitted line and drift, given as pi f0 A relative to the carrier for a time error of amplitude A.

The two-run form first runs a settling run of 600 ns, in which the reference buffer, detector, pump, bias and filter are the transistors of pll.sp and the oscillator and divider are equations fitted at the corner: the frequency follows nbias at once by the fast share of Kv and through the replica pole by the rest, the divided phase is integrated, and fb is a 20 ps edge at every whole cycle. It starts with the same 100 ps step and ends with the settled phase error. The transistor run then starts in lock: the pre-runs come within 0.005 % of 4.0 GHz, and the whole netlist runs ten reference cycles with the reference placed at the settled phase error from the feedback edge. Its power and spur come from those ten cycles. The model's agreement at such a corner is read from the settling run, whose detector, pump, bias and filter are transistors and whose oscillator and divider are the fitted equations, and the bench says so.

The duty bench offsets every transistor of ring_vco, pbias_gen, out_buffer and duty_corrector by its own threshold shift (delvtrand), drawn with 15 mV sigma from a seed and the instance's path, for the 20 named seeds 101 to 120 (junrail/mismatch.py). For N = 12, 16 and 18 it takes the band that search keeps at the corner from nominal runs at vmid, and the nbias that gives N x 250 MHz from settled nominal points. The seeds are not retuned, so each runs at its own frequency near the target. Watching the corrector settle in every run would cost hundreds of core-minutes a corner, so each seed is started at its own equilibrium instead:

1. The seed's ring and buffer run once at each N with nbias, nfix and pbias held at the seed's own bias point, and ph0's last period is kept as 64 harmonics. Replayed into the buffer it gives the ring's edges within 0.03 ps, and the later runs need no ring.
2. The corrector's own offset comes from an operating point of the corrector alone with every unit offset, with clk following dcc, which is exact and takes about 0.2 s.
3. Two held copies of the buffer, dcc 8 mV either side of a predicted level, give clk's mean and duty against the gate's mean, and the seed's dcc is solved where clk's mean meets the corrector's balance.
4. One released run of 16 periods, buffer and corrector from the solved dcc with their slow nodes preset and the corrector's units joined into one device a group, gives the seed's duty and the tail of dcc over whole periods. A copy 1 mV higher in the nominal run measures the loop's restoring rate, and the seed's tail slope over that rate, times the duty slope, is the drift still to come (drift_max_pct, at most 0.1 %). The tail slope carried straight over 300 ns is printed beside it (drift_linear_max_pct), and it ignores the loop's pull back to its balance.

Joined units carry one offset for their group, set so that the group's weak-inversion current matches the units'. The joined corrector's balance differs from the full units' by at most merge_error_max_pct, and the joined avg-side device is trimmed to the full units' balance. With dcc held at each clamp at N = 12 and 18 the bench checks that clk swings fully and that the divider counts exactly, clk driving tspc_div2 and prog_counter as a sum of harmonics. With pbias held at vdd for 200 ns, from every node at 0 V and after a 100 ns pre-run, it checks that clk rests at a rail with no edges. With DUTY_SETTLING=1 in the environment (make settling) it also runs the worst seed's settling from each clamp over 300 ns.

The pump bench measures the UP and DN current of every code from 0.20 to 0.50 V at the pump output, and over the same 20 seeds, with every transistor of charge_pump, bias and pfd offset, the UP to DN mismatch of code 14 at 0.20 V, vmid and 0.50 V, the detector's reset on-time, and the static phase error they give in lock, t_on (I_dn - I_up) / min(I_up, I_dn). The worst seed is also run in the whole transistor loop at ss (section 8), by the loop bench with --seed or JUNRAIL_SEED, with the units of every other block joined.

The ripple bench holds nbias at the point that gives 4.0 GHz in the band search keeps, puts 10 mV of 50 MHz sine on every supply from 4 ns on, and fits the rising edges of clk over two ripple periods with a line and a 50 MHz sine. The peak-to-peak of the time error about the line is the figure. The divider bench drives tspc_div2 and prog_counter from an ideal clock and counts the input edges in every feedback period for every div_sel.

The switch bench runs clock_switch alone between a reference and a PLL clock from ideal sources through inverters. At 4.5 GHz, on every eighth of the PLL period, each case starts with the reference selected and its release already in the reference synchroniser, hands over to the PLL at the next reference fall while the reference is low, and hands back when sel falls 2.2 ns later while the reference is high. The same short form gives one handover in both directions at 3.0 GHz and a handover to the PLL at 4.0 GHz, whose last high and low pulses are the steady PLL pulses. One case starts from power-up on a 3.0 GHz PLL clock, hands over to the reference and back, and steps the PLL clock to 4.5 GHz and back to 3.0 GHz while the reference is selected. Just before its last reference fall it holds the starting state of the short cases, and the post script checks that every flop, request, enable, timeout and clear node agrees with that state within 5 % of VDD. The other cases are power-up with the PLL clock held at 0 V and at VDD, with sel asking for either clock and the flops preset, and a 4.5 GHz PLL clock that starts from rest while selected and stops after three pulses. In the last case the timeout is counted in reference cycles from the first reference rise after sel falls to the clearing of the PLL side, and one period more, and the first pulse after the clearing must be a whole reference pulse.

The narrowest pulse of every case is taken as a share of the faster clock's period. The bench reads its own CPU, user and system time of the ngspice process, from the process's counters, which the deck writes into its log after the last run, because ngspice's rusage reports elapsed time in this build. The 4.0 and 3.0 GHz phase sweeps of earlier versions were cut to one case each, because no phase moved their narrowest pulse by more than 0.07 % and every one stayed above the 4.5 GHz cases (switch bench at tt, ss and ff on commit 5763622).

The model bench also runs the detector's on-time deck at the crossings that its corner reaches, because the reset ramp trades process against temperature: a slow or fast run again at the far end of the temperature range (ss at -40 C, ff at 125 C), and a typical run at 0.665 and 0.735 V. The shortest and longest UP or DN on-time over the corner and those cases are the own rows pfd_on_time_low and pfd_on_time_high (30 to 40 ps).

The model bench's time-domain rows use the real-number loop of tb/analog_loop.sv around the controller RTL, run by Icarus. Its equations are the model's (a pytest case compares a phase step with the event model of section 5 cycle by cycle), with a tri-state PFD of the measured on-time, the measured UP and DN current of every pump code at vmid, the filter solved exactly between events, the fast share and replica pole of N = 16, and each band's settled f(nbias) points. The model bench writes that table into its own run folder from its own measurements: one point at vmid in every band, the lock points, points at 0.10 and 0.55 V in the bands that search keeps and their neighbours, and a point 20 mV above vmid in every other band, which search only counts at vmid. For each N it releases reset with C1 and nbias at 0 V and times the lock flag (lock_time_us, worst over N), then stops the reference in lock and times lor from the last reference edge (lor_periods). A start-up run of the bias without the ring (supply ramped in 50 ns, force high) gives the ring's frequency settling through its held-bias sensitivities at N = 16 (start_settle_ns). Where it passes the controller's start wait, the difference is added to the lock time.

The logic bench (benches/logic.py) compiles the controller with the real-number loop and runs its named cases, one Icarus run each, with the tables of tt, ss and ff in tb/tables/, which make tables copies from model bench runs. It prints the number of failed checks over all cases and the number of output bits at X or Z during and after each reset. The cases are listed in doc/controller.rst, section 8.

8. Results
----------

The figures below come from the clean-clone CI run of commit 38419b8, one sign-off run of every bench at tt, ss and ff (HOME empty, in a fresh clone). The margin is the distance to the limit at the worst corner, positive where the row is met, in the row's unit.

========================== ================= ======== ======== ========= ========= ===========================
Row                        Limit             tt       ss       ff        Margin    Source, bench
========================== ================= ======== ======== ========= ========= ===========================
range_low (fmin)           at most 3.0 GHz   1.73 GHz 1.48 GHz 1.93 GHz  1.07 ff   transistors, vco
range_high (fmax)          at least 4.5 GHz  5.83 GHz 4.93 GHz 6.53 GHz  0.43 ss   transistors, vco
band_overlap               at least 10 %     62.8 %   56.1 %   66.3 %    46.1 ss   transistors, vco
pbias_phase_margin         at least 45 deg   87.7 deg 88.7 deg 86.0 deg  41.0 ff   transistors, pbias
jitter                     at most 4 ps      1.50 ps  1.78 ps  1.32 ps   2.22 ss   model, model
bandwidth_low              at least 5 MHz    8.43 MHz 6.77 MHz 9.97 MHz  1.77 ss   model, model
bandwidth_high             at most 15 MHz    8.73 MHz 8.24 MHz 11.51 MHz 3.49 ff   model, model
peaking                    at most 2 dB      0.76 dB  0.81 dB  1.07 dB   0.93 ff   model, model
cold_start                 at most 2 us      1.52 us  1.65 us  1.52 us   0.35 ss   model and RTL, model
lost_reference             at most 8 periods 6.70     6.58     6.84      1.16 ff   model and RTL, model
logic_bench                no failed check   0        \-       \-        0         RTL, logic
logic_reset                no unknown        0        \-       \-        0         RTL, logic
flow_violations            none              0        \-       \-        0         layout, flow
flow_setup                 at least 0 ns     0.702 ns \-       \-        0.702     layout, flow
flow_hold                  at least 0 ns     0.020 ns \-       \-        0.020     layout, flow
lock_typical, lock_corners locked (1)        1        1        1         0         transistors, loop
static_phase_error         at most 25 ps     3.80 ps  5.62 ps  2.36 ps   19.4 ss   transistors, loop
model_agreement            at most 20 %      5.23 %   6.08 %   2.44 %    13.9 ss   model and transistors, loop
power                      at most 20 mW     2.97 mW  \-       \-        17.0 tt   transistors, loop
duty_low                   at least 48.5 %   49.59 %  49.63 %  49.58 %   1.08 ff   transistors, duty
duty_high                  at most 51.5 %    50.64 %  50.68 %  50.68 %   0.82 ss   transistors, duty
mismatch_sigma             at least 15 mV    15 mV    15 mV    15 mV     0         duty
mismatch_seeds             at least 20       20       20       20        0         duty
switch_pulse               at least 45 %     48.29 %  47.64 %  48.55 %   2.64 ss   transistors, switch
reference_spur (stretch)   at least 35 dB    55.4 dB  68.4 dB  64.0 dB   20.4 tt   transistors, loop
supply_ripple (stretch)    at most 20 ps     180 ps   166 ps   186 ps    -166 ff   transistors, ripple (unmet)
========================== ================= ======== ======== ========= ========= ===========================

The flow rows come from the routed controller, timed at the flow's slow and fast corners (section 10), and the sign-off run reports them under tt. The loop bench also prints the power at ss and ff, 2.62 and 3.71 mW, although the row holds at tt only.

The project's own rows for the duty corrector, the detector's on-time, the clock switch and the filter are listed below, from the same run.

====================== ================ ======== ======== ========= ======
Row                    Limit            tt       ss       ff        Bench
====================== ================ ======== ======== ========= ======
corrector_phase_margin at least 45 deg  72.0 deg 77.0 deg 67.2 deg  model
corrector_stopped_gain at most 0.01     2e-26    5e-18    1e-32     model
corrector_jitter       at most 0.3 ps   0.086 ps 0.084 ps 0.084 ps  model
duty_drift             at most 0.1 %    0.038 %  0.034 %  0.081 %   duty
duty_clamp_swing       at least 90 %    101.7 %  101.2 %  102.1 %   duty
duty_clamp_count       at most 0        0        0        0         duty
duty_stopped_edges     at most 0        0        0        0         duty
duty_stopped_rail      at most 7 mV     0.001 mV 0.060 mV 0.000 mV  duty
pfd_on_time_low        at least 30 ps   31.41 ps 37.84 ps 31.28 ps  model
pfd_on_time_high       at most 40 ps    34.26 ps 39.18 ps 33.02 ps  model
switch_timeout         at most 8 cycles 6.11     6.38     6.06      switch
filter_bandwidth_low   at least 5 MHz   8.57 MHz 6.07 MHz 10.06 MHz filter
filter_bandwidth_high  at most 15 MHz   8.81 MHz 8.08 MHz 13.42 MHz filter
filter_peaking         at most 2 dB     0.74 dB  0.90 dB  0.89 dB   filter
====================== ================ ======== ======== ========= ======

The jitter is integrated from 10 kHz to 100 MHz at 4.0 GHz (N = 16), with the reference floor assumed at -150 dBc/Hz. Its shares by source, each the rms jitter of that source alone, are in the table below (the same run).

========= ======= ======= =======
Source    tt (ps) ss (ps) ff (ps)
========= ======= ======= =======
ring      1.14    1.36    1.01
resistor  0.74    0.93    0.61
pbias_gen 0.51    0.55    0.47
nfix      0.24    0.23    0.25
pump      0.19    0.22    0.18
vmid      0.15    0.19    0.12
reference 0.10    0.09    0.11
corrector 0.09    0.08    0.08
========= ======= ======= =======

The model's inputs at N = 16 are listed below from the model bench runs of the clean-clone CI run of commit 743b38a, before the references were built from units. They were not tabulated again.

============================ ===== ===== =====
Input at N = 16              tt    ss    ff
============================ ===== ===== =====
band kept by search          5     7     5
lock nbias (V)               0.393 0.288 0.330
Kv (GHz/V)                   4.90  5.72  6.87
fast share a                 0.72  0.58  0.64
replica time constant (ns)   308   421   109
Icp, code 14 (uA)            27.4  22.1  35.8
UP less DN (%)               2.3   2.8   3.0
PFD on-time, UP (ps)         33.0  37.4  32.6
R (kohm)                     7.00  8.40  5.60
C1 (pF)                      40.0  48.0  32.0
bandwidth (MHz)              8.58  8.12  11.61
ring L(1 MHz), free (dBc/Hz) -88.0 -87.2 -88.5
============================ ===== ===== =====

The whole transistor loop, with the duty corrector started at its balance, locks at tt and ss, and the two-run form at ff. At tt (N = 16, band 5, pump code 14) the last pre-run's feedback edges are 3.5743, 7.5748 and 11.5752 ns, the step is set against the edge at 3.5743 ns, and no clearing pulse is needed. The closed run starts with a step of 91.3 ps and settles to 3.59 ps, with a tail time constant of 62.7 ns and 0.015 ps still to come after the last edge, and the largest difference of the model's and the transistors' phase error is 5.08 % of the step. At ss (band 7) the last pre-run's edges are 0.0540, 4.0928, 8.0931 and 12.0935 ns, one clearing pulse follows the edge at 54 ps, the step is 92.7 ps, the loop settles to 4.96 ps with a time constant of 2.9 ns, and the model agrees within 4.89 %. The settled figures at tt and ss come from a fit over 140 ns of tail, which is shorter than the loop's slowest mode (286 to 405 ns), and at tt they moved by 0.22 ps when supply sources were added for the power by block, with no change to any node (failure notes, 9.28). The pump leaves -0.167, -0.165 and -0.078 fC on nbias each cycle at zero phase error at tt, ss and ff, of which -0.188, -0.188 and -0.113 fC come from its switch edges and the rest from its DC mismatch over the on-time (loop bench on commit 013dc6e). With the static load on nbias, that charge alone would hold the loop at 6.12, 7.48 and 2.18 ps (model_settled_error_ps). The settling run at ff settles there, and the whole loop at tt and ss settles 2.5 ps lower, for a reason not yet known (failure notes, 9.27). Before the model took the switching charge, it undershot to -8.6 and -9.0 ps at tt and ss where the transistors did not, and agreed only within 13.3 and 14.9 %. At ff (band 5) the whole loop projects 26 minutes, close to the limit of 30, so the bench keeps the two-run form fixed for that corner. The settling run starts with a step of 102.4 ps, settles to 2.09 ps and agrees with the model within 0.86 % of its step (4.3 % before the switching charge), and the ten reference cycles on transistors, started there, hold lock with a mean \|e\| of 0.56 ps over their last window (spread 0.26 ps, drift 1.01 ps). The closed runs took 9.8 and 9.6 minutes of one core at tt and ss, and the loop bench's CPU was 14.5, 14.7 and 17.1 minutes at tt, ss and ff, its model part included. The reference spur from the settled tail is 54.7, 69.8 and 61.7 dB below the carrier at tt, ss and ff (ten cycles at ff). The detector's reset on-time is 31.45 to 37.41 ps at the three corners, before the crossings that the model bench adds.

The controller's time-domain figures of run 6a320ae are listed below. Lock time runs from reset release, with C1 and nbias at 0 V, to the lock flag, and it includes the register write of div_sel for N other than 16. The start-up figure is the time after a 50 ns supply ramp at which the ring's frequency, read from the settling bias through its held-bias sensitivities at N = 16, stays within 0.5 % of its final value.

================================= ========= ========= =========
Real-number loop and start-up     tt        ss        ff
================================= ========= ========= =========
lock time N = 12, 14 (us)         1.40 1.40 1.40 1.40 1.40 1.52
lock time N = 16, 18 (us)         1.38 1.40 1.38 1.52 1.38 1.40
bands kept, N = 12 to 18          3 4 5 6   5 6 7 7   2 3 4 5
lor after the last edge (periods) 6.73      6.56      7.10
C1 droop while away, N = 12 (mV)  15.3      10.0      25.3
start-up settling (ns)            210       302       131
start wait (ns)                   512       512       512
================================= ========= ========= =========

The duty bench with the corrector gives the figures below (duty bench at tt, ss and ff on commit 02ea23e, with DUTY_SETTLING=1). Without the corrector the ring's own duty at ph0 spreads over 45.8 to 57.2 % across the seeds, as before. With it every seed lies within 49.58 to 50.68 %, and the spread is almost all the corrector's own offset (0.27 % sigma, its share of the variance about 100 %). The nominal duty is within 0.02 % of 50 % at tt and ff and within 0.05 % at ss. The correction reaches 33.4 to 36.2 % of duty with dcc at vss and 64.8 to 66.7 % with dcc at vdd, at least +-13.8 % about 50 %, and clk swings fully at both clamps while the divider counts exactly.

================================ ============== ============== ==============
Duty bench                       tt             ss             ff
================================ ============== ============== ==============
N = 12: band, nbias (V)          3, 0.393       4, 0.384       2, 0.380
N = 12: clk over seeds (%)       49.60 to 50.64 49.64 to 50.67 49.58 to 50.64
N = 16: band, nbias (V)          5, 0.388       7, 0.284       4, 0.412
N = 16: clk over seeds (%)       49.59 to 50.64 49.64 to 50.68 49.59 to 50.65
N = 18: band, nbias (V)          6, 0.387       7, 0.375       5, 0.401
N = 18: clk over seeds (%)       49.58 to 50.62 49.64 to 50.68 49.58 to 50.62
ph0 over seeds (%)               46.42 to 56.09 47.16 to 55.80 45.81 to 57.22
corrector offset, sigma (%)      0.268          0.273          0.268
clk, sigma (%)                   0.264          0.271          0.264
drift over 300 ns, worst (%)     0.042          0.035          0.053
drift, tail carried straight (%) 0.192          0.061          0.689
joined against full units (%)    0.023          0.086          0.047
clk at the clamps (%)            34.5 to 66.1   33.4 to 66.7   34.8 to 65.9
settling from vss, vdd (ns)      152.9, 154.7   254.0, 246.4   110.1, 88.0
settled duty after it (%)        50.66, 50.66   50.72, 50.77   50.67, 50.67
================================ ============== ============== ==============

The settling runs start the worst seed (101) with dcc at each clamp and run 300 ns, and the times are those after which the duty of every period stays within 0.1 % of its final value. The straight tail exceeds 0.1 % at tt and ff because it ignores the loop's pull back to its balance, which the worst seed reaches well within 300 ns. With pbias held at vdd, clk makes two edges in the 100 ns pre-run and none in the 200 ns after it, and rests within 0.1 mV of vss at every corner, with dcc parked at about 4 mV.

The sign-off run leaves out the pump and divider benches, because no row uses them. The pump bench was run by signoff sim at tt, ss and ff on commit 9a4a6a7, whose pump, bias and detector are the released ones, and gives the figures below. Code 14 serves every N. Its static phase error figures are those of the pump and detector alone, from t_on (I_dn - I_up) / min(I_up, I_dn). Seed 120 is the worst at every corner. A loop bench run at ss with it (JUNRAIL_SEED=120, every device of charge_pump, bias and pfd offset, on commit b3cf7eb, a study outside the sign-off run) did not reach 4.0 GHz, because the seed's offsets in the nfix regulator slow the ring so far that band 7 would need nbias at 0.744 V (failure notes, 3.11). The worst mismatch at ss is that of seed 116 at 0.50 V, where the UP current of every seed is short by the headroom figure. The detector's on-time over the seeds reached outside 30 to 40 ps at every corner with those references, although its nominal value held at every corner and crossing.

=============================== ============ ============ ============
Pump bench                      tt           ss           ff
=============================== ============ ============ ============
headroom, worst code (%)        5.13         14.63        3.98
UP less DN at vmid, code 14 (%) 2.74         1.63         2.90
mismatch sigma over seeds (%)   7.36         5.91         8.53
worst mismatch (%)              19.1         30.0         20.9
reset on-time over seeds (ps)   29.4 to 37.8 34.1 to 42.8 27.7 to 39.3
static phase error sigma (ps)   2.53         2.29         2.89
static phase error, worst (ps)  5.38         4.46         6.21
worst seed                      120          120          120
=============================== ============ ============ ============

The pump bench's table above is that of the references before they were built from units. The mismatch bench now gives the figures under mismatch. It offsets every device of bias, charge_pump, pfd, pbias_gen and the ring over the 20 named seeds (101 to 120) at 15 mV sigma. Each seed's pump current at the lock code and the current of one nominal ring leg unit on nfix come from an operating point with out at vmid. One transient of the detector and pump, with out held at vmid and the bias held at the seed's own levels, gives the net charge of a reference cycle at zero phase error, referred to picoseconds at the nominal Icp, the UP and DN on-times, and whether DN is released after a feedback pulse 600 ps ahead of the reference. The top band at 0.5 V runs at the seed of lowest fixed current and the bottom band at 0.2 V at the seed of highest, with every device of bias, pbias_gen and the ring offset. The model's bandwidth and peaking at every N come from the pump currents of the seeds of lowest and highest Icp, with the lock points and replica dynamics of the corner's loop table (tb/tables, model bench at commit 38e8475). The table gives the figures of the clean-clone CI run of commit 38419b8.

=============================== ============ ============ ============ ==========
Mismatch bench                  tt           ss           ff           Limit
=============================== ============ ============ ============ ==========
Icp sigma, code 14 (%)          4.43         3.62         5.12         3 (unmet)
Icp worst seed (%)              -11.3 (113)  -9.5 (113)   -12.7 (113)
fixed current sigma (%)         2.17         2.00         2.27         3
fixed current worst seed (%)    -5.3 (110)   -4.2 (102)   -6.0 (110)
on-time over seeds (ps)         29.58-33.49  34.29-38.96  29.40-33.73  30 to 40
DN held after early feedback    0            0            0            0
pump charge sigma (ps)          3.03         4.07         3.27
pump charge worst (ps)          10.40 (105)  16.23 (105)  8.76 (105)   25
top band at 0.5 V (GHz)         4.450 (110)  4.474 (102)  5.014 (110)  4.5
bottom band at 0.2 V (GHz)      1.857 (114)  1.563 (114)  2.071 (114)  3.0
bandwidth, extreme seeds (MHz)  7.55-9.56    5.44-8.67    8.81-14.74   5 to 15
peaking, extreme seeds (dB)     0.81         0.97         0.99         2
bench CPU (core-minutes)        13.3         10.2         15.0
=============================== ============ ============ ============ ==========

The fixed current, the DN release, the pump's charge, the bottom band, the bandwidth and the peaking hold at every seed. The pump current's sigma is above 3 % at every corner, after the DAC's source and DN reference were rebuilt from twice as many one-fin units, because the pump's own 18 UP and 24 DN unit stacks give about 4 % by themselves (failure notes, 12.8 and 12.13). The on-time over the seeds falls below 30 ps at tt and ff, by 0.4 and 0.6 ps, after the ramp's mirrors were degenerated (failure notes, 12.5 and 12.14). The top band at the seed of lowest fixed current falls short of 4.5 GHz at tt and ss, through the offsets of pbias_gen's input pair and mirrors and of the ring. A pbias_gen with these built from units met it, but stopped the vco and duty benches in their operating points and was put back (failure notes, 12.10 and 12.15). These three rows stand on signoff/pending with two recorded attempts each. The bench took 38.5 core-minutes over the three corners, against the 15 of its budget, because the offset units of bias, pump and detector cannot be joined (failure notes, 12.1 and 12.7). The detector deck of some seeds has no operating point from its first start, and the bench tries four starts and then out held 0.5 mV either side of vmid, printing which one ran (failure notes, 12.2). The whole loop at ss with seed 105, the worst for the pump's charge, on every device of the five blocks (a study run of the loop bench as make worst-seed starts it, whose closed run was finished by hand after its operating point failed, references of commit 16b7b1b), locked and gave 8.3 ps at 576 ns, still rising, which the bench's fit carries to 11.9 ps. No settled figure is recorded, because 1200 ns would take about four hours of one core (failure notes, 12.16).

The switch bench on commit 129f446, the ripple bench on commit 891d6f7, and the divider bench run by signoff sim on the circuits of commit 2db5f99 (three counted periods a case at tt, six at ss and ff), give the figures below. The switch's timeout is a charge-sharing counter, so it clears a stopped PLL side after the range shown, not after exactly 8 reference cycles. The controller holds its settings for 16 cycles while the switch hands over, which covers it.

=============================== ============ ============ ============
Switch, ripple and divider      tt           ss           ff
=============================== ============ ============ ============
narrowest pulse (%)             48.62        47.66        48.59
steady PLL pulse high, low (ps) 125.9, 124.1 122.6, 127.4 126.3, 123.7
timeout (reference cycles)      5.64 to 6.64 7.28 to 8.28 5.22 to 6.22
ripple, peak to peak (ps)       180          166          179
supply sensitivity (MHz/mV)     10.5         9.5          11.1
divider count errors            0            0            0
divider exact up to (GHz)       11.75        11.75        11.75
=============================== ============ ============ ============

Every bench prints its own CPU (bench_cpu_min, simulators included). The table lists what each printed in the clean-clone CI run of commit 38419b8, in minutes of one core, and the faults of the same run, which rerun the logic, switch, filter and flow benches at every corner they have.

=========================== ===== ===== ===== =====
Bench or fault (CPU min)    tt    ss    ff    sum
=========================== ===== ===== ===== =====
loop                        21.16 19.70 25.92 66.8
model                       11.59 8.92  11.28 31.8
duty                        8.04  11.78 8.39  28.2
mismatch                    13.32 10.25 15.03 38.6
switch                      2.41  2.57  2.49  7.5
vco                         5.26  3.34  4.24  12.8
ripple                      2.30  1.97  3.55  7.8
pbias                       3.00  1.11  2.05  6.2
filter                      0.02  0.02  0.02  0.1
logic                       2.09  \-    \-    2.1
flow                        7.93  \-    \-    7.9
logic fault                 2.50  \-    \-    2.5
switch fault                3.23  3.29  2.52  9.0
filter fault                0.02  0.03  0.02  0.1
flow fault                  9.72  \-    \-    9.7
=========================== ===== ===== ===== =====

The benches and faults took 231.1 core-minutes, against the 185 of the plan's budget with the mismatch bench's 15 and against 200 at most. Every bench but the flow, the filter and the logic took more than in the run of commit 9cb01bf (166.1 in all): the loop 66.8 against 47.7, the model 31.8 against 24.8 and the duty bench 28.2 against 21.8. The mismatch bench took 38.6 against its 15. The same mismatch bench read 10.95 core-minutes at tt in a signoff sim alongside four other simulations, against 13.32 here alongside seven, so part of the rise comes with the machine's load, which was not measured further. The filter's planted fault (C1 written 4 pF) now runs in the filter bench, which fits the netlisted filter and takes about a second a corner, where it reran the whole model bench before (24.5 core-minutes in the run of commit 9cb01bf). The whole CI run, from clone to its last line, took 41 minutes on eight cores, against the 30 aimed at, 2107 s of it for the benches and 358 s for the faults.

The following cuts were made, none of which removes a row, a corner or a case that covers a review finding:

1. Switch deck, from 3.7 to 4.3 minutes a corner to about 1.2 on the same machine: the 4.0 and 3.0 GHz phase sweeps keep one phase each, because no phase moved their narrowest pulse by more than 0.07 % and all stayed above the 4.5 GHz cases. The 4.5 GHz handovers start from the reference-selected state that a whole handover reaches, which the post script checks node by node, and run 3.3 ns instead of 15.7, because the reference side's enable after a handover does not depend on the PLL's phase and the retune, power-up and stopped cases still show it. The power-up runs end after their first whole reference pulse. The stopped-clock case was added at -40 and 125 C (failure notes, 6.15).
2. Loop bench: the band search measures bands at vmid from band 5 until 4.0 GHz is bracketed, two or three points instead of eight, and keeps the same band because the bands rise in frequency. The settling run of the two-run form joins the pump and bias units, 5.3 minutes at ff against 17.1 without (failure notes, 10.8).
3. Model bench: one settled point at vmid a band instead of two, because the Kv at vmid that the second gave is printed by the vco bench and used by no row, and a second point 20 mV above vmid only in the bands that search does not keep, which the table needs. The pump-current deck joins its units (failure notes, 3.13).
4. Every nominal block deck of the model, loop, vco, pbias and ripple benches joins the identical parallel units of each subcircuit into one device with m = k, as the loop decks already did. Without offsets the joined device carries exactly the units' summed currents, charges and noise (a .noise case of three parallel devices against one with m = 3 agreed within 1e-6), so nothing is lost. A tuning deck then evaluates 445 devices instead of 545, and the split units' failing operating points at ss and -40 C went with them (failure notes, 9.21 and 9.22).
5. The model bench's tuning and held-bias runs take 3 ps steps instead of 2, 83 steps a cycle at 4.0 GHz and at least 50 up to 6.7 GHz, which is what a frequency needs. Against 2 ps steps the band frequencies at vmid moved by at most 0.1 %, a common shift that the Kv differences remove, and every bandwidth and peaking figure by under 1 % (model bench at tt on commit b8db539 and just before it). The ring's impulse sensitivity run keeps its 200 steps a cycle, but it starts from the lock point, which moved by 0.5 mV, and the ring's jitter share moved with it from 1.22 to 1.15 ps (total 1.57 to 1.52 ps), which shows how closely the kick extraction repeats.

9. Wire loads and crossings
---------------------------

On ASAP7 nothing analog is drawn, so in place of extraction every bench was rerun at tt, ss and ff with the wire load of every net doubled (cwire = 0.3 fF), and the shortest bench of each block at the four crossings of the specification's ranges (ss at -40 C, ff at 125 C, tt at 0.665 V and tt at 0.735 V). `make wires` and `make crossings` run the same benches. The runs below were made bench by bench with signoff sim on the commits named, and each names what differs from the release.

9.1 Wire loads
~~~~~~~~~~~~~~

The table gives each row's margin to its limit at 1x wire load, from the clean-clone CI run of commit 72a8526, and at 2x, written by python -m junrail.margins from the two runs' figures. The runs at 2x are vco, duty, switch, ripple, pbias and divider on commit b8db539, whose netlists and decks of those benches equal the release (later commits changed the detector, the loop and model benches and the corrector's stopped-ring deck, none of which these benches run), model and pump on commit 9a4a6a7, which differs from the release only in the shunts of the corrector's stopped-ring deck (corrector_stopped_gain, failure notes, 9.25), and loop on commit 013dc6e, which differs from the release only in one printed line. The loop rows at 1x come from the loop bench on the same commit 013dc6e, and every one of them but model_agreement equals the CI run's. A positive margin is met. power and lock_typical are rows of the typical corner, so the sign-off run gives them at tt only, and the 1x columns of ss and ff read "not run".

====================== ============ ======= ======= ======= ======= ======= =======
Row                    Limit        tt 1x   tt 2x   ss 1x   ss 2x   ff 1x   ff 2x
====================== ============ ======= ======= ======= ======= ======= =======
range_low              <= 3 GHz     +1.28   +1.28   +1.51   +1.5    +1.09   +1.08
range_high             >= 4.5 GHz   +1.31   +1.31   +0.46   +0.458  +1.99   +2
band_overlap           >= 10 %      +53     +53.4   +45.8   +46.3   +56.6   +56.9
static_phase_error     <= 25 ps     +21.2   +20.6   +20.1   +14.2   +24.8   +22.6
duty_low               >= 48.5 %    +1.09   +1.09   +1.14   +1.12   +1.08   +1.07
duty_high              <= 51.5 %    +0.858  +0.858  +0.816  +0.829  +0.851  +0.854
mismatch_sigma         >= 15 mV     +0      +0      +0      +0      +0      +0
mismatch_seeds         >= 20        +0      +0      +0      +0      +0      +0
jitter                 <= 4 ps      +2.49   +2.49   +2.21   +2.21   +2.75   +2.76
bandwidth_low          >= 5 MHz     +3.17   +3.39   +1.61   +1.75   +5.34   +5.38
bandwidth_high         <= 15 MHz    +6.42   +6.3    +6.8    +6.74   +3.35   +3.28
peaking                <= 2 dB      +1.23   +1.24   +1.24   +1.24   +0.951  +0.951
cold_start             <= 2 us      +0.476  +0.476  +0.604  +0.604  +0.476  +0.476
lost_reference         <= 8 periods +1.27   +1.28   +1.43   +1.43   +1.06   +1.05
switch_pulse           >= 45 %      +3.29   +3.11   +2.64   +2.46   +3.55   +3.39
pbias_phase_margin     >= 45 deg    +42.7   +42.6   +43.7   +43.7   +41     +40.8
power                  <= 20 mW     +17.3   +17.3   not run +17.6   not run +16.6
model_agreement        <= 20 %      +14.9   +14.7   +15.1   +13.8   +19.1   +18.6
lock_typical           >= 1         +0      +0      not run +0      not run +0
lock_corners           >= 1         +0      +0      +0      +0      +0      +0
reference_spur         >= 35 dB     +20.8   +26.4   +34.8   +34     +26.5   +25.5
supply_ripple          <= 20 ps     -160    -162    -146    -146    -159    -161
corrector_phase_margin >= 45 deg    +27     +26.5   +32     +31.5   +22.7   +22.1
corrector_stopped_gain <= 0.01      +0.01   +0.01   +0.01   +0.01   +0.01   +0.01
corrector_jitter       <= 0.3 ps    +0.214  +0.213  +0.216  +0.215  +0.221  +0.219
duty_drift             <= 0.1 %     +0.0589 +0.0592 +0.065  +0.0499 +0.0475 +0.0555
duty_clamp_swing       >= 90 %      +11.8   +11.7   +11.3   +11.2   +12     +11.9
duty_clamp_count       <= 0         +0      +0      +0      +0      +0      +0
duty_stopped_edges     <= 0         +0      +0      +0      +0      +0      +0
duty_stopped_rail      <= 7 mV      +7      +7      +6.94   +6.94   +7      +7
pfd_on_time_low        >= 30 ps     +1.5    +1.14   +7.15   +9.1    +0.49   +0.43
pfd_on_time_high       <= 40 ps     +6.04   +5.96   +2.02   +0.42   +7.44   +8.92
switch_timeout         <= 8 cycles  +1.89   +1.88   +1.62   +1.61   +1.94   +1.93
====================== ============ ======= ======= ======= ======= ======= =======

Every row met at 1x is met at 2x. At ss the static phase error settles at 10.84 ps against 4.95 ps at 1x (its tail's time constant at its bound), and model_agreement reads 6.22 % against 4.89 %. The pump's switching charge grows when every wire load of the detector and pump is doubled, from -0.165 to -0.239 fC a cycle at ss, and holds the loop further from zero. Study runs at ss with the wire loads of one group of blocks kept single place that rise in the detector and the pump together (failure notes, 9.26). Before the model took the switching charge (failure notes, 9.27), model_agreement at ss and 2x read 20.24 % against 20 % (loop bench on commit 9a4a6a7). supply_ripple, a stretch row, stays missed by the same amount at both wire loads.

The detector's own rows keep their margin at 2x (30.43 to 39.58 ps over the corners and the crossings that the model bench adds), after the reset resistor was trimmed to centre that span (failure notes, 2.8). The benches without rows gave, at 2x: pump headroom 5.13, 14.63 and 3.98 % at tt, ss and ff and up-down mismatch sigma 7.36, 5.91 and 8.53 % over the 20 seeds, as at 1x, with reset on-times of 30.0 to 37.2, 36.1 to 45.2 and 27.6 to 36.1 ps over the seeds; divider no count error at any case, exact up to 11.75 GHz at every corner.

9.2 Crossings
~~~~~~~~~~~~~

The table lists the figures of the shortest benches at the four crossings. vco, pbias, switch and divider ran on commit b8db539, whose netlists and decks of those benches equal the release (later commits changed the detector, the loop and model benches and the corrector's stopped-ring deck, none of which these benches run). The model and pump benches ran on commit 9a4a6a7, and the model at tt and 0.665 V on 72a8526, after its stopped-ring deck had stopped there on 9a4a6a7 and 7515c1a (failure notes, 9.25). Commit 9a4a6a7 differs from the release only in the shunts of that deck, which move corrector_stopped_gain and nothing else (failure notes, 9.25). The detector's on-time is given at the crossing itself; the model bench at ss and ff also runs the far end of the temperature range, and at tt both ends of the supply range.

=============================== ============= ============= ============= ==============
Figure                          ss, -40 C     ff, 125 C     tt, 0.665 V   tt, 0.735 V
=============================== ============= ============= ============= ==============
range_low, fmin (GHz)           1.77          1.77          1.77          1.68
range_high, fmax (GHz)          5.85          5.81          5.92          5.69
band_overlap (%)                64.7          52.8          62.8          62.5
pbias_phase_margin (deg)        89.0          86.5          88.3          87.1
switch_pulse (%)                47.72         48.55         48.37         48.17
switch_timeout (cycles)         6.38          6.06          6.14          6.10
divider count errors            0             0             0             0
divider exact up to (GHz)       11.75         11.75         11.75         11.75
jitter (ps)                     1.65          1.53          1.60          1.40
bandwidth, least to most (MHz)  9.34 to 10.71 7.15 to 7.75  8.47 to 8.65  7.83 to 10.10
peaking, worst (dB)             0.47          1.52          0.72          0.86
cold_start (us)                 1.65          1.51          1.40          1.52
lost_reference (periods)        6.36          6.69          6.66          6.77
corrector_phase_margin (deg)    72.6          72.2          72.8          71.8
corrector_stopped_gain          3e-33         3e-17         2e-26         2e-26
corrector_jitter (ps)           0.076         0.098         0.089         0.078
PFD on-time, UP and DN (ps)     37.98, 37.15  31.02, 30.49  33.96, 33.12  32.27, 31.50
pump headroom, worst code (%)   4.06          5.90          7.50          4.35
pump mismatch sigma (%)         8.92          5.74          7.54          7.22
on-time over seeds (ps)         33.5 to 45.1  27.3 to 35.3  30.4 to 39.0  28.7 to 36.9
=============================== ============= ============= ============= ==============

Every row measured at a crossing is met, and so are the project's own rows (switch_timeout, the corrector's rows and the detector's on-time). The on-time at the crossings lies within 30.49 to 37.98 ps, against 93.9 ps at ss and -40 C with the detector of failure notes 2.1. The pump bench has no row; its headroom at the crossings is within the 14.6 % of ss, and the on-time over the seeds falls outside 30 to 40 ps at three crossings, as at the corners (seed_on_time_low on the pending list, mismatch bench). The loop bench was not run at the crossings.

10. Controller layout
---------------------

The controller is taken from its SystemVerilog to a routed layout by the kit's stock OpenROAD flow on the asap7 platform, with the settings of flow/config.mk and the constraints of flow/constraint.sdc. The flow bench (flow/run_flow.py) runs the whole flow in a clean folder on every core of the machine, then loads the final database, its SDC and the extracted parasitics in OpenSTA once for each corner alone and prints the worst setup and hold slack of each. Route violations are counted from the detailed router's DRC report, which must agree with the flow's own metrics. A missing report, an unparsed line, or an endpoint that OpenSTA finds unclocked or unconstrained (check_setup) fails the bench.

Synthesis reads the RTL with Yosys's built-in slang frontend and maps it at the slow corner (CORNER = WC). Placement, clock-tree synthesis and the repairs after global routing see both the slow and the fast corner (CORNERS = slow fast, with the platform's WC and BC NLDM libraries), with 20 ps of setup and hold margin, because the stock flow repairs only the corner it is given. The flow's make lvs fails as installed, so it is not run and the layout has no LVS check. The bench judges the detailed router's DRC. The flow's own antenna check runs and found no violation, but the bench does not read it.

The constraints are in ps and fF, as the platform's Liberty files are. They are listed below.

======================== ============================================================================
Constraint               Value
======================== ============================================================================
ref_clk                  4000 ps (250 MHz)
fb_clk                   1846 ps, the top band at ff (about 6.5 GHz) divided by 12, its fastest
clock uncertainty        20 ps, clock transition 25 ps at the ports
derate                   0.95 early, 1.05 late
register inputs          800 ps after ref_clk, driven by BUFx2
outputs                  800 ps before the next ref_clk, 2 fF load
rst_n                    false path, released through a synchroniser in each domain
crossings                at most 1846 ps, clock latency ignored, no hold check
======================== ============================================================================

Every path between the two clocks ends on a synchroniser: the 7-bit Gray count of feedback edges, sampled on the falling edge of ref_clk, the 3-bit Gray count of reference cycles, synchronised bit by bit into fb_clk, and the single bits closed and the lost-reference release into fb_clk and lor back into ref_clk. The crossings are therefore held to one period of the faster clock rather than cut, so that no Gray bit is overtaken by the next. Hold between the unrelated clocks has no meaning and is not checked. lor also reaches the lor, park and lock outputs from the feedback domain without the reference clock, which the same bound covers.

The routed block gives the figures below (flow bench, clean-clone CI run of commit 743b38a, with the same figures in a signoff sim on commit 2ee2181, which gives the CPU of a flow run alone on the machine). Fill cells are excluded from the count and area.

============================== ==========================================
Figure                         Value
============================== ==========================================
route violations               0
setup slack, slow and fast     0.702 ns and 0.889 ns
hold slack, slow and fast      0.064 ns and 0.020 ns
cells                          1823 (232 flip-flops, 236 tie cells, 152 taps)
cell area                      217.1 um2
die                            22.75 um x 22.75 um, 45 % core utilization
wire length, vias              3987 um, 13351
CPU, wall time on eight cores  6.2 core-minutes, 2.9 minutes (alone)
============================== ==========================================

The worst hold slack lies at the fast corner on the feedback domain's synchronisers, where the flow stopped its repair at its 20 ps margin. The flow's own power report gives 0.19 mW for the controller at its corner with the flow's default switching activity, an estimate that no simulation of the controller's activity backs. On a loaded machine the flow read 9.33 core-minutes in the CI run of commit 743b38a, because OpenMP threads spun while they waited. The flow script now lets them sleep, and the flow read 6.33 in the CI run of commit 9cb01bf (failure notes, 11.2).

The layout fault (tests/faults/flow_fb_period_ns.patch) writes fb_clk's period in ns, 1.846, in the SDC's ps, so every feedback path and crossing must close in under 2 ps. With it the flow gives a setup slack of -1.118 ns, and flow_setup fails (faults of the same CI run). Left out, the CORNERS line was not caught, and the reason is in failure notes, 11.1.

.. image:: plots/layout_ctrl.png
   :width: 60 %

The routing metals M1 to M7 of the routed controller are drawn above by doc/plots/layout_plot.py with klayout, from the GDS of the flow run named in the table.

11. Plots
---------

The plots below were drawn by doc/plots/make_plots.py from the clean-clone CI run of commit 743b38a.

.. image:: plots/tuning_tt.png
   :width: 70 %

The settled tuning curves of all eight bands at tt, transistors (vco bench).

.. image:: plots/lock_tt.png
   :width: 70 %

The lock transient of the whole transistor loop at tt after a 100 ps phase step, with the model's step response beside it (loop bench).

.. image:: plots/phase_noise_tt.png
   :width: 70 %

The phase noise at 4.0 GHz by source at tt, an estimate of the model from simulated sensitivities and device noise (model bench).

12. Open items
--------------

Every row that is not met, and every part of the specification that is not built, is listed with its reason in signoff/pending, which CI prints after every run. The controller's rules from the design review are kept in doc/controller.rst, and each design failure met so far is in doc/failures.rst.
