d2s: duty cycle of clk_out from the ring's own outputs at 600 and 800 MHz over band and trim
* the ring path of pll_core without its front end, as the loop is open and vctrl held by a source
.include $ROOT/spice/pll_ring.spice

vsup vdd 0 {vdd}

* controls, reference idle and loop open
vref ref 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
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
.save v(xcore.outp) v(xcore.outn) v(clk_out)

.control
set num_threads=1
set vhigh = "$&@vsup[dc]"
let middle = @vsup[dc] / 2
set half = "$&middle"

* Each run starts the ring with its codes and vctrl, and the frequency is read from one period after 6 ns,
* when the ring has settled within 0.05%. vctrl follows a secant search to the target within 0.5%.
* 1.21 is the frequency step from one band to the next, 0.42 per volt the tuning slope.
set low = 100
set high = 0
set worst_error = 0
set fail = 0

foreach target 600 800
  set band = 4

  foreach case 1 2 3 4

    * cases: trim 10000, 00000 and 11111, each in the band nearest the target at mid window,
    * then the next band at trim 10000
    if $case eq 1
      set trim = 16
    end
    if $case eq 2
      set trim = 0
    end
    if $case eq 3
      set trim = 31
    end
    set vctrl = 0.85
    set picking = 1
    if $case eq 4
      set trim = 16
      let vnext = $vpicked - 0.454 * ($neighbour - $picked)
      set vctrl = "$&vnext"
      set band = $neighbour
      set picking = 0
    end

    set step = 0
    set known = 0
    set searching = 1
    while $searching eq 1

      * codes and vctrl
      let level = ($band - 2 * floor($band / 2)) * $vhigh
      alter vband0 dc = $&level
      let level = (floor($band / 2) - 2 * floor($band / 4)) * $vhigh
      alter vband1 dc = $&level
      let level = floor($band / 4) * $vhigh
      alter vband2 dc = $&level
      let level = ($trim - 2 * floor($trim / 2)) * $vhigh
      alter vtrim0 dc = $&level
      let level = (floor($trim / 2) - 2 * floor($trim / 4)) * $vhigh
      alter vtrim1 dc = $&level
      let level = (floor($trim / 4) - 2 * floor($trim / 8)) * $vhigh
      alter vtrim2 dc = $&level
      let level = (floor($trim / 8) - 2 * floor($trim / 16)) * $vhigh
      alter vtrim3 dc = $&level
      let level = floor($trim / 16) * $vhigh
      alter vtrim4 dc = $&level
      alter vtune dc = $vctrl

      tran 10p 12n 0 10p
      meas tran ring_a when v(xcore.outp)=v(xcore.outn) rise=1 td=6n > /dev/null
      meas tran ring_b when v(xcore.outp)=v(xcore.outn) rise=2 td=6n > /dev/null
      let freq = 1e-6 / (ring_b - ring_a)
      let ratio = $target / freq
      set freq = "$&freq"
      let step = $step + 1
      set step = "$&step"

      if $picking eq 1
        * band nearest the target at mid window, kept after three tries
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
        if next eq $band
          set picking = 0
          set vlast = $vctrl
          set flast = $freq
          set known = 1
          let vnext = $vctrl + (ratio - 1) / 0.42
        else
          set band = "$&next"
          let vnext = 0.85
        end
      else
        if abs(ratio - 1) < 0.005
          set searching = 0
          let vnext = $vctrl
        else
          let vnext = $vctrl + (ratio - 1) / 0.42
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
    meas tran out_rise_a when v(clk_out)=$half rise=1 td=6n > /dev/null
    meas tran out_fall_a when v(clk_out)=$half fall=1 td=out_rise_a > /dev/null
    meas tran out_rise_b when v(clk_out)=$half rise=1 td=out_fall_a > /dev/null
    meas tran out_fall_b when v(clk_out)=$half fall=1 td=out_rise_b > /dev/null
    meas tran out_rise_c when v(clk_out)=$half rise=1 td=out_fall_b > /dev/null
    let duty = (out_fall_a - out_rise_a + out_fall_b - out_rise_b) / (out_rise_c - out_rise_a) * 100
    let error = abs(ratio - 1) * 100
    if $case eq 1
      * the neighbour whose vctrl for the target lies nearer mid window
      set vpicked = $vctrl
      set picked = $band
      let other = $band + 1
      if $vctrl < 0.85
        let other = $band - 1
      end
      if other > 7
        let other = 6
      end
      if other < 0
        let other = 1
      end
      set neighbour = "$&other"
    end
    echo "case $target MHz, band $band, trim $trim: vctrl $vctrl V, $freq MHz after $step runs, duty $&duty %"
    if duty < $low
      set low = "$&duty"
    end
    if duty > $high
      set high = "$&duty"
    end
    if error > $worst_error
      set worst_error = "$&error"
    end
    if error > 0.5
      set fail = 1
    end
    destroy all
  end
end

* no duty figure is printed when a case missed its frequency
echo "freq_error_pct = $worst_error"
if $fail eq 0
  echo "duty_low_pct = $low"
  echo "duty_high_pct = $high"
else
  echo "the vctrl search missed its target frequency, so no duty figure is given"
end
.endc
.end
