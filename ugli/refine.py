"""Refinement rounds of the skew sweeps: interval midpoints for pairs, triangle centres for triples."""

from __future__ import annotations

import itertools
from typing import Callable, NamedTuple

from .sectors import Cell, CellMesh, area, meets_square, split, start_cells, ties
from .table import Sweep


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


def refine(sweeps: list[Sweep], settings: dict, simulate: Callable[[list[Request]], None]) -> None:
    """Pair and triple rounds until no sweep asks for more points; each round's requests run together."""
    pairs = [sweep for sweep in sweeps if sweep.dimension == 1 and not sweep.failed]
    triples = [sweep for sweep in sweeps if sweep.dimension == 2 and not sweep.failed]
    while True:
        planned = [(pair_round(sweep, settings), judge_pair) for sweep in pairs]
        planned += [(triple_round(sweep, settings), judge_triple) for sweep in triples]
        planned = [(part, judge) for part, judge in planned if part is not None]
        requests = [request for part, _ in planned for request in part.requests]
        if not requests:
            for sweep in triples:
                if not sweep.failed:
                    settle_triple_miss(sweep)
            return
        simulate(requests)
        for part, judge in planned:
            judge(part, settings)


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


def judge_pair(part: Round, settings: dict) -> None:
    """Split every interval whose midpoint misses the straight line between its ends."""
    sweep = part.sweep
    following, worst_miss = [], 0.0
    for a, b in part.checks:
        mid = midpoint(a, b)
        if mid not in sweep.points:
            continue
        line = (sweep.points[a][0] + sweep.points[b][0]) / 2
        miss = abs(sweep.points[mid][0] - line)
        if miss > float(settings["pair_miss_ps"]):
            following += [(a, mid), (mid, b)]
            worst_miss = max(worst_miss, miss)
    sweep.rounds += 1
    # a capped round checks only part of the open intervals, so an earlier miss still stands
    if part.checks and (worst_miss > 0 or not sweep.capped):
        sweep.last_miss_ps = worst_miss
    sweep.open_intervals = following
    sweep.converged = not following and not sweep.capped


# triples

def triple_round(sweep: Sweep, settings: dict) -> Round | None:
    """The cell corners not yet simulated, and the centres of the triangles not yet checked."""
    if sweep.converged or sweep.failed or sweep.capped:
        return None
    cap = int(settings["triple_cap"])
    if sweep.cells is None:
        spacing = 2 * sweep.range_ps / (int(settings["triple_start_points"]) - 1)
        sweep.cells = start_cells(sweep.delays("own"), sweep.range_ps, spacing)
        sweep.cell_spacing = spacing
        sweep.kept_cells = list(sweep.cells)
    mesh = sweep.mesh()
    unsimulated = [point for point in mesh.points if point not in sweep.points]
    room = cap - len(sweep.points) - len(unsimulated)
    if room < 0 and sweep.rounds:
        # splits that do not fit under the cap are taken back, so every vertex has its value
        sweep.capped = True
        sweep.cells = list(sweep.kept_cells)
        return None
    centres = triangle_centres(sweep, mesh)
    if len(centres) > max(room, 0):
        sweep.capped = True
        centres = centres[:max(room, 0)]
    if not centres and not unsimulated:
        sweep.converged = not sweep.capped and sweep.unresolved_ps == 0
        return None
    return Round(sweep, centres, [Request(sweep, "mis", point) for point in unsimulated + [c[0] for c in centres]])


def settle_triple_miss(sweep: Sweep) -> None:
    """The largest centre miss over the triangles that stand, and how many of them were never checked."""
    triangles = [corners for _, corners in sweep.mesh().triangles()]
    sweep.last_miss_ps = max([sweep.misses.get(corners, 0.0) for corners in triangles], default=0.0)
    sweep.unchecked = sum(1 for corners in triangles if corners not in sweep.checked)


def judge_triple(part: Round, settings: dict) -> None:
    """A triangle whose centre misses the mean of its corners has its cell split across the
    bend of t_out: in x, in y, or in both where the bend is not along one of them."""
    sweep = part.sweep
    limit = float(settings["triple_miss_ps"])
    worst_miss = 0.0
    sweep.kept_cells = list(sweep.cells)
    missed = []
    for centre, corners, cell in part.checks:
        sweep.checked.add(corners)
        if centre not in sweep.points or any(v not in sweep.points for v in corners):
            continue
        line = sum(sweep.points[v][0] for v in corners) / 3
        miss = abs(sweep.points[centre][0] - line)
        sweep.misses[corners] = miss
        if miss > limit:
            worst_miss = max(worst_miss, miss)
            missed.append((miss, cell))
    if not sweep.capped:
        split_cells(sweep, missed, limit, False)
        # a split need not cut every missed triangle (a thin one beside a side can lie wholly in one
        # part), and a checked triangle is never checked again, so those still standing split again
        for attempt in range(LEFT_STANDING_SPLITS + 1):
            standing = [(sweep.misses[corners], cell) for cell, corners in sweep.mesh().triangles()
                        if sweep.misses.get(corners, 0.0) > limit]
            if not standing:
                break
            if attempt == LEFT_STANDING_SPLITS:
                sweep.unresolved_ps = max(sweep.unresolved_ps, max(miss for miss, _ in standing))
                break
            split_cells(sweep, standing, limit, True)
    sweep.rounds += 1
    if part.checks and (worst_miss > 0 or not sweep.capped):
        sweep.last_miss_ps = max(worst_miss, sweep.unresolved_ps)


LEFT_STANDING_SPLITS = 4


def split_cells(sweep: Sweep, missed: list[tuple[float, Cell]], limit: float, both: bool) -> None:
    """Split the cell of every missed triangle, in both directions where both is set."""
    mesh = sweep.mesh()
    splits = {}
    for miss, cell in missed:
        if both:
            wanted = [True, True]
        else:
            # split where the bend is; with no neighbour to tell, split the unknown direction, else both
            estimates = bend_estimates(sweep, mesh, cell)
            wanted = [estimate is not None and estimate >= miss / 4 for estimate in estimates]
            if not any(wanted):
                wanted = [estimate is None for estimate in estimates]
            if not any(wanted):
                wanted = [True, True]
        parts = [parts_for(miss, limit, width) if want else 1
                 for want, width in zip(wanted, (cell.x1 - cell.x0, cell.y1 - cell.y0))]
        if parts == [1, 1]:
            sweep.unresolved_ps = max(sweep.unresolved_ps, miss)
            continue
        before = splits.get(cell, (1, 1))
        splits[cell] = (max(before[0], parts[0]), max(before[1], parts[1]))
    if splits:
        delays = sweep.delays("own")
        sweep.cells = [child for cell in sweep.cells
                       for child in (split(cell, *splits[cell]) if cell in splits else [cell])
                       if cell not in splits or meets_square(child, delays, sweep.range_ps)]


# a cell narrower than twice this is not split: ngspice's own scatter is near the miss it could mend
SPLIT_FLOOR_PS = 1.0
MOST_PARTS = 4


def parts_for(miss: float, limit: float, width: float) -> int:
    """Equal parts a cell side is cut into: a miss that grows with the square of the size
    needs sqrt(miss / limit) of them, rounded up to a power of two so that neighbours line up."""
    wanted = 2
    while wanted < MOST_PARTS and wanted * wanted * limit < miss:
        wanted *= 2
    while wanted > 1 and width / wanted < SPLIT_FLOOR_PS:
        wanted //= 2
    return wanted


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


def triangle_centres(sweep: Sweep, mesh: CellMesh) -> list:
    """Centres of the triangles not yet checked, with their corners and cell."""
    delays = sweep.delays("own")
    ranked = []
    for cell, corners in mesh.triangles():
        if corners in sweep.checked:
            continue
        centre = (sum(v[0] for v in corners) / 3, sum(v[1] for v in corners) / 3)
        creased = any(ties(a, delays) & ties(b, delays) for a, b in itertools.combinations(corners, 2))
        ranked.append((not creased, -area(list(corners)), centre, corners, cell))
    # when the cap cuts a round short, the triangles along the creases are checked first
    ranked.sort()
    return [(centre, corners, cell) for _, _, centre, corners, cell in ranked]
