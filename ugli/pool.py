"""Decks, the ngspice job pool and its result cache."""

from __future__ import annotations

import hashlib
import json
import os
import queue
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import jinja2
from tqdm import tqdm

from . import measure
from .config import Corner
from .kit import Kit

DECKS = jinja2.Environment(
    loader=jinja2.PackageLoader("ugli", "decks"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


class SimulationError(Exception):
    pass


@dataclass
class Fixture:
    """One circuit in a deck, rendered from a template with its own node prefix.

    Measures listed as optional may fail without making the fixture fail.
    """

    template: str
    params: dict
    measures: list[str]
    optional: frozenset[str] = frozenset()
    stop_ps: float = 0.0
    tag: object = None


@dataclass
class Deck:
    title: str
    corner: Corner
    cells: dict[str, str]
    fixtures: list[Fixture]
    step_ps: float
    parameters: dict[str, float] = field(default_factory=dict)

    def prefix(self, index: int) -> str:
        return f"f{index}"

    def render(self) -> str:
        bodies = [
            DECKS.get_template(fixture.template).render(p=self.prefix(index), vdd=self.corner.vdd, **fixture.params)
            for index, fixture in enumerate(self.fixtures)
        ]
        # run a little past the last window, because ngspice can fail on its final step
        stop = max(fixture.stop_ps for fixture in self.fixtures) * 1.01 + 10 * self.step_ps
        return DECKS.get_template("deck.sp.j2").render(
            title=self.title, corner=self.corner, cells=self.cells, parameters=self.parameters,
            fixtures=bodies, step_ps=self.step_ps, stop_ps=stop,
        )


@dataclass
class DeckResult:
    """Per fixture, its measured values or the reason it was not measured."""

    deck: Deck
    values: list[dict[str, float] | None]
    errors: list[str | None]
    cached: bool = False

    def require(self) -> list[dict[str, float]]:
        failures = [f"{self.deck.title}: fixture {index}: {error}" for index, error in enumerate(self.errors) if error]
        if failures:
            raise SimulationError("; ".join(failures))
        return self.values


def _split(deck: Deck, parsed: measure.Measurements) -> tuple[list, list]:
    values, errors = [], []
    for index, fixture in enumerate(deck.fixtures):
        prefix = deck.prefix(index)
        found, missing = {}, []
        for name in fixture.measures:
            key = f"{prefix}_{name}".lower()
            if key in parsed.values:
                found[name] = parsed.values[key]
            elif name not in fixture.optional:
                reason = "failed" if key in parsed.failed else "missing"
                missing.append(f"{name} {reason}")
        if parsed.run_errors:
            values.append(None)
            errors.append("run error: " + " | ".join(parsed.run_errors[:4]))
        elif missing:
            values.append(None)
            errors.append(", ".join(missing))
        else:
            values.append(found)
            errors.append(None)
    return values, errors


def _interactive() -> bool:
    return sys.stderr.isatty()


# Cache key

_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\S+)?", re.I)


@lru_cache(maxsize=None)
def _file_digest(path: str, size: int, mtime_ns: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path: Path) -> str:
    stat = path.stat()
    return _file_digest(str(path), stat.st_size, stat.st_mtime_ns)


def _resolve(name: str, here: Path | None, sourcepath: list[Path]) -> Path:
    candidate = Path(name)
    if candidate.is_absolute():
        if candidate.is_file():
            return candidate
    else:
        for folder in ([here] if here else []) + sourcepath:
            if (folder / candidate).is_file():
                return folder / candidate
    raise SimulationError(f"deck reads {name}, which is not on the sourcepath")


def dependencies(text: str, sourcepath: list[Path], here: Path | None = None, seen: set | None = None) -> list[Path]:
    """Every file a deck or model file reads, followed through nested includes."""
    seen = set() if seen is None else seen
    found = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if not match:
            continue
        if line.strip().lower().startswith(".lib") and not match.group(2):
            continue  # a section header, not a reference
        path = _resolve(match.group(1), here, sourcepath)
        if path in seen:
            continue
        seen.add(path)
        found.append(path)
        found += dependencies(path.read_text(errors="replace"), sourcepath, path.parent, seen)
    return found


@lru_cache(maxsize=None)
def ngspice_version(executable: str = "ngspice") -> str:
    try:
        output = subprocess.run([executable, "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice is not usable: {error}") from error
    match = re.search(r"ngspice-\S+", output)
    if not match:
        raise SimulationError(f"ngspice --version printed no version: {output[:200]!r}")
    return match.group(0)


# ngspice evaluates devices on several threads unless told otherwise, and
# OMP_NUM_THREADS does not reach it; one thread a run keeps N workers on N cores.
SINGLE_THREAD = "\n* one thread for this ngspice run\nset num_threads=1\n"


def run_spiceinit(kit: Kit) -> bytes:
    """The worker's .spiceinit: the kit's own, then the thread setting."""
    return kit.spiceinit.read_bytes() + SINGLE_THREAD.encode()


def cache_key(kit: Kit, text: str, executable: str = "ngspice") -> str:
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(run_spiceinit(kit))
    for path in dependencies(text, kit.sourcepath()) + kit.osdi_files():
        digest.update(str(path.name).encode())
        digest.update(file_digest(path).encode())
    digest.update(ngspice_version(executable).encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder: Path | None):
        self.folder = Path(folder) if folder else None

    def _path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        if self.folder is None:
            return None
        path = self._path(key)
        try:
            entry = json.loads(path.read_text())
            return {"values": dict(entry["values"]), "failed": list(entry["failed"])}
        except FileNotFoundError:
            return None
        except (json.JSONDecodeError, KeyError) as error:
            raise SimulationError(f"cache entry {path} is damaged: {error}") from error

    def put(self, key: str, parsed: measure.Measurements) -> None:
        if self.folder is None:
            return
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".tmp-", suffix=".json")
        with os.fdopen(handle, "w") as stream:
            json.dump({"values": parsed.values, "failed": sorted(parsed.failed)}, stream)
        os.replace(temporary, path)


class Pool:
    """N workers, each with its own run folder and one single-threaded ngspice at a time."""

    def __init__(self, kit: Kit, jobs: int | None = None, cache_folder: Path | None = None,
                 run_folder: Path = Path("build/run"), executable: str = "ngspice",
                 guard_seconds: float = 1800.0, executor: Executor | None = None):
        self.kit = kit
        self.jobs = max(1, jobs or os.cpu_count() or 1)
        self.cache = Cache(cache_folder)
        self.executable = executable
        self.guard_seconds = guard_seconds
        self.executor = executor
        self.simulated = 0
        self.hits = 0
        self._lock = threading.Lock()
        self._folders: queue.Queue[Path] = queue.Queue()
        for index in range(self.jobs):
            folder = Path(run_folder) / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_bytes(run_spiceinit(kit))
            self._folders.put(folder)

    def run(self, decks: list[Deck]) -> list[DeckResult]:
        executor = self.executor or ThreadPoolExecutor(self.jobs)
        try:
            bar = tqdm(total=len(decks), unit="deck", leave=False, disable=not _interactive())
            results = []
            for result in executor.map(self._run_one, decks):
                results.append(result)
                bar.update()
            bar.close()
            return results
        finally:
            if self.executor is None:
                executor.shutdown()

    def _run_one(self, deck: Deck) -> DeckResult:
        text = deck.render()
        try:
            key = cache_key(self.kit, text, self.executable)
        except (SimulationError, OSError) as error:
            raise SimulationError(f"{deck.title}: {error}") from error
        cached = self.cache.get(key)
        if cached is not None:
            # the entry holds every measure of the deck, so each fixture is judged afresh
            parsed = measure.Measurements(cached["values"], set(cached["failed"]))
            values, errors = _split(deck, parsed)
            with self._lock:
                self.hits += len(deck.fixtures)
            return DeckResult(deck, values, errors, cached=True)

        folder = self._folders.get()
        try:
            log = self._simulate(folder, text, deck.title)
        finally:
            self._folders.put(folder)
        try:
            parsed = measure.parse(log)
        except measure.MeasureError as error:
            raise SimulationError(f"{deck.title}: {error}") from error
        values, errors = _split(deck, parsed)
        with self._lock:
            self.simulated += len(deck.fixtures)
        if not any(errors):
            self.cache.put(key, parsed)
        return DeckResult(deck, values, errors)

    def _simulate(self, folder: Path, text: str, title: str) -> str:
        (folder / "deck.sp").write_text(text)
        try:
            completed = subprocess.run(
                [self.executable, "-b", "deck.sp"], cwd=folder, env=self.kit.environment(),
                capture_output=True, text=True, timeout=self.guard_seconds,
            )
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{title}: ngspice killed after {self.guard_seconds:.0f} s") from error
        except OSError as error:
            raise SimulationError(f"{title}: ngspice did not start: {error}") from error
        log = completed.stdout + completed.stderr
        (folder / "deck.log").write_text(log)
        if completed.returncode != 0:
            tail = " | ".join(line for line in log.splitlines()[-8:] if line.strip())
            raise SimulationError(f"{title}: ngspice exit {completed.returncode}: {tail}")
        return log
