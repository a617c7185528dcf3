# ---------------------------------------------------------------------------
# test_description.py : tests of the design description reader
# ---------------------------------------------------------------------------

import pathlib

import pytest

from nilgai_shift import kit
from nilgai_shift.description import CUTS, SHIELDS, DescriptionError, load

ROOT   = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "rtps60.toml"
BASE   = ROOT / "tests" / "cases" / "description" / "valid.toml"

# ---------------------------------------------------------------------------
# Variants of the base file
# ---------------------------------------------------------------------------


def write(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def replaced(tmp_path, section, key, value):
    """Sets KEY of SECTION to VALUE, or removes it when VALUE is None."""
    lines, current, skipping, found = [], None, False, False
    for line in BASE.read_text().splitlines():
        if skipping and line[:1].isspace():
            continue
        skipping = False
        if line.startswith("["):
            current = line.strip("[] ")
        if current == section and line.split("=")[0].strip() == key:
            found, skipping = True, True
            if value is not None:
                lines.append(f"{key} = {value}")
            continue
        lines.append(line)
    assert found, f"{section}.{key} is not in the base file"
    return write(tmp_path, "\n".join(lines) + "\n")


def dropped(tmp_path, section):
    """Base file without the table SECTION and the tables under it."""
    lines, current, found = [], None, False
    for line in BASE.read_text().splitlines():
        if line.startswith("["):
            current = line.strip("[] ")
        if current is not None and (current == section or current.startswith(section + ".")):
            found = True
            continue
        lines.append(line)
    assert found, f"[{section}] is not in the base file"
    return write(tmp_path, "\n".join(lines) + "\n")


def added(tmp_path, section, line):
    text = BASE.read_text()
    assert f"[{section}]\n" in text
    return write(tmp_path, text.replace(f"[{section}]\n", f"[{section}]\n{line}\n"))


def array(values):
    return "[" + ", ".join(str(value) for value in values) + "]"


def rejected(path, key, reason):
    with pytest.raises(DescriptionError) as caught:
        load(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: {key}: ")
    assert reason in message
    return message

# ---------------------------------------------------------------------------
# Accepted
# ---------------------------------------------------------------------------


def test_real_design_loads():
    description = load(DESIGN)
    varactor    = description.load.varactor
    assert description.name == "rtps60"
    assert description.kit == "ihp-sg13g2"
    assert description.frequency_ghz == 60.0
    assert varactor.instance_width_um == pytest.approx(
        varactor.finger_width_um * varactor.fingers_per_instance)
    assert varactor.total_width_um == pytest.approx(
        varactor.instance_width_um * varactor.instances)
    assert description.load.series_line.impedance_ohm > 0
    assert description.coupler.shield in SHIELDS
    assert description.coupler.cut in CUTS
    assert description.lines.obt_line.impedance_ohm > 0
    assert description.budget.line_quality > 0


def test_base_case_loads():
    description = load(BASE)
    assert description.path == BASE
    assert description.vdd_v == 1.0
    assert isinstance(description.frequency_ghz, float)
    assert description.load.bias_resistor.device == "rppd"
    assert description.load.decoupling.width_um == 10.0
    assert description.load.series_line.length_deg == 30.0
    assert description.coupler.shield == "Metal4"
    assert description.coupler.cut == "side"
    assert description.coupler.coupling == 0.72
    assert description.lines.feed_stub.impedance_ohm == 80.0
    assert description.lines.obt_line.length_deg == 85.0
    assert description.budget.coupler_loss_db == 1.5


def test_description_is_frozen():
    description = load(BASE)
    with pytest.raises(AttributeError):
        description.name = "other"


@pytest.mark.parametrize("section, key, value", [
    ("load.varactor",      "finger_width_um", "0.15"),
    ("load.varactor",      "finger_width_um", "10"),
    ("load.varactor",      "gate_length_um",  "0.13"),
    ("load.varactor",      "gate_length_um",  "10.0"),
    ("load.varactor",      "gate_contacts",   "1"),
    ("load.varactor",      "gate_contacts",   "2"),
    ("load.bias_resistor", "length_um",       "200"),
    ("load.decoupling",    "width_um",        "2"),
    ("load.decoupling",    "length_um",       "30"),
    ("load.series_line",   "impedance_ohm",   "20"),
    ("load.series_line",   "impedance_ohm",   "120"),
    ("load.series_line",   "length_deg",      "0"),
    ("load.series_line",   "length_deg",      "90"),
    ("coupler",            "spacing_um",      "2"),
    ("coupler",            "spacing_um",      "30"),
    ("coupler",            "finger_width_um", "0.2"),
    ("coupler",            "finger_width_um", "2"),
    ("coupler",            "finger_space_um", "0.2"),
    ("coupler",            "finger_space_um", "2"),
    ("coupler",            "cut_width_um",    "0.2"),
    ("coupler",            "cut_width_um",    "10"),
    ("coupler",            "coupling",        "0.5"),
    ("coupler",            "coupling",        "0.9"),
    ("coupler",            "impedance_ohm",   "20"),
    ("coupler",            "impedance_ohm",   "120"),
    ("lines.feed_stub",    "impedance_ohm",   "20"),
    ("lines.feed_stub",    "impedance_ohm",   "120"),
    ("lines.feed_stub",    "length_deg",      "0"),
    ("lines.feed_stub",    "length_deg",      "180"),
    ("lines.obt_line",     "impedance_ohm",   "20"),
    ("lines.obt_line",     "impedance_ohm",   "120"),
    ("lines.obt_line",     "length_deg",      "0"),
    ("lines.obt_line",     "length_deg",      "180"),
    ("budget",             "line_quality",    "1"),
    ("budget",             "coupler_loss_db", "0"),
    ("obt",                "tail_current_ma", "0.1"),
    ("obt",                "tail_current_ma", "12"),
    ("obt",                "band_low_ghz",    "1"),
    ("obt",                "band_high_ghz",   "60"),
])
def test_value_at_limit_accepted(tmp_path, section, key, value):
    load(replaced(tmp_path, section, key, value))


@pytest.mark.parametrize("key, value", [
    *(("shield", name) for name in SHIELDS),
    *(("cut",    name) for name in CUTS),
])
def test_choice_accepted(tmp_path, key, value):
    description = load(replaced(tmp_path, "coupler", key, f'"{value}"'))
    assert getattr(description.coupler, key) == value


@pytest.mark.parametrize("device", ["rsil", "rppd"])
def test_either_poly_resistor_accepted_at_the_stub(tmp_path, device):
    description = load(replaced(tmp_path, "blocks.stub_resistor", "device", f'"{device}"'))
    assert description.blocks.stub_resistor.device == device


def test_the_obt_plan_is_read(tmp_path):
    obt = load(BASE).obt
    assert (obt.emitters, obt.tail_current_ma, obt.band_low_ghz, obt.band_high_ghz) == \
        (4, 2.0, 8.3, 9.5)
    assert (obt.far_end.switch_width_um, obt.far_end.switch_fingers) == (240.0, 60)
    assert obt.vga_test_state.emitters == 4


@pytest.mark.parametrize("section, key, value, reason", [
    ("obt",                "emitters",        "0",     "outside the allowed range 1 to 10"),
    ("obt",                "emitters",        "11",    "outside the allowed range"),
    ("obt",                "emitters",        "4.0",   "expected an integer, found float"),
    ("obt.far_end",        "switch_fingers",  "0",     "outside the allowed range 1 to 250"),
    ("obt.far_end",        "switch_fingers",  "23",
     "10.4348 um is outside the kit's model range of a finger's width 0.15 to 10 um"),
    ("obt.far_end",        "switch_length_um", "0.125", "outside the allowed range"),
    ("obt.far_end",        "switch_width_um", "240.002", "off the 5 nm manufacturing grid"),
    ("obt.far_end",        "capacitor_width_um", "30.01", "outside the allowed range"),
    ("obt.vga_test_state", "emitters",        "11",    "outside the allowed range"),
])
def test_obt_part_past_its_limit(tmp_path, section, key, value, reason):
    rejected(replaced(tmp_path, section, key, value), f"{section}.{key}", reason)


@pytest.mark.parametrize("section, key, value", [
    ("obt.far_end",        "switch_fingers",  "24"),
    ("obt.far_end",        "switch_fingers",  "250"),
    ("obt",                "emitters",        "10"),
])
def test_obt_part_at_its_limit(tmp_path, section, key, value):
    load(replaced(tmp_path, section, key, value))


@pytest.mark.parametrize("section", ["obt.far_end", "obt.vga_test_state"])
def test_missing_obt_part(tmp_path, section):
    rejected(dropped(tmp_path, section), section, "missing")


def test_integer_accepted_for_number(tmp_path):
    description = load(replaced(tmp_path, "load.varactor", "finger_width_um", "2"))
    assert description.load.varactor.finger_width_um == 2.0
    assert isinstance(description.load.varactor.finger_width_um, float)


def test_reader_writes_nothing(tmp_path):
    path   = replaced(tmp_path, "design", "name", '"quiet"')
    before = sorted(tmp_path.iterdir())
    load(path)
    assert sorted(tmp_path.iterdir()) == before

# ---------------------------------------------------------------------------
# Rejected
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("section, key", [
    ("design",             "vdd_v"),
    ("load.varactor",      "gate_length_um"),
    ("load.varactor",      "gate_contacts"),
    ("load.bias_resistor", "length_um"),
    ("load.decoupling",    "width_um"),
    ("load.series_line",   "length_deg"),
    ("coupler",            "shield"),
    ("coupler",            "cut"),
    ("coupler",            "spacing_um"),
    ("coupler",            "finger_width_um"),
    ("coupler",            "finger_space_um"),
    ("coupler",            "cut_width_um"),
    ("coupler",            "coupling"),
    ("coupler",            "impedance_ohm"),
    ("lines.feed_stub",    "impedance_ohm"),
    ("lines.feed_stub",    "length_deg"),
    ("lines.obt_line",     "impedance_ohm"),
    ("lines.obt_line",     "length_deg"),
    ("budget",             "blocks_and_obt_db"),
    ("obt",                "tail_current_ma"),
    ("obt",                "band_low_ghz"),
    ("obt",                "band_high_ghz"),
])
def test_missing_key(tmp_path, section, key):
    rejected(replaced(tmp_path, section, key, None), f"{section}.{key}", "missing")


@pytest.mark.parametrize("section", ["coupler", "lines.feed_stub", "lines.obt_line", "obt"])
def test_missing_table(tmp_path, section):
    rejected(dropped(tmp_path, section), section, "missing")


@pytest.mark.parametrize("section, line, key", [
    ("design",          "frequency_ghz_typo = 60", "design.frequency_ghz_typo"),
    ("load.varactor",   "finger_count = 2",        "load.varactor.finger_count"),
    ("load.varactor",   "[load.extra]",            "load.extra"),
    ("coupler",         'shield_layer = "Metal4"', "coupler.shield_layer"),
    ("lines.feed_stub", "width_um = 5",            "lines.feed_stub.width_um"),
    ("lines.obt_line",  "length_um = 50",          "lines.obt_line.length_um"),
    ("lines.obt_line",  "[lines.extra]",           "lines.extra"),
    ("obt",             "band_ghz = 15",           "obt.band_ghz"),
])
def test_unknown_key(tmp_path, section, line, key):
    rejected(added(tmp_path, section, line), key, "unknown key")


def test_garbled_file(tmp_path):
    path    = write(tmp_path, BASE.read_text().replace("vdd_v         = 1.0", "vdd_v = = 1.0"))
    message = rejected(path, "-", "line 9")
    assert "column" in message


def test_missing_file(tmp_path):
    rejected(tmp_path / "absent.toml", "-", "cannot read: ")


@pytest.mark.parametrize("section, expected", [
    ("load.varactor",      "sg13_lv_nmos"),
    ("load.bias_resistor", "rppd"),
    ("load.decoupling",    "cap_cmim"),
    ("blocks.stub_resistor", "rsil or rppd"),
])
def test_unknown_device(tmp_path, section, expected):
    path = replaced(tmp_path, section, "device", '"nmos_x"')
    rejected(path, f"{section}.device", f"unknown device nmos_x, expected {expected}")


def test_kit_not_installed(tmp_path):
    path = replaced(tmp_path, "design", "kit", '"nokit"')
    rejected(path, "design.kit", f"kit nokit is not installed under {kit.pdk_root()}")


def test_empty_pdk_root(tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert kit.kit_root("ihp-sg13g2") == empty / "ihp-sg13g2"
    rejected(BASE, "design.kit", f"kit ihp-sg13g2 is not installed under {empty}")


def test_installed_kit_not_supported(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = replaced(tmp_path, "design", "kit", '"nokit"')
    rejected(path, "design.kit", "kit nokit is not supported, expected ihp-sg13g2")


@pytest.mark.parametrize("section, key, value, reason", [
    ("load.varactor",      "finger_width_um",      "0.145",
     "0.145 um is outside the kit's model range 0.15 to 10 um"),
    ("load.varactor",      "finger_width_um",      "10.005",  "model range"),
    ("load.varactor",      "gate_length_um",       "0.125",
     "0.125 um is outside the kit's model range 0.13 to 10 um"),
    ("load.varactor",      "gate_length_um",       "10.005",  "model range"),
    ("load.varactor",      "fingers_per_instance", "0",       "outside the allowed range 1 to 2"),
    ("load.varactor",      "fingers_per_instance", "3",       "outside the allowed range 1 to 2"),
    ("load.varactor",      "gate_contacts",        "0",       "outside the allowed range 1 to 2"),
    ("load.varactor",      "gate_contacts",        "3",       "outside the allowed range 1 to 2"),
    ("load.varactor",      "instances",            "0",       "outside the allowed range 1 to 64"),
    ("load.varactor",      "instances",            "65",      "outside the allowed range 1 to 64"),
    ("load.varactor",      "gate_contacts",        "0",       "outside the allowed range 1 to 2"),
    ("load.varactor",      "gate_contacts",        "3",       "outside the allowed range 1 to 2"),
    ("load.bias_resistor", "width_um",             "0.495",   "outside the allowed range"),
    ("load.bias_resistor", "width_um",             "100.005", "outside the allowed range"),
    ("load.bias_resistor", "length_um",            "0.495",   "outside the allowed range"),
    ("load.bias_resistor", "length_um",            "200.005", "outside the allowed range"),
    ("load.decoupling",    "width_um",             "1.995",   "outside the allowed range"),
    ("load.decoupling",    "width_um",             "30.005",  "outside the allowed range"),
    ("load.decoupling",    "length_um",            "1.995",   "outside the allowed range"),
    ("load.decoupling",    "length_um",            "30.005",  "outside the allowed range"),
    ("load.series_line",   "impedance_ohm",        "19.99",
     "19.99 ohm is outside the allowed range 20 to 120 ohm"),
    ("load.series_line",   "impedance_ohm",        "120.01",  "outside the allowed range"),
    ("load.series_line",   "length_deg",           "-0.01",   "outside the allowed range"),
    ("load.series_line",   "length_deg",           "90.01",
     "90.01 deg is outside the allowed range 0 to 90 deg"),
    ("budget",             "line_quality",         "0.99",
     "0.99 is outside the allowed range 1 to 100"),
    ("budget",             "coupler_loss_db",      "-0.01",   "outside the allowed range"),
    ("coupler",            "spacing_um",           "1.995",
     "1.995 um is outside the allowed range 2 to 30 um"),
    ("coupler",            "spacing_um",           "30.005",  "outside the allowed range"),
    ("coupler",            "finger_width_um",      "0.195",
     "0.195 um is outside the allowed range 0.2 to 2 um"),
    ("coupler",            "finger_width_um",      "2.005",   "outside the allowed range"),
    ("coupler",            "finger_space_um",      "0.195",   "outside the allowed range"),
    ("coupler",            "finger_space_um",      "2.005",   "outside the allowed range"),
    ("coupler",            "cut_width_um",         "0.195",   "outside the allowed range"),
    ("coupler",            "cut_width_um",         "10.005",
     "10.005 um is outside the allowed range 0.2 to 10 um"),
    ("coupler",            "coupling",             "0.49",
     "0.49 is outside the allowed range 0.5 to 0.9"),
    ("coupler",            "coupling",             "0.91",    "outside the allowed range"),
    ("coupler",            "impedance_ohm",        "19.99",   "outside the allowed range"),
    ("coupler",            "impedance_ohm",        "120.01",  "outside the allowed range"),
    ("lines.feed_stub",    "impedance_ohm",        "19.99",   "outside the allowed range"),
    ("lines.feed_stub",    "impedance_ohm",        "120.01",  "outside the allowed range"),
    ("lines.feed_stub",    "length_deg",           "-0.01",   "outside the allowed range"),
    ("lines.feed_stub",    "length_deg",           "180.01",
     "180.01 deg is outside the allowed range 0 to 180 deg"),
    ("lines.obt_line",     "impedance_ohm",        "19.99",
     "19.99 ohm is outside the allowed range 20 to 120 ohm"),
    ("lines.obt_line",     "impedance_ohm",        "120.01",  "outside the allowed range"),
    ("lines.obt_line",     "length_deg",           "-0.01",   "outside the allowed range"),
    ("lines.obt_line",     "length_deg",           "180.01",  "outside the allowed range"),
    ("coupler",            "shield",               '"Metal3"',
     "'Metal3' is not one of Metal4, Metal5"),
    ("coupler",            "shield",               '"metal4"',  "is not one of"),
    ("coupler",            "shield",               '""',        "is not one of"),
    ("coupler",            "cut",                  '"diagonal"',
     "'diagonal' is not one of uncut, centre, side"),
    ("coupler",            "cut",                  '"Side"',    "is not one of"),
    ("budget",             "blocks_and_obt_db",    "10.01",   "outside the allowed range"),
    ("obt",                "tail_current_ma",      "0.09",
     "0.09 mA is outside the allowed range 0.1 to 12 mA"),
    ("obt",                "tail_current_ma",      "12.01",   "outside the allowed range"),
    ("obt",                "band_low_ghz",         "0.99",    "outside the allowed range"),
    ("obt",                "band_high_ghz",        "60.01",
     "60.01 GHz is outside the allowed range 1 to 60 GHz"),
    ("obt",                "band_high_ghz",        "8.3",
     "8.3 GHz is not above obt.band_low_ghz 8.3 GHz"),
    ("design",             "frequency_ghz",        "0",       "must be greater than 0"),
    ("design",             "vdd_v",                "-1.2",    "must be greater than 0"),
    ("design",             "name",                 '""',      "must not be empty"),
])
def test_value_past_limit(tmp_path, section, key, value, reason):
    rejected(replaced(tmp_path, section, key, value), f"{section}.{key}", reason)


def test_a_band_low_edge_above_its_high_edge_is_refused(tmp_path):
    path = replaced(tmp_path, "obt", "band_low_ghz", "9.6")
    rejected(path, "obt.band_high_ghz", "9.5 GHz is not above obt.band_low_ghz 9.6 GHz")


@pytest.mark.parametrize("section, key, value", [
    ("load.varactor", "finger_width_um", "1.002"),
    ("coupler",       "spacing_um",      "5.002"),
    ("coupler",       "finger_width_um", "0.502"),
    ("coupler",       "finger_space_um", "0.498"),
    ("coupler",       "cut_width_um",    "2.001"),
])
def test_off_grid_value(tmp_path, section, key, value):
    path = replaced(tmp_path, section, key, value)
    rejected(path, f"{section}.{key}", "off the 5 nm manufacturing grid")


@pytest.mark.parametrize("section, key, value, reason", [
    ("design",             "frequency_ghz",        "true", "expected a number, found boolean"),
    ("load.varactor",      "gate_length_um",       "true", "expected a number, found boolean"),
    ("load.varactor",      "instances",            "true", "expected an integer, found boolean"),
    ("load.varactor",      "instances",            "2.0",  "expected an integer, found float"),
    ("load.bias_resistor", "device",               "1",    "expected a string"),
    ("coupler",            "shield",               "4",    "expected a string, found integer 4"),
    ("coupler",            "cut",                  "true", "expected a string, found boolean"),
    ("coupler",            "spacing_um",           '"5"',  "expected a number, found string"),
    ("coupler",            "coupling",             "true", "expected a number, found boolean"),
    ("coupler",            "impedance_ohm",        "[50]", "expected a number, found array"),
    ("lines.feed_stub",    "impedance_ohm",        '"80"', "expected a number, found string"),
    ("lines.obt_line",     "length_deg",           "nan",  "expected a finite number"),
    ("obt",                "tail_current_ma",      '"5"',  "expected a number, found string"),
    ("obt",                "band_low_ghz",         "inf",  "expected a finite number"),
])
def test_wrong_type(tmp_path, section, key, value, reason):
    rejected(replaced(tmp_path, section, key, value), f"{section}.{key}", reason)
