#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_report.py   CPU minutes of each bench against its budget
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"(?m)^cpu_minutes\s*=\s*([0-9.eE+-]+)\s*$")

# CPU minutes a corner, or in all for the benches with no corners
BUDGET = {
    "ring":      {"any": 8},
    "injection": {"any": 8},
    "outputs":   {"tt": 20, "any": 11},
    "model":     {"any": 6},
    "loop":      {"any": 45},
    "corrector": {"any": 4},
    "logic":     {"any": 3},
    "flow":      {"any": 10},
}
FAULTS_BUDGET = 5
TOTAL_BUDGET  = 290

# The loop and outputs benches print a note and no figure with doubled wires
NOTE_ONLY = {("loop", "ss_wire_2"): 0.5, ("outputs", "ss_wire_2"): 0.5}


def budget(bench, corner):
    if (bench, corner) in NOTE_ONLY:
        return NOTE_ONLY[bench, corner]
    table = BUDGET.get(bench)
    if table is None:
        return None
    return table.get(corner, table["any"])


def log_minutes(log):
    """The bench's own cpu_minutes line, or None where the bench stopped before printing it."""
    values = CPU_LINE.findall(log.read_text(errors="replace"))
    return float(values[-1]) if values else None


def bench_runs(folder):
    """(bench, corner, minutes) of every command bench run under folder/spec."""
    runs = []
    for log in sorted((folder / "spec").glob("*/*/command.log")):
        runs.append((log.parent.parent.name, log.parent.name, log_minutes(log)))
    return runs


def recorded(folder):
    """(label, minutes) pairs written by tools/cpu_time.py."""
    pairs = []
    for path in sorted(Path(folder).glob("*.cpu")):
        label, _, value = path.read_text().strip().rpartition(" ")
        try:
            pairs.append((label, float(value)))
        except ValueError:
            raise SystemExit(f"cpu_report: {path} holds no CPU time: {path.read_text()!r}")
    return pairs


def report(folder, cpu_folder):
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        print(f"cpu_report: {folder}/spec does not exist, so no CPU time can be reported", file=sys.stderr)
        return 1
    runs = bench_runs(folder)
    if not runs:
        print(f"cpu_report: no bench log under {folder}/spec", file=sys.stderr)
        return 1

    print("== CPU minutes of each bench at each corner, against the budget (architecture, section 7) ==")
    print(f"{'bench':<12}{'corner':<12}{'minutes':>9}{'budget':>9}")
    over, unread, benches = [], [], 0.0
    for bench, corner, minutes in runs:
        limit = budget(bench, corner)
        shown = f"{minutes:9.2f}" if minutes is not None else f"{'none':>9}"
        limit_shown = f"{limit:9.1f}" if limit is not None else f"{'none':>9}"
        flag = ""
        if minutes is None and (bench, corner) in NOTE_ONLY:
            flag = "  note only, no run"
        elif minutes is None:
            unread.append(f"{bench}/{corner}")
            flag = "  stopped before it printed its CPU time"
        else:
            benches += minutes
            if limit is None or minutes > limit:
                over.append(f"{bench}/{corner} {minutes:.1f} against {limit}")
                flag = "  over budget"
        print(f"{bench:<12}{corner:<12}{shown}{limit_shown}{flag}")

    others = dict(recorded(cpu_folder))
    for label in ("signoff", "unit tests"):
        if label not in others:
            print(f"cpu_report: no CPU time recorded for {label} in {cpu_folder}", file=sys.stderr)
            return 1
    print(f"{'benches':<24}{benches:9.2f}")
    # signoff's own CPU holds the benches, the faults (budget FAULTS_BUDGET) and its own checks
    print(f"{'signoff in all':<24}{others['signoff']:9.2f}")
    print(f"{'unit tests':<24}{others['unit tests']:9.2f}")
    total = others["signoff"] + others["unit tests"]
    print(f"{'total':<24}{total:9.2f}{TOTAL_BUDGET:9.1f}{'  over budget' if total > TOTAL_BUDGET else ''}")
    if over:
        print("cpu_report: over budget: " + "; ".join(over))
    if unread:
        print(f"cpu_report: {len(unread)} bench runs stopped before reporting CPU time: {', '.join(unread)}")
    return 0


if __name__ == "__main__":
    sys.exit(report(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ilcm",
                    sys.argv[2] if len(sys.argv) > 2 else "build/cpu"))
