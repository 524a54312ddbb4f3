# ----------------------------------------------------------------------------
# logic_cases.py   Cases and checks of the logic bench
# ----------------------------------------------------------------------------

import dataclasses
import math

AIM_PCT        = 27 / 4096 * 100     # aim register at reset
COLD_START_S   = 4e-6                # specification, cold start to lock
RELOCK_S       = 50e-9               # specification, relock after a 100 ps step
DRIFT_PCT      = 0.5                 # specification, free-running error under drift
POLARITY_S     = 5e-12               # ck0 against its phase before a step
ZERO_PCT       = 0.1                 # tracking against the zero-correction point
START_PCT      = 0.5                 # calculated code against the aim
COUNT_PCT      = 100 / 256           # one count of a 64-cycle window
COUNT_TOL_PCT  = 0.15                # gain error on a one-count shift
BAND_TOL_PCT   = 0.4                 # neighbour check resolution
STEP_TIME_S    = 3.6e-6              # input step after the slowest cold start
LEARNED_PCT    = 0.15                # hop error once the band step is learned
DUTY_STEP      = 0.02                # input duty step after the search
FOLLOW_CODES   = 2.0                 # duty code against the new input, after tracking


@dataclasses.dataclass
class Case:
    name:   str
    jobs:   list                     # (params, scenario) pairs
    check:  object                   # summaries -> [(check, passed, detail)]


def scenario(name, f_in_hz, stop_s, **fields):
    return dict({"name": name, "f_in_hz": f_in_hz, "stop_s": stop_s}, **fields)


# ----------------------------------------------------------------------------
# Known answers from the parameters
# ----------------------------------------------------------------------------

def ideal_dcc_code(params, f_in_hz, duty):
    """dcc_code that brings the input to 50% duty."""
    return params.dcc_centre_code + (0.5 - duty) / params.duty_step(f_in_hz)


def ideal_trim(offset, step):
    return 16 + offset / step


def band_distance_pct(params, band, f_in_hz):
    target = 4 * f_in_hz * (1 + AIM_PCT / 100)
    return abs(params.f_free_hz(band, 512) / target - 1) * 100


def short_ring(params, fraction, f_in_hz):
    """Parameters whose top band at full DAC lies fraction below 4 f_in."""
    scale = (1 - fraction) * 4 * f_in_hz / params.f_free_hz(31, 1023)
    return dataclasses.replace(params,
                               band_low_hz=[f * scale for f in params.band_low_hz],
                               band_high_hz=[f * scale for f in params.band_high_hz],
                               band_points=[[b, d, f * scale] for b, d, f in params.band_points])


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def tail_mean(summary, start_s, count=16):
    points = [e for t, e in summary["phase_error"] if t < start_s][-count:]
    return sum(points) / len(points) if points else math.nan


def relock_time(summary, step_s, reference_s, tolerance_s=POLARITY_S):
    """Time from the step until ck0 stays within tolerance of reference plus the step."""
    after = [(t, e) for t, e in summary["phase_error"] if t >= step_s]
    settled = None
    for t, e in after:
        if abs(e - reference_s) > tolerance_s:
            settled = None
        elif settled is None:
            settled = t
    return None if settled is None else settled - step_s


def clean_lock(summary, limit_s=COLD_START_S, slips=True):
    """Checks every run that should lock once and hold makes."""
    lock = summary["lock_time_s"]
    held = not summary["lock_lost"] and (summary["locked_slips"] == 0 or not slips)
    return [
        ("locks in time", lock is not None and lock <= limit_s,
         "never" if lock is None else f"{lock * 1e6:.3f} us"),
        ("no restart", summary["restarts"] == 0 and not summary["cal_fail"],
         f"restarts {summary['restarts']}, cal_fail {summary['cal_fail']}"),
        ("holds lock", held,
         f"lost {len(summary['lock_lost'])} times, {summary['locked_slips']} slips locked"),
    ]


def at_zero(params, summary):
    error = summary["final_error_pct"]
    return ("tracks the zero-correction point", abs(error - params.zero_correction_pct) <= ZERO_PCT,
            f"ring {error:+.3f}% against {params.zero_correction_pct:+.3f}%")


def cold_checks(params, f_in_hz, duty):
    def check(summaries):
        summary = summaries[0]
        final = summary["final"]
        results = clean_lock(summary)
        results.append(at_zero(params, summary))

        best = min(band_distance_pct(params, band, f_in_hz) for band in range(32))
        mine = band_distance_pct(params, final["band"], f_in_hz)
        results.append(("nearest band", mine <= best + BAND_TOL_PCT,
                        f"band {final['band']} {mine:.2f}% off, best {best:.2f}%"))

        start = summary["start_error_pct"]
        results.append(("calculated code", start is not None and abs(start - AIM_PCT) <= START_PCT,
                        "no injection" if start is None else f"{start:+.3f}% against {AIM_PCT:+.3f}%"))

        code = ideal_dcc_code(params, f_in_hz, duty)
        results.append(("duty code", abs(final["dcc_code"] - code) <= 1.0,
                        f"{final['dcc_code']} against {code:.1f}"))

        trim = ideal_trim(params.detector_offset_s, params.bb_trim_step_s)
        results.append(("detector trim", abs(final["bb_trim"] - trim) <= 1.0,
                        f"{final['bb_trim']} against {trim:.1f}"))
        return results
    return check


def lock_point_checks(params):
    def check(summaries):
        results = []
        for summary in summaries:
            results += [(f"{summary['name']} {name}", ok, detail) for name, ok, detail in clean_lock(summary)]
            name, ok, detail = at_zero(params, summary)
            results.append((f"{summary['name']} {name}", ok, detail))
        swaps = [s["final"]["out_swap"] for s in summaries]
        results.append(("each lock point", swaps[0] != swaps[1], f"out_swap {swaps}"))
        ends = [tail_mean(s, s["trace"]["t_s"][-1] + 1) for s in summaries]
        results.append(("ck0 phase at both points", abs(ends[0] - ends[1]) <= POLARITY_S,
                        f"{ends[0] * 1e12:+.2f} and {ends[1] * 1e12:+.2f} ps"))
        return results
    return check


def step_checks(params, step_s):
    # the ring moves half a cycle to its other lock point, which the model counts as a slip
    def check(summaries):
        summary = summaries[0]
        results = clean_lock(summary, slips=False)
        before = tail_mean(summary, STEP_TIME_S)
        relock = relock_time(summary, STEP_TIME_S, before)
        results.append(("relocks with ck0 kept", relock is not None and relock <= RELOCK_S,
                        "never" if relock is None else f"{relock * 1e9:.1f} ns"))
        trace = summary["trace"]
        index = next(k for k, t in enumerate(trace["t_s"]) if t >= STEP_TIME_S)
        swapped = trace["out_swap"][-1] != trace["out_swap"][index - 1]
        results.append(("out_swap follows the other lock point", swapped,
                        f"out_swap {trace['out_swap'][index - 1]} then {trace['out_swap'][-1]}"))
        results.append(at_zero(params, summary))
        return results
    return check


def drift_checks(params):
    def check(summaries):
        summary = summaries[0]
        results = clean_lock(summary)
        results.append(("two band hops", len(summary["hops"]) >= 2,
                        " ".join(f"{h['from']}>{h['to']}" for h in summary["hops"]) or "none"))
        worst = summary["max_locked_error_pct"]
        results.append(("free-running error", worst is not None and worst <= DRIFT_PCT,
                        "never locked" if worst is None else f"{worst:.3f}%"))

        # the second hop takes the step learned around the first
        if len(summary["hops"]) >= 2:
            trace = summary["trace"]
            index = trace["t_s"].index(summary["hops"][1]["t_s"])
            error = trace["f_free_hz"][index] / (4 * trace["f_in_hz"][index]) * 100 - 100
            off = error - params.zero_correction_pct
            results.append(("learned band step", abs(off) <= LEARNED_PCT,
                            f"{off:+.3f}% from the zero-correction point after the second hop"))
        return results
    return check


def dither(summary, cycles=256):
    codes = summary["trace"]["dac"][-cycles:]
    return max(codes) - min(codes)


def latency_checks(params, latency):
    # a bang-bang loop with a latency of D decisions swings over about 2D + 1 steps
    def check(summaries):
        waited, unwaited = summaries
        results = [(f"{waited['name']} {name}", ok, detail) for name, ok, detail in clean_lock(waited)]
        results.append(at_zero(params, waited))
        swing = dither(waited)
        results.append(("dither waited out", swing <= latency + 1, f"{swing} codes pk-pk"))
        swing = dither(unwaited)
        results.append(("dither without the wait", swing >= 2 * latency, f"{swing} codes pk-pk"))
        return results
    return check


def duty_checks(params, f_in_hz, duty, offset_v):
    def check(summaries):
        summary = summaries[0]
        final = summary["final"]
        results = clean_lock(summary)
        code = ideal_dcc_code(params, f_in_hz, duty)
        results.append(("duty code within one LSB", abs(final["dcc_code"] - code) <= 1.0,
                        f"{final['dcc_code']} against {code:.1f}"))
        trim = ideal_trim(offset_v, params.dcc_trim_step_v)
        results.append(("comparator trimmed", abs(final["dcc_trim"] - trim) <= 1.0,
                        f"{final['dcc_trim']} against {trim:.1f}"))
        return results
    return check


def duty_step_checks(params, f_in_hz, duty):
    def check(summaries):
        summary = summaries[0]
        final = summary["final"]
        results = clean_lock(summary)
        code = ideal_dcc_code(params, f_in_hz, duty)
        results.append(("duty code follows the step", abs(final["dcc_code"] - code) <= FOLLOW_CODES,
                        f"{final['dcc_code']} against {code:.1f}"))
        trim = ideal_trim(params.dcc_offset_v, params.dcc_trim_step_v)
        results.append(("trim holds", abs(final["dcc_trim"] - trim) <= FOLLOW_CODES,
                        f"{final['dcc_trim']} against {trim:.1f}"))
        return results
    return check


def rounding_checks(params):
    def check(summaries):
        reference, high, low = summaries
        results = []
        for summary in summaries:
            results += [(f"{summary['name']} {name}", ok, detail) for name, ok, detail in clean_lock(summary)]
        bands = {s["final"]["band"] for s in summaries}
        results.append(("same band", len(bands) == 1, f"bands {sorted(bands)}"))
        for summary, sign in ((high, -1), (low, +1)):
            start, base = summary["start_error_pct"], reference["start_error_pct"]
            shift = None if start is None or base is None else start - base
            expected = sign * COUNT_PCT
            results.append((f"{summary['name']} start moves one count",
                            shift is not None and abs(shift - expected) <= COUNT_TOL_PCT,
                            "no injection" if shift is None else f"{shift:+.3f}% against {expected:+.3f}%"))
            results.append((f"{summary['name']} start on the fast side",
                            start is not None and start >= params.zero_correction_pct,
                            "no injection" if start is None else f"{start:+.3f}%"))
        return results
    return check


def band_edge_checks(params, band):
    def check(summaries):
        summary = summaries[0]
        results = clean_lock(summary)
        results.append(("keeps the nearer band", summary["final"]["band"] == band,
                        f"band {summary['final']['band']} against {band}"))
        results.append(at_zero(params, summary))
        return results
    return check


def restart_checks(params, jump_s):
    def check(summaries):
        summary = summaries[0]
        lol = [t for t in summary["lol_times"] if t >= jump_s]
        relocked = [t for t in summary["lock_rises"] if t > jump_s]
        results = [
            ("loss of lock flagged", bool(lol), f"lol at {[round(t * 1e6, 3) for t in lol]} us"),
            ("one restart", summary["restarts"] == 1, f"restarts {summary['restarts']}"),
            ("locks again", bool(relocked) and summary["final"]["lock"] == 1 and not summary["cal_fail"],
             f"lock rises {[round(t * 1e6, 3) for t in relocked]} us"),
        ]
        results.append(at_zero(params, summary))
        return results
    return check


def cal_fail_checks(limit_s):
    def check(summaries):
        summary = summaries[0]
        trace = summary["trace"]
        first = next((t for t, flag in zip(trace["t_s"], trace["cal_fail"]) if flag), None)
        return [
            ("cal_fail", summary["cal_fail"], f"cal_fail {summary['cal_fail']}"),
            ("in time", first is not None and first <= limit_s,
             "never" if first is None else f"{first * 1e6:.3f} us"),
            ("never locks", not summary["lock_rises"], f"lock rises {len(summary['lock_rises'])}"),
        ]
    return check


def restart_limit_checks(last_jump_s):
    def check(summaries):
        summary = summaries[0]
        trace = summary["trace"]
        first = next((t for t, flag in zip(trace["t_s"], trace["cal_fail"]) if flag), None)
        return [
            ("three restarts", summary["restarts"] == 3, f"restarts {summary['restarts']}"),
            ("cal_fail after the fourth loss", first is not None and first >= last_jump_s,
             "never" if first is None else f"{first * 1e6:.3f} us"),
            ("cal_fail", summary["cal_fail"] and summary["final"]["inj_en"] == 0,
             f"cal_fail {summary['cal_fail']}, inj_en {summary['final']['inj_en']}"),
        ]
    return check


# ----------------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------------

def cases(params):
    """Every case of the logic bench at one parameter set."""
    text = params.to_json()
    found = []

    # cold start over eight ck_ring4 start phases
    for f_in in (0.8e9, 1.0e9, 1.2e9):
        for phase in range(8):
            name = f"cold_{f_in / 1e9:.1f}ghz_phase{phase}"
            run = scenario(name, f_in, 4.4e-6, ring_phase=0.5 * phase, seed=phase + 1)
            found.append(Case(name, [(text, run)], cold_checks(params, f_in, 0.5)))

    # detector comparator offset of 1 ps, trimmed with injection off
    shifted = dataclasses.replace(params, detector_offset_s=1e-12)
    run = scenario("detector_offset_1ps", 1.0e9, 4.4e-6, seed=3)
    found.append(Case(run["name"], [(shifted.to_json(), run)], cold_checks(shifted, 1.0e9, 0.5)))

    # a DAC latency of three decisions, waited out through the register port
    slow = dataclasses.replace(params, dac_latency=3)
    runs = [scenario("latency_3_waited", 1.0e9, 6e-6, writes=[{"address": 5, "data": 3}]),
            scenario("latency_3_unwaited", 1.0e9, 6e-6)]
    found.append(Case("dac_latency", [(slow.to_json(), run) for run in runs], latency_checks(params, 3)))

    # injection starting at each lock point
    half_ring = 1 / (8 * 1.0e9)
    runs = [scenario(f"lock_point_{k}", 1.0e9, 4.2e-6,
                     events=[{"on_injection": True, "phase_step_s": k * half_ring}])
            for k in (0, 1)]
    found.append(Case("lock_points", [(text, run) for run in runs], lock_point_checks(params)))

    # 100 ps input steps at 1.2 GHz
    for sign, label in ((1, "plus"), (-1, "minus")):
        step = sign * 100e-12
        run = scenario(f"step_{label}_100ps", 1.2e9, STEP_TIME_S + 0.4e-6,
                       events=[{"t_s": STEP_TIME_S, "phase_step_s": step}])
        found.append(Case(run["name"], [(text, run)], step_checks(params, step)))

    # 1%/us drift across two band hops
    run = scenario("drift_1pct_per_us", 1.0e9, STEP_TIME_S + 12.5e-6,
                   events=[{"t_s": STEP_TIME_S, "ramp_pct_per_us": 1.0, "until_hz": 1.12e9}])
    found.append(Case(run["name"], [(text, run)], drift_checks(params)))

    # the same drift downwards, across two hops down
    run = scenario("drift_minus_1pct_per_us", 1.0e9, STEP_TIME_S + 12.5e-6,
                   events=[{"t_s": STEP_TIME_S, "ramp_pct_per_us": -1.0, "until_hz": 0.89e9}])
    found.append(Case(run["name"], [(text, run)], drift_checks(params)))

    # duty comparator offset
    for offset, duty in ((0.015, 0.4), (-0.015, 0.6)):
        name = f"dcc_offset_{'plus' if offset > 0 else 'minus'}15mv"
        shifted = dataclasses.replace(params, dcc_offset_v=offset)
        run = scenario(name, 1.0e9, 4.4e-6, duty=duty)
        found.append(Case(name, [(shifted.to_json(), run)], duty_checks(params, 1.0e9, duty, offset)))

    # input duty stepped after the search, which tracking must follow
    for duty, label in ((0.4, "up"), (0.6, "down")):
        after = duty + DUTY_STEP if label == "up" else duty - DUTY_STEP
        name = f"duty_step_{label}"
        run = scenario(name, 1.0e9, STEP_TIME_S + 5.4e-6, duty=duty,
                       events=[{"t_s": STEP_TIME_S, "duty": after}])
        found.append(Case(name, [(text, run)], duty_step_checks(params, 1.0e9, after)))

    # counts forced a whole count high and low
    runs = [scenario(f"count_{label}", 1.0e9, 4.2e-6, count_error=error)
            for label, error in (("exact", 0), ("high", 1), ("low", -1))]
    found.append(Case("count_rounding", [(text, run) for run in runs], rounding_checks(params)))

    # target 0.2% above a band's mid-scale, counts forced low
    band = 24
    f_edge = params.f_free_hz(band, 512) * 1.002 / (4 * (1 + AIM_PCT / 100))
    run = scenario("band_edge", f_edge, 4.2e-6, count_error=-1)
    found.append(Case("band_edge", [(text, run)], band_edge_checks(params, band)))

    # loss of lock after a 4% input jump, and the restart
    run = scenario("loss_and_restart", 1.0e9, 7.5e-6, events=[{"t_s": STEP_TIME_S, "f_in_hz": 1.04e9}])
    found.append(Case(run["name"], [(text, run)], restart_checks(params, STEP_TIME_S)))

    # a ring 10% short of range
    short = short_ring(params, 0.10, 1.2e9)
    run = scenario("ring_short", 1.2e9, 3.0e-6)
    found.append(Case(run["name"], [(short.to_json(), run)], cal_fail_checks(2.5e-6)))

    # four input jumps to a slower ring, each beyond the slow edge: three
    # restarts, then cal_fail
    jumps = [{"t_s": STEP_TIME_S * (k + 1), "f_in_hz": 1.0e9 * 1.04 ** (k + 1)} for k in range(4)]
    run = scenario("restart_limit", 1.0e9, STEP_TIME_S * 4 + 0.8e-6, events=jumps)
    found.append(Case(run["name"], [(text, run)], restart_limit_checks(STEP_TIME_S * 4)))

    return found
