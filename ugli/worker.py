"""One long-lived ngspice on a pipe: it reads a circuit's models once and runs fixture after fixture.

Fixtures of one shape (the same circuit with other parameter values) run as
alterparam, reset and tran on the loaded circuit. A new shape replaces the
circuit. Every fixture ends with a marker line, and stderr is merged into an
unbuffered stdout, so each output line belongs to exactly one fixture.
"""

from __future__ import annotations

import os
import queue
import re
import select
import signal
import subprocess
import threading
import time
from concurrent.futures import Future
from dataclasses import dataclass
from pathlib import Path

from . import measure

MARKER = "@@ugli-end"
_END_TIME = re.compile(r"^time\[length\(time\)-1\]\s*=\s*(\S+)")
_ERROR = re.compile(r"^\s*error\b(?!: measure\s)", re.I)


def number(value: float) -> str:
    """Numbers in decks and commands, so a fixture's deck and its worker run see the same digits."""
    return "%.6g" % value


class WorkerDied(Exception):
    """ngspice ended, or was killed, before the fixture's marker came."""


class DeadlinePassed(Exception):
    pass


@dataclass
class Outcome:
    values: dict[str, float] | None
    failed: list[str]
    error: str | None


class Spawner:
    """One thread that starts every ngspice of a pool and lives until the pool closes.

    Each ngspice gets setpriv's parent-death signal, which the kernel sends when
    the thread that forked it ends, not the process. A worker restarted from a
    serving thread would die with that thread, so every start is handed to this one.
    """

    def __init__(self):
        self._requests: queue.SimpleQueue = queue.SimpleQueue()
        self._lock = threading.Lock()
        self._processes: list[subprocess.Popen] = []
        self._stopped = False
        self._thread = threading.Thread(target=self._serve, name="ngspice spawner", daemon=True)
        self._thread.start()

    def start(self, arguments: list[str], **options) -> subprocess.Popen:
        # the lock keeps a start from slipping past a stop
        with self._lock:
            if self._stopped:
                raise WorkerDied("ngspice was not started, because the pool is stopping")
            request = Future()
            self._requests.put((arguments, options, request))
            process = request.result()
            self._processes = [known for known in self._processes if known.poll() is None] + [process]
        return process

    def stop(self) -> None:
        """Kill every ngspice started here and start no more; their pipes stay open for the threads reading them."""
        with self._lock:
            self._stopped = True
            for process in self._processes:
                if process.poll() is None:
                    try:
                        os.killpg(process.pid, signal.SIGKILL)
                    except ProcessLookupError:
                        pass

    def close(self) -> None:
        with self._lock:
            self._stopped = True
        self._requests.put(None)
        self._thread.join()

    def _serve(self) -> None:
        while True:
            request = self._requests.get()
            if request is None:
                return
            arguments, options, result = request
            try:
                result.set_result(subprocess.Popen(arguments, **options))
            except Exception as error:
                result.set_exception(error)


class Worker:
    """An ngspice process in its own run folder, started on first use and restarted after it dies."""

    def __init__(self, folder: Path, spiceinit: bytes, environment: dict[str, str], spawner: Spawner,
                 executable: str = "ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_bytes(spiceinit)
        self.environment = environment
        self.spawner = spawner
        self.executable = executable
        self.process: subprocess.Popen | None = None
        self.shape: str | None = None
        self.count = 0
        self.starts = 0
        self._buffer = b""

    # process

    def start(self) -> None:
        # Its own session, so a Ctrl-C at the terminal reaches ugli alone, which then kills this process.
        # The kernel kills it too when the spawner thread ends (setpriv's parent-death signal, which survives
        # the exec), so no ngspice outlives ugli; a preexec_fn would not be safe beside other threads.
        self.process = self.spawner.start(
            ["setpriv", "--pdeathsig", "KILL", "stdbuf", "-o0", "-e0", self.executable, "-p"], cwd=self.folder,
            env=self.environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            start_new_session=True)
        self.shape = None
        self._buffer = b""
        self.starts += 1
        # without this, a numparam error stops ngspice at a y/n question that eats the next commands
        self._send(["unset interactive"])

    def alive(self) -> bool:
        return self.process is not None and self.process.poll() is None

    def kill(self) -> None:
        if self.process is None:
            return
        if self.process.poll() is None:
            try:
                os.killpg(self.process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except OSError:
                pass
        self.process = None
        self.shape = None

    def close(self) -> None:
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                pass
        self.kill()

    # one fixture

    def run(self, shape_key: str, shape_text: str, values: dict[str, float], step_ps: float, stop_ps: float,
            deadline_s: float) -> Outcome:
        """Run one fixture; raise WorkerDied or DeadlinePassed when ngspice does not answer it."""
        if not self.alive():
            self.start()
        self.count += 1
        token = f"{MARKER} {self.count}"
        commands = []
        if self.shape != shape_key:
            (self.folder / "shape.sp").write_text(shape_text)
            # any old circuit goes first, because a failed source would leave it loaded and running;
            # with none loaded, remcirc only warns
            commands += ["remcirc", "source shape.sp"]
            loaded = f"Circuit: {shape_title(shape_key)}"
        else:
            # ngspice keeps .param names in lower case, and alterparam matches them exactly
            commands += [f"alterparam {name.lower()}={value!r}" for name, value in values.items()]
            commands += ["reset"]
            loaded = f"Reset re-loads circuit {shape_title(shape_key)}"
        self.shape = shape_key
        commands += [f"tran {number(step_ps)}p {number(stop_ps)}p", "print time[length(time)-1]", f"echo {token}",
                     "destroy all"]
        self._send(commands)
        lines = self._read_until(token, time.monotonic() + deadline_s, deadline_s)
        outcome = judge(lines, stop_ps)
        if not any(line.strip() == loaded for line in lines):
            # whatever ran, it was not this fixture's circuit
            self.shape = None
            return Outcome(None, outcome.failed, f"the circuit was not loaded: {tail(lines)}")
        if outcome.error:
            self.shape = None
        return outcome

    def _send(self, commands: list[str]) -> None:
        try:
            self.process.stdin.write(("\n".join(commands) + "\n").encode())
            self.process.stdin.flush()
        except OSError as error:
            self.kill()
            raise WorkerDied(f"ngspice took no input: {error}") from error

    def _read_until(self, token: str, deadline: float, deadline_s: float) -> list[str]:
        lines = []
        stream = self.process.stdout
        while True:
            while b"\n" in self._buffer:
                raw, self._buffer = self._buffer.split(b"\n", 1)
                line = raw.decode(errors="replace").rstrip("\r")
                if line.strip() == token:
                    return lines
                lines.append(line)
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                self.kill()
                raise DeadlinePassed(f"no answer within the fixture's deadline of {deadline_s:.0f} s")
            ready, _, _ = select.select([stream], [], [], remaining)
            if not ready:
                continue
            chunk = os.read(stream.fileno(), 65536)
            if not chunk:
                code = self.process.wait()
                self.kill()
                raise WorkerDied(f"ngspice ended with exit {code}: {tail(lines)}")
            self._buffer += chunk


def shape_title(shape_key: str) -> str:
    """The title line of a loaded circuit, which ngspice repeats on every source and reset."""
    return f"ugli shape {shape_key[:16]}"


def tail(lines: list[str]) -> str:
    return " | ".join(line.strip() for line in lines[-6:] if line.strip())


def judge(lines: list[str], stop_ps: float) -> Outcome:
    """Measures of one fixture's output, and the reason it was not measured, if it was not."""
    try:
        parsed = measure.parse("\n".join(lines))
    except measure.MeasureError as error:
        return Outcome(None, [], str(error))
    # any error but a failed measure, such as an alterparam that found no parameter and was skipped
    errors = parsed.run_errors + [line.strip() for line in lines if _ERROR.match(line)]
    if errors:
        return Outcome(None, sorted(parsed.failed), "run error: " + " | ".join(dict.fromkeys(errors[:4])))
    ends = [float(match.group(1)) for match in map(_END_TIME.match, lines) if match]
    if len(ends) != 1:
        return Outcome(None, sorted(parsed.failed), "the transient left no time vector")
    # print gives about 7 digits, and an aborted transient stops far from its end
    if ends[0] * 1e12 < stop_ps * (1 - 1e-5):
        return Outcome(None, sorted(parsed.failed),
                       f"the transient stopped at {ends[0] * 1e12:.6g} ps of {stop_ps:.6g} ps")
    return Outcome(parsed.values, sorted(parsed.failed), None)
