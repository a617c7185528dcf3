# ---------------------------------------------------------------------------
# test_picture.py : PNG pictures of GDS layouts
# ---------------------------------------------------------------------------

import time

import klayout.db as db
import pytest

from nilgai_shift.layout import picture

METAL1    = (8, 0)
METAL4    = (50, 0)
TOPMETAL2 = (134, 0)
TOP_TEXT  = (134, 25)


def write(path, boxes, labels=(), child_boxes=(), extra_tops=0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for gds, box in boxes:
        top.shapes(layout.layer(*gds)).insert(db.Box(*box))
    for gds, string, x, y in labels:
        top.shapes(layout.layer(*gds)).insert(db.Text(string, db.Trans(db.Vector(x, y))))
    if child_boxes:
        child = layout.create_cell("finger")
        for gds, box in child_boxes:
            child.shapes(layout.layer(*gds)).insert(db.Box(*box))
        child.shapes(layout.layer(*METAL1)).insert(db.Text("inner", db.Trans()))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(0, 0)),
                                    db.Vector(2000, 0), db.Vector(0, 0), 3, 1))
    for index in range(extra_tops):
        layout.create_cell(f"other{index}").shapes(layout.layer(*METAL1)).insert(
            db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


def test_rectangles_and_label(tmp_path):
    gds = write(tmp_path / "pad.gds",
                [(TOPMETAL2, (0, 0, 20000, 20000)), (METAL1, (0, 0, 5000, 1000)),
                 (METAL1, (4000, 0, 9000, 1000))],
                labels=[(TOP_TEXT, "rf", 10000, 10000)])
    png = tmp_path / "pad.png"
    summary = picture.render(gds, png, title="pad")
    assert png.stat().st_size > 0
    assert summary["cell"] == "top"
    assert summary["bbox_um"] == pytest.approx([0, 0, 20, 20])
    assert summary["layers"] == {"Metal1": 1, "TopMetal2": 1}
    assert summary["labels"] == 1


def test_subcell_is_flattened_and_its_labels_left_out(tmp_path):
    gds = write(tmp_path / "fingers.gds", [(METAL1, (-1000, -1000, 0, 0))],
                child_boxes=[(METAL4, (0, 0, 500, 8000))])
    summary = picture.render(gds, tmp_path / "fingers.png")
    assert summary["layers"] == {"Metal1": 1, "Metal4": 3}
    assert summary["labels"] == 0
    assert summary["bbox_um"] == pytest.approx([-1, -1, 4.5, 8])


def test_named_cell_among_two_tops(tmp_path):
    gds = write(tmp_path / "two.gds", [(METAL1, (0, 0, 1000, 1000))], extra_tops=1)
    png = tmp_path / "two.png"
    assert picture.main([str(gds), str(png), "--cell", "other0"]) == 0
    assert png.exists()


def test_two_thousand_fingers_render_quickly(tmp_path):
    boxes = [(METAL4, (x * 400, 0, x * 400 + 200, 10000)) for x in range(2000)]
    boxes += [(METAL1, (x * 2000, -3000, x * 2000 + 1000, -1000)) for x in range(300)]
    gds = write(tmp_path / "comb.gds", boxes)
    start = time.perf_counter()
    summary = picture.render(gds, tmp_path / "comb.png")
    assert time.perf_counter() - start < 10
    assert summary["layers"] == {"Metal1": 300, "Metal4": 2000}


def broken(tmp_path, kind):
    gds = tmp_path / f"{kind}.gds"
    if kind == "garbled":
        gds.write_bytes(bytes(range(256)) * 8)
    elif kind == "empty":
        write(gds, [])
    elif kind == "undrawn":
        write(gds, [(TOP_TEXT, (0, 0, 1000, 1000))])
    elif kind == "two_tops":
        write(gds, [(METAL1, (0, 0, 1000, 1000))], extra_tops=1)
    elif kind == "unknown_cell":
        write(gds, [(METAL1, (0, 0, 1000, 1000))])
    return gds


@pytest.mark.parametrize("kind, cell, reason", [
    ("missing",      None,      "no such file"),
    ("garbled",      None,      "cannot read"),
    ("unknown_cell", "nowhere", "no cell named nowhere"),
    ("two_tops",     None,      "2 top cells"),
    ("empty",        None,      "none of the drawn layers"),
    ("undrawn",      None,      "none of the drawn layers"),
])
def test_bad_input_fails_without_picture(tmp_path, capsys, kind, cell, reason):
    gds = broken(tmp_path, kind)
    png = tmp_path / "out.png"
    with pytest.raises(picture.PictureError, match=reason) as error:
        picture.render(gds, png, cell=cell)
    assert str(error.value).startswith(str(gds)) and "\n" not in str(error.value)

    command = [str(gds), str(png)] + (["--cell", cell] if cell else [])
    assert picture.main(command) == 1
    assert reason in capsys.readouterr().err
    assert list(tmp_path.glob("*.png*")) == []
