* behavioural loop at N = 8
.param vdd=1.8 icp=64u r1=9k c1=50p c2=1p
.param fref=100meg ratio=8 fvco0=800meg kvco=320meg vlock=0.85 vstart=0.85
.param pre=1 ref_delay=1 close=1 stop=2u

* reference: one clearing pulse at pre, then periodic from ref_delay
vpre ref_pre 0 pulse(0 {vdd} {pre} 40p 40p 2n 1)
vref ref ref_pre pulse(0 {vdd} {ref_delay} 40p 40p {0.5/fref-40p} {1/fref})
vloop loop_en 0 pwl(0 0 {close} 0 {close+50p} 1)
aref_in [ref] [ref_d] to_digital

* detector: two flip-flops, and a reset 200 ps after both are set
aone one high
aup_ff one ref_d NULL reset up upb detector_ff
adn_ff one fb_d NULL reset dn dnb detector_ff
aboth [up dn] reset reset_gate
aout [up dn] [up_a dn_a] to_analog

* pump and filter
bpump 0 vctrl i={icp}*(v(up_a)-v(dn_a))/{vdd}*v(loop_en)
rfilter vctrl zero {r1}
cfilter1 zero 0 {c1}
cfilter2 vctrl 0 {c2}

* oscillator and divider
.include oscillator.sp
xosc vctrl clk_a fb behavioural_oscillator fvco0={fvco0} kvco={kvco} vlock={vlock} ratio={ratio} vdd={vdd}
afb_in [fb] [fb_d] to_digital

.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
.model high d_pullup(load=1e-15)
.model detector_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model reset_gate d_and(rise_delay=200p fall_delay=1p)

.ic v(vctrl)={vstart} v(zero)={vstart}
.option method=trap reltol=1e-4
.tran 10p {stop} 0 10p
.control
set wr_singlescale
set wr_vecnames
run
let ref = v(ref)
let fb = v(fb)
let clk_out = v(clk_a)
let vctrl = v(vctrl)
let supply = 0*v(vctrl)
wrdata loop.txt ref fb clk_out vctrl supply
.endc
.end
