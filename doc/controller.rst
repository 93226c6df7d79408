Junrail controller
==================

The controller is synthesizable SystemVerilog in rtl/, with the top module junrail_ctrl. It runs on the buffered reference (ref_clk, 250 MHz), with a feedback counter and the lost-reference detector on the divided clock (fb_clk). After reset it starts the PLL without any register access: it waits for bias and replica to settle, searches the oscillator band with nbias forced to vmid, closes the loop and asserts lock. It then watches for loss of lock and of the reference, and it selects the clock that clk_out carries.

1. Ports and registers
----------------------

The ports of junrail_ctrl and its register map are given in the datasheet (sections 2.2 and 2.3). The analog controls connect to the ports of the same name on the PLL top netlist, and force_vmid drives force.

2. Sequence
-----------

The sequence runs in the states below. Times are in reference cycles of 4 ns. The start wait covers the settling of bias, replica and forced nbias from power-up at the slowest corner (model bench, start_settle_ns), so a reset may be released as soon as the supply is up.

=========== ==================== ====================================================== ===== ====
State       Length               Action                                                 force park
=========== ==================== ====================================================== ===== ====
reset       while rst_n is low   outputs at reset values, band 4, div_sel 2             1     1
start wait  START_CYCLES (128)   bias and replica settle                                1     1
search      3 x (8 + 32)         one trial band a step, 8 cycles to settle, 32 counted  1     1
pair        0 or 8 + 32          count of band 0, only when search ends there           1     1
acquire     to lock or timeout   loop closed, exact windows counted                     0     0
locked      until lol or lor     signed window errors accumulated                       0     0
hold        8 or more            reference back after lor, lor cleared                  0     1
handover    16                   clk_out back to the reference before a restart         held  held
fail        until restart        cal_fail set                                           0     1
=========== ==================== ====================================================== ===== ====

The feedback count is a 7-bit Gray counter on fb_clk. It is sampled on the falling edge of ref_clk, which lies half a reference period from every feedback edge in lock, then retimed on the rising edge and decoded. A window count is the difference of two decoded samples 32 cycles apart, and the sampling latency cancels.

3. Band search
--------------

Search decides the band bits from the top with nbias forced to vmid. A trial band is kept while its count is at most 32, so the final band b and band b + 1 bracket the target, and the band whose count is nearer 32 is used (the lower on a tie). The counts of both are known from the trials except when search ends at band 0, and then one more window counts band 0. Search never rejects an end band by its count, because an end band tunes well beyond its vmid frequency. When the target lies beyond band 0 or band 7, only the lock timeout ends the sequence in cal_fail. The count of a 32-cycle window is exact to one count, so search can keep a neighbour of the band nearest in frequency when the two lie within about one count (3 %) of each other.

4. Lock and loss of lock
------------------------

The loop closes when force and park fall. Lock is asserted after lock_cfg consecutive windows that count exactly 32. If lock is not asserted within 128 + 32 x (lock_cfg + 2) cycles of closing, cal_done and cal_fail are set and the pump is parked. The PLL clock is selected on the first lock of a sequence.

In lock, the signed error of every window (its count less 32) is added up. lol is set and lock cleared when one window is off by 2 or more or when the sum reaches +2 or -2, so a steady error of a fraction of a count a window is caught as well. The sequencer then counts exact windows again with the loop still closed and the PLL clock still selected. If lock does not return within the timeout, the sequence restarts through the handover of section 7.

5. Loss of reference
--------------------

A flop toggled on the falling reference edge is synchronised into the feedback domain, where three fb_clk cycles without a toggle set the lor flop. The toggle falls half a period from the feedback edges in lock, so samples near a coinciding edge cannot repeat the same level for several cycles. The detector is armed only while the loop is closed, where fb_clk lies within a few percent of the reference. During search it can run above twice the reference, and one toggle resolved a cycle late would then leave three quiet cycles.

The lor flop drives the lor output directly, parks the pump and clears the lock output, because the reference domain stops with its clock. The band and every register hold for the same reason. clk_out stays on the PLL clock, which holds its frequency on C1.

When the reference returns, the reference domain sees lor through a synchroniser, sets the sticky status bit and enters hold. The pump stays parked for at least 8 cycles while the feedback-domain flag is cleared by a handshake. The loop then closes again in the same band, without a search, and lock returns through the same window count. If it does not return within the lock timeout, the sequence restarts with a search. A reference that is lost while the loop is open (start wait, search, fail) is not flagged, and the sequence simply stops with its clock.

6. Restart and clock handover
-----------------------------

A restart comes from a start_cal or div_sel write, from a change of enable, or from a failed return to lock. It clears lock, lol, cal_done and cal_fail. If clk_out carries the PLL clock at that moment, sel falls first, and band, force, park and div_sel hold for 16 cycles, longer than the switch takes to hand over between two running clocks (two edges of each) or to clear a stopped PLL side (at most 8 reference cycles). Only then is the new div_sel applied and the start wait begun. With sel already low the restart applies at once. clk_out carries the reference while bypass is set or lock has not been asserted since the sequence started.

7. Status
---------

The status bits are set and cleared as follows.

======== ================================================ ====================================================
Bit      Set                                              Cleared
======== ================================================ ====================================================
lock     lock_cfg exact windows after closing             lol, lor (at once, from the feedback domain), restart
lol      one window off by 2, or a sum of errors of 2     write 1, restart
lor      status copy of the lor flop, once the reference  write 1 (the lor output itself clears in hold)
         has returned
cal_done lock or cal_fail at the end of a sequence        restart
cal_fail lock timeout after a search                      restart
======== ================================================ ====================================================

8. Verification
---------------

The controller is clean under verilator --lint-only -Wall and synthesises in Yosys with no latch (tests/test_rtl.py). The logic bench (benches/logic.py, tb/logic_bench.sv) closes it around the real-number loop of tb/analog_loop.sv and runs the cases below, each in its own Icarus run. Every case also counts the output bits at X or Z during and after its resets. A failed check is counted in logic.failures, and a case that fails stays in the bench.

======================== ============================================================================ ==========
Case                     Check                                                                        Review
======================== ============================================================================ ==========
cold_tt_n12 to ff_n18    cold start from C1 at 0 V to lock, exact count over 16 windows, no lor       R2, R6
cold_ss_n12_lock_cfg7,   cold start at ss with lock_cfg 7, the longest lock detection                  R6
n18
reference_stop_tt_n12,   reference stopped in lock: lor within 8 periods, lock low, pump parked,      R4, S4
n16, n18                 band held for 200 ns; after its return, status lor, lock again, same band,
                         clk_out still on the PLL clock
unreachable_n18          oscillator 0.55 times as fast: cal_fail, cal_done, pump parked, sel low      S3
reachable_band7_n18      band 7 5 % slow at vmid: lock in band 7                                       S3
reachable_band0_n12      band 0 5 % fast at vmid: lock in band 0                                       S3
fast_14pct_n12           band 0 14 % fast at vmid: lock, and lor never set                             S1
slow_error_n16           pump held after lock, reference 0.5 % fast: lol within 40 windows             S5
offsets                  ideal feedback -100 to +100 ps about the reference in 2 ps steps with 2 ps    R6
                         rms jitter, and lock_cfg 2 to 7: lock within lock_cfg + 1 windows of closing
restart_div_sel          div_sel written while the PLL clock is selected: band, force and div_sel      R7
                         hold while sel is high and 10 cycles after it falls; lock at N = 12
reset_in_search          reset during search: reset values at once, then lock                          \-
======================== ============================================================================ ==========

The cold start cases use the tables of tt, ss and ff. The other cases use the tt table, scaled where the case needs a band off its target. The logic fault (tests/faults/end_band_count_test.patch) puts the count test back at the end bands, and the logic bench fails it in both reachable cases.
