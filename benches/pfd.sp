pfd reset width, flat top, output skew and phase response
.include ../spice/pfd.spice

.param tref=10n
.param edge=40p

vsup vdd 0 {vdd}

* in phase
vref0 ref0_src 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
vfb0 fb0_src 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
rref0 ref0_src ref0 200
rfb0 fb0_src fb0 200
x0 ref0 fb0 up0 upb0 dn0 dnb0 vdd 0 pfd

* ref leads by 20 ps
vref1 ref1_src 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
vfb1 fb1_src 0 pulse(0 {vdd} 1.02n {edge} {edge} {tref/2-edge} {tref})
rref1 ref1_src ref1 200
rfb1 fb1_src fb1 200
x1 ref1 fb1 up1 upb1 dn1 dnb1 vdd 0 pfd

* fb leads by 20 ps
vref2 ref2_src 0 pulse(0 {vdd} 1.02n {edge} {edge} {tref/2-edge} {tref})
vfb2 fb2_src 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
rref2 ref2_src ref2 200
rfb2 fb2_src fb2 200
x2 ref2 fb2 up2 upb2 dn2 dnb2 vdd 0 pfd

* ref leads by 1 ns
vref3 ref3_src 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
vfb3 fb3_src 0 pulse(0 {vdd} 2n {edge} {edge} {tref/2-edge} {tref})
rref3 ref3_src ref3 200
rfb3 fb3_src fb3 200
x3 ref3 fb3 up3 upb3 dn3 dnb3 vdd 0 pfd

* light loads for the skew and phase figures
cup0 up0 0 7f
cupb0 upb0 0 7f
cdn0 dn0 0 7f
cdnb0 dnb0 0 7f
cup1 up1 0 7f
cupb1 upb1 0 7f
cdn1 dn1 0 7f
cdnb1 dnb1 0 7f
cup2 up2 0 7f
cupb2 upb2 0 7f
cdn2 dn2 0 7f
cdnb2 dnb2 0 7f
cup3 up3 0 7f
cupb3 upb3 0 7f
cdn3 dn3 0 7f
cdnb3 dnb3 0 7f

* in phase into the pump's steering gates and route
* The loads are fitted to the pulse heights that the pump bench's front end gives at tt with no reset
* delay, and up and upb carry more because they drive 8 um pmos.
vref4 ref4_src 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
vfb4 fb4_src 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
rref4 ref4_src ref4 200
rfb4 fb4_src fb4 200
x4 ref4 fb4 up4 upb4 dn4 dnb4 vdd 0 pfd
cup4 up4 0 19f
cupb4 upb4 0 19f
cdn4 dn4 0 16f
cdnb4 dnb4 0 16f

.option method=trap
.tran 2p 45n 0 2p

* pulse widths on the fourth reference cycle
.meas tran up_inphase_s trig v(up0) val={vdd/2} rise=4 targ v(up0) val={vdd/2} fall=4
.meas tran dn_inphase_s trig v(dn0) val={vdd/2} rise=4 targ v(dn0) val={vdd/2} fall=4
.meas tran up_plus20_s trig v(up1) val={vdd/2} rise=4 targ v(up1) val={vdd/2} fall=4
.meas tran dn_plus20_s trig v(dn1) val={vdd/2} rise=4 targ v(dn1) val={vdd/2} fall=4
.meas tran up_minus20_s trig v(up2) val={vdd/2} rise=4 targ v(up2) val={vdd/2} fall=4
.meas tran dn_minus20_s trig v(dn2) val={vdd/2} rise=4 targ v(dn2) val={vdd/2} fall=4
.meas tran up_plus1000_s trig v(up3) val={vdd/2} rise=4 targ v(up3) val={vdd/2} fall=4
.meas tran dn_plus1000_s trig v(dn3) val={vdd/2} rise=4 targ v(dn3) val={vdd/2} fall=4

* time within 2% of the rail into the pump's loads, which the pump needs before the reset
.meas tran up_flat_s trig v(up4) val={0.98*vdd} rise=4 targ v(up4) val={0.98*vdd} fall=4
.meas tran upb_flat_s trig v(upb4) val={0.02*vdd} fall=4 targ v(upb4) val={0.02*vdd} rise=4
.meas tran dn_flat_s trig v(dn4) val={0.98*vdd} rise=4 targ v(dn4) val={0.98*vdd} fall=4
.meas tran dnb_flat_s trig v(dnb4) val={0.02*vdd} fall=4 targ v(dnb4) val={0.02*vdd} rise=4
.meas tran up_loaded_s trig v(up4) val={vdd/2} rise=4 targ v(up4) val={vdd/2} fall=4
.meas tran dn_loaded_s trig v(dn4) val={vdd/2} rise=4 targ v(dn4) val={vdd/2} fall=4

* crossings of each output pair, both edges
.meas tran up_rise_skew_s trig v(up0) val={vdd/2} rise=4 targ v(upb0) val={vdd/2} fall=4
.meas tran up_fall_skew_s trig v(up0) val={vdd/2} fall=4 targ v(upb0) val={vdd/2} rise=4
.meas tran dn_rise_skew_s trig v(dn0) val={vdd/2} rise=4 targ v(dnb0) val={vdd/2} fall=4
.meas tran dn_fall_skew_s trig v(dn0) val={vdd/2} fall=4 targ v(dnb0) val={vdd/2} rise=4
.meas tran up_loaded_rise_skew_s trig v(up4) val={vdd/2} rise=4 targ v(upb4) val={vdd/2} fall=4
.meas tran up_loaded_fall_skew_s trig v(up4) val={vdd/2} fall=4 targ v(upb4) val={vdd/2} rise=4
.meas tran dn_loaded_rise_skew_s trig v(dn4) val={vdd/2} rise=4 targ v(dnb4) val={vdd/2} fall=4
.meas tran dn_loaded_fall_skew_s trig v(dn4) val={vdd/2} fall=4 targ v(dnb4) val={vdd/2} rise=4

.meas tran reset_ps param='max(up_inphase_s,dn_inphase_s)*1e12'
.meas tran reset_loaded_ps param='max(up_loaded_s,dn_loaded_s)*1e12'
.meas tran flat_ps param='min(min(up_flat_s,upb_flat_s),min(dn_flat_s,dnb_flat_s))*1e12'
.meas tran up_upb_skew_ps param='max(abs(up_rise_skew_s),abs(up_fall_skew_s))*1e12'
.meas tran dn_dnb_skew_ps param='max(abs(dn_rise_skew_s),abs(dn_fall_skew_s))*1e12'
.meas tran up_upb_loaded_skew_ps param='max(abs(up_loaded_rise_skew_s),abs(up_loaded_fall_skew_s))*1e12'
.meas tran dn_dnb_loaded_skew_ps param='max(abs(dn_loaded_rise_skew_s),abs(dn_loaded_fall_skew_s))*1e12'
.meas tran net_plus20_ps param='(up_plus20_s-dn_plus20_s)*1e12'
.meas tran net_minus20_ps param='(up_minus20_s-dn_minus20_s)*1e12'
.meas tran net_plus1000_ps param='(up_plus1000_s-dn_plus1000_s)*1e12'

.end
