from click.testing import CliRunner

from ugli import cli
from ugli.cli import main
from ugli.mis import Sweeper


def fail_every_sweep(self, sweeps):
    for sweep in sweeps:
        sweep.failed = {("sis", 0): "ngspice exit 1: timestep too small"}


def test_failed_sweep_makes_sweep_exit_non_zero(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(Sweeper, "measure", fail_every_sweep)
    result = CliRunner().invoke(main, ["sweep", "--event", "Ar_Br_C1", "--condition", "18.6,1", "--cache", "off",
                                       "--jobs", "1"])
    assert result.exit_code == 1
    assert "A->Y fall: not measured (Ar_Br_C1 at 18.6 ps, 1 fF" in result.output
    assert "not measured: sg13g2_nand3_1 A->Y fall, sg13g2_nand3_1 B->Y fall" in result.output
    # the outputs are still written, with the arcs not measured
    actions = next(tmp_path.glob("build/mis/**/actions.csv")).read_text()
    assert "not measured" in actions and "timestep too small" in actions


def test_failed_sweep_makes_run_exit_non_zero(tmp_path, monkeypatch):
    # the SIS stage is left out here; run goes on to the sweeps as it does after it
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(Sweeper, "measure", fail_every_sweep)
    monkeypatch.setattr(cli.sis, "callback", lambda **options: None)
    result = CliRunner().invoke(main, ["run", "--cache", "off", "--jobs", "1"])
    assert result.exit_code == 1
    assert "not measured: sg13g2_nand3_1" in result.output

