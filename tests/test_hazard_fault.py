"""The onset-shift fault: caught by the bench's onset miss, not by a failed sweep or a failed bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_unseen_bench import BENCH, make_signoff_files

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "onset_shift.patch"
SELECTION = Path("build/mis/typ_1p20V_25C/sg13g2_nand3_1/narrowed/Ar_Bf_C1+18.6ps_1fF")


def sweep_and_judge(folder: Path, sources: Path) -> dict:
    """Sweep Ar_Bf_C1 at 18.6 ps and 1 fF with the given sources, then run the bench on its hazards."""
    environment = dict(os.environ, PYTHONPATH=str(sources))
    swept = subprocess.run([sys.executable, "-m", "ugli.cli", "sweep", "--event", "Ar_Bf_C1", "--condition",
                            "18.6,1", "--cache", "off", "--jobs", "2"], cwd=folder, env=environment,
                           capture_output=True, text=True, timeout=900)
    assert swept.returncode == 0, swept.stdout + swept.stderr
    hazards = folder / SELECTION / "hazards.json"
    assert hazards.is_file()

    environment = dict(os.environ, **make_signoff_files(folder))
    judged = subprocess.run([sys.executable, str(BENCH), "--jobs", "2", str(hazards)], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=900)
    # an onset miss above 2 ps is the bench's verdict, not a failure of the bench
    assert judged.returncode == 0, judged.stderr
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)$", judged.stdout, re.M)}


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    copy = tmp_path_factory.mktemp("faulted")
    shutil.copytree(ROOT / "ugli", copy / "ugli")
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    # a report names its commit, so the copy is a repository of its own
    for command in (["init", "-q"], ["add", "-A"], ["-c", "user.name=ugli", "-c", "user.email=ugli@localhost",
                                                    "commit", "-qm", "faulted copy"]):
        subprocess.run(["git", *command], cwd=copy, check=True, capture_output=True)
    return sweep_and_judge(copy, copy)


def test_patch_says_it_is_a_deliberate_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_shifted_onsets_fail_the_onset_miss(faulted):
    # both onsets of Ar_Bf_C1 read 3 ps near, less up to 1 ps of their final interval
    assert faulted["hazard_onsets"] == 2
    assert faulted["hazard_onset_worst_miss_ps"] > 2.0, faulted


def test_the_same_sweep_without_the_patch_passes(tmp_path):
    figures = sweep_and_judge(tmp_path, ROOT)
    assert figures["hazard_onsets"] == 2
    assert figures["hazard_onset_worst_miss_ps"] <= 2.0
    assert figures["hazard_type_misses"] == 0
