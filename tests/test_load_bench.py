# ---------------------------------------------------------------------------
# test_load_bench.py : figures of the load bench against known loads
# ---------------------------------------------------------------------------

import copy
import json
import math
import pathlib
import re

import pytest

import ngspice_run
from nilgai_shift import cli, render

DESIGN    = pathlib.Path(__file__).resolve().parents[1] / "design" / "rtps60.toml"
STAND_IN  = """* stand-in: 10 ohm in series with 50 fF, whatever vctrl holds
.subckt rtps_load rf vctrl gnd
R1 rf mid 10
C1 mid gnd 50f
Rc vctrl gnd 1k
.ends rtps_load
"""


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    assert cli.main(["size", str(DESIGN), "--build", str(folder)]) == 0
    return json.loads((folder / "sizing.json").read_text())


def run_bench(folder, sizing, cells_text):
    """Run the rendered load bench on CELLS_TEXT and return its printed figures."""
    files = render.render_all(sizing, "test")
    models = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
              ".lib cornerCAP.lib cap_typ"]
    deck = files["benches/load.sp"].split("\n", 1)
    text = deck[0] + "\n" + "\n".join(models) + "\n" + cells_text + deck[1]
    run = ngspice_run.run(folder, "load.sp", text)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    assert "c_ratio" in figures, run.stdout[-2000:]
    return figures


def test_series_rc_reads_back(tmp_path, sizing):
    figures = run_bench(tmp_path / "rc", sizing, STAND_IN)
    quality = 1 / (2 * math.pi * 60e9 * 10 * 50e-15)
    assert figures["c0_ff"] == pytest.approx(50.0, rel=1e-3)
    assert figures["q15"] == pytest.approx(quality, rel=1e-3)
    assert figures["c_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_extremes_in_both_orders(tmp_path, sizing):
    cells = render.render_all(sizing, "test")["cells/rtps_load.spice"]
    rising = run_bench(tmp_path / "rising", sizing, cells)
    reversed_sizing = copy.deepcopy(sizing)
    reversed_sizing["load"]["code_table"] = sizing["load"]["code_table"][::-1]
    falling = run_bench(tmp_path / "falling", reversed_sizing, cells)
    assert rising["c0_ff"] > rising["c15_ff"]
    assert falling["c0_ff"] < falling["c15_ff"]
    for name in ("cmax_ff", "cmin_ff", "c_ratio", "q_min"):
        assert falling[name] == pytest.approx(rising[name], rel=1e-6)
    values = [rising[f"c{code}_ff"] for code in range(16)]
    assert rising["cmax_ff"] == max(values) and rising["cmin_ff"] == min(values)
    assert rising["q_min"] == min(rising[f"q{code}"] for code in range(16))
