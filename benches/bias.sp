bias: pump and comparator currents, supply current, compliance and start-up
.include ../spice/bias.spice

vsup vdd 0 {vdd}
vload vload 0 {vdd}

* bias under receiving diodes
x1 vdd 0 cp cmp bias
xlcp lcp lcp vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlcmp lcmp lcmp vload vload sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vmcp lcp cp 0
vmcmp lcmp cmp 0
ccp cp 0 50f
ccmp cmp 0 50f

* compliance copy, every output on one swept source
vsup2 vdd2 0 {vdd}
x2 vdd2 0 ccp ccmp bias
vcomp comp 0 1
vccp comp ccp 0
vccmp comp ccmp 0

* start-up copy, supply ramped from 0 in 1 us
vramp vramp 0 pwl(0 0 1u {vdd})
x3 vramp 0 scp scmp bias
xscp lscp lscp vramp vramp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xscmp lscmp lscmp vramp vramp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vscp lscp scp 0
vscmp lscmp scmp 0

* replica of one filter resistor unit
vunit unit 0 0.5
xunit unit 0 0 sky130_fd_pr__res_high_po w=1.41 l=38

* xmu under 0.5 damps the step-to-step trap ringing that shows on the load currents
.option method=trap xmu=0.49
.control
op
let ibias_cp_ua = i(vmcp)*1e6
let ibias_cmp_ua = i(vmcmp)*1e6
let r_unit_kohm = -0.5/i(vunit)/1e3
let icp_r_v = 4*i(vmcp)*r_unit_kohm*1e3
let vdd_fraction_v = 0.32*v(vdd)
let icp_r_fraction = icp_r_v/v(vdd)
let idd_ua = -i(vsup)*1e6
let port_cp_v = v(cp)
print ibias_cp_ua ibias_cmp_ua
print r_unit_kohm icp_r_v vdd_fraction_v icp_r_fraction idd_ua port_cp_v

dc vcomp 0.6 1.3 0.05
let flat_cp_pct = (vecmax(i(vccp))-vecmin(i(vccp)))/mean(i(vccp))*100
let flat_cmp_pct = (vecmax(i(vccmp))-vecmin(i(vccmp)))/mean(i(vccmp))*100
print flat_cp_pct flat_cmp_pct

tran 10n 6u 0 10n uic
let last = length(time)-1
let final_cp = i(vscp)[last]
let final_cmp = i(vscmp)[last]
let started_cp_ua = final_cp*1e6
let started_cmp_ua = final_cmp*1e6
print started_cp_ua started_cmp_ua

* last time any output is more than 5% from its final value
let late = (abs(i(vscp)-final_cp) gt 0.05*final_cp) + (abs(i(vscmp)-final_cmp) gt 0.05*final_cmp)
let startup_us = vecmax(time*(late gt 0))*1e6
print startup_us
.endc
.end
