import csv
import dataclasses
import os
import subprocess

import pytest

from ugli import report
from ugli.report import action_text, cell_report, describe, write_events
from ugli.table import Condition
from ugli.verdicts import Action, Extreme, arc_verdicts

from test_mis import VERDICT, pair_sweep

LIMIT_PS = 2507.4


def verdicts_by_pin(sweeps, limit_ps=LIMIT_PS):
    return {verdict.pin: verdict for verdict in arc_verdicts(sweeps, VERDICT, limit_ps)}


def test_slow_down_goes_to_the_late_arc():
    # A at 0 with 40 ps, B at 25 ps with 50 ps: the output at 80 ps is 5 ps past STA late, which takes B
    sweep = pair_sweep({-200.0: 0.0, -10.0: 42.0, 25.0: 80.0, 200.0: 250.0})
    verdicts = verdicts_by_pin([sweep])
    assert verdicts["B"].slow["own"].value == 5.0
    assert verdicts["B"].slow["own"].skews == (25.0,)
    assert verdicts["B"].edge == "fall"


# Ties at the kink

def test_tie_at_the_kink_counts_for_both_pins():
    # A with 40 ps and B with 50 ps tie at s = -10 ps, where argmax takes A. B's only
    # slow-down above 1 ps is that tie, so B must be credited with it too.
    sweep = pair_sweep({-200.0: 40.5, -10.0: 42.0, 25.0: 76.0, 200.0: 250.5})
    verdicts = verdicts_by_pin([sweep])
    assert verdicts["B"].slow["own"].value == pytest.approx(2.0)
    assert verdicts["B"].slow["own"].skews == (-10.0,)
    assert verdicts["B"].slow["own"].delay == 50.0
    assert verdicts["A"].slow["own"].value == pytest.approx(2.0)
    assert verdicts["A"].slow["own"].delay == 40.0


def test_tie_at_the_kink_counts_for_both_pins_early():
    # the output 3 ps before both compositions at the tie; argmin takes A, and B is
    # early elsewhere only at s = -200 ps, with no speed-up
    sweep = pair_sweep({-200.0: 40.5, -10.0: 37.0, 25.0: 76.0, 200.0: 250.5})
    verdicts = verdicts_by_pin([sweep])
    assert verdicts["B"].fast["own"].value == pytest.approx(-3.0)
    assert verdicts["B"].fast["own"].skews == (-10.0,)
    assert verdicts["A"].fast["own"].value == pytest.approx(-3.0)


# Both baselines

def test_both_baselines_get_an_action():
    # own S = 1.9 ps against 31 ps delays: none; kit S = 2.9 ps on the kit's 30 ps arcs: derate 1.097
    sweep = pair_sweep({-200.0: 31.0, 0.0: 32.9, 200.0: 231.0}, delays=(31.0, 31.0), kit=(30.0, 30.0))
    verdict = verdicts_by_pin([sweep])["B"]
    assert verdict.slow["own"].value == pytest.approx(1.9)
    assert verdict.slow["kit"].value == pytest.approx(2.9)
    assert verdict.actions["own"].name == "none"
    assert verdict.actions["kit"].name == "derate"
    assert verdict.actions["kit"].late == pytest.approx(32.9 / 30.0)


# Worst over sweeps, in both orders

def two_conditions(first_slow: float, second_slow: float):
    """Two sweeps of one event whose slow-down at s = 25 ps differs."""
    sweeps = []
    for slew, slow in ((18.6, first_slow), (329.4, second_slow)):
        sweep = pair_sweep({-200.0: 40.0, -10.0: 40.0, 25.0: 75.0 + slow, 200.0: 250.0})
        sweep.condition = Condition(slew, 1.0)
        sweeps.append(sweep)
    return sweeps


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slow_down_over_sweeps_both_orders(order):
    verdict = verdicts_by_pin(two_conditions(5.0, 8.0)[::order])["B"]
    assert verdict.slow["own"].value == pytest.approx(8.0)
    assert verdict.slow["own"].slew == 329.4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_speed_up_over_sweeps_both_orders(order):
    sweeps = two_conditions(0.0, 0.0)
    # the output 4 and 9 ps before STA early at s = -200 ps, where B is early
    sweeps[0].points[(-200.0,)] = (-154.0, 30.0)
    sweeps[1].points[(-200.0,)] = (-159.0, 30.0)
    verdict = verdicts_by_pin(sweeps[::order])["B"]
    assert verdict.fast["own"].value == pytest.approx(-9.0)
    assert verdict.fast["own"].slew == 329.4


@pytest.mark.parametrize("order", [1, -1])
def test_events_csv_worst_both_orders(tmp_path, order):
    points = {-200.0: 40.0, -100.0: 43.0, -10.0: 41.0, 25.0: 83.0, 100.0: 151.0, 200.0: 250.0}
    sweep = pair_sweep(dict(sorted(points.items())[::order]))
    write_events(tmp_path / "events.csv", [sweep])
    own = next(row for row in csv.DictReader((tmp_path / "events.csv").open()) if row["source"] == "own")
    # S = 3 ps at -100, 8 ps at 25 and 1 ps at 100
    assert float(own["worst_slow_ps"]) == pytest.approx(8.0)
    assert own["slow_skews"] == "25.00"


# Failed sweeps

def test_failed_sweep_leaves_its_arcs_not_measured():
    # the sweep that would hold S = 50 ps failed; the other one alone gives no action
    good = pair_sweep({-200.0: 40.0, 25.0: 76.0, 200.0: 250.0})
    failed = pair_sweep({})
    failed.condition = Condition(329.4, 1.0)
    failed.failed = {("mis", (25.0,)): "tout failed"}
    verdicts = verdicts_by_pin([good, failed])
    for pin in ("A", "B"):
        assert verdicts[pin].action == "not measured"
        assert verdicts[pin].actions == {}
        assert "Ar_Br_C1 at 329.4 ps, 1 fF" in verdicts[pin].not_measured[0]
        assert "tout failed" in verdicts[pin].not_measured[0]


def test_failed_sweep_reads_not_measured_in_report():
    failed = pair_sweep({})
    failed.failed = {("sis", 0): "delay missing"}
    verdicts = arc_verdicts([failed], VERDICT, LIMIT_PS)
    lines = cell_report("sg13g2_nand3_1", "typ_1p20V_25C", [failed], verdicts, "ugli sweep", "abc", 1, 1.0,
                        LIMIT_PS, "the kit Liberty's default_max_transition")
    row = next(line for line in lines if line.startswith("| A→Y"))
    assert "not measured: Ar_Br_C1 at 18.6 ps, 1 fF: 1 fixtures failed, first: delay missing" in row
    assert "none" not in row and "avoid" not in row


def test_rows_name_the_output_pin():
    sweep = pair_sweep({-200.0: 40.0, 25.0: 76.0, 200.0: 250.0})
    sweep.event = dataclasses.replace(sweep.event, output="X")
    verdicts = arc_verdicts([sweep], VERDICT, LIMIT_PS)
    assert [verdict.arc("->") for verdict in verdicts] == ["A->X", "B->X"]
    lines = cell_report("sg13g2_nand3_1", "typ_1p20V_25C", [sweep], verdicts, "ugli sweep", "abc", 1, 1.0,
                        LIMIT_PS, "the kit Liberty's default_max_transition")
    assert any(line.startswith("| A→X | fall |") for line in lines)
    assert any(line.startswith("B→X fall, overall") for line in lines)
    assert not any("→Y" in line for line in lines)


# Actions by condition and the input slew limit

def three_slews():
    """S of 1, 5 and 20 ps on B's 50 ps arc at 18.6, 329.4 and 2507.4 ps: none, derate, avoid."""
    sweeps = []
    for slew, slow in ((18.6, 1.0), (329.4, 5.0), (2507.4, 20.0)):
        sweep = pair_sweep({-200.0: 40.0, -10.0: 40.0, 25.0: 75.0 + slow, 200.0: 250.0})
        sweep.condition = Condition(slew, 1.0)
        sweeps.append(sweep)
    return sweeps


@pytest.mark.parametrize("limit, judged, expected", [
    (18.6, [18.6], "none"),
    (174.0, [18.6, 329.4], "derate"),
    (329.4, [18.6, 329.4], "derate"),
    (329.5, [18.6, 329.4, 2507.4], "avoid"),
    (2507.4, [18.6, 329.4, 2507.4], "avoid"),
])
def test_overall_action_up_to_the_input_slew_limit(limit, judged, expected):
    verdict = verdicts_by_pin(three_slews(), limit)["B"]
    assert sorted({condition.slew for condition in verdict.judged}) == judged
    assert verdict.reaches_limit
    assert verdict.actions["own"].name == expected
    names = {condition.slew: item.name for condition, item in verdict.by_condition["own"].items()}
    assert names == {18.6: "none", 329.4: "derate", 2507.4: "avoid"}


def test_limit_beyond_the_swept_slews_is_marked():
    verdict = verdicts_by_pin(three_slews()[:2], 2507.4)["B"]
    assert not verdict.reaches_limit
    assert sorted({condition.slew for condition in verdict.judged}) == [18.6, 329.4]


def test_factor_na_is_printed_with_its_reason():
    text = action_text(Action("avoid", 1.0, None, ("early: MIS delay d + F = -20.00 ps is not positive",)))
    assert text == "avoid (1.000, n/a): early: MIS delay d + F = -20.00 ps is not positive"


def test_share_of_a_negative_delay_is_na():
    extreme = Extreme(5.0, -12.0, "e", (0.0,), 2507.4, 1.0)
    assert extreme.share is None
    assert "share n/a, SIS delay -12.00 ps" in extreme.text()


# Report text

def test_unconverged_interpolation_is_marked():
    extreme = Extreme(12.0, 100.0, "Ar_Br_Cr", (1.0, 2.0), 18.6, 1.0, simulated=False, converged=False, miss_ps=7.5)
    assert "did not converge, last miss 7.5 ps" in extreme.text()
    assert "did not converge" not in Extreme(12.0, 100.0, "Ar_Br_Cr", (1.0, 2.0), 18.6, 1.0).text()


def test_sign_decides_none():
    assert describe(Extreme(-3.0, 100.0, "e", (0.0,), 18.6, 1.0), largest=True) == "none"
    assert describe(Extreme(3.0, 100.0, "e", (0.0,), 18.6, 1.0), largest=False) == "none"
    assert describe(Extreme(3.0, 100.0, "e", (0.0,), 18.6, 1.0), largest=True).startswith("3.00 ps (+3.0 %)")
    assert describe(None, largest=True) == "not measured"


# Report header commit

def test_commit_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "SOURCE_FOLDER", tmp_path)
    with pytest.raises(report.ReportError, match="git rev-parse failed"):
        report.git_commit()


def test_failed_git_status_fails(tmp_path, monkeypatch):
    # a git whose rev-parse answers and whose status fails
    fake = tmp_path / "git"
    fake.write_text('#!/bin/sh\n[ "$1" = rev-parse ] && { echo 0123456789ab; exit 0; }\n'
                    'echo "fatal: index file corrupt" >&2; exit 128\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(report.ReportError, match="git status failed.*index file corrupt"):
        report.git_commit()


def test_commit_of_this_checkout():
    assert len(report.git_commit().split()[0]) == 12



def test_commit_is_marked_by_code_changes_only(tmp_path, monkeypatch):
    # a repository with a package and a report beside it: a changed report leaves the commit clean
    for command in (["init", "-q"],):
        subprocess.run(["git", *command], cwd=tmp_path, check=True)
    (tmp_path / "ugli").mkdir()
    (tmp_path / "ugli" / "code.py").write_text("x = 1\n")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "cell.md").write_text("old\n")
    subprocess.run(["git", "add", "-A"], cwd=tmp_path, check=True)
    subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@localhost", "commit", "-qm", "c"], cwd=tmp_path,
                   check=True)
    monkeypatch.setattr(report, "SOURCE_FOLDER", tmp_path / "ugli")
    (tmp_path / "reports" / "cell.md").write_text("new\n")
    assert "uncommitted" not in report.git_commit()
    (tmp_path / "ugli" / "code.py").write_text("x = 2\n")
    assert report.git_commit().endswith("with uncommitted changes")


def test_unswept_reconvergent_merges_are_named():
    sweep = pair_sweep({-200.0: 40.0, 25.0: 76.0, 200.0: 250.0})
    verdicts = arc_verdicts([sweep], VERDICT, LIMIT_PS)
    arguments = ("sg13g2_o21ai_1", "typ_1p20V_25C", [sweep], verdicts, "ugli sweep", "abc", 1, 1.0,
                 LIMIT_PS, "the kit Liberty's default_max_transition")
    named = cell_report(*arguments, unswept=["A1f_A2r_B1f", "A1r_A2f_B1r"])
    line = next(line for line in named if "reconvergent" in line)
    assert "A1f_A2r_B1f, A1r_A2f_B1r are not swept yet" in line and "spec:reconvergent" in line
    assert not any("reconvergent" in line for line in cell_report(*arguments))
