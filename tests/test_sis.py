import pytest

from ugli.logic import Arc
from ugli.sis import Characteriser, EdgeTable, Point, additions, time_step

ARC = Arc("sg13g2_nand3_1", "A", "Y", (("B", 1), ("C", 1)), "negative_unate")


def checker():
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.bound_pct, characteriser.bound_ps, characteriser.share = 5.0, 2.0, 0.5
    return characteriser


def table(centre_delay: float) -> EdgeTable:
    """A 2 x 2 table whose corners all differ; every check is exact but the centre."""
    corners = {(10.0, 1.0): 100.0, (10.0, 3.0): 140.0, (30.0, 1.0): 180.0, (30.0, 3.0): 260.0}
    edge = EdgeTable(ARC, "fall", [10.0, 30.0], [1.0, 3.0])
    for point, delay in corners.items():
        edge.points[point] = Point(delay, 50.0, 1.0, 1.0)
    for kind, (slew, load) in edge.checks():
        edge.points[(slew, load)] = Point(edge.lookup("delay", slew, load), 50.0, 1.0, 1.0)
    edge.points[(20.0, 2.0)] = Point(centre_delay, 50.0, 1.0, 1.0)
    return edge


def test_centre_interpolates_bilinear():
    # (100 + 140 + 180 + 260) / 4
    assert table(170.0).lookup("delay", 20.0, 2.0) == pytest.approx(170.0)


def test_refinement_just_past_half_bound():
    # half the bound is 2.5 % of the simulated centre, 4.36 ps here
    assert checker().misses(table(170.0 + 4.3)) == []
    missed = checker().misses(table(170.0 + 4.45))
    assert [(kind, point) for kind, point, _ in missed] == [("centre", (20.0, 2.0))]
    assert missed[0][2] == pytest.approx(4.45)


def test_lone_centre_adds_both_axes():
    assert additions(table(180.0), [("centre", (20.0, 2.0), 10.0)]) == [(20.0, 2.0)]


def test_centre_beside_load_midpoint_adds_load_only():
    misses = [("centre", (20.0, 2.0), 10.0), ("load", (10.0, 2.0), 6.0)]
    assert additions(table(180.0), misses) == [(None, 2.0), (None, 2.0)]


def test_midpoints_add_their_axis():
    assert additions(table(180.0), [("slew", (20.0, 1.0), 5.0)]) == [(20.0, None)]


@pytest.mark.parametrize("transition, step", [(18.0, 1.0), (60.0, 2.0), (200.0, 5.0), (300.0, 10.0),
                                              (479.9, 10.0), (480.0, 20.0), (2400.0, 20.0)])
def test_time_step(transition, step):
    assert time_step(transition) == step
