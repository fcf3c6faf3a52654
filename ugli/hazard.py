"""Hazard sweeps: typed pulses over skew, onsets along rays, and the least onset of each triple sector."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

from .logic import CellLogic, Event
from .pool import Fixture, Setting
from .stage import T0_PS, CellView, Stage, connections, side_roles, time_step
from .table import Condition

KINDS = ("none", "runt", "full")
PREDICATES = ("runt", "full")

# corners of the unit-spread hexagon of a triple, where two arrivals coincide: B = C beside A ... as (s1, s2)
CORNERS = ((1.0, 0.0), (1.0, 1.0), (0.0, 1.0), (-1.0, 0.0), (-1.0, -1.0), (0.0, -1.0))


class HazardError(Exception):
    pass


@dataclass(frozen=True)
class Levels:
    """The pulse's levels in volts: a dip from vdd or a bump from 0."""

    start: float
    output: float
    far: float
    near: float
    dip: bool

    def passes(self, value: float, level: float) -> bool:
        return value < level if self.dip else value > level

    def kind(self, extreme: float) -> str:
        if self.passes(extreme, self.far):
            return "full"
        if self.passes(extreme, self.output):
            return "runt"
        return "none"

    def level(self, predicate: str) -> float:
        """The threshold whose passing makes the predicate true."""
        return self.far if predicate == "full" else self.output

    def returned(self, final: float) -> bool:
        """Back past the near slew threshold on the start side."""
        return final > self.near if self.dip else final < self.near


@dataclass(frozen=True)
class Pulse:
    kind: str
    extreme: float
    depth: float
    width: float | None = None

    def passes(self, predicate: str) -> bool:
        return self.kind == "full" or (predicate == "runt" and self.kind == "runt")


def pulse(levels: Levels, values: dict[str, float]) -> Pulse:
    """One fixture's typed result; a crossing missing where the type needs it is an error, never a zero."""
    extreme = values["extreme"]
    if "final" not in values:
        raise HazardError("no output value at the stop time")
    if not levels.returned(values["final"]):
        raise HazardError(f"the output is at {values['final']:.4g} V at the stop time, short of the near "
                          f"slew threshold {levels.near:.4g} V")
    kind = levels.kind(extreme)
    depth = abs(extreme - levels.start)
    if kind == "none":
        return Pulse(kind, extreme, depth)
    if "again" in values:
        raise HazardError("the output crosses its threshold away from the start level twice")
    missing = [name for name in ("away", "back") if name not in values]
    if missing:
        raise HazardError(f"a {kind} pulse (extreme {extreme:.4g} V) has no {' or '.join(missing)} crossing")
    width = (values["back"] - values["away"]) * 1e12
    if not width > 0:
        raise HazardError(f"the pulse crosses back {-width:.3g} ps before it crosses away")
    return Pulse(kind, extreme, depth, width)


# rays

def direction(event_dimension: int, position: float) -> tuple[float, ...]:
    """Skews per ps of arrival spread: a pair's sides are positions 0 (s > 0) and 1 (s < 0);
    a triple's position u runs round the hexagon, corner k at u = k."""
    if event_dimension == 1:
        return (1.0,) if position == 0 else (-1.0,)
    k = int(math.floor(position)) % 6
    share = position - math.floor(position)
    (a1, a2), (b1, b2) = CORNERS[k], CORNERS[(k + 1) % 6]
    return (a1 + share * (b1 - a1), a2 + share * (b2 - a2))


def spread(skews: tuple[float, ...]) -> float:
    arrivals = (0.0, *skews)
    return max(arrivals) - min(arrivals)


def sector_name(pins: tuple[str, ...], position: float, dimension: int) -> str:
    """A pair's side by the pin that arrives first, a triple's sector by its arrival order."""
    if dimension == 1:
        return f"{pins[0]} first" if position == 0 else f"{pins[1]} first"
    middle = direction(2, math.floor(position) + 0.5)
    arrivals = (0.0, *middle)
    return "<".join(pins[k] for k in sorted(range(3), key=lambda k: arrivals[k]))


def point_on(ray_direction: tuple[float, ...], distance: float) -> tuple[float, ...]:
    return tuple(round(value * distance, 6) + 0.0 for value in ray_direction)


@dataclass
class Ray:
    position: float
    direction: tuple[float, ...]
    start: bool  # a start ray has the whole grid, an added one only its search points
    distances: list[float] = field(default_factory=list)
    searching: tuple[str, ...] = PREDICATES
    reach: dict = field(default_factory=dict)
    placed: dict = field(default_factory=dict)  # (predicate, distance) -> Placed


@dataclass(frozen=True)
class Placed:
    """A point put inside the bracket (near, far) of a change of type, and how it was found."""

    near: float
    far: float
    kept: tuple[int, int]  # steps in a row that near and far had stayed ends of the bracket
    bisected: bool


@dataclass
class Onset:
    """The boundary nearest simultaneous arrival of one predicate along one ray.

    at is the passing end of the final interval (0 where the origin passes), before the
    other end; None where no point of the ray passes within the range.
    """

    predicate: str
    ray: Ray
    at: float | None
    before: float | None
    resolved: bool

    @property
    def near(self) -> float | None:
        """The distance the glitch flag judges: the near end of the interval."""
        if self.at is None:
            return None
        return self.at if self.before is None else self.before

    @property
    def skews(self) -> tuple[float, ...]:
        return point_on(self.ray.direction, self.at)


@dataclass(eq=False)
class HazardSweep:
    event: Event
    condition: Condition
    levels: Levels
    range_ps: float = 0.0
    points: dict = field(default_factory=dict)  # skews -> Pulse
    failed: dict = field(default_factory=dict)  # skews -> reason
    rays: list = field(default_factory=list)
    rounds: int = 0
    width_rounds: int = 0
    capped: bool = False
    no_pulse: bool = False
    checked: set = field(default_factory=set)  # width intervals (position, near, far) judged already
    width_misses: dict = field(default_factory=dict)
    width_pending: list = field(default_factory=list)
    searches: dict = field(default_factory=dict)  # (sector, predicate) -> rays placed by fits so far
    fitted: dict = field(default_factory=dict)  # (sector, predicate) -> (position, onset) of the fit to confirm
    settled: set = field(default_factory=set)  # (sector, predicate) whose least is found
    least_open: dict = field(default_factory=dict)  # (sector, predicate) -> ray spacing left when the fits ran out
    unseen_draw: list = field(default_factory=list)
    predicted: list = field(default_factory=list)
    onsets_listed: list = field(default_factory=list)

    @property
    def dimension(self) -> int:
        return len(self.event.pins) - 1

    def ray_points(self, ray: Ray) -> list[tuple[float, Pulse]]:
        found = []
        for distance in sorted(set(ray.distances)):
            skews = point_on(ray.direction, distance)
            if skews in self.points:
                found.append((distance, self.points[skews]))
        return found

    def onset(self, ray: Ray, predicate: str, step_ps: float) -> Onset:
        run = self.ray_points(ray)
        for index, (distance, result) in enumerate(run):
            if result.passes(predicate):
                if index == 0:
                    return Onset(predicate, ray, distance, None, distance == 0)
                before = run[index - 1][0]
                return Onset(predicate, ray, distance, before, distance - before <= step_ps)
        return Onset(predicate, ray, None, None, bool(run) and run[-1][0] >= self.range_ps - 1e-9)

    def crossing(self, onset: Onset) -> float | None:
        """Where the extreme passes the predicate's threshold, read linearly inside the onset's interval."""
        if onset.at is None or onset.before is None:
            return onset.at
        level = self.levels.level(onset.predicate)
        inside = self.points[point_on(onset.ray.direction, onset.before)].extreme
        passing = self.points[onset.skews].extreme
        return onset.before + (onset.at - onset.before) * (inside - level) / (inside - passing)

    def sectors(self) -> list[int]:
        return [0, 1] if self.dimension == 1 else list(range(6))

    def searched(self, sector: int, predicate: str) -> list[Ray]:
        """The sector's rays whose points were placed to find this predicate's onset."""
        return [ray for ray in self.rays_of(sector) if predicate in ray.searching]

    def rays_of(self, sector: int) -> list[Ray]:
        if self.dimension == 1:
            return [ray for ray in self.rays if ray.position == sector]
        return sorted((ray for ray in self.rays if sector <= ray.position <= sector + 1
                       or (sector == 5 and ray.position == 0)),
                      key=lambda ray: ray.position if not (sector == 5 and ray.position == 0) else 6.0)


def least(onsets: list[Onset]) -> Onset | None:
    """The onset nearest simultaneous arrival; equal ones keep the first."""
    found = [onset for onset in onsets if onset.at is not None]
    return min(found, key=lambda onset: onset.at) if found else None


def widest(points: list[tuple[tuple[float, ...], Pulse]]) -> tuple[tuple[float, ...], Pulse] | None:
    """The widest pulse and its skews; equal widths keep the first."""
    found = [(skews, result) for skews, result in points if result.width is not None]
    return max(found, key=lambda item: item[1].width) if found else None


# sweeping

class HazardSweeper(Stage):

    def levels(self, event: Event) -> Levels:
        vdd, thresholds = self.corner.vdd, self.thresholds
        if event.output_start:
            return Levels(vdd, vdd * thresholds.output_fall, vdd * thresholds.lower_fall, vdd * thresholds.upper_fall,
                          True)
        return Levels(0.0, vdd * thresholds.output_rise, vdd * thresholds.upper_rise, vdd * thresholds.lower_rise,
                      False)

    def estimate(self, logic: CellLogic, event: Event, condition: Condition) -> tuple[float, float]:
        """Largest kit delay and transition of the switching pins over both output edges."""
        delays, transitions = [], []
        for pin in event.pins:
            arc = self.library.default_arc(logic.name, logic.output, pin)
            for edge in ("rise", "fall"):
                delays.append(arc.tables[f"cell_{edge}"].lookup(condition.slew, condition.load))
                transitions.append(arc.tables[f"{edge}_transition"].lookup(condition.slew, condition.load))
        return max(delays), max(transitions)

    def ramp(self, sweep: HazardSweep) -> float:
        return self.thresholds.ramp_ps(sweep.condition.slew, "rise")

    def start_range(self, logic: CellLogic, sweep: HazardSweep) -> float:
        """The largest kit delay and output transition of the switching pins plus two input ramps.

        The merge range leaves out the transition, but a full pulse needs the output to pass
        the far slew threshold first: at 18.6 ps and 300 fF it begins near 3.1 ns, beyond the
        1.9 ns of the merge range.
        """
        delay, transition = self.estimate(logic, sweep.event, sweep.condition)
        return round(delay + transition + 2 * self.ramp(sweep), 3)

    def plan(self, view: CellView, events: list[Event], conditions: list[Condition]) -> list[HazardSweep]:
        sweeps = []
        for event in events:
            if event.kind != "hazard":
                raise ValueError(f"{event.name}: not a hazard event")
            for condition in conditions:
                sweep = HazardSweep(event, condition, self.levels(event))
                sweep.range_ps = self.start_range(view.logic, sweep)
                sweeps.append(sweep)
        return sweeps

    def fixture(self, view: CellView, sweep: HazardSweep, skews: tuple[float, ...], estimate) -> Fixture:
        event, condition = sweep.event, sweep.condition
        arrivals = [0.0, *skews]
        ramp = self.ramp(sweep)
        first = T0_PS + ramp - min(arrivals)
        sources = [self._source(f"in{index}", edge, first + arrival, condition.slew)
                   for index, (edge, arrival) in enumerate(zip(event.edges, arrivals))]
        delay, transition = estimate
        stop = max(s["start_ps"] + s["ramp_ps"] for s in sources) + 2.0 * (delay + transition) + 100.0
        roles = {**side_roles(event.side_dict), **{pin: f"in{index}" for index, pin in enumerate(event.pins)}}
        shape = [{key: source[key] for key in ("role", "edge", "v_start", "v_end", "v_mid")} for source in sources]
        levels = sweep.levels
        away, back = ("fall", "rise") if levels.dip else ("rise", "fall")
        params = dict(cell=view.logic.name, connections=connections(view.ports, view.logic.output, roles),
                      sources=shape, dip=levels.dip, v_out=levels.output, away=away, back=back)
        values = {}
        for source in sources:
            values[f"start_{source['role']}"] = source["start_ps"]
            values[f"ramp_{source['role']}"] = source["ramp_ps"]
        values["load"] = condition.load
        values["window"] = stop
        return Fixture("hazard.sp.j2", params, values, ["extreme", "away", "back", "again", "final"],
                       time_step(self.thresholds.ramp_ps(transition, away)), stop,
                       f"{view.name} {event.name} {condition.label} skews {skews}",
                       optional=frozenset({"away", "back", "again"}), tag=(sweep, skews))

    def simulate(self, view: CellView, requests: list[tuple[HazardSweep, tuple[float, ...]]]) -> None:
        estimates, fixtures = {}, []
        for sweep, skews in requests:
            if id(sweep) not in estimates:
                estimates[id(sweep)] = self.estimate(view.logic, sweep.event, sweep.condition)
            fixtures.append(self.fixture(view, sweep, skews, estimates[id(sweep)]))
        for result in self.pool.run(fixtures, Setting.of(self.corner, view.cells)):
            sweep, skews = result.fixture.tag
            if result.error:
                sweep.failed[skews] = result.error
                continue
            try:
                sweep.points[skews] = pulse(sweep.levels, result.values)
            except HazardError as error:
                sweep.failed[skews] = f"{error} (deck {result.key[:16]})"

    def measure(self, view: CellView, sweeps: list[HazardSweep]) -> None:
        search(sweeps, self.settings, lambda requests: self.simulate(view, requests))


# the search, apart from ngspice so that stand-ins can drive it

def start_rays(sweep: HazardSweep) -> list[Ray]:
    positions = [0.0, 1.0] if sweep.dimension == 1 else [k / 2 for k in range(12)]
    grid = [round(sweep.range_ps * j / 8, 6) for j in range(9)]
    return [Ray(position, direction(sweep.dimension, position), True, list(grid)) for position in positions]


def search(sweeps: list[HazardSweep], settings: dict, simulate: Callable) -> None:
    """Rounds of requests until no sweep asks for more; each round runs together."""
    for sweep in sweeps:
        if not sweep.rays:
            sweep.rays = start_rays(sweep)
    while True:
        requests = []
        for sweep in sweeps:
            if sweep.failed or sweep.capped:
                continue
            wanted = hazard_round(sweep, settings)
            room = int(settings["pair_cap" if sweep.dimension == 1 else "triple_cap"]) - len(sweep.points)
            if len(wanted) > room:
                sweep.capped = True
                wanted = wanted[:max(room, 0)]
            requests += [(sweep, skews) for skews in wanted]
        if not requests:
            break
        simulate(requests)
        for sweep in sweeps:
            sweep.rounds += 1
    for sweep in sweeps:
        if not sweep.failed and not any(result.kind != "none" for result in sweep.points.values()):
            sweep.no_pulse = True


def hazard_round(sweep: HazardSweep, settings: dict) -> list[tuple[float, ...]]:
    """Points still wanted: unsimulated ray points, points inside onset brackets, least-spread rays, then widths."""
    step = float(settings["onset_ps"])
    wanted = []

    def want(ray: Ray, distance: float) -> None:
        distance = round(min(max(distance, 0.0), sweep.range_ps), 6)
        if distance not in ray.distances:
            ray.distances.append(distance)
        skews = point_on(ray.direction, distance)
        if skews not in sweep.points and skews not in wanted:
            wanted.append(skews)

    for ray in sweep.rays:
        for distance in ray.distances:
            skews = point_on(ray.direction, distance)
            if skews not in sweep.points and skews not in wanted:
                wanted.append(skews)
    if wanted:
        return wanted

    # every change of type along a ray, in both predicates, to within the onset step
    for ray in sweep.rays:
        run = sweep.ray_points(ray)
        for predicate in ray.searching:
            for (near, a), (far, b) in zip(run, run[1:]):
                if a.passes(predicate) != b.passes(predicate) and far - near > step:
                    want(ray, inside(sweep, ray, predicate, near, far, step))
        if not ray.start:
            extend(sweep, ray, run, step, want)
    if wanted:
        return wanted

    if sweep.dimension == 2:
        for sector in sweep.sectors():
            for predicate in PREDICATES:
                narrow(sweep, sector, predicate, settings, want)
        if wanted:
            return wanted

    if sweep.width_rounds < int(settings["width_rounds"]):
        widths(sweep, settings, want)
        if wanted:
            sweep.width_rounds += 1
    return wanted


def inside(sweep: HazardSweep, ray: Ray, predicate: str, near: float, far: float, step: float) -> float:
    """The next point in a bracket where the predicate changes: regula falsi on the extreme with
    the Illinois step, or the midpoint once a point has shown the extreme not monotone there."""
    def extreme(distance: float) -> float:
        return sweep.points[point_on(ray.direction, distance)].extreme

    # the step that made this bracket, if it was ours
    kept, bisected = (0, 0), False
    newer_far, newer_near = ray.placed.get((predicate, far)), ray.placed.get((predicate, near))
    if newer_far is not None and newer_far.near == near:
        parent, newest, kept = newer_far, far, (newer_far.kept[0] + 1, 0)
    elif newer_near is not None and newer_near.far == far:
        parent, newest, kept = newer_near, near, (0, newer_near.kept[1] + 1)
    else:
        parent = None
    if parent is not None:
        ends = (extreme(parent.near), extreme(parent.far))
        bisected = parent.bisected or not min(ends) <= extreme(newest) <= max(ends)

    if bisected:
        point = (near + far) / 2
    else:
        # Illinois: an end kept a second step in a row counts half, and half again each further step
        level = sweep.levels.level(predicate)
        low = (extreme(near) - level) * 0.5 ** max(kept[0] - 1, 0)
        high = (extreme(far) - level) * 0.5 ** max(kept[1] - 1, 0)
        point = near + (far - near) * low / (low - high)

    # We keep each point half a step inside both ends. Regula falsi can creep up on the onset from
    # one side while the other end stays put; this way every point shrinks the bracket by at least
    # half a step, and once one end lies within half a step of the onset the next point closes it.
    point = round(min(max(point, near + step / 2), far - step / 2), 6)
    ray.placed[(predicate, point)] = Placed(near, far, kept, bisected)
    return point


def extend(sweep: HazardSweep, ray: Ray, run, step: float, want) -> None:
    """An added ray starts near its neighbours' onsets; it needs a point that does not pass
    below every passing one, and a passing one, for each predicate it searches."""
    for predicate in ray.searching:
        passing = [distance for distance, result in run if result.passes(predicate)]
        failing = [distance for distance, result in run if not result.passes(predicate)]
        reach = max(2 * step, ray.reach.get(predicate, 2 * step))
        if passing and passing[0] > 0 and not any(distance < passing[0] for distance in failing):
            ray.reach[predicate] = 2 * reach
            want(ray, passing[0] - reach)
        elif not passing and run and run[-1][0] < sweep.range_ps:
            ray.reach[predicate] = 2 * reach
            want(ray, run[-1][0] + reach)


def least_tolerance(settings: dict, spread_ps: float) -> float:
    """How close a ray must find a fitted least: the onset step, or a share of the spread where
    that is larger, because at slow conditions the onsets lie several nanoseconds out and only
    the fastest condition is judged."""
    return max(float(settings["onset_ps"]), float(settings["least_share"]) * spread_ps)


def confirms(settings: dict, fitted_ps: float, found_ps: float | None) -> bool:
    return found_ps is not None and abs(found_ps - fitted_ps) <= least_tolerance(settings, fitted_ps)


def fitted_least(points: list[tuple[float, float]], low: float, high: float) -> tuple[float, float]:
    """Least of the parabola through three (offset, onset) points, taken between low and high and
    within their span; where they lie on a line or bend the other way, the lowest of the points
    between low and high, the first of equal ones."""
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    first = (y1 - y0) / (x1 - x0)
    bend = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    if bend <= 0:
        return min((point for point in points if low <= point[0] <= high), key=lambda point: point[1])
    at = min(max((x0 + x1) / 2 - first / (2 * bend), x0, low), x2, high)
    return at, y0 + first * (at - x0) + bend * (at - x0) * (at - x1)


def narrow(sweep: HazardSweep, sector: int, predicate: str, settings: dict, want) -> None:
    """Fit the onset against direction through the sector's least ray and its two neighbours, and
    put one ray at the fitted least. Where that ray finds its onset within the tolerance of the
    fit, the sector's least is settled; otherwise we fit again round the new least, at most
    least_fits times.

    The neighbours are the nearest rays on either side round the hexagon, so a least on a corner
    ray is fitted across the corner, where the onset usually has a kink. A fitted least beyond
    the corner puts the sector's least on the corner ray itself, which is already simulated.
    """
    key = (sector, predicate)
    if key in sweep.settled:
        return
    step = float(settings["onset_ps"])
    rays = sweep.searched(sector, predicate)
    onsets = [sweep.onset(ray, predicate, step) for ray in rays]
    best = least(onsets)
    if best is None:
        return

    # the ray put at the last fit's least
    if key in sweep.fitted:
        position, value = sweep.fitted.pop(key)
        ray = next(ray for ray in sweep.rays if abs(ray.position - position) < 1e-9)
        if confirms(settings, value, sweep.crossing(sweep.onset(ray, predicate, step))):
            sweep.settled.add(key)
            sweep.least_open.pop(key, None)
            return

    # neighbours round the hexagon whose onsets are known; one without a pulse in range counts
    # as an onset at the range end, which it lies beyond
    base = positions(rays, sector)[onsets.index(best)]
    known = []
    for ray in sweep.rays:
        onset = sweep.onset(ray, predicate, step)
        if ray is not best.ray and predicate in ray.searching and onset.resolved:
            value = sweep.crossing(onset)
            known.append(((ray.position - base + 3) % 6 - 3, sweep.range_ps if value is None else value))
    before = max((item for item in known if item[0] < 0), key=lambda item: item[0])
    after = min((item for item in known if item[0] > 0), key=lambda item: item[0])
    offset, value = fitted_least([before, (0.0, sweep.crossing(best)), after], sector - base, sector + 1 - base)

    position = round((base + offset) % 6, 6)
    found = [ray for ray in sweep.rays if abs(ray.position - position) < 1e-9]
    if found and predicate in found[0].searching:
        # the fit passes through its own rays, so a least on one of them is that ray's onset
        sweep.settled.add(key)
        sweep.least_open.pop(key, None)
        return
    fits = sweep.searches.get(key, 0)
    if fits >= int(settings["least_fits"]):
        sweep.least_open[key] = max(best.at * abs(before[0]), best.at * abs(after[0]))
        return
    if found:
        ray = found[0]
        ray.searching = (*ray.searching, predicate)
    else:
        ray = Ray(position, direction(2, position), False, searching=(predicate,))
        sweep.rays.append(ray)
    want(ray, value)
    sweep.fitted[key] = (position, value)
    sweep.searches[key] = fits + 1


def positions(rays: list[Ray], sector: int) -> list[float]:
    """Positions in sector order, the corner at 0 counted as 6 in the last sector."""
    return [6.0 if sector == 5 and ray.position == 0 else ray.position for ray in rays]


def widths(sweep: HazardSweep, settings: dict, want) -> None:
    """Width along the start rays, refined like t_out: a midpoint that misses the line by more
    than width_miss_ps, or width_miss_pct of its width where that is more, splits."""
    limit = float(settings["width_miss_ps"])
    share = float(settings["width_miss_pct"]) / 100
    step = float(settings["onset_ps"])
    for ray, near, far, middle in sweep.width_pending:
        ends = [sweep.points.get(point_on(ray.direction, distance)) for distance in (near, far, middle)]
        sweep.checked.add((ray.position, near, far))
        if any(result is None or result.width is None for result in ends):
            continue
        miss = abs(ends[2].width - (ends[0].width + ends[1].width) / 2)
        sweep.width_misses[(ray.position, near, far)] = miss
        if miss <= max(limit, share * ends[2].width):
            sweep.checked.update({(ray.position, near, middle), (ray.position, middle, far)})
    sweep.width_pending = []
    for ray in sweep.rays:
        if not ray.start:
            continue
        run = sweep.ray_points(ray)
        for (near, a), (far, b) in zip(run, run[1:]):
            key = (ray.position, near, far)
            if key in sweep.checked or a.width is None or b.width is None or far - near <= 2 * step:
                continue
            middle = round((near + far) / 2, 6)
            sweep.width_pending.append((ray, near, far, middle))
            want(ray, middle)
