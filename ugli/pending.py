"""The pending list: unmet figures and unbuilt parts, one row each."""

from __future__ import annotations

import fnmatch
import re
from pathlib import Path

# An accuracy gate never stands on the list: a missed delay, slew, kit median,
# unseen-point or timed-path figure fails CI instead.
ACCURACY_KEYS = ("*:arcs", "*:arcs:*", "*:reference", "*:reference:*", "*:spec:heldout*", "*:spec:paths*")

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


def accuracy_rows(rows: list[tuple[str, str]]) -> list[str]:
    return [key for key, _ in rows if any(fnmatch.fnmatchcase(key, pattern) for pattern in ACCURACY_KEYS)]
