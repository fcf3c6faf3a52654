"""The kit, corner and pool of a flow stage, and the fixtures both stages simulate."""

from __future__ import annotations

import itertools
from collections.abc import Sequence
from dataclasses import dataclass

from .config import Corner
from .kit import Kit, KitError
from .liberty_read import KitLibrary
from .logic import Arc, CellLogic, Event, when_expression
from .pool import Fixture, Pool
from .table import Baseline, Condition

T0_PS = 20.0
SUPPLY_PORTS = {"VDD": "vdd", "VSS": "vss"}


# rungs as (step in ps, times it must fit into the output edge)
STEPS = ((1.0, 40.0), (2.0, 40.0), (5.0, 40.0), (10.0, 40.0), (20.0, 40.0))
# Merge fixtures and their own baselines go on to 40 ps where it fits 80 times. t_out moves about as the step
# squared over the edge: 40 ps that fitted 41 times (Ar_Br_C1 at 2507.4 ps into 64.8 fF) moved it 0.22 ps from
# a 1 ps run, and 50 ps moved Af_Bf_Cf 0.24 ps at the slowest condition. Hazard fixtures stay on STEPS, because
# the width of a narrow runt moves 0.35 ps at 20 ps already.
MERGE_STEPS = (*STEPS, (40.0, 80.0))


def time_step(edge_ps: float, ladder: tuple[tuple[float, float], ...] = STEPS) -> float:
    """Largest step of the ladder that fits its times into the output edge's 0 to 100 % time, at least 1 ps.

    The input ramp needs no small step of its own, because its corners are
    breakpoints: at 18.6 ps and 300 fF a 20 ps step moved the delay by 0.6 ps
    of 1821 ps and cost a third of the time of a 1 ps step.
    """
    return max([step for step, fits in ladder if step <= edge_ps / fits] or [1.0])


def connections(ports: Sequence[str], output: str, roles: dict[str, str]) -> list[str]:
    wired = []
    for port in ports:
        if port == output:
            wired.append("out")
        elif port in SUPPLY_PORTS:
            wired.append(SUPPLY_PORTS[port])
        elif port in roles:
            wired.append(roles[port])
        else:
            raise KitError(f"port {port} has no connection")
    return wired


def side_roles(side: dict) -> dict[str, str]:
    return {name: "high" if value else "low" for name, value in side.items()}


@dataclass(frozen=True)
class CellView:
    """A cell as the decks see it: logic from the kit Liberty, port order and subcircuit from the kit netlist."""

    name: str
    logic: CellLogic
    ports: tuple[str, ...]
    netlist: str

    @property
    def cells(self) -> dict[str, str]:
        return {self.name: self.netlist}


class Stage:
    """A flow stage: the kit, the corner's kit Liberty, the corner, the job pool and the stage's settings."""

    def __init__(self, kit: Kit, library: KitLibrary, corner: Corner, pool: Pool, settings: dict):
        self.kit = kit
        self.library = library
        self.corner = corner
        self.pool = pool
        self.thresholds = library.thresholds
        self.settings = settings

    def cell_view(self, cell: str) -> CellView:
        kit_cell = self.library.cell(cell)
        if len(kit_cell.functions) != 1:
            raise KitError(f"{cell}: only single-output cells are handled")
        ports, netlist = self.kit.subckt(cell)
        output, expression = next(iter(kit_cell.functions.items()))
        return CellView(cell, CellLogic.from_liberty(cell, output, expression, ports), tuple(ports), netlist)

    def output_levels(self, edge: str) -> dict:
        """Output threshold and the slew thresholds in the order the edge crosses them."""
        vdd, thresholds = self.corner.vdd, self.thresholds
        lower = vdd * (thresholds.lower_rise if edge == "rise" else thresholds.lower_fall)
        upper = vdd * (thresholds.upper_rise if edge == "rise" else thresholds.upper_fall)
        first, second = (lower, upper) if edge == "rise" else (upper, lower)
        return dict(out_edge=edge, other_edge="fall" if edge == "rise" else "rise",
                    v_out=vdd * (thresholds.output_rise if edge == "rise" else thresholds.output_fall),
                    v_first=first, v_second=second)

    # single-input fixtures

    def edge_levels(self, arc: Arc, edge: str) -> dict:
        vdd = self.corner.vdd
        in_edge = arc.input_edge(edge)
        rising_in = in_edge == "rise"
        v_in = vdd * (self.thresholds.input_rise if rising_in else self.thresholds.input_fall)
        return dict(in_edge=in_edge, v_start=0 if rising_in else vdd, v_end=vdd if rising_in else 0, v_in=v_in,
                    **self.output_levels(edge))

    def estimate_ps(self, arc: Arc, edge: str, slew: float, load: float) -> tuple[float, float]:
        """Delay and slew from the kit's default arc, used only to size the stop time and step."""
        kit_arc = self.library.default_arc(arc.cell, arc.output, arc.pin)
        delay = kit_arc.tables[f"cell_{edge}"].lookup(slew, load)
        transition = kit_arc.tables[f"{edge}_transition"].lookup(slew, load)
        return delay, transition

    def edge_fixture(self, view: CellView, arc: Arc, edge: str, slew: float, load: float, tag=None) -> Fixture:
        ramp = self.thresholds.ramp_ps(slew, arc.input_edge(edge))
        delay, transition = self.estimate_ps(arc, edge, slew, load)
        stop = T0_PS + ramp + 2.0 * (delay + transition) + 100.0
        roles = {**side_roles(arc.side_dict), arc.pin: "in"}
        params = dict(cell=arc.cell, connections=connections(view.ports, arc.output, roles),
                      **self.edge_levels(arc, edge))
        values = dict(t0=T0_PS, ramp=ramp, load=load, window=stop)
        return Fixture("sis_edge.sp.j2", params, values, ["delay", "slew", "supply", "input"],
                       time_step(self.thresholds.ramp_ps(transition, edge)), stop,
                       f"{arc.label} {edge} slew {slew:g} ps load {load:g} fF", tag=tag)

    def leakage_fixtures(self, view: CellView) -> list[Fixture]:
        """Every input state at DC, tagged with the state."""
        logic = view.logic
        fixtures = []
        for values in itertools.product((0, 1), repeat=len(logic.inputs)):
            state = dict(zip(logic.inputs, values))
            params = dict(cell=view.name, connections=connections(view.ports, logic.output, side_roles(state)),
                          from_ps=500.0, stop_ps=1000.0)
            fixtures.append(Fixture("leakage.sp.j2", params, {}, ["supply", "high"], 10.0, 1000.0,
                                    f"{view.name} leakage {when_expression(state)}", tag=tuple(state.items())))
        return fixtures

    def capacitance_fixtures(self, view: CellView, arcs: list[Arc]) -> list[Fixture]:
        """Both edges of each pin's first sensitising state at the middle of the index, tagged (pin, input edge)."""
        slews, loads = self.library.delay_index
        slew = float(slews[len(slews) // 2])
        load = float(loads[len(loads) // 2])
        first = {}
        for arc in arcs:
            first.setdefault(arc.pin, arc)
        return [self.edge_fixture(view, arc, edge, slew, load, tag=(pin, arc.input_edge(edge)))
                for pin, arc in first.items() for edge in ("rise", "fall")]

    # sweep fixtures

    def _source(self, role: str, edge: str, crossing_ps: float, slew: float) -> dict:
        vdd, thresholds = self.corner.vdd, self.thresholds
        ramp = thresholds.ramp_ps(slew, edge)
        share = thresholds.input_rise if edge == "rise" else 1.0 - thresholds.input_fall
        return dict(role=role, edge=edge, ramp_ps=ramp, start_ps=crossing_ps - share * ramp,
                    v_start=0 if edge == "rise" else vdd, v_end=vdd if edge == "rise" else 0,
                    v_mid=vdd * (thresholds.input_rise if edge == "rise" else thresholds.input_fall))

    def _sweep_fixture(self, view: CellView, label: str, roles: dict, sources: list[dict], condition: Condition,
                       edge: str, estimate, tag) -> Fixture:
        delay, transition = estimate
        stop = max(s["start_ps"] + s["ramp_ps"] for s in sources) + 2.0 * (delay + transition) + 100.0
        shape = [{key: source[key] for key in ("role", "edge", "v_start", "v_end", "v_mid")} for source in sources]
        params = dict(cell=view.logic.name, connections=connections(view.ports, view.logic.output, roles),
                      sources=shape, reference=shape[0], **self.output_levels(edge))
        values = {}
        for source in sources:
            values[f"start_{source['role']}"] = source["start_ps"]
            values[f"ramp_{source['role']}"] = source["ramp_ps"]
        values["load"] = condition.load
        return Fixture("mis.sp.j2", params, values, ["tout", "slew", "extra"],
                       time_step(self.thresholds.ramp_ps(transition, edge), MERGE_STEPS), stop,
                       f"{view.name} {label}", optional=frozenset({"extra"}), tag=tag)

    def mis_fixture(self, view: CellView, event: Event, condition: Condition, skews: tuple[float, ...],
                    crossings: list[float], estimate, tag) -> Fixture:
        """One skew point of the event, with each pin's 50 % crossing where the stimulus puts it."""
        sources = [self._source(f"in{index}", pin_edge, crossing, condition.slew)
                   for index, (pin_edge, crossing) in enumerate(zip(event.edges, crossings))]
        roles = {**side_roles(event.side_dict), **{pin: f"in{index}" for index, pin in enumerate(event.pins)}}
        return self._sweep_fixture(view, f"{event.name} {condition.label} skews {skews}", roles, sources, condition,
                                   event.output_edge, estimate, tag)

    def reconvergent_fixture(self, view: CellView, event: Event, condition: Condition, skews: tuple[float, ...],
                             crossings: list[float], estimate, tag) -> Fixture:
        """One skew point of a reconvergent merge: first and last crossing, their count and the intermediate pulse.

        The pulse is read towards the final value up to the last arrival and back towards
        the start from the middle one, because a .meas window cannot end at another measure.
        """
        sources = [self._source(f"in{index}", pin_edge, crossing, condition.slew)
                   for index, (pin_edge, crossing) in enumerate(zip(event.edges, crossings))]
        roles = {**side_roles(event.side_dict), **{pin: f"in{index}" for index, pin in enumerate(event.pins)}}
        delay, transition = estimate
        stop = max(s["start_ps"] + s["ramp_ps"] for s in sources) + 2.0 * (delay + transition) + 100.0
        shape = [{key: source[key] for key in ("role", "edge", "v_start", "v_end", "v_mid")} for source in sources]
        params = dict(cell=view.logic.name, connections=connections(view.ports, view.logic.output, roles),
                      sources=shape, reference=shape[0], dip=event.output_end == 0,
                      **self.output_levels(event.output_edge))
        values = {}
        for source in sources:
            values[f"start_{source['role']}"] = source["start_ps"]
            values[f"ramp_{source['role']}"] = source["ramp_ps"]
        values["load"] = condition.load
        arrivals = sorted(crossings)
        values["cut"] = arrivals[-1]
        values["back_from"] = arrivals[-2]
        values["window"] = stop
        # the hazard ladder, because the pulse's extreme decides the crossing count
        return Fixture("reconvergent.sp.j2", params, values,
                       ["first", "last", "slew", "cross1", "cross2", "cross3", "cross4", "pulse", "back", "final"],
                       time_step(self.thresholds.ramp_ps(transition, event.output_edge)), stop,
                       f"{view.name} {event.name} {condition.label} skews {skews}",
                       optional=frozenset({"cross2", "cross3", "cross4"}), tag=tag)

    def baseline_fixture(self, view: CellView, event: Event, baseline: Baseline, condition: Condition, estimate,
                         tag) -> Fixture:
        """The own SIS delay of one switching pin of the event, in the same circuit as its skew points."""
        crossing = T0_PS + self.thresholds.ramp_ps(condition.slew, baseline.in_edge)
        sources = [self._source("in0", baseline.in_edge, crossing, condition.slew)]
        roles = {**side_roles(baseline.side), baseline.pin: "in0"}
        return self._sweep_fixture(view, f"SIS {baseline.pin} {condition.label}", roles, sources, condition,
                                   event.output_edge, estimate, tag)
