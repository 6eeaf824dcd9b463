"""Tests of the own layout rules on small layouts with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as klayout_db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL4, TOPMETAL2 = (8, 0), (10, 0), (50, 0), (134, 0)


def write(path, shapes):
    """Write a one-cell GDS from (layer, x0, y0, x1, y1) boxes in um."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*layer)).insert(klayout_db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0, y0, x1, y1)]


def measure_lu_b(path):
    layout, top = rules.load(path)
    return rules.lu_b_worst_um(layout, top)


def test_lu_b_far_end_of_a_long_area(tmp_path):
    # N+ strip from x 0 to 30, tie at its left end: the far corner sets the figure
    gds = write(tmp_path / "strip.gds", [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0, -1, 1))
    assert measure_lu_b(gds) == pytest.approx(31.0, abs=0.03)


def test_lu_b_point_between_two_ties(tmp_path):
    # the worst point lies in the middle, not at a corner of the area
    shapes = [(ACTIV, 0, 0, 50, 1)] + tie(-2, 0, -1, 1) + tie(51, 0, 52, 1)
    assert measure_lu_b(write(tmp_path / "middle.gds", shapes)) == pytest.approx(26.0, abs=0.05)


def test_lu_b_each_side_of_the_limit(tmp_path):
    # far corners 19 um and 21 um from the tie
    near = write(tmp_path / "near.gds", [(ACTIV, 0, 0, 18, 1)] + tie(-2, 0, -1, 1))
    far = write(tmp_path / "far.gds", [(ACTIV, 0, 0, 20, 1)] + tie(-2, 0, -1, 1))
    assert measure_lu_b(near) < rules.LU_B_LIMIT_UM < measure_lu_b(far)
    assert rules.main([str(near)]) == 0
    assert rules.main([str(far)]) == 1


def test_lu_b_ignores_n_plus_inside_a_well(tmp_path):
    shapes = [(ACTIV, 0, 0, 5, 1)] + tie(-2, 0, -1, 1) + [(ACTIV, 100, 0, 110, 1), (NWELL, 99, -1, 111, 2)]
    assert measure_lu_b(write(tmp_path / "well.gds", shapes)) == pytest.approx(6.0, abs=0.03)


def wide_space(path, layer, width):
    layout, top = rules.load(path)
    rule = next(r for r in rules.WIDE_RULES if r.layer == layer and r.width_um == width)
    return rules.wide_space_um(layout, top, rule)


@pytest.mark.parametrize("layer, name, width, line, space, verdict", [
    (METAL1, "Metal1", 0.30, 1.0, 0.20, 1),
    (METAL1, "Metal1", 0.30, 1.0, 0.25, 0),
    (METAL4, "Metal4", 0.39, 0.5, 0.22, 1),
    (METAL4, "Metal4", 0.39, 0.5, 0.26, 0),
])
def test_space_beside_a_wide_line(tmp_path, layer, name, width, line, space, verdict):
    # a wide line with a narrow neighbour over a 5 um run, and a tied N+ area far away
    shapes = [(layer, 0, 0, 5, line), (layer, 0, line + space, 5, line + space + 0.2)]
    shapes += [(ACTIV, 0, -30, 1, -29)] + tie(0, -32, 1, -31)
    gds = write(tmp_path / "wide.gds", shapes)
    assert wide_space(gds, name, width) == pytest.approx(space, abs=1e-3)
    assert rules.main([str(gds)]) == verdict


def test_metal1_narrow_lines_are_not_wide(tmp_path):
    # two 0.25 um lines 0.18 um apart are outside this rule
    shapes = [(METAL1, 0, 0, 5, 0.25), (METAL1, 0, 0.43, 5, 0.68)]
    assert wide_space(write(tmp_path / "narrow.gds", shapes), "Metal1", 0.30) is None


def test_metal1_short_run_is_exempt(tmp_path):
    # the neighbour faces the wide line over 0.8 um only
    shapes = [(METAL1, 0, 0, 5, 1), (METAL1, 2, 1.2, 2.8, 1.36)]
    assert wide_space(write(tmp_path / "run.gds", shapes), "Metal1", 0.30) is None


@pytest.mark.parametrize("layer, name, width, limit, size, run, space, ok", [
    (METAL2, "Metal2", 10.0, 0.6, 12, 20, 0.5, False),
    (METAL2, "Metal2", 10.0, 0.6, 12, 20, 0.7, True),
    (TOPMETAL2, "TopMetal2", 5.0, 5.0, 6, 60, 4.0, False),
    (TOPMETAL2, "TopMetal2", 5.0, 5.0, 6, 60, 6.0, True),
])
def test_very_wide_line(tmp_path, layer, name, width, limit, size, run, space, ok):
    # a line wider than the rule's width with a neighbour along its whole run
    shapes = [(layer, 0, 0, run, size), (layer, 0, size + space, run, size + space + 2)]
    found = wide_space(write(tmp_path / "very_wide.gds", shapes), name, width)
    assert found == pytest.approx(space, abs=1e-3)
    assert (found >= limit) == ok


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_unreadable_file_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout at all")
    assert rules.main([str(garbage)]) == 2


def test_layout_without_ties_fails(tmp_path):
    gds = write(tmp_path / "untied.gds", [(ACTIV, 0, 0, 5, 1)])
    assert rules.main([str(gds)]) == 2


def test_command_line_reports_and_fails():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), "/nonexistent/core.gds"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_worst_area_in_either_order(tmp_path, order):
    areas = [(ACTIV, 0, 0, 10, 1), (ACTIV, 0, 40, 25, 41)]
    shapes = areas[::order] + tie(-2, 0, -1, 1) + tie(-2, 40, -1, 41)
    assert measure_lu_b(write(tmp_path / "two.gds", shapes)) == pytest.approx(26.0, abs=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_takes_the_closest_neighbour_in_either_order(tmp_path, order):
    neighbours = [(METAL1, 0, 1.3, 5, 1.46), (METAL1, 0, -0.5, 5, -0.34)]
    shapes = [(METAL1, 0, 0, 5, 1)] + neighbours[::order]
    assert wide_space(write(tmp_path / "both.gds", shapes), "Metal1", 0.30) == pytest.approx(0.3, abs=1e-3)
