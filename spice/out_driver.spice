* clock output driver
.subckt out_driver in out vdd vss

* Four stages are used, so the p/n skew of a corner cancels between stages.
* The first two are 1.5 times a plain taper because their mismatch sets most of
* the duty cycle spread.
XP1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38
XN1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38
XP2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.9 l=0.15 as=2.001 ad=2.001 ps=14.38 pd=14.38
XN2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 as=0.783 ad=0.783 ps=5.98 pd=5.98
* third stage
XP3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 as=3.77 ad=3.77 ps=14.16 pd=14.16
XN3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.15 as=1.363 ad=1.363 ps=9.98 pd=9.98

* last stage, p/n near 2.8 for equal edges at 200 fF
XP4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 as=10.44 ad=10.44 ps=39.48 pd=39.48
XN4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 as=3.77 ad=3.77 ps=14.16 pd=14.16

* wires
Cw_in in vss 2f
Cw_stage1 stage1 vss 3f
Cw_stage2 stage2 vss 3f
Cw_stage3 stage3 vss 3f
Cw_out out vss 10f
.ends out_driver
