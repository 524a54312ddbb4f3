# ----------------------------------------------------------------------------
# spice.py   Corner set-up, deck assembly and ngspice runs
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from ilcm import price

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"

LEAF_CELLS = ("dcc_skew", "duty_detect", "strongarm", "duty_trim", "doubler", "injector", "ring_stage", "ring_start",
              "band_bank", "ring_dac", "bb_gate", "div4", "cml2cmos", "out_swap")

# Corners of the locked limits, for hand runs outside signoff
CORNERS = {
    "tt": {"card": "7nm_TT.pm", "vdd": 0.70,  "temp": 25,  "rfac": 1.00, "cfac": 1.00},
    "ss": {"card": "7nm_SS.pm", "vdd": 0.665, "temp": 100, "rfac": 1.15, "cfac": 1.15},
    "ff": {"card": "7nm_FF.pm", "vdd": 0.735, "temp": 0,   "rfac": 0.85, "cfac": 0.85},
}

# Lines of an ngspice log that make a run worthless.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|can't find model|unknown subckt",
                   re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    rfac: float
    cfac: float
    wire: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_env(environ=os.environ):
    """The corner that signoff hands a command bench through SIGNOFF_* variables."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset (use 'signoff sim signoff/ilcm.toml BENCH')")
    try:
        return Corner(
            name=environ["SIGNOFF_CORNER"],
            vdd=float(environ["SIGNOFF_VDD"]),
            temp=float(environ["SIGNOFF_TEMP"]),
            rfac=float(environ.get("SIGNOFF_RFAC", "1")),
            cfac=float(environ.get("SIGNOFF_CFAC", "1")),
            wire=float(environ.get("SIGNOFF_WIRE", "1")),
            header=Path(environ["SIGNOFF_HEADER"]),
            netlist=Path(environ["SIGNOFF_NETLIST"]),
            folder=Path(environ["SIGNOFF_DIR"]),
        )
    except ValueError as error:
        raise SpiceError(f"a SIGNOFF_* number does not parse: {error}") from None


def kit_models(environ=os.environ):
    """The ASAP7 model folder under $PDK_ROOT."""
    if not environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set, so the ASAP7 models cannot be found")
    models = Path(environ["PDK_ROOT"]) / "asap7" / "models"
    if not (models / "osdi" / "bsimcmg.osdi").is_file():
        raise SpiceError(f"no ASAP7 BSIM-CMG model under {models}")
    return models


def hand_corner(name, folder, wire=1, overrides=None):
    """Header, leaf netlist and .spiceinit for a run outside signoff, as signoff lays them.

    overrides changes vdd, temp, rfac or cfac of the named corner (crossing runs). Returns
    the environment that a command bench expects.
    """
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name}")
    values = dict(CORNERS[name], **(overrides or {}))
    models = kit_models()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(
        f".include {models / 'ngspice' / values['card']}\n"
        f".temp {values['temp']}\n"
        f".param vdd={values['vdd']} rfac={values['rfac']} cfac={values['cfac']} wire={wire}\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {models / 'osdi' / 'bsimcmg.osdi'}\n")
    parts = []
    for cell in LEAF_CELLS:
        source = CIRCUITS / f"{cell}.sp"
        if not source.is_file():
            raise SpiceError(f"{source} is missing")
        parts.append(source.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return {
        "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(values["vdd"]), "SIGNOFF_TEMP": str(values["temp"]),
        "SIGNOFF_RFAC": str(values["rfac"]), "SIGNOFF_CFAC": str(values["cfac"]), "SIGNOFF_WIRE": str(wire),
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
        "SPICE_USERINIT_DIR": str(folder),
    }


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def flatten(path, skip=LEAF_CELLS, seen=None):
    """The text of a parent circuit file with its includes read in.

    Includes of leaf cells are dropped, because the corner's netlist already defines them.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        name = Path(match[1])
        if name.stem in skip:
            continue
        lines.append(flatten(path.parent / name, skip, seen))
    return "\n".join(lines)


def deck_start(corner, title):
    """Title, corner header and leaf netlist: the first lines of every deck a bench writes."""
    return "\n".join([
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
    ]) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def check_log(text, log):
    """Raise on any line that makes the run worthless, or when no analysis finished."""
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SpiceError(f"{log}: {bad[0][:200]}")
    if "No. of Data Rows" not in text and "Total analysis time" not in text:
        raise SpiceError(f"{log}: ngspice ran no analysis")


# At most this many ngspice processes of one bench at a time, whatever its threads do
JOBS = max(1, int(os.environ.get("ILCM_JOBS", "2")))
_SLOTS = threading.BoundedSemaphore(JOBS)

# Runs of this process, so that a bench whose result is already lost can stop the rest
_RUNNING = set()
_RUNNING_LOCK = threading.Lock()
_STOPPED = threading.Event()


def stop_runs():
    """Kill every ngspice run of this process and refuse new ones.

    A bench calls this once one of its parallel parts has failed, since its figures are
    lost and the other runs would only take CPU time from the rest of CI.
    """
    _STOPPED.set()
    with _RUNNING_LOCK:
        for process in list(_RUNNING):
            process.kill()


def allow_runs():
    """Undo stop_runs (for tests)."""
    _STOPPED.clear()


# Priced work of every run this process started, reruns included
_PRICED = [0.0]
_PRICED_LOCK = threading.Lock()


def priced_work():
    """Transistor time points of every run that this process has started."""
    with _PRICED_LOCK:
        return _PRICED[0]


def add_priced_work(points):
    """Add work priced elsewhere, such as a child bench's own printed total."""
    with _PRICED_LOCK:
        _PRICED[0] += points


def priced_work_lines():
    """The bench's priced_work line in millions, after a line that gives the unit."""
    return ["# priced work in millions of transistor time points",
            f"priced_work = {priced_work() / 1e6:.3f}"]


def print_priced_work():
    for line in priced_work_lines():
        print(line, flush=True)


def run(deck, folder, name):
    """Write and run one deck in batch mode, one thread. Returns (log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # priced where ngspice will read it, so relative includes resolve as they will
    try:
        cost = price.work(deck, folder)
    except (price.PriceError, OSError) as error:
        raise SpiceError(f"{deck_path}: cannot be priced: {error}") from None
    with _SLOTS:
        if _STOPPED.is_set():
            raise SpiceError(f"{deck_path}: not run, the bench stopped its runs after a failure")
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                       errors="replace")
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        with _RUNNING_LOCK:
            _RUNNING.add(process)
            if _STOPPED.is_set():
                process.kill()
        add_priced_work(cost)
        try:
            # the run's own CPU time, read when it is reaped, since other threads run other decks
            output = process.stdout.read()
            process.stdout.close()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        finally:
            with _RUNNING_LOCK:
                _RUNNING.discard(process)
    log_path.write_text(output)
    if _STOPPED.is_set():
        raise SpiceError(f"{log_path}: stopped, the bench stopped its runs after a failure")
    # the log first, so that the error names the line that stopped the run
    check_log(output, log_path)
    if process.returncode != 0:
        raise SpiceError(f"{log_path}: ngspice exited with {process.returncode}")
    return output, usage.ru_utime + usage.ru_stime


OP_FAILED = re.compile(r"op failed|operating point", re.IGNORECASE)


def run_until_op(make, settings, folder, name, describe):
    """Run make(setting) for each setting in turn while the operating point fails.

    Returns what run returns for the first setting whose run ends; any other failure, and
    the last setting's, raises. describe(setting) names a setting in the note printed
    before the next one is tried."""
    settings = list(settings)
    for index, setting in enumerate(settings):
        try:
            return run(make(setting), folder, name)
        except SpiceError as error:
            if not OP_FAILED.search(str(error)) or index == len(settings) - 1:
                raise
            print(f"# {name}: no operating point with {describe(setting)}, trying the next", flush=True)
    raise SpiceError(f"{name}: no setting to run")


def measures(text, names):
    """Values of .meas results by name; a missing or failed measure raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match or re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", text):
            raise SpiceError(f"measure {name} missing or failed")
        found[name] = float(match[1])
    return found
