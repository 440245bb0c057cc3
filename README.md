# bide-steady

bide-steady is an 800 MHz clock multiplier for the transmit lane of a die-to-die link, on SKY130.
It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by 6, 7 or 8, and its
output is forwarded beside the data next to busy logic. Its ring oscillator's supply sensitivity
is trimmed on chip: a compensation pull-down slows the ring as its supply rises, and a sign-only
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
 bias: ibias_cp from a fraction of vdd across a replica of the filter's resistor; the other currents from a beta multiplier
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

## Results

RESULTS_TABLE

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
