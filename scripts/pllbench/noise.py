"""Random jitter estimate from .noise, the ring's impulse sensitivity and the loop's transfer functions."""

import resource
from itertools import takewhile

import numpy as np

import measure

from . import pump, tuning
from .common import (RATIO_CODES, REFERENCE_HZ, SUPPLY_PRESET, TRIM_PRESET, VMID_SHARE, BenchError, bits, control_sources, report,
                     run_ngspice, setting)
from .core import RING_ONLY, core_instance, deck_head
from .netlist import read_subcircuits

BOLTZMANN = 1.380649e-23
TARGET_HZ = 8 * REFERENCE_HZ
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 50e6

# the plan's loop values, for the tests; the bench measures its own
PUMP_A = 64e-6
FILTER_OHM = 9e3
FILTER_C1 = 50e-12
FILTER_C2 = 1e-12
# Both pump sources conduct for the detector's reset pulse in lock, 308 to 527 ps over the corners (pfd_bench).
# The longest is used.
RESET_S = 527e-12

# impulse sensitivity run
KICKS = 20
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 4
SETTLE = 12e-9
VCTRL_STEP = 0.05
# the band walk only ranks bands, which a 25 ps step does
BAND_STEP = 25e-12

# The reference pin's own thermal noise is taken as kT/C on its load (wire estimate and detector input, about 20 fF),
# sampled by a 40 ps edge. The reference source itself lies outside the block.
REFERENCE_PIN_F = 20e-15
REFERENCE_EDGE_S = 40e-12

NOISE_SWEEP = "dec 10 1k 10g"
RING_NODES = {"outp": "outp", "outn": "outn", **{name: f"xvco.{name}" for name in ("x1p", "x1n", "x2p", "x2n", "x3p", "x3n")}}

# the ring's bias chain, then the converters and the rest of the core (ring_owners puts the vco's devices first)
RING_OWNERS = [(f"xcore.{name}", "bias") for name in ("xring_bias.", "xbias.", "xdac.", "xheader.")]
RING_OWNERS += [("xcore.", "ring")]
PUMP_OWNERS = [("xcore.xpump.", "pump"), ("xcore.xlf.", "pump"), ("xcore.xbias.", "bias"), ("xcore.", "pump")]


# waveforms and spectra

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, real or complex (magnitude), by name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"no noise output at {path} ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path} is not an ngspice ASCII raw file") from None
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise measure.MeasureError(f"{path} holds {len(numbers)} numbers, not {points} points of {count} vectors")
    try:
        table = np.array([abs(complex(*map(float, text.split(",")))) if "," in text else float(text)
                          for text in numbers]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise measure.MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


# noise facets that ngspice lists beside each device's own total
FACETS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def device_name(vector):
    """The instance path of a per-device noise vector (onoise.m.PATH or onoise_r.PATH), or None for a total or facet."""
    if vector.startswith("onoise.m."):
        path = vector[len("onoise.m."):]
    elif vector.startswith("onoise_") and vector != "onoise_spectrum":
        path = vector.split(".", 1)[1] if "." in vector else ""
    else:
        return None
    last = path.rsplit(".", 1)[-1]
    if not path or last in FACETS or last.endswith(("_thermal", "_1overf")):
        return None
    return path


def group_power(spectra, owners):
    """Output noise power density of each part, from ngspice's per-device densities.

    owners is a list of (instance prefix, part), and the first prefix that matches takes the device. In place of a
    part, a function can take the rest of the device's path and give its part. A device that matches none, or parts
    that miss the total by more than 5%, fail."""
    if "onoise_spectrum" not in spectra:
        raise measure.MeasureError("the noise output holds no total output noise")
    total = spectra["onoise_spectrum"] ** 2
    parts = {part: np.zeros_like(total) for _, part in owners if isinstance(part, str)}
    found = 0
    for vector, values in spectra.items():
        path = device_name(vector)
        if path is None:
            continue
        owner = next(((prefix, part) for prefix, part in owners if path.startswith(prefix)), None)
        if owner is None:
            raise measure.MeasureError(f"noise of {path} belongs to no part")
        prefix, part = owner
        if callable(part):
            part = part(path[len(prefix):])
        parts[part] += values ** 2
        found += 1
    if not found:
        raise measure.MeasureError("the noise output holds no device contributions")
    if np.max(np.abs(sum(parts.values()) - total) / total) > 0.05:
        raise measure.MeasureError("the device contributions do not add up to the total output noise")
    return parts


# the vco's devices by their nets

VCO = "vco"
VCO_PATH = "xcore.xvco."
KIT_PREFIX = "sky130_"
NODE_COUNTS = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2}


def element_nets(words, cell):
    """An element's nets, and the subcircuit it instantiates (None for a primitive)."""
    name = words[0]
    if name[0] == "x":
        nodes = list(takewhile(lambda word: "=" not in word and word != "params:", words[1:]))
        if len(nodes) < 2:
            raise BenchError(f"instance {name} of {cell} names no nets and subcircuit")
        return nodes[:-1], nodes[-1]
    count = NODE_COUNTS.get(name[0])
    if count is None or len(words) < count + 2:
        raise BenchError(f"element {name} of {cell} cannot be read")
    return words[1:count + 1], None


def leaf_devices(subcircuits, cell, nets=None, path=(), within=()):
    """Every device of cell, through the project's own subcircuits down to the kit's, by instance path: its element
    letter and its nets in the names of cell's top level (x1/n for the net n inside x1)."""
    ports, elements = subcircuits[cell]
    nets = nets or {port: port for port in ports}
    devices = {}
    for words in elements:
        nodes, model = element_nets(words, cell)
        here = [nets.get(node) or (node if node == "0" else "/".join((*path, node))) for node in nodes]
        name = path + (words[0],)
        if model in subcircuits:
            inner = subcircuits[model][0]
            if model in within or len(inner) != len(here):
                raise BenchError(f"instance {words[0]} of {cell} does not fit subcircuit {model}")
            devices |= leaf_devices(subcircuits, model, dict(zip(inner, here)), name, (*within, cell))
        elif model is None or model.startswith(KIT_PREFIX):
            devices[".".join(name)] = (words[0][0], here)
        else:
            raise BenchError(f"instance {words[0]} of {cell} calls {model}, which the netlist does not define")
    return devices


def vco_parts(devices, ports):
    """ring or bias for every device of the vco.

    A device with a terminal on a ring node is the ring's. Each other net of such a device that is no port of the vco
    (a band capacitor's bottom plate) is the ring's too, and so is every device on it (the band switch). Devices on
    none of these nets are the ring's bias chain."""
    # rc extraction splits a net into pieces NET__1, NET__2 and so on
    def net(name):
        return name.split("__")[0]

    missing = sorted(set(RING_NODES) - {net(name) for _, names in devices.values() for name in names})
    if missing:
        raise BenchError(f"the vco in the netlist has no net {', '.join(missing)}")
    # Ideal capacitors are the extraction's wiring, so their far ends are left out. The nets are taken one step out
    # only, because a second step would reach the band inverters through the switches' gates.
    ring = set(RING_NODES)
    for letter, names in devices.values():
        if letter != "c" and set(RING_NODES) & {net(name) for name in names}:
            ring |= {net(name) for name in names} - set(ports) - {"0"}
    return {path: "ring" if ring & {net(name) for name in names} else "bias" for path, (_, names) in devices.items()}


def ring_owners(netlist):
    """RING_OWNERS with xcore.xvco in front, whose devices are looked up in the netlist's vco."""
    subcircuits = read_subcircuits(netlist)
    if VCO not in subcircuits:
        raise BenchError(f"{netlist} defines no subcircuit {VCO}")
    parts = vco_parts(leaf_devices(subcircuits, VCO), subcircuits[VCO][0])

    # the kit's own devices inside a leaf follow its path, as xmn1.msky130_fd_pr__nfet_01v8_lvt
    def owner(path):
        names = path.split(".")
        found = [".".join(names[:count]) for count in range(1, len(names) + 1) if ".".join(names[:count]) in parts]
        if not found:
            raise BenchError(f"the noise output names {VCO_PATH}{path}, which the vco in {netlist} does not hold")
        return parts[found[0]]

    return [(VCO_PATH, owner), *RING_OWNERS]


def kick_shifts(plain, kicked, kicks, period):
    """Phase shift in radians that each kick leaves, from the rising edge times of an unkicked and a kicked run.

    Positive means that the kick advanced the ring. Each kick's shift is read from two periods after it up to
    the next kick, less the shift before it."""
    plain, kicked = np.asarray(plain), np.asarray(kicked)
    if len(plain) != len(kicked) or len(plain) < 3:
        raise measure.MeasureError(f"the kicked run has {len(kicked)} edges and the plain run {len(plain)}")
    advance = plain - kicked
    if np.max(np.abs(advance)) > period / 4:
        raise measure.MeasureError("a kick moved the ring by more than a quarter period, so the edges cannot be paired")
    bounds = list(kicks) + [plain[-1] + period]
    settled = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        chosen = advance[(plain > start + 2 * period) & (plain < stop)]
        if len(chosen) == 0:
            raise measure.MeasureError(f"no settled edge after the kick at {start * 1e9:.3f} ns")
        settled.append(np.mean(chosen))
    earlier = advance[(plain < kicks[0]) & (plain > kicks[0] - 4 * period)]
    if len(earlier) == 0:
        raise measure.MeasureError("no edge before the first kick")
    before = [np.mean(earlier)] + settled[:-1]
    return 2 * np.pi * (np.array(settled) - np.array(before)) / period


def sensitivity(shifts, charge):
    """Mean and rms of the impulse sensitivity in radians per coulomb, from kicks spread evenly over a cycle."""
    if len(shifts) < 8 or charge == 0:
        raise measure.MeasureError(f"{len(shifts)} kicks of {charge:g} C cannot give an impulse sensitivity")
    gamma = np.asarray(shifts) / charge
    return float(np.mean(gamma)), float(np.sqrt(np.mean(gamma ** 2)))


def oscillator_phase_noise(offsets, current_density, white_density, gamma_mean, gamma_rms):
    """One-sided phase noise (rad^2/Hz) of a free-running oscillator from its injected current noise (A^2/Hz).

    Low-frequency current is weighted by the mean sensitivity, noise near the carrier by the rest of its rms."""
    offsets = np.asarray(offsets, dtype=float)
    weighted = gamma_mean ** 2 * np.asarray(current_density) + (gamma_rms ** 2 - gamma_mean ** 2) * white_density
    return weighted / (2 * np.pi * offsets) ** 2


def open_loop_gain(frequency, kvco, ratio, pump=PUMP_A, resistor=FILTER_OHM, c1=FILTER_C1, c2=FILTER_C2):
    """Open-loop gain of the phase-domain loop, with kvco in Hz per volt."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * c1 * c2 / (c1 + c2)))
    return pump / (2 * np.pi) * impedance * 2 * np.pi * kvco / s / ratio


def integrated_jitter(offsets, phase_density, carrier, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Rms jitter in seconds of a one-sided phase noise density (rad^2/Hz) integrated from low to high."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets[0] > low or offsets[-1] < high or np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError(f"the offsets {offsets[0]:g} to {offsets[-1]:g} Hz do not cover {low:g} to {high:g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 400)
    density = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(phase_density)))
    return float(np.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * carrier))


# decks

def open_controls(band):
    controls = bits("band", band, 3) | bits("trim", TRIM_PRESET, 5) | bits("ratio", RATIO_CODES[8], 2)
    controls |= {f"sel{index}": int(index == SUPPLY_PRESET) for index in (1, 2, 3)}
    return controls | {"ref": 0, "loop_en": 0, "pump_reset": 0, "vctrl_preset": 0}


def kick_deck(where, band, vctrl, kicks, charge, stop, step=5e-12):
    """The open core at a forced vctrl, with short current pulses that take charge from outp."""
    height = charge / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick:.12g} 0", f"{kick + 1e-12:.12g} {height:.6g}", f"{kick + KICK_WIDTH:.12g} {height:.6g}",
                   f"{kick + KICK_WIDTH + 1e-12:.12g} 0"]
    points.append(f"{stop:.12g} 0")
    lines = [
        deck_head(where, f"impulse sensitivity, band {band}, vctrl {vctrl:.4f}"),
        *control_sources(open_controls(band), where["vdd"]),
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        *core_instance(core=RING_ONLY),
        f"vtune xcore.vctrl 0 {vctrl:.5f}",
        "ikick xcore.outp 0 pwl(" + " ".join(points) + ")",
        ".save v(xcore.outp) v(xcore.outn)",
        f".tran {step:.12g} {stop:.12g} 0 {step:.12g}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let ring = v(xcore.outp) - v(xcore.outn)",
        "let common = (v(xcore.outp) + v(xcore.outn)) / 2",
        "wrdata ring.txt ring common",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(where, title, sources, output, probe, extra=()):
    """.noise of the core with the default sparse solver, written as an ASCII raw file with every device's part."""
    lines = [
        deck_head(where, title),
        *sources,
        *core_instance(),
        *extra,
        f".noise {output} {probe} {NOISE_SWEEP} 1",
        ".control",
        "set filetype=ascii",
        "run",
        "setplot noise1",
        "write noise.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_noise(where, band, vctrl, level, owners):
    """Short-circuit current noise into outp with every ring node held at level, split into ring and bias.

    Holding the nodes breaks the ring's loop, so the current is that of the devices on outp alone."""
    held = [f"vheld_{node} xcore.{path} held 0" for node, path in RING_NODES.items() if node != "outp"]
    extra = [f"vtune xcore.vctrl 0 {vctrl:.5f}", f"vlevel held 0 {level:.5f} ac 1", "vsense xcore.outp held 0",
             "hsense sense 0 vsense 1", *held]
    sources = control_sources(open_controls(band) | {"ring_start": 0}, where["vdd"])
    folder = where["folder"] / "ring_noise"
    run_ngspice(noise_deck(where, "ring noise", sources, "v(sense)", "vlevel", extra), folder, "noise")
    spectra = read_raw(folder / "noise.raw")
    return spectra["frequency"], group_power(spectra, owners)


def pump_noise(where, band, vctrl):
    """Short-circuit current noise of the pump into vctrl with both switches on, split into pump and bias."""
    levels = {"up": 1, "upb": 0, "dn": 1, "dnb": 0}
    # the ring is held, because its operating point as an oscillator is not a point the solver can find
    controls = open_controls(band) | {"loop_en": 1, "ring_start": 1}
    sources = control_sources(controls, where["vdd"])
    extra = [f"v{name} xcore.{name} 0 {where['vdd'] if level else 0}" for name, level in levels.items()]
    extra += [f"vhold hold 0 {vctrl:.5f} ac 1", "vsense xcore.vctrl hold 0", "hsense sense 0 vsense 1"]
    folder = where["folder"] / "pump_noise"
    run_ngspice(noise_deck(where, "pump noise", sources, "v(sense)", "vhold", extra), folder, "noise")
    spectra = read_raw(folder / "noise.raw")
    return spectra["frequency"], group_power(spectra, PUMP_OWNERS)


def reference_phase_noise(vdd, temp):
    """White phase noise (rad^2/Hz) of the reference pin's kT/C noise, sampled once a reference cycle."""
    volts = np.sqrt(BOLTZMANN * (temp + 273.15) / REFERENCE_PIN_F)
    timing = volts * REFERENCE_EDGE_S / vdd
    return (2 * np.pi * REFERENCE_HZ * timing) ** 2 / (REFERENCE_HZ / 2)


def ring_frequency(where, band, vctrl, name, step=10e-12):
    folder = where["folder"] / name
    run_ngspice(kick_deck(where, band, vctrl, [], 0.0, 26e-9, step=step), folder, "ring")
    table = measure.read_table(folder / "ring.txt", ["ring"])
    return measure.frequency(table["time"], table["ring"], 0.0, skip=8e-9)


def impulse_sensitivity(where, band, vctrl):
    """Mean and rms impulse sensitivity (rad/C) of outp from KICKS kicks spread over a cycle, the ring's frequency,
    and the mean level of the outputs where they cross."""
    period = 1 / TARGET_HZ
    kicks = [SETTLE + index * (KICK_SPACING * period + period / KICKS) for index in range(KICKS)]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    edges = {}
    for name, charge in (("plain", 0.0), ("kicked", KICK_CHARGE)):
        folder = where["folder"] / f"isf_{name}"
        run_ngspice(kick_deck(where, band, vctrl, kicks, charge, stop), folder, "kick")
        table = measure.read_table(folder / "ring.txt", ["ring", "common"])
        edges[name] = measure.rising_edges(table["time"], table["ring"], 0.0)
        if name == "plain":
            settled = edges[name][edges[name] > SETTLE / 2]
            level = float(np.mean(np.interp(settled, table["time"], table["common"])))
    period = float(np.median(np.diff(settled)))
    shifts = kick_shifts(edges["plain"], edges["kicked"], kicks, period)
    mean, rms = sensitivity(shifts, KICK_CHARGE)
    return mean, rms, 1 / period, level


def noise(arguments):
    where = setting()
    ratio = 8
    owners = ring_owners(where["netlist"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # band by the logic's rule at vmid, walked from the band that 800 MHz takes at tt
    middle = VMID_SHARE * where["vdd"]
    if arguments.band is None:
        band, frequency = pump.kept_band(lambda one: ring_frequency(where, one, middle, f"band_{one}", BAND_STEP), TARGET_HZ)
    else:
        band = arguments.band
        frequency = ring_frequency(where, band, middle, f"band_{band}", BAND_STEP)

    # gain from three levels around the guessed lock point, in one run
    guess = middle + np.log(TARGET_HZ / frequency) / pump.SLOPE_GUESS_PER_V
    points = np.array([guess - VCTRL_STEP, guess, guess + VCTRL_STEP])
    found, problems, _ = tuning.ring_curve(where, band, points, "kvco")
    if problems:
        raise BenchError("; ".join(problems))
    vlock, slope = measure.lock_point(points, found, TARGET_HZ)
    kvco = slope * TARGET_HZ
    currents, filters, _ = tuning.pump_sweep(where, where["folder"] / "loop_values")
    icp, (resistor, c1, c2) = tuning.loop_values(currents, filters, vlock)

    gamma_mean, gamma_rms, carrier, level = impulse_sensitivity(where, band, vlock)
    offsets, ring_parts = ring_noise(where, band, vlock, level, owners)
    pump_offsets, pump_parts = pump_noise(where, band, vlock)
    if not np.array_equal(offsets, pump_offsets):
        raise BenchError("the ring and pump noise runs swept different frequencies")

    gain = open_loop_gain(offsets, kvco, ratio, icp, resistor, c1, c2)
    to_output = np.abs(ratio * gain / (1 + gain)) ** 2
    from_ring = np.abs(1 / (1 + gain)) ** 2
    # The pump's noise is weighted by its on-time, which overstates its flicker part.
    duty = RESET_S * REFERENCE_HZ
    per_amp = (2 * np.pi / icp) ** 2
    nodes = len(RING_NODES)
    white = np.interp(np.log(carrier), np.log(offsets), ring_parts["ring"])
    ring_phase = nodes * oscillator_phase_noise(offsets, ring_parts["ring"], white, gamma_mean, gamma_rms)
    # The bias reaches every ring node alike, so only the mean sensitivity counts and the nodes add in amplitude.
    bias_phase = oscillator_phase_noise(offsets, nodes ** 2 * ring_parts["bias"], 0.0, gamma_mean, abs(gamma_mean))
    densities = {
        "ring": ring_phase * from_ring,
        "bias": bias_phase * from_ring + pump_parts["bias"] * duty * per_amp * to_output,
        "pump": pump_parts["pump"] * duty * per_amp * to_output,
        "reference": np.full_like(offsets, reference_phase_noise(where["vdd"], where["temp"])) * to_output,
    }
    parts = {part: integrated_jitter(offsets, values, carrier) * 1e12 for part, values in densities.items()}
    total = integrated_jitter(offsets, sum(densities.values()), carrier) * 1e12
    free_running = np.interp(np.log(1e6), np.log(offsets), ring_phase + bias_phase)
    bandwidth, peaking = tuning.loop_response(icp, kvco, ratio, resistor, c1, c2)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    report({"band": band, "vctrl_lock_v": vlock, "kvco_mhz_per_v": kvco / 1e6, "crossing_v": level,
            "icp_ua": icp * 1e6, "filter_r_kohm": resistor / 1e3, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12,
            "loop_bandwidth_mhz": bandwidth / 1e6, "loop_peaking_db": peaking,
            "isf_mean_per_fc": gamma_mean * 1e-15,
            "isf_rms_per_fc": gamma_rms * 1e-15, "ring_1mhz_dbc_hz": 10 * np.log10(free_running / 2),
            **{f"{part}_ps": value for part, value in parts.items()}, "random_jitter_ps": total,
            "noise_cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime})


def add_commands(commands):
    one = commands.add_parser("noise", help="random jitter estimate from .noise, the ring's impulse sensitivity and the loop")
    one.add_argument("--band", type=int, choices=range(8), help="skip the band search")
    one.set_defaults(action=noise)
