#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_time.py   Run a command and record its CPU minutes
# ----------------------------------------------------------------------------

import resource
import subprocess
import sys
from pathlib import Path


def main(arguments):
    if len(arguments) < 4 or arguments[2] != "--":
        print("usage: cpu_time.py FILE LABEL -- COMMAND ...", file=sys.stderr)
        return 2
    record, label, command = Path(arguments[0]), arguments[1], arguments[3:]
    code = subprocess.run(command).returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(f"{label} {(usage.ru_utime + usage.ru_stime) / 60:.2f}\n")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
