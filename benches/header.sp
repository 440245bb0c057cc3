header: switch drops, V3 to V1 step and settling at 2 mA
.include ../spice/header.spice

vsup vdd 0 {vdd}

* make-before-break sequence V3, V1, V2 with 20 ns of overlap
vs1 s1 0 pwl(0 0 200n 0 200.04n {vdd} 420n {vdd} 420.04n 0)
vs2 s2 0 pwl(0 0 400n 0 400.04n {vdd})
vs3 s3 0 pwl(0 {vdd} 220n {vdd} 220.04n 0)
rs1 s1 sel1 200
rs2 s2 sel2 200
rs3 s3 sel3 200

xhead sel1 sel2 sel3 vdd vddr 0 header

* vco, its bias and trim_dac at 800 MHz, rounded up
iload vddr 0 2m

.option method=trap
.tran 20p 600n 0 20p

.control
run
* meas results go to /dev/null so that only the figures below are printed
meas tran vddr_v3_v avg v(vddr) from=180n to=200n > /dev/null
meas tran vddr_v1_v avg v(vddr) from=380n to=400n > /dev/null
meas tran vddr_v2_v avg v(vddr) from=580n to=600n > /dev/null
let vsupply = v(vdd)[0]
let drop_v1_mv = (vsupply - vddr_v1_v) * 1000
let drop_v2_mv = (vsupply - vddr_v2_v) * 1000
let drop_v3_mv = (vsupply - vddr_v3_v) * 1000
let step_mv = (vddr_v3_v - vddr_v1_v) * 1000
* last sample more than 1 mV away from the V1 level, counted from the sel3 release
let outside = (abs(v(vddr) - vddr_v1_v) gt 1m) * (time gt 220n) * (time lt 400n)
let settle_ns = (vecmax(outside * time) - 220n) * 1e9
print drop_v1_mv drop_v2_mv drop_v3_mv step_mv settle_ns
.endc
.end
