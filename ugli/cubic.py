"""Table of a triple: Clough-Tocher cubics on the cell mesh where t_out is smooth, linear where it bends.

Each triangle of the cell mesh is split at its centroid into three cubic
pieces, fixed by the values and gradients at its corners and the derivative
across each edge at its midpoint. Gradients come from least-squares cubics
through each vertex on the nodes of its own sector, so no element reads a
node across a tie line. Every datum is exact for a cubic surface, so the
table reproduces cubics.

Near a bend of t_out the slope of a fit cannot be trusted, and one wrong
slope bends every long edge that leaves its vertex, so the refinement names
triangles that are read linearly. A cubic triangle takes the chord's slope
along each edge it shares with a linear one, and both sectors take the same
slope along a tie line, so the table is continuous everywhere and keeps its
creases.
"""

from __future__ import annotations

import copy

import numpy as np
from scipy.spatial import cKDTree

from .sectors import ORDERS, CellMesh, in_sector, skews, ties

# nearest nodes of the sector that a vertex's fit reads, per degree
NEIGHBOURS = {3: 30, 2: 12, 1: 6}
# a fit whose scaled normal matrix is worse than this falls back a degree
SMALLEST_SINGULAR = 1e-6
# nearest nodes on a tie ray that its one-dimensional fit reads
RAY_NEIGHBOURS = 6


def monomials(u: np.ndarray, w: np.ndarray, degree: int) -> np.ndarray:
    columns = [u ** (k - j) * w ** j for k in range(1, degree + 1) for j in range(k + 1)]
    return np.stack(columns, axis=-1)


def monomial_gradient(u: float, w: float, degree: int) -> np.ndarray:
    """d/du and d/dw of each monomial, in the order of monomials()."""
    rows = []
    for k in range(1, degree + 1):
        for j in range(k + 1):
            a, b = k - j, j
            du = a * u ** (a - 1) * w ** b if a else 0.0
            dw = b * u ** a * w ** (b - 1) if b else 0.0
            rows.append((du, dw))
    return np.array(rows)


class Fit:
    """A polynomial through one vertex, in offsets scaled by the reach of its neighbours."""

    def __init__(self, vertex: np.ndarray, scale: float, degree: int, coefficients: np.ndarray):
        self.vertex, self.scale, self.degree, self.coefficients = vertex, scale, degree, coefficients

    def gradient(self, point) -> np.ndarray:
        if self.degree == 0:
            return np.zeros(2)
        u, w = (np.asarray(point, float) - self.vertex) / self.scale
        return monomial_gradient(u, w, self.degree).T @ self.coefficients / self.scale


def fit_vertex(vertex: np.ndarray, value: float, nodes: np.ndarray, values: np.ndarray, tree: cKDTree) -> Fit:
    """The highest degree whose weighted least-squares fit through the vertex is well posed."""
    for degree in (3, 2, 1):
        count = min(NEIGHBOURS[degree], len(nodes))
        unknowns = (degree + 1) * (degree + 2) // 2 - 1
        if count - 1 < unknowns + (1 if degree > 1 else 0):
            continue
        _, found = tree.query(vertex, k=count)
        found = np.atleast_1d(found)
        offsets = nodes[found] - vertex
        distances = np.hypot(offsets[:, 0], offsets[:, 1])
        keep = distances > 0
        offsets, distances, right = offsets[keep], distances[keep], values[found][keep] - value
        scale = float(distances.max())
        if scale <= 0:
            continue
        scaled = offsets / scale
        matrix = monomials(scaled[:, 0], scaled[:, 1], degree)
        # nearer nodes count more, so a bend a few nodes away bends the fit less
        weights = 1.0 / (0.1 + (distances / scale) ** 2)
        weighted = matrix * weights[:, None]
        singular = np.linalg.svd(weighted, compute_uv=False)
        if singular[-1] < SMALLEST_SINGULAR * singular[0]:
            continue
        coefficients, *_ = np.linalg.lstsq(weighted, right * weights, rcond=None)
        return Fit(vertex, scale, degree, coefficients)
    return Fit(vertex, 1.0, 0, np.zeros(0))


def ray_slope(position: float, along: np.ndarray, values: np.ndarray) -> float:
    """Slope along a tie ray at one of its nodes, from a cubic through it on its nearest nodes of the ray."""
    order = np.argsort(np.abs(along - position), kind="stable")
    for degree in (3, 2, 1):
        count = min(RAY_NEIGHBOURS, len(along))
        if count - 1 < degree:
            continue
        chosen = order[:count]
        offsets = along[chosen] - position
        keep = np.abs(offsets) > 1e-9
        offsets, right = offsets[keep], values[chosen][keep] - values[order[0]]
        if len(offsets) < degree:
            continue
        scale = float(np.abs(offsets).max())
        matrix = np.stack([(offsets / scale) ** k for k in range(1, degree + 1)], axis=-1)
        if np.linalg.matrix_rank(matrix) < degree:
            continue
        coefficients, *_ = np.linalg.lstsq(matrix, right, rcond=None)
        return float(coefficients[0] / scale)
    return 0.0


class CubicTable:
    """Clough-Tocher interpolation of t_out on the triangles of a triple's cell mesh."""

    def __init__(self, mesh: CellMesh, values: dict, linear=frozenset()):
        self.mesh = mesh
        self.delays = mesh.delays
        missing = [point for point in mesh.points if point not in values]
        if missing:
            raise ValueError(f"{len(missing)} mesh nodes have no value, the first at {missing[0]}")
        self.value_of = {point: float(values[point][0]) for point in mesh.points}
        self.fits = {}
        self.gradients = {}
        self.elements = {}
        self._fit_sectors()
        self._fit_rays()
        self._mark_linear(linear)

    # vertex data

    def _fit_sectors(self) -> None:
        for order in ORDERS:
            members = [point for point in self.mesh.points if in_sector(point, order, self.delays)]
            if not members:
                continue
            nodes = np.array(members, float)
            values = np.array([self.value_of[point] for point in members])
            tree = cKDTree(nodes)
            for index, point in enumerate(members):
                fit = fit_vertex(nodes[index], values[index], nodes, values, tree)
                self.fits[(point, order)] = fit
                self.gradients[(point, order)] = fit.gradient(nodes[index])

    def _rays(self, order: tuple[int, ...]) -> list[tuple[tuple[int, int], np.ndarray]]:
        """The two tie rays that bound a sector, as the tied pair and the unit direction outward."""
        origin = np.array(skews(order, 0.0, 0.0, self.delays))
        found = []
        for pair, gap in (((order[0], order[1]), (0.0, 1.0)), ((order[1], order[2]), (1.0, 0.0))):
            direction = np.array(skews(order, *gap, self.delays)) - origin
            found.append((tuple(sorted(pair)), direction / np.hypot(*direction)))
        return found

    def _fit_rays(self) -> None:
        """Replace the component along a tie ray of every gradient on it by the ray's own slope."""
        origin = np.array(skews((0, 1, 2), 0.0, 0.0, self.delays))
        slopes = {}
        for order in ORDERS:
            for pair, direction in self._rays(order):
                key = (pair, tuple(np.round(direction, 9)))
                if key in slopes:
                    continue
                on_ray = [point for point in self.mesh.points if pair in ties(point, self.delays)
                          and np.dot(np.array(point) - origin, direction) >= -1e-6]
                if not on_ray:
                    slopes[key] = {}
                    continue
                along = np.array([np.dot(np.array(point) - origin, direction) for point in on_ray])
                values = np.array([self.value_of[point] for point in on_ray])
                slopes[key] = {point: ray_slope(position, along, values) for point, position in zip(on_ray, along)}
        for order in ORDERS:
            rays = [(direction, slopes[(pair, tuple(np.round(direction, 9)))]) for pair, direction in self._rays(order)]
            for (point, sector), gradient in list(self.gradients.items()):
                if sector != order:
                    continue
                known = [(direction, table[point]) for direction, table in rays if point in table]
                if len(known) == 2:
                    # the triple point: both bounding rays fix the gradient
                    matrix = np.array([direction for direction, _ in known])
                    self.gradients[(point, order)] = np.linalg.solve(matrix, np.array([slope for _, slope in known]))
                elif known:
                    direction, slope = known[0]
                    self.gradients[(point, order)] = gradient + (slope - gradient @ direction) * direction

    def with_linear(self, linear) -> "CubicTable":
        """The same nodes and fits with other triangles read linearly."""
        table = copy.copy(self)
        table.elements = {}
        table._mark_linear(linear)
        return table

    def _mark_linear(self, linear) -> None:
        """The named triangles and those at a vertex without a fit are linear, and every edge of a
        linear triangle is a straight line."""
        self.linear = set()
        self.straight = set()
        for cell, corners in self.mesh.triangles():
            if corners in linear or any(self.fits[(corner, cell.order)].degree == 0 for corner in corners):
                self.linear.add(corners)
                self.straight.update({(corners[0], corners[1]), (corners[0], corners[2]), (corners[1], corners[2])})

    # elements

    def _corner_gradients(self, corners: tuple, order: tuple[int, ...]) -> list[np.ndarray]:
        """Each corner's gradient, with its slope along an edge shared with a linear triangle set to the chord's."""
        found = []
        for index, corner in enumerate(corners):
            gradient = self.gradients[(corner, order)]
            others = [corners[k] for k in range(3) if k != index]
            directions, slopes, pinned = [], [], False
            for other in others:
                step = np.array(other, float) - np.array(corner, float)
                directions.append(step)
                if tuple(sorted((corner, other))) in self.straight:
                    slopes.append(self.value_of[other] - self.value_of[corner])
                    pinned = True
                else:
                    slopes.append(gradient @ step)
            found.append(np.linalg.solve(np.array(directions), np.array(slopes)) if pinned else gradient)
        return found

    def _element(self, corners: tuple, order: tuple[int, ...]) -> tuple:
        key = (corners, order)
        if key in self.elements:
            return self.elements[key]
        points = [np.array(corner, float) for corner in corners]
        values = [self.value_of[corner] for corner in corners]
        gradients = self._corner_gradients(corners, order)
        fits = [self.fits[(corner, order)] for corner in corners]
        centre = sum(points) / 3
        ordinates = []
        # piece i lies opposite corner i, between corners j and k and the centre
        for i in range(3):
            j, k = (i + 1) % 3, (i + 2) % 3
            a, b = points[j], points[k]
            b300, b030 = values[j], values[k]
            b210 = b300 + gradients[j] @ (b - a) / 3
            b120 = b030 + gradients[k] @ (a - b) / 3
            b201 = b300 + gradients[j] @ (centre - a) / 3
            b021 = b030 + gradients[k] @ (centre - b) / 3
            middle = (a + b) / 2
            length = np.hypot(*(b - a))
            tangent = (b - a) / length
            normal = np.array([-tangent[1], tangent[0]])
            along_edge = 3 * ((b210 - b300) / 4 + (b120 - b210) / 2 + (b030 - b120) / 4) / length
            across = (fits[j].gradient(middle) + fits[k].gradient(middle)) / 2 @ normal
            inward = centre - middle
            wanted = (inward @ tangent) * along_edge + (inward @ normal) * across
            # the derivative towards the centre at the midpoint, solved for the one free ordinate
            b111 = (2 * (wanted / 3 - (-b300 / 2 - b210 / 2 + b201) / 4 - (-b120 / 2 - b030 / 2 + b021) / 4)
                    + (b210 + b120) / 2)
            ordinates.append([b300, b030, b210, b120, b201, b021, b111])
        # C1 across the inner edges: each ordinate next to the centre is the mean of its three neighbours
        near_centre = []
        for corner in range(3):
            before, after = (corner + 2) % 3, (corner + 1) % 3
            # corner is the first corner (j) of piece `before` and the second (k) of piece `after`
            near_centre.append((ordinates[before][4] + ordinates[before][6] + ordinates[after][6]) / 3)
        b003 = sum(near_centre) / 3
        element = (points, centre, ordinates, near_centre, b003)
        self.elements[key] = element
        return element

    def value(self, point: tuple[float, float]) -> float:
        cell, corners, weights = self.mesh.locate_triangle(tuple(point))
        if corners in self.linear:
            return float(sum(weight * self.value_of[corner] for corner, weight in zip(corners, weights)))
        points, centre, ordinates, near_centre, b003 = self._element(corners, cell.order)
        weights = np.asarray(weights, float)
        i = int(np.argmin(weights))
        j, k = (i + 1) % 3, (i + 2) % 3
        w = 3 * weights[i]
        u, v = weights[j] - weights[i], weights[k] - weights[i]
        b300, b030, b210, b120, b201, b021, b111 = ordinates[i]
        b102, b012 = near_centre[j], near_centre[k]
        return float(b300 * u ** 3 + b030 * v ** 3 + b003 * w ** 3
                     + 3 * (b210 * u * u * v + b120 * u * v * v + b201 * u * u * w + b021 * v * v * w
                            + b102 * u * w * w + b012 * v * w * w)
                     + 6 * b111 * u * v * w)

