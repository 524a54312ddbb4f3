#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# twins.py   Doubled-wire stretch rows beside their single-wire figures
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

SUFFIX  = "_wires2x"
CORNER  = "ss"
VARIANT = "ss_wire_2"

# Benches whose doubled-wire figures are measured by a make target outside CI
OUTSIDE = {"outputs": "outputs-wires2x", "loop": "loop-wires2x"}

STOPPED = "no figure (bench stopped, see its log)"


class TwinError(ValueError):
    pass


def rows(limits):
    """(name, bench, figure, min, max, unit) of every doubled-wire row of the limits file."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TwinError(f"{limits}: {error}") from None
    found = []
    for row in table.get("spec", []):
        name = row.get("name", "")
        if not name.endswith(SUFFIX):
            continue
        bench, _, figure = str(row.get("figure", "")).partition(".")
        low, high = row.get("min"), row.get("max")
        if not bench or not figure or (low is None and high is None):
            raise TwinError(f"{limits}: row {name} has no bench.figure or no limit")
        if not all(isinstance(value, (int, float)) for value in (low, high) if value is not None):
            raise TwinError(f"{limits}: row {name} has a limit that is not a number")
        found.append((name, bench, figure, low, high, row.get("unit", "")))
    if not found:
        raise TwinError(f"{limits}: no {SUFFIX} row")
    return found


def figure(log, name):
    """The bench's last printed value of name, or None where the log or the line is missing."""
    if not log.is_file():
        return None
    value = None
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(rf"^{re.escape(name)}\s*=(.*)$", line.strip())
        if match:
            try:
                value = float(match[1])
            except ValueError:
                return None
    return value


def margin(value, low, high):
    """Distance inside the limit, negative outside."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f">= {low:g}")
    if high is not None:
        parts.append(f"<= {high:g}")
    return " ".join(parts)


def table(limits, folder):
    """Lines of the twins table for the sign-off run under folder."""
    spec = Path(folder) / "spec"
    lines = ["== doubled-wire stretch rows at ss: figure at wire 1 and wire 2, margin at wire 2 ==",
             f"{'row':<30}{'limit':>9} {'unit':<7}{'margin':>9}  {'wire 1':<40}wire 2"]
    for name, bench, item, low, high, unit in rows(limits):
        single = figure(spec / bench / CORNER / "command.log", item)
        shown_single = f"{single:.4g}" if single is not None else STOPPED
        if bench in OUTSIDE:
            doubled, shown_double = None, f"measured outside CI by make {OUTSIDE[bench]} (doc/wires.rst)"
        else:
            doubled = figure(spec / bench / VARIANT / "command.log", item)
            shown_double = f"{doubled:.4g}" if doubled is not None else STOPPED
        shown_margin = f"{margin(doubled, low, high):9.4g}" if doubled is not None else f"{'none':>9}"
        lines.append(f"{name:<30}{limit_text(low, high):>9} {unit:<7}{shown_margin}  {shown_single:<40}{shown_double}")
    return lines


def main(argv):
    limits = argv[1] if len(argv) > 1 else "signoff/ilcm.limits.toml"
    folder = argv[2] if len(argv) > 2 else "build/signoff/ilcm"
    try:
        lines = table(limits, folder)
    except TwinError as error:
        print(f"twins: {error}", file=sys.stderr)
        return 1

    # stretch rows gate nothing
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
