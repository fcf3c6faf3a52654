"""Output files that are replaced whole or not at all."""

from __future__ import annotations

import ctypes
import errno
import os
import re
import shutil
import tempfile
from collections.abc import Iterator
from contextlib import contextmanager
from pathlib import Path


def _umask() -> int:
    # os.umask can only be read by setting it, which races with any thread that creates a file meanwhile
    status = Path("/proc/self/status").read_text()
    match = re.search(r"^Umask:\s*([0-7]+)$", status, re.M)
    if not match:
        raise OSError("/proc/self/status gives no Umask, so the mode of new files is unknown")
    return int(match.group(1), 8)


UMASK = _umask()
FILE_MODE = 0o666 & ~UMASK
FOLDER_MODE = 0o777 & ~UMASK


@contextmanager
def replacing(path: Path) -> Iterator[Path]:
    """A temporary name in the folder of path, renamed to path when the block ends.

    An error or an interrupt inside the block leaves any old file at path as it
    was and removes the temporary one.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # a name of its own for every writer, so threads that write one path never share a temporary file
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(handle)
    temporary = Path(name)
    try:
        # mkstemp makes it 0600, and teammates read the cache and the build folder too
        temporary.chmod(FILE_MODE)
        yield temporary
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def publish(staging: Path, folder: Path, attempts: int = 10) -> None:
    """Put a whole staged folder in place of folder, so outputs of two runs never stand side by side.

    Where folder exists, the two are exchanged in one step, so a reader never finds
    the folder missing, and the old outputs, now under the staging name, are removed.
    """
    folder.parent.mkdir(parents=True, exist_ok=True)
    for _ in range(attempts):
        try:
            os.rename(staging, folder)
            return
        except OSError as error:
            if error.errno not in (errno.ENOTEMPTY, errno.EEXIST):
                raise
        try:
            _exchange(staging, folder)
        except FileNotFoundError:
            # another run took the folder away in between
            continue
        shutil.rmtree(staging)
        return
    raise OSError(f"{folder} was taken away by other runs {attempts} times while this run put its outputs there")


_RENAME_EXCHANGE = 2
_AT_FDCWD = -100


def _exchange(first: Path, second: Path) -> None:
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.renameat2(_AT_FDCWD, os.fsencode(first), _AT_FDCWD, os.fsencode(second), _RENAME_EXCHANGE) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"cannot exchange {first} with {second}: {os.strerror(number)}")


def staging_folder(parent: Path, prefix: str) -> Path:
    """A new folder of a unique name in parent, with the mode of any other new folder, to fill and rename."""
    parent = Path(parent)
    parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(dir=parent, prefix=prefix))
    try:
        folder.chmod(FOLDER_MODE)
    except BaseException:
        folder.rmdir()
        raise
    return folder
