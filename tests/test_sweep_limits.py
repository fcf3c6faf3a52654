"""Settling, refinement and caps of the skew sweep, with a closed-form output time in place of ngspice."""

import itertools
import math
from types import SimpleNamespace

import pytest

from ugli import config
from ugli.liberty_read import Thresholds
from ugli.logic import CellLogic, events
from ugli.mis import Sweeper, controlling, end_error
from ugli.stage import CellView
from ugli.refine import bend_estimates, judge_edges, parts_for, shift_bound
from ugli.sectors import Cell, totals
from ugli.table import Condition, Sweep

PORTS = ("Y", "A", "B", "C", "VDD", "VSS")
NAND3 = CellLogic.from_liberty("sg13g2_nand3_1", "Y", "!(A*B*C)", PORTS)
VIEW = CellView("sg13g2_nand3_1", NAND3, PORTS, "")
EVENTS = {event.name: event for event in events(NAND3)}
# 20 to 80 % slews: a 6 ps slew is a 10 ps ramp, so the range starts at 60 + 2 * 10 = 80 ps
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
CONDITION = Condition(6.0, 1.0)
START_RANGE = 80.0
DELAY = 40.0


class StandIn(Sweeper):
    """A sweeper whose fixtures are a closed-form t_out and fixed SIS delays."""

    def __init__(self, t_out, delays=(DELAY, DELAY, DELAY), **settings):
        library = SimpleNamespace(thresholds=THRESHOLDS)
        super().__init__(None, library, None, None, {**config.load()["sweep"], **settings})
        self.t_out = t_out
        self.sis_delays = delays
        self.simulated = []

    def estimate(self, logic, baselines, condition, edge):
        return 60.0, 20.0

    def simulate(self, view, requests):
        for sweep, kind, what in requests:
            self.simulated.append((kind, what))
            if kind == "sis":
                sweep.baselines[what].own_delay = self.sis_delays[what]
                sweep.baselines[what].kit_delay = self.sis_delays[what]
            else:
                sweep.points[what] = (self.t_out(*what), 20.0)

    def sweep(self, name: str) -> Sweep:
        event = EVENTS[name]
        sweep = Sweep(event, CONDITION, self.baselines(NAND3, event))
        self.measure(VIEW, [sweep])
        return sweep


def rising_pair(extra):
    """A and B rising, 40 ps each: the last arrival moves the output, plus extra(s)."""
    return lambda s: max(DELAY, s + DELAY) + extra(s)


def clamped(coefficient, width):
    """coefficient * min(|s|, width)^1.5: curved near zero, flat beyond width."""
    return lambda s: coefficient * min(abs(s), width) ** 1.5


# Controlling input and end error

def test_controlling_input_follows_the_arrival_order():
    rising, falling, triple = EVENTS["Ar_Br_C1"], EVENTS["Af_Bf_C1"], EVENTS["Ar_Br_Cr"]
    # rising inputs: the last arrival lets the output fall; falling: the first lets it rise
    assert controlling(NAND3, rising, (30.0,)) == 1 and controlling(NAND3, rising, (-30.0,)) == 0
    assert controlling(NAND3, falling, (30.0,)) == 0 and controlling(NAND3, falling, (-30.0,)) == 1
    assert controlling(NAND3, triple, (20.0, 40.0)) == 2
    assert controlling(NAND3, triple, (40.0, 20.0)) == 1


def test_end_error_against_the_controlling_input():
    # t_out = max(40, s + 45) + 0.3 with B slower by 5 ps: at +80 ps B controls, at -80 ps A does
    sweep = StandIn(lambda s: max(DELAY, s + 45.0) + 0.3, delays=(DELAY, 45.0)).sweep("Ar_Br_C1")
    assert end_error(NAND3, sweep, (80.0,)) == pytest.approx(0.3)
    assert end_error(NAND3, sweep, (-80.0,)) == pytest.approx(0.3)
    assert sweep.end_offsets == {(-80.0,): pytest.approx(0.3), (80.0,): pytest.approx(0.3)}


def test_settled_sweep_keeps_its_range():
    # the end error is 0.3 + 2 tanh(s / 100) after B and 0.3 + tanh(s / 100) before it,
    # so it changes by +0.515 ps from 80 to 160 ps and by -0.258 ps from -80 to -160 ps
    extra = lambda s: 0.3 + (2.0 if s > 0 else 1.0) * math.tanh(s / 100.0)
    sweep = StandIn(rising_pair(extra)).sweep("Ar_Br_C1")
    assert sweep.settled and sweep.range_ps == START_RANGE
    assert sweep.settle_change_ps == pytest.approx(2.0 * (math.tanh(1.6) - math.tanh(0.8)))
    assert sweep.end_offsets[(80.0,)] == pytest.approx(extra(80.0), abs=1e-3)
    assert sweep.end_offsets[(-80.0,)] == pytest.approx(extra(-80.0), abs=1e-3)


# Range doubling

@pytest.mark.parametrize("change, doubled", [(0.99, False), (1.01, True)])
def test_range_doubles_just_past_the_settle_limit(change, doubled):
    # flat beyond 160 ps, so the change from 80 to 160 ps is the only one
    coefficient = change / (160.0 ** 1.5 - 80.0 ** 1.5)
    sweep = StandIn(rising_pair(clamped(coefficient, 160.0))).sweep("Ar_Br_C1")
    assert sweep.settled
    assert sweep.range_ps == (2 * START_RANGE if doubled else START_RANGE)


def test_range_doubles_twice_at_most():
    # 0.001 |s|^1.5 never settles: after two doublings the range is 320 ps and the
    # last change, from 320 to 640 ps, is 0.001 (640^1.5 - 320^1.5) = 10.47 ps
    sweep = StandIn(rising_pair(lambda s: 0.001 * abs(s) ** 1.5)).sweep("Ar_Br_C1")
    assert not sweep.settled
    assert sweep.range_ps == 4 * START_RANGE
    assert abs(sweep.settle_change_ps) == pytest.approx(0.001 * (640.0 ** 1.5 - 320.0 ** 1.5))
    assert max(abs(skew[0]) for skew in sweep.points) == 4 * START_RANGE


# Pair refinement

def pair_misses(extra) -> float:
    """Largest midpoint miss of the 17-point start grid, computed in the test."""
    grid = [-START_RANGE + 10.0 * k for k in range(17)]
    t_out = rising_pair(extra)
    return max(abs((t_out(a) + t_out(b)) / 2 - t_out((a + b) / 2)) for a, b in zip(grid, grid[1:]))


@pytest.mark.parametrize("miss, points, rounds", [(0.49, 33, 1), (0.51, 37, 2)])
def test_pair_split_just_past_a_quarter_of_the_floor(miss, points, rounds):
    # c min(|s|, 10)^1.5 curves only in the two intervals beside zero; their miss is 4.63 c.
    # The shift is under 40 ps, so the bound is the 2 ps floor, and both intervals lie within
    # the 10 ps ramp of the tie at zero, so they take a quarter of it. Split once, the halves
    # miss by 1.64 c and 0.86 c, under 0.5 ps, so two rounds converge.
    shape = clamped(1.0, 10.0)
    extra = clamped(miss / pair_misses(shape), 10.0)
    assert pair_misses(extra) == pytest.approx(miss)
    sweep = StandIn(rising_pair(extra)).sweep("Ar_Br_C1")
    assert sweep.converged and not sweep.capped
    assert len(sweep.points) == points
    assert sweep.rounds == rounds


@pytest.mark.parametrize("sixth_miss, converged", [(0.49, True), (0.51, False)])
def test_pair_stops_after_six_rounds(sixth_miss, converged):
    # c sqrt(min(|s|, 10)) keeps the two intervals beside zero missing as they halve: an
    # interval [0, h] misses by c sqrt(h) (1/sqrt(2) - 1/2), and the sixth round checks h = 0.3125 ps
    coefficient = sixth_miss / (math.sqrt(0.3125) * (1 / math.sqrt(2) - 0.5))
    extra = lambda s: coefficient * math.sqrt(min(abs(s), 10.0))
    sweep = StandIn(rising_pair(extra)).sweep("Ar_Br_C1")
    assert sweep.rounds == 6
    assert sweep.converged == converged and not sweep.capped
    assert len(sweep.points) < 120
    assert sweep.last_miss_ps == (0.0 if converged else pytest.approx(sixth_miss))


def test_pair_cap_of_120_points():
    # a 3 ps ripple of 6.3 ps period misses in every interval down to 2.5 ps, and 17 start
    # points, the kink, 16, 32 and then 64 midpoints outgrow the cap
    sweep = StandIn(rising_pair(lambda s: 3.0 * math.sin(s))).sweep("Ar_Br_C1")
    assert sweep.capped and not sweep.converged
    assert len(sweep.points) == 120
    assert sweep.last_miss_ps > 1.0


# Triple refinement

TRIPLE_DELAYS = (DELAY, DELAY + 3.0, DELAY - 4.0)


def latest(s1, s2):
    """All rising, the last arrival moves the output: linear in every sector, so every centre passes."""
    return max(totals((s1, s2), list(TRIPLE_DELAYS)))


def test_triple_cap_just_past():
    # the creased surface needs the start grid, the start cells' corners and one check per triangle
    needed = len(StandIn(latest, delays=TRIPLE_DELAYS, triple_cap=10000).sweep("Ar_Br_Cr").points)
    enough = StandIn(latest, delays=TRIPLE_DELAYS, triple_cap=needed).sweep("Ar_Br_Cr")
    short = StandIn(latest, delays=TRIPLE_DELAYS, triple_cap=needed - 1).sweep("Ar_Br_Cr")
    assert enough.converged and not enough.capped and enough.last_miss_ps == pytest.approx(0.0, abs=1e-9)
    assert short.capped and not short.converged and len(short.points) == needed - 1


def bump(s1, s2):
    """A bump of 30 ps across the B = C tie line, 10 ps wide, on top of the latest arrival."""
    total = totals((s1, s2), list(TRIPLE_DELAYS))
    return max(total) + 30.0 * math.exp(-(((total[1] - total[2]) / 10.0) ** 2))


def test_band_along_a_tie_ray_splits_across_it_only():
    sweep = StandIn(bump, delays=TRIPLE_DELAYS, triple_cap=10000).sweep("Ar_Br_Cr")
    # the miss left is the largest over the triangles that stand, every one of them checked
    assert sweep.converged and 0.0 < sweep.last_miss_ps <= 1.0 and sweep.unchecked == 0
    # in sector A, B, C the ray y = 0 is the B = C tie, so its cells split in y and keep their start width in x
    start = sweep.cell_spacing
    ray_cells = [cell for cell in sweep.cells if cell.order == (0, 1, 2) and cell.y0 < 10.0]
    assert ray_cells and min(cell.y1 - cell.y0 for cell in ray_cells) < start / 2
    assert all(cell.x1 - cell.x0 == pytest.approx(start) for cell in ray_cells if cell.x0 >= start)


def test_triple_bowl_stops_at_its_cap():
    # a curved bowl whose kinks at |s| = 40 lie off the tie lines, under a cap of 400
    def t_out(s1, s2):
        return max(DELAY, s1 + DELAY, s2 + DELAY) + 5.0 * min(abs(s1), 40.0) ** 1.5 + 5.0 * min(abs(s2), 40.0) ** 1.5

    sweep = StandIn(t_out, triple_cap=400).sweep("Ar_Br_Cr")
    assert sweep.settled and sweep.range_ps == START_RANGE
    assert sweep.capped and not sweep.converged
    assert len(sweep.points) <= 400 and sweep.last_miss_ps > 1.0
    # every vertex of the cells that stand has its value
    assert all(point in sweep.points for point in sweep.mesh().points)


@pytest.mark.parametrize("width, parts", [(100.0, 2), (2.0, 2), (1.99, 1)])
def test_parts_just_past_the_floor(width, parts):
    # a side is halved, and no half is narrower than 1 ps
    assert parts_for(width) == parts


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_bend_estimate_takes_the_larger_change_in_both_orders(first, second):
    # three cells along x in sector A, B, C; slope changes at x = 10 and x = 20; the middle cell
    # is 10 ps wide and its neighbours span 20 ps, so the estimate is 10^2 / (2 * 20) of the change
    order = (0, 1, 2)
    cells = [Cell(order, 0.0, 10.0, 0.0, 10.0), Cell(order, 10.0, 20.0, 0.0, 10.0), Cell(order, 20.0, 30.0, 0.0, 10.0)]

    def profile(point):
        x = point[0]
        return first * max(x - 10.0, 0.0) + second * max(x - 20.0, 0.0)

    sweep = Sweep(EVENTS["Ar_Br_Cr"], CONDITION, [], range_ps=100.0)
    sweep.baselines = [SimpleNamespace(own_delay=0.0) for _ in range(3)]
    sweep.cells = cells
    sweep.cell_spacing = 10.0
    sweep.points = {point: (profile(point), 20.0) for point in sweep.mesh().points}
    along_x, along_y = bend_estimates(sweep, sweep.mesh(), cells[1])
    assert along_x == pytest.approx(2.5 * max(first, second))
    assert along_y is None or along_y == pytest.approx(0.0)


def test_a_passed_check_is_judged_again_when_the_table_changes():
    # every check passes on the latest arrival; a node moved later (as refinement beside it
    # would move the cubic) makes the checks of its edges miss, and their cells split
    sweep = StandIn(latest, delays=TRIPLE_DELAYS, triple_cap=10000).sweep("Ar_Br_Cr")
    assert sweep.converged and sweep.standing == 0
    settings = {**config.load()["sweep"]}
    bound = shift_bound(lambda event, point: controlling(NAND3, event, point), settings)
    node = next(point for point in sweep.mesh().points if max(abs(v) for v in point) < 40.0 and not
                any(abs(a - b) < 20.0 for a, b in itertools.combinations(totals(point, list(TRIPLE_DELAYS)), 2)))
    sweep.points[node] = (sweep.points[node][0] + 5.0, 20.0)
    sweep._table = None
    judge_edges(sweep, settings, bound, split=False)
    assert sweep.standing > 0
    before = len(sweep.cells)
    judge_edges(sweep, settings, bound, split=True)
    assert len(sweep.cells) > before
