"""Skew sweeps of merge events."""

from __future__ import annotations

import itertools

import numpy as np
from scipy.spatial import Delaunay

from .liberty_read import KitArc
from .logic import CellLogic, Event, parse_function
from .pool import Deck
from .stage import T0_PS, CellView, Stage
from .table import Baseline, Condition, Sweep, largest_change, settled


class Sweeper(Stage):
    # baselines

    def baselines(self, logic: CellLogic, event: Event) -> list[Baseline]:
        """Each switching pin's SIS arc at the side state it sees, with the kit table for it."""
        found = []
        start, end = event.start_values(), event.end_values()
        for index, pin in enumerate(event.pins):
            others = [other for other in event.pins if other != pin]
            chosen = None
            # prefer the other switching pins at their end values, then start values
            for combination in itertools.product((end, start), repeat=len(others)):
                values = {**event.side_dict, **{o: c[o] for o, c in zip(others, combination)}}
                before = logic({**values, pin: start[pin]})
                after = logic({**values, pin: end[pin]})
                if before != after and after == event.output_end:
                    chosen = values
                    break
            if chosen is None:
                raise ValueError(f"{event.cell} {event.name}: {pin} has no arc to the output edge")
            side = {name: chosen[name] for name in logic.inputs if name != pin}
            found.append(Baseline(pin, side, event.edges[index]))
        return found

    def kit_arc(self, logic: CellLogic, baseline: Baseline) -> tuple[KitArc, bool]:
        arcs = [arc for arc in self.library.cell(logic.name).arcs[logic.output] if arc.related_pin == baseline.pin]
        for arc in arcs:
            if arc.when is None:
                continue
            function, _ = parse_function(arc.when)
            if function(baseline.side):
                return arc, False
        default = self.library.default_arc(logic.name, logic.output, baseline.pin)
        states = 0
        others = [name for name in logic.inputs if name != baseline.pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            if logic({**state, baseline.pin: 0}) != logic({**state, baseline.pin: 1}):
                states += 1
        return default, states > 1

    # estimates and stimulus

    def stimulus(self, skews: tuple[float, ...], slew: float) -> list[float]:
        """Each pin's 50 % crossing, with every ramp starting after T0."""
        arrivals = [0.0, *skews]
        ramp = max(self.thresholds.ramp_ps(slew, "rise"), self.thresholds.ramp_ps(slew, "fall"))
        first = T0_PS + ramp - min(arrivals)
        return [first + arrival for arrival in arrivals]

    def estimate(self, logic: CellLogic, baselines: list[Baseline], condition: Condition, edge: str):
        delays, transitions = [], []
        for baseline in baselines:
            arc, _ = self.kit_arc(logic, baseline)
            delays.append(arc.tables[f"cell_{edge}"].lookup(condition.slew, condition.load))
            transitions.append(arc.tables[f"{edge}_transition"].lookup(condition.slew, condition.load))
        return max(delays), max(transitions)

    # sweeping

    def sweep_cell(self, view: CellView, events: list[Event], conditions: list[Condition]) -> list[Sweep]:
        logic = view.logic
        sweeps = []
        for event in events:
            if event.kind != "merge" or event.reconvergent:
                raise ValueError(f"{event.name}: only monotonic merge events are swept")
            for condition in conditions:
                baselines = self.baselines(logic, event)
                for baseline in baselines:
                    arc, baseline.fallback = self.kit_arc(logic, baseline)
                    baseline.table_delay = arc.tables[f"cell_{event.output_edge}"].lookup(condition.slew,
                                                                                         condition.load)
                sweeps.append(Sweep(event, condition, baselines))
        self.measure(view, sweeps)
        return sweeps

    def measure(self, view: CellView, sweeps: list[Sweep]) -> None:
        """Start grid with the own SIS delays, settling, then refinement."""
        self.start(view, sweeps)
        self.settle(view, sweeps)
        self._refine(view, sweeps)

    def simulate(self, view: CellView, requests: list[tuple[Sweep, str, object]], title: str) -> None:
        """Simulate (sweep, kind, what) requests: kind 'sis' with a baseline index, or 'mis' with skews."""
        by_sweep: dict[int, list] = {}
        for request in requests:
            by_sweep.setdefault(id(request[0]), []).append(request)
        decks = []
        for group in by_sweep.values():
            sweep = group[0][0]
            estimate = self.estimate(view.logic, sweep.baselines, sweep.condition, sweep.event.output_edge)
            fixtures = []
            for _, kind, what in group:
                if kind == "sis":
                    fixtures.append(self.baseline_fixture(view, sweep.event, sweep.baselines[what], sweep.condition,
                                                          estimate, (sweep, kind, what)))
                else:
                    crossings = self.stimulus(what, sweep.condition.slew)
                    fixtures.append(self.mis_fixture(view, sweep.event, sweep.condition, what, crossings, estimate,
                                                     (sweep, kind, what)))
            size = 24
            for start in range(0, len(fixtures), size):
                chunk = fixtures[start:start + size]
                step = min(fixture.params["step_ps"] for fixture in chunk)
                decks.append(Deck(f"{sweep.event.cell} {sweep.event.name} {sweep.condition.label} {title}",
                                  self.corner, view.cells, chunk, step))
        for result in self.pool.run(decks):
            for fixture, values, error in zip(result.deck.fixtures, result.values, result.errors):
                sweep, kind, what = fixture.tag
                if error:
                    sweep.failed[(kind, what)] = error
                    continue
                if kind == "sis":
                    sweep.baselines[what].own_delay = values["tout"] * 1e12
                    sweep.baselines[what].own_slew = values["slew"] * 1e12
                else:
                    sweep.points[what] = (values["tout"] * 1e12, values["slew"] * 1e12)
                    if "extra" in values:
                        sweep.extra_crossings += 1

    # start and settling

    def grid(self, sweep: Sweep, limit: float) -> list[tuple[float, ...]]:
        if sweep.dimension == 1:
            count = int(self.settings["pair_start_points"])
            return [(float(s),) for s in np.linspace(-limit, limit, count)]
        count = int(self.settings["triple_start_points"])
        axis = np.linspace(-limit, limit, count)
        return [(float(a), float(b)) for a in axis for b in axis]

    def start(self, view: CellView, sweeps: list[Sweep]) -> None:
        requests = []
        for sweep in sweeps:
            delay, _ = self.estimate(view.logic, sweep.baselines, sweep.condition, sweep.event.output_edge)
            ramp = self.thresholds.ramp_ps(sweep.condition.slew, "rise")
            sweep.range_ps = round(delay + 2 * ramp, 3)
            requests += [(sweep, "sis", index) for index in range(len(sweep.baselines))]
            requests += [(sweep, "mis", skews) for skews in self.grid(sweep, sweep.range_ps)]
        self.simulate(view, requests, "start")

    def settle(self, view: CellView, sweeps: list[Sweep]) -> None:
        """End offsets of every sweep, doubling the range while the end error still moves."""
        logic = view.logic
        limit_ps = float(self.settings["settle_ps"])
        doublings = int(self.settings["range_doublings"])
        active = [sweep for sweep in sweeps if not sweep.failed]
        for doubling in range(doublings + 1):
            requests = []
            for sweep in active:
                ends = end_points(logic, sweep, sweep.range_ps)
                wider = [tuple(2 * value for value in point) for point in ends]
                requests += [(sweep, "mis", point) for point in wider + ends if point not in sweep.points]
            self.simulate(view, requests, f"settle {doubling}")

            still = []
            for sweep in active:
                if sweep.failed:
                    continue
                ends = end_points(logic, sweep, sweep.range_ps)
                changes = [end_error(logic, sweep, tuple(2 * value for value in point)) - end_error(logic, sweep, point)
                           for point in ends]
                sweep.settle_change_ps = largest_change(changes)
                sweep.end_offsets = {point: round(end_error(logic, sweep, point), 3) for point in ends}
                sweep.settled = all(settled(change, limit_ps) for change in changes)
                if not sweep.settled and doubling < doublings:
                    sweep.range_ps *= 2
                    still.append(sweep)
            if not still:
                break

            # a doubled range needs its own start grid
            regrid = [(sweep, "mis", skews) for sweep in still for skews in self.grid(sweep, sweep.range_ps)
                      if skews not in sweep.points]
            self.simulate(view, regrid, f"regrid {doubling}")
            active = still
        for sweep in sweeps:
            limit = sweep.range_ps
            sweep.points = {key: value for key, value in sweep.points.items()
                            if all(abs(v) <= limit + 1e-9 for v in key)}

    # refinement

    def _refine(self, view: CellView, sweeps: list[Sweep]) -> None:
        pairs = [sweep for sweep in sweeps if sweep.dimension == 1 and not sweep.failed]
        triples = [sweep for sweep in sweeps if sweep.dimension == 2 and not sweep.failed]
        open_intervals = {id(sweep): None for sweep in pairs}
        checked: dict[int, set] = {id(sweep): set() for sweep in triples}
        rounds = int(self.settings["pair_rounds"])
        miss_ps = float(self.settings["pair_miss_ps"])
        triple_miss = float(self.settings["triple_miss_ps"])
        round_number = 0
        while True:
            requests = []
            plans = {}
            for sweep in pairs:
                if sweep.converged or sweep.capped or sweep.rounds >= rounds:
                    continue
                keys = sorted(sweep.points)
                intervals = open_intervals[id(sweep)]
                if intervals is None:
                    intervals = list(zip(keys, keys[1:]))
                kinks = [k for k in sweep.kinks("own") if k not in sweep.points] if sweep.rounds == 0 else []
                room = int(self.settings["pair_cap"]) - len(sweep.points) - len(kinks)
                mids = [((a[0] + b[0]) / 2,) for a, b in intervals]
                if len(mids) > room:
                    sweep.capped = True
                    mids = mids[:max(room, 0)]
                if not mids and not kinks:
                    continue
                plans[id(sweep)] = (intervals[:len(mids)], mids)
                requests += [(sweep, "mis", point) for point in mids + kinks]
            for sweep in triples:
                if sweep.converged or sweep.capped:
                    continue
                if not sweep.vertices:
                    sweep.vertices = set(sweep.points)
                    # t_out creases along the tie lines of the compositions, so seed them as vertices
                    seeds = []
                    for point in self.tie_points(sweep):
                        if point not in sweep.points and len(sweep.vertices) < int(self.settings["triple_cap"]):
                            seeds.append((sweep, "mis", point))
                            sweep.vertices.add(point)
                    # tie lines on the start grid need no seeding round, and the centre checks start at once
                    if seeds:
                        requests += seeds
                        plans[id(sweep)] = []
                        continue
                centres = self._triangle_centres(sweep, checked[id(sweep)])
                room = int(self.settings["triple_cap"]) - len(sweep.points)
                if len(centres) > room:
                    sweep.capped = True
                    centres = centres[:max(room, 0)]
                plans[id(sweep)] = centres
                requests += [(sweep, "mis", centre) for centre, _ in centres]
            if not requests:
                break
            self.simulate(view, requests, f"refine {round_number}")
            for sweep in pairs:
                if id(sweep) not in plans:
                    continue
                intervals, mids = plans[id(sweep)]
                following, worst_miss = [], 0.0
                for (a, b), mid in zip(intervals, mids):
                    if mid not in sweep.points:
                        continue
                    line = (sweep.points[a][0] + sweep.points[b][0]) / 2
                    miss = abs(sweep.points[mid][0] - line)
                    if miss > miss_ps:
                        following += [(a, mid), (mid, b)]
                        worst_miss = max(worst_miss, miss)
                sweep.rounds += 1
                # a capped round checks only part of the open intervals, so an earlier miss still stands
                if mids and (worst_miss > 0 or not sweep.capped):
                    sweep.last_miss_ps = worst_miss
                open_intervals[id(sweep)] = following
                sweep.converged = not following and not sweep.capped
            for sweep in triples:
                if id(sweep) not in plans:
                    continue
                worst_miss, missed = 0.0, False
                for centre, vertices in plans[id(sweep)]:
                    checked[id(sweep)].add(vertices)
                    if centre not in sweep.points or any(v not in sweep.points for v in vertices):
                        continue
                    line = sum(sweep.points[v][0] for v in vertices) / 3
                    miss = abs(sweep.points[centre][0] - line)
                    if miss > triple_miss:
                        missed = True
                        worst_miss = max(worst_miss, miss)
                        sweep.vertices.add(centre)
                sweep.rounds += 1
                if plans[id(sweep)] and (worst_miss > 0 or not sweep.capped):
                    sweep.last_miss_ps = worst_miss
                if not missed and not self._triangle_centres(sweep, checked[id(sweep)]):
                    sweep.converged = not sweep.capped
            round_number += 1

    def tie_points(self, sweep: Sweep) -> list[tuple[float, float]]:
        """The point where all three compositions tie, then points along each tie line
        at the start grid's spacing."""
        d0, d1, d2 = sweep.delays("own")
        limit = sweep.range_ps
        axis = np.linspace(-limit, limit, int(self.settings["triple_start_points"]))
        points = [(d0 - d1, d0 - d2)]
        points += [(d0 - d1, float(value)) for value in axis]
        points += [(float(value), d0 - d2) for value in axis]
        points += [(float(value), float(value) + d1 - d2) for value in axis]
        inside = [point for point in points if all(abs(value) < limit for value in point)]
        return list(dict.fromkeys(inside))

    def _triangle_centres(self, sweep: Sweep, checked: set) -> list:
        """Centres of triangles not yet checked. A passing centre stays out of the
        triangulation, so that it does not split a triangle that needs no split."""
        keys = sorted(sweep.vertices)
        triangulation = Delaunay(np.array(keys))
        d0, d1, d2 = sweep.delays("own")
        ties = (lambda s1, s2: s1 - (d0 - d1), lambda s1, s2: s2 - (d0 - d2), lambda s1, s2: s2 - s1 - (d1 - d2))
        ranked = []
        for simplex in triangulation.simplices:
            vertices = tuple(sorted(keys[v] for v in simplex))
            if vertices in checked:
                continue
            centre = tuple(float(np.mean([v[axis] for v in vertices])) for axis in range(2))
            (a1, a2), (b1, b2), (c1, c2) = vertices
            area = abs((b1 - a1) * (c2 - a2) - (c1 - a1) * (b2 - a2)) / 2
            crosses = any(min(tie(*v) for v in vertices) <= 0 <= max(tie(*v) for v in vertices) for tie in ties)
            ranked.append((not crosses, -area, centre, vertices))
        # when the cap cuts a round short, the triangles on the creases are checked first
        ranked.sort()
        return [(centre, vertices) for _, _, centre, vertices in ranked]


def controlling(logic: CellLogic, event: Event, skews: tuple[float, ...]) -> int:
    """Index of the input that moves the output in this arrival order."""
    arrivals = [0.0, *skews]
    values = event.start_values()
    level = logic(values)
    for index in sorted(range(len(arrivals)), key=lambda k: arrivals[k]):
        values[event.pins[index]] = 1 - values[event.pins[index]]
        if logic(values) != level:
            return index
    raise ValueError(f"{event.name}: output never moves")


def end_points(logic: CellLogic, sweep: Sweep, limit: float) -> list[tuple[float, ...]]:
    """Points on the edge of the range where the controlling input is settled.

    A pair takes both ends. A triple takes every point of a half-range raster
    on the edge of its square where the controlling input lies at least the
    range away from both other inputs; those two may be close or tied.
    """
    if sweep.dimension == 1:
        return [(-limit,), (limit,)]
    raster = [k * limit / 2 for k in range(-2, 3)]
    found = []
    for point in itertools.product(raster, repeat=2):
        if max(abs(value) for value in point) < limit:
            continue
        arrivals = [0.0, *point]
        index = controlling(logic, sweep.event, point)
        gap = min(abs(arrivals[index] - other) for k, other in enumerate(arrivals) if k != index)
        if gap >= limit - 1e-9:
            found.append(point)
    return found


def end_error(logic: CellLogic, sweep: Sweep, skews: tuple[float, ...]) -> float:
    index = controlling(logic, sweep.event, skews)
    arrivals = [0.0, *skews]
    return sweep.points[skews][0] - (arrivals[index] + sweep.baselines[index].own_delay)
