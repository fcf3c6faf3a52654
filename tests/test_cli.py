import csv
import json
import shutil
import subprocess

import click
import pytest
from click.testing import CliRunner

from ugli import config
from ugli.cli import check_conditions, committed_report, main, selection_name
from ugli.pool import Pool
from ugli.table import Condition

CELL_FOLDER = ("build", "mis", "typ_1p20V_25C", "sg13g2_nand3_1")
NARROWED = ("build", "mis", "typ_1p20V_25C", "narrowed", "sg13g2_nand3_1")
COMMITTED = "committed copy\n"


def narrowed(root, selection: str, job: str | None = None):
    """The one output folder of a narrowed sweep of the default job, or of the job file given."""
    digest = config.digest(config.load(job))
    return root.joinpath(*NARROWED, f"{selection}+job-{digest}")


def sweep_one(root, monkeypatch, event):
    """Sweep one event at 18.6 ps and 1 fF in a scratch folder; its own-baseline row and output folder."""
    monkeypatch.chdir(root)
    result = CliRunner().invoke(main, ["sweep", "--event", event, "--condition", "18.6,1",
                                       "--cache", "off", "--jobs", "2"])
    assert result.exit_code == 0, result.output
    folder = narrowed(root, f"{event}+18.6ps_1fF")
    own = next(row for row in csv.DictReader((folder / "events.csv").open()) if row["source"] == "own")
    return own, folder, result


# Narrowed sweeps

@pytest.fixture(scope="module")
def pair_sweep(tmp_path_factory):
    """One pair swept narrowed, beside a committed report and a whole-cell sweep of the same cell."""
    root = tmp_path_factory.mktemp("pair")
    whole = root.joinpath(*CELL_FOLDER)
    committed = [root / "reports" / "typ_1p20V_25C" / "sg13g2_nand3_1.md",
                 whole / "points.csv", whole / "events.csv", whole / "report.md"]
    for path in committed:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(COMMITTED)
    with pytest.MonkeyPatch.context() as patch:
        own, folder, result = sweep_one(root, patch, "Ar_Br_C1")
    return own, folder, result, committed


def test_sweep_one_pair_end_to_end(pair_sweep):
    own, folder, result, _ = pair_sweep
    # A and B rising together: the stacked NMOS pull down later than either alone
    assert float(own["worst_slow_ps"]) > 2.0
    assert own["settled"] == "True" and own["converged"] == "True"
    assert (folder / "sg13g2_nand3_1_A_fall.png").stat().st_size > 0
    assert (folder / "report.md").stat().st_size > 0
    assert "A->Y fall" in result.output


def test_sweep_writes_its_predictions(pair_sweep):
    _, folder, _, _ = pair_sweep
    document = json.loads((folder / "predictions.json").read_text())
    [entry] = document["sweeps"]
    assert (entry["event"], entry["slew_ps"], entry["load_ff"]) == ("Ar_Br_C1", 18.6, 1.0)
    assert len(entry["points"]) == 6
    assert all(abs(row["skews_ps"][0]) <= entry["range_ps"] for row in entry["points"])
    assert "not judged" in (folder / "report.md").read_text()


def test_left_out_event_is_swept_but_not_claimed(tmp_path, monkeypatch):
    job = tmp_path / "job.toml"
    job.write_text('[unseen]\nleft_out = ["sg13g2_nand3_1:Ar_Br_C1"]\n')
    monkeypatch.chdir(tmp_path)
    result = CliRunner().invoke(main, ["sweep", "--config", str(job), "--event", "Ar_Br_C1", "--condition", "18.6,1",
                                       "--cache", "off", "--jobs", "2"])
    assert result.exit_code == 0, result.output
    folder = narrowed(tmp_path, "Ar_Br_C1+18.6ps_1fF", job)
    [entry] = json.loads((folder / "predictions.json").read_text())["sweeps"]
    assert "spec:event:sg13g2_nand3_1:Ar_Br_C1" in entry["left_out"] and len(entry["points"]) == 6
    assert "A->Y fall" not in result.output
    assert "Ar_Br_C1: left out" in (folder / "report.md").read_text()


@pytest.fixture(scope="module")
def cached_pair(tmp_path_factory):
    """One pair swept with a cache of its own, so that sweeping it again simulates nothing."""
    root = tmp_path_factory.mktemp("cached")
    arguments = ["sweep", "--event", "Ar_Br_C1", "--condition", "18.6,1", "--cache", str(root / "cache"),
                 "--jobs", "2"]
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(root)
        assert CliRunner().invoke(main, arguments).exit_code == 0
    return root, arguments, narrowed(root, "Ar_Br_C1+18.6ps_1fF")


def judge_with(folder, ratios):
    entry = json.loads((folder / "predictions.json").read_text())["sweeps"][0]
    records = [{"id": row["id"], "kind": "unseen", "t_out_ps": row["t_out_ps"], "ratio": ratio}
               for row, ratio in zip(entry["points"], ratios)]
    (folder / "unseen.json").write_text(json.dumps({"points": records}))


@pytest.mark.parametrize("worst, passes", [(1.0, True), (1.01, False)])
def test_require_judged_just_past_the_bound(cached_pair, monkeypatch, worst, passes):
    root, arguments, folder = cached_pair
    monkeypatch.chdir(root)
    judge_with(folder, [0.2, worst, 0.3, 0.1, 0.4, 0.5])
    result = CliRunner().invoke(main, [*arguments, "--require-judged"])
    assert (result.exit_code == 0) == passes, result.output
    assert passes or "missed at unseen skews: Ar_Br_C1 at 18.6 ps, 1 fF (ratio 1.01)" in result.output
    assert f"| {worst:.2f} |" in (folder / "report.md").read_text()


def test_require_judged_refuses_a_sweep_not_judged(cached_pair, monkeypatch):
    root, arguments, folder = cached_pair
    monkeypatch.chdir(root)
    judge_with(folder, [0.2] * 5)
    result = CliRunner().invoke(main, [*arguments, "--require-judged"])
    assert result.exit_code == 1 and "not judged by the bench: Ar_Br_C1 at 18.6 ps, 1 fF" in result.output
    assert "not judged" in (folder / "report.md").read_text()


def test_narrowed_sweep_leaves_committed_outputs(pair_sweep):
    _, folder, _, committed = pair_sweep
    for path in committed:
        assert path.read_text() == COMMITTED, path
    assert (folder / "points.csv").read_text() != COMMITTED


def test_unknown_event_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = CliRunner().invoke(main, ["sweep", "--event", "Zr_C1", "--cache", "off", "--jobs", "1"])
    assert result.exit_code != 0 and "no swept event" in result.output


def test_sweep_one_triple_end_to_end(tmp_path, monkeypatch):
    own, _, _ = sweep_one(tmp_path, monkeypatch, "Ar_Br_Cr")
    assert own["settled"] == "True" and own["converged"] == "True"
    assert 81 < int(own["points"]) <= 15000 and float(own["last_miss_ps"]) <= 1.0
    # all three rising: the stack pulls down later than any single input
    assert float(own["worst_slow_ps"]) > 2.0


@pytest.mark.parametrize("report, narrowed, expected", [
    (None, False, True),
    (None, True, False),
    (True, False, True),
    (False, False, False),
    (False, True, False),
])
def test_committed_report(report, narrowed, expected):
    assert committed_report(report, narrowed) is expected


def test_committed_report_refused_when_narrowed():
    with pytest.raises(click.UsageError, match="--report"):
        committed_report(True, True)


def test_selection_name_ignores_order():
    first, second = Condition(18.6, 300.0), Condition(329.4, 1.0)
    expected = "Af_Bf_C1+Ar_Br_C1+18.6ps_300fF+329.4ps_1fF+job-0123abcd"
    assert selection_name(["Ar_Br_C1", "Af_Bf_C1"], [first, second], "0123abcd") == expected
    assert selection_name(["Af_Bf_C1", "Ar_Br_C1"], [second, first], "0123abcd") == expected
    assert selection_name([], [Condition(18.6, 64.8), Condition(18.6, 1.0)], "0123abcd") == \
        "18.6ps_1fF+18.6ps_64.8fF+job-0123abcd"


@pytest.mark.parametrize("length, digested", [(189, False), (190, True)])
def test_long_selection_named_by_its_digest(length, digested):
    # one event name and the condition label 18.6ps_1fF give a selection of length + 11 characters
    name = "A" * length
    chosen = selection_name([name], [Condition(18.6, 1.0)], "0123abcd")
    assert chosen.startswith("1events+1conditions+") == digested
    assert chosen.endswith("+job-0123abcd") and len(chosen) <= 200 + len("+job-0123abcd")


# Bad input stops before any simulation

@pytest.fixture
def refused(tmp_path, monkeypatch):
    def simulate(self, fixtures, setting):
        raise AssertionError("ngspice was started")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(Pool, "run", simulate)

    def invoke(arguments, value, config=None):
        if config is not None:
            (tmp_path / "job.toml").write_text(config)
            arguments = [*arguments, "--config", "job.toml"]
        result = CliRunner().invoke(main, arguments)
        errors = [line for line in result.output.splitlines() if line.startswith("Error:")]
        assert result.exit_code == 2, result.output
        assert isinstance(result.exception, SystemExit), result.exception
        assert "Traceback" not in result.output
        assert len(errors) == 1 and value in errors[0], result.output
        return errors[0]

    return invoke


@pytest.mark.parametrize("condition", ["18.6", "abc,1", "18.6,1.0,5", "nan,1", "18.6,inf", "0,1", "18.6,-1", ""])
def test_garbled_condition(refused, condition):
    line = refused(["sweep", "--condition", condition, "--cache", "off"], repr(condition))
    assert "SLEW_PS,LOAD_FF" in line


@pytest.mark.parametrize("condition", ["18.5,1", "2507.5,1", "18.6,0.9", "18.6,300.5"])
def test_condition_outside_index(refused, condition):
    line = refused(["sweep", "--condition", condition, "--cache", "off"], condition)
    assert "18.6 to 2507.4 ps" in line and "1 to 300 fF" in line


def test_condition_on_index_ends(library):
    check_conditions(library, [Condition(18.6, 1.0), Condition(2507.4, 300.0)], True)
    with pytest.raises(click.BadParameter, match="2507.41,300"):
        check_conditions(library, [Condition(18.6, 1.0), Condition(2507.41, 300.0)], True)


def test_config_condition_outside_index(refused):
    refused(["sweep", "--cache", "off"], "3000 ps at 1 fF", config="[sweep]\nslews_ps = [18.6, 3000.0]\n")


@pytest.mark.parametrize("jobs", ["0", "-1", "1.5"])
def test_bad_jobs(refused, jobs):
    refused(["sweep", "--jobs", jobs, "--event", "Ar_Br_C1", "--cache", "off"], jobs)


@pytest.mark.parametrize("command", ["sweep", "sis"])
def test_unknown_cell(refused, command):
    line = refused([command, "--cell", "sg13g2_nosuchcell", "--cache", "off"], "sg13g2_nosuchcell")
    assert "'--cell'" in line


def test_unknown_job_cell(refused):
    line = refused(["sweep", "--cache", "off"], "sg13g2_nosuchcell", config='cells = ["sg13g2_nosuchcell"]\n')
    assert "job cell" in line


def test_config_with_unknown_kit(refused):
    refused(["sweep", "--cache", "off"], "'nokit'", config='kit = "nokit"\n')


def test_config_with_unknown_key(refused):
    line = refused(["run", "--cache", "off"], "[sweep] pair_capp = 5", config="[sweep]\npair_capp = 5\n")
    assert "job.toml" in line


def test_unknown_corner_option(refused):
    refused(["sis", "--corner", "nocorner", "--cache", "off"], "nocorner")


def test_expected_tables_of_two_cells_refused(refused):
    # Ar_Br_C1 is an event of nand3_1 alone and Ar_Br_C0 of nor3_2 alone; o21ai_1 has neither
    line = refused(["sweep", "--event", "Ar_Br_C1", "--event", "Ar_Br_C0", "--expect-tables", "tables.csv",
                    "--cache", "off"], "--expect-tables")
    assert "sg13g2_nand3_1, sg13g2_nor3_2 would be swept" in line


def test_reconvergent_event_is_not_swept(refused):
    line = refused(["sweep", "--cell", "sg13g2_o21ai_1", "--event", "A1r_A2f_B1r", "--cache", "off"],
                   "A1r_A2f_B1r")
    assert "sg13g2_o21ai_1 has no swept event A1r_A2f_B1r" in line


def test_report_with_narrowing(refused):
    refused(["sweep", "--report", "--event", "Ar_Br_C1", "--cache", "off"], "--report")


# Tools and cache checked before any work

NARROW = ["sweep", "--event", "Ar_Br_C1", "--condition", "18.6,1", "--jobs", "1"]


@pytest.fixture
def tools(tmp_path, monkeypatch):
    """A PATH of links to git and the tools that the workers use, for taking one away."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("git", "ngspice", "setpriv", "stdbuf"):
        (folder / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(folder))
    return folder


@pytest.mark.parametrize("tool", ["ngspice", "setpriv", "stdbuf"])
def test_missing_tool(refused, tools, tool):
    (tools / tool).unlink()
    line = refused([*NARROW, "--cache", "off"], tool)
    assert "not on PATH" in line


def test_ngspice_without_a_version(refused, tools):
    (tools / "ngspice").unlink()
    (tools / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    refused([*NARROW, "--cache", "off"], "printed no version")


def test_cache_path_that_is_a_file(refused, tmp_path):
    # a read-only folder cannot be made by a test running as root without a mount, so a file stands in for it
    (tmp_path / "cache").write_text("not a folder\n")
    line = refused([*NARROW, "--cache", "cache"], "cache")
    assert "cannot be written" in line and "File exists" in line


def test_cache_write_that_fails_during_the_run(tmp_path, monkeypatch):
    # the folder passes the check at set-up, but every subfolder an entry would go in is a file
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cache").mkdir()
    for number in range(256):
        (tmp_path / "cache" / f"{number:02x}").write_text("")
    result = CliRunner().invoke(main, [*NARROW, "--cache", "cache"])
    errors = [line for line in result.output.splitlines() if line.startswith("Error:")]
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit), result.output
    assert "Traceback" not in result.output and "never run" not in result.output, result.output
    assert len(errors) == 1 and "cannot be written" in errors[0] and "File exists" in errors[0], result.output


# One fixture's own deck

def test_deck_command_writes_a_deck_that_runs_alone(kit, corner, tmp_path, monkeypatch):
    from test_pool import edge_fixture, setting

    monkeypatch.chdir(tmp_path)
    with Pool(kit, jobs=1, cache_folder=tmp_path / "cache", run_folder=tmp_path / "run") as pool:
        result = pool.run([edge_fixture(load=23.4)], setting(kit, corner))[0]
    outcome = CliRunner().invoke(main, ["deck", result.key[:20], "--cache", "cache", "--out", "alone"])
    assert outcome.exit_code == 0, outcome.output
    assert (tmp_path / "alone" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path / "alone", env=kit.environment(),
                         capture_output=True, text=True, timeout=120).stdout
    delay = float(next(line for line in log.splitlines() if line.startswith("f0_delay")).split()[2])
    assert delay == result.require()["delay"]


@pytest.mark.parametrize("key", ["abc", "0123456789abcdeg", "ffffffffffffffffff"])
def test_deck_command_refuses_a_bad_or_unknown_key(tmp_path, monkeypatch, key):
    monkeypatch.chdir(tmp_path)
    outcome = CliRunner().invoke(main, ["deck", key, "--cache", "cache"])
    assert outcome.exit_code == 2 and key in outcome.output
