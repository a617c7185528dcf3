# ---------------------------------------------------------------------------
# render.py : Jinja2 rendering of cells and benches
# ---------------------------------------------------------------------------

import dataclasses

from nilgai_shift import spice
from nilgai_shift.load import study
from nilgai_shift.obt import ringdown, tank
from nilgai_shift.rtps import analysis


def load_context(sizing: dict, source: str) -> dict:
    load = sizing["load"]
    budget = sizing["budget"]
    frequency_hz = sizing["design"]["frequency_ghz"] * 1e9
    line = sizing["lines"]["series_line"]
    per_metre = line["per_unit_length"]
    length = per_metre["length_m"]
    totals = {"r": per_metre["resistance"] * length, "l": per_metre["inductance"] * length,
              "c": per_metre["capacitance"] * length}
    context = study.cell_context(load, source)
    context.update({
        "frequency_ghz": sizing["design"]["frequency_ghz"],
        "frequency_hz":  frequency_hz,
        "line":          spice.record({**line, **study.sized_line(line, frequency_hz), **totals}),
        "budget":        spice.record({**budget, "fixed_db": budget["coupler_loss_db"]
                                       + budget["blocks_and_obt_db"]}),
        "reference_ohm": analysis.REFERENCE_OHM,
        "codes":         spice.codes(load["code_table"]),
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
    blocks = sizing["blocks"]
    obt = sizing["obt"]
    return {
        "source":         source,
        "frequency_ghz":  frequency_ghz,
        "frequency_hz":   frequency_ghz * 1e9,
        "lines_ghz":      sizing["coupler"]["per_unit_length"]["frequency_hz"] / 1e9,
        "reference_ohm":  analysis.REFERENCE_OHM,
        "obt":            spice.obt_record(obt),
        "sweep":          spice.record({"start_ghz": start, "stop_ghz": stop, "points": SWEEP_POINTS,
                                        "start_hz": start * 1e9, "stop_hz": stop * 1e9,
                                        "centre_index": centre}),
        "dc_block":       spice.record(blocks["dc_block"]),
        "stub_capacitor": spice.record(blocks["stub_capacitor"]),
        "stub_resistor":  spice.record(blocks["stub_resistor"]),
        "codes":          spice.codes(sizing["load"]["code_table"]),
    }


def tank_context(sizing: dict, source: str) -> dict:
    obt = sizing["obt"]
    blocks = sizing["blocks"]
    sweep = tank.SWEEP
    return {
        "source":         source,
        "lines_ghz":      tank.band_middle_hz(sizing) / 1e9,
        "obt":            spice.obt_record(obt),
        "side_current_ma": obt["tail_current_ma"] / 2,
        "side_current_a": obt["tail_current_ma"] / 2 * 1e-3,
        "tail_current_a": obt["tail_current_ma"] * 1e-3,
        "vdd_v":          sizing["design"]["vdd_v"],
        "sweep":          spice.record({"start_ghz": sweep.start_hz / 1e9,
                                        "stop_ghz": sweep.stop_hz / 1e9,
                                        "step_mhz": sweep.step_hz / 1e6, "points": sweep.points,
                                        "start_hz": sweep.start_hz, "stop_hz": sweep.stop_hz}),
        "dc_block":       spice.record(blocks["dc_block"]),
        "stub_capacitor": spice.record(blocks["stub_capacitor"]),
        "stub_resistor":  spice.record(blocks["stub_resistor"]),
        "codes":          spice.codes(sizing["load"]["code_table"]),
    }


def ringdown_context(sizing: dict, source: str) -> dict:
    context = tank_context(sizing, source)
    kick = ringdown.KICK
    table = sizing["load"]["code_table"]
    if not 0 <= ringdown.CODE < len(table):
        raise ValueError(f"ring-down code {ringdown.CODE} is not in the {len(table)}-code table")
    context.update({
        "code":    spice.codes(table)[ringdown.CODE],
        "kick":    spice.record({**dataclasses.asdict(kick), "current_ma": kick.current_a * 1e3,
                                 "delay_ps": kick.delay_s * 1e12, "edge_ps": kick.edge_s * 1e12,
                                 "width_ps": kick.width_s * 1e12}),
        "ring_tail_a":  ringdown.TAIL_A,
        "kick_list":    " and ".join(f"{current * 1e3:g} mA" for current in ringdown.KICKS_A),
        "ring_tail_ma": ringdown.TAIL_A * 1e3,
        "step_s":  ringdown.STEP_S,
        "stop_s":  ringdown.STOP_S,
        "step_ps": ringdown.STEP_S * 1e12,
        "stop_ns": ringdown.STOP_S * 1e9,
        "steps":   round(ringdown.STOP_S / ringdown.STEP_S),
        "skipped": ringdown.SKIPPED,
        "measured": ringdown.MEASURED,
    })
    return context


def render_all(sizing: dict, source: str) -> dict[str, str]:
    """Text of every cell and bench, keyed by its path under the build folder."""
    env = spice.environment()
    context = load_context(sizing, source)
    return {
        "cells/rtps_load.spice": env.get_template("cells/rtps_load.spice.j2").render(context),
        "cells/rtps60.spice":    env.get_template("cells/rtps60.spice.j2").render(
            sparam_context(sizing, source)),
        "benches/load.sp":       env.get_template("benches/load.sp.j2").render(context),
        "benches/sparam.sp":     env.get_template("benches/sparam.sp.j2").render(
            sparam_context(sizing, source)),
        "benches/tank.sp":       env.get_template("benches/tank.sp.j2").render(
            tank_context(sizing, source)),
        "benches/ringdown.sp":   env.get_template("benches/ringdown.sp.j2").render(
            {**ringdown_context(sizing, source), "transient": True}),
        "benches/ringdown_ac.sp": env.get_template("benches/ringdown.sp.j2").render(
            {**ringdown_context(sizing, source), "transient": False}),
    }
