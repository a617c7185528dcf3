# ---------------------------------------------------------------------------
# crossings.py : sparam bench at the crossing corners
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import pathlib
import re

from nilgai_shift import kit as kits
from nilgai_shift import ngspice, spec
from nilgai_shift.rtps import agreement, touchstone

FIGURES = ("phase_range_deg", "il_worst_db", "rl_worst_db", "loss_var_db", "step_max_deg",
           "step_min_deg")

# Figures bounded by a row of the specification, with the row and its bound
ROWS = {
    "phase_range_deg": ("phase_range",    "min"),
    "il_worst_db":     ("insertion_loss", "max"),
    "rl_worst_db":     ("return_loss",    "min"),
    "loss_var_db":     ("loss_variation", "max"),
}

FIGURE           = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
ANY_SUPPLY       = re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.MULTILINE | re.IGNORECASE)
LIBRARY          = re.compile(r"^\.lib (\S+) (\S+)$", re.MULTILINE)
FEED_TOLERANCE_V = 1e-4     # the bench prints six digits
DECK             = "sparam.sp"


class CrossingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    corner: ngspice.Corner
    reason: str


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

# Where a crossing's name sets no passives, they follow the specification's corner
# of the same process: wcs with ss, bcs with ff. The HBT corner goes with the
# transistors: wcs with ss, bcs with ff, typ with tt.
CROSSINGS = (
    Crossing(ngspice.Corner("ss_hot_bcs",  "ss", 1.08,  85, res="bcs", cap="bcs", hbt="wcs"),
             "passives set against transistors, slow devices with best-case resistors and "
             "capacitors"),
    Crossing(ngspice.Corner("tt_hot",      "tt", 1.08,  85, hbt="typ"),
             "typical devices at the low supply and high temperature of ss_hot, which no "
             "corner of the specification pairs with tt"),
    Crossing(ngspice.Corner("ff_hot",      "ff", 1.08,  85, res="bcs", cap="bcs", hbt="bcs"),
             "fast and hot at low supply, fast devices at the supply and temperature of ss_hot"),
    Crossing(ngspice.Corner("ss_cold",     "ss", 1.08, -40, res="wcs", cap="wcs", hbt="wcs"),
             "slow and cold at low supply, slow devices at -40 C, where their threshold is "
             "highest"),
    Crossing(ngspice.Corner("ff_cold_wcs", "ff", 1.32, -40, res="wcs", cap="wcs", hbt="bcs"),
             "passives set against transistors, fast devices with worst-case resistors and "
             "capacitors"),
)


def missing_sections(corner: ngspice.Corner, kit: str = "ihp-sg13g2") -> list[str]:
    """Library sections named by the corner's header that the kit's model files lack."""
    models = kits.kit_root(kit) / "libs.tech" / "ngspice" / "models"
    named = LIBRARY.findall(corner.header())
    if not named:
        raise CrossingError(f"{corner.name}: the header names no library section")
    missing = []
    for name, section in named:
        path = models / name
        try:
            text = path.read_text()
        except OSError as error:
            raise CrossingError(f"{path}: cannot read: {error.strerror}") from error
        if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
            missing.append(f"{name} {section}")
    return missing


def limits(path: pathlib.Path) -> dict[str, float]:
    """The specification's bound of each figure in ROWS."""
    return {name: spec.limit(path, row, bound) for name, (row, bound) in ROWS.items()}


def judge(figures: dict[str, float], bounds: dict[str, float]) -> dict[str, bool]:
    """Whether each bounded figure holds its row."""
    verdicts = {}
    for name, (_, bound) in ROWS.items():
        if name not in figures or name not in bounds:
            raise CrossingError(f"no {name} to judge")
        value, limit = figures[name], bounds[name]
        verdicts[name] = value >= limit if bound == "min" else value <= limit
    return verdicts


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def deck(bench: str, corner: ngspice.Corner, cell: str, lines: str) -> str:
    """The sparam bench at CORNER, its supply parameter set to the corner's VDD.

    The feed source and the control DAC's clip both read vdd, so the bench's
    own line is replaced rather than overridden further down.
    """
    try:
        bench = ngspice.at_supply(bench, corner.vdd)
    except ngspice.NgspiceError as error:
        raise CrossingError(f"the bench: {error}") from error
    text = agreement.corner_deck(bench, corner, cell, lines)
    found = len(ANY_SUPPLY.findall(text))
    if found != 1:
        raise CrossingError(f"{corner.name}: the deck sets vdd {found} times, expected once")
    return text


def figures(output: str, where: str, codes: int) -> dict[str, float]:
    """What the bench printed; a garbled, repeated or missing figure is refused."""
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise CrossingError(f"{where}: {name} = {value!r} is not a number")
        if name in found:
            raise CrossingError(f"{where}: {name} printed twice")
        found[name] = number
    wanted = [*FIGURES, "vfeed_v", *(f"vctrl{code}_v" for code in range(codes)),
              *(f"phase{code}_deg" for code in range(codes)), "obt_off_loss_db"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CrossingError(f"{where}: the bench printed no {', '.join(missing)}")
    return found


def outcome(crossing: Crossing, folder: pathlib.Path, output: str, codes: int,
            frequency_hz: float) -> dict:
    """One crossing's figures, checked against its supply and its Touchstone files."""
    corner = crossing.corner
    where = str(folder / DECK)
    printed = figures(output, where, codes)
    feed = printed["vfeed_v"]
    if abs(feed - corner.vdd) > FEED_TOLERANCE_V:
        raise CrossingError(f"{where}: the feed node sits at {feed:g} V, not at the "
                            f"crossing's {corner.vdd:g} V")
    again = agreement.figures_from_touchstone(touchstone.write_all(folder, codes), frequency_hz)
    unlike = agreement.unlike(printed, again)
    if unlike:
        raise CrossingError(f"{where}: {', '.join(unlike)} printed otherwise than the "
                            f"Touchstone files give")
    return {"name": corner.name, "process": corner.process, "vdd_v": corner.vdd,
            "temp_c": corner.temp, "res": corner.res, "cap": corner.cap,
            "hbt": corner.hbt,
            "reason": crossing.reason,
            "figures": {name: printed[name] for name in FIGURES},
            "vfeed_v": feed, "vctrl_v": [printed[f"vctrl{code}_v"] for code in range(codes)],
            "phase_deg": [printed[f"phase{code}_deg"] for code in range(codes)],
            "obt_off_loss_db": printed["obt_off_loss_db"]}


def run(folder: pathlib.Path, table: tuple[Crossing, ...], bench: str, cell: str, lines: str,
        codes: int, frequency_hz: float) -> list[dict]:
    """The bench at every crossing of TABLE side by side, in the table's order."""
    for crossing in table:
        missing = missing_sections(crossing.corner)
        if missing:
            raise CrossingError(f"{crossing.corner.name}: the kit holds no section "
                                f"{', '.join(missing)}")
    jobs = [(folder / crossing.corner.name, DECK, deck(bench, crossing.corner, cell, lines))
            for crossing in table]
    outputs = ngspice.run_all(jobs)
    return [outcome(crossing, job[0], output, codes, frequency_hz)
            for crossing, job, output in zip(table, jobs, outputs)]


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def record(results: list[dict], context: dict) -> str:
    """crossings.json: the run's context and every crossing in the order it ran."""
    return json.dumps({**context, "crossings": results}, indent=1) + "\n"
