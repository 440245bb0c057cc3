# bide-steady

bide-steady is an 800 MHz clock multiplier for the transmit lane of a die-to-die link, on SKY130.
It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by 6, 7 or 8, and its
output is forwarded beside the data next to busy logic. Its ring oscillator's supply sensitivity
is trimmed on chip. A compensation pull-down slows the ring as its supply rises, and a sign-only
binary search sets the pull-down's strength from the direction in which the frequency moves when
the ring's supply is stepped (Wu, Mayaram and Moon, "An On-chip Calibration Technique for Reducing
Supply Voltage Sensitivity in Ring Oscillators", section "Calibration Technique and Circuits").

The analog blocks are hand-written SPICE on the kit's devices, one block a file in `spice/`.
The control logic, the behavioural model and the layout are not built yet (see `signoff/pending`).

## Block diagram

```
 ref ──► pfd ── up,upb,dn,dnb ──► charge_pump ── vcp ─[loop switch]─ vctrl ──► vco ── outp,outn ─┬─► d2s ─► out_driver ─► clk_out (200 fF)
          ▲                        │ reset gate: vcp ─ vctrl_buf        │          ▲      ▲        └─► d2s ─► divider ─┐
          │                        │ preset gate: vctrl ─ vmid     loop_filter   vddr    vb                              │
          │                        └─ window comparators ─► cmp_hi, cmp_lo       header  trim_dac ◄─ trim[4:0]          │
          └──────────────────────────────────────── fb ◄──────────────────────────────────────────────────────────────┘
 bias: ibias_cp from a fraction of vdd across a replica of the filter's resistor, the other currents from a beta multiplier
```

| block | file | function |
|---|---|---|
| bias | spice/bias.spice | ibias_cp (16 uA) as 0.32 vdd over four copies of the filter's resistor unit, and 10, 10 and 20 uA from a beta multiplier with a start-up leg |
| pfd | spice/pfd.spice | tristate detector of two resettable flip-flops, reset path about 210 ps |
| charge_pump | spice/charge_pump.spice | cascoded 64 uA pump with current steering, loop switch, reset gate to a follower of vctrl, preset gate to a gated vmid divider, window comparators at +-100 mV |
| loop_filter | spice/loop_filter.spice | 9 kOhm in series with 50 pF, and 1 pF |
| vco | spice/vco.spice | V-to-I converter with offset current, four Lee-Kim cells, 3-bit switched-capacitor bands, compensation NMOS on every output, start-up pull-down |
| trim_dac | spice/trim_dac.spice | 5-bit current DAC into the diode-connected NMOS that sets vb |
| header | spice/header.spice | three PMOS switches of 30, 20 and 10 Ohm from vdd to vddr, 20 pF decoupling |
| d2s | spice/d2s.spice | differential-to-single converter (two instances load the ring alike) |
| divider | spice/divider.spice | TSPC counter dividing by 6, 7 or 8 |
| out_driver | spice/out_driver.spice | four-stage tapered driver into 200 fF |
| pll_core | spice/pll_core.spice | analog top, every control a port |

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

Every control is a vdd-level input, active high.

## Results

All figures are from the schematic (no block is drawn yet) at the typical corner (tt: 1.8 V,
27 C) unless a corner is named, as printed by the named run. The rows of the specification are judged by `signoff run`;
the block figures come from each block's first-cut testbench
(`signoff sim signoff/pll.toml BLOCK_bench --corner tt`).

| figure | value | run |
|---|---|---|
| transistor loop at N = 8 from a 0.98 ns phase error, locked | 1 (lock_typical met) | loop, tt |
| settling to within 20 ps of the final phase error | 673 ns | loop, tt |
| static phase error (fb behind ref) | 36 ps | loop, tt |
| power at 800 MHz | 4.60 mW (limit 12) | loop, tt |
| CPU time of the closed-loop transient (1.5 us, 299,000 Newton iterations) | 1240 s | loop, tt |
| detector, pump, filter and bias on transistors around the behavioural oscillator | locked, settles in 393 ns | loop_front_end, tt (schematic front end, model oscillator) |
| behavioural loop (model/loop.sp) | locked, settles in 523 ns | `make model` (model, planned gain of 320 MHz/V) |
| Icp times R | 0.574 V (0.319 of vdd) | bias_bench, tt |
| pump current up / down at 0.85 V | 64.03 / 64.01 uA | charge_pump_bench, tt |
| up/down mismatch over 0.5 to 1.2 V | 1.10% | charge_pump_bench, tt |
| follower error over 0.4 to 1.3 V | 3.7 mV | charge_pump_bench, tt |
| comparator trips over 0.4 to 1.3 V | +100.8 to +102.5 mV, -97.2 to -103.5 mV | charge_pump_bench, tt |
| vctrl preset error after 8 us from 0 V | -0.001 mV | charge_pump_bench, tt |
| ring range over vctrl 0.5 to 1.2 V, trim 10000, V2 | 358 to 1372 MHz | tuning_curves, tt |
| least band overlap | 35.4% | tuning_curves, tt |
| tuning slope k over the window | 0.40 to 0.45 per volt | tuning_curves, tt |
| top band at V1, trim 11111, vctrl 1.2 V | 1335 MHz | vco_bench, tt |
| supply sensitivity at 800 MHz, trim 00000 / 10000 / 11111 | +0.43 / +0.08 / -0.18% per % | vco_bench, tt |
| supply sensitivity at 600 MHz, trim 00000 / 10000 / 11111 | +0.41 / +0.07 / -0.17% per % | vco_bench, tt |
| frequency pull of the trim, f(11111) / f(00000) | 0.858 | vco_bench, tt |
| ring started from every node at 0 V | oscillates at 819 MHz only after ring_start | vco_bench, tt |
| detector reset pulse | 212 ps | pfd_bench, tt |
| detector net output at +20 / -20 ps | +22.4 / -21.5 ps (no dead zone) | pfd_bench, tt |
| divider count at 2 GHz, ratios 6, 7, 8 | 6, 7, 8 | divider_bench, tt |
| header drop on V1 / V2 / V3 at 1.9 mA | 57.9 / 38.1 / 18.9 mV (step 39.0 mV) | header_bench, tt |
| duty cycle of d2s / out_driver into 200 fF | 49.8% / 50.0% | d2s_bench, out_driver_bench, tt |

The lock row at every corner is still open. In the whole `signoff run` of CI the same loop bench
also locked at ss_hot, in 673 ns at 3.93 mW, while at ff_cold its operating point failed and the
vctrl preset was lost, so that run stopped. The CPU time of the loop moves with the machine's load: the same 299,000 iterations
once took 700 s.

The lock transient is in doc/plots/lock_tt.png and the tuning curves in doc/plots/tuning_tt.png
(both written by the Makefile targets named in their titles).

![lock transient](doc/plots/lock_tt.png)
![tuning curves](doc/plots/tuning_tt.png)

## Use

Two commands do all the set-up on a new machine:

| command | what it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at tt, and its lock transient in doc/plots/lock_tt.png |
| `make test` | the tests and `signoff run` on every configuration in signoff/, then prints signoff/pending (this is what `.ci/run` runs) |

`make model` runs the behavioural loop from the same start, and `make tuning` plots the ring's tuning
curves at tt into doc/plots/tuning_tt.png. A block's first-cut testbench runs with
`signoff sim signoff/pll.toml BLOCK_bench --corner tt`.

The project needs these tools on the machine: ngspice, Python 3 with venv, make, and `signoff`,
the project's sign-off command. `signoff run signoff/pll.toml` judges the specification's rows;
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list of open items, `signoff/pending`.

## Documents

- doc/design_review.rst: faults found in the plan, their fixes and the run or test that covers each.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/plots/: lock transient and tuning curves at tt.
