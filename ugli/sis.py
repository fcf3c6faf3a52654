"""Own single-input characterisation: NLDM tables with index refinement,
pin capacitance, leakage and internal energy."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .config import Corner
from .kit import Kit
from .liberty_read import KitLibrary, bilinear
from .logic import Arc, CellLogic, TimingGroup, timing_groups
from .pool import Fixture, Pool, Setting
from .stage import CellView, Stage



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


class Characteriser(Stage):
    def __init__(self, kit: Kit, library: KitLibrary, corner: Corner, pool: Pool, settings: dict):
        super().__init__(kit, library, corner, pool, settings)
        self.bound_pct = float(settings["bound_pct"])
        self.bound_ps = float(settings["bound_ps"])
        self.share = float(settings["refine_share"])
        self.rounds = int(settings["refine_rounds"])
        self.index = library.delay_index

    def point(self, fixture: Fixture, values: dict[str, float], leakage_pw: float) -> Point:
        vdd = self.corner.vdd
        window_s = (fixture.values["window"] - fixture.values["t0"]) * 1e-12
        supplied_fj = -values["supply"] * vdd * 1e15
        load_fj = fixture.values["load"] * vdd * vdd if fixture.params["out_edge"] == "rise" else 0.0
        energy = supplied_fj - load_fj - leakage_pw * 1e-12 * window_s * 1e15
        return Point(values["delay"] * 1e12, values["slew"] * 1e12, energy, values["input"] * 1e15)

    # characterisation

    def run(self, cell: str) -> CellResult:
        view = self.cell_view(cell)
        groups = timing_groups(view.logic)
        arcs = list(dict.fromkeys(arc for group in groups for arc in group.arcs))

        leakage = self.leakage(view)
        tables = {(arc, edge): EdgeTable(arc, edge, [snap(x) for x in self.index[0]], [snap(x) for x in self.index[1]])
                  for arc in arcs for edge in ("rise", "fall")}
        self.refine(view, tables, leakage)
        energy = {key: table_energy(table, self.index) for key, table in tables.items()}
        capacitance = self.capacitance(view, arcs)
        return CellResult(cell, view.logic, list(view.ports), self.kit.area(cell), groups, tables, energy,
                          capacitance, leakage)

    def simulate(self, view: CellView, wanted: list[tuple[EdgeTable, tuple[float, float]]], leakage):
        fixtures = [self.edge_fixture(view, table.arc, table.edge, slew, load, tag=(table, (slew, load)))
                    for table, (slew, load) in wanted]
        for result in self.pool.run(fixtures, Setting.of(self.corner, view.cells)):
            table, point = result.fixture.tag
            start_state = state_key(table.arc, table.edge, start=True)
            table.points[point] = self.point(result.fixture, result.require(), leakage[start_state])

    def refine(self, view: CellView, tables: dict, leakage) -> None:
        """Grid, then midpoint and centre checks; a miss adds its slew or load to that table's index."""
        pending = list(tables.values())
        for round_number in range(self.rounds + 1):
            wanted = []
            for table in pending:
                need = table.grid() + [point for _, point in table.checks()]
                wanted += [(table, point) for point in dict.fromkeys(need) if point not in table.points]
            self.simulate(view, wanted, leakage)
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

    def leakage(self, view: CellView) -> dict:
        leakage = {}
        for result in self.pool.run(self.leakage_fixtures(view), Setting.of(self.corner, view.cells)):
            measured = result.require()
            # held-high inputs draw gate leakage from their own source, which counts as the cell's
            leakage[result.fixture.tag] = -(measured["supply"] + measured["high"]) * self.corner.vdd * 1e12
        return leakage

    def capacitance(self, view: CellView, arcs: list[Arc]) -> dict[str, dict[str, float]]:
        """Charge over swing of each pin, rising and falling."""
        fixtures = self.capacitance_fixtures(view, arcs)
        found: dict[str, dict[str, float]] = {}
        for result in self.pool.run(fixtures, Setting.of(self.corner, view.cells)):
            pin, in_edge = result.fixture.tag
            found.setdefault(pin, {})[in_edge] = abs(result.require()["input"]) / self.corner.vdd * 1e15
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
