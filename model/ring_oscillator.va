`include "disciplines.vams"
`include "constants.vams"

module ring_oscillator(vctrl, vddr, vdd, band0, band1, band2, trim0, trim1, trim2, trim3, trim4, ring_start,
                       phase, ring, frequency, started, lag, vss);
  inout vctrl, vddr, vdd, band0, band1, band2, trim0, trim1, trim2, trim3, trim4, ring_start, phase, ring, frequency, started,
        lag, vss;
  electrical vctrl, vddr, vdd, band0, band1, band2, trim0, trim1, trim2, trim3, trim4, ring_start, phase, ring, frequency,
             started, lag, vss;

  // tuning curves at trim 10000 on V2, three points a band, quadratic in ln f between them and
  // linear beyond
  parameter real f_low0 = 358.4e6;
  parameter real f_low1 = 396.1e6;
  parameter real f_low2 = 444.0e6;
  parameter real f_low3 = 502.3e6;
  parameter real f_low4 = 582.4e6;
  parameter real f_low5 = 683.2e6;
  parameter real f_low6 = 827.8e6;
  parameter real f_low7 = 1016.9e6;
  parameter real f_mid0 = 417.1e6;
  parameter real f_mid1 = 461.2e6;
  parameter real f_mid2 = 517.2e6;
  parameter real f_mid3 = 585.5e6;
  parameter real f_mid4 = 679.8e6;
  parameter real f_mid5 = 797.9e6;
  parameter real f_mid6 = 965.8e6;
  parameter real f_mid7 = 1183.6e6;
  parameter real f_high0 = 482.4e6;
  parameter real f_high1 = 533.7e6;
  parameter real f_high2 = 599.0e6;
  parameter real f_high3 = 678.1e6;
  parameter real f_high4 = 789.0e6;
  parameter real f_high5 = 925.8e6;
  parameter real f_high6 = 1122.2e6;
  parameter real f_high7 = 1369.1e6;
  parameter real v_low = 0.5;
  parameter real v_mid = 0.85;
  parameter real v_high = 1.2;

  // supplies of the tuning curves
  parameter real vdd_ref = 1.8;
  parameter real vddr_ref = 1.762;

  // sensitivity as d ln f / d ln vddr: a line in the trim code, and two tables of departures from it,
  // measured in the lock bands of 600 MHz (low) and 800 MHz (high), linear in code between their codes
  // and in band between their bands
  parameter real sens0 = 0.43;
  parameter real sens_step = -0.0197;
  parameter real sens_band_low = 3;
  parameter real sens_band_high = 5;
  parameter real sens_low0 = 0.0;
  parameter real sens_low8 = 0.0;
  parameter real sens_low12 = 0.0;
  parameter real sens_low16 = 0.0;
  parameter real sens_low20 = 0.0;
  parameter real sens_low24 = 0.0;
  parameter real sens_low31 = 0.0;
  parameter real sens_high0 = 0.0;
  parameter real sens_high6 = 0.0;
  parameter real sens_high7 = 0.0;
  parameter real sens_high8 = 0.0;
  parameter real sens_high9 = 0.0;
  parameter real sens_high14 = 0.0;
  parameter real sens_high15 = 0.0;
  parameter real sens_high16 = 0.0;
  parameter real sens_high17 = 0.0;
  parameter real sens_high22 = 0.0;
  parameter real sens_high23 = 0.0;
  parameter real sens_high24 = 0.0;
  parameter real sens_high25 = 0.0;
  parameter real sens_high31 = 0.0;
  parameter real sens_vdd = 0.0;

  // extra response to a vddr step, which decays as the ring's bias catches up: lag follows ln vddr
  // through 1 mS and a capacitor of sens_tau times 1 mS outside
  parameter real sens_fast = 0.0;

  // trim pull in ln f about code 16
  parameter real pull = -0.00494;
  parameter real pull_curve = 0.0;

  parameter real latched = 1;
  parameter real edge_margin = 0.5e-12;

  real level, b0, b1, b2, band, code, x, lnf, f, hold, run, phase_now, ahead, supply;
  real weight, low_table, high_table, sens;

  analog function real curve_point;
    input xv, lo, mi, hi, fl, fm, fh;
    real xv, lo, mi, hi, fl, fm, fh;
    real a, s, c;
    begin
      a = ln(fl);
      s = (ln(fm) - a) / (mi - lo);
      c = ((ln(fh) - ln(fm)) / (hi - mi) - s) / (hi - lo);
      if (xv < lo)
        curve_point = a + (s - c * (mi - lo)) * (xv - lo);
      else if (xv > hi)
        curve_point = ln(fh) + (s + c * ((hi - lo) + (hi - mi))) * (xv - hi);
      else
        curve_point = a + s * (xv - lo) + c * (xv - lo) * (xv - mi);
    end
  endfunction

  analog function real ramp;
    input xv, lo, hi;
    real xv, lo, hi;
    begin
      ramp = min(max(xv - lo, 0), hi - lo) / (hi - lo);
    end
  endfunction

  analog function real logic_level;
    input v, half;
    real v, half;
    begin
      logic_level = 0.5 * (1 + tanh((v - half) / 0.02));
    end
  endfunction

  analog begin
    level = V(vdd, vss) / 2;
    b0 = logic_level(V(band0, vss), level);
    b1 = logic_level(V(band1, vss), level);
    b2 = logic_level(V(band2, vss), level);
    code = logic_level(V(trim0, vss), level) + 2 * logic_level(V(trim1, vss), level)
           + 4 * logic_level(V(trim2, vss), level) + 8 * logic_level(V(trim3, vss), level)
           + 16 * logic_level(V(trim4, vss), level);
    x = V(vctrl, vss);

    // bands blended by their bits, so a band change is smooth
    lnf = (1 - b2) * (1 - b1) * (1 - b0) * curve_point(x, v_low, v_mid, v_high, f_low0, f_mid0, f_high0)
        + (1 - b2) * (1 - b1) * b0 * curve_point(x, v_low, v_mid, v_high, f_low1, f_mid1, f_high1)
        + (1 - b2) * b1 * (1 - b0) * curve_point(x, v_low, v_mid, v_high, f_low2, f_mid2, f_high2)
        + (1 - b2) * b1 * b0 * curve_point(x, v_low, v_mid, v_high, f_low3, f_mid3, f_high3)
        + b2 * (1 - b1) * (1 - b0) * curve_point(x, v_low, v_mid, v_high, f_low4, f_mid4, f_high4)
        + b2 * (1 - b1) * b0 * curve_point(x, v_low, v_mid, v_high, f_low5, f_mid5, f_high5)
        + b2 * b1 * (1 - b0) * curve_point(x, v_low, v_mid, v_high, f_low6, f_mid6, f_high6)
        + b2 * b1 * b0 * curve_point(x, v_low, v_mid, v_high, f_low7, f_mid7, f_high7);

    // sensitivity tables
    low_table = sens_low0
        + (sens_low8 - sens_low0) * ramp(code, 0, 8)
        + (sens_low12 - sens_low8) * ramp(code, 8, 12)
        + (sens_low16 - sens_low12) * ramp(code, 12, 16)
        + (sens_low20 - sens_low16) * ramp(code, 16, 20)
        + (sens_low24 - sens_low20) * ramp(code, 20, 24)
        + (sens_low31 - sens_low24) * ramp(code, 24, 31);
    high_table = sens_high0
        + (sens_high6 - sens_high0) * ramp(code, 0, 6)
        + (sens_high7 - sens_high6) * ramp(code, 6, 7)
        + (sens_high8 - sens_high7) * ramp(code, 7, 8)
        + (sens_high9 - sens_high8) * ramp(code, 8, 9)
        + (sens_high14 - sens_high9) * ramp(code, 9, 14)
        + (sens_high15 - sens_high14) * ramp(code, 14, 15)
        + (sens_high16 - sens_high15) * ramp(code, 15, 16)
        + (sens_high17 - sens_high16) * ramp(code, 16, 17)
        + (sens_high22 - sens_high17) * ramp(code, 17, 22)
        + (sens_high23 - sens_high22) * ramp(code, 22, 23)
        + (sens_high24 - sens_high23) * ramp(code, 23, 24)
        + (sens_high25 - sens_high24) * ramp(code, 24, 25)
        + (sens_high31 - sens_high25) * ramp(code, 25, 31);
    band = b0 + 2 * b1 + 4 * b2;
    weight = min(max((band - sens_band_low) / max(sens_band_high - sens_band_low, 1), 0), 1);
    sens = sens0 + sens_step * code + (1 - weight) * low_table + weight * high_table;

    supply = ln(max(V(vddr, vss), 0.1) / vddr_ref);
    I(lag, vss) <+ 1e-3 * (V(lag, vss) - supply);
    lnf = lnf + pull * (code - 16) + pull_curve * (code - 16) * (code - 16)
        + sens * supply + sens_fast * (supply - V(lag, vss))
        + sens_vdd * ln(max(V(vdd, vss), 0.1) / vdd_ref);
    f = exp(lnf);

    // the ring latches at power-up, stops while ring_start is high and runs once it is released
    hold = logic_level(V(ring_start, vss), level);
    if ($abstime <= 0)
      I(started, vss) <+ 1e-3 * (V(started, vss) - hold);
    else
      I(started, vss) <+ -1e-3 * hold * (1 - V(started, vss));
    if (latched > 0.5)
      run = min(max(V(started, vss), 0), 1) * (1 - hold);
    else
      run = 1 - hold;
    f = f * run;

    // 1 pA per Hz into the phase capacitor (1 pF, outside), so phase is in cycles. The operating point holds
    // phase at 0, and $abstime tells it apart because analysis("static") is false in a transient's own.
    if ($abstime <= 0)
      I(phase, vss) <+ 1e-3 * V(phase, vss);
    else
      I(phase, vss) <+ -1e-12 * f;

    V(ring, vss) <+ sin(2 * `M_PI * V(phase, vss));
    V(frequency, vss) <+ 1e-9 * f;

    // land one step just past every quarter cycle, so each ring edge is read within edge_margin and a
    // linear reading of the clock between points crosses mid-supply at the edge
    if (f > 1e6) begin
      phase_now = V(phase, vss);
      ahead = (floor(4 * phase_now) + 1) / 4 - phase_now;
      $bound_step(ahead / f + edge_margin);
    end
  end
endmodule
