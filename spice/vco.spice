* vco

.subckt vco_cell inp inn outp outn vbp vddr vss
* input pair, minimum length because twice minimum costs a fifth of the speed
XMn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* cross-coupled pair, weak against the loads
* a stronger pair raises the supply sensitivity beyond what the trim can cancel
XMx1 outn outp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
XMx2 outp outn vddr vddr sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
* loads, 3.3 times the control bias diode
XMl1 outn vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMl2 outp vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends vco_cell

.subckt vco vctrl ibias_vco vb band0 band1 band2 ring_start outp outn vddr vss

* offset current, 1.5 times ibias_vco
* long devices keep the copy flat against vddr
XMpb ibias_vco ibias_vco vddr vddr sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMpo offset ibias_vco vddr vddr sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMno offset offset vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMns vbp offset vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58

* transconductor, 19 kOhm degeneration for k near 0.42 per volt
XMgm vbp vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRgm source vss vss sky130_fd_pr__res_high_po w=0.69 l=40

* control bias diode, about 40 uA at mid window
XMd vbp vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 as=0.696 ad=0.696 ps=5.38 pd=5.38

* ring, last stage crossed back
X1 outn outp x1p x1n vbp vddr vss vco_cell
X2 x1p x1n x2p x2n vbp vddr vss vco_cell
X3 x2p x2n x3p x3n vbp vddr vss vco_cell
X4 x3p x3n outp outn vbp vddr vss vco_cell

* start-up pull-downs and dummies
* the first two stages are both pulled, because the latched ring can hold either one low-low
XMst1 x1p ring_start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsd1 x1n vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMst2 x2p ring_start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsd2 x2n vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* band complements
XMbp0 band0b band0 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMbp1 band1b band1 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMbp2 band2b band2 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbn2 band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* band capacitors of 8.4, 16.8 and 33.6 fF, each in while its bit is low
* unit sized for 40% overlap of the two top bands
XCx1p0 x1p x1pc0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsx1p0 x1pc0 band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCx1p1 x1p x1pc1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsx1p1 x1pc1 band1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCx1p2 x1p x1pc2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
XMsx1p2 x1pc2 band2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCx1n0 x1n x1nc0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsx1n0 x1nc0 band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCx1n1 x1n x1nc1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsx1n1 x1nc1 band1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCx1n2 x1n x1nc2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
XMsx1n2 x1nc2 band2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCx2p0 x2p x2pc0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsx2p0 x2pc0 band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCx2p1 x2p x2pc1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsx2p1 x2pc1 band1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCx2p2 x2p x2pc2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
XMsx2p2 x2pc2 band2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCx2n0 x2n x2nc0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsx2n0 x2nc0 band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCx2n1 x2n x2nc1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsx2n1 x2nc1 band1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCx2n2 x2n x2nc2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
XMsx2n2 x2nc2 band2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCx3p0 x3p x3pc0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsx3p0 x3pc0 band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCx3p1 x3p x3pc1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsx3p1 x3pc1 band1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCx3p2 x3p x3pc2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
XMsx3p2 x3pc2 band2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCx3n0 x3n x3nc0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsx3n0 x3nc0 band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCx3n1 x3n x3nc1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsx3n1 x3nc1 band1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCx3n2 x3n x3nc2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
XMsx3n2 x3nc2 band2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCoutp0 outp outpc0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsoutp0 outpc0 band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCoutp1 outp outpc1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsoutp1 outpc1 band1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCoutp2 outp outpc2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
XMsoutp2 outpc2 band2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCoutn0 outn outnc0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsoutn0 outnc0 band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCoutn1 outn outnc1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsoutn1 outnc1 band1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCoutn2 outn outnc2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
XMsoutn2 outnc2 band2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* compensation pull-downs, 1.6 times the vb diode
XMcx1p x1p vb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMcx1n x1n vb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMcx2p x2p vb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMcx2n x2n vb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMcx3p x3p vb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMcx3n x3n vb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMcoutp outp vb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
XMcoutn outn vb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 as=0.464 ad=0.464 ps=3.78 pd=3.78

* wire estimates
Cw_x1p x1p vss 5f
Cw_x1n x1n vss 5f
Cw_x2p x2p vss 5f
Cw_x2n x2n vss 5f
Cw_x3p x3p vss 5f
Cw_x3n x3n vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_x1pc0 x1pc0 vss 1f
Cw_x1pc1 x1pc1 vss 1f
Cw_x1pc2 x1pc2 vss 1f
Cw_x1nc0 x1nc0 vss 1f
Cw_x1nc1 x1nc1 vss 1f
Cw_x1nc2 x1nc2 vss 1f
Cw_x2pc0 x2pc0 vss 1f
Cw_x2pc1 x2pc1 vss 1f
Cw_x2pc2 x2pc2 vss 1f
Cw_x2nc0 x2nc0 vss 1f
Cw_x2nc1 x2nc1 vss 1f
Cw_x2nc2 x2nc2 vss 1f
Cw_x3pc0 x3pc0 vss 1f
Cw_x3pc1 x3pc1 vss 1f
Cw_x3pc2 x3pc2 vss 1f
Cw_x3nc0 x3nc0 vss 1f
Cw_x3nc1 x3nc1 vss 1f
Cw_x3nc2 x3nc2 vss 1f
Cw_outpc0 outpc0 vss 1f
Cw_outpc1 outpc1 vss 1f
Cw_outpc2 outpc2 vss 1f
Cw_outnc0 outnc0 vss 1f
Cw_outnc1 outnc1 vss 1f
Cw_outnc2 outnc2 vss 1f
Cw_vbp vbp vss 20f
Cw_vb vb vss 20f
Cw_vctrl vctrl vss 4f
Cw_ibias_vco ibias_vco vss 4f
Cw_offset offset vss 2f
Cw_source source vss 2f
Cw_band0b band0b vss 20f
Cw_band1b band1b vss 20f
Cw_band2b band2b vss 20f
Cw_band0 band0 vss 4f
Cw_band1 band1 vss 4f
Cw_band2 band2 vss 4f
Cw_ring_start ring_start vss 4f
.ends vco
