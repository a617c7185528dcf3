# ---------------------------------------------------------------------------
# residual.py : calibration map of frequency steps to phase steps
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np

LEAST_CODES = 3


class ResidualError(Exception):
    pass


def codes(values, name: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ResidualError(f"{name}: expected one value per code, found shape {array.shape}")
    if not np.all(np.isfinite(array)):
        index = int(np.argmin(np.isfinite(array)))
        raise ResidualError(f"{name}: code {index} is not finite")
    return array


def same_count(**arrays) -> int:
    counts = {name: array.size for name, array in arrays.items()}
    if len(set(counts.values())) != 1:
        listed = ", ".join(f"{count} in {name}" for name, count in counts.items())
        raise ResidualError(f"code counts differ: {listed}")
    return next(iter(counts.values()))


def steps(values) -> np.ndarray:
    """Each code's value less that of code 0."""
    values = codes(values, "values")
    return values - values[0]


def monotonic(values: np.ndarray, name: str):
    difference = np.diff(values)
    if difference[0] == 0:
        raise ResidualError(f"tt map: {name} does not move from code 0 to code 1")
    sense = np.sign(difference[0])
    for index, step in enumerate(difference[1:], start=1):
        if step == 0:
            raise ResidualError(f"tt map: {name} does not move from code {index} "
                                f"to code {index + 1}")
        if np.sign(step) != sense:
            raise ResidualError(f"tt map: {name} turns at code {index}")

# ---------------------------------------------------------------------------
# Map built at tt
# ---------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True, eq=False)
class Map:
    """Piecewise linear through the tt points, extended along both end segments."""
    frequency_steps_hz: np.ndarray
    phase_steps_deg:    np.ndarray

    def __call__(self, frequency_steps_hz) -> np.ndarray:
        wanted = np.asarray(frequency_steps_hz, dtype=float)
        if not np.all(np.isfinite(wanted)):
            raise ResidualError("frequency steps: a value is not finite")
        frequency, phase = self.frequency_steps_hz, self.phase_steps_deg
        if frequency[-1] < frequency[0]:
            frequency, phase = frequency[::-1], phase[::-1]

        inside = np.interp(wanted, frequency, phase)
        low    = phase[0]  + (wanted - frequency[0])  * (phase[1] - phase[0]) \
            / (frequency[1] - frequency[0])
        high   = phase[-1] + (wanted - frequency[-1]) * (phase[-1] - phase[-2]) \
            / (frequency[-1] - frequency[-2])
        return np.where(wanted < frequency[0], low, np.where(wanted > frequency[-1], high, inside))


def tt_map(frequency_steps_hz, phase_steps_deg) -> Map:
    """Map of frequency step to phase step through the tt points in code order."""
    frequency = codes(frequency_steps_hz, "tt frequency steps")
    phase     = codes(phase_steps_deg, "tt phase steps")
    count     = same_count(**{"tt frequency steps": frequency, "tt phase steps": phase})
    if count < LEAST_CODES:
        raise ResidualError(f"tt map: {count} codes, at least {LEAST_CODES} needed")
    monotonic(frequency, "the frequency step")
    monotonic(phase, "the phase step")
    return Map(frequency.copy(), phase.copy())

# ---------------------------------------------------------------------------
# Figures at a corner
# ---------------------------------------------------------------------------


def predicted(tt_f_hz, tt_phase_deg, f_hz) -> np.ndarray:
    """Phase steps that the tt map predicts from a corner's band frequencies."""
    tt_f, tt_phase, f = (codes(tt_f_hz, "tt frequency"), codes(tt_phase_deg, "tt phase"),
                         codes(f_hz, "corner frequency"))
    same_count(**{"tt frequency": tt_f, "tt phase": tt_phase, "corner frequency": f})
    return tt_map(steps(tt_f), steps(tt_phase))(steps(f))


def residual(tt_f_hz, tt_phase_deg, f_hz, phase_deg) -> float:
    """RMS over every code of the predicted less the actual phase step, deg."""
    phase = codes(phase_deg, "corner phase")
    same_count(**{"tt frequency": codes(tt_f_hz, "tt frequency"), "corner phase": phase})
    error = predicted(tt_f_hz, tt_phase_deg, f_hz) - steps(phase)
    return float(np.sqrt(np.mean(error ** 2)))


def least_sensitivity(f_hz, phase_deg) -> tuple[float, int]:
    """Least |delta f| / |delta phase| over neighbouring codes (Hz/deg) and its code k."""
    frequency = codes(f_hz, "frequency")
    phase     = codes(phase_deg, "phase")
    count     = same_count(frequency=frequency, phase=phase)
    if count < 2:
        raise ResidualError("one code has no neighbour")
    phase_step = np.abs(np.diff(phase))
    if np.any(phase_step == 0):
        index = int(np.argmin(phase_step))
        raise ResidualError(f"phase does not move from code {index} to code {index + 1}")
    sensitivity = np.abs(np.diff(frequency)) / phase_step
    index = int(np.argmin(sensitivity))
    return float(sensitivity[index]), index
