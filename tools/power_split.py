#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_split.py   Reference-cycle supply power of the top by block
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import re
import resource
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilcm import measure, spice  # noqa: E402

TWIN      = "check_split"     # the split twin of the loop bench's check run
TOLERANCE = 0.01              # sum of the blocks against the single supply
REST      = "rest"            # whatever stays on the top's own vdd

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Every instance of the parent whose name matches the pattern gets its vdd pin on the
# supply of that row. Each pattern must match at least once, so a renamed instance
# fails here instead of moving its power into the rest.

BLOCKS = (
    # supply        parent        instances             group
    ("dcc_skew",    "dcc",        r"xskew",             "corrector"),
    ("duty_detect", "dcc",        r"xdetect",           "corrector"),
    ("dcc_compare", "dcc",        r"xcompare",          "corrector"),
    ("div_ref",     "ilcm_top",   r"xdiv_ref",          "reference div4"),
    ("doubler",     "ilcm_top",   r"xdoubler",          "doubler"),
    ("ring_stages", "ring",       r"xstage\d+",         "ring"),
    ("band_banks",  "ring",       r"xbank\w+",          "ring"),
    ("ring_start",  "ring",       r"xstart\d+",         "ring"),
    ("ring_dac",    "ring",       r"xdac",              "ring"),
    ("injector",    "ring",       r"xinjector",         "ring"),
    ("converters",  "clock_core", r"xout\d+",           "converters and out_swap"),
    ("out_swap",    "clock_core", r"xswap",             "converters and out_swap"),
    ("dummies",     "clock_core", r"xdum\d+",           "converters and out_swap"),
    ("div_ring",    "clock_core", r"xdiv_ring",         "ring divider"),
    ("bb_gate",     "bbpd",       r"xgate",             "detector path"),
    ("bb_compare",  "bbpd",       r"xcross|xpolarity",  "detector path"),
)

GROUPS = {supply: group for supply, _, _, group in BLOCKS}
GROUPS[REST] = "rest of the top"


class SplitError(RuntimeError):
    pass


def supply_net(supply):
    return f"vdd_{supply}"


def supply_source(supply):
    return f"vsup_{supply}"


# ----------------------------------------------------------------------------
# Netlist renaming
# ----------------------------------------------------------------------------

def joined_lines(text):
    """Lines with continuation lines joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, folder="."):
    """Port lists of every subcircuit that the text and its included files define, by lower-case name."""
    ports = {}
    for line in joined_lines(text):
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            names = [word.lower() for word in words[2:]]
            if "params:" in names:
                names = names[:names.index("params:")]
            ports[words[1].lower()] = [name for name in names if "=" not in name]
        elif keyword.startswith(".inc"):
            path = Path(folder) / words[1].strip("'\"")
            if path.suffix in (".pm", ".lib"):
                continue
            if not path.is_file():
                raise SplitError(f"included file {path} is missing")
            ports.update(subckt_ports(path.read_text(errors="replace"), path.parent))
    return ports


def rename_instance(line, ports, net):
    """The instance line with the net on its vdd pin, found from its subcircuit's port list."""
    code, _, comment = line.partition("$")
    words = code.split()
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise SplitError(f"no subcircuit on the line '{line.strip()}'")
    cell, nets = names[-1].lower(), names[:-1]
    if cell not in ports:
        raise SplitError(f"{words[0]}: subcircuit {cell} is not defined")
    if "vdd" not in ports[cell]:
        raise SplitError(f"{words[0]}: subcircuit {cell} has no vdd port")
    if len(nets) != len(ports[cell]):
        raise SplitError(f"{words[0]}: {len(nets)} nets for the {len(ports[cell])} ports of {cell}")
    pin = ports[cell].index("vdd")
    if nets[pin].lower() != "vdd":
        raise SplitError(f"{words[0]}: its vdd pin is on {nets[pin]}, not on vdd")
    nets[pin] = net
    renamed = " ".join([words[0], *nets, *words[len(nets) + 1:]])
    return renamed + (f" ${comment}" if comment else "")


def split_supplies(text, ports, blocks=BLOCKS):
    """The netlist with each block's vdd pins on a global net of its own and a source on it.

    The sources sit beside the one top-level source on vdd, at its voltage. Returns the
    new text and the supplies in the order of blocks.
    """
    lines = joined_lines(text)
    taken = {word.lower() for line in lines for word in re.split(r"[\s()=,]+", line)}
    for supply, *_ in blocks:
        if supply_net(supply) in taken or supply_source(supply) in taken:
            raise SplitError(f"the netlist already holds {supply_net(supply)} or {supply_source(supply)}")

    # instances
    matched = {supply: 0 for supply, *_ in blocks}
    parent = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            parent = words[1].lower()
            continue
        if keyword == ".ends":
            parent = None
            continue
        if not keyword.startswith("x") or parent is None:
            continue
        chosen = [supply for supply, owner, pattern, _ in blocks
                  if owner == parent and re.fullmatch(pattern, keyword)]
        if len(chosen) > 1:
            raise SplitError(f"{words[0]} in {parent} matches the blocks {', '.join(chosen)}")
        if chosen:
            lines[index] = rename_instance(line, ports, supply_net(chosen[0]))
            matched[chosen[0]] += 1
    missing = [supply for supply, count in matched.items() if count == 0]
    if missing:
        raise SplitError(f"no instance found for {', '.join(missing)}")

    # supplies beside the top's own
    top = [index for index, line in enumerate(lines)
           if re.match(r"\s*v\S*\s+vdd\s+0\s", line, re.IGNORECASE)]
    if len(top) != 1:
        raise SplitError(f"{len(top)} top-level sources on vdd, expected 1")
    level = lines[top[0]].split(None, 3)[3]
    supplies = [supply for supply, *_ in blocks]
    added = [".global " + " ".join(supply_net(supply) for supply in supplies)]
    added += [f"{supply_source(supply)} {supply_net(supply)} 0 {level}" for supply in supplies]
    lines[top[0] + 1:top[0] + 1] = added
    return "\n".join(lines) + "\n", supplies


def split_deck(deck, folder, data=f"{TWIN}.txt"):
    """The loop bench's reference-cycle deck with a supply for each block, writing data.

    It saves every supply's current, the lane loads' supply included.
    """
    deck, supplies = split_supplies(deck, subckt_ports(deck, folder))
    if not re.search(r"(?im)^vlane\s+vdd_lane\s", deck):
        raise SplitError("the deck has no Vlane source for the lane loads")
    writes = re.findall(r"(?im)^wrdata\s+\S+", deck)
    if len(writes) != 1:
        raise SplitError(f"{len(writes)} wrdata lines in the deck, expected 1")
    currents = " ".join(f"i({supply_source(supply)})" for supply in supplies) + " i(vlane)"
    deck = re.sub(r"(?im)^wrdata\s+\S+(.*)$", lambda match: f"wrdata {data}{match[1]} {currents}", deck)
    return deck, supplies


def twin_deck(folder, deck):
    return split_deck(deck, folder)[0]


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def block_power(wave, supplies, vdd, start, stop):
    """Mean power of each supply over [start, stop] (mW); the top's own vdd is the rest."""
    sources = {supply: supply_source(supply) for supply in supplies}
    sources[REST] = "vdd"
    powers = {}
    for supply, source in sources.items():
        key = f"i({source})"
        if key not in wave:
            raise measure.MeasureError(f"no {key} in the run")
        value = measure.mean_power(wave["time"], -wave[key], vdd, start, stop) * 1e3
        if not abs(value) < float("inf"):
            raise measure.MeasureError(f"{key} gives no finite power")
        powers[supply] = value
    return powers


def check_sum(powers, single, tolerance=TOLERANCE):
    """Sum of the blocks, which must equal the single-supply figure within tolerance."""
    total = sum(powers.values())
    if not single > 0:
        raise measure.MeasureError(f"single-supply power {single} mW is not positive")
    if not abs(total / single - 1) <= tolerance:
        raise measure.MeasureError(f"blocks sum to {total:.4f} mW against {single:.4f} mW on one supply, "
                                   f"more than {tolerance:.0%} apart")
    return total


def group_power(powers):
    """Powers summed by group, in the order of the blocks."""
    groups = {}
    for supply, value in powers.items():
        groups[GROUPS[supply]] = groups.get(GROUPS[supply], 0.0) + value
    return groups


def check_window(loop, case, wave, vdd, where):
    """The reference-cycle window that the loop bench judges."""
    start = loop.injection_edge(wave, vdd, where) + loop.CHECK_SETTLE * case.period
    return start, start + loop.CHECK_CYCLES * case.period


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def load_loop():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    return loop


def main():
    loop = load_loop()
    names = [case.name for case in loop.CASES]
    parser = argparse.ArgumentParser(description="Supply power by block over the loop bench's reference cycles")
    parser.add_argument("--case", choices=names, default="f1p2_d60")
    options = parser.parse_args()
    corner = spice.corner_from_env()
    case = next(case for case in loop.CASES if case.name == options.case)
    work = corner.folder / case.name

    try:
        # the deck is split inside the run, so ngspice reads the renamed copy
        supplies = [supply for supply, *_ in BLOCKS]
        figures = loop.run_case(corner, case, False, twins={TWIN: partial(twin_deck, work)}, extras=False)
        check = figures["checks"][0]
        path = work / f"{TWIN}.txt"
        split_check = loop.evaluate_check(case, path, corner.vdd)
        wave = measure.read_wrdata(path)
        start, stop = check_window(loop, case, wave, corner.vdd, path)
        powers = block_power(wave, supplies, corner.vdd, start, stop)
        total = check_sum(powers, check["power_mw"])
        lane = measure.mean_power(wave["time"], -wave["i(vlane)"], corner.vdd, start, stop) * 1e3
    except (spice.SpiceError, measure.MeasureError, SplitError) as error:
        raise SystemExit(f"power_split: {error}")
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()

    # table
    print(f"# {case.name} at {corner.name}, band {figures['band']} dac {figures['dac']} dcc {figures['dcc']}, "
          f"reference cycles {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    print(f"# {'run':<20}{'one supply':>12}{'split':>12}")
    for key, label, scale, digits in (("slips", "slips", 1, 0), ("swaps", "output swaps", 1, 0),
                                      ("period_error", "period error (%)", 100, 4),
                                      ("dj_pp_ps", "dj_pp_ps", 1, 3), ("check_ok", "check_ok", 1, 0)):
        print(f"# {label:<20}{check[key] * scale:12.{digits}f}{split_check[key] * scale:12.{digits}f}")
    print(f"# {'block':<14}{'group':<26}{'mW':>8}")
    for supply, value in powers.items():
        print(f"  {supply:<14}{GROUPS[supply]:<26}{value:8.4f}")
    print(f"# {'group':<40}{'mW':>8}")
    for group, value in group_power(powers).items():
        print(f"  {group:<40}{value:8.4f}")
    print(f"sum_mw = {total:.4f}")
    print(f"single_supply_mw = {check['power_mw']:.4f}")
    print(f"difference_pct = {(total / check['power_mw'] - 1) * 100:+.3f}")
    print(f"# lane loads on their own supply, outside the sum: {lane:.4f} mW")

if __name__ == "__main__":
    main()
