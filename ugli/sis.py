"""Own single-input characterisation: NLDM tables with index refinement,
pin capacitance, leakage and internal energy."""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import numpy as np

from .config import Corner
from .kit import Kit, KitError
from .liberty_read import KitLibrary, bilinear
from .logic import Arc, CellLogic, TimingGroup, timing_groups, when_expression
from .pool import Deck, Fixture, Pool

T0_PS = 20.0
FIXTURES_PER_DECK = 16
SUPPLY_PORTS = {"VDD": "vdd", "VSS": "vss"}


def time_step(edge_ps: float) -> float:
    """Largest time step, about a fortieth of the output edge's 0 to 100 % time and 1 to 20 ps.

    The input ramp needs no small step of its own, because its corners are
    breakpoints: at 18.6 ps and 300 fF a 20 ps step moved the delay by 0.6 ps
    of 1821 ps and cost a third of the time of a 1 ps step.
    """
    steps = (1.0, 2.0, 5.0, 10.0, 20.0)
    return max([step for step in steps if step <= edge_ps / 40.0] or [1.0])


def connections(ports: list[str], output: str, roles: dict[str, str]) -> list[str]:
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


@dataclass
class Point:
    delay: float
    slew: float
    energy_fj: float
    input_charge_fc: float


@dataclass
class EdgeTable:
    """Delay and slew of one arc and output edge, on its own index."""

    arc: Arc
    edge: str
    slews: list[float]
    loads: list[float]
    points: dict[tuple[float, float], Point] = field(default_factory=dict)
    rounds: int = 0
    converged: bool = False
    last_miss_ps: float = 0.0
    last_miss_point: tuple[float, float] | None = None

    def grid(self) -> list[tuple[float, float]]:
        return [(s, c) for s in self.slews for c in self.loads]

    def checks(self) -> list[tuple[str, tuple[float, float]]]:
        slew_mid = [snap((a + b) / 2) for a, b in zip(self.slews, self.slews[1:])]
        load_mid = [snap((a + b) / 2) for a, b in zip(self.loads, self.loads[1:])]
        found = [("slew", (s, c)) for s in slew_mid for c in self.loads]
        found += [("load", (s, c)) for s in self.slews for c in load_mid]
        found += [("centre", (s, c)) for s in slew_mid for c in load_mid]
        return found

    def matrix(self, what: str) -> np.ndarray:
        return np.array([[getattr(self.points[(s, c)], what) for c in self.loads] for s in self.slews])

    def lookup(self, what: str, slew: float, load: float) -> float:
        return bilinear(self.slews, self.loads, self.matrix(what), slew, load)


@dataclass
class CellResult:
    name: str
    logic: CellLogic
    ports: list[str]
    area: float
    groups: list[TimingGroup]
    tables: dict[tuple[Arc, str], EdgeTable]
    energy: dict[tuple[Arc, str], np.ndarray]
    capacitance: dict[str, dict[str, float]]
    leakage: dict[tuple[tuple[str, int], ...], float]


class Stage:
    """A flow stage: the kit, the corner's kit Liberty, the corner, the job pool and the stage's settings."""

    def __init__(self, kit: Kit, library: KitLibrary, corner: Corner, pool: Pool, settings: dict):
        self.kit = kit
        self.library = library
        self.corner = corner
        self.pool = pool
        self.thresholds = library.thresholds
        self.settings = settings

    def cell_view(self, cell: str) -> tuple[CellLogic, list[str], str]:
        """Logic from the kit Liberty function, port order and subcircuit text from the kit netlist."""
        kit_cell = self.library.cell(cell)
        if len(kit_cell.functions) != 1:
            raise KitError(f"{cell}: only single-output cells are handled")
        ports, netlist = self.kit.subckt(cell)
        output, expression = next(iter(kit_cell.functions.items()))
        return CellLogic.from_liberty(cell, output, expression, ports), ports, netlist

    def output_levels(self, edge: str) -> dict:
        """Output threshold and the slew thresholds in the order the edge crosses them."""
        vdd, th = self.corner.vdd, self.thresholds
        lower = vdd * (th.lower_rise if edge == "rise" else th.lower_fall)
        upper = vdd * (th.upper_rise if edge == "rise" else th.upper_fall)
        first, second = (lower, upper) if edge == "rise" else (upper, lower)
        return dict(out_edge=edge, other_edge="fall" if edge == "rise" else "rise",
                    v_out=vdd * (th.output_rise if edge == "rise" else th.output_fall),
                    v_first=first, v_second=second)


class Characteriser(Stage):
    def __init__(self, kit: Kit, library: KitLibrary, corner: Corner, pool: Pool, settings: dict):
        super().__init__(kit, library, corner, pool, settings)
        self.bound_pct = float(settings["bound_pct"])
        self.bound_ps = float(settings["bound_ps"])
        self.share = float(settings["refine_share"])
        self.rounds = int(settings["refine_rounds"])
        self.index = library.delay_index

    # fixtures

    def levels(self, arc: Arc, edge: str) -> dict:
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

    def edge_fixture(self, ports: list[str], arc: Arc, edge: str, slew: float, load: float, tag=None) -> Fixture:
        ramp = self.thresholds.ramp_ps(slew, arc.input_edge(edge))
        delay, transition = self.estimate_ps(arc, edge, slew, load)
        stop = T0_PS + ramp + 2.0 * (delay + transition) + 100.0
        roles = {**side_roles(arc.side_dict), arc.pin: "in"}
        params = dict(label=f"{arc.label} {edge} slew {slew:g} ps load {load:g} fF", cell=arc.cell,
                      connections=connections(ports, arc.output, roles), t0_ps=T0_PS, ramp_ps=ramp,
                      load_ff=load, stop_ps=stop, step_ps=time_step(self.thresholds.ramp_ps(transition, edge)),
                      **self.levels(arc, edge))
        return Fixture("sis_edge.sp.j2", params, ["delay", "slew", "supply", "input"], stop_ps=stop, tag=tag)

    def point(self, fixture: Fixture, values: dict[str, float], leakage_pw: float) -> Point:
        vdd = self.corner.vdd
        params = fixture.params
        window_s = (params["stop_ps"] - params["t0_ps"]) * 1e-12
        supplied_fj = -values["supply"] * vdd * 1e15
        load_fj = params["load_ff"] * vdd * vdd if params["out_edge"] == "rise" else 0.0
        energy = supplied_fj - load_fj - leakage_pw * 1e-12 * window_s * 1e15
        return Point(values["delay"] * 1e12, values["slew"] * 1e12, energy, values["input"] * 1e15)

    def decks(self, cells: dict[str, str], fixtures: list[Fixture], title: str) -> list[Deck]:
        by_step: dict[float, list[Fixture]] = {}
        for fixture in fixtures:
            by_step.setdefault(fixture.params["step_ps"], []).append(fixture)
        decks = []
        for step, group in sorted(by_step.items()):
            group.sort(key=lambda fixture: fixture.stop_ps)
            for start in range(0, len(group), FIXTURES_PER_DECK):
                chunk = group[start:start + FIXTURES_PER_DECK]
                used = {fixture.params["cell"]: cells[fixture.params["cell"]] for fixture in chunk}
                decks.append(Deck(f"{title} step {step:g} ps part {start // FIXTURES_PER_DECK}",
                                  self.corner, used, chunk, step))
        return decks

    # characterisation

    def run(self, cell: str) -> CellResult:
        logic, ports, netlist = self.cell_view(cell)
        groups = timing_groups(logic)
        arcs = list(dict.fromkeys(arc for group in groups for arc in group.arcs))
        cells = {cell: netlist}

        leakage = self.leakage(cell, ports, logic, cells)
        tables = {(arc, edge): EdgeTable(arc, edge, [snap(x) for x in self.index[0]], [snap(x) for x in self.index[1]])
                  for arc in arcs for edge in ("rise", "fall")}
        self.refine(ports, cells, tables, leakage)
        energy = {key: table_energy(table, self.index) for key, table in tables.items()}
        capacitance = self.capacitance(ports, arcs, cells, leakage)
        return CellResult(cell, logic, ports, self.kit.area(cell), groups, tables, energy, capacitance, leakage)

    def simulate(self, ports, cells, wanted: list[tuple[EdgeTable, tuple[float, float]]], leakage, title: str):
        fixtures = []
        for table, (slew, load) in wanted:
            fixtures.append(self.edge_fixture(ports, table.arc, table.edge, slew, load, tag=(table, (slew, load))))
        if not fixtures:
            return
        results = self.pool.run(self.decks(cells, fixtures, title))
        for result in results:
            values = result.require()
            for fixture, measured in zip(result.deck.fixtures, values):
                table, point = fixture.tag
                start_state = state_key(table.arc, table.edge, start=True)
                table.points[point] = self.point(fixture, measured, leakage[start_state])

    def refine(self, ports, cells, tables: dict, leakage) -> None:
        """Grid, then midpoint and centre checks; a miss adds its slew or load to that table's index."""
        pending = list(tables.values())
        for round_number in range(self.rounds + 1):
            wanted = []
            for table in pending:
                need = table.grid() + [point for _, point in table.checks()]
                wanted += [(table, point) for point in dict.fromkeys(need) if point not in table.points]
            self.simulate(ports, cells, wanted, leakage, f"{next(iter(cells))} SIS round {round_number}")
            still = []
            for table in pending:
                table.rounds = round_number
                misses = self.misses(table)
                if not misses:
                    table.converged = True
                    continue
                worst = max(misses, key=lambda miss: miss[2])
                table.last_miss_ps, table.last_miss_point = worst[2], worst[1]
                if round_number == self.rounds:
                    continue
                for slew, load in additions(table, misses):
                    if slew is not None and slew not in table.slews:
                        table.slews.append(slew)
                    if load is not None and load not in table.loads:
                        table.loads.append(load)
                table.slews.sort()
                table.loads.sort()
                still.append(table)
            pending = still
            if not pending:
                break

    def check_errors(self, table: EdgeTable) -> list[tuple[str, tuple[float, float], float, float]]:
        """Interpolation error at every check point: kind, point, ps, and share of the arc bound."""
        found = []
        for kind, (slew, load) in table.checks():
            simulated = table.points[(slew, load)]
            error, share = 0.0, 0.0
            for what in ("delay", "slew"):
                value = getattr(simulated, what)
                miss = abs(table.lookup(what, slew, load) - value)
                bound = max(self.bound_pct / 100.0 * abs(value), self.bound_ps)
                if miss / bound > share:
                    error, share = miss, miss / bound
            found.append((kind, (slew, load), error, share))
        return found

    def misses(self, table: EdgeTable) -> list[tuple[str, tuple[float, float], float]]:
        return [(kind, point, error) for kind, point, error, share in self.check_errors(table) if share > self.share]

    def leakage(self, cell, ports, logic: CellLogic, cells) -> dict:
        fixtures = []
        for values in itertools.product((0, 1), repeat=len(logic.inputs)):
            state = dict(zip(logic.inputs, values))
            params = dict(label=f"leakage {when_expression(state)}", cell=cell,
                          connections=connections(ports, logic.output, side_roles(state)),
                          from_ps=500.0, stop_ps=1000.0)
            fixtures.append(Fixture("leakage.sp.j2", params, ["supply", "high"], stop_ps=1000.0,
                                    tag=tuple(state.items())))
        deck = Deck(f"{cell} leakage", self.corner, cells, fixtures, 10.0)
        result = self.pool.run([deck])[0]
        # held-high inputs draw gate leakage from their own source, which counts as the cell's
        return {fixture.tag: -(measured["supply"] + measured["high"]) * self.corner.vdd * 1e12
                for fixture, measured in zip(deck.fixtures, result.require())}

    def capacitance(self, ports, arcs: list[Arc], cells, leakage) -> dict[str, dict[str, float]]:
        """Charge over swing at the middle of the index, first sensitising state of each pin."""
        slew = float(self.index[0][len(self.index[0]) // 2])
        load = float(self.index[1][len(self.index[1]) // 2])
        fixtures = []
        first = {}
        for arc in arcs:
            first.setdefault(arc.pin, arc)
        for pin, arc in first.items():
            for edge in ("rise", "fall"):
                fixtures.append(self.edge_fixture(ports, arc, edge, slew, load, tag=(pin, arc.input_edge(edge))))
        result = self.pool.run(self.decks(cells, fixtures, f"{arcs[0].cell} capacitance"))
        found: dict[str, dict[str, float]] = {}
        for deck_result in result:
            for fixture, measured in zip(deck_result.deck.fixtures, deck_result.require()):
                pin, in_edge = fixture.tag
                found.setdefault(pin, {})[in_edge] = abs(measured["input"]) / self.corner.vdd * 1e15
        return found


def additions(table: EdgeTable, misses) -> list[tuple[float | None, float | None]]:
    """Index points to add for the missed checks.

    A missed midpoint adds its own axis value. A missed centre adds the load
    where a load midpoint beside it misses too, the slew where a slew midpoint
    does, and both where neither does, so that a curve in one axis does not
    grow the other.
    """
    missed = list(dict.fromkeys((kind, point) for kind, point, _ in misses))
    slews, loads = table.slews, table.loads
    found = []
    for kind, (slew, load) in missed:
        if kind == "slew":
            found.append((slew, None))
        elif kind == "load":
            found.append((None, load))
        else:
            i = max(k for k in range(len(slews) - 1) if slews[k] < slew)
            j = max(k for k in range(len(loads) - 1) if loads[k] < load)
            by_load = any(("load", (s, load)) in missed for s in (slews[i], slews[i + 1]))
            by_slew = any(("slew", (slew, c)) in missed for c in (loads[j], loads[j + 1]))
            if by_load or by_slew:
                found.append((slew if by_slew else None, load if by_load else None))
            else:
                found.append((slew, load))
    return found


def state_key(arc: Arc, edge: str, start: bool) -> tuple[tuple[str, int], ...]:
    in_edge = arc.input_edge(edge)
    pin_value = int(in_edge == "fall") if start else int(in_edge == "rise")
    state = {**arc.side_dict, arc.pin: pin_value}
    return tuple(sorted(state.items(), key=lambda item: item[0]))


def table_energy(table: EdgeTable, index) -> np.ndarray:
    """Internal energy on the kit template index, in fJ."""
    slews, loads = index
    return np.array([[table.points[(snap(s), snap(c))].energy_fj for c in loads] for s in slews])


def group_tables(result: CellResult, group: TimingGroup, edge: str):
    """Index and delay, slew tables of a timing group. A default group over several
    states takes, at each point, the largest delay and, apart from it, the
    largest slew, because a reader without conditions times late with both."""
    tables = [result.tables[(arc, edge)] for arc in group.arcs]
    if len(tables) == 1:
        table = tables[0]
        return table.slews, table.loads, table.matrix("delay"), table.matrix("slew")
    slews = sorted(set().union(*(table.slews for table in tables)))
    loads = sorted(set().union(*(table.loads for table in tables)))
    delay = np.zeros((len(slews), len(loads)))
    slew_values = np.zeros_like(delay)
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            delay[i, j] = max(table.lookup("delay", s, c) for table in tables)
            slew_values[i, j] = max(table.lookup("slew", s, c) for table in tables)
    return slews, loads, delay, slew_values


def snap(value: float) -> float:
    """Index values rounded to 1e-4 ps or fF, so that points hash alike."""
    return round(float(value), 4)
