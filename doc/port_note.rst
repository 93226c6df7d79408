Junrail port note
=================

1. Design
---------

Junrail carries the matched-current PLL of "Low Power Clock Generator Design With CMOS Signaling", sections II-A and II-B, from the 45 nm process at 1.0 to 1.15 V to the ASAP7 FinFET kit at 0.7 V, and from 3.2 to 4.0 GHz. The seed's structure is kept. A five-stage ring of matched-current inverters is tuned by nbias from a phase-frequency detector, a charge pump and an RC filter with a shunt capacitor. A replica half cell and an amplifier referenced to VDD/2 set pbias, so that the pull-up current of every stage equals its pull-down current, and pbias is coupled to the supply. The changes described below follow from the kit (one gate length, 0.7 V, 15 mV sigma of threshold offset on every device instance) and from Junrail's own specification (a 250 MHz reference, N = 12 to 18, 3.0 to 4.5 GHz, 4 ps of jitter and 20 mW).

Junrail is pre-layout, and its figures come from simulation, as the seed's do. Each figure below names the run that recorded it. The sign-off run referred to throughout is the clean-clone CI run of commit 72a8526 (datasheet, section 8). Jitter, bandwidth, peaking and the noise shares are figures of the phase-domain model and are estimates from simulated sensitivities and device noise, not transient measurements.

2. Stacked fins
---------------

The seed asks for long-channel current devices and minimum-length switches, and allows stacked transistors where long channels are missing (section II-B). ASAP7 has a single gate length (20 nm in every netlist), so every current device in the ring, the replica, the pump and the bias references is a stack of two or more devices in series. The switches of the ring stay single slvt devices.

A stack of two does not behave like a long channel at these currents. A starved stack runs near weak inversion, with a gm/Id of 5 to 18 /V by the hand calculation of the plan review, and a ring tuned on nbias alone would have had a Kv of 16 to 70 GHz/V and a loop bandwidth of 31 to 69 MHz against the 15 MHz limit (design review, section 2, R1). Every leg of every stage is therefore split into a fixed stack of lvt devices on nfix and a tuned stack of slvt devices on nbias over a degeneration resistor. Kv at the lock point of N = 16 is then 4.90, 5.72 and 6.87 GHz/V at tt, ss and ff (model bench, clean-clone CI run of commit 72a8526). The sizes tried on the way are in failure notes, 7.2.

The same high gm/Id makes every stack sensitive to its threshold. The pump's stacks run at an effective gm/Id near 19 /V (failure notes, 3.9), and the mismatch model gives each instance 15 mV whatever its fins. Only the number of parallel units averages. With three unit stacks a group the pump's up-to-down mismatch had a sigma of 19.8, 15.9 and 23.0 % at tt, ss and ff (pump bench, signoff sim on commit 5763622). With the UP source and the DN reference built from 18 units of 2 fins and the DN source and its diode from 24 units of 1 fin, the sigma is 7.36, 5.91 and 8.53 % (pump bench, signoff sim on commit 9a4a6a7). The ring follows the same rule, with four pull-up unit stacks and two base-leg stacks in each stage.

3. Headroom at 0.7 V
--------------------

At 0.7 V a two-device stack, a switch and the opposite path must share a supply that the seed had at 1.0 to 1.15 V. The pump's output is nbias, which must span 0.20 to 0.50 V to give every band its tuning range. The cascode gates sit at 0.4 and 0.7 VDD, which leaves about 0.2 V across each unit stack near the middle of that range. At ss and 0.665 V with the output at 0.50 V, the steering switch (32 mV), the park and force switches (14 mV) and the cascode (17 mV) leave about 0.1 V across the UP stacks (failure notes, 3.8).

The pump bench's headroom figure is the largest departure of any code's UP or DN current from its value at vmid over 0.20 to 0.50 V. It is 5.13, 14.63 and 3.98 % at tt, ss and ff (pump bench, signoff sim on commit 9a4a6a7), and 4.06 to 7.50 % at the four crossings of the supply and temperature ranges (pump bench on commit 9a4a6a7, datasheet, section 9.2). The ss figure is outside the 10 % aim. Three recorded attempts (the UP switches removed, another UP cascode gate, three-device stacks) and a regulated cascode reached 10.8 to 14.1 %, none met it, and pump_headroom stays on the pending list (failure notes, 3.8).

The loop keeps nbias well inside that range. At N = 16 the lock point lies at 0.393, 0.288 and 0.330 V at tt, ss and ff (model bench, clean-clone CI run of commit 72a8526), and over N = 12 to 18 in the bands that search keeps at 0.284 to 0.412 V (duty bench on commit 02ea23e). Mismatch eats into the same range. The worst pump seed (120) cut the fixed leg current by 22 % through the nfix regulator at ss, and the loop in band 7 then asked for nbias at 0.744 V, above the supply (loop bench at ss on commit b3cf7eb, failure notes, 3.11). This stays on the pending list as nfix_mismatch.

4. Reference, loop and dividers
-------------------------------

The seed locks 3.2 GHz to a 200 MHz reference. Junrail takes a 250 MHz reference and N = 12, 14, 16 or 18, and 4.0 GHz uses N = 16, the same ratio as the seed's. The faster reference shortens the period to 4 ns.

The detector's reset on-time is a fixed time, and at 250 MHz it is a larger part of each period than at 200 MHz. The model carries the pump's noise as its output noise during the on-time times t_on f_ref, and the static phase error from pump mismatch is t_on times the mismatch. The on-time is therefore held to 30 to 40 ps at every corner and crossing (design review, section 2, R10). An inverter delay spreads 1.65 to 1.84 times from ss to ff, which no plain delay chain can hold (failure notes, 2.1), and the first ramp gave 93.9 ps at ss and -40 C (failure notes, 2.7). The released detector charges its reset ramp from a unit Vgs-over-R reference, and its on-time lies within 30.49 to 37.98 ps at tt, ss, ff and the four crossings (model bench, clean-clone CI run of commit 72a8526, and its crossing runs on commits 9a4a6a7 and 72a8526, datasheet, section 9.2). Over the 20 mismatch seeds it still spreads 27.65 to 42.81 ps (pump bench on commit 9a4a6a7), which is on the pending list as seed_on_time_low (mismatch bench, datasheet, section 8). The pump's jitter share is 0.21, 0.25 and 0.22 ps at tt, ss and ff (model estimates), and the reference spur of the transistor loop lies 55.8, 69.8 and 61.5 dB below the carrier (loop bench, clean-clone CI run of commit 72a8526).

The paper gives no loop bandwidth for the seed. Junrail's filter (R 7 kohm, C1 40 pF, C2 0.5 pF) and its single pump code (14) were chosen for the least worst-corner jitter among loops whose bandwidth lies within 6 to 12 MHz (datasheet, section 4). The table below gives the loop (model bench, clean-clone CI run of commit 72a8526, estimates).

=================================== ============== ============== ===============
Loop                                tt             ss             ff
=================================== ============== ============== ===============
bandwidth, N = 12 to 18 (MHz)       8.17 to 8.58   6.61 to 8.20   10.34 to 11.65
peaking, worst N (dB)               0.77           0.76           1.05
Icp, code 14 at N = 16 (uA)         27.4           22.1           35.8
replica time constant, N = 16 (ns)  308            421            109
fast share of the tuning, N = 16    0.72           0.58           0.64
=================================== ============== ============== ===============

The replica's pole and the share of a frequency step that follows nbias at once are measured at every corner and enter the loop gain, because both gain figures read before pbias_gen had settled were wrong in the first loop (design review, section 3, T3).

The feedback path is a TSPC divide-by-2 and a self-starting TSPC counter of 6 to 9, whose next-state gates sit in the first stage of each flop so that every flop-to-flop path has a full input period. The counter runs at half the output frequency. Both count exactly up to an input of 11.75 GHz at tt, ss and ff (divider bench on the circuits of commit 2db5f99) and at the four crossings (divider bench on commit b8db539), above the top band's 6.49 GHz at ff. The controller counts feedback edges in windows of 32 reference cycles (128 ns) with a 7-bit Gray counter sampled on the falling reference edge, for band search and for lock. A cold start from reset, through the 512 ns start wait, the search and acquisition, reaches the lock flag after 1.52, 1.40 and 1.52 us at tt, ss and ff (real-number loop around the controller RTL, clean-clone CI run of commit 72a8526). The paper does not describe the seed's divider or lock detection.

5. Bands
--------

The seed's delay cell sets the size of its current devices with a 2-bit binary decoder, to extend the frequency range (section II-A). Junrail decodes a 3-bit band code into seven thermometer enables (band_decoder), for eight bands. Each stage has a base leg and seven band legs, each with its own fixed and tuned stack. Search leaves the loop up to about 14 % from its target, so every band must tune at least 1.3 times about vmid at every corner (Junrail architecture, section 4). Four to eleven equal units would have given only 1.107 times a band, with gaps at 4.0 and 4.5 GHz (design review, section 2, R2). The band legs step by about 15 %, and the top leg was widened by half for ss, which raised the top band there from 4.61 to 4.86 GHz (failure notes, 7.4). The enables sit below the stacks. Every leg then loads the pull-down node in every band, and the ring's nominal duty stays within 50.0 to 50.4 % in every band and corner (vco bench, failure notes, 7.3).

The table gives the range and the least overlap of adjacent bands, as a share of the lower band's span (vco bench, clean-clone CI run of commit 72a8526), and the bands that search keeps for N = 12, 14, 16 and 18 (real-number loop, run 6a320ae).

========================== ========== ========== ==========
Bands                      tt         ss         ff
========================== ========== ========== ==========
fmin, band 0 (GHz)         1.72       1.49       1.91
fmax, band 7 (GHz)         5.81       4.96       6.49
least overlap (%)          63.0       55.8       66.6
bands kept, N = 12 to 18   3 4 5 6    5 6 7 7    2 3 4 5
========================== ========== ========== ==========

ss is the binding corner, where N = 16 and 18 both lock in band 7 and fmax holds 0.46 GHz above the 4.5 GHz row. At the four crossings fmin lies within 1.68 to 1.77 GHz and fmax within 5.69 to 5.92 GHz (vco bench on commit b8db539).

6. Leg bias and noise
---------------------

In the first transistor loop each leg was a single stack on a shared bias, because a fixed and a tuned stack in every leg needed about 258 devices, more than the run time of the whole loop could carry (failure notes, 5.1). pbias_gen summed the fixed current from the nfix diode and the tuned current once, and mirrored the sum to every leg through one node, nleg. The review of that loop found the noise of the summing chain, referred to nbias, about twenty times that of the loop resistor and common to all five stages, worth about 14 ps rms against the 4 ps jitter row (design review, section 3, T1).

Every stage now carries split legs. The tuned stacks sit directly on nbias. The fixed stacks sit on nfix, taken from a diode of 160 unit currents through a 100 kohm, 100 pF filter with its pole near 16 kHz, far below the loop bandwidth, and force bypasses the filter during the start wait and band search. vmid comes from a 10 kohm divider with 50 pF. The replica amplifier's slow mode has a unity-gain frequency near 0.5 MHz on 200 pF, so its noise also falls where the loop removes it. In the first model bench runs pbias_gen's noise lay above the ring's (pbias 2.63 ps, ring 1.62 ps and vmid 1.51 ps of 3.65 ps at ss), and the wider amplifier and the new filters brought the total to 2.10 ps (model bench at ss, failure notes, 7.14, all model estimates).

The shares of the released design at N = 16 are listed below (model bench, clean-clone CI run of commit 72a8526). Each is the rms jitter of one source alone from 10 kHz to 100 MHz, an estimate from simulated sensitivities and device noise, with the reference floor assumed at -150 dBc/Hz.

=================== ======= ======= =======
Source              tt (ps) ss (ps) ff (ps)
=================== ======= ======= =======
ring                1.15    1.36    0.94
loop resistor       0.74    0.93    0.66
pbias_gen           0.52    0.55    0.35
nfix                0.26    0.26    0.23
pump                0.21    0.25    0.22
vmid                0.15    0.19    0.08
reference           0.10    0.09    0.12
duty corrector      0.09    0.08    0.08
total               1.51    1.79    1.25
=================== ======= ======= =======

The seed's amplifier has a DC gain of 10 to 20 and 1 to 2 pF of compensation, which also rejects supply noise. At 0.7 V a first amplifier with a loop gain of 9 left the replica 36 mV off vmid (failure notes, 7.5). Junrail's amplifier has two modes, a tail copied from pbias and 200 pF from pbias to vdd, and its phase margin in the worst band is 87.7, 88.7 and 86.0 degrees at tt, ss and ff (pbias bench, clean-clone CI run of commit 72a8526).

pbias follows vdd within 0.01 mV, as the seed intends, but the ring's own frequency moves 10.5, 9.5 and 11.1 MHz per mV of supply with nbias held. 10 mV of 50 MHz ripple gives 180, 166 and 179 ps peak to peak against the 20 ps stretch row (ripple bench on commit 891d6f7, failure notes, 9.10). The seed's remark that a linear regulator may be needed where supply noise is high applies here, and supply rejection is open (Junrail architecture, section 4.1).

7. Power for jitter
-------------------

The seed spends 3 mA, 3.3 mW, at typical. In Junrail's first transistor loop the ring drew 41 uW, and its thermal floor alone gave about 2 ps of jitter outside an 8 MHz loop (design review, section 3, T2). The ring's current is therefore set by the jitter budget and not by power, and it was raised until the model's ring share met that budget, to about 2 mA at 4 GHz (block runs, datasheet, section 3). The ring is still the largest share of the jitter, and the total is 1.51, 1.79 and 1.25 ps at tt, ss and ff against the 4 ps row (section 6, model estimates).

The whole PLL draws 2.66, 2.39 and 3.34 mW at tt, ss and ff in the locked transistor loop (loop bench, clean-clone CI run of commit 743b38a), against the seed's 3.3 mW and the specification's 20 mW, which is a row of the typical corner. Of the 2.66 mW at tt the ring draws 1.38 mW, pbias_gen 0.77 mW and the bias block 0.29 mW, and every other block under 0.08 mW (the same run, datasheet, section 3). The ring and the replica half cell of pbias_gen, which conducts its legs' current at all times, are where the jitter budget's current goes.

8. Duty-cycle corrector
-----------------------

The seed reports a simulated duty cycle of 50.05 % at typical and 49.82 to 50.11 % over its corners, and states that it needs no duty-cycle correction (section II-B). It gives no run with device mismatch. Junrail's duty rows are judged on the worst of 20 seeds with 15 mV sigma of threshold offset on every device instance, within 48.5 to 51.5 %. At 0.7 V the starved stacks run near weak inversion, where one 15 mV offset moved a starved current by 16 to 26 % (design review, section 3, T6). In the first duty runs at 4.0 GHz and tt the ring gave 1.73 % sigma, the replica 1.32 % and the buffer 0.29 %, and reaching the budget from unit instances would have needed about 500 more devices in the ring and replica (failure notes, 9.5).

Junrail therefore adds a continuous corrector at the output buffer (duty_corrector). ph0 reaches the buffer's first stage through a 10 fF coupling capacitor onto a node biased from dcc. The corrector compares the average of clk with an exact VDD/2 on a pair of 160 single-fin units a side and integrates the difference onto dcc. It has no control input and runs in every mode, and an activity detector parks dcc at vss when the ring stops. It holds 639 of Junrail's 1597 devices, because the unit count of its sense pair sets its own offset.

The ring's own duty at ph0 and the corrected clk over the 20 seeds at 3.0, 4.0 and 4.5 GHz, in the bands that search keeps, are listed below. ph0, the corrector's offset and the settling from each clamp at the worst seed come from the duty bench on commit 02ea23e (with DUTY_SETTLING=1), clk from the clean-clone CI run of commit 72a8526, and the phase margin from the model bench in that run.

============================ ============== ============== ==============
Duty corrector               tt             ss             ff
============================ ============== ============== ==============
ph0, ring alone (%)          46.42 to 56.09 47.16 to 55.80 45.81 to 57.22
clk, corrected (%)           49.59 to 50.64 49.64 to 50.68 49.58 to 50.65
corrector offset, sigma (%)  0.268          0.273          0.268
settling from vss, vdd (ns)  152.9, 154.7   254.0, 246.4   110.1, 88.0
corrector phase margin (deg) 72.0           77.0           67.7
============================ ============== ============== ==============

The corrector's offset is nearly all of the spread that is left. The nominal duty is within 0.02 % of 50 % at tt and ff and within 0.05 % at ss (duty bench on commit 02ea23e). Because the divider counts clk's rising edge, a correction moves the feedback edge by about half its size, which the loop follows as a slow phase drift.

9. Seed and Junrail
-------------------

The table sets the seed's published figures (section II-B, simulated) beside Junrail's. Junrail's figures come from the clean-clone CI run of commit 743b38a, which gives the same duty, cold start, jitter and bandwidth figures as that of commit 72a8526 cited above, except the nominal duty (duty bench on commit 02ea23e) and the corners, which are those of the sign-off limits.

========================== ======================= ============== ============== ==============
Figure                     Seed, 45 nm             Junrail tt     Junrail ss     Junrail ff
========================== ======================= ============== ============== ==============
supply (V)                 1.1, 1.0 slow,          0.70           0.665          0.735
                           1.15 fast
temperature (C)            110, -10 fast           25             125            -40
reference (MHz)            200                     250            250            250
output (GHz)               3.2                     4.0            4.0            4.0
ring stages                5                       5              5              5
bands                      2-bit decoder           8, 3-bit       8, 3-bit       8, 3-bit
nominal duty (%)           50.05, 49.82 slow,      50 +- 0.02     50 +- 0.05     50 +- 0.02
                           50.11 fast
duty over 20 seeds (%)     not reported            49.59 to 50.64 49.64 to 50.68 49.58 to 50.65
duty-cycle corrector       none                    yes            yes            yes
power (mW)                 3.3 (3 mA)              2.66           2.39           3.34
acquisition                under 100 ns            not measured   fails          not measured
cold start to lock (us)    not reported            1.52           1.40           1.52
jitter, model (ps)         not reported            1.51           1.79           1.25
bandwidth, model (MHz)     not reported            8.17 to 8.58   6.61 to 8.20   10.34 to 11.65
========================== ======================= ============== ============== ==============

The seed's lock time is its simulated acquisition at 3.2 GHz. Junrail's acquisition of the transistor loop from a frequency error fails at ss, as the pending list says under pfd_large_error, and was not timed at tt and ff. Its cold start is timed from reset with C1 at 0 V, through the start wait and band search, in the real-number loop around the controller RTL, so the two figures do not compare directly. Junrail's power comes from the locked transistor loop of the clean-clone CI run of commit 743b38a, and at ff from the ten transistor cycles of its two-run form.
