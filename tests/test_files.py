import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from ugli.files import replacing
from ugli.report import write_points

from test_mis import pair_sweep


def test_new_file_replaces_the_old_at_the_end(tmp_path):
    path = tmp_path / "events.csv"
    path.write_text("old\n")
    with replacing(path) as temporary:
        temporary.write_text("new\n")
        assert temporary.parent == tmp_path
        assert path.read_text() == "old\n"
    assert path.read_text() == "new\n"
    assert list(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("interruption", [OSError("No space left on device"), KeyboardInterrupt()])
def test_failure_while_writing_leaves_the_old_file(tmp_path, interruption):
    path = tmp_path / "report.md"
    path.write_text("old report\n")
    with pytest.raises(type(interruption)):
        with replacing(path) as temporary:
            temporary.write_text("half a rep")
            raise interruption
    assert path.read_text() == "old report\n"
    assert list(tmp_path.iterdir()) == [path]


def test_writer_that_fails_halfway_leaves_the_old_points(tmp_path):
    # the second row has no output time to format, so the writer stops after the header and one row
    path = tmp_path / "points.csv"
    path.write_text("old points\n")
    with pytest.raises(TypeError):
        write_points(path, [pair_sweep({-200.0: 0.0, 0.0: None, 200.0: 250.0})])
    assert path.read_text() == "old points\n"
    assert list(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("umask, file_mode, folder_mode", [(0o022, 0o644, 0o755), (0o077, 0o600, 0o700)])
def test_modes_follow_the_umask(tmp_path, umask, file_mode, folder_mode):
    # the umask belongs to the process, so each case runs in a child of its own
    script = textwrap.dedent(f"""
        import os
        import sys
        from pathlib import Path
        os.umask({umask:#o})
        from ugli.files import replacing, staging_folder
        with replacing(Path(sys.argv[1]) / "entry.json") as temporary:
            temporary.write_text("{{}}")
        print(staging_folder(Path(sys.argv[1]) / "sweeps", ".staging-"))
    """)
    child = subprocess.run([sys.executable, "-c", script, str(tmp_path)], capture_output=True, text=True)
    assert child.returncode == 0, child.stderr
    staged = Path(child.stdout.strip())
    assert staged.parent == tmp_path / "sweeps" and staged.name.startswith(".staging-")
    assert oct((tmp_path / "entry.json").stat().st_mode & 0o777) == oct(file_mode)
    assert oct(staged.stat().st_mode & 0o777) == oct(folder_mode)
