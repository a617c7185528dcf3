# ---------------------------------------------------------------------------
# tail.py : pair over its tail current and the tail window
# ---------------------------------------------------------------------------

import pathlib

import numpy as np

from nilgai_shift import ngspice, spice
from nilgai_shift.obt import band, tank, window

DECK            = "pair.sp"
CURRENTS_MA     = tuple(0.5 + 0.25 * step for step in range(31))
TARGETS         = (2.0, 3.0)
REGULATED_FEED  = 1.15      # V, the regulated feed's level at the high supply


class TailError(Exception):
    pass


# ---------------------------------------------------------------------------
# Pair sweep
# ---------------------------------------------------------------------------

def pair_deck(corner: ngspice.Corner, emitters: int, vrf: float, source: str,
              currents_ma: tuple[float, ...] = CURRENTS_MA) -> str:
    """The pair alone at CORNER's V_RF, the tail stepped over CURRENTS_MA."""
    if len(currents_ma) < 2:
        raise TailError(f"{len(currents_ma)} tail currents, at least 2 needed")
    sweep = tank.SWEEP
    context = {
        "source":   source,
        "corner":   corner.name,
        "emitters": emitters,
        "vrf":      vrf,
        "step_ma":  currents_ma[1] - currents_ma[0],
        "currents": [spice.record({"index": index, "ma": value, "a": value * 1e-3})
                     for index, value in enumerate(currents_ma)],
        "sweep":    spice.record({"start_ghz": sweep.start_hz / 1e9, "stop_ghz": sweep.stop_hz / 1e9,
                                  "step_mhz": sweep.step_hz / 1e6, "points": sweep.points,
                                  "start_hz": sweep.start_hz, "stop_hz": sweep.stop_hz}),
    }
    text = spice.environment().get_template("benches/pair.sp.j2").render(context)
    title, body = text.split("\n", 1)
    return "\n".join([title, corner.header(), body])


def run_pair(folder: pathlib.Path, corner: ngspice.Corner, emitters: int, vrf: float,
             source: str, currents_ma: tuple[float, ...] = CURRENTS_MA) -> dict:
    """Y_pair over the sweep at every tail current of one corner."""
    ngspice.run(folder, DECK, pair_deck(corner, emitters, vrf, source, currents_ma))
    sweeps = []
    for index, current in enumerate(currents_ma):
        path = folder / f"pair{index}.raw"
        where = f"{corner.name}: tail {current:g} mA: {path}"
        try:
            waves = tank.read_sweep(path, ["yp"], where)
        except tank.TankError as error:
            raise TailError(str(error)) from error
        sweeps.append(waves["yp"])
    return {"frequency": waves["frequency"], "currents_ma": list(currents_ma),
            "y_pair": np.array(sweeps)}


# ---------------------------------------------------------------------------
# Margin over the tail
# ---------------------------------------------------------------------------

def margins(rows: list[dict], frequency: np.ndarray, y_pair: np.ndarray,
            currents_ma: list[float]) -> list[dict]:
    """Each code's margin at each tail current, at its band and against its own Y_tank.

    The band of each code is the one the tank bench found at the planned tail.
    """
    if y_pair.shape != (len(currents_ma), frequency.size):
        raise TailError(f"{y_pair.shape} pair admittances against {len(currents_ma)} currents "
                        f"and {frequency.size} frequencies")
    result = []
    for index, current in enumerate(currents_ma):
        per_code = []
        for row in rows:
            y_tank = complex(*row["y_tank_s"])
            try:
                pair = band.at(frequency, y_pair[index], row["band_hz"])
                per_code.append(band.margin(y_tank, pair))
            except band.BandError as error:
                raise TailError(f"tail {current:g} mA, code {row['code']}: {error}") from error
        worst = int(np.argmin(per_code))
        result.append({"current_ma": current, "margins": per_code,
                       "least": per_code[worst], "least_code": rows[worst]["code"]})
    return result


def rising_part(currents_ma: list[float], least: list[float]) -> tuple[list[float], list[float]]:
    """The samples up to the first that does not rise above the one before it.

    The window's low end is the least current that reaches a margin, so the
    margin is read on its rising part from the lowest current; a fall at high
    current (high injection) lies beyond it.
    """
    end = 1
    while end < len(least) and least[end] > least[end - 1]:
        end += 1
    return list(currents_ma[:end]), list(least[:end])


def low_ends(sweep: list[dict], targets: tuple[float, ...] = TARGETS) -> dict[str, dict]:
    """Tail current at which the least margin over the codes reaches each target."""
    currents = [entry["current_ma"] for entry in sweep]
    least = [entry["least"] for entry in sweep]
    currents, least = rising_part(currents, least)
    found = {}
    for target in targets:
        try:
            found[f"{target:g}"] = {"current_ma": window.current_for_margin(currents, least,
                                                                            target)}
        except window.WindowError as error:
            found[f"{target:g}"] = {"refused": str(error)}
    return found


def stress(rows: list[dict], vrf: float, regulated_v: float = REGULATED_FEED) -> dict[str, dict]:
    """Tail at which the largest tank over the codes takes the varactor gate to its limit."""
    largest = tank.greatest(rows, "r_tank_ohm")
    found = {}
    for name, level in (("tied", vrf), ("regulated", regulated_v)):
        try:
            found[name] = {"v_rf": level, "r_tank_ohm": largest["r_tank_ohm"],
                           "code": largest["code"],
                           "current_ma": window.stress_current_ma(largest["r_tank_ohm"], level)}
        except window.WindowError as error:
            raise TailError(f"stress with the feed {name} at {level:g} V: {error}") from error
    return found


def windows(low: dict[str, dict], high: dict[str, dict], target: float = TARGETS[0]) -> dict:
    """The window of each feed option: the margin's low end against the stress's high end."""
    entry = low.get(f"{target:g}")
    if entry is None or "current_ma" not in entry:
        reason = entry["refused"] if entry else "not computed"
        return {name: {"refused": f"no tail reaches margin {target:g}: {reason}"} for name in high}
    found = {}
    for name, limit in high.items():
        span = window.Window(entry["current_ma"], limit["current_ma"])
        found[name] = {"low_ma": span.low_ma, "high_ma": span.high_ma, "empty": span.empty}
    return found
