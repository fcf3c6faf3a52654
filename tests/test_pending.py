import pytest
from click.testing import CliRunner

from ugli.cli import main
from ugli.pending import PendingError, accuracy_rows, read


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_and_comments(tmp_path):
    rows = read(write(tmp_path, "# list\n\nspec:hazards  not built yet\nugli:liberty:x/y/present  left out\n"))
    assert rows == [("spec:hazards", "not built yet"), ("ugli:liberty:x/y/present", "left out")]


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match=":1:"):
        read(write(tmp_path, "spec:hazards\n"))


def test_row_without_check_fails(tmp_path):
    with pytest.raises(PendingError):
        read(write(tmp_path, "hazards  not built\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError):
        read(tmp_path / "none")


@pytest.mark.parametrize("key", ["ugli:arcs", "ugli:arcs:sg13g2_nand3_1/delay", "ugli:reference",
                                 "ugli:spec:heldout", "ugli:spec:paths_tied"])
def test_accuracy_gate_is_refused(tmp_path, key):
    assert accuracy_rows([(key, "missed")]) == [key]
    result = CliRunner().invoke(main, ["pending", str(write(tmp_path, f"{key}  missed\n"))])
    assert result.exit_code != 0 and "accuracy gate" in result.output


def test_unbuilt_rows_pass(tmp_path):
    result = CliRunner().invoke(main, ["pending", str(write(tmp_path, "spec:heldout  not built yet\n"))])
    assert result.exit_code == 0 and "1 pending rows" in result.output
