Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and
the plan. Each fault below was shown with a concrete failing case and fixed in the plan. A second
set of cases (C1 to C5) was found later by reading the plan and the specification. The first
transistor loop was then read netlist by netlist, its sign-off run repeated and a few short
simulations run at tt, which gave the findings L1 to L12.

The last column of each table names the row, bench or test that covers the fix. Figures are not
repeated here: a row's figures at every corner are in the results table of README.md, and a
bench's other figures are in its log under build/signoff. A row that is still missed stands in
signoff/pending with its reason.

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
     - Rows bandwidth_low, bandwidth_high and peaking (tuning bench, with Icp, R, C1 and C2
       measured at each corner). ``bias_bench`` prints icp_r_v.
   * - R2
     - No single input pair covers 0.4 to 1.3 V on 1.71 V, so cmp_lo never fires near a lock
       point of 0.85 V and every step-up half times out.
     - Breaks the trim search at half the lock points
     - Complementary nfet_01v8 and pfet_01v8_lvt input pairs in the follower and both
       comparators.
     - Rows comparator_offset_hi and comparator_offset_lo at vctrl 0.5, 0.85 and 1.2 V, every
       corner, 30 mismatch samples. ``charge_pump_bench`` prints the trips over 0.4 to 1.3 V.
   * - R3
     - The trim pulls the ring out of its band (f(01000) = 1.235 f(10000) at fixed vctrl), so
       the trial can't lock on V3 and the search ends at 00000.
     - Breaks the trim search
     - Budget f(11111)/f(00000) >= 0.85, band search again after a lock phase that ends off
       by more than two counts, and again at the final code.
     - Logic bench cases trim_pulls_band and band_midpoint. The pull is printed by the model
       fit and by ``vco_bench``.
   * - R4
     - A search that ends at 00000 has never measured 00000 and always sets cal_fail.
     - Blocks the sensitivity rows
     - Measure 00000 once more as the last decision. Budget s(00000) >= +0.1% per %.
     - Logic bench cases over_compensated and under_compensated (cal_fail set, 10000
       restored).
   * - R5
     - Both gates on for a logic cycle let the follower's offset drive the held filter.
     - Eats the sensitivity margin
     - Break before make: the loop switch opens a cycle before the reset gate closes, and the
       reset gate is released before the loop switch closes.
     - A rule that the logic bench checks in every case.
   * - R6
     - 1000 MHz on the schematic at ss_hot leaves 667 MHz after extraction, with V1 and the
       trim losses on top.
     - Blocks range_high after extraction
     - Top band at least 1100 MHz at ss_hot on V1 at trim 11111 on the schematic with wire
       loads, 880 MHz extracted.
     - ``vco_bench`` (fmax at V1, trim 11111, top band, vctrl 1.2 V). The extracted figure
       comes with the layout.
   * - R7
     - A 45 kOhm vmid divider and a 16-cycle preset leave vctrl 374 mV low over the first
       count window, so the band search ends a band high.
     - Breaks the band search
     - vmid from a gated res_high_po divider under 5 kOhm Thevenin, and a preset of 400 logic
       cycles (8 us).
     - ``charge_pump_bench`` (preset_error_mv after 8 us from vctrl = 0 through the filter).
   * - R8
     - A loss-of-lock test of three counts per window misses a 0.5% slow loop that slips a
       cycle every 2 us.
     - Breaks the lock flag
     - Signed running sum of (count - 256).
     - Logic bench case slow_drift.
   * - R9
     - After a reference outage the frozen lock register reads 1 while the loop reacquires.
     - Breaks the lock flag
     - An fb-clocked watchdog clears lock and sets lol, and lock needs four fresh windows.
     - Logic bench case reference_outage.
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
     - Start-up NMOS devices pull the first two stages low while ring_start is high, with
       matched dummies. The logic holds ring_start through preset and releases it before band
       search.
     - ``vco_bench`` starts from every ring node at 0 V. A rule of the logic bench, checked in
       every case, and the Icarus reset test.
   * - C2
     - With the band frozen after start-up, about 4% of tuning is left for the drift from
       -40 to 125 C, and no budget limits it.
     - Loss of lock while warming
     - A drift budget at frozen codes, and lock runs with codes chosen at the other
       temperature. The drift bench finds the ring 27 to 34% faster at 125 C than at -40 C at
       fixed vctrl, so frozen codes leave the window in six of nine cases. Open: a ring
       reference with a smaller temperature coefficient, or a band step while locked when
       vctrl nears a window edge.
     - ``make drift`` (drift bench, outside CI), frozen_band_drift in signoff/pending.
   * - C3
     - Swapped comparator outputs, a follower dead zone or excess reset charge pass every row,
       because no bench makes a half-measurement on transistors.
     - Trim inverted in silicon
     - Both half-measurements on transistors at trim 00000 and 11111 at every corner, checked
       against the measured sign.
     - Rows half_sign_match_00000 and half_sign_match_11111 (one half at each end of the trim
       on the locked core, every corner), and ``make halves`` (both halves at each end, outside
       CI), in which every half at tt, ss_hot and ff_cold tripped the comparator that the
       measured sign predicts. ``make trim-search`` (outside CI) runs the trim search decided
       by transistor halves beside the transistor null: within one LSB at tt, 2 LSB under at
       ss_hot and 3 LSB over at ff_cold (calibration_on_transistors in signoff/pending; the
       failures document gives the trips).
   * - C4
     - Ratios 6 and 7 are never run on transistors, and locked accepts a divider that divides
       by 7 at ratio 8, since fb still matches the reference.
     - Wrong output frequency in silicon
     - locked also needs exactly N clk_out edges in every reference cycle. The divider counts
       ratios 6, 7 and 8 from a 2 GHz clock, above 1.2 times the ring's top band.
     - tests/test_measure.py (a run with 7 edges per cycle is not locked), and row
       divider_count at every corner.
   * - C5
     - The final band search can move to a band where the trimmed code no longer compensates,
       by nearly 0.3% per % against a limit of 0.15%.
     - Blocks the sensitivity rows
     - When the final band search changes the band, repeat the trim search in the new band.
     - Logic bench case band_midpoint.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ff_cold the loop deck's operating point fails, ngspice falls back to a transient
       start that drops the .ic, and vctrl starts at 0.14 V. With the ring latched, the
       divider's clock is high and its latch nodes and the detector's internal node float
       between off devices.
     - Blocks the lock row
     - The divider counts on the falling edge of its clock, so every latch node is driven at
       the operating point, each output latch has weak feedback, and the detector has a keeper
       on its arm node, where it does not fight the reset.
     - Every command bench fails on a fallen-back operating point (tests/test_pll_cli.py). Rows
       lock and divider_count at every corner.
   * - L2
     - The supply sensitivities came from ``vco_bench``, with ideal current sinks, an ideal
       header drop and four to six cycles.
     - The sensitivity rows read the wrong circuit
     - The rows are read on the core's ring path (header, trim DAC, ring with its local reference,
       both converters, divider and driver, with the core's wire estimates; pll_ring since commit
       f669136, the whole core before)
       with vdd stepped and vddr following, over enough cycles that halving the time step moves
       the figure by less than 0.005% per %. The row is the magnitude and the signed value is
       printed beside it.
     - Calibration bench (sens_800_step_change_pct, the change when the step is halved) and
       tests/test_calibration.py (known supply paths give known sensitivities with their sign).
   * - L3
     - At ff_cold s(11111) is -0.08% per % and f(11111)/f(00000) is 0.82, short of -0.1 and
       0.85.
     - Zero can fall outside the trim range
     - Partly fixed. The ring's offset current now comes from a degenerated device on a 45 uA
       local reference with large gates, and the converters draw from vddr. s(11111) is met at
       every corner. At ff_cold the pull still misses (listed in signoff/pending), because the
       trim DAC's current is larger and its supply gain lower there.
     - Rows ring_sens_untrimmed, ring_sens_full_trim, ring_trim_pull and ring_trim_step
       (``vco_bench`` on the real supply path, every corner).
   * - L4
     - The follower of vctrl sinks about 10 uA while the steering pump sends 64 uA into
       vctrl_buf during a down pulse, and vctrl_buf is the comparators' reference.
     - Can turn a watch's trip
     - No change yet. The reference moves toward the trip already under way, equally in both
       halves, and no watch has ended on the wrong flag. A stronger sink would not help,
       because the late case drifts down, where the output PMOS sources. The limit is the
       follower's Miller loop.
     - Row watch_wrong_trips at every corner; the watch bench prints the reference's shift.
   * - L5
     - The static phase error was given as fb behind ref in one document and ahead in another.
     - Sets the spur and the charge on vcp in a half-measurement
     - The sign is defined once: positive when fb lags ref. The pump bench finds the net charge
       per reference cycle at zero phase error, which causes the offset. Its sign differs
       between corners and between mismatch samples, which explains the two signs.
     - The loop bench's static_phase_error_ps, the pump bench's charge_zero_error_fc and
       static_phase_error_ps, and tests/test_model.py for the sign.
   * - L6
     - Results were typed by hand in README.md and here, and repeated each other.
     - Documents that stop being true at three corners
     - README's results table is generated from what ``signoff run`` leaves, and this table
       cites rows instead of repeating figures.
     - scripts/results_table.py (``make results``) and tests/test_results_table.py.
   * - L7
     - One script held every bench, and the tuning deck wrote the core's instances and wire
       estimates a second time. vco.spice repeated its band capacitors 24 times, and band
       overlap had two definitions.
     - Blocks and wire loads that drift apart
     - The benches are a package, scripts/pllbench, split by bench, whose core.py is the one
       writer of the core's instance. Every deck that needs the ring drives pll_core's own
       vctrl. One subcircuit holds a node's band capacitors, and the tuning bench alone
       measures band overlap.
     - Row band_overlap (tuning bench).
   * - L8
     - The output's duty cycle was 54.2% at tt with no mismatch when the converters were
       driven by the ring itself, because the converter compared each output with mid-supply
       while the ring's outputs rise slowly, fall fast and cross near 0.5 V.
     - Blocks duty_cycle
     - A pfet_01v8_lvt pair compares outp with outn at their differential crossing, crossed
       NMOS mirrors push and pull each sense node, and both edges of clk_out pass the same
       gates (L8a: no latch on single-ended edges). The converter's bench is driven by the ring
       itself through pll_core at 600 and 800 MHz over band and trim.
     - Rows d2s_duty_low and d2s_duty_high (every corner, no mismatch) and duty_cycle (buffer
       bench, 30 samples a corner).
   * - L9
     - With vddr held, vdd alone moved the ring by +0.086% per % at tt, mostly through the
       bias currents of the ring and the trim DAC from the vdd-based bias block, a path the
       trim cannot see.
     - Eats the sensitivity rows' margin
     - The ring's offset current and the trim DAC's unit now come from a local beta-multiplier
       reference on vddr inside the ring, held by MIM capacitors so that it settles after a
       header step. The converters, whose input capacitance followed vdd, now draw from vddr,
       and out_driver shifts the level to vdd. The reference is now the pnp-based one of K2,
       still on vddr, and the band legs' switches take the band bits again at vddr's level.
     - Rows ring_vdd_only and ring_reference_settle (``vco_bench``), and
       sensitivity_vdd_only_600 and sensitivity_vdd_only_800 (calibration bench).
   * - L10
     - Comparator loads of w = 1, l = 1 um gave about 11 mV sigma each, beyond the 25 mV
       3-sigma budget.
     - Upsets the trip symmetry of the half-measurements
     - Series lvt loads, a wider PMOS input pair, threshold mirrors of four units and a
       two-unit NMOS reference, and a mirror of three 2 x 1 um devices a side after the PMOS
       pair, which set cmp_lo's offset at 0.5 V (failures document).
     - Rows comparator_offset_hi and comparator_offset_lo at three vctrl levels, every corner,
       30 samples.
   * - L11
     - A logic clocked from ref's rising edge changed loop_en, pump_reset and supply_sel inside
       the detector's pulses.
     - The opening of the loop and the reset catch a pulse in flight
     - clk_logic toggles on ref's falling edge, so every control changes half a reference
       period after ref rises.
     - A rule that the logic bench checks in every case.
   * - L12
     - In lock, fb's edges coincide with ref's, so a watchdog that samples ref on fb reads the
       same level every cycle and clears lock while locked.
     - Endless relock
     - The watchdog samples clk_logic through two fb flip-flops and counts fb cycles since it
       last changed.
     - Logic bench case long_lock_aligned.
   * - L13
     - At ss_hot bands 5 to 7 latched from vctrl 0.95 to 1.25 V. The ring's eight inverting
       stages carry two edges, and the converters loaded only one parity of stage, so one edge
       gained on the other every turn until they met.
     - Blocks the tuning, model and ring rows at ss_hot
     - Half a copy of the converters' input gates on x3p and x3n balances the two parities.
     - The tuning bench at ss_hot (every band over the measured window), and rows range_high,
       band_overlap and ring_fmax_v1.
   * - L14
     - Near zero phase error the detector and pump deliver 1.8 to 2.1 times their DC current per
       unit of phase, while the model's pump was ideal and the bandwidth rows took the DC
       current. The transistor loop also locked 7 mV off its open-loop lock point at ff_cold.
     - model_agreement missed, bandwidth understated by half
     - The model's pump delivers a charge per cycle fitted against lead at each corner, the
       model starts with the transistors' offset from lock, and the tuning bench takes the
       small-signal gain. The cause itself, pulses that never reached the rail, was mended
       under K1, and the fitted law gave way to a linear one there.
     - Rows model_agreement (loop bench) and bandwidth_low, bandwidth_high and peaking (tuning
       bench), and tests/test_model.py (the pump's charge law and its subcircuit).
   * - L15
     - The random jitter estimate was 19 ps at tt, almost all noise of the ring's 9 uA local
       reference.
     - Blocks random_jitter
     - A 45 uA reference with 16/4 NMOS and 48/6 PMOS devices and a 48/1 offset device, since
       replaced under K2 by a 40 uA pair whose current lifts the kit's pnp junction.
     - Row random_jitter (noise bench, every corner, in CI since K4).

Review of the corner work
-------------------------

The logic, the model and the corner benches were read again, CI was repeated on a clean clone, and
two short simulations were run at tt: the detector alone with leads of both signs, and the ring's
bias currents at -40, 27 and 125 C. The ring's new reference and band current meet K2's drift
row on the schematic and X5's rows at three of the four crossings. Case C2 (``make drift``), the
latch at ss_hot_rc_low, the rest of K5, and K6 with X2 stay open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Loaded by the pump's steering gates, the detector's pulses rose for about 200 ps and fell
       again before reaching the rail, so the pump's charge followed their areas. The charge per
       unit of lead near zero error was 1.7 to 1.8 times the pump's current, and fell with the
       lead.
     - Bandwidth rows, the model's pump and the noise folding all rest on it
     - Two inverters of 0.3 um length delay the reset to 403 ps at tt (308 to 527 ps over the
       corners, ``pfd_bench`` on the schematic), so both outputs sit at the rail before it. The model's pump is the pump's
       current in pulses times the lead plus the charge at zero lead, and the tuning and noise
       benches take the charge per unit of lead from the same charge run.
     - Rows charge_gain_low and charge_gain_high (pump bench, ten samples at every corner),
       with static_offset_ps printed beside them; model_agreement (loop bench); ``pfd_bench``'s
       loaded copy, whose flat_ps fails on pulses that miss the rail; tests/test_charge.py.
   * - X1
     - A gain defined as Q / (Icp L) reads 1.6 and 0.4 at plus and minus 20 ps, because the
       charge at zero lead (mismatch during the longer overlap) swamps it.
     - The K1 row could never be met
     - The gain is (Q(+L) - Q(-L)) / (2 Icp L) at L = 20, 50, 100 and 200 ps, with Icp from the
       1 ns leads of the same run, and Q(0) is printed as a static phase offset of its own.
     - charge.gain_figures and its tests (tests/test_charge.py); rows charge_gain_low and
       charge_gain_high.
   * - K3
     - The ring's relative gain fell to a third of its mid-window value near 0.33 V at ss_hot,
       where the transconductor is nearly off, so the least and greatest bandwidth were 2.97
       times apart.
     - bandwidth_low and bandwidth_high could not both be met
     - The transconductor is 120/0.5 um and turns on about 70 mV lower, and the offset current
       reaches the control diode through about 3 kOhm, which keeps the transconductor saturated
       at the top of the window. The control window is stated once (0.5 to 1.2 V,
       common.CONTROL_WINDOW). Range, band overlap, lock points and bandwidth are read over it,
       and the pump's own window must contain it. Over the lock points k lies within 0.39 to 0.49
       per volt at tt, ss_hot and ff_cold (tuning bench, schematic), and the pump current stays
       at 64 uA, which puts tt near 4.9 MHz, the geometric middle of 3 and 8 MHz (tuning bench in
       the clean-clone run of commit 206fc82, model).
     - Rows range_low, range_high, band_overlap, bandwidth_low, bandwidth_high, peaking and
       control_window_margin (tuning bench, every corner). Logic bench cases window_ss_hot and
       window_ff_cold: the band search leaves every lock point inside the window at ratios 6, 7
       and 8 on the model fitted at those corners.
   * - X3
     - A drift of 12% moves a frozen lock point half a band step from vmid out of the window, so
       k must stay flat down to about 0.45 V at the slowest and coldest corner.
     - Lock over temperature with frozen codes
     - The window is kept whole at 0.5 to 1.2 V with vmid in its middle, and k at 0.45 V at
       ss_cold is now 0.42 per volt against 0.65 mid-window (0.20 before), from an open ring deck
       at band 3 on the schematic. The drift budget that this leaves belongs to K2.
     - The ring deck's figures in the failures document. The drift itself stays open with K2
       (frozen_band_drift in signoff/pending).
   * - K4
     - CI took 2 h 17 min and 16.8 core-hours of user CPU on eight cores. The model's fit ran in
       three benches a corner, every command bench ran up to three ngspice processes while
       signoff filled the cores, random_jitter ran outside CI and the filter fault only at a
       release.
     - Nothing lands on a machine of two cores
     - One ngspice process a command (workers() under signoff), the full fit in the calibration
       bench only and a fit of the one band and the pump in the loop bench, a noise bench with a
       band walk and the measured loop in CI, the filter fault aimed at the noise bench, and
       .ci/run printing the CPU time of every child process. Every open-loop run with vctrl
       forced takes pll_ring, pll_core without its idle front end, derived by
       scripts/ring_core.py (tests/test_ring_core.py), which cut the calibration, tuning, noise
       and buffer benches to a third or less of their CPU at tt.
     - The table of CPU per bench and corner in the failures document and the last line of
       .ci/run: the clean-clone runs of commits f669136 and 98e71c7 took 3.38 and 3.46
       core-hours of CPU and 47 and 48 minutes on eight cores. With the ring of K2 the run of
       commit 143ea8a took 4.25 core-hours, so ci_time is in signoff/pending again.
   * - X4
     - By the failures document's own figures the duty and spur samples alone take 6,700 s, so
       3.5 core-hours cannot hold today's benches.
     - CI budget
     - The measured table of CPU per bench and corner (failures document). The spur bench's
       charge run gives the balance search its first two points. The band walk and lock point
       of the spur and duty benches still run in every sample, because signoff runs each sample
       as its own command and benches share no results; on pll_ring they cost a few seconds of
       a spur sample, whose charge run (on the front end, at 10 ps) is now half of it, and a
       duty sample takes about 5 s of CPU.
     - Same table; 3.38 and 3.46 core-hours in the clean-clone runs of commits f669136 and
       98e71c7.
   * - K2
     - At tt the offset current into vbp rose from 27.5 uA at -40 C to 51.7 uA at 125 C, a copy
       of the beta multiplier, whose current goes as 1 / (mu R^2). At fixed vctrl, band and trim
       the ring ran 27 to 34% faster when hot.
     - Lock with frozen codes over temperature, and range_low at ff_hot_low
     - The drift budget is about 5%, from half a band step and the window (failures document).
       The local reference is a weak-inversion pair's current, proportional to absolute
       temperature, lifting the kit's pnp junction, whose slope is set by resistor ratios and the
       junction and is the same at every process. Three earlier attempts are recorded in the
       failures document.
     - Row ring_temperature_drift (``ring_drift`` bench at tt, ss_hot and ff_cold, in CI).
       ``make drift`` (the model's lock with codes picked at the other end) was not run on this
       design, so frozen_band_drift stays in signoff/pending.
   * - X5
     - A ring that is flat over temperature loses the corners' pairing of the slow process with
       125 C and the fast one with -40 C, which today covers part of the process spread.
     - ring_fmax_v1 and ring_fmin at the crossings
     - With both currents held at their tt values the ring runs 1.45 times faster at ff with low
       passives than at ss with high ones, and a resistor-defined reference adds 27% more. The
       band bits now switch legs of the offset follower and the transconductor, so the band
       current is (5 + band) / 5 of band 0's, and the band capacitors are 0.7 of their former
       area, which widens the span from band 0 to band 7 by about a third with steps near 1.2.
     - Rows ring_fmax_v1 and ring_fmin of signoff/crossings.toml at ss_cold, ss_hot_rc_low,
       ff_hot_low and ff_cold_rc_high (``make crossings``), crossing_ring_fmax_v1 and
       crossing_ring_fmin in signoff/pending.
   * - K5
     - At ff_hot_low 600 MHz was out of range, trim 11111 could not over-compensate at three
       crossings, the top band latched at ss_hot_rc_low and the reference settled in 33 ns.
     - Range and trim at legal operating points
     - Partly. ``vco_bench`` ran again at the four crossings on the ring of K2: fmax on V1,
       fmin and the reference's settling now hold at ss_cold, ff_hot_low and ff_cold_rc_high,
       while the top band still latches at ss_hot_rc_low and the trim still cannot
       over-compensate at ff_hot_low and ff_cold_rc_high (crossings document). The other benches,
       and the tuning, calibration and pump benches that were never run there, were not run.
     - ``make crossings``, the crossings document and the crossing items in signoff/pending.
   * - K6
     - The trim search decided by transistor halves ended 1, 2 and 3 LSB from the transistor
       null at tt, ss_hot and ff_cold, because the ring overshoots for about 4 ns after a header
       step.
     - The residual after trim, 0.06% per % at 3 LSB
     - Open. The overshoot comes from the ring's bias, which K2 changes, so the bound on the
       step's phase or the longer reset hold is sized after it.
     - ``make trim-search`` (calibration_search bench); calibration_on_transistors in
       signoff/pending. The model's own search, with the trim tables of T4, lands 0.33, 0.18 and
       -0.43 LSB from the null at 800 MHz and -0.10, -0.37 and 0.17 LSB at 600 MHz at tt, ss_hot
       and ff_cold (picked_minus_null in the calibration bench's log, clean-clone run of commit
       2c19f5a, schematic), so model_fast_supply_response is no longer listed.
   * - X2
     - Restarting the divider on ref moves fb by whole ring periods, which trips cmp_hi in both
       halves and clears every bit.
     - The fix proposed for K6 would break the search
     - No restart. K6 is to be closed by bounding the phase that the ring gains after a V3 to
       V1 step or by a longer reset hold.
     - Same as K6.

Review of the ring over temperature
-----------------------------------

The ring over temperature, its trim DAC and the calibration bench were read, CI was repeated on a
clean clone, and short runs were made on the schematic: the ring at fixed codes over temperature
at five processes, its supply sensitivity against trim code in two bands, its period and bias
nodes after a header step, the detector alone and a half-measurement. The findings on the trim's
accuracy come first, then T1, T6 and T8, which prepare the ring for its layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T2
     - After a header step from V1 to V3 at tt the ring ran about 0.9% fast for about 10 ns and
       gained about 90 ps over its settled response, because vbp and vb followed vddr late. The
       model fitted this (sens_fast), so its search kept bits that it should clear, 3 to 5 LSB
       above the transistor null at 800 MHz.
     - The residual after trim, and the product's own technique
     - Open. Native cascodes take the offset legs' and the transconductor's drains off vbp and
       diode_drain, vbp's wire runs over a vddr shield, and the DAC runs at four times its former
       current. The worst step phase at tt fell from 131 to 54 ps (``vco_bench``, schematic),
       against 20 ps, and vbp alone (trim 00000) still leaves 27 ps. A fold of shorter units made
       vb faster (46 ps at tt) but was not kept, because it doubled the fold's mismatch (T5). The
       attempts and their runs are in the failures document.
     - Row ring_step_phase (``vco_bench``, V3 to V1 and V1 to V3 at trim 10000, every corner),
       with the trim 00000 figures beside it; ring_step_phase in signoff/pending;
       tests/test_step_phase.py. The model's search against the interpolated null is printed by
       the calibration bench (picked_minus_null_600_lsb and picked_minus_null_800_lsb).
   * - Y1
     - A capacitor from vbp to vddr leaves the same phase, dV C_vss / gm of the vbp diode,
       whatever the total capacitance.
     - The first fix proposed for T2 would not work
     - No bypass capacitor. C_vss on vbp and diode_drain is cut instead (the cascodes and the
       shielded wire of T2), and no feed-forward from vddr to vb is used, since it would be exact
       at one code only.
     - Same as T2: the trim 00000 figures of ``vco_bench`` show the vbp part alone.
   * - T3
     - The DAC's legs were single devices of five widths in five model bins, so the sensitivity
       fell by 0.065% per % from code 15 to 16 against 0.019 between neighbours (tt, band 5).
     - A residual of 1.5 LSB wherever the null falls at a carry
     - Every leg, the unit reference, the fold and its band legs are built from one unit device
       each, repeated as separate instances (a fingered device is binned by its total width in
       ngspice, and its current differs from that of the same number of unit devices), each leg's
       switch scales with its leg, and the vb diode is three units of the
       compensation devices' width.
     - Row trim_carry_step (calibration bench, the largest change between adjacent codes at 7 to
       8, 15 to 16 and 23 to 24 and beside them, read from the fit's trim walks at every corner).
   * - Y2
     - Larger DAC mirrors at the same current slow the sum node four times, and the fold's band
       legs sat in other width bins.
     - T5's fix would undo T2's
     - The unit reference's device is ten times wider and the fold has four times the gate area,
       with the DAC's current raised four times, so the overdrive is kept and the threshold
       mismatch halves. Doubling the length as well would have made the sum node four times
       slower, so the fold's units are 1.6/1 um. The fold's band legs are units of the same
       device as the fold.
     - ``vco_bench`` (step phase at trim 10000 against 00000); ``trim_ends`` (mismatch samples).
   * - T4
     - The transistor null moved by about 2 LSB a band, and the model fitted one straight line
       through three codes at the 800 MHz band for every band.
     - The model's search is right at 600 MHz only by chance
     - The model fits its sensitivity against code from trim walks at the lock band of 600 and
       800 MHz (14 codes at 800 MHz with the carries, 7 at 600 MHz) and takes it linear in code
       between them and linear in band between the two bands. A first walk of five codes at one
       vctrl places the null; the table walks then run in the band that the logic's search picks
       at the predicted code, with every code at the model's lock vctrl for it, because the null
       also follows vctrl inside a band (at ss_hot a walk at the 10000 lock point's vctrl left
       the picked code at 0.058% per %). The calibration bench prints the null interpolated
       from those points and the picked code's distance from it in LSB.
       Open: the transistor null still moves by more than one LSB between adjacent bands at
       800 MHz at tt and ss_hot, because it follows vctrl inside a band, which the DAC's band
       scaling alone cannot follow.
     - Rows sensitivity_residual_600 and sensitivity_residual_800 (at most 0.045% per % at the
       picked code, every corner) beside sensitivity_600 and sensitivity_800;
       picked_minus_null_600_lsb and picked_minus_null_800_lsb in the calibration bench's log;
       tests/test_model.py; trim_null_between_bands in signoff/pending.
   * - T5
     - Trim 11111 reached only -0.127% per % at ff_cold with no mismatch, and the DAC's gain
       rested on lvt mirrors of 1 to 4 um squared.
     - A weak DAC puts the null past 11111, and the search ends in cal_fail
     - Mirrors of four times the area (Y2). Ten mismatch samples of the sensitivity at trim 00000
       and 11111 at 600 and 800 MHz at every corner are a make target whose results are recorded.
     - ``make trim-ends`` (bench trim_ends, outside CI), whose figures at tt, ss_hot and ff_cold
       are in the failures document. Rows ring_sens_untrimmed_margin and
       ring_sens_full_trim_margin, one pair a corner, hold the nominal ends in CI at three times
       that corner's sigma inside the limits, beside ring_sens_untrimmed and ring_sens_full_trim.
   * - Y4
     - Ten mismatch samples of two codes at two bands and supplies in CI, the carry codes and the
       extra fit codes would cost more CPU than the logic bench's split saves.
     - CI budget
     - The carry codes are read inside the calibration bench's fit, from trim walks in which the
       ring keeps running, and the trim ends' mismatch samples run outside CI.
     - The CPU table in the failures document; ci_time in signoff/pending.
   * - T7
     - CI used 4.41 core-hours and the logic bench with its fault about 2,470 s of it.
     - Nothing lands on two cores
     - The logic bench runs in two command benches: logic (the cases that no trim decision
       passes through, with over_compensated as the case where calibration can't succeed) and
       logic_trim (the other eight), and the keep and clear fault reruns logic_trim alone. The
       spur and buffer decks use KLU and stop after their last read cycle. The ring decks with
       vctrl forced use KLU as well, and the calibration bench reads the sensitivity at 00000
       and 10000 only when asked (``--ends``), since no row reads it.
       The clean-clone run of commit fdd4763 counted 4.28 core-hours, so the budget is still
       missed.
     - Rows logic_bench, logic_cases, reset_unknowns and logic_trim_failures; the CPU table in
       the failures document and the last line of .ci/run; ci_time in signoff/pending while the
       budget is missed.
   * - T1
     - At band 4, V2, trim 10000, 0.85 V and 1.8 V the ring moved by +7.0% from -40 to 125 C at
       one skewed process and -4.7% at the other, against the 5% that the window leaves.
     - Codes frozen at one end of the range can leave the window at the other on a skewed wafer
     - The ring's own drift follows its PMOS loads, whose threshold moves by about 150 mV either
       way at sf and fs. The offset current carries a PMOS term, a pfet_01v8_lvt driven one
       regular pfet_01v8 drop below vddr and mirrored into the offset legs, whose current falls
       with temperature most steeply when the PMOS is fast. The ring_drift bench's worst point
       went from -5.29 and +5.72% (netlists of commit 0d87fe0) to +3.04 and +3.74% (commit
       af27a67) at sf and fs, on the schematic. The failures document holds both attempts with
       their runs.
     - Row ring_drift_skewed (``ring_drift`` at sf and fs, 1.8 V, typical passives) in
       signoff/crossings.toml, run by ``make crossings``; row ring_temperature_drift at tt,
       ss_hot and ff_cold in CI. The model's frozen-code runs (``make drift``) were not run
       (frozen_band_drift in signoff/pending).
   * - Y3
     - Band capacitors of a 2 um unit would enlarge the largest band step and eat the drift
       budget, and no common change of the reference's slope mends both skewed corners.
     - The window's room for drift
     - Today's band steps are kept, so the 5% budget of X3 stands, and the skewed corners are
       mended by the PMOS term of T1 rather than by the reference's slope.
     - Same as T1, and T6 for the plates.
   * - T6
     - The smallest band plate (1.715 um) is under the 2 um that the kit's Magic generator draws,
       so LVS would fail on a property. The ring's bias shared the ring's file, and the ring stayed
       out of its latched state only by a few femtofarads.
     - LVS of the drawn ring, and a latched ring at a crossing
     - The plates keep their sizes on the 5 nm grid (1.715, 2.425 and 3.43 um) and are painted
       directly by the layout, since the kit's DRC decks ask for 1.0 um of capm (capm.1). The
       local reference and the V-to-I converter are a block of their own, ring_bias, which stays
       a schematic with wire estimates, and spice/vco.spice holds the ring as it will be drawn.
       The equal-length floorplan belongs to the layout.
     - ``vco_bench`` and every deck on pll_core or pll_ring simulate ring_bias and vco as two
       blocks; the plates are checked by DRC when the ring is drawn (layout in signoff/pending).
   * - Y5
     - The schematic already latched at ss_hot_rc_low on V1, top band, trim 11111 and 1.2 V,
       and the converters' tap wires loaded one side of the ring.
     - The latch check on the extracted ring would fail before any layout
     - The copy on the third stage takes half of the converters' wiring (5 fF a side) as well as
       half of their gates. The ring then runs at 1418.7 MHz at that crossing (``vco_bench``,
       schematic, netlists of commit 283588e). On a short open-ring deck (schematic) it still
       starts with 6 fF added to outp and outn and latches with 7 fF, while a quarter copy of the
       gates latches. The layout must keep outp and outn within 5 fF of the other stage outputs.
     - ``vco_bench`` at ss_hot_rc_low in ``make crossings`` (ring_fmax_v1); the edge, the margin
       and the runs in the failures document. The extracted ring's check with mismatch samples
       belongs to the layout.
   * - T8
     - The transistor loop locked with fb 37 ps ahead of ref at tt and 69 ps at ss_hot, while the
       pump balanced within a few ps at the same lock point.
     - Low, the spur and the model's lock point
     - No leak: the locked operating point draws 0.8 pA from vctrl at tt and 0.24 nA at ss_hot
       (operating point on the schematic). The offset comes from fb's 210 to 250 ps edge, on
       which the detector fires later than on ref's. A buffer on fb cut it to -9 and -29 ps but
       left the ff_cold loop's edges spread by 10.7 ps at the bench's 20 ps step (loop bench,
       schematic, commit 6870615), so it was taken out and the offset is recorded. The
       clean-clone run of commit af27a67 reads -38.6, -71.3 and -20.8 ps at tt, ss_hot and
       ff_cold.
     - The failures document, with the operating point, the charge runs and the buffer's loop
       runs; static_phase_error_ps in the loop bench's log at every corner.

Review of the layout plan
-------------------------

The plan's layout section and its budgets for the drawn ring and header were read against the
netlists, the sign-off command's help and the kit's Magic files before anything was drawn. The
ring and header were then drawn (layout/vco.tcl, layout/header.tcl) and each became a
configuration of its own (signoff/ring.toml, signoff/header.toml), and every bench of
signoff/pll.toml simulates their extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A budget of all eight stage outputs equal within 2 fF contradicts the balancing copy,
       which loads x3p and x3n with 13 fF against 5 fF on the others, so that outp and outn with
       their converter taps stay balanced. Meeting it would remove the balance that keeps the ring
       out of its latched state at ss_hot_rc_low.
     - The latch case on the extraction
     - Each node is held within 2 fF of its own schematic estimate (5 fF on x1, x2, outp and outn,
       13 fF on x3). The drawn ring extracts at 6.05 to 6.88 fF on the first six and 14.8 fF on x3,
       1.88 fF from the estimate at worst, after a second drawing that cut 5.4 fF over the
       estimate to this. x3 is kept about 8 fF above outp and outn, the schematic's balance
       (-7.93 fF against -8), since the converters' taps load outp and outn outside the block.
     - Rows ring_stage_wire and ring_vbp_to_vss of signoff/ring.toml (ring_wire bench, extracted); the
       latch case is ``signoff sim sweeps/crossings.toml ring --corner ss_hot_rc_low``, in
       ``make crossings``; the failures document.
   * - Z2
     - ring_fmax_v1 held 1100 MHz on the schematic with wire estimates, a view that ends when the
       ring has its layout key, and read on the extraction it would leave the layout 2.9% of
       slowing at ss_hot.
     - A row that fails for a view no longer simulated
     - The row moved to the extracted view at the plan's extracted budget of 880 MHz in the change
       that set the layout keys, with the reason in the row, here and in the crossings. The
       schematic's last figures (1396, 1133 and 1785 MHz, clean-clone run of commit fdd4763) stay
       in doc/schematic_results.md.
     - Row ring_fmax_v1 (``vco_bench``, extracted) and row ring_fmax of signoff/ring.toml.
   * - Z3
     - CI was already at 4.28 core-hours before the extraction, two configurations and a layout
       fault were added, so it can't land within 120 minutes on two cores.
     - CI does not land on a small machine
     - Not met yet. The keep and clear fault reruns the trim walk instead of logic_trim, the
       closed loop runs on KLU and the calibration bench runs the sign halves, and the layout
       fault reruns only the ring's wire bench. The clean-clone run of commit edb58cb, with
       both extractions, both block configurations and the layout fault, counted 18,803 s of
       CPU (5.22 core-hours) against 12,600 s.
     - ci_time in signoff/pending, with that run; the CPU table in the failures document.
   * - Z4
     - The noise bench assigned devices to the ring by instance name, and the extraction renumbers
       them, so every ring device but the four cells would have counted as the ring's bias.
     - random_jitter and its split read wrong, with totals that still add up
     - Devices of the vco are assigned by their nets: a device on a ring node is the ring's, and so
       is one on a net that only the ring's devices reach through a terminal (a band plate's
       bottom plate and its switch). On the schematic at tt the rule gives the old split exactly
       (ring 1.7111 ps, bias 9.3665 ps, random_jitter 9.6549 ps, both rules run on the netlists of
       commit 1f9d549). On the extraction in the clean-clone run of commit 88adbe0 the ring's part
       reads 1.658 ps at tt against 1.711 on the schematic, 3% apart, and the bias chain's
       8.335 ps against 9.367, with random_jitter at 8.64, 7.93 and 8.50 ps at tt, ss_hot and
       ff_cold.
     - tests/test_noise.py, whose renumbered flat copy of the vco splits exactly as the schematic;
       the noise bench on the extraction in every CI run.
   * - Z5
     - The wires of vbp and diode_drain from ring_bias to the ring were carried only by the ring's
       own estimates, which drawing removes, so the link to the bias's cascodes would be lost.
     - The step phase reads low on the extraction
     - pll_core and pll_ring carry 2 fF each for the two links, and the ring decks that build the
       ring path themselves carry the same. The vbp budget counts the link: 4.6 fF drawn and 6.6 fF
       in all, against 8.
     - Row ring_vbp_to_vss of signoff/ring.toml; tests/test_ring.py and tests/test_ring_core.py.

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project. It must turn a met
row into a missed one.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Slip
     - Caught by
   * - logic_keep_clear_swapped
     - The trim decision keeps the bit on the mirror pair of comparator trips.
     - Row trim_walk_failures (bench trim_walk, the trim search alone in Icarus with set
       comparator answers). With the patch all nine cases failed, with 146 failed checks
       (``signoff sim`` of trim_walk on a patched copy of commit 3fc53a1, run folder
       build/signoff/trim_walk-fault). Until then the fault was aimed at row
       logic_trim_failures, where all eight cases of bench logic_trim failed.
   * - loop_filter_sheet_resistance
     - The filter resistor is drawn in res_high_po with its length worked out from another
       resistor's sheet, about 1.7 kOhm instead of 9 kOhm. The pump current does not follow,
       because the bias replica keeps its own units.
     - Row random_jitter (noise bench, model), because one circuit fault must move a row of the
       model. In the clean-clone run of commit 206fc82 the patched filter fitted to 1.5 to
       2.1 kOhm, the loop's bandwidth fell to 1.6 to 2.4 MHz with 5.3 to 6.3 dB of peaking, and
       the estimate rose to 21.0 ps at tt, 17.0 ps at ss_hot and 18.9 ps at ff_cold, against 8.3,
       6.7 and 7.5 ps unpatched. The filter's own rows (loop_filter_resistance_tt, _ss_hot and
       _ff_cold) also miss on it: on a patched copy of commit 3fc53a1 the filter's deck read
       1.74, 2.07 and 1.46 kOhm against 9.03, 10.81 and 7.55 kOhm unpatched (run folders
       build/signoff/filter-fault-CORNER and filter-CORNER of that worktree).
   * - divider_clock_device_on_top
     - The clock PMOS of the counter's first flip-flop is placed at vdd above the logic
       pull-up, and the counter skips states (ratio 6 counts 3 at tt in a patched copy).
     - Row divider_count.
   * - ring_dummy_route_left_out
     - The ring's dummy route on x3 is left out of layout/vco.tcl: the metal4 wires from x3p and
       x3n stop at the balancing copy's gates, and the two plates that carry the rest of the
       converters' load are not drawn. DRC and LVS pass, because only wire is missing.
     - Row ring_stage_wire of signoff/ring.toml (ring_wire bench, which sums the extraction's
       capacitors and simulates nothing). In a patched copy of commit 4e0a60c x3p and x3n
       extracted at 7.8 and 9.6 fF against 14.8 fF unpatched, and the row read 5.19 fF against
       1.88 fF unpatched and its 2 fF limit.

