#!/usr/bin/env python3
"""Wall time of 24 sweep fixtures run side by side, one ngspice each, and in one long-lived worker.

Each wall time is printed as a ratio to the sum of the fixtures' own transient
analysis times, as ngspice reports them (rusage trantime) for each fixture run
alone. Everything runs on one core, one way after the other. Usage, from the
project root: PDK_ROOT=/opt/pdk .venv/bin/python benches/pool_overhead.py
"""

import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy

from ugli import config
from ugli.cache import run_spiceinit
from ugli.kit import open_kit
from ugli.liberty_read import KitLibrary
from ugli.logic import events
from ugli.mis import Sweeper
from ugli.pool import Pool, Setting, batched_deck, deck_text
from ugli.table import Condition

SEED = 20261220
TRANTIME = re.compile(r"^Transient analysis time\s*=\s*(\S+)", re.M)


def fixtures_and_setting(kit):
    """24 skew points of Ar_Br_Cr at 18.6 ps and 300 fF, built by the sweeper itself.

    The points are drawn with a fixed seed over the start range of that sweep,
    scattered the way the centres of a refinement round are.
    """
    settings = config.load()
    corner = config.corner(settings)
    library = KitLibrary(kit.liberty(corner.liberty))
    sweeper = Sweeper(kit, library, corner, None, settings["sweep"])
    view = sweeper.cell_view("sg13g2_nand3_1")
    event = next(event for event in events(view.logic) if event.name == "Ar_Br_Cr")
    condition = Condition(18.6, 300.0)
    estimate = sweeper.estimate(view.logic, sweeper.baselines(view.logic, event), condition, event.output_edge)
    span = estimate[0] + 2 * library.thresholds.ramp_ps(condition.slew, "rise")
    draws = numpy.random.Generator(numpy.random.PCG64(SEED)).uniform(-span, span, size=(24, 2))
    skews = [(round(float(s1), 3), round(float(s2), 3)) for s1, s2 in draws]
    fixtures = [sweeper.mis_fixture(view, event, condition, point, sweeper.stimulus(point, condition.slew), estimate,
                                    None) for point in skews]
    return fixtures, Setting.of(corner, view.cells)


def ngspice(kit, folder: Path, arguments: list[str], commands: str = "") -> str:
    completed = subprocess.run(["ngspice", *arguments], cwd=folder, env=kit.environment(), input=commands,
                               capture_output=True, text=True, timeout=3600)
    if completed.returncode != 0:
        sys.exit(f"ngspice exit {completed.returncode} in {folder}: {completed.stderr[-400:]}")
    return completed.stdout + completed.stderr


def main() -> None:
    kit = open_kit("ihp-sg13g2")
    fixtures, setting = fixtures_and_setting(kit)
    with tempfile.TemporaryDirectory(prefix="pool-overhead-") as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_bytes(run_spiceinit(kit))

        # one ngspice each, which also gives each fixture's own analysis time
        analysis = []
        started = time.perf_counter()
        for index, fixture in enumerate(fixtures):
            (folder / f"alone{index}.sp").write_text(deck_text(setting, fixture))
            log = ngspice(kit, folder, ["-p"], f"source alone{index}.sp\nrun\nrusage trantime\nquit\n")
            found = TRANTIME.findall(log)
            if len(found) != 1:
                sys.exit(f"fixture {index}: ngspice reported no transient analysis time")
            analysis.append(float(found[0]))
        separate = time.perf_counter() - started

        # side by side in one deck at the finest step of the batch, as the pool ran them before
        step = min(fixture.step_ps for fixture in fixtures)
        (folder / "batched.sp").write_text(batched_deck(setting, "24 side by side", fixtures, step))
        started = time.perf_counter()
        ngspice(kit, folder, ["-b", "batched.sp"])
        batched = time.perf_counter() - started

        # one long-lived worker, no cache
        started = time.perf_counter()
        with Pool(kit, jobs=1, cache_folder=None, run_folder=folder / "run") as pool:
            results = pool.run(fixtures, setting)
        long_lived = time.perf_counter() - started
        failed = [result.fixture.label for result in results if result.error]
        if failed:
            sys.exit(f"not measured in the worker: {', '.join(failed)}")

    total = sum(analysis)
    print(f"fixtures = {len(fixtures)}")
    print(f"analysis_s = {total:.3f}")
    print(f"wall_batched_s = {batched:.3f}")
    print(f"wall_separate_s = {separate:.3f}")
    print(f"wall_long_lived_s = {long_lived:.3f}")
    print(f"ratio_batched = {batched / total:.3f}")
    print(f"ratio_separate = {separate / total:.3f}")
    print(f"ratio_long_lived = {long_lived / total:.3f}")


if __name__ == "__main__":
    main()
