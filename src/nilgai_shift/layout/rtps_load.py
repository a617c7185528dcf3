# ---------------------------------------------------------------------------
# rtps_load.py : Magic Tcl emitter of the reflective load
# ---------------------------------------------------------------------------

import pathlib

from nilgai_shift import magic
from nilgai_shift.layout.tcl import Script, snap

# ---------------------------------------------------------------------------
# Spacings (um)
# ---------------------------------------------------------------------------

DEVICE_GAP       = 0.50
TAP_GAP          = 0.80
TAP_WIDTH        = 0.30
TAP_CONTACT      = 0.16
GATE_BUS_GROWTH  = 0.30
BUS_GAP          = 0.30
RF_BAR_WIDTH     = 0.40
RF_BAR_GAP       = 0.20
STACK_GAP        = 0.30
RESISTOR_GAP     = 1.00
CAP_GAP          = 0.60
GROUND_DROP      = 1.20
GROUND_STRAP     = 1.00
CONTROL_LEAD     = 1.00
PLATE_OVERLAP    = 2.00
VCTRL_LEAD       = 1.00

# A Via1 to Via4 cut extracts at about 9 ohm, a series loss the 60 GHz load can't
# carry, so the RF and control stacks get 36 of them. The top vias are larger and
# far less resistive, and fewer of them keep the TopMetal2 landing small.
VIAS = {
    "via_sd":      ("metal2", "metal3", 1, 2),
    "via_rf":      ("metal2", "metal7", "6 6 6 3 2", "6 6 6 3 2"),
    "via_control": ("metal3", "metal6", 6, 6),
    "via_ground":  ("metal1", "metal5", 4, 4),
}


# ---------------------------------------------------------------------------
# Device generation
# ---------------------------------------------------------------------------

def device_script(sizing: dict) -> Script:
    """Tcl that draws every device and via of the cell with Magic's generators."""
    load = sizing["load"]
    varactor, resistor, capacitor = load["varactor"], load["bias_resistor"], load["decoupling"]
    script = Script()
    script.line("units microns")
    script.line("load nilgai_devices -silent")
    script.line("box 0 0 0 0")
    script.gencell("varactor", "sg13_lv_nmos",
                   w=varactor["finger_width_um"], l=varactor["gate_length_um"],
                   nf=varactor["fingers_per_instance"], guard=0, full_metal=1)
    # Bar 0 keeps the contacts inside the body (CntB.h1).
    script.gencell("resistor", "rppd", w=resistor["width_um"], l=resistor["length_um"],
                   bar=0, guard=0)
    script.gencell("capacitor", "cap_cmim", w=capacitor["width_um"], l=capacitor["length_um"])
    for name, (bottom, top, columns, rows) in VIAS.items():
        script.gencell(name, "via", metalbot=bottom, metaltop=top, nxcuts=columns, nycuts=rows)
    script.line("writeall force")
    script.done()
    return script


def device_cells(output: str, folder: pathlib.Path) -> dict[str, magic.MagCell]:
    cells = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "DEVICE":
            cells[words[1]] = magic.read_mag(folder / f"{words[2]}.mag")
    missing = {"varactor", "resistor", "capacitor", *VIAS} - set(cells)
    if missing:
        raise magic.MagicError(f"magic: no cell drawn for {', '.join(sorted(missing))}")
    return cells


# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------

def varactor_pads(cell: magic.MagCell) -> dict[str, list[magic.Rect]]:
    """Metal2 landings of the gate and source-drain contacts, by place."""
    pads = magic.merged(cell.rects.get("via1", []) + cell.rects.get("metal2", []))
    gate_top = [pad for pad in pads if pad.centre[1] > 0.3]
    gate_bottom = [pad for pad in pads if pad.centre[1] < -0.3]
    channel = [pad for pad in pads if abs(pad.centre[1]) <= 0.3]
    if not gate_top or not gate_bottom or len(channel) < 2:
        raise magic.MagicError(f"{cell.name}: gate and source-drain landings not found")
    return {"gate_top": gate_top, "gate_bottom": gate_bottom, "channel": channel}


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
# Assembly
# ---------------------------------------------------------------------------

def cell_script(sizing: dict, cells: dict[str, magic.MagCell], gds: pathlib.Path) -> Script:
    """Tcl that places the devices, wires them and writes the GDS."""
    count = sizing["load"]["varactor"]["instances"]
    varactor = cells["varactor"]
    pads = varactor_pads(varactor)
    body = extent(varactor, ("ndiff", "ndiffc", "nmos", "poly", "polycont", "metal1", "metal2"))
    pitch = snap(body.x2 - body.x1 + DEVICE_GAP)
    script = Script()
    script.line("units microns")
    script.line("drc off")
    script.line("load rtps_load -silent")
    script.line("box 0 0 0 0")

    # varactor row inside one tap ring
    centres = [snap(i * pitch) for i in range(count)]
    for x in centres:
        script.place(varactor.name, x, 0.0)
    row = magic.Rect(centres[0] + body.x1, body.y1, centres[-1] + body.x2, body.y2)
    ring = _tap_ring(script, row)
    left = row.x1

    # gate buses and rf riser
    top = magic.bounds(pads["gate_top"])
    bottom = magic.bounds(pads["gate_bottom"])
    bar_x2 = left - RF_BAR_GAP
    bar_x1 = bar_x2 - RF_BAR_WIDTH
    bus_x2 = centres[-1] + max(pad.x2 for pad in pads["gate_top"])
    script.paint("metal2", bar_x1, top.y1, bus_x2, top.y2 + GATE_BUS_GROWTH)
    script.paint("metal2", bar_x1, bottom.y1 - GATE_BUS_GROWTH, bus_x2, bottom.y2)
    script.paint("metal2", bar_x1, bottom.y1 - GATE_BUS_GROWTH, bar_x2, top.y2 + GATE_BUS_GROWTH)
    via_rf = cells["via_rf"]
    rf_half = via_rf.bbox.x2
    rf_x = bar_x1 - STACK_GAP - rf_half
    script.place(via_rf.name, rf_x, 0.0)
    pad_half = extent(via_rf, ("metal2",)).y2
    script.paint("metal2", rf_x, -pad_half, bar_x1, pad_half)
    rf_pad = extent(via_rf, ("via6",))
    script.label("rf", "metal7", rf_x + rf_pad.x1, rf_pad.y1, rf_x + rf_pad.x2, rf_pad.y2, 1)

    # source-drain bus to the control node
    via_sd = cells["via_sd"]
    for x in centres:
        for pad in pads["channel"]:
            script.place(via_sd.name, snap(x + pad.centre[0]), snap(pad.centre[1]))

    resistor = cells["resistor"]
    ends = resistor_pads(resistor)
    strip = extent(resistor, ("ppolyres", "poly", "polycont"))
    resistor_x = snap(ring.x2 + RESISTOR_GAP - strip.x1)
    resistor_y = snap(-ends["low"].centre[1])
    script.place(resistor.name, resistor_x, resistor_y)
    script.place(via_sd.name, resistor_x + snap(ends["low"].centre[0]), 0.0)

    via_control = cells["via_control"]
    control_half = via_control.bbox.x2
    control_x = snap(resistor_x + strip.x2 + CONTROL_LEAD + control_half)
    # The bus stays clear of the gate buses, whose overlap would add to the varactor.
    via_metal = extent(via_sd, ("metal3", "via2"))
    bus_y1 = min(bottom.y2 + BUS_GAP, via_metal.y1)
    bus_y2 = max(top.y1 - BUS_GAP, via_metal.y2)
    script.paint("metal3", centres[0] + pads["channel"][0].x1, bus_y1, control_x, bus_y2)
    script.place(via_control.name, control_x, 0.0)

    # decoupling capacitor, top plate on the control node
    capacitor = cells["capacitor"]
    plate = extent(capacitor, ("metal5",))
    contact = extent(capacitor, ("mimcapcontact",))
    cap_x = snap(control_x + control_half + CAP_GAP - plate.x1)
    script.place(capacitor.name, cap_x, 0.0)
    strap = extent(via_control, ("metal6", "via5"))
    script.paint("metal6", control_x + strap.x1, strap.y1,
                 cap_x + contact.x1 + PLATE_OVERLAP, strap.y2)

    # ground: ring taps to the bottom plate
    via_ground = cells["via_ground"]
    ground_half = via_ground.bbox.y2
    ground_y = snap(ring.y1 - GROUND_DROP - ground_half)
    ground_x = centres[-1]
    script.place(via_ground.name, ground_x, ground_y)
    script.paint("metal1", ground_x - ground_half, ground_y, ground_x + ground_half,
                 ring.y1 + TAP_WIDTH)
    script.paint("metal5", ground_x - ground_half, ground_y - GROUND_STRAP / 2,
                 cap_x + plate.x1 + PLATE_OVERLAP, ground_y + GROUND_STRAP / 2)
    script.label("gnd", "metal5", ground_x - ground_half, ground_y - GROUND_STRAP / 2,
                 ground_x + ground_half, ground_y + GROUND_STRAP / 2, 3)

    # control input
    high = ends["high"]
    script.paint("metal2", resistor_x + high.x1, resistor_y + high.y1,
                 resistor_x + high.x2, resistor_y + high.y2 + VCTRL_LEAD)
    script.label("vctrl", "metal2", resistor_x + high.x1, resistor_y + high.y2,
                 resistor_x + high.x2, resistor_y + high.y2 + VCTRL_LEAD, 2)

    script.line("select top cell")
    script.line(f"gds write {gds}")
    script.done()
    return script


def _tap_ring(script: Script, row: magic.Rect) -> magic.Rect:
    """One substrate tap ring around the whole varactor row, tied to gnd."""
    outer = magic.Rect(snap(row.x1 - TAP_GAP - TAP_WIDTH), snap(row.y1 - TAP_GAP - TAP_WIDTH),
                       snap(row.x2 + TAP_GAP + TAP_WIDTH), snap(row.y2 + TAP_GAP + TAP_WIDTH))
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
