# ----------------------------------------------------------------------------
# test_spice.py   ngspice log checks and measure reading
# ----------------------------------------------------------------------------

import threading
import time

import pytest

from ilcm import spice
from ilcm.spice import SpiceError, check_log, corner_from_env, kit_models, measures, run

CLEAN = """Circuit: * ring tuning point
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 4512
t_a                 =   3.04100e-09
t_b                 =   3.46010e-09
Total analysis time (seconds) = 12.3
"""


def test_clean_log_passes():
    check_log(CLEAN, "clean.log")


# ngspice stops a transient this way and still exits with 0
ABORTED = """Circuit: * closed loop f0p8_d40
Warning: singular matrix:  check node xtop.xcore.vtop
doAnalyses: TRAN:  Timestep too small; time = 6.40512e-08, timestep = 4.00000e-24: trouble with alogic_out-instance alogic_out
tran simulation(s) aborted
No. of Data Rows : 120551
"""


@pytest.mark.parametrize("text, word", [
    (ABORTED, "Timestep too small"),
    (CLEAN.replace("No. of Data Rows : 4512\n", "").replace("Total analysis time (seconds) = 12.3\n", ""),
     "no analysis"),
    (CLEAN + "Error: measure  t_c  when(WHEN) : out of interval\n", "out of interval"),
    (CLEAN + "Error: unknown subckt: x1 a b ring\n", "unknown subckt"),
])
def test_bad_logs_raise(text, word):
    with pytest.raises(SpiceError, match=word):
        check_log(text, "bad.log")


def test_measures_read_by_name():
    found = measures(CLEAN, ["t_b", "t_a"])
    assert found == {"t_a": 3.041e-09, "t_b": 3.4601e-09}


def test_failed_measure_raises():
    text = CLEAN + " .meas tran t_c when v(ck0)=0.35 rise=9 failed!\nt_c = 1.0e-09\n"
    with pytest.raises(SpiceError, match="t_c"):
        measures(text, ["t_c"])


def test_missing_measure_raises():
    with pytest.raises(SpiceError, match="t_c"):
        measures(CLEAN, ["t_a", "t_c"])


def test_run_reads_the_log(tmp_path):
    deck = "* failing measure\nV1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nR1 a 0 1k\n.tran 0.1n 20n\n" \
           ".meas tran t_bad when v(a)=0.5 rise=9\n.end\n"
    with pytest.raises(SpiceError, match="out of interval"):
        run(deck, tmp_path, "failing")


LONG_DECK = "* long run\nV1 a 0 SIN(0 1 1G)\nR1 a b 1k\nC1 b 0 1p\n.tran 1f 2u\n.end\n"


def test_stopped_runs_end_at_once_and_refuse_new_ones(tmp_path):
    caught = []

    def one():
        try:
            run(LONG_DECK, tmp_path, "long")
        except SpiceError as error:
            caught.append(str(error))

    worker = threading.Thread(target=one)
    started = time.monotonic()
    worker.start()
    time.sleep(1.0)
    try:
        spice.stop_runs()
        worker.join(timeout=30)
        assert not worker.is_alive()
        assert time.monotonic() - started < 30
        assert caught and "stopped" in caught[0]
        with pytest.raises(SpiceError, match="not run"):
            run(LONG_DECK, tmp_path, "refused")
    finally:
        spice.allow_runs()


def test_corner_needs_signoff_variables():
    with pytest.raises(SpiceError, match="SIGNOFF_HEADER"):
        corner_from_env({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
                         "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d"})
    with pytest.raises(SpiceError, match="parse"):
        corner_from_env({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7V", "SIGNOFF_TEMP": "25",
                         "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d"})


def test_kit_models_need_pdk_root():
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        kit_models({})


def test_kit_models_of_a_missing_kit_fail(tmp_path):
    with pytest.raises(SpiceError, match="no ASAP7 BSIM-CMG model"):
        kit_models({"PDK_ROOT": str(tmp_path / "nokit")})


# ----------------------------------------------------------------------------
# Priced work
# ----------------------------------------------------------------------------

PRICED_DECK = ("* priced\n.subckt inv a y vdd vss\nNp y a vdd vdd pmos_slvt nfin=2\nNn y a vss vss nmos_slvt nfin=2\n"
               ".ends inv\nXi1 a b vdd 0 inv\nXi2 b c vdd 0 inv\nNx c a 0 0 nmos_slvt nfin=1\n"
               ".tran 2p 3n\n.control\nrun\nop\n.endc\n.end\n")


@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'No. of Data Rows : 1500'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{spice.os.environ['PATH']}")


def test_run_adds_its_price_to_the_total(tmp_path, stand_in_ngspice):
    before = spice.priced_work()
    run(PRICED_DECK, tmp_path / "runs", "priced")
    run(PRICED_DECK, tmp_path / "runs", "priced_again")
    # 5 transistors, 1500 transient points and one operating point, twice
    assert spice.priced_work() - before == pytest.approx(2 * 5 * 1501)
    lines = spice.priced_work_lines()
    assert lines[0].startswith("# priced work in millions")
    assert float(lines[1].split("=")[1]) == pytest.approx(spice.priced_work() / 1e6, abs=1e-3)


def test_deck_that_cannot_be_priced_fails_before_it_runs(tmp_path, stand_in_ngspice):
    before = spice.priced_work()
    with pytest.raises(SpiceError, match="cannot be priced"):
        run("* no analysis\nNn a b 0 0 nmos_slvt\n.end\n", tmp_path, "unpriced")
    with pytest.raises(SpiceError, match="missing"):
        run('* lost include\n.include "parent.sp"\n.tran 1p 1n\n.end\n', tmp_path, "lost")
    assert spice.priced_work() == before
    assert not (tmp_path / "unpriced.log").exists()


# ----------------------------------------------------------------------------
# Operating-point fallback
# ----------------------------------------------------------------------------

def fake_runs(monkeypatch, failures):
    """spice.run replaced by one that raises the given errors in turn, then returns."""
    tried = []

    def run(deck, folder, name):
        tried.append(deck)
        if len(tried) <= len(failures):
            raise spice.SpiceError(failures[len(tried) - 1])
        return "log", 1.5

    monkeypatch.setattr(spice, "run", run)
    return tried


def test_a_failed_operating_point_takes_the_next_setting(monkeypatch, capsys):
    tried = fake_runs(monkeypatch, ["x.log: doAnalyses: op failed"])
    found = spice.run_until_op(lambda s: f"deck {s}", (0, 1, 2), "/tmp", "run", lambda s: f"setting {s}")
    assert found == ("log", 1.5) and tried == ["deck 0", "deck 1"]
    assert "no operating point with setting 0, trying the next" in capsys.readouterr().out


def test_another_failure_is_not_retried(monkeypatch):
    tried = fake_runs(monkeypatch, ["x.log: timestep too small"])
    with pytest.raises(spice.SpiceError, match="timestep"):
        spice.run_until_op(lambda s: f"deck {s}", (0, 1, 2), "/tmp", "run", str)
    assert tried == ["deck 0"]


def test_the_last_setting_failing_raises(monkeypatch):
    tried = fake_runs(monkeypatch, ["op failed"] * 3)
    with pytest.raises(spice.SpiceError, match="op failed"):
        spice.run_until_op(lambda s: f"deck {s}", (0, 1, 2), "/tmp", "run", str)
    assert len(tried) == 3
