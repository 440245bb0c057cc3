#!/bin/sh
# lint of the logic and its d_cosim wrapper, every warning on
cd "$(dirname "$0")" && exec verilator --lint-only -Wall --top-module pll_ctrl_cosim pll_ctrl_cosim.sv pll_ctrl.sv
