"""Timing actions: the worst slow-down and speed-up of every arc and edge, and what to do about them."""

from __future__ import annotations

from dataclasses import dataclass
from typing import NamedTuple

from .table import SOURCES, Sweep


def worst(values: list[tuple[float, object]], largest: bool) -> tuple[float, object]:
    """The largest (or least) value with its tag; ties keep the first."""
    if not values:
        raise ValueError("no values to pick from")
    best = values[0]
    for value in values[1:]:
        if (value[0] > best[0]) if largest else (value[0] < best[0]):
            best = value
    return best


class Action(NamedTuple):
    """A timing action with its late and early derate factors.

    A factor is None where it is no factor, because the SIS delay or the MIS
    delay is not positive; reasons then says which.
    """

    name: str
    late: float | None
    early: float | None
    reasons: tuple[str, ...] = ()


def action(slow: list[tuple[float, float]], fast: list[tuple[float, float]], none_ps: float, none_pct: float,
           derate_min: float, derate_max: float) -> Action:
    """Timing action of one arc and edge, with its late and early derate factors.

    slow holds (S, SIS delay) where STA late takes this arc, fast holds
    (F, SIS delay) where STA early takes it, over the skews and conditions judged.
    """
    if not slow and not fast:
        raise ValueError("no slow-down or speed-up to judge")

    def bound(delay: float) -> float:
        return max(none_ps, none_pct / 100.0 * abs(delay))

    reasons = []
    late_delays = [delay for _, delay in slow]
    early_delays = [delay for _, delay in fast]
    if late_delays and min(late_delays) <= 0.0:
        reasons.append(f"late: SIS delay {min(late_delays):.2f} ps is not positive")
    if early_delays and min(early_delays) <= 0.0:
        reasons.append(f"early: SIS delay {min(early_delays):.2f} ps is not positive")
    mis_delays = [delay + error for error, delay in fast]
    if mis_delays and min(mis_delays) <= 0.0:
        reasons.append(f"early: MIS delay d + F = {min(mis_delays):.2f} ps is not positive")
    late_invalid = any(reason.startswith("late") for reason in reasons)
    early_invalid = any(reason.startswith("early") for reason in reasons)
    late = None if late_invalid else max([1.0] + [(delay + error) / delay for error, delay in slow])
    early = None if early_invalid else min([1.0] + [(delay + error) / delay for error, delay in fast])
    if reasons:
        return Action("avoid", late, early, tuple(reasons))
    if all(error <= bound(delay) for error, delay in slow) and all(error >= -bound(delay) for error, delay in fast):
        return Action("none", late, early)
    if derate_min <= early and late <= derate_max:
        return Action("derate", late, early)
    return Action("avoid", late, early)


def judged_slews(swept: list[float], limit_ps: float) -> tuple[list[float], bool]:
    """Swept slews up to and including the first at or above the limit.

    The flag is False where every swept slew lies below the limit, so the
    slews returned do not reach the largest input slew of the design.
    """
    slews = sorted(set(swept))
    if not slews:
        raise ValueError("no swept slews to judge")
    for index, slew in enumerate(slews):
        if slew >= limit_ps:
            return slews[:index + 1], True
    return slews, False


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
    def share(self) -> float | None:
        """The value as a share of the SIS delay; None where that delay is not positive."""
        return self.value / self.delay if self.delay > 0.0 else None

    def text(self) -> str:
        skews = ", ".join(f"{value:.1f}" for value in self.skews)
        share = (f"{100 * self.share:+.1f} %" if self.share is not None
                 else f"share n/a, SIS delay {self.delay:.2f} ps")
        text = (f"{self.value:.2f} ps ({share}) in {self.event} at skew {skews} ps, "
                f"slew {self.slew:g} ps, load {self.load:g} fF")
        if not self.simulated and not self.converged:
            text += f" (interpolated in a sweep that did not converge, last miss {self.miss_ps:.1f} ps)"
        return text


@dataclass
class ArcVerdict:
    """Worst values and actions of one arc and edge, per baseline.

    actions holds the overall action of each baseline over the judged
    conditions, and by_condition the action at every swept condition. An arc
    with a failed sweep has no actions, and not_measured names the sweeps.
    """

    cell: str
    pin: str
    output: str
    edge: str
    slow: dict
    fast: dict
    actions: dict
    by_condition: dict
    conditions: list
    judged: list
    reaches_limit: bool
    not_measured: list

    @property
    def action(self) -> str:
        return "not measured" if self.not_measured else self.actions["own"].name

    def arc(self, arrow: str) -> str:
        return f"{self.pin}{arrow}{self.output}"


def sweep_label(sweep: Sweep) -> str:
    return f"{sweep.event.name} at {sweep.condition.slew:g} ps, {sweep.condition.load:g} fF"


def arc_verdicts(sweeps: list[Sweep], verdict: dict, limit_ps: float) -> list[ArcVerdict]:
    """One verdict per related pin and output edge, against each baseline.

    A slow-down counts for every pin that STA late takes at that skew, and a
    speed-up for every pin that STA early takes, so a tie at a kink counts for
    both pins. The own-baseline action holds for timing with our Liberty, the
    kit-table action for timing with the kit's. The overall action covers the
    conditions up to and including the first swept slew at or above limit_ps.
    A failed sweep leaves every arc of its event not measured.
    """
    def empty():
        return {"slow": {s: {} for s in SOURCES}, "fast": {s: {} for s in SOURCES}, "failed": []}

    collected: dict[tuple[str, str, str], dict] = {}
    for sweep in sweeps:
        output, edge = sweep.event.output, sweep.event.output_edge
        if sweep.failed:
            first = next(iter(sweep.failed.values()))
            for pin in sweep.event.pins:
                entry = collected.setdefault((pin, output, edge), empty())
                entry["failed"].append(f"{sweep_label(sweep)}: {len(sweep.failed)} fixtures failed, first: {first}")
            continue
        condition = sweep.condition
        for source in SOURCES:
            for row in sweep.errors(source):
                where = (sweep.event.name, row["skews"], condition.slew, condition.load)
                quality = dict(simulated=row["skews"] in sweep.points, converged=sweep.converged,
                               miss_ps=sweep.last_miss_ps)
                for pin, delay in row["late_tied"]:
                    entry = collected.setdefault((pin, output, edge), empty())
                    entry["slow"][source].setdefault(condition, []).append(
                        (row["slow"], Extreme(row["slow"], delay, *where, **quality)))
                for pin, delay in row["early_tied"]:
                    entry = collected.setdefault((pin, output, edge), empty())
                    entry["fast"][source].setdefault(condition, []).append(
                        (row["fast"], Extreme(row["fast"], delay, *where, **quality)))

    limits = (verdict["none_ps"], verdict["none_pct"], verdict["derate_min"], verdict["derate_max"])
    swept = sorted({sweep.condition for sweep in sweeps}, key=lambda c: (c.slew, c.load))
    judged_slew_values, reaches = judged_slews([c.slew for c in swept], limit_ps) if swept else ([], False)
    judged = [condition for condition in swept if condition.slew in judged_slew_values]
    verdicts = []
    cell = sweeps[0].event.cell if sweeps else ""
    for (pin, output, edge), data in sorted(collected.items()):
        if data["failed"]:
            verdicts.append(ArcVerdict(cell, pin, output, edge, {}, {}, {}, {}, swept, judged, reaches,
                                       data["failed"]))
            continue
        slow, fast, actions, by_condition = {}, {}, {}, {}
        for source in SOURCES:
            slow_items = [item for condition in swept for item in data["slow"][source].get(condition, [])]
            fast_items = [item for condition in swept for item in data["fast"][source].get(condition, [])]
            if slow_items:
                slow[source] = worst(slow_items, largest=True)[1]
            if fast_items:
                fast[source] = worst(fast_items, largest=False)[1]
            by_condition[source] = {}
            for condition in swept:
                pairs = ([(e.value, e.delay) for _, e in data["slow"][source].get(condition, [])],
                         [(e.value, e.delay) for _, e in data["fast"][source].get(condition, [])])
                if pairs[0] or pairs[1]:
                    by_condition[source][condition] = action(*pairs, *limits)
            overall = ([(e.value, e.delay) for c in judged for _, e in data["slow"][source].get(c, [])],
                       [(e.value, e.delay) for c in judged for _, e in data["fast"][source].get(c, [])])
            actions[source] = action(*overall, *limits)
        verdicts.append(ArcVerdict(cell, pin, output, edge, slow, fast, actions, by_condition, swept, judged,
                                   reaches, []))
    return verdicts
