# ----------------------------------------------------------------------------
# isf.py   Ring impulse sensitivity function from charge kicks
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ilcm import device_noise, measure, price, spice, tuning

# Kicked node and the stage pair read for phase
KICKED         = "xcore.s2p"
KICKED_PAIR    = ("xcore.s2p", "xcore.s2n")
OTHER_PAIR     = ("xcore.s0p", "xcore.s0n")

# Kick schedule
KICKS          = 20          # regular kicks, one a 1/KICKS step of phase
CYCLES_APART   = 3           # least whole ring cycles from one kick to the next
PHASE_STRIDE   = 7           # kicks step round the cycle in 7/20 steps, not in order
SKIP_CYCLES    = 1.0         # crossings this soon after a kick are not fitted
KICK_CHARGE_C  = 150e-18     # about 4% of the node's charge swing
KICK_WIDTH_S   = 2e-12       # triangle, short against the 300 ps ring cycle
LEAD_CYCLES    = 2           # free cycles before the first kick
SETTLE_S       = tuning.SETTLE_NEAR_S
SETTLE_RUN_S   = 10e-9       # run from the start state before the bias run
SETTLE_STEPS   = tuning.STEPS_A_CYCLE
STEPS_A_CYCLE  = 80
BIAS_STEPS     = 200         # time steps a cycle of the bias run
BIAS_CYCLES    = 2.2

RING_DRIVEN    = (("vdd", "vdd_lane", "ring_en") + tuning.HELD_LOW + tuple(f"band{k}" for k in range(5))
                  + tuple(f"dac{k}" for k in range(10)))

# Checks
LINEAR_TOL     = 0.2         # doubled kick against the others, share of the largest |Gamma|
RESIDUAL_SHARE = 0.25        # fit residual against the median phase step
CREEP_LIMIT    = 3e-3        # ring period after the kicks against before them
DRIFT_TERMS    = 1           # powers of time beyond the first in the crossing fit


class IsfError(spice.SpiceError):
    pass


@dataclass
class Isf:
    """Phase shift per unit charge into the kicked node over one ring cycle.

    x is the kick's phase in ring cycles after the kicked pair's rising crossing, and
    gamma the phase advance in radians per coulomb.
    """
    x: np.ndarray
    gamma: np.ndarray
    frequency_hz: float
    band: int
    dac: int
    linear_ratio: float
    residual_s: float
    cpu_s: float = 0.0
    node: str = KICKED
    creep: float = 0.0

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.gamma ** 2)))

    @property
    def dc(self):
        return float(np.mean(self.gamma))

    def at(self, x):
        """Gamma at phases x (cycles), interpolated around the cycle."""
        order = np.argsort(self.x)
        ring_x = np.concatenate([self.x[order] - 1, self.x[order], self.x[order] + 1])
        ring_gamma = np.tile(self.gamma[order], 3)
        return np.interp(np.mod(x, 1.0), ring_x, ring_gamma)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def ring_body(corner, band, dac, load=None):
    """Ring deck with every load, at one band and code, without start state or analysis."""
    text = tuning.ring_deck(corner, band, dac, load=load)
    dropped = (".ic ", ".tran", ".meas", ".options")
    keep = [line for line in text.splitlines()
            if not line.lower().startswith(dropped) and line.strip().lower() != ".end"]
    return "\n".join(keep) + "\n"


def kick_schedule(first, period, charge, kicks=KICKS):
    """(times, charges) of the kicks: kicks at phases k * PHASE_STRIDE / kicks round the
    cycle, then one of twice the charge at the first kick's phase.

    The phases are visited out of order so that a slow drift of the ring's period, which
    the fit can only take out in part, does not turn into a slope of Gamma over the cycle.
    """
    phases = [(k * PHASE_STRIDE) % kicks / kicks for k in range(kicks)] + [0.0]
    times = [first]
    for previous, phase in zip(phases, phases[1:]):
        times.append(times[-1] + (CYCLES_APART + (phase - previous) % 1.0) * period)
    return times, [charge] * kicks + [2 * charge]


def kick_source(times, charges, node=KICKED, width=KICK_WIDTH_S):
    """A current source of triangular kicks into node, one charge at each time."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    return f"Ikick 0 {node} PWL(" + " ".join(points) + ")\n"


def transient(corner, band, dac, start, step, stop, wave, vectors, load=None):
    """Ring deck from a running state, writing the named vectors (or all) to a file."""
    text = ring_body(corner, band, dac, load)
    items = [f"v({name})={value:.6g}" for name, value in sorted(start.items())]
    for k in range(0, len(items), 6):
        text += ".ic " + " ".join(items[k:k + 6]) + "\n"
    text += f".options method=trap {tuning.SOLVERS[0]}\n"
    saved = "all" if vectors == "all" else " ".join(f"v({name})" for name in vectors)
    text += (f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata {wave} {saved}\n.endc\n.end\n")
    return text


# ----------------------------------------------------------------------------
# Reading kicks
# ----------------------------------------------------------------------------

def vector(waves, node):
    """A node voltage, whether the file names it node or v(node)."""
    for name in (node, f"v({node})"):
        if name in waves:
            return waves[name]
    raise IsfError(f"no waveform of {node}")


def pair_crossings(waves, pair):
    """(rising, falling) crossings of a differential pair."""
    difference = vector(waves, pair[0]) - vector(waves, pair[1])
    return (measure.crossings(waves["time"], difference, 0.0, "rise"),
            measure.crossings(waves["time"], difference, 0.0, "fall"))


def fit_offsets(series, kick_times, period_guess, skip=SKIP_CYCLES, drift_terms=None):
    """Period, offset of each series and of each segment between kicks, fit residual
    and the fitted drift of the crossings as a function of time.

    Each series holds one crossing a cycle. A crossing is modelled as period times its
    cycle count, plus a slow drift (powers of time), plus the series' own offset, plus
    the offset of the segment it falls in; the first segment's offset is zero.
    Crossings within skip cycles after a kick are left out while the ring's amplitude
    recovers.
    """
    drift_terms = DRIFT_TERMS if drift_terms is None else drift_terms
    kick_times = np.asarray(kick_times, dtype=float)
    segments = len(kick_times) + 1
    for s, crossings in enumerate(series):
        if len(crossings) < 2 * segments:
            raise IsfError(f"series {s} has {len(crossings)} crossings for {segments} segments")
    begin = min(np.asarray(c)[0] for c in series)
    span = max(np.asarray(c)[-1] for c in series) - begin

    # columns: period, drift powers, series offsets, segment offsets
    first_segment = 1 + drift_terms + len(series)
    rows, targets = [], []
    for s, crossings in enumerate(series):
        for count, time in enumerate(np.asarray(crossings, dtype=float)):
            segment = int(np.searchsorted(kick_times, time))
            if segment and time - kick_times[segment - 1] < skip * period_guess:
                continue
            row = np.zeros(first_segment + segments - 1)
            row[0] = count
            for power in range(drift_terms):
                row[1 + power] = ((time - begin) / span) ** (power + 2)
            row[1 + drift_terms + s] = 1
            if segment:
                row[first_segment + segment - 1] = 1
            rows.append(row)
            targets.append(time / period_guess)
    matrix, targets = np.array(rows), np.array(targets)
    used = {int(np.argmax(row[first_segment:])) + 1 for row in matrix if row[first_segment:].any()}
    if used != set(range(1, segments)):
        raise IsfError(f"segments {sorted(set(range(1, segments)) - used)} hold no settled crossing")

    # solved in units of the period, which keeps the columns of one size
    solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    residual = (targets - matrix @ solution) * period_guess
    solution = solution * period_guess
    weights = solution[1:1 + drift_terms]

    def drift(time):
        scaled = (np.asarray(time, dtype=float) - begin) / span
        return sum(weight * scaled ** (power + 2) for power, weight in enumerate(weights))

    offsets = np.concatenate([[0.0], solution[first_segment:]])
    return (solution[0], solution[1 + drift_terms:first_segment], offsets,
            float(np.sqrt(np.mean(residual ** 2))), drift)


def isf_from_kicks(waves, kick_times, charges, period_guess, doubled=-1):
    """Isf fields (x, gamma, linear ratio, residual, frequency, period creep) from one kicked run.

    The last kick carries twice the charge at the phase of an earlier one, which must
    give the same Gamma within LINEAR_TOL of the largest |Gamma|.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    rise, fall = pair_crossings(waves, KICKED_PAIR)
    other_rise, other_fall = pair_crossings(waves, OTHER_PAIR)
    start = waves["time"][0] + SETTLE_S
    series = [np.asarray(c)[np.asarray(c) > start] for c in (rise, fall, other_rise, other_fall)]
    period, series_offset, offsets, residual, drift = fit_offsets(series, kick_times, period_guess)

    # phase step and phase of each kick
    delay = np.diff(offsets)
    gamma = -2 * math.pi * delay / period / np.asarray(charges)
    x = np.mod((kick_times - drift(kick_times) - series_offset[0] - offsets[:-1]) / period, 1.0)

    # period creep from the free cycles before the first kick to those after the last
    before = np.diff(series[0][series[0] < kick_times[0]])
    after = np.diff(series[0][series[0] > kick_times[-1] + SKIP_CYCLES * period])
    if before.size < 1 or after.size < 1:
        raise IsfError("no free ring cycle before the first kick or after the last")
    creep = after.mean() / before.mean() - 1
    if abs(creep) > CREEP_LIMIT:
        raise IsfError(f"ring period moved {creep:+.3%} over the kicked run: not settled")

    steps = np.abs(delay[:doubled])
    if residual > RESIDUAL_SHARE * np.median(steps):
        raise IsfError(f"crossing fit residual {residual * 1e12:.4f} ps against a median step of "
                       f"{np.median(steps) * 1e12:.4f} ps: kicks too small or too close")

    # linearity from the doubled kick
    regular = Isf(x[:doubled], gamma[:doubled], 1 / period, 0, 0, 0, residual)
    expected = float(regular.at(x[doubled]))
    largest = float(np.max(np.abs(gamma[:doubled])))
    ratio = (gamma[doubled] - expected) / largest
    if abs(ratio) > LINEAR_TOL:
        raise IsfError(f"doubled kick gives Gamma {gamma[doubled]:.4e} against {expected:.4e} rad/C "
                       f"({ratio:+.1%} of the largest): kicks not small enough to be linear")
    return x[:doubled], gamma[:doubled], ratio, residual, 1 / period, creep


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ring_point(corner, folder, target_hz, params=None, jobs=2):
    """(band, dac, running state, Hz) of the ring nearest the target.

    With measured parameters the code comes from their band law and one run from rest
    gives the state; without them a short tuning run finds it.
    """
    if params is not None:
        best = None
        for band in range(tuning.BANDS):
            low, high = params.f_free_hz(band, 0), params.f_free_hz(band, tuning.DAC_TOP)
            if low <= target_hz <= high:
                middle = abs((target_hz - low) / (high - low) - 0.5)
                if best is None or middle < best[0]:
                    best = (middle, band, low, high)
        if best is None:
            raise IsfError(f"no band of the parameters reaches {target_hz / 1e9:.3f} GHz")
        _, band, low, high = best
        dac = int(round(tuning.DAC_TOP * (target_hz - low) / (high - low)))
        point = tuning.measure_point(corner, folder, band, dac)
        return band, dac, point.snapshot, point.ghz * 1e9, point.cpu_s

    states = {}
    band, dac, table = tuning.tune(corner, folder, target_hz, jobs=jobs, states=states)
    return band, dac, states[band, dac], table[band, dac], logged_seconds(folder)


def logged_seconds(folder):
    """Run time of the tuning runs in a folder, read from their logs, since tuning
    returns none; each run is single-threaded, so it stands for CPU time."""
    total = 0.0
    for log in Path(folder).glob("*.log"):
        match = re.search(r"Total elapsed time.*?=\s*([0-9.]+)", log.read_text(errors="replace"))
        if match:
            total += float(match[1])
    return total


def measure_isf(corner, folder, band, dac, start, f_hz, kicks=KICKS, charge=KICK_CHARGE_C):
    """(Isf, bias waveforms) of the kicked node at one band and code.

    A bias run of a little over one cycle from the running state writes every node; the
    kicked run starts from the same state, and its kicks are placed against the bias
    run's crossings so that they cover one cycle in 1/kicks steps.
    """
    folder = Path(folder)
    period = 1 / f_hz
    cpu = 0.0

    # The ring DAC's bias settles over some 10 ns after a start from rest, and a period
    # that creeps through the kicked run reads as a slope of Gamma over the cycle (its
    # rms read 57% high at tt from a state 2.5 ns after rest). The state is carried on
    # for 10 ns first. A step of T/40 stopped with a time step too small at ff.
    deck = transient(corner, band, dac, start, period / SETTLE_STEPS, SETTLE_RUN_S, "settle_wave.txt", "all")
    log, seconds = spice.run(deck, folder, "isf_settle")
    cpu += seconds
    start = tuning.read_snapshot(folder / "settle_wave.txt")

    # bias run
    bias_stop = SETTLE_S + BIAS_CYCLES * period
    deck = transient(corner, band, dac, start, period / BIAS_STEPS, bias_stop, "bias_wave.txt", "all")
    log, seconds = spice.run(deck, folder, "isf_bias")
    cpu += seconds
    bias = device_noise.read_all(folder / "bias_wave.txt")
    rise, _ = pair_crossings(bias, KICKED_PAIR)
    rise = rise[rise > SETTLE_S]
    if rise.size < 2:
        raise IsfError("bias run shows fewer than two rising crossings of the kicked pair")
    period = float(rise[1] - rise[0])

    times, charges = kick_schedule(rise[0] + LEAD_CYCLES * period, period, charge, kicks)
    stop = times[-1] + (CYCLES_APART + 1) * period
    fragment = folder / "isf_kicks.inc"
    fragment.write_text(kick_source(times, charges))

    # kicked run
    vectors = KICKED_PAIR + OTHER_PAIR
    deck = transient(corner, band, dac, start, period / STEPS_A_CYCLE, stop, "isf_wave.txt", vectors, fragment)
    count, points, minutes = price.cpu_minutes(deck, folder)
    print(f"# isf run: {count} transistors, {points:.0f} points, {minutes:.2f} CPU minutes priced", flush=True)
    log, seconds = spice.run(deck, folder, "isf_kicks")
    cpu += seconds
    waves = measure.read_wrdata(folder / "isf_wave.txt")
    x, gamma, ratio, residual, frequency, creep = isf_from_kicks(waves, times, charges, period)
    order = np.argsort(x)
    result = Isf(x[order], gamma[order], frequency, band, dac, ratio, residual, cpu, creep=creep)
    return result, bias
