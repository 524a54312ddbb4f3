#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_study.py   One bench with one group of wire loads doubled
# ----------------------------------------------------------------------------

import argparse
import ast
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

GROUPS = ("ring", "injection", "detector", "outputs")
COPIED = ("circuits", "benches", "ilcm", "model", "rtl", "tools", "tests/cases", "requirements.txt")
SCANNED = ("circuits", "benches", "ilcm", "model", "rtl", "tools", "tests/cases")
SUFFIXES = (".sp", ".inc", ".py")


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Group table
# ----------------------------------------------------------------------------
# One row a file and group. A net written with a field ({pin}, trim{bit}) is a
# line that a bench generates: its rows list what the field takes.

TABLE = [
    # file                          group        nets                                                      reason
    ("circuits/ring.sp",            "ring",      "s0p s0n s1p s1n s2p s2n s3p s3n vtop band0 band1 band2 band3 band4", ""),
    ("circuits/band_bank.sp",       "ring",      "on0 on1 on2 on3 on4 plate0 plate1 plate2 plate3 plate4", ""),
    ("circuits/ring_start.sp",      "ring",      "low low_b sharp late late_b lk held hold hold_b mid", ""),
    ("circuits/ring_dac.sp",        "ring",      "en_b en ref_top nbias pbias pbias_lo dump "
                                                 "sel0_b sel0 cell0 sel1_b sel1 cell1 sel2_b sel2 cell2 sel3_b sel3 cell3 "
                                                 "sel4_b sel4 cell4 sel5_b sel5 cell5 sel6_b sel6 cell6 sel7_b sel7 cell7 "
                                                 "sel8_b sel8 cell8 sel9_b sel9 cell9", ""),
    ("circuits/dcc.sp",             "injection", "ck ckb sense_p sense_n compare_b compare_xp compare_xn", ""),
    ("circuits/dcc_skew.sp",        "injection", "m0 m1 m2 m3 m4 m5 m6 m7 m8 s1 x1 d2 s2 x2 d3 s3 x3 o1 t1", ""),
    ("circuits/duty_detect.sp",     "injection", "chopb chopt f1p f2p f1n f2n tp1 tn1 tap_p tap_n", ""),
    ("circuits/duty_trim.sp",       "injection", "on_p0 on_p1 on_p2 on_p3 on_p4 on_n0 on_n1 on_n2 on_n3 on_n4 off_d on_d", ""),
    ("circuits/doubler.sp",         "injection", "en_b en a1 a1r a2 a3 a3r ck_d b1 b1r b2 b3 b3r ckb_d xp1 xp3 xn1 xn3 xo "
                                                 "gn1 gn2 go pb a5 a5r ck_dd b5 b5r ckb_dd tp1 tp3 tn1 tn3", ""),
    ("circuits/ilcm_top.sp",        "injection", "ck_rx ck ckb pulse dcc_cmp", ""),
    ("circuits/ilcm_top.sp",        "injection", "ck_ref4", "the reference divider's output feeds the corrector and the logic, not the detector"),
    ("circuits/ilcm_top.sp",        "detector",  "tap_mid", "the doubler's mid tap only clocks the detector's gate"),
    ("circuits/ilcm_top.sp",        "detector",  "skip", "driven by the detector's gate, it only removes the strobed pulse"),
    ("circuits/bbpd.sp",            "detector",  "clk_bb cross_b polarity_b", ""),
    ("circuits/bb_gate.sp",         "detector",  "x_r x_p x y y_n q_r q_n sel_b tap_b tap_c q0 q1 q2 q3 q0_b q1_b q3_b "
                                                 "e_1 e_2 e_3 equal open_b w_1 w_2 open open_r skip_b clk_1 clk_n clk_m", ""),
    ("circuits/strongarm.sp",       "detector",  "clk_b clk_i tail x_p x_n o_p o_n set reset t_q t_b",
                                                 "the corrector's duty comparator is the same cell, so it doubles here too"),
    ("circuits/div4.sp",            "detector",  "x1p x1 y1 y1n q1 q1n x2p x2 y2 y2n q2 q2n",
                                                 "the reference divider is the same cell, so it doubles here too"),
    ("circuits/clock_core.sp",      "detector",  "ck45 ck225 ck135 ck315",
                                                 "the dummy converters' outputs load only the detector and the ring divider"),
    ("circuits/clock_core.sp",      "detector",  "ck_ring4 bb_cross bb_polarity", ""),
    ("circuits/clock_core.sp",      "outputs",   "c0 c90 c180 c270", ""),
    ("circuits/cml2cmos.sp",        "outputs",   "dio y z w", "the dummy converters are the same cell, so they double here too"),
    ("circuits/out_swap.sp",        "outputs",   "swap_b swap_i swap_c a1 a2 b1 b2 m", ""),

    # bench decks
    ("benches/cml2cmos.sp",         "outputs",   "o32_0 o32_90 o32_180 o32_270 k32_0 k32_90 k32_180 k32_270 "
                                                 "o48_0 o48_90 o48_180 o48_270 k48_0 k48_90 k48_180 k48_270", ""),
    ("benches/doubler.sp",          "injection", "ck ckb pulse", ""),
    ("benches/doubler.sp",          "detector",  "tap_mid", "as in the top"),
    ("benches/strongarm.sp",        "detector",  "clk q3 qb3 q5 qb5", ""),
    ("tests/cases/detector_load.sp", "ring",     "rep_p rep_n free_p free_n rep_c0 rep_c1 free_c0 free_c1",
                                                 "the replica of stage 1 and its loads stands in for ring nodes"),

    # generated by benches
    ("benches/injection.py",        "injection", "dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop inj_en "
                                                 "dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4", ""),
    ("benches/injection.py",        "ring",      "band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 "
                                                 "dac8 dac9 ring_en", "the logic's code pins end at the banks and the ring DAC"),
    ("benches/injection.py",        "detector",  "bb_sel", ""),
    ("benches/injection.py",        "outputs",   "out_swap", ""),
    ("benches/outputs.py",          "injection", "ck ckb pulse", ""),
    ("benches/outputs.py",          "detector",  "tap_mid", "as in the top"),
    ("benches/strobe.py",           "injection", "ck ckb ck_rx ck_ref4 pulse", ""),
    ("benches/strobe.py",           "detector",  "tap_mid skip ck45 ck225 bb_cross bb_polarity", "as in the top"),
    ("benches/strobe.py",           "ring",      "s0p s0n s1p s1n s2p s2n", ""),
    ("benches/duty_trim.py",        "injection", "clk sense_p sense_n trim0 trim1 trim2 trim3 trim4 q q_b x_p x_n", ""),
    ("benches/corrector.py",        "injection", "ck_rx ck ckb pulse ck_ref4 dcc_cmp sense_p sense_n compare_b "
                                                 "compare_xp compare_xn dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 "
                                                 "dcc_chop dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4", ""),
    ("benches/corrector.py",        "detector",  "tap_mid skip", "as in the top"),
    ("ilcm/device_noise.py",        "injection", "ck_rx ck ckb pulse ck_ref4 dcc_cmp", ""),
    ("ilcm/device_noise.py",        "detector",  "tap_mid", "as in the top"),
    ("ilcm/dcc_search.py",          "injection", "ck_rx{index} ck{index} ckb{index}", ""),
]


def group_table(rows=TABLE):
    """{(file, net): group}; a net given twice is an error."""
    table = {}
    for file, group, nets, _ in rows:
        if group not in GROUPS:
            raise StudyError(f"table: {file} names unknown group {group}")
        for net in nets.split():
            if (file, net) in table:
                raise StudyError(f"table: {file} {net} is in {table[file, net]} and {group}")
            table[file, net] = group
    return table


# ----------------------------------------------------------------------------
# Wire loads in the tree
# ----------------------------------------------------------------------------

# an element line whose value uses wire: name, node, node, {expression}
ELEMENT = re.compile(r"""^(?P<name>[a-zA-Z][\w{}]*)\s+(?P<net>[\w.{}]+)\s+(?P<other>[\w.{}]+)\s+"""
                     r"""(?P<value>\{\{?[^"']*?\bwire\b[^"']*?\}\}?)""")
PYTHON_STRING = re.compile(r"""(?P<prefix>[fF]?)(?P<quote>["'])(?P<body>[^"']*\bwire\b[^"']*)(?P=quote)""")
FIELD = re.compile(r"\{(\w+)\}")


@dataclass
class WireLoad:
    file: str
    line: int
    name: str
    net: str
    value: str
    generated: bool
    start: int = 0        # offset of the value in its line
    fstring: bool = False


def find_loads(text, file):
    """Every element of a deck or a bench script whose value uses wire."""
    loads = []
    python = file.endswith(".py")
    for number, line in enumerate(text.splitlines(), start=1):
        if not re.search(r"\bwire\b", line):
            continue
        if python:
            for string in PYTHON_STRING.finditer(line):
                body = string.group("body")
                match = ELEMENT.match(body)
                if not match:
                    continue
                fstring = string.group("prefix").lower() == "f"
                net = match.group("net")
                loads.append(WireLoad(file, number, match.group("name"), net, match.group("value"),
                                      fstring and bool(FIELD.search(net)), string.start("body") + match.start("value"),
                                      fstring))
        else:
            if line.lstrip().startswith("*"):
                continue
            match = ELEMENT.match(line.strip())
            if match:
                offset = line.index(match.group("value"))
                loads.append(WireLoad(file, number, match.group("name"), match.group("net"), match.group("value"),
                                      False, offset))
    return loads


def tree_loads(tree):
    found = []
    for folder in SCANNED:
        base = Path(tree) / folder
        if not base.is_dir():
            continue
        for path in sorted(base.rglob("*")):
            if path.suffix in SUFFIXES and path.is_file() and "__pycache__" not in path.parts:
                found += find_loads(path.read_text(errors="replace"), path.relative_to(tree).as_posix())
    return found


def expansions(load, table):
    """{net: group} that a load stands for: its own net, or what its field takes."""
    if (load.file, load.net) in table:
        return {load.net: table[load.file, load.net]}
    if not load.generated:
        return {}
    pattern = re.compile("^" + FIELD.sub(r"(\\w+)", re.escape(load.net).replace(r"\{", "{").replace(r"\}", "}")) + "$")
    return {net: group for (file, net), group in table.items() if file == load.file and pattern.match(net)}


def loop_values(text, line):
    """Items of a literal 'for NAME in (...)' just above a generated load, or None."""
    above = "\n".join(text.splitlines()[max(0, line - 5):line - 1])
    found = re.findall(r"for\s+\w+\s+in\s+(\(.*?\)|\[.*?\])\s*:", above, re.DOTALL)
    return [str(item) for item in ast.literal_eval(found[-1])] if found else None


def assign(tree, table):
    """(load, {net: group}) for every wire load in the tree; an unassigned one is an error."""
    missing, assigned = [], []
    texts = {}
    for load in tree_loads(tree):
        nets = expansions(load, table)
        if not nets:
            missing.append(f"{load.file}:{load.line} {load.name} {load.net}")
            continue
        if load.generated:
            text = texts.setdefault(load.file, (Path(tree) / load.file).read_text())
            values = loop_values(text, load.line)
            if values is not None:
                left = [value for value in values if value not in nets]
                if left:
                    missing.append(f"{load.file}:{load.line} {load.name} {' '.join(left)}")
                    continue
        assigned.append((load, nets))
    if missing:
        raise StudyError("wire loads in no group (add them to the table of tools/wire_study.py):\n  "
                         + "\n  ".join(missing))
    return assigned


# ----------------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------------

def doubled(value):
    return re.sub(r"\bwire\b", "2*wire", value, count=1) if value.count("wire") == 1 else None


def scaled(load, nets, chosen):
    """The value of a generated load whose nets fall in several groups: a factor looked up by net."""
    field = FIELD.fullmatch(load.net)
    if not field:
        raise StudyError(f"{load.file}:{load.line}: {load.net} spans groups but is not a single field")
    if not all(net.isidentifier() for net in nets):
        raise StudyError(f"{load.file}:{load.line}: a net of {load.net} is not a plain name")
    factors = ", ".join(f"{net}={2 if nets[net] in chosen else 1}" for net in sorted(nets))
    # An unlisted net raises KeyError in the bench, so a new pin cannot pass at the old load.
    return re.sub(r"\bwire\b", f"{{dict({factors})[{field.group(1)}]}}*wire", load.value, count=1)


def rewrite(tree, group, table=None):
    """Double the wire loads of group (or every group) in the tree; the lines of changed.txt."""
    table = group_table() if table is None else table
    chosen = set(GROUPS) if group == "all" else {group}
    assigned = assign(tree, table)
    edits, report = {}, []
    for load, nets in assigned:
        hit = sorted(net for net, owner in nets.items() if owner in chosen)
        if not hit:
            continue
        if len(set(nets.values())) == 1:
            value = doubled(load.value)
        else:
            value = scaled(load, nets, chosen)
        if value is None:
            raise StudyError(f"{load.file}:{load.line}: {load.value} does not hold wire exactly once")
        edits.setdefault(load.file, []).append((load, value))
        net = load.net if hit == [load.net] else f"{load.net}={','.join(hit)}"
        report.append(f"{load.file:32s} {load.line:5d}  {net:28s} {nets[hit[0]]}")
    for file, changes in edits.items():
        path = Path(tree) / file
        lines = path.read_text().split("\n")
        for load, value in sorted(changes, key=lambda change: -change[0].start):
            text = lines[load.line - 1]
            if text[load.start:load.start + len(load.value)] != load.value:
                raise StudyError(f"{file}:{load.line}: value not where it was found")
            lines[load.line - 1] = text[:load.start] + value + text[load.start + len(load.value):]
        path.write_text("\n".join(lines))
    return report


# ----------------------------------------------------------------------------
# Copy and run
# ----------------------------------------------------------------------------

def copy_tree(tree):
    tree = Path(tree)
    if tree.exists():
        shutil.rmtree(tree)
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    for item in COPIED:
        source = ROOT / item
        if source.is_dir():
            shutil.copytree(source, tree / item, ignore=ignore)
        elif source.is_file():
            (tree / item).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / item)
        else:
            raise StudyError(f"{source} is missing")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench on a copy of the tree with one group of wire loads "
                                     "doubled; other arguments go to the bench.")
    parser.add_argument("--group", required=True, choices=(*GROUPS, "all"))
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", required=True, type=Path, help="run folder, under build/runs")
    parser.add_argument("bench", help="bench script, e.g. benches/ring.py")
    options, passed = parser.parse_known_args(argv)

    folder = options.out.resolve()
    tree = folder / "tree"
    try:
        copy_tree(tree)
        report = rewrite(tree, options.group)
    except StudyError as error:
        print(f"wire_study: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "changed.txt").write_text(f"# group {options.group}: {len(report)} wire loads doubled\n"
                                        f"# {'file':30s} {'line':>5s}  {'net':28s} group\n"
                                        + "\n".join(report) + "\n")
    print(f"# wire study: group {options.group}, {len(report)} wire loads doubled, corner {options.corner}",
          flush=True)

    bench = Path(options.bench)
    if bench.is_absolute():
        bench = bench.resolve().relative_to(ROOT)
    command = [sys.executable, str(tree / "tools" / "run_bench.py"), str(tree / bench),
               "--corner", options.corner, "--wire", "1", "--out", str(folder / "run"), *passed]
    return subprocess.run(command, cwd=tree).returncode


if __name__ == "__main__":
    sys.exit(main())
