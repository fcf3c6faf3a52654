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
