# ---------------------------------------------------------------------------
# measure.py : coupler geometry measured from a GDS file
# ---------------------------------------------------------------------------

import pathlib

import klayout.db as db

TOP_METAL2 = (134, 0)
SHIELDS    = {"Metal4": (50, 0), "Metal5": (67, 0)}


class MeasureError(Exception):
    pass


def _cell(gds: pathlib.Path, name: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MeasureError(f"{gds}: cannot read: {str(error).splitlines()[0]}") from error
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"{gds}: no cell {name}")
    return layout, cell


def _boxes(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> list[db.DBox]:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    boxes = []
    for polygon in region.each():
        if not polygon.is_box():
            raise MeasureError(f"{cell.name}: a {layer[0]}/{layer[1]} shape is not a rectangle")
        boxes.append(polygon.bbox().to_dtype(layout.dbu))
    return boxes


def coupler(gds: pathlib.Path, name: str, shield: str) -> dict:
    """Strip widths, spacing, gaps, length and shield fingers of a drawn CS-CPW, um.

    The four TopMetal2 rectangles are the strips, outermost the grounds; the
    shield pieces of the middle of the finger set give width, pitch and cuts.
    """
    if shield not in SHIELDS:
        raise MeasureError(f"shield {shield!r} is not one of {', '.join(SHIELDS)}")
    layout, cell = _cell(pathlib.Path(gds), name)
    strips = sorted(_boxes(layout, cell, TOP_METAL2), key=lambda box: box.bottom)
    if len(strips) != 4:
        raise MeasureError(f"{name}: {len(strips)} TopMetal2 strips, not four")
    lengths = {round(box.width(), 3) for box in strips}
    if len(lengths) != 1:
        raise MeasureError(f"{name}: the strips differ in length ({sorted(lengths)})")
    ground_low, signal_low, signal_high, ground_high = strips
    pieces = _boxes(layout, cell, SHIELDS[shield])
    if not pieces:
        raise MeasureError(f"{name}: no {shield} shield")

    # fingers by column, each column cut into pieces
    columns = {}
    for piece in pieces:
        columns.setdefault(round(piece.left, 3), []).append(piece)
    lefts = sorted(columns)
    middle = columns[lefts[len(lefts) // 2]]
    middle.sort(key=lambda box: box.bottom)
    widths = {round(piece.width(), 3) for piece in pieces}
    if len(widths) != 1 or len(lefts) < 2:
        raise MeasureError(f"{name}: shield fingers of unequal width or fewer than two")
    pitches = {round(b - a, 3) for a, b in zip(lefts, lefts[1:])}
    if len(pitches) != 1:
        raise MeasureError(f"{name}: shield fingers at unequal pitch ({sorted(pitches)})")
    cuts = [round(b.bottom - a.top, 3) for a, b in zip(middle, middle[1:])]
    finger_width, pitch = widths.pop(), pitches.pop()
    return {
        "strip_width":  [round(signal_low.height(), 3), round(signal_high.height(), 3)],
        "spacing":      round(signal_high.bottom - signal_low.top, 3),
        "gap":          [round(signal_low.bottom - ground_low.top, 3),
                         round(ground_high.bottom - signal_high.top, 3)],
        "ground_width": [round(ground_low.height(), 3), round(ground_high.height(), 3)],
        "length":       lengths.pop(),
        "finger_width": finger_width,
        "finger_space": round(pitch - finger_width, 3),
        "fingers":      len(lefts),
        "pieces":       len(middle),
        "cut_width":    cuts,
        "cut_centres":  [round((a.top + b.bottom) / 2, 3) for a, b in zip(middle, middle[1:])],
    }
