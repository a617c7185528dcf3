# ---------------------------------------------------------------------------
# test_meander.py : a folded line with its runs coupled
# ---------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from ngspice_run import run
from nilgai_shift.lines import meander
from nilgai_shift.lines.coupled import SingleLine

# The OBT line of the tank study: 2.15 um of TopMetal2 (3 um thick) 9.73 um over
# Metal1, with its sized R, L and C at 60 GHz.
SECTION = meander.CrossSection(2.15, 3.0, 9.73)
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


@pytest.mark.parametrize("field", ["width_um", "thickness_um", "height_um"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("inf"), "2", True])
def test_a_cross_section_that_is_not_one_is_refused(field, value):
    values = {"width_um": 2.15, "thickness_um": 3.0, "height_um": 9.73, field: value}
    with pytest.raises(meander.MeanderError, match=field):
        meander.CrossSection(**values)


# ---------------------------------------------------------------------------
# Coupling
# ---------------------------------------------------------------------------

def test_the_nearest_coupling_meets_the_two_run_solve():
    # A second computation: the capacitance matrix of two runs in one dielectric
    # (field2d.capacitance_matrix, run once on commit b7c1194, layout datasheet
    # section 1.1) gave 0.149 at 20 um and 0.081 at 30 um.
    assert meander.coupling(SECTION, (0.0, 20.0))[0, 1] == pytest.approx(0.149, abs=0.002)
    assert meander.coupling(SECTION, (0.0, 30.0))[0, 1] == pytest.approx(0.081, abs=0.002)


def test_the_coupling_falls_with_distance_and_is_symmetric():
    k = meander.coupling(SECTION, (0.0, 20.0, 40.0, 60.0))
    assert np.allclose(np.diag(k), 1.0) and np.allclose(k, k.T)
    assert 1 > k[0, 1] > k[0, 2] > k[0, 3] > 0
    # the same cross-section in either order of the runs
    assert np.allclose(meander.coupling(SECTION, (60.0, 40.0, 20.0, 0.0)), k[::-1, ::-1])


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
    fold = meander.Fold(four(780.0), LINE, SECTION, 61.0)
    deck = "\n".join([
        "* meander ladder against the exact fold, far end shorted",
        meander.ladder("fold", fold),
        "I1 0 in dc 0 ac 1", "Rdc in 0 1e9", "X1 in 0 0 fold",
        ".control", "set num_threads=1", "ac lin 5 50e9 70e9",
        "let zr = real(v(in))", "let zi = imag(v(in))",
        "print zr zi", ".endc", ".end", ""])
    result = run(tmp_path / "ladder", "fold.sp", deck)
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+),?\s+(\S+)\s*$", result.stdout, re.M)
    assert len(rows) == 5, result.stdout + result.stderr
    for hz, real, imag in rows:
        exact = fold.input_impedance(float(hz.rstrip(",")))
        assert complex(float(real.rstrip(",")), float(imag)) == pytest.approx(exact, rel=0.01)


def test_the_ladder_names_its_coupled_pieces():
    text = meander.ladder("fold", meander.Fold(four(780.0), LINE, SECTION, 61.0))
    assert ".subckt fold in out gnd" in text and text.rstrip().endswith(".ends fold")
    assert "4 runs over" in text and re.search(r"k12 0\.1[45]\d\d", text)
    with pytest.raises(meander.MeanderError, match="section length"):
        meander.ladder("fold", meander.Fold(four(780.0), LINE, SECTION, 61.0), 0.0)
