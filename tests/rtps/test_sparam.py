# ---------------------------------------------------------------------------
# test_sparam.py : sparam bench, Touchstone files and the analytic agreement
# ---------------------------------------------------------------------------

import json
import re

import numpy as np
import pytest
import skrf

import ngspice_run

from nilgai_shift import cli, render
from nilgai_shift.rtps import agreement, analysis, touchstone

HZ = 60e9


def two_port(tmp_path, name, s21, s11=0.01, s22=0.02):
    """A Touchstone file of a two-port with S21 and reflections at two frequencies."""
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    s[:, 0, 0], s[:, 1, 1] = s11, s22
    network = skrf.Network(frequency=skrf.Frequency.from_f([HZ, HZ + 1e9], unit="hz"), s=s,
                           z0=50, name=name)
    network.write_touchstone(str(tmp_path / name))
    return tmp_path / f"{name}.s2p"


# ---------------------------------------------------------------------------
# Touchstone files
# ---------------------------------------------------------------------------

def test_touchstone_reads_back(tmp_path):
    network = touchstone.read(two_port(tmp_path, "good", 0.5j))
    assert network.s[0, 1, 0] == pytest.approx(0.5j)


def test_missing_touchstone_is_refused(tmp_path):
    with pytest.raises(touchstone.TouchstoneError, match="no Touchstone"):
        touchstone.read(tmp_path / "absent.s2p")


@pytest.mark.parametrize("text", [
    "# Hz S RI R 50\n60e9 0.1 0.0 0.5 garbled 0.5 0.0 0.1 0.0\n",
    "# Hz S RI R 50\n60e9 0.1 0.0 0.5 0.0 0.5 0.0 0.1 0.0\n",
    "# Hz S RI R 50\n60e9 0.1 0.0 0.5 0.0\n61e9 0.1 0.0 0.5 0.0 0.5\n",
    "# Hz S RI R 50\n60e9 nan 0.0 0.5 0.0 0.5 0.0 0.1 0.0\n61e9 0.1 0.0 0.5 0.0 0.5 0.0 0.1 0.0\n",
])
def test_garbled_or_truncated_touchstone_is_refused(tmp_path, text):
    path = tmp_path / "bad.s2p"
    path.write_text(text)
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.read(path)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.write_all(tmp_path, codes=1)
    assert touchstone.main([str(tmp_path)]) == 1


# ---------------------------------------------------------------------------
# Figures from the Touchstone files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_phase_unwraps_across_180_in_either_order(tmp_path, order):
    phases = [170.0, -175.0, -160.0]
    paths = [two_port(tmp_path, f"code{k}", 0.5 * np.exp(1j * np.radians(phases[k])))
             for k in order]
    assert agreement.figures_from_touchstone(paths, HZ)["phase_range_deg"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_loss_and_least_return_loss_in_either_order(tmp_path, order):
    cases = [dict(s21=0.5, s11=0.05, s22=0.02), dict(s21=0.4, s11=0.01, s22=0.2)]
    paths = [two_port(tmp_path, f"code{k}", **cases[k]) for k in order]
    figures = agreement.figures_from_touchstone(paths, HZ)
    assert figures["il_worst_db"] == pytest.approx(-20 * np.log10(0.4))
    assert figures["rl_worst_db"] == pytest.approx(-20 * np.log10(0.2))
    assert figures["loss_var_db"] == pytest.approx(20 * np.log10(0.5 / 0.4))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_and_smallest_step_in_either_order(tmp_path, order):
    phases = [0.0, 12.0, 15.0, 40.0, 47.0][::order]
    paths = [two_port(tmp_path, f"code{k}", 0.5 * np.exp(1j * np.radians(phase)))
             for k, phase in enumerate(phases)]
    figures = agreement.figures_from_touchstone(paths, HZ)
    assert figures["step_max_deg"] == pytest.approx(25.0)
    assert figures["step_min_deg"] == pytest.approx(3.0)


def test_steps_of_a_hand_case_across_180(tmp_path):
    # -170, 175 and 160 deg unwrap to 190, 175 and 160: steps of 15 deg after 30 deg
    phases = [160.0, -170.0, 175.0, 160.0]
    paths = [two_port(tmp_path, f"code{k}", 0.5 * np.exp(1j * np.radians(phase)))
             for k, phase in enumerate(phases)]
    figures = agreement.figures_from_touchstone(paths, HZ)
    assert figures["step_max_deg"] == pytest.approx(30.0)
    assert figures["step_min_deg"] == pytest.approx(15.0)
    assert figures["phase_range_deg"] == pytest.approx(30.0)


def test_one_code_has_no_step(tmp_path):
    with pytest.raises(analysis.RtpsError, match="no phase step"):
        agreement.figures_from_touchstone([two_port(tmp_path, "code0", 0.5)], HZ)


def test_compare_refuses_unequal_code_counts():
    with pytest.raises(agreement.AgreementError):
        agreement.compare(np.ones(3, dtype=complex), np.ones(4, dtype=complex))


@pytest.mark.parametrize("phase, loss, holds", [(2.99, 0.49, True), (3.01, 0.0, False),
                                                (0.0, 0.51, False)])
def test_compare_just_inside_and_past_its_tolerances(phase, loss, holds):
    simulated = np.array([0.5, 0.5], dtype=complex)
    analytic = np.array([0.5, 0.5 * 10 ** (-loss / 20) * np.exp(1j * np.radians(phase))])
    assert agreement.compare(analytic, simulated)[1]["holds"] is holds


# ---------------------------------------------------------------------------
# Bench and agreement on the sized design
# ---------------------------------------------------------------------------

def test_bench_holds_the_obt_attached_and_off_and_says_so(sized_build):
    text = (sized_build / "benches" / "sparam.sp").read_text()
    netlist = text.split(".control")[0]
    assert text.startswith("* sparam :")
    assert "The OBT is attached and off" in text
    assert text.count("\nsp lin ") == 16
    assert re.search(r"^Xoa +rf_a +col_a +0 +obt_line_a$", netlist, re.M)
    assert re.search(r"^Xob +rf_b +col_b +0 +obt_line_b$", netlist, re.M)
    assert re.search(r"^Xfb +rf_b +fb +0 +feed_stub_b$", netlist, re.M)
    assert re.search(r"^XMea +ea +enb +0 +0 +sg13_lv_nmos w=400u l=0.13u ng=100$", netlist, re.M)
    assert re.search(r"^Venb +enb +0 +dc \{vdd\}$", netlist, re.M)
    assert re.search(r"^Vinr +inr +0 .*portnum 3", netlist, re.M)
    assert "obt_line" not in " ".join(line for line in netlist.splitlines()
                                      if line.startswith(("Xslar", "Xfar", "Xcplr")))
    assert 'echo "obt_off_loss_db = $&omax"' in text


def test_strip_load_deck_holds_both_strips_as_the_bench_does(sized_build):
    sizing = json.loads((sized_build / "sizing.json").read_text())
    names = ("Vgs ", "Bctl ", "Vfeed ", "Venb ") + tuple(
        f"{part}{strip} " for strip in ("a", "b")
        for part in ("Xsl", "Xl", "Xf", "XCf", "XRf", "Xo", "XCe", "XMe", "XRe"))

    def strips(text):
        return sorted(line for line in text.split(".control")[0].splitlines()
                      if line.startswith(names))

    deck = strips(agreement.load_deck(sizing))
    assert len(deck) == len(names)
    assert deck == strips((sized_build / "benches" / "sparam.sp").read_text())
    # the off pair joins col_a and col_b in the bench and is left out here
    assert "npn13G2" not in agreement.load_deck(sizing).split(".control")[0]


def test_the_analytic_takes_each_strip_its_own_load(sized_build):
    sizing = json.loads((sized_build / "sizing.json").read_text())
    one, other = np.full(3, 0.8 * np.exp(0.3j)), np.full(3, 0.7 * np.exp(-0.4j))
    same = agreement.analytic(sizing, {"a": one, "b": one})
    mixed = agreement.analytic(sizing, {"a": one, "b": other})
    swapped = agreement.analytic(sizing, {"a": other, "b": one})
    assert not np.allclose(same, mixed)
    assert not np.allclose(agreement.analytic(sizing, {"a": other, "b": other}), mixed)
    # the modelled coupler is symmetric, so unequal loads give one answer in either order
    assert np.allclose(mixed, swapped, rtol=1e-9)
    # III-11 with an ideal coupler takes the loads' mean
    assert np.allclose(agreement.ideal_analytic(sizing, {"a": one, "b": other}),
                       agreement.ideal_analytic(sizing, {"a": (one + other) / 2,
                                                         "b": (one + other) / 2}))
    with pytest.raises(agreement.AgreementError, match="strips a and b"):
        agreement.analytic(sizing, {"a": one})
    with pytest.raises(agreement.AgreementError, match="3 codes on strip a against 2"):
        agreement.analytic(sizing, {"a": one, "b": other[:2]})


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_control_of_the_bench_follows_the_feed_and_clips_at_0_v(sized_build, tmp_path, vdd):
    """The bench's own control lines on a resistor, at the supply of each corner."""
    text = (sized_build / "benches" / "sparam.sp").read_text()
    sizing = json.loads((sized_build / "sizing.json").read_text())
    table = sizing["load"]["code_table"]
    control = [line for line in text.splitlines() if line.startswith(("Vgs ", "Bctl ", "Vfeed "))]
    assert len(control) == 3
    deck = ["* control of the sparam bench", f".param vdd={vdd}", *control, "R1 vctl 0 1k",
            ".control", "set num_threads=1"]
    for code, vgs in enumerate(table):
        deck += [f"alter vgs dc = {vgs}", "op", "let vc = v(vctl)", f'echo "vctrl{code} = $&vc"']
    deck += [".endc", ".end", ""]
    run = ngspice_run.run(tmp_path / "control", "control.sp", "\n".join(deck))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    given = {int(code): float(value)
             for code, value in re.findall(r"^vctrl(\d+) = (\S+)$", run.stdout, re.M)}
    assert sorted(given) == list(range(len(table)))
    for code, vgs in enumerate(table):
        assert given[code] == pytest.approx(max(vdd - vgs, 0.0), abs=1e-6)


def test_sweep_must_hold_the_design_frequency(sized_build):
    sizing = json.loads((sized_build / "sizing.json").read_text())
    sizing["design"]["frequency_ghz"] = 60.5
    with pytest.raises(ValueError, match="not a point"):
        render.sparam_context(sizing, "x")


def test_analytic_meets_the_bench(sized_build, capsys):
    assert cli.main(["check-analytic", "--build", str(sized_build)]) == 0
    result = json.loads((sized_build / "analytic.json").read_text())
    assert all(row["holds"] for row in result["rows"])
    for name in ("phase_range_deg", "step_max_deg", "step_min_deg"):
        assert result["bench"][name] == pytest.approx(result["touchstone"][name], abs=1e-3)
    assert result["touchstone"]["step_max_deg"] > result["touchstone"]["step_min_deg"] > 0


# The coupler's isolation (14.7 dB) and match leave III-11, which assumes an ideal
# coupler, about 36 deg from the bench at the last code (make check-analytic in the
# make all of 8f555b5). Kept as a listed miss.
@pytest.mark.xfail(strict=True, reason="III-11 with an ideal-coupler form misses by up to 36 deg")
def test_iii_11_meets_the_bench(sized_build):
    cli.main(["check-analytic", "--build", str(sized_build)])
    result = json.loads((sized_build / "analytic.json").read_text())
    assert all(abs(row["phase_change_deg"]) <= agreement.PHASE_TOLERANCE_DEG
               for row in result["ideal_coupler_rows"])


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def test_sparam_plots_need_the_signoff_runs(sized_build, tmp_path, capsys):
    assert cli.main(["plot-sparam", "--build", str(sized_build), "--signoff", str(tmp_path),
                     "--plots", str(tmp_path / "plots")]) == 2
    assert "no Touchstone files" in capsys.readouterr().err


def test_sparam_plots_are_written(sized_build, tmp_path):
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = tmp_path / "spec" / "sparam" / corner
        folder.mkdir(parents=True)
        for code in range(3):
            two_port(folder, f"{touchstone.PREFIX}{code:02d}", 0.5 * np.exp(0.3j * code))
    assert cli.main(["plot-sparam", "--build", str(sized_build), "--signoff", str(tmp_path),
                     "--plots", str(tmp_path / "plots")]) == 0
    assert (tmp_path / "plots" / "sparam_codes.png").stat().st_size > 0
    assert (tmp_path / "plots" / "sparam_smith.png").stat().st_size > 0


@pytest.mark.parametrize("printed, flagged", [
    ({"phase_range_deg": 100.0, "il_worst_db": 6.5}, []),
    ({"phase_range_deg": 100.099, "il_worst_db": 6.5064}, []),
    ({"phase_range_deg": 100.101, "il_worst_db": 6.5}, ["phase_range_deg"]),
    ({"phase_range_deg": 100.0, "il_worst_db": 6.4934}, ["il_worst_db"]),
    ({"phase_range_deg": 100.0}, ["il_worst_db"]),
])
def test_bench_figures_against_the_touchstone_files(printed, flagged):
    again = {"phase_range_deg": 100.0, "il_worst_db": 6.5}
    assert agreement.unlike(printed, again) == flagged


@pytest.mark.parametrize("printed, flagged", [
    ({"step_max_deg": 8.0, "step_min_deg": 5.0049}, []),
    ({"step_max_deg": 8.0, "step_min_deg": 5.0051}, ["step_min_deg"]),
    ({"step_max_deg": 7.9919, "step_min_deg": 5.0}, ["step_max_deg"]),
    ({"step_max_deg": 8.0}, ["step_min_deg"]),
    ({"step_min_deg": 5.0}, ["step_max_deg"]),
])
def test_step_figures_against_the_touchstone_files(printed, flagged):
    assert agreement.unlike(printed, {"step_max_deg": 8.0, "step_min_deg": 5.0}) == flagged


def test_bench_prints_the_steps_and_the_control(sized_build):
    text = (sized_build / "benches" / "sparam.sp").read_text()
    sizing = json.loads((sized_build / "sizing.json").read_text())
    steps = [float(value) for value in re.findall(r"^alter vgs dc = (\S+)$", text, re.M)]
    assert steps == pytest.approx(sizing["load"]["code_table"])
    assert re.search(r"^Bctl +vctl +0 +v = max\(0, min\(\{vdd\}, v\(feed\) - v\(vgs\)\)\)$",
                     text, re.M)
    for name in ("step_max_deg", "step_min_deg", "vfeed_v", "vctrl0_v", "vctrl15_v"):
        assert re.search(rf'^echo "{name} = ', text, re.M)
