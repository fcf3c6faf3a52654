"""Fixtures, their decks, and the pool of long-lived ngspice workers that runs them."""

from __future__ import annotations

import hashlib
import math
import os
import shutil
import sys
import tempfile
import threading
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from tqdm import tqdm

from .cache import Cache, CacheError, CacheWriteError, cache_key, ngspice_version, run_spiceinit
from .files import replacing
from .config import Corner
from .kit import Kit
from .worker import DeadlinePassed, Outcome, Spawner, Worker, WorkerDied, number, shape_title

PREFIX = "f0"
# fixtures of one shape handed to a worker at a time; small enough to spread a sweep over the workers
CHUNK = 16


def _parameter(name: str, scale: str) -> str:
    """A reference to a fixture parameter, scaled to SI units inside ngspice."""
    return "{%s*%s}" % (name, scale)


DECKS = jinja2.Environment(
    loader=jinja2.PackageLoader("ugli", "decks"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
DECKS.filters["number"] = number
DECKS.globals["parameter"] = _parameter


class SimulationError(Exception):
    pass


class PoolError(Exception):
    """A pool that cannot start or cannot go on, in one line that says what was not done."""


def check_tools(executable: str) -> None:
    for tool in (executable, "setpriv", "stdbuf"):
        if shutil.which(tool) is None:
            raise PoolError(f"{tool} is not on PATH; no fixture was run")
    try:
        ngspice_version(shutil.which(executable))
    except CacheError as error:
        raise PoolError(f"{error}; no fixture was run") from error


@dataclass
class Fixture:
    """One circuit and its analysis.

    params shape the circuit (connections, edges, levels, measures), values are
    the numbers that vary between fixtures of one shape (ramp starts, ramp times,
    load), written as .param lines and altered between analyses. Measures listed
    as optional may fail without making the fixture fail.
    """

    template: str
    params: dict
    values: dict[str, float]
    measures: list[str]
    step_ps: float
    stop_ps: float
    label: str
    optional: frozenset[str] = frozenset()
    tag: object = None

    @property
    def run_stop_ps(self) -> float:
        # run a little past the window, because ngspice can fail on its final step
        return self.stop_ps * 1.01 + 10 * self.step_ps


@dataclass(frozen=True)
class Setting:
    """What every fixture of a run shares: the corner, the cell netlists and any sample parameters."""

    corner: Corner
    cells: tuple[tuple[str, str], ...]
    parameters: tuple[tuple[str, float], ...] = ()

    @classmethod
    def of(cls, corner: Corner, cells: dict[str, str], parameters: dict | None = None) -> "Setting":
        return cls(corner, tuple(cells.items()), tuple((parameters or {}).items()))


def body(fixture: Fixture, prefix: str, vdd: float) -> str:
    return DECKS.get_template(fixture.template).render(prefix=prefix, vdd=vdd, **fixture.params)


def parameter_lines(fixture: Fixture, prefix: str) -> list[str]:
    return [f".param {prefix}_{name}={value!r}" for name, value in fixture.values.items()]


def render(setting: Setting, title: str, bodies: list[str], parameters: list[str],
           tran: tuple[float, float] | None) -> str:
    return DECKS.get_template("deck.sp.j2").render(
        title=title, corner=setting.corner, cells=dict(setting.cells), parameters=dict(setting.parameters),
        fixture_parameters=parameters, fixtures=bodies, tran=tran)


def deck_text(setting: Setting, fixture: Fixture) -> str:
    """The deck that runs this fixture alone with ngspice -b; its text is the fixture's cache key."""
    return render(setting, fixture.label, [body(fixture, PREFIX, setting.corner.vdd)],
                  parameter_lines(fixture, PREFIX), (fixture.step_ps, fixture.run_stop_ps))


def shape_text(setting: Setting, fixture: Fixture) -> tuple[str, str]:
    """The circuit a worker loads, the deck without its analysis, and its shape key.

    Its title names the shape, and ngspice repeats the title on every source and
    reset, which tells the worker which circuit ran.
    """
    text = render(setting, fixture.label, [body(fixture, PREFIX, setting.corner.vdd)],
                  parameter_lines(fixture, PREFIX), None)
    options = [line for line in text.splitlines() if line.lstrip().lower().startswith(".option")]
    if options:
        # some options outlive the circuit in a long-lived ngspice (.option interp did), so none may be set
        raise SimulationError(f"{fixture.label}: the deck sets {options[0]!r}, which a worker would carry on")
    key = shape_key(text)
    return shape_title(key) + "\n" + text.split("\n", 1)[1], key


def shape_key(text: str) -> str:
    """Fixtures whose circuits differ only in title and parameter values share a shape."""
    lines = text.splitlines()[1:]
    kept = [line for line in lines if not line.startswith(f".param {PREFIX}_")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def batched_deck(setting: Setting, title: str, fixtures: list[Fixture], step_ps: float) -> str:
    """Fixtures side by side in one circuit and one transient, each with its own prefix.

    The pool no longer runs decks like this. It stays for the comparison test and
    the pool benchmark, which measure what running side by side costs.
    """
    bodies, parameters = [], []
    for index, fixture in enumerate(fixtures):
        bodies.append(body(fixture, f"f{index}", setting.corner.vdd))
        parameters += parameter_lines(fixture, f"f{index}")
    stop = max(fixture.run_stop_ps for fixture in fixtures)
    return render(setting, title, bodies, parameters, (step_ps, stop))


def check_stimulus(fixture: Fixture) -> None:
    """Values that are no numbers, and ramps that would make PWL times run backwards, are refused before the run."""
    for name, value in fixture.values.items():
        if not math.isfinite(value):
            raise SimulationError(f"{fixture.label}: {name} = {value}, which is no number for ngspice")
        if name.startswith(("start", "t0")) and not value > 0:
            raise SimulationError(f"{fixture.label}: {name} = {value:g} ps, but a ramp must start after 0")
        if name.startswith("ramp") and not value > 0:
            raise SimulationError(f"{fixture.label}: {name} = {value:g} ps, but a ramp must take some time")


@dataclass
class Result:
    """One fixture's measured values, or the reason it was not measured."""

    fixture: Fixture
    key: str
    values: dict[str, float] | None
    error: str | None
    cached: bool = False

    def require(self) -> dict[str, float]:
        if self.error:
            raise SimulationError(f"{self.fixture.label}: {self.error} (deck {self.key[:16]})")
        return self.values


def _split(fixture: Fixture, values: dict[str, float], failed: list[str]) -> tuple[dict | None, str | None]:
    """The fixture's own measures, with the prefix taken off; a required one that is absent fails it."""
    found, missing = {}, []
    for name in fixture.measures:
        key = f"{PREFIX}_{name}".lower()
        if key in values:
            found[name] = values[key]
        elif name not in fixture.optional:
            missing.append(f"{name} {'failed' if key in failed else 'missing'}")
    if missing:
        return None, ", ".join(missing)
    return found, None


def _interactive() -> bool:
    return sys.stderr.isatty()


@dataclass
class _Job:
    index: int
    fixture: Fixture
    key: str
    deck: str
    shape: str
    shape_key: str
    outcome: Outcome | None = None


@dataclass
class _Queue:
    """Chunks of fixtures by shape; a worker keeps to the shape it has loaded while any is left."""

    by_shape: dict[str, deque] = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)

    def add(self, jobs: list[_Job]) -> None:
        grouped: dict[str, list[_Job]] = {}
        for job in jobs:
            grouped.setdefault(job.shape_key, []).append(job)
        for key, group in grouped.items():
            self.by_shape[key] = deque(group[start:start + CHUNK] for start in range(0, len(group), CHUNK))

    def take(self, loaded: str | None) -> list[_Job] | None:
        with self.lock:
            if loaded in self.by_shape and self.by_shape[loaded]:
                return self.by_shape[loaded].popleft()
            waiting = [(sum(len(chunk) for chunk in chunks), key) for key, chunks in self.by_shape.items() if chunks]
            if not waiting:
                return None
            return self.by_shape[max(waiting)[1]].popleft()


class Pool:
    """N long-lived ngspice workers, each in a run folder that belongs to this process alone."""

    def __init__(self, kit: Kit, jobs: int | None = None, cache_folder: Path | None = None,
                 run_folder: Path = Path("build/run"), executable: str = "ngspice",
                 deadline_floor_s: float = 60.0):
        self.kit = kit
        self.jobs = max(1, jobs or os.cpu_count() or 1)
        self.cache = Cache(cache_folder)
        self.executable = executable
        check_tools(executable)
        try:
            self.cache.check_writable()
        except CacheWriteError as error:
            raise PoolError(f"{error}; no fixture was run") from error
        self.deadline_floor_s = deadline_floor_s
        self.run_folder = Path(run_folder)
        self.simulated = 0
        self.hits = 0
        self.restarts = 0
        self._lock = threading.Lock()
        self._stopping = threading.Event()
        # serving threads report their end and the first error here
        self._changed = threading.Condition()
        self._served: list[threading.Event] = []
        self._failure: Exception | None = None
        self._root: Path | None = None
        self._spawner: Spawner | None = None
        self._workers: list[Worker] = []

    @property
    def damaged(self) -> list[str]:
        return self.cache.damaged

    def deadline_s(self, fixture: Fixture) -> float:
        # a nand3_1 fixture took about 0.3 ms per largest step; 20 times 0.5 ms, and at least the floor
        expected = 0.5e-3 * fixture.run_stop_ps / fixture.step_ps
        return max(self.deadline_floor_s, 20 * expected)

    def _worker(self, index: int) -> Worker:
        if self._root is None:
            self.run_folder.mkdir(parents=True, exist_ok=True)
            self._root = Path(tempfile.mkdtemp(prefix=f"{os.getpid()}-", dir=self.run_folder))
        if self._spawner is None:
            self._spawner = Spawner()
        while len(self._workers) <= index:
            folder = self._root / f"worker{len(self._workers)}"
            self._workers.append(Worker(folder, run_spiceinit(self.kit), self.kit.environment(), self._spawner,
                                        self.executable))
        return self._workers[index]

    def close(self) -> None:
        for worker in self._workers:
            worker.close()
        self._workers = []
        if self._spawner is not None:
            self._spawner.close()
            self._spawner = None
        self._stopping.clear()
        if self._root is not None:
            shutil.rmtree(self._root, ignore_errors=True)
            self._root = None

    def __enter__(self) -> "Pool":
        return self

    def __exit__(self, *exception) -> None:
        self.close()

    # running

    def run(self, fixtures: list[Fixture], setting: Setting) -> list[Result]:
        """Measure every fixture, from the cache where it holds a whole entry; results in the given order."""
        results: list[Result | None] = [None] * len(fixtures)
        pending: dict[str, list[_Job]] = {}
        for index, fixture in enumerate(fixtures):
            try:
                check_stimulus(fixture)
            except SimulationError as error:
                results[index] = Result(fixture, "", None, str(error))
                continue
            deck = deck_text(setting, fixture)
            try:
                key = cache_key(self.kit, deck, self.executable)
            except (CacheError, OSError) as error:
                raise SimulationError(f"{fixture.label}: {error}") from error
            entry = self.cache.get(key)
            if entry is not None:
                values, error = _split(fixture, entry.values, entry.failed)
                results[index] = Result(fixture, key, values, error, cached=True)
                continue
            shape, shape_id = shape_text(setting, fixture)
            pending.setdefault(key, []).append(_Job(index, fixture, key, deck, shape, shape_id))
        with self._lock:
            self.hits += sum(result is not None and result.cached for result in results)

        # one simulation a key, however often it is asked for
        unique = [jobs[0] for jobs in pending.values()]
        if unique:
            self._simulate(unique)
        for jobs in pending.values():
            outcome = jobs[0].outcome
            for job in jobs:
                if outcome.error:
                    results[job.index] = Result(job.fixture, job.key, None, outcome.error)
                else:
                    values, error = _split(job.fixture, outcome.values, outcome.failed)
                    results[job.index] = Result(job.fixture, job.key, values, error)
        return results

    def _simulate(self, jobs: list[_Job]) -> None:
        queue = _Queue()
        queue.add(jobs)
        bar = tqdm(total=len(jobs), unit="fixture", leave=False, disable=not _interactive())
        workers = [self._worker(index) for index in range(min(self.jobs, len(jobs)))]
        for worker in workers:
            if not worker.alive():
                worker.start()
        self._failure = None
        self._served = []
        try:
            for worker in workers:
                served = threading.Event()
                self._served.append(served)
                threading.Thread(target=self._serve, args=(worker, queue, bar, served), daemon=True).start()
            # Not Thread.join, because a join cut short by a Ctrl-C marks a running thread as ended. The timeout
            # lets a signal that reached another thread be handled here.
            with self._changed:
                while self._failure is None and not all(served.is_set() for served in self._served):
                    self._changed.wait(0.2)
        except BaseException as interrupt:
            # Ctrl-C or SIGTERM; entries already written are whole
            self._stop()
            if self._failure is not None:
                raise interrupt from self._failure
            raise
        finally:
            bar.close()
        unfinished = [job for job in jobs if job.outcome is None]
        if self._failure is not None:
            self._stop()
            if isinstance(self._failure, (CacheWriteError, OSError)):
                raise PoolError(f"{self._failure}; the run was stopped with {len(unfinished)} of {len(jobs)} "
                                f"fixtures left without a result") from self._failure
            raise self._failure
        if unfinished:
            raise SimulationError(f"{len(unfinished)} fixtures were never run, first {unfinished[0].fixture.label}")

    def _stop(self) -> None:
        # The serving threads still read the pipes, so ngspice is killed first, each thread reads the end of
        # its output and returns, and only then are the pipes closed.
        self._stopping.set()
        if self._spawner is not None:
            self._spawner.stop()
        interrupted = None
        for served in self._served:
            while not served.is_set():
                try:
                    served.wait()
                except KeyboardInterrupt as interrupt:
                    # a second Ctrl-C: ngspice is dead already and the threads end in moments, so we finish
                    # the stop and raise it then
                    interrupted = interrupt
        for worker in self._workers:
            worker.kill()
        if interrupted is not None:
            raise interrupted

    def _serve(self, worker: Worker, queue: _Queue, bar, served: threading.Event) -> None:
        try:
            while not self._stopping.is_set():
                chunk = queue.take(worker.shape)
                if chunk is None:
                    return
                for job in chunk:
                    if self._stopping.is_set():
                        return
                    job.outcome = self._run_one(worker, job)
                    with self._lock:
                        self.simulated += 1
                    bar.update()
        except Exception as error:
            # raised again by the thread that waits for this one, after it has stopped the run
            with self._changed:
                if self._failure is None:
                    self._failure = error
        finally:
            with self._changed:
                served.set()
                self._changed.notify_all()

    def _run_one(self, worker: Worker, job: _Job) -> Outcome:
        fixture = job.fixture
        values = {f"{PREFIX}_{name}": value for name, value in fixture.values.items()}
        attempts: list[str] = []
        outcome = None
        # a death or a deadline gets one more try, on a fresh ngspice
        while outcome is None and len(attempts) < 2:
            try:
                outcome = worker.run(job.shape_key, job.shape, values, fixture.step_ps, fixture.run_stop_ps,
                                     self.deadline_s(fixture))
            except (WorkerDied, DeadlinePassed) as error:
                if self._stopping.is_set():
                    return Outcome(None, [], "not finished, because the run was stopped")
                attempts.append(str(error))
                with self._lock:
                    self.restarts += 1
        if outcome is None:
            outcome = Outcome(None, [], "ngspice failed twice on this fixture: " + " / ".join(attempts))
        if outcome.error is None and _split(fixture, outcome.values, outcome.failed)[1] is None:
            self.cache.put(job.key, outcome.values, outcome.failed, job.deck)
        else:
            self._keep_failed(job)
        return outcome

    def _keep_failed(self, job: _Job) -> None:
        with replacing(self.run_folder / "failed" / f"{job.key[:16]}.sp") as temporary:
            temporary.write_text(job.deck)
