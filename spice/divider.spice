* tspc counter dividing by 6, 7 or 8

* positive-edge tspc flip-flop
.subckt divider_tspc d clk q qb vdd vss
* input latch, open while clk is low, series pmos doubled
XM1 pre d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM2 x clk pre vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
* precharged stage
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM5 y x mid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM6 mid clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* output latch, open while clk is high
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM8 qb y hold vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM9 hold clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* static output, small so that qb stays fast
XM10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
* weak feedback from q, so that qb is held while clk is low
XM12 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM13 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_pre pre vss 1f
Cw_x x vss 1f
Cw_y y vss 1f
Cw_mid mid vss 1f
Cw_hold hold vss 1f
Cw_qb qb vss 1f
.ends divider_tspc

.subckt divider clk ratio0 ratio1 fb vdd vss

* clock buffer into about 50 fF of clock pins
* Three stages count on the falling edge of clk. The ring is latched at the operating point with clk high,
* so clk_int is low there, every latch node is driven and the operating point has one clean solution.
XM1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM2 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XM42 clk_mid clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM43 clk_mid clk_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM3 clk_int clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XM4 clk_int clk_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* ratio decode, static and near minimum size
* Code 11 divides by 8 like code 10.
XM5 ratio0_b ratio0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM6 ratio0_b ratio0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM7 ratio1_b ratio1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM8 ratio1_b ratio1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM9 not_six ratio0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM10 not_six ratio1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM11 not_six ratio0_b nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM12 nand_mid ratio1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM13 nor_mid ratio0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM14 seven ratio1 nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM15 seven ratio0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM16 seven ratio1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* first flip-flop, with the counter feedback in its input latch
* next q0 = !(!not_six & q1 | q3 & (q2 | !seven & !q0))
* The product terms leave no parasitic cycle and one rising edge of q3 in each count, so the counter recovers from any start state.
* nmos 1.26 um, no stack deeper than three
XM17 feed_e qb3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM18 feed_e qb2 feed_f vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM19 feed_f q0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM20 feed_f seven vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM21 x0 qb1 feed_e vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM22 x0 not_six feed_e vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* The logic pull-up sits above the clock device so that its inner nodes never share charge with x0 while clk is high.
* pmos widened with stack depth
XM23 feed_b not_six vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XM24 feed_a qb1 feed_b vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XM25 feed_d seven vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM26 feed_c q0 feed_d vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM27 feed_c qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM28 feed_a qb3 feed_c vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM29 x0 clk_int feed_a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* precharged stage and output latch, as in divider_tspc
XM30 y0 clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM31 y0 x0 mid0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM32 mid0 clk_int vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM33 qb0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM34 qb0 y0 hold0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM35 hold0 clk_int vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM36 q0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XM37 q0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
XM40 qb0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM41 qb0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* shift register
Xflop1 q0 clk_int q1 qb1 vdd vss divider_tspc
Xflop2 q1 clk_int q2 qb2 vdd vss divider_tspc
Xflop3 q2 clk_int q3 qb3 vdd vss divider_tspc

* output driver, pfd clock input plus about 100 um of route
XM38 fb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM39 fb q3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* wires
Cw_clk clk vss 2f
Cw_ratio0 ratio0 vss 1f
Cw_ratio1 ratio1 vss 1f
Cw_clk_b clk_b vss 1f
Cw_clk_mid clk_mid vss 1f
Cw_clk_int clk_int vss 8f
Cw_ratio0_b ratio0_b vss 1f
Cw_ratio1_b ratio1_b vss 1f
Cw_nand_mid nand_mid vss 1f
Cw_nor_mid nor_mid vss 1f
Cw_not_six not_six vss 2f
Cw_seven seven vss 2f
Cw_feed_a feed_a vss 1f
Cw_feed_b feed_b vss 1f
Cw_feed_c feed_c vss 1f
Cw_feed_d feed_d vss 1f
Cw_feed_e feed_e vss 1f
Cw_feed_f feed_f vss 1f
Cw_x0 x0 vss 1f
Cw_y0 y0 vss 1f
Cw_mid0 mid0 vss 1f
Cw_hold0 hold0 vss 1f
Cw_q0 q0 vss 2f
Cw_q1 q1 vss 2f
Cw_q2 q2 vss 2f
Cw_q3 q3 vss 2f
Cw_qb0 qb0 vss 2f
Cw_qb1 qb1 vss 2f
Cw_qb2 qb2 vss 2f
Cw_qb3 qb3 vss 2f
Cw_fb fb vss 2f
.ends divider
