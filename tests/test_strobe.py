# ----------------------------------------------------------------------------
# test_strobe.py   Strobe and kick bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import kick  # noqa: E402
import strobe  # noqa: E402
from ilcm.measure import MeasureError  # noqa: E402
from ilcm.spice import SpiceError  # noqa: E402

PERIOD = 1e-9
VDD = 0.7


def square(t, edges_up, edges_down):
    """0/VDD wave rising at edges_up and falling at edges_down, 1 ps ramps."""
    value = np.zeros_like(t)
    for up in edges_up:
        value += VDD * np.clip((t - up) / 1e-12 + 0.5, 0, 1)
    for down in edges_down:
        value -= VDD * np.clip((t - down) / 1e-12 + 0.5, 0, 1)
    return value


# ----------------------------------------------------------------------------
# Pulse centres and parity
# ----------------------------------------------------------------------------

def test_pulse_centres_and_parity():
    t = np.arange(0, 3e-9, 0.25e-12)
    ck = square(t, [0.1e-9, 1.1e-9, 2.1e-9], [0.6e-9, 1.6e-9, 2.6e-9])
    starts = [0.12e-9, 0.62e-9, 1.12e-9, 1.62e-9]
    pulse = square(t, starts, [s + 40e-12 for s in starts])
    centres, parity = strobe.pulse_centres(t, pulse, ck, VDD / 2)
    assert np.allclose(centres, [s + 20e-12 for s in starts], atol=0.05e-12)
    assert list(parity) == [1, -1, 1, -1]


def test_pulse_centres_without_pulses_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="no pulse"):
        strobe.pulse_centres(t, np.zeros_like(t), square(t, [0.1e-9], []), VDD / 2)


# ----------------------------------------------------------------------------
# Ring-like drive
# ----------------------------------------------------------------------------

def test_ring_edges_follow_each_parity_offset():
    centres = np.array([1.0e-9, 1.5e-9, 2.0e-9])
    parity = np.array([1, -1, 1])
    edges = strobe.ring_edges(centres, parity, {1: 3e-12, -1: -2e-12}, PERIOD, 2.6e-9)
    for centre, p, offset in ((1.0e-9, 1, 3e-12), (1.5e-9, -1, -2e-12), (2.0e-9, 1, 3e-12)):
        nearest = edges[np.argmin(np.abs(edges - centre))]
        assert nearest - centre == pytest.approx(offset, abs=1e-16)
    assert np.all(np.diff(edges) > 0.2 * PERIOD)
    assert np.median(np.diff(edges)) == pytest.approx(PERIOD / 4, rel=0.05)


def test_drive_pwl_is_a_square_wave():
    points = strobe.drive_pwl(np.array([1e-9, 2e-9, 3e-9]), 40e-12, 5e-9)
    times = [t for t, _ in points]
    assert times == sorted(times)
    high = [t for t, v in points if v == 1.0]
    low = [t for t, v in points if v == 0.0]
    assert min(abs(np.array(high) - 1.02e-9)) < 1e-15
    assert min(abs(np.array(low) - 1.52e-9)) < 1e-15


# ----------------------------------------------------------------------------
# Decisions and the zero
# ----------------------------------------------------------------------------

def test_strobes_reads_decision_and_offset():
    t = np.arange(0, 4e-9, 0.25e-12)
    centres = np.array([1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9])
    parity = np.array([1, -1, 1, -1])
    clk_bb = square(t, [1.002e-9, 2.502e-9], [1.05e-9, 2.55e-9])
    cross = square(t, [1.03e-9], [2.53e-9])
    ring = np.sin(2 * np.pi * 4 / PERIOD * (t - 1.0e-9 - 1.5e-12))
    found = strobe.strobes(t, clk_bb, cross, ring, centres, parity, PERIOD, VDD / 2)
    assert [f["parity"] for f in found] == [1, -1]
    assert [f["decision"] for f in found] == [1, 0]
    assert found[0]["offset"] == pytest.approx(1.5e-12, abs=0.05e-12)


def test_strobe_off_centre_fails():
    t = np.arange(0, 3e-9, 0.5e-12)
    clk_bb = square(t, [1.25e-9], [1.3e-9])
    with pytest.raises(MeasureError, match="no pulse centre"):
        strobe.strobes(t, clk_bb, np.zeros_like(t), np.sin(t * 1e10), np.array([1e-9, 1.5e-9]),
                       np.array([1, -1]), PERIOD, VDD / 2)


def test_zero_crossing_sign_and_value():
    trials = [(-2e-12, 1), (1e-12, 0), (-1e-12, 1), (0.5e-12, 0)]
    assert strobe.zero_crossing(trials) == pytest.approx(-0.25e-12)


def test_zero_crossing_rejects_flipped_or_missing_change():
    with pytest.raises(MeasureError):
        strobe.zero_crossing([(-1e-12, 0), (1e-12, 1)])
    with pytest.raises(MeasureError, match="no zero"):
        strobe.zero_crossing([(-1e-12, 1), (1e-12, 1)])
    with pytest.raises(MeasureError):
        strobe.zero_crossing([])


# ----------------------------------------------------------------------------
# Kick
# ----------------------------------------------------------------------------

def test_quiet_detector_grounds_both_clocks():
    text = (ROOT / "circuits" / "bbpd.sp").read_text()
    quiet = kick.quiet_detector(text)
    assert "Xcross    vss in1p" in quiet and "Xpolarity vss in3p" in quiet
    with pytest.raises(SpiceError):
        kick.quiet_detector(quiet)


def test_kick_is_the_largest_phase_difference():
    edges = np.arange(16) * PERIOD
    base = np.full(16, 100e-12)
    moved = base.copy()
    moved[5] += 0.4e-12
    moved[9] -= 0.7e-12
    assert kick.kick((edges, moved), (edges, base), PERIOD / 4) == pytest.approx(0.7e-12)


def test_kick_wraps_across_the_output_period():
    edges = np.arange(4) * PERIOD
    assert kick.kick((edges, np.full(4, 249.8e-12)), (edges, np.full(4, 0.1e-12)), 250e-12) == \
        pytest.approx(0.3e-12)


def test_kick_needs_the_same_input_edges():
    with pytest.raises(MeasureError, match="edges differ"):
        kick.kick((np.arange(4) * PERIOD, np.zeros(4)), (np.arange(4) * PERIOD + 5e-12, np.zeros(4)), PERIOD)
