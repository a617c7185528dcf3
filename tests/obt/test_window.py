# ---------------------------------------------------------------------------
# test_window.py : tail-current window against hand cases
# ---------------------------------------------------------------------------

import math

import pytest

from nilgai_shift.obt import window

CURRENTS_MA = [1.0, 2.0, 3.0, 4.0]
MARGINS     = [0.9, 1.7, 2.4, 3.0]
TINY        = 1e-9

# ---------------------------------------------------------------------------
# Current for a margin
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("target, expected", [
    (2.0,         2.0 + 0.3 / 0.7),
    (1.7,         2.0),
    (0.9 + TINY,  1.0),
    (3.0 - TINY,  4.0),
    (0.9,         1.0),
    (3.0,         4.0),
])
def test_current_inside_the_sampled_margins(target, expected):
    assert window.current_for_margin(CURRENTS_MA, MARGINS, target) == pytest.approx(expected, abs=1e-8)


@pytest.mark.parametrize("target", [0.9 - TINY, 3.0 + TINY])
def test_a_margin_just_past_the_samples_fails(target):
    with pytest.raises(window.WindowError, match="lies outside the sampled 0.9 to 3"):
        window.current_for_margin(CURRENTS_MA, MARGINS, target)


@pytest.mark.parametrize("currents, margins, reason", [
    ([1.0, 2.0, 3.0, 4.0],  [0.9, 1.7, 1.6, 3.0],  "margins: sample 2 \\(1.6\\) does not rise"),
    ([1.0, 2.0, 3.0, 4.0],  [0.9, 1.7, 1.7, 3.0],  "margins: sample 2 \\(1.7\\) does not rise"),
    ([1.0, 2.0, 3.0, 4.0],  [3.0, 2.4, 1.7, 0.9],  "margins: sample 1 \\(2.4\\) does not rise"),
    ([1.0, 3.0, 2.0, 4.0],  [0.9, 1.7, 2.4, 3.0],  "currents: sample 2 \\(2\\) does not rise"),
    ([1.0, 2.0, 3.0],       [0.9, 1.7, 2.4, 3.0],  "3 currents against 4 margins"),
    ([1.0],                 [0.9],                 "at least 2 of each"),
    ([1.0, 2.0, math.nan],  [0.9, 1.7, 2.4],       "must be finite"),
    ([1.0, 2.0, 3.0],       [0.9, math.inf, 2.4],  "must be finite"),
])
def test_garbled_samples_fail(currents, margins, reason):
    with pytest.raises(window.WindowError, match=reason):
        window.current_for_margin(currents, margins, 2.0)


def test_a_target_that_is_not_finite_fails():
    with pytest.raises(window.WindowError, match="must be finite"):
        window.current_for_margin(CURRENTS_MA, MARGINS, math.nan)

# ---------------------------------------------------------------------------
# Gate stress
# ---------------------------------------------------------------------------


def test_stress_current_by_hand():
    # pi x 0.19 V / 391 ohm = 1.527 mA
    found = window.stress_current_ma(391.0, 1.31)
    assert found == pytest.approx(math.pi * 0.19 / 391 * 1e3, rel=1e-12)
    assert found == pytest.approx(1.527, abs=5e-4)


@pytest.mark.parametrize("v_rf, expected_ma", [(1.31, 1.957), (1.15, 3.605)])
def test_stress_current_against_the_largest_tank(v_rf, expected_ma):
    assert window.stress_current_ma(305.0, v_rf) == pytest.approx(expected_ma, abs=5e-4)


def test_stress_current_just_below_the_limit():
    assert window.stress_current_ma(300.0, 1.5 - 1e-6) == pytest.approx(math.pi * 1e-6 / 300 * 1e3)
    assert window.stress_current_ma(300.0, 1.2, v_max=1.3) == pytest.approx(math.pi * 0.1 / 300 * 1e3)


@pytest.mark.parametrize("r_tank, v_rf, v_max, reason", [
    (300.0,    1.5,      1.5, "V_RF 1.5 V is not below the limit 1.5 V"),
    (300.0,    1.6,      1.5, "V_RF 1.6 V is not below"),
    (0.0,      1.2,      1.5, "tank resistance 0 ohm is not above 0"),
    (-300.0,   1.2,      1.5, "tank resistance -300 ohm is not above 0"),
    (math.nan, 1.2,      1.5, "must be finite"),
    (300.0,    math.inf, 1.5, "must be finite"),
    (300.0,    1.2, math.nan, "must be finite"),
])
def test_stress_current_refuses(r_tank, v_rf, v_max, reason):
    with pytest.raises(window.WindowError, match=reason):
        window.stress_current_ma(r_tank, v_rf, v_max)

# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("low_ma, high_ma, empty", [
    (2.0, 1.9, True), (1.9, 2.0, False), (2.0, 2.0, False),
])
def test_window_empty_both_ways(low_ma, high_ma, empty):
    assert window.Window(low_ma, high_ma).empty is empty


def test_window_ratio():
    assert window.Window(2.0, 3.4).ratio == pytest.approx(1.7)
    assert window.Window(2.0, 1.0).ratio == pytest.approx(0.5)


def test_window_ratio_refuses_a_low_end_at_zero():
    with pytest.raises(window.WindowError, match="low end 0 mA is not above 0"):
        _ = window.Window(0.0, 1.0).ratio


@pytest.mark.parametrize("low_ma, high_ma", [(math.nan, 2.0), (1.0, math.inf)])
def test_window_refuses_values_that_are_not_finite(low_ma, high_ma):
    with pytest.raises(window.WindowError, match="is not finite"):
        window.Window(low_ma, high_ma)
