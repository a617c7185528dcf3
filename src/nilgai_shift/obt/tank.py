# ---------------------------------------------------------------------------
# tank.py : test-mode tank at the corners, band and residual
# ---------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re

import numpy as np

from nilgai_shift import ngspice
from nilgai_shift.obt import band, residual
from nilgai_shift.rtps import agreement

DECK           = "tank.sp"
FIGURE         = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
GRID_TOLERANCE = 1e-6       # relative, on each frequency of the sweep
VRF_TOLERANCE  = 1e-4       # V, the bench prints six digits


class TankError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Sweep:
    start_hz: float
    stop_hz:  float
    step_hz:  float

    @property
    def points(self) -> int:
        return round((self.stop_hz - self.start_hz) / self.step_hz) + 1

    def grid(self) -> np.ndarray:
        return self.start_hz + self.step_hz * np.arange(self.points)


SWEEP = Sweep(4e9, 30e9, 20e6)

# Corners of the specification with one part changed, to show which part of a
# corner carries the residual; run once outside CI with the crossings.
ATTRIBUTION = (
    (ngspice.Corner("ss_hot_hbt_typ",  "ss", 1.08,  85, res="wcs", cap="wcs", hbt="typ"),
     "ss_hot with typical HBTs"),
    (ngspice.Corner("ss_hot_mos_tt",   "tt", 1.08,  85, res="wcs", cap="wcs", hbt="wcs"),
     "ss_hot with typical MOS devices"),
    (ngspice.Corner("ss_hot_27c",      "ss", 1.08,  27, res="wcs", cap="wcs", hbt="wcs"),
     "ss_hot at 27 C"),
    (ngspice.Corner("ff_cold_hbt_typ", "ff", 1.32, -40, res="bcs", cap="bcs", hbt="typ"),
     "ff_cold with typical HBTs"),
    (ngspice.Corner("tt_hbt_wcs",      "tt", 1.2,   27, hbt="wcs"),
     "tt with worst-case HBTs"),
)


def band_middle_hz(sizing: dict) -> float:
    """Middle of the description's OBT band, where the OBT benches take the line R and L."""
    try:
        low, high = sizing["obt"]["band_low_ghz"], sizing["obt"]["band_high_ghz"]
    except (KeyError, TypeError) as error:
        raise TankError(f"sizing: no OBT band ({error}); run nilgai-shift size") from error
    if not 0 < low <= high:
        raise TankError(f"sizing: OBT band {low} to {high} GHz is not a band above 0")
    return (low + high) / 2 * 1e9


# ---------------------------------------------------------------------------
# Decks and printed figures
# ---------------------------------------------------------------------------

def deck(bench: str, corner: ngspice.Corner, cell: str, lines: str) -> str:
    """BENCH at CORNER: its supply set, the corner, cell and line models after the title."""
    try:
        bench = ngspice.at_supply(bench, corner.vdd)
    except ngspice.NgspiceError as error:
        raise TankError(f"{corner.name}: the bench: {error}") from error
    return agreement.corner_deck(bench, corner, cell, lines)


def printed(output: str, where: str, names: list[str]) -> dict[str, float]:
    """The figures NAMES that a run printed; a garbled, repeated or missing one is refused."""
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise TankError(f"{where}: {name} = {value!r} is not a number")
        if name in found:
            raise TankError(f"{where}: {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise TankError(f"{where}: the run printed no {', '.join(missing[:3])}")
    return {name: found[name] for name in names}


def operating_points(output: str, where: str, codes: int) -> dict[str, list[float]]:
    """V_RF and the DAC's vctrl of every code, as the bench printed them."""
    names = [f"{kind}{code}_v" for code in range(codes) for kind in ("vrf", "vctrl")]
    values = printed(output, where, names)
    return {"vrf_v":   [values[f"vrf{code}_v"] for code in range(codes)],
            "vctrl_v": [values[f"vctrl{code}_v"] for code in range(codes)]}


def one_vrf(values: list[float], where: str) -> float:
    """The one V_RF of a corner; codes that disagree are refused."""
    spread = max(values) - min(values)
    if spread > VRF_TOLERANCE:
        raise TankError(f"{where}: V_RF moves by {spread * 1e3:.3g} mV over the codes")
    return float(np.mean(values))


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def read_sweep(path: pathlib.Path, names: list[str], where: str,
               sweep: Sweep = SWEEP) -> dict[str, np.ndarray]:
    """NAMES over the sweep from one raw file; a missing, garbled or short file is refused."""
    try:
        waves = ngspice.read_raw(path, ["frequency", *names])
    except ngspice.NgspiceError as error:
        raise TankError(f"{where}: {error}") from error
    frequency = waves.pop("frequency").real
    if frequency.size != sweep.points:
        raise TankError(f"{where}: {path}: {frequency.size} points, expected {sweep.points}")
    if not np.allclose(frequency, sweep.grid(), rtol=GRID_TOLERANCE, atol=0):
        raise TankError(f"{where}: {path}: the frequencies are not the sweep's "
                        f"{sweep.start_hz:g} to {sweep.stop_hz:g} Hz")
    return {"frequency": frequency, **waves}


def code_figures(frequency: np.ndarray, y_tank: np.ndarray, y_pair: np.ndarray,
                 where: str) -> dict:
    """Band of Y_tank + Y_pair, and the tank, the pair and the margin at it."""
    try:
        found = band.find(frequency, y_tank + y_pair)
        tank_at = band.at(frequency, y_tank, found.frequency_hz)
        pair_at = band.at(frequency, y_pair, found.frequency_hz)
        margin = band.margin(tank_at, pair_at)
        crossings = band.crossings(frequency, (y_tank + y_pair).imag)
        upper = [crossing.frequency_hz for crossing in crossings
                 if crossing.slope == band.PARALLEL and crossing.frequency_hz > found.frequency_hz]
        next_band = {}
        if upper:
            next_tank = band.at(frequency, y_tank, upper[0])
            next_band = {"next_band_hz": upper[0],
                         "next_margin": band.margin(next_tank,
                                                    band.at(frequency, y_pair, upper[0]))}
    except band.BandError as error:
        raise TankError(f"{where}: {error}") from error
    return {"band_hz": found.frequency_hz, "series_hz": found.series_hz,
            "r_tank_ohm": 1 / tank_at.real, "y_tank_s": [tank_at.real, tank_at.imag],
            "y_pair_s": [pair_at.real, pair_at.imag], "margin": margin, **next_band,
            "crossings": [[crossing.frequency_hz, crossing.slope] for crossing in crossings]}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(folder: pathlib.Path, corners: list[ngspice.Corner], bench: str, cell: str, lines: str,
        codes: int) -> dict[str, dict]:
    """The tank bench at every corner side by side, one folder each, with each code's figures."""
    jobs = [(folder / corner.name, DECK, deck(bench, corner, cell, lines)) for corner in corners]
    outputs = ngspice.run_all(jobs)
    return {corner.name: outcome(corner.name, job[0], output, codes)
            for corner, job, output in zip(corners, jobs, outputs)}


def outcome(name: str, folder: pathlib.Path, output: str, codes: int) -> dict:
    """One corner's operating points and per-code figures from its run folder."""
    points = operating_points(output, f"{name}: {folder / DECK}", codes)
    rows = []
    for code in range(codes):
        path = folder / f"tank{code}.raw"
        where = f"{name}: code {code}: {path}"
        waves = read_sweep(path, ["yt", "yp"], where)
        rows.append({"code": code, "vrf_v": points["vrf_v"][code],
                     "vctrl_v": points["vctrl_v"][code],
                     **code_figures(waves["frequency"], waves["yt"], waves["yp"], where)})
    return {"vrf_v": one_vrf(points["vrf_v"], f"{name}: {folder / DECK}"), "codes": rows}


def admittances(folder: pathlib.Path, name: str, code: int) -> dict[str, np.ndarray]:
    """Frequency, Y_tank and Y_pair of one code from a corner's run folder."""
    path = folder / name / f"tank{code}.raw"
    return read_sweep(path, ["yt", "yp"], f"{name}: code {code}: {path}")


# ---------------------------------------------------------------------------
# Extremes over the codes
# ---------------------------------------------------------------------------

def least(rows: list[dict], key: str) -> dict:
    """The row with the least KEY; the first of equal ones."""
    if not rows:
        raise TankError(f"no codes to take the least {key} over")
    return min(rows, key=lambda row: row[key])


def greatest(rows: list[dict], key: str) -> dict:
    """The row with the greatest KEY; the first of equal ones."""
    if not rows:
        raise TankError(f"no codes to take the greatest {key} over")
    return max(rows, key=lambda row: row[key])


def summary(rows: list[dict]) -> dict:
    """Band and tank ranges and the least margin of one corner."""
    bands = [row["band_hz"] for row in rows]
    worst = least(rows, "margin")
    result = {"band_hz": [min(bands), max(bands)],
              "r_tank_ohm": [least(rows, "r_tank_ohm")["r_tank_ohm"],
                             greatest(rows, "r_tank_ohm")["r_tank_ohm"]],
              "margin_min": worst["margin"], "margin_min_code": worst["code"]}
    above = [row for row in rows if "next_band_hz" in row]
    if above:
        strongest = greatest(above, "next_margin")
        result.update({"next_band_hz": [min(row["next_band_hz"] for row in above),
                                        max(row["next_band_hz"] for row in above)],
                       "next_margin_max": strongest["next_margin"],
                       "next_margin_code": strongest["code"], "next_band_codes": len(above)})
    return result


# ---------------------------------------------------------------------------
# Phase of the sparam bench and the residual
# ---------------------------------------------------------------------------

def per_code(text: str, stem: str, unit: str, codes: int, where: str) -> list[float]:
    """STEM{k}_UNIT of every code k as a run printed it; a garbled, repeated, missing or
    extra one is refused."""
    found = {}
    for code, value in re.findall(rf"^{stem}(\d+)_{unit} = (\S+)$", text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise TankError(f"{where}: {stem}{code}_{unit} = {value!r} is not a number")
        if int(code) in found:
            raise TankError(f"{where}: {stem}{code}_{unit} printed twice")
        found[int(code)] = number
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise TankError(f"{where}: no {stem}{missing[0]}_{unit}")
    extra = sorted(set(found) - set(range(codes)))
    if extra:
        raise TankError(f"{where}: {stem}{extra[0]}_{unit}, beyond the {codes} codes")
    return [found[code] for code in range(codes)]


def sparam_phases(path: pathlib.Path, codes: int) -> list[float]:
    """phase{k}_deg of every code from a sparam run's log."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TankError(f"{path}: cannot read: {error.strerror}; run make signoff") from error
    return per_code(text, "phase", "deg", codes, str(path))


def calibration(bands: dict[str, list[float]], phases: dict[str, list[float]],
                typical: str) -> dict:
    """The tt map's residual at each other corner and the least sensitivity at each.

    A tt map that residual refuses (not monotonic, too few codes) is recorded as
    refused with its reason, and so is every residual that needs it.
    """
    if typical not in bands or typical not in phases:
        raise TankError(f"no {typical} bands or phases to build the map from")
    result = {"typical": typical, "corners": {}}
    try:
        residual.tt_map(residual.steps(bands[typical]), residual.steps(phases[typical]))
        result["tt_map"] = {"monotonic": True}
    except residual.ResidualError as error:
        result["tt_map"] = {"monotonic": False, "refused": str(error)}
    for name in bands:
        if name not in phases:
            raise TankError(f"{name}: no sparam phases")
        entry = {}
        try:
            value, code = residual.least_sensitivity(bands[name], phases[name])
            entry["least_sensitivity_hz_per_deg"] = value
            entry["least_sensitivity_codes"] = [code, code + 1]
        except residual.ResidualError as error:
            entry["least_sensitivity_refused"] = str(error)
        if name != typical:
            if result["tt_map"]["monotonic"]:
                try:
                    entry["residual_deg_rms"] = residual.residual(
                        bands[typical], phases[typical], bands[name], phases[name])
                except residual.ResidualError as error:
                    entry["residual_refused"] = str(error)
            else:
                entry["residual_refused"] = f"tt map refused: {result['tt_map']['refused']}"
        result["corners"][name] = entry
    return result
