# ---------------------------------------------------------------------------
# window.py : tail-current window of the OBT pair
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

MOS_LIMIT_V = 1.5


class WindowError(Exception):
    pass


@dataclasses.dataclass
class Window:
    low_ma:  float                       # least tail for the margin
    high_ma: float                       # greatest tail for the gate stress

    def __post_init__(self):
        for name in ("low_ma", "high_ma"):
            if not math.isfinite(getattr(self, name)):
                raise WindowError(f"window: {name} {getattr(self, name)} is not finite")

    @property
    def empty(self) -> bool:
        return self.low_ma > self.high_ma

    @property
    def ratio(self) -> float:
        if self.low_ma <= 0:
            raise WindowError(f"window: low end {self.low_ma:g} mA is not above 0")
        return self.high_ma / self.low_ma

# ---------------------------------------------------------------------------
# Ends of the window
# ---------------------------------------------------------------------------


def current_for_margin(currents_ma, margins, target: float) -> float:
    """Tail current at which the margin reaches TARGET, interpolated between samples."""
    currents = np.asarray(currents_ma, dtype=float)
    margins  = np.asarray(margins, dtype=float)
    if currents.ndim != 1 or currents.shape != margins.shape or currents.size < 2:
        raise WindowError(f"{currents.size} currents against {margins.size} margins, "
                          f"at least 2 of each needed")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(margins))
            and math.isfinite(target)):
        raise WindowError("currents, margins and target must be finite")

    for name, values in (("currents", currents), ("margins", margins)):
        rising = np.diff(values) > 0
        if not np.all(rising):
            index = int(np.argmin(rising)) + 1
            raise WindowError(f"{name}: sample {index} ({values[index]:g}) does not rise "
                              f"above the one before it")
    if not margins[0] <= target <= margins[-1]:
        raise WindowError(f"margin {target:g} lies outside the sampled "
                          f"{margins[0]:g} to {margins[-1]:g}")
    return float(np.interp(target, margins, currents))


def stress_current_ma(r_tank_ohm: float, v_rf: float, v_max: float = MOS_LIMIT_V) -> float:
    """Tail at which the varactor gate, at V_RF + I R / pi, reaches V_MAX, mA."""
    if not all(math.isfinite(value) for value in (r_tank_ohm, v_rf, v_max)):
        raise WindowError(f"tank {r_tank_ohm} ohm, V_RF {v_rf} V and limit {v_max} V "
                          f"must be finite")
    if r_tank_ohm <= 0:
        raise WindowError(f"tank resistance {r_tank_ohm:g} ohm is not above 0")
    if v_rf >= v_max:
        raise WindowError(f"V_RF {v_rf:g} V is not below the limit {v_max:g} V")
    return 1e3 * math.pi * (v_max - v_rf) / r_tank_ohm
