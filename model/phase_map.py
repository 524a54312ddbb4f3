# ----------------------------------------------------------------------------
# phase_map.py   Per-pulse phase map of the injected ring
# ----------------------------------------------------------------------------

import math

import numpy as np

from ilcm import injection
from model.params import HALF, RING_CYCLES, ParamsError

TABLE = 4096                 # curve samples over half a ring cycle
BLEND = 512                  # points of a curve blended between two inputs
SKIP_SLOTS = (3, 4)          # skipped slot of eight, alternating parity: 9 then 7 pulses apart
SETTLE = 50                  # skip patterns run before a threshold is read


def wrap_half(x):
    """Phase folded to [-1/4, 1/4) ring cycle, where the curve repeats every half cycle."""
    return x - HALF * math.floor(x / HALF + 0.5)


def wrap_one(x):
    """Phase folded to [-1/2, 1/2) ring cycle."""
    return x - math.floor(x + 0.5)


# ----------------------------------------------------------------------------
# Phase-response curve
# ----------------------------------------------------------------------------

class Curve:
    """The measured curve g, linear between its points and periodic over half a ring cycle.

    Phases and shifts are in ring cycles. A positive phase is a ring that leads the pulse
    and a positive shift holds it back.
    """

    def __init__(self, phase, shift):
        try:
            self.phase, self.shift = injection.curve(np.column_stack([phase, shift]))
            self.zero, self.beta = injection.curve_zero(self.phase, self.shift)
        except (ValueError, injection.MeasureError) as error:
            raise ParamsError(f"phase-response curve: {error}") from None
        grid = -HALF / 2 + HALF * np.arange(TABLE + 1) / TABLE
        self.table = [float(v) for v in injection.correction_at(self.phase, self.shift, grid)]

    @classmethod
    def of(cls, params, f_in_hz=None):
        """The corner's curve, blended linearly in input frequency between its two inputs.

        Below the first input, or with one curve, the first curve holds; above the second
        input the second holds.
        """
        low = cls(params.prc_phase, params.prc_shift)
        high = params.prc_high
        if high is None or f_in_hz is None:
            return low
        weight = (f_in_hz - params.prc_f_in_hz) / (high["f_in_hz"] - params.prc_f_in_hz)
        return low.blend(cls(high["phase"], high["shift"]), weight)

    def blend(self, other, weight):
        """(1 - weight) of this curve and weight of the other, on a grid of BLEND points."""
        weight = min(max(float(weight), 0.0), 1.0)
        if weight == 0.0:
            return self
        if weight == 1.0:
            return other
        grid = -HALF / 2 + HALF * np.arange(BLEND) / BLEND
        values = (1 - weight) * self.values(grid) + weight * other.values(grid)
        return Curve(grid, values)

    def __call__(self, lead):
        """g at one phase (a float), from the table."""
        x = (wrap_half(lead) + HALF / 2) * (TABLE / HALF)
        k = int(x)
        if k >= TABLE:
            k = TABLE - 1
        low = self.table[k]
        return low + (self.table[k + 1] - low) * (x - k)

    def values(self, lead):
        """g at an array of phases, exactly linear between the measured points."""
        return injection.correction_at(self.phase, self.shift, np.asarray(lead, dtype=float))

    @property
    def most(self):
        return float(np.max(self.shift))

    @property
    def least(self):
        return float(np.min(self.shift))

    def lock_range(self):
        """Total lock range as a fraction of frequency with every pulse injected: (g_max+ + g_max-)/N."""
        return (self.most - self.least) / RING_CYCLES

    def lock_edges(self, gated=True):
        """(slow, fast) detunings of the lock range, one pulse in eight skipped or none."""
        pattern = injection.GATED if gated else (True,)
        return injection.lock_edges(self.phase, self.shift, pattern)

    def fundamental(self):
        """Amplitude and phase of the curve's first harmonic (period half a ring cycle)."""
        grid = -HALF / 2 + HALF * (np.arange(TABLE) + 0.5) / TABLE
        values = self.values(grid)
        component = 2 * np.mean(values * np.exp(-2j * np.pi * grid / HALF))
        return float(abs(component)), float(np.angle(component))


# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

def step(curve, phi, detuning, inject=True):
    """Lead at the next pulse: phi + N * detuning, less g(phi) where the pulse injects.

    Phases are in ring cycles, detuning is f_free / f_target - 1 against the
    zero-correction point.
    """
    if inject:
        phi = phi - curve(phi)
    return phi + RING_CYCLES * detuning


def run(curve, phi, detuning, pulses, pattern=(True,)):
    """Lead at every pulse of a run, starting at phi, the pattern of injected slots repeating."""
    leads = [phi]
    for n in range(pulses):
        phi = step(curve, phi, detuning, pattern[n % len(pattern)])
        leads.append(phi)
    return np.array(leads)


def tracking_point(curve):
    """Phase where g rises through zero, where the detector decides, and the slope beta there."""
    return curve.zero, curve.beta


def pulse_times(f_in_hz, duty, skew_s=0.0, periods=1, start_s=0.0):
    """Pulse instants of the doubler over whole input periods, rising-edge pulses first.

    Falling-edge pulses follow the rising ones by duty of a period plus the doubler's
    skew, so a duty away from one half gives the two parities unequal spacing.
    """
    if not 0 < duty < 1:
        raise ParamsError(f"duty {duty} outside 0 to 1")
    period = 1.0 / f_in_hz
    times = []
    for k in range(periods):
        times.append(start_s + k * period)
        times.append(start_s + (k + duty) * period + skew_s)
    return np.array(times)


def skipped_slot(strobe):
    """Slot of eight skipped in a strobe period: a falling-edge pulse, then a rising one."""
    return SKIP_SLOTS[strobe % 2]


def decision_threshold(curve, detuning):
    """Mean of g at the skipped pulses of a ring locked at a detuning, with the gated pattern.

    A detector whose zero lies at that detuning compares the would-be correction with
    this value. Near the curve's zero it is N times the detuning, and further out the
    curve's bend moves it.
    """
    pattern = injection.GATED
    if not injection.holds_lock(curve.phase, curve.shift, detuning, pattern):
        raise ParamsError(f"the curve holds no lock at {detuning * 100:+.3f}%, so no detector zero there")
    leads = run(curve, curve.zero, detuning, SETTLE * len(pattern) + len(pattern), pattern)
    last = leads[SETTLE * len(pattern):-1]
    skipped = [last[k] for k, injected in enumerate(pattern) if not injected]
    return sum(curve(x) for x in skipped) / len(skipped)
