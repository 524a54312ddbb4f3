# ----------------------------------------------------------------------------
# test_mismatch.py   Seeded threshold mismatch netlist writer
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from ilcm import mismatch, spice
from ilcm.mismatch import MismatchError, apply, device_size, sigma, spice_number, with_offset

LINE = "Nin y in_p vss vss nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 $ 8 fins: pair"

CELL = """
* two devices, instantiated twice
.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=2 l=20n
Nn y a vss vss nmos_slvt nfin=1 nf=2 l=40n $ pull-down
Cw y vss {0.15f*wire*cfac}
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends pair
"""
TOP = "Xdut in out vdd 0 pair\nNtop out in 0 0 nmos_lvt nfin=8 l=100n\nVdd vdd 0 0.7\n"


def offsets_in(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# ----------------------------------------------------------------------------
# Sigma and numbers
# ----------------------------------------------------------------------------

def test_sigma_of_a_minimum_device_is_15_mv():
    assert sigma(1, 1, 20e-9) == pytest.approx(15e-3)


@pytest.mark.parametrize("nfin, nf, length, expected_mv", [
    (4, 1, 20e-9, 7.5), (1, 4, 20e-9, 7.5), (2, 2, 20e-9, 7.5), (1, 1, 80e-9, 7.5), (8, 2, 20e-9, 3.75),
    (4, 1, 100e-9, 15 / 2 * np.sqrt(0.2)),
])
def test_sigma_scales_with_fins_fingers_and_length(nfin, nf, length, expected_mv):
    assert sigma(nfin, nf, length) == pytest.approx(expected_mv * 1e-3)


def test_sigma_of_a_size_that_is_not_positive_raises():
    with pytest.raises(MismatchError):
        sigma(0, 1, 20e-9)


@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("1e-8", 1e-8), ("100N", 100e-9), ("0.5meg", 5e5),
                                         ("4", 4.0), (".5u", 0.5e-6)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{lmin}", "20nm", "x", ""])
def test_a_size_that_is_no_plain_number_raises(text):
    with pytest.raises(MismatchError):
        spice_number(text)


# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------

def test_device_size_reads_fins_fingers_and_length():
    assert device_size(LINE) == pytest.approx((4, 2, 20e-9))


def test_fingers_default_to_one_and_keys_ignore_case():
    assert device_size("NA d g s b PMOS_LVT NFIN=3 L=100n") == pytest.approx((3, 1, 100e-9))


@pytest.mark.parametrize("line", [
    "Nx d g s b nmos_slvt l=20n",                                 # no nfin
    "Nx d g s b nmos_slvt nfin=2",                                # no l
    "Nx d g s b nmos_slvt nfin=2 l=20n delvtrand=1e-3",           # offset already there
    "Nx d g s b nmos_slvt nfin=2 l=20n m=2",                      # multiplier
    "Nx d g s nmos_slvt nfin=2 l=20n",                            # three nodes
    "Nx d g s b res nfin=2 l=20n",                                # no kit model
    "Nx d g s b nmos_slvt nfin=2 l={lmin}",                       # expression
    "Nx d g s b nmos_slvt nfin 2 l=20n",                          # garbled parameter
    "Rx a b 1k",                                                  # no transistor
])
def test_a_device_line_that_cannot_be_read_raises(line):
    with pytest.raises(MismatchError):
        device_size(line)


def test_offset_is_added_once_and_the_comment_kept():
    text = with_offset(LINE, -2.5e-3)
    assert text.count("delvtrand=") == 1
    assert offsets_in(text) == [pytest.approx(-2.5e-3)]
    assert text.endswith("$ 8 fins: pair")
    assert text.index("delvtrand") < text.index("$")


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_every_device_of_every_instance_gets_exactly_one_offset():
    result = apply(CELL + TOP, seed=3)
    devices = [line for line in (result.netlist + result.top).splitlines() if line[:1] in ("n", "N")]
    assert len(devices) == 5
    assert all(line.count("delvtrand=") == 1 for line in devices)
    assert set(result.offsets) == {"xdut.x1.np", "xdut.x1.nn", "xdut.x2.np", "xdut.x2.nn", "ntop"}


def test_two_instances_of_a_cell_get_their_own_offsets():
    result = apply(CELL + TOP, seed=3)
    assert result.offsets["xdut.x1.np"] != result.offsets["xdut.x2.np"]
    assert result.offsets["xdut.x1.nn"] != result.offsets["xdut.x2.nn"]
    # each instance points at a copy of its own, so the paths of nodes are unchanged
    names = re.findall(r"(?m)^\.subckt (\S+)", result.netlist)
    assert len(names) == len(set(names)) == 3
    assert re.search(r"(?m)^Xdut in out vdd 0 pair__m\d+$", result.top)


def test_offsets_follow_numpy_default_rng_of_the_seed():
    result = apply(CELL + TOP, seed=11)
    draws = np.random.default_rng(11).standard_normal(5)
    # netlist order, depth first: the instance's devices come before the top-level device
    expected = [sigma(2, 1, 20e-9) * draws[0], sigma(1, 2, 40e-9) * draws[1], sigma(2, 1, 20e-9) * draws[2],
                sigma(1, 2, 40e-9) * draws[3], sigma(8, 1, 100e-9) * draws[4]]
    order = ["xdut.x1.np", "xdut.x1.nn", "xdut.x2.np", "xdut.x2.nn", "ntop"]
    assert [result.offsets[name] for name in order] == pytest.approx(expected)


def test_a_seed_repeats_and_another_seed_differs():
    first, again, other = apply(CELL + TOP, 5), apply(CELL + TOP, 5), apply(CELL + TOP, 6)
    assert first.netlist == again.netlist and first.offsets == again.offsets
    assert first.offsets != other.offsets


def test_spread_of_offsets_scales_with_size():
    small = "".join(f"N{k} d g s b nmos_slvt nfin=1 l=20n\n" for k in range(2000))
    large = "".join(f"N{k} d g s b nmos_slvt nfin=4 nf=1 l=20n\n" for k in range(2000))
    long = "".join(f"N{k} d g s b nmos_slvt nfin=1 l=80n\n" for k in range(2000))
    spreads = [np.std(list(apply(text, 1).offsets.values())) for text in (small, large, long)]
    assert spreads[0] == pytest.approx(15e-3, rel=0.06)
    assert spreads[1] == pytest.approx(7.5e-3, rel=0.06)
    assert spreads[2] == pytest.approx(7.5e-3, rel=0.06)


def test_continuation_lines_are_joined():
    result = apply(".subckt c a y\nNn y a 0 0 nmos_slvt\n+ nfin=2 l=20n\n.ends c\nX1 a y c\n", 1)
    assert re.search(r"(?m)^Nn y a 0 0 nmos_slvt nfin=2 l=20n delvtrand=\S+$", result.netlist)


def test_a_bad_device_line_in_a_used_cell_raises():
    with pytest.raises(MismatchError):
        apply(CELL.replace("nfin=1 nf=2", "nf=2") + TOP, 1)


@pytest.mark.parametrize("text", [
    "X1 a b missing\nNn a b 0 0 nmos_slvt nfin=1 l=20n\n",                       # unknown subcircuit
    ".subckt c a\nX1 a c\n.ends c\nX1 a c\n",                                      # instantiates itself
    ".include cells.sp\nNn a b 0 0 nmos_slvt nfin=1 l=20n\n",                      # hidden devices
    ".subckt c a\nNn a a 0 0 nmos_slvt nfin=1 l=20n\n",                            # no .ends
    ".subckt c a\n.ends c\n.subckt c a\n.ends c\nX1 a c\n",                       # defined twice
    "Vdd vdd 0 0.7\n",                                                             # no transistor
])
def test_a_netlist_that_cannot_be_varied_raises(text):
    with pytest.raises(MismatchError):
        apply(text, 1)


def test_the_clock_core_and_lane_loads_vary_device_by_device():
    cells = "\n".join((spice.CIRCUITS / f"{cell}.sp").read_text() for cell in spice.LEAF_CELLS)
    parents = spice.flatten(spice.CIRCUITS / "clock_core.sp") + "\n" + spice.flatten(spice.BENCHES / "lane_load.sp")
    top = "Xcore " + " ".join(f"p{k}" for k in range(30)) + " clock_core\nXl_ck0 p20 vdd 0 lane_load\n"
    result = apply(cells + "\n" + parents + "\n" + top, 1)
    devices = [line for line in result.netlist.splitlines() if line[:1] in ("n", "N")]
    assert len(devices) == len(result.offsets) > 500
    assert all(line.count("delvtrand=") == 1 for line in devices)
    # eight converters of ten devices, each with offsets of its own
    converters = [name for name in result.offsets if re.match(r"xcore\.x(out|dum)\d+\.nin_p$", name)]
    assert len(converters) == 8
    assert len({result.offsets[name] for name in converters}) == 8
