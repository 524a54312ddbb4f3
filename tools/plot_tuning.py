#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py   Band tuning curves from ring bench logs
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^band (\d+) code (\d+) ghz ([0-9.eE+-]+)", re.MULTILINE)
ENDS = {"0": 0, "1023": 1}


def read_bands(path):
    """{band: (f at DAC 0, f at DAC 1023)} in GHz from the 'band N code C ghz F' lines."""
    found = {}
    for band, code, ghz in LINE.findall(Path(path).read_text(errors="replace")):
        if code in ENDS:
            found.setdefault(int(band), [None, None])[ENDS[code]] = float(ghz)
    complete = {band: tuple(pair) for band, pair in found.items() if None not in pair}
    if len(complete) != 32:
        raise SystemExit(f"{path}: {len(complete)} of 32 bands have both DAC ends")
    return complete


def main():
    parser = argparse.ArgumentParser(description="Plot ring tuning ranges per band")
    parser.add_argument("logs", nargs="+", help="CORNER=run.log of the ring bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Ring range over DAC code 0 to 1023, clock core loads, schematic")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for offset, item in enumerate(args.logs):
        corner, path = item.split("=", 1)
        bands = read_bands(path)
        for band, (low, high) in sorted(bands.items()):
            axis.plot([band + 0.25 * (offset - 1)] * 2, [low, high], color=f"C{offset}", linewidth=2,
                      label=corner if band == 0 else None)
    axis.axhspan(3.2, 4.8, color="grey", alpha=0.15, label="3.2 to 4.8 GHz")
    axis.set_xlabel("band code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
