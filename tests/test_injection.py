# ----------------------------------------------------------------------------
# test_injection.py   Sweep figures of the injection bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from ilcm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("injection_bench", ROOT / "benches" / "injection.py")
injection = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(injection)


def point(detuning, locked, jitter, early):
    return {"detuning_pct": detuning, "locked": locked, "jitter_ps": jitter, "early": early}


SWEEP = [point(-2.0, 0, 30.0, 0.0), point(-1.0, 1, 4.0, 0.0), point(-0.5, 1, 2.0, 0.0),
         point(0.0, 1, 0.5, 0.5), point(0.5, 1, 2.0, 1.0), point(2.0, 1, 8.0, 1.0),
         point(4.0, 0, 40.0, 1.0), point(6.0, 1, 60.0, 1.0)]


def test_span_is_the_locked_run_around_least_jitter():
    span = injection.locked_span(list(reversed(SWEEP)))
    assert [p["detuning_pct"] for p in span] == [-1.0, -0.5, 0.0, 0.5, 2.0]


def test_span_needs_a_locked_point():
    with pytest.raises(MeasureError):
        injection.locked_span([point(0.0, 0, 1.0, 0.0)])


def test_least_jitter_of_a_parabola():
    span = [point(x, 1, 1.0 + 4 * (x - 0.1) ** 2, 0) for x in (-0.5, -0.25, 0.0, 0.25, 0.5)]
    assert injection.least_jitter(span) == pytest.approx(0.1)


def test_decision_zero_crosses_once_at_the_interpolated_point():
    span = [point(-0.5, 1, 1, 0.0), point(0.0, 1, 1, 0.25), point(0.5, 1, 1, 1.0)]
    assert injection.decision_zero(span) == [pytest.approx(1 / 6)]


def test_decision_zero_counts_every_sign_change():
    span = [point(-0.5, 1, 1, 1.0), point(0.0, 1, 1, 0.0), point(0.5, 1, 1, 1.0)]
    assert len(injection.decision_zero(span)) == 2
    assert injection.decision_zero([point(0.0, 1, 1, 1.0), point(0.5, 1, 1, 1.0)]) == []
