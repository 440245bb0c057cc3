trim_dac: vb against code and vddr
.include ../spice/trim_dac.spice

* ideal sink stands in for the bias block, and vhdr for the header drop
vsup vdd 0 {vdd}
vhdr vdd vddr 0.04
ibdac ibias_dac 0 10u

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4_drive 0 dc 0 pulse(0 1.8 2n 40p 40p 1 2)
rtrim4 trim4_drive trim4 200

xdac trim0 trim1 trim2 trim3 trim4 ibias_dac vb vddr 0 trim_dac

* gates of the eight compensation pull-downs in the vco
cload vb 0 110f

.option method=trap

.control
set vhi = 1.8

* code 00000
op
let vb0 = 1000*v(vb)
let idd0 = 1e6*i(vhdr)
echo "vb_00000_mv = $&vb0"
echo "ivddr_00000_ua = $&idd0"

* code 00001
alter vtrim0 dc=$vhi
op
let vb1 = 1000*v(vb)
echo "vb_00001_mv = $&vb1"

* code 10000 at V1 and V3
alter vtrim0 dc=0
alter vtrim4 dc=$vhi
foreach drop 0.06 0.02
  alter vhdr dc=$drop
  op
  if $drop = 0.06
    let vb_v1 = v(vb)
    let idd_v1 = i(vhdr)
    let vddr_v1 = v(vddr)
    set vb_v1 = "$&vb_v1"
    set idd_v1 = "$&idd_v1"
    set vddr_v1 = "$&vddr_v1"
  end
end
let vb16 = 1000*(v(vb) + $vb_v1)/2
let gain = (v(vb) - $vb_v1)/(v(vddr) - $vddr_v1)
let elasticity = ((i(vhdr) - $idd_v1)/((i(vhdr) + $idd_v1)/2))/((v(vddr) - $vddr_v1)/((v(vddr) + $vddr_v1)/2))
echo "vb_10000_mv = $&vb16"
echo "vb_supply_gain_10000 = $&gain"
echo "ivddr_elasticity_10000 = $&elasticity"
alter vhdr dc=0.04

* code 11111
alter vtrim0 dc=$vhi
alter vtrim1 dc=$vhi
alter vtrim2 dc=$vhi
alter vtrim3 dc=$vhi
op
let vb31 = 1000*v(vb)
let idd31 = 1e6*i(vhdr)
echo "vb_11111_mv = $&vb31"
echo "ivddr_11111_ua = $&idd31"

* vb settling after a step from 00000 to 10000
alter vtrim0 dc=0
alter vtrim1 dc=0
alter vtrim2 dc=0
alter vtrim3 dc=0
tran 10p 40n
meas tran vb_final find v(vb) at=40n
meas tran vb_start find v(vb) at=1.9n
let band_low = vb_final - 0.01*(vb_final - vb_start)
meas tran t_out when v(vb)=band_low cross=last
let settle_ns = (t_out - 2n)*1e9
echo "vb_settle_ns = $&settle_ns"
.endc
.end
