* clock output driver
.subckt out_driver in out vdd vss

* Four stages are used, so the p/n skew of a corner cancels between stages.
* The first two are about twice a plain taper because their mismatch sets much of
* the duty cycle spread.
XP1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78
XN1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 as=0.3915 ad=0.3915 ps=3.28 pd=3.28
XP2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58
XN2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58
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
