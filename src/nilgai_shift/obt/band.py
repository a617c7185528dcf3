# ---------------------------------------------------------------------------
# band.py : oscillation band of the test-mode tank
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

PARALLEL = +1
SERIES   = -1


class BandError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    frequency_hz: float
    slope:        int                    # PARALLEL or SERIES


@dataclasses.dataclass(frozen=True)
class Band:
    frequency_hz: float
    series_hz:    float | None
    admittance:   complex

# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------


def sweep(frequency_hz) -> np.ndarray:
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise BandError(f"frequency: {frequency.size} points, at least 3 needed")
    if not np.all(np.isfinite(frequency)):
        raise BandError("frequency: holds a value that is not finite")
    if frequency[0] <= 0:
        raise BandError(f"frequency: {frequency[0]:g} Hz is not above 0")
    rising = np.diff(frequency) > 0
    if not np.all(rising):
        index = int(np.argmin(rising)) + 1
        raise BandError(f"frequency: point {index} ({frequency[index]:g} Hz) "
                        f"does not rise above the one before it")
    return frequency


def values_of(frequency: np.ndarray, values, name: str, kind=float) -> np.ndarray:
    if kind is float and np.iscomplexobj(values):
        raise BandError(f"{name}: complex values, expected real ones")
    array = np.asarray(values, dtype=kind)
    if array.shape != frequency.shape:
        raise BandError(f"{name}: {array.size} values against {frequency.size} frequencies")
    if not np.all(np.isfinite(array)):
        raise BandError(f"{name}: holds a value that is not finite")
    return array

# ---------------------------------------------------------------------------
# Zero crossings of the susceptance
# ---------------------------------------------------------------------------


def crossings(frequency_hz, susceptance) -> list[Crossing]:
    """Zero crossings of Im(Y) in frequency order, by linear interpolation."""
    frequency   = sweep(frequency_hz)
    susceptance = values_of(frequency, susceptance, "susceptance")

    # Samples at exactly 0 are skipped, so the sign is compared across them. A run
    # of zeros between opposite signs gives one crossing at the middle of the run,
    # and a zero at either end of the sweep gives none, because no sign lies beyond it.
    signed = np.flatnonzero(susceptance != 0)
    found  = []
    for before, after in zip(signed[:-1], signed[1:]):
        low, high = susceptance[before], susceptance[after]
        if np.sign(low) == np.sign(high):
            continue
        if after == before + 1:
            at = frequency[before] + (frequency[after] - frequency[before]) * low / (low - high)
        else:
            at = 0.5 * (frequency[before + 1] + frequency[after - 1])
        found.append(Crossing(float(at), PARALLEL if high > low else SERIES))
    return found

# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------


def find(frequency_hz, admittance) -> Band:
    """Lowest parallel resonance of Y, and the lowest series resonance below it if any.

    A series resonance (Im(Y) falling through zero, a pole of Y such as a feed
    stub's with its cold-end capacitor) is never the band, whether it lies below
    the lowest parallel resonance or between two of them.
    """
    frequency  = sweep(frequency_hz)
    admittance = values_of(frequency, admittance, "admittance", complex)
    found      = crossings(frequency, admittance.imag)
    parallel   = [crossing.frequency_hz for crossing in found if crossing.slope == PARALLEL]
    span       = f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"

    if not parallel:
        series = [crossing.frequency_hz for crossing in found if crossing.slope == SERIES]
        beyond = (f"; the series resonance at {series[0] / 1e9:.6g} GHz is not a band"
                  if series else "")
        raise BandError(f"no parallel resonance in the sweep from {span}{beyond}")
    below = [crossing.frequency_hz for crossing in found
             if crossing.slope == SERIES and crossing.frequency_hz < parallel[0]]
    return Band(parallel[0], below[0] if below else None,
                at(frequency, admittance, parallel[0]))


def at(frequency_hz, values, frequency: float) -> complex:
    """VALUES at FREQUENCY, real and imaginary parts interpolated linearly."""
    grid   = sweep(frequency_hz)
    values = values_of(grid, values, "values", complex)
    if not math.isfinite(frequency) or not grid[0] <= frequency <= grid[-1]:
        raise BandError(f"{frequency:g} Hz lies outside the sweep from "
                        f"{grid[0]:g} to {grid[-1]:g} Hz")
    return complex(np.interp(frequency, grid, values.real),
                   np.interp(frequency, grid, values.imag))


def margin(y_tank: complex, y_pair: complex) -> float:
    """Negative-resistance margin, -Re(Y_pair) / Re(Y_tank)."""
    for name, value in (("Y_tank", y_tank), ("Y_pair", y_pair)):
        if not np.isfinite(value):
            raise BandError(f"{name}: {value} is not finite")
    if y_tank.real <= 0:
        raise BandError(f"Y_tank: real part {y_tank.real:g} S is not above 0")
    return float(-y_pair.real / y_tank.real)
