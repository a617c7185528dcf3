# ---------------------------------------------------------------------------
# rtps60.py : Magic Tcl emitter of the whole phase shifter
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import pathlib

import klayout.db as db

from nilgai_shift import magic
from nilgai_shift.lines import cold_end, cscpw, meander, models
from nilgai_shift.lines import stack as stacks
from nilgai_shift.layout import rtps_load
from nilgai_shift.layout.rtps_load import METALS, VIA_INSET, LayoutError
from nilgai_shift.layout.tcl import Script, snap

Rect = magic.Rect

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

PITCH          = 30.0    # centre to centre of parallel line runs
OBT_PITCH      = 20.0    # OBT runs: four in the depth of three at PITCH
PAD_LENGTH     = 24.0    # loaded strip beyond the coupler, where its branches meet
RISER_OFFSET   = 12.0    # centre of the riser that crosses the port path, from the coupler end
BAND_CLEAR     = 20.0    # first run of a band, beyond the coupler's ground edge
PORT_TURN      = 32.0    # port path turns away from the coupler here, beyond its end
PORT_DROP      = 20.0    # port path's DC block sits this far inside the ground edge
UNDERPASS      = 24.0    # TopMetal1 of the port path under the crossing riser
UNDERPASS_TOP  = 4.0     # TopMetal2 kept on the strip before the underpass
UNDERPASS_BACK = 19.0    # TopMetal2 resumes here after the underpass
NECK_CLEAR     = 1.0     # full-width TopMetal1 beyond each TopMetal2 end
CROSSING_OVERLAP = 16.0  # um2 of TopMetal1 under each crossing line
LANDING        = 8.0     # line end on a device or a reserved core
BLOCK_GAP      = 2.0     # landing to capacitor plate
RESISTOR_GAP   = 4.0     # landing to resistor body, the via bar between them
POST           = 6.0     # ground via stack beside a device
TAB            = 12.0    # ground tab on the coupler's outer edge
TAB_POST       = 10.0    # its via stack to the Metal1 plane
FENCE_PITCH    = 50.0    # largest pitch of the ground tabs along the coupler
CORE_WIDTH     = 300.0   # area kept for obt_core, between the OBT landings
CORE_HEIGHT    = 67.0
PLANE_REACH    = 13.0    # Metal1 plane beyond each line centre
DEVICE_CLEAR   = 1.0     # Metal1 plane kept off the loads and resistors
LEAD           = 2.0     # Metal2 lead of a DC port out of its device
FEED_TAP       = 3.0     # via stack from a stub resistor's far end to the feed node
FEED_WIDTH     = 3.0     # feed node on TopMetal1 along the cell's top edge
FEED_STRAP     = 5.0     # TopMetal2 over it, from the cell's top edge down
EDGE           = 2.0     # margin of the port paths at the cell edge

# Perforation of the Metal1 plane: no 30 um square stays whole (Slt.c)
SLOT           = (3.0, 3.0)
SLOT_PITCH     = 12.0
SLOT_MARGIN    = 2.0

DBU            = 0.001
DEVICE_NAMES   = ("dc_block", "stub_capacitor", "stub_resistor")
COUPLER_CELL   = "rtps60_coupler"


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def _rect(x1: float, y1: float, x2: float, y2: float) -> Rect:
    return Rect(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def _grow(area: Rect, margin: float) -> Rect:
    return _rect(area.x1 - margin, area.y1 - margin, area.x2 + margin, area.y2 + margin)


def _moved(area: Rect, x: float, y: float) -> Rect:
    return _rect(area.x1 + x, area.y1 + y, area.x2 + x, area.y2 + y)


def _overlap(a: Rect, b: Rect) -> bool:
    return a.x1 < b.x2 - 1e-9 and b.x1 < a.x2 - 1e-9 and a.y1 < b.y2 - 1e-9 and b.y1 < a.y2 - 1e-9


def segment(p: tuple, q: tuple, width: float) -> Rect:
    """An axis-parallel segment as a rectangle, ends grown by half the width."""
    if abs(p[0] - q[0]) > 1e-9 and abs(p[1] - q[1]) > 1e-9:
        raise LayoutError(f"rtps60: segment {p} to {q} is not axis-parallel")
    half = width / 2
    return _rect(min(p[0], q[0]) - half, min(p[1], q[1]) - half,
                 max(p[0], q[0]) + half, max(p[1], q[1]) + half)


def path_rects(points: list[tuple], width: float) -> list[Rect]:
    """A path's segments, grown at the corners only, so that it ends where it is told."""
    rects = []
    last = len(points) - 2
    for index, (p, q) in enumerate(zip(points, points[1:])):
        area = segment(p, q, width)
        horizontal = abs(p[1] - q[1]) < 1e-9
        low, high = (p, q) if (p[0] + p[1]) <= (q[0] + q[1]) else (q, p)
        cut_low = (index == 0 and low is p) or (index == last and low is q)
        cut_high = (index == 0 and high is p) or (index == last and high is q)
        if horizontal:
            area = _rect(low[0] if cut_low else area.x1, area.y1,
                         high[0] if cut_high else area.x2, area.y2)
        else:
            area = _rect(area.x1, low[1] if cut_low else area.y1,
                         area.x2, high[1] if cut_high else area.y2)
        rects.append(area)
    return rects


def path_length(points: list[tuple]) -> float:
    return sum(abs(q[0] - p[0]) + abs(q[1] - p[1]) for p, q in zip(points, points[1:]))


@dataclasses.dataclass(frozen=True)
class Frame:
    """The right end as drawn, or the left end as its turn by 180 deg about the centre."""
    centre: float
    turned: bool

    def point(self, p: tuple) -> tuple:
        return (snap(2 * self.centre - p[0]), snap(-p[1])) if self.turned else (snap(p[0]), snap(p[1]))

    def rect(self, area: Rect) -> Rect:
        if not self.turned:
            return area
        return _rect(2 * self.centre - area.x2, -area.y2, 2 * self.centre - area.x1, -area.y1)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Line:
    name:   str
    net:    str
    width:  float
    points: list
    target: float
    pitch:  float = PITCH

    @property
    def length(self) -> float:
        return path_length(self.points)


@dataclasses.dataclass
class Plan:
    paint:  list = dataclasses.field(default_factory=list)    # (layer, Rect)
    vias:   list = dataclasses.field(default_factory=list)    # (bottom, top, Rect)
    labels: list = dataclasses.field(default_factory=list)    # (text, layer, Rect, port or None)
    places: list = dataclasses.field(default_factory=list)    # (cell, x, y, orientation, name)
    lines:  dict = dataclasses.field(default_factory=dict)    # name -> Line
    parts:  dict = dataclasses.field(default_factory=dict)    # name -> Rect
    keep:   list = dataclasses.field(default_factory=list)    # Rects kept free of the Metal1 plane
    plane:  list = dataclasses.field(default_factory=list)    # Rects of the Metal1 plane, before cuts
    posts:  list = dataclasses.field(default_factory=list)    # ground stacks that reach Metal1
    grounds: dict = dataclasses.field(default_factory=dict)   # coupler ground side -> its stacks
    coupler: list = dataclasses.field(default_factory=list)   # (layer, Rect) of the coupler cell
    coupler_labels: list = dataclasses.field(default_factory=list)  # (text, layer, Rect)
    nets:   list = dataclasses.field(default_factory=list)    # (net, layer, Rect) of known nets
    feed_taps: list = dataclasses.field(default_factory=list) # stub resistor ends on TopMetal1
    feed_paths: dict = dataclasses.field(default_factory=dict) # stub -> metal from strip to pin
    folds:  dict = dataclasses.field(default_factory=dict)    # folded line -> how its length was taken

    def add(self, layer: str, area: Rect, net: str | None = None) -> None:
        self.paint.append((layer, area))
        if net is not None:
            self.nets.append((net, layer, area))

    def line(self, line: Line) -> None:
        self.lines[line.name] = line
        for area in path_rects(line.points, line.width):
            self.add("metal7", area, line.net)
        for p, q in zip(line.points, line.points[1:]):
            self.plane.append(segment(p, q, 2 * PLANE_REACH))

    def stack(self, area: Rect, bottom: str, top: str) -> None:
        self.vias.append((bottom, top, area))
        if bottom == "metal1":
            self.posts.append(area)

    def drawn_bounds(self) -> Rect:
        """Outline of the metal and devices, which the Metal1 plane stays inside."""
        shapes = ([area for _, area in self.paint + self.coupler]
                  + [area for _, _, area in self.vias]
                  + [area for name, area in self.parts.items() if name != "obt_core"])
        return magic.bounds(shapes)

    def bounds(self) -> Rect:
        shapes = ([area for _, area in self.paint + self.coupler]
                  + [area for _, _, area in self.vias] + list(self.parts.values()))
        return magic.bounds(shapes)


@dataclasses.dataclass(frozen=True)
class Devices:
    """Drawn extents of the cells that the phase shifter places, in their own frames."""
    load:          Rect                 # rtps_load outline
    load_pins:     dict                 # pin -> (layer, Rect) of rtps_load
    capacitor:     str                  # cell names
    stub_capacitor: str
    resistor:      str
    plate:         Rect                 # capacitor bottom plate (metal5)
    contact:       Rect                 # capacitor top-plate contact
    stub_plate:    Rect
    stub_contact:  Rect
    resistor_body: Rect
    resistor_low:  Rect                 # resistor landings (metal2)
    resistor_high: Rect


# ---------------------------------------------------------------------------
# Kit rules before Magic
# ---------------------------------------------------------------------------

def rule_faults(sizing: dict, rules: dict[str, float]) -> list[str]:
    """Kit width and spacing rules that the sized geometry breaks, one line each."""
    geometry = coupler_geometry(sizing)
    faults = cscpw.rule_faults(geometry, rules)
    for name, line in sizing["lines"].items():
        if not isinstance(line, dict) or "width_um" not in line:
            continue
        width = line["width_um"]
        if width < rules["TM2_a"] - 1e-9:
            faults.append(f"{name} width {width:g} um is below {rules['TM2_a']:g} um (TM2.a)")
        if width > 2 * PLANE_REACH - 2 * rules["TM2_b"]:
            faults.append(f"{name} width {width:g} um does not fit the {2 * PLANE_REACH:g} um "
                          f"plane band")
        if name != "series_line" and CROSSING_OVERLAP / width < rules["TM1_a"] - 1e-9:
            faults.append(f"{name} width {width:g} um leaves a {CROSSING_OVERLAP / width:.2f} um "
                          f"underpass, below {rules['TM1_a']:g} um (TM1.a)")
        pitch = OBT_PITCH if name == "obt_line" else PITCH
        if pitch - width < rules["TM2_bR"] - 1e-9:
            faults.append(f"{name} runs {pitch - width:g} um apart at its {pitch:g} um pitch, "
                          f"below {rules['TM2_bR']:g} um (TM2.bR)")
    return faults


def slit_faults(areas: list[Rect], layer: str, widest: float) -> list[str]:
    """Places where a whole square of WIDEST um fits in the layer, which the kit's
    slit rule forbids. Square erosion, as the kit's deck sizes Manhattan shapes."""
    region = db.Region()
    for area in areas:
        region.insert(db.Box(round(area.x1 / DBU), round(area.y1 / DBU),
                             round(area.x2 / DBU), round(area.y2 / DBU)))
    region.merge()
    inner = region.sized(-round(widest / 2 / DBU) + 1)
    faults = []
    for polygon in inner.each():
        box = polygon.bbox()
        faults.append(f"{layer}: a {widest:g} um square fits at ({box.center().x * DBU:.2f}, "
                      f"{box.center().y * DBU:.2f}) (Slt.c)")
    return faults


# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

def coupler_geometry(sizing: dict) -> cscpw.Geometry:
    return cscpw.Geometry(**sizing["coupler"]["geometry"])


def edge(geometry: cscpw.Geometry) -> float:
    return geometry.spacing / 2 + geometry.strip_width + geometry.gap + geometry.ground_width


def draw_coupler(plan: Plan, geometry: cscpw.Geometry) -> None:
    """Strips and grounds on TopMetal2 over TopMetal1, and the floating shield."""
    length, outer = geometry.length, edge(geometry)
    inner = geometry.spacing / 2
    strips = {"rf_a": _rect(0, inner, length, inner + geometry.strip_width),
              "rf_b": _rect(0, -inner - geometry.strip_width, length, -inner)}
    grounds = [_rect(0, outer - geometry.ground_width, length, outer),
               _rect(0, -outer, length, -outer + geometry.ground_width)]
    for net, area in list(strips.items()) + [("gnd", area) for area in grounds]:
        for layer in ("metal6", "metal7"):
            plan.coupler.append((layer, area))
            plan.nets.append((net, layer, area))
        plan.coupler.append(("via6", _shrink(area, VIA_INSET["via6"])))
    for net, area in list(strips.items()) + [("gnd", area) for area in grounds]:
        middle = _rect(length / 2 - 2, area.y1, length / 2 + 2, area.y2)
        plan.coupler_labels.append((net, "metal7", middle))
    plan.parts["coupler"] = _rect(0, -outer, length, outer)
    plan.keep.append(plan.parts["coupler"])

    # A fence of ground tabs along each outer edge ties the ground strips to a
    # Metal1 strip beneath them, so that the coupler's return does not run to
    # its corners alone.
    count = math.ceil((length - TAB) / FENCE_PITCH) + 1
    step = (length - TAB) / (count - 1)
    for sign in (1, -1):
        plan.plane.append(_rect(0, sign * outer, length, sign * (outer + TAB)))
    for x in (snap(index * step) for index in range(count)):
        for sign in (1, -1):
            tab = _rect(x, sign * outer, x + TAB, sign * (outer + TAB))
            for layer in ("metal6", "metal7"):
                plan.add(layer, tab, "gnd")
            plan.add("via6", _shrink(tab, VIA_INSET["via6"]))
            middle = tab.centre
            post = _rect(middle[0] - TAB_POST / 2, middle[1] - TAB_POST / 2,
                         middle[0] + TAB_POST / 2, middle[1] + TAB_POST / 2)
            plan.stack(post, "metal1", "metal6")
            plan.grounds.setdefault(sign, []).append(post)
            plan.plane.append(tab)

    # shield fingers, cut in the middle of each gap
    if geometry.cut != "side":
        raise LayoutError(f"rtps60: the emitter draws the side cut only, not {geometry.cut!r}")
    layer = geometry.shield.lower()
    if layer not in METALS:
        raise LayoutError(f"rtps60: shield layer {geometry.shield} is not a Magic metal")
    middle = inner + geometry.strip_width + geometry.gap / 2
    half = geometry.cut_width / 2
    pieces = [(-middle + half, middle - half), (middle + half, outer), (-outer, -middle - half)]
    count = int(math.floor((length - geometry.finger_width) / geometry.pitch + 1e-9)) + 1
    start = (length - (count - 1) * geometry.pitch - geometry.finger_width) / 2
    for index in range(count):
        x = start + index * geometry.pitch
        for y1, y2 in pieces:
            plan.coupler.append((layer, _rect(x, y1, x + geometry.finger_width, y2)))
    plan.parts["shield"] = _rect(start, -outer, start + (count - 1) * geometry.pitch
                                 + geometry.finger_width, outer)


def _shrink(area: Rect, margin: float) -> Rect:
    return _rect(area.x1 + margin, area.y1 + margin, area.x2 - margin, area.y2 - margin)


def four_runs(start: tuple, outward: int, band_y: float, inner_x: float, length: float,
              outer_limit: float, name: str) -> list[tuple]:
    """Riser from START to the band, then four runs at OBT_PITCH: out, in to INNER_X,
    out again and in to INNER_X.

    Both outer turns sit at one x, placed so that the path has LENGTH exactly. The
    first run is at least one pitch long, so that its turn clears the riser as the
    runs clear each other.
    """
    x0, y0 = start
    riser = abs(band_y - y0)
    turn = (length - riser - 3 * OBT_PITCH + x0 + 3 * inner_x) / 4
    if x0 <= inner_x or turn < x0 + OBT_PITCH - 1e-9:
        least = riser + 7 * OBT_PITCH + 3 * (x0 - inner_x)
        raise LayoutError(f"rtps60: {name} of {length:g} um is too short for its path "
                          f"({least:g} um with a first run of one pitch)")
    if turn > outer_limit + 1e-9:
        raise LayoutError(f"rtps60: {name} of {length:g} um needs a run to x = {turn:.2f} um, "
                          f"beyond the {outer_limit:.2f} um the floorplan allows")
    levels = [band_y + outward * index * OBT_PITCH for index in range(4)]
    return [(x0, y0), (x0, levels[0]), (turn, levels[0]), (turn, levels[1]),
            (inner_x, levels[1]), (inner_x, levels[2]), (turn, levels[2]), (turn, levels[3]),
            (inner_x, levels[3])]


def two_runs(start: tuple, outward: int, band_y: float, end_x: float, length: float,
             inner_limit: float, name: str) -> list[tuple]:
    """Riser from START to the band, a run in and a run back out to END_X.

    The turn between the runs is placed so that the path has LENGTH exactly. Where
    it would pass INNER_LIMIT, the turn stops there and the run back goes out past
    END_X by the length left, at most one pitch.
    """
    x0, y0 = start
    riser = abs(band_y - y0)
    turn = (x0 + end_x + riser + PITCH - length) / 2
    if turn > x0 - PITCH:
        raise LayoutError(f"rtps60: {name} of {length:g} um is too short for its path "
                          f"({riser + PITCH + end_x - x0 + 2 * PITCH:g} um with the least runs)")
    if turn < inner_limit - 1e-9:
        beyond = 2 * (inner_limit - turn)
        if beyond > PITCH:
            raise LayoutError(f"rtps60: {name} of {length:g} um needs a turn at x = {turn:.2f} um, "
                              f"beyond the {inner_limit:.2f} um the floorplan allows")
        turn, end_x = inner_limit, end_x + beyond
    second = band_y + outward * PITCH
    return [(x0, y0), (x0, band_y), (turn, band_y), (turn, second), (end_x, second)]


def route(kind: str, start: tuple, outward: int, band_y: float, length: float, name: str,
          limits: dict) -> list[tuple]:
    if kind == "stub":
        return two_runs(start, outward, band_y, limits["stub_end"], length,
                        limits["stub_inner"], name)
    return four_runs(start, outward, band_y, limits["core_inner"], length, limits["outer"], name)


def longest_route(kind: str, start: tuple, outward: int, band_y: float, name: str,
                  limits: dict, shortest: float) -> float:
    """The longest length, to 1 nm, that route() draws within the floorplan's limits.

    A stub's run back may pass its end only as far as its SHORTEST length needs,
    because a run further out moves its cold-end block out and widens the cell.
    """
    end = route(kind, start, outward, band_y, shortest, name, limits)[-1][0]

    def fits(length):
        try:
            points = route(kind, start, outward, band_y, length, name, limits)
        except LayoutError:
            return False
        return kind != "stub" or points[-1][0] <= end + 1e-9

    lo, hi = shortest, 2 * shortest
    if fits(hi):
        raise LayoutError(f"rtps60: {name} fits at twice its sized length; the floorplan "
                          f"limits are not holding it")
    while hi - lo > 1e-3:
        middle = (lo + hi) / 2
        lo, hi = (middle, hi) if fits(middle) else (lo, middle)
    return lo


def folded_length(plan: Plan, sizing: dict, kind: str, start: tuple, outward: int,
                  band_y: float, name: str, limits: dict, record: dict) -> float:
    """The length at which a folded line is drawn.

    Neighbouring runs of a fold carry opposite currents, so their coupling makes
    the drawn line electrically shorter than a straight one of the same length.
    The line is drawn at the length whose path, runs coupled (meander.Fold), has
    the sized straight line's input susceptance at the design frequency with both
    far ends shorted (meander.equivalent_length), never shorter than sized. A feed
    stub whose band cannot hold that length is drawn at the longest the band holds
    (longest_route), and the plan says so; an OBT line that does not fit is refused.
    """
    sized = record["length_um"]
    line = dataclasses.replace(models.single_from(record["per_unit_length"]), length_m=sized * 1e-6)
    stack = stacks.load(sizing["design"]["kit"])
    section = meander.CrossSection(record["width_um"], stack, record["strip"], record["plane"])
    pitch = OBT_PITCH if kind == "obt" else PITCH
    longest = longest_route(kind, start, outward, band_y, name, limits, sized)

    def path(length):
        return route(kind, start, outward, band_y, length, name, limits)

    try:
        if longest - sized < 1e-3:
            raise meander.MeanderError("its band holds no more than its sized length")
        length = meander.equivalent_length(path, line, section, models.REACH_PITCHES * pitch,
                                           line.frequency_hz, sized, longest)
        rule = "equivalent"
    except meander.MeanderError as error:
        if kind != "stub":
            raise LayoutError(f"rtps60: {name}: {error}") from error
        length, rule = longest, "held at the longest its band holds"
    fold = meander.Fold(path(length), line, section, models.REACH_PITCHES * pitch)
    target = 1 / meander.straight_input_impedance(line, sized, line.frequency_hz)
    plan.folds[name] = {"rule": rule, "sized_um": round(sized, 3), "drawn_um": round(length, 3),
                        "longest_um": round(longest, 3),
                        "susceptance_ms": round((1 / fold.input_impedance(line.frequency_hz)).imag
                                                * 1e3, 4),
                        "straight_susceptance_ms": round(target.imag * 1e3, 4)}
    return length


def draw_end(plan: Plan, sizing: dict, devices: Devices, frame: Frame, names: dict) -> None:
    """One loaded end of the coupler, drawn in the right end's frame.

    NAMES gives the nets and lines of this end: the strip net, the port, the line
    that rises freely from the pad and the one that crosses the port path.
    """
    geometry = coupler_geometry(sizing)
    lines = sizing["lines"]
    length, outer = geometry.length, edge(geometry)
    inner, width = geometry.spacing / 2, geometry.strip_width
    centre_y = inner + width / 2
    end = length + PAD_LENGTH

    def add(layer, area, net=None):
        plan.add(layer, frame.rect(area), net)

    def line(name, net, line_width, points, target):
        pitch = OBT_PITCH if names["kinds"].get(name) == "obt" else PITCH
        plan.line(Line(name, net, line_width, [frame.point(p) for p in points], target, pitch))

    # junction pad on the loaded strip
    pad = _rect(length, inner, end, inner + width)
    add("metal7", pad, names["net"])
    plan.plane.append(frame.rect(_grow(pad, PLANE_REACH - width / 2)))
    plan.parts[f"pad_{names['side']}"] = frame.rect(pad)
    plan.labels.append((names["net"], "metal7",
                        frame.rect(_rect(length + 1, inner + 1, length + 3, inner + width - 1)), None))

    # series line and load
    series = lines["series_line"]
    series_end = end + series["length_um"]
    line(f"series_line_{names['side']}", names["net"], series["width_um"],
         [(end, centre_y), (series_end, centre_y)], series["length_um"])
    _, rf = devices.load_pins["rf"]
    load_x, load_y = snap(series_end - rf.x1), snap(centre_y - rf.centre[1])
    outline = _moved(devices.load, load_x, load_y)
    anchor = frame.point((load_x, load_y))
    plan.places.append(("rtps_load", anchor[0], anchor[1], "180" if frame.turned else "0",
                        f"load_{names['side']}"))
    plan.parts[f"load_{names['side']}"] = frame.rect(outline)
    plan.keep.append(frame.rect(_grow(outline, DEVICE_CLEAR)))

    # load ground: the bottom plate strap down to a stack on the plane
    _, ground = devices.load_pins["gnd"]
    ground = _moved(ground, load_x, load_y)
    drop = _rect(ground.x1, outline.y1 - DEVICE_CLEAR - POST, ground.x1 + POST, ground.y2)
    add("metal5", drop)
    post = _rect(ground.x1, outline.y1 - DEVICE_CLEAR - POST, ground.x1 + POST,
                 outline.y1 - DEVICE_CLEAR)
    plan.stack(frame.rect(post), "metal1", "metal5")
    plan.plane.append(frame.rect(_grow(post, PLANE_REACH - POST / 2)))
    plan.plane.append(frame.rect(_rect(series_end - 2 * PLANE_REACH, post.y1, post.x2, centre_y)))
    add("metal7", _moved(rf, load_x, load_y), names["net"])

    # control pin, brought out above the load
    _, control = devices.load_pins["vctrl"]
    control = _moved(control, load_x, load_y)
    lead = _rect(control.x1, control.y1, control.x2, outline.y2 + LEAD)
    add("metal2", lead)
    plan.labels.append(("vctrl", "metal2", frame.rect(_rect(lead.x1, outline.y2, lead.x2,
                                                            lead.y2)), 3))

    # line that rises freely from the pad, away from the port path
    free = lines[names["free"]]
    free_x = end - free["width_um"] / 2
    band = outer + BAND_CLEAR
    free_kind = names["kinds"][names["free_name"]]
    free_length = folded_length(plan, sizing, free_kind, (free_x, inner + width), 1, band,
                                names["free_name"], names["limits"], free)
    free_points = route(free_kind, (free_x, inner + width), 1, band, free_length,
                        names["free_name"], names["limits"])
    line(names["free_name"], names["net"], free["width_um"], free_points, free["length_um"])

    # line that crosses the port path, over its TopMetal1 underpass
    cross = lines[names["cross"]]
    cross_kind = names["kinds"][names["cross_name"]]
    cross_length = folded_length(plan, sizing, cross_kind, (length + RISER_OFFSET, inner), -1,
                                 -band, names["cross_name"], names["limits"], cross)
    cross_points = route(cross_kind, (length + RISER_OFFSET, inner), -1, -band, cross_length,
                         names["cross_name"], names["limits"])
    line(names["cross_name"], names["net"], cross["width_um"], cross_points, cross["length_um"])

    for name, points in ((names["free_name"], free_points), (names["cross_name"], cross_points)):
        kind = names["kinds"][name]
        if kind == "stub":
            cold_block(plan, devices, frame, name, points[-1], points[-2], names["net"])
        else:
            tip = points[-1]
            landing = _rect(tip[0] - LANDING, tip[1] - LANDING / 2, tip[0], tip[1] + LANDING / 2)
            add("metal7", landing, names["net"])
            plan.parts[f"{name}_landing"] = frame.rect(landing)

    # port path: under the crossing riser, away from the pad, to the DC block. The
    # TopMetal1 under the crossing narrows so that both ends' crossings overlap by
    # the same area, whichever line crosses.
    low = _rect(length, -inner - width, length + UNDERPASS, -inner)
    neck = CROSSING_OVERLAP / cross["width_um"]
    neck_x1, neck_x2 = length + UNDERPASS_TOP + NECK_CLEAR, length + UNDERPASS_BACK - NECK_CLEAR
    for x1, x2 in ((low.x1, neck_x1), (neck_x2, low.x2)):
        add("metal6", _rect(x1, low.y1, x2, low.y2), names["other"])
    add("metal6", _rect(neck_x1, -centre_y - neck / 2, neck_x2, -centre_y + neck / 2),
        names["other"])
    add("metal7", _rect(length, low.y1, length + UNDERPASS_TOP, low.y2), names["other"])
    back = _rect(length + UNDERPASS_BACK, low.y1, length + PORT_TURN + width, low.y2)
    add("metal7", back, names["other"])
    add("via6", _shrink(_rect(length + UNDERPASS_BACK, low.y1, length + UNDERPASS, low.y2),
                        VIA_INSET["via6"]))
    block_y = -(outer - PORT_DROP)
    turn_x = length + PORT_TURN + width / 2
    port_points = [(length + UNDERPASS_BACK, -centre_y), (turn_x, -centre_y), (turn_x, block_y)]
    for area in path_rects(port_points, width):
        add("metal7", area, names["other"])
    for p, q in zip(port_points, port_points[1:]):
        plan.plane.append(frame.rect(segment(p, q, 2 * PLANE_REACH)))
    plan.plane.append(frame.rect(_grow(low, PLANE_REACH - width / 2)))
    plan.parts[f"underpass_{names['side']}"] = frame.rect(low)

    # DC block: top plate on the strip side, bottom plate to the port
    landing = _rect(turn_x - width / 2, block_y - LANDING / 2 - width / 2,
                    turn_x + width / 2 + LANDING, block_y + width / 2)
    add("metal7", landing, names["other"])
    add("metal6", landing, names["other"])
    add("via6", _shrink(landing, VIA_INSET["via6"]))
    cap_x = snap(landing.x2 + BLOCK_GAP - devices.plate.x1)
    cap_y = snap(block_y)
    anchor = frame.point((cap_x, cap_y))
    plan.places.append((devices.capacitor, anchor[0], anchor[1], "0", f"dc_{names['side']}"))
    plate = _moved(devices.plate, cap_x, cap_y)
    contact = _moved(devices.contact, cap_x, cap_y)
    add("metal6", _rect(landing.x2 - 1, contact.y1, contact.x2, contact.y2), names["other"])
    out = _rect(plate.x2 - 1, block_y - width / 2, plate.x2 + LANDING, block_y + width / 2)
    add("metal5", out)
    stack_area = _rect(plate.x2 + 1, out.y1, out.x2, out.y2)
    plan.stack(frame.rect(stack_area), "metal5", "metal7")
    port_end = names["port_x"]
    add("metal7", _rect(stack_area.x1, out.y1, port_end, out.y2), names["port"])
    plan.plane.append(frame.rect(_rect(landing.x1 - 2, block_y - PLANE_REACH, port_end,
                                       block_y + PLANE_REACH)))
    plan.labels.append((names["port"], "metal7",
                        frame.rect(_rect(port_end - EDGE, out.y1, port_end, out.y2)),
                        names["port_index"]))
    plan.parts[f"dc_block_{names['side']}"] = frame.rect(_rect(landing.x1, plate.y1, out.x2,
                                                               plate.y2))


def cold_block(plan: Plan, devices: Devices, frame: Frame, name: str, tip: tuple,
               before: tuple, net: str) -> None:
    """Stub end: landing, capacitor to ground beyond it, resistor to vdd outward of it."""
    direction = -1 if tip[0] < before[0] else 1
    outward = 1 if tip[1] > 0 else -1

    def add(layer, area, net=None):
        plan.add(layer, frame.rect(area), net)

    landing = _rect(tip[0], tip[1] - LANDING / 2, tip[0] + direction * LANDING,
                    tip[1] + LANDING / 2)
    plan.stack(frame.rect(landing), "metal2", "metal7")

    # capacitor beyond the landing, top plate strapped on TopMetal1
    plate_edge = landing.x2 if direction > 0 else landing.x1
    reach = devices.stub_plate.x1 if direction > 0 else devices.stub_plate.x2
    cap_x = snap(plate_edge + direction * BLOCK_GAP - reach)
    cap_y = snap(tip[1])
    anchor = frame.point((cap_x, cap_y))
    plan.places.append((devices.stub_capacitor, anchor[0], anchor[1], "0", f"{name}_cap"))
    plate = _moved(devices.stub_plate, cap_x, cap_y)
    contact = _moved(devices.stub_contact, cap_x, cap_y)
    strap = _rect(landing.x1 if direction > 0 else landing.x2, contact.y1,
                  contact.x2 if direction > 0 else contact.x1, contact.y2)
    add("metal6", _rect(min(strap.x1, strap.x2), landing.y1, max(strap.x1, strap.x2),
                        landing.y2), net)
    add("metal6", contact, net)
    plan.nets.append((net, "metal7", frame.rect(landing)))

    # bottom plate to a ground stack on the coupler's side of the capacitor
    tab_y = plate.y1 if outward > 0 else plate.y2
    tab = _rect(plate.centre[0] - POST / 2, tab_y + outward, plate.centre[0] + POST / 2,
                tab_y - outward * (DEVICE_CLEAR + POST))
    add("metal5", tab)
    post = _rect(tab.x1, tab_y - outward * DEVICE_CLEAR, tab.x2,
                 tab_y - outward * (DEVICE_CLEAR + POST))
    plan.stack(frame.rect(post), "metal1", "metal5")

    # resistor outward of the landing, its outer edge over the landing's, so that a
    # wide one reaches back over the stub's last run and clears the capacitor
    body = devices.resistor_body
    low, high = devices.resistor_low, devices.resistor_high
    near, far = (low, high) if outward > 0 else (high, low)
    res_x = snap(landing.x2 - body.x2 if direction > 0 else landing.x1 - body.x1)
    edge_y = landing.y2 if outward > 0 else landing.y1
    res_y = snap(edge_y + outward * RESISTOR_GAP - (body.y1 if outward > 0 else body.y2))
    anchor = frame.point((res_x, res_y))
    plan.places.append((devices.resistor, anchor[0], anchor[1], "180" if frame.turned else "0",
                        f"{name}_resistor"))
    near = _moved(near, res_x, res_y)
    far = _moved(far, res_x, res_y)
    body_area = _moved(body, res_x, res_y)

    # Via bar from the landing along the whole near end, up to TopMetal1. It stops
    # below TopMetal2, which would come closer to the stub's last run than TM2.b.
    add("metal2", _rect(near.x1, min(near.y1, edge_y), near.x2, max(near.y2, edge_y)))
    bar_edge = edge_y + outward * (RESISTOR_GAP - DEVICE_CLEAR)
    bar = _rect(min(near.x1, landing.x1), edge_y, max(near.x2, landing.x2), bar_edge)
    plan.stack(frame.rect(bar), "metal2", "metal6")
    plan.nets.append((net, "metal6", frame.rect(bar)))
    body_edge = body_area.y2 if outward > 0 else body_area.y1
    lead = _rect(far.x1, far.y1 if outward > 0 else far.y2, far.x2,
                 body_edge + outward * (DEVICE_CLEAR + FEED_TAP))
    add("metal2", lead)

    # tap of the feed node, up to TopMetal1
    tap = _rect(lead.x1, body_edge + outward * DEVICE_CLEAR, lead.x2,
                body_edge + outward * (DEVICE_CLEAR + FEED_TAP))
    plan.stack(frame.rect(tap), "metal2", "metal6")
    plan.feed_taps.append(frame.rect(tap))
    plan.nets.append(("vdd", "metal6", frame.rect(tap)))
    plan.keep.append(frame.rect(_grow(body_area, DEVICE_CLEAR)))

    # metal of the DC path, in the order the current meets it from the strip
    plan.feed_paths[name] = [
        ("stack",  "landing, TopVia2",       "metal6", "metal7", landing),
        ("spread", "via bar, TopMetal1",     "metal6", bar.x2 - bar.x1, abs(bar.y2 - bar.y1)),
        ("stack",  "via bar",                "metal2", "metal6", bar),
        ("sheet",  "near lead, Metal2",      "metal2", abs(near.centre[1] - bar_edge),
         near.x2 - near.x1),
        ("sheet",  "far lead, Metal2",       "metal2", abs(tap.centre[1] - far.centre[1]),
         far.x2 - far.x1),
        ("stack",  "feed tap",               "metal2", "metal6", tap),
    ]

    block = magic.bounds([landing, plate, post, body_area, lead])
    plan.parts[f"{name}_cold_end"] = frame.rect(block)
    plan.plane.append(frame.rect(_grow(block, 2)))


# ---------------------------------------------------------------------------
# Whole cell
# ---------------------------------------------------------------------------

def floorplan(sizing: dict, devices: Devices, rules: dict[str, float]) -> Plan:
    faults = rule_faults(sizing, rules)
    if faults:
        raise LayoutError("rtps60: " + "; ".join(faults))
    geometry = coupler_geometry(sizing)
    lines = sizing["lines"]
    length = geometry.length
    plan = Plan()
    draw_coupler(plan, geometry)

    outer_x = length + PAD_LENGTH + lines["series_line"]["length_um"] + devices.load.x2 \
        - devices.load_pins["rf"][1].x1
    # Each stub turns in its own half of the band and ends with its cold-end block
    # over the column of its load; each OBT line ends at the core area.
    plate = devices.stub_plate.x2 - devices.stub_plate.x1
    limits = {"stub_inner": length / 2 + PITCH / 2,
              "stub_end": outer_x - LANDING - BLOCK_GAP - plate,
              "core_inner": length / 2 + CORE_WIDTH / 2 + LANDING,
              "outer": outer_x - PITCH / 2}
    right = {"side": "a", "net": "rf_a", "other": "rf_b", "port": "rf_out", "port_index": 2,
             "free": "feed_stub", "free_name": "feed_stub_a",
             "cross": "obt_line", "cross_name": "obt_line_a", "limits": limits,
             "kinds": {"feed_stub_a": "stub", "obt_line_a": "obt"}, "port_x": outer_x}
    left = {"side": "b", "net": "rf_b", "other": "rf_a", "port": "rf_in", "port_index": 1,
            "free": "obt_line", "free_name": "obt_line_b",
            "cross": "feed_stub", "cross_name": "feed_stub_b", "limits": limits,
            "kinds": {"obt_line_b": "obt", "feed_stub_b": "stub"}, "port_x": outer_x}
    draw_end(plan, sizing, devices, Frame(length / 2, False), right)
    draw_end(plan, sizing, devices, Frame(length / 2, True), left)

    # area kept for obt_core between the OBT landings
    band = edge(geometry) + BAND_CLEAR
    core = _rect(length / 2 - CORE_WIDTH / 2, -band + LANDING / 2,
                 length / 2 + CORE_WIDTH / 2, -band + LANDING / 2 - CORE_HEIGHT)
    plan.parts["obt_core"] = core

    # The core area and its way down to the cell's bottom edge are kept off the
    # plane, which would otherwise reach 5 um into them past the OBT landings.
    lowest = min(area.y1 for area in plan.plane)
    plan.keep.append(_rect(core.x1, min(lowest, core.y1), core.x2, core.y2))

    # feed node: both stub resistors' far ends joined on TopMetal1 above the top band
    band_top = edge(geometry) + BAND_CLEAR + PITCH
    route_y = band_top + devices.stub_contact.y2 + rules["TM1_b"] + 0.5
    taps = sorted(plan.feed_taps, key=lambda area: area.x1)
    if len(taps) != 2:
        raise LayoutError(f"rtps60: {len(taps)} stub resistor taps, not two")
    route = _rect(taps[0].x1, route_y, taps[-1].x2, route_y + FEED_WIDTH)
    strap = _rect(route.x1, route.y2 - FEED_STRAP, route.x2, route.y2)
    plan.add("metal6", route, "vdd")
    plan.add("metal7", strap, "vdd")
    plan.stack(route, "metal6", "metal7")
    for tap in taps:
        plan.add("metal6", _rect(tap.x1, tap.y1, tap.x2, route.y2), "vdd")
    middle = (route.x1 + route.x2) / 2
    plan.labels.append(("vdd", "metal6", _rect(middle - 1, route.y1, middle + 1, route.y2), 4))
    plan.parts["feed_node"] = route

    # Each side's current runs from the pin along the route to its tap, so the
    # route from the pin to the tap's middle belongs to that side's DC path.
    for name, path in plan.feed_paths.items():
        tap = next(area for area in taps if _overlap(area, plan.parts[f"{name}_cold_end"]))
        path += [("sheet", "riser, TopMetal1", "metal6", abs(route.y1 - tap.centre[1]),
                  tap.x2 - tap.x1),
                 ("route", "feed route, TopMetal1 and TopMetal2", abs(tap.centre[0] - middle),
                  (("metal6", FEED_WIDTH), ("metal7", FEED_STRAP)))]
        line = plan.lines[name]
        path.insert(0, ("sheet", "stub, TopMetal2", "metal7", line.length, line.width))

    # one ground label, on a tab stack
    tab = plan.posts[0]
    plan.labels.append(("gnd", "metal7", _rect(tab.x1, tab.y1, tab.x1 + 2, tab.y1 + 2), 5))
    check_overlaps(plan)
    faults = load_faults(plan, devices, geometry) + label_faults(plan) + short_faults(plan, rules)
    if faults:
        raise LayoutError("rtps60: " + "; ".join(faults))
    return plan


def placed_rect(area: Rect, x: float, y: float, orientation: str) -> Rect:
    """A rectangle of a subcell in the parent, as Magic's getcell places it."""
    if orientation == "0":
        return _moved(area, x, y)
    if orientation == "180":
        return _rect(x - area.x2, y - area.y2, x - area.x1, y - area.y1)
    raise LayoutError(f"rtps60: orientation {orientation!r} is not drawn")


def load_faults(plan: Plan, devices: Devices, geometry: cscpw.Geometry) -> list[str]:
    """Each load where its series line ends, and each series line on the right strip's end:
    load A on strip 1 (rf_a) at the coupler's far end, load B on strip 2 (rf_b) at its near
    end. LVS cannot tell, because each strip with its branches is one net."""
    faults = []
    inner, width = geometry.spacing / 2, geometry.strip_width
    ends = {"a": (geometry.length, inner, inner + width),
            "b": (0.0, -inner - width, -inner)}
    _, rf = devices.load_pins["rf"]
    for side, (x_end, y1, y2) in ends.items():
        line = plan.lines.get(f"series_line_{side}")
        placed = [place for place in plan.places if place[4] == f"load_{side}"]
        if line is None or len(placed) != 1:
            faults.append(f"load {side}: no series line or no single placed load")
            continue
        (sx, sy), (ex, ey) = line.points[0], line.points[-1]
        if not (y1 - 1e-6 <= sy <= y2 + 1e-6) or abs(sx - x_end) > PAD_LENGTH + 1e-6:
            faults.append(f"series_line_{side} starts at ({sx:g}, {sy:g}), not at strip "
                          f"{'1' if side == 'a' else '2'}'s end at x = {x_end:g}")
        _, x, y, orientation, _ = placed[0]
        pin = placed_rect(rf, x, y, orientation)
        if not (pin.x1 - 1e-6 <= ex <= pin.x2 + 1e-6 and pin.y1 - 1e-6 <= ey <= pin.y2 + 1e-6):
            faults.append(f"load_{side}'s rf pin ({pin.x1:g}, {pin.y1:g}, {pin.x2:g}, {pin.y2:g}) "
                          f"is not where series_line_{side} ends ({ex:g}, {ey:g})")
    return faults


def label_faults(plan: Plan) -> list[str]:
    """Labels of the top cell that do not lie wholly on a shape of their own layer there."""
    shapes = {}
    for layer, area in plan.paint:
        shapes.setdefault(layer, []).append(area)
    for bottom, top, area in plan.vias:
        for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            shapes.setdefault(layer, []).append(area)
    faults = []
    for text, layer, area, _ in plan.labels:
        if not any(s.x1 <= area.x1 + 1e-6 and area.x2 <= s.x2 + 1e-6 and s.y1 <= area.y1 + 1e-6
                   and area.y2 <= s.y2 + 1e-6 for s in shapes.get(layer, [])):
            faults.append(f"label {text} on {layer} at ({area.x1:g}, {area.y1:g}) lies on no "
                          f"{layer} of the top cell")
    return faults


def short_faults(plan: Plan, rules: dict[str, float]) -> list[str]:
    """Shapes of different nets on one top metal that touch or break its least spacing."""
    least = {"metal6": rules["TM1_b"], "metal7": rules["TM2_b"]}
    faults = []
    shapes = [(net, layer, area) for net, layer, area in plan.nets if layer in least]
    for i, (net, layer, area) in enumerate(shapes):
        grown = _grow(area, least[layer] - 1e-6)
        for other, other_layer, other_area in shapes[i + 1:]:
            if other != net and other_layer == layer and _overlap(grown, other_area):
                faults.append(f"{net} and {other} on {layer} closer than {least[layer]:g} um "
                              f"near ({area.centre[0]:.1f}, {area.centre[1]:.1f})")
    return faults


def check_overlaps(plan: Plan) -> None:
    """Refuse parts that collide: devices, the core area and each other."""
    solid = {name: area for name, area in plan.parts.items()
             if name.startswith(("load_", "dc_block_", "obt_core")) or name.endswith("cold_end")}
    names = sorted(solid)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            if _overlap(solid[first], solid[second]):
                raise LayoutError(f"rtps60: {first} and {second} overlap")
    for name, line in plan.lines.items():
        for band in path_rects(line.points, line.width):
            for other, area in solid.items():
                if not other.startswith(name) and _overlap(band, area):
                    raise LayoutError(f"rtps60: {name} runs over {other}")


# ---------------------------------------------------------------------------
# DC path of the feed stubs
# ---------------------------------------------------------------------------

def path_pieces(path: list[tuple], stack: stacks.Stack, rules: dict[str, float]
                ) -> list[cold_end.Piece]:
    """The drawn metal of one stub's DC path as resistances at the kit's typical values."""
    pieces = []
    for kind, label, *rest in path:
        if kind == "sheet":
            layer, length, width = rest
            pieces.append(cold_end.sheet_piece(stack, label, layer, length, width))
        elif kind == "spread":
            # Fed at one end and drawn evenly along its length, a bar shows a third
            # of its end-to-end resistance.
            layer, length, width = rest
            whole = cold_end.sheet_piece(stack, label, layer, length, width)
            pieces.append(cold_end.Piece(label, whole.ohm / 3))
        elif kind == "stack":
            bottom, top, area = rest
            low, high = METALS.index(bottom), METALS.index(top)
            cuts = {}
            for level in range(low + 1, high + 1):
                region = _shrink(area, VIA_INSET[f"via{level}"])
                cuts[f"via{level}"] = (region.x2 - region.x1, region.y2 - region.y1)
            pieces.append(cold_end.stack_piece(stack, rules, label, bottom, top, cuts))
        elif kind == "route":
            length, layers = rest
            conductance = sum(width / cold_end.sheet_piece(stack, label, layer, 1.0, 1.0).ohm
                              for layer, width in layers)
            pieces.append(cold_end.Piece(label, length / conductance))
        else:
            raise LayoutError(f"rtps60: unknown piece {kind!r} of a feed path")
    return pieces


def feed_faults(plan: Plan, sizing: dict, stack: stacks.Stack,
                rules: dict[str, float]) -> tuple[list[str], dict]:
    """The cold-end rules on each stub's drawn DC path, with the figures of each corner."""
    try:
        corners, current = cold_end.from_record(sizing["cold_end"])
    except KeyError as error:
        raise LayoutError("rtps60: sizing has no cold_end record; run nilgai-shift size") from error
    if len(plan.feed_paths) != 2:
        raise LayoutError(f"rtps60: {len(plan.feed_paths)} feed paths drawn, not two")
    faults, figures = [], {}
    for name, path in sorted(plan.feed_paths.items()):
        pieces = path_pieces(path, stack, rules)
        faults += [f"{name}: {fault}" for fault in cold_end.faults(pieces, corners, current)]
        figures[name] = {"metal": [dataclasses.asdict(piece) for piece in pieces],
                         "corners": [cold_end.figures(pieces, corner, current)
                                     for corner in corners]}
    return faults, figures


# ---------------------------------------------------------------------------
# Metal1 plane
# ---------------------------------------------------------------------------

def plane_region(plan: Plan) -> db.Region:
    """The Metal1 plane under the lines, off the coupler and devices, with slots cut."""
    def region(areas):
        result = db.Region()
        for area in areas:
            result.insert(db.Box(round(area.x1 / DBU), round(area.y1 / DBU),
                                 round(area.x2 / DBU), round(area.y2 / DBU)))
        return result.merged()

    posts = region(plan.posts)
    # The plane reaches its full width beyond the outermost runs, and no further
    # sideways than the metal above it.
    drawn = plan.drawn_bounds()
    sides = Rect(drawn.x1, drawn.y1 - PLANE_REACH, drawn.x2, drawn.y2 + PLANE_REACH)
    body = ((region(plan.plane) & region([sides])) - region(plan.keep)) + posts
    body.merge()
    inner = body.sized(-round(SLOT_MARGIN / DBU)) - posts.sized(round(SLOT_MARGIN / DBU))
    box = body.bbox()
    slots = db.Region()
    step = round(SLOT_PITCH / DBU)
    width, height = round(SLOT[0] / DBU), round(SLOT[1] / DBU)
    for x in range(box.left - box.left % step, box.right, step):
        for y in range(box.bottom - box.bottom % step, box.top, step):
            slots.insert(db.Box(x, y, x + width, y + height))
    slots = slots.inside(inner)
    return (body - slots).merged()


def plane_rects(region: db.Region) -> list[Rect]:
    rects = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.num_points() != 4 or db.Polygon(box).area() != piece.area():
                raise LayoutError("rtps60: the Metal1 plane is not Manhattan")
            rects.append(Rect(snap(box.left * DBU), snap(box.bottom * DBU),
                              snap(box.right * DBU), snap(box.top * DBU)))
    return rects


def _box(area: Rect) -> db.Box:
    return db.Box(round(area.x1 / DBU), round(area.y1 / DBU), round(area.x2 / DBU),
                  round(area.y2 / DBU))


def plane_faults(plan: Plan, region: db.Region, rules: dict[str, float]) -> list[str]:
    """The slit rule on the plane, and one ground: every plane piece and every ground
    stack joined, through the plane and the coupler's two ground strips."""
    faults = slit_faults(plane_rects(region), "Metal1", rules["Slt_c"])
    pieces = [db.Region(polygon) for polygon in region.each()]
    for post in plan.posts:
        if not any(piece.interacting(db.Region(_box(post))).count() for piece in pieces):
            faults.append(f"ground stack at ({post.centre[0]:.1f}, {post.centre[1]:.1f}) "
                          f"lands on no Metal1 plane")
    groups = [{index} for index in range(len(pieces))]
    for stacks_of_strip in plan.grounds.values():
        joined = {index for index, piece in enumerate(pieces)
                  if any(piece.interacting(db.Region(_box(post))).count()
                         for post in stacks_of_strip)}
        merged = set(joined)
        for group in [group for group in groups if group & joined]:
            merged |= group
            groups.remove(group)
        groups.append(merged)
    if len(groups) > 1:
        for group in sorted(groups, key=len)[:-1]:
            box = pieces[min(group)].bbox()
            faults.append(f"Metal1 plane piece at ({box.center().x * DBU:.1f}, "
                          f"{box.center().y * DBU:.1f}) is apart from the ground")
    return faults


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def same_capacitors(sizing: dict) -> bool:
    blocks = sizing["blocks"]
    return all(blocks["dc_block"][key] == blocks["stub_capacitor"][key]
               for key in ("width_um", "length_um"))


def device_script(sizing: dict) -> Script:
    blocks = sizing["blocks"]
    script = Script()
    script.line("units microns")
    script.line("load rtps60_devices -silent")
    script.line("box 0 0 0 0")
    script.gencell("dc_block", "cap_cmim", w=blocks["dc_block"]["width_um"],
                   l=blocks["dc_block"]["length_um"])
    # Magic refuses a second instance of the same generated cell, so equal
    # capacitors share one.
    if same_capacitors(sizing):
        script.line(f'puts "DEVICE stub_capacitor [instance list celldef dc_block]"')
    else:
        script.line("box 100 0 100 0")
        script.gencell("stub_capacitor", "cap_cmim", w=blocks["stub_capacitor"]["width_um"],
                       l=blocks["stub_capacitor"]["length_um"])
    script.line("box 200 0 200 0")
    script.gencell("stub_resistor", blocks["stub_resistor"]["device"],
                   w=blocks["stub_resistor"]["width_um"], l=blocks["stub_resistor"]["length_um"],
                   bar=0, guard=0)
    script.line("writeall force")
    script.done()
    return script


def devices_from(cells: dict[str, magic.MagCell], load: Script) -> Devices:
    pins = {text: (layer, Rect(*area)) for text, layer, area in load.labels}
    if set(pins) != {"rf", "vctrl", "gnd"}:
        raise LayoutError(f"rtps60: rtps_load pins are {sorted(pins)}, not rf, vctrl and gnd")
    shapes = [Rect(*area) for _, area in load.painted]
    for cell, x, y, _ in load.placed:
        box = next(item.bbox for item in cells.values() if item.name == cell)
        shapes.append(_moved(box, x, y))
    resistor = cells["stub_resistor"]
    ends = rtps_load.resistor_pads(resistor)
    return Devices(
        load=magic.bounds(shapes), load_pins=pins,
        capacitor=cells["dc_block"].name, stub_capacitor=cells["stub_capacitor"].name,
        resistor=resistor.name,
        plate=rtps_load.extent(cells["dc_block"], ("metal5",)),
        contact=rtps_load.extent(cells["dc_block"], ("mimcapcontact",)),
        stub_plate=rtps_load.extent(cells["stub_capacitor"], ("metal5",)),
        stub_contact=rtps_load.extent(cells["stub_capacitor"], ("mimcapcontact",)),
        resistor_body=rtps_load.extent(resistor, ("ppolyres", "npolyres", "poly", "polycont",
                                                  "metal1", "metal2")),
        resistor_low=ends["low"], resistor_high=ends["high"])


def cell_script(plan: Plan, region: db.Region, gds: pathlib.Path) -> Script:
    script = Script()
    script.line("units microns")
    script.line("drc off")

    # coupler, a cell of its own so that it can be extracted alone
    script.line(f"load {COUPLER_CELL} -silent")
    for layer, area in plan.coupler:
        script.paint(layer, area.x1, area.y1, area.x2, area.y2)
    for text, layer, area in plan.coupler_labels:
        script.label(text, layer, area.x1, area.y1, area.x2, area.y2, None)
    script.line(f"save {COUPLER_CELL}")

    script.line("load rtps60 -silent")
    script.line("box 0 0 0 0")
    script.place(COUPLER_CELL, 0, 0)
    for cell, x, y, orientation, _ in plan.places:
        script.place(cell, x, y, orientation)
    for area in plane_rects(region):
        script.paint("metal1", area.x1, area.y1, area.x2, area.y2)
    for layer, area in plan.paint:
        script.paint(layer, area.x1, area.y1, area.x2, area.y2)
    for bottom, top, area in plan.vias:
        rtps_load.stack(script, area, bottom, top)
    for text, layer, area, index in plan.labels:
        script.label(text, layer, area.x1, area.y1, area.x2, area.y2, index)
    script.line("save rtps60")
    script.line("select top cell")
    script.line(f"gds write {gds}")
    script.done()
    return script


def summary(plan: Plan) -> dict:
    bounds = plan.bounds()
    return {
        "bounds_um": [bounds.x1, bounds.y1, bounds.x2, bounds.y2],
        "area_um2": round((bounds.x2 - bounds.x1) * (bounds.y2 - bounds.y1), 1),
        "parts": {name: {"rect_um": [a.x1, a.y1, a.x2, a.y2],
                         "area_um2": round((a.x2 - a.x1) * (a.y2 - a.y1), 1)}
                  for name, a in sorted(plan.parts.items())},
        "lines": {name: {"net": line.net, "width_um": line.width, "pitch_um": line.pitch,
                         "drawn_um": round(line.length, 3), "sized_um": line.target,
                         "points_um": [list(p) for p in line.points],
                         **({"fold": plan.folds[name]} if name in plan.folds else {})}
                  for name, line in sorted(plan.lines.items())},
        "places": [{"cell": cell, "x": x, "y": y, "orientation": turn, "name": name}
                   for cell, x, y, turn, name in plan.places],
    }


def write_scripts(sizing: dict, folder: pathlib.Path, gds: pathlib.Path,
                  load: Script, load_cells: dict[str, magic.MagCell]) -> pathlib.Path:
    """Check the sized geometry, draw the devices with Magic and write rtps60.tcl."""
    rules = stacks.rules(sizing["design"]["kit"])
    faults = rule_faults(sizing, rules)
    if faults:
        raise LayoutError("rtps60: " + "; ".join(faults))
    script = device_script(sizing)
    (folder / "rtps60_devices.tcl").write_text(script.text())
    output = magic.run(folder / "rtps60_devices.tcl", sizing["design"]["kit"], folder)
    cells = {**load_cells, **rtps_load.device_cells(output, folder, DEVICE_NAMES)}
    devices = devices_from(cells, load)
    plan = floorplan(sizing, devices, rules)
    faults, paths = feed_faults(plan, sizing, stacks.load(sizing["design"]["kit"]), rules)
    if faults:
        raise LayoutError("rtps60: " + "; ".join(faults))
    region = plane_region(plan)
    faults = plane_faults(plan, region, rules)
    if faults:
        raise LayoutError("rtps60: " + "; ".join(faults[:5]))
    path = folder / "rtps60.tcl"
    path.write_text(cell_script(plan, region, gds).text())
    (folder / "rtps60_plan.json").write_text(json.dumps({**summary(plan), "feed_paths": paths},
                                                        indent=1) + "\n")
    return path
