# ----------------------------------------------------------------------------
# test_twins.py   Doubled-wire table on made-up sign-off folders
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("twins", ROOT / "tools" / "twins.py")
twins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(twins)

LIMITS = """
[[spec]]
name   = "range_low"
figure = "ring.f_min_ghz"
max    = 3.2

[[spec]]
name    = "range_low_wires2x"
figure  = "ring.f_min_ghz"
max     = 3.2
unit    = "GHz"
at      = {wire = 2}
corners = ["ss"]
stretch = true

[[spec]]
name    = "lock_range_wires2x"
figure  = "injection.lock_range_pct"
min     = 3
unit    = "%"
stretch = true

[[spec]]
name    = "duty_wires2x"
figure  = "outputs.duty_error_pct"
max     = 3
unit    = "%"
stretch = true
"""


def lay(folder, logs, limits=LIMITS):
    (folder / "limits.toml").write_text(limits)
    for (bench, corner), text in logs.items():
        path = folder / "spec" / bench / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
    return folder / "limits.toml"


def row(out, name):
    return next(line for line in out.splitlines() if line.startswith(name + " "))


def test_known_answer(tmp_path, capsys):
    limits = lay(tmp_path, {("ring", "ss"): "f_min_ghz = 2.90\ncpu_minutes = 3\n",
                            ("ring", "ss_wire_2"): "f_min_ghz = 2.5\nf_min_ghz = 3.05\n",
                            ("injection", "ss"): "lock_range_pct = 4.2\n",
                            ("injection", "ss_wire_2"): "lock_range_pct = 2.5\n",
                            ("outputs", "ss"): "duty_error_pct = 1.25\n",
                            ("outputs", "ss_wire_2"): "# note\n"})
    assert twins.main(["twins", str(limits), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "range_low" + " " * 10 not in out
    assert row(out, "range_low_wires2x").split()[1:6] == ["<=", "3.2", "GHz", "0.15", "2.9"]
    assert row(out, "range_low_wires2x").endswith("3.05")
    # a minimum below its limit has a negative margin
    assert row(out, "lock_range_wires2x").split()[1:6] == [">=", "3", "%", "-0.5", "4.2"]
    duty = row(out, "duty_wires2x")
    assert "1.25" in duty and duty.endswith("measured outside CI by make outputs-wires2x (doc/wires.rst)")
    assert " none " in duty


def test_missing_log_and_garbled_line_print_no_figure(tmp_path, capsys):
    limits = lay(tmp_path, {("ring", "ss"): "f_min_ghz = fast\n",
                            ("injection", "ss"): "# run failed\n",
                            ("injection", "ss_wire_2"): "lock_range_pct = 3.5\n"})
    assert twins.main(["twins", str(limits), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    ring = row(out, "range_low_wires2x")
    assert ring.count("no figure (bench stopped, see its log)") == 2 and "none" in ring
    injection = row(out, "lock_range_wires2x")
    assert "no figure (bench stopped, see its log)" in injection and injection.endswith("3.5")
    assert "0.5" in injection


def test_missing_limits_file_fails(tmp_path, capsys):
    assert twins.main(["twins", str(tmp_path / "none.toml"), str(tmp_path)]) == 1
    assert "twins:" in capsys.readouterr().err


def test_unreadable_row_fails(tmp_path):
    broken = LIMITS.replace('figure  = "injection.lock_range_pct"', 'figure  = "lock_range_pct"')
    assert twins.main(["twins", str(lay(tmp_path, {}, broken)), str(tmp_path)]) == 1
    garbled = LIMITS.replace("min     = 3", 'min     = "three"')
    (tmp_path / "limits.toml").write_text(garbled)
    assert twins.main(["twins", str(tmp_path / "limits.toml"), str(tmp_path)]) == 1
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    assert twins.main(["twins", str(tmp_path / "limits.toml"), str(tmp_path)]) == 1


def test_locked_limits_hold_the_twins():
    names = [name for name, *_ in twins.rows(ROOT / "signoff" / "ilcm.limits.toml")]
    assert "lock_wires2x" in names and "quadrature_wires2x" in names and len(names) == 14
