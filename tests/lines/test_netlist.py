# ---------------------------------------------------------------------------
# test_netlist.py : line subcircuits in ngspice against the even/odd modes
# ---------------------------------------------------------------------------

import copy
import dataclasses
import math
import re

import numpy as np
import pytest

from nilgai_shift import ngspice
from nilgai_shift.lines import evenodd, netlist, sparameters
from nilgai_shift.rtps import analysis
from nilgai_shift.lines.coupled import CoupledLine, ShuntNetwork, SingleLine

# ---------------------------------------------------------------------------
# A 3-dB slow-wave pair at 60 GHz
# ---------------------------------------------------------------------------

# At 60 GHz these give k = 0.700 and Zc = 49.9 ohm, even and odd beta of
# 2092 and 2535 rad/m, and a length of 679 um from their mean.
DESIGN_HZ   = 60e9
RESISTANCE  = np.array([[1.2e4, 2.0e3], [2.0e3, 1.2e4]])             # ohm/m
INDUCTANCE  = np.array([[4.0e-7, 2.6e-7], [2.6e-7, 4.0e-7]])         # H/m
SHUNT       = ShuntNetwork("side", strip_shield=2.6e-10, shield_ground=1.5e-10,
                           strip_strip=3.0e-11, strip_ground=5.0e-12, cut_gap=7.5e-11,
                           finger_inner=1.0e-3, finger_outer=5.0e-3)


def quarter_wave_m() -> float:
    probe = CoupledLine(RESISTANCE, INDUCTANCE, SHUNT, 1.0, DESIGN_HZ)
    modes = probe.modes(2 * math.pi * DESIGN_HZ)
    beta = (modes["even"]["gamma"].imag + modes["odd"]["gamma"].imag) / 2
    return math.pi / 2 / beta


LINE        = CoupledLine(RESISTANCE, INDUCTANCE, SHUNT, quarter_wave_m(), DESIGN_HZ)
SINGLE      = SingleLine(1.0e4, 4.0e-7, 1.6e-10, 6.0e-4, DESIGN_HZ)
FREQUENCIES = [40e9, 60e9, 80e9]

# ---------------------------------------------------------------------------
# Tolerances
# ---------------------------------------------------------------------------

# A pi-section of electrical length theta has a Bloch impedance about
# theta^2 / 8 above Z and a phase about theta^3 / 24 beyond theta. At 80 GHz
# the section rule allows theta = 0.8 * 2 pi / 20 = 0.25 rad on the slower
# mode: 0.8 % of Z, under 0.008 of reflection from both ends together, and
# 2.3 rad * theta^2 / 24 = 0.006 rad of phase, so at most 0.014 in all.
LADDER_TOLERANCE   = 0.015

# The CPL takes the lossless C and the ladder the finger resistances. At
# 10 GHz those move S21, S31 and S41 by 1.1 % and 2.9 deg at most, both on
# S41, the smallest wave (bounded below). The CPL against the ladder came to
# 3 % and 2.1 deg at 200 steps a period.
CPL_TOLERANCE      = 0.05
CPL_TOLERANCE_DEG  = 5.0
MODEL_SPREAD       = 0.02
MODEL_SPREAD_DEG   = 3.5

# At 10 GHz the ladder's sections are under 1/200 wavelength, and 200
# trapezoidal steps a period warp the frequency by (w h)^2 / 12 = 1e-4.
TRAN_TOLERANCE     = 0.002
TRAN_TOLERANCE_DEG = 0.2

# Both sides are closed forms of the same RLC line.
LTRA_TOLERANCE     = 1e-9

TONE_HZ            = 10e9
STEPS_PER_PERIOD   = 200
PERIODS            = 20
FIT_PERIODS        = 5


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def worst(network, reference) -> float:
    return float(np.abs(network.s - reference.s).max())


def edit(text: str, pattern: str, change) -> str:
    """TEXT with group 2 of each match of PATTERN, a number, changed."""
    edited, count = re.subn(pattern, lambda match: match[1] + change(float(match[2])),
                            text, flags=re.M)
    assert count > 0 and edited != text
    return edited


def doubled(value: float) -> str:
    return f"{2 * value:.6e}"


def negated(value: float) -> str:
    return f"{-value:.6e}"


def tran_waves(folder, text: str, subckt: str) -> np.ndarray:
    """S21, S31 and S41 of SUBCKT from a settled 10 GHz tone into port 1."""
    period = 1 / TONE_HZ
    step = period / STEPS_PER_PERIOD
    deck = "\n".join([
        f"* tran : {subckt} driven at port 1",
        text.rstrip("\n"),
        f"Vsource source 0 dc 0 sin(0 1 {TONE_HZ:.6e})",
        "Rsource source t1 50",
        "Rload2 t2 0 50",
        "Rload3 t3 0 50",
        "Rload4 t4 0 50",
        f"Xdut t1 t2 t3 t4 0 {subckt}",
        ".control",
        "set num_threads=1",
        f"tran {step:.6e} {PERIODS * period:.6e} 0 {step:.6e}",
        "write tran.raw v(t2) v(t3) v(t4)",
        ".endc",
        ".end",
    ]) + "\n"
    ngspice.run(folder, "tran.sp", deck)
    waves = ngspice.read_raw(folder / "tran.raw", ["time", "v(t2)", "v(t3)", "v(t4)"])
    time = np.real(waves["time"])
    kept = time >= time[-1] - FIT_PERIODS * period
    phase = 2 * np.pi * TONE_HZ * time[kept]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(phase.size)])

    # Phasor P of Re(P exp(j w t)) against the incident wave, half the source's -j
    result = []
    for port in (2, 3, 4):
        a, b, _ = np.linalg.lstsq(basis, np.real(waves[f"v(t{port})"])[kept], rcond=None)[0]
        result.append((a - 1j * b) / (-0.5j))
    return np.array(result)


def within(values, reference, relative: float, degrees: float) -> bool:
    ratio = np.asarray(values) / np.asarray(reference)
    return bool(np.all(np.abs(np.abs(ratio) - 1) < relative)
                and np.all(np.abs(np.degrees(np.angle(ratio))) < degrees))


# ---------------------------------------------------------------------------
# The pair and its modes
# ---------------------------------------------------------------------------

def test_pair_is_a_3db_coupler():
    modes = LINE.modes(2 * math.pi * DESIGN_HZ)
    even, odd = modes["even"]["impedance"], modes["odd"]["impedance"]
    assert abs((even - odd) / (even + odd)) == pytest.approx(0.70, abs=0.01)
    assert abs(np.sqrt(even * odd)) == pytest.approx(50.0, abs=1.0)
    assert LINE.length_m == pytest.approx(679e-6, rel=0.01)
    s = evenodd.coupler(LINE, [DESIGN_HZ]).s[0]
    assert abs(s[1, 0]) == pytest.approx(abs(s[2, 0]), rel=0.05)
    assert abs(s[3, 0]) < 0.1 and abs(s[0, 0]) < 0.1


def test_even_odd_meets_the_ideal_coupler():
    """A lossless matched pair of equal mode speeds against analysis.ideal_coupler."""
    coupling, speed = 0.7, 1.5e8
    even = 50 * math.sqrt((1 + coupling) / (1 - coupling))
    odd = 50 * math.sqrt((1 - coupling) / (1 + coupling))
    self_l, mutual_l = (even + odd) / (2 * speed), (even - odd) / (2 * speed)
    even_c, odd_c = 1 / (even * speed), 1 / (odd * speed)
    shunt = ShuntNetwork("none", 0.0, 0.0, (odd_c - even_c) / 2, even_c)
    line = CoupledLine(np.eye(2) * 1e-9, [[self_l, mutual_l], [mutual_l, self_l]], shunt,
                       speed / DESIGN_HZ / 4, DESIGN_HZ)
    coupled, through = analysis.ideal_coupler(coupling)
    s = evenodd.coupler(line, [DESIGN_HZ]).s[0]
    expected = np.array([[0, coupled, through, 0], [coupled, 0, 0, through],
                         [through, 0, 0, coupled], [0, through, coupled, 0]])
    assert np.abs(s - expected).max() < 1e-6


# ---------------------------------------------------------------------------
# Ladder in .sp
# ---------------------------------------------------------------------------

def test_ladder_meets_even_odd(tmp_path):
    reference = evenodd.coupler(LINE, FREQUENCIES)
    sections = netlist.default_sections(LINE)
    ladder = sparameters.simulate(tmp_path / "ladder", netlist.coupler_ladder("coupler", LINE),
                                  "coupler", 4, FREQUENCIES)
    finer = sparameters.simulate(tmp_path / "finer",
                                 netlist.coupler_ladder("coupler", LINE, 4 * sections),
                                 "coupler", 4, FREQUENCIES)
    coarse, fine = worst(ladder, reference), worst(finer, reference)
    assert coarse < LADDER_TOLERANCE, coarse

    # The error of a pi ladder falls as 1 / N^2, so a sixteenth is expected.
    assert fine < coarse / 8, (coarse, fine)


@pytest.mark.parametrize("planted", ["mutual inductance negated", "series resistance doubled"])
def test_ladder_with_a_planted_error_fails(tmp_path, planted):
    text = netlist.coupler_ladder("coupler", LINE)
    if planted == "mutual inductance negated":
        text = edit(text, r"^(K\d+ \S+ \S+ )(\S+)$", negated)
    else:
        text = edit(text, r"^(R[12]_\d+ \S+ \S+ )(\S+)$", doubled)
    network = sparameters.simulate(tmp_path / "planted", text, "coupler", 4, FREQUENCIES)
    assert worst(network, evenodd.coupler(LINE, FREQUENCIES)) > LADDER_TOLERANCE


def test_ladder_operating_point(tmp_path):
    """1 V into strip 1 with 50 ohm at the other pins, against the loop R matrix."""
    deck = "\n".join([
        "* op : ladder at DC",
        netlist.coupler_ladder("coupler", LINE).rstrip("\n"),
        "Vdrive t1 0 dc 1",
        "Rload2 t2 0 50",
        "Rload3 t3 0 50",
        "Rload4 t4 0 50",
        "Xdut t1 t2 t3 t4 0 coupler",
        ".control",
        "op",
        "print v(t2) v(t3) v(t4)",
        ".endc",
        ".end",
    ]) + "\n"
    output = ngspice.run(tmp_path / "op", "op.sp", deck)
    assert not re.search(r"singular|gmin", output, re.I), output[-2000:]
    printed = {name: float(value) for name, value in re.findall(r"^v\((t\d)\) = (\S+)", output, re.M)}

    # Strip currents from 1 - 50 i1 = Ra i1 + Rm i2 and -100 i2 = Rm i1 + Ra i2;
    # ngspice prints six digits.
    own, mutual = RESISTANCE[0] * LINE.length_m
    first, second = np.linalg.solve([[own + 50, mutual], [mutual, own + 100]], [1, 0])
    assert printed["t3"] == pytest.approx(50 * first, rel=1e-5)
    assert printed["t4"] == pytest.approx(50 * second, rel=1e-5)
    assert printed["t2"] == pytest.approx(-50 * second, rel=1e-5)
    assert printed["t2"] > 0


def test_ladder_is_reciprocal_and_symmetric(tmp_path):
    s = sparameters.simulate(tmp_path / "ladder", netlist.coupler_ladder("coupler", LINE),
                             "coupler", 4, [DESIGN_HZ]).s[0]
    assert np.abs(s - s.T).max() < 1e-9
    swapped = [1, 0, 3, 2]
    assert np.abs(s - s[np.ix_(swapped, swapped)]).max() < 1e-9


# ---------------------------------------------------------------------------
# CPL against the ladder in .tran
# ---------------------------------------------------------------------------

# The CPL diverges or strays with the pair's own series loss, so this pair
# keeps its L and shunt network and takes a thousandth of its R.
LOW_LOSS = dataclasses.replace(LINE, resistance=RESISTANCE / 1000)


def test_finger_loss_at_the_tone_is_small():
    lossless = dataclasses.replace(LOW_LOSS, shunt=dataclasses.replace(
        SHUNT, finger_inner=0.0, finger_outer=0.0))
    with_fingers = evenodd.coupler(LOW_LOSS, [TONE_HZ]).s[0, 1:, 0]
    without = evenodd.coupler(lossless, [TONE_HZ]).s[0, 1:, 0]
    assert within(without, with_fingers, MODEL_SPREAD, MODEL_SPREAD_DEG)


def test_ladder_in_tran_meets_even_odd(tmp_path):
    waves = tran_waves(tmp_path / "ladder", netlist.coupler_ladder("coupler", LINE), "coupler")
    assert within(waves, evenodd.coupler(LINE, [TONE_HZ]).s[0, 1:, 0],
                  TRAN_TOLERANCE, TRAN_TOLERANCE_DEG)


def test_cpl_meets_the_ladder_in_tran(tmp_path):
    ladder = tran_waves(tmp_path / "ladder", netlist.coupler_ladder("coupler", LOW_LOSS), "coupler")
    text = netlist.coupler_cpl("coupler", LOW_LOSS)
    cpl = tran_waves(tmp_path / "cpl", text, "coupler")
    assert within(cpl, ladder, CPL_TOLERANCE, CPL_TOLERANCE_DEG), (cpl, ladder)

    # The Maxwell C12 is negative; with its sign flipped the waves fall outside.
    flipped = edit(text, r"^(\+ C=\S+ )(\S+)", negated)
    planted = tran_waves(tmp_path / "flipped", flipped, "coupler")
    assert not within(planted, ladder, CPL_TOLERANCE, CPL_TOLERANCE_DEG)


# ---------------------------------------------------------------------------
# LTRA of a single line
# ---------------------------------------------------------------------------

def test_ltra_meets_the_skrf_line(tmp_path):
    reference = evenodd.single(SINGLE, [DESIGN_HZ])
    text = netlist.single_ltra("line", SINGLE)
    network = sparameters.simulate(tmp_path / "ltra", text, "line", 2, [DESIGN_HZ])
    assert worst(network, reference) < LTRA_TOLERANCE
    assert abs(network.s[0, 1, 0]) == pytest.approx(0.94, abs=0.01)

    planted = edit(text, r"^(\.model \S+ LTRA R=)(\S+)", doubled)
    planted = sparameters.simulate(tmp_path / "planted", planted, "line", 2, [DESIGN_HZ])
    assert worst(planted, reference) > LTRA_TOLERANCE


# ---------------------------------------------------------------------------
# Section rule and provenance
# ---------------------------------------------------------------------------

def test_section_rule():
    omega = 2 * math.pi * netlist.RULE_FREQUENCY_HZ
    product = LINE.series(omega) @ LINE.shunt.admittance(omega)
    beta = max(np.sqrt(np.linalg.eigvals(product)).imag)
    limit = 2 * math.pi / beta / 20
    assert netlist.section_limit_m(LINE) == pytest.approx(limit, rel=1e-9)

    sections = netlist.default_sections(LINE)
    assert LINE.length_m / sections < limit <= LINE.length_m / (sections - 1)
    assert netlist.coupler_ladder("coupler", LINE).count("* section ") == sections
    assert netlist.coupler_ladder("coupler", LINE, sections + 3).count("* section ") == sections + 3
    with pytest.raises(netlist.NetlistError, match="at least"):
        netlist.coupler_ladder("coupler", LINE, sections - 1)


def test_header_gives_the_per_metre_values():
    for text in (netlist.coupler_ladder("coupler", LINE), netlist.coupler_cpl("coupler", LINE)):
        header = text.split(".subckt")[0]
        assert header.startswith("* generated by nilgai-shift netlist.coupler_")
        numbers = {name: float(value) for name, value in
                   re.findall(r"\b(R11|R12|L11|L12|C_S|C_G|C_SS|C_SG|C_f) (\S+)", header)}
        assert numbers == pytest.approx({"R11": 1.2e4, "R12": 2.0e3, "L11": 4.0e-7, "L12": 2.6e-7,
                                         "C_S": 2.6e-10, "C_G": 1.5e-10, "C_SS": 3.0e-11,
                                         "C_SG": 5.0e-12, "C_f": 7.5e-11}, rel=1e-6)
    maxwell = re.search(r"\+ C=(\S+) (\S+) (\S+)", netlist.coupler_cpl("coupler", LINE)).groups()
    assert [float(value) for value in maxwell] == pytest.approx(
        SHUNT.capacitance_matrix()[np.triu_indices(2)].tolist(), rel=1e-6)
    assert netlist.single_ltra("line", SINGLE).startswith("* generated by nilgai-shift")


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["", "1line", "two words", "line-1", None])
def test_bad_names_are_refused(name):
    with pytest.raises(netlist.NetlistError):
        netlist.coupler_ladder(name, LINE)
    with pytest.raises(netlist.NetlistError):
        netlist.single_ltra(name, SINGLE)


def test_bad_lines_and_sections_are_refused():
    for writer in (netlist.coupler_ladder, netlist.coupler_cpl):
        with pytest.raises(netlist.NetlistError, match="CoupledLine"):
            writer("coupler", SINGLE)
    with pytest.raises(netlist.NetlistError, match="SingleLine"):
        netlist.single_ltra("line", LINE)
    for sections in (0, -2, True, 12.0):
        with pytest.raises(netlist.NetlistError):
            netlist.coupler_ladder("coupler", LINE, sections)
    for length in (0.0, -1e-4, math.nan):
        broken = copy.copy(LINE)
        object.__setattr__(broken, "length_m", length)
        for writer in (netlist.coupler_ladder, netlist.coupler_cpl):
            with pytest.raises(netlist.NetlistError, match="length"):
                writer("coupler", broken)
    negative = dataclasses.replace(LINE, resistance=np.array([[1.2e4, -2.0e3], [-2.0e3, 1.2e4]]))
    with pytest.raises(netlist.NetlistError, match="negative"):
        netlist.coupler_cpl("coupler", negative)


def test_bad_sweeps_are_refused():
    text = netlist.single_ltra("line", SINGLE)
    for frequencies in ([40e9, 50e9, 80e9], [60e9, 40e9], [], [0.0], [math.inf]):
        with pytest.raises(netlist.NetlistError):
            sparameters.deck(text, "line", 2, frequencies)
    for ports in (0, 1.5, True):
        with pytest.raises(netlist.NetlistError):
            sparameters.deck(text, "line", ports, [DESIGN_HZ])
    with pytest.raises(netlist.NetlistError):
        sparameters.deck(text, "line x", 2, [DESIGN_HZ])


def test_failed_run_and_missing_vectors_raise(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="failed"):
        sparameters.simulate(tmp_path / "unknown", netlist.single_ltra("line", SINGLE),
                             "other", 2, [DESIGN_HZ])
    sparameters.simulate(tmp_path / "two", netlist.single_ltra("line", SINGLE), "line", 2,
                         [DESIGN_HZ])
    with pytest.raises(ngspice.NgspiceError, match="no trace s_1_3"):
        sparameters.read(tmp_path / "two" / sparameters.RAW, 4, [DESIGN_HZ])
    with pytest.raises(ngspice.NgspiceError, match="frequencies"):
        sparameters.read(tmp_path / "two" / sparameters.RAW, 2, [DESIGN_HZ / 2])
    with pytest.raises(ngspice.NgspiceError, match="no raw file"):
        sparameters.read(tmp_path / "absent.raw", 2, [DESIGN_HZ])
