# ----------------------------------------------------------------------------
# test_price.py   Deck pricing on decks with known counts
# ----------------------------------------------------------------------------

import pytest

from ilcm.price import PriceError, analysis_points, cpu_minutes, number, transistors, work

CELLS = """* cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=2 l=20n $ two fins
Nn y a vss vss nmos_slvt nfin=2 l=20n
.ends inv
.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss
+ inv
Cw m vss 0.15f
.ends buf
"""


def test_counts_through_every_level(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = ('* test\n.include "cells.spice"\nXb1 in out vdd 0 buf\nXb2 out o2 vdd 0 buf\n'
            'Xi3 o2 o3 vdd 0 inv\nNx o3 in 0 0 nmos_slvt nfin=1\n.tran 1p 2n\n.end\n')
    assert transistors(deck, tmp_path) == 4 + 4 + 2 + 1


def test_price_of_a_deck(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = '* test\n.include "cells.spice"\nXb1 in out vdd 0 buf\n.tran 2p 4n\n.end\n'
    count, points, minutes = cpu_minutes(deck, tmp_path)
    assert (count, points) == (4, pytest.approx(2000))
    assert minutes == pytest.approx(4 * 2000 * 50e-6 / 60)


def test_transient_in_a_control_block():
    assert analysis_points(".control\ntran 3.125e-12 1e-8\n.endc\n") == pytest.approx(3200)


def test_numbers_with_scale():
    assert number("2.5n") == pytest.approx(2.5e-9)
    assert number("100p") == pytest.approx(1e-10)
    assert number("1e-9") == pytest.approx(1e-9)
    with pytest.raises(PriceError):
        number("fast")


def test_undefined_subcircuit_fails():
    with pytest.raises(PriceError, match="ring"):
        transistors("Xr a b ring\n.tran 1p 1n\n")


def test_deck_without_an_analysis_fails():
    with pytest.raises(PriceError):
        cpu_minutes("Nn a b 0 0 nmos_slvt\n.end\n")


# ----------------------------------------------------------------------------
# Work of every analysis
# ----------------------------------------------------------------------------

def test_work_of_a_transient_deck(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = ('* test\n.include "cells.spice"\nXb1 in out vdd 0 buf\nXi2 out o2 vdd 0 inv\n'
            '.tran 2p 4n\n.control\nset wr_singlescale\nrun\nnoise_free_label = 1\n.endc\n.end\n')
    assert work(deck, tmp_path) == pytest.approx(6 * 2000)


def test_work_of_op_noise_and_dc():
    deck = ("Nn a b 0 0 nmos_slvt\nNp a b vdd vdd pmos_slvt\n.control\nop\nalter v1 dc = 0.1\nop\n"
            "noise v(a) Iac dec 4 1e3 1e9\n.endc\n.dc v1 0 0.7 0.1\n.end\n")
    assert analysis_points(deck) == pytest.approx(1 + 1 + 25 + 8)
    assert work(deck) == pytest.approx(2 * 35)


def test_include_resolves_from_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = '* test\n.include "cells.spice"\nXb1 in out vdd 0 buf\n.tran 1p 1n\n.end\n'
    monkeypatch.chdir(tmp_path.parent)
    assert work(deck, tmp_path) == pytest.approx(4 * 1000)
    with pytest.raises(PriceError, match="missing"):
        work(deck, tmp_path.parent)


@pytest.mark.parametrize("deck, word", [
    ("Nn a b 0 0 nmos_slvt\n.end\n", "no analysis"),
    ("Nn a b 0 0 nmos_slvt\n.control\nrepeat 3\ntran 1p 1n\nend\n.endc\n", "loop"),
    ("Nn a b 0 0 nmos_slvt\n.pz v(a) 0 v(b) 0 vol pz\n", "pz"),
    ("Nn a b 0 0 nmos_slvt\n.tran fast 1n\n", "not a number"),
])
def test_deck_that_cannot_be_priced_raises(deck, word):
    with pytest.raises(PriceError, match=word):
        work(deck)
