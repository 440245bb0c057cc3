* tristate phase-frequency detector

* resettable flip-flop with d tied high
.subckt pfd_dff clk rst q vdd vss
* arm while clk is low, 1.26 um pull-down for a fast reset
XM1 arm clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2 x rst arm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM3 x rst vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* evaluate on the clk edge, wide to shorten the reset loop
XM4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM5 y clk eval vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM6 eval x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* keeper at 0.5 um length, weak against the evaluating stack
XM7 y q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* drives the reset gate and the output pair
XM8 q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM9 q y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Keeper holds x high once fired, so that x never floats while clk is high (it had no operating point at ff_cold).
* It feeds arm, so the rst device cuts it off and the reset never fights it.
XM10 arm y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_arm arm vss 1f
Cw_x x vss 1f
Cw_y y vss 1f
Cw_eval eval vss 1f
Cw_q q vss 2f
.ends pfd_dff

* complementary output pair
.subckt pfd_out q out outb vdd vss
* inverter branch, small to keep q light
XM1 inverted q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM2 inverted q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* The pass gate has a narrow pmos and a 0.32 um nmos so that it matches the inverter within 3 ps at every corner.
XM3 passed vdd q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM4 passed vss q vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 as=0.2146 ad=0.2146 ps=2.06 pd=2.06
* drivers, pump switch gate plus route
XM5 out inverted vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM6 out inverted vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XM7 outb passed vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM8 outb passed vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
Cw_inverted inverted vss 1f
Cw_passed passed vss 1f
Cw_out out vss 2f
Cw_outb outb vss 2f
.ends pfd_out

.subckt pfd ref fb up upb dn dnb vdd vss

Xref ref rst q_up vdd vss pfd_dff
Xfb fb rst q_dn vdd vss pfd_dff

* reset gate
XM1 rst_b q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM2 rst_b q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM3 rst_b q_up nand_mid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM4 nand_mid q_dn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* reset delay
* The pump's charge follows the area of up and dn, so both must sit at the rail before the reset. up and upb
* drive the pump's 8 um steering gates, and two stages at 0.3 um lengthen the reset from 214 to 403 ps at tt,
* which leaves the loaded outputs at the rail for 57 ps or more at ff_cold (pfd_bench, schematic). At 0.2 um the
* charge gain at 20 ps reached 1.10 at ff_cold, because the pump's current had less time to settle.
* 0.3 um long for about 95 ps a stage at tt
XM5 rst_delay rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* half the pmos width, as in the output pair
XM6 rst_delay rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* second stage alike, so the reset keeps its sense
XM7 rst_delayed rst_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* same as XM6
XM8 rst_delayed rst_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* drives both flip-flops
XM9 rst rst_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM10 rst rst_delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

Xup q_up up upb vdd vss pfd_out
Xdn q_dn dn dnb vdd vss pfd_out

* wires
Cw_ref ref vss 2f
Cw_fb fb vss 2f
Cw_q_up q_up vss 2f
Cw_q_dn q_dn vss 2f
Cw_rst_b rst_b vss 1f
Cw_nand_mid nand_mid vss 1f
Cw_rst_delay rst_delay vss 1f
Cw_rst_delayed rst_delayed vss 1f
Cw_rst rst vss 3f
.ends pfd
