# ---------------------------------------------------------------------------
# test_description.py : tests of the design description reader
# ---------------------------------------------------------------------------

import pathlib

import pytest

from nilgai_shift import kit
from nilgai_shift.description import DescriptionError, load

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
    assert description.budget.line_quality > 0


def test_base_case_loads():
    description = load(BASE)
    assert description.path == BASE
    assert description.vdd_v == 1.0
    assert isinstance(description.frequency_ghz, float)
    assert description.load.bias_resistor.device == "rppd"
    assert description.load.decoupling.width_um == 10.0
    assert description.load.series_line.length_deg == 30.0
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
    ("load.bias_resistor", "length_um",       "200"),
    ("load.decoupling",    "width_um",        "2"),
    ("load.decoupling",    "length_um",       "30"),
    ("load.series_line",   "impedance_ohm",   "20"),
    ("load.series_line",   "impedance_ohm",   "120"),
    ("load.series_line",   "length_deg",      "0"),
    ("load.series_line",   "length_deg",      "90"),
    ("budget",             "line_quality",    "1"),
    ("budget",             "coupler_loss_db", "0"),
])
def test_value_at_limit_accepted(tmp_path, section, key, value):
    load(replaced(tmp_path, section, key, value))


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
    ("load.bias_resistor", "length_um"),
    ("load.decoupling",    "width_um"),
    ("load.series_line",   "length_deg"),
    ("budget",             "blocks_and_obt_db"),
])
def test_missing_key(tmp_path, section, key):
    rejected(replaced(tmp_path, section, key, None), f"{section}.{key}", "missing")


@pytest.mark.parametrize("section, line, key", [
    ("design",        "frequency_ghz_typo = 60", "design.frequency_ghz_typo"),
    ("load.varactor", "finger_count = 2",        "load.varactor.finger_count"),
    ("load.varactor", "[load.extra]",            "load.extra"),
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
    ("load.varactor",      "instances",            "0",       "outside the allowed range 1 to 64"),
    ("load.varactor",      "instances",            "65",      "outside the allowed range 1 to 64"),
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
    ("budget",             "blocks_and_obt_db",    "10.01",   "outside the allowed range"),
    ("design",             "frequency_ghz",        "0",       "must be greater than 0"),
    ("design",             "vdd_v",                "-1.2",    "must be greater than 0"),
    ("design",             "name",                 '""',      "must not be empty"),
])
def test_value_past_limit(tmp_path, section, key, value, reason):
    rejected(replaced(tmp_path, section, key, value), f"{section}.{key}", reason)


def test_off_grid_value(tmp_path):
    path = replaced(tmp_path, "load.varactor", "finger_width_um", "1.002")
    rejected(path, "load.varactor.finger_width_um", "off the 5 nm manufacturing grid")


@pytest.mark.parametrize("section, key, value, reason", [
    ("design",             "frequency_ghz",        "true", "expected a number, found boolean"),
    ("load.varactor",      "gate_length_um",       "true", "expected a number, found boolean"),
    ("load.varactor",      "instances",            "true", "expected an integer, found boolean"),
    ("load.varactor",      "instances",            "2.0",  "expected an integer, found float"),
    ("load.bias_resistor", "device",               "1",    "expected a string"),
])
def test_wrong_type(tmp_path, section, key, value, reason):
    rejected(replaced(tmp_path, section, key, value), f"{section}.{key}", reason)
