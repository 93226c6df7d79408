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
