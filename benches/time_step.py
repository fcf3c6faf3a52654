#!/usr/bin/env python3
"""Sweep fixtures of sg13g2_nand3_1 at coarse time steps against the same fixtures at 1 ps.

Every fixture is built by the sweepers themselves at one condition (the slowest,
2507.4 ps into 300 fF, unless told otherwise) and run alone, one ngspice each, at
most two at once. Skews are simultaneous arrival, the tie of the own SIS totals
and points at the far end of the start range. Seconds are the transient analysis
time ngspice reports (rusage trantime), the least of --repeats runs. ngspice prints
the hazard crossings to six figures, so past 10 ns they are read to 0.1 ps only.
Usage, from the project root: PDK_ROOT=/opt/pdk .venv/bin/python benches/time_step.py
"""

import argparse
import concurrent.futures
import dataclasses
import itertools
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ugli import config, measure
from ugli.cache import run_spiceinit
from ugli.hazard import HazardSweeper, direction, point_on
from ugli.kit import open_kit
from ugli.liberty_read import KitLibrary
from ugli.logic import events
from ugli.mis import Sweeper
from ugli.pool import Setting, deck_text
from ugli.table import Baseline, Condition, Sweep

CELL = "sg13g2_nand3_1"
TRANTIME = re.compile(r"^Transient analysis time\s*=\s*(\S+)", re.M)
REFERENCE_STEP = 1.0
# (ray position, share of the range) of the extra hazard points; at 2507.4 ps and 300 fF a pair's
# runt begins near 0.25 of the range and a triple's near 0.5 on the ray at 4.5
HAZARD_RAYS = {1: ((0.0, 0.26), (0.0, 0.375)), 2: ((4.5, 0.5), (5.0, 0.375))}


def own_baselines(logic, event) -> list[Baseline]:
    """Each switching pin alone, the others at the first mix of start and end values where it moves the output."""
    start, end = event.start_values(), event.end_values()
    found = []
    for index, pin in enumerate(event.pins):
        others = [other for other in event.pins if other != pin]
        for combination in itertools.product((start, end), repeat=len(others)):
            values = {**event.side_dict, **{o: c[o] for o, c in zip(others, combination)}}
            if logic({**values, pin: start[pin]}) != logic({**values, pin: end[pin]}):
                side = {name: values[name] for name in logic.inputs if name != pin}
                found.append(Baseline(pin, side, event.edges[index]))
                break
    return found


class Bench:
    def __init__(self, kit, folder: Path, condition: Condition, repeats: int):
        settings = config.load()
        self.kit = kit
        self.folder = folder
        self.condition = condition
        self.repeats = repeats
        corner = config.corner(settings)
        library = KitLibrary(kit.liberty(corner.liberty))
        self.merges = Sweeper(kit, library, corner, None, settings["sweep"])
        self.hazards = HazardSweeper(kit, library, corner, None, settings["hazard"])
        self.view = self.merges.cell_view(CELL)
        self.setting = Setting.of(corner, self.view.cells)
        self.count = itertools.count()
        self.results = {}

    def event(self, name: str):
        return next(event for event in events(self.view.logic) if event.name == name)

    # fixtures

    def merge_fixtures(self, event, skews):
        estimate = self.merges.estimate(self.view.logic, self.merges.baselines(self.view.logic, event),
                                        self.condition, event.output_edge)
        return [self.merges.mis_fixture(self.view, event, self.condition, point,
                                        self.merges.stimulus(point, self.condition.slew), estimate, None)
                for point in skews]

    def baseline_fixtures(self, event, baselines):
        """A hazard's pins move the output both ways, so each one is timed as the merge its own edge makes."""
        logic = self.view.logic
        fixtures = []
        for baseline in baselines:
            level = logic({**baseline.side, baseline.pin: int(baseline.in_edge == "rise")})
            merge = dataclasses.replace(event, kind="merge", output_end=level)
            alike = [other for other in baselines
                     if logic({**other.side, other.pin: int(other.in_edge == "rise")}) == level]
            estimate = self.merges.estimate(logic, alike, self.condition, merge.output_edge)
            fixtures.append(self.merges.baseline_fixture(self.view, merge, baseline, self.condition, estimate, None))
        return fixtures

    def hazard_fixtures(self, event, skews):
        sweep, = self.hazards.plan(self.view, [event], [self.condition])
        estimate = self.hazards.estimate(self.view.logic, event, self.condition)
        return sweep, [self.hazards.fixture(self.view, sweep, point, estimate) for point in skews]

    # running

    def run_one(self, fixture, step: float) -> tuple[dict, float]:
        fixture = dataclasses.replace(fixture, step_ps=step)
        name = f"deck{next(self.count)}.sp"
        (self.folder / name).write_text(deck_text(self.setting, fixture))
        seconds = []
        for _ in range(self.repeats):
            completed = subprocess.run(["ngspice", "-p"], cwd=self.folder, env=self.kit.environment(),
                                       input=f"source {name}\nrun\nrusage trantime\nquit\n",
                                       capture_output=True, text=True, timeout=3600)
            log = completed.stdout + completed.stderr
            found = TRANTIME.findall(log)
            if completed.returncode != 0 or len(found) != 1:
                sys.exit(f"{fixture.label} at {step:g} ps: no transient analysis time\n{log[-600:]}")
            seconds.append(float(found[0]))
        values = {key.removeprefix("f0_"): value for key, value in measure.parse(log).values.items()}
        return values, min(seconds)

    def run(self, fixtures, steps) -> None:
        """Values and seconds of each fixture at each step, keyed by the fixture's id and the step."""
        jobs = [(fixture, step) for fixture in fixtures for step in steps]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            done = list(pool.map(lambda job: self.run_one(*job), jobs))
        self.results.update({(id(fixture), step): result for (fixture, step), result in zip(jobs, done)})


def tie(delays: list[float]) -> tuple[float, ...]:
    """The skews where every switching pin's own SIS total falls at the same time."""
    return tuple(round(delays[0] - delay, 3) for delay in delays[1:])


def named(skews: tuple[float, ...]) -> str:
    return "(" + ", ".join(f"{value:.1f}" for value in skews) + ")"


def merge_figures(values: dict) -> dict[str, float]:
    if "tout" not in values:
        return {}
    return {"t_out": values["tout"] * 1e12, "slew": values["slew"] * 1e12}


def hazard_figures(values: dict) -> dict[str, float]:
    if "extreme" not in values:
        return {}
    found = {"extreme_mv": values["extreme"] * 1e3}
    if "away" in values and "back" in values:
        found.update(away=values["away"] * 1e12, back=values["back"] * 1e12,
                     width=(values["back"] - values["away"]) * 1e12)
    return found


def report(bench, kind, event, rows, steps, figures):
    for label, fixture in rows:
        reference, _ = bench.results[(id(fixture), REFERENCE_STEP)]
        reference = figures(reference)
        if not reference:
            print(f"{kind:14s} {event:9s} {label:26s} no figures at {REFERENCE_STEP:g} ps")
        for step in steps:
            values, seconds = bench.results[(id(fixture), step)]
            values = figures(values)
            for name in reference:
                if name not in values:
                    print(f"{kind:14s} {event:9s} {label:26s} {step:5g} {name:10s} {'absent':>10s}")
                    continue
                difference = values[name] - reference[name]
                print(f"{kind:14s} {event:9s} {label:26s} {step:5g} {name:10s} {values[name]:10.2f} "
                      f"{difference:+8.2f} {seconds:8.3f}")


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--steps", type=float, nargs="+", default=[20.0, 40.0, 50.0, 100.0])
    parser.add_argument("--slew", type=float, default=2507.4)
    parser.add_argument("--load", type=float, default=300.0)
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--events", nargs="+", default=["Af_Bf_C1", "Ar_Br_C1", "Af_Bf_Cf", "Ar_Br_Cr", "Ar_Bf_C1",
                                                        "Af_Bf_Cr"])
    arguments = parser.parse_args()
    steps = sorted({REFERENCE_STEP, *arguments.steps})
    condition = Condition(arguments.slew, arguments.load)

    kit = open_kit("ihp-sg13g2")
    with tempfile.TemporaryDirectory(prefix="time-step-") as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_bytes(run_spiceinit(kit))
        bench = Bench(kit, folder, condition, arguments.repeats)

        # own SIS delays at 1 ps place the ties
        plan, fixtures = [], []
        for name in arguments.events:
            event = bench.event(name)
            kind = f"{'pair' if len(event.pins) == 2 else 'triple'} {event.kind}"
            baselines = own_baselines(bench.view.logic, event)
            own = bench.baseline_fixtures(event, baselines)
            plan.append((kind, event, baselines, own))
            fixtures += own
        bench.run(fixtures, [REFERENCE_STEP])

        cases = []
        for kind, event, baselines, own in plan:
            delays = [bench.results[(id(fixture), REFERENCE_STEP)][0]["tout"] * 1e12 for fixture in own]
            if event.kind == "merge":
                sweep = Sweep(event, condition, bench.merges.baselines(bench.view.logic, event))
                far = bench.merges.start_range(bench.view.logic, sweep)
            else:
                sweep, _ = bench.hazard_fixtures(event, [])
                far = sweep.range_ps
            if len(event.pins) == 2:
                skews = [(0.0,), tie(delays), (far,), (-far,)]
            else:
                skews = [(0.0, 0.0), tie(delays), (far, far), (-far, 0.0), (0.0, -far)]
            if event.kind == "hazard":
                # a narrow runt just past its onset and a full pulse, where the crossings lie on the slow edges
                skews += [point_on(direction(len(skews[0]), position), share * far)
                          for position, share in HAZARD_RAYS[len(skews[0])]]
            if event.kind == "merge":
                points = bench.merge_fixtures(event, skews)
                rows = [(f"SIS {b.pin} {b.in_edge}", f) for b, f in zip(baselines, own)]
                rows += [(f"skews {named(point)}", f) for point, f in zip(skews, points)]
                cases.append((kind, event, rows, merge_figures))
            else:
                _, points = bench.hazard_fixtures(event, skews)
                rows = [(f"skews {named(point)}", f) for point, f in zip(skews, points)]
                cases.append((kind, event, rows, hazard_figures))
            print(f"{event.name}: own SIS {', '.join(f'{b.pin} {d:.2f}' for b, d in zip(baselines, delays))} ps, "
                  f"range {far:.1f} ps, ladder step {points[0].step_ps:g} ps")

        bench.run([f for _, _, rows, _ in cases for _, f in rows], steps)
        print(f"\n{'kind':14s} {'event':9s} {'point':26s} {'step':>5s} {'figure':10s} {'value':>10s} "
              f"{'vs 1 ps':>8s} {'seconds':>8s}")
        for kind, event, rows, figures in cases:
            report(bench, kind, event.name, rows, steps, figures)


if __name__ == "__main__":
    main()
