* analog top of the clock multiplier
.subckt pll_core ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1
+ loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd vss

xbias vdd vss ibias_cp ibias_cmp bias
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb ibias_cp ibias_cmp loop_en pump_reset vctrl_preset vcp vctrl cmp_hi cmp_lo vdd vss charge_pump
xlf vctrl vss loop_filter
xheader sel1 sel2 sel3 vdd vddr vss header
xdac trim0 trim1 trim2 trim3 trim4 band0 band1 band2 ring_ref vb vddr vss trim_dac
xring_bias vctrl band0 band1 band2 ring_ref vbp diode_drain vddr vss ring_bias
xvco vbp diode_drain vb band0 band1 band2 ring_start outp outn vddr vss vco
* the converters sit on vddr, so their load on the ring moves with the supply that the trim sees
* and out_driver and the divider take their vddr-level outputs on vdd
xd2s_out outp outn clk_int vddr vss d2s
xd2s_div outp outn div_clk vddr vss d2s
xdiv div_clk ratio0 ratio1 fb vdd vss divider
xdriver clk_int clk_out vdd vss out_driver

* wire estimates, 0.2 fF per um of route
* detector to pump, 40 um each
Cw_up up vss 8f
Cw_upb upb vss 8f
Cw_dn dn vss 8f
Cw_dnb dnb vss 8f
* pump, filter and ring control, 80 um
Cw_vcp vcp vss 6f
Cw_vctrl vctrl vss 16f
* bias lines across the macro, 200 um
Cw_ibias_cp ibias_cp vss 40f
Cw_ibias_cmp ibias_cmp vss 40f
* ring taps to both converters, 30 um
Cw_outp outp vss 6f
Cw_outn outn vss 6f
* links from the ring's bias to the drawn ring, 10 um each, beside the vbp shield's end
Cw_vbp vbp vss 2f
Cw_diode_drain diode_drain vss 2f
Cw_vb vb vss 6f
Cw_ring_ref ring_ref vss 6f
Cw_vddr vddr vss 20f
Cw_clk_int clk_int vss 8f
Cw_div_clk div_clk vss 8f
* feedback back to the detector, 100 um
Cw_fb fb vss 20f
* pins to the blocks, 30 to 100 um
Cw_ref ref vss 12f
Cw_clk_out clk_out vss 10f
Cw_cmp_hi cmp_hi vss 12f
Cw_cmp_lo cmp_lo vss 12f
Cw_loop_en loop_en vss 12f
Cw_pump_reset pump_reset vss 12f
Cw_vctrl_preset vctrl_preset vss 12f
Cw_ring_start ring_start vss 16f
Cw_band0 band0 vss 16f
Cw_band1 band1 vss 16f
Cw_band2 band2 vss 16f
Cw_trim0 trim0 vss 10f
Cw_trim1 trim1 vss 10f
Cw_trim2 trim2 vss 10f
Cw_trim3 trim3 vss 10f
Cw_trim4 trim4 vss 10f
Cw_sel1 sel1 vss 10f
Cw_sel2 sel2 vss 10f
Cw_sel3 sel3 vss 10f
Cw_ratio0 ratio0 vss 12f
Cw_ratio1 ratio1 vss 12f
.ends pll_core
