# ----------------------------------------------------------------------------
# test_start.py   Ring start bench: edge count and decks
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import start  # noqa: E402
from ilcm.measure import MeasureError  # noqa: E402
from ilcm.spice import Corner  # noqa: E402

VDD = 0.7
STOP = 10e-9


def clock(frequency, stop=STOP, step=1e-12, begin=0.0):
    """A 0 to VDD sine-edged clock from begin on, still before it, rising a tenth of a period
    after each whole period from begin."""
    time = np.arange(0.0, stop + step / 2, step)
    wave = 0.5 * VDD * (1 + np.sin(2 * np.pi * (frequency * (time - begin) - 0.1)))
    wave[time < begin] = 0.0
    return time, wave


def corner(name="tt"):
    return Corner(name, VDD, 25, 1.0, 1.0, 1.0, Path("/tmp/header.spice"), Path("/tmp/cells.spice"), Path("/tmp"))


# ----------------------------------------------------------------------------
# Edge count
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, edges", [(5e9, 20), (2.5e9, 10)])
def test_edges_of_a_known_clock(frequency, edges):
    count, found = start.window_edges(*clock(frequency), VDD, STOP)
    assert count == edges
    assert found == pytest.approx(frequency, rel=1e-3)


def test_edges_before_the_window_are_not_counted():
    time, wave = clock(5e9, begin=STOP - 1e-9)
    count, _ = start.window_edges(time, wave, VDD, STOP)
    assert count == 5


def test_a_still_ring_has_no_edges():
    time = np.linspace(0, STOP, 1001)
    count, frequency = start.window_edges(time, np.full_like(time, 0.39), VDD, STOP)
    assert (count, frequency) == (0, 0.0)


def test_a_run_that_ends_early_fails():
    time, wave = clock(5e9, stop=0.9 * STOP)
    with pytest.raises(MeasureError):
        start.window_edges(time, wave, VDD, STOP)


def test_an_empty_run_fails():
    with pytest.raises(MeasureError):
        start.window_edges([], [], VDD, STOP)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_every_start_is_free_of_initial_conditions():
    for case in start.starts(corner(), slow_ramp=True):
        text = start.sources(case) + start.analysis(case, "x.txt") + start.instances()
        assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b", text)
        assert not re.search(r"(?im)^\.tran .*\buic\b", text)


def test_enable_rises_after_the_supply_and_a_ramp_holds_it_high():
    enable, ramp = start.starts(corner("ss"))
    text = start.sources(enable)
    assert re.search(r"Vdd vdd 0 PWL\(0 0 1\.0+e-09 \{vdd\}\)", text)
    assert re.search(r"Vdr_ring_en dr_ring_en 0 PWL\(0 0 3\.0+e-09 0 ", text)
    text = start.sources(ramp)
    assert re.search(r"Vdd vdd 0 PWL\(0 0 1\.0+e-09 \{vdd\}\)", text)
    assert "Edr_ring_en dr_ring_en 0 vdd 0 1" in text


def test_the_codes_are_the_acquisition_start():
    text = start.sources(start.Start("enable", "enable"))
    assert "Edr_band4 dr_band4 0 vdd 0 1" in text and "Edr_band3 dr_band3 0 vdd 0 0" in text
    assert "Edr_dac9 dr_dac9 0 vdd 0 1" in text and "Edr_dac8 dr_dac8 0 vdd 0 0" in text


def test_the_seeds_run_at_the_seed_corner_only():
    names = [case.name for case in start.starts(corner("tt"))]
    assert len(names) == 2 + len(start.SEEDS) and "enable_seed20" in names
    assert [case.name for case in start.starts(corner("ff"))] == ["enable", "ramp_1ns"]


# ----------------------------------------------------------------------------
# Start-up hold in the ring
# ----------------------------------------------------------------------------

def ring_start_lines():
    text = (ROOT / "circuits" / "ring.sp").read_text()
    return [line.split() for line in text.splitlines() if re.match(r"Xstart\d", line)]


def test_every_stage_carries_one_hold_cell():
    nodes = [(fields[3], fields[4]) for fields in ring_start_lines()]
    assert sorted(nodes) == [(f"s{k}p", f"s{k}n") for k in range(4)]
    assert all(fields[-1] == "ring_start" for fields in ring_start_lines())


def test_only_stage_0_is_held_and_the_copies_are_idle():
    by_node = {fields[3]: fields[1:3] for fields in ring_start_lines()}
    assert by_node["s0p"] == ["vtop", "ring_en"]
    for k in (1, 2, 3):
        assert by_node[f"s{k}p"] == ["vdd", "vss"]


def test_p_nodes_carry_a_4fin_nfet_drain_and_n_nodes_a_4fin_pfet_drain():
    cell = (ROOT / "circuits" / "ring_start.sp").read_text()
    drains = {}
    for line in cell.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("N") and fields[1] in ("node_p", "node_n"):
            drains.setdefault(fields[1], []).append((fields[5], re.search(r"nfin=(\d+)", line).group(1)))
    assert drains == {"node_p": [("nmos_slvt", "4")], "node_n": [("pmos_slvt", "4")]}
