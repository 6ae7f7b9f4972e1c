"""Own layout rule checks on small synthetic layouts"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    """shapes: [(layer, x1, y1, x2, y2)] in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for number, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    print(f"checking {path.name}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(done.stdout)
    figures = {m[1]: m[2] for m in re.finditer(r"^(\S+) = (\S+)", done.stdout, re.M)}
    return done.returncode, figures


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x1, x2):
    return [(ACTIV, x1, 0, x2, 1)]


# LU.b

def test_tie_within_reach_passes(tmp_path):
    code, figures = run(write(tmp_path / "near.gds", tie(0, 0) + nplus(11, 13)))
    assert code == 0
    assert float(figures["lu_b_distance_um"]) == pytest.approx(12.0, abs=0.05)


def test_tie_out_of_reach_fails(tmp_path):
    code, figures = run(write(tmp_path / "far.gds", tie(0, 0) + nplus(21, 25)))
    assert code == 1
    assert float(figures["lu_b_distance_um"]) == pytest.approx(24.0, abs=0.05)


@pytest.mark.parametrize("order", [(5, 15), (15, 5)])
def test_tie_distance_takes_the_farthest_area(tmp_path, order):
    shapes = tie(0, 0)
    for reach in order:
        shapes += nplus(reach - 1, reach)
    code, figures = run(write(tmp_path / f"two_{order[0]}.gds", shapes))
    assert code == 0
    assert float(figures["lu_b_distance_um"]) == pytest.approx(14.0, abs=0.05)


def test_no_tie_fails(tmp_path):
    code, figures = run(write(tmp_path / "untied.gds", nplus(0, 2)))
    assert code == 1
    assert figures["lu_b_distance_um"] == "inf"


def test_diffusion_without_contact_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != CONT] + nplus(3, 4)
    code, _ = run(write(tmp_path / "no_contact.gds", shapes))
    assert code == 1


# Space beside wide lines

def pair(number, width, length, gap, neighbour_length=None, neighbour_width=0.25):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [(number, 0, 0, length, width), (number, 0, width + gap, neighbour_length, width + gap + neighbour_width)]


@pytest.mark.parametrize("gap, code", [(0.25, 0), (0.2, 1)])
def test_metal1_wide_space(tmp_path, gap, code):
    found, figures = run(write(tmp_path / f"m1_{gap}.gds", pair(METAL1, 0.5, 5, gap)))
    assert found == code
    assert float(figures["metal1_space_w0.3_run1_um"]) == pytest.approx(gap, abs=1e-3)


def test_metal1_narrow_line_is_not_judged(tmp_path):
    found, figures = run(write(tmp_path / "m1_narrow.gds", pair(METAL1, 0.28, 5, 0.19)))
    assert found == 0
    assert figures["metal1_space_w0.3_run1_um"] == "none"


def test_short_run_is_not_judged(tmp_path):
    found, figures = run(write(tmp_path / "m1_short.gds", pair(METAL1, 0.5, 5, 0.2, neighbour_length=0.8)))
    assert found == 0
    assert figures["metal1_space_w0.3_run1_um"] == "none"


@pytest.mark.parametrize("gap, code", [(0.26, 0), (0.22, 1)])
def test_metal3_wide_space(tmp_path, gap, code):
    found, figures = run(write(tmp_path / f"m3_{gap}.gds", pair(METAL3, 0.5, 5, gap)))
    assert found == code
    assert float(figures["metal3_space_w0.39_run1_um"]) == pytest.approx(gap, abs=1e-3)


@pytest.mark.parametrize("spaces", [(0.3, 0.5), (0.5, 0.3)])
def test_space_takes_the_nearest_neighbour(tmp_path, spaces):
    below, above = spaces
    shapes = [(METAL2, 0, 0, 5, 0.5), (METAL2, 0, 0.5 + above, 5, 0.75 + above), (METAL2, 0, -below - 0.25, 5, -below)]
    found, figures = run(write(tmp_path / f"m2_{below}.gds", shapes))
    assert found == 0
    assert float(figures["metal2_space_w0.39_run1_um"]) == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("gap, code", [(0.7, 0), (0.5, 1)])
def test_metal2_very_wide_space(tmp_path, gap, code):
    found, figures = run(write(tmp_path / f"m2_wide_{gap}.gds", pair(METAL2, 12, 15, gap, neighbour_width=12)))
    assert found == code
    assert float(figures["metal2_space_w10_run10_um"]) == pytest.approx(gap, abs=1e-3)
    assert float(figures["metal2_space_w0.39_run1_um"]) >= 0.24


@pytest.mark.parametrize("gap, code", [(5.5, 0), (4.0, 1)])
def test_topmetal2_wide_space(tmp_path, gap, code):
    found, figures = run(write(tmp_path / f"tm2_{gap}.gds", pair(TOPMETAL2, 6, 60, gap, neighbour_width=2)))
    assert found == code
    assert float(figures["topmetal2_space_w5_run50_um"]) == pytest.approx(gap, abs=1e-3)


def test_topmetal2_short_run_is_not_judged(tmp_path):
    found, figures = run(write(tmp_path / "tm2_short.gds", pair(TOPMETAL2, 6, 60, 4.0, neighbour_length=40, neighbour_width=2)))
    assert found == 0
    assert figures["topmetal2_space_w5_run50_um"] == "none"


# Missing or garbled input

def test_missing_layout_fails(tmp_path):
    code, _ = run(tmp_path / "absent.gds")
    assert code != 0


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage" * 3)
    code, _ = run(path)
    assert code != 0
