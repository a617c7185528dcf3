# ---------------------------------------------------------------------------
# render.py : Jinja2 rendering of cells and benches
# ---------------------------------------------------------------------------

import math
import pathlib
import types

import jinja2

from nilgai_shift import rtps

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


def cell_context(load: dict, source: str) -> dict:
    varactor = dict(load["varactor"])
    varactor["instance_width_um"] = varactor["finger_width_um"] * varactor["fingers_per_instance"]
    return {
        "source":    source,
        "cell_name": "rtps_load",
        "varactor":  _record(varactor),
        "resistor":  _record(load["bias_resistor"]),
        "capacitor": _record(load["decoupling"]),
    }


def load_context(sizing: dict, source: str) -> dict:
    load = sizing["load"]
    budget = sizing["budget"]
    frequency_hz = sizing["design"]["frequency_ghz"] * 1e9
    line = load["series_line"]
    elements = rtps.line_elements(line["impedance_ohm"], math.radians(line["length_deg"]),
                                  budget["line_quality"], frequency_hz)
    context = cell_context(load, source)
    context.update({
        "frequency_ghz": sizing["design"]["frequency_ghz"],
        "frequency_hz":  frequency_hz,
        "line":          _record({**line, **elements}),
        "budget":        _record({**budget, "fixed_db": budget["coupler_loss_db"]
                                  + budget["blocks_and_obt_db"]}),
        "reference_ohm": rtps.REFERENCE_OHM,
        "codes":         [_record({"index": index, "volts": volts})
                          for index, volts in enumerate(load["code_table"])],
    })
    return context


SWEEP_GHZ    = (50.0, 70.0)
SWEEP_POINTS = 21


def sparam_context(sizing: dict, source: str) -> dict:
    frequency_ghz = sizing["design"]["frequency_ghz"]
    start, stop = SWEEP_GHZ
    step = (stop - start) / (SWEEP_POINTS - 1)
    centre = round((frequency_ghz - start) / step)
    if not 0 <= centre < SWEEP_POINTS or abs(start + centre * step - frequency_ghz) > 1e-9:
        raise ValueError(f"{frequency_ghz} GHz is not a point of the {start}-{stop} GHz sweep")
    obt = sizing["lines"]["obt_line"]
    blocks = sizing["blocks"]
    return {
        "source":         source,
        "frequency_ghz":  frequency_ghz,
        "lines_ghz":      sizing["coupler"]["per_unit_length"]["frequency_hz"] / 1e9,
        "reference_ohm":  rtps.REFERENCE_OHM,
        "obt_open_ohm":   round(obt["impedance_ohm"] / math.tan(math.radians(obt["length_deg"])), 1),
        "sweep":          _record({"start_ghz": start, "stop_ghz": stop, "points": SWEEP_POINTS,
                                   "start_hz": start * 1e9, "stop_hz": stop * 1e9,
                                   "centre_index": centre}),
        "dc_block":       _record(blocks["dc_block"]),
        "stub_capacitor": _record(blocks["stub_capacitor"]),
        "stub_resistor":  _record(blocks["stub_resistor"]),
        "codes":          [_record({"index": index, "volts": volts})
                           for index, volts in enumerate(sizing["load"]["code_table"])],
    }


def render_all(sizing: dict, source: str) -> dict[str, str]:
    """Text of every cell and bench, keyed by its path under the build folder."""
    env = environment()
    context = load_context(sizing, source)
    return {
        "cells/rtps_load.spice": env.get_template("cells/rtps_load.spice.j2").render(context),
        "cells/rtps60.spice":    env.get_template("cells/rtps60.spice.j2").render(
            sparam_context(sizing, source)),
        "benches/load.sp":       env.get_template("benches/load.sp.j2").render(context),
        "benches/sparam.sp":     env.get_template("benches/sparam.sp.j2").render(
            sparam_context(sizing, source)),
    }
