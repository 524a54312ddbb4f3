#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# injection.py   Detuning sweep with tracking frozen and gating on
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, spice  # noqa: E402
from ilcm.dcc_search import find_code  # noqa: E402
from ilcm.top import CROSS_NODES, STROBE_NODE, run_top, static_drive, strobe_leads, top_deck  # noqa: E402
from ilcm.tuning import tune  # noqa: E402

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

DETUNING_PCT  = (-2.0, -1.0, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 2.0, 4.0)
FREE_FROM_S   = 3.5e-9       # free-running count starts once the DAC has settled
INJECT_S      = 4.5e-9       # injection and strobes start
STROBES       = 4            # strobes read after the first two
TAIL_CYCLES   = 16           # input cycles judged for slips and jitter
STEPS_A_CYCLE = 100
JOBS          = int(os.environ.get("ILCM_JOBS", "4"))


@dataclass
class Case:
    name: str
    f_in: float
    duty: float = 0.5

    @property
    def period(self):
        return 1 / self.f_in

    @property
    def t_stop(self):
        return INJECT_S + (3 + STROBES) * 4 * self.period + 2 * self.period


CASES = {"0p8": Case("f0p8", 0.8e9), "1p2": Case("f1p2", 1.2e9)}


def point_deck(corner, case, band, dac, dcc, name, shunt):
    saves = ["v(src)", "v(ck0)", "v(ck_ring4)", f"v({STROBE_NODE})", f"v({CROSS_NODES[0]})",
             f"v({CROSS_NODES[1]})", "v(bb_cross)", "v(bb_polarity)"]
    drive = static_drive(case, band, dac, dcc, INJECT_S)
    return top_deck(corner, case, f"injection sweep {case.name} dac {dac}", drive, case.t_stop, None,
                    saves, f"{name}.txt", STEPS_A_CYCLE, shunt)


def point_figures(case, path, vdd):
    """Free-running detuning, lock, output jitter and the detector's decisions of one run."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    half = vdd / 2
    out = measure.crossings(t, wave["v(ck0)"], half, "rise")
    free = out[(out >= FREE_FROM_S) & (out < INJECT_S)]
    if free.size < 3:
        raise measure.MeasureError(f"{path}: {free.size} free-running ck0 edges before injection")
    f_free = (free.size - 1) / (free[-1] - free[0])

    ref = measure.crossings(t, wave["v(src)"], half, "rise")
    ring4 = measure.crossings(t, wave["v(ck_ring4)"], half, "rise")
    stop = case.t_stop - case.period
    start = stop - TAIL_CYCLES * case.period
    slips = measure.cycle_slips(ref, ring4, case.period, start, stop)
    tail = out[(out >= start) & (out < stop)]
    leads, decisions = strobe_leads(case, path, vdd, INJECT_S, STROBES)
    return {"detuning_pct": (f_free / (4 * case.f_in) - 1) * 100, "locked": int(slips == 0),
            "jitter_ps": measure.tie_pp(tail) * 1e12, "lead_ps": float(np.mean(leads)) * 1e12,
            "early": float(np.mean(decisions))}


# ----------------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------------

def locked_span(points):
    """Slowest and fastest detuning of the run of locked points that holds the least jitter."""
    ordered = sorted(points, key=lambda p: p["detuning_pct"])
    best = min(range(len(ordered)), key=lambda k: ordered[k]["jitter_ps"] if ordered[k]["locked"] else np.inf)
    if not ordered[best]["locked"]:
        raise measure.MeasureError("no point of the sweep held lock")
    low = high = best
    while low > 0 and ordered[low - 1]["locked"]:
        low -= 1
    while high < len(ordered) - 1 and ordered[high + 1]["locked"]:
        high += 1
    return ordered[low:high + 1]


def least_jitter(span):
    """Detuning of least output jitter, from a parabola through the lowest point and its neighbours."""
    x = np.array([p["detuning_pct"] for p in span])
    y = np.array([p["jitter_ps"] for p in span])
    k = int(np.argmin(y))
    if k == 0 or k == len(span) - 1:
        return float(x[k])
    a, b, _ = np.polyfit(x[k - 1:k + 2], y[k - 1:k + 2], 2)
    if not a > 0:
        return float(x[k])
    return float(np.clip(-b / (2 * a), x[k - 1], x[k + 1]))


def decision_zero(span):
    """Detuning where the share of early decisions crosses one half, and how often it does."""
    x = [p["detuning_pct"] for p in span]
    y = [p["early"] - 0.5 for p in span]
    zeros = []
    for k in range(len(span) - 1):
        if y[k] == 0:
            zeros.append(x[k])
        elif y[k] * y[k + 1] < 0:
            zeros.append(x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1]))
    if y and y[-1] == 0:
        zeros.append(x[-1])
    return zeros


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def sweep(corner, case, jobs):
    work = corner.folder / case.name
    target = 4 * case.f_in
    band, dac_target, table = tune(corner, work / "tune", target, jobs)
    gain = (table[band, 1023] - table[band, 0]) / 1023 / target
    dcc = find_code(case.duty, case.f_in / 1e9, [f'.include "{corner.header}"'],
                    [f'.include "{corner.netlist}"'], work / "dcc", vdd=corner.vdd).code
    codes = []
    for detuning in DETUNING_PCT:
        code = int(round(dac_target + detuning / 100 / gain))
        if 0 <= code <= 1023:
            codes.append(code)
        else:
            print(f"# {case.name}: {detuning:+.2f}% lies outside band {band}'s DAC range, not run")

    def one(code):
        name = f"point_d{code}"
        run_top(lambda shunt: point_deck(corner, case, band, code, dcc, name, shunt), work, name)
        return dict(point_figures(case, work / f"{name}.txt", corner.vdd), dac=code)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        points = list(pool.map(one, codes))
    for p in sorted(points, key=lambda p: p["detuning_pct"]):
        print(f"# {case.name} band {band} dac {p['dac']:4d} detuning {p['detuning_pct']:+.3f}% "
              f"locked {p['locked']} jitter {p['jitter_ps']:.2f} ps lead {p['lead_ps']:+.2f} ps "
              f"early {p['early']:.2f}", flush=True)

    span = locked_span(points)
    zeros = decision_zero(span)
    figures = {
        "slow_edge_pct": span[0]["detuning_pct"], "fast_edge_pct": span[-1]["detuning_pct"],
        "zero_correction_pct": least_jitter(span),
        "sign_changes": len(zeros),
        "detector_zero_pct": zeros[0] if len(zeros) == 1 else float("nan"),
    }
    figures["lock_range_pct"] = figures["fast_edge_pct"] - figures["slow_edge_pct"]
    figures["slow_margin_pct"] = figures["zero_correction_pct"] - figures["slow_edge_pct"]
    print(f"# {case.name}: " + " ".join(f"{k} {v:.3f}" if isinstance(v, float) else f"{k} {v}"
                                          for k, v in figures.items()), flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Detuning sweep of the whole top, tracking frozen.")
    parser.add_argument("--input", choices=sorted(CASES), action="append",
                        help="input frequency, 0p8 or 1p2 (default both)")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    chosen = [CASES[name] for name in (options.input or sorted(CASES))]
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            futures = {case.name: pool.submit(sweep, corner, case, max(1, JOBS // len(chosen)))
                       for case in chosen}
            for name, future in futures.items():
                results[name] = future.result()
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)

    # The lock range is read from the sweep grid, so its edges are known to a grid step.
    print(f"sweep_lock_range_pct = {min(r['lock_range_pct'] for r in results.values()):.3f}")
    for name, r in results.items():
        print(f"zero_correction_pct_{name} = {r['zero_correction_pct']:.3f}")
        print(f"detector_zero_pct_{name} = {r['detector_zero_pct']:.3f}")
        print(f"sign_changes_{name} = {r['sign_changes']}")
        print(f"slow_margin_pct_{name} = {r['slow_margin_pct']:.3f}")


if __name__ == "__main__":
    main()
