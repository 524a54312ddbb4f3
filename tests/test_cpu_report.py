# ----------------------------------------------------------------------------
# test_cpu_report.py   CPU report on sign-off folders with known answers
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cpu_report", ROOT / "tools" / "cpu_report.py")
cpu_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_report)


def lay(folder, runs, recorded):
    for (bench, corner), text in runs.items():
        path = folder / "spec" / bench / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
    (folder / "cpu").mkdir()
    for name, line in recorded.items():
        (folder / "cpu" / f"{name}.cpu").write_text(line)


def test_report_flags_a_bench_over_budget(tmp_path, capsys):
    lay(tmp_path, {("ring", "tt"): "f_min_ghz = 2.0\ncpu_minutes = 7.50\npriced_work = 120.5\n",
                   ("loop", "ss"): "cpu_minutes = 12.00\ncpu_minutes = 51.25\npriced_work = 3000.0\n",
                   ("outputs", "tt"): "cpu_minutes = 19.0\npriced_work = 900\n",
                   ("outputs", "ff"): "cpu_minutes = 19.0\npriced_work = 450.25\n"},
        {"signoff": "signoff 120.00\n", "tests": "unit tests 3.50\n"})
    assert cpu_report.report(tmp_path, tmp_path / "cpu") == 0
    out = capsys.readouterr().out
    # the last cpu_minutes line of a log is the bench's own total
    assert "loop        ss              51.25     3000.0     45.0  over budget" in out
    assert "outputs     tt              19.00      900.0     20.0\n" in out
    assert "outputs     ff              19.00      450.2     11.0  over budget" in out
    assert "ring        tt               7.50      120.5      8.0\n" in out
    assert "benches                     96.75     4470.8\n" in out
    assert "total                      123.50               290.0\n" in out


def test_report_names_a_bench_that_printed_no_time(tmp_path, capsys):
    lay(tmp_path, {("ring", "ss"): "Timestep too small\n"}, {"signoff": "signoff 1\n", "tests": "unit tests 1\n"})
    assert cpu_report.report(tmp_path, tmp_path / "cpu") == 0
    out = capsys.readouterr().out
    assert "ring        ss               none       none      8.0  stopped before it printed its CPU time and priced work" in out
    assert "1 bench runs stopped before reporting CPU time or priced work: ring/ss" in out


def test_missing_priced_work_is_not_read_as_zero(tmp_path, capsys):
    lay(tmp_path, {("injection", "ff"): "cpu_minutes = 6.25\n",
                   ("ring", "tt"): "priced_work = 80.0\n# run failed\n"},
        {"signoff": "signoff 1\n", "tests": "unit tests 1\n"})
    assert cpu_report.report(tmp_path, tmp_path / "cpu") == 0
    out = capsys.readouterr().out
    assert "injection   ff               6.25       none      8.0  stopped before it printed its priced work" in out
    assert "ring        tt               none       80.0      8.0  stopped before it printed its CPU time" in out
    assert "benches                      6.25       80.0\n" in out


@pytest.mark.parametrize("line", ["priced_work = lots", "cpu_minutes = ", "priced_work = 1.2.3"])
def test_garbled_figure_line_fails(tmp_path, capsys, line):
    lay(tmp_path, {("ring", "tt"): f"cpu_minutes = 7.50\n{line}\n"},
        {"signoff": "signoff 1\n", "tests": "unit tests 1\n"})
    assert cpu_report.report(tmp_path, tmp_path / "cpu") == 1
    assert "unreadable line" in capsys.readouterr().err


def test_report_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert cpu_report.report(tmp_path, tmp_path / "cpu") == 1
    assert cpu_report.report(tmp_path / "nothing", tmp_path / "cpu") == 1


def test_report_without_the_recorded_totals_fails(tmp_path):
    lay(tmp_path, {("ring", "tt"): "cpu_minutes = 7.50\n"}, {"tests": "unit tests 3.50\n"})
    assert cpu_report.report(tmp_path, tmp_path / "cpu") == 1


def test_garbled_record_fails(tmp_path):
    lay(tmp_path, {("ring", "tt"): "cpu_minutes = 7.50\n"}, {"signoff": "signoff lots\n", "tests": "unit tests 1\n"})
    with pytest.raises(SystemExit):
        cpu_report.report(tmp_path, tmp_path / "cpu")


def test_doubled_wire_note_runs_have_their_own_budget():
    assert cpu_report.budget("loop", "ss_wire_2") < 1
    assert cpu_report.budget("ring", "ss_wire_2") == 8
    assert cpu_report.budget("nobench", "tt") is None


def test_doubled_wire_note_runs_are_not_counted_as_stopped(tmp_path, capsys):
    lay(tmp_path, {("loop", "ss_wire_2"): "# loop bench at wire = 2: no figure\n", ("ring", "tt"): "cpu_minutes = 7.5\npriced_work = 1\n"},
        {"signoff": "signoff 8\n", "tests": "unit tests 1\n"})
    assert cpu_report.report(tmp_path, tmp_path / "cpu") == 0
    out = capsys.readouterr().out
    assert "loop        ss_wire_2        none       none      0.5  note only, no run" in out
    assert "stopped before" not in out
