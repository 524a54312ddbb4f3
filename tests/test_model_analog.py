# ----------------------------------------------------------------------------
# test_model_analog.py   Discrete-time analog stand-in for the logic
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from model.analog import Analog
from model.params import Params, ParamsError

F_IN = 1.0e9


def quiet(corner="tt", **changes):
    """Typed parameters without comparator noise, so every decision is exact."""
    return dataclasses.replace(Params.typed(corner), detector_noise_s=0.0, dcc_noise_v=0.0, **changes)


def codes(**changes):
    base = dict(band=21, dac=177, dcc_code=255, dcc_chop=0, dcc_trim=16, bb_trim=16,
                inj_en=1, ring_en=1, bb_sel=1, out_swap=0)
    base.update(changes)
    return base


def code_for(params, detuning, band=21):
    """DAC code and the map's detuning nearest a detuning from the zero-correction point."""
    aim = 4 * F_IN * (1 + params.zero_correction_pct / 100) * (1 + detuning)
    dac = min(range(1024), key=lambda d: abs(params.f_free_hz(band, d) - aim))
    return dac, params.f_free_hz(band, dac) / aim * (1 + detuning) - 1


def run(analog, count, **changes):
    t, senses = 0.0, []
    for _ in range(count):
        sense = analog.step(t, codes(**changes))
        senses.append(sense)
        t += sense.period_s
    return senses


# ----------------------------------------------------------------------------
# Free-running ring
# ----------------------------------------------------------------------------

def test_detuned_ring_drifts_by_its_detuning_every_pulse():
    params = quiet()
    dac, _ = code_for(params, 0.004)
    analog = Analog(params, F_IN, ring_phase=0.1)
    f_ring = params.f_free_hz(21, dac) / (1 + params.zero_correction_pct / 100)
    start = analog.phi
    run(analog, 10, dac=dac, inj_en=0)
    # 8 pulses a period, 2 ring cycles each
    assert analog.phi - start == pytest.approx(10 * 8 * 2 * (f_ring / (4 * F_IN) - 1), rel=1e-9)


def test_free_ring_slips_and_divider_edges():
    params = quiet()
    dac, detuning = code_for(params, 0.01)
    analog = Analog(params, F_IN)
    senses = run(analog, 200, dac=dac, inj_en=0)
    cycles = 200 * 16 * detuning
    assert sum(s.slips for s in senses) == pytest.approx(cycles, abs=1)
    edges = sum(len(s.ring4_edges) for s in senses)
    assert edges == pytest.approx(200 * 4 * (1 + detuning), abs=1)
    times = [e for s in senses for e in s.ring4_edges]
    assert all(b > a for a, b in zip(times, times[1:]))
    spacing = (times[-1] - times[0]) / (len(times) - 1)
    assert spacing == pytest.approx(4 / params.f_free_hz(21, dac) * (1 + params.zero_correction_pct / 100),
                                    rel=1e-6)


def test_edges_fall_inside_their_period():
    analog = Analog(quiet(), F_IN)
    t = 5e-6
    for _ in range(20):
        sense = analog.step(t, codes())
        assert all(t <= e < t + sense.period_s for e in sense.ring4_edges)
        t += sense.period_s


# ----------------------------------------------------------------------------
# Injection and detectors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, swap", [(0.0, 0), (0.5, 1)])
def test_ring_locks_at_either_point_and_out_swap_restores_ck0(start, swap):
    params = quiet()
    dac, _ = code_for(params, 0.0)
    analog = Analog(params, F_IN, ring_phase=analog_lock(params) + start + 0.05)
    senses = run(analog, 40, dac=dac, out_swap=swap)
    assert senses[-1].bb_polarity == swap
    assert abs(senses[-1].phase_error_s) < 0.2e-12
    assert sum(s.slips for s in senses) == 0


def analog_lock(params):
    return Analog(params, F_IN).lock_point


@pytest.mark.parametrize("start", [0.0, 0.5])
@pytest.mark.parametrize("detuning, early", [(0.003, 1), (-0.003, 0)])
def test_early_means_a_fast_ring_at_both_lock_points(start, detuning, early):
    params = quiet()
    dac, _ = code_for(params, detuning)
    analog = Analog(params, F_IN, ring_phase=analog_lock(params) + start)
    senses = run(analog, 20, dac=dac)
    assert [s.bb_cross ^ s.bb_polarity for s in senses[-6:]] == [early] * 6
    assert {s.bb_polarity for s in senses[-6:]} == {int(start > 0)}


def test_lock_point_follows_the_input():
    analog = Analog(quiet(), 0.8e9)
    assert analog.lock_point == pytest.approx(-0.0388, abs=5e-4)
    analog.set_input(f_in_hz=1.2e9)
    analog.step(0.0, codes())
    assert analog.lock_point == pytest.approx(-0.0803, abs=5e-4)


def test_detector_zero_moves_the_decision():
    dac, _ = code_for(quiet(), 0.001)
    fast = run(Analog(quiet(detector_zero_pct=0.0), F_IN), 20, dac=dac)[-1]
    assert fast.bb_cross ^ fast.bb_polarity == 1
    shifted = run(Analog(quiet(detector_zero_pct=0.2), F_IN), 20, dac=dac)[-1]
    assert shifted.bb_cross ^ shifted.bb_polarity == 0


@pytest.mark.parametrize("offset, trim, cross", [(0.5e-12, 16, 1), (-0.5e-12, 16, 0),
                                                  (0.5e-12, 22, 0), (-0.5e-12, 10, 1)])
def test_without_injection_the_comparator_sees_its_offset_and_trim(offset, trim, cross):
    analog = Analog(quiet(detector_offset_s=offset), F_IN, ring_phase=0.37)
    senses = run(analog, 8, inj_en=0, bb_trim=trim)
    assert {s.bb_cross for s in senses} == {cross}


def test_comparators_hold_when_not_clocked():
    params = quiet()
    dac, _ = code_for(params, 0.003)
    analog = Analog(params, F_IN)
    held = run(analog, 20, dac=dac)[-1]
    dac, _ = code_for(params, -0.003)
    assert {s.bb_cross for s in run(analog, 20, dac=dac, bb_sel=0)} == {held.bb_cross}


def test_phase_step_lengthens_its_period_and_relocks():
    params = quiet()
    dac, _ = code_for(params, 0.0)
    analog = Analog(params, F_IN, ring_phase=analog_lock(params))
    before = run(analog, 30, dac=dac)[-1]
    analog.set_input(phase_step_s=100e-12)
    after = run(analog, 30, dac=dac, out_swap=before.bb_polarity)
    assert after[0].period_s == pytest.approx(4 / F_IN + 100e-12, rel=1e-12)
    assert after[1].period_s == pytest.approx(4 / F_IN, rel=1e-12)
    # 100 ps is 0.4 ring cycles at 4 GHz, so the ring relocks at the other point
    assert after[-1].bb_polarity != before.bb_polarity
    assert abs(abs(after[-1].phase_error_s) - 125e-12) < 1e-12
    swapped = run(analog, 2, dac=dac, out_swap=after[-1].bb_polarity)
    assert abs(swapped[-1].phase_error_s) < 1e-12


def test_step_from_a_later_slot_leaves_the_earlier_pulses():
    params = quiet()
    dac, _ = code_for(params, 0.0)
    f_ring = params.f_free_hz(21, dac) / (1 + params.zero_correction_pct / 100)
    errors = {}
    for slot in (None, 1, 5):
        analog = Analog(params, F_IN, ring_phase=0.1)
        run(analog, 2, dac=dac, inj_en=0)
        if slot:
            analog.set_input(phase_step_s=100e-12, from_slot=slot)
        errors[slot] = run(analog, 1, dac=dac, inj_en=0)[0].cycle_errors_s
    # a free ring meets a delayed rising edge 100 ps of its own further on
    period = 1 / (4 * F_IN)
    moved = 100e-12 * f_ring * period

    def shift(a, b):
        return (b - a + period / 2) % period - period / 2

    assert moved == pytest.approx(100e-12, rel=0.01)
    assert errors[5][:3] == pytest.approx(errors[None][:3], abs=1e-15)
    assert shift(errors[None][3], errors[5][3]) == pytest.approx(moved, abs=1e-15)
    assert errors[1][0] == pytest.approx(errors[None][0], abs=1e-15)
    assert [shift(a, b) for a, b in zip(errors[None][1:], errors[1][1:])] == pytest.approx([moved] * 3, abs=1e-15)


def test_step_slot_out_of_the_period_fails():
    analog = Analog(quiet(), F_IN)
    for slot in (0, 8, True, 2.0):
        with pytest.raises(ParamsError):
            analog.set_input(phase_step_s=100e-12, from_slot=slot)
    analog.set_input(phase_step_s=50e-12, from_slot=3)
    with pytest.raises(ParamsError):
        analog.set_input(phase_step_s=50e-12, from_slot=5)


def test_divider_phase_places_the_first_ring4_edge():
    params = quiet()
    dac, _ = code_for(params, 0.002)
    f_ring = params.f_free_hz(21, dac) / (1 + params.zero_correction_pct / 100)
    first = {}
    for divider in (0.0, 1.0, 2.5):
        analog = Analog(params, F_IN, ring_phase=0.1, divider_phase=divider)
        first[divider] = run(analog, 1, dac=dac, inj_en=0)[0].ring4_edges[0]
    assert first[0.0] == pytest.approx(0.0, abs=1e-15)
    assert first[1.0] == pytest.approx(1 / f_ring, rel=1e-9)
    assert first[2.5] == pytest.approx(2.5 / f_ring, rel=1e-9)
    for divider in (-0.1, 4.0, float("nan"), True):
        with pytest.raises(ParamsError):
            Analog(params, F_IN, divider_phase=divider)


# ----------------------------------------------------------------------------
# Ring DAC and bias
# ----------------------------------------------------------------------------

def test_dac_latency_delays_the_frequency():
    for latency in (1, 3):
        analog = Analog(quiet(dac_latency=latency), F_IN)
        run(analog, 5, dac=100)
        senses = run(analog, 5, dac=900)
        moved = [s.f_free_hz > analog.params.f_free_hz(21, 500) for s in senses]
        assert moved.index(True) == latency - 1


def test_dac_settles_with_its_time_constant():
    params = quiet(dac_settle_s=2e-9)
    analog = Analog(params, F_IN)
    run(analog, 3, dac=100)
    sense = run(analog, 1, dac=900)[0]
    low, high = params.f_free_hz(21, 100), params.f_free_hz(21, 900)
    expected = high + (low - high) * math.exp(-sense.period_s / 2e-9)
    assert sense.f_free_hz == pytest.approx(expected, rel=1e-12)


def test_ring_waits_for_its_bias():
    params = quiet()
    analog = Analog(params, F_IN)
    off = run(analog, 3, ring_en=0, inj_en=0)
    assert all(s.ring4_edges == [] and s.f_free_hz == 0 for s in off)
    on = run(analog, 4, inj_en=0)
    share = on[-1].f_free_hz / params.f_free_hz(21, 177)
    assert share == pytest.approx(1 - math.exp(-16 / F_IN / params.ring_bias_settle_s), rel=1e-9)


# ----------------------------------------------------------------------------
# Duty path
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("chop", [0, 1])
def test_duty_comparator_follows_the_chopped_duty(chop):
    params = quiet()
    low = run(Analog(params, F_IN, duty=0.45), 3, dcc_chop=chop)[-1]
    high = run(Analog(params, F_IN, duty=0.55), 3, dcc_chop=chop)[-1]
    assert (low.dcc_cmp, high.dcc_cmp) == ((0, 1) if chop == 0 else (1, 0))


def test_duty_offset_is_not_chopped_and_trim_removes_it():
    params = quiet(dcc_offset_v=5e-3)
    centre = round(params.dcc_centre_code)
    straight = run(Analog(params, F_IN), 400, dcc_code=centre)[-1]
    crossed = run(Analog(params, F_IN), 400, dcc_code=centre, dcc_chop=1)[-1]
    assert straight.dcc_cmp == crossed.dcc_cmp == 1
    trimmed = run(Analog(params, F_IN), 400, dcc_code=centre, dcc_trim=16 + 6)[-1]
    assert trimmed.dcc_cmp == 0


def test_duty_detector_settles_first_order():
    params = quiet()
    analog = Analog(params, F_IN, duty=0.5)
    run(analog, 2, dcc_code=round(params.dcc_centre_code))
    start = analog.sense_v
    code = round(params.dcc_centre_code) + 40
    run(analog, 1, dcc_code=code)
    duty = 0.5 + (code - params.dcc_centre_code) * params.duty_step(F_IN)
    target = params.vdd * (2 * duty - 1)
    assert analog.sense_v == pytest.approx(target + (start - target) * math.exp(-4e-9 / params.duty_detector_tau_s))


# ----------------------------------------------------------------------------
# Bad codes and inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [dict(dac=1024), dict(band=-1), dict(inj_en=2), dict(bb_trim=32)])
def test_out_of_range_codes_fail(bad):
    with pytest.raises(ParamsError):
        Analog(quiet(), F_IN).step(0.0, codes(**bad))


def test_missing_code_fails():
    partial = codes()
    del partial["bb_trim"]
    with pytest.raises(ParamsError):
        Analog(quiet(), F_IN).step(0.0, partial)


@pytest.mark.parametrize("f_in, duty", [(0.0, 0.5), (1e9, 1.2), (math.nan, 0.5)])
def test_bad_inputs_fail(f_in, duty):
    with pytest.raises(ParamsError):
        Analog(quiet(), f_in, duty=duty)


# ----------------------------------------------------------------------------
# Closed loop around a stand-in integrator
# ----------------------------------------------------------------------------

def integrate(params, f_in, band, periods=3000, **changes):
    """A bang-bang integrator in place of the logic; the mean free-running error over the last 500."""
    analog = Analog(params, f_in, ring_phase=0.2, seed=5)
    state = codes(band=band, dac=512, dcc_code=round(params.dcc_centre_code), **changes)
    t, errors, dacs = 0.0, [], []
    for k in range(periods):
        sense = analog.step(t, state)
        t += sense.period_s
        if k:
            state["dac"] += -1 if sense.bb_cross ^ sense.bb_polarity else 1
            state["out_swap"] = sense.bb_polarity
        errors.append(sense.f_free_hz / (4 * f_in) - 1)
        dacs.append(state["dac"])
    return sum(errors[-500:]) / 500, dacs[-500:]


@pytest.mark.parametrize("corner, f_in", [("tt", 0.8e9), ("tt", 1.2e9), ("ss", 0.8e9), ("ff", 1.2e9)])
def test_tracking_holds_the_detectors_zero(corner, f_in):
    # the corrector code sits exactly at its centre, so the two skip parities agree
    typed = Params.typed(corner)
    params = quiet(corner, dcc_centre_code=float(round(typed.dcc_centre_code)))
    band = min(range(32), key=lambda b: abs(params.f_free_hz(b, 512) - 4 * f_in))
    error, dacs = integrate(params, f_in, band)
    aim = (params.zero_correction_pct + params.detector_zero_pct) / 100
    assert error == pytest.approx(aim, abs=2 * params.dac_step(band, dacs[-1]))
    assert max(dacs) - min(dacs) <= 6


def test_parity_spacing_splits_the_decisions():
    # a duty 8 codes off puts the falling-edge pulses about 5 ps late, so 0.1% fast
    # of the zero-correction point the two skip parities decide opposite ways
    params = quiet(detector_zero_pct=0.0)
    dac, _ = code_for(params, 0.001)
    centre = round(params.dcc_centre_code)
    aligned = run(Analog(params, F_IN), 30, dac=dac, dcc_code=centre)
    skewed = run(Analog(params, F_IN), 30, dac=dac, dcc_code=centre + 8)
    assert len({s.bb_cross ^ s.bb_polarity for s in aligned[-10:]}) == 1
    early = [s.bb_cross ^ s.bb_polarity for s in skewed[-10:]]
    assert early in ([0, 1] * 5, [1, 0] * 5)


def test_cycle_errors_follow_a_detuned_free_ring():
    params = quiet()
    dac, detuning = code_for(params, 0.002)
    analog = Analog(params, F_IN, ring_phase=analog_lock(params))
    senses = run(analog, 3, dac=dac, inj_en=0)
    errors = [e for s in senses for e in s.cycle_errors_s] + [senses[-1].phase_error_s]
    # every input cycle adds four ring cycles of detuning
    assert np.diff(errors) == pytest.approx([4 * detuning / (4 * F_IN)] * 12, rel=1e-6)
    assert errors[0] == pytest.approx(0.0, abs=1e-18)
