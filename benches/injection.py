#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# injection.py   Phase-response curve, lock range and detuning sweep
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import os
import re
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
from ilcm.top import (CROSS_NODES, EDGE_S, SHUNTS, STROBE_NODE, TRIM_MID, bits, input_pwl,  # noqa: E402
                      static_drive, top_deck)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

STEPS_A_CYCLE = 50
FF_CYCLE_S    = 1 / 4.8e9    # shortest cycle that the steps are counted on at ff
JOBS          = min(2, max(1, int(os.environ.get("ILCM_JOBS", "2"))))
SOLVER        = "gminsteps=0"
NUDGE_S       = 0.5e-12      # input moved for a second try after a time step too small
FINER         = 1.25         # time step divided by this for a third try

# tuning
LINE_BANDS    = (14, 28)     # bands that fix the band line at DAC mid-scale
LINE_CODE     = tuning.DAC_TOP // 2 + 1
BAND_STEP     = 0.061        # ring period gained a band, share of band 28's (tt)
DAC_GAIN      = 1.35e-4      # frequency gained a DAC code, share (band 14, tt)
GUESS_LOW     = 0.97         # tuning runs are sized for a ring this much slower than guessed
CODE_PCT      = 0.5          # largest miss of four times the input by the curve runs' code
CODE_TRIES    = 5
SLOPE_SPAN    = 32           # fewest codes between the two points of a slope: 0.4% at the nominal gain
DUTY_GHZ      = 1.2          # input of the shared duty-code search

# phase-response curve
PHASES        = 8
PHASES_SLOW   = 12           # at ss, where the lock range binds
FIRST_EDGE_S  = 20e-12       # earliest first input edge of a curve run
MARKER_BY_S   = 0.7e-9       # latest first centre marker that the reference run allows for

# locking runs, each started at the lock point that the curve predicts
EDGE_INSET    = 0.15         # edge runs, share of the range inside each edge
LOCK_CYCLES   = 8            # holds a skipped pulse of each parity
EDGE_STROBES  = 2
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
    lock: threading.Lock = field(default_factory=threading.Lock)
    running: dict = field(default_factory=dict)
    starts: dict = field(default_factory=dict)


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
    runs: list = None           # (k, input delay, lead, correction) of each curve run
    shunt: float = None

    def detuning(self, point):
        return point.ghz * 1e9 / (4 * self.case.f_in) - 1

    @property
    def point(self):
        return self.table.points[self.band, self.dac]

    def tuning_axis(self, detuning):
        """A detuning of the top's free-running ring as the tuning deck counts the same code."""
        return (1 + detuning) / self.scale - 1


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

def tuning_price(corner, band, dac, near):
    """CPU seconds of the first try of a tuning-deck point, sized as tuning.measure_point sizes it."""
    settle, f_step, f_slow = tuning.run_sizes(band, dac, near)
    stop = settle + tuning.STOP_MARGIN * (2 * tuning.WINDOW_PERIODS + 1) / f_slow
    deck = tuning.ring_deck(corner, band, dac, f_step=f_step, stop=stop)
    count = injection.transistors(deck, *injection.read_includes(deck))
    return count, injection.price(count, stop, 1 / (tuning.STEPS_A_CYCLE * f_step))


def start_key(near):
    """What fixes a tuning run besides its code: the point it starts from and the guess it is sized on."""
    return (-1, -1, 0.0) if near is None else (near.band, near.dac, round(near.ghz, 9))


def settled(corner, table, band, code, guess_ghz=None, own=None):
    """Tuning-deck point at one code, started from the nearest known running state.

    measure_point sizes a run's time step and length from the frequency of the point it
    starts from, so the start point is handed over with the frequency guessed for this
    one; a run sized for a faster ring ends before its windows and is run again at four
    times the length. A chain that runs beside others passes own, the list of its own
    points, and starts only from the line points and those, so no start depends on which
    chain finished first. A point already run from the same start is not run again.
    """
    with table.lock:
        running = table.running.setdefault((band, code), threading.Lock())
    with running:
        with table.lock:
            known = table.points.get((band, code))
            if own is None:
                others = list(table.points.values())
            else:
                others = [table.points[line, LINE_CODE] for line in LINE_BANDS if (line, LINE_CODE) in table.points]
                others += list(own)
        near = None
        if others:
            near = min(others, key=lambda p: (p.dac != code, abs(p.band - band), abs(p.dac - code), p.band, p.dac))
            near = dataclasses.replace(near, ghz=GUESS_LOW * (guess_ghz or near.ghz))
        key = start_key(near)
        if known is not None and (own is None or table.starts.get((band, code)) == key):
            if own is not None:
                own.append(known)
            return known
        count, seconds = tuning_price(corner, band, code, near)
        print(f"# price tuning b{band} d{code}: {count} transistors, {seconds:.0f} CPU s", flush=True)
        point = tuning.measure_point(corner, table.folder, band, code, near)

        # two chains that ran one point from different starts keep the first start's run
        with table.lock:
            previous = table.starts.get((band, code))
            if known is None or (previous is not None and key < previous):
                table.points[band, code] = point
                table.starts[band, code] = key
        if own is not None:
            own.append(point)
        return point


def band_line(corner, table):
    """Both line bands at DAC mid-scale, the second started from the first's running state."""
    high = settled(corner, table, LINE_BANDS[1], LINE_CODE)
    guess = high.ghz / (1 + BAND_STEP * (LINE_BANDS[1] - LINE_BANDS[0]))
    settled(corner, table, LINE_BANDS[0], LINE_CODE, guess)


def band_guess(table, target, low=LINE_BANDS[0], high=LINE_BANDS[1]):
    """Band for a target from two bands at DAC mid-scale, 1/f being close to linear in the band.

    tuning.tune() holds the same rule but measures its own line, so the two inputs could
    not share these points through it.
    """
    f_low, f_high = (table.points[band, LINE_CODE].ghz * 1e9 for band in (low, high))
    if not f_high > f_low:
        raise MeasureError(f"band {high} runs at {f_high / 1e9:.3f} GHz, not above band {low}")
    slope = (1 / f_low - 1 / f_high) / (high - low)
    return int(np.clip(round(high + (1 / f_high - 1 / target) / slope), 0, tuning.BANDS - 1))


def line_hz(table, band, low=LINE_BANDS[0], high=LINE_BANDS[1]):
    """Frequency of a band at DAC mid-scale on the line through the two line bands."""
    p_low, p_high = (1 / (table.points[b, LINE_CODE].ghz * 1e9) for b in (low, high))
    return 1 / (p_high + (p_low - p_high) * (high - band) / (high - low))


def next_code(known, band_hz, target):
    """DAC code for the target from the points of one band, {code: Hz}, or from its line value.

    The point nearest the target sets the start. The slope comes from it and the nearest
    other point at least SLOPE_SPAN codes away; with no such point, or no point at all,
    the nominal DAC gain gives it. Two points a few codes apart differ by less than the
    tuning deck reads, so their slope can come out flat or falling.
    """
    if not known:
        return LINE_CODE + (target / band_hz - 1) / DAC_GAIN
    by_miss = sorted(known, key=lambda code: abs(known[code] / target - 1))
    c_0 = by_miss[0]
    far = [code for code in by_miss[1:] if abs(code - c_0) >= SLOPE_SPAN]
    if not far:
        return c_0 + (target / known[c_0] - 1) / DAC_GAIN
    (c_a, f_a), (c_b, f_b) = sorted(((c_0, known[c_0]), (far[0], known[far[0]])))
    if not f_b > f_a:
        raise MeasureError(f"frequency does not rise from DAC {c_a} to {c_b}")
    return c_0 + (target - known[c_0]) * (c_b - c_a) / (f_b - f_a)


def four_times(corner, tuned):
    """Band and DAC code within CODE_PCT of four times the input."""
    table, target = tuned.table, 4 * tuned.case.f_in
    band = band_guess(table, target)
    own = []
    for _ in range(CODE_TRIES):
        with table.lock:
            known = {code: p.ghz * 1e9 for (b, code), p in table.points.items() if b == band}
        code = round(next_code(known, line_hz(table, band), target))
        if code < 0 and band > 0:
            band -= 1
            continue
        if code > tuning.DAC_TOP and band < tuning.BANDS - 1:
            band += 1
            continue
        end = code < 0 or code > tuning.DAC_TOP
        code = int(np.clip(code, 0, tuning.DAC_TOP))
        guess = known.get(code) or line_hz(table, band) * (1 + DAC_GAIN * (code - LINE_CODE))
        point = settled(corner, table, band, code, guess / 1e9, own)
        if end and abs(tuned.detuning(point)) > CODE_PCT / 100:
            raise MeasureError(f"{tuned.case.name}: the ring runs at {point.ghz:.4f} GHz at band {band}, "
                               f"DAC {code}, the end of its range, and cannot reach {target / 1e9:.3f} GHz")
        if abs(tuned.detuning(point)) <= CODE_PCT / 100:
            tuned.band, tuned.dac = band, code
            print(f"# {tuned.case.name}: band {band}, dac {code} at {point.ghz:.5f} GHz in the tuning deck "
                  f"({tuned.detuning(point) * 100:+.3f}% of {target / 1e9:.3f} GHz), dcc {tuned.dcc}", flush=True)
            return
    raise MeasureError(f"{tuned.case.name}: no code within {CODE_PCT}% of {target / 1e9:.3f} GHz "
                       f"in {CODE_TRIES} tries")


def tune_all(corner, cases, jobs):
    """Band and code for four times each input, sharing every tuning-deck point, and the duty code.

    A 50% input needs the code that cancels the receiver's rise and fall skew, which is a
    time and not a share of the period, so one search serves both inputs.
    """
    table = Table(corner.folder / "tuning")

    def duty():
        return find_code(0.5, DUTY_GHZ, [f'.include "{corner.header}"'], [f'.include "{corner.netlist}"'],
                         corner.folder / "dcc", vdd=corner.vdd).code

    code = parallel(lambda task: task(), [lambda: band_line(corner, table), duty], jobs)[1]
    tuned = [Tuned(case, table, band_guess(table, 4 * case.f_in), dcc=code) for case in cases]
    parallel(lambda one: four_times(corner, one), tuned, jobs)
    return tuned


def start_state(point):
    """Clock-core node voltages of a tuning run, named as in the top."""
    return {(f"xtop.{name}" if name.startswith("xcore.") else name): value
            for name, value in point.snapshot.items()}


# ----------------------------------------------------------------------------
# Whole-top decks
# ----------------------------------------------------------------------------

def pin_wires(drive):
    """A drive with the wire load of a net between blocks on every logic pin that it drives.

    The logic's pins are nets between blocks, so they carry 0.5 fF like every other.
    """
    pins = [line.split()[2] for line in drive.splitlines() if line.startswith("Rdr_")]
    if not pins:
        raise MeasureError("the drive sets no logic pin")
    return drive + "\n" + "\n".join(f"Cw_dr_{pin} {pin} 0 {{0.5f*wire*cfac}}" for pin in pins)


def window_drive(tuned, open_at, close_at):
    """Fixed codes and strobes held off; inj_en is high from open_at to close_at, or never."""
    levels = {}
    for name, value, width in (("dcc", tuned.dcc, 9), ("dcc_trim", TRIM_MID, 5), ("band", tuned.band, 5),
                               ("dac", tuned.dac, 10)):
        for k, bit in enumerate(bits(value, width)):
            levels[f"{name}{k}"] = f"{{vdd*{bit}}}"
    window = "0" if open_at is None else (f"PWL(0 0 {open_at:.4e} 0 {open_at + 10e-12:.4e} {{vdd}} "
                                         f"{close_at:.4e} {{vdd}} {close_at + 10e-12:.4e} 0)")
    levels.update(dcc_chop="0", ring_en="{vdd}", out_swap="0", inj_en=window, bb_sel="0")
    lines = []
    for pin, level in levels.items():
        lines += [f"Vdr_{pin} dr_{pin} 0 {level}", f"Rdr_{pin} dr_{pin} {pin} 1k"]
    return pin_wires("\n".join(lines))


def steps_a_cycle(corner, case):
    """Time steps a ring cycle of a whole-top run.

    The kit's devices hold charges far below ngspice's charge tolerance of 10 fC, so the
    truncation-error control rejects no step and every step of a run is its largest.
    At ff the pulse and converter edges then cross the swing within one 6.25 ps step of
    a 3.2 GHz ring, where the Newton iteration can fail and the run stops with a time
    step too small. A 4.8 GHz ring's step never stopped at any corner, so at ff the
    steps are counted on that cycle whenever the ring runs slower.
    """
    if corner.name.split("_")[0] != "ff":
        return STEPS_A_CYCLE
    return STEPS_A_CYCLE * max(1.0, case.ring_period / FF_CYCLE_S)


def run_deck(corner, tuned, case, name, title, drive, stop, delay=0.0):
    """One whole-top run from the running state of the tuning-deck point; returns its waveforms and log.

    The whole clock core starts from the tuning run's end state at the same code, so the
    ring, the DAC bias and the bank plates are settled at t = 0 and injection can start
    at the first pulse. The input chain starts from the reference run's operating point,
    which every run at the same input shares. Gmin stepping is skipped, because it fails
    on this deck after about a minute and the solve from the clamped state converges in
    seconds.

    The reference run takes the first node shunt that runs, and every other run of the
    input uses the same one, so that the runs compared differ by the pulse alone. A run
    that still stops with a time step too small is run once more with its input NUDGE_S
    later, and then on a time step FINER times smaller. Both were the workaround for the
    stops in band 0 at ff that the shorter steps there now prevent, and they stay
    as a fallback that prints every retry. The lead is read from the run itself, so its
    point stays exact. Returns the waveforms, the log and the input delay that ran.
    """
    start = dict(tuned.chain, **start_state(tuned.point))

    steps = steps_a_cycle(corner, case)

    def deck(shunt, moved=delay, steps=steps):
        return top_deck(corner, case, title, drive, stop, None, SAVES, f"{name}.txt", steps, shunt,
                        start=start, delay=moved, options=SOLVER)

    shunts = SHUNTS if tuned.shunt is None else (tuned.shunt,)
    text = deck(shunts[0])
    count = injection.transistors(text, *injection.read_includes(text))
    seconds = injection.price(count, stop, case.ring_period / steps)
    print(f"# price {tuned.case.name} {name}: {count} transistors, {stop / case.ring_period * steps:.0f} "
          f"time points, {seconds:.0f} CPU s", flush=True)
    folder = corner.folder / tuned.case.name / "runs"
    attempts = [(shunt, delay, steps) for shunt in shunts]
    attempts += [(shunts[-1], delay + NUDGE_S, steps), (shunts[-1], delay, FINER * steps)]
    for number, (shunt, moved, steps) in enumerate(attempts):
        try:
            log, _ = spice.run(deck(shunt, moved, steps), folder, name)
            break
        except spice.SpiceError as error:
            collapsed = re.search(r"timestep too small", str(error), re.IGNORECASE)
            no_start = re.search(r"op failed|operating point", str(error), re.IGNORECASE)
            if number == len(attempts) - 1 or not (collapsed or (no_start and shunt != shunts[-1])):
                raise
            print(f"# {tuned.case.name} {name} with a {shunt:g} ohm node shunt, an input delay of "
                  f"{moved * 1e12:.2f} ps and {steps:g} steps a cycle: {error}; trying again", flush=True)
    tuned.shunt = shunt
    return measure.read_wrdata(folder / f"{name}.txt"), log, moved


# ----------------------------------------------------------------------------
# Phase-response curve
# ----------------------------------------------------------------------------

def earliest_delay():
    """Input delay of the earliest curve run, whose first input edge comes at FIRST_EDGE_S."""
    first_rise = input_pwl(CASES["0p8"], 1e-9)[1][0]
    return FIRST_EDGE_S - first_rise


def reference_run(corner, tuned):
    """Free-running top at the curve's code, with no pulse, its input as early as any curve run's."""
    case = tuned.case
    stop = MARKER_BY_S + (0.75 + injection.READ_AT + injection.SHIFT_MOST) * case.ring_period
    wave, log, _ = run_deck(corner, tuned, case, "reference", f"injection reference {case.name}",
                         window_drive(tuned, None, None), stop, earliest_delay())
    tuned.chain = {node: value for node, value in injection.operating_point(log).items()
                   if node.startswith("xtop.") and not node.startswith("xtop.xcore.")}
    markers = measure.crossings(wave["time"], injection.vector(wave, injection.MARKER), corner.vdd / 2, "rise")
    if markers.size == 0 or markers[0] > MARKER_BY_S:
        raise MeasureError(f"{case.name}: no centre marker by {MARKER_BY_S * 1e9:.2f} ns")
    tuned.marker = float(markers[0])
    period = injection.free_period(wave)
    tuned.reference, tuned.period, tuned.scale = wave, period, 1 / (period * tuned.point.ghz * 1e9)
    print(f"# {case.name} reference: dac {tuned.dac} at {tuned.point.ghz:.5f} GHz in the tuning deck "
          f"({tuned.detuning(tuned.point) * 100:+.3f}%), {1e-9 / period:.5f} GHz in the top; "
          f"first pulse marker {tuned.marker * 1e9:.4f} ns", flush=True)


def phase_delay(k, count, ring_period):
    """Input delay of curve run k of count, spread evenly over half a ring cycle from the earliest.

    The curve repeats every half ring cycle, so half a cycle of delays covers it.
    """
    return earliest_delay() + k / count * ring_period / 2


def phase_run(corner, tuned, k, count):
    case = tuned.case
    delay = phase_delay(k, count, case.ring_period)
    centre = tuned.marker + delay - earliest_delay()
    drive = window_drive(tuned, max(10e-12, centre - case.period / 4), centre + case.period / 4)
    stop = centre + (0.25 + injection.READ_AT + injection.SHIFT_MOST) * case.ring_period
    label = f"{k:02d}" if isinstance(k, int) else f"{k:05.2f}".replace(".", "p")
    wave, _, delay = run_deck(corner, tuned, case, f"phase{label}", f"injection phase {k} {case.name}", drive,
                              stop, delay)
    lead, correction = injection.curve_point(tuned.reference, wave, corner.vdd, tuned.period)
    return k, delay, lead, correction, injection.pulse_centres(wave, corner.vdd)[0] - delay


def phase_curve(corner, cases, count, jobs):
    """Reference runs, then every single-pulse run of both curves side by side."""
    parallel(lambda tuned: reference_run(corner, tuned), cases, jobs)
    tasks = [(tuned, k) for tuned in cases for k in range(count)]
    results = parallel(lambda task: (task[0].case.name, phase_run(corner, task[0], task[1], count)), tasks, jobs)
    for tuned in cases:
        name, period = tuned.case.name, tuned.period
        rows = sorted((row for key, row in results if key == name), key=lambda row: row[2])
        tuned.first_pulse = float(np.median([row[4] for row in rows]))
        for k, delay, lead, correction, _ in rows:
            print(f"# {name} phase {k:2d}: input delay {delay * 1e12:7.2f} ps, lead {lead:+.4f} cycles "
                  f"({lead * period * 1e12:+6.2f} ps), correction {correction:+.4f} cycles "
                  f"({correction * period * 1e12:+6.2f} ps)", flush=True)
        tuned.runs = [tuple(row[:4]) for row in rows]
        tuned.curve = injection.curve([row[2:4] for row in rows])


def curve_figures(tuned):
    """Lock edges with the skipped pulse, and the zero-correction detuning on the tuning deck's count."""
    name, period = tuned.case.name, tuned.period
    lead, correction = tuned.curve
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

def locking_run(corner, tuned, detuning, label, index, strobes):
    """Frozen codes at the curve's code, with the input set for the detuning, over LOCK_CYCLES input cycles.

    The ring keeps the curve's code and its running state, and the input runs at the
    frequency that puts the free-running top ring at the detuning, so every run of one
    input starts from the same settled ring. The input is delayed so that the first pulse
    meets the ring where the curve puts it in lock, found from the phase of the start
    state on the reference run's orbit; a ring started far from its lock point pulls in
    slowly on the slow side, and its pull-in would be read as the point's own.
    """
    frequency = 1 / tuned.period
    case = Case(f"{tuned.case.name}_{label.replace(' ', '_')}", frequency / (4 * (1 + detuning)),
                tuned.case.duty)
    phase = injection.ring_phase(tuned.reference, start_state(tuned.point), tuned.period)
    target = injection.start_lead(*tuned.curve, detuning)
    delay = injection.pulse_delay(phase, frequency, tuned.first_pulse, target)
    first = tuned.first_pulse + delay
    t_on = first - case.period / 4
    edges = np.array([t for t, _ in input_pwl(case, first + case.period, delay=delay)[1::2]]) + EDGE_S / 2
    stop = edges[edges >= first][0] + LOCK_CYCLES * case.period + 1.2 * case.ring_period
    name = f"lock{index:02d}"
    wave, _, _ = run_deck(corner, tuned, case, name, f"injection {label} {case.name} at {detuning * 100:+.3f}%",
                          pin_wires(static_drive(case, tuned.band, tuned.dac, tuned.dcc, t_on)), stop, delay)
    figures = injection.locking_figures(wave, corner.vdd, tuned.period, first, LOCK_CYCLES, detuning)
    leads, decisions = injection.strobe_decisions(wave, corner.vdd, t_on, 0, strobes, case.period / 4)
    figures.update(case=tuned.case.name, label=label, detuning_pct=detuning * 100,
                   tuning_pct=tuned.tuning_axis(detuning) * 100, input_ghz=case.f_in / 1e9,
                   lead_ps=float(np.mean(leads)) * 1e12, early=float(np.mean(decisions)))
    print(f"# {tuned.case.name} {label:9s} detuning {detuning * 100:+.3f}% (input {case.f_in / 1e9:.5f} GHz) "
          f"started at lead {target:+.3f}: locked {figures['locked']}, slips {figures['slips']}, "
          f"moved {figures['movement_ps']:.2f} ps (limit {figures['limit_ps']:.2f}), "
          f"jitter {figures['jitter_ps']:.2f} ps, lead {figures['lead_ps']:+.2f} ps, early {figures['early']:.2f} "
          f"({' '.join(str(d) for d in decisions)})", flush=True)
    return figures


def sweep_figures(name, points):
    """Least-jitter detuning and the detector's sign change, both on the tuning deck's count."""
    for point in points:
        point["detuning_pct"], point["top_pct"] = point["tuning_pct"], point["detuning_pct"]
    span = injection.locked_span(points)
    zeros = injection.decision_zero(span)
    figures = {"least_jitter_pct": injection.least_jitter(span), "sign_changes": len(zeros)}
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
    parser = argparse.ArgumentParser(description="Injection bench: phase-response curve, lock range and "
                                                 "edge runs of the whole top.")
    parser.add_argument("--full", action="store_true",
                        help="add the detuning sweep with tracking frozen at 12 points for each input")
    parser.add_argument("--input", choices=sorted(CASES), action="append",
                        help="one input only, for design runs (lock_range_pct then covers that input alone)")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    cases = [CASES[name] for name in options.input] if options.input else list(CASES.values())
    count = PHASES_SLOW if corner.name.split("_")[0] == "ss" else PHASES
    figures = {}
    edges_locked = False

    try:
        # band, code and duty code at each input
        tuned = tune_all(corner, cases, JOBS)
        by_name = {t.case.name: t for t in tuned}

        # curves, the lock range they give and the zero-correction point
        phase_curve(corner, tuned, count, JOBS)
        ranges = {t.case.name: curve_figures(t) for t in tuned}
        zeros = {t.case.name: t.tuning_axis(0.0) * 100 for t in tuned}
        narrow, width = injection.narrowest(ranges)
        slow_aim, fast_aim = injection.edge_aims(*ranges[narrow], EDGE_INSET)

        # edge runs, then the sweep
        tasks = [lambda: locking_run(corner, by_name[narrow], slow_aim, "slow edge", 0, EDGE_STROBES),
                 lambda: locking_run(corner, by_name[narrow], fast_aim, "fast edge", 1, EDGE_STROBES)]
        swept = [t.case.name for t in tuned] if options.full else []
        for name in swept:
            for pct in FULL_PCT:
                tasks.append(lambda name=name, pct=pct, index=len(tasks):
                             locking_run(corner, by_name[name], pct / 100, "sweep", index, EDGE_STROBES))
        results = parallel(lambda task: task(), tasks, JOBS)
        edge_runs, points = results[:2], results[2:]
        edges_locked = all(run["locked"] for run in edge_runs)
        for name in swept:
            figures[name] = sweep_figures(name, [p for p in points if p["case"] == name] +
                                          [dict(run) for run in edge_runs if run["case"] == name])
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()

    for name, (low, high) in ranges.items():
        print(f"# {name}: lock range {(high - low) * 100:.3f}%, zero correction {zeros[name]:+.3f}% "
              f"on the tuning deck's count (top {by_name[name].scale * 100 - 100:+.3f}% against it)")
    print(f"zero_correction_pct = {injection.farthest(zeros)[1]:.3f}")
    for name, values in figures.items():
        for key, value in values.items():
            print(f"# {key}_{name} = {value:.3f}" if isinstance(value, float) else f"# {key}_{name} = {value}")
    if not edges_locked:
        print(f"# lock_range_pct not given: an edge run of {narrow} did not hold lock")
        sys.exit(1)
    print(f"lock_range_pct = {width * 100:.3f}")


if __name__ == "__main__":
    main()
