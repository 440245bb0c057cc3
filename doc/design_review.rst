Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and
the plan. Each fault below was shown with a concrete failing case and fixed in the plan. The last
column names the run or test that covers the fix, or the part that will carry it where that part
is not built yet. A second set of cases (C1 to C5) was found later by reading the plan and the
specification, with no simulation. C1 and C4 were then shown and fixed by simulation at tt. C2,
C3 and C5 need parts that are not built yet, so they were not simulated, and each stands in
signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A beta multiplier makes Icp times R vary as 1/(mu R): 1.38 times nominal at ss_hot and
       0.77 at ff_cold, so the bandwidth leaves 3 to 8 MHz and peaking passes 1.5 dB.
     - Blocks bandwidth and peaking rows
     - ibias_cp is 0.32 vdd across four copies of the filter's resistor unit, mirrored 1:4 in
       the pump.
     - ``bias_bench``: icp_r_v, and icp_r_v / vdd (0.574 V at tt, 0.319 of vdd; the same bench gave 0.546 V at ss_hot and 0.603 V at ff_cold, 0.319 of vdd at each, so Icp times R moves only with vdd). The bandwidth rows come with
       the model.
   * - R2
     - No single input pair covers 0.4 to 1.3 V on 1.71 V, so cmp_lo never fires near a lock
       point of 0.85 V and every step-up half times out.
     - Breaks the trim search at half the lock points
     - Complementary nfet_01v8 and pfet_01v8_lvt input pairs in the follower and both
       comparators.
     - ``charge_pump_bench``: follower error and trip points at 0.4, 0.85 and 1.3 V
       (3.7 mV and trips within 2.8 mV of 100 mV at tt; 4.6 mV and 8 mV at ss_hot, 3.7 mV and 7.7 mV at ff_cold).
   * - R3
     - The trim pulls the ring out of its band (f(01000) = 1.235 f(10000) at fixed vctrl), so
       the trial can't lock on V3 and the search ends at 00000.
     - Breaks the trim search
     - Budget f(11111)/f(00000) >= 0.85, band search again after a lock phase that ends off
       by more than two counts, and again at the final code.
     - ``vco_bench`` prints the pull (0.858 at tt and 0.879 at ss_hot, but 0.822 at ff_cold, which misses the budget and is listed as trim_range_ff_cold). The search rules are not built yet (logic).
   * - R4
     - A search that ends at 00000 has never measured 00000 and always sets cal_fail.
     - Blocks the sensitivity rows
     - Measure 00000 once more as the last decision. Budget s(00000) >= +0.1% per %.
     - ``vco_bench`` prints s(00000) (+0.43% per % at 800 MHz at tt, +0.23 at ss_hot and +0.56 at ff_cold). The rule is not built yet (logic).
   * - R5
     - Both gates on for a logic cycle let the follower's offset drive the held filter.
     - Eats the sensitivity margin
     - Break before make: the loop switch opens a cycle before the reset gate closes.
     - Not built yet (logic). The loop bench releases the reset gate before it closes the
       loop switch.
   * - R6
     - 1000 MHz on the schematic at ss_hot leaves 667 MHz after extraction, with V1 and the
       trim losses on top.
     - Blocks range_high after extraction
     - Top band at least 1100 MHz at ss_hot on V1 at trim 11111 on the schematic with wire
       loads, 880 MHz extracted.
     - ``vco_bench`` at ss_hot (1335 MHz at tt and 1158 MHz at ss_hot). The extracted figure comes with the layout.
   * - R7
     - A 45 kOhm vmid divider and a 16-cycle preset leave vctrl 374 mV low over the first
       count window, so the band search ends a band high.
     - Breaks the band search
     - vmid from a gated res_high_po divider under 5 kOhm Thevenin, and a preset of 400 logic
       cycles (8 us).
     - ``charge_pump_bench``: preset_error_mv after 8 us from vctrl = 0 through the filter
       (-0.001 mV at tt, with vmid at 0.854 V from about 4.1 kOhm).
   * - R8
     - A loss-of-lock test of three counts per window misses a 0.5% slow loop that slips a
       cycle every 2 us.
     - Breaks the lock flag
     - Signed running sum of (count - 256).
     - Not built yet (logic).
   * - R9
     - After a reference outage the frozen lock register reads 1 while the loop reacquires.
     - Breaks the lock flag
     - An fb-clocked watchdog clears lock and sets lol, and lock needs four fresh windows.
     - Not built yet (logic).
   * - R10
     - The 3 mV of ripple that the spur budget allows breaks a 2 mV limit on vctrl itself.
     - Blocks lock_typical and lock
     - locked judges the mean of vctrl over each reference cycle.
     - tests/test_measure.py: a locked waveform with 3 mV of per-cycle ripple is locked, and
       one with a slow 5 mV drift is not. The loop bench uses the same judgement.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - An even ring of tail-less Lee-Kim cells has a latched state (stage outputs low-low,
       high-high, ...), and a power-up with every ring node at 0 V can settle there.
     - Dead oscillator, every band counts 0
     - A start-up NMOS pulls one first-stage output low while ring_start is high, with a
       matched dummy on its partner. The logic must release it before band search.
     - ``vco_bench`` starts from every ring node at 0 V (26 mV of swing before the pulse and 819 MHz after it, at tt). The loop bench starts the
       ring with a ring_start pulse.
   * - C2
     - With the band frozen after start-up, about 4% of tuning is left for the drift from
       -40 to 125 C, and no budget limits it.
     - Loss of lock while warming
     - A drift budget at frozen codes, and lock runs with codes chosen at the other
       temperature.
     - Not built yet (listed as frozen_band_drift in signoff/pending).
   * - C3
     - Swapped comparator outputs, a follower dead zone or excess reset charge pass every row,
       because no bench makes a half-measurement on transistors.
     - Trim inverted in silicon
     - Both half-measurements on transistors at trim 00000 and 11111 at every corner, checked
       against the measured sign.
     - Not built yet (listed as calibration_on_transistors).
   * - C4
     - Ratios 6 and 7 are never run on transistors, and locked accepts a divider that divides
       by 7 at ratio 8, since fb still matches the reference.
     - Wrong output frequency in silicon
     - locked also needs exactly N clk_out edges in every reference cycle. A short divider run
       counts ratios 6, 7 and 8 at the budgeted maximum frequency.
     - tests/test_measure.py (a run with 7 edges per cycle is not locked), and
       ``divider_bench`` at tt. The corners are listed as divider_ratio_corners.
   * - C5
     - The final band search can move to a band where the trimmed code no longer compensates,
       by nearly 0.3% per % against a limit of 0.15%.
     - Blocks the sensitivity rows
     - When the final band search changes the band, repeat the trim search in the new band.
     - Not built yet (logic; listed as band_change_retrim).
