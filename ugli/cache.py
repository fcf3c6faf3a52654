"""Result cache: one entry a fixture, keyed by its own deck and every file that deck reads."""

from __future__ import annotations

import hashlib
import json
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .files import replacing
from .kit import Kit


class CacheError(Exception):
    pass


class CacheWriteError(CacheError):
    pass


# ngspice evaluates devices on several threads unless told otherwise, and
# OMP_NUM_THREADS does not reach it; one thread a run keeps N workers on N cores.
SINGLE_THREAD = "\n* one thread for this ngspice run\nset num_threads=1\n"

# the layout of an entry and the reading of ngspice's output; a change to either makes every key new
FORMAT = "ugli cache 2"

_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\S+)?", re.I)


def run_spiceinit(kit: Kit) -> bytes:
    """The worker's .spiceinit: the kit's own, then the thread setting."""
    return kit.spiceinit.read_bytes() + SINGLE_THREAD.encode()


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
    raise CacheError(f"deck reads {name}, which is not on the sourcepath")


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


@lru_cache(maxsize=64)
def _dependencies_of(include_lines: tuple[str, ...], sourcepath: tuple[Path, ...]) -> tuple[Path, ...]:
    return tuple(dependencies("\n".join(include_lines), list(sourcepath)))


@lru_cache(maxsize=None)
def ngspice_version(executable: str = "ngspice") -> str:
    try:
        output = subprocess.run([executable, "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CacheError(f"ngspice is not usable: {error}") from error
    match = re.search(r"ngspice-\S+", output)
    if not match:
        raise CacheError(f"ngspice --version printed no version: {output[:200]!r}")
    return match.group(0)


def cache_key(kit: Kit, text: str, executable: str = "ngspice") -> str:
    """SHA-256 of a deck, the worker's .spiceinit, every file the deck reads, the OSDI files and ngspice."""
    digest = hashlib.sha256()
    digest.update(FORMAT.encode())
    digest.update(text.encode())
    _add_simulator(digest, kit, tuple(line for line in text.splitlines() if _INCLUDE.match(line)), executable)
    return digest.hexdigest()


def setup_digest(kit: Kit, section: str, executable: str = "ngspice") -> str:
    """SHA-256 of what every fixture's result rests on apart from its own deck: the entry format, the
    worker's .spiceinit, the corner's model files, the OSDI files, and the ngspice version and binary."""
    digest = hashlib.sha256()
    digest.update(FORMAT.encode())
    _add_simulator(digest, kit, (f".lib cornerMOSlv.lib {section}",), executable)
    return digest.hexdigest()


def _add_simulator(digest, kit: Kit, includes: tuple[str, ...], executable: str) -> None:
    digest.update(run_spiceinit(kit))
    for path in _dependencies_of(includes, tuple(kit.sourcepath())) + tuple(kit.osdi_files()):
        digest.update(str(path.name).encode())
        digest.update(file_digest(path).encode())
    digest.update(ngspice_version(executable).encode())
    # every build calls itself ngspice-45, so the binary itself is hashed too
    binary = shutil.which(executable)
    if binary is None:
        raise CacheError(f"{executable} is not on PATH")
    digest.update(file_digest(Path(binary).resolve()).encode())


def _checksum(key: str, values: dict, failed: list, deck: str) -> str:
    body = json.dumps({"key": key, "values": values, "failed": failed, "deck": deck}, sort_keys=True)
    return hashlib.sha256(body.encode()).hexdigest()


@dataclass
class Entry:
    values: dict[str, float]
    failed: list[str]
    deck: str


class Cache:
    """Entries hold one fixture's measures with the key and a checksum of what they hold.

    An entry that does not check out is reported in damaged and counts as a miss,
    so the fixture is simulated again and the entry written anew.
    """

    def __init__(self, folder: Path | None):
        self.folder = Path(folder) if folder else None
        self.damaged: list[str] = []

    def check_writable(self) -> None:
        if self.folder is None:
            return
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            with tempfile.NamedTemporaryFile(dir=self.folder, prefix=".writable-") as probe:
                probe.write(b"ugli")
                probe.flush()
        except OSError as error:
            raise CacheWriteError(f"cache folder {self.folder} cannot be written: {error}") from error

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key: str) -> Entry | None:
        if self.folder is None:
            return None
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            return None
        except OSError as error:
            return self._damaged(path, f"unreadable: {error}")
        try:
            entry = json.loads(text)
            values, failed, deck = dict(entry["values"]), list(entry["failed"]), str(entry["deck"])
            stored_key, checksum = entry["key"], entry["checksum"]
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            return self._damaged(path, f"not a whole entry ({error})")
        if stored_key != key:
            return self._damaged(path, f"holds key {str(stored_key)[:12]}")
        if checksum != _checksum(key, values, failed, deck) or not all(
                isinstance(value, (int, float)) for value in values.values()):
            return self._damaged(path, "its checksum does not match its values")
        return Entry(values, failed, deck)

    def _damaged(self, path: Path, reason: str) -> None:
        self.damaged.append(f"cache entry {path} is damaged, {reason}; simulating again")
        return None

    def put(self, key: str, values: dict[str, float], failed: list[str], deck: str) -> None:
        if self.folder is None:
            return
        failed = sorted(failed)
        entry = {"key": key, "values": values, "failed": failed, "deck": deck,
                 "checksum": _checksum(key, values, failed, deck)}
        path = self.path(key)
        try:
            with replacing(path) as temporary:
                temporary.write_text(json.dumps(entry))
        except OSError as error:
            raise CacheWriteError(f"cache entry {path} cannot be written: {error}") from error
