"""Refinement to a share of the unseen-point bound, judged on small tables that each test lays out."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from ugli import config
from ugli.mis import controlling
from ugli.refine import Round, edge_cells, edge_midpoint, judge_edges, judge_pair, shift_bound
from ugli.sectors import gaps, skews, start_cells, totals
from ugli.table import Sweep

from test_sweep_limits import CONDITION, DELAY, EVENTS, NAND3, StandIn

SETTINGS = config.load()["sweep"]
BOUND = shift_bound(lambda event, point: controlling(NAND3, event, point), SETTINGS)
RAMP = 10.0


def pair_sweep(values: dict) -> Sweep:
    """Ar_Br_C1 with both SIS delays 40 ps: the last arrival controls, tied at zero skew."""
    sweep = Sweep(EVENTS["Ar_Br_C1"], CONDITION, [SimpleNamespace(own_delay=DELAY, pin=pin) for pin in "AB"])
    sweep.points = {(s,): (t_out, 20.0) for s, t_out in values.items()}
    sweep.ramp_ps = RAMP
    return sweep


def judged_pair(shift_a: float, shift_b: float, miss: float, start: float = 40.0, width: float = 20.0) -> bool:
    """Whether the interval [start, start + width] splits. B arrives last, so the shift is t_out - (s + 40)."""
    a, b = start, start + width
    t_a, t_b = a + DELAY + shift_a, b + DELAY + shift_b
    sweep = pair_sweep({a: t_a, b: t_b, (a + b) / 2: (t_a + t_b) / 2 + miss})
    judge_pair(Round(sweep, [((a,), (b,))], []), SETTINGS, BOUND)
    return bool(sweep.open_intervals)


@pytest.mark.parametrize("shift, miss, splits", [
    (100.0, 2.49, False), (100.0, 2.51, True),
    (10.0, 0.99, False), (10.0, 1.01, True),
])
def test_pair_check_just_past_half_the_bound(shift, miss, splits):
    # 5 % of 100 ps is 5 ps, and 5 % of 10 ps is under the 2 ps floor
    assert judged_pair(shift, shift, miss) == splits


@pytest.mark.parametrize("start, miss, splits", [
    (RAMP - 1.0, 1.24, False), (RAMP - 1.0, 1.26, True),
    (RAMP + 1.0, 1.26, False), (RAMP + 1.0, 2.49, False), (RAMP + 1.0, 2.51, True),
])
def test_pair_check_within_one_ramp_of_the_tie_takes_a_quarter(start, miss, splits):
    # the tie is at zero skew; an interval that starts 9 ps from it is within the 10 ps ramp
    assert judged_pair(100.0, 100.0, miss, start=start) == splits


@pytest.mark.parametrize("shift_a, shift_b", [(100.0, 40.0), (40.0, 100.0)])
def test_pair_takes_the_least_bound_of_its_ends_in_both_orders(shift_a, shift_b):
    # bounds of 5 ps and 2 ps: half the lesser is 1 ps, whichever end holds it
    assert not judged_pair(shift_a, shift_b, 0.99)
    assert judged_pair(shift_a, shift_b, 1.01)


def test_bound_follows_the_controlling_input():
    # Af_Bf_C1: falling inputs, the first arrival lets the output rise
    sweep = Sweep(EVENTS["Af_Bf_C1"], CONDITION, [SimpleNamespace(own_delay=30.0), SimpleNamespace(own_delay=50.0)])
    sweep.points = {(100.0,): (30.0 + 80.0, 20.0), (-100.0,): (-100.0 + 50.0 + 80.0, 20.0)}
    assert BOUND(sweep, (100.0,)) == pytest.approx(4.0)
    assert BOUND(sweep, (-100.0,)) == pytest.approx(4.0)
    # a speed-up: the output comes 100 ps before the controlling input's own delay
    sweep.points[(50.0,)] = (30.0 - 100.0, 20.0)
    assert BOUND(sweep, (50.0,)) == pytest.approx(5.0)


def test_bound_of_a_point_without_a_value_fails():
    sweep = pair_sweep({0.0: 50.0})
    with pytest.raises(KeyError):
        BOUND(sweep, (5.0,))


# triples

EQUAL = (DELAY, DELAY, DELAY)
RANGE = 80.0
SPACING = 2 * RANGE / 8


def latest(point, shift=100.0):
    """All rising with equal delays: the last arrival controls, and the shift is the same everywhere."""
    return max(totals(point, list(EQUAL))) + shift


def triple_sweep(surface, ramp=0.0):
    baselines = [SimpleNamespace(own_delay=DELAY, pin=pin) for pin in "ABC"]
    sweep = Sweep(EVENTS["Ar_Br_Cr"], CONDITION, baselines, range_ps=RANGE)
    sweep.cells = start_cells(list(EQUAL), RANGE, SPACING)
    sweep.cell_spacing = SPACING
    sweep.kept_cells = list(sweep.cells)
    sweep.ramp_ps = ramp
    mesh = sweep.mesh()
    sweep.points = {point: (surface(point), 20.0) for point in mesh.points}
    for a, b in edge_cells(mesh):
        middle = edge_midpoint(a, b)
        sweep.points[middle] = (surface(middle), 20.0)
    return sweep


def one_edge(sweep):
    """An edge along x inside sector A, B, C, two cells away from both of its tie rays."""
    order = (0, 1, 2)
    a, b = skews(order, SPACING, 2 * SPACING, list(EQUAL)), skews(order, 2 * SPACING, 2 * SPACING, list(EQUAL))
    known = {point: point for point in sweep.mesh().points}
    found = [key for key in edge_cells(sweep.mesh())
             if {tuple(np.round(key[0], 6)), tuple(np.round(key[1], 6))} == {tuple(np.round(a, 6)), tuple(np.round(b, 6))}]
    assert len(found) == 1 and all(point in known for point in found[0])
    return found[0]


@pytest.mark.parametrize("shift, miss, splits", [
    (100.0, 2.49, False), (100.0, 2.51, True),
    (10.0, 0.99, False), (10.0, 1.01, True),
])
def test_triple_edge_just_past_half_the_bound(shift, miss, splits):
    sweep = triple_sweep(lambda point: latest(point, shift))
    edge = one_edge(sweep)
    middle = edge_midpoint(*edge)
    sweep.points[middle] = (sweep.points[middle][0] + miss, 20.0)
    judge_edges(sweep, SETTINGS, BOUND, split=False)
    assert sweep.last_miss_ps == pytest.approx(miss) and sweep.standing == int(splits)
    cells = len(sweep.cells)
    judge_edges(sweep, SETTINGS, BOUND, split=True)
    assert (len(sweep.cells) > cells) == splits


@pytest.mark.parametrize("miss, splits", [(1.24, False), (1.26, True)])
def test_triple_edge_near_a_tie_takes_a_quarter(miss, splits):
    # the edge lies 20 ps from the ray x = 0 in gap coordinates, within a 25 ps ramp
    sweep = triple_sweep(latest, ramp=25.0)
    edge = one_edge(sweep)
    middle = edge_midpoint(*edge)
    sweep.points[middle] = (sweep.points[middle][0] + miss, 20.0)
    cells = len(sweep.cells)
    judge_edges(sweep, SETTINGS, BOUND, split=True)
    assert (len(sweep.cells) > cells) == splits


@pytest.mark.parametrize("slope", [60.0 / SPACING, -60.0 / SPACING, 0.0])
def test_triple_edge_takes_the_least_bound_of_its_triangles(slope):
    # the shift grows across the edge, 100 ps on it and 100 -+ 60 ps at the far corners of its two
    # triangles, so one far corner has a 2 ps bound, whichever side it lies on; with no slope every
    # point has 5 ps; the table is exact, as the surface is linear in every sector
    def surface(point):
        across = totals(point, list(EQUAL))[2] - totals(point, list(EQUAL))[1] - 2 * SPACING
        return latest(point, 100.0 + slope * across)

    sweep = triple_sweep(surface)
    edge = one_edge(sweep)
    middle = edge_midpoint(*edge)
    sweep.points[middle] = (sweep.points[middle][0] + 1.01, 20.0)
    before = len(sweep.cells)
    judge_edges(sweep, SETTINGS, BOUND, split=True)
    assert (len(sweep.cells) > before) == (slope != 0.0)


def test_surface_that_vanishes_at_every_node_and_centre_splits_at_the_edges():
    # sin(3 pi x / h) + sin(3 pi y / h) in gap coordinates is zero at every node and at every
    # triangle's centre of a grid of spacing h, and -1 at the midpoint of every side:
    # a centre check sees nothing, as the centre of (0, 0), (h, 0), (0, h) sees nothing of x^2 - y^2
    def ripple(point):
        total = totals(point, list(EQUAL))
        order = tuple(int(k) for k in np.argsort(total, kind="stable"))
        x, y = gaps(point, order, list(EQUAL))
        return latest(point, 10.0) + 3.0 * (math.sin(3 * math.pi * x / SPACING) + math.sin(3 * math.pi * y / SPACING))

    sweep = triple_sweep(ripple)
    table = sweep.table()
    order = (0, 1, 2)
    for x, y in [(1 / 3, 1 / 3), (2 / 3, 2 / 3), (4 / 3, 1 / 3), (5 / 3, 2 / 3)]:
        centre = skews(order, x * SPACING, y * SPACING, list(EQUAL))
        assert abs(table.value(centre) - ripple(centre)) < 1e-6
    # -3 ps at a side's midpoint and -6 ps at a diagonal's
    judge_edges(sweep, SETTINGS, BOUND, split=False)
    assert sweep.last_miss_ps == pytest.approx(6.0, abs=1e-6)
    cells = len(sweep.cells)
    judge_edges(sweep, SETTINGS, BOUND, split=True)
    assert len(sweep.cells) > cells


def test_triple_refined_to_the_bound_beside_a_bend_near_a_tie_line():
    # a bend 6 ps off the B = C tie line, inside the 10 ps ramp, that a cubic overshoots at first;
    # refined, the table holds half the bound on a dense grid away from the checks
    delays = (DELAY, DELAY + 3.0, DELAY - 4.0)

    def t_out(s1, s2):
        total = totals((s1, s2), list(delays))
        bend = total[1] - total[2] - 6.0
        return max(total) + 8.0 + 0.5 * math.sqrt(bend * bend + 1.0)

    stand_in = StandIn(t_out, delays=delays, triple_cap=10000)
    sweep = stand_in.sweep("Ar_Br_Cr")
    assert sweep.converged
    bound = shift_bound(lambda event, point: controlling(NAND3, event, point), SETTINGS)
    worst = 0.0
    for s1 in np.linspace(-sweep.range_ps + 0.3, sweep.range_ps - 0.3, 41):
        for s2 in np.linspace(-sweep.range_ps + 0.2, sweep.range_ps - 0.2, 41):
            point = (float(s1), float(s2))
            truth = t_out(*point)
            sweep.points.setdefault(point, (truth, 20.0))
            worst = max(worst, abs(sweep.table().value(point) - truth) / bound(sweep, point))
    assert worst <= 1.0
