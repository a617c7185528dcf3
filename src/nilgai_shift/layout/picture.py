# ---------------------------------------------------------------------------
# picture.py : PNG picture of a GDS layout
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.colors import to_rgba
from matplotlib.patches import Patch, PathPatch
from matplotlib.path import Path

# Bottom to top, as sg13g2.lyp and layers_def.drc number them.
LAYERS = (
    # name         gds         colour     alpha  hatch
    ("Activ",      (1, 0),     "#2ca02c", 0.45,  None),
    ("GatPoly",    (5, 0),     "#d62728", 0.55,  None),
    ("PolyRes",    (128, 0),   "#8c564b", 0.55,  None),
    ("Metal1",     (8, 0),     "#1f77b4", 0.35,  None),
    ("Metal2",     (10, 0),    "#9467bd", 0.35,  None),
    ("Metal3",     (30, 0),    "#17becf", 0.35,  None),
    ("Metal4",     (50, 0),    "#e377c2", 0.35,  None),
    ("Metal5",     (67, 0),    "#bcbd22", 0.35,  None),
    ("MIM",        (36, 0),    "#ff7f0e", 0.40,  "xx"),
    ("TopMetal1",  (126, 0),   "#7f7f7f", 0.25,  "//"),
    ("TopMetal2",  (134, 0),   "#b8860b", 0.20,  "\\\\"),
)

TEXT_DATATYPE = 25
DPI           = 150
LONG_SIDE_IN  = 10.0
SHORT_SIDE_IN = 3.0
MARGIN        = 0.03


class PictureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _one_line(text: str) -> str:
    return " ".join(str(text).split())


def _read(gds: pathlib.Path) -> db.Layout:
    if not gds.exists():
        raise PictureError(f"{gds}: no such file")
    if not gds.is_file():
        raise PictureError(f"{gds}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except (RuntimeError, OSError) as error:
        raise PictureError(f"{gds}: cannot read: {_one_line(error)}") from error
    return layout


def _cell(layout: db.Layout, gds: pathlib.Path, name: str | None) -> db.Cell:
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise PictureError(f"{gds}: no cell named {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{gds}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise PictureError(f"{gds}: {len(tops)} top cells ({names}); name one with --cell")
    return tops[0]


def _path(region: db.Region, dbu: float) -> Path:
    """Every polygon of REGION, holes included, as one path in um."""
    points = []
    codes  = []
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for contour in contours:
            points.extend((point.x, point.y) for point in contour)
            points.append((contour[0].x, contour[0].y))
            codes.append(Path.MOVETO)
            codes.extend([Path.LINETO] * (len(contour) - 1))
            codes.append(Path.CLOSEPOLY)
    return Path(np.array(points, dtype=float) * dbu, codes)


def _shapes(layout: db.Layout, cell: db.Cell) -> list[tuple]:
    """Merged, flattened polygons of each drawn layer present under CELL."""
    drawn = []
    for name, (number, datatype), colour, alpha, hatch in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        drawn.append((name, (number, datatype), colour, alpha, hatch, region))
    return drawn


def _labels(layout: db.Layout, cell: db.Cell) -> list[tuple]:
    """Texts of CELL itself on the pin/text layers and on the drawn layers."""
    colours = {gds[0]: colour for _, gds, colour, _, _ in LAYERS}
    drawn   = {gds for _, gds, _, _, _ in LAYERS}
    labels  = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE and (info.layer, info.datatype) not in drawn:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            labels.append((text.string, text.x, text.y, colours.get(info.layer, "black")))
    return labels


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def _figure_size(width: float, height: float) -> tuple[float, float]:
    if width >= height:
        return LONG_SIDE_IN, max(SHORT_SIDE_IN, LONG_SIDE_IN * height / width)
    return max(SHORT_SIDE_IN, LONG_SIDE_IN * width / height), LONG_SIDE_IN


def _save(figure, png: pathlib.Path) -> None:
    """Write beside PNG first, so a failed save leaves no partial picture."""
    partial = png.with_name(png.name + ".partial")
    try:
        png.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(partial, format="png", dpi=DPI, bbox_inches="tight")
        os.replace(partial, png)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise PictureError(f"{png}: cannot write: {_one_line(error)}") from error
    finally:
        plt.close(figure)


def render(gds: pathlib.Path, png: pathlib.Path, cell: str | None = None,
           title: str | None = None) -> dict:
    """Draw CELL of GDS, flattened, into PNG; return what was drawn.

    Layer counts are of merged polygons, which is what the picture shows.
    """
    gds    = pathlib.Path(gds)
    png    = pathlib.Path(png)
    layout = _read(gds)
    chosen = _cell(layout, gds, cell)
    drawn  = _shapes(layout, chosen)
    if not drawn:
        raise PictureError(f"{gds}: cell {chosen.name} has none of the drawn layers")
    labels = _labels(layout, chosen)

    # extent
    box = chosen.dbbox()
    width, height = box.width(), box.height()
    area_mm2 = width * height * 1e-6
    pad = MARGIN * max(width, height)

    # layers bottom to top
    figure, axis = plt.subplots(figsize=_figure_size(width, height))
    handles = []
    for order, (name, (number, datatype), colour, alpha, hatch, region) in enumerate(drawn):
        face = to_rgba(colour, alpha)
        axis.add_patch(PathPatch(_path(region, layout.dbu), facecolor=face, edgecolor=colour,
                                 linewidth=0.5, hatch=hatch, zorder=order + 1))
        handles.append(Patch(facecolor=face, edgecolor=colour, hatch=hatch,
                             label=f"{name} {number}/{datatype}"))

    # labels of the cell itself
    for string, x, y, colour in labels:
        axis.plot(x, y, "o", color=colour, markersize=3, zorder=len(drawn) + 1)
        axis.annotate(string, (x, y), xytext=(3, 3), textcoords="offset points",
                      fontsize=8, zorder=len(drawn) + 2,
                      bbox={"boxstyle": "round,pad=0.15", "facecolor": "white",
                            "edgecolor": colour, "linewidth": 0.8, "alpha": 0.85})

    axis.set_xlim(box.left - pad, box.right + pad)
    axis.set_ylim(box.bottom - pad, box.top + pad)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.grid(color="0.9", linewidth=0.5, zorder=0)
    axis.set_axisbelow(True)
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    heading = f"{chosen.name}: {width:.2f} x {height:.2f} um, {area_mm2:.4g} mm2"
    axis.set_title(heading if title is None else f"{title}\n{heading}", fontsize=10)
    _save(figure, png)

    return {
        "cell":    chosen.name,
        "bbox_um": [round(value, 6) for value in (box.left, box.bottom, box.right, box.top)],
        "layers":  {name: region.count() for name, _, _, _, _, region in drawn},
        "labels":  len(labels),
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nilgai_shift.layout.picture")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell")
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    try:
        summary = render(args.gds, args.png, cell=args.cell, title=args.title)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    box = summary["bbox_um"]
    print(f"picture: {args.png}: {summary['cell']}, {box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um, "
          f"{sum(summary['layers'].values())} polygons on {len(summary['layers'])} layers, "
          f"{summary['labels']} labels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
