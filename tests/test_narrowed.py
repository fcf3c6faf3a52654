"""A sweep's table depends on its event, condition and job alone: swept beside others or alone, the same points."""

import math

import pytest

from ugli import config, report
from ugli.hazard import HazardSweep, Pulse, search
from ugli.sectors import totals
from ugli.table import Condition, Sweep

from test_hazard import DIP, SETTINGS as HAZARD_SETTINGS, event as hazard_event, ramp_depth, stand_in
from test_sweep_limits import CONDITION, DELAY, EVENTS, NAND3, TRIPLE_DELAYS, VIEW, StandIn, clamped

OTHER = Condition(6.0, 2.0)


def pair_shape(coefficient, width):
    return lambda s: max(DELAY, s + DELAY) + coefficient * min(abs(s), width) ** 1.5


def triple_shape(height, width):
    def t_out(s1, s2):
        total = totals((s1, s2), list(TRIPLE_DELAYS))
        return max(total) + height * math.exp(-(((total[1] - total[2]) / width) ** 2))
    return t_out


# one shape per event and condition; the second Ar_Br_C1 keeps moving at the range end, so its range doubles
SHAPES = {
    ("Ar_Br_C1", CONDITION): pair_shape(0.5, 30.0),
    ("Ar_Br_C1", OTHER): pair_shape(0.01, 1000.0),
    ("Af_Bf_C1", CONDITION): lambda s: min(DELAY, s + DELAY) - 20.0 * math.exp(-(s / 15.0) ** 2),
    ("Ar_Br_Cr", CONDITION): triple_shape(30.0, 10.0),
    ("Ar_Br_Cr", OTHER): triple_shape(12.0, 25.0),
}


class Several(StandIn):
    """A stand-in sweeper with a closed-form t_out of its own for every event and condition; backward
    stores each round's results in the reverse order, as a pool whose workers finish the other way round."""

    def __init__(self, backward=False):
        super().__init__(None, delays=TRIPLE_DELAYS, triple_cap=10000)
        self.backward = backward

    def simulate(self, view, requests):
        for sweep, kind, what in (reversed(requests) if self.backward else requests):
            if kind == "sis":
                sweep.baselines[what].own_delay = TRIPLE_DELAYS[what]
                sweep.baselines[what].kit_delay = TRIPLE_DELAYS[what]
            else:
                sweep.points[what] = (SHAPES[(sweep.event.name, sweep.condition)](*what), 20.0)


def merge_sweeps(keys, backward=False):
    sweeper = Several(backward)
    sweeps = [Sweep(EVENTS[name], condition, sweeper.baselines(NAND3, EVENTS[name])) for name, condition in keys]
    sweeper.measure(VIEW, sweeps)
    return {(sweep.event.name, sweep.condition): sweep for sweep in sweeps}


def state(sweep):
    return (sweep.range_ps, sweep.rounds, sweep.converged, sweep.settled, sweep.last_miss_ps, sweep.points)


def test_stand_in_shapes_exercise_doubling_and_refinement():
    together = merge_sweeps(list(SHAPES))
    assert together[("Ar_Br_C1", OTHER)].range_ps > together[("Ar_Br_C1", CONDITION)].range_ps
    assert all(sweep.converged for sweep in together.values())
    assert all(sweep.rounds >= 2 for key, sweep in together.items() if key != ("Ar_Br_C1", OTHER))


@pytest.mark.parametrize("key", list(SHAPES), ids=[f"{name}-{condition.label}" for name, condition in SHAPES])
def test_merge_sweep_alone_takes_the_points_it_takes_beside_the_others(key):
    together = merge_sweeps(list(SHAPES))
    alone = merge_sweeps([key])
    assert state(alone[key]) == state(together[key])
    assert report.table_digest(alone[key]) == report.table_digest(together[key])


def test_merge_sweeps_in_reverse_order_take_the_same_points():
    forward = merge_sweeps(list(SHAPES))
    backward = merge_sweeps(list(reversed(SHAPES)))
    for key in SHAPES:
        assert state(forward[key]) == state(backward[key])


def test_merge_results_stored_in_reverse_order_take_the_same_points():
    forward = merge_sweeps(list(SHAPES))
    backward = merge_sweeps(list(SHAPES), backward=True)
    for key in SHAPES:
        assert state(forward[key]) == state(backward[key])
        assert list(forward[key].points) != list(backward[key].points)


# hazards

HAZARD_DEPTHS = {
    "Ar_Bf_C1": lambda skews: ramp_depth(30.0)(abs(skews[0])),
    "Af_Br_C1": lambda skews: ramp_depth(55.0, slope=0.02)(abs(skews[0])),
    "Ar_Bf_Cf": lambda skews: ramp_depth(36.0)(max(0.0, *skews) - min(0.0, *skews)),
}
HAZARD_EVENTS = {
    "Ar_Bf_C1": hazard_event(("A", "B"), ("rise", "fall"), (("C", 1),)),
    "Af_Br_C1": hazard_event(("A", "B"), ("fall", "rise"), (("C", 1),)),
    "Ar_Bf_Cf": hazard_event(("A", "B", "C"), ("rise", "fall", "fall"), ()),
}


HAZARD_RANGES = {"Ar_Bf_C1": 120.0, "Af_Br_C1": 150.0, "Ar_Bf_Cf": 100.0}


def hazard_sweeps(names):
    sweeps = [HazardSweep(HAZARD_EVENTS[name], CONDITION, DIP, range_ps=HAZARD_RANGES[name]) for name in names]
    by_event = {id(sweep): name for sweep, name in zip(sweeps, names)}

    def simulate(requests):
        for name in names:
            chosen = [(sweep, skews) for sweep, skews in requests if by_event[id(sweep)] == name]
            stand_in(HAZARD_DEPTHS[name])(chosen)

    search(sweeps, HAZARD_SETTINGS, simulate)
    return dict(zip(names, sweeps))


@pytest.mark.parametrize("name", list(HAZARD_DEPTHS))
def test_hazard_sweep_alone_takes_the_points_it_takes_beside_the_others(name):
    together = hazard_sweeps(list(HAZARD_DEPTHS))
    alone = hazard_sweeps([name])
    assert alone[name].points and alone[name].points == together[name].points
    assert [ray.position for ray in alone[name].rays] == [ray.position for ray in together[name].rays]
    assert report.table_digest(alone[name]) == report.table_digest(together[name])


# the digest

def test_digest_ignores_the_order_points_were_added():
    first = merge_sweeps([("Ar_Br_C1", CONDITION)])[("Ar_Br_C1", CONDITION)]
    shuffled = Sweep(first.event, first.condition, first.baselines)
    shuffled.points = dict(reversed(list(first.points.items())))
    assert report.table_digest(shuffled) == report.table_digest(first)


@pytest.mark.parametrize("change", ["t_out", "slew", "skew", "point", "baseline"])
def test_digest_follows_one_value(change):
    sweep = merge_sweeps([("Ar_Br_C1", CONDITION)])[("Ar_Br_C1", CONDITION)]
    before = report.table_digest(sweep)
    skews, (t_out, slew) = next(iter(sorted(sweep.points.items())))
    if change == "t_out":
        sweep.points[skews] = (t_out + 2e-6, slew)
    elif change == "slew":
        sweep.points[skews] = (t_out, slew + 2e-6)
    elif change == "skew":
        del sweep.points[skews]
        sweep.points[(skews[0] + 1e-9,)] = (t_out, slew)
    elif change == "baseline":
        sweep.baselines[1].own_delay += 2e-6
    else:
        del sweep.points[skews]
    assert report.table_digest(sweep) != before


@pytest.mark.parametrize("changed", [
    Pulse("runt", 0.3, 0.9, 10.0), Pulse("full", 0.3 + 1e-8, 0.9, 10.0), Pulse("full", 0.3, 0.9, 10.00001),
    Pulse("full", 0.3, 0.9, None)])
def test_hazard_digest_follows_type_extreme_and_width(changed):
    sweep = HazardSweep(HAZARD_EVENTS["Ar_Bf_C1"], CONDITION, DIP)
    sweep.points = {(10.0,): Pulse("full", 0.3, 0.9, 10.0)}
    before = report.table_digest(sweep)
    sweep.points = {(10.0,): changed}
    assert report.table_digest(sweep) != before


# a long-lived ngspice carries nothing from one fixture to the next

def mixed_fixtures(kit, library, corner, pool):
    """Baselines of A at three conditions, whose steps and stop times differ, and two skews of the pair."""
    from ugli.logic import events
    from ugli.mis import Sweeper
    from ugli.pool import Setting

    sweeper = Sweeper(kit, library, corner, pool, config.load()["sweep"])
    view = sweeper.cell_view("sg13g2_nand3_1")
    event = next(event for event in events(view.logic) if event.name == "Af_Bf_C1")
    fixtures = []
    for sweep in sweeper.plan(view, [event], [Condition(18.6, 1.0), Condition(329.4, 64.8), Condition(2507.4, 1.0)]):
        estimate = sweeper.estimate(view.logic, sweep.baselines, sweep.condition, event.output_edge)
        fixtures.append(sweeper.baseline_fixture(view, event, sweep.baselines[0], sweep.condition, estimate,
                                                 ("A", sweep.condition.label)))
        if sweep.condition.slew == 329.4:
            for skew in (-40.0, 25.0):
                crossings = sweeper.stimulus((skew,), sweep.condition.slew)
                fixtures.append(sweeper.mis_fixture(view, event, sweep.condition, (skew,), crossings, estimate,
                                                    (skew, sweep.condition.label)))
    return fixtures, Setting.of(corner, view.cells)


def test_fixture_values_do_not_depend_on_the_fixture_before(kit, library, corner):
    from ugli.pool import Pool

    with Pool(kit, 1, None) as pool:
        fixtures, setting = mixed_fixtures(kit, library, corner, pool)
        assert len({fixture.step_ps for fixture in fixtures}) > 1
        forward = {fixture.tag: result.values for fixture, result in zip(fixtures, pool.run(fixtures, setting))}
        backward = list(reversed(fixtures))
        reverse = {fixture.tag: result.values for fixture, result in zip(backward, pool.run(backward, setting))}
    alone = {}
    for fixture in fixtures[1:3]:
        with Pool(kit, 1, None) as pool:
            alone[fixture.tag] = pool.run([fixture], setting)[0].values
    assert all(values for values in forward.values())
    assert reverse == forward
    assert alone == {tag: forward[tag] for tag in alone}
