"""Unseen skews: the seeded draw, and that the sweep never simulates one."""

import json

import pytest

from test_sweep_limits import CONDITION, DELAY, EVENTS, NAND3, VIEW, StandIn
from functools import partial

from ugli import config, unseen
from ugli.cli import ConditionType
from ugli.table import Condition, Sweep

SETTINGS = config.load()["unseen"]


def planned(name, condition=CONDITION):
    sweeper = StandIn(lambda *skews: max(DELAY, *(s + DELAY for s in skews)))
    event = EVENTS[name]
    sweep = Sweep(event, condition, sweeper.baselines(NAND3, event))
    for baseline in sweep.baselines:
        baseline.kit_delay = DELAY
    return sweeper, sweep


def assign(sweeper, sweeps, settings=SETTINGS):
    unseen.assign(sweeps, settings, partial(sweeper.start_range, NAND3), sweeper.ramp)


def test_same_seed_same_points():
    _, first = planned("Ar_Br_Cr")
    _, again = planned("Ar_Br_Cr")
    assert unseen.draw(1, first, 12, 80.0, 10.0) == unseen.draw(1, again, 12, 80.0, 10.0)
    assert unseen.draw(1, first, 12, 80.0, 10.0) != unseen.draw(2, first, 12, 80.0, 10.0)


def test_points_of_a_sweep_do_not_depend_on_the_others():
    # a narrowed sweep of one event draws what the whole sweep draws for it
    sweeper, alone = planned("Ar_Br_C1")
    _, other = planned("Ar_Br_Cr")
    _, late = planned("Ar_Br_C1")
    assign(sweeper, [alone])
    assign(sweeper, [other, late])
    assert alone.unseen_draw == late.unseen_draw


def test_condition_from_the_command_line_draws_as_from_the_job():
    _, job = planned("Ar_Br_C1", Condition(float(config.load()["sweep"]["slews_ps"][0]), 1.0))
    _, option = planned("Ar_Br_C1", Condition(*ConditionType().convert("18.6,1", None, None)))
    assert unseen.draw(1, job, 6, 80.0, 10.0) == unseen.draw(1, option, 6, 80.0, 10.0)


@pytest.mark.parametrize("name, count", [("Ar_Br_C1", 6), ("Ar_Br_Cr", 12)])
def test_half_uniform_half_near_the_tie_lines(name, count):
    sweeper, sweep = planned(name)
    assign(sweeper, [sweep])
    scaled = [point for is_scaled, point in sweep.unseen_draw if is_scaled]
    fixed = [point for is_scaled, point in sweep.unseen_draw if not is_scaled]
    assert len(sweep.unseen_draw) == count and len(scaled) == len(fixed) == count // 2
    assert all(len(point) == sweep.dimension for point in scaled + fixed)
    assert all(-1 <= value <= 1 for point in scaled for value in point)
    # kit delays all 40 ps: the tie lines are s1 = 0, s2 = 0 and s2 = s1, and the ramp is 10 ps
    start, ramp = sweeper.start_range(NAND3, sweep), sweeper.ramp(sweep)
    assert start == 80.0 and ramp == pytest.approx(10.0)
    for point in fixed:
        assert all(abs(value) <= start for value in point)
        gaps = [abs(point[0])] if len(point) == 1 else [abs(point[0]), abs(point[1]), abs(point[1] - point[0])]
        assert min(gaps) <= ramp
    sweep.range_ps = 160.0
    assert unseen.skews(sweep)[0] == pytest.approx(tuple(160.0 * value for value in scaled[0]))


def test_tie_line_beyond_the_range_fails():
    # kit delays 40 and 200 ps put the tie at -160 ps, beyond an 80 ps range and its 10 ps ramp
    _, sweep = planned("Ar_Br_C1")
    sweep.baselines[1].kit_delay = 200.0
    with pytest.raises(ValueError, match="no tie line"):
        unseen.draw(1, sweep, 6, 80.0, 10.0)
    assert len(unseen.draw(1, sweep, 6, 160.0, 10.0)) == 6


def test_other_conditions_draw_other_points():
    _, first = planned("Ar_Br_C1")
    _, second = planned("Ar_Br_C1", Condition(6.0, 2.0))
    assert unseen.draw(1, first, 6, 80.0, 10.0) != unseen.draw(1, second, 6, 80.0, 10.0)


@pytest.mark.parametrize("name", ["Ar_Br_C1", "Af_Bf_C1", "Ar_Br_Cr", "Af_Bf_Cf"])
def test_sweep_never_simulates_an_unseen_point(name):
    sweeper, sweep = planned(name)
    assign(sweeper, [sweep])
    sweeper.measure(VIEW, [sweep])
    simulated = [what for kind, what in sweeper.simulated if kind == "mis"]
    assert len(simulated) > 17
    for point in unseen.skews(sweep):
        nearest = min(max(abs(a - b) for a, b in zip(point, other)) for other in simulated)
        assert nearest > 1e-6


@pytest.mark.parametrize("name", ["Ar_Br_C1", "Ar_Br_Cr"])
def test_the_draw_never_steers_the_sweep(name):
    # two seeds: other unseen points, the same simulated points and tables
    runs = []
    for seed in (1, 2):
        sweeper, sweep = planned(name)
        assign(sweeper, [sweep], {**SETTINGS, "seed": seed})
        sweeper.measure(VIEW, [sweep])
        runs.append((sweeper.simulated, sweep.points, sweep.unseen_draw))
    assert runs[0][0] == runs[1][0] and runs[0][1] == runs[1][1]
    assert runs[0][2] != runs[1][2]


def test_controlling_pin_in_both_orders_of_a_pair():
    # A and B rising: the last to arrive lets the output fall. Falling: the first lets it rise.
    for name, late_pin, early_pin in (("Ar_Br_C1", "B", "A"), ("Af_Bf_C1", "A", "B")):
        sweeper, sweep = planned(name)
        sweep.unseen_draw = [(True, (0.5,)), (True, (-0.5,))]
        sweeper.measure(VIEW, [sweep])
        rows = unseen.predictions(NAND3, sweep)
        assert [row["controlling"] for row in rows] == [late_pin, early_pin]


def measured(name):
    sweeper, sweep = planned(name)
    assign(sweeper, [sweep])
    sweeper.measure(VIEW, [sweep])
    unseen.predict(NAND3, [sweep])
    return sweep


@pytest.mark.parametrize("name", ["Ar_Br_C1", "Ar_Br_Cr"])
def test_prediction_file(tmp_path, name):
    sweep = measured(name)
    corner = config.corner(config.load())
    path = tmp_path / "predictions.json"
    unseen.write(path, NAND3, "!(A&B&C)", tmp_path / "kit.lib", corner, 1, [sweep], {}, "test")
    document = json.loads(path.read_text())
    assert document["format"] == 1 and document["cell"] == "sg13g2_nand3_1"
    [entry] = document["sweeps"]
    assert entry["event"] == name and entry["output_edge"] == "fall" and entry["status"] == "measured"
    assert entry["expected_points"] == len(entry["points"]) == (6 if sweep.dimension == 1 else 12)
    ids = [row["id"] for row in entry["points"] + entry["controls"] + entry["extremes"]]
    assert len(set(ids)) == len(ids)
    for row in entry["points"] + entry["controls"] + entry["extremes"]:
        assert row["arrivals_ps"] == [0.0] + row["skews_ps"]
        # closed form t_out = the latest arrival plus 40 ps, which the tables reproduce between samples
        assert row["t_out_ps"] == pytest.approx(max(row["arrivals_ps"]) + DELAY, abs=1e-6)
    # controls are simulated table points
    assert all(tuple(row["skews_ps"]) in sweep.points for row in entry["controls"])
    assert entry["extremes"]


def test_failed_sweep_is_listed_with_its_reason(tmp_path):
    sweeper, sweep = planned("Ar_Br_C1")
    assign(sweeper, [sweep])
    sweep.failed[("mis", (0.0,))] = "ngspice: no convergence"
    unseen.predict(NAND3, [sweep])
    path = tmp_path / "predictions.json"
    unseen.write(path, NAND3, "!(A&B&C)", tmp_path / "kit.lib", config.corner(config.load()), 1, [sweep], {}, "t")
    [entry] = json.loads(path.read_text())["sweeps"]
    assert entry["status"].startswith("not measured") and "no convergence" in entry["status"]
    assert entry["points"] == [] and entry["expected_points"] == 6


# The bench's results read back

def bench_records(sweep, ratios, shift=0.0):
    return [{"id": row["id"], "kind": "unseen", "t_out_ps": row["t_out_ps"] + shift, "ratio": ratio}
            for row, ratio in zip(sweep.predicted, ratios)]


@pytest.mark.parametrize("ratios", [[0.2, 0.9, 0.4, 0.1, 0.3, 0.5], [0.5, 0.3, 0.1, 0.4, 0.9, 0.2]])
def test_judged_worst_ratio_in_both_orders(tmp_path, ratios):
    sweep = measured("Ar_Br_C1")
    records = bench_records(sweep, ratios)
    records.append({"id": "Ar_Br_C1/6ps_1fF/x0", "kind": "extreme", "t_out_ps": 0.0, "ratio": 7.0})
    (tmp_path / "unseen.json").write_text(json.dumps({"points": records}))
    assert unseen.judged(tmp_path, [sweep]) == {sweep: 0.9}


def test_judged_needs_every_point_as_predicted_now(tmp_path):
    sweep = measured("Ar_Br_C1")
    (tmp_path / "unseen.json").write_text(json.dumps({"points": bench_records(sweep, [0.1] * 5)}))
    assert unseen.judged(tmp_path, [sweep]) == {}
    (tmp_path / "unseen.json").write_text(json.dumps({"points": bench_records(sweep, [0.1] * 6, shift=0.01)}))
    assert unseen.judged(tmp_path, [sweep]) == {}
    assert unseen.judged(tmp_path / "none", [sweep]) == {}


@pytest.mark.parametrize("text", ["", "{", '{"points": [{"id": "x"}]}', '{"points": 3}'])
def test_judged_refuses_a_garbled_result(tmp_path, text):
    sweep = measured("Ar_Br_C1")
    (tmp_path / "unseen.json").write_text(text)
    with pytest.raises(unseen.JudgedError):
        unseen.judged(tmp_path, [sweep])
