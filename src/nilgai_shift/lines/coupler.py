# ---------------------------------------------------------------------------
# coupler.py : synthesis of the 3-dB coupler and single lines
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import math

import numpy as np
from scipy import optimize

from nilgai_shift.lines import cscpw, evenodd, microstrip as strips
from nilgai_shift.lines.stack import Stack

COUPLING_TOLERANCE  = 0.005
IMPEDANCE_TOLERANCE = 0.5      # ohm
SEARCH_DENSITY      = 0.5
FINAL_DENSITY       = 1.0
SNAP_UM             = 0.01
GAP_MAX_UM          = 120.0
START_WIDTHS        = (6.0, 10.0, 15.0, 24.0)
START_GAPS          = (25.0, 40.0, 60.0, 90.0)
START_GROUNDS       = (8.0, 20.0)
VELOCITY_WEIGHT     = 0.05
FAR_MISS            = 10.0     # tolerances, beyond which the fine mesh cannot help


class SynthesisError(Exception):
    pass


def _snap(value: float) -> float:
    return round(round(value / SNAP_UM) * SNAP_UM, 6)


# ---------------------------------------------------------------------------
# Coupler
# ---------------------------------------------------------------------------

def _geometry(choice, strip_width: float, gap: float, ground_width: float,
              length: float) -> cscpw.Geometry:
    return cscpw.Geometry(strip_width, choice.spacing_um, ground_width, gap,
                          choice.finger_width_um, choice.finger_space_um, choice.cut,
                          choice.cut_width_um, choice.shield, length)


def quarter_wave_um(line, frequency_hz: float) -> float:
    """Length at which the mean of the even and odd electrical lengths is 90 deg."""
    modes = line.modes(2 * math.pi * frequency_hz)
    beta = (np.imag(modes["even"]["gamma"]) + np.imag(modes["odd"]["gamma"])) / 2
    return float(math.pi / 2 / beta * 1e6)


def evaluate(geometry: cscpw.Geometry, stack: Stack, frequency_hz: float,
             density: float = FINAL_DENSITY) -> tuple:
    line = cscpw.coupled_line(geometry, stack, frequency_hz, density)
    return line, cscpw.figures(line, frequency_hz)


def synthesise(choice, stack: Stack, rules: dict[str, float], frequency_hz: float) -> dict:
    """Strip width, gap and length for CHOICE's coupling and impedance.

    CHOICE carries the shield, cut, spacing, fingers and the targets (a
    description.Coupler). The ground width is chosen with them, for equal
    even- and odd-mode velocities as far as the coupling and impedance allow.
    """
    lowest_width = max(rules["TM2_a"], rules["TM1_a"],
                       rules["TV2_a"] + 2 * max(rules["TV2_c"], rules["TV2_d"]))
    lowest_gap = max(rules["TM2_b"], rules["TM1_b"], rules["TM2_bR"], choice.cut_width_um + 1.0)

    # Equal modal velocities (k_L = |k_C|) keep the isolation; weighed lightly
    def residual(x, density):
        geometry = _geometry(choice, x[0], x[1], x[2], 400.0)
        try:
            _, figure = evaluate(geometry, stack, frequency_hz, density)
        except (cscpw.ModelError, ValueError) as error:
            raise SynthesisError(f"coupler at W_S {x[0]:.3f} um, G {x[1]:.3f} um, "
                                 f"W_G {x[2]:.3f} um: {error}") from error
        return np.array([(figure["k"] - choice.coupling) / COUPLING_TOLERANCE,
                         (figure["z_c"] - choice.impedance_ohm) / IMPEDANCE_TOLERANCE,
                         (figure["k_l"] + figure["k_c"]) / VELOCITY_WEIGHT])

    # Start from the best point of a coarse grid
    starts = []
    for width, gap, ground in itertools.product(START_WIDTHS, START_GAPS, START_GROUNDS):
        if width < lowest_width or gap < lowest_gap or ground < lowest_width:
            continue
        try:
            point = (width, gap, ground)
            starts.append((float(np.sum(residual(point, SEARCH_DENSITY) ** 2)), point))
        except SynthesisError:
            continue
    if not starts:
        raise SynthesisError("no start point of the coupler grid can be modelled")
    start = min(starts)[1]

    bounds = ([lowest_width, lowest_gap, lowest_width],
              [cscpw.WIDTH_MAX_UM, GAP_MAX_UM, cscpw.WIDTH_MAX_UM])
    found = optimize.least_squares(residual, start, args=(SEARCH_DENSITY,),
                                   bounds=bounds, diff_step=1e-3, xtol=1e-6, max_nfev=25)
    if np.max(np.abs(found.fun[:2])) > FAR_MISS:
        k, z = (found.fun[0] * COUPLING_TOLERANCE + choice.coupling,
                found.fun[1] * IMPEDANCE_TOLERANCE + choice.impedance_ohm)
        raise SynthesisError(f"no coupler within the bounds meets k {choice.coupling} and Z_C "
                             f"{choice.impedance_ohm} ohm; the closest gives k {k:.3f} and "
                             f"Z_C {z:.1f} ohm")

    # The fine mesh moves the figures by a nearly constant step, so the coarse
    # solve is repeated with that step added instead of solving on the fine mesh.
    offset = residual(found.x, FINAL_DENSITY) - residual(found.x, SEARCH_DENSITY)
    found = optimize.least_squares(lambda x: residual(x, SEARCH_DENSITY) + offset, found.x,
                                   bounds=bounds, diff_step=1e-3, xtol=1e-6, max_nfev=15)
    width, gap, ground = (_snap(value) for value in found.x)

    # Length, rules and the final figures
    line, figure = evaluate(_geometry(choice, width, gap, ground, 400.0), stack, frequency_hz)
    length = _snap(quarter_wave_um(line, frequency_hz))
    geometry = _geometry(choice, width, gap, ground, length)
    faults = cscpw.rule_faults(geometry, rules)
    if faults:
        raise SynthesisError("synthesised coupler breaks a rule: " + "; ".join(faults))
    # Per-metre values do not depend on the length, so the line is only cut to it
    line = dataclasses.replace(line, length_m=length * 1e-6)
    figure = cscpw.figures(line, frequency_hz)
    misses = []
    if abs(figure["k"] - choice.coupling) > COUPLING_TOLERANCE:
        misses.append(f"k {figure['k']:.4f} against {choice.coupling}")
    if abs(figure["z_c"] - choice.impedance_ohm) > IMPEDANCE_TOLERANCE:
        misses.append(f"Z_C {figure['z_c']:.2f} ohm against {choice.impedance_ohm}")
    if misses:
        raise SynthesisError("coupler synthesis did not converge: " + "; ".join(misses))
    return {"geometry": dataclasses.asdict(geometry), "line": line, "figures": figure,
            "response": response(line, frequency_hz)}


def response(line, frequency_hz: float) -> dict[str, float]:
    """Coupled, through, isolation and return loss in dB, and the phase difference."""
    network = evenodd.coupler(line, [frequency_hz])
    s = network.s[0]

    def db(value):
        return float(-20 * math.log10(abs(value)))

    difference = math.degrees(np.angle(s[1, 0]) - np.angle(s[2, 0]))
    return {"coupled_db": db(s[1, 0]), "through_db": db(s[2, 0]),
            "isolation_db": db(s[3, 0]), "return_loss_db": db(s[0, 0]),
            "excess_loss_db": float(-10 * math.log10(abs(s[1, 0]) ** 2 + abs(s[2, 0]) ** 2)),
            "phase_difference_deg": float((difference + 180) % 360 - 180)}


# ---------------------------------------------------------------------------
# Single lines
# ---------------------------------------------------------------------------

def microstrip(target_ohm: float, length_deg: float, stack: Stack, rules: dict[str, float],
               frequency_hz: float) -> dict:
    """TopMetal2 microstrip over Metal1 with TARGET_OHM, or the closest the rules allow.

    The result says whether the target is met. A target above the narrowest
    strip's impedance gives that strip, with met false.
    """
    omega = 2 * math.pi * frequency_hz
    narrowest, widest = rules["TM2_a"], cscpw.WIDTH_MAX_UM

    def impedance(width, density=SEARCH_DENSITY):
        line = strips.single_line(strips.Microstrip(width, 100.0), stack, frequency_hz, density)
        return abs(line.impedance(omega))

    highest, lowest = impedance(narrowest), impedance(widest)
    if target_ohm > highest:
        width, met = narrowest, False
    elif target_ohm < lowest:
        width, met = widest, False
    else:
        width = optimize.brentq(lambda w: impedance(w) - target_ohm, narrowest, widest,
                                xtol=SNAP_UM / 2)
        width, met = max(_snap(width), narrowest), True

    line = strips.single_line(strips.Microstrip(width, 100.0), stack, frequency_hz, FINAL_DENSITY)
    gamma = line.gamma(omega)
    length = _snap(math.radians(length_deg) / gamma.imag * 1e6) if length_deg > 0 else 0.0
    return {"width_um": width, "length_um": length, "target_ohm": target_ohm, "met": met,
            "impedance_ohm": abs(line.impedance(omega)),
            "quality": gamma.imag / (2 * gamma.real),
            "loss_db_per_mm": 20 / math.log(10) * gamma.real * 1e-3,
            "effective_permittivity": (gamma.imag / omega * 299792458.0) ** 2,
            "line": dataclasses.replace(line, length_m=max(length, SNAP_UM) * 1e-6)}
