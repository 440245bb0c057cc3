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
* The plates are square and on the 5 nm grid. The smallest is under the 2 um that the kit's Magic generator draws,
* so the layout paints all three directly; the kit's DRC decks ask for 1.0 um of capm at least (capm.1).
* the switches are kept narrow and long on purpose, so a capacitor counts for less at the top of the range
* and the two top bands still overlap at ss_hot, where the mim capacitance is high
.subckt vco_band node band0b band1b band2b vss
XC0 node c0 sky130_fd_pr__cap_mim_m3_1 w=1.715 l=1.715
XMs0 c0 band0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC1 node c1 sky130_fd_pr__cap_mim_m3_1 w=2.425 l=2.425
XMs1 c1 band1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XC2 node c2 sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
XMs2 c2 band2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends vco_band

.subckt vco vbp diode_drain vb band0 band1 band2 ring_start outp outn vddr vss

* the ring as it will be drawn: its local reference and V-to-I converter are spice/ring_bias.spice, which feeds
* the offset current into vbp and the transconductor's current into diode_drain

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

* converter load copied onto the third stage, half of its gates and half of its wiring
* The converters on outp and outn slow one of the ring's two edges every turn, and at high current the edges meet
* and the ring latches. Half a copy on x3p and x3n keeps them apart at ss_hot_rc_low with 6 fF to spare on outp
* and outn. A whole copy over-balances the ring and slows the top band on V1 to 1042 MHz at ss_hot.
XMdp1 vddr x3p vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMdp2 vddr x3p vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMdn1 vddr x3n vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMdn2 vddr x3n vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
* half of the converters' wiring (their 30 um tap and own input wires, 10 fF a side) is a drawn dummy route on x3p and x3n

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

.ends vco
