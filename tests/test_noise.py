import numpy as np
import pytest

import measure
from pllbench import noise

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
