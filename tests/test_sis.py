import math
from types import SimpleNamespace

import pytest

from ugli.config import Corner
from ugli.liberty_read import Thresholds
from ugli.logic import Arc, CellLogic, TimingGroup, events
from ugli.sis import CellResult, Characteriser, EdgeTable, Point, additions, group_tables
from ugli.hazard import HazardSweep, HazardSweeper
from ugli.stage import MERGE_STEPS, CellView, Stage, time_step
from ugli.table import Baseline, Condition

ARC = Arc("sg13g2_nand3_1", "A", "Y", (("B", 1), ("C", 1)), "negative_unate")
PORTS = ("Y", "A", "B", "C", "VDD", "VSS")
NAND3 = CellLogic.from_liberty("sg13g2_nand3_1", "Y", "!(A*B*C)", PORTS)
VIEW = CellView("sg13g2_nand3_1", NAND3, PORTS, "")
SETTINGS = dict(bound_pct=5.0, bound_ps=2.0, refine_share=0.5, refine_rounds=4)


@pytest.fixture
def checker(library, corner):
    return Characteriser(None, library, corner, None, SETTINGS)


def table(centre_delay: float, centre_slew: float = 50.0, corners=None) -> EdgeTable:
    """A 2 x 2 table whose corners all differ; every check is exact but the centre."""
    corners = corners or {(10.0, 1.0): 100.0, (10.0, 3.0): 140.0, (30.0, 1.0): 180.0, (30.0, 3.0): 260.0}
    edge = EdgeTable(ARC, "fall", [10.0, 30.0], [1.0, 3.0])
    for point, delay in corners.items():
        edge.points[point] = Point(delay, 50.0, 1.0, 1.0)
    for kind, (slew, load) in edge.checks():
        edge.points[(slew, load)] = Point(edge.lookup("delay", slew, load), 50.0, 1.0, 1.0)
    edge.points[(20.0, 2.0)] = Point(centre_delay, centre_slew, 1.0, 1.0)
    return edge


def test_centre_interpolates_bilinear():
    # (100 + 140 + 180 + 260) / 4
    assert table(170.0).lookup("delay", 20.0, 2.0) == pytest.approx(170.0)


def test_refinement_just_past_half_bound(checker):
    # half the bound is 2.5 % of the simulated centre, 4.36 ps here
    assert checker.misses(table(170.0 + 4.3)) == []
    missed = checker.misses(table(170.0 + 4.45))
    assert [(kind, point) for kind, point, _ in missed] == [("centre", (20.0, 2.0))]
    assert missed[0][2] == pytest.approx(4.45)


def test_lone_centre_adds_both_axes():
    assert additions(table(180.0), [("centre", (20.0, 2.0), 10.0)]) == [(20.0, 2.0)]


def test_centre_beside_load_midpoint_adds_load_only():
    misses = [("centre", (20.0, 2.0), 10.0), ("load", (10.0, 2.0), 6.0)]
    assert additions(table(180.0), misses) == [(None, 2.0), (None, 2.0)]


def test_midpoints_add_their_axis():
    assert additions(table(180.0), [("slew", (20.0, 1.0), 5.0)]) == [(20.0, None)]


@pytest.mark.parametrize("edge, step", [(30.0, 1.0), (100.0, 2.0), (333.0, 5.0), (500.0, 10.0),
                                        (799.9, 10.0), (800.0, 20.0), (4000.0, 20.0)])
def test_time_step(edge, step):
    assert time_step(edge) == step


# an edge, and the step there and just below it: for SIS and hazard fixtures, then for merge fixtures; 1600 ps is
# 40 times 40 ps, which merge fixtures take only from 80 times
RUNGS = [(80.0, 2.0, 1.0, 2.0, 1.0), (200.0, 5.0, 2.0, 5.0, 2.0), (400.0, 10.0, 5.0, 10.0, 5.0),
         (800.0, 20.0, 10.0, 20.0, 10.0), (1600.0, 20.0, 20.0, 20.0, 20.0), (3200.0, 20.0, 20.0, 40.0, 20.0)]


@pytest.mark.parametrize("edge, plain, plain_below, merge, merge_below", RUNGS)
def test_each_rung_starts_at_its_edge(edge, plain, plain_below, merge, merge_below):
    below = math.nextafter(edge, 0.0)
    assert (time_step(edge), time_step(below)) == (plain, plain_below)
    assert (time_step(edge, MERGE_STEPS), time_step(below, MERGE_STEPS)) == (merge, merge_below)


def test_only_merge_fixtures_take_the_longest_step():
    # a 2000 ps kit output slew is a 3333 ps edge at 20 to 80 %, which fits 40 ps 83 times
    corner = Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, "kit.lib")
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
    library = SimpleNamespace(thresholds=thresholds)
    estimate = (100.0, 2000.0)
    condition = Condition(2507.4, 300.0)
    merge = next(event for event in events(NAND3) if event.name == "Ar_Br_C1")
    hazard = next(event for event in events(NAND3) if event.name == "Ar_Bf_C1")

    stage = Stage(None, library, corner, None, {})
    stage.estimate_ps = lambda arc, edge, slew, load: estimate
    assert stage.edge_fixture(VIEW, ARC, "fall", 2507.4, 300.0).step_ps == 20.0
    baseline = Baseline("A", {"B": 1, "C": 1}, "rise")
    assert stage.baseline_fixture(VIEW, merge, baseline, condition, estimate, None).step_ps == 40.0
    assert stage.mis_fixture(VIEW, merge, condition, (10.0,), [100.0, 110.0], estimate, None).step_ps == 40.0

    hazards = HazardSweeper(None, library, corner, None, {})
    sweep = HazardSweep(hazard, condition, hazards.levels(hazard))
    assert hazards.fixture(VIEW, sweep, (10.0,), estimate).step_ps == 20.0


def test_time_step_follows_the_slew_thresholds():
    # a 500 ps slew is an 833 ps edge at 20 to 80 %, but 625 ps at 10 to 90 %
    twenty = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
    ten = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.1, 0.9, 0.9, 1.0)
    assert time_step(twenty.ramp_ps(500.0, "fall")) == 20.0
    assert time_step(ten.ramp_ps(500.0, "fall")) == 10.0


# Refinement limits

def thirty_ps_table(centre_delay: float, centre_slew: float = 50.0) -> EdgeTable:
    """A table of a 30 ps arc; bilinear gives 31.5 ps at the centre."""
    corners = {(10.0, 1.0): 28.0, (10.0, 3.0): 30.0, (30.0, 1.0): 32.0, (30.0, 3.0): 36.0}
    return table(centre_delay, centre_slew, corners)


def test_refinement_floor_of_two_ps(checker):
    # 5 % of 32.5 ps is 1.6 ps, so the 2 ps floor holds and half of it is 1 ps
    assert checker.misses(thirty_ps_table(31.5 + 0.95)) == []
    missed = checker.misses(thirty_ps_table(31.5 + 1.05))
    assert [(kind, point) for kind, point, _ in missed] == [("centre", (20.0, 2.0))]
    assert missed[0][2] == pytest.approx(1.05)


def test_refinement_miss_in_slew_only(checker):
    # delay exact, slew 1.3 ps off on a 50 ps slew: past half of the 2.5 ps bound
    assert checker.misses(thirty_ps_table(31.5, 50.0 + 1.2)) == []
    missed = checker.misses(thirty_ps_table(31.5, 50.0 + 1.3))
    assert [(kind, point) for kind, point, _ in missed] == [("centre", (20.0, 2.0))]
    assert missed[0][2] == pytest.approx(1.3)


class AlwaysMisses(Characteriser):
    """A characteriser whose delays wiggle too fast in slew and load for any index to follow."""

    def __init__(self, library, corner):
        super().__init__(None, library, corner, None, SETTINGS)
        self.calls = 0

    def simulate(self, view, wanted, leakage):
        self.calls += 1
        for table, (slew, load) in wanted:
            delay = 200.0 + 60.0 * math.sin(slew) + 60.0 * math.sin(3.0 * load)
            table.points[(slew, load)] = Point(delay, 50.0, 1.0, 1.0)


def test_refinement_stops_after_four_rounds(library, corner):
    characteriser = AlwaysMisses(library, corner)
    edge = EdgeTable(ARC, "fall", [10.0, 30.0], [1.0, 3.0])
    characteriser.refine(VIEW, {(ARC, "fall"): edge}, None)
    # the grid with its checks, then four rounds of additions
    assert characteriser.calls == 5
    assert edge.rounds == 4
    assert not edge.converged
    assert edge.last_miss_ps > 1.0
    # the last round adds no index point whose grid and checks were never simulated
    assert all(point in edge.points for point in edge.grid() + [point for _, point in edge.checks()])


# Plain group of several states

def two_state_result(first: tuple[float, float], second: tuple[float, float]):
    """A pin with two sensitising states, each table flat at (delay, slew)."""
    arcs = [Arc("c", "A", "Y", (("B", value),), "negative_unate") for value in (0, 1)]
    tables = {}
    for arc, (delay, slew) in zip(arcs, (first, second)):
        table = EdgeTable(arc, "fall", [10.0, 30.0], [1.0, 3.0])
        for point in table.grid():
            table.points[point] = Point(delay, slew, 1.0, 1.0)
        tables[(arc, "fall")] = table
    result = CellResult("c", None, [], 1.0, [], tables, {}, {}, {})
    return result, TimingGroup("A", "Y", arcs, None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_plain_group_takes_the_largest_delay(order):
    result, group = two_state_result(*[(100.0, 40.0), (120.0, 40.0)][::order])
    _, _, delay, _ = group_tables(result, group, "fall")
    assert delay.tolist() == [[120.0, 120.0], [120.0, 120.0]]


@pytest.mark.parametrize("order", [1, -1])
def test_plain_group_takes_the_largest_slew_apart_from_the_delay(order):
    # the slower state has the faster edge
    result, group = two_state_result(*[(120.0, 40.0), (100.0, 60.0)][::order])
    _, _, delay, slew = group_tables(result, group, "fall")
    assert delay.tolist() == [[120.0, 120.0], [120.0, 120.0]]
    assert slew.tolist() == [[60.0, 60.0], [60.0, 60.0]]


def test_fixture_steps_follow_the_slew_thresholds():
    # a 500 ps output slew from the kit tables: a 20 ps step at 20 to 80 %, 10 ps at 10 to 90 %
    corner = Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, "kit.lib")
    event = next(event for event in events(NAND3) if event.name == "Ar_Br_C1")
    baseline = Baseline("A", {"B": 1, "C": 1}, "rise")
    condition = Condition(18.6, 1.0)
    for low, high, step in ((0.2, 0.8, 20.0), (0.1, 0.9, 10.0)):
        thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, low, low, high, high, 1.0)
        stage = Stage(None, SimpleNamespace(thresholds=thresholds), corner, None, {})
        stage.estimate_ps = lambda arc, edge, slew, load: (100.0, 500.0)
        assert stage.edge_fixture(VIEW, ARC, "fall", 18.6, 1.0).step_ps == step
        fixture = stage.baseline_fixture(VIEW, event, baseline, condition, (100.0, 500.0), None)
        assert fixture.step_ps == step
        fixture = stage.mis_fixture(VIEW, event, condition, (10.0,), [100.0, 110.0], (100.0, 500.0), None)
        assert fixture.step_ps == step
