"""The pending list: unmet figures and unbuilt parts, one row each."""

from __future__ import annotations

import re
from pathlib import Path

# Accuracy gates. signoff's own (arcs, reference) and the project's built ones (the
# unseen skews and the hazard tables) never stand on the list, because a miss fails CI. The project's
# unbuilt ones (timed paths) may stand only while they are not built, and then give
# no figure.
SIGNOFF_GATES = ("arcs", "reference")
BUILT_GATES = ("heldout", "unseen", "hazard")
PROJECT_GATES = ("paths", "reference")
NOT_BUILT = "not built yet"
# a number with a unit or a share: what a measured figure looks like in a reason
FIGURE = re.compile(r"\d[\d.]*\s*(?:%|(?:ps|ns|fs|ff|pf|mv|v|s|times)\b)", re.I)

_ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    pass


def read(path: str | Path) -> list[tuple[str, str]]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if not match or ":" not in match.group("key"):
            raise PendingError(f"{path}:{number}: a row is KEY and reason, with KEY as NAME:CHECK[:ITEM]: {line!r}")
        rows.append((match.group("key"), match.group("reason")))
    return rows


def _named(check: str, gates: tuple[str, ...]) -> bool:
    return any(check == gate or check.startswith(gate + "_") for gate in gates)


def gate_problem(key: str, reason: str) -> str | None:
    """Why a row may not stand, if it is an accuracy gate; None for any other row.

    A project row reads spec:CHECK[:ITEM] or NAME:spec:CHECK[:ITEM], a signoff row
    NAME:CHECK[:ITEM]. A left-out part (spec:event:..., spec:cell:...) is no gate.
    """
    parts = key.split(":")
    if parts[0] == "spec" or (len(parts) > 2 and parts[1] == "spec"):
        check = parts[1] if parts[0] == "spec" else parts[2]
        if _named(check, BUILT_GATES):
            return f"{key}: the accuracy gate {check} is built, and a miss of it fails CI"
        if not _named(check, PROJECT_GATES):
            return None
        if not reason.lower().startswith(NOT_BUILT):
            return f"{key}: the accuracy gate {check} stands only while not built, with a reason that says so"
        figure = FIGURE.search(reason)
        if figure:
            return f"{key}: a row for the accuracy gate {check} gives a measured figure ({figure.group(0)})"
        return None
    if _named(parts[1], SIGNOFF_GATES):
        return f"{key}: signoff's accuracy check {parts[1]} never stands on the list"
    return None


def accuracy_rows(rows: list[tuple[str, str]]) -> list[str]:
    """A line for every row that holds an accuracy gate it may not hold."""
    return [problem for key, reason in rows if (problem := gate_problem(key, reason))]
