#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Closed transistor loop with the logic in co-simulation
# ----------------------------------------------------------------------------

import os
import resource
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, spice  # noqa: E402
from ilcm.top import CROSS_NODES, STROBE_NODE, run_top, static_drive, strobe_leads, top_deck  # noqa: E402
from ilcm.cosim import build_cosim, logic_include  # noqa: E402
from ilcm.dcc_search import find_code  # noqa: E402
from ilcm.tuning import tune  # noqa: E402

# ----------------------------------------------------------------------------
# Runs and windows
# ----------------------------------------------------------------------------

STEP_S         = 100e-12     # input phase step
RESET_S        = 0.2e-9      # logic reset while the ring starts
START_CYCLES   = 12          # latest injection start, input cycles after reset release
SETTLE_S       = 2.4e-9      # settling ahead of each window
WINDOW_CYCLES  = 32          # slip and jitter window, input cycles
PHASE_CYCLES   = 16          # phase settling window, input cycles
PHASE_MAX_S    = 2e-12
POLARITY_MAX_S = 5e-12       # ck0 after the step against its phase before it, plus the step
START_ERROR    = 0.30        # least output phase error at injection start, share of a period
START_AIM      = 0.50        # the input is delayed so that the ring starts at the other lock point
STEPS_A_CYCLE  = 100         # largest time step, as a share of a ring cycle
TRACK_STEP     = 1
INJ_DELAY      = 1

# detector zero search, tracking frozen
ZERO_DETUNING  = (-0.005, 0.0125, 0.03)   # coarse round: free-running error against 4 f_in
ZERO_FINE      = (-0.0025, 0.0, 0.0025)   # fine round: error against the coarse round's zero
ZERO_START_S   = 3e-9        # injection and strobes start once the DAC has settled
ZERO_STROBES   = 4           # strobes read after the first two, both skip parities

# The logic's co-simulation starts every output low at the operating point (d_cosim sets
# its outputs to zero until the logic first runs), so ring_en is low there and the ring
# DAC's current-source biases start at vdd. Fed by a few microamps, pbias was still 0.47 V
# against its settled 0.377 V 16 ns after ring_en rose (hand run at tt), and the ring
# barely ran until about 14 ns of a 100 ns run. The loop deck therefore starts these nodes at their enabled values, read
# at the end of the detector-zero runs at the same corner, where ring_en is high from
# the start: the state after a start-up that the logic has waited out.
DAC_BIAS_NODES = ("xtop.xcore.xring.xdac.pbias", "xtop.xcore.xring.xdac.pbias_lo",
                  "xtop.xcore.xring.xdac.nbias")

JOBS = int(os.environ.get("ILCM_JOBS", "4"))


@dataclass
class Case:
    name: str
    f_in: float
    duty: float

    @property
    def period(self):
        return 1 / self.f_in

    @property
    def t_inject(self):
        """Latest injection start: the logic's reset synchroniser and INJ_DELAY take three ck_ref4 edges."""
        return RESET_S + START_CYCLES * self.period

    @property
    def t_step(self):
        return self.t_inject + SETTLE_S + WINDOW_CYCLES * self.period

    @property
    def t_stop(self):
        return self.t_step + SETTLE_S + WINDOW_CYCLES * self.period


CASES = [Case("f0p8_d40", 0.8e9, 0.40), Case("f1p2_d60", 1.2e9, 0.60)]


# ----------------------------------------------------------------------------
# Top deck
# ----------------------------------------------------------------------------

def loop_deck(corner, case, logic_file, shunt, bias, delay=0.0, stop=None, data=None):
    """The closed loop; stop and data shorten the run for the start-phase run."""
    drive = f"Vrst rst_n 0 PWL(0 0 {RESET_S:.4e} 0 {RESET_S + 20e-12:.4e} {{vdd}})\n"
    drive += Path(logic_file).read_text()
    saves = ["v(src)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(ck_ring4)",
             "v(xtop.pulse)", "v(inj_en)", "v(out_swap)", "i(vdd)", "v(xtop.xcore.xring.vtop)"]
    saves += [f"v({node})" for node in DAC_BIAS_NODES]
    return top_deck(corner, case, f"closed loop {case.name}", drive, stop or case.t_stop, case.t_step,
                    saves, data or f"{case.name}.txt", STEPS_A_CYCLE, shunt, STEP_S, start=bias, delay=delay)


def free_phase(case, path, vdd):
    """ck0 phase against the last input edge before injection starts, ring free-running."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    enable = measure.crossings(t, wave["v(inj_en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise measure.MeasureError(f"{path}: inj_en rose {enable.size} times, not once")
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ck0 = measure.crossings(t, wave["v(ck0)"], vdd / 2, "rise")
    return phase_before(ref, ck0, enable[0], case.period / 4)


def phase_before(ref, ck0, inject, period):
    """ck0 phase against the last input edge before inject."""
    before = ref[ref < inject][-1:]
    if before.size != 1:
        raise measure.MeasureError("no input edge before injection")
    return float(measure.phase(before, ck0, period)[0])


def input_delay(free, settled, period):
    """Input delay that puts the free-running ring START_AIM of a period from its settled phase.

    Delaying the input by d lowers every phase against it by d.
    """
    return float((free - settled - START_AIM * period) % period)


# ----------------------------------------------------------------------------
# Detector zero
# ----------------------------------------------------------------------------

def zero_stop(case):
    return ZERO_START_S + (3 + ZERO_STROBES) * 4 * case.period + 2 * case.period


def zero_deck(corner, case, band, dac, dcc, name, shunt):
    saves = ["v(src)", f"v({STROBE_NODE})", f"v({CROSS_NODES[0]})", f"v({CROSS_NODES[1]})",
             "v(bb_cross)", "v(bb_polarity)", "v(ck0)"] + [f"v({node})" for node in DAC_BIAS_NODES]
    drive = static_drive(case, band, dac, dcc, ZERO_START_S)
    return top_deck(corner, case, f"detector zero {case.name} dac {dac}", drive, zero_stop(case), None,
                    saves, f"{name}.txt", STEPS_A_CYCLE, shunt)


def decision_threshold(leads, decisions):
    """Lead at which the comparators change their decision, from strobes of both kinds.

    Early strobes have the larger leads. The threshold is the midpoint between the largest
    lead decided late and the smallest lead decided early.
    """
    leads = np.asarray(leads, dtype=float)
    decisions = np.asarray(decisions)
    if leads.size != decisions.size or leads.size == 0:
        raise measure.MeasureError("leads and decisions must pair up")
    early, late = leads[decisions == 1], leads[decisions == 0]
    if early.size == 0 or late.size == 0:
        kind = "early" if late.size == 0 else "late"
        raise measure.MeasureError(f"the detector decided {kind} at every strobe, so its zero lies "
                                   "outside the searched detunings")
    return (late.max() + early.min()) / 2


def detector_zero(codes, mean_leads, threshold):
    """DAC code where the mean lead reaches the decision threshold, on a line through (code, lead)."""
    codes = np.asarray(codes, dtype=float)
    mean_leads = np.asarray(mean_leads, dtype=float)
    if codes.size < 2 or codes.size != mean_leads.size:
        raise measure.MeasureError("the zero search needs two or more (code, lead) pairs")
    slope, offset = np.polyfit(codes, mean_leads, 1)
    if not slope > 0:
        raise measure.MeasureError(f"the lead does not grow with the DAC code (slope {slope:.3g} s a code)")
    return (threshold - offset) / slope


def find_zero(corner, case, folder, band, dac_target, gain, dcc, jobs):
    """Detector zero at this corner from frozen runs around four times the input.

    A coarse round brackets the zero; a fine round around its estimate narrows the
    decision threshold and gives the local slope of the lead against the code.
    """

    def one(code):
        name = f"zero_d{code}"
        run_top(lambda shunt: zero_deck(corner, case, band, code, dcc, name, shunt), folder, name)
        return strobe_leads(case, Path(folder) / f"{name}.txt", corner.vdd, ZERO_START_S, ZERO_STROBES)

    def run_round(codes):
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            results = dict(zip(codes, pool.map(one, codes)))
        for code in codes:
            leads, decisions = results[code]
            print(f"# {case.name} zero search: dac {code} lead {np.mean(leads) * 1e12:+.2f} ps "
                  f"(each {' '.join(f'{x * 1e12:+.1f}' for x in leads)}) early {' '.join(map(str, decisions))}",
                  flush=True)
        return results

    def estimate(results, codes):
        threshold = decision_threshold(np.concatenate([leads for leads, _ in results.values()]),
                                       np.concatenate([decisions for _, decisions in results.values()]))
        zero = detector_zero(codes, [float(np.mean(results[code][0])) for code in codes], threshold)
        print(f"# {case.name} zero search: decision threshold {threshold * 1e12:+.2f} ps, zero at dac "
              f"{zero:.1f}", flush=True)
        return zero

    coarse = sorted({int(np.clip(round(dac_target + detuning / gain), 0, 1023)) for detuning in ZERO_DETUNING})
    results = run_round(coarse)
    zero = estimate(results, coarse)
    fine = sorted({int(np.clip(round(zero + detuning / gain), 0, 1023)) for detuning in ZERO_FINE})
    results.update(run_round([code for code in fine if code not in results]))
    zero = estimate(results, fine)

    codes = sorted(results)
    bias = dac_bias(Path(folder) / f"zero_d{codes[0]}.txt")
    nearest = codes[int(np.argmin(np.abs(np.asarray(codes) - zero)))]
    settled = settled_phase(case, Path(folder) / f"zero_d{nearest}.txt", corner.vdd)
    mean_leads = [float(np.mean(results[code][0])) for code in codes]
    return int(np.clip(round(zero), 0, 1023)), codes, mean_leads, bias, settled


def settled_phase(case, path, vdd, count=4):
    """ck0 phase against the input once injected, as the logic's output swap presents it.

    The run holds out_swap low, so where bb_polarity reads high the logic would swap the
    outputs and ck0 would sit half a ring period later. Circular mean of the last count
    input edges that have a ck0 edge after them.
    """
    wave = measure.read_wrdata(path)
    t = wave["time"]
    period = case.period / 4
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ck0 = measure.crossings(t, wave["v(ck0)"], vdd / 2, "rise")
    ref = ref[ref < ck0[-1]][-count:] if ck0.size else ref[:0]
    if ref.size < count:
        raise measure.MeasureError(f"{path}: fewer than {count} injected input edges with a ck0 edge after")
    angle = measure.phase(ref, ck0, period) * 2 * np.pi / period
    phase = float(np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * period / (2 * np.pi))
    polarity = float(wave["v(bb_polarity)"][-1]) > vdd / 2
    return (phase + (period / 2 if polarity else 0.0)) % period


def dac_bias(path):
    """The ring DAC's bias nodes at the end of a run with ring_en high throughout."""
    wave = measure.read_wrdata(path)
    bias = {}
    for node in DAC_BIAS_NODES:
        key = f"v({node})"
        if key not in wave:
            raise measure.MeasureError(f"{path}: no {key}")
        bias[node] = float(wave[key][-1])
    return bias


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def wrap(delay, period):
    """A delay folded into (-period/2, period/2]."""
    return delay - period * np.ceil(delay / period - 0.5)


def evaluate(case, path, vdd):
    wave = measure.read_wrdata(path)
    t = wave["time"]
    half = vdd / 2
    ref = measure.crossings(t, wave["v(src)"], half, "rise")
    ring4 = measure.crossings(t, wave["v(ck_ring4)"], half, "rise")
    outputs = {name: measure.crossings(t, wave[f"v({name})"], half, "rise")
               for name in ("ck0", "ck90", "ck180", "ck270")}
    enable = measure.crossings(t, wave["v(inj_en)"], half, "rise")
    if enable.size != 1:
        raise measure.MeasureError(f"inj_en rose {enable.size} times, not once")
    if enable[0] > case.t_inject:
        raise measure.MeasureError(f"injection started at {enable[0] * 1e9:.2f} ns, "
                                   f"after the planned {case.t_inject * 1e9:.2f} ns")

    out_period = case.period / 4
    windows = {
        "lock": (case.t_step - WINDOW_CYCLES * case.period, case.t_step),
        # every input edge of a window needs a ring/4 edge after it inside the run
        "relock": (case.t_stop - (WINDOW_CYCLES + 1) * case.period, case.t_stop - case.period),
    }
    figures = {"inject_ns": enable[0] * 1e9}
    for label, (start, stop) in windows.items():
        figures[f"{label}_slips"] = measure.cycle_slips(ref, ring4, case.period, start, stop)
        inside = ref[(ref >= start) & (ref < stop - out_period)]
        phases = measure.phase(inside, outputs["ck0"], out_period)
        figures[f"{label}_phase_ps"] = float(np.mean(phases[-PHASE_CYCLES:])) * 1e12
        figures[f"{label}_drift_ps"] = measure.phase_drift(inside, outputs["ck0"], out_period, PHASE_CYCLES) * 1e12

    # phase error at injection start, against the point that the ring settles at
    start_phase = phase_before(ref, outputs["ck0"], enable[0], out_period)
    settled = figures["lock_phase_ps"] * 1e-12
    figures["start_error_pct"] = float(wrap(start_phase - settled, out_period) / out_period * 100)

    # The phase is taken against the input edges, which moved by the step, so ck0
    # that kept its place against ck_in reads the same phase after the step.
    figures["step_move_ps"] = float(wrap(figures["relock_phase_ps"] - figures["lock_phase_ps"],
                                         out_period * 1e12))
    swaps = measure.crossings(t, wave["v(out_swap)"], half, "rise").size + \
        measure.crossings(t, wave["v(out_swap)"], half, "fall").size
    figures["swaps"] = int(swaps)

    start, stop = windows["lock"]
    tie = {}
    for name, edges in outputs.items():
        inside = edges[(edges >= start) & (edges < stop)]
        tie[name] = measure.tie_pp(inside) * 1e12
    figures["dj_name"], figures["dj_pp_ps"] = measure.worst(tie)
    current = -wave["i(vdd)"]
    figures["power_mw"] = measure.mean_power(t, current, vdd, start, stop) * 1e3

    # a run that started nearer its lock point than the test asks for has not shown lock
    figures["start_ok"] = int(abs(figures["start_error_pct"]) >= START_ERROR * 100)
    figures["locked"] = int(all(figures[f"{label}_slips"] == 0 for label in windows)
                            and all(figures[f"{label}_drift_ps"] < PHASE_MAX_S * 1e12 for label in windows)
                            and abs(figures["step_move_ps"]) <= POLARITY_MAX_S * 1e12
                            and figures["start_ok"] == 1)
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run_case(corner, case, jobs):
    work = corner.folder / case.name
    target = 4 * case.f_in
    band, dac_target, table = tune(corner, work / "tune", target, jobs)
    gain = (table[band, 1023] - table[band, 0]) / 1023 / target
    search = find_code(case.duty, case.f_in / 1e9, [f'.include "{corner.header}"'],
                       [f'.include "{corner.netlist}"'], work / "dcc", vdd=corner.vdd)
    dcc = search.code
    dac, codes, leads, bias, settled = find_zero(corner, case, work / "zero", band, dac_target, gain, dcc, jobs)
    print(f"# {case.name} DAC bias at the start: " + " ".join(f"{node.split('.')[-1]} {value:.4f} V"
                                                           for node, value in bias.items()), flush=True)

    library = build_cosim(work / "logic", {"PRESET_BAND": band, "PRESET_DAC": dac, "PRESET_DCC": dcc,
                                           "TRACK_STEP": TRACK_STEP, "INJ_DELAY": INJ_DELAY})
    logic = logic_include(library, work / "logic" / "logic.inc")
    # start phase: a run up to injection gives the free-running ring's phase, and the input
    # is delayed so that the ring starts at the other lock point
    run_top(lambda shunt: loop_deck(corner, case, logic, shunt, bias, stop=case.t_inject, data="free.txt"),
            work, "free")
    free = free_phase(case, work / "free.txt", corner.vdd)
    delay = input_delay(free, settled, case.period / 4)
    print(f"# {case.name} start: free-running phase {free * 1e12:.1f} ps, settled {settled * 1e12:.1f} ps, "
          f"input delayed {delay * 1e12:.1f} ps", flush=True)
    run_top(lambda shunt: loop_deck(corner, case, logic, shunt, bias, delay), work, "loop")
    figures = evaluate(case, work / f"{case.name}.txt", corner.vdd)
    figures.update(band=band, dac_4fin=dac_target, dac=dac, dcc=dcc,
                   zero_pct=(dac - dac_target) * gain * 100)
    print(f"# {case.name}: " + " ".join(f"{key} {value}" for key, value in figures.items()), flush=True)
    return figures


def main():
    chosen = [case for case in CASES if len(sys.argv) < 2 or case.name in sys.argv[1:]]
    corner = spice.corner_from_env()
    start_wall = time.time()
    results = {}

    try:
        # cases side by side, each with half of the jobs for its tuning and zero runs
        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            futures = {case.name: pool.submit(run_case, corner, case, max(1, JOBS // len(chosen)))
                       for case in chosen}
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
        print(f"# wall minutes {(time.time() - start_wall) / 60:.2f}", flush=True)

    # figures for signoff
    print(f"locked = {min(r['locked'] for r in results.values())}")
    print(f"dj_pp_ps = {max(r['dj_pp_ps'] for r in results.values()):.3f}")
    if "f1p2_d60" in results:
        print(f"power_mw = {results['f1p2_d60']['power_mw']:.3f}")


if __name__ == "__main__":
    main()
