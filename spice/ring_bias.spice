* ring_bias
* kept apart from the drawn ring, so that a change of bias does not redraw it

.subckt ring_bias vctrl band0 band1 band2 ring_ref vbp diode_drain vddr vss

* local reference on vddr
* the ring and the trim dac are biased from here and not from the vdd-based bias block,
* because a bias that follows vdd is a supply path that the trim cannot see
* A weak-inversion pair over a resistor gives a current proportional to absolute temperature, which lifts the
* kit's pnp junction to a voltage that falls a little with temperature, and a degenerated follower turns that
* into the offset current. Its slope is set by resistor ratios and the junction, so it is the same at tt, ss and ff,
* where the beta multiplier's current rose 86% over the range and a threshold reference's slope moved with process.
* pair, 1 to 8, about 40 uA at tt
XMp1 pair_n pair_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMp2 ring_ref pair_n pair_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 as=23.2 ad=23.2 ps=84.64 pd=84.64
XRp pair_source vss vss sky130_fd_pr__res_high_po w=0.69 l=4
* pmos mirror, ring_ref also sets the trim dac's gate reference
* 6 um long, because at 2 um a header step moved the pair's current through the drains for over 30 ns
XMr3 ring_ref ring_ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w=48 l=6 as=13.92 ad=13.92 ps=96.58 pd=96.58
XMr4 pair_n ring_ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w=48 l=6 as=13.92 ad=13.92 ps=96.58 pd=96.58
* the pmos gates are held to vddr and the pair's gate to vss, so a header step barely kicks the reference
XCr ring_ref vddr sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCn pair_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up, the long pmos holds the kick on until pair_n rises
XMk1 ref_kick vss vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMk2 ref_kick pair_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMk3 ring_ref ref_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* junction lifted by the ptat current
XMr5 lift ring_ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w=48 l=6 as=13.92 ad=13.92 ps=96.58 pd=96.58
XRa lift junction vss sky130_fd_pr__res_high_po w=0.69 l=16
XQj vss vss junction sky130_fd_pr__pnp_05v5_W3p40L3p40

* offset current, a follower from the lifted junction across its resistor, (5 + band) / 5 of band 0
* Each band bit switches a leg of the same width per ohm, so every leg runs at one current density.
* About a third of each leg is a copy of the ptat pair, because with fewer capacitors the ring slows more when hot
* (-3% at band 7 against +2% at band 0 on fixed currents at tt) and the upper bands need the steeper current.
XMns offset_drain lift offset_source vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 nf=2 as=2.436 ad=2.436 ps=9.56 pd=9.56
XRns offset_source vss vss sky130_fd_pr__res_high_po w=0.69 l=133.06
XMns0 offset_drain lift offset_source0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XRns0 offset_source0 offset_leg0 vss sky130_fd_pr__res_high_po w=0.69 l=887.04
XMnp0 offset_drain pair_n offset_leg0 vss sky130_fd_pr__nfet_01v8 w=0.53 l=2 as=0.1537 ad=0.1537 ps=1.64 pd=1.64
XMos0 offset_leg0 band0r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMns1 offset_drain lift offset_source1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XRns1 offset_source1 offset_leg1 vss sky130_fd_pr__res_high_po w=0.69 l=443.52
XMnp1 offset_drain pair_n offset_leg1 vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 as=0.3074 ad=0.3074 ps=2.7 pd=2.7
XMos1 offset_leg1 band1r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMns2 offset_drain lift offset_source2 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 as=1.949 ad=1.949 ps=14.02 pd=14.02
XRns2 offset_source2 offset_leg2 vss sky130_fd_pr__res_high_po w=0.69 l=221.76
XMnp2 offset_drain pair_n offset_leg2 vss sky130_fd_pr__nfet_01v8 w=2.12 l=2 as=0.6148 ad=0.6148 ps=4.82 pd=4.82
XMos2 offset_leg2 band2r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pmos term of the offset current, in legs like the followers'
* The ring's own drift over temperature follows its pmos loads: fast pmos runs faster when hot, slow pmos slower.
* This term comes from a pfet_01v8_lvt whose gate sits a regular pfet_01v8's drop below vddr, so it carries the
* difference of the two thresholds. The lvt device moves about four times as far as the regular one between sf
* and fs, and above its zero-temperature point it falls with temperature, more steeply when its threshold is low.
XMtc pmos_ref pair_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* five units, so the pair's own supply sensitivity moves their drop by little
XMtr0 pmos_ref pmos_ref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMtr1 pmos_ref pmos_ref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMtr2 pmos_ref pmos_ref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMtr3 pmos_ref pmos_ref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMtr4 pmos_ref pmos_ref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* 4 um long to keep vddr off the term through its drain
XMtp pmos_term pmos_ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.8 l=4 as=0.522 ad=0.522 ps=4.18 pd=4.18
XMtd0 pmos_term pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtd1 pmos_term pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtd2 pmos_term pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtd3 pmos_term pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtd4 pmos_term pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
* five units always on, and one, two and four behind the band switches
XMtb0 offset_drain pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtb1 offset_drain pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtb2 offset_drain pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtb3 offset_drain pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtb4 offset_drain pmos_term vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMt0 offset_drain pmos_term offset_leg0 vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMt1a offset_drain pmos_term offset_leg1 vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMt1b offset_drain pmos_term offset_leg1 vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMt2a offset_drain pmos_term offset_leg2 vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMt2b offset_drain pmos_term offset_leg2 vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMt2c offset_drain pmos_term offset_leg2 vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMt2d offset_drain pmos_term offset_leg2 vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58

* native cascode between the offset legs and vbp
* After a header step the vbp diode charges every femtofarad from vbp or diode_drain to vss through its own gm,
* and the ring runs fast or slow until it has. The cascode takes the legs' drains off vbp. With its gate on the
* junction it holds them 0.45 to 0.55 V above the followers' sources. Two fingers of 5 um keep clear of the bin
* edge at 4 um.
XMoc vbp junction offset_drain vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2 as=2.9 ad=1.45 ps=11.16 pd=5.58

* transconductor, degenerated to hold k near 0.45 per volt, in legs like the offset's
* The band bits switch legs of the offset and the transconductor alike, so k stays flat in every band and the
* ring's control path has no mirror of its own. Capacitor bands alone step by 1.10 at the bottom and 1.20 at
* the top, and the current's steps fall the other way, which evens the steps near 1.2 and widens the span from
* band 0 to band 7 by about a third.
* 120 um in all, which turns on about 70 mV lower than 20 um, so k stays flat down to 0.45 V at ss and -40 C
XMgm gm_drain vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=5 as=14.5 ad=14.5 ps=52.9 pd=52.9
XRgm source vss vss sky130_fd_pr__res_high_po w=0.69 l=84
XMgm0 gm_drain vctrl source0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XRgm0 source0 gm_leg0 vss sky130_fd_pr__res_high_po w=0.69 l=420
XMgs0 gm_leg0 band0r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMgm1 gm_drain vctrl source1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 as=5.8 ad=5.8 ps=21.16 pd=21.16
XRgm1 source1 gm_leg1 vss sky130_fd_pr__res_high_po w=0.69 l=210
XMgs1 gm_leg1 band1r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMgm2 gm_drain vctrl source2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 as=11.6 ad=11.6 ps=42.32 pd=42.32
XRgm2 source2 gm_leg2 vss sky130_fd_pr__res_high_po w=0.69 l=105
XMgs2 gm_leg2 band2r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* native cascode between the transconductor and diode_drain, for the same reason as XMoc
* Its gate is on vctrl, and at 2 um its own drop leaves 0.2 to 0.35 V across it and 0.4 to 0.5 V across the
* transconductor at 0.85 V. The lower drain voltage costs the transconductor 4 to 11% of its current at 0.45 V.
XMgc diode_drain vctrl gm_drain vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58


* band complements for the leg switches, the same inverters as the ring's own for its capacitors
XMbp0 band0b band0 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMbp1 band1b band1 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMbp2 band2b band2 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn2 band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* band bits again at vddr's level for the leg switches
* Driven from vdd, the switches' resistance followed vdd and moved the ring by 0.02% per % with vddr held.
XMrp0 band0r band0b vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMrn0 band0r band0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMrp1 band1r band1b vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMrn1 band1r band1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMrp2 band2r band2b vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMrn2 band2r band2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* wire estimates
* vbp and diode_drain are the ring's nets, and their wires are in the ring's estimates: this block sits beside
* the vbp diode, so the two links are short
Cw_vctrl vctrl vss 4f
Cw_pair_n pair_n vss 12f
Cw_ring_ref ring_ref vss 20f
Cw_pair_source pair_source vss 4f
Cw_lift lift vss 6f
Cw_junction junction vss 4f
Cw_offset_source offset_source vss 6f
Cw_gm_drain gm_drain vss 4f
Cw_offset_drain offset_drain vss 4f
Cw_offset_leg0 offset_leg0 vss 2f
Cw_offset_leg1 offset_leg1 vss 2f
Cw_offset_leg2 offset_leg2 vss 2f
Cw_gm_leg0 gm_leg0 vss 2f
Cw_gm_leg1 gm_leg1 vss 2f
Cw_gm_leg2 gm_leg2 vss 2f
Cw_ref_kick ref_kick vss 1f
Cw_pmos_ref pmos_ref vss 4f
Cw_pmos_term pmos_term vss 6f
Cw_source source vss 2f
Cw_source0 source0 vss 1f
Cw_source1 source1 vss 1f
Cw_source2 source2 vss 1f
Cw_offset_source0 offset_source0 vss 1f
Cw_offset_source1 offset_source1 vss 1f
Cw_offset_source2 offset_source2 vss 1f
Cw_band0r band0r vss 6f
Cw_band1r band1r vss 6f
Cw_band2r band2r vss 6f
Cw_band0b band0b vss 2f
Cw_band1b band1b vss 2f
Cw_band2b band2b vss 2f
.ends ring_bias
