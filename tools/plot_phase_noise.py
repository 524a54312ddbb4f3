#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py   Output phase noise by source from an rj estimate
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import noise  # noqa: E402


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no rj estimate (run model/noise.py through tools/run_bench.py first)")
    record = json.loads(path.read_text())
    for key in ("corner", "rj_ps", "ring_hz", "isf", "ring_noise", "input_path", "converters"):
        if key not in record:
            raise SystemExit(f"{path}: no {key} in the record")
    return record


def main():
    parser = argparse.ArgumentParser(description="Plot the output phase noise of an rj estimate by source")
    parser.add_argument("record", help="rj_estimate.json of a run folder")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    record = read_record(args.record)
    frequency = noise.grid(points=400)
    sources = noise.output_sources(record, frequency)
    to_phase = (2 * math.pi * record["ring_hz"]) ** 2
    rms, _ = noise.jitter_budget(sources, frequency)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    total = sum(sources.values())
    axis.semilogx(frequency, noise.single_sideband_dbc(total * to_phase), color="black", linewidth=3,
                  alpha=0.35, label=f"total, {rms * 1e12:.2f} ps rms")
    for index, (name, density) in enumerate(sources.items()):
        axis.semilogx(frequency, noise.single_sideband_dbc(density * to_phase + 1e-30),
                      color=f"C{index}", linewidth=1.2, label=name)
    axis.semilogx(frequency, noise.single_sideband_dbc(noise.free_running(record, frequency)), color="grey",
                  linestyle=":", linewidth=1.2, label="ring free-running")
    axis.set_ylim(bottom=max(axis.get_ylim()[0], -200))
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at ck0 (dBc/Hz)")
    axis.set_title(f"Output phase noise, {record['corner']}, {record['f_in_hz'] / 1e9:.1f} GHz input: "
                   "estimate from ISF and .noise", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, f"tools/plot_phase_noise.py, {args.run}", fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
