# ---------------------------------------------------------------------------
# cli.py : command line of nilgai-shift
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import json
import pathlib
import shutil
import sys
import tempfile

from nilgai_shift import description, magic, render
from nilgai_shift.layout import gds, rtps_load

SIZING_VERSION = 1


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
    try:
        sizing = json.loads(path.read_text())
    except OSError as error:
        raise StepError(f"{path}: cannot read: {error.strerror}; run nilgai-shift size first") from error
    except json.JSONDecodeError as error:
        raise StepError(f"{path}: garbled: {error}") from error
    if sizing.get("version") != SIZING_VERSION:
        raise StepError(f"{path}: version {sizing.get('version')}, expected {SIZING_VERSION}")
    return sizing


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def size(args) -> None:
    design = description.load(args.description)
    record = dataclasses.asdict(design)
    sizing = {
        "version": SIZING_VERSION,
        "source":  str(args.description),
        "design":  {key: record[key] for key in ("name", "kit", "frequency_ghz", "vdd_v")},
        "load":    record["load"],
    }
    build = args.build or pathlib.Path("build") / design.name
    write_files(build, {"sizing.json": json.dumps(sizing, indent=2) + "\n"})


def render_step(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    write_files(build, render.render_all(sizing, sizing["source"]))


def layout(args) -> None:
    build = args.build or pathlib.Path("build/rtps60")
    sizing = read_sizing(build)
    target = build / "layout"
    stage = pathlib.Path(tempfile.mkdtemp(dir=build, prefix=".layout-"))
    try:
        script = rtps_load.device_script(sizing)
        (stage / "devices.tcl").write_text(script.text())
        output = magic.run(stage / "devices.tcl", sizing["design"]["kit"], stage)
        cells = rtps_load.device_cells(output, stage)
        gds_path = pathlib.Path("..") / ".." / "gds" / "rtps_load.gds"
        (stage / "rtps_load.tcl").write_text(rtps_load.cell_script(sizing, cells, gds_path).text())
    except Exception:
        shutil.rmtree(stage, ignore_errors=True)
        raise
    if target.exists():
        shutil.rmtree(target)
    stage.replace(target)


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

    step = steps.add_parser("size", help="check the description and write sizing.json")
    step.add_argument("description", type=pathlib.Path)
    step.add_argument("--build", type=pathlib.Path)
    step.set_defaults(run=size)

    step = steps.add_parser("render", help="render the cell and bench netlists")
    step.add_argument("--build", type=pathlib.Path)
    step.set_defaults(run=render_step)

    step = steps.add_parser("layout", help="draw the devices and write the Magic Tcl")
    step.add_argument("--build", type=pathlib.Path)
    step.set_defaults(run=layout)

    step = steps.add_parser("markers", help="add the kit markers that Magic leaves out")
    step.add_argument("gds", type=pathlib.Path, nargs="+")
    step.set_defaults(run=markers)
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (description.DescriptionError, StepError, magic.MagicError, gds.GdsError,
            rtps_load.LayoutError) as error:
        print(f"nilgai-shift: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
