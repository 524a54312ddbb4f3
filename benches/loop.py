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
from ilcm.top import run_top, top_deck  # noqa: E402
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

# The specification's split: ten input cycles on transistors alone, started in lock
WHOLE_CORNERS  = ("tt",)     # corners that also run the whole transistor loop; ILCM_WHOLE=1 or 0 overrides
CHECK_CYCLES   = 10          # input cycles judged, after one cycle of injection
CHECK_STEPS    = 200         # time steps a ring cycle, for jitter
SIGN_OFFSET    = 0.005       # preset of the sign run above the zero, share of 4 f_in
SIGN_STEPS     = 100

# detector zero, from a run of the loop that acquires it
ACQ_STEP       = 32          # first DAC step, halved at each change of decision
ACQ_DECISIONS  = 22          # decisions in the acquisition run
ACQ_FINE       = 8           # largest step in the last cycle of the acquisition

# The logic's co-simulation starts every output low at the operating point (d_cosim sets
# its outputs to zero until the logic first runs), so ring_en is low there and the ring
# DAC's current-source biases start at vdd. Fed by a few microamps, pbias was still 0.47 V
# against its settled 0.377 V 16 ns after ring_en rose (hand run at tt), and the ring
# barely ran until about 14 ns of a 100 ns run. The loop deck therefore starts these
# nodes at their enabled values, read at the end of the tuning runs at the same corner,
# where ring_en is high from the start: the state after a start-up that the logic has
# waited out.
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

def loop_deck(corner, case, logic_file, shunt, bias, delay=0.0, stop=None, data=None, steps=STEPS_A_CYCLE):
    """The closed loop with its input step; a stop before the step gives a shorter run without it."""
    drive = f"Vrst rst_n 0 PWL(0 0 {RESET_S:.4e} 0 {RESET_S + 20e-12:.4e} {{vdd}})\n"
    drive += Path(logic_file).read_text()
    saves = ["v(src)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(ck_ring4)",
             "v(xtop.pulse)", "v(inj_en)", "v(out_swap)", "i(vdd)", "v(xtop.xcore.xring.vtop)"]
    saves += [f"v({node})" for node in DAC_BIAS_NODES]
    saves += [f"v(dac{k})" for k in range(10)]
    stop = stop or case.t_stop
    step_at = case.t_step if stop > case.t_step else None
    return top_deck(corner, case, f"closed loop {case.name}", drive, stop, step_at,
                    saves, data or f"{case.name}.txt", steps, shunt, STEP_S, start=bias, delay=delay)


def free_phase(case, path, vdd):
    """ck0 phase against the last input edge before injection starts, ring free-running."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    enable = injection_edge(wave, vdd, path)
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ck0 = measure.crossings(t, wave["v(ck0)"], vdd / 2, "rise")
    return phase_before(ref, ck0, enable, case.period / 4)


def phase_before(ref, ck0, inject, period):
    """ck0 phase against the last input edge before inject."""
    before = ref[ref < inject][-1:]
    if before.size != 1:
        raise measure.MeasureError("no input edge before injection")
    return float(measure.phase(before, ck0, period)[0])


def input_delay(free, settled, period, aim=START_AIM):
    """Input delay that puts the free-running ring aim of a period from its settled phase.

    Delaying the input by d lowers every phase against it by d.
    """
    return float((free - settled - aim * period) % period)


def injection_edge(wave, vdd, where):
    """Time at which inj_en rises; it must rise once."""
    enable = measure.crossings(wave["time"], wave["v(inj_en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise measure.MeasureError(f"{where}: inj_en rose {enable.size} times, not once")
    return float(enable[0])


def injection_start(path, vdd):
    """Time at which inj_en rises in a run, once."""
    return injection_edge(measure.read_wrdata(path), vdd, path)


def worst_tie(wave, vdd, start, stop):
    """(output, ps) of the largest peak-to-peak time-interval error of the four outputs in [start, stop)."""
    tie = {}
    for name in ("ck0", "ck90", "ck180", "ck270"):
        edges = measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, "rise")
        tie[name] = measure.tie_pp(edges[(edges >= start) & (edges < stop)]) * 1e12
    return measure.worst(tie)


# ----------------------------------------------------------------------------
# Detector zero
# ----------------------------------------------------------------------------

def acquisition_stop(case):
    """Latest injection start, the arming cycle and ACQ_DECISIONS ck_ref4 cycles."""
    return case.t_inject + (ACQ_DECISIONS + 2) * 4 * case.period


def decision_codes(case, path, vdd):
    """DAC code just before each ck_ref4 update once injection has started."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    enable = injection_edge(wave, vdd, path)
    # ck_ref4 rises on every fourth input edge; the code is read half an input period
    # before each of the input edges that follow injection
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    reads = ref[ref > enable] - case.period / 2
    reads = reads[reads < t[-1]]
    codes = dac_codes(wave, reads, vdd)
    keep = np.concatenate([[True], np.diff(codes) != 0])
    return codes[keep]


def turning_points(codes):
    """Indices of the codes where the direction of the DAC code changes."""
    codes = np.asarray(codes, dtype=int)
    moves = np.sign(np.diff(codes))
    return [k for k in range(1, len(codes) - 1) if moves[k - 1] != 0 and moves[k] == -moves[k - 1]]


def acquired_zero(codes, fine=ACQ_FINE):
    """Mean code over the last whole cycle of the acquisition's limit cycle.

    The detector answers a code change a few decisions late, so the code overshoots the
    zero by a few steps either way and circles it; its mean over one cycle, from a turning
    point to the next turning point of the same kind, lies at the zero. The steps of that
    cycle must be fine or smaller.
    """
    codes = np.asarray(codes, dtype=int)
    turns = turning_points(codes)
    if len(turns) < 3:
        raise measure.MeasureError(f"{len(turns)} turning points in the acquisition, fewer than 3: "
                                   f"codes {' '.join(map(str, codes))}")
    cycle = codes[turns[-3]:turns[-1]]
    largest = int(np.max(np.abs(np.diff(codes[turns[-3]:turns[-1] + 1]))))
    if largest > fine:
        raise measure.MeasureError(f"the acquisition has not settled: steps of {largest} codes in its last "
                                   f"cycle {' '.join(map(str, cycle))}")
    return float(np.mean(cycle))


def settled_phase(case, path, vdd, count=4):
    """ck0 phase against the input at the end of a run, as the logic's output swap presents it.

    Circular mean of the last count input edges that have a ck0 edge after them.
    """
    wave = measure.read_wrdata(path)
    t = wave["time"]
    period = case.period / 4
    ref = measure.crossings(t, wave["v(src)"], vdd / 2, "rise")
    ck0 = measure.crossings(t, wave["v(ck0)"], vdd / 2, "rise")
    ref = ref[ref < ck0[-1]][-count:] if ck0.size else ref[:0]
    if ref.size < count:
        raise measure.MeasureError(f"{path}: fewer than {count} input edges with a ck0 edge after")
    angle = measure.phase(ref, ck0, period) * 2 * np.pi / period
    return float(np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * period / (2 * np.pi))


def dac_bias(state):
    """The ring DAC's bias nodes from the end state of a tuning run, named as in the top."""
    bias = {}
    for node in DAC_BIAS_NODES:
        name = node.removeprefix("xtop.")
        if name not in state:
            raise measure.MeasureError(f"the tuning run's end state has no {name}")
        bias[node] = float(state[name])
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
    ck0 = measure.crossings(t, wave["v(ck0)"], half, "rise")
    enable = injection_edge(wave, vdd, path)
    if enable > case.t_inject:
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
        figures[f"{label}_phase_ps"] = float(np.mean(phases[-PHASE_CYCLES:])) * 1e12
        figures[f"{label}_drift_ps"] = measure.phase_drift(inside, ck0, out_period, PHASE_CYCLES) * 1e12

    # phase error at injection start, against the point that the ring settles at
    start_phase = phase_before(ref, ck0, enable, out_period)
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
    figures["dj_name"], figures["dj_pp_ps"] = worst_tie(wave, vdd, start, stop)
    current = -wave["i(vdd)"]
    figures["power_mw"] = measure.mean_power(t, current, vdd, start, stop) * 1e3

    # a run that started nearer its lock point than the test asks for has not shown lock
    figures["start_ok"] = int(abs(figures["start_error_pct"]) >= START_ERROR * 100)
    figures["locked"] = int(all(figures[f"{label}_slips"] == 0 for label in windows)
                            and all(figures[f"{label}_drift_ps"] < PHASE_MAX_S * 1e12 for label in windows)
                            and abs(figures["step_move_ps"]) <= POLARITY_MAX_S * 1e12
                            and figures["start_ok"] == 1)
    return figures


def dac_codes(wave, times, vdd):
    """Ring DAC code that the logic drives at each of times."""
    codes = np.zeros(len(times), dtype=int)
    for k in range(10):
        key = f"v(dac{k})"
        if key not in wave:
            raise measure.MeasureError(f"no {key} in the run")
        codes += (np.interp(times, wave["time"], wave[key]) > vdd / 2).astype(int) << k
    return codes


def evaluate_check(case, path, vdd):
    """Count, jitter and DAC codes of a run started in lock, over CHECK_CYCLES input cycles.

    The window opens one input cycle after injection starts and holds every output
    edge up to its end, so it spans two strobes and both skip parities.
    """
    wave = measure.read_wrdata(path)
    t = wave["time"]
    half = vdd / 2
    enable = injection_edge(wave, vdd, path)
    start = enable + case.period
    stop = start + CHECK_CYCLES * case.period
    if t[-1] < stop + case.period / 4:
        raise measure.MeasureError(f"{path}: the run ends at {t[-1] * 1e9:.2f} ns, before its window")
    ref = measure.crossings(t, wave["v(src)"], half, "rise")
    ring4 = measure.crossings(t, wave["v(ck_ring4)"], half, "rise")
    figures = {"slips": measure.cycle_slips(ref, ring4, case.period, start, stop)}
    figures["dj_name"], figures["dj_pp_ps"] = worst_tie(wave, vdd, start, stop)
    codes = dac_codes(wave, np.array([enable, stop]), vdd)
    figures["dac_start"], figures["dac_end"] = int(codes[0]), int(codes[1])
    return figures


def sign_ok(preset, figures, offset):
    """A preset above the zero must fall, one below it must rise, without a slip."""
    move = figures["dac_end"] - preset
    return int(figures["slips"] == 0 and (move < 0 if offset > 0 else move > 0))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run_case(corner, case, jobs, whole):
    work = corner.folder / case.name
    target = 4 * case.f_in
    states = {}
    band, dac_target, table = tune(corner, work / "tune", target, jobs, states)
    gain = (table[band, 1023] - table[band, 0]) / 1023 / target
    search = find_code(case.duty, case.f_in / 1e9, [f'.include "{corner.header}"'],
                       [f'.include "{corner.netlist}"'], work / "dcc", vdd=corner.vdd)
    dcc = search.code
    nearest = min((key for key in states if key[0] == band), key=lambda key: abs(key[1] - dac_target))
    bias = dac_bias(states[nearest])
    print(f"# {case.name} DAC bias at the start: " + " ".join(f"{node.split('.')[-1]} {value:.4f} V"
                                                           for node, value in bias.items()), flush=True)

    def logic(name, preset, acquisition=TRACK_STEP):
        library = build_cosim(work / name, {"PRESET_BAND": band, "PRESET_DAC": preset, "PRESET_DCC": dcc,
                                            "TRACK_STEP": TRACK_STEP, "ACQ_STEP": acquisition,
                                            "INJ_DELAY": INJ_DELAY})
        return logic_include(library, work / name / "logic.inc")

    # detector zero: the loop acquires it from the code for four times the input
    logic_acquire = logic("logic_acquire", dac_target, ACQ_STEP)
    run_top(lambda shunt: loop_deck(corner, case, logic_acquire, shunt, bias, stop=acquisition_stop(case),
                                    data="acquire.txt"), work, "acquire")
    codes = decision_codes(case, work / "acquire.txt", corner.vdd)
    print(f"# {case.name} acquisition from dac {dac_target}: codes {' '.join(map(str, codes))}", flush=True)
    zero = acquired_zero(codes)
    dac = int(round(zero))
    settled = settled_phase(case, work / "acquire.txt", corner.vdd)
    figures = {"band": band, "dac_4fin": dac_target, "dac": dac, "dcc": dcc,
               "zero_pct": (zero - dac_target) * gain * 100}

    # free-running phase up to injection, at the preset
    logic_zero = logic("logic", dac)
    run_top(lambda shunt: loop_deck(corner, case, logic_zero, shunt, bias, stop=case.t_inject, data="free.txt"),
            work, "free")
    free = free_phase(case, work / "free.txt", corner.vdd)
    enable = injection_start(work / "free.txt", corner.vdd)
    period = case.period / 4

    # Started in lock: count and jitter at the zero, and the sign of the correction from
    # a preset above it; neither run reaches the input step. The whole loop starts the
    # ring at the other lock point. The three runs go side by side.
    check_delay = input_delay(free, settled, period, aim=0.0)
    check_stop = enable + check_delay + (CHECK_CYCLES + 2) * case.period
    preset = int(np.clip(round(dac + SIGN_OFFSET / gain), 0, 1023))
    logic_sign = logic("logic_sign", preset)
    # the whole loop, the longest run, goes first so that it never waits for a job
    runs = {}
    if whole:
        whole_delay = input_delay(free, settled, period)
        print(f"# {case.name} start: free-running phase {free * 1e12:.1f} ps, settled {settled * 1e12:.1f} ps, "
              f"input delayed {whole_delay * 1e12:.1f} ps", flush=True)
        runs["loop"] = lambda shunt: loop_deck(corner, case, logic_zero, shunt, bias, whole_delay)
    runs["check"] = lambda shunt: loop_deck(corner, case, logic_zero, shunt, bias, check_delay, check_stop,
                                            "check.txt", CHECK_STEPS)
    runs["sign"] = lambda shunt: loop_deck(corner, case, logic_sign, shunt, bias, check_delay, check_stop,
                                           "sign.txt", SIGN_STEPS)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        for done in [pool.submit(run_top, deck, work, name) for name, deck in runs.items()]:
            done.result()

    check = evaluate_check(case, work / "check.txt", corner.vdd)
    sign = evaluate_check(case, work / "sign.txt", corner.vdd)
    figures.update(check_slips=check["slips"], dj_name=check["dj_name"], dj_pp_ps=check["dj_pp_ps"],
                   check_dac=f"{check['dac_start']}..{check['dac_end']}", sign_preset=preset,
                   sign_slips=sign["slips"], sign_dac_end=sign["dac_end"],
                   sign_ok=sign_ok(preset, sign, SIGN_OFFSET))
    print(f"# {case.name} started in lock: input delayed {check_delay * 1e12:.1f} ps, " +
          " ".join(f"{key} {figures[key]}" for key in ("check_slips", "dj_name", "dj_pp_ps", "check_dac",
                                                       "sign_preset", "sign_dac_end", "sign_ok")), flush=True)
    if whole:
        whole_figures = evaluate(case, work / f"{case.name}.txt", corner.vdd)
        figures.update({f"whole_{key}" if key == "dj_pp_ps" else key: value
                        for key, value in whole_figures.items() if key != "dj_name"})
    print(f"# {case.name}: " + " ".join(f"{key} {value}" for key, value in figures.items()), flush=True)
    return figures


def main():
    chosen = [case for case in CASES if len(sys.argv) < 2 or case.name in sys.argv[1:]]
    corner = spice.corner_from_env()
    whole = {"1": True, "0": False}.get(os.environ.get("ILCM_WHOLE", ""), corner.name in WHOLE_CORNERS)
    start_wall = time.time()
    results = {}

    try:
        # cases side by side, each with half of the jobs for its tuning and zero runs
        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            futures = {case.name: pool.submit(run_case, corner, case, max(1, JOBS // len(chosen)), whole)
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
    # dj_pp_ps comes from the runs started in lock; locked and power_mw from the whole
    # loop, which runs where WHOLE_CORNERS says, since the split's settling run needs
    # the phase-domain model
    print(f"dj_pp_ps = {max(r['dj_pp_ps'] for r in results.values()):.3f}")
    print(f"# started in lock: count kept {int(all(r['check_slips'] == 0 for r in results.values()))}, "
          f"correction sign right {min(r['sign_ok'] for r in results.values())}")
    if whole:
        print(f"locked = {min(r['locked'] for r in results.values())}")
        if "f1p2_d60" in results:
            print(f"power_mw = {results['f1p2_d60']['power_mw']:.3f}")
    else:
        print(f"# locked: not printed at {corner.name}, where only the split's transistor runs are made")


if __name__ == "__main__":
    main()
