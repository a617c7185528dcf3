# ---------------------------------------------------------------------------
# ringdown.py : band of the tank from a transient ring-down
# ---------------------------------------------------------------------------

import dataclasses
import pathlib

import numpy as np

from nilgai_shift import ngspice
from nilgai_shift.obt import band, tank

DECK       = "ringdown.sp"
CODE       = 8
CORNER     = "tt"
STEP_S     = 0.5e-12
STOP_S     = 1.5e-9
SKIPPED    = 2          # periods after the kick
MEASURED   = 20         # periods counted
TOLERANCE  = 0.02       # relative, ring-down against the .ac band


class RingdownError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Kick:
    current_a: float
    delay_s:   float
    edge_s:    float
    width_s:   float

    @property
    def end_s(self) -> float:
        return self.delay_s + 2 * self.edge_s + self.width_s


# The kick also rings a lower resonance of the tank, of low Q, which pulls the
# zero crossings of the first ten periods or so; the count therefore runs over
# twenty. At 3 mA the tail of the count stays well above the solver's tolerance.
KICK = Kick(current_a=3e-3, delay_s=20e-12, edge_s=2e-12, width_s=10e-12)


# ---------------------------------------------------------------------------
# Frequency from zero crossings
# ---------------------------------------------------------------------------

def zero_crossings(time: np.ndarray, values: np.ndarray) -> np.ndarray:
    """Times where VALUES changes sign, by linear interpolation; zeros are stepped over."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise RingdownError(f"{time.size} times against {values.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RingdownError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise RingdownError("the times do not rise")
    signed = np.flatnonzero(values != 0)
    found = []
    for before, after in zip(signed[:-1], signed[1:]):
        low, high = values[before], values[after]
        if np.sign(low) == np.sign(high):
            continue
        if after == before + 1:
            found.append(time[before] + (time[after] - time[before]) * low / (low - high))
        else:
            found.append(0.5 * (time[before + 1] + time[after - 1]))
    return np.array(found)


def frequency(time: np.ndarray, values: np.ndarray, start_s: float,
              skipped: int = SKIPPED, measured: int = MEASURED) -> dict:
    """Frequency over MEASURED periods, after SKIPPED periods from START_S.

    A period is two zero crossings, so the count starts at crossing 2 SKIPPED
    after START_S and runs over 2 MEASURED crossings.
    """
    crossings = zero_crossings(time, values)
    crossings = crossings[crossings > start_s]
    first, last = 2 * skipped, 2 * skipped + 2 * measured
    if crossings.size <= last:
        raise RingdownError(f"{crossings.size} zero crossings after {start_s * 1e9:g} ns, "
                            f"{last + 1} needed for {skipped} periods skipped and {measured} "
                            f"counted")
    span = crossings[last] - crossings[first]
    return {"frequency_hz": measured / span, "from_s": float(crossings[first]),
            "to_s": float(crossings[last]), "periods": measured}


# ---------------------------------------------------------------------------
# Run and comparison
# ---------------------------------------------------------------------------

def run(folder: pathlib.Path, bench: str, corner: ngspice.Corner, cell: str, lines: str) -> dict:
    """The ring-down at CORNER and its frequency from the zero crossings of vd."""
    output = ngspice.run(folder, DECK, tank.deck(bench, corner, cell, lines))
    where = f"{corner.name}: code {CODE}: {folder / DECK}"
    try:
        vrf = tank.printed(output, where, [f"vrf{CODE}_v"])[f"vrf{CODE}_v"]
    except tank.TankError as error:
        raise RingdownError(str(error)) from error
    path = folder / "ringdown.raw"
    try:
        waves = ngspice.read_raw(path, ["time", "vd"])
    except ngspice.NgspiceError as error:
        raise RingdownError(f"{corner.name}: code {CODE}: {error}") from error
    try:
        found = frequency(waves["time"].real, waves["vd"].real, KICK.end_s)
    except RingdownError as error:
        raise RingdownError(f"{corner.name}: code {CODE}: {path}: {error}") from error
    return {"vrf_v": vrf, **found}


def ac_band(frequency_hz: np.ndarray, y_tank: np.ndarray, where: str) -> float:
    """Band of Y_tank alone from the tank bench's .ac."""
    try:
        return band.find(frequency_hz, y_tank).frequency_hz
    except band.BandError as error:
        raise RingdownError(f"{where}: {error}") from error


def compare(ringing_hz: float, ac_hz: float, tolerance: float = TOLERANCE) -> dict:
    """The ring-down's frequency against the .ac band."""
    if not (np.isfinite(ringing_hz) and np.isfinite(ac_hz) and ac_hz > 0):
        raise RingdownError(f"ring-down {ringing_hz} Hz against .ac {ac_hz} Hz")
    change = ringing_hz / ac_hz - 1
    return {"ringdown_hz": ringing_hz, "ac_hz": ac_hz, "change": change,
            "tolerance": tolerance, "holds": bool(abs(change) <= tolerance)}
