# ---------------------------------------------------------------------------
# test_crossings.py : crossing corners of the sparam bench
# ---------------------------------------------------------------------------

import json
import pathlib
import re

import pytest

from nilgai_shift import cli, ngspice
from nilgai_shift.rtps import crossings, touchstone

ROOT   = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rtps60.limits.toml"
BENCH  = "* tiny bench\n.param vdd=1.2\nVfeed feed 0 dc {vdd}\n.end\n"


def printed(drop=None, codes=2, **changed):
    values = {"phase_range_deg": 93.1, "il_worst_db": 6.72, "rl_worst_db": 18.0,
              "loss_var_db": 3.1, "step_max_deg": 8.0, "step_min_deg": 5.4, "vfeed_v": 1.08,
              **{f"vctrl{code}_v": 0.1 * code for code in range(codes)},
              **{f"phase{code}_deg": 80.0 + 7 * code for code in range(codes)},
              "obt_off_loss_db": 0.42}
    values.update(changed)
    lines = ["Doing analysis at TEMP = 85.000000"]
    lines += [f"{name} = {value}" for name, value in values.items() if name != drop]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def test_the_table_holds_the_five_crossings():
    found = {entry.corner.name: entry.corner for entry in crossings.CROSSINGS}
    assert found == {
        "ss_hot_bcs":  ngspice.Corner("ss_hot_bcs",  "ss", 1.08,  85, "bcs", "bcs", "wcs"),
        "tt_hot":      ngspice.Corner("tt_hot",      "tt", 1.08,  85, "typ", "typ", "typ"),
        "ff_hot":      ngspice.Corner("ff_hot",      "ff", 1.08,  85, "bcs", "bcs", "bcs"),
        "ss_cold":     ngspice.Corner("ss_cold",     "ss", 1.08, -40, "wcs", "wcs", "wcs"),
        "ff_cold_wcs": ngspice.Corner("ff_cold_wcs", "ff", 1.32, -40, "wcs", "wcs", "bcs"),
    }
    assert all(len(entry.reason) > 20 for entry in crossings.CROSSINGS)


def test_no_crossing_is_a_corner_of_the_signoff_files():
    for path in (LIMITS, ROOT / "signoff" / "rtps60.toml"):
        text = path.read_text()
        for entry in crossings.CROSSINGS:
            assert not re.search(rf"\b{entry.corner.name}\b", text), (path, entry.corner.name)


@pytest.mark.parametrize("entry", crossings.CROSSINGS, ids=lambda entry: entry.corner.name)
def test_every_crossing_renders_sections_the_kit_holds(entry):
    header = entry.corner.header()
    assert f".lib cornerMOSlv.lib mos_{entry.corner.process}\n" in header
    assert f".lib cornerRES.lib res_{entry.corner.res}\n" in header
    assert f".lib cornerCAP.lib cap_{entry.corner.cap}\n" in header
    assert f".lib cornerHBT.lib hbt_{entry.corner.hbt}\n" in header
    assert f".temp {entry.corner.temp:g}\n" in header
    assert crossings.missing_sections(entry.corner) == []


def test_a_section_the_kit_lacks_is_named():
    corner = ngspice.Corner("made", "ss", 1.08, 85, res="nokit", cap="bcs")
    assert crossings.missing_sections(corner) == ["cornerRES.lib res_nokit"]


def test_an_hbt_section_the_kit_lacks_is_named():
    corner = ngspice.Corner("made", "ss", 1.08, 85, res="wcs", cap="wcs", hbt="nokit")
    assert crossings.missing_sections(corner) == ["cornerHBT.lib hbt_nokit"]


def test_a_kit_without_model_files_fails():
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.missing_sections(crossings.CROSSINGS[0].corner, kit="nokit")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_the_deck_runs_at_the_crossings_own_supply():
    corner = crossings.CROSSINGS[3].corner
    text = crossings.deck(BENCH, corner, ".subckt cell a\n.ends\n", "* lines\n")
    assert text.startswith("* tiny bench\n.lib cornerMOSlv.lib mos_ss\n")
    assert re.findall(r"^\.param vdd=(\S+)$", text, re.M) == ["1.08"]
    assert "Vfeed feed 0 dc {vdd}" in text


@pytest.mark.parametrize("bench, cell", [
    ("* no supply\nVfeed feed 0 dc 1.2\n.end\n", ""),
    (BENCH + ".param vdd=1.3\n", ""),
    (BENCH, ".param vdd=1.2\n"),
    (BENCH, ".PARAM x=1 VDD=1.2\n"),
])
def test_a_deck_without_exactly_one_supply_fails(bench, cell):
    with pytest.raises(crossings.CrossingError, match="vdd"):
        crossings.deck(bench, crossings.CROSSINGS[0].corner, cell, "")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_every_figure_is_read():
    found = crossings.figures(printed(), "run", codes=2)
    assert found["phase_range_deg"] == 93.1 and found["vctrl1_v"] == pytest.approx(0.1)


@pytest.mark.parametrize("name", [*crossings.FIGURES, "vfeed_v", "vctrl1_v", "phase1_deg",
                                  "obt_off_loss_db"])
def test_a_missing_figure_fails(name):
    with pytest.raises(crossings.CrossingError, match=f"printed no {name}"):
        crossings.figures(printed(drop=name), "run", codes=2)


@pytest.mark.parametrize("value", ["9.31e+0x", "nan", "inf", "$&prange", "-"])
def test_a_garbled_number_fails(value):
    with pytest.raises(crossings.CrossingError, match="is not a number"):
        crossings.figures(printed(il_worst_db=value), "run", codes=2)


def test_a_figure_printed_twice_fails():
    with pytest.raises(crossings.CrossingError, match="printed twice"):
        crossings.figures(printed() + "il_worst_db = 6.9\n", "run", codes=2)


@pytest.mark.parametrize("feed", [1.2, 1.08015, 1.07985])
def test_a_feed_node_off_the_crossings_supply_fails(tmp_path, feed):
    crossing = crossings.CROSSINGS[1]
    with pytest.raises(crossings.CrossingError, match="feed node"):
        crossings.outcome(crossing, tmp_path, printed(vfeed_v=feed), 2, 60e9)


# Within the tolerance the feed passes, and the missing raw files stop the run next.
@pytest.mark.parametrize("feed", [1.08005, 1.07995])
def test_a_feed_node_within_its_tolerance_passes_on(tmp_path, feed):
    with pytest.raises(touchstone.TouchstoneError, match="no raw file"):
        crossings.outcome(crossings.CROSSINGS[1], tmp_path, printed(vfeed_v=feed), 2, 60e9)


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

def test_the_bounds_come_from_the_specification():
    assert crossings.limits(LIMITS) == {"phase_range_deg": 90, "il_worst_db": 8,
                                        "rl_worst_db": 10, "loss_var_db": 3}


@pytest.mark.parametrize("name, value, holds", [
    ("phase_range_deg", 90.01, True), ("phase_range_deg", 89.99, False),
    ("il_worst_db", 7.99, True), ("il_worst_db", 8.01, False),
    ("rl_worst_db", 10.01, True), ("rl_worst_db", 9.99, False),
    ("loss_var_db", 2.99, True), ("loss_var_db", 3.01, False),
])
def test_each_bound_just_within_and_just_past(name, value, holds):
    figures = {"phase_range_deg": 95.0, "il_worst_db": 7.0, "rl_worst_db": 15.0,
               "loss_var_db": 2.0, name: value}
    verdicts = crossings.judge(figures, crossings.limits(LIMITS))
    assert verdicts[name] is holds
    assert all(verdict for other, verdict in verdicts.items() if other != name)


def test_a_figure_missing_from_the_judgement_fails():
    with pytest.raises(crossings.CrossingError, match="no loss_var_db"):
        crossings.judge({"phase_range_deg": 95.0, "il_worst_db": 7.0, "rl_worst_db": 15.0},
                        crossings.limits(LIMITS))


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_the_record_keeps_the_order_of_the_table(order):
    names = [entry.corner.name for entry in crossings.CROSSINGS][::order]
    text = crossings.record([{"name": name} for name in names], {"run_on": "a day"})
    assert [entry["name"] for entry in json.loads(text)["crossings"]] == names


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_an_ngspice_failure_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        crossings.run(tmp_path, crossings.CROSSINGS[:1], BENCH, "X1 a b nosuchcell\n", "", 2, 60e9)


def test_the_bench_runs_at_a_crossing_on_the_sized_design(sized_build, tmp_path):
    sizing = json.loads((sized_build / "sizing.json").read_text())
    table = sizing["load"]["code_table"]
    bench, cell, lines = [(sized_build / name).read_text() for name in
                          ("benches/sparam.sp", "cells/rtps_load.spice", "models/lines.spice")]
    results = crossings.run(tmp_path, crossings.CROSSINGS[3:4], bench, cell, lines, len(table),
                            60e9)
    assert [result["name"] for result in results] == ["ss_cold"]
    assert results[0]["vfeed_v"] == pytest.approx(1.08, abs=1e-4)
    assert results[0]["vctrl_v"] == pytest.approx([max(0.0, 1.08 - vgs) for vgs in table], abs=1e-4)
    assert set(results[0]["figures"]) == set(crossings.FIGURES)
    assert ".temp -40" in (tmp_path / "ss_cold" / "sparam.sp").read_text()


def test_crossings_without_the_extracted_netlist_fail(sized_build, tmp_path, capsys):
    assert cli.main(["crossings", "--build", str(sized_build),
                     "--extracted", str(tmp_path / "absent.spice")]) == 2
    assert "run make check-load first" in capsys.readouterr().err


def test_crossings_without_the_bench_fail(sized_build, tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    (build / "sizing.json").write_text((sized_build / "sizing.json").read_text())
    netlist = tmp_path / "rtps_load.spice"
    netlist.write_text((sized_build / "cells" / "rtps_load.spice").read_text())
    assert cli.main(["crossings", "--build", str(build), "--extracted", str(netlist)]) == 2
    assert "sparam.sp: cannot read" in capsys.readouterr().err


def test_report_without_a_run_fails(tmp_path, capsys):
    assert cli.main(["report-crossings", "--build", str(tmp_path),
                     "--out", str(tmp_path / "out.rst")]) == 2
    assert "run nilgai-shift crossings" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()
