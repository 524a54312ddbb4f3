# ----------------------------------------------------------------------------
# test_model_adler.py   Adler's fit and the curve's departure from it
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from model import adler
from model.params import Params, ParamsError
from model.phase_map import Curve


def test_fitted_q_and_back():
    assert adler.fitted_q(0.05, 0.2) == pytest.approx(4.0)
    assert adler.adler_range(4.0, 0.2) == pytest.approx(0.05)
    assert adler.required_ratio(4.0, 0.05) == pytest.approx(0.2)


def test_sine_curve_follows_adler():
    lead = np.linspace(-0.25, 0.25, 64, endpoint=False)
    curve = Curve(lead, 0.03 * np.sin(4 * np.pi * lead))
    assert adler.sine_edges(curve) == pytest.approx((-0.015, 0.015), rel=2e-3)
    shape = adler.departure(curve, gated=False)
    assert shape["width_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert shape["fast_share"] == pytest.approx(0.5, abs=1e-6)
    gated = adler.departure(curve, gated=True)
    assert gated["width_ratio"] == pytest.approx(1.0, abs=0.01)


def test_measured_curve_is_lopsided_towards_fast():
    shape = adler.departure(Curve.of(Params.typed("tt")))
    assert shape["fast"] == pytest.approx(0.05388, abs=2e-5)
    assert shape["slow"] == pytest.approx(-0.02101, abs=2e-5)
    assert shape["fast_share"] == pytest.approx(0.05388 / 0.07489, abs=1e-3)
    assert shape["adler_fast"] == pytest.approx(-shape["adler_slow"])


def test_fit_without_and_with_a_current_ratio():
    params = Params.typed("tt")
    result = adler.fit(params)
    assert result["q"] is None
    assert result["q_per_ratio"] == pytest.approx(1 / 0.07406)
    known = dataclasses.replace(params, injection_ratio=0.3)
    assert adler.fit(known)["q"] == pytest.approx(0.3 / 0.07406)


@pytest.mark.parametrize("lock_range, ratio", [(0.0, 0.2), (0.05, -0.1), (math.nan, 0.2), (0.05, True)])
def test_bad_figures_fail(lock_range, ratio):
    with pytest.raises(ParamsError):
        adler.fitted_q(lock_range, ratio)
