Junrail design failures
=======================

Each note below is a failure met while the first transistor loop was built, with its cause and its fix. Notes are grouped by block, in the order the blocks went into the loop. Their figures come from block runs made while designing, in scratch decks that are not kept in the project, unless a note names a bench of the sign-off configuration.

1. Loop bench
-------------

1.1 Behavioural loop pumped down before the first reference edge
   The behavioural divider started exactly at its threshold, so the detector saw a feedback edge at 0 ns and held DN for a whole reference period. nbias fell by 85 mV before the first comparison. The divider phase now starts a quarter cycle before its first rising edge, and the loop bench places the first reference edge from an open-loop pre-run of the same netlist.

1.2 Time step against frequency accuracy
   A five-stage ring near 10 GHz ran 3.4 % slow with a 5 ps maximum step and 0.6 % slow with 2 ps, against a 0.5 ps run. BSIM-CMG costs about 10 us per device evaluation, so the whole loop cannot run at 0.5 ps. The tuning benches use 2 ps, and the loop bench uses 5 ps (50 steps a cycle at 4 GHz) and sets its starting nbias from an open-loop pre-run at that same step, so the loop never relies on a frequency taken at another step.

1.3 Lock counting across a reference edge
   Counting feedback edges over each reference cycle [ref_k, ref_k+1) called a locked loop with near-zero phase error unlocked, because sub-picosecond jitter moved an edge across the reference edge. The lock decision counts over cycles centred on each reference edge.

1.4 Open-loop frequency taken at one nbias and used at another
   The first closed run started from an nbias corrected by the gain at vmid, but took the phase of the first feedback edge from a pre-run at the old nbias. The oscillator started 3.5 % fast, the phase error reached 450 ps and the loop had not settled by 200 ns. The bench now repeats the open-loop pre-run with a secant step until the frequency is within 0.03 %, and takes the feedback phase from the last pre-run, which runs at the closed run's own nbias.

1.5 Wire loads missing from the tuning deck
   The tuning deck put no wire load on the nets between blocks, while the top netlist puts 0.15 fF on each, so the whole loop ran 7.6 % slower than the tuning curves said. The tuning deck now loads every net between blocks as the top netlist does.

1.6 Operating point at ff
   At ff (-40 C) the operating point of the tuning deck failed on the band decoder and the counter's dynamic nodes, and .nodeset values for the decoder did not help. Every bench deck now sets rshunt to 100 Gohm, which adds at most 7 pA to a node.

1.7 Whole-netlist operating point at ff
   At ff the operating point of the whole PLL netlist still fails with the shunt, with "timestep too small" at ref_in, so the loop bench's probe stops there. This is open. ss and ff need the two-run form in any case, and its transistor run starts in lock from .ic values.

1.8 Reference step smaller than set
   The first closed run showed a 67 ps step at the PFD instead of 100 ps, because the reference buffer delays the source edge by about 33 ps. The bench measures that delay in the pre-run and places the source edge by it.

1.9 Solver warnings taken as failures
   The bench runner first failed any run whose log mentioned a failed gmin step or a singular matrix, though ngspice then converged by another method and finished. Those words are no longer fatal. A run now fails on an error, an abort or a too-small step, and on a missing or truncated output file.

2. Phase detector
-----------------

2.1 Reset delay across corners
   An inverter delay spreads 1.65 to 1.84 times from ss to ff for every device flavour, so a plain delay chain cannot hold the reset on-time within 30 to 40 ps. The reset ramp is charged by rvt PMOS stacks biased near VDD/2, whose current is nearly the same at ss (125 C) and ff (-40 C).

2.2 Runt clear and crowbar current
   Driving the clear device straight from the ramp gave a runt reset that left the arm node at 0.27 V with an 18 uA crowbar current at ff. A weak hold stack, gated by the fired node and the clock, completes the clear.

2.3 DN held high for good
   With the transistor counter in the loop, the DN output stuck high from the first cycle and the loop ran away to nbias = 0.12 V. The counter's feedback pulse is only two oscillator periods wide, so when the reference edge came more than 500 ps after the feedback edge, the feedback clock was already low. The hold stack of the DN half was then off, the reset ended as soon as the UP half cleared, and the DN half stayed fired. The reset is now cleared only when both halves have cleared (series pull-down), and a fifth ramp unit restores the on-time to 32.9, 34.2 and 34.5 ps at tt, ss and ff.

2.4 Output skew
   upb taken through a transmission gate led up by 4 to 5 ps. Fire stage of 3 fins, output inverter of 4 fins and a 1-fin gate bring it to about 1 ps.

2.5 Reference edges too fast
   The PFD's ref input is light, so the reference buffer gave 5 ps edges even with a 1-fin output stage. A 10 kohm series resistor sets 16 to 22 ps at tt, matching the counter's feedback edges.

2.6 No operating point
   The dynamic PFD has no DC solution, so its own benches start with uic. In the loop the other blocks set the operating point and the PFD nodes follow.

2.7 Reset on-time at the crossings
   The ramp of 2.1 balanced process against temperature only along the diagonal of the corners, so the on-time was 93.9 ps at ss and -40 C, 24.3 to 27.2 ps at ff and 125 C and 44.0 to 46.2 ps at tt and 0.665 V (model bench at the crossings), and over the seeds it spread from 25.9 to 56.4 ps at ff (pump bench), because its bias divider was single devices. With an ideal 6.5 uA ramp current the on-time held 31.6 to 37.3 ps at all seven points, so the current was the fault and the logic's spread was not. The ramp is now charged from a reference of the lvt units' Vgs over a resistor, mirrored through unit devices, with a share of lvt legs whose current rises when hot, onto a MOS capacitor that tracks the gate oxide. The reset is sensed by a skewed inverter and driven to both halves, and every matching device is a unit instance. The on-time is 31.6 to 39.5 ps at tt, ss, ff and the four crossings, and DN is released after a feedback pulse 600 ps ahead of the reference at all seven points and at every seed at tt, ss and ff (scratch runs of the detector with the pump as load, and model bench at tt, ss and ff with this detector). Over the 20 seeds it still spreads 30.3 to 39.2 ps at tt, 34.8 to 44.0 ps at ss and 28.8 to 41.5 ps at ff (scratch runs), outside 30 to 40 ps at ss and ff.

2.8 Reset on-time at doubled wire loads
   With every wire load doubled the detector of 2.7 gave 40.58 ps at ss and -40 C and 40.23 ps at ss, over the 40 ps aim, and 31.17 ps at ff and 125 C (model bench at 2x wire load, commit 7515c1a). Holding one group of nets at its single wire load while the rest were doubled showed where it comes from (scratch runs of the detector with the pump as load): the ramp net's wire alone adds about 4 ps at ss and 3.4 ps at ff, the charge that the precharged source and nor_tail nets dump onto the ramp when it starts takes off 2.4 to 2.8 ps, and the reset and fired nets add 1 to 1.6 ps at ss and about 1 ps at ff. So the wire lengthens the slow corners and shortens the fast ones, on top of a process span of about 6 ps. Three changes were tried and recorded in the same scratch runs, each over tt, ss, ff and the four crossings at both wire loads: the ramp's MOS capacitor and legs doubled (28.97 to 40.45 ps, the source charge no longer offset the reset nets' wire), the reference's Vgs from rvt or sram units with other mixes of slvt and lvt legs (at best 31.94 to 41.73 ps, the temperature spread halved but the process span grew), and the sense's threshold moved, lower (29.10 to 39.40 ps) or set by the PMOS (36.46 to 49.48 ps, the ramp slowed near the top), or the sense and its driver doubled (34.36 to 46.07 ps). None narrowed the span below the 9.4 ps of the released ramp. Rref was therefore trimmed from 15.1 to 14.1 kohm, which centres that span: 30.43 to 39.58 ps over the fourteen cases, 30.49 to 37.98 ps at single wire load, and DN is still released after a feedback pulse 600 ps ahead at all fourteen and at every seed at tt, ss and ff. The margin left at doubled wire load is under 0.6 ps at each end, and a narrower span needs a ramp whose current rises in the slow corner, which is left open.

3. Bias and charge pump
-----------------------

3.1 Pump current 32 % low
   lvt cascodes gated at vmid left 0.08 V across the unit stacks. Low-Vgs cascodes with their own gate dividers (0.4 and 0.7 VDD) and wider stacks (UP 12 fins, DN 8 fins) fixed it.

3.2 UP current 8 % low
   The DAC source stack sat at 0.35 V source-drain against 0.18 V in the pump. The ladder is held at 3/4 VDD with resistors scaled by 1.5, and the DN reference source is cascoded.

3.3 nfix could not be regulated from vmid
   The nfix diode sits at 0.37 V, above vmid. An eighth of R is hung from vdd and held at 3/4 VDD through a pass device, which still gives four unit currents. slvt loads and a wider pass device bring the amplifier offset error to about 2 %.

3.4 Parked leakage at ss
   600 nA leaked into nbias while parked at ss and 125 C, through slvt park switches and an slvt DN cascode. rvt park switches and an lvt cascode leave 47 nA, which drifts nbias by about 1.8 mV/us.

3.5 Forced level 22 mV low
   The PMOS and NMOS switches that stiffen vmid during force had unequal on-resistance. They are now 32 and 24 fins.

3.6 DN cascode gate slow after park and force
   Park and force cut DN by pulling its cascode gate to ground, so after either the gate came back through the 210 kohm divider and about 52 fF, and DN took 17.9 ns at ss to return within 2 % while UP returned at once (scratch transient, code 14, output held at vmid). DN is now cut by two series rvt switches, as UP is, and its cascode gate never moves. DN returns within 0.16 ns after park and 0.21 ns after force.

3.7 Parked leakage through the DN cascode
   With DN steered to the output, as the detector leaves it once the reference stops, the lvt DN cascode with its gate at 0 V leaked 77 to 96 nA into nbias at ss and 125 C over 0.2 to 0.5 V. The 47 nA of 3.4 was taken in one steering state only. With the series rvt switches of 3.6 the DN-steered leakage is 12.5 nA, and the UP-steered leakage is 39.5 nA, unchanged.

3.8 UP headroom at ss, three attempts
   At ss with nbias at 0.5 V the worst UP current (code 15) is 14.6 % below its vmid value (pump bench), outside the 10 % of the design review, and code 10 is 9.6 % low. The drops in series at 0.5 V (steering 32 mV, park and force switches 14 mV, cascode 17 mV) leave about 0.1 V across the unit stacks. Removing the UP park and force switches gave -12.4 %, an UP cascode gate at 0.5 VDD gave -12.1 %, and three-device unit stacks gave -14.1 % (scratch sweeps). A regulated UP cascode held the stack drain at 3/4 VDD and reached -10.8 %, but moved code 1's UP to DN ratio by 10 %, and with the DN reference drain regulated as well its input devices fell into triode near 0.57 V. The regulator was taken out, and the row stays open (pump_headroom).

3.9 Unit stacks and pump mismatch
   With every matching group of the pump path (UP sources, DN reference, ncp diode, DN sources) built from three parallel unit stacks, the up-down mismatch at vmid had a sigma of 19.8, 15.9 and 23.0 % over the 20 seeds at tt, ss and ff (pump bench, signoff sim on commit 5763622), not the 12 % of the design review. Per-device sensitivities put each group near 11.7 %, because the stacks run at an effective gm/Id near 19 /V, and the four together near 23 %. The mismatch model gives every instance 15 mV whatever its fins, so only the number of units averages. The UP source and the DN reference are now 18 units of 2 fins, and the DN source and the ncp diode 24 units of 1 fin, with each group's fins unchanged. The units of a group share one mid node, so nominal decks join them into one device a side, and the merged pump and bias evaluate 27 and 29 devices where they had 35 and 37. The DAC source stack keeps three 12-fin units, because its offset moves UP and the DN reference together. The sigma is now 7.36, 5.91 and 8.53 %, and the static phase error of the pump and detector has a sigma of 2.89, 2.37 and 3.49 ps with a worst of 6.20, 4.48 and 7.57 ps, seed 120 at every corner (pump bench, signoff sim on commit b3cf7eb). The UP and DN currents of every code at vmid moved by less than 0.01 %, the headroom figures are unchanged (14.63 % at ss), and the parked leakage at ss and 125 C is unchanged at 34.6 to 45.0 nA UP-steered and 11.1 to 14.4 nA DN-steered over 0.2 to 0.5 V (scratch deck, code 14). The model, loop, vco and duty benches were not run again on this change.

3.10 Seeded loop study with every unit apart
   The loop bench's study run with a seed merged no units, because merged_units refuses a deck with offsets and the offsets went on first. The duty corrector then ran with all its units, about 35 times slower than joined in a 20 ns run of out_buffer and the corrector (failure notes, 10.3). merged_units now leaves the named subcircuits and everything they hold whole, the study run merges every other block, and the offsets are scattered on charge_pump, bias and pfd afterwards. scatter read the instance lines inside the inlined definitions of a merged deck as top-level ones and drew offsets for copies that no instance used, so it now rewrites only instances outside every definition. The seed can also be given as JUNRAIL_SEED, because the bench's command is fixed in the sign-off configuration.

3.11 Worst pump seed short of 4.0 GHz at ss
   The loop study at ss with seed 120, the pump bench's worst, did not lock (loop bench at ss, signoff sim with JUNRAIL_SEED=120 on commit b3cf7eb). The pre-runs in band 7 reached 2.60 GHz at the nominal lock nbias of 0.288 V and asked for 0.744 V, above the supply, and the bench stopped after its eight pre-runs. The seed's offsets in the nfix regulator of bias cut the fixed current by 22 % and nfix by 29 mV at ss (scratch operating point of bias with the loop's instance paths). The regulator's amplifier, a single 2-fin pair and load, gives the current drop and 17 mV of the nfix shift, and the nfix diode stacks give 13 mV. Seed 112 had moved nfix by 10 mV, and its study run on commit 2db5f99 locked at 0.395 V. The regulator is outside the pump path and is not changed here, so the loop's static phase error under this seed is not measured. The pump and detector alone give 4.48 ps for it at ss.

3.12 Worst pump seed with the nfix regulator nominal
   The study run of 3.11 was made again with the seed's offsets left off every device of the nfix regulator (JUNRAIL_SEED=120 and JUNRAIL_SEED_HOLD=nfix, loop bench at ss, signoff sim on commit 46ef7a0). Every other device of charge_pump, bias and pfd kept its offset. The loop locked, and the phase error per reference cycle was 4.6 ps at 84 ns, 5.0 ps at 128 ns and 5.4 ps at 180 ns, still rising by about 0.035 ps a cycle at the end of the 200 ns run. The bench's fit of one exponential to that tail ran to its 20 us bound and projects 121 ps, which is the straight-line drift carried out and not a settled figure. The same study with a 600 ns closed run (JUNRAIL_RUN_NS=600, signoff sim on commit f1f8831) gave 5.6 ps at 200 ns, 8.0 ps at 320 ns, 10.7 ps at 400 ns and 12.6 ps at 596 ns, still rising by about 0.03 ps a cycle, and its fit projects 61 ps with a 3 us time constant. What drifts was not found, so the settled static phase error under this seed is not known. It stays under the 25 ps of the row over the 600 ns that were run.

3.13 Pump-current deck at ff with the split units
   With the pump and bias units of 3.9 each a device of its own, the model bench's pump-current deck found no operating point at ff for code 10 DN with the output at 0.405 V, with a singular matrix at the DN cascode gate (model bench at ff with cwire = 0.3 fF on commit 36afd07, and the same deck at 1x in a scratch run). The other 209 points converged, and the deck took 107 s where it had taken 17 s. The deck now joins the units as every nominal loop deck does, which converges at every point in 19 s and moves the currents by at most 0.15 %, within the solver's relative tolerance (scratch runs of the deck at ff, joined and apart).

4. Dividers
-----------

4.1 Counters that could lock up
   Every counter built only from inverting flops with plain NAND or NOR feedback had a second cycle or a stuck state. One inverted literal and an exhaustive search of the feedback gave a single cycle for every div_sel.

4.2 Moduli 8 and 9 with four flops
   No four-flop design with two-input feedback gates reached 8 and 9, and five flops were over the device budget. Three-input first-stage gates with the select folded in reach all four moduli.

4.3 No operating point at ff
   At ff (-40 C) the operating point failed on the floating dynamic nodes of the TSPC counter. Benches start the counter from .ic values on its flop outputs, or with uic.

5. Oscillator
-------------

5.1 Device budget of split legs
   A fixed and a tuned stack in every leg of every stage needed about 258 devices before the decoder and dummies, which the whole-loop run time could not carry. pbias_gen sums the fixed and tuned currents once and mirrors them into nleg, and each leg is one stack on nleg.

5.2 Switches limiting the top band
   With lvt switches, the switches and not the stacks limited the current at band 7, which then spanned only 1.28 times. The switches are slvt.

5.3 Duty cycle falling with band
   Charge on the enabled legs' internal nodes speeds the falling edge, so the duty cycle fell to 48.5 % at band 7 at tt. The in=out replica cannot see this because its stacks sit in triode. A pull-up of 48 fins and a 6-fin NMOS switch partly offset it, and about 49.1 % at tt and 48.5 % at ff remain at the top bands. This stays open.

5.4 Tuned share too small, then too large
   A tuned share of one slvt fin against six fixed fins reached only 13.6 % down at ss band 7. A larger undegenerated share gave Kv/f of 1.9 /V. A degenerated tuned stack (8 fins, 10 kohm) against 9 fixed fins gives 1.4 to 1.6 /V and the reach at every corner.

5.5 Mirror too narrow at ss
   With 47 uA through a 10-fin PMOS mirror, the reach up at ss band 7 fell to 12.5 %. The mirror is 24 fins.

5.6 Convergence at ff
   With a 5 ps maximum step some ff sweeps aborted with "timestep too small" at node nfix. The tuning bench uses a 2 ps step. The whole loop at ff has not been run.

6. Output buffer and clock switch
---------------------------------

6.1 Buffer duty at ss
   The buffer moved the duty cycle by -1.45 % at ss and 4.5 GHz, because its last stage had a fanout near 15 and odd and even stage delays no longer cancelled the P and N shift. An even taper brings it to -0.09 %.

6.2 Dynamic flops lose state
   lvt leakage at ss and 125 C is 2.2 to 6.2 nA a fin, which drains a 0.5 fF node in about 100 ps. The switch uses static flops, and the 8-cycle timeout became a charge-sharing counter to fit the device budget. It clears after 5.75 to 7.8 cycles over the corners, which stays open.

6.3 Short PLL pulses through the output gate
   PLL pulses came out 7 % short through the output gate. The PMOS stack is 11 fins, and the reference-side device next to the enable is 2 fins, which leaves about 1.5 % of alternation at the reference rate.

6.4 Timestep failures in the switch bench
   ngspice stopped with "timestep too small" when the latches flipped with a 5 ps maximum step. The switch deck uses a 2 ps step and runs its 21 cases one after another.

6.5 Short first pulse from a preset state
   With the PLL clock running from 0 ns, the first output pulse at ss was 99 ps, from the preset flop state rather than a handover. The bench starts the PLL clock 0.55 ns after the switch has settled.

6.6 Switch deck under the sign-off command
   The switch deck set its sources with alterparam values of {vdd}, which ngspice could not resolve after a reset in the sign-off run, so the deck stopped at the reset cases. The case parameters are now 0 or 1 and the sources multiply them by vdd. The sign-off run also needs the clock switch's schematic key, because the deck sets .ic values on its inner nodes.

6.7 PLL pulses too short through the switch at ss
   At ss (0.665 V, 125 C) the switch bench gives steady PLL pulses of 112 ps high and 138 ps low at 4.0 GHz from a 125/125 ps input, and a first pulse of 97 ps after each handover, so the narrowest pulse is 38.77 % of the period against the 45 % row. tt (47.51 %) and ff (48.40 %) pass. The OAI22 output gate drives the 20 fF load itself through two series devices, and its rise is slower than its fall at ss.

   Attempt 1: a small OAI22 driving two inverters, whose skews cancel, gave 48.32 % at ss, 48.51 % at tt and 48.76 % at ff on one 4.0 GHz handover, and 48.28 % over the whole deck at ss. In the whole deck, though, ngspice stopped with "timestep too small" at tt and found no operating point at ff, so the change was taken back and the row stays in the pending list. The next attempt must keep the driver and find what the new nodes do to the solver.

6.8 Output gate replaced by a gate and a buffer pair
   The repair of 6.7 moved the OAI22 behind an inverter pair, so the gate drives only an internal node. With equal sizes the PLL duty through the switch fell to 42.9 % at ss (scratch run). Sizing the gate's PLL-side PMOS to 5 fins and the pair to 6/6 and 8/10 fins made the skews of the four stages from pll to out cancel in pairs, and the switch bench at ss now gives 47.68 % for its narrowest pulse (the 4.5 GHz handovers), steady PLL pulses of 122.6 ps high and 127.4 ps low, and a whole first pulse of 121.9 ps after a handover.

6.9 Switch deck stopped above a 2 ps step
   With the buffered output, a 5 or 10 ps largest step stopped the switch deck with "timestep too small" where a synchroniser flipped, with every node named at once. gear integration, tighter tolerances, KLU, a larger gmin and shunt resistors all stopped at the same point, and a 2 ps step runs. The deck keeps 2 ps, which costs 8 to 10 minutes of one core a corner.

6.10 Smooth PLL source aborted at ss
   A continuous-phase behavioural source for the case in which the PLL clock changes frequency while deselected stopped two ss runs at a reference edge. The case now chains three pulse trains (3.0, 4.5 and 3.0 GHz), which passes.

6.11 PLL duty moved by the reference
   The 2-fin ref_bar device in the gate's pull-down still moves the PLL fall with the reference level. At 4.5 GHz at tt the PLL pulses are 114/108 ps while the reference is high and 112/110 ps while it is low (scratch run). A wider device and a retune would remove it, and neither is done.

6.12 Power-up case without an operating point at ff
   With the buffer pair of 6.8, the power-up case with pll held high and rst_n low found no operating point at ff and -40 C, where the starting values put the flops in the PLL-selected state while the reset pulls them the other way (switch bench at ff, scratch run of the bench). 10 Gohm shunts on every node, as the loop decks use, let it converge, and the switch deck now sets them.

6.13 Switch deck over its CPU budget
   The switch deck and its fault must fit 20 core-minutes over the three corners, so the deck may take 3.3 minutes a corner, and with 21 cases of 10.5 to 46 ns at a 2 ps step it took 3.7 to 4.3 minutes (signoff sim at tt, ss and ff on commit 5763622). The 4.5 GHz handovers now start from the reference-selected state that a whole handover reaches and run 3.3 ns, the 4.0 and 3.0 GHz sweeps keep one phase each, the power-up cases end after their first whole reference pulse, the stopped-clock case ends after the first whole reference pulse at ss, and every run saves only the vectors that the post script reads. The deck takes 1.15 to 1.23 minutes a corner (signoff sim on commit 129f446), and the planted fault still gives 32.32 % at ss.

   ngspice's rusage was not used for the figure, because in this build it reports elapsed time. A run held with SIGSTOP for 3 s reported 8.52 s of analysis time against 5.52 s of user and system time in the process's own counters (scratch run).

6.14 Short handovers missed the first pulse from rest
   In the first short form the stopped-clock case ran its PLL clock at 4.0 GHz, and then at 4.5 GHz, with the reference low. No case then started a PLL clock from rest while the reference was high, and the narrowest pulse rose to 48.74 % at tt and 48.61 % at ff against 48.58 and 48.52 % before (scratch runs of the bench). That first low pulse is up to 0.15 % of a period shorter than the steady ones. The stopped-clock case now starts its 4.5 GHz clock while the reference is high, which gives 48.62 % at tt and 48.59 % at ff. The rest of the difference comes from old cases in which sel fell during or just before that first low pulse.

   The comparison of the starting state first included the timer's count and charge, which differed by 24 and 32 mV at ss, the rest of the last share while sel is high, against 0.2 mV at every flop. They are not part of the state and were taken out.

6.15 Stopped-clock timer at ss and -40 C
   The timer's count was charged through an rvt NMOS with its gate on ref, which stops a threshold below vdd. At ss and -40 C that left count near 0.32 V, at the timeout inverter's trip point, and the stopped PLL side was cleared only after 10.7 reference cycles, so the switch bench at that crossing found no clear within its 41.6 ns run (signoff sim of the switch bench at ss with temp=-40 on commit 6561443). An rvt PMOS on ref_bar beside the NMOS makes a transmission gate, which shares the full charge, and the clear now comes 5.05 to 5.38 cycles after the first reference rise at tt, ss, ff, ss at -40 C and ff at 125 C (scratch runs of the whole deck). The switch bench repeats the stopped-clock case at -40 and 125 C at every corner, and the own row switch_timeout holds its longest delay to 8 cycles.

7. Oscillator for low noise
---------------------------

The notes below were met while the oscillator was rebuilt with split legs at about 2 mA, the nfix filter and the two-mode replica amplifier were added, and the model bench was written. Their figures come from scratch block runs unless a note names a bench.

7.1 Frequency far too high after scaling
   Scaling every ring width 32 times raised band 0 from 2.0 to 3.6 GHz, because the out_buffer input, the dummies and the wire loads did not scale with it. The switches were made 1.6 times wider and then the whole cell 1.5 times wider, which restored the band plan at about 2 mA.

7.2 Tuned stacks without degeneration
   Undegenerated slvt tuned stacks gave Kv/f from 1.5 to 2.1 over the corners, and the 14 % downward reach at ss needed at least 1.37, which put ff above 1.6. A resistor under each tuned stack makes the tuned current follow 1/R as the fixed current does. lvt tuned stacks (Kv/f 2.2 to 3.4) and a uniform strong degeneration (upward reach at ff band 7 of 13.6 %) were tried and dropped, and the band legs now carry less degeneration than the base leg.

7.3 Duty cycle falling with band
   With the enables above the stacks, the enabled legs shared charge with pd on every falling edge, and the duty cycle fell from 51.2 % in band 0 to 49.3 % in band 7 at tt. The enables now sit below the stacks, so every leg hangs on pd in every band, and the duty cycle stays within 50.0 to 50.4 % in every band and corner (vco bench).

7.4 Top band short at ss
   Once Kv was trimmed, the top band reached only 4.61 GHz at ss. Band leg 7 was widened by half, which gives 4.86 GHz.

7.5 First replica amplifiers
   A PMOS-input amplifier of single devices had a loop gain of 9 and left the replica 36 mV off vmid. One wide load mirror for both modes then gave a 6.6 mV pbias step between the modes at ss. The amplifier is now a stacked NMOS pair with a small slow-mode mirror and a wide mirror switched in by force, with its tail copied from pbias through rvt devices, which holds the slow-mode unity-gain frequency within 0.34 to 0.89 MHz over the corners.

7.6 Loop gain read as the wrong sign
   The pbias bench first read a loop-gain phase of -180 degrees at DC as inverted feedback. It comes from the ring's gate leakage into pbias and the pbias-driven tail, which put an open-loop pole in the right half plane near 300 Hz. The closed loop is stable, and the bench unwraps the phase from the low end so that a loop of the wrong sign would give a negative margin.

7.7 Abort at nfix when legs switch
   Switching four legs on with 20 ps edges stopped the transient with "timestep too small" at nfix. The decks drive band inputs with 100 ps edges.

7.8 Operating point at ff
   At ff one tuning point (band 1, vmid + 10 mV) found no operating point with 100 Gohm shunts. The tuning and pbias decks use 10 Gohm, which adds at most 0.1 mV across the nfix filter.

7.9 Frequency window at ss
   At 1.5 GHz a 1 ns window held fewer than two clock periods. The vco bench pools the edges of all five ring phases, and the model bench measures over 1.5 ns after 0.5 ns.

7.10 Gate current of the running ring, misread
   Every bias check was first made at the operating point, where the ring is static. The first model bench then took the mean current into each held bias net over the 1.5 ns of a held-bias run, and read about 234 nA into pbias and 34 nA into nfix at tt, band 6, against 4 nA and 0.1 nA static. After the first whole-loop run at tt settled 63 ps off (loop bench, build/signoff/sim_loop_tt), that current was taken for the cause and the bias was redesigned against it (7.14). Later runs of the same mean gave values of either sign from -300 to +340 nA between bands and corners (model bench runs m_tt and m_ss). In 1.5 ns of a ring still settling, about a femtocoulomb moving through the bias nets' gate capacitance reads as hundreds of nanoamperes, so the mean could not resolve gate current at all. The bench now prints the static current into each held net, from the start of the run. The cause of the 63 ps offset is not established by that run.

7.11 Kick charge of one sign
   The first impulse sensitivity runs kicked ph0 with positive charge only, about 3 uA on average. At ff this shifted the ring's frequency during the run, and the period taken from the first free edges then piled up a phase error from kick to kick, so the impulse sensitivity at ff had a large false mean (model bench at ff). Kicks now alternate in sign, and the period is fitted by least squares over all settled edges.

7.12 Noise summary counted twice
   The .noise summary holds the total output density beside each device's share, and the first reader took the total for one more device, which doubled the pump noise. The reader skips it.

7.13 Whole-loop run time
   The new ring has twice the devices of the first, and the whole loop runs at about 11 s of CPU a simulated nanosecond at tt against 5.9 before. The loop form of the model bench measures only N = 16 and uses 8 ns open-loop pre-runs to keep within its minutes.

7.14 Bias noise above the ring's
   The first model bench runs put pbias_gen's noise above the ring's own: at ss the jitter shares were pbias 2.63 ps, ring 1.62 ps and vmid 1.51 ps of 3.65 ps (model bench at ss, before the changes below). The replica amplifier ran on about 0.4 uA in slow mode, and vmid came from a 200 kohm divider with a 1 pF capacitor whose pole lay near the loop bandwidth. The amplifier is now about 12 times wider at the same current density (input pair, mirrors, tail), with 200 pF on pbias in place of 12 pF, so its unity-gain frequency stays near 0.5 MHz while its noise falls. vmid comes from a 10 kohm divider with 50 pF, pole near 640 kHz. The nfix filter became 100 kohm with 100 pF (pole near 16 kHz) in place of 3 Mohm with 10 pF, so that gate current moves nfix by well under a millivolt. In the model bench runs after the changes, the pbias, vmid and nfix shares at ss are 0.69, 0.21 and 0.28 ps and the jitter is 2.10 ps with the first filter; the pbias bench gives phase margins of 87 to 89 degrees at the three corners.

7.15 pbias held at vdd
   With the tail of the replica amplifier copied from pbias, pbias at vdd turns every tail source off, and nothing then pulls pbias down. A transient with vdd ramped from 0 to 0.7 V in 20 ns at tt, force low, showed it: Cp held pbias at vdd, and pbias was still at 0.699 V after 600 ns, with the replica far below vmid (scratch run). One nfix unit stack now always feeds the tail, and 32 more in fast mode. In the same transient with force high, pbias leaves vdd at about 0.25 V/us and reaches 0.59 V by 600 ns, so band search must wait for it (controller description).

7.16 Slow-mode operating point at ff
   With the wider amplifier, the slow-mode operating point at ff and -40 C was not found from the default start in some bands (pbias bench, bands 3 and 5), while fast mode converged. Starting values (.nodeset) for pbias and the amplifier's internal nodes near the settled slow mode let every band converge at ff, but in the first clean-clone run they made band 6 at tt fail, and without them that band's operating point took longer than the bench's 10 minutes. With the ring's five phases started at VDD/2 as well, where the static ring rests, every band tried at tt and ff (bands 3, 5 and 6) converged within a minute in scratch runs. The pbias bench now uses both sets of starting values, and falls back to none if they fail. Starting values do not move a solution that is found.

7.17 Whole-loop start biased by the ring's first cycles
   The second whole-loop run at tt (loop bench, run l_tt, first form) did not settle within 200 ns: the phase error stayed 13 to 18 ps off the model's for most of the run, the fit projected 2.6 ps still to settle, and model_agreement read 31 %. A run of the same deck without the phase step showed the cause. Started from a static pattern, the ring's first cycles put about 5 mV on nbias, which drained into C1 over some 10 ns. The pre-runs measured their frequency while nbias was still raised, so the closed run started about 5 MHz slow, and the proportional path then held the phase error near 28 ps while C1 slowly took up the difference. The pump's off-state leakage (35 pA) and the replica's view of the nbias ripple (an RC on the replica's nbias input changed nothing) were ruled out by scratch runs. Starting the ring's phases from a rising edge of ph0 in a short open-loop run removes the kick (nbias within 0.5 mV of C1 from the first cycle), and every pre-run and the closed run now start from that snapshot.

7.18 Lock decided by the projected remainder
   The lock decision first also required the fitted tail to project at most 2.5 ps still to settle. The replica's slow pole leaves a tail of several picoseconds with a time constant of some 300 ns after any step, which the model shows as well, so a loop that holds one feedback edge in every reference cycle and moves by well under a picosecond a cycle would never read as locked within a 200 ns run. Lock is decided by the last two windows of eight cycles, as before the model bench (exact counts, a spread of at most 5 ps and a drift of at most 2.5 ps between the windows), and the fit must leave at most 2.5 ps rms. The settled error is the fit's final value, and the remainder it projects is printed beside it.

8. Controller and start-up
--------------------------

The notes below were met while the controller RTL, its logic bench around the real-number loop and the model bench's cold start were written. Logic bench figures come from its cases as named in the bench's output.

8.1 Lost reference at a coinciding edge
   The reference activity was first a flop toggled on the rising reference edge. In lock that edge coincides with the feedback edge that samples it, and with 2 ps of jitter the samples resolved early and late in turn. Because the toggle returns to a level every second cycle, such samples read the same level for three cycles and set lor in lock (logic bench, case offsets, lock missed at -2, 0 and +2 ps). The activity now advances on the falling reference edge, half a period from the feedback edges in lock, as the Gray count is sampled.

8.2 Lost reference from a slow feedback clock
   With a target that no band reaches, fb_clk ran near half the reference, so a toggle had moved twice between samples and read as quiet. lor was set, the loop was parked and released every few hundred nanoseconds, and the lock timeout never ran out, so cal_fail never came (logic bench, case unreachable_n18). The activity is now a 3-bit Gray count of reference cycles, which aliases only below an eighth of the reference.

8.3 Start-up held by C1 through the forced vmid
   After a 50 ns supply ramp with force high, the 32-fin fast-mode start stacks in pbias_gen gave only about 50 uA into Cp, and pbias took 760 ns at tt to settle (scratch start-up run without the ring, junrail/startup.py). The stacks are now 320 fins behind an rvt switch, off in slow mode, and pbias reaches its level about 150 ns after the ramp at tt in the same scratch run. The slowest term was then vmid. C1 charged through R1 from the stiffened vmid, which held vmid up to 14 mV low for about a microsecond (1.22 us at ss to come within 2 mV). A switch across R1, closed by force, now precharges C1 from vmid, and the vmid stiffener is 500 ohm a side in place of 1 kohm. The ring's frequency, taken from the bias through its held-bias sensitivities, is then within 0.5 % of its final value 194, 271 and 118 ns after the ramp at tt, ss and ff (scratch runs of the model bench's start-up deck with estimated sensitivities), inside the start wait of 128 cycles (512 ns). A run of the whole oscillator at tt showed band steps settling within 18 ns (band 0 to 7) and 10 ns (7 to 3), under the 8 cycles of search. That run costs about 4 CPU seconds a simulated nanosecond, so band steps at ss and ff were not run.

8.4 Operating point at ff with the wide start stacks
   With the 320-fin start stacks of 8.3, the slow-mode operating point of the running ring at ff was not found in band 7 at vmid or 10 mV either side, and in band 6 only at the second try (model bench, make tables run). The same deck with 32-fin stacks converged. Starting values of 0 V for the stacks' inner nodes, where they rest while force is low, let band 7 converge at once (scratch runs), and they are now part of the replica's starting values in every deck. The model bench also moves all levels of a failed settled run by 0.5 mV and tries again, twice at most, and uses the levels it got.

9. Corners, mismatch and wire loads
-----------------------------------

The notes below were met while the loop was taken to ss and ff, the duty cycle and the pump were run under mismatch, and the switch was repaired at ss. Figures come from scratch runs unless a note names a bench.

9.1 Whole loop stopped at ff
   The loop deck at ff found no operating point with 100 Gohm shunts (singular matrix at the precharge switch of loop_filter). With 10 Gohm, as the tuning decks use, the operating point was found, but the transient stopped with "timestep too small" at the first vco_clk edge. ngspice named ref_in, which was not the cause: a run of tspc_div2 and prog_counter alone at ff failed the same way, because the operating point left the divider's floating nodes part-way. Starting values for the divider's precharge state let the run go on, and it then stopped at 1.5 ns at a ring dummy node that switches in a few picoseconds. gear integration, a damped trapezoidal rule and a higher iteration limit did not help, while a largest step of 2 or 3 ps did, and with a 2 ps step the divider alone runs at ff without starting values. The loop deck now uses 10 Gohm shunts at every corner, starts the divider in its precharge state and runs ff with a 2 ps largest step.

9.2 Run time projected from the operating point
   The loop bench projected its run time from the CPU of a 2 ns probe, which is mostly the operating point. At tt it projected 54 minutes for a run that took 18, and at ss it projected 66 minutes and stopped. The bench now takes the rate from the difference of the probe and the 4 ns snapshot run, and adds one operating point a run. At ss this projects 35 minutes (8.6 s/ns), so ss runs the whole loop.

9.3 Settling run started with both detector halves fired
   The first settling run of the two-run form lost 100 mV of nbias in the first reference cycle. The detector's operating point had both halves part-way fired, the first reference edge cleared UP, and DN stayed on until the next reference edge. The loop decks now start the detector idle, both halves armed and not fired.

9.4 Replica tail fitted as one exponential
   At ff the settling run's phase error falls to -7 ps near 90 ns, crosses zero near 400 ns and settles near +1.9 ps by 600 ns, a tail set by the replica pole (139 ns at ff). Fitted with one exponential from 60 ns, the fit ran to its longest time constant and gave a final value of 819 ps over 200 ns and 200 ps over 600 ns, while every check of lock passed. The settling run now lasts 600 ns and is judged by its last two windows, and its mean error over the last window starts the transistor run.

9.5 Duty cycle spread by single-instance ring and replica devices
   The first duty bench run at tt gave a clk duty of 45.7 to 56.6 % over the 20 seeds at 3.0, 4.0 and 4.5 GHz, and the ring's own ph0 duty 46.4 to 56.1 % (duty bench, scratch run of the bench at tt). Runs with mismatch in one block at a time at 4.0 GHz, over 8 seeds, put 1.73 % sigma on the ring, 1.32 % on the replica and 0.29 % on the buffer, against the plan's 0.3, 0.2 and 0.25 %. The ring's PMOS and NMOS switches (615 and 460 fins), its legs and its pull-up stacks are single instances or four-stack groups, so each seed offsets them by a whole 15 mV. In the replica, the pull-up stacks move pbias by 6.1 mV sigma and the amplifier by 3.2 mV (8.7 mV together, scratch operating-point runs), and 1 mV of pbias moves the clk duty by about 0.16 %. Reaching the budget from unit instances would need about twenty times the averaging in the replica alone, some 500 more devices over ring and replica. The rows stay open (duty_low, duty_high), and a duty-cycle corrector at the buffer is being studied.

9.6 Buffer taper mismatch
   The buffer's 0.29 % sigma comes mostly (0.23 %) from its single-instance third and final stages (6 seeds at tt, 4.0 GHz). Splitting them into 6 + 6 and 4 + 4 units of the same total fins is nominally identical, but the held-bias deck's operating point then diverged, so the split was reverted (see 9.7).

9.7 Held-bias operating point diverged
   The duty bench's ring-and-buffer deck, with nbias, nfix and pbias held and the ring's phases set by .ic, went from gmin stepping to about 1e15 V on the buffer nodes and then stopped with "timestep too small" at the ring's first pull-up node. It happened at tt with the split buffer and at ss in band 6 with the committed one.

9.8 Slow operating point of the replica
   pbias_gen's operating point from the default start took about 4 s, because gmin stepping failed at the start stacks. Started from every node voltage of the nominal operating point, the same pbias is found in about 0.05 s, so the duty bench solves each seed's bias that way.

9.9 Duty step noise
   With a 3 ps largest step, the clk duty wandered by 0.08 % from period to period, and by up to 0.2 % with 5 ps. A 2 ps step agrees with 1 ps within 0.01 %, and the duty bench uses it.

9.10 Supply sensitivity of the ring
   With nbias held and 10 mV of 50 MHz ripple on every supply, the ring's frequency swings by 105 MHz peak at tt (10.5 MHz/mV), which gives 168 ps of peak-to-peak time error against the stretch row's 20 ps (ripple bench, scratch run of the bench at tt, 152 ps at ss). The frequency falls as the supply rises, by 2.6 % for a 1.4 % supply step, nearly twice what the swing alone would give. pbias follows its supply within 0.01 mV and nfix and vmid move by under 0.1 mV, so the bias is not the path, and the sensitivity is the ring's own. A regulated ring supply or a pull-down current that rises with the supply would be needed, and neither is built.

9.11 Ripple deck stopped at ff
   At ff the ripple deck first stopped with "timestep too small" at the band inputs, which were driven through 1 kohm. Driven from ideal sources, it then stopped at 14 ns at vmid with a 5 ps step. The ripple deck uses 2.5 ps at ff.

9.12 Duty-cycle corrector, a study
   A corrector at the buffer was studied in scratch decks, outside the project. ph0 is coupled through 10 fF into the first stage, whose input is biased through 300 kohm from a control node. The averages of clk and of its complement (300 kohm and 10 fF each) are compared by a pair of 32 single-fin units a side and a degenerated stage of 8 units a side, which drive the control node through 500 kohm and 0.6 pF. Fed from an ideal 56 % trapezoid with the ring's edges at tt and 4.0 GHz, it held clk at 50.37 % and settled within 0.1 % in about 170 ns, and two seeds moved it by 0.06 % and 0.004 %. From the unit counts, its own offset would leave about 0.28 % of duty sigma. The first build, with a stage gain near 10 and 1 pF, moved too slowly (still 1.5 % off after 100 ns), and sensing clk against the third stage left 50.91 %, because the final stage skews the average of its slow input. The study did not run the duty bench, the other frequencies and corners, 20 seeds, a band change or the corrector's noise, and the corrector adds 62 devices to the buffer, so it is not adopted yet. The duty bench's short held runs could not see it either, since it settles in about 200 ns.

9.13 Feedback edge before the first reference edge
   With the divider started in its precharge state, the counter gave a feedback edge 60 ps into every run, a whole reference period before the edge the step was set against. In the closed runs that edge fired DN, which stayed on until the first reference edge, so nbias fell by 50 mV at ss before the loop saw its step. The ss loop slipped a cycle and settled 400 ps off, and the ff transistor run of the two-run form lost lock (loop bench, scratch runs of the bench at ss and ff). Without the divider's starting values the operating point with the ring held at its snapshot was not found at ss in any of twelve tries (loop bench, scratch run of the bench at ss), so they stay. Where a pre-run shows a feedback edge ahead of the one the step is set against, the closed run now gets one early reference pulse 20 ps after it, which clears the detector, and the analysis starts at the first periodic reference edge.


9.14 Duty decks without starting values
   The held ring-and-buffer decks of the duty bench stopped at ss (band 6) and at ff (seed 108, N = 16, a pull-up node of the ring at -18 kV) with "timestep too small". Every held deck now starts the buffer and the ring's dummy loads from the logic levels that the held phases give, and every seed run from the nominal solution of the ring and buffer at its N, read from the nominal run's log. The tt figures moved only in their last printed digit (duty bench, scratch runs of the bench at tt, ss and ff).

9.15 Seed windows too short at ss
   Seed 110 runs 32 % slow at ss, so a window of 2.3 nominal periods held fewer than two rising clk edges. Such a run is repeated with windows of 2.3 of its own periods, and the bench says so.

9.16 Transistor run of the two-run form at ff
   The ten reference cycles on transistors at ff started with a phase error of 335 ps in place of the settled 2.8 ps, and slipped a cycle (loop bench, scratch run of the bench at ff). nbias fell by 140 mV before the first reference edge, because fb starts high at ff and the detector's DN half, held armed by its starting value, fired at once. The detector now starts with neither half fired and its armed nodes left to the operating point.

9.17 Operating point of the whole loop by corner
   Each fix of 9.1, 9.13 and 9.16 moved the operating point of the whole netlist somewhere else. The divider's starting values are needed at ss with the ring held at its snapshot, and with them the operating point at tt with the ring's static pattern is not found (first clean-clone run of this form, loop bench at tt, and scratch operating points at tt, ss and ff). The loop decks now try starting-value sets in turn (divider and detector, detector alone, divider alone, none), and the closed run and the transistor run of the two-run form use the set with which the last pre-run converged, so that their first feedback edge is the pre-run's. In the clean-clone run of commit 6a320ae the closed run at tt then found no operating point with the set of its pre-runs, because the pre-runs run parked and the closed run does not. The bench now tries each set and snapshot point with two 20 ps runs, parked and closed, and keeps the first pair that converges for the pre-runs and the closed run alike.

9.18 Reference placed against a transient feedback edge at tt
   In the loop bench of commit f6e8f4e at tt the divider's starting state gave feedback edges at 33.5 ps and 1.09 ns before its count settled. The bench cleared the detector after the first and placed the reference 100 ps ahead of the second, but the regular train came about 400 ps later, so the loop started far off, slipped and had not settled by 200 ns (phase error spread 52.8 ps over the last window, loop bench run at tt). ss and ff locked in the same run. The fix proposed then, a reference placed against the first regular feedback edge with the detector cleared after every earlier one, was made and did not lock either. The cause was in the detector (10.1).


9.19 Switch deck refused at doubled wire load
   signoff sim with cwire = 0.3 fF refused the switch bench, because the deck itself never used {cwire} and only its cell did (run on commit f6a534b). The deck now puts a wire load on the switch's ref, pll, sel and rst_n nets, and it ran at 2x on commit 087ab22.

9.20 No operating point at ss and -40 C in the vco and pbias benches
   At the crossing ss and -40 C the vco bench found no operating point for the level above vmid in band 2, and the pbias bench none for band 1, both with "timestep too small" in the transient operating point (signoff sim on commit f6a534b). Neither bench tries a nudged level as the model bench does, and neither was changed, so their rows at that crossing are not measured (crossings on the pending list).

9.21 Operating points at ss and -40 C with joined units
   The failing operating points of 9.20 were in decks that evaluated the pump's and bias's split units one by one (3.9). With the units joined in every nominal block deck, as the loop decks already did, the vco bench found every level of every band and the pbias bench every band at ss and -40 C, with no nudged level (signoff sim on commit b8db539).

9.22 Sign-off over its CPU budget
   The split units of 3.9 were evaluated one by one in every block deck that holds bias, so the model bench took 10.2 to 13.4 minutes a corner and the sign-off run with its faults 203.7 core-minutes against 200 (clean-clone CI run of commit 36e34d8). Every nominal block deck of the model, loop, vco, pbias and ripple benches now joins the parallel units of each subcircuit (445 devices to evaluate in a tuning deck instead of 545), and the model bench's tuning runs take 3 ps steps instead of 2, which moved the band frequencies at vmid by at most 0.1 % and every bandwidth and peaking figure by under 1 % (model bench at tt, commits before and after). The model bench then took 10.5 minutes at tt against 13.2 on the same machine. In the clean-clone CI run of commit 72a8526 the benches and faults took 161.1 core-minutes.

9.23 Settled phase error carried along a pole the loop does not have
   With the new detector the loop at ss locked and its phase error settled to 4.7 ps by 80 ns, and then rose by 0.014 ps a reference cycle to 5.24 ps at 196 ns. The tail fit's time constant ran to its bound of 20 us, so the fit carried that slope out as a straight line to 69.0 ps (loop bench at ss). The loop's slowest closed-loop mode, from the model at that corner, has a time constant of 405 ns, the pole near the filter zero and the replica pole, and no slower tail can come from it. The fit's time constant is now bounded at 1.5 times that mode, which gives 6.95 ps with the same residual of 0.097 ps, and the bench prints the mode (loop_slowest_tau_ns).

9.24 Held-bias operating point at ff with joined units
   With the units joined (9.22) the held-bias deck at the lock point of N = 18 at ff stopped with "timestep too small" at its first time point, after an operating point with a supply current of 9e7 A (model bench at ff). The same circuit with its units apart converges, so the held-bias runs fall back to it, and the bench says when it does.

9.25 Stopped-ring operating point at tt and 0.665 V
   At the crossing of tt and 0.665 V the model bench stopped on the corrector's stopped-ring deck: gmin and source stepping failed from the parked levels at 10 Gohm shunts (model bench at the crossings, commits 7515c1a and 9a4a6a7). The deck now takes the loop decks' 1 Gohm shunts, and it finds the parked state there (dcc at 3.6 mV, clk within 2 uV of vss), the state that the duty bench reaches after 200 ns with pbias at vdd. At tt, ss and ff at doubled wire load and at the other three crossings the parked levels moved by under 20 uV between the two shunts, and the DC loop gain stayed below 1e-16 (the same decks run again with the other shunt).

9.26 Static phase error at ss with doubled wire loads
   With every wire load doubled the loop at ss settles near 9.5 to 9.8 ps instead of 4.7 to 5.2 ps, and model_agreement reads 20.24 % against its 20 % (loop bench at 2x wire load on commit 9a4a6a7). The model undershoots to -9.0 ps through the replica's slow pole at both wire loads and the transistors do not, so the larger static error takes the difference over the limit. Loop runs at ss with the wire loads of one group of blocks kept single and the rest doubled (study runs in scratch copies of commit c96e87d, loop bench at ss) placed the cause: with the detector, the reference buffers and the pump and their nets at 1x the loop settles to 2.37 ps and agrees within 13.3 %; with only the detector and reference buffers at 1x, 8.50 ps and 16.1 %; with only the pump and the up and dn nets at 1x, 10.75 ps and 19.8 %; with bias, filter and pbias_gen at 1x, 10.84 ps and 20.24 %; with the ring, divider and corrector at 1x, 8.33 ps and 18.5 %. Keeping the detector's wire loads single takes most of the rise away, keeping the pump's takes little, and keeping both takes all of it, so the two act together on the charge that each reference cycle leaves on the filter. The pump's net charge per cycle at the detector's own edges, measured at both wire loads, gave the cause and the mend (9.27).

9.27 Model without the pump's switching charge
   The model's phase-step response took the pump's charge at zero phase error from its DC currents only, UP less DN over the on-time, +0.021 to +0.035 fC a cycle, which held the model's loop near -1 ps. A transient of the detector and pump, with aligned edges from two reference buffers and out held at the lock nbias, gives -0.167, -0.165 and -0.078 fC a cycle at tt, ss and ff, and -0.246, -0.239 and -0.139 fC with the wire loads doubled (loop bench on commit 013dc6e). The switch edges inject charge and the switch nodes share it, which no DC deck sees, and there is more of it with every wire load of that deck doubled; which nets add it was not separated there, and the study runs of 9.26 place the rise in the detector and pump together. Taken out of nbias each cycle, that charge holds the loop where UP pulses return it: 6.1, 7.5 and 2.2 ps at 1x and 9.0, 10.8 and 3.9 ps at 2x. The model's undershoot to -8.6 and -9.0 ps at tt and ss, which the transistors never showed, was that missing charge (9.26). A constant current fitted into the model had already brought the difference to about 5 % at tt and ss with 75 to 100 nA, 0.3 to 0.4 fC a cycle (scratch fit to the loop runs of 9.26). The loop bench now measures the charge at the lock point in a deck of four reference cycles (about 20 s of CPU), and the model adds what the DC currents do not give once a cycle, in the reset (junrail/model.py, step_events). model_agreement is now 5.05, 4.89 and 0.86 % at 1x and 5.27, 6.22 and 1.36 % at 2x (loop bench, signoff sim on commit 013dc6e), against 13.3, 14.9 and 4.3 % and 14.2, 20.24 and 6.9 % before. No transistor figure moved.

   In the settling run at ff the transistors settle where the charge puts them (2.09 and 3.87 ps against 2.17 and 3.88 ps), and so does the whole loop at ss with doubled wire loads (10.84 against 10.82 ps). The whole loop at tt, and at ss with single wire loads, settles lower by 2.3 to 4.6 ps: 3.81 and 4.36 ps against 6.09 and 8.97 ps at tt, and 4.95 against 7.46 ps at ss. Why is not yet known. A closed run of the tt deck at 2x carried on to 400 ns (scratch) was still rising, from 4.34 ps at 123 ns to 4.99 ps at 383 ns. Over that run pbias fell by 35 uV and nfix rose by 13 uV, and C1 fell by 0.49 mV from 60 ns on, so the bias chain and C1 were still moving at its end. Which part of that the model's replica pole carries is not yet separated. Every one of these figures lies well inside the 25 ps limit.

9.28 Settled phase error moved by the deck's numerics
   Power by block needs a supply source for every block of pll.sp, so the loop bench's closed run now includes pll.sp with a 0 V source between vdd and each block. The node voltages are unchanged, but the 13 added branches and their 1 Gohm shunts change ngspice's step sequence from 1.165 ns on. At tt the feedback edges then moved by up to 0.7 ps while the loop settled and by 0.03 to 0.06 ps in the tail, and the figures read 3.588 ps of static phase error (fit time constant 62.65 ns) against 3.812 ps (at its bound of 429 ns), 5.082 % of model agreement against 5.052 % and a spur 54.65 dB below the carrier against 55.75 dB (loop bench at tt with the split, and its closed-run deck rerun without the sources, both on the tree of this change). The total power moved from 2.6625 to 2.6623 mW. The fit over a nearly flat tail of 140 ns carries a 0.05 ps change in the tail into a 0.22 ps change of the settled figure, and the spur's interpolated edges carry about 0.5 ps of step noise, so at tt these figures hold only to about 0.2 ps and 1 dB as far as the numerics go. The split stays in the closed run, because it gives every block's power from the locked run itself and costs no CPU that could be seen (9.37 and 9.4 minutes for the closed run without and with it). A settled figure that does not hang on the fit is the mend, not a fixed deck.

10. Lock at tt and the duty-cycle corrector
-------------------------------------------

The notes below were met while the loop was brought back to lock at tt and the duty-cycle corrector was added. Figures come from scratch runs unless a note names a bench.

10.1 DN half of the detector fired for good
   With the reference placed against a regular feedback edge (10.2), the whole loop at tt still ran away from the first cycle, nbias falling from 0.390 V to 0.20 V in 20 ns (loop bench at tt, pre-run edges at 0.0335, 1.0706 and 5.0710 ns). The divider's starting state gives a feedback pulse 50 ps wide at 33 ps. The DN half fires on it, and fb has fallen again when the clearing reference edge arrives. The reset ramp cleared the UP half at about 0.25 V, the cleared half cut off the ramp's pull-up, and the DN half, whose arm stack was on again with fb low, stayed fired part-way at 0.28 V and then for good. The same happens during acquisition whenever the reference edge comes after the end of a feedback pulse, that is beyond about 500 ps of phase error (pfd alone at tt: DN on for the whole cycle with fb leading by 0.6 ns or more, and after a 50 ps runt). The reset now has a keeper, which holds it up from the ramp once it passes a threshold below that of the clear devices, and its pull-down also reads both outputs through one more inverter, so a half left part-way reads as fired. The keeper's load on the ramp lengthened the on-time to 39 to 49 ps, and two more ramp units (seven) bring it to 34.4, 33.8 and 38.9 ps at tt, ss and ff with ideal edges, against 29.1, 29.3 and 34.5 ps before. The whole loop at tt then locked, with a static phase error of -1.36 ps (closed run of the loop bench's deck at tt, rerun with the new detector). At the crossings the detector still fails on large errors: at ss and -40 C a DN half left fired after a runt clears only after about 3 ns, as before the change, and at ff and 125 C leakage through the keeper's ramp path ends a lone DN pulse after about 0.44 ns (pfd alone). Both are for the crossings' work.

10.2 Reference placed against an irregular feedback edge
   The closed run places the reference against a feedback edge of the last open-loop pre-run. The bench now extends that pre-run, one reference period at a time, until two consecutive feedback periods after an edge equal N/f within 1 ps, with at least 1 ns from the edge before it. The reference is placed against that edge, the closed run gets one clearing reference pulse after every earlier feedback edge, and the bench checks that the closed run gives the same early edges. At tt the pre-run's edges are 0.0335, 1.0706 and 5.0710 ns, the edge at 1.0706 ns is chosen and one pulse clears the detector after the edge at 33.5 ps (loop bench at tt).

10.3 Duty-cycle corrector too large for the whole loop
   The first corrector built for the buffer (AC-coupled first stage biased from dcc through a divider, a sense pair of 160 single-fin units a side against an exact supply ratio, a Miller integrator and an activity detector) grew to 474 and then 639 devices, because the pair's offset, 15 mV over the square root of half the unit count, sets its size. With the 474-device version a 2 ns tuning deck took 60 s of CPU against 24 s without it (scratch run at tt, band 5, nearly all of it device evaluation), and the whole loop, about 700 devices, would have roughly doubled, past the 30 minutes of one core that its closed run at tt may take. The corrector was therefore kept out of the previous release. The units of a block carry the same nodes, model and sizes, and without offsets k of them in parallel are exactly one device with m = k. The loop decks and the corrector's balance deck, which carry no offsets, now join them (junrail/mismatch.py, merged_units), and decks with offsets refuse the join. In a 20 ns run of out_buffer and the corrector at tt the joined deck gave the same 80 clk edges within 0.04 fs and took 3.3 s against 116 s (scratch run). The whole loop with the corrector then locked at tt with a closed run of 16.2 minutes of one core (loop bench at tt, signoff sim on commit 8b7461d), against 18.4 minutes without the corrector in run a627f59.

10.4 Corrector's state at the start of a loop run
   From its parked state the corrector takes about 150 ns to settle, and while it does it moves the feedback edge, which the divider takes from clk's rising edge. Every loop deck therefore starts the corrector at its balance: dcc, the average, the reference, the integrator's two nodes and the buffer's gate node are set by .ic from an operating point of the corrector and buffer in which clk stands for the running buffer as a line in the gate's level, and the gate node also follows ph0's starting level through the coupling ratio. A plain operating point ignores .ic, so that deck holds the activity node low with a source. The balance lacks the buffer's own skew at the corner, which is a few tens of millivolts on dcc and settles within the run.

10.5 Operating point of the whole loop at ff with the corrector
   With the corrector in pll.sp the operating point of the whole netlist at ff was found with none of the four starting-value sets (loop bench at ff, probe deck), with or without the corrector's starting values and with its units joined or not. The corrector and buffer alone converge at ff, and the whole netlist with dcc held by a source converges too (scratch operating points). With 1 Gohm shunts in place of 10 Gohm the first set converges at once, so the loop decks at ff use 1 Gohm. That adds about 0.4 nA into nbias, some 0.06 ps of phase error through the pump.

10.6 Duty drift projected as a straight line
   The duty bench first projected each seed's drift by carrying the slope of dcc over the released run's tail straight over 300 ns. That gave 1.83 % at tt with the first bench, and still 0.19 % at tt and 0.69 % at ff once the held solve was corrected for the ripple that the running loop puts on dcc (duty bench runs while it was reworked). A straight line ignores the corrector's own pull back to its balance, which the worst seed reaches well within 300 ns. The bench now measures the loop's restoring rate with a probe copy 1 mV higher in the nominal released run, and the seed's tail slope over that rate, times the duty slope, is the drift still to come: 0.042, 0.035 and 0.053 % at tt, ss and ff (duty bench on commit 02ea23e). The straight-line figure is still printed beside it, and a 100 ns released run of the worst case moved by about 0.01 %.

10.7 Stopped ring at ff
   The case with pbias held at vdd found no operating point at ff with the corrector in the deck. It now takes none: every node starts at 0 V, a 100 ns pre-run reaches the resting state (two clk edges, then none), and the 200 ns after it are measured. clk rests within 0.1 mV of vss at tt, ss and ff with dcc parked near 4 mV (duty bench on commit 02ea23e).

10.8 Settling run at ff with the pump's units split
   The settling run of the two-run form holds the reference path, detector, pump, bias and filter as transistors, so the split units of 3.9 doubled its device count, and it took 17.1 minutes of one core at ff where it had taken 6.4 (clean-clone CI run of commit e590b42). It now joins the units as the other nominal loop decks do.

10.9 Pre-runs at tt with the pump's units split
   In the same CI run every pre-run at tt stopped with "timestep too small" at 0.16 ns, at node ref_in, from each of the four snapshot points and at three nbias levels, so the loop bench failed at tt. The same deck ran with a 4 ps largest step, with gear integration, or with 1 Gohm shunts (scratch runs). The loop decks now use the 1 Gohm of ff at every corner, which needs no per-corner setting.

10.10 Pre-runs of two lengths
   To save one pre-run, the corrected pre-runs were started 12 ns long where the first is 8 ns. The ring's mean frequency from 2 ns to the end then differs between the two lengths, because the ring is still settling, and in the clean-clone CI run of commit d301b31 the pre-runs at tt measured 4.0022, 4.0024, 4.0016 and 4.0024 GHz for nbias steps of 0.07 to 0.17 mV, never came within the 0.03 % tolerance, and the secant ran off. Every pre-run again starts 8 ns long, and only the last is extended.

11. Controller layout
---------------------

11.1 One flow corner closes hold at both
   Left out of the flow settings, CORNERS = slow fast makes the stock flow repair only the slow corner. It was the first candidate for the layout fault, but the controller still closed hold at the fast corner with 3.6 ps to spare, because the 20 ps hold margin at slow covers the short synchroniser paths (flow run in a scratch copy of the tree of commit 2ee2181). A slip that the flow rows do not catch is no fault for them, so the fault writes fb_clk's period in ns instead, which flow_setup catches at -1.118 ns.

11.2 Flow CPU on a loaded machine
   In the clean-clone CI run of commit 743b38a the flow bench read 9.33 core-minutes and its fault 9.90, against 6.2 when the flow ran alone. With six busy processes beside it, global placement took 100 and 104 CPU seconds in its two runs where it takes 4 and 8 alone, because OpenMP threads spin while they wait for a core. With OMP_WAIT_POLICY=PASSIVE in the flow's environment the same loaded run read 6.68 core-minutes against 9.72 without it, with the same slack to the last digit (flow bench runs in scratch copies of commit 743b38a). The flow script sets it.

11.3 Layout plot drawn from the fault's layout
   The first layout plot took the newest 6_final.gds anywhere under build/, which after a sign-off run is the layout of the flow fault, routed against a 1.846 ps feedback clock. The plot script now looks only in the spec runs of a sign-off run or signoff sim (build/signoff/*/spec/flow/), and the committed plot is drawn from the clean-clone CI run of commit 743b38a.

11.4 Unconstrained endpoints printed but not judged
   The slack script printed OpenSTA's check_setup report into the log, and nothing read it, so a block with a clock left off its registers would still have given a positive worst slack. check_setup's result (1 only when every endpoint is clocked and constrained, 0 with 34 unconstrained endpoints once fb_clk was deleted in a scratch check) is now printed as a figure line, and the flow bench fails unless it is 1 at both corners.

12. Mismatch bench
------------------

12.1 Detector transient held to its largest step
   The seeded detector and pump deck first ran with 1 and 2 ps largest steps, at 50 to 90 CPU seconds a seed on a loaded machine, which over 20 seeds and three corners is four times the bench's budget. With 5 ps steps it ran in 20 s, but the charge moved 1.1 ps and the DN on-time 0.45 ps from the 2 ps figures (seed 102 at tt, commit 18a2b41 circuits). ngspice's default charge tolerance (10 fC) is larger than every charge on the detector's nodes, so the step had followed only its bound. With chgtol at 0.01 fC, 20 ps steps ran in 8 s and gave the charge and both on-times within 0.1 ps of 2 ps steps, and 10 and 40 ps steps agreed with them within 0.07 ps (scratch runs of the bench's deck). Later the detector step still took most of the bench's 14 core-minutes a corner, at about 10 Newton iterations a time point. With the bound at 250 ps, five seeds at tt (101, 105, 110, 116 and 120, decks of the clean-clone CI run of commit be89255) gave the charge within 0.001 fC and the on-times within 0.05 ps of 20 ps, at half the CPU, and a signoff sim of the bench at tt on the tree of commit 8b49789 with the new bound gave every figure within 0.13 ps and 0.01 % of that CI run, in 10.95 core-minutes.

12.2 Detector deck's start by seed
   With the tighter charge tolerance, seed 115 at tt stopped at the first reference edge with "timestep too small" at ref_in, and Gear's method ran it with the charge and on-times of seed 102 within 0.05 ps of the trapezoidal rule at 2 ps steps. With the unit-built references, seeds 102 and 108 at tt stopped at the first time point from the detector's starting values and ran without them, and seed 103 at ff had no operating point without them and ran from them with the trapezoidal rule (scratch runs of the bench's decks). In the clean-clone CI run of commit be89255, seed 102 at ff had no operating point from any of these three starts, and ran from the starting values with the nominal run's initial transient solution as a nodeset beside them, within 0.2 ps of the figures that a signoff sim of the tree of commit ba5e985 gave from its first start (scratch run of the CI deck). The bench tries the four starts in turn, prints which one ran, and judges every seed by the same check that its last two aligned cycles agree. With the degenerated detector, seed 116 at ff had no operating point from any of the four starts, with a singular matrix at a ramp device's thermal node, and ran from the starting values with out held 0.5 mV above vmid (scratch runs of the bench's deck). The bench now tries every start again with out 0.5 mV above and then below vmid, and a start whose cycles are not regular goes on to the next, as seed 103 at ff needed with the bias of 12.13.

12.3 Band edge at a seed's operating point
   With every device of bias, pbias_gen and the ring offset, the bottom band at 0.20 V had no operating point at seed 113 at tt (gmin and source stepping failed), while 0.2005 V converged. The band edge moves its level half a millivolt at a time into the tuning range, at most twice, as the model bench does for its settled points, which can only make the figure worse, and prints the level it ran.

12.4 Unit amplifiers at a sixteenth of their current density
   The first unit-built amplifiers of bias kept their 80 kohm tails, so each unit ran at a sixteenth of the former density. The mirror load's voltage fell, the DAC amplifier took a 14 mV systematic offset and the nominal Icp fell 3 % (4.5 % at code 15). Tails scaled to keep 1 uA a fin (5 and 3.333 kohm) brought every code's Icp back within 0.011 % and nfix within 0.5 mV at tt, ss and ff (scratch decks on commit 18a2b41 with the new bias).

12.5 Detector on-time spread set by the ramp mirror
   Shifting one group of the detector's units by its averaged sigma at a time put 48, 31 and 54 % of the on-time variance at tt, ss and ff in the 12-unit mirror input, and 28 to 37 % in the ramp legs, while the arm stage, fire holder and keeper gave 1 % or less (scratch runs of the pump bench's on-time deck on commit 18a2b41). The input, its feed and the Vgs units were made four times as many at the same densities, with Rref at 3.45 kohm, which narrowed the spread by under 1 ps. The legs cannot take more units without adding capacitance on the source node, which upsets the wire-load balance of 2.8, so a narrower spread needs a different ramp source.

12.6 Replica amplifier with three equilibria under offsets
   Seeded loop-gain runs of pbias_gen at ss (seed 102) and ff (seed 105) found no loop gain above one. The slow amplifier has a latched state near pbias = 0.04 V, where the 12-fin load mirror saturates under the large tail that pbias drives, an unstable state near 0.29 V (ss) and 0.25 V (ff), and the working one. The operating point from the bench's starting values fell on the middle one, and with pbias forced to the working state (0.488 and 0.439 V) the loop gain and margin were normal. A slow ramp of force at ss and seed 102 ends in the latched state (scratch runs on commit 18a2b41). Whether a start-up transient can reach it was not simulated, and the latched state is not removed.

12.7 Unit-built bias in seeded decks
   Built from about 900 unit devices, bias made each seeded deck that holds it several times slower, because offset units cannot be joined: a pump bench seed took about 4 minutes where it took 30 s, and the mismatch bench's currents deck about 20 s a seed. The mismatch bench holds the detector and pump's bias at the seed's own DC levels instead of running bias in its transient, and runs each seed's currents at vmid alone.

12.8 Pump current sigma above 3 % with the pump's own units
   With the DAC's source built from 108 unit stacks, its amplifier from 32 unit pairs and the DN reference doubled to 36 and 48 units, the pump current at the lock code still moves 4.83, 3.85 and 5.67 % sigma at tt, ss and ff (mismatch bench, seed 116 worst at every corner). With bias left nominal and the pump alone offset, it moves 3.99 % at tt (scratch decks), because the pump's 18 UP and 24 DN unit stacks alone take the whole 3 % budget. The row needs more units in the pump's sources, which is not yet done.

12.9 Worst seed in the whole loop
   A study run of the loop bench at ss with seed 120 on every device of bias, charge_pump, pfd, pbias_gen and the ring (JUNRAIL_SEED_BLOCKS, a 1200 ns closed run asked for, on the references before this rework) measured its lock point with nominal devices, and the seeded pre-runs then asked for nbias at 0.74 V and later 1.08 V with no operating point, as in 3.11. The run was stopped. With the unit-built references the fixed current's worst seed moves it 4.3 to 6.0 %, against 22 % for seed 120 before, but the whole seeded loop was not run again: with about 1,500 offset units that cannot be joined, it would take several hours of one core at ss.

12.10 Top band short of 4.5 GHz at a seed
   At the seed of lowest fixed current the top band at 0.5 V reaches 4.450 GHz at tt (seed 110, 5.3 % low fixed current) and 4.474 GHz at ss (seed 102), against 5.84 and 4.93 GHz nominal (mismatch bench). A 5 % lower fixed current cannot take 24 % off the frequency. On the earlier references seed 102 gave 7.99 GHz at ss with pbias at 0.29 V against 0.43 V nominal, so pbias_gen's offsets, chiefly its single input pair and load mirrors (17 to 20 mV sigma at the replica, about 8 mV at pbias), and the ring's own set the band edge. Unit-built input pair and mirrors in pbias_gen are the next step, and the seed for this row should then be chosen by the band edge itself.

12.11 Loop bench's charge deck at ss with the unit replica
   In the clean-clone CI run of commit ba5e985 the loop bench at ss stopped in the pump's charge deck, whose trapezoidal rule hit "timestep too small" at the ideal source on out on the third reference edge, once the replica amplifier was built from 64 units a side. The same deck with Gear's method ran in 31 s, and its four cycles gave -0.1565, -0.1556, -0.1556 and -0.1556 fC. The bench now runs the deck again with Gear's method when the trapezoidal rule stops, and prints that it did.

12.12 Duty bench's bias operating point with the unit-built bias
   In the clean-clone CI run of commit be89255 the duty bench stopped at tt and ff in the operating point of band 1 (search1), which starts from band 0's solution: gmin and source stepping failed with bias's 911 units apart, because the duty bench's bias deck was the only nominal deck that did not join units. With the units joined the same deck solved in 2.7 s. The bias deck now joins every block's units, and keeps pbias_gen's apart in a seeded run so that the seed's offsets fall on each unit.


12.13 Pump current sigma, second attempt
   Shifting one group at a time by its averaged sigma (scratch decks, units joined) put the pump current's variance at ff chiefly in the UP stacks (7.46 %^2), the DN stacks (6.15), the DAC source (4.55), the DN reference (3.37), the ncp diode (2.93) and the DAC amplifier (1.23). The UP stack acts as one device at about 21 /V, so only the number of devices is left to turn. The DAC source and the DN reference were rebuilt from one-fin stacks, twice as many at the same density (432 and 144 devices), with the reference cascode as 8 units. Every code's current stayed within 0.002 % at tt, ss and ff, and the sigma fell from 4.83 to 4.43 % at tt and from 3.85 to 3.62 % at ss (mismatch bench, signoff sim on the tree of commit 16b7b1b with the new bias). More pump units did not fit within 1 % of today's currents: one-fin two-deep UP units at the same density stop at 72 devices, at half the density gm/Id rises from 21 to 27 /V and the gain halves, and three- or four-deep units moved code 1 by 2 to 5 % at ss because the stack's drain sits higher at low codes. Three-deep UP units with the DAC trimmed to 322 stacks gave 2.89 % at tt in the currents deck, but the detector deck of seed 101 then stopped from every start, so that design was not taken. 64 amplifier pairs on the same tail halved the amplifier's share but added a systematic -0.7 to -1.3 %, as in 12.4.

12.14 Detector on-time spread, second attempt
   The seed spread of the on-time was 1.50, 1.39 and 2.36 ps sigma at tt, ss and ff, most of it in the ramp legs (two slvt units gave 21 % at tt and 39 % at ff) and the mirror input. The mirror input, its feed and the legs now sit on ideal resistors to vdd with 50 mV of degeneration (550 ohm, 550 ohm and 5.3 kohm), which carry no offset, and the legs are 2 lvt and 36 rvt units, because degeneration flattened the fall of on-time with temperature that holds the crossings. Sigma fell to 1.05 ps at tt, and the bench at tt gives 29.65 to 33.48 ps, against 28.92 to 35.42 ps, still 0.35 ps under 30 ps because the nominal moved down 0.45 ps (mismatch bench at tt, signoff sim on the tree of commit 16b7b1b with the new detector). The crossings of the model bench's on-time deck give 31.28 to 39.18 ps (scratch runs). Degeneration of all three groups with the legs unchanged gave a span of 27.8 to 40.5 ps, because on-time then rose with temperature. A reference or capacitor of other flavours left ss about 6 ps above ff at the same temperature, and every-leg lvt held that gap to 2.2 ps but took ff at 125 C to 29.39 ps. A window of 10 ps over the seeds and corners needs about 1 ps sigma with the ss and ff centres within 5 ps, and the sense NMOS is now the largest share.

12.15 Top band at a seed, second attempt
   pbias_gen's input pair is now 24 stacks a side, its slow load mirror 12 one-fin stacks a side and its wide-mirror switches 48 units each. With the pair and mirror unit-built, the operating point of seed 102 at ss fell at pbias = 0.098 V, the latched state of 12.6: a sweep of pbias through a 1 GH inductor found stable roots at 0.098 and 0.438 V with an unstable one at 0.187 V, because below about 0.19 V the slow tail outgrows the mirror. An 18-fin rvt limiter with its gate on vmid caps the slow tail near 26 uA, against about 5 uA in operation, and the sweep then had the working root alone at tt and ss (at ff the sweep did not converge). With the limiter, seed 110 at ss still gave 3.53 GHz with the replica 34 mV under vmid. The two 2400-fin switches, off in slow mode, leaked into pbias at 125 C. Built as units they left +3 mV. The replica's own offsets moved pbias 10 mV more, so a second replica cell now runs beside the first, at about 0.75 mW. The vco bench at ff then lost one tuning level's operating point, with the limiter at 18 fins and again at 36, and a 1 Mohm resistor across the 36-fin limiter brought it back. The top band at 0.5 V at the bench's seed is now 5.82 GHz at tt (seed 110, was 4.450) and 4.90 GHz at ss (seed 102, was 4.474), and no seed landed in the latched state. The figures over 20 seeds come from scratch band-edge runs with the 18-fin limiter and no resistor, and the mismatch bench at tt on the final block (tree of commit 16b7b1b with the new pbias_gen) repeats seed 110 within 0.1 MHz. Over all 20 seeds at ss, seeds 113, 101 and 112 still give 4.414, 4.432 and 4.493 GHz, which the replica's and the ring's own mc_inverter offsets now set. With this pbias_gen the clean-clone CI run of commit 89b3dca stopped in the vco bench at ff, where one tuning level of band 1 had no operating point, and in the duty bench at ss and ff, where seeded operating points of the buffer's bias failed (seeds 109 and 118). It also doubled pbias_gen's power (1.53 mW at tt in a loop bench run). There was no time for a further CI run with the operating points mended, so pbias_gen was put back as it was at commit 16b7b1b. The rework stays in the history at commit 89b3dca for the next attempt.

12.16 Worst seed in the whole loop with the unit-built references
   The loop bench at ss with seed 105, the worst for the pump's charge at ss, on every device of bias, charge_pump, pfd, pbias_gen and the ring (JUNRAIL_SEED_BLOCKS, a 600 ns closed run, signoff sim on the tree of commit 16b7b1b) found its pre-runs at 4.0 GHz with nbias at 0.2813 V in band 7, against 0.2929 V nominal, and the seeded pump's charge of -0.2271 fC a cycle gives 10.3 ps in the model. The closed run then had no operating point: gmin and source stepping failed with NaN on the detector's ramp nodes and a singular matrix at a device's thermal node. The same deck with nbias and the filter's zero started 0.5 mV higher solved, and the bench now tries half a millivolt either side, as its pre-runs do. That deck, run by hand for 600 ns (7638 s of one core on a loaded machine), locked. Its phase error in windows of eight reference cycles was 6.1 ps at 384 ns, 7.8 ps at 512 ns and 8.3 ps at 576 ns, still rising 0.2 to 0.3 ps a window, and the bench's fit from 60 ns on gives 11.9 ps with a 224 ns time constant and 2.5 ps still to come. The figure is not settled, and 1200 ns would take about four hours of one core. The run used the references before this round's bias, detector and pbias_gen changes.
