window comparators: trip points against the follower under mismatch
.include ../spice/bias.spice
.include ../spice/charge_pump.spice

vsup vdd 0 {vdd}

xbias vdd 0 ibias_cp ibias_cmp bias

* detector outputs idle, gates open
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source high 200
rlow low_source low 200

* vctrl held at 0.5, 0.85 and 1.2 V, so that the trips span vcp from 0.4 to 1.3 V
* vcp swept 160 mV either side of it at 0.4 mV/ns after 1 us of settling
vlevel level 0 pwl(0 0.5 2.6u 0.5 2.61u 0.85 5.2u 0.85 5.21u 1.2)
vdelta probe level pwl(0 -0.16 1u -0.16 1.8u 0.16 2.6u -0.16 3.6u -0.16 4.4u 0.16 5.2u -0.16 6.2u -0.16 7u 0.16 7.8u -0.16)
xpump low high low high ibias_cp ibias_cmp low low low probe level cmp_hi cmp_lo vdd 0 charge_pump

* logic inputs on the flags, and the core's route on the bias lines
cflag_hi cmp_hi 0 5f
cflag_lo cmp_lo 0 5f
cw_ibias_cp ibias_cp 0 40f
cw_ibias_cmp ibias_cmp 0 40f

.option method=trap
.tran 1n 7.8u 0 5n

* the mean of the crossings on the rising and the falling ramp cancels the comparator delay
.meas tran hi_up_0p5 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_hi)={vdd/2} rise=1 from=0.9u to=2.6u
.meas tran hi_down_0p5 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_hi)={vdd/2} fall=1 from=0.9u to=2.6u
.meas tran lo_up_0p5 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_lo)={vdd/2} fall=1 from=0.9u to=2.6u
.meas tran lo_down_0p5 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_lo)={vdd/2} rise=1 from=0.9u to=2.6u
.meas tran follower_0p5 find par('v(xpump.vctrl_buf)-v(level)') at=0.95u
.meas tran hi_error_mv_0p5 param='500*(hi_up_0p5+hi_down_0p5)-100'
.meas tran lo_error_mv_0p5 param='-500*(lo_up_0p5+lo_down_0p5)-100'
.meas tran follower_offset_mv_0p5 param='1000*follower_0p5'
.meas tran hi_up_0p85 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_hi)={vdd/2} rise=1 from=3.5u to=5.2u
.meas tran hi_down_0p85 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_hi)={vdd/2} fall=1 from=3.5u to=5.2u
.meas tran lo_up_0p85 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_lo)={vdd/2} fall=1 from=3.5u to=5.2u
.meas tran lo_down_0p85 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_lo)={vdd/2} rise=1 from=3.5u to=5.2u
.meas tran follower_0p85 find par('v(xpump.vctrl_buf)-v(level)') at=3.55u
.meas tran hi_error_mv_0p85 param='500*(hi_up_0p85+hi_down_0p85)-100'
.meas tran lo_error_mv_0p85 param='-500*(lo_up_0p85+lo_down_0p85)-100'
.meas tran follower_offset_mv_0p85 param='1000*follower_0p85'
.meas tran hi_up_1p2 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_hi)={vdd/2} rise=1 from=6.1u to=7.8u
.meas tran hi_down_1p2 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_hi)={vdd/2} fall=1 from=6.1u to=7.8u
.meas tran lo_up_1p2 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_lo)={vdd/2} fall=1 from=6.1u to=7.8u
.meas tran lo_down_1p2 find par('v(probe)-v(xpump.vctrl_buf)') when v(cmp_lo)={vdd/2} rise=1 from=6.1u to=7.8u
.meas tran follower_1p2 find par('v(xpump.vctrl_buf)-v(level)') at=6.15u
.meas tran hi_error_mv_1p2 param='500*(hi_up_1p2+hi_down_1p2)-100'
.meas tran lo_error_mv_1p2 param='-500*(lo_up_1p2+lo_down_1p2)-100'
.meas tran follower_offset_mv_1p2 param='1000*follower_1p2'

