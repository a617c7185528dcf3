# ---------------------------------------------------------------------------
# test_rtps_load_layout.py : .mag reader and the rtps_load emitter
# ---------------------------------------------------------------------------

import copy
import json
import pathlib
import re

import pytest

from nilgai_shift import cli, magic
from nilgai_shift.layout import rtps_load
from nilgai_shift.layout.tcl import Script, snap

FIXTURES = pathlib.Path(__file__).parents[1] / "fixtures" / "magic"
NARROW   = FIXTURES / "narrow"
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


def cells(folder=FIXTURES):
    return rtps_load.device_cells((folder / "devices.out").read_text(), folder)


def point(**varactor):
    sizing = copy.deepcopy(SIZING)
    sizing["load"]["varactor"].update(varactor)
    return sizing


def narrow(instances=24):
    return point(gate_length_um=1.0, finger_width_um=0.5, instances=instances)


def painted(text):
    """Painted rectangles by layer, and the labels, read back from an emitted script."""
    layers, labels, box = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["box", "values"]:
            box = magic.Rect(*(float(word) for word in words[2:6]))
        elif words[:1] == ["paint"]:
            layers.setdefault(words[1], []).append(box)
        elif words[:1] == ["label"]:
            labels.append((words[1], words[3], box))
    return layers, labels


def inside(inner, outer):
    return (outer.x1 <= inner.x1 + 1e-9 and outer.y1 <= inner.y1 + 1e-9
            and inner.x2 <= outer.x2 + 1e-9 and inner.y2 <= outer.y2 + 1e-9)


def area(rect):
    return (rect.x2 - rect.x1) * (rect.y2 - rect.y1)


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


# ---------------------------------------------------------------------------
# Narrow region
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("instances", [12, 13, 24, 40])
def test_every_narrow_varactor_is_placed_once(instances):
    text = rtps_load.cell_script(narrow(instances), cells(NARROW), pathlib.Path("x.gds")).text()
    name = cells(NARROW)["varactor"].name
    places = re.findall(rf"^getcell {name} child 0 0 parent (\S+) (\S+)$", text, re.M)
    assert len(places) == instances
    assert len(set(places)) == instances


@pytest.mark.parametrize("instances", [2, 8, 13, 24, 40, 64])
def test_rows_hold_every_instance_the_last_row_shortest(instances):
    counts = rtps_load.row_counts(instances, 2.18, 1.54)
    assert sum(counts) == instances
    assert all(count == counts[0] for count in counts[:-1])
    assert 0 < counts[-1] <= counts[0]


@pytest.mark.parametrize("folder, sizing", [(FIXTURES, SIZING), (NARROW, narrow())])
def test_ports_are_labelled_on_metal_painted_in_the_top_cell(folder, sizing):
    layers, labels = painted(rtps_load.cell_script(sizing, cells(folder),
                                                   pathlib.Path("x.gds")).text())
    assert sorted(name for name, _, _ in labels) == ["gnd", "rf", "vctrl"]
    for name, layer, box in labels:
        assert any(inside(box, rect) for rect in layers.get(layer, [])), name


def test_narrow_fingers_land_on_islands_clear_of_the_gate_buses():
    varactor = cells(NARROW)["varactor"]
    plan = rtps_load.floorplan(narrow(), varactor)
    gate = magic.bounds(rtps_load.varactor_pads(varactor)["gate_top"])
    assert plan.islands and len(plan.landings) == 1
    island = plan.landings[0].metal
    assert area(island) >= 0.144
    assert plan.bus_edge - island.y2 >= rtps_load.WIDE_SPACE - 1e-9
    assert gate.y1 <= plan.bus_edge < gate.y2


def test_wide_fingers_keep_their_own_landings():
    varactor = cells()["varactor"]
    plan = rtps_load.floorplan(SIZING, varactor)
    assert not plan.islands and len(plan.landings) == 2
    for landing in plan.landings:
        assert area(landing.metal) >= 0.144
        assert inside(landing.vias, landing.metal)
        assert plan.bus_edge - landing.metal.y2 >= rtps_load.WIDE_SPACE - 1e-9


def test_device_script_keeps_narrow_source_drain_on_metal1():
    assert "viasrc 0 viadrn 0" in rtps_load.device_script(narrow()).text()
    assert "viasrc 100 viadrn 100" in rtps_load.device_script(SIZING).text()


@pytest.mark.parametrize("key, value", [
    ("gate_length_um",       0.2),
    ("gate_length_um",       1.5),
    ("finger_width_um",      0.25),
    ("finger_width_um",      4.0),
    ("fingers_per_instance", 2),
    ("instances",            1),
    ("instances",            65),
])
def test_point_outside_the_drawable_region_is_refused(key, value):
    with pytest.raises(rtps_load.LayoutError, match=rf"load\.varactor\.{key} .* drawable range"):
        rtps_load.device_script(point(**{key: value}))


def test_layout_step_refuses_before_magic_runs(tmp_path, monkeypatch, capsys):
    sizing = {"version": cli.SIZING_VERSION, "source": "rtps60.toml", **point(finger_width_um=0.25)}
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))

    def magic_run(*args, **kwargs):
        raise AssertionError("Magic ran")

    monkeypatch.setattr(magic, "run", magic_run)
    assert cli.main(["layout", "--build", str(tmp_path)]) == 2
    message = capsys.readouterr().err
    assert "load.varactor.finger_width_um = 0.25 is outside the drawable range" in message
    assert not (tmp_path / "layout").exists()


def test_stack_refuses_an_area_too_small_for_its_vias():
    with pytest.raises(rtps_load.LayoutError, match="via6"):
        rtps_load.stack(Script(), magic.Rect(0, 0, 1.5, 1.5), "metal5", "metal7")
