# ----------------------------------------------------------------------------
# isf.py   Ring impulse sensitivity function from charge kicks
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ilcm import device_noise, measure, price, spice, tuning

# Kicked node and the stage pair read for phase
KICKED         = "xcore.s2p"
KICKED_PAIR    = ("xcore.s2p", "xcore.s2n")
OTHER_PAIR     = ("xcore.s0p", "xcore.s0n")

# Kick schedule
KICKS          = 20          # regular kicks, one a 1/KICKS step of phase
CYCLES_APART   = 3           # ring cycles from one kick to the next
SKIP_CYCLES    = 1.0         # crossings this soon after a kick are not fitted
KICK_CHARGE_C  = 150e-18     # about 4% of the node's charge swing
KICK_WIDTH_S   = 2e-12       # triangle, short against the 300 ps ring cycle
LEAD_CYCLES    = 2           # free cycles before the first kick
SETTLE_S       = tuning.SETTLE_NEAR_S
STEPS_A_CYCLE  = 80
BIAS_STEPS     = 200         # time steps a cycle of the bias run
BIAS_CYCLES    = 2.2

# Checks
LINEAR_TOL     = 0.2         # doubled kick against the others, share of the largest |Gamma|
RESIDUAL_SHARE = 0.25        # fit residual against the median phase step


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
    extra: dict = field(default_factory=dict)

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
    keep = [line for line in text.splitlines()
            if not line.lower().startswith((".ic ", ".tran", ".meas", ".options")) and line.strip().lower() != ".end"]
    return "\n".join(keep) + "\n"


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


def fit_offsets(series, kick_times, period_guess, skip=SKIP_CYCLES):
    """Common period, offset of each series and of each segment between kicks.

    Each series holds one crossing a cycle. A crossing is modelled as period times its
    cycle count, plus the series' own offset, plus the offset of the segment it falls
    in; the first segment's offset is zero. Crossings within skip cycles after a kick
    are left out while the ring's amplitude recovers.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    segments = len(kick_times) + 1
    rows, targets = [], []
    for s, crossings in enumerate(series):
        crossings = np.asarray(crossings, dtype=float)
        if crossings.size < 2 * segments:
            raise IsfError(f"series {s} has {crossings.size} crossings for {segments} segments")
        for count, time in enumerate(crossings):
            segment = int(np.searchsorted(kick_times, time))
            if segment and time - kick_times[segment - 1] < skip * period_guess:
                continue
            row = np.zeros(1 + len(series) + segments - 1)
            row[0] = count
            row[1 + s] = 1
            if segment:
                row[len(series) + segment] = 1
            rows.append(row)
            targets.append(time)
    matrix, targets = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    used = {int(np.argmax(row[len(series) + 1:])) + 1 for row in matrix if row[len(series) + 1:].any()}
    if used != set(range(1, segments)):
        raise IsfError(f"segments {sorted(set(range(1, segments)) - used)} hold no settled crossing")
    residual = targets - matrix @ solution
    period = solution[0]
    offsets = np.concatenate([[0.0], solution[1 + len(series):]])
    return period, solution[1:1 + len(series)], offsets, float(np.sqrt(np.mean(residual ** 2)))


def isf_from_kicks(waves, kick_times, charges, period_guess, doubled=-1):
    """Isf fields (x, gamma, linear ratio, residual, frequency) from one kicked run.

    The last kick carries twice the charge at the phase of an earlier one, which must
    give the same Gamma within LINEAR_TOL of the largest |Gamma|.
    """
    rise, fall = pair_crossings(waves, KICKED_PAIR)
    other_rise, other_fall = pair_crossings(waves, OTHER_PAIR)
    start = waves["time"][0] + SETTLE_S
    series = [np.asarray(c)[np.asarray(c) > start] for c in (rise, fall, other_rise, other_fall)]
    period, series_offset, offsets, residual = fit_offsets(series, kick_times, period_guess)

    # phase step and phase of each kick
    delay = np.diff(offsets)
    gamma = -2 * math.pi * delay / period / np.asarray(charges)
    x = np.mod((np.asarray(kick_times) - series_offset[0] - offsets[:-1]) / period, 1.0)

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
    return x[:doubled], gamma[:doubled], ratio, residual, 1 / period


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
    cpu = 0.0
    return band, dac, states[band, dac], table[band, dac], cpu


def measure_isf(corner, folder, band, dac, start, f_hz, kicks=KICKS, charge=KICK_CHARGE_C):
    """(Isf, bias waveforms) of the kicked node at one band and code.

    A bias run of a little over one cycle from the running state writes every node; the
    kicked run starts from the same state, and its kicks are placed against the bias
    run's crossings so that they sweep one cycle in 1/kicks steps.
    """
    folder = Path(folder)
    period = 1 / f_hz
    cpu = 0.0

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

    # kick schedule: regular kicks, then twice the charge at the first kick's phase
    first = rise[0] + LEAD_CYCLES * period
    times = [first + k * (CYCLES_APART + 1 / kicks) * period for k in range(kicks)]
    times.append(first + (kicks * CYCLES_APART + 1) * period)
    charges = [charge] * kicks + [2 * charge]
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
    x, gamma, ratio, residual, frequency = isf_from_kicks(waves, times, charges, period)
    order = np.argsort(x)
    result = Isf(x[order], gamma[order], frequency, band, dac, ratio, residual, cpu)
    return result, bias
