`timescale 1ns / 1ps

// A case's null N: the ring is under-compensated at every code up to N and over-compensated above
// it, so a code of N or less trips cmp_hi on the step down and cmp_lo on the step up.
module pll_ctrl_trim_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb;
  logic       cmp_hi = 1'b0;
  logic       cmp_lo = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic       write = 1'b0;

  logic       cfg_clk;
  logic [7:0] rdata;
  logic       loop_en;
  logic       pump_reset;
  logic       vctrl_preset;
  logic       ring_start;
  logic [3:1] sel;
  logic [2:0] band;
  logic [4:0] trim;
  logic [1:0] ratio;
  logic       lock;
  logic       lol;
  logic       cal_fail;
  logic       cal_done;

  pll_ctrl dut (.*);

  // fb in lock, 1 ns behind ref, so every lock phase counts 128
  always #5.0 ref_clk = ~ref_clk;
  assign #1.0 fb = ref_clk;

  localparam int HALVES = 16;
  localparam int TRIALS = 8;
  // well past the longest walk, so that a stuck search ends its case
  localparam int CYCLE_LIMIT = 20000;
  localparam logic [7:0] MANUAL_BAND_RATIO_8 = 8'h32;

  int  null_code;
  bit  silent_first;

  // halves as measured: the trim in force at each supply step, and its direction
  int  measured;
  int  measured_code [HALVES];
  bit  measured_up   [HALVES];
  bit  stepped;
  bit  watching;
  int  watch_cycles;
  logic [3:1] last_sel;

  // comparator answer of one half, {cmp_hi, cmp_lo}
  function automatic logic [1:0] answer(input int half);
    bit under;
    under = measured_code[half] <= null_code;
    if (silent_first && half == 0) return 2'b00;
    return measured_up[half] == under ? 2'b01 : 2'b10;
  endfunction

  // A half starts when sel leaves the overlap for V1 (step down) or V3 (step up). The
  // comparator trips two reference cycles after the reset gate opens, and lets go when it closes.
  always @(posedge ref_clk) begin
    if (!rst_n) begin
      measured     = 0;
      stepped      = 1'b0;
      watching     = 1'b0;
      watch_cycles = 0;
      last_sel     = sel;
      cmp_hi      <= 1'b0;
      cmp_lo      <= 1'b0;
    end else begin
      if (sel !== last_sel) begin
        if (last_sel === 3'b101 && (sel === 3'b001 || sel === 3'b100)) begin
          if (measured < HALVES) begin
            measured_code[measured] = trim;
            measured_up[measured]   = sel === 3'b100;
          end
          measured     = measured + 1;
          stepped      = 1'b1;
          watch_cycles = 0;
        end
        last_sel = sel;
      end

      if (stepped && !pump_reset && !loop_en) begin
        watching     = 1'b1;
        watch_cycles = watch_cycles + 1;
        if (watch_cycles >= 2 && measured <= HALVES) begin
          {cmp_hi, cmp_lo} <= answer(measured - 1);
        end
      end else if (watching) begin
        watching = 1'b0;
        stepped  = 1'b0;
        cmp_hi  <= 1'b0;
        cmp_lo  <= 1'b0;
      end
    end
  end

  // the binary search as specified: each trial sets the next bit, kept at a code of N or less;
  // a walk that cleared every bit measures 00000 last
  int  expected_trials;
  int  expected_code [TRIALS];
  bit  expected_kept [TRIALS];
  int  expected_final;
  bit  expected_fail;

  task automatic expect_walk;
    int result;
    int code;
    result = 0;
    expected_trials = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      code = result | (1 << bit_index);
      expected_code[expected_trials] = code;
      expected_kept[expected_trials] = code <= null_code;
      if (code <= null_code) result = code;
      expected_trials++;
    end
    if (result == 0) begin
      expected_code[expected_trials] = 0;
      expected_kept[expected_trials] = 0 <= null_code;
      expected_trials++;
      expected_fail = !(0 <= null_code);
    end else begin
      expected_fail = result == 31;
    end
    expected_final = expected_fail ? 16 : result;
  endtask

  int failures;
  int cases;
  int case_failures;
  string case_name;
  string reasons [32];

  task automatic fail(input string reason);
    if (case_failures < 32) reasons[case_failures] = reason;
    case_failures++;
  endtask

  function automatic string code_text(input int code);
    return $sformatf("%05b", code[4:0]);
  endfunction

  function automatic int lowest_bit(input int code);
    for (int index = 0; index < 5; index++)
      if (code[index]) return index;
    return -1;
  endfunction

  function automatic string decision(input bit kept);
    return kept ? "kept" : "cleared";
  endfunction

  function automatic string direction(input bit up);
    return up ? "up" : "down";
  endfunction

  // Every half is compared with the expected walk, in which a retried trial measures its code
  // twice. Each trial that the DUT measured is then judged on the answers it was given: its
  // decision is read from its next trial code, or for the last trial from the final code and
  // cal_fail.
  task automatic check_walk(input bit done, input int final_code, input bit failed);
    int half;
    int code;
    int next_code;
    bit kept;

    if (!done) begin
      fail($sformatf("no cal_done within %0d reference cycles", CYCLE_LIMIT));
      return;
    end

    // halves against the expected walk
    half = 0;
    for (int trial = 0; trial < expected_trials; trial++)
      for (int attempt = 0; attempt < (silent_first && trial == 0 ? 2 : 1); attempt++)
        for (int up = 0; up < 2; up++) begin
          if (half >= measured || half >= HALVES)
            fail($sformatf("half %0d never measured, expected %s stepping %s", half + 1,
                           code_text(expected_code[trial]), direction(up)));
          else if (measured_code[half] != expected_code[trial] || measured_up[half] != up)
            fail($sformatf("half %0d measured %s stepping %s, expected %s stepping %s", half + 1,
                           code_text(measured_code[half]), direction(measured_up[half]),
                           code_text(expected_code[trial]), direction(up)));
          half++;
        end
    if (measured != half)
      fail($sformatf("%0d halves measured, expected %0d", measured, half));

    // decisions on the answers given
    for (half = 0; half + 1 < measured && half + 1 < HALVES; half += 2) begin
      code = measured_code[half];
      if (measured_code[half + 1] != code || measured_up[half] || !measured_up[half + 1]) begin
        fail($sformatf("halves %0d and %0d are not one trial", half + 1, half + 2));
        continue;
      end
      if (half + 2 < measured && half + 2 < HALVES) begin
        next_code = measured_code[half + 2];
        if (silent_first && half == 0) begin
          if (next_code != code) fail($sformatf("trial %s not retried after a silent step down", code_text(code)));
          continue;
        end
        if (code == 0) begin
          fail("a trial after 00000");
          continue;
        end
        kept = next_code[lowest_bit(code)];
      end else if (code == 0) begin
        kept = !failed;
      end else if (failed) begin
        kept = 1'b1;
        if (code != 31) fail($sformatf("cal_fail after trial %s", code_text(code)));
      end else begin
        kept = final_code[lowest_bit(code)];
      end
      if (kept != (code <= null_code))
        fail($sformatf("trial %s %s, its answers call for %s", code_text(code), decision(kept),
                       decision(code <= null_code)));
    end

    if (failed != expected_fail)
      fail($sformatf("cal_fail %0d, expected %0d", failed, expected_fail));
    if (final_code != expected_final)
      fail($sformatf("final trim %s, expected %s", code_text(final_code), code_text(expected_final)));
  endtask

  task automatic run_case(input string name, input int null_at, input bit silent);
    int cycles;
    case_name     = name;
    null_code     = null_at;
    silent_first  = silent;
    case_failures = 0;
    expect_walk();

    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #2.5 rst_n = 1'b1;

    // manual band during the preset, ratio 8 as after reset
    repeat (20) @(negedge cfg_clk);
    addr  = 3'd0;
    wdata = MANUAL_BAND_RATIO_8;
    write = 1'b1;
    @(negedge cfg_clk);
    write = 1'b0;

    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
    check_walk(cal_done === 1'b1, int'(trim), cal_fail === 1'b1);

    cases++;
    failures += case_failures;
    $display("case %s: %s (%0d halves)", name, case_failures == 0 ? "pass" : "FAIL", measured);
    for (int index = 0; index < case_failures && index < 32; index++)
      $display("  %s: %s", name, reasons[index]);
  endtask

  initial begin
    failures = 0;
    cases    = 0;
    run_case("null_0", 0, 1'b0);
    run_case("null_5", 5, 1'b0);
    run_case("null_15", 15, 1'b0);
    run_case("null_16", 16, 1'b0);
    run_case("null_21", 21, 1'b0);
    run_case("null_30", 30, 1'b0);
    run_case("under_compensated", 31, 1'b0);
    run_case("over_compensated", -1, 1'b0);
    run_case("retried_null_21", 21, 1'b1);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
