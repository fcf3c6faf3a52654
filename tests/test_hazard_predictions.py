"""What the hazard sweeps give the bench, and what they read back from it."""

import dataclasses
import json

import pytest

from ugli import config, glitch, unseen
from ugli.cli import hazard_misses
from ugli.hazard import HazardSweeper, Pulse, point_on, search, spread
from ugli.kit import open_kit
from ugli.liberty_read import KitLibrary
from ugli.table import Condition
from ugli.logic import events

from test_hazard import DIP, SETTINGS, ramp_depth, stand_in, sweep_for

UNSEEN = config.load()["unseen"]


def searched_pair(onset=36.0, seed_settings=UNSEEN, slope=0.1, range_ps=77.0):
    sweep = sweep_for(1, range_ps=range_ps)
    unseen.assign_hazards([sweep], seed_settings)
    search([sweep], SETTINGS, stand_in(lambda skews: ramp_depth(onset, slope)(skews[0])))
    unseen.predict_hazards([sweep], 1.0, lambda sweep: 31.0)
    return sweep


def test_draw_is_fixed_by_seed_and_label():
    first, again = sweep_for(1), sweep_for(1)
    unseen.assign_hazards([first, again], UNSEEN)
    assert first.unseen_draw == again.unseen_draw and len(first.unseen_draw) == 6
    other = sweep_for(1)
    unseen.assign_hazards([other], {**UNSEEN, "seed": 2})
    assert other.unseen_draw != first.unseen_draw
    triple = sweep_for(2)
    unseen.assign_hazards([triple], UNSEEN)
    assert sum(1 for drawn in triple.unseen_draw if drawn[0] != "below") == 12


def test_seed_does_not_change_the_simulated_points():
    one = searched_pair()
    two = searched_pair(seed_settings={**UNSEEN, "seed": 7})
    assert sorted(one.points) == sorted(two.points)
    # only the claims of no pulse up to the range end sit on a simulated point
    drawn = {tuple(row["skews_ps"]) for row in one.predicted if "/e" not in row["id"]}
    assert drawn and not drawn & set(one.points)


def test_points_lie_on_the_pulsing_side_or_near_an_onset():
    sweep = searched_pair()
    onsets = [row["spread_ps"] for row in sweep.onsets_listed]
    assert [row["kind"] for row in sweep.onsets_listed] == ["runt", "full"]
    for row in sweep.predicted:
        skew = row["skews_ps"][0]
        if row["id"].endswith("/e1"):
            # the side without pulses is claimed clear to its range end
            assert skew == -sweep.range_ps and row["type"] == "none"
            continue
        assert skew > 0
        assert all(abs(skew - onset) >= 2.0 - 1e-6 for onset in onsets if abs(skew - onset) < 31.0)


def test_prediction_inside_a_final_interval_is_none_and_width_is_linear():
    sweep = sweep_for(1)
    search([sweep], SETTINGS, stand_in(lambda skews: ramp_depth(36.0)(skews[0])))
    ray = sweep.rays[0]
    runt = sweep.onset(ray, "runt", 1.0)
    assert unseen.ray_prediction(sweep, ray, (runt.at + runt.before) / 2) == (None, None)
    assert unseen.ray_prediction(sweep, ray, runt.before - 0.1)[0] == "none"
    # width is 10 + 20 x depth, and depth is 1.3 past s = 43: flat between full points
    kind, width = unseen.ray_prediction(sweep, ray, 60.3)
    assert kind == "full" and width == pytest.approx(36.0)


def test_below_least_points_of_a_triple():
    sweep = sweep_for(2)
    unseen.assign_hazards([sweep], UNSEEN)
    search([sweep], SETTINGS, stand_in(lambda skews: min(max(0.6 + 0.1 * (min(skews) - 22.0), 0.0), 1.3)))
    unseen.predict_hazards([sweep], 1.0, lambda sweep: 31.0)
    below = [row for row in sweep.predicted if "/b" in row["id"]]
    assert len(below) == 4
    least = min(row["spread_ps"] for row in sweep.onsets_listed if row["kind"] == "runt")
    for row in below:
        assert row["type"] == "none"
        assert spread(tuple(row["skews_ps"])) == pytest.approx(least - 2.0, abs=1e-5)
    assert len([row for row in sweep.predicted if "/e" in row["id"]]) == 4


def record(sweep, change=None):
    rows = [{"id": row["id"], "type": row["type"], "width_ps": row["width_ps"], "sim_type": row["type"] or "none",
             "type_miss": False, "ratio": 0.1 if row["type"] == "full" else None} for row in sweep.predicted]
    onsets = [{"id": row["id"], "kind": row["kind"], "spread_ps": row["spread_ps"], "miss_ps": 0.3}
              for row in sweep.onsets_listed]
    content = {"format": 1, "points": rows, "onsets": onsets}
    if change:
        change(content)
    return content


def test_judged_read_back(tmp_path):
    sweep = searched_pair()
    (tmp_path / "hazards_judged.json").write_text(json.dumps(record(sweep)))
    assert unseen.judged_hazards(tmp_path, [sweep]) == {sweep: (0, pytest.approx(0.1), pytest.approx(0.3))}


@pytest.mark.parametrize("change", [
    lambda content: content["points"].pop(),
    lambda content: content["onsets"][0].update(spread_ps=content["onsets"][0]["spread_ps"] + 0.01),
    lambda content: content["points"][0].update(type="runt" if content["points"][0]["type"] != "runt" else "full"),
])
def test_judged_record_of_other_predictions_is_not_judged(tmp_path, change):
    sweep = searched_pair()
    (tmp_path / "hazards_judged.json").write_text(json.dumps(record(sweep, change)))
    assert unseen.judged_hazards(tmp_path, [sweep]) == {}


def test_garbled_judged_record_fails(tmp_path):
    sweep = searched_pair()
    (tmp_path / "hazards_judged.json").write_text('{"points": [{"id": 3}]')
    with pytest.raises(unseen.JudgedError):
        unseen.judged_hazards(tmp_path, [sweep])


@pytest.mark.parametrize("judged, wrong", [
    ((0, 1.0, 2.0), []),
    ((0, 1.01, 2.0), ["width ratio 1.01"]),
    ((0, None, 2.01), ["onset miss 2.01 ps"]),
    ((1, 0.5, 0.5), ["1 type misses"]),
])
def test_hazard_misses_just_past_each_limit(judged, wrong):
    found = hazard_misses({"sweep": judged})
    assert [text for _, text in found] == [", ".join(wrong)] if wrong else found == []


def test_levels_follow_the_liberty_thresholds():
    settings = config.load()
    corner = config.corner(settings)
    kit = open_kit(settings["kit"])
    library = KitLibrary(kit.liberty(corner.liberty))
    event = next(e for e in events(HazardSweeper(kit, library, corner, None, settings["hazard"])
                                   .cell_view("sg13g2_nand3_1").logic) if e.name == "Ar_Bf_C1")
    sweeper = HazardSweeper(kit, library, corner, None, settings["hazard"])
    levels = sweeper.levels(event)
    assert (levels.output, levels.far, levels.near) == pytest.approx((0.6, 0.24, 0.96))
    sweeper.thresholds = dataclasses.replace(library.thresholds, output_fall=0.4, lower_fall=0.1)
    moved = sweeper.levels(event)
    assert levels.kind(0.5) == "runt" and moved.kind(0.5) == "none"
    assert levels.kind(0.2) == "full" and moved.kind(0.2) == "runt"


def test_dip_point_keys_match_the_ray():
    assert point_on((1.0, 0.25), 10.0) == (10.0, 2.5)
    assert Pulse("runt", 0.5, 0.7, 4.0).passes("runt") and not Pulse("runt", 0.5, 0.7, 4.0).passes("full")
    assert DIP.returned(0.97) and not DIP.returned(0.95)


def test_onset_shared_by_two_sectors_is_listed_once():
    # pulses only where B and C arrive together: both A-first sectors have their least on the diagonal
    sweep = sweep_for(2)
    unseen.assign_hazards([sweep], UNSEEN)
    search([sweep], SETTINGS, stand_in(lambda skews: 1.0 if skews[0] == skews[1] and skews[0] > 22.0 else 0.0))
    unseen.predict_hazards([sweep], 1.0, lambda sweep: 31.0)
    shared = [side.runt.ray.position for side in glitch.sides(sweep, 1.0)]
    assert shared == [1.0, 1.0]
    assert [(row["kind"], row["direction"]) for row in sweep.onsets_listed] == [("runt", [1.0, 1.0]),
                                                                              ("full", [1.0, 1.0])]


def test_near_seeds_lie_two_ps_to_a_ramp_from_their_onset():
    # runts from 36 ps and full pulses from 72 ps, more than a 31 ps ramp apart
    sweep = searched_pair(seed_settings={**UNSEEN, "pair_points": 200}, slope=0.01, range_ps=150.0)
    onsets = [row["spread_ps"] for row in sweep.onsets_listed]
    near = [row for row in sweep.predicted if row["id"].startswith(f"{sweep.event.name}/") and "/h" in row["id"]
            and int(row["id"].rsplit("/h", 1)[1]) >= 100]
    assert len(near) == 100
    for row in near:
        assert any(2.0 - 1e-6 <= abs(row["skews_ps"][0] - onset) <= 31.0 + 1e-6 for onset in onsets)


def test_hazard_range_holds_the_output_transition():
    # largest kit delay and transition of A and B over both edges at 18.6 ps and 300 fF, and two 31 ps ramps
    settings = config.load()
    corner = config.corner(settings)
    kit = open_kit(settings["kit"])
    library = KitLibrary(kit.liberty(corner.liberty))
    sweeper = HazardSweeper(kit, library, corner, None, settings["hazard"])
    view = sweeper.cell_view("sg13g2_nand3_1")
    event = next(e for e in events(view.logic) if e.name == "Ar_Bf_C1")
    sweep, = sweeper.plan(view, [event], [Condition(18.6, 300.0)])
    arcs = [library.default_arc("sg13g2_nand3_1", "Y", pin) for pin in "AB"]
    delays = [arc.tables[f"cell_{edge}"].lookup(18.6, 300.0) for arc in arcs for edge in ("rise", "fall")]
    transitions = [arc.tables[f"{edge}_transition"].lookup(18.6, 300.0) for arc in arcs for edge in ("rise", "fall")]
    assert sweep.range_ps == pytest.approx(max(delays) + max(transitions) + 2 * 31.0, abs=0.01)
    assert 4290.0 < sweep.range_ps < 4300.0
