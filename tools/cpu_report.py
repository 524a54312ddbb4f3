#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_report.py   CPU minutes and priced work against the budget
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(cpu_minutes|priced_work)\s*=(.*)$")

# CPU minutes a corner, or in all for the benches with no corners
BUDGET = {
    "ring":      {"any": 8},
    "start":     {"tt": 45, "any": 4},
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


class Garbled(ValueError):
    pass


def log_figures(log):
    """{name: value} of the bench's last cpu_minutes and priced_work lines.

    A name the bench never printed is absent, since the bench stopped before it. A line
    that does not read as a number raises.
    """
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise Garbled(f"{log}: unreadable line {line.strip()!r}") from None
    return found


def bench_runs(folder):
    """(bench, corner, figures) of every command bench run under folder/spec."""
    runs = []
    for log in sorted((folder / "spec").glob("*/*/command.log")):
        runs.append((log.parent.parent.name, log.parent.name, log_figures(log)))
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
    try:
        runs = bench_runs(folder)
    except Garbled as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    if not runs:
        print(f"cpu_report: no bench log under {folder}/spec", file=sys.stderr)
        return 1

    # priced work is in millions of transistor time points
    print("== CPU minutes and priced work of each bench at each corner, against the budget "
          "(architecture, section 7) ==")
    print(f"{'bench':<12}{'corner':<12}{'minutes':>9}{'work':>11}{'budget':>9}")
    over, unread, minutes_total, work_total = [], [], 0.0, 0.0
    for bench, corner, figures in runs:
        limit = budget(bench, corner)
        minutes, work = figures.get("cpu_minutes"), figures.get("priced_work")
        shown = f"{minutes:9.2f}" if minutes is not None else f"{'none':>9}"
        work_shown = f"{work:11.1f}" if work is not None else f"{'none':>11}"
        limit_shown = f"{limit:9.1f}" if limit is not None else f"{'none':>9}"
        flag = ""
        if not figures and (bench, corner) in NOTE_ONLY:
            flag = "  note only, no run"
        elif minutes is None or work is None:
            missing = " and ".join(name for name, value in (("CPU time", minutes), ("priced work", work))
                                   if value is None)
            unread.append(f"{bench}/{corner} ({missing})")
            flag = f"  stopped before it printed its {missing}"
        if minutes is not None:
            minutes_total += minutes
            if limit is None or minutes > limit:
                over.append(f"{bench}/{corner} {minutes:.1f} against {limit}")
                flag += "  over budget"
        if work is not None:
            work_total += work
        print(f"{bench:<12}{corner:<12}{shown}{work_shown}{limit_shown}{flag}")

    others = dict(recorded(cpu_folder))
    for label in ("signoff", "unit tests"):
        if label not in others:
            print(f"cpu_report: no CPU time recorded for {label} in {cpu_folder}", file=sys.stderr)
            return 1
    print(f"{'benches':<24}{minutes_total:9.2f}{work_total:11.1f}")
    # signoff's own CPU holds the benches, the faults (budget FAULTS_BUDGET) and its own checks
    print(f"{'signoff in all':<24}{others['signoff']:9.2f}")
    print(f"{'unit tests':<24}{others['unit tests']:9.2f}")
    total = others["signoff"] + others["unit tests"]
    print(f"{'total':<24}{total:9.2f}{'':11}{TOTAL_BUDGET:9.1f}{'  over budget' if total > TOTAL_BUDGET else ''}")
    if over:
        print("cpu_report: over budget: " + "; ".join(over))
    if unread:
        print(f"cpu_report: {len(unread)} bench runs stopped before reporting CPU time or priced work: "
              f"{', '.join(unread)}")
    return 0


if __name__ == "__main__":
    sys.exit(report(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ilcm",
                    sys.argv[2] if len(sys.argv) > 2 else "build/cpu"))
