* ring output to cmos clock
.subckt d2s inp inn out vdd vss

* input inverters, about 6 fF on each ring output
XPA1 sense_a inp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNA1 sense_a inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPB1 sense_b inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNB1 sense_b inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cross-coupled pair, 0.6 of the input inverters
* It makes the switch point follow the crossing of inp and inn rather than a
* fixed threshold, so a shift of the ring's common mode moves the duty cycle
* about 1% per 100 mV. A stronger pair costs crowbar current.
XPKA sense_b sense_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
XNKA sense_b sense_a vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.16 ad=0.16 ps=1.68 pd=1.68
XPKB sense_a sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
XNKB sense_a sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.16 ad=0.16 ps=1.68 pd=1.68

* second stage, equal on both sides
XPA2 drive_a sense_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XNA2 drive_a sense_a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
XPB2 drive_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XNB2 drive_b sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98

* output inverter, p/n set for 50% duty at the end of out_driver
XPA3 out drive_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNA3 out drive_a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98

* dummy of the output inverter
* It loads drive_b like out loads drive_a, so both halves switch alike.
XPB3 spare drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNB3 spare drive_b vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98

* wires
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_sense_a sense_a vss 2f
Cw_sense_b sense_b vss 2f
Cw_drive_a drive_a vss 2f
Cw_drive_b drive_b vss 2f
Cw_spare spare vss 1f
Cw_out out vss 4f
.ends d2s
