#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py   Ring tuning range over bands and DAC ends
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, spice, top, tuning  # noqa: E402

JOBS_DEFAULT = 4

# Whole-top comparison
TOP_INPUT_HZ   = 1.0e9       # input clock of the whole top, injection held off
TOP_STEPS      = 100         # time steps a cycle of four times the input
TOP_STOP_S     = 3.0e-9
TOP_COUNT_S    = 1.0e-9      # count from here to the end
DCC_CODE       = 256


@dataclass
class TopCase:
    name: str
    f_in: float
    duty: float = 0.5

    @property
    def period(self):
        return 1 / self.f_in


def jobs_from_env(environ=os.environ):
    text = environ.get("ILCM_JOBS", str(JOBS_DEFAULT))
    try:
        jobs = int(text)
    except ValueError:
        raise SystemExit(f"ring: ILCM_JOBS={text!r} is not a whole number") from None
    if not 1 <= jobs <= 64:
        raise SystemExit(f"ring: ILCM_JOBS={jobs} is out of range")
    return jobs


def count_frequency(time, high, low, start):
    """Mean frequency of the rising crossings of high over low from start to the end (Hz)."""
    edges = measure.crossings(np.asarray(time), np.asarray(high) - np.asarray(low), 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} ring edges after {start:.3g} s, need 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def compare(corner, band, code, load):
    """One code from rest, from a neighbour band's snapshot, and in the whole top (GHz)."""
    folder = corner.folder / f"compare_b{band}_d{code}"
    rest = tuning.measure_point(corner, folder / "rest", band, code, load=load)
    other = band + 1 if band < tuning.BANDS - 1 else band - 1
    near = tuning.measure_point(corner, folder / "near", other, code, load=load)
    snapped = tuning.measure_point(corner, folder / "snap", band, code, near, load)

    # whole top, started from the snapshot run's end state, injection and strobes never on
    case = TopCase("compare", TOP_INPUT_HZ)
    drive = top.static_drive(case, band, code, DCC_CODE, 2 * TOP_STOP_S)
    start = {(f"xtop.{name}" if name.startswith("xcore.") else name): value
             for name, value in snapped.snapshot.items()}
    saves = ["v(xtop.xcore.s0p)", "v(xtop.xcore.s0n)"]

    def deck(shunt):
        return top.top_deck(corner, case, f"whole top free-running, band {band} dac {code}", drive, TOP_STOP_S,
                            None, saves, "top.txt", TOP_STEPS, shunt, start=start)

    top.run_top(deck, folder / "top", "top")
    wave = measure.read_wrdata(folder / "top" / "top.txt")
    whole = count_frequency(wave["time"], wave[saves[0]], wave[saves[1]], TOP_COUNT_S) / 1e9
    return rest, snapped, whole


def main():
    parser = argparse.ArgumentParser(description="Ring tuning range over bands and DAC ends")
    parser.add_argument("--load", type=Path, help="deck fragment of further loads on the clock core")
    parser.add_argument("--compare", type=int, nargs=2, metavar=("BAND", "CODE"),
                        help="only compare one code from rest, from a snapshot and in the whole top")
    options = parser.parse_args()
    if options.load is not None and not options.load.is_file():
        raise SystemExit(f"ring: {options.load} is missing")
    corner = spice.corner_from_env()
    if options.compare:
        band, code = options.compare
        try:
            rest, snapped, whole = compare(corner, band, code, options.load)
        except (spice.SpiceError, measure.MeasureError) as error:
            print(f"# ring: {error}", file=sys.stderr, flush=True)
            return 1
        finally:
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
            spice.print_priced_work()
        print(f"# band {band} code {code}: {rest.ghz:.6f} GHz from rest, {snapped.ghz:.6f} GHz from the "
              f"snapshot of another band ({(snapped.ghz / rest.ghz - 1) * 100:+.4f} %), {whole:.6f} GHz "
              f"in the whole top ({(whole / rest.ghz - 1) * 100:+.4f} %)")
        return 0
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
        spice.print_priced_work()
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
