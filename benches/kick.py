#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kick.py   Output phase moved by the detector's strobes
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, spice  # noqa: E402
from ilcm.top import TRIM_MID  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

F_IN          = 1.2e9
EDGE_S        = 37.5e-12    # 0-100% input edge, 30 ps from 10 to 90%
SOURCE_OHM    = 50
START_S       = 0.2e-9
SEL_S         = 4.0e-9      # bb_sel rises, after the ring DAC has settled
WINDOW_CYCLES = 16
RUN_CYCLES    = 20          # input cycles after bb_sel
STEPS_A_CYCLE = 200
DCC_CODE      = 256
BAND          = 27
TUNE_S        = 3.0e-9      # ring periods counted after the DAC settles


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# ----------------------------------------------------------------------------
# Ring tuning
# ----------------------------------------------------------------------------

def ring_deck(corner, band, dac):
    """Ring with the top's converters, divider and detector, injection and strobes off."""
    text = spice.deck_start(corner, f"ring at band {band} code {dac}")
    text += spice.flatten(spice.CIRCUITS / "clock_core.sp") + "\n"
    text += spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"
    text += "Vdd vdd 0 {vdd}\nVlane vdd_lane 0 {vdd}\nVoff off 0 0\nVon ring_en 0 {vdd}\n"
    for k, bit in enumerate(bits(band, 5)):
        text += f"Vband{k} band{k} 0 {{vdd*{bit}}}\n"
    for k, bit in enumerate(bits(dac, 10)):
        text += f"Vdac{k} dac{k} 0 {{vdd*{bit}}}\n"
    text += ("Xcore off off off band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9"
             " ring_en off ck0 ck90 ck180 ck270 ck_ring4 bb_cross bb_polarity skip vdd 0 clock_core\n")
    for name in ("ck0", "ck90", "ck180", "ck270"):
        text += f"Xl_{name} {name} vdd_lane 0 lane_load\n"
    text += ".ic v(xcore.s0p)=0 v(xcore.s0n)={vdd} v(xcore.s1p)=0 v(xcore.s1n)={vdd}\n"
    text += ".options method=trap rshunt=1e10\n.tran 1p 4.5n\n"
    text += f".meas tran t_a when v(ck0)={{vdd/2}} rise=1 td={TUNE_S:g}\n"
    text += f".meas tran t_b when v(ck0)={{vdd/2}} rise=3 td={TUNE_S:g}\n.end\n"
    return text


def ring_frequency(corner, folder, band, dac):
    log, _ = spice.run(ring_deck(corner, band, dac), folder, f"ring_b{band}_d{dac}")
    found = spice.measures(log, ["t_a", "t_b"])
    return 2 / (found["t_b"] - found["t_a"])


def tune_dac(corner, folder, band, target, pool):
    """DAC code for the target at one band, from its two ends, with one check run."""
    low, high = (pool.submit(ring_frequency, corner, folder, band, dac) for dac in (0, 1023))
    f_low, f_high = low.result(), high.result()
    if not f_low <= target <= f_high:
        raise spice.SpiceError(f"band {band} spans {f_low / 1e9:.3f} to {f_high / 1e9:.3f} GHz, "
                               f"not the target {target / 1e9:.3f} GHz")
    dac = int(round(1023 * (target - f_low) / (f_high - f_low)))
    f_now = ring_frequency(corner, folder, band, dac)
    dac = int(np.clip(round(dac + (target - f_now) / ((f_high - f_low) / 1023)), 0, 1023))
    return dac, f_now


# ----------------------------------------------------------------------------
# Top deck
# ----------------------------------------------------------------------------

def quiet_detector(text):
    """The detector with both comparator clocks grounded; skipping stays on."""
    quiet, count = re.subn(r"^(X(cross|polarity)\s+)clk_bb\b", r"\1vss", text, flags=re.MULTILINE)
    if count != 2:
        raise spice.SpiceError(f"found {count} comparator clocks in bbpd, expected 2")
    return quiet


def input_pwl(stop):
    period = 1 / F_IN
    points, k = [(0.0, 0.0)], 0
    while START_S + k * period < stop:
        rise = START_S + k * period
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE_S, 1.0), (fall, 1.0), (fall + EDGE_S, 0.0)]
        k += 1
    return " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in points)


def top_deck(corner, band, dac, quiet, name):
    stop = SEL_S + RUN_CYCLES / F_IN
    text = spice.deck_start(corner, f"detector kick, {name}")
    top = spice.flatten(spice.CIRCUITS / "ilcm_top.sp")
    text += (quiet_detector(top) if quiet else top) + "\n"
    text += spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"

    # supplies and input through 50 ohm
    text += "Vdd vdd 0 {vdd}\nVlane vdd_lane 0 {vdd}\nVlow low 0 0\nVhigh high 0 {vdd}\n"
    text += f"Vin src 0 PWL({input_pwl(stop)})\nRsrc src ck_in {{{SOURCE_OHM}*rfac}}\n"

    # logic pins
    codes = {f"dcc{k}": bit for k, bit in enumerate(bits(DCC_CODE, 9))}
    codes.update({f"band{k}": bit for k, bit in enumerate(bits(band, 5))})
    codes.update({f"dac{k}": bit for k, bit in enumerate(bits(dac, 10))})
    pins = " ".join("high" if codes[f"dcc{k}"] else "low" for k in range(9)) + " low "
    pins += " ".join("high" if bit else "low" for bit in bits(TRIM_MID, 5)) + " "
    pins += " ".join("high" if codes[f"band{k}"] else "low" for k in range(5)) + " "
    pins += " ".join("high" if codes[f"dac{k}"] else "low" for k in range(10))
    text += f"Vsel bb_sel 0 PWL(0 0 {SEL_S:.4e} 0 {SEL_S + 10e-12:.4e} {{vdd}})\n"
    text += (f"Xtop ck_in {pins} high high bb_sel low"
             " ck0 ck90 ck180 ck270 ck_ref4 ck_ring4 dcc_cmp bb_cross bb_polarity vdd 0 ilcm_top\n")
    for clock in ("ck0", "ck90", "ck180", "ck270"):
        text += f"Xl_{clock} {clock} vdd_lane 0 lane_load\n"
    text += ".ic v(xtop.xcore.s0p)=0 v(xtop.xcore.s0n)={vdd} v(xtop.xcore.s1p)=0 v(xtop.xcore.s1n)={vdd}\n"

    step = 1 / (4 * F_IN) / STEPS_A_CYCLE
    text += f".options method=trap rshunt=1e9\n.tran {step:.3e} {stop:.6e}\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
    text += f"wrdata {name}.txt v(src) v(ck0) v(xtop.xcore.xbbpd.clk_bb) v(xtop.skip)\n"
    text += ".endc\n.end\n"
    return text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def output_phases(path, level, cycles):
    """ck0 phase against the input's rising edges over the last cycles input cycles."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    reference = measure.crossings(t, wave["v(src)"], level, "rise")
    outputs = measure.crossings(t, wave["v(ck0)"], level, "rise")
    period = 1 / F_IN
    usable = reference[reference < outputs[-1] - period / 4] if outputs.size else reference[:0]
    if usable.size < cycles:
        raise measure.MeasureError(f"{path}: {usable.size} input cycles with a ck0 edge after them, "
                                   f"need {cycles}")
    return usable[-cycles:], measure.phase(usable[-cycles:], outputs, period / 4)


def kick(clocked, quiet, period):
    """Largest difference of two phase records taken at the same input edges (s)."""
    (ref_a, phase_a), (ref_b, phase_b) = clocked, quiet
    if ref_a.size != ref_b.size or np.max(np.abs(ref_a - ref_b)) > 1e-12:
        raise measure.MeasureError("the two runs' input edges differ")
    difference = phase_a - phase_b
    difference = difference - period * np.round(difference / period)
    return float(np.max(np.abs(difference)))


def main():
    parser = argparse.ArgumentParser(description="Output phase moved by the detector's strobes.")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--dac", type=int, default=None, help="skip the tuning runs")
    options = parser.parse_args()

    corner = spice.corner_from_env()
    folder = corner.folder
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            dac = options.dac
            if dac is None:
                dac, f_now = tune_dac(corner, folder / "tune", options.band, 4 * F_IN, pool)
                print(f"# band {options.band} dac {dac} (ring at {f_now / 1e9:.4f} GHz before the last step)",
                      flush=True)
            runs = {label: pool.submit(spice.run, top_deck(corner, options.band, dac, label == "quiet", label),
                                       folder, label) for label in ("clocked", "quiet")}
            for job in runs.values():
                job.result()
        level = corner.vdd / 2
        records = {label: output_phases(folder / f"{label}.txt", level, WINDOW_CYCLES) for label in runs}
        for label, (_, phases) in records.items():
            print(f"# {label}: ck0 phase {np.mean(phases) * 1e12:.2f} ps, spread "
                  f"{np.ptp(phases) * 1e12:.2f} ps over the last {WINDOW_CYCLES} cycles")
        print(f"kick_ps = {kick(records['clocked'], records['quiet'], 1 / F_IN / 4) * 1e12:.3f}")
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()


if __name__ == "__main__":
    main()
