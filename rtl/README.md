# pll_ctrl

pll_ctrl is the control logic of the clock multiplier. It holds the start-up sequencer, the band
search, the trim search, lock detection and the register block. It runs on clk_logic, the
reference divided by two, which toggles on the falling edge of the reference. Every control of the
pump and the header therefore moves half a reference period after a rising edge of ref, away from
the detector's pulses. clk_logic is driven out as cfg_clk for the register port.

The reference input is named ref_clk, because ref is a keyword of SystemVerilog.

## Ports

| port | direction | function |
|---|---|---|
| ref_clk | in | 100 MHz reference |
| rst_n | in | asynchronous reset, active low, released through two flip-flops on ref's falling edge |
| fb | in | divided clock from the divider |
| cmp_hi, cmp_lo | in | window comparators, synchronised by two flip-flops |
| cfg_clk | out | clk_logic, the clock of the register port |
| addr[2:0], wdata[7:0], write | in | register port, sampled on the rising edge of cfg_clk |
| rdata[7:0] | out | register read data, from addr |
| loop_en | out | closes the loop switch |
| pump_reset | out | closes the reset gate |
| vctrl_preset | out | closes the preset gate |
| ring_start | out | held through every preset, released 16 logic cycles before counting |
| sel[3:1] | out | one-hot supply V1 (low), V2, V3 (high), make-before-break |
| band[2:0], trim[4:0], ratio[1:0] | out | codes in use |
| lock, lol, cal_fail, cal_done | out | status |

Every output comes from a flip-flop, except lock and lol, which are also forced by the reference
watchdog, and rdata.

## Sequence

A logic cycle is 20 ns. After reset, and after a restart, a ratio write or an automatic relock, the
sequencer runs the steps below.

| step | length | controls |
|---|---|---|
| preset | 400 logic cycles | preset gate and reset gate on, loop open, V2, ring_start held |
| ring start | 16 logic cycles | ring_start released |
| band search | three or four windows of 256 reference cycles | band 4 first, then a binary search for the two bands around a count of 256, the nearer kept |
| trim search | five or six trials, each two half-measurements | trim from 10000 |
| final band search | preset and band search again at the final code | |
| run | until loss of lock | loop closed on V2, lock detection |

Each half-measurement locks the loop for 128 reference cycles on V3 (step down) or V1 (step up),
counting fb over the lock phase. The loop switch is then opened, the reset gate closes one logic
cycle later, the supply steps (the new switch is on for one logic cycle beside the old one), and the
reset gate is released two logic cycles after the old switch turns off. The comparators are then
watched for up to 64 reference cycles, and the first trip ends the watch. Before every lock phase
the reset gate is closed, released, and only then is the loop switch closed.

A trial is decided after both halves. cmp_hi on the step down with cmp_lo on the step up keeps the
bit, and the mirror pair clears it. Any other outcome is retried once and then clears the bit. A
lock phase whose count is more than two away from 128 sends the search through a band search at the
trial code, once for each trial, and the trial then starts again. A search that has cleared every bit
measures 00000 once more, and that measurement is its last decision. A search that ends at 11111
with the bit kept, or at 00000 with the bit cleared, sets cal_fail and restores 10000. When the final
band search picks a band other than the one the trim search used, the trim search runs once more in
the new band.

Manual band skips every band search and uses BAND_SET. Manual trim skips the trim search and uses
TRIM_SET.

## Lock detection

fb is counted in the fb domain. A toggle from clk_logic, synchronised into the fb domain, cuts the
count into contiguous windows of 256 reference cycles, and each window's count is held in a
snapshot that clk_logic reads eight logic cycles after the window closes. In lock the toggle moves
half a reference period from fb's edges, so a locked window counts exactly 256. A window in which fb
never moved, or whose end the fb domain never saw, counts zero.

Lock is asserted once the running sum of (count - 256) has stayed within one of zero for four
windows. Before lock the sum starts again whenever it leaves that band. In lock, a sum of two or
more, or one window off by three or more, clears lock and sets lol. With auto-relock set the
sequencer then starts again at the preset.

A watchdog clocked by fb samples clk_logic through two flip-flops and counts fb cycles since it last
changed. After 16 fb cycles with no change it clears lock and sets lol at once, without clk_logic.
The release is synchronous to clk_logic, and lock detection then needs four fresh windows. The
watchdog is armed only while the sequencer is in run.

## Registers

| addr | name | access | fields |
|---|---|---|---|
| 0 | CTRL | rw | [1:0] ratio (reset 2), [2] restart (reads 0), [3] manual trim, [4] manual band, [5] auto-relock (reset 1) |
| 1 | STATUS | ro, write one to clear [1] and [4] | [0] lock, [1] lol (sticky), [2] cal_fail, [3] cal_done, [4] bad write, [7:5] state |
| 2 | BAND_SET | rw | [2:0], reset 4 |
| 3 | TRIM_SET | rw | [4:0], reset 10000 |
| 4 | BAND | ro | band in use |
| 5 | TRIM | ro | trim in use |
| 6 | COUNT | ro | last count of 256 reference cycles minus 256, signed, saturated |
| 7 | ID | ro | B5 (hex) |

A write of ratio 3 leaves the ratio unchanged and sets bad write, and the rest of that write takes
effect. A write of a new ratio, or of restart, starts the sequence again at the preset. Bits 7 and
6 of every written word are ignored.

The state field reads 0 in preset, 1 in band search, 2 in a trim lock phase, 3 in a trim step or
watch, and 4 in run.

## Verification

| command | what it runs |
|---|---|
| `rtl/lint.sh` | `verilator --lint-only -Wall` on pll_ctrl and its d_cosim wrapper |
| `python3 rtl/logic_bench.py` | the Icarus reset test, then every case of the bench below |
| `python3 rtl/logic_bench.py --cases sequence` | the reset test and the sequence cases (signoff bench logic) |
| `python3 rtl/logic_bench.py --cases trim` | the reset test and the trim cases (signoff bench logic_trim) |
| `python3 rtl/logic_bench.py --cases NAME,NAME` | the named cases, while working |
| `python3 rtl/trim_walk.py` | the trim search alone in Icarus (signoff bench trim_walk) |

The bench builds the logic with Verilator into a d_cosim library (pll_ctrl_cosim wraps it into one
input vector and one output vector) and runs it in ngspice around pll_model, the behavioural model
of the analog top. It works in $SIGNOFF_DIR, or build/logic_bench outside signoff. It prints
`failures`, `cases` and `reset_unknown_bits`, and lists each broken rule with its case.

The reset test (pll_ctrl_reset_tb.sv) holds rst_n low with the reference and fb running, releases
it, and samples every output bit and every read address for 14 us. It prints `reset_unknown_bits`
and exits non-zero when a bit was ever unknown.

The cases are split into the sequence and trim selections, and signoff runs each as a bench of its
own. The trim selection holds the cases whose run passes through a trim decision.
over_compensated also passes through trim decisions but is kept in the sequence selection, because
the logic row must include a calibration that can't succeed. agreeing_trips and timeout decide a
trial only through the retry rule, so they stay in the sequence selection with the cases on manual
trim. Every case is in exactly one of the two.
`--cases` takes selections (all, sequence, trim) and case names separated by commas, and a name that
is neither, or an empty name, fails the bench before anything runs.

Every case also checks these rules over its whole run: every output known, sel never empty and
never switched without overlap, never two switches on for more than a logic cycle, loop switch and
reset gate never on together, loop switch and preset gate never on together, the reset gate closed
at least one logic cycle after the loop opens, the loop closed at least one logic cycle after the
reset gate is released, every pump and header control moving 3.5 to 7 ns after a rising edge of
ref, and no band change while ring_start is held.

Manual codes in the cases below are the band whose mid-window frequency is nearest 800 MHz in the
model's defaults, and trim 10000. The model's null is read from its defaults too (21.8 for
sens0 = 0.43 and sens_step = -0.0197).

| case | selection | model and stimulus | passes when |
|---|---|---|---|
| cold_start_ratio_6, _7, _8 | trim | defaults, ratio written during preset | calibrated without cal_fail, trim within 1.5 LSB of the null, locked, 256 fb edges in the last window |
| over_compensated | sequence | sens0 = -0.2, manual band | cal_fail, trim 10000, 00000 measured |
| under_compensated | trim | sens0 = 1.0, manual band | cal_fail, trim 10000, 11111 measured |
| band_midpoint | trim | the two bands around 800 MHz moved so that 800 MHz sits 2% above one middle and 3.5% below the next | the final band search moves the band, and the trim search runs again in it |
| trim_pulls_band | trim | pull = -0.03 a LSB, so 11000 cannot lock in the first band | a band search inside the trim search, then calibrated and locked |
| slow_pole_ss_hot | trim | vdd 1.71 V, Icp 60 uA, R 9.6 kOhm, C1 54 pF, C2 1.08 pF, manual band | trim within 1.5 LSB of the null after a first change of eight LSB |
| reference_outage | sequence | manual codes, auto-relock off, ref stopped from 28 to 38 us | lock falls within 1 us, lol set, lock back no sooner than four windows after ref returns |
| long_lock_aligned | sequence | manual codes | lock held to the end with fb within 100 ps of ref |
| slow_drift | sequence | manual codes, vctrl pinned 13 mV low at 26 us | 253 to 255 fb edges a window, then lock cleared and lol set |
| ratio_3_refused | sequence | manual codes, CTRL written with ratio 3 in lock | bad write read back and cleared, ratio still 2, lock held, no restart |
| reset_in_trim | trim | manual band, rst_n low for 300 ns in the trim search | reset values while held, then calibrated and locked |
| agreeing_trips | sequence | cmp_hi forced high from 9 us, manual band | the first trial retried (two steps down) and then cleared to 01000 |
| timeout | sequence | comparator window 1.5 V, manual band | four watches run to their timeout, then 01000 |
| window_ss_hot, window_ff_cold | sequence | the model fitted at that corner and its vdd (tests/cases/model_ss_hot.sp and model_ff_cold.sp, written by `make model-parameters`), manual trim 10000, ratios 6, 7 and 8 written 40 us apart | each ratio locks, and the band that the band search keeps puts the model's lock point inside the control window of 0.5 to 1.2 V |

A case ends at its own event (lock, cal_done or the first decision) through a stop condition, or at a
fixed time. clk_out is left unloaded, because the model's clk_out is a sine that needs no points of
its own.

### Trim walk

The trim walk (pll_ctrl_trim_tb.sv, run by trim_walk.py) drives pll_ctrl alone in Icarus on manual
band, with fb following ref by 1 ns so that every lock phase counts 128. Each case sets a null N:
the ring is under-compensated at every code up to N and over-compensated above it. Two reference
cycles after the reset gate opens in a watch, the testbench trips cmp_hi on a step down and cmp_lo on
a step up at a code of N or less, and the mirror pair above N, and releases both when the reset gate
closes. A case runs from reset to cal_done, within 20,000 reference cycles.

Every half is compared with the binary search's walk (trial code and direction), each trial's
decision with the answers it was given (read from the next trial code, or from the final code and
cal_fail), and the final code and cal_fail with the walk's. The bench prints `failures` and `cases`,
and the fault that swaps the keep and clear decision is aimed at its row (trim_walk_failures).

| case | null | passes when |
|---|---|---|
| null_0 | 0 | every bit cleared, 00000 measured and kept, final 00000 |
| null_5, null_15, null_16, null_21, null_30 | as named | final code N, five trials |
| under_compensated | 31 | every bit kept, cal_fail, trim 10000 |
| over_compensated | none | every bit cleared, 00000 measured and cleared, cal_fail, trim 10000 |
| retried_null_21 | 21 | the first step down trips neither comparator, the trial is measured again, final 10101 |
