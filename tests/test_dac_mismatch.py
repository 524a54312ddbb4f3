# ----------------------------------------------------------------------------
# test_dac_mismatch.py   Known-answer tests for the DAC mismatch figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from dac_mismatch import dac_cell, dac_deck, ring_current, spread  # noqa: E402
from ilcm import spice  # noqa: E402
from ilcm.measure import MeasureError  # noqa: E402

NOMINAL = 140e-6
CELL = (spice.CIRCUITS / "ring_dac.sp").read_text()


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

def test_sigma_known_answer():
    # +2 % and -2 % alternating: sample sigma of 2 % times sqrt(n / (n - 1))
    deviation = np.array([2.0, -2.0] * 10)
    sigma, _, _ = spread(NOMINAL * (1 + deviation / 100), NOMINAL)
    assert sigma == pytest.approx(2.0 * np.sqrt(20 / 19), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_either_order(order):
    deviation = np.array([0.5, -3.0, 1.0, 2.5])[::order]
    _, worst, worst_pct = spread(NOMINAL * (1 + deviation / 100), NOMINAL)
    assert deviation[worst] == -3.0
    assert worst_pct == pytest.approx(-3.0, rel=1e-9)


def test_sign_of_a_low_seed():
    _, _, worst_pct = spread([NOMINAL * 0.97, NOMINAL], NOMINAL)
    assert worst_pct == pytest.approx(-3.0, rel=1e-9)


def test_bad_inputs_raise():
    with pytest.raises(MeasureError):
        spread([NOMINAL], NOMINAL)
    with pytest.raises(MeasureError):
        spread([NOMINAL, np.nan], NOMINAL)
    with pytest.raises(MeasureError):
        spread([NOMINAL, NOMINAL], 0.0)


# ----------------------------------------------------------------------------
# Log and deck
# ----------------------------------------------------------------------------

def test_current_read_from_log():
    assert ring_current("Doing analysis\nring_current = 1.4025e-04\n") == pytest.approx(1.4025e-4)


def test_missing_or_reversed_current_raises():
    with pytest.raises(spice.SpiceError):
        ring_current("Doing analysis\n")
    with pytest.raises(MeasureError):
        ring_current("ring_current = -1.0e-06\n")


def corner(tmp_path, name="tt"):
    return spice.Corner(name, 0.7, 25, 1, 1, 1, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_deck_mismatches_every_transistor(tmp_path):
    cell = dac_cell(CELL)
    deck = dac_deck(corner(tmp_path), cell, 3, code=512)
    devices = [line for line in deck.splitlines() if line[:1] in "nN"]
    assert devices and all("delvtrand=" in line for line in devices)
    assert "Vdac9 dac9 0 {vdd*1}" in deck and "Vdac8 dac8 0 {vdd*0}" in deck
    assert dac_deck(corner(tmp_path), cell, 3) != dac_deck(corner(tmp_path), cell, 4)
    assert "delvtrand" not in dac_deck(corner(tmp_path), cell, None)


def test_netlist_without_dac_raises():
    with pytest.raises(spice.SpiceError):
        dac_cell(".subckt other a b\n.ends other\n")
