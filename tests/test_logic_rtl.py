# ----------------------------------------------------------------------------
# test_logic_rtl.py   ilcm_logic's legs and registers in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "logic_legs_tb.sv", ROOT / "rtl" / "ilcm_logic.sv"]


def run_legs(folder, rtl=SOURCES[1], **parameters):
    """Checks of the stand-in bench as {name: (passed, detail)}."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed or not on PATH")
    image = Path(folder) / "legs.vvp"
    command = ["iverilog", "-g2012", "-s", "logic_legs_tb", "-o", str(image)]
    command += [f"-Plogic_legs_tb.{name}={value}" for name, value in parameters.items()]
    command += [str(SOURCES[0]), str(rtl)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "$finish called" in output, output[-2000:]
    checks = {name: (passed == "1", detail.strip())
              for name, passed, detail in re.findall(r"^check (.+?) ([01]) ?(.*)$", output, re.MULTILINE)}
    total = re.search(r"^cases (\d+)$", output, re.MULTILINE)
    assert checks and total and int(total.group(1)) == len(checks), output[-2000:]
    return checks


@pytest.fixture(scope="module")
def legs(tmp_path_factory):
    return run_legs(tmp_path_factory.mktemp("legs"))


@pytest.mark.parametrize("name", [
    "injection starts", "band search", "calculated code", "duty mean code", "detector trim", "lock",
    "tracks its zero", "out_swap follows polarity", "duty trim", "duty code", "dac reads never mix",
    "lock held through the sweep", "band read", "freeze holds the code", "control reads back"])
def test_leg(legs, name):
    passed, detail = legs[name]
    assert passed, detail


def test_short_ring_ends_in_cal_fail(tmp_path):
    checks = run_legs(tmp_path, SHORT=1)
    assert all(passed for passed, _ in checks.values()), checks


def test_reads_without_the_hold_mix(tmp_path):
    # the high byte read live in place of its hold must be caught
    text = SOURCES[1].read_text()
    old = "4'hB:    read_data = {6'b000000, dac_high_hold};"
    assert text.count(old) == 1
    rtl = tmp_path / "ilcm_logic.sv"
    rtl.write_text(text.replace(old, "4'hB:    read_data = {6'b000000, status_read[25:24]};"))
    passed, detail = run_legs(tmp_path, rtl=rtl)["dac reads never mix"]
    assert not passed, detail


def test_uncancelled_offset_is_caught(tmp_path):
    # the chop-1 search alone leaves the comparator offset in the code
    text = SOURCES[1].read_text()
    old = "duty_code  <= 9'(({1'b0, duty_first} + {1'b0, duty_result} + 10'd1) >> 1);"
    assert text.count(old) == 1
    rtl = tmp_path / "ilcm_logic.sv"
    rtl.write_text(text.replace(old, "duty_code  <= duty_result;"))
    passed, detail = run_legs(tmp_path, rtl=rtl)["duty mean code"]
    assert not passed, detail
