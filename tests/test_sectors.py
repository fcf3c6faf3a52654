"""Sector cells of the triple sweeps: geometry, interpolation off the grid and across the tie lines."""

import itertools
import math

import numpy as np
import pytest
from scipy.spatial import Delaunay

from ugli.logic import Event
from ugli.sectors import (ON_TIE_PS, ORDERS, Cell, CellMesh, area, gaps, in_sector, skews, start_cells,
                          totals)
from ugli.table import Baseline, Condition, Sweep

DELAYS = [40.0, 43.0, 36.0]
LIMIT = 100.0


def triple(delays, cells, surface, spacing, limit=LIMIT):
    baselines = [Baseline(pin, {}, "rise", own_delay=delay) for pin, delay in zip("ABC", delays)]
    sweep = Sweep(Event("c", "Y", ("A", "B", "C"), ("rise",) * 3, (), "merge", 1, 0, False),
                  Condition(18.6, 1.0), baselines, range_ps=limit)
    sweep.cells = cells
    sweep.cell_spacing = spacing
    sweep.points = {point: (surface(point), 20.0) for point in sweep.mesh().points}
    return sweep


@pytest.mark.parametrize("order", ORDERS)
def test_gaps_and_skews_are_inverse(order):
    point = skews(order, 12.5, 30.25, DELAYS)
    assert gaps(point, order, DELAYS) == pytest.approx((12.5, 30.25))
    assert in_sector(point, order, DELAYS)
    total = totals(point, DELAYS)
    assert total[order[0]] < total[order[1]] < total[order[2]]


@pytest.mark.parametrize("order, point", [((1, 0, 2), (ON_TIE_PS, 50.0)), ((1, 2, 0), (-50.0, ON_TIE_PS))])
def test_point_at_the_tie_tolerance_stays_in_its_sector(order, point):
    # With no delays the totals are 0 and the two skews, so the point lies exactly ON_TIE_PS
    # on the wrong side of A's tie, first with B and then with C.
    delays = [0.0, 0.0, 0.0]
    total = totals(point, delays)
    assert max(total[a] - total[b] for a, b in zip(order, order[1:])) == ON_TIE_PS
    assert in_sector(point, order, delays)

    beyond = tuple(math.nextafter(value, math.inf) if value == ON_TIE_PS else value for value in point)
    assert not in_sector(beyond, order, delays)


# Interpolation off the grid, in the last cell of a sector

def bilinear(point):
    # f = x y + x + 2 y + 5 in the gaps of sector (0, 1, 2) with no delays: x = s1, y = s2 - s1
    x, y = point[0], point[1] - point[0]
    return x * y + x + 2 * y + 5


def hand_cells():
    # two fine cells under one coarse one: the fine cells' shared corner (20, 20) splits the coarse
    # cell's lower side, which makes its Delaunay triangles unique
    order = (0, 1, 2)
    return [Cell(order, 0, 20, 0, 20), Cell(order, 20, 40, 0, 20), Cell(order, 0, 40, 20, 40)]


def test_interpolation_in_the_last_triangle_of_a_sector():
    # every triangle read linearly, as beside a bend
    sweep = triple([0.0, 0.0, 0.0], hand_cells(), bilinear, 40.0)
    sweep.linear = frozenset(corners for _, corners in sweep.mesh().triangles())
    # gaps (35, 25) lie in the triangle (40, 20), (40, 40), (20, 20) with weights 0.5, 0.25, 0.25,
    # whose corners hold 885, 1725 and 465, so 442.5 + 431.25 + 116.25
    assert sweep.interpolate((35.0, 60.0)) == pytest.approx(990.0)
    # gaps (10, 35) lie in (0, 40), (40, 40), (20, 20) with weights 0.625, 0.125, 0.25 over 85, 1725, 465
    assert sweep.interpolate((10.0, 45.0)) == pytest.approx(385.0)
    # the true surface differs, so the values above came from the triangles
    assert bilinear((35.0, 60.0)) != pytest.approx(990.0)


def test_point_outside_the_cells_fails():
    sweep = triple([0.0, 0.0, 0.0], hand_cells(), bilinear, 40.0)
    with pytest.raises(ValueError):
        sweep.interpolate((50.0, 95.0))


# Creases along the tie lines

def creased(point):
    """Linear in every sector and creased along each tie line: the latest total plus a share of the middle one."""
    ordered = sorted(totals(point, DELAYS))
    return ordered[2] + 0.3 * ordered[1] - 0.1 * ordered[0]


def test_sector_cells_follow_the_creases():
    sweep = triple(DELAYS, start_cells(DELAYS, LIMIT, 25.0), creased, 25.0)
    generator = np.random.Generator(np.random.PCG64(3))
    for point in generator.uniform(-LIMIT, LIMIT, (300, 2)):
        point = tuple(float(value) for value in point)
        assert sweep.interpolate(point) == pytest.approx(creased(point), abs=1e-9)
    # on the tie lines themselves, where the worst values are read
    kinks = sweep.kinks("own")
    assert len(kinks) > 20
    for point in kinks:
        assert sweep.interpolate(point) == pytest.approx(creased(point), abs=1e-9)


def test_delaunay_over_the_whole_square_misses_the_creases():
    # the same points triangulated as one set: some triangle straddles a tie line
    points = sorted(triple(DELAYS, start_cells(DELAYS, LIMIT, 25.0), creased, 25.0).points)
    whole = Delaunay(np.array(points))
    values = np.array([creased(point) for point in points])
    misses = []
    for point in itertools.product(np.linspace(-90, 90, 37), repeat=2):
        simplex = int(whole.find_simplex(np.array(point)))
        transform = whole.transform[simplex]
        bary = transform[:2].dot(np.array(point) - transform[2])
        weights = np.append(bary, 1 - bary.sum())
        misses.append(abs(float(weights @ values[whole.simplices[simplex]]) - creased(point)))
    assert max(misses) > 1.0


def test_start_cells_cover_the_square():
    cells = start_cells(DELAYS, LIMIT, 25.0)
    mesh = CellMesh(cells, DELAYS, LIMIT, 25.0)
    covered = sum(area(list(corners)) for _, corners in mesh.triangles())
    assert covered == pytest.approx((2 * LIMIT) ** 2)


def test_triple_point_outside_the_range_fails():
    with pytest.raises(ValueError):
        start_cells([40.0, 200.0, 36.0], LIMIT, 25.0)
