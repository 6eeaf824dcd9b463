"""Tests of the antenna run on reports and small layouts with known answers."""

import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import antenna  # noqa: E402

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)


def write_report(path, items):
    """Write a report database with one category a rule and the given item counts."""
    database = krdb.ReportDatabase("antenna")
    cell = database.create_cell("top")
    for rule, count in items:
        category = database.create_category(rule)
        for index in range(count):
            item = database.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(kdb.DBox(index, 0, index + 1, 1))
    database.save(str(path))
    return path


def write_gate(path, plate_um):
    """Write a gate of 0.5 by 0.5 um whose poly runs out onto a square field plate."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gate")
    shapes = [(ACTIV, -1.0, -0.25, 1.0, 0.25), (GATPOLY, -0.25, -1.0, 0.25, 3.0)]
    if plate_um:
        shapes.append((GATPOLY, -plate_um / 2, 3.0, plate_um / 2, 3.0 + plate_um))
    for layer, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def test_clean_report_counts_nothing(tmp_path):
    report = write_report(tmp_path / "clean.lyrdb", [("Ant.a", 0), ("Ant.b_Metal1", 0)])
    assert antenna.violations(report) == {"Ant.a": 0, "Ant.b_Metal1": 0}


@pytest.mark.parametrize("items", [
    [("Ant.a", 0), ("Ant.b_Metal4", 3), ("Ant.c", 1)],
    [("Ant.c", 1), ("Ant.b_Metal4", 3), ("Ant.a", 0)],
])
def test_report_counts_each_rule(tmp_path, items):
    report = write_report(tmp_path / "found.lyrdb", items)
    assert antenna.violations(report) == {"Ant.a": 0, "Ant.b_Metal4": 3, "Ant.c": 1}


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.violations(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><categories><category><name>Ant.a")
    with pytest.raises(antenna.AntennaError):
        antenna.violations(report)


def test_report_of_a_partial_run_fails(tmp_path):
    report = write_report(tmp_path / "partial.lyrdb", [("Ant.b_Metal1", 0)])
    with pytest.raises(antenna.AntennaError):
        antenna.violations(report)


def test_deck_flags_a_large_poly_plate(tmp_path):
    gds = write_gate(tmp_path / "gate.gds", plate_um=100.0)
    assert antenna.main([str(gds), "--work", str(tmp_path / "run")]) == 1
    counts = antenna.violations(tmp_path / "run" / "gate.lyrdb")
    assert counts["Ant.a"] >= 1


def test_deck_passes_a_short_gate(tmp_path):
    gds = write_gate(tmp_path / "gate.gds", plate_um=0)
    assert antenna.main([str(gds), "--work", str(tmp_path / "run")]) == 0


def test_deck_fails_on_a_missing_layout(tmp_path):
    assert antenna.main([str(tmp_path / "none.gds"), "--work", str(tmp_path / "run")]) == 2
