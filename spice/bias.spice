* bias currents for pump and comparators
.subckt bias vdd vss ibias_cp ibias_cmp

* beta multiplier core, 5 uA a branch
* 1:4 nmos pair, 4 x 4 um against mismatch
XMB1 beta_gate beta_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2a beta_pgate beta_gate beta_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2b beta_pgate beta_gate beta_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2c beta_pgate beta_gate beta_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2d beta_pgate beta_gate beta_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* sets 5 uA with the 1:4 pair
XRB beta_source vss vss sky130_fd_pr__res_high_po w=1.41 l=77
* lvt pmos leaves room for the nmos at 1.71 V
XMB3 beta_pgate beta_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMB4 beta_gate beta_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* start-up
* two long pmos bleed about 0.3 uA, the only start-up current left once the core runs
XMS1 startup_bleed vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMS2 startup vss startup_bleed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* sense device overpowers the bleed once beta_gate is up
XMS3 startup beta_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* kick device only has to pull beta_pgate below the pmos threshold
XMS4 beta_pgate startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cascode bias, 2.5 uA into a weak diode
* about 1.05 V, which holds every mirror drain near 0.28 V and the ports usable down to 0.5 V
XMC1 cascode_bias beta_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMC2 cascode_bias cascode_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* beta reference leg, 5 uA
* gate taken above the cascode so the reference sees the same drain voltage as the outputs
XMR1 beta_mirror beta_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMR2 beta_mirror cascode_bias beta_mirror_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMR3 beta_mirror_source beta_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ibias_cmp, 2 units of 5 uA, 2 x 1 um cascodes
XMCMP1 cmp_mid beta_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMCMP2 cmp_mid beta_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMCMPC1 ibias_cmp cascode_bias cmp_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCMPC2 ibias_cmp cascode_bias cmp_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* vdd fraction, 8 of 25 units
XRD1 vdd divider1 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD2 divider1 divider2 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD3 divider2 divider3 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD4 divider3 divider4 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD5 divider4 divider5 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD6 divider5 divider6 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD7 divider6 divider7 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD8 divider7 divider8 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD9 divider8 divider9 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD10 divider9 divider10 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD11 divider10 divider11 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD12 divider11 divider12 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD13 divider12 divider13 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD14 divider13 divider14 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD15 divider14 divider15 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD16 divider15 divider16 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD17 divider16 fraction vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD18 fraction divider18 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD19 divider18 divider19 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD20 divider19 divider20 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD21 divider20 divider21 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD22 divider21 divider22 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD23 divider22 divider23 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD24 divider23 divider24 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRD25 divider24 vss vss sky130_fd_pr__res_high_po w=1.41 l=38

* filter replica, four units of the loop filter resistor
XRR1 replica replica1 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRR2 replica1 replica2 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRR3 replica2 replica3 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRR4 replica3 vss vss sky130_fd_pr__res_high_po w=1.41 l=38

* amplifier, lvt pmos pair for the 0.58 V input level
* tail copies 5 uA from the core
XMA1 amp_tail beta_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMA2 amp_mirror replica amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMA3 pass_gate fraction amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* long loads hold the offset down while their drains sit 0.2 V apart
XMA4 amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMA5 pass_gate amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
* dominant pole on the pass gate, returned to vdd like the pmos source
XCA pass_gate vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* pass device, four 4 uA units
* the regular pmos drops the pass gate near 0.6 V, where the amplifier has gain
XMP1 replica pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP2 replica pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP3 replica pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP4 replica pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* pump reference leg, one unit
XMQ1 cp_mirror pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMQ2 cp_mirror cascode_bias cp_mirror_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQ3 cp_mirror_source cp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ibias_cp, 4 units of 4 uA, 2 x 1 um cascodes
XMCP1 cp_mid cp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMCP2 cp_mid cp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMCP3 cp_mid cp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMCP4 cp_mid cp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMCPC1 ibias_cp cascode_bias cp_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCPC2 ibias_cp cascode_bias cp_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCPC3 ibias_cp cascode_bias cp_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCPC4 ibias_cp cascode_bias cp_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wires
Cw_beta_gate beta_gate vss 6f
Cw_beta_pgate beta_pgate vss 8f
Cw_beta_source beta_source vss 2f
Cw_startup_bleed startup_bleed vss 1f
Cw_startup startup vss 2f
Cw_cascode_bias cascode_bias vss 10f
Cw_beta_mirror beta_mirror vss 8f
Cw_beta_mirror_source beta_mirror_source vss 1f
Cw_cmp_mid cmp_mid vss 2f
Cw_fraction fraction vss 4f
Cw_replica replica vss 5f
Cw_replica1 replica1 vss 2f
Cw_replica2 replica2 vss 2f
Cw_replica3 replica3 vss 2f
Cw_amp_tail amp_tail vss 2f
Cw_amp_mirror amp_mirror vss 2f
Cw_pass_gate pass_gate vss 6f
Cw_cp_mirror cp_mirror vss 4f
Cw_cp_mirror_source cp_mirror_source vss 1f
Cw_cp_mid cp_mid vss 3f
Cw_divider1 divider1 vss 2f
Cw_divider2 divider2 vss 2f
Cw_divider3 divider3 vss 2f
Cw_divider4 divider4 vss 2f
Cw_divider5 divider5 vss 2f
Cw_divider6 divider6 vss 2f
Cw_divider7 divider7 vss 2f
Cw_divider8 divider8 vss 2f
Cw_divider9 divider9 vss 2f
Cw_divider10 divider10 vss 2f
Cw_divider11 divider11 vss 2f
Cw_divider12 divider12 vss 2f
Cw_divider13 divider13 vss 2f
Cw_divider14 divider14 vss 2f
Cw_divider15 divider15 vss 2f
Cw_divider16 divider16 vss 2f
Cw_divider18 divider18 vss 2f
Cw_divider19 divider19 vss 2f
Cw_divider20 divider20 vss 2f
Cw_divider21 divider21 vss 2f
Cw_divider22 divider22 vss 2f
Cw_divider23 divider23 vss 2f
Cw_divider24 divider24 vss 2f
Cw_ibias_cp ibias_cp vss 20f
Cw_ibias_cmp ibias_cmp vss 20f
.ends bias
