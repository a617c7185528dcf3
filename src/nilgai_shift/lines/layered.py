# ---------------------------------------------------------------------------
# layered.py : layered-dielectric cross-sections by finite differences
# ---------------------------------------------------------------------------

import math

import numpy as np
from scipy import constants, sparse
from scipy.sparse import linalg

from nilgai_shift.lines import field2d
from nilgai_shift.lines.field2d import FieldError, Rect  # Rect for callers

CELLS_PER_SPAN  = 20          # default cell_um is the span over this
BOX_SPANS       = 40          # default box_um is the span times this
GROWTH_PER_CELL = 4.0         # neighbouring cells differ by 1 + this x cell_um / span
GROWTH_LIMIT    = 1.5
FINEST_PER_CELL = 1.0         # finest cell is this x cell_um / span x local scale
MERGE_FRACTION  = 1e-9        # of the span; closer grid lines are one line
CELL_LIMIT      = 1_000_000
ASYMMETRY_LIMIT = 0.01        # of sqrt(C_ii C_jj), before symmetrising

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _positive(value, name: str) -> float:
    number = field2d.finite_number(value, name)
    if number <= 0:
        raise FieldError(f"{name} {number} must be positive")
    return number


def _check_layers(layers) -> np.ndarray:
    """Rows of bottom, top and relative permittivity, sorted upward."""
    if isinstance(layers, (str, bytes)) or not hasattr(layers, "__len__"):
        raise FieldError("layers must be a sequence of (bottom_um, top_um, relative_permittivity)")
    rows = []
    for k, layer in enumerate(layers):
        if isinstance(layer, (str, bytes)) or not hasattr(layer, "__len__") or len(layer) != 3:
            raise FieldError(f"layer {k} {layer!r} is not "
                             "(bottom_um, top_um, relative_permittivity)")
        bottom = field2d.finite_number(layer[0], f"layer {k} bottom")
        top = field2d.finite_number(layer[1], f"layer {k} top")
        if top <= bottom:
            raise FieldError(f"layer {k} has top {top} um not above its bottom {bottom} um")
        permittivity = _positive(layer[2], f"layer {k} relative permittivity")
        rows.append((bottom, top, permittivity, k))
    rows.sort()
    for below, above in zip(rows[:-1], rows[1:]):
        if above[0] < below[1]:
            raise FieldError(f"layers {below[3]} ({below[0]} to {below[1]} um) and "
                             f"{above[3]} ({above[0]} to {above[1]} um) overlap")
    return np.array([row[:3] for row in rows], dtype=float).reshape(-1, 3)


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

def _merged(lines: np.ndarray, tolerance: float) -> np.ndarray:
    """LINES sorted, each closer than TOLERANCE to the one before dropped."""
    lines = np.unique(lines)
    keep = np.concatenate([[True], np.diff(lines) > tolerance])
    return lines[keep]


def _march(start: float, end: float, size) -> np.ndarray:
    """Grid lines from START (left out) to END, each cell SIZE at its start."""
    direction = math.copysign(1.0, end - start)
    marched = [start]
    while True:
        step = marched[-1] + direction * size(marched[-1])
        if (step - end) * direction >= 0:
            break
        marched.append(step)
    # squeeze the cells so the last one ends on END
    marched = np.array(marched[1:] + [step])
    return start + (marched - start) * (end - start) / (step - start)


def _axis(lines: np.ndarray, finest: np.ndarray, growth: float, largest: float,
          capped: tuple[float, float]) -> np.ndarray:
    """Grid lines through every key line, cells graded away from each.

    The cell size at x is the least over key lines k of finest_k + (growth - 1) |x - x_k|,
    and at most LARGEST between the CAPPED ends. Each gap between key lines
    is filled from both ends to its middle, so a mirrored structure has a
    mirrored grid.
    """
    def size(x: float) -> float:
        graded = np.min(finest + (growth - 1) * np.abs(x - lines))
        return min(graded, largest) if capped[0] <= x <= capped[1] else graded

    points = [lines[:1]]
    for start, end in zip(lines[:-1], lines[1:]):
        middle = (start + end) / 2
        points += [_march(start, middle, size), _march(end, middle, size)[-2::-1], [end]]
    return np.concatenate(points)


def _grid(bounds, layers, ground_plane_y, cell_um, box_um):
    """Grid lines in x and y, um."""
    left, right = bounds[:, 0].min(), bounds[:, 2].max()
    top = bounds[:, 3].max()
    bottom = bounds[:, 1].min() if ground_plane_y is None else float(ground_plane_y)
    span = max(right - left, top - bottom)
    cell = span / CELLS_PER_SPAN if cell_um is None else _positive(cell_um, "cell_um")
    margin = BOX_SPANS * span if box_um is None else _positive(box_um, "box_um")
    refinement = cell / span
    growth = 1 + min(GROWTH_LIMIT - 1, GROWTH_PER_CELL * refinement)

    # corner scale: the bar's own size or its clearance to anything else
    width, height = bounds[:, 2] - bounds[:, 0], bounds[:, 3] - bounds[:, 1]
    gap_x, gap_y = field2d.gaps(bounds)
    clearance = np.hypot(np.maximum(gap_x, 0), np.maximum(gap_y, 0))
    np.fill_diagonal(clearance, np.inf)
    corner = np.minimum(np.minimum(width, height), clearance.min(axis=1))
    if ground_plane_y is not None:
        corner = np.minimum(corner, bounds[:, 1] - ground_plane_y)

    box_bottom = bottom if ground_plane_y is not None else bottom - margin
    interfaces = layers[:, :2].ravel()
    interfaces = interfaces[(interfaces > box_bottom) & (interfaces < top + margin)]

    axes = []
    for low, high, sides, extra, extent in (
            (left - margin, right + margin, (0, 2), np.array([]), (left, right)),
            (box_bottom, top + margin, (1, 3), interfaces, (bottom, top))):
        edges = np.concatenate([bounds[:, sides[0]], bounds[:, sides[1]]])
        lines = _merged(np.concatenate([[low, high], edges, extra]), MERGE_FRACTION * span)

        # finest cell: a share of the distance to the next line or of the bar's corner scale
        gaps = np.diff(lines)
        local = np.minimum(np.append(np.inf, gaps), np.append(gaps, np.inf))
        nearest = np.abs(edges[:, None] - lines[None, :]).argmin(axis=1)
        np.minimum.at(local, nearest, np.concatenate([corner, corner]))
        finest = FINEST_PER_CELL * refinement * local
        finest[[0, -1]] = np.inf
        axes.append(_axis(lines, finest, growth, cell, extent))
    return axes


# ---------------------------------------------------------------------------
# Finite differences
# ---------------------------------------------------------------------------

def _cells(grid_x, grid_y, bounds, owners, layers):
    """Relative permittivity of every cell and the conductor filling it, or -1."""
    centre_x = (grid_x[:-1] + grid_x[1:]) / 2
    centre_y = (grid_y[:-1] + grid_y[1:]) / 2
    permittivity = np.ones((len(centre_x), len(centre_y)))
    for bottom, top, value in layers:
        rows = slice(np.searchsorted(centre_y, bottom), np.searchsorted(centre_y, top))
        permittivity[:, rows] = value
    filled = np.full(permittivity.shape, -1)
    for (x0, y0, x1, y1), owner in zip(bounds, owners):
        filled[np.searchsorted(centre_x, x0):np.searchsorted(centre_x, x1),
               np.searchsorted(centre_y, y0):np.searchsorted(centre_y, y1)] = owner
    return permittivity, filled


def _solve(grid_x, grid_y, permittivity, filled, count, driven, plane):
    """Maxwell matrix, relative to eps0, of the DRIVEN conductors, the others at 0 V."""
    dx, dy = np.diff(grid_x), np.diff(grid_y)
    nx, ny = filled.shape
    free = filled < 0
    half_x = np.where(free, dx[:, None] / (2 * permittivity), 0.0)
    half_y = np.where(free, dy[None, :] / (2 * permittivity), 0.0)
    index = np.arange(nx * ny).reshape(nx, ny)

    # faces: two half cells in series, a conductor side adding none
    first = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    second = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    area = np.concatenate([np.broadcast_to(dy[None, :], (nx - 1, ny)).ravel(),
                           np.broadcast_to(dx[:, None], (nx, ny - 1)).ravel()])
    length = np.concatenate([(half_x[:-1, :] + half_x[1:, :]).ravel(),
                             (half_y[:, :-1] + half_y[:, 1:]).ravel()])
    free_first, free_second = free.ravel()[first], free.ravel()[second]
    keep = free_first | free_second
    first, second = first[keep], second[keep]
    free_first, free_second = free_first[keep], free_second[keep]
    conductance = area[keep] / length[keep]

    diagonal = (np.bincount(first[free_first], conductance[free_first], nx * ny)
                + np.bincount(second[free_second], conductance[free_second], nx * ny))
    if plane:
        diagonal[index[:, 0]] += np.divide(dx, half_y[:, 0], out=np.zeros(nx), where=free[:, 0])

    unknown = np.flatnonzero(free.ravel())
    number = np.full(nx * ny, -1)
    number[unknown] = np.arange(len(unknown))
    both = free_first & free_second
    rows = np.concatenate([number[first[both]], number[second[both]], np.arange(len(unknown))])
    columns = np.concatenate([number[second[both]], number[first[both]], np.arange(len(unknown))])
    values = np.concatenate([-conductance[both], -conductance[both], diagonal[unknown]])
    system = sparse.csc_matrix((values, (rows, columns)), shape=(len(unknown), len(unknown)))

    # faces onto conductors
    wall = ~both
    inner = np.where(free_first[wall], first[wall], second[wall])
    outer = np.where(free_first[wall], second[wall], first[wall])
    coupling = np.zeros((len(unknown), count))
    np.add.at(coupling, (number[inner], filled.ravel()[outer]), conductance[wall])

    coupling = coupling[:, driven]
    try:
        potential = linalg.splu(system, permc_spec="MMD_AT_PLUS_A").solve(coupling)
    except RuntimeError as error:
        raise FieldError(f"singular system of {len(unknown)} cells: {error}") from None
    # Gauss: the flux out through each conductor's faces
    return np.diag(coupling.sum(axis=0)) - coupling.T @ potential


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def capacitance_matrix(conductors, layers, reference=None, ground_plane_y=None,
                       cell_um=None, box_um=None) -> np.ndarray:
    """Maxwell capacitance matrix, F/m, of perfect conductors in horizontal dielectric slabs.

    Conductors and the choice of REFERENCE or GROUND_PLANE_Y are as in
    field2d.capacitance_matrix. LAYERS are (bottom_um, top_um,
    relative_permittivity) slabs; elsewhere the permittivity is 1.

    Cell-centred finite differences on a rectilinear grid through every
    rectangle edge and slab boundary; cells grow geometrically away from
    those lines from a finest size set by the nearby features, up to CELL_UM
    (by default the span over CELLS_PER_SPAN) inside the span of the
    conductors. The grid ends BOX_UM (by default BOX_SPANS spans) beyond the
    conductors on each open side, where the normal field is zero. Charges
    are the flux through the faces of each conductor's cells.
    """
    bounds, owners = field2d.check_geometry(conductors, ground_plane_y)
    count = len(conductors)
    reference = field2d.check_reference(reference, count, ground_plane_y)
    layers = _check_layers(layers)

    grid_x, grid_y = _grid(bounds, layers, ground_plane_y, cell_um, box_um)
    cells = (len(grid_x) - 1) * (len(grid_y) - 1)
    if cells > CELL_LIMIT:
        raise FieldError(f"{cells} cells exceed the limit of {CELL_LIMIT}; give a larger cell_um")
    permittivity, filled = _cells(grid_x, grid_y, bounds, owners, layers)
    driven = [k for k in range(count) if k != reference]
    matrix = constants.epsilon_0 * _solve(grid_x, grid_y, permittivity, filled, count, driven,
                                          ground_plane_y is not None)
    if not np.all(np.isfinite(matrix)):
        raise FieldError(f"singular system of {cells} cells: charges are not finite")
    return field2d.symmetrised(matrix, ASYMMETRY_LIMIT)


# ---------------------------------------------------------------------------
# Floating conductors
# ---------------------------------------------------------------------------

def reduce_floating(matrix, floating_indices) -> np.ndarray:
    """Maxwell matrix of the other conductors, in order, with those of FLOATING_INDICES
    carrying no net charge (Schur complement)."""
    try:
        matrix = np.asarray(matrix, dtype=float)
        indices = list(floating_indices)
    except (TypeError, ValueError):
        raise FieldError("a matrix of numbers and a sequence of indices are needed") from None
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] == 0:
        raise FieldError(f"capacitance matrix of shape {matrix.shape} is not square")
    if not np.all(np.isfinite(matrix)):
        raise FieldError("capacitance matrix has entries that are not finite")
    count = matrix.shape[0]
    floating = []
    for value in indices:
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
            raise FieldError(f"floating index {value!r} is not an index")
        if not 0 <= value < count:
            raise FieldError(f"floating index {value} is out of range for {count} conductors")
        if value in floating:
            raise FieldError(f"floating index {value} is given twice")
        floating.append(int(value))
    kept = [k for k in range(count) if k not in floating]
    if not kept:
        raise FieldError("every conductor is floating")
    if not floating:
        return matrix.copy()

    try:
        induced = np.linalg.solve(matrix[np.ix_(floating, floating)],
                                  matrix[np.ix_(floating, kept)])
        reduced = matrix[np.ix_(kept, kept)] - matrix[np.ix_(kept, floating)] @ induced
    except np.linalg.LinAlgError:
        raise FieldError("the floating conductors' matrix is singular") from None
    return reduced
