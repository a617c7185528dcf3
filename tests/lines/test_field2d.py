# ---------------------------------------------------------------------------
# test_field2d.py : cross-section solver against closed-form lines
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import constants
from scipy.special import ellipk

from nilgai_shift.lines import field2d
from nilgai_shift.lines.field2d import FieldError, Rect

EPSILON_0 = constants.epsilon_0
MU_0      = constants.mu_0
ETA_0     = math.sqrt(MU_0 / EPSILON_0)


def elliptic_ratio(k: float) -> float:
    """K(k) / K(k'), scipy taking the parameter m = k^2."""
    return ellipk(k * k) / ellipk(1 - k * k)


def coplanar_strips(width: float, gap: float) -> list[list[Rect]]:
    thickness = 1e-3 * width
    return [[Rect(-gap / 2 - width, 0, -gap / 2, thickness)],
            [Rect(gap / 2, 0, gap / 2 + width, thickness)]]


def microstrip(ratio: float, height: float = 1.0) -> list[list[Rect]]:
    width = ratio * height
    return [[Rect(-width / 2, height, width / 2, height + 1e-3 * height)]]


def hammerstad_capacitance(ratio: float) -> float:
    """Air capacitance, F/m, of a zero-thickness microstrip (Hammerstad-Jensen)."""
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / ratio) ** 0.7528)
    impedance = ETA_0 / (2 * math.pi) * math.log(f / ratio + math.sqrt(1 + 4 / ratio ** 2))
    return 1 / (constants.c * impedance)


# ---------------------------------------------------------------------------
# Conformal-mapping lines
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width, gap", [(1.0, 1.0), (5.0, 1.0), (1.0, 5.0)])
def test_coplanar_strips_match_conformal_mapping(width, gap):
    k = gap / (gap + 2 * width)
    exact = EPSILON_0 / elliptic_ratio(k)
    solved = field2d.capacitance_matrix(coplanar_strips(width, gap), reference=0)
    assert solved.shape == (1, 1)
    assert solved[0, 0] == pytest.approx(exact, rel=0.02)


@pytest.mark.parametrize("strip, slot, ground", [(10.0, 5.0, 50.0), (10.0, 2.0, 100.0), (4.0, 8.0, 20.0)])
def test_coplanar_waveguide_matches_finite_ground_mapping(strip, slot, ground):
    a, b = strip / 2, strip / 2 + slot
    c = b + ground
    thickness = 1e-3 * strip
    conductors = [[Rect(-c, 0, -b, thickness), Rect(b, 0, c, thickness)],
                  [Rect(-a, 0, a, thickness)]]
    k = a / b * math.sqrt((1 - (b / c) ** 2) / (1 - (a / c) ** 2))
    exact = 4 * 3.9 * EPSILON_0 * elliptic_ratio(k)
    solved = field2d.capacitance_matrix(conductors, reference=0, relative_permittivity=3.9)
    assert solved[0, 0] == pytest.approx(exact, rel=0.02)


# ---------------------------------------------------------------------------
# Microstrip
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.5, 2.0, 10.0])
def test_microstrip_matches_hammerstad_jensen(ratio):
    solved = field2d.capacitance_matrix(microstrip(ratio), relative_permittivity=4.1,
                                        ground_plane_y=0.0)
    assert solved[0, 0] == pytest.approx(4.1 * hammerstad_capacitance(ratio), rel=0.02)


def test_wide_microstrip_tends_to_parallel_plate_from_above():
    ratios = [50.0, 200.0, 1000.0]
    excess = [field2d.capacitance_matrix(microstrip(r), ground_plane_y=0.0)[0, 0]
              / (EPSILON_0 * r) for r in ratios]
    assert all(value > 1 for value in excess)
    assert excess[0] > excess[1] > excess[2]
    assert excess[2] == pytest.approx(1.0, abs=0.01)


# ---------------------------------------------------------------------------
# Loop inductance
# ---------------------------------------------------------------------------

def test_microstrip_inductance_is_z0_over_c():
    inductance = field2d.loop_inductance(microstrip(2.0), ground_plane_y=0.0)
    assert inductance[0, 0] == pytest.approx(MU_0 * EPSILON_0 / hammerstad_capacitance(2.0), rel=0.02)


def test_coplanar_strips_inductance_matches_mapping():
    k = 1.0 / 3.0
    inductance = field2d.loop_inductance(coplanar_strips(1.0, 1.0), reference=1)
    assert inductance[0, 0] == pytest.approx(MU_0 * elliptic_ratio(k), rel=0.02)


# ---------------------------------------------------------------------------
# Wheeler's rule
# ---------------------------------------------------------------------------

FREQUENCY    = 60e9
CONDUCTIVITY = 5.8e7


def surface_resistance() -> tuple[float, float]:
    depth = math.sqrt(2 / (2 * math.pi * FREQUENCY * MU_0 * CONDUCTIVITY))
    return 1 / (CONDUCTIVITY * depth), depth * 1e6


def test_skin_depth_from_sheet_resistance():
    # copper, 1.72e-8 ohm m: 0.2695 um at 60 GHz
    assert field2d.skin_depth_um(1.72e-8 / 2e-6, 2.0, 60e9) == pytest.approx(0.2695, rel=1e-3)


def test_parallel_plates_lose_two_rs_over_width():
    width, spacing, thickness = 500.0, 5.0, 2.0
    plates = [[Rect(-width / 2, 0, width / 2, thickness)],
              [Rect(-width / 2, thickness + spacing, width / 2, 2 * thickness + spacing)]]
    rs, depth = surface_resistance()
    resistance = field2d.wheeler_resistance(plates, [depth / 2] * 2, FREQUENCY, reference=0)
    assert resistance[0, 0] == pytest.approx(2 * rs / (width * 1e-6), rel=0.10)


def test_wide_microstrip_strip_alone_loses_rs_over_width():
    width, height = 400.0, 2.0
    strip = [[Rect(-width / 2, height, width / 2, height + 1.0)]]
    rs, depth = surface_resistance()
    resistance = field2d.wheeler_resistance(strip, [depth / 2], FREQUENCY, ground_plane_y=0.0)
    assert resistance[0, 0] == pytest.approx(rs / (width * 1e-6), rel=0.10)


def test_resistance_is_linear_in_recession_depth():
    plates = [[Rect(-50, 0, 50, 2)], [Rect(-50, 7, 50, 9)]]
    depth = surface_resistance()[1] / 2
    resistance = [field2d.wheeler_resistance(plates, [scale * depth] * 2, FREQUENCY,
                                             reference=0)[0, 0] for scale in (0.5, 1.0, 2.0)]
    assert resistance[0] == pytest.approx(resistance[1] / 2, rel=0.01)
    assert resistance[2] == pytest.approx(resistance[1] * 2, rel=0.01)


# ---------------------------------------------------------------------------
# Mesh, symmetry and sign
# ---------------------------------------------------------------------------

STACKED_PAIR = [[Rect(-12, 5, -2, 6), Rect(-12, 7, -2, 10)],
                [Rect(2, 5, 12, 6), Rect(2, 7, 12, 10)]]


def test_halving_panels_moves_stacked_strips_below_one_percent():
    coarse = field2d.capacitance_matrix(STACKED_PAIR, ground_plane_y=0.0, panel_um=3.0)
    fine = field2d.capacitance_matrix(STACKED_PAIR, ground_plane_y=0.0, panel_um=1.5)
    assert np.max(np.abs(fine / coarse - 1)) < 0.01


def test_mirrored_strips_are_equal_and_coupling_negative():
    solved = field2d.capacitance_matrix(STACKED_PAIR, ground_plane_y=0.0, relative_permittivity=4.1)
    assert solved[0, 0] == pytest.approx(solved[1, 1], rel=1e-9)
    assert solved[0, 1] == solved[1, 0] < 0
    assert np.all(np.linalg.eigvalsh(solved) > 0)


def test_reference_is_removed_in_order():
    conductors = [[Rect(0, 0, 4, 1)], [Rect(-20, -10, 20, -8)], [Rect(6, 0, 7, 1)]]
    solved = field2d.capacitance_matrix(conductors, reference=1)
    assert solved.shape == (2, 2)
    assert solved[0, 0] > solved[1, 1] > 0 > solved[0, 1]


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

BAR = [Rect(0, 1, 2, 2)]


def test_no_conductors():
    with pytest.raises(FieldError, match="no conductors"):
        field2d.capacitance_matrix([], ground_plane_y=0.0)


def test_empty_conductor():
    with pytest.raises(FieldError, match="conductor 1 has no rectangles"):
        field2d.capacitance_matrix([BAR, []], ground_plane_y=0.0)


@pytest.mark.parametrize("rect", [Rect(2, 1, 2, 2), Rect(0, 2, 2, 1)])
def test_inverted_rectangle(rect):
    with pytest.raises(FieldError, match="x0 < x1 and y0 < y1"):
        field2d.capacitance_matrix([[rect]], ground_plane_y=0.0)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_not_finite(value):
    with pytest.raises(FieldError, match="not a finite number"):
        field2d.capacitance_matrix([[Rect(0, 1, value, 2)]], ground_plane_y=0.0)


@pytest.mark.parametrize("other", [Rect(1, 1.5, 3, 3), Rect(2, 1, 3, 2)])
def test_conductors_overlap_or_touch(other):
    with pytest.raises(FieldError, match="conductors 0 and 1 touch or overlap"):
        field2d.capacitance_matrix([BAR, [other]], ground_plane_y=0.0)


def test_bars_of_one_conductor_touch():
    with pytest.raises(FieldError, match="conductor 0 has rectangles that touch"):
        field2d.capacitance_matrix([BAR + [Rect(0, 2, 2, 3)]], ground_plane_y=0.0)


@pytest.mark.parametrize("plane", [1.0, 1.5])
def test_rectangle_on_or_below_plane(plane):
    with pytest.raises(FieldError, match="not above the ground plane"):
        field2d.capacitance_matrix([BAR], ground_plane_y=plane)


@pytest.mark.parametrize("reference", [2, -1])
def test_reference_out_of_range(reference):
    with pytest.raises(FieldError, match="out of range"):
        field2d.capacitance_matrix([BAR, [Rect(4, 1, 5, 2)]], reference=reference)


def test_reference_with_plane():
    with pytest.raises(FieldError, match="cannot be given with a ground plane"):
        field2d.capacitance_matrix([BAR], reference=0, ground_plane_y=0.0)


def test_reference_missing_without_plane():
    with pytest.raises(FieldError, match="must be the reference"):
        field2d.capacitance_matrix([BAR, [Rect(4, 1, 5, 2)]])


def test_singular_system(monkeypatch):
    def refuse(*args, **kwargs):
        raise np.linalg.LinAlgError("Singular matrix")
    monkeypatch.setattr(field2d.np.linalg, "solve", refuse)
    with pytest.raises(FieldError, match="singular system"):
        field2d.capacitance_matrix([BAR], ground_plane_y=0.0)


@pytest.mark.parametrize("depth, match", [(1.0, "collapses"), (-0.1, "negative")])
def test_recession_refused(depth, match):
    with pytest.raises(FieldError, match=match):
        field2d.recede(Rect(0, 0, 4, 2), depth)


def test_depth_count_must_match_conductors():
    with pytest.raises(FieldError, match="1 recession depths for 2 conductors"):
        field2d.wheeler_resistance([BAR, [Rect(4, 1, 5, 2)]], [0.1], 60e9, reference=0)
