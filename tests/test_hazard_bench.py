"""Tests of the hazard part of benches/unseen.py."""

import copy
import hashlib
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from test_unseen_bench import BENCH, ROOT, bench, make_signoff_files, run_bench

CASE = ROOT / "tests" / "cases" / "unseen" / "hazards.json"
MERGES = ROOT / "tests" / "cases" / "unseen" / "predictions.json"
PAIR = "Ar_Bf_C1/18.6ps_1fF"
KIT_THRESHOLDS = bench.read_thresholds(json.loads(CASE.read_text())["liberty"])

# the onsets of Ar_Bf_C1 at 18.6 ps and 1 fF to 0.1 ps, as the bench's own decks find them
RUNT_ONSET, FULL_ONSET = 38.9, 59.1


def case() -> dict:
    return json.loads(CASE.read_text())


def pair_only() -> dict:
    data = case()
    data["sweeps"] = data["sweeps"][:1]
    return data


def write(tmp_path, content, name="hazards.json") -> Path:
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def changed(path: tuple, value, data=None) -> dict:
    data = copy.deepcopy(data) if data is not None else case()
    record = data
    for key in path[:-1]:
        record = record[key]
    record[path[-1]] = value
    return data


def without(*path) -> dict:
    data = case()
    record = data
    for key in path[:-1]:
        record = record[key]
    del record[path[-1]]
    return data


@pytest.fixture
def signoff_files(tmp_path) -> dict[str, str]:
    return make_signoff_files(tmp_path)


# reading

def unpredicted(count: int) -> dict:
    """The pair with 100 points, count of them without a predicted type."""
    points = [{"id": f"{PAIR}/h{index}", "skews_ps": [-30.0], "type": None if index < count else "none",
               "width_ps": None} for index in range(100)]
    data = pair_only()
    data["sweeps"][0].update(points=points, expected_points=100)
    return data


@pytest.mark.parametrize("content, message", [
    ("{\"format\": 1,", "not JSON"),
    (changed(("format",), 2), "format 2, expected 1"),
    (without("sweeps", 0, "output_start"), "'output_start' is missing"),
    (without("sweeps", 1, "onsets"), "'onsets' is missing"),
    (without("sweeps", 0, "points", 2, "type"), "'type' is missing"),
    (without("sweeps", 0, "points", 0, "width_ps"), "'width_ps' is missing"),
    (without("sweeps", 0, "onsets", 1, "spread_ps"), "'spread_ps' is missing"),
    (without("sweeps", 1, "onsets", 0, "direction"), "'direction' is missing"),
    (changed(("sweeps", 0, "output_start"), "1"), "'output_start' has the wrong type (str)"),
    (changed(("sweeps", 0, "output_start"), 2), "output_start must be 0 or 1"),
    (changed(("sweeps", 0, "output_start"), 0), "does not hold Y at 0 before and after"),
    (changed(("sweeps", 0, "edges"), ["rise", "rise"]), "does not hold Y at 1 before and after"),
    (changed(("sweeps", 0, "side"), {"C": 0}), "no arrival order moves Y, so there is no hazard"),
    (changed(("sweeps", 0), dict(case()["sweeps"][0], points=[], expected_points=0)), "no points"),
    (changed(("sweeps", 0, "points", 1, "skews_ps"), ["20"]), "skews_ps must hold 1 numbers"),
    (changed(("sweeps", 1, "points", 0, "skews_ps"), [10.0]), "skews_ps must hold 2 numbers"),
    (changed(("sweeps", 0, "onsets", 0, "spread_ps"), "39"), "'spread_ps' has the wrong type (str)"),
    (changed(("sweeps", 0, "points", 2, "type"), "dip"), "type 'dip' is not one of none, runt, full or null"),
    (changed(("sweeps", 0, "onsets", 0, "kind"), "none"), "kind 'none' is neither runt nor full"),
    (changed(("sweeps", 0, "onsets", 0, "direction"), [0.5]), "does not span an arrival spread of 1"),
    (changed(("sweeps", 0, "onsets", 0, "direction"), [2.0]), "does not span an arrival spread of 1"),
    (changed(("sweeps", 1, "onsets", 0, "direction"), [0.5, 0.8]), "does not span an arrival spread of 1"),
    (changed(("sweeps", 0, "onsets", 1, "skews_ps"), [59.0]), "are not direction x spread_ps"),
    (changed(("sweeps", 1, "onsets", 0, "skews_ps"), [42.0, 21.0]), "are not direction x spread_ps"),
    (changed(("sweeps", 0, "onsets", 0, "spread_ps"), -1.0), "spread_ps is negative"),
    (changed(("sweeps", 0, "points", 2, "width_ps"), 18.7), "width_ps is given on a point whose type is runt"),
    (changed(("sweeps", 0, "points", 4, "width_ps"), 1.7), "width_ps is given on a point whose type is None"),
    (changed(("sweeps", 0, "points", 3, "width_ps"), None), "'width_ps' has the wrong type (NoneType)"),
    (changed(("sweeps", 0, "points", 3, "width_ps"), 0.0), "a full pulse needs a positive width_ps"),
    (changed(("sweeps", 1, "points", 3, "type"), "runt"), "below the least onset must have type none"),
    (changed(("sweeps", 1, "status"), "not measured: 3000-point cap"),
     "sweeps[1] (Ar_Br_Cf 18.6ps 1fF): status is 'not measured: 3000-point cap'"),
    (changed(("sweeps", 0, "expected_points"), 6), "5 points, expected_points is 6"),
    (changed(("sweeps", 1, "onsets", 1, "id"), "Ar_Br_Cf/18.6ps_1fF/h0"), "is used twice"),
    (unpredicted(26), "26 of 100 points have no predicted type"),
])
def test_refused_before_any_simulation(content, message, signoff_files, tmp_path):
    path = write(tmp_path, content)
    completed, simulated = run_bench([str(path)], signoff_files, tmp_path)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert not simulated
    assert not (tmp_path / "hazards_judged.json").exists()


def test_a_quarter_unpredicted_passes_the_reading(signoff_files, tmp_path):
    completed, simulated = run_bench([str(write(tmp_path, unpredicted(25)))], signoff_files, tmp_path)
    assert simulated
    assert "no predicted type" not in completed.stderr


def test_file_of_neither_name_refused(signoff_files, tmp_path):
    path = write(tmp_path, case(), name="glitches.json")
    completed, simulated = run_bench([str(path)], signoff_files, tmp_path)
    assert completed.returncode != 0
    assert "name it predictions.json or hazards.json" in completed.stderr
    assert not simulated


def test_hazards_alone_found_under_build_mis(signoff_files, tmp_path):
    write(tmp_path, case(), name="build/mis/typ_1p20V_25C/sg13g2_nand3_1/hazards.json")
    completed, simulated = run_bench([], signoff_files, tmp_path)
    assert simulated
    assert "under build/mis" not in completed.stderr


def test_pins_that_first_move_the_output():
    tree = bench.parse_function("(!((A*B)*C))")
    assert bench.first_moves(tree, ["A", "B"], ["rise", "fall"], {"C": 1}) == [("A", (("B", 1), ("C", 1)))]
    # A and B must both be high before C falls, and either can come last
    assert bench.first_moves(tree, ["A", "B", "C"], ["rise", "rise", "fall"], {}) == [
        ("B", (("A", 1), ("C", 1))), ("A", (("B", 1), ("C", 1)))]

    # here a second flip can leave the output away from its start, and that pin does not count
    tree = bench.parse_function("A&(B|C)")
    assert bench.first_moves(tree, ["A", "B", "C"], ["rise", "fall", "fall"], {}) == [
        ("A", (("B", 1), ("C", 1))), ("A", (("B", 0), ("C", 1))), ("A", (("B", 1), ("C", 0)))]


# pulse type

# Made-up thresholds, each a different number, so that a name taken from the wrong edge shows.
# A dip has its output threshold at 0.54 V, far at 0.24 V and near at 0.9 V; a bump 0.66, 0.96 and 0.3 V.
SKEWED = {"output_threshold_pct_fall": 45, "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 75,
          "output_threshold_pct_rise": 55, "slew_lower_threshold_pct_rise": 25, "slew_upper_threshold_pct_rise": 80}


@pytest.mark.parametrize("output_start, extreme, kind", [
    (1, 0.541, "none"), (1, 0.54, "none"), (1, 0.539, "runt"),
    (1, 0.241, "runt"), (1, 0.24, "runt"), (1, 0.239, "full"),
    (0, 0.659, "none"), (0, 0.66, "none"), (0, 0.661, "runt"),
    (0, 0.959, "runt"), (0, 0.96, "runt"), (0, 0.961, "full"),
])
def test_type_just_past_each_threshold(output_start, extreme, kind):
    assert bench.pulse_type(extreme, SKEWED, output_start, 1.2) == kind


def test_pulse_levels_of_the_kit():
    assert bench.pulse_levels(KIT_THRESHOLDS, 1, 1.2) == pytest.approx((0.6, 0.24, 0.96))
    assert bench.pulse_levels(KIT_THRESHOLDS, 0, 1.2) == pytest.approx((0.6, 0.96, 0.24))


# one hazard deck, with a runner in ngspice's place

class FakeRunner:
    def __init__(self, **values):
        self.values = {"t_a": 100e-12, "t_b": 145e-12, "v_extreme": 0.48, "v_start": 1.2, "v_stop": 1.2,
                       "t_away": 150e-12, "t_back": 168.7e-12}
        self.values.update(values)
        self.values = {name: value for name, value in self.values.items() if value is not None}

    def run(self, name, label, deck, wanted, optional=()):
        self.deck, self.wanted, self.optional = deck, wanted, optional
        return self.values


def pair_sweep(output_start=1, thresholds=None) -> "bench.HazardSweep":
    return bench.HazardSweep(0, "sg13g2_nand3_1", "Ar_Bf_C1", ["A", "B"], ["rise", "fall"], {"C": 1}, "Y",
                             output_start, 18.6, 1.0, thresholds or KIT_THRESHOLDS,
                             bench.parse_function("(!((A*B)*C))"), [], [])


def setup(files) -> "bench.Setup":
    return bench.Setup(files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"], 1.2, "sg13g2_nand3_1",
                       ("Y", "A", "B", "C", "VDD", "VSS"))


def test_hazard_deck_of_a_runt(signoff_files):
    runner = FakeRunner()
    result = bench.simulate_hazard(runner, setup(signoff_files), pair_sweep(), [45.0], "hazard0", "h2")
    assert result == {"sim_type": "runt", "extreme_v": 0.48, "sim_width_ps": pytest.approx(18.7)}
    assert "meas tran v_extreme min v(n_y)" in runner.deck
    assert "meas tran t_away when v(n_y)=0.6 fall=1" in runner.deck
    assert "meas tran t_back when v(n_y)=0.6 rise=1" in runner.deck
    assert "meas tran t_again when v(n_y)=0.6 fall=2" in runner.deck
    assert set(runner.optional) == {"t_away", "t_back", "t_again"}
    assert {"v_extreme", "v_stop", "t_a", "t_b"} <= set(runner.wanted)
    step, end = (float(value) for value in re.search(r"^tran (\S+)p (\S+)p", runner.deck, re.M).groups())
    stop = float(re.search(r"meas tran v_stop find v\(n_y\) at=(\S+)p", runner.deck).group(1))
    # the analysis runs past the measured stop, whose find would fail where the last point falls short
    assert end == pytest.approx(stop + 10 * step)

    # the return edge gets twice the room that a merge deck leaves after its last ramp
    last_end = max(float(end) for end in re.findall(r"pwl\(0 \S+ \S+p \S+ (\S+)p", runner.deck))
    _, merge_stop = bench.step_and_stop(31.0, 1.0, last_end)
    assert stop == pytest.approx(last_end + 2 * (merge_stop - last_end))


def test_hazard_deck_of_a_bump(signoff_files):
    runner = FakeRunner(v_start=0.0, v_stop=0.1, v_extreme=0.7)
    result = bench.simulate_hazard(runner, setup(signoff_files), pair_sweep(0, SKEWED | KIT_THRESHOLDS), [45.0],
                                   "hazard0", "bump")
    assert result["sim_type"] == "runt"
    assert "meas tran v_extreme max v(n_y)" in runner.deck
    assert "meas tran t_away when v(n_y)=0.6 rise=1" in runner.deck
    assert "meas tran t_back when v(n_y)=0.6 fall=1" in runner.deck
    assert "meas tran t_again when v(n_y)=0.6 rise=2" in runner.deck


@pytest.mark.parametrize("values, message", [
    ({"t_again": 190e-12}, "more than one pulse"),
    ({"v_stop": 0.959}, "has not returned past 0.96 V"),
    ({"v_start": 0.959}, "the output starts at 0.959 V, short of 0.96 V"),
    ({"t_back": None}, "t_back found no crossing"),
    ({"t_away": None}, "t_away found no crossing"),
    ({"t_b": 146e-12}, "B crosses at 46.000 ps, placed at 45.000 ps"),
])
def test_hazard_deck_failures(values, message, signoff_files):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.simulate_hazard(FakeRunner(**values), setup(signoff_files), pair_sweep(), [45.0], "hazard0", "h2")


def test_returned_just_past_the_near_threshold(signoff_files):
    result = bench.simulate_hazard(FakeRunner(v_stop=0.961), setup(signoff_files), pair_sweep(), [45.0],
                                   "hazard0", "h2")
    assert result["sim_type"] == "runt"


def test_no_crossing_needed_without_a_pulse(signoff_files):
    runner = FakeRunner(v_extreme=0.601, t_away=None, t_back=None)
    result = bench.simulate_hazard(runner, setup(signoff_files), pair_sweep(), [45.0], "hazard0", "h2")
    assert result == {"sim_type": "none", "extreme_v": 0.601, "sim_width_ps": None}


# onsets on a stand-in

def stand_in(runt_onset, full_onset, calls=None):
    """A deck's result from the arrival spread alone: a runt from runt_onset on, a full pulse from full_onset."""
    def simulate(skews):
        times = bench.arrivals(skews)
        spread = max(times) - min(times)
        if calls is not None:
            calls.append(list(skews))
        kind = "full" if spread >= full_onset else "runt" if spread >= runt_onset else "none"
        return {"sim_type": kind, "extreme_v": 0.0, "sim_width_ps": None}
    return simulate


def onset(kind, spread, direction=(1.0,)) -> dict:
    return {"id": "o", "kind": kind, "direction": list(direction), "spread_ps": spread,
            "skews_ps": [step * spread for step in direction]}


@pytest.mark.parametrize("kind, spread, miss", [
    ("runt", RUNT_ONSET, 0.0), ("full", FULL_ONSET, 0.0),
    ("runt", RUNT_ONSET + 3, 3.0), ("runt", RUNT_ONSET - 3, 3.0),
    ("full", FULL_ONSET + 3, 3.0), ("full", FULL_ONSET - 3, 3.0),
])
def test_onset_at_and_off_the_stand_in(kind, spread, miss):
    record = bench.judge_onset(onset(kind, spread), "o", stand_in(RUNT_ONSET, FULL_ONSET))
    assert record["miss_ps"] == pytest.approx(miss, abs=bench.ONSET_RESOLUTION_PS / 2)
    assert (record["miss_ps"] > 2) == (miss > 2)


def test_swapped_onsets_fail():
    # 6 ps apart, so each is found within the 10 ps of widening and misses by 6 ps
    simulate = stand_in(40.0, 46.0)
    assert bench.judge_onset(onset("full", 40.0), "o", simulate)["miss_ps"] == pytest.approx(6.0, abs=0.125)
    assert bench.judge_onset(onset("runt", 46.0), "o", simulate)["miss_ps"] == pytest.approx(6.0, abs=0.125)

    # 20 ps apart, as on nand3_1: no change of type within 10 ps
    simulate = stand_in(RUNT_ONSET, FULL_ONSET)
    with pytest.raises(bench.BenchError, match="does not pass up to 10 ps past 38.9 ps"):
        bench.judge_onset(onset("full", RUNT_ONSET), "o", simulate)
    with pytest.raises(bench.BenchError, match="still passes 10 ps nearer the origin than 59.1 ps"):
        bench.judge_onset(onset("runt", FULL_ONSET), "o", simulate)


def test_runt_onset_of_a_pulse_that_is_full_at_once():
    # past 40.5 ps every pulse is full, which passes the output threshold as well
    record = bench.judge_onset(onset("runt", 40.0), "o", stand_in(40.0, 40.5))
    assert record["miss_ps"] == pytest.approx(0.0, abs=0.125)


def test_onset_probes_lie_on_the_triple_ray():
    calls = []
    record = bench.judge_onset(onset("runt", 42.0, (0.5, 1.0)), "o", stand_in(41.0, 60.0, calls))
    assert record["sim_spread_ps"] == pytest.approx(41.0, abs=0.125)
    assert calls[:2] == [pytest.approx([20.0, 40.0]), pytest.approx([22.0, 44.0])]
    assert all(second == pytest.approx(2 * first) for first, second in calls)


def test_onset_at_zero():
    calls = []
    record = bench.judge_onset(onset("runt", 0.0), "o", stand_in(-5.0, 20.0, calls))
    assert (record["sim_spread_ps"], record["miss_ps"]) == (0.0, 0.0)
    assert calls == [[0.0]]

    record = bench.judge_onset(onset("runt", 0.0), "o", stand_in(3.0, 20.0))
    assert record["miss_ps"] == pytest.approx(3.0, abs=0.125)
    with pytest.raises(bench.BenchError, match=re.escape("(runt onset): does not pass up to 10 ps past 0 ps")):
        bench.judge_onset(onset("runt", 0.0), "o", stand_in(10.5, 20.0))


def test_onset_near_the_origin_stops_there():
    calls = []
    record = bench.judge_onset(onset("runt", 5.0), "o", stand_in(-5.0, 20.0, calls))
    assert (record["sim_spread_ps"], record["miss_ps"]) == (0.0, 5.0)
    assert calls == [[3.0], [1.0], [0.0]]


def test_onset_bisected_from_an_uneven_bracket():
    # The stand-in fails at 0 and passes at 2.1 ps. The third halving leaves 0.2625 ps, just over
    # a quarter picosecond, so one more probe is taken before the middle of the bracket is returned.
    calls = []
    record = bench.judge_onset(onset("runt", 0.1), "o", stand_in(1.0, 60.0, calls))
    assert record["sim_spread_ps"] == pytest.approx(0.984375, abs=1e-9)
    assert [skew for skew, in calls] == pytest.approx([0.0, 2.1, 1.05, 0.525, 0.7875, 0.91875])


# the whole bench on stand-ins

def width_of(spread: float) -> float:
    return spread - 19.0


def fake_hazards(monkeypatch, delay=43.9, keys=None):
    """simulate_hazard and simulate_single in the bench's place, with the onsets of RUNT_ONSET and FULL_ONSET.

    Every deck name the bench hands out is appended to keys, if given.
    """
    classify = stand_in(RUNT_ONSET, FULL_ONSET)
    keys = [] if keys is None else keys

    def simulate_hazard(runner, setup, sweep, skews, key, label):
        keys.append(key)
        result = classify(skews)
        if result["sim_type"] == "full":
            result["sim_width_ps"] = width_of(max(bench.arrivals(skews)) - min(bench.arrivals(skews)))
        return result

    def simulate_single(runner, setup, point, key):
        keys.append(key)
        return delay

    monkeypatch.setattr(bench, "simulate_hazard", simulate_hazard)
    monkeypatch.setattr(bench, "simulate_single", simulate_single)


def run_main(paths, signoff_files, monkeypatch, capsys) -> tuple[int, dict, str, str]:
    for name, value in signoff_files.items():
        monkeypatch.setenv(name, value)
    code = bench.main(["--jobs", "1", *map(str, paths)])
    captured = capsys.readouterr()
    return code, dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)), captured.out, captured.err


def two_full_points(ratios) -> dict:
    data = pair_only()
    points = []
    for index, (spread, ratio) in enumerate(zip((70.0, 65.0), ratios)):
        width = width_of(spread)
        points.append({"id": f"{PAIR}/h{index}", "skews_ps": [spread], "type": "full",
                       "width_ps": width + ratio * max(0.05 * width, 2.0)})
    onsets = [onset("runt", RUNT_ONSET), onset("full", FULL_ONSET)]
    for number, record in enumerate(onsets):
        record["id"] = f"{PAIR}/o{number}"
    data["sweeps"][0].update(points=points, expected_points=2, onsets=onsets)
    return data


@pytest.mark.parametrize("ratios", [[0.3, 0.8], [0.8, 0.3]])
def test_width_worst_ratio_in_either_order(ratios, signoff_files, tmp_path, monkeypatch, capsys):
    fake_hazards(monkeypatch)
    path = write(tmp_path, two_full_points(ratios))
    code, printed, out, _ = run_main([path], signoff_files, monkeypatch, capsys)
    assert code == 0
    assert float(printed["hazard_width_worst_ratio"]) == pytest.approx(0.8)
    assert printed["hazard_full_judged"] == "2"
    record = json.loads((tmp_path / "hazards_judged.json").read_text())
    assert [point["ratio"] for point in record["points"]] == pytest.approx(ratios)
    assert "unseen_worst_ratio" not in printed


@pytest.mark.parametrize("shifts", [[0.5, 1.5], [1.5, 0.5]])
def test_onset_worst_miss_in_either_order(shifts, signoff_files, tmp_path, monkeypatch, capsys):
    fake_hazards(monkeypatch)
    data = pair_only()
    for record, truth, shift in zip(data["sweeps"][0]["onsets"], (RUNT_ONSET, FULL_ONSET), shifts):
        record.update(spread_ps=truth + shift, skews_ps=[truth + shift])
    code, printed, _, _ = run_main([write(tmp_path, data)], signoff_files, monkeypatch, capsys)
    assert code == 0
    assert float(printed["hazard_onset_worst_miss_ps"]) == pytest.approx(1.5, abs=0.125)
    misses = [entry["miss_ps"] for entry in json.loads((tmp_path / "hazards_judged.json").read_text())["onsets"]]
    assert misses == [pytest.approx(shift, abs=0.125) for shift in shifts]


def test_width_ratio_bound():
    # 5 % of the simulated width, or 2 ps
    assert bench.width_ratio(52.0, 50.0) == pytest.approx(0.8)
    assert bench.width_ratio(48.0, 50.0) == pytest.approx(0.8)
    assert bench.width_ratio(63.0, 60.0) == pytest.approx(1.0)
    assert bench.width_ratio(57.0, 60.0) == pytest.approx(1.0)
    assert bench.width_ratio(21.0, 20.0) == pytest.approx(0.5)
    assert bench.width_ratio(19.0, 20.0) == pytest.approx(0.5)


def test_figures_and_record_of_the_case(signoff_files, tmp_path, monkeypatch, capsys):
    fake_hazards(monkeypatch)
    path = write(tmp_path, pair_only())
    code, printed, out, _ = run_main([path], signoff_files, monkeypatch, capsys)
    assert code == 0
    assert printed == {"hazard_points": "5", "hazard_full_judged": "1", "hazard_unpredicted": "1",
                       "hazard_onsets": "2", "hazard_type_misses": "0", "hazard_width_worst_ratio": "0.0392",
                       "hazard_onset_worst_miss_ps": printed["hazard_onset_worst_miss_ps"]}
    assert float(printed["hazard_onset_worst_miss_ps"]) <= 0.2
    record = json.loads((tmp_path / "hazards_judged.json").read_text())
    assert record["sha256"] == hashlib.sha256(path.read_bytes()).hexdigest()
    assert (record["hazards"], record["corner"], record["cell"]) == (str(path), "typ_1p20V_25C", "sg13g2_nand3_1")
    assert [set(point) for point in record["points"]] == [
        {"id", "type", "width_ps", "sim_type", "extreme_v", "sim_width_ps", "ratio", "type_miss"}] * 5
    assert [set(entry) for entry in record["onsets"]] == [{"id", "kind", "spread_ps", "sim_spread_ps", "miss_ps"}] * 2
    assert [point["type"] for point in record["points"]] == ["none", "none", "runt", "full", None]
    assert [entry["spread_ps"] for entry in record["onsets"]] == [39.0, 59.2]
    # one table line for every point and onset
    for identifier in [*(f"{PAIR}/h{index}" for index in range(5)), f"{PAIR}/o0", f"{PAIR}/o1"]:
        assert re.search(rf"^sg13g2_nand3_1 {re.escape(identifier)} ", out, re.M)


def test_type_misses_counted(signoff_files, tmp_path, monkeypatch, capsys):
    fake_hazards(monkeypatch)
    data = pair_only()
    data["sweeps"][0]["points"][1]["type"] = "runt"
    data["sweeps"][0]["points"][2].update(type="full", width_ps=20.0)
    data["sweeps"][0]["points"][3].update(type="runt", width_ps=None)
    code, printed, _, _ = run_main([write(tmp_path, data)], signoff_files, monkeypatch, capsys)
    assert code == 0
    assert printed["hazard_type_misses"] == "3"
    # a full point simulated runt, or a runt simulated full, has no width to judge
    assert printed["hazard_full_judged"] == "0"
    points = json.loads((tmp_path / "hazards_judged.json").read_text())["points"]
    assert [point["type_miss"] for point in points] == [False, True, True, True, False]
    assert [point["ratio"] for point in points] == [None] * 5


def test_no_full_point_leaves_the_width_unprinted(signoff_files, tmp_path, monkeypatch, capsys):
    fake_hazards(monkeypatch)
    data = pair_only()
    data["sweeps"][0]["points"][3].update(skews_ps=[50.0], type="runt", width_ps=None)
    code, printed, _, _ = run_main([write(tmp_path, data)], signoff_files, monkeypatch, capsys)
    assert code == 0
    assert printed["hazard_type_misses"] == "0"
    assert printed["hazard_full_judged"] == "0"
    assert "hazard_width_worst_ratio" not in printed


def test_onset_beyond_reach_fails_the_bench(signoff_files, tmp_path, monkeypatch, capsys):
    fake_hazards(monkeypatch)
    data = changed(("sweeps", 0, "onsets", 1), {**onset("full", 45.0), "id": f"{PAIR}/o1"}, pair_only())
    code, printed, _, error = run_main([write(tmp_path, data)], signoff_files, monkeypatch, capsys)
    assert code == 1
    assert f"{PAIR}/o1 (full onset): does not pass up to 10 ps past 45 ps" in error
    assert not printed
    assert not (tmp_path / "hazards_judged.json").exists()


@pytest.mark.parametrize("delay, passes", [(27.9, False), (28.0, True), (59.8, True), (60.0, False)])
def test_hazard_kit_anchor_band(delay, passes, signoff_files, tmp_path, monkeypatch, capsys):
    # the kit's cell_fall of Y from A at 18.6 ps and 1 fF is 43.930 ps, its band 27.947 to 59.912 ps
    fake_hazards(monkeypatch, delay=delay)
    code, printed, out, error = run_main([write(tmp_path, pair_only())], signoff_files, monkeypatch, capsys)
    assert (code == 0) == passes
    assert ("d_c outside the kit band" in error) == (not passes)
    assert ("Ar_Bf_C1 18.6ps 1fF A alone (B=1,C=1)" in out + error)
    assert ("hazard_points" in printed) == passes


def test_merges_and_hazards_together(signoff_files, tmp_path, monkeypatch, capsys):
    fake_hazards(monkeypatch)

    def simulate_all(runner, setup, points, jobs):
        return [{"t_sim_ps": point.predicted_ps, "t_c_ps": point.predicted_ps - 57.0, "d_c_ps": 57.0,
                 **bench.figures(point.predicted_ps, point.predicted_ps, point.predicted_ps - 57.0, 57.0)}
                for point in points]

    monkeypatch.setattr(bench, "simulate_all", simulate_all)
    merges = json.loads(MERGES.read_text())
    merges["sweeps"] = merges["sweeps"][:1]
    paths = [write(tmp_path / "merge", merges, "predictions.json"), write(tmp_path / "hazard", pair_only())]
    code, printed, _, _ = run_main(paths, signoff_files, monkeypatch, capsys)
    assert code == 0
    assert {"unseen_worst_ratio", "hazard_points", "hazard_onset_worst_miss_ps"} <= set(printed)
    assert (tmp_path / "merge" / "unseen.json").exists()
    assert (tmp_path / "hazard" / "hazards_judged.json").exists()
    assert not (tmp_path / "merge" / "hazards_judged.json").exists()


def test_one_record_per_hazards_file(signoff_files, tmp_path, monkeypatch, capsys):
    fake_hazards(monkeypatch)
    triple = case()
    triple["sweeps"] = triple["sweeps"][1:]
    paths = [write(tmp_path / "pair", pair_only()), write(tmp_path / "triple", triple)]
    code, printed, _, _ = run_main(paths, signoff_files, monkeypatch, capsys)
    assert code == 0
    assert printed["hazard_points"] == "9"
    for path, data in zip(paths, (pair_only(), triple)):
        record = json.loads((path.parent / "hazards_judged.json").read_text())
        assert record["hazards"] == str(path)
        assert [point["id"] for point in record["points"]] == [point["id"] for point in data["sweeps"][0]["points"]]
        assert [entry["id"] for entry in record["onsets"]] == [entry["id"] for entry in data["sweeps"][0]["onsets"]]


def test_deck_names_distinct_over_sweeps(signoff_files, tmp_path, monkeypatch, capsys):
    # Each name becomes a deck and its log in a run folder, so a name used twice can overwrite
    # another run's files. The second sweep holds more points and onsets than the first, which
    # catches a count that runs backwards.
    keys = []
    fake_hazards(monkeypatch, keys=keys)
    data = case()
    pair = data["sweeps"][0]
    pair.update(points=pair["points"][:2], expected_points=2, onsets=pair["onsets"][:1])
    code, printed, _, _ = run_main([write(tmp_path, data)], signoff_files, monkeypatch, capsys)
    assert code == 0
    assert printed["hazard_points"] == "6"
    assert [key for key, count in Counter(keys).items() if count > 1] == []


# failed measures in ngspice's output

FAILED = "".join(f"echo 'Error: measure  {name}  when(WHEN) : out of interval'\n"
                 f"echo ' meas tran {name} when v(n_y)=0.6 fall=1 failed!'\n"
                 for name in ("t_away", "t_back", "t_again"))
VALUES = "".join(f"echo '{name} = {value}'\n" for name, value in (
    ("t_a", 1e-10), ("t_b", 7e-11), ("v_start", 1.2), ("v_stop", 1.2)))


def fake_ngspice(hazard_deck: str) -> str:
    # A alone takes 44 ps, inside the kit band
    return (f"if grep -q t_away \"$2\"; then\n{hazard_deck}else\n"
            "echo 't_in = 1e-10'\necho 't_out = 1.44e-10'\necho 'v_start = 1.2'\nfi\n")


def no_pulse_sweep() -> dict:
    data = pair_only()
    data["sweeps"][0].update(points=data["sweeps"][0]["points"][:1], expected_points=1, onsets=[])
    return data


@pytest.mark.parametrize("script, fails", [
    (VALUES + "echo 'v_extreme = 1.15'\n" + FAILED, None),
    (VALUES + FAILED + "echo 'Error: measure  v_extreme  : out of interval'\n", "v_extreme  : out of interval"),
    (VALUES + "echo 'v_extreme = 1.15'\n" + FAILED + "echo 'Error: no such vector n_q'\n", "no such vector"),
])
def test_only_the_crossings_may_fail(script, fails, signoff_files, tmp_path):
    path = write(tmp_path, no_pulse_sweep())
    completed, _ = run_bench([str(path)], signoff_files, tmp_path, ngspice_script=fake_ngspice(script))
    if fails is None:
        assert completed.returncode == 0, completed.stderr
        assert "hazard_points = 1" in completed.stdout
        assert "hazard_onset_worst_miss_ps" not in completed.stdout
    else:
        assert completed.returncode == 1
        assert fails in completed.stderr
        assert f"sg13g2_nand3_1 {PAIR}/h0" in completed.stderr


# one sweep in ngspice

def test_real_pair(tmp_path):
    files = make_signoff_files(tmp_path)
    path = write(tmp_path, pair_only())
    completed = subprocess.run([sys.executable, str(BENCH), "--jobs", "2", str(path)], cwd=ROOT,
                               env=dict(os.environ, **files), capture_output=True, text=True, timeout=600)
    assert completed.returncode == 0, completed.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.M))
    assert printed["hazard_type_misses"] == "0"
    assert float(printed["hazard_width_worst_ratio"]) < 0.5
    assert float(printed["hazard_onset_worst_miss_ps"]) <= 0.25
    onsets = {entry["id"]: entry["sim_spread_ps"]
              for entry in json.loads((tmp_path / "hazards_judged.json").read_text())["onsets"]}
    assert onsets[f"{PAIR}/o0"] == pytest.approx(RUNT_ONSET, abs=0.25)
    assert onsets[f"{PAIR}/o1"] == pytest.approx(FULL_ONSET, abs=0.25)
    assert re.search(r"^kit anchor sg13g2_nand3_1 Ar_Bf_C1 18.6ps 1fF A alone \(B=1,C=1\): d_c \S+ ps, "
                     r"kit cell_fall 43.930 ps", completed.stdout, re.M)


def test_tasks_after_a_failure_do_not_run():
    guarded = bench.stop_on_first_failure()
    ran = []

    def task(name, fails=False):
        ran.append(name)
        if fails:
            raise bench.BenchError(name)
        return name

    assert guarded(task, "first") == "first"
    with pytest.raises(bench.BenchError):
        guarded(task, "second", True)
    assert guarded(task, "third") is None
    assert ran == ["first", "second"]
