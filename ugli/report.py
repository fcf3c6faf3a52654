"""Sweep outputs: CSV, Markdown and plots."""

from __future__ import annotations

import csv
import hashlib
import subprocess
from pathlib import Path

from .files import replacing
from .table import SOURCES, Sweep
from .verdicts import Action, ArcVerdict, Extreme, sweep_label


def describe(extreme: Extreme | None, largest: bool) -> str:
    if extreme is None:
        return "not measured"
    if (largest and extreme.value <= 0) or (not largest and extreme.value >= 0):
        return "none"
    return extreme.text()


class ReportError(Exception):
    pass


SOURCE_FOLDER = Path(__file__).resolve().parent


def _git(*arguments: str) -> str:
    try:
        completed = subprocess.run(["git", *arguments], cwd=SOURCE_FOLDER, capture_output=True, text=True,
                                   timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"git {arguments[0]} did not run in {SOURCE_FOLDER}: {error}") from error
    if completed.returncode != 0:
        message = (completed.stderr or completed.stdout).strip().splitlines()
        raise ReportError(f"git {arguments[0]} failed in {SOURCE_FOLDER} (exit {completed.returncode}): "
                          f"{message[0] if message else 'no message'}")
    return completed.stdout


# the code that makes a report, relative to the package; the reports it writes are not among them
CODE = (".", "../benches")


def git_commit() -> str:
    """The commit of the code that makes a report, marked where that code differs from it."""
    head = _git("rev-parse", "--short=12", "HEAD").strip()
    if not head:
        raise ReportError(f"git rev-parse gave no commit in {SOURCE_FOLDER}")
    dirty = _git("status", "--porcelain", "--untracked-files=no", "--", *CODE).strip()
    return head + (" with uncommitted changes" if dirty else "")


def write_points(path: Path, sweeps: list[Sweep]) -> None:
    with replacing(path) as temporary, temporary.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "event", "slew_ps", "load_ff", "skew1_ps", "skew2_ps", "t_out_ps", "out_slew_ps"])
        for sweep in sweeps:
            for skews, (t_out, slew) in sorted(sweep.points.items()):
                padded = list(skews) + [""] * (2 - len(skews))
                writer.writerow([sweep.event.cell, sweep.event.name, sweep.condition.slew, sweep.condition.load,
                                 *padded, f"{t_out:.3f}", f"{slew:.3f}"])


def write_events(path: Path, sweeps: list[Sweep]) -> None:
    with replacing(path) as temporary, temporary.open("w", newline="") as stream:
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


def factor_text(value: float | None) -> str:
    return "n/a" if value is None else f"{value:.3f}"


def action_text(item: Action) -> str:
    text = f"{item.name} ({factor_text(item.late)}, {factor_text(item.early)})"
    if item.reasons:
        text += ": " + "; ".join(item.reasons)
    return text


def write_actions(path: Path, verdicts: list[ArcVerdict]) -> None:
    """The action and factors of every arc, edge and baseline at each condition, then over the judged ones."""
    with replacing(path) as temporary, temporary.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["pin", "edge", "source", "slew_ps", "load_ff", "action", "late_factor", "early_factor",
                         "reason"])
        for verdict in verdicts:
            if verdict.not_measured:
                for source in SOURCES:
                    writer.writerow([verdict.pin, verdict.edge, source, "all", "all", "not measured", "", "",
                                     " | ".join(verdict.not_measured)])
                continue
            for source in SOURCES:
                rows = [(f"{c.slew:g}", f"{c.load:g}", item) for c, item in verdict.by_condition[source].items()]
                judged = f"up to {max(c.slew for c in verdict.judged):g}"
                rows.append((judged, "all", verdict.actions[source]))
                for slew, load, item in rows:
                    writer.writerow([verdict.pin, verdict.edge, source, slew, load, item.name,
                                     factor_text(item.late), factor_text(item.early), "; ".join(item.reasons)])


def arcs_table(verdicts: list[ArcVerdict]) -> list[str]:
    lines = ["| arc | edge | worst slow-down (own SIS) | worst speed-up (own SIS) | action with our Liberty "
             "(late, early factor) | worst slow-down (kit table) | worst speed-up (kit table) | "
             "action with the kit Liberty (late, early factor) |",
             "|---|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        if verdict.not_measured:
            reason = "not measured: " + "; ".join(verdict.not_measured)
            lines.append(f"| {verdict.arc('→')} | {verdict.edge} | {reason} | not measured | not measured | "
                         f"not measured | not measured | not measured |")
            continue
        own, kit = verdict.actions["own"], verdict.actions["kit"]
        lines.append(
            f"| {verdict.arc('→')} | {verdict.edge} | {describe(verdict.slow.get('own'), True)} | "
            f"{describe(verdict.fast.get('own'), False)} | {action_text(own)} | "
            f"{describe(verdict.slow.get('kit'), True)} | {describe(verdict.fast.get('kit'), False)} | "
            f"{action_text(kit)} |")
    return lines


def condition_tables(verdicts: list[ArcVerdict], source: str) -> list[str]:
    """Per arc and edge, the action and factors at each condition: slews as rows, loads as columns."""
    lines = []
    for verdict in verdicts:
        if verdict.not_measured:
            continue
        slews = sorted({c.slew for c in verdict.conditions})
        loads = sorted({c.load for c in verdict.conditions})
        actions = {(c.slew, c.load): item for c, item in verdict.by_condition[source].items()}
        lines += [f"{verdict.arc('→')} {verdict.edge}, overall {action_text(verdict.actions[source])}:", "",
                  "| slew / load | " + " | ".join(f"{load:g} fF" for load in loads) + " |",
                  "|---|" + "---|" * len(loads)]
        for slew in slews:
            cells = [action_text(actions[(slew, load)]) if (slew, load) in actions else "not swept"
                     for load in loads]
            lines.append(f"| {slew:g} ps | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def sweep_notes(sweeps: list[Sweep]) -> list[str]:
    notes = []
    for sweep in sweeps:
        where = sweep_label(sweep)
        if sweep.failed:
            notes.append(f"- {where}: not measured ({len(sweep.failed)} fixtures failed; first: "
                         f"{next(iter(sweep.failed.values()))}).")
            continue
        if not sweep.settled:
            notes.append(f"- {where}: not settled, last change {sweep.settle_change_ps:.2f} ps at range "
                         f"{sweep.range_ps:.0f} ps.")
        if not sweep.converged and sweep.dimension == 1:
            notes.append(f"- {where}: not converged ({len(sweep.points)} points, last midpoint miss "
                         f"{sweep.last_miss_ps:.2f} ps).")
        elif not sweep.converged:
            notes.append(f"- {where}: not converged ({len(sweep.points)} points, largest centre miss of the "
                         f"triangles that stand {sweep.last_miss_ps:.2f} ps, {sweep.unchecked} of them unchecked).")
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
            ax.set_title(f"{verdict.cell} {verdict.arc('→')} {verdict.edge}: {title}")
            ax.set_xlabel("skew s = t(second) − t(first) [ps]")
            ax.set_ylabel("ps")
            ax.axhline(0, color="grey", linewidth=0.5)
            ax.grid(alpha=0.3)
        axes[1].legend(fontsize=5, ncol=1, loc="best")
        figure.tight_layout()
        written.append(save_plot(figure, folder / f"{verdict.cell}_{verdict.pin}_{verdict.edge}.png"))
    return written


def save_plot(figure, path: Path) -> Path:
    import matplotlib.pyplot as plt

    with replacing(path) as temporary:
        figure.savefig(temporary, dpi=110, format="png")
    plt.close(figure)
    return path


def write_markdown(path: Path, lines: list[str]) -> None:
    with replacing(path) as temporary:
        temporary.write_text("\n".join(lines) + "\n")


def sweeps_table(sweeps: list[Sweep], ratios: dict) -> list[str]:
    """Per sweep: its points, convergence and the bench's worst ratio at its unseen skews."""
    lines = ["| event | slew | load | points | converged (last miss) | unseen points | unseen worst ratio |",
             "|---|---|---|---|---|---|---|"]
    for sweep in sweeps:
        if sweep.failed:
            state, judged = "not measured", "not measured"
        else:
            state = "yes" if sweep.converged else f"no ({sweep.last_miss_ps:.2f} ps)"
            judged = f"{ratios[sweep]:.2f}" if sweep in ratios else "not judged"
        lines.append(f"| {sweep.event.name} | {sweep.condition.slew:g} ps | {sweep.condition.load:g} fF | "
                     f"{len(sweep.points)} | {state} | {len(sweep.predicted)} | {judged} |")
    return lines


def unseen_text(sweeps: list[Sweep], ratios: dict) -> str:
    measured = [sweep for sweep in sweeps if not sweep.failed]
    text = ("Each sweep predicts t_out at unseen skews, drawn from the job's seed before any deck ran and never "
            "simulated by the sweep (build/mis/.../predictions.json). The signoff bench benches/unseen.py simulates "
            "them in decks of its own and gives the error over its bound, 5 % of the shift against the controlling "
            "input or 2 ps, whichever is larger. ")
    if len(ratios) == len(measured):
        return text + f"The bench judged all {len(measured)} measured sweeps of this run."
    return text + (f"The bench judged {len(ratios)} of the {len(measured)} measured sweeps of this run; the others "
                   "read not judged, because its last results (unseen.json) are not of these predictions.")


def cell_report(cell: str, corner: str, sweeps: list[Sweep], verdicts: list[ArcVerdict], command: str,
                commit: str, simulated: int, seconds: float, limit_ps: float, limit_source: str,
                ratios: dict | None = None, left_out: dict | None = None,
                hazard_lines: list[str] | None = None, unswept: list[str] | None = None) -> list[str]:
    ratios = ratios or {}
    left_out = left_out or {}
    if not sweeps:
        return [f"# {cell} at {corner}: multiple-input switching", "",
                f"Generated by `{command}` at commit {commit}. Do not edit; rerun the command. This run swept "
                "no merge event.", "", *(hazard_lines or [])]
    pairs = sum(1 for s in sweeps if s.dimension == 1)
    triples = len(sweeps) - pairs
    events = len({s.event.name for s in sweeps})
    points = sum(len(s.points) for s in sweeps)
    converged = sum(1 for s in sweeps if s.converged)
    settled = sum(1 for s in sweeps if s.settled)
    judged = verdicts[0].judged if verdicts else []
    reaches = verdicts[0].reaches_limit if verdicts else True
    judged_text = ", ".join(f"{slew:g}" for slew in sorted({c.slew for c in judged}))
    scope = (f"The overall action covers the conditions up to and including the first swept slew at or above "
             f"the largest input slew of the design, {limit_ps:g} ps ({limit_source}), so here the slews "
             f"{judged_text} ps.")
    if not reaches:
        scope += (f" No swept slew reaches {limit_ps:g} ps, so the overall action covers less than the design "
                  "sees.")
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
        "the kit tables holds for timing with the kit Liberty, and includes that mismatch. A factor is n/a where "
        "the SIS delay or the MIS delay d + F is not positive, and the action there is avoid. " + scope,
        "",
        *arcs_table(verdicts),
        "",
        "## Actions by condition with our Liberty",
        "",
        *condition_tables(verdicts, "own"),
        "## Actions by condition with the kit Liberty",
        "",
        *condition_tables(verdicts, "kit"),
    ]
    lines += ["## Sweeps and unseen skews", "", unseen_text(sweeps, ratios), ""]
    if left_out:
        lines += ["These events are left out of the actions and worst values above:", "",
                  *[f"- {name}: {reason}." for name, reason in sorted(left_out.items())], ""]
    lines += [*sweeps_table(sweeps, ratios), ""]
    notes = sweep_notes(sweeps)
    if notes:
        lines += ["## Sweeps that need a note", "", *notes, ""]
    lines += [*(hazard_lines or [])]
    if unswept:
        lines += [f"The reconvergent merges {', '.join(unswept)} are not swept yet, so the actions and worst "
                  "values above leave them out (spec:reconvergent on signoff/pending).", ""]
    lines += ["Monte Carlo is not built yet, so this report has none of it; signoff/pending lists it."]
    return lines


# Table digests. A sweep's table is a function of its event, condition and job alone, so a narrowed
# sweep must give the points that the whole run gave for it, and the digest shows whether it did.

TABLE_COLUMNS = ["kind", "event", "slew_ps", "load_ff", "points", "digest"]


class TablesError(Exception):
    pass


def table_digest(sweep) -> str:
    """SHA-256 of a sweep's table: a merge's own SIS baselines and its points in skew order with t_out and
    slew, a hazard's points with type, extreme and width."""
    digest = hashlib.sha256()
    for baseline in getattr(sweep, "baselines", []):
        digest.update(f"{baseline.pin}: {baseline.own_delay:.6f} {baseline.own_slew:.6f}\n".encode())
    for skews, value in sorted(sweep.points.items()):
        if isinstance(value, tuple):
            text = f"{value[0]:.6f} {value[1]:.6f}"
        else:
            width = "-" if value.width is None else f"{value.width:.6f}"
            text = f"{value.kind} {value.extreme:.9f} {width}"
        digest.update(f"{' '.join(repr(float(skew)) for skew in skews)}: {text}\n".encode())
    return digest.hexdigest()


def table_rows(sweeps: list, hazard_sweeps: list) -> list[list[str]]:
    return [[kind, sweep.event.name, f"{sweep.condition.slew:g}", f"{sweep.condition.load:g}",
             str(len(sweep.points)), table_digest(sweep)]
            for kind, group in (("merge", sweeps), ("hazard", hazard_sweeps)) for sweep in group]


SETUP = "# setup "


def write_tables(path: Path, sweeps: list, hazard_sweeps: list, generator: str, setup: str) -> None:
    """Point count and digest of every sweep of the run, one row each, under the digest of the simulation
    set-up that every result rests on; a failed sweep is not written."""
    failed = [sweep for sweep in [*sweeps, *hazard_sweeps] if sweep.failed]
    with replacing(path) as temporary, temporary.open("w", newline="") as stream:
        stream.write(f"# Generated by {generator}. Do not edit; rerun the command.\n")
        stream.write(f"{SETUP}{setup}\n")
        writer = csv.writer(stream)
        writer.writerow(TABLE_COLUMNS)
        writer.writerows(table_rows([s for s in sweeps if s not in failed], [s for s in hazard_sweeps
                                                                               if s not in failed]))


def read_tables(path: Path) -> tuple[str, dict]:
    """The set-up digest, and (kind, event, slew, load) -> (points, digest), of a tables file; a garbled or
    duplicated row fails."""
    try:
        text = Path(path).read_text().splitlines()
    except OSError as error:
        raise TablesError(f"{path}: cannot read it ({error.strerror or error})") from error
    setups = [line[len(SETUP):].strip() for line in text if line.startswith(SETUP)]
    if len(setups) != 1 or len(setups[0]) != 64:
        raise TablesError(f"{path}: no single line '{SETUP.strip()} DIGEST' of 64 hex digits")
    lines = [line for line in text if line and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != TABLE_COLUMNS:
        raise TablesError(f"{path}: the header is not {','.join(TABLE_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        try:
            kind, event, slew, load, points, digest = row
            key = (kind, event, float(slew), float(load))
            value = (int(points), digest)
        except ValueError as error:
            raise TablesError(f"{path}: row {number} is garbled ({error})") from error
        if kind not in ("merge", "hazard") or len(digest) != 64 or key in found:
            raise TablesError(f"{path}: row {number} is garbled or repeats a sweep: {','.join(row)}")
        found[key] = value
    return setups[0], found


def compare_tables(path: Path, sweeps: list, hazard_sweeps: list, setup: str) -> list[str]:
    """The sweeps of this run whose points differ from their row in a tables file, or have none there, and
    a set-up of the file that is not this run's."""
    made_with, expected = read_tables(path)
    problems = []
    if made_with != setup:
        problems.append(f"{path} was made with another ngspice, kit or cache format (set-up {made_with[:12]}, "
                        f"this run {setup[:12]}), so its digests cannot be met; make it again with tools/run")
    for kind, event, slew, load, points, digest in table_rows(sweeps, hazard_sweeps):
        row = expected.get((kind, event, float(slew), float(load)))
        name = f"{event} at {slew} ps, {load} fF"
        if row is None:
            problems.append(f"{name} has no row in {path}")
        elif row != (int(points), digest):
            problems.append(f"{name} took {points} points (digest {digest[:12]}), "
                            f"{path} has {row[0]} (digest {row[1][:12]})")
    return problems
