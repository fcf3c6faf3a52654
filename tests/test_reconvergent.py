"""Reconvergent merges: crossings on a stand-in output, compositions without the pin that has no arc, regions
and their boundaries."""

import pytest

from ugli import config, reconvergent
from ugli.hazard import Levels, Pulse
from ugli.logic import Event, events
from ugli.mis import Sweeper
from ugli.pool import Pool, SimulationError
from ugli.reconvergent import EARLY, LATE, MORE, THREE, Point, ReconvergentError, Region, boundary
from ugli.stage import CellView
from ugli.table import Condition
from ugli.worker import judge

CELL = "sg13g2_o21ai_1"
CONDITION = Condition(18.6, 1.0)
ESTIMATE = (100.0, 50.0)
SETTINGS = config.load()
STEP_PS = float(SETTINGS["hazard"]["onset_ps"])
DIP = Levels(1.2, 0.6, 0.24, 0.96, True)
MV = 1e-3


@pytest.fixture(scope="module")
def stage(kit, library, corner, tmp_path_factory):
    folder = tmp_path_factory.mktemp("reconvergent")
    with Pool(kit, jobs=1, cache_folder=None, run_folder=folder / "run") as pool:
        yield Sweeper(kit, library, corner, pool, SETTINGS["sweep"])


@pytest.fixture(scope="module")
def o21ai(stage):
    return stage.cell_view(CELL)


def event_named(view, name):
    return next(event for event in events(view.logic) if event.name == name)


# stand-in output

def corners(dip, top, second=None):
    """(ps, V) corners of an output that starts at 1.2 V and ends at 0: a pulse down to dip, back to top, and
    the final fall; second adds a pulse down to that level before the final fall."""
    found = [(0.0, 1.2), (40.0, 1.2), (70.0, dip), (150.0, top)]
    if second is not None:
        found += [(190.0, second), (230.0, top)]
    return found + [(280.0, top), (330.0, 0.0)]


def stand_in(view, points, rising):
    """The cell replaced by a PWL source on its output; the inputs drive nothing."""
    text = " ".join(f"{time:g}p {1.2 - level if rising else level:.6g}" for time, level in points)
    ports = " ".join(view.ports)
    netlist = f".subckt {view.logic.name} {ports}\nVstand Y VSS pwl({text})\n.ends\n"
    return CellView(view.name, view.logic, view.ports, netlist)


def crossing(points, index, level=0.6):
    """Time of the linear crossing of level between corners index and index + 1."""
    (t0, v0), (t1, v1) = points[index], points[index + 1]
    return t0 + (t1 - t0) * (v0 - level) / (v0 - v1)


# The fall is A1r_A2f_B1r with B1 at 51 ps, A2 at 76 ps and A1, the reference, at 251 ps. The rise is its
# mirror A1f_A2r_B1f, where A1 comes first at 51 ps and B1 last at 251 ps, so the same corners fall once
# after and once before the reference.
EDGES = {False: ("A1r_A2f_B1r", (-175.0, -200.0), 251.0), True: ("A1f_A2r_B1f", (25.0, 200.0), 51.0)}


def measured(stage, view, rising, points):
    name, skews, reference = EDGES[rising]
    event = event_named(view, name)
    found = reconvergent.measure(stage, stand_in(view, points, rising), event, CONDITION, [skews], ESTIMATE)
    return found[skews], reference


@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("dip, top, region", [
    (0.6 + MV, 1.2, LATE), (0.6 - MV, 1.2, THREE), (0.3, 0.6 - MV, EARLY), (0.3, 0.6 + MV, THREE),
])
def test_pulse_and_return_just_short_of_and_past_the_threshold(stage, o21ai, rising, dip, top, region):
    found, _ = measured(stage, o21ai, rising, corners(dip, top))
    assert found.region == region
    assert found.count == region.count
    expected = 1.2 - dip if rising else dip
    assert found.pulse.extreme == pytest.approx(expected, abs=0.2 * MV)
    assert found.back == pytest.approx(1.2 - top if rising else top, abs=0.2 * MV)
    assert found.pulse.kind == ("none" if region == LATE else "runt")


@pytest.mark.parametrize("rising", [False, True])
def test_first_and_last_crossing_of_three(stage, o21ai, rising):
    points = corners(0.3, 0.9)
    found, reference = measured(stage, o21ai, rising, points)
    assert found.count == 3
    assert found.first == pytest.approx(crossing(points, 1) - reference, abs=0.01)
    assert found.last == pytest.approx(crossing(points, 4) - reference, abs=0.01)
    assert found.pulse.width == pytest.approx(crossing(points, 2) - crossing(points, 1), abs=0.01)
    assert found.back == pytest.approx(0.3 if rising else 0.9, abs=0.2 * MV)
    # the return stays short of the near slew threshold, so the slew starts in the pulse
    assert found.slew_spans_pulse


@pytest.mark.parametrize("rising", [False, True])
def test_one_crossing_late_and_early(stage, o21ai, rising):
    late = corners(0.7, 1.2)
    found, reference = measured(stage, o21ai, rising, late)
    assert found.first == found.last == pytest.approx(crossing(late, 4) - reference, abs=0.01)
    assert found.slew == pytest.approx(0.6 * 50.0, abs=0.01)
    early = corners(0.1, 0.5)
    found, reference = measured(stage, o21ai, rising, early)
    assert found.first == found.last == pytest.approx(crossing(early, 1) - reference, abs=0.01)


def test_more_than_three_crossings_are_their_own_region(stage, o21ai):
    found, _ = measured(stage, o21ai, False, corners(0.4, 1.0, second=0.5))
    assert found.region == MORE and found.region.name == "more than three"


def test_output_that_never_reaches_its_final_value_fails(stage, o21ai):
    with pytest.raises(SimulationError, match="last failed"):
        measured(stage, o21ai, False, [(0.0, 1.2), (40.0, 1.2), (70.0, 0.7), (150.0, 1.2)])


# parsing

VALUES = dict(first=-141e-12, last=54e-12, slew=30e-12, cross1=110e-12, cross2=112e-12, cross3=305e-12, pulse=0.5,
              back=1.2, final=0.0)


@pytest.mark.parametrize("name", reconvergent.REQUIRED)
def test_missing_measure_fails(name):
    values = {key: value for key, value in VALUES.items() if key != name}
    with pytest.raises(ReconvergentError, match=f"no {name} measure"):
        reconvergent.point(DIP, values)


def test_garbled_measure_fails():
    lines = ["  Measurements for Transient Analysis", "f0_first = -1.41e-10", "f0_pulse = 0.5V", "",
             "time[length(time)-1] = 6.0e-10"]
    outcome = judge(lines, 600.0)
    assert outcome.values is None and "f0_pulse" in outcome.error


@pytest.mark.parametrize("change, message", [
    (dict(cross3=None), "do not fit"), (dict(final=0.3), "short of the far slew threshold"),
    (dict(last=-141e-12), "is not after the first"),
])
def test_pattern_that_cannot_be_fails(change, message):
    values = {**VALUES, **change}
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(ReconvergentError, match=message):
        reconvergent.point(DIP, values)


def test_three_crossings_from_values():
    found = reconvergent.point(DIP, VALUES)
    assert (found.first, found.last, found.count, found.region) == (pytest.approx(-141.0), pytest.approx(54.0),
                                                                    3, THREE)
    assert found.pulse.width == pytest.approx(2.0)


# compositions

def test_pin_that_cannot_reach_the_final_value_takes_no_part(o21ai):
    # Y falls, and A2 falling can only raise it
    event = event_named(o21ai, "A1r_A2f_B1r")
    arcs = reconvergent.baselines(o21ai.logic, event)
    assert [(arc.pin, arc.side) for arc in arcs] == [("A1", {"A2": 0, "B1": 1}), ("B1", {"A1": 1, "A2": 0})]
    with pytest.raises(ValueError, match="A2 has no arc"):
        Sweeper.baselines(None, o21ai.logic, event)


@pytest.mark.parametrize("s2, late, early", [(-20.0, "A1", "B1"), (30.0, "B1", "A1")])
@pytest.mark.parametrize("s1", [-500.0, 500.0])
def test_compositions_over_the_pins_that_take_part(o21ai, s1, s2, late, early):
    # A1 takes 40 ps and B1 30 ps; A2 would take 35 ps and arrives first or last by far
    event = event_named(o21ai, "A1r_A2f_B1r")
    arcs = reconvergent.baselines(o21ai.logic, event)
    delays = [{"A1": 40.0, "A2": 35.0, "B1": 30.0}[arc.pin] for arc in arcs]
    t_late, t_early, late_pin, early_pin = reconvergent.compositions(event, arcs, delays, (s1, s2))
    totals = {"A1": 40.0, "B1": s2 + 30.0}
    assert (late_pin, early_pin) == (late, early)
    assert (t_late, t_early) == (totals[late], totals[early])


def test_first_crossing_against_early_and_last_against_late(o21ai):
    event = event_named(o21ai, "A1r_A2f_B1r")
    arcs = reconvergent.baselines(o21ai.logic, event)
    found = reconvergent.point(DIP, VALUES)
    errors = reconvergent.errors(found, event, arcs, [40.0, 30.0], (-175.0, -200.0))
    # t_late is A1 at 40 ps, t_early B1 at -170 ps
    assert errors["slow"] == pytest.approx(54.0 - 40.0)
    assert errors["fast"] == pytest.approx(-141.0 + 170.0)


# regions and boundaries

def test_regions_by_name():
    assert str(LATE) == "one late" and str(EARLY) == "one early" and str(THREE) == "three"
    assert Region(1, "late") == LATE != EARLY
    assert reconvergent.separator(LATE, THREE) == reconvergent.separator(EARLY, LATE) == "pulse"
    assert reconvergent.separator(EARLY, THREE) == "back"
    assert reconvergent.separator(THREE, MORE) is None


def closed_form(onset, slope=0.02, more_beyond=None):
    """Points along s1 whose pulse passes 0.6 V at s1 = onset, going deeper as s1 grows."""
    calls = []

    def simulate(skews):
        calls.append(skews)
        extreme = 0.6 - slope * (skews[0] - onset)
        region = THREE if extreme < 0.6 else LATE
        if more_beyond is not None and skews[0] > more_beyond:
            region = MORE
        kind = "runt" if extreme < 0.6 else "none"
        return Point(0.0, 0.0, 30.0, region.count, Pulse(kind, extreme, 1.2 - extreme), 1.2, region, False)
    return simulate, calls


@pytest.mark.parametrize("onset", [-174.6, -172.3, -170.4])
def test_boundary_between_points_five_ps_apart(onset):
    simulate, calls = closed_form(onset)
    found = boundary(simulate, (-175.0, -200.0), (-170.0, -200.0), DIP, STEP_PS)
    assert found.resolved and found.regions == (LATE, THREE)
    assert found.near[0] <= onset < found.far[0]
    assert found.far[0] - found.near[0] <= STEP_PS
    assert found.at[0] == pytest.approx(onset, abs=1e-6)
    assert found.simulations == len(calls) <= 4


def test_boundary_from_the_other_side():
    simulate, _ = closed_form(-172.3)
    found = boundary(simulate, (-170.0, -200.0), (-175.0, -200.0), DIP, STEP_PS)
    assert found.resolved and found.regions == (THREE, LATE)
    assert found.far[0] <= -172.3 < found.near[0]


def test_boundary_beside_a_region_without_a_separating_extreme_is_bisected():
    simulate, _ = closed_form(-100.0, more_beyond=-172.3)
    found = boundary(simulate, (-175.0, -200.0), (-170.0, -200.0), DIP, STEP_PS)
    assert found.resolved and found.regions == (LATE, MORE)
    assert found.near[0] <= -172.3 < found.far[0] and found.far[0] - found.near[0] <= STEP_PS


def test_boundary_at_its_limit_is_unresolved():
    simulate, calls = closed_form(-172.3, slope=0.5)
    found = boundary(simulate, (-175.0, -200.0), (-170.0, -200.0), DIP, 0.01, limit=3)
    assert not found.resolved and found.at is None
    assert found.simulations == len(calls) == 3


def test_o21ai_boundary_between_the_points_of_the_review(stage, o21ai):
    # B1 rising at 0 and A1 at 200 ps: A2 falling at 25 ps gives one crossing, at 30 ps three
    event = event_named(o21ai, "A1r_A2f_B1r")
    estimate = stage.estimate(o21ai.logic, reconvergent.baselines(o21ai.logic, event), CONDITION, "fall")
    band = reconvergent.levels(stage, event)

    def simulate(skews):
        return reconvergent.measure(stage, o21ai, event, CONDITION, [skews], estimate)[skews]

    found = boundary(simulate, (-175.0, -200.0), (-170.0, -200.0), band, STEP_PS, limit=8)
    assert found.resolved and found.regions == (LATE, THREE)
    assert found.far[0] - found.near[0] <= STEP_PS
    assert simulate(found.near).region == LATE and simulate(found.far).region == THREE
