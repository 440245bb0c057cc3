# Behavioural model of pll_core

`pll_model` (pll_model.sp) stands in for the analog top in long runs: cold start, calibration and
ripple. It has exactly the ports of pll_core in the same order, so a deck swaps one for the other by the
subcircuit name. Every control is read at half of `vdd_ref`, and fb, clk_out, cmp_hi and cmp_lo are
vdd-level outputs. The model is noiseless, so it gives no random jitter.

## Oscillator

The ring is an OpenVAF module (ring_oscillator.va). Its frequency is

ln f = ln f_band(vctrl) + pull (c - 16) + pull_curve (c - 16)^2 + s(c, b) u + sens_fast (u - u_lag) + sens_vdd ln(vdd / vdd_ref)

s(c, b) = sens0 + sens_step c + (1 - w) T_low(c) + w T_high(c), w = (b - sens_band_low) / (sens_band_high - sens_band_low)

where c is the trim code, b the band, u is ln(vddr / vddr_ref) and u_lag follows u with the time
constant `sens_tau`. s is the settled sensitivity d ln f / d ln vddr. T_low and T_high are tables of its
departure from the line sens0 + sens_step c, measured in the lock bands of 600 and 800 MHz and linear in
c between their codes:

| table | band | codes | parameters |
|---|---|---|---|
| T_low | sens_band_low | 0, 8, 12, 16, 20, 24, 31 | sens_low0 to sens_low31 |
| T_high | sens_band_high | 0, 6, 7, 8, 9, 14, 15, 16, 17, 22, 23, 24, 25, 31 | sens_high0 to sens_high31 |

The weight w is held at 0 below sens_band_low and at 1 above sens_band_high. The tables default to
zero, which leaves the straight line, so a parameter file written before the tables still loads.

The sens_fast term is the ring's quick response to a supply step before its bias settles, which the
settled sensitivity does not show. Each band's curve passes through three measured points at
`v_low`, `v_mid` and `v_high` (trim 10000 on V2), quadratic in ln f between them and straight beyond.
The bits of band and trim are read through a smooth threshold, so a code change moves f within the
control's own edge.

The module puts 1 pA per Hz into a 1 pF capacitor, so the node `phase` holds the ring's phase in
cycles. The divider and detector read the ring through `ring = sin(2 pi phase)`. The module bounds the
time step so that a point lands 0.5 ps after every quarter cycle, which places every ring edge within
0.5 ps and lets clk_out (a sine between 0 and vdd) cross mid-supply at the right time under linear
interpolation. No other element needs points at the ring's rate, so decks must not put a capacitor on
clk_out.

The ring latches at power-up (`latched=1`). It is held stopped while ring_start is high and runs once
ring_start has been high and is released. With `latched=0` it runs from the start.

## Other parts

| part | model |
|---|---|
| detector | two XSPICE d_dff with an AND reset of `reset_delay` (200 ps), every other delay `gate_delay` (1 ps) |
| divider | XSPICE d_fdiv by 6, 7 and 8 on the ring's edges, one picked by ratio codes 0, 1 and 2 |
| pump | the charge law below, fading within 30 mV of `cp_floor` and of vdd less `cp_headroom`, into `cvcp` on vcp |
| loop, reset and preset gates | `ron` each. The reset gate ties vcp to a follower of vctrl (offset `buffer_offset`), and the preset gate ties vctrl to `vmid_ratio` vdd through `rmid` |
| filter | `rfilter` in series with `c1` from vctrl (inner node `zero`), and `c2` from vctrl |
| window comparators | cmp_hi when vcp exceeds the follower by `window`, cmp_lo when it falls `window` below |
| header | each switch a conductance that gives exactly `drop1`, `drop2` or `drop3` at `vdd_ref` into the ring, drawn as a resistor that takes `iring` on V2, with `cdec` on vddr and the selects reaching the switches through `header_tau` |

The drops scale with vdd, so vddr keeps a fixed share of vdd and ripple on vdd reaches vddr in full.

## Pump charge

The detector's reset waits until both of its outputs sit at the rail, so the pump's charge per
reference cycle grows with the lead as a current times the lead. The charge gain,
(Q(+L) - Q(-L)) / (2 Icp L) with Icp the current in 1 ns pulses, lies within 1.01 to 1.07 from 20
to 200 ps at every corner. The current in pulses is about 0.9 times the DC current.

The model's pump (subcircuit `pump_charge`) delivers, per reference cycle in which up leads dn by
lead,

Q = charge_offset + pulse_ratio icp lead + charge_excess tanh((lead - charge_centre) / charge_width)

The fit sets pulse_ratio to the current in pulses over the DC current icp, charge_offset to the
measured charge at zero lead and charge_excess to zero, so the law is linear. The pulse term flows
while up or dn is high alone. The offset and the tanh step flow while both are high, over
`reset_delay` plus `gate_delay`, and the node `span` holds the lead (1 V per ns) during that time.

## Fit

`pllbench.model.fit` measures the core's blocks through the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in five groups of runs. The ring's runs take pll_ring (pll_core without its idle
front end, spice/pll_ring.spice) with vctrl forced by a source, the pump's current runs take the whole
core, and the pump charge runs the detector, pump and filter alone.

| runs | conditions | parameters |
|---|---|---|
| one per band | trim 10000, V2, vctrl stepped 0.5, 0.85 and 1.2 V, read over their last 18, 16 and 16 ns | f_low, f_mid and f_high of every band |
| pump, up and down | detector outputs forced, loop switch closed, vctrl held at 0.85 V | icp |
| pump charge | the pump bench's detector, pump and filter at the lock point, fb lagging ref by 0, +-20, +-50, +-100, +-200 and +-1000 ps, two cycles each (`pllbench.charge`) | pulse_ratio, charge_offset |
| two first walks at 800 MHz | band and vctrl of the 800 MHz lock point at 10000, V2, vdd 1% low in one run and 1% high in the other, the trim taken down through 31, 24, 16, 8 and 0 | pull, pull_curve, and the first null |
| two first walks at 600 MHz | the same at the 600 MHz lock point | the first null |
| two table walks at 800 MHz | the band where the calibrated loop will lock, each code of T_high at the model's lock vctrl for it | sens0, sens_step, sens_high0 to sens_high31, sens_band_high, drop2 |
| two table walks at 600 MHz | the same at 600 MHz through the codes of T_low | sens_low0 to sens_low31, sens_band_low |
| header | 800 MHz point, V1 then V3 | drop1, drop3, sens_fast, sens_tau |

The pump's charge in a cycle depends on the pulses of the cycles before it, because the follower and
the steering nodes recover over several cycles. Each lead is therefore held for two cycles and only the
second is read, and the signs alternate so that vctrl stays near the lock point.

The loop bench fits less (`pllbench.model.fixed_supply_fit`), because its runs stay on V2 at trim
10000: the band nearest 800 MHz at mid window, that band's curve, the pump's current and charge, and
one header step, which gives sens0 at 10000, sens_fast and sens_tau. The trim terms and tables stay zero.

A trim walk starts from the operating point on its own supply, because after a supply step the ring
was still drifting 80 ns later, and reads its first code from 15 ns. Every later code is read over 6 ns
from 10 ns after the trim changes, at 12.5 ps like the transistor rows. The band, ratio and trim
inputs sit at the supply, as the logic drives them. The walk goes down from 11111, because the DAC
turned on from 00000 takes about 10 ns to move the ring. The sensitivity at each code is the slope
between the two walks, and sens0 and sens_step are the least-squares line through the 800 MHz codes.

The first walks at each target run at one vctrl in the band nearest the target at mid window at
10000. They give the pull (ln f against code at fixed vctrl) and a first null. The logic's last band
search runs at its final code, where the trim's pull differs from that at 10000, so the loop can lock
in the next band, and on the schematic at tt the 800 MHz null moves by about 2 LSB between bands 4
and 5. Inside a band the null also follows vctrl: at ss_hot the sensitivity at 00000 read 0.136% per %
at the 10000 lock point's vctrl and 0.228% per % at its own, 0.17 V lower. The fit therefore rounds
each first null to a code (held within 0 to 31), applies the logic's band search to the model at that
code, with the pull terms, on V2 with vctrl at vmid, and walks the table's codes in that band with
each code at the vctrl where the model runs at the target with it (held within 0.5 to 1.2 V). So each
table holds the sensitivity at the points where the search weighs its codes. In the calibration bench
at ss_hot (schematic, a single run) this moved the 800 MHz
pick from code 4 to 6 and its transistor sensitivity from 0.058 to 0.009% per %.

The walks also give the figures below.

| figure | meaning |
|---|---|
| fit_sens_800_CODE, fit_sens_600_CODE | the sensitivity at each walked code (% per %) |
| carry_step_A_B_pct | magnitude of the change of sensitivity from code A to B at 800 MHz, for 6-7, 7-8, 8-9, 14-15, 15-16, 16-17, 22-23, 23-24 and 24-25, each code at its own lock vctrl as the loop meets it (% per %) |
| carry_step_most_pct | the largest of these |
| fit_band_600_first, fit_band_800_first | the band of the first walks |
| fit_band_600, fit_band_800 | the band of the table walks, where the logic's search on the model ends |
| fit_null_600_first_code, fit_null_800_first_code | the null of the first walks |
| fit_null_600_code, fit_null_800_code | the code at which the sensitivity of the table, linear between the walked codes, first falls through zero |
| fit_walk_vctrl_600_v, fit_walk_vctrl_800_v | the table walk's vctrl at the code that the first walk predicts |

The calibration bench prints beside its rows picked_minus_null_600_lsb and picked_minus_null_800_lsb,
the code that the model's search picked less this null.

sens_tau is the decay of the ring's excess frequency after the header step, and sens_fast is set so
that the model leaves the same excess phase as the transistors. That phase stays after the step and
is read by the half-measurements of the trim search, in the direction of the step.

## Parameters

The band curves default to a fit at tt of the ring before its present reference and band current,
and the other defaults are the planned values. The command
benches fit the oscillator, pump and header at their own corner (`pllbench.model.fit`) and write the
values as .param lines in their run folder.

| parameter | default | meaning |
|---|---|---|
| f_low0 to f_low7, f_mid0 to f_mid7, f_high0 to f_high7 | measured at tt on the earlier ring | ring frequency of each band at v_low, v_mid and v_high (Hz) |
| v_low, v_mid, v_high | 0.5, 0.85, 1.2 | vctrl of the three points (V) |
| vdd_ref, vddr_ref | 1.8, vdd_ref less drop2 | supplies at which the curves hold (V) |
| sens0, sens_step | 0.43, -0.0197 | d ln f / d ln vddr at code 00000, and its step per LSB |
| sens_band_low, sens_band_high | 3, 5 | bands of T_low and T_high |
| sens_low0 to sens_low31, sens_high0 to sens_high31 | 0 | departures of the sensitivity from the line at the tables' codes |
| sens_vdd | 0 | d ln f / d ln vdd with vddr held |
| sens_fast, sens_tau | 0, 3n | extra d ln f / d ln vddr just after a step, and its decay time (s) |
| pull, pull_curve | -0.00494, 0 | ln f per LSB about code 10000, and its square term |
| latched | 1 | 1 makes the ring wait for ring_start |
| icp | 64u | pump DC current (A) |
| pulse_ratio | 1 | current of a long detector pulse over icp |
| charge_offset, charge_excess | 0, 0 | charge per cycle at zero lead, and the height of its step (C) |
| charge_centre, charge_width | 0, 10p | lead at the middle of the step, and its width (s) |
| rfilter, c1, c2 | 9k, 50p, 1p | loop filter |
| cvcp | 89f | vcp with the loop switch open |
| cp_floor, cp_headroom | 0.3, 0.4 | pump compliance (V) |
| ron, rmid, vmid_ratio | 1.3k, 4.1k, 0.474 | gates, and the preset divider |
| buffer_offset, window | 0, 0.1 | follower offset and comparator threshold (V) |
| drop1, drop2, drop3 | 58m, 38m, 19m | header drops on V1, V2 and V3 at vdd_ref (V) |
| iring, cdec, header_tau | 1.9m, 20p, 0.5n | ring current, vddr decoupling and switch delay |
| reset_delay, gate_delay | 200p, 1p | XSPICE delays |

## Use

The module is compiled into the run folder by each run, never into this directory:

```
openvaf model/ring_oscillator.va -o RUN/ring_oscillator.osdi
```

and loaded before the circuit is read, with `pre_osdi RUN/ring_oscillator.osdi` at the start of the
deck's .control section. `pllbench.model.compile_oscillator` does the first and `model_control` writes
the second. An instance is

```
.include "model/pll_model.sp"
xmodel ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1
+ loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd 0 pll_model icp=64u
```

vss must be the deck's ground, because the XSPICE bridges read their inputs against it. A run that
presets vctrl sets `.ic v(xmodel.vctrl)=V v(xmodel.zero)=V`. The phase is `v(xmodel.phase)` and the
oscillator's frequency in GHz is `v(xmodel.frequency)`.

A locked run costs 1 to 2 s of CPU time per microsecond of simulated time on one core (144 s for
130 us at 800 MHz at tt, and 120 s for a cold start with the logic through calibration to lock), most
of it in the four points of every ring cycle and the steps around each reference and feedback edge.
