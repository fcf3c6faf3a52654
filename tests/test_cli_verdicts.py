from click.testing import CliRunner

from ugli import cli
from ugli.cli import main
from ugli.hazard import HazardSweeper
from ugli.mis import Sweeper


def fail_every_sweep(self, view, sweeps):
    for sweep in sweeps:
        sweep.failed = {("sis", 0): "ngspice exit 1: timestep too small"}


def fail_every_hazard(self, view, sweeps):
    for sweep in sweeps:
        sweep.failed = {(0.0,): "ngspice exit 1: timestep too small"}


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
    monkeypatch.setattr(HazardSweeper, "measure", fail_every_hazard)
    monkeypatch.setattr(cli.sis, "callback", lambda **options: None)
    result = CliRunner().invoke(main, ["run", "--cache", "off", "--jobs", "1"])
    assert result.exit_code == 1
    assert "not measured: sg13g2_nand3_1" in result.output
    assert "sg13g2_nand3_1 Ar_Bf_C1 at 18.6 ps, 1 fF (not measured)" in result.output


def test_failed_hazard_sweep_makes_sweep_exit_non_zero(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(HazardSweeper, "measure", fail_every_hazard)
    result = CliRunner().invoke(main, ["sweep", "--event", "Ar_Bf_C1", "--condition", "18.6,1", "--cache", "off",
                                       "--jobs", "1"])
    assert result.exit_code == 1
    assert "Ar_Bf_C1: nearest runt onset none, not measured" in result.output
    report = next(tmp_path.glob("build/mis/**/report.md")).read_text()
    assert "| Ar_Bf_C1 | 18.6 ps, 1 fF | all | not measured |" in report
    hazards = next(tmp_path.glob("build/mis/**/hazards.json")).read_text()
    assert '"status": "not measured: 1 fixtures failed; first: ngspice exit 1' in hazards



def closed_form_pair(self, view, sweeps):
    # A and B with 40 and 50 ps, and the output 5 ps past STA late at s = 25 ps
    for sweep in sweeps:
        for baseline, delay in zip(sweep.baselines, (40.0, 50.0)):
            baseline.own_delay = baseline.kit_delay = delay
        sweep.range_ps = 200.0
        sweep.points = {(s,): (t_out, 30.0) for s, t_out in ((-200.0, 40.0), (-10.0, 40.0), (25.0, 80.0),
                                                             (200.0, 250.0))}
        sweep.settled = sweep.converged = True


def test_input_slew_limit_from_the_job(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(Sweeper, "measure", closed_form_pair)
    (tmp_path / "job.toml").write_text("[verdict]\nmax_input_slew_ps = 329.4\n")
    result = CliRunner().invoke(main, ["sweep", "--config", "job.toml", "--event", "Ar_Br_C1", "--cache", "off",
                                       "--condition", "18.6,1", "--condition", "329.4,1", "--condition", "2507.4,1"])
    assert result.exit_code == 0, result.output
    report = next(tmp_path.glob("build/mis/**/report.md")).read_text()
    assert "329.4 ps (set by the job), so here the slews 18.6, 329.4 ps." in report
    actions = next(tmp_path.glob("build/mis/**/actions.csv")).read_text()
    assert "B,fall,own,up to 329.4,all,derate,1.100,1.000," in actions
    assert "B,fall,kit,up to 329.4,all,derate,1.100,1.000," in actions


def test_input_slew_limit_beyond_the_swept_slews_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "job.toml").write_text("[verdict]\nmax_input_slew_ps = 2600.0\n")
    result = CliRunner().invoke(main, ["sweep", "--config", "job.toml", "--event", "Ar_Br_C1", "--cache", "off"])
    assert result.exit_code == 2
    assert "max_input_slew_ps" in result.output and "2507.4 ps" in result.output
    assert "Traceback" not in result.output
