#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# strobe.py   Detector zero against the skipped pulse centre
# ----------------------------------------------------------------------------

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

EDGE_S        = 37.5e-12    # 0-100% input edge, 30 ps from 10 to 90%
RING_EDGE_S   = 40e-12      # 0-100% edge of the ring-like drive
SOURCE_OHM    = 50
START_S       = 0.2e-9      # first input edge
SEL_AFTER_S   = 1.0e-9      # bb_sel rises at the first ck_ref4 edge after this
SEL_DELAY_S   = 22e-12      # bb_sel after that ck_ref4 edge
SEL_EDGE_S    = 10e-12
STROBES       = 2           # one of each parity
STEPS_A_CYCLE = 200         # largest time step, as a share of a ring cycle
BAND          = 27
BRACKET_S     = 2e-12       # half-width of the first search bracket
SAMPLE_LAG_S  = 9.8e-12     # comparator decision after its clk_i rise, tt
ROUNDS        = 3
JOBS          = 3


# ----------------------------------------------------------------------------
# Waveform analysis
# ----------------------------------------------------------------------------

def pulse_centres(time, pulse, ck, level):
    """Centres of the injection pulses, with +1 for a rising ck edge and -1 for a falling one."""
    rises = measure.crossings(time, pulse, level, "rise")
    falls = measure.crossings(time, pulse, level, "fall")
    if rises.size == 0:
        raise measure.MeasureError("no pulse on the pulse node")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0:
        raise measure.MeasureError("no pulse ends on the pulse node")
    centres = (rises[:count] + falls[:count]) / 2
    ck_rises = measure.crossings(time, ck, level, "rise")
    ck_falls = measure.crossings(time, ck, level, "fall")
    parity = []
    for start in rises[:count]:
        last_rise = ck_rises[ck_rises < start]
        last_fall = ck_falls[ck_falls < start]
        if last_rise.size == 0 and last_fall.size == 0:
            raise measure.MeasureError(f"pulse at {start * 1e9:.3f} ns has no ck edge before it")
        rise_time = last_rise[-1] if last_rise.size else -np.inf
        fall_time = last_fall[-1] if last_fall.size else -np.inf
        parity.append(1 if rise_time > fall_time else -1)
    return centres, np.array(parity)


def ring_edges(centres, parity, offsets, period, stop):
    """Rising edges of a ring-like drive at 4 f_in, one at each pulse centre plus its parity's offset.

    offsets maps +1 and -1 to seconds. One more rising edge sits halfway between the
    edges of neighbouring pulses, as a ring at four times the input has.
    """
    if len(centres) < 2:
        raise measure.MeasureError("need at least two pulse centres to place the ring edges")
    anchors = np.array([c + offsets[int(p)] for c, p in zip(centres, parity)])
    ring_period = period / 4
    edges = []
    t = anchors[0] - 2 * ring_period
    while t > 0:
        edges.insert(0, t)
        t -= ring_period
    for first, second in zip(anchors[:-1], anchors[1:]):
        edges += [first, (first + second) / 2]
    t = anchors[-1]
    while t < stop:
        edges.append(t)
        t += ring_period
    return np.array(edges)


def drive_pwl(rises, edge, stop):
    """PWL points (t, fraction of vdd) of a square wave rising at each time in rises."""
    points = [(0.0, 0.0)]
    for first, second in zip(rises[:-1], rises[1:]):
        fall = (first + second) / 2
        points += [(first - edge / 2, 0.0), (first + edge / 2, 1.0),
                   (fall - edge / 2, 1.0), (fall + edge / 2, 0.0)]
    clean = [points[0]]
    for t, v in points[1:]:
        if t > clean[-1][0] and t < stop:
            clean.append((t, v))
    return clean


def strobes(time, clk_bb, cross, diff_ring, centres, parity, period, level, start=0.0):
    """Each strobe's parity, time, decision and ring crossing against the skipped pulse centre.

    The skipped pulse's centre comes from the reference run, which skips no pulse.
    The decision is read from bb_cross 0.6 input cycles after the strobe. Strobes
    before start (bb_sel) are left out.
    """
    found = []
    ring_rises = measure.crossings(time, diff_ring, 0.0, "rise")
    for strobe in measure.crossings(time, clk_bb, level, "rise"):
        if strobe < start:
            continue
        nearest = int(np.argmin(np.abs(centres - strobe)))
        if abs(centres[nearest] - strobe) > period / 8:
            raise measure.MeasureError(f"strobe at {strobe * 1e9:.4f} ns is no pulse centre")
        centre = centres[nearest]
        read = strobe + 0.6 * period
        if read > time[-1]:
            break
        decision = int(np.interp(read, time, cross) > level)
        near = ring_rises[np.abs(ring_rises - centre) < period / 8]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} ring crossings near the centre at {centre * 1e9:.4f} ns")
        found.append({"parity": int(parity[nearest]), "time": strobe, "centre": centre,
                      "decision": decision, "offset": near[0] - centre})
    return found


def zero_crossing(trials):
    """Ring offset where the decision changes from 1 (ring early) to 0 (ring late).

    trials is a list of (offset, decision). The two neighbours across the change are
    averaged. A decision that changes more than once or never raises.
    """
    if not trials:
        raise measure.MeasureError("no trials")
    ordered = sorted(trials)
    decisions = [d for _, d in ordered]
    changes = sum(1 for a, b in zip(decisions[:-1], decisions[1:]) if a != b)
    if changes == 0:
        raise measure.MeasureError(f"the decision is {decisions[0]} over every offset, no zero inside")
    if changes > 1 or decisions[0] != 1:
        raise measure.MeasureError(f"decisions {decisions} against offsets do not change once from 1 to 0")
    k = decisions.index(0)
    return (ordered[k - 1][0] + ordered[k][0]) / 2


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The corrector is left out to save run time. Its skew stage drives ck and ckb
# in the top, and two inverters from 50 ohm stand in for it here.
BUFFER = """.subckt strobe_buffer in out vdd vss
Np out in vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn out in vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
.ends strobe_buffer
"""

def input_pwl(period, stop, invert=False):
    points, k = [(0.0, 1.0 if invert else 0.0)], 0
    low, high = (1.0, 0.0) if invert else (0.0, 1.0)
    while START_S + k * period < stop:
        rise = START_S + k * period
        fall = rise + period / 2
        points += [(rise, low), (rise + EDGE_S, high), (fall, high), (fall + EDGE_S, low)]
        k += 1
    return points


def pwl_text(points):
    return " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in points)


def deck(corner, period, stop, sel_time, ring, name):
    text = spice.deck_start(corner, f"strobe alignment {name}")
    text += spice.flatten(spice.CIRCUITS / "bbpd.sp") + "\n"
    text += BUFFER

    # supplies, complementary inputs through 50 ohm, reference divider
    text += "Vdd vdd 0 {vdd}\nVlow low 0 0\nVhigh high 0 {vdd}\n"
    for clock, invert in (("ck", False), ("ckb", True)):
        text += f"V{clock} {clock}_src 0 PWL({pwl_text(input_pwl(period, stop, invert))})\n"
        text += f"R{clock} {clock}_src {clock}_pin {{{SOURCE_OHM}*rfac}}\n"
        text += (f"X{clock}1 {clock}_pin {clock}_mid vdd 0 strobe_buffer\n"
                 f"X{clock}2 {clock}_mid {clock} vdd 0 strobe_buffer\n")
    text += "Xdiv_ref ck ck_ref4 vdd 0 div4\n"

    # doubler with its injector gate
    text += "Xdoubler ck ckb high skip pulse tap_mid vdd 0 doubler\n"
    text += "Vmid mid 0 {vdd/2}\nXinj pulse mid mid vdd 0 injector\n"

    # bb_sel from the logic
    if sel_time is None:
        text += "Vsel bb_sel 0 0\n"
    else:
        text += (f"Vsel bb_sel 0 PWL(0 0 {sel_time:.6e} 0 {sel_time + SEL_EDGE_S:.6e} {{vdd}})\n")

    # ring-like stage 1: a driven stage, then stage 1 with the loads it has in the ring
    text += f"Vra ra 0 PWL({pwl_text(ring)})\n"
    text += f"Vrb rb 0 PWL({pwl_text([(t, 1 - v) for t, v in ring])})\n"
    text += "Vtop vtop 0 {vdd}\n"
    text += "Xstage0 ra rb s0p s0n vtop vdd 0 ring_stage\n"
    text += "Xstage1 s0p s0n s1p s1n vtop vdd 0 ring_stage\n"
    text += "Xstage2 s1p s1n s2p s2n vtop vdd 0 ring_stage\n"
    bits = " ".join("high" if (BAND >> k) & 1 else "low" for k in range(5))
    for node in ("s1p", "s1n"):
        text += f"Xbank_{node} {node} {bits} vdd 0 band_bank\n"
    text += "Xinj1 low s1p s1n vdd 0 injector\n"
    text += "Xdum45 s1p s1n ck45 vdd 0 cml2cmos\nXdum225 s1n s1p ck225 vdd 0 cml2cmos\n"

    # detector, stage 3 held at one polarity
    text += "Xbbpd tap_mid bb_sel skip ck45 ck225 high low bb_cross bb_polarity vdd 0 bbpd\n"

    # wires between blocks
    for net in ("ck", "ckb", "ck_rx", "ck_ref4", "pulse", "tap_mid", "skip", "ck45", "ck225",
                "bb_cross", "bb_polarity", "s0p", "s0n", "s1p", "s1n", "s2p", "s2n"):
        text += f"Cw_{net} {net} 0 {{0.5f*wire*cfac}}\n"

    step = period / 4 / STEPS_A_CYCLE
    # The operating point does not converge with the ring-like stages driven from
    # PWL sources, so the run starts from zero and settles before bb_sel rises.
    text += f".options method=trap rshunt=1e10\n.tran {step:.3e} {stop:.6e} uic\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
    text += (f"wrdata {name}.txt v(pulse) v(ck) v(ck_ref4) v(tap_mid) v(skip) v(xbbpd.clk_bb)"
             " v(xbbpd.xcross.clk_i) v(bb_cross) v(s1p) v(s1n) v(ck45) v(ck225)\n")
    text += ".endc\n.end\n"
    return text


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, corner, frequency, folder):
        self.corner = corner
        self.period = 1 / frequency
        self.folder = Path(folder)
        self.level = corner.vdd / 2

    def simulate(self, name, stop, sel_time, offsets, centres=None, parity=None):
        if centres is None:
            ring = drive_pwl(np.arange(START_S, stop, self.period / 4), RING_EDGE_S, stop)
        else:
            ring = drive_pwl(ring_edges(centres, parity, offsets, self.period, stop), RING_EDGE_S, stop)
        spice.run(deck(self.corner, self.period, stop, sel_time, ring, name), self.folder, name)
        return measure.read_wrdata(self.folder / f"{name}.txt")

    def reference(self, stop):
        """Pulse centres of both parities up to stop, every pulse present, and the ck_ref4 rising edges.

        A short run gives the last centre of each parity and the last ck_ref4 edge,
        and the rest follow from the input period.
        """
        wave = self.simulate("reference", SEL_AFTER_S + 1.5 * self.period, None, None)
        t = wave["time"]
        centres, parity = pulse_centres(t, wave["v(pulse)"], wave["v(ck)"], self.level)
        ref4 = measure.crossings(t, wave["v(ck_ref4)"], self.level, "rise")
        if ref4.size == 0 or not (np.any(parity == 1) and np.any(parity == -1)):
            raise measure.MeasureError("the reference run holds no ck_ref4 edge or misses a pulse parity")
        spacing = abs(np.diff(centres[-3:]) - self.period / 2).max()
        all_centres, all_parity = [], []
        for p in (1, -1):
            last = centres[parity == p][-1]
            for k in range(-int(last / self.period), int((stop - last) / self.period) + 2):
                all_centres.append(last + k * self.period)
                all_parity.append(p)
        order = np.argsort(all_centres)
        centres, parity = np.array(all_centres)[order], np.array(all_parity)[order]
        keep = centres > START_S
        edges = ref4[-1] + 4 * self.period * np.arange(-int(ref4[-1] / (4 * self.period)), int(stop / (4 * self.period)) + 2)
        later = edges[edges > SEL_AFTER_S]
        return centres[keep], parity[keep], edges, later[0] + SEL_DELAY_S, spacing

    def trial(self, name, sel_time, offsets, centres, parity):
        stop = sel_time + 8 * self.period
        wave = self.simulate(name, stop, sel_time, offsets, centres, parity)
        t = wave["time"]
        found = strobes(t, wave["v(xbbpd.clk_bb)"], wave["v(bb_cross)"], wave["v(s1p)"] - wave["v(s1n)"],
                        centres, parity, self.period, self.level, sel_time)
        if len(found) < STROBES:
            raise measure.MeasureError(f"{name}: {len(found)} strobes, expected {STROBES}")
        # skipped pulses: no pulse starts near the strobe
        rises = measure.crossings(t, wave["v(pulse)"], self.level, "rise")
        for item in found:
            if np.any(np.abs(rises - item["centre"]) < self.period / 8):
                raise measure.MeasureError(f"{name}: the strobed pulse at {item['centre'] * 1e9:.4f} ns was not skipped")
            clk_i = measure.crossings(t, wave["v(xbbpd.xcross.clk_i)"], self.level, "rise")
            item["clk_i"] = clk_i[np.argmin(np.abs(clk_i - item["time"]))] - item["centre"]
            s1 = measure.crossings(t, wave["v(s1p)"] - wave["v(s1n)"], 0.0, "rise")
            out = measure.crossings(t, wave["v(ck45)"] - wave["v(ck225)"], 0.0, "rise")
            s1_near = s1[np.argmin(np.abs(s1 - item["centre"]))]
            item["converter"] = out[np.argmin(np.abs(out - s1_near - 20e-12))] - s1_near
        return found[:STROBES], wave


def timing_report(found, ref4, period, sel_time):
    """Strobe positions against the ck_ref4 edges around them, in input cycles."""
    lines, margins = [], []
    for item in found:
        before = ref4[ref4 < item["time"]]
        after = ref4[ref4 > item["time"]]
        if before.size == 0 or after.size == 0:
            raise measure.MeasureError("a strobe has no ck_ref4 edge on one side")
        margins += [(item["time"] - before[-1]) / period, (after[0] - item["time"]) / period]
        lines.append(f"# strobe parity {item['parity']:+d}: {(item['time'] - before[-1]) / period:.2f} cycles "
                     f"after ck_ref4, {(after[0] - item['time']) / period:.2f} before the next")
    periods = [int(np.searchsorted(ref4, item["time"])) for item in found]
    if len(set(periods)) != len(periods):
        raise measure.MeasureError("two strobes fall in one ck_ref4 period")
    return lines, min(margins)


def main():
    parser = argparse.ArgumentParser(description="Detector zero against the skipped pulse centre.")
    parser.add_argument("--frequency", type=float, default=1.2e9, help="input frequency (Hz)")
    parser.add_argument("--timing-only", action="store_true", help="strobe timing against ck_ref4, no search")
    parser.add_argument("--jobs", type=int, default=JOBS, help="trials run side by side")
    options = parser.parse_args()

    corner = spice.corner_from_env()
    bench = Bench(corner, options.frequency, corner.folder)
    try:
        search(bench, options)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()


def search(bench, options):
    jobs_wide = options.jobs
    stop = SEL_AFTER_S + 14 * bench.period
    centres, parity, ref4, sel_time, spacing = bench.reference(stop)
    print(f"# pulse spacing error {spacing * 1e12:.3f} ps", flush=True)

    # first trial: ring edges at the centres
    first, _ = bench.trial("trial_0", sel_time, {1: 0.0, -1: 0.0}, centres, parity)
    lines, margin = timing_report(first, ref4, bench.period, sel_time)
    print("\n".join(lines))
    print(f"strobe_margin_cycles = {margin:.2f}", flush=True)
    for item in first:
        print(f"# parity {item['parity']:+d}: clk_i {item['clk_i'] * 1e12:.2f} ps after the centre, "
              f"converter {item['converter'] * 1e12:.2f} ps, ring stage delay {item['offset'] * 1e12:.2f} ps, "
              f"decision {item['decision']}", flush=True)
    if options.timing_only:
        return

    # search in drive offset u, the ring crossing then sits at u + stage delay
    stage = {item["parity"]: item["offset"] for item in first}
    guess = {item["parity"]: item["clk_i"] + SAMPLE_LAG_S - item["converter"] - item["offset"] for item in first}
    bracket = {p: [guess[p] - BRACKET_S, guess[p] + BRACKET_S] for p in (1, -1)}
    trials = {1: [], -1: []}
    count = 0
    with ThreadPoolExecutor(max_workers=jobs_wide) as pool:
        for round_number in range(ROUNDS):
            jobs = []
            for k in range(1, JOBS + 1):
                offsets = {p: bracket[p][0] + k * (bracket[p][1] - bracket[p][0]) / (JOBS + 1)
                           for p in (1, -1)}
                count += 1
                jobs.append((offsets, pool.submit(bench.trial, f"trial_{count}", sel_time, offsets, centres, parity)))
            for offsets, job in jobs:
                found, _ = job.result()
                for item in found:
                    trials[item["parity"]].append((offsets[item["parity"]], item["decision"], item["offset"]))
            for p in (1, -1):
                points = sorted(trials[p])
                ones = [u for u, d, _ in points if d == 1 and bracket[p][0] <= u <= bracket[p][1]]
                zeros = [u for u, d, _ in points if d == 0 and bracket[p][0] <= u <= bracket[p][1]]
                low = max(ones) if ones else bracket[p][0]
                high = min(zeros) if zeros else bracket[p][1]
                if not ones and not zeros:
                    raise measure.MeasureError("no trial inside the bracket")
                if low >= high:
                    raise measure.MeasureError(f"parity {p:+d}: decisions are not monotonic in the offset")
                if not ones:
                    low = bracket[p][0] - (bracket[p][1] - bracket[p][0])
                if not zeros:
                    high = bracket[p][1] + (bracket[p][1] - bracket[p][0])
                bracket[p] = [low, high]
            print(f"# round {round_number + 1}: " + ", ".join(
                f"parity {p:+d} {bracket[p][0] * 1e12:.3f} to {bracket[p][1] * 1e12:.3f} ps" for p in (1, -1)),
                flush=True)

    for p, label in ((1, "rise"), (-1, "fall")):
        measured = [(x, d) for _, d, x in trials[p]]
        zero = zero_crossing(measured)
        print(f"zero_{label}_ps = {zero * 1e12:.3f}")
    print(f"# ring stage delays {stage[1] * 1e12:.2f} and {stage[-1] * 1e12:.2f} ps")


if __name__ == "__main__":
    main()
