# ============================================================================
# test_layout_rules.py    tests of the own LU.b and wide-spacing check
# ============================================================================

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("TOP")
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    top.shapes(layout.layer(layer, datatype)).insert(
        db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def python():
    assert PYTHON and Path(PYTHON).is_file(), "PYTHON_EXE must name a Python with klayout"
    return PYTHON


def write_gds(python, path, boxes):
    rows = [[*layer, *corners] for layer, corners in boxes]
    subprocess.run([python, "-c", WRITER, str(path), json.dumps(rows)], check=True)
    return path


def run_check(python, *args):
    result = subprocess.run([python, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def tie(x):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.1, -0.1, x + 1.1, 1.1))]


def n_plus(reach):
    """A 1 um N+ square whose far side lies reach from the tie at 0 to 1."""
    x = 1 + reach - 1 if reach > 0 else reach
    return [(ACTIV, (x, 0, x + 1, 1))]


def line_pair(layer, width, length, gap, run):
    """A wide line and a 0.2 um line beside it over the given run."""
    return [(layer, (0, 0, length, width)),
            (layer, (0, width + gap, run, width + gap + 0.2))]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, code", [(19.9, 0), (20.1, 1), (10.0, 0)])
def test_tie_reach(python, tmp_path, gap, code):
    gds = write_gds(python, tmp_path / "tie.gds", tie(0) + n_plus(gap))
    status, output = run_check(python, gds)
    assert status == code, output
    assert f"= {gap:.2f} um" in output


@pytest.mark.parametrize("order", [(15, 25), (25, 15)])
def test_tie_worst_of_two(python, tmp_path, order):
    left, right = order
    boxes = n_plus(-left) + tie(0) + n_plus(right)
    status, output = run_check(python, write_gds(python, tmp_path / "two.gds", boxes))
    assert status == 1
    assert "= 25.00 um" in output


def test_n_plus_in_well_needs_no_tie(python, tmp_path):
    boxes = tie(0) + n_plus(40) + [(NWELL, (39, -1, 42, 2))]
    status, output = run_check(python, write_gds(python, tmp_path / "well.gds", boxes))
    assert status == 0, output


def test_no_tie_at_all(python, tmp_path):
    status, output = run_check(python, write_gds(python, tmp_path / "none.gds", n_plus(0)))
    assert status == 1
    assert "inf um" in output


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, length, gap, run, code", [
    (METAL1,    0.31,  5.0, 0.21,  2.0, 1),
    (METAL1,    0.31,  5.0, 0.23,  2.0, 0),
    (METAL1,    0.30,  5.0, 0.21,  2.0, 0),
    (METAL1,    0.31,  5.0, 0.21,  0.9, 0),
    (METAL2,    0.40,  5.0, 0.23,  2.0, 1),
    (METAL2,    0.40,  5.0, 0.25,  2.0, 0),
    (METAL2,    0.38,  5.0, 0.23,  2.0, 0),
    (METAL3,   10.10, 20.0, 0.59, 12.0, 1),
    (METAL3,   10.10, 20.0, 0.61, 12.0, 0),
    (METAL3,   10.10, 20.0, 0.59,  9.0, 0),
    (TOPMETAL2, 5.10, 60.0, 4.90, 55.0, 1),
    (TOPMETAL2, 5.10, 60.0, 5.10, 55.0, 0),
    (TOPMETAL2, 5.10, 60.0, 4.90, 45.0, 0),
])
def test_wide_spacing(python, tmp_path, layer, width, length, gap, run, code):
    boxes = tie(-30) + line_pair(layer, width, length, gap, run)
    status, output = run_check(python, write_gds(python, tmp_path / "wide.gds", boxes))
    assert status == code, output


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_gds(python, tmp_path):
    status, output = run_check(python, tmp_path / "absent.gds")
    assert status == 2 and "no such file" in output


def test_garbled_gds(python, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    status, output = run_check(python, gds)
    assert status == 2, output


def test_missing_layer_map(python, tmp_path):
    gds = write_gds(python, tmp_path / "tie.gds", tie(0))
    status, output = run_check(python, gds, "--layers", tmp_path / "absent.lyp")
    assert status == 2 and "layer map" in output
