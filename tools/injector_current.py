#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# injector_current.py   Injected against stage current for Adler's fit
# ----------------------------------------------------------------------------
"""Rerun a locking run of the injection bench with current probes on ring stage 1."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import injection, measure, price, spice   # noqa: E402
from model import adler                              # noqa: E402

STAGE_LINE    = "Xstage1 s0p s0n s1p s1n vtop vdd vss ring_stage"
INJECTOR_LINE = "Xinjector pulse s1p s1n vdd vss injector"
PROBED_STAGE  = ("Xstage1 s0p s0n s1p_o s1n_o vtop vdd vss ring_stage\n"
                 "Vstage_p s1p_o s1p 0\nVstage_n s1n_o s1n 0")
PROBED_INJ    = "Vinj s1p s1p_i 0\nXinjector pulse s1p_i s1n vdd vss injector"
PATTERN_RING  = 32           # ring cycles in one skip pattern (eight input cycles)
PROBES        = ("i(v.xtop.xcore.xring.vinj)", "i(v.xtop.xcore.xring.vstage_p)",
                 "i(v.xtop.xcore.xring.vstage_n)")


def probed_deck(text, header, netlist):
    """The run deck on a new corner lay-out, with the three probes and their wrdata."""
    for line in (STAGE_LINE, INJECTOR_LINE):
        if text.count(line) != 1:
            raise SystemExit(f"the deck holds {text.count(line)} copies of '{line}', not one")
    includes = re.findall(r'(?m)^\.include "[^"]+"$', text)
    if len(includes) < 2:
        raise SystemExit("the deck does not start with its header and netlist includes")
    text = text.replace(includes[0], f'.include "{header}"', 1).replace(includes[1], f'.include "{netlist}"', 1)
    text = text.replace(STAGE_LINE, PROBED_STAGE).replace(INJECTOR_LINE, PROBED_INJ)
    names = " ".join(injection.STAGE_1) + " " + " ".join(PROBES)
    text, count = re.subn(r"(?m)^wrdata \S+ .*$", f"wrdata injector.txt {names}", text)
    if count != 1:
        raise SystemExit(f"the deck holds {count} wrdata lines, not one")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=Path, help="a lockNN.sp deck that the injection bench wrote")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--patterns", type=int, default=1, help="skip patterns read at the end of the run")
    parser.add_argument("--reuse", action="store_true", help="read the waveforms of an earlier run in --out")
    args = parser.parse_args()

    seconds = 0.0
    if not args.reuse:
        environment = spice.hand_corner(args.corner, args.out)
        deck = probed_deck(args.deck.read_text(), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        count, points, minutes = price.cpu_minutes(deck, args.out)
        print(f"# price: {count} transistors, {points:.0f} time points, {minutes:.2f} CPU minutes", flush=True)
        os.environ["SPICE_USERINIT_DIR"] = environment["SPICE_USERINIT_DIR"]
        _, seconds = spice.run(deck, args.out, "injector")
    wave = measure.read_wrdata(args.out / "injector.txt")
    missing = [name for name in PROBES if name not in wave]
    if missing:
        raise SystemExit(f"the run wrote no {missing}; it wrote {sorted(wave)}")

    # ring frequency over the window, from stage 1's crossings
    time = wave["time"]
    crossings = injection.stage_1_crossings(wave)
    # locked, so the mean over whole patterns is a quarter of the input period
    window = crossings[-2 * PATTERN_RING * args.patterns - 1:]
    period = 2 * (window[-1] - window[0]) / (window.size - 1)
    cycles = PATTERN_RING * args.patterns
    start = crossings[-1] - (cycles + 0.25) * period
    stage = (wave[PROBES[1]] - wave[PROBES[2]]) / 2
    injected = wave[PROBES[0]]
    ratio = adler.current_ratio(time, injected, stage, 1 / period, start, cycles)
    print(f"# ring {1e-9 / period:.5f} GHz over {cycles} cycles from {start * 1e9:.3f} ns; "
          f"injected {abs(adler.harmonic(time, injected, 1 / period, start, cycles)) * 1e6:.2f} uA, "
          f"stage {abs(adler.harmonic(time, stage, 1 / period, start, cycles)) * 1e6:.2f} uA "
          f"at the ring frequency; {seconds / 60:.2f} CPU minutes")
    print(f"injection_ratio = {ratio:.4f}")


if __name__ == "__main__":
    main()
