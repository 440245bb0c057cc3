import re

import numpy as np
import pytest

import measure
from pllbench import noise
from pllbench.common import ROOT, BenchError

RAW = """Title: * probe
Date: Sun Dec 20 20:28:14  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency\tgrid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise.m.xcore.xvco.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt\tvoltage-density
\t3\tonoise_r.xcore.xbias.xr1.rbody\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+03
\t2.0e-12
\t3.0e-9
\t4.0e-9
\t5.0e-9

 1\t1.000000e+09
\t1.0e-12
\t6.0e-9
\t8.0e-9
\t1.0e-8
"""


def write(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    return path


def test_raw_file_is_read_by_name(tmp_path):
    spectra = noise.read_raw(write(tmp_path, RAW))
    assert spectra["frequency"] == pytest.approx([1e3, 1e9])
    assert spectra["onoise_spectrum"] == pytest.approx([5e-9, 1e-8])
    assert spectra["onoise_r.xcore.xbias.xr1.rbody"] == pytest.approx([4e-9, 8e-9])


def test_complex_values_are_read_as_magnitudes(tmp_path):
    text = RAW.replace("\t3.0e-9\n", "\t3.0e-9,4.0e-9\n")
    assert noise.read_raw(write(tmp_path, text))["onoise.m.xcore.xvco.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt"][0] == pytest.approx(5e-9)


@pytest.mark.parametrize("text", [RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("6.0e-9", "6.0e-9x"),
                                  RAW.replace("Values:", "Numbers:"), RAW.replace("1.0e-8", "nan")])
def test_garbled_raw_file_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        noise.read_raw(write(tmp_path, text))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.read_raw(tmp_path / "absent.raw")


def test_device_names_skip_totals_and_facets():
    assert noise.device_name("onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8") == "xa.xm1.msky130_fd_pr__nfet_01v8"
    assert noise.device_name("onoise_r.xa.xr1.rbody") == "xa.xr1.rbody"
    assert noise.device_name("onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id") is None
    assert noise.device_name("onoise_r.xa.xr1.rbody_thermal") is None
    assert noise.device_name("onoise_spectrum") is None
    assert noise.device_name("inoise_spectrum") is None


def test_parts_add_device_powers(tmp_path):
    spectra = noise.read_raw(write(tmp_path, RAW))
    parts = noise.group_power(spectra, [("xcore.xvco.", "ring"), ("xcore.", "bias")])
    assert parts["ring"] == pytest.approx([9e-18, 36e-18])
    assert parts["bias"] == pytest.approx([16e-18, 64e-18])


def test_first_matching_prefix_takes_the_device(tmp_path):
    spectra = noise.read_raw(write(tmp_path, RAW))
    parts = noise.group_power(spectra, [("xcore.", "bias"), ("xcore.xvco.", "ring")])
    assert parts["ring"] == pytest.approx([0, 0])
    assert parts["bias"] == pytest.approx([25e-18, 100e-18])


def test_unowned_device_fails(tmp_path):
    spectra = noise.read_raw(write(tmp_path, RAW))
    with pytest.raises(measure.MeasureError):
        noise.group_power(spectra, [("xcore.xvco.", "ring")])


def test_parts_that_miss_the_total_fail(tmp_path):
    spectra = noise.read_raw(write(tmp_path, RAW.replace("\t5.0e-9", "\t7.0e-9")))
    with pytest.raises(measure.MeasureError):
        noise.group_power(spectra, [("xcore.xvco.", "ring"), ("xcore.", "bias")])


SCHEMATIC = ROOT / "spice" / "vco.spice"

# one device of each kind, with its power and part
SAMPLE = {
    "xvco.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt": (1, "ring"),
    "xvco.xband_outn.xms2.msky130_fd_pr__nfet_01v8": (2, "ring"),
    "xvco.xmcx3p.msky130_fd_pr__nfet_01v8": (4, "ring"),
    "xvco.xmst1.msky130_fd_pr__nfet_01v8": (8, "ring"),
    "xvco.xmd.msky130_fd_pr__pfet_01v8_lvt": (16, "bias"),
    "xvco.xrd.rbody": (32, "bias"),
    "xvco.xmbn1.msky130_fd_pr__nfet_01v8": (64, "bias"),
    "xring_bias.xmn1.msky130_fd_pr__nfet_01v8": (128, "bias"),
    "xd2s_out.xmn1.msky130_fd_pr__nfet_01v8": (256, "ring"),
}


def noise_output(powers):
    """One frequency of ngspice's noise vectors, with the given power on each device under xcore."""
    vectors = {f"onoise_r.xcore.{path}" if path.endswith(".rbody") else f"onoise.m.xcore.{path}": np.sqrt([power])
               for path, power in powers.items()}
    vectors["onoise_spectrum"] = np.sqrt([sum(powers.values())])
    return vectors


def flat_vco(text):
    """The schematic's vco as an extraction writes it: one flat subcircuit with the same ports, inner nets x1/n as
    x1_n, the devices renumbered in reverse order with their sizes on continuation lines, a wire capacitor on every
    net and one coupling x1p to band0b. Each device's first terminal on an inner net goes to a second piece of that
    net (NET__1, as rc extraction names it). Gives the netlist, each device's model and its new name."""
    cells = {name: (ports.split(), [line.split() for line in body.splitlines() if line and not line.startswith("*")])
             for name, ports, body in re.findall(r"(?ms)^\.subckt (\w+) ([^\n]*)\n(.*?)^\.ends", text.lower())}
    devices = []

    def expand(cell, nets, path):
        for words in cells[cell][1]:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            here = [nets.get(node, "_".join(path + [node])) for node in nodes]
            if model in cells:
                expand(model, dict(zip(cells[model][0], here)), path + [words[0]])
            else:
                devices.append((".".join(path + [words[0]]), here, model, [word for word in words if "=" in word]))

    ports = cells["vco"][0]
    expand("vco", {port: port for port in ports}, [])
    lines, names = [f".subckt vco {' '.join(ports)}"], {}
    for index, (path, nets, model, sizes) in enumerate(reversed(devices)):
        names[path] = f"x{index}"
        first = nets[0] if nets[0] in ports else f"{nets[0]}__1"
        lines += [f"X{index} {first} {' '.join(nets[1:])} {model}", f"+ {' '.join(sizes)}"]
    wires = sorted({net for _, nets, _, _ in devices for net in nets})
    lines += [f"C{index} {net} vss 0.1f" for index, net in enumerate(wires)]
    lines += [f"R{index} {net} {net}__1 2" for index, net in enumerate(wires) if net not in ports]
    lines += ["C_couple x1p band0b 0.2f", ".ends vco"]
    return "\n".join(lines) + "\n", {path: model for path, _, model, _ in devices}, names


def garbled(old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    return text.replace(old, new)


def test_schematic_devices_go_by_their_nets():
    parts = noise.group_power(noise_output({path: power for path, (power, _) in SAMPLE.items()}),
                              noise.ring_owners(SCHEMATIC))
    for part in ("ring", "bias"):
        assert parts[part] == pytest.approx([sum(power for power, owner in SAMPLE.values() if owner == part)])


def test_flat_renumbered_vco_splits_as_the_schematic(tmp_path):
    text, models, names = flat_vco(SCHEMATIC.read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)

    # unit power on every device but the mim capacitors
    inside = {path: "rbody" if "res" in model else f"m{model}" for path, model in models.items() if "cap" not in model}
    schematic = noise.group_power(noise_output({f"xvco.{path}.{name}": 1 for path, name in inside.items()}),
                                  noise.ring_owners(SCHEMATIC))
    flat = noise.group_power(noise_output({f"xvco.{names[path]}.{name}": 1 for path, name in inside.items()}),
                             noise.ring_owners(netlist))

    # the vbp diode, its resistor and the band inverters' six devices are the bias chain
    assert schematic["ring"] == pytest.approx([len(inside) - 8])
    assert schematic["bias"] == pytest.approx([8])
    assert flat["ring"] == pytest.approx(schematic["ring"])
    assert flat["bias"] == pytest.approx(schematic["bias"])


@pytest.mark.parametrize("old, new", [(".ends vco\n", "\n"), (".subckt vco ", ".subckt vco_top "),
                                      ("X4 x3p x3n outp outn", "X4 x3p x3n outp"), (" vco_band\n", " vco_bank\n"),
                                      ("XRd ", "QRd "), ("* vco\n", "+ vco\n"), ("x2n", "net7")])
def test_garbled_netlist_fails(tmp_path, old, new):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(garbled(old, new))
    with pytest.raises(BenchError):
        noise.ring_owners(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        noise.ring_owners(tmp_path / "absent.spice")


@pytest.mark.parametrize("path", ["xvco.x9.xmn1.msky130_fd_pr__nfet_01v8_lvt",
                                  "xvco.x1.xmn7.msky130_fd_pr__nfet_01v8_lvt", "xvco.x1"])
def test_device_missing_from_the_netlist_fails(path):
    with pytest.raises(BenchError):
        noise.group_power(noise_output({path: 1}), noise.ring_owners(SCHEMATIC))


def test_kick_shifts_give_each_kick_its_own_step():
    period = 1.25e-9
    plain = np.arange(60) * period
    kicks = [10.3 * period, 25.6 * period, 40.1 * period]
    steps = [2e-12, -3e-12, 0.5e-12]
    kicked = plain.copy()
    for kick, step in zip(kicks, steps):
        kicked[plain > kick] -= step
    shifts = noise.kick_shifts(plain, kicked, kicks, period)
    assert shifts == pytest.approx(2 * np.pi * np.array(steps) / period, rel=1e-6)


def test_kick_shifts_fail_on_lost_edges():
    period = 1.25e-9
    plain = np.arange(60) * period
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(plain, plain[:-1], [10.3 * period], period)


def test_sensitivity_of_a_sine():
    phases = np.arange(24) / 24 * 2 * np.pi
    shifts = (0.2 + np.sin(phases)) * 1e-16
    mean, rms = noise.sensitivity(shifts, 1e-15)
    assert mean == pytest.approx(0.2 * 1e-1)
    assert rms == pytest.approx(np.sqrt(0.2 ** 2 + 0.5) * 1e-1)


def test_sensitivity_needs_enough_kicks():
    with pytest.raises(measure.MeasureError):
        noise.sensitivity([1e-16] * 4, 1e-15)


def test_white_noise_phase_density():
    offsets = np.array([1e5, 1e6])
    density = noise.oscillator_phase_noise(offsets, [1e-22, 1e-22], 1e-22, 0.0, 1e13)
    assert density == pytest.approx(1e26 * 1e-22 / (2 * np.pi * offsets) ** 2)


def test_low_frequency_noise_goes_through_the_mean_sensitivity():
    offsets = np.array([1e5, 1e6])
    density = noise.oscillator_phase_noise(offsets, [1e-20, 1e-21], 0.0, 1e13, 1e13)
    assert density == pytest.approx(1e26 * np.array([1e-20, 1e-21]) / (2 * np.pi * offsets) ** 2)


def test_loop_gain_below_the_zero():
    frequency = 1e4
    gain = noise.open_loop_gain([frequency], 350e6, 8)[0]
    expected = 64e-6 * 350e6 / (8 * 51e-12 * (2 * np.pi * frequency) ** 2)
    assert abs(gain) == pytest.approx(expected, rel=0.01)
    assert np.real(gain) < 0


def test_flat_phase_noise_integrates_to_known_jitter():
    offsets = np.array([1e3, 1e8])
    jitter = noise.integrated_jitter(offsets, [1e-12, 1e-12], 800e6)
    assert jitter == pytest.approx(np.sqrt(1e-12 * (50e6 - 10e3)) / (2 * np.pi * 800e6), rel=1e-3)


def test_phase_noise_that_misses_the_band_fails():
    with pytest.raises(measure.MeasureError):
        noise.integrated_jitter([1e5, 1e8], [1e-12, 1e-12], 800e6)


def test_reference_pin_noise_scales_with_temperature_and_edge():
    cold = noise.reference_phase_noise(1.8, -40.0)
    hot = noise.reference_phase_noise(1.8, 125.0)
    assert hot / cold == pytest.approx((125 + 273.15) / (-40 + 273.15))
    timing = np.sqrt(noise.BOLTZMANN * 300.15 / 20e-15) * 40e-12 / 1.8
    assert noise.reference_phase_noise(1.8, 27.0) == pytest.approx((2 * np.pi * 100e6 * timing) ** 2 / 50e6)
