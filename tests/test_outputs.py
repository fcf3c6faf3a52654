"""Sweep outputs: staged and put in place whole, named after their job, and the tables file of a whole run."""

import errno
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from click.testing import CliRunner

from ugli import cli, files, report, unseen
from ugli.cli import main

from test_cli import NARROWED, narrowed

ARGUMENTS = ["sweep", "--event", "Ar_Br_C1", "--condition", "18.6,1", "--jobs", "2"]
SELECTION = "Ar_Br_C1+18.6ps_1fF"


# publishing a staged folder

def staged(root: Path, name: str, files_in: dict) -> Path:
    folder = root / name
    folder.mkdir(parents=True)
    for file_name, text in files_in.items():
        (folder / file_name).write_text(text)
    return folder


def test_publish_replaces_the_old_folder_whole(tmp_path):
    target = staged(tmp_path / "mis", "cell", {"points.csv": "old", "old.png": "old plot"})
    new = staged(tmp_path / "staging", "cell.x", {"points.csv": "new"})
    files.publish(new, target)
    assert sorted(path.name for path in target.iterdir()) == ["points.csv"]
    assert (target / "points.csv").read_text() == "new"
    assert list((tmp_path / "staging").iterdir()) == []


def test_publish_into_a_new_folder(tmp_path):
    new = staged(tmp_path / "staging", "cell.x", {"points.csv": "new"})
    files.publish(new, tmp_path / "mis" / "corner" / "cell")
    assert (tmp_path / "mis" / "corner" / "cell" / "points.csv").read_text() == "new"


def interloper(monkeypatch, target: Path, times: int):
    """Another run that, times times, takes the folder away just before ours exchanges it, and puts its own
    in place just before ours renames into the empty place."""
    count = {"left": times}
    exchange, rename = files._exchange, os.rename

    def racing_exchange(first, second):
        if count["left"] > 0:
            count["left"] -= 1
            shutil.rmtree(second)
        exchange(first, second)

    def racing_rename(source, destination):
        if Path(destination) == target and not target.exists():
            target.mkdir()
            (target / "points.csv").write_text("other run")
        rename(source, destination)

    monkeypatch.setattr(files, "_exchange", racing_exchange)
    monkeypatch.setattr(files.os, "rename", racing_rename)


@pytest.mark.parametrize("times, whole", [(9, True), (10, False)])
def test_publish_just_past_its_attempts(tmp_path, monkeypatch, times, whole):
    target = staged(tmp_path / "mis", "cell", {"points.csv": "old"})
    new = staged(tmp_path / "staging", "cell.x", {"points.csv": "ours", "report.md": "ours"})
    interloper(monkeypatch, target, times)
    if whole:
        files.publish(new, target)
        assert {path.name: path.read_text() for path in target.iterdir()} == {"points.csv": "ours",
                                                                              "report.md": "ours"}
        assert not new.exists()
    else:
        with pytest.raises(OSError, match="10 times"):
            files.publish(new, target)
        assert not (target / "report.md").exists() and (new / "report.md").is_file()


def test_publish_exchanges_an_existing_folder_in_one_step(tmp_path, monkeypatch):
    target = staged(tmp_path / "mis", "cell", {"points.csv": "old"})
    new = staged(tmp_path / "staging", "cell.x", {"points.csv": "new"})
    seen = []
    exchange = files._exchange

    def watched(first, second):
        seen.append(sorted(path.name for path in second.iterdir()))
        exchange(first, second)
        seen.append(sorted(path.name for path in second.iterdir()))

    monkeypatch.setattr(files, "_exchange", watched)
    files.publish(new, target)
    assert seen == [["points.csv"], ["points.csv"]] and (target / "points.csv").read_text() == "new"


def test_publish_fails_on_other_errors(tmp_path):
    target = staged(tmp_path / "mis", "cell", {"points.csv": "old"})
    with pytest.raises(FileNotFoundError):
        files.publish(tmp_path / "staging" / "missing", target)


# bench records

def documents(folder: Path, generator: str, t_out: float) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    entry = {"event": "Ar_Br_C1", "points": [{"id": "Ar_Br_C1/18.6ps_1fF/u0", "t_out_ps": t_out}]}
    (folder / "predictions.json").write_text(json.dumps({"format": 1, "generator": generator, "sweeps": [entry]}))


def test_bench_record_kept_where_the_predictions_are_the_same(tmp_path):
    documents(tmp_path / "old", "ugli sweep at commit a", 120.0)
    (tmp_path / "old" / "unseen.json").write_text("record")
    documents(tmp_path / "new", "ugli sweep --require-judged at commit b", 120.0)
    assert unseen.keep_bench_records(tmp_path / "old", tmp_path / "new") == ["unseen.json"]
    assert (tmp_path / "new" / "unseen.json").read_text() == "record"


@pytest.mark.parametrize("old_text", ["changed", "garbled", "no generator"])
def test_bench_record_left_behind_where_the_predictions_differ_or_cannot_be_read(tmp_path, old_text):
    documents(tmp_path / "old", "ugli sweep at commit a", 120.0 if old_text != "changed" else 120.5)
    if old_text == "garbled":
        (tmp_path / "old" / "predictions.json").write_text('{"format": 1, "sweeps": [')
    if old_text == "no generator":
        (tmp_path / "old" / "predictions.json").write_text('{"format": 1, "sweeps": []}')
    (tmp_path / "old" / "unseen.json").write_text("record")
    documents(tmp_path / "new", "ugli sweep at commit b", 120.0)
    assert unseen.keep_bench_records(tmp_path / "old", tmp_path / "new") == []
    assert not (tmp_path / "new" / "unseen.json").exists()


# tables files

ROW = "merge,Ar_Br_C1,18.6,1,38," + "a" * 64
SETUP = "c" * 64


def tables_file(tmp_path: Path, *rows: str, header: str = ",".join(report.TABLE_COLUMNS),
                setup: str = f"# setup {SETUP}") -> Path:
    path = tmp_path / "tables.csv"
    path.write_text(f"# Generated by a test\n{setup}\n" + "\n".join([header, *rows]) + "\n")
    return path


def test_tables_file_read_back(tmp_path):
    path = tables_file(tmp_path, ROW, "hazard,Ar_Bf_C1,18.6,1,37," + "b" * 64)
    assert report.read_tables(path) == (SETUP, {("merge", "Ar_Br_C1", 18.6, 1.0): (38, "a" * 64),
                                                ("hazard", "Ar_Bf_C1", 18.6, 1.0): (37, "b" * 64)})


@pytest.mark.parametrize("setup", ["", "# setup " + "c" * 63, f"# setup {SETUP}\n# setup {SETUP}"])
def test_tables_file_needs_one_setup_line(tmp_path, setup):
    with pytest.raises(report.TablesError, match="setup"):
        report.read_tables(tables_file(tmp_path, ROW, setup=setup))


@pytest.mark.parametrize("rows, header", [
    ([ROW], "kind,event,slew_ps,load_ff,points"),
    (["merge,Ar_Br_C1,18.6,1,38"], None),
    (["merge,Ar_Br_C1,18.6,1,thirty," + "a" * 64], None),
    (["merge,Ar_Br_C1,fast,1,38," + "a" * 64], None),
    (["merge,Ar_Br_C1,18.6,1,38," + "a" * 63], None),
    (["pulse,Ar_Br_C1,18.6,1,38," + "a" * 64], None),
    ([ROW, ROW], None),
    ([], ""),
])
def test_garbled_tables_file_fails(tmp_path, rows, header):
    path = tables_file(tmp_path, *rows, header=",".join(report.TABLE_COLUMNS) if header is None else header)
    with pytest.raises(report.TablesError):
        report.read_tables(path)


def test_missing_tables_file_fails(tmp_path):
    with pytest.raises(report.TablesError, match="cannot read"):
        report.read_tables(tmp_path / "tables.csv")


# whole outputs of a real narrowed sweep

@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    """One pair swept narrowed with a cache of its own, so that later runs simulate nothing."""
    root = tmp_path_factory.mktemp("outputs")
    arguments = [*ARGUMENTS, "--cache", str(root / "cache")]
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(root)
        result = CliRunner().invoke(main, arguments)
    assert result.exit_code == 0, result.output
    return root, arguments, narrowed(root, SELECTION)


def test_run_again_leaves_no_stale_file(swept, monkeypatch):
    root, arguments, folder = swept
    monkeypatch.chdir(root)
    (folder / "old_plot.png").write_text("from another run")
    result = CliRunner().invoke(main, arguments)
    assert result.exit_code == 0, result.output
    assert not (folder / "old_plot.png").exists() and (folder / "points.csv").is_file()
    assert not list((root / "build" / "staging").iterdir())


@pytest.mark.parametrize("failing", ["tables", "staging"])
def test_failed_write_leaves_the_old_outputs_whole(swept, monkeypatch, failing):
    root, arguments, folder = swept
    monkeypatch.chdir(root)
    before = {path.name: path.read_bytes() for path in folder.iterdir()}

    def full_disk(path, *rest):
        raise OSError(errno.ENOSPC, "No space left on device", str(path))

    if failing == "tables":
        monkeypatch.setattr(report, "write_tables", full_disk)
    else:
        monkeypatch.setattr(cli, "staging_folder", full_disk)
    result = CliRunner().invoke(main, arguments)
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit), result.output
    errors = [line for line in result.output.splitlines() if line.startswith("Error:")]
    assert len(errors) == 1 and "No space left on device" in errors[0] and "left as they were" in errors[0]
    assert {path.name: path.read_bytes() for path in folder.iterdir()} == before
    assert not list((root / "build" / "staging").iterdir())


def test_tables_of_the_run_are_expected_again(swept, monkeypatch):
    root, arguments, folder = swept
    monkeypatch.chdir(root)
    expected = root / "expected.csv"
    expected.write_text((folder / "tables.csv").read_text())
    result = CliRunner().invoke(main, [*arguments, "--expect-tables", str(expected)])
    assert result.exit_code == 0, result.output


@pytest.mark.parametrize("change, message", [
    (lambda row: row[:4] + ["37"] + row[5:], "took 38 points"),
    (lambda row: row[:5] + ["0" * 64], "(digest 000000000000)"),
    (lambda row: ["merge", "Af_Bf_C1"] + row[2:], "has no row in"),
])
def test_tables_that_differ_fail(swept, monkeypatch, change, message):
    root, arguments, folder = swept
    monkeypatch.chdir(root)
    lines = (folder / "tables.csv").read_text().splitlines()
    row = lines[3].split(",")
    assert row[:2] == ["merge", "Ar_Br_C1"]
    expected = root / "expected.csv"
    expected.write_text("\n".join(lines[:3] + [",".join(change(row))]) + "\n")
    result = CliRunner().invoke(main, [*arguments, "--expect-tables", str(expected)])
    assert result.exit_code == 1, result.output
    assert message.replace("38", row[4]) in result.output


def test_tables_of_another_setup_fail(swept, monkeypatch):
    root, arguments, folder = swept
    monkeypatch.chdir(root)
    lines = (folder / "tables.csv").read_text().splitlines()
    expected = root / "expected.csv"
    expected.write_text("\n".join([lines[0], f"# setup {SETUP}", *lines[2:]]) + "\n")
    result = CliRunner().invoke(main, [*arguments, "--expect-tables", str(expected)])
    assert result.exit_code == 1 and "was made with another ngspice, kit or cache format" in result.output
    assert "took" not in result.output


def test_warm_run_takes_the_table_of_the_cold_one(swept, monkeypatch):
    root, arguments, folder = swept
    monkeypatch.chdir(root)
    cold = [line for line in (folder / "tables.csv").read_text().splitlines() if not line.startswith("# Gen")]
    result = CliRunner().invoke(main, arguments)
    assert result.exit_code == 0 and "0 fixtures simulated" in result.output, result.output
    warm = [line for line in (folder / "tables.csv").read_text().splitlines() if not line.startswith("# Gen")]
    assert warm == cold


def test_garbled_expected_tables_fail(swept, monkeypatch):
    root, arguments, _ = swept
    monkeypatch.chdir(root)
    (root / "garbled.csv").write_text(f"# setup {SETUP}\nkind,event\nmerge\n")
    result = CliRunner().invoke(main, [*arguments, "--expect-tables", str(root / "garbled.csv")])
    assert result.exit_code == 1 and "header" in result.output


# two jobs at once on one build folder

def test_two_jobs_of_one_selection_at_once_keep_their_own_folders(swept, tmp_path):
    root, arguments, _ = swept
    jobs = []
    for name, limit in (("tight", 10.0), ("loose", 30.0)):
        job = tmp_path / f"{name}.toml"
        job.write_text(f"[verdict]\nglitch_ps = {limit}\n")
        jobs.append(job)
    environment = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parent.parent))
    runs = [subprocess.Popen([sys.executable, "-m", "ugli.cli", *arguments, "--config", str(job)], cwd=root,
                             env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for job in jobs]
    for run in runs:
        output, _ = run.communicate(timeout=600)
        assert run.returncode == 0, output
    for job in jobs:
        folder = narrowed(root, SELECTION, str(job))
        generators = {json.loads((folder / "predictions.json").read_text())["generator"],
                      (folder / "tables.csv").read_text().splitlines()[0]}
        assert all(str(job) in generator for generator in generators), generators
        assert str(job) in (folder / "report.md").read_text()
    assert len(list(root.joinpath(*NARROWED).iterdir())) == 3
