# ---------------------------------------------------------------------------
# test_ringdown.py : band of the tank from a ring-down against the .ac
# ---------------------------------------------------------------------------

import json
import math
import pathlib
import re

import numpy as np
import pytest

from nilgai_shift import cli, ngspice, spec
from nilgai_shift.obt import ringdown, tank

LIMITS = pathlib.Path(__file__).resolve().parents[2] / "signoff" / "rtps60.limits.toml"


AC_BENCH = []


@pytest.fixture(scope="module")
def bench(sized_build):
    AC_BENCH[:] = [(sized_build / "benches" / "ringdown_ac.sp").read_text()]
    return (sized_build / "benches" / "ringdown.sp").read_text()


# ---------------------------------------------------------------------------
# Zero crossings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 0.7, 2.0])
def test_a_sine_of_known_frequency(phase):
    time = np.arange(0, 3e-9, 0.5e-12)
    values = np.sin(2 * np.pi * 9.37e9 * time + phase)
    found = ringdown.frequency(time, values, 0.0)
    assert found["frequency_hz"] == pytest.approx(9.37e9, rel=1e-5)
    assert found["periods"] == ringdown.MEASURED


def test_the_count_starts_two_periods_after_the_start():
    time = np.arange(0, 3e-9, 0.25e-12)
    values = np.sin(2 * np.pi * 10e9 * (time - 0.1e-9))
    found = ringdown.frequency(time, values, 0.16e-9, skipped=2, measured=10)
    assert found["from_s"] == pytest.approx(0.2e-9 + 0.2e-9, abs=1e-14)
    assert found["to_s"] == pytest.approx(found["from_s"] + 1e-9, abs=1e-14)


def test_a_decaying_ring_gives_its_damped_frequency():
    time = np.arange(0, 3e-9, 0.5e-12)
    values = np.exp(-time / 0.5e-9) * np.cos(2 * np.pi * 20e9 * time)
    assert ringdown.frequency(time, values, 0.0)["frequency_hz"] == pytest.approx(20e9, rel=1e-5)


def test_a_sample_at_zero_gives_one_crossing():
    time = np.arange(5.0)
    assert ringdown.zero_crossings(time, np.array([-1.0, 0.0, 1.0, 0.0, 1.0])).tolist() == [1.0]


def test_too_few_periods_fail():
    time = np.arange(0, 1e-9, 0.5e-12)
    values = np.sin(2 * np.pi * 10e9 * time)
    with pytest.raises(ringdown.RingdownError, match="needed for 2 periods skipped and 20"):
        ringdown.frequency(time, values, 0.0)


@pytest.mark.parametrize("time, values", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([1.0, -1.0, 1.0, -1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, math.nan, -1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, -1.0])),
])
def test_garbled_waves_fail(time, values):
    with pytest.raises(ringdown.RingdownError):
        ringdown.zero_crossings(time, values)


@pytest.mark.parametrize("ringing, holds", [(1.0199, True), (1.0201, False), (0.9801, True),
                                            (0.9799, False)])
def test_the_comparison_just_within_and_just_past(ringing, holds):
    assert ringdown.compare(ringing * 9e9, 9e9)["holds"] is holds


def test_a_missing_band_cannot_be_compared():
    with pytest.raises(ringdown.RingdownError):
        ringdown.compare(9e9, math.nan)


# ---------------------------------------------------------------------------
# Rendered bench
# ---------------------------------------------------------------------------

def test_the_bench_states_its_kick_and_its_limits(bench, sized_build):
    sizing = json.loads((sized_build / "sizing.json").read_text())
    lines = bench.splitlines()
    assert lines[0].startswith("* ringdown : ") and "do not edit" in lines[1]
    assert "the runner runs it at 0.1 mA and 0.3 mA) with 10 ps edges" in bench
    assert "its first null there" in bench and ".param kick_w=5e-11\n" in bench
    assert "XQ1    col_a  col_b  ce" in bench and "XQpa" not in bench and "Iac" not in bench
    assert re.search(r"^Itail +ce +0 +dc 0\.0003$", bench, re.M)
    control = bench.split(".control")[1]
    assert control.splitlines()[1] == "set num_threads=1"
    assert re.findall(r"^alter vgs dc = (\S+)$", control, re.M) == [
        f"{sizing['load']['code_table'][ringdown.CODE]:g}"]
    assert "tran 5e-13 3e-09 0 5e-13\n" in control and "linearize vd\n" in control
    assert "write ringac.raw y\n" in control
    assert re.search(r"^Ikick +col_b +col_a +dc 0 ac 1 pulse\(0 \{kick_a\} 2e-11 1e-11 1e-11 \{kick_w\} 1\)$",
                     bench, re.M)
    assert "tran " not in AC_BENCH[0].split(".control")[1] and "write ringac.raw y" in AC_BENCH[0]


def test_the_kick_is_set_once(bench):
    assert ".param kick_a=0.003\n" in ringdown.with_kick(bench, 3e-3)
    assert ".param kick_w=4.3e-11\n" in ringdown.with_kick(bench, 3e-3, 43e-12)
    with pytest.raises(ringdown.RingdownError, match="0 '.param kick_w=' lines"):
        ringdown.with_kick(bench.replace(".param kick_w=", "* kick_w="), 3e-3, 43e-12)
    with pytest.raises(ringdown.RingdownError, match="0 '.param kick_a=' lines"):
        ringdown.with_kick(bench.replace(".param kick_a=", "* kick_a="), 3e-3)
    with pytest.raises(ringdown.RingdownError, match="2 '.param kick_a=' lines"):
        ringdown.with_kick(bench + "\n.param kick_a=0.002\n", 3e-3)


def test_the_pulse_nulls_the_next_resonance():
    width = ringdown.null_width(18.9e9)
    assert width + ringdown.KICK.edge_s == pytest.approx(1 / 18.9e9)
    omega = 2 * np.pi * 18.9e9
    total = width + ringdown.KICK.edge_s
    assert abs(np.sinc(18.9e9 * total)) < 1e-12 and omega > 0


@pytest.mark.parametrize("next_hz", [0.0, math.nan, 200e9])
def test_a_pulse_that_cannot_null_the_resonance_fails(next_hz):
    with pytest.raises(ringdown.RingdownError):
        ringdown.null_width(next_hz)


def resonant(frequency, loss_s):
    """Two parallel resonances, near 8 and 18 GHz, with a series one between."""
    omega = 2 * np.pi * frequency
    c_f, l_h = 0.8e-12, 0.4e-9
    branch_l, branch_c = 0.4e-9, 0.25e-12
    return (loss_s + 1j * omega * c_f + 1 / (1j * omega * l_h)
            + 1 / (2.0 + 1j * omega * branch_l + 1 / (1j * omega * branch_c)))


def test_both_resonances_decaying_pass():
    frequency = np.linspace(4e9, 30e9, 1301)
    rows = ringdown.decaying(frequency, resonant(frequency, 1e-3), "tt")
    assert len(rows) == 2 and rows[0]["frequency_hz"] < rows[1]["frequency_hz"]
    assert all(row["real_s"] > 0 for row in rows)


def test_a_growing_next_resonance_refuses_the_ringdown():
    frequency = np.linspace(4e9, 30e9, 1301)
    with pytest.raises(ringdown.RingdownError, match="starts the next resonance up"):
        ringdown.decaying(frequency, resonant(frequency, -20e-3), "tt")


def test_a_slowly_growing_band_alone_is_accepted():
    frequency = np.linspace(4e9, 30e9, 1301)
    admittance = resonant(frequency, 1e-3) - 2.5e-3 * (frequency < 12e9)
    rows = ringdown.decaying(frequency, admittance, "tt")
    assert rows[0]["real_s"] < 0 < rows[1]["real_s"]


# ---------------------------------------------------------------------------
# The sized tank at tt, schematic loads
# ---------------------------------------------------------------------------

def one_code(bench_text, code):
    """The tank bench with the control block of CODE alone."""
    body, control = bench_text.split(".control\n")
    blocks = re.split(r"(?=^alter vgs dc)", control, flags=re.M)
    chosen = [block for block in blocks if block.startswith("alter vgs")][code]
    return f"{body}.control\nset num_threads=1\n{chosen.split('.endc')[0]}.endc\n\n.end\n"


@pytest.fixture(scope="module")
def sized_tank(sized_build, tmp_path_factory):
    corner = spec.corners(LIMITS)[0]
    cell = (sized_build / "cells" / "rtps_load.spice").read_text()
    lines = (sized_build / "models" / "lines_band.spice").read_text()
    text = one_code((sized_build / "benches" / "tank.sp").read_text(), ringdown.CODE)
    folder = tmp_path_factory.mktemp("tank") / "tt"
    output = ngspice.run(folder, tank.DECK, tank.deck(text, corner, cell, lines))
    return corner, cell, lines, folder, output


def test_the_tank_bench_runs_a_code(sized_tank):
    *_, folder, output = sized_tank
    code = ringdown.CODE
    printed = tank.printed(output, "tt", [f"vrf{code}_v", f"vctrl{code}_v"])
    assert 1.17 < printed[f"vrf{code}_v"] < 1.2
    waves = tank.read_sweep(folder / f"tank{code}.raw", ["yt", "yp"], "tt")
    row = tank.code_figures(waves["frequency"], waves["yt"], waves["yp"], "tt")
    assert row["margin"] > 1 and 50 < row["r_tank_ohm"] < 2000


def test_the_ringdown_meets_the_ac_band(sized_tank, bench, tmp_path):
    corner, cell, lines, folder, _ = sized_tank
    found = ringdown.run(tmp_path / "ringdown", AC_BENCH[0], bench, corner, cell, lines)
    assert ringdown.compare(found["frequency_hz"], found["ac_hz"])["holds"], found
    waves = tank.read_sweep(folder / f"tank{ringdown.CODE}.raw", ["yt", "yp"], "tt")
    row = tank.code_figures(waves["frequency"], waves["yt"], waves["yp"], "tt")
    assert found["ac_hz"] == pytest.approx(row["band_hz"], rel=0.05)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def test_the_ringdown_needs_the_extracted_load(sized_build, tmp_path, capsys):
    assert cli.main(["ringdown", "--build", str(sized_build),
                     "--extracted", str(tmp_path / "absent.spice")]) == 2
    assert "absent.spice: cannot read" in capsys.readouterr().err


def test_the_tank_needs_the_extracted_load(sized_build, tmp_path, capsys):
    assert cli.main(["tank", "--build", str(sized_build), "--extracted",
                     str(tmp_path / "absent.spice"), "--signoff", str(tmp_path)]) == 2
    assert "absent.spice: cannot read" in capsys.readouterr().err


def test_the_tank_needs_the_signoff_phases(sized_build, tmp_path, capsys):
    assert cli.main(["tank", "--build", str(sized_build), "--extracted",
                     str(sized_build / "cells" / "rtps_load.spice"), "--signoff",
                     str(tmp_path)]) == 2
    assert "run.log: cannot read" in capsys.readouterr().err
