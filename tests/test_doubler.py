# ----------------------------------------------------------------------------
# test_doubler.py   Doubler testbench run at tt
# ----------------------------------------------------------------------------

import re
import shutil
import sys
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "doubler.sp"

sys.path.insert(0, str(ROOT))
from ilcm.spice import SpiceError, kit_models  # noqa: E402

EXPECTED_PULSES = 4
SKIP_WINDOW_PULSES = 3
WIDTH_PS = 38.0
WIDTH_TOLERANCE_PS = 4.0
SPACING_LIMIT_PS = 0.4
FIGURES = ("pulses_enabled", "pulses_disabled", "pulses_skip", "pulses_in_skip",
           "width_ps", "width_min_ps", "width_max_ps", "spacing_error_ps", "neighbour_width_ps")

FAILURE = re.compile(r"\bError\b|aborted|timestep too small", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*\w+\s+=\s")
MEASURE_FAILURE = re.compile(r"measure\s+\w+\s.*(out of interval|failed)|RHS .* invalid|no such variable", re.IGNORECASE)


class Figures(dict):
    """Bench figures; a figure whose measure failed fails the test that reads it."""

    log = None

    def __getitem__(self, name):
        value = super().__getitem__(name)
        if value is None:
            pytest.fail(f"the bench printed no figure {name} (its measure failed), log in {self.log}")
        return value


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the doubler bench cannot run")

    try:
        kit = kit_models()
    except SpiceError as error:
        pytest.fail(f"{error}, so the doubler bench cannot run")

    run = tmp_path_factory.mktemp("doubler_tt")
    (run / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}/osdi/bsimcmg.osdi\n")
    (run / "doubler_tt.sp").write_text(
        "* doubler_tt.sp   Corner header and doubler testbench at tt\n"
        f".include {kit}/ngspice/7nm_TT.pm\n"
        ".param vdd=0.7 rfac=1 cfac=1 wire=1\n"
        ".temp 25\n"
        f".include {BENCH}\n")

    result = subprocess.run(
        [ngspice, "-b", "doubler_tt.sp"],
        cwd=run, capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    (run / "doubler_tt.log").write_text(log)

    if result.returncode != 0:
        pytest.fail(f"ngspice exited with code {result.returncode}, log in {run}")

    # Figure lines are skipped, because spacing_error_ps would otherwise match the
    # failure pattern. A failed measure leaves its figure out and fails the tests
    # that read it.
    for line in log.splitlines():
        if not FIGURE_LINE.match(line) and FAILURE.search(line) and not MEASURE_FAILURE.search(line):
            pytest.fail(f"ngspice reported a failure ({line.strip()}), log in {run}")

    values = Figures()
    values.log = run
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        values[name] = float(match.group(1)) if match else None
    return values


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_pulses_while_enabled(figures):
    assert figures["pulses_enabled"] == EXPECTED_PULSES, (
        f"expected {EXPECTED_PULSES} pulses with inj_en high, "
        f"got {figures['pulses_enabled']:g}"
    )


def test_no_pulses_while_disabled(figures):
    assert figures["pulses_disabled"] == 0, (
        f"expected no pulses with inj_en low, got {figures['pulses_disabled']:g}"
    )


def test_skip_removes_one_pulse(figures):
    assert figures["pulses_skip"] == SKIP_WINDOW_PULSES, (
        f"expected {SKIP_WINDOW_PULSES} pulses with skip high over one of four, "
        f"got {figures['pulses_skip']:g}"
    )
    assert figures["pulses_in_skip"] == 0, (
        f"the pulse under skip was not removed ({figures['pulses_in_skip']:g} pulses inside the window)"
    )


def test_skip_leaves_neighbours_whole(figures):
    assert abs(figures["neighbour_width_ps"] - figures["width_ps"]) < 1.0, (
        f"a neighbour of the skipped pulse is {figures['neighbour_width_ps']:.2f} ps wide, "
        f"against {figures['width_ps']:.2f} ps without skip"
    )


def test_pulse_width(figures):
    for name in ("width_min_ps", "width_max_ps"):
        assert abs(figures[name] - WIDTH_PS) <= WIDTH_TOLERANCE_PS, (
            f"{name} is {figures[name]:.2f} ps, outside {WIDTH_PS:g} +/- {WIDTH_TOLERANCE_PS:g} ps"
        )


def test_edge_spacing(figures):
    assert figures["spacing_error_ps"] <= SPACING_LIMIT_PS, (
        f"pulses of rising and falling input edges are {figures['spacing_error_ps']:.3f} ps "
        f"off half a period, limit {SPACING_LIMIT_PS} ps"
    )
