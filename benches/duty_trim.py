#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty_trim.py   Duty comparator offset against trim code
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, mismatch, price, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CLOCK_HZ        = 300e6        # fastest ck_ref4, the least precharge time
CODES           = tuple(range(32))
MID_CODE        = 16
SEEDS           = tuple(range(1, 21))     # the outputs bench's named seeds
SEED_CODES      = (0, 15, 16, 17, 31)
REPEAT          = 2            # clocks a level
RESOLUTION      = 70e-6        # bracket width that ends a search of the nominal curve (V)
SEED_RESOLUTION = 100e-6       # the same for the seeds
ROUNDS          = 10

# A largest step of 5 ps or more stopped some runs with a time step too small in the
# comparator's clock buffer, and 4 ps stopped one run of 116 clocks at ff, which ran
# at 3 ps. A run that stops so is repeated once at RETRY_STEP.
STEP            = 4e-12
RETRY_STEP      = 3e-12


class TrimError(measure.MeasureError):
    pass


# ----------------------------------------------------------------------------
# Threshold from a decision record
# ----------------------------------------------------------------------------

MISS_SHARE      = 0.25         # share of decisions off the best cut that marks a record garbled


@dataclass
class Bracket:
    low: float       # lower edge of the best cut
    high: float      # upper edge of the best cut
    misses: int      # decisions on the wrong side of it
    inner: tuple     # levels from low to high

    @property
    def threshold(self):
        return 0.5 * (self.low + self.high)

    @property
    def width(self):
        return self.high - self.low

    @property
    def gap(self):
        """Widest stretch between adjacent levels inside the bracket."""
        return float(np.max(np.diff(self.inner)))

    def widest(self):
        """(lower, upper) level of the widest stretch."""
        k = int(np.argmax(np.diff(self.inner)))
        return self.inner[k], self.inner[k + 1]


def tallies(record):
    """Sorted levels with the clocks that decided 0 and 1 at each, from (level, decision) clocks."""
    found = {}
    for item in record:
        try:
            level, decision = item
            level = float(level)
        except (TypeError, ValueError):
            raise TrimError(f"record entry {item!r} is not (level, decision)") from None
        if not np.isfinite(level):
            raise TrimError(f"record level {level} is not finite")
        if isinstance(decision, bool) or decision not in (0, 1):
            raise TrimError(f"decision {decision!r} at {level:.6g} V is neither 0 nor 1")
        found.setdefault(level, [0, 0])[int(decision)] += 1
    if not found:
        raise TrimError("empty decision record")
    ordered = sorted(found)
    return np.array(ordered), np.array([found[level] for level in ordered])


def cuts(record):
    """(levels, counts, misses, best): misses[c] counts the decisions on the wrong side of
    the cut just below level c (c = len(levels) is above them all), and best lists the
    cuts with the fewest."""
    ordered, counts = tallies(record)
    zeros, ones = counts[:, 0], counts[:, 1]
    misses = np.concatenate(([0], np.cumsum(ones))) + np.concatenate((np.cumsum(zeros[::-1])[::-1], [0]))
    return ordered, counts, misses, np.flatnonzero(misses == misses.min())


def bracket(record):
    """Bracket of the input threshold, above which q is 1, from a decision record.

    The cut between two adjacent levels that leaves the fewest decisions on the wrong
    side is taken. Close to the threshold the comparator's decisions alternate from
    clock to clock over a band of some 0.1 mV, so a clean cut is not required. Where
    several cuts tie, the bracket spans them all and its middle is the threshold. A
    record that never decides both ways, or that misses more than MISS_SHARE of its
    clocks, raises.
    """
    ordered, counts, misses, best = cuts(record)
    if not counts[:, 1].any() or not counts[:, 0].any():
        raise TrimError(f"every clock decided {int(counts[:, 1].any())}, so the threshold is not bracketed")
    if best[0] == 0 or best[-1] == ordered.size:
        raise TrimError("the best cut lies outside the levels, so the threshold is not bracketed")
    if misses.min() > MISS_SHARE * counts.sum():
        raise TrimError(f"{misses.min()} of {counts.sum()} decisions miss the best cut, so the record is garbled")
    inner = tuple(float(level) for level in ordered[best[0] - 1:best[-1] + 1])
    return Bracket(inner[0], inner[-1], int(misses.min()), inner)


def sides(record):
    """(low, high) edges of the best cut, with -inf or inf where it lies beyond every level."""
    ordered, _, _, best = cuts(record)
    if best[-1] == ordered.size:
        return float(ordered[-1]), np.inf
    if best[0] == 0:
        return -np.inf, float(ordered[0])
    found = bracket(record)
    return found.low, found.high


# ----------------------------------------------------------------------------
# Figures of an offset curve
# ----------------------------------------------------------------------------

def curve_figures(codes, lows, highs):
    """Range, mean step and step bounds of threshold against code from each code's bracket (V).

    A step is known only to lie between the lower edge of one bracket less the upper
    edge of the other and the reverse, so the least and largest steps are those bounds,
    and the curve is monotonic when every least step is positive.
    """
    codes = np.asarray(codes)
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if not (codes.shape == lows.shape == highs.shape) or codes.ndim != 1 or codes.size < 2:
        raise TrimError("codes and bracket edges must be equal lists of two or more")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))):
        raise TrimError("a bracket edge is not finite")
    if np.any(highs < lows):
        raise TrimError("a bracket's upper edge lies below its lower edge")
    if np.any(np.diff(codes) != 1):
        raise TrimError("codes must be consecutive and rising")
    thresholds = 0.5 * (lows + highs)
    least, largest = lows[1:] - highs[:-1], highs[1:] - lows[:-1]
    return {
        "low": float(thresholds[0]), "high": float(thresholds[-1]),
        "mean_step": float((thresholds[-1] - thresholds[0]) / (codes[-1] - codes[0])),
        "min_step": float(least.min()), "max_step": float(largest.max()),
        "monotonic": bool(np.all(least > 0)),
    }


def margin(offset_low, offset_high):
    """Least distance from zero to either end of a rising trim range (V); negative misses."""
    if not (np.isfinite(offset_low) and np.isfinite(offset_high)):
        raise TrimError("range ends must be finite")
    if offset_high <= offset_low:
        raise TrimError(f"range {offset_low:.4g} to {offset_high:.4g} V does not rise with code")
    return float(min(-offset_low, offset_high))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def leaf_cell(netlist_text, name, ports):
    """One subcircuit of the leaf netlist, which must have exactly these ports."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*?)\s*$(.*?)^\.ends\b[^\n]*", netlist_text)
    if not match or match[1].split() != ports.split():
        raise spice.SpiceError(f"the leaf netlist holds no {name} with ports {ports}")
    return match[0] + "\n"


def comparator_cell(netlist_text):
    """The strongarm, whose integrating nodes x_p and x_n are ports for the trim."""
    cell = leaf_cell(netlist_text, "strongarm", "clk in_p in_n q q_b x_p x_n vdd vss")
    if not re.search(r"(?m)^N\w+\s+x_p\s", cell) or not re.search(r"(?m)^N\w+\s+x_n\s", cell):
        raise spice.SpiceError("the strongarm has no x_p and x_n nodes")
    return cell


def trim_cell(netlist_text):
    return leaf_cell(netlist_text, "duty_trim", "x_p x_n trim0 trim1 trim2 trim3 trim4 vdd vss")


def times(count):
    """(level change, clk rise, decision read) times of each clock (s)."""
    period = 1 / CLOCK_HZ
    start = period * np.arange(count)
    return start + 0.05 * period, start + 0.5 * period, start + 0.95 * period


def pwl(values, at, edge=20e-12):
    """PWL text that holds each value from its time on, with edge-long ramps."""
    points = [(0.0, values[0])]
    for value, moment in zip(values, at):
        if value != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + edge, value)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.8f}" for t, v in points) + ")"


def bench_netlist(schedule, vdd):
    """Clock driver, inputs through the chopper, code drivers and output loads."""
    codes = [code for code, _ in schedule]
    inputs = np.array([level for _, level in schedule], dtype=float)
    change, rise, _ = times(len(schedule))
    period = 1 / CLOCK_HZ
    vcm = vdd / 2
    # Ideal sources stand at the filter's 5 fF nodes in place of its 2 Mohm section, so
    # that a level settles within one clock. Through 2 Mohm it takes some 50 ns.
    lines = [
        ".subckt bench_inv in out vdd vss",
        "Np out in vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7",
        "Nn out in vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7",
        ".ends bench_inv",
        "Vdrv vdd_drv 0 {vdd}",
        "Vdd  vdd     0 {vdd}",
        f"Vck  ck_src 0 pulse({{vdd}} 0 {0.5 * period - 10e-12:.6e} 20p 20p {0.5 * period - 20e-12:.6e} {period:.6e})",
        "Xck  ck_src clk vdd_drv 0 bench_inv",
        "Cw_clk clk 0 {0.5f*wire*cfac}",
        f"Vfp f2p 0 {pwl(vcm + inputs / 2, change)}",
        f"Vfn f2n 0 {pwl(vcm - inputs / 2, change)}",
        "Nsp_n f2p vdd_drv sense_p 0 nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8",
        "Nsp_p f2p 0 sense_p vdd_drv pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8",
        "Nsn_n f2n vdd_drv sense_n 0 nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8",
        "Nsn_p f2n 0 sense_n vdd_drv pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8",
        "Nxp_n f2p 0 sense_n 0 nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8",
        "Nxp_p f2p vdd_drv sense_n vdd_drv pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8",
        "Nxn_n f2n 0 sense_p 0 nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8",
        "Nxn_p f2n vdd_drv sense_p vdd_drv pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8",
        "Cw_sense_p sense_p 0 {0.5f*wire*cfac}",
        "Cw_sense_n sense_n 0 {0.5f*wire*cfac}",
    ]
    for bit in range(5):
        values = [float((code >> bit) & 1) for code in codes]
        lines.append(f"Vbit{bit} bit_b{bit} 0 {pwl([vdd * (1 - v) for v in values], change)}")
        lines.append(f"Xbit{bit} bit_b{bit} trim{bit} vdd_drv 0 bench_inv")
        lines.append(f"Cw_trim{bit} trim{bit} 0 {{0.5f*wire*cfac}}")
    lines += [
        "Xq  q   q_load  vdd_drv 0 bench_inv",
        "Xqb q_b qb_load vdd_drv 0 bench_inv",
        "Cw_q  q   0 {0.5f*wire*cfac}",
        "Cw_qb q_b 0 {0.5f*wire*cfac}",
        # nets between comparator and trim
        "Cw_x_p x_p 0 {0.5f*wire*cfac}",
        "Cw_x_n x_n 0 {0.5f*wire*cfac}",
    ]
    return "\n".join(lines) + "\n"


INSTANCES = ("Xcompare clk sense_p sense_n q q_b x_p x_n vdd 0 strongarm\n"
             "Xtrim x_p x_n trim0 trim1 trim2 trim3 trim4 vdd 0 duty_trim\n")


def circuit(netlist_text, seed=None):
    """Comparator and trim with their instances; a seed draws every device's own offset."""
    text = comparator_cell(netlist_text) + "\n" + trim_cell(netlist_text) + "\n" + INSTANCES
    if seed is None:
        return text
    drawn = mismatch.apply(text, seed)
    return drawn.netlist + drawn.top


def deck(corner, cells, schedule, title, step=None):
    """Whole deck of one run: each clock of schedule is (code, differential input in V)."""
    step = STEP if step is None else step
    _, _, read = times(len(schedule))
    stop = read[-1] + 0.02 / CLOCK_HZ
    probes = "v(q) v(q_b) v(xcompare.o_p) v(xcompare.o_n) v(clk)"
    return (f"* {title}\n"
            f'.include "{corner.header}"\n'
            f"{cells}\n"
            f"{bench_netlist(schedule, corner.vdd)}"
            ".options method=trap rshunt=1e10\n"
            f".tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
            f"wrdata wave.txt {probes}\n.endc\n.end\n")


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def decisions(wave, count, vdd):
    """q of each clock, read just before clk falls; q and q_b must be complementary."""
    _, _, read = times(count)
    if wave["time"][-1] < read[-1]:
        raise TrimError(f"the run ends at {wave['time'][-1] * 1e9:.3f} ns, before its last decision")
    q = np.interp(read, wave["time"], wave["v(q)"])
    q_b = np.interp(read, wave["time"], wave["v(q_b)"])
    ones = (q > 0.8 * vdd) & (q_b < 0.2 * vdd)
    zeros = (q < 0.2 * vdd) & (q_b > 0.8 * vdd)
    bad = np.flatnonzero(~(ones | zeros))
    if bad.size:
        k = int(bad[0])
        raise TrimError(f"clock {k} did not resolve: q {q[k]:.3f} V, q_b {q_b[k]:.3f} V")
    return ones.astype(int)


def resolve_times(wave, count, vdd):
    """Time from clk rising through vdd/2 to |o_p - o_n| reaching vdd/2, for each clock (s)."""
    _, rise, _ = times(count)
    time = wave["time"]
    size = np.abs(wave["v(xcompare.o_p)"] - wave["v(xcompare.o_n)"])
    found = np.full(count, np.nan)
    for k, start in enumerate(rise):
        window = (time >= start - 0.1 / CLOCK_HZ) & (time <= start + 0.4 / CLOCK_HZ)
        edge = measure.crossings(time[window], wave["v(clk)"][window], vdd / 2, "rise")
        grown = measure.crossings(time[window], size[window], vdd / 2, "rise")
        if edge.size and grown.size and grown[-1] > edge[0]:
            found[k] = grown[grown > edge[0]][0] - edge[0]
    return found


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@dataclass
class Search:
    code: int
    guess: float
    probe: float
    resolution: float = RESOLUTION
    record: list = field(default_factory=list)   # (level, decision) of every clock
    resolves: list = field(default_factory=list) # (level, resolve time) of every clock
    rounds: int = 0

    def found(self):
        """The bracket once no stretch inside it is wider than the resolution, else None."""
        try:
            found = bracket(self.record)
        except TrimError:
            return None
        return found if found.gap <= self.resolution * 1.0001 else None

    def next_levels(self):
        """Two levels for the next round: thirds of the bracket's widest stretch, or steps out
        from its one known side."""
        if not self.record:
            return [self.guess - self.probe, self.guess + self.probe]
        low, high = sides(self.record)
        if np.isfinite(low) and np.isfinite(high):
            low, high = bracket(self.record).widest()
            return [low + (high - low) / 3, low + 2 * (high - low) / 3]
        known, outward = (low, 1.0) if np.isfinite(low) else (high, -1.0)
        return [known + outward * 2 * self.probe, known + outward * 6 * self.probe]


def schedule_round(searches):
    """Clocks of one round: each open search's two levels, REPEAT clocks each."""
    clocks, owners = [], []
    for index, search in enumerate(searches):
        if search.found():
            continue
        for level in search.next_levels():
            for _ in range(REPEAT):
                clocks.append((search.code, level))
                owners.append(index)
    return clocks, owners


def take_round(searches, clocks, owners, decided, resolved=None):
    """Fold one run's decisions, and their resolve times where given, into the searches."""
    if len(decided) != len(clocks):
        raise TrimError(f"{len(decided)} decisions for {len(clocks)} clocks")
    resolved = np.full(len(clocks), np.nan) if resolved is None else resolved
    for (_, level), index, decision, moment in zip(clocks, owners, decided, resolved):
        searches[index].record.append((level, int(decision)))
        searches[index].resolves.append((level, float(moment)))
    for index in set(owners):
        searches[index].rounds += 1


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

GUESS_STEP  = 1.07e-3           # about the tt step, only to place the first levels
WIDE_PROBE  = 3e-3              # first levels about an end or a seed's mid code (V)
NEAR_PROBE  = 0.10e-3           # first levels about a code placed by its neighbours (V)
PRICED      = []                # priced CPU minutes of every run started
RETRIED     = []                # runs repeated at RETRY_STEP


def search_offsets(corner, cells, searches, folder, label):
    """Rounds of runs until every search is bracketed; returns the CPU seconds."""
    cpu = 0.0
    for round_number in range(1, ROUNDS + 1):
        clocks, owners = schedule_round(searches)
        if not clocks:
            break
        text = deck(corner, cells, clocks, f"duty trim {label} round {round_number}")
        count, points, minutes = price.cpu_minutes(text)
        PRICED.append(minutes)
        print(f"# {label} round {round_number}: {len(clocks)} clocks, {count} transistors, "
              f"{points:.0f} points, priced {minutes:.2f} CPU min", flush=True)
        name = f"{label}_round{round_number}"
        try:
            _, seconds = spice.run(text.replace("wave.txt", f"{name}.txt"), folder, name)
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"# {name} stopped with a time step too small, run again at {RETRY_STEP * 1e12:.0f} ps",
                  flush=True)
            RETRIED.append(name)
            text = deck(corner, cells, clocks, f"duty trim {label} round {round_number}", RETRY_STEP)
            _, seconds = spice.run(text.replace("wave.txt", f"{name}.txt"), folder, name)
        cpu += seconds
        wave = measure.read_wrdata(Path(folder) / f"{name}.txt")
        take_round(searches, clocks, owners, decisions(wave, len(clocks), corner.vdd),
                   resolve_times(wave, len(clocks), corner.vdd))
    missing = [search.code for search in searches if not search.found()]
    if missing:
        raise TrimError(f"{label}: codes {missing} not bracketed within their resolution in {ROUNDS} rounds")
    return cpu


def placed_guesses(anchors, codes):
    """Guesses for codes by straight lines through the measured {code: offset} anchors."""
    known = sorted(anchors)
    return [float(np.interp(code, known, [anchors[c] for c in known])) for code in codes]


def offset_curve(corner, cells, folder, label, ends=(0, MID_CODE, 31), resolution=RESOLUTION):
    """{code: offset} for all 32 codes: the ends and mid code first, then the rest placed by them."""
    first = [Search(code, GUESS_STEP * (code - MID_CODE), WIDE_PROBE, resolution) for code in ends]
    search_offsets(corner, cells, first, folder, f"{label}_ends")
    anchors = {search.code: search.found().threshold for search in first}
    rest = [code for code in CODES if code not in anchors]
    second = [Search(code, guess, NEAR_PROBE, resolution)
              for code, guess in zip(rest, placed_guesses(anchors, rest))]
    search_offsets(corner, cells, second, folder, f"{label}_rest")
    found = {search.code: search for search in first + second}
    return [found[code] for code in CODES]


def report_curve(searches):
    offsets = [search.found().threshold for search in searches]
    figures = curve_figures([search.code for search in searches], [search.found().low for search in searches],
                            [search.found().high for search in searches])
    for search, offset in zip(searches, offsets):
        print(f"code {search.code:2d} offset {offset * 1e3:+8.3f} mV  "
              f"(bracket {search.found().width * 1e6:3.0f} uV, {search.found().misses} split, "
              f"{search.rounds} rounds)")
    print(f"offset_code0_mv    = {figures['low'] * 1e3:.3f}")
    print(f"offset_code16_mv   = {offsets[MID_CODE] * 1e3:.3f}")
    print(f"offset_code31_mv   = {figures['high'] * 1e3:.3f}")
    print(f"step_mean_mv       = {figures['mean_step'] * 1e3:.4f}")
    print(f"step_min_mv        = {figures['min_step'] * 1e3:.4f}")
    print(f"step_max_mv        = {figures['max_step'] * 1e3:.4f}")
    print(f"monotonic          = {int(figures['monotonic'])}")
    print(f"resolve_1mv_ps     = {slowest_resolve(searches) * 1e12:.1f}")
    return offsets


def slowest_resolve(searches, distance=1e-3):
    """Longest resolve time of any clock at distance or more from its code's threshold (s)."""
    slowest = [moment for search in searches for level, moment in search.resolves
               if abs(level - search.found().threshold) >= distance]
    if not slowest or not np.all(np.isfinite(slowest)):
        raise TrimError("a clock 1 mV or more from threshold has no resolve time")
    return max(slowest)


def seed_offsets(corner, cells, folder, label, nominal):
    """Offsets at SEED_CODES of one seed: its mid code first, then the others placed from it."""
    middle = Search(MID_CODE, 0.0, WIDE_PROBE, SEED_RESOLUTION)
    search_offsets(corner, cells, [middle], folder, f"{label}_mid")
    shift = middle.found().threshold - nominal[MID_CODE]
    others = [Search(code, nominal[code] + shift, NEAR_PROBE, SEED_RESOLUTION)
              for code in SEED_CODES if code != MID_CODE]
    search_offsets(corner, cells, others, folder, f"{label}_ends")
    found = {search.code: search.found().threshold for search in [middle] + others}
    return [found[code] for code in SEED_CODES]


def run_seeds(corner, netlist_text, folder, nominal):
    """Offsets of every seed at SEED_CODES, two seeds at once, and their margins."""
    def one(seed):
        return seed_offsets(corner, circuit(netlist_text, seed), folder, f"seed{seed:02d}", nominal)

    with ThreadPoolExecutor(max_workers=spice.JOBS) as pool:
        results = list(pool.map(one, SEEDS))
    low, middle, high = (SEED_CODES.index(code) for code in (0, MID_CODE, 31))
    margins = [margin(offsets[low], offsets[high]) for offsets in results]
    for seed, offsets, seed_margin in zip(SEEDS, results, margins):
        print(f"seed {seed:2d} " + "  ".join(f"code {c} {o * 1e3:+7.3f}" for c, o in zip(SEED_CODES, offsets))
              + f" mV  margin {seed_margin * 1e3:+.3f} mV")
    mids = np.array([offsets[middle] for offsets in results])
    worst = int(np.argmin(margins))
    print(f"seed_offset_sigma_mv = {np.std(mids, ddof=1) * 1e3:.3f}")
    print(f"seed_offset_worst_mv = {mids[np.argmax(np.abs(mids))] * 1e3:.3f}")
    print(f"seed_margin_worst_mv = {margins[worst] * 1e3:.3f}")
    print(f"# worst margin at seed {SEEDS[worst]}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    global STEP
    parser = argparse.ArgumentParser(description="Duty comparator offset at every trim code, and over mismatch seeds")
    parser.add_argument("--seeds", action="store_true", help="also run the 20 named mismatch seeds")
    parser.add_argument("--codes", default=None, help="comma-separated codes alone, each searched from wide")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="largest time step (ps)")
    options = parser.parse_args()
    STEP = options.step_ps * 1e-12

    corner = spice.corner_from_env()
    netlist_text = corner.netlist.read_text()
    folder = corner.folder / "duty_trim"
    status = 0
    try:
        cells = circuit(netlist_text)
        if options.codes:
            codes = [int(code) for code in options.codes.split(",")]
            searches = [Search(code, GUESS_STEP * (code - MID_CODE), WIDE_PROBE) for code in codes]
            search_offsets(corner, cells, searches, folder, "nominal")
            for search in searches:
                print(f"code {search.code:2d} offset {search.found().threshold * 1e3:+8.3f} mV "
                      f"(bracket {search.found().width * 1e6:.0f} uV)")
        else:
            nominal = report_curve(offset_curve(corner, cells, folder, "nominal"))
            if options.seeds:
                run_seeds(corner, netlist_text, folder, nominal)
    except (spice.SpiceError, measure.MeasureError, mismatch.MismatchError, price.PriceError) as error:
        print(f"# duty_trim: {error}", file=sys.stderr, flush=True)
        status = 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# runs repeated at {RETRY_STEP * 1e12:.0f} ps: {', '.join(RETRIED) or 'none'}")
        print(f"priced_cpu_minutes = {sum(PRICED):.2f}")
        print(f"cpu_minutes        = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()
    return status


if __name__ == "__main__":
    sys.exit(main())
