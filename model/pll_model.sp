* behavioural model of pll_core
.subckt pll_model ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1
+ loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd vss
+ params:
+ f_low0=358.4meg f_low1=396.1meg f_low2=444.0meg f_low3=502.3meg f_low4=582.4meg f_low5=683.2meg f_low6=827.8meg f_low7=1016.9meg
+ f_mid0=417.1meg f_mid1=461.2meg f_mid2=517.2meg f_mid3=585.5meg f_mid4=679.8meg f_mid5=797.9meg f_mid6=965.8meg f_mid7=1183.6meg
+ f_high0=482.4meg f_high1=533.7meg f_high2=599.0meg f_high3=678.1meg f_high4=789.0meg f_high5=925.8meg f_high6=1122.2meg f_high7=1369.1meg
+ v_low=0.5 v_mid=0.85 v_high=1.2 vdd_ref=1.8 vddr_ref=1.762
+ sens0=0.43 sens_step=-0.0197 sens_vdd=0 sens_fast=0 sens_tau=3n pull=-0.00494 pull_curve=0 latched=1
+ sens_band_low=3 sens_band_high=5
+ sens_low0=0 sens_low8=0 sens_low12=0 sens_low16=0 sens_low20=0 sens_low24=0 sens_low31=0
+ sens_high0=0 sens_high6=0 sens_high7=0 sens_high8=0 sens_high9=0 sens_high14=0 sens_high15=0
+ sens_high16=0 sens_high17=0 sens_high22=0 sens_high23=0 sens_high24=0 sens_high25=0 sens_high31=0
+ icp=64u pulse_ratio=1 charge_offset=0 charge_excess=0 charge_centre=0 charge_width=10p
+ rfilter=9k c1=50p c2=1p cvcp=89f cp_floor=0.3 cp_headroom=0.4
+ ron=1.3k rmid=4.1k vmid_ratio=0.474 buffer_offset=0 window=0.1
+ drop1=58m drop2=38m drop3=19m iring=1.9m cdec=20p header_tau=0.5n
+ reset_delay=200p gate_delay=1p

* oscillator
nring vctrl vddr vdd band0 band1 band2 trim0 trim1 trim2 trim3 trim4 ring_start phase ring frequency started lag vss ring_model
cphase phase vss 1p
cstarted started vss 1p
clag lag vss {sens_tau*1m}
.model ring_model ring_oscillator
+ f_low0={f_low0} f_low1={f_low1} f_low2={f_low2} f_low3={f_low3} f_low4={f_low4} f_low5={f_low5}
+ f_low6={f_low6} f_low7={f_low7} f_mid0={f_mid0} f_mid1={f_mid1} f_mid2={f_mid2} f_mid3={f_mid3}
+ f_mid4={f_mid4} f_mid5={f_mid5} f_mid6={f_mid6} f_mid7={f_mid7} f_high0={f_high0} f_high1={f_high1}
+ f_high2={f_high2} f_high3={f_high3} f_high4={f_high4} f_high5={f_high5} f_high6={f_high6} f_high7={f_high7}
+ v_low={v_low} v_mid={v_mid} v_high={v_high} vdd_ref={vdd_ref} vddr_ref={vddr_ref} sens0={sens0}
+ sens_step={sens_step} sens_vdd={sens_vdd} sens_fast={sens_fast} pull={pull} pull_curve={pull_curve}
+ latched={latched}
+ sens_band_low={sens_band_low} sens_band_high={sens_band_high} sens_low0={sens_low0} sens_low8={sens_low8} sens_low12={sens_low12}
+ sens_low16={sens_low16} sens_low20={sens_low20} sens_low24={sens_low24} sens_low31={sens_low31} sens_high0={sens_high0}
+ sens_high6={sens_high6} sens_high7={sens_high7} sens_high8={sens_high8} sens_high9={sens_high9} sens_high14={sens_high14}
+ sens_high15={sens_high15} sens_high16={sens_high16} sens_high17={sens_high17} sens_high22={sens_high22} sens_high23={sens_high23}
+ sens_high24={sens_high24} sens_high25={sens_high25} sens_high31={sens_high31}

* header
* Each switch conductance gives exactly its drop at vdd_ref with the ring drawn as a resistive load.
* The select lines reach the switches through header_tau, the gate drivers' delay.
rsel1 sel1 gate1 1k
csel1 gate1 vss {header_tau/1k}
rsel2 sel2 gate2 1k
csel2 gate2 vss {header_tau/1k}
rsel3 sel3 gate3 1k
csel3 gate3 vss {header_tau/1k}
bheader vdd vddr i=(v(vdd)-v(vddr))*(1u
+ + {iring*(vdd_ref-drop1)/(vdd_ref-drop2)/drop1}*0.5*(1+tanh((v(gate1)-v(vdd)/2)/0.05))
+ + {iring*(vdd_ref-drop2)/(vdd_ref-drop2)/drop2}*0.5*(1+tanh((v(gate2)-v(vdd)/2)/0.05))
+ + {iring*(vdd_ref-drop3)/(vdd_ref-drop2)/drop3}*0.5*(1+tanh((v(gate3)-v(vdd)/2)/0.05)))
rring vddr vss {(vdd_ref-drop2)/iring}
cdecouple vddr vss {cdec}

* detector, reset path delayed
aref [ref] [ref_d] pin_in
aone one high
aup_ff one ref_d NULL reset up upb detector_ff
adn_ff one fb_d NULL reset dn dnb detector_ff
aboth [up dn] reset reset_gate

* pump
apump [up dn] [up_a dn_a] pump_drive
xpump up_a dn_a vcp vdd vss pump_charge icp={icp} pulse_ratio={pulse_ratio} charge_offset={charge_offset}
+ charge_excess={charge_excess} charge_centre={charge_centre} charge_width={charge_width}
+ overlap={reset_delay+gate_delay} cp_floor={cp_floor} cp_headroom={cp_headroom}
cpump vcp vss {cvcp}

* loop, reset and preset gates
bloop vcp vctrl i=(v(vcp)-v(vctrl))*(1p+0.5*(1+tanh((v(loop_en)-v(vdd)/2)/0.05))/{ron})
bbuffer vbuf vss v=v(vctrl)+{buffer_offset}
breset vcp vbuf i=(v(vcp)-v(vbuf))*(1p+0.5*(1+tanh((v(pump_reset)-v(vdd)/2)/0.05))/{ron})
bpreset vctrl vss i=(v(vctrl)-{vmid_ratio}*v(vdd))*0.5*(1+tanh((v(vctrl_preset)-v(vdd)/2)/0.05))/({ron+rmid})

* filter
rfilter vctrl zero {rfilter}
cfilter1 zero vss {c1}
cfilter2 vctrl vss {c2}

* window comparators
bhigh high_out vss v=v(vdd)*0.5*(1+tanh((v(vcp)-v(vbuf)-{window})/2m))
rhigh high_out cmp_hi 1k
blow low_out vss v=v(vdd)*0.5*(1+tanh((v(vbuf)-v(vcp)-{window})/2m))
rlow low_out cmp_lo 1k

* divider by 6, 7 or 8 on ratio codes 0, 1 and 2
aring [ring] [ring_d] ring_in
aratio [ratio0 ratio1] [code0 code1] pin_in
adivide6 ring_d count6 divide6
adivide7 ring_d count7 divide7
adivide8 ring_d count8 divide8
anot0 code0 code0b inverter
anot1 code1 code1b inverter
apick6 [count6 code0b code1b] fb6 and_gate
apick7 [count7 code0 code1b] fb7 and_gate
apick8 [count8 code1] fb8 and_gate
amerge [fb6 fb7 fb8] fb_d or_gate

* outputs
aout [fb_d] [fb] pin_out
bclock clk_out vss v=v(vdd)*0.5*(1+v(ring))

.model pin_in adc_bridge(in_low={vdd_ref/2} in_high={vdd_ref/2} rise_delay={gate_delay} fall_delay={gate_delay})
.model ring_in adc_bridge(in_low=0 in_high=0 rise_delay={gate_delay} fall_delay={gate_delay})
.model pin_out dac_bridge(out_low=0 out_high={vdd_ref} t_rise={gate_delay} t_fall={gate_delay})
.model pump_drive dac_bridge(out_low=0 out_high=1 t_rise={gate_delay} t_fall={gate_delay})
.model high d_pullup(load=1e-15)
.model detector_ff d_dff(clk_delay={gate_delay} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay} ic=0)
.model reset_gate d_and(rise_delay={reset_delay} fall_delay={gate_delay})
.model divide6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay={gate_delay} fall_delay={gate_delay})
.model divide7 d_fdiv(div_factor=7 high_cycles=3 i_count=0 rise_delay={gate_delay} fall_delay={gate_delay})
.model divide8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={gate_delay} fall_delay={gate_delay})
.model inverter d_inverter(rise_delay={gate_delay} fall_delay={gate_delay})
.model and_gate d_and(rise_delay={gate_delay} fall_delay={gate_delay})
.model or_gate d_or(rise_delay={gate_delay} fall_delay={gate_delay})
.ends pll_model

* Charge per reference cycle, with up leading dn by lead (s):
*   Q = charge_offset + pulse_ratio icp lead + charge_excess tanh((lead - charge_centre) / charge_width)
* pulse_ratio icp is the current of a long pulse. The offset and the tanh step are the excess charge
* of the short pulses near zero error, and they flow while up and dn are both high.
.subckt pump_charge up_a dn_a vcp vdd vss
+ params: icp=64u pulse_ratio=1 charge_offset=0 charge_excess=0 charge_centre=0 charge_width=10p overlap=201p
+ cp_floor=0.3 cp_headroom=0.4

* lead in ns on span
* span integrates up less dn, holds while both are high and clears in 50 ps once both are low
bspan vss span i=1m*(v(up_a)-v(dn_a)) - 20m*v(span)*(1-v(up_a))*(1-v(dn_a))
cspan span vss 1p

* compliance at both ends
bheadroom headroom vss v=0.5*(1+tanh((v(vdd)-{cp_headroom}-v(vcp))/0.03))
bfloor floor vss v=0.5*(1+tanh((v(vcp)-{cp_floor})/0.03))

bpulse vss vcp i={icp*pulse_ratio}*(v(up_a)*v(headroom) - v(dn_a)*v(floor))
bexcess vss vcp i=v(up_a)*v(dn_a)*v(headroom)*v(floor)/{overlap}
+ *({charge_offset} + {charge_excess}*tanh((1e-9*v(span)-{charge_centre})/{charge_width}))
.ends pump_charge
