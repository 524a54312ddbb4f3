#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   Flow bench: the logic through ORFS on asap7
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilcm import spice  # noqa: E402
from ilcm.flow_reports import (ReportError, agrees_with_metrics, clock_misses,  # noqa: E402
                               corners_read, derates, metric, read_metrics, read_text,
                               routing_violations, slack_rows, total_power_mw,
                               worst_slacks_ns)

CONFIG = ROOT / "flow" / "config.mk"
POWER_TCL = ROOT / "flow" / "power.tcl"
DESIGN = "ilcm_logic"
CORNERS = {"slow", "fast"}
DERATES = {"early": 0.95, "late": 1.05}


class FlowError(RuntimeError):
    """A step of the flow failed."""


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def flow_make(flow_home, work, log, *targets, **variables):
    """One make call into ORFS, logged; NUM_CORES=1 so figures do not follow threads."""
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", *[f"{name}={value}" for name, value in variables.items()], *targets]
    with open(log, "w") as stream:
        code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make {' '.join(targets)} exited {code}, see {log}:\n" + "\n".join(tail))


def run_flow(folder, through="finish"):
    """The flow into an empty ORFS tree, through finish and the power run, or through cts."""
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "platforms" / "asap7").is_dir():
        raise FlowError(f"FLOW_HOME={flow_home} holds no asap7 platform")

    # Stale results would let make skip steps, so the ORFS tree starts empty.
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    flow_make(flow_home, work, folder / "flow.log", through)
    if through == "finish":
        flow_make(flow_home, work, folder / "power.log", "run",
                  RUN_SCRIPT=POWER_TCL, RUN_LOG_NAME_STEM="power")
    return work


def cts_setup_slack_ns(work):
    """Worst setup slack (ns) after the clock tree, from the flow's own metrics of that step."""
    logs = work / "logs" / "asap7" / DESIGN / "base"
    return metric(read_metrics(logs / "4_1_cts.json"), "cts__timing__setup__ws", "clock-tree metrics") / 1000


def main_cts(folder):
    """The flow through the clock tree alone: a clock constraint that the routed flow would
    miss shows here as negative setup slack, in about a tenth of the flow's time."""
    try:
        work = run_flow(folder, through="cts")
        slack = cts_setup_slack_ns(work)
    except (FlowError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.3f}")
        return 2
    print(f"cts_setup_slack_ns = {slack:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    if slack < 0:
        print(f"miss: setup_slack_ns after the clock tree: {slack:.4f}")
        return 1
    return 0


def figures(work):
    """Figures of a finished run; ReportError where a report is missing or unread."""
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    results = work / "results" / "asap7" / DESIGN / "base"

    route = read_metrics(logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")

    # the final session must have timed both corners with the derate
    seen = corners_read(read_text(logs / "6_report.log"))
    if seen != CORNERS:
        raise ReportError(f"final timing read corners {sorted(seen)}, not {sorted(CORNERS)}")
    found = derates(read_text(results / "6_final.sdc"))
    if found != DERATES:
        raise ReportError(f"final SDC derates {found}, not {DERATES}")

    drc, unrouted = routing_violations(route, read_text(reports / "ilcm_routing.rpt"))
    rows = slack_rows(read_text(reports / "ilcm_final_slack.rpt"), sorted(CORNERS))
    agrees_with_metrics(rows, final)
    setup, hold = worst_slacks_ns(rows)
    return {
        "drc": drc,
        "unrouted": unrouted,
        "setup": setup,
        "hold": hold,
        "clock_misses": clock_misses(rows),
        "power": total_power_mw(read_text(reports / "ilcm_power_typical.rpt")),
        "cells": int(metric(final, "finish__design__instance__count", "final metrics")),
        "taps": int(metric(final, "finish__design__instance__count__class:tap_cell", "final metrics")),
        "core_area": metric(final, "finish__design__core__area", "final metrics"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Flow bench of the ILCM4 logic.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else a new temporary one)")
    parser.add_argument("--through-cts", action="store_true",
                        help="stop after the clock tree and judge its setup slack alone (the layout fault's check)")
    options = parser.parse_args(argv)

    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"# run folder {folder}", flush=True)
    print("# make lvs is left out: the flow's asap7 platform sets no CDL_FILE and no LVS deck, so it stops at the CDL", flush=True)
    if options.through_cts:
        return main_cts(folder)

    try:
        work = run_flow(folder)
        found = figures(work)
    except (FlowError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.3f}")
        return 2

    print(f"# cells = {found['cells']} ({found['taps']} of them taps, fillers not counted)")
    print(f"# core_area_um2 = {found['core_area']:.1f}")
    print(f"# drc_errors = {found['drc']}, unrouted_nets = {found['unrouted']}")
    violations = found["drc"] + found["unrouted"]
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {found['setup']:.4f}")
    print(f"hold_slack_ns = {found['hold']:.4f}")
    # typical Liberty, ck_ref4 at 300 MHz, every net toggling in one cycle of ten of its clock
    print(f"power_mw = {found['power']:.4f}")

    # one miss for each check and clock, so a new failing domain shows on its own line
    misses = []
    if violations:
        misses.append(f"violations: {violations} after routing ({found['drc']} DRC, {found['unrouted']} unrouted)")
    for check, clock, slack, corner, endpoint in found["clock_misses"]:
        misses.append(f"{check}_slack_ns in {clock}: {slack:.4f} at {corner} with the 5% derate ({endpoint})")
    for line in misses:
        print(f"miss: {line}")

    print(f"cpu_minutes = {cpu_minutes():.3f}")
    # zero, since the flow runs no ngspice deck
    spice.print_priced_work()
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
