# ----------------------------------------------------------------------------
# injection.py   Phase-response curve, per-pulse map and sweep figures
# ----------------------------------------------------------------------------

import re

import numpy as np

from ilcm import measure
from ilcm.measure import MeasureError
from ilcm.top import CROSS_NODES, STROBE_NODE

# waveform names in the whole-top decks
PULSE    = "v(xtop.pulse)"
MARKER   = "v(xtop.tap_mid)"
STAGE_0  = ("v(xtop.xcore.s0p)", "v(xtop.xcore.s0n)")
STAGE_1  = ("v(xtop.xcore.s1p)", "v(xtop.xcore.s1n)")
OUTPUT   = "v(ck0)"
INPUT    = "v(src)"
RING_4   = "v(ck_ring4)"
DECISION = ("v(bb_cross)", "v(bb_polarity)")

# per-pulse map
RING_CYCLES = 2              # ring cycles from one pulse to the next
GATED       = tuple(slot not in (3, 12) for slot in range(16))   # bb_gate skips pulses 4 and 13
HALF        = 0.5            # period of the curve, ring cycles
GRID        = 2000           # leads tried for a fixed point over HALF
MIN_POINTS  = 6

# single-pulse runs
READ_AT     = RING_CYCLES    # the correction is read where the next pulse would come
SHIFT_MOST  = 0.3            # largest correction that a run leaves room for
SAME_BEFORE = 0.5e-12        # largest stage-1 difference from the reference ahead of the pulse
PULSE_START = 0.1            # share of vdd where a pulse starts to act

# locking runs
HELD_SHARE  = 0.1            # a held ring moves less than this share of its free drift
HELD_FLOOR  = 2e-12          # and may always move this much over one skip pattern

# pricing
RATE_S      = 50e-6          # CPU seconds a transistor a time point, loaded machine


def vector(wave, name):
    if name not in wave:
        raise MeasureError(f"no {name} in the run")
    return wave[name]


# ----------------------------------------------------------------------------
# Pricing
# ----------------------------------------------------------------------------

def transistors(*texts):
    """Transistors that the top level of a deck instantiates, through every subcircuit.

    The texts are the deck and the files that it includes (the corner's leaf netlist).
    Device names start with N, subcircuit instances with X; continuation lines are joined.
    """
    lines = []
    for text in texts:
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    bodies, body = {"": []}, ""
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            body = words[1].lower()
            bodies[body] = []
        elif words[0].lower() == ".ends":
            body = ""
        elif words[0][0] in "NnXx":
            bodies[body].append(words)

    def count(name, depth=0):
        if name not in bodies:
            raise MeasureError(f"no subcircuit {name} in the deck")
        if depth > 20:
            raise MeasureError(f"subcircuit {name} nests too deep")
        total = 0
        for words in bodies[name]:
            if words[0][0] in "Nn":
                total += 1
            else:
                total += count([w for w in words if "=" not in w][-1].lower(), depth + 1)
        return total

    found = count("")
    if found == 0:
        raise MeasureError("the deck holds no transistor")
    return found


def price(count, stop, step):
    """CPU seconds of a run of count transistors over stop at a largest step of step."""
    if not (count > 0 and stop > 0 and step > 0):
        raise MeasureError(f"cannot price {count} transistors over {stop} s at {step} s")
    return count * (stop / step) * RATE_S


def read_includes(text):
    """Texts of the files that a deck includes, the kit's model cards left out."""
    texts = []
    for match in re.finditer(r"""(?im)^\s*\.include\s+["']?([^"'\s]+)""", text):
        path = match[1]
        try:
            body = open(path).read()
        except OSError:
            raise MeasureError(f"the deck includes {path}, which cannot be read") from None
        if ".subckt" in body.lower():
            texts.append(body)
    return texts


# ----------------------------------------------------------------------------
# Phase-response runs
# ----------------------------------------------------------------------------

def pulse_centres(wave, vdd):
    """Centre of every injection pulse, midway between its rise and fall through vdd/2."""
    t = vector(wave, "time")
    rises = measure.crossings(t, vector(wave, PULSE), vdd / 2, "rise")
    falls = measure.crossings(t, vector(wave, PULSE), vdd / 2, "fall")
    if rises.size != falls.size or np.any(falls <= rises):
        raise MeasureError(f"{rises.size} pulse rises and {falls.size} falls do not pair up")
    return (rises + falls) / 2


def pair_crossings(wave, pair):
    """Zero crossings of a differential ring pair, both directions, in time order."""
    t = vector(wave, "time")
    difference = vector(wave, pair[0]) - vector(wave, pair[1])
    return np.sort(np.concatenate([measure.crossings(t, difference, 0.0, "rise"),
                                   measure.crossings(t, difference, 0.0, "fall")]))


def stage_1_crossings(wave):
    return pair_crossings(wave, STAGE_1)


def curve_point(reference, injected, vdd, ring_period):
    """(lead, correction) of one pulse, both in ring cycles.

    The lead is the pulse centre less the nearest stage-1 crossing of the free-running
    ring, so a ring running ahead of the pulse has a positive lead. The correction is how
    much later stage 1 crosses than in the reference run at the crossing nearest READ_AT
    ring cycles after the pulse, where the next pulse would meet it, so a pulse that holds
    a leading ring back gives a positive correction. A pulse near a crossing disturbs the
    ring's swing, which settles over more than a cycle, so an earlier crossing would read
    a different curve. Stage 1 is read rather than ck0 because its slow differential edge
    agrees within 0.05 ps between two time grids at 50 time steps a cycle, where ck0's
    sharp edge moves by 1 ps.
    """
    if pulse_centres(reference, vdd).size:
        raise MeasureError("the reference run has an injection pulse")
    centres = pulse_centres(injected, vdd)
    if centres.size != 1:
        raise MeasureError(f"{centres.size} injection pulses, not exactly one")
    centre = centres[0]
    start = measure.crossings(vector(injected, "time"), vector(injected, PULSE), PULSE_START * vdd, "rise")[0]

    free = stage_1_crossings(reference)
    if free.size < 2 or not free[0] < centre < free[-1]:
        raise MeasureError("the reference stage-1 crossings do not surround the pulse")
    lead = (centre - free[np.argmin(np.abs(free - centre))]) / ring_period
    if abs(lead) > HALF / 2 + 0.02:
        raise MeasureError(f"stage 1 is {lead:.3f} cycles from the pulse, the ring is not running")

    # both runs start from one state, so their crossings pair up by index
    moved = stage_1_crossings(injected)
    before = np.flatnonzero(free[:moved.size] < start)
    if before.size == 0:
        raise MeasureError("no stage-1 crossing before the pulse")
    if np.max(np.abs(moved[before] - free[before])) > SAME_BEFORE:
        raise MeasureError("stage 1 differs from the reference run before the pulse")
    read = centre + READ_AT * ring_period
    if vector(reference, "time")[-1] < read + HALF / 2 * ring_period:
        raise MeasureError(f"the reference run ends before {READ_AT} cycles after the pulse")
    chosen = int(np.argmin(np.abs(free - read)))
    if chosen >= moved.size:
        raise MeasureError("the injected run ends before its stage-1 crossing")
    return float(lead), float((moved[chosen] - free[chosen]) / ring_period)


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    if "Initial Transient Solution" not in log:
        raise MeasureError("the log holds no initial transient solution")
    nodes = {}
    for line in log.split("Initial Transient Solution", 1)[1].splitlines():
        fields = line.split()
        if len(fields) != 2 or "#" in fields[0]:
            if nodes:
                break
            continue
        try:
            value = float(fields[1])
        except ValueError:
            continue
        if not np.isfinite(value):
            raise MeasureError(f"{fields[0]} is {value} in the initial solution")
        nodes[fields[0]] = value
    if not nodes:
        raise MeasureError("the initial transient solution lists no node")
    return nodes


def ring_phase(reference, state, ring_period):
    """Cycles since the last stage-1 crossing of a ring in the given state, folded to half a cycle.

    The state (top names to volts) is found on the reference run's orbit, over its second
    ring cycle, as the nearest point in the voltages of stages 0 and 1.
    """
    t = vector(reference, "time")
    window = (t >= ring_period) & (t < 2 * ring_period)
    if np.count_nonzero(window) < 20:
        raise MeasureError("the reference run is too short or too coarse to find a ring phase")
    distance = np.zeros(np.count_nonzero(window))
    for name in STAGE_0 + STAGE_1:
        node = name[2:-1]
        if node not in state:
            raise MeasureError(f"the start state has no {node}")
        distance += (vector(reference, name)[window] - state[node]) ** 2
    found = t[window][np.argmin(distance)]
    crossings = stage_1_crossings(reference)
    before = crossings[crossings <= found]
    if before.size == 0:
        raise MeasureError("no stage-1 crossing ahead of the matched point")
    return float(((found - before[-1]) / ring_period) % HALF)


def pulse_delay(phase, frequency, first_pulse, lead):
    """Input delay, within a quarter ring cycle either way, that puts the first pulse at lead.

    phase is ring_phase() of the ring at t = 0 and frequency is its free-running frequency;
    a later input makes the ring lead the pulse by more.
    """
    gained = (lead - phase - first_pulse * frequency) % HALF
    return float((gained + HALF / 2) % HALF - HALF / 2) / frequency


def free_period(wave, skip=2):
    """Ring period of a free-running run from its stage-0 crossings, the first skip left out."""
    crossings = pair_crossings(wave, STAGE_0)[skip:]
    if crossings.size < 5:
        raise MeasureError(f"{crossings.size} stage-0 crossings, too few for a period")
    return float(2 * np.polyfit(np.arange(crossings.size), crossings, 1)[0])


# ----------------------------------------------------------------------------
# Curve
# ----------------------------------------------------------------------------

def curve(points):
    """Leads and corrections as arrays sorted by lead; rejects a curve that cannot be read."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < MIN_POINTS:
        raise MeasureError(f"a curve needs {MIN_POINTS} or more (lead, correction) pairs")
    if not np.all(np.isfinite(points)):
        raise MeasureError("the curve holds NaN or infinity")
    points = points[np.argsort(points[:, 0])]
    lead, correction = points[:, 0], points[:, 1]
    if lead[0] < -HALF / 2 - 0.02 or lead[-1] > HALF / 2 + 0.02:
        raise MeasureError("a lead lies outside half a ring cycle")
    if np.any(np.diff(lead) < 1e-6):
        raise MeasureError("two points of the curve share a lead")
    return lead, correction


def correction_at(lead, correction, theta):
    """The curve at theta, linear between points and repeating every half ring cycle."""
    return np.interp(theta, lead, correction, period=HALF)


def curve_zero(lead, correction):
    """Lead where the correction rises through zero (the lock point at zero detuning) and the slope there."""
    x = np.append(lead, lead[0] + HALF)
    y = np.append(correction, correction[0])
    for k in range(len(x) - 1):
        if y[k] <= 0 < y[k + 1]:
            slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
            zero = x[k] - y[k] / slope
            return float((zero + HALF / 2) % HALF - HALF / 2), float(slope)
    raise MeasureError("the correction never rises through zero")


# ----------------------------------------------------------------------------
# Per-pulse map and lock range
# ----------------------------------------------------------------------------

def pattern_map(lead, correction, detuning, theta, pattern=GATED):
    """Lead after one pass of the pulse pattern, from theta at its start.

    Each slot adds RING_CYCLES * detuning of lead, and an injected slot takes off the
    curve's correction. A skipped slot lets the lead grow over twice the interval.
    """
    x = np.array(theta, dtype=float)
    for injected in pattern:
        x = x + RING_CYCLES * detuning
        if injected:
            x = x - correction_at(lead, correction, x)
    return x


def stable_leads(lead, correction, detuning, pattern=GATED, grid=GRID):
    """Leads at the start of the pattern where the map over one pattern has a stable fixed point.

    A fixed point of the lead itself is one with no net slip; it is stable where the
    drift falls through zero with a slope above -2.
    """
    step = HALF / grid
    theta = -HALF / 2 + (np.arange(grid) + 0.5) * step
    drift = pattern_map(lead, correction, detuning, theta, pattern) - theta
    after = np.roll(drift, -1)
    slope = (after - drift) / step
    stable = np.flatnonzero((drift >= 0) & (after < 0) & (slope > -2))
    return theta[stable] - drift[stable] / slope[stable]


def holds_lock(lead, correction, detuning, pattern=GATED, grid=GRID):
    """True when the map over one pattern has a stable fixed point with no net slip."""
    return stable_leads(lead, correction, detuning, pattern, grid).size > 0


def locked_lead(lead, correction, detuning, pattern=GATED):
    """Lead that the first pulse of the pattern meets once the ring has locked."""
    found = stable_leads(lead, correction, detuning, pattern)
    if found.size == 0:
        raise MeasureError(f"the curve holds no lock at {detuning * 100:+.3f}%")
    first = found[np.argmin(np.abs(found))] + RING_CYCLES * detuning
    return float((first + HALF / 2) % HALF - HALF / 2)


def start_lead(lead, correction, detuning, pattern=GATED):
    """Lead to start a locking run at: the locked lead, or the curve's zero where the map holds no lock."""
    if holds_lock(lead, correction, detuning, pattern):
        return locked_lead(lead, correction, detuning, pattern)
    return curve_zero(lead, correction)[0]


def lock_edges(lead, correction, pattern=GATED, step=5e-4, tolerance=1e-6, limit=0.5):
    """(slow, fast) edges of the lock range as detunings of the free-running ring.

    The range is the run of locked detunings that holds zero detuning, found by stepping
    out from zero and halving the last step.
    """
    if not holds_lock(lead, correction, 0.0, pattern):
        raise MeasureError("the curve holds no lock at zero detuning")
    edges = []
    for sign in (-1, 1):
        inside = 0.0
        while holds_lock(lead, correction, sign * (inside + step), pattern):
            inside += step
            if inside > limit:
                raise MeasureError(f"lock holds beyond {sign * limit * 100:+.0f}% detuning")
        outside = inside + step
        while outside - inside > tolerance:
            middle = (inside + outside) / 2
            if holds_lock(lead, correction, sign * middle, pattern):
                inside = middle
            else:
                outside = middle
        edges.append(sign * inside)
    return edges[0], edges[1]


def narrowest(ranges):
    """(name, width) of the narrowest lock range from {name: (slow, fast)}."""
    widths = {name: fast - slow for name, (slow, fast) in ranges.items()}
    if not widths:
        raise MeasureError("no lock range to choose from")
    for name, width in widths.items():
        if not np.isfinite(width) or width <= 0:
            raise MeasureError(f"lock range of {name} is {width}")
    return min(widths.items(), key=lambda item: item[1])


def farthest(values):
    """(name, value) of the value farthest from zero, from {name: value}; its sign is kept."""
    if not values:
        raise MeasureError("no values to choose from")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return max(values.items(), key=lambda item: abs(item[1]))


def edge_aims(slow, fast, inset):
    """Detunings inset of the range inside each edge."""
    if not fast > slow or not 0 < inset < 0.5:
        raise MeasureError(f"no range to aim into: {slow} to {fast}, inset {inset}")
    width = fast - slow
    return slow + inset * width, fast - inset * width


# ----------------------------------------------------------------------------
# Locking runs
# ----------------------------------------------------------------------------

def strobe_decisions(wave, vdd, after, discard, count, read_delay):
    """Lead of the stage-1 converter crossing at each strobe, and the decision that it gave.

    Strobes after the given time are counted, the first discard are left out and the next
    count are read. The lead is the strobe less the nearest crossing of the stage-1
    converter pair, positive for a ring ahead of the strobe. The decision is
    early = bb_cross XOR bb_polarity, read read_delay after its strobe.
    """
    t = vector(wave, "time")
    strobes = measure.crossings(t, vector(wave, f"v({STROBE_NODE})"), vdd / 2, "rise")
    strobes = strobes[strobes > after][discard:discard + count]
    if strobes.size < count or strobes[-1] + read_delay > t[-1]:
        raise MeasureError(f"fewer than {count} strobes read after the first {discard}")
    difference = vector(wave, f"v({CROSS_NODES[0]})") - vector(wave, f"v({CROSS_NODES[1]})")
    crossings = np.sort(np.concatenate([measure.crossings(t, difference, 0.0, "rise"),
                                        measure.crossings(t, difference, 0.0, "fall")]))
    if crossings.size == 0:
        raise MeasureError("the stage-1 converters never cross")
    nearest = crossings[np.argmin(np.abs(crossings[None, :] - strobes[:, None]), axis=1)]
    reads = strobes + read_delay
    cross = np.interp(reads, t, vector(wave, DECISION[0])) > vdd / 2
    polarity = np.interp(reads, t, vector(wave, DECISION[1])) > vdd / 2
    return strobes - nearest, (cross ^ polarity).astype(int)


def held_phases(wave, vdd, ring_period, start, cycles):
    """Input edges, both directions, over cycles input cycles from start, and the ck0 phase after each (s).

    The phase is the delay to the first rising ck0 edge, unwrapped over the window, so a
    ring that slips gains or loses whole ring periods.
    """
    t = vector(wave, "time")
    inputs = np.sort(np.concatenate([measure.crossings(t, vector(wave, INPUT), vdd / 2, "rise"),
                                     measure.crossings(t, vector(wave, INPUT), vdd / 2, "fall")]))
    inputs = inputs[inputs >= start][:2 * cycles + 1]
    if inputs.size < 2 * cycles + 1:
        raise MeasureError(f"fewer than {2 * cycles + 1} input edges after {start * 1e9:.3f} ns")
    edges = measure.crossings(t, vector(wave, OUTPUT), vdd / 2, "rise")
    if edges.size == 0 or edges[-1] < inputs[-1]:
        raise MeasureError("the run ends before ck0 follows the last input edge of the window")
    phases = measure.phase(inputs, edges, ring_period)
    return inputs, np.unwrap(phases * 2 * np.pi / ring_period) * ring_period / (2 * np.pi)


def locking_figures(wave, vdd, ring_period, start, cycles, detuning):
    """Slips, phase movement and ck0 jitter of a locking run over cycles input cycles from start.

    A ring is locked when it slips no ring period and its phase moves, from one input edge
    to the edge one skip pattern later (the same place in the pattern, since the skips lie
    seven and nine pulses apart), by less than HELD_SHARE of what a free ring at this
    detuning drifts over that span, or HELD_FLOOR. A ring a little outside its range can
    take longer than the window to slip, and the movement catches it.
    """
    inputs, phases = held_phases(wave, vdd, ring_period, start, cycles)
    pattern = len(GATED)
    if phases.size <= pattern:
        raise MeasureError(f"{phases.size} input edges, too few for a skip pattern of {pattern} pulses")
    slips = int(round((phases[0] - phases[-1]) / ring_period))
    movement = float(np.max(np.abs(phases[pattern:] - phases[:-pattern])))
    drift = abs(detuning) * ring_period * RING_CYCLES * pattern
    limit = max(HELD_FLOOR, HELD_SHARE * drift)
    edges = measure.crossings(vector(wave, "time"), vector(wave, OUTPUT), vdd / 2, "rise")
    window = edges[(edges >= inputs[0]) & (edges < inputs[-1])]
    return {"slips": slips, "movement_ps": movement * 1e12, "limit_ps": limit * 1e12,
            "locked": int(slips == 0 and movement <= limit), "jitter_ps": measure.tie_pp(window) * 1e12}


# ----------------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------------

def locked_span(points):
    """Slowest to fastest point of the run of locked points that holds the least jitter."""
    ordered = sorted(points, key=lambda p: p["detuning_pct"])
    if not ordered:
        raise MeasureError("no sweep points")
    best = min(range(len(ordered)), key=lambda k: ordered[k]["jitter_ps"] if ordered[k]["locked"] else np.inf)
    if not ordered[best]["locked"]:
        raise MeasureError("no point of the sweep held lock")
    low = high = best
    while low > 0 and ordered[low - 1]["locked"]:
        low -= 1
    while high < len(ordered) - 1 and ordered[high + 1]["locked"]:
        high += 1
    return ordered[low:high + 1]


def least_jitter(span):
    """Detuning of least output jitter, from a parabola through the lowest point and its neighbours."""
    x = np.array([p["detuning_pct"] for p in span])
    y = np.array([p["jitter_ps"] for p in span])
    k = int(np.argmin(y))
    if k == 0 or k == len(span) - 1:
        return float(x[k])
    a, b, _ = np.polyfit(x[k - 1:k + 2], y[k - 1:k + 2], 2)
    if not a > 0:
        return float(x[k])
    return float(np.clip(-b / (2 * a), x[k - 1], x[k + 1]))


def decision_zero(span):
    """Detunings where the share of early decisions crosses one half.

    A run of points at exactly one half, where the two skip parities disagree, counts
    once, at its middle, when the share lies on opposite sides of it or it ends the span.
    """
    x = [p["detuning_pct"] for p in span]
    y = [p["early"] - 0.5 for p in span]
    zeros = []
    k = 0
    while k < len(span):
        if y[k] == 0:
            last = k
            while last + 1 < len(span) and y[last + 1] == 0:
                last += 1
            ends = k == 0 or last == len(span) - 1
            if ends or y[k - 1] * y[last + 1] < 0:
                zeros.append((x[k] + x[last]) / 2)
            k = last + 1
            continue
        if k + 1 < len(span) and y[k] * y[k + 1] < 0:
            zeros.append(x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1]))
        k += 1
    return zeros
