# ---------------------------------------------------------------------------
# rtps_load.py : Magic Tcl emitter of the reflective load
# ---------------------------------------------------------------------------

import dataclasses
import math
import pathlib

from nilgai_shift import magic
from nilgai_shift.layout.tcl import Script, snap


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------------------
# Drawable region
# ---------------------------------------------------------------------------

# Inclusive ranges of the varactor points that this emitter draws.
DRAWABLE = {
    "gate_length_um":       (0.30, 1.20),
    "finger_width_um":      (0.30, 3.00),
    "fingers_per_instance": (1,    1),
    "instances":            (2,    64),
}

# ---------------------------------------------------------------------------
# Spacings (um)
# ---------------------------------------------------------------------------

DEVICE_GAP       = 0.50
ROW_GAP          = 0.30
BUS_WIDTH        = 0.50
EDGE_BUS_WIDTH   = 0.40
BUS_OVERLAP      = 0.10
WIDE_SPACE       = 0.24
TAP_GAP          = 0.80
BUS_TAP_GAP      = 0.30
TAP_WIDTH        = 0.30
TAP_CONTACT      = 0.16
FEED_WIDTH       = 1.50
RF_PAD_WIDTH     = 4.50
FEED_GAP         = 0.30
FEED_OVERLAP     = 0.50
TRUNK_WIDTH      = 3.00
TRUNK_GAP        = 0.30
TRUNK_OVERLAP    = 0.50
RESISTOR_GAP     = 1.00
CAP_GAP          = 0.60
TAB_WIDTH        = 0.60
GROUND_DROP      = 1.20
GROUND_SIZE      = 1.70
GROUND_STRAP     = 2.00
PLATE_OVERLAP    = 2.00
VCTRL_LEAD       = 1.00

# From this finger width up, the device's own Metal2 source-drain landings
# hold the least Metal2 area (M2.d).
PAD_WIDTH        = 0.80

# An aspect of 1 draws the array about as high as it is wide.
ASPECT           = 1.00

# ---------------------------------------------------------------------------
# Metal stack
# ---------------------------------------------------------------------------

METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7")

# Cuts are painted as Magic contact areas, inset from the metal around them.
# Magic's GDS writer fills each area with cuts at the kit's array spacing.
VIA_INSET = {
    "via1": 0.05,
    "via2": 0.05,
    "via3": 0.05,
    "via4": 0.05,
    "via5": 0.32,
    "via6": 0.05,
}
VIA_SMALLEST = {
    "via1": 0.20,
    "via2": 0.20,
    "via3": 0.20,
    "via4": 0.20,
    "via5": 0.62,
    "via6": 1.90,
}
METAL_AREA       = 0.15
VIA_ENDCAP       = 0.045


# ---------------------------------------------------------------------------
# Drawable check
# ---------------------------------------------------------------------------

def check_point(sizing: dict) -> None:
    """Refuse a varactor point outside the region this emitter draws."""
    varactor = sizing["load"]["varactor"]
    for key, (low, high) in DRAWABLE.items():
        value = varactor[key]
        if not low <= value <= high:
            raise LayoutError(f"rtps_load: load.varactor.{key} = {value:g} is outside "
                              f"the drawable range {low:g} to {high:g}")


# ---------------------------------------------------------------------------
# Device generation
# ---------------------------------------------------------------------------

def device_script(sizing: dict) -> Script:
    """Tcl that draws every device of the cell with Magic's generators."""
    check_point(sizing)
    load = sizing["load"]
    varactor, resistor, capacitor = load["varactor"], load["bias_resistor"], load["decoupling"]
    script = Script()
    script.line("units microns")
    script.line("load nilgai_devices -silent")
    script.line("box 0 0 0 0")
    # A narrow finger's own Metal2 source-drain landing is under the least Metal2
    # area (M2.d), so its source and drain stay on Metal1 and land between devices.
    channel_vias = 100 if varactor["finger_width_um"] >= PAD_WIDTH else 0
    script.gencell("varactor", "sg13_lv_nmos",
                   w=varactor["finger_width_um"], l=varactor["gate_length_um"],
                   nf=varactor["fingers_per_instance"], guard=0, full_metal=1,
                   viasrc=channel_vias, viadrn=channel_vias)
    # Bar 0 keeps the contacts inside the body (CntB.h1).
    script.gencell("resistor", "rppd", w=resistor["width_um"], l=resistor["length_um"],
                   bar=0, guard=0)
    script.gencell("capacitor", "cap_cmim", w=capacitor["width_um"], l=capacitor["length_um"])
    script.line("writeall force")
    script.done()
    return script


def device_cells(output: str, folder: pathlib.Path,
                 names: tuple[str, ...] = ("varactor", "resistor", "capacitor")
                 ) -> dict[str, magic.MagCell]:
    """The cells that a device script reported drawing, read from FOLDER, by instance name."""
    cells = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "DEVICE":
            cells[words[1]] = magic.read_mag(folder / f"{words[2]}.mag")
    missing = set(names) - set(cells)
    if missing:
        raise magic.MagicError(f"magic: no cell drawn for {', '.join(sorted(missing))}")
    return cells


# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------

def varactor_pads(cell: magic.MagCell) -> dict[str, list[magic.Rect]]:
    """Gate and source-drain landings, by the contact below: Metal2 where the
    device has Via1 over the contact, and Metal1 for the source and drain."""
    gates = cell.rects.get("polycont", [])
    channels = cell.rects.get("ndiffc", [])
    upper = magic.merged(cell.rects.get("via1", []) + cell.rects.get("metal2", []))
    lower = magic.merged(cell.rects.get("metal1", []) + cell.rects.get("ndiffc", []))

    def over(pad, contacts):
        return any(pad.touches(contact) for contact in contacts)

    gate_top = [pad for pad in upper if over(pad, gates) and pad.centre[1] > 0]
    gate_bottom = [pad for pad in upper if over(pad, gates) and pad.centre[1] < 0]
    channel = sorted((pad for pad in lower if over(pad, channels)), key=lambda pad: pad.x1)
    channel_metal2 = sorted((pad for pad in upper if over(pad, channels)), key=lambda pad: pad.x1)
    if not gate_top or not gate_bottom or len(channel) != 2 or len(channel_metal2) not in (0, 2):
        raise magic.MagicError(f"{cell.name}: gate and source-drain landings not found")
    return {"gate_top": gate_top, "gate_bottom": gate_bottom, "channel": channel,
            "channel_metal2": channel_metal2}


def resistor_pads(cell: magic.MagCell) -> dict[str, magic.Rect]:
    pads = magic.merged(cell.rects.get("via1", []) + cell.rects.get("metal2", []))
    if len(pads) != 2:
        raise magic.MagicError(f"{cell.name}: expected two resistor landings, found {len(pads)}")
    low, high = sorted(pads, key=lambda pad: pad.centre[1])
    return {"low": low, "high": high}


def extent(cell: magic.MagCell, layers: tuple[str, ...]) -> magic.Rect:
    rects = [rect for layer in layers for rect in cell.rects.get(layer, [])]
    if not rects:
        raise magic.MagicError(f"{cell.name}: no {'/'.join(layers)}")
    return magic.bounds(rects)


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Landing:
    metal: magic.Rect
    vias:  magic.Rect


@dataclasses.dataclass(frozen=True)
class Floorplan:
    pitch:     float
    row_pitch: float
    counts:    tuple[int, ...]
    bus_edge:  float
    islands:   bool
    landings:  tuple[Landing, ...]

    @property
    def places(self) -> list[tuple[float, float]]:
        return [(snap(column * self.pitch), snap(row * self.row_pitch))
                for row, columns in enumerate(self.counts) for column in range(columns)]

    def row_landings(self, row: int) -> list[Landing]:
        """Source-drain landings of one row, left to right, islands from left of the row."""
        y = snap(row * self.row_pitch)
        first = -1 if self.islands else 0
        return [Landing(_moved(landing.metal, snap(column * self.pitch), y),
                        _moved(landing.vias, snap(column * self.pitch), y))
                for column in range(first, self.counts[row]) for landing in self.landings]


def row_counts(instances: int, pitch: float, row_pitch: float) -> tuple[int, ...]:
    """Devices in each row, bottom first, the last row the shortest."""
    rows = max(1, round(math.sqrt(instances * pitch / (row_pitch * ASPECT))))
    columns = math.ceil(instances / rows)
    rows = math.ceil(instances / columns)
    return tuple(min(columns, instances - row * columns) for row in range(rows))


def floorplan(sizing: dict, varactor: magic.MagCell) -> Floorplan:
    """Pitches, rows and source-drain landings of the array, from the drawn device."""
    pads = varactor_pads(varactor)
    diffusion = extent(varactor, ("ndiff", "ndiffc", "nmos"))
    body = extent(varactor, ("ndiff", "ndiffc", "nmos", "poly", "polycont", "metal1", "metal2"))
    gate_top = magic.bounds(pads["gate_top"])
    gate_bottom = magic.bounds(pads["gate_bottom"])
    pitch = snap(body.x2 - body.x1 + DEVICE_GAP)

    if pads["channel_metal2"]:
        # landings on the device's own pads
        landings = tuple(Landing(pad, magic.Rect(pad.x1, pad.y1 + VIA_ENDCAP,
                                                 pad.x2, pad.y2 - VIA_ENDCAP))
                         for pad in pads["channel_metal2"])
        if any((pad.x2 - pad.x1) * (pad.y2 - pad.y1) < METAL_AREA - 1e-9
               for pad in pads["channel_metal2"]):
            raise LayoutError(f"{varactor.name}: source-drain landings under the least "
                              f"Metal2 area")
    else:
        # islands in the gaps between devices
        gap = snap(pitch - (diffusion.x2 - diffusion.x1))
        half = snap(max(max(abs(pad.y1), abs(pad.y2)) for pad in pads["channel"]))
        half = snap(max(half, METAL_AREA / gap / 2))
        island = magic.Rect(diffusion.x2, -half, snap(diffusion.x2 + gap), half)
        landings = (Landing(island, _shrink(island, VIA_INSET["via2"])),)
    landing_half = max(max(abs(landing.metal.y1), abs(landing.metal.y2)) for landing in landings)

    # The gate buses overlap the gate landings by BUS_OVERLAP only, to stay far from
    # the source-drain landings, whose coupling adds to the load's capacitance.
    bus_edge = snap(max(gate_top.y1, -gate_bottom.y2, landing_half + WIDE_SPACE,
                        min(gate_top.y2, -gate_bottom.y1) - BUS_OVERLAP))
    if bus_edge > min(gate_top.y2, -gate_bottom.y1) - VIA_INSET["via1"]:
        raise LayoutError(f"{varactor.name}: no room for a gate bus between the gate "
                          f"and the source-drain landings")
    row_pitch = snap(max(2 * bus_edge + BUS_WIDTH, body.y2 - body.y1 + ROW_GAP))
    counts = row_counts(sizing["load"]["varactor"]["instances"], pitch, row_pitch)
    return Floorplan(pitch, row_pitch, counts, bus_edge, not pads["channel_metal2"], landings)


# ---------------------------------------------------------------------------
# Painting
# ---------------------------------------------------------------------------

def _shrink(area: magic.Rect, margin: float) -> magic.Rect:
    return magic.Rect(area.x1 + margin, area.y1 + margin, area.x2 - margin, area.y2 - margin)


def _moved(area: magic.Rect, x: float, y: float) -> magic.Rect:
    return magic.Rect(area.x1 + x, area.y1 + y, area.x2 + x, area.y2 + y)


def _paint(script: Script, layer: str, area: magic.Rect) -> None:
    script.paint(layer, area.x1, area.y1, area.x2, area.y2)


def stack(script: Script, area: magic.Rect, bottom: str, top: str) -> None:
    """Every metal from bottom to top over the area, joined by the widest via areas."""
    low, high = METALS.index(bottom), METALS.index(top)
    for layer in METALS[low:high + 1]:
        _paint(script, layer, area)
    for level in range(low + 1, high + 1):
        via = f"via{level}"
        region = _shrink(area, VIA_INSET[via])
        smallest = min(region.x2 - region.x1, region.y2 - region.y1)
        if smallest < VIA_SMALLEST[via] - 1e-9:
            raise LayoutError(f"rtps_load: {via} area {smallest:.3f} um across, "
                              f"under the {VIA_SMALLEST[via]:g} um it needs")
        _paint(script, via, region)


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def write_scripts(sizing: dict, folder: pathlib.Path, gds: pathlib.Path,
                  name: str = "rtps_load") -> pathlib.Path:
    """Draw the devices with Magic in FOLDER and write the Tcl of cell NAME there."""
    path, _, _ = draw(sizing, folder, gds, name)
    return path


def draw(sizing: dict, folder: pathlib.Path, gds: pathlib.Path,
         name: str = "rtps_load") -> tuple[pathlib.Path, Script, dict[str, magic.MagCell]]:
    """As write_scripts, and also the cell's script and device cells for a parent cell."""
    script = device_script(sizing)
    (folder / "devices.tcl").write_text(script.text())
    output = magic.run(folder / "devices.tcl", sizing["design"]["kit"], folder)
    cells = device_cells(output, folder)
    path = folder / f"{name}.tcl"
    cell = cell_script(sizing, cells, gds, name)
    path.write_text(cell.text())
    return path, cell, cells


def cell_script(sizing: dict, cells: dict[str, magic.MagCell], gds: pathlib.Path,
                name: str = "rtps_load") -> Script:
    """Tcl that places the devices, wires them and writes the GDS of cell NAME."""
    check_point(sizing)
    varactor = cells["varactor"]
    plan = floorplan(sizing, varactor)
    pads = varactor_pads(varactor)
    body = extent(varactor, ("ndiff", "ndiffc", "nmos", "poly", "polycont", "metal1", "metal2"))
    gate = magic.bounds(pads["gate_top"])
    left_pad, right_pad = pads["channel"]
    pitch, row_pitch = plan.pitch, plan.row_pitch

    script = Script()
    script.line("units microns")
    script.line("drc off")
    script.line(f"load {name} -silent")
    script.line("box 0 0 0 0")

    # varactor rows, bottom first
    for x, y in plan.places:
        script.place(varactor.name, x, y)
    rows = len(plan.counts)
    top_row = snap((rows - 1) * row_pitch)
    array_x2 = snap((max(plan.counts) - 1) * pitch + body.x2)
    bus_y1 = snap(-plan.bus_edge - EDGE_BUS_WIDTH)
    bus_y2 = snap(top_row + plan.bus_edge + EDGE_BUS_WIDTH)
    first_landing = plan.row_landings(0)[0].metal.x1

    # rf feed and gate buses
    feed_x2 = snap(min(body.x1, first_landing) - FEED_GAP)
    feed = magic.Rect(snap(feed_x2 - FEED_WIDTH), bus_y1, feed_x2, bus_y2)
    stack(script, feed, "metal2", "metal5")
    # The TopMetal pad reaches out beyond the Metal2 footprint, where it adds
    # little capacitance, so that it holds more of the resistive top vias.
    rf_pad = magic.Rect(snap(feed.x2 + VIA_INSET["via5"] - RF_PAD_WIDTH),
                        feed.y1 - VIA_INSET["via5"], feed.x2 + VIA_INSET["via5"],
                        feed.y2 + VIA_INSET["via5"])
    stack(script, rf_pad, "metal6", "metal7")
    _paint(script, "via5", feed)
    script.label("rf", "metal7", rf_pad.x1, rf_pad.y1, rf_pad.x2, rf_pad.y2, 1)
    for bus in range(rows + 1):
        below = plan.counts[bus - 1] if bus > 0 else 0
        above = plan.counts[bus] if bus < rows else 0
        y1 = bus_y1 if bus == 0 else (bus - 1) * row_pitch + plan.bus_edge
        y2 = bus_y2 if bus == rows else bus * row_pitch - plan.bus_edge
        script.paint("metal2", feed.x2 - FEED_OVERLAP, snap(y1),
                     snap((max(below, above) - 1) * pitch + gate.x2), snap(y2))
    ring = _tap_ring(script, magic.Rect(
        feed.x1 - BUS_TAP_GAP, min(body.y1 - TAP_GAP, bus_y1 - BUS_TAP_GAP),
        array_x2 + TAP_GAP, max(top_row + body.y2 + TAP_GAP, bus_y2 + BUS_TAP_GAP)))

    # source-drain landings, bands and trunk
    trunk = magic.Rect(snap(ring.x2 + TRUNK_GAP), ring.y1,
                       snap(ring.x2 + TRUNK_GAP + TRUNK_WIDTH), ring.y2)
    stack(script, trunk, "metal3", "metal6")
    for row, columns in enumerate(plan.counts):
        y = snap(row * row_pitch)
        landings = plan.row_landings(row)
        for landing in landings:
            if plan.islands:
                _paint(script, "metal1", landing.metal)
                _paint(script, "metal2", landing.metal)
                _paint(script, "via1", landing.vias)
            _paint(script, "metal3", landing.metal)
            _paint(script, "via2", landing.vias)
            _paint(script, "via3", landing.vias)
        if plan.islands:
            for column in range(columns):
                x = snap(column * pitch)
                script.paint("metal1", landings[column].metal.x2, y + left_pad.y1,
                             x + left_pad.x2, y + left_pad.y2)
                script.paint("metal1", x + right_pad.x1, y + right_pad.y1,
                             landings[column + 1].metal.x1, y + right_pad.y2)
        band = landings[0].vias
        script.paint("metal4", band.x1 - VIA_INSET["via3"], band.y1,
                     trunk.x1 + TRUNK_OVERLAP, band.y2)

    # bias resistor
    resistor = cells["resistor"]
    ends = resistor_pads(resistor)
    strip = extent(resistor, ("ppolyres", "poly", "polycont"))
    resistor_x = snap(trunk.x2 + RESISTOR_GAP - strip.x1)
    resistor_y = snap(-ends["low"].centre[1])
    script.place(resistor.name, resistor_x, resistor_y)
    low = ends["low"]
    low_pad = magic.Rect(resistor_x + low.x1, resistor_y + low.y1,
                         resistor_x + low.x2, resistor_y + low.y2)
    _paint(script, "via2", _shrink(low_pad, VIA_INSET["via2"]))
    # The landing alone is under the least Metal2 area (M2.d), so it grows downwards.
    script.paint("metal2", low_pad.x1, low_pad.y1 - VCTRL_LEAD, low_pad.x2, low_pad.y2)
    script.paint("metal3", trunk.x2 - TRUNK_OVERLAP, low_pad.centre[1] - TAB_WIDTH / 2,
                 low_pad.x2, low_pad.centre[1] + TAB_WIDTH / 2)

    # decoupling capacitor
    capacitor = cells["capacitor"]
    plate = extent(capacitor, ("metal5",))
    contact = extent(capacitor, ("mimcapcontact",))
    cap_x = snap(resistor_x + strip.x2 + CAP_GAP - plate.x1)
    cap_y = snap((trunk.y1 + trunk.y2) / 2)
    script.place(capacitor.name, cap_x, cap_y)
    script.paint("metal6", trunk.x1, trunk.y1, cap_x + contact.x1 + PLATE_OVERLAP, trunk.y2)

    # ground
    ground = magic.Rect(snap(ring.x2 - GROUND_SIZE), snap(ring.y1 - GROUND_DROP - GROUND_SIZE),
                        ring.x2, snap(ring.y1 - GROUND_DROP))
    stack(script, ground, "metal1", "metal5")
    script.paint("metal1", ground.x1, ground.y1, ground.x2, ring.y1 + TAP_WIDTH)
    strap_y1 = snap(ground.centre[1] - GROUND_STRAP / 2)
    strap_x2 = cap_x + plate.x1 + PLATE_OVERLAP
    script.paint("metal5", ground.x1, strap_y1, strap_x2, strap_y1 + GROUND_STRAP)
    # The gnd port sits on the bottom plate, where the RF current of the load returns,
    # so that the strap from the taps is not counted in series with the load.
    script.label("gnd", "metal5", cap_x + plate.x1, strap_y1, strap_x2,
                 strap_y1 + GROUND_STRAP, 3)

    # control input
    high = ends["high"]
    script.paint("metal2", resistor_x + high.x1, resistor_y + high.y1,
                 resistor_x + high.x2, resistor_y + high.y2 + VCTRL_LEAD)
    script.label("vctrl", "metal2", resistor_x + high.x1, resistor_y + high.y2,
                 resistor_x + high.x2, resistor_y + high.y2 + VCTRL_LEAD, 2)

    # The .mag is kept for the phase shifter, which places the load as a subcell.
    script.line(f"save {name}")
    script.line("select top cell")
    script.line(f"gds write {gds}")
    script.done()
    return script


def _tap_ring(script: Script, inner: magic.Rect) -> magic.Rect:
    """One substrate tap ring around the feed and the varactor array, tied to gnd."""
    outer = magic.Rect(snap(inner.x1 - TAP_WIDTH), snap(inner.y1 - TAP_WIDTH),
                       snap(inner.x2 + TAP_WIDTH), snap(inner.y2 + TAP_WIDTH))
    inset = (TAP_WIDTH - TAP_CONTACT) / 2
    # Metal1 covers the whole ring, so that the corner contacts have their endcaps (M1.c1).
    for layer, margin in (("psubdiff", 0.0), ("metal1", 0.0), ("psubdiffcont", inset)):
        x1, y1, x2, y2 = outer.x1 + margin, outer.y1 + margin, outer.x2 - margin, outer.y2 - margin
        width = TAP_WIDTH - 2 * margin
        script.paint(layer, x1, y1, x2, y1 + width)
        script.paint(layer, x1, y2 - width, x2, y2)
        script.paint(layer, x1, y1, x1 + width, y2)
        script.paint(layer, x2 - width, y1, x2, y2)
    return outer
