"""Refinement rounds of the skew sweeps: interval midpoints for pairs, triangle centres for triples."""

from __future__ import annotations

from typing import Callable, NamedTuple

import numpy as np
from scipy.spatial import Delaunay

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
            return
        simulate(requests)
        for part, judge in planned:
            judge(part, settings)


# pairs

def midpoint(a: tuple[float], b: tuple[float]) -> tuple[float]:
    return ((a[0] + b[0]) / 2,)


def pair_round(sweep: Sweep, settings: dict) -> Round | None:
    """Midpoints of the open intervals, and in the first round the kink of the own compositions."""
    if sweep.converged or sweep.capped or sweep.rounds >= int(settings["pair_rounds"]):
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
    """Tie-line seeds in the first round, then the centres of the triangles not yet checked."""
    if sweep.converged or sweep.capped:
        return None
    cap = int(settings["triple_cap"])
    if not sweep.vertices:
        sweep.vertices = set(sweep.points)
        # t_out creases along the tie lines of the compositions, so seed them as vertices
        seeds = []
        for point in tie_points(sweep, int(settings["triple_start_points"])):
            if point not in sweep.points and len(sweep.vertices) < cap:
                seeds.append(point)
                sweep.vertices.add(point)
        # tie lines on the start grid need no seeding round, and the centre checks start at once
        if seeds:
            return Round(sweep, [], [Request(sweep, "mis", point) for point in seeds])
    centres = triangle_centres(sweep)
    room = cap - len(sweep.points)
    if len(centres) > room:
        sweep.capped = True
        centres = centres[:max(room, 0)]
    return Round(sweep, centres, [Request(sweep, "mis", centre) for centre, _ in centres])


def judge_triple(part: Round, settings: dict) -> None:
    """A centre that misses the mean of its corners becomes a vertex."""
    sweep = part.sweep
    worst_miss, missed = 0.0, False
    for centre, vertices in part.checks:
        sweep.checked.add(vertices)
        if centre not in sweep.points or any(v not in sweep.points for v in vertices):
            continue
        line = sum(sweep.points[v][0] for v in vertices) / 3
        miss = abs(sweep.points[centre][0] - line)
        if miss > float(settings["triple_miss_ps"]):
            missed = True
            worst_miss = max(worst_miss, miss)
            sweep.vertices.add(centre)
    sweep.rounds += 1
    if part.checks and (worst_miss > 0 or not sweep.capped):
        sweep.last_miss_ps = worst_miss
    if not missed and not triangle_centres(sweep):
        sweep.converged = not sweep.capped


def tie_points(sweep: Sweep, count: int) -> list[tuple[float, float]]:
    """The point where all three compositions tie, then points along each tie line
    at the spacing of a start grid of count points a side."""
    d0, d1, d2 = sweep.delays("own")
    limit = sweep.range_ps
    axis = np.linspace(-limit, limit, count)
    points = [(d0 - d1, d0 - d2)]
    points += [(d0 - d1, float(value)) for value in axis]
    points += [(float(value), d0 - d2) for value in axis]
    points += [(float(value), float(value) + d1 - d2) for value in axis]
    inside = [point for point in points if all(abs(value) < limit for value in point)]
    return list(dict.fromkeys(inside))


def triangle_centres(sweep: Sweep) -> list:
    """Centres of triangles not yet checked, with their corners. A passing centre stays
    out of the triangulation, so that it does not split a triangle that needs no split."""
    keys = sorted(sweep.vertices)
    triangulation = Delaunay(np.array(keys))
    d0, d1, d2 = sweep.delays("own")
    ties = (lambda s1, s2: s1 - (d0 - d1), lambda s1, s2: s2 - (d0 - d2), lambda s1, s2: s2 - s1 - (d1 - d2))
    ranked = []
    for simplex in triangulation.simplices:
        vertices = tuple(sorted(keys[v] for v in simplex))
        if vertices in sweep.checked:
            continue
        centre = tuple(float(np.mean([v[axis] for v in vertices])) for axis in range(2))
        (a1, a2), (b1, b2), (c1, c2) = vertices
        area = abs((b1 - a1) * (c2 - a2) - (c1 - a1) * (b2 - a2)) / 2
        crosses = any(min(tie(*v) for v in vertices) <= 0 <= max(tie(*v) for v in vertices) for tie in ties)
        ranked.append((not crosses, -area, centre, vertices))
    # when the cap cuts a round short, the triangles on the creases are checked first
    ranked.sort()
    return [(centre, vertices) for _, _, centre, vertices in ranked]
