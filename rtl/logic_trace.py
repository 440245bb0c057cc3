"""Digital traces of the logic bench, read from ngspice's VCD, and the rules every case must keep."""

import bisect
import re

PS = 1e-12
NS = 1e-9
LOGIC_PERIOD = 20 * NS
CONTROLS = ("loop_en", "pump_reset", "vctrl_preset", "sel1", "sel2", "sel3")


class TraceError(Exception):
    """A VCD that can't be read, or a signal that isn't in it."""


class Trace:
    """Value changes of one-bit signals, in seconds."""

    def __init__(self, changes, end):
        self.changes = changes
        self.end = end
        self.times = {name: [time for time, _ in events] for name, events in changes.items()}

    def signal(self, name):
        if name not in self.changes:
            raise TraceError(f"signal {name} is not in the trace")
        return self.changes[name]

    def value(self, name, time):
        """The value just after time ('0', '1' or 'x')."""
        events = self.signal(name)
        index = bisect.bisect_right(self.times[name], time) - 1
        return events[index][1] if index >= 0 else "x"

    def bus(self, names, time):
        """A bus given MSB first, as an integer, or None when a bit is unknown."""
        total = 0
        for name in names:
            bit = self.value(name, time)
            if bit not in "01":
                return None
            total = total * 2 + int(bit)
        return total

    def edges(self, name, level, start=0.0, stop=None):
        stop = self.end if stop is None else stop
        result = []
        previous = None
        for time, value in self.signal(name):
            if previous is not None and value == level and previous != level and start <= time <= stop:
                result.append(time)
            previous = value
        return result

    def transitions(self, name, start=0.0, stop=None):
        stop = self.end if stop is None else stop
        result = []
        previous = None
        for time, value in self.signal(name):
            if previous is not None and value != previous and start <= time <= stop:
                result.append((time, previous, value))
            previous = value
        return result

    def bus_changes(self, names, start=0.0, stop=None):
        """Times at which a bus changes, with its old and new values."""
        stop = self.end if stop is None else stop
        times = sorted({time for name in names for time in self.times[name] if start <= time <= stop})
        result = []
        for time in times:
            before, after = self.bus(names, time - 0.5 * PS), self.bus(names, time)
            if before != after:
                result.append((time, before, after))
        return result


def read_vcd(text, rename=None):
    """Parse a VCD of one-bit wires. A file without definitions or values fails."""
    rename = rename or {}
    codes = {}
    changes = {}
    time = None
    scale = PS
    header = True
    end = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if header:
            found = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*\$end", line)
            if found:
                scale = int(found.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[found.group(2)]
            found = re.match(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", line)
            if found:
                name = rename.get(found.group(2), found.group(2))
                codes[found.group(1)] = name
                changes[name] = []
            if line.startswith("$enddefinitions"):
                header = False
                time = 0.0
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:]) * scale
            except ValueError:
                raise TraceError(f"line {number}: unreadable time {line!r}") from None
            end = max(end, time)
            continue
        if line.startswith("$"):
            continue
        value, code = line[0].lower(), line[1:]
        if value not in "01xz" or code not in codes:
            raise TraceError(f"line {number}: unreadable change {line!r}")
        events = changes[codes[code]]
        value = "x" if value == "z" else value
        if events and events[-1][0] == time:
            events[-1] = (time, value)
        elif not events or events[-1][1] != value:
            events.append((time, value))
    if not codes:
        raise TraceError("the VCD defines no signals")
    if header:
        raise TraceError("the VCD ends inside its definitions")
    if not any(changes.values()):
        raise TraceError("the VCD holds no values")
    return Trace(changes, end)


def excluded(time, quiet):
    return any(start <= time <= stop for start, stop in quiet)


def common_rules(trace, start, quiet=()):
    """Rules that hold in every case from start on, outside the quiet spans (a reset held, say).
    Returns a list of broken rules, each a short sentence."""
    problems = []
    outputs = ["loop_en", "pump_reset", "vctrl_preset", "ring_start", "sel1", "sel2", "sel3",
               "band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3", "trim4",
               "ratio0", "ratio1", "lock", "lol", "cal_fail", "cal_done"]

    # known outputs
    for name in outputs:
        for time, value in trace.signal(name):
            if time >= start and value not in "01" and not excluded(time, quiet):
                problems.append(f"{name} unknown at {time / NS:.1f} ns")
                break

    # supply switches one-hot, make before break
    supply = ("sel3", "sel2", "sel1")
    for time, before, after in trace.bus_changes(supply, start):
        if excluded(time, quiet) or before is None or after is None:
            continue
        if after == 0:
            problems.append(f"no supply switch on at {time / NS:.1f} ns")
        elif before & after == 0:
            problems.append(f"supply switched {before:03b} to {after:03b} without overlap at {time / NS:.1f} ns")
        if bin(after).count("1") == 2:
            following = [t for t, _, _ in trace.bus_changes(supply, time + PS, time + 3 * LOGIC_PERIOD)]
            if not following or following[0] - time > 1.5 * LOGIC_PERIOD:
                problems.append(f"two supply switches on for over a logic cycle at {time / NS:.1f} ns")

    # gates never fight
    for first, second in (("loop_en", "pump_reset"), ("loop_en", "vctrl_preset")):
        for time, _, value in trace.transitions(first, start) + trace.transitions(second, start):
            if value == "1" and trace.value(first, time) == "1" and trace.value(second, time) == "1" and not excluded(time, quiet):
                problems.append(f"{first} and {second} both on at {time / NS:.1f} ns")
                break

    # break before make around the reset gate
    for time in trace.edges("pump_reset", "1", start):
        opened = [t for t in trace.edges("loop_en", "0", start, time) if time - t < 5 * LOGIC_PERIOD]
        if opened and time - opened[-1] < 0.9 * LOGIC_PERIOD and not excluded(time, quiet):
            problems.append(f"reset gate closed {1e9 * (time - opened[-1]):.1f} ns after the loop opened at {time / NS:.1f} ns")
    for time in trace.edges("loop_en", "1", start):
        released = trace.edges("pump_reset", "0", start, time)
        if released and time - released[-1] < 0.9 * LOGIC_PERIOD and not excluded(time, quiet):
            problems.append(f"loop closed {1e9 * (time - released[-1]):.1f} ns after the reset gate let go at {time / NS:.1f} ns")

    # pump and header controls move half a reference period after ref rises
    rising = trace.edges("ref", "1")
    for name in CONTROLS:
        for time, _, _ in trace.transitions(name, start):
            if excluded(time, quiet):
                continue
            index = bisect.bisect_right(rising, time) - 1
            if index < 0:
                continue
            delay = time - rising[index]
            if not 3.5 * NS <= delay <= 7.0 * NS:
                problems.append(f"{name} moved {delay / NS:.2f} ns after ref rose at {time / NS:.1f} ns")
                break

    # ring_start held through preset and released before counting
    for time, _, value in trace.transitions("band0", start) + trace.transitions("band1", start) + trace.transitions("band2", start):
        if trace.value("vctrl_preset", time) == "1" and trace.value("ring_start", time) == "1" and not excluded(time, quiet):
            problems.append(f"band moved while ring_start was held at {time / NS:.1f} ns")
            break
    return problems


def fb_counts(trace, start, windows, length=256):
    """fb rising edges in consecutive windows of length reference cycles from the first ref edge after start."""
    rising = [time for time in trace.edges("ref", "1") if time >= start]
    feedback = trace.edges("fb", "1")
    counts = []
    for window in range(windows):
        first, last = window * length, (window + 1) * length
        if last >= len(rising):
            break
        low = bisect.bisect_left(feedback, rising[first])
        high = bisect.bisect_left(feedback, rising[last])
        counts.append(high - low)
    return counts
