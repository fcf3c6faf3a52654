"""Figures that signoff does not simulate tightly, against hand-written decks.

These decks share no template or stimulus code with UGLI, so a factor of 2,
a swapped edge or a reversed skew in the product shows as a miss.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from ugli import config
from ugli.kit import open_kit
from ugli.liberty_read import KitLibrary
from ugli.logic import CellLogic, events
from ugli.mis import Condition, Sweep, Sweeper
from ugli.pool import Deck, Pool

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "liberty" / "ugli_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit():
    return open_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def ours():
    return KitLibrary(LIBERTY)


def run_deck(kit, folder: Path, body: str) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    _, netlist = kit.subckt("sg13g2_nand3_1")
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


def test_pin_capacitance_of_written_liberty(kit, ours, tmp_path):
    # charge drawn by pin A over a rising ramp at 329.4 ps, 64.8 fF, B = C = 1
    body = """
vdd vdd 0 1.2
vb b 0 1.2
vc c 0 1.2
va a 0 pwl(0 0 20p 0 569p 1.2)
x1 y a b c vdd 0 sg13g2_nand3_1
cl y 0 64.8f
.tran 5p 3000p
.meas tran qa integ i(va) from=20p to=2900p
"""
    hand = run_deck(kit, tmp_path, body)
    expected_ff = abs(hand["qa"]) / 1.2 * 1e15
    text = LIBERTY.read_text()
    written = float(re.search(r"pin \(A\) \{.*?rise_capacitance : ([\d.e+-]+);", text, re.S).group(1)) * 1000.0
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
    power = re.search(r'internal_power \(\) \{\s*related_pin : "A";.*?rise_power .*?values \(\s*\\\s*"([^"]*)"',
                      text, re.S).group(1)
    written = float(power.split(",")[0]) * 1000.0
    assert written == pytest.approx(expected_fj, rel=0.03)


def nand3_sweeper(kit, run_folder, jobs):
    """A sweeper of sg13g2_nand3_1 event Ar_Br_C1, set up as sweep_cell does."""
    settings = config.load()
    corner = config.corner(settings)
    library = KitLibrary(kit.liberty(corner.liberty))
    pool = Pool(kit, jobs, None, run_folder)
    sweeper = Sweeper(kit, library, corner, pool, settings["sweep"])
    ports, netlist = kit.subckt("sg13g2_nand3_1")
    logic = CellLogic.from_liberty("sg13g2_nand3_1", "Y", "!(A*B*C)", ports)
    sweeper.cells, sweeper.ports, sweeper.logic = {"sg13g2_nand3_1": netlist}, ports, logic
    event = next(e for e in events(logic) if e.name == "Ar_Br_C1")
    return sweeper, event


def test_sweep_output_time_against_hand_deck(kit, tmp_path):
    # A and B rising, B 30 ps after A, C = 1, 18.6 ps and 1 fF: t_out from A's 50 % crossing
    sweeper, event = nand3_sweeper(kit, tmp_path / "run", 1)
    condition = Condition(18.6, 1.0)
    sweep = Sweep(event, condition, sweeper.baselines(sweeper.logic, event))
    estimate = sweeper.estimate(sweeper.logic, sweep.baselines, condition, "fall")
    fixture = sweeper.mis_fixture(event, condition, (30.0,), estimate, None)
    deck = Deck("sweep point", sweeper.corner, sweeper.cells, [fixture], fixture.params["step_ps"])
    ours = sweeper.pool.run([deck])[0].require()[0]["tout"] * 1e12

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


def test_sweep_point_does_not_depend_on_step_or_deck(kit, tmp_path):
    # 18.6 ps into 300 fF runs at a 20 ps step; alone, beside 38 other skews and at a 1 ps step, t_out must agree
    sweeper, event = nand3_sweeper(kit, tmp_path / "run", 2)
    corner, pool = sweeper.corner, sweeper.pool
    condition = Condition(18.6, 300.0)
    estimate = sweeper.estimate(sweeper.logic, sweeper.baselines(sweeper.logic, event), condition, "fall")
    target = sweeper.mis_fixture(event, condition, (0.0,), estimate, None)
    others = [sweeper.mis_fixture(event, condition, (float(skew),), estimate, None) for skew in range(-900, 900, 47)]
    assert target.params["step_ps"] == 20.0
    results = pool.run([Deck("alone", corner, sweeper.cells, [target], 20.0),
                        Deck("crowded", corner, sweeper.cells, [target] + others, 20.0),
                        Deck("fine", corner, sweeper.cells, [target], 1.0)])
    alone, crowded, fine = (result.require()[0]["tout"] * 1e12 for result in results)
    assert alone == pytest.approx(fine, abs=0.2)
    assert crowded == pytest.approx(fine, abs=0.2)
