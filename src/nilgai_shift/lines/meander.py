# ---------------------------------------------------------------------------
# meander.py : a folded single line as drawn, its runs coupled to each other
# ---------------------------------------------------------------------------
"""A single line drawn as a centreline of straight segments, modelled with the
coupling between its own parallel runs.

Where parallel segments of the path lie within REACH of each other and overlap
along their direction, they form one multiconductor line over that overlap.
The path is cut at every end of such an overlap, so that each piece is either
one segment alone or a group of parallel runs over the same span.

Each group takes the sized line's own R, L and C per metre, each scaled by a
matrix of the group's cross-section: R = r R_n, L = l L_n and C = c C_n. R_n
and L_n are the loop resistance and inductance matrices of the runs with their
return in the plane, from the partial-inductance mesh that sizes the single
line (cscpw.mesh, with each run's and the plane's skin depth), and C_n is the
Maxwell capacitance matrix of the runs in the kit's layered dielectric
(layered.capacitance_matrix); each is divided by the same solver's figure for
one run alone, so that a piece of one run is the sized line again. The mutual
R carries the proximity effect and the shared return, and the layered C lets
the runs' modes travel at their own speeds.

Two computations are given: an exact one (each piece's chain matrix, from the
matrix exponential, stamped into a nodal admittance matrix) and a ladder
netlist for ngspice, with each run's elements oriented along the axis so that
the mutual terms take the sense of each run's current.
"""

import dataclasses
import math

import numpy as np
from scipy import linalg

from nilgai_shift.lines import cscpw, field2d, layered
from nilgai_shift.lines.coupled import SingleLine
from nilgai_shift.lines.stack import Stack, StackError

NODE_GRID_UM = 1e-6       # arc positions closer than this are one node
SECTION_UM   = 10.0       # longest ladder section
PLANE_REACH  = 10.0       # plane beyond the outer runs' edges, in strip heights
DENSITY      = 1          # the partial-inductance mesh of the sized lines


class MeanderError(Exception):
    pass


# ---------------------------------------------------------------------------
# Shape
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CrossSection:
    """Runs WIDTH_UM wide on the STRIP layer of STACK over a plane on PLANE."""
    width_um: float
    stack:    Stack = dataclasses.field(compare=False, repr=False)
    strip:    str = "TopMetal2"
    plane:    str = "Metal1"

    def __post_init__(self):
        value = self.width_um
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise MeanderError(f"cross-section: width_um = {value!r} must be a positive number")
        if not isinstance(self.stack, Stack):
            raise MeanderError(f"cross-section: needs the kit's Stack, got "
                               f"{type(self.stack).__name__}")
        try:
            strip, plane = self.stack.conductor(self.strip), self.stack.conductor(self.plane)
        except StackError as error:
            raise MeanderError(f"cross-section: {error}") from error
        if plane.top_um >= strip.bottom_um:
            raise MeanderError(f"cross-section: {self.plane} does not lie below {self.strip}")

    @property
    def key(self) -> tuple:
        """What the matrices depend on: the layers, the two conductors and the width."""
        return (tuple(self.stack.dielectrics), self.stack.conductor(self.strip),
                self.stack.conductor(self.plane), round(self.width_um, 6))


@dataclasses.dataclass(frozen=True)
class Segment:
    axis:  str      # "x" for a horizontal segment, "y" for a vertical one
    fixed: float    # the other coordinate
    lo:    float    # span along the axis
    hi:    float
    s_lo:  float    # arc position of the path where the segment's coordinate is lo
    s_hi:  float


@dataclasses.dataclass(frozen=True)
class Piece:
    """One span of the path: its members' arc positions at the low and high end of
    the span along its axis, and their cross-section positions."""
    length_um: float
    s_lo:      tuple
    s_hi:      tuple
    offsets:   tuple


def _point(p) -> tuple[float, float]:
    try:
        x, y = p
        x, y = float(x), float(y)
    except (TypeError, ValueError):
        raise MeanderError(f"path point {p!r} is not a pair of numbers") from None
    if not (math.isfinite(x) and math.isfinite(y)):
        raise MeanderError(f"path point {p!r} is not finite")
    return x, y


def segments(points) -> list[Segment]:
    """The path's straight segments; each must run along x or along y."""
    if isinstance(points, (str, bytes)) or not hasattr(points, "__len__") or len(points) < 2:
        raise MeanderError(f"a path needs at least two points, got {points!r}")
    points = [_point(p) for p in points]
    result, s = [], 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        dx, dy = x2 - x1, y2 - y1
        if dx and dy:
            raise MeanderError(f"segment ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is not along x or y")
        length = abs(dx) + abs(dy)
        if length <= NODE_GRID_UM:
            raise MeanderError(f"segment at ({x1:g}, {y1:g}) has no length")
        if dx:
            lo, hi, forward, axis, fixed = min(x1, x2), max(x1, x2), dx > 0, "x", y1
        else:
            lo, hi, forward, axis, fixed = min(y1, y2), max(y1, y2), dy > 0, "y", x1
        s_lo, s_hi = (s, s + length) if forward else (s + length, s)
        result.append(Segment(axis, fixed, lo, hi, s_lo, s_hi))
        s += length
    return result


def path_length(points) -> float:
    return sum(seg.hi - seg.lo for seg in segments(points))


def _arc(seg: Segment, coordinate: float) -> float:
    return seg.s_lo + (coordinate - seg.lo) * (1 if seg.s_hi > seg.s_lo else -1)


def pieces(points, reach_um: float) -> list[Piece]:
    """The path cut into pieces, each a segment alone or a group of parallel runs.

    Segments on the same axis within REACH_UM of each other (centre to centre)
    whose spans overlap are joined, and the join is taken as far as it reaches,
    so that every group is one cluster cut at all its members' ends.
    """
    reach = field2d.finite_number(reach_um, "reach")
    if reach < 0:
        raise MeanderError(f"reach {reach} um must not be negative")
    segs = segments(points)
    count = len(segs)
    parent = list(range(count))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(count):
        for j in range(i + 1, count):
            a, b = segs[i], segs[j]
            if (a.axis == b.axis and abs(a.fixed - b.fixed) <= reach
                    and min(a.hi, b.hi) - max(a.lo, b.lo) > NODE_GRID_UM):
                if abs(a.fixed - b.fixed) <= NODE_GRID_UM:
                    raise MeanderError(f"segments {i} and {j} overlap on one line")
                parent[root(i)] = root(j)
    clusters: dict[int, list[int]] = {}
    for i in range(count):
        clusters.setdefault(root(i), []).append(i)

    result = []
    for members in clusters.values():
        cuts = sorted({value for i in members for value in (segs[i].lo, segs[i].hi)})
        for lo, hi in zip(cuts, cuts[1:]):
            if hi - lo <= NODE_GRID_UM:
                continue
            inside = sorted((i for i in members if segs[i].lo <= lo + NODE_GRID_UM
                             and segs[i].hi >= hi - NODE_GRID_UM), key=lambda i: segs[i].fixed)
            if not inside:
                continue
            result.append(Piece(hi - lo, tuple(_arc(segs[i], lo) for i in inside),
                                tuple(_arc(segs[i], hi) for i in inside),
                                tuple(segs[i].fixed for i in inside)))
    return sorted(result, key=lambda piece: min(piece.s_lo + piece.s_hi))


# ---------------------------------------------------------------------------
# Coupling
# ---------------------------------------------------------------------------

_SOLVED: dict = {}


def _series(section: CrossSection, offsets: tuple, frequency_hz: float) -> tuple:
    """Loop R (ohm/m) and L (H/m) matrices of runs at OFFSETS over the plane."""
    strip = section.stack.conductor(section.strip)
    plane = section.stack.conductor(section.plane)
    half = section.width_um / 2
    reach = half + PLANE_REACH * (strip.bottom_um - plane.top_um)
    bars = [((x - half, x + half, strip.bottom_um, strip.top_um), strip.conductivity,
             strip.skin_depth_um(frequency_hz)) for x in offsets]
    # The plane is cut under every run's centre, so that the mesh is graded finest
    # where its return current gathers, as it is under the single line's centre.
    cuts = [min(offsets) - reach, *sorted(offsets), max(offsets) + reach]
    for x0, x1 in zip(cuts, cuts[1:]):
        bars.append(((x0, x1, plane.bottom_um, plane.top_um), plane.conductivity,
                     plane.skin_depth_um(frequency_hz)))
    cells, sigma, owner = cscpw.mesh(bars, DENSITY)
    n = len(offsets)
    groups = [np.flatnonzero(owner == index) for index in range(n)]
    groups.append(np.flatnonzero(owner >= n))
    omega = 2 * math.pi * frequency_hz
    z = np.linalg.inv(cscpw.mode_admittance(cells, sigma, groups, omega, 0))
    loop = z[:n, :n] - z[:n, n:] - z[n:, :n] + z[n, n]
    loop = (loop + loop.T) / 2
    return loop.real, loop.imag / omega


def _shunt(section: CrossSection, offsets: tuple) -> np.ndarray:
    """Maxwell capacitance matrix (F/m) of runs at OFFSETS in the kit's layers."""
    strip = section.stack.conductor(section.strip)
    plane = section.stack.conductor(section.plane)
    half = section.width_um / 2
    bars = [[layered.Rect(x - half, strip.bottom_um, x + half, strip.top_um)] for x in offsets]
    layers = [(layer.bottom_um, layer.top_um, layer.permittivity)
              for layer in section.stack.dielectrics]
    return layered.capacitance_matrix(bars, layers, ground_plane_y=plane.top_um)


def matrices(section: CrossSection, offsets, frequency_hz: float) -> dict[str, np.ndarray]:
    """R_n, L_n and C_n of runs at OFFSETS (um, across): each matrix of the group
    divided by the same solver's figure for one run alone."""
    if not isinstance(section, CrossSection):
        raise MeanderError(f"needs a CrossSection, got {type(section).__name__}")
    frequency = field2d.finite_number(frequency_hz, "frequency")
    if frequency <= 0:
        raise MeanderError(f"frequency {frequency} Hz must be positive")
    offsets = tuple(float(value) for value in offsets)
    if len(offsets) == 1:
        return {"r": np.ones((1, 1)), "l": np.ones((1, 1)), "c": np.ones((1, 1))}
    base = min(offsets)
    relative = tuple(round(value - base, 6) for value in offsets)
    key = (section.key, relative, round(frequency))
    if key not in _SOLVED:
        single_key = (section.key, (0.0,), round(frequency))
        if single_key not in _SOLVED:
            r0, l0 = _series(section, (0.0,), frequency)
            _SOLVED[single_key] = (float(r0[0, 0]), float(l0[0, 0]),
                                   float(_shunt(section, (0.0,))[0, 0]))
        r0, l0, c0 = _SOLVED[single_key]
        r, l = _series(section, relative, frequency)
        _SOLVED[key] = {"r": r / r0, "l": l / l0, "c": _shunt(section, relative) / c0}
    return {name: value.copy() for name, value in _SOLVED[key].items()}


def coupling(section: CrossSection, offsets, frequency_hz: float) -> np.ndarray:
    """Inductive coupling coefficients of runs at OFFSETS, unit diagonal."""
    l = matrices(section, offsets, frequency_hz)["l"]
    scale = np.sqrt(np.diag(l))
    return l / np.outer(scale, scale)


# ---------------------------------------------------------------------------
# Exact computation
# ---------------------------------------------------------------------------

class Fold:
    """A path with its pieces and their matrices, ready for either computation."""

    def __init__(self, points, line: SingleLine, section: CrossSection, reach_um: float):
        if not isinstance(line, SingleLine):
            raise MeanderError(f"needs a SingleLine, got {type(line).__name__}")
        if not isinstance(section, CrossSection):
            raise MeanderError(f"needs a CrossSection, got {type(section).__name__}")
        self.line, self.section = line, section
        self.length_um = path_length(points)
        self.pieces = pieces(points, reach_um)
        self.groups = [matrices(section, piece.offsets, line.frequency_hz)
                       for piece in self.pieces]
        positions = sorted({round(s / NODE_GRID_UM) for piece in self.pieces
                            for s in piece.s_lo + piece.s_hi})
        self.index = {value: number for number, value in enumerate(positions)}
        if positions[0] != 0 or abs(positions[-1] * NODE_GRID_UM - self.length_um) > 1e-3:
            raise MeanderError("the pieces do not reach both ends of the path")

    def node(self, s: float) -> int:
        return self.index[round(s / NODE_GRID_UM)]

    @property
    def nodes(self) -> int:
        return len(self.index)

    def admittance(self, omega: float) -> np.ndarray:
        """Nodal admittance matrix of the fold, S, node 0 its start and the last its end."""
        line = self.line
        y = np.zeros((self.nodes, self.nodes), complex)
        for piece, group in zip(self.pieces, self.groups):
            n, d = len(piece.offsets), piece.length_um * 1e-6
            z = line.resistance * group["r"] + 1j * omega * line.inductance * group["l"]
            shunt = 1j * omega * line.capacitance * group["c"]
            chain = linalg.expm(np.block([[np.zeros((n, n)), -z], [-shunt, np.zeros((n, n))]]) * d)
            a, b, c, dd = chain[:n, :n], chain[:n, n:], chain[n:, :n], chain[n:, n:]
            b_inv = np.linalg.inv(b)
            block = np.block([[-b_inv @ a, b_inv], [-c + dd @ b_inv @ a, -dd @ b_inv]])
            at = [self.node(s) for s in piece.s_lo] + [self.node(s) for s in piece.s_hi]
            y[np.ix_(at, at)] += block
        return y

    def input_impedance(self, frequency_hz: float, far_end_ohm: complex = 0.0) -> complex:
        """Impedance at the start with FAR_END_OHM from the end to ground (0: shorted)."""
        y = self.admittance(2 * math.pi * frequency_hz)
        if far_end_ohm == 0:
            y = y[:-1, :-1]
        else:
            y[-1, -1] += 1 / far_end_ohm
        current = np.zeros(len(y), complex)
        current[0] = 1
        return complex(np.linalg.solve(y, current)[0])


def straight_input_impedance(line: SingleLine, length_um: float, frequency_hz: float) -> complex:
    """Impedance of the straight line of LENGTH_UM with its far end shorted."""
    omega = 2 * math.pi * frequency_hz
    return complex(line.impedance(omega) * np.tanh(line.gamma(omega) * length_um * 1e-6))


def equivalent_length(make_path, line: SingleLine, section: CrossSection, reach_um: float,
                      frequency_hz: float, shortest_um: float, longest_um: float,
                      tolerance_um: float = 0.005) -> float:
    """The drawn length whose fold has the straight sized line's input susceptance.

    MAKE_PATH turns a length (um) into the drawn path. With both far ends
    shorted, the imaginary part of the input admittance at FREQUENCY_HZ of the
    fold is matched to that of LINE's own length, by bisection between
    SHORTEST_UM and LONGEST_UM. A target outside that bracket is refused.
    """
    target = (1 / straight_input_impedance(line, line.length_m * 1e6, frequency_hz)).imag

    def miss(length):
        fold = Fold(make_path(length), line, section, reach_um)
        return (1 / fold.input_impedance(frequency_hz)).imag - target

    lo, hi = float(shortest_um), float(longest_um)
    if not lo < hi:
        raise MeanderError(f"no room: the bracket {lo:g} to {hi:g} um is empty")
    low, high = miss(lo), miss(hi)
    if low > 0 or high < 0:
        raise MeanderError(f"the fold matches the straight line's susceptance at "
                           f"{frequency_hz / 1e9:g} GHz outside {lo:.2f} to {hi:.2f} um "
                           f"(miss {low:.4g} S at the shortest, {high:.4g} S at the longest)")
    while hi - lo > tolerance_um:
        middle = (lo + hi) / 2
        if miss(middle) < 0:
            lo = middle
        else:
            hi = middle
    return round((lo + hi) / 2, 3)


# ---------------------------------------------------------------------------
# Ladder netlist
# ---------------------------------------------------------------------------

def _number(value: float) -> str:
    return f"{value:.6e}"


def ladder(name: str, fold: Fold, section_um: float = SECTION_UM, note: str = "") -> str:
    """Subcircuit NAME with pins in out gnd: each piece as pi-sections no longer than
    SECTION_UM. Each run's elements go from its low end to its high end along the
    axis: the mutual resistance to every other run of the piece as an H source
    driven by that run's 0 V sense source, then R, then L, then the run's own
    sense source; K couples the L of every pair of runs."""
    if not isinstance(fold, Fold):
        raise MeanderError(f"needs a Fold, got {type(fold).__name__}")
    step_limit = field2d.finite_number(section_um, "section length")
    if step_limit <= 0:
        raise MeanderError(f"section length {step_limit} um must be positive")
    line, last = fold.line, fold.nodes - 1

    def node(number):
        return "in" if number == 0 else "out" if number == last else f"n{number}"

    coupled = sum(1 for piece in fold.pieces if len(piece.offsets) > 1)
    text = [f"* generated by nilgai-shift meander.ladder: {fold.length_um:.3f} um in "
            f"{len(fold.pieces)} pieces, {coupled} of them coupled runs, sections of at most "
            f"{step_limit:g} um",
            f"* per metre at {_number(line.frequency_hz)} Hz on each run alone: R "
            f"{_number(line.resistance)} ohm/m, L {_number(line.inductance)} H/m, C "
            f"{_number(line.capacitance)} F/m; over coupled runs R = r R_n, L = l L_n, C = c C_n"]
    if note:
        text.append(f"* {note}")
    text.append(f".subckt {name} in out gnd")
    ground: dict[str, float] = {}
    mutual: dict[tuple[str, str], float] = {}
    for number, (piece, group) in enumerate(zip(fold.pieces, fold.groups)):
        n = len(piece.offsets)
        steps = max(1, math.ceil(piece.length_um / step_limit - 1e-9))
        d = piece.length_um * 1e-6 / steps
        r = line.resistance * group["r"]
        l = line.inductance * group["l"]
        c = line.capacitance * group["c"]
        k = l / np.sqrt(np.outer(np.diag(l), np.diag(l)))
        pairs = [(i, j) for i in range(n) for j in range(i + 1, n)]
        if n > 1:
            text.append(f"* piece {number}: {n} runs over {piece.length_um:.3f} um at "
                        + ", ".join(f"{value:g}" for value in piece.offsets) + " um; K "
                        + " ".join(f"k{i + 1}{j + 1} {k[i, j]:.4f}" for i, j in pairs)
                        + "; R_n " + " ".join(f"r{i + 1}{j + 1} {group['r'][i, j]:.4f}"
                                              for i in range(n) for j in range(i, n))
                        + "; C_n " + " ".join(f"c{i + 1}{j + 1} {group['c'][i, j]:.4f}"
                                              for i in range(n) for j in range(i, n)))
        chains = []
        for run in range(n):
            lo, hi = fold.node(piece.s_lo[run]), fold.node(piece.s_hi[run])
            chains.append([node(lo)] + [f"p{number}_{run}_{step}" for step in range(1, steps)]
                          + [node(hi)])
        for step in range(steps):
            for run in range(n):
                chain, tag = chains[run], f"{number}_{run}_{step}"
                at = chain[step]
                for other in range(n):
                    if other == run or r[run, other] == 0:
                        continue
                    after = f"h{tag}_{other}"
                    text.append(f"H{tag}_{other} {at} {after} V{number}_{other}_{step} "
                                f"{_number(r[run, other] * d)}")
                    at = after
                text.append(f"R{tag} {at} m{tag} {_number(r[run, run] * d)}")
                end = chain[step + 1]
                if n > 1:
                    text.append(f"L{tag} m{tag} s{tag} {_number(l[run, run] * d)}")
                    text.append(f"V{tag} s{tag} {end} 0")
                else:
                    text.append(f"L{tag} m{tag} {end} {_number(l[run, run] * d)}")
            for i, j in pairs:
                text.append(f"K{number}_{step}_{i}{j} L{number}_{i}_{step} L{number}_{j}_{step} "
                            f"{k[i, j]:.6f}")
        for run in range(n):
            for step in range(steps + 1):
                weight = 0.5 if step in (0, steps) else 1.0
                where = chains[run][step]
                ground[where] = ground.get(where, 0.0) + weight * d * c[run].sum()
        for step in range(steps + 1):
            weight = 0.5 if step in (0, steps) else 1.0
            for i, j in pairs:
                key = (chains[i][step], chains[j][step])
                mutual[key] = mutual.get(key, 0.0) - weight * d * c[i, j]
    for number, (where, value) in enumerate(ground.items()):
        text.append(f"C{number} {where} gnd {_number(value)}")
    for number, ((a, b), value) in enumerate(mutual.items()):
        text.append(f"Cm{number} {a} {b} {_number(value)}")
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"
