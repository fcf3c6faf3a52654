"""Unseen skews: drawn before any deck runs, predicted from the tables, judged by benches/unseen.py."""

from __future__ import annotations

import json
import math
import shutil
import zlib
from pathlib import Path

import numpy as np

from .files import replacing
from .logic import CellLogic
from .mis import controlling
from .table import SOURCES, Sweep

FORMAT = 1


def draw(seed: int, sweep: Sweep, count: int, start_range: float, ramp: float) -> list[tuple[bool, tuple]]:
    """count points from a stream of the sweep's own, as (scaled, skews).

    Half are uniform over the range, kept in units of it (scaled) because the
    range may still double while settling. The other half lie within one input
    ramp of a tie line of the kit delays, where t_out creases, and inside the
    start range, in picoseconds. The stream is seeded with the cell, event and
    condition, so a narrowed sweep of one event draws what the whole sweep draws.
    """
    label = f"{sweep.event.cell} {sweep.event.name} {sweep.condition.label}"
    generator = np.random.Generator(np.random.PCG64([seed, zlib.crc32(label.encode())]))
    uniform = count - count // 2
    found = [(True, tuple(float(v) for v in row)) for row in generator.uniform(-1.0, 1.0, (uniform, sweep.dimension))]
    delays = [baseline.kit_delay for baseline in sweep.baselines]
    for _ in range(100 * count):
        if len(found) == count:
            break
        offset = float(generator.uniform(-ramp, ramp))
        along = float(generator.uniform(-start_range, start_range))
        if sweep.dimension == 1:
            point = (delays[0] - delays[1] + offset,)
        else:
            line = int(generator.integers(3))
            point = [(delays[0] - delays[1] + offset, along), (along, delays[0] - delays[2] + offset),
                     (along, along + delays[1] - delays[2] + offset)][line]
        if all(abs(value) <= start_range for value in point):
            found.append((False, tuple(point)))
    if len(found) < count:
        raise ValueError(f"{label}: no tie line of the kit delays comes within one ramp of the start range")
    return found


def assign(sweeps: list[Sweep], settings: dict, start_range, ramp) -> None:
    """Give every sweep its unseen points before the first deck runs.

    start_range(sweep) and ramp(sweep) give the sweep's start range and input ramp in ps.
    """
    seed = int(settings["seed"])
    for sweep in sweeps:
        count = int(settings["pair_points" if sweep.dimension == 1 else "triple_points"])
        sweep.unseen_draw = draw(seed, sweep, count, start_range(sweep), ramp(sweep))


def skews(sweep: Sweep) -> list[tuple[float, ...]]:
    """The unseen points at the sweep's final range."""
    return [tuple(value * sweep.range_ps if scaled else value for value in point) for scaled, point in sweep.unseen_draw]


def _row(logic: CellLogic, sweep: Sweep, name: str, point: tuple[float, ...], t_out: float) -> dict:
    index = controlling(logic, sweep.event, point)
    return {"id": f"{sweep.event.name}/{sweep.condition.label}/{name}",
            "skews_ps": [round(value, 6) for value in point],
            "arrivals_ps": [0.0] + [round(value, 6) for value in point],
            "t_out_ps": round(t_out, 6), "controlling": sweep.event.pins[index]}


def predictions(logic: CellLogic, sweep: Sweep) -> list[dict]:
    """The table read at the unseen points by the interpolation the report uses."""
    return [_row(logic, sweep, f"u{k}", point, sweep.interpolate(point)) for k, point in enumerate(skews(sweep))]


def controls(logic: CellLogic, sweep: Sweep) -> list[dict]:
    """Two table points the sweep simulated, near its own tie point and near its first unseen point,
    whose t_out the bench must reproduce: a check of the two deck paths against each other."""
    delays = sweep.delays("own")
    tie = (delays[0] - delays[1],) if sweep.dimension == 1 else (delays[0] - delays[1], delays[0] - delays[2])
    simulated = sorted(sweep.mesh().points) if sweep.dimension == 2 else sorted(sweep.points)
    chosen = []
    for target in (tie, skews(sweep)[0]):
        nearest = min(simulated, key=lambda point: (max(abs(a - b) for a, b in zip(point, target)), point))
        if nearest not in chosen:
            chosen.append(nearest)
    return [_row(logic, sweep, f"c{k}", point, sweep.points[point][0]) for k, point in enumerate(chosen)]


def extremes(logic: CellLogic, sweep: Sweep) -> list[dict]:
    """The skews of every worst value that the report's actions rest on at this sweep's condition:
    per baseline and pin, the largest slow-down where STA late takes the pin and the least speed-up
    where STA early takes it, with t_out as the report read it."""
    found = []
    for source in SOURCES:
        rows = sweep.errors(source)
        for pin in sweep.event.pins:
            late = [row for row in rows if pin in [name for name, _ in row["late_tied"]]]
            early = [row for row in rows if pin in [name for name, _ in row["early_tied"]]]
            if late:
                found.append(max(late, key=lambda row: row["slow"]))
            if early:
                found.append(min(early, key=lambda row: row["fast"]))
    points = list(dict.fromkeys(tuple(row["skews"]) for row in found))
    rows = {tuple(row["skews"]): row for row in found}
    return [_row(logic, sweep, f"x{k}", point, rows[point]["t_out"]) for k, point in enumerate(points)]


def predict(logic: CellLogic, sweeps: list[Sweep]) -> None:
    """Each measured sweep's predictions, controls and extremes."""
    for sweep in sweeps:
        if sweep.failed:
            sweep.predicted, sweep.controls, sweep.extremes = [], [], []
            continue
        sweep.predicted = predictions(logic, sweep)
        sweep.controls = controls(logic, sweep)
        sweep.extremes = extremes(logic, sweep)


def write(path: Path, logic: CellLogic, function: str, liberty: Path, corner, seed: int, sweeps: list[Sweep],
          left_out: dict, generator: str) -> None:
    """The prediction file that benches/unseen.py reads. Every sweep of the run is listed; one that
    failed carries its reason and nothing to predict, and the bench fails on it."""
    entries = []
    for sweep in sweeps:
        entries.append(entry(sweep, output_edge=sweep.event.output_edge, left_out=left_out.get(sweep.event.name),
                             expected_points=len(sweep.unseen_draw), points=sweep.predicted,
                             controls=sweep.controls, extremes=sweep.extremes))
    write_document(path, FORMAT, logic, function, liberty, corner, seed, entries, generator)


def entry(sweep, **fields) -> dict:
    """A sweep's event, condition, range and status, then its own fields; one that failed names its first failure."""
    found = {"event": sweep.event.name, "pins": list(sweep.event.pins), "edges": list(sweep.event.edges),
             "side": sweep.event.side_dict, "slew_ps": sweep.condition.slew, "load_ff": sweep.condition.load,
             "range_ps": sweep.range_ps, "status": "measured"}
    if sweep.failed:
        first = next(iter(sweep.failed.values()))
        found["status"] = f"not measured: {len(sweep.failed)} fixtures failed; first: {first}"
    return {**found, **fields}


def write_document(path: Path, number: int, logic: CellLogic, function: str, liberty: Path, corner, seed: int,
                   entries: list, generator: str) -> None:
    document = {"format": number, "generator": generator, "cell": logic.name, "output": logic.output,
                "function": function, "liberty": str(liberty), "corner": corner.name, "vdd": corner.vdd,
                "seed": seed, "sweeps": entries}
    with replacing(path) as temporary:
        temporary.write_text(json.dumps(document, indent=1) + "\n")


class JudgedError(Exception):
    pass


def judged(folder: Path, sweeps: list[Sweep]) -> dict:
    """The bench's worst ratio per sweep, from unseen.json beside the predictions, for every sweep
    whose points it judged as they are predicted now; a sweep missing from the result is not judged."""
    path = folder / "unseen.json"
    if not path.is_file():
        return {}
    try:
        found = {}
        for record in json.loads(path.read_text())["points"]:
            if record["kind"] == "unseen":
                found[record["id"]] = (float(record["t_out_ps"]), float(record["ratio"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise JudgedError(f"{path}: {error!r}") from error
    worst = {}
    for sweep in sweeps:
        ratios = []
        for row in sweep.predicted:
            seen = found.get(row["id"])
            if seen is None or not math.isclose(seen[0], row["t_out_ps"], abs_tol=1e-6):
                break
            ratios.append(seen[1])
        else:
            if ratios:
                worst[sweep] = max(ratios)
    return worst


# hazards

HAZARD_FORMAT = 1
BELOW_LEAST_PS = 2.0


def draw_hazard(seed: int, sweep, count: int) -> list[tuple]:
    """Shares of the sweep's own stream, fixed before any deck runs: count points, half
    uniform along a start ray and half near a reported onset, and two directions per
    triple sector for the check below its least onset."""
    label = f"{sweep.event.cell} {sweep.event.name} {sweep.condition.label} hazard"
    generator = np.random.Generator(np.random.PCG64([seed, zlib.crc32(label.encode())]))
    uniform = count - count // 2
    found = [("uniform", float(generator.random()), float(generator.random())) for _ in range(uniform)]
    found += [("near", float(generator.random()), float(generator.random()), float(generator.random()))
              for _ in range(count // 2)]
    if sweep.dimension == 2:
        found += [("below", sector, float(generator.uniform(0.05, 0.95))) for sector in range(6) for _ in range(2)]
    return found


def assign_hazards(sweeps: list, settings: dict) -> None:
    seed = int(settings["seed"])
    for sweep in sweeps:
        count = int(settings["pair_points" if sweep.dimension == 1 else "triple_points"])
        sweep.unseen_draw = draw_hazard(seed, sweep, count)


def ray_prediction(sweep, ray, distance: float) -> tuple[str | None, float | None]:
    """Type, and width where full, read off the ray's simulated points: None where the
    neighbours differ in type (inside a final onset interval)."""
    run = sweep.ray_points(ray)
    below = [(d, r) for d, r in run if d <= distance]
    above = [(d, r) for d, r in run if d >= distance]
    if not below or not above:
        return None, None
    (d0, r0), (d1, r1) = below[-1], above[0]
    if r0.kind != r1.kind:
        return None, None
    if r0.kind != "full":
        return r0.kind, None
    if d1 == d0:
        return "full", r0.width
    return "full", r0.width + (r1.width - r0.width) * (distance - d0) / (d1 - d0)


def ray_sectors(sweep, ray) -> set[int]:
    """The sides or sectors a start ray belongs to; a triple's corner ray borders two."""
    if sweep.dimension == 1:
        return {int(ray.position)}
    if ray.position == int(ray.position):
        return {int(ray.position), (int(ray.position) - 1) % 6}
    return {int(ray.position)}


def hazard_onsets(sweep, step_ps: float) -> list:
    from .glitch import sides

    found = {}
    for side in sides(sweep, step_ps):
        for onset in (side.runt, side.full):
            # two sectors often share their least onset on the corner ray between them
            if onset is not None and onset.resolved:
                found.setdefault((onset.ray.position, onset.predicate), onset)
    return list(found.values())


def predict_hazards(sweeps: list, step_ps: float, ramp) -> None:
    """The bench's points and onsets of each measured hazard sweep."""
    from .glitch import sides
    from .hazard import direction, point_on

    for sweep in sweeps:
        sweep.predicted, sweep.onsets_listed = [], []
        if sweep.failed:
            continue
        name = f"{sweep.event.name}/{sweep.condition.label}"
        onsets = hazard_onsets(sweep, step_ps)
        sweep.onsets_listed = [{"id": f"{name}/o{k}", "kind": onset.predicate,
                                "direction": [round(v, 9) for v in onset.ray.direction],
                                "spread_ps": round(onset.at, 6), "skews_ps": list(onset.skews)}
                               for k, onset in enumerate(onsets)]
        found = sides(sweep, step_ps)
        least_runt = {side.sector: side.runt for side in found if side.runt is not None}
        starts = sorted((ray for ray in sweep.rays if ray.start and ray_sectors(sweep, ray) & set(least_runt)),
                        key=lambda ray: ray.position)
        reach = max(ramp(sweep), 2 * BELOW_LEAST_PS)
        rows = []
        for k, drawn in enumerate(sweep.unseen_draw):
            if drawn[0] == "uniform":
                if not starts:
                    continue
                ray = starts[min(int(drawn[1] * len(starts)), len(starts) - 1)]
                distance = drawn[2] * sweep.range_ps
                kind, width = ray_prediction(sweep, ray, distance)
                rows.append((f"h{k}", ray.direction, distance, kind, width))
            elif drawn[0] == "near":
                if not onsets:
                    continue
                onset = onsets[min(int(drawn[1] * len(onsets)), len(onsets) - 1)]
                offset = BELOW_LEAST_PS + drawn[3] * (reach - BELOW_LEAST_PS)
                sign = 1.0 if drawn[2] < 0.5 else -1.0
                distance = onset.at + sign * offset
                if not 0 <= distance <= sweep.range_ps:
                    distance = onset.at - sign * offset
                distance = min(max(distance, 0.0), sweep.range_ps)
                kind, width = ray_prediction(sweep, onset.ray, distance)
                rows.append((f"h{k}", onset.ray.direction, distance, kind, width))
            else:
                _, sector, share = drawn
                onset = least_runt.get(sector)
                if onset is None or onset.at - BELOW_LEAST_PS <= 0:
                    continue
                rows.append((f"b{k}", direction(2, sector + share), onset.at - BELOW_LEAST_PS, "none", None))
        # a side or sector without pulses is claimed clear up to the range end
        for sector in sweep.sectors():
            if sector in least_runt:
                continue
            position = float(sector) if sweep.dimension == 1 else sector + 0.5
            ray = next(ray for ray in sweep.rays if ray.start and ray.position == position)
            kind, width = ray_prediction(sweep, ray, sweep.range_ps)
            rows.append((f"e{sector}", ray.direction, sweep.range_ps, kind, width))
        for tag, ray_direction, distance, kind, width in rows:
            sweep.predicted.append({"id": f"{name}/{tag}", "skews_ps": list(point_on(ray_direction, distance)),
                                    "type": kind, "width_ps": None if width is None else round(width, 6)})


def write_hazards(path: Path, logic: CellLogic, function: str, liberty: Path, corner, seed: int, sweeps: list,
                  generator: str) -> None:
    entries = []
    for sweep in sweeps:
        entries.append(entry(sweep, output_start=sweep.event.output_start, expected_points=len(sweep.predicted),
                             points=sweep.predicted, onsets=sweep.onsets_listed))
    write_document(path, HAZARD_FORMAT, logic, function, liberty, corner, seed, entries, generator)


def judged_hazards(folder: Path, sweeps: list) -> dict:
    """Per hazard sweep judged as predicted now: type misses, worst width ratio (None with no
    full point judged) and worst onset miss, from hazards_judged.json."""
    path = folder / "hazards_judged.json"
    if not path.is_file():
        return {}
    try:
        record = json.loads(path.read_text())
        points = {row["id"]: row for row in record["points"]}
        onsets = {row["id"]: row for row in record["onsets"]}
        found = {}
        for sweep in sweeps:
            if sweep.failed:
                continue
            misses, ratios, onset_misses, complete = 0, [], [], True
            for row in sweep.predicted:
                seen = points.get(row["id"])
                if seen is None or seen["type"] != row["type"] or seen["width_ps"] != row["width_ps"]:
                    complete = False
                    break
                misses += bool(seen["type_miss"])
                if seen.get("ratio") is not None:
                    ratios.append(float(seen["ratio"]))
            for row in sweep.onsets_listed:
                seen = onsets.get(row["id"])
                if seen is None or not math.isclose(float(seen["spread_ps"]), row["spread_ps"], abs_tol=1e-6):
                    complete = False
                    break
                onset_misses.append(float(seen["miss_ps"]))
            if complete and (sweep.predicted or sweep.onsets_listed):
                found[sweep] = (misses, max(ratios) if ratios else None, max(onset_misses, default=0.0))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise JudgedError(f"{path}: {error!r}") from error
    return found


# what the bench writes beside each file it judges
BENCH_RECORDS = {"predictions.json": "unseen.json", "hazards.json": "hazards_judged.json"}


def _judged_part(path: Path) -> dict | None:
    try:
        document = json.loads(path.read_text())
        document.pop("generator")
        return document
    except (OSError, ValueError, KeyError, AttributeError):
        return None


def keep_bench_records(old: Path, new: Path) -> list[str]:
    """Copy the bench's records from the old output folder into the new one where they judged exactly
    the predictions that the new one holds (all but the generator line), and name those copied.

    A record of other predictions is left behind with the old folder, because it would stand beside
    outputs it never saw.
    """
    kept = []
    for judged_file, record in BENCH_RECORDS.items():
        if not (old / record).is_file() or not (new / judged_file).is_file():
            continue
        before = _judged_part(old / judged_file)
        if before is not None and before == _judged_part(new / judged_file):
            shutil.copy2(old / record, new / record)
            kept.append(record)
    return kept
