"""Skew sweep tables: output times over skew and their errors against static timing."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .logic import Event
from .cubic import CubicTable
from .sectors import CellMesh, ties

SOURCES = ("own", "kit")
TIE_PS = 1e-6


@dataclass(frozen=True)
class Condition:
    slew: float
    load: float

    @property
    def label(self) -> str:
        return f"{self.slew:g}ps_{self.load:g}fF"


@dataclass
class Baseline:
    """SIS delay of one switching pin at the side state it sees in the event."""

    pin: str
    side: dict
    in_edge: str
    own_delay: float = float("nan")
    own_slew: float = float("nan")
    kit_delay: float = float("nan")
    fallback: bool = False


def composition(skews: tuple[float, ...], delays: list[float]) -> tuple[float, float, int, int]:
    """t_late, t_early and the index of the pin each one takes. The first pin arrives at 0."""
    arrivals = [0.0, *skews]
    totals = [arrival + delay for arrival, delay in zip(arrivals, delays)]
    late = int(np.argmax(totals))
    early = int(np.argmin(totals))
    return totals[late], totals[early], late, early


def tied(skews: tuple[float, ...], delays: list[float], value: float) -> list[int]:
    """Every pin whose arrival plus delay equals value: at a kink STA may take any of them."""
    arrivals = [0.0, *skews]
    return [k for k, (arrival, delay) in enumerate(zip(arrivals, delays)) if abs(arrival + delay - value) <= TIE_PS]


def settled(change_ps: float, limit_ps: float) -> bool:
    return abs(change_ps) < limit_ps


def largest_change(changes: list[float]) -> float:
    """The end-error change of largest size, with its sign; ties keep the first."""
    if not changes:
        raise ValueError("no end points to judge settling on")
    return max(changes, key=abs)


@dataclass(eq=False)
class Sweep:
    """One event at one condition: t_out over skew, with the state of its settling and refinement.

    We store t_out, the output crossing measured from the first pin's input
    crossing, because it is smooth in skew. S and F are derived from it with
    the analytic t_late and t_early, whose kinks are known exactly. Sweeps
    compare by identity, so that a sweep can key a dict.
    """

    event: Event
    condition: Condition
    baselines: list[Baseline]
    range_ps: float = 0.0
    settle_change_ps: float = 0.0
    settled: bool = False
    end_offsets: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)  # skews tuple -> (t_out ps, output slew ps)
    rounds: int = 0
    converged: bool = False
    capped: bool = False
    last_miss_ps: float = 0.0
    extra_crossings: int = 0
    failed: dict = field(default_factory=dict)
    # refinement state: a pair's intervals still open (None before its first round), a triple's cells
    open_intervals: list | None = None
    cells: list | None = field(default=None, repr=False)
    cell_spacing: float = 0.0
    kept_cells: list | None = field(default=None, repr=False)
    unresolved_ps: float = 0.0
    standing: int = 0
    unchecked: int = 0
    # one input ramp, the reach of the bend beside a tie line
    ramp_ps: float = 0.0
    # triangles of a triple's table read linearly, as corner tuples
    linear: frozenset = frozenset()
    # unseen points, drawn before any deck runs, and what the bench is given to judge
    unseen_draw: list = field(default_factory=list)
    predicted: list = field(default_factory=list)
    controls: list = field(default_factory=list)
    extremes: list = field(default_factory=list)
    _mesh: tuple | None = field(default=None, repr=False, compare=False)
    _table: tuple | None = field(default=None, repr=False, compare=False)
    _errors: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def dimension(self) -> int:
        return len(self.event.pins) - 1

    def delays(self, source: str) -> list[float]:
        return [getattr(baseline, f"{source}_delay") for baseline in self.baselines]

    def kinks(self, source: str) -> list[tuple[float, ...]]:
        """Skews where two compositions cross, inside the range."""
        delays = self.delays(source)
        found = []
        if self.dimension == 1:
            found.append((delays[0] - delays[1],))
        else:
            # each tie line at the places along it where the refined cells put vertices on the own one
            d0, d1, d2 = delays
            along = self.tie_vertices()
            found += [(d0 - d1, s2) for s2 in along[0]]
            found += [(s1, d0 - d2) for s1 in along[1]]
            found += [(s1, s1 + d1 - d2) for s1 in along[2]]
            found.append((d0 - d1, d0 - d2))
        limit = self.range_ps
        return [point for point in found if all(abs(value) <= limit for value in point)]

    def tie_vertices(self) -> tuple[list[float], list[float], list[float]]:
        """Mesh vertices on the own tie lines A = B (their s2), A = C and B = C (their s1)."""
        delays = self.delays("own")
        along = ([], [], [])
        for point in self.mesh().points:
            tied_pairs = ties(point, delays)
            for line, (pair, axis) in enumerate((((0, 1), 1), ((0, 2), 0), ((1, 2), 0))):
                if pair in tied_pairs:
                    along[line].append(point[axis])
        return tuple(sorted(values) for values in along)

    def interpolate(self, skews: tuple[float, ...]) -> float:
        if self.dimension == 1:
            keys = sorted(self.points)
            xs = [key[0] for key in keys]
            return float(np.interp(skews[0], xs, [self.points[key][0] for key in keys]))
        return self.table().value(tuple(skews))

    def table(self, fitted: CubicTable | None = None) -> CubicTable:
        """The cubic table of a triple on the nodes of its mesh; fitted, a table of the same mesh,
        lends its fits."""
        mesh = self.mesh()
        if self._table is None or self._table[0] is not mesh or self._table[1] != self.linear:
            if fitted is not None and fitted.mesh is mesh:
                table = fitted.with_linear(self.linear)
            else:
                table = CubicTable(mesh, self.points, self.linear)
            self._table = (mesh, self.linear, table)
        return self._table[2]

    def mesh(self) -> CellMesh:
        """The triangles of a triple's cells, as refinement left them."""
        if self.cells is None:
            raise ValueError(f"{self.event.name} {self.condition.label}: the triple has no cells yet")
        key = tuple(self.cells)
        if self._mesh is None or self._mesh[0] != key:
            self._mesh = (key, CellMesh(self.cells, self.delays("own"), self.range_ps, self.cell_spacing))
        return self._mesh[1]

    def errors(self, source: str) -> list[dict]:
        """S and F at every table point and every kink of the compositions.

        The verdicts, the CSV, the plots and the extremes all read them, so they are
        kept until the table or the baselines change; points are only ever added.
        """
        delays = self.delays(source)
        key = (len(self.points), tuple(delays), tuple(self.cells) if self.cells is not None else None)
        if self._errors.get(source, (None,))[0] == key:
            return self._errors[source][1]
        rows = []
        evaluation = list(self.points) + self.kinks(source)
        for skews in dict.fromkeys(evaluation):
            t_out = self.points[skews][0] if skews in self.points else self.interpolate(skews)
            t_late, t_early, late, early = composition(skews, delays)
            arrivals = [0.0, *skews]
            rows.append(dict(skews=skews, t_out=t_out, slow=t_out - t_late, fast=t_out - t_early,
                             late_pin=self.baselines[late].pin, early_pin=self.baselines[early].pin,
                             late_delay=delays[late], early_delay=delays[early],
                             late_mis=t_out - arrivals[late], early_mis=t_out - arrivals[early],
                             late_tied=[(self.baselines[k].pin, delays[k]) for k in tied(skews, delays, t_late)],
                             early_tied=[(self.baselines[k].pin, delays[k]) for k in tied(skews, delays, t_early)]))
        self._errors[source] = (key, rows)
        return rows
