# ----------------------------------------------------------------------------
# test_tuning.py   Known-answer tests for the ring tuning figures
# ----------------------------------------------------------------------------

import math
import threading

import pytest

from ilcm import spice, tuning
from ilcm.tuning import (
    NotSettled, TuningError, band_ranges, bits, chains, overlaps, range_figures,
    read_snapshot, settled_frequency, window_frequencies)

BANDS = tuning.BANDS
TOP   = tuning.DAC_TOP


def ladder(f_low=2.0, ratio=1.04, span=0.12):
    """Bands rising by ratio, each spanning span of its DAC-0 frequency (GHz)."""
    table = {}
    for band in range(BANDS):
        low = f_low * ratio ** band
        table[band, 0] = low
        table[band, TOP] = low * (1 + span)
    return table


# ----------------------------------------------------------------------------
# Counted windows
# ----------------------------------------------------------------------------

def test_windows_known_answer():
    period = 1 / 3e9
    first, second = window_frequencies(1e-9, 1e-9 + 2 * period, 1e-9 + 4 * period, periods=2)
    assert first == pytest.approx(3e9, rel=1e-12)
    assert second == pytest.approx(3e9, rel=1e-12)


def test_settled_returns_later_window():
    # windows of 1 ns, then 0.9998 ns
    periods = tuning.WINDOW_PERIODS
    assert settled_frequency(0.0, 1.0e-9, 1.9998e-9) == pytest.approx(periods / 0.9998e-9, rel=1e-12)


def test_drifting_windows_raise():
    # 0.2% faster in the second window, four times the limit
    with pytest.raises(NotSettled, match="windows differ"):
        settled_frequency(0.0, 1.0e-9, 1.0e-9 + 1.0e-9 / 1.002)


def test_edges_out_of_order_raise():
    with pytest.raises(TuningError, match="out of order"):
        window_frequencies(2e-9, 1e-9, 3e-9)


def test_missing_edge_raises():
    with pytest.raises(TuningError, match="not a number"):
        window_frequencies(0.0, math.nan, 1e-9)


def test_failed_measure_raises():
    log = "t_0 = 1.0e-09\nt_1 = 2.0e-09\nmeas tran t_2 when v(xcore.s0p)=v(xcore.s0n) rise=5 failed!\n"
    with pytest.raises(spice.SpiceError, match="t_2"):
        spice.measures(log, ["t_0", "t_1", "t_2"])
    with pytest.raises(spice.SpiceError, match="vtop"):
        spice.measures(log, ["vtop"])


# ----------------------------------------------------------------------------
# Range and overlap
# ----------------------------------------------------------------------------

def test_overlap_known_answer():
    # step 4%, span 12%: the upper band starts 4/12 of the way into the lower one
    shares = overlaps(band_ranges(ladder()))
    assert shares[0] == pytest.approx(100 * (1.12 - 1.04) / 0.12, rel=1e-9)
    assert len(shares) == BANDS - 1


def test_gap_is_negative():
    table = ladder(ratio=1.15)
    assert min(overlaps(band_ranges(table)).values()) < 0


def test_overlap_uses_narrower_span():
    table = ladder(ratio=1.0, span=0.10)
    table[6, TOP] = table[6, 0] * 1.20
    shares = overlaps(band_ranges(table))
    # band 6 holds band 5 and band 7 whole
    assert shares[5] == pytest.approx(100.0)
    assert shares[6] == pytest.approx(100.0)


@pytest.mark.parametrize("short", [3, 27])
def test_least_overlap_picked_either_way(short):
    table = ladder()
    table[short + 1, 0] *= 1.05
    table[short + 1, TOP] *= 1.05
    figures = range_figures(table)
    assert figures["overlap_band"] == short
    expected = 100 * (1.12 - 1.04 * 1.05) / 0.12
    assert figures["overlap_min_pct"] == pytest.approx(expected, rel=1e-9)


def test_range_ends_known_answer():
    figures = range_figures(ladder())
    assert figures["f_min_ghz"] == pytest.approx(2.0)
    assert figures["f_max_ghz"] == pytest.approx(2.0 * 1.04 ** 31 * 1.12)


def test_lowest_and_highest_anywhere():
    table = ladder()
    table[9, 0] = 1.5
    table[9, TOP] = 1.7
    table[20, TOP] = 9.0
    figures = range_figures(table)
    assert figures["f_min_ghz"] == 1.5
    assert figures["f_max_ghz"] == 9.0


def test_missing_band_raises():
    table = ladder()
    del table[17, TOP]
    with pytest.raises(TuningError, match="band 17"):
        range_figures(table)


def test_zero_frequency_raises():
    table = ladder()
    table[4, 0] = 0.0
    with pytest.raises(TuningError, match="band 4"):
        range_figures(table)


def test_falling_band_raises():
    table = ladder()
    table[8, 0], table[8, TOP] = table[8, TOP], table[8, 0]
    with pytest.raises(TuningError, match="does not rise"):
        range_figures(table)


# ----------------------------------------------------------------------------
# Codes, chains and snapshots
# ----------------------------------------------------------------------------

def test_bits_order_and_range():
    assert bits(22, 5) == [0, 1, 1, 0, 1]
    with pytest.raises(TuningError):
        bits(32, 5)


def test_chains_cover_points_fastest_first():
    points = [(band, code) for band in range(BANDS) for code in (0, TOP)]
    parts = chains(points, 4)
    assert len(parts) == 4
    assert sorted(p for part in parts for p in part) == sorted(points)
    for part in parts:
        assert len({code for _, code in part}) == 1
        assert [band for band, _ in part] == sorted((band for band, _ in part), reverse=True)


def test_snapshot_keeps_nodes_only(tmp_path):
    path = tmp_path / "run.snap"
    path.write_text(" time xcore.s0p n.xcore.nm#t vdd#branch dac3 xcore.xring.vtop\n"
                    " 0 0.1 0.2 -1e-3 0.7 0.45\n"
                    " 1e-9 0.3 0.2 -1e-3 0.7 0.46\n")
    assert read_snapshot(path) == {"xcore.s0p": 0.3, "xcore.xring.vtop": 0.46}
    assert not path.exists()


def test_missing_snapshot_raises(tmp_path):
    with pytest.raises(TuningError, match="no snapshot"):
        read_snapshot(tmp_path / "none.snap")


# ----------------------------------------------------------------------------
# Start of a run at ss
# ----------------------------------------------------------------------------

def test_start_at_ss_runs(tmp_path):
    # band 14, code 512 from rest on a 1 ps step once stopped at 8 ps with the time
    # step collapsed at vdac9 after the operating point fell back from gmin stepping
    environment = spice.hand_corner("ss", tmp_path)
    corner = spice.corner_from_env(environment)
    log, _ = spice.run(tuning.start_deck(corner), tmp_path, "start")
    assert "gmin stepping" not in log.lower()


# ----------------------------------------------------------------------------
# Retries of a run from rest
# ----------------------------------------------------------------------------

class Stop(Exception):
    pass


def test_collapse_from_rest_drops_vtop_guess(tmp_path, monkeypatch):
    environment = spice.hand_corner("ff", tmp_path)
    corner = spice.corner_from_env(environment)
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small; trouble with node \"xcore.s0n\"")
        raise Stop

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(Stop):
        tuning.measure_point(corner, tmp_path, 0, 502)
    assert "v(xcore.xring.vtop)={" in decks[0]
    assert "v(xcore.xring.vtop)={" not in decks[1]


def test_collapse_without_guess_raises(tmp_path, monkeypatch):
    environment = spice.hand_corner("ff", tmp_path)
    corner = spice.corner_from_env(environment)

    def run(deck, folder, name):
        raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small; trouble with node \"xcore.s0n\"")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="(?i)timestep too small"):
        tuning.measure_point(corner, tmp_path, 0, 502)


# ----------------------------------------------------------------------------
# Start from rest at ff
# ----------------------------------------------------------------------------

def test_start_from_rest_at_ff_runs(tmp_path):
    # Band 0, DAC 509 from rest, on the time step of a neighbour at 2.97 GHz, once
    # stopped at 42 ps with a time step too small at s0n; a start from rest now takes
    # the cold step whatever the neighbour gave.
    environment = spice.hand_corner("ff", tmp_path)
    corner = spice.corner_from_env(environment)
    deck = tuning.ring_deck(corner, 0, 509, settle=0, f_step=1.1 * 2.97e9, stop=0.3e-9)
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".meas tran t_")) + "\n"
    assert f".tran {tuning.COLD_STEP_S:.4e} " in deck
    spice.run(deck, tmp_path, "start_ff")


# ----------------------------------------------------------------------------
# Plates after a band change
# ----------------------------------------------------------------------------

def test_rebanked_plates_known_answer():
    state = {"xcore.s0p": 0.2, "xcore.xring.xbank0p.plate0": 0.71, "xcore.xring.xbank0p.plate1": 0.0,
             "xcore.xring.xbank0p.plate4": 0.69, "rep_p": 0.3, "xrep_bp.plate1": 0.0}
    # band 1 to band 2: bit 0 closes its switch, bit 1 opens it, bit 4 keeps its state
    moved = tuning.rebanked(state, 1, 2, 0.7)
    assert moved["xcore.xring.xbank0p.plate0"] == 0.0
    assert moved["xcore.xring.xbank0p.plate1"] == 0.7
    assert moved["xrep_bp.plate1"] == 0.7
    assert moved["xcore.xring.xbank0p.plate4"] == 0.69
    assert moved["xcore.s0p"] == 0.2 and moved["rep_p"] == 0.3
    assert tuning.rebanked(state, 5, 5, 0.7) == state


# ----------------------------------------------------------------------------
# Start points of a chain
# ----------------------------------------------------------------------------

def known(*points):
    estimates = tuning.Estimates()
    for band, dac, ghz in points:
        estimates.add(tuning.Point(band, dac, ghz, 0.4, 1.0, {}))
    return estimates


def test_expected_on_the_line_of_periods():
    def hz(band):
        return 1 / (1 / 2e9 - band * 8e-12)

    estimates = known(*[(band, 0, hz(band) / 1e9) for band in (31, 30, 12)])
    assert estimates.expected(29, 0) == pytest.approx(hz(29), rel=1e-12)
    assert estimates.expected(20, 0) == pytest.approx(hz(20), rel=1e-12)
    assert estimates.expected(29, TOP) is None


def test_run_sizes_by_start():
    near = tuning.Point(31, 0, 7.0, 0.4, 1.0, {})
    assert tuning.run_sizes(5, 0) == (tuning.SETTLE_COLD_S, tuning.F_GUESS_HZ, tuning.F_COLD_HZ)
    assert tuning.run_sizes(30, 0, near)[0] == tuning.SETTLE_BAND_S
    assert tuning.run_sizes(29, 0, tuning.Point(30, 0, 6.5, 0.4, 1.0, {}))[0] == tuning.SETTLE_BAND_S
    assert tuning.run_sizes(23, 0, tuning.Point(24, 0, 4.3, 0.4, 1.0, {}))[0] == tuning.SETTLE_NEAR_S
    assert tuning.run_sizes(29, 0, near)[0] == tuning.SETTLE_NEAR_S
    settle, f_step, f_slow = tuning.run_sizes(30, 0, near, 6.5e9)
    assert f_step == pytest.approx(7.7e9)
    assert settle + tuning.STOP_MARGIN * 3 / f_slow == pytest.approx(settle + 3 / (0.97 * 6.5e9))
    settle, f_step, f_slow = tuning.run_sizes(29, TOP, near)
    assert settle == tuning.SETTLE_CODE_S and f_step == pytest.approx(7.7e9) and f_slow == pytest.approx(6.51e9)


# ----------------------------------------------------------------------------
# Code returned by tune
# ----------------------------------------------------------------------------

def test_tuned_code_is_measured(tmp_path, monkeypatch):
    # 1/f linear in the band, f bowed over the code, so the first linear guess misses
    def model(band, dac):
        return 1 / (1 / 3e9 - band * 4e-12) * (1 + 0.13 * (dac / TOP) ** 1.5)

    def frequencies(corner, folder, points, jobs, estimates=None, load=None):
        return {point: tuning.Point(*point, model(*point) / 1e9, 0.45, 1.0, {}) for point in points}

    monkeypatch.setattr(tuning, "frequencies", frequencies)
    target = model(20, 300) * 1.0001
    band, dac, table = tuning.tune(None, tmp_path, target)
    assert (band, dac) in table
    assert abs(table[band, dac] / target - 1) < 1.5e-4


# ----------------------------------------------------------------------------
# Figures independent of workers and finishing order
# ----------------------------------------------------------------------------

def start_dependent_point(band, dac, near, expected):
    """A stand-in point whose frequency carries the start it was run from, as a real run's does."""
    start = -1 if near is None else 1000 * near.band + near.dac
    ghz = 2.0 * 1.04 ** band * (1 + 1e-4 * dac) * (1 + 1e-7 * start) * (1 + 1e-9 * (expected or 0) / 1e9)
    return tuning.Point(band, dac, ghz, 0.4, 1.0, {"start": start})


def stand_in_runs(monkeypatch, points, order):
    """measure_point stood in for; with order, each chain waits for its neighbour in that order to finish."""
    parts = chains(points)
    index = {point: k for k, part in enumerate(parts) for point in part}
    finished = [threading.Event() for _ in parts]
    starts = {}

    def measure_point(corner, folder, band, dac, near=None, load=None, expected=None):
        k = index[band, dac]
        if order and (band, dac) == parts[k][0]:
            before = k - 1 if order == "forward" else k + 1
            if 0 <= before < len(parts):
                assert finished[before].wait(10)
        point = start_dependent_point(band, dac, near, expected)
        starts[band, dac] = point.snapshot["start"]
        if (band, dac) == parts[k][-1]:
            finished[k].set()
        return point

    monkeypatch.setattr(tuning, "measure_point", measure_point)
    return starts


@pytest.mark.parametrize("known", [False, True])
def test_frequencies_same_for_workers_and_order(monkeypatch, tmp_path, known):
    points = [(band, code) for band in range(0, BANDS, 3) for code in (0, TOP)]
    results = []
    for jobs, order in ((1, None), (4, "forward"), (4, "backward")):
        estimates = tuning.Estimates()
        if known:
            estimates.add(start_dependent_point(14, 512, None, None))
        starts = stand_in_runs(monkeypatch, points, order)
        found = tuning.frequencies(None, tmp_path, points, jobs, estimates)
        results.append(({key: point.ghz for key, point in found.items()}, dict(starts)))
    assert len(chains(points)) == tuning.CHAINS
    assert results[0] == results[1] == results[2]
    # every chain head starts from the points known before the call, never another chain's
    heads = [part[0] for part in chains(points)]
    assert {results[0][1][head] for head in heads} == ({14512} if known else {-1})


def test_chains_do_not_follow_the_worker_count():
    points = [(band, code) for band in range(BANDS) for code in (0, TOP)]
    assert chains(points) == chains(points, tuning.CHAINS)
    assert len(chains(points, 1)) == 1 and len(chains(points[:2])) == 2


def test_nearest_breaks_ties_by_code():
    estimates = tuning.Estimates()
    for band in (9, 11):
        estimates.add(start_dependent_point(band, 512, None, None))
    assert estimates.nearest(10, 512).band == 9
    other = tuning.Estimates()
    for band in (11, 9):
        other.add(start_dependent_point(band, 512, None, None))
    assert other.nearest(10, 512).band == 9
