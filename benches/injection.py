#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# injection.py   Phase-response curve, lock range and detuning sweep
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import injection, measure, spice, tuning  # noqa: E402
from ilcm.dcc_search import find_code  # noqa: E402
from ilcm.measure import MeasureError  # noqa: E402
from ilcm.top import CROSS_NODES, STROBE_NODE, bits, run_top, static_drive, top_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

STEPS_A_CYCLE = 100
JOBS          = max(1, int(os.environ.get("ILCM_JOBS", "4")))

# tuning
LINE_BANDS    = (14, 28)     # bands that fix the band line at DAC mid-scale
ZERO_PCT      = 0.1          # largest miss of four times the input by the curve runs' code

# phase-response curve
PHASES        = 12
MARKER_BY_S   = 0.9e-9       # latest first centre marker that the reference run allows for

# locking runs, each started at the lock point that the curve predicts
SETTLE_CYCLES = 0.5          # input cycles of injection ahead of every window
JITTER_CYCLES = 6            # holds a skipped pulse of each parity
EDGE_INSET    = 0.15         # edge runs, share of the range inside each edge
AIM_SHARE     = 0.05         # edge runs, largest miss of the aim, share of the range
LOCK_CYCLES   = 16
EDGE_STROBES  = 4
AIM_PCT       = 0.08         # sweep points, largest miss of the aim
POINT_STROBES = 2
SHORT_PCT     = (-0.2, 0.0, 0.2)
FULL_PCT      = (-2.0, -1.0, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 2.0, 4.0)

SAVES = ["v(src)", "v(ck0)", "v(ck_ring4)", "v(xtop.pulse)", "v(xtop.tap_mid)", *injection.STAGE_0,
         *injection.STAGE_1, f"v({STROBE_NODE})", f"v({CROSS_NODES[0]})", f"v({CROSS_NODES[1]})",
         "v(bb_cross)", "v(bb_polarity)"]


@dataclass
class Case:
    name: str
    f_in: float
    duty: float = 0.5

    @property
    def period(self):
        return 1 / self.f_in

    @property
    def ring_period(self):
        return self.period / 4


CASES = {"0p8": Case("f0p8", 0.8e9), "1p2": Case("f1p2", 1.2e9)}


@dataclass
class Table:
    """Every tuning-deck point of the bench, shared by both inputs."""
    folder: Path
    points: dict = field(default_factory=dict)
    estimates: tuning.Estimates = field(default_factory=tuning.Estimates)
    lock: threading.Lock = field(default_factory=threading.Lock)
    running: dict = field(default_factory=dict)


@dataclass
class Tuned:
    """Band, codes and run state of one input frequency."""
    case: Case
    table: Table
    band: int
    dac: int = None
    dcc: int = None
    marker: float = None
    chain: dict = field(default_factory=dict)
    reference: dict = None
    period: float = None
    scale: float = None
    first_pulse: float = None
    curve: tuple = None

    def detuning(self, point):
        return point.ghz * 1e9 / (4 * self.case.f_in) - 1


def parallel(function, items, jobs):
    """function over items with at most jobs at once; the first failure stops every run."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(items)))) as pool:
        futures = [pool.submit(function, item) for item in items]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            spice.stop_runs()
            raise failed[0].exception()
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Tuning-deck points
# ----------------------------------------------------------------------------

def settled(corner, table, band, code):
    """Tuning-deck point at one code, started from the nearest known running state.

    Runs side by side that ask for the same point wait for one run of it, since the
    tuning deck names its files by band and code.
    """
    with table.lock:
        running = table.running.setdefault((band, code), threading.Lock())
    with running:
        with table.lock:
            known = table.points.get((band, code))
        if known is not None:
            return known
        point = tuning.frequencies(corner, table.folder, [(band, code)], 1, table.estimates)[band, code]
        with table.lock:
            table.points[band, code] = point
        return point


def band_guess(table, target, low=LINE_BANDS[0], high=LINE_BANDS[1]):
    """Band for a target from two bands at DAC mid-scale, 1/f being close to linear in the band."""
    f_low, f_high = (table.points[band, tuning.DAC_TOP // 2 + 1].ghz * 1e9 for band in (low, high))
    if not f_high > f_low:
        raise MeasureError(f"band {high} runs at {f_high / 1e9:.3f} GHz, not above band {low}")
    slope = (1 / f_low - 1 / f_high) / (high - low)
    return int(np.clip(round(high + (1 / f_high - 1 / target) / slope), 0, tuning.BANDS - 1))


def place(corner, tuned, aim, tolerance):
    """Tuning-deck point whose free-running detuning lies within tolerance of aim.

    The code is interpolated between the known points either side of the aim, and a
    neighbouring band is taken when the band's DAC cannot reach it. Each new point joins
    the table, so a second try interpolates between nearer points.
    """
    table = tuned.table
    target = 4 * tuned.case.f_in * (1 + aim)
    band = tuned.band
    for _ in range(6):
        low, high = (settled(corner, table, band, code).ghz * 1e9 for code in (0, tuning.DAC_TOP))
        if target < low and band > 0:
            band -= 1
            continue
        if target > high and band < tuning.BANDS - 1:
            band += 1
            continue
        with table.lock:
            known = sorted((code, p.ghz * 1e9) for (b, code), p in table.points.items() if b == band)
        codes, hz = np.array(known).T
        nearest = int(np.argmin(np.abs(hz - target)))
        if abs(hz[nearest] / target - 1) * (1 + aim) <= tolerance:
            return table.points[band, int(codes[nearest])]
        if np.any(np.diff(hz) <= 0):
            raise MeasureError(f"band {band}: frequency does not rise with the DAC code")
        code = int(np.clip(round(float(np.interp(target, hz, codes))), 0, tuning.DAC_TOP))
        tried = (band, code) in table.points
        point = settled(corner, table, band, code)
        if abs(tuned.detuning(point) - aim) <= tolerance:
            return point
        if tried:
            break
    raise MeasureError(f"{tuned.case.name}: no code within {tolerance * 100:.3f}% of {aim * 100:+.3f}%")


def tune_all(corner, cases, jobs):
    """Band and code for four times each input, sharing every tuning-deck point, and the duty codes."""
    table = Table(corner.folder / "tuning")
    line = [(band, tuning.DAC_TOP // 2 + 1) for band in LINE_BANDS]

    def duty(case):
        return find_code(case.duty, case.f_in / 1e9, [f'.include "{corner.header}"'],
                         [f'.include "{corner.netlist}"'], corner.folder / case.name / "dcc", vdd=corner.vdd).code

    # The line's two bands run as one chain, so the second starts from the first's running
    # state at the same code instead of from rest.
    def band_line():
        table.points.update(tuning.frequencies(corner, table.folder, line, 1, table.estimates))

    tasks = [band_line] + [lambda case=case: duty(case) for case in cases]
    codes = parallel(lambda task: task(), tasks, jobs)[1:]

    tuned = [Tuned(case, table, band_guess(table, 4 * case.f_in), dcc=code) for case, code in zip(cases, codes)]

    def four_times(one):
        point = place(corner, one, 0.0, ZERO_PCT / 100)
        one.band, one.dac = point.band, point.dac
        print(f"# {one.case.name}: band {one.band}, dac {one.dac} for {4 * one.case.f_in / 1e9:.3f} GHz "
              f"({one.detuning(point) * 100:+.3f}%), dcc {one.dcc}", flush=True)

    parallel(four_times, tuned, jobs)
    return tuned


def start_state(point):
    """Clock-core node voltages of a tuning run, named as in the top."""
    return {(f"xtop.{name}" if name.startswith("xcore.") else name): value
            for name, value in point.snapshot.items()}


# ----------------------------------------------------------------------------
# Whole-top decks
# ----------------------------------------------------------------------------

def window_drive(tuned, band, code, open_at, close_at):
    """Fixed codes and strobes held off; inj_en is high from open_at to close_at, or never."""
    levels = {}
    for name, value, width in (("dcc", tuned.dcc, 9), ("band", band, 5), ("dac", code, 10)):
        for k, bit in enumerate(bits(value, width)):
            levels[f"{name}{k}"] = f"{{vdd*{bit}}}"
    window = "0" if open_at is None else (f"PWL(0 0 {open_at:.4e} 0 {open_at + 10e-12:.4e} {{vdd}} "
                                         f"{close_at:.4e} {{vdd}} {close_at + 10e-12:.4e} 0)")
    levels.update(dcc_chop="0", ring_en="{vdd}", out_swap="0", inj_en=window, bb_sel="0")
    lines = []
    for pin, level in levels.items():
        lines += [f"Vdr_{pin} dr_{pin} 0 {level}", f"Rdr_{pin} dr_{pin} {pin} 1k"]
    return "\n".join(lines)


def run_deck(corner, tuned, name, title, drive, stop, point, delay=0.0):
    """One whole-top run from the running state of a tuning-deck point; returns its waveforms and log.

    The whole clock core starts from the tuning run's end state at the same code, so the
    ring, the DAC bias and the bank plates are settled at t = 0 and injection can start
    at the first pulse. The input chain starts from the reference run's operating point,
    which every run at the same input shares. Gmin stepping is skipped, because it fails
    on this deck after about a minute and the solve from the clamped state converges in
    seconds.
    """
    case = tuned.case
    start = dict(tuned.chain, **start_state(point))

    def deck(shunt):
        text = top_deck(corner, case, title, drive, stop, None, SAVES, f"{name}.txt", STEPS_A_CYCLE, shunt,
                        start=start, delay=delay)
        if "\n.tran " not in text:
            raise spice.SpiceError("the top deck has no .tran line")
        return text.replace("\n.tran ", "\n.options gminsteps=0\n.tran ", 1)

    folder = corner.folder / case.name / "runs"
    log, _ = run_top(deck, folder, name)
    return measure.read_wrdata(folder / f"{name}.txt"), log


# ----------------------------------------------------------------------------
# Phase-response curve
# ----------------------------------------------------------------------------

def reference_run(corner, tuned):
    """Free-running top at the code for four times the input, with no pulse."""
    case = tuned.case
    point = settled(corner, tuned.table, tuned.band, tuned.dac)
    stop = MARKER_BY_S + (0.5 + injection.SHIFT_TO + injection.SHIFT_MOST) * case.ring_period
    wave, log = run_deck(corner, tuned, "reference", f"injection reference {case.name}",
                         window_drive(tuned, tuned.band, tuned.dac, None, None), stop, point)
    tuned.chain = {node: value for node, value in injection.operating_point(log).items()
                   if node.startswith("xtop.") and not node.startswith("xtop.xcore.")}
    markers = measure.crossings(wave["time"], injection.vector(wave, injection.MARKER), corner.vdd / 2, "rise")
    if markers.size == 0 or markers[0] > MARKER_BY_S:
        raise MeasureError(f"{case.name}: no centre marker by {MARKER_BY_S * 1e9:.2f} ns")
    tuned.marker = float(markers[0])
    period = injection.free_period(wave, corner.vdd)
    tuned.reference, tuned.period, tuned.scale = wave, period, 1 / (period * point.ghz * 1e9)
    print(f"# {case.name} reference: dac {tuned.dac} at {point.ghz:.5f} GHz in the tuning deck "
          f"({tuned.detuning(point) * 100:+.3f}%), {1e-9 / period:.5f} GHz in the top; "
          f"first pulse marker {tuned.marker * 1e9:.4f} ns", flush=True)
    return wave, period


def phase_delay(k, ring_period):
    """Input delay of phase run k, within half a ring cycle either way.

    The second half of the runs sits half a step later, so that the two halves, folded
    onto half a ring cycle, interleave.
    """
    return ((k + (0.5 if k >= PHASES // 2 else 0.0)) / PHASES - 0.5) * ring_period


def phase_run(corner, tuned, reference, period, k):
    case = tuned.case
    delay = phase_delay(k, case.ring_period)
    centre = tuned.marker + delay
    drive = window_drive(tuned, tuned.band, tuned.dac, centre - case.period / 4, centre + case.period / 4)
    stop = centre + (injection.SHIFT_TO + injection.SHIFT_MOST) * case.ring_period
    wave, _ = run_deck(corner, tuned, f"phase{k:02d}", f"injection phase {k} {case.name}", drive, stop,
                       tuned.table.points[tuned.band, tuned.dac], delay)
    lead, correction = injection.curve_point(reference, wave, corner.vdd, period)
    return k, delay, lead, correction, injection.pulse_centres(wave, corner.vdd)[0] - delay


def phase_curve(corner, cases, jobs):
    """Reference runs, then every single-pulse run of both curves side by side."""
    references = dict(zip([t.case.name for t in cases],
                          parallel(lambda tuned: reference_run(corner, tuned), cases, jobs)))
    tasks = [(tuned, k) for tuned in cases for k in range(PHASES)]
    results = parallel(lambda task: (task[0].case.name,
                                     phase_run(corner, task[0], *references[task[0].case.name], task[1])),
                       tasks, jobs)
    curves = {}
    for tuned in cases:
        name = tuned.case.name
        period = references[name][1]
        rows = sorted((row for key, row in results if key == name), key=lambda row: row[2])
        tuned.first_pulse = float(np.median([row[4] for row in rows]))
        for k, delay, lead, correction, _ in rows:
            print(f"# {name} phase {k:2d}: input delay {delay * 1e12:6.2f} ps, lead {lead:+.4f} cycles "
                  f"({lead * period * 1e12:+6.2f} ps), correction {correction:+.4f} cycles "
                  f"({correction * period * 1e12:+6.2f} ps)", flush=True)
        curves[name] = tuned.curve = injection.curve([row[2:4] for row in rows])
    return curves


def curve_figures(name, lead, correction, period):
    zero, slope = injection.curve_zero(lead, correction)
    free_slow, free_fast = injection.lock_edges(lead, correction, pattern=(True,))
    slow, fast = injection.lock_edges(lead, correction)
    print(f"# {name} curve: zero at lead {zero:+.4f} cycles ({zero * period * 1e12:+.2f} ps), slope {slope:.3f}; "
          f"correction {correction.max():+.4f} most, {correction.min():+.4f} least", flush=True)
    print(f"# {name} lock range from the curve: {slow * 100:+.3f}% to {fast * 100:+.3f}% "
          f"({(fast - slow) * 100:.3f}%) with one pulse in eight skipped; {free_slow * 100:+.3f}% to "
          f"{free_fast * 100:+.3f}% with none skipped", flush=True)
    return slow, fast


# ----------------------------------------------------------------------------
# Locking runs
# ----------------------------------------------------------------------------

def locking_run(corner, tuned, point, label, index, cycles, strobes):
    """Frozen codes, with injection and strobes from the first pulse on, over cycles input cycles.

    The input is delayed so that the first pulse meets the ring where the curve puts it in
    lock, found from the phase of the start state on the reference run's orbit. A ring
    that starts far from its lock point took four input cycles to pull in on the slow
    side, where the correction is small, and the jitter of its pull-in was read as the
    point's own.
    """
    case = tuned.case
    frequency = point.ghz * 1e9 * tuned.scale
    phase = injection.ring_phase(tuned.reference, start_state(point), tuned.period)
    target = injection.start_lead(*tuned.curve, frequency * case.period / 4 - 1)
    delay = injection.pulse_delay(phase, frequency, tuned.first_pulse, target)
    first = tuned.first_pulse + delay
    t_on = first - case.period / 4
    start = first + SETTLE_CYCLES * case.period
    stop = start + (cycles + 1) * case.period
    name = f"lock{index:02d}_b{point.band}_d{point.dac}"
    wave, _ = run_deck(corner, tuned, name, f"injection {label} {case.name} band {point.band} dac {point.dac}",
                       static_drive(case, point.band, point.dac, tuned.dcc, t_on), stop, point, delay)
    figures = injection.locking_figures(wave, corner.vdd, case.period, start, cycles, JITTER_CYCLES)
    leads, decisions = injection.strobe_decisions(wave, corner.vdd, t_on, 0, strobes, case.period / 4)
    figures.update(case=case.name, label=label, band=point.band, dac=point.dac,
                   detuning_pct=tuned.detuning(point) * 100, lead_ps=float(np.mean(leads)) * 1e12,
                   early=float(np.mean(decisions)))
    print(f"# {case.name} {label:10s} band {point.band} dac {point.dac:4d} "
          f"detuning {figures['detuning_pct']:+.3f}% started at lead {target:+.3f} "
          f"locked {figures['locked']} slips {figures['slips']} jitter {figures['jitter_ps']:.2f} ps "
          f"lead {figures['lead_ps']:+.2f} ps early {figures['early']:.2f} "
          f"({' '.join(str(d) for d in decisions)})", flush=True)
    return figures


def edge_task(corner, tuned, aim, width, label, index):
    point = place(corner, tuned, aim, AIM_SHARE * width)
    return locking_run(corner, tuned, point, label, index, LOCK_CYCLES, EDGE_STROBES)


def sweep_task(corner, tuned, aim, index):
    point = place(corner, tuned, aim, AIM_PCT / 100)
    return locking_run(corner, tuned, point, "sweep", index, JITTER_CYCLES, POINT_STROBES)


def sweep_figures(name, points):
    span = injection.locked_span(points)
    zeros = injection.decision_zero(span)
    figures = {"zero_correction_pct": injection.least_jitter(span), "sign_changes": len(zeros)}
    if len(zeros) == 1:
        figures["detector_zero_pct"] = zeros[0]
    else:
        print(f"# {name}: the share of early decisions crosses one half {len(zeros)} times, "
              f"so the sweep gives no detector zero", flush=True)
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Injection bench: phase-response curve, lock range, "
                                                 "edge runs and detuning sweep of the whole top.")
    parser.add_argument("--full", action="store_true",
                        help="sweep the 12 detunings at both inputs in place of the short sweep")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    cases = list(CASES.values())
    figures = {}
    edges_locked = False

    try:
        # band, code and duty code at each input
        tuned = tune_all(corner, cases, JOBS)
        by_name = {t.case.name: t for t in tuned}

        # curves and the lock range they give
        curves = phase_curve(corner, tuned, JOBS)
        ranges = {name: curve_figures(name, *curve, by_name[name].case.ring_period)
                  for name, curve in curves.items()}
        narrow, width = injection.narrowest(ranges)
        slow, fast = ranges[narrow]
        slow_aim, fast_aim = injection.edge_aims(slow, fast, EDGE_INSET)

        # edge runs, then the sweep around zero detuning, where the curve puts the least jitter
        tasks = [lambda: edge_task(corner, by_name[narrow], slow_aim, width, "slow edge", 0),
                 lambda: edge_task(corner, by_name[narrow], fast_aim, width, "fast edge", 1)]
        swept = [t.case.name for t in tuned] if options.full else [narrow]
        for name in swept:
            for pct in (FULL_PCT if options.full else SHORT_PCT):
                tasks.append(lambda name=name, pct=pct, index=len(tasks):
                             sweep_task(corner, by_name[name], pct / 100, index))
        results = parallel(lambda task: task(), tasks, JOBS)
        edge_runs, points = results[:2], results[2:]
        edges_locked = all(run["locked"] for run in edge_runs)
        for run, aim in zip(edge_runs, (slow_aim, fast_aim)):
            share = (run["detuning_pct"] / 100 - slow) / width
            print(f"# {narrow} {run['label']} run: {share * 100:.1f}% of the range from the slow edge "
                  f"(aimed at {(aim - slow) / width * 100:.1f}%), locked {run['locked']}", flush=True)

        # sweep figures; an edge run counts as a sweep point at its own frequency
        for name in swept:
            chosen = [p for p in points if p["case"] == name] + (edge_runs if name == narrow else [])
            figures[name] = sweep_figures(name, chosen)
            figures[name]["slow_margin_pct"] = figures[name]["zero_correction_pct"] - ranges[name][0] * 100
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)

    print("# lock range from the curve: " + ", ".join(f"{name} {(high - low) * 100:.3f}%"
                                                    for name, (low, high) in ranges.items()))
    if edges_locked:
        print(f"lock_range_pct = {width * 100:.3f}")
    else:
        print(f"# lock_range_pct not given: an edge run of {narrow} slipped")
    for name, values in figures.items():
        for key, value in values.items():
            print(f"{key}_{name} = {value:.3f}" if isinstance(value, float) else f"{key}_{name} = {value}")
    if not edges_locked:
        sys.exit(1)


if __name__ == "__main__":
    main()
