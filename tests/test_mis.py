import pytest

from ugli.logic import Event
from ugli.table import Baseline, Condition, Sweep, composition, largest_change, settled
from ugli.verdicts import action, judged_slews, worst

VERDICT = dict(none_ps=2.0, none_pct=5.0, derate_min=0.85, derate_max=1.15)


def pair_event(edges=("rise", "rise")):
    return Event("sg13g2_nand3_1", "Y", ("A", "B"), edges, (("C", 1),), "merge", 1, 0, False)


def pair_sweep(points, delays=(40.0, 50.0), range_ps=200.0, kit=None):
    kit = kit or (delays[0] + 1, delays[1] - 1)
    baselines = [Baseline("A", {"B": 1, "C": 1}, "rise", own_delay=delays[0], kit_delay=kit[0]),
                 Baseline("B", {"A": 1, "C": 1}, "rise", own_delay=delays[1], kit_delay=kit[1])]
    sweep = Sweep(pair_event(), Condition(18.6, 1.0), baselines, range_ps=range_ps)
    sweep.points = {(skew,): (t_out, 30.0) for skew, t_out in points.items()}
    return sweep


def test_errors_follow_new_points_and_baselines():
    sweep = pair_sweep({-200.0: 40.0, 200.0: 250.0})
    first = sweep.errors("own")
    assert sweep.errors("own") is first
    sweep.points[(0.0,)] = (60.0, 30.0)
    assert (0.0,) in [row["skews"] for row in sweep.errors("own")]
    # at -200 ps A arrives last, so its own delay is the late one: 40 ps, then 45 ps
    assert next(row for row in first if row["skews"] == (-200.0,))["late_delay"] == 40.0
    sweep.baselines[0].own_delay = 45.0
    assert next(row for row in sweep.errors("own") if row["skews"] == (-200.0,))["late_delay"] == 45.0


# Worst picking

def test_worst_largest_both_orders():
    assert worst([(1.0, "a"), (3.0, "b")], largest=True) == (3.0, "b")
    assert worst([(3.0, "b"), (1.0, "a")], largest=True) == (3.0, "b")


def test_worst_least_both_orders():
    assert worst([(-1.0, "a"), (-3.0, "b")], largest=False) == (-3.0, "b")
    assert worst([(-3.0, "b"), (-1.0, "a")], largest=False) == (-3.0, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([], largest=True)


# Compositions worked out in the test

def test_composition_two_arrivals():
    # A at 0 with 40 ps, B at 25 ps with 50 ps: late 75 ps from B, early 40 ps from A
    assert composition((25.0,), [40.0, 50.0]) == (75.0, 40.0, 1, 0)
    assert composition((-25.0,), [40.0, 50.0]) == (40.0, 25.0, 0, 1)


def test_slow_and_fast_at_hand_point():
    # output at 80 ps after A with B 25 ps later: S = 80 - 75 = 5, F = 80 - 40 = 40
    sweep = pair_sweep({-200.0: 0.0, 25.0: 80.0, 200.0: 250.0})
    row = next(row for row in sweep.errors("own") if row["skews"] == (25.0,))
    assert row["slow"] == pytest.approx(5.0)
    assert row["fast"] == pytest.approx(40.0)
    assert (row["late_pin"], row["early_pin"]) == ("B", "A")
    assert row["late_mis"] == pytest.approx(55.0)


def test_kink_is_evaluated():
    # the compositions cross at s = dA - dB = -10 ps, between two table points
    sweep = pair_sweep({-200.0: 0.0, -20.0: 30.0, 0.0: 38.0, 200.0: 250.0})
    rows = {row["skews"]: row for row in sweep.errors("own")}
    assert (-10.0,) in rows
    assert rows[(-10.0,)]["t_out"] == pytest.approx(34.0)
    assert rows[(-10.0,)]["fast"] == pytest.approx(34.0 - 40.0)


def test_kit_baseline_differs():
    sweep = pair_sweep({-200.0: 0.0, 25.0: 80.0, 200.0: 250.0})
    own = next(row for row in sweep.errors("own") if row["skews"] == (25.0,))
    kit = next(row for row in sweep.errors("kit") if row["skews"] == (25.0,))
    assert kit["slow"] == pytest.approx(own["slow"] + 1.0)


def test_pair_interpolation_last_interval():
    sweep = pair_sweep({-200.0: 0.0, 100.0: 150.0, 200.0: 260.0})
    assert sweep.interpolate((150.0,)) == pytest.approx(205.0)


# Settling

def test_settling_just_past_limit():
    assert settled(0.99, 1.0)
    assert settled(-0.99, 1.0)
    assert not settled(1.01, 1.0)
    assert not settled(-1.01, 1.0)


@pytest.mark.parametrize("changes", [[0.4, -1.2], [-1.2, 0.4]])
def test_settle_change_is_the_largest_in_both_orders(changes):
    assert largest_change(changes) == -1.2


def test_settle_change_of_nothing_fails():
    with pytest.raises(ValueError):
        largest_change([])


# Timing actions

def test_none_within_bound():
    # 1.9 ps on a 30 ps arc: under 2 ps
    assert action([(1.9, 30.0)], [(-1.9, 30.0)], **VERDICT)[0] == "none"


def test_none_floor_just_past_on_both_sides():
    # 2.1 ps on a 30 ps arc is past the 2 ps floor, though under 5 %
    assert action([(2.1, 30.0)], [], **VERDICT)[0] == "derate"
    assert action([], [(-2.1, 30.0)], **VERDICT)[0] == "derate"


def test_none_bound_is_the_larger():
    # 4.9 ps on 100 ps: under 5 % though over 2 ps
    assert action([(4.9, 100.0)], [], **VERDICT)[0] == "none"
    assert action([(5.1, 100.0)], [], **VERDICT)[0] == "derate"


def test_none_bound_on_the_speed_up_side():
    assert action([], [(-4.9, 100.0)], **VERDICT)[0] == "none"
    assert action([], [(-5.1, 100.0)], **VERDICT)[0] == "derate"


def test_derate_limit_late():
    assert action([(14.9, 100.0)], [], **VERDICT)[0] == "derate"
    assert action([(15.1, 100.0)], [], **VERDICT)[0] == "avoid"


def test_derate_limit_early():
    assert action([], [(-14.9, 100.0)], **VERDICT)[0] == "derate"
    assert action([], [(-15.1, 100.0)], **VERDICT)[0] == "avoid"


def test_factor_is_extreme_in_both_orders():
    items = [(6.0, 100.0), (12.0, 100.0)]
    assert action(items, [], **VERDICT)[1] == pytest.approx(1.12)
    assert action(items[::-1], [], **VERDICT)[1] == pytest.approx(1.12)
    fast = [(-6.0, 100.0), (-12.0, 100.0)]
    assert action([], fast, **VERDICT)[2] == pytest.approx(0.88)
    assert action([], fast[::-1], **VERDICT)[2] == pytest.approx(0.88)


def test_nothing_to_judge_fails():
    with pytest.raises(ValueError):
        action([], [], **VERDICT)


@pytest.mark.parametrize("fast", [[(-90.0, 100.0), (-130.0, 100.0)], [(-130.0, 100.0), (-90.0, 100.0)]])
def test_non_positive_mis_delay_is_avoid_with_no_factor(fast):
    # d + F is -30 ps at the worst, so (d + F) / d is no factor
    result = action([(3.0, 100.0)], fast, **VERDICT)
    assert result.name == "avoid" and result.early is None
    assert result.late == pytest.approx(1.03)
    assert result.reasons == ("early: MIS delay d + F = -30.00 ps is not positive",)


def test_mis_delay_just_past_zero():
    assert action([], [(-100.0, 100.0)], **VERDICT).early is None
    assert action([], [(-99.9, 100.0)], **VERDICT).early == pytest.approx(0.001)


@pytest.mark.parametrize("slow", [[(5.0, 40.0), (5.0, -12.0)], [(5.0, -12.0), (5.0, 40.0)]])
def test_non_positive_sis_delay_is_avoid_with_no_factor(slow):
    # a delay of -12 ps flips the sense of (d + S) / d
    result = action(slow, [(1.0, 40.0)], **VERDICT)
    assert result.name == "avoid" and result.late is None
    assert result.early == 1.0
    assert result.reasons == ("late: SIS delay -12.00 ps is not positive",)


def test_negative_slow_and_positive_fast_are_no_error():
    # S below zero is no slow-down and F above zero no speed-up
    assert action([(-40.0, 100.0)], [(+40.0, 100.0)], **VERDICT)[0] == "none"


# The input slew limit

@pytest.mark.parametrize("limit, slews, reaches", [
    (329.4, [18.6, 329.4], True),
    (329.5, [18.6, 329.4, 2507.4], True),
    (174.0, [18.6, 329.4], True),
    (18.6, [18.6], True),
    (2507.5, [18.6, 329.4, 2507.4], False),
])
def test_judged_slews(limit, slews, reaches):
    assert judged_slews([2507.4, 18.6, 329.4, 18.6], limit) == (slews, reaches)


def test_judged_slews_of_nothing_fails():
    with pytest.raises(ValueError):
        judged_slews([], 100.0)


# Kit-table baselines

def test_o21ai_fallback():
    # B1 has the kit arc when (!A1 * A2) only, so A1 = A2 = 1 falls back to the default arc
    from ugli import config
    from ugli.kit import open_kit
    from ugli.liberty_read import KitLibrary
    from ugli.logic import CellLogic
    from ugli.mis import Sweeper

    kit = open_kit("ihp-sg13g2")
    settings = config.load()
    corner = config.corner(settings)
    library = KitLibrary(kit.liberty(corner.liberty))
    sweeper = Sweeper(kit, library, corner, None, settings["sweep"])
    logic = CellLogic.from_liberty("sg13g2_o21ai_1", "Y", "!((A1+A2)*B1)", ["Y", "A1", "A2", "B1", "VDD", "VSS"])
    matched, fallback = sweeper.kit_arc(logic, Baseline("B1", {"A1": 0, "A2": 1}, "rise"))
    assert matched.when is not None and not fallback
    default, fallback = sweeper.kit_arc(logic, Baseline("B1", {"A1": 1, "A2": 1}, "rise"))
    assert default.when is None and fallback
    single, fallback = sweeper.kit_arc(logic, Baseline("A1", {"A2": 0, "B1": 1}, "rise"))
    assert single.when is None and not fallback


def test_triple_settling_points_keep_the_controlling_input_apart():
    from ugli.logic import CellLogic, events
    from ugli.mis import end_points

    logic = CellLogic.from_liberty("sg13g2_nand3_1", "Y", "!(A*B*C)", ["Y", "A", "B", "C", "VDD", "VSS"])
    rising = next(e for e in events(logic) if e.name == "Ar_Br_Cr")
    points = end_points(logic, Sweep(rising, Condition(18.6, 1.0), []), 100.0)
    # the last arrival controls: A last by 100 ps, or B or C last by at least 100 ps
    assert (-100.0, -100.0) in points and (100.0, 0.0) in points and (0.0, 100.0) in points
    assert (100.0, 100.0) not in points and (100.0, 50.0) not in points
    falling = next(e for e in events(logic) if e.name == "Af_Bf_Cf")
    points = end_points(logic, Sweep(falling, Condition(18.6, 1.0), []), 100.0)
    # the first arrival controls: A first with B and C tied 100 ps later is settled
    assert (100.0, 100.0) in points and (-100.0, 0.0) in points
    assert (-100.0, -100.0) not in points and (-100.0, -50.0) not in points
