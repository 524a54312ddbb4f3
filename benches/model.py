#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Phase-domain model with the RTL at one corner
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import spice  # noqa: E402
from ilcm.characterise import characterise  # noqa: E402

# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------

SEED           = 1
F_LOW_HZ       = 0.8e9
F_HIGH_HZ      = 1.2e9
F_MID_HZ       = 1.0e9

# drift
RAMP_PCT_US    = 1.0
DRIFT_START_S  = 6e-6        # ramp start, after the cold start's lock
DRIFT_HOLD_S   = 1e-6        # held at the top before the ramp back

# cold start
START_PHASES   = 8
COLD_INPUTS    = (0.8e9, 1.0e9, 1.2e9)
COLD_STOP_S    = 8e-6        # twice the specification's 4 us

# relock
STEP_S         = 100e-12
RELOCK_AT_S    = 6e-6        # step time, after the cold start's lock
RELOCK_SPAN_S  = 2e-6        # followed for this long
RELOCK_BOUND_S = 5e-12       # phase error back within this of its value before the step
RELOCK_INPUTS  = (F_LOW_HZ, F_MID_HZ, F_HIGH_HZ)


class ModelBenchError(RuntimeError):
    pass


def scenario(name, f_in_hz, stop_s, events=(), ring_phase=0.0, duty=0.5):
    """A run of the RTL with the model from reset, which the runner holds for its first 20 ns."""
    return {"name": name, "f_in_hz": f_in_hz, "duty": duty, "ring_phase": ring_phase, "seed": SEED,
            "events": list(events), "stop_s": stop_s}


def ramp_time(f_from, f_to, pct_per_us=RAMP_PCT_US):
    """Seconds that a ramp of pct_per_us of the present input needs from f_from to f_to."""
    return abs(np.log(f_to / f_from)) / (pct_per_us / 100) * 1e-6


def drift_scenario():
    """0.8 GHz up to 1.2 GHz and back at 1%/us, after lock."""
    up_at = DRIFT_START_S
    down_at = up_at + ramp_time(F_LOW_HZ, F_HIGH_HZ) + DRIFT_HOLD_S
    stop = down_at + ramp_time(F_HIGH_HZ, F_LOW_HZ) + DRIFT_HOLD_S
    events = [{"t_s": up_at, "ramp_pct_per_us": RAMP_PCT_US, "until_hz": F_HIGH_HZ},
              {"t_s": down_at, "ramp_pct_per_us": -RAMP_PCT_US, "until_hz": F_LOW_HZ}]
    return scenario("drift", F_LOW_HZ, stop, events), (up_at, stop)


def cold_scenario(f_in_hz, phase_index):
    return scenario(f"cold_{f_in_hz / 1e9:.1f}g_p{phase_index}".replace(".", "p"), f_in_hz,
                    COLD_STOP_S, ring_phase=phase_index / START_PHASES)


def relock_scenario(f_in_hz, sign):
    step_at = RELOCK_AT_S
    name = f"relock_{f_in_hz / 1e9:.1f}g_{'plus' if sign > 0 else 'minus'}".replace(".", "p")
    return scenario(name, f_in_hz, step_at + RELOCK_SPAN_S, [{"t_s": step_at, "phase_step_s": sign * STEP_S}]), step_at


# ----------------------------------------------------------------------------
# Figures from a run's summary
# ----------------------------------------------------------------------------

def field(summary, key):
    if key not in summary:
        raise ModelBenchError(f"the run's summary has no {key}")
    return summary[key]


def lock_time(summary):
    """Reset release to the first rise of lock (s), or None where lock never rose."""
    found = field(summary, "lock_time_s")
    if found is None:
        return None
    found = float(found)
    if not (np.isfinite(found) and found >= 0):
        raise ModelBenchError(f"lock rose {found} s from the reset release")
    return found


def drift_error(summary, window):
    """Largest |f_free / (4 f_in) - 1| while tracking (%), from the trace inside window."""
    trace = trace_arrays(summary, ("t_s", "f_free_hz", "f_in_hz", "lock"))
    inside = (trace["t_s"] >= window[0]) & (trace["t_s"] <= window[1])
    if not np.any(inside):
        raise ModelBenchError("the drift trace holds no edge inside the ramp")
    if not np.all(trace["lock"][inside]):
        return None
    error = trace["f_free_hz"][inside] / (4 * trace["f_in_hz"][inside]) - 1
    return float(np.max(np.abs(error)) * 100)


def trace_arrays(summary, keys):
    """Named columns of the summary's trace, each an array of one length."""
    trace = field(summary, "trace")
    columns = {}
    for key in keys:
        if key not in trace:
            raise ModelBenchError(f"the run's trace has no {key}")
        columns[key] = np.asarray(trace[key], dtype=float)
    lengths = {values.size for values in columns.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise ModelBenchError(f"the trace columns {', '.join(keys)} are empty or differ in length")
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ModelBenchError("the trace holds NaN or infinity")
    return columns


def wrap(delay, period):
    return delay - period * np.round(delay / period)


def relock_time(times, errors, slips, step_at, out_period, swaps=None, bound=RELOCK_BOUND_S):
    """Time from the step until the phase error stays within bound of its value before it (s).

    Each error is read at the end of the ck_ref4 period that starts at its time, so the
    figure runs to the end of the first period that stays within bound.

    None where the ring slips after the step or never comes back within bound. The
    model counts ring cycles from a point a quarter cycle past its lock point, so a
    relock at the adjacent lock point below reads as one cycle. A net count of one
    with out_swap changed is that relock, and not a slip. A count one high and then one
    low nets to zero and is not a slip either.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    slips = np.asarray(slips, dtype=float)
    before = errors[times < step_at]
    after = times >= step_at
    if before.size < 4 or np.count_nonzero(after) < 4:
        raise ModelBenchError("too few edges either side of the step")
    settled = before[-4:].mean()
    net = int(round(slips[after].sum()))
    swapped = swaps is not None and int(np.asarray(swaps)[-1]) != int(np.asarray(swaps)[after][0])
    # A count read across the step can come out one high and then one low, which
    # leaves the net count unchanged, so only a net count is a slip.
    if net != 0 and not (abs(net) == 1 and swapped and np.count_nonzero(slips[after]) == 1):
        return None
    off = np.abs(wrap(errors - settled, out_period)) > bound
    if off[-1]:
        return None
    ends = np.append(times[1:], 2 * times[-1] - times[-2])
    late = np.flatnonzero(off & after)
    first = late[-1] + 1 if late.size else np.flatnonzero(after)[0]
    return float(ends[first] - step_at)


def worst(values):
    """(name, value) of the largest value; None values count as never settling."""
    if not values:
        raise ModelBenchError("no values to choose from")
    missing = [name for name, value in values.items() if value is None]
    if missing:
        return missing[0], None
    return max(values.items(), key=lambda item: item[1])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def random_jitter(corner, params, folder):
    """rj_ps from the random-jitter estimate, an estimate from .noise and the ring's ISF."""
    from model.noise import rj_estimate

    record = rj_estimate([f'.include "{corner.header}"'], [f'.include "{corner.netlist}"'], corner, folder,
                         params=params)
    return float(record["rj_ps"])


def relock_figure(summary, step_at, f_in_hz):
    """relock_time of one step run, or None where lock had not risen before the step."""
    if field(summary, "lock_time_s") is None or field(summary, "release_s") + summary["lock_time_s"] > step_at:
        return None
    trace = trace_arrays(summary, ("t_s", "phase_error_s", "slips", "out_swap"))
    return relock_time(trace["t_s"], trace["phase_error_s"], trace["slips"], step_at, 1 / (4 * f_in_hz),
                       trace["out_swap"])


def describe(summary):
    lock = summary.get("lock_time_s")
    return (f"# {summary.get('name')}: lock {'never' if lock is None else f'{lock * 1e6:.3f} us'} after release, "
            f"lock lost at {[round(t * 1e6, 3) for t in summary.get('lock_lost', [])]} us, "
            f"cal_fail {summary.get('cal_fail')}, restarts {summary.get('restarts')}, "
            f"hops {len(summary.get('hops', []))}, final {summary.get('final')}")


def main():
    parser = argparse.ArgumentParser(description="Model bench: characterisation, then the model with the RTL")
    parser.add_argument("--params-only", type=Path, metavar="FILE",
                        help="characterise and write the Params JSON to FILE, with no model run")
    parser.add_argument("--no-rj", action="store_true", help="leave the random-jitter estimate out (design runs)")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    folder = corner.folder
    start_wall = time.time()
    failed = False
    figures = {}

    try:
        # characterisation
        params = characterise([f'.include "{corner.header}"'], [f'.include "{corner.netlist}"'], corner,
                              folder / "charac", log=print, run=f"model bench at {corner.name}")
        text = params.to_json()
        (folder / "params.json").write_text(text)
        if options.params_only:
            write_generated(options.params_only, params, corner)
            return 0

        from model.runner import run_many

        # every scenario in one simulator process
        drift, window = drift_scenario()
        colds = [cold_scenario(f, k) for f in COLD_INPUTS for k in range(START_PHASES)]
        steps = [relock_scenario(f, sign) for f in RELOCK_INPUTS for sign in (1, -1)]
        chosen = [drift] + colds + [step for step, _ in steps]
        summaries = dict(zip([c["name"] for c in chosen],
                             run_many([(text, c) for c in chosen], folder / "model")))
        for summary in summaries.values():
            print(describe(summary), flush=True)

        # drift
        figures["drift_error_pct"] = drift_error(summaries[drift["name"]], window)

        # cold start: worst start phase at the input whose worst phase is slowest
        starts = {(c["f_in_hz"], k % START_PHASES): lock_time(summaries[c["name"]]) for k, c in enumerate(colds)}
        by_input = {f: worst({k: v for (g, k), v in starts.items() if g == f}) for f in COLD_INPUTS}
        slowest = max(by_input, key=lambda f: np.inf if by_input[f][1] is None else by_input[f][1])
        phase, cold = by_input[slowest]
        print(f"# cold start: worst at {slowest / 1e9:.1f} GHz, start phase {phase}/{START_PHASES}", flush=True)
        figures["cold_start_us"] = None if cold is None else cold * 1e6

        # relock after a step either way at each input
        relocks = {step["name"]: relock_figure(summaries[step["name"]], step_at, step["f_in_hz"])
                   for step, step_at in steps}
        print("# relock: " + " ".join(f"{k} {'none' if v is None else f'{v * 1e9:.1f} ns'}"
                                      for k, v in relocks.items()), flush=True)
        figures["relock_ns"] = None if worst(relocks)[1] is None else worst(relocks)[1] * 1e9

        # random jitter
        if not options.no_rj:
            figures["rj_ps"] = random_jitter(corner, params, folder / "rj")
    except Exception as error:  # a bench that cannot finish prints no figure and fails
        print(f"# run failed: {type(error).__name__}: {error}", flush=True)
        failed = True
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        itself = resource.getrusage(resource.RUSAGE_SELF)
        cpu = children.ru_utime + children.ru_stime + itself.ru_utime + itself.ru_stime
        print(f"cpu_minutes = {cpu / 60:.2f}", flush=True)
        spice.print_priced_work()
        print(f"# wall minutes {(time.time() - start_wall) / 60:.2f}", flush=True)
    if failed:
        return 1

    # figures for signoff
    notes = {"drift_error_pct": "lock fell during the ramp",
             "cold_start_us": f"a start did not lock within {COLD_STOP_S * 1e6:.0f} us",
             "relock_ns": f"a step found the loop unlocked, slipped, or did not relock within "
                          f"{RELOCK_SPAN_S * 1e6:.0f} us"}
    digits = {"drift_error_pct": 4, "cold_start_us": 3, "relock_ns": 1, "rj_ps": 3}
    for key, value in figures.items():
        if value is None:
            print(f"# {key} not printed: {notes[key]} (model with the RTL)")
            continue
        if key == "rj_ps":
            print("# rj_ps is an estimate from .noise and the ring's impulse sensitivity function")
        else:
            print(f"# {key} from the model with the RTL under cocotb")
        print(f"{key} = {value:.{digits[key]}f}")
    if "rj_ps" not in figures:
        print("# rj_ps not printed: the random-jitter estimate was left out of this run")
    return 0


def write_generated(path, params, corner):
    """The Params JSON for the logic bench; its sources name the generator, since JSON holds no comment."""
    sources = dict(params.sources)
    sources["corner"] = (f"generated file, written by make model-params (benches/model.py --params-only) from "
                         f"the characterisation at {corner.name}; do not edit")
    Path(path).write_text(dataclasses.replace(params, sources=sources).to_json() + "\n")


if __name__ == "__main__":
    sys.exit(main())
