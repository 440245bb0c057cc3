* vco

.subckt vco_cell inp inn outp outn vbp vddr vss
* input pair, minimum length because twice minimum costs a fifth of the speed
XMn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* cross-coupled pair, weak against the loads
* a stronger pair raises the supply sensitivity beyond what the trim can cancel
XMx1 outn outp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
XMx2 outp outn vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
* loads, about three times the control bias diode
XMl1 outn vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMl2 outp vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends vco_cell

* band capacitors of 5.9, 11.8 and 23.5 fF on one ring node, each in while its bit is low
* the switches are kept narrow and long on purpose, so a capacitor counts for less at the top of the range
* and the two top bands still overlap at ss_hot, where the mim capacitance is high
.subckt vco_band node band0b band1b band2b vss
XC0 node c0 sky130_fd_pr__cap_mim_m3_1 w=1.715 l=1.715
XMs0 c0 band0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC1 node c1 sky130_fd_pr__cap_mim_m3_1 w=2.426 l=2.426
XMs1 c1 band1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XC2 node c2 sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
XMs2 c2 band2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Cw_c0 c0 vss 1f
Cw_c1 c1 vss 1f
Cw_c2 c2 vss 1f
.ends vco_band

.subckt vco vctrl ring_ref vb band0 band1 band2 ring_start outp outn vddr vss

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
XRa lift junction vss sky130_fd_pr__res_high_po w=0.69 l=8.3
XQj vss vss junction sky130_fd_pr__pnp_05v5_W3p40L3p40

* offset current, a follower from the lifted junction across its resistor, (5 + band) / 5 of band 0
* Each band bit switches a leg of the same width per ohm, so every leg runs at one current density.
* About a third of each leg is a copy of the ptat pair, because with fewer capacitors the ring slows more when hot
* (-3% at band 7 against +2% at band 0 on fixed currents at tt) and the upper bands need the steeper current.
XMns offset_drain lift offset_source vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 nf=2 as=2.436 ad=2.436 ps=9.56 pd=9.56
XRns offset_source vss vss sky130_fd_pr__res_high_po w=0.69 l=39.6
XMns0 offset_drain lift offset_source0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XRns0 offset_source0 offset_leg0 vss sky130_fd_pr__res_high_po w=0.69 l=264
XMnp0 offset_drain pair_n offset_leg0 vss sky130_fd_pr__nfet_01v8 w=0.53 l=2 as=0.1537 ad=0.1537 ps=1.64 pd=1.64
XMos0 offset_leg0 band0r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMns1 offset_drain lift offset_source1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XRns1 offset_source1 offset_leg1 vss sky130_fd_pr__res_high_po w=0.69 l=132
XMnp1 offset_drain pair_n offset_leg1 vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 as=0.3074 ad=0.3074 ps=2.7 pd=2.7
XMos1 offset_leg1 band1r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMns2 offset_drain lift offset_source2 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 as=1.949 ad=1.949 ps=14.02 pd=14.02
XRns2 offset_source2 offset_leg2 vss sky130_fd_pr__res_high_po w=0.69 l=66
XMnp2 offset_drain pair_n offset_leg2 vss sky130_fd_pr__nfet_01v8 w=2.12 l=2 as=0.6148 ad=0.6148 ps=4.82 pd=4.82
XMos2 offset_leg2 band2r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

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

* control bias diode, 2.85 um to place the range between fmax on V1 at ss and fmin at ff
* The offset current reaches the diode through about 3 kOhm, which holds the diode's drain 0.1 to 0.15 V above vbp.
* That keeps the early-turning transconductor in saturation at the top of the window at ss_hot.
XRd diode_drain vbp vss sky130_fd_pr__res_high_po w=0.69 l=6
XMd diode_drain vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2.85 l=0.35 as=0.8265 ad=0.8265 ps=6.28 pd=6.28

* ring, last stage crossed back
X1 outn outp x1p x1n vbp vddr vss vco_cell
X2 x1p x1n x2p x2n vbp vddr vss vco_cell
X3 x2p x2n x3p x3n vbp vddr vss vco_cell
X4 x3p x3n outp outn vbp vddr vss vco_cell

* converter load copied onto the third stage, half of it
* The converters' inputs on outp and outn slow the ring's edges at every second stage, so one edge of the ring
* gains on the other each turn, and at ss_hot and high vctrl the two met and left the ring latched. Half a copy
* on x3p and x3n cancels enough of that and costs less speed than a whole one.
XMdp1 vddr x3p vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMdp2 vddr x3p vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMdn1 vddr x3n vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMdn2 vddr x3n vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38

* start-up pull-downs and dummies, wide enough to hold a node against its loads
* the first two stages are both pulled, because the latched ring can hold either one low-low
XMst1 x1p ring_start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsd1 x1n vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMst2 x2p ring_start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsd2 x2n vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* band complements, small because the bits are static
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

* band capacitors on every ring node
Xband_x1p x1p band0b band1b band2b vss vco_band
Xband_x1n x1n band0b band1b band2b vss vco_band
Xband_x2p x2p band0b band1b band2b vss vco_band
Xband_x2n x2n band0b band1b band2b vss vco_band
Xband_x3p x3p band0b band1b band2b vss vco_band
Xband_x3n x3n band0b band1b band2b vss vco_band
Xband_outp outp band0b band1b band2b vss vco_band
Xband_outn outn band0b band1b band2b vss vco_band

* compensation pull-downs, the unit of the vb diode
XMcx1p x1p vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMcx1n x1n vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMcx2p x2p vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMcx2n x2n vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMcx3p x3p vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMcx3n x3n vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMcoutp outp vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMcoutn outn vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38

* wire estimates
Cw_x1p x1p vss 5f
Cw_x1n x1n vss 5f
Cw_x2p x2p vss 5f
Cw_x2n x2n vss 5f
Cw_x3p x3p vss 8f
Cw_x3n x3n vss 8f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
* vbp runs over a vddr shield, so most of its wire follows a header step without charge from the vbp diode
Cw_vbp vbp vss 4f
Cw_vbp_shield vbp vddr 16f
Cw_vb vb vss 20f
Cw_vctrl vctrl vss 4f
Cw_pair_n pair_n vss 12f
Cw_ring_ref ring_ref vss 20f
Cw_pair_source pair_source vss 4f
Cw_lift lift vss 6f
Cw_junction junction vss 4f
Cw_offset_source offset_source vss 6f
Cw_diode_drain diode_drain vss 2f
Cw_gm_drain gm_drain vss 4f
Cw_offset_drain offset_drain vss 4f
Cw_offset_leg0 offset_leg0 vss 2f
Cw_offset_leg1 offset_leg1 vss 2f
Cw_offset_leg2 offset_leg2 vss 2f
Cw_gm_leg0 gm_leg0 vss 2f
Cw_gm_leg1 gm_leg1 vss 2f
Cw_gm_leg2 gm_leg2 vss 2f
Cw_ref_kick ref_kick vss 1f
Cw_source source vss 2f
Cw_source0 source0 vss 1f
Cw_source1 source1 vss 1f
Cw_source2 source2 vss 1f
Cw_offset_source0 offset_source0 vss 1f
Cw_offset_source1 offset_source1 vss 1f
Cw_offset_source2 offset_source2 vss 1f
Cw_band0b band0b vss 20f
Cw_band1b band1b vss 20f
Cw_band2b band2b vss 20f
Cw_band0r band0r vss 6f
Cw_band1r band1r vss 6f
Cw_band2r band2r vss 6f
Cw_band0 band0 vss 4f
Cw_band1 band1 vss 4f
Cw_band2 band2 vss 4f
Cw_ring_start ring_start vss 4f
.ends vco
