"""Command line: one subcommand per stage, and `run` for the default job."""

from __future__ import annotations

import json
import shlex
import sys
import time
from pathlib import Path

import click

from . import config as configuration
from .kit import open_kit
from .liberty_read import KitLibrary
from .pool import Pool

BUILD = Path("build")


class Job:
    def __init__(self, config_path, jobs, cache, corner_name=None):
        self.config = configuration.load(config_path)
        self.corner = configuration.corner(self.config, corner_name)
        self.kit = open_kit(self.config["kit"])
        self.library = KitLibrary(self.kit.liberty(self.corner.liberty))
        cache_folder = None if cache == "off" else Path(cache)
        self.pool = Pool(self.kit, jobs, cache_folder, BUILD / "run")

    def cells(self, cells: tuple[str, ...]) -> list[str]:
        return list(cells) or list(self.config["cells"])


def command_line() -> str:
    return "ugli " + " ".join(shlex.quote(word) for word in sys.argv[1:])


common = [
    click.option("--config", "config_path", type=click.Path(exists=True), help="TOML file laid over the default job"),
    click.option("--jobs", type=int, default=None, help="ngspice workers (default: core count)"),
    click.option("--cache", default=str(BUILD / "cache"), show_default=True, help="result cache folder, or off"),
    click.option("--corner", "corner_name", default=None, help="corner name (default: the job's)"),
]


def with_common(function):
    for option in reversed(common):
        function = option(function)
    return function


@click.group()
def main():
    """UGLI: which timing arcs of sg13g2_stdcell single-input switching gets wrong, and by how much."""


@main.command()
@with_common
@click.option("--cell", "cells", multiple=True, help="cell to characterise (repeatable; default: the job's)")
@click.option("--out", type=click.Path(), default=None, help="Liberty file (default: build/lib/ugli_CORNER.lib)")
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
             "converged": table.converged, "last_miss_ps": round(table.last_miss_ps, 3)}
            for result in results for table in result.tables.values()
        ],
    }
    summary_path = BUILD / "sis" / f"{job.corner.name}.json"
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(json.dumps(summary, indent=1))
    unconverged = [t for t in summary["tables"] if not t["converged"]]
    click.echo(f"wrote {path}: {len(summary['tables'])} tables, {job.pool.simulated} fixtures simulated, "
               f"{job.pool.hits} from cache, {summary['seconds']} s")
    for table in unconverged:
        click.echo(f"not converged: {table['cell']} {table['arc']} {table['edge']}, last miss {table['last_miss_ps']} ps")


if __name__ == "__main__":
    main()
