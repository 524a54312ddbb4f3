# ----------------------------------------------------------------------------
# test_measure.py   Known-answer tests for the clock measurements
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ilcm.measure import (
    MeasureError, cycle_slips, crossings, mean_power, phase,
                          mean_period, phase_drift, periods, read_wrdata, tie, tie_pp, worst)

CASES = Path(__file__).parent / 'cases'

PERIOD               = 250e-12    # 4 GHz ring output
DUTY                 = 0.45
REFERENCE_PERIOD     = 4 * PERIOD
TRANSITION           = 10e-12
STEP                 = 0.5e-12
MODULATION           = 1.5e-12    # timing modulation amplitude
MODULATION_FREQUENCY = 97.3e6     # not a divisor of 4 GHz


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def square_wave(cycles, period=PERIOD, duty_cycle=DUTY, delay=0.0, modulation=0.0):
    """Trapezoid clock sampled on a uniform grid, with edge centres at level 0.5.

    Returns (time, value, rise_centres, fall_centres).
    """
    starts = delay + period * np.arange(cycles) + 20e-12
    rises = starts + modulation * np.sin(2 * np.pi * MODULATION_FREQUENCY * starts)
    fall_nominal = starts + duty_cycle * period
    falls = fall_nominal + modulation * np.sin(2 * np.pi * MODULATION_FREQUENCY * fall_nominal)

    half = TRANSITION / 2
    corners_time = np.column_stack((rises - half, rises + half, falls - half, falls + half)).ravel()
    corners_value = np.tile([0.0, 1.0, 1.0, 0.0], cycles)
    time = np.arange(0.0, starts[-1] + period + 20e-12, STEP)
    value = np.interp(time, corners_time, corners_value, left=0.0, right=0.0)
    return time, value, rises, falls


@pytest.fixture(scope='module')
def modulated():
    return square_wave(1600, modulation=MODULATION)


@pytest.fixture(scope='module')
def clean():
    return square_wave(40)


def write(tmp_path, text):
    path = tmp_path / 'wave.txt'
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def test_read_wrdata_on_ngspice_output():
    waves = read_wrdata(CASES / 'wrdata_rc.txt')

    assert list(waves) == ['time', 'v(in)', 'v(out)', 'i(V1)']
    assert waves['time'].size == 21
    assert waves['time'][0] == 0.0
    assert waves['time'][-1] == pytest.approx(100e-12)
    assert np.all(np.diff(waves['time']) > 0)

    # source current equals the resistor current, negative when delivered
    resistor_current = (waves['v(in)'] - waves['v(out)']) / 1e3
    assert np.allclose(waves['i(V1)'], -resistor_current, rtol=1e-6, atol=1e-12)
    assert waves['v(out)'][-1] == pytest.approx(0.6139, abs=1e-3)


def test_stored_wrdata_matches_its_deck(tmp_path):
    assert shutil.which('ngspice'), 'ngspice is not on PATH, so the stored waveform cannot be regenerated'
    subprocess.run(['ngspice', '-b', str(CASES / 'wrdata_rc.sp')], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    fresh = read_wrdata(tmp_path / 'wrdata_rc.txt')
    stored = read_wrdata(CASES / 'wrdata_rc.txt')

    assert list(fresh) == list(stored)
    for name in stored:
        assert np.allclose(fresh[name], stored[name], rtol=1e-6, atol=1e-15)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match='not found'):
        read_wrdata(tmp_path / 'absent.txt')


def test_read_wrdata_empty_file(tmp_path):
    with pytest.raises(MeasureError, match='empty'):
        read_wrdata(write(tmp_path, '\n \n'))


def test_read_wrdata_header_only(tmp_path):
    with pytest.raises(MeasureError, match='no data rows'):
        read_wrdata(write(tmp_path, ' time v(out)\n'))


def test_read_wrdata_without_header(tmp_path):
    with pytest.raises(MeasureError, match='no header'):
        read_wrdata(write(tmp_path, ' 0.0 1.0\n 1e-12 2.0\n'))


def test_read_wrdata_pair_layout(tmp_path):
    text = ' time v(a) time v(b)\n 0 1 0 2\n 1e-12 1 1e-12 2\n'
    with pytest.raises(MeasureError, match='wr_singlescale'):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_garbled_row(tmp_path):
    text = ' time v(out)\n 0 0.1\n 1e-12 0.2x\n'
    with pytest.raises(MeasureError, match=r":3: non-numeric value '0.2x'"):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_short_row(tmp_path):
    text = ' time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.2\n'
    with pytest.raises(MeasureError, match=r':3: 2 columns, header has 3'):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_nan(tmp_path):
    text = ' time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.2 nan\n'
    with pytest.raises(MeasureError, match=r":3: nan in column 'v\(b\)'"):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_time_going_backwards(tmp_path):
    text = ' time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n'
    with pytest.raises(MeasureError, match=':4: time going backwards'):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_repeated_breakpoint_keeps_later_row(tmp_path):
    text = ' time v(a)\n 0 0.1\n 2e-12 0.2\n 2e-12 0.3\n 3e-12 0.4\n'
    waves = read_wrdata(write(tmp_path, text))
    assert list(waves['time']) == [0, 2e-12, 3e-12]
    assert list(waves['v(a)']) == [0.1, 0.3, 0.4]


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def test_crossings_find_edge_centres(clean):
    time, value, rises, falls = clean

    assert np.allclose(crossings(time, value, 0.5, 'rise'), rises, rtol=0, atol=1e-16)
    assert np.allclose(crossings(time, value, 0.5, 'fall'), falls, rtol=0, atol=1e-16)


def test_fall_minus_rise_is_the_high_time(clean):
    time, value, _, _ = clean
    high = crossings(time, value, 0.5, 'fall') - crossings(time, value, 0.5, 'rise')

    assert np.allclose(high, DUTY * PERIOD, rtol=0, atol=1e-16)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 1.0, 0.0])

    assert crossings(time, value, 0.6, 'rise') == pytest.approx([1.5])
    assert crossings(time, value, 0.6, 'fall') == pytest.approx([2.4])


def test_sample_at_level_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.25, 0.5, 0.75, 1.0])

    assert list(crossings(time, value, 0.5, 'rise')) == [2.0]
    assert crossings(time, value, 0.5, 'fall').size == 0


def test_touching_the_level_is_no_crossing():
    time = np.arange(5.0)
    value = np.array([0.0, 0.3, 0.5, 0.3, 0.0])

    assert crossings(time, value, 0.5, 'rise').size == 0
    assert crossings(time, value, 0.5, 'fall').size == 0


def test_flat_run_at_level_crossing_placed_at_its_start():
    time = np.arange(6.0)
    value = np.array([1.0, 0.5, 0.5, 0.5, 0.0, 0.0])

    assert list(crossings(time, value, 0.5, 'fall')) == [1.0]


@pytest.mark.parametrize('arguments, message', [
    (([0.0, 1.0], [0.0, 1.0], 0.5, 'up'), "'rise' or 'fall'"),
    (([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 'rise'), 'differ in shape'),
    (([0.0], [0.0], 0.5, 'rise'), 'at least 2 samples'),
])
def test_crossings_reject_bad_arguments(arguments, message):
    with pytest.raises(MeasureError, match=message):
        crossings(*arguments)


# ----------------------------------------------------------------------------
# periods and time-interval error
# ----------------------------------------------------------------------------

def test_periods_of_a_clean_clock(clean):
    time, value, _, _ = clean

    assert np.allclose(periods(crossings(time, value, 0.5)), PERIOD, rtol=0, atol=1e-16)


def test_tie_pp_of_sinusoidal_modulation(modulated):
    time, value, _, _ = modulated
    edges = crossings(time, value, 0.5, 'rise')

    assert tie_pp(edges) == pytest.approx(2 * MODULATION, abs=0.1e-12)
    assert np.mean(periods(edges)) == pytest.approx(PERIOD, rel=1e-5)


def test_tie_follows_the_modulation_with_its_sign(modulated):
    time, value, rises, _ = modulated
    error = tie(crossings(time, value, 0.5, 'rise'))
    expected = MODULATION * np.sin(2 * np.pi * MODULATION_FREQUENCY * rises)

    assert np.max(np.abs(error - expected)) < 0.05e-12


def test_tie_removes_a_constant_frequency_offset():
    edges = 3e-9 + 251e-12 * np.arange(100)

    assert tie_pp(edges) < 1e-18


def test_mean_period_of_a_clock_off_frequency():
    # 2% slow and a one-edge wobble: the fitted period keeps the 2%
    edges = 3e-9 + 255e-12 * np.arange(40)
    edges[7] += 1e-12
    assert mean_period(edges) == pytest.approx(255e-12, rel=1e-4)
    assert abs(mean_period(edges) / 250e-12 - 1) == pytest.approx(0.02, rel=1e-2)


def test_mean_period_needs_three_edges():
    with pytest.raises(MeasureError, match='at least 3 edges'):
        mean_period([0.0, 1e-9])


def test_tie_needs_three_edges():
    with pytest.raises(MeasureError, match='at least 3 edges'):
        tie([0.0, 1e-9])
    with pytest.raises(MeasureError, match='at least 3 edges'):
        periods([0.0, 1e-9])


# ----------------------------------------------------------------------------
# phase and phase drift
# ----------------------------------------------------------------------------

def test_phase_of_a_delayed_signal(clean):
    time, value, _, _ = clean
    delayed_time, delayed, _, _ = square_wave(40, delay=37e-12)
    reference = crossings(time, value, 0.5)
    edges = crossings(delayed_time, delayed, 0.5)

    assert np.allclose(phase(reference, edges, PERIOD), 37e-12, rtol=0, atol=1e-16)


def test_phase_of_a_leading_signal_wraps(clean):
    time, value, _, _ = clean
    leading_time, leading, _, _ = square_wave(40, delay=-37e-12)
    reference = crossings(time, value, 0.5)
    edges = crossings(leading_time, leading, 0.5)

    assert np.allclose(phase(reference, edges, PERIOD), PERIOD - 37e-12, rtol=0, atol=1e-16)


def test_phase_against_a_slower_reference():
    reference = 30e-12 + REFERENCE_PERIOD * np.arange(10)
    ring = 67e-12 + PERIOD * np.arange(40)

    assert np.allclose(phase(reference, ring, PERIOD), 37e-12, rtol=0, atol=1e-16)


def test_phase_drift_of_a_linear_walk():
    reference = PERIOD * np.arange(100)
    edges = reference + 100e-12 + 0.1e-12 * np.arange(100)

    assert phase_drift(reference, edges, PERIOD, 20) == pytest.approx(1.9e-12, abs=1e-16)


def test_phase_drift_across_the_wrap():
    reference = PERIOD * np.arange(8)
    delays = np.array([100e-12, 100e-12, 100e-12, 100e-12,
                       PERIOD - 1e-12, 0.5e-12, PERIOD - 0.5e-12, 1e-12])
    edges = reference + delays

    assert phase_drift(reference, edges, PERIOD, 4) == pytest.approx(2e-12, abs=1e-16)


def test_phase_drift_needs_enough_phases():
    with pytest.raises(MeasureError, match='last 5'):
        phase_drift([0.0, 1.0], [0.5, 1.5], 1.0, 5)


# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------

def test_worst_is_order_independent():
    values = [('s0', 1.2e-12), ('s90', 3.4e-12), ('s180', 0.7e-12), ('s270', 2.9e-12)]

    assert worst(values) == ('s90', 3.4e-12)
    assert worst(list(reversed(values))) == ('s90', 3.4e-12)
    assert worst(dict(values)) == ('s90', 3.4e-12)


def test_worst_picks_largest_not_largest_magnitude():
    assert worst({'a': -5.0, 'b': 2.0}) == ('b', 2.0)
    assert worst({'b': 2.0, 'a': -5.0}) == ('b', 2.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError, match='no values'):
        worst({})
    with pytest.raises(MeasureError, match="'s180' is NaN"):
        worst({'s0': 1.0, 's180': math.nan})


# ----------------------------------------------------------------------------
# mean_power
# ----------------------------------------------------------------------------

def test_mean_power_of_a_ramp_on_an_uneven_grid():
    time = np.sort(np.concatenate(([0.0, 10e-9], np.linspace(0.0, 10e-9, 37)[1:-1] + 1e-11)))
    current = 2e-3 * time / 10e-9

    # mean current over [2 ns, 7 ns] is 0.9 mA
    assert mean_power(time, current, 0.7, 2e-9, 7e-9) == pytest.approx(0.7 * 0.9e-3, rel=1e-9)


def test_mean_power_of_whole_sine_cycles():
    time = np.linspace(0.0, 4e-9, 4001)
    current = 1.5e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)

    assert mean_power(time, current, 0.7, 1e-9, 3e-9) == pytest.approx(1.05e-3, rel=1e-6)


def test_mean_power_keeps_the_current_sign():
    time = np.linspace(0.0, 1e-9, 11)

    assert mean_power(time, np.full(11, -1e-3), 0.7, 0.0, 1e-9) == pytest.approx(-0.7e-3)


def test_mean_power_rejects_a_window_outside_the_data():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match='outside the data'):
        mean_power(time, np.ones(11), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match='outside the data'):
        mean_power(time, np.ones(11), 0.7, -1e-9, 0.5e-9)


# ----------------------------------------------------------------------------
# cycle_slips
# ----------------------------------------------------------------------------

def _divided_edges(count, period, offset):
    return offset + period * np.arange(count)


def test_cycle_slips_locked_is_zero():
    period = 1e-9
    reference = period * np.arange(40)
    assert cycle_slips(reference, _divided_edges(42, period, 0.999e-9), period, 0, 35e-9) == 0


def test_cycle_slips_sign_follows_gained_cycle():
    period = 1e-9
    reference = period * np.arange(40)
    fast = 0.3e-9 + period * (1 - 1 / 30) * np.arange(45)
    slow = 0.3e-9 + period * (1 + 1 / 30) * np.arange(45)
    assert cycle_slips(reference, fast, period, 0, 38e-9) == 1
    assert cycle_slips(reference, slow, period, 0, 38e-9) == -1


def test_cycle_slips_window_without_reference_edges_fails():
    with pytest.raises(MeasureError, match='fewer than 2'):
        cycle_slips(np.array([0.0]), np.array([0.5e-9]), 1e-9, 0, 1e-9)
