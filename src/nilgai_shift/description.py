# ---------------------------------------------------------------------------
# description.py : reader of the design description
# ---------------------------------------------------------------------------

import dataclasses
import datetime
import json
import math
import os
import pathlib
import tomllib

from nilgai_shift import kit as kits

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

GRID_UM          = 0.005
GRID_TOLERANCE   = 1e-9

DEVICES = {
    "varactor":      "sg13_lv_nmos",
    "bias_resistor": "rppd",
    "decoupling":    "cap_cmim",
    "dc_block":       "cap_cmim",
    "stub_capacitor": "cap_cmim",
    "stub_resistor":  ("rsil", "rppd"),
}

# Design limits, checked besides the kit's model limits.
DESIGN_LIMITS = {
    "varactor": {
        "fingers_per_instance": (1,   2,     ""),
        "instances":            (1,   64,    ""),
        "gate_contacts":        (1,   2,     ""),
    },
    "bias_resistor": {
        "width_um":             (0.5, 100.0, "um"),
        "length_um":            (0.5, 200.0, "um"),
    },
    "decoupling": {
        "width_um":             (2.0, 30.0,  "um"),
        "length_um":            (2.0, 30.0,  "um"),
    },
    "series_line": {
        "impedance_ohm":        (20.0, 120.0, "ohm"),
        "length_deg":           (0.0,  90.0,  "deg"),
    },
    "dc_block": {
        "width_um":             (2.0, 30.0,  "um"),
        "length_um":            (2.0, 30.0,  "um"),
    },
    "stub_capacitor": {
        "width_um":             (2.0, 30.0,  "um"),
        "length_um":            (2.0, 30.0,  "um"),
    },
    "stub_resistor": {
        "width_um":             (0.5, 100.0, "um"),
        "length_um":            (0.5, 200.0, "um"),
    },
    "coupler": {
        "spacing_um":           (2.0,  30.0,  "um"),
        "finger_width_um":      (0.2,  2.0,   "um"),
        "finger_space_um":      (0.2,  2.0,   "um"),
        "cut_width_um":         (0.2,  10.0,  "um"),
        "coupling":             (0.5,  0.9,   ""),
        "impedance_ohm":        (20.0, 120.0, "ohm"),
    },
    "feed_stub": {
        "impedance_ohm":        (20.0, 120.0, "ohm"),
        "length_deg":           (0.0,  180.0, "deg"),
    },
    "obt_line": {
        "impedance_ohm":        (20.0, 120.0, "ohm"),
        "length_deg":           (0.0,  180.0, "deg"),
    },
    "obt": {
        "emitters":             (1,    10,    ""),
        "tail_current_ma":      (0.1,  12.0,  "mA"),
        "band_low_ghz":         (1.0,  60.0,  "GHz"),
        "band_high_ghz":        (1.0,  60.0,  "GHz"),
    },
    "far_end": {
        "capacitor_width_um":   (2.0,  30.0,  "um"),
        "capacitor_length_um":  (2.0,  30.0,  "um"),
        "switch_width_um":      (0.15, 1000.0, "um"),
        "switch_length_um":     (0.13, 10.0,  "um"),
        "switch_fingers":       (1,    250,   ""),
        "bias_width_um":        (0.5,  100.0, "um"),
        "bias_length_um":       (0.5,  200.0, "um"),
    },
    "vga_test_state": {
        "capacitor_width_um":   (2.0,  30.0,  "um"),
        "capacitor_length_um":  (2.0,  30.0,  "um"),
        "emitters":             (1,    10,    ""),
        "bias_width_um":        (0.5,  100.0, "um"),
        "bias_length_um":       (0.5,  200.0, "um"),
    },
    "budget": {
        "line_quality":         (1.0,  100.0, ""),
        "coupler_loss_db":      (0.0,  10.0,  "dB"),
        "blocks_and_obt_db":    (0.0,  10.0,  "dB"),
    },
}

SHIELDS = ("Metal4", "Metal5")
CUTS    = ("uncut", "centre", "side")

SECTIONS = {
    "":                   ("design", "load", "coupler", "lines", "blocks", "obt", "budget"),
    "design":             ("name", "kit", "frequency_ghz", "vdd_v"),
    "load":               ("varactor", "bias_resistor", "decoupling", "series_line"),
    "load.varactor":      ("device", "gate_length_um", "finger_width_um",
                           "fingers_per_instance", "instances", "gate_contacts"),
    "load.bias_resistor": ("device", "width_um", "length_um"),
    "load.decoupling":    ("device", "width_um", "length_um"),
    "load.series_line":   ("impedance_ohm", "length_deg"),
    "coupler":            ("shield", "cut", "spacing_um", "finger_width_um", "finger_space_um",
                           "cut_width_um", "coupling", "impedance_ohm"),
    "lines":              ("feed_stub", "obt_line"),
    "lines.feed_stub":    ("impedance_ohm", "length_deg"),
    "lines.obt_line":     ("impedance_ohm", "length_deg"),
    "blocks":             ("dc_block", "stub_capacitor", "stub_resistor"),
    "blocks.dc_block":       ("device", "width_um", "length_um"),
    "blocks.stub_capacitor": ("device", "width_um", "length_um"),
    "blocks.stub_resistor":  ("device", "width_um", "length_um"),
    "obt":                ("emitters", "tail_current_ma", "band_low_ghz", "band_high_ghz",
                           "far_end", "vga_test_state"),
    "obt.far_end":        ("capacitor_width_um", "capacitor_length_um", "switch_width_um",
                           "switch_length_um", "switch_fingers", "bias_width_um",
                           "bias_length_um"),
    "obt.vga_test_state": ("capacitor_width_um", "capacitor_length_um", "emitters",
                           "bias_width_um", "bias_length_um"),
    "budget":             ("line_quality", "coupler_loss_db", "blocks_and_obt_db"),
}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------


class DescriptionError(Exception):
    def __init__(self, file, key: str, reason: str):
        self.file   = str(file)
        self.key    = key
        self.reason = " ".join(str(reason).split())
        super().__init__(f"{self.file}: {self.key}: {self.reason}")


@dataclasses.dataclass(frozen=True)
class Varactor:
    device:               str
    gate_length_um:       float
    finger_width_um:      float
    fingers_per_instance: int
    instances:            int
    gate_contacts:        int     # gate ends contacted in the layout, 1 or 2

    @property
    def instance_width_um(self) -> float:
        return self.finger_width_um * self.fingers_per_instance

    @property
    def total_width_um(self) -> float:
        return self.instance_width_um * self.instances


@dataclasses.dataclass(frozen=True)
class Resistor:
    device:    str
    width_um:  float
    length_um: float


@dataclasses.dataclass(frozen=True)
class Capacitor:
    device:    str
    width_um:  float
    length_um: float


@dataclasses.dataclass(frozen=True)
class Line:
    impedance_ohm: float
    length_deg:    float


@dataclasses.dataclass(frozen=True)
class Load:
    varactor:      Varactor
    bias_resistor: Resistor
    decoupling:    Capacitor
    series_line:   Line


@dataclasses.dataclass(frozen=True)
class Coupler:
    shield:          str
    cut:             str
    spacing_um:      float
    finger_width_um: float
    finger_space_um: float
    cut_width_um:    float
    coupling:        float
    impedance_ohm:   float


@dataclasses.dataclass(frozen=True)
class Lines:
    feed_stub: Line
    obt_line:  Line


@dataclasses.dataclass(frozen=True)
class Blocks:
    dc_block:       Capacitor
    stub_capacitor: Capacitor
    stub_resistor:  Resistor


@dataclasses.dataclass(frozen=True)
class FarEnd:
    """Switched RF short at each col pin: cap_cmim, then sg13_lv_nmos to gnd, rppd bias."""
    capacitor_width_um:  float
    capacitor_length_um: float
    switch_width_um:     float
    switch_length_um:    float
    switch_fingers:      int
    bias_width_um:       float
    bias_length_um:      float


@dataclasses.dataclass(frozen=True)
class VgaTestState:
    """vga_trim's input in its test state: cap_cmim, off npn13G2, rppd base bias."""
    capacitor_width_um:  float
    capacitor_length_um: float
    emitters:            int
    bias_width_um:       float
    bias_length_um:      float


@dataclasses.dataclass(frozen=True)
class Obt:
    emitters:        int
    tail_current_ma: float
    band_low_ghz:    float
    band_high_ghz:   float
    far_end:         FarEnd
    vga_test_state:  VgaTestState


@dataclasses.dataclass(frozen=True)
class Budget:
    line_quality:      float
    coupler_loss_db:   float
    blocks_and_obt_db: float


@dataclasses.dataclass(frozen=True)
class Description:
    path:          pathlib.Path
    name:          str
    kit:           str
    frequency_ghz: float
    vdd_v:         float
    load:          Load
    coupler:       Coupler
    lines:         Lines
    blocks:        Blocks
    obt:           Obt
    budget:        Budget

# ---------------------------------------------------------------------------
# Value checks
# ---------------------------------------------------------------------------


def _show(value) -> str:
    if isinstance(value, float) and value.is_integer():
        return str(int(value))
    return repr(value)


def _describe(value) -> str:
    if isinstance(value, bool):
        return f"boolean {'true' if value else 'false'}"
    if isinstance(value, int):
        return f"integer {value}"
    if isinstance(value, float):
        return f"float {value!r}"
    if isinstance(value, str):
        return f"string {json.dumps(value)}"
    if isinstance(value, list):
        return "array"
    if isinstance(value, dict):
        return "table"
    if isinstance(value, (datetime.datetime, datetime.date, datetime.time)):
        return "date or time"
    return type(value).__name__


def _with_unit(value, unit: str) -> str:
    return f"{_show(value)} {unit}" if unit else _show(value)


class _Reader:
    def __init__(self, file: str):
        self.file = file

    def fail(self, key: str, reason: str):
        raise DescriptionError(self.file, key, reason)

    def table(self, parent: dict, section: str) -> dict:
        name  = section.rpartition(".")[2]
        value = parent[name] if section else parent
        if not isinstance(value, dict):
            self.fail(section, f"expected a table, found {_describe(value)}")
        allowed = SECTIONS[section]
        for key in value:
            if key not in allowed:
                self.fail(f"{section}.{key}" if section else key, "unknown key")
        for key in allowed:
            if key not in value:
                self.fail(f"{section}.{key}" if section else key, "missing")
        return value

    def string(self, table: dict, section: str, key: str) -> str:
        value = table[key]
        if not isinstance(value, str):
            self.fail(f"{section}.{key}", f"expected a string, found {_describe(value)}")
        return value

    def number(self, table: dict, section: str, key: str) -> float:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{section}.{key}", f"expected a number, found {_describe(value)}")
        if not math.isfinite(value):
            self.fail(f"{section}.{key}", f"expected a finite number, found {_show(value)}")
        return float(value)

    def integer(self, table: dict, section: str, key: str) -> int:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(f"{section}.{key}", f"expected an integer, found {_describe(value)}")
        return value

    def positive(self, table: dict, section: str, key: str) -> float:
        value = self.number(table, section, key)
        if value <= 0:
            self.fail(f"{section}.{key}", f"must be greater than 0, found {_show(value)}")
        return value

    def device(self, table: dict, section: str, part: str) -> str:
        value    = self.string(table, section, "device")
        expected = DEVICES[part]
        choices  = expected if isinstance(expected, tuple) else (expected,)
        if value not in choices:
            self.fail(f"{section}.device", f"unknown device {value}, expected "
                                           f"{' or '.join(choices)}")
        return value

    def within(self, value, low, high, unit: str, key: str, source: str):
        if not low <= value <= high:
            self.fail(key, f"{_with_unit(value, unit)} is outside {source} "
                           f"{_show(low)} to {_with_unit(high, unit)}")

    def on_grid(self, value: float, key: str):
        steps = round(value / GRID_UM)
        if abs(value - steps * GRID_UM) > GRID_TOLERANCE:
            self.fail(key, f"{_show(value)} um is off the 5 nm manufacturing grid")

    def measure(self, table: dict, section: str, part: str, key: str):
        name   = f"{section}.{key}"
        device = DEVICES.get(part)
        if key.endswith("_um") or part not in DEVICES:
            value = self.number(table, section, key)
        else:
            value = self.integer(table, section, key)
        if key in kits.MODEL_LIMITS.get(device, {}):
            low, high, unit = kits.MODEL_LIMITS[device][key]
            self.within(value, low, high, unit, name, "the kit's model range")
        if key in DESIGN_LIMITS.get(part, {}):
            low, high, unit = DESIGN_LIMITS[part][key]
            self.within(value, low, high, unit, name, "the allowed range")
        if key.endswith("_um"):
            self.on_grid(value, name)
        return value

# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------


def _read_kit(reader: _Reader, table: dict) -> str:
    value = reader.string(table, "design", "kit")
    if not kits.is_installed(value):
        reader.fail("design.kit", f"kit {value} is not installed under {kits.pdk_root()}")
    if not kits.is_supported(value):
        supported = ", ".join(kits.SUPPORTED_KITS)
        reader.fail("design.kit", f"kit {value} is not supported, expected {supported}")
    return value


def _read_varactor(reader: _Reader, load: dict) -> Varactor:
    section = "load.varactor"
    table   = reader.table(load, section)
    return Varactor(
        device               = reader.device(table, section, "varactor"),
        gate_length_um       = reader.measure(table, section, "varactor", "gate_length_um"),
        finger_width_um      = reader.measure(table, section, "varactor", "finger_width_um"),
        fingers_per_instance = reader.measure(table, section, "varactor", "fingers_per_instance"),
        instances            = reader.measure(table, section, "varactor", "instances"),
        gate_contacts        = reader.measure(table, section, "varactor", "gate_contacts"),
    )


def _read_resistor(reader: _Reader, load: dict) -> Resistor:
    section = "load.bias_resistor"
    table   = reader.table(load, section)
    return Resistor(
        device    = reader.device(table, section, "bias_resistor"),
        width_um  = reader.measure(table, section, "bias_resistor", "width_um"),
        length_um = reader.measure(table, section, "bias_resistor", "length_um"),
    )


def _read_capacitor(reader: _Reader, load: dict) -> Capacitor:
    section = "load.decoupling"
    table   = reader.table(load, section)
    return Capacitor(
        device    = reader.device(table, section, "decoupling"),
        width_um  = reader.measure(table, section, "decoupling", "width_um"),
        length_um = reader.measure(table, section, "decoupling", "length_um"),
    )


def _read_line(reader: _Reader, load: dict) -> Line:
    section = "load.series_line"
    table   = reader.table(load, section)
    return Line(
        impedance_ohm = reader.measure(table, section, "series_line", "impedance_ohm"),
        length_deg    = reader.measure(table, section, "series_line", "length_deg"),
    )


def _read_choice(reader: _Reader, table: dict, section: str, key: str, choices) -> str:
    value = reader.string(table, section, key)
    if value not in choices:
        reader.fail(f"{section}.{key}", f"{value!r} is not one of {', '.join(choices)}")
    return value


def _read_coupler(reader: _Reader, top: dict) -> Coupler:
    section = "coupler"
    table   = reader.table(top, section)
    values  = {key: reader.measure(table, section, "coupler", key)
               for key in SECTIONS[section][2:]}
    return Coupler(shield=_read_choice(reader, table, section, "shield", SHIELDS),
                   cut=_read_choice(reader, table, section, "cut", CUTS), **values)


def _read_lines(reader: _Reader, top: dict) -> Lines:
    lines = reader.table(top, "lines")
    result = {}
    for name in SECTIONS["lines"]:
        section = f"lines.{name}"
        table   = reader.table(lines, section)
        result[name] = Line(
            impedance_ohm = reader.measure(table, section, name, "impedance_ohm"),
            length_deg    = reader.measure(table, section, name, "length_deg"),
        )
    return Lines(**result)


def _read_blocks(reader: _Reader, top: dict) -> Blocks:
    blocks = reader.table(top, "blocks")
    result = {}
    for name, kind in (("dc_block", Capacitor), ("stub_capacitor", Capacitor),
                       ("stub_resistor", Resistor)):
        section = f"blocks.{name}"
        table   = reader.table(blocks, section)
        result[name] = kind(
            device    = reader.device(table, section, name),
            width_um  = reader.measure(table, section, name, "width_um"),
            length_um = reader.measure(table, section, name, "length_um"),
        )
    return Blocks(**result)


def _read_obt_part(reader: _Reader, obt: dict, name: str, kind):
    section = f"obt.{name}"
    table   = reader.table(obt, section)
    values  = {}
    for key in SECTIONS[section]:
        if key.endswith("_um"):
            values[key] = reader.measure(table, section, name, key)
        else:
            values[key] = reader.integer(table, section, key)
            low, high, unit = DESIGN_LIMITS[name][key]
            reader.within(values[key], low, high, unit, f"{section}.{key}", "the allowed range")
    return kind(**values)


def _read_obt(reader: _Reader, top: dict) -> Obt:
    table = reader.table(top, "obt")
    emitters = reader.integer(table, "obt", "emitters")
    low, high, unit = DESIGN_LIMITS["obt"]["emitters"]
    reader.within(emitters, low, high, unit, "obt.emitters", "the allowed range")
    obt = Obt(emitters=emitters,
              **{key: reader.measure(table, "obt", "obt", key)
                 for key in ("tail_current_ma", "band_low_ghz", "band_high_ghz")},
              far_end=_read_obt_part(reader, table, "far_end", FarEnd),
              vga_test_state=_read_obt_part(reader, table, "vga_test_state", VgaTestState))
    switch = obt.far_end
    finger = switch.switch_width_um / switch.switch_fingers
    low, high, unit = kits.MODEL_LIMITS["sg13_lv_nmos"]["finger_width_um"]
    reader.within(round(finger, 4), low, high, unit, "obt.far_end.switch_fingers",
                  "the kit's model range of a finger's width")
    low, high, unit = kits.MODEL_LIMITS["sg13_lv_nmos"]["gate_length_um"]
    reader.within(switch.switch_length_um, low, high, unit, "obt.far_end.switch_length_um",
                  "the kit's model range")
    if not obt.band_high_ghz > obt.band_low_ghz:
        reader.fail("obt.band_high_ghz", f"{_show(obt.band_high_ghz)} GHz is not above "
                                         f"obt.band_low_ghz {_show(obt.band_low_ghz)} GHz")
    return obt


def _read_budget(reader: _Reader, top: dict) -> Budget:
    table = reader.table(top, "budget")
    return Budget(
        line_quality      = reader.measure(table, "budget", "budget", "line_quality"),
        coupler_loss_db   = reader.measure(table, "budget", "budget", "coupler_loss_db"),
        blocks_and_obt_db = reader.measure(table, "budget", "budget", "blocks_and_obt_db"),
    )

# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------


def load(path: str | os.PathLike) -> Description:
    file   = os.fspath(path)
    reader = _Reader(file)
    try:
        raw = pathlib.Path(path).read_bytes()
    except OSError as error:
        reader.fail("-", f"cannot read: {error.strerror or error}")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        reader.fail("-", f"cannot read: not UTF-8 text at byte {error.start}")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        reader.fail("-", f"not valid TOML: {error}")

    top    = reader.table(data, "")
    design = reader.table(top, "design")
    name   = reader.string(design, "design", "name")
    if not name.strip():
        reader.fail("design.name", "must not be empty")
    kit           = _read_kit(reader, design)
    frequency_ghz = reader.positive(design, "design", "frequency_ghz")
    vdd_v         = reader.positive(design, "design", "vdd_v")

    load_table = reader.table(top, "load")
    return Description(
        path          = pathlib.Path(path),
        name          = name,
        kit           = kit,
        frequency_ghz = frequency_ghz,
        vdd_v         = vdd_v,
        load          = Load(
            varactor      = _read_varactor(reader, load_table),
            bias_resistor = _read_resistor(reader, load_table),
            decoupling    = _read_capacitor(reader, load_table),
            series_line   = _read_line(reader, load_table),
        ),
        coupler       = _read_coupler(reader, top),
        lines         = _read_lines(reader, top),
        blocks        = _read_blocks(reader, top),
        obt           = _read_obt(reader, top),
        budget        = _read_budget(reader, top),
    )
