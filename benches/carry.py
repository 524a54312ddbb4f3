#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# carry.py   Ring phase kick from a one-LSB DAC step across a carry
# ----------------------------------------------------------------------------

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dac_mismatch import dac_cell  # noqa: E402
from ilcm import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Runs and windows
# ----------------------------------------------------------------------------

CARRIES        = (511, 255)      # code before the step; the step goes one LSB up
CARRY_BANDS    = (16, 31)
SPAN_BANDS     = (0, 31)
SETTLE_S       = 1.5e-9          # start-up settling of the DAC ahead of the step
SPAN_STOP_S    = 3.0e-9
FIT_EDGES      = 4               # edges that give a carry run its frequency
QUIET_S        = 2.5e-9          # kick settled, ramp fit from here to the end
SPAN_EDGES     = 3               # band 0 at ss gives few edges
AFTER_S        = 4.5e-9          # run time after the step, a strobe period and more
CODE_EDGE_S    = 10e-12          # code pin edges, as the logic's bridges give them
STEPS_A_CYCLE  = 200
TOP_PERIOD_S   = 85e-12          # band 31 with margin; tt runs 97 ps without the detector's copies
BAND_PERIOD_S  = 5.5e-12         # added per band below 31, same margin
SPEED          = {"ff": 0.8}     # ring period against tt and ss
SPAN_MIN_PCT   = 12.0
STEP_MIN_PCT   = 0.006
STEP_MAX_PCT   = 0.015
KICK_MAX_PS    = 0.3
WIDE_STEP      = 32              # codes of the larger step, from the same start code
SETTLE_SHARE   = 0.1             # frequency within this share of its final step
SETTLE_PERIODS = 6               # periods a window of the settling read
STROBE_S       = (3.333e-9, 5.0e-9)   # ck_ref4 period at 1.2 and 0.8 GHz input
CARRY_MAX      = 2.0             # 32-code step against the mean step


# ----------------------------------------------------------------------------
# Edge and phase arithmetic
# ----------------------------------------------------------------------------

def rising_edges(time, value, level):
    """Rising crossings of a clock, with a clear error when there are too few."""
    edges = measure.crossings(time, value, level, "rise")
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} rising edges at {level:.3f} V")
    return edges


def mean_period(edges, stop, count):
    """Least-squares period of the last count edges before stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[edges < stop][-count:]
    if count < 3 or inside.size < count:
        raise measure.MeasureError(f"{inside.size} edges before {stop:.4g} s, need {max(count, 3)}")
    slope, _ = np.polyfit(np.arange(inside.size, dtype=float), inside, 1)
    return float(slope)


def carry_kick(stepped, reference, t_step, quiet_s):
    """Phase residual of a stepped run against a reference run held at the old code (s).

    Both runs are one deck that differs only after t_step, so their start-up drift is
    identical and edge k of one pairs with edge k of the other. After the step the gap
    between them is the ramp of the new period plus the kick. A line fitted to the gap
    from quiet_s after the step to the end gives the ramp, and the residual of every
    edge after the step against that ramp is the kick. Returns (residuals, relative
    period change), residuals positive when the stepped ring runs late.
    """
    stepped = np.asarray(stepped, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if stepped.ndim != 1 or reference.ndim != 1:
        raise measure.MeasureError("edges must be one-dimensional")
    count = min(stepped.size, reference.size)
    if count < 3:
        raise measure.MeasureError(f"{count} paired edges, need 3")
    stepped, reference = stepped[:count], reference[:count]
    gap = stepped - reference

    after = stepped >= t_step
    quiet = stepped >= t_step + quiet_s
    if np.count_nonzero(quiet) < 3:
        raise measure.MeasureError(f"{np.count_nonzero(quiet)} edges after the kick settles, need 3")
    slope, _ = np.polyfit(stepped[quiet] - t_step, gap[quiet], 1)
    return gap[after] - slope * (stepped[after] - t_step), float(slope)


def settling_time(edges, residual, t_step, fraction=0.9):
    """Time from the step until the residual stays past fraction of its last value (s)."""
    edges = np.asarray(edges, dtype=float)
    residual = np.asarray(residual, dtype=float)
    if edges.shape != residual.shape or edges.size < 2:
        raise measure.MeasureError(f"edges and residuals differ or hold under 2 values "
                                   f"({edges.shape} and {residual.shape})")
    final = residual[-1]
    short = np.flatnonzero(np.abs(residual) < fraction * abs(final))
    if short.size == 0:
        return float(edges[0] - t_step)
    if short[-1] == edges.size - 1:
        raise measure.MeasureError("residual is still short of its last value at the last edge")
    return float(edges[short[-1] + 1] - t_step)


def frequency_settling(stepped, reference, t_step, slope, share=SETTLE_SHARE, periods=SETTLE_PERIODS):
    """Time from the step until the frequency change stays within share of its final value (s).

    stepped and reference are paired edges of one deck that differs only after t_step,
    and slope is the final relative period change (as carry_kick gives it). The change
    is averaged over windows of periods, because a one-LSB step moves a single period by
    a few hundredths of a picosecond, near the time resolution of the edges; the time
    given is the centre of the first window after the last one that is off.
    """
    stepped = np.asarray(stepped, dtype=float)
    reference = np.asarray(reference, dtype=float)
    count = min(stepped.size, reference.size)
    if count < periods + 2 or not np.isfinite(slope) or slope == 0:
        raise measure.MeasureError(f"{count} paired edges and final change {slope}: cannot settle")
    stepped, reference = stepped[:count], reference[:count]
    gap = stepped - reference

    # windows that end after the step
    first = int(np.searchsorted(stepped, t_step))
    starts = np.arange(max(first - periods, 0), count - periods)
    if starts.size < 2:
        raise measure.MeasureError("fewer than 2 windows after the step")
    change = (gap[starts + periods] - gap[starts]) / (reference[starts + periods] - reference[starts])
    off = np.abs(change - slope) > share * abs(slope)
    if off[-1]:
        raise measure.MeasureError("the last window is still off its final change")
    settled = starts[np.flatnonzero(off)[-1] + 1] if off.any() else starts[0]
    return float(max((stepped[settled] + stepped[settled + periods]) / 2 - t_step, 0.0))


def carry_ratios(currents):
    """{k: step from code 32k-1 to 32k over the mean step} for k = 1 to 31, from {code: current}."""
    needed = [0, 1023] + [c for k in range(1, 32) for c in (32 * k - 1, 32 * k)]
    missing = [code for code in needed if code not in currents]
    if missing:
        raise measure.MeasureError(f"no current at codes {missing[:4]}")
    mean = (currents[1023] - currents[0]) / 1023
    if not mean > 0:
        raise measure.MeasureError(f"DAC current does not rise over the codes (mean step {mean:.3g} A)")
    return {k: (currents[32 * k] - currents[32 * k - 1]) / mean for k in range(1, 32)}


def latency(settling, strobe):
    """Decisions until a code change has settled, one when it settles within a strobe period."""
    if not (settling >= 0 and strobe > 0):
        raise measure.MeasureError(f"settling {settling} and strobe {strobe} must be positive")
    return max(1, int(np.ceil(settling / strobe)))


def largest(residuals):
    """Largest magnitude of a set of residuals (s)."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0:
        raise measure.MeasureError("no residuals")
    return float(np.max(np.abs(residuals)))


def span_pct(f_low, f_high):
    """Tuning span of the DAC as a share of its lowest frequency (%)."""
    if not (f_low > 0 and f_high > 0):
        raise measure.MeasureError(f"frequencies must be positive, got {f_low} and {f_high}")
    return (f_high - f_low) / f_low * 100


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(before, after, t_step):
    """DAC pin sources, each stepping from its old to its new bit with 10 ps edges."""
    lines = []
    for k, (old, new) in enumerate(zip(bits(before, 10), bits(after, 10))):
        if old == new:
            lines.append(f"Vdac{k} dac{k} 0 {{vdd*{old}}}")
        else:
            lines.append(f"Vdac{k} dac{k} 0 PWL(0 {{vdd*{old}}} {t_step:.6e} {{vdd*{old}}} "
                         f"{t_step + CODE_EDGE_S:.6e} {{vdd*{new}}})")
    return "\n".join(lines) + "\n"


def ring_deck(corner, band, before, after, t_step, t_stop, title, load=None):
    """Free-running clock core with its lane loads, stepped from one DAC code to another.

    load names a deck fragment of further loads on the clock core's nodes."""
    text = spice.deck_start(corner, title)
    text += spice.flatten(spice.CIRCUITS / "clock_core.sp") + "\n"
    text += spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"

    # supplies and static pins
    text += "Vdd vdd 0 {vdd}\nVlane vdd_lane 0 {vdd}\n"
    text += "Ven ring_en 0 {vdd}\nVpulse pulse 0 0\nVtap tap_mid 0 0\nVsel bb_sel 0 0\nVswap out_swap 0 0\n"
    for k, bit in enumerate(bits(band, 5)):
        text += f"Vband{k} band{k} 0 {{vdd*{bit}}}\n"
    text += code_sources(before, after, t_step)

    # core and lane loads
    text += ("Xcore pulse tap_mid bb_sel band0 band1 band2 band3 band4"
             " dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en out_swap"
             " ck0 ck90 ck180 ck270 ck_ring4 bb_cross bb_polarity skip vdd 0 clock_core\n")
    for name in ("ck0", "ck90", "ck180", "ck270"):
        text += f"Xl_{name} {name} vdd_lane 0 lane_load\n"
    if load:
        text += f'.include "{Path(load).resolve()}"\n'
    text += ".ic v(xcore.s0p)=0 v(xcore.s0n)={vdd} v(xcore.s1p)=0 v(xcore.s1n)={vdd}\n"

    period = (TOP_PERIOD_S + BAND_PERIOD_S * (31 - band)) * SPEED.get(corner.name, 1.0)
    step = period / STEPS_A_CYCLE
    text += f".options method=trap rshunt=1e10\n.tran {step:.3e} {t_stop:.6e} 0 {step:.3e}\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    text += "wrdata wave.txt v(ck0) v(xcore.xring.vtop) v(xcore.xring.xdac.pbias) v(xcore.xring.xdac.pbias_lo) v(xcore.xring.xdac.dump)\n"
    text += ".endc\n.end\n"
    return text


def run_edges(corner, folder, band, before, after, t_step, t_stop, title, load=None):
    folder = Path(folder)
    spice.run(ring_deck(corner, band, before, after, t_step, t_stop, title, load), folder, "deck")
    wave = measure.read_wrdata(folder / "wave.txt")
    if wave["time"][-1] < t_stop * 0.999:
        raise spice.SpiceError(f"{folder}: run stopped at {wave['time'][-1]:.4g} s")
    edges = rising_edges(wave["time"], wave["v(ck0)"], corner.vdd / 2)
    steps = np.count_nonzero((wave["time"] >= edges[0]) & (wave["time"] < edges[-1])) / (edges.size - 1)
    if steps < STEPS_A_CYCLE:
        raise spice.SpiceError(f"{folder}: {steps:.0f} time steps a ring cycle, under {STEPS_A_CYCLE}")
    return edges, wave


def sweep_deck(corner, cell, vtop, codes):
    """ring_dac alone with vtop held, one operating point a code, each current echoed."""
    lines = [f"* ring DAC codes at vtop {vtop:.4f} V", f'.include "{corner.header}"', cell,
             "Vdd vdd 0 {vdd}", "Ven ring_en 0 {vdd}", f"Vtop vtop 0 {vtop:.5f}"]
    lines += [f"Vdac{k} dac{k} 0 0" for k in range(10)]
    lines += ["Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en vtop vdd 0 ring_dac",
              ".options rshunt=1e10", ".control"]
    for code in codes:
        lines += [f"alter vdac{k} dc={corner.vdd * ((code >> k) & 1)}" for k in range(10)]
        lines += ["op", f"echo dac_current_{code} = $&i(vtop)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def code_currents(corner, folder, vtop):
    """{code: current into the held vtop} at both ends and both sides of every 32-code carry."""
    codes = [0, 1023] + [c for k in range(1, 32) for c in (32 * k - 1, 32 * k)]
    cell = dac_cell(corner.netlist.read_text())
    log, _ = spice.run(sweep_deck(corner, cell, vtop, codes), folder, f"codes_{vtop * 1e3:.0f}mv")
    found = spice.measures(log, [f"dac_current_{code}" for code in codes])
    return {code: found[f"dac_current_{code}"] for code in codes}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def carry_case(corner, folder, band, before, load=None, wide=False):
    """Kick of the step before -> before+1, its settling, the local step and the bias swings.

    With wide set, a second run steps before -> before+32 against the same reference, and
    its frequency settling is added.
    """
    t_step = SETTLE_S
    t_stop = SETTLE_S + AFTER_S
    after = before + 1
    stepped, wave = run_edges(corner, folder / f"b{band}_c{before}_step", band, before, after,
                              t_step, t_stop, f"carry {before} to {after}, band {band}", load)
    reference, _ = run_edges(corner, folder / f"b{band}_c{before}_ref", band, before, before,
                             t_step, t_stop, f"carry reference {before}, band {band}", load)
    residual, slope = carry_kick(stepped, reference, t_step, QUIET_S)
    later = stepped[stepped >= t_step][:residual.size]
    result = {
        "kick": largest(residual),
        "settled": float(residual[-1]),
        "settling": settling_time(later, residual, t_step),
        "frequency_settling": frequency_settling(stepped, reference, t_step, slope),
        "step_pct": -slope * 100,
        "f": 1 / mean_period(reference, t_step, FIT_EDGES),
        "gap_before": largest((stepped[:reference.size] - reference[:stepped.size])[stepped[:reference.size] < t_step]),
    }
    if wide:
        top = before + WIDE_STEP
        widened, _ = run_edges(corner, folder / f"b{band}_c{before}_wide", band, before, top,
                               t_step, t_stop, f"step {before} to {top}, band {band}", load)
        _, wide_slope = carry_kick(widened, reference, t_step, QUIET_S)
        result["wide_settling"] = frequency_settling(widened, reference, t_step, wide_slope)
        result["wide_step_pct"] = -wide_slope * 100

    # bias swings after the step, against their mean just before it
    t = wave["time"]
    later = t >= t_step
    previous = (t >= t_step - 0.2e-9) & (t < t_step)
    for name in ("xring.vtop", "xring.xdac.pbias", "xring.xdac.pbias_lo", "xring.xdac.dump"):
        value = wave[f"v(xcore.{name})"]
        result[name.split(".")[-1]] = float(np.max(np.abs(value[later] - np.mean(value[previous]))))
    result["dump_offset"] = float(np.mean(wave["v(xcore.xring.xdac.dump)"][previous]
                                          - wave["v(xcore.xring.vtop)"][previous]))
    result["vtop_level"] = float(np.mean(wave["v(xcore.xring.vtop)"][previous]))
    return result


def span_case(corner, folder, band, load=None):
    """Frequencies at both DAC ends, and vtop at code 0."""
    t_stop = SPAN_STOP_S
    frequency = {}
    for code in (0, 1023):
        edges, wave = run_edges(corner, folder / f"b{band}_c{code}", band, code, code, t_stop, t_stop,
                                f"span end {code}, band {band}", load)
        frequency[code] = 1 / mean_period(edges, t_stop, SPAN_EDGES)
        if code == 0:
            vtop = float(np.mean(wave["v(xcore.xring.vtop)"][wave["time"] >= t_stop - 0.5e-9]))
    return frequency[0], frequency[1023], vtop


def main():
    parser = argparse.ArgumentParser(description="DAC carry kick, settling, span and 32-code steps at one corner")
    parser.add_argument("--carry-bands", type=int, nargs="*", default=list(CARRY_BANDS))
    parser.add_argument("--span-bands", type=int, nargs="*", default=list(SPAN_BANDS))
    parser.add_argument("--carries", type=int, nargs="*", default=list(CARRIES))
    parser.add_argument("--load", type=Path, help="deck fragment of further loads on the clock core")
    options = parser.parse_args()
    if options.load is not None and not options.load.is_file():
        raise SystemExit(f"carry: {options.load} is missing")

    corner = spice.corner_from_env()
    folder = corner.folder
    kicks, steps, spans, failed = {c: [] for c in options.carries}, [], [], False
    settling, wide_settling, ratios = [], [], []
    try:
        for band in options.carry_bands:
            for before in options.carries:
                wide = before == options.carries[0]
                result = carry_case(corner, folder, band, before, options.load, wide)
                kicks[before].append(result["kick"])
                settling.append(result["frequency_settling"])
                print(f"# band {band} {before}->{before + 1}: {result['f'] / 1e9:.4f} GHz, "
                      f"kick {result['kick'] * 1e12:.3f} ps, last {result['settled'] * 1e12:.3f} ps, "
                      f"90% in {result['settling'] * 1e9:.2f} ns, local step {result['step_pct']:.4f} %, "
                      f"frequency within {SETTLE_SHARE:.0%} in {result['frequency_settling'] * 1e9:.2f} ns, "
                      f"swing mV vtop {result['vtop'] * 1e3:.2f} pbias {result['pbias'] * 1e3:.2f} "
                      f"pbias_lo {result['pbias_lo'] * 1e3:.2f} dump {result['dump'] * 1e3:.2f}, "
                      f"dump - vtop {result['dump_offset'] * 1e3:.1f} mV, "
                      f"gap before step {result['gap_before'] * 1e12:.4f} ps", flush=True)
                if wide:
                    wide_settling.append(result["wide_settling"])
                    print(f"# band {band} {before}->{before + WIDE_STEP}: step {result['wide_step_pct']:.4f} %, "
                          f"frequency within {SETTLE_SHARE:.0%} in {result['wide_settling'] * 1e9:.2f} ns", flush=True)
        for band in options.span_bands:
            f_low, f_high, vtop = span_case(corner, folder, band, options.load)
            spans.append(span_pct(f_low, f_high))
            steps.append(spans[-1] / 1023)
            print(f"# band {band}: {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz, span {spans[-1]:.2f} %, "
                  f"vtop {vtop:.4f} V at code 0", flush=True)

            # every 32-code step at this band's running vtop
            ratio = carry_ratios(code_currents(corner, folder / f"codes_b{band}", vtop))
            ratios += ratio.values()
            low, high = min(ratio, key=ratio.get), max(ratio, key=ratio.get)
            print(f"# band {band} 32-code steps over the mean step, ring_dac at vtop {vtop:.4f} V: "
                  + " ".join(f"{ratio[k]:.2f}" for k in sorted(ratio))
                  + f" (least {ratio[low]:.2f} at {32 * low - 1}/{32 * low}, "
                  f"most {ratio[high]:.2f} at {32 * high - 1}/{32 * high})", flush=True)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"# run failed: {error}", flush=True)
        failed = True
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()
    if failed:
        return 1

    # figures
    for before, values in kicks.items():
        if values:
            print(f"carry_ps_{before} = {max(values) * 1e12:.3f}")
    if spans:
        print(f"step_pct = {max(steps):.4f}")
        print(f"step_min_pct = {min(steps):.4f}")
        print(f"span_pct = {min(spans):.2f}")
    if ratios:
        print(f"carry32_min_ratio = {min(ratios):.3f}")
        print(f"carry32_max_ratio = {max(ratios):.3f}")
    worst_settling = max(settling + wide_settling, default=0.0)
    if settling:
        print(f"settle_1lsb_ns = {max(settling) * 1e9:.3f}")
    if wide_settling:
        print(f"settle_32_ns = {max(wide_settling) * 1e9:.3f}")
    if settling or wide_settling:
        for strobe in STROBE_S:
            print(f"# strobe period {strobe * 1e9:.2f} ns: latency {latency(worst_settling, strobe)} decision(s)")
        print(f"latency_decisions = {latency(worst_settling, STROBE_S[0])}")
    worst_kick = max((max(v) for v in kicks.values() if v), default=0.0)
    inside = (worst_kick <= KICK_MAX_PS * 1e-12 and all(s >= SPAN_MIN_PCT for s in spans)
              and all(STEP_MIN_PCT <= s <= STEP_MAX_PCT for s in steps)
              and all(0 < r <= CARRY_MAX for r in ratios) and worst_settling <= STROBE_S[0])
    print(f"# budgets {'met' if inside else 'NOT met'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
