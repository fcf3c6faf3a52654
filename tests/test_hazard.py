"""Hazard types, the onset search on stand-ins with known onsets, and the glitch verdict."""

import math

import pytest

from ugli import config, glitch
from ugli.hazard import (HazardError, HazardSweep, Levels, Pulse, Ray, confirms, direction, fitted_least, hazard_round,
                         inside, least, point_on, pulse, search, sector_name, spread, widest)
from ugli.logic import Event
from ugli.table import Condition

DIP = Levels(1.2, 0.6, 0.24, 0.96, True)
BUMP = Levels(0.0, 0.6, 0.96, 0.24, False)
SETTINGS = config.load()["hazard"]
MV = 1e-3


def event(pins=("A", "B"), edges=("rise", "fall"), side=(("C", 1),), start=1):
    return Event("sg13g2_nand3_1", "Y", pins, edges, side, "hazard", start, start, False)


def sweep_for(dimension, range_ps=77.0, levels=DIP):
    if dimension == 1:
        return HazardSweep(event(), Condition(18.6, 1.0), levels, range_ps=range_ps)
    return HazardSweep(event(("A", "B", "C"), ("rise", "fall", "fall"), ()), Condition(18.6, 1.0), levels,
                       range_ps=range_ps)


def stand_in(depth, levels=DIP, fail_at=None):
    """A closed-form pulse depth over skews in place of ngspice; width grows with depth."""
    def simulate(requests):
        for sweep, skews in requests:
            if fail_at is not None and fail_at(skews):
                sweep.failed[skews] = "stand-in failure"
                continue
            value = depth(skews)
            extreme = levels.start - value if levels.dip else levels.start + value
            kind = levels.kind(extreme)
            sweep.points[skews] = Pulse(kind, extreme, value, None if kind == "none" else 10.0 + 20.0 * value)
    return simulate


def ramp_depth(onset, slope=0.1, level=0.6):
    """Depth that passes the 0.6 V output threshold of a 1.2 V dip exactly at the onset."""
    return lambda distance: min(max(level + slope * (distance - onset), 0.0), 1.3)


def onsets(sweep, predicate):
    return [least([sweep.onset(ray, predicate, 1.0) for ray in sweep.searched(sector, predicate)])
            for sector in sweep.sectors()]


# types

@pytest.mark.parametrize("levels, level, below, beyond", [
    (DIP, 0.6, "none", "runt"), (DIP, 0.24, "runt", "full"),
    (BUMP, 0.6, "none", "runt"), (BUMP, 0.96, "runt", "full"),
])
def test_type_just_short_of_and_past_each_threshold(levels, level, below, beyond):
    toward = -1 if levels.dip else 1
    assert levels.kind(level - toward * MV) == below
    assert levels.kind(level + toward * MV) == beyond


def test_depth_of_a_bump_is_positive():
    result = pulse(BUMP, {"extreme": 0.9, "final": 0.01, "away": 1e-10, "back": 2e-10})
    assert result.kind == "runt" and result.depth == pytest.approx(0.9) and result.width == pytest.approx(100.0)


@pytest.mark.parametrize("values, message", [
    ({"extreme": 0.5, "final": 1.2, "back": 2e-10}, "no away crossing"),
    ({"extreme": 0.1, "final": 1.2, "away": 1e-10}, "no back crossing"),
    ({"extreme": 0.5, "final": 0.9, "away": 1e-10, "back": 2e-10}, "short of the near slew threshold"),
    ({"extreme": 0.5, "final": 1.2, "away": 1e-10, "back": 2e-10, "again": 3e-10}, "twice"),
    ({"extreme": 0.5, "away": 1e-10, "back": 2e-10}, "no output value"),
    ({"extreme": 0.5, "final": 1.2, "away": 2e-10, "back": 1e-10}, "before it crosses away"),
])
def test_pulse_without_the_measures_its_type_needs_fails(values, message):
    with pytest.raises(HazardError, match=message):
        pulse(DIP, values)


def test_no_crossing_needs_no_crossing_measures():
    result = pulse(DIP, {"extreme": 0.61, "final": 1.2})
    assert result.kind == "none" and result.width is None and result.depth == pytest.approx(0.59)


# pairs

def test_pair_onsets_bisected_to_one_ps():
    sweep = sweep_for(1)
    search([sweep], SETTINGS, stand_in(lambda skews: ramp_depth(36.0)(skews[0])))
    runt, full = onsets(sweep, "runt")[0], onsets(sweep, "full")[0]
    assert onsets(sweep, "runt")[1] is None
    assert 36.0 <= runt.at <= 37.0 and 35.0 <= runt.before < 36.0 and runt.resolved
    # full where 0.6 + 0.1 (s - 36) passes 0.96 V of depth, at s = 39.6
    assert 39.6 <= full.at <= 40.6 and full.before < 39.6
    assert not sweep.capped and not sweep.no_pulse


def test_pair_onset_on_the_negative_side_by_its_distance():
    sweep = sweep_for(1)
    search([sweep], SETTINGS, stand_in(lambda skews: ramp_depth(52.0)(-skews[0])))
    runt = onsets(sweep, "runt")[1]
    assert onsets(sweep, "runt")[0] is None
    assert 52.0 <= runt.at <= 53.0 and runt.skews[0] == -runt.at


def points_between(sweep, near, far):
    return [distance for distance, _ in sweep.ray_points(sweep.rays[0]) if near < distance < far]


def test_onsets_interpolated_in_fewer_points_than_bisection():
    # the depth bends over, so the onsets are not where a straight line through the grid points puts them
    sweep = sweep_for(1, range_ps=80.0)
    search([sweep], {**SETTINGS, "width_rounds": 0},
           stand_in(lambda skews: max(0.0, 1.3 * (1.0 - math.exp(-skews[0] / 40.0)))))
    for predicate, depth, near in (("runt", 0.6, 20.0), ("full", 0.96, 50.0)):
        onset = onsets(sweep, predicate)[0]
        known = -40.0 * math.log(1.0 - depth / 1.3)
        assert near < onset.before < known <= onset.at < near + 10.0 and onset.resolved
        # bisecting the 10 ps grid interval to 1 ps takes 4 points
        assert len(points_between(sweep, near, near + 10.0)) <= 2


def test_illinois_step_moves_the_far_end_too():
    # flat, then steep: without the Illinois step regula falsi creeps up from 20 ps, in half-ps steps at
    # the end, and takes 25 points where bisection takes 5
    sweep = sweep_for(1, range_ps=160.0)
    search([sweep], {**SETTINGS, "width_rounds": 0},
           stand_in(lambda skews: 0.59 + 0.3 * min(max(skews[0] - 20.0, 0.0) / 20.0, 1.0) ** 8))
    onset = onsets(sweep, "runt")[0]
    known = 20.0 + 20.0 * (0.01 / 0.3) ** (1 / 8)
    assert onset.before < known <= onset.at and onset.resolved
    assert len(points_between(sweep, 20.0, 40.0)) <= 10


def bracket(near_depth, far, far_depth, near=30.0):
    """A pair sweep with two simulated points on its first ray, a dip of the given depths."""
    sweep = sweep_for(1, range_ps=60.0)
    ray = Ray(0.0, (1.0,), True, [near, far])
    sweep.rays = [ray]
    for distance, depth in ((near, near_depth), (far, far_depth)):
        add_point(sweep, ray, distance, depth)
    return sweep, ray


def add_point(sweep, ray, distance, depth):
    extreme = DIP.start - depth
    kind = DIP.kind(extreme)
    sweep.points[point_on(ray.direction, distance)] = Pulse(kind, extreme, depth, None if kind == "none" else 20.0)
    if distance not in ray.distances:
        ray.distances.append(distance)


@pytest.mark.parametrize("far, wanted", [(31.01, True), (30.99, False)])
def test_bracket_just_past_the_onset_step(far, wanted):
    sweep, _ = bracket(0.5, far, 0.8)
    assert bool(hazard_round(sweep, SETTINGS)) == wanted


@pytest.mark.parametrize("near_depth, far_depth, expected", [(0.6, 0.8, 30.5), (0.0, 0.600001, 39.5)])
def test_point_kept_half_a_step_inside_the_bracket(near_depth, far_depth, expected):
    # the straight line meets the threshold at one end or a hair from it
    sweep, ray = bracket(near_depth, 40.0, far_depth)
    assert inside(sweep, ray, "runt", 30.0, 40.0, 1.0) == expected


def test_extreme_not_monotone_falls_back_to_bisection():
    sweep, ray = bracket(0.5, 40.0, 0.8)
    first = inside(sweep, ray, "runt", 30.0, 40.0, 1.0)
    assert first == pytest.approx(30.0 + 10.0 / 3, abs=1e-6)
    # the dip there is shallower than at either end, so the next point halves the bracket
    add_point(sweep, ray, first, 0.3)
    second = inside(sweep, ray, "runt", first, 40.0, 1.0)
    assert second == pytest.approx((first + 40.0) / 2, abs=1e-6)
    # and so does every point after it, although this one lies between its ends
    add_point(sweep, ray, second, 0.7)
    assert inside(sweep, ray, "runt", first, second, 1.0) == pytest.approx((first + second) / 2, abs=1e-6)


def test_pulse_at_simultaneous_arrival_has_onset_zero():
    sweep = sweep_for(1)
    search([sweep], SETTINGS, stand_in(lambda skews: 0.8))
    assert [onset.at for onset in onsets(sweep, "runt")] == [0.0, 0.0]
    assert glitch.judge(sweep, 20.0, 1.0).verdict == "flagged"


def test_no_pulse_in_range_is_reported():
    sweep = sweep_for(1)
    search([sweep], SETTINGS, stand_in(lambda skews: 0.1))
    assert sweep.no_pulse and onsets(sweep, "runt") == [None, None]
    assert glitch.judge(sweep, 20.0, 1.0).verdict == "no pulse"


def test_failed_fixture_makes_the_sweep_not_measured():
    sweep = sweep_for(1)
    search([sweep], SETTINGS, stand_in(lambda skews: ramp_depth(36.0)(skews[0]),
                                       fail_at=lambda skews: 36.0 < skews[0] < 38.0))
    assert sweep.failed
    assert glitch.judge(sweep, 20.0, 1.0).verdict == "not measured"


def test_cap_leaves_the_onset_unresolved():
    sweep = sweep_for(1, range_ps=800.0)
    search([sweep], {**SETTINGS, "pair_cap": 19}, stand_in(lambda skews: ramp_depth(336.0)(skews[0])))
    runt = onsets(sweep, "runt")[0]
    assert sweep.capped and not runt.resolved and runt.at - runt.before > 1.0
    assert len(sweep.points) == 19


def test_window_to_the_range_end_is_open():
    # depth, and with it the width, grows up to the range end
    sweep = sweep_for(1)
    search([sweep], SETTINGS, stand_in(lambda skews: max(0.6 + 0.01 * (skews[0] - 36.0), 0.0)))
    side, = glitch.sides(sweep, 1.0)
    assert side.open and side.widest[0] == (77.0,)
    assert "range end" in glitch.widest_text(side)


def test_window_closing_one_ps_inside_the_range_is_closed():
    sweep = sweep_for(1)
    search([sweep], SETTINGS, stand_in(lambda skews: 0.9 if 36.0 < skews[0] < 76.0 else 0.0))
    side, = glitch.sides(sweep, 1.0)
    assert not side.open
    ends = sorted(distance for distance, result in sweep.ray_points(sweep.rays[0]) if result.kind != "none")
    assert 75.0 <= ends[-1] < 76.0


# triples

def hexagon_position(skews):
    """Position round the unit-spread hexagon of a point, for the stand-ins."""
    unit = tuple(value / spread(skews) for value in skews)
    best = min((abs(direction(2, k + share / 1000)[0] - unit[0]) + abs(direction(2, k + share / 1000)[1] - unit[1]),
                k + share / 1000) for k in range(6) for share in range(1000))
    return best[1]


def test_triple_least_spread_on_the_diagonal():
    # runts where A rises at least 22 ps before both B and C fall: least spread 22 ps at s1 = s2
    sweep = sweep_for(2)
    search([sweep], SETTINGS, stand_in(lambda skews: min(max(0.6 + 0.1 * (min(skews) - 22.0), 0.0), 1.3)))
    found = [onset for onset in onsets(sweep, "runt") if onset is not None]
    assert {sector_name(("A", "B", "C"), k, 2) for k, onset in enumerate(onsets(sweep, "runt")) if onset} == \
        {"A<C<B", "A<B<C"}
    assert all(22.0 <= onset.at <= 23.0 for onset in found)
    assert not sweep.capped


def test_triple_least_spread_inside_a_sector():
    # onset spread 30 + 40 |u - 0.3| along sector A<C<B, far beyond the range elsewhere
    sweep = sweep_for(2, range_ps=100.0)
    search([sweep], SETTINGS, stand_in(inside_sector_depth))
    runt = onsets(sweep, "runt")[0]
    assert 30.0 <= sweep.crossing(runt) <= 31.0 and runt.at <= 31.5
    assert abs(runt.ray.position - 0.3) < 0.05
    # the start rays put it at u = 0.5, 38 ps; a parabola cannot follow the kink, so the first
    # fitted ray finds 31.3 ps against 36.7 ps, and the second is found where its fit says
    assert sweep.searches[(0, "runt")] == 2
    assert (0, "runt") in sweep.settled and (0, "runt") not in sweep.least_open


@pytest.mark.parametrize("slopes, fitting", [((20.0, 60.0), 0), ((60.0, 20.0), 1)])
def test_least_on_a_corner_is_fitted_on_its_shallow_side(slopes, fitting):
    # onset spread 22 ps on the diagonal s1 = s2, rising at unequal rates into A<C<B and A<B<C
    def depth(skews):
        s1, s2 = skews
        if spread(skews) == 0 or min(skews) < 0:
            return 0.0
        u = s2 / s1 if s1 >= s2 else 2.0 - s1 / s2
        onset = 22.0 + slopes[0 if u < 1 else 1] * abs(u - 1.0)
        return min(max(0.6 + 0.1 * (spread(skews) - onset), 0.0), 1.3)

    sweep = sweep_for(2)
    search([sweep], SETTINGS, stand_in(depth))
    assert all(22.0 <= onset.at <= 23.0 for onset in onsets(sweep, "runt")[:2])
    # the fit's least lies on the shallow side, so the other sector's least is its corner ray
    assert (1 - fitting, "runt") not in sweep.searches and (1 - fitting, "runt") in sweep.settled
    added = [ray.position for ray in sweep.rays if not ray.start and "runt" in ray.searching]
    assert added and all(fitting < position < fitting + 1 for position in added)
    assert (fitting, "runt") in sweep.settled


@pytest.mark.parametrize("centre", [0.3, 0.7])
def test_fitted_least_between_rays_needs_one_ray(centre):
    # onset spread 30 + 40 x^2 + 20 x^4 along sector A<C<B, x = u - centre: the parabola through the
    # start rays misses the least by 0.007 of the edge, and the ray put there confirms it
    def depth(skews):
        if spread(skews) == 0 or not skews[0] >= skews[1] >= 0:
            return 0.0
        x = skews[1] / skews[0] - centre
        return min(max(0.6 + 0.1 * (spread(skews) - 30.0 - 40.0 * x ** 2 - 20.0 * x ** 4), 0.0), 1.3)

    sweep = sweep_for(2, range_ps=100.0)
    search([sweep], SETTINGS, stand_in(depth))
    runt = onsets(sweep, "runt")[0]
    assert runt.ray.position == pytest.approx(centre, abs=0.01) and 30.0 <= runt.at <= 31.0
    assert sweep.searches[(0, "runt")] == 1 and (0, "runt") in sweep.settled


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_least_of_the_parabola_through_three_rays(sign):
    def onset(u):
        return 30.0 + 40.0 * (u - sign * 0.2) ** 2

    points = [(u, onset(u)) for u in (-0.5, 0.0, 0.5)]
    assert fitted_least(points, -1.0, 1.0) == pytest.approx((sign * 0.2, 30.0))
    # kept inside the sector where the parabola's least lies beyond its corner
    assert fitted_least(points, -0.1, 0.1) == pytest.approx((sign * 0.1, onset(sign * 0.1)))


@pytest.mark.parametrize("values, expected", [((40.0, 35.0, 20.0), (0.5, 20.0)), ((20.0, 35.0, 40.0), (-0.5, 20.0))])
def test_three_rays_bent_the_other_way_give_the_lowest(values, expected):
    points = list(zip((-0.5, 0.0, 0.5), values))
    assert fitted_least(points, -1.0, 1.0) == expected
    assert fitted_least(points, 0.0, 0.0) == (0.0, 35.0)


@pytest.mark.parametrize("found, expected", [(40.99, True), (41.01, False), (39.01, True), (38.99, False),
                                             (None, False)])
def test_fit_confirmed_just_inside_the_tolerance(found, expected):
    assert confirms(SETTINGS, 40.0, found) == expected


def test_sector_names_follow_the_arrival_order():
    assert [sector_name(("A", "B", "C"), k, 2) for k in range(6)] == \
        ["A<C<B", "A<B<C", "B<A<C", "B<C<A", "C<B<A", "C<A<B"]
    assert all(spread(direction(2, k + 0.37)) == pytest.approx(1.0) for k in range(6))


# verdict

def pulse_at(kind, width=None):
    return Pulse(kind, {"none": 1.0, "runt": 0.5, "full": 0.1}[kind], 0.0, width)


def hand_sweep(points):
    """A pair sweep with the given points along its two sides, nothing searched."""
    sweep = sweep_for(1, range_ps=60.0)
    sweep.rays = [Ray(0.0, (1.0,), True), Ray(1.0, (-1.0,), True)]
    for skew, result in points.items():
        sweep.points[(skew,)] = result
        sweep.rays[0 if skew >= 0 else 1].distances.append(abs(skew))
    for ray in sweep.rays:
        ray.distances.append(0.0)
    sweep.points.setdefault((0.0,), pulse_at("none"))
    return sweep


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("near, verdict", [(19.9, "flagged"), (20.1, "marginal"), (22.1, "passes")])
def test_glitch_flag_just_past_the_limit_on_both_sides(sign, near, verdict):
    sweep = hand_sweep({sign * near: pulse_at("none"), sign * (near + 0.8): pulse_at("runt", 5.0),
                        sign * 60.0: pulse_at("runt", 9.0)})
    result = glitch.judge(sweep, 20.0, 1.0)
    assert result.verdict == verdict and result.nearest == pytest.approx(near)


def test_nearest_onset_over_both_sides():
    sweep = hand_sweep({-30.0: pulse_at("none"), -30.5: pulse_at("runt", 4.0), -60.0: pulse_at("runt", 4.0),
                        25.0: pulse_at("none"), 25.6: pulse_at("runt", 3.0), 60.0: pulse_at("runt", 4.0)})
    assert glitch.judge(sweep, 20.0, 1.0).nearest == pytest.approx(25.0)
    sweep = hand_sweep({-25.0: pulse_at("none"), -25.5: pulse_at("runt", 4.0), -60.0: pulse_at("runt", 4.0),
                        30.0: pulse_at("none"), 30.6: pulse_at("runt", 3.0), 60.0: pulse_at("runt", 4.0)})
    assert glitch.judge(sweep, 20.0, 1.0).nearest == pytest.approx(25.0)


@pytest.mark.parametrize("widths", [(12.0, 15.0), (15.0, 12.0)])
def test_widest_pulse_in_both_orders(widths):
    points = [((40.0,), pulse_at("full", widths[0])), ((50.0,), pulse_at("full", widths[1])),
              ((45.0,), pulse_at("runt", 13.0))]
    skews, result = widest(points)
    assert result.width == 15.0 and skews == ((40.0,) if widths[0] == 15.0 else (50.0,))


@pytest.mark.parametrize("slews, loads, expected", [
    ([18.6, 329.4, 2507.4], [1.0, 64.8, 300.0], (18.6, 1.0)),
    ([400.0, 90.0], [30.0, 2.5], (90.0, 2.5)),
])
def test_fastest_condition_from_the_job(slews, loads, expected):
    assert glitch.fastest(slews, loads) == Condition(*expected)


def test_point_on_a_ray_is_rounded_once():
    assert point_on((1.0, 0.5), 0.0) == (0.0, 0.0)
    assert point_on((-1.0,), 36.1234567) == (-36.123457,)
    assert not math.copysign(1.0, point_on((-1.0,), 0.0)[0]) < 0


def inside_sector_depth(skews):
    if spread(skews) == 0 or not skews[0] >= skews[1] >= 0:
        return 0.0
    return min(max(0.6 + 0.1 * (spread(skews) - 30.0 - 40.0 * abs(skews[1] / skews[0] - 0.3)), 0.0), 1.3)


@pytest.mark.parametrize("fits, settled", [(2, True), (1, False)])
def test_least_search_just_past_its_fits(fits, settled):
    sweep = sweep_for(2, range_ps=100.0)
    search([sweep], {**SETTINGS, "least_fits": fits}, stand_in(inside_sector_depth))
    assert sweep.searches[(0, "runt")] == fits and ((0, "runt") in sweep.settled) == settled
    if settled:
        return
    # the least ray at u = 1/3 lies a third of the edge from the corner ray, some 10 ps at 32 ps of spread
    assert sweep.least_open[(0, "runt")] > 10.0
    side = next(side for side in glitch.sides(sweep, 1.0) if side.sector == 0)
    assert "least not found" in glitch.onset_text(side.runt, sweep.range_ps, side.search_left["runt"])


@pytest.mark.parametrize("spread_ps, expected", [(40.0, 1.0), (100.0, 1.0), (101.0, 1.01), (3000.0, 30.0)])
def test_least_tolerance_is_the_step_or_a_share(spread_ps, expected):
    from ugli.hazard import least_tolerance

    assert least_tolerance(SETTINGS, spread_ps) == pytest.approx(expected)


def test_linear_width_is_checked_once_and_not_split():
    # width 10 + 20 x depth grows in a straight line once the depth passes 0.6 V, until it is clipped at 1.3 V
    sweep = sweep_for(1, range_ps=800.0)
    search([sweep], SETTINGS, stand_in(lambda skews: min(max(0.6 + 0.001 * (skews[0] - 36.0), 0.0), 1.3)))
    assert sweep.width_rounds == 1
    assert sweep.width_misses and max(sweep.width_misses.values()) < 1.0
    assert len(sweep.points) < 60


def test_bending_width_is_split_to_the_share_of_its_width():
    # depth and width grow with the square of the skew past the onset, so a midpoint misses the line
    sweep = sweep_for(1, range_ps=400.0)
    search([sweep], SETTINGS, stand_in(lambda skews: max(0.0, 0.6 + 1e-4 * (skews[0] - 36.0) ** 2)
                                       if skews[0] > 36.0 else 0.0))
    assert sweep.width_rounds >= 2
    assert max(sweep.width_misses.values()) > 1.0
    # every interval left between pulsing start-ray points was judged within 1 ps or 2.5 % of its width
    run = sweep.ray_points(sweep.rays[0])
    for (near, a), (far, b) in zip(run, run[1:]):
        if a.width is not None and b.width is not None and far - near > 2.0:
            assert (0.0, near, far) in sweep.checked
