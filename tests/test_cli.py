import csv

from click.testing import CliRunner

from ugli.cli import main


def sweep_one(tmp_path, monkeypatch, event):
    """Sweep one event at 18.6 ps and 1 fF in a scratch folder; its own-baseline row and output folder."""
    monkeypatch.chdir(tmp_path)
    result = CliRunner().invoke(main, ["sweep", "--event", event, "--condition", "18.6,1",
                                       "--no-report", "--cache", "off", "--jobs", "2"])
    assert result.exit_code == 0, result.output
    folder = tmp_path / "build" / "mis" / "typ_1p20V_25C" / "sg13g2_nand3_1"
    own = next(row for row in csv.DictReader((folder / "events.csv").open()) if row["source"] == "own")
    return own, folder, result


def test_sweep_one_pair_end_to_end(tmp_path, monkeypatch):
    own, folder, result = sweep_one(tmp_path, monkeypatch, "Ar_Br_C1")
    # A and B rising together: the stacked NMOS pull down later than either alone
    assert float(own["worst_slow_ps"]) > 2.0
    assert own["settled"] == "True" and own["converged"] == "True"
    assert (folder / "sg13g2_nand3_1_A_fall.png").stat().st_size > 0
    assert "A->Y fall" in result.output


def test_unknown_event_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = CliRunner().invoke(main, ["sweep", "--event", "Zr_C1", "--cache", "off", "--jobs", "1"])
    assert result.exit_code != 0 and "no swept event" in result.output


def test_sweep_one_triple_end_to_end(tmp_path, monkeypatch):
    own, _, _ = sweep_one(tmp_path, monkeypatch, "Ar_Br_Cr")
    assert own["settled"] == "True"
    assert 81 < int(own["points"]) <= 250
    # all three rising: the stack pulls down later than any single input
    assert float(own["worst_slow_ps"]) > 2.0
