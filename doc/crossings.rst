Crossings of the ranges
=======================

The locked corners put process, supply, temperature and the passives at matched extremes
(tt, ss_hot and ff_cold). Each block's shortest testbench was also run once at four crossings,
each of which keeps the nearest locked extreme and changes one thing. They are defined in
sweeps/crossings.toml and run by ``make crossings``, outside CI. The kit moves res_high_po and
cap_mim_m3_1 together (both high or both low), so the passives are crossed with the
transistors as a pair. Two more corners, sf and fs, skew the NMOS and PMOS against each other at
the typical supply, temperature and passives, and only the ring's drift is judged there (row
ring_drift_skewed). Every other row of the configuration lists the corners it runs at, so it
does not run at sf and fs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - Changed from
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - ss_hot, temperature
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
     - ff_cold, temperature and supply
   * - ff_cold_rc_high
     - ff
     - 1.89
     - -40
     - high
     - ff_cold, passives
   * - ss_hot_rc_low
     - ss
     - 1.71
     - 125
     - low
     - ss_hot, passives
   * - sf
     - sf
     - 1.8
     - 27
     - typical
     - tt, process
   * - fs
     - fs
     - 1.8
     - 27
     - typical
     - tt, process

Every figure below is from the schematic with junction areas and wire estimates, with no
mismatch. A figure is judged against the row of signoff/pll.toml that the bench prints, or
otherwise on whether the block does its job in the loop. The bias, detector, pump, filter,
header, divider, output driver and comparator benches ran on the netlists of commit b1afc81. The
ring, trim DAC, converter and buffer benches ran again on the netlists of commit bd927f2 (the
balanced ring, its 45 uA reference and the converters on vddr), and their figures are given here.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 16 48 20

   * - Testbench
     - Crossing
     - Figures
     - Verdict
   * - bias_bench
     - every crossing
     - Icp times R within 0.7% of 0.32 vdd. ibias_cmp 6.7 uA at ss_cold and ff_cold_rc_high,
       16.3 to 16.8 uA at ff_hot_low and ss_hot_rc_low, against 10.1 to 10.5 uA at the locked
       corners. Start-up 1.24 to 2.33 us.
     - met
   * - pfd_bench
     - every crossing
     - Reset pulse 167 to 278 ps, output skew under 6 ps, net charge signs as at the locked
       corners.
     - met
   * - charge_pump_bench
     - ff_hot_low
     - Up 67.81 uA, down 67.44 uA, mismatch 3.15% (up falls to 65.6 uA at vcp 1.2 V),
       follower offset 18.6 mV at 0.4 V.
     - over the 3% mismatch budget
   * - charge_pump_bench
     - ss_cold, ff_cold_rc_high, ss_hot_rc_low
     - Mismatch 0.68 to 2.90%, follower offset under 3.6 mV.
     - met
   * - loop_filter_bench
     - every crossing
     - R 8.10 to 10.07 kOhm, C1 45.5 to 57.5 pF, C2 0.92 to 1.17 pF.
     - met
   * - trim_dac_bench
     - every crossing
     - vb at 11111 873 to 1162 mV, supply gain at 10000 0.46 (ff_cold_rc_high) to 0.67
       (ss_cold), settling 6.1 to 20.1 ns.
     - met
   * - header_bench
     - every crossing
     - V3 to V1 step 32.6 to 46.4 mV, settling under 3.6 ns.
     - met
   * - divider_bench
     - every crossing
     - No count errors at ratios 6, 7 and 8 from 2 GHz.
     - met
   * - out_driver_bench
     - every crossing
     - Duty 49.72 to 50.18%.
     - met
   * - comparator_offset
     - every crossing
     - Trip errors within 7.5 mV without mismatch. cmp_lo at 0.5 V at ss_hot_rc_low is 1 mV
       further out than at ss_hot.
     - met
   * - vco_bench
     - ss_cold
     - s(00000) least 0.52, s(11111) most -0.31, pull 0.912, step 0.030 per LSB, reference
       settling 6.75 ns, k 0.62 per V. fmax on V1 887.5 MHz. The bottom bands run below what
       the bench's fmin window can time.
     - ring_fmax_v1 missed, run void
   * - vco_bench
     - ff_hot_low
     - The ring reaches 800 MHz in band 0, and at the bench's lowest vctrl it still runs at 652
       to 712 MHz in band 0, so 600 MHz is out of range. s(11111) at 600 MHz +0.065, reference
       settling 32.75 ns, fmin 743.6 MHz.
     - ring_fmin, ring_sens_full_trim and ring_reference_settle missed, range_low lost
   * - vco_bench
     - ff_cold_rc_high
     - s(00000) least 0.75, s(11111) most +0.080, pull 0.768, fmax on V1 1050 MHz.
     - ring_sens_full_trim, ring_trim_pull and ring_fmax_v1 missed
   * - vco_bench
     - ss_hot_rc_low
     - s(11111) at 800 MHz -0.0005, reference settling 33.25 ns, fmin 622.6 MHz. On V1 at trim
       11111 and vctrl 1.2 V the top band gives no edges.
     - ring_fmax_v1 (ring latched), ring_fmin, ring_sens_full_trim and ring_reference_settle
       missed
   * - d2s_bench
     - ss_cold
     - Duty 48.90% (low) to 49.26% (high) from the ring's own outputs.
     - d2s_duty_low missed
   * - d2s_bench
     - ff_cold_rc_high
     - Duty 49.45 to 49.68%.
     - met
   * - d2s_bench
     - ff_hot_low, ss_hot_rc_low
     - No figure. Both runs passed signoff's 30-minute limit while a CI run shared the
       machine (an earlier run on the ring before its 45 uA reference gave 49.40 to 49.95%).
     - not judged
   * - buffer
     - every crossing
     - Duty 48.91% (ss_cold), 49.39% (ff_hot_low), 49.50% (ff_cold_rc_high) and 49.81%
       (ss_hot_rc_low) at 800 MHz, no mismatch.
     - met without mismatch, 1.9% left for mismatch at ss_cold

What failed
-----------

The ring's bias is the common cause of most failures. Its local beta-multiplier reference gives
a current that rises with temperature, and the ring runs faster when hot at fixed vctrl, by 27 to
34% from -40 to 125 C (drift bench). At ff_hot_low the bottom band can no longer reach 600 MHz,
so range_low would be missed there, and at ss_cold the top band on V1 stays under 1100 MHz. The
same coefficient moves the frozen codes out of the window (case C2 in the design review), so
both are open in signoff/pending under one cause.

The trim cannot over-compensate the ring at ff_hot_low, ff_cold_rc_high and ss_hot_rc_low. At
ff_cold_rc_high the untrimmed sensitivity is 0.75% per %, and the trim DAC's supply gain falls to
0.46 (0.53 at ff_cold), so the full trim removes too little and pulls the ring to 0.768. The
search would end at 11111 with cal_fail and restore 10000.

When hot with low passives, the ring's reference settles in 33 ns after a header step, so part
of its move falls inside a half-measurement. At ss_hot_rc_low the top band latched on V1 at trim
11111 and vctrl 1.2 V, which is the failure that the balancing load on the third stage cured at
ss_hot. A larger share of that load would hold it, at the cost of top speed.

The pump's up current falls at the top of the window at ff_hot_low, for 3.15% of mismatch
against a 3% budget. The reference spur row keeps a wide margin at the locked corners, so this
is not expected to move a row.

The tuning, calibration, loop, pump and watch benches were not run at the crossings, and no
mismatch samples were run there.

The ring after its new reference and band current
-------------------------------------------------

The ring's reference and band structure were redesigned for its drift over temperature (the
failures document). ``vco_bench`` ran again at the four crossings on the netlists of commit
143ea8a, on the schematic with no mismatch (``signoff sim signoff/crossings.toml vco_bench``).
The other benches above were not run again on it.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 12 14

   * - Crossing
     - fmax on V1 (MHz)
     - fmin on V2 (MHz)
     - s(00000) least (% per %)
     - s(11111) most (% per %)
     - pull
     - reference settling (ns)
   * - ss_cold
     - 1279.3
     - 212.8
     - 0.429
     - -0.478
     - 0.911
     - 4.25
   * - ff_hot_low
     - 1875.6
     - 465.1
     - 0.345
     - +0.033
     - 0.861
     - 3.25
   * - ff_cold_rc_high
     - 1445.7
     - 353.8
     - 0.656
     - -0.067
     - 0.755
     - 3.25
   * - ss_hot_rc_low
     - no edges (latched)
     - 317.9
     - 0.189
     - -0.248
     - 0.912
     - 2.75

ring_fmax_v1 and ring_fmin now hold at ss_cold, ff_hot_low and ff_cold_rc_high, and the reference
settles within 10 ns at every crossing. At ss_hot_rc_low the top band on V1 at trim 11111 and
vctrl 1.2 V still latches, as before, so ring_fmax_v1 is not measured there. The trim still cannot
over-compensate the ring at ff_hot_low and ff_cold_rc_high. Both stay listed in signoff/pending.

The ring made ready to draw
---------------------------

The ring was then split from its bias, given a balancing load that copies the converters' tap
wires (the failures document) and a PMOS term in its offset current. ``vco_bench`` ran at the
four crossings on the netlists of commit 283588e, on the schematic with no mismatch
(``signoff sim signoff/crossings.toml vco_bench``). Its reference settling was still read on the
follower's source there, before the bench moved to the current through the legs' cascode.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 12 14

   * - Crossing
     - fmax on V1 (MHz)
     - fmin on V2 (MHz)
     - s(00000) least (% per %)
     - s(11111) most (% per %)
     - pull
     - reference settling (ns)
   * - ss_cold
     - 1218.0
     - 203.9
     - 0.423
     - -0.467
     - 0.918
     - 4.25
   * - ff_hot_low
     - 1802.4
     - 455.9
     - 0.390
     - +0.067
     - 0.869
     - 4.25
   * - ff_cold_rc_high
     - 1500.0
     - 363.9
     - 0.524
     - -0.117
     - 0.785
     - 3.75
   * - ss_hot_rc_low
     - 1418.7
     - 299.5
     - 0.351
     - -0.219
     - 0.910
     - 4.25

The top band no longer latches at ss_hot_rc_low, and ring_fmax_v1 and ring_fmin hold at all four
crossings. The full trim now over-compensates the ring at ff_cold_rc_high (-0.117% per %), but
not at ff_hot_low (+0.067% per %), which stays listed in signoff/pending, and the pull at
ff_cold_rc_high (0.785) misses ring_trim_pull as it does at the locked corners. The other
benches were not run again at the crossings.

The ring's drift at the skewed processes
----------------------------------------

In the kit's files, sf gives the NMOS a 27 mV lower threshold and the pfet_01v8_lvt a 149 mV
higher one, and fs does the opposite, so the ring's PMOS loads move much further than at ss and
ff (90 mV). ``ring_drift`` ran at both with ``signoff sim signoff/crossings.toml ring_drift``,
on the schematic with no mismatch. The figure is the largest change of the ring's frequency
from -40 to 125 C over the bench's five points, and the row allows 5% either way.

.. list-table::
   :header-rows: 1

   * - Netlists
     - sf (%)
     - fs (%)
     - Worst point
   * - commit 0d87fe0
     - -5.29
     - +5.72
     - band 7 at vmid (sf), band 4 at vmid - 0.2 V (fs)
   * - commit 3af9b84, with the offset current's PMOS term
     - +3.08
     - +3.81
     - band 4 at vmid - 0.2 V at both
   * - commit af27a67, with the balancing copy's wiring as well
     - +3.04
     - +3.74
     - band 4 at vmid - 0.2 V at both

The cause and the PMOS term are described in the failures document. The ring's other benches
were not run at sf and fs.


The drawn ring
--------------

Once the ring and header were drawn, the ring bench of signoff/ring.toml (``python3 scripts/pll.py
ring``) ran on the extracted ring at the locked corners and at the four crossings, the latter
with ``signoff sim sweeps/crossings.toml ring`` (netlists and layout of commit 339f944, the ring's
second drawing, no mismatch). It reads the top band on V1 at trim 11111 and
vctrl 1.2 V, with ring_bias, trim_dac, the converters, the divider and the output driver as
schematics around the extracted ring. The extracted header stands in only where the configuration
lists it with its layout (sweeps/crossings.toml does, signoff/ring.toml simulates the header's
schematic). The schematic's figures are ring_fmax_v1 of ``vco_bench`` on the schematic with wire
estimates: the clean-clone run of commit fdd4763 at the locked corners, and the table above at the
crossings. The extracted figures at the locked corners are those of signoff/ring.toml in the clean-clone
run of commit 88adbe0, which read 1265.3, 1034.0 and 1607.3 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - extracted fmax on V1 (MHz)
     - schematic fmax on V1 (MHz)
     - extracted / schematic
   * - tt
     - 1265
     - 1396
     - 0.906
   * - ss_hot
     - 1034
     - 1133
     - 0.913
   * - ff_cold
     - 1607
     - 1785
     - 0.900
   * - ss_cold
     - 1105.4
     - 1218.0
     - 0.908
   * - ff_hot_low
     - 1658.4
     - 1802.4
     - 0.920
   * - ff_cold_rc_high
     - 1348.8
     - 1500.0
     - 0.899
   * - ss_hot_rc_low
     - 1302.2
     - 1418.7
     - 0.918

The extracted ring does not latch at ss_hot_rc_low (V1, top band, trim 11111, 1.2 V), where the
schematic had only 6 fF of margin on outp and outn: it runs at 1302.2 MHz there. Every crossing
holds the extracted budget of 880 MHz.
