# ----------------------------------------------------------------------------
# test_corrector.py   Corrector bench: decks, zero search, residual, logs
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corrector as bench  # noqa: E402
from corrector import CorrectorError, Point, ZeroSearch  # noqa: E402
from ilcm import spice  # noqa: E402
from model.analog import Analog, DutyTable  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402

VDD = 0.7
CASE = next(case for case in bench.CASES if case.name == "f1p0_d50")


def corner(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=0.7 rfac=1 cfac=1 wire=1\n")
    (tmp_path / "cells.spice").write_text("\n".join((spice.CIRCUITS / f"{cell}.sp").read_text()
                                                    for cell in spice.LEAF_CELLS))
    return spice.Corner("tt", VDD, 25, 1, 1, 1, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def point(code, duty, pattern=0.0, interval=None):
    interval = duty if interval is None else interval
    return Point(code=code, duty=duty, periods=(duty + pattern, duty - pattern, duty + pattern, duty - pattern),
                 interval=interval, intervals=(interval,) * 4, mean_ck=duty, mean_ckb=1 - duty,
                 ck_rise=0.1e-9, ck_fall=0.1e-9 + duty * CASE.period, ckb_rise=0.1e-9 + duty * CASE.period,
                 ckb_fall=0.1e-9, edge_ck=(20e-12, 18e-12), edge_ckb=(22e-12, 24e-12))


# ----------------------------------------------------------------------------
# Decks carry every load of the top
# ----------------------------------------------------------------------------

def test_transfer_deck_carries_every_top_load(tmp_path):
    circuit = bench.nominal_circuit(corner(tmp_path))
    text, changes, stop = bench.transfer_deck(corner(tmp_path), circuit, CASE, [254, 255, 256])
    assert re.search(r"(?m)^Xdcc ck_in dcc0 .* dcc_chop dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4 ck_ref4 "
                     r"ck_rx ck ckb dcc_cmp vdd 0 dcc$", text)
    assert "Xdiv_ref ck_rx ck_ref4 vdd 0 div4" in text
    assert "Xdoubler ck ckb inj_en skip pulse tap_mid vdd 0 doubler" in text
    assert "Xinj pulse inj_mid inj_mid vdd 0 injector" in text
    for net in ("ck_rx", "ck", "ckb", "pulse", "tap_mid", "skip", "ck_ref4", "dcc_cmp"):
        assert f"Cw_{net} {net} 0 {{0.5f*wire*cfac}}" in text
    assert f"Rsrc src ck_in {bench.top.SOURCE_OHM}" in text
    # trim at the balanced code, and every logic pin with its wire
    assert "Vdr_dcc_trim4 dr_dcc_trim4 0 {vdd}" in text and "Vdr_dcc_trim0 dr_dcc_trim0 0 0" in text
    assert "Cw_dcc_trim2 dcc_trim2 0 {0.5f*wire*cfac}" in text and "Cw_dcc8 dcc8 0 {0.5f*wire*cfac}" in text
    assert len(changes) == 3 and stop > changes[-1] + 5 * CASE.period
    assert bench.NODESET in text and "rshunt=1e9" in text


def test_confirm_deck_carries_the_top_loads_and_presets_the_filter(tmp_path):
    circuit = bench.nominal_circuit(corner(tmp_path))
    state = bench.at_code([point(254, 0.499), point(255, 0.5)], 255)
    text, switch = bench.confirm_deck(corner(tmp_path), circuit, CASE, 255, 17, state)
    assert "Xdoubler ck ckb" in text and "Xdiv_ref ck_rx ck_ref4" in text and "Cw_ck_rx ck_rx" in text
    assert "v(xdcc.xdetect.f2p)=0.350000" in text
    assert "Vdr_dcc_trim0 dr_dcc_trim0 0 {vdd}" in text and "Vdr_dcc_trim4 dr_dcc_trim4 0 {vdd}" in text
    assert switch > 4 * bench.CONFIRM_CHOP0 * CASE.period


def test_zero_deck_uses_the_corrector_cells_and_clocks_at_every_ck_ref4_edge(tmp_path):
    circuit = bench.nominal_circuit(corner(tmp_path))
    state = bench.at_code([point(254, 0.499), point(255, 0.5)], 254.5)
    text, edges = bench.zero_deck(corner(tmp_path), circuit, CASE, state, 1, 16, False)
    assert "Xdetect ck ckb dcc_chop sense_p sense_n vdd 0 duty_detect" in text
    assert "Xtrim compare_xp compare_xn dcc_trim0" in text and " strongarm\n" in text
    assert len(edges) == bench.CLOCKED and np.allclose(np.diff(edges), 4 * CASE.period)
    _, rare = bench.zero_deck(corner(tmp_path), circuit, CASE, state, 1, 16, True)
    assert rare == [edges[-1]]


def test_trapezoid_starts_in_its_own_state_and_keeps_its_crossings():
    period = 1e-9
    text = bench.trapezoid("ckb", "ckb", 0.6e-9, 0.1e-9, (20e-12, 20e-12), period)
    values = [float(v) for v in re.search(r"PULSE\(\{vdd\} 0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", text).groups()]
    start, fall, rise, low, every = values
    assert start + fall / 2 == pytest.approx(0.1e-9)
    assert start + fall + low + rise / 2 == pytest.approx(0.6e-9)
    assert every == period
    with pytest.raises(CorrectorError):
        bench.trapezoid("ck", "ck", 0.1e-9, 0.105e-9, (20e-12, 20e-12), period)


def test_block_cells_follow_the_seed_copies():
    netlist = (".subckt dcc__m0 a b\nXskew a b dcc_skew__m1\nXdetect ck ckb\n+ chop sp sn vdd vss duty_detect__m2\n"
               "Xcompare c p n q qb xp xn vdd vss strongarm__m3\nXtrim xp xn t0 vdd vss duty_trim__m4\n.ends dcc__m0\n")
    found = bench.block_cells(netlist, "Xdcc ck_in x y dcc__m0\n")
    assert found == {"detect": "duty_detect__m2", "compare": "strongarm__m3", "trim": "duty_trim__m4"}
    with pytest.raises(CorrectorError):
        bench.block_cells(netlist.replace("Xtrim", "Xother"), "Xdcc ck_in x y dcc__m0\n")


# ----------------------------------------------------------------------------
# Zero search
# ----------------------------------------------------------------------------

def search_on(zero, start):
    search = ZeroSearch(start)
    for _ in range(40):
        code = search.next_code()
        search.take(code, code > zero)
        if search.done():
            return search
    raise AssertionError("no end")


@pytest.mark.parametrize("zero, start", [(253.3, 255.0), (257.9, 255.0), (255.1, 255.0)])
def test_zero_search_brackets_a_known_zero(zero, start):
    search = search_on(zero, start)
    assert search.low < zero < search.high
    assert abs(search.zero - zero) <= bench.ZERO_RESOLUTION / 2 + 1e-9


def test_zero_search_refuses_decisions_that_are_not_monotonic():
    search = ZeroSearch(255.0)
    search.take(255.0, True)
    with pytest.raises(CorrectorError):
        search.take(256.0, False)
    with pytest.raises(CorrectorError):
        ZeroSearch(255.0).zero


def test_decision_is_read_swapped_in_chop_one():
    assert bench.high_decision(1, 0) == 1 and bench.high_decision(1, 1) == 0
    assert bench.judged([1, 1, 1, 0, 0, 1]) == 0 and bench.judged([0, 0, 0, 1, 0, 1]) == 1


def test_placed_zeros_move_against_each_other_with_the_trim():
    points = [point(250, 0.496), point(260, 0.504)]
    placed = bench.placed_zeros(points, {0: 0.5, 1: 0.5}, 0.0008)
    assert placed[0][16] == pytest.approx(255.0) and placed[1][16] == pytest.approx(255.0)
    assert placed[0][17] == pytest.approx(256.0) and placed[1][17] == pytest.approx(254.0)
    assert bench.zero_code(placed, 0, 19) == pytest.approx(258.0)


# ----------------------------------------------------------------------------
# Residual and deterministic jitter
# ----------------------------------------------------------------------------

def test_residual_reads_the_worst_single_period_of_the_visited_codes():
    points = [point(254, 0.4990, 0.0002), point(255, 0.4998, 0.0002), point(256, 0.5006, 0.0002)]
    assert bench.residual(points, [255]) == pytest.approx(0.0004)
    assert bench.residual(points, [255, 256]) == pytest.approx(0.0008)
    assert bench.residual(points, [254]) == pytest.approx(0.0012)
    with pytest.raises(CorrectorError):
        bench.residual(points, [])


def test_interval_residual_reads_the_ckb_rise():
    points = [point(255, 0.5, 0.0, interval=0.5015), point(256, 0.501, 0.0, interval=0.5025)]
    assert bench.residual(points, [255], "intervals") == pytest.approx(0.0015)
    assert bench.residual(points, [255]) == pytest.approx(0.0)


def test_dj_left_is_the_residual_of_a_whole_input_period():
    assert bench.dj_left(0.001, 1.0e9) == pytest.approx(1.0e-12)
    assert bench.dj_left(0.0007, 0.8e9) == pytest.approx(0.875e-12)


def test_crossing_code_on_a_known_line():
    points = [point(250, 0.496), point(252, 0.4976), point(254, 0.4992)]
    code, slope = bench.crossing_code(points)
    assert code == pytest.approx(255.0) and slope == pytest.approx(0.0008)
    with pytest.raises(CorrectorError):
        bench.crossing_code([point(250, 0.5), point(251, 0.499)])


# ----------------------------------------------------------------------------
# Runs read from their waves
# ----------------------------------------------------------------------------

def square_wave(period, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) / period) % 1.0
    ck = np.where(phase < duty, VDD, 0.0)
    return time, ck


def test_read_transfer_on_a_known_wave():
    codes = [254, 255]
    text_changes = bench.segment_times(CASE, len(codes))
    stop = text_changes[-1] + bench.SEGMENT * CASE.period
    time, ck = square_wave(CASE.period, 0.48, stop, delay=0.3e-9)
    _, ckb = square_wave(CASE.period, 0.52, stop, delay=0.3e-9 + 0.48 * CASE.period)
    _, clock = square_wave(4 * CASE.period, 0.5, stop, delay=0.25e-9)
    wave = {"time": time, "v(ck)": ck, "v(ckb)": ckb, "v(ck_ref4)": clock}
    found = bench.read_transfer(wave, CASE, codes, text_changes, stop, VDD)
    assert [p.code for p in found] == codes
    for item in found:
        assert item.duty == pytest.approx(0.48, abs=2e-3)
        assert item.interval == pytest.approx(0.48, abs=2e-3)
        assert item.mean_ck == pytest.approx(0.48, abs=2e-3)


def test_a_truncated_or_garbled_transfer_wave_fails():
    codes = [254, 255]
    changes = bench.segment_times(CASE, len(codes))
    stop = changes[-1] + bench.SEGMENT * CASE.period
    time, ck = square_wave(CASE.period, 0.5, stop)
    wave = {"time": time, "v(ck)": ck, "v(ckb)": VDD - ck, "v(ck_ref4)": ck}
    short = {name: values[: len(time) // 2] for name, values in wave.items()}
    with pytest.raises(CorrectorError):
        bench.read_transfer(short, CASE, codes, changes, stop, VDD)
    flat = dict(wave, **{"v(ck)": np.zeros_like(ck)})
    with pytest.raises(CorrectorError):
        bench.read_transfer(flat, CASE, codes, changes, stop, VDD)
    with pytest.raises(KeyError):
        bench.read_transfer({"time": time, "v(ck)": ck}, CASE, codes, changes, stop, VDD)


def test_decisions_fail_on_an_unresolved_or_short_record():
    edges = [4e-9, 8e-9]
    time = np.arange(0, 12e-9, 1e-11)
    q = np.where(time > 5e-9, VDD, 0.0)
    wave = {"time": time, "v(dcc_cmp)": q, "v(compare_b)": VDD - q}
    assert list(bench.decisions(wave, edges, 1e-9, VDD)) == [1, 1]
    wave["v(compare_b)"] = np.full_like(time, VDD / 2)
    with pytest.raises(CorrectorError):
        bench.decisions(wave, edges, 1e-9, VDD)
    with pytest.raises(CorrectorError):
        bench.decisions({name: values[:300] for name, values in wave.items()}, edges, 1e-9, VDD)


def test_a_missing_data_file_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\n")
    with pytest.raises(Exception):
        bench.measure.read_wrdata(tmp_path / "missing.txt")


def test_tracking_reads_the_pairs_after_the_search():
    chop = [0] * 10 + [1] * 10 + [0] + [0, 0, 1] * 20
    code = [256] * 20 + [300 + (k % 2) for k in range(61)]
    trim = [16] * 20 + [16 + (k % 3 == 0) for k in range(61)]
    found = bench.tracking({"name": "t", "trace": {"dcc_chop": chop, "dcc_code": code, "dcc_trim": trim}})
    assert found["pairs"] == 20 and found["codes"] == [300, 301] and found["trims"] == [16, 17]
    with pytest.raises(CorrectorError):
        bench.tracking({"name": "t", "trace": {"dcc_chop": chop[:40], "dcc_code": code[:40], "dcc_trim": trim[:40]}})
    with pytest.raises(CorrectorError):
        bench.tracking({"name": "t", "trace": {"dcc_chop": [0] * 50, "dcc_code": [1] * 50, "dcc_trim": [16] * 50}})


# ----------------------------------------------------------------------------
# The model's measured duty table
# ----------------------------------------------------------------------------

TABLE = {"codes": [254, 256], "duty": [0.499, 0.501],
         "zero": {"0": {"15": 0.4995, "17": 0.5005}, "1": {"15": 0.5005, "17": 0.4995}}}


def test_duty_table_reads_lines_and_refuses_garbage():
    table = DutyTable.of(TABLE)
    assert table.duty(255) == pytest.approx(0.5) and table.duty(258) == pytest.approx(0.503)
    assert table.zero(0, 16) == pytest.approx(0.5) and table.zero(1, 19) == pytest.approx(0.4985)
    for bad in ({"codes": [1], "duty": [0.5], "zero": TABLE["zero"]},
                {"codes": [2, 1], "duty": [0.5, 0.6], "zero": TABLE["zero"]},
                dict(TABLE, zero={"0": {"16": 0.5}}),
                dict(TABLE, duty=["x", 0.5])):
        with pytest.raises(ParamsError):
            DutyTable.of(bad)


def test_analog_decides_from_the_table_in_both_chop_states():
    # a chop change reaches the decision taken at the next edge
    params = Params.typed("tt")
    codes = dict(band=21, dac=177, dcc_code=256, dcc_chop=0, dcc_trim=16, bb_trim=16,
                 inj_en=0, ring_en=1, bb_sel=0, out_swap=0)
    high = Analog(params, 1e9, duty_table=TABLE)
    assert high.step(0.0, codes).dcc_cmp == 1
    assert high.step(4e-9, dict(codes, dcc_chop=1)).dcc_cmp == 1
    assert high.step(8e-9, dict(codes, dcc_chop=1)).dcc_cmp == 0
    low = Analog(params, 1e9, duty_table=TABLE)
    assert low.step(0.0, dict(codes, dcc_code=254)).dcc_cmp == 0


# ----------------------------------------------------------------------------
# Operating-point fallbacks
# ----------------------------------------------------------------------------

def test_a_failed_operating_point_tries_each_fallback_with_the_same_shunt(monkeypatch, tmp_path):
    decks = []

    def fake(deck, folder, name):
        decks.append(deck)
        if len(decks) < 3:
            raise spice.SpiceError(f"{name}.log: Error: Transient op failed, timestep too small")
        (Path(folder) / f"{name}.txt").write_text("time v(ck)\n0 0\n1e-9 0.7\n")
        return "", 0.0

    monkeypatch.setattr(spice, "run", fake)
    text = "* t\nN1 a b c d nmos l=20n\n" + bench.control(2.5e-12, 1e-9, ["v(ck)"])
    wave = bench.run(text, tmp_path, "deck")
    assert wave["v(ck)"][-1] == pytest.approx(0.7)
    assert all("rshunt=1e9" in deck and "rshunt=1e8" not in deck for deck in decks)
    assert "gminsteps=0" in decks[1] and re.search(r"(?m)^\.tran .* uic$", decks[2])


def test_another_failure_is_not_retried(monkeypatch, tmp_path):
    def fake(deck, folder, name):
        raise spice.SpiceError(f"{name}.log: Error: measure failed")

    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(spice.SpiceError):
        bench.run("* t\nN1 a b c d nmos l=20n\n" + bench.control(2.5e-12, 1e-9, ["v(ck)"]), tmp_path, "deck")
