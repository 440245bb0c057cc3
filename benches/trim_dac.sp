trim_dac: vb against code and vddr, fed by the header and the ring's local reference
.include ../spice/header.spice
.include ../spice/trim_dac.spice
.include ../spice/ring_bias.spice
.include ../spice/vco.spice

vsup vdd 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
vsel3 sel3 0 0

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4_drive 0 dc 0 pulse(0 {vdd} 2n 40p 40p 1 2)
rtrim4 trim4_drive trim4 200

* the ring is held by ring_start, so that vb sees its eight pull-down gates and no ripple
vctl vctrl 0 0.85
vstart ring_start 0 {vdd}
xheader sel1 sel2 sel3 vdd vddr 0 header
xdac trim0 trim1 trim2 trim3 trim4 0 0 0 ring_ref vb vddr 0 trim_dac
xring_bias vctrl 0 0 0 ring_ref vbp diode_drain vddr 0 ring_bias
xvco vbp diode_drain vb 0 0 0 ring_start outp outn vddr 0 vco
cw_vb vb 0 6f
cw_ring_ref ring_ref 0 6f
cw_vddr vddr 0 20f

.option method=trap

.control
set num_threads=1
let vnom = @vsup[dc]
set vhi = "$&vnom"
let vb_v1 = 0
let vddr_v1 = 0

* code 00000
op
let vb0 = 1000*v(vb)
echo "vb_00000_mv = $&vb0"

* code 00001
alter vtrim0 dc=$vhi
op
let vb1 = 1000*v(vb)
echo "vb_00001_mv = $&vb1"

* code 10000 on V1 and V3
alter vtrim0 dc=0
alter vtrim4 dc=$vhi
alter vsel2 dc=0
alter vsel1 dc=$vhi
op
let vb_v1 = v(vb)
let vddr_v1 = v(vddr)
alter vsel1 dc=0
alter vsel3 dc=$vhi
op
let vb16 = 1000*(v(vb) + vb_v1)/2
let gain = (v(vb) - vb_v1)/(v(vddr) - vddr_v1)
echo "vb_10000_mv = $&vb16"
echo "vb_supply_gain_10000 = $&gain"
alter vsel3 dc=0
alter vsel2 dc=$vhi

* code 11111
alter vtrim0 dc=$vhi
alter vtrim1 dc=$vhi
alter vtrim2 dc=$vhi
alter vtrim3 dc=$vhi
op
let vb31 = 1000*v(vb)
echo "vb_11111_mv = $&vb31"

* vb settling after a step from 00000 to 10000
alter vtrim0 dc=0
alter vtrim1 dc=0
alter vtrim2 dc=0
alter vtrim3 dc=0
alter vtrim4 dc=0
tran 10p 40n
meas tran vb_final find v(vb) at=40n > /dev/null
meas tran vb_start find v(vb) at=1.9n > /dev/null
let band_low = vb_final - 0.01*(vb_final - vb_start)
meas tran t_out when v(vb)=band_low cross=last > /dev/null
let settle_ns = (t_out - 2n)*1e9
echo "vb_settle_ns = $&settle_ns"
.endc
.end
