# ---------------------------------------------------------------------------
# study.py : OBT lines and far ends on both duties
# ---------------------------------------------------------------------------

import copy
import dataclasses
import math

import numpy as np

from nilgai_shift.lines import coupler, models
from nilgai_shift.obt import band, residual, tank

SPARAM    = ("phase_range_deg", "il_worst_db", "obt_off_loss_db", "obt_off_zr_ohm",
             "obt_off_zi_ohm")


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Candidate:
    name:         str
    reason:       str
    line:         tuple[float, float] | None = None    # impedance ohm, length deg
    far_end:      str | dict = "described"            # "described", "none" or changes
    tail_ma:      float | None = None
    emitters:     int | None = None
    pair_in_band: bool = True


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

CANDIDATES = (
    Candidate("chosen",        "the description's 92 ohm line, drawn folded at its coupled "
                               "length, far end switched to an RF short by a 400 um "
                               "sg13_lv_nmos"),
    Candidate("switch_160um",  "the same with a 160 um switch, less off capacitance in test mode",
              far_end={"switch_width_um": 160.0, "switch_fingers": 40}),
    Candidate("switch_80um",   "the same with an 80 um switch",
              far_end={"switch_width_um": 80.0, "switch_fingers": 20}),
    Candidate("line_91deg",    "the chosen far end on a straight line of 91 deg",
              line=(92.0, 91.0)),
    Candidate("line_95deg",    "the chosen far end on a straight line of 95 deg",
              line=(92.0, 95.0)),
    Candidate("open_85deg",    "the first drawing: 75 ohm, 85 deg straight, ended by the off "
                               "pair alone", line=(75.0, 85.0), far_end="none"),
    Candidate("open_42deg",    "a straight line of half a quarter wave ended by the off pair "
                               "alone", line=(92.0, 42.0), far_end="none"),
    Candidate("open_5deg",     "the shortest line, about 40 um, ended by the off pair alone",
              line=(92.0, 5.4), far_end="none"),
    Candidate("tail_1p5mA",    "the chosen lines with the pair on 1.5 mA", tail_ma=1.5),
    Candidate("tail_2p5mA",    "the chosen lines with the pair on 2.5 mA", tail_ma=2.5),
    Candidate("pair_2e",       "the chosen lines with a pair of 2-emitter npn13G2", emitters=2),
    Candidate("pair_1e",       "the chosen lines with a pair of 1-emitter npn13G2", emitters=1),
    Candidate("bare",          "no OBT line and no core: the phase shifter's own test-mode "
                               "tank with vga_trim's model, its band without the pair, and the "
                               "rows of the phase shifter without the OBT", line=(92.0, 0.1),
              far_end="none", pair_in_band=False),
)


def variant(sizing: dict, candidate: Candidate, stack, rules: dict) -> dict:
    """A copy of SIZING with CANDIDATE's OBT line, far end and tail."""
    changed = copy.deepcopy(sizing)
    obt = changed["obt"]
    if candidate.line is not None:
        impedance, length = candidate.line
        frequency_hz = changed["design"]["frequency_ghz"] * 1e9
        sized = coupler.microstrip(impedance, length, stack, rules, frequency_hz)
        line = sized.pop("line")
        changed["lines"]["obt_line"] = {
            **{key: float(value) if not isinstance(value, bool) else value
               for key, value in sized.items()},
            "length_deg": length, "strip": "TopMetal2", "plane": "Metal1",
            "per_unit_length": models.single_record(line)}
    if candidate.far_end == "none":
        obt["far_end"] = None
    elif isinstance(candidate.far_end, dict):
        unknown = sorted(set(candidate.far_end) - set(obt["far_end"]))
        if unknown:
            raise StudyError(f"{candidate.name}: far end has no {', '.join(unknown)}")
        obt["far_end"] = {**obt["far_end"], **candidate.far_end}
    elif candidate.far_end != "described":
        raise StudyError(f"{candidate.name}: far end {candidate.far_end!r} is not "
                         f"'described', 'none' or a table of changes")
    if candidate.tail_ma is not None:
        obt["tail_current_ma"] = candidate.tail_ma
    if candidate.emitters is not None:
        obt["emitters"] = candidate.emitters
    return changed


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def unwrapped(values: list[float]) -> list[float]:
    """Phases in degrees, unwrapped in code order."""
    return list(np.degrees(np.unwrap(np.radians(values))))


def sparam_figures(output: str, where: str, codes: int) -> dict:
    """What the sparam bench printed: the rows' figures and both phase sets per code."""
    found = tank.printed(output, where, list(SPARAM))
    return {**found, "phase_deg": tank.per_code(output, "phase", "deg", codes, where),
            "phase_ref_deg": unwrapped(tank.per_code(output, "phase_ref", "raw_deg", codes,
                                                     where)),
            "loss_ref_db": tank.per_code(output, "loss_ref", "db", codes, where)}


def reference_rows(figures: dict) -> dict:
    """The rows' figures of the phase shifter without the OBT, from the same run."""
    phases = figures["phase_ref_deg"]
    return {**figures, "phase_range_deg": max(phases) - min(phases),
            "il_worst_db": max(figures["loss_ref_db"]), "obt_off_loss_db": 0.0,
            "obt_off_zr_ohm": None, "obt_off_zi_ohm": None}


def bare_bands(rows: list[dict], waves: list[dict], where: str) -> list[dict]:
    """Each code's band and tank from Y_tank alone, for a tank without its pair."""
    result = []
    for row, wave in zip(rows, waves):
        try:
            found = band.find(wave["frequency"], wave["yt"])
        except band.BandError as error:
            raise StudyError(f"{where}: code {row['code']}: {error}") from error
        result.append({**row, "band_hz": found.frequency_hz,
                       "r_tank_ohm": 1 / found.admittance.real, "margin": math.nan})
    return result


def judged(candidate: Candidate, sparam: dict[str, dict], tanks: dict[str, dict],
           typical: str) -> dict:
    """One candidate's record: the sparam rows at each corner, the tank and the residual."""
    if not candidate.pair_in_band:
        sparam = {name: reference_rows(figures) for name, figures in sparam.items()}
    phases_key = "phase_deg" if candidate.pair_in_band else "phase_ref_deg"
    bands = {name: [row["band_hz"] for row in entry["codes"]] for name, entry in tanks.items()}
    phases = {name: sparam[name][phases_key] for name in tanks}
    calibration = tank.calibration(bands, phases, typical)
    corners = {}
    for name, entry in tanks.items():
        rows = entry["codes"]
        tanks_ohm = [row["r_tank_ohm"] for row in rows]
        corner = {"band_hz": [min(bands[name]), max(bands[name])],
                  "r_tank_ohm": [min(tanks_ohm), max(tanks_ohm)],
                  **{key: sparam[name][key] for key in SPARAM},
                  **calibration["corners"][name]}
        if candidate.pair_in_band:
            corner["margin_min"] = min(row["margin"] for row in rows)
        corners[name] = corner
    return {"name": candidate.name, "reason": candidate.reason,
            "tt_map": calibration["tt_map"], "corners": corners}


def table(records: list[dict], worst: str, cold: str) -> list[str]:
    """Printed lines of the study: one candidate a line."""
    lines = [f"{'candidate':<14} {'range':>7} {'loss':>6} {'off':>5} {'band GHz':>12} "
             f"{'R_tank ohm':>11} {'margin':>6} {'resid':>11} {'least':>11}"]
    for record in records:
        hot, low = record["corners"][worst], record["corners"][cold]
        ranges = [entry["r_tank_ohm"] for entry in record["corners"].values()]
        residuals = "/".join(f"{entry['residual_deg_rms']:.2f}" if "residual_deg_rms" in entry
                             else "refused" for entry in (hot, low))
        least = min(entry.get("least_sensitivity_hz_per_deg", math.inf)
                    for entry in record["corners"].values())
        margin = f"{hot['margin_min']:.2f}" if "margin_min" in hot else "-"
        lines.append(f"{record['name']:<14} {hot['phase_range_deg']:7.2f} "
                     f"{hot['il_worst_db']:6.3f} {hot['obt_off_loss_db']:5.2f} "
                     f"{hot['band_hz'][0] / 1e9:5.2f}-{hot['band_hz'][1] / 1e9:5.2f} "
                     f"{min(r[0] for r in ranges):5.0f}-{max(r[1] for r in ranges):<5.0f} "
                     f"{margin:>6} {residuals:>11} {least / 1e6:8.2f} MHz")
    return lines
