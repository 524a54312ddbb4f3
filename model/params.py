# ----------------------------------------------------------------------------
# params.py   Measured parameters of the model at one corner
# ----------------------------------------------------------------------------

import dataclasses
import json
import math

import numpy as np

BANDS       = 32
DAC_TOP     = 1023
DAC_MID     = 512
RING_CYCLES = 2              # ring cycles from one pulse to the next
HALF        = 0.5            # period of the phase-response curve, ring cycles
TRIM_MID    = 16             # trim code with no correction (5-bit trims)


class ParamsError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Band law
# ----------------------------------------------------------------------------

def law(low_hz, high_hz, bow, dac):
    """Frequency between a band's ends, bowed by bow * x * (1 - x) of the span."""
    x = dac / DAC_TOP
    return low_hz + (high_hz - low_hz) * (x + bow * x * (1.0 - x))


def fit_band_law(points):
    """(band_low_hz, band_high_hz, dac_bow, band_step) from measured (band, dac, f_hz) points.

    Bands measured at a DAC end keep their own figure there. The other bands take a
    polynomial in band through the log of the measured ends (degree 3 at most), which
    follows the bank's binary weights well enough for a start point but not for a hop.
    The bow is the least-squares fit of every point inside the DAC range to its band's
    straight line, and 0 when there is none.
    """
    points = [tuple(p) for p in points]
    if not points:
        raise ParamsError("no band points to fit")
    for band, dac, f_hz in points:
        if int(band) != band or not 0 <= band < BANDS or int(dac) != dac or not 0 <= dac <= DAC_TOP:
            raise ParamsError(f"band point ({band}, {dac}) outside the codes")
        if not (math.isfinite(f_hz) and f_hz > 0):
            raise ParamsError(f"band point ({band}, {dac}) has frequency {f_hz}")

    ends = []
    for code in (0, DAC_TOP):
        known = {int(b): f for b, d, f in points if d == code}
        if len(known) < 2:
            raise ParamsError(f"fewer than two bands measured at DAC {code}")
        bands = np.array(sorted(known))
        logs = np.log([known[b] for b in bands])
        degree = min(3, len(bands) - 1)
        fitted = np.exp(np.polyval(np.polyfit(bands, logs, degree), np.arange(BANDS)))
        ends.append([float(known.get(b, fitted[b])) for b in range(BANDS)])
    low, high = ends
    if any(h <= l for l, h in zip(low, high)):
        raise ParamsError("a band's top end is not above its bottom end")

    weights, residuals = [], []
    for band, dac, f_hz in points:
        if 0 < dac < DAC_TOP:
            x = dac / DAC_TOP
            span = high[int(band)] - low[int(band)]
            weights.append(span * x * (1 - x))
            residuals.append(f_hz - low[int(band)] - span * x)
    bow = float(np.dot(weights, residuals) / np.dot(weights, weights)) if weights else 0.0

    step = [law(low[b + 1], high[b + 1], bow, DAC_MID) / law(low[b], high[b], bow, DAC_MID) - 1
            for b in range(BANDS - 1)]
    return low, high, bow, step


def check_curve(name, phase, shift):
    if not isinstance(phase, list) or not isinstance(shift, list):
        raise ParamsError(f"{name} phase and shift must be lists")
    if len(phase) != len(shift) or len(phase) < 6:
        raise ParamsError(f"{name} needs 6 or more points of phase and shift")
    try:
        phase = np.asarray(phase, dtype=float)
        shift = np.asarray(shift, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"{name} holds a value that is not a number") from None
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(shift))):
        raise ParamsError(f"{name} holds NaN or infinity")
    if np.any(np.diff(phase) <= 0) or phase[-1] - phase[0] >= HALF:
        raise ParamsError(f"{name} phases must rise and span less than half a ring cycle")
    if phase[0] < -HALF / 2 - 0.02 or phase[-1] > HALF / 2 + 0.02:
        raise ParamsError(f"{name} phases must lie within a quarter ring cycle of zero")
    if not (shift.max() > 0 > shift.min()):
        raise ParamsError(f"{name} never changes sign")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Params:
    corner:              str
    vdd:                 float

    # band law, frequencies as the ring bench counts them; the whole top's ring runs
    # zero_correction_pct slower at the same codes, so its zero correction falls there
    band_points:         list
    band_low_hz:         list
    band_high_hz:        list
    dac_bow:             float
    band_step:           list
    dac_latency:         int
    dac_settle_s:        float

    # injection, phases and shifts in ring cycles
    prc_phase:           list
    prc_shift:           list
    prc_f_in_hz:         float
    prc_high:            object
    zero_correction_pct: float
    lock_range_pct:      float
    doubler_skew_s:      float
    injection_ratio:     object

    # bang-bang detector
    detector_zero_pct:   float
    detector_offset_s:   float
    bb_trim_step_s:      float
    detector_noise_s:    float

    # duty path
    dcc_step_s:          float
    dcc_centre_code:     float
    dcc_offset_v:        float
    dcc_trim_step_v:     float
    dcc_noise_v:         float
    duty_detector_tau_s: float

    # start-up
    ring_bias_settle_s:  float

    sources:             dict

    def __post_init__(self):
        self.check()

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------

    def check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError("corner must be a name")
        reals = [f.name for f in dataclasses.fields(self) if f.type is float]
        for name in reals:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{name} must be a finite number, not {value!r}")
        for name in ("vdd", "prc_f_in_hz", "dac_settle_s", "bb_trim_step_s", "dcc_step_s",
                     "dcc_trim_step_v", "duty_detector_tau_s", "ring_bias_settle_s", "lock_range_pct"):
            if not getattr(self, name) > 0:
                raise ParamsError(f"{name} must be positive")
        for name in ("detector_noise_s", "dcc_noise_v"):
            if getattr(self, name) < 0:
                raise ParamsError(f"{name} must not be negative")
        if isinstance(self.dac_latency, bool) or not isinstance(self.dac_latency, int) or not 1 <= self.dac_latency <= 15:
            raise ParamsError("dac_latency must be a whole number of decisions from 1 to 15")
        if self.injection_ratio is not None and not (isinstance(self.injection_ratio, (int, float))
                                                     and math.isfinite(self.injection_ratio)
                                                     and self.injection_ratio > 0):
            raise ParamsError("injection_ratio must be a positive number or null")

        for name, size in (("band_low_hz", BANDS), ("band_high_hz", BANDS), ("band_step", BANDS - 1)):
            values = getattr(self, name)
            if not isinstance(values, list) or len(values) != size:
                raise ParamsError(f"{name} must hold {size} numbers")
            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise ParamsError(f"{name} holds a value that is not a finite number")
        if any(not 0 < l < h for l, h in zip(self.band_low_hz, self.band_high_hz)):
            raise ParamsError("every band needs 0 < band_low_hz < band_high_hz")
        if not isinstance(self.band_points, list) or not self.band_points:
            raise ParamsError("band_points must list the measured points")
        for point in self.band_points:
            if not isinstance(point, (list, tuple)) or len(point) != 3:
                raise ParamsError(f"band point {point!r} is not (band, dac, f_hz)")

        check_curve("prc", self.prc_phase, self.prc_shift)
        if self.prc_high is not None:
            if not isinstance(self.prc_high, dict) or set(self.prc_high) != {"f_in_hz", "phase", "shift"}:
                raise ParamsError("prc_high must hold exactly f_in_hz, phase and shift, or be null")
            check_curve("prc_high", self.prc_high["phase"], self.prc_high["shift"])
            f_high = self.prc_high["f_in_hz"]
            if not (isinstance(f_high, (int, float)) and math.isfinite(f_high) and f_high > self.prc_f_in_hz):
                raise ParamsError("prc_high must be measured at a higher input than prc_f_in_hz")

        if not isinstance(self.sources, dict):
            raise ParamsError("sources must map field names to runs")
        unknown = set(self.sources) - {f.name for f in dataclasses.fields(self)}
        if unknown:
            raise ParamsError(f"sources names unknown fields: {sorted(unknown)}")

    # ------------------------------------------------------------------------
    # Band law
    # ------------------------------------------------------------------------

    def f_free_hz(self, band, dac):
        """Free-running ring frequency at a band and DAC code, as the ring bench counts it."""
        if not (0 <= band < BANDS and 0 <= dac <= DAC_TOP):
            raise ParamsError(f"codes band {band}, dac {dac} out of range")
        return law(self.band_low_hz[band], self.band_high_hz[band], self.dac_bow, dac)

    def dac_step(self, band, dac):
        """Fractional frequency step of one DAC code at a band and code."""
        low, high = self.band_low_hz[band], self.band_high_hz[band]
        x = dac / DAC_TOP
        slope = (high - low) * (1 + self.dac_bow * (1 - 2 * x)) / DAC_TOP
        return slope / self.f_free_hz(band, dac)

    def band_step_codes(self, band):
        """DAC codes that one band up is worth at mid-scale of band."""
        return self.band_step[band] / self.dac_step(band, DAC_MID)

    def duty_step(self, f_in_hz):
        """Output duty per dcc_code LSB at an input frequency."""
        return self.dcc_step_s * f_in_hz

    # ------------------------------------------------------------------------
    # JSON
    # ------------------------------------------------------------------------

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except (TypeError, ValueError) as error:
            raise ParamsError(f"parameters are not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParamsError("parameters must be a JSON object")
        names = {f.name for f in dataclasses.fields(cls)}
        missing, unknown = names - set(data), set(data) - names
        if missing or unknown:
            raise ParamsError(f"missing fields {sorted(missing)}, unknown fields {sorted(unknown)}")
        return cls(**data)

    # ------------------------------------------------------------------------
    # Typed sets
    # ------------------------------------------------------------------------

    @classmethod
    def typed(cls, corner):
        if corner not in TYPED:
            raise ParamsError(f"no typed parameters at corner {corner!r}; typed: {sorted(TYPED)}")
        return cls(**typed_fields(corner))


# ----------------------------------------------------------------------------
# Recorded figures
# ----------------------------------------------------------------------------

# Ring bench, hand runs (schematic): every band at DAC 0 and 1023, GHz.
RING_ENDS = {
    "tt": ([2.03857, 2.08507, 2.13361, 2.18617, 2.24004, 2.29700, 2.35714, 2.42467,
            2.48913, 2.56017, 2.63380, 2.71642, 2.79935, 2.89160, 2.98813, 3.10093,
            3.20039, 3.31954, 3.44466, 3.58581, 3.73184, 3.89704, 4.07179, 4.27371,
            4.48083, 4.72217, 4.97535, 5.27674, 5.59534, 5.97432, 6.37483, 6.85824],
           [2.34681, 2.40107, 2.45694, 2.51750, 2.57939, 2.64574, 2.71423, 2.79045,
            2.86571, 2.94826, 3.03263, 3.12733, 3.22275, 3.32839, 3.43959, 3.56468,
            3.68319, 3.82102, 3.96380, 4.12555, 4.29360, 4.48414, 4.68156, 4.91232,
            5.15140, 5.42655, 5.71422, 6.05638, 6.41865, 6.84688, 7.29336, 7.83447]),
    "ss": ([1.44171, 1.47639, 1.51169, 1.55034, 1.59061, 1.63287, 1.67721, 1.72634,
            1.77629, 1.82952, 1.88480, 1.94613, 2.00969, 2.07939, 2.15253, 2.23594,
            2.31728, 2.40981, 2.50595, 2.61701, 2.73136, 2.86235, 2.99940, 3.15997,
            3.33132, 3.52806, 3.73509, 3.98616, 4.25452, 4.57838, 4.91891, 5.34148],
           [1.64241, 1.68197, 1.72268, 1.76697, 1.81258, 1.86130, 1.91172, 1.96765,
            2.02433, 2.08542, 2.14832, 2.21848, 2.29027, 2.36944, 2.45149, 2.54266,
            2.64098, 2.74692, 2.85626, 2.98231, 3.11299, 3.26193, 3.41746, 3.60006,
            3.79535, 4.01923, 4.25119, 4.53305, 4.83779, 5.20262, 5.57550, 6.04566]),
    "ff": ([2.97161, 3.03631, 3.10275, 3.17598, 3.24793, 3.32519, 3.40621, 3.49183,
            3.58440, 3.68016, 3.77878, 3.88799, 3.99773, 4.11809, 4.24488, 4.38414,
            4.52125, 4.67541, 4.83601, 5.01827, 5.20018, 5.40897, 5.62623, 5.88021,
            6.12456, 6.41474, 6.71930, 7.07699, 7.44441, 7.87941, 8.33431, 8.86926],
           [3.42750, 3.50154, 3.57900, 3.66184, 3.74613, 3.83690, 3.93005, 4.03568,
            4.13295, 4.24284, 4.35688, 4.48366, 4.60893, 4.74883, 4.89551, 5.06201,
            5.20766, 5.38506, 5.56836, 5.77481, 5.98483, 6.22103, 6.46969, 6.75434,
            7.03809, 7.36773, 7.71040, 8.10945, 8.52675, 9.01185, 9.51457, 10.10662]),
}

# Curve codes inside the DAC range with their tuning-deck frequency (band, dac, GHz),
# injection bench, hand runs
RING_INSIDE = {
    "tt": [(14, 459, 3.19417), (24, 469, 4.80377)],
    "ss": [(22, 466, 3.19959), (29, 347, 4.79662)],
    "ff": [(0, 479, 3.19632), (15, 611, 4.78744)],
}

# Injection bench, hand runs (schematic): (lead, correction) in ring cycles at 0.8 and 1.2 GHz input.
CURVES = {
    "tt": ([(-0.2018, -0.0219), (-0.1396, -0.0535), (-0.0773, -0.0310), (-0.0149, +0.0191),
            (+0.0474, +0.0764), (+0.1098, +0.1277), (+0.1735, +0.1351), (+0.2358, +0.0693)],
           [(-0.2285, +0.0241), (-0.1660, -0.0295), (-0.1037, -0.0154), (-0.0412, +0.0256),
            (+0.0213, +0.0822), (+0.0837, +0.1415), (+0.1464, +0.1934), (+0.2089, +0.1902)]),
    "ff": ([(-0.2270, +0.0126), (-0.1646, -0.0471), (-0.1016, -0.0435), (-0.0392, -0.0001),
            (+0.0231, +0.0563), (+0.0856, +0.1126), (+0.1481, +0.1378), (+0.2105, +0.1019)],
           [(-0.2324, +0.0316), (-0.1705, -0.0317), (-0.1080, -0.0241), (-0.0458, +0.0158),
            (+0.0164, +0.0723), (+0.0802, +0.1333), (+0.1427, +0.1832), (+0.2051, +0.1785)]),
    "ss": ([(-0.2195, -0.0059), (-0.1778, -0.0445), (-0.1357, -0.0512), (-0.0941, -0.0371),
            (-0.0525, -0.0099), (-0.0110, +0.0248), (+0.0306, +0.0622), (+0.0722, +0.0993),
            (+0.1139, +0.1307), (+0.1556, +0.1439), (+0.1972, +0.1228), (+0.2389, +0.0627)],
           [(-0.2476, +0.0763), (-0.2060, -0.0195), (-0.1644, -0.0305), (-0.1229, -0.0190),
            (-0.0814, +0.0021), (-0.0398, +0.0316), (+0.0027, +0.0687), (+0.0441, +0.1073),
            (+0.0857, +0.1460), (+0.1274, +0.1824), (+0.1691, +0.2044), (+0.2108, +0.1920)]),
}

# injection bench in the clean-clone CI run: lock range and zero-correction point (%)
LOCK_RANGE = {"tt": 7.406, "ss": 7.688, "ff": 7.343}
ZERO_CORRECTION = {"tt": 0.082, "ss": 0.115, "ff": 0.084}

# carry bench, hand runs: one-LSB settling to within 10% (ns); latency in decisions
DAC_SETTLE_NS = {"tt": 1.154, "ss": 1.684, "ff": 0.795}
DAC_LATENCY = {"tt": 1, "ss": 1, "ff": 1}

# corrector codes for 40% duty at 0.8 GHz and 60% duty at 1.2 GHz, and for 50% duty
DCC_CODES = {"tt": (447, 119), "ss": (418, 124), "ff": (474, 109)}
DCC_CENTRE = {"tt": 255, "ss": 247, "ff": 259}

# landed strobe detector: its zero against the zero-correction point, both on the tuning deck's count (%)
DETECTOR_ZERO = {"tt": -0.023, "ss": -0.615, "ff": 0.296}

# injected current against stage 1's at the ring frequency in the locking runs 15% inside
# the slow and fast edges at 0.8 GHz, and their mean
INJECTION_SIDES = {"tt": (0.0612, 0.1836), "ss": (0.0727, 0.1971), "ff": (0.0606, 0.1777)}

VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
RC_FACTOR = {"tt": 1.00, "ss": 1.15, "ff": 0.85}

TYPED = tuple(RING_ENDS)


def typed_fields(corner):
    """Field values and their runs for a corner's typed set."""
    low, high = RING_ENDS[corner]
    points = [[b, 0, f * 1e9] for b, f in enumerate(low)] + [[b, DAC_TOP, f * 1e9] for b, f in enumerate(high)]
    points += [[b, d, f * 1e9] for b, d, f in RING_INSIDE[corner]]
    band_low, band_high, bow, step = fit_band_law(points)
    inside = f"injection bench (its two curve codes, hand run at {corner})"

    # curves of the corner, or tt's scaled by the corner's lock range over tt's
    measured = corner in CURVES
    scale = 1.0 if measured else LOCK_RANGE[corner] / LOCK_RANGE["tt"]
    low_curve, high_curve = CURVES[corner if measured else "tt"]
    phase = [p for p, _ in low_curve]
    shift = [round(s * scale, 6) for _, s in low_curve]
    high = {"f_in_hz": 1.2e9, "phase": [p for p, _ in high_curve],
            "shift": [round(s * scale, 6) for _, s in high_curve]}
    curve_run = f"injection bench, hand run at {corner} with 0.8 GHz input (schematic), single-pulse runs"
    estimate = (f"estimate: the curve at tt scaled by the lock range at {corner} over tt's "
                f"({LOCK_RANGE[corner]} against {LOCK_RANGE['tt']}%), because no run printed a curve at {corner}")
    sides = INJECTION_SIDES.get(corner)

    # corrector step from its codes at 40% and 60% duty
    code_40, code_60 = DCC_CODES[corner]
    skew_40, skew_60 = 0.1 / 0.8e9, -0.1 / 1.2e9
    dcc_step = (skew_40 - skew_60) / (code_40 - code_60)

    # duty detector: sum of the two RC sections' time constants, scaled as rfac * cfac
    tau_rc = (150e3 * 92e-15 + 2e6 * 5e-15) * RC_FACTOR[corner] ** 2

    # pbias from vdd to 0.377 V, still 0.47 V at 16 ns (loop deck at tt)
    bias_tau = 16e-9 / math.log((0.70 - 0.377) / (0.47 - 0.377))

    sources = {
        "band_low_hz":  f"ring bench, hand run at {corner} (schematic), every band at DAC 0",
        "band_high_hz": f"ring bench, hand run at {corner} (schematic), every band at DAC 1023",
        "band_points":  f"ring bench ends at {corner} and codes inside the range from the {inside}",
        "dac_bow":      f"least-squares fit of the points inside the DAC range: {inside}",
        "band_step":    "band law at DAC 512",
        "dac_latency":  f"carry bench, hand run at {corner} (schematic): one decision at 3.33 and 5 ns strobes",
        "dac_settle_s": f"carry bench, hand run at {corner}: one-LSB step within 10% in "
                        f"{DAC_SETTLE_NS[corner]} ns, taken as 2.3 time constants",
        "prc_phase":    curve_run if measured else estimate,
        "prc_shift":    curve_run if measured else estimate,
        "prc_f_in_hz":  "input of the curve runs",
        "prc_high":     "the same injection bench run with 1.2 GHz input" + ("" if measured else ", scaled as prc_shift (estimate)"),
        "zero_correction_pct": f"injection bench, clean-clone CI run at {corner} (schematic), worst of 0.8 and 1.2 GHz",
        "lock_range_pct": f"injection bench, clean-clone CI run at {corner} (schematic), worst of 0.8 and 1.2 GHz",
        "doubler_skew_s": "doubler bench, hand runs at the ss_cold and ff_hot crossings (schematic): "
                          "0.000 ps between the parities; taken at every corner (estimate)",
        "injection_ratio": (f"tools/injector_current.py on the injection bench's two locking runs at {corner} with "
                            f"0.8 GHz input, 15% inside each edge (hand runs, schematic): {sides[0]} slow and "
                            f"{sides[1]} fast, mean taken" if sides else
                            f"not measured at {corner}: no locking-run deck of the injection bench was kept there"),
        "detector_zero_pct": {
            "tt": "make injection-sweep at tt with 0.8 GHz input (schematic): the landed strobe "
                  "detector's sign change at +0.056% on the tuning deck's count (least jitter +0.054%), "
                  "against the curve's zero-correction point at +0.079% (injection bench, hand run at tt)",
            "ss": "estimate from the loop bench's sign runs at ss (clean-clone CI, schematic): the "
                  "landed strobe detector's zero lies at or beyond 0.5% slow of 4 f_in, taken at "
                  "0.5% slow, 0.615% below the zero-correction point",
            "ff": "estimate from the loop bench's whole loop at ff (clean-clone CI, schematic): the "
                  "landed strobe detector's zero lies 0.26 to 0.5% fast of 4 f_in, taken at 0.38%"}[corner],
        "detector_offset_s": "nominal device without mismatch, so no offset",
        "bb_trim_step_s": "estimate: the detector trim is not built; 0.1 ps steps span +/-1.6 ps",
        "detector_noise_s": "estimate: 0.4 mV of comparator noise over 8 mV/ps of copies' difference",
        "dcc_step_s":   {"tt": "loop bench corrector search, hand run at tt: codes 447 (0.8 GHz, 40%) and 119 (1.2 GHz, 60%)",
                         "ss": "estimate from the corrector codes at the ss_cold crossing (418 and 124, hand runs recorded with the corner crossings), "
                               "since no ss code was printed",
                         "ff": "loop bench corrector search, hand run at ff: codes 474 (0.8 GHz, 40%) and 109 (1.2 GHz, 60%)"}[corner],
        "dcc_centre_code": f"injection bench corrector search with a 50% input, hand run at {corner}",
        "dcc_offset_v": "nominal device without mismatch, so no offset",
        "dcc_trim_step_v": "estimate: the duty comparator's trim is not built; 1 mV steps span +/-16 mV",
        "dcc_noise_v":  "estimate: comparator input noise",
        "duty_detector_tau_s": "estimate: the duty detector's two RC sections (150 kohm, 92 fF; 2 Mohm, 5 fF) "
                               "summed, scaled by rfac and cfac",
        "ring_bias_settle_s": "estimate from a hand run of the loop deck at tt (schematic): pbias from vdd "
                              "still 0.47 V at 16 ns against 0.377 V settled, one time constant; "
                              "taken at every corner",
        "vdd": "corner supply",
    }
    return dict(
        corner=corner, vdd=VDD[corner],
        band_points=points, band_low_hz=band_low, band_high_hz=band_high, dac_bow=bow,
        band_step=step, dac_latency=DAC_LATENCY[corner], dac_settle_s=DAC_SETTLE_NS[corner] * 1e-9 / math.log(10),
        prc_phase=phase, prc_shift=shift, prc_f_in_hz=0.8e9, prc_high=high,
        zero_correction_pct=ZERO_CORRECTION[corner], lock_range_pct=LOCK_RANGE[corner],
        doubler_skew_s=0.0, injection_ratio=(round(sum(sides) / 2, 4) if sides else None),
        detector_zero_pct=DETECTOR_ZERO[corner], detector_offset_s=0.0,
        bb_trim_step_s=0.1e-12, detector_noise_s=0.05e-12,
        dcc_step_s=dcc_step, dcc_centre_code=float(DCC_CENTRE[corner]), dcc_offset_v=0.0,
        dcc_trim_step_v=1e-3, dcc_noise_v=0.3e-3, duty_detector_tau_s=tau_rc,
        ring_bias_settle_s=bias_tau, sources=sources)
