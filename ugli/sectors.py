"""Arrival-order sectors of a triple's skew plane, and the cells each one is refined in.

The three tie lines, where two pins' arrival plus SIS delay are equal, meet at
the triple point and cut the plane into six sectors, one per order of the
three totals. t_out creases along the tie lines, so no triangle may cross one.
Within a sector we work in gap coordinates: x is the first pin's total to the
second's, y the second's to the third's. Near the ray x = 0 t_out follows x and
hardly y, and near y = 0 the other way round, so the sector is cut into
rectangular cells that split in x, in y or in both, which keeps long thin
cells along the rays. Each cell is triangulated on its own, with every sample
point on its sides, so neighbouring cells and sectors share their edges.
"""

from __future__ import annotations

import itertools
from bisect import bisect_left, bisect_right
from functools import lru_cache
from typing import NamedTuple

import numpy as np
from scipy.spatial import Delaunay

# Points this close to a tie line (in ps of arrival plus delay) lie on it, so they
# belong to the sectors on both sides.
ON_TIE_PS = 1e-6
# the same point computed in two sectors' coordinates differs by rounding only
SAME_PS = 1e-6
ORDERS = tuple(itertools.permutations(range(3)))


def totals(point: tuple[float, float], delays: list[float]) -> tuple[float, float, float]:
    """Arrival plus SIS delay of each pin; the first pin arrives at 0."""
    return delays[0], point[0] + delays[1], point[1] + delays[2]


def ties(point: tuple[float, float], delays: list[float]) -> set[tuple[int, int]]:
    """The pairs of pins whose totals tie at this point."""
    total = totals(point, delays)
    return {(i, j) for i, j in ((0, 1), (0, 2), (1, 2)) if abs(total[i] - total[j]) <= ON_TIE_PS}


def in_sector(point: tuple[float, float], order: tuple[int, ...], delays: list[float]) -> bool:
    total = totals(point, delays)
    return total[order[0]] <= total[order[1]] + ON_TIE_PS and total[order[1]] <= total[order[2]] + ON_TIE_PS


def gaps(point: tuple[float, float], order: tuple[int, ...], delays: list[float]) -> tuple[float, float]:
    """Sector coordinates: the first pin's total to the second's, and the second's to the third's."""
    total = totals(point, delays)
    return total[order[1]] - total[order[0]], total[order[2]] - total[order[1]]


def skews(order: tuple[int, ...], x: float, y: float, delays: list[float]) -> tuple[float, float]:
    """The point of a sector at gaps x and y."""
    relative = {order[0]: 0.0, order[1]: x, order[2]: x + y}
    shift = delays[0] - relative[0]
    return relative[1] + shift - delays[1], relative[2] + shift - delays[2]


def _clip(polygon: list, line: tuple[float, float, float]) -> list:
    """The part of a convex polygon where c0 + c1 u + c2 v <= 0."""
    def value(point):
        return line[0] + line[1] * point[0] + line[2] * point[1]

    kept = []
    for here, after in zip(polygon, polygon[1:] + polygon[:1]):
        inside_here, inside_after = value(here) <= 0, value(after) <= 0
        if inside_here:
            kept.append(here)
        if inside_here != inside_after:
            share = value(here) / (value(here) - value(after))
            kept.append((here[0] + share * (after[0] - here[0]), here[1] + share * (after[1] - here[1])))
    return kept


def area(corners: list) -> float:
    return abs(sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(corners, corners[1:] + corners[:1]))) / 2


def square_lines(order: tuple[int, ...], delays: list[float], limit: float) -> list[tuple[float, float, float]]:
    return _square_lines(order, tuple(delays), limit)


@lru_cache(maxsize=256)
def _square_lines(order: tuple[int, ...], delays: tuple[float, ...], limit: float) -> list[tuple[float, float, float]]:
    """The square |s1|, |s2| <= limit in a sector's gap coordinates, as four half-planes."""
    origin = np.array(skews(order, 0.0, 0.0, delays))
    along_x = np.array(skews(order, 1.0, 0.0, delays)) - origin
    along_y = np.array(skews(order, 0.0, 1.0, delays)) - origin
    lines = []
    for axis in range(2):
        for sign in (1.0, -1.0):
            # sign * (origin + x along_x + y along_y)[axis] - limit <= 0
            lines.append((sign * origin[axis] - limit, sign * along_x[axis], sign * along_y[axis]))
    return lines


class Cell(NamedTuple):
    """A rectangle of one sector in gap coordinates."""

    order: tuple[int, ...]
    x0: float
    x1: float
    y0: float
    y1: float


def cell_polygon(cell: Cell, delays: list[float], limit: float) -> list[tuple[float, float]]:
    """The cell inside the square, in gap coordinates."""
    shape = [(cell.x0, cell.y0), (cell.x1, cell.y0), (cell.x1, cell.y1), (cell.x0, cell.y1)]
    lines = square_lines(cell.order, delays, limit)
    if all(c0 + c1 * u + c2 * v <= 0 for c0, c1, c2 in lines for u, v in shape):
        return shape
    for line in lines:
        shape = _clip(shape, line)
        if not shape:
            break
    return shape


def meets_square(cell: Cell, delays: list[float], limit: float) -> bool:
    shape = cell_polygon(cell, delays, limit)
    return len(shape) >= 3 and area(shape) > 1e-9 * (cell.x1 - cell.x0) * (cell.y1 - cell.y0)


def start_cells(delays: list[float], limit: float, spacing: float) -> list[Cell]:
    """Every sector cut into square cells of the start spacing, those that meet the square."""
    if not all(abs(value) <= limit for value in skews((0, 1, 2), 0.0, 0.0, delays)):
        raise ValueError(f"the triple point lies outside the {limit:g} ps range")
    cells = []
    for order in ORDERS:
        # gaps grow by at most the sum of both skews' spans, 4 limit, along either axis
        steps = int(np.ceil(4 * limit / spacing))
        for i, j in itertools.product(range(steps), repeat=2):
            cell = Cell(order, i * spacing, (i + 1) * spacing, j * spacing, (j + 1) * spacing)
            if meets_square(cell, delays, limit):
                cells.append(cell)
    return cells


def split(cell: Cell, parts_x: int, parts_y: int) -> list[Cell]:
    """The cell cut into equal parts along x and along y."""
    xs = [cell.x0 + (cell.x1 - cell.x0) * k / parts_x for k in range(parts_x)] + [cell.x1]
    ys = [cell.y0 + (cell.y1 - cell.y0) * k / parts_y for k in range(parts_y)] + [cell.y1]
    return [Cell(cell.order, a, b, c, d) for a, b in zip(xs, xs[1:]) for c, d in zip(ys, ys[1:])]


class PointIndex:
    """Sample points by position, so that one point found in two sectors is stored once."""

    def __init__(self):
        self.buckets = {}

    def _bucket(self, point):
        return int(np.floor(point[0] / 0.01)), int(np.floor(point[1] / 0.01))

    def find(self, point: tuple[float, float]) -> tuple[float, float] | None:
        kx, ky = self._bucket(point)
        for dx, dy in itertools.product((-1, 0, 1), repeat=2):
            for known in self.buckets.get((kx + dx, ky + dy), ()):
                if abs(known[0] - point[0]) <= SAME_PS and abs(known[1] - point[1]) <= SAME_PS:
                    return known
        return None

    def add(self, point: tuple[float, float]) -> tuple[float, float]:
        known = self.find(point)
        if known is None:
            self.buckets.setdefault(self._bucket(point), []).append(point)
            known = point
        return known


class CellMesh:
    """Linear interpolation on the triangles of the cells of every sector.

    Each cell is triangulated on its own corners and on every point that a
    finer neighbour put on its sides, so the triangles of two cells meet along
    whole edges, also across a tie ray.
    """

    def __init__(self, cells: list[Cell], delays: list[float], limit: float, spacing: float):
        self.delays = list(delays)
        self.limit = limit
        self.spacing = spacing
        self.index = PointIndex()
        shapes, polygons = {}, {}
        for cell in cells:
            polygons[cell] = cell_polygon(cell, self.delays, limit)
            shape = []
            for x, y in polygons[cell]:
                point = tuple(max(-limit, min(limit, float(v))) for v in skews(cell.order, x, y, self.delays))
                shape.append(self.index.add(point))
            shapes[cell] = shape
        self.points = sorted({point for shape in shapes.values() for point in shape})

        # every point that lies on a cell's side, in that sector's gap coordinates
        by_sector = {order: [] for order in ORDERS}
        for point in self.points:
            for order in ORDERS:
                if in_sector(point, order, self.delays):
                    by_sector[order].append((gaps(point, order, self.delays), point))
        for order in by_sector:
            by_sector[order].sort()
        # lines along x hold the points of one y, and lines along y those of one x
        self.lines = {order: (Lines([(y, x, point) for (x, y), point in members]),
                              Lines([(x, y, point) for (x, y), point in members]))
                      for order, members in by_sector.items()}

        self.cells = []
        for cell, shape in shapes.items():
            members = by_sector[cell.order]
            low = bisect_left(members, ((cell.x0 - 1e-6, -np.inf),))
            high = bisect_right(members, ((cell.x1 + 1e-6, np.inf),))
            on_sides = [point for (x, y), point in members[low:high]
                        if cell.y0 - 1e-6 <= y <= cell.y1 + 1e-6 and _on_boundary((x, y), polygons[cell])]
            corners = sorted(set(shape) | set(on_sides))
            coordinates = np.array([gaps(point, cell.order, self.delays) for point in corners])
            triangulation = Delaunay(coordinates)
            triangles = []
            for simplex in triangulation.simplices:
                ordered = sorted(simplex, key=lambda v: corners[v])
                if area([coordinates[v] for v in ordered]) > 1e-12 * (cell.x1 - cell.x0) * (cell.y1 - cell.y0):
                    triangles.append((tuple(corners[v] for v in ordered), [tuple(coordinates[v]) for v in ordered]))
            self.cells.append((cell, triangles))
        # start cells are the buckets: every cell lies inside the start cell it was split from
        self.buckets = {}
        for entry in self.cells:
            cell = entry[0]
            key = (cell.order, int(np.floor(cell.x0 / spacing + 1e-9)), int(np.floor(cell.y0 / spacing + 1e-9)))
            self.buckets.setdefault(key, []).append(entry)

    def triangles(self) -> list[tuple[Cell, tuple]]:
        return [(cell, triangle) for cell, triangles in self.cells for triangle, _ in triangles]

    def locate(self, point: tuple[float, float]) -> list[tuple[tuple[float, float], float]]:
        """The corners of the triangle holding point, with their weights."""
        _, corners, weights = self.locate_triangle(point)
        return list(zip(corners, weights))

    def locate_triangle(self, point: tuple[float, float]) -> tuple[Cell, tuple, list[float]]:
        """The cell and corners of the triangle holding point, and the point's weights on them."""
        for order in ORDERS:
            if not in_sector(point, order, self.delays):
                continue
            x, y = gaps(point, order, self.delays)
            column, row = int(np.floor(x / self.spacing)), int(np.floor(y / self.spacing))
            for dx, dy in itertools.product((0, -1, 1), repeat=2):
                for cell, triangles in self.buckets.get((order, column + dx, row + dy), ()):
                    if not (cell.x0 - 1e-6 <= x <= cell.x1 + 1e-6 and cell.y0 - 1e-6 <= y <= cell.y1 + 1e-6):
                        continue
                    for corners, coordinates in triangles:
                        weights = _barycentric((x, y), coordinates)
                        if min(weights) >= -1e-9:
                            return cell, corners, weights
        raise ValueError(f"skews {point} lie in no cell's triangles")

    def line_neighbours(self, order: tuple[int, ...], along_x: bool, fixed: float, low: float, high: float):
        """On the gap line of fixed y (along_x) or fixed x, the first and last points in [low, high],
        where the square may cut the cell short, and the points just outside, as (gap, point) or None."""
        line = self.lines[order][0 if along_x else 1].get(fixed)
        if not line:
            return None
        positions = [gap for gap, _ in line]
        start = bisect_left(positions, low - 1e-6)
        end = bisect_right(positions, high + 1e-6) - 1
        if start >= end:
            return None
        before = line[start - 1] if start > 0 else None
        after = line[end + 1] if end + 1 < len(line) else None
        return before, line[start], line[end], after


class Lines:
    """Points grouped into lines of one fixed gap, each line sorted along the other gap."""

    def __init__(self, rows: list):
        self.keys, self.lines = [], []
        for fixed, gap, point in sorted(rows):
            if not self.keys or fixed - self.keys[-1] > 1e-6:
                self.keys.append(fixed)
                self.lines.append([])
            self.lines[-1].append((gap, point))
        for line in self.lines:
            line.sort()

    def get(self, fixed: float) -> list | None:
        index = bisect_left(self.keys, fixed - 1e-6)
        if index < len(self.keys) and abs(self.keys[index] - fixed) <= 1e-6:
            return self.lines[index]
        return None


def _on_boundary(point: tuple[float, float], polygon: list) -> bool:
    for a, b in zip(polygon, polygon[1:] + polygon[:1]):
        length = np.hypot(b[0] - a[0], b[1] - a[1])
        if length == 0:
            continue
        cross = ((b[0] - a[0]) * (point[1] - a[1]) - (b[1] - a[1]) * (point[0] - a[0])) / length
        along = ((b[0] - a[0]) * (point[0] - a[0]) + (b[1] - a[1]) * (point[1] - a[1])) / length
        if abs(cross) <= 1e-6 and -1e-6 <= along <= length + 1e-6:
            return True
    return False


def _barycentric(point: tuple[float, float], corners: list) -> list[float]:
    (ax, ay), (bx, by), (cx, cy) = corners
    determinant = (by - cy) * (ax - cx) + (cx - bx) * (ay - cy)
    first = ((by - cy) * (point[0] - cx) + (cx - bx) * (point[1] - cy)) / determinant
    second = ((cy - ay) * (point[0] - cx) + (ax - cx) * (point[1] - cy)) / determinant
    return [first, second, 1.0 - first - second]
