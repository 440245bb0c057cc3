Design failures
===============

Each failure met while building the blocks, the loop, the logic and the model is kept here with
its cause and its fix. Figures are from the schematic at tt unless a corner is named, as printed
by the block's own testbench (for example ``bias_bench``), by a command bench (for example the
loop bench), or by the logic bench around the model.

Bias
----

Beta-multiplier currents at 18.6 uA instead of 10 uA
   The first source resistor of the beta multiplier was too short. It is now ``l=77``, retuned
   after the core devices were enlarged.

ibias_cp 3% high from a 24 mV amplifier offset
   With an lvt pass device the pass gate sat at 1.13 V, which left the output-side input
   transistor of the amplifier close to triode. The pass and copy devices are now pfet_01v8,
   the pass gate sits near 0.6 V, and with long loads the offset is -1.3 mV.

Start-up currents read up to 2.4% wrong
   Trap integration made the ammeter currents alternate from step to step. The bias testbench
   sets ``xmu=0.49``, which damps the ringing.

Mismatch of 1.8% on Icp times R and 9% on the beta outputs
   The mirrors were small. Devices four times larger (4 x 4 um NMOS units, 16 x 4 um PMOS)
   bring this to 0.8% and 4% over 10 samples at tt.

16% overshoot in the replica amplifier
   Enlarging the input pair moved the second pole. The compensation capacitor went from
   32 x 32 um to 45 x 45 um, and a vdd step now overshoots by 7%.

Charge pump
-----------

Down current 19% high
   A 1:8 nfet mirror drawn as w=2 against w=16 had different thresholds, because the threshold
   moves with width. Every mirror is now built from repeated units of one width.

ibias_cp port at 0.40 V, amplifier loads starved
   The pfet_01v8 threshold is near 1 V in these models. The analog PMOS devices are
   pfet_01v8_lvt.

Amplifier tails at 17 uA instead of 2.5 uA
   The same width effect on lvt devices, fixed the same way with unit devices.

Follower offset of 4.7 mV
   The output mirrors saw different drain voltages. NMOS mirrors of l=4 and a moved output node
   bring it to 3.7 mV.

Follower ringing near 5 MHz
   The output pole lay below the unity-gain frequency with the 2 pF load. A wider output PMOS
   with 2 pF and 6 kOhm of Miller compensation settles a 20 mV step in 115 to 350 ns with under
   1 mV of overshoot at tt, ss_hot and ff_cold.

Testbench over 10 minutes
   pfet_01v8_lvt at l of 1.5 to 3 um, inside the closed follower loop, sent nearly every DC point
   into gmin stepping. The lvt devices are at l of 1 um or less, and the trip points come from a
   transient ramp up and back, averaging the two crossings to cancel the comparator delay.

vmid nodes nearly floating while the preset is off
   The lower divider leg now goes straight to vss, which still draws no current while
   vctrl_preset is low.

Oscillator and trim DAC
-----------------------

No oscillation in the first ring
   The first stage was wired without the crossing, so the ring latched. The feedback is crossed.

One start-up pull-down could not break every latched state
   A pull-down on the first stage's output cannot break the state that holds the first stage
   low-low. A second pull-down on the second stage, each with a dummy on its partner, breaks
   both latched states, and at w = 4 it pulls hard enough at ss_hot.

Untrimmed sensitivity of +0.52% per %
   The cross-coupled pair (0.7 um) and the input pair (3 um) were made weaker.

Trim code 31 compensated less than code 16
   The summed DAC current reached 176 uA and drove the pull-downs into triode. Legs of an eighth
   of the unit bring the sum to 27 uA and keep the pull-downs in saturation.

Offset mirror added +0.35% per % of supply sensitivity
   The PMOS copy feeding a long NMOS diode fell into triode. A wider NMOS fixed it.

Tuning slope peaked at 0.52 per volt mid-window
   A wider, more degenerated transconductor (20/0.5 with 26 kOhm) flattens k to 0.45 per volt.

Top-band overlap of 16% at ss_hot
   The high MIM corner enlarges the top band step. Narrow, long band switches (0.42/0.25 um a
   unit) make the capacitors count for less at high frequency.

Tuning slope a third of its peak at the bottom of the window when cold
   At ss, 1.71 V and -40 C the 20/0.5 um transconductor turned on only near 0.5 V, so k was 0.20
   per volt at 0.45 V against 0.61 mid-window (an open ring deck with vctrl forced, band 3, trim
   10000, V2, schematic). A transconductor of 120/0.5 um in six fingers turns on about 70 mV
   lower, and k at 0.45 V is 0.42 against 0.65 in the same deck. The earlier turn-on took the
   transconductor's drain headroom at ss_hot, where it went into triode above 1.2 V and the tuning
   testbench failed on a frequency that was still moving. The offset current now reaches the
   control diode through about 3 kOhm, which holds the diode's drain 0.1 to 0.15 V above vbp.
   Both changes made the ring 7% faster at vmid, which moved the 800 MHz target at ss_hot to high
   in band 5, where the untrimmed sensitivity is -0.01% per % (``vco_bench`` at ss_hot,
   schematic), so ring_sens_untrimmed failed. The diode was widened from 2.75 to 3.1 um and the
   degeneration shortened from 55 to 50 um, so that the ring runs at its former speed at vmid,
   and ring_fmax_v1 at ss_hot now reads 1103 MHz. From 0.5 to 1.2 V, k spreads 1.18 times at tt,
   1.12 at ss_hot, 1.24 at ff_cold and 1.28 at ss_cold (same deck), and over the tuning bench's
   lock points it lies within 0.39 to 0.49 per volt at tt, ss_hot and ff_cold. A native
   nfet_03v3_nvt input turned on about 0.5 V too low and ran out of drain headroom at the top, and
   a 160 um transconductor left its source node settling too slowly near turn-on at ss_hot.
   The wider device adds about 100 fF at vctrl, which the fitted C2 takes up.

Three-LSB step at the trim DAC's major carry
   The binary legs were single nfet_01v8 devices of 0.5, 1, 2, 4 and 8 um, which the kit puts in
   five width bins, so the MSB outweighed the lower legs. At tt, band 5, V2 and the 800 MHz lock
   point of trim 10000 (vctrl 0.708 V), the supply sensitivity fell by 0.059% per % from code 15
   to 16 and by 0.040 from 7 to 8, against 0.017 to 0.024 between the other codes from 6 to 25,
   and from 15 to 16 by 0.047 at ss_hot (band 6) and 0.042 at ff_cold (band 3) (a copy of the
   ``vco_bench`` deck at fixed codes, schematic, outside signoff). Fingers do not
   help in ngspice, which bins a fingered device by its total width and evaluates it by the width
   of one finger: an nfet_01v8 of w = 16, l = 0.5 and nf = 16 carried 19.3 times the current of
   the 1 um unit at the same bias (an operating point at tt). Every leg and the unit reference
   are now separate 1/0.5 um devices (leg k has 2^k, the reference 16), each leg's switch is
   2^k times 0.5 um, and the fold, the vb diode and the compensation pull-downs are built from
   units of their own. In the same deck the largest change between adjacent codes at 6 to 9, 14
   to 17 and 22 to 25 is now 0.028% per % at tt (7 to 8, vctrl 0.684 V), 0.027 from 15 to 16, and
   0.025 at ss_hot (6 to 7, band 6, vctrl 0.786 V) and 0.027 at ff_cold (6 to 7, band 3, vctrl
   0.785 V). One unit device with m=16 and mult=16 carried the current of sixteen separate
   units to eleven digits at tt, and a 14-code trim walk with the DAC written that way gave the
   same edges to 3 fs at 19% less CPU (decks outside signoff). It is not kept: the kit's devices
   are subcircuits, and the project repeats an instance rather than put m on a subcircuit
   instance, which ngspice can drop.

The compensation gate followed a header step in about 10 ns
   After a V1 to V3 or V3 to V1 header step at 800 MHz (made before break, band and vctrl of the
   800 MHz lock point at trim 10000), vb reached 1% of its settled step, averaged over a ring
   period, 10.1 and 11.2 ns after the step at trim 10000 and 9.3 and 10.7 ns at 11111 at tt, 13.6
   to 15.4 ns at ss_hot and 6.4 to 7.8 ns at ff_cold (a copy of the ``vco_bench`` deck,
   schematic, outside signoff). The unit node, the sum node and vb each had a time constant near
   1 ns at 7 to 40 uA. The DAC now runs at about four times the current. The legs are 0.5 um
   long, the reference has 16 units against 31 in the legs, the vb diode is three units of the
   pull-downs' size, and the fold's units keep the former overdrive. The wider unit reference's
   gate kicked vg by about 12 times its settled step through the step, so the gate reference now
   carries four times its former current. In the same deck vb now settles within 1% in 4.8 and
   6.1 ns at 10000 and 4.1 and 5.5 ns at 11111 at tt, 5.7 to 8.2 ns at ss_hot and 2.8 to 4.6 ns
   at ff_cold, the V3 to V1 step being the slower, and after 1 ns it has covered 23 to 71% of its
   step. The target of about 1 ns is not met. Doubling W and L of the fold's mirrors was not
   taken, because at a fixed overdrive a node's time constant grows with the square of the
   length, and 2 um devices would have made the sum node four times slower. The fold's devices
   have four times the former gate area at four times the current instead, which halves their
   threshold mismatch at the same overdrive. The DAC now has 105 MOSFETs against 40, and
   ``vco_bench`` took 438, 434 and 581 s of CPU at tt, ss_hot and ff_cold (``signoff sim``,
   schematic) against 332 s at tt before on the same machine.

The null moves with the control voltage inside a band
   The null was interpolated from the sensitivity at codes 8, 16 and 24 with vdd stepped by 1% and
   vddr following, at the vctrl that gives 800 or 600 MHz at trim 10000 in two adjacent bands (a
   copy of the ``vco_bench`` deck, schematic, outside signoff). Where the sensitivity at code 8 is
   already negative the null lies below 8, and the table gives that sensitivity instead.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Target (MHz)
        - Lower band (vctrl)
        - Null
        - Upper band (vctrl)
        - Null
      * - tt
        - 800
        - 4 (1.05 V)
        - 10.2
        - 5 (0.69 V)
        - 12.0
      * - tt
        - 600
        - 2 (1.24 V)
        - 14.8
        - 3 (0.87 V)
        - 15.4
      * - ss_hot
        - 800
        - 5 (1.19 V)
        - below 8 (-0.140% per % at 8)
        - 6 (0.79 V)
        - below 8 (-0.058% per % at 8)
      * - ss_hot
        - 600
        - 4 (1.04 V)
        - below 8 (-0.019% per % at 8)
        - 5 (0.67 V)
        - 10.3
      * - ff_cold
        - 800
        - 2 (1.13 V)
        - 18.0
        - 3 (0.78 V)
        - 18.1
      * - ff_cold
        - 600
        - 0 (1.27 V, outside the window)
        - 24.8
        - 1 (0.87 V)
        - 24.0

   In every pair but the last the band at the lower vctrl has the higher null, because the
   untrimmed sensitivity changes with vctrl far more than the DAC's step changes with the band.
   The last null is extrapolated beyond code 24. The nulls stay within one LSB at 600 MHz at tt
   and ff_cold and at 800 MHz at ff_cold, and move by 1.9 LSB at 800 MHz at tt and by several LSB
   at ss_hot. A band scaling that brought the tt pair at 800 MHz within one LSB would have to be
   about (2 + band) / 2, which leaves too little trim in the bottom bands, where 600 MHz lies at
   ff_cold. The fold keeps a scaling of (9 + band) / 9, close to the former (8.6 + band) / 8.6.

vb followed a header step through a slow sum node
   With the DAC built from one unit device, vb's lag still held about 27 of the 54 ps that
   ring_step_phase read at tt. A deck of the header, the trim DAC and the ring held by
   ring_start, at trim 10000 and at the band and a vctrl near the 800 MHz lock point of each
   corner, was stepped from V3 to V1 and back (schematic, outside signoff). Each node's lag was
   taken as the area between its response and its settled step, divided by the step. At tt the
   reference current (vddr - degen) lagged vddr by 0.17 ns, the unit node added 0.22 ns, the
   fold's gate (vddr - sum) 0.61 ns and vb 0.37 ns, so the sum node, which carried the gates of
   26 fold units of 1.6/1 um, was the slowest pole.

   A fold of 0.8/0.5 um units was tried, which keeps the W/L and the overdrive of the
   1.6/1 um unit at a quarter of its gate area. The device count is unchanged. In the same deck the
   sum node then added 0.17 ns and vb 0.29 ns at tt, and vb's lag behind vddr fell from 1.37 to
   0.85 ns at tt, from 2.00 to 1.27 ns at ss_hot and from 0.92 to 0.57 ns at ff_cold (V3 to V1,
   the V1 to V3 step within 0.03 ns of it). The largest part left was the reference and
   the unit node, 0.39 ns at tt. ``trim_dac_bench`` gave vb_settle_ns of 2.7, 3.8 and 1.9 ns at
   tt, ss_hot and ff_cold against 4.5, 6.2 and 3.1 ns with the 1.6/1 um fold (``signoff sim``, schematic). The
   ring bench gave these step phases (``signoff sim`` of ``vco_bench``, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Fold unit
        - V3 to V1, trim 10000 (ps)
        - V1 to V3, trim 10000 (ps)
        - V3 to V1, trim 00000 (ps)
        - V1 to V3, trim 00000 (ps)
      * - tt
        - 1.6/1 um
        - -53.8
        - +48.1
        - -27.0
        - +21.4
      * - tt
        - 0.8/0.5 um
        - -45.5
        - +40.0
        - -27.0
        - +21.5
      * - ss_hot
        - 1.6/1 um
        - -74.7
        - +65.2
        - -39.3
        - +30.2
      * - ss_hot
        - 0.8/0.5 um
        - -63.7
        - +54.4
        - -39.3
        - +30.2
      * - ff_cold
        - 1.6/1 um
        - -37.0
        - +34.9
        - -18.4
        - +16.5
      * - ff_cold
        - 0.8/0.5 um
        - -31.5
        - +29.7
        - -18.3
        - +16.4

   The DAC's part of the worst step phase (trim 10000 against 00000) fell from 26.8 to 18.5 ps at
   tt, from 35.4 to 24.3 ps at ss_hot and from 18.5 to 13.2 ps at ff_cold, so ring_step_phase still
   misses at every corner. Every other row of the ring bench that was met is still met at every
   corner, and ring_temperature_drift read -3.0, -4.3 and +3.6% at tt, ss_hot and ff_cold
   (``signoff sim`` of ``ring_drift``, schematic).

   The shorter units cost the DAC 4.7 to 6.0% of its swing from 00000 to 11111. ring_sens_full_trim
   read -0.320, -0.404 and -0.152% per % at tt, ss_hot and ff_cold against -0.360, -0.444 and
   -0.187 with the 1.6/1 um fold, so the margin at ff_cold shrank from 0.087 to 0.052. ring_trim_step read
   0.0271, 0.0244 and 0.0268 against 0.0285, 0.0256 and 0.0282, and vb_supply_gain_10000 fell by
   1.2 to 1.4% at the three corners. The loss is most likely the output units' lower drain voltage
   at high codes, which a shorter channel follows more. In a copy of the ring bench at fixed codes
   and at the vctrl of the 10000 lock point (band 5, 0.714 V, tt, schematic, outside signoff) the
   sensitivity changes by at most 0.0266% per % between adjacent codes at the carries and their
   neighbours (6 to 7), against 0.0284 (7 to 8) with the former fold in the same deck. The
   calibration bench, which reads the carry step for sign-off, was not run. The fold's threshold
   mismatch is twice that of the 1.6/1 um units, which gives back part of the margin that the
   larger mirrors bought for the trim's ends under mismatch (review finding T5), and ``trim_ends``
   was not run on this fold. The change is not kept. It leaves ring_step_phase missed at every
   corner, while it doubles the fold's mismatch and takes 5% of the trim's swing at ff_cold, where
   the trim's end has the least margin. The fold stays at 1.6/1 um units. This is the second
   recorded attempt at the DAC's part of the step phase.

Detector and divider
--------------------

Ratio 8 read 2.67, then 4
   The first feedback of the counter gave an 8-state cycle with no stuck state, but its output
   rose twice in a count. The counter's feedback was chosen again with one rising edge a count.

False toggles in the divider's first flip-flop
   The logic pull-up sat between the clock PMOS and the latch node, and shared charge onto it
   while the clock was high. The clock PMOS is now next to the latch node.

Divider testbench converged only through a transient start at ff_cold
   At -40 C the dynamic nodes of the four counters had no DC path, dynamic gmin, true gmin and
   source stepping all failed, and ngspice fell back to a transient operating point
   (``divider_bench`` at ff_cold, schematic). The testbench now sets rshunt = 1e12, as the command
   benches do. Its operating point then converges by dynamic gmin stepping at ff_cold and by
   source stepping at tt and ss_hot, with no transient start at any corner.

Detector reset pulse of 710 ps
   A chain of long-channel inverters, a heavy keeper and slow restore devices set the reset. The
   chain is gone, one weak keeper remains, and the reset pulse is 212 ps.

Output skew of 14 ps between up and upb
   The pass gate was faster than the inverter. A 0.74 um PMOS and a 0.32 um long NMOS in the pass
   gate bring the skew under 3 ps at tt, ss_hot and ff_cold.

Detector pulses that never reached the rail
   The detector's outputs drive the pump's steering gates, and the 8 um PMOS on up and upb loads
   them far more than the 7 fF of the detector's testbench. With a reset of 214 ps at tt, up rose
   to 0.89 of vdd and fell again before reaching the rail, so the pump's charge followed the
   pulses' areas. The charge gain (Q(+L) - Q(-L)) / (2 Icp L), with Icp the pump's current in
   1 ns pulses, was 1.82 at 20 ps and 1.17 at 200 ps at tt, 1.79 to 1.22 at ss_hot and 1.70 to
   1.12 at ff_cold (charge run of scripts/pllbench/charge.py at vctrl 0.474 vdd, schematic). This
   was the cause of the gain of about twice the DC current near zero error (L14). Two inverters of
   0.3 um length now delay the reset, which lasts 403 ps at tt, 527 ps at ss_hot and 308 ps at
   ff_cold, and the loaded outputs stay at the rail for 57 ps or more before it (``pfd_bench``,
   schematic). The gain is now 1.01 to 1.07 at every corner and lead, and the charge at zero lead
   is 1 to 3 ps of Icp on the nominal schematic (same charge run). Stages of 0.2 um gave flat
   pulses, but the gain at 20 ps reached 1.10 at ff_cold, because the pump's current had less time
   to settle. ``pfd_bench`` now loads one in-phase copy like the pump, and its flat_ps fails when
   the pulses miss the rail.

   Under mismatch (pump bench, ten samples at ff_cold, ``signoff sim`` before the final run, schematic) the
   gain stays within 1.011 to 1.074, the static phase offset within -11 to 14 ps, and the spur
   within -109 to -78 dBc. Note that the pump's current in 1 ns pulses is about 10% below its DC
   current (57 against 64 uA at tt, 45 against 51 at ss_hot, 73 against 80 at ff_cold), so the
   same gain taken against the DC current would read 0.89 to 0.97. The tuning bench and the model
   therefore take the charge per unit of lead from the charge run itself, not the DC current.
   Under the pump's load the skew of up against upb is 10.9, 7.6 and 14.8 ps at tt, ss_hot and
   ff_cold (17, 6 and 26 ps with the old reset), over the 10 ps budget. The output pair was sized
   at 7 fF, and a wider output PMOS made the skew worse (29 ps at tt), so it is open.

Output path
-----------

d2s duty cycle moved 1.6% per 100 mV of ring common mode
   A weak cross-coupled pair left each side switching near a fixed inverter threshold. The
   pair is now 0.6 of the input inverters, which gives about 1% per 100 mV for about 30 uW more.

out_driver lost 1.9% of duty cycle at ff_cold
   The p/n skew of an odd number of stages does not cancel. The driver has four stages, and the
   corners stay within 50.0 to 50.7%.

out_driver mismatch of 0.44% sigma in duty cycle
   The first two stages were a plain taper. They are 1.5 times larger, which gives 0.27%.

Converter duty of 54% from the ring's own outputs
   The converter compared each ring output with mid-supply, while the ring's outputs rise slowly,
   fall fast and cross near 0.5 V. A PMOS pair into a cross-coupled latch first stuck, and with a
   weaker latch gave 77 to 81%, because the falling node lagged. Crossed NMOS mirrors, so that
   each sense node is both pushed and pulled, gave 51.2% with no mismatch but 44 to 62% over 30
   samples. A wider tail, a larger second stage and wider driver stages brought the sigma to
   0.56%.

A wider converter pair stopped the ring at ss_hot
   With a 2 um input pair the ring's oscillation died within 5 ns at ss_hot (band 5, trim 00000),
   both outputs settling near 0.1 V. The pair is 1.4 um, and a load of about 20 fF per ring
   output is the limit found on the ring bench.

Converter power over its share
   The new converter draws about 0.32 mA a copy at tt, about 1.15 mW for both against 0.5 mW in
   the power plan. The power row keeps its margin.

Closed loop
-----------

The first closed behavioural loop ran away from lock
   The reference was started while the divider was already running, so the tristate detector
   first saw a feedback edge. It then kept that pairing, and every cycle gave a 9 ns dn pulse in
   place of a 1 ns up pulse. The loop benches now send one short reference pulse just after a
   feedback edge to clear the detector, and start the periodic reference 1 ns ahead of the
   next feedback edge.

The first transistor loop settled in 1.2 us from a preset 65 mV off
   The lock point came from the ring on its own bench, which lacked the core's wire estimates
   and the divider and driver behind the converters, so the ring ran about 3% fast there. The
   loop bench now takes the lock point from the whole core in open loop at three control
   voltages, and keeps the ring's own bench for choosing the band and for the tuning curves,
   which now carry the same loads and wire estimates.

The preset of vctrl did not hold in the open-loop core
   The operating point failed to converge (dynamic gmin and source stepping), and the transient
   fallback left vctrl at 0.19 V in place of its .ic of 0.85 V, so the fitted tuning slope came
   out negative. A shunt of 1 TOhm on every node (rshunt) lets true gmin stepping converge, and
   the loop bench now fails when vctrl does not start within 1 mV of its preset.

The vctrl preset was lost at ff_cold
   vctrl started at 0.14 V in place of its preset of 0.70 V, because the operating point fell
   back to a transient start. With the ring latched, the divider's clock is high, and the
   divider's latch nodes and the detector's internal node float between off devices, whose
   leakage at -40 C falls below the shunt's current. Keepers on those nodes alone made tt fall
   back in turn. The divider now counts on the falling edge of its clock, so every latch node is
   driven at the operating point, each output latch has weak feedback, and the detector has a
   keeper on its arm node, where the reset device cuts it off. A first detector keeper placed on
   the internal node lengthened the reset pulse to 228 ps. Every command bench now fails on a
   fallen-back operating point.

The ff_cold loop wandered 12 ps in lock
   With the operating point mended, the loop at ff_cold ran to its end but its feedback edges
   scattered by 12 ps from cycle to cycle, more than the 10 ps that lock allows. The closed-loop
   run's largest step was 25 ps. At 10 ps the same loop locked with under 1 ps of wander (loop
   bench at ff_cold, schematic), so the loop bench stepped by 10 ps once the loop was closed.
   For CI's time budget it now steps by 20 ps, where the ff_cold loop of the clean-clone run of
   commit bd927f2, rerun, wandered 4.1 ps (see the entry on CI's run time below).

Model and transistors differed by 31% in settling at ff_cold
   The model settled in 683 ns and the transistors in 523 ns from the same start (loop bench at
   ff_cold, 10 ps steps). Near zero phase error the detector and pump deliver 1.8 to 2.1 times
   their DC current per unit of phase. Their pulses last about 200 ps with 150 ps edges, the
   later flip-flop's pulse is cut shorter when the edges arrive close together (the width
   difference grows 1.3 ps per ps of lead), and the current into vcp at the end of such a pulse
   reaches 100 to 140 uA while the steering node swings. The model's pump now delivers a charge
   per reference cycle fitted against the lead at each corner. The transistor loop also locked
   7 mV below its open-loop lock point at ff_cold, so its run was a frequency step that the model
   did not see, and the model now starts with the same offset from its own lock point. With both,
   the same transistor run and fit give 3.4% at ff_cold (25.7% with an ideal pump), computed from
   that run's data after the bench had printed 44.9% without the matched start.

Loop bandwidth over its limit with the pump's real gain
   The tuning bench took Icp from the pump's DC current, which gave 4.1 to 5.4 MHz at tt. With the
   small-signal gain of the detector and pump (2.08 times the DC current at tt), the fitted loop's
   bandwidth (model, tuning bench in the clean-clone run of commit bd927f2) is 9.1 to 11.4 MHz at tt, over the 8 MHz limit, with 0.45 dB of peaking. Halving the
   pump current would bring it to about 4.3 to 5.6 MHz with 0.74 dB, if the gain ratio holds, but
   it also halves the charge of a half-measurement and slows the watch, so the logic's windows
   must be checked with it. The alternative is a shorter reset pulse or sharper switch drive,
   which lowers the ratio itself. Neither was tried yet.

   A change of pump current alone can't meet the row, by arithmetic on the same run's figures.
   The least bandwidth there is 3.85 MHz (ss_hot, band 6 at ratio 7, lock point 0.325 V) and the
   greatest 11.4 MHz (tt, band 5 at ratio 7); their ratio, 2.97, is larger than the row's 8 / 3 =
   2.67, and the bandwidth scales close to linearly with Icp here, so a current low enough for
   8 MHz at tt puts ss_hot under the 3 MHz of bandwidth_low. The tuning bench's phase-domain
   model at the ss_hot point, with that run's filter and gain, gives 3.94 MHz at the fitted Icp,
   2.67 MHz at 0.7 times it and 1.89 MHz at half (computed here from the printed figures, not a
   bench run). Two things spread it: the pump's DC current follows the process (50.8 uA at
   ss_hot, 63.8 uA at tt and 80.2 uA at ff_cold in mid-window) while the filter's resistor does
   not, and within ss_hot the ring's gain changes 2.6 times between lock points, the lowest at
   0.325 V near the bottom of the window. The fix needs both: a pump current set by a resistor of
   the filter's kind, so that Icp times R holds over the corners, and lock points kept away from
   the ends of the window (band overlap is 53.5% or more, so the band search has room to do it).

   Two changes closed it, with the pump current left at 64 uA. The detector's reset now waits until
   both pulses sit at the rail, which brought the charge per unit of lead to 0.90 to 0.98 of the DC
   current (above). The tuning bench now reads range, overlap and lock points over the stated
   control window of 0.5 to 1.2 V instead of the pump's own window (0.20 to 1.58 V at ff_cold),
   so the lock points in the bottom of the pump's window, where the transconductor is nearly
   off, no longer count, and the lock point at 0.325 V with them. The bandwidth is then 4.72 to
   5.04 MHz at tt, 4.15 to 4.22 MHz at ss_hot and 5.01 to 5.85 MHz at ff_cold, with at most
   0.82 dB of peaking (tuning bench at each corner, ``signoff sim`` before the final run, model).
   At tt the band sits at 4.9 MHz, the geometric middle of 3 and 8 MHz, within 4%. Band overlap
   inside the window is 39% at tt, 30% at ss_hot and 51% at ff_cold, and at ss_hot each target's
   lock point lies in one band only.

   With the lower gain the loop settles more slowly. At 1200 ns the phase at ss_hot still moved
   10.9 ps over the last 20 cycles, over the 10 ps that lock allows (loop bench), so the closed
   run is 1500 ns long again.

The ring latched at high vctrl at ss_hot
   At ss_hot, band 7 gave no edges from vctrl 0.95 V, band 6 from 0.95 V and band 5 from about
   1.25 V, inside the measured control window, with the stage outputs alternately both high and
   both low. The four differential stages form an eight-inverter ring that carries two edges, and
   only the weak cross-coupled pairs keep them half a period apart. Both converters load outp and
   outn, whose stage has the same parity as the second, so one edge was slowed at two stages every
   turn. At high current the cross pairs no longer held the spacing and the edges met. A wider
   cross pair raised s(00000) to 0.62% per % at tt and cut k, and a 5 um input pair still
   latched. Half a copy of the converters' input gates on x3p and x3n balances the parities, and
   every band now runs over the whole window at ss_hot (tuning bench at ss_hot, 0.261 to 1.374 V),
   at a cost of about 4% of the top band's speed. A quarter copy also ran at the worst case, so
   the half copy keeps margin.

The top band latched at ss_hot_rc_low
   At ss_hot_rc_low (ss, 1.71 V, 125 C, low resistors and capacitors) the ring with half a copy
   of the converters' input gates on x3p and x3n gave no edges on V1 in band 7 at trim 11111 and
   vctrl 1.2 V. A ring that was already running when vctrl was ramped from 0.8 to 1.2 V kept
   going, with outp above its mid level for only 36.9% of the period, so the two edges had
   nearly met. That share is 50% when the edges are evenly spaced, and it is the balance figure
   below.

   The copy on x3p and x3n now includes half of the converters' wiring as well, 5 fF a side
   (half of the 6 fF tap in pll_core and the 2 fF input wire of each converter). A whole copy is
   four input devices and 10 fF a side. Frequencies are at the point above; "high" is the share
   of the period with outp above its mid level at ss_hot_rc_low.

   .. list-table::
      :header-rows: 1

      * - Copy on x3p and x3n, a side
        - ss_hot_rc_low (MHz)
        - High (%)
        - ss_hot (MHz)
      * - one device (a quarter of the gates)
        - latched
        -
        -
      * - two devices (before)
        - latched
        -
        - 1176.4
      * - three devices
        - 1468.5
        - 44.7
        - 1134.6
      * - four devices
        - 1420.3
        - 48.9
        - 1102.0
      * - two devices and 5 fF (now)
        - 1448.4
        - 45.8
        - 1122.1
      * - three devices and 7.5 fF
        - 1384.3
        - 52.3
        - 1074.2
      * - four devices and 10 fF
        - 1370.6
        - 60.1
        - 1042.1

   The device copy loads a ring node more than the converters' own inputs do, so the whole copy
   over-balances the ring, and it misses ring_fmax_v1 (1100 MHz) at ss_hot. A whole copy on every
   stage (x1, x2 and x3) runs at 784.3 MHz there. The same copy on x1 balances less than on x3
   (41.1% against 45.8%), so it stays on the third stage.

   With the present copy the ring still starts with 6 fF added to both outp and outn (1444.3
   MHz, 40.5%), and latches with 7 fF, from ring_start and from a running ring alike. Six
   mismatch samples at ss_hot_rc_low all ran, at 1409.5 to 1469.9 MHz and 42.9 to 45.8%. To
   cover 10 fF the copy needs about 8 fF of wiring a side (40.9% with 10 fF added, latched with
   15 fF), which leaves ring_fmax_v1 at 1096.7 MHz. The layout must therefore keep outp and outn
   within 5 fF of the other stage outputs, as the folded order of the stages does. A fourth stage
   with 10 um loads in place of the copy balanced the ring (49.0%) and ran at 1284.1 MHz at
   ss_hot, but it latched with 10 fF added and raised the bottom band at ff_cold to 517.5 MHz.

   The copy moved the range as follows.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Top band, V1, trim 11111, 1.2 V (MHz)
        - Bottom band, V2, trim 00000, 0.5 V (MHz)
      * - tt
        - 1456.4 to 1393.0
        - 322.0 to 316.4
      * - ss_hot
        - 1176.4 to 1122.1
        - 217.6 to 214.2
      * - ff_cold
        - 1824.5 to 1748.4
        - 488.3 to 479.0

   ring_fmax_v1 and ring_fmin keep their limits (1100 MHz at ss_hot, 560 MHz at ff_cold). At
   the other crossings the top band runs at 1225.2 MHz at ss_cold, 1790.9 MHz at ff_hot_low and
   1405.8 MHz at ff_cold_rc_high.

   Every figure here is from the schematic, on a short open-ring deck built on pll_ring like the
   ``ring_drift`` bench (vctrl forced, edges counted from 40 to 60 ns after ring_start falls at
   the top band and from 10 ns at the bottom band). The deck ran under ``signoff sim`` for the
   present copy at tt, ss_hot, ff_cold and ss_hot_rc_low, with the mismatch samples, and for the
   former copy at all four. It ran directly in ngspice, with the corner's model files, for the
   other loads and the other three crossings. ``vco_bench`` ran later on the present copy with
   the ring bias's PMOS term (netlists of commit 283588e, schematic), and gave ring_fmax_v1 of
   1395.6, 1132.8 and 1784.8 MHz at tt, ss_hot and ff_cold and 1418.7 MHz at ss_hot_rc_low. An
   extracted ring was not run.

Static phase error of -37 ps in the transistor loop
   The loop bench of the clean-clone run of commit 2c19f5a locked with fb 37 ps ahead of ref at
   tt, 69 ps at ss_hot and 22 ps at ff_cold, while the pump's charge run at the same lock point
   balanced within 3 ps. The design review (section "Review of the ring over temperature", item
   T8) took this for about 0.24 uA leaving vctrl. There is no such leak. An operating point of
   the bias, pump, filter, ring_bias, header, trim DAC and ring in the locked state (loop_en
   high, pump_reset and vctrl_preset low, up and dn idle, vctrl held by a source at 0.7173 V at
   tt and 0.7956 V at ss_hot, schematic, no shunt resistors) draws 0.8 pA from vctrl at tt and
   0.24 nA at ss_hot. At ss_hot 0.11 nA of it flows through the preset gate into the discharged
   vmid and 0.13 nA through the loop switch into the off steering switch and the reset gate on
   vcp, and it leaves vctrl, so it would make fb lag. The gates on vctrl (follower, window
   comparators, transconductor and its cascode) draw none. In a closed-loop run near lock with a
   sense source on each block's vctrl pin (schematic, tt and ss_hot), ring_bias took under
   0.01 fC a cycle and the pump's whole charge went into the filter.

   The offset came from the edge of fb. The divider's 2 um output stage drove the 100 um route
   and the detector with a rise of 211 ps at tt and 247 ps at ss_hot (10 to 90%, loop bench),
   against 33 ps on ref. The detector's flip-flop evaluates through an NMOS on its clock and
   fires later on a slow edge. In the closed-loop run above, the feedback flip-flop's internal
   node fell 27 ps (tt) and 39 ps (ss_hot) later against the reference flip-flop's than fb
   crossed half the supply against ref. The table gives the lead of zero charge per cycle in the
   pump's charge run (detector, pump and filter at the lock point, leads of -80 to 80 ps
   measured at the ref and fb nodes, a straight line through the charges, schematic), with fb
   from an ideal source, from a copy of the divider's output stage and from the buffer described
   below. A negative lead has fb ahead.

   .. list-table::
      :header-rows: 1

      * - fb driven by
        - fb rise at tt (ps)
        - tt (ps)
        - ss_hot (ps)
        - ff_cold (ps)
      * - source through 200 Ohm
        - 33
        - 0.8
        - -1.7
        - 2.9
      * - divider's output stage
        - 206
        - -32.7
        - -52.0
        - -16.7
      * - buffer of 4 um and 16 um PMOS
        - 47
        - -0.2
        - -10.0
        - 6.7

   The bench's figures were also read before the loop had settled. Over the last 40 cycles fb
   still moved by 5 ps at tt and 12 ps at ss_hot.

   A two-stage buffer beside the divider (4 um and 16 um PMOS over NMOS of half their width) was
   tried in pll_core at commit 6870615. fb then rose in 46 ps at tt, 59 ps at ss_hot and 38 ps at
   ff_cold in the whole core. The loop bench (``signoff sim`` at each corner, schematic) locked
   with a static phase error of -9.3 ps at tt and -29.0 ps at ss_hot, settled in 693 and 943 ns,
   and agreed with the model within 2.9% and 0.07%. Both runs ended with fb still moving by 4.4
   and 12.2 ps over the last 40 cycles towards the charge run's balance. At ff_cold the loop
   settled near zero lead (0.5 ps), but its last 21 feedback edges spread by 10.7 ps, over the
   10 ps that lock allows, where the run without the buffer spread by 1.0 ps at -22 ps. In a
   closed-loop run near lock at ff_cold with the buffer (500 ns, schematic, 20 ps largest step as
   in the loop bench), the pump's charge jumped by up to 0.26 fC from one cycle to the next with
   no matching change of lead, against 0.09 fC without the buffer. The same run at a 10 ps
   largest step moved smoothly, by at most 0.03 fC a cycle over its last 25 cycles, so the jumps
   come from the 20 ps step against fb's 38 ps edge. Keeping the buffer needs the loop bench at
   10 ps steps, which cost 1.4 times the CPU of the 20 ps run here, so the buffer was taken out
   and the offset stays.

   The offset is no leak, so it adds no ripple on vctrl and no spur, and the pump's own balance
   and the model's fit do not depend on it. It moves only the pins' crossing of half the supply
   against the detector's firing point.

The filter's resistor was judged only through the loop's long benches
   No row read ``loop_filter_bench``, so a wrong resistor was caught only by the noise and tuning
   benches, which take minutes a corner. The bias replicates the filter's high_po unit, so the pump
   current follows R across the kit's corners, and one band of R can't serve every corner. With
   each corner's pump current held, the loop rows stand 5.07 to 10.65 kOhm at tt, 6.77 to 14.19
   kOhm at ss_hot and 5.09 to 9.35 kOhm at ff_cold, and the 10.8 kOhm that the filter reads at
   ss_hot lies above what tt and ff_cold stand. Each corner therefore has its own row
   (loop_filter_resistance_tt, _ss_hot and _ff_cold), with the band rounded inwards to 0.1 kOhm.
   The bands come from the lock points of the tuning bench in the clean-clone run of commit 88adbe0
   (vco and header extracted), with Icp, Kvco, C1 and C2 of every lock point held and R moved until
   a lock point misses bandwidth_low, bandwidth_high or peaking (``python3 scripts/pll.py
   filter-band`` on that run's lock_points.txt). Peaking sets the lower end at tt and ff_cold, the
   narrowest bandwidth at ss_hot, and the widest bandwidth the upper end everywhere.

   The filter's 9 kOhm (27 squares of 1.41 um res_high_po) read 9.03, 10.81 and 7.55 kOhm at tt,
   ss_hot and ff_cold on the schematic (``signoff sim`` of loop_filter_bench on commit 3fc53a1,
   run folders build/signoff/filter-tt, filter-ss_hot and filter-ff_cold), within 0.4% of the
   tuning bench's fits on the core. With the sheet resistance fault applied to a copy, the deck
   read 1.74, 2.07 and 1.46 kOhm (filter-fault-tt, filter-fault-ss_hot and filter-fault-ff_cold).

Supply, reference and trim
--------------------------

Model error "Pclm is not positive" at ss_hot
   Every whole-core deck at ss_hot stopped on the bias block's long start-up PMOS. The command
   benches wrote a .spiceinit of their own into each run folder, which took the place of
   signoff's start-up file and dropped its kit settings (ngbehavior=hsa, ng_nomodcheck). The
   benches now write one only when they run outside signoff.

Local reference on vddr settled in 23 ns
   Moving the ring's and the trim DAC's bias onto vddr (review item L9) put a beta multiplier on
   the stepped supply. The header step kicked it through its PMOS gates, and its loop has a slow
   mode. 200 fF from ring_ref to vddr brought the settling to 3.25 ns at tt, but it stayed at 12
   to 15 ns at ss_hot, and 20 ns once the converters drew from vddr. The 45 uA reference with
   large gates (below) settles in 4.25 to 5.25 ns at every corner (``vco_bench``).

The local reference raised the untrimmed sensitivity
   Its own vddr sensitivity raised s(00000) from 0.43 to 0.53% per % at tt. A degenerated offset
   device brings the offset current's sensitivity down to 0.25. That device then coupled vbp's
   step into ref_n and slowed the settling to 12.75 ns, which 200 fF from ref_n to vss cured.

Frozen codes left the window over temperature
   At fixed vctrl and frozen band and trim, the ring runs 27 to 34% faster at 125 C than at
   -40 C, about 0.15% per degree (drift bench, tt, ss and ff models, run on the ring with the
   balancing load and the converters on vddr, before the 45 uA reference). That is more than the
   tuning left at the lock point, so codes picked at one end leave the control window at the
   other in six of the nine cases measured, and the model held lock in none of seven runs. A trim
   frozen at 125 C also leaves +0.26% per % at -40 C at tt (model). The ss fit at -40 C failed
   because the bottom bands run near 260 MHz, below what its reading windows hold.

   The budget for this drift follows from the window. After the band search a lock point can sit
   half a band step from vmid. The largest step is 1.21 (ss_hot, top bands), so that is
   ln(1.21) / 2 = 0.095 of ln f, or 0.23 V at k = 0.42 per volt, which leaves 0.12 V to the
   window's lower edge at 0.5 V. At the same k that is about 5% of frequency, and at the least k
   over the lock points (0.39 per volt) 4.3%. The ring must therefore move by no more than about 5%
   between -40 and 125 C at fixed vctrl, band and trim. The row ring_temperature_drift holds it
   to 5% at the process, supply and passives of tt, ss_hot and ff_cold (``ring_drift`` bench,
   pll_ring, trim 10000 on V2, band 4 at vmid and 0.2 V either side, bands 0 and 7 at vmid).
   With the 45 uA reference the ring runs 35.6 to 55.7% faster at 125 C (``signoff sim`` of
   ``ring_drift`` at each corner, schematic), worst at band 4 and vmid - 0.2 V.

   The cause is the offset current alone. An open ring deck on the schematic (band 4, trim 10000,
   V2, vctrl 0.85 V) gave these currents and frequencies at tt:

   .. list-table::
      :header-rows: 1

      * - Temperature (C)
        - Offset current (uA)
        - Transconductor (uA)
        - Ring (MHz)
        - Ring with both currents held at their 27 C values (MHz)
      * - -40
        - 25.2
        - 13.3
        - 558
        - 653
      * - 27
        - 33.8
        - 14.7
        - 653
        - 653
      * - 125
        - 46.8
        - 16.3
        - 817
        - 673

   With both currents held by ideal sources (a deck for the diagnosis only), the ring moves by
   -0.1 to +4.5% over the range at tt, ss and ff, and its frequency goes as the 0.70th power of
   the control diode's current. The beta multiplier's current rises 86% over the range.

   First attempt (not taken). The beta multiplier was replaced by a threshold reference: a 40/1
   NMOS senses its own gate voltage across a res_high_po of 40 um, a 40/1 follower drives the
   resistor and 96/2 PMOS mirrors close the loop, and the offset device is a copy of the sensing
   device. Its current falls about 14% over the range, which cancels the transconductor's rise.
   The same open deck gave a drift of -2.8%, -1.6% and -0.8% at tt, ss (high passives, 1.71 V)
   and ff (low passives, 1.89 V). It was not taken, because the range then fails at the process
   corners. The corners pair the slow process with 125 C and the fast one with -40 C, and the
   old reference's rise with temperature made up part of the process spread. Flat over
   temperature, the new reference's current is 27% lower at ss with high passives than at ff
   with low ones (the resistor moves by 14% either way), and with both currents held at their tt values the ring
   itself runs 1.45 times faster at ff with low passives than at ss with high ones (805 against
   555 MHz at 27 C). Top band, V1,
   trim 11111 and vctrl 1.2 V gave 827 MHz at ss_hot and 893 MHz at ss_cold against the
   1100 MHz budget (ring_fmax_v1), while bottom band, V2, trim 00000 and vctrl 0.5 V gave
   547 MHz at ff_cold and 528 MHz at ff_hot_low against 560 MHz. Raising the current raises both
   ends, so the ring's range from band 0 to band 7 must grow by about 30% before a flat
   reference can be used.

   The range is set by the band steps. The binary band capacitors add capacitance in equal
   steps, so the step ratio falls from 1.20 at the top to 1.10 at the bottom, and the top step
   already sits at the overlap budget. Band 0 to band 7 span 2.6 at tt (open ring deck,
   vctrl 0.85 V). In the ideal relation f ~ I^0.7 / C, a band current that rises linearly with
   the band code to 2.2 times its band 0 value, together with band capacitors of 0.7 of today's,
   gives steps of 1.18 to 1.21 from bottom to top and a span of 3.4, against 2.4 for today's
   capacitors alone in the same relation. That needs a
   band-switched current of both the offset and the transconductor, so that k stays flat, and
   the trim's pull-down scaled with it, so that the trim keeps its strength relative to the ring.

   Second attempt (a trial deck, not in the product). The threshold reference above fed its
   offset and transconductor currents into a PMOS diode whose mirror has a base leg of six units
   and legs of one, two and four units switched by the band bits, folded through an NMOS mirror
   into the control diode, with the band capacitors at 0.7 of their area. The trim's pull-down
   was not scaled. On the open ring deck at vmid, band 0 to band 7 spanned 3.61 at tt
   (steps 1.19 to 1.21), 4.05 at ss_hot (steps up to 1.24, which the overlap row must still be
   read against) and 3.18 at ff_cold. With the fold's gain set to 0.75, the ring_fmax_v1 point
   gave 1154 MHz at ss_hot and 1156 MHz at ss_cold, and the ring_fmin point 572 MHz at ff_cold
   and 543 MHz at ff_hot_low, so the two budgets are 2.7% apart in all and ff_cold is still 2%
   over. The drift from -40 to 125 C at the five points of the ring_drift bench lay within -4.1
   and +2.8% at tt, ss and ff. The trim's scaling with the band, the sensitivity and trim rows,
   k over the window and the overlap at ss_hot are still to be run on it.

   Third attempt (built in the ring's and the trim DAC's files and run, not taken). The second
   attempt's ring with the trim DAC's fold scaled by (6 + band) / 8, so the pull-down follows the
   band current. ``ring_drift`` (``signoff sim`` at each corner, schematic) gave -1.8 to -5.7% at
   tt, +1.9 to -2.9% at ss_hot and -1.5 to -4.4% at ff_cold, band 7 the worst, so only tt missed.
   ``vco_bench`` at tt failed three rows: s(00000) rose to 0.73% per %, s(11111) stayed at
   +0.05% per % and the reference settled in 16.25 ns. The band mirror passes the current from a
   diode on vddr to one on vss through 1 um devices, and their channel-length modulation raised the
   converter's current with vddr (1.7 mV on the fold's gate for a V3 to V1 step, about 1.7%).
   Mirrors of 4 um and a 80/2 offset device brought s(00000) back to 0.17 to 0.38% per % and
   s(11111) to -0.12 to -0.19% per % (open ring deck, band 5 at vmid, tt, ss and ff), but moved
   the drift to -3.2 to -8.0% at tt and left the two range budgets 2% apart (1107 MHz against
   575 MHz).

   Two causes set the drift's spread, and a reference alone cannot remove them. With ideal current
   sources the ring itself moves by +2.0% at band 0, +1.0% at band 4 and -3.0% at band 7 from -40
   to 125 C (tt), which takes half of the 10% window. The trim DAC's unit current comes from 23 to
   300 mV left across its resistor between vddr and two diode drops that fall with temperature, so
   from -40 to 125 C it rises 2.4 times at tt, 7 times at ss and 1.7 times at ff (open ring deck,
   trim 10000, band 4), and at trim 10000 it moves the ring by -5.5%, -9.4% and -1.4% against
   trim 00000. The next attempt is a reference whose temperature coefficient is the same at every
   process (a part proportional to absolute temperature from a weak-inversion pair over a resistor,
   summed with the kit's pnp junction voltage over a resistor), a trim unit taken against a
   voltage that holds over temperature, and the band current above.

   Fourth attempt (taken). The reference is now a weak-inversion pair of 1 to 8 over 4 um of
   res_high_po, about 40 uA at tt, whose current, proportional to absolute temperature, lifts the
   kit's pnp junction through 9 um of res_high_po. The lifted junction falls a little with
   temperature and drives the offset followers, and its slope comes from resistor ratios and the
   junction, so it is the same at tt, ss and ff. The band current is made where the current is
   set: the offset follower and the transconductor are each split into a base leg and legs of 1,
   2 and 4 fifths of it, each with its own degeneration and a switch at its resistor's foot that
   the band bit closes, so every leg runs at one current density and the control path has no
   mirror. About a third of each offset leg is a copy of the pair's current, which gives the upper
   bands the steeper slope that the ring's own spread asks for. The trim DAC's output is scaled by
   (8.6 + band) / 8.6, less steeply than the ring's current, because the untrimmed sensitivity is
   highest at the low currents of the bottom bands. In the clean-clone CI run of commit 143ea8a
   (schematic) ``ring_drift`` gave -2.18%, -3.50% and +4.34% at tt, ss_hot and ff_cold, and
   ``vco_bench`` met every row but ring_trim_pull at all three corners, with fmax on V1 at
   1177 MHz at ss_hot and fmin at 492 MHz at ff_cold. The trim now pulls the ring further than
   before (0.80 to 0.84 of its untrimmed frequency), because it had to grow to cover the bottom
   bands. X5 is checked by ring_fmax_v1 and ring_fmin at the four crossings (crossings document).

A band current through a mirror slowed the ring's control path
   The first band current passed the converter's current through a PMOS diode on vddr and
   switched legs into an NMOS fold. With 1 um devices the legs' drains followed vddr and raised
   s(00000) to 0.73% per % at tt (``signoff sim`` of ``vco_bench``, schematic), and with 4 um
   devices the fold's gate took about 13 ns to follow a vctrl step (an open ring deck on the
   schematic at tt, outside signoff), a pole near the loop's bandwidth. The legs now sit on the
   offset follower and the transconductor themselves, so the path from vctrl to vbp is as short
   as before and vbp follows a vctrl step within 4 ns.

xhigh_po's temperature coefficient is not simulated
   A reference resistor of res_xhigh_po held its value from -40 to 125 C in ngspice, because the
   kit writes its body as a voltage-dependent expression and the temperature coefficient of its
   model card is not applied to it, while the kit gives about -0.25% per degree. The same
   expression turns negative at large voltages, and one operating point settled with the
   reference node at 10.5 kV (a resistor deck and an open ring deck in ngspice, outside
   signoff). Every resistor whose temperature coefficient matters is res_high_po.

The new reference settled in 33 ns
   With 16/2 um PMOS mirrors in the local reference, a V3 to V1 header step moved the pair's
   current through the mirrors' drains, and the offset current and vg took 33.25 ns to settle
   at tt and ss_hot (``signoff sim`` of ``vco_bench``, schematic). 48/6 um mirrors, as in the
   reference before, settle in 3.25 to 4.75 ns (the clean-clone CI run of commit 143ea8a).

The bottom bands at ss ran below the benches' windows
   The wider range puts band 0 at 210 to 250 MHz at ss_hot (fmin 219 MHz in the clean-clone CI
   run of commit 143ea8a, schematic), and the tuning, vco and model-fit decks
   could not time it (two edges in a level, or a frequency still moving). The vco bench's band
   scan now runs 30 ns and its fmin reading takes six periods, the fit reads its three points over
   18, 16 and 16 ns, and a tuning curve with a failed level runs once more with levels twice as long.

The untrimmed sensitivity rises at low ring current
   At ff_cold 600 MHz falls in band 1, where the ring runs at about half of band 7's current, and
   s(00000) was 0.69% per % against 0.59 at 800 MHz in band 3. With the trim scaled like the
   ring's current, s(11111) there was +0.04% per %. The trim's output is now scaled by
   (8.6 + band) / 8.6 and is 20% stronger in band 0, which gave -0.127% per % at ff_cold in the
   clean-clone CI run of commit 143ea8a (``vco_bench``, schematic).

Drift over temperature at the skewed processes
   At fixed vctrl, band and trim the ring moved by -5.29% from -40 to 125 C at sf (band 7 at
   vmid) and by +5.72% at fs (band 4 at vmid - 0.2 V), against the 5% of ring_temperature_drift
   (design review, T1). Both figures are from ``signoff sim signoff/crossings.toml ring_drift`` on
   the schematic of commit 0d87fe0, at 1.8 V, 27 C and typical passives. The crossings
   configuration now holds the drift at sf and fs as the row ring_drift_skewed.

   The cause is the ring's own PMOS devices. The kit's fs files lower the threshold of
   pfet_01v8_lvt by 155 mV and raise its mobility by 10%, sf does the opposite, and the NMOS moves
   by 27 mV and 5% the other way. At ss and ff the lvt PMOS moves by 90 mV. An open ring deck on
   the schematic (trim 10000, V2, outside signoff) gave these changes from -40 to 125 C, first
   with ring_bias's own currents and then with both currents held by ideal sources at their 27 C
   values:

   .. list-table::
      :header-rows: 1

      * - Point
        - Currents
        - tt (%)
        - sf (%)
        - fs (%)
      * - band 4, 0.653 V
        - own
        - +0.46
        - -1.28
        - +5.29
      * - band 4, 0.653 V
        - held
        - -0.69
        - -1.80
        - +3.26
      * - band 7, 0.853 V
        - own
        - -2.49
        - -5.59
        - +2.75
      * - band 7, 0.853 V
        - held
        - -4.30
        - -6.74
        - +0.07

   The ring with a fast PMOS runs faster when hot and with a slow one slower, by about 5 points
   between sf and fs at a fixed current. The matched corners show the same sign with smaller
   shifts (ff_cold positive at vmid - 0.2 V, ss_hot negative in band 7). The currents add little
   to the spread, since their sum rose by 4.1% at fs and 1.3% at sf at band 4.

   The offset current now has a PMOS term. A pfet_01v8_lvt has its gate one regular pfet_01v8
   drop below vddr, where the regular device carries a copy of the ptat pair's current. Its
   current follows the difference of the two thresholds, and the lvt threshold moves four times
   as far between sf and fs as the regular one, so the term follows the ring's own PMOS. The
   gate drive sits above the lvt device's zero-temperature point, so the term falls with
   temperature, most steeply when the PMOS is fast. It is mirrored into the offset legs by units of one NMOS (five always on,
   and one, two and four behind the band switches), so it scales with the band as the
   followers do. The followers' resistors are lengthened so that the offset current at tt is
   kept.

   In the table below the drift is the ring_drift bench's drift_worst (``signoff sim
   signoff/crossings.toml ring_drift`` at sf and fs, ``signoff sim signoff/pll.toml ring_drift``
   at the other corners), on the schematic. fmax and fmin come from an open ring deck at the
   points of ring_fmax_v1 (ss_hot) and ring_fmin (ff_cold), read over six periods from 8 ns
   outside signoff. On commit 0d87fe0 that deck gave 1173 and 492 MHz, where the last
   ``vco_bench`` gave 1175 and 488 MHz.

   .. list-table::
      :header-rows: 1

      * - Design
        - sf (%)
        - fs (%)
        - tt (%)
        - ss_hot (%)
        - ff_cold (%)
        - fmax (MHz)
        - fmin (MHz)
      * - before (0d87fe0)
        - -5.29
        - +5.72
        - -2.96
        - -4.26
        - +3.70
        - 1173
        - 492
      * - first attempt (8fd97eb)
        - -2.73
        - +4.12
        - -2.28
        - -2.64
        - +3.08
        - 1189
        - 504
      * - second attempt (3af9b84)
        - +3.08
        - +3.81
        - -2.21
        - -2.41
        - +3.30
        - 1185
        - 495

   First attempt (not kept). The regular device was one 20/2 um PMOS and the term device 1/4 um,
   with the followers' resistors 2.1 times as long. It met every corner, but the term's drop
   followed the pair's current, whose own supply sensitivity is about 0.3% per %, and the offset
   current's sensitivity to vddr rose from 0.095 to 0.151% per % (operating point at ff_cold,
   band 1, 0.896 V, -40 C). With vctrl held and vdd raised by 1% through the V2 header, the
   ring at trim 11111 moved from -0.162 to -0.130% per % at that point, where
   ring_sens_full_trim_margin allows -0.164 and the last ``vco_bench`` read -0.187.

   Second attempt (kept). The regular device is five units of 20/2 um, so its drop moves less
   with the pair's current, and the term device is 1.8/4 um. The wider device's drop falls faster
   with temperature, which lowered the offset current's slope at tt from -8% to -14% over the
   range (band 4 at vmid), so the junction is lifted through 16 um of res_high_po instead of 8.3 um and the
   followers' resistors are 3.36 times their former length. The offset current's sensitivity to
   vddr is 0.127% per % at the same point, and the same held-vctrl reading gives these supply
   sensitivities in % per % before and after the change:

   .. list-table::
      :header-rows: 1

      * - Corner and point
        - trim 00000 before
        - trim 00000 after
        - trim 11111 before
        - trim 11111 after
      * - tt, band 4, 0.853 V
        - 0.339
        - 0.350
        - -0.391
        - -0.380
      * - ss_hot, band 5, 0.811 V, 125 C
        - 0.201
        - 0.230
        - -0.440
        - -0.410
      * - ff_cold, band 1, 0.896 V, -40 C
        - 0.565
        - 0.561
        - -0.162
        - -0.149

   After a V3 to V1 header step (open ring deck, band 4 at vmid, trim 10000, outside signoff) the
   offset current through the cascode falls by 0.43, 0.52 and 0.44% at tt, ss_hot and ff_cold,
   against 0.33, 0.38 and 0.30% before. offset_source, which ``vco_bench`` reads for
   ring_reference_settle, settles within 0.1% in 2.75, 3.75 and 2.25 ns (2.75, 2.75 and 2.25 ns
   before), in 2.5 ns windows as that bench reads it. That node carries the base follower's
   current alone, so the row does not see the PMOS term, whose gate carries about 2 pF, nearly
   all of it to vddr, and whose NMOS mirror settles in about 3 ns.

   ``vco_bench`` now reads the offset current for ring_reference_settle at the legs' cascode,
   which carries all of it, the PMOS term included. In the clean-clone CI run of commit af27a67
   (schematic) it settles in 4.25, 5.25 and 3.25 ns at tt, ss_hot and ff_cold, every ring row
   that was met before is still met, and the step phase rose to 57.2, 79.2 and 40.2 ps from
   53.8, 74.7 and 37.0 ps (ring_step_phase stays open). In that run the ``ring_drift`` bench's
   operating point at ff_cold, 125 C and band 7 needed ngspice's transient fallback, which
   signoff notes. An operating point of that case alone converges by source stepping, with the
   reference and the ring's bias at their usual levels (pair_n 0.784 V, vbp 1.038 V), so the
   note is taken as numerical.

   The PMOS term adds its devices' noise to the offset current. In the same run the noise
   bench's random jitter rose to 9.65, 8.41 and 8.84 ps at tt, ss_hot and ff_cold from 7.33, 5.72
   and 6.29 ps in the clean-clone run of commit 2c19f5a, and the bias now gives 9.37 ps of the
   9.65 at tt (estimates from the schematic's device noise). random_jitter (at most 12 ps) is
   still met. A filter on the term's mirror gate would cut the noise but slow the offset
   current after a header step, which ring_reference_settle and ring_step_phase read.

Trim range at ff_cold (open)
   At ff_cold the trim pulled the ring to 0.82 to 0.83 of its untrimmed frequency and left
   s(11111) at -0.08% per % at 600 MHz, against 0.85 and -0.1. Six changes of the reference and
   the offset path were tried. With the 45 uA reference and the converters on vddr, s(11111) is
   -0.159% per % at ff_cold and met, while the pull is still 0.823 (``vco_bench``). The remaining
   gap comes from the trim DAC's larger current and lower supply gain at ff_cold.
   With the ring of K2 the trim was made stronger in the bottom bands, and the pull is 0.82, 0.84
   and 0.80 at tt, ss_hot and ff_cold in the clean-clone CI run of commit 143ea8a (``vco_bench``,
   schematic), so the row now misses at every corner.

Two benches stopped in the clean-clone run of commit 2538a41
   That run (CI=true, empty HOME) ended SIGNOFF FAIL, because two command benches exited with an
   error, and it counted 15,519 s of CPU (4.31 core-hours). At ff_cold the calibration and loop
   benches stopped in the model's fit with "only 2 cycles of excess frequency after the supply
   step": with vbp and vb made fast, the ring's excess frequency after the header step fell from
   1.39% to 0.30% and 0.06% in the two cycles after the first, so only two cycles stood above a
   tenth of the peak. The fit now takes tau from two cycles, and the amplitude from the phase as
   before (tests/test_model.py has a response that decays within two ring periods). At ss_hot
   the tuning bench's slow run of band 0 still drifted at its top level (277.71, then
   277.14 MHz over the two halves, against 0.2%). The same deck, run again with signoff's own
   start-up settings, gave the same figures, and with either cascode of the converter removed it
   passed by a small margin (277.62 to 278.02 MHz), while every variant still drifted by about
   0.45% over some 30 ns after each vctrl step. The drift is not the cascodes' alone and its
   cause was not found. A curve that fails its slow run now runs once more with levels four
   times as long. Neither fix has been through a whole clean-clone run yet.

The residual at 800 MHz missed at ss_hot
   In the clean-clone run of commit 2538a41 the model's search at ss_hot picked code 4 in band 6,
   0.4 LSB from the null of the fit's trim walk, and the transistors there read 0.058% per %
   against sensitivity_residual_800's 0.045 (calibration bench, schematic). The walk ran every
   code at the vctrl of the 10000 lock point (0.796 V), while at code 4 the loop locks at 0.683 V,
   and the null follows vctrl inside a band: at code 0 the walk read 0.136% per % and the lock
   point of code 0 itself 0.228% per %. The fit now walks five codes at one vctrl to place the
   null and the pull, then walks the table's codes in the band where the loop will lock with each
   code at the model's lock vctrl for it. A single signoff sim of the calibration bench at ss_hot
   (schematic, on the DAC of separate units) gave a
   table null of 5.82 against 4.56 from the first walk, picked code 6 (0.18 LSB from the null) and
   0.0091% per % at 800 MHz, 0.0025% per % at 600 MHz (code 0.37 LSB under its null), with the
   largest carry step 0.033% per %. The fit took 372 s of CPU against 496 s in the run of commit
   2538a41, with KLU on its ring decks. In the clean-clone run of commit 2c19f5a (schematic) the
   residual at the picked code read 0.0144, 0.0091 and 0.0117% per % at 800 MHz and 0.0010,
   0.0025 and 0.0038% per % at 600 MHz at tt, ss_hot and ff_cold, and trim_carry_step 0.031 to
   0.033% per %.

The trim's ends under mismatch
   Ten mismatch samples of the ring's sensitivity at trim 00000 and 11111 at 600 and 800 MHz were
   run at tt, ss_hot and ff_cold on the extracted ring and header (``make trim-ends``, bench
   trim_ends, run folder build/signoff/pll.trim_ends of commit bdf9036, whose circuit is that of
   commit 88adbe0). Every sample held +0.1 at 00000 and -0.1 at 11111 at every corner. The table
   gives mean and sigma of the ten samples in % per %. The figures that it replaces came from the
   schematic ring before it was drawn.

   .. list-table::
      :header-rows: 1

      * - corner
        - s(00000), 800 MHz
        - s(11111), 800 MHz
        - s(00000), 600 MHz
        - s(11111), 600 MHz
      * - tt
        - 0.291, 0.0070
        - -0.525, 0.0053
        - 0.429, 0.0452
        - -0.456, 0.0187
      * - ss_hot
        - 0.202, 0.0667
        - -0.495, 0.0188
        - 0.252, 0.0139
        - -0.479, 0.0090
      * - ff_cold
        - 0.438, 0.0047
        - -0.403, 0.0056
        - 0.560, 0.0328
        - -0.290, 0.0179

   The largest spreads come from the band search rather than the DAC. At tt three samples took
   band 3 for 600 MHz, where s(00000) is 0.356 to 0.375 against 0.451 to 0.464 in band 4. At
   ss_hot five samples took band 6 for 800 MHz, where s(00000) is 0.121 to 0.160 against 0.256 to
   0.277 in band 7. At ff_cold two samples took band 2 for 600 MHz, where s(11111) is -0.314 and
   -0.330 against -0.272 to -0.290 in band 1. These samples are kept in the margin, because the
   band search on a chip can land the same way.

   Each corner has its own pair of rows on ``vco_bench``, ring_sens_untrimmed_margin and
   ring_sens_full_trim_margin with the corner's name appended. The limit is 0.1 (or -0.1) plus
   three times the sigma of the corner's ten samples of the row's own figure, the least s(00000)
   or the greatest s(11111) over both frequencies. Where that would be looser than the single
   limits that held before (0.125 and -0.164), the earlier limit is kept. The nominal figures are
   those of the clean-clone run of commit 88adbe0 (``vco_bench``, extracted), which was not
   repeated.

   .. list-table::
      :header-rows: 1

      * - corner
        - sigma, least s(00000)
        - limit
        - nominal
        - sigma, greatest s(11111)
        - limit
        - nominal
      * - tt
        - 0.0070
        - 0.125 (0.121 from the spread)
        - 0.289
        - 0.0187
        - -0.164 (-0.156 from the spread)
        - -0.465
      * - ss_hot
        - 0.0571
        - 0.272
        - 0.249, missed
        - 0.0101
        - -0.164 (-0.130 from the spread)
        - -0.482
      * - ff_cold
        - 0.0047
        - 0.125 (0.114 from the spread)
        - 0.438
        - 0.0179
        - -0.164 (-0.154 from the spread)
        - -0.280

   The untrimmed end at ss_hot is the only miss and is listed as pending. Its spread is the split
   between bands 6 and 7 at 800 MHz, so the margin there depends on the band that a slow, hot chip
   picks more than on the DAC's mismatch. The runs took 47, 44 and 65 minutes of single-threaded
   ngspice time at tt, ss_hot and ff_cold, two samples at a time.

vdd-only path through the converters
   With vddr held, vdd still moved the ring by 0.036 to 0.044% per % after the bias moved to
   vddr, through the converters' PMOS input capacitance, whose n-well and load followed vdd. The
   converters now draw from vddr and out_driver shifts the level to vdd, so the ring's load follows
   the supply that the trim sees. The vdd-only part is now under 0.0004% per % at every corner
   (``vco_bench``).

vdd-only path through the trim bits
   With vddr held, the calibration bench reads 0.004 to 0.011% per % from vdd at the picked
   codes, while ``vco_bench`` reads at most 0.00023 at 00000, 10000 and 11111 (clean-clone run of
   commit 88adbe0, ring and header extracted). The difference is the level of the trim bits. The
   calibration bench drives every control bit at the stepped vdd, as the logic on vdd does on the
   chip, while ``vco_bench`` holds its bits at the nominal level. In trim_dac the bits drive the leg
   switches (XMt0 to XMt4) directly, and the reference's own switch XMus has its gate on vddr. With
   vdd 1% higher, the switches that are on have 18 mV more gate drive than the reference's, so
   their legs carry slightly more current, and the ring slows as it does with a little more trim.

   The bench vdd_only_paths repeats the calibration bench's open-loop deck at the codes, bands,
   vctrl and held vddr that the calibration bench picked at tt in that run, with each group of
   bits either following vdd or held (``signoff sim`` at tt, run folder
   build/signoff/vdd_only_paths.tt, deck of commit 9296051, ring and header extracted). The
   figures are in % per %.

   .. list-table::
      :header-rows: 1

      * - bits that follow vdd
        - 800 MHz, 01000 in band 5
        - 600 MHz, 01011 in band 3
      * - all, as in the calibration bench
        - -0.0095
        - -0.0108
      * - none, as in ``vco_bench``
        - -0.0002
        - +0.00005
      * - trim only
        - -0.0094
        - -0.0111
      * - band only
        - -0.0002
        - +0.00002
      * - ratio, select, reference and start
        - -0.0002
        - -0.0002

   The calibration bench's own two decks at 800 MHz from that run, run again with plain ngspice and
   read by the bench's fit, give -0.00856 (the row's figure), -0.00035 with every bit held,
   -0.00027 with only the trim bits held, and -0.00854 with the trim bits held everywhere except at
   the gate of the one switch that is on (XMt3). The bench's figures differ from the row's by up to
   0.001, because the bench times two edges where the calibration bench fits every edge.

   The calibration bench read 0.0105 and 0.0086 at 600 and 800 MHz at tt, 0.0069 and 0.0038 at
   ss_hot and 0.0062 and 0.0106 at ff_cold, so sensitivity_vdd_only_600 and _800 (at most 0.02)
   are met. The split by bits was run at tt only, and codes with more legs on were not measured.
   The path can be removed by buffering the trim bits on vddr inside trim_dac, as ring_bias does
   for its band bits, so that the switches' gates follow the supply that the trim sees. This has
   not been done.

The ring's phase moved 131 ps off its settled response after a header step
   After a V3 to V1 and a V1 to V3 step at the 800 MHz lock point and trim 10000, the ring's
   phase ended -131 and +123 ps from a ring that took its settled period at the step, and -73
   and +66 ps at trim 00000, where the DAC holds vb at vss, so that only vbp lags (``signoff
   sim`` of ``vco_bench`` at tt, schematic). After a step the vbp diode must charge every
   femtofarad from vbp and diode_drain to vss through its own gm (170 uS at 40 uA), whatever
   capacitance vbp has to vddr. An open ring deck on the schematic at tt, outside signoff, split
   the 70 ps at trim 00000: the transconductor's 120 um of drain held 39 ps, the offset legs'
   drains 10 ps and vbp's 20 fF of wire 11 ps, and a vbp that followed vddr at once left 4 ps.

   Two native cascodes (nfet_03v3_nvt) now take the transconductor's and the offset legs' drains
   off diode_drain and vbp, with their gates on vctrl and on the junction, and vbp's wire runs
   over a vddr shield, with 4 of its 20 fF left to vss. The ring bench then gave these figures
   (``signoff sim`` of ``vco_bench``, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Circuit
        - V3 to V1, trim 10000 (ps)
        - V1 to V3, trim 10000 (ps)
        - V3 to V1, trim 00000 (ps)
        - V1 to V3, trim 00000 (ps)
      * - tt
        - before
        - -130.9
        - +123.3
        - -72.7
        - +65.5
      * - tt
        - after
        - -78.2
        - +71.4
        - -26.6
        - +20.5
      * - ss_hot
        - before
        - -174.3
        - +163.0
        - -96.5
        - +85.4
      * - ss_hot
        - after
        - -110.1
        - +99.6
        - -38.7
        - +29.0
      * - ff_cold
        - before
        - -94.3
        - +90.2
        - -54.3
        - +50.8
      * - ff_cold
        - after
        - -51.1
        - +48.3
        - -18.1
        - +15.7

   The rest at trim 10000 is vb's lag through the trim DAC's mirrors, so ring_step_phase still
   misses at every corner. The part that vbp leaves alone, 18 to 39 ps at trim 00000, is still
   over the row's 20 ps at tt and ss_hot. With those drains no longer following vbp and
   diode_drain, the ring's supply sensitivity fell by about 0.03% per % at every code at tt
   (s(00000) 0.420 against 0.450 at 800 MHz). The transconductor loses 4 to 11% of its current at
   0.45 V to its lower drain voltage, while k at 0.45 to 0.55 V moved by under 2% at ss_hot and
   ff_cold (open ring deck). The row ring_temperature_drift reads -2.3, -3.7 and +4.3% at tt,
   ss_hot and ff_cold (``signoff sim`` of ``ring_drift``, schematic). The step runs add two 94 ns
   transients to the ring bench in place of one of 60 ns, 27 s of transient time at tt on one
   ngspice of a loaded machine.

Cascodes without headroom
   An lvt cascode on the transconductor needed its gate near 1.5 V on V1's 1.64 V at ss_hot and
   vctrl 1.2 V, where the transconductor had 0.23 V across it. An lvt cascode on the offset legs
   with its gate on lift left the followers under 0.1 V and lowered the offset current at tt. A
   native on the legs with its gate on pair_n ran in triode near the lock point at ss_hot (0.09 V
   across it at vctrl 0.85 V, band 6, V1), and a 10 um native on the transconductor did as well
   (operating points on the schematic, outside signoff). Raising diode_drain by a longer XRd gave
   the natives room but moved ring_temperature_drift at ff_cold from 4.3 to 5.3% (``signoff sim``
   of ``ring_drift``, schematic), so XRd was kept. The legs' native now has its gate on the
   junction, and the transconductor's is 2 um wide, so that its own drop leaves it 0.2 to 0.35 V
   at 0.85 V.

Doubling the vbp diode's gm left most of the step phase at trim 00000
   The vbp diode's gm was doubled at the same vbp by doubling the diode (two fingers of 2.85
   um), XRd (two in parallel), every offset leg and every transconductor leg at the same current
   density, so that the ring's current and k stay where they were. Doubled with them, the two
   cascodes added back most of what the gm saved, so they kept their size. The step phase was
   first measured on a copy of the ring bench's deck with only its lock search and step section,
   at tt and band 5 (schematic, outside signoff), and the figures below are in ps:

   .. list-table::
      :header-rows: 1

      * - Circuit on the copied deck
        - V3 to V1, trim 10000
        - V1 to V3, trim 10000
        - V3 to V1, trim 00000
        - V1 to V3, trim 00000
      * - converter of commit 774d753
        - -53.7
        - +48.1
        - -27.0
        - +21.4
      * - commit 774d753, vbp held to vddr by 1 nF
        - -28.7
        - +23.6
        - -6.4
        - +1.9
      * - commit 774d753, lift, junction and pair_n held to vss by 1 nF
        - -50.4
        - +45.1
        - -23.2
        - +18.1
      * - diode, legs and cascodes doubled
        - -51.8
        - +46.3
        - -25.3
        - +19.6
      * - diode and legs doubled, cascodes kept
        - -48.4
        - +42.8
        - -22.5
        - +17.2

   If all of the 21 ps that a held vbp removes at trim 00000 went as dV C_vss / gm, twice the gm
   would have left about 17 ps. It left 22.5 ps, so about 12 ps of vbp's lag does not scale
   with the diode's gm. About 4 ps of it is the reference's kick on lift, junction and pair_n,
   and the rest has not been split. A second 1 nF from diode_drain to vddr changed no figure by
   more than 0.03 ps. The 1 nF capacitors are probes and hold their nodes for microseconds, so
   they also hide any slow move of the settled bias.

   With the cascodes kept, ``signoff sim`` of ``vco_bench`` (schematic) gave the following
   figures:

   .. list-table::
      :header-rows: 1

      * - Corner
        - V3 to V1, trim 10000 (ps)
        - V1 to V3, trim 10000 (ps)
        - V3 to V1, trim 00000 (ps)
        - V1 to V3, trim 00000 (ps)
        - Reference settling (ns)
        - fmax on V1 (MHz)
        - fmin on V2 (MHz)
      * - tt
        - -48.6
        - +42.9
        - -22.7
        - +17.3
        - 4.25
        - 1454
        - 322
      * - ss_hot
        - -71.2
        - +61.8
        - -36.2
        - +27.1
        - 5.25
        - 1157
        - 216
      * - ff_cold
        - -32.3
        - +30.3
        - -14.5
        - +12.7
        - 3.25
        - 1826
        - 490

   The same bench on commit 774d753 gave -53.8, +48.1, -27.0 and +21.4 ps at tt, and the first
   attempt left -38.7 and +29.0 ps at ss_hot and trim 00000. The supply sensitivities at tt moved
   by under 0.001% per % (s(00000) 0.422 and s(11111) -0.360), ring_trim_step read 0.029, 0.026
   and 0.028% per % per LSB at tt, ss_hot and ff_cold, and ring_vdd_only read 0.00005, 0.00002
   and 0.0007% per %. ring_temperature_drift read -3.0, -4.1 and +3.5% at tt, ss_hot and ff_cold
   (``signoff sim`` of ``ring_drift``, schematic).

   Every row of the ring bench that was met stayed met, but the change was not kept. At twice
   the current the 2 um native above the transconductor drops more, and at ss_hot (band 6, V1,
   ring held) it left the transconductor 0.31 V at vctrl 0.85 V and 0.06 V at 1.2 V, against
   0.40 and 0.15 V before (trim 10000, operating points on the schematic, outside signoff). fmax
   on V1 at ss_hot read 1157 MHz, and commit 774d753 was not run at ss_hot to compare. The
   tuning bench, which reads k at the top of the window, was not run. Both step rows still miss, and the change doubles the converter's current and the
   transconductor's gate capacitance on vctrl, which the loop bench was not run with. Doubling
   XMgc as well (4 um in two fingers) restores 0.40 and 0.15 V at ss_hot, and as diode_drain's
   capacitance hardly counts, it costs little. On the copied deck at tt that variant gave
   -49.1, +43.7, -23.1 and +17.4 ps. ``signoff sim`` of ``vco_bench`` (schematic) gave -49.3,
   +43.6, -23.2 and +17.9 ps at tt and -70.0, +60.6, -35.1 and +26.1 ps at ss_hot, with fmax on V1
   at 1456 and 1173 MHz and every other row that was met still met. It has not been run at
   ff_cold, nor through ``ring_drift``, the tuning bench or the loop bench.

Random jitter estimate of 19 ps at tt and 25 ps at ff_cold
   The noise bench put almost all of it on the ring's local reference, a 9 uA beta multiplier
   with 1 um2 gates, whose noise reaches vbp. Gate area alone (16 times) brought the bias part to
   10.4 ps at tt, and with the flicker noise gone its thermal noise dominated. A reference of
   45 uA with 16/4 NMOS and 48/6 PMOS devices and a 48/1 offset device brought the estimate to
   7.1 ps at tt and 9.4 ps at ff_cold. It first lost the ring at ss_hot at trim 00000, which was
   the latch above, and it is kept now that the ring is balanced. The trim DAC's gate reference
   grew with it (10/6 um). From 0 V this reference starts more slowly, so 4 to 10 ns after the
   start-up kick the ring is still 2 to 20% slow. No row checks yet that the logic's preset
   time allows for it. With the balanced ring the estimate is 8.5 ps at tt, 6.2 ps at ss_hot and
   8.6 ps at ff_cold (``make noise``, with the plan's pump current and filter in the loop's
   transfer). The noise bench now takes the pump current and the filter measured on the core at
   its lock point, and the pump's on-time from the delayed reset (527 ps at ss_hot), and gave
   8.3 ps at tt and 7.7 ps at ff_cold (``signoff sim`` before the final run, model).

Noise bench's pump deck fell back to a transient operating point
   The pump-noise deck let the ring run, and the solver found no operating point of the
   oscillating core. The deck now holds the ring with ring_start, as the pump noise does not
   involve it.

CI over its time budget
   The CI run of commit e7db308 took 5,228 s, against the 60 minutes that CI was given. In the
   clean-clone run of commit bd927f2 on this machine, the spec check ran 8 jobs at a time in the
   order of the specification's rows, so the three
   tuning and three calibration jobs, each with three ngspice runs, started first, and the
   three loop jobs, each ending in one long single-process run, started last and made the tail.
   Changes, each measured on one bench at one corner with ``signoff sim``:

   - tuning bench at 15 ps instead of 10 ps: band 7 at ff_cold took 105 s of CPU against
     144 s on an idle machine, within 0.1% in frequency (25 ps and 20 ps took no less time, and
     25 ps failed the settling check at 1.67 GHz); the whole bench at ff_cold took 1,273 s;
   - loop bench at 20 ps and 1200 ns after closing instead of 10 ps and 1500 ns: 837 s of CPU
     for the closed run at ss_hot at 1500 ns, against 1,419 s in the clean-clone run;
   - calibration bench: lock points start from the fitted model's band and vctrl, the searches
     measure over 20 ns, and a sensitivity takes -1% and +1% alone, since the least-squares
     slope over three symmetric points ignores the middle one: 27 runs at ss_hot instead of 53,
     and 1,987 s of CPU for the whole bench there, 770 s of wall time; the sensitivity runs then
     measured over 25 ns instead of 40 ns, and the bench at tt took 1,400 s of CPU, with the
     step-resolution figure at 0.00049% per % against 0.00005 (its limit is 0.005);
   - pump bench: the band search walks from band 5, two runs instead of three at tt and ss_hot;
   - the logic bench runs its cases on every core, which shortens the fault check.

   The clean-clone run of commit 8137cff on this machine (CI=true, empty HOME) took 4,116 s in
   all, 3,813 s of it in the spec check and 237 s in the fault check, so CI is still over its 60
   minutes (open). In that run the tuning bench took 1,627 to 1,900 s of CPU a corner, against
   1,273 s at ff_cold when it ran nearly alone: with eight jobs of up to three ngspice runs each
   the cores are oversubscribed, and the same work costs 1.3 to 1.5 times the CPU. Fewer
   ngspice runs a job while signoff fills the cores is the next change to try. The coarser loop
   step and the shorter loop run moved model_agreement from 1.4 to 4.9% (commit bd927f2) to 8.2
   to 10.9%, against 20%.

   A bench at each corner still takes 250 to 2,000 s of CPU, and the sampled benches (30
   duty-cycle and 10 spur samples a corner) about 6,700 s together, scaled from two samples of
   each at tt (36 s a duty sample, 116 s a spur sample), so the spec check cannot
   reach 30 minutes on eight cores without less work in the benches themselves.

   A repeat of CI on a clean clone of commit 1134a6c with an empty HOME took 2 h 17 min on eight
   cores and 60,643 s of user CPU (16.8 core-hours), past the 120 minutes after which a run does
   not land, and 4.8 times the budget of 3.5 core-hours that lets CI land on a machine of two
   cores. These changes followed, each measured with ``signoff sim`` on one bench at one corner:

   - every command runs one ngspice process at a time under signoff (``workers()``), since
     signoff already fills the cores with benches, corners and samples. The tuning bench then
     took 663 to 730 s of CPU a corner, against 1,627 to 2,967 s in the runs above (its levels
     also fell from 11 to 8 over the narrower control window, 100 mV apart);
   - the loop bench fits only what its run on V2 at trim 10000 uses: the band nearest 800 MHz
     at mid window (walked from band 5), that band's curve, one header step, the pump's current
     and its charge run. At tt the fit took 208 s of CPU against 300 s for the full fit, and
     model_agreement was 2.8%;
   - the noise bench walks the bands from band 5 as the spur bench does (two or three runs
     instead of eight), reads its gain from one staircase run instead of three, and takes the
     pump current and filter measured on the core. It took 460 s of CPU at tt and 625 s at
     ff_cold, so it now runs in CI, and the filter fault is aimed at it;
   - the spur bench's charge run, which the charge gain rows need, also gives the balance search
     its first two points in place of two probe runs. The band walk and lock point still run in
     every sample: signoff runs each sample as its own command, and benches share no results;
   - KLU against the default solver on the loop bench's closed run at tt (1200 ns at 20 ps):
     641 s against 708 s of CPU, 9% less, with the same lock figures to 0.1 ps (settle 613 ns,
     peak phase error 1008 ps, power 5.49 mW in both). The loop bench keeps the default solver:
     its operating point with KLU was not run at ss_hot or ff_cold, where the operating point has
     failed before, and 9% of one run a corner does not pay for that risk. ``--solver klu``
     stays as an option of the loop command.

   The clean-clone run of commit 206fc82 on this machine (eight cores, CI=true, empty HOME) ended
   SIGNOFF OPEN with exit 0 after 83 minutes: the spec check took 3,532 s and the fault check
   1,405 s. .ci/run counted 28,005 s of CPU (7.78 core-hours), against 60,643 s of user CPU in
   the repeat of commit 1134a6c.

   These were the third recorded attempt at CI's time, after the pump bench's shorter runs and the
   noise estimate taken out of CI (commits 2f655bf and a0be0dd) and the coarser time steps, the
   model's start for the calibration bench's lock points and the shorter loop run (commit e7ebf40).
   The budget of 3.5 core-hours is still out of reach, and so are 60 minutes on eight cores:

   - the spur and duty samples take 6,600 s, about half the budget. Each of the 120 samples walks
     the bands and finds its lock point again (in a spur sample at tt, 37 s of its 103 s, beside
     51 s for the charge run that the charge gain rows need; in a duty sample, two to four 10 ns
     runs), because signoff runs every sample as its own command, with no results shared;
   - the calibration bench takes 1,260 to 1,640 s a corner, of which the full fit is 360 to
     460 s and the model's two cold starts 170 to 250 s;
   - the transistor loop's closed run takes 630 to 880 s a corner at 20 ps over 1500 ns, which
     the lock judgement needs since the loop's bandwidth halved;
   - the logic bench runs its 17 cases one at a time (1,649 s), once in the spec check and once
     more in the fault check, where it alone sets the check's 23 minutes.

   Fourth attempt: the ring path without the idle front end. Every run with the loop open and
   vctrl forced by a source (the tuning curves, the model's fit, the open-loop sensitivity runs,
   the band walks and gain runs of the spur, watch and noise benches, the noise bench's impulse
   runs, and the converter and buffer decks) simulated the whole of pll_core, whose bias,
   detector, pump and comparators sat idle beside the ring but doubled the matrix that ngspice
   solves at every step of an 800 MHz ring. Those runs now take pll_ring (spice/pll_ring.spice),
   which scripts/ring_core.py derives from pll_core.spice by dropping the four front-end
   instances and the wire estimates on nets that only they touched, and holding the ports that
   only they touched through 1 GOhm; ports, node names and the ring path's wire estimates stay
   pll_core's, and a test fails while the committed file differs from the derivation. With vctrl
   held by an ideal source on an ideal vdd the front end shares no node with the ring: one open
   run at band 5, trim 10000 and 800 MHz at tt (on the cell netlists of an earlier calibration
   run's folder) took 6.9 s of CPU against 16.1 s, and the pair gave the same frequency to 3 ppm. Each bench at tt with ``signoff sim`` before and after (CPU seconds, the
   first figure from the clean-clone run of commit 206fc82):

   - calibration 1,391 to 494, with sensitivity_600 0.0647 and sensitivity_800 0.0956% per %
     (0.0646 and 0.0955 before) and ripple_jitter 9.2 ps (9.0);
   - calibration_half_sign 816 to 287, both matches 1;
   - tuning 698 to 232, with range, overlap, bandwidth and peaking equal to four digits;
   - noise 412 to 124, random_jitter 8.24 ps (8.25);
   - loop 1,047 to 564, lock in 833 ns and model_agreement 3.6% (3.6%);
   - pump, ten samples, 1,238 to about 700; the charge run, which keeps the front end, is now
     half of a sample, and a step of 20 ps instead of 10 ps moved the charge gain at 20 ps by
     1.7%, so it stays at 10 ps;
   - buffer, thirty samples, 771 to 152, and d2s_bench 240 to about 110 s of wall time.

   The mismatch samples draw their random values in the order of the netlist's devices, so
   without the front end's devices ahead of them the ring's devices take other draws: in the
   clean-clone run below the duty cycle's 30 samples span 47.84 to 51.16% at tt, 47.72 to
   51.91% at ss_hot and 47.96 to 50.68% at ff_cold (48.29 to 51.50%, 47.97 to 52.25% and 48.56
   to 51.09% in the run of commit 206fc82), other samples of the same spread, not a change of
   the circuit; the spur's samples moved the same way (worst -69.42 dBc at tt against -69.36).

   The clean-clone run of commit f669136 on this machine (eight cores, CI=true, empty HOME) ended
   SIGNOFF OPEN with exit 0 after 2,826 s (47 minutes): the spec check took 1,788 s and the fault
   check 987 s. .ci/run counted 12,155 s of CPU (3.38 core-hours), within the budget of 3.5, so
   CI's time is met and ci_time has left the open items. Every row kept its status. Against the
   run of commit 206fc82, the sampled rows (spur, charge gain, duty cycle) moved with the draws
   above; sensitivity_step_resolution moved by up to 23% and sensitivity_vdd_only_800 by up to
   10%, both differences of two nearly equal frequencies (0.0008 and 0.007% per % against limits
   of 0.005 and 0.02); ripple_jitter, which the model fitted on pll_ring gives, moved by up to
   1.6%; and every other figure by 1.1% or less, most of them by 0.1% or less. The logic bench is now
   the longest job twice over: it started about 12 minutes into the spec check and ran to its
   end, and it is nearly all of the fault check. The unchanged decks (vco_bench,
   comparator_offset) show less CPU than in the run of commit 206fc82, because their figures are
   wall time on a machine that is now less loaded.

   A second clean-clone run, of commit 98e71c7 (every deck then reads both tops and the instance
   picks one, the same circuits), ended SIGNOFF OPEN with exit 0 after 2,854 s: spec check
   1,796 s, fault check 1,011 s, and 12,451 s of CPU (3.46 core-hours). Its results table equals
   the first run's in every figure. The same work cost 2.4% more CPU in the second run, so CI's
   time holds with about 1% to spare: a bench or sample added to CI must come with a saving of
   its own. The table below is from that second run.

   The logic bench is not helped by this. Its model takes about 100 time points a reference
   cycle, most of them where the solver cuts its step back at the digital events around each
   reference edge (detector, reset, pump drive, divider) and then doubles it again; one case run
   with the ring's quarter-cycle step bound moved from the ring to the divided clock took 23 s of
   CPU against 39 s, and a 10 ps gate delay in place of 1 ps saved 4%. Neither is taken: the
   first changes what the model's divider is, which the logic bench's timing and model_agreement
   both rest on, and belongs to a change of the model with its own runs. The logic fault stays
   aimed at the logic bench: with the keep and clear bits swapped, the calibration bench at tt
   (tried as a shorter aim) ended in cal_fail, restored trim 10000 and met every row there,
   since 10000 lies near the null at tt.

   CI's time was lost again with the ring of K2 (open). The clean-clone run of commit 143ea8a
   ended SIGNOFF OPEN with exit 0 after 3,228 s on eight cores (spec check 2,053 s, fault check
   1,124 s), but .ci/run counted 15,305 s of CPU, 4.25 core-hours against 3.5, so it would not
   land within 120 minutes on two cores. Nearly every deck on the ring took 15 to 30% more CPU
   than in the run of commit 98e71c7 (vco_bench 1,266 s against 938, loop 2,206 against 1,795,
   pump 2,511 against 2,112, buffer 832 against 518). The ring now has about 35 more devices (the
   band legs, their switches and the band bits at vddr's level) and ten more kit resistors, and
   its bottom bands at ss are slower to time. The new ring_drift bench adds 199 s and the longer
   fit windows part of calibration's 321 s. The logic bench, whose circuit did not change, also
   took 9% more, which sets the size of this machine's noise on the figures. ci_time is listed
   in signoff/pending again, and the saving has not been found yet.

   The spur bench was measured part by part at tt (``signoff sim`` of pump with ten samples,
   schematic, run folder pump-before). A sample took 64 to 78 s of ngspice CPU. Sample 1's decks,
   run again one at a time, took 42.5 s for the charge run (25 reference cycles at 10 ps),
   13.6 s for the balancing pump run (four cycles at 5 ps), 6.5 s for the gain run and 2.4 and
   2.1 s for the two band runs. About 2 s of each front-end deck is its operating point, where
   dynamic gmin stepping fails and true gmin stepping converges. Eight samples balanced in one
   pump run and two (samples 3 and 6) needed a second.

   Two changes were taken, and neither moves a figure beyond its numerical noise:

   - every deck of the spur, charge and watch runs, and the buffer deck, uses KLU. On the same
     decks of sample 1 it gave the same charges, ripple and ring frequencies as the default
     solver to six digits, and the front end's operating point still converged by true gmin
     stepping;
   - the pump run stops 0.2 ns after its judged cycles end (39.7 ns instead of 42 ns), and the
     charge run 0.2 ns after its last integrated cycle. No point before a run's stop depends on
     where it stops.

   The model's fit and the tuning bench use the same charge run, so they take both changes too.
   They were not run again.

   The machine's load moved the CPU of decks of the same size by more than a third (the charge
   run took 37 to 51 s across the ten samples of one run), so the saving was measured
   with the old and new decks of sample 7 run side by side, each pair under the same load:

   .. list-table::
      :header-rows: 1

      * - deck
        - before (s)
        - after (s)
      * - charge run
        - 43.8
        - 38.3
      * - pump run
        - 13.7
        - 11.5
      * - gain run
        - 7.0
        - 6.0
      * - band runs
        - 4.9
        - 5.2
      * - sample
        - 69.3
        - 61.0

   That is 12% less a sample, about 300 s over the three corners of CI. The two whole runs at tt
   (pump-before and pump-after) counted 694 and 682 s of user CPU and 702 and 691 s of
   bench_cpu_s, a difference within the load's noise. The bench now also prints
   band_walk_cpu_s, gain_cpu_s, charge_cpu_s, balance_cpu_s and balance_runs.

   At tt every sample kept its band and its number of pump runs. Against pump-before, the
   largest changes were 0.007 dB in ref_spur (sample 6), 0.09% in kvco_mhz_per_v (sample 9,
   from the ring runs under the other solver), 0.0001 ps in the static phase error and under
   0.00001 in both charge gains. Halving the pump run's step to 2.5 ps moves the ripple by 0.1 to
   2.4% (0.01 to 0.2 dB) in samples 1 and 4, so every change lies within the step's own noise.

   .. list-table::
      :header-rows: 1

      * - tt sample
        - band
        - ref_spur before (dBc)
        - ref_spur after (dBc)
        - charge_gain_min
        - charge_gain_max
      * - 1
        - 4
        - -70.709
        - -70.708
        - 1.0023
        - 1.0232
      * - 2
        - 5
        - -83.650
        - -83.650
        - 1.0157
        - 1.0615
      * - 3
        - 5
        - -86.122
        - -86.122
        - 1.0176
        - 1.0703
      * - 4
        - 5
        - -93.701
        - -93.701
        - 1.0145
        - 1.0560
      * - 5
        - 5
        - -84.567
        - -84.567
        - 1.0150
        - 1.0627
      * - 6
        - 5
        - -73.933
        - -73.926
        - 1.0149
        - 1.0492
      * - 7
        - 4
        - -70.258
        - -70.258
        - 1.0022
        - 1.0362
      * - 8
        - 5
        - -87.988
        - -87.990
        - 1.0159
        - 1.0664
      * - 9
        - 5
        - -90.423
        - -90.421
        - 1.0139
        - 1.0542
      * - 10
        - 4
        - -73.362
        - -73.362
        - 1.0041
        - 1.0335

   The charge gains are equal before and after to the four decimals shown. At ss_hot the run
   after the change (pump-after-ss_hot, ten samples) gave ref_spur from -78.41 to -64.95 dBc,
   charge_gain_min from 1.0044 to 1.0157 and charge_gain_max from 1.0152 to 1.0431, the ranges of
   the clean-clone run of commit 143ea8a, with 56 to 68 s of pump_cpu_s a sample and 617 s of
   bench_cpu_s in all. ff_cold was not run. The watch bench at tt, which shares the lock search
   and the front end, gave the same figures before and after to four digits (static phase error
   0.1521 ps, reference shift 15.13 mV, peak 20.82 mV, no wrong trip) with 106 and 99 s of
   watch_cpu_s (run folders watch-before and watch-after).

   These were tried on sample 1 and not taken:

   - a coarser charge run: its gain at 20 ps is 1.0232 at 10 ps and 1.0227 at 5 ps, but a 40 ps
     bound with trtol 1 gave 1.065, 40 ps with trtol 0.1 gave 1.029 and 20 ps with trtol 0.3
     gave 1.039. The step bound, not the truncation error, keeps the charges exact;
   - the pump run at 10 ps: it took 11.3 s against 15.7 s, but its charge moved by 0.010 and
     0.018 fC (samples 1 and 4), as much as the balance tolerance of 0.02 fC, where 2.5 ps moved
     it by 0.002 fC at most;
   - one settling cycle in the charge run instead of three: 6% less CPU, with charge_0ps 0.004 fC
     lower and the gains within 0.0002. The charge run also serves the model's fit and the tuning
     bench, which were not run again, so it keeps three;
   - a better first balance guess: the secant through the charge run's 0 and 20 ps points
     missed by 0.33 and 0.38 ps in samples 3 and 6 (0.020 and 0.024 fC), and the -20 and 0 ps
     points missed by 0.66 and 1.77 ps, because the charge run's cycles follow other leads;
   - another start of the band walk: 800 MHz lies between bands 4 and 5 in every sample at tt,
     so any start takes two band runs.

   The buffer deck searched 800 MHz with 100 runs of 10 ns over its 30 samples at tt (three in
   band 5, four in band 4, run folder buffer-before). Its first step in a band now takes the
   ring's frequency as exponential in vctrl at 0.52 per volt, measured as 0.51 to 0.54 in the
   spur bench's band and gain runs at tt. That step landed within 1% at once in every sample, so
   the search took 71 runs. Every sample kept its band, duty_pct moved by at most 0.011% (sample 10) and spans
   48.568 to 51.220% against 48.567 to 51.227%, and the search now ends at 795.7 to 799.0 MHz
   instead of 799.6 to 802.9 MHz, inside its 1%. KLU then moved duty_pct by at most 0.0002%.
   ``signoff sim`` of buffer with 30 samples at tt counted 273 s of user CPU before, 205 s with
   the new step and 158 s with KLU as well (run folders buffer-before, buffer-slope and
   buffer-after); summed as the CPU table counts decks, 278 s and 161 s. That is about 40% of
   the buffer's 832 s over three corners. At ss_hot the search took 88 runs instead of 110
   (buffer-before-ss_hot and buffer-after-ss_hot), every sample kept its band, and duty_pct moved
   by at most 0.012% (sample 16) and spans 48.478 to 51.899% against 48.468 to 51.902%. These
   two runs counted 277 and 181 s of user CPU, the second with one deck at a time.

   Both benches together save about 650 s of CPU over CI's three corners, a quarter of the
   2,700 s still to be found.

   The trim DAC of unit devices and the model's trim walks then took the run of commit 2538a41 to
   15,519 s of CPU, with three benches that stopped early. The ring decks with vctrl forced now
   take KLU (12% less on a 14-code walk at tt, with the same edges to a few fs), and the
   calibration bench no longer reads the sensitivity at 00000 and 10000 unless asked, because
   no row reads it. A DAC written with m and mult on one unit device per group ran 19% faster on
   the same walk. The clean-clone run of commit 7c70abf, with that DAC, counted 15,184 s of CPU
   (4.22 core-hours). That form was not kept, because the kit's devices are subcircuits and the
   project repeats an instance rather than put m on a subcircuit instance. In the clean-clone run
   of commit 2c19f5a (CI=true, empty HOME, eight cores, separate units) the spec check took
   2,206 s and the fault check 537 s, and .ci/run counted 15,774 s of CPU (4.38 core-hours).
   Against the run of commit 2538a41 the calibration bench fell from 3,075 to 2,192 s and tuning
   from 1,600 to 1,259 s, but the earlier run's total was low because its calibration and loop
   benches at ff_cold and its tuning bench at ss_hot had stopped early. In the clean-clone run of
   commit af27a67 (the ring split from its bias, with the PMOS term and the balancing copy's
   wiring) the spec check took 2,106 s and the fault check 502 s, and .ci/run counted 14,968 s of
   CPU (4.16 core-hours), and the repeat on commit fdd4763 (the same netlists and benches)
   counted 15,395 s (4.28 core-hours). About 2,800 s are still to be found. The loop, calibration and spur
   benches are still the largest (table below), and a row reads each of their runs.

   With the ring and header drawn and every bench simulating their extraction, the clean-clone
   run of commit 88adbe0 (CI=true, empty HOME, eight cores) took 75 minutes, with the spec check
   at 3,667 s and the fault check at 618 s, and .ci/run counted 28,601 s of CPU (7.94 core-hours).
   The loop bench rose from 2,364 to 5,591 s and the spur bench from 2,031 to 2,837 s, but decks
   that simulate no part of the ring rose too (comparator_offset from 259 to 429 s, divider_bench
   from 66 to 98 s), so part of the rise is the host and not the extraction. It was not measured
   how much of the rest the extraction's coupling capacitors cost.

   The sheet resistance fault stays aimed at random_jitter, which reruns the noise bench at three
   corners (902 s of CPU in the run of commit 88adbe0), because one of the two circuit faults must
   move a row of the model, and the noise bench is the shortest bench with such a row. The keep
   and clear fault reran logic_trim, 484 s in that run, and is now aimed at trim_walk_failures,
   whose Icarus testbench took 0.3 s of CPU patched and unpatched (run folders
   build/signoff/trim_walk-fault and trim_walk-tt of commit 3fc53a1). The filter's rows and the
   trim walk add about 1 s to the spec check.

   The extraction's own cost was then measured apart from the host's. The ring run of the loop
   bench's fit at band 5 (deck fit_band5 of that run's loop folder at tt) took 21.6 s of
   transient time in that run, and 14.3 s run alone on this machine afterwards, 15.1 s with eight
   copies side by side, and 12.3 s with the schematic's vco and header put back in its netlist.
   The extraction therefore costs about 17% on a ring deck (its ring has 120 devices against 96,
   the header 69 against 17, as the fingers extract as separate devices, and 364 coupling
   capacitors), and the host made that run about 1.5 times slower than this machine is now.

   A closed run that ends at lock was tried and not kept. The loop bench's closed run was driven
   through ngspice's pipe mode, paused every 100 ns from 700 ns after closing, and ended at the
   first pause that judged lock; a pause stops the solver after an accepted point, and an RC deck
   paused and resumed wrote the same points as one run. It ended at 1000 ns at ss_hot with
   loop_cpu_s 539 s (``signoff sim`` run folder build/signoff/loop-pause-ss_hot, extraction),
   but settle_ns, read against the mean phase error of the last 20 cycles, depends on where the
   run ends: the phase still moves 4.5 ps in 100 ns there, the transistors read 533 ns against
   the model's 693 ns, and model_error_pct rose from 6.3% to 30.0%, over its limit of 20. In the
   runs of commit 88adbe0 the mean phase error still moved 2.1 to 2.2 ps in the last 100 ns at tt
   and ss_hot (and 0.1 ps at ff_cold), so the run keeps its fixed 1500 ns.

   The loop bench's closed run now takes KLU. On the extraction it locked at every corner with
   the same figures as the default solver in the run of commit 88adbe0: settle_ns 843, 793 and
   653 ns against 833, 793 and 653 ns at tt, ss_hot and ff_cold, peak phase error within 0.03 ps,
   static phase error within 0.02 ps and model_error_pct 2.19, 6.30 and 4.59% against 2.19, 6.30
   and 3.30% (the model's own preset follows the transistors' final vctrl, which moved by a few
   tenths of a millivolt). Its operating point converged at all three corners. At tt the closed run
   took 716 s of CPU with KLU against 883 s with the default solver, the two run side by side on
   this machine (``signoff sim`` run folders build/signoff/loop-klu-CORNER of a copy of commit
   c58443c with KLU as the default, and build/signoff/loop-sparse-tt of commit c58443c).

   The calibration bench now also runs the sign rows' halves (half_sign_match_00000 and
   _11111), which the calibration_half_sign bench ran on its own and which stays outside CI. Its
   lock points start from the fitted model's band and vctrl instead of a band search on the
   transistors, and their prerun stops at 51 ns, after the two feedback edges it reads, instead of 60 ns. The charge run of the full
   fit reads leads of 0, 20, -20, 1000 and -1000 ps (13 cycles instead of 25), all that the model
   takes. Each was measured with ``signoff sim`` at tt on the extraction (commit 43c17ab):

   - before, calibration 855 s and calibration_half_sign 539 s of bench_cpu_s (run folders
     build/signoff/cal-before and build/signoff/half-sign-before, this worktree, commit bdf9036);
   - after, calibration 1,478 s (build/signoff/cal-after). The host was busier: the fit's
     ring decks, which did not change, took 1.23 times their CPU of the before run, so the
     two jobs together come to about 1,200 s on the earlier load, some 14% less. The sign
     halves took 16 open runs instead of 20, because the model's vctrl was off enough that
     each lock point still took three search runs;
   - every row figure kept its value to six digits except ripple_jitter, 3.392 ps against
     3.341 (the shorter charge run moved fit_pulse_ua from 57.29 to 57.35 uA). Both matches
     stayed 1 with the same trips; the lock phase before the step moved from -55.8 to
     -38.1 ps at 00000 and from -50.3 to -50.9 ps at 11111, and the trips came after 2.97 and
     2.68 cycles against 3.24 and 2.67. Those runs locked the halves for 10 reference cycles
     instead of 16. That was not kept: the lock phase at 00000 had not settled from the
     model-started lock point, so the half stood further from the settled lock that the trim
     search meets, and the halves lock for 16 cycles again (not run again after that change).

   At ss_hot the merged bench counted 1,205 s (build/signoff/cal-after-ss_hot), against 972 s
   for calibration and 710 s for calibration_half_sign in the clean-clone run of commit 88adbe0
   on its busier host. Every row figure equals that run's to six digits except ripple_jitter,
   5.214 ps against 5.176, and both matches stayed 1 with the same trips. ff_cold was not run.

   Tried and not taken: the tuning bench ran only the ends of a band that the bands below it put
   clear of every target (0.5 V, then 1.1 V unread, then 1.2 V). After the 0.6 V step the ring
   still drifted past the settling check, and band 0 read 369.10 MHz at 1.2 V against 370.60 in
   the whole staircase (build/signoff/tuning-before, and the stopped run tuning-after, at tt);
   the same band run at 1.2 V alone from the ring's start read 368.15 MHz, and band 7 1,326.08
   against 1,327.28 (build/probe).
   The staircase's top levels thus carry about 0.7% of history in band 0, so a band's ends
   cannot be read apart from its curve without moving the range and overlap figures.

   The clean-clone run of commit edb58cb (CI=true, empty HOME, eight cores), with the layout
   fault, the trim walk, the calibration bench with the sign halves and the closed loop on KLU,
   took 54 minutes. header and ring ended SIGNOFF PASS, pll SIGNOFF OPEN with its spec check at
   59 of 68 items (2,649 s) and its faults at 3 of 3 (493 s), and .ci/run counted 18,803 s of
   CPU (5.22 core-hours), against 28,601 s in the run of commit 88adbe0. Most of that fall is the
   host: decks that did not change took 38 to 46% less CPU (comparator_offset 429 to 263 s,
   vco_bench 4,344 to 2,355 s, d2s_bench 727 to 400 s). The loop bench fell from 5,591 to
   2,642 s and the fault check from 618 to 493 s, while the calibration bench, now with the sign
   halves, took 4,166 s against 3,222 s and 2,333 s for the two benches before. CI's time stays
   open (ci_time in signoff/pending): on this host's present load the run needs about another
   6,200 s cut, a third of it. The largest parts are now the calibration bench, the loop and spur
   benches, vco_bench and the tuning bench (table below). The changes to vco_bench, ring_drift
   and d2s_bench tried in a separate worktree were not finished in time for this run and are
   not in it.

   The table below is the CPU of every bench and corner in the clean-clone run named in its
   first line, as each command bench prints it (bench_cpu_s) and as each deck's ngspice gives it.

.. cpu table: start

Generated by scripts/cpu_table.py from the run folders of clean-clone run of commit edb58cb. Command benches print
their CPU time (bench_cpu_s). Decks give ngspice's elapsed time, or where a .control section leaves
none, the time from the deck's writing to its log's last write, so their seconds are wall time of
one ngspice on a loaded machine. Do not edit by hand. In all 18521 s, 5.14 core-hours.

.. list-table::
   :header-rows: 1

   * - check
     - bench
     - tt
     - ss_hot
     - ff_cold
     - total (s)
   * - spec
     - buffer
     - 230 (30 runs)
     - 366 (30 runs)
     - 721 (30 runs)
     - 1316
   * - spec
     - calibration
     - 1375
     - 1274
     - 1517
     - 4166
   * - spec
     - comparator_offset
     - 91 (30 runs)
     - 86 (30 runs)
     - 86 (30 runs)
     - 263
   * - spec
     - d2s_bench
     - 118
     - 120
     - 163
     - 400
   * - spec
     - divider_bench
     - 27
     - 25
     - 24
     - 76
   * - spec
     - logic
     - 482
     - -
     - -
     - 482
   * - spec
     - logic_trim
     - 562
     - -
     - -
     - 562
   * - spec
     - loop
     - 865
     - 827
     - 949
     - 2642
   * - spec
     - loop_filter_bench
     - 0
     - 0
     - 0
     - 1
   * - spec
     - noise
     - 257
     - 261
     - 287
     - 805
   * - spec
     - pump
     - 693 (10 runs)
     - 763 (10 runs)
     - 956 (10 runs)
     - 2412
   * - spec
     - ring_drift
     - 120
     - 111
     - 135
     - 366
   * - spec
     - trim_walk
     - 0
     - -
     - -
     - 0
   * - spec
     - tuning
     - 448
     - 580
     - 527
     - 1555
   * - spec
     - vco_bench
     - 758
     - 737
     - 860
     - 2355
   * - spec
     - watch
     - 107
     - 107
     - 120
     - 334
   * - fault divider_clock_device_on_top
     - divider_bench
     - 24
     - 22
     - 21
     - 67
   * - fault logic_keep_clear_swapped
     - trim_walk
     - 0
     - -
     - -
     - 0
   * - fault loop_filter_sheet_resistance
     - noise
     - 229
     - 228
     - 261
     - 718
   * - all
     - all
     -
     -
     -
     - 18521

.. cpu table: end

Sensitivity figures moved with the time step
   At a 25 ps step, halving the step moved a sensitivity by 0.014% per %, about one trim step.
   The sensitivity runs use 12.5 ps (calibration bench) and 10 ps (``vco_bench``), where halving
   moves them by under 0.001.

ngspice gave different results on identical runs
   Until every run was held to one thread, repeated runs of the ring bench differed.

Pump, comparators and logic
---------------------------

One pump sample gave no frequency at ss_hot
   At ss_hot, mismatch sample 8 of the pump bench stopped in its band search, because its ring
   deck gave only 2 rising edges after 5 ns. It did so before and after the ring was balanced,
   and the other 29 samples gave -48.5 to -106 dBc (CI's run of the balanced ring). The ring did
   run: band 3, the search's first probe, gave edges at 4.75, 6.85 and 8.94 ns in the clean-clone
   run of commit bd927f2, 478 MHz against 492 to 533 MHz in the other nine ss_hot samples, so its
   next edge fell just after the 11 ns hold. The bench's window was too short for the slowest
   band it probes; the first hold is now 14 ns, which holds four edges at 478 MHz.

The pump and watch benches kept band 6 where the logic keeps band 7
   On the first drawing of the ring at ss_hot, the band walk of the pump and watch benches
   climbed from band 5 past band 6, which was below 800 MHz at vmid, and stopped at band 7 without
   running it, so it kept band 6 and locked at 1.19 V. The walk now runs the band that it ends
   on, as the logic's search reads every band that it keeps (tests/test_pump.py has the two cases
   where band 7 is the nearer). The watch bench then locks in band 7 at 0.62 V at ss_hot on the
   second drawing, and both watches trip the right comparator.

cmp_lo slow at the top of the control window (open)
   In the watch from that 1.19 V lock point at ss_hot (the first drawing, before the walk was
   mended), vcp fell 109 mV below vctrl_buf and stayed there for 8 ns, then 145 mV for 3 ns, and
   cmp_lo did not trip before the 8-cycle watch ended, while cmp_hi tripped after 6.2 cycles in
   the mirror watch. The comparator offset rows read the trip on a slow ramp, whose delay they
   cancel, so they do not see this. A half-measurement from a lock point near 1.2 V at ss_hot
   could time out on the step up. The comparator's delay near the top of the window has not
   been measured yet.

Comparator offset of 7 to 8 mV sigma
   Single 1 x 1 um lvt loads. Series loads, a 16 um PMOS input pair, threshold mirrors of four
   units and a two-unit NMOS reference bring the sigma to 4 to 7 mV. cmp_lo at vctrl 0.5 V still
   reached 25.0 to 26.4 mV at mean plus 3 sigma at ss_hot and ff_cold. Removing the vref_lo
   cascode made it worse and was undone.

   A sensitivity run at tt shifted each device's gate by 10 mV in turn and weighted the result by
   the kit's threshold sigma. At vctrl 0.5 V only the pfet pair's path sets cmp_lo's trip. There
   the 16 um pair and the pflip mirror (XMP8, XMP9, two 2 x 1 um lvt devices a side) each gave
   about 3.7 mV, and the vref_lo current path about 2.7 mV. The mirror is now three 2 x 1 um
   devices in series a side, which brings the sigma to 4.6 mV at tt and the row to -18.5 mV at
   ss_hot and 17.7 mV at ff_cold over 30 samples (``signoff sim`` of ``comparator_offset`` at
   each corner). A wider pair lowered the offset further, but it loads vcp, which floats during
   the watch, and the watch at ss_hot then no longer tripped within its 8 cycles. The chosen
   sizes trip there at 7.51 of 8 cycles (7.35 before). Mirrors of 1 x 1 um devices doubled the
   follower's error at vctrl 0.4 V, and wider two-device mirrors added up to 2.5 mV of systematic
   offset.

A DC sweep of the comparators ran for over 10 minutes
   Every point went into gmin stepping. The trips come from slow ramps up and down, averaged.

The pump's gain near zero phase error is 85 to 122 uA per unit of phase
   Charge per cycle against fb delay is steeper than 64 uA near zero and falls to 71 uA between
   40 and 100 ps. The cause (detector or pump) is not found yet.

Half-measurement stopped with "Timestep too small"
   loop_en fell on ref's falling edge, which put two breakpoints about 1e-19 s apart. The bench's
   controls follow that edge by 0.2 ns, as the logic's flip-flops do.

Asynchronous set and reset on one flip-flop
   Yosys rejected the watchdog's hold flip-flop. It has one asynchronous clear, and lock and lol
   are gated by a registered arm bit.

Reset never fired under Verilator
   Verilator starts every flip-flop at 0, so the synchronised reset had no edge. The logic bench
   pulses rst_n high before holding it low.

Logic bench over its time
   Each case drives the whole model at about 2 s of CPU per simulated microsecond. Cases now stop
   at their own event, cases not about the band search use manual codes, and the cases run side by
   side, about 17 CPU-minutes in all. Under signoff they now run one at a time, like every other
   command's simulations, and the two window cases add about 170 s of CPU each.

   The planted fault that swaps the keep and clear decision was aimed at the whole bench, so the
   fault check ran all 17 cases again (1,122 s of CPU in the clean-clone run of commit 143ea8a,
   beside 1,230 s in the spec check). With the patch applied to a copy of the tree, the 17 cases
   run outside signoff (two at a time, 1,039 s of CPU) failed in nine cases: the three cold starts,
   over_compensated, under_compensated, band_midpoint, trim_pulls_band, slow_pole_ss_hot and
   reset_in_trim. The other eight passed, because they run on manual trim (reference_outage,
   long_lock_aligned, slow_drift, ratio_3_refused and the two window cases) or decide their trial
   only through the retry rule (agreeing_trips and timeout).

   The bench now takes its cases from ``--cases``. Bench logic runs the sequence selection, which
   is the eight passing cases and over_compensated, kept there so that the logic row includes a
   calibration that can't succeed. Bench logic_trim runs the other eight failing cases under its
   own row (logic_trim_failures), and the fault is aimed at that row. Every case runs in one bench
   only, since under_compensated is enough to catch the swap among the cases that can't
   calibrate. Only the Verilator build and the reset test run in both benches, about 10 s of CPU
   each time when run alone.

   Each bench was run once at tt with ``signoff sim`` on commit a58388d (behavioural model, no
   transistors). The fault run used a copy of the same commit with the patch applied.

   .. list-table::
      :header-rows: 1

      * - run
        - cases
        - result
        - CPU (s)
      * - logic
        - 9
        - every row met (0 failures)
        - 541
      * - logic_trim
        - 8
        - logic_trim_failures met (0)
        - 651
      * - logic_trim with the fault
        - 8
        - logic_trim_failures missed (15 failed checks, every case failed)
        - 546

   The spec check now spends 1,192 s on the logic against 1,230 s, a difference within this
   machine's noise, and the fault check 546 s against 1,122 s. No clean-clone run has been made to
   confirm the saving in CI.

   The fault is now aimed at row trim_walk_failures instead (commit 3fc53a1). Its bench, trim_walk,
   drives pll_ctrl alone in Icarus on manual band and answers each half-measurement from a set
   null, then checks every half's trial code against the binary search's walk, every decision
   against the answers given, and the final code and cal_fail. Nine cases cover nulls at 0, 5, 15,
   16, 21 and 30, a ring under-compensated and one over-compensated at every code, and a trial
   retried after a silent step down. Unpatched it reported 0 failures in 9 cases, and on a patched
   copy every case failed, 146 failed checks in all, each run taking 0.3 s of CPU (``signoff sim``,
   run folders build/signoff/trim_walk-tt and trim_walk-fault). logic_trim and its row stay as they
   were, so the spec check still runs its eight cases.

Model
-----

A parameter sum inside a B-source expression
   ``/{ron+rmid}`` expanded to ``/(1300)+(4100)`` and drove vctrl to -1e7 V. It is bracketed.

ddt() inside the oscillator module
   It gave a singular matrix on the phase node. The phase capacitor is outside the module, and
   the phase is held at 0 in the operating point.

A capacitor on the model's clk_out
   It tripled the time points of a locked run. The model's pins are left unloaded.

The model's fit read the ring before it settled
   The ring takes about 8 ns to follow a vctrl step and 4 ns to settle after a supply step. Each
   point is read 22 ns after its step.

The trim search on transistor halves misses the null by up to 3 LSB (open)
   ``make trim-search`` (commit e8f5ea9, schematic) runs the sign-only search at 800 MHz with
   each trial bit decided by two transistor halves, as the logic decides it: the bit is kept
   where the step down trips cmp_hi and the step up trips cmp_lo, and cleared otherwise. Beside
   it runs the same search on the sensitivity with vdd stepped (the transistor null). The halves
   ended at 01111 against a null of 01110 at tt (-0.011% per % at the halves' code), at 00101
   against 00111 at ss_hot (+0.050% per %) and at 11000 against 10101 at ff_cold (-0.047% per %),
   so only tt is within one LSB. Each run took 3,350 to 4,170 s of CPU.

   Reading the trips code by code, the down half changes comparator between 15 and 16 at tt and
   between 24 and 25 at ff_cold, about 1 and 3 LSB past the null on the over-compensated side, and
   the up half keeps tripping cmp_lo after 2.4 to 3.9 cycles up to 16 at tt and 26 at ff_cold.
   Both halves read too much under-compensation, the signature of the ring's fast supply
   response in the next entry: its phase over the first nanoseconds after the step counts in
   both directions. At ss_hot the down half changes between 5 and 6, 2 LSB on the
   under-compensated side, while the up half still trips cmp_lo at 8: both halves lean to
   cmp_lo there, as a drift of vcp against vctrl_buf or the offset of cmp_lo would make them.
   The first fix to try is to restart the divider on ref at the release of the reset gate, so
   that the comparators integrate only the phase that the settled ring makes; the ss_hot lean
   needs the comparators' offset and the follower's sink measured during the watch.

The ring overshoots after a header step (open)
   After a step its frequency overshoots and settles with a 4 ns time constant, which leaves about
   100 ps of phase that both half-measurements read as under-compensation. Around the model fitted
   at tt, the trim search ends about 3 LSB toward over-compensation. The model carries the effect
   (sens_fast, sens_tau), and it is listed in signoff/pending.

Layout
------

Figures here are from the extracted ring and header (capacitance only), as ``signoff extract``
and the ring bench of signoff/ring.toml read them, unless the schematic is named.

A rerun of a layout script wrote no GDS
   Magic's ``load`` reopened the .mag that the previous run had saved in build/layout, and the
   script then painted over it. Each script deletes its own .mag files before it loads the cell.

Sources fed only through the substrate or the well were open in LVS
   The first ring drew its nfet sources as taps on the p-tap guard, which LVS treats as an open
   source. Every source tap of the ring is now wired in metal to vss or vddr.

Metal4 over the band plates counted as wire
   Magic extracts metal4 over a MIM's bottom plate as wire capacitance beside the device. With
   full metal4 on every top plate each ring node carried about 1.8 fF more. Each top plate is
   now contacted by one small via and the plates are joined in metal4 beside the column.

Stage outputs at twice their wire estimate
   The schematic was sized with 5 fF of wire on x1, x2, outp and outn and 13 fF on x3 (8 fF and a
   5 fF dummy route that copies half of the converters' tap). The first drawing extracted at 9.9
   to 10.4 fF on the first six and 18.0 and 18.3 fF on x3p and x3n, 5.4 fF over the estimate
   against the 2 fF of ring_stage_wire, with fmax on V1 of 941 MHz at ss_hot (ring bench on the
   layout of commit 9695bcb). Removing each part
   in turn and extracting again split x1p's 10.4 fF into the link to the next stage (about
   2.1 fF), the plates and their connection (1.8 fF), the load's drain and source contact strips
   (1.45 fF), the cross-coupled gate straps (0.7 fF) and the node's spine, vias and other devices.
   The second drawing keeps the floorplan and cuts the node's own metal. The contact strips of the
   input, load, compensation and start-up devices are contacted over a fifth of their length with
   metal1 only where a via lands (1.06 fF), the compensation device sits beside the input device
   with its drain joined in li so the spine is 5.7 um long instead of 8.6 (0.53 fF), the links,
   spine and straps are at minimum width, each cross strap lands on the other device's drain, and
   the outputs leave in metal4. The nodes now extract at 6.05 to 6.88 fF and x3 at 14.8 fF, 1.88 fF
   from the estimate at worst (outp), and fmax on V1 is 1265, 1034 and 1607 MHz at tt, ss_hot and
   ff_cold (ring bench, extracted, clean-clone run of commit 88adbe0). x3 is kept about 8 fF above outp and outn (output_balance_ff
   -7.93 fF against -8 in the schematic) rather than at its own estimate alone, because the
   converters' taps outside the block load outp and outn by the same amount whatever the drawn
   wire is, and that balance keeps the ring out of its latched state. What is left on a node is
   set by the floorplan: the metal4 strap of the top plates (1.4 to 1.5 fF), the link and the
   next stage's gate (2.0 fF), the plates' bottom-plate coupling (0.8 fF) and the cross straps
   (0.7 fF). Links on metal3 or metal4 would save little, because fringe capacitance of about
   40 aF per um and edge dominates a minimum-width wire on every layer in Magic's deck.

A layout slip that DRC and LVS both pass
   Wire alone can be drawn wrong without a device or a connection changing, so neither DRC nor
   LVS sees it. The planted fault ring_dummy_route_left_out (signoff/ring.toml) leaves the dummy
   route on x3 out of layout/vco.tcl: the metal4 wires stop at the balancing copy's gates and
   the two plates that carry the rest of the converters' load are not drawn. On the patched
   drawing DRC, LVS and extraction passed, x3p and x3n extracted at 7.81 and 9.57 fF, the
   balance of outp and outn against x3 (output_balance_ff) fell from -7.93 to -1.84 fF, and
   ring_stage_wire read 5.19 fF, against 1.88 fF on the committed drawing and its 2 fF limit
   (``signoff run signoff/ring.toml`` on a patched copy and on the worktree, both at commit
   4e0a60c, run folders build/runs/ring_patched_4e0a60c and build/runs/ring_4e0a60c). The ring
   is also faster without the route (ring_fmax 1100.5 MHz at ss_hot against 1034.0), so
   ring_fmax can't catch it. The wire rows read the ring_wire bench, which sums the
   extraction's capacitors and simulates nothing, so the fault check remakes the layout,
   extracts it and reruns only that bench. The whole ``signoff run signoff/ring.toml`` with the
   fault took 20.7 s and 51.0 s of CPU on eight shared cores, against 16.6 s and 45.7 s at
   commit bdf9036, before the fault, when the ring bench printed the wire figures as well.
