trim_ends: the ring's supply sensitivity at trim 00000 and 11111 on the real ring path, for mismatch samples
.include ../spice/header.spice
.include ../spice/trim_dac.spice
.include ../spice/ring_bias.spice
.include ../spice/vco.spice
.include ../spice/d2s.spice
.include ../spice/divider.spice
.include ../spice/out_driver.spice

vsup vdd 0 {vdd}

* supply select, V2 only
vsel1 sel1_drive 0 pulse(0 0 1 40p 40p 1 2)
vsel2 sel2_drive 0 dc {vdd}
vsel3 sel3_drive 0 pulse(0 0 1 40p 40p 1 2)
rsel1 sel1_drive sel1 200
rsel2 sel2_drive sel2 200
rsel3 sel3_drive sel3 200

vctl vctrl 0 0.85
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vtrimlow trimlow 0 0
vtrim4 trim4 0 {vdd}
vratio0 ratio0 0 0
vratio1 ratio1 0 {vdd}
vstart start_drive 0 pulse({vdd} 0 2n 40p 40p 1 2)
rstart start_drive ring_start 200

* ring path as in pll_core
xheader sel1 sel2 sel3 vdd vddr 0 header
xdac trimlow trimlow trimlow trimlow trim4 band0 band1 band2 ring_ref vb vddr 0 trim_dac
xring_bias vctrl band0 band1 band2 ring_ref vbp diode_drain vddr 0 ring_bias
xvco vbp diode_drain vb band0 band1 band2 ring_start outp outn vddr 0 vco
xd2s_out outp outn clk_int vddr 0 d2s
xd2s_div outp outn div_clk vddr 0 d2s
xdiv div_clk ratio0 ratio1 fb vdd 0 divider
xdriver clk_int clk_out vdd 0 out_driver
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire estimates of pll_core
cw_outp outp 0 6f
cw_outn outn 0 6f
cw_vbp vbp 0 2f
cw_diode_drain diode_drain 0 2f
cw_vb vb 0 6f
cw_ring_ref ring_ref 0 6f
cw_vddr vddr 0 20f
cw_clk_int clk_int 0 8f
cw_div_clk div_clk 0 8f
cw_fb fb 0 20f
cw_vctrl vctrl 0 16f

.option method=trap

.control
set num_threads=1
set step = 10p
set start = 10n
let cycles = 16
let vnom = @vsup[dc]
let vmid = 0.474*vnom
set vhi = "$&vnom"

* results that outlive a run are made here, in the constant plot
let fscan = vector(8)
let best = 0
let miss = 0
let fstart = 0
let kslope = 0
let vlock = 0
let ffixed = 0
let flow = 0
let fhigh = 0
* a ring that stops leaves a reading unmade, and no sensitivity is printed after it
let misses = 0

* band scan at the preset, trim 10000 on V2
let band = 0
while band < 8
  if band - 2*floor(band/2) = 1
    alter vband0 dc=$vhi
  else
    alter vband0 dc=0
  end
  if floor(band/2) - 2*floor(band/4) = 1
    alter vband1 dc=$vhi
  else
    alter vband1 dc=0
  end
  if band >= 4
    alter vband2 dc=$vhi
  else
    alter vband2 dc=0
  end
  alter vctl dc=$&vmid
  tran 20p 30n 0 20p
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=1 td=6n > /dev/null
  meas tran tb when v(outp)=v(outn) rise=5 td=6n > /dev/null
  if ta <= 0 or tb <= ta
    let misses = misses + 1
  end
  let fscan[band] = 4/(tb-ta)/1e6
  let band = band + 1
end

* each target on the band nearest it at vmid
foreach target 800 600
  let best = 0
  let miss = 1e9
  let band = 0
  while band < 8
    let error = abs(ln(fscan[band]/$target))
    if error < miss
      let miss = error
      let best = band
    end
    let band = band + 1
  end
  if best - 2*floor(best/2) = 1
    alter vband0 dc=$vhi
  else
    alter vband0 dc=0
  end
  if floor(best/2) - 2*floor(best/4) = 1
    alter vband1 dc=$vhi
  else
    alter vband1 dc=0
  end
  if best >= 4
    alter vband2 dc=$vhi
  else
    alter vband2 dc=0
  end
  echo "band_{$target} = $&best"
  let fstart = fscan[best]
  let stop = 10n + 19/($target*1e6)
  set stop = "$&stop"

  * local slope from a second point 0.1 V up, then vctrl for the target at 10000
  alter vtrim4 dc=$vhi
  alter vtrimlow dc=0
  let vup = vmid + 0.1
  alter vctl dc=$&vup
  tran $step $stop 0 $step
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
  meas tran tb when v(outp)=v(outn) rise=17 td=$start > /dev/null
  if ta <= 0 or tb <= ta
    let misses = misses + 1
  end
  let fup = cycles/(tb-ta)/1e6
  let kslope = ln(fup/fstart)/0.1
  let vlock = vmid + ln($target/fstart)/kslope

  foreach code 00000 11111
    if $code = 00000
      alter vtrim4 dc=0
      alter vtrimlow dc=0
    else
      alter vtrim4 dc=$vhi
      alter vtrimlow dc=$vhi
    end

    * this code's own lock point, then vdd 1% down and up with vddr following
    alter vctl dc=$&vlock
    tran $step $stop 0 $step
    let ta = -1
    let tb = -1
    meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
    meas tran tb when v(outp)=v(outn) rise=17 td=$start > /dev/null
    if ta <= 0 or tb <= ta
      let misses = misses + 1
    end
    let ffixed = cycles/(tb-ta)/1e6
    let vcode = vlock + ln($target/ffixed)/kslope
    alter vctl dc=$&vcode
    foreach scale 0.99 1.01
      let vstep = $scale*vnom
      alter vsup dc=$&vstep
      tran $step $stop 0 $step
      let ta = -1
      let tb = -1
      meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
      meas tran tb when v(outp)=v(outn) rise=17 td=$start > /dev/null
      if ta <= 0 or tb <= ta
        let misses = misses + 1
      end
      if $scale = 0.99
        let flow = cycles/(tb-ta)/1e6
      else
        let fhigh = cycles/(tb-ta)/1e6
      end
    end
    alter vsup dc=$vhi
    let fmid = (fhigh + flow)/2
    let sens = (fhigh - flow)/fmid/0.02
    if misses = 0
      echo "sens_{$target}_trim{$code} = $&sens"
    end
  end
end
.endc
.end
