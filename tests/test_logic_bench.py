# ----------------------------------------------------------------------------
# test_logic_bench.py   Logic bench summaries, checks and broken RTL
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilcm import logic_cases  # noqa: E402
from model.params import Params  # noqa: E402
from model.rtl_loop import TRACE, ScenarioError, check_scenario, summarise  # noqa: E402
from model.runner import run_many  # noqa: E402

PARAMS = Params.typed("tt")


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def synthetic(rows):
    """Trace from (t, f_free, lock, inj_en, band, phase_error) rows at 1 GHz."""
    trace = {name: [] for name in TRACE}
    for t, f_free, lock, inj, band, error in rows:
        values = dict(t_s=t, f_in_hz=1e9, f_free_hz=f_free, phase_error_s=error, slips=0, lock=lock,
                      lol=0, cal_fail=0, inj_en=inj, band=band, dac=500, dcc_code=250, dcc_chop=0, dcc_trim=16,
                      bb_trim=16, out_swap=0)
        for name in TRACE:
            trace[name].append(values[name])
    return trace


def test_summary_known_answers():
    rows = [(0e-9, 4.00e9, 0, 0, 20, 0.0), (4e-9, 4.02e9, 0, 1, 20, 0.0), (8e-9, 4.01e9, 1, 1, 20, 0.0),
            (12e-9, 4.02e9, 1, 1, 21, 0.0), (16e-9, 3.96e9, 1, 1, 21, 0.0), (20e-9, 4.0e9, 0, 0, 21, 0.0),
            (24e-9, 4.0e9, 0, 1, 21, 0.0)]
    summary = summarise(synthetic(rows), 2e-9)
    assert summary["lock_time_s"] == pytest.approx(6e-9)
    assert summary["lock_lost"] == [20e-9]
    assert summary["restarts"] == 1
    assert summary["start_error_pct"] == pytest.approx(0.5)
    assert summary["hops"] == [{"t_s": 12e-9, "from": 20, "to": 21}]
    # worst of +0.25, +0.5 and -1.0% while locked
    assert summary["max_locked_error_pct"] == pytest.approx(1.0)


def test_summary_picks_the_worst_in_either_order():
    up = [(k * 4e-9, 4e9 * (1 + d / 100), 1, 1, 20, 0.0) for k, d in enumerate((0.1, 0.4, -0.2))]
    down = [(k * 4e-9, 4e9 * (1 + d / 100), 1, 1, 20, 0.0) for k, d in enumerate((-0.2, 0.4, 0.1))]
    assert summarise(synthetic(up), 0)["max_locked_error_pct"] == pytest.approx(0.4)
    assert summarise(synthetic(down), 0)["max_locked_error_pct"] == pytest.approx(0.4)


@pytest.mark.parametrize("scenario", [
    {"f_in_hz": 1e9, "stop_s": 1e-6},
    {"name": "x", "f_in_hz": 1e9, "stop_s": 1e-6, "colour": 1},
    {"name": "x", "f_in_hz": 1e9, "stop_s": 1e-9},
    {"name": "x", "f_in_hz": 1e9, "stop_s": 1e-6, "events": [{"t_s": 1e-7, "bend": 1}]},
    {"name": "x", "f_in_hz": 1e9, "stop_s": 1e-6, "events": [{"phase_step_s": 1e-10}]},
    {"name": "x", "f_in_hz": 1e9, "stop_s": 1e-6, "events": [{"t_s": 1e-7, "ramp_pct_per_us": 1}]},
    {"name": "x", "f_in_hz": 1e9, "stop_s": 1e-6, "count_error": 2},
])
def test_garbled_scenario_fails(scenario):
    with pytest.raises(ScenarioError):
        check_scenario(scenario)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_relock_time_known_answer():
    summary = {"phase_error": [[t * 1e-9, e * 1e-12] for t, e in
                               ((0, 0), (4, 0), (8, 80), (12, 30), (16, 4), (20, 6), (24, 3), (28, 1))]}
    # back within 5 ps at 24 ns for good, 16 ns after a step at 8 ns
    assert logic_cases.relock_time(summary, 8e-9, 0.0) == pytest.approx(16e-9)
    assert logic_cases.relock_time(summary, 8e-9, 100e-12) is None


def test_ideal_codes():
    code = logic_cases.ideal_dcc_code(PARAMS, 1e9, 0.4)
    # a 40% input needs 10% of duty from the code
    assert (code - PARAMS.dcc_centre_code) * PARAMS.duty_step(1e9) == pytest.approx(0.1)
    assert logic_cases.ideal_trim(0.015, 0.001) == pytest.approx(31)
    assert logic_cases.ideal_trim(-0.015, 0.001) == pytest.approx(1)


def rounding_summary(name, start_pct):
    return {"name": name, "lock_time_s": 3e-6, "restarts": 0, "cal_fail": False, "lock_lost": [],
            "locked_slips": 0, "final": {"band": 20}, "start_error_pct": start_pct}


@pytest.mark.parametrize("high, low, passes", [(0.27, 1.05, True), (1.05, 0.27, False), (0.66, 0.66, False)])
def test_rounding_check_sign(high, low, passes):
    # a count read high calculates a slower code, so the start falls by one count
    summaries = [rounding_summary("exact", 0.66), rounding_summary("high", high),
                 rounding_summary("low", low)]
    results = logic_cases.rounding_checks(PARAMS)(summaries)
    assert all(ok for _, ok, _ in results) == passes


def test_every_case_checks_something():
    found = logic_cases.cases(PARAMS)
    assert len(found) == len({case.name for case in found}) == 40
    for case in found:
        for _, scenario in case.jobs:
            check_scenario(scenario)


# ----------------------------------------------------------------------------
# The bench against broken RTL
# ----------------------------------------------------------------------------

MUTANTS = {
    # the fault entry's patch
    "inverted": ("assign early = bb_cross ^ bb_polarity;", "assign early = ~(bb_cross ^ bb_polarity);"),
    # early taken without the lock point (R1)
    "no_polarity": ("assign early = bb_cross ^ bb_polarity;", "assign early = bb_cross;"),
}


def selected(names):
    return [case for case in logic_cases.cases(PARAMS) if case.name in names]


def misses(chosen, workdir, rtl):
    jobs = [job for case in chosen for job in case.jobs]
    summaries = run_many(jobs, workdir, rtl=rtl)
    found = []
    position = 0
    for case in chosen:
        results = case.check(summaries[position:position + len(case.jobs)])
        position += len(case.jobs)
        found += [(case.name, name) for name, ok, _ in results if not ok]
    return found


def test_bench_passes_the_rtl(tmp_path):
    assert misses(selected({"cold_1.0ghz_phase3", "lock_points"}), tmp_path, ROOT / "rtl" / "ilcm_logic.sv") == []


@pytest.mark.parametrize("mutant", sorted(MUTANTS))
def test_bench_fails_broken_rtl(mutant, tmp_path):
    old, new = MUTANTS[mutant]
    text = (ROOT / "rtl" / "ilcm_logic.sv").read_text()
    assert text.count(old) == 1
    rtl = tmp_path / "ilcm_logic.sv"
    rtl.write_text(text.replace(old, new))
    found = misses(selected({"lock_points"}), tmp_path / "work", rtl)
    assert ("lock_points", "each lock point") in found or any("locks in time" in name for _, name in found)


def test_fault_patch_applies_and_is_marked(tmp_path):
    patch = ROOT / "tests" / "faults" / "bang_bang_inverted.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "ilcm_logic.sv").write_text((ROOT / "rtl" / "ilcm_logic.sv").read_text())
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert re.search(r"assign early = ~\(bb_cross \^ bb_polarity\);", (tmp_path / "rtl" / "ilcm_logic.sv").read_text())
