divider count at 2 GHz at ratios 6, 7 and 8, and power at 800 MHz
.include ../spice/divider.spice

* 2 GHz lies above 1.2 times the ring's top band at every corner.
.param tfast=0.5n
.param tslow=1.25n
.param edge=50p

vsup vdd 0 {vdd}
vhigh high 0 {vdd}

* fast clock through the source resistance
vfast fast_src 0 pulse(0 {vdd} 0 {edge} {edge} {tfast/2-edge} {tfast})
rfast fast_src fast 200

* one divider for each ratio code
x6 fast 0 0 fb6 vdd 0 divider
x7 fast high 0 fb7 vdd 0 divider
x8 fast 0 high fb8 vdd 0 divider

* ratio 8 at 800 MHz on its own supply
vslow slow_src 0 pulse(0 {vdd} 0 {edge} {edge} {tslow/2-edge} {tslow})
rslow slow_src slow 200
vpower vdd_power 0 {vdd}
xpower slow 0 high fb_power vdd_power 0 divider

* pfd clock input plus route
c6 fb6 0 25f
c7 fb7 0 25f
c8 fb8 0 25f
c_power fb_power 0 25f

* rshunt gives the divider's dynamic nodes a dc path, without which the operating point at ff_cold fell back to a transient start
.option method=trap rshunt=1e12
.tran 10p 60n 0 10p

* fb edges four to ten, after the start-up state has cleared
.meas tran fb6_start_s when v(fb6)={vdd/2} rise=4
.meas tran fb6_end_s when v(fb6)={vdd/2} rise=10
.meas tran fb7_start_s when v(fb7)={vdd/2} rise=4
.meas tran fb7_end_s when v(fb7)={vdd/2} rise=10
.meas tran fb8_start_s when v(fb8)={vdd/2} rise=4
.meas tran fb8_end_s when v(fb8)={vdd/2} rise=10

* last single period, to catch counts that alternate around the right mean
.meas tran fb6_last_s trig v(fb6) val={vdd/2} rise=9 targ v(fb6) val={vdd/2} rise=10
.meas tran fb7_last_s trig v(fb7) val={vdd/2} rise=9 targ v(fb7) val={vdd/2} rise=10
.meas tran fb8_last_s trig v(fb8) val={vdd/2} rise=9 targ v(fb8) val={vdd/2} rise=10

.meas tran ratio_6 param='(fb6_end_s-fb6_start_s)/(6*tfast)'
.meas tran ratio_7 param='(fb7_end_s-fb7_start_s)/(6*tfast)'
.meas tran ratio_8 param='(fb8_end_s-fb8_start_s)/(6*tfast)'
.meas tran ratio_6_last param='fb6_last_s/tfast'
.meas tran ratio_7_last param='fb7_last_s/tfast'
.meas tran ratio_8_last param='fb8_last_s/tfast'

* a ratio counts as wrong when its mean or its last period is off by a tenth of a clock cycle
.meas tran error_6 param='max(abs(ratio_6-6), abs(ratio_6_last-6)) > 0.1'
.meas tran error_7 param='max(abs(ratio_7-7), abs(ratio_7_last-7)) > 0.1'
.meas tran error_8 param='max(abs(ratio_8-8), abs(ratio_8_last-8)) > 0.1'
.meas tran count_errors param='error_6+error_7+error_8'

* four fb periods at 800 MHz
.meas tran power_current_a avg i(vpower) from=20n to=60n
.meas tran power_mw param='-power_current_a*vdd*1e3'

.end
