* charge pump with loop gates, follower and window comparators

.subckt charge_pump_inv in out vdd vss
* minimum logic inverter
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends charge_pump_inv

.subckt charge_pump_tgate a b on onb vdd vss
* under 1.3 kOhm from 0.3 to 1.4 V
XMN a on b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends charge_pump_tgate

.subckt charge_pump_ota inp inn out pbias nbias vdd vss
* nfet pair, 1.25 uA a side, L=1 for offset
XMN1 ndrain1 inp ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN2 ndrain2 inn ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* tail, one 2.5 uA bias unit
XMN3 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* loads and output mirrors
* Each lvt load is two 2 x 1 um devices in series, because the lvt model is kept at L=1
* and a single 1 x 1 um device has about 10 mV of threshold sigma.
XMP1a ndrain1 ndrain1 nload1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP1b nload1 ndrain1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP2a ndrain2 ndrain2 nload2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP2b nload2 ndrain2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP3a out ndrain1 nload3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP3b nload3 ndrain1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP4a nflip ndrain2 nload4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP4b nload4 ndrain2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* L=4 keeps the output copy close to its diode despite the Vds difference
XMN4 nflip nflip vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN5 out nflip vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pfet pair, 1.25 uA a side
* 16 um wide because it alone sets the offset below 0.6 V, and the lvt model is kept at L=1
XMP5 pdrain1 inp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP6 pdrain2 inn ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* tail, one 2.5 uA bias unit
XMP7 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* loads and output mirrors
XMN6 pdrain1 pdrain1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN7 pdrain2 pdrain2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN8 out pdrain1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN9 pflip pdrain2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Three 2 x 1 um lvt devices in series a side. With two, this mirror set most of
* cmp_lo's offset at vctrl 0.5 V, where only the pfet pair conducts.
XMP8a pflip pflip pload8a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP8b pload8a pflip pload8b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP8c pload8b pflip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP9a out pflip pload9a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP9b pload9a pflip pload9b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP9c pload9b pflip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire estimates
Cw_ntail ntail vss 1f
Cw_ndrain1 ndrain1 vss 1f
Cw_ndrain2 ndrain2 vss 1f
Cw_nflip nflip vss 1f
Cw_ptail ptail vss 1f
Cw_pdrain1 pdrain1 vss 1f
Cw_pdrain2 pdrain2 vss 1f
Cw_pflip pflip vss 1f
Cw_nload1 nload1 vss 1f
Cw_nload2 nload2 vss 1f
Cw_nload3 nload3 vss 1f
Cw_nload4 nload4 vss 1f
Cw_pload8a pload8a vss 1f
Cw_pload8b pload8b vss 1f
Cw_pload9a pload9a vss 1f
Cw_pload9b pload9b vss 1f
.ends charge_pump_ota

.subckt charge_pump up upb dn dnb ibias_cp ibias_cmp loop_en pump_reset vctrl_preset vcp vctrl cmp_hi cmp_lo vdd vss

* Mirrors are built from repeated units of one width, because the threshold
* shifts with width (a 1:8 nfet mirror drawn as W=2 and W=16 came out 19% high).
* pfet_01v8 has a threshold near 1 V in these models, so the analog pmos are lvt.
* pfet_01v8_lvt stays at L=1 or shorter, since at L=1.5 to 3 its model sends
* most dc points into gmin stepping.

* pmos reference, 2 units of 8 uA
* ibias_cp sets the cascode gate 0.2 V below pmirror through XRP, so every
* pump source sits about 0.2 V above its saturation edge.
XMP1a pref_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP1b pref_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP2a pmirror ibias_cp pref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP2b pmirror ibias_cp pref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* 12.5 kOhm
XRP pmirror ibias_cp vss sky130_fd_pr__res_high_po w=1.41 l=53

* nmos reference, 2 units of 8 uA
* two units rather than one halve the mismatch that the down sink and vref_lo inherit
XMP3a pcopy_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP3b pcopy_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP4a ncasc ibias_cp pcopy_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP4b ncasc ibias_cp pcopy_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* 12.5 kOhm, 0.2 V cascode offset at 16 uA
XRN ncasc nmirror vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XMN1a nmirror ncasc nref_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN1b nmirror ncasc nref_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN2a nref_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN2b nref_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* up source, 8 units for 64 uA
XMP5a up_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP5b up_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP5c up_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP5d up_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP5e up_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP5f up_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP5g up_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP5h up_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP6a up_steer ibias_cp up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP6b up_steer ibias_cp up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP6c up_steer ibias_cp up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP6d up_steer ibias_cp up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP6e up_steer ibias_cp up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP6f up_steer ibias_cp up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP6g up_steer ibias_cp up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP6h up_steer ibias_cp up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* steering pair, small drop at 64 uA
XMP7 vcp upb up_steer vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP8 vctrl_buf up up_steer vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58

* down sink, 8 units for 64 uA
XMN3a dn_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN3b dn_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN3c dn_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN3d dn_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN3e dn_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN3f dn_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN3g dn_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN3h dn_mid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN4a dn_steer ncasc dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN4b dn_steer ncasc dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN4c dn_steer ncasc dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN4d dn_steer ncasc dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN4e dn_steer ncasc dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN4f dn_steer ncasc dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN4g dn_steer ncasc dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN4h dn_steer ncasc dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* steering pair
XMN5 vcp dn dn_steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN6 vctrl_buf dnb dn_steer vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* comparator thresholds
* Four 8 uA units from each reference run through 3.2 kOhm either side of
* vctrl_buf, which places vref_hi and vref_lo about 100 mV away. The current
* is a copy of ibias_cp, so the offset follows vdd but not the resistor corner.
* With one unit a side the thresholds had 5 to 7 mV sigma.
XMP9a shift_pmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP9b shift_pmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP9c shift_pmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP9d shift_pmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP10a vref_hi ibias_cp shift_pmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP10b vref_hi ibias_cp shift_pmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP10c vref_hi ibias_cp shift_pmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMP10d vref_hi ibias_cp shift_pmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XRHa vref_hi vctrl_buf vss sky130_fd_pr__res_high_po w=1.41 l=53.2
XRHb vref_hi vctrl_buf vss sky130_fd_pr__res_high_po w=1.41 l=53.2
XRHc vref_hi vctrl_buf vss sky130_fd_pr__res_high_po w=1.41 l=53.2
XRHd vref_hi vctrl_buf vss sky130_fd_pr__res_high_po w=1.41 l=53.2
XRLa vctrl_buf vref_lo vss sky130_fd_pr__res_high_po w=1.41 l=53.2
XRLb vctrl_buf vref_lo vss sky130_fd_pr__res_high_po w=1.41 l=53.2
XRLc vctrl_buf vref_lo vss sky130_fd_pr__res_high_po w=1.41 l=53.2
XRLd vctrl_buf vref_lo vss sky130_fd_pr__res_high_po w=1.41 l=53.2
XMN7a vref_lo ncasc shift_nmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN7b vref_lo ncasc shift_nmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN7c vref_lo ncasc shift_nmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN7d vref_lo ncasc shift_nmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN8a shift_nmid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN8b shift_nmid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN8c shift_nmid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN8d shift_nmid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* amplifier bias, 2.5 uA units
XMP11a ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP11b ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP11c ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP11d ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP12 cmp_nbias ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN9 cmp_nbias cmp_nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* vctrl follower
* The class-A output sinks only about 10 uA, so a long dn-only pulse lifts
* vctrl_buf until the pump is idle again. XCBUF (2 pF) absorbs pfd-length pulses.
Xfollow_ota vctrl_buf vctrl follow_stage ibias_cmp cmp_nbias vdd vss charge_pump_ota
* output stage, wide for gm into XCBUF
XMP13 vctrl_buf follow_stage vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN10 vctrl_buf cmp_nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* miller compensation, 6 kOhm and 2 pF
XRZ follow_stage follow_zero vss sky130_fd_pr__res_high_po w=1.41 l=25
XCC follow_zero vctrl_buf sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCBUF vctrl_buf vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* window comparators
Xhi_ota vcp vref_hi hi_stage ibias_cmp cmp_nbias vdd vss charge_pump_ota
Xhi_inv1 hi_stage hi_inv vdd vss charge_pump_inv
Xhi_inv2 hi_inv cmp_hi vdd vss charge_pump_inv
Xlo_ota vref_lo vcp lo_stage ibias_cmp cmp_nbias vdd vss charge_pump_ota
Xlo_inv1 lo_stage lo_inv vdd vss charge_pump_inv
Xlo_inv2 lo_inv cmp_lo vdd vss charge_pump_inv

* control complements
Xloop_inv loop_en loop_enb vdd vss charge_pump_inv
Xreset_inv pump_reset pump_resetb vdd vss charge_pump_inv
Xpreset_inv vctrl_preset vctrl_presetb vdd vss charge_pump_inv

* loop, reset and preset gates
Xloop_gate vcp vctrl loop_en loop_enb vdd vss charge_pump_tgate
Xreset_gate vcp vctrl_buf pump_reset pump_resetb vdd vss charge_pump_tgate
Xpreset_gate vctrl vmid vctrl_preset vctrl_presetb vdd vss charge_pump_tgate

* vmid divider, 0.474 vdd and about 4.1 kOhm
* The lower leg goes straight to vss, so vmid rests at 0 V and no current
* flows while the top switch is off.
XMP14 divider_top vctrl_presetb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XRT divider_top vmid vss sky130_fd_pr__res_high_po w=1.41 l=36
XRB vmid vss vss sky130_fd_pr__res_high_po w=1.41 l=33

* wire estimates
Cw_pmirror pmirror vss 16f
Cw_ibias_cp ibias_cp vss 16f
Cw_pref_mid pref_mid vss 2f
Cw_pcopy_mid pcopy_mid vss 2f
Cw_ncasc ncasc vss 10f
Cw_nmirror nmirror vss 10f
Cw_nref_mid nref_mid vss 2f
Cw_up_mid up_mid vss 6f
Cw_up_steer up_steer vss 3f
Cw_dn_mid dn_mid vss 6f
Cw_dn_steer dn_steer vss 3f
Cw_vcp vcp vss 10f
Cw_vctrl vctrl vss 6f
Cw_vctrl_buf vctrl_buf vss 10f
Cw_shift_pmid shift_pmid vss 3f
Cw_shift_nmid shift_nmid vss 3f
Cw_vref_hi vref_hi vss 8f
Cw_vref_lo vref_lo vss 8f
Cw_ibias_cmp ibias_cmp vss 10f
Cw_cmp_nbias cmp_nbias vss 10f
Cw_follow_stage follow_stage vss 2f
Cw_follow_zero follow_zero vss 1f
Cw_hi_stage hi_stage vss 2f
Cw_hi_inv hi_inv vss 1f
Cw_lo_stage lo_stage vss 2f
Cw_lo_inv lo_inv vss 1f
Cw_cmp_hi cmp_hi vss 4f
Cw_cmp_lo cmp_lo vss 4f
Cw_up up vss 4f
Cw_upb upb vss 4f
Cw_dn dn vss 4f
Cw_dnb dnb vss 4f
Cw_loop_en loop_en vss 4f
Cw_loop_enb loop_enb vss 2f
Cw_pump_reset pump_reset vss 4f
Cw_pump_resetb pump_resetb vss 2f
Cw_vctrl_preset vctrl_preset vss 4f
Cw_vctrl_presetb vctrl_presetb vss 4f
Cw_divider_top divider_top vss 1f
Cw_vmid vmid vss 4f
.ends charge_pump
