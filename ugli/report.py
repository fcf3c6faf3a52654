"""Arc verdicts and the sweep outputs: CSV, Markdown and plots."""

from __future__ import annotations

import csv
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .mis import Sweep, action, worst

SOURCES = ("own", "table")


@dataclass
class Extreme:
    value: float
    delay: float
    event: str
    skews: tuple
    slew: float
    load: float
    simulated: bool = True
    converged: bool = True
    miss_ps: float = 0.0

    @property
    def share(self) -> float:
        return self.value / self.delay if self.delay else float("nan")

    def text(self) -> str:
        skews = ", ".join(f"{value:.1f}" for value in self.skews)
        text = (f"{self.value:.2f} ps ({100 * self.share:+.1f} %) in {self.event} at skew {skews} ps, "
                f"slew {self.slew:g} ps, load {self.load:g} fF")
        if not self.simulated and not self.converged:
            text += f" (interpolated in a sweep that did not converge, last miss {self.miss_ps:.1f} ps)"
        return text


@dataclass
class ArcVerdict:
    """Worst values, action and derate factors of one arc and edge, per baseline."""

    cell: str
    pin: str
    edge: str
    slow: dict
    fast: dict
    actions: dict
    conditions: int

    @property
    def action(self) -> str:
        return self.actions["own"][0]


def arc_verdicts(sweeps: list[Sweep], verdict: dict) -> list[ArcVerdict]:
    """One verdict per related pin and output edge, against each baseline.

    A slow-down counts for every pin that STA late takes at that skew, and a
    speed-up for every pin that STA early takes, so a tie at a kink counts for
    both pins. The own-baseline action holds for timing with our Liberty, the
    kit-table action for timing with the kit's.
    """
    def empty():
        return {"slow": {s: [] for s in SOURCES}, "fast": {s: [] for s in SOURCES}, "conditions": set()}

    collected: dict[tuple[str, str], dict] = {}
    for sweep in sweeps:
        if sweep.failed:
            continue
        edge = sweep.event.output_edge
        for source in SOURCES:
            for row in sweep.errors(source):
                where = (sweep.event.name, row["skews"], sweep.condition.slew, sweep.condition.load)
                quality = dict(simulated=row["skews"] in sweep.points, converged=sweep.converged,
                               miss_ps=sweep.last_miss_ps)
                for pin, delay in row["late_tied"]:
                    entry = collected.setdefault((pin, edge), empty())
                    entry["slow"][source].append((row["slow"], Extreme(row["slow"], delay, *where, **quality)))
                    entry["conditions"].add(sweep.condition)
                for pin, delay in row["early_tied"]:
                    entry = collected.setdefault((pin, edge), empty())
                    entry["fast"][source].append((row["fast"], Extreme(row["fast"], delay, *where, **quality)))
                    entry["conditions"].add(sweep.condition)
    verdicts = []
    cell = sweeps[0].event.cell if sweeps else ""
    for (pin, edge), data in sorted(collected.items()):
        slow = {source: worst(data["slow"][source], largest=True)[1] for source in SOURCES if data["slow"][source]}
        fast = {source: worst(data["fast"][source], largest=False)[1] for source in SOURCES if data["fast"][source]}
        actions = {
            source: action([(extreme.value, extreme.delay) for _, extreme in data["slow"][source]],
                           [(extreme.value, extreme.delay) for _, extreme in data["fast"][source]],
                           verdict["none_ps"], verdict["none_pct"], verdict["derate_min"], verdict["derate_max"])
            for source in SOURCES
        }
        verdicts.append(ArcVerdict(cell, pin, edge, slow, fast, actions, len(data["conditions"])))
    return verdicts


def describe(extreme: Extreme | None, largest: bool) -> str:
    if extreme is None:
        return "not measured"
    if (largest and extreme.value <= 0) or (not largest and extreme.value >= 0):
        return "none"
    return extreme.text()


def git_commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                              timeout=10).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, timeout=10).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return (head or "unknown") + (" with uncommitted changes" if dirty else "")


def write_points(path: Path, sweeps: list[Sweep]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "event", "slew_ps", "load_ff", "skew1_ps", "skew2_ps", "t_out_ps", "out_slew_ps"])
        for sweep in sweeps:
            for skews, (t_out, slew) in sorted(sweep.points.items()):
                padded = list(skews) + [""] * (2 - len(skews))
                writer.writerow([sweep.event.cell, sweep.event.name, sweep.condition.slew, sweep.condition.load,
                                 *padded, f"{t_out:.3f}", f"{slew:.3f}"])


def write_events(path: Path, sweeps: list[Sweep]) -> None:
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["event", "slew_ps", "load_ff", "source", "worst_slow_ps", "slow_skews", "worst_fast_ps",
                         "fast_skews", "range_ps", "settled", "settle_change_ps", "end_offsets_ps", "points",
                         "converged", "last_miss_ps", "fallback_pins", "not_measured"])
        for sweep in sweeps:
            fallback = " ".join(b.pin for b in sweep.baselines if b.fallback)
            if sweep.failed:
                writer.writerow([sweep.event.name, sweep.condition.slew, sweep.condition.load, "", "", "", "", "",
                                 sweep.range_ps, "", "", "", len(sweep.points), "", "", fallback,
                                 "; ".join(f"{k}: {v}" for k, v in sweep.failed.items())])
                continue
            offsets = " ".join(f"{value:+.2f}" for value in sweep.end_offsets.values())
            for source in SOURCES:
                rows = sweep.errors(source)
                slow = max(rows, key=lambda row: row["slow"])
                fast = min(rows, key=lambda row: row["fast"])
                writer.writerow([sweep.event.name, sweep.condition.slew, sweep.condition.load, source,
                                 f"{slow['slow']:.3f}", " ".join(f"{v:.2f}" for v in slow["skews"]),
                                 f"{fast['fast']:.3f}", " ".join(f"{v:.2f}" for v in fast["skews"]),
                                 sweep.range_ps, sweep.settled, f"{sweep.settle_change_ps:.3f}", offsets,
                                 len(sweep.points), sweep.converged, f"{sweep.last_miss_ps:.3f}", fallback, ""])


def arcs_table(verdicts: list[ArcVerdict]) -> list[str]:
    lines = ["| arc | edge | worst slow-down (own SIS) | worst speed-up (own SIS) | action with our Liberty "
             "(late, early factor) | worst slow-down (kit table) | worst speed-up (kit table) | "
             "action with the kit Liberty (late, early factor) |",
             "|---|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        own, kit = verdict.actions["own"], verdict.actions["table"]
        lines.append(
            f"| {verdict.pin}→Y | {verdict.edge} | {describe(verdict.slow.get('own'), True)} | "
            f"{describe(verdict.fast.get('own'), False)} | {own[0]} ({own[1]:.3f}, {own[2]:.3f}) | "
            f"{describe(verdict.slow.get('table'), True)} | {describe(verdict.fast.get('table'), False)} | "
            f"{kit[0]} ({kit[1]:.3f}, {kit[2]:.3f}) |")
    return lines


def sweep_notes(sweeps: list[Sweep]) -> list[str]:
    notes = []
    for sweep in sweeps:
        where = f"{sweep.event.name} at {sweep.condition.slew:g} ps, {sweep.condition.load:g} fF"
        if sweep.failed:
            notes.append(f"- {where}: not measured ({len(sweep.failed)} fixtures failed; first: "
                         f"{next(iter(sweep.failed.values()))}).")
            continue
        if not sweep.settled:
            notes.append(f"- {where}: not settled, last change {sweep.settle_change_ps:.2f} ps at range "
                         f"{sweep.range_ps:.0f} ps.")
        if not sweep.converged:
            notes.append(f"- {where}: not converged ({len(sweep.points)} points, last midpoint miss "
                         f"{sweep.last_miss_ps:.2f} ps).")
        if sweep.extra_crossings:
            notes.append(f"- {where}: {sweep.extra_crossings} fixtures crossed the output threshold twice.")
        fallback = [b.pin for b in sweep.baselines if b.fallback]
        if fallback:
            notes.append(f"- {where}: kit table baseline of {', '.join(fallback)} is the default arc (fallback).")
    return notes


def plot_arcs(folder: Path, sweeps: list[Sweep], verdicts: list[ArcVerdict]) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    for verdict in verdicts:
        pairs = [s for s in sweeps if s.dimension == 1 and not s.failed and verdict.pin in s.event.pins
                 and s.event.output_edge == verdict.edge]
        if not pairs:
            continue
        figure, axes = plt.subplots(1, 2, figsize=(11, 4.2), sharex=False)
        for sweep in pairs:
            rows = sorted(sweep.errors("own"), key=lambda row: row["skews"][0])
            skews = [row["skews"][0] for row in rows]
            label = f"{sweep.event.name} {sweep.condition.slew:g}ps {sweep.condition.load:g}fF"
            axes[0].plot(skews, [row["slow"] for row in rows], linewidth=0.9, label=label)
            axes[1].plot(skews, [row["fast"] for row in rows], linewidth=0.9, label=label)
        worst_slow = verdict.slow["own"].value if "own" in verdict.slow else 0.0
        worst_fast = verdict.fast["own"].value if "own" in verdict.fast else 0.0
        span = max(abs(worst_slow), abs(worst_fast), 5.0)
        axes[0].set_ylim(worst_slow - 3 * span, worst_slow + span)
        axes[1].set_ylim(worst_fast - span, worst_fast + 3 * span)
        for ax, title in zip(axes, ("slow-down S(s)", "speed-up F(s)")):
            ax.set_title(f"{verdict.cell} {verdict.pin}→Y {verdict.edge}: {title}")
            ax.set_xlabel("skew s = t(second) − t(first) [ps]")
            ax.set_ylabel("ps")
            ax.axhline(0, color="grey", linewidth=0.5)
            ax.grid(alpha=0.3)
        axes[1].legend(fontsize=5, ncol=1, loc="best")
        figure.tight_layout()
        path = folder / f"{verdict.cell}_{verdict.pin}_{verdict.edge}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written


def cell_report(cell: str, corner: str, sweeps: list[Sweep], verdicts: list[ArcVerdict], command: str,
                commit: str, simulated: int, seconds: float) -> list[str]:
    pairs = sum(1 for s in sweeps if s.dimension == 1)
    triples = len(sweeps) - pairs
    events = len({s.event.name for s in sweeps})
    points = sum(len(s.points) for s in sweeps)
    converged = sum(1 for s in sweeps if s.converged)
    settled = sum(1 for s in sweeps if s.settled)
    lines = [
        f"# {cell} at {corner}: multiple-input switching",
        "",
        f"Generated by `{command}` at commit {commit}. The run simulated {simulated} ngspice fixtures and read "
        f"the rest from the result cache ({seconds:.0f} s). Do not edit; rerun the command.",
        "",
        f"{events} merge events were swept ({pairs} pair sweeps and {triples} triple sweeps over the conditions), "
        f"{points} skew points in all. {settled} of {len(sweeps)} sweeps settled and {converged} converged. "
        "Errors are against static timing's compositions of single-input delays: slow-down S is the output "
        "time less STA late, speed-up F the output time less STA early. The share is of the SIS delay of the "
        "arc that STA takes at that skew.",
        "",
        "Each arc gets two actions. The one against our own SIS delays, simulated in the sweep's first deck, "
        "holds for timing with our Liberty, where a mismatch of the kit tables is no MIS effect. The one against "
        "the kit tables holds for timing with the kit Liberty, and includes that mismatch.",
        "",
        *arcs_table(verdicts),
        "",
    ]
    notes = sweep_notes(sweeps)
    if notes:
        lines += ["## Sweeps that need a note", "", *notes, ""]
    hazard_note = ("Hazard events, reconvergent merges, the unseen-point check and Monte Carlo are not built yet, "
                   "so this report has none of them; signoff/pending lists them.")
    lines += [hazard_note]
    return lines
