from ugli.report import Extreme, arc_verdicts, describe

from test_mis import VERDICT, pair_sweep


def test_slow_down_goes_to_the_late_arc():
    # A at 0 with 40 ps, B at 25 ps with 50 ps: the output at 80 ps is 5 ps past STA late, which takes B
    sweep = pair_sweep({-200.0: 0.0, -10.0: 42.0, 25.0: 80.0, 200.0: 250.0})
    verdicts = {verdict.pin: verdict for verdict in arc_verdicts([sweep], VERDICT)}
    assert verdicts["B"].slow["own"].value == 5.0
    assert verdicts["B"].slow["own"].skews == (25.0,)
    assert verdicts["B"].edge == "fall"


def test_tie_at_the_kink_counts_for_both_pins():
    # at s = -10 ps both compositions give 40 ps and the output comes at 42 ps
    sweep = pair_sweep({-200.0: 0.0, -10.0: 42.0, 25.0: 80.0, 200.0: 250.0})
    verdicts = {verdict.pin: verdict for verdict in arc_verdicts([sweep], VERDICT)}
    assert verdicts["A"].slow["own"].value == 2.0
    assert verdicts["A"].slow["own"].skews == (-10.0,)
    assert verdicts["A"].slow["own"].delay == 40.0


def test_both_baselines_get_an_action():
    sweep = pair_sweep({-200.0: 0.0, -10.0: 42.0, 25.0: 80.0, 200.0: 250.0})
    verdict = next(v for v in arc_verdicts([sweep], VERDICT) if v.pin == "B")
    assert set(verdict.actions) == {"own", "table"}
    assert verdict.actions["own"][0] == verdict.action


def test_unconverged_interpolation_is_marked():
    extreme = Extreme(12.0, 100.0, "Ar_Br_Cr", (1.0, 2.0), 18.6, 1.0, simulated=False, converged=False, miss_ps=7.5)
    assert "did not converge, last miss 7.5 ps" in extreme.text()
    assert "did not converge" not in Extreme(12.0, 100.0, "Ar_Br_Cr", (1.0, 2.0), 18.6, 1.0).text()


def test_sign_decides_none():
    assert describe(Extreme(-3.0, 100.0, "e", (0.0,), 18.6, 1.0), largest=True) == "none"
    assert describe(Extreme(3.0, 100.0, "e", (0.0,), 18.6, 1.0), largest=False) == "none"
    assert describe(Extreme(3.0, 100.0, "e", (0.0,), 18.6, 1.0), largest=True).startswith("3.00 ps (+3.0 %)")
    assert describe(None, largest=True) == "not measured"
