# ----------------------------------------------------------------------------
# dcc_search.py   DCC code search on parallel skew-stage copies
# ----------------------------------------------------------------------------
"""Find the dcc_skew code that brings ck to 50% duty at one corner.

Each ngspice run holds several copies of dcc_skew, each at its own static
code and driven from the same ideal source through its own 50 ohm, so one
short transient measures several codes at once. The first run spans the code
range with four copies and a cubic through them predicts the code. The second
run measures the two codes either side of the prediction, and a third or
fourth run only follows if they fail to bracket 50%.
"""

import argparse
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ilcm import spice

CODE_BITS = 9
CODE_MAX = (1 << CODE_BITS) - 1

EDGE_10_90 = 30e-12
SOURCE_OHMS = 50
SPAN_CODES = (64, 192, 320, 448)
MAX_RUNS = 4

# The ck low phase that ends on the third ck rise is settled to 0.01 ps at
# every corner (the first is up to 1.4 ps off at ss). That rise comes at most
# 2.6 periods after the start, so 2.9 periods are simulated.
STOP_PERIODS = 2.9

# A ck that never toggles leaves only these errors in the log
STUCK = re.compile(r"^\s*Error: measure\s+(rise_b|fall_b|rise_c)\d+\s+when.*out of interval", re.IGNORECASE)

class DccSearchError(spice.SpiceError):
    """A skew transient failed or gave no usable measurement."""


@dataclass
class SearchResult:
    code: int
    duty: float
    runs: dict = field(default_factory=dict)
    simulations: int = 0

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


def copy_lines(index, code):
    pins = " ".join("code_hi" if (code >> bit) & 1 else "0" for bit in range(CODE_BITS))
    return [
        f"* copy {index}, code {code}",
        f"Rsrc{index} src ck_in{index} {SOURCE_OHMS}",
        f"Xskew{index} ck_in{index} {pins} ck_rx{index} ck{index} ckb{index} vdd vss dcc_skew",
        f"Cload_rx{index}  ck_rx{index} 0 {{0.5f*cfac + 0.5f*wire*cfac}}",
        f"Cload_ck{index}  ck{index}    0 {{1f*cfac + 0.5f*wire*cfac}}",
        f"Cload_ckb{index} ckb{index}   0 {{1f*cfac + 0.5f*wire*cfac}}",
    ]


def build_deck(codes, duty, freq_ghz, header_lines, netlist_lines, vdd):
    period = 1e-9 / freq_ghz
    ramp = EDGE_10_90 / 0.8
    width = duty * period - ramp
    level = vdd / 2

    lines = [f"* dcc_skew codes {' '.join(map(str, codes))}, {freq_ghz} GHz, duty {duty}"]
    lines += list(header_lines) + list(netlist_lines)
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vcode code_hi 0 {vdd}",
        f"Vsrc src 0 PULSE(0 {{vdd}} 0 {ramp:.6g} {ramp:.6g} {width:.6g} {period:.6g})",
    ]
    for index, code in enumerate(codes):
        lines += copy_lines(index, code)

    # Max step just under 1 ps: at exactly 1 ps ngspice has hit 'timestep too
    # small' on an input edge.
    lines += [".options method=trap", f".tran 1p {STOP_PERIODS * period:.6g} 0 0.99p"]
    for index in range(len(codes)):
        lines += [
            f".meas tran rise_b{index} when v(ck{index})={level:.6g} rise=2",
            f".meas tran fall_b{index} when v(ck{index})={level:.6g} fall=2",
            f".meas tran rise_c{index} when v(ck{index})={level:.6g} rise=3",
        ]
    lines.append(".end")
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


def read_measure(log, name, deck_path):
    try:
        return spice.measures(log, [name])[name]
    except spice.SpiceError:
        raise DccSearchError(f"measure '{name}' missing or failed in {deck_path.with_suffix('.log')}") from None


def measure_duties(codes, duty, freq_ghz, header_lines, netlist_lines, workdir, vdd, run, span=False):
    """{code: ck duty} of one run of several copies.

    In the spanning run (span) a copy whose ck never toggles twice is left out: at an
    extreme code the skew can swallow the input's short phase (code 448 at ss with
    doubled wire loads, 1.2 GHz and 60% duty). Every other failure raises.
    """
    deck_path = Path(workdir) / f"dcc_search_{run}.sp"
    try:
        log, _ = spice.run(build_deck(codes, duty, freq_ghz, header_lines, netlist_lines, vdd), workdir,
                           deck_path.stem)
    except spice.SpiceError:
        log_path = deck_path.with_suffix(".log")
        if not span or not log_path.is_file():
            raise
        log = log_path.read_text(errors="replace")
        fatal = [line for line in log.splitlines() if spice.FATAL.search(line)]
        if not fatal or not all(STUCK.search(line) for line in fatal) or "No. of Data Rows" not in log:
            raise
    period = 1e-9 / freq_ghz
    duties = {}
    for index, code in enumerate(codes):
        if span and any(re.search(rf"measure\s+{name}{index}\s+when.*out of interval", log)
                        for name in ("rise_b", "fall_b", "rise_c")):
            continue
        rise_b = read_measure(log, f"rise_b{index}", deck_path)
        fall_b = read_measure(log, f"fall_b{index}", deck_path)
        rise_c = read_measure(log, f"rise_c{index}", deck_path)
        if not rise_b < fall_b < rise_c:
            raise DccSearchError(f"ck edges out of order for code {code} in {deck_path} "
                                 f"(rise {rise_b:.4g}, fall {fall_b:.4g}, next rise {rise_c:.4g})")
        duties[code] = 1 - (rise_c - fall_b) / period
    return duties


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def predict(runs):
    """Code where a cubic through the spanning run crosses 50%, as a float."""
    codes = np.array(sorted(runs), dtype=float)
    values = np.array([runs[code] for code in sorted(runs)])
    if np.any(np.diff(values) <= 0):
        raise DccSearchError(f"ck duty is not monotonic in the code: {runs}")
    cubic = np.polynomial.Polynomial.fit(codes, values - 0.5, min(3, len(codes) - 1))
    roots = [root.real for root in cubic.roots()
             if abs(root.imag) < 1e-9 and -64 <= root.real <= CODE_MAX + 64]
    if roots:
        return min(roots, key=lambda root: abs(root - np.interp(0.5, values, codes)))
    end = 0 if values[0] > 0.5 else -1
    slope = (values[-1] - values[0]) / (codes[-1] - codes[0])
    return codes[end] + (0.5 - values[end]) / slope


def neighbours(estimate):
    low = int(np.floor(estimate))
    low = min(max(low, 0), CODE_MAX - 1)
    return [low, low + 1]


def next_pair(runs):
    """The next pair of codes to try, or None once 50% lies between two neighbours."""
    below = [code for code, value in runs.items() if value < 0.5]
    above = [code for code, value in runs.items() if value >= 0.5]
    if below and above and max(below) > min(above):
        raise DccSearchError(f"ck duty is not monotonic in the code: {runs}")
    if below and above and min(above) - max(below) == 1:
        return None
    if not above and max(below) == CODE_MAX:
        return None
    if not below and min(above) == 0:
        return None
    near = sorted(runs, key=lambda code: abs(runs[code] - 0.5))[:2]
    first, second = sorted(near)
    slope = (runs[second] - runs[first]) / (second - first)
    if slope <= 0:
        raise DccSearchError(f"ck duty is not monotonic in the code: {runs}")
    pair = neighbours(first + (0.5 - runs[first]) / slope)
    # never repeat a pair: step one code further towards 50%
    while all(code in runs for code in pair):
        shifted = neighbours(pair[0] + (1 if runs[pair[1]] < 0.5 else -1))
        if shifted == pair:
            raise DccSearchError(f"ck duty is not monotonic in the code: {runs}")
        pair = shifted
    return pair


def find_code(duty, freq_ghz, header_lines, netlist_lines, workdir, vdd=None):
    """Return the SearchResult whose code gives ck the duty nearest 50%.

    duty is the input duty (0.4 for 40%), header_lines the corner header
    (models, .param vdd rfac cfac wire, .temp) and netlist_lines the lines
    that define dcc_skew. Raises DccSearchError when a run fails, a measure
    is missing or 50% lies outside the code range.
    """
    if not 0.3 <= duty <= 0.7:
        raise DccSearchError(f"input duty {duty} is outside 0.3 to 0.7")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    check_spiceinit(workdir)
    supply = vdd if vdd is not None else supply_from_header(header_lines)

    def measure(codes, run, span=False):
        return measure_duties(codes, duty, freq_ghz, header_lines, netlist_lines, workdir, supply, run, span)

    span = measure(list(SPAN_CODES), 1, span=True)
    if len(span) < 3:
        raise DccSearchError(f"ck toggles at {len(span)} of the spanning codes {SPAN_CODES} at duty {duty}, "
                             f"{freq_ghz} GHz: {span}")
    runs = dict(span)
    pair = neighbours(predict(span))
    simulations = 1
    while pair is not None:
        if simulations == MAX_RUNS:
            raise DccSearchError(f"50% not bracketed by neighbouring codes after {MAX_RUNS} runs: {runs}")
        simulations += 1
        runs.update(measure([code for code in pair if code not in runs], simulations))
        pair = next_pair(runs)

    if all(value < 0.5 for value in runs.values()) or all(value >= 0.5 for value in runs.values()):
        raise DccSearchError(f"50% duty lies outside the code range at duty {duty}, "
                             f"{freq_ghz} GHz: {runs}")
    best = min(runs, key=lambda code: abs(runs[code] - 0.5))
    return SearchResult(code=best, duty=runs[best], runs=dict(sorted(runs.items())),
                        simulations=simulations)


# ----------------------------------------------------------------------------
# Hand runs
# ----------------------------------------------------------------------------

def corner_header(corner):
    values = spice.CORNERS[corner]
    models = spice.kit_models() / "ngspice"
    return [f".include {models / values['card']}",
            f".param vdd={values['vdd']} rfac={values['rfac']} cfac={values['cfac']} wire=1",
            f".temp {values['temp']}"]


def main():
    parser = argparse.ArgumentParser(description="find the DCC code for 50% ck duty")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--duty", type=float, required=True)
    parser.add_argument("--freq", type=float, required=True, help="input frequency in GHz")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--skew", default=str(Path(__file__).resolve().parents[1] / "circuits" / "dcc_skew.sp"))
    args = parser.parse_args()
    result = find_code(args.duty, args.freq, corner_header(args.corner),
                       [f".include {args.skew}"], args.workdir)
    print(f"code {result.code}  ck duty {result.duty * 100:.3f} %  error {result.error_pct:+.3f} %  "
          f"({result.simulations} ngspice runs)")
    for code, value in result.runs.items():
        print(f"  code {code:3d}  duty {value * 100:.3f} %")


if __name__ == "__main__":
    main()
