vco and trim_dac: range, tuning slope, supply sensitivity and start-up
.include ../spice/vco.spice
.include ../spice/trim_dac.spice

* ideal current sinks stand in for the bias block, and vhdr for the header drop
vsup vdd 0 {vdd}
vhdr vdd vddr 0.04
ibvco ibias_vco 0 20u
ibdac ibias_dac 0 10u

* controls
vctl vctrl 0 0.85
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vtrimlow trimlow 0 0
vtrim4 trim4 0 0
vstart start_drive 0 pulse(1.8 0 0.3n 40p 40p 1 2)
rstart start_drive ring_start 200

xvco vctrl ibias_vco vb band0 band1 band2 ring_start outp outn vddr 0 vco
xdac trimlow trimlow trimlow trimlow trim4 ibias_dac vb vddr 0 trim_dac

* two d2s inputs on each output
cload_p outp 0 12f
cload_n outn 0 12f

.option method=trap

.control
set vhi = 1.8

* top band, V1, strongest trim
alter vband0 dc=$vhi
alter vband1 dc=$vhi
alter vband2 dc=$vhi
alter vtrimlow dc=$vhi
alter vtrim4 dc=$vhi
alter vctl dc=1.2
alter vhdr dc=0.06
tran 12p 10n 0 12p
meas tran ta when v(outp)=v(outn) rise=2 td=3n
meas tran tb when v(outp)=v(outn) rise=8 td=3n
let fmax = 6/(tb-ta)/1e6
echo "fmax_mhz = $&fmax"

* bottom band, trim off
alter vband0 dc=0
alter vband1 dc=0
alter vband2 dc=0
alter vtrimlow dc=0
alter vtrim4 dc=0
alter vctl dc=0.5
alter vhdr dc=0.04
tran 20p 28n 0 20p
meas tran ta when v(outp)=v(outn) rise=2 td=4n
meas tran tb when v(outp)=v(outn) rise=6 td=4n
let fmin = 4/(tb-ta)/1e6
echo "fmin_mhz = $&fmin"

* band ends at trim 10000, for the least overlap
alter vtrim4 dc=$vhi
set overlap = 1000
set first = 1
foreach b2 0 $vhi
  alter vband2 dc=$b2
  foreach b1 0 $vhi
    alter vband1 dc=$b1
    foreach b0 0 $vhi
      alter vband0 dc=$b0
      alter vctl dc=0.5
      tran 20p 28n 0 20p
      meas tran ta when v(outp)=v(outn) rise=2 td=4n
      meas tran tb when v(outp)=v(outn) rise=6 td=4n
      let flow = 4/(tb-ta)/1e6
      set flow = "$&flow"
      alter vctl dc=1.2
      tran 20p 20n 0 20p
      meas tran ta when v(outp)=v(outn) rise=2 td=4n
      meas tran tb when v(outp)=v(outn) rise=6 td=4n
      let fhigh = 4/(tb-ta)/1e6
      if $first = 0
        let width = fhigh - $flow
        if $prevhigh - $prevlow < width
          let width = $prevhigh - $prevlow
        end
        let share = 100*($prevhigh - $flow)/width
        if share < $overlap
          set overlap = "$&share"
        end
      end
      set first = 0
      set prevlow = $flow
      set prevhigh = "$&fhigh"
    end
  end
end
echo "band_overlap_pct = $overlap"

* 800 MHz point: band 101 at 0.8 V
alter vband0 dc=$vhi
alter vband1 dc=0
alter vband2 dc=$vhi
alter vctl dc=0.75
tran 20p 18n 0 20p
meas tran ta when v(outp)=v(outn) rise=2 td=4n
meas tran tb when v(outp)=v(outn) rise=6 td=4n
let fslow = 4/(tb-ta)/1e6
set fslow = "$&fslow"
alter vctl dc=0.85
tran 20p 18n 0 20p
meas tran ta when v(outp)=v(outn) rise=2 td=4n
meas tran tb when v(outp)=v(outn) rise=6 td=4n
let ffast = 4/(tb-ta)/1e6
set ffast = "$&ffast"
alter vctl dc=0.8

* supply steps V1 to V3 at trim 00000, 10000 and 11111
foreach point 800 600
  if $point = 600
    alter vband0 dc=$vhi
    alter vband1 dc=$vhi
    alter vband2 dc=0
    alter vctl dc=0.85
  end
  foreach code 00000 10000 11111
    if $code = 00000
      alter vtrim4 dc=0
      alter vtrimlow dc=0
    end
    if $code = 10000
      alter vtrim4 dc=$vhi
      alter vtrimlow dc=0
    end
    if $code = 11111
      alter vtrim4 dc=$vhi
      alter vtrimlow dc=$vhi
    end
    alter vhdr dc=0.06
    tran 20p 18n 0 20p
    meas tran ta when v(outp)=v(outn) rise=2 td=4n
    meas tran tb when v(outp)=v(outn) rise=6 td=4n
    let fv1 = 4/(tb-ta)/1e6
    let vv1 = v(vddr)[0]
    set fv1 = "$&fv1"
    set vv1 = "$&vv1"
    alter vhdr dc=0.02
    tran 20p 18n 0 20p
    meas tran ta when v(outp)=v(outn) rise=2 td=4n
    meas tran tb when v(outp)=v(outn) rise=6 td=4n
    meas tran ivddr avg i(vhdr) from=4n to=18n
    let fv3 = 4/(tb-ta)/1e6
    let vv3 = v(vddr)[0]
    let fmid = (fv3 + $fv1)/2
    let sens = ((fv3 - $fv1)/fmid)/((vv3 - $vv1)/((vv3 + $vv1)/2))
    echo "sens_{$point}_trim{$code} = $&sens"
    if $code = 00000
      set fzero = "$&fmid"
      set szero = "$&sens"
    end
    if $code = 10000
      if $point = 800
        let kslope = ($ffast - $fslow)/0.1/fmid
        let ima = 1000*ivddr
        echo "freq_800_trim10000_mhz = $&fmid"
        echo "k_800_per_v = $&kslope"
        echo "ivddr_800_ma = $&ima"
      end
    end
    if $code = 11111
      let pull = fmid/$fzero
      let step = ($szero - sens)/31
      echo "pull_{$point}_ratio = $&pull"
      echo "trim_step_{$point}_per_lsb = $&step"
    end
  end
end
alter vhdr dc=0.04

* start-up from every node at 0 V, ring_start pulsed at 15 ns
alter vband0 dc=$vhi
alter vband1 dc=0
alter vband2 dc=$vhi
alter vtrim4 dc=$vhi
alter vtrimlow dc=0
alter @vstart[pulse] [ 0 1.8 15n 40p 40p 2n 100n ]
tran 20p 30n 0 20p uic
meas tran swing_before pp v(outp) from=8n to=14n
meas tran ta when v(outp)=v(outn) rise=2 td=19n
meas tran tb when v(outp)=v(outn) rise=6 td=19n
let swing_mv = 1000*swing_before
let fstart = 4/(tb-ta)/1e6
echo "startup_swing_before_mv = $&swing_mv"
echo "startup_freq_mhz = $&fstart"
.endc
.end
