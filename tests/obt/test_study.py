# ---------------------------------------------------------------------------
# test_study.py : candidates of the tank study and their figures
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nilgai_shift.lines import stack
from nilgai_shift.obt import study, tank

CODES = 4

# ---------------------------------------------------------------------------
# Variants of the sizing
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def beol():
    return stack.load("ihp-sg13g2"), stack.rules("ihp-sg13g2")


def sizing() -> dict:
    return {"design": {"frequency_ghz": 60.0},
            "lines": {"obt_line": {"width_um": 2.15, "length_deg": 91.0}},
            "obt": {"tail_current_ma": 2.0,
                    "far_end": {"switch_width_um": 400.0, "switch_fingers": 100}}}


def test_the_described_candidate_is_the_sizing_itself(beol):
    original = sizing()
    assert study.variant(original, study.Candidate("same", "as sized"), *beol) == original


def test_a_line_is_sized_again_and_the_original_kept(beol):
    original = sizing()
    changed = study.variant(original, study.Candidate("line", "", line=(75.0, 85.0)), *beol)
    line = changed["lines"]["obt_line"]
    assert line["length_deg"] == 85.0 and line["impedance_ohm"] == pytest.approx(75.0, abs=0.5)
    assert line["per_unit_length"]["length_m"] == pytest.approx(line["length_um"] * 1e-6)
    assert original["lines"]["obt_line"] == {"width_um": 2.15, "length_deg": 91.0}


def test_far_end_changes_none_and_tail(beol):
    changed = study.variant(sizing(), study.Candidate(
        "narrow", "", far_end={"switch_width_um": 80.0, "switch_fingers": 20}, tail_ma=1.5,
        emitters=2), *beol)
    assert changed["obt"]["emitters"] == 2
    assert changed["obt"]["far_end"] == {"switch_width_um": 80.0, "switch_fingers": 20}
    assert changed["obt"]["tail_current_ma"] == 1.5
    assert study.variant(sizing(), study.Candidate("open", "", far_end="none"),
                         *beol)["obt"]["far_end"] is None


@pytest.mark.parametrize("far_end, message", [
    ({"switch_length": 0.2}, "far end has no switch_length"),
    ("shorted",              "far end 'shorted' is not"),
])
def test_a_garbled_far_end_fails(beol, far_end, message):
    with pytest.raises(study.StudyError, match=message):
        study.variant(sizing(), study.Candidate("bad", "", far_end=far_end), *beol)


def test_the_candidates_are_named_once_and_the_description_comes_first():
    names = [candidate.name for candidate in study.CANDIDATES]
    assert names[0] == "chosen" and len(set(names)) == len(names)

# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------


def printed(codes=CODES, drop=None, garble=None) -> str:
    lines = ["phase_range_deg = 105.5", "il_worst_db = 6.69", "obt_off_loss_db = 0.44",
             "obt_off_zr_ohm = 1100", "obt_off_zi_ohm = 420"]
    for code in range(codes):
        lines.append(f"phase{code}_deg = {80 + 7 * code}")
        lines.append(f"phase_ref{code}_raw_deg = {170 + 7 * code - (360 if code >= 2 else 0)}")
        lines.append(f"loss_ref{code}_db = {6.0 + 0.1 * code}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if garble:
        lines = [f"{garble} = nan" if line.startswith(garble) else line for line in lines]
    return "\n".join(lines) + "\n"


def test_the_sparam_figures_are_read_and_the_reference_unwrapped():
    found = study.sparam_figures(printed(), "here", CODES)
    assert found["phase_deg"] == [80, 87, 94, 101]
    assert found["phase_ref_deg"] == pytest.approx([170, 177, 184, 191])
    assert found["obt_off_loss_db"] == 0.44
    reference = study.reference_rows(found)
    assert reference["phase_range_deg"] == pytest.approx(21.0)
    assert reference["il_worst_db"] == pytest.approx(6.3) and reference["obt_off_loss_db"] == 0.0


@pytest.mark.parametrize("drop, garble, message", [
    ("phase2_deg",         None,                "no phase2_deg"),
    ("phase_ref3_raw_deg", None,                "no phase_ref3_raw_deg"),
    ("obt_off_loss_db",    None,                "printed no obt_off_loss_db"),
    (None,                 "phase1_deg",        "phase1_deg = 'nan' is not a number"),
])
def test_a_missing_or_garbled_sparam_figure_fails(drop, garble, message):
    with pytest.raises((study.StudyError, tank.TankError), match=message):
        study.sparam_figures(printed(drop=drop, garble=garble), "here", CODES)

# ---------------------------------------------------------------------------
# The bare tank and the record
# ---------------------------------------------------------------------------


def parallel_tank(frequency, centre_hz, r_ohm=300.0, l_h=1e-9):
    omega = 2 * math.pi * frequency
    c_f = 1 / ((2 * math.pi * centre_hz) ** 2 * l_h)
    return 1 / r_ohm + 1j * omega * c_f + 1 / (1j * omega * l_h)


def test_the_bare_band_comes_from_y_tank_alone():
    frequency = np.linspace(4e9, 30e9, 1301)
    waves = [{"frequency": frequency, "yt": parallel_tank(frequency, centre)}
             for centre in (8e9, 8.5e9)]
    rows = [{"code": 0, "band_hz": 1.0, "margin": 3.0}, {"code": 1, "band_hz": 1.0, "margin": 3.0}]
    bare = study.bare_bands(rows, waves, "here")
    assert [row["band_hz"] for row in bare] == pytest.approx([8e9, 8.5e9], rel=1e-4)
    assert [row["r_tank_ohm"] for row in bare] == pytest.approx([300.0, 300.0], rel=1e-3)
    assert all(math.isnan(row["margin"]) for row in bare)


def test_a_bare_tank_without_a_band_fails():
    frequency = np.linspace(4e9, 30e9, 1301)
    waves = [{"frequency": frequency, "yt": parallel_tank(frequency, 40e9)}]
    with pytest.raises(study.StudyError, match="code 0: no parallel resonance"):
        study.bare_bands([{"code": 0}], waves, "here")


def corner_entry(bands, margins):
    return {"codes": [{"code": code, "band_hz": value, "r_tank_ohm": 200 + 10 * code,
                       "margin": margin}
                      for code, (value, margin) in enumerate(zip(bands, margins))]}


def sparam_entry(phases):
    return {"phase_range_deg": 100.0, "il_worst_db": 6.7, "obt_off_loss_db": 0.4,
            "obt_off_zr_ohm": 1000.0, "obt_off_zi_ohm": 0.0, "phase_deg": phases,
            "phase_ref_deg": phases, "loss_ref_db": [6.0] * len(phases)}


@pytest.mark.parametrize("order", [[3.0, 2.5, 2.7, 4.0], [4.0, 2.7, 2.5, 3.0]])
def test_the_record_takes_the_least_margin_in_either_order(order):
    bands = [8.0e9, 8.2e9, 8.4e9, 8.6e9]
    phases = [80.0, 90.0, 100.0, 110.0]
    record = study.judged(study.CANDIDATES[0], {"tt": sparam_entry(phases),
                                                 "ss_hot": sparam_entry(phases)},
                          {"tt": corner_entry(bands, order), "ss_hot": corner_entry(bands, order)},
                          "tt")
    hot = record["corners"]["ss_hot"]
    assert hot["margin_min"] == 2.5
    assert hot["residual_deg_rms"] == pytest.approx(0.0, abs=1e-9)
    assert hot["r_tank_ohm"] == [200, 230] and hot["band_hz"] == [8.0e9, 8.6e9]
    assert record["tt_map"] == {"monotonic": True}
