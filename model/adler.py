# ----------------------------------------------------------------------------
# adler.py   Adler's relation fitted to the measured lock range
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import integrate

from model.params import RING_CYCLES, ParamsError
from model.phase_map import Curve

# Adler's relation gives the one-sided range as a share of the free-running frequency:
#     delta_omega / omega_0 = (1 / 2Q) (I_inj,2 / I_osc)
# so the total range, both sides, is (I_inj,2 / I_osc) / Q.


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ParamsError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def fitted_q(lock_range, current_ratio):
    """Q that puts Adler's total range at the measured one (both as fractions of frequency)."""
    return _positive("current_ratio", current_ratio) / _positive("lock_range", lock_range)


def adler_range(q, current_ratio):
    """Total lock range, both sides, as a fraction of frequency."""
    return _positive("current_ratio", current_ratio) / _positive("q", q)


def required_ratio(q, lock_range):
    """Injected second-harmonic current against the ring current that a range needs at a Q."""
    return _positive("lock_range", lock_range) * _positive("q", q)


def sine_edges(curve):
    """(slow, fast) edges of the range that a sine of the curve's first harmonic would give.

    A sine correction a sin(4 pi phi) a pulse is Adler's equation sampled every N ring
    cycles, and holds lock for detunings up to a / N either side.
    """
    amplitude, _ = curve.fundamental()
    return -amplitude / RING_CYCLES, amplitude / RING_CYCLES


def departure(curve, gated=True):
    """How far the curve's lock range departs from Adler's symmetric range.

    Returns the curve's edges, the edges of a sine with the curve's first harmonic,
    the ratio of the two widths, and the share of the curve's range that lies on the
    fast side (one half for Adler).
    """
    slow, fast = curve.lock_edges(gated)
    sine_slow, sine_fast = sine_edges(curve)
    if gated:
        # skipping one pulse in eight scales a sine's range by 7/8, as for any mean correction
        sine_slow, sine_fast = 7 / 8 * sine_slow, 7 / 8 * sine_fast
    width = fast - slow
    return {"slow": slow, "fast": fast, "adler_slow": sine_slow, "adler_fast": sine_fast,
            "width_ratio": width / (sine_fast - sine_slow), "fast_share": fast / width}


def fit(params, gated=True):
    """Adler's fit at a corner: the fitted Q per unit current ratio, Q where the ratio is known,
    and the departure of the measured curve's range from Adler's."""
    curve = Curve.of(params)
    shape = departure(curve, gated)
    lock_range = params.lock_range_pct / 100
    result = dict(shape, lock_range=lock_range, q_per_ratio=1 / lock_range, q=None)
    if params.injection_ratio is not None:
        result["q"] = fitted_q(lock_range, params.injection_ratio)
    return result


# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

def harmonic(time, value, f_hz, start, cycles):
    """Complex amplitude of a waveform at f_hz over whole cycles from start.

    The waveform may sit on any time grid. It is interpolated onto 64 points a cycle
    and integrated with the trapezoidal rule, and the window must lie inside it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    f_hz = _positive("f_hz", f_hz)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise ParamsError("a harmonic needs matching time and value arrays of 8 or more points")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(value)):
        raise ParamsError("time must rise and every value must be finite")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ParamsError(f"cycles {cycles!r} must be a whole number, 1 or more")
    stop = start + cycles / f_hz
    if start < time[0] or stop > time[-1]:
        raise ParamsError("the window of whole cycles runs outside the waveform")
    grid = np.linspace(start, stop, 64 * cycles + 1)
    sampled = np.interp(grid, time, value)
    rotated = sampled * np.exp(-2j * np.pi * f_hz * (grid - start))
    return 2 * integrate.trapezoid(rotated, grid) / (stop - start)


def current_ratio(time, injected, oscillator, f_ring_hz, start, cycles):
    """|I_inj,2| / |I_osc|: the injected current against the stage current, both at the ring frequency.

    The injector fires at twice the input, half the ring frequency, so its component at
    the ring frequency is the second harmonic of the pulse train.
    """
    drive = abs(harmonic(time, oscillator, f_ring_hz, start, cycles))
    if not drive > 0:
        raise ParamsError("the stage current has no component at the ring frequency")
    return abs(harmonic(time, injected, f_ring_hz, start, cycles)) / drive
