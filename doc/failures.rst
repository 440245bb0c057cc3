Design failures
===============

Each failure met while building the first closed loop is kept here with its cause and its fix.
Figures are from the schematic at tt unless a corner is named, as printed by the block's own
testbench (for example ``bias_bench``) or, for the closed loop, by the loop bench.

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

Detector and divider
--------------------

Ratio 8 read 2.67, then 4
   The first feedback of the counter gave an 8-state cycle with no stuck state, but its output
   rose twice in a count. The counter's feedback was chosen again with one rising edge a count.

False toggles in the divider's first flip-flop
   The logic pull-up sat between the clock PMOS and the latch node, and shared charge onto it
   while the clock was high. The clock PMOS is now next to the latch node.

Detector reset pulse of 710 ps
   A chain of long-channel inverters, a heavy keeper and slow restore devices set the reset. The
   chain is gone, one weak keeper remains, and the reset pulse is 212 ps.

Output skew of 14 ps between up and upb
   The pass gate was faster than the inverter. A 0.74 um PMOS and a 0.32 um long NMOS in the pass
   gate bring the skew under 3 ps at tt, ss_hot and ff_cold.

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

The vctrl preset is still lost at ff_cold (open)
   In the first whole ``signoff run``, the loop bench at ff_cold stopped because vctrl started at 0.14 V in place of
   its preset of 0.70 V, even with the shunt. The loop locked at tt and ss_hot. The operating point
   at ff_cold must be made to converge, or the preset given another way, with the corner work, and
   the lock row stays in signoff/pending until then.
