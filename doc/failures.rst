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
