Junrail design review
=====================

1. Method
---------

The plan was reviewed before any circuit existed, by reading and hand calculation, by reviewers who had only the specification, the plan and the locked limits. Each finding below was checked against the plan's own numbers, and the plan was changed before design. A second reading of the plan against the specification added the findings S1 to S6. No limit was eased for any finding.

2. Findings
-----------

The table below lists every finding with its failing case, its severity, the fix, and the test or run that covers it. "Not covered yet" means that the covering bench or part does not exist in this release, and the item stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A starved stack has a gm/Id of 5 to 18 /V, so a ring tuned only on nbias has Kv of 16 to 70 GHz/V, and the loop reaches 31 to 69 MHz bandwidth with up to 3 dB of peaking.
     - blocker
     - Each NMOS leg is split into a fixed part on nfix and a tuned part on nbias, sized from the measured gm/Id for Kv/f near 1.25 /V. The filter is designed from the measured Kv.
     - vco bench (settled Kv per band and corner) and model bench (bandwidth and peaking over N at tt, ss and ff from the settled Kv at each lock point).
   * - R2
     - Frequency proportional to current with 4 to 11 units gives each band only 1.107 times of tuning, so 4.0 and 4.5 GHz fall into gaps.
     - blocker
     - Seven geometric thermometer legs about 15 % apart, each band tuning at least 1.3 times about vmid at every corner, and a last search window on the neighbour band.
     - vco bench (fmin, fmax, reach and the overlap of all seven pairs at tt, ss, ff). Search and its neighbour window: logic bench, cases cold_tt_n12 to cold_ff_n18 (cold start at every N with the oscillator tables of tt, ss and ff), and the model bench's cold start at every N and corner.
   * - R3
     - With Icp R constant the damping falls to 0.8 at ff, and ff at N = 12 peaks at 2.31 dB.
     - blocker
     - Filter and pump code table designed from the measured Kv and oscillator dynamics of every N at every corner (datasheet section 4).
     - model bench at tt, ss and ff (model.bw_min_mhz, model.bw_max_mhz, model.peaking_max_db).
   * - R4
     - Loss of reference timed by feedback edges ends at 8.4 periods, or never if the ring stalls.
     - blocker
     - Detection in the feedback domain at the PFD. Superseded by S1 and S4.
     - logic bench, cases reference_stop_tt_n12, n16 and n18 (lor within 8 periods, lock cleared, pump parked, band frozen, and the return of the reference), and the model bench's lost_reference row (model.lor_periods, worst over N at tt, ss and ff, with the C1 droop).
   * - R5
     - One first-stage buffer inverter moves the duty cycle 0.6 % sigma, so all 20 seeds fall inside 1.5 % with a probability of 0.2 to 0.45.
     - blocker
     - Duty budget in sigma, the first two buffer stages from six parallel unit instances per device, the ring legs from unit instances.
     - duty bench at tt, ss and ff in the sign-off run of commit 6a320ae (run 6a320ae): 20 seeds at 3.0, 4.0 and 4.5 GHz in the search bands, and the ring, replica and buffer alone at 4.0 GHz. Unmet then: 45.3 to 57.6 % over the corners, with the ring's and the replica's single-instance devices the largest shares (failure notes, 9.5). Met with the duty corrector: 49.58 to 50.68 % (duty bench at tt, ss and ff on commit 02ea23e, section 4).
   * - R6
     - The Gray count sampled on the edge that increments it reads 31, 32 or 33 at random, and the lock limit was shorter than lock_cfg windows.
     - major
     - Sample on the falling reference edge, lock limit 128 + 32 x (lock_cfg + 2) cycles.
     - logic bench, case offsets: feedback edges from -100 to +100 ps about the reference edges in 2 ps steps with 2 ps rms jitter, and lock_cfg 2 to 7 at +-1 ps, each locking within lock_cfg + 1 windows.
   * - R7
     - A div_sel write while locked at 3.0 GHz moves band and nbias before the switch hands over, so clk_out carries pulses near 104 ps.
     - major
     - Return clk_out to the reference and wait for the switch before applying div_sel, force and band.
     - logic bench, case restart_div_sel (band, force and div_sel hold while sel is high and for 10 reference cycles after it falls), and the switch bench in run 6a320ae (handovers at 3.0, 4.0 and 4.5 GHz, and a PLL clock stepping from 3.0 to 4.5 GHz and back while deselected). The transistor replay at 3.0 GHz is not built (restart_replay on the pending list).
   * - R8
     - clock_switch had no reset, so a stopped ring with the PLL-side flop set leaves clk_out dead.
     - major
     - rst_n clears the PLL-side flops and selects the reference, and a timeout of 8 reference cycles clears the PLL enable.
     - switch bench, power-up and stopped-clock cases, the stopped clock also at -40 and 125 C in every run, with the own row switch_timeout (at most 8 cycles). The timer missed the clear within 41.6 ns at ss and -40 C until its charge was shared through a transmission gate (failure notes, 6.15), and the longest delay is now 6.06 to 6.38 cycles at tt, ss and ff (signoff sim of the switch bench on commit f6a534b).
   * - R9
     - The transistor loop run was budgeted at 30 minutes, equal to the sign-off run limit.
     - major
     - The loop bench probes 2 ns first, prints its rate and form, and sets its own minutes.
     - loop bench (probe rate and form at every corner).
   * - R10
     - Pump mismatch near 15.7 % sigma gives 28 ps of static phase error at 3 sigma with a 60 ps reset.
     - major
     - Reset on-time held at 30 to 40 ps, mirror devices from 18 and 24 parallel unit stacks.
     - pump bench at tt, ss and ff on commit 9a4a6a7 (20 seeds: UP to DN mismatch at 0.20 V, vmid and 0.50 V, reset on-time and static phase error). The mismatch sigma is 5.9 to 8.5 %. The reset on-time at the corners and crossings is the own rows pfd_on_time_low and pfd_on_time_high of the model bench: 30.49 to 37.98 ps in the clean-clone CI run of commit 72a8526 and at the four crossings, 30.43 to 39.58 ps with the wire loads doubled (datasheet, section 9). Over the seeds it still spreads 27.7 to 42.8 ps (seed_on_time_low on the pending list, mismatch bench). The loop bench at ss with the worst seed (120) in a study run does not reach 4.0 GHz, because of the seed's nfix offset (nfix_mismatch on the pending list, now with the fixed current at 2.0 to 2.3 % sigma, design review, M2).
   * - R11
     - CI target of 45 minutes against the specification's 30.
     - minor
     - CI target 30 minutes, longer sweeps as make targets.
     - CI log wall time.
   * - S1
     - Search can leave the oscillator 14 % fast. DN is then still high at the falling feedback edge for about 20 cycles, so three DN samples set lor, park the pump and freeze the band, and lock never comes.
     - blocker
     - Loss of reference is detected by reference activity, synchronised into the feedback domain, and lor is set after three feedback cycles without activity. As built, the activity is a 3-bit Gray count of reference cycles on the falling edge (failure notes 8.1 and 8.2).
     - logic bench, case fast_14pct_n12 (band 0 14 % fast at vmid, N = 12: lock without lor).
   * - S2
     - Noise on nfix is missing from the jitter budget. The fixed legs make the frequency 3 to 7 times as sensitive to nfix as to nbias, and an unfiltered 2 uA diode alone gives about 8 ps rms.
     - major
     - The model carries noise from bias, nfix and pbias_gen. The nfix diode runs at four unit currents with a 1 pF filter capacitor.
     - Not covered yet (model bench not built). A scratch .noise run of the bias block alone at tt, not kept as a bench, gives 95, 33, 17 and 2.4 nV/rtHz on nfix at 10 kHz, 1 MHz, 10 MHz and 100 MHz, so the case still holds for the model to carry.
   * - S3
     - Search counts with nbias at vmid, so an end band that could lock 14 % away from its vmid frequency is rejected by the count test and sets cal_fail.
     - major
     - No count test at the end bands. The loop is closed there and the lock timeout sets cal_fail.
     - logic bench, cases reachable_band7_n18 and reachable_band0_n12 (lock in the end band 5 % from vmid) and unreachable_n18 (cal_fail with the pump parked). The logic fault end_band_count_test puts the count test back and is caught by the logic bench.
   * - S4
     - The lor flag reaches the status register only once the reference returns, so a user reads lor = 0 and lock = 1 while the reference is away.
     - major
     - The feedback-domain lor flop is an asynchronous controller output that forces lock low, and the lost_reference row is timed at that output.
     - logic bench, cases reference_stop_tt_n12, n16 and n18 (lor at the output, lock low and the pump parked while the reference is away), and the model bench's lost_reference row.
   * - S5
     - A steady frequency error below 1/32 never gives a window off by 2, so lol is never asserted, and lock can be asserted on a target that the band cannot reach.
     - major
     - After lock the signed window errors are accumulated, and lol is asserted and lock cleared when the sum reaches plus or minus 2.
     - logic bench, case slow_error_n16 (pump held, reference 0.5 % fast, a sixth of a count a window: lol within 40 windows).
   * - S6
     - Duty cycle checked only at 4.0 GHz passes a skew that misses 51.5 % at 4.5 GHz.
     - major
     - The duty bench runs every seed at 3.0, 4.0 and 4.5 GHz, each in the band that search would choose, and reports the extremes over all runs.
     - duty bench in run 6a320ae: every seed at 3.0, 4.0 and 4.5 GHz, each in the band search keeps at the corner, min_pct and max_pct over all runs.

3. Review of the first transistor loop
--------------------------------------

The first loop that locked on transistors at tt was reviewed by reading every netlist and bench and by short runs of single blocks. The table below lists the findings, their fixes and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The leg current was summed once in pbias_gen and mirrored to every stage through nleg, so the noise of that chain, about 20 times the loop resistor's referred to nbias, was common to all stages and gave about 14 ps rms.
     - blocker
     - Split legs in every stage, the tuned stacks straight on nbias and the fixed stacks on a filtered nfix, and a slow-mode replica amplifier whose noise lies below the loop bandwidth. Every bias source is carried in the model.
     - model bench at tt, ss and ff in the sign-off run (jitter by source: nfix, pbias, vmid, pump, resistor, ring, reference). The bias itself was rebuilt against the model's shares (failure notes, 7.14).
   * - T2
     - The ring drew 41 uW, so its thermal floor alone gave about 2 ps outside an 8 MHz loop.
     - blocker
     - Ring current raised to about 2 mA at 4 GHz, sized from the model's ring share.
     - model bench jitter at every corner, loop bench power at tt.
   * - T3
     - Both oscillator gain figures were read before pbias_gen had settled, and the pbias pole was in no loop design.
     - major
     - Settled tuning points from each level's own operating point, and the nbias-to-frequency dynamics (fast share and replica pole) measured and put in the loop gain.
     - vco bench (settled Kv per band) and model bench (fast share, replica time constant, bandwidth and peaking with them), at tt, ss and ff in the sign-off run.
   * - T4
     - The static phase error was read from a transient still settling, and the bench preset a band that search would not choose.
     - major
     - The settled error is the fitted final value of the tail, the remaining error is projected and printed, and the bench presets the band that search would keep.
     - loop bench at tt, ss and ff in run f6e8f4e (loop.spe_abs_ps): the whole loop at tt and ss with the fitted tail, the two-run form at ff with the settling run judged by its last windows.
   * - T5
     - No bench measured the phase margin of the pbias amplifier.
     - major
     - pbias bench, every band, both amplifier modes.
     - pbias bench at tt, ss and ff in the sign-off run (pbias.pm_deg).
   * - T6
     - The ring's pull-up stacks, base legs, replica and the pump's reference stacks were single instances, so one 15 mV offset moved a starved current by 16 to 26 %.
     - major
     - Pull-up stacks as four parallel unit stacks, base legs as two, the replica the same cell, and the pump's reference stacks in bias as three units like the pump's own.
     - duty bench and pump bench at tt, ss and ff in run 6a320ae. The pump's groups were already three unit stacks. The ring's switches and legs and the replica stay single instances or four-stack groups, and their share of the duty spread misses the budget (failure notes, 9.5).

4. Review of the corner runs and the duty-cycle corrector
---------------------------------------------------------

The corner runs met every binding row at tt, ss and ff except lock at tt and the duty rows, and the matched-current ring held its duty cycle only nominally (45.3 to 57.6 % over 20 seeds). The plan gained a continuous duty-cycle corrector at the output buffer, and the change and its bench rules were reviewed by reading and hand calculation. The table below lists the findings, their fixes and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Watching the corrector settle in every duty run would cost about 1,200 core-minutes a corner, and every seed would start from the nominal solution.
     - blocker
     - Each seed starts at its own equilibrium from two held runs, the corrector's seeded offset and one short released run that must project under 0.1 % of drift over 300 ns. Settling from each clamp is a recorded make target (make settling).
     - duty bench at tt, ss and ff on commit 02ea23e: each seed's solved dcc and projected drift printed, worst drift 0.042, 0.035 and 0.053 %, CPU 7.9, 10.3 and 8.1 minutes; make settling: 88 to 254 ns from either clamp at the worst seed (datasheet, section 8). The drift is projected from the loop's measured restoring rate, and the tail slope carried straight, also printed, exceeds 0.1 % at tt and ff.
   * - D2
     - At tt the reference was placed against a feedback edge that did not start a regular train, and the loop did not lock.
     - major
     - The last pre-run goes on until two consecutive feedback periods after the chosen edge equal N/f within 1 ps, and the closed run gets a clearing pulse after every earlier edge. The run also showed that the detector's DN half stayed fired for good after a runt feedback pulse, and the detector's reset now holds until both halves clear (failure notes, 10.1 and 10.2).
     - loop bench at tt, ss and ff in run a627f59, and again with the duty corrector in the loop (signoff sim at tt and ss on commit 8b7461d, at ff on 247d23a): pre-run edges, chosen edge and clearing pulses printed, locked at every corner.
   * - D3
     - The two-run form was taken only above 60 minutes, against the specification's 30, and a sign-off run took about 350 core-minutes.
     - major
     - Two-run form above 30 minutes of one core, fixed per corner from recorded runs. Decks without offsets join parallel units into one device (failure notes, 10.3). Every bench prints its CPU, and the switch deck, the loop bench's band search, the model bench's settled points and the two-run form's settling run were cut, every nominal block deck joins its units and the model bench's tuning runs take 3 ps steps (datasheet, section 8).
     - loop bench form printed at every corner; every bench's CPU in the clean-clone CI run of commit 72a8526, 161.1 core-minutes with the faults, each bench and fault within its budget, after the nominal block decks joined their units and the model bench's tuning runs took 3 ps steps (datasheet, section 8).
   * - D4
     - With the ring stopped, an AC-coupled first stage closes a DC loop through the buffer with a gain several hundred times the running one.
     - major
     - An activity detector parks dcc at vss when clk has no edges, and the corrector's loop gain and phase margin are stated for the running and the stopped ring.
     - duty bench at tt, ss and ff on commit 02ea23e: with pbias held at vdd for 200 ns clk makes no edge and rests within 0.1 mV of vss; model bench on commit 247d23a: the corrector's DC loop gain with the ring stopped is below 1e-17, and with it running the loop has 72, 77 and 68 deg of phase margin; every loop deck prints v(vco_clk) at its operating point.
   * - D5
     - A clamp outside ph0's swing stops clk and the divider loses edges.
     - minor
     - The clamp holds the first stage's threshold within 15 to 85 % of ph0's swing.
     - duty bench at tt, ss and ff on commit 02ea23e: with dcc held at either clamp at N = 12 and 18, clk swings over 101 % of vdd and the divider counts exactly; the clamps give 33.4 to 36.2 % and 64.8 to 66.7 % of duty.
   * - D6
     - Rows met in landed runs were moved to the pending list when the loop bench stopped locking at tt.
     - major
     - A met row stays a gate, and the bench is mended instead.
     - signoff/pending holds no loop row, and the loop bench shows lock_typical, lock_corners, static_phase_error, power and model_agreement with the corrector in the loop (signoff sim on commits 8b7461d and 247d23a).

5. Review of mismatch across the loop
-------------------------------------

With 15 mV of threshold offset on every device instance, a reference that sets a binding row must average its offsets over many unit instances, because a wide single device does not. The table lists the findings of that review. The mismatch bench offsets every device of bias, charge_pump, pfd, pbias_gen and the ring over the 20 named seeds at tt, ss and ff, and its rows are in the sign-off configuration. Its figures are those of the clean-clone CI run of commit 38419b8 (datasheet, section 8).

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The pump DAC sourced from three stacks and a single amplifier pair moved Icp 11.2, 10.2 and 12.8 % sigma at tt, ss and ff, enough to move the bandwidth out of 5 to 15 MHz at a seed.
     - major
     - The DAC source is 216 one-fin unit stacks at the UP units' density, its amplifier 32 unit pairs and loads a side, and the DN reference 72 one-fin stacks with 48 diode units. Icp now moves 4.43, 3.62 and 5.12 % sigma, because the pump's own 18 UP and 24 DN unit stacks give about 4 % by themselves.
     - mismatch bench: seed_icp_sigma (not met, pending, two attempts), seed_bandwidth_low, seed_bandwidth_high (14.74 MHz at ff) and seed_peaking (failure notes, 12.8 and 12.13).
   * - M2
     - The nfix regulator's single pair and two diode stacks moved the fixed current 18 to 20 % sigma, and one seed cut it 36 %.
     - major
     - 100 unit diode stacks on a shared mid node, and a 48-unit regulator referred to 3/5 VDD, so the offset divides by 0.4 VDD. The fixed current moves 2.17, 2.00 and 2.27 % sigma.
     - mismatch bench: seed_fixed_sigma, seed_range_low and seed_range_high. The top band at the lowest-current seed falls to 4.45 GHz at tt and 4.47 GHz at ss through pbias_gen's and the ring's offsets (pending, two attempts, failure notes, 12.10 and 12.15).
   * - M3
     - The pump's single replica pair left out and dummy about 30 mV apart, and the charge they share was estimated at 8 ps of static phase error sigma at ss.
     - major
     - The replica amplifier is built from unit pairs and loads. The net charge per reference cycle at zero phase error, from a transient with out held at vmid, is at most 16.2 ps at ss over the seeds.
     - mismatch bench: seed_pump_charge.
   * - M4
     - The detector's reset ramp from single devices spread the on-time from 25.9 to 56.4 ps over the seeds at ff, and a seed could invert the keeper-sense and clear thresholds.
     - major
     - The ramp current comes from a unit Vgs reference through unit mirrors, with the mirror input at 48 units, and the input, feed and legs are degenerated by about 50 mV on ideal resistors (failure notes, 2.7, 12.5 and 12.14). Over the seeds the on-time lies within 29.40 to 38.96 ps, and DN is released after a feedback pulse 600 ps ahead at every seed and corner.
     - mismatch bench: seed_on_time_low (not met, pending, two attempts), seed_on_time_high and seed_dn_release.
   * - M5
     - pbias_gen's single tail devices could stretch the replica's time constant 2.8 times at 2 sigma.
     - minor
     - The tail mirror and both sources are unit devices. The slow mirror current now spreads 1.62, 1.41 and 1.87 times at 2 sigma, against 3.30, 1.94 and 5.43 before, and the phase margin stays above 80 deg at every seed (scratch runs of the pbias bench's deck on commit 18a2b41 with the new pbias_gen). The input pair and load mirrors are still single devices. A version with them built from units, a tail limiter and a second replica stopped the vco and duty benches in their operating points and was put back (failure notes, 12.6, 12.10 and 12.15).
     - pbias bench (nominal) and mismatch bench through the band edges; the seeded phase margin has no sign-off row.

6. Checked and sound
--------------------

The reviews also checked and found sound the frequency table and counter rates, the Gray counter range, the unit current tracking resistor spread, the third pole, the reference noise share, the power budget, the cold-start sum, harmonic and false lock, and the handover between two running clocks.
