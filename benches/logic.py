#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Logic bench: reset test of ilcm_logic in Icarus
# ----------------------------------------------------------------------------

import os
import resource
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm.logic_reset import CASES, run_reset_bench  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    unknowns = 0
    for name, parameters in sorted(CASES.items()):
        work = folder / name
        work.mkdir(parents=True, exist_ok=True)
        figures, _ = run_reset_bench(work, parameters)
        print(f"# reset test {name}: {figures['cases']} checks, {figures['failures']} failed, "
              f"{figures['reset_unknowns']} unknown outputs")
        unknowns += figures["reset_unknowns"]

    # The cocotb bench around the model is not built yet, so failures and cases
    # are not printed and their rows stay open.
    print(f"reset_unknowns = {unknowns}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    main()
