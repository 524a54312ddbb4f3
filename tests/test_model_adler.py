# ----------------------------------------------------------------------------
# test_model_adler.py   Adler's fit and the curve's departure from it
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import math
from pathlib import Path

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
    params = dataclasses.replace(Params.typed("ss"), injection_ratio=None)
    result = adler.fit(params)
    assert result["q"] is None
    assert result["q_per_ratio"] == pytest.approx(1 / 0.07688)
    known = dataclasses.replace(params, injection_ratio=0.3)
    assert adler.fit(known)["q"] == pytest.approx(0.3 / 0.07688)
    assert adler.fit(Params.typed("tt"))["q"] == pytest.approx(0.1224 / 0.07406)


@pytest.mark.parametrize("lock_range, ratio", [(0.0, 0.2), (0.05, -0.1), (math.nan, 0.2), (0.05, True)])
def test_bad_figures_fail(lock_range, ratio):
    with pytest.raises(ParamsError):
        adler.fitted_q(lock_range, ratio)


# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

def pulse_train(time, period, width, height):
    return np.where((time % period) < width, height, 0.0)


def test_harmonic_of_a_pulse_train_on_an_uneven_grid():
    # pulses of 50 ps every 625 ps: the second harmonic is (I / pi) sin(2 pi w / T)
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([np.linspace(0, 20e-9, 40001), rng.uniform(0, 20e-9, 5000)]))
    train = pulse_train(time, 625e-12, 50e-12, 1e-3)
    found = abs(adler.harmonic(time, train, 2 / 625e-12, 5e-9, 16))
    assert found == pytest.approx(1e-3 / math.pi * math.sin(2 * math.pi * 50 / 625), rel=2e-3)


def test_current_ratio_catches_a_factor_of_two():
    time = np.linspace(0, 10e-9, 20001)
    f_ring = 3.2e9
    stage = 40e-6 * np.cos(2 * np.pi * f_ring * time + 0.3)
    injected = 10e-6 * np.sin(2 * np.pi * f_ring * time) + 5e-6
    assert adler.current_ratio(time, injected, stage, f_ring, 1e-9, 20) == pytest.approx(0.25, rel=1e-4)
    assert adler.current_ratio(time, 2 * injected, stage, f_ring, 1e-9, 20) == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("start, cycles", [(9e-9, 20), (-1e-9, 4), (1e-9, 0)])
def test_harmonic_window_outside_the_run_fails(start, cycles):
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(ParamsError):
        adler.harmonic(time, np.sin(time * 1e9), 3.2e9, start, cycles)


def test_silent_stage_fails():
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(ParamsError):
        adler.current_ratio(time, np.ones_like(time), np.zeros_like(time), 3.2e9, 1e-9, 8)


# ----------------------------------------------------------------------------
# Probed deck
# ----------------------------------------------------------------------------

TOOL = importlib.util.spec_from_file_location(
    "injector_current", Path(__file__).resolve().parent.parent / "tools" / "injector_current.py")
tool = importlib.util.module_from_spec(TOOL)
TOOL.loader.exec_module(tool)

DECK = """* injection slow edge
.include "/old/header.spice"
.include "/old/cells.spice"
.subckt ring pulse s1p s1n
Xstage1 s0p s0n s1p s1n vtop vdd vss ring_stage
Xinjector pulse s1p s1n vdd vss injector
.ends ring
.control
wrdata lock00.txt v(src) v(ck0)
.endc
"""


def test_probed_deck_places_the_probes():
    deck = tool.probed_deck(DECK, "/new/header.spice", "/new/cells.spice")
    assert '.include "/new/header.spice"' in deck and "/old/" not in deck
    assert "Vstage_p s1p_o s1p 0" in deck and "Vinj s1p s1p_i 0" in deck
    assert "Xinjector pulse s1p_i s1n vdd vss injector" in deck
    assert "wrdata injector.txt v(xtop.xcore.s1p)" in deck and "lock00.txt" not in deck


@pytest.mark.parametrize("broken", [DECK.replace("Xinjector", "Xinj"), DECK.replace("wrdata", "* wrdata"),
                                    DECK + DECK.splitlines()[4] + "\n"])
def test_probed_deck_refuses_a_deck_it_cannot_read(broken):
    with pytest.raises(SystemExit):
        tool.probed_deck(broken, "/h", "/c")
