#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Closed transistor loop with the logic in co-simulation
# ----------------------------------------------------------------------------

import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, spice  # noqa: E402
from ilcm.cosim import build_cosim, logic_include  # noqa: E402
from ilcm.dcc_search import find_code  # noqa: E402

# ----------------------------------------------------------------------------
# Runs and windows
# ----------------------------------------------------------------------------

STEP_S         = 100e-12     # input phase step
EDGE_S         = 37.5e-12    # 0-100% input edge, 30 ps from 10 to 90%
SOURCE_OHM     = 50
RESET_S        = 0.2e-9      # logic reset while the ring starts
START_CYCLES   = 12          # latest injection start, input cycles after reset release
SETTLE_S       = 2.4e-9      # settling ahead of each window
WINDOW_CYCLES  = 32          # slip and jitter window, input cycles
PHASE_CYCLES   = 16          # phase settling window, input cycles
PHASE_MAX_S    = 2e-12
STEPS_A_CYCLE  = 100         # largest time step, as a share of a ring cycle
TRACK_STEP     = 1
INJ_DELAY      = 1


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
# Ring tuning at this corner
# ----------------------------------------------------------------------------

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def ring_deck(corner, band, dac):
    """Ring with every load it has in the top, injection and detector clock off, at one band and code."""
    text = spice.deck_start(corner, "ring tuning point")
    for parent in ("ring.sp", "bbpd.sp"):
        text += spice.flatten(spice.CIRCUITS / parent) + "\n"
    text += spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"
    text += "Vdd vdd 0 {vdd}\nVlane vdd_lane 0 {vdd}\n"
    for k, bit in enumerate(bits(band, 5)):
        text += f"Vband{k} band{k} 0 {{vdd*{bit}}}\n"
    for k, bit in enumerate(bits(dac, 10)):
        text += f"Vdac{k} dac{k} 0 {{vdd*{bit}}}\n"
    text += "Ven ring_en 0 {vdd}\nVoff off 0 0\n"
    text += ("Xring off band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9"
             " ring_en s0p s0n s1p s1n s2p s2n s3p s3n vdd 0 ring\n")
    names = {"0p": "ck0", "0n": "ck180", "2p": "ck90", "2n": "ck270",
             "1p": "ck45", "1n": "ck225", "3p": "ck135", "3n": "ck315"}
    for tail, name in names.items():
        other = tail[0] + ("n" if tail[1] == "p" else "p")
        text += f"Xc{name} s{tail} s{other} {name} vdd 0 cml2cmos\n"
    for name in ("ck0", "ck90", "ck180", "ck270"):
        text += f"Xl_{name} {name} vdd_lane 0 lane_load\n"
    text += "Xdiv_ring ck45 ck_ring4 vdd 0 div4\n"
    text += "Xbbpd off off s1p s1n s3p s3n bb_cross bb_polarity vdd 0 bbpd\n"
    text += ".ic v(s0p)=0 v(s0n)={vdd} v(s1p)=0 v(s1n)={vdd}\n"
    # The DAC output takes about 3 ns to settle after start-up, and the ring runs
    # up to 3% fast before that, so only periods after 3 ns count.
    text += ".options method=trap rshunt=1e10\n.tran 1p 4.5n\n"
    text += ".meas tran t_a when v(ck0)={vdd/2} rise=1 td=3n\n"
    text += ".meas tran t_b when v(ck0)={vdd/2} rise=3 td=3n\n"
    text += ".end\n"
    return text


def ring_frequency(corner, folder, band, dac):
    log, _ = spice.run(ring_deck(corner, band, dac), folder, f"ring_b{band}_d{dac}")
    found = spice.measures(log, ["t_a", "t_b"])
    return 2 / (found["t_b"] - found["t_a"])


def tune(corner, folder, target):
    """Band nearest the target at DAC mid-scale, then the DAC code that hits it.

    The bank adds (31 - band) unit capacitors, so f = k / (c + 31 - band); two bands
    fix k and c, and the band is read from that line before its DAC ends are measured.
    """
    cache = {}

    def frequency(band, dac=512):
        if (band, dac) not in cache:
            cache[band, dac] = ring_frequency(corner, folder, band, dac)
        return cache[band, dac]

    low, high = 14, 28
    f_low, f_high = frequency(low), frequency(high)
    if not f_high > f_low:
        raise spice.SpiceError(f"band {high} runs at {f_high/1e9:.3f} GHz, not above band {low} "
                               f"at {f_low/1e9:.3f} GHz")
    # 1/f is linear in the unit capacitors switched in
    slope = (1 / f_low - 1 / f_high) / (high - low)
    band = int(np.clip(round(high + (1 / f_high - 1 / target) / slope), 0, 31))

    for _ in range(3):
        f_min, f_max = frequency(band, 0), frequency(band, 1023)
        if target < f_min and band > 0:
            band -= 1
        elif target > f_max and band < 31:
            band += 1
        else:
            break
    if not f_min <= target <= f_max:
        raise spice.SpiceError(f"band {band} spans {f_min/1e9:.3f} to {f_max/1e9:.3f} GHz, "
                               f"not the target {target/1e9:.3f} GHz")

    dac = int(round(1023 * (target - f_min) / (f_max - f_min)))
    f_now = frequency(band, dac)
    gain = (f_max - f_min) / 1023
    dac = int(np.clip(round(dac + (target - f_now) / gain), 0, 1023))
    return band, dac, dict(cache)


# ----------------------------------------------------------------------------
# Loop deck
# ----------------------------------------------------------------------------

def input_pwl(case, stop):
    """Input clock edges with the phase step, as PWL points (t, fraction of vdd)."""
    points, k = [(0.0, 0.0)], 0
    start = 0.2e-9
    while True:
        rise = start + k * case.period
        if rise > stop:
            break
        fall = rise + case.duty * case.period
        shift = STEP_S if rise >= case.t_step else 0.0
        points += [(rise + shift, 0.0), (rise + shift + EDGE_S, 1.0)]
        fall_shift = STEP_S if fall >= case.t_step else 0.0
        points += [(fall + fall_shift, 1.0), (fall + fall_shift + EDGE_S, 0.0)]
        k += 1
    clean = [points[0]]
    for t, v in points[1:]:
        if t > clean[-1][0]:
            clean.append((t, v))
    return clean


def loop_deck(corner, case, logic_file, band, dac, dcc):
    text = spice.deck_start(corner, f"closed loop {case.name}")
    text += spice.flatten(spice.CIRCUITS / "ilcm_top.sp") + "\n"
    text += spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"

    # supplies
    text += "Vdd vdd 0 {vdd}\nVlane vdd_lane 0 {vdd}\n"

    # input through 50 ohm
    pwl = " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in input_pwl(case, case.t_stop))
    text += f"Vin src 0 PWL({pwl})\nRsrc src ck_in {SOURCE_OHM}\n"

    # reset
    text += f"Vrst rst_n 0 PWL(0 0 {RESET_S:.4e} 0 {RESET_S + 20e-12:.4e} {{vdd}})\n"

    # logic
    text += Path(logic_file).read_text() + "\n"

    # analog top
    text += ("Xtop ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop"
             " band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9"
             " ring_en inj_en bb_sel ck0 ck90 ck180 ck270 ck_ref4 ck_ring4 dcc_cmp bb_cross bb_polarity"
             " vdd 0 ilcm_top\n")
    for name in ("ck0", "ck90", "ck180", "ck270"):
        text += f"Xl_{name} {name} vdd_lane 0 lane_load\n"

    # ring starts from a fixed state
    text += ".ic v(xtop.s0p)=0 v(xtop.s0n)={vdd} v(xtop.s1p)=0 v(xtop.s1n)={vdd}\n"

    # A 10 Gohm shunt on every node lets the operating point converge; the floating
    # internal nodes of gate-capacitor devices otherwise leave the matrix singular.
    step = 1 / (4 * case.f_in) / STEPS_A_CYCLE
    text += f".options method=trap rshunt=1e10\n.tran {step:.3e} {case.t_stop:.6e}\n"

    # ngspice cuts trtol to 1 for any XSPICE device. Raising it again (xtrtol=7) saved
    # a sixth of the run time but stopped a tt run with a time step too small at a
    # bridge output, so the default stands.
    text += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
    text += (f"wrdata {case.name}.txt v(src) v(ck0) v(ck90) v(ck180) v(ck270) v(ck_ring4)"
             " v(xtop.pulse) v(inj_en) i(vdd)\n")
    text += ".endc\n.end\n"
    return text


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
    before = ref[ref < enable[0]][-1:]
    start_phase = measure.phase(before, outputs["ck0"], out_period)[0]
    settled = figures["lock_phase_ps"] * 1e-12
    figures["start_error_pct"] = float(wrap(start_phase - settled, out_period) / out_period * 100)
    figures["step_move_ps"] = float(wrap(figures["relock_phase_ps"] - figures["lock_phase_ps"], out_period * 1e12))

    start, stop = windows["lock"]
    tie = {}
    for name, edges in outputs.items():
        inside = edges[(edges >= start) & (edges < stop)]
        tie[name] = measure.tie_pp(inside) * 1e12
    figures["dj_name"], figures["dj_pp_ps"] = measure.worst(tie)
    current = -wave["i(vdd)"]
    figures["power_mw"] = measure.mean_power(t, current, vdd, start, stop) * 1e3

    figures["locked"] = int(all(figures[f"{label}_slips"] == 0 for label in windows)
                            and all(figures[f"{label}_drift_ps"] < PHASE_MAX_S * 1e12 for label in windows))
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner_from_env()
    folder = corner.folder
    start_wall = time.time()
    results = {}

    try:
        run_cases(corner, folder, results)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)

    # figures for signoff
    print(f"locked = {min(r['locked'] for r in results.values())}")
    print(f"dj_pp_ps = {max(r['dj_pp_ps'] for r in results.values()):.3f}")
    print(f"power_mw = {results['f1p2_d60']['power_mw']:.3f}")
    print(f"# wall minutes {(time.time() - start_wall) / 60:.2f}")


def run_cases(corner, folder, results):
    for case in CASES:
        work = folder / case.name
        target = 4 * case.f_in
        band, dac, tuning = tune(corner, work / "tune", target)
        search = find_code(case.duty, case.f_in / 1e9, [f'.include "{corner.header}"'],
                           [f'.include "{corner.netlist}"'], work / "dcc", vdd=corner.vdd)
        dcc = search.code
        library = build_cosim(work / "logic", {"PRESET_BAND": band, "PRESET_DAC": dac, "PRESET_DCC": dcc,
                                               "TRACK_STEP": TRACK_STEP, "INJ_DELAY": INJ_DELAY})
        logic = logic_include(library, work / "logic" / "logic.inc")
        spice.run(loop_deck(corner, case, logic, band, dac, dcc), work, "loop")
        figures = evaluate(case, work / f"{case.name}.txt", corner.vdd)
        figures.update(band=band, dac=dac, dcc=dcc)
        results[case.name] = figures
        print(f"# {case.name}: band {band} dac {dac} dcc {dcc} "
              + " ".join(f"{key} {value}" for key, value in figures.items()), flush=True)


if __name__ == "__main__":
    main()
