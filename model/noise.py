#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py   Random-jitter estimate from the ring ISF and device noise
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import device_noise, isf, measure, spice  # noqa: E402
from model import transfer  # noqa: E402
from model.params import Params  # noqa: E402
from model.phase_map import Curve  # noqa: E402

F_LOW_HZ      = 10e3
F_HIGH_HZ     = 500e6
GRID_POINTS   = 4000
F_IN_HZ       = 0.8e9        # slowest input: the longest ring cycle and the lowest pulse rate
RING_NODES    = 8            # every ring node carries the same load, so the same ISF and noise
RING_BIAS     = 12           # bias points over one ring cycle
DEFAULT_BETA  = 0.8          # least per-pulse correction measured on the first transistor loop
NOTE          = "estimate from simulated sensitivities (ISF) and device noise (.noise), not a noise simulation"


class RjError(spice.SpiceError):
    pass


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
# Every spectrum is one-sided. Phase is in rad^2/Hz and timing in s^2/Hz.

def ring_phase_noise(frequency, gamma, white, flicker):
    """Free-running phase noise of one node from its ISF and its noise at the same phases.

    gamma is in rad/C at evenly spread phases of the cycle, white in A^2/Hz and flicker
    in A^2 (density flicker / f) at the same phases. White noise enters through the rms
    of gamma times the noise's own modulation, flicker through their mean.
    """
    gamma, white, flicker = (np.asarray(v, dtype=float) for v in (gamma, white, flicker))
    if not gamma.size or gamma.shape != white.shape or gamma.shape != flicker.shape:
        raise RjError("gamma and the noise densities must share their phases")
    if np.any(white < 0) or np.any(flicker < 0):
        raise RjError("a noise density is negative")
    frequency = np.asarray(frequency, dtype=float)
    white_term = np.mean(gamma ** 2 * white)
    flicker_term = np.mean(gamma * np.sqrt(flicker)) ** 2
    return (white_term + flicker_term / frequency) / (2 * math.pi * frequency) ** 2


def single_sideband_dbc(phase_density):
    """L(f) in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


def edge_timing(frequency, variance_s2, flicker_s2, edge_rate_hz):
    """Timing density of edges that each carry white variance_s2 and a flicker part."""
    frequency = np.asarray(frequency, dtype=float)
    if variance_s2 < 0 or flicker_s2 < 0 or edge_rate_hz <= 0:
        raise RjError("edge noise and rate must not be negative")
    return 2 * variance_s2 / edge_rate_hz + flicker_s2 / frequency


# ----------------------------------------------------------------------------
# Injection shaping
# ----------------------------------------------------------------------------

def shaping(beta, f_in_hz, frequency):
    """(input, ring) power gains to the output from the per-pulse map's transfer functions.

    The ungated map is used, because the gated one is sampled once a ck_ref4 period and
    its Nyquist frequency lies below 500 MHz.
    """
    source, ring = transfer.injection(beta, f_in_hz, gated=False)
    return transfer.magnitude(source, frequency) ** 2, transfer.magnitude(ring, frequency) ** 2


def beta_of(params, f_in_hz):
    """(beta, source) from the phase-response curve of the parameters, else the default."""
    if params is None:
        return DEFAULT_BETA, "default"
    return float(Curve.of(params, f_in_hz).beta), f"{params.corner} phase-response curve"


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def grid(low=F_LOW_HZ, high=F_HIGH_HZ, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def integrate(frequency, density):
    """Integral of a density over its frequency grid (trapezoids in log frequency)."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise RjError("density and frequencies must match and rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise RjError("density is negative or not finite")
    values = density * frequency
    return float(np.sum(np.diff(np.log(frequency)) * (values[1:] + values[:-1]) / 2))


def jitter_budget(sources, frequency):
    """(rms jitter in s, {source: share of the variance}) of timing densities at the output."""
    variances = {name: integrate(frequency, density) for name, density in sources.items()}
    total = sum(variances.values())
    if not total > 0:
        raise RjError("no noise reached the output")
    return math.sqrt(total), {name: value / total for name, value in variances.items()}


# ----------------------------------------------------------------------------
# Sources at the output
# ----------------------------------------------------------------------------

def output_sources(record, frequency):
    """{source: output timing density} from a stored estimate."""
    f_out = record["ring_hz"]
    input_gain, ring_gain = shaping(record["beta"], record["f_in_hz"], frequency)
    gamma = np.asarray(record["isf"]["gamma"])
    x = np.asarray(record["isf"]["x"])
    bias = record["ring_noise"]
    white = periodic(x, bias["x"], bias["white"])
    flicker = periodic(x, bias["x"], bias["flicker"])
    shaped = ring_gain * RING_NODES / (2 * math.pi * f_out) ** 2
    none = np.zeros_like(white)
    sources = {
        "ring white": shaped * ring_phase_noise(frequency, gamma, white, none),
        "ring flicker": shaped * ring_phase_noise(frequency, gamma, none, flicker),
    }

    # pulse timing, the mean of both input edges
    for block in ("dcc", "doubler"):
        variance = np.mean([sum(e["variance_s2"] for e in edges if block_of(e["node"]) == block)
                            for edges in record["input_path"].values()])
        flick = np.mean([sum(e["flicker_s2"] for e in edges if block_of(e["node"]) == block)
                         for edges in record["input_path"].values()])
        sources[block] = input_gain * edge_timing(
            frequency, variance, flick, 2 * record["f_in_hz"])

    # converters and output swap on ck0's rising edges
    edges = record["converters"]
    sources["converters"] = edge_timing(frequency, sum(e["variance_s2"] for e in edges),
                                        sum(e["flicker_s2"] for e in edges), f_out)
    return sources


def free_running(record, frequency):
    """Phase density of the ring without injection, every node's noise summed."""
    x = np.asarray(record["isf"]["x"])
    bias = record["ring_noise"]
    white = periodic(x, bias["x"], bias["white"])
    flicker = periodic(x, bias["x"], bias["flicker"])
    return RING_NODES * ring_phase_noise(frequency, np.asarray(record["isf"]["gamma"]), white, flicker)


def block_of(node):
    return "doubler" if node.startswith("xdoubler.") or node == "pulse" else "dcc"


def periodic(x, known_x, known):
    """Values known at phases known_x, interpolated around the cycle at phases x."""
    known_x, known = np.asarray(known_x, dtype=float), np.asarray(known, dtype=float)
    order = np.argsort(known_x)
    wrapped_x = np.concatenate([known_x[order] - 1, known_x[order], known_x[order] + 1])
    return np.interp(np.mod(x, 1.0), wrapped_x, np.tile(known[order], 3))


def summarise(record):
    frequency = grid()
    rms, shares = jitter_budget(output_sources(record, frequency), frequency)
    return rms, shares


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def corner_of(header_lines, netlist_lines, corner, workdir):
    """A spice.Corner from the header and netlist lines, or the Corner given."""
    if isinstance(corner, spice.Corner):
        return corner
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = workdir / "rj_header.spice", workdir / "rj_cells.spice"
    header.write_text("\n".join(header_lines) + "\n")
    netlist.write_text("\n".join(netlist_lines) + "\n")
    text = "\n".join(header_lines)
    values = {}
    for name in ("vdd", "rfac", "cfac", "wire"):
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise RjError(f"the corner header sets no {name}")
        values[name] = float(match[1])
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise RjError("the corner header sets no .temp")
    return spice.Corner(str(corner), values["vdd"], float(match[1]), values["rfac"], values["cfac"],
                        values["wire"], header, netlist, workdir)


def ring_noise(corner, folder, bias, period, band, dac, jobs=2):
    """White and flicker noise into the kicked node at RING_BIAS points of one cycle, and CPU seconds."""
    rise, _ = isf.pair_crossings(bias, isf.KICKED_PAIR)
    rise = rise[rise > isf.SETTLE_S]
    if rise.size < 1 or rise[0] + period > bias["time"][-1]:
        raise RjError("the bias run holds no whole cycle after its settling")
    x = np.arange(RING_BIAS) / RING_BIAS
    body = isf.ring_body(corner, band, dac)

    def one(k):
        instant = rise[0] + x[k] * period
        state = device_noise.state_at(bias, instant, isf.RING_DRIVEN)
        return device_noise.run_held(corner, folder, f"held_ring_{k:02d}", body, state, [isf.KICKED], instant)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(one, range(RING_BIAS)))
    nodes = [found[0] for found, _ in done]
    record = {"x": x.tolist(), "white": [n.white for n in nodes], "flicker": [n.flicker for n in nodes],
              "current": [n.current for n in nodes]}
    return record, sum(seconds for _, seconds in done)


def converter_noise(corner, folder, bias, band, dac, jobs=2):
    """[EdgeNoise] of the converter and output swap of ck0's last rising edge in the bias run."""
    rising = measure.crossings(bias["time"], bias["ck0"], corner.vdd / 2, "rise")
    if not rising.size:
        raise RjError("the bias run shows no rising edge of ck0")
    edges, seconds = device_noise.chain_noise(
        corner, folder, "held_converter", isf.ring_body(corner, band, dac), bias, device_noise.CONVERTER_CHAIN,
        corner.vdd, rising[-1] + 1e-15, isf.RING_DRIVEN, device_noise.CONVERTER_FREE, jobs)
    if edges[0].window_s <= 0 or min(e.window_s for e in edges) <= 0:
        raise RjError("a converter node shows no edge window")
    return edges, seconds


def rj_estimate(header_lines, netlist_lines, corner, workdir, params=None, f_in_hz=F_IN_HZ, jobs=2):
    """Random jitter at the output from 10 kHz to 500 MHz, with each source's share.

    The figure is an estimate: ngspice's devices are silent in transient, so the ring's
    ISF comes from charge kicks and the noise from .noise at frozen bias points.
    """
    started = time.time()
    corner = corner_of(header_lines, netlist_lines, corner, workdir)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cpu = 0.0

    # ring at 4 f_in and its ISF
    band, dac, state, f_ring, seconds = isf.ring_point(corner, workdir / "tune", 4 * f_in_hz, params, jobs)
    cpu += seconds
    sensitivity, bias = isf.measure_isf(corner, workdir / "isf", band, dac, state, f_ring)
    cpu += sensitivity.cpu_s

    # device noise
    ring, seconds = ring_noise(corner, workdir / "held", bias, 1 / sensitivity.frequency_hz, band, dac, jobs)
    cpu += seconds
    converters, seconds = converter_noise(corner, workdir / "held", bias, band, dac, jobs)
    cpu += seconds
    path, seconds = device_noise.input_path_noise(corner, workdir / "input", f_in_hz, jobs)
    cpu += seconds

    beta, beta_source = beta_of(params, f_in_hz)
    record = {
        "note": NOTE, "corner": corner.name, "f_in_hz": f_in_hz, "ring_hz": sensitivity.frequency_hz,
        "band": band, "dac": dac, "beta": beta, "beta_source": beta_source,
        "isf": {"node": sensitivity.node, "x": sensitivity.x.tolist(), "gamma": sensitivity.gamma.tolist(),
                "rms": sensitivity.rms, "dc": sensitivity.dc, "linear_ratio": sensitivity.linear_ratio,
                "residual_s": sensitivity.residual_s, "creep": sensitivity.creep},
        "ring_noise": ring,
        "converters": [asdict(edge) for edge in converters],
        "input_path": {label: [asdict(edge) for edge in edges] for label, edges in path.items()},
    }
    rms, shares = summarise(record)
    record.update({"rj_ps": rms * 1e12, "shares": shares, "cpu_minutes": cpu / 60,
                   "wall_minutes": (time.time() - started) / 60})
    (workdir / "rj_estimate.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# ----------------------------------------------------------------------------
# Hand run
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Random-jitter estimate at the corner that run_bench lays")
    parser.add_argument("--no-params", action="store_true",
                        help="tune the ring with a run of its own and take beta as the default, "
                        "not the corner's typed parameters")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    params = None if options.no_params else Params.typed(corner.name)
    record = rj_estimate([], [], corner, corner.folder, params)
    print(f"# rj_ps is an {NOTE}")
    print(f"# corner {record['corner']}, input {record['f_in_hz'] / 1e9:.2f} GHz, ring {record['ring_hz'] / 1e9:.4f} GHz "
          f"at band {record['band']} code {record['dac']}, per-pulse correction {record['beta']:.2f} "
          f"({record['beta_source']})")
    print(f"# ISF of {record['isf']['node']}: rms {record['isf']['rms']:.4e} rad/C, dc {record['isf']['dc']:.4e} rad/C")
    for name, share in record["shares"].items():
        print(f"# share {name:<13} {100 * share:6.2f}%")
    print(f"cpu_minutes = {record['cpu_minutes']:.2f}")
    spice.print_priced_work()
    print(f"rj_ps = {record['rj_ps']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
