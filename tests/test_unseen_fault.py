"""The sign-reversal fault: caught by the bench's ratio, not by a failed sweep or a failed bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_unseen_bench import BENCH, make_signoff_files

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "sign_reversal.patch"


def sweep_and_judge(folder: Path, sources: Path, event: str = "Ar_Br_C1",
                    kept: str = "predictions.json") -> tuple[dict, str]:
    """Sweep the event at 18.6 ps and 1 fF with the given sources, then run the bench on the file it kept."""
    environment = dict(os.environ, PYTHONPATH=str(sources))
    swept = subprocess.run([sys.executable, "-m", "ugli.cli", "sweep", "--event", event, "--condition",
                            "18.6,1", "--cache", "off", "--jobs", "2"], cwd=folder, env=environment,
                           capture_output=True, text=True, timeout=900)
    assert swept.returncode == 0, swept.stdout + swept.stderr
    narrowed = folder / "build/mis/typ_1p20V_25C/narrowed/sg13g2_nand3_1"
    [selection] = narrowed.glob(f"{event}+18.6ps_1fF+job-*/{kept}")

    environment = dict(os.environ, **make_signoff_files(folder))
    judged = subprocess.run([sys.executable, str(BENCH), "--jobs", "2", str(selection)], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=900)
    # a figure past its limit is the bench's verdict, not a failure of the bench
    assert judged.returncode == 0, judged.stderr
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\w+) = (\S+)$", judged.stdout, re.M)}
    return figures, swept.stdout


def patched_copy(folder: Path, patch: Path) -> Path:
    """The package with the deliberate bug applied, in a repository of its own, because a report names its commit."""
    shutil.copytree(ROOT / "ugli", folder / "ugli")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    for command in (["init", "-q"], ["add", "-A"], ["-c", "user.name=ugli", "-c", "user.email=ugli@localhost",
                                                    "commit", "-qm", "faulted copy"]):
        subprocess.run(["git", *command], cwd=folder, check=True, capture_output=True)
    return folder


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    copy = patched_copy(tmp_path_factory.mktemp("faulted"), PATCH)
    return sweep_and_judge(copy, copy)


def test_patch_says_it_is_a_deliberate_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_reversed_skews_fail_the_unseen_ratio(faulted):
    figures, output = faulted
    # the later pin arrives at -s, so t_out is off by about |s| at skews spread over about 300 ps
    assert figures["unseen_points"] == 6
    assert figures["unseen_worst_ratio"] > 10.0, figures


def test_the_same_sweep_without_the_patch_passes(tmp_path):
    figures, _ = sweep_and_judge(tmp_path, ROOT)
    assert figures["unseen_points"] == 6
    assert figures["unseen_worst_ratio"] <= 1.0
