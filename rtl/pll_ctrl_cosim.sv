// ngspice's vlnggen reorders ports, so the logic is seen as one input and one output vector
module pll_ctrl_cosim (
  input  logic [16:0] inputs,
  output logic [29:0] outputs
);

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

  pll_ctrl logic_core (
    .ref_clk      (inputs[0]),
    .rst_n        (inputs[1]),
    .fb           (inputs[2]),
    .cmp_hi       (inputs[3]),
    .cmp_lo       (inputs[4]),
    .addr         (inputs[7:5]),
    .wdata        (inputs[15:8]),
    .write        (inputs[16]),
    .cfg_clk      (cfg_clk),
    .rdata        (rdata),
    .loop_en      (loop_en),
    .pump_reset   (pump_reset),
    .vctrl_preset (vctrl_preset),
    .ring_start   (ring_start),
    .sel          (sel),
    .band         (band),
    .trim         (trim),
    .ratio        (ratio),
    .lock         (lock),
    .lol          (lol),
    .cal_fail     (cal_fail),
    .cal_done     (cal_done)
  );

  assign outputs = {cal_done, cal_fail, lol, lock, ratio, trim, band, sel,
                    ring_start, vctrl_preset, pump_reset, loop_en, rdata, cfg_clk};

endmodule
