# ----------------------------------------------------------------------------
# test_dcc_search.py   Corrector code search on made-up skew runs
# ----------------------------------------------------------------------------

import pytest

from ilcm import dcc_search, spice

PERIOD = 1 / 1.2e9


def fake_log(duties, stuck=()):
    """An ngspice log of the spanning deck: each copy's ck at its duty, stuck copies with failed measures."""
    lines = ["No. of Data Rows : 2400"]
    for index, duty in enumerate(duties):
        if index in stuck:
            for name in ("rise_b", "fall_b", "rise_c"):
                lines += [f"Error: measure  {name}{index}  when(WHEN) : out of interval",
                          f" .meas tran {name}{index} when v(ck{index})=0.3325 rise=2 failed!"]
            continue
        rise = 0.9e-9
        lines += [f"rise_b{index} = {rise:.6e}", f"fall_b{index} = {rise + duty * PERIOD:.6e}",
                  f"rise_c{index} = {rise + PERIOD:.6e}"]
    return "\n".join(lines) + "\n"


def stand_in(monkeypatch, tmp_path, log):
    def run(deck, folder, name):
        (tmp_path / f"{name}.log").write_text(log)
        spice.check_log(log, tmp_path / f"{name}.log")
        return log, 1.0

    monkeypatch.setattr(spice, "run", run)


def test_duties_known_answer(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, fake_log([0.40, 0.45, 0.55, 0.60]))
    duties = dcc_search.measure_duties(list(dcc_search.SPAN_CODES), 0.6, 1.2, [], [], tmp_path, 0.665, 1)
    assert duties == pytest.approx({64: 0.40, 192: 0.45, 320: 0.55, 448: 0.60})


def test_stuck_copy_left_out_of_the_span_only(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, fake_log([0.40, 0.45, 0.55, 0.60], stuck=(3,)))
    duties = dcc_search.measure_duties(list(dcc_search.SPAN_CODES), 0.6, 1.2, [], [], tmp_path, 0.665, 1, span=True)
    assert duties == pytest.approx({64: 0.40, 192: 0.45, 320: 0.55})
    with pytest.raises(spice.SpiceError):
        dcc_search.measure_duties(list(dcc_search.SPAN_CODES), 0.6, 1.2, [], [], tmp_path, 0.665, 2)


def test_other_errors_still_raise_in_the_span(monkeypatch, tmp_path):
    log = fake_log([0.40, 0.45, 0.55, 0.60], stuck=(3,)) + "Error: timestep too small\n"
    stand_in(monkeypatch, tmp_path, log)
    with pytest.raises(spice.SpiceError):
        dcc_search.measure_duties(list(dcc_search.SPAN_CODES), 0.6, 1.2, [], [], tmp_path, 0.665, 1, span=True)


def test_predict_from_three_points_of_either_order():
    for runs in ({64: 0.40, 192: 0.45, 320: 0.55}, {320: 0.55, 64: 0.40, 192: 0.45}):
        assert 192 < dcc_search.predict(runs) < 320
    with pytest.raises(dcc_search.DccSearchError):
        dcc_search.predict({64: 0.55, 192: 0.45, 320: 0.40})


def test_search_with_a_stuck_span_code(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("osdi none\n")

    def duty(code):
        return 0.40 + 0.20 * code / 448

    def run(deck, folder, name):
        codes = [int(line.split()[-1]) for line in deck.splitlines() if line.startswith("* copy")]
        stuck = tuple(k for k, code in enumerate(codes) if code >= 448)
        log = fake_log([duty(code) for code in codes], stuck)
        (tmp_path / f"{name}.log").write_text(log)
        spice.check_log(log, tmp_path / f"{name}.log")
        return log, 1.0

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    result = dcc_search.find_code(0.6, 1.2, [], [], tmp_path, vdd=0.665)
    assert result.code in (224, 225)
    assert 448 not in result.runs
