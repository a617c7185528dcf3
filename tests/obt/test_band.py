# ---------------------------------------------------------------------------
# test_band.py : band finder and margin against hand cases
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nilgai_shift.obt import band

# ---------------------------------------------------------------------------
# Synthetic tank
# ---------------------------------------------------------------------------

# Parallel G, C and L with a series R-L-C branch resonating at 10 GHz
G_S       = 1 / 300
C_F       = 200e-15
L_H       = 1e-9
R_OHM     = 1.0
LS_H      = 0.5e-9
SERIES_HZ = 10e9
CS_F      = 1 / ((2 * math.pi * SERIES_HZ) ** 2 * LS_H)
STEP_HZ   = 10e6


def tank(frequency_hz, branch=True) -> np.ndarray:
    omega = 2 * math.pi * np.asarray(frequency_hz)
    admittance = G_S + 1j * omega * C_F + 1 / (1j * omega * L_H)
    if branch:
        admittance = admittance + 1 / (R_OHM + 1j * omega * LS_H + 1 / (1j * omega * CS_F))
    return admittance


def grid(low_hz, high_hz) -> np.ndarray:
    return np.linspace(low_hz, high_hz, round((high_hz - low_hz) / STEP_HZ) + 1)


def lossless_resonances() -> tuple[float, float]:
    """Both parallel resonances of the tank without R, by hand.

    Im Y = w C - 1 / (w L) + w Cs / (1 - w^2 / ws^2) is zero where
    x^2 - (ws^2 + wp^2 + 1 / (Ls C)) x + ws^2 wp^2 = 0, with x = w^2 and wp^2 = 1 / (L C).
    """
    series   = (2 * math.pi * SERIES_HZ) ** 2
    parallel = 1 / (L_H * C_F)
    total    = series + parallel + 1 / (LS_H * C_F)
    root     = math.sqrt(total ** 2 - 4 * series * parallel)
    return tuple(math.sqrt(x) / (2 * math.pi) for x in ((total - root) / 2, (total + root) / 2))


FIRST_HZ, SECOND_HZ = lossless_resonances()


def test_the_hand_resonances_lie_either_side_of_the_series_one():
    assert 5.2e9 < FIRST_HZ < 5.4e9
    assert 21.1e9 < SECOND_HZ < 21.4e9
    assert abs(tank(FIRST_HZ, branch=True).imag) < 1e-4
    assert abs(tank(SECOND_HZ, branch=True).imag) < 1e-4

# ---------------------------------------------------------------------------
# Band of the tank
# ---------------------------------------------------------------------------


def test_series_resonance_below_the_band():
    # The shunt L puts a first parallel resonance below every series one, so this
    # sweep starts above it and holds the series resonance and the band alone.
    frequency = grid(7e9, 30e9)
    found = band.find(frequency, tank(frequency))
    assert [crossing.slope for crossing in band.crossings(frequency, tank(frequency).imag)] \
        == [-1, +1]
    assert found.frequency_hz == pytest.approx(SECOND_HZ, rel=1e-3)
    assert found.series_hz == pytest.approx(SERIES_HZ, rel=1e-3)
    assert found.admittance.real == pytest.approx(tank(SECOND_HZ).real, rel=1e-3)
    assert abs(found.admittance.imag) < 1e-3 * found.admittance.real


def test_series_resonance_above_a_first_parallel_one():
    # The tank of the drawn block has this order: the stubs' parallel resonance
    # first, then a series and a second parallel resonance well above it. The
    # lowest parallel resonance is the band; the series one above it is not
    # counted below it.
    frequency = grid(1e9, 30e9)
    crossings = band.crossings(frequency, tank(frequency).imag)
    assert [crossing.slope for crossing in crossings] == [+1, -1, +1]
    assert crossings[0].frequency_hz == pytest.approx(FIRST_HZ, rel=1e-3)

    found = band.find(frequency, tank(frequency))
    assert found.frequency_hz == pytest.approx(FIRST_HZ, rel=1e-3)
    assert found.series_hz is None


def test_no_series_resonance_gives_the_lowest_parallel_one():
    frequency = grid(1e9, 9e9)
    found = band.find(frequency, tank(frequency))
    assert found.frequency_hz == pytest.approx(FIRST_HZ, rel=1e-3)
    assert found.series_hz is None


def test_plain_tank_resonates_at_one_over_root_lc():
    frequency = grid(5e9, 20e9)
    found = band.find(frequency, tank(frequency, branch=False))
    assert found.frequency_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(L_H * C_F)), rel=1e-3)
    assert found.series_hz is None
    assert found.admittance == pytest.approx(G_S, rel=1e-3)


def test_a_series_resonance_alone_is_not_a_band():
    frequency = grid(7e9, 15e9)
    with pytest.raises(band.BandError, match=r"no parallel resonance in the sweep from 7 to 15 "
                                             r"GHz; the series resonance at "
                                             r"(9\.99\d*|10(\.00\d*)?) GHz is not a band"):
        band.find(frequency, tank(frequency))


def test_the_first_parallel_resonance_below_a_series_one_is_the_band():
    frequency = grid(1e9, 15e9)
    found = band.find(frequency, tank(frequency))
    assert found.frequency_hz == pytest.approx(FIRST_HZ, rel=1e-3)
    assert found.series_hz is None


def test_a_sweep_without_a_crossing_fails():
    frequency = grid(12e9, 20e9)
    assert band.crossings(frequency, tank(frequency).imag) == []
    with pytest.raises(band.BandError, match="no parallel resonance in the sweep from 12 to 20 GHz"):
        band.find(frequency, tank(frequency))

# ---------------------------------------------------------------------------
# Samples at zero
# ---------------------------------------------------------------------------

FIVE_HZ = [1e9, 2e9, 3e9, 4e9, 5e9]


@pytest.mark.parametrize("susceptance, expected", [
    ([-2, -1, 0, 1, 2],  [band.Crossing(3e9, +1)]),
    ([2, 1, 0, -1, -2],  [band.Crossing(3e9, -1)]),
    ([-2, -1, 1, 2, 3],  [band.Crossing(2.5e9, +1)]),
    ([-2, -1, 3, 2, -2], [band.Crossing(2.25e9, +1), band.Crossing(4.5e9, -1)]),
    ([-2, 0, 0, 0, 2],   [band.Crossing(3e9, +1)]),
])
def test_a_sign_change_gives_one_crossing(susceptance, expected):
    assert band.crossings(FIVE_HZ, susceptance) == expected


@pytest.mark.parametrize("susceptance", [
    [-2, -1, 0, -1, -2], [2, 1, 0, 1, 2], [-2, 0, 0, -1, -2], [0, 1, 2, 3, 4], [-4, -3, -2, -1, 0],
])
def test_a_touch_or_a_zero_at_an_end_gives_none(susceptance):
    assert band.crossings(FIVE_HZ, susceptance) == []


def test_the_band_on_a_sample_at_zero():
    susceptance = np.array([-2, -1, 0, 1, 2]) * 1e-3
    found = band.find(FIVE_HZ, G_S + 1j * susceptance)
    assert found == band.Band(3e9, None, complex(G_S, 0))


def test_a_touch_is_no_band():
    susceptance = np.array([-2, -1, 0, -1, -2]) * 1e-3
    with pytest.raises(band.BandError, match="no parallel resonance in the sweep"):
        band.find(FIVE_HZ, G_S + 1j * susceptance)

# ---------------------------------------------------------------------------
# Garbled sweeps
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("frequency, values, reason", [
    ([1e9, 3e9, 2e9, 4e9],         [-1, 1, 2, 3],       "point 2 .* does not rise"),
    ([1e9, 2e9, 2e9, 4e9],         [-1, 1, 2, 3],       "point 2 .* does not rise"),
    ([4e9, 3e9, 2e9, 1e9],         [-1, 1, 2, 3],       "point 1 .* does not rise"),
    ([1e9, 2e9],                   [-1, 1],             "2 points, at least 3"),
    ([1e9, math.nan, 3e9],         [-1, 1, 2],          "frequency: holds a value that is not"),
    ([1e9, 2e9, 3e9],              [-1, math.nan, 2],   "holds a value that is not finite"),
    ([1e9, 2e9, 3e9],              [-1, math.inf, 2],   "holds a value that is not finite"),
    ([1e9, 2e9, 3e9, 4e9],         [-1, 1, 2],          "3 values against 4 frequencies"),
    ([0.0, 2e9, 3e9],              [-1, 1, 2],          "0 Hz is not above 0"),
    ([-1e9, 2e9, 3e9],             [-1, 1, 2],          "-1e\\+09 Hz is not above 0"),
])
@pytest.mark.parametrize("function", ["crossings", "find"])
def test_garbled_sweeps_fail(function, frequency, values, reason):
    if function == "find":
        values = [complex(G_S, value) for value in values]
    with pytest.raises(band.BandError, match=reason):
        getattr(band, function)(frequency, values)


def test_complex_susceptance_is_refused():
    with pytest.raises(band.BandError, match="susceptance: complex values"):
        band.crossings(FIVE_HZ, tank(FIVE_HZ))

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------


def test_interpolation_of_both_parts():
    values = [1 + 10j, 3 - 10j, 5 + 0j]
    assert band.at([1e9, 2e9, 3e9], values, 1.25e9) == pytest.approx(1.5 + 5j)
    assert band.at([1e9, 2e9, 3e9], values, 3e9) == 5 + 0j
    assert band.at([1e9, 2e9, 3e9], values, 1e9) == 1 + 10j


@pytest.mark.parametrize("frequency", [0.999e9, 3.001e9, math.nan])
def test_interpolation_outside_the_sweep_fails(frequency):
    with pytest.raises(band.BandError, match="outside the sweep"):
        band.at([1e9, 2e9, 3e9], [1, 2, 3], frequency)

# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------

# Re(Y_tank) 4 mS, Re(Y_pair) from -3.996 to -8.004 mS
@pytest.mark.parametrize("pair_ms, expected", [
    (-4.004, 1.001), (-3.996, 0.999), (-8.004, 2.001), (-7.996, 1.999),
])
def test_margin_either_side_of_one_and_two(pair_ms, expected):
    found = band.margin(complex(4e-3, 2e-3), complex(pair_ms * 1e-3, -2e-3))
    assert found == pytest.approx(expected, rel=1e-12)
    limit = round(expected)
    assert (found > limit) == (expected > limit)


@pytest.mark.parametrize("tank_s, pair_s, reason", [
    (complex(0, 1e-3),           complex(-8e-3, 0),        "real part 0 S is not above 0"),
    (complex(-1e-3, 1e-3),       complex(-8e-3, 0),        "real part -0.001 S is not above 0"),
    (complex(math.nan, 0),       complex(-8e-3, 0),        "Y_tank: .* is not finite"),
    (complex(4e-3, 0),           complex(-8e-3, math.inf), "Y_pair: .* is not finite"),
])
def test_margin_refuses(tank_s, pair_s, reason):
    with pytest.raises(band.BandError, match=reason):
        band.margin(tank_s, pair_s)
