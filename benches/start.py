#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# start.py   Ring start from enable and from a supply ramp
# ----------------------------------------------------------------------------

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, mismatch, spice, tuning  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

BAND           = 16          # the acquisition's first band and DAC code
DAC            = 512
RAMP_S         = (1e-9, 100e-9)
ENABLE_S       = 3e-9        # ring_en rises on a supply settled after the first ramp
EDGE_S         = 20e-12
STOP_S         = 30e-9       # after ring_en or the end of the ramp
WINDOW_S       = 4e-9        # ck0 edges counted over the last WINDOW_S
STEP_S         = 4e-12       # largest time step
SEEDS          = tuple(range(1, 21))
SEED_CORNER    = "tt"
PIN_OHM        = 1e3         # logic pins driven as the logic drives them
OUTPUTS        = ("ck0", "ck90", "ck180", "ck270")
LOGIC_INPUTS   = ("ck_ring4", "bb_cross", "bb_polarity")
HELD_LOW       = ("pulse", "tap_mid", "bb_sel", "out_swap")


@dataclass
class Start:
    name: str
    kind: str                # enable or ramp
    ramp_s: float = 0.0
    seed: int = 0

    @property
    def stop(self):
        return (ENABLE_S if self.kind == "enable" else self.ramp_s) + STOP_S


def starts(corner, slow_ramp=False, seeds=SEEDS):
    """The starts run at a corner: from ring_en and from a 1 ns supply ramp, and at the seed
    corner from ring_en with every seed. slow_ramp adds the 100 ns ramp."""
    found = [Start("enable", "enable"), Start("ramp_1ns", "ramp", RAMP_S[0])]
    if slow_ramp:
        found.append(Start("ramp_100ns", "ramp", RAMP_S[1]))
    if corner.name == SEED_CORNER:
        found += [Start(f"enable_seed{seed:02d}", "enable", seed=seed) for seed in seeds]
    return found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def circuit():
    """The clock core and the loads it drives in the top: lane samplers on the outputs and a
    logic input pin on each signal to the logic."""
    text = spice.flatten(spice.CIRCUITS / "clock_core.sp") + "\n"
    text += spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"
    text += (".subckt logic_pin in vdd vss\n"
             "Np out in vdd vdd pmos_rvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8\n"
             "Nn out in vss vss nmos_rvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8\n"
             ".ends logic_pin\n")
    return text


def instances():
    lines = [f"Xcore {tuning.CORE_PINS} clock_core"]
    lines += [f"Xl_{name} {name} vdd_lane 0 lane_load" for name in OUTPUTS]
    lines += [f"Xp_{name} {name} vdd 0 logic_pin" for name in LOGIC_INPUTS]
    return "\n".join(lines) + "\n"


def sources(start):
    """Supplies and logic pins. A pin at 1 follows the supply, as a logic output does."""
    # The supply always rises from zero, because an operating point with ring_en low left
    # the detector's latches and the ring divider at mid-rail, from where the run at ss
    # crawled on steps of a few picoseconds.
    ramp = RAMP_S[0] if start.kind == "enable" else start.ramp_s
    lines = [f"Vdd vdd 0 PWL(0 0 {ramp:.4e} {{vdd}})", "Elane vdd_lane 0 vdd 0 1"]
    if start.kind == "enable":
        lines.append(f"Vdr_ring_en dr_ring_en 0 PWL(0 0 {ENABLE_S:.4e} 0 {ENABLE_S + EDGE_S:.4e} {{vdd}})")
    else:
        lines.append("Edr_ring_en dr_ring_en 0 vdd 0 1")
    lines.append(f"Rdr_ring_en dr_ring_en ring_en {PIN_OHM:g}")
    levels = [(f"band{k}", bit) for k, bit in enumerate(tuning.bits(BAND, 5))]
    levels += [(f"dac{k}", bit) for k, bit in enumerate(tuning.bits(DAC, 10))]
    levels += [(name, 0) for name in HELD_LOW]
    for pin, bit in levels:
        lines += [f"Edr_{pin} dr_{pin} 0 vdd 0 {bit}", f"Rdr_{pin} dr_{pin} {pin} {PIN_OHM:g}"]
    return "\n".join(lines) + "\n"


def analysis(start, data, solver=0):
    # no .ic and no operating-point guess: the ring starts from what the supply gives it
    text = f".options method=trap {tuning.SOLVERS[solver]}\n"
    text += f".tran {STEP_S:.3e} {start.stop:.4e} 0 {STEP_S:.3e}\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n"
    text += f"wrdata {data} v(ck0) v(xcore.xring.vtop)\n.endc\n.end\n"
    return text


def deck(corner, start, netlist=None, solver=0):
    """One start. netlist names a seed's copy of the cells and clock core, which then replaces
    the corner's cells."""
    if netlist is None:
        head = spice.deck_start(corner, f"ring start {start.name}") + circuit()
        top = instances()
    else:
        head = f'* ring start {start.name}\n.include "{corner.header}"\n.include "{netlist.path}"\n'
        top = netlist.top
    return head + top + sources(start) + analysis(start, f"{start.name}.txt", solver)


@dataclass
class SeedNetlist:
    path: Path
    top: str


def seed_netlist(corner, seed, folder):
    """The corner's cells, the clock core and its loads with the seed's threshold offsets."""
    cells = Path(corner.netlist).read_text()
    varied = mismatch.apply(cells + circuit() + instances(), seed)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(f"* clock core and its loads, mismatch seed {seed}\n" + varied.netlist)
    return SeedNetlist(path, varied.top)


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def window_edges(time, ck0, vdd, stop, window=WINDOW_S):
    """ck0 rising edges in the last window of a run, and their mean frequency (Hz, or 0 with
    fewer than two edges)."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {time[-1] if time.size else 0:.4g} s, short of {stop:.4g} s")
    edges = measure.crossings(time, np.asarray(ck0, dtype=float), vdd / 2, "rise")
    edges = edges[edges >= stop - window]
    frequency = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 2 else 0.0
    return int(edges.size), frequency


def run_start(corner, start, folder):
    """ck0 edges in the last window of one start, its frequency and its vtop at the end."""
    where = folder / start.name
    netlist = seed_netlist(corner, start.seed, where) if start.seed else None
    # an operating point that fails takes the tuning deck's next solver setting
    spice.run_until_op(lambda solver: deck(corner, start, netlist, solver), range(len(tuning.SOLVERS)),
                       where, start.name, lambda solver: f"solver setting {solver}")
    wave = measure.read_wrdata(where / f"{start.name}.txt")
    count, frequency = window_edges(wave["time"], wave["v(ck0)"], corner.vdd, start.stop)
    return count, frequency, float(np.asarray(wave["v(xcore.xring.vtop)"])[-1])


def main():
    parser = argparse.ArgumentParser(description="Ring start from ring_en and from a supply ramp")
    parser.add_argument("--slow-ramp", action="store_true", help="add the 100 ns supply ramp")
    parser.add_argument("--only", action="append", default=[], metavar="START",
                        help="run only this start (repeatable), such as ramp_100ns")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    folder = corner.folder / "start"
    runs = starts(corner, options.slow_ramp)
    if options.only:
        unknown = sorted(set(options.only) - {start.name for start in runs})
        if unknown:
            raise SystemExit(f"start: no start {', '.join(unknown)} at {corner.name}")
        runs = [start for start in runs if start.name in options.only]

    status = 0
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=spice.JOBS) as pool:
            futures = {start.name: pool.submit(run_start, corner, start, folder) for start in runs}
            for name, future in futures.items():
                try:
                    results[name] = future.result()
                except (spice.SpiceError, measure.MeasureError, mismatch.MismatchError) as error:
                    print(f"# start {name}: {error}", file=sys.stderr, flush=True)
                    spice.stop_runs()
                    status = 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()
    if status:
        return status

    for start in runs:
        count, frequency, vtop = results[start.name]
        print(f"# {start.name}: {count} ck0 edges in the last {WINDOW_S * 1e9:g} ns, "
              f"{frequency / 1e9:.4f} GHz, vtop {vtop:.4f} V at the end")
    print(f"ck0_edges_min = {min(results[start.name][0] for start in runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
