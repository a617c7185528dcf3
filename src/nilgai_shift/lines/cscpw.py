# ---------------------------------------------------------------------------
# cscpw.py : coupled slow-wave coplanar waveguide model
# ---------------------------------------------------------------------------
"""Per-unit-length model of a CS-CPW and of a single microstrip.

Capacitances come from field paths in the plate, angle, fringe, up and down
regions of each strip (quasi-static, paths defined in this module). R and L
come from a magneto-quasi-static partial-inductance mesh of each conductor's
cross-section, reduced to two signal strips and one ground. No field solver
is used.
"""

import dataclasses
import math

import numpy as np
from scipy import special

from nilgai_shift.lines import coupled
from nilgai_shift.lines.stack import EPS0, MU0, Stack

CUTS          = ("none", "uncut", "centre", "side")
SHIELDS       = ("Metal4", "Metal5")
STRIP_LAYERS  = ("TopMetal1", "TopMetal2")
PLANE_LAYER   = "Metal1"
GRID_UM       = 0.005
WIDTH_MAX_UM  = 30.0

# Mesh: edge cell as a fraction of the skin depth, largest growth between cells
EDGE_CELL     = 0.5
GROWTH        = 1.4
NEAR_SIZES    = 2.5


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Geometry:
    """Lateral dimensions of a CS-CPW in um, named as in the thesis's figure I-9."""
    strip_width:  float
    spacing:      float
    ground_width: float
    gap:          float
    finger_width: float
    finger_space: float
    cut:          str
    cut_width:    float
    shield:       str
    length:       float

    def __post_init__(self):
        for name in ("strip_width", "spacing", "ground_width", "gap", "finger_width",
                     "finger_space", "cut_width", "length"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"geometry: {name} = {value!r} must be a positive number")
        if self.cut not in CUTS:
            raise ModelError(f"geometry: cut {self.cut!r} is not one of {', '.join(CUTS)}")
        if self.shield not in SHIELDS:
            raise ModelError(f"geometry: shield {self.shield!r} is not one of {', '.join(SHIELDS)}")

    @property
    def pitch(self) -> float:
        return self.finger_width + self.finger_space


def rule_faults(geometry: Geometry, rules: dict[str, float]) -> list[str]:
    """Kit width and spacing rules that the geometry breaks, one line each."""
    faults = []

    def need(value, least, what, rule):
        if value < least - 1e-9:
            faults.append(f"{what} {value:g} um is below {least:g} um ({rule})")

    for name in ("strip_width", "spacing", "ground_width", "gap", "finger_width",
                 "finger_space", "cut_width", "length"):
        value = getattr(geometry, name)
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            faults.append(f"{name} {value:g} um is off the {GRID_UM} um grid")

    # Strips: TopMetal2 over TopMetal1 with a TopVia2 row
    via_row = rules["TV2_a"] + 2 * max(rules["TV2_c"], rules["TV2_d"])
    for name, value in (("strip width", geometry.strip_width),
                        ("ground width", geometry.ground_width)):
        need(value, rules["TM2_a"], name, "TM2.a")
        need(value, rules["TM1_a"], name, "TM1.a")
        need(value, via_row, name, "TV2.a with TV2.c and TV2.d")
        if value > WIDTH_MAX_UM:
            faults.append(f"{name} {value:g} um is above the design limit of {WIDTH_MAX_UM:g} um "
                          f"(kept below the kit's slit rule for wide plates)")
    long_run = geometry.length > rules["TM2_bR_cr"]
    for name, value, widths in (("spacing", geometry.spacing, (geometry.strip_width,)),
                                ("gap", geometry.gap, (geometry.strip_width, geometry.ground_width))):
        need(value, rules["TM2_b"], name, "TM2.b")
        need(value, rules["TM1_b"], name, "TM1.b")
        if long_run and max(widths) > rules["TM2_bR_w"]:
            need(value, rules["TM2_bR"], name, "TM2.bR")

    # Shield fingers
    if geometry.cut != "none":
        need(geometry.finger_width, rules["Mn_a"], "finger width", "Mn.a")
        need(geometry.finger_space, rules["Mn_b"], "finger space", "Mn.b")
        need(geometry.cut_width, rules["Mn_b"], "cut width", "Mn.b")
        finger_length = 2 * (geometry.spacing / 2 + geometry.strip_width + geometry.gap
                             + geometry.ground_width)
        if geometry.finger_width > rules["Mn_e_w"] and finger_length > rules["Mn_e_cr"]:
            need(geometry.finger_space, rules["Mn_e"], "finger space", "Mn.e")
        if geometry.finger_width > rules["Mn_f_w"] and finger_length > rules["Mn_f_cr"]:
            need(geometry.finger_space, rules["Mn_f"], "finger space", "Mn.f")
    return faults


@dataclasses.dataclass(frozen=True)
class Heights:
    shield_top:   float
    strip_bottom: float
    strip_top:    float
    plate:        float   # h, strip bottom to shield top
    thickness:    float   # T, strip bottom to strip top


def heights(geometry: Geometry, stack: Stack) -> Heights:
    lower, upper = (stack.conductor(name) for name in STRIP_LAYERS)
    shield = stack.conductor(geometry.shield)
    return Heights(shield.top_um, lower.bottom_um, upper.top_um,
                   lower.bottom_um - shield.top_um, upper.top_um - lower.bottom_um)


# ---------------------------------------------------------------------------
# Field-path capacitances
# ---------------------------------------------------------------------------

ARC_ANGLES  = (np.arange(48) + 0.5) * math.pi / 48
FACE_POINTS = 400


def _permittivity_at(stack: Stack, heights_um: np.ndarray) -> np.ndarray:
    """Relative permittivity at each height; air above the stack."""
    bottoms = np.array([layer.bottom_um for layer in stack.dielectrics])
    tops = np.array([layer.top_um for layer in stack.dielectrics])
    values = np.array([layer.permittivity for layer in stack.dielectrics])
    order = np.argsort(bottoms)
    bottoms, tops, values = bottoms[order], tops[order], values[order]
    index = np.clip(np.searchsorted(bottoms, heights_um, side="right") - 1, 0, len(values) - 1)
    inside = (heights_um >= bottoms[index]) & (heights_um < tops[index])
    return np.where(inside, values[index], 1.0)


def _arc_permittivity(stack: Stack, base: float, radius) -> np.ndarray:
    """Series permittivity along half circles of RADIUS rising from BASE."""
    radius = np.atleast_1d(np.asarray(radius, dtype=float))
    heights_um = base + radius[:, None] * np.sin(ARC_ANGLES)[None, :]
    return 1.0 / np.mean(1.0 / _permittivity_at(stack, heights_um), axis=1)


def _face(width: float) -> np.ndarray:
    """Points across a face, dense near its edge where the paths are short."""
    return width * (np.geomspace(1e-4, 1.0, FACE_POINTS) - 1e-4) / (1 - 1e-4)


@dataclasses.dataclass(frozen=True)
class Edge:
    """One edge of a strip: its own half face and what lies across the gap."""
    half_face:  float
    distance:   float | None   # gap to the neighbouring strip, None if open
    room:       float          # shield width beside the edge before a cut or mirror plane
    partner:    float = math.inf   # the neighbour's half face


class PathModel:
    """Capacitances of strips over a floating shield (or with none), F/m."""

    def __init__(self, stack: Stack, shield_top: float | None, strip_bottom: float,
                 strip_top: float):
        self.stack = stack
        self.shielded = shield_top is not None
        self.bottom, self.top = strip_bottom, strip_top
        self.thickness = strip_top - strip_bottom
        if self.shielded:
            self.plate_height = strip_bottom - shield_top
            if self.plate_height <= 0:
                raise ModelError("shield lies above the strips")
            self.eps_low = stack.permittivity(shield_top, strip_bottom)
            self.eps_fringe = stack.permittivity(shield_top, strip_top)
        else:
            self.plate_height = math.inf
            self.eps_low = stack.permittivity(strip_bottom - 1.0, strip_bottom)
        self.eps_side = stack.permittivity(strip_bottom, strip_top, across=False)

    # Own edge, field lines that end on the shield
    def to_shield(self, edge: Edge) -> dict[str, float]:
        if not self.shielded:
            return {}
        h, t, w, d = self.plate_height, self.thickness, edge.half_face, edge.distance
        down = min(max(h - d / 2, 0.0), w) if d is not None else 0.0
        result = {"plate": self.eps_low * (w - down) / h,
                  "angle": self.eps_low * math.asinh(min(h, edge.room) / h)}
        reach = t if d is None else min(max(2 * d / math.pi - h, 0.0), t)
        result["fringe"] = 2 * self.eps_fringe / math.pi * math.log((h + reach) / h)

        u = _face(w)
        over = self._over_edge(u)
        if d is None:
            use = np.ones_like(u, dtype=bool)
        else:
            use = (self._arc_length(u, d) >= over) | (u > edge.partner)
        result["up"] = float(np.trapezoid(np.where(use, 1.0 / over, 0.0), u))
        return {name: EPS0 * value for name, value in result.items()}

    def _over_edge(self, u: np.ndarray) -> np.ndarray:
        return math.pi / 2 * (u / _arc_permittivity(self.stack, self.top, np.maximum(u, 1e-6))
                              + (self.plate_height + self.thickness) / self.eps_fringe)

    def _arc_length(self, u: np.ndarray, d: float) -> np.ndarray:
        radius = d / 2 + u
        return math.pi * radius / _arc_permittivity(self.stack, self.top, radius)

    # Across one gap, counted once for the pair
    def across(self, distance: float, half_face: float) -> dict[str, float]:
        h, t, d, w = self.plate_height, self.thickness, distance, half_face
        result = {}
        if self.shielded:
            down = min(max(h - d / 2, 0.0), w)
            reach = min(max(2 * d / math.pi - h, 0.0), t)
        else:
            down, reach = w, 0.0
        result["down"] = self.eps_low / math.pi * math.log((d / 2 + down) / (d / 2))
        result["side"] = self.eps_side * (t - reach) / d

        u = _face(w)
        arc = self._arc_length(u, d)
        use = self._over_edge(u) > arc if self.shielded else np.ones_like(u, dtype=bool)
        result["up"] = float(np.trapezoid(np.where(use, 1.0 / arc, 0.0), u))
        return {name: EPS0 * value for name, value in result.items()}


def cut_capacitance(geometry: Geometry, stack: Stack) -> float:
    """C_f across one cut of the fingers, F/m of line.

    The finger ends face each other across the cut. Above the fingers their
    fringe reaches along the part that no strip covers, below them along the
    shorter finger part, because nothing lies under the shield.
    """
    shield = stack.conductor(geometry.shield)
    eps = stack.permittivity(shield.bottom_um, shield.top_um, across=False)
    half_cut = geometry.cut_width / 2
    outer_edge = geometry.spacing / 2 + geometry.strip_width + geometry.gap + geometry.ground_width
    if geometry.cut == "centre":
        above = geometry.spacing / 2 - half_cut
        below = outer_edge - half_cut
    else:
        middle = geometry.spacing / 2 + geometry.strip_width + geometry.gap / 2
        above = geometry.gap / 2 - half_cut
        below = min(middle - half_cut, outer_edge - middle - half_cut)
    if above <= 0:
        raise ModelError(f"cut width {geometry.cut_width:g} um leaves no finger beside the cut")
    ends = eps * shield.thickness_um / geometry.cut_width * geometry.finger_width / geometry.pitch

    # Half circles over each cut, through the layers above the shield and the oxide below
    fringe = 0.0
    for arm, base in ((above, shield.top_um), (below, None)):
        u = _face(arm)
        radius = geometry.cut_width / 2 + u
        if base is None:
            permittivity = np.full_like(u, eps)
        else:
            permittivity = _arc_permittivity(stack, base, radius)
        fringe += float(np.trapezoid(permittivity / (math.pi * radius), u))
    return EPS0 * (ends + fringe)


def coplanar_strips(distance: float, width: float, thickness: float, eps_side: float,
                    eps_low: float, eps_up: float) -> float:
    """Capacitance of two equal coplanar strips with no shield, F/m.

    Conformal mapping of zero-thickness strips for the half spaces above
    and below, with a parallel-plate term for the facing side walls.
    """
    modulus = distance / (distance + 2 * width)
    ratio = special.ellipk(1 - modulus ** 2) / special.ellipk(modulus ** 2)
    return EPS0 * ((eps_low + eps_up) / 2 * ratio + eps_side * thickness / distance)


def capacitances(geometry: Geometry, stack: Stack) -> dict[str, dict[str, float]]:
    """Region capacitances of C_S, C_G, C_SS and C_SG, F/m."""
    hts = heights(geometry, stack)
    shielded = geometry.cut != "none"
    if shielded and geometry.pitch > hts.plate:
        raise ModelError(f"finger pitch {geometry.pitch:g} um exceeds the strip height "
                         f"{hts.plate:g} um above the shield, where the fingers no longer "
                         f"look like a plane")
    model = PathModel(stack, hts.shield_top if shielded else None, hts.strip_bottom,
                      hts.strip_top)
    s, ws, g, wg = geometry.spacing, geometry.strip_width, geometry.gap, geometry.ground_width
    inner_room = (s - geometry.cut_width) / 2 if geometry.cut == "centre" else s / 2
    outer_room = (g - geometry.cut_width) / 2 if geometry.cut == "side" else g / 2

    if not shielded:
        eps_up = float(_arc_permittivity(stack, hts.strip_top, (s + ws) / 2)[0])
        pair = {"strip_strip": coplanar_strips(s, ws, hts.thickness, model.eps_side,
                                               model.eps_low, eps_up),
                "strip_ground": coplanar_strips(g, min(ws, wg), hts.thickness, model.eps_side,
                                                model.eps_low, eps_up)}
        return {"strip_shield": {}, "shield_ground": {},
                "strip_strip": {"coplanar": pair["strip_strip"]},
                "strip_ground": {"coplanar": pair["strip_ground"]}}

    strip = {}
    for edge in (Edge(ws / 2, s, inner_room, ws / 2), Edge(ws / 2, g, outer_room, wg / 2)):
        for name, value in model.to_shield(edge).items():
            strip[name] = strip.get(name, 0.0) + value
    ground = {}
    for edge in (Edge(wg / 2, g, outer_room, ws / 2), Edge(wg / 2, None, math.inf)):
        for name, value in model.to_shield(edge).items():
            ground[name] = ground.get(name, 0.0) + value
    # Above the strips nothing screens the signal from the ground strips
    eps_up = float(_arc_permittivity(stack, hts.strip_top, (g + min(ws, wg)) / 2)[0])
    upper = coplanar_strips(g, min(ws, wg), 0.0, 0.0, 0.0, eps_up)
    across_gap = model.across(g, min(ws, wg) / 2)
    across_gap["up"] = max(across_gap["up"], upper)
    return {"strip_shield": strip, "shield_ground": ground,
            "strip_strip": model.across(s, ws / 2), "strip_ground": across_gap}


def finger_resistances(geometry: Geometry, stack: Stack) -> tuple[float, float]:
    """Shield path resistances (inner, outer) times one metre of line, ohm m."""
    shield = stack.conductor(geometry.shield)
    per_metre = 1e6 / geometry.pitch
    inner = geometry.strip_width / 2 + geometry.spacing / 2
    outer = geometry.strip_width / 2 + geometry.gap + geometry.ground_width / 2
    return tuple(shield.sheet_resistance * length / geometry.finger_width / per_metre
                 for length in (inner, outer))


def shunt_network(geometry: Geometry, stack: Stack) -> coupled.ShuntNetwork:
    parts = capacitances(geometry, stack)
    total = {name: sum(values.values()) for name, values in parts.items()}
    if geometry.cut == "none":
        return coupled.ShuntNetwork("none", 0.0, 0.0, total["strip_strip"], total["strip_ground"])
    inner, outer = finger_resistances(geometry, stack)
    cut = cut_capacitance(geometry, stack) if geometry.cut in ("centre", "side") else 0.0
    return coupled.ShuntNetwork(geometry.cut, total["strip_shield"], total["shield_ground"],
                                total["strip_strip"], total["strip_ground"], cut, inner, outer)


# ---------------------------------------------------------------------------
# Partial-inductance mesh
# ---------------------------------------------------------------------------

def _log_kernel(u: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Fourth antiderivative of ln(u^2 + v^2) in u, u, v, v, smooth across both axes."""
    r2 = u * u + v * v
    log = np.log(np.where(r2 > 0, r2, 1.0))
    with np.errstate(divide="ignore", invalid="ignore"):
        atan_vu = np.where(u != 0, np.arctan(v / np.where(u != 0, u, 1.0)), 0.0)
        atan_uv = np.where(v != 0, np.arctan(u / np.where(v != 0, v, 1.0)), 0.0)
    return ((u ** 2 * v ** 2 / 4 - u ** 4 / 24 - v ** 4 / 24) * log
            + (u ** 3 * v * atan_vu + u * v ** 3 * atan_uv) / 3 - 25 * u ** 2 * v ** 2 / 24)


def log_distance(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """Mean of ln r between rectangles (x0, x1, y0, y1), row by row, in um."""
    total = np.zeros(len(first))
    for a, b, sign_x in ((1, 1, -1), (0, 1, 1), (1, 0, 1), (0, 0, -1)):
        u = first[:, a] - second[:, b]
        for c, d, sign_y in ((3, 3, -1), (2, 3, 1), (3, 2, 1), (2, 2, -1)):
            v = first[:, c] - second[:, d]
            total += sign_x * sign_y * _log_kernel(u, v)
    areas = ((first[:, 1] - first[:, 0]) * (first[:, 3] - first[:, 2])
             * (second[:, 1] - second[:, 0]) * (second[:, 3] - second[:, 2]))
    return total / (2 * areas)


def _graded(start: float, end: float, edge: float, density: int) -> np.ndarray:
    """Cell edges from START to END, finest at both ends."""
    length = end - start
    edge = min(edge / density, length / 2)
    growth = GROWTH ** (1.0 / density)
    half, sizes = length / 2, []
    size = edge
    while sum(sizes) + size < half:
        sizes.append(size)
        size *= growth
    remainder = half - sum(sizes)
    if sizes and remainder < 0.5 * sizes[-1]:
        sizes[-1] += remainder
    else:
        sizes.append(remainder)
    steps = sizes + sizes[::-1]
    return start + np.concatenate([[0.0], np.cumsum(steps)]) * (length / sum(steps))


def mesh(bars: list[tuple[tuple[float, float, float, float], float, float]],
         density: int = 1) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Cells (x0, x1, y0, y1), their conductivity and the index of their bar.

    BARS holds ((x0, x1, y0, y1), conductivity S/m, skin depth um).
    """
    cells, sigma, owner = [], [], []
    for index, ((x0, x1, y0, y1), conductivity, depth) in enumerate(bars):
        xs = _graded(x0, x1, EDGE_CELL * depth, density)
        ys = _graded(y0, y1, EDGE_CELL * depth, density)
        for i in range(len(xs) - 1):
            for j in range(len(ys) - 1):
                cells.append((xs[i], xs[i + 1], ys[j], ys[j + 1]))
                sigma.append(conductivity)
                owner.append(index)
    return np.array(cells), np.array(sigma), np.array(owner)


def _inductance_kernel(cells: np.ndarray, mirror: bool) -> np.ndarray:
    """Partial inductances per metre between CELLS and CELLS or their mirrors in x = 0."""
    others = cells.copy()
    if mirror:
        others[:, 0], others[:, 1] = -cells[:, 1], -cells[:, 0]
    centres = np.column_stack([(cells[:, 0] + cells[:, 1]) / 2, (cells[:, 2] + cells[:, 3]) / 2])
    other_centres = np.column_stack([(others[:, 0] + others[:, 1]) / 2,
                                     (others[:, 2] + others[:, 3]) / 2])
    size = np.maximum(cells[:, 1] - cells[:, 0], cells[:, 3] - cells[:, 2])
    dx = centres[:, None, 0] - other_centres[None, :, 0]
    dy = centres[:, None, 1] - other_centres[None, :, 1]
    distance = np.hypot(dx, dy)
    distance2 = np.where(distance > 0, distance * distance, 1.0)

    # Far pairs: ln of the centre distance with the second-order term of the spreads
    spread_x = ((cells[:, 1] - cells[:, 0]) ** 2)[:, None] + ((others[:, 1] - others[:, 0]) ** 2)[None, :]
    spread_y = ((cells[:, 3] - cells[:, 2]) ** 2)[:, None] + ((others[:, 3] - others[:, 2]) ** 2)[None, :]
    log = (0.5 * np.log(distance2)
           + (spread_y - spread_x) / 12 * (dx * dx - dy * dy) / (2 * distance2 ** 2))
    near = np.argwhere(distance < NEAR_SIZES * np.maximum(size[:, None], size[None, :]))
    log[near[:, 0], near[:, 1]] = log_distance(cells[near[:, 0]], others[near[:, 1]])
    return -MU0 / (2 * math.pi) * log


def mode_admittance(cells, sigma, groups, omega, mirror_sign):
    """Conductor admittance matrix of a half structure for one mode."""
    kernel = _inductance_kernel(cells, False)
    if mirror_sign:
        kernel = kernel + mirror_sign * _inductance_kernel(cells, True)
    areas = (cells[:, 1] - cells[:, 0]) * (cells[:, 3] - cells[:, 2]) * 1e-12
    impedance = 1j * omega * kernel
    impedance[np.diag_indices_from(impedance)] += 1.0 / (sigma * areas)
    incidence = np.zeros((len(cells), len(groups)))
    for column, members in enumerate(groups):
        incidence[members, column] = 1.0
    return incidence.T @ np.linalg.solve(impedance, incidence)


# ---------------------------------------------------------------------------
# Cross-sections
# ---------------------------------------------------------------------------

def coupler_bars(geometry: Geometry, stack: Stack, frequency_hz: float):
    """Bars of the right half: signal strip, then ground strip, each TopMetal1 and TopMetal2."""
    left = geometry.spacing / 2
    spans = {"signal": (left, left + geometry.strip_width)}
    start = left + geometry.strip_width + geometry.gap
    spans["ground"] = (start, start + geometry.ground_width)
    bars, groups = [], {"signal": [], "ground": []}
    for role, (x0, x1) in spans.items():
        for name in STRIP_LAYERS:
            metal = stack.conductor(name)
            groups[role].append(len(bars))
            bars.append(((x0, x1, metal.bottom_um, metal.top_um), metal.conductivity,
                         metal.skin_depth_um(frequency_hz)))
    return bars, groups


def coupler_series(geometry: Geometry, stack: Stack, frequency_hz: float,
                   density: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """Loop R (ohm/m) and L (H/m) 2 x 2 matrices of the two signal strips."""
    if not frequency_hz > 0:
        raise ModelError(f"frequency {frequency_hz} must be positive")
    omega = 2 * math.pi * frequency_hz
    bars, groups = coupler_bars(geometry, stack, frequency_hz)
    cells, sigma, owner = mesh(bars, density)
    members = [np.flatnonzero(np.isin(owner, groups[role])) for role in ("signal", "ground")]

    # Even mode: both strips alike, return in the grounds
    even = np.linalg.inv(mode_admittance(cells, sigma, members, omega, +1))
    z_even = even[0, 0] - even[0, 1] - even[1, 0] + even[1, 1]

    # Odd mode: the grounds at zero, the mirror plane carries no net current
    odd = mode_admittance(cells, sigma, members, omega, -1)
    z_odd = 1.0 / odd[0, 0]

    z_self, z_mutual = (z_even + z_odd) / 2, (z_even - z_odd) / 2
    series = np.array([[z_self, z_mutual], [z_mutual, z_self]])
    return series.real, series.imag / omega


def coupled_line(geometry: Geometry, stack: Stack, frequency_hz: float,
                 density: int = 1) -> coupled.CoupledLine:
    resistance, inductance = coupler_series(geometry, stack, frequency_hz, density)
    return coupled.CoupledLine(resistance, inductance, shunt_network(geometry, stack),
                               geometry.length * 1e-6, frequency_hz)


# ---------------------------------------------------------------------------
# Modal figures
# ---------------------------------------------------------------------------

def figures(line: coupled.CoupledLine, frequency_hz: float) -> dict[str, float]:
    """k_L, k_C, Z_even, Z_odd, k, Z_C and the modal electrical lengths."""
    omega = 2 * math.pi * frequency_hz
    modes = line.modes(omega)
    inductance = line.inductance
    capacitance = line.shunt.capacitance_matrix()
    l_even, l_odd = inductance[0, 0] + inductance[0, 1], inductance[0, 0] - inductance[0, 1]
    c_even, c_odd = capacitance[0, 0] + capacitance[0, 1], capacitance[0, 0] - capacitance[0, 1]
    k_l = (l_even - l_odd) / (l_even + l_odd)
    k_c = (c_even - c_odd) / (c_even + c_odd)
    z_even, z_odd = math.sqrt(l_even / c_even), math.sqrt(l_odd / c_odd)
    theta = {mode: float(np.imag(modes[mode]["gamma"]) * line.length_m) for mode in modes}
    return {"k_l": k_l, "k_c": k_c, "z_even": z_even, "z_odd": z_odd,
            "k": (z_even - z_odd) / (z_even + z_odd), "z_c": math.sqrt(z_even * z_odd),
            "theta_even_deg": math.degrees(theta["even"]),
            "theta_odd_deg": math.degrees(theta["odd"]),
            "c_even": c_even, "c_odd": c_odd, "l_even": l_even, "l_odd": l_odd}


def coupling_from_coefficients(k_l: float, k_c: float) -> float:
    """k from the magnetic and electric coupling coefficients (I-51)."""
    ratio = math.sqrt((1 + k_l) / (1 - k_l) * (1 - k_c) / (1 + k_c))
    return (ratio - 1) / (ratio + 1)
