# ---------------------------------------------------------------------------
# evenodd.py : S-parameters of lines from their modes
# ---------------------------------------------------------------------------

import math

import numpy as np
import skrf

from nilgai_shift.lines.coupled import CoupledLine, SingleLine

REFERENCE_OHM = 50.0


class EvenOddError(Exception):
    pass


def _frequency(frequencies_hz) -> skrf.Frequency:
    values = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise EvenOddError(f"frequencies {values.tolist()} must be finite and positive")
    if np.any(np.diff(values) <= 0):
        raise EvenOddError("frequencies must rise")
    return skrf.Frequency.from_f(values, unit="hz")


def _reference(reference_ohm: float) -> float:
    reference_ohm = float(reference_ohm)
    if not math.isfinite(reference_ohm) or reference_ohm <= 0:
        raise EvenOddError(f"port impedance {reference_ohm} must be finite and positive")
    return reference_ohm


def _line(frequency: skrf.Frequency, impedance, gamma, length_m: float,
          reference_ohm: float) -> skrf.Network:
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=reference_ohm,
                                      z0=np.asarray(impedance), gamma=np.asarray(gamma))
    return media.line(length_m, unit="m")


# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------

def single(line: SingleLine, frequencies_hz, reference_ohm: float = REFERENCE_OHM) -> skrf.Network:
    """2-port of a single line, R and L held at the line's own frequency."""
    if not isinstance(line, SingleLine):
        raise EvenOddError(f"needs a SingleLine, got {type(line).__name__}")
    frequency, reference_ohm = _frequency(frequencies_hz), _reference(reference_ohm)
    omegas = 2 * np.pi * frequency.f
    impedance = np.array([line.impedance(omega) for omega in omegas])
    gamma = np.array([line.gamma(omega) for omega in omegas])
    network = _line(frequency, impedance, gamma, line.length_m, reference_ohm)
    network.name = "single line"
    return network


def modes(line: CoupledLine, frequencies_hz,
          reference_ohm: float = REFERENCE_OHM) -> dict[str, skrf.Network]:
    """Even and odd 2-ports, the shunt network taken at each frequency."""
    if not isinstance(line, CoupledLine):
        raise EvenOddError(f"needs a CoupledLine, got {type(line).__name__}")
    frequency, reference_ohm = _frequency(frequencies_hz), _reference(reference_ohm)
    table = [line.modes(omega) for omega in 2 * np.pi * frequency.f]
    result = {}
    for mode in ("even", "odd"):
        impedance = np.array([row[mode]["impedance"] for row in table])
        gamma = np.array([row[mode]["gamma"] for row in table])
        result[mode] = _line(frequency, impedance, gamma, line.length_m, reference_ohm)
        result[mode].name = f"{mode} mode"
    return result


def coupler(line: CoupledLine, frequencies_hz, reference_ohm: float = REFERENCE_OHM) -> skrf.Network:
    """4-port of a symmetric coupled pair.

    Ports 1 and 2 are the near ends of strips 1 and 2, ports 3 and 4 their far
    ends, so S21 is the coupled wave, S31 the through wave and S41 the
    isolated one.
    """
    pair = modes(line, frequencies_hz, reference_ohm)
    even, odd = pair["even"].s, pair["odd"].s
    s = np.zeros((even.shape[0], 4, 4), dtype=complex)
    strips = {0: (0, 1), 1: (2, 3)}
    for end_a, (a1, a2) in strips.items():
        for end_b, (b1, b2) in strips.items():
            same = (even[:, end_a, end_b] + odd[:, end_a, end_b]) / 2
            other = (even[:, end_a, end_b] - odd[:, end_a, end_b]) / 2
            s[:, a1, b1] = s[:, a2, b2] = same
            s[:, a1, b2] = s[:, a2, b1] = other
    return skrf.Network(frequency=pair["even"].frequency, s=s, z0=_reference(reference_ohm),
                        name="coupled line")
