"""Tests of benches/unseen.py, the unseen-point bench."""

import copy
import hashlib
import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "unseen.py"
CASE = ROOT / "tests" / "cases" / "unseen" / "predictions.json"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT = PDK_ROOT / "ihp-sg13g2"
NAND3 = "!((A&B)&C)"


def load_bench():
    spec = importlib.util.spec_from_file_location("unseen_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def case() -> dict:
    return json.loads(CASE.read_text())


def one_event(points: list[tuple[list[float], str, float]], slew=18.6, load=1.0) -> dict:
    data = case()
    data["sweeps"] = [{"event": "Ar_Br_Cr", "pins": ["A", "B", "C"], "edges": ["rise"] * 3, "side": {},
                       "output_edge": "fall", "slew_ps": slew, "load_ff": load, "range_ps": 200.0,
                       "points": [{"skews_ps": skews, "t_out_ps": t_out, "controlling": pin}
                                  for skews, pin, t_out in points]}]
    return data


def make_signoff_files(tmp_path: Path) -> dict[str, str]:
    """Our own header and netlist, in the place of signoff's."""
    header = tmp_path / "header.spice"
    header.write_text(f"* typ_1p20V_25C\n.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      ".temp 25\n.param vdd=1.2\n")
    kit_spice = (KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    subckt = re.search(r"^\.subckt sg13g2_nand3_1 .*?^\.ends", kit_spice, re.M | re.S).group(0)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subckt + "\n")
    work = tmp_path / "signoff"
    work.mkdir()
    return {"SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_TEMP": "25",
            "PDK_ROOT": str(PDK_ROOT)}


@pytest.fixture
def signoff_files(tmp_path) -> dict[str, str]:
    return make_signoff_files(tmp_path)


# bound

@pytest.mark.parametrize("shift, error, fails", [
    (10.0, 2.01, True), (10.0, 1.99, False),
    (100.0, 5.1, True), (100.0, 4.9, False),
    (-100.0, 5.1, True), (-100.0, 4.9, False),
])
def test_bound_just_past_each_side(shift, error, fails):
    t_c, d_c = 40.0, 58.9
    simulated = t_c + d_c + shift
    result = bench.figures(simulated - error, simulated, t_c, d_c)
    assert result["shift_ps"] == pytest.approx(shift)
    assert result["error_ps"] == pytest.approx(error)
    assert (result["ratio"] > 1) == fails


# controlling pin

def controlling(pins, edges, skews, side=None) -> str:
    tree = bench.parse_function(NAND3)
    order = bench.arrival_order(bench.arrivals(skews))
    return bench.controlling_pin(tree, pins, edges, side or {}, order)


def test_controlling_pin_of_a_pair_in_both_orders():
    # falling output: the last arrival
    assert controlling(["A", "B"], ["rise", "rise"], [10.0], {"C": 1}) == "B"
    assert controlling(["A", "B"], ["rise", "rise"], [-10.0], {"C": 1}) == "A"
    # rising output: the first arrival
    assert controlling(["A", "B"], ["fall", "fall"], [10.0], {"C": 1}) == "A"
    assert controlling(["A", "B"], ["fall", "fall"], [-10.0], {"C": 1}) == "B"


def test_controlling_pin_of_a_triple():
    assert controlling(["A", "B", "C"], ["rise"] * 3, [20.0, 40.0]) == "C"
    assert controlling(["A", "B", "C"], ["rise"] * 3, [40.0, 20.0]) == "B"
    assert controlling(["A", "B", "C"], ["rise"] * 3, [-30.0, -10.0]) == "A"
    assert controlling(["A", "B", "C"], ["fall"] * 3, [20.0, -5.0]) == "C"
    assert controlling(["A", "B", "C"], ["fall"] * 3, [-20.0, 5.0]) == "B"


def test_liberty_operators():
    tree = bench.parse_function("A'+B*!C^D")
    # ^ binds tighter than * in Liberty: A' + (B * ((!C) ^ D))
    assert bench.evaluate(tree, {"A": 1, "B": 1, "C": 1, "D": 1}) == 1
    assert bench.evaluate(tree, {"A": 1, "B": 1, "C": 0, "D": 1}) == 0
    assert bench.evaluate(bench.parse_function("!(A|B)&C"), {"A": 0, "B": 0, "C": 1}) == 1


# worst ratio

@pytest.mark.parametrize("ratios", [[0.31, 0.87], [0.87, 0.31]])
def test_worst_ratio_in_either_order(ratios, signoff_files, tmp_path, monkeypatch, capsys):
    predictions = tmp_path / "predictions.json"
    predictions.write_text(json.dumps(one_event([([20.0, 40.0], "C", 95.0), ([40.0, 20.0], "B", 92.0)])) + "\n")

    def simulated(runner, setup, points, jobs):
        return [{"t_sim_ps": 95.0, "t_c_ps": 40.0, "d_c_ps": 58.9, "shift_ps": -3.9, "error_ps": 0.0,
                 "bound_ps": 2.0, "ratio": ratio} for ratio in ratios]

    for name, value in signoff_files.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "simulate_all", simulated)
    assert bench.main(["--jobs", "1", str(predictions)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["unseen_worst_ratio"]) == 0.87
    assert float(printed["unseen_worst_ratio_sg13g2_nand3_1_Ar_Br_Cr"]) == 0.87
    assert printed["unseen_points"] == "2"
    record = json.loads((tmp_path / "unseen.json").read_text())
    assert record["sha256"] == hashlib.sha256(predictions.read_bytes()).hexdigest()
    assert [point["ratio"] for point in record["points"]] == ratios


def test_crossing_off_its_placement_fails(signoff_files):
    class Runner:
        def run(self, name, label, deck, wanted):
            # B 30 ps after A where the point puts it 20 ps after
            return {"t_a": 100e-12, "t_b": 130e-12, "t_c": 140e-12, "t_out": 200e-12, "v_start": 1.2}

    data = one_event([([20.0, 40.0], "C", 95.0)])
    data["tree"] = bench.parse_function(data["function"])
    data["thresholds"] = bench.read_thresholds(data["liberty"])
    point = bench.collect_points([data])[0]
    setup = bench.Setup(signoff_files["SIGNOFF_HEADER"], signoff_files["SIGNOFF_NETLIST"], 1.2, "sg13g2_nand3_1",
                        ("Y", "A", "B", "C", "VDD", "VSS"))
    with pytest.raises(bench.BenchError, match="B crosses at 30.000 ps, placed at 20.000 ps"):
        bench.simulate_point(Runner(), setup, point, "point0")


# refused inputs

def run_bench(arguments, signoff_files, tmp_path, ngspice_script="touch \"$MARKER\"\nexit 1\n"):
    """The bench as signoff starts it, with an ngspice on PATH that leaves a marker."""
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_script)
    fake.chmod(0o755)
    marker = tmp_path / "ngspice_ran"
    env = dict(os.environ, **signoff_files, MARKER=str(marker), PATH=f"{tools}:{os.environ['PATH']}")
    completed = subprocess.run([sys.executable, str(BENCH), "--jobs", "1", *arguments], cwd=tmp_path, env=env,
                               capture_output=True, text=True, timeout=120)
    return completed, marker.exists()


def write(tmp_path, content) -> Path:
    path = tmp_path / "predictions.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def without(data: dict, *keys) -> dict:
    data = copy.deepcopy(data)
    record = data
    for key in keys[:-1]:
        record = record[key]
    del record[keys[-1]]
    return data


def garbled_controlling() -> dict:
    data = case()
    data["sweeps"][0]["points"][0]["controlling"] = "B"
    return data


def wrong_type() -> dict:
    data = case()
    data["sweeps"][1]["points"][0]["skews_ps"] = ["30", "-20"]
    return data


@pytest.mark.parametrize("content, message", [
    ("", "not JSON"),
    ("{\"format\": 1, \"sweeps\": [", "not JSON"),
    (without(case(), "sweeps", 0, "points", 1, "t_out_ps"), "'t_out_ps' is missing"),
    (without(case(), "liberty"), "'liberty' is missing"),
    (wrong_type(), "skews_ps must hold 2 numbers"),
    (garbled_controlling(), "controlling is B, but C moves the output"),
])
def test_refused_before_any_simulation(content, message, signoff_files, tmp_path):
    path = write(tmp_path, content)
    completed, simulated = run_bench([str(path)], signoff_files, tmp_path)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert not simulated
    assert not (tmp_path / "unseen.json").exists()


def test_missing_file_refused(signoff_files, tmp_path):
    completed, simulated = run_bench([str(tmp_path / "nowhere" / "predictions.json")], signoff_files, tmp_path)
    assert completed.returncode != 0
    assert "cannot read it" in completed.stderr
    assert not simulated


def test_nothing_under_build_mis_refused(signoff_files, tmp_path):
    completed, simulated = run_bench([], signoff_files, tmp_path)
    assert completed.returncode != 0
    assert "no predictions.json under build/mis" in completed.stderr
    assert not simulated


def test_tie_allows_either_controlling_pin(signoff_files, tmp_path):
    data = one_event([([40.0, 40.0], "B", 95.0)])
    path = write(tmp_path, data)
    # a tie passes the reading and goes on to ngspice, which the stand-in refuses
    completed, simulated = run_bench([str(path)], signoff_files, tmp_path)
    assert simulated
    assert "controlling is" not in completed.stderr


def test_vdd_of_another_corner_refused(signoff_files, tmp_path):
    path = write(tmp_path, dict(case(), vdd=1.08))
    completed, simulated = run_bench([str(path)], signoff_files, tmp_path)
    assert completed.returncode != 0
    assert "vdd 1.08" in completed.stderr
    assert not simulated


# ngspice failures

@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "ngspice exit 1"),
    ("echo 't_a = 1e-10'\necho 'Error: measure  t_out  when(WHEN) : out of interval'\n", "out of interval"),
    ("echo 't_a = 1e-10'\n", "no value for"),
])
def test_failed_run_names_its_point(script, message, signoff_files, tmp_path):
    path = write(tmp_path, one_event([([20.0, 40.0], "C", 95.0)]))
    completed, _ = run_bench([str(path)], signoff_files, tmp_path, ngspice_script=script)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert "sg13g2_nand3_1 Ar_Br_Cr 18.6ps 1fF #0" in completed.stderr
    assert "unseen_worst_ratio" not in completed.stdout
    assert not (tmp_path / "unseen.json").exists()


# one point in ngspice

def own_deck(folder: Path, files: dict, name: str, sources: str, moving: str) -> dict[str, float]:
    """A deck of our own: the three inputs, 1 fF on Y, crossings at 0.6 V."""
    measures = "".join(f".meas tran t{pin} when v({pin})=0.6 rise=1\n" for pin in moving)
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(
        f"* own deck {name}\n.include {files['SIGNOFF_HEADER']}\n.include {files['SIGNOFF_NETLIST']}\n"
        f"vdd vdd 0 1.2\n{sources}\nx1 y a b c vdd 0 sg13g2_nand3_1\ncy y 0 1f\n"
        f".tran 0.05p 600p 0 0.05p\n{measures}.meas tran ty when v(y)=0.6 fall=1\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    log = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=300)
    assert log.returncode == 0, log.stderr[-500:]
    found = {match.group(1): float(match.group(2)) * 1e12
             for match in re.finditer(r"^(t[abcy])\s+=\s+(\S+)", log.stdout, re.M)}
    assert {f"t{pin}" for pin in moving + "y"} <= set(found), log.stdout[-1500:]
    return found


def ramp(pin: str, crossing_ps: float) -> str:
    # 18.6 ps from 20 to 80 % is a 31 ps ramp, half of it before the crossing
    return f"v{pin} {pin} 0 pwl(0 0 {crossing_ps - 15.5}p 0 {crossing_ps + 15.5}p 1.2)"


@pytest.fixture(scope="module")
def real_point(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("unseen_real")
    files = make_signoff_files(tmp_path)
    path = write(tmp_path, one_event([([20.0, 40.0], "C", 96.0), ([40.0, 20.0], "B", 90.0)]))
    env = dict(os.environ, **files)
    completed = subprocess.run([sys.executable, str(BENCH), "--jobs", "2", str(path)], cwd=ROOT, env=env,
                               capture_output=True, text=True, timeout=600)
    assert completed.returncode == 0, completed.stderr
    rows = {}
    for line in completed.stdout.splitlines():
        if line.startswith("sg13g2_nand3_1 Ar_Br_Cr"):
            fields = line.split()
            rows[fields[5]] = dict(zip(
                ("pin", "predicted", "simulated", "t_c", "d_c", "shift", "error", "bound", "ratio"),
                [fields[6], *map(float, fields[7:])]))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.M))

    own = tmp_path / "own"
    mis = own_deck(own, files, "mis", "\n".join([ramp("a", 100), ramp("b", 120), ramp("c", 140)]), "abc")
    swapped = own_deck(own, files, "swapped", "\n".join([ramp("a", 100), ramp("b", 140), ramp("c", 120)]), "abc")
    alone_c = own_deck(own, files, "alone_c", "\n".join(["va a 0 1.2", "vb b 0 1.2", ramp("c", 100)]), "c")
    alone_b = own_deck(own, files, "alone_b", "\n".join(["va a 0 1.2", ramp("b", 100), "vc c 0 1.2"]), "b")
    return {"rows": rows, "figures": figures, "record": json.loads((tmp_path / "unseen.json").read_text()),
            "sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
            "t_out": mis["ty"] - mis["ta"], "t_out_swapped": swapped["ty"] - swapped["ta"],
            "d_c": alone_c["ty"] - alone_c["tc"],
            "d_b": alone_b["ty"] - alone_b["tb"]}


def test_real_point_controlling_pin_and_delay(real_point):
    row = real_point["rows"]["20.000,40.000"]
    assert row["pin"] == "C"
    assert row["t_c"] == pytest.approx(40.0, abs=0.05)
    # C's own delay differs from B's by several ps, so a swapped pin misses this
    assert abs(real_point["d_c"] - real_point["d_b"]) > 2.0
    assert row["d_c"] == pytest.approx(real_point["d_c"], abs=0.2)
    assert row["simulated"] == pytest.approx(real_point["t_out"], abs=0.2)
    assert row["shift"] == pytest.approx(real_point["t_out"] - (40.0 + real_point["d_c"]), abs=0.3)

    swapped = real_point["rows"]["40.000,20.000"]
    assert swapped["pin"] == "B"
    assert swapped["t_c"] == pytest.approx(40.0, abs=0.05)
    assert swapped["d_c"] == pytest.approx(real_point["d_b"], abs=0.2)
    assert swapped["simulated"] == pytest.approx(real_point["t_out_swapped"], abs=0.2)


def test_real_point_figures_from_the_printed_numbers(real_point):
    for row in real_point["rows"].values():
        assert row["shift"] == pytest.approx(row["simulated"] - (row["t_c"] + row["d_c"]), abs=0.003)
        assert row["error"] == pytest.approx(abs(row["predicted"] - row["simulated"]), abs=0.002)
        assert row["bound"] == pytest.approx(max(0.05 * abs(row["shift"]), 2.0), abs=0.002)
        assert row["ratio"] == pytest.approx(row["error"] / row["bound"], abs=0.002)
    worst = max(row["ratio"] for row in real_point["rows"].values())
    assert float(real_point["figures"]["unseen_worst_ratio"]) == pytest.approx(worst, abs=1e-4)
    assert real_point["figures"]["unseen_points"] == "2"


def test_real_point_record(real_point):
    record = real_point["record"]
    assert record["sha256"] == real_point["sha256"]
    assert [point["controlling"] for point in record["points"]] == ["C", "B"]
    rows = real_point["rows"]
    for point, row in zip(record["points"], (rows["20.000,40.000"], rows["40.000,20.000"])):
        assert point["ratio"] == pytest.approx(row["ratio"], abs=1e-4)
        assert point["d_c_ps"] == pytest.approx(row["d_c"], abs=1e-3)
