* second-order loop filter, returned to vss
.subckt loop_filter vctrl vss
* R: 9 kOhm, one 1.41 um high_po unit of 27 squares (bias replicates this unit)
XR1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=38
* C1: 50 pF as ten 50 x 50 um MIM units
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1e zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1f zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1g zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1h zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1i zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1j zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* C2: 1 pF
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* wires: 150 um across the C1 array, 60 um to the pump
Cwire_zero zero vss 30f
Cwire_vctrl vctrl vss 12f
.ends loop_filter
