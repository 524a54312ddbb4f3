#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock_transient.py   Model cold start through the RTL, plotted
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import Params  # noqa: E402

PARAMS  = ROOT / "tests" / "cases" / "model_params_tt.json"
KEYS    = ("t_s", "f_in_hz", "f_free_hz", "band", "dac", "dcc_code", "lock", "inj_en")


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def cold_starts(bench, params_text, f_in_hz, folder):
    """Every start phase of the model bench's cold start at f_in_hz, run in one simulator process."""
    from model.runner import run_many

    scenarios = [bench.cold_scenario(f_in_hz, k) for k in range(bench.START_PHASES)]
    summaries = run_many([(params_text, scenario) for scenario in scenarios], folder)
    return dict(zip(range(bench.START_PHASES), summaries))


def draw(trace, release_s, lock_s, title, out):
    t = (trace["t_s"] - release_s) * 1e6
    error = (trace["f_free_hz"] / (4 * trace["f_in_hz"]) - 1) * 100
    rows = (("band", trace["band"], "band"),
            ("dac", trace["dac"], "DAC code"),
            ("dcc", trace["dcc_code"], "DCC code"),
            ("error", error, "f_free against\n4 f_in (%)"),
            ("lock", np.stack([trace["lock"], trace["inj_en"]]), "flags"))

    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(6.4, 6.6), dpi=90,
                                gridspec_kw={"height_ratios": (1, 1.2, 1, 1.4, 0.7)})
    for axis, (name, values, label) in zip(axes, rows):
        if name == "lock":
            axis.step(t, values[1] + 0.04, where="post", linewidth=0.9, color="tab:gray", label="inj_en")
            axis.step(t, values[0], where="post", linewidth=1.1, color="tab:green", label="lock")
            axis.set_ylim(-0.2, 1.3)
            axis.set_yticks((0, 1))
            axis.legend(loc="center right", fontsize=7, frameon=False)
        elif name == "error":
            axis.plot(t, values, linewidth=0.9)
            # band search spans tens of percent, tracking a few hundredths
            axis.set_yscale("symlog", linthresh=1.0)
            axis.axhline(0, color="black", linewidth=0.5)
        else:
            axis.step(t, values, where="post", linewidth=0.9)
            axis.yaxis.get_major_locator().set_params(integer=True)
        if lock_s is not None:
            axis.axvline(lock_s * 1e6, color="tab:green", linestyle=":", linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time after reset release (us)", fontsize=8)
    axes[0].set_title(title, fontsize=9)
    figure.align_ylabels(axes)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Cold start of the model with the RTL, drawn against time")
    parser.add_argument("--params", type=Path, default=PARAMS, help="Params JSON of the corner")
    parser.add_argument("--f-in", type=float, default=0.8e9, help="input frequency, Hz")
    parser.add_argument("--phase", type=int, help="start phase to draw (the slowest to lock when not given)")
    parser.add_argument("--work", type=Path, required=True, help="run folder")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    text = options.params.read_text()
    params = Params.from_json(text)
    bench = load_model_bench()
    summaries = cold_starts(bench, text, options.f_in, options.work)
    starts = {phase: bench.lock_time(summary) for phase, summary in summaries.items()}
    for phase, lock in starts.items():
        print(f"# start phase {phase}/{bench.START_PHASES}: lock "
              f"{'never' if lock is None else f'{lock * 1e6:.3f} us'} after release")
    phase = options.phase if options.phase is not None else bench.worst(starts)[0]
    if phase not in summaries:
        raise SystemExit(f"plot_lock_transient: no start phase {phase}")
    summary = summaries[phase]
    trace = bench.trace_arrays(summary, KEYS)
    (options.work / f"trace_p{phase}.json").write_text(json.dumps({key: summary["trace"][key] for key in KEYS}))

    lock = starts[phase]
    title = (f"Lock transient, model, {params.corner}, "
             f"{options.f_in / 1e9:.1f} GHz cold start, start phase {phase}/{bench.START_PHASES}\n"
             f"lock {'never' if lock is None else f'at {lock * 1e6:.3f} us'} (make lock-plot)")
    draw(trace, float(summary["release_s"]), lock, title, options.out)
    print(f"# {options.out}: {options.out.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
