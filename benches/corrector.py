#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corrector.py   Duty corrector: transfer, clocked zero and tracking residual
# ----------------------------------------------------------------------------

import argparse
import json
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, mismatch, price, spice, top  # noqa: E402
from model.params import Params  # noqa: E402
from model.runner import RunError, run_many  # noqa: E402

# ----------------------------------------------------------------------------
# Inputs, seeds and settings
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Case:
    name: str
    f_in: float
    duty: float

    @property
    def period(self):
        return 1 / self.f_in


CASES = [Case(f"f{f:.1f}_d{round(d * 100)}".replace(".", "p"), f * 1e9, d)
         for f in (0.8, 1.0, 1.2) for d in (0.4, 0.5, 0.6)]
SEEDS          = tuple(range(1, 21))       # the outputs bench's named seeds
TRIM_MID       = 16
TRIMS          = (15, 16, 17)

# Transfer runs
# The code steps every SEGMENT input periods. The reference divider loads ck_rx in a
# pattern that repeats every four periods, so the last four full ck periods of a
# segment are read. They start SETTLE or more after the code change, about five time
# constants of the skew cells at ss.
CODES_A_RUN    = 3
SEGMENT        = 6
SETTLE         = 0.8e-9
PATTERN        = 4
TRANSFER_STEP  = 2.5e-12
TRANSFER_RUNS  = 3

# Zero runs
# The detector and comparator run from ideal ck and ckb trapezoids with the crossing
# times and 10-90% edges measured at the code. The comparator clock has div4's edge at
# f_in/4, measured against ck. The filter is preset to the taps' mean, each tap's duty
# times vdd, and the judged decisions come about one time constant later.
CLOCKED        = 6             # decisions of a run clocked at every ck_ref4 edge
JUDGED         = 3             # last decisions that judge a clocked run
ZERO_STEP      = 4e-12
ZERO_RESOLUTION = 0.25         # codes
ZERO_SPAN      = 40            # codes either side of the start that a zero search may reach; the trim spans about 23
KICK_CASE      = "f1p2_d50"    # shortest ck_ref4 period, so the most kickback

# Tracking
TRACK_PAIRS    = 16            # tracking decision pairs read after the search
TRACK_CYCLES   = 1500          # ck_ref4 cycles simulated after reset

# Confirming run
CONFIRM_CHOP0  = 5             # decisions in chop 0, then in chop 1
CONFIRM_CHOP1  = 3
CONFIRM_STEP   = 2.5e-12


class CorrectorError(measure.MeasureError):
    pass


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def definitions():
    return spice.flatten(spice.CIRCUITS / "dcc.sp") + "\n"


def corrector_instances():
    """The corrector with its loads in the top: doubler on ck and ckb, the reference divider
    on ck_rx and its output as the comparator clock, the injector on the pulse, the top's wires."""
    return ("Xdcc ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop"
            " dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4 ck_ref4 ck_rx ck ckb dcc_cmp vdd 0 dcc\n"
            "Xdiv_ref ck_rx ck_ref4 vdd 0 div4\n"
            "Xdoubler ck ckb inj_en skip pulse tap_mid vdd 0 doubler\n"
            "Xinj pulse inj_mid inj_mid vdd 0 injector\n"
            + "".join(f"Cw_{net} {net} 0 {{0.5f*wire*cfac}}\n"
                      for net in ("ck_rx", "ck", "ckb", "pulse", "tap_mid", "skip", "ck_ref4", "dcc_cmp")))


@dataclass
class Circuit:
    label: str
    head: str          # title, header and the netlist that defines the cells
    top: str           # instances of the corrector and its loads
    cells: dict        # subcircuit names of detector, comparator and trim


def block_cells(netlist_text, top_text):
    """Names of the detector, comparator and trim that the corrector instance uses."""
    match = re.search(r"(?m)^Xdcc\s.*\s(\S+)\s*$", top_text)
    if not match:
        raise CorrectorError("no corrector instance")
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(match[1])}\s(.*?)^\.ends", netlist_text)
    if not body:
        raise CorrectorError(f"no definition of {match[1]}")
    joined = re.sub(r"\n\+", " ", body[1])
    found = {}
    for role, instance in (("detect", "Xdetect"), ("compare", "Xcompare"), ("trim", "Xtrim")):
        line = re.search(rf"(?m)^{instance}\s.*\s(\S+)\s*$", joined)
        if not line:
            raise CorrectorError(f"the corrector has no {instance}")
        found[role] = line[1]
    return found


def nominal_circuit(corner):
    head = spice.deck_start(corner, "corrector nominal") + definitions()
    instances = corrector_instances()
    return Circuit("nominal", head, instances, block_cells(definitions(), instances))


def seed_circuit(corner, seed, folder):
    varied = mismatch.apply(corner.netlist.read_text() + "\n" + definitions() + corrector_instances(), seed)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"seed{seed:02d}_cells.spice"
    netlist.write_text(f"* corrector and its loads, mismatch seed {seed}\n" + varied.netlist)
    head = f'* corrector seed {seed}\n.include "{corner.header}"\n.include "{netlist}"\n'
    return Circuit(f"seed{seed:02d}", head, varied.top, block_cells(varied.netlist, varied.top))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

PRICED = []                    # priced CPU minutes of every run started
_LOCK = threading.Lock()


# Solver options tried in turn when a deck finds no operating point. The node shunt
# stays at 1 Gohm: 100 Mohm on the skew cells' mid nodes, beside their 5.6 Mohm trim
# resistors, moved ck's duty by several codes between runs (hand run at tt).
# The last starts from the .ic values and zero elsewhere, without an operating point: the
# transfer's first segment and the confirming run's start-up periods cover the power-up.
FALLBACKS = ("rshunt=1e9", "rshunt=1e9 gminsteps=0", "rshunt=1e9 uic")

# Without a hint the operating point of the corrector with its loads failed at some
# static codes (trouble with ck_in and ck_rx, hand run at tt), since the input is low at
# the start and ck, ckb, the divider and the comparator hold latches.
NODESET = ".nodeset v(ck_in)=0 v(ck_rx)={vdd} v(ck)=0 v(ckb)={vdd}\n"


def run(text, folder, name):
    """Price and run one deck, trying each fallback while the operating point fails; returns its wave."""
    for index, options in enumerate(FALLBACKS):
        deck = text.replace("rshunt=1e9", options.replace(" uic", ""))
        if options.endswith(" uic"):
            deck = re.sub(r"(?m)^(\.tran .*)$", r"\1 uic", deck, count=1)
        _, _, minutes = price.cpu_minutes(deck, folder)
        with _LOCK:
            PRICED.append(minutes)
        try:
            spice.run(deck.replace("@DATA@", f"{name}.txt"), folder, name)
            break
        except spice.SpiceError as error:
            if not re.search(r"op failed|operating point", str(error), re.IGNORECASE) or index == len(FALLBACKS) - 1:
                raise
            print(f"# {name}: no operating point with {options}, trying {FALLBACKS[index + 1]}", flush=True)
    return measure.read_wrdata(Path(folder) / f"{name}.txt")


def pins(prefix, value, width):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def drive_lines(levels):
    """Logic pins through 1 kohm, as the logic drives them, with the wire of a net between blocks."""
    lines = []
    for pin, level in levels.items():
        lines += [f"Vdr_{pin} dr_{pin} 0 {level}", f"Rdr_{pin} dr_{pin} {pin} 1k",
                  f"Cw_{pin} {pin} 0 {{0.5f*wire*cfac}}"]
    return "\n".join(lines) + "\n"


def stepped(values, times, vdd_text="{vdd}", edge=10e-12):
    """PWL of a logic level that takes values[k] from times[k] on."""
    points = [f"0 {vdd_text if values[0] else 0}"]
    for previous, value, moment in zip(values, values[1:], times[1:]):
        if value != previous:
            points += [f"{moment:.6e} {vdd_text if previous else 0}", f"{moment + edge:.6e} {vdd_text if value else 0}"]
    return f"PWL({' '.join(points)})" if len(points) > 1 else (vdd_text if values[0] else "0")


def control(step, stop, saves, options=""):
    return (f".options method=trap rshunt=1e9{' ' + options if options else ''}\n"
            f".tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
            f"wrdata @DATA@ {' '.join(saves)}\n.endc\n.end\n")


# ----------------------------------------------------------------------------
# a. Transfer: ck against code with every top load
# ----------------------------------------------------------------------------

@dataclass
class Point:
    code: int
    duty: float          # mean ck duty at vdd/2 crossings over the four periods
    periods: tuple       # ck duty of each of the four periods
    interval: float      # mean ckb rise after the ck rise, share of the period
    intervals: tuple     # the same in each period; the falling-edge pulse follows the ckb rise
    mean_ck: float       # mean of v(ck) over the four periods, share of vdd
    mean_ckb: float
    ck_rise: float       # ck and ckb crossings within the last period, from the ck_ref4 rise (s)
    ck_fall: float
    ckb_rise: float
    ckb_fall: float
    edge_ck: tuple       # 10-90% rise and fall of ck (s)
    edge_ckb: tuple

    @property
    def worst(self):
        """Worst |duty - 50%| of a single period (share)."""
        return max(abs(value - 0.5) for value in self.periods)


def segment_times(case, count):
    """Start of each code's segment: the first at zero and a period longer for the start-up,
    the rest every SEGMENT periods."""
    start = 0.2e-9
    return [0.0] + [start + (SEGMENT * (k + 1) + 0.5) * case.period for k in range(count - 1)]


def transfer_deck(corner, circuit, case, codes):
    changes = segment_times(case, len(codes))
    # ck follows the input by up to a nanosecond at ss, so the last segment runs that much longer
    stop = (changes[-1] if len(codes) > 1 else 0.2e-9) + SEGMENT * case.period + 1e-9
    source = " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in top.input_pwl(case, stop))
    levels = {}
    for bit in range(9):
        levels[f"dcc{bit}"] = stepped([(code >> bit) & 1 for code in codes], changes)
    levels.update({pin: ("{vdd}" if bit else "0") for pin, bit in pins("dcc_trim", TRIM_MID, 5).items()})
    levels["dcc_chop"] = "0"
    text = (circuit.head + f"* transfer {case.name} codes {' '.join(map(str, codes))}\n"
            "Vdd vdd 0 {vdd}\nVen inj_en 0 {vdd}\nVskip skip 0 0\nVmid inj_mid 0 {vdd/2}\n"
            f"Vin src 0 PWL({source})\nRsrc src ck_in {top.SOURCE_OHM}\n"
            + drive_lines(levels) + circuit.top + NODESET)
    return text + control(TRANSFER_STEP, stop, ["v(ck)", "v(ckb)", "v(ck_ref4)"]), changes, stop


def edge_time(t, v, vdd, start, kind):
    """10-90% time of the first edge of kind after start."""
    low = measure.crossings(t, v, 0.1 * vdd, kind)
    high = measure.crossings(t, v, 0.9 * vdd, kind)
    first, second = (low, high) if kind == "rise" else (high, low)
    first = first[first > start]
    if not first.size:
        raise CorrectorError("no full edge in the period")
    second = second[second > first[0]]
    if not second.size:
        raise CorrectorError("no full edge in the period")
    return float(second[0] - first[0])


def period_mean(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


def read_transfer(wave, case, codes, changes, stop, vdd):
    """One Point a code from a transfer run's wave."""
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise CorrectorError(f"the transfer run ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    rises = measure.crossings(t, wave["v(ck)"], vdd / 2, "rise")
    falls = measure.crossings(t, wave["v(ck)"], vdd / 2, "fall")
    b_rises = measure.crossings(t, wave["v(ckb)"], vdd / 2, "rise")
    b_falls = measure.crossings(t, wave["v(ckb)"], vdd / 2, "fall")
    clocks = measure.crossings(t, wave["v(ck_ref4)"], vdd / 2, "rise")
    if not clocks.size:
        raise CorrectorError("ck_ref4 never rises")
    ends = list(changes[1:]) + [stop]
    points = []
    for code, begin, end in zip(codes, changes, ends):
        inside = rises[(rises > begin + SETTLE) & (rises < end)]
        if inside.size < PATTERN + 1:
            raise CorrectorError(f"code {code}: {inside.size} ck rises from {SETTLE * 1e9:.1f} ns after its "
                                 f"code change to the next, expected {PATTERN + 1} or more")
        edges = inside[-(PATTERN + 1):]
        duties, intervals = [], []
        for first, second in zip(edges, edges[1:]):
            fall = falls[(falls > first) & (falls < second)]
            b_rise = b_rises[(b_rises > first) & (b_rises < second)]
            if fall.size != 1 or b_rise.size != 1:
                raise CorrectorError(f"code {code}: ck does not fall, or ckb rise, once in each period")
            duties.append(1 - (second - fall[0]) / case.period)
            intervals.append((b_rise[0] - first) / case.period)
        first, second = edges[-2], edges[-1]
        fall = falls[(falls > first) & (falls < second)]
        b_rise = b_rises[(b_rises > first) & (b_rises < second)]
        # ckb falls about when ck rises, on either side of it
        b_fall = b_falls[(b_falls > first - 0.25 * case.period) & (b_falls < second - 0.25 * case.period)]
        if b_rise.size != 1 or b_fall.size != 1:
            raise CorrectorError(f"code {code}: ckb does not rise and fall once in the period")
        # ck_ref4's phase against ck is taken from its last rise before the period
        clock = clocks[clocks < second]
        if not clock.size:
            raise CorrectorError(f"code {code}: no ck_ref4 rise before the period")
        reference = clock[-1] + np.floor((first - clock[-1]) / case.period) * case.period
        points.append(Point(
            code=code, duty=float(np.mean(duties)), periods=tuple(float(d) for d in duties),
            interval=float(np.mean(intervals)), intervals=tuple(float(d) for d in intervals),
            mean_ck=period_mean(t, wave["v(ck)"], edges[0], edges[-1]) / vdd,
            mean_ckb=period_mean(t, wave["v(ckb)"], edges[0], edges[-1]) / vdd,
            ck_rise=float(first - reference), ck_fall=float(fall[0] - reference),
            ckb_rise=float(b_rise[0] - reference), ckb_fall=float(b_fall[0] - reference),
            edge_ck=(edge_time(t, wave["v(ck)"], vdd, first - 0.2 * case.period, "rise"),
                     edge_time(t, wave["v(ck)"], vdd, fall[0] - 0.2 * case.period, "fall")),
            edge_ckb=(edge_time(t, wave["v(ckb)"], vdd, b_rise[0] - 0.2 * case.period, "rise"),
                      edge_time(t, wave["v(ckb)"], vdd, b_fall[0] - 0.2 * case.period, "fall"))))
    return points


def crossing_code(points, target=0.5):
    """Fractional code at which a straight line through the points gives target duty."""
    codes = np.array([p.code for p in points], dtype=float)
    duties = np.array([p.duty for p in points])
    if codes.size < 2:
        raise CorrectorError("a line needs two codes")
    slope, offset = np.polyfit(codes, duties, 1)
    if slope <= 0:
        raise CorrectorError(f"ck duty does not rise with the code: {dict(zip(codes, duties))}")
    return (target - offset) / slope, slope


def window(centre):
    low = int(np.clip(int(np.floor(centre)) - (CODES_A_RUN - 1) // 2, 0, 511 - (CODES_A_RUN - 1)))
    return list(range(low, low + CODES_A_RUN))


def transfer(corner, circuit, case, guess, folder):
    """Points around the code that gives 50%, from runs of CODES_A_RUN consecutive codes."""
    points = {}
    codes = window(guess)
    for attempt in range(1, TRANSFER_RUNS + 1):
        text, changes, stop = transfer_deck(corner, circuit, case, codes)
        wave = run(text, folder, f"{circuit.label}_{case.name}_transfer{attempt}")
        for point in read_transfer(wave, case, codes, changes, stop, corner.vdd):
            points[point.code] = point
        found = sorted(points.values(), key=lambda p: p.code)
        below = [p for p in found if p.duty < 0.5]
        above = [p for p in found if p.duty >= 0.5]
        if below and above and above[0].code - below[-1].code == 1:
            return found
        centre, _ = crossing_code(found)
        codes = [code for code in window(centre) if code not in points]
        if not codes:
            # the line puts 50% inside the measured codes, which do not bracket it: step outwards
            codes = [below[-1].code + 1] if not above else [above[0].code - 1]
    raise CorrectorError(f"{case.name}: 50% not bracketed by neighbouring codes in {TRANSFER_RUNS} runs: "
                         + ", ".join(f"{p.code} {p.duty * 100:.3f}%" for p in found))


def at_code(points, code):
    """Point quantities at a fractional code, on straight lines through the measured points."""
    codes = np.array([p.code for p in points], dtype=float)

    def line(values):
        values = np.asarray(values, dtype=float)
        if code <= codes[0] or code >= codes[-1]:
            k = 0 if code <= codes[0] else len(codes) - 2
            return values[k] + (values[k + 1] - values[k]) * (code - codes[k]) / (codes[k + 1] - codes[k])
        return float(np.interp(code, codes, values))

    names = ("duty", "interval", "mean_ck", "mean_ckb", "ck_rise", "ck_fall", "ckb_rise", "ckb_fall")
    found = {name: line([getattr(p, name) for p in points]) for name in names}
    found["edge_ck"] = tuple(line([p.edge_ck[k] for p in points]) for k in range(2))
    found["edge_ckb"] = tuple(line([p.edge_ckb[k] for p in points]) for k in range(2))
    return found


# ----------------------------------------------------------------------------
# b. Zero of detector and comparator
# ----------------------------------------------------------------------------

def trapezoid(name, node, rise, fall, edges, period):
    """PULSE source with the measured vdd/2 crossings and 10-90% edges.

    The detector's taps slice ck and ckb near vdd/2, so the crossings, not the means,
    are what the stand-in must keep. A source whose high phase wraps past the period
    starts high, since a first period that starts in the wrong state puts a charge on
    the filter that takes tens of nanoseconds to leave.
    """
    ramp_rise, ramp_fall = edges[0] / 0.8, edges[1] / 0.8
    rise, fall = rise % period, fall % period
    high = (fall - rise) % period
    if high - (ramp_rise + ramp_fall) / 2 <= 0 or high + (ramp_rise + ramp_fall) / 2 >= period:
        raise CorrectorError(f"{name}: no trapezoid with these crossings and edges")
    if rise - ramp_rise / 2 > 0 and rise < fall:
        return (f"V{name} {node} 0 PULSE(0 {{vdd}} {rise - ramp_rise / 2:.6e} {ramp_rise:.6e} {ramp_fall:.6e} "
                f"{high - (ramp_rise + ramp_fall) / 2:.6e} {period:.6e})\n")
    start = fall - ramp_fall / 2
    while start <= 0:
        start += period
    low = period - high
    return (f"V{name} {node} 0 PULSE({{vdd}} 0 {start:.6e} {ramp_fall:.6e} {ramp_rise:.6e} "
            f"{low - (ramp_rise + ramp_fall) / 2:.6e} {period:.6e})\n")


def preset(state, case, vdd):
    """Filter levels of the ck and ckb sides: each tap's duty at vdd/2 times vdd."""
    return (((state["ck_fall"] - state["ck_rise"]) % case.period) / case.period * vdd,
            ((state["ckb_fall"] - state["ckb_rise"]) % case.period) / case.period * vdd)


def clock_source(case, rare):
    """Comparator clock with div4's edge, rising every 4 input periods from the fourth, or only
    at the last of those edges when rare."""
    period = 4 * case.period
    first = 4 * case.period
    edges = [first + k * period for k in range(CLOCKED)]
    if rare:
        at = edges[-1]
        return (f"Vclk clk_src 0 PWL(0 {{vdd}} {at - 10e-12:.6e} {{vdd}} {at + 10e-12:.6e} 0 "
                f"{at + period / 2 - 10e-12:.6e} 0 {at + period / 2 + 10e-12:.6e} {{vdd}})\n"), [at]
    return (f"Vclk clk_src 0 PULSE({{vdd}} 0 {first - 10e-12:.6e} 20p 20p {period / 2 - 20e-12:.6e} "
            f"{period:.6e})\n"), edges


def zero_deck(corner, circuit, case, state, chop, trim, rare, head=None):
    """Detector, comparator and trim on ideal ck and ckb at the state of a code, filter preset."""
    cells = circuit.cells
    vdd = corner.vdd
    clock, edges = clock_source(case, rare)
    stop = edges[-1] + 2 * case.period
    text = (head or circuit.head) + f"* zero {case.name} chop {chop} trim {trim} {'rare' if rare else 'clocked'}\n"
    text += ".subckt bench_inv in out vdd vss\n"
    text += ("Np out in vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7\n"
             "Nn out in vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7\n"
             ".ends bench_inv\n")
    text += "Vdd vdd 0 {vdd}\nVdrv vdd_drv 0 {vdd}\n" + clock
    text += "Xclk clk_src ck_ref4 vdd_drv 0 bench_inv\n"
    text += trapezoid("ck", "ck", state["ck_rise"], state["ck_fall"], state["edge_ck"], case.period)
    text += trapezoid("ckb", "ckb", state["ckb_rise"], state["ckb_fall"], state["edge_ckb"], case.period)
    levels = {"dcc_chop": "{vdd}" if chop else "0"}
    levels.update({pin: ("{vdd}" if bit else "0") for pin, bit in pins("dcc_trim", trim, 5).items()})
    text += drive_lines(levels)
    text += (f"Xdetect ck ckb dcc_chop sense_p sense_n vdd 0 {cells['detect']}\n"
             f"Xcompare ck_ref4 sense_p sense_n dcc_cmp compare_b compare_xp compare_xn vdd 0 {cells['compare']}\n"
             f"Xtrim compare_xp compare_xn dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4 vdd 0 {cells['trim']}\n")
    for net in ("ck", "ckb", "sense_p", "sense_n", "compare_b", "compare_xp", "compare_xn", "ck_ref4", "dcc_cmp"):
        text += f"Cw_{net} {net} 0 {{0.5f*wire*cfac}}\n"
    high, low = preset(state, case, vdd)
    sense_p, sense_n = (low, high) if chop else (high, low)
    text += (f".ic v(xdetect.f1p)={high:.6f} v(xdetect.f2p)={high:.6f} v(xdetect.f1n)={low:.6f} "
             f"v(xdetect.f2n)={low:.6f} v(sense_p)={sense_p:.6f} v(sense_n)={sense_n:.6f}\n")
    text += control(ZERO_STEP, stop, ["v(dcc_cmp)", "v(compare_b)", "v(ck_ref4)", "v(sense_p)", "v(sense_n)"])
    return text, edges


def decisions(wave, edges, period, vdd):
    """dcc_cmp after each clock edge, read just before the next would come; both outputs must resolve."""
    t = wave["time"]
    read = np.array(edges) + 0.45 * 4 * period
    if t[-1] < read[-1]:
        raise CorrectorError(f"the run ends at {t[-1] * 1e9:.3f} ns, before its last decision")
    q = np.interp(read, t, wave["v(dcc_cmp)"])
    q_b = np.interp(read, t, wave["v(compare_b)"])
    ones = (q > 0.8 * vdd) & (q_b < 0.2 * vdd)
    zeros = (q < 0.2 * vdd) & (q_b > 0.8 * vdd)
    if not np.all(ones | zeros):
        k = int(np.flatnonzero(~(ones | zeros))[0])
        raise CorrectorError(f"decision {k} did not resolve: q {q[k]:.3f} V, q_b {q_b[k]:.3f} V")
    return ones.astype(int)


def judged(found):
    """High (1) or low (0) from the last JUDGED decisions of a clocked run, or the one of a rare run."""
    tail = list(found[-JUDGED:]) if len(found) > 1 else list(found)
    return int(sum(tail) * 2 > len(tail))


def high_decision(decision, chop):
    """The logic's duty_high: the comparator reads the detector swapped while chop is set."""
    return int(decision) ^ int(chop)


@dataclass
class ZeroSearch:
    """Bisection in fractional code for the code above which duty_high is 1."""
    start: float
    low: float = None        # highest code judged low
    high: float = None       # lowest code judged high
    record: list = field(default_factory=list)

    def next_code(self):
        if self.low is None and self.high is None:
            return self.start
        if self.low is None:
            return self.high - 2.0 ** (len(self.record) - 1)
        if self.high is None:
            return self.low + 2.0 ** (len(self.record) - 1)
        return 0.5 * (self.low + self.high)

    def take(self, code, high):
        self.record.append((code, int(high)))
        if high:
            self.high = code if self.high is None else min(self.high, code)
        else:
            self.low = code if self.low is None else max(self.low, code)
        if self.low is not None and self.high is not None and self.low > self.high:
            raise CorrectorError(f"decisions are not monotonic in the code: {self.record}")

    def done(self):
        return self.low is not None and self.high is not None and self.high - self.low <= ZERO_RESOLUTION * 1.0001

    @property
    def zero(self):
        if not self.done():
            raise CorrectorError(f"zero not bracketed: {self.record}")
        return 0.5 * (self.low + self.high)


def find_zero(corner, circuit, case, points, chop, trim, rare, folder, start):
    """Fractional code at which the decision changes sign, in one chop state at one trim."""
    search = ZeroSearch(start)
    kind = "rare" if rare else "clocked"
    for count in range(1, 40):
        code = search.next_code()
        if abs(code - start) > ZERO_SPAN:
            raise CorrectorError(f"{case.name} chop {chop} trim {trim} {kind}: no sign change within "
                                 f"{ZERO_SPAN} codes of {start:.2f}: {search.record}")
        text, edges = zero_deck(corner, circuit, case, at_code(points, code), chop, trim, rare)
        name = f"{circuit.label}_{case.name}_zero_c{chop}_t{trim}_{kind}{count}"
        wave = run(text, folder, name)
        search.take(code, high_decision(judged(decisions(wave, edges, case.period, corner.vdd)), chop))
        if search.done():
            return search
    raise CorrectorError(f"{case.name} chop {chop} trim {trim} {kind}: zero search did not end")


# ----------------------------------------------------------------------------
# c. Search and tracking of the RTL
# ----------------------------------------------------------------------------

def duty_table(points, zeros):
    """The model's duty table: ck duty at the measured codes, and each zero as a ck duty."""
    line = {"codes": [p.code for p in points], "duty": [p.duty for p in points]}
    line["zero"] = {str(chop): {str(trim): at_code(points, code)["duty"] for trim, code in found.items()}
                    for chop, found in zeros.items()}
    return line


def scenario(case, table, label):
    return {"name": f"{label}_{case.name}", "f_in_hz": case.f_in, "duty": case.duty,
            "stop_s": 20e-9 + TRACK_CYCLES * 4 * case.period, "duty_table": table}


def tracking(summary):
    """Codes, trims and pairs of the tracking that follows the search, from one RTL trace."""
    trace = summary["trace"]
    chop, code, trim = trace["dcc_chop"], trace["dcc_code"], trace["dcc_trim"]
    rises = [k for k in range(1, len(chop)) if chop[k] and not chop[k - 1]]
    falls = [k for k in range(1, len(chop)) if chop[k - 1] and not chop[k]]
    if len(rises) < 2 or not falls:
        raise CorrectorError(f"{summary.get('name')}: the search never ended")
    start = falls[0]
    pairs = len(rises) - 1
    if pairs < TRACK_PAIRS:
        raise CorrectorError(f"{summary.get('name')}: {pairs} tracking pairs, expected {TRACK_PAIRS} or more")
    last = rises[TRACK_PAIRS] + 2
    return {"mean_code": code[start], "codes": sorted(set(code[start:last])), "trims": sorted(set(trim[start:last])),
            "final_code": code[last], "final_trim": trim[last], "pairs": pairs}


def residual(points, codes, kind="periods"):
    """Worst distance from 50% of a single period over codes (share), read on the measured transfer.

    kind "periods" reads the ck duty, "intervals" the ckb rise after the ck rise. A code
    between measured ones takes the mean on the line and the pattern of the nearest
    measured code about its mean.
    """
    if not codes:
        raise CorrectorError("no code to judge")
    name = "duty" if kind == "periods" else "interval"
    worst = 0.0
    for code in codes:
        nearest = min(points, key=lambda p: abs(p.code - code))
        mean = at_code(points, code)[name]
        worst = max(worst, max(abs(mean + value - getattr(nearest, name) - 0.5) for value in getattr(nearest, kind)))
    return worst


def dj_left(residual_share, f_in):
    """Displacement of every falling-edge pulse, taken whole into the ring (s): an upper bound."""
    return residual_share / f_in


# ----------------------------------------------------------------------------
# d. Confirming run
# ----------------------------------------------------------------------------

def confirm_deck(corner, circuit, case, code, trim, state):
    clocks = CONFIRM_CHOP0 + CONFIRM_CHOP1
    stop = 0.2e-9 + (4 * clocks + 6) * case.period
    source = " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in top.input_pwl(case, stop))
    levels = {pin: ("{vdd}" if bit else "0") for pin, bit in pins("dcc", code, 9).items()}
    levels.update({pin: ("{vdd}" if bit else "0") for pin, bit in pins("dcc_trim", trim, 5).items()})
    # chop rises mid-way through the ck_ref4 period after the last chop-0 decision
    switch = 0.2e-9 + (4 * (CONFIRM_CHOP0 + 1) + 1) * case.period
    levels["dcc_chop"] = f"PWL(0 0 {switch:.6e} 0 {switch + 10e-12:.6e} {{vdd}})"
    vdd = corner.vdd
    high, low = preset(state, case, vdd)
    text = (circuit.head + f"* confirm {case.name} code {code} trim {trim}\n"
            "Vdd vdd 0 {vdd}\nVen inj_en 0 {vdd}\nVskip skip 0 0\nVmid inj_mid 0 {vdd/2}\n"
            f"Vin src 0 PWL({source})\nRsrc src ck_in {top.SOURCE_OHM}\n"
            + drive_lines(levels) + circuit.top + NODESET
            + f".ic v(xdcc.xdetect.f1p)={high:.6f} v(xdcc.xdetect.f2p)={high:.6f} "
              f"v(xdcc.xdetect.f1n)={low:.6f} v(xdcc.xdetect.f2n)={low:.6f} "
              f"v(xdcc.sense_p)={high:.6f} v(xdcc.sense_n)={low:.6f}\n")
    saves = ["v(ck)", "v(ck_ref4)", "v(dcc_cmp)", "v(xdcc.compare_b)", "v(dcc_chop)"]
    return text + control(CONFIRM_STEP, stop, saves), switch


def confirm_decisions(wave, case, switch, vdd):
    """(chop, decision) of every ck_ref4 edge of the confirming run after the first."""
    t = wave["time"]
    edges = measure.crossings(t, wave["v(ck_ref4)"], vdd / 2, "rise")[1:]
    edges = edges[edges + 0.45 * 4 * case.period < t[-1]]
    if edges.size < CONFIRM_CHOP0 + CONFIRM_CHOP1 - 2:
        raise CorrectorError(f"{edges.size} comparator clocks in the confirming run")
    renamed = dict(wave, **{"v(compare_b)": wave["v(xdcc.compare_b)"]})
    found = decisions(renamed, edges, case.period, vdd)
    return [(int(edge > switch), int(value)) for edge, value in zip(edges, found)]


# ----------------------------------------------------------------------------
# One corrector at one corner
# ----------------------------------------------------------------------------

def guesses(params, case, centres):
    """Code for 50% ck: the measured code of the 50% input at this frequency moved by the model's step."""
    step = params.dcc_step_s * case.f_in
    base = centres.get(case.f_in, params.dcc_centre_code)
    return base + (0.5 - case.duty) / step


def zeros_at(corner, circuit, case, points, folder, jobs):
    """{(chop, trim, rare): zero code} of the detector and comparator at one input."""
    start, _ = crossing_code(points)
    with ThreadPoolExecutor(max_workers=spice.JOBS) as pool:
        found = list(pool.map(lambda job: find_zero(corner, circuit, case, points, *job, folder, start), jobs))
    return {job: search.zero for job, search in zip(jobs, found)}


def placed_zeros(points, zero_duty, trim_step):
    """Zero codes of one input at TRIMS in both chop states.

    zero_duty holds the mid trim's zero of each chop state as a ck duty, and trim_step the
    duty by which one trim step raises the zero in chop 0. The trim lowers it in chop 1,
    where the comparator reads the detector swapped.
    """
    return {chop: {trim: code_of_duty(points, zero_duty[chop] + (1 - 2 * chop) * (trim - TRIM_MID) * trim_step)
                   for trim in TRIMS} for chop in (0, 1)}


def track_all(params, jobs, folder):
    """Run each (case, points, zeros) through the RTL's search and tracking in one simulator."""
    scenarios = [scenario(case, duty_table(points, zeros), label) for label, case, points, zeros in jobs]
    summaries = run_many([(params.to_json(), item) for item in scenarios], folder / "rtl")
    return [tracking(summary) for summary in summaries]


def print_case(label, case, points, track, duty, interval):
    print(f"# {label} {case.name}: " + " ".join(f"code {p.code} {p.duty * 100:.3f}%" for p in points)
          + f"; single periods up to {max(p.worst for p in points) * 100:.4f}% from 50%", flush=True)
    print(f"# {label} {case.name}: tracking codes {track['codes']} trims {track['trims']} after mean code "
          f"{track['mean_code']}, {track['pairs']} pairs; residual ck duty {duty * 100:.4f}%, "
          f"interval {interval * 100:.4f}%", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Duty corrector: transfer, zero and tracking residual")
    parser.add_argument("--seeds", action="store_true", help="every input at each of the 20 seeds")
    parser.add_argument("--cases", default=None, help="comma-separated inputs (all when none)")
    parser.add_argument("--trim-step", default=None, help="nominal run's trim_step.json, for --seeds")
    parser.add_argument("--worst-seed", action="store_true",
                        help="at tt, the worst input again over the 20 seeds (about 50 CPU minutes)")
    options = parser.parse_args(argv)

    status = 0
    try:
        corner = spice.corner_from_env()
        params = Params.typed(corner.name) if corner.name in ("tt", "ss", "ff") else Params.typed("tt")
        folder = corner.folder / "corrector"
        folder.mkdir(parents=True, exist_ok=True)
        cases = [case for case in CASES if not options.cases or case.name in options.cases.split(",")]
        if options.seeds:
            run_seeds(corner, params, cases, folder, options.trim_step)
        else:
            run_nominal(corner, params, cases, folder, options.worst_seed)
    except (spice.SpiceError, measure.MeasureError, mismatch.MismatchError, price.PriceError, RunError) as error:
        print(f"# corrector: {error}", file=sys.stderr, flush=True)
        status = 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"priced_cpu_minutes = {sum(PRICED):.2f}")
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}",
              flush=True)
        spice.print_priced_work()
    return status


def measure_cases(corner, params, circuit, cases, folder):
    """Transfer points of every case: the 50% inputs first, whose codes place the others."""
    found, centres = {}, {}
    first = [case for case in cases if case.duty == 0.5]
    rest = [case for case in cases if case.duty != 0.5]
    with ThreadPoolExecutor(max_workers=spice.JOBS) as pool:
        for group in (first, rest):
            results = list(pool.map(
                lambda case: transfer(corner, circuit, case, guesses(params, case, centres), folder), group))
            for case, points in zip(group, results):
                found[case.name] = points
                if case.duty == 0.5:
                    centres[case.f_in] = crossing_code(points)[0]
    return found


def run_nominal(corner, params, cases, folder, worst_seed=False):
    circuit = nominal_circuit(corner)
    transfers = measure_cases(corner, params, circuit, cases, folder)

    # zeros clocked at every edge at each frequency's 50% input; kickback and trim step on the fastest clock
    bases = {}
    for case in cases:
        if case.f_in not in bases or case.duty == 0.5:
            bases[case.f_in] = case
    kick_case = next((case for case in bases.values() if case.name == KICK_CASE), max(bases.values(),
                                                                                     key=lambda c: c.f_in))
    zeros = {}
    for frequency, base in sorted(bases.items()):
        jobs = [(0, TRIM_MID, False), (1, TRIM_MID, False)]
        if base is kick_case:
            jobs += [(0, TRIM_MID, True), (1, TRIM_MID, True), (0, TRIMS[0], False), (0, TRIMS[-1], False)]
        zeros[frequency] = zeros_at(corner, circuit, base, transfers[base.name], folder, jobs)
        print(f"# zero {base.name}: " + " ".join(
            f"chop {chop} trim {trim} {'rare' if rare else 'clocked'} code {code:.3f}"
            for (chop, trim, rare), code in zeros[frequency].items()), flush=True)
    kick = zeros[kick_case.f_in]
    kick_points = transfers[kick_case.name]
    shift = {chop: kick[chop, TRIM_MID, False] - kick[chop, TRIM_MID, True] for chop in (0, 1)}
    trim_codes = (kick[0, TRIMS[-1], False] - kick[0, TRIMS[0], False]) / (TRIMS[-1] - TRIMS[0])
    trim_step = (at_code(kick_points, kick[0, TRIMS[-1], False])["duty"]
                 - at_code(kick_points, kick[0, TRIMS[0], False])["duty"]) / (TRIMS[-1] - TRIMS[0])
    kick_codes = max(abs(value) for value in shift.values())
    print(f"# kickback on {kick_case.name}: chop 0 {shift[0]:+.3f} codes, chop 1 {shift[1]:+.3f} codes; "
          f"one trim step moves the zero {trim_codes:.3f} codes ({trim_step * 100:.4f}% duty)", flush=True)
    (folder / "trim_step.json").write_text(json.dumps({"trim_step": trim_step}))

    # tracking on the RTL for every input, each zero placed on its input's transfer as a ck duty
    jobs = []
    for case in cases:
        base = bases[case.f_in]
        zero_duty = {chop: at_code(transfers[base.name], zeros[case.f_in][chop, TRIM_MID, False])["duty"]
                     for chop in (0, 1)}
        jobs.append(("nominal", case, transfers[case.name], placed_zeros(transfers[case.name], zero_duty, trim_step)))
    tracks = track_all(params, jobs, folder)
    results = []
    for (label, case, points, placed), track in zip(jobs, tracks):
        duty = residual(points, track["codes"])
        interval = residual(points, track["codes"], "intervals")
        results.append((max(duty, interval) / case.f_in, case, track, placed, duty, interval))
        print_case(label, case, points, track, duty, interval)
    _, case, track, placed, duty, interval = max(results, key=lambda item: item[0])
    dj = dj_left(max(duty, interval), case.f_in)

    # trim dither: the worst input again with half the trim step, as a sixth bit would give
    base = bases[case.f_in]
    zero_duty = {chop: at_code(transfers[base.name], zeros[case.f_in][chop, TRIM_MID, False])["duty"]
                 for chop in (0, 1)}
    finer = track_all(params, [("half_trim", case, transfers[case.name],
                                placed_zeros(transfers[case.name], zero_duty, trim_step / 2))], folder / "half_trim")[0]
    finer_residual = max(residual(transfers[case.name], finer["codes"]),
                         residual(transfers[case.name], finer["codes"], "intervals"))
    print(f"# half trim step at {case.name}: tracking codes {finer['codes']} trims {finer['trims']}, "
          f"residual {finer_residual * 100:.4f}%", flush=True)

    # d. the worst input's corrector at the code and trim that tracking settled on
    state = at_code(transfers[case.name], track["final_code"])
    text, switch = confirm_deck(corner, circuit, case, track["final_code"], track["final_trim"], state)
    wave = run(text, folder, f"nominal_{case.name}_confirm")
    found = confirm_decisions(wave, case, switch, corner.vdd)
    expected = {chop: int(track["final_code"] > zero_code(placed, chop, track["final_trim"])) for chop in (0, 1)}
    agree = all(high_decision(judged([value for state, value in found if state == chop]), chop) == expected[chop]
                for chop in (0, 1))
    print(f"# confirm {case.name} code {track['final_code']} trim {track['final_trim']}: decisions "
          + " ".join(f"c{chop}:{value}" for chop, value in found)
          + f"; expected duty_high chop 0 {expected[0]}, chop 1 {expected[1]}", flush=True)
    if not agree:
        print(f"miss: confirming run at {case.name} disagrees with the tracking's decisions")

    print(f"# worst input {case.name} (schematic); residual_duty_pct is ck's own duty, interval_residual_pct "
          "the ckb rise after the ck rise, which places the falling-edge pulse; dj_left_ps takes the larger "
          "whole into the ring, an upper bound")
    print(f"residual_duty_pct = {duty * 100:.4f}")
    print(f"interval_residual_pct = {interval * 100:.4f}")
    print(f"dj_left_ps = {dj * 1e12:.3f}")
    print(f"kickback_shift_codes = {kick_codes:.3f}")
    print(f"trim_step_codes = {trim_codes:.3f}")
    print(f"half_trim_dj_left_ps = {dj_left(finer_residual, case.f_in) * 1e12:.3f}")
    print(f"confirm_agrees = {int(agree)}")
    # The seed run costs some 50 CPU minutes against the bench's 4, so sign-off leaves it to make corrector
    if worst_seed and corner.name == "tt" and len(cases) == len(CASES):
        seeds_worst(corner, params, case, transfers, trim_step, folder)


def zero_code(placed, chop, trim):
    """Zero code of one chop state at a trim, on the line through the measured trims."""
    trims = sorted(placed[chop])
    k = 0 if trim <= trims[1] else len(trims) - 2
    low, high = trims[k], trims[k + 1]
    return placed[chop][low] + (placed[chop][high] - placed[chop][low]) * (trim - low) / (high - low)


def code_of_duty(points, duty):
    """Fractional code at which the line through points gives duty."""
    code, _ = crossing_code(points, duty)
    return code


def seed_result(corner, params, case, seed, guess, trim_step, folder):
    """Transfer and clocked zeros of one seed at one input; the trim step is the nominal one."""
    circuit = seed_circuit(corner, seed, folder)
    points = transfer(corner, circuit, case, guess, folder)
    found = zeros_at(corner, circuit, case, points, folder, [(0, TRIM_MID, False), (1, TRIM_MID, False)])
    zero_duty = {chop: at_code(points, found[chop, TRIM_MID, False])["duty"] for chop in (0, 1)}
    return circuit.label, case, points, placed_zeros(points, zero_duty, trim_step)


def seed_rows(corner, params, case, guess, trim_step, folder, seeds=SEEDS):
    """(residual over f_in, residual, case, label, job) of every seed at one input."""
    with ThreadPoolExecutor(max_workers=max(1, spice.JOBS // 2)) as pool:
        jobs = list(pool.map(lambda seed: seed_result(corner, params, case, seed, guess, trim_step, folder), seeds))
    tracks = track_all(params, jobs, folder / f"seeds_{case.name}")
    rows = []
    for job, found in zip(jobs, tracks):
        label, _, points, placed = job
        value = max(residual(points, found["codes"]), residual(points, found["codes"], "intervals"))
        rows.append((value / case.f_in, value, case, label, job))
        print(f"# {label} {case.name}: zero codes chop 0 {placed[0][TRIM_MID]:.2f} chop 1 {placed[1][TRIM_MID]:.2f}; "
              f"tracking codes {found['codes']} trims {found['trims']}; residual {value * 100:.4f}%", flush=True)
    return rows


def half_trim(params, job, trim_step, folder):
    """Residual of one seed's tracking again with half the trim step, as a sixth bit would give."""
    label, case, points, placed = job
    zero_duty = {chop: at_code(points, placed[chop][TRIM_MID])["duty"] for chop in (0, 1)}
    found = track_all(params, [(label, case, points, placed_zeros(points, zero_duty, trim_step / 2))],
                      folder / "half_trim_seed")[0]
    return max(residual(points, found["codes"]), residual(points, found["codes"], "intervals")), found


def seeds_worst(corner, params, case, transfers, trim_step, folder):
    rows = seed_rows(corner, params, case, crossing_code(transfers[case.name])[0], trim_step, folder)
    _, value, _, label, job = max(rows, key=lambda row: row[0])
    finer, found = half_trim(params, job, trim_step, folder)
    print(f"# worst {label} at {case.name}, each seed's zeros clocked at every edge, the trim step nominal; "
          f"with half the trim step tracking visits codes {found['codes']} trims {found['trims']}")
    print(f"seed_residual_duty_pct = {value * 100:.4f}")
    print(f"seed_dj_left_ps = {dj_left(value, case.f_in) * 1e12:.3f}")
    print(f"seed_half_trim_dj_left_ps = {dj_left(finer, case.f_in) * 1e12:.3f}")


def run_seeds(corner, params, cases, folder, trim_file):
    """Every input at every seed."""
    if not trim_file or not Path(trim_file).is_file():
        raise CorrectorError(f"no nominal trim step record {trim_file}: run the nominal bench first")
    trim_step = float(json.loads(Path(trim_file).read_text())["trim_step"])
    rows, centres = [], {}
    for case in sorted(cases, key=lambda c: c.duty != 0.5):
        guess = guesses(params, case, centres)
        found = seed_rows(corner, params, case, guess, trim_step, folder)
        rows += found
    _, value, case, label, job = max(rows, key=lambda row: row[0])
    finer, _ = half_trim(params, job, trim_step, folder)
    print(f"# worst {label} at {case.name}")
    print(f"seeds_residual_duty_pct = {value * 100:.4f}")
    print(f"seeds_half_trim_dj_left_ps = {dj_left(finer, case.f_in) * 1e12:.3f}")
    print(f"seeds_dj_left_ps = {dj_left(value, case.f_in) * 1e12:.3f}")


if __name__ == "__main__":
    sys.exit(main())
