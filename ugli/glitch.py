"""Glitch verdicts of the hazard sweeps, and their tables, CSV and plots."""

from __future__ import annotations

import csv
from dataclasses import dataclass
from pathlib import Path

from .files import replacing
from .hazard import HazardSweep, Onset, least, point_on, sector_name, spread, widest
from .report import save_plot
from .table import Condition

MARGIN_PS = 2.0


@dataclass
class Side:
    """One side of zero skew (a pair) or one arrival-order sector (a triple) where pulses occur."""

    sweep: HazardSweep
    sector: int
    name: str
    runt: Onset | None
    full: Onset | None
    widest: tuple | None
    open: bool
    ends: dict  # predicate -> None (open), or the farthest spread that passes on the start rays
    search_left: dict  # predicate -> the gap to a neighbouring ray's onset where the least search ran out


@dataclass
class Glitch:
    sweep: HazardSweep
    sides: list
    nearest: float | None
    verdict: str


def sides(sweep: HazardSweep, step_ps: float) -> list[Side]:
    found = []
    for sector in sweep.sectors():
        runt = least([sweep.onset(ray, "runt", step_ps) for ray in sweep.searched(sector, "runt")])
        full = least([sweep.onset(ray, "full", step_ps) for ray in sweep.searched(sector, "full")])
        if runt is None and full is None:
            continue
        rays = sweep.rays_of(sector)
        points = {}
        for ray in rays:
            for distance, result in sweep.ray_points(ray):
                points[point_on(ray.direction, distance)] = result
        runs = [sweep.ray_points(ray) for ray in rays if ray.start]
        ends = {}
        for predicate in ("runt", "full"):
            reached = any(run and run[-1][0] >= sweep.range_ps - 1e-9 and run[-1][1].passes(predicate)
                          for run in runs)
            passing = [distance for run in runs for distance, result in run if result.passes(predicate)]
            ends[predicate] = None if reached or not passing else max(passing)
        window_open = ends["runt"] is None and runt is not None
        found.append(Side(sweep, sector, sector_name(sweep.event.pins, sector, sweep.dimension), runt, full,
                          widest(sorted(points.items())), window_open, ends,
                          {predicate: sweep.least_open[(sector, predicate)] for predicate in ("runt", "full")
                           if (sector, predicate) in sweep.least_open}))
    return found


def fastest(slews: list[float], loads: list[float]) -> Condition:
    """The job's fastest condition: its smallest slew at its smallest load."""
    return Condition(float(min(slews)), float(min(loads)))


def judge(sweep: HazardSweep, limit_ps: float, step_ps: float) -> Glitch:
    """Flagged where the nearest runt onset on any side, taken at the near end of its interval,
    lies within the limit of simultaneous arrival; marginal within MARGIN_PS beyond it."""
    if sweep.failed:
        return Glitch(sweep, [], None, "not measured")
    found = sides(sweep, step_ps)
    nearest = [side.runt.near for side in found if side.runt is not None]
    if not nearest:
        return Glitch(sweep, found, None, "no pulse")
    distance = min(nearest)
    if distance < limit_ps:
        verdict = "flagged"
    elif distance < limit_ps + MARGIN_PS:
        verdict = "marginal"
    else:
        verdict = "passes"
    return Glitch(sweep, found, distance, verdict)


def label(sweep: HazardSweep) -> str:
    return f"{sweep.event.name} at {sweep.condition.slew:g} ps, {sweep.condition.load:g} fF"


# text

def skews_text(skews: tuple[float, ...]) -> str:
    if len(skews) == 1:
        return f"s = {skews[0]:+.1f}"
    return f"s = ({skews[0]:+.1f}, {skews[1]:+.1f})"


def onset_text(onset: Onset | None, range_ps: float, left: float | None = None) -> str:
    if onset is None:
        return f"none within {range_ps:.1f} ps"
    if onset.at == 0:
        return "0 (at simultaneous arrival)"
    text = f"{onset.at:.1f} ps ({skews_text(onset.skews)})"
    if not onset.resolved:
        text += f", unresolved from {onset.before:.1f} ps"
    if left is not None:
        text += f", least not found: a neighbouring ray {left:.1f} ps away"
    return text


def widest_text(side: Side) -> str:
    if side.widest is None:
        return "none"
    skews, result = side.widest
    at_end = side.open and abs(spread(skews) - side.sweep.range_ps) < 1e-6
    return f"{result.width:.1f} ps at {skews_text(skews)}" + (" (range end)" if at_end else "")


def window_text(side: Side) -> str:
    parts = []
    for predicate, onset in (("runts", side.runt), ("full", side.full)):
        if onset is None:
            continue
        end = side.ends[predicate.rstrip("s")]
        parts.append(f"{predicate} open" if end is None else f"{predicate} end at {end:.1f} ps")
    return ", ".join(parts)


def hazard_tables(glitches: list[Glitch], judged_at: Condition, limit_ps: float) -> tuple[list[str], list[str]]:
    summary = ["| event | nearest runt onset | verdict |", "|---|---|---|"]
    rows = ["| event | condition | side | runt onset | full onset | widest pulse | window | verdict |",
            "|---|---|---|---|---|---|---|---|"]
    for glitch in glitches:
        sweep = glitch.sweep
        judged = sweep.condition == judged_at
        if judged:
            nearest = "not measured" if glitch.verdict == "not measured" else (
                "none" if glitch.nearest is None else f"{glitch.nearest:.1f} ps")
            summary.append(f"| {sweep.event.name} | {nearest} | {glitch.verdict} |")
        condition = f"{sweep.condition.slew:g} ps, {sweep.condition.load:g} fF"
        verdict = glitch.verdict if judged else "reported"
        if glitch.verdict in ("not measured", "no pulse"):
            rows.append(f"| {sweep.event.name} | {condition} | all | {glitch.verdict} | | | | {glitch.verdict} |")
            continue
        for side in glitch.sides:
            rows.append(f"| {sweep.event.name} | {condition} | {side.name} | "
                        f"{onset_text(side.runt, sweep.range_ps, side.search_left.get('runt'))} | "
                        f"{onset_text(side.full, sweep.range_ps, side.search_left.get('full'))} | {widest_text(side)} | "
                        f"{window_text(side)} | {verdict} |")
    return summary, rows


def hazard_section(glitches: list[Glitch], judged_at: Condition, limit_ps: float, step_ps: float,
                   judged: dict, seconds: float, simulated: int) -> list[str]:
    summary, rows = hazard_tables(glitches, judged_at, limit_ps)
    points = sum(len(glitch.sweep.points) for glitch in glitches)
    lines = [
        "## Hazards and the glitch verdict",
        "",
        f"{len({g.sweep.event.name for g in glitches})} hazard events were swept at {len(glitches)} event and "
        f"condition pairs, {points} points in all ({simulated} fixtures simulated, {seconds:.0f} s). A pulse is a "
        "runt when its extreme passes the output threshold, and full when it also passes the far slew threshold. "
        f"Onsets are found to {step_ps:g} ps along rays from simultaneous arrival, by interpolating the pulse "
        "extreme to the threshold (bisecting where it is not monotone), and are given at the pulse point nearest "
        "zero, as arrival spread (the latest less the earliest arrival of the switching pins) with "
        "the skews where it lies. A window is open when pulses reach the end of the sweep range, and its widest "
        "pulse then describes the range, not the cell. Hazards get no timing action.",
        "",
        f"At the fastest condition ({judged_at.slew:g} ps, {judged_at.load:g} fF), an event is flagged when its "
        f"nearest runt onset on any side, taken at the near end of its final interval, lies within {limit_ps:g} ps "
        f"of simultaneous arrival, and marginal within {MARGIN_PS:g} ps beyond that. The other conditions are "
        "reported, not judged.",
        "",
    ]
    if any(glitch.sweep.condition == judged_at for glitch in glitches):
        lines += [*summary, ""]
    else:
        lines += ["No sweep of this run is at the fastest condition, so no event is judged.", ""]
    lines += [*rows, "", *hazard_sweeps_table(glitches, judged), ""]
    return lines


def hazard_sweeps_table(glitches: list[Glitch], judged: dict) -> list[str]:
    lines = ["| event | slew | load | points | search | bench type misses | bench width worst ratio | "
             "bench onset worst miss |", "|---|---|---|---|---|---|---|---|"]
    for glitch in glitches:
        sweep = glitch.sweep
        if sweep.failed:
            state = "not measured"
        elif sweep.capped:
            state = "capped"
        else:
            state = "complete"
        if sweep in judged:
            misses, ratio, miss = judged[sweep]
            bench = f"{misses} | {'none full' if ratio is None else f'{ratio:.2f}'} | {miss:.2f} ps"
        else:
            bench = "not judged | | "
        lines.append(f"| {sweep.event.name} | {sweep.condition.slew:g} ps | {sweep.condition.load:g} fF | "
                     f"{len(sweep.points)} | {state} | {bench} |")
    return lines


def notes(glitches: list[Glitch]) -> list[str]:
    found = []
    for glitch in glitches:
        sweep = glitch.sweep
        if sweep.failed:
            found.append(f"- {label(sweep)}: not measured ({len(sweep.failed)} fixtures failed; first: "
                         f"{next(iter(sweep.failed.values()))}).")
        elif sweep.capped:
            found.append(f"- {label(sweep)}: capped at {len(sweep.points)} points; onsets may be unresolved.")
        elif glitch.verdict == "no pulse":
            found.append(f"- {label(sweep)}: no pulse within {sweep.range_ps:.1f} ps of arrival spread.")
    return found


# files

def write_points(path: Path, sweeps: list[HazardSweep]) -> None:
    with replacing(path) as temporary, temporary.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "event", "slew_ps", "load_ff", "skew1_ps", "skew2_ps", "spread_ps", "type",
                         "extreme_v", "depth_v", "width_ps"])
        for sweep in sweeps:
            for skews, result in sorted(sweep.points.items()):
                second = f"{skews[1]:.6f}" if len(skews) > 1 else ""
                writer.writerow([sweep.event.cell, sweep.event.name, f"{sweep.condition.slew:g}",
                                 f"{sweep.condition.load:g}", f"{skews[0]:.6f}", second, f"{spread(skews):.6f}",
                                 result.kind, f"{result.extreme:.6f}", f"{result.depth:.6f}",
                                 "" if result.width is None else f"{result.width:.3f}"])


def plot_depths(folder: Path, glitches: list[Glitch], judged_at: Condition) -> list[Path]:
    """Depth against skew for a pair, and along the least-onset ray for a triple, at the fastest condition."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    for glitch in glitches:
        sweep = glitch.sweep
        if sweep.condition != judged_at or sweep.failed or not glitch.sides:
            continue
        levels = sweep.levels
        figure, axes = plt.subplots(figsize=(6.5, 3.8))
        if sweep.dimension == 1:
            ordered = sorted(sweep.points.items())
            axes.plot([skews[0] for skews, _ in ordered], [result.depth for _, result in ordered], ".-",
                      linewidth=0.8, markersize=3)
            axes.set_xlabel("skew s = t(second) − t(first) [ps]")
        else:
            onsets = [side.runt for side in glitch.sides if side.runt is not None]
            ray = least(onsets).ray if onsets else glitch.sides[0].sweep.rays[0]
            run = sweep.ray_points(ray)
            axes.plot([distance for distance, _ in run], [result.depth for _, result in run], ".-",
                      linewidth=0.8, markersize=3)
            axes.set_xlabel(f"arrival spread along skews {skews_text(ray.direction)} per ps [ps]")
        axes.axhline(abs(levels.output - levels.start), color="tab:orange", linewidth=0.7, label="output threshold")
        axes.axhline(abs(levels.far - levels.start), color="tab:red", linewidth=0.7, label="far slew threshold")
        axes.set_ylabel("pulse depth [V]")
        axes.set_title(f"{sweep.event.cell} {sweep.event.name}, {judged_at.slew:g} ps, {judged_at.load:g} fF",
                       fontsize=9)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
        figure.tight_layout()
        written.append(save_plot(figure, folder / f"{sweep.event.cell}_{sweep.event.name}_depth.png"))
    return written
