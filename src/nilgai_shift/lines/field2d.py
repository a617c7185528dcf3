# ---------------------------------------------------------------------------
# field2d.py : two-dimensional electrostatics of line cross-sections
# ---------------------------------------------------------------------------

import dataclasses
import math
import numbers
import operator

import numpy as np
from scipy import constants

PANELS_PER_SPAN = 8       # default panel_um is the span over this
ASYMMETRY_LIMIT = 0.01    # of sqrt(C_ii C_jj), before symmetrising


@dataclasses.dataclass(frozen=True)
class Rect:
    """Axis-aligned cross-section of one bar, um."""
    x0: float
    y0: float
    x1: float
    y1: float


class FieldError(Exception):
    pass


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def finite_number(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise FieldError(f"{name} {value!r} is not a finite number")
    return float(value)


def _check_rect(rect, name: str) -> Rect:
    if not isinstance(rect, Rect):
        raise FieldError(f"{name} is {type(rect).__name__}, not a Rect")
    for field in ("x0", "y0", "x1", "y1"):
        finite_number(getattr(rect, field), f"{name}.{field}")
    if rect.x1 <= rect.x0 or rect.y1 <= rect.y0:
        raise FieldError(f"{name} {rect} needs x0 < x1 and y0 < y1")
    return rect


def gaps(bounds: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Gaps in x and in y between every pair of rectangles; negative where they overlap."""
    x0, y0, x1, y1 = bounds.T
    gap_x = np.maximum(x0[None, :] - x1[:, None], x0[:, None] - x1[None, :])
    gap_y = np.maximum(y0[None, :] - y1[:, None], y0[:, None] - y1[None, :])
    return gap_x, gap_y


def check_geometry(conductors, ground_plane_y) -> tuple[np.ndarray, np.ndarray]:
    """Bounds of every rectangle as rows of x0 y0 x1 y1, and each one's conductor."""
    if isinstance(conductors, (str, bytes, Rect)) or not hasattr(conductors, "__len__"):
        raise FieldError("conductors must be a sequence of conductors")
    if len(conductors) == 0:
        raise FieldError("no conductors given")

    rows, owners = [], []
    for k, conductor in enumerate(conductors):
        if isinstance(conductor, (str, bytes, Rect)) or not hasattr(conductor, "__len__"):
            raise FieldError(f"conductor {k} must be a sequence of Rect")
        if len(conductor) == 0:
            raise FieldError(f"conductor {k} has no rectangles")
        for m, rect in enumerate(conductor):
            rect = _check_rect(rect, f"conductor {k} rectangle {m}")
            rows.append((rect.x0, rect.y0, rect.x1, rect.y1))
            owners.append(k)
    bounds, owners = np.array(rows, dtype=float), np.array(owners)

    gap_x, gap_y = gaps(bounds)
    contact = (gap_x <= 0) & (gap_y <= 0)
    np.fill_diagonal(contact, False)
    for a, b in zip(*np.nonzero(np.triu(contact))):
        if owners[a] != owners[b]:
            raise FieldError(f"conductors {owners[a]} and {owners[b]} touch or overlap "
                             f"({bounds[a].tolist()} and {bounds[b].tolist()})")
        raise FieldError(f"conductor {owners[a]} has rectangles that touch or overlap "
                         f"({bounds[a].tolist()} and {bounds[b].tolist()}); "
                         "join them into one rectangle or leave a gap")

    if ground_plane_y is not None:
        plane = finite_number(ground_plane_y, "ground_plane_y")
        low = np.nonzero(bounds[:, 1] <= plane)[0]
        if low.size:
            raise FieldError(f"conductor {owners[low[0]]} reaches down to y = "
                             f"{bounds[low[0], 1]} um, not above the ground plane at {plane} um")
    return bounds, owners


def check_reference(reference, count: int, ground_plane_y) -> int | None:
    if ground_plane_y is not None:
        if reference is not None:
            raise FieldError("a reference conductor cannot be given with a ground plane; "
                             "the plane is the reference")
        return None
    if reference is None:
        raise FieldError("without a ground plane one conductor must be the reference")
    try:
        index = operator.index(reference)
    except TypeError:
        raise FieldError(f"reference {reference!r} is not an index") from None
    if isinstance(reference, bool) or not 0 <= index < count:
        raise FieldError(f"reference {reference!r} is out of range for {count} conductors")
    if count < 2:
        raise FieldError("without a ground plane at least two conductors are needed")
    return index


# ---------------------------------------------------------------------------
# Panels
# ---------------------------------------------------------------------------

def _side_fractions(length: float, corner: float, grading: float, longest: float) -> np.ndarray:
    """Panel ends along one side, as fractions of it, graded toward both ends.

    From each end the panel lengths grow geometrically from corner / grading
    by at most a factor 1 + 1 / grading; no panel exceeds LONGEST.
    """
    half = length / 2
    count = max(1, math.ceil(math.log1p(half / corner) / math.log1p(1 / grading)))
    ratio = (1 + half / corner) ** (1 / count)
    near = corner * (ratio ** np.arange(count + 1) - 1)
    near[-1] = half
    ends = np.concatenate([near, length - near[-2::-1]])

    pieces = np.maximum(1, np.ceil(np.diff(ends) / longest).astype(int))
    if np.any(pieces > 1):
        ends = np.concatenate([np.linspace(a, b, n, endpoint=False)
                               for a, b, n in zip(ends[:-1], ends[1:], pieces)] + [ends[-1:]])
    return ends / length


def _mesh(bounds: np.ndarray, ground_plane_y, panel_um) -> list[list[np.ndarray]]:
    """Panel fractions of the four sides of every rectangle."""
    top = bounds[:, 3].max()
    bottom = bounds[:, 1].min() if ground_plane_y is None else float(ground_plane_y)
    span = max(bounds[:, 2].max() - bounds[:, 0].min(), top - bottom)
    if panel_um is None:
        panel_um = span / PANELS_PER_SPAN
    panel_um = finite_number(panel_um, "panel_um")
    if panel_um <= 0:
        raise FieldError(f"panel_um {panel_um} must be positive")
    grading = max(1.0, span / panel_um)

    # corner scale: the bar's own size or its clearance to anything else
    width, height = bounds[:, 2] - bounds[:, 0], bounds[:, 3] - bounds[:, 1]
    gap_x, gap_y = gaps(bounds)
    clearance = np.hypot(np.maximum(gap_x, 0), np.maximum(gap_y, 0))
    np.fill_diagonal(clearance, np.inf)
    corner = np.minimum(np.minimum(width, height), clearance.min(axis=1))
    if ground_plane_y is not None:
        corner = np.minimum(corner, bounds[:, 1] - ground_plane_y)

    mesh = []
    for w, h, c in zip(width, height, corner):
        across, up = (_side_fractions(w, c, grading, panel_um),
                      _side_fractions(h, c, grading, panel_um))
        mesh.append([across, up, across, up])
    return mesh


def _panels(bounds: np.ndarray, mesh) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Start and end points of every panel, anticlockwise, and the rectangle it lies on."""
    starts, ends, owners = [], [], []
    for index, ((x0, y0, x1, y1), sides) in enumerate(zip(bounds, mesh)):
        corners = np.array([(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)])
        for side, fractions in enumerate(sides):
            points = corners[side] + np.outer(fractions, corners[side + 1] - corners[side])
            starts.append(points[:-1])
            ends.append(points[1:])
            owners.append(np.full(len(fractions) - 1, index))
    return np.concatenate(starts), np.concatenate(ends), np.concatenate(owners)


# ---------------------------------------------------------------------------
# Potential coefficients
# ---------------------------------------------------------------------------

def _log_primitive(t: np.ndarray, d: np.ndarray) -> np.ndarray:
    """Primitive in t of ln sqrt(t^2 + d^2), d >= 0."""
    square = t * t + d * d
    return 0.5 * t * np.log(np.where(square > 0, square, 1.0)) - t + d * np.arctan2(t, d)


def _log_integrals(points: np.ndarray, starts: np.ndarray, ends: np.ndarray) -> np.ndarray:
    """Integral of ln r (r in um) along each panel (column) seen from each point (row)."""
    direction = ends - starts
    length = np.hypot(direction[:, 0], direction[:, 1])
    unit = direction / length[:, None]
    dx = starts[None, :, 0] - points[:, None, 0]
    dy = starts[None, :, 1] - points[:, None, 1]
    along = dx * unit[:, 0] + dy * unit[:, 1]
    across = np.abs(dx * unit[:, 1] - dy * unit[:, 0])
    return _log_primitive(along + length, across) - _log_primitive(along, across)


def _capacitance(bounds, owners, count, reference, permittivity, ground_plane_y, mesh):
    starts, ends, rects = _panels(bounds, mesh)
    lengths = np.hypot(*(ends - starts).T)
    centres = (starts + ends) / 2
    conductor = owners[rects]

    # Lengths stay in um. Changing ln r to metres adds ln(1e-6) times the net charge,
    # which is zero here or cancelled by the images.
    system = -_log_integrals(centres, starts, ends) / (2 * math.pi)
    if ground_plane_y is not None:
        mirror = np.array([1.0, -1.0])
        offset = np.array([0.0, 2 * ground_plane_y])
        system += _log_integrals(centres, starts * mirror + offset, ends * mirror + offset) / (2 * math.pi)

    # without a plane the total charge is zero and the potential far away floats
    driven = [k for k in range(count) if k != reference]
    drive = (conductor[:, None] == np.array(driven)[None, :]).astype(float)
    if reference is not None:
        scale = lengths.mean()
        system = np.block([[system, np.ones((len(lengths), 1))],
                           [lengths[None, :] / scale, np.zeros((1, 1))]])
        drive = np.vstack([drive, np.zeros((1, len(driven)))])

    try:
        density = np.linalg.solve(system, drive)[:len(lengths)]
    except np.linalg.LinAlgError as error:
        raise FieldError(f"singular system of {len(lengths)} panels: {error}") from None

    charge = np.zeros((count, len(driven)))
    np.add.at(charge, conductor, density * lengths[:, None])
    matrix = permittivity * charge[driven]
    if not np.all(np.isfinite(matrix)):
        raise FieldError(f"singular system of {len(lengths)} panels: charges are not finite")

    # collocation leaves a small asymmetry of the order of the discretisation error
    return symmetrised(matrix, ASYMMETRY_LIMIT, "; give a smaller panel_um")


def symmetrised(matrix: np.ndarray, limit: float, advice: str = "") -> np.ndarray:
    """The mean of MATRIX and its transpose, refused if far from symmetric or not positive definite."""
    diagonal = np.sqrt(np.abs(np.outer(np.diag(matrix), np.diag(matrix))))
    asymmetry = np.max(np.abs(matrix - matrix.T) / diagonal)
    if asymmetry > limit:
        raise FieldError(f"capacitance matrix asymmetric by {asymmetry:.3g} of its diagonal{advice}")
    matrix = (matrix + matrix.T) / 2
    try:
        np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError:
        raise FieldError("singular system: the capacitance matrix is not positive definite") from None
    return matrix


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def capacitance_matrix(conductors, reference=None, relative_permittivity=1.0,
                       ground_plane_y=None, panel_um=None) -> np.ndarray:
    """Maxwell capacitance matrix, F/m, of perfect conductors in one dielectric.

    Each conductor is a sequence of Rect (um) at one potential. Without a
    ground plane REFERENCE is held at 0 V and takes the opposite charge, and
    the matrix of the other conductors is returned in their order. With
    GROUND_PLANE_Y the plane at that y is the reference, by images.

    Charge is constant over each panel of the rectangle perimeters and the
    potential is matched at panel centres; the integral of ln r over every
    panel is taken in closed form. Panels shrink geometrically toward each
    corner; PANEL_UM, by default the span of the cross-section over
    PANELS_PER_SPAN, is the longest panel, and all panel lengths scale
    with it.
    """
    bounds, owners = check_geometry(conductors, ground_plane_y)
    count = len(conductors)
    reference = check_reference(reference, count, ground_plane_y)
    permittivity = finite_number(relative_permittivity, "relative_permittivity")
    if permittivity <= 0:
        raise FieldError(f"relative_permittivity {permittivity} must be positive")

    mesh = _mesh(bounds, ground_plane_y, panel_um)
    return _capacitance(bounds, owners, count, reference, permittivity * constants.epsilon_0,
                        ground_plane_y, mesh)


# ---------------------------------------------------------------------------
# Inductance and resistance
# ---------------------------------------------------------------------------

def recede(rect: Rect, depth_um: float) -> Rect:
    """RECT shrunk by DEPTH_UM on all four sides."""
    rect = _check_rect(rect, "rectangle")
    depth = finite_number(depth_um, "recession depth")
    if depth < 0:
        raise FieldError(f"recession depth {depth} um is negative")
    if 2 * depth >= min(rect.x1 - rect.x0, rect.y1 - rect.y0):
        raise FieldError(f"{rect} collapses when receded by {depth} um")
    return Rect(rect.x0 + depth, rect.y0 + depth, rect.x1 - depth, rect.y1 - depth)


def _air_only(kw) -> None:
    if "relative_permittivity" in kw:
        raise FieldError("the inductance is taken from the capacitance in air; "
                         "relative_permittivity cannot be given")
    unknown = sorted(set(kw) - {"panel_um"})
    if unknown:
        raise FieldError(f"unknown option {', '.join(unknown)}; only panel_um can be given")


def loop_inductance(conductors, reference=None, ground_plane_y=None, **kw) -> np.ndarray:
    """Loop inductance matrix, H/m, of perfect conductors: mu0 eps0 inv(C_air)."""
    _air_only(kw)
    capacitance = capacitance_matrix(conductors, reference=reference,
                                     ground_plane_y=ground_plane_y, **kw)
    return constants.mu_0 * constants.epsilon_0 * np.linalg.inv(capacitance)


def skin_depth_um(sheet_resistance_ohm: float, thickness_um: float, frequency_hz: float) -> float:
    """Skin depth, um, of a metal whose resistivity is sheet resistance x thickness."""
    sheet = finite_number(sheet_resistance_ohm, "sheet resistance")
    thickness = finite_number(thickness_um, "thickness")
    frequency = finite_number(frequency_hz, "frequency")
    if sheet <= 0 or thickness <= 0 or frequency <= 0:
        raise FieldError(f"sheet resistance {sheet}, thickness {thickness} um and "
                         f"frequency {frequency} Hz must be positive")
    resistivity = sheet * thickness * 1e-6
    return 1e6 * math.sqrt(resistivity / (math.pi * frequency * constants.mu_0))


def wheeler_resistance(conductors, depths_um, frequency_hz, reference=None,
                       ground_plane_y=None, **kw) -> np.ndarray:
    """Series resistance matrix, ohm/m, by Wheeler's incremental-inductance rule.

    Every rectangle of conductor k is receded by DEPTHS_UM[k], half its skin
    depth, and R = omega (L_receded - L). The receded geometry is meshed with
    the same panel fractions as the original, so the difference carries no
    change of mesh. A ground plane stays perfect.
    """
    _air_only(kw)
    bounds, owners = check_geometry(conductors, ground_plane_y)
    count = len(conductors)
    reference = check_reference(reference, count, ground_plane_y)
    frequency = finite_number(frequency_hz, "frequency")
    if frequency <= 0:
        raise FieldError(f"frequency {frequency} Hz must be positive")
    try:
        depths = [float(depth) for depth in depths_um]
    except (TypeError, ValueError):
        raise FieldError(f"recession depths {depths_um!r} are not a sequence of numbers") from None
    if len(depths) != count:
        raise FieldError(f"{len(depths)} recession depths for {count} conductors")

    receded = [[recede(rect, depth) for rect in conductor]
               for conductor, depth in zip(conductors, depths)]
    receded_bounds, _ = check_geometry(receded, ground_plane_y)
    mesh = _mesh(bounds, ground_plane_y, kw.get("panel_um"))

    inductances = []
    for rows in (bounds, receded_bounds):
        capacitance = _capacitance(rows, owners, count, reference, constants.epsilon_0,
                                   ground_plane_y, mesh)
        inductances.append(constants.mu_0 * constants.epsilon_0 * np.linalg.inv(capacitance))
    return 2 * math.pi * frequency * (inductances[1] - inductances[0])
