# ----------------------------------------------------------------------------
# test_doubler.py   Doubler testbench run at tt
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "doubler.sp"
KIT = Path("/opt/pdk/asap7/models")

EXPECTED_PULSES = 4
FIGURES = ("pulses_enabled", "pulses_disabled", "width_ps", "spacing_error_ps")

SPICEINIT = f"""set num_threads=1
osdi {KIT}/osdi/bsimcmg.osdi
"""

WRAPPER = f"""* ----------------------------------------------------------------------------
* doubler_tt.sp   Corner header and doubler testbench at tt
* ----------------------------------------------------------------------------
.include {KIT}/ngspice/7nm_TT.pm
.param vdd=0.7 rfac=1 cfac=1 wire=1
.temp 25
.include {BENCH}
"""

FAILURE = re.compile(r"\bError\b|aborted|timestep too small", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*\w+\s+=\s")


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the doubler bench cannot run")

    run = tmp_path_factory.mktemp("doubler_tt")
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "doubler_tt.sp").write_text(WRAPPER)

    result = subprocess.run(
        [ngspice, "-b", "doubler_tt.sp"],
        cwd=run, capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    (run / "doubler_tt.log").write_text(log)

    if result.returncode != 0:
        pytest.fail(f"ngspice exited with code {result.returncode}, log in {run}")

    # Figure and measure lines are skipped, because spacing_error_ps would
    # otherwise match the failure pattern.
    for line in log.splitlines():
        if not FIGURE_LINE.match(line) and FAILURE.search(line):
            pytest.fail(f"ngspice reported a failure ({line.strip()}), log in {run}")

    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if match is None:
            pytest.fail(f"the bench printed no figure {name}, log in {run}")
        values[name] = float(match.group(1))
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
