charge pump: currents, follower, window comparators and vmid preset
.include ../spice/charge_pump.spice
.include ../spice/loop_filter.spice

vsup vdd 0 {vdd}
vsup_idle vdd_idle 0 {vdd}
vsup_preset vdd_preset 0 {vdd}

* bias block stand-in
* ibias_cp is 0.32 vdd across four filter resistor units, copied into each instance by ideal sources
vforce replica 0 {0.32*vdd}
vsense replica replica1 0
XRR1 replica1 replica2 0 sky130_fd_pr__res_high_po w=1.41 l=38
XRR2 replica2 replica3 0 sky130_fd_pr__res_high_po w=1.41 l=38
XRR3 replica3 replica4 0 sky130_fd_pr__res_high_po w=1.41 l=38
XRR4 replica4 0 0 sky130_fd_pr__res_high_po w=1.41 l=38
fcp_up ibias_cp_up 0 vsense 1
fcp_dn ibias_cp_dn 0 vsense 1
fcp_idle ibias_cp_idle 0 vsense 1
fcp_preset ibias_cp_preset 0 vsense 1
icmp_up ibias_cmp_up 0 10u
icmp_dn ibias_cmp_dn 0 10u
icmp_idle ibias_cmp_idle 0 10u
icmp_preset ibias_cmp_preset 0 10u

* static logic levels
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source high 200
rlow low_source low 200

* forced vctrl and vcp
vlevel level 0 0.85
vprobe probe 0 0.85
vcp_up level cp_up 0
vcp_dn level cp_dn 0
vcp_idle probe cp_idle 0

* up only, down only, idle
xup high low low high ibias_cp_up ibias_cmp_up low low low cp_up level hi_up lo_up vdd 0 charge_pump
xdn low high high low ibias_cp_dn ibias_cmp_dn low low low cp_dn level hi_dn lo_dn vdd 0 charge_pump
xidle low high low high ibias_cp_idle ibias_cmp_idle low low low cp_idle level hi_idle lo_idle vdd_idle 0 charge_pump
cload_hi_up hi_up 0 5f
cload_lo_up lo_up 0 5f
cload_hi_dn hi_dn 0 5f
cload_lo_dn lo_dn 0 5f
cload_hi_idle hi_idle 0 5f
cload_lo_idle lo_idle 0 5f

* preset from vctrl = 0 through the loop filter
vpreset preset_source 0 pulse(0 {vdd} 20n 40p 40p 20u 40u)
rpreset preset_source preset 200
xpreset low high low high ibias_cp_preset ibias_cmp_preset low high preset cp_preset vctrl_preset hi_preset lo_preset vdd_preset 0 charge_pump
xfilter vctrl_preset 0 loop_filter
cload_hi_preset hi_preset 0 5f
cload_lo_preset lo_preset 0 5f
.ic v(vctrl_preset)=0 v(xfilter.zero)=0

.option method=trap
.control
op
let idd_ua = -i(vsup_idle)*1e6
let power_uw = idd_ua*v(vdd_idle)
print idd_ua power_uw

* pump currents over the window
dc vlevel 0.5 1.2 0.01
let iup = i(vcp_up)
let idn = -i(vcp_dn)
let icp_up_ua = iup[35]*1e6
let icp_dn_ua = idn[35]*1e6
let icp_mismatch_pct = vecmax(abs(iup-idn)/(0.5*(iup+idn)))*100
let dev_up = vecmax(abs(iup/iup[35]-1))
let dev_dn = vecmax(abs(idn/idn[35]-1))
let icp_window_dev_pct = 100*max(dev_up, dev_dn)
print icp_up_ua icp_dn_ua icp_mismatch_pct icp_window_dev_pct

* follower
dc vlevel 0.4 1.3 0.01
let follower_error_mv = vecmax(abs(v(xidle.vctrl_buf)-v(level)))*1000
print follower_error_mv

* comparator trip points against vctrl_buf
alter vlevel dc = 0.4
dc vprobe 0.2 0.6 0.0005
meas dc hi_trip when v(hi_idle)=0.9 rise=1
meas dc lo_trip when v(lo_idle)=0.9 fall=1
let trip_hi_0p4_mv = (hi_trip-v(xidle.vctrl_buf)[0])*1000
let trip_lo_0p4_mv = (lo_trip-v(xidle.vctrl_buf)[0])*1000
print trip_hi_0p4_mv trip_lo_0p4_mv
alter vlevel dc = 0.85
dc vprobe 0.65 1.05 0.0005
meas dc hi_trip when v(hi_idle)=0.9 rise=1
meas dc lo_trip when v(lo_idle)=0.9 fall=1
let trip_hi_0p85_mv = (hi_trip-v(xidle.vctrl_buf)[0])*1000
let trip_lo_0p85_mv = (lo_trip-v(xidle.vctrl_buf)[0])*1000
print trip_hi_0p85_mv trip_lo_0p85_mv
alter vlevel dc = 1.3
dc vprobe 1.1 1.5 0.0005
meas dc hi_trip when v(hi_idle)=0.9 rise=1
meas dc lo_trip when v(lo_idle)=0.9 fall=1
let trip_hi_1p3_mv = (hi_trip-v(xidle.vctrl_buf)[0])*1000
let trip_lo_1p3_mv = (lo_trip-v(xidle.vctrl_buf)[0])*1000
print trip_hi_1p3_mv trip_lo_1p3_mv
alter vlevel dc = 0.85
alter vprobe dc = 0.85

* preset for 8 us
tran 1n 8.03u 0 10n
meas tran vctrl_end find v(vctrl_preset) at=8.02u
meas tran vmid_end find v(xpreset.vmid) at=8.02u
meas tran preset_idd find i(vsup_preset) at=8.02u
let preset_error_mv = (vctrl_end-vmid_end)*1000
let vmid_v = vmid_end
let preset_idd_ua = -preset_idd*1e6
print preset_error_mv vmid_v preset_idd_ua
.endc
.end
