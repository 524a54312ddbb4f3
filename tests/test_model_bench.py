# ----------------------------------------------------------------------------
# test_model_bench.py   Figures of the model bench from run summaries
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

OUT_PERIOD = 1 / 3.2e9


def relock_trace(step_at, settle_at, jump, slips_at=None):
    times = np.arange(0, 3e-6, 5e-9)
    errors = np.full_like(times, 10e-12)
    moving = (times >= step_at) & (times < settle_at)
    errors[moving] += jump * (1 - (times[moving] - step_at) / (settle_at - step_at))
    slips = np.zeros_like(times)
    if slips_at is not None:
        slips[np.searchsorted(times, slips_at)] = 1
    return times, errors, slips


# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------

def test_ramp_time_at_one_percent_a_microsecond():
    # 1% a microsecond of the present input: 0.8 to 1.2 GHz is ln(1.5) / 0.01 us
    assert bench.ramp_time(0.8e9, 1.2e9) == pytest.approx(40.55e-6, rel=1e-3)
    assert bench.ramp_time(1.2e9, 0.8e9, 2.0) == pytest.approx(20.27e-6, rel=1e-3)


def test_drift_scenario_goes_up_and_back():
    chosen, (start, stop) = bench.drift_scenario()
    ramps = [event for event in chosen["events"] if "ramp_pct_per_us" in event]
    assert [event["until_hz"] for event in ramps] == [1.2e9, 0.8e9]
    assert ramps[0]["ramp_pct_per_us"] == 1.0 and ramps[1]["ramp_pct_per_us"] == -1.0
    assert chosen["f_in_hz"] == 0.8e9 and stop == chosen["stop_s"] and stop - start > 81e-6


def test_start_phases_and_steps():
    phases = {bench.cold_scenario(0.8e9, k)["ring_phase"] for k in range(bench.START_PHASES)}
    assert len(phases) == 8 and max(phases) < 1
    chosen, step_at = bench.relock_scenario(1.2e9, -1)
    assert {"t_s": step_at, "phase_step_s": -100e-12} in chosen["events"]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_drift_error_is_the_largest_either_side():
    t = np.linspace(0, 10e-6, 11)
    f_in = np.full_like(t, 1e9)
    for sign in (1, -1):
        f_free = 4e9 * (1 + sign * np.array([0, 0.001, 0.003, 0.002, 0, 0, 0, 0, 0, 0, 0]))
        summary = {"trace": {"t_s": t, "f_free_hz": f_free, "f_in_hz": f_in, "lock": np.ones_like(t)}}
        assert bench.drift_error(summary, (0, 10e-6)) == pytest.approx(0.3)
        # outside the window the error is not counted
        assert bench.drift_error(summary, (4e-6, 10e-6)) == pytest.approx(0.0)


def test_drift_error_none_when_lock_falls():
    t = np.linspace(0, 1e-6, 5)
    summary = {"trace": {"t_s": t, "f_free_hz": np.full(5, 4e9), "f_in_hz": np.full(5, 1e9),
                         "lock": [1, 1, 0, 1, 1]}}
    assert bench.drift_error(summary, (0, 1e-6)) is None


def test_relock_time_known_answer():
    step_at = 1e-6
    times, errors, slips = relock_trace(step_at, step_at + 80e-9, 100e-12)
    found = bench.relock_time(times, errors, slips, step_at, OUT_PERIOD)
    # the error falls linearly from 100 ps over 80 ns, so it is within 5 ps from 76 ns on,
    # first read at the end of the period that starts at 80 ns
    assert found == pytest.approx(85e-9, abs=1e-12)
    times, errors, slips = relock_trace(step_at, step_at + 80e-9, 50e-12)
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD) == pytest.approx(80e-9, abs=1e-12)


def test_relock_fails_on_a_slip_or_no_return():
    step_at = 1e-6
    times, errors, slips = relock_trace(step_at, step_at + 40e-9, 30e-12, slips_at=step_at + 10e-9)
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD) is None
    times, errors, slips = relock_trace(step_at, 10, 30e-12)
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD) is None


def test_relock_at_the_adjacent_point_is_no_slip():
    step_at = 1e-6
    times, errors, slips = relock_trace(step_at, step_at + 20e-9, 30e-12, slips_at=step_at + 10e-9)
    swaps = (times >= step_at + 10e-9).astype(int)
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD, swaps) == pytest.approx(25e-9, abs=1e-12)
    # without the swap the same count is a slip
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD, np.zeros_like(times)) is None
    slips[np.searchsorted(times, step_at + 15e-9)] = 1
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD, swaps) is None


def test_relock_count_one_high_then_one_low_is_no_slip():
    step_at = 1e-6
    times, errors, slips = relock_trace(step_at, step_at + 20e-9, 30e-12)
    first = np.searchsorted(times, step_at)
    slips[first], slips[first + 1] = 1, -1
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD) == pytest.approx(25e-9, abs=1e-12)
    # a second high read leaves a net count, which is a slip
    slips[first + 2] = 1
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD) is None


def test_relock_reads_a_phase_wrapped_by_a_whole_period():
    step_at = 1e-6
    times, errors, slips = relock_trace(step_at, step_at + 20e-9, 0.0)
    errors[times >= step_at + 20e-9] += OUT_PERIOD
    assert bench.relock_time(times, errors, slips, step_at, OUT_PERIOD) == pytest.approx(5e-9, abs=1e-12)


def test_worst_in_either_order_and_none_first():
    assert bench.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert bench.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert bench.worst({"a": 1.0, "b": None}) == ("b", None)
    with pytest.raises(bench.ModelBenchError):
        bench.worst({})


def test_lock_time_from_release():
    assert bench.lock_time({"lock_time_s": 2e-6}) == pytest.approx(2e-6)
    assert bench.lock_time({"lock_time_s": None}) is None
    with pytest.raises(bench.ModelBenchError):
        bench.lock_time({"lock_time_s": -1e-9})
    with pytest.raises(bench.ModelBenchError):
        bench.lock_time({"lock": 1e-6})


def test_garbled_traces_fail():
    with pytest.raises(bench.ModelBenchError):
        bench.trace_arrays({"trace": {"t_s": [0, 1], "phase_error_s": [0]}}, ("t_s", "phase_error_s"))
    with pytest.raises(bench.ModelBenchError):
        bench.trace_arrays({"trace": {"t_s": [0, 1]}}, ("t_s", "slips"))
    with pytest.raises(bench.ModelBenchError):
        bench.trace_arrays({"trace": {"t_s": [0, np.nan]}}, ("t_s",))
    with pytest.raises((bench.ModelBenchError, ValueError)):
        bench.trace_arrays({"trace": {"t_s": ["0", "x"]}}, ("t_s",))


def test_relock_needs_lock_before_the_step():
    times, errors, slips = relock_trace(1e-6, 1.02e-6, 30e-12)
    summary = {"lock_time_s": 2e-6, "release_s": 20e-9,
               "trace": {"t_s": times, "phase_error_s": errors, "slips": slips, "out_swap": np.zeros_like(times)}}
    assert bench.relock_figure(summary, 1e-6, 0.8e9) is None
    summary["lock_time_s"] = 0.5e-6
    assert bench.relock_figure(summary, 1e-6, 0.8e9) == pytest.approx(25e-9, abs=1e-12)


# ----------------------------------------------------------------------------
# Loop bench against the model
# ----------------------------------------------------------------------------

def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_step_response_and_model_error():
    loop = loop_bench()
    period = 1.25e-9
    inputs = np.arange(40) * period + 0.2e-9
    step_at = inputs[16]
    inputs[16:] += 100e-12
    lag = np.where(np.arange(40) >= 16, 100e-12 * (1 - 0.5 ** (np.arange(40) - 15)), 0.0)
    ring4 = np.arange(40) * period + 0.2e-9 + 600e-12 + lag
    response = loop.step_response(inputs, ring4, step_at, period, before=8, after=20)
    # ring4 lags the moved input by 100 ps halved each cycle
    assert response[0] == pytest.approx(-50e-12, abs=1e-15)
    assert response[1] == pytest.approx(-25e-12, abs=1e-15)
    assert abs(response[-1]) < 1e-15
    faster = loop.step_response(inputs, np.arange(40) * period + 0.2e-9 + 600e-12
                                + np.where(np.arange(40) >= 16, 100e-12, 0.0), step_at, period, 8, 20)
    assert loop.model_error(response, faster, 100e-12) == pytest.approx(50.0)
    assert loop.model_error(faster, response, -100e-12) == pytest.approx(50.0)
    with pytest.raises(Exception):
        loop.model_error(response[:5], faster, 100e-12)
    with pytest.raises(Exception):
        loop.step_response(inputs[:20], ring4, step_at, period, before=8, after=20)
