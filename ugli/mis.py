"""Skew sweeps of merge events."""

from __future__ import annotations

import itertools
from functools import partial

import numpy as np

from .liberty_read import KitArc
from .logic import CellLogic, Event, parse_function
from .pool import Setting
from .refine import Request, refine, shift_bound
from .stage import T0_PS, CellView, Stage
from .table import Baseline, Condition, Sweep, largest_change, settled



class Sweeper(Stage):
    # baselines

    def baselines(self, logic: CellLogic, event: Event) -> list[Baseline]:
        """Each switching pin's SIS arc at the side state it sees, with the kit table for it."""
        found = []
        for index, pin in enumerate(event.pins):
            side = baseline_side(logic, event, pin)
            if side is None:
                raise ValueError(f"{event.cell} {event.name}: {pin} has no arc to the output edge")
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
        """Largest kit delay and output slew of the switching pins, which size the range, stop time and step."""
        delays, transitions = [], []
        for baseline in baselines:
            arc, _ = self.kit_arc(logic, baseline)
            delays.append(arc.tables[f"cell_{edge}"].lookup(condition.slew, condition.load))
            transitions.append(arc.tables[f"{edge}_transition"].lookup(condition.slew, condition.load))
        return max(delays), max(transitions)

    # sweeping

    def sweep_cell(self, view: CellView, events: list[Event], conditions: list[Condition]) -> list[Sweep]:
        sweeps = self.plan(view, events, conditions)
        self.measure(view, sweeps)
        return sweeps

    def plan(self, view: CellView, events: list[Event], conditions: list[Condition]) -> list[Sweep]:
        """One sweep per event and condition, with the kit delays of its pins; nothing simulated yet."""
        logic = view.logic
        sweeps = []
        for event in events:
            if event.kind != "merge" or event.reconvergent:
                raise ValueError(f"{event.name}: only monotonic merge events are swept")
            for condition in conditions:
                baselines = self.baselines(logic, event)
                for baseline in baselines:
                    arc, baseline.fallback = self.kit_arc(logic, baseline)
                    delays = arc.tables[f"cell_{event.output_edge}"]
                    baseline.kit_delay = delays.lookup(condition.slew, condition.load)
                sweeps.append(Sweep(event, condition, baselines))
        return sweeps

    def measure(self, view: CellView, sweeps: list[Sweep]) -> None:
        """Start grid with the own SIS delays, settling, then refinement."""
        self.start(view, sweeps)
        self.settle(view, sweeps)
        refine(sweeps, self.settings, partial(self.simulate, view),
               shift_bound(partial(controlling, view.logic), self.settings))

    def simulate(self, view: CellView, requests: list[Request]) -> None:
        """Measure the requests, each as its own fixture, and store the results on their sweeps."""
        fixtures = []
        estimates = {}
        for request in requests:
            sweep = request.sweep
            if id(sweep) not in estimates:
                estimates[id(sweep)] = self.estimate(view.logic, sweep.baselines, sweep.condition,
                                                     sweep.event.output_edge)
            estimate = estimates[id(sweep)]
            if request.kind == "sis":
                baseline = sweep.baselines[request.what]
                fixtures.append(self.baseline_fixture(view, sweep.event, baseline, sweep.condition, estimate,
                                                      request))
            else:
                crossings = self.stimulus(request.what, sweep.condition.slew)
                fixtures.append(self.mis_fixture(view, sweep.event, sweep.condition, request.what, crossings,
                                                 estimate, request))
        for result in self.pool.run(fixtures, Setting.of(self.corner, view.cells)):
            sweep, kind, what = result.fixture.tag
            if result.error:
                sweep.failed[(kind, what)] = result.error
                continue
            values = result.values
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
            sweep.range_ps = self.start_range(view.logic, sweep)
            sweep.ramp_ps = self.ramp(sweep)
            requests += [Request(sweep, "sis", index) for index in range(len(sweep.baselines))]
            requests += [Request(sweep, "mis", skews) for skews in self.grid(sweep, sweep.range_ps)]
        self.simulate(view, requests)

    def start_range(self, logic: CellLogic, sweep: Sweep) -> float:
        """The largest kit delay of the switching pins plus two input ramps."""
        delay, _ = self.estimate(logic, sweep.baselines, sweep.condition, sweep.event.output_edge)
        return round(delay + 2 * self.ramp(sweep), 3)

    def ramp(self, sweep: Sweep) -> float:
        return self.thresholds.ramp_ps(sweep.condition.slew, "rise")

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
                requests += [Request(sweep, "mis", point) for point in wider + ends if point not in sweep.points]
            self.simulate(view, requests)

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
            regrid = [Request(sweep, "mis", skews) for sweep in still for skews in self.grid(sweep, sweep.range_ps)
                      if skews not in sweep.points]
            self.simulate(view, regrid)
            active = still
        for sweep in sweeps:
            limit = sweep.range_ps
            sweep.points = {key: value for key, value in sweep.points.items()
                            if all(abs(v) <= limit + 1e-9 for v in key)}


def baseline_side(logic: CellLogic, event: Event, pin: str) -> dict | None:
    """The side state in which the pin's edge moves the output to its final value, with the other
    switching pins at their end values where that works, then at their start values; None where
    no such state is held in the event."""
    start, end = event.start_values(), event.end_values()
    others = [other for other in event.pins if other != pin]
    for combination in itertools.product((end, start), repeat=len(others)):
        values = {**event.side_dict, **{o: c[o] for o, c in zip(others, combination)}}
        before = logic({**values, pin: start[pin]})
        after = logic({**values, pin: end[pin]})
        if before != after and after == event.output_end:
            return {name: values[name] for name in logic.inputs if name != pin}
    return None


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
