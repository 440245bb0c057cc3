d2s: duty cycle and power at 800 MHz
.include ../spice/d2s.spice
.include ../spice/out_driver.spice

* separate supply for the d2s to read its own power
vsup vdd 0 {vdd}
vsupd vddd 0 {vdd}

* ring outputs, rounded full swing in antiphase
vringp ringp 0 sin(0.9 0.75 800meg 0 0 0)
vringn ringn 0 sin(0.9 0.75 800meg 0 0 180)
rringp ringp inp 1k
rringn ringn inn 1k

xd2s inp inn clk vddd 0 d2s

* output path load
xdrv clk clk_out vdd 0 out_driver
cload clk_out 0 200f

.option method=trap
.tran 25p 25n 0 25p

.control
run
* meas results go to /dev/null so that only the figures below are printed
let vsupply = v(vdd)[0]
let half = vsupply / 2
meas tran idd avg i(vsupd) from=12.5n to=25n > /dev/null
meas tran rise_a when v(clk)=$&half rise=1 td=12.5n > /dev/null
meas tran fall_a when v(clk)=$&half fall=1 td=$&rise_a > /dev/null
meas tran rise_b when v(clk)=$&half rise=1 td=$&fall_a > /dev/null
let duty_pct = (fall_a - rise_a) / (rise_b - rise_a) * 100
let power_uw = -idd * vsupply * 1e6

* input charge over one rising half cycle of each ring output
meas tran charge_p integ i(vringp) from=13.4375n to=14.0625n > /dev/null
meas tran charge_n integ i(vringn) from=12.8125n to=13.4375n > /dev/null
let cin_p_ff = -charge_p / 1.5 * 1e15
let cin_n_ff = -charge_n / 1.5 * 1e15
print duty_pct power_uw cin_p_ff cin_n_ff
.endc
.end
