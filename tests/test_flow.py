# ---------------------------------------------------------------------------
# test_flow.py : size and render steps of the command line
# ---------------------------------------------------------------------------

import dataclasses
import json
import os
import pathlib
import re
import shutil

import pytest

from nilgai_shift import cli, description, spec
from nilgai_shift.load import study

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "rtps60.toml"
LIMITS = ROOT / "signoff" / "rtps60.limits.toml"


@pytest.fixture
def build(sized_build, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(sized_build, folder, ignore=shutil.ignore_patterns("runs"))
    return folder


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def test_schematic_has_every_varactor_in_rf_form(build):
    sizing = json.loads((build / "sizing.json").read_text())
    varactor = sizing["load"]["varactor"]
    text = (build / "cells" / "rtps_load.spice").read_text()
    devices = re.findall(r"^XM\d+ ctl rf ctl gnd sg13_lv_nmos (.*)$", text, re.M)
    assert len(devices) == varactor["instances"]
    width = varactor["finger_width_um"] * varactor["fingers_per_instance"]
    for words in devices:
        assert "rfmode=1" in words.split()
        assert f"ng={varactor['fingers_per_instance']}" in words.split()
        assert f"w={width:g}u" in words.split()


def test_schematic_ports_and_bias(build):
    text = (build / "cells" / "rtps_load.spice").read_text()
    assert re.search(r"^\.subckt rtps_load rf vctrl gnd$", text, re.M)
    assert re.search(r"^XR1 vctrl ctl gnd rppd .*b=0", text, re.M)
    assert re.search(r"^XC1 ctl gnd cap_cmim ", text, re.M)


def test_bench_steps_through_the_code_table(build):
    sizing = json.loads((build / "sizing.json").read_text())
    text = (build / "benches" / "load.sp").read_text()
    steps = [float(value) for value in re.findall(r"^alter vgs dc = (\S+)$", text, re.M)]
    assert steps == pytest.approx(sizing["load"]["code_table"])
    assert re.search(r"^Bctl +ctl +0 +v = max\(0, min\(\{vdd\}, v\(feed\) - v\(vgs\)\)\)$",
                     text, re.M)
    assert len(re.findall(r"^ac lin 1 6e\+10 6e\+10$", text, re.M)) == 16
    for name in ("c_ratio", "q_min", "c0_ff", "q15", "phase15_deg", "loss0_db",
                 "phase_range_deg", "load_loss_db", "il_estimate_db", "fom"):
        assert re.search(rf'^echo "{name} = ', text, re.M)


def test_code_table_holds_v_gs_from_the_top(build):
    sizing = json.loads((build / "sizing.json").read_text())
    table = sizing["load"]["code_table"]
    assert len(table) == 16 and table[0] == pytest.approx(1.2) and table[-1] == pytest.approx(0.0)
    assert all(later < earlier for earlier, later in zip(table, table[1:]))


def test_code_table_is_made_behind_the_sized_line(build):
    sizing = json.loads((build / "sizing.json").read_text())
    curves = json.loads((build / "load_curves.json").read_text())
    sized = study.sized_line(sizing["lines"]["series_line"], 60e9)
    assert curves["line"]["impedance_ohm"] == pytest.approx(sized["impedance_ohm"])
    assert curves["line"]["quality"] == pytest.approx(sized["quality"])
    assert sizing["estimate"]["impedance_ohm"] == pytest.approx(sized["impedance_ohm"])
    # the sized strip, not the description's target
    assert sized["impedance_ohm"] != sizing["load"]["series_line"]["impedance_ohm"]
    text = (build / "benches" / "load.sp").read_text()
    per_metre = sizing["lines"]["series_line"]["per_unit_length"]
    model = re.search(r"^\.model series_line ltra r=(\S+) l=(\S+) g=0 c=(\S+) len=1$", text, re.M)
    length = per_metre["length_m"]
    assert float(model[1]) == pytest.approx(per_metre["resistance"] * length, rel=1e-5)
    assert float(model[3]) == pytest.approx(per_metre["capacitance"] * length, rel=1e-5)


def test_characterisation_refers_the_control_to_the_feed(sized_build):
    # V_GS from 0 to 1.2 V in 10 mV steps, on a feed of 1.08 V at ss_hot
    controls = []
    for deck in sorted((sized_build / "runs" / "size" / "ss_hot").glob("part*/sweep.sp")):
        text = deck.read_text()
        assert "V(feed) less its V_GS, clipped at 0 V and at the supply (1.08 V)" in text
        controls += [float(value) for value in re.findall(r"^Vc\d+ c\d+ 0 dc (\S+)$", text, re.M)]
    assert len(controls) == 121
    assert controls[0] == pytest.approx(1.08) and controls[50] == pytest.approx(0.58)
    assert controls[-14] == pytest.approx(0.01) and controls[-13:] == [0.0] * 13


# ---------------------------------------------------------------------------
# Failed steps
# ---------------------------------------------------------------------------

def test_bad_description_leaves_build_untouched(build, tmp_path, capsys):
    before = {path: path.read_bytes() for path in build.rglob("*") if path.is_file()}
    bad = tmp_path / "bad.toml"
    bad.write_text(re.sub(r"^finger_width_um *= .*$", "finger_width_um = 12.0",
                          DESIGN.read_text(), flags=re.M))
    assert cli.main(["size", str(bad), "--build", str(build)]) == 2
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1
    assert "load.varactor.finger_width_um" in message and str(bad) in message
    after = {path: path.read_bytes() for path in build.rglob("*") if path.is_file()}
    assert after == before


def test_render_without_sizing_fails(tmp_path, capsys):
    assert cli.main(["render", "--build", str(tmp_path / "empty")]) == 2
    assert "run nilgai-shift size first" in capsys.readouterr().err


def test_render_with_garbled_sizing_fails(tmp_path, capsys):
    folder = tmp_path / "garbled"
    folder.mkdir()
    (folder / "sizing.json").write_text("{ not json")
    assert cli.main(["render", "--build", str(folder)]) == 2
    assert "garbled" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Extracted against schematic
# ---------------------------------------------------------------------------

def test_compare_load_passes_on_the_schematic_itself(build, capsys):
    schematic = build / "cells" / "rtps_load.spice"
    assert cli.main(["compare-load", "--build", str(build), "--extracted", str(schematic)]) == 0
    out = capsys.readouterr().out
    assert "c0_ff" in out and "c15_ff" in out and "FAILS" not in out
    record = json.loads((build / "compare_load.json").read_text())
    assert record["codes"] == [0, 15]
    assert all(row["holds"] and row["change"] == 0 for row in record["rows"])


def test_compare_load_fails_on_a_load_of_half_the_capacitance(build, tmp_path, capsys):
    text = (build / "cells" / "rtps_load.spice").read_text()
    count = len(re.findall(r"^XM\d+ ", text, re.M))
    # keep every other varactor: half the capacitance
    kept = [line for line in text.splitlines()
            if not re.match(r"^XM(\d+) ", line) or int(re.match(r"^XM(\d+) ", line)[1]) % 2]
    half = tmp_path / "half.spice"
    half.write_text("\n".join(kept) + "\n")
    assert len(re.findall(r"^XM\d+ ", half.read_text(), re.M)) == count // 2
    assert cli.main(["compare-load", "--build", str(build), "--extracted", str(half)]) == 2
    captured = capsys.readouterr()
    assert "FAILS" in captured.out and "outside the tolerance" in captured.err


def test_compare_load_without_extracted_netlist_fails(build, tmp_path, capsys):
    assert cli.main(["compare-load", "--build", str(build),
                     "--extracted", str(tmp_path / "absent.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Loss split
# ---------------------------------------------------------------------------

def with_wires(schematic: str) -> str:
    """The schematic with 18 ohm of gate wire and two 9 ohm channel wires on each
    varactor, and 5 fF from rf to gnd, in the form of Magic's rc extraction."""
    lines = []
    for line in schematic.splitlines():
        match = re.match(r"^XM(\d+) ctl rf ctl gnd (.*)$", line)
        if not match:
            lines.append(line)
            continue
        index = match[1]
        lines += [f"XM{index} ctl_d{index} rf_g{index} ctl_s{index} gnd {match[2]}",
                  f"Rw{index}g rf rf_g{index} 18", f"Rw{index}d ctl ctl_d{index} 9",
                  f"Rw{index}s ctl_s{index} ctl 9"]
    return "\n".join(lines).replace(".ends", "Cw0 rf gnd 5e-15\n.ends") + "\n"


def split_inputs(build, tmp_path, text):
    gds = tmp_path / "rtps_load.gds"
    gds.write_text("")
    extracted = tmp_path / "rtps_load.spice"
    extracted.write_text(text)
    os.utime(gds, (extracted.stat().st_mtime - 10,) * 2)
    return ["loss-split", "--build", str(build), "--extracted", str(extracted),
            "--gds", str(gds)]


@pytest.fixture(scope="module")
def wired_split(sized_build, tmp_path_factory):
    """The loss split of the schematic with wires, run once for the module."""
    folder = tmp_path_factory.mktemp("split")
    build = folder / "build"
    shutil.copytree(sized_build, build, ignore=shutil.ignore_patterns("runs"))
    schematic = (build / "cells" / "rtps_load.spice").read_text()
    status = cli.main(split_inputs(build, folder, with_wires(schematic)))
    return status, json.loads((build / "loss_split.json").read_text()) if status == 0 else None


def test_loss_split_finds_the_wires_it_was_given(wired_split, sized_build):
    status, record = wired_split
    assert status == 0
    schematic = (sized_build / "cells" / "rtps_load.spice").read_text()
    count = len(re.findall(r"^XM\d+ ", schematic, re.M))
    assert record["counts"]["varactors"] == count
    model = record["model_gate"]
    assert model["array_ohm"] == pytest.approx(model["per_instance_ohm"]["total"] / count)
    for corner in ("tt", "ss_hot", "ff_cold"):
        entry = record["corners"][corner]
        gate, channel = (entry["parts"][kind]["series_ohm"]
                         for kind in ("gate_access", "channel_access"))
        assert gate == pytest.approx(18.0 / count, rel=0.1)
        # Each channel end wire is 9 ohm against 18 ohm of gate wire, and the part
        # of the gate charge that returns through the body bypasses both ends.
        assert 0.2 < channel / gate < 0.25
        assert entry["not_additive"]["series_ohm"] == pytest.approx(0.0, abs=0.02)
        assert entry["wiring_cap"]["c15_ff"] == pytest.approx(5.0, rel=0.1)


@pytest.mark.xfail(strict=True, reason="the split reads 0.222 ohm at tt, 11 % under the hand "
                   "figure of 9 ohm / 2 / 18 = 0.25 ohm: the 5 fF on rf scales every series "
                   "part by about 0.94, and the charge that returns through the body "
                   "bypasses the channel wires; the hand figure leaves both out")
def test_loss_split_channel_access_is_half_the_end_wires(wired_split):
    status, record = wired_split
    assert status == 0
    for corner in ("tt", "ss_hot", "ff_cold"):
        channel = record["corners"][corner]["parts"]["channel_access"]["series_ohm"]
        assert channel == pytest.approx(0.25, rel=0.1)


def test_loss_split_without_wire_resistance_fails(build, tmp_path, capsys):
    schematic = (build / "cells" / "rtps_load.spice").read_text()
    assert cli.main(split_inputs(build, tmp_path, schematic)) == 2
    assert "no Rw resistor" in capsys.readouterr().err
    assert not (build / "loss_split.json").exists()


def test_loss_split_on_a_stale_netlist_fails(build, tmp_path, capsys):
    arguments = split_inputs(build, tmp_path, "* stale\n")
    newer = (tmp_path / "rtps_load.spice").stat().st_mtime + 10
    os.utime(tmp_path / "rtps_load.gds", (newer, newer))
    assert cli.main(arguments) == 2
    assert "is older than" in capsys.readouterr().err


def test_series_line_past_resonance_is_refused(tmp_path, capsys):
    base = ROOT / "tests" / "cases" / "description" / "valid.toml"
    text, count = re.subn(r"(\[load\.series_line\]\nimpedance_ohm *= ).*\n(length_deg *= ).*\n",
                          r"\g<1>120.0\n\g<2>89.0\n", base.read_text())
    assert count == 1
    path = tmp_path / "resonant.toml"
    path.write_text(text)
    assert cli.main(["size", str(path), "--build", str(tmp_path / "build")]) == 2
    message = capsys.readouterr().err
    assert "load.series_line" in message and "on the sized line is not below 1" in message
    assert not (tmp_path / "build" / "sizing.json").exists()


# ---------------------------------------------------------------------------
# Cold end of the feed stubs
# ---------------------------------------------------------------------------

def test_the_sizing_records_the_cold_end_and_its_assumptions(build):
    record = json.loads((build / "sizing.json").read_text())["cold_end"]
    assert "set by the OBT tank study" in record["note"]
    assert record["tail_current_ma"] == 2.0 and record["side_current_a"] == 0.001
    assert [row["corner"] for row in record["figures"]] == ["tt", "ss_hot", "ff_cold"]
    assert all(row["drop_v"] <= 0.010 and row["loop_gain"] < 1 and row["clearance"] >= 1
               for row in record["figures"])


def stub_lines(width_um=4.19, length_um=670.32):
    return {"lines": {"feed_stub": {"strip": "TopMetal2", "width_um": width_um,
                                    "length_um": length_um}}}


def test_the_first_drawn_stub_resistor_is_refused_by_the_sizing_step(tmp_path):
    # the rppd of 4 um by 2 um: about 160 ohm at ss_hot, past the drop and the loop gain
    path = tmp_path / "rppd.toml"
    path.write_text(re.sub(r'device    = "rsil"\nwidth_um  = 40.0\nlength_um = 0.5',
                           'device    = "rppd"\nwidth_um  = 4.0\nlength_um = 2.0',
                           DESIGN.read_text()))
    design = description.load(path)
    assert design.blocks.stub_resistor.device == "rppd"
    record = dataclasses.asdict(design)
    with pytest.raises(cli.StepError) as caught:
        cli.cold_end_check(design, record, stub_lines(), spec.corners(LIMITS), tmp_path / "runs",
                           str(path))
    lines = str(caught.value).splitlines()
    assert len(lines) == 2
    assert all(line.startswith(f"{path}: blocks.stub_resistor: cold end: ") for line in lines)
    assert "above 10 mV" in lines[0] and "not below 1" in lines[1]


def test_the_chosen_stub_resistor_passes_the_sizing_step(tmp_path):
    design = description.load(DESIGN)
    record = cli.cold_end_check(design, dataclasses.asdict(design), stub_lines(),
                                spec.corners(LIMITS), tmp_path / "runs", str(DESIGN))
    assert record["metal"] == [{"name": "stub, TopMetal2", "ohm": pytest.approx(1.7598, abs=1e-4)}]


def test_a_refused_cold_end_prints_one_line_each(tmp_path, capsys, monkeypatch):
    def refuse(*args):
        raise cli.StepError("first rule\nsecond rule")
    monkeypatch.setattr(cli, "cold_end_check", refuse)
    monkeypatch.setattr(cli.study, "characterise", lambda *args, **kwargs: (None, None))
    monkeypatch.setattr(cli.study, "figures", lambda *args: {"line": {"rule_product": 0.5},
                                                            "corners": {"tt": {"phase_deg": []}}})
    monkeypatch.setattr(cli.study, "code_table", lambda *args: [])
    monkeypatch.setattr(cli.models, "size_lines", lambda *args: {"line_timing": {"seconds": 0}})
    assert cli.main(["size", str(DESIGN), "--build", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err.splitlines() == ["nilgai-shift: first rule",
                                                    "nilgai-shift: second rule"]
    assert not (tmp_path / "build" / "sizing.json").exists()


def test_plots_are_written(build, tmp_path):
    assert cli.main(["plot", "--build", str(build), "--plots", str(tmp_path / "plots")]) == 0
    for name in ("load_c_q.png", "load_phase_loss.png", "load_smith.png"):
        assert (tmp_path / "plots" / name).stat().st_size > 10000


def test_plots_without_curves_fail(tmp_path, capsys):
    folder = tmp_path / "empty"
    folder.mkdir()
    assert cli.main(["plot", "--build", str(folder), "--plots", str(tmp_path / "plots")]) == 2
    assert "load_curves.json: cannot read" in capsys.readouterr().err


def test_render_refuses_a_layout_plan_of_another_sizing(build, capsys):
    # the same sizing written again with one more space: another digest
    path = build / "sizing.json"
    path.write_text(path.read_text() + " ")
    assert cli.main(["render", "--build", str(build)]) == 2
    assert "drawn from another sizing.json" in capsys.readouterr().err


def test_render_without_a_layout_plan_fails(build, capsys):
    (build / "layout" / "rtps60_plan.json").unlink()
    assert cli.main(["render", "--build", str(build)]) == 2
    assert "run nilgai-shift layout first" in capsys.readouterr().err


def test_render_refuses_a_plan_without_its_digest(build, capsys):
    path = build / "layout" / "rtps60_plan.json"
    plan = json.loads(path.read_text())
    del plan["sizing_digest"]
    path.write_text(json.dumps(plan))
    assert cli.main(["render", "--build", str(build)]) == 2
    assert "digest None" in capsys.readouterr().err
