* ring output to cmos clock
.subckt d2s inp inn out vdd vss

* tail
* gate on vss, a triode resistor
* A stronger tail makes the sense nodes slew faster, and that sets their share of the duty spread under mismatch.
XPT tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 as=1.74 ad=1.74 ps=12.58 pd=12.58

* input pair, each side split in two
* 1.4 um against mismatch. At 2 um the extra load stopped the ring at ss_hot (band 5, trim 00000, vctrl 1.02 V).
* vco copies half of this gate load and half of the tap wiring onto its third stage to balance the ring, so the two change together.
* lvt because the ring's outputs cross near 0.5 V, where an nfet pair is off
XPA1 sense_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XPA2 mirror_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XPB1 sense_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38
XPB2 mirror_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 as=0.406 ad=0.406 ps=3.38 pd=3.38

* crossed mirrors
* Each sense node is pushed by its own half of the pair and pulled by a copy of the other half, so a rising and a
* falling sense node pass the same devices and sense_a - sense_b crosses zero with the ring's differential crossing.
* 2 x 0.6 um against mismatch, longer mirrors slow the sense nodes
XNDA mirror_a mirror_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNDB mirror_b mirror_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNMA sense_a mirror_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNMB sense_b mirror_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 as=0.58 ad=0.58 ps=4.58 pd=4.58

* second stage
* p/n of 3.8 puts the switch point near where sense_a and sense_b cross (about 0.9 V)
XPA3 drive_a sense_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNA3 drive_a sense_a vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XPB3 drive_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNB3 drive_b sense_b vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 as=0.3045 ad=0.3045 ps=2.68 pd=2.68

* cross-coupled pair
* close to the second stage in strength, so drive_a and drive_b switch together at the mean of their two thresholds
XPKA drive_a drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08
XNKA drive_a drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
XPKB drive_b drive_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08
XNKB drive_b drive_a vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 as=0.3045 ad=0.3045 ps=2.68 pd=2.68

* output inverter
XPA4 out drive_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XNA4 out drive_a vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 as=0.3045 ad=0.3045 ps=2.68 pd=2.68

* dummy, loads drive_b like out loads drive_a
XPB4 spare drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XNB4 spare drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 as=0.3045 ad=0.3045 ps=2.68 pd=2.68

* wires
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_tail tail vss 1f
Cw_mirror_a mirror_a vss 1f
Cw_mirror_b mirror_b vss 1f
Cw_sense_a sense_a vss 2f
Cw_sense_b sense_b vss 2f
Cw_drive_a drive_a vss 2f
Cw_drive_b drive_b vss 2f
Cw_spare spare vss 1f
Cw_out out vss 4f
.ends d2s
