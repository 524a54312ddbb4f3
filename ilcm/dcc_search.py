# ----------------------------------------------------------------------------
# dcc_search.py   DCC code search by short skew-stage transients
# ----------------------------------------------------------------------------
"""Find the dcc_skew code that brings ck to 50% duty at one corner.

Each evaluation is one ngspice transient of dcc_skew alone, driven through
50 ohm with 30 ps edges and loaded as in the chip, over a few input cycles.
"""

import argparse
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

CODE_BITS = 9
CODE_MAX = (1 << CODE_BITS) - 1
CODE_MID = 1 << (CODE_BITS - 1)

EDGE_10_90 = 30e-12
SOURCE_OHMS = 50
# rough duty change per code step, only used to place the second run
NOMINAL_SLOPE = 0.20 / CODE_MAX
MAX_RUNS = 8


class DccSearchError(RuntimeError):
    """A skew transient failed or gave no usable measurement."""


@dataclass
class SearchResult:
    code: int
    duty: float
    runs: dict = field(default_factory=dict)

    @property
    def error_pct(self):
        return (self.duty - 0.5) * 100


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def supply_from_header(header_lines):
    for line in header_lines:
        if line.strip().lower().startswith(".param"):
            match = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", line)
            if match:
                return float(match.group(1))
    raise DccSearchError("no numeric 'vdd=' found in the .param lines of the corner header")


def code_sources(code):
    lines = []
    for bit in range(CODE_BITS):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit} 0 {level}")
    return lines


def build_deck(code, duty, freq_ghz, header_lines, netlist_lines, cycles, vdd):
    period = 1e-9 / freq_ghz
    ramp = EDGE_10_90 / 0.8
    width = duty * period - ramp
    codes = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    level = vdd / 2
    stop = (cycles + 0.75) * period

    lines = [f"* dcc_skew code {code}, {freq_ghz} GHz, duty {duty}"]
    lines += list(header_lines) + list(netlist_lines)
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vsrc src 0 PULSE(0 {{vdd}} {period / 4:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {period:.6g})",
        f"Rsrc src ck_in {SOURCE_OHMS}",
        f"Xskew ck_in {codes} ck_rx ck ckb vdd vss dcc_skew",
        "Cload_rx  ck_rx 0 {0.5f*cfac + 0.5f*wire*cfac}",
        "Cload_ck  ck    0 {1f*cfac + 0.5f*wire*cfac}",
        "Cload_ckb ckb   0 {1f*cfac + 0.5f*wire*cfac}",
    ]
    lines += code_sources(code)
    # Max step just under 1 ps: at exactly 1 ps this deck has hit
    # 'timestep too small' on an input edge.
    last = cycles - 1
    lines += [
        ".options method=trap",
        f".tran 1p {stop:.6g} 0 0.99p",
        f".meas tran rise_a when v(ck)={level:.6g} rise={last}",
        f".meas tran fall_a when v(ck)={level:.6g} fall={last}",
        f".meas tran rise_b when v(ck)={level:.6g} rise={cycles}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def check_spiceinit(workdir):
    """The kit's BSIM-CMG model loads only through a .spiceinit (osdi line)."""
    userinit = os.environ.get("SPICE_USERINIT_DIR")
    if userinit and (Path(userinit) / ".spiceinit").is_file():
        return
    if (Path(workdir) / ".spiceinit").is_file():
        return
    raise DccSearchError(f"no .spiceinit in {workdir} and SPICE_USERINIT_DIR unset: "
                         "ngspice would run without the BSIM-CMG OSDI model")


def run_ngspice(deck_path, ngspice):
    try:
        done = subprocess.run([ngspice, "-b", deck_path.name], cwd=deck_path.parent,
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise DccSearchError(f"cannot start ngspice ({ngspice})") from error
    log = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(log)
    failed = done.returncode != 0 or re.search(r"error|aborted|timestep too small", log, re.I)
    if failed:
        raise DccSearchError(f"ngspice failed on {deck_path} (exit {done.returncode}), "
                             f"see {deck_path.with_suffix('.log')}")
    return log


def read_measure(log, name, deck_path):
    match = re.search(rf"^\s*{name}\s*=\s*([0-9.eE+-]+)", log, re.M | re.I)
    if not match:
        raise DccSearchError(f"measure '{name}' missing in {deck_path.with_suffix('.log')}")
    return float(match.group(1))


def measure_duty(code, duty, freq_ghz, header_lines, netlist_lines, workdir, cycles, ngspice, vdd):
    deck_path = Path(workdir) / f"dcc_search_{code:03d}.sp"
    deck_path.write_text(build_deck(code, duty, freq_ghz, header_lines, netlist_lines, cycles, vdd))
    log = run_ngspice(deck_path, ngspice)
    rise_a = read_measure(log, "rise_a", deck_path)
    fall_a = read_measure(log, "fall_a", deck_path)
    rise_b = read_measure(log, "rise_b", deck_path)
    if not rise_a < fall_a < rise_b:
        raise DccSearchError(f"ck edges out of order in {deck_path} "
                             f"(rise {rise_a:.4g}, fall {fall_a:.4g}, next rise {rise_b:.4g})")
    return (fall_a - rise_a) / (rise_b - rise_a)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def next_guess(runs):
    """Secant on the two evaluated codes nearest the 50% crossing."""
    below = [code for code, value in runs.items() if value < 0.5]
    above = [code for code, value in runs.items() if value >= 0.5]
    if below and above:
        low, high = max(below), min(above)
        if high - low <= 1:
            return None
        slope = (runs[high] - runs[low]) / (high - low)
        guess = low + round((0.5 - runs[low]) / slope) if slope > 0 else (low + high) // 2
        return min(max(guess, low + 1), high - 1)
    edge = max(below) if below else min(above)
    if (below and edge == CODE_MAX) or (above and edge == 0):
        return None
    codes = sorted(runs)
    if len(codes) >= 2 and runs[codes[-1]] != runs[codes[0]]:
        slope = (runs[codes[-1]] - runs[codes[0]]) / (codes[-1] - codes[0])
    else:
        slope = NOMINAL_SLOPE
    guess = edge + round((0.5 - runs[edge]) / max(slope, NOMINAL_SLOPE / 4))
    guess = min(max(guess, 0), CODE_MAX)
    if guess == edge:
        guess = edge + (1 if below else -1)
    return guess


def find_code(duty, freq_ghz, header_lines, netlist_lines, workdir, cycles=4,
              ngspice="ngspice", vdd=None, start=CODE_MID):
    """Return the SearchResult whose code gives ck the duty nearest 50%.

    duty is the input duty (0.4 for 40%), header_lines the corner header
    (models, .param vdd rfac cfac wire, .temp) and netlist_lines the lines
    that define dcc_skew. Raises DccSearchError when a run fails, a measure
    is missing or 50% lies outside the code range.
    """
    if not 0.3 <= duty <= 0.7:
        raise DccSearchError(f"input duty {duty} is outside 0.3 to 0.7")
    if cycles < 3:
        raise DccSearchError("use at least 3 input cycles so that the chain settles")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    check_spiceinit(workdir)
    supply = vdd if vdd is not None else supply_from_header(header_lines)

    runs = {}
    code = start
    while code is not None:
        if len(runs) >= MAX_RUNS:
            raise DccSearchError(f"no convergence after {MAX_RUNS} runs: {runs}")
        runs[code] = measure_duty(code, duty, freq_ghz, header_lines, netlist_lines,
                                  workdir, cycles, ngspice, supply)
        code = next_guess(runs)

    if all(value < 0.5 for value in runs.values()) or all(value >= 0.5 for value in runs.values()):
        raise DccSearchError(f"50% duty lies outside the code range at duty {duty}, "
                             f"{freq_ghz} GHz: {runs}")
    best = min(runs, key=lambda code: abs(runs[code] - 0.5))
    return SearchResult(code=best, duty=runs[best], runs=dict(sorted(runs.items())))


# ----------------------------------------------------------------------------
# Hand runs
# ----------------------------------------------------------------------------

CORNERS = {
    "tt": ("7nm_TT.pm", 0.70, 25, 1.00),
    "ss": ("7nm_SS.pm", 0.665, 100, 1.15),
    "ff": ("7nm_FF.pm", 0.735, 0, 0.85),
}


def corner_header(corner, models="/opt/pdk/asap7/models/ngspice"):
    card, vdd, temp, fac = CORNERS[corner]
    return [f".include {models}/{card}",
            f".param vdd={vdd} rfac={fac} cfac={fac} wire=1",
            f".temp {temp}"]


def main():
    parser = argparse.ArgumentParser(description="find the DCC code for 50% ck duty")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--duty", type=float, required=True)
    parser.add_argument("--freq", type=float, required=True, help="input frequency in GHz")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--skew", default=str(Path(__file__).resolve().parents[1] / "circuits" / "dcc_skew.sp"))
    args = parser.parse_args()
    result = find_code(args.duty, args.freq, corner_header(args.corner),
                       [f".include {args.skew}"], args.workdir)
    print(f"code {result.code}  ck duty {result.duty * 100:.3f} %  error {result.error_pct:+.3f} %")
    for code, value in result.runs.items():
        print(f"  run code {code:3d}  duty {value * 100:.3f} %")


if __name__ == "__main__":
    main()
