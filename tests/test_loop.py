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


def test_settled_phase_reads_ck0_as_presented(case, tmp_path):
    # the acquisition run drives out_swap from the logic, so bb_polarity is not added again
    write_settled(tmp_path / "acquire.txt", case, 30e-12, polarity=True)
    assert loop.settled_phase(case, tmp_path / "acquire.txt", VDD) == pytest.approx(30e-12, abs=0.1e-12)
    write_settled(tmp_path / "acquire.txt", case, 70e-12, polarity=False)
    assert loop.settled_phase(case, tmp_path / "acquire.txt", VDD) == pytest.approx(70e-12, abs=0.1e-12)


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


# acquisition at ss, 1.2 GHz input (hand run of the loop bench): the code circles the zero
SS_CODES = [414, 350, 382, 414, 398, 382, 366, 374, 382, 390, 398, 406, 402, 398, 394, 390, 386,
            388, 390, 392, 394, 396, 398]


def test_turning_points_of_the_acquisition():
    assert loop.turning_points(SS_CODES) == [1, 3, 6, 11, 16]
    assert loop.turning_points([500, 501, 502, 503]) == []


def test_acquired_zero_is_the_mean_over_the_last_cycle():
    # from the minimum at 366 to the minimum at 386
    assert loop.acquired_zero(SS_CODES) == pytest.approx(np.mean(SS_CODES[6:16]))
    assert loop.acquired_zero(SS_CODES) == pytest.approx(390.0)


def test_acquired_zero_takes_the_latest_cycle():
    # turning points at 532, 500, 516 and 504: the last cycle runs from 500 to 504
    codes = [500, 532, 516, 500, 508, 516, 512, 508, 504, 508]
    assert loop.acquired_zero(codes) == pytest.approx(np.mean([500, 508, 516, 512, 508]))


def test_acquisition_with_coarse_last_cycle_fails():
    with pytest.raises(MeasureError, match="not settled"):
        loop.acquired_zero([414, 350, 382, 414, 398, 382, 366, 382, 398])


def test_acquisition_without_a_whole_cycle_fails():
    with pytest.raises(MeasureError, match="fewer than 3"):
        loop.acquired_zero([414, 350, 382, 414, 430, 446])


def test_dac_bias_renames_tuning_nodes():
    state = {node.removeprefix("xtop."): 0.3 + index / 10 for index, node in enumerate(loop.DAC_BIAS_NODES)}
    bias = loop.dac_bias(state)
    assert list(bias) == list(loop.DAC_BIAS_NODES)
    assert list(bias.values()) == pytest.approx([0.3, 0.4, 0.5])


def test_dac_bias_missing_node_fails():
    with pytest.raises(MeasureError):
        loop.dac_bias({"xcore.xring.xdac.pbias": 0.38})


def test_decision_codes_in_order_of_setting(case, tmp_path):
    # one code each ck_ref4 cycle from injection; repeats of a code count once
    write_check(tmp_path / "acquire.txt", case, [600, 536, 568, 568, 552], stop_cycles=20.5)
    codes = loop.decision_codes(case, tmp_path / "acquire.txt", VDD)
    assert list(codes) == [600, 536, 568, 552]


# ----------------------------------------------------------------------------
# Runs started in lock
# ----------------------------------------------------------------------------

def write_check(path, case, codes, jitter=0.0, slip=False, stop_cycles=12.5):
    """A run started in lock: ck90 has one edge late by jitter, ck_ring4 loses a cycle in ten if slip.

    The DAC pins step through codes, one code each ck_ref4 cycle after injection.
    """
    inject = 1.0e-9
    time = np.arange(0, inject + stop_cycles * case.period, STEP)
    out_period = case.period / 4
    columns = {"v(src)": square(time, case.period, 0.2e-9), "v(inj_en)": np.where(time > inject, VDD, 0.0)}
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = 0.23e-9 + index * out_period / 4
        wave = square(time, out_period, delay)
        if name == "ck90" and jitter:
            # one edge, inside the window, late by jitter
            late = inject + 5 * case.period + delay % out_period
            moved = square(time - jitter, out_period, delay)
            window = (time > late - out_period / 2) & (time < late + out_period / 2)
            wave = np.where(window, moved, wave)
        columns[f"v({name})"] = wave
    ring4 = square(time, case.period * (10 / 9 if slip else 1), 0.23e-9)
    columns["v(ck_ring4)"] = ring4
    index = np.clip(np.floor((time - inject) / (4 * case.period)).astype(int), 0, len(codes) - 1)
    code = np.asarray(codes)[index]
    for k in range(10):
        columns[f"v(dac{k})"] = VDD * ((code >> k) & 1)
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")


def test_check_run_known_answer(case, tmp_path):
    write_check(tmp_path / "check.txt", case, [600, 599, 598, 597], jitter=1.5e-12)
    figures = loop.evaluate_check(case, tmp_path / "check.txt", VDD)
    assert figures["slips"] == 0
    assert figures["dj_name"] == "ck90"
    assert figures["dj_pp_ps"] == pytest.approx(1.5, abs=0.1)
    # the window ends eleven input cycles after injection, in the third ck_ref4 cycle
    assert figures["dac_start"] == 600 and figures["dac_end"] == 598


def test_check_run_counts_a_slip(case, tmp_path):
    write_check(tmp_path / "check.txt", case, [600], slip=True)
    assert loop.evaluate_check(case, tmp_path / "check.txt", VDD)["slips"] != 0


def test_check_run_too_short_fails(case, tmp_path):
    write_check(tmp_path / "check.txt", case, [600], stop_cycles=9)
    with pytest.raises(MeasureError):
        loop.evaluate_check(case, tmp_path / "check.txt", VDD)


def test_dac_codes_read_every_bit(tmp_path, case):
    write_check(tmp_path / "check.txt", case, [0b1000000001, 0b0111111110])
    wave = loop.measure.read_wrdata(tmp_path / "check.txt")
    codes = loop.dac_codes(wave, np.array([1.1e-9, 1.0e-9 + 5 * case.period]), VDD)
    assert list(codes) == [0b1000000001, 0b0111111110]


def test_dac_codes_need_every_pin():
    with pytest.raises(MeasureError):
        loop.dac_codes({"time": np.arange(3.0), "v(dac0)": np.zeros(3)}, np.array([1.0]), VDD)


def test_sign_of_the_correction():
    assert loop.sign_ok(600, {"slips": 0, "dac_end": 598}, +0.005) == 1
    assert loop.sign_ok(600, {"slips": 0, "dac_end": 602}, +0.005) == 0
    assert loop.sign_ok(600, {"slips": 0, "dac_end": 600}, +0.005) == 0
    assert loop.sign_ok(600, {"slips": 0, "dac_end": 602}, -0.005) == 1
    assert loop.sign_ok(600, {"slips": 1, "dac_end": 598}, +0.005) == 0


def test_injection_start_once(case, tmp_path):
    write_check(tmp_path / "check.txt", case, [600])
    assert loop.injection_start(tmp_path / "check.txt", VDD) == pytest.approx(1.0e-9, abs=2e-12)
