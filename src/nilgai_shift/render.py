# ---------------------------------------------------------------------------
# render.py : Jinja2 rendering of cells and benches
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


def _record(mapping: dict) -> types.SimpleNamespace:
    return types.SimpleNamespace(**mapping)


def load_context(sizing: dict, source: str) -> dict:
    load = sizing["load"]
    varactor = dict(load["varactor"])
    varactor["instance_width_um"] = varactor["finger_width_um"] * varactor["fingers_per_instance"]
    frequency_ghz = sizing["design"]["frequency_ghz"]
    return {
        "source":        source,
        "varactor":      _record(varactor),
        "resistor":      _record(load["bias_resistor"]),
        "capacitor":     _record(load["decoupling"]),
        "frequency_ghz": frequency_ghz,
        "frequency_hz":  frequency_ghz * 1e9,
        "codes":         [_record({"index": index, "volts": volts})
                          for index, volts in enumerate(load["code_table"])],
    }


def render_all(sizing: dict, source: str) -> dict[str, str]:
    """Text of every cell and bench, keyed by its path under the build folder."""
    env = environment()
    context = load_context(sizing, source)
    return {
        "cells/rtps_load.spice": env.get_template("cells/rtps_load.spice.j2").render(context),
        "benches/load.sp":       env.get_template("benches/load.sp.j2").render(context),
    }
