# ---------------------------------------------------------------------------
# test_layered.py : layered solver against closed forms and moments
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import constants

from nilgai_shift.lines import field2d, layered
from nilgai_shift.lines.field2d import FieldError, Rect

EPSILON_0 = constants.epsilon_0
ETA_0     = math.sqrt(constants.mu_0 / EPSILON_0)
OXIDE     = 4.1
NITRIDE   = 6.6
FILLED    = [(-1e6, 1e6, OXIDE)]
SUBSTRATE = [(0.0, 1.0, OXIDE)]

# coupler: strips 11.5 wide, 7.8 tall, 5 apart; grounds 30 wide, 43.5 beyond the strips
INNER, OUTER, GROUND, EDGE, TALL = 2.5, 14.0, 57.5, 87.5, 7.8
COUPLER  = [[Rect(-EDGE, 0, -GROUND, TALL), Rect(GROUND, 0, EDGE, TALL)],
            [Rect(-OUTER, 0, -INNER, TALL)],
            [Rect(INNER, 0, OUTER, TALL)]]
NARROW   = [[Rect(-1, 9.7, 1, 12.7)]]
BACK_END = [(0.0, 10.5, OXIDE), (10.5, 11.5, NITRIDE), (11.5, 14.0, OXIDE)]


def thin_strip(ratio: float, height: float = 1.0) -> list[list[Rect]]:
    width = ratio * height
    return [[Rect(-width / 2, height, width / 2, height + 1e-3 * height)]]


def hammerstad_jensen(ratio: float, permittivity: float) -> tuple[float, float]:
    """Air impedance, ohm, and effective permittivity of a zero-thickness microstrip."""
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / ratio) ** 0.7528)
    impedance = ETA_0 / (2 * math.pi) * math.log(f / ratio + math.sqrt(1 + 4 / ratio ** 2))
    a = (1 + math.log((ratio ** 4 + (ratio / 52) ** 2) / (ratio ** 4 + 0.432)) / 49
         + math.log(1 + (ratio / 18.1) ** 3) / 18.7)
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    effective = ((permittivity + 1) / 2
                 + (permittivity - 1) / 2 * (1 + 10 / ratio) ** (-a * b))
    return impedance, effective


# ---------------------------------------------------------------------------
# One dielectric, against the method of moments
# ---------------------------------------------------------------------------

def test_homogeneous_coupler_matches_moments():
    solved = layered.capacitance_matrix(COUPLER, FILLED, reference=0)
    moments = field2d.capacitance_matrix(COUPLER, reference=0, relative_permittivity=OXIDE)
    assert solved.shape == (2, 2)
    np.testing.assert_allclose(solved, moments, rtol=0.02)


def test_homogeneous_microstrip_matches_moments():
    solved = layered.capacitance_matrix(NARROW, FILLED, ground_plane_y=0.0)
    moments = field2d.capacitance_matrix(NARROW, ground_plane_y=0.0, relative_permittivity=OXIDE)
    assert solved.shape == (1, 1)
    assert solved[0, 0] == pytest.approx(moments[0, 0], rel=0.02)


# ---------------------------------------------------------------------------
# Two dielectrics
# ---------------------------------------------------------------------------

def test_plates_over_two_slabs_add_in_series():
    # the widening adds plate far from both edges; the fringes cancel but for a
    # slow logarithmic part, 0.2 % here
    lower, upper = 2.0, 3.0
    slabs = [(0.0, lower, OXIDE), (lower, lower + upper, NITRIDE)]
    solved = [layered.capacitance_matrix([[Rect(-width / 2, lower + upper, width / 2,
                                                 lower + upper + 1)]],
                                         slabs, ground_plane_y=0.0)[0, 0]
              for width in (200.0, 400.0)]
    series = EPSILON_0 * 200.0 / (lower / OXIDE + upper / NITRIDE)
    assert solved[1] - solved[0] == pytest.approx(series, rel=0.01)


@pytest.mark.parametrize("ratio", [0.2, 1.0, 5.0])
def test_microstrip_on_substrate_matches_hammerstad_jensen(ratio):
    strip = thin_strip(ratio)
    capacitance = layered.capacitance_matrix(strip, SUBSTRATE, ground_plane_y=0.0)[0, 0]
    air = layered.capacitance_matrix(strip, [], ground_plane_y=0.0)[0, 0]
    impedance, effective = hammerstad_jensen(ratio, OXIDE)
    assert air == pytest.approx(1 / (constants.c * impedance), rel=0.02)
    assert capacitance / air == pytest.approx(effective, rel=0.02)
    line = 1 / (constants.c * math.sqrt(capacitance * air))
    assert line == pytest.approx(impedance / math.sqrt(effective), rel=0.02)


@pytest.mark.parametrize("split", [[(0.0, 0.4, OXIDE), (0.4, 1.0, OXIDE)],
                                   [(0.0, 1.0, OXIDE), (1.0, 3.0, 1.0)]])
def test_boundary_between_equal_slabs_changes_nothing(split):
    strip = thin_strip(1.0)
    whole = layered.capacitance_matrix(strip, SUBSTRATE, ground_plane_y=0.0)
    parted = layered.capacitance_matrix(strip, split, ground_plane_y=0.0)
    assert parted[0, 0] == pytest.approx(whole[0, 0], rel=1e-3)


def test_layered_strip_lies_between_air_and_oxide():
    capacitance = {name: layered.capacitance_matrix(NARROW, layers, ground_plane_y=0.0)[0, 0]
                   for name, layers in (("air", []), ("stack", BACK_END), ("oxide", FILLED))}
    assert capacitance["air"] < capacitance["stack"] < capacitance["oxide"]


# ---------------------------------------------------------------------------
# Convergence
# ---------------------------------------------------------------------------

# microstrips, their slabs and their spans
MICROSTRIPS = [(thin_strip(1.0), [(0.0, 1.0, OXIDE)], 1.001),
               (NARROW, BACK_END, 12.7)]


@pytest.mark.parametrize("strip, slabs, span", MICROSTRIPS)
def test_halving_cells_moves_microstrip_below_one_percent(strip, slabs, span):
    default = layered.capacitance_matrix(strip, slabs, ground_plane_y=0.0)
    halved = layered.capacitance_matrix(strip, slabs, ground_plane_y=0.0,
                                        cell_um=span / layered.CELLS_PER_SPAN / 2)
    assert halved[0, 0] == pytest.approx(default[0, 0], rel=0.01)


@pytest.mark.parametrize("strip, slabs, span", MICROSTRIPS)
def test_doubling_box_moves_microstrip_below_half_percent(strip, slabs, span):
    default = layered.capacitance_matrix(strip, slabs, ground_plane_y=0.0)
    doubled = layered.capacitance_matrix(strip, slabs, ground_plane_y=0.0,
                                         box_um=2 * layered.BOX_SPANS * span)
    assert doubled[0, 0] == pytest.approx(default[0, 0], rel=0.005)


# ---------------------------------------------------------------------------
# Symmetry and sign
# ---------------------------------------------------------------------------

LAYERED_STACK = [(0.0, 3.0, OXIDE), (3.0, 7.0, NITRIDE), (7.0, 12.0, OXIDE)]


def test_mirrored_strips_are_equal_and_coupling_negative():
    solved = layered.capacitance_matrix(COUPLER, LAYERED_STACK, reference=0)
    assert solved[0, 0] == pytest.approx(solved[1, 1], rel=1e-9)
    assert solved[0, 1] == solved[1, 0] < 0
    assert np.all(np.linalg.eigvalsh(solved) > 0)


def test_raw_matrix_is_symmetric_and_neutral():
    conductors = [[Rect(0, 1, 4, 2)], [Rect(-20, -10, 20, -8)], [Rect(6, 0, 7, 4)]]
    bounds, owners = field2d.check_geometry(conductors, None)
    slabs = layered._check_layers(LAYERED_STACK)
    grid_x, grid_y = layered._grid(bounds, slabs, None, None, None)
    permittivity, filled = layered._cells(grid_x, grid_y, bounds, owners, slabs)
    raw = layered._solve(grid_x, grid_y, permittivity, filled, 3, [0, 1, 2], False)
    scale = np.sqrt(np.outer(np.diag(raw), np.diag(raw)))
    assert np.max(np.abs(raw - raw.T) / scale) < 1e-9
    # no ground plane and a closed box wall: the charges sum to zero
    assert np.max(np.abs(raw.sum(axis=0)) / np.diag(raw)) < 1e-9


def test_reference_is_removed_in_order():
    conductors = [[Rect(0, 0, 4, 1)], [Rect(-20, -10, 20, -8)], [Rect(6, 0, 7, 1)]]
    solved = layered.capacitance_matrix(conductors, LAYERED_STACK, reference=1)
    assert solved.shape == (2, 2)
    assert solved[0, 0] > solved[1, 1] > 0 > solved[0, 1]


# ---------------------------------------------------------------------------
# Floating conductors
# ---------------------------------------------------------------------------

def test_floating_middle_conductor_puts_capacitors_in_series():
    first, second, own, left, right = 3.0, 5.0, 0.5, 1.0, 2.0
    maxwell = np.array([[left + first, -first, 0.0],
                        [-first, first + second + own, -second],
                        [0.0, -second, right + second]])
    reduced = layered.reduce_floating(maxwell, [1])
    middle = first + second + own
    expected = np.array([[left + first - first ** 2 / middle, -first * second / middle],
                         [-first * second / middle, right + second - second ** 2 / middle]])
    np.testing.assert_allclose(reduced, expected, rtol=1e-14)


def test_floating_plate_puts_slabs_in_series():
    # a plate over a floating plate over the ground plane; widening as for the plates above
    slabs = [(0.0, 3.0, OXIDE), (3.0, 6.0, NITRIDE)]
    solved = []
    for width in (200.0, 400.0):
        plates = [[Rect(-width / 2, 6, width / 2, 7)], [Rect(-width / 2, 2, width / 2, 3)]]
        maxwell = layered.capacitance_matrix(plates, slabs, ground_plane_y=0.0)
        solved.append(layered.reduce_floating(maxwell, [1])[0, 0])
    series = EPSILON_0 * 200.0 / (2.0 / OXIDE + 3.0 / NITRIDE)
    assert solved[1] - solved[0] == pytest.approx(series, rel=0.01)


def test_nothing_floating_keeps_the_matrix():
    maxwell = np.array([[2.0, -1.0], [-1.0, 3.0]])
    np.testing.assert_array_equal(layered.reduce_floating(maxwell, []), maxwell)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

BAR = [Rect(0, 1, 2, 2)]


@pytest.mark.parametrize("conductors, match", [
    ([], "no conductors"),
    ([BAR, []], "conductor 1 has no rectangles"),
    ([[Rect(2, 1, 2, 2)]], "x0 < x1 and y0 < y1"),
    ([[(0, 1, 2, 2)]], "not a Rect"),
    ([[Rect(0, 1, math.nan, 2)]], "not a finite number"),
    ([BAR, [Rect(1, 1.5, 3, 3)]], "conductors 0 and 1 touch or overlap"),
    ([BAR + [Rect(0, 2, 2, 3)]], "conductor 0 has rectangles that touch")])
def test_bad_geometry(conductors, match):
    with pytest.raises(FieldError, match=match):
        layered.capacitance_matrix(conductors, SUBSTRATE, ground_plane_y=0.0)


@pytest.mark.parametrize("plane", [1.0, 1.5])
def test_rectangle_on_or_below_plane(plane):
    with pytest.raises(FieldError, match="not above the ground plane"):
        layered.capacitance_matrix([BAR], SUBSTRATE, ground_plane_y=plane)


@pytest.mark.parametrize("layers, match", [
    ([(1.0, 1.0, OXIDE)], "not above its bottom"),
    ([(2.0, 1.0, OXIDE)], "not above its bottom"),
    ([(0.0, 1.0, 0.0)], "must be positive"),
    ([(0.0, 1.0, -4.1)], "must be positive"),
    ([(0.0, 1.0, math.inf)], "not a finite number"),
    ([(0.0, 2.0, OXIDE), (1.0, 3.0, NITRIDE)], "overlap"),
    ([(0.0, 1.0)], "not \\(bottom_um"),
    ("oxide", "must be a sequence"),
    (None, "must be a sequence")])
def test_bad_layers(layers, match):
    with pytest.raises(FieldError, match=match):
        layered.capacitance_matrix([BAR], layers, ground_plane_y=0.0)


@pytest.mark.parametrize("option", ["cell_um", "box_um"])
@pytest.mark.parametrize("value, match", [(0.0, "must be positive"), (-1.0, "must be positive"),
                                          (math.nan, "not a finite number")])
def test_bad_sizes(option, value, match):
    with pytest.raises(FieldError, match=match):
        layered.capacitance_matrix([BAR], SUBSTRATE, ground_plane_y=0.0, **{option: value})


def test_too_many_cells():
    with pytest.raises(FieldError, match="exceed the limit"):
        layered.capacitance_matrix([BAR], SUBSTRATE, ground_plane_y=0.0, cell_um=1e-3)


@pytest.mark.parametrize("kwargs, match", [
    ({"reference": 0, "ground_plane_y": 0.0}, "cannot be given with a ground plane"),
    ({}, "must be the reference"),
    ({"reference": 2}, "out of range")])
def test_bad_reference(kwargs, match):
    with pytest.raises(FieldError, match=match):
        layered.capacitance_matrix([BAR, [Rect(4, 1, 5, 2)]], SUBSTRATE, **kwargs)


@pytest.mark.parametrize("matrix, floating, match", [
    (np.ones((2, 3)), [0], "not square"),
    (np.eye(2), [2], "out of range"),
    (np.eye(2), [-1], "out of range"),
    (np.eye(2), [0, 0], "given twice"),
    (np.eye(2), [0, 1], "every conductor is floating"),
    (np.eye(2), [True], "not an index"),
    (np.array([[1.0, 0.0], [0.0, 0.0]]), [1], "singular"),
    (np.array([[1.0, math.nan], [math.nan, 1.0]]), [1], "not finite"),
    (np.eye(2), 1, "sequence of indices")])
def test_bad_floating(matrix, floating, match):
    with pytest.raises(FieldError, match=match):
        layered.reduce_floating(matrix, floating)
