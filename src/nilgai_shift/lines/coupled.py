# ---------------------------------------------------------------------------
# coupled.py : per-unit-length views of coupled and single lines
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

CUTS = ("none", "uncut", "centre", "side")


class LineError(Exception):
    pass


def _positive(value: float, name: str, allow_zero: bool = True) -> float:
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise LineError(f"{name} = {value!r} must be a finite {'non-negative' if allow_zero else 'positive'} number")
    return value


def _symmetric(matrix, name: str) -> np.ndarray:
    array = np.asarray(matrix, dtype=float)
    if array.shape != (2, 2) or not np.all(np.isfinite(array)):
        raise LineError(f"{name}: needs a finite 2 x 2 matrix, got {array.tolist()}")
    if not math.isclose(array[0, 1], array[1, 0], rel_tol=1e-9, abs_tol=1e-18 * abs(array[0, 0])):
        raise LineError(f"{name}: is not symmetric ({array[0, 1]:.6g} against {array[1, 0]:.6g})")
    if array[0, 0] <= 0 or array[1, 1] <= 0:
        raise LineError(f"{name}: diagonal terms must be positive")
    return array


# ---------------------------------------------------------------------------
# Shunt network of the floating shield
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class ShuntNetwork:
    """Capacitances and finger resistances of one metre of a symmetric pair.

    Capacitances are in F/m. Finger resistances are in ohm m (the resistance
    of the shield path times one metre of line, because the fingers of one
    metre lie in parallel). strip_shield is C_S of each signal strip to the
    finger part below it, shield_ground is C_G of the fingers to each ground
    strip, cut_gap is C_f across each cut, strip_strip is C_SS and
    strip_ground the direct coplanar capacitance of each signal strip to its
    ground strip. finger_inner runs from below a signal strip to the centre
    plane and finger_outer from below a signal strip to below its ground
    strip. With cut 'none' there are no fingers and only strip_strip and
    strip_ground remain.
    """
    cut:           str
    strip_shield:  float
    shield_ground: float
    strip_strip:   float
    strip_ground:  float
    cut_gap:       float = 0.0
    finger_inner:  float = 0.0
    finger_outer:  float = 0.0

    def __post_init__(self):
        if self.cut not in CUTS:
            raise LineError(f"cut {self.cut!r} is not one of {', '.join(CUTS)}")
        for name in ("strip_shield", "shield_ground", "strip_strip", "strip_ground",
                     "cut_gap", "finger_inner", "finger_outer"):
            _positive(getattr(self, name), name)
        if self.cut != "none" and (self.strip_shield == 0 or self.shield_ground == 0):
            raise LineError(f"cut {self.cut!r}: strip_shield and shield_ground must be positive")
        if self.cut in ("centre", "side") and self.cut_gap == 0:
            raise LineError(f"cut {self.cut!r}: cut_gap must be positive")
        if self.cut == "none" and self.strip_strip == 0 and self.strip_ground == 0:
            raise LineError("cut 'none': strip_strip or strip_ground must be positive")

    # Nodes 0 and 1 are the signal strips, node -1 is ground.
    def elements(self) -> list[tuple[str, str, str, float]]:
        """(kind, node, node, value per metre) of the network, 'c' or 'r'."""
        items = [("c", "s1", "s2", self.strip_strip),
                 ("c", "s1", "0", self.strip_ground),
                 ("c", "s2", "0", self.strip_ground)]
        if self.cut == "none":
            return [item for item in items if item[3] > 0]

        # Finger parts below the strips, at the centre and below the grounds
        inner, outer = self.finger_inner, self.finger_outer
        items += [("c", "s1", "f1", self.strip_shield), ("c", "s2", "f2", self.strip_shield)]
        if self.cut == "uncut":
            items += [("r", "f1", "fc", inner), ("r", "fc", "f2", inner)]
        elif self.cut == "centre":
            items += [("r", "f1", "fc1", inner), ("r", "fc2", "f2", inner),
                      ("c", "fc1", "fc2", self.cut_gap)]
        else:
            items += [("r", "f1", "fc", inner), ("r", "fc", "f2", inner)]
        if self.cut == "side":
            items += [("r", "f1", "x1", outer / 2), ("c", "x1", "y1", self.cut_gap),
                      ("r", "y1", "g1", outer / 2),
                      ("r", "f2", "x2", outer / 2), ("c", "x2", "y2", self.cut_gap),
                      ("r", "y2", "g2", outer / 2)]
        else:
            items += [("r", "f1", "g1", outer), ("r", "f2", "g2", outer)]
        items += [("c", "g1", "0", self.shield_ground), ("c", "g2", "0", self.shield_ground)]
        return [item for item in items if item[3] > 0 or item[0] == "r"]

    def admittance(self, omega: float) -> np.ndarray:
        """2 x 2 shunt admittance matrix of the strips in S/m, internal nodes eliminated."""
        if not omega > 0:
            raise LineError(f"angular frequency {omega} must be positive")
        items = self.elements()
        names = ["s1", "s2"] + sorted({node for item in items for node in item[1:3]}
                                      - {"s1", "s2", "0"})
        index = {name: position for position, name in enumerate(names)}
        nodal = np.zeros((len(names), len(names)), dtype=complex)

        # Shorted resistors merge nodes
        merged = {}

        def root(node):
            while node in merged:
                node = merged[node]
            return node

        for kind, a, b, value in items:
            if kind == "r" and value == 0 and root(a) != root(b):
                keep, drop = root(a), root(b)
                if drop in ("s1", "s2", "0"):
                    keep, drop = drop, keep
                if drop in ("s1", "s2", "0"):
                    raise LineError(f"a shorted resistor joins {keep} and {drop}")
                merged[drop] = keep
        for kind, a, b, value in items:
            if kind == "r" and value == 0:
                continue
            admittance = 1j * omega * value if kind == "c" else 1 / value
            a, b = root(a), root(b)
            if a == b:
                continue
            for node, other in ((a, b), (b, a)):
                if node != "0":
                    nodal[index[node], index[node]] += admittance
                    if other != "0":
                        nodal[index[node], index[other]] -= admittance

        kept = [index[name] for name in names if root(name) == name]
        nodal = nodal[np.ix_(kept, kept)]
        outer, inner = nodal[:2, :2], nodal[2:, 2:]
        if inner.size == 0:
            return outer
        return outer - nodal[:2, 2:] @ np.linalg.solve(inner, nodal[2:, :2])

    def capacitance_matrix(self) -> np.ndarray:
        """Lossless 2 x 2 Maxwell capacitance matrix, F/m (finger resistance left out)."""
        lossless = dataclasses.replace(self, finger_inner=0.0, finger_outer=0.0)
        return np.real(lossless.admittance(1.0) / 1j)


# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CoupledLine:
    """A symmetric coupled pair over its ground return, per metre.

    resistance and inductance are the 2 x 2 loop matrices of the two signal
    strips with the return in the ground strips, valid at frequency_hz.
    """
    resistance:   np.ndarray
    inductance:   np.ndarray
    shunt:        ShuntNetwork
    length_m:     float
    frequency_hz: float

    def __post_init__(self):
        object.__setattr__(self, "resistance", _symmetric(self.resistance, "resistance"))
        object.__setattr__(self, "inductance", _symmetric(self.inductance, "inductance"))
        _positive(self.length_m, "length_m", allow_zero=False)
        _positive(self.frequency_hz, "frequency_hz", allow_zero=False)
        if abs(self.inductance[0, 1]) >= self.inductance[0, 0]:
            raise LineError("inductance: mutual term must be smaller than the self term")

    def series(self, omega: float) -> np.ndarray:
        return self.resistance + 1j * omega * self.inductance

    def modes(self, omega: float) -> dict[str, dict[str, complex]]:
        """Series impedance, shunt admittance, Z and gamma of the even and odd modes."""
        series, shunt = self.series(omega), self.shunt.admittance(omega)
        result = {}
        for mode, sign in (("even", 1), ("odd", -1)):
            z = series[0, 0] + sign * series[0, 1]
            y = shunt[0, 0] + sign * shunt[0, 1]
            result[mode] = {"series": z, "shunt": y, "impedance": np.sqrt(z / y),
                            "gamma": np.sqrt(z * y)}
        return result


@dataclasses.dataclass(frozen=True)
class SingleLine:
    """One strip over its return, per metre, valid at frequency_hz."""
    resistance:   float
    inductance:   float
    capacitance:  float
    length_m:     float
    frequency_hz: float

    def __post_init__(self):
        _positive(self.resistance, "resistance")
        for name in ("inductance", "capacitance", "length_m", "frequency_hz"):
            _positive(getattr(self, name), name, allow_zero=False)

    def impedance(self, omega: float) -> complex:
        return complex(np.sqrt((self.resistance + 1j * omega * self.inductance)
                               / (1j * omega * self.capacitance)))

    def gamma(self, omega: float) -> complex:
        return complex(np.sqrt((self.resistance + 1j * omega * self.inductance)
                               * (1j * omega * self.capacitance)))
