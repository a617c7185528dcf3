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

CODE_ENTRIES     = 16
GRID_UM          = 0.005
GRID_TOLERANCE   = 1e-9

DEVICES = {
    "varactor":      "sg13_lv_nmos",
    "bias_resistor": "rppd",
    "decoupling":    "cap_cmim",
}

# Design limits, checked besides the kit's model limits.
DESIGN_LIMITS = {
    "varactor": {
        "fingers_per_instance": (1,   2,     ""),
        "instances":            (1,   64,    ""),
    },
    "bias_resistor": {
        "width_um":             (0.5, 100.0, "um"),
        "length_um":            (0.5, 200.0, "um"),
    },
    "decoupling": {
        "width_um":             (2.0, 30.0,  "um"),
        "length_um":            (2.0, 30.0,  "um"),
    },
}

SECTIONS = {
    "":                   ("design", "load"),
    "design":             ("name", "kit", "frequency_ghz", "vdd_v"),
    "load":               ("varactor", "bias_resistor", "decoupling", "code_table"),
    "load.varactor":      ("device", "gate_length_um", "finger_width_um",
                           "fingers_per_instance", "instances"),
    "load.bias_resistor": ("device", "width_um", "length_um"),
    "load.decoupling":    ("device", "width_um", "length_um"),
    "load.code_table":    ("vctrl_v",),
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
class Load:
    varactor:      Varactor
    bias_resistor: Resistor
    decoupling:    Capacitor
    code_table:    tuple[float, ...]


@dataclasses.dataclass(frozen=True)
class Description:
    path:          pathlib.Path
    name:          str
    kit:           str
    frequency_ghz: float
    vdd_v:         float
    load:          Load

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
        if value != expected:
            self.fail(f"{section}.device", f"unknown device {value}, expected {expected}")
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
        device = DEVICES[part]
        if key.endswith("_um"):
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


def _read_code_table(reader: _Reader, load: dict, vdd_v: float) -> tuple[float, ...]:
    section = "load.code_table"
    key     = f"{section}.vctrl_v"
    table   = reader.table(load, section)
    values  = table["vctrl_v"]
    if not isinstance(values, list):
        reader.fail(key, f"expected an array, found {_describe(values)}")
    if len(values) != CODE_ENTRIES:
        reader.fail(key, f"expected {CODE_ENTRIES} entries, found {len(values)}")
    entries = []
    for index, value in enumerate(values, start=1):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            reader.fail(key, f"entry {index}: expected a number, found {_describe(value)}")
        if not 0 <= value <= vdd_v:
            reader.fail(key, f"entry {index}: {_show(value)} V is outside "
                             f"0 to vdd_v {_show(vdd_v)} V")
        entries.append(float(value))
    for index in range(1, len(entries)):
        if entries[index] <= entries[index - 1]:
            reader.fail(key, f"not strictly increasing at entry {index + 1}")
    return tuple(entries)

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
            code_table    = _read_code_table(reader, load_table, vdd_v),
        ),
    )
