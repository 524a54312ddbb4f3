#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# outputs.py   Quadrature and duty of the injected ring under mismatch
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, mismatch, spice, tuning  # noqa: E402

# ----------------------------------------------------------------------------
# Cases, seeds and runs
# ----------------------------------------------------------------------------

SEEDS          = tuple(range(1, 21))
JOBS_DEFAULT   = 2
STEPS_A_CYCLE  = 60          # largest time step of a locked run, as a share of a ring cycle

# Tracking point
# The detector's zero needs the whole top with the detector strobing, so it is not
# measured here. Tracking holds the ring at the zero-correction point, where the
# detector is built to decide, so that point is found on the nominal ring instead, as
# the code at which the ck0 phase does not move over a skipped pulse. The search starts
# at the tuning deck's code for 4 f_in, since the injector is sized to put the
# zero-correction point within 0.2% of it, and the bench prints where it lands.
ZERO_LIMIT     = 0.0024      # skipped-pulse phase step taken as zero, share of a ring cycle (0.5 ps at 4.8 GHz)
ZERO_ACCEPT    = 0.0048      # largest step accepted once ZERO_RUNS full runs are spent, share of a ring cycle
ZERO_RUNS      = 4
DITHER_CODES   = 8           # widest bracket across a DAC step taken as the loop's dither pair
SECANT_CODES   = 32          # least code distance of two runs whose slope replaces the model's
SECANT_RANGE   = (0.2, 5.0)  # bounds of the measured slope, as a share of the model's

# Pulse train
# The doubler's pulse at this corner is measured first (the doubler alone, a 1 GHz
# input through 50 ohm, the injector as its load). A PWL trapezoid of the same width
# at vdd/2 and the same 10-90% edges then drives the pulse pin through 1 kohm, which
# stands for the on-resistance of the doubler's 6-fin output inverter.
PULSE_OHM      = 1e3
PULSE_T0       = 0.1e-9      # centre of slot 0
SLOT_CYCLE     = 16
SKIPPED        = (4, 13)     # skipped slots of every 16, 9 and 7 pulses apart as in bb_gate
SKIP_PHASE     = 4           # puts a skipped slot at 8

# Lock and window
# The lock run starts without mismatch from the free-running ring and must have
# settled two pulses before its end, where it leaves the state that every locked run
# starts from. A locked run has one pulse before its window, or two on another band,
# and the window holds the skipped slot and the pulsed slot after it: the end of the
# free-running interval and the first injected cycle, where quadrature departs most.
SNAPSHOT_SLOT  = 7           # lock run ends, and locked runs start, 0.2 slot before this slot
SNAPSHOT_LEAD  = 0.2
BAND_LEAD      = 1           # further pulse ahead of the window on another band
WINDOW_SLOT    = 8           # skipped
WINDOW_SLOTS   = 2           # 4 ring cycles
WINDOW_GUARD   = 0.25        # ring cycles added to the window so that no edge falls off its end
TAIL_CYCLES    = 1.1         # ring cycles run after the window, for the last cycle's edges
SETTLE_TOL     = 0.01        # ck0 phase change allowed once settled, share of a ring cycle
SETTLE_MARGIN  = 2           # settled pulses needed before the end of the lock run
LOCK_RUNS      = 2
ALIGNED_PULSES = 4           # pulses of a lock run that meets the ring at its lock phase (one settled them at tt)
LOCK_SPREAD    = 0.05        # largest spread of the ck0 phase in the window, share of a cycle

# Seed code
# Threshold mismatch in the ring DAC's reference mirrors moves the free-running ring
# by up to 15% (20 seeds at tt), far beyond the lock range. Band search and tracking
# take that out in operation, so every seed is moved to the band and code at which its
# own DAC gives the current that runs the nominal ring at its zero-correction point.
# The DAC currents come from one operating point of eleven copies of the DAC (code 0
# and each bit alone) with vtop held at its running level; the bits add, because each
# source steers its current between vtop and a dump node held near vtop.
CODE_MARGIN    = 64          # least distance of a seed code from a DAC end
DAC_BITS       = 10

# Seed on another band
# The DAC currents cannot say where another band puts a mismatched ring: at ss seed 7
# landed so far off on band 27 that no code near it locked. A seed that leaves its band
# is therefore counted free-running, injection off, at the band and code that the
# currents give, and its code is corrected by the measured error against the nominal
# ring's own free-running count at its zero-correction point, as the band search does,
# and the seed is locked there from a pulse train timed to its free-running phase.
# The zero search then does what tracking does.
FREE_SETTLE    = 0.4e-9      # vtop settling after a code or band change
FREE_PERIODS   = 1           # periods in each of two counted windows
FREE_SLOW      = 1.1         # slowest ring that the run length allows for, against the target period
FREE_TOL       = 0.003       # error left to the zero search, share of frequency

# Split runs
# Mismatch kept in one part of the clock core, the other part nominal.
PARTS          = {
    "all":     lambda path: True,
    "ring":    lambda path: path.startswith("xcore.xring"),
    "outputs": lambda path: not path.startswith("xcore.xring"),
}

# Doubled wires
WIRE_NOTE      = ("outputs bench with doubled wires: the figure is measured outside CI by make outputs-wires2x "
                  "and recorded in the wire study, doc/wires.rst, so this run prints no figure")

OUTPUTS        = ("ck0", "ck90", "ck180", "ck270")
PAIRS          = (("ck0", "ck90"), ("ck90", "ck180"), ("ck180", "ck270"), ("ck270", "ck0"))
MIN_CYCLES     = 4
HELD_LOW       = ("tap_mid", "bb_sel", "out_swap")
IDLE           = ("xbbpd",)
DAC_PATH       = "xcore.xring.xdac"


@dataclass
class Case:
    name: str
    f_in: float

    @property
    def ring_period(self):
        return 1 / (4 * self.f_in)

    @property
    def slot_period(self):
        return 1 / (2 * self.f_in)

    def slot(self, index):
        return PULSE_T0 + np.asarray(index, dtype=float) * self.slot_period


CASES = (Case("out3p2", 0.8e9), Case("out4p8", 1.2e9))


def corner_cases(corner):
    """Both codes at tt, the 4.8 GHz code at the other corners."""
    return CASES if corner.name.startswith("tt") else CASES[1:]


@dataclass
class Setup:
    case: Case
    band: int
    dac: int
    table: dict              # nominal tuning table {(band, dac): Hz}
    anchor: int              # band whose DAC ends the table holds
    locked: dict             # node voltages of the locked nominal ring
    shape: tuple             # pulse width, rise and fall (s)
    vtop: float              # running vtop that the tuning deck reads at the code for 4 f_in of the fastest case
    currents: np.ndarray = None  # nominal DAC current at every code, vtop held at its running level
    free_hz: float = None    # nominal ring free-running at its zero-correction point
    phase: float = None      # locked ck0 phase after a pulse (s)


def jobs_from_env(environ=os.environ):
    text = environ.get("ILCM_JOBS", str(JOBS_DEFAULT))
    try:
        jobs = int(text)
    except ValueError:
        raise SystemExit(f"outputs: ILCM_JOBS={text!r} is not a whole number") from None
    if not 1 <= jobs <= 64:
        raise SystemExit(f"outputs: ILCM_JOBS={jobs} is out of range")
    return jobs


# ----------------------------------------------------------------------------
# Pulse train
# ----------------------------------------------------------------------------

def skipped(slot):
    return (slot - SKIP_PHASE) % SLOT_CYCLE in SKIPPED


def pulse_shape(time, value, vdd, after=0.0):
    """Mean width at vdd/2, mean 10-90% rise and mean 90-10% fall (s) of the whole pulses after a time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low, mid, high = (measure.crossings(time, value, share * vdd, "rise") for share in (0.1, 0.5, 0.9))
    fall_low, fall_mid, fall_high = (measure.crossings(time, value, share * vdd, "fall") for share in (0.1, 0.5, 0.9))
    widths, rises, falls = [], [], []
    for start in mid[mid > after]:
        end = fall_mid[fall_mid > start][:1]
        before = low[low <= start][-1:]
        if not (end.size and before.size):
            continue
        top = high[(high >= start) & (high <= end[0])][:1]
        leave = fall_high[(fall_high >= start) & (fall_high <= end[0])][-1:]
        after_end = fall_low[fall_low >= end[0]][:1]
        if not (top.size and leave.size):
            raise measure.MeasureError(f"pulse at {start * 1e9:.4f} ns does not reach 90% of vdd")
        if not after_end.size:
            continue
        widths.append(end[0] - start)
        rises.append(top[0] - before[0])
        falls.append(after_end[0] - leave[0])
    if len(widths) < 2:
        raise measure.MeasureError(f"{len(widths)} whole pulses after {after * 1e9:.3f} ns, need 2")
    return float(np.mean(widths)), float(np.mean(rises)), float(np.mean(falls))


def pulse_points(case, first, last, shape, offset=0.0):
    """PWL points (t, share of vdd) of trapezoids at slots first to last - 1, skipped slots left out.

    shape is (width at half height, 10-90% rise, 90-10% fall); every time is less offset.
    """
    width, rise, fall = shape
    if not (width > 0 and rise > 0 and fall > 0):
        raise measure.MeasureError(f"pulse width {width:.3g} s and edges {rise:.3g}, {fall:.3g} s must be positive")
    ramp_up, ramp_down = rise / 0.8, fall / 0.8
    if width < (ramp_up + ramp_down) / 2 or width + (ramp_up + ramp_down) / 2 >= case.slot_period:
        raise measure.MeasureError(f"a {width * 1e12:.1f} ps pulse with these edges does not fit a slot")
    points = [(0.0, 0.0)]
    for index in range(first, last):
        if skipped(index):
            continue
        centre = float(case.slot(index)) - offset
        up, down = centre - width / 2, centre + width / 2
        if up - ramp_up / 2 <= points[-1][0]:
            raise measure.MeasureError(f"slot {index} starts before the run does")
        points += [(up - ramp_up / 2, 0.0), (up + ramp_up / 2, 1.0),
                   (down - ramp_down / 2, 1.0), (down + ramp_down / 2, 0.0)]
    return points


# ----------------------------------------------------------------------------
# Seed code
# ----------------------------------------------------------------------------

def band_model(table, band):
    """f(band, code) (Hz) from a nominal tuning table: the band's DAC line, other bands scaled by it.

    The bank adds (31 - band) unit capacitors, so 1/f at DAC mid-scale is a line in the
    band, which bands 14 and 28 fix; every band keeps the relative DAC span of band.
    """
    needed = [(band, 0), (band, tuning.DAC_TOP), (14, 512), (28, 512)]
    missing = [key for key in needed if key not in table]
    if missing:
        raise measure.MeasureError(f"the tuning table lacks {missing}")
    low, high = table[band, 0], table[band, tuning.DAC_TOP]
    if not high > low > 0:
        raise measure.MeasureError(f"band {band} runs from {low:.4g} to {high:.4g} Hz, not upwards")
    slope = (1 / table[14, 512] - 1 / table[28, 512]) / 14
    if not slope > 0:
        raise measure.MeasureError("band 28 runs no faster than band 14")
    middle = low + (high - low) * 512 / tuning.DAC_TOP

    def frequency(other, code):
        scale = 1 / (1 - slope * middle * (other - band))
        if not scale > 0:
            raise measure.MeasureError(f"band {other} lies outside the band line")
        return scale * (low + (high - low) * code / tuning.DAC_TOP)

    return frequency


def code_currents(zero, bits):
    """DAC current (A) at every code from the current at code 0 and at each bit alone."""
    bits = np.asarray(bits, dtype=float)
    if bits.size != DAC_BITS or not np.all(np.isfinite(bits)) or not np.isfinite(zero):
        raise measure.MeasureError(f"need a finite current at code 0 and at each of {DAC_BITS} bits")
    if not np.all(bits > zero):
        raise measure.MeasureError("a DAC bit adds no current")
    codes = np.arange(tuning.DAC_TOP + 1)
    weights = (codes[:, None] >> np.arange(DAC_BITS)) & 1
    return zero + weights @ (bits - zero)


def seed_code(model, band, dac, nominal, seed, margin=CODE_MARGIN):
    """(band, code) at which the seed's DAC gives the current that runs the nominal ring at the
    frequency of (band, dac): the nominal band where it can, else the band whose code lies
    nearest mid-scale.

    nominal and seed are DAC currents at every code. On another band the nominal code
    for the same frequency comes from the band model, and its current from the nominal
    DAC's line where that code lies beyond the DAC.
    """
    nominal = np.asarray(nominal, dtype=float)
    seed = np.asarray(seed, dtype=float)
    if nominal.size != tuning.DAC_TOP + 1 or seed.size != tuning.DAC_TOP + 1:
        raise measure.MeasureError("DAC currents must cover every code")
    codes = np.arange(tuning.DAC_TOP + 1)
    gain = (nominal[-1] - nominal[0]) / tuning.DAC_TOP
    wanted_hz = model(band, dac)
    usable = codes[margin:tuning.DAC_TOP - margin + 1]
    found = {}
    for other in range(tuning.BANDS):
        low, high = model(other, 0), model(other, tuning.DAC_TOP)
        equal = (wanted_hz - low) / (high - low) * tuning.DAC_TOP
        current = np.interp(equal, codes, nominal) if 0 <= equal <= tuning.DAC_TOP else nominal[0] + gain * equal
        if seed[usable].min() <= current <= seed[usable].max():
            found[other] = int(usable[np.argmin(np.abs(seed[usable] - current))])
    if not found:
        raise measure.MeasureError(f"no band gives the seed the current of band {band} code {dac}")
    if band in found:
        return band, found[band]
    # the band model is least sure away from its own band, so the code is kept near mid-scale
    other = min(found, key=lambda key: (abs(found[key] - (tuning.DAC_TOP + 1) // 2), abs(key - band)))
    return other, found[other]


def copy_paths(varied):
    """{copy name: instance path} of a mismatched netlist, each copy being used once."""
    _, cells = mismatch.parse(varied.netlist)
    paths = {}

    def walk(lines, path):
        for line in lines:
            tokens = mismatch.split_comment(line)[0].split()
            if not tokens or tokens[0][0].lower() != "x":
                continue
            name = tokens[mismatch.instance_cell(tokens)].lower()
            if name not in cells:
                continue
            here = path + [tokens[0].lower()]
            if name in paths:
                raise mismatch.MismatchError(f"copy {name} is used at {paths[name]} and {'.'.join(here)}")
            paths[name] = ".".join(here)
            walk(cells[name].body, here)

    walk(varied.top.splitlines(), [])
    return paths


def restricted(varied, keep):
    """The netlist with every offset outside the kept instance paths set to zero.

    The offsets are drawn for every device whatever is kept, so a split run sees the
    same offsets as the seed's full run in the part that it keeps.
    """
    paths = copy_paths(varied)

    def one(match):
        name = match[1].lower()
        if name not in paths:
            raise mismatch.MismatchError(f"copy {name} is not instantiated")
        return match[0] if keep(paths[name]) else re.sub(r"delvtrand=\S+", "delvtrand=0", match[0])

    return re.sub(r"(?ms)^\.subckt (\S+) .*?^\.ends \1$", one, varied.netlist)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def settled_slot(slots, times, ck0, period, tolerance=SETTLE_TOL):
    """First of the given pulse slots from which the ck0 phase stays within tolerance of its last value.

    times are the slot centres, ck0 its rising edges. The last value is the circular
    mean of the last two slots' phases; tolerance is a share of the period.
    """
    slots = np.asarray(slots)
    times = np.asarray(times, dtype=float)
    if slots.size != times.size or slots.size < 3:
        raise measure.MeasureError(f"{slots.size} slots and {times.size} times: need 3 or more pairs")
    phases = measure.phase(times, ck0, period)
    if phases.size != times.size:
        raise measure.MeasureError("ck0 stops before the last slot")
    angle = phases / period * 2 * np.pi
    final = np.angle(np.mean(np.exp(1j * angle[-2:])))
    error = np.abs(np.angle(np.exp(1j * (angle - final)))) / (2 * np.pi)
    outside = np.flatnonzero(error > tolerance)
    if outside.size and outside[-1] == slots.size - 1:
        raise measure.MeasureError(f"ck0 phase still moves {error[-1] * 100:.2f}% of a cycle at the last slot")
    return int(slots[outside[-1] + 1]) if outside.size else int(slots[0])


def free_frequency(rises, after, periods=FREE_PERIODS):
    """(first, second) frequency (Hz) of two windows of periods each, counted from the first
    rising edge after a time."""
    rises = np.sort(np.asarray(rises, dtype=float))
    rises = rises[rises >= after]
    if periods < 1 or rises.size < 2 * periods + 1:
        raise measure.MeasureError(f"{rises.size} rising edges after {after * 1e9:.3f} ns, "
                                   f"need {2 * periods + 1}")
    first = periods / (rises[periods] - rises[0])
    second = periods / (rises[2 * periods] - rises[periods])
    return float(first), float(second)


def corrected_code(model, band, dac, error, margin=CODE_MARGIN):
    """(band, code) that moves a ring measured at (band, dac) by a share error of its frequency.

    The code follows the band model's gain; where it would leave the margin the ring
    moves to the next band that way, at the code whose model frequency is the same.
    """
    wanted = model(band, dac) * (1 + error)
    other = band
    while True:
        low, high = model(other, 0), model(other, tuning.DAC_TOP)
        code = (wanted - low) / (high - low) * tuning.DAC_TOP
        if margin <= code <= tuning.DAC_TOP - margin:
            return other, int(round(code))
        other += 1 if code > tuning.DAC_TOP - margin else -1
        if not 0 <= other < tuning.BANDS:
            raise measure.MeasureError(f"no band moves band {band} code {dac} by {error * 100:+.2f}%")


def skip_step(before, skipped_time, ck0, period):
    """Move of the ck0 phase (s) from the slot before a skipped slot to the skipped slot.

    A ring that runs fast of its zero-correction point reads negative.
    """
    phases = measure.phase([before, skipped_time], ck0, period)
    if phases.size != 2:
        raise measure.MeasureError("no ck0 edge after the skipped slot")
    step = phases[1] - phases[0]
    return float(step - period * np.round(step / period))


def zero_code(pairs, gain, period):
    """DAC code of the zero-correction point from (code, phase step over the skipped pulse) pairs.

    Over the two ring cycles after the last pulse a ring that runs fast by d moves by
    -2 T d, and d is gain (share of frequency a code) times the codes above the point.
    While every step has the same sign that slope leads on from the last pair, or the
    slope of the last two pairs where they lie a carry segment or more apart, held
    within SECANT_RANGE of the model's (a seed near the slow edge of its lock range
    answered at 15% of the model's gain). Once the steps bracket zero the code is interpolated between the two nearest
    it, because the steps of a mismatched DAC are uneven at its carries and a secant
    over a few codes can run far off.
    """
    if not pairs:
        raise measure.MeasureError("no runs to find the zero-correction point from")
    if not (gain > 0 and period > 0):
        raise measure.MeasureError(f"gain {gain} and period {period} must be positive")
    for code, step in pairs:
        if not np.isfinite(step):
            raise measure.MeasureError(f"phase step {step} at code {code}")
    above = [pair for pair in pairs if pair[1] > 0]
    below = [pair for pair in pairs if pair[1] < 0]
    if above and below:
        (low, low_step), (high, high_step) = min(above, key=lambda pair: pair[1]), max(below, key=lambda pair: pair[1])
        zero = low + low_step * (high - low) / (low_step - high_step)
    else:
        code, step = pairs[-1]
        slope = 2 * period * gain
        if len(pairs) > 1 and abs(code - pairs[-2][0]) >= SECANT_CODES:
            measured = (pairs[-2][1] - step) / (code - pairs[-2][0])
            if measured > 0:
                slope = float(np.clip(measured, SECANT_RANGE[0] * slope, SECANT_RANGE[1] * slope))
        zero = code + step / slope
    zero = int(round(zero))
    if not 0 <= zero <= tuning.DAC_TOP:
        raise measure.MeasureError(f"the zero-correction point lies beyond the DAC, at code {zero}")
    return zero


def cycle_phases(first, second, start, stop):
    """(times, degrees) from each rising edge of first in [start, stop) to the next rising edge of
    second, as a share of that cycle of first (its next rising edge less this one).

    A cycle whose next first edge or second edge lies outside the data is left out.
    """
    first = np.sort(np.asarray(first, dtype=float))
    second = np.sort(np.asarray(second, dtype=float))
    times, degrees = [], []
    for k in np.flatnonzero((first >= start) & (first < stop)):
        if k + 1 >= first.size:
            continue
        following = second[second > first[k]][:1]
        if not following.size:
            continue
        times.append(first[k])
        degrees.append(360 * (following[0] - first[k]) / (first[k + 1] - first[k]))
    if len(times) < MIN_CYCLES:
        raise measure.MeasureError(f"{len(times)} whole cycles in [{start * 1e9:.3f}, {stop * 1e9:.3f}) ns, "
                                   f"need {MIN_CYCLES}")
    return np.array(times), np.array(degrees)


def cycle_duties(rises, falls, start, stop):
    """(times, %) of the high time of each cycle rising in [start, stop), as a share of that cycle."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    times, duties = [], []
    for k in np.flatnonzero((rises >= start) & (rises < stop)):
        if k + 1 >= rises.size:
            continue
        fall = falls[falls > rises[k]][:1]
        if not fall.size or fall[0] >= rises[k + 1]:
            raise measure.MeasureError(f"no falling edge between the rising edges at {rises[k] * 1e9:.4f} "
                                       f"and {rises[k + 1] * 1e9:.4f} ns")
        times.append(rises[k])
        duties.append(100 * (fall[0] - rises[k]) / (rises[k + 1] - rises[k]))
    if len(times) < MIN_CYCLES:
        raise measure.MeasureError(f"{len(times)} whole cycles in [{start * 1e9:.3f}, {stop * 1e9:.3f}) ns, "
                                   f"need {MIN_CYCLES}")
    return np.array(times), np.array(duties)


def largest(entries):
    """The (label, time, departure) entry whose departure is largest in size."""
    entries = list(entries)
    if not entries:
        raise measure.MeasureError("no departures to pick the largest from")
    for label, _, departure in entries:
        if not np.isfinite(departure):
            raise measure.MeasureError(f"departure of {label} is {departure}")
    return max(entries, key=lambda entry: abs(entry[2]))


def output_figures(edges, start, stop):
    """Worst single-cycle quadrature and duty of the four outputs over the cycles rising in [start, stop).

    edges maps each output to its (rising, falling) edge times. Returns {"quad": (pair,
    time, degrees from 90), "duty": (output, time, % from 50), "cycles": ck0 cycles}.
    """
    missing = [name for name in OUTPUTS if name not in edges]
    if missing:
        raise measure.MeasureError(f"no edges of {', '.join(missing)}")
    quad, duty = [], []
    for first, second in PAIRS:
        times, degrees = cycle_phases(edges[first][0], edges[second][0], start, stop)
        quad += [(f"{first} to {second}", t, d - 90) for t, d in zip(times, degrees)]
    for name in OUTPUTS:
        times, duties = cycle_duties(edges[name][0], edges[name][1], start, stop)
        duty += [(name, t, d - 50) for t, d in zip(times, duties)]
    rises = np.asarray(edges["ck0"][0], dtype=float)
    cycles = int(np.count_nonzero((rises >= start) & (rises < stop)))
    return {"quad": largest(quad), "duty": largest(duty), "cycles": cycles}


def lock_spread(slot_times, ck0, period, limit=LOCK_SPREAD):
    """Spread of the ck0 phase against the pulse slots, as a share of a cycle; beyond limit raises.

    The injected cycle of each pulse pair is the long or the short one, so a mean period
    over a window that does not hold whole pulse intervals reads off even in lock.
    """
    slot_times = np.asarray(slot_times, dtype=float)
    spread = measure.phase_drift(slot_times, ck0, period, slot_times.size) / period
    if spread > limit:
        raise measure.MeasureError(f"ck0 phase spreads {spread * 100:.1f}% of a cycle against the pulses: "
                                   "not locked")
    return spread


def worst_runs(results):
    """((key, figures) of the largest quadrature departure, (key, figures) of the largest duty departure).

    results maps a run key to the figures of output_figures.
    """
    if not results:
        raise measure.MeasureError("no runs to pick the worst from")
    items = list(results.items())
    for kind in ("quad", "duty"):
        for key, figures in items:
            if not np.isfinite(figures[kind][2]):
                raise measure.MeasureError(f"{kind} departure of run {key} is {figures[kind][2]}")
    quad = max(items, key=lambda item: abs(item[1]["quad"][2]))
    duty = max(items, key=lambda item: abs(item[1]["duty"][2]))
    return quad, duty


def read_edges(path, vdd):
    wave = measure.read_wrdata(path)
    edges = {}
    for name in OUTPUTS:
        key = f"v({name})"
        if key not in wave:
            raise measure.MeasureError(f"{path}: no {key}")
        edges[name] = (measure.crossings(wave["time"], wave[key], vdd / 2, "rise"),
                       measure.crossings(wave["time"], wave[key], vdd / 2, "fall"))
    return wave, edges


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def doubler_deck(corner):
    """The doubler alone at 1 GHz, driven and loaded as in the top, for its pulse shape."""
    text = spice.deck_start(corner, "doubler pulse shape")
    text += (".subckt outputs_driver in out vdd vss\n"
             "Np out in vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7\n"
             "Nn out in vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7\n"
             ".ends outputs_driver\n")
    text += "Vdd vdd 0 {vdd}\nVmid mid 0 {vdd/2}\nVen inj_en 0 {vdd}\nVskip skip 0 0\n"
    text += ("Vck  ck_src  0 pulse(0 {vdd} 100p 37.5p 37.5p 462.5p 1n)\n"
             "Vckb ckb_src 0 pulse({vdd} 0 100p 37.5p 37.5p 462.5p 1n)\n"
             "Rck  ck_src  ck_pin  50\nRckb ckb_src ckb_pin 50\n"
             "Xck1  ck_pin  ck_mid  vdd 0 outputs_driver\nXck2  ck_mid  ck  vdd 0 outputs_driver\n"
             "Xckb1 ckb_pin ckb_mid vdd 0 outputs_driver\nXckb2 ckb_mid ckb vdd 0 outputs_driver\n")
    text += "Xdbl ck ckb inj_en skip pulse tap_mid vdd 0 doubler\nXinj pulse mid mid vdd 0 injector\n"
    for node in ("ck", "ckb", "pulse", "tap_mid"):
        text += f"Cw_{node} {node} 0 {{0.5f*wire*cfac}}\n"
    text += ".options method=trap\n.tran 0.5p 2.2n 0 0.5p\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\nwrdata doubler.txt v(pulse)\n.endc\n.end\n"
    return text


def definitions():
    """The clock core without its detector, and the lane load.

    The detector strobes once in eight pulses in operation and is idle here. It loads
    only the dummy converters' outputs, never a ring node, and holds a quarter of the
    core's transistors. Free-running at tt, band 24, the ck0 and ck90 periods with and
    without it agreed to 0.01 ps.
    """
    core = spice.flatten(spice.CIRCUITS / "clock_core.sp")
    for instance in IDLE:
        core, count = re.subn(rf"(?im)^{instance}\s.*$", "", core)
        if count != 1:
            raise spice.SpiceError(f"clock_core.sp holds {count} instances {instance}, expected 1")
    return core + "\n" + spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"


def running(state):
    """Node voltages of a state without the nodes of the blocks left out."""
    return {name: value for name, value in state.items() if not any(f".{instance}." in name for instance in IDLE)}


def instances():
    lines = [f"Xcore {tuning.CORE_PINS} clock_core"] + [f"Xl_{name} {name} vdd_lane 0 lane_load" for name in OUTPUTS]
    return "\n".join(lines) + "\n"


def sources(band, dac, pulses):
    """Supplies, held pins, codes, and the pulse pin fed through the source resistance."""
    lines = ["Vdd vdd 0 {vdd}", "Vlane vdd_lane 0 {vdd}", "Ven ring_en 0 {vdd}"]
    lines += [f"V{name} {name} 0 0" for name in HELD_LOW]
    lines += [f"Vband{k} band{k} 0 {{vdd*{bit}}}" for k, bit in enumerate(tuning.bits(band, 5))]
    lines += [f"Vdac{k} dac{k} 0 {{vdd*{bit}}}" for k, bit in enumerate(tuning.bits(dac, 10))]
    pwl = " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in pulses)
    lines += [f"Vpulse pulse_src 0 PWL({pwl})", f"Rpulse pulse_src pulse {PULSE_OHM:g}",
              "Cw_pulse pulse 0 {0.5f*wire*cfac}"]
    return "\n".join(lines) + "\n"


def analysis(step, stop, state, saves, data, solver, snapshot=None, guess=None):
    """Start state, options, transient and waveform output; snapshot also writes every vector.

    guess gives starting values to the operating point for nodes that state leaves free.
    """
    text = ""
    for card, values in ((".ic", state), (".nodeset", {name: value for name, value in (guess or {}).items()
                                                       if name not in state})):
        items = [f"v({name})={value:.6g}" for name, value in sorted(values.items())]
        for k in range(0, len(items), 6):
            text += f"{card} " + " ".join(items[k:k + 6]) + "\n"
    text += f".options method=trap {tuning.SOLVERS[solver]}\n"
    text += f".tran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
    text += f"wrdata {data} {' '.join(f'v({name})' for name in saves)}\n"
    if snapshot:
        text += "option numdgt=7\n" f"wrdata {snapshot} all\n"
    return text + ".endc\n.end\n"


def dac_deck(head, cell, vtop, vdd):
    """Operating points of one DAC at code 0 and at each bit alone, vtop held at its running level.

    One copy stepped through the codes converges without source stepping, which eleven
    copies side by side needed at six times the CPU time.
    """
    pins = " ".join(f"bit{k}" for k in range(DAC_BITS))
    text = head + "Vdd vdd 0 {vdd}\nVen ring_en 0 {vdd}\n"
    text += "".join(f"Vbit{k} bit{k} 0 0\n" for k in range(DAC_BITS))
    text += f"Vtop vtop 0 {vtop:.6g}\nXdac {pins} ring_en vtop vdd 0 {cell}\n"
    text += f".options {tuning.SOLVERS[0]}\n.control\nop\nlet now = i(vtop)\necho \"current_0 = $&now\"\n"
    for k in range(DAC_BITS):
        text += (f"alter vbit{k} dc = {vdd:.6g}\nop\nlet now = i(vtop)\necho \"current_{k + 1} = $&now\"\n"
                 f"alter vbit{k} dc = 0\n")
    return text + ".endc\n.end\n"


def dac_currents(log):
    """DAC current (A) at every code, from the log of dac_deck."""
    found = []
    for k in range(DAC_BITS + 1):
        match = re.search(rf"(?m)^current_{k} = ([-+0-9.eE]+)\s*$", log)
        if not match:
            raise measure.MeasureError(f"no DAC current {k} in the log")
        found.append(float(match[1]))
    return code_currents(found[0], found[1:])


SPENT = {}                   # CPU seconds by kind of run
SPENT_LOCK = threading.Lock()


def run_deck(make, folder, name):
    """Run a deck, trying each solver setting of the tuning deck while the operating point fails.

    Returns the CPU seconds of the run that finished."""
    seconds = spice.run_until_op(make, range(len(tuning.SOLVERS)), folder, name,
                                 lambda solver: f"solver setting {solver}")[1]
    with SPENT_LOCK:
        kind = name.split("_b")[0]
        SPENT[kind] = SPENT.get(kind, 0.0) + seconds
    return seconds


def dac_guess(state):
    """The DAC's own nodes of a running state, which start_state leaves to the operating point.

    Given as a guess they cut the operating point of a whole-core run from about 165
    Newton iterations to a few, while the code still sets their values.
    """
    return {name: value for name, value in running(state).items() if ".xdac." in name}


def start_state(locked, band, nominal_band):
    """The locked state without the DAC's own nodes, its bank nodes moved to another band.

    An open bank plate has no DC path, so the operating point leaves it where the
    running ring never has it, and a ring started that way on another band ran 7% fast
    at first and drifted through its window. On another band every bit whose switch
    changes state takes the nodes of a bit of the same bank that is in the new state
    (the nearest in size); a bank with no such bit leaves them to the operating point.
    """
    new, old = tuning.bits(band, 5), tuning.bits(nominal_band, 5)
    state = {}
    for name, value in running(locked).items():
        if ".xdac." in name:
            continue
        match = re.match(r"(.*\.xbank\w+\.)(plate|on)(\d)$", name)
        if not match or new[int(match[3])] == old[int(match[3])]:
            state[name] = value
            continue
        prefix, kind, bit = match[1], match[2], int(match[3])
        donors = sorted((k for k in range(5) if old[k] == new[bit] and f"{prefix}{kind}{k}" in locked),
                        key=lambda k: abs(k - bit))
        if donors:
            state[name] = locked[f"{prefix}{kind}{donors[0]}"]
    return state


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Circuit:
    """The netlist part of a deck: its head (title and includes), its renamed instances, and the
    name of its ring DAC's definition."""
    label: str
    library: str
    head: str
    instances: str
    dac_cell: str = "ring_dac"


def nominal_circuit(corner, case):
    library = spice.deck_start(corner, f"outputs {case.name} nominal")
    return Circuit("nominal", library, library + definitions(), instances())


def seed_circuit(corner, case, seed, cells, folder, part="all"):
    """Write the seed's copy of the leaf cells, parents and lane loads; every run of the seed includes it.

    part keeps the offsets of one part of the core and zeroes the rest (PARTS).
    """
    varied = mismatch.apply(cells + definitions() + instances(), seed)
    netlist_text = varied.netlist if part == "all" else restricted(varied, PARTS[part])
    dac_cell = next((name for name, path in copy_paths(varied).items() if path == DAC_PATH), None)
    if dac_cell is None:
        raise mismatch.MismatchError(f"no copy at {DAC_PATH}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(f"* clock core and lane loads, mismatch seed {seed}, part {part}\n" + netlist_text)
    head = f'* outputs {case.name} seed {seed} part {part}\n.include "{corner.header}"\n.include "{netlist}"\n'
    label = f"seed{seed:02d}" + ("" if part == "all" else f" {part}")
    return Circuit(label, head, head, varied.top, dac_cell)


def doubler_pulse(corner, folder):
    spice.run(doubler_deck(corner), folder, "doubler")
    wave = measure.read_wrdata(Path(folder) / "doubler.txt")
    return pulse_shape(wave["time"], wave["v(pulse)"], corner.vdd, after=0.5e-9)


def circuit_currents(circuit, vtop, vdd, folder):
    """DAC current at every code of a circuit's own DAC, vtop held at its running level."""
    log, _ = spice.run(dac_deck(circuit.library, circuit.dac_cell, vtop, vdd), folder, "dac")
    return dac_currents(log)


def locked_run(corner, setup, circuit, band, dac, folder, short=False):
    """Figures of a run from the locked state at one band and code. A short run stops after the
    skipped pulse and gives its phase step alone."""
    case = setup.case
    # the locked state repeats every slot, so a longer lead starts it earlier
    first = SNAPSHOT_SLOT - (BAND_LEAD if band != setup.band else 0)
    offset = float(case.slot(first - SNAPSHOT_LEAD))
    start = float(case.slot(WINDOW_SLOT)) - offset
    end = float(case.slot(WINDOW_SLOT + WINDOW_SLOTS)) - offset + WINDOW_GUARD * case.ring_period
    stop = (start if short else end) + TAIL_CYCLES * case.ring_period
    pulses = pulse_points(case, first, WINDOW_SLOT + WINDOW_SLOTS + 1, setup.shape, offset)
    text = circuit.head + circuit.instances + sources(band, dac, pulses)
    state = start_state(setup.locked, band, setup.band)
    name = f"skip_b{band}_d{dac}" if short else f"outputs_b{band}_d{dac}"
    run_deck(lambda solver: text + analysis(case.ring_period / STEPS_A_CYCLE, stop, state, OUTPUTS, f"{name}.txt",
                                            solver, guess=dac_guess(setup.locked)), folder, name)
    _, edges = read_edges(Path(folder) / f"{name}.txt", corner.vdd)
    ck0 = edges["ck0"][0]
    figures = {"skip_step": skip_step(start - case.slot_period, start, ck0, case.ring_period), "band": band,
               "dac": dac}
    if short:
        return figures
    figures.update(output_figures(edges, start, end))
    slot_times = case.slot(np.arange(WINDOW_SLOT, WINDOW_SLOT + WINDOW_SLOTS + 1)) - offset
    try:
        figures["spread"] = lock_spread(slot_times, ck0, case.ring_period)
    except measure.MeasureError as error:
        figures["unlocked"] = f"{case.name} {circuit.label} band {band} dac {dac}: {error}"
    return figures


def free_running(corner, setup, circuit, band, dac, start, folder):
    """(frequency in Hz, end state, time from the last ck0 rising edge to the end) of a circuit's
    ring with injection off at one band and code, counted after its vtop has settled."""
    case = setup.case
    stop = FREE_SETTLE + (2 * FREE_PERIODS + 1.5) * FREE_SLOW * case.ring_period
    text = circuit.head + circuit.instances + sources(band, dac, [(0.0, 0.0), (stop, 0.0)])
    name = f"free_b{band}_d{dac}"
    run_deck(lambda solver: text + analysis(case.ring_period / STEPS_A_CYCLE, stop, start, ("ck0",), f"{name}.txt",
                                            solver, snapshot=f"{name}.snap", guess=dac_guess(setup.locked)),
             folder, name)
    wave = measure.read_wrdata(Path(folder) / f"{name}.txt")
    rises = measure.crossings(wave["time"], wave["v(ck0)"], corner.vdd / 2, "rise")
    first, second = free_frequency(rises, FREE_SETTLE)
    print(f"# {case.name} {circuit.label}: free-running at band {band} dac {dac}: {first / 1e9:.4f} then "
          f"{second / 1e9:.4f} GHz", flush=True)
    state = {key: value for key, value in tuning.read_snapshot(Path(folder) / f"{name}.snap").items()
             if key != "pulse_src"}
    return second, state, float(wave["time"][-1] - rises[-1])


def retune(corner, setup, circuit, band, dac, folder):
    """(band, code, end state, lag) that run a seed on another band free at the nominal ring's
    frequency at its zero-correction point: one count where the DAC currents put it, then
    the code that the band model's gain gives for the measured error. The end state and
    its lag (as free_running gives them) are those of the count.

    One correction lands within 0.25% (seeds 1, 7 and 8 at ss), inside the lock range,
    so the count is not repeated.
    """
    hz, end, lag = free_running(corner, setup, circuit, band, dac, start_state(setup.locked, band, setup.band),
                                folder)
    error = setup.free_hz / hz - 1
    moved = corrected_code(band_model(setup.table, setup.anchor), band, dac, error) \
        if abs(error) > FREE_TOL else (band, dac)
    return moved[0], moved[1], start_state(end, moved[0], band), lag


def dither_pair(runs, codes=DITHER_CODES):
    """(code below, code above) of the locked runs nearest a zero-correction point that lies
    inside a DAC step, or None.

    runs maps a code to its figures. The pair is the run of least positive step and the
    run of least negative step, where they lie within codes of each other with the
    positive step at the lower code.
    """
    locked = {code: figures for code, figures in runs.items() if "unlocked" not in figures}
    above = [code for code, figures in locked.items() if figures["skip_step"] > 0]
    below = [code for code, figures in locked.items() if figures["skip_step"] < 0]
    if not (above and below):
        return None
    low = min(above, key=lambda code: locked[code]["skip_step"])
    high = max(below, key=lambda code: locked[code]["skip_step"])
    return (low, high) if 0 < high - low <= codes else None


def worse_of(first, second):
    """Figures of two runs with the larger quadrature and the larger duty departure of either."""
    merged = dict(min((first, second), key=lambda figures: abs(figures["skip_step"])))
    for kind in ("quad", "duty"):
        merged[kind] = max(first[kind], second[kind], key=lambda entry: abs(entry[2]))
    return merged


def zero_search(corner, setup, circuit, band, dac, folder, full_first=False):
    """Figures at the zero-correction point: a short run gives the step over the skipped pulse at
    dac, and full runs follow at the code that nulls it until the step is within ZERO_LIMIT.
    A run that does not hold lock still gives its step to the search, but no figure.
    full_first starts with a full run instead, for a seed already locked near its zero.

    After ZERO_RUNS full runs the one with the least step serves if that lies within
    ZERO_ACCEPT, since a bang-bang loop dithers across an uneven DAC step in the same way.
    Where the zero lies inside a step wider than that (a carry of a mismatched DAC), the
    loop dithers between the two codes either side, and the worse figures of the two
    serve.
    """
    case = setup.case
    model = band_model(setup.table, setup.anchor)
    gain = (model(band, tuning.DAC_TOP) - model(band, 0)) / tuning.DAC_TOP / model(band, dac)
    runs = {}
    if full_first:
        runs[dac] = locked_run(corner, setup, circuit, band, dac, folder)
        first = runs[dac]["skip_step"]
    else:
        first = locked_run(corner, setup, circuit, band, dac, folder, short=True)["skip_step"]
    pairs = [(dac, first)]
    done = full_first and abs(first) <= ZERO_LIMIT * case.ring_period and "unlocked" not in runs[dac]
    for _ in range(0 if done else ZERO_RUNS):
        code = zero_code(pairs, gain, case.ring_period)
        if code in runs:
            break
        runs[code] = locked_run(corner, setup, circuit, band, code, folder)
        step = runs[code]["skip_step"]
        pairs = [pair for pair in pairs if pair[0] != code] + [(code, step)]
        if abs(step) <= ZERO_LIMIT * case.ring_period and "unlocked" not in runs[code]:
            break
    locked = [figures for figures in runs.values() if "unlocked" not in figures]
    if not locked:
        raise measure.MeasureError("; ".join(figures["unlocked"] for figures in runs.values()))
    best = min(locked, key=lambda figures: abs(figures["skip_step"]))
    if abs(best["skip_step"]) > ZERO_ACCEPT * case.ring_period:
        pair = dither_pair(runs)
        if pair is None:
            raise measure.MeasureError(f"{case.name} {circuit.label}: no zero-correction point within "
                                       f"{ZERO_ACCEPT * case.ring_period * 1e12:.2f} ps, steps {first * 1e12:+.2f} "
                                       f"ps at dac {dac} and " +
                                       ", ".join(f"{figures['skip_step'] * 1e12:+.2f} ps at dac {known}"
                                                 for known, figures in runs.items()))
        best = worse_of(runs[pair[0]], runs[pair[1]])
        best["dither"] = pair
    best["first_step"] = first
    best["runs"] = len(runs) + (0 if full_first else 1)
    return best


@dataclass
class Tuned:
    """The tuning deck's band and code for 4 f_in of the fastest case, and what it measured."""
    band: int
    dac: int
    table: dict              # {(band, dac): Hz}
    states: dict             # {(band, dac): node voltages at the end of that run}
    point: tuning.Point      # the run at (band, dac)


def tune_fastest(corner, folder, jobs):
    """One tuning for every case: the tuning deck at the code for 4 f_in of the fastest case."""
    target = 4 * max(case.f_in for case in CASES)
    states = {}
    band, dac, table = tuning.tune(corner, folder, target, jobs, states)

    # tune ends on a code that it ran, so its last state gives vtop without a second run
    if (band, dac) not in states or "xcore.xring.vtop" not in states[band, dac]:
        raise measure.MeasureError(f"the tuning left no running state at band {band} dac {dac}")
    point = tuning.Point(band, dac, table[band, dac] / 1e9, states[band, dac]["xcore.xring.vtop"], 0.0,
                         states[band, dac])
    print(f"# tuning deck at the code for {target / 1e9:.1f} GHz: band {band} dac {dac}, {point.ghz:.4f} GHz, "
          f"vtop {point.vtop:.4f} V", flush=True)
    return Tuned(band, dac, table, states, point)


def band_code(model, band, target, margin=CODE_MARGIN):
    """(band, code) nearest the given band whose model frequency is the target, the code inside the margin."""
    for step in range(tuning.BANDS):
        for other in sorted({band - step, band + step}):
            if not 0 <= other < tuning.BANDS:
                continue
            low, high = model(other, 0), model(other, tuning.DAC_TOP)
            code = (target - low) / (high - low) * tuning.DAC_TOP
            if margin <= code <= tuning.DAC_TOP - margin:
                return other, int(round(code))
    raise measure.MeasureError(f"no band reaches {target / 1e9:.4f} GHz")


def lock(corner, case, circuit, band, dac, start, shape, folder, advance=0.0, guess=None):
    """(node voltages, ck0 phase after the last pulse) of a circuit's ring locked from a
    free-running state, taken 0.2 slot before SNAPSHOT_SLOT.

    advance moves the pulses earlier, which puts a ring of known phase at its lock phase
    from the first pulse, so the run starts ALIGNED_PULSES pulses ahead of the snapshot.
    A ring that settles too late is run on from its end state, LOCK_RUNS runs in all.
    """
    for attempt in range(LOCK_RUNS):
        first = SNAPSHOT_SLOT - ALIGNED_PULSES if advance else 0
        stop = float(case.slot(SNAPSHOT_SLOT - SNAPSHOT_LEAD)) - advance
        text = circuit.head + circuit.instances + \
            sources(band, dac, pulse_points(case, first, SNAPSHOT_SLOT, shape, advance))
        name = "lock" + (f"_{attempt}" if attempt else "")
        run_deck(lambda solver: text + analysis(case.ring_period / STEPS_A_CYCLE, stop, start,
                                                OUTPUTS + ("pulse",), f"{name}.txt", solver,
                                                snapshot=f"{name}.snap", guess=guess),
                 folder, name)
        locked = {key: value for key, value in tuning.read_snapshot(Path(folder) / f"{name}.snap").items()
                  if key != "pulse_src"}
        wave, edges = read_edges(Path(folder) / f"{name}.txt", corner.vdd)
        slots = [k for k in range(first, SNAPSHOT_SLOT) if not skipped(k)]
        times = case.slot(slots) - advance
        try:
            settled = settled_slot(slots, times, edges["ck0"][0], case.ring_period)
        except measure.MeasureError as error:
            if "still moves" not in str(error):
                raise
            settled = None
        width, rise, fall = pulse_shape(wave["time"], wave["v(pulse)"], corner.vdd)
        print(f"# {case.name} {circuit.label}: band {band} dac {dac}; pulse at the pin {width * 1e12:.1f} ps wide, "
              f"rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps; ck0 "
              + (f"settled from slot {settled}" if settled is not None else "still moving at the last slot")
              + (f" in run {attempt + 1}" if attempt else ""), flush=True)
        if settled is not None and slots.index(settled) <= len(slots) - 1 - SETTLE_MARGIN:
            phase = float(measure.phase(times[-1:], edges["ck0"][0], case.ring_period)[0])
            return locked, phase
        # the end state lies 0.2 slot before a pulse, which the next run's first pulse meets
        start = running(locked)
        advance = float(case.slot(SNAPSHOT_SLOT - ALIGNED_PULSES)) - SNAPSHOT_LEAD * case.slot_period
    raise measure.MeasureError(f"{case.name} {circuit.label}: ck0 had not settled two pulses before slot "
                               f"{SNAPSHOT_SLOT} after {LOCK_RUNS} lock runs")


def lock_advance(case, phase, lag):
    """Advance of the pulse grid that meets a free-running ring at its lock phase.

    phase is the locked ck0 phase after a pulse, within a ring period, and lag the time
    from the free-running ring's last ck0 rising edge to the end of its run, which a
    slow ring can hold for longer than the period; only its phase counts.
    """
    period = case.ring_period
    if not (0 <= phase < period and 0 <= lag < 2 * period):
        raise measure.MeasureError(f"phase {phase * 1e12:.2f} ps and lag {lag * 1e12:.2f} ps must lie within "
                                   f"a period of {period * 1e12:.2f} ps")
    return float((phase + float(case.slot(0)) - period + lag % period) % period)


def prepare(corner, case, folder, shape, tuned):
    """Band and code at the zero-correction point, the locked nominal ring there, and the nominal
    DAC currents.

    A slower case starts at the band and code that the tuning table's band model gives
    for its 4 f_in, from the running state of the nearest tuning run.
    """
    model = band_model(tuned.table, tuned.band)
    if case.f_in == max(other.f_in for other in CASES):
        band, dac = tuned.band, tuned.dac
    else:
        band, dac = band_code(model, tuned.band, 4 * case.f_in)
    near = min(tuned.states, key=lambda key: (abs(key[0] - band), abs(key[1] - dac)))
    start = running(tuned.states[near]) if near == (band, dac) else start_state(tuned.states[near], band, near[0])

    # lock from the free-running ring, without mismatch
    nominal = nominal_circuit(corner, case)
    locked, phase = lock(corner, case, nominal, band, dac, start, shape, folder,
                         guess=dac_guess(tuned.states[near]))

    # zero-correction point of the nominal ring
    setup = Setup(case, band, dac, tuned.table, tuned.band, locked, shape, tuned.point.vtop, phase=phase)
    setup.currents = circuit_currents(nominal, setup.vtop, corner.vdd, folder / "nominal")
    figures = zero_search(corner, setup, nominal, band, dac, folder / "nominal")
    report(f"{case.name} nominal", figures)
    best = figures["dac"]
    gain = (model(band, tuning.DAC_TOP) - model(band, 0)) / tuning.DAC_TOP / model(band, dac)
    print(f"# {case.name}: zero-correction point at dac {best}, {best - dac:+d} codes or about "
          f"{(best - dac) * gain * 100:+.3f}% from the code for 4 f_in by the tuning table", flush=True)
    setup.dac = best
    setup.free_hz, _, _ = free_running(corner, setup, nominal, band, best, start_state(locked, band, band),
                                    folder / "nominal")
    return setup


def seed_run(corner, setup, seed, folder, cells, part="all"):
    """Move one seed to the band and code of the nominal ring's current, then find its own
    zero-correction point."""
    case = setup.case
    folder = Path(folder) / (f"seed{seed:02d}" + ("" if part == "all" else f"_{part}"))
    circuit = seed_circuit(corner, case, seed, cells, folder, part)
    currents = circuit_currents(circuit, setup.vtop, corner.vdd, folder)
    model = band_model(setup.table, setup.anchor)
    shift = currents[setup.dac] / setup.currents[setup.dac] - 1
    band, dac = seed_code(model, setup.band, setup.dac, setup.currents, currents)

    # on another band the seed is retuned and locked there, as the logic would
    relocked = band != setup.band
    if relocked:
        band, dac, start, lag = retune(corner, setup, circuit, band, dac, folder)
        # the pulse train keeps its phase when moved by whole slots, so its first pulse comes
        # a slot after the start
        advance = lock_advance(case, setup.phase, lag) + (SNAPSHOT_SLOT - ALIGNED_PULSES - 1) * case.slot_period
        locked, _ = lock(corner, case, circuit, band, dac, start, setup.shape, folder, advance, dac_guess(setup.locked))
        setup = replace(setup, band=band, dac=dac, locked=locked)
    figures = zero_search(corner, setup, circuit, band, dac, folder, full_first=relocked)
    figures["shift"] = shift
    report(f"{case.name} {circuit.label}", figures)
    return figures


def report(label, figures):
    pair, at, degrees = figures["quad"]
    output, when, percent = figures["duty"]
    shift = f"DAC current {figures['shift'] * 100:+.2f}% at the nominal code, " if "shift" in figures else ""
    if "dither" in figures:
        shift += f"dither across dac {figures['dither'][0]} and {figures['dither'][1]}, "
    print(f"# {label}: band {figures['band']} dac {figures['dac']}, {shift}skip step "
          f"{figures['first_step'] * 1e12:+.2f} ps before and {figures['skip_step'] * 1e12:+.2f} ps after the "
          f"zero search ({figures['runs']} run{'s' if figures['runs'] > 1 else ''}); quad {degrees:+.3f} deg "
          f"({pair} at {at * 1e9:.3f} ns), duty "
          f"{percent:+.3f}% ({output} at {when * 1e9:.3f} ns), phase spread {figures['spread'] * 100:.2f}%",
          flush=True)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def finish(futures):
    """Wait for every run; after the first failure stop the others and raise it."""
    done, _ = wait(list(futures), return_when=FIRST_EXCEPTION)
    failed = [future for future in done if future.exception() is not None]
    if failed:
        spice.stop_runs()
        raise failed[0].exception()


def arguments(argv):
    parser = argparse.ArgumentParser(description="Quadrature and duty of the clock core over mismatch seeds")
    parser.add_argument("--split", metavar="CASE:SEED,...",
                        help="rerun these seeds with mismatch in the ring alone and in the outputs alone")
    parser.add_argument("--seeds", metavar="SEED,...",
                        help="run these seeds alone, for design runs; their worst figures print as a note, not as the bench's figures")
    parser.add_argument("--nominal", action="store_true",
                        help="stop after the nominal ring's zero-correction point, for design runs")
    parser.add_argument("--doubled-wires", action="store_true",
                        help="measure at a wire factor other than 1 instead of printing the note")
    options = parser.parse_args(argv)
    if options.split:
        names = {case.name for case in CASES}
        try:
            options.split = [(case, int(seed)) for case, _, seed in
                             (item.partition(":") for item in options.split.split(","))]
        except ValueError:
            parser.error(f"--split takes CASE:SEED pairs, not {options.split!r}")
        unknown = {case for case, _ in options.split} - names
        if unknown:
            parser.error(f"unknown cases {', '.join(sorted(unknown))}")
    if options.seeds:
        try:
            options.seeds = tuple(int(seed) for seed in options.seeds.split(","))
        except ValueError:
            parser.error(f"--seeds takes whole numbers, not {options.seeds!r}")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    corner = spice.corner_from_env()
    if corner.wire != 1 and not options.doubled_wires:
        print(f"# {WIRE_NOTE}", flush=True)
        return 0
    jobs = jobs_from_env()
    folder = corner.folder / "outputs"
    cases = corner_cases(corner)
    if options.split:
        wanted = {case for case, _ in options.split}
        cases = tuple(case for case in CASES if case.name in wanted)
    start_wall = time.time()
    status = 0
    try:
        cells = corner.netlist.read_text()
        shape = doubler_pulse(corner, folder)
        print(f"# doubler pulse {shape[0] * 1e12:.1f} ps wide at vdd/2, rise {shape[1] * 1e12:.1f} ps, "
              f"fall {shape[2] * 1e12:.1f} ps (10-90%)", flush=True)

        # one tuning, then lock of each case side by side
        tuned = tune_fastest(corner, folder / "tune", jobs)
        with ThreadPoolExecutor(max_workers=min(jobs, len(cases))) as pool:
            futures = [pool.submit(prepare, corner, case, folder / case.name, shape, tuned) for case in cases]
            finish(futures)
            setups = {case.name: future.result() for case, future in zip(cases, futures)}

        print(f"# cpu minutes before the seeds {cpu_minutes():.2f}", flush=True)
        if options.nominal:
            return 0

        # mismatch runs
        if options.split:
            runs = [(case, seed, part) for case, seed in options.split for part in PARTS]
        else:
            runs = [(case.name, seed, "all") for case in cases for seed in options.seeds or SEEDS]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {(case, seed, part): pool.submit(seed_run, corner, setups[case], seed, folder / case, cells,
                                                       part)
                       for case, seed, part in runs}
            finish(futures.values())
            results = {key: future.result() for key, future in futures.items()}
    except (spice.SpiceError, measure.MeasureError, mismatch.MismatchError, OSError) as error:
        print(f"# outputs: {error}", file=sys.stderr, flush=True)
        status = 1
    finally:
        print("# cpu minutes by run: " + ", ".join(f"{kind} {seconds / 60:.2f}" for kind, seconds in
                                                  sorted(SPENT.items())), flush=True)
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
        spice.print_priced_work()
        print(f"# wall minutes {(time.time() - start_wall) / 60:.2f}", flush=True)
    if status:
        return status

    # split table
    if options.split:
        for (case, seed, part), figures in results.items():
            print(f"# split {case} seed {seed} {part}: quad {figures['quad'][2]:+.3f} deg ({figures['quad'][0]}), "
                  f"duty {figures['duty'][2]:+.3f}% ({figures['duty'][0]})")
        return 0

    # worst of each case
    for case in cases:
        (quad_key, quad), (duty_key, duty) = worst_runs({key: value for key, value in results.items()
                                                         if key[0] == case.name})
        print(f"# {case.name} worst quadrature {quad['quad'][2]:+.3f} deg (seed {quad_key[1]}, {quad['quad'][0]}), "
              f"worst duty {duty['duty'][2]:+.3f}% (seed {duty_key[1]}, {duty['duty'][0]})")

    # figures for signoff, which a run over some seeds alone does not give
    (quad_key, quad), (duty_key, duty) = worst_runs(results)
    if options.seeds:
        print(f"# seeds {', '.join(map(str, options.seeds))} alone: worst quadrature {abs(quad['quad'][2]):.3f} deg, "
              f"worst duty {abs(duty['duty'][2]):.3f}%, not the bench's figures")
    else:
        print(f"quad_error_deg = {abs(quad['quad'][2]):.3f}")
        print(f"duty_error_pct = {abs(duty['duty'][2]):.3f}")
    for label, (case, seed, _), figures, kind in (("quadrature", quad_key, quad, "quad"),
                                                  ("duty", duty_key, duty, "duty")):
        name, at, value = figures[kind]
        print(f"# worst {label}: {case} seed {seed} band {figures['band']} dac {figures['dac']}, {name} "
              f"{value:+.3f} at {at * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
