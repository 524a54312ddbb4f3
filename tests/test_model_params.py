# ----------------------------------------------------------------------------
# test_model_params.py   Typed parameters, band law and their JSON
# ----------------------------------------------------------------------------

import dataclasses
import json
import math

import pytest

from model import params
from model.params import Params, ParamsError


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_typed_set_survives_json(corner):
    typed = Params.typed(corner)
    again = Params.from_json(typed.to_json())
    assert again == typed
    assert again.corner == corner


def test_every_typed_field_names_its_run():
    typed = Params.typed("ss")
    named = {f.name for f in dataclasses.fields(Params)} - {"corner", "sources"}
    assert named <= set(typed.sources)
    assert "estimate" not in typed.sources["prc_shift"]


def test_a_corner_without_its_curve_scales_tts_and_says_so(monkeypatch):
    monkeypatch.delitem(params.CURVES, "ss")
    typed = Params.typed("ss")
    assert "estimate" in typed.sources["prc_shift"]
    scale = params.LOCK_RANGE["ss"] / params.LOCK_RANGE["tt"]
    assert typed.prc_shift[0] == pytest.approx(params.CURVES["tt"][0][0][1] * scale, abs=1e-6)


def test_unknown_corner_fails():
    with pytest.raises(ParamsError):
        Params.typed("sf")


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def garbled(change):
    data = json.loads(Params.typed("tt").to_json())
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("dac_latency"),
    lambda d: d.update(spare=1),
    lambda d: d.update(dac_latency=1.5),
    lambda d: d.update(dac_latency=0),
    lambda d: d.update(dac_settle_s=-1e-9),
    lambda d: d.update(vdd="0.7"),
    lambda d: d.update(prc_shift=d["prc_shift"][:-1]),
    lambda d: d.update(prc_phase=list(reversed(d["prc_phase"]))),
    lambda d: d.update(prc_shift=[abs(v) + 0.01 for v in d["prc_shift"]]),
    lambda d: d.update(band_low_hz=d["band_low_hz"][:31]),
    lambda d: d.update(band_high_hz=d["band_low_hz"]),
    lambda d: d.update(injection_ratio=-0.1),
    lambda d: d.update(prc_high={"f_in_hz": 1.2e9, "phase": d["prc_phase"]}),
    lambda d: d.update(prc_high=dict(d["prc_high"], f_in_hz=0.5e9)),
    lambda d: d.update(prc_high=dict(d["prc_high"], shift=d["prc_high"]["shift"][1:])),
    lambda d: d.update(sources={"nothing": "run"}),
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ParamsError):
        Params.from_json(garbled(change))


@pytest.mark.parametrize("text", ["", "[1, 2]", "{'corner': 'tt'}", "null"])
def test_text_that_is_not_parameters_fails(text):
    with pytest.raises(ParamsError):
        Params.from_json(text)


def test_nan_fails():
    text = garbled(lambda d: d.update(dcc_step_s=math.nan))
    assert "NaN" in text
    with pytest.raises(ParamsError):
        Params.from_json(text)
    with pytest.raises(ParamsError):
        dataclasses.replace(Params.typed("tt"), dcc_offset_v=math.nan)


# ----------------------------------------------------------------------------
# Band law
# ----------------------------------------------------------------------------

def test_band_law_keeps_the_ring_bench_ends():
    typed = Params.typed("tt")
    assert typed.f_free_hz(0, 0) == pytest.approx(2.03857e9, rel=1e-12)
    assert typed.f_free_hz(31, 1023) == pytest.approx(7.83447e9, rel=1e-12)
    assert Params.typed("ss").f_free_hz(31, 1023) == pytest.approx(6.04566e9, rel=1e-12)


def test_band_law_meets_the_codes_for_four_times_the_input():
    typed = Params.typed("tt")
    assert typed.f_free_hz(14, 475) == pytest.approx(3.2e9, rel=0.002)
    assert typed.f_free_hz(24, 476) == pytest.approx(4.8e9, rel=0.002)


def test_dac_step_against_the_carry_bench():
    # carry bench at tt: mean step 0.0149% of frequency
    typed = Params.typed("tt")
    assert typed.dac_step(16, 512) * 100 == pytest.approx(0.0149, rel=0.15)


def test_fit_recovers_a_known_bow_and_fills_a_band():
    low = [1e9 * 1.03 ** b for b in range(params.BANDS)]
    high = [1.15 * f for f in low]
    points = [(b, 0, f) for b, f in enumerate(low) if b != 7] + [(b, 1023, f) for b, f in enumerate(high)]
    bow = 0.08
    points += [(b, d, params.law(low[b], high[b], bow, d)) for b, d in ((3, 300), (20, 700), (28, 512))]
    fitted_low, fitted_high, fitted_bow, step = params.fit_band_law(points)
    assert fitted_bow == pytest.approx(bow, rel=1e-9)
    assert fitted_low[7] == pytest.approx(low[7], rel=1e-6)
    assert step[5] == pytest.approx(0.03, rel=1e-6)


def test_fit_fails_without_two_bands_at_each_end():
    with pytest.raises(ParamsError):
        params.fit_band_law([(0, 0, 3e9), (0, 1023, 3.4e9), (1, 1023, 3.5e9)])
    with pytest.raises(ParamsError):
        params.fit_band_law([(0, 0, 3e9), (1, 0, 3.1e9), (0, 1023, -1.0), (1, 1023, 3.5e9)])


def test_duty_step_scales_with_the_input():
    typed = Params.typed("tt")
    # 40% at 0.8 GHz and 60% at 1.2 GHz are 125 + 83.3 ps of skew apart, codes 447 and 119 at tt
    assert (447 - 119) * typed.dcc_step_s == pytest.approx(0.1 / 0.8e9 + 0.1 / 1.2e9, rel=1e-9)
    assert typed.dcc_centre_code == 255
    assert typed.duty_step(1.2e9) == pytest.approx(1.5 * typed.duty_step(0.8e9))
