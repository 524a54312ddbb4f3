# ----------------------------------------------------------------------------
# transfer.py   Injection and tracking transfer functions
# ----------------------------------------------------------------------------

import math

import control
import numpy as np
from scipy import integrate

from model.params import RING_CYCLES, ParamsError
from model.phase_map import Curve

PULSES = 8                   # pulses a ck_ref4 period
INJECTED = 7                 # of which the skipped one is not


def _beta(beta):
    if not (isinstance(beta, (int, float)) and 0 < beta < 2):
        raise ParamsError(f"per-pulse correction {beta!r} outside 0 to 2, where the map is stable")
    return float(beta)


def _rate(f_hz):
    if not (isinstance(f_hz, (int, float)) and math.isfinite(f_hz) and f_hz > 0):
        raise ParamsError(f"rate {f_hz!r} Hz must be positive")
    return float(f_hz)


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def injection(beta, f_in_hz, gated=False):
    """(input, ring): output phase from input phase and from free-running ring phase.

    Every pulse takes beta of the phase error out, so the input reaches the output
    through a first-order low-pass at the pulse rate (2 f_in) and the ring's own phase
    through the complementary high-pass. With gated set the system is taken once a
    ck_ref4 period, over seven injected pulses and the skipped one.
    """
    beta = _beta(beta)
    f_in_hz = _rate(f_in_hz)
    if gated:
        pole = (1 - beta) ** INJECTED
        dt = PULSES / (2 * f_in_hz)
    else:
        pole = 1 - beta
        dt = 1 / (2 * f_in_hz)
    source = control.tf([1 - pole], [1, -pole], dt)
    ring = control.tf([1, -1], [1, -pole], dt)
    return source, ring


def detuning_to_phase(beta, f_in_hz):
    """Output phase in ring cycles from a fractional detuning of the free-running ring.

    A detuning d adds N d of phase every pulse, which the injection then pulls back,
    so a held detuning leaves a static phase of N d / beta.
    """
    beta = _beta(beta)
    dt = 1 / (2 * _rate(f_in_hz))
    return control.tf([RING_CYCLES], [1, -(1 - beta)], dt)


def of(params, f_in_hz, gated=False):
    """Injection transfer functions with beta from the curve's slope at its zero."""
    return injection(Curve.of(params, f_in_hz).beta, f_in_hz, gated)


# ----------------------------------------------------------------------------
# Tracking loop
# ----------------------------------------------------------------------------

def tracking(step, f_in_hz, latency=1, dither_steps=None):
    """(open, closed, error) of the bang-bang integrator, linearised by its own dither.

    The detector's decision follows the sign of the ring's detuning, and every
    decision moves the DAC one step (a fractional frequency step) at f_in / 4, seen by
    the detector latency decisions later. Near balance the loop dithers with an
    amplitude of about latency steps, and a sign detector driven by a limit cycle of
    amplitude A has a describing gain of 4 / (pi A). closed takes the input's
    frequency to the ring's, error to their difference.
    """
    if not (isinstance(step, (int, float)) and step > 0):
        raise ParamsError(f"DAC step {step!r} must be positive")
    if isinstance(latency, bool) or not isinstance(latency, int) or latency < 1:
        raise ParamsError(f"latency {latency!r} must be a whole number of decisions, 1 or more")
    amplitude = (latency if dither_steps is None else dither_steps) * step
    if not amplitude > 0:
        raise ParamsError("the dither amplitude must be positive")
    gain = step * 4 / (math.pi * amplitude)
    dt = 4 / _rate(f_in_hz)
    denominator = np.zeros(latency + 1)
    denominator[0], denominator[1] = 1.0, -1.0
    open_loop = control.tf([gain], list(denominator), dt)
    closed = control.feedback(open_loop, 1)
    error = control.feedback(control.tf([1], [1], dt), open_loop)
    return open_loop, closed, error


def tracking_of(params, f_in_hz, band, dac, dither_steps=None):
    return tracking(params.dac_step(band, dac), f_in_hz, params.dac_latency, dither_steps)


def slew_per_s(step, f_in_hz):
    """Largest rate of the tracked frequency, fraction per second: one step a decision."""
    return step * _rate(f_in_hz) / 4


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def magnitude(system, f_hz):
    """|H| at frequencies in Hz (below Nyquist for a sampled system)."""
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if system.dt and np.any(f_hz >= 0.5 / system.dt):
        raise ParamsError("frequency at or above Nyquist")
    response = control.frequency_response(system, 2 * np.pi * f_hz)
    return np.abs(np.asarray(response.complex).reshape(-1))


def corner_hz(system, kind="low", level=1 / math.sqrt(2)):
    """Frequency where |H| passes level, falling for a low-pass or rising for a high-pass."""
    if kind not in ("low", "high"):
        raise ParamsError(f"corner kind {kind!r} is low or high")
    top = 0.5 / system.dt * (1 - 1e-9)
    low, high = top * 1e-9, top

    def above(f):
        return magnitude(system, f)[0] > level

    if above(low) != (kind == "low") or above(high) == (kind == "low"):
        raise ParamsError(f"|H| does not pass {level:.3f} between {low:.3g} and {high:.3g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if above(middle) == (kind == "low"):
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return math.sqrt(low * high)


def shaping(params, f_in_hz, band, dac, gated=True):
    """Transfer of each noise source to the output phase (ring cycles), by name.

    input      input phase (ring cycles) through the injection low-pass
    ring       free-running ring phase through the high-pass
    detuning   fractional frequency noise of the ring (DAC, supply) held over a pulse
    dither     the tracking loop's frequency error from a frequency input, which then
               reaches the phase as detuning does
    """
    source, ring = of(params, f_in_hz, gated)
    beta = Curve.of(params, f_in_hz).beta
    detuning = detuning_to_phase(beta, f_in_hz)
    _, _, error = tracking_of(params, f_in_hz, band, dac)
    return {"input": source, "ring": ring, "detuning": detuning, "dither": error}


def output_psd(system, f_hz, psd):
    """Output power spectral density from a source's density at the same frequencies."""
    psd = np.asarray(psd, dtype=float)
    if psd.shape != np.shape(np.atleast_1d(f_hz)) or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ParamsError("the source density must be finite, not negative and match the frequencies")
    return magnitude(system, f_hz) ** 2 * psd


def integrated_rms(f_hz, psd):
    """Root of the single-sided density integrated over f_hz (trapezoidal)."""
    f_hz = np.asarray(f_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f_hz.size < 2 or f_hz.shape != psd.shape or np.any(np.diff(f_hz) <= 0):
        raise ParamsError("an integral needs two or more rising frequencies, one density each")
    return float(math.sqrt(integrate.trapezoid(psd, f_hz)))
