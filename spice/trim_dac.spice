* trim_dac

.subckt trim_dac trim0 trim1 trim2 trim3 trim4 band0 band1 band2 ring_ref vb vddr vss

* gate reference, about 40 uA from the ring's local reference
* Four times the former branch, so the diode pulls vg back quickly after the unit reference's gate kicks it at a header step.
XMpc vg ring_ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w=38.4 l=6 as=11.14 ad=11.14 ps=77.38 pd=77.38
* long diode puts vg near 1 V
XMng vg vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* unit reference, about 62 uA
* only about 135 mV is left across the resistor, so the unit current moves about six times faster than vddr in relative terms
* the 20/0.5 um device sets the dac's gain, and its threshold mismatch is about 4 mV against 14 mV at 2/0.5 um
XR1 vddr degen vss sky130_fd_pr__res_high_po w=5.73 l=38
XMr unit vg degen vddr sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* sixteen units behind one switch that is always on, so the reference sees the legs' drop
XMus unit vddr unit_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMu0 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu1 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu2 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu3 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu4 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu5 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu6 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu7 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu8 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu9 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu10 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu11 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu12 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu13 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu14 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMu15 unit_mid unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* binary legs, leg k is 2^k units of 1/0.5 um and its switch 2^k times 0.5 um, so one lsb is a sixteenth of the reference
* The units are separate devices because the kit bins nfet_01v8 by width and ngspice bins a fingered device by its total width.
XMt0 sum trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMw0_0 leg0 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMt1 sum trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw1_0 leg1 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw1_1 leg1 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMt2 sum trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMw2_0 leg2 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw2_1 leg2 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw2_2 leg2 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw2_3 leg2 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMt3 sum trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMw3_0 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw3_1 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw3_2 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw3_3 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw3_4 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw3_5 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw3_6 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw3_7 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMt4 sum trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMw4_0 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_1 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_2 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_3 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_4 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_5 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_6 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_7 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_8 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_9 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_10 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_11 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_12 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_13 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_14 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMw4_15 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* fold into the vb diode, (9 + band) / 10 of the sum, in units of 1.6/1 um
* Four times the former gate area at four times the former current keeps the overdrive and halves the threshold mismatch.
* A 2 um length would have made the sum node four times slower.
XMs0 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs1 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs2 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs3 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs4 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs5 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs6 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs7 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs8 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMs9 sum sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf0 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf1 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf2 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf3 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf4 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf5 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf6 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf7 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMf8 vb sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMb0_0 fleg0 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMfs0 vb band0b fleg0 vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb1_0 fleg1 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMb1_1 fleg1 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMfs1 vb band1b fleg1 vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb2_0 fleg2 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMb2_1 fleg2 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMb2_2 fleg2 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMb2_3 fleg2 sum vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMfs2 vb band2b fleg2 vddr sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* band complements, small because the bits are static
XMbp0 band0b band0 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMbp1 band1b band1 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMbp2 band2b band2 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn2 band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* vb diode, three units of the pull-downs' size, so each pull-down keeps its former current
XMvb0 vb vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMvb1 vb vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMvb2 vb vb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38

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
Cw_unit_mid unit_mid vss 2f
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
