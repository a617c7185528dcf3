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
STOP_S     = 3.0e-9
SKIPPED    = 2          # periods after the kick
MEASURED   = 20         # periods counted
TOLERANCE  = 0.02       # relative, ring-down against the .ac band
TAIL_A     = 0.4e-3     # the pair's tail, below its start at this code and corner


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


# The lowest band alone has a Q of a few, too few periods to count, so the pair
# sits on a tail that cancels most of the tank's loss without starting it. A
# pulse about half a period of the lowest band wide rings the next resonance up
# (near twice its frequency) far less than the band itself.
KICK = Kick(current_a=1e-3, delay_s=20e-12, edge_s=10e-12, width_s=50e-12)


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
    """The ring-down at CORNER, its frequency from the zero crossings of vd, and the band
    that the band finder takes from the same circuit's own .ac."""
    output = ngspice.run(folder, DECK, tank.deck(bench, corner, cell, lines))
    where = f"{corner.name}: code {CODE}: {folder / DECK}"
    try:
        vrf = tank.printed(output, where, [f"vrf{CODE}_v"])[f"vrf{CODE}_v"]
        sweep = tank.read_sweep(folder / "ringac.raw", ["y"], where)
    except tank.TankError as error:
        raise RingdownError(str(error)) from error
    ac_hz = ac_band(sweep["frequency"], sweep["y"], where)
    path = folder / "ringdown.raw"
    try:
        waves = ngspice.read_raw(path, ["time", "vd"])
    except ngspice.NgspiceError as error:
        raise RingdownError(f"{corner.name}: code {CODE}: {error}") from error
    try:
        found = frequency(waves["time"].real, waves["vd"].real, KICK.end_s)
    except RingdownError as error:
        raise RingdownError(f"{corner.name}: code {CODE}: {path}: {error}") from error
    return {"vrf_v": vrf, "ac_hz": ac_hz, **found}


def ac_band(frequency_hz: np.ndarray, admittance: np.ndarray, where: str) -> float:
    """Band of ADMITTANCE by the band finder."""
    try:
        return band.find(frequency_hz, admittance).frequency_hz
    except band.BandError as error:
        raise RingdownError(f"{where}: {error}") from error


def compare(ringing_hz: float, ac_hz: float, tolerance: float = TOLERANCE) -> dict:
    """The ring-down's frequency against the .ac band."""
    if not (np.isfinite(ringing_hz) and np.isfinite(ac_hz) and ac_hz > 0):
        raise RingdownError(f"ring-down {ringing_hz} Hz against .ac {ac_hz} Hz")
    change = ringing_hz / ac_hz - 1
    return {"ringdown_hz": ringing_hz, "ac_hz": ac_hz, "change": change,
            "tolerance": tolerance, "holds": bool(abs(change) <= tolerance)}
