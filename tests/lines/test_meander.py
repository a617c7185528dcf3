# ---------------------------------------------------------------------------
# test_meander.py : a folded line with its runs coupled
# ---------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from ngspice_run import run
from nilgai_shift.lines import field2d, layered, meander, stack
from nilgai_shift.lines.coupled import SingleLine

# The OBT line: 2.15 um of TopMetal2 (3 um thick) 9.73 um over Metal1, with its
# sized R, L and C at 60 GHz.
STACK   = stack.load()
SECTION = meander.CrossSection(2.15, STACK)
LINE    = SingleLine(1.339547e4, 5.706939e-7, 6.789230e-11, 676.5e-6, 60e9)
HZ      = 60e9


def hairpin(length, pitch=20.0, riser=40.0):
    """A riser, a run out and a run back at PITCH, of LENGTH in all."""
    run = (length - riser - pitch) / 2
    return [(0.0, 0.0), (0.0, riser), (run, riser), (run, riser + pitch), (0.0, riser + pitch)]


def four(length, pitch=20.0, riser=40.0):
    """A riser and four equal runs at PITCH, as the OBT lines are drawn."""
    run = (length - riser - 3 * pitch) / 4
    levels = [riser + index * pitch for index in range(4)]
    return [(0.0, 0.0), (0.0, levels[0]), (run, levels[0]), (run, levels[1]), (0.0, levels[1]),
            (0.0, levels[2]), (run, levels[2]), (run, levels[3]), (0.0, levels[3])]


# ---------------------------------------------------------------------------
# Shape
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("points, message", [
    ([(0, 0)], "two points"),
    ("abc", "two points"),
    ([(0, 0), (3, 4)], "not along x or y"),
    ([(0, 0), (0, 0)], "no length"),
    ([(0, 0), ("a", 1)], "pair of numbers"),
    ([(0, 0), (float("nan"), 0)], "not finite"),
])
def test_a_path_that_is_not_one_is_refused(points, message):
    with pytest.raises(meander.MeanderError, match=message):
        meander.segments(points)


def test_a_hairpin_is_cut_where_its_runs_overlap():
    pieces = meander.pieces(hairpin(400.0), 30.0)
    coupled = [piece for piece in pieces if len(piece.offsets) == 2]
    assert len(coupled) == 1
    assert coupled[0].length_um == pytest.approx(170.0)
    assert coupled[0].offsets == (40.0, 60.0)
    # the run out goes from the riser's top (arc 40) outward, the run back returns
    assert coupled[0].s_lo == pytest.approx((40.0, 400.0))
    assert coupled[0].s_hi == pytest.approx((210.0, 230.0))
    assert sum(piece.length_um * len(piece.offsets) for piece in pieces) == pytest.approx(400.0)


@pytest.mark.parametrize("reach, joined", [(19.99, False), (20.01, True)])
def test_runs_couple_only_within_the_reach(reach, joined):
    pieces = meander.pieces(hairpin(400.0), reach)
    assert any(len(piece.offsets) == 2 for piece in pieces) is joined


def test_runs_on_one_line_are_refused():
    with pytest.raises(meander.MeanderError, match="on one line"):
        meander.pieces([(0, 0), (10, 0), (10, 5), (5, 5), (5, 0.0), (20, 0.0)], 10.0)


@pytest.mark.parametrize("value", [0.0, -1.0, float("inf"), "2", True])
def test_a_width_that_is_not_one_is_refused(value):
    with pytest.raises(meander.MeanderError, match="width_um"):
        meander.CrossSection(value, STACK)


def test_a_cross_section_off_the_kit_is_refused():
    with pytest.raises(meander.MeanderError, match="Stack"):
        meander.CrossSection(2.15, {"TopMetal2": 1})
    with pytest.raises(meander.MeanderError, match="no such conductor"):
        meander.CrossSection(2.15, STACK, strip="TopMetal9")
    with pytest.raises(meander.MeanderError, match="does not lie below"):
        meander.CrossSection(2.15, STACK, strip="Metal1", plane="TopMetal2")


# ---------------------------------------------------------------------------
# Matrices of coupled runs
# ---------------------------------------------------------------------------

def _runs(pitches: int, pitch: float = 20.0):
    strip, plane = STACK.conductor("TopMetal2"), STACK.conductor("Metal1")
    height = strip.bottom_um - plane.top_um
    return [[field2d.Rect(x - 1.075, height, x + 1.075, height + strip.thickness_um)]
            for x in (0.0, pitches * pitch)]


@pytest.mark.parametrize("pitch", [20.0, 30.0])
def test_the_inductive_coupling_meets_the_perfect_conductor_solve(pitch):
    # Second computation: mu0 eps0 inv(C_air) of two perfect runs over a perfect
    # plane (field2d) against the partial-inductance mesh with skin depths.
    air = field2d.loop_inductance(_runs(1, pitch), ground_plane_y=0.0)
    expected = air[0, 1] / math.sqrt(air[0, 0] * air[1, 1])
    assert meander.coupling(SECTION, (0.0, pitch), HZ)[0, 1] == pytest.approx(expected, rel=0.05)


def test_the_coupling_falls_with_distance_and_is_symmetric():
    k = meander.coupling(SECTION, (0.0, 20.0, 40.0, 60.0), HZ)
    assert np.allclose(np.diag(k), 1.0) and np.allclose(k, k.T)
    assert 1 > k[0, 1] > k[0, 2] > k[0, 3] > 0
    # the same cross-section in either order of the runs
    assert np.allclose(meander.coupling(SECTION, (60.0, 40.0, 20.0, 0.0), HZ), k[::-1, ::-1])


def test_the_layered_capacitance_solver_meets_the_one_dielectric_solve():
    # Second computation of C_n's solver: in one dielectric the finite
    # differences must give the panel method's matrix.
    runs = _runs(1)
    one = layered.capacitance_matrix(
        [[layered.Rect(r.x0, r.y0, r.x1, r.y1) for r in run] for run in runs],
        [(0.0, 40.0, 4.1), (40.0, 1000.0, 4.1)], ground_plane_y=0.0)
    panels = field2d.capacitance_matrix(runs, relative_permittivity=4.1, ground_plane_y=0.0)
    assert one[0, 0] == pytest.approx(panels[0, 0], rel=0.03)
    assert one[0, 1] == pytest.approx(panels[0, 1], rel=0.05)


def test_the_kits_layers_couple_the_runs_less_by_capacitance_than_by_inductance():
    group = meander.matrices(SECTION, (0.0, 20.0), HZ)
    k_c = -group["c"][0, 1] / math.sqrt(group["c"][0, 0] * group["c"][1, 1])
    k_l = meander.coupling(SECTION, (0.0, 20.0), HZ)[0, 1]
    assert 0 < k_c < k_l


def test_neighbouring_runs_share_their_return():
    # Mutual R from the shared plane: currents in opposite senses see less R.
    # The review's own mesh gave 12.7 against 13.9 ohm/mm at 60 GHz (0.91).
    group = meander.matrices(SECTION, (0.0, 20.0), HZ)
    assert 0 < group["r"][0, 1] < 0.15 * group["r"][0, 0]
    assert group["r"][0, 0] - group["r"][0, 1] == pytest.approx(0.91, abs=0.03)


def test_one_run_is_the_sized_line():
    group = meander.matrices(SECTION, (5.0,), HZ)
    assert all(np.allclose(group[name], 1.0) for name in ("r", "l", "c"))
    with pytest.raises(meander.MeanderError, match="frequency"):
        meander.matrices(SECTION, (0.0, 20.0), 0.0)


# ---------------------------------------------------------------------------
# Exact computation
# ---------------------------------------------------------------------------

def test_without_coupling_the_fold_is_the_straight_line():
    fold = meander.Fold(four(676.5), LINE, SECTION, 0.0)
    for hz in (8e9, 50e9, 60e9, 70e9):
        assert fold.input_impedance(hz) == pytest.approx(
            meander.straight_input_impedance(LINE, 676.5, hz), rel=1e-6)


def test_the_straight_line_by_hand():
    # a quarter wave shorted is an open: the lossless line of the sized L and C
    lossless = SingleLine(0.0, LINE.inductance, LINE.capacitance, 1e-3, 60e9)
    velocity = 1 / math.sqrt(LINE.inductance * LINE.capacitance)
    quarter = velocity / HZ / 4 * 1e6
    z0 = math.sqrt(LINE.inductance / LINE.capacitance)
    assert abs(meander.straight_input_impedance(lossless, quarter * 0.5, HZ)) \
        == pytest.approx(z0, rel=1e-6)
    assert abs(meander.straight_input_impedance(lossless, quarter * 0.999, HZ)) > 100 * z0


def test_coupled_runs_make_the_fold_electrically_shorter():
    """Neighbouring runs carry opposite currents, so the shorted fold's first
    resonance moves up: at the straight line's quarter wave it is still inductive."""
    fold = meander.Fold(four(676.5), LINE, SECTION, 61.0)
    straight = meander.straight_input_impedance(LINE, 676.5, 58e9)
    folded = fold.input_impedance(58e9)
    assert straight.imag > 0 and folded.imag > 0
    assert abs(folded) < abs(straight) / 2


def _hairpin_closed_form(run_um: float, pitch: float, hz: float) -> complex:
    """A hairpin, far end shorted, from even and odd modes of its two runs.

    Ports of the coupled pair: a_lo (input), b_lo (shorted), a_hi and b_hi (joined
    by the turn, a single line of PITCH). Z of the pair from its even and odd
    impedances and propagation constants; nodes in, a_hi, b_hi.
    """
    omega = 2 * math.pi * hz
    group = meander.matrices(SECTION, (0.0, pitch), LINE.frequency_hz)   # as the fold takes them
    z_series = LINE.resistance * group["r"] + 1j * omega * LINE.inductance * group["l"]
    y_shunt = 1j * omega * LINE.capacitance * group["c"]
    d = run_um * 1e-6
    terms = {}
    for mode, sign in (("e", 1), ("o", -1)):
        z = z_series[0, 0] + sign * z_series[0, 1]
        y = y_shunt[0, 0] + sign * y_shunt[0, 1]
        impedance, gamma = np.sqrt(z / y), np.sqrt(z * y)
        terms[mode] = (impedance / np.tanh(gamma * d), impedance / np.sinh(gamma * d))
    (e_coth, e_csch), (o_coth, o_csch) = terms["e"], terms["o"]
    same, other = (e_coth + o_coth) / 2, (e_coth - o_coth) / 2
    through, across = (e_csch + o_csch) / 2, (e_csch - o_csch) / 2
    # order a_lo, b_lo, a_hi, b_hi
    z4 = np.array([[same, other, through, across], [other, same, across, through],
                   [through, across, same, other], [across, through, other, same]])
    y4 = np.linalg.inv(z4)
    keep = [0, 2, 3]                                   # b_lo shorted
    y = y4[np.ix_(keep, keep)]
    turn = SingleLine(LINE.resistance, LINE.inductance, LINE.capacitance, pitch * 1e-6, hz)
    z0, theta = turn.impedance(omega), turn.gamma(omega) * pitch * 1e-6
    y_turn = np.array([[1 / np.tanh(theta), -1 / np.sinh(theta)],
                       [-1 / np.sinh(theta), 1 / np.tanh(theta)]]) / z0
    y[1:, 1:] += y_turn
    return complex(np.linalg.inv(y)[0, 0])


@pytest.mark.parametrize("hz", [8.6e9, 50e9, 60e9, 70e9])
def test_the_fold_meets_the_hairpin_of_even_and_odd_modes(hz):
    """A second computation of the fold's assembly: a swapped sense of a run or a
    doubled coupling moves the hairpin's impedance far past this tolerance."""
    run_um, pitch = 300.0, 20.0
    path = [(0.0, 0.0), (run_um, 0.0), (run_um, pitch), (0.0, pitch)]
    fold = meander.Fold(path, LINE, SECTION, 3.05 * pitch)
    assert fold.input_impedance(hz) == pytest.approx(_hairpin_closed_form(run_um, pitch, hz),
                                                     rel=1e-3)
    alone = meander.Fold(path, LINE, SECTION, 0.0).input_impedance(hz)
    assert fold.input_impedance(hz) != pytest.approx(alone, rel=0.02)


def test_a_far_end_load_enters_the_input():
    fold = meander.Fold(four(676.5), LINE, SECTION, 61.0)
    assert fold.input_impedance(HZ, 1e-9) == pytest.approx(fold.input_impedance(HZ), rel=1e-5)
    assert abs(fold.input_impedance(HZ, 1e9)) < abs(fold.input_impedance(HZ, 1.0))


def test_the_equivalent_length_of_a_straight_path_is_the_sized_length():
    def straight(length):
        return [(0.0, 0.0), (length, 0.0)]
    assert meander.equivalent_length(straight, LINE, SECTION, 61.0, HZ, 600.0, 800.0) \
        == pytest.approx(676.5, abs=0.01)


def test_the_equivalent_fold_is_longer_and_meets_the_susceptance():
    length = meander.equivalent_length(four, LINE, SECTION, 61.0, HZ, 600.0, 1000.0)
    assert length > 700.0
    fold = meander.Fold(four(length), LINE, SECTION, 61.0)
    target = 1 / meander.straight_input_impedance(LINE, 676.5, HZ)
    assert (1 / fold.input_impedance(HZ)).imag == pytest.approx(target.imag, abs=2e-5)


def test_a_bracket_that_misses_the_length_is_refused():
    with pytest.raises(meander.MeanderError, match="outside"):
        meander.equivalent_length(four, LINE, SECTION, 61.0, HZ, 600.0, 690.0)
    with pytest.raises(meander.MeanderError, match="empty"):
        meander.equivalent_length(four, LINE, SECTION, 61.0, HZ, 700.0, 700.0)


# ---------------------------------------------------------------------------
# Ladder against the exact computation
# ---------------------------------------------------------------------------

def test_the_ladder_meets_the_exact_fold_in_ngspice(tmp_path):
    # at the OBT band and over the sparam bench's sweep
    fold = meander.Fold(four(780.0), LINE, SECTION, 61.0)
    frequencies = (8e9, 12e9, 16e9, 50e9, 55e9, 60e9, 65e9, 70e9)
    control = []
    for number, hz in enumerate(frequencies):
        control += [f"ac lin 1 {hz:g} {hz:g}", "let zr = real(v(in))", "let zi = imag(v(in))",
                    f'echo "z{number} = $&zr $&zi"']
    deck = "\n".join([
        "* meander ladder against the exact fold, far end shorted",
        meander.ladder("fold", fold),
        "I1 0 in dc 0 ac 1", "Rdc in 0 1e9", "X1 in 0 0 fold",
        ".control", "set num_threads=1", *control, ".endc", ".end", ""])
    result = run(tmp_path / "ladder", "fold.sp", deck)
    rows = dict((int(k), (float(a), float(b)))
                for k, a, b in re.findall(r"^z(\d+) = (\S+) (\S+)$", result.stdout, re.M))
    assert sorted(rows) == list(range(len(frequencies))), result.stdout + result.stderr
    for number, hz in enumerate(frequencies):
        exact = fold.input_impedance(hz)
        assert complex(*rows[number]) == pytest.approx(exact, rel=0.01), hz


def test_the_ladder_names_its_coupled_pieces():
    text = meander.ladder("fold", meander.Fold(four(780.0), LINE, SECTION, 61.0))
    assert ".subckt fold in out gnd" in text and text.rstrip().endswith(".ends fold")
    assert "4 runs over" in text and re.search(r"k12 0\.1[45]\d\d", text)
    with pytest.raises(meander.MeanderError, match="section length"):
        meander.ladder("fold", meander.Fold(four(780.0), LINE, SECTION, 61.0), 0.0)
