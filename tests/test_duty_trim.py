# ----------------------------------------------------------------------------
# test_duty_trim.py   Known-answer tests for the duty trim measurement
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import duty_trim  # noqa: E402
from duty_trim import (Search, TrimError, bracket, comparator_cell, curve_figures,  # noqa: E402
                       decisions, margin, schedule_round, take_round, times)
from ilcm import spice  # noqa: E402

VDD = 0.7


def record_for(threshold, levels, repeat=2):
    """Noiseless decisions of a comparator whose q is 1 above threshold."""
    return [(level, int(level > threshold)) for level in levels for _ in range(repeat)]


# ----------------------------------------------------------------------------
# Threshold from a decision record
# ----------------------------------------------------------------------------

def test_bracket_holds_known_threshold():
    levels = np.arange(-5e-3, 5.01e-3, 0.25e-3)
    found = bracket(record_for(1.1e-3, levels))
    assert found.low == pytest.approx(1.0e-3)
    assert found.high == pytest.approx(1.25e-3)
    assert found.threshold == pytest.approx(1.125e-3)
    assert found.misses == 0


def test_bracket_order_of_clocks_does_not_matter():
    levels = np.arange(-2e-3, 2.01e-3, 0.5e-3)
    record = record_for(-0.7e-3, levels)
    assert bracket(record[::-1]).threshold == pytest.approx(bracket(record).threshold)
    assert bracket(record).threshold == pytest.approx(-0.75e-3)


def test_bracket_sign_is_not_swapped():
    # q high above the threshold: a record with q high below it reads the other sign
    levels = np.linspace(-3e-3, 3e-3, 13)
    assert bracket(record_for(2e-3, levels)).threshold > 0
    assert bracket(record_for(-2e-3, levels)).threshold < 0


def test_bracket_tolerates_a_split_level_at_the_threshold():
    record = [(-1e-3, 0), (-1e-3, 0), (0.0, 1), (0.0, 0), (1e-3, 1), (1e-3, 1)]
    found = bracket(record)
    assert found.misses == 1
    assert found.low <= 0.0 <= found.high
    assert found.threshold == pytest.approx(0.0, abs=0.5e-3)


@pytest.mark.parametrize("record", [
    [],
    [(0.0, 0), (1e-3, 0)],                        # never decides 1
    [(0.0, 1), (1e-3, 1)],                        # never decides 0
    [(0.0, 0), (1e-3, 2)],                        # not a decision
    [(0.0, 0), (1e-3, 0.5)],
    [(float("nan"), 0), (1e-3, 1)],
    [(0.0, 0), ("1 mV", 1)],
    [(0.0,), (1e-3, 1)],
    [(-1e-3, 1), (-1e-3, 1), (1e-3, 0), (1e-3, 0)],   # every decision on the wrong side
])
def test_bracket_garbled_record_fails(record):
    with pytest.raises(TrimError):
        bracket(record)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_search_converges_on_a_synthetic_comparator():
    searches = [Search(code, 0.0, 3e-3) for code in (0, 1, 2)]
    truth = {0: -7.3e-3, 1: 0.42e-3, 2: 11.9e-3}
    for _ in range(20):
        clocks, owners = schedule_round(searches)
        if not clocks:
            break
        take_round(searches, clocks, owners, [int(level > truth[code]) for code, level in clocks])
    for search in searches:
        found = search.found()
        assert found is not None
        assert found.width <= duty_trim.RESOLUTION * 1.0001
        assert found.threshold == pytest.approx(truth[search.code], abs=duty_trim.RESOLUTION)


def test_take_round_refuses_a_short_run():
    searches = [Search(5, 0.0, 1e-3)]
    clocks, owners = schedule_round(searches)
    with pytest.raises(TrimError):
        take_round(searches, clocks, owners, [0] * (len(clocks) - 1))


# ----------------------------------------------------------------------------
# Decisions from a waveform
# ----------------------------------------------------------------------------

def waveform(bits):
    _, _, read = times(len(bits))
    time = np.linspace(0, read[-1] + 0.1e-9, 20000)
    q = np.zeros_like(time)
    for k, bit in enumerate(bits):
        start = read[k] - 0.5 / duty_trim.CLOCK_HZ
        q[time >= start] = VDD * bit
    return {"time": time, "v(q)": q, "v(q_b)": VDD - q}


def test_decisions_read_each_clock():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    assert list(decisions(waveform(bits), len(bits), VDD)) == bits


def test_decisions_fail_on_an_unresolved_clock():
    wave = waveform([0, 1, 1])
    _, _, read = times(3)
    wave["v(q_b)"] = np.where(np.abs(wave["time"] - read[1]) < 0.2e-9, 0.35, wave["v(q_b)"])
    with pytest.raises(TrimError):
        decisions(wave, 3, VDD)


def test_decisions_fail_on_a_short_run():
    wave = waveform([0, 1])
    with pytest.raises(TrimError):
        decisions(wave, 3, VDD)


# ----------------------------------------------------------------------------
# Curve figures and margin
# ----------------------------------------------------------------------------

def test_curve_figures_known_line():
    codes = np.arange(32)
    offsets = 1.1e-3 * (codes - 16)
    figures = curve_figures(codes, offsets - 20e-6, offsets + 20e-6)
    assert figures["mean_step"] == pytest.approx(1.1e-3)
    assert figures["low"] == pytest.approx(-17.6e-3)
    assert figures["high"] == pytest.approx(16.5e-3)
    assert figures["min_step"] == pytest.approx(1.06e-3)
    assert figures["max_step"] == pytest.approx(1.14e-3)
    assert figures["monotonic"]


def test_curve_figures_find_a_step_backwards_at_either_end():
    codes = np.arange(32)
    for place in (3, 27):
        offsets = 1e-3 * (codes - 16.0)
        offsets[place] = offsets[place - 1] - 0.1e-3
        figures = curve_figures(codes, offsets, offsets)
        assert not figures["monotonic"]
        assert figures["min_step"] == pytest.approx(-0.1e-3)
        assert figures["max_step"] == pytest.approx(2.1e-3)


def test_curve_figures_unproven_step_is_not_monotonic():
    # two brackets that overlap cannot show a rising step
    codes = np.arange(3)
    figures = curve_figures(codes, [0.0, 0.9e-3, 2e-3], [1.0e-3, 1.1e-3, 2.1e-3])
    assert not figures["monotonic"]


def test_curve_figures_refuse_gaps_and_nan():
    with pytest.raises(TrimError):
        curve_figures([0, 2, 3], [0.0, 1e-3, 2e-3], [0.0, 1e-3, 2e-3])
    with pytest.raises(TrimError):
        curve_figures([0, 1, 2], [0.0, np.nan, 2e-3], [0.0, 1e-3, 2e-3])
    with pytest.raises(TrimError):
        curve_figures([0, 1, 2], [0.0, 1e-3, 2e-3], [0.0, 0.9e-3, 2e-3])


def test_margin_takes_the_nearer_end_in_both_orders():
    assert margin(-17e-3, 12e-3) == pytest.approx(12e-3)
    assert margin(-12e-3, 17e-3) == pytest.approx(12e-3)
    assert margin(2e-3, 30e-3) == pytest.approx(-2e-3)
    with pytest.raises(TrimError):
        margin(10e-3, -10e-3)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_comparator_cell_is_the_landed_strongarm_with_its_integrating_nodes():
    text = (spice.CIRCUITS / "strongarm.sp").read_text()
    cell = comparator_cell(text)
    assert cell.startswith(".subckt strongarm clk in_p in_n q q_b x_p x_n vdd vss\n")
    assert cell.count("\nN") == text.count("\nN")


def test_comparator_cell_refuses_other_ports():
    text = (spice.CIRCUITS / "strongarm.sp").read_text().replace("q q_b x_p x_n vdd vss", "q q_b vdd vss", 1)
    with pytest.raises(spice.SpiceError):
        comparator_cell(text)


def test_circuit_takes_both_cells_from_the_leaf_netlist():
    text = "\n".join((spice.CIRCUITS / f"{cell}.sp").read_text() for cell in ("strongarm", "duty_trim"))
    deck = duty_trim.circuit(text)
    assert deck.count(".subckt strongarm ") == 1 and deck.count(".subckt duty_trim ") == 1
    with pytest.raises(spice.SpiceError):
        duty_trim.circuit((spice.CIRCUITS / "strongarm.sp").read_text())


# ----------------------------------------------------------------------------
# Resolve time
# ----------------------------------------------------------------------------

def test_resolve_time_known_delay():
    count, delay = 3, 42e-12
    _, rise, _ = times(count)
    time = np.arange(0, rise[-1] + 1e-9, 0.5e-12)
    clk = np.zeros_like(time)
    difference = np.zeros_like(time)
    for k, start in enumerate(rise):
        clk[(time >= start) & (time < start + 0.4 / duty_trim.CLOCK_HZ)] = VDD
        difference[(time >= start + delay) & (time < start + 0.4 / duty_trim.CLOCK_HZ)] = VDD * (-1) ** k
    wave = {"time": time, "v(clk)": clk, "v(xcompare.o_p)": difference, "v(xcompare.o_n)": 0 * time}
    found = duty_trim.resolve_times(wave, count, VDD)
    assert found == pytest.approx([delay] * count, abs=1e-12)


def test_slowest_resolve_picks_the_worst_far_clock_in_both_orders():
    for order in (1, -1):
        search = Search(16, 0.0, 1e-3)
        search.record = record_for(0.0, [-2e-3, -0.01e-3, 0.01e-3, 2e-3], repeat=1)[::order]
        search.resolves = list(zip([-2e-3, -0.01e-3, 0.01e-3, 2e-3], [30e-12, 90e-12, 95e-12, 45e-12]))[::order]
        assert duty_trim.slowest_resolve([search]) == pytest.approx(45e-12)


def test_slowest_resolve_fails_without_times():
    search = Search(16, 0.0, 1e-3)
    search.record = record_for(0.0, [-2e-3, -0.01e-3, 0.01e-3, 2e-3], repeat=1)
    search.resolves = [(-2e-3, np.nan), (-0.01e-3, 90e-12), (0.01e-3, 95e-12), (2e-3, 40e-12)]
    with pytest.raises(TrimError):
        duty_trim.slowest_resolve([search])


def test_search_finds_the_middle_of_an_alternating_band():
    # within 0.1 mV of 2.5 mV the decisions alternate from clock to clock
    search = Search(20, 0.0, 3e-3)
    centre, half_band, last = 2.5e-3, 0.1e-3, [0]
    for _ in range(20):
        clocks, owners = schedule_round([search])
        if not clocks:
            break
        decided = []
        for _, level in clocks:
            if abs(level - centre) < half_band:
                last[0] = 1 - last[0]
            else:
                last[0] = int(level > centre)
            decided.append(last[0])
        take_round([search], clocks, owners, decided)
    found = search.found()
    assert found is not None
    assert found.threshold == pytest.approx(centre, abs=half_band)
    assert found.gap <= duty_trim.RESOLUTION * 1.0001
