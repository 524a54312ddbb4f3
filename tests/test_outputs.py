# ----------------------------------------------------------------------------
# test_outputs.py   Outputs bench measurements on signals with known answers
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from ilcm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("outputs_bench", ROOT / "benches" / "outputs.py")
outputs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(outputs)

VDD    = 0.7
PERIOD = 1 / 4.8e9
CYCLES = 12


def clock_edges(delay, duty=0.5, period=PERIOD, cycles=CYCLES, shift=None):
    """(rising, falling) edge times of a clock; shift moves single rising edges {index: seconds}."""
    rises = delay + period * np.arange(cycles)
    for index, seconds in (shift or {}).items():
        rises[index] += seconds
    return rises, rises + duty * period


def quadrature(skews=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5), **kwargs):
    """Edges of four outputs, each a quarter period after the last plus its own skew (s)."""
    return {name: clock_edges(20e-12 + k * PERIOD / 4 + skew, duty, **kwargs)
            for k, (name, skew, duty) in enumerate(zip(outputs.OUTPUTS, skews, duties))}


WINDOW = (10e-12, 10e-12 + 9 * PERIOD)


# ----------------------------------------------------------------------------
# Single-cycle phase and duty
# ----------------------------------------------------------------------------

def test_phase_of_a_late_second_output():
    late = 2e-12
    first, second = clock_edges(0.0), clock_edges(PERIOD / 4 + late)
    _, degrees = outputs.cycle_phases(first[0], second[0], 0.0, 9 * PERIOD)
    assert degrees == pytest.approx(np.full(degrees.size, 90 + late / PERIOD * 360))


def test_phase_is_taken_against_the_cycle_it_falls_in():
    # a single first-output edge 3 ps late shortens that cycle's phase and lengthens its period
    first = clock_edges(0.0, shift={4: 3e-12})[0]
    second = clock_edges(PERIOD / 4)[0]
    _, degrees = outputs.cycle_phases(first, second, 0.0, 9 * PERIOD)
    assert degrees[4] == pytest.approx(360 * (PERIOD / 4 - 3e-12) / (PERIOD - 3e-12))
    assert degrees[3] == pytest.approx(360 * (PERIOD / 4) / (PERIOD + 3e-12))


def test_phase_needs_four_cycles():
    first, second = clock_edges(0.0), clock_edges(PERIOD / 4)
    assert outputs.cycle_phases(first[0], second[0], 0.0, 3.5 * PERIOD)[1].size == 4
    with pytest.raises(MeasureError):
        outputs.cycle_phases(first[0], second[0], 0.0, 2.5 * PERIOD)


def test_duty_of_each_cycle():
    rises, falls = clock_edges(0.0, duty=0.53)
    _, duties = outputs.cycle_duties(rises, falls, 0.0, 9 * PERIOD)
    assert duties == pytest.approx(np.full(duties.size, 53.0))


def test_duty_with_a_missing_falling_edge_raises():
    rises, falls = clock_edges(0.0)
    with pytest.raises(MeasureError):
        outputs.cycle_duties(rises, np.delete(falls, 3), 0.0, 9 * PERIOD)


def test_duty_with_rising_and_falling_edges_swapped_is_its_complement():
    rises, falls = clock_edges(0.0, duty=0.47)
    _, duties = outputs.cycle_duties(falls, rises[1:], 0.0, 9 * PERIOD)
    assert duties == pytest.approx(np.full(duties.size, 53.0))


# ----------------------------------------------------------------------------
# Worst cycle of one run
# ----------------------------------------------------------------------------

def test_figures_of_ideal_outputs_are_zero():
    figures = outputs.output_figures(quadrature(), *WINDOW)
    assert figures["quad"][2] == pytest.approx(0.0, abs=1e-9)
    assert figures["duty"][2] == pytest.approx(0.0, abs=1e-9)
    assert figures["cycles"] == 9


def test_a_late_output_gives_its_skew_in_degrees_with_sign():
    skew = 1.5e-12
    figures = outputs.output_figures(quadrature(skews=(0, 0, skew, 0)), *WINDOW)
    pair, _, degrees = figures["quad"]
    assert abs(degrees) == pytest.approx(skew / PERIOD * 360)
    assert pair in ("ck90 to ck180", "ck180 to ck270")
    # an early ck90 shortens the phase before it and lengthens the one after it
    pair, _, degrees = outputs.output_figures(quadrature(skews=(0, -skew, 0, 0)), *WINDOW)["quad"]
    assert abs(degrees) == pytest.approx(skew / PERIOD * 360)
    assert (pair, np.sign(degrees)) in (("ck0 to ck90", -1), ("ck90 to ck180", 1))


def test_swapped_outputs_read_as_half_a_cycle():
    edges = quadrature()
    edges["ck90"], edges["ck270"] = edges["ck270"], edges["ck90"]
    figures = outputs.output_figures(edges, *WINDOW)
    assert abs(figures["quad"][2]) == pytest.approx(180.0)


def test_the_worst_duty_is_the_output_furthest_from_half_in_either_direction():
    figures = outputs.output_figures(quadrature(duties=(0.5, 0.52, 0.47, 0.51)), *WINDOW)
    assert figures["duty"][0] == "ck180" and figures["duty"][2] == pytest.approx(-3.0)
    figures = outputs.output_figures(quadrature(duties=(0.5, 0.48, 0.53, 0.51)), *WINDOW)
    assert figures["duty"][0] == "ck180" and figures["duty"][2] == pytest.approx(3.0)


def test_a_single_late_cycle_is_found():
    edges = quadrature()
    edges["ck270"] = clock_edges(20e-12 + 3 * PERIOD / 4, shift={5: 2e-12})
    figures = outputs.output_figures(edges, *WINDOW)
    assert figures["quad"][1] == pytest.approx(edges["ck180"][0][5])
    assert figures["quad"][2] == pytest.approx(2e-12 / PERIOD * 360)


def test_lock_spread_of_a_locked_ring_with_a_dip_over_the_skip():
    slots = CASE.slot(np.arange(8, 13))
    ck0 = slots + 180e-12
    ck0[0] -= 5e-12
    assert outputs.lock_spread(slots, ck0, CASE.ring_period) == pytest.approx(5e-12 / CASE.ring_period)


def test_lock_spread_of_a_ring_one_percent_off_raises():
    slots = CASE.slot(np.arange(8, 13))
    ring = 180e-12 + np.arange(0, 5e-9, CASE.ring_period * 1.01)
    with pytest.raises(MeasureError):
        outputs.lock_spread(slots, ring, CASE.ring_period)


def test_a_missing_output_raises():
    edges = quadrature()
    del edges["ck90"]
    with pytest.raises(MeasureError):
        outputs.output_figures(edges, *WINDOW)


# ----------------------------------------------------------------------------
# Worst over runs
# ----------------------------------------------------------------------------

def test_largest_departure_in_either_order_and_sign():
    entries = [("a", 0.0, 1.0), ("b", 1.0, -4.0), ("c", 2.0, 3.0)]
    assert outputs.largest(entries)[0] == "b"
    assert outputs.largest(entries[::-1])[0] == "b"


@pytest.mark.parametrize("entries", [[], [("a", 0.0, float("nan")), ("b", 0.0, 1.0)]])
def test_largest_of_nothing_or_nan_raises(entries):
    with pytest.raises(MeasureError):
        outputs.largest(entries)


def test_worst_runs_pick_quadrature_and_duty_separately_in_either_order():
    results = {("out3p2", 1): {"quad": ("ck0 to ck90", 0.0, 2.0), "duty": ("ck0", 0.0, -2.5)},
               ("out4p8", 7): {"quad": ("ck90 to ck180", 0.0, -4.0), "duty": ("ck90", 0.0, 1.0)}}
    for items in (results, dict(reversed(list(results.items())))):
        (quad_key, _), (duty_key, _) = outputs.worst_runs(items)
        assert quad_key == ("out4p8", 7) and duty_key == ("out3p2", 1)


def test_worst_runs_of_nothing_or_nan_raise():
    with pytest.raises(MeasureError):
        outputs.worst_runs({})
    with pytest.raises(MeasureError):
        outputs.worst_runs({1: {"quad": ("a", 0.0, float("nan")), "duty": ("b", 0.0, 1.0)}})


# ----------------------------------------------------------------------------
# Pulse train
# ----------------------------------------------------------------------------

CASE = outputs.Case("test", 1.2e9)
SHAPE = (40e-12, 8e-12, 6e-12)


def sampled(points, step=0.1e-12):
    times, values = np.array(points).T
    grid = np.arange(0.0, times[-1] + 50e-12, step)
    return grid, VDD * np.interp(grid, times, values)


def test_pulse_points_round_trip_through_the_pulse_measure():
    grid, value = sampled(outputs.pulse_points(CASE, 0, 8, SHAPE))
    assert outputs.pulse_shape(grid, value, VDD) == pytest.approx(SHAPE, rel=1e-3)


def test_pulses_are_centred_on_their_slots_and_skipped_slots_are_empty():
    grid, value = sampled(outputs.pulse_points(CASE, 0, 20, SHAPE))
    rises = outputs.measure.crossings(grid, value, VDD / 2, "rise")
    falls = outputs.measure.crossings(grid, value, VDD / 2, "fall")
    centres = (rises + falls) / 2
    expected = [CASE.slot(k) for k in range(20) if not outputs.skipped(k)]
    assert centres == pytest.approx(np.array(expected), abs=0.05e-12)
    assert len(expected) == 17


def test_skip_pattern_is_nine_and_seven_pulses_apart_with_the_window_on_a_skip():
    gaps = np.diff([k for k in range(64) if outputs.skipped(k)])
    assert set(gaps) == {9, 7} and gaps[0] != gaps[1]
    assert outputs.skipped(outputs.WINDOW_SLOT)
    assert not any(outputs.skipped(k) for k in range(outputs.SNAPSHOT_SLOT - outputs.BAND_LEAD, outputs.WINDOW_SLOT))
    assert not any(outputs.skipped(k) for k in range(outputs.WINDOW_SLOT + 1, outputs.WINDOW_SLOT + outputs.WINDOW_SLOTS))


def test_pulse_points_that_do_not_fit_raise():
    with pytest.raises(MeasureError):
        outputs.pulse_points(CASE, 0, 4, (400e-12, 8e-12, 6e-12))
    with pytest.raises(MeasureError):
        outputs.pulse_points(CASE, 0, 4, (0.0, 8e-12, 6e-12))
    with pytest.raises(MeasureError):
        outputs.pulse_points(CASE, 0, 4, SHAPE, offset=CASE.slot(1))


def test_a_pulse_that_stops_short_of_full_swing_raises():
    grid, value = sampled(outputs.pulse_points(CASE, 0, 4, SHAPE))
    with pytest.raises(MeasureError):
        outputs.pulse_shape(grid, 0.85 * value, VDD)


def test_one_pulse_is_too_few():
    grid, value = sampled(outputs.pulse_points(CASE, 0, 1, SHAPE))
    with pytest.raises(MeasureError):
        outputs.pulse_shape(grid, value, VDD)


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------

def ck0_with_phase(slots, phases, ring_period):
    """ck0 edges a given phase after each slot centre, and one ring period after it."""
    times = CASE.slot(slots)
    return np.sort(np.concatenate([times + phases, times + phases + ring_period]))


def test_settled_slot_is_the_first_that_stays_near_the_last_phase():
    slots = np.arange(10)
    phases = 60e-12 + np.array([30, 20, 10, 4, 1.5, 0.5, 0.2, 0.1, 0.0, 0.0]) * 1e-12
    ck0 = ck0_with_phase(slots, phases, CASE.ring_period)
    # one percent of a 208 ps cycle is 2.08 ps
    assert outputs.settled_slot(slots, CASE.slot(slots), ck0, CASE.ring_period) == 4


def test_settled_slot_of_a_ring_that_settles_at_the_end_is_the_last_but_one():
    slots = np.arange(6)
    phases = 60e-12 + np.array([0, 5, 10, 15, 20, 20]) * 1e-12
    ck0 = ck0_with_phase(slots, phases, CASE.ring_period)
    assert outputs.settled_slot(slots, CASE.slot(slots), ck0, CASE.ring_period) == 4


def test_a_ring_that_never_settles_raises():
    slots = np.arange(6)
    ck0 = ck0_with_phase(slots, 60e-12 + np.arange(6) * 5e-12, CASE.ring_period)
    with pytest.raises(MeasureError):
        outputs.settled_slot(slots, CASE.slot(slots), ck0, CASE.ring_period)


def test_settled_slot_needs_three_slots_and_a_ck0_after_each():
    slots = np.arange(5)
    ck0 = ck0_with_phase(slots[:3], np.full(3, 60e-12), CASE.ring_period)
    with pytest.raises(MeasureError):
        outputs.settled_slot(slots[:2], CASE.slot(slots[:2]), ck0, CASE.ring_period)
    with pytest.raises(MeasureError):
        outputs.settled_slot(slots, CASE.slot(slots), ck0, CASE.ring_period)


def test_skip_step_reads_a_ring_that_runs_ahead_as_negative():
    before, skipped_time = CASE.slot(7), CASE.slot(8)
    ck0 = np.array([before + 50e-12, skipped_time + 47.5e-12])
    assert outputs.skip_step(before, skipped_time, ck0, CASE.ring_period) == pytest.approx(-2.5e-12)
    ck0 = np.array([before + 205e-12, skipped_time + 2e-12])
    assert outputs.skip_step(before, skipped_time, ck0, CASE.ring_period) == pytest.approx(5e-12)


def test_zero_code_follows_the_slope_of_two_free_cycles():
    # a ring 0.4% fast moves -2 T 0.004 over the two cycles after its last pulse
    period, gain = 312.5e-12, 1e-4
    step = -2 * period * 0.004
    assert outputs.zero_code([(535, step)], gain, period) == 495
    assert outputs.zero_code([(535, -step)], gain, period) == 575
    assert outputs.zero_code([(535, 0.0)], gain, period) == 535


def test_zero_code_leads_on_from_the_last_run_while_the_steps_share_a_sign():
    period, gain = 312.5e-12, 1e-4
    assert outputs.zero_code([(864, -1.18e-12), (849, -0.625e-12)], gain, period) == 839


def test_zero_code_takes_the_slope_of_two_runs_a_carry_segment_apart():
    # the ring answers at half the model's gain: 2 T gain / 2 = 0.03125 ps a code
    period, gain = 312.5e-12, 1e-4
    pairs = [(635, 6.25e-12), (735, 3.125e-12)]
    assert outputs.zero_code(pairs, gain, period) == 835
    assert outputs.zero_code(pairs[::-1], gain, period) == 835
    # a slope of the wrong sign is not trusted, and one far from the model's is held to 5 times it
    assert outputs.zero_code([(635, 3e-12), (735, 3.125e-12)], gain, period) == 785
    assert outputs.zero_code([(635, 500e-12), (735, 3.125e-12)], gain, period) == 745
    assert outputs.zero_code([(635, 3.2e-12), (735, 3.125e-12)], gain, period) == 985


def test_zero_code_interpolates_inside_a_bracket_in_either_order():
    period, gain = 312.5e-12, 1e-4
    pairs = [(62, 1.3e-12), (76, -1.5e-12), (60, 1.4e-12)]
    assert outputs.zero_code(pairs, gain, period) == 68
    assert outputs.zero_code(pairs[::-1], gain, period) == 68
    # the pair nearest zero on each side bounds it
    assert outputs.zero_code([(50, 3e-12), (62, 1.3e-12), (76, -1.5e-12), (90, -4e-12)], gain, period) == 68


@pytest.mark.parametrize("pairs, gain", [([], 1e-4), ([(20, -5e-12)], 1e-4), ([(1000, 5e-12)], 1e-4),
                                         ([(500, float("nan"))], 1e-4), ([(500, 1e-12)], 0.0)])
def test_zero_code_that_cannot_be_found_raises(pairs, gain):
    with pytest.raises(MeasureError):
        outputs.zero_code(pairs, gain, 312.5e-12)


# ----------------------------------------------------------------------------
# Seed code
# ----------------------------------------------------------------------------

def ideal_table(band=24, low=4.4e9, span=0.15, per_band=0.0102e-9):
    """A tuning table of the model's own form: 1/f at mid-scale a line in the band."""
    middle = low * (1 + span * 512 / 1023)

    def frequency(other, code):
        scale = 1 / (1 - per_band * middle * (other - band))
        return scale * low * (1 + span * code / 1023)

    table = {(band, 0): frequency(band, 0), (band, 1023): frequency(band, 1023)}
    table[14, 512], table[28, 512] = frequency(14, 512), frequency(28, 512)
    return table, frequency


def linear_currents(scale=1.0, zero=60e-6, lsb=20e-9):
    """DAC currents of an ideal DAC whose every source is scaled by scale."""
    return scale * (zero + lsb * np.arange(1024))


def test_band_model_reproduces_its_own_form():
    table, frequency = ideal_table()
    model = outputs.band_model(table, 24)
    for band, code in ((24, 300), (26, 0), (20, 1023), (14, 512)):
        assert model(band, code) == pytest.approx(frequency(band, code), rel=1e-9)


def test_band_model_needs_its_table():
    table, _ = ideal_table()
    del table[14, 512]
    with pytest.raises(MeasureError):
        outputs.band_model(table, 24)


def test_code_currents_add_the_bits():
    bits = 50e-6 + 1e-9 * (2.0 ** np.arange(10))
    currents = outputs.code_currents(50e-6, bits)
    assert currents[0] == pytest.approx(50e-6) and currents[1] == pytest.approx(50.001e-6)
    assert currents[5] == pytest.approx(50.005e-6) and currents[1023] == pytest.approx(51.023e-6)
    assert currents[512] == pytest.approx(50.512e-6)


@pytest.mark.parametrize("zero, bits", [(50e-6, [51e-6] * 9), (np.nan, [51e-6] * 10),
                                        (50e-6, [51e-6] * 9 + [50e-6])])
def test_code_currents_of_missing_or_dead_bits_raise(zero, bits):
    with pytest.raises(MeasureError):
        outputs.code_currents(zero, bits)


def test_a_nominal_seed_keeps_its_code():
    table, _ = ideal_table()
    model = outputs.band_model(table, 24)
    assert outputs.seed_code(model, 24, 500, linear_currents(), linear_currents()) == (24, 500)


def test_a_weak_dac_takes_a_higher_code_and_a_strong_one_a_lower():
    table, _ = ideal_table()
    model = outputs.band_model(table, 24)
    nominal = linear_currents()
    wanted = nominal[500]
    band, code = outputs.seed_code(model, 24, 500, nominal, linear_currents(0.99))
    assert band == 24 and code > 500 and 0.99 * nominal[code] == pytest.approx(wanted, abs=10e-9)
    band, code = outputs.seed_code(model, 24, 500, nominal, linear_currents(1.01))
    assert band == 24 and code < 500 and 1.01 * nominal[code] == pytest.approx(wanted, abs=10e-9)


def test_a_seed_beyond_its_dac_moves_band_the_right_way():
    table, frequency = ideal_table()
    model = outputs.band_model(table, 24)
    nominal = linear_currents()
    # a DAC 30% weak cannot give the current in any code: a faster band needs less of it
    band, code = outputs.seed_code(model, 24, 500, nominal, linear_currents(0.7))
    assert band > 24
    assert outputs.seed_code(model, 24, 500, nominal, linear_currents(1.3))[0] < 24
    # among the bands that serve, the one whose code lies nearest mid-scale
    band, code = outputs.seed_code(model, 24, 500, nominal, linear_currents(0.8))
    for other in (band - 1, band + 1):
        low, high = model(other, 0), model(other, 1023)
        assert abs(code - 512) <= abs((model(24, 500) - low) / (high - low) * 1023 - 512) + 30


def test_a_seed_that_no_band_serves_raises():
    table, _ = ideal_table()
    model = outputs.band_model(table, 24)
    with pytest.raises(MeasureError):
        outputs.seed_code(model, 24, 500, linear_currents(), linear_currents(1e-3))
    with pytest.raises(MeasureError):
        outputs.seed_code(model, 24, 500, linear_currents()[:100], linear_currents())


def test_free_frequency_of_two_windows_in_order():
    rises = 0.3e-9 + np.concatenate([np.arange(3) * 200e-12, 400e-12 + np.arange(1, 4) * 210e-12])
    first, second = outputs.free_frequency(rises, 0.3e-9, periods=2)
    assert first == pytest.approx(5e9) and second == pytest.approx(1 / 210e-12)


def test_free_frequency_counts_only_after_its_time_and_needs_the_edges():
    rises = np.arange(20) * 200e-12
    first, second = outputs.free_frequency(rises[::-1], 2.05e-9, periods=2)
    assert first == pytest.approx(5e9) and second == pytest.approx(5e9)
    with pytest.raises(MeasureError):
        outputs.free_frequency(rises, 2.05e-9, periods=5)


def test_a_slow_ring_takes_a_higher_code_and_a_fast_one_a_lower():
    table, _ = ideal_table()
    model = outputs.band_model(table, 24)
    band, code = outputs.corrected_code(model, 24, 500, +0.01)
    assert band == 24 and model(24, code) == pytest.approx(1.01 * model(24, 500), rel=2e-4)
    band, code = outputs.corrected_code(model, 24, 500, -0.01)
    assert band == 24 and code < 500 and model(24, code) == pytest.approx(0.99 * model(24, 500), rel=2e-4)


def test_a_correction_beyond_the_dac_moves_band_the_right_way():
    table, _ = ideal_table()
    model = outputs.band_model(table, 24)
    band, code = outputs.corrected_code(model, 24, 900, +0.05)
    assert band > 24 and 64 <= code <= 959
    assert model(band, code) == pytest.approx(1.05 * model(24, 900), rel=5e-4)
    band, code = outputs.corrected_code(model, 24, 100, -0.05)
    assert band < 24 and model(band, code) == pytest.approx(0.95 * model(24, 100), rel=5e-4)
    with pytest.raises(MeasureError):
        outputs.corrected_code(model, 24, 500, 10.0)


def test_lock_advance_meets_the_ring_at_its_lock_phase():
    period = CASE.ring_period
    phase, lag = 60e-12, 30e-12
    advance = outputs.lock_advance(CASE, phase, lag)
    # the free ring rises a period less the lag into the new run, then every period
    rises = period - lag + np.arange(20) * period
    slot = CASE.slot(3) - advance
    assert outputs.measure.phase([slot], rises, period)[0] == pytest.approx(phase, abs=1e-15)
    assert outputs.lock_advance(CASE, phase, lag + 10e-12) == pytest.approx((advance + 10e-12) % period)
    assert outputs.lock_advance(CASE, phase, lag + period) == pytest.approx(advance)
    with pytest.raises(MeasureError):
        outputs.lock_advance(CASE, period, lag)
    with pytest.raises(MeasureError):
        outputs.lock_advance(CASE, phase, -1e-12)


def test_dac_currents_read_from_a_log():
    lines = [f"current_{k} = {60e-6 + (k and 20e-9 * 2 ** (k - 1)):.6e}" for k in range(11)]
    currents = outputs.dac_currents("\n".join(lines) + "\n")
    assert currents == pytest.approx(linear_currents(), rel=1e-6)


def test_dac_currents_with_a_copy_missing_raise():
    lines = [f"current_{k} = 6.0e-05" for k in range(10)]
    with pytest.raises(MeasureError):
        outputs.dac_currents("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Split runs
# ----------------------------------------------------------------------------

NETLIST = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=2 l=20n
Nn y a vss vss nmos_slvt nfin=2 l=20n
.ends inv
.subckt pair a y vdd vss
Xone a m vdd vss inv
Xtwo m y vdd vss inv
.ends pair
.subckt core a y z vdd vss
Xring a y vdd vss pair
Xout y z vdd vss inv
.ends core
Xcore a y z vdd 0 core
"""


def offsets_by_path(varied, netlist):
    """{instance path: list of offsets (V)} of every copy in a netlist text."""
    paths = outputs.copy_paths(varied)
    found = {}
    for name, body in re.findall(r"(?ms)^\.subckt (\S+) .*?$(.*?)^\.ends", netlist):
        found[paths[name.lower()]] = [float(value) for value in re.findall(r"delvtrand=(\S+)", body)]
    return found


def test_copy_paths_name_every_copy_once():
    varied = outputs.mismatch.apply(NETLIST, 3)
    assert sorted(outputs.copy_paths(varied).values()) == \
        ["xcore", "xcore.xout", "xcore.xring", "xcore.xring.xone", "xcore.xring.xtwo"]


def test_split_keeps_the_offsets_of_its_part_and_zeroes_the_rest():
    varied = outputs.mismatch.apply(NETLIST, 3)
    full = offsets_by_path(varied, varied.netlist)
    ring = offsets_by_path(varied, outputs.restricted(varied, outputs.PARTS["ring"]))
    rest = offsets_by_path(varied, outputs.restricted(varied, outputs.PARTS["outputs"]))
    for path in ("xcore.xring.xone", "xcore.xring.xtwo"):
        assert ring[path] == full[path] and all(value != 0 for value in full[path])
        assert rest[path] == [0.0, 0.0]
    assert ring["xcore.xout"] == [0.0, 0.0] and rest["xcore.xout"] == full["xcore.xout"]
    assert outputs.restricted(varied, outputs.PARTS["all"]) == varied.netlist


def test_every_device_lies_in_exactly_one_part():
    for path in ("xcore.xring.xstage0", "xcore.xring.xdac", "xcore.xout0", "xcore.xswap", "xl_ck0"):
        assert outputs.PARTS["ring"](path) != outputs.PARTS["outputs"](path)


# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

def test_split_takes_case_and_seed_pairs():
    options = outputs.arguments(["--split", "out4p8:8,out3p2:6"])
    assert options.split == [("out4p8", 8), ("out3p2", 6)]


@pytest.mark.parametrize("text", ["out4p8:x", "out9:3", "out4p8"])
def test_garbled_split_is_refused(text):
    with pytest.raises(SystemExit):
        outputs.arguments(["--split", text])


def test_doubled_wires_print_the_note_and_no_figure(monkeypatch, capsys, tmp_path):
    for name, value in (("SIGNOFF_CORNER", "ss"), ("SIGNOFF_VDD", "0.665"), ("SIGNOFF_TEMP", "100"),
                        ("SIGNOFF_WIRE", "2"), ("SIGNOFF_HEADER", str(tmp_path / "h")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "n")), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert outputs.main([]) == 0
    text = capsys.readouterr().out
    assert "make outputs-wires2x" in text and "quad_error_deg" not in text and "duty_error_pct" not in text


def test_cases_of_each_corner():
    corner = outputs.spice.Corner("tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), Path("."))
    assert [case.name for case in outputs.corner_cases(corner)] == ["out3p2", "out4p8"]
    corner.name = "ss"
    assert [case.name for case in outputs.corner_cases(corner)] == ["out4p8"]


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_read_edges_of_a_file_without_an_output_raises(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text("time v(ck0) v(ck90) v(ck180)\n0 0 0 0\n1e-12 0.7 0.7 0.7\n")
    with pytest.raises(MeasureError):
        outputs.read_edges(path, VDD)


def test_read_edges_of_a_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        outputs.read_edges(tmp_path / "none.txt", VDD)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_leaves_out_the_idle_detector_only():
    text = outputs.definitions()
    assert not re.search(r"(?im)^xbbpd\s", text)
    for instance in ("xring", "xout0", "xout90", "xout180", "xout270", "xswap", "xdum45", "xdum135", "xdiv_ring"):
        assert re.search(rf"(?im)^{instance}\s", text), instance
    assert re.search(r"(?im)^\.subckt lane_load\s", text)


def test_states_drop_the_nodes_of_blocks_left_out_and_the_dac_nodes():
    locked = {"xcore.s0p": 0.1, "xcore.xbbpd.xgate.q0": 0.7, "xcore.xdiv_ring.q1": 0.0,
              "xcore.xring.xdac.pbias": 0.38, "xcore.xring.xbank0p.plate0": 0.2}
    assert outputs.running(locked) == {"xcore.s0p": 0.1, "xcore.xdiv_ring.q1": 0.0, "xcore.xring.xdac.pbias": 0.38,
                                       "xcore.xring.xbank0p.plate0": 0.2}
    assert outputs.start_state(locked, 24, 24) == {"xcore.s0p": 0.1, "xcore.xdiv_ring.q1": 0.0,
                                                   "xcore.xring.xbank0p.plate0": 0.2}


def bank_state(band, prefix="xcore.xring.xbank1n."):
    """Nodes of one bank: a high band bit opens its switch, so its plate floats near 0.33 V."""
    state = {}
    for k, bit in enumerate(outputs.tuning.bits(band, 5)):
        state[f"{prefix}on{k}"] = 0.0 if bit else 0.7
        state[f"{prefix}plate{k}"] = 0.33 + 0.001 * k if bit else 0.001 * k
    return state


def test_bank_nodes_on_another_band_come_from_a_bit_in_the_new_state():
    locked = dict(bank_state(24), **{"xcore.s0p": 0.1})
    moved = outputs.start_state(locked, 25, 24)
    # band 25 closes nothing and opens bit 0, which takes the nodes of bit 3, the nearest open one
    assert moved["xcore.xring.xbank1n.plate0"] == pytest.approx(0.333)
    assert moved["xcore.xring.xbank1n.on0"] == 0.0
    for k in (1, 2, 3, 4):
        assert moved[f"xcore.xring.xbank1n.plate{k}"] == locked[f"xcore.xring.xbank1n.plate{k}"]
    back = outputs.start_state(dict(bank_state(25), **{"xcore.s0p": 0.1}), 24, 25)
    # and back: bit 0 closes and takes the nodes of bit 1, the nearest closed one
    assert back["xcore.xring.xbank1n.plate0"] == pytest.approx(0.001)
    assert back["xcore.xring.xbank1n.on0"] == 0.7


def test_a_bank_with_no_bit_in_the_new_state_leaves_it_to_the_operating_point():
    moved = outputs.start_state(bank_state(0), 1, 0)
    assert "xcore.xring.xbank1n.plate0" not in moved and "xcore.xring.xbank1n.on0" not in moved
    assert moved["xcore.xring.xbank1n.plate1"] == pytest.approx(0.001)


# ----------------------------------------------------------------------------
# Dither across a DAC step
# ----------------------------------------------------------------------------

def run_figures(step, quad, duty):
    return {"skip_step": step, "quad": ("ck0 to ck90", 1e-9, quad), "duty": ("ck0", 1e-9, duty)}


def test_dither_pair_brackets_the_zero_across_a_narrow_step():
    runs = {499: run_figures(2.5e-12, 1, 1), 508: run_figures(2.05e-12, 2, 1), 512: run_figures(-2.2e-12, 3, 1),
            517: run_figures(-2.4e-12, 4, 1)}
    assert outputs.dither_pair(runs) == (508, 512)
    runs[512]["unlocked"] = "not locked"
    assert outputs.dither_pair(runs) is None


def test_dither_pair_needs_both_signs_the_right_way_round_and_near():
    assert outputs.dither_pair({500: run_figures(1e-12, 0, 0), 502: run_figures(2e-12, 0, 0)}) is None
    assert outputs.dither_pair({500: run_figures(-1e-12, 0, 0), 502: run_figures(1e-12, 0, 0)}) is None
    assert outputs.dither_pair({500: run_figures(1e-12, 0, 0), 512: run_figures(-1e-12, 0, 0)}) is None


def test_worse_of_takes_each_figure_from_the_run_that_departs_more_in_either_order():
    first, second = run_figures(2e-12, -3.0, 1.0), run_figures(-1e-12, 2.0, -1.5)
    for pair in ((first, second), (second, first)):
        merged = outputs.worse_of(*pair)
        assert merged["quad"][2] == -3.0 and merged["duty"][2] == -1.5 and merged["skip_step"] == -1e-12
