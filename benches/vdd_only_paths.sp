vdd_only_paths: vdd with vddr held on the calibration's open-loop deck, with each group of control bits following vdd or held
.include ../spice/pll_ring.spice

vsup vdd 0 {vdd}

* high level of each group of bits, either vdd's or the nominal one
vtrimlevel trimlevel 0 {vdd}
vbandlevel bandlevel 0 {vdd}
votherlevel otherlevel 0 {vdd}

* which bits are high at the point under test
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vr0 r0 0 0
vr1 r1 0 0

btrim0 trim0 0 v = v(t0)*v(trimlevel)
btrim1 trim1 0 v = v(t1)*v(trimlevel)
btrim2 trim2 0 v = v(t2)*v(trimlevel)
btrim3 trim3 0 v = v(t3)*v(trimlevel)
btrim4 trim4 0 v = v(t4)*v(trimlevel)
bband0 band0 0 v = v(b0)*v(bandlevel)
bband1 band1 0 v = v(b1)*v(bandlevel)
bband2 band2 0 v = v(b2)*v(bandlevel)
bratio0 ratio0 0 v = v(r0)*v(otherlevel)
bratio1 ratio1 0 v = v(r1)*v(otherlevel)

* V2, loop open, and the reference and start pulse as the calibration bench writes them
vsel1 sel1 0 0
bsel2 sel2 0 v = v(otherlevel)
vsel3 sel3 0 0
vloop_en loop_en 0 0
vpump_reset pump_reset 0 0
vvctrl_preset vctrl_preset 0 0
vrefunit ref_unit 0 pulse(0 1 5n 40p 40p 4.96n 10n)
bref ref_source 0 v = v(ref_unit)*v(otherlevel)
rref ref_source ref 200
vstartunit start_unit 0 pwl(0 1 2n 1 2.05n 0)
bstart ring_start 0 v = v(start_unit)*v(otherlevel)

vtune xcore.vctrl 0 0.85
vhold xcore.vddr 0 {vdd}

xcore ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1
+ loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd 0 pll_ring
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cflag_hi cmp_hi 0 5f
cflag_lo cmp_lo 0 5f
cfb_pin fb 0 5f

.option method=trap reltol=1e-3 itl4=50 rshunt=1e12
.option klu
.save v(clk_out)

.control
set num_threads=1
let vnom = @vsup[dc]
* results that outlive a run are made here, in the constant plot
let misses = 0
let flow = 0
let fhigh = 0
let edges = 0

* the codes, bands, vctrl and held vddr that the calibration bench picked at tt
* (clean-clone run of commit 88adbe0, vco and header extracted)
foreach target 800 600
  if $target = 800
    alter vt0 dc=0
    alter vt1 dc=0
    alter vt3 dc=1
    alter vb0 dc=1
    alter vb1 dc=0
    alter vb2 dc=1
    alter vr0 dc=0
    alter vr1 dc=1
    alter vtune dc=0.838565
    alter vhold dc=1.755884
    let edges = 19
  else
    alter vt0 dc=1
    alter vt1 dc=1
    alter vt3 dc=1
    alter vb0 dc=1
    alter vb1 dc=1
    alter vb2 dc=0
    alter vr0 dc=0
    alter vr1 dc=0
    alter vtune dc=0.985752
    alter vhold dc=1.758994
    let edges = 14
  end
  set last = "$&edges"

  * groups that follow vdd: 1 trim bits, 2 band bits, 4 ratio, select, reference and start
  foreach follow 7 0 1 2 4
    foreach scale 0.99 1.01
      let vstep = $scale*vnom
      let moved = vstep
      let held = vnom
      alter vsup dc=$&vstep
      if $follow - 2*floor($follow/2) = 1
        alter vtrimlevel dc=$&moved
      else
        alter vtrimlevel dc=$&held
      end
      if floor($follow/2) - 2*floor($follow/4) = 1
        alter vbandlevel dc=$&moved
      else
        alter vbandlevel dc=$&held
      end
      if $follow >= 4
        alter votherlevel dc=$&moved
      else
        alter votherlevel dc=$&held
      end
      tran 12.5p 40n 0 12.5p
      let half = vstep/2
      let ta = -1
      let tb = -1
      meas tran ta when v(clk_out)=$&half rise=1 td=15n > /dev/null
      meas tran tb when v(clk_out)=$&half rise=$last td=15n > /dev/null
      if ta <= 0 or tb <= ta
        let misses = misses + 1
      end
      if $scale = 0.99
        let flow = (edges - 1)/(tb - ta)
      else
        let fhigh = (edges - 1)/(tb - ta)
      end
    end
    let fmid = (fhigh + flow)/2
    let sens = (fhigh - flow)/fmid/0.02
    let mhz = fmid/1e6
    if misses = 0
      echo "freq_{$target}_follow{$follow}_mhz = $&mhz"
      echo "vdd_only_{$target}_follow{$follow} = $&sens"
    end
  end
end
.endc
.end
