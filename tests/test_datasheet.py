# ----------------------------------------------------------------------------
# test_datasheet.py   Datasheet against the README and pending list
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"
PENDING = ROOT / "signoff" / "pending"
RESULTS_MARK = ".. results table"
LIMITATIONS = "12. Known limitations"


# ----------------------------------------------------------------------------
# Table readers
# ----------------------------------------------------------------------------

def rst_table(text, mark):
    """Rows of the first simple table after the line that starts with mark."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith(mark)]
    if not starts:
        raise ValueError(f"no line starting {mark!r}")
    k = starts[0] + 1
    while k < len(lines) and not lines[k].startswith("="):
        k += 1
    if k == len(lines):
        raise ValueError(f"no table after {mark!r}")
    border = lines[k]
    spans = [match.span() for match in re.finditer(r"=+", border)]
    rows, borders = [], 1
    for line in lines[k + 1:]:
        if line.startswith("="):
            borders += 1
            if borders == 3:
                break
            continue
        if not line.strip():
            raise ValueError("blank line inside the table")
        cells = []
        for index, (start, end) in enumerate(spans):
            stop = None if index == len(spans) - 1 else spans[index + 1][0]
            cell = line[start:stop]
            if index < len(spans) - 1 and line[end:stop].strip():
                raise ValueError(f"text in a column gap: {line!r}")
            cells.append(cell.strip())
        if not cells[0] and rows:
            rows[-1] = [f"{old} {new}".strip() for old, new in zip(rows[-1], cells)]
        else:
            rows.append(cells)
    if borders != 3:
        raise ValueError(f"table after {mark!r} is not closed")
    return rows


def markdown_table(text, header):
    """Rows, header first, of the Markdown table whose first row is header."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if [cell.strip() for cell in line.strip().strip("|").split("|")] == header:
            break
    else:
        raise ValueError(f"no Markdown table with header {header}")
    rows = [header]
    for line in lines[k + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    return rows


# ----------------------------------------------------------------------------
# Readers on typed text
# ----------------------------------------------------------------------------

TYPED_RST = """\
.. results table

===== ===== =====
Row   tt    ss
===== ===== =====
a     1     2
b     3
      more  4
===== ===== =====
"""


def test_rst_table_reads_rows_and_continuations():
    assert rst_table(TYPED_RST, RESULTS_MARK) == [["Row", "tt", "ss"], ["a", "1", "2"], ["b", "3 more", "4"]]


def test_rst_table_fails_without_its_mark_or_border():
    with pytest.raises(ValueError):
        rst_table(TYPED_RST, ".. other table")
    with pytest.raises(ValueError):
        rst_table(TYPED_RST.rsplit("=====", 3)[0], RESULTS_MARK)


def test_markdown_table_reads_rows():
    text = "x\n\n| Row | tt |\n|---|---|\n| a | 1 |\n| b | 2 |\n\nend\n"
    assert markdown_table(text, ["Row", "tt"]) == [["Row", "tt"], ["a", "1"], ["b", "2"]]
    with pytest.raises(ValueError):
        markdown_table(text, ["Row", "ss"])


# ----------------------------------------------------------------------------
# Project documents
# ----------------------------------------------------------------------------

def test_readme_results_match_the_datasheet():
    datasheet = rst_table(DATASHEET.read_text(), RESULTS_MARK)
    readme = markdown_table(README.read_text(), datasheet[0])
    assert readme == datasheet


def test_every_pending_row_is_in_the_datasheet():
    text = DATASHEET.read_text()
    if LIMITATIONS not in text:
        raise AssertionError(f"the datasheet has no section {LIMITATIONS!r}")
    limitations = text.split(LIMITATIONS, 1)[1]
    keys = [line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert keys
    missing = [key for key in keys if f"``{key}``" not in limitations]
    assert not missing, f"pending rows not in the datasheet's known limitations: {missing}"


def test_datasheet_parses_and_its_plots_exist():
    import io

    import docutils.core

    text = DATASHEET.read_text()
    warnings = io.StringIO()
    docutils.core.publish_doctree(text, settings_overrides={"warning_stream": warnings, "report_level": 2})
    assert not warnings.getvalue(), warnings.getvalue()
    images = re.findall(r"^\.\. image:: (\S+)", text, re.MULTILINE)
    assert images
    missing = [image for image in images if not (DATASHEET.parent / image).is_file()]
    assert not missing, f"plots missing: {missing}"
