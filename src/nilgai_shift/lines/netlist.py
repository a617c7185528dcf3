# ---------------------------------------------------------------------------
# netlist.py : SPICE subcircuits of coupled and single lines
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from nilgai_shift.lines.coupled import CoupledLine, SingleLine

SECTIONS_PER_WAVELENGTH = 20
RULE_FREQUENCY_HZ       = 100e9

# A shield island joined to the rest only through capacitors has no DC path,
# and ngspice's operating point then falls back on gmin and source stepping.
# Each such island gets this resistor to ground; on a 68 um section of the
# 60 GHz pair it is over 1e7 times the island's reactance at 1 GHz.
LEAK_OHM                = 1e12

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


class NetlistError(Exception):
    pass


def _number(value: float) -> str:
    return f"{value:.6e}"


def _name(name) -> str:
    if not isinstance(name, str) or not NAME.match(name):
        raise NetlistError(f"subcircuit name {name!r} must be a letter then letters, digits or '_'")
    return name


def _length(line) -> float:
    length = getattr(line, "length_m", None)
    if not isinstance(length, (int, float)) or not math.isfinite(length) or length <= 0:
        raise NetlistError(f"line length {length!r} must be a finite positive number of metres")
    return float(length)


def _coupled(line) -> CoupledLine:
    if not isinstance(line, CoupledLine):
        raise NetlistError(f"needs a CoupledLine, got {type(line).__name__}")
    _length(line)
    return line


# ---------------------------------------------------------------------------
# Provenance lines
# ---------------------------------------------------------------------------

def _series_comment(line: CoupledLine) -> str:
    r, l = line.resistance, line.inductance
    return (f"* per metre at {_number(line.frequency_hz)} Hz: "
            f"R11 {_number(r[0, 0])} R12 {_number(r[0, 1])} R22 {_number(r[1, 1])} ohm/m, "
            f"L11 {_number(l[0, 0])} L12 {_number(l[0, 1])} L22 {_number(l[1, 1])} H/m")


def _shunt_comment(line: CoupledLine) -> str:
    shunt = line.shunt
    return (f"* shield '{shunt.cut}' per metre: C_S {_number(shunt.strip_shield)} "
            f"C_G {_number(shunt.shield_ground)} C_SS {_number(shunt.strip_strip)} "
            f"C_SG {_number(shunt.strip_ground)} C_f {_number(shunt.cut_gap)} F/m, "
            f"finger inner {_number(shunt.finger_inner)} outer {_number(shunt.finger_outer)} ohm m")


# ---------------------------------------------------------------------------
# Section rule
# ---------------------------------------------------------------------------

def section_limit_m(line: CoupledLine) -> float:
    """A twentieth of the guided wavelength at 100 GHz on the slower mode."""
    _coupled(line)
    modes = line.modes(2 * math.pi * RULE_FREQUENCY_HZ)
    beta = max(modes[mode]["gamma"].imag for mode in ("even", "odd"))
    if not beta > 0:
        raise NetlistError(f"phase constant {beta} at {RULE_FREQUENCY_HZ:g} Hz is not positive")
    return 2 * math.pi / beta / SECTIONS_PER_WAVELENGTH


def default_sections(line: CoupledLine) -> int:
    """Fewest sections each shorter than section_limit_m."""
    return math.floor(_length(line) / section_limit_m(line)) + 1


# ---------------------------------------------------------------------------
# Shunt network of one node
# ---------------------------------------------------------------------------

def _shunt_plan(line: CoupledLine) -> tuple[list, list[str]]:
    """Elements with shorted resistors merged away, and one node of each floating island."""
    items = line.shunt.elements()
    merged = {}

    def root(node):
        while node in merged:
            node = merged[node]
        return node

    anchors = ("s1", "s2", "0")
    for kind, a, b, value in items:
        a, b = root(a), root(b)
        if kind != "r" or value != 0 or a == b:
            continue
        if a in anchors and b in anchors:
            raise NetlistError(f"the shield network shorts {a} to {b}")
        if b in anchors:
            a, b = b, a
        merged[b] = a
    kept = []
    for kind, a, b, value in items:
        a, b = root(a), root(b)
        if (kind == "r" and value == 0) or a == b:
            continue
        kept.append((kind, a, b, value))

    # Islands joined only through capacitors
    links = {}
    for kind, a, b, value in kept:
        if kind == "r":
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
    seen, floating = set(), []
    for start in [*anchors, *sorted({node for item in kept for node in item[1:3]})]:
        if start in seen:
            continue
        if start not in anchors:
            floating.append(start)
        stack = [start]
        while stack:
            node = stack.pop()
            if node not in seen:
                seen.add(node)
                stack += links.get(node, ())
    return kept, floating


def _shunt_lines(plan, index: int, strip_one: str, strip_two: str, weight: float,
                 length_m: float) -> list[str]:
    kept, floating = plan
    outer = {"s1": strip_one, "s2": strip_two, "0": "gnd"}

    def node(name):
        return outer.get(name, f"{name}_{index}")

    lines = []
    for number, (kind, a, b, value) in enumerate(kept):
        if kind == "c":
            lines.append(f"Csh{index}_{number} {node(a)} {node(b)} {_number(value * length_m * weight)}")
        else:
            lines.append(f"Rsh{index}_{number} {node(a)} {node(b)} {_number(value / (length_m * weight))}")
    for number, name in enumerate(floating):
        lines.append(f"Rleak{index}_{number} {node(name)} gnd {_number(LEAK_OHM)}")
    return lines


# ---------------------------------------------------------------------------
# Coupled pair as a ladder
# ---------------------------------------------------------------------------

def coupler_ladder(name: str, line: CoupledLine, sections: int | None = None) -> str:
    """Pi-section ladder of a coupled pair, valid in .op, .ac, .sp and .tran.

    Pins p1 p2 p3 p4 gnd: p1 and p2 are the near ends of strips 1 and 2, p3
    and p4 their far ends. The mutual resistance is an H source driven by the
    other strip's 0 V sense source.
    """
    name, line = _name(name), _coupled(line)
    least = default_sections(line)
    if sections is None:
        sections = least
    if isinstance(sections, bool) or not isinstance(sections, (int, np.integer)):
        raise NetlistError(f"sections {sections!r} must be a whole number")
    sections = int(sections)
    if sections < least:
        raise NetlistError(f"{sections} sections of {line.length_m / max(sections, 1):.6e} m: "
                           f"each must be shorter than {section_limit_m(line):.6e} m, "
                           f"so at least {least} are needed")
    step = line.length_m / sections
    r, l = line.resistance, line.inductance
    coupling = l[0, 1] / math.sqrt(l[0, 0] * l[1, 1])
    plan = _shunt_plan(line)

    text = [f"* generated by nilgai-shift netlist.coupler_ladder: {sections} pi-sections "
            f"of {_number(step)} m over {_number(line.length_m)} m",
            _series_comment(line), _shunt_comment(line),
            f".subckt {name} p1 p2 p3 p4 gnd"]

    # Strip nodes
    def strip(number, index):
        if index == 0:
            return f"p{number}"
        if index == sections:
            return f"p{number + 2}"
        return f"s{number}_{index}"

    for index in range(sections):
        text.append(f"* section {index + 1}")
        for number, other in ((1, 2), (2, 1)):
            start, end = strip(number, index), strip(number, index + 1)
            resistor, inductor = f"r{number}_{index}", f"l{number}_{index}"
            if r[0, 1] == 0:
                resistor, inductor = start, end
            else:
                text.append(f"H{number}_{index} {start} {resistor} "
                            f"V{other}_{index} {_number(r[0, 1] * step)}")
            text.append(f"R{number}_{index} {resistor} h{number}_{index} "
                        f"{_number(r[number - 1, number - 1] * step)}")
            text.append(f"L{number}_{index} h{number}_{index} {inductor} "
                        f"{_number(l[number - 1, number - 1] * step)}")
            if r[0, 1] != 0:
                text.append(f"V{number}_{index} {inductor} {end} 0")
        if coupling != 0:
            text.append(f"K{index} L1_{index} L2_{index} {_number(coupling)}")

    # Shunt networks, halves at the ends
    for index in range(sections + 1):
        weight = 0.5 if index in (0, sections) else 1.0
        text.append(f"* shunt {index}")
        text += _shunt_lines(plan, index, strip(1, index), strip(2, index), weight, step)
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------
# Coupled pair as a CPL
# ---------------------------------------------------------------------------

def coupler_cpl(name: str, line: CoupledLine) -> str:
    """CPL element of a coupled pair, for .tran only; pins as coupler_ladder.

    Each matrix is written as its upper triangle row by row (11, 12, 22), and
    C is the lossless Maxwell matrix, so the finger resistances are left out.
    ngspice 45's CPL strays once the series loss matters: on the 60 GHz pair
    with R11 = 1.2e4 ohm/m, driven at 10 GHz with 200 steps a period, it
    diverged, and at 120 ohm/m its coupled wave was 30 % off the ladder's;
    at 12 ohm/m it held to 3 %.
    """
    name, line = _name(name), _coupled(line)
    r, l = line.resistance, line.inductance
    c = line.shunt.capacitance_matrix()

    # A negative R12 is refused: ngspice raises every R entry below 1e-4 ohm/m to 1e-4.
    if r[0, 1] < 0:
        raise NetlistError(f"R12 = {r[0, 1]:.6e} ohm/m: the CPL element cannot take a negative mutual R")

    def upper(matrix):
        return " ".join(_number(value) for value in (matrix[0, 0], matrix[0, 1], matrix[1, 1]))

    return "\n".join([
        f"* generated by nilgai-shift netlist.coupler_cpl: CPL over {_number(line.length_m)} m, "
        f"lossless C {upper(c)} F/m",
        _series_comment(line), _shunt_comment(line),
        f".subckt {name} p1 p2 p3 p4 gnd",
        f"P1 p1 p2 gnd p3 p4 gnd {name}_cpl",
        f".model {name}_cpl CPL length={_number(line.length_m)}",
        f"+ R={upper(r)}",
        f"+ L={upper(l)}",
        "+ G=0 0 0",
        f"+ C={upper(c)}",
        f".ends {name}",
    ]) + "\n"


# ---------------------------------------------------------------------------
# Single line as an LTRA
# ---------------------------------------------------------------------------

def single_ltra(name: str, line: SingleLine) -> str:
    """LTRA of a single line, pins in out gnd."""
    name = _name(name)
    if not isinstance(line, SingleLine):
        raise NetlistError(f"needs a SingleLine, got {type(line).__name__}")
    length = _length(line)
    return "\n".join([
        f"* generated by nilgai-shift netlist.single_ltra: LTRA over {_number(length)} m, "
        f"per metre at {_number(line.frequency_hz)} Hz: R {_number(line.resistance)} ohm/m, "
        f"L {_number(line.inductance)} H/m, C {_number(line.capacitance)} F/m",
        f".subckt {name} in out gnd",
        f"O1 in gnd out gnd {name}_ltra",
        f".model {name}_ltra LTRA R={_number(line.resistance)} L={_number(line.inductance)} "
        f"G=0 C={_number(line.capacitance)} LEN={_number(length)}",
        f".ends {name}",
    ]) + "\n"
