charge pump: currents, follower, window comparators and preset
.include ../spice/charge_pump.spice
.include ../spice/loop_filter.spice

vsup vdd 0 {vdd}
vsup_idle vdd_idle 0 {vdd}
vsup_preset vdd_preset 0 {vdd}

* bias block stand-in
* Ideal sources stand for the bias block. ibias_cp is 0.32 vdd across four
* filter resistor units, copied into every instance, so Icp tracks the resistor corner.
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
* each level holds 0.6 us, then vcp ramps 320 mV up and back at 0.2 mV/ns
vlevel level 0 dc 0.85 pwl(0 0.4 3.8u 0.4 3.81u 0.85 7.6u 0.85 7.61u 1.3)
vprobe probe 0 dc 0.85 pwl(0 0.24 0.6u 0.24 2.2u 0.56 3.8u 0.24 3.81u 0.69 4.4u 0.69 6u 1.01
+ 7.6u 0.69 7.61u 1.14 8.2u 1.14 9.8u 1.46 11.4u 1.14)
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
* 1 GOhm gives the filter a dc path before the preset and moves vctrl under 0.2 mV in 8 us
rleak vctrl_preset 0 1g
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
dc vlevel 0.5 1.2 0.05
let iup = -i(vcp_up)
let idn = i(vcp_dn)
let icp_up_ua = iup[7]*1e6
let icp_dn_ua = idn[7]*1e6
let icp_mismatch_pct = vecmax(abs(iup-idn)/(0.5*(iup+idn)))*100
let dev_up = vecmax(abs(iup/iup[7]-1))
let dev_dn = vecmax(abs(idn/idn[7]-1))
let icp_window_dev_pct = 100*max(dev_up, dev_dn)
print icp_up_ua icp_dn_ua icp_mismatch_pct icp_window_dev_pct

* follower
dc vlevel 0.4 1.3 0.05
let follower_error_mv = vecmax(abs(v(xidle.vctrl_buf)-v(level)))*1000
print follower_error_mv

* preset, then comparator trips in one transient
tran 1n 11.4u 0 5n
meas tran vctrl_8us_v find v(vctrl_preset) at=8.02u
meas tran vmid_v find v(xpreset.vmid) at=8.02u
meas tran preset_supply_a find i(vsup_preset) at=8.02u
let preset_error_mv = (vctrl_8us_v-vmid_v)*1000
let preset_idd_ua = -preset_supply_a*1e6
print preset_error_mv preset_idd_ua

* the mean of the rising and falling crossings cancels the comparator delay
meas tran hi_rise_0p4_v find v(probe) when v(hi_idle)=0.9 rise=1 from=0.5u to=3.8u
meas tran hi_fall_0p4_v find v(probe) when v(hi_idle)=0.9 fall=1 from=0.5u to=3.8u
meas tran lo_fall_0p4_v find v(probe) when v(lo_idle)=0.9 fall=1 from=0.5u to=3.8u
meas tran lo_rise_0p4_v find v(probe) when v(lo_idle)=0.9 rise=1 from=0.5u to=3.8u
meas tran buffer_0p4_v find v(xidle.vctrl_buf) at=1.4u
let trip_hi_0p4_mv = (0.5*(hi_rise_0p4_v+hi_fall_0p4_v)-buffer_0p4_v)*1000
let trip_lo_0p4_mv = (0.5*(lo_fall_0p4_v+lo_rise_0p4_v)-buffer_0p4_v)*1000
meas tran hi_rise_0p85_v find v(probe) when v(hi_idle)=0.9 rise=1 from=4.3u to=7.6u
meas tran hi_fall_0p85_v find v(probe) when v(hi_idle)=0.9 fall=1 from=4.3u to=7.6u
meas tran lo_fall_0p85_v find v(probe) when v(lo_idle)=0.9 fall=1 from=4.3u to=7.6u
meas tran lo_rise_0p85_v find v(probe) when v(lo_idle)=0.9 rise=1 from=4.3u to=7.6u
meas tran buffer_0p85_v find v(xidle.vctrl_buf) at=5.2u
let trip_hi_0p85_mv = (0.5*(hi_rise_0p85_v+hi_fall_0p85_v)-buffer_0p85_v)*1000
let trip_lo_0p85_mv = (0.5*(lo_fall_0p85_v+lo_rise_0p85_v)-buffer_0p85_v)*1000
meas tran hi_rise_1p3_v find v(probe) when v(hi_idle)=0.9 rise=1 from=8.1u to=11.4u
meas tran hi_fall_1p3_v find v(probe) when v(hi_idle)=0.9 fall=1 from=8.1u to=11.4u
meas tran lo_fall_1p3_v find v(probe) when v(lo_idle)=0.9 fall=1 from=8.1u to=11.4u
meas tran lo_rise_1p3_v find v(probe) when v(lo_idle)=0.9 rise=1 from=8.1u to=11.4u
meas tran buffer_1p3_v find v(xidle.vctrl_buf) at=9u
let trip_hi_1p3_mv = (0.5*(hi_rise_1p3_v+hi_fall_1p3_v)-buffer_1p3_v)*1000
let trip_lo_1p3_mv = (0.5*(lo_fall_1p3_v+lo_rise_1p3_v)-buffer_1p3_v)*1000
print trip_hi_0p4_mv trip_lo_0p4_mv trip_hi_0p85_mv trip_lo_0p85_mv trip_hi_1p3_mv trip_lo_1p3_mv
.endc
.end
