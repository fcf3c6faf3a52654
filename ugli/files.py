"""Output files that are replaced whole or not at all."""

from __future__ import annotations

import ctypes
import errno
import os
import shutil
import tempfile
from collections.abc import Iterator
from contextlib import contextmanager
from pathlib import Path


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
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(dir=parent, prefix=prefix))
