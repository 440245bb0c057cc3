* ring supply header
.subckt header sel1 sel2 sel3 vdd vddr vss

* gate drivers, sel high pulls its switch gate low
* n 2 um turns a switch on in under 1 ns, p 4 um turns it off
XN1 gate1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1 gate1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XN2 gate2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2 gate2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XN3 gate3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP3 gate3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* switches, about 3.3 kOhm um at tt in triode
* V1 30 Ohm
XS1 vddr gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=10 as=31.9 ad=31.9 ps=115.8 pd=115.8
* V2 20 Ohm
XS2 vddr gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=165 l=0.15 nf=15 as=47.9 ad=47.9 ps=173.7 pd=173.7
* V3 10 Ohm
XS3 vddr gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.15 nf=30 as=95.7 ad=95.7 ps=347.4 pd=347.4

* decap, 8 x 2.5 pF of nfet gate
* l=8 keeps the channel time constant near 0.1 ns
XD1 vss vddr vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 as=11.6 ad=11.6 ps=80.6 pd=80.6
XD2 vss vddr vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 as=11.6 ad=11.6 ps=80.6 pd=80.6
XD3 vss vddr vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 as=11.6 ad=11.6 ps=80.6 pd=80.6
XD4 vss vddr vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 as=11.6 ad=11.6 ps=80.6 pd=80.6
XD5 vss vddr vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 as=11.6 ad=11.6 ps=80.6 pd=80.6
XD6 vss vddr vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 as=11.6 ad=11.6 ps=80.6 pd=80.6
XD7 vss vddr vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 as=11.6 ad=11.6 ps=80.6 pd=80.6
XD8 vss vddr vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 as=11.6 ad=11.6 ps=80.6 pd=80.6

.ends header
