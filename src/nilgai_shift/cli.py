# ---------------------------------------------------------------------------
# cli.py : command line of nilgai-shift
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import datetime
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import shutil
import sys
import tempfile
import time

import numpy as np

from nilgai_shift import buildfiles, description, magic, ngspice, plots, render, report, spec, spice
from nilgai_shift.layout import gds, measure, rtps60, rtps_load, stripcap
from nilgai_shift.lines import (cold_end, coupled, coupler, cscpw, evenodd, field2d, linecheck,
                                microstrip, models, netlist, stack)
from nilgai_shift.load import compare, drawn, hand, margin, split, study
from nilgai_shift.obt import band, residual, ringdown, tail, tank, window
from nilgai_shift.obt import study as obt_study
from nilgai_shift.rtps import agreement, analysis, crossings, touchstone

SIZING_VERSION = 6
LIMITS         = pathlib.Path("signoff") / "rtps60.limits.toml"


class StepError(Exception):
    pass


# ---------------------------------------------------------------------------
# Build folder
# ---------------------------------------------------------------------------

def write_files(folder: pathlib.Path, files: dict[str, str]) -> None:
    """Write every file or none: each lands by rename after all are written."""
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    with tempfile.TemporaryDirectory(dir=folder, prefix=".stage-") as stage:
        for name, text in files.items():
            path = pathlib.Path(stage) / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            staged.append((path, folder / name))
        for source, target in staged:
            target.parent.mkdir(parents=True, exist_ok=True)
            source.replace(target)


def read_sizing(build: pathlib.Path) -> dict:
    path = build / "sizing.json"
    sizing = buildfiles.read_json(path, "run nilgai-shift size first")
    version = sizing.get("version") if isinstance(sizing, dict) else None
    if version != SIZING_VERSION:
        raise StepError(f"{path}: version {version}, expected {SIZING_VERSION}")
    return sizing


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def budget(design: description.Description, limits: pathlib.Path) -> study.Budget:
    return study.Budget(line_quality=design.budget.line_quality,
                        coupler_loss_db=design.budget.coupler_loss_db,
                        blocks_and_obt_db=design.budget.blocks_and_obt_db,
                        loss_limit_db=spec.limit(limits, "insertion_loss", "max"),
                        phase_limit_deg=spec.limit(limits, "phase_range", "min"))


def cold_end_check(design: description.Description, record: dict, lines: dict,
                   corners: list, folder: pathlib.Path, source: str) -> dict:
    """The stub's cold end against its rules, with the stub's own metal as sized."""
    side_current = design.obt.tail_current_ma / 2 * 1e-3
    band = (design.obt.band_low_ghz * 1e9, design.obt.band_high_ghz * 1e9)
    kit = cold_end.characterise(folder, record["blocks"]["stub_resistor"],
                                record["blocks"]["stub_capacitor"], corners, band, side_current,
                                source)
    stub = lines["lines"]["feed_stub"]
    pieces = [cold_end.sheet_piece(stack.load(design.kit), "stub, " + stub["strip"], stub["strip"],
                                   stub["length_um"], stub["width_um"])]
    faults = cold_end.faults(pieces, kit, side_current)
    if faults:
        raise StepError("\n".join(f"{source}: blocks.stub_resistor: {fault}" for fault in faults))
    return {"note": "tail current and OBT band of the description, set by the OBT tank study; "
                    "metal of the stub alone, the drawn path is judged by the layout",
            "tail_current_ma": design.obt.tail_current_ma,
            "band_ghz": [design.obt.band_low_ghz, design.obt.band_high_ghz],
            **cold_end.record(kit, pieces, side_current)}


def size(args) -> None:
    design = description.load(args.description)
    record = dataclasses.asdict(design)
    build = args.build or pathlib.Path("build") / design.name
    corners = spec.corners(args.limits)
    frequency_hz = design.frequency_ghz * 1e9
    lines = models.size_lines(design, design.kit, frequency_hz)
    print(f"size: coupler and lines modelled in {lines['line_timing']['seconds']} s")
    cold = cold_end_check(design, record, lines, corners, build / "runs" / "size" / "cold_end",
                          str(args.description))
    series = study.sized_line(lines["lines"]["series_line"], frequency_hz)
    vgs, impedances = study.characterise(record["load"], "imos", corners, build / "runs" / "size",
                                         str(args.description), frequency_hz, design.vdd_v)
    estimate = study.figures(vgs, impedances, series, budget(design, args.limits), frequency_hz)
    if estimate["line"]["rule_product"] >= 1:
        raise StepError(f"{args.description}: load.series_line: w C_max Z0 tan(theta) = "
                        f"{estimate['line']['rule_product']:.3g} on the sized line is not below 1")

    # Code 0 is the highest V_GS (C_max), where vctrl is 0 V at tt.
    typical = estimate["corners"][corners[0].name]
    table = study.code_table(vgs, typical["phase_deg"])[::-1]
    sizing = {
        "version":  SIZING_VERSION,
        "source":   str(args.description),
        "design":   {key: record[key] for key in ("name", "kit", "frequency_ghz", "vdd_v")},
        "load":     {**record["load"], "code_table": table,
                     "control": {"code_table": "V_GS per code, made at tt behind the sized "
                                               "series line",
                                 "vctrl": "V(feed) - V_GS, clipped at 0 V and at the supply"}},
        "blocks":   record["blocks"],
        "obt":      record["obt"],
        "cold_end": cold,
        "budget":   record["budget"],
        "estimate": {"note": "schematic load behind the sized series line, ideal coupler",
                     **estimate["line"]},
        **lines,
    }
    write_files(build, {"sizing.json": json.dumps(sizing, indent=2) + "\n",
                        "load_curves.json": json.dumps(estimate) + "\n"})


def study_load(args) -> None:
    design = description.load(args.description)
    record = dataclasses.asdict(design)
    build = args.build or pathlib.Path("build") / design.name
    corners = spec.corners(args.limits)
    frequency_hz = design.frequency_ghz * 1e9
    limits = budget(design, args.limits)
    runs = build / "runs" / "study"
    source = str(args.description)
    common = (corners, frequency_hz, design.vdd_v, limits)

    # schematic passes
    first = study.first_pass(runs / "first", source, *common)
    loads = study.finalists(first, record["load"]["bias_resistor"], record["load"]["decoupling"])
    second = study.second_pass(runs / "second", source, loads, *common)

    # drawn and extracted loads
    candidates = study.drawn_candidates(first, record["load"], rtps_load.DRAWABLE)
    print(f"load study: third pass, {len(candidates)} loads drawn and extracted")
    drawings = build / "study" / "drawn"
    sizing = {"design": {"kit": design.kit}}
    drawn.draw_all([({**sizing, "load": entry}, drawings / name, name)
                    for name, entry in candidates.items()])
    netlists = drawn.extract(drawings, list(candidates), args.limits)
    third = study.judge(runs / "third", "drawn loads, extracted", source, netlists,
                        {name: ("imos", entry) for name, entry in candidates.items()}, *common)

    # detail of the choice and of the best A-MOS load
    best = study.chosen(third)
    volts, impedances = study.characterise(best["load"], "imos", corners, runs / "chosen", source,
                                           frequency_hz, design.vdd_v,
                                           netlist=(best["name"], netlists[best["name"]]))
    detail = study.figures(volts, impedances, best["line"], limits, frequency_hz)
    volts, impedances = study.characterise(best["load"], "imos", corners, runs / "schematic",
                                           source, frequency_hz, design.vdd_v)
    schematic = study.figures(volts, impedances, best["line"], limits, frequency_hz)
    amos = next(row for row in second if row["connection"] == "amos")
    volts, impedances = study.characterise(amos["load"], "amos", corners, runs / "amos",
                                           source, frequency_hz, design.vdd_v)
    findings = {
        "source": source, "phase_margin_deg": study.PHASE_MARGIN_DEG,
        "budget": dataclasses.asdict(limits), "corners": [corner.name for corner in corners],
        "first_pass": first, "second_pass": second, "third_pass": third, "chosen": best,
        "chosen_detail": detail, "chosen_schematic": schematic,
        "amos_detail": study.figures(volts, impedances, amos["line"], limits, frequency_hz,
                                     axis="vctrl"),
    }
    write_files(build / "study", {"load_study.json": json.dumps(findings, indent=1) + "\n"})
    line = best["line"]
    print(f"load study: chosen {best['load']['varactor']} with a {line['impedance_ohm']:g} ohm, "
          f"{line['length_deg']:g} deg line: phase range {min(line['phase_range_deg'].values()):.1f}"
          f" deg, estimated loss {max(line['il_estimate_db'].values()):.2f} dB at the worst corner,"
          f" extracted")


def study_margin(args) -> None:
    started = time.perf_counter()
    design = description.load(args.description)
    record = dataclasses.asdict(design)
    build = args.build or pathlib.Path("build") / design.name
    sizing = read_sizing(build)
    corners = spec.corners(args.limits)
    frequency_hz = design.frequency_ghz * 1e9
    source = str(args.description)
    runs = build / "runs" / "margin"
    kit_stack, rules = stack.load(design.kit), stack.rules(design.kit)

    # loads inside the quasi-static floor, drawn and extracted
    follow = margin.quasi_static(runs / "follow", source, record["load"], corners[0], frequency_hz)
    lengths = tuple(length for length, share in follow.items() if share >= study.QUASI_STATIC_FLOOR)
    points = margin.load_points(record["load"], lengths=lengths)
    print(f"margin study: {len(points)} loads drawn and extracted (gate lengths "
          f"{', '.join(f'{length:g}' for length in lengths)} um)", flush=True)
    drawings = build / "study" / "margin"
    drawn.draw_all([({"design": {"kit": design.kit}, "load": entry}, drawings / name, name)
                    for name, entry in points.items()])
    netlists = drawn.extract(drawings, list(points), args.limits)
    print(f"margin study: loads extracted at {time.perf_counter() - started:.0f} s; "
          f"characterising at {len(corners)} corners", flush=True)
    volts, loads = margin.characterise(runs / "loads", source, netlists, corners, frequency_hz,
                                       design.vdd_v)

    # lines, couplers and what else hangs on the strips
    lines = margin.buildable_lines(kit_stack, rules, frequency_hz)
    print(f"margin study: {len(lines)} buildable series lines; synthesising "
          f"{len(margin.COUPLER_IMPEDANCES) * len(margin.COUPLINGS)} couplers", flush=True)
    found = margin.couplers(design.coupler, kit_stack, rules, frequency_hz)
    extras = margin.extras(runs / "extras", sizing, corners, models.lines_spice(sizing))
    usable = {index: {corner.name: margin.coupler_matrix(entry, frequency_hz,
                                                         extras[corner.name]["block"])
                      for corner in corners}
              for index, entry in enumerate(found) if "refused" not in entry}
    if not usable:
        raise StepError("margin study: every coupler of the grid was refused")
    print(f"margin study: {len(usable)} of {len(found)} couplers synthesised at "
          f"{time.perf_counter() - started:.0f} s; judging", flush=True)
    rows = margin.evaluate(loads, lines, usable,
                           {corner: entry["stub"] for corner, entry in extras.items()},
                           frequency_hz)
    targets = margin.Targets(spec.limit(args.limits, "phase_range", "min"),
                             spec.limit(args.limits, "insertion_loss", "max"))
    best, basis = margin.choose(rows, targets)
    finals = margin.finalists(rows, targets)
    per_load = {}
    for name in points:
        try:
            per_load[name] = margin.choose([row for row in rows if row["load"] == name], targets)
        except margin.MarginError as error:
            per_load[name] = ({"load": name, "refused": str(error)}, "none")

    seconds = time.perf_counter() - started
    findings = {
        "source": source, "basis": basis,
        "targets": {"phase_deg": targets.phase_deg, "loss_db": targets.loss_db,
                    "fallback_loss_db": targets.fallback_loss_db,
                    "return_floor_db": margin.RETURN_FLOOR_DB},
        "corners": [corner.name for corner in corners],
        "follow": {f"{length:g}": share for length, share in follow.items()},
        "loads": points, "gate_volts": {name: v.tolist() for name, v in volts.items()},
        "lines": [dataclasses.asdict(line) for line in lines],
        "couplers": [{key: entry[key] for key in ("impedance_ohm", "coupling", "refused",
                                                  "geometry", "figures") if key in entry}
                     for entry in found],
        "extras": {name: {key: [value.real, value.imag] for key, value in entry.items()}
                   for name, entry in extras.items()},
        "points": len(rows), "chosen": {**best, "margin": targets.margin(best)},
        "finalists": finals,
        "best_per_load": {name: {**row, "basis": kind} for name, (row, kind) in per_load.items()},
        "load_ends": {name: margin.ends(impedances, frequency_hz)
                      for name, impedances in loads.items()},
        "front": {corner.name: margin.front(rows, corner.name) for corner in corners},
        "timing": {"seconds": round(seconds, 1), "cores": os.cpu_count()},
    }
    write_files(build / "study", {"margin_study.json": json.dumps(findings, indent=1) + "\n"})
    plots.margin_front(findings, pathlib.Path("build/plots") / "margin_front.png")

    # finalists on the sparam bench
    benches = []
    for row in finals:
        variant = margin_sizing(sizing, points[row["load"]], lines[row["line"]],
                                row["length_deg"], found[row["coupler"]], frequency_hz)
        # V_GS per code, evenly from C_max (code 0) to C_min
        variant["load"]["code_table"] = [round(design.vdd_v * (1 - k / 15), 4) for k in range(16)]
        bench = render.render_all(variant, source)["benches/sparam.sp"]
        figures = {}
        for corner in corners:
            cell = netlists[row["load"]].replace(f".subckt {row['load']} ", ".subckt rtps_load ")
            _, printed = agreement.simulated(runs / "finalists" / row["load"] / corner.name,
                                             variant, corner, cell,
                                             models.lines_spice(variant),
                                             ngspice.at_supply(bench, corner.vdd))
            figures[corner.name] = {key: printed[key] for key in
                                    ("phase_range_deg", "il_worst_db", "rl_worst_db")}
        benches.append({**row, "margin": targets.margin(row), "bench": figures})
        print(f"margin study: finalist {row['load']}: bench "
              + ", ".join(f"{name} {entry['phase_range_deg']:.1f} deg {entry['il_worst_db']:.2f} dB"
                          for name, entry in figures.items()), flush=True)

    findings["finalists"] = benches
    findings["timing"]["seconds"] = round(time.perf_counter() - started, 1)
    write_files(build / "study", {"margin_study.json": json.dumps(findings, indent=1) + "\n"})
    phase, loss, returned = margin.worst(best)
    print(f"margin study: chosen {best['load']} with line {lines[best['line']].impedance_ohm:.1f} ohm "
          f"{best['length_deg']:g} deg and coupler Zc {found[best['coupler']]['impedance_ohm']:g} ohm"
          f" k {found[best['coupler']]['coupling']:g} ({basis}): {phase:.1f} deg, {loss:.2f} dB, "
          f"RL {returned:.1f} dB at the worst corner; {len(rows)} points in {seconds:.0f} s on "
          f"{os.cpu_count()} cores")


def margin_sizing(sizing: dict, load: dict, line: margin.Line, length_deg: float, entry: dict,
                  frequency_hz: float) -> dict:
    """A copy of SIZING with the load, series line and coupler of one margin point."""
    variant = json.loads(json.dumps(sizing))
    variant["load"].update({key: load[key] for key in ("varactor", "bias_resistor", "decoupling")})
    variant["load"]["series_line"] = {"impedance_ohm": round(line.impedance_ohm, 1),
                                      "length_deg": length_deg}
    beta = 2 * np.pi * frequency_hz * np.sqrt(line.inductance * line.capacitance)
    length_m = float(np.radians(length_deg) / beta)
    variant["lines"]["series_line"].update({
        "width_um": line.width_um, "impedance_ohm": line.impedance_ohm,
        "length_um": round(length_m * 1e6, 3), "length_deg": length_deg, "met": True,
        "per_unit_length": {**variant["lines"]["series_line"]["per_unit_length"],
                            "resistance": line.resistance, "inductance": line.inductance,
                            "capacitance": line.capacitance, "length_m": length_m}})
    variant["coupler"] = {"geometry": entry["geometry"], "figures": entry["figures"],
                          "response": entry["response"], "per_unit_length": entry["per_unit_length"]}
    return variant


def sizing_digest(build: pathlib.Path) -> str:
    """Digest of sizing.json as written, which the layout plan carries."""
    path = build / "sizing.json"
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()[:16]
    except OSError as error:
        raise StepError(f"{path}: cannot read: {error.strerror}; run nilgai-shift size") from error


def read_plan(build: pathlib.Path) -> dict:
    """The drawn lines of the layout plan that nilgai-shift layout wrote from the
    present sizing.json; a plan of another sizing is refused."""
    path = build / "layout" / "rtps60_plan.json"
    plan = buildfiles.read_json(path, "run nilgai-shift layout first")
    if not isinstance(plan, dict) or not isinstance(plan.get("lines"), dict):
        raise StepError(f"{path}: no lines")
    if plan.get("sizing_digest") != sizing_digest(build):
        raise StepError(f"{path}: drawn from another sizing.json (digest "
                        f"{plan.get('sizing_digest')}, now {sizing_digest(build)}); run "
                        f"nilgai-shift layout")
    return plan["lines"]


def render_step(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    drawn = read_plan(build)
    write_files(build, {**render.render_all(sizing, sizing["source"]),
                        "models/lines.spice": models.lines_spice(sizing, drawn),
                        "models/lines_band.spice": models.lines_at(sizing,
                                                                   tank.band_middle_hz(sizing),
                                                                   drawn)})


def layout(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    target = build / "layout"
    stage = pathlib.Path(tempfile.mkdtemp(dir=build, prefix=".layout-"))
    try:
        gds = pathlib.Path("..") / ".." / "gds"
        _, load, cells = rtps_load.draw(sizing, stage, gds / "rtps_load.gds")
        rtps60.write_scripts(sizing, stage, gds / "rtps60.gds", load, cells)
        plan = json.loads((stage / "rtps60_plan.json").read_text())
        plan["sizing_digest"] = sizing_digest(build)
        (stage / "rtps60_plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    except Exception:
        shutil.rmtree(stage, ignore_errors=True)
        raise
    if target.exists():
        shutil.rmtree(target)
    stage.replace(target)


def compare_load(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    table = read_sizing(build)["load"]["code_table"]
    typical = spec.corners(args.limits)[0]
    try:
        bench = (build / "benches" / "load.sp").read_text()
        schematic = (build / "cells" / "rtps_load.spice").read_text()
        extracted = args.extracted.read_text()
    except OSError as error:
        raise StepError(f"{error.filename}: cannot read: {error.strerror}") from error
    runs = build / "runs" / "compare"
    figures = [compare.bench_run(runs / "schematic", bench, schematic, typical),
               compare.bench_run(runs / "extracted", bench, extracted, typical)]
    # both ends of the code table: C_max at code 0, C_min at the last code
    codes = args.code if args.code is not None else [0, len(table) - 1]
    rows = [row for code in codes for row in compare.compare(figures[0], figures[1], code)]
    print(f"rtps_load at {typical.name}, codes {', '.join(map(str, codes))}: extracted against "
          f"schematic")
    for row in rows:
        print(f"  {row['figure']:8} {row['schematic']:10.4g} {row['extracted']:10.4g} "
              f"{100 * row['change']:+7.1f} %  (within {100 * row['tolerance']:.0f} %: "
              f"{'holds' if row['holds'] else 'FAILS'})")
    write_files(build, {"compare_load.json": json.dumps(
        {"corner": typical.name, "codes": codes, "rows": rows,
         "schematic": figures[0], "extracted": figures[1]}, indent=1) + "\n"})
    if not all(row["holds"] for row in rows):
        raise StepError("rtps_load: extracted C or Q outside the tolerance of the schematic")


def loss_split(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    corners = spec.corners(args.limits)
    try:
        varactor = sizing["load"]["varactor"]
        last = len(sizing["load"]["code_table"]) - 1
        frequency_hz = sizing["design"]["frequency_ghz"] * 1e9
        kit = sizing["design"]["kit"]
    except (KeyError, TypeError) as error:
        raise StepError(f"{build / 'sizing.json'}: no load record ({error})") from error
    try:
        bench = (build / "benches" / "load.sp").read_text()
        schematic = (build / "cells" / "rtps_load.spice").read_text()
        text = args.extracted.read_text()
        stale = args.extracted.stat().st_mtime < args.gds.stat().st_mtime
    except OSError as error:
        raise StepError(f"{error.filename}: cannot read: {error.strerror}") from error
    if stale:
        raise StepError(f"{args.extracted} is older than {args.gds}; extract again")

    # netlists
    netlist = split.parse(text, str(args.extracted))
    split.check_varactors(netlist, varactor["instances"])
    found = split.nets(netlist)
    cells = {kind: split.variant(netlist, found, kind) for kind in split.VARIANTS
             if kind != "schematic"}
    cells["schematic"] = schematic

    # model gate resistance, one instance and the array
    gate = hand.gate_resistance(varactor["gate_length_um"], varactor["finger_width_um"],
                                varactor["fingers_per_instance"], kit)
    array_ohm = gate.total / varactor["instances"]

    runs = build / "runs" / "loss-split"
    result = {}
    for corner in corners:
        figures = {kind: compare.bench_run(runs / corner.name / kind, bench, cell, corner)
                   for kind, cell in cells.items()}
        shares = split.shares(figures, last, frequency_hz, array_ohm,
                              f"{runs / corner.name}")
        result[corner.name] = {"figures": {kind: {name: figures[kind][name] for name in
                                                  ("c0_ff", "q0", f"c{last}_ff", f"q{last}")
                                                  + split.FIGURES}
                                           for kind in split.VARIANTS}, **shares}

    print(f"rtps_load in {args.extracted}: load bench at {frequency_hz / 1e9:g} GHz, C and Q at "
          f"codes 0 and {last}")
    print(f"  corner   netlist                          C0 fF    Q0   C{last} fF   Q{last}"
          f"  R0 ohm  IL est dB  range deg")
    for name, entry in result.items():
        for kind, label in split.VARIANTS.items():
            row = entry["figures"][kind]
            print(f"  {name:8} {label:31} {row['c0_ff']:7.1f} {row['q0']:5.2f} "
                  f"{row[f'c{last}_ff']:7.1f} {row[f'q{last}']:5.2f} "
                  f"{entry['series_ohm'][kind]:7.2f} {row['il_estimate_db']:10.2f} "
                  f"{row['phase_range_deg']:10.1f}")
    print(f"model RG per instance {gate.total:.3f} ohm ({gate.distributed:.3f} distributed, "
          f"{gate.extension:.3f} extension, {gate.interface:.3f} interface, "
          f"{gate.offset:.3f} offset), {array_ohm:.3f} ohm for {varactor['instances']} in "
          f"parallel")
    print("  corner   part                                        ohm at code 0   share  "
          "load loss dB   share")
    for name, entry in result.items():
        for kind, part in entry["parts"].items():
            print(f"  {name:8} {split.PARTS[kind]:44} {part['series_ohm']:9.3f} "
                  f"{100 * part['series_share']:7.1f} % {part['loss_db']:10.3f} "
                  f"{100 * part['loss_share']:7.1f} %")
        left = entry["not_additive"]
        print(f"  {name:8} {'not additive':44} {left['series_ohm']:9.3f} {'':9} "
              f"{left['loss_db']:10.3f}")
        model = entry["model_gate"]
        print(f"  {name:8} {'model RG of the array':44} {model['series_ohm']:9.3f} "
              f"{100 * model['series_share']:7.1f} %   ({100 * model['rest_share']:.1f} % of "
              f"the rest)")
    print(f"  corner   wiring capacitance on the rf net: C0, C{last}, R0, load loss and phase "
          f"range it adds")
    for name, entry in result.items():
        wiring = entry["wiring_cap"]
        print(f"  {name:8} {wiring['c0_ff']:+7.1f} fF {wiring[f'c{last}_ff']:+7.1f} fF "
              f"{wiring['series_ohm']:+7.3f} ohm {wiring['loss_db']:+7.3f} dB "
              f"{-wiring['phase_cost_deg']:+7.1f} deg")

    write_files(build, {"loss_split.json": json.dumps({
        "extracted": str(args.extracted), "frequency_hz": frequency_hz, "last_code": last,
        "variants": split.VARIANTS, "parts": split.PARTS, "counts": split.counts(netlist, found),
        "model_gate": {"per_instance_ohm": {"distributed": gate.distributed,
                                            "extension": gate.extension,
                                            "interface": gate.interface,
                                            "offset": gate.offset, "total": gate.total},
                       "instances": varactor["instances"], "array_ohm": array_ohm,
                       "parameters": gate.parameters},
        "corners": result}, indent=1) + "\n"})


def check_lines(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    try:
        record = sizing["coupler"]
        geometry = cscpw.Geometry(**record["geometry"])
        frequency_hz = sizing["design"]["frequency_ghz"] * 1e9
        kit = sizing["design"]["kit"]
        lines = sizing["lines"]
    except (KeyError, TypeError) as error:
        raise StepError(f"{build / 'sizing.json'}: no coupler or line record ({error})") from error
    beol = stack.load(kit)
    pair = models.coupled_from(record["per_unit_length"])
    sections = {"coupler": linecheck.series_checks(geometry, beol, frequency_hz)
                + linecheck.capacitance_checks(geometry, beol)
                + [linecheck.plate_check(geometry, beol)]
                + linecheck.coupling_checks(record["figures"])
                + [linecheck.ladder_check(pair, build / "runs" / "check-lines")]}
    for name, entry in lines.items():
        sections[name] = linecheck.microstrip_checks(microstrip.Microstrip(entry["width_um"], 100.0),
                                                     beol, frequency_hz)
    failed = []
    for name, rows in sections.items():
        print(f"{name}: model against its second computation")
        for entry in rows:
            verdict = "holds" if entry["holds"] else "FAILS"
            if entry["reference"] == 0:
                print(f"  {entry['figure']:10} {entry['model']:11.4g} {'':11} "
                      f"(within {entry['tolerance']:g}: {verdict})  {entry['source']}")
            else:
                print(f"  {entry['figure']:10} {entry['model']:11.4g} {entry['reference']:11.4g} "
                      f"{100 * entry['change']:+7.2f} % (within {100 * entry['tolerance']:g} %: "
                      f"{verdict})  {entry['source']}")
            if not entry["holds"]:
                failed.append(f"{name} {entry['figure']}")
    write_files(build, {"line_checks.json": json.dumps(sections, indent=1) + "\n"})
    if failed:
        raise StepError("line model outside its second computation: " + ", ".join(failed))


def check_strips(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    try:
        per_metre = sizing["coupler"]["per_unit_length"]["shunt"]["strip_shield"]
        length_m = sizing["coupler"]["geometry"]["length"] * 1e-6
        kit = sizing["design"]["kit"]
    except (KeyError, TypeError) as error:
        raise StepError(f"{build / 'sizing.json'}: no coupler record ({error})") from error
    netlist = stripcap.extract(args.gds, rtps60.COUPLER_CELL, build / "runs" / "check-strips", kit)
    found = stripcap.strip_shield(netlist, strips=("rf_a", "rf_b"), fixed=("gnd",))
    print(f"{rtps60.COUPLER_CELL} in {args.gds}: Magic's strip-to-finger coupling against the "
          f"model's C_S times {length_m * 1e6:g} um ({found['floating_nets']} floating nets)")
    rows, failed = [], []
    for strip, entry in found["strips"].items():
        row = {"strip": strip, **stripcap.compare(entry["floating"], per_metre, length_m),
               "finger_pieces": entry["floating_nets"], "to_fixed_f": entry["fixed"],
               "to_other_strip_f": entry["other_strip"]}
        low, high = row["tolerance"]
        print(f"  {strip}: model {row['model'] * 1e15:8.2f} fF, Magic {row['extracted'] * 1e15:8.2f} fF,"
              f" model over Magic {100 * row['change']:+6.1f} % (within {100 * low:+.0f} to "
              f"{100 * high:+.0f} %: {'holds' if row['holds'] else 'FAILS'})")
        rows.append(row)
        if not row["holds"]:
            failed.append(strip)
    write_files(build, {"strip_shield.json": json.dumps(
        {"gds": str(args.gds), "cell": rtps60.COUPLER_CELL, "rows": rows}, indent=1) + "\n"})
    if failed:
        raise StepError("strip-to-shield capacitance outside its band: " + ", ".join(failed))


def plot(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    written = plots.load_curves(build, args.plots) + plots.coupler(build, args.plots)
    if (build / "study" / "load_study.json").exists():
        written += plots.load_study(build, args.plots)
    for path in written:
        print(f"wrote {path}")


def plot_sparam(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    corners = [corner.name for corner in spec.corners(args.limits)]
    for path in plots.sparam(args.signoff, corners, args.plots,
                             sizing["design"]["frequency_ghz"] * 1e9):
        print(f"wrote {path}")


def report_load(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    corners = [corner.name for corner in spec.corners(args.limits)]
    figures = report.bench_figures(args.signoff, "load", corners)
    source = f"the load bench of {args.signoff}, extracted netlist"
    args.out.write_text(report.load_table(figures, sizing["load"]["code_table"], source))
    print(f"wrote {args.out}")


def check_analytic(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    typical = spec.corners(args.limits)[0]
    try:
        cell = (build / "cells" / "rtps_load.spice").read_text()
        lines = (build / "models" / "lines.spice").read_text()
        bench = (build / "benches" / "sparam.sp").read_text()
    except OSError as error:
        raise StepError(f"{error.filename}: cannot read: {error.strerror}") from error
    runs = build / "runs" / "analytic"
    gamma = agreement.reflections(runs / "loads", sizing, typical, cell, lines)
    simulated, printed = agreement.simulated(runs / "sparam", sizing, typical, cell, lines, bench)
    rows = agreement.compare(agreement.analytic(sizing, gamma), simulated)
    ideal = agreement.compare(agreement.ideal_analytic(sizing, gamma), simulated)
    again = agreement.figures_from_touchstone(
        sorted((runs / "sparam").glob(f"{touchstone.PREFIX}*.s2p")),
        sizing["design"]["frequency_ghz"] * 1e9)
    print(f"sparam bench at {typical.name}, schematic loads: analytic against ngspice")
    print("  code  analytic step  ngspice step  change   analytic loss  ngspice loss  III-11 change")
    for row, plain in zip(rows, ideal):
        print(f"  {row['code']:4d} {row['analytic_step_deg']:14.2f} {row['simulated_step_deg']:13.2f} "
              f"{row['phase_change_deg']:+7.2f} {row['analytic_loss_db']:15.2f} "
              f"{row['simulated_loss_db']:13.2f} {plain['phase_change_deg']:+14.2f}")
    mismatched = agreement.unlike(printed, again)
    for name, value in again.items():
        print(f"  {name}: bench {printed.get(name, float('nan')):.4f}, from Touchstone {value:.4f}")
    write_files(build, {"analytic.json": json.dumps(
        {"corner": typical.name, "rows": rows, "ideal_coupler_rows": ideal,
         "bench": {name: printed.get(name) for name in again}, "touchstone": again},
        indent=1) + "\n"})
    failed = [str(row["code"]) for row in rows if not row["holds"]]
    if failed or mismatched:
        raise StepError(f"analytic against ngspice outside {agreement.PHASE_TOLERANCE_DEG} deg or "
                        f"{agreement.LOSS_TOLERANCE_DB} dB at codes {', '.join(failed) or 'none'}; "
                        f"bench figures unlike the Touchstone files: {', '.join(mismatched) or 'none'}")


def report_lines(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    checks = buildfiles.read_json(build / "line_checks.json", "run nilgai-shift check-lines")
    source = (f"nilgai-shift size {sizing['source']} and nilgai-shift check-lines in {build}, "
              f"tabulated on {datetime.date.today().isoformat()}")
    args.out.write_text(report.lines_tables(sizing, checks, source))
    print(f"wrote {args.out}")


def report_layout(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    plan = buildfiles.read_json(build / "layout" / "rtps60_plan.json", "run nilgai-shift layout")
    strips = buildfiles.read_json(build / "strip_shield.json", "run nilgai-shift check-strips")
    signoff = buildfiles.read_json(args.signoff / "report.json",
                                   "run signoff run signoff/rtps60.toml")
    try:
        area = float(signoff["figures"]["rtps60.area_um2"])
    except (KeyError, TypeError, ValueError) as error:
        raise StepError(f"{args.signoff / 'report.json'}: no figure rtps60.area_um2") from error
    measured = measure.coupler(args.gds, rtps60.COUPLER_CELL, sizing["coupler"]["geometry"]["shield"])
    today = datetime.date.today().isoformat()
    source = (f"nilgai-shift layout and check-strips in {build}, {args.gds} and the sign-off run "
              f"in {args.signoff}, tabulated on {today}")
    args.out.write_text(report.layout_tables(sizing, plan, measured, strips, area, source))
    print(f"wrote {args.out}")


def report_sparam(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    corners = [corner.name for corner in spec.corners(args.limits)]
    figures = report.bench_figures(args.signoff, "sparam", corners)
    today = datetime.date.today().isoformat()
    source = f"the sparam bench of {args.signoff}, extracted loads, tabulated on {today}"
    (args.out / "sparam_extracted.rst").write_text(
        report.sparam_tables(figures, sizing["load"]["code_table"], source))
    result = buildfiles.read_json(build / "analytic.json", "run nilgai-shift check-analytic")
    (args.out / "sparam_analytic.rst").write_text(report.analytic_table(
        result, f"nilgai-shift check-analytic in {build}, schematic loads at "
                f"{result.get('corner')}, tabulated on {today}"))
    print(f"wrote {args.out / 'sparam_extracted.rst'} and {args.out / 'sparam_analytic.rst'}")


def run_crossings(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    try:
        bench = (build / "benches" / "sparam.sp").read_text()
        lines = (build / "models" / "lines.spice").read_text()
    except OSError as error:
        raise StepError(f"{error.filename}: cannot read: {error.strerror}; run make all "
                        f"first") from error
    try:
        cell = args.extracted.read_text()
    except OSError as error:
        raise StepError(f"{args.extracted}: cannot read: {error.strerror}; run make "
                        f"check-load first") from error
    table = sizing["load"]["code_table"]
    bounds = crossings.limits(args.limits)
    results = crossings.run(build / "runs" / "crossings", crossings.CROSSINGS, bench, cell, lines,
                            len(table), sizing["design"]["frequency_ghz"] * 1e9)

    print(f"sparam bench at the crossings, extracted rtps_load from {args.extracted}")
    for result in results:
        result["holds"] = crossings.judge(result["figures"], bounds)
        print(f"{result['name']} ({result['process']}, {result['vdd_v']:g} V, "
              f"{result['temp_c']:g} C, res {result['res']}, cap {result['cap']}, "
              f"hbt {result['hbt']})")
        for name, value in result["figures"].items():
            if name not in crossings.ROWS:
                print(f"  {name:16} {value:9.3f}")
                continue
            row, bound = crossings.ROWS[name]
            limit = f"{'at least' if bound == 'min' else 'at most'} {bounds[name]:g}"
            verdict = "holds" if result["holds"][name] else "MISSES"
            print(f"  {name:16} {value:9.3f}  ({row}, {limit}: {verdict})")
    context = {"source": sizing["source"], "bench": str(build / "benches" / "sparam.sp"),
               "extracted": str(args.extracted), "lines": str(build / "models" / "lines.spice"),
               "run_on": datetime.date.today().isoformat(), "code_table": table,
               "limits": {name: {"row": row, "bound": bound, "value": bounds[name]}
                          for name, (row, bound) in crossings.ROWS.items()}}
    write_files(build, {"crossings.json": crossings.record(results, context)})
    print(f"wrote {build / 'crossings.json'}")


def report_crossings(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    result = buildfiles.read_json(build / "crossings.json", "run nilgai-shift crossings")
    run_on = result.get("run_on") if isinstance(result, dict) else None
    source = (f"nilgai-shift crossings in {build}, run on {run_on}, tabulated on "
              f"{datetime.date.today().isoformat()}")
    args.out.write_text(report.crossings_page(result, source))
    print(f"wrote {args.out}")


def obt_inputs(build: pathlib.Path, bench: str, extracted: pathlib.Path) -> tuple[str, str, str]:
    """An OBT bench, the line models at the band and the extracted load."""
    try:
        text = (build / "benches" / bench).read_text()
        lines = (build / "models" / "lines_band.spice").read_text()
    except OSError as error:
        raise StepError(f"{error.filename}: cannot read: {error.strerror}; run nilgai-shift "
                        f"render") from error
    try:
        cell = extracted.read_text()
    except OSError as error:
        raise StepError(f"{extracted}: cannot read: {error.strerror}; run signoff extract "
                        f"signoff/rtps60.toml rtps_load") from error
    return text, lines, cell


def named_corner(corners: list, name: str):
    for corner in corners:
        if corner.name == name:
            return corner
    raise StepError(f"the specification has no corner {name}")


def run_tank(args) -> None:
    started = time.perf_counter()
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    corners = spec.corners(args.limits)
    slow, cold = named_corner(corners, "ss_hot"), named_corner(corners, "ff_cold")
    bench, lines, cell = obt_inputs(build, "tank.sp", args.extracted)
    codes = len(sizing["load"]["code_table"])
    planned = sizing["obt"]["tail_current_ma"]
    runs = build / "runs" / "tank"
    phases = {corner.name: tank.sparam_phases(args.signoff / "spec" / "sparam" / corner.name
                                              / "run.log", codes) for corner in corners}

    # tank bench at the corners
    print(f"tank: the tank bench at {', '.join(corner.name for corner in corners)} side by side, "
          f"{codes} codes each", flush=True)
    results = tank.run(runs, corners, bench, cell, lines, codes)
    for name, entry in results.items():
        entry["summary"] = tank.summary(entry["codes"])
        low, high = entry["summary"]["band_hz"]
        least, most = entry["summary"]["r_tank_ohm"]
        print(f"tank: {name}: V_RF {entry['vrf_v']:.4f} V, band {low / 1e9:.3f} to "
              f"{high / 1e9:.3f} GHz, R_tank {least:.0f} to {most:.0f} ohm, least margin "
              f"{entry['summary']['margin_min']:.2f} at code {entry['summary']['margin_min_code']} "
              f"({planned:g} mA)", flush=True)
        if "next_band_hz" in entry["summary"]:
            upper = entry["summary"]
            print(f"tank: {name}: next parallel resonance up at {upper['next_band_hz'][0] / 1e9:.3f} "
                  f"to {upper['next_band_hz'][1] / 1e9:.3f} GHz in {upper['next_band_codes']} codes, "
                  f"its margin up to {upper['next_margin_max']:.2f} at code "
                  f"{upper['next_margin_code']}", flush=True)

    # pair over its tail at ss_hot
    print(f"tank: the pair over {tail.CURRENTS_MA[0]:g} to {tail.CURRENTS_MA[-1]:g} mA at "
          f"{slow.name}", flush=True)
    swept = tail.run_pair(runs / "pair" / slow.name, slow, sizing["obt"]["emitters"],
                          results[slow.name]["vrf_v"], sizing["source"])
    sweep = tail.margins(results[slow.name]["codes"], swept["frequency"], swept["y_pair"],
                         swept["currents_ma"])
    low_ends = tail.low_ends(sweep)
    stress = tail.stress(results[cold.name]["codes"], results[cold.name]["vrf_v"])
    spans = tail.windows(low_ends, stress)
    for target, entry in low_ends.items():
        found = (f"{entry['current_ma']:.2f} mA" if "current_ma" in entry
                 else f"refused: {entry['refused']}")
        print(f"tank: {slow.name}: tail for margin {target}: {found}")
    for name, entry in stress.items():
        print(f"tank: {cold.name}: stress limit with the feed {name} at {entry['v_rf']:.3f} V: "
              f"{entry['current_ma']:.2f} mA (R_tank {entry['r_tank_ohm']:.0f} ohm, code "
              f"{entry['code']})")
    for name, entry in spans.items():
        found = (f"{entry['low_ma']:.2f} to {entry['high_ma']:.2f} mA"
                 f"{', empty' if entry['empty'] else ''}" if "low_ma" in entry
                 else entry["refused"])
        print(f"tank: window with the feed {name}: {found}")

    # residual and sensitivity against the sparam bench's phases
    bands = {name: [row["band_hz"] for row in entry["codes"]] for name, entry in results.items()}
    fitted = tank.calibration(bands, phases, corners[0].name)
    if not fitted["tt_map"]["monotonic"]:
        print(f"tank: {corners[0].name} map refused: {fitted['tt_map']['refused']}")
    for name, entry in fitted["corners"].items():
        parts = []
        if "residual_deg_rms" in entry:
            parts.append(f"residual {entry['residual_deg_rms']:.2f} deg RMS")
        elif "residual_refused" in entry:
            parts.append(f"residual refused ({entry['residual_refused']})")
        if "least_sensitivity_hz_per_deg" in entry:
            first, second = entry["least_sensitivity_codes"]
            parts.append(f"least sensitivity {entry['least_sensitivity_hz_per_deg'] / 1e6:.2f} "
                         f"MHz/deg at codes {first} to {second}")
        else:
            parts.append(f"least sensitivity refused ({entry['least_sensitivity_refused']})")
        print(f"tank: {name}: {', '.join(parts)}")

    seconds = time.perf_counter() - started
    record = {
        "source": sizing["source"], "run_on": datetime.date.today().isoformat(),
        "bench": str(build / "benches" / "tank.sp"), "extracted": str(args.extracted),
        "lines": str(build / "models" / "lines_band.spice"),
        "lines_hz": tank.band_middle_hz(sizing), "signoff": str(args.signoff),
        "sweep_hz": [tank.SWEEP.start_hz, tank.SWEEP.stop_hz, tank.SWEEP.step_hz],
        "planned_tail_ma": planned, "emitters": sizing["obt"]["emitters"],
        "note": "band of each code: band.find of Y_tank + Y_pair at the planned tail; the "
                "pair sweep takes each code's margin at that band against its own Y_tank",
        "corners": results,
        "sparam_phase_deg": phases,
        "tail": {"corner": slow.name, "vrf_v": results[slow.name]["vrf_v"],
                 "sweep": sweep, "low_ends": low_ends},
        "stress": {"corner": cold.name, "limit_v": window.MOS_LIMIT_V, **stress},
        "windows": {"note": f"low end: the tail for margin {tail.TARGETS[0]:g} at {slow.name}, "
                            f"where a regulated feed follows VDD and so sits as the tied one; "
                            f"high end: the gate stress at {cold.name} with the largest tank",
                    **spans},
        "calibration": fitted,
        "timing": {"seconds": round(seconds, 1), "cores": os.cpu_count()},
    }
    write_files(build, {"tank.json": json.dumps(record, indent=1) + "\n"})
    print(f"wrote {build / 'tank.json'}")

    worst = results[slow.name]["summary"]["margin_min_code"]
    waves = tank.admittances(runs, slow.name, worst)
    row = results[slow.name]["codes"][worst]
    for path in (plots.tank_bands(record, args.plots / "tank_bands.png"),
                 plots.tank_admittance(waves["frequency"], waves["yt"], waves["yp"],
                                       row["band_hz"],
                                       f"test-mode tank at {slow.name}, code {worst} (least "
                                       f"margin), tail {planned:g} mA",
                                       args.plots / "tank_admittance.png")):
        print(f"wrote {path}")
    print(f"tank: {seconds:.0f} s on {os.cpu_count()} cores")


def run_jobs(jobs: list[tuple[pathlib.Path, str, str]], label: str) -> list[str]:
    """Independent decks side by side, one folder each, printing each one as it ends."""
    outputs = [None] * len(jobs)
    workers = max(1, min(len(jobs), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        waiting = {pool.submit(ngspice.run, *job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(concurrent.futures.as_completed(waiting), 1):
            index = waiting[future]
            outputs[index] = future.result()
            print(f"{label}: {done} of {len(jobs)} runs done ({jobs[index][0]})", flush=True)
    return outputs


def study_tank(args) -> None:
    started = time.perf_counter()
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    corners = spec.corners(args.limits)
    slow, cold = named_corner(corners, "ss_hot"), named_corner(corners, "ff_cold")
    try:
        cell = args.extracted.read_text()
    except OSError as error:
        raise StepError(f"{args.extracted}: cannot read: {error.strerror}; run signoff extract "
                        f"signoff/rtps60.toml rtps_load") from error
    kit = sizing["design"]["kit"]
    beol, rules = stack.load(kit), stack.rules(kit)
    codes = len(sizing["load"]["code_table"])
    env = spice.environment()
    runs = build / "runs" / "study_tank"
    drawn = read_plan(build)

    # decks of every candidate at every corner
    jobs, plan = [], []
    for candidate in obt_study.CANDIDATES:
        changed = obt_study.variant(sizing, candidate, beol, rules)
        sparam = env.get_template("benches/sparam.sp.j2").render(
            render.sparam_context(changed, sizing["source"]))
        bench = env.get_template("benches/tank.sp.j2").render(
            render.tank_context(changed, sizing["source"]))
        # a candidate with a line of its own has no drawn path: its OBT lines are straight
        straight = ("obt_line",) if candidate.line is not None else ()
        at_60 = models.lines_spice(changed, drawn, straight)
        at_band = models.lines_at(changed, tank.band_middle_hz(changed), drawn, straight)
        for corner in corners:
            folder = runs / candidate.name / "sparam" / corner.name
            jobs.append((folder, "sparam.sp", tank.deck(sparam, corner, cell, at_60)))
            plan.append((candidate, "sparam", corner, folder))
            folder = runs / candidate.name / "tank" / corner.name
            jobs.append((folder, tank.DECK, tank.deck(bench, corner, cell, at_band)))
            plan.append((candidate, "tank", corner, folder))
    print(f"study-tank: {len(obt_study.CANDIDATES)} candidates, the sparam and tank benches at "
          f"{', '.join(corner.name for corner in corners)}: {len(jobs)} runs", flush=True)
    outputs = run_jobs(jobs, "study-tank")

    # figures of each candidate
    records = []
    for candidate in obt_study.CANDIDATES:
        sparam, tanks = {}, {}
        for (owner, kind, corner, folder), output in zip(plan, outputs):
            if owner is not candidate:
                continue
            where = f"{candidate.name}: {corner.name}: {folder}"
            if kind == "sparam":
                sparam[corner.name] = obt_study.sparam_figures(output, where, codes)
                continue
            entry = tank.outcome(corner.name, folder, output, codes)
            if not candidate.pair_in_band:
                waves = [tank.admittances(folder.parent, corner.name, code)
                         for code in range(codes)]
                entry["codes"] = obt_study.bare_bands(entry["codes"], waves, where)
            tanks[corner.name] = entry
        records.append(obt_study.judged(candidate, sparam, tanks, corners[0].name))

    seconds = time.perf_counter() - started
    for line in obt_study.table(records, slow.name, cold.name):
        print(line)
    write_files(build, {"tank_study.json": json.dumps({
        "source": sizing["source"], "extracted": str(args.extracted),
        "note": "sparam bench with each candidate's OBT attached and off, tank bench with the "
                "line R and L at the description's band middle; range, loss, off loss, band and "
                "least margin in the table at " + slow.name + ", residuals at " + slow.name +
                " and " + cold.name + ", R_tank over the three corners",
        "seconds": round(seconds, 1), "candidates": records}, indent=1) + "\n"})
    print(f"wrote {build / 'tank_study.json'} ({seconds:.0f} s on {os.cpu_count()} cores)")


def tank_crossings(args) -> None:
    started = time.perf_counter()
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    bench, lines, cell = obt_inputs(build, "tank.sp", args.extracted)
    codes = len(sizing["load"]["code_table"])
    try:
        typical = json.loads((build / "tank.json").read_text())
        swept = json.loads((build / "crossings.json").read_text())
        map_bands = [row["band_hz"] for row in typical["corners"]["tt"]["codes"]]
        map_phases = typical["sparam_phase_deg"]["tt"]
        phases = {entry["name"]: entry["phase_deg"] for entry in swept["crossings"]}
    except OSError as error:
        raise StepError(f"{error.filename}: cannot read: {error.strerror}; run make tank and "
                        f"make crossings first") from error
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StepError(f"tank.json or crossings.json: missing or garbled {error}") from error
    table = [entry for entry in crossings.CROSSINGS if entry.corner.name in phases]
    if len(table) != len(crossings.CROSSINGS):
        raise StepError("crossings.json does not hold every crossing; run make crossings")

    # the sparam bench at the corners of one changed part, for their phases
    try:
        sparam = (build / "benches" / "sparam.sp").read_text()
        at_60 = (build / "models" / "lines.spice").read_text()
    except OSError as error:
        raise StepError(f"{error.filename}: cannot read: {error.strerror}; run make all") from error
    parts = [corner for corner, _ in tank.ATTRIBUTION]
    print(f"tank-crossings: the sparam bench at {', '.join(corner.name for corner in parts)}",
          flush=True)
    jobs = [(build / "runs" / "tank_crossings" / "sparam" / corner.name, "sparam.sp",
             tank.deck(sparam, corner, cell, at_60)) for corner in parts]
    for corner, job, output in zip(parts, jobs, run_jobs(jobs, "tank-crossings")):
        phases[corner.name] = obt_study.sparam_figures(output, str(job[0]), codes)["phase_deg"]

    corners = [entry.corner for entry in table] + parts
    print(f"tank-crossings: the tank bench at {', '.join(corner.name for corner in corners)}, "
          f"{codes} codes each, against the tt map of tank.json", flush=True)
    results = tank.run(build / "runs" / "tank_crossings", corners, bench, cell, lines, codes)
    bands = {"tt": map_bands, **{name: [row["band_hz"] for row in entry["codes"]]
                                 for name, entry in results.items()}}
    fitted = tank.calibration(bands, {"tt": map_phases, **phases}, "tt")
    for name, entry in results.items():
        entry["summary"] = tank.summary(entry["codes"])
        found = fitted["corners"][name]
        low, high = entry["summary"]["band_hz"]
        least, most = entry["summary"]["r_tank_ohm"]
        residual_text = (f"residual {found['residual_deg_rms']:.2f} deg RMS"
                         if "residual_deg_rms" in found else
                         f"residual refused ({found.get('residual_refused')})")
        print(f"tank-crossings: {name}: V_RF {entry['vrf_v']:.4f} V, band {low / 1e9:.3f} to "
              f"{high / 1e9:.3f} GHz, R_tank {least:.0f} to {most:.0f} ohm, least margin "
              f"{entry['summary']['margin_min']:.2f} ({sizing['obt']['tail_current_ma']:g} mA), "
              f"{residual_text}, least sensitivity "
              f"{found.get('least_sensitivity_hz_per_deg', math.nan) / 1e6:.2f} MHz/deg",
              flush=True)
    seconds = time.perf_counter() - started
    write_files(build, {"tank_crossings.json": json.dumps({
        "source": sizing["source"], "run_on": datetime.date.today().isoformat(),
        "map": "tt of tank.json", "planned_tail_ma": sizing["obt"]["tail_current_ma"],
        "attribution": {corner.name: reason for corner, reason in tank.ATTRIBUTION},
        "corners": results, "calibration": fitted, "seconds": round(seconds, 1)},
        indent=1) + "\n"})
    print(f"wrote {build / 'tank_crossings.json'} ({seconds:.0f} s)")


def report_tank(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    records = {}
    for name, target in (("tank", "make tank"), ("ringdown", "make check-ringdown"),
                         ("tank_study", "make study-tank"),
                         ("tank_crossings", "make crossings tank-crossings")):
        path = build / f"{name}.json"
        try:
            records[name] = json.loads(path.read_text())
        except OSError as error:
            raise StepError(f"{path}: cannot read: {error.strerror}; run {target}") from error
        except json.JSONDecodeError as error:
            raise StepError(f"{path}: not JSON: {error}") from error
    text = report.tank_tables(records["tank"], records["ringdown"], records["tank_study"],
                              records["tank_crossings"], str(build))
    args.out.write_text(text)
    print(f"wrote {args.out}")


def run_ringdown(args) -> None:
    started = time.perf_counter()
    build = args.build or pathlib.Path("build/rtps60")
    read_sizing(build)
    corner = named_corner(spec.corners(args.limits), ringdown.CORNER)
    bench, lines, cell = obt_inputs(build, "ringdown.sp", args.extracted)
    ac_bench = obt_inputs(build, ringdown.AC_DECK, args.extracted)[0]
    code = ringdown.CODE
    found = ringdown.run(build / "runs" / "ringdown", ac_bench, bench, corner, cell, lines)
    ac_hz = found["ac_hz"]
    result = ringdown.compare(found["frequency_hz"], ac_hz)
    kick = ringdown.KICK
    seconds = time.perf_counter() - started
    for row in found["resonances"]:
        print(f"ring-down: Re(Y) at the parallel resonance {row['frequency_hz'] / 1e9:.4f} GHz: "
              f"{row['real_s'] * 1e3:.3f} mS (decays)")
    for each in found["kicks"]:
        print(f"ring-down: kick of {each['kick_a'] * 1e3:g} mA, "
              f"{found['kick_width_s'] * 1e12:.1f} ps flat: {each['frequency_hz'] / 1e9:.4f} GHz")
    print(f"ring-down at {corner.name}, code {code}: {found['frequency_hz'] / 1e9:.4f} GHz over "
          f"{found['periods']} periods from {found['from_s'] * 1e9:.3f} ns (kicks "
          f"{100 * found['kick_spread']:.2f} % apart), against the band of "
          f"the same circuit's .ac {ac_hz / 1e9:.4f} GHz: {100 * result['change']:+.2f} % (within "
          f"{100 * result['tolerance']:g} %: {'holds' if result['holds'] else 'FAILS'})")
    write_files(build, {"ringdown.json": json.dumps({
        "corner": corner.name, "code": code, "bench": str(build / "benches" / "ringdown.sp"),
        "ac_raw": str(build / "runs" / "ringdown" / "ac" / "ringac.raw"),
        "extracted": str(args.extracted), "tail_a": ringdown.TAIL_A,
        "kick": {"delay_s": kick.delay_s, "edge_s": kick.edge_s, "width_s": found["kick_width_s"],
                 "currents_a": list(ringdown.KICKS_A)},
        "step_s": ringdown.STEP_S, "stop_s": ringdown.STOP_S, "skipped_periods": ringdown.SKIPPED,
        **found, **result, "seconds": round(seconds, 1)}, indent=1) + "\n"})
    print(f"wrote {build / 'ringdown.json'} ({seconds:.0f} s)")
    if not result["holds"]:
        raise StepError(f"ring-down {found['frequency_hz'] / 1e9:.4f} GHz against the .ac band "
                        f"{ac_hz / 1e9:.4f} GHz: {100 * result['change']:+.2f} %, outside "
                        f"{100 * result['tolerance']:g} %")


def markers(args) -> None:
    for path in args.gds:
        count = gds.mark_resistors(path)
        print(f"{path}: EXTBlock over {count} poly resistor{'s' * (count != 1)}")


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="nilgai-shift")
    steps = top.add_subparsers(dest="step", required=True)

    step = steps.add_parser("size", help="check the description, characterise the load and "
                                         "write sizing.json with the code table")
    step.add_argument("description", type=pathlib.Path)
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=size)

    step = steps.add_parser("study-load", help="search the load's design space")
    step.add_argument("description", type=pathlib.Path)
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=study_load)

    step = steps.add_parser("study-margin", help="size the load, series line and coupler "
                                                 "together on the phase shifter's figures")
    step.add_argument("description", type=pathlib.Path)
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=study_margin)

    step = steps.add_parser("render", help="render the cell and bench netlists")
    step.add_argument("--build", type=pathlib.Path)
    step.set_defaults(run=render_step)

    step = steps.add_parser("layout", help="draw the devices and write the Magic Tcl")
    step.add_argument("--build", type=pathlib.Path)
    step.set_defaults(run=layout)

    step = steps.add_parser("compare-load", help="extracted load against its schematic")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--extracted", type=pathlib.Path, required=True)
    step.add_argument("--code", type=int, action="append",
                      help="a code to compare; both ends of the code table if none is given")
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=compare_load)

    step = steps.add_parser("loss-split", help="the extracted load's loss split by part")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--extracted", type=pathlib.Path, required=True)
    step.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds/rtps_load.gds"))
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=loss_split)

    step = steps.add_parser("check-lines", help="line models against their second computations")
    step.add_argument("--build", type=pathlib.Path)
    step.set_defaults(run=check_lines)

    step = steps.add_parser("check-strips", help="Magic's strip-to-shield capacitance of the "
                            "drawn coupler against the model")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds/rtps60.gds"))
    step.set_defaults(run=check_strips)

    step = steps.add_parser("plot", help="draw the load's curves and the study into PNG files")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--plots", type=pathlib.Path, default=pathlib.Path("build/plots"))
    step.set_defaults(run=plot)

    step = steps.add_parser("plot-sparam", help="draw the sign-off's sparam runs into PNG files")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--signoff", type=pathlib.Path, default=pathlib.Path("build/signoff/rtps60"))
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.add_argument("--plots", type=pathlib.Path, default=pathlib.Path("build/plots"))
    step.set_defaults(run=plot_sparam)

    step = steps.add_parser("report-load", help="tabulate the load bench of the last sign-off run")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--signoff", type=pathlib.Path, default=pathlib.Path("build/signoff/rtps60"))
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.add_argument("--out", type=pathlib.Path, required=True)
    step.set_defaults(run=report_load)

    step = steps.add_parser("check-analytic", help="analytic phase shifter against the sparam bench")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=check_analytic)

    step = steps.add_parser("report-lines", help="tabulate the coupler, lines and their checks")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--out", type=pathlib.Path, required=True)
    step.set_defaults(run=report_lines)

    step = steps.add_parser("report-layout", help="tabulate the drawn phase shifter")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds/rtps60.gds"))
    step.add_argument("--signoff", type=pathlib.Path, default=pathlib.Path("build/signoff/rtps60"))
    step.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/layout_figures.rst"))
    step.set_defaults(run=report_layout)

    step = steps.add_parser("report-sparam", help="tabulate the sparam bench and the analytic check")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--signoff", type=pathlib.Path, default=pathlib.Path("build/signoff/rtps60"))
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    step.set_defaults(run=report_sparam)

    step = steps.add_parser("crossings", help="run the sparam bench at the crossing corners "
                                              "on the extracted load")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--extracted", type=pathlib.Path,
                      default=pathlib.Path("build/extracted/rtps_load.spice"))
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=run_crossings)

    step = steps.add_parser("report-crossings", help="tabulate the last run at the crossings")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/sparam_crossings.rst"))
    step.set_defaults(run=report_crossings)

    step = steps.add_parser("tank", help="the test-mode tank at the corners, the tail window "
                                         "and the predicted residual")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--extracted", type=pathlib.Path,
                      default=pathlib.Path("build/extracted/rtps_load.spice"))
    step.add_argument("--signoff", type=pathlib.Path, default=pathlib.Path("build/signoff/rtps60"))
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.add_argument("--plots", type=pathlib.Path, default=pathlib.Path("build/plots"))
    step.set_defaults(run=run_tank)

    step = steps.add_parser("report-tank", help="tabulate the last tank, ring-down, study and "
                                                "crossing runs")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/obt_tank_figures.rst"))
    step.set_defaults(run=report_tank)

    step = steps.add_parser("tank-crossings", help="the test-mode tank at the crossing corners")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--extracted", type=pathlib.Path,
                      default=pathlib.Path("build/extracted/rtps_load.spice"))
    step.set_defaults(run=tank_crossings)

    step = steps.add_parser("study-tank", help="OBT lines and far ends on the sparam and tank "
                                               "benches")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--extracted", type=pathlib.Path,
                      default=pathlib.Path("build/extracted/rtps_load.spice"))
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=study_tank)

    step = steps.add_parser("ringdown", help="the tank's band from a ring-down against the .ac")
    step.add_argument("--build", type=pathlib.Path)
    step.add_argument("--extracted", type=pathlib.Path,
                      default=pathlib.Path("build/extracted/rtps_load.spice"))
    step.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    step.set_defaults(run=run_ringdown)

    step = steps.add_parser("markers", help="add the kit markers that Magic leaves out")
    step.add_argument("gds", type=pathlib.Path, nargs="+")
    step.set_defaults(run=markers)
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (buildfiles.BuildFileError, description.DescriptionError, StepError, magic.MagicError,
            gds.GdsError, study.LoadError, ngspice.NgspiceError, spec.SpecError, compare.CompareError,
            plots.PlotError, report.ReportError, rtps_load.LayoutError,
            drawn.DrawnError, stack.StackError, cscpw.ModelError, coupler.SynthesisError,
            coupled.LineError, netlist.NetlistError, field2d.FieldError, evenodd.EvenOddError,
            models.ModelsError, linecheck.CheckError, agreement.AgreementError,
            touchstone.TouchstoneError, analysis.RtpsError, stripcap.StripCapError,
            measure.MeasureError, cold_end.ColdEndError, crossings.CrossingError,
            margin.MarginError, split.SplitError, hand.HandError, band.BandError,
            residual.ResidualError, window.WindowError, tank.TankError, tail.TailError,
            ringdown.RingdownError, obt_study.StudyError) as error:
        for line in str(error).splitlines():
            print(f"nilgai-shift: {line}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
