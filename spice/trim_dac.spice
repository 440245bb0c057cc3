* trim_dac

.subckt trim_dac trim0 trim1 trim2 trim3 trim4 band0 band1 band2 ring_ref vb vddr vss

* gate reference, about 8 uA from the ring's local reference
XMpc vg ring_ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w=9.6 l=6 as=2.784 ad=2.784 ps=19.78 pd=19.78
* long diode puts vg near 1 V
XMng vg vg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* unit reference, about 7 uA
* only about 130 mV is left across the resistor, so the unit current moves about six times faster than vddr in relative terms
XR1 vddr degen vss sky130_fd_pr__res_high_po w=0.69 l=40
XMr unit vg degen vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMu unit unit vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* binary legs, one eighth of the unit per lsb
XMw0 leg0 unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMt0 sum trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw1 leg1 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMt1 sum trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw2 leg2 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMt2 sum trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw3 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMt3 sum trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMt4 sum trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* fold into the vb diode, 0.9 (8.6 + band) / 8.6 of the sum
* The pull-down rises with the ring's band current, but less steeply, because at the low currents of the bottom
* bands the ring's own supply sensitivity is higher and needs more of the trim.
XMs sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMf vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 as=1.044 ad=1.044 ps=7.78 pd=7.78
XMf0 fleg0 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMfs0 vb band0b fleg0 vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf1 fleg1 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMfs1 vb band1b fleg1 vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf2 fleg2 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMfs2 vb band2b fleg2 vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* band complements, small because the bits are static
XMbp0 band0b band0 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMbp1 band1b band1 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMbp2 band2b band2 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn2 band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMvb vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* vb held at vss for code 00000, minimum gates
XMo0 nor1 trim0 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMo1 nor2 trim1 nor1 vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMo2 nor3 trim2 nor2 vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMo3 nor4 trim3 nor3 vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMo4 zero trim4 nor4 vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMz0 zero trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMz1 zero trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMz2 zero trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMz3 zero trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMz4 zero trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMoff vb zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* wire estimates
Cw_vg vg vss 4f
Cw_degen degen vss 2f
Cw_unit unit vss 10f
Cw_sum sum vss 10f
Cw_vb vb vss 4f
Cw_leg0 leg0 vss 1f
Cw_leg1 leg1 vss 1f
Cw_leg2 leg2 vss 1f
Cw_leg3 leg3 vss 1f
Cw_leg4 leg4 vss 1f
Cw_trim0 trim0 vss 4f
Cw_trim1 trim1 vss 4f
Cw_trim2 trim2 vss 4f
Cw_trim3 trim3 vss 4f
Cw_trim4 trim4 vss 4f
Cw_nor1 nor1 vss 1f
Cw_nor2 nor2 vss 1f
Cw_nor3 nor3 vss 1f
Cw_nor4 nor4 vss 1f
Cw_zero zero vss 4f
Cw_fleg0 fleg0 vss 1f
Cw_fleg1 fleg1 vss 1f
Cw_fleg2 fleg2 vss 1f
Cw_band0b band0b vss 2f
Cw_band1b band1b vss 2f
Cw_band2b band2b vss 2f
Cw_band0 band0 vss 2f
Cw_band1 band1 vss 2f
Cw_band2 band2 vss 2f
.ends trim_dac
