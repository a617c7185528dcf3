# ---------------------------------------------------------------------------
# spice.py : Jinja2 environment of the SPICE templates
# ---------------------------------------------------------------------------

import pathlib
import types

import jinja2

TEMPLATES = pathlib.Path(__file__).resolve().parents[2] / "templates"


def microns(value: float) -> str:
    return f"{value:.4g}u"


def general(value: float) -> str:
    return f"{value:.6g}"


def environment(folder: pathlib.Path = TEMPLATES) -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.filters["um"] = microns
    env.filters["g"] = general
    return env


def record(mapping: dict) -> types.SimpleNamespace:
    return types.SimpleNamespace(**mapping)


def obt_record(obt: dict) -> types.SimpleNamespace:
    """The OBT's sizes for the templates; a far end of None draws none."""
    far_end = obt["far_end"]
    return record({**obt, "far_end": record(far_end) if far_end else None,
                   "vga_test_state": record(obt["vga_test_state"])})


def codes(table: list[float]) -> list[types.SimpleNamespace]:
    """The code table as the benches step through it: index and V_GS."""
    return [record({"index": index, "vgs": vgs}) for index, vgs in enumerate(table)]
