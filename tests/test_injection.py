# ----------------------------------------------------------------------------
# test_injection.py   Curve, lock range and sweep figures of the injection bench
# ----------------------------------------------------------------------------

import importlib.util
import re
import threading
from pathlib import Path

import numpy as np
import pytest

from ilcm import injection, tuning
from ilcm.measure import MeasureError
from ilcm.top import CROSS_NODES, STROBE_NODE

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("injection_bench", ROOT / "benches" / "injection.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD          = 0.7
STEP         = 0.5e-12
RING         = 250e-12
INPUT_PERIOD = 4 * RING
EDGE         = 10e-12
ONE_IN_EIGHT = (True,) * 7 + (False,)


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def square(time, period, delay):
    """VDD square wave with linear edges, rising through VDD/2 at delay + k * period."""
    position = np.mod(time - delay + EDGE / 2, period)
    value = np.where(position < period / 2, 1.0, 0.0)
    value = np.where(position < EDGE, position / EDGE, value)
    value = np.where((position >= period / 2) & (position < period / 2 + EDGE),
                     1 - (position - period / 2) / EDGE, value)
    return VDD * value


def pulse(time, centres, width=40e-12):
    value = np.zeros_like(time)
    for centre in centres:
        value += np.clip((width / 2 + EDGE / 2 - np.abs(time - centre)) / EDGE, 0, 1)
    return VDD * value


def ring_run(shift=0.0, centres=(), crossing=30e-12, stop=1.6e-9):
    """A ring whose stages and ck0 move by shift over the cycle that follows the first pulse.

    Stage 1 crosses at crossing + k * RING / 2 and stage 0 an eighth of a cycle earlier.
    """
    time = np.arange(0, stop, STEP)
    moved = shift * np.clip((time - centres[0]) / RING, 0, 1) if centres else np.zeros_like(time)
    swing = 0.3 * np.sin(2 * np.pi * (time - moved - crossing) / RING)
    ahead = 0.3 * np.sin(2 * np.pi * (time - moved - crossing + RING / 8) / RING)
    return {"time": time, "v(ck0)": square(time - moved, RING, 40e-12),
            "v(xtop.pulse)": pulse(time, centres), "v(xtop.xcore.s1p)": 0.35 + swing,
            "v(xtop.xcore.s1n)": 0.35 - swing, "v(xtop.xcore.s0p)": 0.35 + ahead,
            "v(xtop.xcore.s0n)": 0.35 - ahead}


def sawtooth(low, high, gap=1e-4):
    """A correction equal to the lead from -low to +high and zero beyond, a near reset."""
    points = [(-low - gap, 0.0), (-low, -low), (high, high), (high + gap, 0.0)]
    points += [(x, 0.0) for x in np.linspace(-0.249, 0.249, 7) if not -low - gap <= x <= high + gap]
    return injection.curve(points)


# ----------------------------------------------------------------------------
# Pricing
# ----------------------------------------------------------------------------

DECK = """* two inverters and a pass device
.include "cells.spice"
Xa in mid vdd 0 pair
+ 
Xb mid out vdd 0 pair
N1 out g 0 0 nmos_slvt nfin=2 $ pass device
* Nnot a device
.end
"""

CELLS = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=2
Nn y a vss vss nmos_slvt
+ nfin=2
.ends inv
.subckt pair a y vdd vss
Xone a m vdd vss inv
Xtwo m y vdd vss inv
Cw m vss {0.15f*wire*cfac}
.ends pair
"""


def test_transistors_through_every_level():
    assert injection.transistors(DECK, CELLS) == 9
    assert injection.transistors(DECK.replace("Xb mid", "*Xb mid"), CELLS) == 5


def test_transistors_of_a_broken_deck_fail():
    with pytest.raises(MeasureError):
        injection.transistors(DECK)
    with pytest.raises(MeasureError):
        injection.transistors("* empty\n.end\n")


def test_price_of_a_whole_top_run():
    # 737 transistors over 1 ns at 1 ps: 1000 points at 50 us a transistor
    assert injection.price(737, 1e-9, 1e-12) == pytest.approx(36.85)
    assert injection.price(572, 2e-9, 1e-12) == pytest.approx(57.2)
    with pytest.raises(MeasureError):
        injection.price(0, 1e-9, 1e-12)


# ----------------------------------------------------------------------------
# Single-pulse runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("centre, shift, lead", [(0.555e-9, 20e-12, 0.1), (0.49e-9, -12e-12, -0.16)])
def test_curve_point_reads_lead_and_correction(centre, shift, lead):
    # stage 1 crosses at 30 ps + k * 125 ps: 0.555 ns is 25 ps after the crossing at
    # 0.53 ns, and 0.49 ns is 40 ps before it
    found = injection.curve_point(ring_run(), ring_run(shift, [centre]), VDD, RING)
    assert found[0] == pytest.approx(lead, abs=2e-3)
    assert found[1] == pytest.approx(shift / RING, abs=2e-3)


def test_curve_point_needs_exactly_one_pulse():
    reference = ring_run()
    with pytest.raises(MeasureError):
        injection.curve_point(reference, ring_run(), VDD, RING)
    with pytest.raises(MeasureError):
        injection.curve_point(reference, ring_run(10e-12, [0.5e-9, 0.9e-9]), VDD, RING)
    with pytest.raises(MeasureError):
        injection.curve_point(ring_run(0, [0.5e-9]), ring_run(10e-12, [0.5e-9]), VDD, RING)


def test_curve_point_rejects_a_run_that_differs_before_the_pulse():
    reference = ring_run()
    injected = ring_run(10e-12, [0.8e-9])
    injected["v(xtop.xcore.s1p)"] = np.roll(injected["v(xtop.xcore.s1p)"], 6)
    injected["v(xtop.xcore.s1n)"] = np.roll(injected["v(xtop.xcore.s1n)"], 6)
    with pytest.raises(MeasureError):
        injection.curve_point(reference, injected, VDD, RING)


def test_curve_point_needs_every_vector_and_a_long_run():
    reference = ring_run()
    injected = ring_run(10e-12, [0.5e-9])
    del injected["v(xtop.xcore.s1n)"]
    with pytest.raises(MeasureError):
        injection.curve_point(reference, injected, VDD, RING)
    short = ring_run(10e-12, [0.5e-9], stop=0.6e-9)
    with pytest.raises(MeasureError):
        injection.curve_point(ring_run(stop=0.6e-9), short, VDD, RING)


LOG = """Note: Source stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xtop.xdoubler.a1                      0.699986
xtop.xcore.s1p                    -4.76348e-07
vdr_bb_sel#branch                  6.34055e-13
"""


def test_operating_point_from_the_log():
    nodes = injection.operating_point(LOG)
    assert nodes == {"vdd": 0.7, "xtop.xdoubler.a1": 0.699986, "xtop.xcore.s1p": -4.76348e-07}
    with pytest.raises(MeasureError):
        injection.operating_point(LOG.split("Initial")[0])
    with pytest.raises(MeasureError):
        injection.operating_point(LOG.replace("0.699986", "nan"))


def test_free_period_of_a_ring():
    assert injection.free_period(ring_run()) == pytest.approx(RING, rel=1e-5)
    assert injection.free_period(ring_run(crossing=60e-12, stop=3e-9)) == pytest.approx(RING, rel=1e-5)
    with pytest.raises(MeasureError):
        injection.free_period(ring_run(stop=0.5e-9))


def stages(time, crossing=30e-12):
    """Stage 0 and stage 1 pairs of a ring whose stage 1 crosses at crossing + k * RING / 2."""
    wave = {"time": time}
    for stage, name in enumerate(("s0", "s1")):
        swing = 0.3 * np.sin(2 * np.pi * ((time - crossing) / RING + (1 - stage) / 8))
        wave[f"v(xtop.xcore.{name}p)"] = 0.35 + swing
        wave[f"v(xtop.xcore.{name}n)"] = 0.35 - swing
    return wave


@pytest.mark.parametrize("at, phase", [(0.3e-9, 0.08), (0.38e-9, 0.4), (0.46e-9, 0.22)])
def test_ring_phase_of_a_state_on_the_orbit(at, phase):
    reference = stages(np.arange(0, 1e-9, STEP))
    moment = stages(np.array([at]))
    state = {name[2:-1]: float(value[0]) for name, value in moment.items() if name != "time"}
    assert injection.ring_phase(reference, state, RING) == pytest.approx(phase, abs=0.004)
    del state["xtop.xcore.s0n"]
    with pytest.raises(MeasureError):
        injection.ring_phase(reference, state, RING)


@pytest.mark.parametrize("phase, lead", [(0.1, -0.07), (0.45, 0.2), (0.0, 0.0)])
def test_pulse_delay_puts_the_first_pulse_at_its_lead(phase, lead):
    frequency, first = 1 / RING, 0.58e-9
    delay = injection.pulse_delay(phase, frequency, first, lead)
    assert abs(delay) <= RING / 4
    reached = (phase + (first + delay) * frequency + 0.25) % 0.5 - 0.25
    assert reached == pytest.approx(lead, abs=1e-9)


@pytest.mark.parametrize("count", [8, 12])
def test_phase_delays_cover_half_a_cycle_from_the_earliest(count):
    delays = np.array([bench.phase_delay(k, count, RING) for k in range(count)])
    assert delays[0] == pytest.approx(bench.FIRST_EDGE_S - 0.2e-9)
    assert np.diff(delays) == pytest.approx(np.full(count - 1, RING / 2 / count))
    assert delays[-1] < delays[0] + RING / 2


# ----------------------------------------------------------------------------
# Curve and per-pulse map
# ----------------------------------------------------------------------------

def test_curve_sorts_and_rejects_bad_input():
    lead, correction = injection.curve([(0.08 * k - 0.2, 0.01 * k) for k in reversed(range(6))])
    assert list(lead) == pytest.approx([-0.2, -0.12, -0.04, 0.04, 0.12, 0.2])
    assert list(correction) == pytest.approx([0.0, 0.01, 0.02, 0.03, 0.04, 0.05])
    good = [(-0.2 + 0.08 * k, 0.0) for k in range(6)]
    for bad in (good[:5], good[:5] + [(np.nan, 0.0)], good[:5] + [good[0]], good[:5] + [(0.4, 0.0)],
                [[1, 2, 3]] * 6):
        with pytest.raises(MeasureError):
            injection.curve(bad)


def test_curve_zero_of_a_line():
    lead = np.linspace(-0.24, 0.24, 12)
    lead, correction = injection.curve(np.column_stack([lead, 0.8 * (lead - 0.05)]))
    zero, slope = injection.curve_zero(lead, correction)
    assert zero == pytest.approx(0.05, abs=1e-9)
    assert slope == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        injection.curve_zero(lead, np.abs(correction) + 0.01)


def test_lock_range_of_a_sine_without_skips():
    # without skips the edges are where the curve peaks: 2 * detuning = correction
    lead = np.linspace(-0.25, 0.25, 400, endpoint=False)
    curve = injection.curve(np.column_stack([lead, 0.01 + 0.03 * np.sin(4 * np.pi * lead)]))
    slow, fast = injection.lock_edges(*curve, pattern=(True,))
    assert slow == pytest.approx(-0.01, abs=2e-5)
    assert fast == pytest.approx(0.02, abs=2e-5)


@pytest.mark.parametrize("pattern", [injection.GATED, ONE_IN_EIGHT])
def test_a_skipped_pulse_halves_the_range_of_a_reset(pattern):
    # A reset takes out any lead from -low to +high; after a skip the lead has grown
    # over two intervals (4 detunings), so the edges fall to a quarter of the span.
    low, high = 0.04, 0.12
    slow, fast = injection.lock_edges(*sawtooth(low, high), pattern=pattern)
    assert slow == pytest.approx(-low / 4, abs=1e-4)
    assert fast == pytest.approx(high / 4, abs=1e-4)
    slow, fast = injection.lock_edges(*sawtooth(high, low), pattern=pattern)
    assert slow == pytest.approx(-high / 4, abs=1e-4)
    assert fast == pytest.approx(low / 4, abs=1e-4)
    slow, fast = injection.lock_edges(*sawtooth(low, high), pattern=(True,))
    assert (slow, fast) == (pytest.approx(-low / 2, abs=1e-4), pytest.approx(high / 2, abs=1e-4))


def test_stable_lead_of_a_sine_without_skips():
    lead = np.linspace(-0.25, 0.25, 2000, endpoint=False)
    curve = injection.curve(np.column_stack([lead, 0.01 + 0.03 * np.sin(4 * np.pi * lead)]))
    # the pulse meets the lead where the correction equals the 0.02 gained in an interval
    meets = np.arcsin(1 / 3) / (4 * np.pi)
    found = injection.stable_leads(*curve, 0.01, pattern=(True,))
    assert list(found) == [pytest.approx(meets - 0.02, abs=1e-4)]
    assert injection.locked_lead(*curve, 0.01, pattern=(True,)) == pytest.approx(meets, abs=1e-4)


def test_a_reset_meets_the_first_pulse_at_two_detunings():
    # the last slot of the pattern injects and resets the lead to zero
    assert injection.locked_lead(*sawtooth(0.04, 0.12), 0.005) == pytest.approx(0.01, abs=1e-4)
    assert injection.locked_lead(*sawtooth(0.04, 0.12), -0.004) == pytest.approx(-0.008, abs=1e-4)
    with pytest.raises(MeasureError):
        injection.locked_lead(*sawtooth(0.04, 0.12), 0.05)


def test_a_run_outside_the_range_starts_at_the_zero():
    curve = sawtooth(0.04, 0.12)
    assert injection.start_lead(*curve, 0.005) == pytest.approx(0.01, abs=1e-4)
    assert injection.start_lead(*curve, 0.05) == pytest.approx(injection.curve_zero(*curve)[0])


def test_no_lock_at_zero_detuning_fails():
    lead = np.linspace(-0.24, 0.24, 12)
    with pytest.raises(MeasureError):
        injection.lock_edges(*injection.curve(np.column_stack([lead, 0.02 + 0.01 * np.cos(4 * np.pi * lead)])))


def test_narrowest_range_in_either_order():
    assert injection.narrowest({"f0p8": (-0.02, 0.05), "f1p2": (-0.01, 0.07)}) == ("f0p8", pytest.approx(0.07))
    assert injection.narrowest({"f1p2": (-0.01, 0.07), "f0p8": (-0.02, 0.05)}) == ("f0p8", pytest.approx(0.07))
    assert injection.narrowest({"f0p8": (-0.01, 0.07), "f1p2": (-0.02, 0.05)}) == ("f1p2", pytest.approx(0.07))
    with pytest.raises(MeasureError):
        injection.narrowest({})
    with pytest.raises(MeasureError):
        injection.narrowest({"f0p8": (0.02, -0.05)})


def test_zero_correction_farthest_from_zero_in_either_order():
    assert injection.farthest({"f0p8": -0.12, "f1p2": 0.05}) == ("f0p8", -0.12)
    assert injection.farthest({"f1p2": 0.05, "f0p8": -0.12}) == ("f0p8", -0.12)
    assert injection.farthest({"f0p8": 0.02, "f1p2": -0.01}) == ("f0p8", 0.02)
    with pytest.raises(MeasureError):
        injection.farthest({})
    with pytest.raises(MeasureError):
        injection.farthest({"f0p8": np.nan, "f1p2": 0.01})


def test_edge_aims_sit_inside_each_edge():
    assert injection.edge_aims(-0.02, 0.06, 0.15) == (pytest.approx(-0.008), pytest.approx(0.048))
    with pytest.raises(MeasureError):
        injection.edge_aims(0.06, -0.02, 0.15)


# ----------------------------------------------------------------------------
# Locking runs
# ----------------------------------------------------------------------------

def locked_run(ring_input=INPUT_PERIOD, stop=40 * INPUT_PERIOD, ring=RING):
    """Input, ring/4 and ck0 (of period ring) in lock, with strobes every 4 input cycles and fixed decisions."""
    time = np.arange(0, stop, STEP)
    strobes = 0.3e-9 + INPUT_PERIOD * np.array([1.5, 6.0, 9.5, 14.0, 17.5, 22.0])
    strobes += np.array([0, 5, -40, 12, 30, 0]) * 1e-12
    strobe = pulse(time, strobes, 20e-12)
    swing = 0.3 * np.sin(2 * np.pi * (time - 30e-12) / RING)
    wave = {"time": time, "v(src)": square(time, INPUT_PERIOD, 0.2e-9),
            "v(ck_ring4)": square(time, ring_input, 0.25e-9), "v(ck0)": square(time, ring, 0.22e-9),
            f"v({STROBE_NODE})": strobe,
            f"v({CROSS_NODES[0]})": 0.35 + swing, f"v({CROSS_NODES[1]})": 0.35 - swing,
            "v(bb_cross)": np.where(time > strobes[2], VDD, 0.0),
            "v(bb_polarity)": np.where(time > strobes[3], VDD, 0.0)}
    return wave, strobes


def test_strobe_decisions_lead_and_xor():
    wave, strobes = locked_run()
    leads, decisions = injection.strobe_decisions(wave, VDD, 0.2e-9, 1, 4, INPUT_PERIOD / 2)
    # strobes rise 10 ps ahead of their centres; the converters cross at 30 ps + k * 125 ps
    rises = strobes[1:5] - 10e-12
    crossings = 30e-12 + RING / 2 * np.round((rises - 30e-12) / (RING / 2))
    assert leads == pytest.approx(rises - crossings, abs=0.2e-12)
    assert leads == pytest.approx(np.array([15, -30, 22, 40]) * 1e-12, abs=0.2e-12)
    assert list(decisions) == [0, 1, 0, 0]
    assert list(injection.strobe_decisions(wave, VDD, 0.2e-9, 0, 2, INPUT_PERIOD / 2)[1]) == [0, 0]


def test_strobe_decisions_need_enough_strobes():
    wave, _ = locked_run()
    with pytest.raises(MeasureError):
        injection.strobe_decisions(wave, VDD, 0.2e-9, 1, 6, INPUT_PERIOD / 2)
    del wave["v(bb_cross)"]
    with pytest.raises(MeasureError):
        injection.strobe_decisions(wave, VDD, 0.2e-9, 1, 2, INPUT_PERIOD / 2)


def test_a_locked_ring_is_held():
    wave, _ = locked_run()
    figures = injection.locking_figures(wave, VDD, RING, 20 * INPUT_PERIOD, 8, 0.01)
    assert figures["slips"] == 0 and figures["locked"] == 1
    assert figures["movement_ps"] < 0.05 and figures["jitter_ps"] < 0.05
    # a free ring 1% off drifts 80 ps over eight input cycles, a tenth of which is allowed
    assert figures["limit_ps"] == pytest.approx(8.0)
    assert injection.locking_figures(wave, VDD, RING, 20 * INPUT_PERIOD, 8, 0.0)["limit_ps"] == pytest.approx(2.0)


def test_a_drifting_ring_is_not_held_before_it_slips():
    # 0.2% fast: 32 ring periods of 0.5 ps each between edges sixteen apart
    wave, _ = locked_run(ring=RING * 0.998)
    figures = injection.locking_figures(wave, VDD, RING, 20 * INPUT_PERIOD, 8, 0.01)
    assert figures["slips"] == 0 and figures["locked"] == 0
    assert figures["movement_ps"] == pytest.approx(16.0, abs=0.5)
    assert injection.locking_figures(wave, VDD, RING, 20 * INPUT_PERIOD, 8, 0.03)["locked"] == 1


@pytest.mark.parametrize("share, slips", [(1 - 1 / 24, 1), (1 + 1 / 24, -1)])
def test_slips_are_counted_with_their_sign(share, slips):
    wave, _ = locked_run(ring=RING * share)
    figures = injection.locking_figures(wave, VDD, RING, 20 * INPUT_PERIOD, 8, 0.05)
    assert figures["slips"] == slips and figures["locked"] == 0


def test_locking_figures_need_the_whole_window():
    wave, _ = locked_run()
    with pytest.raises(MeasureError):
        injection.locking_figures(wave, VDD, RING, 33 * INPUT_PERIOD, 8, 0.01)
    with pytest.raises(MeasureError):
        injection.locking_figures(wave, VDD, RING, 20 * INPUT_PERIOD, 7, 0.01)
    del wave["v(src)"]
    with pytest.raises(MeasureError):
        injection.locking_figures(wave, VDD, RING, 20 * INPUT_PERIOD, 8, 0.01)


def test_jitter_is_read_over_the_window():
    wave, _ = locked_run()
    late = wave["time"] > 30 * INPUT_PERIOD
    wave["v(ck0)"] = np.where(late, square(wave["time"] - 3e-12, RING, 0.22e-9), wave["v(ck0)"])
    assert injection.locking_figures(wave, VDD, RING, 20 * INPUT_PERIOD, 8, 0.01)["jitter_ps"] < 0.05
    assert injection.locking_figures(wave, VDD, RING, 24 * INPUT_PERIOD, 8, 0.01)["jitter_ps"] > 1


# ----------------------------------------------------------------------------
# Code for a detuning
# ----------------------------------------------------------------------------

def fake_hz(band, dac):
    """A band bank whose period grows 6% a band, and a DAC whose gain doubles over its range."""
    return (1 + 6.7e-5 * dac + 3.3e-8 * dac ** 2) / (130e-12 * (1 + 0.06 * (31 - band)))


def fake_point(band, dac):
    return tuning.Point(band, dac, fake_hz(band, dac) / 1e9, 0.4, 1.0, {"xcore.s0p": 0.1})


def line_table(folder=None):
    return bench.Table(folder, {(band, bench.LINE_CODE): fake_point(band, bench.LINE_CODE)
                                for band in bench.LINE_BANDS})


def test_next_code_from_the_line_one_point_and_two():
    target = 3.2e9
    assert bench.next_code({}, target / (1 + 100 * bench.DAC_GAIN), target) == pytest.approx(612)
    assert bench.next_code({400: target / (1 + 50 * bench.DAC_GAIN)}, 0.0, target) == pytest.approx(450)
    # two points: the secant, in either order
    for known in ({300: 3.0e9, 700: 3.4e9}, {700: 3.4e9, 300: 3.0e9}):
        assert bench.next_code(known, 0.0, target) == pytest.approx(500)
    with pytest.raises(MeasureError):
        bench.next_code({300: 3.4e9, 700: 3.0e9}, 0.0, target)


def test_next_code_takes_no_slope_from_points_a_few_codes_apart():
    # codes 371 and 374 of band 22 at ss read 0.03 ps apart, falling: the nearest point
    # and the nominal gain give the code, and a point far enough away gives the slope
    target = 3.2e9
    near = {371: target * (1 - 50 * bench.DAC_GAIN), 374: target * (1 - 51 * bench.DAC_GAIN)}
    assert bench.next_code(near, 0.0, target) == pytest.approx(371 + 50 / (1 - 50 * bench.DAC_GAIN), abs=0.01)
    near[100] = target * (1 - 200 * bench.DAC_GAIN)
    assert bench.next_code(near, 0.0, target) == pytest.approx(371 + 50 * 271 / 150, abs=0.01)


@pytest.mark.parametrize("target_band, code", [(7, 200), (22, 900)])
def test_four_times_reaches_the_target(monkeypatch, tmp_path, target_band, code):
    runs = []

    def measure_point(corner, folder, band, dac, near=None):
        assert near is not None and near.snapshot
        runs.append((band, dac))
        return fake_point(band, dac)

    monkeypatch.setattr(bench.tuning, "measure_point", measure_point)
    monkeypatch.setattr(bench, "tuning_price", lambda *args: (572, 1.0))
    f_in = fake_hz(target_band, code) / 4
    tuned = bench.Tuned(bench.Case("f", f_in), line_table(tmp_path), 0, dcc=256)
    bench.four_times(None, tuned)
    assert abs(tuned.detuning(tuned.point)) <= bench.CODE_PCT / 100
    assert len(runs) <= 3
    assert tuned.point.ghz * 1e9 == pytest.approx(fake_hz(tuned.band, tuned.dac))


@pytest.mark.parametrize("f_in", [40e9, 0.1e9])
def test_four_times_fails_beyond_every_band(monkeypatch, tmp_path, f_in):
    runs = []

    def measure_point(corner, folder, band, dac, near=None):
        runs.append((band, dac))
        return fake_point(band, dac)

    monkeypatch.setattr(bench.tuning, "measure_point", measure_point)
    monkeypatch.setattr(bench, "tuning_price", lambda *args: (572, 1.0))
    tuned = bench.Tuned(bench.Case("f", f_in), line_table(tmp_path), 0, dcc=256)
    with pytest.raises(MeasureError, match="cannot reach"):
        bench.four_times(None, tuned)
    assert runs[-1] in ((31, 1023), (0, 0))


def test_tuning_axis_of_a_top_ring_running_fast():
    tuned = bench.Tuned(bench.Case("f", 0.8e9), None, 0, scale=1.002)
    assert tuned.tuning_axis(0.0) == pytest.approx(-0.002 / 1.002)
    assert tuned.tuning_axis(0.01) == pytest.approx(1.01 / 1.002 - 1)


def test_band_guess_on_a_line_of_periods():
    def table(*hz):
        return bench.Table(None, {(band, bench.LINE_CODE): tuning.Point(band, bench.LINE_CODE, f / 1e9, 0.0, 0.0, {})
                                  for band, f in zip(bench.LINE_BANDS, hz)})

    line = table(1 / (500e-12 - 14 * 5e-12), 1 / (500e-12 - 28 * 5e-12))
    assert bench.band_guess(line, 1 / (500e-12 - 20 * 5e-12)) == 20
    assert bench.band_guess(line, 1 / (500e-12 - 20.4 * 5e-12)) == 20
    assert bench.band_guess(line, 1 / (500e-12 - 23.6 * 5e-12)) == 24
    assert bench.band_guess(line, 1e12) == 31
    with pytest.raises(MeasureError):
        bench.band_guess(table(3e9, 2e9), 2.5e9)


# ----------------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------------

def point(detuning, locked, jitter, early):
    return {"detuning_pct": detuning, "locked": locked, "jitter_ps": jitter, "early": early}


SWEEP = [point(-2.0, 0, 30.0, 0.0), point(-1.0, 1, 4.0, 0.0), point(-0.5, 1, 2.0, 0.0),
         point(0.0, 1, 0.5, 0.5), point(0.5, 1, 2.0, 1.0), point(2.0, 1, 8.0, 1.0),
         point(4.0, 0, 40.0, 1.0), point(6.0, 1, 60.0, 1.0)]


def test_span_is_the_locked_run_around_least_jitter():
    span = injection.locked_span(list(reversed(SWEEP)))
    assert [p["detuning_pct"] for p in span] == [-1.0, -0.5, 0.0, 0.5, 2.0]


def test_span_needs_a_locked_point():
    with pytest.raises(MeasureError):
        injection.locked_span([point(0.0, 0, 1.0, 0.0)])
    with pytest.raises(MeasureError):
        injection.locked_span([])


def test_least_jitter_of_a_parabola():
    span = [point(x, 1, 1.0 + 4 * (x - 0.1) ** 2, 0) for x in (-0.5, -0.25, 0.0, 0.25, 0.5)]
    assert injection.least_jitter(span) == pytest.approx(0.1)


def test_decision_zero_crosses_once_at_the_interpolated_point():
    span = [point(-0.5, 1, 1, 0.0), point(0.0, 1, 1, 0.25), point(0.5, 1, 1, 1.0)]
    assert injection.decision_zero(span) == [pytest.approx(1 / 6)]


def test_decision_zero_counts_every_sign_change():
    span = [point(-0.5, 1, 1, 1.0), point(0.0, 1, 1, 0.0), point(0.5, 1, 1, 1.0)]
    assert len(injection.decision_zero(span)) == 2
    assert injection.decision_zero([point(0.0, 1, 1, 1.0), point(0.5, 1, 1, 1.0)]) == []


def test_decision_zero_takes_a_run_at_one_half_once():
    span = [point(-1.0, 1, 1, 0.0), point(-0.2, 1, 1, 0.5), point(-0.1, 1, 1, 0.5), point(0.2, 1, 1, 1.0)]
    assert injection.decision_zero(span) == [pytest.approx(-0.15)]
    touch = [point(-1.0, 1, 1, 0.0), point(-0.2, 1, 1, 0.5), point(0.2, 1, 1, 0.0)]
    assert injection.decision_zero(touch) == []
    assert injection.decision_zero([point(-0.2, 1, 1, 0.5), point(0.2, 1, 1, 1.0)]) == [pytest.approx(-0.2)]


# ----------------------------------------------------------------------------
# Whole-top runs
# ----------------------------------------------------------------------------

def top_run(monkeypatch, tmp_path, errors, shunt=None):
    """run_deck with ngspice replaced by a stand-in that raises the given errors in turn."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if errors:
            raise bench.spice.SpiceError(errors.pop(0))
        return "log", 1.0

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.measure, "read_wrdata", lambda path: {"time": np.zeros(2)})
    monkeypatch.setattr(bench.injection, "read_includes", lambda text: [])
    monkeypatch.setattr(bench.injection, "transistors", lambda *texts: 737)
    corner = bench.spice.Corner("ff", 0.735, 0, 0.85, 0.85, 1, tmp_path / "h", tmp_path / "n", tmp_path)
    table = bench.Table(tmp_path, {(0, 480): fake_point(0, 480)})
    tuned = bench.Tuned(bench.CASES["0p8"], table, 0, dac=480, dcc=259, shunt=shunt)
    _, _, moved = bench.run_deck(corner, tuned, tuned.case, "phase05", "title", "", 1e-9, -80e-12)
    return tuned, moved, decks


def test_every_logic_pin_carries_its_wire():
    tuned = bench.Tuned(bench.CASES["0p8"], None, 3, dac=700, dcc=256)
    drive = bench.window_drive(tuned, 0.2e-9, 0.5e-9)
    pins = {line.split()[2] for line in drive.splitlines() if line.startswith("Rdr_")}
    wires = {line.split()[1] for line in drive.splitlines() if line.startswith("Cw_dr_")}
    assert len(pins) == 34 and wires == pins
    assert "Cw_dr_band0 band0 0 {0.5f*wire*cfac}" in drive
    assert "Vdr_dcc_trim4 dr_dcc_trim4 0 {vdd*1}" in drive and "Vdr_dcc_trim0 dr_dcc_trim0 0 {vdd*0}" in drive
    with pytest.raises(MeasureError):
        bench.pin_wires("Vdr_x dr_x 0 0")


def test_a_collapsed_reference_takes_the_next_shunt(monkeypatch, tmp_path):
    tuned, moved, decks = top_run(monkeypatch, tmp_path, ["Timestep too small; time = 3e-10"])
    assert tuned.shunt == bench.SHUNTS[1] and moved == -80e-12
    assert "rshunt=1e+09" in decks[0] and "rshunt=1e+08" in decks[1]


def test_a_collapsed_run_is_moved_once_with_the_inputs_shunt(monkeypatch, tmp_path):
    tuned, moved, decks = top_run(monkeypatch, tmp_path, ["Timestep too small"], shunt=1e8)
    assert moved == pytest.approx(-80e-12 + bench.NUDGE_S) and tuned.shunt == 1e8
    assert len(decks) == 2 and all("rshunt=1e+08" in deck for deck in decks)
    tuned, moved, decks = top_run(monkeypatch, tmp_path, ["Timestep too small"] * 2, shunt=1e8)
    assert moved == -80e-12 and len(decks) == 3
    steps = [float(re.search(r"\.tran (\S+)", deck)[1]) for deck in decks]
    assert steps[2] == pytest.approx(steps[0] / bench.FINER, rel=1e-3)
    with pytest.raises(bench.spice.SpiceError):
        top_run(monkeypatch, tmp_path, ["Timestep too small"] * 3, shunt=1e8)
    with pytest.raises(bench.spice.SpiceError):
        top_run(monkeypatch, tmp_path, ["doAnalyses: transient op failed"], shunt=1e8)


# ----------------------------------------------------------------------------
# Curve run in band 0 at ff
# ----------------------------------------------------------------------------

def start_from_case(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".ic"):
            found.update((name, float(value)) for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", line))
    return found


def test_curve_run_in_band_0_at_ff_runs(tmp_path):
    # Curve run 4 of the 0.8 GHz input at ff (band 0, DAC 479) stopped at 0.417 ns with a
    # time step too small, on the pulse's rising edge, while its largest step was 6.25 ps.
    environment = bench.spice.hand_corner("ff", tmp_path)
    corner = bench.spice.corner_from_env(environment)
    case = bench.CASES["0p8"]
    tuned = bench.Tuned(case, None, 0, dac=479, dcc=259)
    drive = bench.window_drive(tuned, 120.2e-12, 745.2e-12)
    start = start_from_case(ROOT / "tests" / "cases" / "ff_curve_start.ic")
    assert len(start) > 300
    steps = bench.steps_a_cycle(corner, case)
    assert case.ring_period / steps == pytest.approx(1 / (50 * 4.8e9))

    # The stop is chaotic in the time grid, so the run keeps its length and saves: the
    # same deck on 50 steps a cycle stops at 0.417 ns, while 0.45 ns of it ran through.
    stop = 1.229572e-9
    deck = bench.top_deck(corner, case, "curve run in band 0 at ff", drive, stop, None, bench.SAVES, "curve.txt",
                          steps, start=start, delay=-101.875e-12, options=bench.SOLVER)
    bench.spice.run(deck, tmp_path, "curve")
    wave = bench.measure.read_wrdata(tmp_path / "curve.txt")
    assert wave["time"][-1] == pytest.approx(stop) and wave["v(xtop.pulse)"].max() > 0.6


def test_settled_chains_same_in_either_order(monkeypatch, tmp_path):
    def measure_point(corner, folder, band, dac, near=None):
        start = -1 if near is None else 1000 * near.band + near.dac
        return tuning.Point(band, dac, fake_hz(band, dac) / 1e9 * (1 + 1e-7 * start), 0.4, 1.0, {"start": start})

    monkeypatch.setattr(bench.tuning, "measure_point", measure_point)
    monkeypatch.setattr(bench, "tuning_price", lambda *args: (572, 1.0))
    chain_points = {0: [(0, 1023), (0, 0)], 31: [(31, 1023), (31, 0), (0, 0)]}

    def run(first):
        table = line_table(tmp_path)
        done = {band: threading.Event() for band in chain_points}

        def chain(band):
            if band != first:
                assert done[first].wait(10)
            own = []
            for point_band, code in chain_points[band]:
                bench.settled(None, table, point_band, code, None, own)
            done[band].set()
            return [(point.band, point.dac, point.ghz) for point in own]

        threads = {band: threading.Thread(target=lambda band=band: results.__setitem__(band, chain(band)))
                   for band in chain_points}
        results = {}
        for thread in threads.values():
            thread.start()
        for thread in threads.values():
            thread.join()
        return results, {key: point.ghz for key, point in table.points.items()}

    assert run(0) == run(31)
