# ----------------------------------------------------------------------------
# price.py   CPU price of a deck before it runs
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

# CPU seconds a transistor a time point on the loaded CI machine (architecture, section 7)
SECONDS_A_POINT = 50e-6

# A .tran is priced at stop over step, which is how SECONDS_A_POINT was fitted. An .op
# counts as one point. An .ac or .noise counts its frequency points and a .dc its sweep
# points. Every analysis line of the deck adds its points, and any other analysis fails.

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.IGNORECASE)
_ANALYSIS = re.compile(r"^\.?(tran|op|ac|noise|dc|pz|tf|sens|disto|pss|sp)\b(.*)$", re.IGNORECASE)
_LOOP = re.compile(r"^(foreach|repeat|while|dowhile|if)\b", re.IGNORECASE)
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
            if path.suffix in (".pm", ".lib") or path in seen:
                continue
            if not path.is_file():
                raise PriceError(f"included file {path} is missing")
            seen.add(path)
            joined.extend(_lines(path.read_text(errors="replace"), path.parent, seen))
            continue
        joined.append(line)
    return joined


def transistors(text, folder="."):
    """Transistors that the deck instantiates, through every subcircuit level."""
    bodies, top, current, control = {}, [], None, False
    for line in _lines(text, Path(folder), set()):
        stripped = line.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        # control commands such as noise start with a device letter
        word = stripped.split()[0].lower()
        if word in (".control", ".endc"):
            control = word == ".control"
            continue
        if control:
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
                tokens = [token for token in line.split() if "=" not in token and token.lower() != "params:"]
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


def cpu_minutes(text, folder="."):
    """(transistors, analysis points, estimated CPU minutes) of a deck, by the rule of work()."""
    count = transistors(text, folder)
    points = analysis_points(text)
    return count, points, count * points * SECONDS_A_POINT / 60


def _sweep(kind, values):
    """Frequency points of an .ac or .noise sweep: dec, oct or lin, count, start, stop."""
    if len(values) < 4 or values[0].lower() not in ("dec", "oct", "lin"):
        raise PriceError(f"{kind} sweep {' '.join(values)!r} is not dec, oct or lin N start stop")
    count, start, stop = number(values[1]), number(values[2]), number(values[3])
    if count <= 0 or start <= 0 or stop < start:
        raise PriceError(f"{kind} sweep {' '.join(values)!r} is empty")
    if values[0].lower() == "lin":
        return count
    decades = math.log10(stop / start) if values[0].lower() == "dec" else math.log2(stop / start)
    return math.floor(count * decades + 1e-9) + 1


def _dc_points(values):
    """Points of a .dc sweep, nested sweeps multiplied."""
    if not values or len(values) % 4:
        raise PriceError(f"dc sweep {' '.join(values)!r} is not source start stop step")
    total = 1
    for k in range(0, len(values), 4):
        start, stop, step = (number(value) for value in values[k + 1:k + 4])
        if step == 0:
            raise PriceError("dc sweep with a zero step")
        total *= math.floor(abs((stop - start) / step) + 1e-9) + 1
    return total


def analysis_points(text):
    """Points of every analysis line of the deck, dot lines and control commands alike."""
    total, control, depth, found = 0.0, False, 0, 0
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        stripped = line.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word in (".control", ".endc"):
            control, depth = word == ".control", 0
            continue
        if control and _LOOP.match(stripped):
            depth += 1
            continue
        if control and word == "end":
            depth = max(0, depth - 1)
            continue
        match = _ANALYSIS.match(stripped)
        if not match or (word.startswith(".") == control):
            continue
        kind, values = match[1].lower(), match[2].split()
        if depth:
            raise PriceError(f"{kind} inside a control loop or branch runs an unknown number of times")
        found += 1
        if kind == "tran":
            if len(values) < 2:
                raise PriceError(f"transient {stripped!r} has no step and stop")
            step, stop = number(values[0]), number(values[1])
            if step <= 0 or stop <= 0:
                raise PriceError(f"transient step {step} and stop {stop} must be positive")
            total += stop / step
        elif kind == "op":
            total += 1
        elif kind == "ac":
            total += _sweep(kind, values)
        elif kind == "noise":
            total += _sweep(kind, values[2:])
        elif kind == "dc":
            total += _dc_points(values)
        else:
            raise PriceError(f"no price rule for a {kind} analysis")
    if not found:
        raise PriceError("the deck has no analysis to price")
    return total


def work(text, folder="."):
    """Priced work of a deck: transistors times the points of all its analyses."""
    return transistors(text, folder) * analysis_points(text)
