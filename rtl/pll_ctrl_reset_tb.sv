`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fb = 1'b0;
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

  always #5.0 ref_clk = ~ref_clk;
  always #6.1 fb = ~fb;

  localparam int WIDTH = 30;

  logic [WIDTH-1:0] observed;
  logic [WIDTH-1:0] unknown;
  string            names [WIDTH];

  assign observed = {cal_done, cal_fail, lol, lock, ratio, trim, band, sel,
                     ring_start, vctrl_preset, pump_reset, loop_en, rdata, cfg_clk};

  initial begin
    names[0] = "cfg_clk";
    for (int i = 0; i < 8; i++) names[1 + i] = $sformatf("rdata[%0d]", i);
    names[9]  = "loop_en";
    names[10] = "pump_reset";
    names[11] = "vctrl_preset";
    names[12] = "ring_start";
    for (int i = 0; i < 3; i++) names[13 + i] = $sformatf("sel[%0d]", i + 1);
    for (int i = 0; i < 3; i++) names[16 + i] = $sformatf("band[%0d]", i);
    for (int i = 0; i < 5; i++) names[19 + i] = $sformatf("trim[%0d]", i);
    for (int i = 0; i < 2; i++) names[24 + i] = $sformatf("ratio[%0d]", i);
    names[26] = "lock";
    names[27] = "lol";
    names[28] = "cal_fail";
    names[29] = "cal_done";
  end

  // every read address is visited while the outputs are sampled
  task automatic sample_outputs(input int count);
    for (int step = 0; step < count; step++) begin
      addr = 3'(step);
      #0.7;
      for (int i = 0; i < WIDTH; i++)
        if (observed[i] !== 1'b0 && observed[i] !== 1'b1) unknown[i] = 1'b1;
    end
  endtask

  int total;

  initial begin
    unknown = '0;

    // held in reset, with the reference and fb running
    #0.1 rst_n = 1'b0;
    sample_outputs(400);

    // released off the reference edges, then through preset and into band search
    rst_n = 1'b1;
    sample_outputs(20000);

    total = 0;
    for (int i = 0; i < WIDTH; i++)
      if (unknown[i]) begin
        total++;
        $display("unknown output bit: %s", names[i]);
      end
    $display("reset_unknown_bits = %0d", total);
    if (total != 0) $fatal(1, "output bits unknown after reset");
    $finish;
  end

endmodule
