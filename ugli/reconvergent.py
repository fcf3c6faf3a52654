"""Reconvergent merges: crossings of one skew point, their compositions, regions and the boundaries between them.

A reconvergent merge flips its output more than once in some arrival order, so one point
has a first and a last crossing towards the final value, and an intermediate pulse between
them. Where that pulse stops reaching the output threshold the crossing times jump, so the
skew plane falls into regions by crossing pattern, and we find their boundaries like hazard
onsets, by interpolating the pulse's extreme to the threshold.
"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from typing import Callable

from .hazard import Levels, Pulse
from .logic import CellLogic, Event
from .mis import baseline_side
from .pool import Setting
from .stage import T0_PS, CellView, Stage
from .table import Baseline, Condition

# simulations one boundary search may take, its ends included
BOUNDARY_LIMIT = 24


class ReconvergentError(Exception):
    pass


def levels(stage: Stage, event: Event) -> Levels:
    """Levels of the intermediate pulse, whose first edge goes towards the final value."""
    vdd, thresholds = stage.corner.vdd, stage.thresholds
    if event.output_start:
        return Levels(vdd, vdd * thresholds.output_fall, vdd * thresholds.lower_fall, vdd * thresholds.upper_fall, True)
    return Levels(0.0, vdd * thresholds.output_rise, vdd * thresholds.upper_rise, vdd * thresholds.lower_rise, False)


# regions

@dataclass(frozen=True)
class Region:
    """A crossing pattern: one crossing, three, or more.

    One crossing is early where the pulse passed the output threshold and the output never came
    back, and late where the pulse stayed short of it. count is 1, 3 or 5, and 5 stands for five
    or more. Two regions are the same when their names are.
    """

    count: int
    side: str | None = None

    @property
    def name(self) -> str:
        if self.count == 1:
            return f"one {self.side}"
        if self.count == 3:
            return "three"
        return "more than three"

    def __str__(self) -> str:
        return self.name


LATE = Region(1, "late")
THREE = Region(3)
EARLY = Region(1, "early")
MORE = Region(5)


def separator(first: Region, second: Region) -> str | None:
    """The extreme that passes the output threshold where these regions meet, or None where none does."""
    pair = {first, second}
    if pair in ({LATE, THREE}, {LATE, EARLY}):
        return "pulse"
    if pair == {THREE, EARLY}:
        return "back"
    return None


# one point

@dataclass(frozen=True)
class Point:
    """One measured skew point, with times in ps from the first pin's input crossing and levels in volts.

    pulse is the excursion towards the final value before the last arrival, typed like a
    hazard's, and back the extreme towards the start after the middle arrival. Where the pulse
    passed the near slew threshold and the output never came back past it, the slew's trigger
    lies in the pulse and the slew spans the whole excursion.
    """

    first: float
    last: float
    slew: float
    count: int
    pulse: Pulse
    back: float
    region: Region
    slew_spans_pulse: bool

    def extreme(self, quantity: str) -> float:
        return self.pulse.extreme if quantity == "pulse" else self.back


REQUIRED = ("first", "last", "slew", "cross1", "pulse", "back", "final")


def point(levels: Levels, values: dict[str, float]) -> Point:
    """A fixture's values as a point. A missing measure, or a crossing pattern that cannot be, is an error."""
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ReconvergentError(f"no {', '.join(missing)} measure")
    final = values["final"]
    if not levels.passes(final, levels.far):
        raise ReconvergentError(f"the output is at {final:.4g} V at the stop time, short of the far slew threshold "
                                f"{levels.far:.4g} V")

    crossed = [name for name in ("cross2", "cross3", "cross4") if name in values]
    if crossed not in ([], ["cross2", "cross3"], ["cross2", "cross3", "cross4"]):
        raise ReconvergentError(f"crossing measures {crossed} do not fit an output that ends past its threshold")
    count = {0: 1, 2: 3, 3: 5}[len(crossed)]

    first, last = values["first"] * 1e12, values["last"] * 1e12
    if count == 1 and abs(last - first) > 1e-3:
        raise ReconvergentError(f"one crossing, but the first is at {first:.6g} ps and the last at {last:.6g} ps")
    if count > 1 and not last > first:
        raise ReconvergentError(f"{count} crossings, but the last ({last:.6g} ps) is not after the first "
                                f"({first:.6g} ps)")

    extreme = values["pulse"]
    kind = levels.kind(extreme)
    width = (values["cross2"] - values["cross1"]) * 1e12 if count > 1 else None
    pulse = Pulse(kind, extreme, abs(extreme - levels.start), width)

    if count == 1:
        region = EARLY if kind != "none" else LATE
    else:
        region = THREE if count == 3 else MORE
    spans = levels.passes(extreme, levels.near) and not levels.returned(values["back"])
    return Point(first, last, values["slew"] * 1e12, count, pulse, values["back"], region, spans)


# compositions

def moves_to_final(logic: CellLogic, event: Event, pin: str) -> bool:
    """Whether the pin's edge moves the output to its final value under some state of the other inputs."""
    start, end = event.start_values()[pin], event.end_values()[pin]
    others = [name for name in logic.inputs if name != pin]
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if logic({**state, pin: start}) != logic({**state, pin: end}) == event.output_end:
            return True
    return False


def baselines(logic: CellLogic, event: Event) -> list[Baseline]:
    """The SIS arcs of the switching pins that can move the output to its final value, at the side
    state each sees as in Sweeper.baselines; a pin whose edge never can takes no part."""
    found = []
    for index, pin in enumerate(event.pins):
        if not moves_to_final(logic, event, pin):
            continue
        side = baseline_side(logic, event, pin)
        if side is None:
            raise ValueError(f"{event.cell} {event.name}: {pin} moves the output to its final value only in a "
                             f"state the event never holds")
        found.append(Baseline(pin, side, event.edges[index]))
    return found


def compositions(event: Event, arcs: list[Baseline], delays: list[float],
                 skews: tuple[float, ...]) -> tuple[float, float, str, str]:
    """t_late, t_early and the pin each takes, over the pins that take part. The first pin arrives at 0."""
    arrivals = dict(zip(event.pins, (0.0, *skews)))
    totals = [arrivals[arc.pin] + delay for arc, delay in zip(arcs, delays)]
    late = max(range(len(totals)), key=lambda k: totals[k])
    early = min(range(len(totals)), key=lambda k: totals[k])
    return totals[late], totals[early], arcs[late].pin, arcs[early].pin


def errors(found: Point, event: Event, arcs: list[Baseline], delays: list[float],
           skews: tuple[float, ...]) -> dict:
    """The last crossing against STA late and the first against STA early."""
    t_late, t_early, late_pin, early_pin = compositions(event, arcs, delays, skews)
    return dict(slow=found.last - t_late, fast=found.first - t_early, late_pin=late_pin, early_pin=early_pin)


# simulating

def stimulus(stage: Stage, skews: tuple[float, ...], slew: float) -> list[float]:
    """Each pin's 50 % crossing, every ramp starting after T0, as the merge sweep places them."""
    arrivals = [0.0, *skews]
    ramp = max(stage.thresholds.ramp_ps(slew, "rise"), stage.thresholds.ramp_ps(slew, "fall"))
    first = T0_PS + ramp - min(arrivals)
    return [first + arrival for arrival in arrivals]


def measure(stage: Stage, view: CellView, event: Event, condition: Condition, requests: list[tuple[float, ...]],
            estimate) -> dict[tuple[float, ...], Point]:
    """Every requested skew point as its own fixture. A failed fixture is an error that names it."""
    fixtures = [stage.reconvergent_fixture(view, event, condition, skews, stimulus(stage, skews, condition.slew),
                                           estimate, skews) for skews in requests]
    found = {}
    band = levels(stage, event)
    for result in stage.pool.run(fixtures, Setting.of(stage.corner, view.cells)):
        values = result.require()
        try:
            found[result.fixture.tag] = point(band, values)
        except ReconvergentError as error:
            raise ReconvergentError(f"{result.fixture.label}: {error} (deck {result.key[:16]})") from None
    return found


# boundaries

@dataclass
class Boundary:
    """Where the region of start ends along the segment to end.

    near lies in start's region and far in another, at most the tolerance apart when the
    search is resolved; at is the separating extreme read linearly between them, or their
    midpoint where no extreme separates the two regions. An unresolved search has no at.
    """

    start: tuple[float, ...]
    end: tuple[float, ...]
    near: tuple[float, ...]
    far: tuple[float, ...]
    regions: tuple[Region, Region]
    resolved: bool
    simulations: int
    at: tuple[float, ...] | None = None


def boundary(simulate: Callable[[tuple[float, ...]], Point], start: tuple[float, ...], end: tuple[float, ...],
             band: Levels, step_ps: float, known: dict | None = None, limit: int = BOUNDARY_LIMIT) -> Boundary:
    """The boundary of start's region nearest start on the straight segment to end, to step_ps.

    Each point is placed where the extreme that separates the bracket's two regions, read
    between the bracket's ends, meets the output threshold (regula falsi with the Illinois
    step), and kept half a step inside both ends. Where a point's extreme lies outside those of
    the ends, the extreme is not monotone there, and from then on the bracket is halved, as it
    is where no extreme separates the regions. Points in a third region become the far end.
    """
    if limit < 2:
        raise ValueError(f"a boundary search needs its two ends, but its limit is {limit} simulations")
    known = dict(known or {})
    simulations = 0
    length = math.dist(start, end)

    def along(distance: float) -> tuple[float, ...]:
        return tuple(round(a + (b - a) * distance / length, 6) + 0.0 for a, b in zip(start, end))

    def measured(distance: float) -> Point:
        nonlocal simulations
        skews = along(distance)
        if skews not in known:
            if simulations >= limit:
                raise _Limit
            known[skews] = simulate(skews)
            simulations += 1
        return known[skews]

    near, far = 0.0, length
    near_point, far_point = measured(near), measured(far)
    home = near_point.region
    if far_point.region == home:
        raise ValueError(f"{start} and {end} both lie in region {home}")
    kept, bisecting, quantity = [0, 0], False, separator(home, far_point.region)

    def straddles() -> bool:
        return quantity is not None and (band.passes(near_point.extreme(quantity), band.output)
                                         != band.passes(far_point.extreme(quantity), band.output))

    while far - near > step_ps:
        if bisecting or not straddles():
            distance = (near + far) / 2
        else:
            # an end kept a second step in a row counts half, and half again each further step
            low = (near_point.extreme(quantity) - band.output) * 0.5 ** max(kept[0] - 1, 0)
            high = (far_point.extreme(quantity) - band.output) * 0.5 ** max(kept[1] - 1, 0)
            distance = near + (far - near) * low / (low - high)
        distance = min(max(distance, near + step_ps / 2), far - step_ps / 2)
        try:
            found = measured(distance)
        except _Limit:
            return Boundary(start, end, along(near), along(far), (home, far_point.region), False, simulations)

        if straddles():
            ends = (near_point.extreme(quantity), far_point.extreme(quantity))
            if not min(ends) <= found.extreme(quantity) <= max(ends):
                bisecting = True
        if found.region == home:
            near, near_point = distance, found
            kept = [0, kept[1] + 1]
        else:
            if found.region != far_point.region:
                quantity, kept = separator(home, found.region), [0, 0]
            far, far_point = distance, found
            kept = [kept[0] + 1, 0]

    if straddles():
        inside, passing = near_point.extreme(quantity), far_point.extreme(quantity)
        crossing = near + (far - near) * (inside - band.output) / (inside - passing)
    else:
        crossing = (near + far) / 2
    return Boundary(start, end, along(near), along(far), (home, far_point.region), True, simulations,
                    along(crossing))


class _Limit(Exception):
    """The search has used its simulations."""
