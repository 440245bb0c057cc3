loop filter: R, C1 and C2 from a current step
.include ../spice/loop_filter.spice
iin 0 vctrl pulse(0 10u 10n 1p 1p 1 2)
x1 vctrl 0 loop_filter
.tran 10p 400n
.meas tran va find v(vctrl) at=10.0n
.meas tran vb find v(vctrl) at=10.05n
.meas tran v1 find v(vctrl) at=200n
.meas tran v2 find v(vctrl) at=400n
.meas tran drop find par('v(vctrl)-v(x1.zero)') at=300n
.meas tran c2_pf param='10u*50p/(vb-va)/1p'
.meas tran c_total_pf param='10u*200n/(v2-v1)/1p'
.meas tran r_kohm param='drop/(10u*(c_total_pf-c2_pf)/c_total_pf)/1k'
.end
