#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_report.py   CPU time of each bench run in a sign-off folder
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# A deck reports the elapsed time of its one-thread ngspice process, which equals its
# CPU time when it has a core to itself.
PATTERNS = (
    (re.compile(r"(?m)^cpu_minutes\s*=\s*([0-9.eE+-]+)"), 1.0),
    (re.compile(r"(?m)^\s*Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)"), 1 / 60),
)


# CPU budget of each bench a corner, minutes (the loop's is wall time)
BUDGET = {"ring": 15, "injection": 15, "outputs": 8, "model": 15, "loop": 30, "logic": 3, "flow": 15}


def bench_minutes(log):
    text = log.read_text(errors="replace")
    for pattern, scale in PATTERNS:
        values = [float(value) * scale for value in pattern.findall(text)]
        if values:
            return sum(values)
    return None


def main(folder):
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        print(f"cpu_report: {folder}/spec does not exist, so no CPU time can be reported", file=sys.stderr)
        return 1
    rows = []
    for log in sorted((folder / "spec").rglob("*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        minutes = bench_minutes(log)
        rows.append((str(log.parent.relative_to(folder)), minutes))
    if not rows:
        print(f"cpu_report: no bench log under {folder}", file=sys.stderr)
        return 1
    print("== CPU minutes per bench run, against the budget a corner ==")
    for name, minutes in rows:
        shown = f"{minutes:8.2f}" if minutes is not None else "  no CPU time in log"
        bench = next((key for key in BUDGET if f"/{key}" in f"/{name}"), None)
        budget = f"  (budget {BUDGET[bench]})" if bench else ""
        print(f"{shown}  {name}{budget}")
    total = sum(minutes for _, minutes in rows if minutes is not None)
    print(f"{total:8.2f}  total CPU minutes of the bench runs that reported")
    # A bench that stopped early prints no CPU time; sign-off has already failed its rows.
    unread = [name for name, minutes in rows if minutes is None]
    if unread:
        print(f"cpu_report: {len(unread)} bench runs stopped before reporting CPU time: {', '.join(unread)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ilcm"))
