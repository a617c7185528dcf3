# ---------------------------------------------------------------------------
# test_measure.py : coupler geometry read from a GDS file
# ---------------------------------------------------------------------------

import pathlib

import klayout.db as db
import pytest

from nilgai_shift.layout import measure


def write(path: pathlib.Path, strips=(11.46, 5.0, 37.46, 30.0), length=40.0, pitch=1.0,
          finger=0.5, cut=2.0, count=4, extra_strip=False) -> pathlib.Path:
    """A small CS-CPW: strips on 134/0, side-cut fingers on 50/0, in cell cpl."""
    width, spacing, gap, ground = strips
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cpl")
    top_metal, shield = layout.layer(134, 0), layout.layer(50, 0)
    edges = [spacing / 2, spacing / 2 + width, spacing / 2 + width + gap,
             spacing / 2 + width + gap + ground]
    for sign in (1, -1):
        for low, high in ((edges[0], edges[1]), (edges[2], edges[3])):
            y1, y2 = sorted((sign * low, sign * high))
            cell.shapes(top_metal).insert(db.DBox(0, y1, length, y2))
    if extra_strip:
        cell.shapes(top_metal).insert(db.DBox(0, 200, length, 210))
    middle = edges[1] + gap / 2
    for index in range(count):
        x = 1 + index * pitch
        for y1, y2 in ((-middle + cut / 2, middle - cut / 2), (middle + cut / 2, edges[3]),
                       (-edges[3], -middle - cut / 2)):
            cell.shapes(shield).insert(db.DBox(x, y1, x + finger, y2))
    layout.write(str(path))
    return path


def test_the_drawn_geometry_is_read_back(tmp_path):
    found = measure.coupler(write(tmp_path / "c.gds"), "cpl", "Metal4")
    assert found["strip_width"] == [11.46, 11.46]
    assert found["spacing"] == 5.0
    assert found["gap"] == [37.46, 37.46]
    assert found["ground_width"] == [30.0, 30.0]
    assert found["length"] == 40.0
    assert (found["finger_width"], found["finger_space"], found["fingers"]) == (0.5, 0.5, 4)
    assert found["cut_width"] == [2.0, 2.0]
    assert found["cut_centres"] == [-32.69, 32.69]


def test_a_wider_gap_is_read_as_drawn(tmp_path):
    found = measure.coupler(write(tmp_path / "c.gds", strips=(11.46, 5.0, 38.0, 30.0)), "cpl",
                            "Metal4")
    assert found["gap"] == [38.0, 38.0]


def test_a_fifth_strip_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="five|5 TopMetal2"):
        measure.coupler(write(tmp_path / "c.gds", extra_strip=True), "cpl", "Metal4")


def test_a_missing_shield_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="no Metal5"):
        measure.coupler(write(tmp_path / "c.gds"), "cpl", "Metal5")


def test_an_unknown_cell_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="no cell"):
        measure.coupler(write(tmp_path / "c.gds"), "other", "Metal4")


def test_a_garbled_file_is_refused(tmp_path):
    path = tmp_path / "c.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.coupler(path, "cpl", "Metal4")


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.coupler(tmp_path / "none.gds", "cpl", "Metal4")
