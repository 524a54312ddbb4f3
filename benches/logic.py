#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Logic bench: RTL around the model, and reset test
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import spice  # noqa: E402
from ilcm.logic_cases import cases  # noqa: E402
from ilcm.logic_reset import CASES as RESET_CASES, run_reset_bench  # noqa: E402
from model.params import Params  # noqa: E402
from model.runner import RTL, RunError, run_many  # noqa: E402


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run_cases(selected, folder, rtl=RTL):
    """Run the selected cases in one build and simulator; return (cases, failures)."""
    jobs = [job for case in selected for job in case.jobs]
    summaries = run_many(jobs, folder / "model", rtl=rtl)
    failures = 0
    position = 0
    for case in selected:
        mine = summaries[position:position + len(case.jobs)]
        position += len(case.jobs)
        results = case.check(mine)
        if not results:
            raise RuntimeError(f"case {case.name} made no check")
        missed = [(name, detail) for name, ok, detail in results if not ok]
        failures += len(missed)
        print(f"# case {case.name}: {len(results)} checks, {len(missed)} missed", flush=True)
        for name, detail in missed:
            print(f"miss: {case.name}: {name}: {detail}", flush=True)
    return len(selected), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench of ILCM4.")
    parser.add_argument("--case", action="append", default=[],
                        help="run only this case (repeatable); exits 1 on any miss")
    parser.add_argument("--list", action="store_true", help="list the cases and stop")
    options = parser.parse_args(argv)

    params = Params.typed("tt")
    every = cases(params)
    if options.list:
        for case in every:
            print(case.name)
        return 0
    unknown = sorted(set(options.case) - {case.name for case in every})
    if unknown:
        print(f"error: no case {', '.join(unknown)}", file=sys.stderr)
        return 2
    selected = [case for case in every if not options.case or case.name in options.case]

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    start = time.time()
    try:
        count, failures = run_cases(selected, folder)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# model cases took {time.time() - start:.1f} s", flush=True)
    print(f"failures = {failures}")
    print(f"cases = {count}")
    if options.case:
        return 1 if failures else 0

    unknowns = 0
    for name, parameters in sorted(RESET_CASES.items()):
        work = folder / "reset" / name
        work.mkdir(parents=True, exist_ok=True)
        figures, _ = run_reset_bench(work, parameters)
        print(f"# reset test {name}: {figures['cases']} checks, {figures['failures']} failed, "
              f"{figures['reset_unknowns']} unknown outputs")
        if figures["failures"]:
            print(f"miss: reset test {name}: {figures['failures']} wrong reset states")
        unknowns += figures["reset_unknowns"]
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    # zero, since the model cases run in Verilator and the reset test in Icarus, with no ngspice deck
    spice.print_priced_work()
    return 0


if __name__ == "__main__":
    sys.exit(main())
