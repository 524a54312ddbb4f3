# ----------------------------------------------------------------------------
# test_model_transfer.py   Injection and tracking transfer functions
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import transfer
from model.params import Params, ParamsError


def expected_corner(beta, f_pulse):
    """-3 dB point of beta / (z - (1 - beta)): |H|^2 = 1/2 solved for cos(omega T)."""
    pole = 1 - beta
    cosine = (1 + pole ** 2 - 2 * beta ** 2) / (2 * pole)
    return math.acos(cosine) * f_pulse / (2 * math.pi)


@pytest.mark.parametrize("beta", [0.1, 0.3, 0.6])
def test_injection_low_pass_corner(beta):
    source, _ = transfer.injection(beta, 1e9)
    assert transfer.corner_hz(source) == pytest.approx(expected_corner(beta, 2e9), rel=1e-6)
    # small beta: the pole at -ln(1 - beta) f_pulse / 2 pi
    if beta < 0.2:
        assert transfer.corner_hz(source) == pytest.approx(-math.log(1 - beta) * 2e9 / (2 * math.pi), rel=0.02)


def test_ring_high_pass_is_the_complement():
    source, ring = transfer.injection(0.3, 1e9)
    total = source + ring
    f = np.array([1e5, 1e7, 3e8, 9e8])
    assert transfer.magnitude(total, f) == pytest.approx([1.0] * 4, abs=1e-9)
    assert transfer.magnitude(ring, [1e3])[0] == pytest.approx(2 * math.pi * 1e3 * 0.5e-9 / 0.3, rel=1e-3)
    assert transfer.magnitude(source, [1e3])[0] == pytest.approx(1.0, abs=1e-9)


def test_wider_correction_gives_a_wider_band():
    narrow = transfer.corner_hz(transfer.injection(0.1, 1e9)[0])
    wide = transfer.corner_hz(transfer.injection(0.3, 1e9)[0])
    assert wide > 2.5 * narrow


def test_gated_injection_takes_seven_pulses_a_period():
    source, ring = transfer.injection(0.1, 1e9, gated=True)
    assert source.dt == pytest.approx(4e-9)
    assert source.poles()[0].real == pytest.approx(0.9 ** 7, rel=1e-12)
    assert transfer.corner_hz(ring, "high") < transfer.corner_hz(transfer.injection(0.1, 1e9)[1], "high")


def test_detuning_leaves_n_d_over_beta():
    system = transfer.detuning_to_phase(0.4, 1e9)
    assert system(1).real == pytest.approx(2 / 0.4)


def test_tracking_loop_at_one_decision_of_latency():
    step = 1.4e-4
    open_loop, closed, error = transfer.tracking(step, 1e9, latency=1)
    assert closed.dt == pytest.approx(4e-9)
    assert closed(1).real == pytest.approx(1.0)
    assert abs(error(1)) < 1e-12
    # one closed-loop pole at 1 - 4 / pi
    assert closed.poles()[0].real == pytest.approx(1 - 4 / math.pi, rel=1e-9)


def test_tracking_latency_adds_poles_and_stays_stable():
    _, closed, _ = transfer.tracking(1.4e-4, 1e9, latency=3)
    poles = closed.poles()
    assert len(poles) == 3
    assert np.all(np.abs(poles) < 1)


def test_slew_is_one_step_a_decision():
    assert transfer.slew_per_s(1.5e-4, 1.0e9) == pytest.approx(1.5e-4 * 250e6)


def test_shaping_of_the_typed_set():
    params = Params.typed("tt")
    systems = transfer.shaping(params, 0.8e9, 14, 475, gated=False)
    assert set(systems) == {"input", "ring", "detuning", "dither"}
    assert transfer.corner_hz(systems["input"]) == pytest.approx(expected_corner(0.80288, 1.6e9), rel=1e-3)


def test_density_and_integral():
    source, _ = transfer.injection(0.3, 1e9)
    f = np.linspace(1e4, 5e8, 2001)
    flat = transfer.output_psd(source, f, np.full(f.size, 1e-16))
    assert flat[0] == pytest.approx(1e-16, rel=1e-6)
    assert transfer.integrated_rms(f, np.full(f.size, 4.0)) == pytest.approx(math.sqrt(4 * (5e8 - 1e4)))


@pytest.mark.parametrize("call", [
    lambda: transfer.injection(0.0, 1e9),
    lambda: transfer.injection(2.5, 1e9),
    lambda: transfer.injection(0.3, -1.0),
    lambda: transfer.tracking(0.0, 1e9),
    lambda: transfer.tracking(1e-4, 1e9, latency=0),
    lambda: transfer.magnitude(transfer.injection(0.3, 1e9)[0], [1.5e9]),
    lambda: transfer.integrated_rms([1.0, 1.0], [1.0, 1.0]),
    lambda: transfer.output_psd(transfer.injection(0.3, 1e9)[0], [1e6, 2e6], [1.0]),
])
def test_bad_arguments_fail(call):
    with pytest.raises(ParamsError):
        call()
