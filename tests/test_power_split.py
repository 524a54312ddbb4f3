# ----------------------------------------------------------------------------
# test_power_split.py   Supply renaming and sums of the power split
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ilcm import spice
from ilcm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("power_split", ROOT / "tools" / "power_split.py")
power_split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power_split)

CASE = ROOT / "tests" / "cases" / "power_split_top.sp"

BLOCKS = (
    # supply     parent   instances      group
    ("input",    "core",  r"xin",        "front"),
    ("buffers",  "core",  r"xbuf\d",     "front"),
    ("keeper",   "top",   r"xkeep",      "back"),
)


def split(text=None, blocks=BLOCKS):
    text = CASE.read_text() if text is None else text
    return power_split.split_supplies(text, power_split.subckt_ports(text), blocks)


# ----------------------------------------------------------------------------
# Renaming
# ----------------------------------------------------------------------------

def test_vdd_pins_renamed_by_port_name():
    text, supplies = split()
    lines = text.splitlines()
    assert supplies == ["input", "buffers", "keeper"]
    assert "Xin a b vdd_input vss inv $ input stage" in lines
    assert "Xbuf0 vdd_buffers b c vss buf" in lines
    assert "Xbuf1 vdd_buffers c d vss buf" in lines
    assert "Xkeep y yk vdd_keeper vss inv" in lines


def test_other_instances_stay_on_vdd():
    text, _ = split()
    lines = text.splitlines()
    assert "Xout d y vdd vss inv" in lines
    assert "Xcore a y trim0 trim1 vdd vss core" in lines
    # inside buf the pins stay on the port, which the renamed instance feeds
    assert "Xfirst a mid vdd vss inv" in lines
    assert "Vdd vdd 0 {vdd}" in lines


def test_supplies_follow_the_top_source():
    lines = split()[0].splitlines()
    at = lines.index("Vdd vdd 0 {vdd}")
    assert lines[at + 1] == ".global vdd_input vdd_buffers vdd_keeper"
    assert lines[at + 2:at + 5] == ["vsup_input vdd_input 0 {vdd}", "vsup_buffers vdd_buffers 0 {vdd}",
                                    "vsup_keeper vdd_keeper 0 {vdd}"]


def test_more_ports_on_the_parent_do_not_move_the_pin():
    text = CASE.read_text().replace("trim0 trim1", "trim0 trim1 trim2")
    text = text.replace("Xtop a y t0 t1 vdd", "Xtop a y t0 t1 t2 vdd")
    lines = split(text)[0].splitlines()
    assert "Xcore a y trim0 trim1 trim2 vdd vss core" in lines
    assert "Xkeep y yk vdd_keeper vss inv" in lines


def test_block_without_instance_fails():
    blocks = BLOCKS + (("spare", "core", r"xspare", "front"),)
    with pytest.raises(power_split.SplitError, match="spare"):
        split(blocks=blocks)


def test_pin_off_vdd_fails():
    text = CASE.read_text().replace("Xin a b vdd vss inv", "Xin a b vss vdd inv")
    with pytest.raises(power_split.SplitError, match="not on vdd"):
        split(text)


def test_wrong_net_count_fails():
    text = CASE.read_text().replace("Xkeep y yk vdd vss inv", "Xkeep y vdd vss inv")
    with pytest.raises(power_split.SplitError, match="3 nets"):
        split(text)


def test_second_top_source_fails():
    text = CASE.read_text() + "Vdd2 vdd 0 {vdd}\n"
    with pytest.raises(power_split.SplitError, match="2 top-level sources"):
        split(text)


def test_ports_read_through_includes(tmp_path):
    (tmp_path / "leaf.sp").write_text(".subckt leaf a vdd vss\n.ends leaf\n")
    ports = power_split.subckt_ports('.include "leaf.sp"\n.subckt p x vdd vss params: k=1\n.ends\n', tmp_path)
    assert ports == {"leaf": ["a", "vdd", "vss"], "p": ["x", "vdd", "vss"]}
    with pytest.raises(power_split.SplitError, match="missing"):
        power_split.subckt_ports('.include "none.sp"\n', tmp_path)


def test_blocks_match_the_top():
    """Every row of the tool finds its instances in the product's circuits."""
    leaves = "\n".join((spice.CIRCUITS / f"{cell}.sp").read_text() for cell in spice.LEAF_CELLS)
    deck = (leaves + "\n" + spice.flatten(spice.CIRCUITS / "ilcm_top.sp") + "\n"
            + "Vdd vdd 0 {vdd}\nVlane vdd_lane 0 {vdd}\n"
            + ".control\nwrdata check.txt v(ck0) i(vdd)\n.endc\n")
    text, supplies = power_split.split_deck(deck, ROOT)
    assert len(supplies) == len(power_split.BLOCKS)
    assert "wrdata check_split.txt v(ck0) i(vdd) i(vsup_dcc_skew)" in text
    assert text.rstrip().splitlines()[-2].endswith("i(vsup_bb_compare) i(vlane)")
    for supply in supplies:
        assert f" vdd_{supply} " in text


# ----------------------------------------------------------------------------
# Power and sums
# ----------------------------------------------------------------------------

def wave(**currents):
    t = np.linspace(0, 10e-9, 101)
    found = {"time": t}
    for name, amps in currents.items():
        # ngspice gives a source that delivers current a negative branch current
        found[f"i({name})"] = -amps * (1 + 0.5 * np.sin(2 * np.pi * t / 1e-9))
    return found


def test_power_by_supply():
    powers = power_split.block_power(wave(vsup_input=1e-3, vsup_buffers=2e-3, vdd=0.5e-3),
                                     ["input", "buffers"], 0.7, 1e-9, 9e-9)
    assert powers == pytest.approx({"input": 0.7, "buffers": 1.4, "rest": 0.35}, rel=1e-6)


def test_missing_supply_current_fails():
    with pytest.raises(MeasureError, match="vsup_buffers"):
        power_split.block_power(wave(vsup_input=1e-3, vdd=0.5e-3), ["input", "buffers"], 0.7, 1e-9, 9e-9)


def test_missing_rest_fails():
    with pytest.raises(MeasureError, match=r"i\(vdd\)"):
        power_split.block_power(wave(vsup_input=1e-3), ["input"], 0.7, 1e-9, 9e-9)


def test_sum_within_one_percent():
    assert power_split.check_sum({"a": 0.3, "b": 0.3}, 0.605) == pytest.approx(0.6)


def test_sum_off_by_more_than_one_percent_fails():
    with pytest.raises(MeasureError, match="apart"):
        power_split.check_sum({"a": 0.3, "b": 0.3}, 0.61)
    with pytest.raises(MeasureError, match="apart"):
        power_split.check_sum({"a": 0.3, "b": 0.3}, 1.2)


def test_sum_against_no_single_supply_fails():
    with pytest.raises(MeasureError, match="not positive"):
        power_split.check_sum({"a": 0.3}, 0.0)
    with pytest.raises(MeasureError):
        power_split.check_sum({"a": float("nan")}, 0.3)
