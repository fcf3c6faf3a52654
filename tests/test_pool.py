import _thread
import json
import os
import resource
import shutil
import signal
import subprocess
import sys
import textwrap
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from ugli import worker as worker_module
from ugli.cache import Cache, cache_key
from ugli.config import Corner
from ugli.kit import Kit
from ugli.pool import (Fixture, Pool, PoolError, Setting, SimulationError, batched_deck, check_stimulus, deck_text,
                       shape_key, shape_text)
from ugli.worker import judge

CELL = "sg13g2_nand3_1"
MEASURES = ["delay", "slew", "supply", "input"]
PORTS = ["Y", "A", "B", "C", "VDD", "VSS"]

# Y rises once, so its third rising crossing never comes
LATE = ".meas tran f0_late trig v(f0in) val=0.6 fall=1 targ v(f0y) val=0.6 rise=3\n"
# a node that no time step can follow once time passes f0_abort ps: ngspice gives up there
ABORT = ("BXabort nabort 0 V = time > f0_abort*1e-12 ? (v(nabort) > 0.5 ? 0 : 1) : 0\n"
         "CXabort nabort 0 1f\n")


def edge_fixture(load=1.0, stop=300.0, measures=MEASURES, optional=frozenset(), **extra_values):
    """A falls at 18.6 ps with B and C held high, so Y rises into the load."""
    params = dict(cell=CELL, connections=["out", "in", "high", "high", "vdd", "vss"], in_edge="fall",
                  out_edge="rise", v_start=1.2, v_end=0.0, v_in=0.6, v_out=0.6, v_first=0.24, v_second=0.96)
    values = dict(t0=20.0, ramp=31.0, load=load, window=stop, **extra_values)
    return Fixture("sis_edge.sp.j2", params, values, list(measures), 1.0, stop, f"A fall into {load:g} fF",
                   frozenset(optional))


def setting(kit, corner, extra=""):
    # extra lines ride on the netlist text, because the deck template has no slot of its own for them
    _, netlist = kit.subckt(CELL)
    return Setting.of(corner, {CELL: netlist + extra})


def entries(folder: Path) -> list[Path]:
    return sorted(path for path in folder.rglob("*.json")) if folder.exists() else []


@pytest.fixture
def pool(kit, tmp_path):
    with Pool(kit, jobs=1, cache_folder=tmp_path / "cache", run_folder=tmp_path / "run") as pool:
        yield pool


# Runs and cache hits

def test_edge_measures(pool, kit, corner):
    result = pool.run([edge_fixture()], setting(kit, corner))[0]
    values = result.require()
    assert set(values) == set(MEASURES)
    assert 5e-12 < values["delay"] < 100e-12
    assert values["slew"] > 0
    assert not result.cached


def test_second_run_hits(pool, kit, corner):
    first = pool.run([edge_fixture()], setting(kit, corner))[0]
    assert (pool.simulated, pool.hits) == (1, 0)
    second = pool.run([edge_fixture()], setting(kit, corner))[0]
    assert (pool.simulated, pool.hits) == (1, 1)
    assert second.cached and second.values == first.values


def test_same_key_twice_is_simulated_once(kit, corner, tmp_path):
    with Pool(kit, jobs=2, cache_folder=None, run_folder=tmp_path / "run") as pool:
        results = pool.run([edge_fixture(), edge_fixture(), edge_fixture(load=23.4)], setting(kit, corner))
    assert pool.simulated == 2
    assert results[0].values == results[1].values != results[2].values


def test_run_folders_belong_to_one_pool(kit, corner, tmp_path):
    with Pool(kit, jobs=1, run_folder=tmp_path / "run") as first, \
            Pool(kit, jobs=1, run_folder=tmp_path / "run") as second:
        first.run([edge_fixture()], setting(kit, corner))
        second.run([edge_fixture()], setting(kit, corner))
        folders = [pool._workers[0].folder for pool in (first, second)]
        assert folders[0] != folders[1]
        assert all(folder.parent.name.startswith(f"{os.getpid()}-") for folder in folders)
        copied = folders[0] / ".spiceinit"
        assert copied.read_bytes().startswith(kit.spiceinit.read_bytes())
        assert copied.read_text().rstrip().endswith("set num_threads=1")
    assert not folders[0].exists()


def test_ngspice_runs_one_thread(kit, corner, tmp_path):
    # one ngspice took 1.26 s of CPU a second of wall time without num_threads=1
    with Pool(kit, jobs=1, run_folder=tmp_path / "run") as pool:
        fixtures = [edge_fixture(load=1.0 + index) for index in range(8)]
        started_cpu, started = time.process_time(), time.perf_counter()
        pool.run(fixtures, setting(kit, corner))
        process = pool._workers[0].process.pid
        ticks = os.sysconf("SC_CLK_TCK")
        fields = Path(f"/proc/{process}/stat").read_text().rsplit(")", 1)[1].split()
        cpu = (int(fields[11]) + int(fields[12])) / ticks
        wall = time.perf_counter() - started
    assert cpu <= 1.1 * wall


# Failures in the middle of a worker's list

def test_failed_measure_leaves_its_neighbours_measured(pool, kit, corner, tmp_path):
    # 300 fF does not let Y rise within 300 ps, so that fixture's delay is out of interval
    fixtures = [edge_fixture(1.0), edge_fixture(300.0), edge_fixture(23.4)]
    results = pool.run(fixtures, setting(kit, corner))
    assert results[0].error is None and results[2].error is None
    assert results[1].values is None and "delay failed" in results[1].error
    with pytest.raises(SimulationError, match="A fall into 300 fF: .*delay failed"):
        results[1].require()
    assert len(entries(tmp_path / "cache")) == 2


def test_aborted_transient_is_not_measured(pool, kit, corner, tmp_path):
    # the middle fixture stops at 150 ps with "Timestep too small"; control-mode measures would still print
    fixtures = [edge_fixture(abort=1e6), edge_fixture(abort=150.0), edge_fixture(load=23.4, abort=1e6)]
    results = pool.run(fixtures, setting(kit, corner, ABORT))
    assert results[0].error is None and results[2].error is None
    assert "Timestep too small" in results[1].error or "stopped at" in results[1].error
    assert len(entries(tmp_path / "cache")) == 2
    assert list((tmp_path / "run" / "failed").glob("*.sp"))


def test_optional_measure_may_fail(pool, kit, corner, tmp_path):
    fixture = edge_fixture(measures=MEASURES + ["late"], optional={"late"})
    values = pool.run([fixture], setting(kit, corner, LATE))[0].require()
    assert set(values) == set(MEASURES)
    assert len(entries(tmp_path / "cache")) == 1
    again = pool.run([fixture], setting(kit, corner, LATE))[0]
    assert again.cached and again.values == values


def test_required_measure_that_failed_is_not_cached(pool, kit, corner, tmp_path):
    result = pool.run([edge_fixture(measures=MEASURES + ["late"])], setting(kit, corner, LATE))[0]
    assert result.error == "late failed"
    assert entries(tmp_path / "cache") == []


def test_failed_deck_that_cannot_be_kept_stops_the_run_in_one_line(pool, kit, corner, monkeypatch):
    def full_disk(job):
        raise OSError(28, "No space left on device", "build/run/failed")

    monkeypatch.setattr(pool, "_keep_failed", full_disk)
    with pytest.raises(PoolError, match=r"No space left on device.*; the run was stopped with \d+ of 2 fixtures"):
        pool.run([edge_fixture(measures=MEASURES + ["late"]), edge_fixture(load=23.4)], setting(kit, corner, LATE))


def test_failed_source_after_a_good_shape_gives_no_numbers(pool, kit, corner):
    # a failed source leaves the old circuit loaded unless it was removed first, and then runs it
    pool.run([edge_fixture()], setting(kit, corner))
    broken = setting(kit, corner, "Xbroken f0y 0 no_such_cell\n")
    results = pool.run([edge_fixture(load=23.4), edge_fixture(load=39.0), edge_fixture(load=64.8)], broken)
    assert all(result.values is None and result.error for result in results)


def test_worker_that_runs_another_circuit_gets_no_numbers(pool, kit, corner):
    # the worker believes the 23.4 fF shape is loaded while the plain one is: the title that reset repeats differs
    pool.run([edge_fixture()], setting(kit, corner))
    other = edge_fixture(load=23.4)
    other.params = dict(other.params, v_first=0.3)
    pool._workers[0].shape = shape_text(setting(kit, corner), other)[1]
    result = pool.run([other], setting(kit, corner))[0]
    assert result.values is None and "circuit was not loaded" in result.error


def test_numparam_error_fails_at_once(pool, kit, corner):
    # ngspice would otherwise ask "Run Spice anyway? y/n" and wait for the deadline
    started = time.monotonic()
    result = pool.run([edge_fixture()], setting(kit, corner, "Rundefined f0y 0 {f0_undefined*1k}\n"))[0]
    assert time.monotonic() - started < 20
    assert result.values is None and result.error


def test_option_lines_are_refused(kit, corner):
    with pytest.raises(SimulationError, match="option interp"):
        shape_text(setting(kit, corner, ".option interp\n"), edge_fixture())


def test_broken_netlist_names_the_fixture(pool, kit, corner):
    result = pool.run([edge_fixture()], setting(kit, corner, "Xbroken f0y 0 no_such_cell\n"))[0]
    with pytest.raises(SimulationError, match="A fall into 1 fF"):
        result.require()


def test_missing_include_names_the_fixture(pool, kit, corner):
    with pytest.raises(SimulationError, match="A fall into 1 fF: .*missing_models.lib"):
        pool.run([edge_fixture()], setting(kit, corner, ".include missing_models.lib\n"))


# Workers that die or hang

def kill_during(pool, count):
    """Kill the worker's ngspice while it runs each of its next count fixtures."""
    worker = pool._worker(0)
    original = worker._read_until

    def read_until(token, deadline, deadline_s):
        nonlocal count
        if count > 0:
            count -= 1
            os.killpg(worker.process.pid, signal.SIGKILL)
        return original(token, deadline, deadline_s)

    worker._read_until = read_until


def test_killed_ngspice_is_restarted(pool, kit, corner):
    pool.run([edge_fixture()], setting(kit, corner))
    kill_during(pool, 1)
    results = pool.run([edge_fixture(load=23.4), edge_fixture(load=39.0)], setting(kit, corner))
    assert [result.error for result in results] == [None, None]
    assert pool.restarts == 1


def test_restarted_ngspice_outlives_its_serving_thread(pool, kit, corner):
    # the parent-death signal belongs to the thread that forked ngspice, not to the process
    pool.run([edge_fixture()], setting(kit, corner))
    kill_during(pool, 1)
    pool.run([edge_fixture(load=23.4), edge_fixture(load=39.0)], setting(kit, corner))
    worker = pool._workers[0]
    assert (pool.restarts, worker.starts) == (1, 2)
    time.sleep(1.0)
    assert worker.alive()
    assert pool.run([edge_fixture(load=5.0)], setting(kit, corner))[0].error is None
    assert worker.starts == 2


def test_ngspice_that_dies_twice_fails_the_fixture(pool, kit, corner):
    kill_during(pool, 2)
    results = pool.run([edge_fixture(load=23.4), edge_fixture(load=39.0)], setting(kit, corner))
    assert results[0].error.startswith("ngspice failed twice") and results[0].error.count("ngspice ended") == 2
    assert results[1].error is None
    assert pool.restarts == 2


def stopped_run(kit, corner, tmp_path, counts):
    """Two fixtures after a warm-up, with the worker's ngspice stopped on its runs numbered in counts."""
    with Pool(kit, jobs=1, cache_folder=tmp_path / "cache", run_folder=tmp_path / "run",
              deadline_floor_s=3.0) as pool:
        pool.run([edge_fixture()], setting(kit, corner))
        worker = pool._worker(0)
        original = worker._read_until

        def read_until(token, deadline, deadline_s):
            if worker.count in counts:
                os.kill(worker.process.pid, signal.SIGSTOP)
            return original(token, deadline, deadline_s)

        worker._read_until = read_until
        started = time.monotonic()
        results = pool.run([edge_fixture(load=23.4), edge_fixture(load=39.0)], setting(kit, corner))
        assert time.monotonic() - started < 30
    return results, pool


def test_stopped_ngspice_is_tried_again_after_its_deadline(kit, corner, tmp_path):
    results, pool = stopped_run(kit, corner, tmp_path, {2})
    assert [result.error for result in results] == [None, None]
    assert pool.restarts == 1


def test_stopped_ngspice_fails_at_its_second_deadline(kit, corner, tmp_path):
    results, pool = stopped_run(kit, corner, tmp_path, {2, 3})
    assert results[0].error.count("deadline of 3 s") == 2
    assert results[1].error is None


def test_memory_stays_flat(kit, corner, tmp_path):
    # each transient keeps its plot unless destroyed: 0.21 MB a run without destroy all
    netlist = ".subckt rc Y A VDD VSS\nR1 A Y 1k\nC1 Y VSS 1f\n.ends\n"
    params = dict(cell="rc", connections=["out", "in", "vdd", "vss"], in_edge="fall", out_edge="fall",
                  v_start=1.2, v_end=0.0, v_in=0.6, v_out=0.6, v_first=0.96, v_second=0.24)
    fixtures = [Fixture("sis_edge.sp.j2", params, dict(t0=20.0, ramp=31.0 + index * 1e-3, load=1.0, window=60.0),
                        ["delay"], 1.0, 60.0, f"rc {index}") for index in range(1000)]
    with Pool(kit, jobs=1, run_folder=tmp_path / "run") as pool:
        rss = []
        worker = pool._worker(0)
        original = worker._read_until

        def read_until(token, deadline, deadline_s):
            lines = original(token, deadline, deadline_s)
            if worker.count in (50, 1000):
                status = Path(f"/proc/{worker.process.pid}/status").read_text()
                rss.append(int(next(line for line in status.splitlines() if line.startswith("VmRSS")).split()[1]))
            return lines

        worker._read_until = read_until
        results = pool.run(fixtures, Setting.of(corner, {"rc": netlist}))
    assert all(result.error is None for result in results)
    assert rss[1] - rss[0] < 2048


def test_memory_stays_flat_across_shape_switches(kit, corner, tmp_path):
    # a source without remcirc first kept the old circuit: 1.76 MB a switch
    netlist = ".subckt rc Y A VDD VSS\nR1 A Y 1k\nC1 Y VSS 1f\n.ends\n"
    shapes = [dict(cell="rc", connections=["out", "in", "vdd", "vss"], in_edge="fall", out_edge="fall", v_start=1.2,
                   v_end=0.0, v_in=0.6, v_out=0.6, v_first=first, v_second=0.24) for first in (0.96, 0.9)]
    with Pool(kit, jobs=1, run_folder=tmp_path / "run") as pool:
        rss = []
        for index in range(40):
            fixture = Fixture("sis_edge.sp.j2", shapes[index % 2], dict(t0=20.0, ramp=31.0, load=1.0, window=60.0),
                              ["delay"], 1.0, 60.0, f"rc switch {index}")
            assert pool.run([fixture], Setting.of(corner, {"rc": netlist}))[0].error is None
            if index in (9, 39):
                status = Path(f"/proc/{pool._workers[0].process.pid}/status").read_text()
                rss.append(int(next(line for line in status.splitlines() if line.startswith("VmRSS")).split()[1]))
        assert pool._workers[0].starts == 1
    assert rss[1] - rss[0] < 4096


# Output of one fixture

PRINT = "ngspice 9 -> print time[length(time)-1]"


def test_skipped_alterparam_fails_the_fixture():
    lines = ["Error: parameter 'f0_Load' not found, command 'alterparam' skipped", "  Measurements for Transient Analysis",
             "f0_tout = 1.0e-11", PRINT, "time[length(time)-1] = 4.0e-10"]
    assert "not found" in judge(lines, 400.0).error


def test_failed_measure_line_is_no_run_error():
    lines = ["  Measurements for Transient Analysis", "Error: measure  f0_extra  when(WHEN) : out of interval",
             " .meas tran f0_extra when v(f0y)=0.6 rise=1 failed!", "f0_tout = 1.0e-11", PRINT,
             "time[length(time)-1] = 4.0e-10"]
    outcome = judge(lines, 400.0)
    assert outcome.error is None and outcome.failed == ["f0_extra"]


def test_result_printed_twice_fails_the_fixture():
    lines = ["  Measurements for Transient Analysis", "f0_tout = 1.0e-11 targ= 2e-11 trig= 1e-11",
             "f0_tout = 1.0e-11 targ= 2e-11 trig= 1e-11", PRINT, "time[length(time)-1] = 4.000000e-10"]
    assert "printed twice" in judge(lines, 400.0).error


def test_fixture_must_reach_its_stop_time():
    lines = ["  Measurements for Transient Analysis", "f0_tout = 1.0e-11", PRINT, "time[length(time)-1] = 2.0e-10"]
    assert "stopped at 200 ps of 400 ps" in judge(lines, 400.0).error
    assert judge(lines[:3] + ["time[length(time)-1] = 4.0e-10"], 400.0).error is None
    assert "no time vector" in judge(lines[:3], 400.0).error


def test_backwards_pwl_warning_fails_the_fixture():
    lines = ["Warning : voltage source vf0in has non-increasing PWL time points.",
             "  Measurements for Transient Analysis", "f0_tout = 1.0e-11", PRINT, "time[length(time)-1] = 4.0e-10"]
    assert "non-increasing PWL" in judge(lines, 400.0).error


@pytest.mark.parametrize("values", [dict(t0=0.0), dict(t0=-5.0), dict(ramp=0.0), dict(ramp=-31.0),
                                    dict(load=float("nan")), dict(ramp=float("inf"))])
def test_backwards_stimulus_is_refused_before_the_run(values):
    fixture = edge_fixture()
    fixture.values.update(values)
    with pytest.raises(SimulationError, match="ramp|no number"):
        check_stimulus(fixture)


def test_backwards_stimulus_fails_its_fixture_alone(pool, kit, corner):
    bad = edge_fixture(load=23.4)
    bad.values["ramp"] = -31.0
    results = pool.run([edge_fixture(), bad], setting(kit, corner))
    assert results[0].error is None
    assert "a ramp must take some time" in results[1].error
    assert pool.simulated == 1


# Decks

def test_deck_runs_alone(kit, corner, tmp_path):
    # the fixture's own deck gives the worker's numbers with ngspice -b
    shutil.copy(kit.spiceinit, tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    fixture = edge_fixture(load=23.4)
    (tmp_path / "alone.sp").write_text(deck_text(setting(kit, corner), fixture))
    log = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=tmp_path, env=kit.environment(), capture_output=True,
                         text=True, timeout=120).stdout
    alone = float(next(line for line in log.splitlines() if line.startswith("f0_delay")).split()[2])
    with Pool(kit, jobs=1, run_folder=tmp_path / "run") as pool:
        worker = pool.run([edge_fixture(), fixture], setting(kit, corner))[1].require()["delay"]
    assert worker == pytest.approx(alone, abs=1e-16)


def test_shape_ignores_values_and_title(kit, corner):
    first, second = edge_fixture(load=1.0), edge_fixture(load=300.0)
    (first_text, first_key), (second_text, second_key) = (shape_text(setting(kit, corner), fixture)
                                                          for fixture in (first, second))
    assert first_text != second_text and first_key == second_key
    assert first_text.splitlines()[0] == f"ugli shape {first_key[:16]}"
    third = edge_fixture()
    third.params = dict(third.params, out_edge="fall")
    assert shape_text(setting(kit, corner), third)[1] != first_key


def test_parameters_follow_the_corner_section(corner):
    # a .param ahead of the .lib line would be overridden by the section's own values
    sample = Setting.of(corner, {}, {"nmos_ctl": 3.0})
    fixture = Fixture("leakage.sp.j2", dict(cell="c", connections=["out", "vdd", "vss"], from_ps=1.0, stop_ps=2.0),
                      {}, ["supply"], 1.0, 2.0, "order")
    lines = deck_text(sample, fixture).splitlines()
    assert lines.index(".lib cornerMOSlv.lib mos_tt") < lines.index(".param nmos_ctl=3.0")


def test_batched_deck_prefixes_every_fixture(kit, corner):
    text = batched_deck(setting(kit, corner), "side by side", [edge_fixture(), edge_fixture(load=23.4)], 1.0)
    assert ".param f1_load=23.4" in text and "Cf1 f1y 0 {f1_load*1e-15}" in text
    assert text.count(".tran") == 1


# Cache key

def copy_kit(kit: Kit, folder: Path, changed: str, tail: bytes) -> Kit:
    """A tree of symlinks to the kit, with one file a real copy that has tail appended."""
    source, target = kit.root, folder / kit.name
    for part in Path(changed).parts:
        target.mkdir(parents=True)
        for entry in source.iterdir():
            if entry.name != part:
                (target / entry.name).symlink_to(entry)
        source, target = source / part, target / part
    shutil.copyfile(source, target)
    with target.open("ab") as stream:
        stream.write(tail)
    return Kit(kit.name, folder)


@pytest.fixture
def deck(kit, corner):
    return deck_text(setting(kit, corner), edge_fixture())


def test_key_ignores_kit_location(kit, deck, tmp_path):
    copy = copy_kit(kit, tmp_path, "libs.tech/ngspice/models/cornerMOSlv.lib", b"")
    assert cache_key(copy, deck) == cache_key(kit, deck)


@pytest.mark.parametrize("changed", [
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
])
def test_key_follows_included_model(kit, deck, tmp_path, changed):
    copy = copy_kit(kit, tmp_path, changed, b"* changed by the testbench\n")
    assert cache_key(copy, deck) != cache_key(kit, deck)


def test_key_follows_osdi(kit, deck, tmp_path):
    copy = copy_kit(kit, tmp_path, "libs.tech/ngspice/osdi/psp103.osdi", b"\0")
    assert copy.root / "libs.tech/ngspice/osdi/psp103.osdi" in copy.osdi_files()
    assert cache_key(copy, deck) != cache_key(kit, deck)


def test_key_follows_spiceinit(kit, deck, tmp_path):
    copy = copy_kit(kit, tmp_path, "libs.tech/ngspice/.spiceinit", b"*")
    assert cache_key(copy, deck) != cache_key(kit, deck)


def test_key_follows_one_byte_of_the_fixture(kit, deck):
    changed = deck.replace(".param f0_load=1.0", ".param f0_load=1.1")
    assert changed != deck and cache_key(kit, changed) != cache_key(kit, deck)


def test_key_follows_ngspice_version(kit, deck, tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho '******'\necho '** ngspice-99 : Circuit level simulation program'\n")
    fake.chmod(0o755)
    assert cache_key(kit, deck, str(fake)) != cache_key(kit, deck)


def test_key_follows_the_ngspice_binary(kit, deck, tmp_path):
    # two builds that both call themselves ngspice-45
    keys = []
    for build in ("first", "second"):
        fake = tmp_path / build / "ngspice"
        fake.parent.mkdir()
        fake.write_text(f"#!/bin/sh\n# {build} build\necho '** ngspice-45 : Circuit level simulation program'\n")
        fake.chmod(0o755)
        keys.append(cache_key(kit, deck, str(fake)))
    assert keys[0] != keys[1]


# Cache entries

KEY = "ab" + "0" * 62


def test_entry_round_trip(tmp_path):
    cache = Cache(tmp_path)
    cache.put(KEY, {"f0_delay": 1.0e-11}, [], "deck text")
    entry = cache.get(KEY)
    assert entry.values == {"f0_delay": 1.0e-11} and entry.deck == "deck text"
    assert cache.damaged == []


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("1e-11", "2e-11"),
    lambda text: text[: len(text) // 2],
    lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k != "values"}),
    lambda text: json.dumps({**json.loads(text), "key": "cd" + "0" * 62}),
    lambda text: "",
    lambda text: text.replace("deck text", "deck texT"),
])
def test_damaged_entry_is_reported_and_missed(tmp_path, damage):
    cache = Cache(tmp_path)
    cache.put(KEY, {"f0_delay": 1.0e-11}, [], "deck text")
    path = cache.path(KEY)
    path.write_text(damage(path.read_text()))
    assert cache.get(KEY) is None
    assert len(cache.damaged) == 1 and str(path) in cache.damaged[0]


def test_damaged_entry_is_simulated_again(pool, kit, corner, tmp_path):
    first = pool.run([edge_fixture()], setting(kit, corner))[0]
    path, = entries(tmp_path / "cache")
    entry = json.loads(path.read_text())
    entry["values"]["f0_delay"] *= 1.01
    path.write_text(json.dumps(entry))
    again = pool.run([edge_fixture()], setting(kit, corner))[0]
    assert not again.cached and again.values == first.values
    assert pool.simulated == 2 and str(path) in pool.damaged[0]
    assert Cache(tmp_path / "cache").get(first.key).values["f0_delay"] == first.values["delay"]


def test_racing_puts_leave_one_whole_entry(tmp_path):
    candidates = ({"f0_delay": 1.0e-11}, {"f0_delay": 2.0e-11, "f0_slew": 3.0e-11})
    for round_number in range(50):
        cache = Cache(tmp_path / f"cache{round_number}")
        barrier = threading.Barrier(len(candidates))

        def put(values):
            barrier.wait()
            cache.put(KEY, dict(values), [], "deck")

        threads = [threading.Thread(target=put, args=(values,)) for values in candidates]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        found = entries(tmp_path / f"cache{round_number}")
        assert [path.name for path in found] == [f"{KEY}.json"]
        assert cache.get(KEY).values in candidates


def test_cache_without_folder():
    cache = Cache(None)
    cache.put(KEY, {"f0_delay": 1.0e-11}, [], "deck")
    assert cache.get(KEY) is None


# Interrupts

def working_in(pid: str, folder: Path) -> bool:
    try:
        return os.readlink(f"/proc/{pid}/cwd").startswith(str(folder))
    except OSError:
        return False


def test_interrupt_ends_every_ngspice_and_leaves_whole_entries(kit, tmp_path):
    # a child of a shell job started with & inherits SIGINT ignored, so the script sets its own handler
    script = textwrap.dedent(f"""
        import signal
        signal.signal(signal.SIGINT, signal.default_int_handler)
        import sys
        sys.path.insert(0, {str(Path(__file__).parent)!r})
        from test_pool import edge_fixture, setting
        from ugli import config
        from ugli.kit import open_kit
        from ugli.pool import Pool
        kit = open_kit("ihp-sg13g2")
        corner = config.corner(config.load())
        # four short fixtures, then long ones that a Ctrl-C must cut short: 200 ns at a 1 ps step
        fixtures = [edge_fixture(load=1.0 + index) for index in range(4)]
        fixtures += [edge_fixture(load=1.0 + index, stop=200000.0) for index in range(4)]
        with Pool(kit, jobs=1, cache_folder={str(tmp_path / "cache")!r}, run_folder={str(tmp_path / "run")!r}) as pool:
            pool.run(fixtures, setting(kit, corner))
    """)
    process = subprocess.Popen([sys.executable, "-c", script], env=kit.environment(), stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    try:
        deadline = time.monotonic() + 60
        while len(entries(tmp_path / "cache")) < 4 and time.monotonic() < deadline:
            time.sleep(0.1)
        time.sleep(1.0)
        children = [pid for pid in os.listdir("/proc") if pid.isdigit() and working_in(pid, tmp_path / "run")]
        assert children
        process.send_signal(signal.SIGINT)
        started = time.monotonic()
        output, _ = process.communicate(timeout=30)
    finally:
        process.kill()
        process.wait()
    assert time.monotonic() - started < 10, output
    assert process.returncode != 0 and "KeyboardInterrupt" in output
    assert "Exception in thread" not in output and "ValueError" not in output, output
    for child in children:
        assert not Path(f"/proc/{child}").exists() or "zombie" in Path(f"/proc/{child}/status").read_text()
    cache = Cache(tmp_path / "cache")
    for path in entries(tmp_path / "cache"):
        assert cache.get(path.stem) is not None
    assert cache.damaged == []


class InterruptedWait:
    """A serving thread's end, waited for by a stop that a second Ctrl-C reaches once."""

    def __init__(self):
        self.done = False
        self.interrupted = False

    def is_set(self):
        return self.done

    def wait(self):
        if not self.interrupted:
            self.interrupted = True
            raise KeyboardInterrupt("second Ctrl-C")
        self.done = True


def test_second_interrupt_waits_for_the_serving_threads_before_the_pipes_close(pool):
    closed_after = []
    served = InterruptedWait()
    pool._served = [served]
    pool._workers = [SimpleNamespace(kill=lambda: closed_after.append(served.done))]
    try:
        with pytest.raises(KeyboardInterrupt, match="second Ctrl-C"):
            pool._stop()
    finally:
        pool._workers = []
    assert closed_after == [True]


def test_interrupt_leaves_the_pipes_to_the_serving_threads(pool, kit, corner, monkeypatch):
    # the serving thread is held between taking its stream and reading it, while the interrupt lands on the
    # main thread waiting for it
    failures, held = [], []
    monkeypatch.setattr(threading, "excepthook", failures.append)
    original = worker_module.select.select

    def select(*arguments):
        if not held:
            held.append(threading.current_thread())
            time.sleep(0.5)
            _thread.interrupt_main()
            time.sleep(1.0)
        try:
            return original(*arguments)
        except Exception as error:
            failures.append(error)
            raise

    monkeypatch.setattr(worker_module, "select", SimpleNamespace(select=select))
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    started = time.monotonic()
    try:
        with pytest.raises(KeyboardInterrupt) as interrupt:
            pool.run([edge_fixture(stop=200000.0)], setting(kit, corner))
    finally:
        signal.signal(signal.SIGINT, previous)
    assert time.monotonic() - started < 10
    # a serving thread that fails while the run stops is the cause of the interrupt
    assert interrupt.value.__cause__ is None

    # Thread.join is no help here: a join cut short by KeyboardInterrupt marks a running thread as ended
    deadline = time.monotonic() + 10
    while held[0] in threading.enumerate() and time.monotonic() < deadline:
        time.sleep(0.1)
    assert held[0] not in threading.enumerate()
    assert [str(failure) for failure in failures] == []


def test_killed_ugli_leaves_no_ngspice(kit, tmp_path):
    # nothing can catch a SIGKILL, so the kernel ends each ngspice with the thread that started it
    script = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {str(Path(__file__).parent)!r})
        from test_pool import edge_fixture, setting
        from ugli import config
        from ugli.kit import open_kit
        from ugli.pool import Pool
        kit = open_kit("ihp-sg13g2")
        corner = config.corner(config.load())
        fixtures = [edge_fixture(load=1.0 + index, stop=200000.0) for index in range(4)]
        Pool(kit, jobs=2, run_folder={str(tmp_path / "run")!r}).run(fixtures, setting(kit, corner))
    """)
    process = subprocess.Popen([sys.executable, "-c", script], env=kit.environment(), stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    deadline = time.monotonic() + 60
    children = []
    while len(children) < 2 and time.monotonic() < deadline:
        time.sleep(0.2)
        children = [pid for pid in os.listdir("/proc") if pid.isdigit() and working_in(pid, tmp_path / "run")]
    assert len(children) == 2
    time.sleep(1.0)
    # stopped, they can neither read an end of input nor die of a broken pipe; only a kill reaches them
    for child in children:
        os.kill(int(child), signal.SIGSTOP)
    process.kill()
    process.wait()
    time.sleep(1.0)
    alive = [pid for pid in children if Path(f"/proc/{pid}").exists()
             and "zombie" not in Path(f"/proc/{pid}/status").read_text()]
    for pid in alive:
        os.kill(int(pid), signal.SIGKILL)
    assert alive == []
