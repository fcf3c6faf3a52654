"""Tests of benches/unseen.py, the unseen-point bench."""

import copy
import hashlib
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "unseen.py"
CASE = ROOT / "tests" / "cases" / "unseen" / "predictions.json"
KIT_CASE = ROOT / "tests" / "cases" / "unseen" / "kit_anchor.lib"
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


# Ar_Br_Cr/18.6ps_1fF/c0 of a real sweep (ugli sweep at f0e6481), with the sweep's own t_out
CONTROL = ([-10.96541, -15.7839], "A", 50.79342)


def sweep(points, controls=(CONTROL,), extremes=(), event="Ar_Br_Cr", edges=("rise",) * 3, output_edge="fall",
          slew=18.6, load=1.0, left_out=None) -> dict:
    prefix = f"{event}/{slew:g}ps_{load:g}fF"

    def records(tag, rows):
        return [{"id": f"{prefix}/{tag}{index}", "skews_ps": skews, "arrivals_ps": [0.0, *skews],
                 "t_out_ps": t_out, "controlling": pin} for index, (skews, pin, t_out) in enumerate(rows)]

    return {"event": event, "pins": ["A", "B", "C"], "edges": list(edges), "side": {}, "output_edge": output_edge,
            "slew_ps": slew, "load_ff": load, "range_ps": 200.0, "status": "measured", "left_out": left_out,
            "expected_points": len(points), "points": records("u", points), "controls": records("c", controls),
            "extremes": records("x", extremes)}


def one_event(points: list[tuple[list[float], str, float]], **arguments) -> dict:
    data = case()
    data["sweeps"] = [sweep(points, **arguments)]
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


# figures

# near the kit's own cell_fall and cell_rise at 18.6 ps and 1 fF, so the kit anchor passes
D_C = {"Ar_Br_Cr": 57.0, "Af_Bf_Cf": 30.0}


def fake_simulation(monkeypatch, errors=None, d_c=None):
    """simulate_all in the bench's place: each point's t_out is its prediction plus its error in errors.

    t_c is placed so that the shift equals that error, so the bound stays at 2 ps and
    the ratio is half the error.
    """
    def simulate_all(runner, setup, points, jobs):
        results = []
        for point in points:
            delay = d_c if d_c is not None else D_C[point.event]
            simulated = point.predicted_ps + (errors or {}).get(point.id, 0.0)
            t_c = point.predicted_ps - delay
            results.append({"t_sim_ps": simulated, "t_c_ps": t_c, "d_c_ps": delay,
                            **bench.figures(point.predicted_ps, simulated, t_c, delay)})
        return results

    monkeypatch.setattr(bench, "simulate_all", simulate_all)


def run_main(data, signoff_files, tmp_path, monkeypatch, capsys) -> tuple[int, dict, str]:
    path = write(tmp_path, data)
    for name, value in signoff_files.items():
        monkeypatch.setenv(name, value)
    code = bench.main(["--jobs", "1", str(path)])
    captured = capsys.readouterr()
    return code, dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)), captured.err


def spec_max(figure: str) -> float:
    rows = tomllib.loads((ROOT / "signoff" / "ugli.toml").read_text())["spec"]
    found = {row["max"] for row in rows if row["figure"].split(".")[0].startswith("unseen_")
             and row["figure"].split(".")[1] == figure}
    # every cell's bench holds its rows to the same bar
    assert len(found) == 1, found
    return found.pop()


@pytest.mark.parametrize("ratios", [[0.31, 0.87], [0.87, 0.31]])
def test_worst_ratio_in_either_order(ratios, signoff_files, tmp_path, monkeypatch, capsys):
    data = one_event([([20.0, 40.0], "C", 95.0), ([40.0, 20.0], "B", 92.0)])
    fake_simulation(monkeypatch, {f"Ar_Br_Cr/18.6ps_1fF/u{index}": 2 * ratio for index, ratio in enumerate(ratios)})
    code, printed, _ = run_main(data, signoff_files, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(printed["unseen_worst_ratio"]) == 0.87
    assert float(printed["unseen_worst_ratio_sg13g2_nand3_1_Ar_Br_Cr"]) == 0.87
    assert printed["unseen_points"] == "2"
    record = json.loads((tmp_path / "unseen.json").read_text())
    assert record["sha256"] == hashlib.sha256((tmp_path / "predictions.json").read_bytes()).hexdigest()
    assert [point["ratio"] for point in record["points"][:2]] == pytest.approx(ratios)
    assert [(point["id"], point["kind"]) for point in record["points"]] == [
        ("Ar_Br_Cr/18.6ps_1fF/u0", "unseen"), ("Ar_Br_Cr/18.6ps_1fF/u1", "unseen"),
        ("Ar_Br_Cr/18.6ps_1fF/c0", "control")]


@pytest.mark.parametrize("first, second", [(0.4, 0.9), (0.9, 0.4)])
def test_worst_over_controls_and_extremes_in_either_order(first, second, signoff_files, tmp_path, monkeypatch,
                                                          capsys):
    data = one_event([([20.0, 40.0], "C", 95.0)], controls=[CONTROL, ([-9.3852, -13.2215], "A", 52.8)],
                     extremes=[([-12.0, -16.0], "A", 50.0), ([-8.0, -10.0], "A", 53.0)])
    fake_simulation(monkeypatch, {"Ar_Br_Cr/18.6ps_1fF/c0": first, "Ar_Br_Cr/18.6ps_1fF/c1": -second,
                                  "Ar_Br_Cr/18.6ps_1fF/x0": -2 * first, "Ar_Br_Cr/18.6ps_1fF/x1": 2 * second})
    code, printed, _ = run_main(data, signoff_files, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(printed["unseen_control_worst_ps"]) == 0.9
    assert float(printed["unseen_extreme_worst_ratio"]) == 0.9
    assert float(printed["unseen_worst_ratio"]) == 0.0
    kinds = [point["kind"] for point in json.loads((tmp_path / "unseen.json").read_text())["points"]]
    assert kinds == ["unseen", "control", "control", "extreme", "extreme"]


@pytest.mark.parametrize("difference, fails", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_control_difference_just_past_its_limit(difference, fails, signoff_files, tmp_path, monkeypatch, capsys):
    data = one_event([([20.0, 40.0], "C", 95.0)])
    fake_simulation(monkeypatch, {"Ar_Br_Cr/18.6ps_1fF/c0": difference})
    code, printed, _ = run_main(data, signoff_files, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(printed["unseen_control_worst_ps"]) == pytest.approx(abs(difference), abs=1e-3)
    assert (float(printed["unseen_control_worst_ps"]) > spec_max("unseen_control_worst_ps")) == fails


@pytest.mark.parametrize("ratio, fails", [(1.01, True), (0.99, False)])
def test_extreme_ratio_just_past_its_limit(ratio, fails, signoff_files, tmp_path, monkeypatch, capsys):
    data = one_event([([20.0, 40.0], "C", 95.0)], extremes=[([-12.0, -16.0], "A", 50.0)])
    fake_simulation(monkeypatch, {"Ar_Br_Cr/18.6ps_1fF/x0": 2 * ratio})
    code, printed, _ = run_main(data, signoff_files, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert (float(printed["unseen_extreme_worst_ratio"]) > spec_max("unseen_extreme_worst_ratio")) == fails


def left_out_pair(ratio: float) -> dict:
    """A kept Ar_Br_Cr sweep and a left-out Af_Bf_Cf sweep whose errors would lead every figure."""
    data = case()
    data["sweeps"] = [
        sweep([([20.0, 40.0], "C", 95.0)], extremes=[([-12.0, -16.0], "A", 50.0)]),
        sweep([([20.0, 40.0], "A", 10.0), ([-20.0, 10.0], "B", -5.0)], event="Af_Bf_Cf", edges=("fall",) * 3,
              output_edge="rise", controls=[([-4.21411, -6.24494], "C", 13.1)],
              extremes=[([-4.0, -6.0], "C", 13.0)], left_out="crease straddles triangles")]
    return data


@pytest.mark.parametrize("ratio, passes_now", [(1.01, False), (1.0, True), (0.99, True)])
def test_left_out_event(ratio, passes_now, signoff_files, tmp_path, monkeypatch, capsys):
    fake_simulation(monkeypatch, {"Ar_Br_Cr/18.6ps_1fF/u0": 0.4, "Ar_Br_Cr/18.6ps_1fF/c0": 0.3,
                                  "Ar_Br_Cr/18.6ps_1fF/x0": 0.5, "Af_Bf_Cf/18.6ps_1fF/u0": 0.5,
                                  "Af_Bf_Cf/18.6ps_1fF/u1": -2 * ratio, "Af_Bf_Cf/18.6ps_1fF/c0": 6.0,
                                  "Af_Bf_Cf/18.6ps_1fF/x0": 7.0})
    code, printed, error = run_main(left_out_pair(ratio), signoff_files, tmp_path, monkeypatch, capsys)
    assert float(printed["unseen_left_out_ratio_sg13g2_nand3_1_Af_Bf_Cf"]) == pytest.approx(ratio)
    assert "unseen_worst_ratio_sg13g2_nand3_1_Af_Bf_Cf" not in printed
    assert printed["unseen_points"] == "1"
    assert float(printed["unseen_worst_ratio"]) == pytest.approx(0.2)
    assert float(printed["unseen_control_worst_ps"]) == pytest.approx(0.3)
    assert float(printed["unseen_extreme_worst_ratio"]) == pytest.approx(0.25)
    assert (code != 0) == passes_now
    assert ("Af_Bf_Cf is left out (crease straddles triangles)" in error) == passes_now
    assert ("passes now" in error) == passes_now
    records = json.loads((tmp_path / "unseen.json").read_text())["points"]
    assert {point["left_out"] for point in records if point["event"] == "Af_Bf_Cf"} == {"crease straddles triangles"}


# kit anchor

def case_kit(tmp_path) -> Path:
    """A PDK_ROOT laid out like the kit, holding the made-up Liberty of the anchor case."""
    root = tmp_path / "pdk"
    folder = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    shutil.copy(KIT_CASE, folder / "sg13g2_stdcell_typ_1p20V_25C.lib")
    spice = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    spice.mkdir(parents=True)
    (spice / ".spiceinit").write_text("set num_threads=1\n")
    return root


@pytest.mark.parametrize("d_c, passes", [(28.7, False), (28.8, True), (86.2, True), (86.3, False)])
def test_kit_anchor_band(d_c, passes, signoff_files, tmp_path, monkeypatch, capsys):
    root = case_kit(tmp_path)
    data = one_event([([20.0, 40.0], "C", 95.0)], controls=[([-5.0, 10.0], "C", 90.0)], slew=20.0, load=7.0)
    data["liberty"] = str(root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    fake_simulation(monkeypatch, d_c=d_c)
    code, printed, error = run_main(data, dict(signoff_files, PDK_ROOT=str(root)), tmp_path, monkeypatch, capsys)
    assert (code == 0) == passes
    assert ("d_c outside the kit band" in error) == (not passes)
    assert ("unseen_worst_ratio" in printed) == passes


@pytest.mark.parametrize("value", [None, ""])
def test_unset_pdk_root_fails(value, signoff_files, tmp_path, monkeypatch, capsys):
    data = one_event([([20.0, 40.0], "C", 95.0)], controls=[([-5.0, 10.0], "C", 90.0)], slew=20.0, load=7.0)
    files = {name: text for name, text in signoff_files.items() if name != "PDK_ROOT"}
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    fake_simulation(monkeypatch, d_c=58.9)
    code, printed, error = run_main(data, files, tmp_path, monkeypatch, capsys)
    assert code != 0 and "PDK_ROOT is unset" in error and not printed


def test_kit_tables_of_the_case_library():
    library = bench.read_liberty(KIT_CASE)
    tables = bench.kit_tables(library, KIT_CASE, "sg13g2_nand3_1", "Y")
    delays = sorted(bench.bilinear(table, 20.0, 7.0) for table in tables[("C", "fall")])
    assert delays == pytest.approx([45.0, 65.0])
    assert bench.anchor_band(delays) == pytest.approx((28.75, 86.25))
    assert [bench.bilinear(table, 20.0, 7.0) for table in tables[("C", "rise")]] == pytest.approx([6.5])
    assert [bench.bilinear(table, 20.0, 7.0) for table in tables[("A", "fall")]] == pytest.approx([650.0])


def test_kit_table_extrapolates_from_its_end_segments():
    table = bench.Table((10.0, 50.0, 90.0), (1.0, 9.0), ((40.0, 60.0), (80.0, 100.0), (100.0, 140.0)))
    # at 7 fF the rows read 55, 95 and 130 ps
    assert bench.bilinear(table, 5.0, 7.0) == pytest.approx(50.0)
    assert bench.bilinear(table, 100.0, 7.0) == pytest.approx(138.75)
    assert bench.bilinear(table, 50.0, 13.0) == pytest.approx(110.0)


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


def changed(path: tuple, value) -> dict:
    data = case()
    record = data
    for key in path[:-1]:
        record = record[key]
    record[path[-1]] = value
    return data


@pytest.mark.parametrize("content, message", [
    ("", "not JSON"),
    ("{\"format\": 1, \"sweeps\": [", "not JSON"),
    (without(case(), "sweeps", 0, "points", 1, "t_out_ps"), "'t_out_ps' is missing"),
    (without(case(), "liberty"), "'liberty' is missing"),
    (wrong_type(), "skews_ps must hold 2 numbers"),
    (garbled_controlling(), "controlling is B, but C moves the output"),
    (changed(("sweeps", 1, "status"), "not measured: 250-point cap"),
     "sweeps[1] (Af_Bf_Cf 96.6ps 23.4fF): status is 'not measured: 250-point cap'"),
    (changed(("sweeps", 0, "expected_points"), 5), "4 points, expected_points is 5"),
    (changed(("sweeps", 0, "points", 2, "arrivals_ps"), [0.0, -15.0, 10.000002]), "arrivals_ps"),
    (changed(("sweeps", 0, "extremes", 1, "arrivals_ps"), [0.0, -12.0, -8.0]), "arrivals_ps"),
    (without(case(), "sweeps", 2, "controls"), "'controls' is missing"),
    (changed(("sweeps", 2, "controls"), []), "no controls"),
    (without(case(), "sweeps", 3, "extremes"), "'extremes' is missing"),
    (changed(("sweeps", 3, "extremes", 0, "id"), "Bf_Cf_A1/2507.4ps_300fF/c0"), "is used twice"),
    (changed(("liberty",), "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"),
     "is not the kit's"),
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
    assert "no predictions.json or hazards.json under build/mis" in completed.stderr
    assert not simulated


def test_arrivals_within_their_tolerance_pass(signoff_files, tmp_path):
    path = write(tmp_path, changed(("sweeps", 0, "points", 2, "arrivals_ps"), [0.0, -15.0, 10.0000009]))
    completed, simulated = run_bench([str(path)], signoff_files, tmp_path)
    assert simulated
    assert "arrivals_ps" not in completed.stderr


def test_tie_allows_either_controlling_pin(signoff_files, tmp_path):
    data = one_event([([40.0, 40.0], "B", 95.0)])
    path = write(tmp_path, data)
    # a tie passes the reading and goes on to ngspice, which the stand-in refuses
    completed, simulated = run_bench([str(path)], signoff_files, tmp_path)
    assert simulated
    assert "controlling is" not in completed.stderr


@pytest.mark.parametrize("late, allowed", [(40.00000095, "BC"), (40.00000105, "C")])
def test_tie_tolerance_of_the_controlling_pin(late, allowed, tmp_path):
    # C lands just inside or just outside TIE_PS after B, so B may control only in the first case
    for pin in "BC":
        path = write(tmp_path, one_event([([40.0, late], pin, 95.0)]))
        if pin in allowed:
            bench.read_predictions(path)
        else:
            with pytest.raises(bench.BenchError, match="controlling is B, but C moves the output"):
                bench.read_predictions(path)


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
    assert "sg13g2_nand3_1 Ar_Br_Cr/18.6ps_1fF/u0" in completed.stderr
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
            rows[fields[1]] = dict(zip(
                ("kind", "skews", "pin", "predicted", "simulated", "t_c", "d_c", "shift", "error", "bound", "ratio"),
                [*fields[2:5], *map(float, fields[5:])]))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.M))

    own = tmp_path / "own"
    mis = own_deck(own, files, "mis", "\n".join([ramp("a", 100), ramp("b", 120), ramp("c", 140)]), "abc")
    swapped = own_deck(own, files, "swapped", "\n".join([ramp("a", 100), ramp("b", 140), ramp("c", 120)]), "abc")
    alone_c = own_deck(own, files, "alone_c", "\n".join(["va a 0 1.2", "vb b 0 1.2", ramp("c", 100)]), "c")
    alone_b = own_deck(own, files, "alone_b", "\n".join(["va a 0 1.2", ramp("b", 100), "vc c 0 1.2"]), "b")
    skew_b, skew_c = CONTROL[0]
    control = own_deck(own, files, "control",
                       "\n".join([ramp("a", 100), ramp("b", 100 + skew_b), ramp("c", 100 + skew_c)]), "abc")
    return {"rows": rows, "figures": figures, "record": json.loads((tmp_path / "unseen.json").read_text()),
            "stdout": completed.stdout, "t_out_control": control["ty"] - control["ta"],
            "sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
            "t_out": mis["ty"] - mis["ta"], "t_out_swapped": swapped["ty"] - swapped["ta"],
            "d_c": alone_c["ty"] - alone_c["tc"],
            "d_b": alone_b["ty"] - alone_b["tb"]}


def test_real_point_controlling_pin_and_delay(real_point):
    row = real_point["rows"]["Ar_Br_Cr/18.6ps_1fF/u0"]
    assert row["pin"] == "C"
    assert row["t_c"] == pytest.approx(40.0, abs=0.05)
    # C's own delay differs from B's by several ps, so a swapped pin misses this
    assert abs(real_point["d_c"] - real_point["d_b"]) > 2.0
    assert row["d_c"] == pytest.approx(real_point["d_c"], abs=0.2)
    assert row["simulated"] == pytest.approx(real_point["t_out"], abs=0.2)
    assert row["shift"] == pytest.approx(real_point["t_out"] - (40.0 + real_point["d_c"]), abs=0.3)

    swapped = real_point["rows"]["Ar_Br_Cr/18.6ps_1fF/u1"]
    assert swapped["pin"] == "B"
    assert swapped["t_c"] == pytest.approx(40.0, abs=0.05)
    assert swapped["d_c"] == pytest.approx(real_point["d_b"], abs=0.2)
    assert swapped["simulated"] == pytest.approx(real_point["t_out_swapped"], abs=0.2)


def test_real_control_reproduced(real_point):
    row = real_point["rows"]["Ar_Br_Cr/18.6ps_1fF/c0"]
    assert (row["kind"], row["pin"]) == ("control", "A")
    # the sweep's own t_out at this table point, from its own deck path
    assert row["simulated"] == pytest.approx(CONTROL[2], abs=0.2)
    assert row["simulated"] == pytest.approx(real_point["t_out_control"], abs=0.2)
    assert float(real_point["figures"]["unseen_control_worst_ps"]) == pytest.approx(row["error"], abs=1e-3)


def test_real_kit_anchor(real_point):
    # the kit's sg13g2_nand3_1 cell_fall from C at 18.6 ps and 1 fF is 0.0571511 ns
    anchors = re.findall(r"^kit anchor sg13g2_nand3_1 Ar_Br_Cr 18.6ps 1fF (\w) alone .*: d_c (\S+) ps, "
                         r"kit cell_fall (\S+) ps", real_point["stdout"], re.M)
    assert sorted(pin for pin, _, _ in anchors) == ["A", "B", "C"]
    kit = {pin: float(value) for pin, _, value in anchors}
    assert kit["C"] == pytest.approx(57.151, abs=1e-3)
    assert float(dict((pin, d_c) for pin, d_c, _ in anchors)["C"]) == pytest.approx(real_point["d_c"], abs=0.2)


def test_real_point_figures_from_the_printed_numbers(real_point):
    for row in real_point["rows"].values():
        assert row["shift"] == pytest.approx(row["simulated"] - (row["t_c"] + row["d_c"]), abs=0.003)
        assert row["error"] == pytest.approx(abs(row["predicted"] - row["simulated"]), abs=0.002)
        assert row["bound"] == pytest.approx(max(0.05 * abs(row["shift"]), 2.0), abs=0.002)
        assert row["ratio"] == pytest.approx(row["error"] / row["bound"], abs=0.002)
    worst = max(row["ratio"] for row in real_point["rows"].values() if row["kind"] == "unseen")
    assert float(real_point["figures"]["unseen_worst_ratio"]) == pytest.approx(worst, abs=1e-4)
    assert real_point["figures"]["unseen_points"] == "2"


def test_real_point_record(real_point):
    record = real_point["record"]
    assert record["sha256"] == real_point["sha256"]
    assert [point["controlling"] for point in record["points"]] == ["C", "B", "A"]
    assert [point["kind"] for point in record["points"]] == ["unseen", "unseen", "control"]
    rows = real_point["rows"]
    for point, row in zip(record["points"], (rows["Ar_Br_Cr/18.6ps_1fF/u0"], rows["Ar_Br_Cr/18.6ps_1fF/u1"])):
        assert point["ratio"] == pytest.approx(row["ratio"], abs=1e-4)
        assert point["d_c_ps"] == pytest.approx(row["d_c"], abs=1e-3)


# one cell a bench

def two_cells(tmp_path) -> list[Path]:
    paths = []
    for cell in ("sg13g2_nand3_1", "sg13g2_nor3_2"):
        data = case()
        data["cell"] = cell
        folder = tmp_path / cell
        folder.mkdir()
        paths.append(write(folder, data))
    return paths


@pytest.mark.parametrize("cell, message", [
    (None, "sweep files of more than one cell: sg13g2_nand3_1, sg13g2_nor3_2"),
    ("sg13g2_o21ai_1", "no predictions.json or hazards.json of sg13g2_o21ai_1 among 2 files"),
])
def test_cells_of_the_files_refused(cell, message, signoff_files, tmp_path):
    arguments = [] if cell is None else ["--cell", cell]
    completed, simulated = run_bench([*arguments, *(str(path) for path in two_cells(tmp_path))], signoff_files,
                                     tmp_path)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert not simulated


def test_cell_takes_its_own_files_alone(signoff_files, tmp_path):
    # the netlist holds nand3_1 alone, so the nor3_2 file must not reach the port check
    paths = [str(path) for path in two_cells(tmp_path)]
    completed, simulated = run_bench(["--cell", "sg13g2_nand3_1", *paths], signoff_files, tmp_path)
    assert "more than one cell" not in completed.stderr
    assert "no .subckt" not in completed.stderr
    assert simulated
    assert completed.returncode != 0


def test_every_signed_off_cell_has_its_bench_and_rows():
    configuration = tomllib.loads((ROOT / "signoff" / "ugli.toml").read_text())
    figures = {"unseen_worst_ratio", "unseen_extreme_worst_ratio", "unseen_control_worst_ps",
               "hazard_type_misses", "hazard_width_worst_ratio", "hazard_onset_worst_miss_ps"}
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    for cell in configuration["library"]["cells"]:
        name = "unseen_" + cell.removeprefix("sg13g2_")
        assert benches[name]["cell"] == cell
        assert benches[name]["command"].split()[-2:] == ["--cell", cell]
        rows = {row["figure"].split(".")[1] for row in configuration["spec"]
                if row["figure"].split(".")[0] == name and row["cell"] == cell}
        assert rows == figures, cell


# kit anchors in states the kit names

def anchor_point(state: dict, event: str = "Ar_Br_Cr"):
    return types.SimpleNamespace(cell="sg13g2_nand3_1", event=event, output="Y", ours="C", output_edge="fall",
                                 slew_ps=20.0, load_ff=7.0, state=tuple(sorted(state.items())),
                                 name=f"{event}/20ps_7fF/u0")


def case_tables():
    return {"Y": bench.kit_tables(bench.read_liberty(KIT_CASE), KIT_CASE, "sg13g2_nand3_1", "Y")}


@pytest.mark.parametrize("state, named", [({"A": 1, "B": 1}, True), ({"A": 0, "B": 1}, True),
                                          ({"A": 1, "B": 0}, False), ({"A": 0, "B": 0}, False)])
def test_tables_of_a_state(state, named):
    tables = case_tables()["Y"]
    assert (bench.state_tables(tables[("C", "fall")], state) is not None) == named
    # A has a plain group only, which times it in every state
    assert bench.state_tables(tables[("A", "fall")], state) == tables[("A", "fall")]


def test_unnamed_state_is_left_to_a_named_one():
    points = [anchor_point({"A": 1, "B": 0}), anchor_point({"A": 1, "B": 1})]
    # 300 ps would be far outside any band of the kit's C tables
    lines = bench.anchor(points, [{"d_c_ps": 300.0}, {"d_c_ps": 50.0}], case_tables())
    assert any("C alone (A=1,B=0)" in line and "not anchored" in line for line in lines)
    assert any("C alone (A=1,B=1): d_c 50.000 ps" in line for line in lines)


def test_pin_never_in_a_named_state_fails():
    with pytest.raises(bench.BenchError, match=r"not anchored: C alone \(A=1,B=0\)"):
        bench.anchor([anchor_point({"A": 1, "B": 0})], [{"d_c_ps": 50.0}], case_tables())


def test_named_state_still_judged():
    with pytest.raises(bench.BenchError, match="d_c outside the kit band"):
        bench.anchor([anchor_point({"A": 1, "B": 0}), anchor_point({"A": 1, "B": 1})],
                     [{"d_c_ps": 50.0}, {"d_c_ps": 300.0}], case_tables())
