#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_bench.py   One command bench at one corner, outside signoff
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilcm.spice import CORNERS, SpiceError, hand_corner  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run a command bench with a corner laid as signoff lays it; "
                                     "other arguments go to the bench.")
    parser.add_argument("bench", help="bench script, e.g. benches/loop.py")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override vdd, temp, rfac or cfac of the corner (crossing runs)")
    parser.add_argument("--out", required=True, type=Path, help="run folder")
    options, passed = parser.parse_known_args()

    overrides = {}
    for item in options.set:
        name, _, value = item.partition("=")
        if name not in ("vdd", "temp", "rfac", "cfac"):
            raise SystemExit(f"run_bench: cannot override {name}")
        overrides[name] = float(value)
    try:
        environment = hand_corner(options.corner, options.out, options.wire, overrides)
    except SpiceError as error:
        raise SystemExit(f"run_bench: {error}")
    print(f"# corner {options.corner} {overrides or ''} wire {options.wire}", flush=True)
    done = subprocess.run([sys.executable, options.bench, *passed], cwd=ROOT,
                          env=dict(os.environ, **environment))
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
