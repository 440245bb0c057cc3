ring_drift: ring frequency at fixed vctrl, band and trim at -40 and 125 C, the corner's process, supply and passives
* the ring path of pll_core without its front end, as the loop is open and vctrl held by a source
.include $ROOT/spice/pll_ring.spice

vsup vdd 0 {vdd}

* controls, reference idle and loop open, trim 10000 on V2
vref ref 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
vsel3 sel3 0 0
vratio0 ratio0 0 0
vratio1 ratio1 0 {vdd}
vloop_en loop_en 0 0
vpump_reset pump_reset 0 {vdd}
vpreset vctrl_preset 0 0
vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

xcore ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1
+ loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd 0 pll_ring

* output load: 200 fF
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cflag_hi cmp_hi 0 5f
cflag_lo cmp_lo 0 5f
cfb_pin fb 0 5f

* vctrl held on the filter node
vtune xcore.vctrl 0 0.85

.option method=trap noinit
.save v(xcore.outp) v(xcore.outn)

.control
set num_threads=1
set vhigh = "$&@vsup[dc]"
let vmid = 0.474*@vsup[dc]

* the frequency is read over six periods from 8 ns, 0.02% from its reading at 20 ns (tt, band 4)
* points: band 4 at vmid and 0.2 V either side of it, then the bottom and top bands at vmid
let drift_worst = 0
let readings = 0
let point = 0
while point < 5
  alter vband0 dc=0
  alter vband1 dc=0
  alter vband2 dc=0
  let level = vmid
  if point = 0
    let level = vmid - 0.2
  end
  if point = 2
    let level = vmid + 0.2
  end
  if point < 3
    alter vband2 dc=$vhigh
  end
  if point = 4
    alter vband0 dc=$vhigh
    alter vband1 dc=$vhigh
    alter vband2 dc=$vhigh
  end
  alter vtune dc=$&level

  * a ring that stops leaves the readings at -1, and the worst drift is then not printed
  let fcold = 0
  let fhot = 0
  foreach temperature -40 125
    option temp=$temperature
    tran 20p 40n 0 20p
    let ta = -1
    let tb = -1
    meas tran ta when v(xcore.outp)=v(xcore.outn) rise=1 td=8n > /dev/null
    meas tran tb when v(xcore.outp)=v(xcore.outn) rise=7 td=8n > /dev/null
    if tb > ta
      if ta > 0
        if $temperature < 0
          let fcold = 6/(tb-ta)/1e6
        else
          let fhot = 6/(tb-ta)/1e6
        end
      end
    end
  end
  echo "freq_point{$&point}_cold_mhz = $&fcold"
  echo "freq_point{$&point}_hot_mhz = $&fhot"
  if fcold > 0
    if fhot > 0
      let drift = 100*(fhot/fcold - 1)
      echo "drift_point{$&point}_pct = $&drift"
      if abs(drift) > abs(drift_worst)
        let drift_worst = drift
      end
      let readings = readings + 1
    end
  end
  let point = point + 1
end
if readings = 5
  echo "drift_worst_pct = $&drift_worst"
end
.endc
.end
