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


def save(path, time, columns):
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=" ".join(["time"] + list(columns)), comments="", fmt="%.9e")


@pytest.fixture(scope="module")
def case():
    return loop.CASES[1]


# ----------------------------------------------------------------------------
# Whole loop
# ----------------------------------------------------------------------------

def write_run(path, case, jump, start_error=0.4, slow=0.0):
    """A locked run whose ck0 moves by jump at the input step (the step itself is 100 ps).

    Before injection ck0 sits start_error of an output period late, and it reaches its
    settled phase over two input cycles after injection starts. slow lengthens every
    output period by that share.
    """
    time = np.arange(0, case.t_stop, STEP)
    late = time >= case.t_step
    out_period = case.period / 4 * (1 + slow)
    shift = np.where(late, loop.STEP_S, 0.0)
    columns = {"v(src)": square(time - shift, case.period, 0.2e-9)}
    # the ring moves to its new phase over two input cycles, as a relock does
    ring_shift = jump * np.clip((time - case.t_step) / (2 * case.period), 0.0, 1.0)
    inject = case.t_inject
    ring_shift = ring_shift + start_error * out_period * (1 - np.clip((time - inject) / (2 * case.period), 0.0, 1.0))
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        columns[f"v({name})"] = square(time - ring_shift, out_period, 0.23e-9 + index * out_period / 4)
    columns[loop.PHASE_NODE] = columns["v(ck0)"]
    columns["v(ck_ring4)"] = square(time - ring_shift, 4 * out_period, 0.23e-9)
    columns["v(inj_en)"] = np.where(time > inject, VDD, 0.0)
    columns["v(out_swap)"] = np.zeros_like(time)
    save(path, time, columns)


def test_following_the_step_is_locked(case, tmp_path):
    write_run(tmp_path / "run.txt", case, loop.STEP_S)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["locked"] == 1
    assert figures["step_move_ps"] == pytest.approx(0, abs=0.05)
    assert figures["lock_slips"] == 0 and figures["relock_slips"] == 0
    assert figures["dj_pp_ps"] < 0.05
    assert figures["period_error"] < 1e-5


def test_whole_loop_off_frequency_fails_its_period(case, tmp_path):
    # 2% slow in every output period: the fitted period shows it where the TIE cannot
    write_run(tmp_path / "run.txt", case, loop.STEP_S, slow=0.02)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["dj_pp_ps"] < 0.05
    assert figures["period_error"] == pytest.approx(0.02, rel=0.01)
    assert figures["locked"] == 0


def test_start_error_is_read_against_the_settled_phase(case, tmp_path):
    write_run(tmp_path / "run.txt", case, loop.STEP_S, start_error=0.4)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["start_error_pct"] == pytest.approx(40, abs=0.1)
    write_run(tmp_path / "run.txt", case, loop.STEP_S, start_error=-0.35)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["start_error_pct"] == pytest.approx(-35, abs=0.1)
    assert figures["start_ok"] == 1


def test_free_phase_reads_the_ring_before_injection(case, tmp_path):
    # the ring runs 0.23 ns after the input edges, 40% of an output period late before injection
    write_run(tmp_path / "run.txt", case, loop.STEP_S, start_error=0.4)
    out_period = case.period / 4
    expected = (0.03e-9 + 0.4 * out_period) % out_period
    wave = loop.measure.read_wrdata(tmp_path / "run.txt")
    assert loop.free_phase(case, wave, VDD) == pytest.approx(expected, abs=0.1e-12)


def test_start_near_the_lock_point_is_not_lock(case, tmp_path):
    # a run that starts 10% from its lock point has not shown pull-in from 30%
    write_run(tmp_path / "run.txt", case, loop.STEP_S, start_error=0.1)
    figures = loop.evaluate(case, tmp_path / "run.txt", VDD)
    assert figures["start_ok"] == 0
    assert figures["locked"] == 0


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


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

def test_input_delay_aims_from_the_settled_phase():
    period = 200e-12
    # free-running 150 ps, settled 20 ps: a delay d gives 150 - d = 20 + 100 (mod 200)
    assert loop.input_delay(150e-12, 20e-12, period, 0.5) == pytest.approx(30e-12)
    # the other order of the same two phases wraps round
    assert loop.input_delay(20e-12, 150e-12, period, 0.5) == pytest.approx(170e-12)
    assert loop.input_delay(150e-12, 20e-12, period) == pytest.approx(130e-12)
    assert 0 <= loop.input_delay(0.0, 0.0, period) < period


def write_settled(path, case, delay):
    time = np.arange(0, 20 * case.period, STEP)
    save(path, time, {"v(src)": square(time, case.period, 0.2e-9),
                      loop.PHASE_NODE: square(time, case.period / 4, 0.2e-9 + delay)})


def test_settled_phase_reads_stage_0(case, tmp_path):
    write_settled(tmp_path / "run.txt", case, 30e-12)
    wave = loop.measure.read_wrdata(tmp_path / "run.txt")
    assert loop.settled_phase(case, wave, VDD) == pytest.approx(30e-12, abs=0.1e-12)
    write_settled(tmp_path / "run.txt", case, 70e-12)
    wave = loop.measure.read_wrdata(tmp_path / "run.txt")
    assert loop.settled_phase(case, wave, VDD) == pytest.approx(70e-12, abs=0.1e-12)


def test_settled_phase_near_the_wrap(case, tmp_path):
    # a phase just under a period must not average with its neighbours into the middle
    out_period = case.period / 4
    write_settled(tmp_path / "run.txt", case, out_period - 1e-12)
    value = loop.settled_phase(case, loop.measure.read_wrdata(tmp_path / "run.txt"), VDD)
    assert min(value, out_period - value) == pytest.approx(1e-12, abs=0.2e-12)


def test_phase_between_two_codes_takes_the_shorter_arc():
    period = 200e-12
    assert loop.phase_at((100, 200), (40e-12, 60e-12), 150, period) == pytest.approx(50e-12)
    assert loop.phase_at((200, 100), (60e-12, 40e-12), 125, period) == pytest.approx(45e-12)
    # across the wrap: 190 ps and 10 ps are 20 ps apart, not 180
    assert loop.phase_at((100, 200), (190e-12, 10e-12), 150, period) == pytest.approx(0.0, abs=1e-18) or \
        loop.phase_at((100, 200), (190e-12, 10e-12), 150, period) == pytest.approx(period)
    assert loop.phase_at((100, 200), (190e-12, 10e-12), 125, period) == pytest.approx(195e-12)
    with pytest.raises(MeasureError):
        loop.phase_at((100, 100), (0.0, 1e-12), 100, period)


def test_wrap_folds_into_half_periods():
    assert loop.wrap(0.6, 1.0) == pytest.approx(-0.4)
    assert loop.wrap(-0.6, 1.0) == pytest.approx(0.4)
    assert loop.wrap(0.2, 1.0) == pytest.approx(0.2)


def test_core_state_renames_the_clock_core_nodes():
    state = {"xcore.xring.xdac.pbias": 0.38, "xcore.xring.xdac.pbias_lo": 0.33,
             "xcore.xring.xdac.nbias": 0.29, "xcore.xring.vtop": 0.48, "xcore.s0p": 0.1, "ck0": 0.7}
    core = loop.core_state(state)
    assert core == {"xtop.xcore.xring.xdac.pbias": 0.38, "xtop.xcore.xring.xdac.pbias_lo": 0.33,
                    "xtop.xcore.xring.xdac.nbias": 0.29, "xtop.xcore.xring.vtop": 0.48, "xtop.xcore.s0p": 0.1}


def test_core_state_without_the_dac_biases_fails():
    with pytest.raises(MeasureError, match="vtop"):
        loop.core_state({"xcore.xring.xdac.pbias": 0.38, "xcore.xring.xdac.pbias_lo": 0.33,
                         "xcore.xring.xdac.nbias": 0.29})


# ----------------------------------------------------------------------------
# Runs started in lock
# ----------------------------------------------------------------------------

INJECT = loop.RELEASE_S


def write_check(path, case, codes, jitter=0.0, slip=0, slow=0.0, stop_cycles=12.5, swap_at=None, polarity=0):
    """A run started in lock at INJECT.

    ck90 has one edge late by jitter; ck_ring4 gains slip cycles in ten input cycles; every
    output period is longer by the share slow. The DAC pins step through codes, one code each
    ck_ref4 cycle from half an input cycle after injection.
    """
    time = np.arange(0, INJECT + stop_cycles * case.period, STEP)
    out_period = case.period / 4 * (1 + slow)
    columns = {"v(src)": square(time, case.period, 0.2e-9), "v(inj_en)": np.where(time > INJECT, VDD, 0.0)}
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = 0.23e-9 + index * out_period / 4
        wave = square(time, out_period, delay)
        if name == "ck90" and jitter:
            # one edge, inside the window, late by jitter
            late = INJECT + 5 * case.period + delay % out_period
            moved = square(time - jitter, out_period, delay)
            window = (time > late - out_period / 2) & (time < late + out_period / 2)
            wave = np.where(window, moved, wave)
        columns[f"v({name})"] = wave
    columns[loop.PHASE_NODE] = columns["v(ck0)"]
    columns["v(ck_ring4)"] = square(time, case.period / (1 + slip / 10), 0.23e-9)
    index = np.clip(np.floor((time - INJECT - case.period / 2) / (4 * case.period)).astype(int), 0, len(codes) - 1)
    code = np.asarray(codes)[index]
    for k in range(10):
        columns[f"v(dac{k})"] = VDD * ((code >> k) & 1)
    columns["v(out_swap)"] = np.where(time > swap_at, VDD, 0.0) if swap_at else np.zeros_like(time)
    columns["v(bb_polarity)"] = np.full_like(time, VDD * polarity)
    # strobes every four input cycles from two cycles after injection
    columns[loop.STROBE_NODE] = square(time, 4 * case.period, INJECT + 2 * case.period + 0.1e-9, duty=0.1) \
        * (time > INJECT)
    columns["i(vdd)"] = np.full_like(time, -1e-3)
    save(path, time, columns)


def test_check_run_known_answer(case, tmp_path):
    write_check(tmp_path / "check.txt", case, [600, 599, 598, 597], jitter=1.5e-12)
    figures = loop.evaluate_check(case, tmp_path / "check.txt", VDD)
    assert figures["slips"] == 0
    assert figures["dj_name"] == "ck90"
    assert figures["dj_pp_ps"] == pytest.approx(1.5, abs=0.1)
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-6)
    # the window ends twelve input cycles after injection, in the third ck_ref4 cycle
    assert figures["dac_start"] == 600 and figures["dac_end"] == 598
    assert figures["check_ok"] == 1


def test_check_run_counts_a_slip_exactly(case, tmp_path):
    # ck_ring4 gains one cycle in ten input cycles, so the window of ten counts one
    write_check(tmp_path / "check.txt", case, [600], slip=1)
    figures = loop.evaluate_check(case, tmp_path / "check.txt", VDD)
    assert figures["slips"] == 1
    assert figures["check_ok"] == 0


def test_check_run_with_a_negated_slip_fails(case, tmp_path):
    # ck_ring4 loses a cycle: the count goes the other way and must fail as well
    write_check(tmp_path / "check.txt", case, [600], slip=-1)
    figures = loop.evaluate_check(case, tmp_path / "check.txt", VDD)
    assert figures["slips"] == -1
    assert figures["check_ok"] == 0


def test_check_run_of_a_ring_2pct_off_fails(case, tmp_path):
    # every output 2% slow: its own TIE is flat, but the mean period is off and must fail
    write_check(tmp_path / "check.txt", case, [600], slow=0.02)
    figures = loop.evaluate_check(case, tmp_path / "check.txt", VDD)
    assert figures["dj_pp_ps"] < 0.05
    assert figures["period_error"] == pytest.approx(0.02, rel=0.01)
    assert figures["check_ok"] == 0
    results = {case.name: {"checks": [figures]}}
    assert loop.jitter_figure(results) is None


def test_check_run_with_a_swap_fails(case, tmp_path):
    write_check(tmp_path / "check.txt", case, [600], swap_at=INJECT + 4.5 * case.period)
    figures = loop.evaluate_check(case, tmp_path / "check.txt", VDD)
    assert figures["swaps"] == 1
    assert figures["check_ok"] == 0


def test_check_run_too_short_fails(case, tmp_path):
    write_check(tmp_path / "check.txt", case, [600], stop_cycles=9)
    with pytest.raises(MeasureError):
        loop.evaluate_check(case, tmp_path / "check.txt", VDD)


def zero_probe(zero, runs):
    """A probe whose sign runs rise below zero and fall above it, recording every code run."""
    def probe(code):
        runs.append(code)
        return int(np.sign(zero - code))
    return probe


def test_zero_between_the_presets_is_bisected():
    runs = []
    low, high = loop.find_zero({745: +1, 831: -1}, zero_probe(790.5, runs), 43, 8)
    assert low < 790.5 < high and high - low <= 8
    assert len(runs) == 4


def test_zero_below_both_presets_is_probed_then_bisected():
    # at ss both presets fall: one probe a preset offset further down closes the bracket
    runs = []
    low, high = loop.find_zero({745: -1, 831: -1}, zero_probe(717.5, runs), 43, 8)
    assert runs[0] == 702
    assert low < 717.5 < high and high - low <= 8


def test_zero_beyond_every_probe_is_not_found():
    runs = []
    assert loop.find_zero({745: -1, 831: -1}, zero_probe(500.5, runs), 43, 8) is None
    assert runs == [702, 659, 616]


def test_presets_the_wrong_way_round_give_no_zero():
    runs = []
    assert loop.find_zero({745: -1, 831: +1}, zero_probe(790.5, runs), 43, 8) is None
    assert runs == []


def test_a_sign_run_that_holds_is_the_zero():
    # bisection lands on code 788 exactly, where the run holds
    assert loop.find_zero({745: +1, 831: -1}, zero_probe(788, []), 43, 8) == (788, 788)
    assert loop.find_zero({745: 0, 831: -1}, zero_probe(745, []), 43, 8) == (745, 745)


def test_direction_of_a_sign_run():
    assert loop.direction({"judged_from": 745, "dac_end": 743}) == -1
    assert loop.direction({"judged_from": 745, "dac_end": 746}) == +1
    assert loop.direction({"judged_from": 745, "dac_end": 745}) == 0


def test_jitter_figure_of_one_kind():
    reference = {"slips": 0, "period_error": 1e-6, "dj_pp_ps": 1.2}
    duty = {"slips": 0, "period_error": 1e-6, "dj_pp_ps": 2.0, "kind": "duty"}
    zero = {"slips": 0, "period_error": 1e-6, "dj_pp_ps": 6.3, "kind": "zero"}
    whole = {"lock_slips": 0, "period_error": 1e-6, "jitter_swaps": 0, "dj_pp_ps": 1.9}
    results = {"a": {"checks": [reference, duty, zero], "whole": whole}}
    assert loop.jitter_figure(results) == 6.3
    assert loop.jitter_figure(results, "duty") == 2.0
    assert loop.jitter_figure(results, "zero") == 6.3
    assert loop.jitter_figure({"a": {"checks": [reference], "whole": whole}}, "zero") is None


def test_other_input_swaps_the_duty():
    other = loop.other_input(loop.CASES[1])
    assert (other.name, other.f_in, other.duty) == ("f1p2_d40", 1.2e9, 0.4)


def test_jitter_figure_is_the_largest_of_every_run():
    good = {"slips": 0, "period_error": 1e-6, "dj_pp_ps": 1.2}
    worse = {"slips": 0, "period_error": 1e-6, "dj_pp_ps": 2.5}
    whole = {"lock_slips": 0, "period_error": 1e-6, "jitter_swaps": 0, "dj_pp_ps": 1.9}
    assert loop.jitter_figure({"a": {"checks": [good], "whole": whole}, "b": {"checks": [worse]}}) == 2.5
    assert loop.jitter_figure({"a": {"checks": [worse], "whole": whole}, "b": {"checks": [good]}}) == 2.5
    whole_bad = dict(whole, jitter_swaps=1)
    assert loop.jitter_figure({"a": {"checks": [good], "whole": whole_bad}}) is None


def test_dac_codes_read_every_bit(tmp_path, case):
    write_check(tmp_path / "check.txt", case, [0b1000000001, 0b0111111110])
    wave = loop.measure.read_wrdata(tmp_path / "check.txt")
    codes = loop.dac_codes(wave, np.array([INJECT + 0.1e-9, INJECT + 5 * case.period]), VDD)
    assert list(codes) == [0b1000000001, 0b0111111110]


def test_dac_codes_need_every_pin():
    with pytest.raises(MeasureError):
        loop.dac_codes({"time": np.arange(3.0), "v(dac0)": np.zeros(3)}, np.array([1.0]), VDD)


def test_injection_start_once(case, tmp_path):
    write_check(tmp_path / "check.txt", case, [600])
    wave = loop.measure.read_wrdata(tmp_path / "check.txt")
    assert loop.injection_edge(wave, VDD, "run") == pytest.approx(INJECT, abs=2e-12)


def test_injection_start_leaves_out_the_preset_glitch(case):
    time = np.arange(0, 2e-9, STEP)
    glitch = np.where((time > 8e-12) & (time < 14e-12), VDD, 0.0)
    enable = np.where(time > INJECT, VDD, 0.0)
    wave = {"time": time, "v(inj_en)": glitch + enable}
    assert loop.injection_edge(wave, VDD, "run") == pytest.approx(INJECT, abs=2e-12)
    twice = np.where((time > 1.5e-9) & (time < 1.6e-9), 0.0, glitch + enable)
    with pytest.raises(MeasureError, match="rose 2 times"):
        loop.injection_edge({"time": time, "v(inj_en)": twice}, VDD, "run")


# ----------------------------------------------------------------------------
# Sign runs
# ----------------------------------------------------------------------------

def test_sign_run_is_judged_after_its_first_decision(case, tmp_path):
    # codes change at 4.5 and 8.5 input cycles; the second strobe, at about 6 cycles,
    # sees 621 after a wrong first decision, and the code then falls to 620
    write_check(tmp_path / "sign.txt", case, [620, 621, 620], polarity=1)
    figures = loop.evaluate_sign(case, tmp_path / "sign.txt", VDD)
    assert figures["preset"] == 620 and figures["judged_from"] == 621 and figures["dac_end"] == 620
    assert figures["polarity"] == 1 and figures["slips"] == 0
    assert loop.sign_ok(figures, +0.005) == 1
    assert loop.sign_ok(figures, -0.005) == 0


def test_sign_run_too_short_fails(case, tmp_path):
    write_check(tmp_path / "sign.txt", case, [620], stop_cycles=10.5)
    with pytest.raises(MeasureError, match="before its window"):
        loop.evaluate_sign(case, tmp_path / "sign.txt", VDD)


def test_sign_run_reads_its_codes_and_lock_point(case, tmp_path):
    write_check(tmp_path / "sign.txt", case, [620, 619, 618], polarity=1)
    figures = loop.evaluate_sign(case, tmp_path / "sign.txt", VDD)
    assert figures["preset"] == 620 and figures["dac_end"] == 618
    assert figures["polarity"] == 1 and figures["slips"] == 0
    assert loop.sign_ok(figures, +0.005) == 1
    assert loop.sign_ok(figures, -0.005) == 0


def test_sign_of_the_correction():
    assert loop.sign_ok({"judged_from": 600, "slips": 0, "dac_end": 598}, +0.005) == 1
    assert loop.sign_ok({"judged_from": 600, "slips": 0, "dac_end": 602}, +0.005) == 0
    assert loop.sign_ok({"judged_from": 600, "slips": 0, "dac_end": 600}, +0.005) == 0
    assert loop.sign_ok({"judged_from": 600, "slips": 0, "dac_end": 602}, -0.005) == 1
    assert loop.sign_ok({"judged_from": 600, "slips": 0, "dac_end": 600}, -0.005) == 0
    assert loop.sign_ok({"judged_from": 600, "slips": -1, "dac_end": 598}, +0.005) == 0
    assert loop.sign_ok({"judged_from": 600, "slips": 1, "dac_end": 602}, -0.005) == 0


def test_circular_mean_across_the_wrap():
    assert loop.circular_mean([199e-12, 1e-12], 200e-12) in (pytest.approx(0.0, abs=1e-15),
                                                              pytest.approx(200e-12))
    assert loop.circular_mean([10e-12, 30e-12], 200e-12) == pytest.approx(20e-12)


def test_static_pins_are_held_instead_of_driven():
    include = ROOT / "benches" / "logic_cosim.inc"
    held = loop.hold_static(include.read_text(), 0b10110)
    assert "Rdr_ring_en dr_ring_en ring_en_logic 1k" in held and "Vhold_ring_en ring_en 0 {vdd}" in held
    assert "Rdr_ring_en dr_ring_en ring_en 1k" not in held
    for bit, level in enumerate((0, 1, 1, 0, 1)):
        assert f"Vhold_band{bit} band{bit} 0 {{vdd*{level}}}" in held
        assert f"Rdr_band{bit} dr_band{bit} band{bit}_logic 1k" in held
    assert "Rdr_dac0 dr_dac0 dac0 1k" in held


def test_static_hold_needs_the_logic_lines():
    with pytest.raises(loop.spice.SpiceError):
        loop.hold_static("Rdr_inj_en dr_inj_en inj_en 1k\n", 5)


def test_sign_runs_at_two_lock_points_share_one():
    period = 200e-12
    slow = {"settled": 30e-12, "polarity": 1}
    assert loop.same_lock_point({"slow": slow, "fast": {"settled": 34e-12, "polarity": 1}}, period) == \
        pytest.approx(34e-12)
    assert loop.same_lock_point({"slow": slow, "fast": {"settled": 134e-12, "polarity": 0}}, period) == \
        pytest.approx(34e-12)
    assert loop.same_lock_point({"slow": slow, "fast": {"settled": 190e-12, "polarity": 0}}, period) == \
        pytest.approx(90e-12)


# ----------------------------------------------------------------------------
# Model on the whole loop's step
# ----------------------------------------------------------------------------

PULSE_DELAY = 300e-12
GATE_ZERO = 5                # input crossing that starts a period skipping slot 3


def gated_wave(case, ring4_delay, dac=0, pulses=True, doubled=False):
    """A whole-loop run at 2 ps steps whose pulses follow every input crossing after injection.

    bb_gate skips slots 3 and 12 of sixteen counted from crossing GATE_ZERO, and
    ck_ring4 holds ring4_delay against the input throughout.
    """
    time = np.arange(0, case.t_stop, 2e-12)
    shift = np.where(time >= case.t_step, loop.STEP_S, 0.0)
    wave = {"time": time, "v(src)": square(time - shift, case.period, 0.2e-9, case.duty)}
    rises = loop.measure.crossings(time, wave["v(src)"], VDD / 2, "rise")
    falls = loop.measure.crossings(time, wave["v(src)"], VDD / 2, "fall")
    crossings = np.sort(np.concatenate([rises, falls]))
    pulse = np.zeros_like(time)
    for index, at in enumerate(crossings):
        if at < case.t_inject or ((index - GATE_ZERO) % 16 in (3, 12)):
            continue
        for centre in (at + PULSE_DELAY, at + PULSE_DELAY + 100e-12)[:1 + doubled]:
            pulse[np.abs(time - centre) < 20e-12] = VDD
    wave["v(xtop.pulse)"] = pulse if pulses else np.zeros_like(time)
    wave["v(ck_ring4)"] = square(time - shift, case.period, 0.2e-9 + ring4_delay)
    wave["v(inj_en)"] = np.where(time > case.t_inject, VDD, 0.0)
    wave["v(out_swap)"] = np.zeros_like(time)
    for k in range(10):
        wave[f"v(dac{k})"] = np.full_like(time, VDD * ((dac >> k) & 1))
    return wave, crossings, falls


def test_strobe_grid_reads_the_skipped_slots():
    case = loop.CASES[0]
    wave, crossings, falls = gated_wave(case, 0.5e-9)
    before = loop.moved_from(case)
    grid = loop.strobe_grid(wave, VDD, before)
    starts = [j for j in range(GATE_ZERO, crossings.size, 16) if j + 12 < crossings.size and crossings[j + 12] < before]
    assert grid.zero == starts[-1]
    assert grid.delay == pytest.approx(PULSE_DELAY, abs=2e-12)
    assert grid.falls == bool(np.isin(crossings[GATE_ZERO], falls))
    with pytest.raises(MeasureError):
        loop.strobe_grid(gated_wave(case, 0.5e-9, pulses=False)[0], VDD, before)
    with pytest.raises(MeasureError):
        loop.strobe_grid(gated_wave(case, 0.5e-9, doubled=True)[0], VDD, before)


def test_model_reads_its_ring_where_the_transistor_run_does():
    from model.params import Params

    case = loop.CASES[0]
    params = Params.typed("tt")
    aim = 4 * case.f_in * (1 + params.zero_correction_pct / 100)
    band, dac = min(((b, d) for b in range(32) for d in range(0, 1024, 4)),
                    key=lambda key: abs(params.f_free_hz(*key) - aim))
    dcc = round(params.dcc_centre_code + (0.5 - case.duty) / (params.dcc_step_s * case.f_in))
    for delay in (0.2e-9, 0.9e-9):
        wave, _, _ = gated_wave(case, delay, dac)
        inputs = loop.measure.crossings(wave["time"], wave["v(src)"], VDD / 2, "rise")
        step_at = inputs[inputs >= loop.moved_from(case)][0]
        ring4 = loop.model_run(params, case, wave, VDD, band, dcc, 0.0)
        transistor = loop.measure.crossings(wave["time"], wave["v(ck_ring4)"], VDD / 2, "rise")
        assert loop.ring_before(inputs, ring4, step_at, case.period) == \
            pytest.approx(loop.ring_before(inputs, transistor, step_at, case.period), abs=0.5e-12)
