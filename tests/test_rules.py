"""Tests of layout/rules.py on small layouts kept as rectangle lists in tests/cases/rules."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
SCRIPT = ROOT / "layout" / "rules.py"


def build(case, folder):
    """Write a case's rectangles (LAYER/DATATYPE x1 y1 x2 y2, in um) into a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / case).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        layer, *corners = line.split()
        number, datatype = (int(part) for part in layer.split("/"))
        x1, y1, x2, y2 = (float(value) for value in corners)
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, prefix):
    for line in output.splitlines():
        if line.startswith(prefix):
            match = re.search(r"(?:farthest N\+ point|least space) ([0-9.]+) um", line)
            return float(match.group(1)) if match else None
    raise AssertionError(f"no line starting with {prefix!r} in:\n{output}")


LATCHUP = "LU.b"
METAL1 = "Metal1 wider than 0.3 um"
METAL2 = "Metal2 wider than 0.39 um"
METAL3_WIDE = "Metal3 wider than 10 um"
METAL3 = "Metal3 wider than 0.39 um"
TOPMETAL2 = "TopMetal2 wider than 5 um"

KNOWN = [
    ("lu_b_pass.txt", LATCHUP, 19.0, 0),
    ("lu_b_fail.txt", LATCHUP, 21.0, 1),
    ("lu_b_two_near_first.txt", LATCHUP, 15.0, 0),
    ("lu_b_two_far_first.txt", LATCHUP, 15.0, 0),
    ("metal1_pass.txt", METAL1, 0.23, 0),
    ("metal1_fail.txt", METAL1, 0.21, 1),
    ("metal1_narrow.txt", METAL1, None, 0),
    ("metal1_short_run.txt", METAL1, None, 0),
    ("metal2_pass.txt", METAL2, 0.25, 0),
    ("metal2_fail.txt", METAL2, 0.23, 1),
    ("metal2_two_near_first.txt", METAL2, 0.25, 0),
    ("metal2_two_far_first.txt", METAL2, 0.25, 0),
    ("metal3_wide_pass.txt", METAL3_WIDE, 0.65, 0),
    ("metal3_wide_fail.txt", METAL3_WIDE, 0.5, 1),
    ("metal3_wide_fail.txt", METAL3, 0.5, 1),
    ("topmetal2_pass.txt", TOPMETAL2, 5.1, 0),
    ("topmetal2_fail.txt", TOPMETAL2, 4.9, 1),
]


@pytest.mark.parametrize("case, prefix, expected, code", KNOWN)
def test_known_answer(tmp_path, case, prefix, expected, code):
    returncode, output = run(build(case, tmp_path))
    assert returncode == code, output
    measured = figure(output, prefix)
    if expected is None:
        assert measured is None and "no such pair" in output, output
    else:
        assert measured == pytest.approx(expected, rel=0.002, abs=0.0015), output


def test_no_tie_fails(tmp_path):
    returncode, output = run(build("lu_b_no_tie.txt", tmp_path))
    assert returncode == 1
    assert "no substrate tie" in output


def test_missing_layout_fails(tmp_path):
    returncode, output = run(tmp_path / "absent.gds")
    assert returncode == 2, output


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled_layout.txt", path)
    returncode, output = run(path)
    assert returncode == 2, output


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    returncode, output = run(path)
    assert returncode == 2, output
