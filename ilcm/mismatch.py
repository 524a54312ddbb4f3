# ----------------------------------------------------------------------------
# mismatch.py   Seeded threshold mismatch on every transistor of a netlist
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np

SIGMA_V    = 15e-3       # threshold offset of a minimum device (one fin, one finger)
LENGTH_REF = 20e-9       # length of the minimum device

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MODEL = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)


class MismatchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number with an optional scale suffix (20n, 1e-8, 0.5meg); expressions raise."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MismatchError(f"'{text}' is not a plain number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def sigma(nfin, nf, length):
    """Threshold offset sigma (V) of a device of nfin fins, nf fingers and length L (m)."""
    if not (nfin > 0 and nf > 0 and length > 0):
        raise MismatchError(f"size nfin={nfin} nf={nf} l={length} is not positive")
    return SIGMA_V / np.sqrt(nfin * nf) * np.sqrt(LENGTH_REF / length)


def split_comment(line):
    body, _, comment = line.partition("$")
    return body.rstrip(), comment.strip()


def device_size(line):
    """(nfin, nf, L) of one transistor line 'Nname d g s b model key=value ...'.

    nf defaults to 1; nfin and l must be given. A line with a multiplier, an
    expression for a size or a delvtrand of its own raises.
    """
    body, _ = split_comment(line)
    tokens = body.split()
    if not tokens or tokens[0][0] not in "nN":
        raise MismatchError(f"not a transistor line: {line.strip()[:80]}")
    first = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    if first != 6 or not MODEL.match(tokens[5]):
        raise MismatchError(f"expected four nodes and a kit model before the parameters: {line.strip()[:80]}")
    values = {}
    for token in tokens[first:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise MismatchError(f"parameter '{token}' is not key=value: {line.strip()[:80]}")
        values[key.lower()] = value
    if "delvtrand" in values:
        raise MismatchError(f"{tokens[0]} already has a delvtrand")
    if "m" in values:
        raise MismatchError(f"{tokens[0]} has a multiplier, which one offset cannot represent")
    for key in ("nfin", "l"):
        if key not in values:
            raise MismatchError(f"{tokens[0]} gives no {key}=")
    return spice_number(values["nfin"]), spice_number(values.get("nf", "1")), spice_number(values["l"])


def with_offset(line, volts):
    """The transistor line with delvtrand set; its comment is kept."""
    device_size(line)
    body, comment = split_comment(line)
    text = f"{body} delvtrand={volts:.6e}"
    return f"{text} $ {comment}" if comment else text


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------

@dataclass
class Subckt:
    name: str
    header: list
    body: list = field(default_factory=list)


def statements(text):
    """Logical lines with continuation lines joined; comment lines and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MismatchError("a continuation line opens the netlist")
            body, comment = split_comment(joined[-1])
            joined[-1] = body + " " + stripped[1:].strip() + (f" $ {comment}" if comment else "")
            continue
        joined.append(stripped)
    return joined


def parse(text):
    """(top-level statements, {name: Subckt}) of a netlist without includes."""
    top, cells, open_cell = [], {}, None
    for line in statements(text):
        word = line.split()[0].lower()
        if word in (".include", ".inc", ".lib"):
            raise MismatchError(f"'{line[:80]}': an included file hides its devices, flatten it first")
        if word == ".subckt":
            if open_cell is not None:
                raise MismatchError(f".subckt inside {open_cell.name}")
            tokens = split_comment(line)[0].split()
            if len(tokens) < 2:
                raise MismatchError(f"'{line}' names no subcircuit")
            open_cell = Subckt(tokens[1].lower(), tokens[2:])
            if open_cell.name in cells:
                raise MismatchError(f"subcircuit {open_cell.name} is defined twice")
            continue
        if word == ".ends":
            if open_cell is None:
                raise MismatchError(".ends without .subckt")
            cells[open_cell.name] = open_cell
            open_cell = None
            continue
        (open_cell.body if open_cell is not None else top).append(line)
    if open_cell is not None:
        raise MismatchError(f"subcircuit {open_cell.name} has no .ends")
    return top, cells


def instance_cell(tokens):
    """Index of the subcircuit name on an X line: the last token that is no parameter."""
    names = [k for k, token in enumerate(tokens) if "=" not in token and token.lower() != "params:"]
    if len(names) < 2:
        raise MismatchError(f"'{' '.join(tokens)[:80]}' names no subcircuit")
    return names[-1]


@dataclass
class Mismatched:
    netlist: str          # one copy of each subcircuit for each place it is used
    top: str              # top-level statements, instances renamed to their copies
    offsets: dict         # {device path: delvtrand (V)}


def apply(text, seed):
    """Draw a threshold offset for every transistor of a netlist with numpy's default_rng(seed).

    Every subcircuit instance gets a copy of its definition of its own, so that two
    instances of a cell are mismatched independently; node and instance paths are
    unchanged. Offsets are drawn in netlist order, depth first.
    """
    top, cells = parse(text)
    rng = np.random.default_rng(seed)
    copies, offsets = [], {}

    def convert(lines, path, chain):
        out = []
        for line in lines:
            tokens = split_comment(line)[0].split()
            kind = tokens[0][0].lower()
            if kind == "n":
                nfin, nf, length = device_size(line)
                volts = float(sigma(nfin, nf, length) * rng.standard_normal())
                offsets[".".join(path + [tokens[0].lower()])] = volts
                out.append(with_offset(line, volts))
            elif kind == "x":
                index = instance_cell(tokens)
                name = tokens[index].lower()
                if name not in cells:
                    raise MismatchError(f"{'.'.join(path + [tokens[0].lower()])}: unknown subcircuit {name}")
                if name in chain:
                    raise MismatchError(f"subcircuit {name} instantiates itself")
                tokens[index] = copy(name, path + [tokens[0].lower()], chain + [name])
                out.append(" ".join(tokens))
            else:
                out.append(line)
        return out

    def copy(name, path, chain):
        label = f"{name}__m{len(copies)}"
        copies.append(None)
        slot = len(copies) - 1
        body = convert(cells[name].body, path, chain)
        copies[slot] = "\n".join([f".subckt {label} {' '.join(cells[name].header)}", *body, f".ends {label}"])
        return label

    top_lines = convert(top, [], [])
    if not offsets:
        raise MismatchError("the netlist holds no transistor")
    return Mismatched("\n\n".join(copies) + "\n", "\n".join(top_lines) + "\n", offsets)
