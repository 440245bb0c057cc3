# bide-steady

bide-steady is an 800 MHz clock multiplier for the transmit lane of a die-to-die link, on SKY130.
It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by 6, 7 or 8, and its
output is forwarded beside the data next to busy logic. Its ring oscillator's supply sensitivity
is trimmed on chip. A compensation pull-down slows the ring as its supply rises, and a sign-only
binary search sets the pull-down's strength from the direction in which the frequency moves when
the ring's supply is stepped (Wu, Mayaram and Moon, "An On-chip Calibration Technique for Reducing
Supply Voltage Sensitivity in Ring Oscillators", section "Calibration Technique and Circuits").

The analog blocks are hand-written SPICE on the kit's devices, one block a file in `spice/`. The
control logic is SystemVerilog in `rtl/`, and the behavioural model of the analog top, used for
cold start, calibration and long runs, is in `model/`. The ring and header are drawn by Magic Tcl scripts in `layout/` from the kit's
device generators, and every testbench simulates their extraction. The logic has not been through
the OpenROAD flow yet (see `signoff/pending`).

## Block diagram

```
 ref ──► pfd ── up,upb,dn,dnb ──► charge_pump ── vcp ─[loop switch]─ vctrl ──► vco ── outp,outn ─┬─► d2s ─► out_driver ─► clk_out (200 fF)
  │       ▲                        │ reset gate: vcp ─ vctrl_buf        │          ▲      ▲        └─► d2s ─► divider ─┐
  │       │                        │ preset gate: vctrl ─ vmid     loop_filter   vddr  ring_ref, vb                    │
  │       │                        └─ window comparators ─► cmp_hi, cmp_lo       header  trim_dac ◄─ trim[4:0]          │
  │       └──────────────────────────────────────── fb ◄──────────────────────────────────────────────────────────────┘
  └──► pll_ctrl (rtl, clk_logic = ref / 2): sequencer, band search, trim search, lock detection, registers
 bias: ibias_cp from a fraction of vdd across a replica of the filter's resistor, ibias_cmp from a beta multiplier;
       vctrl reaches the ring through ring_bias (its V-to-I converter and a local reference on vddr, which also biases trim_dac)
```

| block | file | function |
|---|---|---|
| bias | spice/bias.spice | ibias_cp (16 uA) as 0.32 vdd over four copies of the filter's resistor unit, and ibias_cmp (10 uA) from a beta multiplier with a start-up leg |
| pfd | spice/pfd.spice | tristate detector of two resettable flip-flops with a keeper on each arm node, reset delayed by two inverters to about 400 ps at tt (pfd_bench, schematic), so that both outputs reach the rail first |
| charge_pump | spice/charge_pump.spice | cascoded 64 uA pump with current steering, loop switch, reset gate to a follower of vctrl, preset gate to a gated vmid divider, window comparators at +-100 mV |
| loop_filter | spice/loop_filter.spice | 9 kOhm in series with 50 pF, and 1 pF |
| ring_bias | spice/ring_bias.spice | the ring's local reference on vddr (a weak-inversion pair's ptat current lifting the kit's pnp junction) and V-to-I converter, whose offset current also carries a pmos term (an lvt device driven a regular pfet's drop below vddr, so the ring's drift holds at the skewed processes), and whose offset follower and 120 um transconductor are split into legs that the band bits switch, so the band current is (5 + band) / 5 of band 0's and the gain stays flat from 0.45 V in every band, with native cascodes that keep the legs' drains off vbp and the control diode; it stays a schematic with wire estimates |
| vco | spice/vco.spice, layout/vco.tcl | the ring as drawn: four Lee-Kim cells folded in two rows, 3-bit switched-capacitor bands painted as plates, compensation NMOS on every output, half a copy of the converters' input gates and wiring on the third stage, start-up pull-downs and the vbp diode |
| trim_dac | spice/trim_dac.spice | 5-bit current DAC from the ring's reference into the diode-connected NMOS that sets vb, built from one unit device, its output scaled with the band by (9 + band) / 9 |
| header | spice/header.spice, layout/header.tcl | three PMOS switches of 30, 20 and 10 Ohm from vdd to vddr between one vdd and one vddr strap, 20 pF decoupling |
| d2s | spice/d2s.spice | differential-to-single converter on vddr: a pfet_01v8_lvt pair at the ring's differential crossing, crossed NMOS mirrors and equal gate counts on both edges (two instances load the ring alike) |
| divider | spice/divider.spice | TSPC counter dividing by 6, 7 or 8, counting on the falling edge of its clock |
| out_driver | spice/out_driver.spice | four-stage tapered driver into 200 fF, on vdd, taking the converter's vddr-level output |
| pll_core | spice/pll_core.spice | analog top, every control a port |
| pll_ring | spice/pll_ring.spice | pll_core without its front end (bias, detector, pump, filter), for the runs with the loop open and vctrl forced; generated from pll_core.spice by scripts/ring_core.py (`make ring-core`) |
| pll_ctrl | rtl/pll_ctrl.sv | control logic, described in rtl/README.md |
| pll_model | model/pll_model.sp | behavioural model of pll_core, described in model/README.md |

## Ports of pll_core

| port | direction | function |
|---|---|---|
| ref | in | 100 MHz reference |
| band0 to band2 | in | oscillator band, a higher code is faster |
| trim0 to trim4 | in | compensation strength, 00000 turns it off |
| sel1, sel2, sel3 | in | one-hot oscillator supply V1 (low), V2, V3 (high) |
| ratio0, ratio1 | in | division by 6, 7 or 8 for codes 0, 1 and 2 |
| loop_en | in | closes the loop switch from vcp to vctrl |
| pump_reset | in | ties vcp to the follower of vctrl |
| vctrl_preset | in | ties vctrl to vmid (0.474 vdd) |
| ring_start | in | pulls the ring out of its latched state, held through preset |
| cmp_hi, cmp_lo | out | vcp above or below the follower of vctrl by 100 mV |
| fb | out | divided clock to the logic |
| clk_out | out | output clock, for a load of 200 fF |
| vdd, vss | supply | 1.8 V within 5% |

Every control is a vdd-level input, active high. The logic's ports and registers are in
rtl/README.md.

## Results

The table below holds every row of signoff/pll.toml at the three corners (tt: 1.8 V, 27 C;
ss_hot: 1.71 V, 125 C; ff_cold: 1.89 V, -40 C). The rows of the specification are locked, and the
rows below them are the project's own budgets for single blocks. The ring and the header are
drawn, and every bench that simulates them reads their extraction (capacitance only), while the
other blocks are schematics with junction areas and estimated wire loads. The column "from" says
so row by row: "schematic, vco and header extracted" marks a row whose bench simulates both drawn
blocks. The status column is signoff's own wording, which calls such a mixed netlist a
schematic. Rows marked model come from the behavioural model fitted at the same corner to those
netlists. A missed row stands in signoff/pending with its reason. The block below is written by
`make results` from the last run of `signoff run signoff/pll.toml`, here the run of commit edb58cb on a clean clone
with an empty HOME, as CI runs it. signoff leaves no values for a row whose bench failed at any
corner, so such a row reads "no value" at every corner here, and its figures at the other corners
are in the bench's log under build/signoff/pll/spec. The last figures on the schematic with wire
estimates, before the drawing, are kept in doc/schematic_results.md.

<!-- results table: start -->

Generated by scripts/results_table.py from build/signoff/pll/spec (values.csv and table.md), as left by `signoff run signoff/pll.toml` (`make results`). Do not edit by hand.

| row | limit | tt | ss_hot | ff_cold | unit | from | bench | status |
|---|---|---|---|---|---|---|---|---|
| range_low | at most 600 | 270.8 | 187.4 | 408.3 | MHz | schematic, vco and header extracted | tuning | met on the schematic |
| range_high | at least 800 | 1327 | 1077 | 1699 | MHz | schematic, vco and header extracted | tuning | met on the schematic |
| band_overlap | at least 20 | 46.35 | 44.33 | 45.39 | % | schematic, vco and header extracted | tuning | met on the schematic |
| sensitivity_600 | at most 0.15 | 0.009627 | 0.007286 | 0.01305 | % per % | schematic, vco and header extracted | calibration | met on the schematic |
| sensitivity_800 | at most 0.15 | 0.01293 | 0.01495 | 0.009255 | % per % | schematic, vco and header extracted | calibration | met on the schematic |
| ripple_jitter | at most 45 | 3.392 | 5.214 | 3.044 | ps rms | model | calibration | met on the schematic |
| ripple_jitter_stretch | at most 20 (stretch) | 3.392 | 5.214 | 3.044 | ps rms | model | calibration | met on the schematic (stretch) |
| random_jitter | at most 12 | 8.639 | 7.935 | 8.498 | ps rms | model | noise | met on the schematic |
| ref_spur | at most -33 | -77.84 to -70.23 (10 values) | -83.01 to -63.62 (10 values) | -81.98 to -73.14 (10 values) | dBc | schematic, vco and header extracted | pump | met on the schematic |
| ref_spur_stretch | at most -36 (stretch) | -77.84 to -70.23 (10 values) | -83.01 to -63.62 (10 values) | -81.98 to -73.14 (10 values) | dBc | schematic, vco and header extracted | pump | met on the schematic (stretch) |
| bandwidth_low | at least 3 | 5.537 | 5.098 | 5.031 | MHz | model | tuning | met on the schematic |
| bandwidth_high | at most 8 | 6.745 | 6.467 | 6.236 | MHz | model | tuning | met on the schematic |
| peaking | at most 1.5 | 0.636 | 0.5535 | 0.8355 | dB | model | tuning | met on the schematic |
| duty_cycle | at least 47, at most 53 | 48.16 to 51.48 (30 values) | 48.13 to 52.53 (30 values) | 48.32 to 50.94 (30 values) | % | schematic, vco and header extracted | buffer | met on the schematic |
| power | at most 12 | 6.024 | - | - | mW | schematic, vco and header extracted | loop | met on the schematic |
| lock_typical | at least 1 | 1 | - | - |  | schematic, vco and header extracted | loop | met on the schematic |
| lock | at least 1 | 1 | 1 | 1 |  | schematic, vco and header extracted | loop | met on the schematic |
| model_agreement | at most 20 | 2.194 | 6.305 | 4.595 | % | schematic, vco and header extracted | loop | met on the schematic |
| logic_bench | at most 0 | 0 | - | - |  | configured | logic | met |
| logic_cases | at least 8 | 9 | - | - |  | configured | logic | met |
| reset_unknowns | at most 0 | 0 | - | - |  | configured | logic | met |
| route_violations | at most 0 | no value | - | - |  | - | flow | not measured |
| flow_derate | at least 5 | no value | - | - |  | - | flow | not measured |
| setup_slack_slow | at least 0 | no value | - | - | ns | - | flow | not measured |
| hold_slack_slow | at least 0 | no value | - | - | ns | - | flow | not measured |
| setup_slack_fast | at least 0 | no value | - | - | ns | - | flow | not measured |
| hold_slack_fast | at least 0 | no value | - | - | ns | - | flow | not measured |
| control_window_margin | at least 0 | 272.6 | 174 | 298.9 | mV | schematic, vco and header extracted | tuning | met on the schematic |
| divider_count | at most 0 | 0 | 0 | 0 |  | schematic | divider_bench | met on the schematic |
| loop_filter_resistance_tt | at least 5.1, at most 10.6 | 9.032 | - | - | kOhm | schematic | loop_filter_bench | met on the schematic |
| loop_filter_resistance_ss_hot | at least 6.8, at most 14.1 | - | 10.81 | - | kOhm | schematic | loop_filter_bench | met on the schematic |
| loop_filter_resistance_ff_cold | at least 5.1, at most 9.3 | - | - | 7.548 | kOhm | schematic | loop_filter_bench | met on the schematic |
| comparator_offset_hi_0p5 | at least -25, at most 25 | -8.793 to 12.6 (2 values) | -12.16 to 8.767 (2 values) | -5.02 to 17.97 (2 values) | mV | schematic | comparator_offset | met on the schematic |
| comparator_offset_hi_0p85 | at least -25, at most 25 | -9.091 to 12.45 (2 values) | -13.08 to 7.801 (2 values) | -4.928 to 17.05 (2 values) | mV | schematic | comparator_offset | met on the schematic |
| comparator_offset_hi_1p2 | at least -25, at most 25 | -10.86 to 12.08 (2 values) | -16.31 to 6.561 (2 values) | -5.914 to 16.84 (2 values) | mV | schematic | comparator_offset | met on the schematic |
| comparator_offset_lo_0p5 | at least -25, at most 25 | -15.27 to 12.31 (2 values) | -18.51 to 6.965 (2 values) | -11.73 to 17.68 (2 values) | mV | schematic | comparator_offset | met on the schematic |
| comparator_offset_lo_0p85 | at least -25, at most 25 | -11.33 to 12.98 (2 values) | -14.45 to 8.502 (2 values) | -7.827 to 18.33 (2 values) | mV | schematic | comparator_offset | met on the schematic |
| comparator_offset_lo_1p2 | at least -25, at most 25 | -10.98 to 13.64 (2 values) | -14.44 to 9.626 (2 values) | -7.771 to 19.06 (2 values) | mV | schematic | comparator_offset | met on the schematic |
| ring_sens_untrimmed | at least 0.1 | 0.2889 | 0.2488 | 0.438 | % per % | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_sens_full_trim | at most -0.1 | -0.4654 | -0.4816 | -0.2804 | % per % | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_sens_untrimmed_margin_tt | at least 0.125 | 0.2889 | - | - | % per % | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_sens_untrimmed_margin_ss_hot | at least 0.272 | - | 0.2488 | - | % per % | schematic, vco and header extracted | vco_bench | missed on the schematic |
| ring_sens_untrimmed_margin_ff_cold | at least 0.125 | - | - | 0.438 | % per % | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_sens_full_trim_margin_tt | at most -0.164 | -0.4654 | - | - | % per % | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_sens_full_trim_margin_ss_hot | at most -0.164 | - | -0.4816 | - | % per % | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_sens_full_trim_margin_ff_cold | at most -0.164 | - | - | -0.2804 | % per % | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_trim_pull | at least 0.85 | 0.8191 | 0.8437 | 0.8172 |  | schematic, vco and header extracted | vco_bench | missed on the schematic |
| ring_trim_step | at most 0.06 | 0.02975 | 0.02411 | 0.02714 | % per % per LSB | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_vdd_only | at most 0.02 | 7.569e-05 | 5.001e-05 | 0.0002255 | % per % | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_reference_settle | at most 10 | 4.25 | 5.25 | 3.25 | ns | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_step_phase | at most 20 | 62.78 | 82.96 | 44.09 | ps | schematic, vco and header extracted | vco_bench | missed on the schematic |
| ring_fmax_v1 | at least 880 | 1265 | 1034 | 1607 | MHz | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_fmin | at most 560 | 307.7 | 211.3 | 469.4 | MHz | schematic, vco and header extracted | vco_bench | met on the schematic |
| ring_temperature_drift | at least -5, at most 5 | -3.077 | -3.114 | 3.503 | % | schematic, vco and header extracted | ring_drift | met on the schematic |
| charge_gain_low | at least 0.9 | 1.001 to 1.01 (10 values) | 0.9991 to 1.019 (10 values) | 1.006 to 1.014 (10 values) |  | schematic, vco and header extracted | pump | met on the schematic |
| charge_gain_high | at most 1.1 | 1.024 to 1.05 (10 values) | 1.007 to 1.05 (10 values) | 1.041 to 1.068 (10 values) |  | schematic, vco and header extracted | pump | met on the schematic |
| watch_wrong_trips | at most 0 | 0 | 0 | 0 |  | schematic, vco and header extracted | watch | met on the schematic |
| sensitivity_step_resolution | at most 0.005 | 0.0004589 | 7.129e-05 | 4.28e-05 | % per % | schematic, vco and header extracted | calibration | met on the schematic |
| sensitivity_vdd_only_600 | at most 0.02 | 0.01048 | 0.006896 | 0.006223 | % per % | schematic, vco and header extracted | calibration | met on the schematic |
| sensitivity_vdd_only_800 | at most 0.02 | 0.008556 | 0.003796 | 0.01065 | % per % | schematic, vco and header extracted | calibration | met on the schematic |
| sensitivity_residual_600 | at most 0.045 | 0.009627 | 0.007286 | 0.01305 | % per % | schematic, vco and header extracted | calibration | met on the schematic |
| sensitivity_residual_800 | at most 0.045 | 0.01293 | 0.01495 | 0.009255 | % per % | schematic, vco and header extracted | calibration | met on the schematic |
| trim_carry_step | at most 0.06 | 0.03312 | 0.02825 | 0.03235 | % per % | schematic, vco and header extracted | calibration | met on the schematic |
| d2s_duty_low | at least 49 | 49.77 | 50.08 | 49.68 | % | schematic, vco and header extracted | d2s_bench | met on the schematic |
| d2s_duty_high | at most 51 | 49.98 | 50.24 | 49.88 | % | schematic, vco and header extracted | d2s_bench | met on the schematic |
| half_sign_match_00000 | at least 1 | 1 | 1 | 1 |  | schematic, vco and header extracted | calibration | met on the schematic |
| half_sign_match_11111 | at least 1 | 1 | 1 | 1 |  | schematic, vco and header extracted | calibration | met on the schematic |
| logic_trim_failures | at most 0 | 0 | - | - |  | configured | logic_trim | met |
| trim_walk_failures | at most 0 | 0 | - | - |  | configured | trim_walk | met |
| trim_walk_cases | at least 9 | 9 | - | - |  | configured | trim_walk | met |

<!-- results table: end -->

The phase error is positive when fb lags ref. The lock transient is in doc/plots/lock_tt.png and
the tuning curves in doc/plots/tuning_tt.png, both drawn from the signoff run named in their titles
by the plot commands that `make loop` and `make tuning` use. Those two write their plots under
build/plots, and `make results` copies them into doc/plots.

![lock transient](doc/plots/lock_tt.png)
![tuning curves](doc/plots/tuning_tt.png)

## Use

Two commands do all the set-up on a new machine:

| command | what it does |
|---|---|
| `make loop` | the main job: the model's fit and the whole transistor loop at tt, and its lock transient in build/plots/lock_tt.png |
| `make test` | the tests and `signoff run` on every configuration in signoff/, then prints signoff/pending (this is what `.ci/run` runs) |

| command | what it does |
|---|---|
| `make layout` | the ring and header drawn by Magic from layout/vco.tcl and layout/header.tcl, as .mag and GDS in build/layout (also run by `make test`) |
| `make layout-plots` | doc/plots/layout_vco.png and layout_header.png, drawn from the GDS by scripts/layout_png.py with KLayout's Python module ($PYTHON_EXE) |
| `make model` | the model fitted at tt, its loop from the transistor loop's start and its ripple run |
| `make model-parameters` | the model fitted at ss_hot and ff_cold, written to tests/cases/ for the logic bench's window cases |
| `make tuning` | the tuning bench at tt, and the tuning curves in build/plots/tuning_tt.png |
| `make noise` | the random jitter estimate at every corner, as the noise bench of `make test` runs it |
| `make halves` | both half-measurements of the trim search on the locked transistor core at trim 00000 and 11111, at every corner (outside CI) |
| `make trim-search` | the trim search at 800 MHz decided by transistor halves, beside the transistor null of the sensitivity with vdd stepped, at every corner (outside CI) |
| `make trim-ends` | the ring's sensitivity at trim 00000 and 11111 at 600 and 800 MHz, ten mismatch samples at every corner (outside CI) |
| `make drift` | the ring's drift from -40 to 125 C at frozen codes, and the model's lock with codes picked at the other end, at tt, ss_hot, ff_cold, sf and fs (outside CI) |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, and the ring's drift at sf and fs, through sweeps/crossings.toml (outside CI) |
| `make lint` | Verilator's lint of the logic |
| `make ring-core` | spice/pll_ring.spice again from spice/pll_core.spice, after a change to the analog top (a test fails while it is stale) |
| `make results` | this README's results table, from the last `signoff run signoff/pll.toml`, and the plots of `make loop` and `make tuning` copied into doc/plots |
| `make cpu-table RUN=...` | the failures document's table of CPU per bench and corner, from the same run |
| `make views RUN=...` | the table of doc/views.rst, the ring path's figures on the extraction beside the schematic's last, from the same run |

A block's testbench runs with `signoff sim signoff/pll.toml BENCH --corner tt`.

The project needs these tools on the machine: ngspice (with XSPICE and d_cosim), OpenVAF,
Verilator, Icarus Verilog, Magic with the kit's sky130A set-up under $PDK_ROOT, KLayout's Python
module for the layout plots, Python 3 with venv, make, and `signoff`, the project's sign-off
command. `signoff run signoff/pll.toml` judges the rows of the whole clock multiplier, and
`signoff run signoff/ring.toml` and `signoff run signoff/header.toml` judge the drawn ring and
header as blocks (DRC in Magic's and the kit's KLayout decks, LVS, and each block's own rows on its
extraction). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items, `signoff/pending`. .ci/run
ends with the CPU time of every process that it ran, against a budget of 3.5 core-hours.

## Documents

- doc/design_review.rst: faults found in the plan and in the first loop, their fixes and the row,
  bench or test that covers each.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/crossings.rst: the blocks' testbenches at the crossings of the ranges.
- doc/schematic_results.md: the last results of every row on the schematic with wire estimates,
  before the ring and header were drawn.
- doc/views.rst: the ring path's frequency, step phase, duty and sensitivity after trim on the
  schematic and on the extraction side by side.
- rtl/README.md: the logic's ports, sequence, lock detection, registers and bench.
- model/README.md: the behavioural model, its parameters and its fit.
- doc/plots/: lock transient and tuning curves at tt, and the drawn ring and header.
