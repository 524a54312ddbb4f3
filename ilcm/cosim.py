# ----------------------------------------------------------------------------
# cosim.py   Build the logic co-simulation library for d_cosim
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ("ilcm_logic.sv", "ilcm_cosim.sv")
TOP = "ilcm_cosim"
LIBRARY = "ilcm_cosim.so"
INCLUDE = ROOT / "benches" / "logic_cosim.inc"
LIBRARY_MARK = "@ILCM_COSIM_LIBRARY@"
PARAMETERS = ("PRESET_BAND", "PRESET_DAC", "PRESET_DCC", "TRACK_STEP", "ACQ_STEP", "INJ_DELAY",
              "DAC_WAIT", "START_LOCKED", "PRESET_SWAP")


class BuildError(RuntimeError):
    pass


def _clean_environment():
    # strip -march=native from inherited flags (gcc 12.2 miscompiles under it)
    environment = dict(os.environ)
    for name in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "OPT", "OPT_FAST", "OPT_SLOW", "OPT_GLOBAL"):
        if name in environment:
            flags = [flag for flag in environment[name].split() if flag != "-march=native"]
            environment[name] = " ".join(flags)
    return environment


def build_cosim(out_dir, parameters=None, rtl_dir=RTL, log_name="vlnggen.log"):
    """Build the d_cosim library into out_dir and return its path."""
    parameters = dict(parameters or {})
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise BuildError(f"unknown parameter(s): {', '.join(unknown)}")

    for tool in ("ngspice", "verilator", "g++"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} not found on PATH")

    out_dir = Path(out_dir).resolve()
    rtl_dir = Path(rtl_dir).resolve()
    if out_dir == rtl_dir or rtl_dir in out_dir.parents:
        raise BuildError("the output folder must lie outside rtl/")
    out_dir.mkdir(parents=True, exist_ok=True)

    # vlnggen refuses to run beside stale headers, and it names its output
    # after the first .v source, so an .sv build gives a bare ".so".
    for stale in out_dir.iterdir():
        if stale.name in ("inputs.h", "outputs.h", "inouts.h") or stale.name.endswith(".so"):
            stale.unlink()
    for folder in out_dir.glob("*obj_dir"):
        shutil.rmtree(folder)

    # Lint first with every warning on, because vlnggen exits with 0 even
    # when Verilator fails.
    lint = ["verilator", "--lint-only", "-Wall", "--top-module", TOP]
    lint += [f"-G{name}={int(value)}" for name, value in sorted(parameters.items())]
    lint += [str(rtl_dir / source) for source in SOURCES]
    checked = subprocess.run(lint, cwd=out_dir, capture_output=True, text=True)
    if checked.returncode != 0:
        raise BuildError("Verilator lint failed:\n" + checked.stdout + checked.stderr)

    # A reset held low from time zero gives Verilator no edge, so
    # --x-initial-edge is needed for the presets to appear before the first clock.
    arguments = ["ngspice", "vlnggen", "--", "--top-module", TOP, "--x-initial-edge", "-j", "1"]
    arguments += [f"-G{name}={int(value)}" for name, value in sorted(parameters.items())]
    arguments += [str(rtl_dir / source) for source in SOURCES]

    log_path = out_dir / log_name
    with open(log_path, "w") as log:
        result = subprocess.run(arguments, cwd=out_dir, stdout=log, stderr=subprocess.STDOUT,
                                env=_clean_environment())
    text = log_path.read_text(errors="replace")

    produced = [item for item in out_dir.iterdir() if item.name.endswith(".so")]
    if result.returncode != 0 or len(produced) != 1 or "%Error" in text:
        raise BuildError(f"vlnggen failed (exit {result.returncode}), log {log_path}:\n{text[-3000:]}")
    if "-march=native" in text:
        raise BuildError(f"build used -march=native, log {log_path}")

    library = out_dir / LIBRARY
    produced[0].rename(library)
    return library


def logic_include(library, destination, template=INCLUDE):
    """Write a copy of benches/logic_cosim.inc that points at library."""
    text = Path(template).read_text()
    if LIBRARY_MARK not in text:
        raise BuildError(f"{template} holds no {LIBRARY_MARK}")
    destination = Path(destination)
    destination.write_text(text.replace(LIBRARY_MARK, str(Path(library).resolve())))
    return destination


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the ilcm_logic d_cosim library.")
    parser.add_argument("out_dir")
    parser.add_argument("-G", dest="overrides", action="append", default=[],
                        metavar="NAME=VALUE", help="parameter override, repeatable")
    parser.add_argument("--include", metavar="FILE",
                        help="also write a ready logic_cosim.inc for this library")
    options = parser.parse_args(argv)

    parameters = {}
    for item in options.overrides:
        name, _, value = item.partition("=")
        parameters[name] = int(value, 0)

    try:
        library = build_cosim(options.out_dir, parameters)
        if options.include:
            logic_include(library, options.include)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(library)
    return 0


if __name__ == "__main__":
    sys.exit(main())
