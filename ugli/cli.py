"""Command line: one subcommand per stage, and `run` for the default job."""

from __future__ import annotations

import hashlib
import json
import math
import shlex
import shutil
import signal
import sys
import time
from functools import partial
from pathlib import Path

import click

from . import config as configuration
from .cache import setup_digest
from .files import publish, replacing, staging_folder
from .kit import KitError, open_kit
from .liberty_read import KitLibrary, LibertyError, inside
from .pool import Pool, PoolError

BUILD = Path("build")


class SetupError(click.ClickException):
    """A job that cannot be set up, reported in one line like a usage error."""

    exit_code = 2


class Job:
    def __init__(self, config_path, jobs, cache, corner_name=None):
        try:
            self.config = configuration.load(config_path)
            self.corner = configuration.corner(self.config, corner_name)
            self.kit = open_kit(self.config["kit"])
            self.library = KitLibrary(self.kit.liberty(self.corner.liberty))
        except (configuration.ConfigError, KitError, LibertyError) as error:
            raise SetupError(str(error)) from error
        cache_folder = None if cache == "off" else Path(cache)
        try:
            self.pool = Pool(self.kit, jobs, cache_folder, BUILD / "run")
        except PoolError as error:
            raise SetupError(str(error)) from error
        # the workers' ngspice end with the command, also after an error or a Ctrl-C
        click.get_current_context().call_on_close(self.pool.close)

    def report_pool(self) -> None:
        for message in self.pool.damaged:
            click.echo(message, err=True)
        if self.pool.restarts:
            click.echo(f"ngspice workers were restarted {self.pool.restarts} times, after a death or a fixture's "
                       f"deadline", err=True)

    def cells(self, cells: tuple[str, ...]) -> list[str]:
        chosen = list(cells) or list(self.config["cells"])
        known = set(self.library.cell_names)
        for cell in chosen:
            if cell in known:
                continue
            if cells:
                raise click.BadParameter(f"{cell} is not a cell of {self.library.path.name}", param_hint="'--cell'")
            raise SetupError(f"job cell {cell} is not a cell of {self.library.path.name}")
        return chosen


class ConditionType(click.ParamType):
    name = "SLEW_PS,LOAD_FF"

    def convert(self, value, param, ctx):
        if isinstance(value, tuple):
            return value
        parts = str(value).split(",")
        try:
            numbers = tuple(float(part) for part in parts)
        except ValueError:
            numbers = ()
        if len(numbers) != 2 or not all(math.isfinite(number) and number > 0 for number in numbers):
            self.fail(f"{value!r} is not SLEW_PS,LOAD_FF (two finite positive numbers, ps and fF)", param, ctx)
        return numbers


def check_conditions(library: KitLibrary, conditions, from_option: bool) -> None:
    """Every condition inside the kit's delay index, where the kit tables can be read."""
    slews, loads = library.delay_index
    for condition in conditions:
        if inside(slews, condition.slew) and inside(loads, condition.load):
            continue
        allowed = (f"the delay index of {library.path.name}, slews {slews[0]:g} to {slews[-1]:g} ps "
                   f"and loads {loads[0]:g} to {loads[-1]:g} fF")
        if from_option:
            raise click.BadParameter(f"{condition.slew:g},{condition.load:g} lies outside {allowed}",
                                     param_hint="'--condition'")
        raise SetupError(f"[sweep] slews_ps and loads_ff give {condition.slew:g} ps at {condition.load:g} fF, "
                         f"outside {allowed}")


def committed_report(report: bool | None, narrowed: bool) -> bool:
    """Whether to write reports/CORNER/CELL.md, which only a whole sweep of the cell may replace."""
    if report and narrowed:
        raise click.UsageError("--report cannot be given with --event or --condition, "
                               "because a narrowed sweep never replaces the committed report")
    return not narrowed if report is None else report


def selection_name(event_names, conditions, job_digest: str) -> str:
    """Folder name of a narrowed sweep, such as Ar_Br_C1+18.6ps_1fF+job-1a2b3c4d, after its selection and job."""
    ordered = sorted(set(conditions), key=lambda condition: (condition.slew, condition.load))
    selection = "+".join(sorted(set(event_names)) + [condition.label for condition in ordered])
    if len(selection) > SELECTION_LENGTH:
        # a folder name may not pass 255 bytes, so a long selection is named by its digest
        selection = f"{len(event_names)}events+{len(ordered)}conditions+" + hashlib.sha256(
            selection.encode()).hexdigest()[:16]
    return f"{selection}+job-{job_digest}"


SELECTION_LENGTH = 200


def narrowed_folder(corner: str, cell: str, event_names, conditions, job_digest: str) -> Path:
    """Narrowed sweeps stand apart from the cell's whole folder, which a whole sweep replaces."""
    return BUILD / "mis" / corner / "narrowed" / cell / selection_name(event_names, conditions, job_digest)


def command_line() -> str:
    return "ugli " + " ".join(shlex.quote(word) for word in sys.argv[1:])


common = [
    click.option("--config", "config_path", type=click.Path(exists=True), help="TOML file laid over the default job"),
    click.option("--jobs", type=click.IntRange(min=1), help="ngspice workers (default: core count)"),
    click.option("--cache", default=str(BUILD / "cache"), show_default=True, help="result cache folder, or off"),
    click.option("--corner", "corner_name", help="corner name (default: the job's)"),
]


def with_common(function):
    for option in reversed(common):
        function = option(function)
    return function


def _terminate(signal_number, frame):
    # a kill ends the workers' ngspice the way a Ctrl-C does
    raise KeyboardInterrupt(f"signal {signal_number}")


class Commands(click.Group):
    def invoke(self, context):
        # a pool that has to stop, such as on a full disk, ends the command in one line
        try:
            return super().invoke(context)
        except PoolError as error:
            raise click.ClickException(str(error)) from error


@click.group(cls=Commands)
def main():
    """UGLI: which timing arcs of sg13g2_stdcell single-input switching gets wrong, and by how much."""
    signal.signal(signal.SIGTERM, _terminate)


@main.command()
@with_common
@click.option("--cell", "cells", multiple=True, help="cell to characterise (repeatable; default: the job's)")
@click.option("--out", type=click.Path(), help="Liberty file (default: build/lib/ugli_CORNER.lib)")
def sis(config_path, jobs, cache, corner_name, cells, out):
    """Own single-input Liberty of the cells."""
    from . import liberty_write
    from .sis import Characteriser

    job = Job(config_path, jobs, cache, corner_name)
    started = time.time()
    characteriser = Characteriser(job.kit, job.library, job.corner, job.pool, job.config["sis"])
    results = [characteriser.run(cell) for cell in job.cells(cells)]
    path = Path(out) if out else BUILD / "lib" / f"{liberty_write.library_name(job.corner)}.lib"
    liberty_write.write(path, job.corner, job.library, results, command_line())
    summary = {
        "liberty": str(path),
        "seconds": round(time.time() - started, 1),
        "simulated_fixtures": job.pool.simulated,
        "cached_fixtures": job.pool.hits,
        "tables": [
            {"cell": table.arc.cell, "arc": table.arc.label, "edge": table.edge,
             "slews": len(table.slews), "loads": len(table.loads), "points": len(table.points),
             "converged": table.converged, "last_miss_ps": round(table.last_miss_ps, 3),
             "worst_check_share_of_bound": round(max(c[3] for c in characteriser.check_errors(table)), 3)}
            for result in results for table in result.tables.values()
        ],
    }
    with replacing(BUILD / "sis" / f"{job.corner.name}.json") as temporary:
        temporary.write_text(json.dumps(summary, indent=1))
    unconverged = [t for t in summary["tables"] if not t["converged"]]
    click.echo(f"wrote {path}: {len(summary['tables'])} tables, {job.pool.simulated} fixtures simulated, "
               f"{job.pool.hits} from cache, {summary['seconds']} s")
    for table in unconverged:
        click.echo(f"not converged: {table['cell']} {table['arc']} {table['edge']}, last miss {table['last_miss_ps']} ps")
    job.report_pool()


@main.command()
@with_common
@click.option("--cell", "cells", multiple=True, help="cell to sweep (repeatable; default: the job's)")
@click.option("--event", "event_names", multiple=True, help="only this event (repeatable)")
@click.option("--condition", "condition_values", type=ConditionType(), multiple=True,
              help="only SLEW_PS,LOAD_FF inside the kit's delay index (repeatable)")
@click.option("--report/--no-report", default=None,
              help="write the committed report under reports/ (default: unless narrowed by --event or --condition)")
@click.option("--require-judged", is_flag=True,
              help="fail unless benches/unseen.py has judged every measured sweep as predicted now, "
                   "and where an event that is not left out misses at an unseen skew")
@click.option("--expect-tables", type=click.Path(),
              help="fail unless every sweep took the points of its row in this tables file of a whole run")
def sweep(config_path, jobs, cache, corner_name, cells, event_names, condition_values, report, require_judged,
          expect_tables):
    """Skew sweeps of the merge and hazard events, arc and glitch verdicts, and reports."""
    from . import report as reporting
    from . import unseen
    from .logic import events
    from .mis import Sweeper
    from .table import Condition
    from . import glitch
    from .hazard import HazardSweeper
    from .verdicts import arc_verdicts, sweep_label

    narrowed = bool(event_names or condition_values)
    report = committed_report(report, narrowed)
    job = Job(config_path, jobs, cache, corner_name)
    settings = job.config["sweep"]
    conditions = [Condition(float(slew), float(load)) for slew in settings["slews_ps"] for load in settings["loads_ff"]]
    if condition_values:
        conditions = [Condition(slew, load) for slew, load in condition_values]
    check_conditions(job.library, conditions, bool(condition_values))
    limit_ps, limit_source = input_slew_limit(job)
    judged_at = glitch.fastest(settings["slews_ps"], settings["loads_ff"])
    try:
        commit = reporting.git_commit()
    except reporting.ReportError as error:
        raise click.ClickException(str(error))
    not_measured, problems = [], []
    chosen_cells = job.cells(cells)
    if event_names:
        # each named event is swept in every chosen cell that has it, and must exist in one
        swept = {cell: swept_names(job, cell) for cell in chosen_cells}
        missing = set(event_names) - set().union(*swept.values())
        if missing:
            raise click.UsageError(f"{', '.join(chosen_cells)} {'has' if len(chosen_cells) == 1 else 'have'} "
                                   f"no swept event {', '.join(sorted(missing))}")
        chosen_cells = [cell for cell in chosen_cells if swept[cell] & set(event_names)]
    if expect_tables and len(chosen_cells) > 1:
        raise click.UsageError(f"--expect-tables holds one cell's tables, but {', '.join(chosen_cells)} would be "
                               "swept; name one with --cell")
    for cell in chosen_cells:
        started = time.time()
        sweeper = Sweeper(job.kit, job.library, job.corner, job.pool, settings)
        view = sweeper.cell_view(cell)
        everything = events(view.logic)
        chosen = [event for event in everything if event.kind == "merge" and not event.reconvergent]
        hazards = [event for event in everything if event.kind == "hazard"]
        if event_names:
            chosen = [event for event in chosen if event.name in event_names]
            hazards = [event for event in hazards if event.name in event_names]
        simulated_before = job.pool.simulated
        sweeps = sweeper.plan(view, chosen, conditions)
        unseen.assign(sweeps, job.config["unseen"], partial(sweeper.start_range, view.logic), sweeper.ramp)
        sweeper.measure(view, sweeps)
        unseen.predict(view.logic, sweeps)
        left_out = {name.split(":")[1]: f"left out: its table misses at unseen skews (spec:event:{name})"
                    for name in job.config["unseen"]["left_out"] if name.split(":")[0] == cell}
        claimed = [sweep for sweep in sweeps if sweep.event.name not in left_out]
        verdicts = arc_verdicts(claimed, job.config["verdict"], limit_ps)
        merge_simulated = job.pool.simulated - simulated_before
        seconds = time.time() - started

        hazard_started, hazard_before = time.time(), job.pool.simulated
        hazard_settings = job.config["hazard"]
        step_ps = float(hazard_settings["onset_ps"])
        hazard_sweeper = HazardSweeper(job.kit, job.library, job.corner, job.pool, hazard_settings)
        hazard_sweeps = hazard_sweeper.plan(view, hazards, conditions)
        unseen.assign_hazards(hazard_sweeps, job.config["unseen"])
        hazard_sweeper.measure(view, hazard_sweeps)
        unseen.predict_hazards(hazard_sweeps, step_ps, hazard_sweeper.ramp)
        glitch_limit = float(job.config["verdict"]["glitch_ps"])
        glitches = [glitch.judge(sweep, glitch_limit, step_ps) for sweep in hazard_sweeps]
        hazard_seconds = time.time() - hazard_started
        hazard_simulated = job.pool.simulated - hazard_before

        folder = BUILD / "mis" / job.corner.name / cell
        if narrowed:
            folder = narrowed_folder(job.corner.name, cell, event_names, conditions if condition_values else (),
                                     configuration.digest(job.config))
        generator = f"{command_line()} at commit {commit}"
        setup = setup_digest(job.kit, job.corner.section)
        function = job.library.cell(cell).functions[view.logic.output]
        try:
            ratios = unseen.judged(folder, sweeps)
            hazard_judged = unseen.judged_hazards(folder, hazard_sweeps)
        except unseen.JudgedError as error:
            raise click.ClickException(str(error))
        hazard_lines = glitch.hazard_section(glitches, judged_at, glitch_limit, step_ps, hazard_judged,
                                             hazard_seconds, hazard_simulated) if hazard_sweeps else []
        lines = reporting.cell_report(cell, job.corner.name, sweeps, verdicts, command_line(),
                                      commit, merge_simulated, seconds, limit_ps, limit_source,
                                      ratios, left_out, hazard_lines,
                                      [event.name for event in everything if event.reconvergent])

        # every output of the run goes into a staging folder, which then replaces the old one whole
        staging = None
        written = f"{folder} and the committed report are left as they were"
        try:
            staging = staging_folder(BUILD / "staging", f"{cell}.")
            if sweeps:
                unseen.write(staging / "predictions.json", view.logic, function, job.library.path, job.corner,
                             int(job.config["unseen"]["seed"]), sweeps, left_out, generator)
            if hazard_sweeps:
                unseen.write_hazards(staging / "hazards.json", view.logic, function, job.library.path,
                                     job.corner, int(job.config["unseen"]["seed"]), hazard_sweeps, generator)
            unseen.keep_bench_records(folder, staging)
            reporting.write_points(staging / "points.csv", sweeps)
            reporting.write_events(staging / "events.csv", sweeps)
            reporting.write_actions(staging / "actions.csv", verdicts)
            reporting.write_tables(staging / "tables.csv", sweeps, hazard_sweeps, generator, setup)
            glitch.write_points(staging / "hazards.csv", hazard_sweeps)
            plots = reporting.plot_arcs(staging, sweeps, verdicts)
            plots += glitch.plot_depths(staging, glitches, judged_at)
            reporting.write_markdown(staging / "report.md", lines)
            if not report:
                publish(staging, folder)
            else:
                # the committed pair is replaced when the block ends, just after the folder
                committed = Path("reports") / job.corner.name / cell
                with replacing(committed.with_suffix(".md")) as markdown, \
                        replacing(committed.with_suffix(".tables.csv")) as tables:
                    shutil.copyfile(staging / "report.md", markdown)
                    shutil.copyfile(staging / "tables.csv", tables)
                    publish(staging, folder)
                    written = f"{folder} holds this run's outputs, but the committed report is left as it was"
        except OSError as error:
            raise click.ClickException(f"{cell}: the outputs could not be written ({error}), so {written}")
        finally:
            if staging is not None and staging.exists():
                shutil.rmtree(staging)
        if expect_tables:
            try:
                problems += [f"{cell}: {problem}" for problem in
                             reporting.compare_tables(Path(expect_tables), sweeps, hazard_sweeps, setup)]
            except reporting.TablesError as error:
                raise click.ClickException(str(error))
        click.echo(f"{cell}: {len(sweeps)} merge sweeps, {sum(len(s.points) for s in sweeps)} points, "
                   f"{merge_simulated} fixtures simulated, {seconds:.0f} s; {len(hazard_sweeps)} hazard sweeps, "
                   f"{sum(len(s.points) for s in hazard_sweeps)} points, {hazard_simulated} fixtures simulated, "
                   f"{hazard_seconds:.0f} s; {len(plots)} plots in {folder}")
        if require_judged:
            unjudged = [sweep_label(s) for s in sweeps if not s.failed and s not in ratios]
            unjudged += [glitch.label(s) for s in hazard_sweeps if not s.failed and s not in hazard_judged]
            missed = [f"{sweep_label(s)} (ratio {ratios[s]:.2f})" for s in claimed if ratios.get(s, 0.0) > 1.0]
            missed += [f"{glitch.label(s)} ({text})" for s, text in hazard_misses(hazard_judged)]
            if unjudged:
                problems.append(f"{cell}: not judged by the bench: {', '.join(unjudged)}")
            if missed:
                problems.append(f"{cell}: missed at unseen skews: {', '.join(missed)}")
        for verdict in verdicts:
            if verdict.not_measured:
                click.echo(f"  {verdict.arc('->')} {verdict.edge}: not measured ({'; '.join(verdict.not_measured)})")
                not_measured.append(f"{cell} {verdict.arc('->')} {verdict.edge}")
                continue
            click.echo(f"  {verdict.arc('->')} {verdict.edge}: {verdict.actions['own'].name} with our Liberty, "
                       f"{verdict.actions['kit'].name} with the kit Liberty")
        for result in glitches:
            if result.verdict in ("not measured", "no pulse"):
                not_measured.append(f"{cell} {glitch.label(result.sweep)} ({result.verdict})")
            unresolved = [side.name for side in result.sides
                          for onset in (side.runt, side.full) if onset is not None and not onset.resolved]
            if unresolved:
                problems.append(f"{cell} {glitch.label(result.sweep)}: onsets unresolved on {', '.join(unresolved)}")
            searching = [side.name for side in result.sides if "runt" in side.search_left]
            if searching and result.sweep.condition == judged_at:
                problems.append(f"{cell} {glitch.label(result.sweep)}: least runt onset not found on "
                                f"{', '.join(searching)}")
            if result.sweep.condition == judged_at:
                nearest = "none" if result.nearest is None else f"{result.nearest:.1f} ps"
                click.echo(f"  {result.sweep.event.name}: nearest runt onset {nearest}, {result.verdict}")
    job.report_pool()
    if not_measured:
        problems.insert(0, f"not measured: {', '.join(not_measured)}")
    if problems:
        raise click.ClickException("; ".join(problems))


def swept_names(job: Job, cell: str) -> set[str]:
    """Names of the events that the sweep takes for a cell: monotonic merges and hazards."""
    from .logic import events
    from .mis import Sweeper

    logic = Sweeper(job.kit, job.library, job.corner, job.pool, job.config["sweep"]).cell_view(cell).logic
    return {event.name for event in events(logic) if not event.reconvergent}


def hazard_misses(judged: dict) -> list:
    """Hazard sweeps the bench found wrong: a type miss, a width ratio over 1 or an onset more than 2 ps off."""
    found = []
    for sweep, (misses, ratio, onset_miss) in judged.items():
        wrong = []
        if misses:
            wrong.append(f"{misses} type misses")
        if ratio is not None and ratio > 1.0:
            wrong.append(f"width ratio {ratio:.2f}")
        if onset_miss > ONSET_MISS_PS:
            wrong.append(f"onset miss {onset_miss:.2f} ps")
        if wrong:
            found.append((sweep, ", ".join(wrong)))
    return found


# the bench's own bracket round a predicted onset
ONSET_MISS_PS = 2.0


def input_slew_limit(job: Job) -> tuple[float, str]:
    """The largest input slew of the design, and where it comes from."""
    configured = job.config["verdict"].get("max_input_slew_ps")
    if configured is not None:
        limit, source = float(configured), "set by the job"
    else:
        limit, source = job.library.default_max_transition_ps, "the kit Liberty's default_max_transition"
    largest = max(float(slew) for slew in job.config["sweep"]["slews_ps"])
    if limit > largest:
        raise SetupError(f"[verdict] max_input_slew_ps: the largest input slew {limit:g} ps ({source}) lies beyond "
                         f"the largest swept slew {largest:g} ps")
    return limit, source


@main.command()
@with_common
@click.pass_context
def run(context, config_path, jobs, cache, corner_name):
    """The default job: own SIS Liberty, then the skew sweeps, of the job's cells."""
    shared = dict(config_path=config_path, jobs=jobs, cache=cache, corner_name=corner_name, cells=())
    context.invoke(sis, out=None, **shared)
    context.invoke(sweep, event_names=(), condition_values=(), report=True, require_judged=False,
                   expect_tables=None, **shared)


@main.command()
@click.argument("key")
@click.option("--cache", default=str(BUILD / "cache"), show_default=True, help="result cache folder")
@click.option("--out", type=click.Path(), help="folder for the deck (default: deck-KEY in this folder)")
def deck(key, cache, out):
    """Write one fixture's own deck, to run it alone with ngspice -b.

    KEY is the cache key, or its first 16 or more characters, from a cache entry
    or from a failed fixture's message. The folder also gets the worker's
    .spiceinit, which the deck needs to find the models.
    """
    from .cache import Cache, run_spiceinit

    if len(key) < 16 or not all(character in "0123456789abcdef" for character in key):
        raise click.BadParameter(f"{key!r} is not 16 or more hexadecimal characters of a cache key", param_hint="KEY")
    found = sorted((Path(cache) / key[:2]).glob(f"{key}*.json"))
    failed = BUILD / "run" / "failed" / f"{key[:16]}.sp"
    if len(found) > 1:
        raise click.BadParameter(f"{key} starts {len(found)} cache entries; give more of it", param_hint="KEY")
    if found:
        reader = Cache(Path(cache))
        entry = reader.get(found[0].stem)
        if entry is None:
            raise click.ClickException(reader.damaged[0])
        text = entry.deck
    elif failed.is_file():
        text = failed.read_text()
    else:
        raise click.BadParameter(f"no cache entry and no failed deck starts with {key}", param_hint="KEY")
    try:
        kit = open_kit(configuration.load()["kit"])
    except (configuration.ConfigError, KitError) as error:
        raise SetupError(str(error)) from error
    folder = Path(out) if out else Path(f"deck-{key[:16]}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_bytes(run_spiceinit(kit))
    click.echo(f"wrote {folder}/deck.sp and its .spiceinit; run it there with PDK={kit.name} ngspice -b deck.sp")


@main.command()
@click.argument("path", type=click.Path(), default="signoff/pending")
def pending(path):
    """Print the pending list; fail if it is unreadable or holds an accuracy gate."""
    from .pending import PendingError, accuracy_rows, read

    try:
        rows = read(path)
    except PendingError as error:
        raise click.ClickException(str(error))
    for key, reason in rows:
        click.echo(f"{key}  {reason}")
    click.echo(f"{len(rows)} pending rows")
    gates = accuracy_rows(rows)
    if gates:
        raise click.ClickException(f"an accuracy gate stands on the pending list: {', '.join(gates)}")


if __name__ == "__main__":
    main()
