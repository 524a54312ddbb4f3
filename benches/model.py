#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Phase-domain model with the RTL at one corner
# ----------------------------------------------------------------------------

import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, spice  # noqa: E402
from ilcm.characterise import characterise  # noqa: E402

# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------

SEED           = 1
RELEASE_S      = 0.1e-6      # reset release in every scenario
F_LOW_HZ       = 0.8e9
F_HIGH_HZ      = 1.2e9
F_MID_HZ       = 1.0e9

# drift
RAMP_PCT_US    = 1.0
DRIFT_START_S  = 5e-6        # ramp starts this long after reset release, once locked
DRIFT_HOLD_S   = 1e-6        # held at the top before the ramp back

# cold start
START_PHASES   = 8
COLD_STOP_S    = 8e-6        # twice the specification's 4 us

# relock
STEP_S         = 100e-12
RELOCK_AT_S    = 5e-6        # step time after reset release
RELOCK_SPAN_S  = 2e-6        # followed for this long
RELOCK_BOUND_S = 5e-12       # phase error back within this of its value before the step
RELOCK_INPUTS  = (F_LOW_HZ, F_MID_HZ, F_HIGH_HZ)


class ModelBenchError(RuntimeError):
    pass


def scenario(name, f_in_hz, stop_s, events=(), ring_phase=0.0, duty=0.5):
    reset = [{"t_s": 0.0, "rst_n": 0}, {"t_s": RELEASE_S, "rst_n": 1}]
    return {"name": name, "f_in_hz": f_in_hz, "duty": duty, "ring_phase": ring_phase, "seed": SEED,
            "events": reset + list(events), "stop_s": stop_s}


def ramp_time(f_from, f_to, pct_per_us=RAMP_PCT_US):
    """Seconds that a ramp of pct_per_us, taken on the middle input, needs from f_from to f_to."""
    return abs(f_to - f_from) / (F_MID_HZ * pct_per_us / 100) * 1e-6


def drift_scenario():
    """0.8 GHz up to 1.2 GHz and back at 1%/us of the middle input, after lock."""
    up_at = RELEASE_S + DRIFT_START_S
    down_at = up_at + ramp_time(F_LOW_HZ, F_HIGH_HZ) + DRIFT_HOLD_S
    stop = down_at + ramp_time(F_HIGH_HZ, F_LOW_HZ) + DRIFT_HOLD_S
    events = [{"t_s": up_at, "ramp_pct_per_us": RAMP_PCT_US, "until_hz": F_HIGH_HZ},
              {"t_s": down_at, "ramp_pct_per_us": -RAMP_PCT_US, "until_hz": F_LOW_HZ}]
    return scenario("drift", F_LOW_HZ, stop, events), (up_at, stop)


def cold_scenario(f_in_hz, phase_index):
    return scenario(f"cold_{f_in_hz / 1e9:.1f}g_p{phase_index}".replace(".", "p"), f_in_hz,
                    RELEASE_S + COLD_STOP_S, ring_phase=phase_index / START_PHASES)


def relock_scenario(f_in_hz, sign):
    step_at = RELEASE_S + RELOCK_AT_S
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
    if not np.isfinite(found) or found < RELEASE_S:
        raise ModelBenchError(f"lock rose at {found} s, before the reset release at {RELEASE_S} s")
    return found - RELEASE_S


def drift_error(summary, window):
    """Largest |f_free / (4 f_in) - 1| while tracking (%), from the trace inside window."""
    trace = trace_arrays(summary, ("t_s", "f_free_hz", "f_in_hz", "locked"))
    inside = (trace["t_s"] >= window[0]) & (trace["t_s"] <= window[1])
    if not np.any(inside):
        raise ModelBenchError("the drift trace holds no edge inside the ramp")
    if not np.all(trace["locked"][inside]):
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


def relock_time(times, errors, slips, step_at, out_period, bound=RELOCK_BOUND_S):
    """Time from the step until the phase error stays within bound of its value before it (s).

    None where the ring slips after the step or never comes back within bound.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    slips = np.asarray(slips, dtype=float)
    before = errors[times < step_at]
    after = times >= step_at
    if before.size < 4 or np.count_nonzero(after) < 4:
        raise ModelBenchError("too few edges either side of the step")
    settled = before[-4:].mean()
    if np.any(slips[after] != 0):
        return None
    off = np.abs(wrap(errors - settled, out_period)) > bound
    if off[-1]:
        return None
    late = np.flatnonzero(off & after)
    if late.size == 0:
        return 0.0
    return float(times[late[-1] + 1] - step_at)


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

def random_jitter(params, folder):
    """rj_ps from the random-jitter estimate, or None where that estimate is not built."""
    try:
        from model.noise import rj_ps
    except ImportError:
        return None
    return float(rj_ps(params, folder))


def main():
    parser = argparse.ArgumentParser(description="Model bench: characterisation, then the model with the RTL")
    parser.add_argument("--params-only", type=Path, metavar="FILE",
                        help="characterise and write the Params JSON to FILE, with no model run")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    folder = corner.folder
    start_wall = time.time()
    failed = False
    figures = {}

    try:
        # characterisation
        params = characterise([f'.include "{corner.header}"'], [f'.include "{corner.netlist}"'], corner,
                              folder / "charac", log=print)
        text = params.to_json()
        (folder / "params.json").write_text(text)
        if options.params_only:
            write_generated(options.params_only, text, corner)
            return 0

        from model.runner import run

        work = folder / "model"

        def simulate(chosen):
            summary = run(text, chosen, work)
            print(f"# {chosen['name']}: lock {summary.get('lock_time_s')}, lock lost {summary.get('lock_lost')}, "
                  f"cal_fail {summary.get('cal_fail')}, restarts {summary.get('restarts')}", flush=True)
            return summary

        # drift
        chosen, window = drift_scenario()
        summary = simulate(chosen)
        if field(summary, "lock_lost"):
            print(f"# drift: lock fell at {field(summary, 'lock_lost')} s", flush=True)
        figures["drift_error_pct"] = drift_error(summary, window)

        # cold start: every input once, then every start phase at the slowest to lock
        first = {f: lock_time(simulate(cold_scenario(f, 0))) for f in RELOCK_INPUTS}
        slowest = worst({f: value for f, value in first.items()})[0]
        starts = {0: first[slowest]}
        for index in range(1, START_PHASES):
            starts[index] = lock_time(simulate(cold_scenario(slowest, index)))
        phase, cold = worst(starts)
        print(f"# cold start at {slowest / 1e9:.1f} GHz: " + " ".join(
            f"phase {k}/{START_PHASES} {'none' if v is None else f'{v * 1e6:.3f} us'}" for k, v in starts.items()),
            flush=True)
        figures["cold_start_us"] = None if cold is None else cold * 1e6

        # relock after a step either way at each input
        relocks = {}
        for f_in in RELOCK_INPUTS:
            for sign in (1, -1):
                chosen, step_at = relock_scenario(f_in, sign)
                trace = trace_arrays(simulate(chosen), ("t_s", "phase_error_s", "slips"))
                relocks[chosen["name"]] = relock_time(trace["t_s"], trace["phase_error_s"], trace["slips"],
                                                      step_at, 1 / (4 * f_in))
        name, relock = worst(relocks)
        print("# relock: " + " ".join(f"{k} {'none' if v is None else f'{v * 1e9:.1f} ns'}"
                                      for k, v in relocks.items()), flush=True)
        figures["relock_ns"] = None if relock is None else relock * 1e9
        figures["rj_ps"] = random_jitter(params, folder / "rj")
    except (spice.SpiceError, measure.MeasureError, ModelBenchError, ImportError, KeyError, ValueError) as error:
        print(f"# run failed: {error}", flush=True)
        failed = True
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        itself = resource.getrusage(resource.RUSAGE_SELF)
        cpu = children.ru_utime + children.ru_stime + itself.ru_utime + itself.ru_stime
        print(f"cpu_minutes = {cpu / 60:.2f}", flush=True)
        print(f"# wall minutes {(time.time() - start_wall) / 60:.2f}", flush=True)
    if failed:
        return 1

    # figures for signoff, every one from the model with the RTL under cocotb
    notes = {"drift_error_pct": "the ring lost lock during the ramp",
             "cold_start_us": f"a start did not lock within {COLD_STOP_S * 1e6:.0f} us",
             "relock_ns": f"a step slipped or did not relock within {RELOCK_SPAN_S * 1e6:.0f} us",
             "rj_ps": "the random-jitter estimate is not built yet"}
    units = {"drift_error_pct": 4, "cold_start_us": 3, "relock_ns": 1, "rj_ps": 3}
    for key, value in figures.items():
        if value is None:
            print(f"# {key} not printed (model): {notes[key]}")
        else:
            source = "model estimate" if key == "rj_ps" else "model with the RTL"
            print(f"# {key} from the {source}")
            print(f"{key} = {value:.{units[key]}f}")
    return 0


def write_generated(path, text, corner):
    """The Params JSON for the logic bench, naming its generator as the first key."""
    body = json.loads(text)
    generated = {"generated_by": f"make model-params (benches/model.py --params-only at {corner.name})"}
    generated.update(body)
    Path(path).write_text(json.dumps(generated, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
