"""The onset-shift fault: caught by the bench's onset miss, not by a failed sweep or a failed bench."""

from pathlib import Path

import pytest

from test_unseen_fault import patched_copy, sweep_and_judge

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "onset_shift.patch"


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    copy = patched_copy(tmp_path_factory.mktemp("faulted"), PATCH)
    return sweep_and_judge(copy, copy, "Ar_Bf_C1", "hazards.json")[0]


def test_patch_says_it_is_a_deliberate_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_shifted_onsets_fail_the_onset_miss(faulted):
    # both onsets of Ar_Bf_C1 read 3 ps near, less up to 1 ps of their final interval
    assert faulted["hazard_onsets"] == 2
    assert faulted["hazard_onset_worst_miss_ps"] > 2.0, faulted


def test_the_same_sweep_without_the_patch_passes(tmp_path):
    figures, _ = sweep_and_judge(tmp_path, ROOT, "Ar_Bf_C1", "hazards.json")
    assert figures["hazard_onsets"] == 2
    assert figures["hazard_onset_worst_miss_ps"] <= 2.0
    assert figures["hazard_type_misses"] == 0
