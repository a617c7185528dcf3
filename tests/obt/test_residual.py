# ---------------------------------------------------------------------------
# test_residual.py : calibration map and residual against hand cases
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nilgai_shift.obt import residual

CODES = np.arange(16)

# Band frequency and S21 phase of each code at tt, both falling with the code
TT_F_HZ      = 15.2e9 - 40e6 * CODES - 1e6 * CODES ** 2
TT_PHASE_DEG = -31.0 - 6.0 * CODES - 0.1 * CODES ** 2

# A four-code map by hand, in MHz and deg
SMALL_F_MHZ     = np.array([0.0, -100.0, -200.0, -400.0])
SMALL_PHASE_DEG = np.array([0.0, -10.0, -25.0, -40.0])


def turning(sense: float, code: int = 9) -> np.ndarray:
    """Sixteen values that rise to CODE and fall after it, times SENSE."""
    values = np.where(CODES <= code, 10.0 * CODES, 10.0 * code - 5.0 * (CODES - code))
    return sense * values

# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------


def test_steps_are_taken_from_code_0():
    assert list(residual.steps([15.2e9, 15.1e9, 15.3e9])) == pytest.approx([0.0, -1e8, 1e8])


@pytest.mark.parametrize("values, reason", [
    ([],                  "found shape \\(0,\\)"),
    ([[1.0, 2.0]],        "found shape \\(1, 2\\)"),
    ([1.0, math.nan, 2.0], "code 1 is not finite"),
])
def test_garbled_steps_fail(values, reason):
    with pytest.raises(residual.ResidualError, match=reason):
        residual.steps(values)

# ---------------------------------------------------------------------------
# Map built at tt
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("sense", [+1, -1])
def test_map_inside_and_beyond_both_ends(sense):
    # Inside: -50 MHz is halfway to code 1 and -300 MHz halfway from code 2 to 3.
    # Beyond code 3 the last segment runs at 15 deg per 200 MHz, so -500 MHz gives
    # -40 - 7.5. Beyond code 0 the first runs at 10 deg per 100 MHz, so +100 MHz gives +10.
    mapped = residual.tt_map(sense * SMALL_F_MHZ * 1e6, SMALL_PHASE_DEG)
    wanted = sense * np.array([-50.0, -300.0, -500.0, 100.0, 0.0, -400.0]) * 1e6
    assert list(mapped(wanted)) == pytest.approx([-5.0, -32.5, -47.5, 10.0, 0.0, -40.0])


def test_map_passes_through_its_own_points():
    mapped = residual.tt_map(residual.steps(TT_F_HZ), residual.steps(TT_PHASE_DEG))
    assert mapped(residual.steps(TT_F_HZ)) == pytest.approx(residual.steps(TT_PHASE_DEG), abs=1e-12)


@pytest.mark.parametrize("sense", [+1, -1])
@pytest.mark.parametrize("name", ["frequency", "phase"])
def test_a_map_that_turns_at_code_9_is_refused(name, sense):
    frequency, phase = 1e6 * np.arange(16.0), -np.arange(16.0)
    if name == "frequency":
        frequency = 1e6 * turning(sense)
    else:
        phase = turning(sense)
    with pytest.raises(residual.ResidualError, match=f"tt map: the {name} step turns at code 9$"):
        residual.tt_map(frequency, phase)


@pytest.mark.parametrize("frequency, phase, reason", [
    ([0, 1, 1, 2],         [0, 1, 2, 3],        "frequency step does not move from code 1 to code 2"),
    ([0, 0, 1, 2],         [0, 1, 2, 3],        "frequency step does not move from code 0 to code 1"),
    ([0, 1, 2, 3],         [0, -1, -1, -2],     "phase step does not move from code 1 to code 2"),
    ([0, 1, 2, 1],         [0, 1, 2, 3],        "frequency step turns at code 2"),
    ([0, 1],               [0, 1],              "2 codes, at least 3"),
    ([0, 1, 2, 3],         [0, 1, 2],           "code counts differ: 4 in tt frequency steps, 3 in"),
    ([0, 1, math.inf, 3],  [0, 1, 2, 3],        "tt frequency steps: code 2 is not finite"),
    ([0, 1, 2, 3],         [0, math.nan, 2, 3], "tt phase steps: code 1 is not finite"),
])
def test_garbled_maps_fail(frequency, phase, reason):
    with pytest.raises(residual.ResidualError, match=reason):
        residual.tt_map(frequency, phase)


def test_a_map_refuses_a_frequency_that_is_not_finite():
    mapped = residual.tt_map(SMALL_F_MHZ, SMALL_PHASE_DEG)
    with pytest.raises(residual.ResidualError, match="not finite"):
        mapped([0.0, math.nan])

# ---------------------------------------------------------------------------
# Residual at a corner
# ---------------------------------------------------------------------------


def test_an_identical_corner_has_no_residual():
    assert residual.residual(TT_F_HZ, TT_PHASE_DEG, TT_F_HZ, TT_PHASE_DEG) == pytest.approx(0.0, abs=1e-12)


def test_a_corner_two_degrees_off_the_map():
    # The corner's band sits 30 MHz higher with the same steps, so the map predicts
    # the tt phase steps, and every phase step of codes 1 to 15 lies 2 deg above them.
    corner_f     = TT_F_HZ + 30e6
    corner_phase = TT_PHASE_DEG - 17.0 + np.where(CODES > 0, 2.0, 0.0)
    assert residual.predicted(TT_F_HZ, TT_PHASE_DEG, corner_f) \
        == pytest.approx(residual.steps(TT_PHASE_DEG), abs=1e-9)
    assert residual.residual(TT_F_HZ, TT_PHASE_DEG, corner_f, corner_phase) \
        == pytest.approx(2 * math.sqrt(15 / 16), rel=1e-9)


@pytest.mark.parametrize("sense", [+1, -1])
def test_prediction_beyond_both_ends_of_the_map(sense):
    tt_f     = 14.0e9 + sense * SMALL_F_MHZ * 1e6
    corner_f = 13.9e9 + sense * np.array([0.0, -50.0, -500.0, 100.0]) * 1e6
    found    = residual.predicted(tt_f, SMALL_PHASE_DEG + 12.0, corner_f)
    assert list(found) == pytest.approx([0.0, -5.0, -47.5, 10.0])

    # Actual steps 0, -5, -45 and +10: only code 2 misses, by 2.5 deg
    actual = np.array([0.0, -5.0, -45.0, 10.0]) - 3.0
    assert residual.residual(tt_f, SMALL_PHASE_DEG, corner_f, actual) \
        == pytest.approx(2.5 / 2, rel=1e-12)


@pytest.mark.parametrize("lengths, reason", [
    ((16, 16, 15, 16), "code counts differ: 16 in tt frequency, 16 in tt phase, 15 in corner"),
    ((16, 15, 16, 16), "code counts differ: 16 in tt frequency, 15 in tt phase"),
    ((16, 16, 16, 15), "code counts differ: 16 in tt frequency, 15 in corner phase"),
    ((15, 16, 16, 16), "code counts differ: 15 in tt frequency, 16 in"),
])
def test_mismatched_code_counts_fail(lengths, reason):
    arrays = [TT_F_HZ, TT_PHASE_DEG, TT_F_HZ + 30e6, TT_PHASE_DEG + 1.0]
    cut = [array[:length] for array, length in zip(arrays, lengths)]
    with pytest.raises(residual.ResidualError, match=reason):
        residual.residual(*cut)


def test_a_corner_value_that_is_not_finite_fails():
    corner_f = TT_F_HZ.copy()
    corner_f[4] = math.nan
    with pytest.raises(residual.ResidualError, match="corner frequency: code 4 is not finite"):
        residual.residual(TT_F_HZ, TT_PHASE_DEG, corner_f, TT_PHASE_DEG)

# ---------------------------------------------------------------------------
# Least sensitivity
# ---------------------------------------------------------------------------

# Steps of 30, 60 and 90 MHz against 6 deg each: 5, 10 and 15 MHz per deg
@pytest.mark.parametrize("frequency_mhz, phase_deg, expected", [
    ([15000, 14970, 14910, 14820], [0, -6, -12, -18],  (5e6, 0)),
    ([14820, 14910, 14970, 15000], [-18, -12, -6, 0],  (5e6, 2)),
    ([15000, 14900, 14850, 14700], [0, -6, -18, -24],  (50e6 / 12, 1)),
    ([15000, 14900, 14850, 14700], [0, 6, 18, 24],     (50e6 / 12, 1)),
])
def test_least_sensitivity_and_its_code(frequency_mhz, phase_deg, expected):
    value, index = residual.least_sensitivity(np.array(frequency_mhz) * 1e6, phase_deg)
    assert (value, index) == (pytest.approx(expected[0], rel=1e-12), expected[1])


@pytest.mark.parametrize("frequency, phase, reason", [
    ([15e9, 14.9e9, 14.8e9], [0, -6, -6],   "phase does not move from code 1 to code 2"),
    ([15e9, 14.9e9, 14.8e9], [0, -6],       "code counts differ: 3 in frequency, 2 in phase"),
    ([15e9],                 [0],           "one code has no neighbour"),
    ([15e9, math.nan, 14.8e9], [0, -6, -12], "frequency: code 1 is not finite"),
])
def test_least_sensitivity_refuses(frequency, phase, reason):
    with pytest.raises(residual.ResidualError, match=reason):
        residual.least_sensitivity(frequency, phase)
