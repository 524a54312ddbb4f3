# ----------------------------------------------------------------------------
# device_noise.py   Device noise at frozen bias points from .noise
# ----------------------------------------------------------------------------

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ilcm import measure, spice, top

# Noise sweep of every held deck
F_START_HZ     = 1e3
F_STOP_HZ      = 1e9
POINTS_A_DEC   = 4
FIT_TOLERANCE  = 0.05        # largest rms misfit of white plus flicker, relative
NUDGE_V        = 2e-3        # hold step that gives a node's own conductance
RAIL_SHARE     = 0.1         # a node has left its rail beyond this share of vdd

_MARK = re.compile(r"^\s*held_noise\s+(\d+)\s*$", re.MULTILINE)


class NoiseError(spice.SpiceError):
    pass


@dataclass
class NodeNoise:
    """Short-circuit noise current into one held node at one bias point."""
    node: str
    time_s: float
    white: float             # A^2/Hz, one-sided
    flicker: float           # A^2, so that the flicker density is flicker / f
    current: float           # A into the node from its devices, C dV/dt in the transient
    conductance: float       # S, the node's own small-signal conductance to its held neighbours


# ----------------------------------------------------------------------------
# Waveforms of every node
# ----------------------------------------------------------------------------

def read_all(path):
    """{vector: samples} from a wrdata file of all vectors, device-internal nodes and
    branch currents dropped; ngspice lists time a second time in such a file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no waveform written")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise NoiseError(f"{path}: empty waveform file")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseError(f"{path}: {error}") from None
    if not names or names[0] != "time" or table.size == 0 or table.shape[1] != len(names):
        raise NoiseError(f"{path}: {table.shape} values under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: NaN or infinity in the waveforms")
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    table = table[keep]
    waves = {"time": table[:, 0]}
    for column, name in enumerate(names[1:], start=1):
        if name == "time" or "#" in name or "(" in name:
            continue
        waves[name] = table[:, column]
    return waves


def state_at(waves, time_s, driven=()):
    """{node: volts} of every undriven node at one instant."""
    time = waves["time"]
    if not time[0] <= time_s <= time[-1]:
        raise NoiseError(f"bias point {time_s:.4e} s lies outside the run ({time[0]:.4e} to {time[-1]:.4e} s)")
    driven = {name.lower() for name in driven}
    return {name: float(np.interp(time_s, time, wave)) for name, wave in waves.items()
            if name != "time" and name.lower() not in driven}


# ----------------------------------------------------------------------------
# Held deck
# ----------------------------------------------------------------------------

def held_deck(corner, title, body, state, sensed):
    """DC deck with every node of state held at its voltage, and each sensed node held
    through a 0 V source whose current a noiseless transresistance of 1 ohm reads.

    body holds the circuit and its static sources, with no analysis. The nodes in
    state must not be driven by a source of the body.
    """
    missing = [node for node in sensed if node not in state]
    if missing:
        raise NoiseError(f"sensed nodes without a bias voltage: {missing}")
    text = spice.deck_start(corner, title) + body.rstrip() + "\n"

    # held nodes
    for k, (node, volts) in enumerate(sorted(state.items())):
        if node in sensed:
            continue
        text += f"Vhold{k} {node} 0 {volts:.6f}\n"

    # sensed nodes
    for k, node in enumerate(sensed):
        text += (f"Vbias{k} hold{k} 0 {state[node]:.6f}\nVsense{k} {node} hold{k} 0\n"
                 f"Hsense{k} sense{k} 0 Vsense{k} 1\nIac{k} 0 {node} dc 0 ac 1\n")

    # KLU breaks .noise, so the default sparse solver is kept here.
    text += ".options rshunt=1e12\n.control\nset noaskquit\n"
    for k, node in enumerate(sensed):
        text += (f"op\nlet held = i(vsense{k})\necho held_current {k} $&held\n"
                 f"alter vbias{k} dc = {state[node] + NUDGE_V:.6f}\nop\n"
                 f"let held = i(vsense{k})\necho held_nudged {k} $&held\n"
                 f"alter vbias{k} dc = {state[node]:.6f}\n"
                 f"noise v(sense{k}) Iac{k} dec {POINTS_A_DEC} {F_START_HZ:g} {F_STOP_HZ:g}\n"
                 # the spectra sit in the plot before the integrated totals
                 f"echo held_noise {k}\nsetplot previous\nprint onoise_spectrum\n")
    text += ".endc\n.end\n"
    return text


# ----------------------------------------------------------------------------
# Reading a held run
# ----------------------------------------------------------------------------

def _echo(text, name, k):
    match = re.search(rf"^\s*{name}\s+{k}\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise NoiseError(f"{name} of sensed node {k} missing")
    try:
        value = float(match[1])
    except ValueError:
        raise NoiseError(f"{name} of sensed node {k} reads {match[1]!r}") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} of sensed node {k} is {value}")
    return value


def spectra(text, count):
    """[(frequencies, A/sqrt(Hz))] of each sensed node from the log of a held run."""
    marks = list(_MARK.finditer(text))
    found = [int(mark[1]) for mark in marks]
    if found != list(range(count)):
        raise NoiseError(f"noise tables {found} in the log, {count} expected")
    expected = round(math.log10(F_STOP_HZ / F_START_HZ) * POINTS_A_DEC) + 1
    tables = []
    for k, mark in enumerate(marks):
        end = marks[k + 1].start() if k + 1 < len(marks) else len(text)
        rows = []
        for line in text[mark.end():end].splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0].isdigit():
                try:
                    rows.append((float(fields[1]), float(fields[2])))
                except ValueError:
                    raise NoiseError(f"noise table {k}: bad row {line.strip()!r}") from None
        if len(rows) != expected:
            raise NoiseError(f"noise table {k}: {len(rows)} rows, {expected} expected")
        frequency, density = np.array(rows).T
        if not (np.all(np.diff(frequency) > 0) and np.all(np.isfinite(density)) and np.all(density > 0)):
            raise NoiseError(f"noise table {k}: frequencies out of order or a density that is not positive")
        tables.append((frequency, density))
    return tables


def white_and_flicker(frequency, density, tolerance=FIT_TOLERANCE):
    """(white A^2/Hz, flicker A^2) of a density spectrum in A/sqrt(Hz), fitted as W + K/f."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 3 or frequency.shape != power.shape:
        raise NoiseError("a noise spectrum needs three points or more")
    weight = 1 / power
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    misfit = np.sqrt(np.mean(((white + flicker / frequency) / power - 1) ** 2))
    if not white > 0 or misfit > tolerance:
        raise NoiseError(f"spectrum is not white plus flicker (rms misfit {misfit:.1%})")
    return white, flicker


def read_held(text, sensed, time_s):
    """[NodeNoise] of each sensed node from the log of a held run."""
    results = []
    for k, ((frequency, density), node) in enumerate(zip(spectra(text, len(sensed)), sensed)):
        white, flicker = white_and_flicker(frequency, density)
        current = _echo(text, "held_current", k)
        nudged = _echo(text, "held_nudged", k)
        results.append(NodeNoise(node, time_s, white, flicker, current, -(nudged - current) / NUDGE_V))
    return results


def run_held(corner, folder, name, body, state, sensed, time_s):
    """Held DC run of one bias point: [NodeNoise] and CPU seconds."""
    deck = held_deck(corner, f"held noise {name}", body, state, sensed)
    log, seconds = spice.run(deck, folder, name)
    return read_held(log, sensed, time_s), seconds


# ----------------------------------------------------------------------------
# Driven edges
# ----------------------------------------------------------------------------

@dataclass
class EdgeNoise:
    """Timing noise that one node's crossing adds to a driven edge."""
    node: str
    variance_s2: float       # white part, s^2 an edge
    flicker_s2: float        # flicker part: timing density flicker_s2 / f, s^2/Hz times Hz
    window_s: float


def edge_crossing(time, wave, vdd, before):
    """(time, slope, time since the node left its rail) of the last crossing of vdd/2 before a time."""
    edges = [(t, "rise") for t in measure.crossings(time, wave, vdd / 2, "rise")]
    edges += [(t, "fall") for t in measure.crossings(time, wave, vdd / 2, "fall")]
    edges = sorted(edge for edge in edges if edge[0] < before)
    if not edges:
        raise NoiseError(f"no crossing before {before:.4e} s")
    crossing, direction = edges[-1]
    slope = float(np.interp(crossing, time[1:], np.diff(wave) / np.diff(time)))
    rail = 0.0 if direction == "rise" else vdd
    near = np.flatnonzero((time < crossing) & (np.abs(wave - rail) < RAIL_SHARE * vdd))
    start = time[near[-1]] if near.size else time[0]
    return crossing, slope, crossing - start


def edge_noise(noise, slope, window_s):
    """Timing noise of one driven crossing.

    A charge q put on the node before its crossing moves the crossing by q / I, where I
    is the charging current there, and it decays with the node's own time constant C/G
    (an RC node forgets it, a node driven by a saturated device keeps it) over the
    window since the node left its rail. For an RC node this gives kT/C over the slope
    squared.
    """
    current = noise.current
    if current == 0 or slope == 0 or np.sign(current) != np.sign(slope):
        raise NoiseError(f"{noise.node}: charging current {current:.3e} A and slope {slope:.3e} V/s disagree")
    capacitance = current / slope
    if noise.conductance > 0:
        tau = capacitance / noise.conductance
        squared = tau / 2 * -math.expm1(-2 * window_s / tau)
        linear = tau * -math.expm1(-window_s / tau)
    else:
        squared, linear = window_s, window_s
    return EdgeNoise(noise.node, noise.white / 2 * squared / current ** 2,
                     noise.flicker * (linear / current) ** 2, window_s)


# ----------------------------------------------------------------------------
# Input path deck
# ----------------------------------------------------------------------------

# Nodes of the pulse's trailing edge, in order, for pulses of rising and falling
# input edges. The pulse ends when the delayed line reaches the XOR.
DCC_NODES     = ("ck_rx", "xdcc.xskew.s1", "xdcc.xskew.x1", "xdcc.xskew.d2", "xdcc.xskew.s2",
                 "xdcc.xskew.x2", "xdcc.xskew.d3", "xdcc.xskew.s3", "xdcc.xskew.x3")
RISING_CHAIN  = DCC_NODES + ("xdcc.xskew.o1", "ck", "xdoubler.a1", "xdoubler.a1r", "xdoubler.a2",
                             "xdoubler.a3", "xdoubler.a3r", "xdoubler.ck_d", "xdoubler.xo",
                             "xdoubler.pb", "pulse")
FALLING_CHAIN = DCC_NODES + ("xdcc.xskew.t1", "ckb", "xdoubler.b1", "xdoubler.b1r", "xdoubler.b2",
                             "xdoubler.b3", "xdoubler.b3r", "xdoubler.ckb_d", "xdoubler.xo",
                             "xdoubler.pb", "pulse")
INPUT_DRIVEN  = (("vdd", "inj_en", "skip", "inj_mid", "dcc_chop") + tuple(f"dcc{k}" for k in range(9))
                 + tuple(f"dcc_trim{k}" for k in range(5)))
INPUT_PERIODS = 4
INPUT_STEP_S  = 0.99e-12     # at exactly 1 ps ngspice has stopped on an input edge
DCC_CODE      = 256

# Converter and output swap nodes of ck0's rising edge, in order. The mirror
# node dio is left free, so the pair's noise reaches y through the mirror.
CONVERTER_CHAIN = ("xcore.xout0.y", "xcore.xout0.z", "xcore.xout0.w", "xcore.c0", "xcore.xswap.xm0.m", "ck0")
CONVERTER_FREE  = ("xcore.xout0.dio",)


def input_body(corner, f_in_hz, stop=None):
    """Corrector, reference divider, doubler and the ring's injector gate, with the input
    source when stop is given (a transient) and without it (a held deck)."""
    text = spice.flatten(spice.CIRCUITS / "dcc.sp") + "\n"
    text += spice.flatten(spice.CIRCUITS / "doubler.sp") + "\n"
    text += "Vdd vdd 0 {vdd}\nVen inj_en 0 {vdd}\nVskip skip 0 0\nVchop dcc_chop 0 0\nVmid inj_mid 0 {vdd/2}\n"
    for k in range(9):
        text += f"Vdcc{k} dcc{k} 0 {{vdd*{(DCC_CODE >> k) & 1}}}\n"
    for k in range(5):
        text += f"Vtrim{k} dcc_trim{k} 0 {{vdd*{(top.TRIM_MID >> k) & 1}}}\n"
    if stop is not None:
        case = SimpleNamespace(period=1 / f_in_hz, duty=0.5)
        pwl = " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in top.input_pwl(case, stop))
        text += f"Vin src 0 PWL({pwl})\n"
    text += (f"Rsrc src ck_in {top.SOURCE_OHM}\n"
             "Xdcc ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop"
             " dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4 ck_ref4"
             " ck_rx ck ckb dcc_cmp vdd 0 dcc\n"
             "Xdiv_ref ck_rx ck_ref4 vdd 0 div4\n"
             "Xdoubler ck ckb inj_en skip pulse tap_mid vdd 0 doubler\n"
             "Xinjector pulse inj_mid inj_mid vdd 0 injector\n")
    for node in ("ck_rx", "ck", "ckb", "pulse", "tap_mid", "ck_ref4", "dcc_cmp"):
        text += f"Cw_{node} {node} 0 {{0.5f*wire*cfac}}\n"
    return text


def input_transient(corner, f_in_hz):
    stop = INPUT_PERIODS / f_in_hz
    text = spice.deck_start(corner, f"input path at {f_in_hz / 1e9:.3f} GHz") + input_body(corner, f_in_hz, stop)
    text += (f".options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
             f"tran 1p {stop:.4e} 0 {INPUT_STEP_S:.3e}\nwrdata input_wave.txt all\n.endc\n.end\n")
    return text


# ----------------------------------------------------------------------------
# Edge chains
# ----------------------------------------------------------------------------

def chain_points(waves, chain, vdd, end):
    """[(node, crossing time, slope, window)] of a causal chain ending at time end."""
    points, before = [], end
    for node in reversed(chain):
        if node not in waves:
            raise NoiseError(f"no waveform of {node}")
        crossing, slope, window = edge_crossing(waves["time"], waves[node], vdd, before)
        points.append((node, crossing, slope, window))
        before = crossing
    return points[::-1]


def chain_noise(corner, folder, name, body, waves, chain, vdd, end, driven, free=(), jobs=2):
    """[EdgeNoise] of every node of a chain, one held run a node, and CPU seconds."""
    points = chain_points(waves, chain, vdd, end)

    def one(k):
        node, crossing, slope, window = points[k]
        state = state_at(waves, crossing, tuple(driven) + tuple(free))
        found, seconds = run_held(corner, folder, f"{name}_{k:02d}", body, state, [node], crossing)
        return edge_noise(found[0], slope, window), seconds

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(one, range(len(points))))
    return [edge for edge, _ in done], sum(seconds for _, seconds in done)


def input_path_noise(corner, folder, f_in_hz, jobs=2):
    """{chain name: [EdgeNoise]} of the pulses of rising and falling input edges, and CPU seconds."""
    folder = Path(folder)
    log, cpu = spice.run(input_transient(corner, f_in_hz), folder, "input_path")
    waves = read_all(folder / "input_wave.txt")
    body = input_body(corner, f_in_hz)
    trailing = measure.crossings(waves["time"], waves["pulse"], corner.vdd / 2, "fall")
    if trailing.size < 2:
        raise NoiseError(f"input path run shows {trailing.size} pulses")
    results = {}
    for end in trailing[-2:]:
        # A pulse ends when its delayed line rises: ck_d after a rising input edge,
        # ckb_d after a falling one.
        last = {}
        for node in ("xdoubler.ck_d", "xdoubler.ckb_d"):
            rises = measure.crossings(waves["time"], waves[node], corner.vdd / 2, "rise")
            rises = rises[rises < end]
            if not rises.size:
                raise NoiseError(f"{node} does not rise before the pulse ending at {end:.4e} s")
            last[node] = rises[-1]
        chain, label = ((RISING_CHAIN, "rising") if last["xdoubler.ck_d"] > last["xdoubler.ckb_d"]
                        else (FALLING_CHAIN, "falling"))
        edges, seconds = chain_noise(corner, folder, f"held_{label}", body, waves, chain, corner.vdd,
                                     end + 1e-15, INPUT_DRIVEN, jobs=jobs)
        results[label] = edges
        cpu += seconds
    if set(results) != {"rising", "falling"}:
        raise NoiseError(f"the last two pulses came from {sorted(results)} input edges, not one of each")
    return results, cpu
