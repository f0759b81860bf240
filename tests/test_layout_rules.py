import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


# A tied N+ strip and two Metal1 lines at legal spacing.
CLEAN = [
    (ACTIV, (0, 0, 10, 1)),
    *tie(12, 0),
    (METAL1, (0, 5, 0.5, 10)),
    (METAL1, (0.75, 5, 0.95, 10)),
]


def test_clean_layout_passes(tmp_path):
    code, out = run(write(tmp_path / "clean.gds", CLEAN))
    assert code == 0, out
    assert "0 violations" in out


def test_far_end_of_n_active_is_found(tmp_path):
    # The strip touches the tie's reach, but its first 5 um lie beyond 20 um.
    code, out = run(write(tmp_path / "latchup.gds", [(ACTIV, (0, 0, 10, 1)), *tie(25, 0)]))
    assert code == 1
    assert "LU.b: N+ active (0.000, 0.000) to (5.000, 1.000)" in out


def test_n_active_in_a_well_needs_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 10, 1)), (NWELL, (-1, -1, 11, 2)), *tie(40, 0)]
    code, out = run(write(tmp_path / "well.gds", shapes))
    assert code == 0, out


def test_metal1_beside_a_wide_line(tmp_path):
    shapes = [*CLEAN[:3], (METAL1, (0, 5, 0.5, 10)), (METAL1, (0.7, 5, 0.9, 10))]
    code, out = run(write(tmp_path / "m1.gds", shapes))
    assert code == 1
    assert "M1.e: Metal1 space 0.200 um < 0.22 um" in out
    assert "(0.500, 5.000) to (0.700, 10.000)" in out


def test_short_run_is_allowed(tmp_path):
    shapes = [*CLEAN[:3], (METAL1, (0, 5, 0.5, 10)), (METAL1, (0.7, 5, 0.9, 5.9))]
    code, out = run(write(tmp_path / "short.gds", shapes))
    assert code == 0, out


def test_metal3_beside_a_wide_line(tmp_path):
    shapes = [*CLEAN[:3], (METAL3, (0, 0, 0.5, 3)), (METAL3, (0.72, 0, 0.92, 3))]
    code, out = run(write(tmp_path / "m3.gds", shapes))
    assert code == 1
    assert "M3.e: Metal3 space 0.220 um < 0.24 um" in out


def test_two_wide_metal4_plates(tmp_path):
    shapes = [*CLEAN[:3], (METAL4, (0, 0, 12, 12)), (METAL4, (12.5, 0, 24.5, 12))]
    code, out = run(write(tmp_path / "m4.gds", shapes))
    assert code == 1
    assert "M4.f: Metal4 space 0.500 um < 0.6 um" in out
    assert "(12.000, 0.000) to (12.500, 12.000)" in out
    assert "M4.e" not in out


@pytest.mark.parametrize("gap, code", [(4.0, 1), (5.5, 0)])
def test_topmetal2_long_run(tmp_path, gap, code):
    shapes = [*CLEAN[:3], (TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (6 + gap, 0, 9 + gap, 60))]
    found, out = run(write(tmp_path / "tm2.gds", shapes))
    assert found == code, out
    assert ("TM2.bR: TopMetal2 space 4.000 um < 5 um" in out) == (code == 1)


def test_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "absent.gds")
    assert code == 2
    assert "does not exist" in out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, out = run(path)
    assert code == 2
    assert "cannot read" in out
