# ----------------------------------------------------------------------------
# test_isf.py   Known-answer tests for the ring ISF from charge kicks
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from ilcm import isf
from ilcm.isf import IsfError, Isf, isf_from_kicks, kick_source

F_RING  = 3.2e9
PERIOD  = 1 / F_RING
CHARGE  = 150e-18
SCALE   = 1e14


def true_gamma(x):
    return SCALE * (0.4 + np.cos(2 * math.pi * x))


def schedule(kicks=isf.KICKS):
    return isf.kick_schedule(isf.SETTLE_S + isf.LEAD_CYCLES * PERIOD, PERIOD, CHARGE, kicks)


def kicked_waves(times, charges, gamma=true_gamma, doubled_gain=2.0, drift=0.0):
    """Pairs of sines whose phase jumps by gamma(x) q at each kick (x from the s2 rising crossing).

    drift is the fractional fall of the ring frequency over the run.
    """
    time = np.arange(0, times[-1] + 4 * PERIOD, 0.5e-12)
    creep = -math.pi * F_RING * drift * time ** 2 / time[-1]
    phase = np.zeros_like(time)
    jumps = []
    for k, (kick, charge) in enumerate(zip(times, charges)):
        before = 2 * math.pi * F_RING * kick + np.interp(kick, time, creep) + (sum(jumps) if jumps else 0.0)
        x = (before / (2 * math.pi)) % 1.0
        step = gamma(x) * CHARGE * (doubled_gain if charge > CHARGE else 1.0)
        jumps.append(step)
        phase[time >= kick] += step
    argument = 2 * math.pi * F_RING * time + creep + phase
    return {
        "time": time,
        "xcore.s2p": 0.35 + 0.3 * np.sin(argument), "xcore.s2n": 0.35 - 0.3 * np.sin(argument),
        "xcore.s0p": 0.35 + 0.3 * np.sin(argument + 2.4), "xcore.s0n": 0.35 - 0.3 * np.sin(argument + 2.4),
    }


# ----------------------------------------------------------------------------
# Kicks read back
# ----------------------------------------------------------------------------

def test_gamma_known_answer():
    times, charges = schedule()
    x, gamma, ratio, residual, frequency, creep = isf_from_kicks(kicked_waves(times, charges), times, charges,
                                                                 PERIOD)
    assert frequency == pytest.approx(F_RING, rel=1e-6)
    assert abs(creep) < 1e-9
    assert len(x) == isf.KICKS
    np.testing.assert_allclose(gamma, true_gamma(x), atol=0.01 * SCALE)
    assert abs(ratio) < 0.01
    assert residual < 1e-15


def test_gamma_sign_follows_the_phase():
    times, charges = schedule()
    x, gamma, *_ = isf_from_kicks(kicked_waves(times, charges, lambda x: -true_gamma(x)), times, charges, PERIOD)
    np.testing.assert_allclose(gamma, -true_gamma(x), atol=0.01 * SCALE)


def test_rms_and_dc_of_a_cosine():
    times, charges = schedule()
    x, gamma, *_ = isf_from_kicks(kicked_waves(times, charges), times, charges, PERIOD)
    result = Isf(x, gamma, F_RING, 0, 0, 0.0, 0.0)
    assert result.dc == pytest.approx(0.4 * SCALE, rel=0.03)
    assert result.rms == pytest.approx(SCALE * math.sqrt(0.16 + 0.5), rel=0.03)


def test_period_drift_is_fitted_out(monkeypatch):
    # a ring that slows by 0.1% over the run, as the restarted ring deck does
    times, charges = schedule()
    waves = kicked_waves(times, charges, drift=1e-3)
    x, gamma, ratio, residual, frequency, creep = isf_from_kicks(waves, times, charges, PERIOD)
    np.testing.assert_allclose(gamma, true_gamma(x), atol=0.02 * SCALE)
    assert creep == pytest.approx(1e-3, rel=0.1)

    # without the drift term the same run fails its doubled kick
    monkeypatch.setattr(isf, "DRIFT_TERMS", 0)
    with pytest.raises(IsfError, match="linear"):
        isf_from_kicks(waves, times, charges, PERIOD)


def test_kicks_cover_the_cycle_out_of_order():
    times, charges = schedule()
    steps = np.diff(times) / PERIOD
    assert np.all(steps >= isf.CYCLES_APART) and np.all(steps < isf.CYCLES_APART + 1)
    phases = np.mod(np.array(times) - times[0], PERIOD) / PERIOD
    np.testing.assert_allclose(np.sort(phases[:-1]), np.arange(isf.KICKS) / isf.KICKS, atol=1e-9)
    assert phases[-1] == pytest.approx(0.0, abs=1e-9) or phases[-1] == pytest.approx(1.0)
    assert charges[-1] == 2 * charges[0]


def test_unsettled_ring_fails():
    times, charges = schedule()
    with pytest.raises(IsfError, match="not settled"):
        isf_from_kicks(kicked_waves(times, charges, drift=-5e-3), times, charges, PERIOD)


def test_nonlinear_doubled_kick_fails():
    times, charges = schedule()
    waves = kicked_waves(times, charges, doubled_gain=1.4)
    with pytest.raises(IsfError, match="linear"):
        isf_from_kicks(waves, times, charges, PERIOD)


def test_flat_waveform_fails():
    times, charges = schedule()
    waves = kicked_waves(times, charges)
    for name in ("xcore.s2p", "xcore.s2n"):
        waves[name] = np.full_like(waves["time"], 0.35)
    with pytest.raises(IsfError):
        isf_from_kicks(waves, times, charges, PERIOD)


def test_missing_node_fails():
    times, charges = schedule()
    waves = kicked_waves(times, charges)
    del waves["xcore.s0n"]
    with pytest.raises(IsfError, match="xcore.s0n"):
        isf_from_kicks(waves, times, charges, PERIOD)


# ----------------------------------------------------------------------------
# Kick source and interpolation
# ----------------------------------------------------------------------------

def test_kick_source_carries_each_charge():
    times, charges = schedule(4)
    line = kick_source(times, charges)
    values = [float(v) for v in re.search(r"PWL\((.*)\)", line)[1].split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert line.startswith(f"Ikick 0 {isf.KICKED} ")
    assert np.all(np.diff(t) > 0)
    for kick, charge in zip(times, charges):
        window = (t >= kick - isf.KICK_WIDTH_S) & (t <= kick + isf.KICK_WIDTH_S)
        assert np.trapezoid(i[window], t[window]) == pytest.approx(charge, rel=1e-6)


def test_interpolation_wraps_the_cycle():
    result = Isf(np.array([0.1, 0.5, 0.9]), np.array([1.0, 3.0, 5.0]), F_RING, 0, 0, 0.0, 0.0)
    assert result.at(0.0) == pytest.approx(3.0)
    assert result.at(1.3) == pytest.approx(2.0)
