"""Output files that are replaced whole or not at all."""

from __future__ import annotations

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

    The old folder is renamed away first, because a rename cannot replace a
    folder that holds files. Where another run puts its folder in between,
    that one is renamed away too and we try again.
    """
    folder.parent.mkdir(parents=True, exist_ok=True)
    retired = []
    for attempt in range(attempts):
        old = staging.with_name(f"{staging.name}.old{attempt}")
        try:
            os.rename(folder, old)
            retired.append(old)
        except FileNotFoundError:
            pass
        try:
            os.rename(staging, folder)
            break
        except OSError as error:
            if error.errno not in (errno.ENOTEMPTY, errno.EEXIST):
                raise
    else:
        raise OSError(f"{folder} was replaced by other runs {attempts} times while this run put its outputs there")
    for old in retired:
        shutil.rmtree(old)


def staging_folder(parent: Path, prefix: str) -> Path:
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(dir=parent, prefix=prefix))
