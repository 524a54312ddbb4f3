#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py   Ring tuning range over bands and DAC ends
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import spice, tuning  # noqa: E402

JOBS_DEFAULT = 4


def jobs_from_env(environ=os.environ):
    text = environ.get("ILCM_JOBS", str(JOBS_DEFAULT))
    try:
        jobs = int(text)
    except ValueError:
        raise SystemExit(f"ring: ILCM_JOBS={text!r} is not a whole number") from None
    if not 1 <= jobs <= 64:
        raise SystemExit(f"ring: ILCM_JOBS={jobs} is out of range")
    return jobs


def main():
    parser = argparse.ArgumentParser(description="Ring tuning range over bands and DAC ends")
    parser.add_argument("--load", type=Path, help="deck fragment of further loads on the clock core")
    options = parser.parse_args()
    if options.load is not None and not options.load.is_file():
        raise SystemExit(f"ring: {options.load} is missing")
    corner = spice.corner_from_env()
    jobs = jobs_from_env()
    start_wall = time.time()
    points = [(band, code) for band in range(tuning.BANDS) for code in (0, tuning.DAC_TOP)]
    status = 0
    try:
        found = tuning.frequencies(corner, corner.folder / "ring", points, jobs, load=options.load)
        table = {key: point.ghz for key, point in found.items()}
        figures = tuning.range_figures(table)
    except spice.SpiceError as error:
        print(f"# ring: {error}", file=sys.stderr, flush=True)
        status = 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
    if status:
        return status

    # figures for signoff
    print(f"f_min_ghz = {figures['f_min_ghz']:.4f}")
    print(f"f_max_ghz = {figures['f_max_ghz']:.4f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")

    # tuning table
    for band, code in points:
        print(f"band {band} code {code} ghz {table[band, code]:.5f} vtop {found[band, code].vtop:.4f}")
    print(f"# least overlap between bands {figures['overlap_band']} and {figures['overlap_band'] + 1}")
    print(f"# wall minutes {(time.time() - start_wall) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
