# ----------------------------------------------------------------------------
# test_model_phase_map.py   Per-pulse phase map and its curve
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import phase_map
from model.params import Params, ParamsError
from model.phase_map import Curve

LEAD = np.linspace(-0.25, 0.25, 64, endpoint=False)


def sine(amplitude):
    return Curve(LEAD, amplitude * np.sin(4 * np.pi * LEAD))


def test_free_ring_drifts_by_n_times_its_detuning_a_pulse():
    curve = sine(0.03)
    assert phase_map.step(curve, 0.1, 0.004, inject=False) == pytest.approx(0.1 + 2 * 0.004, abs=1e-15)
    leads = phase_map.run(curve, 0.0, -0.0025, 10, pattern=(False,))
    assert np.diff(leads) == pytest.approx([-0.005] * 10, abs=1e-15)


@pytest.mark.parametrize("beta, zero", [(0.8, -0.04), (0.3, 0.02)])
def test_beta_from_a_linear_curve(beta, zero):
    lead = np.linspace(-0.24, 0.24, 12)
    curve = Curve(lead, beta * (lead - zero))
    assert curve.beta == pytest.approx(beta, rel=1e-9)
    assert curve.zero == pytest.approx(zero, abs=1e-12)
    # the error falls by 1 - beta every pulse
    leads = phase_map.run(curve, zero + 0.05, 0.0, 4)
    assert (leads - zero) == pytest.approx(0.05 * (1 - beta) ** np.arange(5), abs=1e-12)


@pytest.mark.parametrize("amplitude", [0.01, 0.03])
def test_lock_range_of_a_sine_is_adlers(amplitude):
    curve = sine(amplitude)
    # Adler: one-sided range a / N for a correction of a sin(4 pi phi) every N ring cycles
    assert curve.lock_range() == pytest.approx(2 * amplitude / 2, rel=1e-9)
    slow, fast = curve.lock_edges(gated=False)
    assert (slow, fast) == pytest.approx((-amplitude / 2, amplitude / 2), rel=1e-3)


def test_typed_curve_gives_the_injection_benchs_range():
    # injection bench, hand run at tt, 0.8 GHz: -2.101% to +5.388% gated, -2.673% to +6.755% not
    curve = Curve.of(Params.typed("tt"))
    assert [100 * e for e in curve.lock_edges(gated=True)] == pytest.approx([-2.101, 5.388], abs=0.002)
    assert [100 * e for e in curve.lock_edges(gated=False)] == pytest.approx([-2.673, 6.755], abs=0.002)
    assert curve.beta == pytest.approx(0.803, abs=5e-4)
    assert curve.zero == pytest.approx(-0.0388, abs=5e-4)


@pytest.mark.parametrize("corner, f_in, edges, beta", [
    ("ss", 0.8e9, (-2.127, 5.562), 0.835), ("ss", 1.2e9, (-1.248, 7.194), 0.508),
    ("ff", 0.8e9, (-2.009, 5.334), 0.904), ("ff", 1.2e9, (-1.316, 6.832), 0.640)])
def test_typed_curves_at_the_corners(corner, f_in, edges, beta):
    # injection bench, hand runs at ss and ff, as printed
    curve = Curve.of(Params.typed(corner), f_in)
    assert [100 * e for e in curve.lock_edges(gated=True)] == pytest.approx(edges, abs=0.003)
    assert curve.beta == pytest.approx(beta, abs=1.5e-3)


def test_curve_follows_the_input_between_the_two_runs():
    # the same run at 1.2 GHz: -1.182% to +7.089% gated, zero at -0.0803 cycles, slope 0.655
    params = Params.typed("tt")
    high = Curve.of(params, 1.2e9)
    assert [100 * e for e in high.lock_edges(gated=True)] == pytest.approx([-1.182, 7.089], abs=0.002)
    assert (high.zero, high.beta) == pytest.approx((-0.0803, 0.655), abs=1.5e-3)
    assert Curve.of(params, 0.75e9) is not high
    assert Curve.of(params, 0.75e9).lock_edges() == Curve.of(params).lock_edges()
    middle = Curve.of(params, 1.0e9)
    grid = np.linspace(-0.25, 0.25, 101)
    expected = 0.5 * (Curve.of(params).values(grid) + high.values(grid))
    assert middle.values(grid) == pytest.approx(expected, abs=1e-4)


def test_locked_ring_holds_its_static_phase():
    lead = np.linspace(-0.24, 0.24, 12)
    curve = Curve(lead, 0.5 * lead)
    leads = phase_map.run(curve, 0.0, 0.01, 60)
    # fixed point before a pulse: x = x - 0.5 x + 2 d, so x = 4 d
    assert leads[-1] == pytest.approx(0.04, abs=1e-9)


def test_both_lock_points():
    curve = sine(0.03)
    assert curve(0.5 + 0.01) == pytest.approx(curve(0.01), abs=1e-12)
    leads = phase_map.run(curve, 0.5 + 0.05, 0.0, 40)
    assert leads[-1] == pytest.approx(0.5, abs=1e-6)


def test_table_lookup_matches_the_exact_curve():
    # the table rounds the measured corners over one table step, 3 fs at 4 GHz
    curve = Curve.of(Params.typed("tt"))
    grid = np.linspace(-0.7, 0.7, 997)
    assert [curve(x) for x in grid] == pytest.approx(list(curve.values(grid)), abs=2e-5)


def test_pulse_spacing_follows_the_duty():
    times = phase_map.pulse_times(1e9, 0.4, skew_s=0.0, periods=3)
    spacing = np.diff(times)
    assert spacing[0::2] == pytest.approx([0.4e-9] * 3)
    assert spacing[1::2] == pytest.approx([0.6e-9] * 2)
    skewed = phase_map.pulse_times(1e9, 0.5, skew_s=1e-12, periods=1)
    assert skewed[1] - skewed[0] == pytest.approx(0.501e-9)


def test_skipped_pulse_alternates_nine_and_seven_apart():
    slots = [8 * k + phase_map.skipped_slot(k) for k in range(4)]
    assert np.diff(slots).tolist() == [9, 7, 9]
    assert [phase_map.skipped_slot(k) % 2 for k in range(2)] == [1, 0]


@pytest.mark.parametrize("shift", [np.abs(np.sin(4 * np.pi * LEAD)) + 0.01, np.full(LEAD.size, math.nan)])
def test_unreadable_curves_fail(shift):
    with pytest.raises(ParamsError):
        Curve(LEAD, shift)


def test_short_curve_and_bad_duty_fail():
    with pytest.raises(ParamsError):
        Curve([0.0, 0.1], [0.0, 0.1])
    with pytest.raises(ParamsError):
        phase_map.pulse_times(1e9, 1.0)
