# ----------------------------------------------------------------------------
# test_carry.py   Known-answer tests for the DAC carry arithmetic
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from carry import (carry_kick, carry_ratios, frequency_settling, largest, latency, mean_period,  # noqa: E402
                   rising_edges, settling_time, span_pct)
from ilcm.measure import MeasureError  # noqa: E402

PERIOD_OLD = 310.0e-12
PERIOD_NEW = 309.96e-12     # one LSB faster
T_STEP     = 2.0e-9
KICK       = 0.8e-12
QUIET      = 0.6e-9


# ----------------------------------------------------------------------------
# Edge trains
# ----------------------------------------------------------------------------

def reference_edges(count=14, start=0.1e-9):
    return start + PERIOD_NEW * np.arange(count)


def stepped_edges(kick, count=14, start=0.1e-9, tau=0.0):
    """Edges whose frequency changes at T_STEP with continuous phase, then shifted by kick.

    With tau > 0 the kick builds up exponentially after the step.
    """
    cycles = np.arange(count, dtype=float)
    at_step = (T_STEP - start) / PERIOD_OLD
    edges = np.where(cycles <= at_step, start + cycles * PERIOD_OLD,
                     T_STEP + (cycles - at_step) * PERIOD_NEW)
    after = edges >= T_STEP
    build = np.ones(np.count_nonzero(after)) if tau == 0 else 1 - np.exp(-(edges[after] - T_STEP) / tau)
    edges[after] += kick * build
    return edges


def sampled_clock(edges, step=1e-12, width=100e-12, rise=10e-12):
    time = np.arange(0, edges[-1] + 2 * width, step)
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / rise + 0.5, 0, 1)
                           * np.clip((edge + width - time) / rise + 0.5, 0, 1))
    return time, value


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def old_edges(count=14, start=0.1e-9):
    return start + PERIOD_OLD * np.arange(count)


def test_ideal_step_reads_zero_and_the_ramp():
    residual, slope = carry_kick(stepped_edges(0.0), old_edges(), T_STEP, QUIET)
    assert largest(residual) < 1e-15
    assert slope == pytest.approx(1 - PERIOD_OLD / PERIOD_NEW, rel=1e-6)


def test_known_kick_and_sign():
    late, _ = carry_kick(stepped_edges(KICK), old_edges(), T_STEP, QUIET)
    early, _ = carry_kick(stepped_edges(-KICK), old_edges(), T_STEP, QUIET)
    assert late[-1] == pytest.approx(KICK, abs=1e-15)
    assert early[-1] == pytest.approx(-KICK, abs=1e-15)
    assert largest(early) == pytest.approx(KICK, abs=1e-15)


def test_building_kick_peaks_at_its_settled_value():
    edges = stepped_edges(KICK, count=30, tau=0.2e-9)
    residual, _ = carry_kick(edges, old_edges(30), T_STEP, 1.5e-9)
    assert residual[0] < 0.8 * KICK
    assert largest(residual) == pytest.approx(KICK, rel=0.02)


def test_settling_time_of_a_building_kick():
    edges = stepped_edges(KICK, count=30, tau=0.5e-9)
    residual, _ = carry_kick(edges, old_edges(30), T_STEP, 3e-9)
    later = edges[edges >= T_STEP]
    # 90% of the last value near 2.3 tau
    assert settling_time(later, residual, T_STEP) == pytest.approx(1.15e-9, abs=0.35e-9)
    with pytest.raises(MeasureError):
        settling_time(later[:-1], residual, T_STEP)


def test_swapped_runs_flip_the_sign():
    residual, slope = carry_kick(old_edges(), stepped_edges(KICK), T_STEP, QUIET)
    assert residual[-1] == pytest.approx(-KICK, abs=1e-15)
    assert slope > 0


def test_edges_from_a_sampled_clock():
    edges = reference_edges(6)
    time, value = sampled_clock(edges)
    found = rising_edges(time, value, 0.5)
    assert np.allclose(found, edges, atol=1e-15)
    assert mean_period(found, 1, 6) == pytest.approx(PERIOD_NEW, rel=1e-9)


def test_span():
    assert span_pct(3.0e9, 3.39e9) == pytest.approx(13.0)
    with pytest.raises(MeasureError):
        span_pct(0.0, 3.39e9)


def test_missing_inputs_raise():
    with pytest.raises(MeasureError):
        carry_kick(stepped_edges(KICK), old_edges()[:2], T_STEP, QUIET)
    with pytest.raises(MeasureError):
        carry_kick(stepped_edges(KICK), old_edges(), 10e-9, QUIET)
    with pytest.raises(MeasureError):
        rising_edges(np.arange(10.0), np.zeros(10), 0.5)
    with pytest.raises(MeasureError):
        largest([])
    with pytest.raises(MeasureError):
        mean_period(reference_edges(), 0.5e-9, 4)


# ----------------------------------------------------------------------------
# Frequency settling, 32-code steps and latency
# ----------------------------------------------------------------------------

def settling_edges(tau, count=40, start=0.1e-9, period_new=PERIOD_NEW):
    """Edges whose period moves from PERIOD_OLD to period_new after T_STEP as exp(-t / tau)."""
    edges = [start]
    while len(edges) < count:
        t = edges[-1]
        share = 1.0 if t < T_STEP else np.exp(-(t - T_STEP) / tau)
        edges.append(t + period_new + (PERIOD_OLD - period_new) * share)
    return np.array(edges)


@pytest.mark.parametrize("period_new", [PERIOD_OLD - 3e-12, PERIOD_OLD + 3e-12])
def test_frequency_settles_near_2p3_tau(period_new):
    tau = 0.8e-9
    stepped = settling_edges(tau, period_new=period_new)
    reference = old_edges(40)
    _, slope = carry_kick(stepped, reference, T_STEP, 6e-9)
    assert slope == pytest.approx(period_new / PERIOD_OLD - 1, rel=0.05)
    # the error falls under 10 % at 2.3 tau; a window of six periods reads it to within two
    assert frequency_settling(stepped, reference, T_STEP, slope) == pytest.approx(2.3 * tau, abs=2 * PERIOD_OLD)


def test_instant_step_settles_within_a_window():
    stepped = settling_edges(1e-15, period_new=PERIOD_OLD - 3e-12)
    _, slope = carry_kick(stepped, old_edges(40), T_STEP, 1e-9)
    assert frequency_settling(stepped, old_edges(40), T_STEP, slope) <= 4 * PERIOD_OLD


def test_slow_settling_reads_longer():
    fast = settling_edges(0.3e-9, period_new=PERIOD_OLD - 3e-12)
    slow = settling_edges(1.2e-9, period_new=PERIOD_OLD - 3e-12)
    reads = [frequency_settling(edges, old_edges(40), T_STEP, carry_kick(edges, old_edges(40), T_STEP, 7e-9)[1])
             for edges in (fast, slow)]
    assert reads[1] > reads[0] + 1.5e-9


def test_unsettled_run_raises():
    stepped = settling_edges(20e-9, period_new=PERIOD_OLD - 3e-12)
    with pytest.raises(MeasureError):
        frequency_settling(stepped, old_edges(40), T_STEP, -3e-12 / PERIOD_OLD)
    with pytest.raises(MeasureError):
        frequency_settling(stepped, old_edges(40), T_STEP, 0.0)


def binary_currents(bit5_lsb=32.0, lsb=1.0):
    weights = [lsb * 2 ** k for k in range(5)] + [bit5_lsb * lsb * 2 ** k for k in range(5)]
    return {code: sum(w for k, w in enumerate(weights) if code >> k & 1) for code in range(1024)}


def test_ideal_carries_read_one_mean_step():
    ratios = carry_ratios(binary_currents())
    assert len(ratios) == 31
    assert all(r == pytest.approx(1.0, rel=1e-9) for r in ratios.values())


def test_heavy_bit5_known_answer():
    # bit 5 at 38 LSBs: the 31/32 carry steps 7 LSBs over a mean of 1023 * 38 / 32 / 1023
    currents = binary_currents(bit5_lsb=38.0)
    mean = (currents[1023] - currents[0]) / 1023
    assert carry_ratios(currents)[1] == pytest.approx(7.0 / mean, rel=1e-9)
    assert carry_ratios(binary_currents(bit5_lsb=29.0))[1] < 0


def test_missing_code_raises():
    currents = binary_currents()
    del currents[511]
    with pytest.raises(MeasureError):
        carry_ratios(currents)
    with pytest.raises(MeasureError):
        carry_ratios({code: -value for code, value in binary_currents().items()})


def test_latency_in_decisions():
    assert latency(1.0e-9, 3.333e-9) == 1
    assert latency(3.4e-9, 3.333e-9) == 2
    assert latency(7.0e-9, 5.0e-9) == 2
    with pytest.raises(MeasureError):
        latency(1e-9, 0.0)
