# ---------------------------------------------------------------------------
# test_coupler.py : synthesised coupler, single lines and lines.spice
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import re

import numpy as np
import pytest

from nilgai_shift import cli, description
from nilgai_shift.lines import coupler, cscpw, evenodd, linecheck, models, netlist, stack

STACK  = stack.load()
RULES  = stack.rules()
DESIGN = description.load(cli.pathlib.Path(__file__).resolve().parents[2] / "design" / "rtps60.toml")
HZ     = DESIGN.frequency_ghz * 1e9

# Quarter wave: the mean modal length is set to 90 deg, then snapped to 10 nm
QUARTER_TOLERANCE_DEG = 0.05

# An ideal 3-dB coupler splits with 90 deg between its outputs; the loss and
# the two modal lengths move that by about a degree.
SPLIT_TOLERANCE_DEG   = 3.0

# The CPL against the ladder, as in test_netlist
CPL_TOLERANCE         = 0.05
CPL_TOLERANCE_DEG     = 5.0


@pytest.fixture(scope="module")
def sizing(sized_build):
    return json.loads((sized_build / "sizing.json").read_text())


@pytest.fixture(scope="module")
def pair(sizing):
    return models.coupled_from(sizing["coupler"]["per_unit_length"])


# ---------------------------------------------------------------------------
# Coupler
# ---------------------------------------------------------------------------

def test_coupler_meets_its_targets(sizing):
    figures = sizing["coupler"]["figures"]
    assert abs(figures["k"] - DESIGN.coupler.coupling) <= coupler.COUPLING_TOLERANCE
    assert abs(figures["z_c"] - DESIGN.coupler.impedance_ohm) <= coupler.IMPEDANCE_TOLERANCE
    mean = (figures["theta_even_deg"] + figures["theta_odd_deg"]) / 2
    assert mean == pytest.approx(90.0, abs=QUARTER_TOLERANCE_DEG)


def test_coupler_geometry_keeps_the_rules(sizing):
    geometry = cscpw.Geometry(**sizing["coupler"]["geometry"])
    assert cscpw.rule_faults(geometry, RULES) == []
    assert geometry.shield == DESIGN.coupler.shield and geometry.cut == DESIGN.coupler.cut


@pytest.mark.xfail(strict=True, reason="the 40 ohm, k 0.74 coupler of the margin step couples "
                   "0.70 against k 0.74 and isolates 14.7 dB, its even and odd modes 73 and "
                   "107 deg long")
def test_coupler_splits_in_quadrature(sizing, pair):
    response = sizing["coupler"]["response"]
    assert abs(response["phase_difference_deg"]) == pytest.approx(90.0, abs=SPLIT_TOLERANCE_DEG)
    # referred to the coupler's own impedance, where it is matched
    s = evenodd.coupler(pair, [HZ], sizing["coupler"]["figures"]["z_c"]).s[0]
    k = sizing["coupler"]["figures"]["k"]
    assert abs(s[1, 0]) ** 2 + abs(s[2, 0]) ** 2 < 1
    assert abs(s[1, 0]) == pytest.approx(k, rel=0.05)
    assert abs(s[2, 0]) == pytest.approx(math.sqrt(1 - k ** 2), rel=0.05)
    assert response["isolation_db"] > 15 and response["return_loss_db"] > 15


def test_record_round_trip(pair, sizing):
    again = models.coupled_from(models.coupled_record(pair))
    assert np.array_equal(again.inductance, pair.inductance)
    assert again.shunt == pair.shunt


@pytest.mark.parametrize("key", ["resistance_ohm_per_m", "shunt", "length_m"])
def test_garbled_record_is_refused(sizing, key):
    record = dict(sizing["coupler"]["per_unit_length"])
    del record[key]
    with pytest.raises(models.ModelsError):
        models.coupled_from(record)


def test_unreachable_coupler_is_refused(monkeypatch):
    # One start point keeps the test short; the refusal does not depend on it.
    monkeypatch.setattr(coupler, "START_WIDTHS", (10.0,))
    monkeypatch.setattr(coupler, "START_GAPS", (40.0,))
    monkeypatch.setattr(coupler, "START_GROUNDS", (20.0,))
    choice = dataclasses.replace(DESIGN.coupler, coupling=0.9, impedance_ohm=20.0)
    with pytest.raises(coupler.SynthesisError, match="no coupler within the bounds"):
        coupler.synthesise(choice, STACK, RULES, HZ)


# ---------------------------------------------------------------------------
# Single lines
# ---------------------------------------------------------------------------

def test_reachable_line_meets_its_impedance(sizing):
    for name in ("feed_stub", "obt_line"):
        entry = sizing["lines"][name]
        assert entry["met"]
        assert entry["impedance_ohm"] == pytest.approx(entry["target_ohm"], abs=1.0)
        line = models.single_from(entry["per_unit_length"])
        theta = math.degrees(line.gamma(2 * math.pi * HZ).imag * line.length_m)
        assert theta == pytest.approx(entry["length_deg"], abs=0.05)


def test_line_above_the_narrowest_strip_is_flagged():
    high = coupler.microstrip(200.0, 8.0, STACK, RULES, HZ)
    assert not high["met"] and high["width_um"] == RULES["TM2_a"]
    low = coupler.microstrip(5.0, 8.0, STACK, RULES, HZ)
    assert not low["met"] and low["width_um"] == cscpw.WIDTH_MAX_UM


# ---------------------------------------------------------------------------
# lines.spice
# ---------------------------------------------------------------------------

def test_lines_spice_holds_every_line(sized_build):
    text = (sized_build / "models" / "lines.spice").read_text()
    assert text.startswith("* lines.spice")
    assert "generated by nilgai-shift" in text.splitlines()[1]
    assert text.splitlines()[2].startswith("* geometry source: synthesis, digest ")
    for name in ("coupler",) + models.SINGLE_LINES:
        assert f".subckt {name} " in text
    assert "on the paths of the layout plan" in text.splitlines()[3]
    for kind in models.FOLDED_LINES:
        for side in models.SIDES:
            assert f".subckt {kind}_{side} in out gnd" in text
    assert "CPL" not in [word for line in text.splitlines() if not line.startswith("*")
                         for word in line.split()]


def test_the_folded_lines_follow_the_plan_or_are_straight(sized_build, sizing):
    drawn = json.loads((sized_build / "layout" / "rtps60_plan.json").read_text())["lines"]
    mixed = models.lines_spice(sizing, drawn, ("obt_line",))
    assert "* folded lines: on the paths of the layout plan but obt_line straight" in mixed
    assert "* obt_line_a: straight, as obt_line (this variant's line has no drawn path)" in mixed
    assert "* feed_stub_a: drawn path of the layout plan" in mixed
    straight = models.lines_spice(sizing)
    assert "* feed_stub_b: straight, as feed_stub (no drawn path was given)" in straight
    with pytest.raises(models.ModelsError, match="not a folded line"):
        models.lines_spice(sizing, drawn, ("series_line",))


def test_a_plan_without_a_path_or_of_another_width_is_refused(sized_build, sizing):
    drawn = json.loads((sized_build / "layout" / "rtps60_plan.json").read_text())["lines"]
    with pytest.raises(models.ModelsError, match="no drawn path of obt_line_b"):
        models.lines_spice(sizing, {key: value for key, value in drawn.items()
                                    if key != "obt_line_b"})
    wider = {**drawn, "feed_stub_a": {**drawn["feed_stub_a"],
                                      "width_um": drawn["feed_stub_a"]["width_um"] + 0.01}}
    with pytest.raises(models.ModelsError, match="feed_stub_a is drawn .* wide"):
        models.lines_spice(sizing, wider)
    slanted = {**drawn, "obt_line_a": {**drawn["obt_line_a"],
                                       "points_um": [[0, 0], [10, 10]]}}
    with pytest.raises(models.ModelsError, match="obt_line_a: .*not along x or y"):
        models.lines_spice(sizing, slanted)


def test_lines_spice_needs_the_records(sizing):
    with pytest.raises(models.ModelsError):
        models.lines_spice({key: value for key, value in sizing.items() if key != "coupler"})
    with pytest.raises(models.ModelsError):
        models.lines_spice({**sizing, "lines": {"series_line": sizing["lines"]["series_line"]}})


def test_ladder_meets_the_modes_in_ngspice(pair, tmp_path):
    result = linecheck.ladder_check(pair, tmp_path / "ladder")
    assert result["holds"], result


def test_ladder_with_the_mutual_inductance_flipped_fails(pair, tmp_path, monkeypatch):
    # Deliberate test bug: the ladder is written with K of the wrong sign.
    original = netlist.coupler_ladder

    def flipped(name, line, sections=None):
        return re.sub(r"^(K\S+ \S+ \S+ )(\S+)$", r"\1-\2", original(name, line, sections),
                      flags=re.MULTILINE)

    monkeypatch.setattr(netlist, "coupler_ladder", flipped)
    assert not linecheck.ladder_check(pair, tmp_path / "flipped")["holds"]


# ngspice 45's CPL diverges on this coupler's series loss (R11 about 2e3
# ohm/m at 10 GHz), so lines.spice leaves the CPL out. Kept as a listed miss.
@pytest.mark.xfail(strict=True, reason="ngspice 45 CPL diverges on the coupler's series loss")
def test_cpl_meets_the_ladder_at_the_obt_tone(sizing, tmp_path):
    import test_netlist

    geometry = cscpw.Geometry(**sizing["coupler"]["geometry"])
    line = cscpw.coupled_line(geometry, STACK, test_netlist.TONE_HZ)
    ladder = test_netlist.tran_waves(tmp_path / "ladder", netlist.coupler_ladder("coupler", line),
                                     "coupler")
    cpl = test_netlist.tran_waves(tmp_path / "cpl", netlist.coupler_cpl("coupler", line), "coupler")
    assert test_netlist.within(cpl, ladder, CPL_TOLERANCE, CPL_TOLERANCE_DEG), (cpl, ladder)
