out_driver: duty cycle, edges and power into 200 fF
.include ../spice/d2s.spice
.include ../spice/out_driver.spice

* separate supply for the driver to read its own power
vsup vdd 0 {vdd}
vsupo vddo 0 {vdd}

* 800 MHz ring outputs through a d2s
* a sine pair with the swing of the ring's outputs, so the d2s works as in the core
vringp ringp 0 sin(0.84 0.78 800meg 0 0 0)
vringn ringn 0 sin(0.84 0.78 800meg 0 0 180)
rringp ringp inp 1k
rringn ringn inn 1k
xd2s inp inn clk vdd 0 d2s
xdrv clk clk_out vddo 0 out_driver
cload clk_out 0 200f

* the same path at 1 GHz
vfastp fastp 0 sin(0.84 0.78 1g 0 0 0)
vfastn fastn 0 sin(0.84 0.78 1g 0 0 180)
rfastp fastp inp_fast 1k
rfastn fastn inn_fast 1k
xd2s_fast inp_fast inn_fast clk_fast vdd 0 d2s
xdrv_fast clk_fast out_fast vdd 0 out_driver
cload_fast out_fast 0 200f

.option method=trap
.tran 20p 25n 0 20p

.control
run
* meas results go to /dev/null so that only the figures below are printed
let vsupply = v(vdd)[0]
let half = vsupply / 2
let low = vsupply * 0.1
let high = vsupply * 0.9

meas tran idd avg i(vsupo) from=12.5n to=25n > /dev/null
let power_mw = -idd * vsupply * 1e3

meas tran rise_a when v(clk_out)=$&half rise=1 td=12.5n > /dev/null
meas tran fall_a when v(clk_out)=$&half fall=1 td=$&rise_a > /dev/null
meas tran rise_b when v(clk_out)=$&half rise=1 td=$&fall_a > /dev/null
let duty_pct = (fall_a - rise_a) / (rise_b - rise_a) * 100

meas tran in_rise_a when v(clk)=$&half rise=1 td=12.5n > /dev/null
meas tran in_fall_a when v(clk)=$&half fall=1 td=$&in_rise_a > /dev/null
meas tran in_rise_b when v(clk)=$&half rise=1 td=$&in_fall_a > /dev/null
let input_duty_pct = (in_fall_a - in_rise_a) / (in_rise_b - in_rise_a) * 100

meas tran edge_rise trig v(clk_out) val=$&low rise=1 td=12.5n targ v(clk_out) val=$&high rise=1 td=12.5n > /dev/null
meas tran edge_fall trig v(clk_out) val=$&high fall=1 td=12.5n targ v(clk_out) val=$&low fall=1 td=12.5n > /dev/null
let rise_ps = edge_rise * 1e12
let fall_ps = edge_fall * 1e12

meas tran fast_rise_a when v(out_fast)=$&half rise=1 td=12.5n > /dev/null
meas tran fast_fall_a when v(out_fast)=$&half fall=1 td=$&fast_rise_a > /dev/null
meas tran fast_rise_b when v(out_fast)=$&half rise=1 td=$&fast_fall_a > /dev/null
let duty_1ghz_pct = (fast_fall_a - fast_rise_a) / (fast_rise_b - fast_rise_a) * 100

* input charge of the d2s over one rising half cycle of each ring output
meas tran charge_p integ i(vringp) from=13.4375n to=14.0625n > /dev/null
meas tran charge_n integ i(vringn) from=12.8125n to=13.4375n > /dev/null
let cin_p_ff = -charge_p / 1.56 * 1e15
let cin_n_ff = -charge_n / 1.56 * 1e15

print duty_pct input_duty_pct rise_ps fall_ps power_mw duty_1ghz_pct cin_p_ff cin_n_ff
.endc
.end
