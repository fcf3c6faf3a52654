"""Figures that signoff does not simulate tightly, against hand-written decks.

These decks share no template or stimulus code with UGLI, so a factor of 2,
a swapped edge or a reversed skew in the product shows as a miss.
"""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from ugli import config
from ugli.kit import open_kit
from ugli.liberty_read import KitLibrary
from ugli.logic import events
from ugli.mis import Sweeper, end_error
from ugli import measure
from ugli.pool import Pool, Setting, batched_deck
from ugli.refine import Request
from ugli.table import Condition, Sweep

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "liberty" / "ugli_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit():
    return open_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def ours():
    return KitLibrary(LIBERTY)


def run_deck(kit, folder: Path, body: str, cell: str = "sg13g2_nand3_1") -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    _, netlist = kit.subckt(cell)
    (folder / "hand.sp").write_text(f"hand check\n.lib cornerMOSlv.lib mos_tt\n{netlist}\n.temp 25\n{body}\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root))
    log = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=120).stdout
    found = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^(\w+)\s+=\s+(\S+)", log, re.M)}
    return found


def lib_value(text: str, pin: str, kind: str, slew_ps: float, load_ff: float) -> float:
    """The written entry at exactly this index point, in ps."""
    timing = re.search(rf'related_pin : "{pin}";(.*?)\n      }}', text, re.S).group(1)
    table = re.search(rf"{kind} \(.*?\}}", timing, re.S).group(0)
    slews = [float(v) * 1000.0 for v in re.search(r'index_1 \("([^"]*)"', table).group(1).split(",")]
    loads = [float(v) * 1000.0 for v in re.search(r'index_2 \("([^"]*)"', table).group(1).split(",")]
    rows = re.findall(r'"([^"]*)"', table.split("values")[1])
    row = min(range(len(slews)), key=lambda k: abs(slews[k] - slew_ps))
    column = min(range(len(loads)), key=lambda k: abs(loads[k] - load_ff))
    assert abs(slews[row] - slew_ps) < 1e-3 and abs(loads[column] - load_ff) < 1e-3
    return float(rows[row].split(",")[column]) * 1000.0


def test_delay_and_slew_of_written_liberty(kit, tmp_path):
    # A rising at 96.6 ps (ramp 161 ps), B = C = 1, 23.4 fF: output falls
    body = """
vdd vdd 0 1.2
vb b 0 1.2
vc c 0 1.2
va a 0 pwl(0 0 100p 0 261p 1.2)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 23.4f
.tran 1p 1500p
.meas tran tfall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran sfall trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
"""
    hand = run_deck(kit, tmp_path, body)
    text = LIBERTY.read_text()
    assert lib_value(text, "A", "cell_fall", 96.6, 23.4) == pytest.approx(hand["tfall"] * 1e12, rel=0.01)
    assert lib_value(text, "A", "fall_transition", 96.6, 23.4) == pytest.approx(hand["sfall"] * 1e12, rel=0.01)


@pytest.mark.parametrize("edge, start, end", [("rise", 0, 1.2), ("fall", 1.2, 0)])
def test_pin_capacitance_of_written_liberty(kit, tmp_path, edge, start, end):
    # charge drawn by pin A over its ramp at 329.4 ps, 64.8 fF, B = C = 1
    body = f"""
vdd vdd 0 1.2
vb b 0 1.2
vc c 0 1.2
va a 0 pwl(0 {start} 20p {start} 569p {end})
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 64.8f
.tran 5p 3000p
.meas tran qa integ i(va) from=20p to=2900p
"""
    hand = run_deck(kit, tmp_path, body)
    expected_ff = abs(hand["qa"]) / 1.2 * 1e15
    text = LIBERTY.read_text()
    written = float(re.search(rf"pin \(A\) \{{.*?{edge}_capacitance : ([\d.e+-]+);", text, re.S).group(1)) * 1000.0
    assert written == pytest.approx(expected_ff, rel=0.02)


def test_leakage_of_written_liberty(kit, tmp_path):
    body = """
vdd vdd 0 1.2
va a 0 1.2
vb b 0 1.2
vc c 0 1.2
x1 y a b c vdd 0 sg13g2_nand3_1
.tran 10p 1000p
.meas tran idd avg i(vdd) from=500p to=1000p
.meas tran ia avg i(va) from=500p to=1000p
.meas tran ib avg i(vb) from=500p to=1000p
.meas tran ic avg i(vc) from=500p to=1000p
"""
    hand = run_deck(kit, tmp_path, body)
    expected_pw = -1.2 * (hand["idd"] + hand["ia"] + hand["ib"] + hand["ic"]) * 1e12
    text = LIBERTY.read_text()
    written = float(re.search(r'value : ([\d.e+-]+);\s*when : "A&B&C";', text).group(1))
    assert written == pytest.approx(expected_pw, rel=0.02)


def first_power_entry(text: str, edge: str) -> float:
    """The entry of pin A's rise_power or fall_power at the first index point, in fJ."""
    power = re.search(rf'internal_power \(\) \{{\s*related_pin : "A";.*?{edge}_power .*?values \(\s*\\\s*"([^"]*)"',
                      text, re.S).group(1)
    return float(power.split(",")[0]) * 1000.0


def test_rise_energy_of_written_liberty(kit, tmp_path):
    # A falling at 18.6 ps, 1 fF: the supply charges the load, whose C V^2 is taken off
    body = """
vdd vdd 0 1.2
vb b 0 1.2
vc c 0 1.2
va a 0 pwl(0 1.2 20p 1.2 51p 0)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 1f
.tran 1p 400p
.meas tran q integ i(vdd) from=20p to=300p
"""
    hand = run_deck(kit, tmp_path, body)
    expected_fj = -hand["q"] * 1.2 * 1e15 - 1.0 * 1.2 * 1.2
    text = LIBERTY.read_text()
    written = first_power_entry(text, "rise")
    assert written == pytest.approx(expected_fj, rel=0.03)


def test_fall_energy_of_written_liberty(kit, tmp_path):
    # A rising at 18.6 ps, B = C = 1, 1 fF: the output falls, so Characteriser.point takes no C V^2 off,
    # only the start state's leakage (!A&B&C, about 89 pW) over the window, about 0.04 % of the figure here
    body = """
vdd vdd 0 1.2
vb b 0 1.2
vc c 0 1.2
va a 0 pwl(0 0 20p 0 51p 1.2)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 1f
.tran 1p 400p
.meas tran q integ i(vdd) from=20p to=300p
.meas tran idd avg i(vdd) from=0 to=19p
.meas tran ib avg i(vb) from=0 to=19p
.meas tran ic avg i(vc) from=0 to=19p
"""
    hand = run_deck(kit, tmp_path, body)
    leakage_w = -1.2 * (hand["idd"] + hand["ib"] + hand["ic"])
    expected_fj = -hand["q"] * 1.2 * 1e15 - leakage_w * 280e-12 * 1e15
    text = LIBERTY.read_text()
    written = first_power_entry(text, "fall")
    # About -0.064 fJ: the net of some 1 fC of charge pushed back into the supply and drawn from it (supply
    # current +68 and -35 uA at its peaks). ngspice resolves it to about 0.0025 fJ only: this deck gave
    # -0.0660 fJ at a 1 ps step, -0.0651 at 0.5 ps, -0.0638 at 0.2 ps, -0.0646 at 0.1 ps, and the product's
    # own fixture -0.0647 alone at 1 ps against the -0.0636 written from its 16-fixture deck. 3 % is below
    # that, so the bound is twice the scatter; halving, doubling or a sign error still miss by 0.03 fJ or more.
    assert written == pytest.approx(expected_fj, abs=0.005)


def hand_sis_delay(kit, folder: Path, pin: str, rising: bool) -> float:
    """Delay in ps of one nand3_1 input alone at 18.6 ps (a 31 ps ramp at 200 ps) into 1 fF, the others at 1.2 V."""
    held = "".join(f"v{other} {other} 0 1.2\n" for other in "abc" if other != pin)
    start, end = ("0", "1.2") if rising else ("1.2", "0")
    in_edge, out_edge = ("rise", "fall") if rising else ("fall", "rise")
    body = (f"vdd vdd 0 1.2\n{held}v{pin} {pin} 0 pwl(0 {start} 200p {start} 231p {end})\n"
            "x1 y a b c vdd 0 sg13g2_nand3_1\ncl y 0 1f\n.tran 1p 600p\n"
            f".meas tran d trig v({pin}) val=0.6 {in_edge}=1 targ v(y) val=0.6 {out_edge}=1\n")
    return run_deck(kit, folder, body)["d"] * 1e12


def nand3_sweeper(kit, run_folder, jobs, event_name):
    """A sweeper of the default job, the cell view of sg13g2_nand3_1 and its event of this name."""
    settings = config.load()
    corner = config.corner(settings)
    library = KitLibrary(kit.liberty(corner.liberty))
    pool = Pool(kit, jobs, None, run_folder)
    sweeper = Sweeper(kit, library, corner, pool, settings["sweep"])
    view = sweeper.cell_view("sg13g2_nand3_1")
    event = next(e for e in events(view.logic) if e.name == event_name)
    return sweeper, view, event


def own_sweep(sweeper, view, event, condition, requests):
    """A Sweep of the event with the (kind, what) requests simulated and filled in by Sweeper.simulate."""
    sweep = Sweep(event, condition, sweeper.baselines(view.logic, event))
    sweeper.simulate(view, [Request(sweep, kind, what) for kind, what in requests])
    assert not sweep.failed
    return sweep


def point_fixture(sweeper, view, event, condition, skews, estimate):
    """The sweep fixture of one skew point, placed by the sweeper's own stimulus."""
    crossings = sweeper.stimulus(skews, condition.slew)
    return sweeper.mis_fixture(view, event, condition, skews, crossings, estimate, None)


def test_sweep_output_time_against_hand_deck(kit, tmp_path):
    # A and B rising, B 30 ps after A, C = 1, 18.6 ps and 1 fF: t_out from A's 50 % crossing
    sweeper, view, event = nand3_sweeper(kit, tmp_path / "run", 1, "Ar_Br_C1")
    condition = Condition(18.6, 1.0)
    estimate = sweeper.estimate(view.logic, sweeper.baselines(view.logic, event), condition, "fall")
    fixture = point_fixture(sweeper, view, event, condition, (30.0,), estimate)
    ours = sweeper.pool.run([fixture], Setting.of(sweeper.corner, view.cells))[0].require()["tout"] * 1e12

    body = """
vdd vdd 0 1.2
vc c 0 1.2
va a 0 pwl(0 0 200p 0 231p 1.2)
vb b 0 pwl(0 0 230p 0 261p 1.2)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 1f
.tran 1p 600p
.meas tran tout trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
"""
    hand = run_deck(kit, tmp_path / "hand", body)["tout"] * 1e12
    assert ours == pytest.approx(hand, abs=0.3)


def test_sweep_point_does_not_depend_on_step(kit, tmp_path):
    # 18.6 ps into 300 fF runs at a 40 ps step; at a 1 ps step t_out must agree, because ramp corners are breakpoints
    sweeper, view, event = nand3_sweeper(kit, tmp_path / "run", 2, "Ar_Br_C1")
    condition = Condition(18.6, 300.0)
    estimate = sweeper.estimate(view.logic, sweeper.baselines(view.logic, event), condition, "fall")
    target = point_fixture(sweeper, view, event, condition, (0.0,), estimate)
    assert target.step_ps == 40.0
    fine = dataclasses.replace(target, step_ps=1.0)
    results = sweeper.pool.run([target, fine], Setting.of(sweeper.corner, view.cells))
    coarse_ps, fine_ps = (result.require()["tout"] * 1e12 for result in results)
    assert coarse_ps == pytest.approx(fine_ps, abs=0.2)


def test_slowest_fixtures_hold_at_their_ladder_step(kit, tmp_path):
    # At 2507.4 ps into 300 fF the falling merges take 40 ps and the hazards 20 ps. Af_Bf_Cf at 18.6 ps into
    # 300 fF fits 40 ps 51 times into its edge, but moved 0.30 ps at 40 ps, so it must stay at 20 ps.
    from ugli.hazard import HazardSweeper, direction, point_on

    merges, view, _ = nand3_sweeper(kit, tmp_path / "run", 2, "Ar_Br_C1")
    named = {event.name: event for event in events(view.logic)}
    slowest = Condition(2507.4, 300.0)
    fixtures = []
    for name, condition, skews, step in (("Ar_Br_C1", slowest, (0.0,), 40.0),
                                         ("Ar_Br_Cr", slowest, (0.0, 0.0), 40.0),
                                         ("Af_Bf_Cf", Condition(18.6, 300.0), (0.0, 0.0), 20.0)):
        event = named[name]
        estimate = merges.estimate(view.logic, merges.baselines(view.logic, event), condition, event.output_edge)
        fixtures.append((point_fixture(merges, view, event, condition, skews, estimate), step))

    # A full pulse of each hazard kind, at the fourth point of a start ray. A runt just past its onset is left
    # out: its crossings lie on the flat bottom of the dip, and they moved 0.35 ps at 20 ps already.
    hazards = HazardSweeper(kit, merges.library, merges.corner, None, config.load()["hazard"])
    for name, position in (("Ar_Bf_C1", 0.0), ("Af_Bf_Cr", 5.0)):
        sweep, = hazards.plan(view, [named[name]], [slowest])
        skews = point_on(direction(sweep.dimension, position), sweep.range_ps * 3 / 8)
        estimate = hazards.estimate(view.logic, sweep.event, slowest)
        fixtures.append((hazards.fixture(view, sweep, skews, estimate), 20.0))

    assert [fixture.step_ps for fixture, _ in fixtures] == [step for _, step in fixtures]
    coarse = [fixture for fixture, _ in fixtures]
    fine = [dataclasses.replace(fixture, step_ps=1.0) for fixture in coarse]
    results = merges.pool.run(coarse + fine, Setting.of(merges.corner, view.cells))
    values = [result.require() for result in results]
    for fixture, ours, reference in zip(coarse, values, values[len(coarse):]):
        if fixture.template == "mis.sp.j2":
            assert ours["tout"] * 1e12 == pytest.approx(reference["tout"] * 1e12, abs=0.2), fixture.label
            continue
        # near its onset the extreme moves about 0.27 mV per ps of skew, so 0.05 mV is 0.2 ps of onset
        sweep, _ = fixture.tag
        assert sweep.levels.kind(reference["extreme"]) == "full"
        assert ours["extreme"] * 1e3 == pytest.approx(reference["extreme"] * 1e3, abs=0.05), fixture.label
        for crossing in ("away", "back"):
            assert ours[crossing] * 1e12 == pytest.approx(reference[crossing] * 1e12, abs=0.2), fixture.label


def test_batched_deck_and_long_lived_worker_agree(kit, tmp_path):
    # 24 skew points of Ar_Br_Cr at 18.6 ps and 300 fF: side by side in one deck, and one analysis each
    sweeper, view, event = nand3_sweeper(kit, tmp_path / "run", 2, "Ar_Br_Cr")
    condition = Condition(18.6, 300.0)
    estimate = sweeper.estimate(view.logic, sweeper.baselines(view.logic, event), condition, "fall")
    skews = [(s1, s2) for s1 in (-300.0, -100.0, 0.0, 100.0, 300.0) for s2 in (-300.0, -100.0, 0.0, 100.0, 300.0)]
    fixtures = [point_fixture(sweeper, view, event, condition, point, estimate) for point in skews if point != (0, 0)]
    assert len(fixtures) == 24
    setting = Setting.of(sweeper.corner, view.cells)
    step = min(fixture.step_ps for fixture in fixtures)
    folder = tmp_path / "batched"
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "batched.sp").write_text(batched_deck(setting, "24 side by side", fixtures, step))
    log = subprocess.run(["ngspice", "-b", "batched.sp"], cwd=folder, env=kit.environment(), capture_output=True,
                         text=True, timeout=600)
    batched = measure.parse(log.stdout + log.stderr).values
    worker = [result.require()["tout"] for result in sweeper.pool.run(fixtures, setting)]
    for index, value in enumerate(worker):
        assert value * 1e12 == pytest.approx(batched[f"f{index}_tout"] * 1e12, abs=0.05)


def test_sweep_fast_error_against_hand_decks(kit, tmp_path):
    # Af_Bf_C1 at 18.6 ps and 1 fF, B falling 30 ps before A: t_out from A's 50 % crossing, and
    # F = t_out - min(d_A, -30 + d_B) with the SIS delays at the side states Sweeper.baselines picks
    sweeper, view, event = nand3_sweeper(kit, tmp_path / "run", 2, "Af_Bf_C1")
    sweep = own_sweep(sweeper, view, event, Condition(18.6, 1.0), [("sis", 0), ("sis", 1), ("mis", (-30.0,))])
    assert [(b.pin, b.side, b.in_edge) for b in sweep.baselines] == [("A", {"B": 1, "C": 1}, "fall"),
                                                                       ("B", {"A": 1, "C": 1}, "fall")]
    sweep.range_ps = 200.0
    row = next(row for row in sweep.errors("own") if row["skews"] == (-30.0,))

    mis = """
vdd vdd 0 1.2
vc c 0 1.2
va a 0 pwl(0 1.2 200p 1.2 231p 0)
vb b 0 pwl(0 1.2 170p 1.2 201p 0)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 1f
.tran 1p 600p
.meas tran tout trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
"""
    # A at 215.5 ps and B at 185.5 ps, each a 31 ps ramp from 1.2 V to 0
    t_out = run_deck(kit, tmp_path / "mis", mis)["tout"] * 1e12
    # A alone falling, B = C = 1; B alone falling, A = C = 1
    d_a = hand_sis_delay(kit, tmp_path / "sis_a", "a", rising=False)
    d_b = hand_sis_delay(kit, tmp_path / "sis_b", "b", rising=False)
    # t_out about 1.0 ps, d_A 24.8 ps, d_B 29.0 ps: B decides the early composition (-1.0 ps), F about 2.1 ps
    fast = t_out - min(0.0 + d_a, -30.0 + d_b)
    assert row["t_out"] == pytest.approx(t_out, abs=0.3)
    assert row["fast"] == pytest.approx(fast, abs=0.3)


def test_triple_skew_order_against_hand_decks(kit, tmp_path):
    # Ar_Br_Cr at 18.6 ps and 1 fF: (s_B, s_C) = (20, 40) leaves C last, (40, 20) leaves B last
    sweeper, view, event = nand3_sweeper(kit, tmp_path / "run", 2, "Ar_Br_Cr")
    sweep = own_sweep(sweeper, view, event, Condition(18.6, 1.0), [("mis", (20.0, 40.0)), ("mis", (40.0, 20.0))])
    ours = {skews: sweep.points[skews][0] for skews in ((20.0, 40.0), (40.0, 20.0))}

    body = """
vdd vdd 0 1.2
va a 0 pwl(0 0 200p 0 231p 1.2)
vb b 0 pwl(0 0 {b}p 0 {b_end}p 1.2)
vc c 0 pwl(0 0 {c}p 0 {c_end}p 1.2)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 1f
.tran 1p 600p
.meas tran tout trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
"""
    # A at 215.5 ps, B at 235.5 ps, C at 255.5 ps (31 ps ramps from 0 to 1.2 V)
    c_last = run_deck(kit, tmp_path / "c_last", body.format(b=220, b_end=251, c=240, c_end=271))["tout"] * 1e12
    # A at 215.5 ps, B at 255.5 ps, C at 235.5 ps
    b_last = run_deck(kit, tmp_path / "b_last", body.format(b=240, b_end=271, c=220, c_end=251))["tout"] * 1e12
    # the orders differ by about 3.6 ps (95.3 against 91.6 ps), twelve times the tolerance, so swapped skews miss
    assert abs(c_last - b_last) > 3 * 0.3
    assert ours[(20.0, 40.0)] == pytest.approx(c_last, abs=0.3)
    assert ours[(40.0, 20.0)] == pytest.approx(b_last, abs=0.3)


def test_sweep_baseline_against_written_liberty(kit, tmp_path):
    # own SIS delay of A rising with B = C = 1 (mis.sp.j2) against cell_fall of A (sis_edge.sp.j2), 329.4 ps, 64.8 fF
    sweeper, view, event = nand3_sweeper(kit, tmp_path / "run", 1, "Ar_Br_C1")
    sweep = own_sweep(sweeper, view, event, Condition(329.4, 64.8), [("sis", 0)])
    baseline = sweep.baselines[0]
    assert (baseline.pin, baseline.side, baseline.in_edge) == ("A", {"B": 1, "C": 1}, "rise")
    written = lib_value(LIBERTY.read_text(), "A", "cell_fall", 329.4, 64.8)
    # 536.34 ps against 536.37 ps written: the two decks agree to 0.04 ps
    assert baseline.own_delay == pytest.approx(written, abs=max(0.5, 0.005 * written))


def test_end_offsets_against_hand_decks(kit, tmp_path):
    # Ar_Br_C1 at 18.6 ps and 1 fF, R = 120 ps: at +R B controls, at -R A does
    span = 120.0
    sweeper, view, event = nand3_sweeper(kit, tmp_path / "run", 2, "Ar_Br_C1")
    sweep = own_sweep(sweeper, view, event, Condition(18.6, 1.0),
                      [("sis", 0), ("sis", 1), ("mis", (span,)), ("mis", (-span,))])
    ours = {sign: end_error(view.logic, sweep, (sign * span,)) for sign in (1, -1)}

    mis = """
vdd vdd 0 1.2
vc c 0 1.2
va a 0 pwl(0 0 {a}p 0 {a_end}p 1.2)
vb b 0 pwl(0 0 {b}p 0 {b_end}p 1.2)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 1f
.tran 1p 800p
.meas tran tout trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
"""
    # A at 215.5 ps, B 120 ps later at 335.5 ps (31 ps ramps from 0 to 1.2 V)
    late_b = run_deck(kit, tmp_path / "late_b", mis.format(a=200, a_end=231, b=320, b_end=351))["tout"] * 1e12
    # B at 215.5 ps, A 120 ps later at 335.5 ps
    late_a = run_deck(kit, tmp_path / "late_a", mis.format(a=320, a_end=351, b=200, b_end=231))["tout"] * 1e12
    # A alone rising, B = C = 1; B alone rising, A = C = 1
    d_a = hand_sis_delay(kit, tmp_path / "sis_a", "a", rising=True)
    d_b = hand_sis_delay(kit, tmp_path / "sis_b", "b", rising=True)
    # about -2.8 ps at +R (B 120 ps after A is still faster than B alone from rest) and 0.0 ps at -R
    assert ours[1] == pytest.approx(late_b - (span + d_b), abs=0.3)
    assert ours[-1] == pytest.approx(late_a - (0.0 + d_a), abs=0.3)


# hazards

def nand3_hazards(kit, run_folder, jobs):
    from ugli.hazard import HazardSweeper

    settings = config.load()
    corner = config.corner(settings)
    library = KitLibrary(kit.liberty(corner.liberty))
    sweeper = HazardSweeper(kit, library, corner, Pool(kit, jobs, None, run_folder), settings["hazard"])
    view = sweeper.cell_view("sg13g2_nand3_1")
    event = next(e for e in events(view.logic) if e.name == "Ar_Bf_C1")
    return sweeper, view, event


def hand_dip(kit, folder: Path, skew_ps: float) -> dict[str, float]:
    """A rising (50 % at 215.5 ps) and B falling skew_ps later, both 31 ps ramps (18.6 ps slew), C = 1, 1 fF."""
    fall_start = 200.0 + skew_ps
    body = f"""
vdd vdd 0 1.2
vc c 0 1.2
va a 0 pwl(0 0 200p 0 231p 1.2)
vb b 0 pwl(0 1.2 {fall_start:.4f}p 1.2 {fall_start + 31:.4f}p 0)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 1f
.tran 0.5p 800p
.meas tran lowest min v(y)
.meas tran down when v(y)=0.6 fall=1
.meas tran up when v(y)=0.6 rise=1
"""
    return run_deck(kit, folder, body)


def test_hazard_point_against_hand_deck(kit, tmp_path):
    # at s = +50 ps the dip of Y passes 0.6 V but not 0.24 V: a runt
    from ugli.hazard import pulse

    sweeper, view, event = nand3_hazards(kit, tmp_path / "run", 1)
    sweep, = sweeper.plan(view, [event], [Condition(18.6, 1.0)])
    fixture = sweeper.fixture(view, sweep, (50.0,), sweeper.estimate(view.logic, event, sweep.condition))
    ours = pulse(sweep.levels, sweeper.pool.run([fixture], Setting.of(sweeper.corner, view.cells))[0].require())
    hand = hand_dip(kit, tmp_path / "hand", 50.0)
    assert ours.kind == "runt" and 0.24 < hand["lowest"] < 0.6
    assert ours.extreme == pytest.approx(hand["lowest"], abs=0.005)
    assert ours.width == pytest.approx((hand["up"] - hand["down"]) * 1e12, abs=0.5)


def test_hazard_runt_onset_against_hand_decks(kit, tmp_path):
    # the sweep's runt onset of A rising, B falling at 18.6 ps and 1 fF, bisected again with hand decks to 0.25 ps
    from ugli.hazard import least, search

    sweeper, view, event = nand3_hazards(kit, tmp_path / "run", 2)
    sweep, = sweeper.plan(view, [event], [Condition(18.6, 1.0)])
    search([sweep], sweeper.settings, lambda requests: sweeper.simulate(view, requests))
    assert not sweep.failed
    onset = least([sweep.onset(ray, "runt", 1.0) for ray in sweep.searched(0, "runt")])
    assert least([sweep.onset(ray, "runt", 1.0) for ray in sweep.searched(1, "runt")]) is None
    low, high = onset.at - 2.0, onset.at + 2.0
    assert hand_dip(kit, tmp_path / "low", low)["lowest"] > 0.6
    assert hand_dip(kit, tmp_path / "high", high)["lowest"] < 0.6
    for index in range(4):
        middle = (low + high) / 2
        if hand_dip(kit, tmp_path / f"step{index}", middle)["lowest"] < 0.6:
            high = middle
        else:
            low = middle
    assert onset.at == pytest.approx((low + high) / 2, abs=2.0)
    assert 30.0 < onset.at < 50.0


def test_hazard_onset_does_not_depend_on_step(kit, tmp_path):
    # where the extreme crosses 0.6 V between s = 38 and 41 ps: at the sweep's 1 ps step and at 0.25 ps
    import dataclasses as fields

    sweeper, view, event = nand3_hazards(kit, tmp_path / "run", 2)
    sweep, = sweeper.plan(view, [event], [Condition(18.6, 1.0)])
    estimate = sweeper.estimate(view.logic, event, sweep.condition)
    skews = [(38.0,), (41.0,)]
    coarse = [sweeper.fixture(view, sweep, point, estimate) for point in skews]
    assert coarse[0].step_ps == 1.0
    fine = [fields.replace(fixture, step_ps=0.25) for fixture in coarse]
    results = sweeper.pool.run(coarse + fine, Setting.of(sweeper.corner, view.cells))
    lowest = [result.require()["extreme"] for result in results]

    def crossing(first, second):
        assert first > 0.6 > second
        return 38.0 + 3.0 * (first - 0.6) / (first - second)

    assert crossing(*lowest[:2]) == pytest.approx(crossing(*lowest[2:]), abs=0.25)


@pytest.mark.parametrize("a2, hand_dip, hand_first, count", [(25, 0.605, 244.29, 1), (30, 0.449, 28.86, 3)])
def test_reconvergent_points_against_hand_decks(kit, tmp_path, a2, hand_dip, hand_first, count):
    # sg13g2_o21ai_1 A1r_A2f_B1r at 18.6 ps and 1 fF: B1 rising at 0, A2 falling at 25 or 30 ps, A1 rising at
    # 200 ps. At 25 ps the dip of Y stops short of 0.6 V and Y falls once, after A1; at 30 ps it falls with the
    # dip, comes back and falls again.
    from ugli import reconvergent

    settings = config.load()
    corner = config.corner(settings)
    library = KitLibrary(kit.liberty(corner.liberty))
    skews = (a2 - 200.0, -200.0)
    with Pool(kit, 1, None, tmp_path / "run") as pool:
        sweeper = Sweeper(kit, library, corner, pool, settings["sweep"])
        view = sweeper.cell_view("sg13g2_o21ai_1")
        event = next(e for e in events(view.logic) if e.name == "A1r_A2f_B1r")
        condition = Condition(18.6, 1.0)
        estimate = sweeper.estimate(view.logic, reconvergent.baselines(view.logic, event), condition, "fall")
        ours = reconvergent.measure(sweeper, view, event, condition, [skews], estimate)[skews]

    body = f"""
vdd vdd 0 1.2
vb1 b1 0 pwl(0 0 284.5p 0 315.5p 1.2)
va2 a2 0 pwl(0 1.2 {284.5 + a2}p 1.2 {315.5 + a2}p 0)
va1 a1 0 pwl(0 0 484.5p 0 515.5p 1.2)
x1 y a1 a2 b1 vdd 0 sg13g2_o21ai_1
cl y 0 1f
.tran 1p 900p
.meas tran first trig v(b1) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran last trig v(b1) val=0.6 rise=1 targ v(y) val=0.6 fall=last
.meas tran dip min v(y) from=0 to=500p
.meas tran cross3 when v(y)=0.6 cross=3
"""
    # B1 at 300 ps, A2 at 325 or 330 ps, A1 at 500 ps (31 ps ramps)
    hand = run_deck(kit, tmp_path / "hand", body, "sg13g2_o21ai_1")
    assert hand["dip"] == pytest.approx(hand_dip, abs=0.002)
    assert hand["first"] * 1e12 == pytest.approx(hand_first, abs=0.05)
    assert ("cross3" in hand) == (count == 3)

    # ours are from A1's crossing, 200 ps after B1's
    assert ours.count == count
    assert ours.region == (reconvergent.THREE if count == 3 else reconvergent.LATE)
    assert ours.pulse.extreme == pytest.approx(hand["dip"], abs=0.002)
    assert ours.first + 200.0 == pytest.approx(hand["first"] * 1e12, abs=0.3)
    assert ours.last + 200.0 == pytest.approx(hand["last"] * 1e12, abs=0.3)
