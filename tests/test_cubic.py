"""The cubic table of a triple against surfaces whose values are known everywhere."""

import math

import numpy as np
import pytest

from ugli.cubic import CubicTable, fit_vertex
from ugli.sectors import Cell, CellMesh, gaps, in_sector, skews, split, start_cells, totals
from scipy.spatial import cKDTree

DELAYS = [40.0, 45.0, 38.0]
RANGE = 100.0
SPACING = 2 * RANGE / 8


def mesh_of(cells=None):
    cells = cells if cells is not None else start_cells(DELAYS, RANGE, SPACING)
    return CellMesh(cells, DELAYS, RANGE, SPACING)


def table_of(mesh, surface):
    return CubicTable(mesh, {point: (surface(*point), 20.0) for point in mesh.points})


def cubic(s1, s2):
    return 5.0 + 2.0 * s1 - 0.7 * s2 + 0.01 * s1 * s2 + 3e-4 * s1 ** 3 - 2e-4 * s1 * s1 * s2 + 1e-4 * s2 ** 3


def creased(s1, s2):
    """The latest total, curved on its own in each sector, with its crease on every tie line."""
    total = totals((s1, s2), DELAYS)
    return max(total) + 3.0 * math.tanh((s1 - s2) / 40.0) + 2.0 * math.sin(s1 / 30.0) * math.cos(s2 / 25.0)


def test_cubic_surface_is_reproduced_within_rounding():
    table = table_of(mesh_of(), cubic)
    # off the grid in both axes, and in the last cell at the square's corner
    for point in [(13.3, -27.1), (-61.7, 42.9), (97.5, 98.2), (-99.1, -96.4), (3.0, 88.8)]:
        assert table.value(point) == pytest.approx(cubic(*point), abs=1e-9)


def test_every_fit_is_cubic_on_the_start_cells():
    table = table_of(mesh_of(), cubic)
    assert {fit.degree for fit in table.fits.values()} == {3}


def test_nodes_are_matched_exactly():
    mesh = mesh_of()
    table = table_of(mesh, creased)
    for point in mesh.points[::7]:
        assert table.value(point) == pytest.approx(creased(*point), abs=1e-9)


def test_piecewise_quadratic_per_sector_is_reproduced_across_its_creases():
    # the latest total plus a quadratic of its own in each sector
    def surface(s1, s2):
        total = totals((s1, s2), DELAYS)
        order = tuple(int(k) for k in np.argsort(total, kind="stable"))
        x, y = gaps((s1, s2), order, DELAYS)
        return max(total) + 1e-3 * (order[0] + 1) * x * y + 2e-3 * (order[2] + 1) * y * y

    table = table_of(mesh_of(), surface)
    for point in [(10.1, 20.2), (-5.3, -30.7), (-14.9, 3.1), (60.6, -70.3)]:
        assert table.value(point) == pytest.approx(surface(*point), abs=1e-9)


@pytest.mark.parametrize("s2", [-90.0, -40.0, -2.0, 2.0, 40.0, 90.0])
def test_continuous_across_a_tie_line(s2):
    # A = B where s1 = d0 - d1; a crease, but no step
    # 1e-5 ps either side, past the 1e-6 ps within which a point belongs to both sectors
    table = table_of(mesh_of(), creased)
    s1 = DELAYS[0] - DELAYS[1]
    assert table.value((s1 - 1e-5, s2)) == pytest.approx(table.value((s1 + 1e-5, s2)), abs=1e-4)


def test_slope_is_continuous_inside_a_sector():
    # across the diagonal of a start cell in sector A, B, C, away from every tie line
    table = table_of(mesh_of(), creased)
    order = (0, 1, 2)
    middle = np.array(skews(order, 1.5 * SPACING, 1.5 * SPACING, DELAYS))
    normal = np.array(skews(order, 1.0, -1.0, DELAYS)) - np.array(skews(order, 0.0, 0.0, DELAYS))
    normal /= np.hypot(*normal)
    step = 1e-4
    before = (table.value(tuple(middle - step * normal)) - table.value(tuple(middle - 2 * step * normal))) / step
    after = (table.value(tuple(middle + 2 * step * normal)) - table.value(tuple(middle + step * normal))) / step
    assert before == pytest.approx(after, abs=1e-3)


def test_no_node_of_another_sector_enters_a_fit():
    # a surface that is zero in sector A, B, C and steep elsewhere: the cubic there stays at zero
    def surface(s1, s2):
        return 0.0 if in_sector((s1, s2), (0, 1, 2), DELAYS) else 50.0 + s1 - s2

    mesh = mesh_of()
    table = table_of(mesh, surface)
    inside = skews((0, 1, 2), 30.0, 20.0, DELAYS)
    assert table.value(inside) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("nodes, degree", [(11, 3), (10, 2), (7, 2), (6, 1)])
def test_fit_falls_back_a_degree_with_too_few_nodes(nodes, degree):
    # a cubic has 9 unknowns past the vertex's value and a quadratic 5, and each fit wants one node more
    rng = np.random.default_rng(3)
    points = np.vstack([[0.0, 0.0], rng.uniform(-10, 10, (nodes - 1, 2))])
    values = np.array([cubic(*point) for point in points])
    fit = fit_vertex(points[0], values[0], points, values, cKDTree(points))
    assert fit.degree == degree
    if degree == 3:
        exact = np.array([2.0 - 0.7 * 0 + 0.01 * 0, -0.7])
        assert fit.gradient(points[0]) == pytest.approx(exact, abs=1e-9)


def test_nodes_on_one_line_cannot_fit_a_plane():
    points = np.array([[float(k), 2.0 * k] for k in range(8)])
    values = points[:, 0]
    fit = fit_vertex(points[0], values[0], points, values, cKDTree(points))
    assert fit.degree == 0


def test_missing_node_value_fails():
    mesh = mesh_of()
    values = {point: (cubic(*point), 20.0) for point in mesh.points[1:]}
    with pytest.raises(ValueError, match="have no value"):
        CubicTable(mesh, values)


def test_refined_cells_keep_the_cubic():
    # hanging nodes where a cell was split and its neighbour was not
    cells = start_cells(DELAYS, RANGE, SPACING)
    target = next(cell for cell in cells if cell.order == (0, 1, 2) and cell.x0 == SPACING and cell.y0 == SPACING)
    cells = [child for cell in cells for child in (split(cell, 2, 4) if cell == target else [cell])]
    table = table_of(mesh_of(cells), cubic)
    for x, y in [(1.1 * SPACING, 1.3 * SPACING), (2.2 * SPACING, 1.7 * SPACING), (0.9 * SPACING, 1.5 * SPACING)]:
        point = skews((0, 1, 2), x, y, DELAYS)
        assert table.value(point) == pytest.approx(cubic(*point), abs=1e-9)


def test_continuous_where_a_linear_triangle_meets_a_cubic_one():
    # the triangles with a corner at s1 < -30 ps are linear, and their cubic neighbours
    # take the chord along the edges they share
    mesh = mesh_of()
    linear = frozenset(corners for _, corners in mesh.triangles() if min(c[0] for c in corners) < -30.0)
    table = CubicTable(mesh, {point: (creased(*point), 20.0) for point in mesh.points}, linear)
    assert table.linear and len(table.linear) < len(mesh.triangles())
    shared = 0
    for cell, corners in mesh.triangles():
        if corners in table.linear:
            continue
        for a, b in [(corners[0], corners[1]), (corners[0], corners[2]), (corners[1], corners[2])]:
            if (a, b) not in table.straight:
                continue
            shared += 1
            far = next(corner for corner in corners if corner not in (a, b))
            for t in (0.25, 0.5, 0.75):
                # a hair inside the cubic triangle, so that it and not its linear neighbour is read
                on_edge = np.array(a) + t * (np.array(b) - np.array(a))
                point = tuple(on_edge + 1e-7 * (np.array(far) - on_edge))
                chord = (1 - t) * creased(*a) + t * creased(*b)
                assert table.value(point) == pytest.approx(chord, abs=1e-4)
    assert shared > 0


def test_slope_is_continuous_across_every_inner_edge_of_a_sector():
    from ugli.refine import edge_cells

    mesh = mesh_of()
    table = table_of(mesh, creased)
    step = 1e-4
    checked = 0
    for (a, b), (cells, far) in edge_cells(mesh).items():
        if len(far) != 2 or cells[0].order != (0, 1, 2) or any(cell.order != cells[0].order for cell in cells):
            continue
        a, b = np.array(a), np.array(b)
        middle = (a + b) / 2
        normal = np.array([b[1] - a[1], a[0] - b[0]]) / np.hypot(*(b - a))
        if max(abs(middle)) > RANGE - 3 * step:
            continue
        value = lambda t: table.value(tuple(middle + t * normal))
        one_side = (value(2 * step) - value(step)) / step
        other_side = (value(-step) - value(-2 * step)) / step
        assert one_side == pytest.approx(other_side, abs=2e-3)
        checked += 1
    assert checked > 10


def test_fits_lent_to_another_linear_set_give_the_table_built_afresh():
    mesh = mesh_of()
    values = {point: (creased(*point), 20.0) for point in mesh.points}
    linear = frozenset(corners for _, corners in mesh.triangles() if min(c[0] for c in corners) < -30.0)
    lent = CubicTable(mesh, values).with_linear(linear)
    afresh = CubicTable(mesh, values, linear)
    assert lent.linear == afresh.linear and lent.straight == afresh.straight
    for point in [(13.3, -27.1), (-61.7, 42.9), (97.5, 98.2), (-35.0, -80.4)]:
        assert lent.value(point) == afresh.value(point)
