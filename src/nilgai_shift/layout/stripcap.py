# ---------------------------------------------------------------------------
# stripcap.py : strip-to-shield capacitance from Magic's extraction
# ---------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re

from nilgai_shift import magic

KIT       = "ihp-sg13g2"
STYLE     = "ngspice()"

# ext2spice writes the kit's substrate node sub! as sub; it is a fixed net, never a finger.
SUBSTRATE = "sub"

# Magic counts plate area only over the drawn fingers and reads about a third below the model.
STRIP_SHIELD_TOLERANCE = (-0.20, 0.80)


class StripCapError(Exception):
    pass


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def script(gds: pathlib.Path, cell: str, spice: str) -> str:
    """Magic Tcl that extracts one cell with every coupling capacitance."""
    lines = [
        "drc off",
        f"gds read {{{gds}}}",
        f"if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{",
        f'    puts "NILGAI NO CELL {cell}"',
        "    quit -noprompt",
        "}",
        f"load {{{cell}}}",
        f"extract style {STYLE}",
        "extract do coupling",
        "extract all",
        "ext2spice hierarchy off",
        "ext2spice cthresh 0",
        f"ext2spice -o {{{spice}}}",
        'puts "NILGAI DONE"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def extract(gds: pathlib.Path, cell: str, folder: pathlib.Path, kit: str = KIT) -> str:
    """Extract CELL of GDS in FOLDER and return the ext2spice netlist."""
    gds = pathlib.Path(gds).resolve()
    if not gds.is_file():
        raise StripCapError(f"{gds}: no such GDS file")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{cell}.spice"
    ext = folder / f"{cell}.ext"
    for stale in (spice, ext):
        stale.unlink(missing_ok=True)

    path = folder / f"extract_{cell}.tcl"
    path.write_text(script(gds, cell, spice.name))
    magic.run(path, kit, folder)

    # An unknown style name leaves Magic on its previous style without failing.
    try:
        header = ext.read_text().splitlines()[:8]
        text = spice.read_text()
    except OSError as error:
        raise StripCapError(f"magic wrote no extraction of {cell}: {error}") from error
    if f"style {STYLE}" not in header:
        raise StripCapError(f"{ext}: not extracted with style {STYLE}")
    return text


# ---------------------------------------------------------------------------
# Netlist capacitors
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Capacitor:
    name:   str
    first:  str
    second: str
    value:  float


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

_VALUE   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?$",
                      re.IGNORECASE)
_COMMENT = re.compile(r"\s[$;](?=\s|$)")


def value(text: str) -> float:
    """A SPICE number with its scale suffix and an optional farad unit."""
    match = _VALUE.match(text)
    if not match:
        raise StripCapError(f"cannot read capacitance {text!r}")
    number, scale, _ = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def _statements(text: str) -> list[tuple[int, str]]:
    statements: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise StripCapError(f"line {number}: continuation with nothing to continue")
            start, previous = statements[-1]
            statements[-1] = (start, previous + " " + stripped[1:])
        else:
            statements.append((number, stripped))
    return statements


def capacitors(text: str) -> list[Capacitor]:
    """Every C line of a SPICE netlist; a C line that does not read raises."""
    found = []
    for number, statement in _statements(text):
        if statement[0] not in "Cc":
            continue
        words = _COMMENT.split(statement, maxsplit=1)[0].split()
        if len(words) != 4:
            raise StripCapError(f"line {number}: cannot read capacitor {statement!r}")
        try:
            farads = value(words[3])
        except StripCapError as error:
            raise StripCapError(f"line {number}: {error} in {statement!r}") from error
        found.append(Capacitor(words[0], words[1], words[2], farads))
    return found


def couplings(text: str) -> dict[tuple[str, str], float]:
    """Total capacitance between each pair of nets, keyed by the sorted pair."""
    total: dict[tuple[str, str], float] = {}
    for capacitor in capacitors(text):
        pair = tuple(sorted((capacitor.first, capacitor.second)))
        total[pair] = total.get(pair, 0.0) + capacitor.value
    return total


# ---------------------------------------------------------------------------
# Strip to shield
# ---------------------------------------------------------------------------

def strip_shield(netlist_text: str, strips=("s1", "s2"), fixed=("gnd",)) -> dict:
    """Capacitance of each strip to the floating finger pieces, F.

    Floating nets are those Magic named itself (ending in #) that are
    neither strips nor fixed nets. The substrate node is always fixed.
    """
    strips, fixed = tuple(strips), tuple(fixed) + (SUBSTRATE,)
    if set(strips) & set(fixed):
        raise StripCapError(f"nets {sorted(set(strips) & set(fixed))} are both strip and fixed")
    pairs = couplings(netlist_text)
    nets = {net for pair in pairs for net in pair}

    missing = [strip for strip in strips if strip not in nets]
    if missing:
        raise StripCapError(f"strip nets {', '.join(missing)} have no capacitor in the netlist")
    floating = nets - set(strips) - set(fixed)
    named = sorted(net for net in floating if not net.endswith("#"))
    if named:
        raise StripCapError(f"nets {', '.join(named)} are neither strips nor fixed, "
                            f"and Magic did not name them")
    if not floating:
        raise StripCapError("the netlist holds no floating net")

    result = {}
    for strip in strips:
        entry = {"floating": 0.0, "floating_nets": 0, "fixed": 0.0,
                 "to_fixed": {net: 0.0 for net in fixed}, "other_strip": 0.0}
        for (first, second), farads in pairs.items():
            if strip not in (first, second) or first == second:
                continue
            other = second if first == strip else first
            if other in floating:
                entry["floating"] += farads
                entry["floating_nets"] += 1
            elif other in fixed:
                entry["fixed"] += farads
                entry["to_fixed"][other] += farads
            else:
                entry["other_strip"] += farads
        if entry["floating_nets"] == 0:
            raise StripCapError(f"strip {strip} couples to no floating net")
        result[strip] = entry
    return {"strips": result, "floating_nets": len(floating)}


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(extracted_f: float, model_f_per_m: float, length_m: float,
            tolerance=STRIP_SHIELD_TOLERANCE) -> dict:
    """The model's C_S times the length against Magic's strip-to-finger sum.

    change is model over extracted less one; it holds inside the band
    tolerance = (lowest, highest).
    """
    for name, number in (("extracted", extracted_f), ("model", model_f_per_m),
                         ("length", length_m)):
        if (isinstance(number, bool) or not isinstance(number, (int, float))
                or not math.isfinite(number) or number <= 0):
            raise StripCapError(f"strip_shield: {name} {number!r} is not a positive number")
    try:
        lowest, highest = (float(bound) for bound in tolerance)
    except (TypeError, ValueError) as error:
        raise StripCapError(f"strip_shield: tolerance {tolerance!r} is not a pair "
                            f"(lowest, highest)") from error
    if not lowest < highest:
        raise StripCapError(f"strip_shield: tolerance {tolerance!r} is an empty band")

    model = float(model_f_per_m) * float(length_m)
    change = model / float(extracted_f) - 1
    return {"figure": "strip_shield", "model": model, "extracted": float(extracted_f),
            "change": change, "tolerance": [lowest, highest],
            "holds": bool(lowest <= change <= highest)}
