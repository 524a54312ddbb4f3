# ----------------------------------------------------------------------------
# logic_reset.py   Icarus reset test of ilcm_logic
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ilcm_logic.sv", ROOT / "tests" / "logic_reset_tb.sv"]

CASES = {
    "sequencer": {},
    "preset": {"PRESET_START": 1},
    "near_top": {"PRESET_START": 1, "PRESET_DAC": 1020, "PRESET_BAND": 31, "PRESET_DCC": 511,
                 "TRACK_STEP": 4, "INJ_DELAY": 1},
    "near_bottom": {"PRESET_START": 1, "PRESET_DAC": 1, "PRESET_BAND": 0, "PRESET_DCC": 0,
                    "TRACK_STEP": 2, "INJ_DELAY": 3},
}


def run_reset_bench(folder, parameters):
    """Run the Icarus bench and return its figures as a dict."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed or not on PATH")

    image = Path(folder) / "logic_reset.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale",
                       "-s", "logic_reset_tb", "-o", str(image)]
    compile_command += [f"-Plogic_reset_tb.{name}={value}" for name, value in parameters.items()]
    compile_command += [str(source) for source in SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    if run.returncode != 0 or "$finish called" not in output:
        raise RuntimeError(f"vvp failed (exit {run.returncode}):\n{output[-2000:]}")

    return parse_figures(output), output


def parse_figures(output):
    """cases, failures and reset_unknowns from the bench's closing lines; each exactly once."""
    found = re.findall(r"^(cases|failures|reset_unknowns) (\d+)$", output, re.MULTILINE)
    figures = {name: int(value) for name, value in found}
    if len(found) != 3 or set(figures) != {"cases", "failures", "reset_unknowns"}:
        raise RuntimeError(f"bench printed no complete set of figures:\n{output[-2000:]}")
    return figures
