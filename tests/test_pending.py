from pathlib import Path

import pytest
from click.testing import CliRunner

from ugli import config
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


def pending(tmp_path, text):
    return CliRunner().invoke(main, ["pending", str(write(tmp_path, text))])


@pytest.mark.parametrize("key", ["ugli:arcs", "ugli:arcs:sg13g2_nand3_1/delay", "ugli:reference"])
@pytest.mark.parametrize("reason", ["missed by 6.1 %", "not built yet: no tables"])
def test_signoff_gate_never_stands(tmp_path, key, reason):
    assert len(accuracy_rows([(key, reason)])) == 1
    result = pending(tmp_path, f"{key}  {reason}\n")
    assert result.exit_code != 0 and "accuracy" in result.output and key in result.output


@pytest.mark.parametrize("key", ["spec:paths_tied", "ugli:spec:paths"])
def test_unbuilt_gate_stands(tmp_path, key):
    reason = "not built yet: the timed chains and their bracket"
    assert accuracy_rows([(key, reason)]) == []
    result = pending(tmp_path, f"{key}  {reason}\n")
    assert result.exit_code == 0 and "1 pending rows" in result.output


@pytest.mark.parametrize("key", ["spec:paths_tied", "ugli:spec:paths"])
@pytest.mark.parametrize("reason", ["worst ratio 1.8 of the bound at 2507.4 ps, 300 fF",
                                    "not built yet: the last run missed by 6.1 %",
                                    "not built yet: bracket off by 12 ps"])
def test_gate_with_a_measured_figure_fails(tmp_path, key, reason):
    assert len(accuracy_rows([(key, reason)])) == 1
    result = pending(tmp_path, f"{key}  {reason}\n")
    assert result.exit_code != 0 and "accuracy gate" in result.output


@pytest.mark.parametrize("key", ["spec:event:sg13g2_nand3_1:Af_Bf_Cf", "ugli:spec:event:sg13g2_nand3_1:Af_Bf_Cf",
                                 "ugli:liberty:sg13g2_nor3_2/typ_1p20V_25C/present"])
def test_left_out_part_stands_with_its_measured_error(tmp_path, key):
    reason = "left out of the tables: worst unseen ratio 1.8 at 2507.4 ps, 300 fF"
    assert accuracy_rows([(key, reason)]) == []
    assert pending(tmp_path, f"{key}  {reason}\n").exit_code == 0


def test_gate_just_past_not_built(tmp_path):
    # the reason must open with the words, not merely hold them
    assert accuracy_rows([("spec:paths", "bracket not built yet")]) != []
    assert accuracy_rows([("spec:paths", "Not built yet: bracket")]) == []


@pytest.mark.parametrize("key", ["spec:heldout", "ugli:spec:unseen_worst_ratio", "spec:unseen",
                                 "spec:hazard_onset_worst_miss_ps", "ugli:spec:hazard_type_misses"])
@pytest.mark.parametrize("reason", ["not built yet: the bench", "worst ratio 1.3"])
def test_built_gate_never_stands(tmp_path, key, reason):
    assert len(accuracy_rows([(key, reason)])) == 1
    result = pending(tmp_path, f"{key}  {reason}\n")
    assert result.exit_code != 0 and "accuracy gate" in result.output


def test_committed_list_holds_no_gate():
    rows = read(Path(__file__).resolve().parent.parent / "signoff" / "pending")
    assert rows and accuracy_rows(rows) == []


def test_left_out_events_and_their_rows_match():
    rows = read(Path(__file__).resolve().parent.parent / "signoff" / "pending")
    listed = {key.split(":", 2)[2] for key, _ in rows if key.startswith("spec:event:")}
    assert listed == set(config.load()["unseen"]["left_out"])
