# ----------------------------------------------------------------------------
# test_crossings.py   Known-answer tests for the crossing figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
from crossings import (  # noqa: E402
    CrossingError, bench_figures, carry_figures, corrector_miss, judge_carry, judge_converter,
    judge_doubler, judge_strongarm, tuning_miss)
from ilcm import dcc_search, spice, tuning  # noqa: E402


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_as_planned():
    laid = {c.name: (c.models, c.vdd, c.temp, c.rfac, c.cfac) for c in crossings.CROSSINGS}
    assert laid == {
        "ss_cold":  ("ss", 0.665, 0, 1.15, 1.15),
        "ff_hot":   ("ff", 0.665, 100, 0.85, 0.85),
        "ss_rc085": ("ss", 0.665, 100, 0.85, 0.85),
        "ff_rc115": ("ff", 0.735, 0, 1.15, 1.15),
    }
    assert set(crossings.CROSSINGS[0].overrides()) == {"vdd", "temp", "rfac", "cfac"}


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

DOUBLER_LOG = """No. of Data Rows : 13312
pulses_enabled = 4
pulses_disabled = 0
pulses_skip = 3
pulses_in_skip = 0
width_ps = 43.012
width_min_ps = 43.012
width_max_ps = 43.0122
spacing_error_ps = 0.0002
neighbour_width_ps = 43.012
power_mw = 0.0123642
"""
DOUBLER_NAMES = ("pulses_enabled", "pulses_disabled", "pulses_skip", "pulses_in_skip", "width_ps",
                 "width_min_ps", "width_max_ps", "spacing_error_ps", "neighbour_width_ps", "power_mw")


def doubler_figures(**changes):
    figures = bench_figures(DOUBLER_LOG, DOUBLER_NAMES)
    figures.update(changes)
    return figures


def test_figures_read_by_name():
    figures = doubler_figures()
    assert figures["width_ps"] == 43.012
    assert figures["spacing_error_ps"] == 0.0002


@pytest.mark.parametrize("text", [
    DOUBLER_LOG.replace("power_mw = 0.0123642\n", ""),
    DOUBLER_LOG.replace("power_mw = 0.0123642", "power_mw = "),
    DOUBLER_LOG.replace("power_mw = 0.0123642", "power_mw = nan"),
    DOUBLER_LOG + " meas tran width_ps when v(pulse)=0.35 rise=1 failed!\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(CrossingError, match="not measured"):
        bench_figures(text, DOUBLER_NAMES)


def test_doubler_known_answer():
    text, met = judge_doubler(doubler_figures())
    assert met
    assert "width 43.01 ps" in text and "pulses 4/0/3/0" in text


@pytest.mark.parametrize("changes", [
    {"spacing_error_ps": 0.41},
    {"pulses_enabled": 3},
    {"pulses_disabled": 1},
    {"pulses_in_skip": 1},
    {"neighbour_width_ps": 41.9},
    {"power_mw": 0.51},
])
def test_doubler_misses(changes):
    assert not judge_doubler(doubler_figures(**changes))[1]


def test_strongarm_limit():
    assert judge_strongarm({"resolve_1mv_ps": 149.9}) == ("resolves 1 mV in 149.9 ps", True)
    assert not judge_strongarm({"resolve_1mv_ps": 300.0})[1]


def converter_figures(duties, power=61.0, f32=3.2, f48=4.8):
    names = ("duty_3g2_pct", "duty_b_3g2_pct", "duty_4g8_pct", "duty_b_4g8_pct")
    return {**dict(zip(names, duties)), "freq_3g2_ghz": f32, "freq_4g8_ghz": f48, "power_4g8_uw": power}


@pytest.mark.parametrize("duties, worst, met", [
    ((49.0, 50.5, 53.5, 50.0), "53.50 % (duty_4g8_pct)", False),
    ((53.5, 50.5, 49.0, 50.0), "53.50 % (duty_3g2_pct)", False),
    ((47.5, 52.0, 50.0, 50.0), "47.50 % (duty_3g2_pct)", True),
    ((52.0, 47.5, 50.0, 50.0), "47.50 % (duty_b_3g2_pct)", True),
])
def test_converter_worst_duty_in_both_orders(duties, worst, met):
    text, inside = judge_converter(converter_figures(duties))
    assert f"worst {worst}" in text
    assert inside is met


def test_converter_power_and_following():
    assert not judge_converter(converter_figures((50, 50, 50, 50), power=251.0))[1]
    # a converter that toggles at half the input rate has stopped following it
    assert not judge_converter(converter_figures((50, 50, 50, 50), f48=2.4))[1]


CARRY_OUT = """# band 31 511->512: 7.0613 GHz, kick 0.188 ps
cpu_minutes = 2.78
carry_ps_511 = 0.188
carry_ps_255 = 0.123
step_pct = 0.0145
step_min_pct = 0.0140
span_pct = 14.37
# budgets met
"""


def test_carry_known_answer():
    text, met = judge_carry(carry_figures(CARRY_OUT))
    assert met
    assert text == "kick 0.188 ps, span 14.37 %, step 0.0140 to 0.0145 %"


@pytest.mark.parametrize("first, second", [(0.31, 0.12), (0.12, 0.31)])
def test_carry_worst_kick_in_both_orders(first, second):
    out = CARRY_OUT.replace("0.188", str(first)).replace("0.123", str(second))
    text, met = judge_carry(carry_figures(out))
    assert text.startswith("kick 0.310 ps") and not met


@pytest.mark.parametrize("old, new", [("step_pct = 0.0145", "step_pct = 0.0151"),
                                      ("step_min_pct = 0.0140", "step_min_pct = 0.0059"),
                                      ("span_pct = 14.37", "span_pct = 11.9")])
def test_carry_step_and_span_misses(old, new):
    assert not judge_carry(carry_figures(CARRY_OUT.replace(old, new)))[1]


@pytest.mark.parametrize("text", ["# run failed: only 0 rising edges\ncpu_minutes = 1.0\n",
                                  CARRY_OUT.replace("span_pct = 14.37\n", "")])
def test_carry_without_figures_fails(text):
    with pytest.raises(CrossingError, match="not measured"):
        carry_figures(text)


# ----------------------------------------------------------------------------
# Runs that stop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("message, label", [
    ("x.log: Error: measure  t3  when(WHEN) : out of interval", "not measured"),
    ("x.log: doAnalyses: TRAN:  Timestep too small; time = 1e-10", "not run"),
])
def test_run_deck_labels_failures(monkeypatch, tmp_path, message, label):
    def stopped(deck, folder, name):
        raise spice.SpiceError(message)
    monkeypatch.setattr(spice, "run", stopped)
    with pytest.raises(CrossingError, match=f"^{label}: "):
        crossings.run_deck("* deck\n.end\n", tmp_path, "deck")


# ----------------------------------------------------------------------------
# Ring reach, through tune on a model ring
# ----------------------------------------------------------------------------

def model_ring(top_ghz):
    """Ring whose period grows 8 ps a band below 31, with a 14 % DAC span."""
    def frequency(band, dac):
        period = 1 / (top_ghz * 1e9) + (31 - band) * 8e-12
        return (1 + 0.14 * dac / tuning.DAC_TOP) / period

    def frequencies(corner, folder, points, jobs, estimates=None, load=None):
        return {(b, d): tuning.Point(b, d, frequency(b, d) / 1e9, 0.5, 0.0, {}) for b, d in points}

    return frequency, frequencies


def test_ring_reaches_both_targets(monkeypatch, tmp_path):
    frequency, frequencies = model_ring(6.0)
    monkeypatch.setattr(tuning, "frequencies", frequencies)
    monkeypatch.setattr(tuning, "ring_frequency", lambda corner, folder, band, dac: frequency(band, dac))
    text, met = crossings.ring(SimpleNamespace(name="model"), tmp_path)
    assert met
    assert text.count("(+0.0") + text.count("(-0.0") == 2, text


def test_ring_short_top_is_a_miss(monkeypatch, tmp_path):
    # band 31 tops out at 4.0 * 1.14 = 4.56 GHz
    frequency, frequencies = model_ring(4.0)
    monkeypatch.setattr(tuning, "frequencies", frequencies)
    monkeypatch.setattr(tuning, "ring_frequency", lambda corner, folder, band, dac: frequency(band, dac))
    text, met = crossings.ring(SimpleNamespace(name="model"), tmp_path)
    assert not met
    assert "4.8 GHz not reached: band 31 spans 4.000 to 4.560 GHz" in text


def test_tuning_messages():
    assert tuning_miss("band 31 spans 4.000 to 4.560 GHz, not the target 4.800 GHz") == (
        "4.8 GHz not reached: band 31 spans 4.000 to 4.560 GHz")
    assert tuning_miss("band 28 runs at 3.100 GHz, not above band 14 at 3.200 GHz").startswith("bank does not tune")
    assert tuning_miss("band 31 spans 4.000 to ??? GHz") is None
    assert tuning_miss("x.log: Timestep too small") is None


# ----------------------------------------------------------------------------
# Corrector reach, through find_code on a model skew stage
# ----------------------------------------------------------------------------

def model_skew(gain):
    """ck duty that rises by gain a code from the input duty at code 256."""
    def measure_duties(codes, duty, freq_ghz, header_lines, netlist_lines, workdir, vdd, run, span=False):
        return {code: duty + gain * (code - 256) for code in codes}
    return measure_duties


@pytest.fixture
def skew_corner(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdd=0.7)


def test_corrector_reaches_both_cases(monkeypatch, tmp_path, skew_corner):
    monkeypatch.setattr(dcc_search, "measure_duties", model_skew(0.0004))
    text, met = crossings.corrector(skew_corner, tmp_path)
    # 40 % needs +250 codes and 60 % needs -250 codes
    assert met
    assert text == "40 % at 0.8 GHz: code 506, ck 50.00 %; 60 % at 1.2 GHz: code 6, ck 50.00 %"


def test_corrector_short_range_is_a_miss(monkeypatch, tmp_path, skew_corner):
    monkeypatch.setattr(dcc_search, "measure_duties", model_skew(0.0002))
    text, met = crossings.corrector(skew_corner, tmp_path)
    assert not met
    assert "40 % at 0.8 GHz: ck stays below 50 %, nearest 45.10 % at code 511" in text
    assert "60 % at 1.2 GHz: ck stays above 50 %, nearest 54.88 % at code 0" in text


def test_corrector_messages():
    outside = "50% duty lies outside the code range at duty 0.4, 0.8 GHz: {64: 0.36, 448: 0.44, 511: 0.45}"
    assert corrector_miss(outside) == "40 % at 0.8 GHz: ck stays below 50 %, nearest 45.00 % at code 511"
    assert corrector_miss("ck duty is not monotonic in the code: {64: 0.4, 192: 0.39}").startswith("ck duty not")
    assert corrector_miss("measure 'rise_b0' missing or failed in x.log") is None
    with pytest.raises(CrossingError, match="unreadable"):
        corrector_miss("50% duty lies outside the code range at duty 0.4, 0.8 GHz: {64: 0.36, 448 0.44}")
