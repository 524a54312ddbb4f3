# ----------------------------------------------------------------------------
# test_characterise.py   Fits and readers of the model's characterisation
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from ilcm import characterise as ch
from ilcm.measure import MeasureError

# a made-up ring: DAC-0 period falling by 3.5% a band, DAC span 0.147 at band 0 and 0.143 at 31
PERIOD_0 = 0.49e-9
SHRINK   = 0.965
SPAN     = (0.147, -0.004)
POINTS   = [(28, 512), (14, 512), (20, 464), (0, 0), (0, 1023), (31, 0), (31, 1023)]


def made_up(band, dac, span=SPAN):
    return (1 + (span[0] + span[1] * band / 31) * dac / 1023) / (PERIOD_0 * SHRINK ** band)


def synthetic(points=POINTS, span=SPAN):
    return [(band, dac, made_up(band, dac, span)) for band, dac in points]


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Band law
# ----------------------------------------------------------------------------

def test_band_law_recovers_the_made_up_ring():
    law = ch.fit_band_law(synthetic())
    assert law.bands == (0, 14, 20, 28, 31)
    assert np.allclose(law.periods, [PERIOD_0 * SHRINK ** b for b in law.bands], rtol=1e-9)
    assert np.allclose(law.span, SPAN, rtol=1e-9)
    assert np.max(np.abs(ch.law_misses(law, synthetic()))) < 1e-9
    # log period is straight in the band, so the bands between the points are known too
    for band, dac in ((7, 300), (24, 1023), (30, 0)):
        assert ch.band_law(law, band, dac) == pytest.approx(made_up(band, dac), rel=1e-9)


def test_band_law_tells_a_doubled_dac_span():
    doubled = (2 * SPAN[0], 2 * SPAN[1])
    law = ch.fit_band_law(synthetic(span=doubled))
    gain = ch.band_law(law, 20, 1023) / ch.band_law(law, 20, 0) - 1
    assert gain == pytest.approx(doubled[0] + doubled[1] * 20 / 31, rel=1e-9)


def test_band_law_passes_through_a_bank_that_is_not_quadratic():
    # measured ends of bands 0 and 31 and mid-scale of 14 and 28 at ss with doubled wires
    points = [(0, 0, 1.38581e9), (0, 1023, 1.57874e9), (14, 512, 2.10043e9), (28, 512, 3.77760e9),
              (31, 0, 4.12490e9), (31, 1023, 4.67050e9)]
    law = ch.fit_band_law(points)
    assert np.max(np.abs(ch.law_misses(law, points))) < 1e-9
    grid = ch.band_law(law, np.arange(32)[:, None], np.arange(0, 1024, 31)[None, :])
    assert np.all(np.diff(grid, axis=0) > 0) and np.all(np.diff(grid, axis=1) > 0)


def test_band_law_rises_with_band_and_code():
    law = ch.fit_band_law(synthetic())
    assert ch.band_law(law, 31, 512) > ch.band_law(law, 0, 512)
    assert ch.band_law(law, 10, 1023) > ch.band_law(law, 10, 0)
    steps = ch.band_steps(law)
    assert len(steps) == 31 and all(step == pytest.approx(1 / SHRINK - 1, rel=0.01) for step in steps)


def test_model_band_fields_from_the_law():
    points = synthetic()
    law = ch.fit_band_law(points)
    fields = ch.model_band_fields(points, law)
    assert fields["band_low_hz"][10] == pytest.approx(made_up(10, 0), rel=1e-9)
    assert fields["band_high_hz"][31] == points[-1][2]
    # the law is straight in the code, so no bow; a point bowed up reads a positive bow
    assert fields["dac_bow"] == pytest.approx(0.0, abs=1e-9)
    bowed = [(b, d, f * (1.01 if (b, d) == (20, 464) else 1.0)) for b, d, f in points]
    assert ch.model_band_fields(bowed, law)["dac_bow"] > 0.03
    assert fields["band_step"][5] == pytest.approx(made_up(6, 512) / made_up(5, 512) - 1, rel=1e-6)


def known_ring(bow=0.04, stale=0.97):
    """Typed ends 3% slow of a made-up ring, and that ring's band 13 run at both ends and two codes."""
    low = [stale * made_up(b, 0) for b in range(32)]
    high = [stale * made_up(b, 1023) for b in range(32)]
    ends = (made_up(13, 0), made_up(13, 1023))
    inside = [(13, d, float(ch.bowed(*ends, bow, d))) for d in (467, 478)]
    points = [(13, 0, ends[0]), (13, 1023, ends[1]), (14, 512, made_up(14, 512))] + inside
    return low, high, points


def test_known_band_takes_its_own_ends_and_bow():
    low, high, points = known_ring()
    fields = ch.known_band_fields(low, high, 0.07, points)
    assert fields["band_low_hz"][13] == points[0][2]
    assert fields["band_high_hz"][13] == points[1][2]
    assert fields["dac_bow"] == pytest.approx(0.04, rel=1e-9)
    assert float(ch.bowed(fields["band_low_hz"][13], fields["band_high_hz"][13], fields["dac_bow"], 467)) == \
        pytest.approx(points[3][2], rel=1e-12)
    # the other bands keep their start, and the line point of band 14 is no band end
    assert fields["band_low_hz"][14] == low[14] and fields["band_high_hz"][12] == high[12]
    assert [p[:2] for p in fields["band_points"]] == [[13, 0], [13, 467], [13, 478], [13, 1023]]
    middle = 512
    assert fields["band_step"][13] == pytest.approx(
        float(ch.bowed(low[14], high[14], 0.04, middle) / ch.bowed(*[p[2] for p in points[:2]], 0.04, middle)) - 1,
        rel=1e-9)


def test_known_band_needs_both_ends_and_clean_figures():
    low, high, points = known_ring()
    assert ch.known_band_fields(low, high, 0.07, [points[0], points[2], points[3]]) == {}
    # with no code inside the band the start's bow holds
    assert ch.known_band_fields(low, high, 0.07, points[:2])["dac_bow"] == 0.07
    for bad in (float("nan"), 0.0, -1e9):
        with pytest.raises(ch.CharacteriseError):
            ch.known_band_fields(low, high, 0.07, points[:3] + [(13, 467, bad)])
    with pytest.raises(ch.CharacteriseError):
        ch.known_band_fields(low, high, 0.07, [(13, 0, 3e9), (13, 1023, 2.9e9)])


def test_tuning_runs_of_the_calling_bench_set_the_model_band(tmp_path):
    from ilcm import spice, tuning
    from model.params import Params

    typed = Params.typed("tt")
    corner = spice.Corner(name="tt", vdd=0.7, temp=25.0, rfac=1.0, cfac=1.0, wire=1.0,
                          header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", folder=tmp_path)
    ghz = {(13, 0): 2.99625, (13, 1023): 3.43265, (13, 467): 3.19990, (14, 512): 3.33923}
    known = {key: tuning.Point(key[0], key[1], value, 0.42, 0.0) for key, value in ghz.items()}
    lines = ([f'.include "{corner.header}"'], [f'.include "{corner.netlist}"'])
    measured = ch.measurements(*lines, corner, tmp_path / "charac", parts=(), known=known, log=lambda *a, **k: None)
    assert measured["band_low_hz"][13] == pytest.approx(2.99625e9, rel=1e-12)
    assert measured["band_high_hz"][13] == pytest.approx(3.43265e9, rel=1e-12)
    params = ch.to_params(Params, "tt", measured)
    assert params.f_free_hz(13, 467) == pytest.approx(3.19990e9, rel=1e-9)
    # the typed ends ran the same code 3% slow
    assert typed.f_free_hz(13, 467) < 0.975 * 3.19990e9
    assert params.band_low_hz[12] == typed.band_low_hz[12]
    assert "calling bench" in params.sources["band_low_hz"]
    # a bench that runs the tuning part fits the whole law instead
    without = ch.measurements(*lines, corner, tmp_path / "charac", parts=(), log=lambda *a, **k: None)
    assert "band_low_hz" not in without


def test_band_law_needs_points_that_fix_it():
    with pytest.raises(ch.CharacteriseError):
        ch.fit_band_law(synthetic()[:3])
    # no band 0 or 31, so the law would reach past its points
    with pytest.raises(ch.CharacteriseError):
        ch.fit_band_law(synthetic(points=[(10, 0), (10, 1023), (20, 0), (20, 1023)]))
    # every point at one code leaves the DAC span free
    with pytest.raises(ch.CharacteriseError, match="do not fix"):
        ch.fit_band_law(synthetic(points=[(0, 512), (14, 512), (28, 512), (31, 512)]))
    # one band at two codes cannot fix a span that changes with the band
    with pytest.raises(ch.CharacteriseError, match="do not fix"):
        ch.fit_band_law(synthetic(points=[(0, 0), (0, 1023), (14, 512), (31, 512)]))


def test_band_law_refuses_garbled_points():
    bad = synthetic()
    bad[2] = (bad[2][0], bad[2][1], float("nan"))
    with pytest.raises(ch.CharacteriseError):
        ch.fit_band_law(bad)
    with pytest.raises(ch.CharacteriseError):
        ch.fit_band_law(synthetic(points=POINTS[:-1] + [(32, 0)]))
    with pytest.raises(ch.CharacteriseError):
        ch.fit_band_law(synthetic(points=POINTS[:-1] + [(30.5, 0)]))
    with pytest.raises(ch.CharacteriseError):
        ch.fit_band_law([(b, d, "fast") for b, d, _ in synthetic()])
    with pytest.raises(ch.CharacteriseError):
        ch.fit_band_law([p[:2] for p in synthetic()])
    # a ring slower in a higher band
    swapped = [(b, d, f) if b != 28 else (b, d, 0.5 * f) for b, d, f in synthetic()]
    with pytest.raises(ch.CharacteriseError, match="period"):
        ch.fit_band_law(swapped)
    # a DAC that slows the ring
    with pytest.raises(ch.CharacteriseError, match="DAC"):
        ch.fit_band_law(synthetic(span=(-0.1, 0.0)))


def test_bias_run_again_when_still_moving(tmp_path, monkeypatch):
    runs = []

    def run(deck, folder, name):
        stop = float(deck.split(".tran")[1].split()[1])
        runs.append(stop)
        t = np.arange(0, stop, 20e-12)
        tau = 18e-9 if stop < 100e-9 else 6e-9
        current = -20e-6 * np.where(t >= 0.1e-9, 1 - 0.5 * np.exp(-(t - 0.1e-9) / tau), 0.5)
        write_wave(Path(folder) / f"{name}.txt", {"time": t, "i(vtop)": current})

    monkeypatch.setattr(ch.spice, "run", run)
    monkeypatch.setattr(ch, "bias_deck", lambda corner, vtop, data, stop: f".tran 2e-11 {stop:.4e}\n")
    monkeypatch.setattr(ch, "priced", lambda name, deck, folder: name)
    settled, tau = ch.bias_settling(None, tmp_path, 0.4, lambda text: None)
    assert runs == [pytest.approx(80e-9), pytest.approx(160e-9)]
    assert tau == pytest.approx(6e-9, rel=0.01)


# ----------------------------------------------------------------------------
# Phase-response curve
# ----------------------------------------------------------------------------

def test_curve_extremes_in_either_order():
    lead = np.linspace(-0.25, 0.1875, 8)
    correction = 0.1 * np.sin(2 * np.pi * (lead + 0.05) / 0.5) + np.where(lead > 0, 0.02, 0.0)
    (most, most_at), (least, least_at) = ch.curve_extremes(lead, correction)
    assert most == pytest.approx(correction.max()) and most_at == lead[np.argmax(correction)]
    assert least == pytest.approx(correction.min()) and least_at == lead[np.argmin(correction)]
    flipped = ch.curve_extremes(lead[::-1], correction[::-1])
    assert flipped == ((most, most_at), (least, least_at))


def test_curve_without_a_sign_change_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.curve_extremes([0.0, 0.1, 0.2], [0.01, 0.02, 0.03])
    with pytest.raises(ch.CharacteriseError):
        ch.curve_extremes([0.0, 0.1, 0.2], [0.01, np.nan, -0.03])


# ----------------------------------------------------------------------------
# DAC latency and bias settling
# ----------------------------------------------------------------------------

def test_settling_of_a_first_order_step():
    t = np.arange(0, 5e-9, 0.25e-9)
    step, tau = 1e-9, 0.4e-9
    value = 0.40 + np.where(t >= step, 0.01 * (1 - np.exp(-(t - step) / tau)), 0.0)
    found = ch.settling_after(t, value, step)
    # within 10% after 2.3 tau, read on the next sample
    assert 2.3 * tau <= found <= 2.3 * tau + 0.25e-9
    falling = 0.80 - value
    assert ch.settling_after(t, falling, step) == pytest.approx(found)


def test_a_step_settled_by_the_first_value_after_it_reads_that_values_time():
    # the ring's period means sit between samples; a DAC step at ff was within 10% from
    # the first mean after it, which must read as a positive time, not zero
    t = np.arange(0.125e-9, 5e-9, 0.25e-9)
    value = np.where(t >= 1e-9, 0.41, 0.40)
    assert ch.settling_after(t, value, 1e-9) == pytest.approx(0.125e-9)


def test_settling_fails_on_a_run_still_moving_or_no_step():
    t = np.arange(0, 5e-9, 0.25e-9)
    late = np.full_like(t, 0.4)
    late[-2:] = (0.405, 0.41)
    with pytest.raises(ch.CharacteriseError):
        ch.settling_after(t, late, 1e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.settling_after(t, np.full_like(t, 0.4), 1e-9, floor=1e-4)


def test_latency_in_decisions():
    assert ch.latency_decisions(1.2e-9, 3.333e-9) == 1
    assert ch.latency_decisions(4.0e-9, 3.333e-9) == 2


def test_cycle_means_of_a_sine():
    t = np.linspace(0, 1e-9, 2001)
    value = 0.5 + 0.1 * np.sin(2 * np.pi * t / 0.25e-9)
    means, centres = ch.cycle_means(t, value, np.arange(0, 1.01e-9, 0.25e-9))
    assert np.allclose(means, 0.5, atol=1e-4)
    assert np.allclose(centres, [0.125e-9, 0.375e-9, 0.625e-9, 0.875e-9])


def test_read_latency_from_a_wave(tmp_path):
    t = np.arange(0, 3e-9, 2e-12)
    period, step, tau = 0.25e-9, 0.6e-9, 0.3e-9
    vtop = 0.40 + np.where(t >= step, 0.005 * (1 - np.exp(-(t - step) / tau)), 0.0)
    vtop += 0.02 * np.sin(2 * np.pi * t / period)
    ring = np.sin(2 * np.pi * (t - 0.05e-9) / period)
    path = tmp_path / "latency.txt"
    write_wave(path, {"time": t, "v(xcore.xring.vtop)": vtop, "v(xcore.s0p)": ring, "v(xcore.s0n)": -ring})
    found = ch.read_latency(path, step, 3e-9 - 2e-12)
    assert 0.4e-9 < found < 1.2e-9


def test_read_latency_fails_on_a_garbled_wave(tmp_path):
    path = tmp_path / "latency.txt"
    path.write_text("time v(xcore.xring.vtop) v(xcore.s0p) v(xcore.s0n)\n0 0.4 0.1\n1e-12 x 0.2 0.3\n")
    with pytest.raises((MeasureError, ch.CharacteriseError)):
        ch.read_latency(path, 0.6e-9, 4e-9)
    t = np.arange(0, 1e-9, 1e-12)
    write_wave(path, {"time": t, "v(xcore.xring.vtop)": np.zeros_like(t)})
    with pytest.raises(ch.CharacteriseError):
        ch.read_latency(path, 0.6e-9, 1e-9)


def test_bias_settling_of_a_slow_current(tmp_path):
    t = np.arange(0, 80e-9, 20e-12)
    tau = 6e-9
    current = -20e-6 * np.where(t >= 0.1e-9, 1 - 0.5 * np.exp(-(t - 0.1e-9) / tau), 0.5)
    path = tmp_path / "bias.txt"
    write_wave(path, {"time": t, "i(vtop)": current})
    # 0.5 exp(-x / tau) = 1e-3 at x = tau ln(500)
    settled, found_tau = ch.read_bias(path, 0.1e-9, 80e-9 - 20e-12)
    assert settled == pytest.approx(tau * np.log(500), abs=40e-12)
    assert found_tau == pytest.approx(tau, rel=0.01)
    write_wave(path, {"time": t, "i(vtop)": -20e-6 * (1 + t / 80e-9)})
    with pytest.raises(ch.CharacteriseError):
        ch.read_bias(path, 0.1e-9, 80e-9 - 20e-12)


# ----------------------------------------------------------------------------
# Duty step, inputs and Params
# ----------------------------------------------------------------------------

def test_duty_step_over_the_search():
    runs = {code: 0.45 + 0.0004 * code for code in (64, 192, 320, 448, 137, 138)}
    assert ch.duty_step(runs, 138) == pytest.approx(0.0004)
    with pytest.raises(ch.CharacteriseError):
        ch.duty_step({code: 0.6 - 0.0004 * code for code in (64, 192, 320)}, 192)
    with pytest.raises(ch.CharacteriseError):
        ch.duty_step({64: 0.5}, 64)


def test_include_lines():
    assert str(ch.include_path(['.include "/a/header.spice"'], "header")) == "/a/header.spice"
    with pytest.raises(ch.CharacteriseError):
        ch.include_path([".param vdd=0.7", ".temp 25"], "header")
    with pytest.raises(ch.CharacteriseError):
        ch.include_path(["* header"], "header")


def test_measured_fields_go_into_the_typed_params():
    @dataclasses.dataclass
    class Params:
        corner: str
        dac_latency: int
        zero_correction_pct: float

        @classmethod
        def typed(cls, corner):
            return cls(corner, 1, 0.1)

    found = ch.to_params(Params, "ss_wire_2", {"dac_latency": 2})
    assert found == Params("ss_wire_2", 2, 0.1)
    with pytest.raises(ch.CharacteriseError):
        ch.to_params(Params, "tt", {"no_such_field": 1})


# ----------------------------------------------------------------------------
# Curve runs around the unstable zero
# ----------------------------------------------------------------------------

# (k, input delay, lead, correction) of the 0.8 GHz curve runs of the loop bench at tt
CURVE_RUNS_TT = [(0, -180.00e-12, -0.0916, -0.0408), (1, -160.47e-12, -0.0292, +0.0046),
                 (2, -140.94e-12, +0.0332, +0.0603), (3, -121.41e-12, +0.0958, +0.1136),
                 (4, -101.88e-12, +0.1583, +0.1318), (5, -82.34e-12, +0.2207, +0.0822),
                 (6, -62.81e-12, -0.2168, -0.0062), (7, -43.28e-12, -0.1544, -0.0538)]


def test_falling_zero_between_two_runs_and_across_the_last():
    assert ch.falling_zero(CURVE_RUNS_TT, 8) == 5
    # at ss the correction falls between the last run and the first, half a ring cycle on
    turned = [(k, d, lead, c) for k, d, lead, c in CURVE_RUNS_TT[6:] + CURVE_RUNS_TT[:6]]
    turned = [((k - 6) % 8, d, lead, c) for k, d, lead, c in turned]
    assert ch.falling_zero(turned, 8) == 7
    with pytest.raises(ch.CharacteriseError):
        ch.falling_zero(CURVE_RUNS_TT[:7], 8)
    with pytest.raises(ch.CharacteriseError):
        ch.falling_zero([(k, d, lead, abs(c) + 0.01) for k, d, lead, c in CURVE_RUNS_TT], 8)


def test_denser_curve_runs_between_the_two_runs_around_the_zero():
    class Bench:
        asked = []

        def phase_run(self, corner, tuned, k, count):
            self.asked.append(k)
            lead = 0.2207 + (k - 5) * 0.0625
            return k, -82.34e-12 + (k - 5) * 19.53e-12, (lead + 0.25) % 0.5 - 0.25, 0.0822 - (k - 5) * 0.09, 0.3e-9

    class Tuned:
        runs = list(CURVE_RUNS_TT)
        curve = None

    bench, tuned = Bench(), Tuned()
    ch.denser_curve(None, bench, tuned, 8, 3, lambda text: None)
    assert bench.asked == [5.25, 5.5, 5.75]
    lead, correction = tuned.curve
    assert len(lead) == 11 and len(tuned.runs) == 11
    assert correction[np.argmin(np.abs(lead - 0.2363))] == pytest.approx(0.0822 - 0.0225, abs=1e-9)


def test_a_curve_run_between_two_phases_has_its_own_name(monkeypatch):
    bench = ch.load_bench("injection")
    names = []

    class Stop(Exception):
        pass

    def run_deck(corner, tuned, case, name, *args):
        names.append(name)
        raise Stop

    monkeypatch.setattr(bench, "run_deck", run_deck)
    monkeypatch.setattr(bench, "window_drive", lambda *args: "")
    tuned = bench.Tuned(bench.CASES["0p8"], None, 13, marker=0.4e-9)
    for k in (5, 5.5):
        with pytest.raises(Stop):
            bench.phase_run(None, tuned, k, 8)
    assert names == ["phase05", "phase05p50"]
