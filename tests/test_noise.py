# ----------------------------------------------------------------------------
# test_noise.py   Known-answer tests for device noise and the jitter estimate
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ilcm import device_noise
from ilcm.device_noise import NodeNoise, NoiseError, edge_noise, read_held, spectra, white_and_flicker
from model import noise
from model.noise import RjError

K_T     = 1.380649e-23 * 300
Q_MAX   = 3e-15
F_0     = 3.2e9


# ----------------------------------------------------------------------------
# Phase noise from the ISF
# ----------------------------------------------------------------------------

def test_sine_isf_with_white_noise_gives_the_textbook_phase_noise():
    # Gamma = sin(x) over q_max: L = i^2/df Gamma_rms^2 / (2 q_max^2 dw^2) with Gamma_rms^2 = 1/2
    x = np.arange(64) / 64
    gamma = np.sin(2 * math.pi * x) / Q_MAX
    white = np.full(64, 1e-23)
    offset = np.array([1e6, 1e7])
    density = noise.ring_phase_noise(offset, gamma, white, np.zeros(64))
    expected = 10 * np.log10(1e-23 * 0.5 / (2 * Q_MAX ** 2 * (2 * math.pi * offset) ** 2))
    np.testing.assert_allclose(noise.single_sideband_dbc(density), expected, atol=1e-9)
    assert expected[0] - expected[1] == pytest.approx(20.0)


def test_flicker_enters_through_the_dc_of_gamma():
    x = np.arange(64) / 64
    offset = np.array([1e4, 1e5])
    symmetric = noise.ring_phase_noise(offset, np.sin(2 * math.pi * x) / Q_MAX, np.zeros(64), np.full(64, 1e-17))
    np.testing.assert_allclose(symmetric, 0.0, atol=1e-30)
    dc = 0.3 / Q_MAX
    density = noise.ring_phase_noise(offset, np.full(64, dc), np.zeros(64), np.full(64, 1e-17))
    np.testing.assert_allclose(density, dc ** 2 * 1e-17 / offset / (2 * math.pi * offset) ** 2, rtol=1e-12)


def test_noise_modulation_weights_the_isf():
    # noise only where gamma is zero adds nothing; where it peaks, all of it
    x = np.arange(4) / 4
    gamma = np.array([0.0, 1.0, 0.0, -1.0]) / Q_MAX
    quiet = noise.ring_phase_noise(1e6, gamma, np.array([1e-23, 0, 1e-23, 0]), np.zeros(4))
    loud = noise.ring_phase_noise(1e6, gamma, np.array([0, 1e-23, 0, 1e-23]), np.zeros(4))
    assert quiet == 0.0
    assert loud == pytest.approx(0.5e-23 / Q_MAX ** 2 / (2 * math.pi * 1e6) ** 2)


def test_mismatched_phases_fail():
    with pytest.raises(RjError):
        noise.ring_phase_noise(1e6, np.ones(4), np.ones(3), np.ones(4))


# ----------------------------------------------------------------------------
# Integration and shares
# ----------------------------------------------------------------------------

def test_flat_spectrum_integrates_to_the_exact_rms():
    frequency = noise.grid()
    level = 1e-33
    rms, shares = noise.jitter_budget({"flat": np.full_like(frequency, level)}, frequency)
    assert rms == pytest.approx(math.sqrt(level * (noise.F_HIGH_HZ - noise.F_LOW_HZ)), rel=1e-6)
    assert shares == {"flat": 1.0}


def test_falling_spectrum_integrates_exactly():
    frequency = noise.grid()
    value = noise.integrate(frequency, 1e-20 / frequency ** 2)
    assert value == pytest.approx(1e-20 * (1 / noise.F_LOW_HZ - 1 / noise.F_HIGH_HZ), rel=1e-5)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_shares_in_both_orders(order):
    frequency = noise.grid()
    levels = {"small": 1e-34, "large": 3e-34}
    rms, shares = noise.jitter_budget({name: np.full_like(frequency, levels[name]) for name in order}, frequency)
    assert shares["large"] == pytest.approx(0.75)
    assert shares["small"] == pytest.approx(0.25)
    assert rms == pytest.approx(math.sqrt(4e-34 * (noise.F_HIGH_HZ - noise.F_LOW_HZ)), rel=1e-6)


def test_negative_density_fails():
    frequency = noise.grid(points=10)
    with pytest.raises(RjError):
        noise.integrate(frequency, -np.ones(10))


def test_edge_timing_is_flat_twice_the_variance_over_the_rate():
    density = noise.edge_timing(np.array([1e4, 1e8]), 1e-24, 0.0, 1.6e9)
    np.testing.assert_allclose(density, 2e-24 / 1.6e9)


# ----------------------------------------------------------------------------
# Injection shaping
# ----------------------------------------------------------------------------

def test_full_reset_passes_the_input_and_differences_the_ring():
    frequency = np.array([1e4, 1e8, 4e8])
    input_gain, ring_gain = noise.shaping(1.0 - 1e-12, 0.8e9, frequency)
    np.testing.assert_allclose(input_gain, 1.0, rtol=1e-9)
    np.testing.assert_allclose(ring_gain, 4 * np.sin(math.pi * frequency / 1.6e9) ** 2, rtol=1e-6)


def test_partial_correction_high_passes_the_ring():
    input_gain, ring_gain = noise.shaping(0.5, 0.8e9, np.array([1e4, 1e9 * 0.79]))
    assert input_gain[0] == pytest.approx(1.0, rel=1e-6)
    assert ring_gain[0] == pytest.approx((2 * math.pi * 1e4 / 1.6e9) ** 2 / 0.25, rel=1e-4)
    assert ring_gain[1] > 1.0 > input_gain[1]


def test_beta_without_parameters_is_the_default():
    assert noise.beta_of(None, 0.8e9) == (noise.DEFAULT_BETA, "default")


# ----------------------------------------------------------------------------
# Held .noise runs
# ----------------------------------------------------------------------------

def held_log(white=1e-23, flicker=3e-17, current=5e-5, nudged=4.9e-5, count=1):
    frequency = np.geomspace(device_noise.F_START_HZ, device_noise.F_STOP_HZ,
                             round(6 * device_noise.POINTS_A_DEC) + 1)
    text = "Circuit: * held noise\nDoing analysis at TEMP = 25.000000\n"
    for k in range(count):
        text += f"held_current {k} {current}\nheld_nudged {k} {nudged}\nheld_noise {k}\n"
        text += "Index   frequency       onoise_spectrum\n" + "-" * 40 + "\n"
        for i, f in enumerate(frequency):
            text += f"{i}\t{f:.6e}\t{math.sqrt(white + flicker / f):.6e}\t\n"
    return text + "Note: Simulation executed from .control section\n"


def test_held_log_known_answer():
    found = read_held(held_log(), ["xcore.s2p"], 1e-9)[0]
    assert found.white == pytest.approx(1e-23, rel=1e-3)
    assert found.flicker == pytest.approx(3e-17, rel=1e-3)
    assert found.current == pytest.approx(5e-5)
    assert found.conductance == pytest.approx(1e-6 / device_noise.NUDGE_V)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("held_noise 0", "held_nose 0"),
    lambda t: t.replace("\t1.000000e+05\t", "\t1.0000x0e+05\t"),
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("7\t")),
    lambda t: t.replace("held_current 0 5e-05", "held_current 0 nan"),
    lambda t: t.replace("held_nudged 0", "held_nudge 0"),
    lambda t: t.split("Index")[0],
    lambda t: "",
])
def test_garbled_held_log_fails(garble):
    with pytest.raises(NoiseError):
        read_held(garble(held_log()), ["xcore.s2p"], 1e-9)


def test_negative_density_in_log_fails():
    text = held_log().replace("\t1.000000e+03\t", "\t1.000000e+03\t-")
    with pytest.raises(NoiseError):
        spectra(text, 1)


def test_spectrum_not_white_plus_flicker_fails():
    frequency = np.geomspace(1e3, 1e9, 25)
    with pytest.raises(NoiseError, match="misfit"):
        white_and_flicker(frequency, np.sqrt(1e-12 / frequency ** 2 + 1e-24))


def test_rc_node_gives_kt_over_c():
    # RC node: white 4kT/R, conductance 1/R, charging current C times the slope
    resistance, capacitance, slope = 340e3, 0.3e-15, 3e9
    node = NodeNoise("s1", 0.0, 4 * K_T / resistance, 0.0, capacitance * slope, 1 / resistance)
    edge = edge_noise(node, slope, 50 * resistance * capacitance)
    assert edge.variance_s2 == pytest.approx(K_T / capacitance / slope ** 2, rel=1e-9)


def test_driven_node_keeps_the_charge_over_its_window():
    node = NodeNoise("x1", 0.0, 1e-23, 1e-17, 1e-4, 0.0)
    edge = edge_noise(node, 1e10, 10e-12)
    assert edge.variance_s2 == pytest.approx(1e-23 / 2 * 10e-12 / 1e-8)
    assert edge.flicker_s2 == pytest.approx(1e-17 * (10e-12 / 1e-4) ** 2)


def test_current_against_slope_fails():
    node = NodeNoise("x1", 0.0, 1e-23, 0.0, -1e-4, 0.0)
    with pytest.raises(NoiseError):
        edge_noise(node, 1e10, 10e-12)


# ----------------------------------------------------------------------------
# Whole estimate from a stored record
# ----------------------------------------------------------------------------

def record(converter_variance=1e-26):
    x = (np.arange(20) / 20).tolist()
    edge = {"node": "ck", "variance_s2": 0.0, "flicker_s2": 0.0, "window_s": 1e-11}
    return {
        "f_in_hz": 0.8e9, "ring_hz": F_0, "beta": 0.8,
        "isf": {"x": x, "gamma": [0.0] * 20},
        "ring_noise": {"x": x[::2], "white": [1e-23] * 10, "flicker": [1e-17] * 10},
        "input_path": {"rising": [edge], "falling": [dict(edge, node="pulse")]},
        "converters": [{"node": "ck0", "variance_s2": converter_variance, "flicker_s2": 0.0, "window_s": 1e-11}],
    }


def test_converters_alone_known_answer():
    rms, shares = noise.summarise(record())
    expected = math.sqrt(2e-26 / F_0 * (noise.F_HIGH_HZ - noise.F_LOW_HZ))
    assert rms == pytest.approx(expected, rel=1e-5)
    assert shares["converters"] == pytest.approx(1.0)


def test_silent_chip_fails():
    with pytest.raises(RjError):
        noise.summarise(record(0.0))


# ----------------------------------------------------------------------------
# Edge chains and waveform files
# ----------------------------------------------------------------------------

def ramp(time, start, width, rising=True, vdd=0.7):
    level = np.clip((time - start) / width, 0, 1) * vdd
    return level if rising else vdd - level


def test_chain_walks_back_from_the_last_edge():
    time = np.arange(0, 1e-9, 1e-13)
    waves = {"time": time,
             "a": ramp(time, 100e-12, 40e-12) - ramp(time, 600e-12, 40e-12) + 0.7,
             "b": ramp(time, 130e-12, 20e-12, rising=False) + ramp(time, 630e-12, 20e-12),
             "c": ramp(time, 160e-12, 20e-12) - ramp(time, 660e-12, 20e-12) + 0.7}
    waves["a"] -= 0.7
    waves["c"] -= 0.7
    points = device_noise.chain_points(waves, ("a", "b", "c"), 0.7, 700e-12)
    assert [p[0] for p in points] == ["a", "b", "c"]
    np.testing.assert_allclose([p[1] for p in points], [620e-12, 640e-12, 670e-12], atol=1e-15)
    np.testing.assert_allclose([p[2] for p in points], [-0.7 / 40e-12, 0.7 / 20e-12, -0.7 / 20e-12], rtol=1e-6)
    np.testing.assert_allclose(points[0][3], 0.4 * 40e-12, rtol=1e-3)


def test_chain_without_an_edge_fails():
    time = np.arange(0, 1e-9, 1e-13)
    waves = {"time": time, "a": np.zeros_like(time), "b": ramp(time, 500e-12, 20e-12)}
    with pytest.raises(NoiseError):
        device_noise.chain_points(waves, ("a", "b"), 0.7, 900e-12)
    with pytest.raises(NoiseError, match="no waveform"):
        device_noise.chain_points(waves, ("a", "z"), 0.7, 900e-12)


def test_waveform_file_of_all_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time            xcore.s2p       time            vdd#branch      xcore.xn#dint\n"
                    " 0.0e+00  0.1  0.0e+00  1e-4  0.3\n 1.0e-12  0.2  1.0e-12  1e-4  0.3\n")
    waves = device_noise.read_all(path)
    assert sorted(waves) == ["time", "xcore.s2p"]
    assert device_noise.state_at(waves, 0.5e-12)["xcore.s2p"] == pytest.approx(0.15)
    with pytest.raises(NoiseError):
        device_noise.state_at(waves, 2e-12)


@pytest.mark.parametrize("text", ["", " time xcore.s2p\n 0.0 0.1 7\n", " time xcore.s2p\n 0.0 abc\n",
                                  " time xcore.s2p\n 0.0 nan\n"])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        device_noise.read_all(path)
