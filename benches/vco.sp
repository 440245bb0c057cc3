vco: supply sensitivity, trim pull, range, reference settling and step phase on the real ring path
.include ../spice/header.spice
.include ../spice/trim_dac.spice
.include ../spice/ring_bias.spice
.include ../spice/vco.spice
.include ../spice/d2s.spice
.include ../spice/divider.spice
.include ../spice/out_driver.spice

vsup vdd 0 {vdd}

* vddr is tied to vhold only for the runs that move vdd alone
vhold hold 0 {vdd}
rhold hold vddr 1e12

* supply select, sel1 and sel3 are pulses so that the header step can be made before break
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
* the offset current is read where all of it reaches vbp, in the legs' cascode, since the follower's source
* carries only part of it
.save all @m.xring_bias.xmoc.msky130_fd_pr__nfet_03v3_nvt[id]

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
let fzero = 0
let szero = 0
let flow = 0
let fhigh = 0
let vrlow = 0
let vrhigh = 0
let settle = 0
let band800 = 0
let vlock800 = 0
let szero_least = 1e9
let sfull_most = -1e9
let pull_least = 1e9
let lsb_most = -1e9
let vddonly_worst = 0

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
  meas tran ta when v(outp)=v(outn) rise=1 td=6n > /dev/null
  meas tran tb when v(outp)=v(outn) rise=5 td=6n > /dev/null
  let fscan[band] = 4/(tb-ta)/1e6
  let band = band + 1
end

* each target on the band that the band search would pick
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
  meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
  meas tran tb when v(outp)=v(outn) rise=17 td=$start > /dev/null
  let fup = cycles/(tb-ta)/1e6
  let kslope = ln(fup/fstart)/0.1
  let vlock = vmid + ln($target/fstart)/kslope
  echo "k_{$target}_per_v = $&kslope"
  if $target = 800
    let band800 = best
    let vlock800 = vlock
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

    * frequency at the 10000 lock point, for the pull
    alter vctl dc=$&vlock
    tran $step $stop 0 $step
    meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
    meas tran tb when v(outp)=v(outn) rise=17 td=$start > /dev/null
    let ffixed = cycles/(tb-ta)/1e6
    if $code = 00000
      let fzero = ffixed
    end
    if $code = 11111
      let pull = ffixed/fzero
      echo "pull_{$target}_ratio = $&pull"
      if pull < pull_least
        let pull_least = pull
      end
    end

    * this code's own lock point, then vdd 1% down and up with vddr following
    let vcode = vlock + ln($target/ffixed)/kslope
    alter vctl dc=$&vcode
    foreach scale 0.99 1.01
      let vstep = $scale*vnom
      alter vsup dc=$&vstep
      tran $step $stop 0 $step
      meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
      meas tran tb when v(outp)=v(outn) rise=17 td=$start > /dev/null
      meas tran vr avg v(vddr) from=$start to=$stop > /dev/null
      if $scale = 0.99
        let flow = cycles/(tb-ta)/1e6
        let vrlow = vr
      else
        let fhigh = cycles/(tb-ta)/1e6
        let vrhigh = vr
      end
    end
    let fmid = (fhigh + flow)/2
    let sens = (fhigh - flow)/fmid/0.02
    echo "freq_{$target}_trim{$code}_mhz = $&fmid"
    echo "sens_{$target}_trim{$code} = $&sens"
    if $code = 00000
      let szero = sens
      if sens < szero_least
        let szero_least = sens
      end
    end
    if $code = 11111
      let lsb = (szero - sens)/31
      echo "trim_step_{$target}_per_lsb = $&lsb"
      if sens > sfull_most
        let sfull_most = sens
      end
      if lsb > lsb_most
        let lsb_most = lsb
      end
    end

    * vdd alone, vddr held at the mean of the two runs above
    let vheld = (vrhigh + vrlow)/2
    alter vhold dc=$&vheld
    alter rhold 1m
    foreach scale 0.99 1.01
      let vstep = $scale*vnom
      alter vsup dc=$&vstep
      tran $step $stop 0 $step
      meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
      meas tran tb when v(outp)=v(outn) rise=17 td=$start > /dev/null
      if $scale = 0.99
        let flow = cycles/(tb-ta)/1e6
      else
        let fhigh = cycles/(tb-ta)/1e6
      end
    end
    let fmid = (fhigh + flow)/2
    let vddonly = (fhigh - flow)/fmid/0.02
    echo "sens_vdd_only_{$target}_trim{$code} = $&vddonly"
    if abs(vddonly) > vddonly_worst
      let vddonly_worst = abs(vddonly)
    end
    alter rhold 1e12
    alter vsup dc=$vhi
  end
end

* worst of both targets
echo "sens_trim00000_least = $&szero_least"
echo "sens_trim11111_most = $&sfull_most"
echo "pull_least_ratio = $&pull_least"
echo "trim_step_most_per_lsb = $&lsb_most"
echo "sens_vdd_only_worst = $&vddonly_worst"

* header steps at 800 MHz, V3 to V1 at 16 ns and back at 60 ns, each made before break
alter vtrim4 dc=$vhi
alter vtrimlow dc=0
if band800 - 2*floor(band800/2) = 1
  alter vband0 dc=$vhi
else
  alter vband0 dc=0
end
if floor(band800/2) - 2*floor(band800/4) = 1
  alter vband1 dc=$vhi
else
  alter vband1 dc=0
end
if band800 >= 4
  alter vband2 dc=$vhi
else
  alter vband2 dc=0
end
alter vctl dc=$&vlock800
alter vsel2 dc=0
alter @vsel3[pulse] [ $vhi 0 16n 40p 40p 44n 1 ]
alter @vsel1[pulse] [ 0 $vhi 15n 40p 40p 46n 1 ]
foreach code 10000 00000
  if $code = 00000
    alter vtrim4 dc=0
  end
  tran $step 94n 0 $step

  * reference settling after the first step
  if $code = 10000
    meas tran offset_end avg @m.xring_bias.xmoc.msky130_fd_pr__nfet_03v3_nvt[id] from=50n to=60n > /dev/null
    meas tran vg_end avg v(xdac.vg) from=50n to=60n > /dev/null
    meas tran offset_before avg @m.xring_bias.xmoc.msky130_fd_pr__nfet_03v3_nvt[id] from=10n to=15n > /dev/null
    meas tran vg_before avg v(xdac.vg) from=10n to=15n > /dev/null
    * two ring periods a window, and a window counts to its centre while the offset current is 0.1% or more
    * from its final value or vg is 0.2 mV or more from its own (about 0.15% of the dac's unit current)
    let settle = 0
    let tw = 16n
    while tw < 48n
      let tnext = tw + 2.5n
      meas tran offset_w avg @m.xring_bias.xmoc.msky130_fd_pr__nfet_03v3_nvt[id] from=$&tw to=$&tnext > /dev/null
      meas tran vg_w avg v(xdac.vg) from=$&tw to=$&tnext > /dev/null
      if abs(offset_w - offset_end) > 0.001*offset_end
        let settle = tw + 1.25n - 16n
      end
      if abs(vg_w - vg_end) > 0.2m
        let settle = tw + 1.25n - 16n
      end
      let tw = tw + 0.5n
    end
    let offset_step = 100*(offset_end - offset_before)/offset_before
    let vg_step = 1000*(vg_end - vg_before)
    let settle_ns = settle*1e9
    echo "offset_step_pct = $&offset_step"
    echo "vg_step_mv = $&vg_step"
    echo "reference_settle_ns = $&settle_ns"
  end

  * phase gained over the settled response after each step
  * Each step is placed at the centroid of vddr's transition, so a ring whose bias followed vddr at once reads zero.
  * The fitted windows end before V1 turns on at 15 ns and before V3 returns at 60 ns, and the later two start
  * 20 ns after a step, when under about 2 ps of vb's lag is left at ss_hot.
  compose window_start values 10n 36n 80n
  compose window_stop values 14.9n 59.9n 92n
  let crossings = vector(100)
  let count = 0
  let first = window_start[0]
  let crossing = 0
  while crossing < window_stop[2]
    let rank = count + 1
    let crossing = 0
    meas tran crossing when v(outp)=v(outn) rise=$&rank td=$&first > /dev/null
    if crossing <= 0
      break
    end
    if count >= 100
      break
    end
    let crossings[count] = crossing
    let count = count + 1
  end

  * a line through the crossings of each window, and vddr's mean over it
  let slope = vector(3)
  let intercept = vector(3)
  let level = vector(3)
  let usable = 1
  let w = 0
  while w < 3
    let n = 0
    let mean_k = 0
    let mean_t = 0
    let k = 0
    while k < count
      if crossings[k] >= window_start[w] and crossings[k] <= window_stop[w]
        let n = n + 1
        let mean_k = mean_k + k
        let mean_t = mean_t + crossings[k]
      end
      let k = k + 1
    end
    if n < 3
      let usable = 0
      break
    end
    let mean_k = mean_k/n
    let mean_t = mean_t/n
    let sum_kt = 0
    let sum_kk = 0
    let k = 0
    while k < count
      if crossings[k] >= window_start[w] and crossings[k] <= window_stop[w]
        let sum_kt = sum_kt + (k - mean_k)*(crossings[k] - mean_t)
        let sum_kk = sum_kk + (k - mean_k)^2
      end
      let k = k + 1
    end
    let slope[w] = sum_kt/sum_kk
    let intercept[w] = mean_t - slope[w]*mean_k
    let from = window_start[w]
    let to = window_stop[w]
    meas tran supply avg v(vddr) from=$&from to=$&to > /dev/null
    let level[w] = supply
    let w = w + 1
  end

  * offset of the late line from the settled period's line through the step's phase
  if usable
    let gained = vector(2)
    let j = 0
    while j < 2
      let from = window_stop[j]
      let to = window_start[j + 1]
      meas tran area integ v(vddr) from=$&from to=$&to > /dev/null
      let moment = (area - level[j + 1]*(to - from))/(level[j] - level[j + 1])
      let step_time = from + moment
      let step_rank = (step_time - intercept[j])/slope[j]
      let gained[j] = 1e12*(step_time - intercept[j + 1] - slope[j + 1]*step_rank)
      let j = j + 1
    end
    let toward_v1 = gained[0]
    let toward_v3 = gained[1]
    let worst = abs(toward_v1)
    if abs(toward_v3) > worst
      let worst = abs(toward_v3)
    end
    echo "step_phase_v3_to_v1_trim{$code}_ps = $&toward_v1"
    echo "step_phase_v1_to_v3_trim{$code}_ps = $&toward_v3"
    if $code = 10000
      echo "step_phase_worst_ps = $&worst"
    else
      echo "step_phase_worst_trim{$code}_ps = $&worst"
    end
  else
    echo "step phase at trim $code: fewer than three crossings in a window"
  end
end
alter vtrim4 dc=$vhi
alter @vsel3[pulse] [ 0 0 1 40p 40p 1 2 ]
alter @vsel1[pulse] [ 0 0 1 40p 40p 1 2 ]

* fmax: top band, V1, trim 11111, vctrl 1.2 V
alter @vsel1[pulse] [ $vhi $vhi 1 40p 40p 1 2 ]
alter vtrimlow dc=$vhi
alter vband0 dc=$vhi
alter vband1 dc=$vhi
alter vband2 dc=$vhi
alter vctl dc=1.2
* 22 ns from the start, so that a ring below the limit still gives its twelve periods and a figure
tran 10p 32n 0 10p
meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
meas tran tb when v(outp)=v(outn) rise=13 td=$start > /dev/null
let fmax = 12/(tb-ta)/1e6
echo "fmax_v1_trim11111_mhz = $&fmax"

* fmin: bottom band, V2, trim 00000, vctrl 0.5 V
alter @vsel1[pulse] [ 0 0 1 40p 40p 1 2 ]
alter vsel2 dc=$vhi
alter vtrimlow dc=0
alter vtrim4 dc=0
alter vband0 dc=0
alter vband1 dc=0
alter vband2 dc=0
alter vctl dc=0.5
tran 20p 46n 0 20p
meas tran ta when v(outp)=v(outn) rise=1 td=$start > /dev/null
meas tran tb when v(outp)=v(outn) rise=7 td=$start > /dev/null
let fmin = 6/(tb-ta)/1e6
echo "fmin_v2_trim00000_mhz = $&fmin"

* start-up from every node at 0 V at the 800 MHz point, ring_start pulsed at 150 ns
* the local reference needs 40 to 140 ns to start from 0 V behind its gate capacitors, so the pulse waits for it
alter vtrim4 dc=$vhi
if band800 - 2*floor(band800/2) = 1
  alter vband0 dc=$vhi
end
if floor(band800/2) - 2*floor(band800/4) = 1
  alter vband1 dc=$vhi
end
if band800 >= 4
  alter vband2 dc=$vhi
end
alter vctl dc=$&vlock800
alter @vstart[pulse] [ 0 $vhi 150n 40p 40p 2n 1u ]
tran 20p 175n 0 20p uic
meas tran swing_before pp v(outp) from=140n to=149n > /dev/null
meas tran ta when v(outp)=v(outn) rise=2 td=154n > /dev/null
meas tran tb when v(outp)=v(outn) rise=8 td=154n > /dev/null
let swing_mv = 1000*swing_before
let fkick = 6/(tb-ta)/1e6
echo "startup_swing_before_mv = $&swing_mv"
echo "startup_freq_mhz = $&fkick"
.endc
.end
