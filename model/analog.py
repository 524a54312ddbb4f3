# ----------------------------------------------------------------------------
# analog.py   Analog part of ILCM4 as the logic sees it
# ----------------------------------------------------------------------------

import collections
import dataclasses
import math
import random

from model.params import DAC_TOP, HALF, TRIM_MID, ParamsError
from model.phase_map import TABLE, Curve, decision_threshold, skipped_slot, wrap_one

CODES = ("band", "dac", "dcc_code", "dcc_chop", "dcc_trim", "bb_trim",
         "inj_en", "ring_en", "bb_sel", "out_swap")
LIMITS = {"band": 31, "dac": DAC_TOP, "dcc_code": 511, "dcc_trim": 31, "bb_trim": 31}
DUTY_LIMIT   = 0.05          # ck duty is clipped to this far from 0 and 1
BIAS_SETTLED = 30            # bias time constants after which ring_en counts as settled
CURVE_STEPS  = 64            # blended curves between the two measured inputs


@dataclasses.dataclass
class Sense:
    """What the logic samples at the next ck_ref4 edge, and the observables of the period.

    dcc_cmp is 1 when ck's duty lies above 50% with dcc_chop low, and below it with
    dcc_chop high. bb_cross XOR bb_polarity is 1 when the ring runs fast of the
    detector's zero. f_free_hz is on the ring bench's count, as the drift row and the
    zero-correction point are, while ring4_edges follow the whole top's ring, which runs
    zero_correction_pct slower at the same codes. cycle_errors_s holds ck0's phase error
    at each rising input edge of the period, the first at its start.
    """
    dcc_cmp:        int
    bb_cross:       int
    bb_polarity:    int
    ring4_edges:    list
    period_s:       float
    f_free_hz:      float
    phase_error_s:  float
    slips:          int
    cycle_errors_s: list = dataclasses.field(default_factory=list)


class DutyTable:
    """Measured duty path: ck duty against dcc_code, and the ck duty at which the comparator's
    decision changes sign in each chop state against dcc_trim.

    Between measured codes and trims the table is read on straight lines, and beyond them on
    the line through the two nearest, so the search's first, distant codes keep their sign.
    """

    def __init__(self, codes, duties, zeros):
        self.codes, self.duties, self.zeros = codes, duties, zeros

    @classmethod
    def of(cls, table):
        try:
            codes = [int(code) for code in table["codes"]]
            duties = [float(value) for value in table["duty"]]
            zeros = {int(chop): sorted((int(trim), float(value)) for trim, value in found.items())
                     for chop, found in table["zero"].items()}
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ParamsError(f"duty table not understood: {error}") from None
        if len(codes) < 2 or len(codes) != len(duties) or any(b <= a for a, b in zip(codes, codes[1:])):
            raise ParamsError("duty table needs two or more rising codes, one duty each")
        if set(zeros) != {0, 1} or any(len(found) < 2 for found in zeros.values()):
            raise ParamsError("duty table needs zeros at two or more trims in both chop states")
        if not all(math.isfinite(value) for value in duties + [v for f in zeros.values() for _, v in f]):
            raise ParamsError("duty table holds a value that is not finite")
        return cls(codes, duties, zeros)

    @staticmethod
    def _line(points, x):
        k = 0
        while k < len(points) - 2 and x > points[k + 1][0]:
            k += 1
        (x0, y0), (x1, y1) = points[k], points[k + 1]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)

    def duty(self, code):
        return self._line(list(zip(self.codes, self.duties)), code)

    def zero(self, chop, trim):
        return self._line(self.zeros[int(chop)], trim)


class Analog:
    """Ring, injection, detectors and duty path in discrete time, one ck_ref4 period a step.

    ring_phase is the ring's phase against four times the input at the first ck_ref4
    edge, in ring cycles. The ring starts with its bias settled at the codes of the
    first step, so a run from power-up must hold ring_en low first. The seed sets the
    comparators' noise and, unless divider_phase gives it, the ring divider's start:
    ring cycles from the start to the first ck_ring4 edge, 0 to 4.
    """

    def __init__(self, params, f_in_hz, duty=0.5, ring_phase=0.0, seed=1, divider_phase=None,
                 duty_table=None):
        self.params = params
        self.duty_table = None if duty_table is None else DutyTable.of(duty_table)
        self.curves = {}
        self.random = random.Random(seed)
        self.f_in = self._frequency(f_in_hz)
        self.duty = self._duty(duty)
        self.pending = None
        self._use_curve()

        # ring: theta in ring cycles since the start, its frequency as the ring bench counts it
        self.theta = float(ring_phase)
        self.periods = 0
        self.time = None
        self.f_start = None
        self.bias_on_s = -math.inf
        self.ring_was_on = True
        drawn = 4.0 * (1.0 - self.random.random())
        if divider_phase is not None:
            if isinstance(divider_phase, bool) or not isinstance(divider_phase, (int, float)) \
                    or not 0.0 <= divider_phase < 4.0:
                raise ParamsError(f"divider phase {divider_phase!r} outside 0 to 4 ring cycles")
            drawn = float(divider_phase)
        self.next_edge = self.theta + drawn
        self.delayed = collections.deque()

        # detectors
        self.strobes = 0
        self.bb_cross = 0
        self.bb_polarity = 0
        self.sense_v = None
        self.held_duty = None
        self.last_key = None
        self.last_codes = None

    # ------------------------------------------------------------------------
    # Input
    # ------------------------------------------------------------------------

    @staticmethod
    def _frequency(f_in_hz):
        if not (isinstance(f_in_hz, (int, float)) and 1e8 < f_in_hz < 1e10):
            raise ParamsError(f"input frequency {f_in_hz!r} Hz is not a clock of this part")
        return float(f_in_hz)

    @staticmethod
    def _duty(duty):
        if not (isinstance(duty, (int, float)) and 0.1 <= duty <= 0.9):
            raise ParamsError(f"input duty {duty!r} outside 0.1 to 0.9")
        return float(duty)

    def _use_curve(self):
        """Curve at the present input, cached in steps of 1/CURVE_STEPS of the curves' span."""
        p = self.params
        key = 0
        if p.prc_high is not None:
            share = (self.f_in - p.prc_f_in_hz) / (p.prc_high["f_in_hz"] - p.prc_f_in_hz)
            key = round(min(max(share, 0.0), 1.0) * CURVE_STEPS)
        if key not in self.curves:
            curve = Curve.of(p)
            if key:
                curve = curve.blend(Curve(p.prc_high["phase"], p.prc_high["shift"]), key / CURVE_STEPS)
            scale = 1.0 + p.zero_correction_pct / 100.0
            detuning = (scale + p.detector_zero_pct / 100.0) / scale - 1.0
            self.curves[key] = (curve, decision_threshold(curve, detuning))
        self.curve, self.threshold = self.curves[key]
        self.lock_point = self.curve.zero

    def set_input(self, f_in_hz=None, duty=None, phase_step_s=0.0, from_slot=1):
        """Change the input from the next ck_ref4 period; a positive step delays it.

        The step moves the pulses of that period from slot from_slot on (1 to 7), and
        every later one, since slot 0 is the ck_ref4 edge that starts the period.
        """
        f_in = self.f_in if f_in_hz is None else self._frequency(f_in_hz)
        new_duty = self.duty if duty is None else self._duty(duty)
        step_s = float(phase_step_s)
        if isinstance(from_slot, bool) or not isinstance(from_slot, int) or not 1 <= from_slot <= 7:
            raise ParamsError(f"a step moves the pulses from slot 1 to 7, not {from_slot!r}")
        if self.pending is not None:
            step_s += self.pending[2]
            if self.pending[2] and self.pending[3] != from_slot:
                raise ParamsError("two steps from different slots in one period")
        self.pending = (f_in, new_duty, step_s, from_slot)

    @property
    def phi(self):
        """Ring phase against four times the input at the next ck_ref4 edge, ring cycles."""
        return self.theta - 16.0 * self.periods

    # ------------------------------------------------------------------------
    # One ck_ref4 period
    # ------------------------------------------------------------------------

    def _codes(self, codes):
        try:
            key = tuple(codes[name] for name in CODES)
        except KeyError as error:
            raise ParamsError(f"codes lack {error.args[0]}") from None
        if key == self.last_key:
            return self.last_codes
        values = {name: int(value) for name, value in zip(CODES, key)}
        for name, value in values.items():
            if not 0 <= value <= LIMITS.get(name, 1):
                raise ParamsError(f"code {name} = {value} out of range")
        self.last_key, self.last_codes = key, values
        return values

    def step(self, t_s, codes):
        p = self.params
        codes = self._codes(codes)
        step_s, from_slot = 0.0, 1
        if self.pending is not None:
            self.f_in, self.duty, step_s, from_slot = self.pending
            self.pending = None
            self._use_curve()
        if self.time is None:
            self.time = float(t_s)

        period_in = 1.0 / self.f_in
        f_target = 4.0 * self.f_in
        ring_period = 1.0 / f_target
        if self.duty_table is None:
            duty_ck = self.duty + (codes["dcc_code"] - p.dcc_centre_code) * p.dcc_step_s * self.f_in
        else:
            duty_ck = self.duty_table.duty(codes["dcc_code"])
        duty_ck = min(max(duty_ck, DUTY_LIMIT), 1.0 - DUTY_LIMIT)

        # slot times from the ck_ref4 edge, which slot 0 shares
        times = []
        for j in range(4):
            times.append(j * period_in + (step_s if 2 * j >= from_slot else 0.0))
            times.append((j + duty_ck) * period_in + p.doubler_skew_s + (step_s if 2 * j + 1 >= from_slot else 0.0))
        period = 4.0 * period_in + step_s
        times.append(period)
        if step_s and any(b <= a for a, b in zip(times, times[1:])):
            raise ParamsError(f"a phase step of {step_s * 1e12:.1f} ps reorders the pulses")

        # ring frequency: codes after the DAC latency, settling from the last value
        self.delayed.append((codes["band"], codes["dac"]))
        while len(self.delayed) > p.dac_latency:
            self.delayed.popleft()
        band, dac = self.delayed[0]
        target = p.f_free_hz(band, dac)
        if self.f_start is None:
            self.f_start = target
        excess = self.f_start - target
        if abs(excess) < 1e-12 * target:
            excess = 0.0
        tau = p.dac_settle_s
        scale = 1.0 / (1.0 + p.zero_correction_pct / 100.0)

        ring_on = codes["ring_en"] == 1
        if ring_on and not self.ring_was_on:
            self.bias_on_s = self.time
        self.ring_was_on = ring_on
        bias_tau = p.ring_bias_settle_s
        since = self.time - self.bias_on_s
        settling = ring_on and since < BIAS_SETTLED * bias_tau

        inject = ring_on and codes["inj_en"] == 1
        clocked = codes["bb_sel"] == 1
        skip = skipped_slot(self.strobes) if clocked else -1

        edges = []
        cycle_errors = []
        base = 16.0 * self.periods
        phi_start = self.phi
        theta = self.theta
        last_t = 0.0
        last_decay = 1.0
        table = self.curve.table
        next_edge = self.next_edge
        exp = math.exp
        for slot, t in enumerate(times):

            # free run up to the slot
            if ring_on and t > last_t:
                decay = exp(-t / tau) if excess else 1.0
                advance = target * (t - last_t) + excess * tau * (last_decay - decay)
                if settling:
                    advance *= 1.0 - exp(-(since + 0.5 * (last_t + t)) / bias_tau)
                before = theta
                theta += advance * scale
                while theta >= next_edge:
                    edges.append(last_t + (next_edge - before) / (theta - before) * (t - last_t))
                    next_edge += 4.0
                last_decay = decay
            last_t = t
            if slot == 8:
                break

            # ck0 at each rising input edge, before its pulse
            if not slot & 1:
                cycle_errors.append(theta - base - 2.0 * slot)

            # skipped pulse: the detectors decide, the ring is left alone
            if slot == skip:
                self._decide(theta, codes, inject, ring_period)
                continue
            # curve lookup inlined for speed, as Curve.__call__
            if inject:
                x = ((theta + HALF / 2) % HALF) * (TABLE / HALF)
                k = int(x)
                if k >= TABLE:
                    k = TABLE - 1
                low = table[k]
                theta -= low + (table[k + 1] - low) * (x - k)

        # duty detector and its chopped comparator
        # The comparator decides at the ck_ref4 edge itself, on the detector's level
        # there and with the chop and trim that held before the edge, and the logic
        # reads that decision at the next edge.
        if self.duty_table is None:
            v_target = p.vdd * (2.0 * duty_ck - 1.0)
        else:
            v_target = duty_ck
        if self.sense_v is None:
            self.sense_v = v_target
        chop, trim = self.held_duty if self.held_duty is not None else (codes["dcc_chop"], codes["dcc_trim"])
        if self.duty_table is None:
            sign = -1.0 if chop else 1.0
            v = (sign * self.sense_v + p.dcc_offset_v - (trim - TRIM_MID) * p.dcc_trim_step_v
                 + self.random.gauss(0.0, p.dcc_noise_v))
            dcc_cmp = int(v > 0.0)
        else:
            high = self.sense_v > self.duty_table.zero(chop, trim)
            dcc_cmp = int(high) ^ chop
        self.held_duty = (codes["dcc_chop"], codes["dcc_trim"])
        self.sense_v += (v_target - self.sense_v) * (1.0 - math.exp(-period / p.duty_detector_tau_s))

        # state for the next period
        self.theta = theta
        self.next_edge = next_edge
        self.periods += 1
        self.f_start = target + excess * (math.exp(-period / tau) if excess else 1.0)
        start = self.time
        self.time += period
        if clocked:
            self.strobes += 1

        phi_end = self.phi
        anchor = self.lock_point + 0.25
        slips = round(phi_end - anchor) - round(phi_start - anchor)
        reference = self.lock_point - 0.5 * codes["out_swap"]
        error = wrap_one(phi_end - reference) * ring_period
        cycle_errors = [wrap_one(phi - reference) * ring_period for phi in cycle_errors]
        f_now = self.f_start if ring_on else 0.0
        if ring_on and self.time - self.bias_on_s < BIAS_SETTLED * bias_tau:
            f_now *= 1.0 - math.exp(-(self.time - self.bias_on_s) / bias_tau)
        offset = float(t_s) - start
        return Sense(dcc_cmp=dcc_cmp, bb_cross=self.bb_cross, bb_polarity=self.bb_polarity,
                     ring4_edges=[start + offset + e for e in edges], period_s=period,
                     f_free_hz=f_now, phase_error_s=error, slips=slips, cycle_errors_s=cycle_errors)

    def _decide(self, theta, codes, inject, ring_period):
        """Both comparators at a skipped pulse.

        The copies' difference takes the sign of the correction that the pulse would
        have made, turned over at the second lock point, while the comparator's own
        offset keeps its sign, so the offset moves the two lock points opposite ways.
        """
        p = self.params
        half = wrap_one(theta - self.lock_point)
        self.bb_polarity = int(not -0.25 <= half < 0.25)
        offset = (p.detector_offset_s - (codes["bb_trim"] - TRIM_MID) * p.bb_trim_step_s
                  + self.random.gauss(0.0, p.detector_noise_s))
        difference = 0.0
        if inject:
            correction = self.curve(theta) - self.threshold
            difference = (-correction if self.bb_polarity else correction) * ring_period
        self.bb_cross = int(difference + offset > 0.0)
