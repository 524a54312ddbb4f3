# ----------------------------------------------------------------------------
# price.py   CPU price of a transient deck before it runs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

# CPU seconds a transistor a time point on the loaded CI machine (architecture, section 7)
SECONDS_A_POINT = 50e-6

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.IGNORECASE)
_TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class PriceError(ValueError):
    pass


def number(text):
    """A SPICE number such as 3.125e-12, 2.5n or 100p."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)(s)?", text.strip())
    if not match:
        raise PriceError(f"not a number: {text!r}")
    try:
        return float(match[1]) * _SCALE.get(match[2], 1.0)
    except ValueError:
        raise PriceError(f"not a number: {text!r}") from None


def _lines(text, folder, seen):
    """Deck lines with included files read in and continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
            continue
        match = _INCLUDE.match(line)
        if match:
            path = (folder / match[1]).resolve()
            if path.suffix in (".pm", ".lib") or path in seen or not path.is_file():
                continue
            seen.add(path)
            joined.extend(_lines(path.read_text(errors="replace"), path.parent, seen))
            continue
        joined.append(line)
    return joined


def transistors(text, folder="."):
    """Transistors that the deck instantiates, through every subcircuit level."""
    bodies, top, current = {}, [], None
    for line in _lines(text, Path(folder), set()):
        stripped = line.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        opened = _SUBCKT.match(stripped)
        if opened:
            current = opened[1].lower()
            bodies[current] = []
            continue
        if _ENDS.match(stripped):
            current = None
            continue
        (bodies[current] if current else top).append(stripped)

    counted = {}

    def count(lines, path):
        total = 0
        for line in lines:
            head = line[0].lower()
            if head == "n":
                total += 1
            elif head == "x":
                tokens = [token for token in line.split() if "=" not in token]
                name = tokens[-1].lower()
                if name not in bodies:
                    raise PriceError(f"subcircuit {name} is not defined")
                if name in path:
                    raise PriceError(f"subcircuit {name} instantiates itself")
                if name not in counted:
                    counted[name] = count(bodies[name], path | {name})
                total += counted[name]
        return total

    return count(top, frozenset())


def time_points(text):
    """Largest-step time points of the deck's transient: stop over step."""
    found = _TRAN.findall(text)
    if not found:
        raise PriceError("the deck has no transient analysis")
    step, stop = (number(value) for value in found[-1])
    if step <= 0 or stop <= 0:
        raise PriceError(f"transient step {step} and stop {stop} must be positive")
    return stop / step


def cpu_minutes(text, folder="."):
    """(transistors, time points, estimated CPU minutes) of a transient deck."""
    count = transistors(text, folder)
    points = time_points(text)
    return count, points, count * points * SECONDS_A_POINT / 60
