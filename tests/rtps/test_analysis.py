# ---------------------------------------------------------------------------
# test_analysis.py : wave analysis of the phase shifter against hand cases
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nilgai_shift.rtps import analysis

OMEGA = 2 * math.pi * 60e9


def centred_sweep(ratio: float, points: int = 41) -> np.ndarray:
    """Capacitances from C_min to C_max whose geometric mean meets 50 ohm."""
    centre = 1 / (OMEGA * analysis.REFERENCE_OHM)
    root = math.sqrt(ratio)
    return np.geomspace(centre / root, centre * root, points)


def transmission(capacitances: np.ndarray) -> np.ndarray:
    gamma = analysis.reflection(1 / (1j * OMEGA * capacitances))
    return analysis.response(gamma, *analysis.ideal_coupler())[1]


# ---------------------------------------------------------------------------
# Ideal phase range
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [2.0, 3.4, 5.83, 10.0])
def test_lossless_range_matches_closed_form(ratio):
    expected = math.degrees(2 * (math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio))))
    assert analysis.phase_range_deg(transmission(centred_sweep(ratio))) == pytest.approx(expected, abs=1e-9)
    assert analysis.ideal_phase_range_deg(ratio) == pytest.approx(expected, abs=1e-12)


def test_ninety_degrees_needs_ratio_5_83():
    assert analysis.ideal_phase_range_deg(3 + 2 * math.sqrt(2)) == pytest.approx(90.0, abs=1e-9)
    assert analysis.ideal_phase_range_deg(5.6) < 89.0


def test_swapped_extremes_keep_range_and_reverse_slope():
    rising = transmission(centred_sweep(5.83))
    falling = transmission(centred_sweep(5.83)[::-1])
    assert analysis.phase_range_deg(falling) == pytest.approx(analysis.phase_range_deg(rising), abs=1e-9)
    slope_rising = np.diff(analysis.unwrapped_phase_deg(rising))
    slope_falling = np.diff(analysis.unwrapped_phase_deg(falling))
    assert np.all(slope_rising < 0) and np.all(slope_falling > 0)


def test_lossless_load_has_no_loss_at_centre_frequency():
    values = transmission(centred_sweep(4.0))
    assert analysis.worst_loss_db(values) == pytest.approx(0.0, abs=1e-9)
    s11 = analysis.response(analysis.reflection(50j), *analysis.ideal_coupler())[0]
    assert abs(s11[0]) == pytest.approx(0.0, abs=1e-12)


def test_ideal_coupler_gives_minus_j_gamma():
    s21, s31 = analysis.ideal_coupler()
    gamma = np.array([0.3 + 0.4j, -0.7j])
    assert np.allclose(analysis.response(gamma, s21, s31)[1], -1j * gamma)
    assert abs(s21) == pytest.approx(1 / math.sqrt(2))
    assert abs(s31) == pytest.approx(1 / math.sqrt(2))


# ---------------------------------------------------------------------------
# Series line
# ---------------------------------------------------------------------------

def test_effective_ratio_against_hand_case():
    # 100 fF and 25 fF behind 40 pH at 60 GHz: w^2 L C = 0.5685 and 0.1421
    ratio = analysis.effective_ratio(100e-15, 25e-15, 40e-12, OMEGA)
    hand = 4 * (1 - 0.142122) / (1 - 0.568489)
    assert ratio == pytest.approx(hand, rel=1e-4)
    assert ratio == pytest.approx(7.953, rel=1e-3)


def test_effective_ratio_refuses_resonance_and_order():
    with pytest.raises(analysis.RtpsError, match="not below 1"):
        analysis.effective_ratio(200e-15, 25e-15, 40e-12, OMEGA)
    with pytest.raises(analysis.RtpsError, match="C_min <= C_max"):
        analysis.effective_ratio(25e-15, 100e-15, 40e-12, OMEGA)


def test_short_line_adds_series_inductance_and_shunt_capacitance():
    load = 1 / (1j * OMEGA * 100e-15)
    length = 0.02
    # first order in the length: Z_L + j Z0 theta - j Z_L^2 theta / Z0
    hand = load + 1j * 60 * length - 1j * load ** 2 * length / 60
    line = analysis.line_input(load, 60.0, length, 1e9)
    assert line[0] == pytest.approx(hand, rel=1e-3)
    assert abs(line[0] - load) > 0.04 * abs(load)


def test_quarter_wave_inverts_and_loses_by_quality():
    line = analysis.line_input(10.0, 50.0, math.pi / 2, 1e9)
    assert line[0] == pytest.approx(250.0, rel=1e-6)
    lossy = analysis.line_input(1e-9, 50.0, math.pi / 2, 15.0)
    # a shorted quarter wave reads about Z0 / (alpha l), alpha l = pi / 60
    assert abs(lossy[0]) == pytest.approx(50.0 * 60 / math.pi, rel=0.01)


def test_line_elements_make_the_same_line():
    elements = analysis.line_elements(70.0, 0.6, 15.0, 60e9)
    assert math.sqrt(elements["l"] / elements["c"]) == pytest.approx(70.0)
    assert OMEGA * math.sqrt(elements["l"] * elements["c"]) == pytest.approx(0.6)
    assert OMEGA * elements["l"] / elements["r"] == pytest.approx(15.0)


# ---------------------------------------------------------------------------
# Picks over the codes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_unwrap_across_180_in_both_orders(order):
    degrees = np.array([150.0, 170.0, -170.0, -150.0])[::order]
    values = np.exp(1j * np.radians(degrees))
    assert analysis.phase_range_deg(values) == pytest.approx(60.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_loss_in_both_orders(order):
    values = np.array([0.9, 0.5, 0.7])[::order]
    assert analysis.worst_loss_db(values) == pytest.approx(-20 * math.log10(0.5))


@pytest.mark.parametrize("values, match", [
    ([], "no values"),
    ([0.5, float("nan")], "not finite"),
    ([0.5, 0.0], "zero"),
])
def test_garbled_transmission_is_refused(values, match):
    with pytest.raises(analysis.RtpsError, match=match):
        analysis.phase_range_deg(values)
