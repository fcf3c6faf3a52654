"""Parsing ngspice batch output: .meas results, failed measures and run errors."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field


class MeasureError(Exception):
    pass


_RESULT = re.compile(r"^(?P<name>[a-z_][a-z0-9_]*)\s*=\s*(?P<value>\S+)(?P<rest>(\s+[a-z]+\s*=\s*\S+)*)\s*$", re.I)
_FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(?P<name>[a-z_][a-z0-9_]*)\b.*\bfailed!\s*$", re.I)
_RUN_ERRORS = (
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"^\s*error\s+on\s+line", re.I),
    re.compile(r"fatal error", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"no such file", re.I),
    re.compile(r"unknown (subckt|model|device)", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"gmin stepping failed", re.I),
    re.compile(r"non-increasing PWL time points", re.I),
)
_SECTION_START = re.compile(r"^\s*Measurements for \w+ Analysis", re.I)
_SECTION_END = re.compile(r"^\s*(Total analysis time|Total elapsed time|Doing analysis|\*\*\*|ngspice \d+ ->)", re.I)


@dataclass
class Measurements:
    values: dict[str, float] = field(default_factory=dict)
    failed: set[str] = field(default_factory=set)
    run_errors: list[str] = field(default_factory=list)


def parse(log: str) -> Measurements:
    """Read every .meas result of a batch run. A garbled result line is an error."""
    result = Measurements()
    inside = False
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in _RUN_ERRORS):
            result.run_errors.append(line.strip())
        # ngspice writes failed measures to stderr, so they can stand outside the section
        failed = _FAILED.match(line)
        if failed:
            result.failed.add(failed.group("name").lower())
            continue
        if _SECTION_START.match(line):
            inside = True
            continue
        if not inside:
            continue
        if _SECTION_END.match(line):
            inside = False
            continue
        stripped = line.strip()
        if not stripped or stripped.lower().startswith("error: measure"):
            continue
        match = _RESULT.match(stripped)
        if not match:
            raise MeasureError(f"unreadable measurement line: {stripped!r}")
        try:
            value = float(match.group("value"))
        except ValueError:
            raise MeasureError(f"measurement {match.group('name')} is not a number: {stripped!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"measurement {match.group('name')} is not finite: {stripped!r}")
        name = match.group("name").lower()
        if name in result.values:
            raise MeasureError(f"measurement {name} printed twice")
        result.values[name] = value
    return result
