#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py   Output phase against the input from a loop run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot ck0 phase against the input clock")
    parser.add_argument("wrdata", help="waveform file written by the loop bench")
    parser.add_argument("--f-in", type=float, required=True, help="input frequency, Hz")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    wave = measure.read_wrdata(args.wrdata)
    t = wave["time"]
    half = args.vdd / 2
    ref = measure.crossings(t, wave["v(src)"], half, "rise")
    ck0 = measure.crossings(t, wave["v(ck0)"], half, "rise")
    enable = measure.crossings(t, wave["v(inj_en)"], half, "rise")
    out_period = 1 / (4 * args.f_in)

    phases = measure.phase(ref, ck0, out_period)
    turns = np.unwrap(phases * 2 * np.pi / out_period) / (2 * np.pi)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(ref[:turns.size] * 1e9, turns * out_period * 1e12, ".-", markersize=3, linewidth=0.8)
    for time in enable:
        axis.axvline(time * 1e9, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("ck0 delay after ck_in (ps)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
