Design failures
===============

Each failure met while building the first closed loop is kept here with its cause and its fix.
Figures are from the schematic at tt unless a corner is named.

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

Behavioural loop
----------------

The first closed behavioural loop ran away from lock
   The reference was started while the divider was already running, so the tristate detector
   first saw a feedback edge. It then kept that pairing, and every cycle gave a 9 ns dn pulse in
   place of a 1 ns up pulse. The loop benches now send one short reference pulse just after a
   feedback edge to clear the detector, and start the periodic reference 1 ns ahead of the
   next feedback edge.
