Junrail controller
==================

The controller is not built in this release. This page holds the behaviour that its RTL, its logic bench and the loop model must have, so that the rules found in the design review are kept in one place. The transistor loop bench presets the controller's outputs as static inputs until the controller exists.

1. Sequence
-----------

After reset the sequencer holds force high and waits for bias and replica to settle. The wait is set by the bias as built, not by the 32 cycles first planned: vmid settles with a 250 ns time constant (10 kohm divider, 50 pF), and from power-up pbias leaves vdd at about 0.25 V/us in fast mode, so the wait must cover about 2 us (500 reference cycles) before the first band count (failure notes, 7.15). force stays high through the wait and the whole band search, because it also bypasses the nfix filter, whose own time constant is 10 us. It then runs the band search, closes the loop and detects lock. Band search forces nbias to vmid and decides the band bits from the top, each over 8 cycles of settling and 32 counted cycles. One more window is spent on the neighbour band, and the band whose count is nearer 32 is kept.

The feedback count is a Gray-coded 7-bit counter sampled on the falling reference edge, which lies 2 ns from any feedback edge in lock, and then synchronised. Lock is asserted after lock_cfg consecutive 32-cycle windows that count exactly 32.

2. Calibration failure
----------------------

Search never rejects a band by its count at vmid, because an end band tunes about 14 % either side of its vmid frequency. When search ends at band 0 or band 7 the loop is closed as usual. cal_fail is set, and the pump stays parked, only when lock is not reached 128 + 32 x (lock_cfg + 2) reference cycles after the loop closed.

3. Loss of lock
---------------

After lock, the signed error of every window (its count less 32) is accumulated. lol is asserted, and lock cleared, when the sum reaches +2 or -2, or when a single window is off by 2 or more. A steady error below one count in 32 is therefore caught too.

4. Loss of reference
--------------------

The reference toggles a flop, whose output is synchronised into the feedback domain. lor is set after three feedback cycles without a toggle, and only while the loop is closed. A fast oscillator during acquisition keeps DN high for many cycles, so DN itself is never used to detect a lost reference.

lor parks the pump and freezes the band. The feedback-domain lor flop drives a controller output directly, without a synchroniser on the dead reference clock, and it forces the lock output low. The lost_reference row is timed at that output. The status register takes lor through a synchroniser once the reference returns.

5. Restart while the PLL clock is selected
------------------------------------------

A write of div_sel or start_cal while clk_out carries the PLL clock first returns clk_out to the reference and waits for the switch to confirm. Only then are the new div_sel, force and band applied. clk_out carries the reference while bypass is set or lock has not been asserted since the sequence started, and the PLL clock otherwise.
