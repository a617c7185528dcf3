# ---------------------------------------------------------------------------
# test_stripcap.py : strip-to-shield capacitance from Magic's extraction
# ---------------------------------------------------------------------------

import math
import pathlib

import pytest

from nilgai_shift import magic
from nilgai_shift.lines import cscpw, stack
from nilgai_shift.layout import stripcap

CASES   = pathlib.Path(__file__).parents[1] / "cases" / "stripcap"
SECTION = CASES / "section.tcl"
CELL    = "stripcap_section"

# The drawn section of section.tcl as the model sees it
GEOMETRY = cscpw.Geometry(strip_width=11.46, spacing=5, ground_width=30, gap=37.46,
                          finger_width=0.5, finger_space=0.5, cut="side", cut_width=2,
                          shield="Metal4", length=40)
LENGTH_M = 40e-6

# Magic's strip-to-finger sum over the model's C_S times the length, as measured
MEASURED_RATIO = 0.661


# ---------------------------------------------------------------------------
# Values and capacitor lines
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [
    ("1.23f",   1.23e-15),
    ("4.5e-15", 4.5e-15),
    ("0.3fF",   0.3e-15),
    ("2F",      2e-15),
    ("0.2166p", 0.2166e-12),
    (".5n",     0.5e-9),
    ("1e-3u",   1e-9),
    ("1.5MEG",  1.5e6),
    ("3m",      3e-3),
    ("1200a",   1.2e-15),
    ("7",       7.0),
])
def test_values_take_spice_suffixes(text, farads):
    assert stripcap.value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "f", "1..2f", "--1f", "1.2fx", ""])
def test_garbled_value_raises(text):
    with pytest.raises(stripcap.StripCapError, match="cannot read capacitance"):
        stripcap.value(text)


def test_capacitors_read_continuations_and_comments():
    found = stripcap.capacitors((CASES / "small.spice").read_text())
    assert [capacitor.name for capacitor in found] == [f"C{n}" for n in range(6)] + \
        ["c6"] + [f"C{n}" for n in range(7, 12)]
    continued = found[4]
    assert (continued.first, continued.second) == ("s2", "a_30_20#")
    assert continued.value == pytest.approx(1.2e-15)
    assert found[1].value == pytest.approx(0.5e-15)
    assert found[7].value == pytest.approx(2e-15)


@pytest.mark.parametrize("line", [
    "C9 s1 a_1_2# one.5f",
    "C9 s1 1f",
    "C9 s1 a_1_2# 1f m=2",
    "C9 s1 a_1_2# cap_model",
])
def test_garbled_capacitor_line_raises(line):
    text = "* deck\nC0 s1 a_1_2# 1f\n" + line + "\n.end\n"
    with pytest.raises(stripcap.StripCapError, match="line 3"):
        stripcap.capacitors(text)


def test_continuation_with_nothing_before_raises():
    with pytest.raises(stripcap.StripCapError, match="continuation"):
        stripcap.capacitors("+ s1 a_1_2# 1f\n")


def test_couplings_add_both_orders():
    pairs = stripcap.couplings((CASES / "small.spice").read_text())
    assert pairs[("a_10_20#", "s1")] == pytest.approx(2.0e-15)
    assert pairs[("s1", "sub")] == pytest.approx(1e-15)


# ---------------------------------------------------------------------------
# Strip to shield
# ---------------------------------------------------------------------------

def test_strip_shield_sums_only_floating_nets():
    result = stripcap.strip_shield((CASES / "small.spice").read_text())
    assert result["floating_nets"] == 2
    first, second = result["strips"]["s1"], result["strips"]["s2"]
    assert first["floating"] == pytest.approx(2.7e-15)
    assert second["floating"] == pytest.approx(5.7e-15)
    assert (first["floating_nets"], second["floating_nets"]) == (2, 2)
    assert first["fixed"] == pytest.approx(3e-15)
    assert first["to_fixed"]["sub"] == pytest.approx(1e-15)
    assert second["to_fixed"] == pytest.approx({"gnd": 2e-15, "sub": 0.0})
    assert first["other_strip"] == second["other_strip"] == pytest.approx(3e-15)


def test_missing_strip_raises():
    with pytest.raises(stripcap.StripCapError, match="s3"):
        stripcap.strip_shield((CASES / "small.spice").read_text(), strips=("s1", "s3"))


def test_no_floating_net_raises():
    text = "* deck\nC0 s1 s2 1f\nC1 s1 gnd 2f\nC2 s2 sub 1f\n.end\n"
    with pytest.raises(stripcap.StripCapError, match="no floating net"):
        stripcap.strip_shield(text)


def test_strip_without_finger_raises():
    text = "* deck\nC0 s1 a_1_2# 1f\nC1 s2 gnd 2f\n.end\n"
    with pytest.raises(stripcap.StripCapError, match="s2 couples to no floating net"):
        stripcap.strip_shield(text)


def test_unnamed_net_is_not_taken_for_a_finger():
    text = "* deck\nC0 s1 a_1_2# 1f\nC1 s2 a_1_2# 1f\nC2 s1 vdd 5f\n.end\n"
    with pytest.raises(stripcap.StripCapError, match="vdd"):
        stripcap.strip_shield(text)


def test_strip_named_fixed_raises():
    with pytest.raises(stripcap.StripCapError, match="both strip and fixed"):
        stripcap.strip_shield((CASES / "small.spice").read_text(), fixed=("s2",))


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

MODEL_F_PER_M = 3.5e-10


def extracted_for(change: float) -> float:
    return MODEL_F_PER_M * LENGTH_M / (1 + change)


def test_compare_holds_at_the_measured_ratio():
    extracted = MEASURED_RATIO * MODEL_F_PER_M * LENGTH_M
    row = stripcap.compare(extracted, MODEL_F_PER_M, LENGTH_M)
    assert row["holds"]
    assert row["change"] == pytest.approx(1 / MEASURED_RATIO - 1)
    assert row["model"] == pytest.approx(MODEL_F_PER_M * LENGTH_M)
    assert row["tolerance"] == list(stripcap.STRIP_SHIELD_TOLERANCE)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_compare_fails_at_a_model_off_by_two(factor):
    extracted = MEASURED_RATIO * MODEL_F_PER_M * LENGTH_M
    assert not stripcap.compare(extracted, factor * MODEL_F_PER_M, LENGTH_M)["holds"]


@pytest.mark.parametrize("bound", [0, 1])
def test_compare_edges_of_the_band(bound):
    edge = stripcap.STRIP_SHIELD_TOLERANCE[bound]
    past = edge + (1e-3 if bound else -1e-3)
    inside = edge - (1e-3 if bound else -1e-3)
    assert stripcap.compare(extracted_for(inside), MODEL_F_PER_M, LENGTH_M)["holds"]
    assert not stripcap.compare(extracted_for(past), MODEL_F_PER_M, LENGTH_M)["holds"]


@pytest.mark.parametrize("extracted", [0.0, -1e-15, math.nan, math.inf])
def test_compare_rejects_a_value_that_is_no_capacitance(extracted):
    with pytest.raises(stripcap.StripCapError, match="extracted"):
        stripcap.compare(extracted, MODEL_F_PER_M, LENGTH_M)


@pytest.mark.parametrize("tolerance", [0.3, (0.5, 0.2), ("low", 0.8)])
def test_compare_rejects_a_tolerance_that_is_no_band(tolerance):
    with pytest.raises(stripcap.StripCapError, match="tolerance"):
        stripcap.compare(1e-14, MODEL_F_PER_M, LENGTH_M, tolerance)


# ---------------------------------------------------------------------------
# Extraction script
# ---------------------------------------------------------------------------

def test_script_extracts_with_coupling_and_no_threshold():
    lines = stripcap.script(pathlib.Path("/tmp/a b/x.gds"), "top", "top.spice").splitlines()
    assert lines[1] == "gds read {/tmp/a b/x.gds}"
    order = ["load {top}", f"extract style {stripcap.STYLE}", "extract do coupling",
             "extract all", "ext2spice cthresh 0", "ext2spice -o {top.spice}"]
    assert [lines.index(line) for line in order] == sorted(lines.index(line) for line in order)
    assert lines[-2:] == ['puts "NILGAI DONE"', "quit -noprompt"]


def test_extract_without_gds_raises(tmp_path):
    with pytest.raises(stripcap.StripCapError, match="no such GDS"):
        stripcap.extract(tmp_path / "absent.gds", CELL, tmp_path / "run")


# ---------------------------------------------------------------------------
# Magic on the drawn section
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def section(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stripcap")
    magic.run(SECTION, stripcap.KIT, folder)
    return folder / f"{CELL}.gds"


def test_extracted_section_matches_the_model(section):
    text = stripcap.extract(section, CELL, section.parent / "run")
    result = stripcap.strip_shield(text)
    assert result["floating_nets"] == 3 * 40

    model = cscpw.shunt_network(GEOMETRY, stack.load()).strip_shield
    for strip in ("s1", "s2"):
        entry = result["strips"][strip]
        assert entry["floating_nets"] == 40
        row = stripcap.compare(entry["floating"], model, LENGTH_M)
        assert row["holds"], row
        assert row["extracted"] / row["model"] == pytest.approx(MEASURED_RATIO, rel=0.05)
        for factor in (2.0, 0.5):
            assert not stripcap.compare(entry["floating"], factor * model, LENGTH_M)["holds"]


def test_extract_of_an_absent_cell_fails(section):
    with pytest.raises(magic.MagicError, match="NILGAI NO CELL nocell"):
        stripcap.extract(section, "nocell", section.parent / "absent")
