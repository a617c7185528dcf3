# ---------------------------------------------------------------------------
# agreement.py : analytic phase shifter against the ngspice bench
# ---------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np

from nilgai_shift import ngspice, spice
from nilgai_shift.lines import evenodd, models
from nilgai_shift.rtps import analysis, touchstone

PHASE_TOLERANCE_DEG = 3.0
LOSS_TOLERANCE_DB   = 0.5
FIGURE_TOLERANCE    = 1e-3     # relative, or absolute below 1: the bench prints 6 digits
STRIPS              = ("a", "b")
FIGURE              = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class AgreementError(Exception):
    pass


def corner_deck(bench: str, corner: ngspice.Corner, cell: str, lines: str) -> str:
    """BENCH with the corner's models, the cell and the line models after its title."""
    title, body = bench.split("\n", 1)
    return "\n".join([title, corner.header(), cell, lines, body])


def load_deck(sizing: dict) -> str:
    """One-port .ac of what hangs on each strip, from the sparam bench's own macro."""
    blocks = sizing["blocks"]
    frequency_ghz = sizing["design"]["frequency_ghz"]
    context = {
        "source":         sizing["source"],
        "frequency_ghz":  frequency_ghz,
        "frequency_hz":   frequency_ghz * 1e9,
        "stub_capacitor": spice.record(blocks["stub_capacitor"]),
        "stub_resistor":  spice.record(blocks["stub_resistor"]),
        "codes":          spice.codes(sizing["load"]["code_table"]),
        "obt":            spice.obt_record(sizing["obt"]),
    }
    return spice.environment().get_template("benches/strip_load.sp.j2").render(context)


def _figures(output: str, where: str) -> dict[str, float]:
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise AgreementError(f"{where}: {name} = {value!r} is not a number") from error
    return found


def reflections(folder: pathlib.Path, sizing: dict, corner: ngspice.Corner, cell: str,
                lines: str) -> dict[str, np.ndarray]:
    """Reflection of each code's load on strip a and on strip b against the
    reference, at the design frequency."""
    deck = corner_deck(load_deck(sizing), corner, cell, lines)
    output = ngspice.run(folder, "strip_load.sp", deck)
    values = _figures(output, str(folder))
    codes = len(sizing["load"]["code_table"])
    result = {}
    for strip in STRIPS:
        try:
            impedance = np.array([values[f"zr_{strip}{k}"] + 1j * values[f"zi_{strip}{k}"]
                                  for k in range(codes)])
        except KeyError as error:
            raise AgreementError(f"{folder}: the load deck printed no {error}") from error
        result[strip] = analysis.reflection(impedance)
    return result


def coupler_s(sizing: dict) -> np.ndarray:
    """Four-port S of the modelled coupler at the design frequency."""
    frequency_hz = sizing["design"]["frequency_ghz"] * 1e9
    line = models.coupled_from(sizing["coupler"]["per_unit_length"])
    return evenodd.coupler(line, [frequency_hz]).s[0]


def _pair(gamma: dict) -> tuple[np.ndarray, np.ndarray]:
    try:
        a, b = (analysis.finite(gamma[strip], f"load reflection of strip {strip}")
                for strip in STRIPS)
    except (KeyError, TypeError) as error:
        raise AgreementError(f"needs the reflections of strips a and b, got {error}") from error
    if a.shape != b.shape:
        raise AgreementError(f"{a.size} codes on strip a against {b.size} on strip b")
    return a, b


def analytic(sizing: dict, gamma: dict) -> np.ndarray:
    """S41 of the phase shifter: the coupler's four waves with both loads reflecting.

    Port 1 is driven, port 4 is matched, and ports 2 and 3 (rf_b, the coupled
    strip, and rf_a, the through strip, as the sparam bench joins them) return
    their own strip's GAMMA times what leaves them, so b = S (G b + e1). With
    S11 = S41 = 0 and equal loads this reduces to equation III-11.
    """
    s = coupler_s(sizing)
    drive = np.array([1, 0, 0, 0], dtype=complex)
    result = []
    for value_a, value_b in zip(*_pair(gamma)):
        reflect = np.diag([0, value_b, value_a, 0])
        waves = np.linalg.solve(np.eye(4) - s @ reflect, s @ drive)
        result.append(waves[3])
    return np.array(result)


def ideal_analytic(sizing: dict, gamma: dict) -> np.ndarray:
    """S41 from equation III-11 with the modelled coupler's S21 and S31 alone; with
    an ideal coupler the two loads enter as their mean."""
    s = coupler_s(sizing)
    a, b = _pair(gamma)
    return analysis.response((a + b) / 2, s[1, 0], s[2, 0])[1]


def simulated(folder: pathlib.Path, sizing: dict, corner: ngspice.Corner, cell: str,
              lines: str, bench: str) -> tuple[np.ndarray, dict[str, float]]:
    """S21 at the design frequency of every code from the bench's Touchstone files."""
    output = ngspice.run(folder, "sparam.sp", corner_deck(bench, corner, cell, lines))
    printed = _figures(output, str(folder))
    paths = touchstone.write_all(folder, len(sizing["load"]["code_table"]))
    frequency_hz = sizing["design"]["frequency_ghz"] * 1e9
    values = []
    for path in paths:
        network = touchstone.read(path)
        index = int(np.argmin(np.abs(network.f - frequency_hz)))
        if not math.isclose(network.f[index], frequency_hz, rel_tol=1e-9):
            raise AgreementError(f"{path}: no point at {frequency_hz:g} Hz")
        values.append(network.s[index, 1, 0])
    return np.array(values), printed


def compare(analytic_s21: np.ndarray, simulated_s21: np.ndarray) -> list[dict]:
    """Phase step from code 0 and loss of each code, analytic against simulated."""
    if analytic_s21.shape != simulated_s21.shape or analytic_s21.size < 2:
        raise AgreementError(f"{analytic_s21.size} analytic against {simulated_s21.size} "
                             f"simulated codes")
    steps = []
    for values in (analytic_s21, simulated_s21):
        phase = analysis.unwrapped_phase_deg(values)
        steps.append(phase - phase[0])
    losses = [analysis.loss_db(values) for values in (analytic_s21, simulated_s21)]
    rows = []
    for code in range(analytic_s21.size):
        phase_change = float(steps[0][code] - steps[1][code])
        loss_change = float(losses[0][code] - losses[1][code])
        rows.append({"code": code, "analytic_step_deg": float(steps[0][code]),
                     "simulated_step_deg": float(steps[1][code]),
                     "analytic_loss_db": float(losses[0][code]),
                     "simulated_loss_db": float(losses[1][code]),
                     "phase_change_deg": phase_change, "loss_change_db": loss_change,
                     "holds": abs(phase_change) <= PHASE_TOLERANCE_DEG
                     and abs(loss_change) <= LOSS_TOLERANCE_DB})
    return rows


def figures_from_touchstone(paths: list[pathlib.Path], frequency_hz: float) -> dict[str, float]:
    """The bench's figures over the codes computed again from its Touchstone files."""
    s21, s11, s22 = [], [], []
    for path in paths:
        network = touchstone.read(path)
        index = int(np.argmin(np.abs(network.f - frequency_hz)))
        s21.append(network.s[index, 1, 0])
        s11.append(network.s[index, 0, 0])
        s22.append(network.s[index, 1, 1])
    loss = analysis.loss_db(s21)
    steps = analysis.phase_steps_deg(s21)
    return {"phase_range_deg": analysis.phase_range_deg(s21), "il_worst_db": float(loss.max()),
            "rl_worst_db": float(min(analysis.loss_db(s11).min(), analysis.loss_db(s22).min())),
            "loss_var_db": float(loss.max() - loss.min()),
            "step_max_deg": float(steps.max()), "step_min_deg": float(steps.min())}


def unlike(printed: dict[str, float], again: dict[str, float]) -> list[str]:
    """Figures that the bench printed otherwise than the Touchstone files give, or not at all."""
    return [name for name, value in again.items()
            if name not in printed
            or abs(printed[name] - value) > FIGURE_TOLERANCE * max(1.0, abs(value))]
