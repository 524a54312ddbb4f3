# ----------------------------------------------------------------------------
# test_loop.py   Loop bench figures on waveforms with known answers
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ilcm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 0.7
EDGE = 10e-12
STEP = 1e-12


def square(time, period, delay, duty=0.5):
    """A square wave of VDD with linear edges, rising at delay + k * period."""
    position = np.mod(time - delay, period)
    high = duty * period
    value = np.where(position < high, 1.0, 0.0)
    value = np.where(position < EDGE, position / EDGE, value)
    value = np.where((position >= high) & (position < high + EDGE), 1 - (position - high) / EDGE, value)
    return VDD * value


def write_run(path, case, jump, start_error=0.4):
    """A locked run whose ck0 moves by jump at the input step (the step itself is 100 ps).

    Before injection ck0 sits start_error of an output period late, and it reaches its
    settled phase over two input cycles after injection starts.
    """
    time = np.arange(0, case.t_stop, STEP)
    late = time >= case.t_step
    out_period = case.period / 4
    shift = np.where(late, loop.STEP_S, 0.0)
    columns = {"v(src)": square(time - shift, case.period, 0.2e-9)}
    # the ring moves to its new phase over two input cycles, as a relock does
    ring_shift = jump * np.clip((time - case.t_step) / (2 * case.period), 0.0, 1.0)
    inject = case.t_inject - 1e-9
    ring_shift = ring_shift + start_error * out_period * (1 - np.clip((time - inject) / (2 * case.period), 0.0, 1.0))
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        columns[f"v({name})"] = square(time - ring_shift, out_period, 0.23e-9 + index * out_period / 4)
    columns["v(ck_ring4)"] = square(time - ring_shift, case.period, 0.23e-9)
    columns["v(xtop.pulse)"] = np.zeros_like(time)
    columns["v(inj_en)"] = np.where(time > inject, VDD, 0.0)
    columns["v(out_swap)"] = np.zeros_like(time)
    columns["i(vdd)"] = np.full_like(time, -1e-3)
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")


@pytest.fixture(scope="module")
def case():
    return loop.CASES[1]


def test_following_the_step_is_locked(case, tmp_path):
    write_run(tmp_path / "run.txt", case, loop.STEP_S)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["locked"] == 1
    assert figures["step_move_ps"] == pytest.approx(0, abs=0.05)
    assert figures["lock_slips"] == 0 and figures["relock_slips"] == 0
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-6)
    assert figures["dj_pp_ps"] < 0.05


def test_start_error_is_read_against_the_settled_phase(case, tmp_path):
    write_run(tmp_path / "run.txt", case, loop.STEP_S, start_error=0.4)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["start_error_pct"] == pytest.approx(40, abs=0.1)
    write_run(tmp_path / "run.txt", case, loop.STEP_S, start_error=-0.35)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["start_error_pct"] == pytest.approx(-35, abs=0.1)
    assert figures["start_ok"] == 1


def test_free_phase_reads_the_ring_before_injection(case, tmp_path):
    # ck0 runs 0.23 ns after the input edges, 40% of an output period late before injection
    write_run(tmp_path / "run.txt", case, loop.STEP_S, start_error=0.4)
    out_period = case.period / 4
    expected = (0.03e-9 + 0.4 * out_period) % out_period
    assert loop.free_phase(case, tmp_path / "run.txt", VDD) == pytest.approx(expected, abs=0.1e-12)


def test_start_near_the_lock_point_is_not_lock(case, tmp_path):
    # a run that starts 10% from its lock point has not shown pull-in from 30%
    write_run(tmp_path / "run.txt", case, loop.STEP_S, start_error=0.1)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["start_ok"] == 0
    assert figures["locked"] == 0


def test_input_delay_aims_half_a_period_from_the_settled_phase():
    period = 200e-12
    # free-running 150 ps, settled 20 ps: a delay d gives 150 - d = 20 + 100 (mod 200)
    assert loop.input_delay(150e-12, 20e-12, period) == pytest.approx(30e-12)
    # the other order of the same two phases wraps round
    assert loop.input_delay(20e-12, 150e-12, period) == pytest.approx(170e-12)
    assert 0 <= loop.input_delay(0.0, 0.0, period) < period


def write_settled(path, case, delay, polarity):
    time = np.arange(0, 20 * case.period, STEP)
    columns = {"v(src)": square(time, case.period, 0.2e-9),
               "v(ck0)": square(time, case.period / 4, 0.2e-9 + delay),
               "v(bb_polarity)": np.full_like(time, VDD if polarity else 0.0)}
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=" ".join(["time"] + list(columns)), comments="", fmt="%.9e")


def test_settled_phase_adds_half_a_ring_period_at_polarity_high(case, tmp_path):
    out_period = case.period / 4
    write_settled(tmp_path / "zero.txt", case, 30e-12, polarity=False)
    assert loop.settled_phase(case, tmp_path / "zero.txt", VDD) == pytest.approx(30e-12, abs=0.1e-12)
    write_settled(tmp_path / "zero.txt", case, 30e-12, polarity=True)
    assert loop.settled_phase(case, tmp_path / "zero.txt", VDD) == pytest.approx(30e-12 + out_period / 2,
                                                                                  abs=0.1e-12)


def test_settled_phase_near_the_wrap(case, tmp_path):
    # a phase just under a period must not average with its neighbours into the middle
    out_period = case.period / 4
    write_settled(tmp_path / "zero.txt", case, out_period - 1e-12, polarity=False)
    value = loop.settled_phase(case, tmp_path / "zero.txt", VDD)
    assert min(value, out_period - value) == pytest.approx(1e-12, abs=0.2e-12)


def test_other_lock_point_fails_the_polarity_rule(case, tmp_path):
    # ck0 lands half a ring cycle away, where ck180 was
    jump = loop.STEP_S - case.period / 8
    write_run(tmp_path / "run.txt", case, jump)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert abs(figures["step_move_ps"]) == pytest.approx(case.period / 8 * 1e12, abs=0.05)
    assert figures["locked"] == 0


def test_small_step_error_is_still_locked_and_sign_kept(case, tmp_path):
    write_run(tmp_path / "run.txt", case, loop.STEP_S - 3e-12)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["step_move_ps"] == pytest.approx(-3, abs=0.05)
    assert figures["locked"] == 1


def test_wrap_folds_into_half_periods():
    assert loop.wrap(0.6, 1.0) == pytest.approx(-0.4)
    assert loop.wrap(-0.6, 1.0) == pytest.approx(0.4)
    assert loop.wrap(0.2, 1.0) == pytest.approx(0.2)


def test_detector_zero_of_a_straight_line():
    assert loop.detector_zero([500, 540, 580], [-2e-12, 0.0, 2e-12], 0.0) == pytest.approx(540)
    assert loop.detector_zero([580, 500, 540], [3e-12, -1e-12, 1e-12], -1e-12) == pytest.approx(500)


def test_detector_zero_rejects_a_falling_lead():
    with pytest.raises(MeasureError, match="does not grow"):
        loop.detector_zero([500, 540, 580], [2e-12, 0.0, -2e-12], 0.0)


def test_detector_zero_needs_two_points():
    with pytest.raises(MeasureError):
        loop.detector_zero([500], [1e-12], 0.0)


def test_threshold_lies_between_the_two_decisions():
    leads = [-30e-12, -12e-12, -8e-12, 5e-12]
    assert loop.decision_threshold(leads, [0, 0, 1, 1]) == pytest.approx(-10e-12)
    assert loop.decision_threshold(leads[::-1], [1, 1, 0, 0]) == pytest.approx(-10e-12)


def test_threshold_needs_both_decisions():
    with pytest.raises(MeasureError, match="decided late at every strobe"):
        loop.decision_threshold([-30e-12, -20e-12], [0, 0])
    with pytest.raises(MeasureError, match="decided early at every strobe"):
        loop.decision_threshold([-30e-12, -20e-12], [1, 1])
