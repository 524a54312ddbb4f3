#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Closed transistor loop with the logic in co-simulation
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import injection, measure, price, spice, tuning  # noqa: E402
from ilcm.characterise import characterise  # noqa: E402
from ilcm.top import SHUNTS, run_top, top_deck  # noqa: E402
from ilcm.cosim import build_cosim, logic_include  # noqa: E402
from ilcm.dcc_search import find_code  # noqa: E402
from ilcm.tuning import tune  # noqa: E402

# ----------------------------------------------------------------------------
# Runs and windows
# ----------------------------------------------------------------------------

STEP_S         = 100e-12     # input phase step
RELEASE_S      = 1.0e-9      # logic reset release, where injection starts
PRESET_S       = 50e-12      # the logic's presets stand by then
SETTLE_S       = 2.4e-9      # settling ahead of each window of the whole loop
WINDOW_CYCLES  = 32          # slip window, input cycles
PHASE_CYCLES   = 16          # phase settling and jitter window, input cycles
PHASE_MAX_S    = 2e-12
POLARITY_MAX_S = 5e-12       # ck0 after the step against its phase before it, plus the step
START_ERROR    = 0.30        # least output phase error at injection start, share of a period
START_AIM      = 0.50        # the whole loop starts the ring at the other lock point
STEPS_A_CYCLE  = 100         # largest time step, as a share of a ring cycle
TRACK_STEP     = 1
PHASE_NODE     = "v(xtop.xcore.c0)"   # stage 0's converter ahead of the output swap

# Runs started in lock
CHECK_CYCLES   = 10          # reference cycles judged, after CHECK_SETTLE of injection
CHECK_SETTLE   = 2
CHECK_STEPS    = 200         # time steps a ring cycle, for jitter
PERIOD_TOL     = 1e-4        # mean output period against a quarter of the input period
SIGN_OFFSET    = 0.005       # presets of the sign runs either side of 4 f_in, share of 4 f_in
SIGN_CYCLES    = 11.5        # input cycles of a sign run after injection starts
SIGN_FROM      = 2           # the strobe whose decision a sign run judges, counted from 1
STROBE_NODE    = "v(xtop.xcore.xbbpd.clk_bb)"
SIGN_STEPS     = 100

# Reference cycles at the loop's own zero, found by bisecting sign runs
ZERO_WIDTH     = 0.001       # bracket left by the bisection, share of 4 f_in
ZERO_PROBES    = 3           # sign-run offsets tried beyond a preset that moved the wrong way

# Sign-off runs no zero search (--zero-search, make loop-zero). It adds four or five sign
# runs and one run of reference cycles to each case, which put CI past its time, and the
# bisected sign runs are judged while the ring still pulls in, so their code is not shown
# to be where tracking holds the ring.

WHOLE_CASE     = "f0p8_d40"  # the whole loop's case in sign-off; ILCM_WHOLE_CASE names another

# Model on the whole loop's step
MODEL_CYCLES   = 24          # input cycles after the step that are compared
MODEL_BEFORE   = 8           # input cycles before the step that set each run's own phase
MODEL_PARTS    = ("curve", "latency")
MODEL_DENSE    = 3           # more curve runs around its unstable zero, where the step lands

# The logic's co-simulation starts every output low at the operating point (d_cosim sets
# its outputs to zero until the logic first runs), so ring_en is low there and the ring
# DAC's current-source biases start at vdd. Fed by a few microamps, pbias was still 0.47 V
# against its settled 0.377 V 16 ns after ring_en rose (hand run at tt), and the ring
# barely ran until about 14 ns of a 100 ns run. Started with only the DAC's biases and
# vtop at their running values, the injected ring's phase still crept by 3 ps over the
# ten cycles of a sign run (integration run at tt). Every run therefore starts the clock
# core from the running state of the tuning run nearest its code, where ring_en is high
# from the start: the state after a start-up that the logic has waited out.
DAC_BIAS_NODES = ("xtop.xcore.xring.xdac.pbias", "xtop.xcore.xring.xdac.pbias_lo",
                  "xtop.xcore.xring.xdac.nbias", "xtop.xcore.xring.vtop")


@dataclass
class Case:
    name: str
    f_in: float
    duty: float
    other_duty: float = 0.5

    @property
    def period(self):
        return 1 / self.f_in

    @property
    def t_inject(self):
        """Injection start: the logic leaves reset with injection on."""
        return RELEASE_S

    @property
    def t_step(self):
        return self.t_inject + SETTLE_S + WINDOW_CYCLES * self.period

    @property
    def t_stop(self):
        return self.t_step + SETTLE_S + WINDOW_CYCLES * self.period


CASES = [Case("f0p8_d40", 0.8e9, 0.40, 0.60), Case("f1p2_d60", 1.2e9, 0.60, 0.40)]


def other_input(case):
    """The case's frequency with its other input duty."""
    return Case(f"{case.name.split('_')[0]}_d{round(case.other_duty * 100)}", case.f_in, case.other_duty, case.duty)


# ----------------------------------------------------------------------------
# Top deck
# ----------------------------------------------------------------------------

def loop_deck(corner, case, logic_file, band, shunt, bias, delay=0.0, stop=None, data=None, steps=STEPS_A_CYCLE):
    """The closed loop with its input step; a stop before the step gives a shorter run without it."""
    # rst_n falls at 2 ps so that the logic runs once and drives its presets from the start;
    # d_cosim holds every output low until the logic first runs, which left ring_en low
    # and vtop collapsing for most of the first nanosecond (integration run at tt)
    drive = (f"Vrst rst_n 0 PWL(0 {{vdd}} 2e-12 {{vdd}} 4e-12 0 {RELEASE_S:.4e} 0 "
             f"{RELEASE_S + 20e-12:.4e} {{vdd}})\n")
    drive += hold_static(Path(logic_file).read_text(), band)
    saves = ["v(src)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(ck_ring4)", PHASE_NODE, STROBE_NODE,
             "v(xtop.pulse)", "v(inj_en)", "v(out_swap)", "v(bb_cross)", "v(bb_polarity)", "i(vdd)"]
    saves += [f"v({node})" for node in DAC_BIAS_NODES]
    saves += [f"v(dac{k})" for k in range(10)]
    stop = stop or case.t_stop
    step_at = case.t_step if stop > case.t_step else None
    # gmin stepping fails on the whole top and only delays source stepping, which converges
    return top_deck(corner, case, f"closed loop {case.name}", drive, stop, step_at,
                    saves, data or f"{case.name}.txt", steps, shunt, STEP_S, start=bias, delay=delay,
                    options="gminsteps=0")


def hold_static(logic, band):
    """The logic's include with ring_en and the band bits held by sources, not driven by the logic.

    The logic holds ring_en high and the band at its preset from its reset on, but d_cosim
    drives every output low until the logic first runs. That switched the ring DAC off for
    about 20 ps, so vtop fell from 0.405 to 0.24 V and the DAC's biases took tens of
    nanoseconds to recover, and it closed every bank switch, so the open plates lost their
    charge and took about 5 ns a time constant to recharge through their resistors: the
    reference cycles at 1.2 GHz read a mean output period 0.016 and 0.040% long
    (integration runs at tt, schematic).
    """
    levels = {"ring_en": "{vdd}"}
    levels.update({f"band{k}": f"{{vdd*{(band >> k) & 1}}}" for k in range(5)})
    sources = []
    for pin, level in levels.items():
        line = f"Rdr_{pin} dr_{pin} {pin} 1k"
        if logic.count(line) != 1:
            raise spice.SpiceError(f"the logic include has {logic.count(line)} lines '{line}', expected 1")
        logic = logic.replace(line, f"Rdr_{pin} dr_{pin} {pin}_logic 1k")
        sources.append(f"Vhold_{pin} {pin} 0 {level}")
    return logic + "\n" + "\n".join(sources) + "\n"


def phase_before(ref, edges, inject, period):
    """Phase of edges against the last input edge before inject."""
    before = ref[ref < inject][-1:]
    if before.size != 1:
        raise measure.MeasureError("no input edge before injection")
    return float(measure.phase(before, edges, period)[0])


def free_phase(case, wave, vdd):
    """Stage 0's phase against the last input edge before injection starts, ring free-running."""
    t = wave["time"]
    enable = injection_edge(wave, vdd, "run")
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ring = measure.crossings(t, wave[PHASE_NODE], vdd / 2, "rise")
    return phase_before(ref, ring, enable, case.period / 4)


def settled_phase(case, wave, vdd, count=4):
    """Stage 0's phase against the input at the end of a run.

    Circular mean of the last count input edges that have a stage 0 edge after them.
    """
    t = wave["time"]
    period = case.period / 4
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ring = measure.crossings(t, wave[PHASE_NODE], vdd / 2, "rise")
    ref = ref[ref < ring[-1]][-count:] if ring.size else ref[:0]
    if ref.size < count:
        raise measure.MeasureError(f"fewer than {count} input edges with a stage 0 edge after")
    return circular_mean(measure.phase(ref, ring, period), period)


def circular_mean(phases, period, weights=None):
    """Mean of phases on a circle of the given period, in [0, period)."""
    angle = np.asarray(phases, dtype=float) * 2 * np.pi / period
    mean = np.average(np.exp(1j * angle), weights=weights)
    return float(np.angle(mean) % (2 * np.pi) * period / (2 * np.pi))


def phase_at(codes, phases, code, period):
    """Phase at code, interpolated between two runs' phases at codes along the shorter arc."""
    (low, high), (first, second) = codes, phases
    if high == low:
        raise measure.MeasureError("two runs at one code")
    share = (code - low) / (high - low)
    arc = wrap(second - first, period)
    return float((first + share * arc) % period)


def input_delay(free, settled, period, aim=0.0):
    """Input delay that puts the free-running ring aim of a period from its settled phase.

    Delaying the input by d lowers every phase against it by d.
    """
    return float((free - settled - aim * period) % period)


def injection_edge(wave, vdd, where):
    """Time at which inj_en rises; it must rise once after the logic has set its presets.

    rst_n is high for the logic's first evaluation at 2 ps, where the preset injection
    shows on inj_en for a few picoseconds until rst_n falls, so edges before PRESET_S
    are left out.
    """
    enable = measure.crossings(wave["time"], wave["v(inj_en)"], vdd / 2, "rise")
    enable = enable[enable > PRESET_S]
    if enable.size != 1:
        raise measure.MeasureError(f"{where}: inj_en rose {enable.size} times, not once")
    return float(enable[0])


def output_edges(wave, vdd, start, stop):
    """Rising edges of the four outputs inside [start, stop)."""
    edges = {}
    for name in ("ck0", "ck90", "ck180", "ck270"):
        found = measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, "rise")
        edges[name] = found[(found >= start) & (found < stop)]
    return edges


def worst_tie(edges):
    """(output, ps) of the largest peak-to-peak time-interval error of the outputs' edges."""
    return measure.worst({name: measure.tie_pp(found) * 1e12 for name, found in edges.items()})


def period_error(edges, period):
    """Largest relative error of the outputs' mean periods against period."""
    return max(abs(measure.mean_period(found) / period - 1) for found in edges.values())


def swaps(wave, vdd, start=0.0, stop=np.inf):
    """Changes of out_swap inside [start, stop)."""
    t = wave["time"]
    found = np.concatenate([measure.crossings(t, wave["v(out_swap)"], vdd / 2, "rise"),
                            measure.crossings(t, wave["v(out_swap)"], vdd / 2, "fall")])
    return int(np.count_nonzero((found >= start) & (found < stop)))


def dac_codes(wave, times, vdd):
    """Ring DAC code that the logic drives at each of times."""
    codes = np.zeros(len(times), dtype=int)
    for k in range(10):
        key = f"v(dac{k})"
        if key not in wave:
            raise measure.MeasureError(f"no {key} in the run")
        codes += (np.interp(times, wave["time"], wave[key]) > vdd / 2).astype(int) << k
    return codes


def core_state(state):
    """The clock core's node voltages from the end state of a tuning run, named as in the top.

    The DAC's bias nodes and vtop must be among them.
    """
    core = {f"xtop.{name}": float(value) for name, value in state.items() if name.startswith("xcore.")}
    missing = [node for node in DAC_BIAS_NODES if node not in core]
    if missing:
        raise measure.MeasureError(f"the tuning run's end state has no {', '.join(missing)}")
    return core


def wrap(delay, period):
    """A delay folded into (-period/2, period/2]."""
    return delay - period * np.ceil(delay / period - 0.5)


# ----------------------------------------------------------------------------
# Sign runs
# ----------------------------------------------------------------------------

def evaluate_sign(case, path, vdd):
    """A short run preset off the code for 4 f_in: its codes, count, phases and lock point.

    The first strobe comes three pulses after injection starts, while the ring is still
    pulling in from its start phase, so its decision is left out: the run is judged on
    the code that the later decisions leave, against the code at the strobe SIGN_FROM.
    """
    wave = measure.read_wrdata(path)
    t = wave["time"]
    enable = injection_edge(wave, vdd, path)
    stop = enable + SIGN_CYCLES * case.period
    if t[-1] < stop:
        raise measure.MeasureError(f"{path}: the run ends at {t[-1] * 1e9:.2f} ns, before its window")
    strobes = measure.crossings(t, wave[STROBE_NODE], vdd / 2, "rise")
    strobes = strobes[strobes > enable]
    # the judged decision reaches the DAC at the next ck_ref4 edge, a strobe period later at most
    if strobes.size < SIGN_FROM or strobes[SIGN_FROM - 1] + 4.25 * case.period > t[-1]:
        raise measure.MeasureError(f"{path}: strobe {SIGN_FROM} and the code change after it do not fit the run")
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ring4 = measure.crossings(t, wave["v(ck_ring4)"], vdd / 2, "rise")
    codes = dac_codes(wave, np.array([enable, strobes[SIGN_FROM - 1], t[-1]]), vdd)
    polarity = np.interp(t[-1], t, wave["v(bb_polarity)"]) > vdd / 2
    return {"preset": int(codes[0]), "judged_from": int(codes[1]), "dac_end": int(codes[2]),
            "slips": measure.cycle_slips(ref, ring4, case.period, enable + case.period, t[-1] - case.period),
            "free": free_phase(case, wave, vdd), "settled": settled_phase(case, wave, vdd),
            "polarity": int(polarity)}


def same_lock_point(signs, period):
    """The fast sign run's settled phase, taken to the slow run's lock point.

    The two lock points lie half an output period apart, and a run that starts at an
    arbitrary phase can pull in to either.
    """
    settled = signs["fast"]["settled"]
    if signs["fast"]["polarity"] != signs["slow"]["polarity"]:
        settled = (settled + period / 2) % period
    return settled


def sign_ok(figures, offset):
    """A preset fast of 4 f_in must fall, one slow of it must rise, without a slip."""
    move = figures["dac_end"] - figures["judged_from"]
    return int(figures["slips"] == 0 and (move < 0 if offset > 0 else move > 0))


# ----------------------------------------------------------------------------
# Reference cycles
# ----------------------------------------------------------------------------

def evaluate_check(case, path, vdd):
    """Count, jitter, period and power of a run started in lock.

    The window opens CHECK_SETTLE input cycles after injection starts and holds
    CHECK_CYCLES input cycles, so it spans two strobes and both skip parities.
    """
    wave = measure.read_wrdata(path)
    t = wave["time"]
    enable = injection_edge(wave, vdd, path)
    start = enable + CHECK_SETTLE * case.period
    stop = start + CHECK_CYCLES * case.period
    if t[-1] < stop + case.period / 4:
        raise measure.MeasureError(f"{path}: the run ends at {t[-1] * 1e9:.2f} ns, before its window")
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ring4 = measure.crossings(t, wave["v(ck_ring4)"], vdd / 2, "rise")
    edges = output_edges(wave, vdd, start, stop)
    figures = {"slips": measure.cycle_slips(ref, ring4, case.period, start, stop),
               "period_error": period_error(edges, case.period / 4),
               "swaps": swaps(wave, vdd, start, stop)}
    figures["dj_name"], figures["dj_pp_ps"] = worst_tie(edges)
    codes = dac_codes(wave, np.array([enable, stop]), vdd)
    figures["dac_start"], figures["dac_end"] = int(codes[0]), int(codes[1])
    figures["power_mw"] = measure.mean_power(t, -wave["i(vdd)"], vdd, start, stop) * 1e3
    figures["check_ok"] = int(figures["slips"] == 0 and figures["swaps"] == 0
                              and figures["period_error"] <= PERIOD_TOL)
    return figures


def direction(figures):
    """+1 where a sign run's code rose after its judged strobe, -1 where it fell, 0 where it held."""
    return int(np.sign(figures["dac_end"] - figures["judged_from"]))


def find_zero(known, probe, offset, width, lowest=0, highest=1023, probes=ZERO_PROBES):
    """(low, high) codes around the sign runs' change of direction, or None where none is found.

    known maps codes to directions already run; probe(code) runs a sign run there and
    returns its direction. Below the zero the code rises and above it falls. A bracket
    that the presets leave open is closed with probes offset further out, and the
    bisection stops at width codes.
    """
    known = dict(known)

    def rising():
        return [code for code, way in known.items() if way > 0]

    def falling():
        return [code for code, way in known.items() if way < 0]

    held = [code for code, way in known.items() if way == 0]
    if held:
        return min(held), min(held)
    for _ in range(probes):
        if rising() and falling():
            break
        if not rising():
            code = max(lowest, min(known) - offset)
        else:
            code = min(highest, max(known) + offset)
        if code in known:
            return None
        known[code] = probe(code)
        if known[code] == 0:
            return code, code
    if not (rising() and falling()) or max(rising()) > min(falling()):
        return None
    low, high = max(rising()), min(falling())
    while high - low > width:
        middle = (low + high) // 2
        way = probe(middle)
        if way == 0:
            return middle, middle
        if way > 0:
            low = middle
        else:
            high = middle
    return low, high


# ----------------------------------------------------------------------------
# Whole loop
# ----------------------------------------------------------------------------

def evaluate(case, path, vdd):
    """Lock of the whole loop after the preset phase error and after the step."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    half = vdd / 2
    ref = measure.crossings(t, wave["v(src)"], half, "rise")
    ring4 = measure.crossings(t, wave["v(ck_ring4)"], half, "rise")
    ck0 = measure.crossings(t, wave["v(ck0)"], half, "rise")
    enable = injection_edge(wave, vdd, path)
    if enable > case.t_inject + case.period:
        raise measure.MeasureError(f"injection started at {enable * 1e9:.2f} ns, "
                                   f"after the planned {case.t_inject * 1e9:.2f} ns")

    out_period = case.period / 4
    windows = {
        "lock": (case.t_step - WINDOW_CYCLES * case.period, case.t_step),
        # every input edge of a window needs a ring/4 edge after it inside the run
        "relock": (case.t_stop - (WINDOW_CYCLES + 1) * case.period, case.t_stop - case.period),
    }
    figures = {"inject_ns": enable * 1e9}
    for label, (start, stop) in windows.items():
        figures[f"{label}_slips"] = measure.cycle_slips(ref, ring4, case.period, start, stop)
        inside = ref[(ref >= start) & (ref < stop - out_period)]
        phases = measure.phase(inside, ck0, out_period)
        figures[f"{label}_phase_ps"] = circular_mean(phases[-PHASE_CYCLES:], out_period) * 1e12
        figures[f"{label}_drift_ps"] = measure.phase_drift(inside, ck0, out_period, PHASE_CYCLES) * 1e12

    # phase error at injection start, against the point that ck0 settles at as presented
    start_phase = phase_before(ref, ck0, enable, out_period)
    settled = figures["lock_phase_ps"] * 1e-12
    figures["start_error_pct"] = float(wrap(start_phase - settled, out_period) / out_period * 100)

    # The phase is taken against the input edges, which moved by the step, so ck0
    # that kept its place against ck_in reads the same phase after the step.
    figures["step_move_ps"] = float(wrap(figures["relock_phase_ps"] - figures["lock_phase_ps"],
                                         out_period * 1e12))
    jitter_start = case.t_step - PHASE_CYCLES * case.period
    edges = output_edges(wave, vdd, jitter_start, case.t_step)
    figures["swaps"] = swaps(wave, vdd)
    figures["jitter_swaps"] = swaps(wave, vdd, jitter_start, case.t_step)
    figures["period_error"] = period_error(edges, out_period)
    figures["dj_name"], figures["dj_pp_ps"] = worst_tie(edges)

    # a run that started nearer its lock point than the test asks for has not shown lock
    figures["start_ok"] = int(abs(figures["start_error_pct"]) >= START_ERROR * 100)
    figures["locked"] = int(all(figures[f"{label}_slips"] == 0 for label in windows)
                            and all(figures[f"{label}_drift_ps"] < PHASE_MAX_S * 1e12 for label in windows)
                            and abs(figures["step_move_ps"]) <= POLARITY_MAX_S * 1e12
                            and figures["start_ok"] == 1)
    return figures


def jitter_figure(results, kind=None):
    """dj_pp_ps over every run started in lock and the whole loop's window, or over the runs of one
    kind alone; None where a count or period did not hold or no run of the kind was made.
    """
    values = []
    for figures in results.values():
        for check in figures["checks"]:
            if kind is not None and check.get("kind", "reference") != kind:
                continue
            if check["slips"] != 0 or check["period_error"] > PERIOD_TOL:
                return None
            values.append(check["dj_pp_ps"])
        whole = figures.get("whole")
        if whole and kind is None:
            if whole["lock_slips"] != 0 or whole["period_error"] > PERIOD_TOL or whole["jitter_swaps"] != 0:
                return None
            values.append(whole["dj_pp_ps"])
    return max(values) if values else None


# ----------------------------------------------------------------------------
# Model on the same step
# ----------------------------------------------------------------------------
# The ring's phase is read at ck_ring4 in both runs, because ck_ring4 comes from the
# ring's dummy converters ahead of out_swap, and the model's ring4 edges are the same
# clock. The model takes the RTL's codes from the transistor run at each ck_ref4 edge.

def step_response(inputs, ring4, step_at, period, before=MODEL_BEFORE, after=MODEL_CYCLES):
    """Ring phase against each input rising edge after the step, less its mean over the edges before (s)."""
    inputs = np.asarray(inputs, dtype=float)
    later = inputs[inputs >= step_at][:after]
    if later.size < after:
        raise measure.MeasureError(f"{later.size} input edges after the step, need {after}")
    settled = ring_before(inputs, ring4, step_at, period, before)
    return np.array([wrap(value - settled, period) for value in measure.phase(later, ring4, period)])


def ring_before(inputs, ring4, step_at, period, before=MODEL_BEFORE):
    """Mean ring phase against the input rising edges ahead of the step (s)."""
    inputs = np.asarray(inputs, dtype=float)
    earlier = inputs[inputs < step_at][-before:]
    if earlier.size < before:
        raise measure.MeasureError(f"{earlier.size} input edges before the step, need {before}")
    return circular_mean(measure.phase(earlier, ring4, period), period)


def model_error(transistor, model, step):
    """Largest difference of two step responses as a share of the step (%)."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise measure.MeasureError(f"responses of {transistor.size} and {model.size} edges do not pair up")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))) or step == 0:
        raise measure.MeasureError("a response holds NaN or infinity, or the step is zero")
    return float(np.max(np.abs(transistor - model)) / abs(step) * 100)


def moved_from(case):
    """A time that every input crossing moved by the step follows, and every other precedes.

    A rise at the step time crosses mid-level half an edge later, or half an edge and
    the step later once moved.
    """
    return case.t_step + STEP_S / 2


def model_codes(wave, times, vdd, band, dcc):
    """The RTL's codes at each of times, read from the transistor run.

    The loop deck does not save bb_sel, which the logic's preset start raises with inj_en.
    """
    dac = dac_codes(wave, times, vdd)
    levels = {name: (np.interp(times, wave["time"], wave[f"v({name})"]) > vdd / 2).astype(int)
              for name in ("inj_en", "out_swap")}
    return [{"band": band, "dac": int(dac[k]), "dcc_code": dcc, "dcc_chop": 0, "dcc_trim": 16, "bb_trim": 16,
             "inj_en": int(levels["inj_en"][k]), "ring_en": 1, "bb_sel": int(levels["inj_en"][k]),
             "out_swap": int(levels["out_swap"][k])} for k in range(len(times))]


@dataclass
class Grid:
    """The transistor run's ck_ref4 periods, in input crossings (rises and falls in time order)."""
    crossings: np.ndarray
    zero: int           # a crossing that starts a period skipping slot 3, the last before the step
    delay: float        # slot-0 pulse centre less its crossing (s)
    falls: bool         # slot 0 follows a falling input edge


def strobe_grid(wave, vdd, before):
    """The ck_ref4 periods of the transistor run, read from the pulses that bb_gate skipped.

    bb_gate skips slot 3 of one period and slot 4 of the next, so a skip that another
    follows nine crossings later is a slot 3, and its period starts three crossings
    earlier. Each pulse belongs to the last input crossing ahead of it.
    """
    t = wave["time"]
    rises = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    falls = measure.crossings(t, wave["v(src)"], vdd / 2, "fall")
    crossings = np.sort(np.concatenate([rises, falls]))
    centres = injection.pulse_centres(wave, vdd)
    source = np.searchsorted(crossings, centres) - 1
    if centres.size < 32 or source[0] < 0 or np.any(np.diff(source) < 1):
        raise measure.MeasureError(f"{centres.size} injection pulses do not pair with the input crossings")

    # skipped slots ahead of the step
    skipped = np.setdiff1d(np.arange(source[0], source[-1]), source)
    skipped = skipped[crossings[skipped] < before]
    threes = skipped[:-1][np.diff(skipped) == 9]
    if threes.size == 0:
        raise measure.MeasureError("no skipped pulse ahead of the step shows bb_gate's slot 3")
    zero = int(threes[-1] - 3)
    slot_zero = np.isin(source, np.arange(zero % 8, crossings.size, 8))
    delay = float(np.median(centres[slot_zero] - crossings[source[slot_zero]]))
    return Grid(crossings, zero, delay, bool(np.isin(crossings[zero], falls)))


def model_run(params, case, wave, vdd, band, dcc, start_error):
    """The model through the whole loop's run and its step, on the transistor run's ck_ref4 periods.

    The model's periods start at the transistor run's slot-0 pulses and skip the same
    slots, and the step moves the model's pulses from the first one that follows a moved
    input crossing. Where slot 0 follows a falling edge, the model's input duty is
    mirrored so that its corrected duty is one less the corrected duty of the rising
    edges (the comparison does not use dcc_cmp). The ring starts start_error (share of
    a ring cycle) from the model's lock point, as the transistor ring starts from its
    settled phase, and the ring divider is set so that ck_ring4 stands at the transistor
    run's phase ahead of the step. Both runs then read their rings at the same instants.
    Returns the model's ck_ring4 edges.
    """
    from model.analog import Analog
    from model.phase_map import Curve

    grid = strobe_grid(wave, vdd, moved_from(case))
    moved = int(np.flatnonzero(grid.crossings >= moved_from(case))[0])
    duty = case.duty
    if grid.falls:
        duty = 1 - case.duty - 2 * (dcc - params.dcc_centre_code) * params.dcc_step_s * case.f_in
    starts = np.arange(grid.zero % 8, grid.crossings.size, 8)
    refs = grid.crossings[starts] + grid.delay
    keep = refs < wave["time"][-1] - 4 * case.period
    starts, refs = starts[keep], refs[keep]
    codes = model_codes(wave, refs + 0.05 * case.period, vdd, band, dcc)

    # an even count of clocked periods ahead of the slot-3 period
    ahead = int(np.flatnonzero(starts == grid.zero)[0])
    if sum(c["bb_sel"] for c in codes[:ahead]) % 2:
        cut = [c["bb_sel"] for c in codes].index(1) + 1
        starts, refs, codes = starts[cut:], refs[cut:], codes[cut:]
    stepped = int(np.flatnonzero(starts <= moved)[-1])
    slot = int(moved - starts[stepped])

    def ring4(divider):
        analog = Analog(params, case.f_in, duty=duty, seed=1, divider_phase=divider,
                        ring_phase=Curve.of(params).zero + start_error / 100)
        edges, now = [], refs[0]
        for k, period_codes in enumerate(codes):
            if k == stepped:
                analog.set_input(phase_step_s=STEP_S, from_slot=slot)
            sense = analog.step(now, period_codes)
            edges += list(sense.ring4_edges)
            now += sense.period_s
        return np.array(edges)

    # the divider that puts ck_ring4 at the transistor run's phase
    inputs = measure.crossings(wave["time"], wave["v(src)"], vdd / 2, "rise")
    step_at = inputs[inputs >= moved_from(case)][0]
    transistor = measure.crossings(wave["time"], wave["v(ck_ring4)"], vdd / 2, "rise")
    first = ring4(0.0)
    late = (ring_before(inputs, transistor, step_at, case.period)
            - ring_before(inputs, first, step_at, case.period)) % case.period
    return ring4(float(late * 4 * case.f_in % 4.0))


def model_comparison(params, case, path, vdd, band, dcc, start_error):
    """model_error_pct of the whole loop's step, and both responses, read against the transistor run's input."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    inputs = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ring4 = measure.crossings(t, wave["v(ck_ring4)"], vdd / 2, "rise")
    first_moved = inputs[inputs >= moved_from(case)][0]
    transistor = step_response(inputs, ring4, first_moved, case.period)
    model = step_response(inputs, model_run(params, case, wave, vdd, band, dcc, start_error), first_moved,
                          case.period)
    return model_error(transistor, model, STEP_S), transistor, model


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run_case(corner, case, whole, twins=None, extras=True, zero_search=False):
    """Sign runs, reference cycles and, where whole, the whole loop of one case.

    extras adds the reference cycles with the other input duty, and zero_search the
    reference cycles at the loop's own zero.
    """
    work = corner.folder / case.name
    target = 4 * case.f_in
    states = {}
    band, dac_target, table = tune(corner, work / "tune", target, spice.JOBS, states)
    gain = (table[band, 1023] - table[band, 0]) / 1023 / target
    search = find_code(case.duty, case.f_in / 1e9, [f'.include "{corner.header}"'],
                       [f'.include "{corner.netlist}"'], work / "dcc", vdd=corner.vdd)
    dcc = search.code
    other = other_input(case)
    if extras:
        dcc_other = find_code(other.duty, other.f_in / 1e9, [f'.include "{corner.header}"'],
                              [f'.include "{corner.netlist}"'], work / "dcc_other", vdd=corner.vdd).code
    nearest = min((key for key in states if key[0] == band), key=lambda key: abs(key[1] - dac_target))
    bias = core_state(states[nearest])
    params = None
    if whole:
        # the model's parameters at this case, started from the tuning runs made above
        known = {key: tuning.Point(key[0], key[1], hz / 1e9, float("nan"), 0.0, states[key])
                 for key, hz in table.items() if key in states}
        params = characterise([f'.include "{corner.header}"'], [f'.include "{corner.netlist}"'], corner,
                              work / "charac", parts=MODEL_PARTS, f_in_hz=case.f_in, known=known,
                              run=f"loop bench at {corner.name}", dense=MODEL_DENSE)
        (work / "params.json").write_text(params.to_json())
    print(f"# {case.name} band {band} dac for 4 f_in {dac_target} dcc {dcc}; core state of tuning point "
          f"{nearest}: " + " ".join(f"{node.split('.')[-1]} {bias[node]:.4f} V" for node in DAC_BIAS_NODES),
          flush=True)

    def logic(name, preset, swap=0, code=dcc):
        library = build_cosim(work / name, {"PRESET_BAND": band, "PRESET_DAC": preset, "PRESET_DCC": code,
                                            "TRACK_STEP": TRACK_STEP, "ACQ_STEP": TRACK_STEP, "INJ_DELAY": 1,
                                            "START_LOCKED": 1, "PRESET_SWAP": swap})
        return logic_include(library, work / name / "logic.inc")

    def run(name, deck):
        count, points, minutes = price.cpu_minutes(deck(SHUNTS[0]))
        print(f"# {case.name} {name}: {count} transistors, {points:.0f} time points, "
              f"priced at {minutes:.1f} CPU minutes", flush=True)
        run_top(deck, work, name)
        return work / f"{name}.txt"

    # sign runs either side of the code for 4 f_in
    offset = int(round(SIGN_OFFSET / gain))
    presets = {"slow": int(np.clip(dac_target - offset, 0, 1023)), "fast": int(np.clip(dac_target + offset, 0, 1023))}
    stop = RELEASE_S + (SIGN_CYCLES + 0.5) * case.period
    period = case.period / 4
    codes = (presets["slow"], presets["fast"])

    def sign_runs(suffix, signed, code):
        libraries = {side: logic(f"logic_{side}{suffix}", preset, code=code) for side, preset in presets.items()}
        with ThreadPoolExecutor(max_workers=2) as pool:
            paths = {side: pool.submit(run, f"sign_{side}{suffix}",
                                       lambda shunt, side=side: loop_deck(corner, signed, libraries[side], band, shunt,
                                                                          bias, stop=stop,
                                                                          data=f"sign_{side}{suffix}.txt",
                                                                          steps=SIGN_STEPS))
                     for side in presets}
            signs = {side: evaluate_sign(signed, future.result(), corner.vdd) for side, future in paths.items()}
        print(f"# {case.name} sign runs with {signed.duty:.0%} input: " + " ".join(
            f"{side} {sign['preset']}->{sign['judged_from']}->{sign['dac_end']} slips {sign['slips']}"
            for side, sign in signs.items()) + f"; lock point {signs['slow']['polarity']}", flush=True)
        return signs

    def start_at(signs, dac):
        """Input delay that starts the ring at its settled phase at code dac, between the sign runs."""
        free = phase_at(codes, (signs["slow"]["free"], signs["fast"]["free"]), dac, period)
        settled = phase_at(codes, (signs["slow"]["settled"], same_lock_point(signs, period)), dac, period)
        return free, settled

    # The later runs start at the code for 4 f_in, which the injection bench puts 0.06 to
    # 0.11% from the zero-correction point at tt, ss and ff; the detector's own zero needs
    # the replica detector's copies. Phases at that code lie midway between the sign runs.
    signs = sign_runs("", case, dcc)
    dac = dac_target
    free, settled = start_at(signs, dac)
    swap = signs["slow"]["polarity"]
    figures = {"band": band, "dac": dac, "dcc": dcc,
               "sign_ok": min(sign_ok(signs["fast"], +SIGN_OFFSET), sign_ok(signs["slow"], -SIGN_OFFSET))}

    # reference cycles at that code, and the whole loop half a period from its settled phase
    library = logic("logic", dac, swap)
    check_delay = input_delay(free, settled, period)
    check_stop = RELEASE_S + (CHECK_SETTLE + CHECK_CYCLES + 0.5) * case.period
    runs = {}
    if extras:
        # the other duty's sign runs go on beside the zero search
        with ThreadPoolExecutor(max_workers=1) as beside:
            duty_future = beside.submit(sign_runs, "_duty", other, dcc_other)
            bracket = None
            if zero_search:
                # The loop's zero: sign runs bisected to where their decisions change direction,
                # then reference cycles started there with tracking on, as the loop holds it.
                directions = {sign["preset"]: direction(sign) for sign in signs.values()}
                probed = dict(signs)

                def probe(code):
                    name = f"zero_{code}"
                    library = logic(f"logic_{name}", code)
                    path = run(f"sign_{name}", lambda shunt: loop_deck(corner, case, library, band, shunt, bias,
                                                                       stop=stop, data=f"sign_{name}.txt",
                                                                       steps=SIGN_STEPS))
                    sign = probed[name] = evaluate_sign(case, path, corner.vdd)
                    print(f"# {case.name} zero search at {code}: {sign['judged_from']}->{sign['dac_end']} "
                          f"slips {sign['slips']}", flush=True)
                    return direction(sign)

                bracket = find_zero(directions, probe, offset, max(1, int(round(ZERO_WIDTH / gain))))
            duty_signs = duty_future.result()
        figures["zero_found"] = int(bracket is not None)
        if bracket is not None:
            zero_dac = int(round(sum(bracket) / 2))
            # phases from the two sign runs nearest the zero
            runs_by_code = sorted(probed.values(), key=lambda sign: abs(sign["preset"] - zero_dac))[:2]
            near = {"slow": min(runs_by_code, key=lambda sign: sign["preset"]),
                    "fast": max(runs_by_code, key=lambda sign: sign["preset"])}
            near_codes = (near["slow"]["preset"], near["fast"]["preset"])
            base = signs["slow"]["polarity"]
            lifted = [sign["settled"] if sign["polarity"] == base else (sign["settled"] + period / 2) % period
                      for sign in near.values()]
            zero_free = (phase_at(near_codes, (near["slow"]["free"], near["fast"]["free"]), zero_dac, period)
                         if near_codes[0] != near_codes[1] else near["slow"]["free"])
            zero_settled = (phase_at(near_codes, tuple(lifted), zero_dac, period)
                            if near_codes[0] != near_codes[1] else lifted[0])
            zero_delay = input_delay(zero_free, zero_settled, period)
            zero_library = logic("logic_zero", zero_dac, swap)
            runs["zero"] = lambda shunt: loop_deck(corner, case, zero_library, band, shunt, bias, zero_delay,
                                                   check_stop, "zero.txt", CHECK_STEPS)
        elif zero_search:
            print(f"# {case.name} zero search: no change of direction within {ZERO_PROBES} offsets of "
                  f"{SIGN_OFFSET:.1%} beyond the presets", flush=True)

        # the corrector moves the injection instants with its code, so the other duty
        # takes its phases from sign runs of its own
        duty_delay = input_delay(*start_at(duty_signs, dac), period)
        duty_library = logic("logic_duty", dac, duty_signs["slow"]["polarity"], code=dcc_other)
        runs["check_duty"] = lambda shunt: loop_deck(corner, other, duty_library, band, shunt, bias, duty_delay,
                                                     check_stop, "check_duty.txt", CHECK_STEPS)
    if whole:
        whole_delay = input_delay(free, settled, period, START_AIM)
        runs[case.name] = lambda shunt: loop_deck(corner, case, library, band, shunt, bias, whole_delay)
    runs["check"] = lambda shunt: loop_deck(corner, case, library, band, shunt, bias, check_delay,
                                            check_stop, "check.txt", CHECK_STEPS)
    # Twins run the reference-cycle deck as altered by a tool, such as the power split's
    # deck with a supply for each block, and write their own data files.
    for name, alter in (twins or {}).items():
        runs[name] = lambda shunt, alter=alter: alter(runs["check"](shunt))
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(run, name, deck) for name, deck in runs.items()}
        for future in done.values():
            future.result()
    check = evaluate_check(case, work / "check.txt", corner.vdd)
    figures["checks"] = [check]
    keys = ("slips", "swaps", "period_error", "dj_name", "dj_pp_ps", "dac_start", "dac_end", "power_mw", "check_ok")
    print(f"# {case.name} reference cycles: input delayed {check_delay * 1e12:.1f} ps, " +
          " ".join(f"{key} {check[key]}" for key in keys), flush=True)
    if extras:
        duty_check = dict(evaluate_check(other, work / "check_duty.txt", corner.vdd), kind="duty")
        print(f"# {case.name} reference cycles with {other.duty:.0%} input (dcc {dcc_other}): " +
              " ".join(f"{key} {duty_check[key]}" for key in keys), flush=True)
        figures["checks"].append(duty_check)
        if "zero" in runs:
            zero = dict(evaluate_check(case, work / "zero.txt", corner.vdd), kind="zero", zero_code=zero_dac)
            zero["zero_pct"] = (zero_dac - dac_target) * gain * 100
            print(f"# {case.name} reference cycles at the loop's zero, code {zero_dac} (bracket {bracket[0]} to "
                  f"{bracket[1]}), {zero['zero_pct']:+.3f}% of 4 f_in from the tuning deck's code: " +
                  " ".join(f"{key} {zero[key]}" for key in keys), flush=True)
            figures["checks"].append(zero)
    if whole:
        figures["whole"] = evaluate(case, work / f"{case.name}.txt", corner.vdd)
        print(f"# {case.name} whole loop: input delayed {whole_delay * 1e12:.1f} ps, " +
              " ".join(f"{key} {value}" for key, value in figures["whole"].items()), flush=True)
        error, transistor, model = model_comparison(params, case, work / f"{case.name}.txt", corner.vdd, band, dcc,
                                                    figures["whole"]["start_error_pct"])
        figures["model_error_pct"] = error
        print(f"# {case.name} ring phase after the step, ps (transistor / model): " +
              " ".join(f"{a * 1e12:+.1f}/{b * 1e12:+.1f}" for a, b in zip(transistor, model)), flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Closed transistor loop at the corner that signoff lays")
    parser.add_argument("cases", nargs="*", help="case names (all when none)")
    parser.add_argument("--zero-search", action="store_true",
                        help="add reference cycles at the code where bisected sign runs change direction")
    parser.add_argument("--doubled-wires", action="store_true",
                        help="measure at a wire factor other than 1 instead of printing the note")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    if corner.wire != 1 and not options.doubled_wires:
        print(f"# loop bench at wire = {corner.wire:g}: the figure is measured outside CI by make loop-wires2x "
              "and recorded in the wire study, doc/wires.rst, so this run prints no figure (lock_wires2x, "
              "deterministic_jitter_wires2x, power_wires2x, model_agreement_wires2x)")
        return
    chosen = [case for case in CASES if not options.cases or case.name in options.cases]
    whole_case = os.environ.get("ILCM_WHOLE_CASE", WHOLE_CASE)
    search = options.zero_search
    start_wall = time.time()
    results = {}

    try:
        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            futures = {case.name: pool.submit(run_case, corner, case, case.name == whole_case,
                                              zero_search=search) for case in chosen}
            done, _ = wait(futures.values(), return_when=FIRST_EXCEPTION)
            failed = [future for future in done if future.exception() is not None]
            if failed:
                # the bench's figures are lost, so the other case stops too
                spice.stop_runs()
                raise failed[0].exception()
            for name, future in futures.items():
                results[name] = future.result()
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()
        print(f"# wall minutes {(time.time() - start_wall) / 60:.2f}", flush=True)

    # figures for signoff
    checks_ok = all(check["check_ok"] for r in results.values() for check in r["checks"])
    signs_ok = all(r["sign_ok"] for r in results.values())
    print(f"# reference cycles pass {int(checks_ok)}, sign runs pass {int(signs_ok)}")
    jitter = jitter_figure(results)
    if jitter is None:
        print("# dj_pp_ps not printed: a run lost count or its mean output period missed a quarter "
              f"of the input period by more than {PERIOD_TOL:.0e}")
    else:
        print(f"dj_pp_ps = {jitter:.3f}")
    for kind, name, runs in (("zero", "dj_zero_pp_ps", "the reference cycles at the loop's zero"),
                             ("duty", "dj_duty_pp_ps", "the reference cycles with the other input duty")):
        part = jitter_figure(results, kind)
        if kind == "zero" and not search:
            print(f"# {name} not printed: the bench has no read of the code where tracking holds the ring; "
                  f"make loop-zero CORNER={corner.name} runs reference cycles at the code where bisected sign "
                  "runs change direction")
            continue
        if kind == "zero" and not all(r.get("zero_found") for r in results.values()):
            part = None
        if part is None:
            print(f"# {name} not printed: {runs} are missing, lost count or missed the mean period by more "
                  f"than {PERIOD_TOL:.0e}")
        else:
            print(f"# {name}: {runs}, the worst case")
            print(f"{name} = {part:.3f}")
    wholes = [r["whole"] for r in results.values() if "whole" in r]
    if wholes:
        print(f"locked = {int(all(w['locked'] for w in wholes) and checks_ok and signs_ok)}")
    else:
        print(f"# locked: not printed, no case here runs the whole loop ({whole_case})")
    if "f1p2_d60" in results:
        print(f"power_mw = {results['f1p2_d60']['checks'][0]['power_mw']:.3f}")
    errors = [r["model_error_pct"] for r in results.values() if "model_error_pct" in r]
    if errors:
        print(f"# model_error_pct: ring phase after the 100 ps step over {MODEL_CYCLES} input cycles, "
              "schematic against the model")
        print(f"model_error_pct = {max(errors):.2f}")


if __name__ == "__main__":
    main()
