* behavioural oscillator and divider: f = fvco0 + kvco (vctrl - vlock), divided by ratio
.subckt behavioural_oscillator vctrl clk fb params: fvco0=800meg kvco=320meg vlock=0.85 ratio=8 vdd=1.8
aosc vctrl clk_d oscillator
adiv clk_d fb_d divider
aout [clk_d fb_d] [clk fb] to_analog
.model oscillator d_osc(cntl_array=[-1 3] freq_array=[{fvco0-kvco*(vlock+1)} {fvco0+kvco*(3-vlock)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model divider d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
.ends behavioural_oscillator
