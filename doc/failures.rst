Junrail design failures
=======================

Each note below is a failure met while the first transistor loop was built, with its cause and its fix. Notes are grouped by block, in the order the blocks went into the loop.

1. Loop bench
-------------

1.1 Behavioural loop pumped down before the first reference edge
   The behavioural divider started exactly at its threshold, so the detector saw a feedback edge at 0 ns and held DN for a whole reference period. nbias fell by 85 mV before the first comparison. The divider phase now starts a quarter cycle before its first rising edge, and the loop bench places the first reference edge from an open-loop pre-run of the same netlist.

1.2 Time step against frequency accuracy
   A five-stage ring near 10 GHz ran 3.4 % slow with a 5 ps maximum step and 0.6 % slow with 2 ps, against a 0.5 ps run. BSIM-CMG costs about 10 us per device evaluation, so the whole loop cannot run at 0.5 ps. The tuning benches use 2 ps, and the loop bench uses 5 ps (50 steps a cycle at 4 GHz) and sets its starting nbias from an open-loop pre-run at that same step, so the loop never relies on a frequency taken at another step.

1.3 Lock counting across a reference edge
   Counting feedback edges over each reference cycle [ref_k, ref_k+1) called a locked loop with near-zero phase error unlocked, because sub-picosecond jitter moved an edge across the reference edge. The lock decision counts over cycles centred on each reference edge.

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
