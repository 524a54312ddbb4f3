# ----------------------------------------------------------------------------
# measure.py   Clock measurements on ngspice wrdata waveforms
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or an argument that no measurement can be made from."""


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def _parse_number(text, line_number, path):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: non-numeric value '{text}'") from None


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name to numpy array. The first column is
    stored under 'time' whatever ngspice called it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: wrdata file not found")

    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty wrdata file")

    # header line
    header_number, names = lines[0]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}:{header_number}: no header line of vector names "
                           "(set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_number}: repeated vector names {names} "
                           "(set wr_singlescale before wrdata)")
    if len(names) < 2:
        raise MeasureError(f"{path}:{header_number}: header names no data vector")

    # data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, "
                               f"header has {len(names)}")
        row = [_parse_number(field, number, path) for field in fields]
        for name, value in zip(names, row):
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {value} in column '{name}'")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    table = np.array(rows, dtype=float)
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}:{lines[bad + 1][0]}: time going backwards "
                           f"({table[bad - 1, 0]:.9g} then {table[bad, 0]:.9g})")

    # ngspice writes a breakpoint twice with the same time; the later row holds
    keep = np.append(steps > 0, True)
    table = table[keep]

    waveforms = {'time': table[:, 0]}
    for column, name in enumerate(names[1:], start=1):
        waveforms[name] = table[:, column]
    return waveforms


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge='rise'):
    """Linearly interpolated times at which value crosses level.

    A sample exactly at the level takes the side of the sample before it, so
    touching the level and turning back is no crossing. A crossing through a
    run of samples at the level is placed at the first of them.
    """
    if edge not in ('rise', 'fall'):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if time.size < 2:
        raise MeasureError(f"need at least 2 samples, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("time or value holds NaN or infinity")

    distance = value - level
    side = np.sign(distance)
    nonzero = np.flatnonzero(side)
    if nonzero.size == 0:
        return np.empty(0)

    # carry the last side across samples at the level
    last_nonzero = np.where(side != 0, np.arange(side.size), nonzero[0])
    last_nonzero = np.maximum.accumulate(last_nonzero)
    side = side[last_nonzero]

    after = np.flatnonzero(side[1:] != side[:-1]) + 1
    wanted = side[after] > 0 if edge == 'rise' else side[after] < 0
    after = after[wanted]
    before = last_nonzero[after - 1]

    fraction = -distance[before] / (distance[after] - distance[before])
    interpolated = time[before] + fraction * (time[after] - time[before])
    at_level = time[before + 1]
    return np.where(before == after - 1, interpolated, at_level)


def _edge_array(edges, minimum=3):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise MeasureError(f"need at least {minimum} edges, got {edges.size}")
    return edges


def periods(edges):
    """Intervals between consecutive edges (s)."""
    return np.diff(_edge_array(edges))


def tie(edges):
    """Time-interval error of each edge against the least-squares ideal clock (s)."""
    edges = _edge_array(edges)
    index = np.arange(edges.size, dtype=float)
    relative = edges - edges[0]
    slope, offset = np.polyfit(index, relative, 1)
    return relative - (offset + slope * index)


def mean_period(edges):
    """Period of the least-squares ideal clock through the edges (s)."""
    edges = _edge_array(edges)
    return float(np.polyfit(np.arange(edges.size, dtype=float), edges - edges[0], 1)[0])


def tie_pp(edges):
    """Peak-to-peak time-interval error (s)."""
    return float(np.ptp(tie(edges)))


# ----------------------------------------------------------------------------
# Lock and phase
# ----------------------------------------------------------------------------

def _window(start, stop):
    if not stop > start:
        raise MeasureError(f"window stop {stop:.9g} s not after start {start:.9g} s")


def phase(reference_edges, edges, period):
    """Delay from each reference edge to the first edge at or after it, in [0, period) (s).

    Reference edges with no later edge are left out.
    """
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    reference_edges = np.asarray(reference_edges, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    following = np.searchsorted(edges, reference_edges, side='left')
    has_following = following < edges.size
    if not np.any(has_following):
        raise MeasureError("no edge follows any reference edge")
    delay = edges[following[has_following]] - reference_edges[has_following]
    return np.mod(delay, period)


def phase_drift(reference_edges, edges, period, last_n):
    """Spread of the last last_n phases (s), taken as the shortest arc holding them all.

    Phases on both sides of the 0/period wrap count as close together.
    """
    if last_n < 1:
        raise MeasureError(f"last_n must be at least 1, got {last_n}")
    phases = phase(reference_edges, edges, period)
    if phases.size < last_n:
        raise MeasureError(f"only {phases.size} phases, asked for the last {last_n}")

    ordered = np.sort(phases[-last_n:])
    gaps = np.append(np.diff(ordered), ordered[0] + period - ordered[-1])
    return float(period - gaps.max())


def cycle_slips(reference_edges, edges, period, start, stop):
    """Net whole cycles that edges gain on the reference edges inside [start, stop).

    Counts from the unwrapped phase, so a steady phase near a window edge reads 0
    where plain edge counts can differ by one. Positive when edges run ahead.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    inside = reference_edges[(reference_edges >= start) & (reference_edges < stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than 2 reference edges in [{start:.6g}, {stop:.6g})")
    phases = phase(inside, edges, period)
    if phases.size != inside.size:
        raise MeasureError("edges stop before the end of the window")
    turns = np.unwrap(phases * 2 * np.pi / period) / (2 * np.pi)
    return int(round(turns[0] - turns[-1]))


# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------

def worst(named_values):
    """(name, value) of the largest value, from a mapping or (name, value) pairs."""
    items = list(named_values.items() if hasattr(named_values, 'items') else named_values)
    if not items:
        raise MeasureError("no values to pick the worst from")
    for name, value in items:
        if math.isnan(value):
            raise MeasureError(f"value of '{name}' is NaN")
    return max(items, key=lambda item: item[1])


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def mean_power(time, current, vdd, start, stop):
    """Mean of vdd * current over [start, stop] by trapezoid integration (W).

    Pass the supply current as a positive number drawn from the supply. Note
    that ngspice reports i(vsource) negative for a source that delivers
    current, so pass the negated vector.
    """
    _window(start, stop)
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError(f"time and current differ in shape or hold under 2 samples "
                           f"({time.shape} and {current.shape})")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window [{start:.9g}, {stop:.9g}] s outside the data "
                           f"[{time[0]:.9g}, {time[-1]:.9g}] s")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    return float(vdd * charge / (stop - start))
