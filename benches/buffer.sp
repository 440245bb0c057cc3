buffer: duty cycle of clk_out at 800 MHz into 200 fF, driven by the ring
* the ring path of pll_core without its front end, as the loop is open and vctrl held by a source
.include $ROOT/spice/pll_ring.spice

vsup vdd 0 {vdd}

* controls, reference idle and loop open
vref ref 0 0
vband0 band0 0 {vdd}
vband1 band1 0 0
vband2 band2 0 {vdd}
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
vtune xcore.vctrl 0 0.89

.option method=trap noinit
.option klu
.save v(xcore.outp) v(xcore.outn) v(clk_out)

.control
set num_threads=1
set vhigh = "$&@vsup[dc]"
let middle = @vsup[dc] / 2
set half = "$&middle"

* The search starts in band 5 at trim 10000 and moves one band when the ring is off by more than half a band
* step (1.21). The band is kept after two runs, because a target halfway between two bands made it alternate.
* vctrl then follows a secant search to 800 MHz within 1%, which moves the duty cycle by under 0.1%.
* Its first step in a band takes the ring's frequency as exponential in vctrl at 0.52 per volt (0.51 to 0.54
* in bands 4 and 5 at tt), so that this step alone lands within 1% in most samples.
* The ring has settled within 0.1% by 5.5 ns, so each run stops at 10 ns.
set target = 800
set band = 5
set vctrl = 0.89
set step = 0
set known = 0
set searching = 1

while $searching eq 1

  * band and vctrl
  let level = ($band - 2 * floor($band / 2)) * $vhigh
  alter vband0 dc = $&level
  let level = (floor($band / 2) - 2 * floor($band / 4)) * $vhigh
  alter vband1 dc = $&level
  let level = floor($band / 4) * $vhigh
  alter vband2 dc = $&level
  alter vtune dc = $vctrl

  tran 10p 10n 0 10p
  meas tran ring_a when v(xcore.outp)=v(xcore.outn) rise=1 td=5.5n > /dev/null
  meas tran ring_b when v(xcore.outp)=v(xcore.outn) rise=2 td=5.5n > /dev/null
  let freq = 1e-6 / (ring_b - ring_a)
  let ratio = $target / freq
  set freq = "$&freq"
  let step = $step + 1
  set step = "$&step"

  let shift = floor(ln(ratio) / ln(1.21) + 0.5)
  let next = $band + shift
  if next < 0
    let next = 0
  end
  if next > 7
    let next = 7
  end
  if $step > 2
    let next = $band
  end
  if next ne $band
    set band = "$&next"
    set known = 0
    let vnext = 0.89
  else
    if abs(ratio - 1) < 0.01
      set searching = 0
      let vnext = $vctrl
    else
      let vnext = $vctrl + ln(ratio) / 0.52
      if $known eq 1
        let moved = abs($freq - $flast)
        if moved > 0.001 * $target
          let vnext = $vctrl + ($target - $freq) * ($vctrl - $vlast) / ($freq - $flast)
        end
      end
      set vlast = $vctrl
      set flast = $freq
      set known = 1
    end
  end
  if vnext < 0.25
    let vnext = 0.25
  end
  if vnext > 1.65
    let vnext = 1.65
  end
  set vctrl = "$&vnext"

  if $step > 7
    set searching = 0
  end
end

* duty cycle over two periods of clk_out
meas tran out_rise_a when v(clk_out)=$half rise=1 td=5.5n > /dev/null
meas tran out_fall_a when v(clk_out)=$half fall=1 td=out_rise_a > /dev/null
meas tran out_rise_b when v(clk_out)=$half rise=1 td=out_fall_a > /dev/null
meas tran out_fall_b when v(clk_out)=$half fall=1 td=out_rise_b > /dev/null
meas tran out_rise_c when v(clk_out)=$half rise=1 td=out_fall_b > /dev/null
let duty = (out_fall_a - out_rise_a + out_fall_b - out_rise_b) / (out_rise_c - out_rise_a) * 100
echo "band $band, vctrl $vctrl V after $step runs"
echo "freq_mhz = $freq"

* no duty figure is printed when the ring missed 800 MHz
if abs(ratio - 1) < 0.01
  echo "duty_pct = $&duty"
else
  echo "the vctrl search missed 800 MHz, so no duty figure is given"
end
.endc
.end
