#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   Block benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilcm import spice, tuning  # noqa: E402
from ilcm.dcc_search import DccSearchError, find_code  # noqa: E402

RUNS = ROOT / "build" / "runs"


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    models: str
    vdd: float
    temp: float
    rfac: float
    cfac: float

    def overrides(self):
        return {"vdd": self.vdd, "temp": self.temp, "rfac": self.rfac, "cfac": self.cfac}


#                 name         models  vdd    temp  rfac  cfac
CROSSINGS = (
    Crossing("ss_cold",       "ss",   0.665,   0,  1.15, 1.15),
    Crossing("ff_hot",        "ff",   0.665, 100,  0.85, 0.85),
    Crossing("ss_rc085",      "ss",   0.665, 100,  0.85, 0.85),
    Crossing("ff_rc115",      "ff",   0.735,   0,  1.15, 1.15),
)


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------

DOUBLER_PULSES    = {"pulses_enabled": 4, "pulses_disabled": 0, "pulses_skip": 3, "pulses_in_skip": 0}
DOUBLER_NEIGHBOUR = 1.0      # ps, skipped pulse's neighbours against the mean width
SPACING_MAX_PS    = 0.4
DOUBLER_POWER_MW  = 0.5
RESOLVE_MAX_PS    = 150.0
DUTY_LIMIT_PCT    = 3.0      # from 50 %
CONVERTER_POWER   = 250.0    # uW at 4.8 GHz
CONVERTER_FREQ    = 0.01     # output against input frequency
KICK_MAX_PS       = 0.3
SPAN_MIN_PCT      = 12.0
STEP_MIN_PCT      = 0.006
STEP_MAX_PCT      = 0.015

RING_TARGETS      = (3.2e9, 4.8e9)
CORRECTOR_CASES   = ((0.8, 0.4), (1.2, 0.6))     # GHz, input duty

BUDGETS = {
    "doubler":   "4/0/3/0 pulses, spacing 0.4 ps, 0.5 mW",
    "strongarm": "1 mV in 150 ps",
    "cml2cmos":  "duty 50 +/- 3 %, 0.25 mW at 4.8 GHz",
    "ring":      "3.2 and 4.8 GHz inside a band's DAC range",
    "dcc_skew":  "50 % inside the code range",
    "ring_dac":  "kick 0.3 ps, span 12 %, step 0.006 to 0.015 %",
}

# Leaf blocks without a bench of their own, and what covers them at tt, ss and ff
NO_BENCH = {
    "duty_detect": "loop bench (the whole top's corrector)",
    "injector":    "loop bench; injection sweep outside CI",
    "band_bank":   "ring bench; switched in the ring rows here",
    "bb_gate":     "loop bench; strobe bench outside CI",
    "div4":        "loop bench (ck_ref4); a load of the ring rows here",
    "out_swap":    "loop bench; a load of the ring rows here",
}


class CrossingError(RuntimeError):
    """A run that could not run, or a figure that could not be measured."""


@dataclass
class Result:
    crossing: str
    block: str
    figure: str
    met: bool = None
    error: str = None
    minutes: float = 0.0

    @property
    def verdict(self):
        if self.error:
            return self.error
        return "met" if self.met else "MISSED"

    def line(self):
        return (f"{self.crossing:<9} {self.block:<9} {self.verdict:<12} {self.figure}"
                f"  [{BUDGETS.get(self.block, '')}]  ({self.minutes:.1f} min)")


# ----------------------------------------------------------------------------
# Reading figures
# ----------------------------------------------------------------------------

def bench_figures(text, names):
    """Figures echoed by a bench deck; a missing or failed figure raises."""
    try:
        return spice.measures(text, names)
    except spice.SpiceError as error:
        raise CrossingError(f"not measured: {error}") from None


def judge_doubler(figures):
    counts = "/".join(f"{figures[name]:g}" for name in DOUBLER_PULSES)
    pulses = all(figures[name] == count for name, count in DOUBLER_PULSES.items())
    whole = abs(figures["neighbour_width_ps"] - figures["width_ps"]) <= DOUBLER_NEIGHBOUR
    met = (pulses and whole and figures["spacing_error_ps"] <= SPACING_MAX_PS
           and figures["power_mw"] <= DOUBLER_POWER_MW)
    text = (f"width {figures['width_ps']:.2f} ps ({figures['width_min_ps']:.2f} to {figures['width_max_ps']:.2f}), "
            f"spacing {figures['spacing_error_ps']:.3f} ps, pulses {counts}, "
            f"neighbour {figures['neighbour_width_ps']:.2f} ps, {figures['power_mw']:.3f} mW")
    return text, met


def judge_strongarm(figures):
    resolve = figures["resolve_1mv_ps"]
    return f"resolves 1 mV in {resolve:.1f} ps", resolve <= RESOLVE_MAX_PS


def judge_converter(figures):
    duties = {name: figures[name] for name in ("duty_3g2_pct", "duty_b_3g2_pct", "duty_4g8_pct", "duty_b_4g8_pct")}
    worst = max(duties, key=lambda name: abs(duties[name] - 50))
    follows = all(abs(figures[f"freq_{rate}_ghz"] / float(rate.replace("g", ".")) - 1) <= CONVERTER_FREQ
                  for rate in ("3g2", "4g8"))
    power = figures["power_4g8_uw"]
    met = follows and abs(duties[worst] - 50) <= DUTY_LIMIT_PCT and power <= CONVERTER_POWER
    text = (f"duty {duties['duty_3g2_pct']:.2f} % at 3.2 GHz, {duties['duty_4g8_pct']:.2f} % at 4.8 GHz, "
            f"worst {duties[worst]:.2f} % ({worst}), {power:.1f} uW at 4.8 GHz, "
            f"output {figures['freq_3g2_ghz']:.3f} and {figures['freq_4g8_ghz']:.3f} GHz")
    return text, met


def carry_figures(text):
    """Figures that benches/carry.py prints, one kick for each carry it ran."""
    names = re.findall(r"(?m)^(carry_ps_\d+)\s*=", text)
    if not names:
        raise CrossingError("not measured: no carry kick figure")
    return bench_figures(text, [*names, "span_pct", "step_pct", "step_min_pct"])


def judge_carry(figures):
    kick = max(value for name, value in figures.items() if name.startswith("carry_ps_"))
    met = (kick <= KICK_MAX_PS and figures["span_pct"] >= SPAN_MIN_PCT
           and STEP_MIN_PCT <= figures["step_min_pct"] and figures["step_pct"] <= STEP_MAX_PCT)
    text = (f"kick {kick:.3f} ps, span {figures['span_pct']:.2f} %, "
            f"step {figures['step_min_pct']:.4f} to {figures['step_pct']:.4f} %")
    return text, met


# ----------------------------------------------------------------------------
# Reading the ring and corrector searches
# ----------------------------------------------------------------------------
# tune and find_code report a target out of reach only as an exception, so its
# message is read back here. Any other failure stays an error.

SPANS = re.compile(r"band (\d+) spans ([0-9.]+) to ([0-9.]+) GHz, not the target ([0-9.]+) GHz")
UNORDERED = re.compile(r"band (\d+) runs at ([0-9.]+) GHz, not above band (\d+) at ([0-9.]+) GHz")
OUTSIDE = re.compile(r"50% duty lies outside the code range at duty ([0-9.]+), ([0-9.]+) GHz: \{(.*)\}")
NOT_MONOTONIC = re.compile(r"ck duty is not monotonic in the code: \{(.*)\}")
PAIR = re.compile(r"^\s*(\d+)\s*:\s*([-+0-9.eE]+)\s*$")


def tuning_miss(message):
    """Figure text of a target that no band reaches, or None for any other failure."""
    match = SPANS.search(message)
    if match:
        band, low, high, target = match.groups()
        return f"{float(target):.1f} GHz not reached: band {band} spans {float(low):.3f} to {float(high):.3f} GHz"
    match = UNORDERED.search(message)
    if match:
        return f"bank does not tune: band {match[1]} at {match[2]} GHz against band {match[3]} at {match[4]} GHz"
    return None


def duty_runs(text):
    """{code: duty} from the text of a dict that find_code puts in its message."""
    runs = {}
    for item in text.split(","):
        match = PAIR.match(item)
        if not match:
            raise CrossingError(f"not measured: unreadable corrector runs {text[:80]!r}")
        runs[int(match[1])] = float(match[2])
    if not runs:
        raise CrossingError("not measured: no corrector runs")
    return runs


def corrector_miss(message):
    """Figure text of a corrector that cannot reach 50 %, or None for any other failure."""
    match = OUTSIDE.search(message)
    if match:
        runs = duty_runs(match[3])
        nearest = min(runs, key=lambda code: (abs(runs[code] - 0.5), code))
        side = "below" if runs[nearest] < 0.5 else "above"
        return (f"{float(match[1]) * 100:.0f} % at {float(match[2]):g} GHz: ck stays {side} 50 %, "
                f"nearest {runs[nearest] * 100:.2f} % at code {nearest}")
    match = NOT_MONOTONIC.search(message)
    if match:
        runs = duty_runs(match[1])
        return f"ck duty not monotonic in the code over codes {min(runs)} to {max(runs)}"
    return None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(deck, folder, name):
    """One bench deck; a failed measure is reported as such, any other failure as a run."""
    try:
        log, _ = spice.run(deck, folder, name)
    except spice.SpiceError as error:
        text = str(error)
        if re.search(r"\bmeasure\b.*(out of interval|failed)", text, re.IGNORECASE):
            raise CrossingError(f"not measured: {text}") from None
        raise CrossingError(f"not run: {text}") from None
    return log


def bench_deck(corner, bench):
    return (f"* {bench} testbench at crossing {corner.name}\n"
            f'.include "{corner.header}"\n'
            f'.include "{spice.BENCHES / bench}"\n')


def doubler(corner, folder):
    names = (*DOUBLER_PULSES, "width_ps", "width_min_ps", "width_max_ps", "spacing_error_ps",
             "neighbour_width_ps", "power_mw")
    log = run_deck(bench_deck(corner, "doubler.sp"), folder, "doubler")
    return judge_doubler(bench_figures(log, names))


def strongarm(corner, folder):
    log = run_deck(bench_deck(corner, "strongarm.sp"), folder, "strongarm")
    return judge_strongarm(bench_figures(log, ["resolve_1mv_ps"]))


def converter(corner, folder):
    names = ("freq_3g2_ghz", "duty_3g2_pct", "duty_b_3g2_pct", "freq_4g8_ghz", "duty_4g8_pct",
             "duty_b_4g8_pct", "power_4g8_uw")
    log = run_deck(bench_deck(corner, "cml2cmos.sp"), folder, "cml2cmos")
    return judge_converter(bench_figures(log, names))


def ring(corner, folder):
    parts, met = [], True
    for target in RING_TARGETS:
        label = f"{target / 1e9:.1f}"
        try:
            band, code, table = tuning.tune(corner, folder / f"tune_{label}", target, jobs=1)
            point = tuning.ring_frequency(corner, folder / f"point_{label}", band, code)
        except spice.SpiceError as error:
            miss = tuning_miss(str(error))
            if miss is None:
                raise CrossingError(f"not run: {error}") from None
            parts.append(miss)
            met = False
            continue
        low, high = table[band, 0], table[band, tuning.DAC_TOP]
        parts.append(f"{label} GHz at band {band} code {code}: {point / 1e9:.3f} GHz "
                     f"({(point / target - 1) * 100:+.2f} %), band {low / 1e9:.3f} to {high / 1e9:.3f}")
    return "; ".join(parts), met


def corrector(corner, folder):
    parts, met = [], True
    for ghz, duty in CORRECTOR_CASES:
        try:
            search = find_code(duty, ghz, [f'.include "{corner.header}"'], [f'.include "{corner.netlist}"'],
                               folder / f"f{ghz:g}_d{duty * 100:.0f}".replace(".", "p"), vdd=corner.vdd)
        except DccSearchError as error:
            miss = corrector_miss(str(error))
            if miss is None:
                raise CrossingError(f"not measured: {error}") from None
            parts.append(miss)
            met = False
            continue
        except spice.SpiceError as error:
            raise CrossingError(f"not run: {error}") from None
        parts.append(f"{duty * 100:.0f} % at {ghz:g} GHz: code {search.code}, ck {search.duty * 100:.2f} %")
    return "; ".join(parts), met


def dac_carry(crossing, folder):
    """benches/carry.py as a command bench, its corner laid in its own folder."""
    environment = spice.hand_corner(crossing.models, folder, overrides=crossing.overrides())
    done = subprocess.run([sys.executable, str(spice.BENCHES / "carry.py")], cwd=ROOT, text=True,
                          env=dict(os.environ, **environment), stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "carry.out").write_text(done.stdout)

    # the child's runs are not in this process's total
    priced = re.findall(r"(?m)^priced_work\s*=\s*([0-9.eE+-]+)\s*$", done.stdout)
    if priced:
        spice.add_priced_work(float(priced[-1]) * 1e6)
    elif done.returncode == 0:
        raise CrossingError("not measured: carry.py printed no priced_work line")
    if done.returncode != 0:
        failure = re.search(r"(?m)^# run failed: (.*)$", done.stdout)
        raise CrossingError(f"not run: {failure[1] if failure else f'carry.py exited with {done.returncode}'}")
    return judge_carry(carry_figures(done.stdout))


# Longest first, so that the short benches fill in at the end. The DAC runs as a
# command bench, the rest in this process.
BLOCKS = (
    ("ring_dac",  None),
    ("ring",      ring),
    ("dcc_skew",  corrector),
    ("doubler",   doubler),
    ("cml2cmos",  converter),
    ("strongarm", strongarm),
)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the four corner crossings")
    parser.add_argument("--name", default="blocks", help="run name, giving build/runs/crossings_NAME")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    options = parser.parse_args()
    if not re.fullmatch(r"[A-Za-z0-9_]+", options.name):
        raise SystemExit(f"crossings: run name {options.name!r} must be letters, digits and underscores")

    # A rerun under the same name starts clean, so that no file of an earlier run is read.
    run = RUNS / f"crossings_{options.name}"
    shutil.rmtree(run, ignore_errors=True)
    start_wall = time.time()

    # corners
    corners = {}
    try:
        for crossing in CROSSINGS:
            environment = spice.hand_corner(crossing.models, run / crossing.name, overrides=crossing.overrides())
            corner = spice.corner_from_env(environment)
            corner.name = crossing.name
            corners[crossing.name] = corner
    except spice.SpiceError as error:
        raise SystemExit(f"crossings: {error}")

    # Benches run in this process share one .spiceinit. Every corner writes the same one
    # (the kit's OSDI model and one thread), so the first serves all of them.
    inits = {(run / name / ".spiceinit").read_text() for name in corners}
    if len(inits) != 1:
        raise SystemExit("crossings: the corners wrote different .spiceinit files")
    os.environ["SPICE_USERINIT_DIR"] = str(run / CROSSINGS[0].name)

    for crossing in CROSSINGS:
        print(f"# {crossing.name:<9} {crossing.models} models, {crossing.vdd} V, {crossing.temp} C, "
              f"rfac {crossing.rfac}, cfac {crossing.cfac}", flush=True)

    # runs
    printing = threading.Lock()

    def task(crossing, block, measure):
        folder = run / crossing.name / block
        started = time.time()
        result = Result(crossing.name, block, "")
        try:
            if measure is None:
                result.figure, result.met = dac_carry(crossing, folder)
            else:
                result.figure, result.met = measure(corners[crossing.name], folder)
        except CrossingError as error:
            result.error, _, result.figure = str(error).partition(": ")
        except Exception as error:  # noqa: BLE001
            result.error, result.figure = "not run", f"{type(error).__name__}: {error}"
        result.minutes = (time.time() - started) / 60
        with printing:
            print(result.line(), flush=True)
        return result

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(task, crossing, block, measure)
                   for block, measure in BLOCKS for crossing in CROSSINGS]
        results = [future.result() for future in futures]

    # record
    order = {crossing.name: k for k, crossing in enumerate(CROSSINGS)}
    blocks = [block for block, _ in BLOCKS]
    results.sort(key=lambda r: (blocks.index(r.block), order[r.crossing]))
    lines = [result.line() for result in results]
    lines += [f"{'-':<9} {block:<9} {'not run':<12} no block bench; covered by the {cover}"
              for block, cover in NO_BENCH.items()]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    lines.append(f"cpu_minutes = {cpu:.1f}")
    lines += spice.priced_work_lines()
    lines.append(f"wall_minutes = {(time.time() - start_wall) / 60:.1f}")
    (run / "results.txt").write_text("\n".join(lines) + "\n")

    print("\n== crossings, in order ==")
    print("\n".join(lines))
    failed = [result for result in results if result.error]
    missed = [result for result in results if not result.error and not result.met]
    print(f"# {len(results) - len(failed) - len(missed)} met, {len(missed)} missed, "
          f"{len(failed)} not run or not measured; record in {run / 'results.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
