# ----------------------------------------------------------------------------
# test_wire_study.py   Group table and rewrite of the wire study
# ----------------------------------------------------------------------------

import importlib.util
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wire_study as study  # noqa: E402

SPEC = importlib.util.spec_from_file_location("injection_bench", ROOT / "benches" / "injection.py")
injection_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(injection_bench)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def spice_value(expression, wire, cfac=1.15):
    text = expression.strip()
    if not (text.startswith("{") and text.endswith("}")):
        raise AssertionError(f"not a braced expression: {expression}")
    text = re.sub(r"(\d+(?:\.\d*)?)f\b", r"\1e-15", text[1:-1])
    if re.search(r"[^\w\s.*+()-]", text) or re.search(r"[a-df-z_]\w*", re.sub(r"\b(wire|cfac)\b", "", text)):
        raise AssertionError(f"unexpected term in {expression}")
    return eval(text, {"__builtins__": {}}, {"wire": wire, "cfac": cfac})


def rendered(load, net):
    """The SPICE expression that a load's line puts in the deck for net."""
    if not load.fstring:
        return load.value
    field = study.FIELD.fullmatch(load.net)
    names = {field.group(1): net} if field else {}
    return eval("f" + repr(load.value), {"__builtins__": {"dict": dict}}, names)


def copy(tmp_path):
    tree = tmp_path / "tree"
    study.copy_tree(tree)
    return tree


def values(tree, table):
    """{(file, line, start): (load, {net: value at wire 1 and at wire 2})} of every wire load."""
    found = {}
    for load, nets in study.assign(tree, table):
        key = (load.file, load.line, load.start if not load.fstring else load.name)
        found[key] = (load, {net: (spice_value(rendered(load, net), 1), spice_value(rendered(load, net), 2))
                             for net in nets})
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_every_wire_load_of_the_tree_is_in_exactly_one_group():
    table = study.group_table()
    assigned = study.assign(ROOT, table)
    files = {load.file for load, _ in assigned}
    assert len(assigned) >= 250
    assert {"circuits/ring.sp", "circuits/ilcm_top.sp", "benches/cml2cmos.sp", "benches/injection.py"} <= files
    for load, nets in assigned:
        assert nets and all(group in study.GROUPS for group in nets.values()), load
    assert set(table.values()) == set(study.GROUPS)


def test_a_net_given_to_two_groups_is_refused():
    rows = study.TABLE + [("circuits/ring.sp", "outputs", "s0p", "")]
    with pytest.raises(study.StudyError, match="s0p"):
        study.group_table(rows)


def test_every_logic_pin_of_the_injection_bench_has_a_group():
    drive = injection_bench.pin_wires("\n".join(
        f"Vdr_{pin} dr_{pin} 0 0\nRdr_{pin} dr_{pin} {pin} 1k"
        for pin in [*(f"dcc{k}" for k in range(9)), *(f"band{k}" for k in range(5)),
                    *(f"dac{k}" for k in range(10)), "dcc_chop", "ring_en", "out_swap", "inj_en", "bb_sel"]))
    pins = {line.split()[1] for line in drive.splitlines() if line.startswith("Cw_dr_")}
    table = study.group_table()
    assert len(pins) == 29
    assert all(("benches/injection.py", pin) in table for pin in pins)


def test_an_unassigned_wire_load_stops_the_tool(tmp_path):
    tree = copy(tmp_path)
    with (tree / "circuits" / "ring.sp").open("a") as handle:
        handle.write("Cw_spare spare vss {0.15f*wire*cfac}\n")
    with pytest.raises(study.StudyError, match="Cw_spare spare"):
        study.rewrite(tree, "ring")

    folder = tmp_path / "run"
    shutil.copytree(tree, folder / "tree")
    original = study.ROOT
    study.ROOT = tree
    try:
        code = study.main(["--group", "ring", "--out", str(folder), "benches/ring.py"])
    finally:
        study.ROOT = original
    assert code != 0 and not (folder / "changed.txt").exists()


def test_an_unlisted_net_of_a_generated_load_stops_the_tool(tmp_path):
    tree = copy(tmp_path)
    path = tree / "benches" / "outputs.py"
    text = path.read_text()
    assert 'for node in ("ck", "ckb", "pulse", "tap_mid"):' in text
    path.write_text(text.replace('for node in ("ck", "ckb", "pulse", "tap_mid"):',
                                 'for node in ("ck", "ckb", "pulse", "tap_mid", "spare"):'))
    with pytest.raises(study.StudyError, match="spare"):
        study.rewrite(tree, "all")


# ----------------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group", ["all", *study.GROUPS])
def test_each_rewritten_load_is_exactly_twice_its_estimate(tmp_path, group):
    table = study.group_table()
    before = values(ROOT, table)
    tree = copy(tmp_path)
    report = study.rewrite(tree, group, table)
    after = values(tree, table)
    assert before.keys() == after.keys() and before

    doubled = 0
    for key, (load, nets) in before.items():
        for net, (at_one, at_two) in nets.items():
            chosen = group == "all" or table[load.file, net] == group
            expected = at_two if chosen else at_one
            assert at_two == pytest.approx(2 * at_one, rel=1e-12) or load.value.count("cfac +") == 1
            assert math.isclose(after[key][1][net][0], expected, rel_tol=1e-12), (key, net)
            doubled += chosen
    assert doubled > 0 and len(report) > 0
    if group == "all":
        assert len(report) == len(before)


def test_all_gives_the_netlist_values_of_wire_two(tmp_path):
    table = study.group_table()
    before = values(ROOT, table)
    tree = copy(tmp_path)
    study.rewrite(tree, "all", table)
    after = values(tree, table)
    for key, (load, nets) in before.items():
        for net, (_, at_two) in nets.items():
            assert math.isclose(after[key][1][net][0], at_two, rel_tol=1e-12), (key, net)


def test_the_changed_lines_name_file_line_net_and_group(tmp_path):
    tree = copy(tmp_path)
    report = study.rewrite(tree, "ring")
    first = next(line for line in report if line.startswith("circuits/ring.sp"))
    assert first.split()[2:] == ["s0p", "ring"]
    assert "Cw_s0p   s0p   vss {0.5f*2*wire*cfac}" in (tree / "circuits" / "ring.sp").read_text()
    assert "{0.5f*wire*cfac}" in (tree / "circuits" / "ilcm_top.sp").read_text()


@pytest.mark.parametrize("group", ["all", "ring"])
def test_rewritten_benches_still_build_their_lines(tmp_path, group):
    tree = copy(tmp_path)
    study.rewrite(tree, group)
    for path in (tree / "benches").glob("*.py"):
        compile(path.read_text(), str(path), "exec")
    spec = importlib.util.spec_from_file_location("injection_rewritten", tree / "benches" / "injection.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    drive = module.pin_wires("Vdr_band0 dr_band0 0 0\nRdr_band0 dr_band0 band0 1k\n"
                             "Vdr_dcc0 dr_dcc0 0 0\nRdr_dcc0 dr_dcc0 dcc0 1k")
    assert "Cw_dr_band0 band0 0 {0.5f*2*wire*cfac}" in drive
    assert f"Cw_dr_dcc0 dcc0 0 {{0.5f*{2 if group == 'all' else 1}*wire*cfac}}" in drive
    with pytest.raises(KeyError):
        module.pin_wires("Vdr_spare dr_spare 0 0\nRdr_spare dr_spare spare 1k")
