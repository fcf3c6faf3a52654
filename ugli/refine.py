"""Refinement rounds of the skew sweeps: interval midpoints for pairs, triangle edge midpoints for triples."""

from __future__ import annotations

import itertools
from typing import Callable, NamedTuple

import numpy as np

from .cubic import CubicTable
from .sectors import Cell, CellMesh, gaps, meets_square, split, start_cells, totals
from .table import Sweep

# the bound of a simulated point: bound(sweep, skews) in ps
Bound = Callable[[Sweep, tuple], float]


class Request(NamedTuple):
    """One fixture a sweep asks for: kind "sis" with a baseline index, or "mis" with skews."""

    sweep: Sweep
    kind: str
    what: object


class Round(NamedTuple):
    """A sweep's part of one refinement round: the checks it makes and the points they need."""

    sweep: Sweep
    checks: list
    requests: list[Request]


def refine(sweeps: list[Sweep], settings: dict, simulate: Callable[[list[Request]], None], bound: Bound) -> None:
    """Pair and triple rounds until no sweep asks for more points; each round's requests run together."""
    pairs = [sweep for sweep in sweeps if sweep.dimension == 1 and not sweep.failed]
    triples = [sweep for sweep in sweeps if sweep.dimension == 2 and not sweep.failed]
    while True:
        planned = [(pair_round(sweep, settings), judge_pair) for sweep in pairs]
        planned += [(triple_round(sweep, settings, bound), judge_triple) for sweep in triples]
        planned = [(part, judge) for part, judge in planned if part is not None]
        requests = [request for part, _ in planned for request in part.requests]
        if not requests:
            for sweep in triples:
                if not sweep.failed:
                    settle_triple_miss(sweep, settings, bound)
            return
        simulate(requests)
        for part, judge in planned:
            judge(part, settings, bound)


def shift_bound(controlling: Callable[[object, tuple], int], settings: dict) -> Bound:
    """The unseen-point bound at a simulated point: a share of its shift against the input that
    controls the output in its arrival order, with its own SIS delay, or a floor where that is more."""
    floor, fraction = float(settings["bound_ps"]), float(settings["bound_pct"]) / 100

    def bound(sweep: Sweep, skews: tuple) -> float:
        index = controlling(sweep.event, skews)
        arrival = 0.0 if index == 0 else skews[index - 1]
        shift = sweep.points[skews][0] - (arrival + sweep.baselines[index].own_delay)
        return max(floor, fraction * abs(shift))

    return bound


# pairs

def midpoint(a: tuple[float], b: tuple[float]) -> tuple[float]:
    return ((a[0] + b[0]) / 2,)


def pair_round(sweep: Sweep, settings: dict) -> Round | None:
    """Midpoints of the open intervals, and in the first round the kink of the own compositions."""
    if sweep.converged or sweep.capped or sweep.failed or sweep.rounds >= int(settings["pair_rounds"]):
        return None
    intervals = sweep.open_intervals
    if intervals is None:
        keys = sorted(sweep.points)
        intervals = list(zip(keys, keys[1:]))
    kinks = [k for k in sweep.kinks("own") if k not in sweep.points] if sweep.rounds == 0 else []
    room = int(settings["pair_cap"]) - len(sweep.points) - len(kinks)
    if len(intervals) > room:
        sweep.capped = True
        intervals = intervals[:max(room, 0)]
    if not intervals and not kinks:
        return None
    mids = [midpoint(a, b) for a, b in intervals]
    return Round(sweep, intervals, [Request(sweep, "mis", point) for point in mids + kinks])


def judge_pair(part: Round, settings: dict, bound: Bound) -> None:
    """Split every interval whose midpoint misses the straight line between its ends by more than
    the share of the least bound over the midpoint and both ends."""
    sweep = part.sweep
    following, worst_miss = [], 0.0
    for a, b in part.checks:
        mid = midpoint(a, b)
        if mid not in sweep.points:
            continue
        line = (sweep.points[a][0] + sweep.points[b][0]) / 2
        miss = abs(sweep.points[mid][0] - line)
        limit = share(sweep, (a, b), settings) * min(bound(sweep, point) for point in (mid, a, b))
        if miss > limit:
            following += [(a, mid), (mid, b)]
            worst_miss = max(worst_miss, miss)
    sweep.rounds += 1
    # a capped round checks only part of the open intervals, so an earlier miss still stands
    if part.checks and (worst_miss > 0 or not sweep.capped):
        sweep.last_miss_ps = worst_miss
    sweep.open_intervals = following
    sweep.converged = not following and not sweep.capped


# triples

def triple_round(sweep: Sweep, settings: dict, bound: Bound) -> Round | None:
    """Judge every stored check against the table as it stands, split the cells of the edges that
    miss, then ask for the new nodes and the midpoints of the edges not yet checked."""
    if sweep.converged or sweep.failed or sweep.capped:
        return None
    cap = int(settings["triple_cap"])
    if sweep.cells is None:
        spacing = 2 * sweep.range_ps / (int(settings["triple_start_points"]) - 1)
        sweep.cells = start_cells(sweep.delays("own"), sweep.range_ps, spacing)
        sweep.cell_spacing = spacing
    sweep.kept_cells = list(sweep.cells)
    judge_edges(sweep, settings, bound, split=True)

    mesh = sweep.mesh()
    unsimulated = [point for point in mesh.points if point not in sweep.points]
    room = cap - len(sweep.points) - len(unsimulated)
    if room < 0 and sweep.rounds:
        # splits that do not fit under the cap are taken back, so every node has its value
        sweep.capped = True
        sweep.cells = list(sweep.kept_cells)
        return None
    midpoints = unchecked_edges(sweep, mesh)
    if len(midpoints) > max(room, 0):
        sweep.capped = True
        midpoints = midpoints[:max(room, 0)]
    if not midpoints and not unsimulated:
        sweep.converged = not sweep.capped and sweep.unresolved_ps == 0 and not sweep.standing
        return None
    return Round(sweep, midpoints, [Request(sweep, "mis", point) for point in unsimulated + midpoints])


def judge_triple(part: Round, settings: dict, bound: Bound) -> None:
    """Checks are judged at the start of the next round, once every node has its value."""
    part.sweep.rounds += 1


def settle_triple_miss(sweep: Sweep, settings: dict, bound: Bound) -> None:
    """The largest miss and the edges that stand unchecked, against the final table."""
    if not all(point in sweep.points for point in sweep.mesh().points):
        sweep.cells = list(sweep.kept_cells)
    judge_edges(sweep, settings, bound, split=False)
    sweep.unchecked = len(unchecked_edges(sweep, sweep.mesh()))


def edge_cells(mesh: CellMesh) -> dict:
    """Every triangle edge, with the cells and the far corners of the triangles holding it."""
    found = {}
    for cell, corners in mesh.triangles():
        for a, b in itertools.combinations(corners, 2):
            far = next(corner for corner in corners if corner not in (a, b))
            cells, corners_far = found.setdefault((a, b), ([], []))
            if cell not in cells:
                cells.append(cell)
            corners_far.append(far)
    return found


def edge_midpoint(a: tuple, b: tuple) -> tuple[float, float]:
    return ((a[0] + b[0]) / 2, (a[1] + b[1]) / 2)


def unchecked_edges(sweep: Sweep, mesh: CellMesh) -> list[tuple[float, float]]:
    """Midpoints not yet simulated, those on or next to a tie line first, then the longest."""
    delays = sweep.delays("own")
    ranked = []
    for (a, b) in edge_cells(mesh):
        middle = edge_midpoint(a, b)
        if middle in sweep.points:
            continue
        near = near_tie(sweep, (a, b), delays)
        ranked.append((not near, -np.hypot(b[0] - a[0], b[1] - a[1]), middle))
    ranked.sort()
    return list(dict.fromkeys(middle for _, _, middle in ranked))


def near_tie(sweep: Sweep, points, delays: list[float]) -> bool:
    """Whether any of the points lies within one input ramp of an own tie line."""
    for point in points:
        total = totals(point, delays) if len(point) == 2 else (delays[0], point[0] + delays[1])
        if any(abs(x - y) <= sweep.ramp_ps + 1e-9 for x, y in itertools.combinations(total, 2)):
            return True
    return False


def share(sweep: Sweep, points, settings: dict) -> float:
    delays = sweep.delays("own")
    return float(settings["tie_share" if near_tie(sweep, points, delays) else "share"])


def judge_edges(sweep: Sweep, settings: dict, bound: Bound, split: bool) -> None:
    """Each edge whose midpoint is simulated, against the table of the nodes: a miss above the share
    of the least bound over the midpoint, the edge's ends and the far corners splits the cells holding
    the edge, across it. Splits whose new nodes are all simulated are judged again at once."""
    for attempt in range(LEFT_STANDING_SPLITS + 1):
        mesh = sweep.mesh()
        if not all(point in sweep.points for point in mesh.points):
            return
        edges = edge_cells(mesh)
        limits = {}
        for (a, b), (cells, far) in edges.items():
            middle = edge_midpoint(a, b)
            if middle in sweep.points:
                limits[(a, b)] = (share(sweep, (a, b, middle), settings)
                                  * min(bound(sweep, point) for point in (middle, a, b, *far)))
        cubic = CubicTable(mesh, sweep.points)
        sweep.linear = linear_triangles(sweep, mesh, limits, cubic)
        table = sweep.table(cubic)
        worst, missed = 0.0, []
        for (a, b), limit in limits.items():
            middle = edge_midpoint(a, b)
            miss = abs(sweep.points[middle][0] - table.value(middle))
            worst = max(worst, miss)
            if miss > limit:
                missed.append((miss, a, b, edges[(a, b)][0]))
        sweep.last_miss_ps = worst
        sweep.standing = len(missed)
        if not split:
            return
        sweep.unresolved_ps = split_edges(sweep, mesh, missed) if missed else 0.0
        if not missed or attempt == LEFT_STANDING_SPLITS:
            return


def linear_triangles(sweep: Sweep, mesh: CellMesh, limits: dict, cubic: CubicTable) -> frozenset:
    """Triangles whose checked edges the cubic misses past their limit and by more than a straight
    line would: beside a bend the slopes of the fits are wrong, and the cubic rings where a line does not."""
    linear = set()
    for _, corners in mesh.triangles():
        cubic_miss, line_miss, limit = 0.0, 0.0, float("inf")
        for a, b in itertools.combinations(corners, 2):
            if (a, b) not in limits:
                continue
            middle = edge_midpoint(a, b)
            value = sweep.points[middle][0]
            cubic_miss = max(cubic_miss, abs(value - cubic.value(middle)))
            line_miss = max(line_miss, abs(value - (sweep.points[a][0] + sweep.points[b][0]) / 2))
            limit = min(limit, limits[(a, b)])
        if cubic_miss > limit and cubic_miss > line_miss:
            linear.add(corners)
    return frozenset(linear)


LEFT_STANDING_SPLITS = 4


def split_edges(sweep: Sweep, mesh: CellMesh, missed: list) -> float:
    """Split the cells holding each missed edge: an edge along x in x, along y in y, a slanted one
    where the bend is. Returns the largest miss that no split could mend."""
    delays = sweep.delays("own")
    splits, unresolved = {}, 0.0
    for miss, a, b, cells in missed:
        for cell in cells:
            (xa, ya), (xb, yb) = gaps(a, cell.order, delays), gaps(b, cell.order, delays)
            length = np.hypot(xb - xa, yb - ya)
            if abs(yb - ya) <= 1e-9 * length:
                wanted = [True, False]
            elif abs(xb - xa) <= 1e-9 * length:
                wanted = [False, True]
            else:
                estimates = bend_estimates(sweep, mesh, cell)
                wanted = [estimate is not None and estimate >= miss / 4 for estimate in estimates]
                if not any(wanted):
                    wanted = [estimate is None for estimate in estimates]
                if not any(wanted):
                    wanted = [True, True]
            parts = [parts_for(width) if want else 1
                     for want, width in zip(wanted, (cell.x1 - cell.x0, cell.y1 - cell.y0))]
            if parts == [1, 1]:
                unresolved = max(unresolved, miss)
                continue
            before = splits.get(cell, (1, 1))
            splits[cell] = (max(before[0], parts[0]), max(before[1], parts[1]))
    if splits:
        sweep.cells = [child for cell in sweep.cells
                       for child in (split(cell, *splits[cell]) if cell in splits else [cell])
                       if cell not in splits or meets_square(child, delays, sweep.range_ps)]
    return unresolved


# a cell narrower than twice this is not split: ngspice's own scatter is near the miss it could mend
SPLIT_FLOOR_PS = 1.0


def parts_for(width: float) -> int:
    """A side is cut in two, unless its halves would be narrower than the floor. A cubic's miss
    falls 16 times with a halving, and more parts filled whole cells beside a bend with points."""
    return 2 if width / 2 >= SPLIT_FLOOR_PS else 1


def bend_estimates(sweep: Sweep, mesh: CellMesh, cell: Cell) -> list[float | None]:
    """The miss that the bend of t_out along x, and along y, would give across the cell.

    Along each side of the cell, the change of slope at the cell's edges against
    the points just outside it, scaled to the cell: for a steady curvature c
    over equal steps h it is c h^2 / 4, twice the exact miss at the middle of
    the interval and so on the safe side. None where no point lies outside.
    """
    found = []
    for along_x, low, high, sides in ((True, cell.x0, cell.x1, (cell.y0, cell.y1)),
                                      (False, cell.y0, cell.y1, (cell.x0, cell.x1))):
        changes = []
        for fixed in sides:
            neighbours = mesh.line_neighbours(cell.order, along_x, fixed, low, high)
            if neighbours is None:
                continue
            before, first, last, after = neighbours
            width = last[0] - first[0]
            for run in ((before, first, last), (first, last, after)):
                if run[0] is None or run[2] is None or any(point not in sweep.points for _, point in run):
                    continue
                (g0, p0), (g1, p1), (g2, p2) = run
                if g1 - g0 <= 0 or g2 - g1 <= 0:
                    continue
                v0, v1, v2 = (sweep.points[p][0] for p in (p0, p1, p2))
                change = abs((v2 - v1) / (g2 - g1) - (v1 - v0) / (g1 - g0))
                changes.append(change * width ** 2 / (2 * (g2 - g0)))
        found.append(max(changes) if changes else None)
    return found
