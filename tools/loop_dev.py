#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_dev.py   Loop bench on a mix of behavioural and transistor cells
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilcm.spice import LEAF_CELLS  # noqa: E402

BEHAVIOURAL = ROOT / "benches" / "behavioural"
CIRCUITS = ROOT / "circuits"
MODELS = Path("/opt/pdk/asap7/models")

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

CORNERS = {
    "tt": {"model": "7nm_TT.pm", "temp": 25, "vdd": 0.7, "rfac": 1, "cfac": 1, "wire": 1},
}


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def chosen_cells(text):
    if text == "all":
        return set(LEAF_CELLS)
    if text == "none":
        return set()
    names = {name.strip() for name in text.split(",") if name.strip()}
    unknown = names - set(LEAF_CELLS)
    if unknown:
        raise SystemExit(f"loop_dev: not leaf cells: {', '.join(sorted(unknown))}")
    return names


def write_folder(folder, corner, behavioural):
    folder.mkdir(parents=True, exist_ok=True)

    header = folder / "header.spice"
    header.write_text(
        f".include {MODELS / 'ngspice' / corner['model']}\n"
        f".temp {corner['temp']}\n"
        f".param vdd={corner['vdd']} rfac={corner['rfac']} cfac={corner['cfac']} wire={corner['wire']}\n")

    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {MODELS / 'osdi' / 'bsimcmg.osdi'}\n")

    parts = []
    for cell in LEAF_CELLS:
        source = (BEHAVIOURAL if cell in behavioural else CIRCUITS) / f"{cell}.sp"
        if not source.is_file():
            raise SystemExit(f"loop_dev: {source} is missing (list {cell} in --behavioural to use its stand-in)")
        parts.append(source.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return header, netlist


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run benches/loop.py with behavioural stand-ins for chosen leaf cells.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--behavioural", default="none", help="cell1,cell2,... or all or none")
    parser.add_argument("--out", required=True, type=Path, help="run folder")
    args = parser.parse_args()

    corner = CORNERS[args.corner]
    behavioural = chosen_cells(args.behavioural)
    folder = args.out.resolve()
    header, netlist = write_folder(folder, corner, behavioural)

    listed = ", ".join(cell for cell in LEAF_CELLS if cell in behavioural) or "none"
    print(f"# behavioural cells: {listed}", flush=True)

    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_CORNER": args.corner,
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_RFAC": str(corner["rfac"]),
        "SIGNOFF_CFAC": str(corner["cfac"]),
        "SIGNOFF_WIRE": str(corner["wire"]),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
        "SPICE_USERINIT_DIR": str(folder),
    })
    done = subprocess.run([sys.executable, "benches/loop.py"], cwd=ROOT, env=environment)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
