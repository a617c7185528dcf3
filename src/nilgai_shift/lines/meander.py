# ---------------------------------------------------------------------------
# meander.py : a folded single line as drawn, its runs coupled to each other
# ---------------------------------------------------------------------------
"""A single line drawn as a centreline of straight segments, modelled with the
coupling between its own parallel runs.

Where parallel segments of the path lie within REACH of each other and overlap
along their direction, they form one multiconductor line over that overlap.
The path is cut at every end of such an overlap, so that each piece is either
one segment alone or a group of parallel runs over the same span.

Each group takes the sized line's own R, L and C per metre: L = l K and
C = c K^-1, with K the inductive coupling matrix of the group's cross-section
(the loop inductance of the runs over their plane from field2d, normalised to
a unit diagonal). L C = l c I is what one dielectric requires, and with K = I
every piece is the sized line again. R stays the sized line's own on every
run: the proximity effect of a neighbouring run is left out.

Two computations are given: an exact one (each piece's chain matrix, from the
matrix exponential, stamped into a nodal admittance matrix) and a ladder
netlist for ngspice, with each run's inductors oriented along the axis so that
the mutual terms take the sense of each run's current.
"""

import dataclasses
import math

import numpy as np
from scipy import linalg

from nilgai_shift.lines import field2d
from nilgai_shift.lines.coupled import SingleLine

NODE_GRID_UM = 1e-6       # arc positions closer than this are one node
SECTION_UM   = 10.0       # longest ladder section


class MeanderError(Exception):
    pass


# ---------------------------------------------------------------------------
# Shape
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CrossSection:
    """A strip of WIDTH_UM and THICKNESS_UM whose bottom lies HEIGHT_UM over its plane."""
    width_um:     float
    thickness_um: float
    height_um:    float

    def __post_init__(self):
        for name in ("width_um", "thickness_um", "height_um"):
            value = getattr(self, name)
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise MeanderError(f"cross-section: {name} = {value!r} must be a positive number")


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


def coupling(section: CrossSection, offsets) -> np.ndarray:
    """Inductive coupling matrix of runs at OFFSETS (um, across), unit diagonal."""
    offsets = tuple(float(value) for value in offsets)
    if len(offsets) == 1:
        return np.ones((1, 1))
    base = min(offsets)
    key = (section, tuple(round(value - base, 6) for value in offsets))
    if key not in _SOLVED:
        half = section.width_um / 2
        bars = [[field2d.Rect(x - half, section.height_um, x + half,
                              section.height_um + section.thickness_um)]
                for x in key[1]]
        inductance = field2d.loop_inductance(bars, ground_plane_y=0.0)
        scale = np.sqrt(np.diag(inductance))
        _SOLVED[key] = inductance / np.outer(scale, scale)
    return _SOLVED[key].copy()


# ---------------------------------------------------------------------------
# Exact computation
# ---------------------------------------------------------------------------

class Fold:
    """A path with its pieces and couplings, ready for either computation."""

    def __init__(self, points, line: SingleLine, section: CrossSection, reach_um: float):
        if not isinstance(line, SingleLine):
            raise MeanderError(f"needs a SingleLine, got {type(line).__name__}")
        if not isinstance(section, CrossSection):
            raise MeanderError(f"needs a CrossSection, got {type(section).__name__}")
        self.line, self.section = line, section
        self.length_um = path_length(points)
        self.pieces = pieces(points, reach_um)
        self.couplings = [coupling(section, piece.offsets) for piece in self.pieces]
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
        for piece, k in zip(self.pieces, self.couplings):
            n, d = len(piece.offsets), piece.length_um * 1e-6
            z = line.resistance * np.eye(n) + 1j * omega * line.inductance * k
            shunt = 1j * omega * line.capacitance * np.linalg.inv(k)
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
    SECTION_UM, each run's inductors from its low end to its high end along the
    axis, K between every pair of runs of a piece."""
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
            f"* per metre at {_number(line.frequency_hz)} Hz on each run: R {_number(line.resistance)} "
            f"ohm/m, L {_number(line.inductance)} H/m, C {_number(line.capacitance)} F/m; "
            f"L = l K and C = c K^-1 over coupled runs"]
    if note:
        text.append(f"* {note}")
    text.append(f".subckt {name} in out gnd")
    ground: dict[str, float] = {}
    mutual: dict[tuple[str, str], float] = {}
    for number, (piece, k) in enumerate(zip(fold.pieces, fold.couplings)):
        n = len(piece.offsets)
        steps = max(1, math.ceil(piece.length_um / step_limit - 1e-9))
        d = piece.length_um * 1e-6 / steps
        c = line.capacitance * np.linalg.inv(k)
        pairs = [(i, j) for i in range(n) for j in range(i + 1, n)]
        if n > 1:
            text.append(f"* piece {number}: {n} runs over {piece.length_um:.3f} um at "
                        + ", ".join(f"{value:g}" for value in piece.offsets) + " um, K "
                        + " ".join(f"k{i + 1}{j + 1} {k[i, j]:.4f}" for i, j in pairs))
        chains = []
        for run in range(n):
            lo, hi = fold.node(piece.s_lo[run]), fold.node(piece.s_hi[run])
            chain = [node(lo)] + [f"p{number}_{run}_{step}" for step in range(1, steps)] + [node(hi)]
            for step in range(steps):
                middle = f"m{number}_{run}_{step}"
                text.append(f"R{number}_{run}_{step} {chain[step]} {middle} "
                            f"{_number(line.resistance * d)}")
                text.append(f"L{number}_{run}_{step} {middle} {chain[step + 1]} "
                            f"{_number(line.inductance * d)}")
            for step in range(steps + 1):
                weight = 0.5 if step in (0, steps) else 1.0
                ground[chain[step]] = ground.get(chain[step], 0.0) + weight * d * c[run].sum()
            chains.append(chain)
        for step in range(steps):
            for i, j in pairs:
                text.append(f"K{number}_{step}_{i}{j} L{number}_{i}_{step} L{number}_{j}_{step} "
                            f"{k[i, j]:.6f}")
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
