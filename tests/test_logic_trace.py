import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))

import logic_bench  # noqa: E402
from logic_trace import NS, TraceError, common_rules, fb_counts, read_vcd  # noqa: E402

SIGNALS = ["ref", "fb", "loop_en", "pump_reset", "vctrl_preset", "ring_start", "sel1", "sel2", "sel3",
           "band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3", "trim4", "ratio0", "ratio1",
           "lock", "lol", "cal_fail", "cal_done"]


def vcd(events, initial=None, stop=None):
    """A VCD in ps from (time in ns, name, value) events over SIGNALS."""
    initial = initial or {}
    codes = {name: chr(33 + index) for index, name in enumerate(SIGNALS)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{initial.get(name, '0')}{code}" for name, code in codes.items()]
    lines.append("$end")
    for time, name, value in sorted(events, key=lambda event: event[0]):
        lines += [f"#{round(time * 1000)}", f"{value}{codes[name]}"]
    if stop is not None:
        lines.append(f"#{round(stop * 1000)}")
    return "\n".join(lines) + "\n"


def clock(name, period, stop, offset=0.0):
    events = []
    time = offset
    while time < stop:
        events += [(time, name, "1"), (time + period / 2, name, "0")]
        time += period
    return events


def steady(stop=200.0):
    return clock("ref", 10.0, stop, 2.0)


def test_edges_and_bus_values():
    trace = read_vcd(vcd(steady(50.0) + [(17.0, "trim4", "1"), (37.0, "trim0", "1")]))
    assert trace.edges("ref", "1") == pytest.approx([t * NS for t in (2.0, 12.0, 22.0, 32.0, 42.0)])
    assert trace.bus(logic_bench.TRIM, 20 * NS) == 0b10000
    assert trace.bus(logic_bench.TRIM, 40 * NS) == 0b10001
    assert trace.bus(logic_bench.TRIM, 10 * NS) == 0


def test_unknown_bit_reads_as_no_value():
    trace = read_vcd(vcd([(5.0, "trim2", "x")]))
    assert trace.bus(logic_bench.TRIM, 6 * NS) is None


@pytest.mark.parametrize("text", [
    "",
    "$timescale 1 ps $end\n$var wire 1 ! ref $end\n",
    "$timescale 1 ps $end\n$var wire 1 ! ref $end\n$enddefinitions $end\n#10\n1?\n",
    "$timescale 1 ps $end\n$var wire 1 ! ref $end\n$enddefinitions $end\n#1x0\n1!\n",
])
def test_garbled_vcd_fails(text):
    with pytest.raises(TraceError):
        read_vcd(text)


def test_missing_signal_fails():
    trace = read_vcd(vcd([]))
    with pytest.raises(TraceError):
        trace.value("cmp_hi", 0.0)


def test_fb_counts_known_answer():
    # fb at half the reference gives exactly 128 a window, at the reference 256
    half = read_vcd(vcd(clock("ref", 10.0, 5200.0, 2.0) + clock("fb", 20.0, 5200.0, 2.0)))
    assert fb_counts(half, 0.0, 2) == [128, 128]
    full = read_vcd(vcd(clock("ref", 10.0, 5200.0, 2.0) + clock("fb", 10.0, 5200.0, 2.1)))
    assert fb_counts(full, 0.0, 2) == [256, 256]


def test_fb_counts_slow_feedback_slips():
    trace = read_vcd(vcd(clock("ref", 10.0, 7800.0, 2.0) + clock("fb", 10.05, 7800.0, 2.1)))
    counts = fb_counts(trace, 0.0, 3)
    assert all(254 <= count <= 255 for count in counts)
    assert sum(counts) < 768


def supply_events(order):
    return [(107.0 + 20.0 * index, name, value) for index, (name, value) in enumerate(order)]


def test_make_before_break_passes():
    events = steady() + [(7.0, "sel3", "1")] + supply_events([("sel1", "1"), ("sel3", "0")])
    assert common_rules(read_vcd(vcd(events)), 10 * NS) == []


def test_break_before_make_fails():
    events = steady() + [(7.0, "sel3", "1")] + supply_events([("sel3", "0"), ("sel1", "1")])
    problems = common_rules(read_vcd(vcd(events)), 10 * NS)
    assert any("no supply switch on" in problem for problem in problems)


def test_swapped_overlap_both_orders():
    # 100 to 101 to 001 and 001 to 101 to 100 both pass, a jump between singles fails either way
    up = steady() + [(7.0, "sel1", "1")] + supply_events([("sel3", "1"), ("sel1", "0")])
    down = steady() + [(7.0, "sel3", "1")] + supply_events([("sel1", "1"), ("sel3", "0")])
    assert common_rules(read_vcd(vcd(up)), 10 * NS) == []
    assert common_rules(read_vcd(vcd(down)), 10 * NS) == []
    jump = steady() + [(7.0, "sel1", "1"), (107.0, "sel1", "0"), (107.0, "sel3", "1")]
    assert any("without overlap" in problem for problem in common_rules(read_vcd(vcd(jump)), 10 * NS))


def test_reset_gate_one_cycle_after_the_loop_opens():
    good = steady() + [(7.0, "sel2", "1"), (7.0, "loop_en", "1"), (107.0, "loop_en", "0"), (127.0, "pump_reset", "1")]
    early = steady() + [(7.0, "sel2", "1"), (7.0, "loop_en", "1"), (107.0, "loop_en", "0"), (117.0, "pump_reset", "1")]
    assert common_rules(read_vcd(vcd(good)), 10 * NS) == []
    assert any("reset gate closed" in problem for problem in common_rules(read_vcd(vcd(early)), 10 * NS))


def test_both_gates_on_fails():
    events = steady() + [(7.0, "sel2", "1"), (7.0, "pump_reset", "1"), (107.0, "loop_en", "1")]
    assert any("both on" in problem for problem in common_rules(read_vcd(vcd(events)), 10 * NS))


def test_controls_on_the_rising_edge_fail():
    late = steady() + [(7.0, "sel2", "1"), (107.0, "vctrl_preset", "1")]
    early = steady() + [(7.0, "sel2", "1"), (103.0, "vctrl_preset", "1")]
    assert common_rules(read_vcd(vcd(late)), 10 * NS) == []
    assert any("after ref rose" in problem for problem in common_rules(read_vcd(vcd(early)), 10 * NS))


def test_unknown_output_fails_outside_quiet_spans():
    events = steady() + [(7.0, "sel2", "1"), (57.0, "lock", "x"), (77.0, "lock", "0")]
    assert any("lock unknown" in problem for problem in common_rules(read_vcd(vcd(events)), 10 * NS))
    assert common_rules(read_vcd(vcd(events)), 10 * NS, [(50 * NS, 80 * NS)]) == []


def test_trim_check_against_the_null():
    reasons = []
    events = steady(100.0) + [(7.0, "sel2", "1"), (7.0, "cal_done", "1"), (7.0, "ratio1", "1"),
                              (7.0, "trim4", "1"), (7.0, "trim2", "1"), (7.0, "trim0", "1")]
    logic_bench.check_calibrated(read_vcd(vcd(events)), 8, reasons, null=21.8)
    assert reasons == []
    reasons = []
    events = steady(100.0) + [(7.0, "sel2", "1"), (7.0, "cal_done", "1"), (7.0, "ratio1", "1"), (7.0, "trim4", "1")]
    logic_bench.check_calibrated(read_vcd(vcd(events)), 8, reasons, null=21.8)
    assert any("trim 16" in reason for reason in reasons)


def test_failed_calibration_must_restore_the_preset():
    events = steady(100.0) + [(7.0, "cal_done", "1"), (7.0, "cal_fail", "1"), (7.0, "ratio1", "1"), (7.0, "trim4", "1")]
    reasons = []
    logic_bench.check_calibrated(read_vcd(vcd(events)), 8, reasons, expect_fail=True)
    assert reasons == []
    events = steady(100.0) + [(7.0, "cal_done", "1"), (7.0, "cal_fail", "1"), (7.0, "ratio1", "1"), (7.0, "trim0", "1")]
    reasons = []
    logic_bench.check_calibrated(read_vcd(vcd(events)), 8, reasons, expect_fail=True)
    assert any("10000" in reason for reason in reasons)


def test_longest_case_either_order():
    assert logic_bench.longest([("first", 3.0), ("second", 7.0)]) == ("second", 7.0)
    assert logic_bench.longest([("first", 7.0), ("second", 3.0)]) == ("first", 7.0)
    with pytest.raises(ValueError):
        logic_bench.longest([])


def test_register_strobe_starts_on_a_reference_edge():
    assert logic_bench.on_edge(200 * NS) == pytest.approx(202 * NS)
    assert logic_bench.on_edge(202 * NS) == pytest.approx(202 * NS)
    assert logic_bench.on_edge(202.5 * NS) == pytest.approx(212 * NS)
