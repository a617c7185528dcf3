# ---------------------------------------------------------------------------
# models.py : line sizing records and the lines.spice netlist
# ---------------------------------------------------------------------------

import dataclasses
import hashlib
import json
import math
import time

import numpy as np

from nilgai_shift.lines import coupled, coupler, cscpw, meander, microstrip, netlist, stack as stacks

SINGLE_LINES = ("series_line", "feed_stub", "obt_line")
FOLDED_LINES = ("feed_stub", "obt_line")   # drawn folded, one on each strip
SIDES        = ("a", "b")
REACH_PITCHES = 3.05                        # runs within three pitches of each other couple


class ModelsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def coupled_record(line: coupled.CoupledLine) -> dict:
    return {"resistance_ohm_per_m": line.resistance.tolist(),
            "inductance_h_per_m": line.inductance.tolist(),
            "shunt": dataclasses.asdict(line.shunt),
            "length_m": line.length_m, "frequency_hz": line.frequency_hz}


def coupled_from(record: dict) -> coupled.CoupledLine:
    try:
        return coupled.CoupledLine(np.array(record["resistance_ohm_per_m"]),
                                   np.array(record["inductance_h_per_m"]),
                                   coupled.ShuntNetwork(**record["shunt"]),
                                   record["length_m"], record["frequency_hz"])
    except (KeyError, TypeError) as error:
        raise ModelsError(f"coupled line record: missing or garbled {error}") from error


def single_record(line: coupled.SingleLine) -> dict:
    return dataclasses.asdict(line)


def single_from(record: dict) -> coupled.SingleLine:
    try:
        return coupled.SingleLine(**record)
    except TypeError as error:
        raise ModelsError(f"single line record: missing or garbled field: {error}") from error


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def size_lines(design, kit: str, frequency_hz: float) -> dict:
    """Coupler and single lines of DESIGN on the kit's stack, as sizing records."""
    started = time.perf_counter()
    stack, rules = stacks.load(kit), stacks.rules(kit)
    result = coupler.synthesise(design.coupler, stack, rules, frequency_hz)
    records = {"coupler": {"geometry": result["geometry"],
                           "figures": {key: float(value) for key, value in result["figures"].items()},
                           "response": result["response"],
                           "per_unit_length": coupled_record(result["line"])}}
    targets = {"series_line": design.load.series_line, "feed_stub": design.lines.feed_stub,
               "obt_line": design.lines.obt_line}
    lines = {}
    for name in SINGLE_LINES:
        target = targets[name]
        sized = coupler.microstrip(target.impedance_ohm, target.length_deg, stack, rules,
                                   frequency_hz)
        line = sized.pop("line")
        lines[name] = {**{key: float(value) if not isinstance(value, bool) else value
                          for key, value in sized.items()},
                       "length_deg": target.length_deg, "strip": "TopMetal2",
                       "plane": "Metal1", "per_unit_length": single_record(line)}
    records["lines"] = lines
    records["stack"] = {"source": stack.source, "notes": list(stack.notes)}
    records["line_timing"] = {"seconds": round(time.perf_counter() - started, 1),
                              "work": "stack and rules read, coupler synthesised, three "
                                      "microstrips sized, one process on one machine"}
    return records


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def _records(sizing: dict) -> tuple[dict, dict]:
    try:
        record = sizing["coupler"]
        lines = sizing["lines"]
    except KeyError as error:
        raise ModelsError(f"sizing: no {error} record; run nilgai-shift size") from error
    for name in SINGLE_LINES:
        if name not in lines:
            raise ModelsError(f"sizing: no line record {name}; run nilgai-shift size")
    return record, lines


def _folded(sizing: dict, lines: dict, singles: dict[str, coupled.SingleLine],
            drawn: dict | None, straight: tuple = ()) -> list[str]:
    """Subcircuits feed_stub_a, feed_stub_b, obt_line_a and obt_line_b.

    With DRAWN, the lines of the layout plan, each is the drawn path with its
    runs coupled (meander.ladder); without it, or for a kind named in STRAIGHT,
    each is the straight line again.
    """
    for kind in straight:
        if kind not in FOLDED_LINES:
            raise ModelsError(f"{kind!r} is not a folded line ({', '.join(FOLDED_LINES)})")
    text = []
    stack = None
    for kind in FOLDED_LINES:
        for side in SIDES:
            name = f"{kind}_{side}"
            if drawn is None or kind in straight:
                reason = "no drawn path was given" if drawn is None else \
                    "this variant's line has no drawn path"
                text.append(f"* {name}: straight, as {kind} ({reason})")
                text.append(netlist.single_ltra(name, singles[kind]))
                continue
            try:
                record = drawn[name]
                points, pitch = record["points_um"], float(record["pitch_um"])
                width = float(record["width_um"])
            except (KeyError, TypeError, ValueError) as error:
                raise ModelsError(f"layout plan: no drawn path of {name} ({error})") from error
            if abs(width - lines[kind]["width_um"]) > 1e-6:
                raise ModelsError(f"layout plan: {name} is drawn {width:g} um wide, "
                                  f"sized {lines[kind]['width_um']:g} um")
            if stack is None:
                try:
                    stack = stacks.load(sizing["design"]["kit"])
                except (KeyError, TypeError) as error:
                    raise ModelsError(f"sizing: no kit ({error})") from error
            try:
                section = meander.CrossSection(width, stack, lines[kind]["strip"],
                                               lines[kind]["plane"])
                fold = meander.Fold(points, dataclasses.replace(
                    singles[kind], length_m=meander.path_length(points) * 1e-6), section,
                    REACH_PITCHES * pitch)
            except meander.MeanderError as error:
                raise ModelsError(f"layout plan: {name}: {error}") from error
            text.append(f"* {name}: drawn path of the layout plan, {len(points)} points, "
                        f"{fold.length_um:.3f} um, runs at a {pitch:g} um pitch coupled within "
                        f"{REACH_PITCHES * pitch:g} um")
            text.append(meander.ladder(name, fold))
    return text


def _netlist(sizing: dict, title: str, use: str, pair: coupled.CoupledLine,
             singles: dict[str, coupled.SingleLine], drawn: dict | None = None,
             straight: tuple = ()) -> str:
    record, lines = _records(sizing)
    geometry = record["geometry"]
    digest = hashlib.sha256(json.dumps([geometry, {name: lines[name].get("width_um")
                                                   for name in sorted(lines)}],
                                       sort_keys=True).encode()).hexdigest()[:16]
    text = [title,
            f"* generated by nilgai-shift render from {sizing.get('source', 'sizing.json')}, "
            f"synthesised geometry (the drawn geometry replaces it once readback exists)",
            f"* geometry source: synthesis, digest {digest}",
            ("* folded lines: feed stubs and OBT lines on the paths of the layout plan, "
             "not read back from the GDS" if drawn is not None and not straight else
             "* folded lines: feed stubs and OBT lines straight, no layout plan given"
             if drawn is None else
             f"* folded lines: on the paths of the layout plan but {', '.join(straight)} "
             f"straight"),
            f"* coupler: W_S {geometry['strip_width']} um, S {geometry['spacing']} um, "
            f"W_G {geometry['ground_width']} um, G {geometry['gap']} um, "
            f"shield {geometry['shield']} {geometry['cut']} cut, length {geometry['length']} um",
            f"* R and L hold at {pair.frequency_hz / 1e9:g} GHz, {use}",
            "* The ladder serves .tran as well. The CPL version of the same matrices is left",
            "* out: with this coupler's series loss ngspice's CPL diverges in .tran.",
            "", netlist.coupler_ladder("coupler", pair)]
    for name in SINGLE_LINES:
        entry = lines[name]
        met = "" if entry["met"] else (f", target {entry['target_ohm']:g} ohm not reachable "
                                       f"with a {entry['strip']} microstrip")
        text.append(f"* {name}: {entry['strip']} over {entry['plane']}, W {entry['width_um']} um, "
                    f"{entry['length_um']} um, {entry['impedance_ohm']:.1f} ohm{met}")
        text.append(netlist.single_ltra(name, singles[name]))
    text += _folded(sizing, lines, singles, drawn, straight)
    return "\n".join(text)


def lines_spice(sizing: dict, drawn: dict | None = None, straight: tuple = ()) -> str:
    """Text of models/lines.spice from the line records of sizing.json, with the
    folded lines on their drawn paths where DRAWN (the layout plan's lines) is
    given, but for the kinds named in STRAIGHT."""
    record, lines = _records(sizing)
    return _netlist(sizing, "* lines.spice : line models of rtps60", "for the S-parameter benches",
                    coupled_from(record["per_unit_length"]),
                    {name: single_from(lines[name]["per_unit_length"]) for name in SINGLE_LINES},
                    drawn, straight)


def lines_at(sizing: dict, frequency_hz: float, drawn: dict | None = None,
             straight: tuple = ()) -> str:
    """Text of a lines.spice whose R and L are recomputed at FREQUENCY_HZ.

    C and the lengths stay as sized; R and L come from the sized coupler
    geometry and each single line's width, on the same mesh as the sizing.
    """
    if (isinstance(frequency_hz, bool) or not isinstance(frequency_hz, (int, float))
            or not math.isfinite(frequency_hz) or frequency_hz <= 0):
        raise ModelsError(f"line models at {frequency_hz!r} Hz: the frequency must be above 0")
    record, lines = _records(sizing)
    try:
        stack = stacks.load(sizing["design"]["kit"])
        geometry = cscpw.Geometry(**record["geometry"])
    except (KeyError, TypeError) as error:
        raise ModelsError(f"sizing: no kit or coupler geometry ({error})") from error
    sized = coupled_from(record["per_unit_length"])
    fresh = cscpw.coupled_line(geometry, stack, frequency_hz, coupler.FINAL_DENSITY)
    pair = dataclasses.replace(sized, resistance=fresh.resistance, inductance=fresh.inductance,
                               frequency_hz=frequency_hz)
    singles = {}
    for name in SINGLE_LINES:
        line = single_from(lines[name]["per_unit_length"])
        try:
            shape = microstrip.Microstrip(lines[name]["width_um"], line.length_m * 1e6,
                                          lines[name]["strip"], lines[name]["plane"])
        except KeyError as error:
            raise ModelsError(f"sizing: line record {name} has no {error}") from error
        fresh = microstrip.single_line(shape, stack, frequency_hz, coupler.FINAL_DENSITY)
        singles[name] = dataclasses.replace(line, resistance=fresh.resistance,
                                            inductance=fresh.inductance,
                                            frequency_hz=frequency_hz)
    ghz = f"{frequency_hz / 1e9:g}"
    return _netlist(sizing, f"* lines_band.spice : line models of rtps60 at {ghz} GHz",
                    f"for the OBT benches (test-mode tank, pair and ring-down)", pair, singles,
                    drawn, straight)
