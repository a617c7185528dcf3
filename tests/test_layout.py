# ---------------------------------------------------------------------------
# test_layout.py : .mag reader and the rtps_load emitter
# ---------------------------------------------------------------------------

import pathlib
import re

import pytest

from nilgai_shift import magic
from nilgai_shift.layout import rtps_load
from nilgai_shift.layout.tcl import snap

FIXTURES = pathlib.Path(__file__).parent / "fixtures" / "magic"
SIZING = {
    "design": {"name": "rtps60", "kit": "ihp-sg13g2", "frequency_ghz": 60.0, "vdd_v": 1.2},
    "load": {
        "varactor":      {"device": "sg13_lv_nmos", "gate_length_um": 0.3, "finger_width_um": 3.0,
                          "fingers_per_instance": 1, "instances": 8},
        "bias_resistor": {"device": "rppd", "width_um": 0.5, "length_um": 10.0},
        "decoupling":    {"device": "cap_cmim", "width_um": 30.0, "length_um": 30.0},
        "code_table":    [round(0.08 * i, 2) for i in range(16)],
    },
}


def cells():
    return rtps_load.device_cells((FIXTURES / "devices.out").read_text(), FIXTURES)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_reader_scales_by_magscale():
    varactor = cells()["varactor"]
    gates = varactor.rects["nmos"]
    assert len(gates) == 1
    assert gates[0].x2 - gates[0].x1 == pytest.approx(0.30)
    assert gates[0].y2 - gates[0].y1 == pytest.approx(3.00)


def test_reader_without_magscale_uses_lambda():
    capacitor = cells()["capacitor"]
    plate = rtps_load.extent(capacitor, ("mimcap", "mimcapcontact"))
    assert plate.x2 - plate.x1 == pytest.approx(30.0)


def test_reader_missing_file(tmp_path):
    with pytest.raises(magic.MagicError, match="cannot read"):
        magic.read_mag(tmp_path / "absent.mag")


def test_reader_garbled_file(tmp_path):
    path = tmp_path / "bad.mag"
    path.write_text("tech ihp-sg13g2\n<< metal1 >>\nrect 0 0 1 1\n")
    with pytest.raises(magic.MagicError, match="not a .mag file"):
        magic.read_mag(path)


def test_reader_garbled_rectangle(tmp_path):
    path = tmp_path / "bad.mag"
    path.write_text("magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 one 1\n")
    with pytest.raises(magic.MagicError, match="line 4"):
        magic.read_mag(path)


def test_merged_joins_touching_in_either_order():
    a, b, c = magic.Rect(0, 0, 1, 1), magic.Rect(1, 0, 2, 1), magic.Rect(5, 5, 6, 6)
    for order in ([a, b, c], [c, b, a]):
        assert magic.merged(order) == [magic.Rect(0, 0, 2, 1), c]


def test_missing_device_line_fails():
    text = "\n".join(line for line in (FIXTURES / "devices.out").read_text().splitlines()
                     if "resistor" not in line)
    with pytest.raises(magic.MagicError, match="resistor"):
        rtps_load.device_cells(text, FIXTURES)


# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------

def test_varactor_pads_by_place():
    pads = rtps_load.varactor_pads(cells()["varactor"])
    assert len(pads["gate_top"]) == 1 and len(pads["gate_bottom"]) == 1
    assert len(pads["channel"]) == 2
    assert pads["gate_top"][0].y1 > max(pad.y2 for pad in pads["channel"])


def test_resistor_pads_low_and_high():
    ends = rtps_load.resistor_pads(cells()["resistor"])
    assert ends["low"].centre[1] < 0 < ends["high"].centre[1]
    assert ends["high"].centre[1] - ends["low"].centre[1] > 10.0


def test_varactor_without_gate_landing_fails():
    varactor = cells()["varactor"]
    varactor.rects["via1"] = [rect for rect in varactor.rects["via1"] if rect.centre[1] < 1.0]
    varactor.rects["metal2"] = [rect for rect in varactor.rects["metal2"] if rect.centre[1] < 1.0]
    with pytest.raises(magic.MagicError, match="landings"):
        rtps_load.varactor_pads(varactor)


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def test_cell_script_places_every_varactor():
    text = rtps_load.cell_script(SIZING, cells(), pathlib.Path("x.gds")).text()
    name = cells()["varactor"].name
    assert len(re.findall(rf"^getcell {name} ", text, re.M)) == 8
    assert text.rstrip().endswith("quit -noprompt")


def test_cell_script_labels_ports_on_metal():
    text = rtps_load.cell_script(SIZING, cells(), pathlib.Path("x.gds")).text()
    labels = dict(re.findall(r"^label (\w+) c (\w+)$", text, re.M))
    assert labels == {"rf": "metal7", "vctrl": "metal2", "gnd": "metal5"}


def test_cell_script_on_grid():
    text = rtps_load.cell_script(SIZING, cells(), pathlib.Path("x.gds")).text()
    for value in re.findall(r"-?\d+\.\d+", text):
        assert snap(float(value)) == pytest.approx(float(value), abs=1e-9)


def test_device_script_keeps_one_finger_instances():
    text = rtps_load.device_script(SIZING).text()
    assert re.search(r"sg13_lv_nmos varactor w 3 l 0.3 nf 1 guard 0", text)
    assert re.search(r"rppd resistor .*bar 0", text)
