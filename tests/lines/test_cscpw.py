# ---------------------------------------------------------------------------
# test_cscpw.py : CS-CPW and microstrip model against hand cases
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest
from scipy import integrate

from nilgai_shift.lines import cscpw, linecheck, microstrip, stack
from nilgai_shift.lines.stack import EPS0

STACK = stack.load()
RULES = stack.rules()
HZ    = 60e9

# Close to the synthesised coupler of design/rtps60.toml
COUPLER = cscpw.Geometry(strip_width=11.5, spacing=5.0, ground_width=30.0, gap=43.5,
                         finger_width=0.5, finger_space=0.5, cut="side", cut_width=2.0,
                         shield="Metal4", length=480.0)

# Mesh doubling: cells of half the size on every side
MESH_R_TOLERANCE = 0.02
MESH_L_TOLERANCE = 0.005

# "Unchanged" in the thesis's table I-III, for the region widths that a cut removes
UNCHANGED = 0.02


@pytest.fixture(scope="module")
def series():
    return cscpw.coupler_series(COUPLER, STACK, HZ)


def figures_for(geometry, series):
    line = cscpw.coupled.CoupledLine(*series, cscpw.shunt_network(geometry, STACK),
                                     geometry.length * 1e-6, HZ)
    return cscpw.figures(line, HZ)


# ---------------------------------------------------------------------------
# Mean log distance of rectangles
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [
    ((0.0, 1.0, 0.0, 0.5), (1.5, 2.0, 0.2, 1.0)),
    ((0.0, 1.0, 0.0, 0.5), (-0.5, 0.3, 0.6, 1.0)),
])
def test_log_distance_meets_quadrature(first, second):
    area = (first[1] - first[0]) * (first[3] - first[2]) * (second[1] - second[0]) * (second[3] - second[2])
    reference = integrate.nquad(
        lambda x, y, p, q: 0.5 * math.log((x - p) ** 2 + (y - q) ** 2 + 1e-300),
        [first[:2], first[2:], second[:2], second[2:]], opts={"limit": 100})[0] / area
    assert cscpw.log_distance(np.array([first]), np.array([second]))[0] == pytest.approx(
        reference, abs=1e-7)


@pytest.mark.parametrize("a, b", [(1.0, 0.5), (1.0, 1.0), (0.2, 3.0)])
def test_self_log_distance_meets_maxwells_formula(a, b):
    reference = (math.log(math.hypot(a, b))
                 - (a / b) ** 2 / 6 * math.log(math.sqrt(1 + (b / a) ** 2))
                 - (b / a) ** 2 / 6 * math.log(math.sqrt(1 + (a / b) ** 2))
                 + 2 / 3 * (a / b) * math.atan(b / a) + 2 / 3 * (b / a) * math.atan(a / b)
                 - 25 / 12)
    bar = np.array([[0.0, a, 0.0, b]])
    assert cscpw.log_distance(bar, bar)[0] == pytest.approx(reference, abs=1e-9)


def test_log_distance_of_far_bars_is_the_centre_distance():
    first, second = np.array([[0.0, 0.1, 0.0, 0.1]]), np.array([[50.0, 50.1, 0.0, 0.1]])
    assert cscpw.log_distance(first, second)[0] == pytest.approx(math.log(50.0), abs=1e-5)


@pytest.mark.parametrize("mirror", [False, True])
def test_far_cells_keep_the_exact_kernel(monkeypatch, mirror):
    bars, _ = cscpw.coupler_bars(COUPLER, STACK, HZ)
    cells, _, _ = cscpw.mesh(bars, 0.5)
    split = cscpw._inductance_kernel(cells, mirror)
    monkeypatch.setattr(cscpw, "NEAR_SIZES", 1e9)
    exact = cscpw._inductance_kernel(cells, mirror)
    assert np.abs(split - exact).max() < 1e-3 * cscpw.MU0 / (2 * math.pi)


# ---------------------------------------------------------------------------
# Mesh
# ---------------------------------------------------------------------------

def test_mesh_doubling_moves_r_and_l_little(series):
    resistance, inductance = series
    finer_r, finer_l = cscpw.coupler_series(COUPLER, STACK, HZ, density=2)
    assert np.all(np.abs(finer_r / resistance - 1) < MESH_R_TOLERANCE)
    assert np.all(np.abs(finer_l / inductance - 1) < MESH_L_TOLERANCE)


def test_microstrip_mesh_doubling_moves_r_and_l_little():
    line = microstrip.Microstrip(2.27, 100.0)
    coarse = microstrip.microstrip_series(line, STACK, HZ)
    fine = microstrip.microstrip_series(line, STACK, HZ, density=2)
    assert fine[0] / coarse[0] == pytest.approx(1.0, abs=MESH_R_TOLERANCE)
    assert fine[1] / coarse[1] == pytest.approx(1.0, abs=MESH_L_TOLERANCE)


def test_dc_resistance_is_the_sheet_resistance_sum():
    resistance, _ = cscpw.coupler_series(COUPLER, STACK, 1e3)
    sheet = {name: STACK.conductor(name).sheet_resistance for name in cscpw.STRIP_LAYERS}
    strip = 1 / sum(1 / (value * 1e6 / COUPLER.strip_width) for value in sheet.values())
    ground = 1 / sum(1 / (value * 1e6 / COUPLER.ground_width) for value in sheet.values()) / 2
    assert resistance[0, 0] == pytest.approx(strip + ground, rel=1e-3)
    assert resistance[0, 1] == pytest.approx(ground, rel=1e-3)


def test_skin_effect_raises_r_and_lowers_l(series):
    low_r, low_l = cscpw.coupler_series(COUPLER, STACK, 1e9)
    assert np.all(series[0] > low_r) and np.all(series[1] < low_l)


# ---------------------------------------------------------------------------
# Plate capacitance
# ---------------------------------------------------------------------------

def test_plate_of_a_wide_strip_is_the_parallel_plate():
    wide = dataclasses.replace(COUPLER, strip_width=30.0)
    heights = cscpw.heights(wide, STACK)
    layers = [layer for layer in STACK.dielectrics
              if layer.top_um > heights.shield_top and layer.bottom_um < heights.strip_bottom]
    span = [min(layer.top_um, heights.strip_bottom) - max(layer.bottom_um, heights.shield_top)
            for layer in layers]
    permittivity = sum(span) / sum(length / layer.permittivity for length, layer in zip(span, layers))
    parts = cscpw.capacitances(wide, STACK)["strip_shield"]
    assert parts["plate"] == pytest.approx(EPS0 * permittivity * 30.0 / heights.plate, rel=1e-12)
    assert linecheck.plate_check(wide, STACK)["holds"]


def test_close_strips_lose_plate_to_the_down_region():
    close = dataclasses.replace(COUPLER, shield="Metal5", spacing=1.0, finger_width=0.4,
                                finger_space=0.4)
    heights = cscpw.heights(close, STACK)
    assert close.spacing / 2 < heights.plate
    parts = cscpw.capacitances(close, STACK)
    narrowed = heights.plate - close.spacing / 2
    permittivity = STACK.permittivity(heights.shield_top, heights.strip_bottom)
    assert parts["strip_shield"]["plate"] == pytest.approx(
        EPS0 * permittivity * (close.strip_width - narrowed) / heights.plate, rel=1e-12)
    assert parts["strip_strip"]["down"] == pytest.approx(
        EPS0 * permittivity / math.pi * math.log(2 * heights.plate / close.spacing), rel=1e-12)


def test_plate_check_fails_on_a_changed_plate(monkeypatch):
    # Deliberate test bug: the plate region is doubled in a wrapped copy.
    original = cscpw.capacitances

    def doubled(geometry, beol):
        parts = original(geometry, beol)
        parts["strip_shield"]["plate"] *= 2
        return parts

    monkeypatch.setattr(cscpw, "capacitances", doubled)
    assert not linecheck.plate_check(COUPLER, STACK)["holds"]


# ---------------------------------------------------------------------------
# Shield types, table I-III
# ---------------------------------------------------------------------------

def test_shield_types_order_as_table_i_iii(series):
    uncut, centre, side = (figures_for(dataclasses.replace(COUPLER, cut=cut), series)
                           for cut in ("uncut", "centre", "side"))
    for other in (centre, side):
        assert other["k_l"] == uncut["k_l"]

    def same(a, b):
        return abs(a / b - 1) < UNCHANGED

    # Centre cut: C_even kept, C_odd down, |k_C| down, Z_even kept, Z_odd up
    assert same(centre["c_even"], uncut["c_even"])
    assert centre["c_odd"] < uncut["c_odd"] and not same(centre["c_odd"], uncut["c_odd"])
    assert abs(centre["k_c"]) < abs(uncut["k_c"])
    assert same(centre["z_even"], uncut["z_even"])
    assert centre["z_odd"] > uncut["z_odd"]

    # Side cut: C_even down, C_odd kept, |k_C| up, Z_even up, Z_odd kept
    assert side["c_even"] < uncut["c_even"] and not same(side["c_even"], uncut["c_even"])
    assert same(side["c_odd"], uncut["c_odd"])
    assert abs(side["k_c"]) > abs(uncut["k_c"])
    assert side["z_even"] > uncut["z_even"]
    assert same(side["z_odd"], uncut["z_odd"])


def test_table_i_ii_holds_in_the_network():
    network = cscpw.shunt_network(COUPLER, STACK)
    matrix = network.capacitance_matrix()
    c_s, c_g, c_ss, c_f = (network.strip_shield, network.shield_ground, network.strip_strip,
                           network.cut_gap)
    c_sg = network.strip_ground
    even = c_s * c_f * c_g / (c_s * c_g + c_s * c_f + c_f * c_g) + c_sg
    odd = 2 * c_ss + c_s + c_sg
    assert matrix[0, 0] + matrix[0, 1] == pytest.approx(even, rel=1e-9)
    assert matrix[0, 0] - matrix[0, 1] == pytest.approx(odd, rel=1e-9)


def test_fingers_removed_give_a_plain_coupled_cpw():
    plain = dataclasses.replace(COUPLER, cut="none")
    network = cscpw.shunt_network(plain, STACK)
    assert network.cut == "none"
    assert {item[1] for item in network.elements()} | {item[2] for item in network.elements()} \
        <= {"s1", "s2", "0"}
    rows = linecheck.capacitance_checks(plain, STACK)
    assert all(entry["holds"] for entry in rows), rows


@pytest.mark.parametrize("cut", ["uncut", "centre", "side"])
@pytest.mark.parametrize("shield, finger", [("Metal4", 0.5), ("Metal5", 0.4)])
def test_path_model_meets_the_field_solver(cut, shield, finger):
    geometry = dataclasses.replace(COUPLER, cut=cut, shield=shield, finger_width=finger,
                                   finger_space=finger)
    rows = linecheck.capacitance_checks(geometry, STACK)
    assert all(entry["holds"] for entry in rows), rows


# ---------------------------------------------------------------------------
# Coupling and impedance
# ---------------------------------------------------------------------------

def test_coupling_from_k_l_and_k_c_meets_iii_14(series):
    result = figures_for(COUPLER, series)
    rows = linecheck.coupling_checks(result)
    assert all(entry["holds"] for entry in rows)
    assert result["k_l"] > 0 > result["k_c"]


def test_coupling_check_fails_on_a_swapped_sign(series):
    # Deliberate test bug: k_C with its sign flipped, as a swapped subtraction would give.
    result = figures_for(COUPLER, series)
    result["k_c"] = -result["k_c"]
    assert not all(entry["holds"] for entry in linecheck.coupling_checks(result))


# ---------------------------------------------------------------------------
# Rules and errors
# ---------------------------------------------------------------------------

def test_coupler_geometry_meets_the_rules():
    assert cscpw.rule_faults(COUPLER, RULES) == []


@pytest.mark.parametrize("change, rule", [
    ({"spacing": 4.995}, "TM2.bR"),
    ({"gap": 4.995}, "TM2.bR"),
    ({"strip_width": 1.995, "spacing": 2.0}, "TM2.a"),
    ({"strip_width": 4.0, "spacing": 1.995}, "TM2.b"),
    ({"finger_space": 0.205, "finger_width": 0.3}, "Mn.b"),
    ({"finger_width": 0.195}, "Mn.a"),
    ({"finger_width": 0.4, "finger_space": 0.235}, "Mn.e"),
    ({"cut_width": 0.205}, "Mn.b"),
    ({"ground_width": 30.005}, "design limit"),
    ({"gap": 43.501}, "grid"),
])
def test_rule_break_is_refused(change, rule):
    faults = cscpw.rule_faults(dataclasses.replace(COUPLER, **change), RULES)
    assert any(rule in fault for fault in faults), faults


@pytest.mark.parametrize("change", [
    {"spacing": 5.0}, {"gap": 5.0}, {"finger_space": 0.21, "finger_width": 0.3},
    {"finger_width": 0.4, "finger_space": 0.24}, {"ground_width": 30.0},
])
def test_rule_at_its_limit_is_accepted(change):
    assert cscpw.rule_faults(dataclasses.replace(COUPLER, **change), RULES) == []


@pytest.mark.parametrize("change", [
    {"strip_width": 0.0}, {"gap": -1.0}, {"length": float("nan")}, {"cut": "diagonal"},
    {"shield": "Metal3"},
])
def test_bad_geometry_is_refused(change):
    with pytest.raises(cscpw.ModelError):
        dataclasses.replace(COUPLER, **change)


def test_coarse_shield_is_refused():
    with pytest.raises(cscpw.ModelError, match="pitch"):
        cscpw.capacitances(dataclasses.replace(COUPLER, finger_width=1.5, finger_space=1.5), STACK)


def test_cut_wider_than_the_gap_is_refused():
    with pytest.raises(cscpw.ModelError, match="cut"):
        cscpw.cut_capacitance(dataclasses.replace(COUPLER, cut_width=44.0), STACK)


def test_plane_above_the_strip_is_refused():
    with pytest.raises(cscpw.ModelError, match="plane"):
        microstrip.microstrip_capacitance(microstrip.Microstrip(3.0, 100.0, strip="Metal1",
                                                                plane="TopMetal1"), STACK)


def test_bad_frequency_is_refused():
    with pytest.raises(cscpw.ModelError):
        cscpw.coupler_series(COUPLER, STACK, 0.0)
