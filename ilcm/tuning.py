# ----------------------------------------------------------------------------
# tuning.py   Ring frequency over band and DAC code, clock core loads
# ----------------------------------------------------------------------------

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ilcm import spice

BANDS          = 32
DAC_TOP        = 1023

# Settling and counting
# The DAC bias (pbias) takes a kick when the ring starts from rest, so the first
# periods run up to 9% fast. At ss the error falls to 0.05% after about 4 ns with a
# bare pbias node, and still reads 0.3% at 3.4 ns and 0.05% at 10 ns with 100 fF
# decoupling on it. A run that starts from the running state of a neighbouring band
# at the same code is settled within its first period, so a chain of such runs is
# used wherever it can be; a single run from rest is only as good as its settle.
SETTLE_COLD_S  = 2.5e-9      # start from rest, continued from its snapshot until settled
SETTLE_CODE_S  = 1.5e-9      # start from a run at another DAC code
SETTLE_NEAR_S  = 0.3e-9      # start from a run at the same DAC code
SETTLE_BAND_S  = 0.1e-9      # start from the band above, two bank bits or fewer changed
VTOP_GUESS     = 0.69        # running vtop as a share of vdd, for a start from rest
COLD_STEP_S    = 4.17e-12    # largest time step of a start from rest, short of the edges at ff
WINDOW_PERIODS = 1           # periods in each of the two counted windows
SETTLED_TOL    = 1e-3        # largest change from the first window to the second
STEPS_A_CYCLE  = 52          # time steps a ring cycle, at least 50
F_GUESS_HZ     = 5e9         # time step guess for a point with nothing known
F_COLD_HZ      = 2e9         # run length guess for a point with nothing known
F_FLOOR_HZ     = 0.8e9       # slowest ring that a longer run allows for
STOP_MARGIN    = 1.1         # run length over the estimated need
TUNE_STEPS     = 3           # measured corrections of the code at most
GAIN_CODES     = 8           # least code change that gives a local gain
CHAINS         = 4           # chains of neighbouring points, whatever the worker count
# Solver settings tried in turn while the operating point fails. The last, a 1 Gohm
# node shunt (0.7 nA at vdd, against a ring current near 100 uA), found the lock run
# of the outputs bench's seed 3 at tt, where the first three did not.
SOLVERS        = ("rshunt=1e10 gminsteps=0", "rshunt=1e10", "rshunt=1e10 gminsteps=0 srcsteps=40",
                  "rshunt=1e9 gminsteps=0")

CORE_PINS = ("pulse tap_mid bb_sel band0 band1 band2 band3 band4"
             " dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en out_swap"
             " ck0 ck90 ck180 ck270 ck_ring4 bb_cross bb_polarity skip vdd 0")
HELD_LOW = ("pulse", "tap_mid", "bb_sel", "out_swap", "skip")


class TuningError(spice.SpiceError):
    pass


@dataclass
class Point:
    band: int
    dac: int
    ghz: float
    vtop: float
    cpu_s: float
    snapshot: dict = field(default=None, repr=False)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise TuningError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def ring_deck(corner, band, dac, start=None, settle=SETTLE_COLD_S, f_step=F_GUESS_HZ, stop=None, snapshot=None,
              solver=0, guess=True, load=None):
    """Clock core with its lane loads, injection and detector held off, at one band and code.

    start maps node names to the voltages of a running ring (a snapshot of another
    run); without it the ring starts from rest. f_step sets the time step, stop the run
    length, and snapshot names a file for the node voltages at the last time point.
    load names a deck fragment of further loads on the clock core's nodes.
    """
    text = spice.deck_start(corner, f"ring frequency band {band} dac {dac}")
    text += spice.flatten(spice.CIRCUITS / "clock_core.sp") + "\n"
    text += spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"

    # supplies and held inputs
    text += "Vdd vdd 0 {vdd}\nVlane vdd_lane 0 {vdd}\nVen ring_en 0 {vdd}\n"
    for name in HELD_LOW:
        text += f"V{name} {name} 0 0\n"

    # codes
    for k, bit in enumerate(bits(band, 5)):
        text += f"Vband{k} band{k} 0 {{vdd*{bit}}}\n"
    for k, bit in enumerate(bits(dac, 10)):
        text += f"Vdac{k} dac{k} 0 {{vdd*{bit}}}\n"

    # core and lane loads
    text += f"Xcore {CORE_PINS} clock_core\n"
    for name in ("ck0", "ck90", "ck180", "ck270"):
        text += f"Xl_{name} {name} vdd_lane 0 lane_load\n"
    if load:
        text += f'.include "{Path(load).resolve()}"\n'

    # start state
    if start:
        items = [f"v({name})={value:.6g}" for name, value in sorted(start.items())]
        for k in range(0, len(items), 6):
            text += ".ic " + " ".join(items[k:k + 6]) + "\n"
    else:
        text += ".ic v(xcore.s0p)=0 v(xcore.s0n)={vdd} v(xcore.s1p)=0 v(xcore.s1n)={vdd}\n"
        if guess:
            text += f".ic v(xcore.xring.vtop)={{{VTOP_GUESS}*vdd}}\n"

    # The floating internal nodes of the kit's devices leave the matrix singular, so
    # plain Newton fails on a start from rest and gmin stepping fails after it. A run
    # whose operating point fell back through failed gmin stepping can collapse its
    # first time steps ("timestep too small" at vdac9 at ss), so gmin stepping is
    # skipped first; the 10 Gohm node shunt lets source stepping converge.
    step = 1 / (STEPS_A_CYCLE * f_step)
    if not start:
        step = min(step, COLD_STEP_S)
    if stop is None:
        stop = settle + STOP_MARGIN * (2 * WINDOW_PERIODS + 1) / F_FLOOR_HZ
    text += f".options method=trap {SOLVERS[solver]}\n"
    tran = f"tran {step:.4e} {stop:.4e} {settle:.4e} {step:.4e}"
    if not snapshot:
        text += f".{tran}\n"

    # two counted windows after settling
    cross = "v(xcore.s0p)=v(xcore.s0n)"
    for name, rise in (("t_0", 1), ("t_1", 1 + WINDOW_PERIODS), ("t_2", 1 + 2 * WINDOW_PERIODS)):
        text += f".meas tran {name} when {cross} rise={rise} td={settle:.4e}\n"
    text += f".meas tran vtop avg v(xcore.xring.vtop) from={settle:.4e} to={stop:.4e}\n"
    if snapshot:
        # the analysis runs from the control block only, or batch mode runs it twice
        text += (f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n{tran}\n"
                 f"wrdata {snapshot} all\n.endc\n")
    text += ".end\n"
    return text


def start_deck(corner, band=14, dac=512):
    """First 100 ps from rest at one point on a 1 ps step: the start that once collapsed."""
    text = ring_deck(corner, band, dac, settle=0, f_step=1 / (STEPS_A_CYCLE * 1e-12), stop=100e-12)
    return "\n".join(line for line in text.splitlines() if not line.startswith(".meas tran t_")) + "\n"


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

class NotSettled(TuningError):
    pass


def window_frequencies(t_0, t_1, t_2, periods=WINDOW_PERIODS):
    """Frequencies (Hz) of the two counted windows from their edge times."""
    for name, value in (("t_0", t_0), ("t_1", t_1), ("t_2", t_2)):
        if not np.isfinite(value):
            raise TuningError(f"{name} is not a number")
    if not t_0 < t_1 < t_2:
        raise TuningError(f"edges out of order: {t_0:.6e} {t_1:.6e} {t_2:.6e}")
    return periods / (t_1 - t_0), periods / (t_2 - t_1)


def settled_frequency(t_0, t_1, t_2, tol=SETTLED_TOL):
    """Frequency of the later window once the two windows agree within tol."""
    first, second = window_frequencies(t_0, t_1, t_2)
    change = abs(second / first - 1)
    if change > tol:
        raise NotSettled(f"windows differ by {change * 100:.3f}% (limit {tol * 100:.3f}%)")
    return second


def read_snapshot(path):
    """{node: volts} at the last time point of a wrdata file of all vectors; the file is removed."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: no snapshot written")
    with path.open("rb") as handle:
        names = handle.readline().decode().split()
        handle.seek(0, 2)
        size = handle.tell()
        handle.seek(max(0, size - 200 * len(names) - 4096))
        last = handle.read().decode(errors="replace").strip().splitlines()[-1].split()
    path.unlink()
    if len(last) != len(names) or names[:1] != ["time"]:
        raise TuningError(f"{path}: last row has {len(last)} fields for {len(names)} names")
    # node voltages only: no device-internal node, no branch current, no source-driven pin
    driven = {"vdd", "vdd_lane", "ring_en", *HELD_LOW} | {f"band{k}" for k in range(5)} | {f"dac{k}" for k in range(10)}
    # "all" lists time again as a vector of its own
    return {name: float(value) for name, value in zip(names[1:], last[1:])
            if "#" not in name and "(" not in name and name not in driven and name != "time"}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def rebanked(state, old_band, new_band, vdd):
    """A snapshot with every bank plate whose switch changes state set to its new level.

    A plate held at vdd through its resistor takes about 5 ns to get there, so a plate
    carried over from a switch that was closed would still be settling in the counted
    windows; a closed switch pulls its plate to ground within the first period.
    """
    old, new = bits(old_band, 5), bits(new_band, 5)
    moved = {}
    for name, value in state.items():
        match = re.search(r"\.plate(\d)$", name)
        if match and old[int(match[1])] != new[int(match[1])]:
            value = vdd if new[int(match[1])] else 0.0
        moved[name] = value
    return moved


def run_sizes(band, dac, near=None, expected=None):
    """Settling time, time-step frequency and slowest expected frequency (Hz) of a first run.

    expected, a frequency from the line of periods at this code, sets the run length of a
    start at the same code; without it the run allows for a ring 7% slower than the near
    point. The line misses by well under 1% a band away, so the run ends 3% after the
    last counted edge that it predicts, and a run that misses an edge is run again
    longer. The steps stay sized on the near point: a start in band 0 at tt on a step
    sized for the band itself (9.4 ps) stopped with a time step too small.
    """
    if near is None:
        return SETTLE_COLD_S, F_GUESS_HZ, F_COLD_HZ
    f_near = near.ghz * 1e9
    if near.dac != dac:
        return SETTLE_CODE_S, 1.1 * f_near, f_near * (0.93 if band < near.band or dac < near.dac else 1.0)

    # The band below settles within a period where two bank bits or fewer change; a carry
    # through three or more did not settle within 0.1% in that time at tt.
    changed = bin(band ^ near.band).count("1")
    settle = SETTLE_BAND_S if near.band == band + 1 and changed <= 2 else SETTLE_NEAR_S
    if expected is None:
        return settle, 1.1 * f_near, f_near * (0.93 if band < near.band else 1.0)
    return settle, 1.1 * f_near, 0.97 * expected * STOP_MARGIN


def measure_point(corner, folder, band, dac, near=None, load=None, expected=None):
    """One point, started from the snapshot of a near point when one is given.

    A run that ends before its windows, has not settled or steps too coarsely is run
    again with a longer run, a longer settle or a finer step. The Point returned holds
    the snapshot that starts the next run. load names a deck fragment of further loads,
    and expected the frequency (Hz) that the point should run at, where it is known.
    """
    settle, f_step, f_slow = run_sizes(band, dac, near, expected)
    start = None if near is None else rebanked(near.snapshot, near.band, band, corner.vdd)
    cpu = 0.0
    guess = True
    unsettled = 0
    for attempt in range(5):
        stop = settle + STOP_MARGIN * (2 * WINDOW_PERIODS + 1) / f_slow
        name = f"ring_b{band}_d{dac}" + (f"_{attempt}" if attempt else "")
        snapshot = Path(folder) / f"{name}.snap"
        log, collapsed = None, None
        for solver in range(len(SOLVERS)):
            deck = ring_deck(corner, band, dac, start, settle, f_step, stop, snapshot.name, solver, guess, load)
            run_name = name + (f"_s{solver}" if solver else "")
            try:
                log, seconds = spice.run(deck, folder, run_name)
            except spice.SpiceError as error:
                collapsed = re.search(r"timestep too small", str(error), re.IGNORECASE)
                # A run from a snapshot can stop with a time step too small at a ring
                # node (band 0, DAC 0 at tt); it starts from rest instead.
                if start is not None and collapsed:
                    break
                # From rest with vtop started at its running level, band 0 at ff stops
                # at s0n within 0.4 ns; it starts with vtop at rest instead.
                if start is None and guess and collapsed:
                    guess = False
                    break
                # A run that ends before its windows fails its measures; it is read on as
                # a run that counted too few periods and is run again longer.
                if re.search(r"measure\s+t_\d\s+when.*out of interval", str(error), re.IGNORECASE):
                    log = ""
                    break
                # no operating point: try the next solver setting
                if not re.search(r"op failed|operating point", str(error), re.IGNORECASE):
                    raise
                continue
            cpu += seconds
            break
        if log is None:
            if start is None and not guess and collapsed:
                continue
            if start is None:
                raise TuningError(f"band {band} dac {dac}: no operating point with any solver setting")
            # a snapshot that no solver setting starts from: start from rest instead
            start, settle, f_slow = None, SETTLE_COLD_S, min(f_slow, F_COLD_HZ)
            continue
        where = f"{folder}/{run_name}.log"

        # too short
        try:
            found = spice.measures(log, ["t_0", "t_1", "t_2", "vtop"])
        except spice.SpiceError:
            snapshot.unlink(missing_ok=True)
            if f_slow <= F_FLOOR_HZ:
                raise TuningError(f"{where}: ring counted no {2 * WINDOW_PERIODS} periods "
                                  f"by {stop * 1e9:.2f} ns") from None
            f_slow = F_FLOOR_HZ
            continue
        state = read_snapshot(snapshot)

        # not settled
        try:
            frequency = settled_frequency(found["t_0"], found["t_1"], found["t_2"])
        except NotSettled as error:
            if attempt == 4:
                raise TuningError(f"{where}: {error}") from None
            # A run continued from its own end state that still differs is read on a
            # finer step, since at 10 GHz one period on 52 steps is known to about 0.1%.
            unsettled += 1
            if unsettled > 1:
                f_step *= 1.5
            start, settle = state, SETTLE_NEAR_S
            f_slow = 2 * WINDOW_PERIODS / (found["t_2"] - found["t_0"]) / 1.05
            continue

        # fewer than 50 steps a cycle
        if frequency > f_step * STEPS_A_CYCLE / 50:
            start, settle, f_step = state, SETTLE_NEAR_S, 1.1 * frequency
            f_slow = frequency / 1.05
            continue
        return Point(band, dac, frequency / 1e9, found["vtop"], cpu, state)
    raise TuningError(f"band {band} dac {dac}: no clean run in five attempts")


def ring_frequency(corner, folder, band, dac, load=None):
    """Settled ring frequency (Hz) at one band and DAC code, started from rest."""
    return measure_point(corner, folder, band, dac, load=load).ghz * 1e9


class Estimates:
    """Measured points, so that a new run can start from the running state of a near one."""

    def __init__(self, points=None):
        self.points = dict(points or {})
        self.lock = threading.Lock()

    def copy(self):
        with self.lock:
            return Estimates(self.points)

    def add(self, point):
        with self.lock:
            self.points[point.band, point.dac] = point

    def nearest(self, band, dac):
        """The known point nearest in code, the same DAC code first; None when none is known."""
        with self.lock:
            known = list(self.points.values())
        if not known:
            return None
        return min(known, key=lambda p: (p.dac != dac, abs(p.band - band), abs(p.dac - dac), p.band, p.dac))

    def expected(self, band, dac):
        """Frequency (Hz) of a band on the line of periods through the two known bands at the
        same code nearest it, or None where fewer are known."""
        with self.lock:
            known = {p.band: p.ghz * 1e9 for p in self.points.values() if p.dac == dac and p.band != band}
        if len(known) < 2:
            return None
        (b_0, f_0), (b_1, f_1) = sorted(known.items(), key=lambda item: (abs(item[0] - band), item[0]))[:2]
        return 1 / (1 / f_0 + (1 / f_1 - 1 / f_0) * (band - b_0) / (b_1 - b_0))


def chains(points, count=CHAINS):
    """Points split into at most count runs of neighbours, fastest band first in each."""
    order = sorted(set(points), key=lambda p: (p[1], -p[0]))
    count = max(1, min(count, len(order)))
    return [[(int(band), int(dac)) for band, dac in part]
            for part in np.array_split(np.array(order, dtype=int), count) if len(part)]


def frequencies(corner, folder, points, jobs, estimates=None, load=None, count=CHAINS):
    """{(band, dac): Point} for several points, at most jobs ngspice runs at once.

    The chains follow from the point list alone, and each starts from the points known
    before the call and then from its own, never from another chain's, so every figure
    is the same whatever the number of workers or the order in which chains finish.
    """
    estimates = estimates if estimates is not None else Estimates()
    before = estimates.copy()

    def run_chain(chain):
        own = before.copy()
        near = None
        for band, dac in chain:
            if near is None:
                near = own.nearest(band, dac)
            expected = own.expected(band, dac) if near is not None and near.dac == dac else None
            near = measure_point(corner, folder, band, dac, near, load, expected)
            own.add(near)
            estimates.add(near)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for done in [pool.submit(run_chain, chain) for chain in chains(points, count)]:
            done.result()
    return {key: estimates.points[key] for key in set(points)}


# ----------------------------------------------------------------------------
# Band and code for a target frequency
# ----------------------------------------------------------------------------

def tune(corner, folder, target, jobs=1, states=None, load=None):
    """Band nearest the target with the target inside its DAC range, and the code that hits it.

    Returns (band, dac, {(band, dac): Hz}). The bank adds (31 - band) unit capacitors,
    so 1/f is close to linear in the band; two bands at DAC mid-scale fix the line and
    the band is read from it before its DAC ends are measured. states, a dict, receives
    the node voltages at the end of each run.
    """
    estimates = Estimates()
    cache = {}

    def frequency(*wanted):
        missing = [point for point in wanted if point not in cache]
        if missing:
            for key, point in frequencies(corner, folder, missing, jobs, estimates, load).items():
                cache[key] = point.ghz * 1e9
                if states is not None:
                    states[key] = point.snapshot
        return [cache[point] for point in wanted]

    low, high = 14, 28
    f_low, f_high = frequency((low, 512), (high, 512))
    if not f_high > f_low:
        raise TuningError(f"band {high} runs at {f_high / 1e9:.3f} GHz, not above band {low} "
                          f"at {f_low / 1e9:.3f} GHz")
    slope = (1 / f_low - 1 / f_high) / (high - low)
    band = int(np.clip(round(high + (1 / f_high - 1 / target) / slope), 0, BANDS - 1))

    for _ in range(3):
        f_min, f_max = frequency((band, 0), (band, DAC_TOP))
        if target < f_min and band > 0:
            band -= 1
        elif target > f_max and band < BANDS - 1:
            band += 1
        else:
            break
    if not f_min <= target <= f_max:
        raise TuningError(f"band {band} spans {f_min / 1e9:.3f} to {f_max / 1e9:.3f} GHz, "
                          f"not the target {target / 1e9:.3f} GHz")

    # The code returned is one that was run: each correction is measured, and a
    # correction far enough from the last takes the local gain from the two.
    dac = int(round(DAC_TOP * (target - f_min) / (f_max - f_min)))
    f_now, = frequency((band, dac))
    gain = (f_max - f_min) / DAC_TOP
    for _ in range(TUNE_STEPS):
        new = int(np.clip(round(dac + (target - f_now) / gain), 0, DAC_TOP))
        if new == dac:
            break
        f_new, = frequency((band, new))
        if abs(new - dac) >= GAIN_CODES and (f_new - f_now) / (new - dac) > 0:
            gain = (f_new - f_now) / (new - dac)
        dac, f_now = new, f_new
    return band, dac, dict(cache)


# ----------------------------------------------------------------------------
# Range figures
# ----------------------------------------------------------------------------

def band_ranges(table):
    """{band: (GHz at DAC 0, GHz at DAC 1023)} from {(band, dac): GHz}; every band needs both ends."""
    ranges = {}
    for band in range(BANDS):
        ends = [table.get((band, code)) for code in (0, DAC_TOP)]
        if any(value is None for value in ends):
            raise TuningError(f"band {band} lacks a DAC end")
        if not all(np.isfinite(value) and value > 0 for value in ends):
            raise TuningError(f"band {band} has a bad frequency {ends}")
        ranges[band] = tuple(ends)
    return ranges


def overlaps(ranges):
    """{band: overlap of band and band + 1 in % of the narrower span}."""
    shares = {}
    for band in range(BANDS - 1):
        low, high = ranges[band], ranges[band + 1]
        spans = [high_end - low_end for low_end, high_end in (low, high)]
        if min(spans) <= 0:
            raise TuningError(f"band {band} or {band + 1} does not rise with the DAC code")
        common = min(low[1], high[1]) - max(low[0], high[0])
        shares[band] = 100 * common / min(spans)
    return shares


def range_figures(table):
    """f_min_ghz, f_max_ghz, overlap_min_pct and the band whose overlap is least."""
    ranges = band_ranges(table)
    shares = overlaps(ranges)
    band = min(shares, key=lambda b: (shares[b], b))
    return {
        "f_min_ghz": min(low for low, _ in ranges.values()),
        "f_max_ghz": max(high for _, high in ranges.values()),
        "overlap_min_pct": shares[band],
        "overlap_band": band,
    }
