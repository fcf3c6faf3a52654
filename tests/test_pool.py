import json
import resource
import shutil
import threading
import time
from pathlib import Path

import pytest

from ugli.kit import Kit
from ugli.config import Corner
from ugli.measure import Measurements
from ugli.pool import Cache, Deck, Fixture, Pool, SimulationError, cache_key
from ugli.stage import connections

CELL = "sg13g2_nand3_1"
SLEW_PS = 18.6
LOAD_FF = 1.0
STOP_PS = 300.0
MEASURES = ["delay", "slew", "supply", "input"]

# Y rises once, so its third rising crossing never comes
LATE = ".meas tran f0_late trig v(f0in) val=0.6 fall=1 targ v(f0y) val=0.6 rise=3\n"


def edge_fixture(kit, corner, library, measures=MEASURES, optional=frozenset()):
    """A falls with B and C held high, so Y rises into 1 fF."""
    ports, _ = kit.subckt(CELL)
    thresholds = library.thresholds
    vdd = corner.vdd
    params = dict(
        label=f"A->Y B=1 C=1 rise slew {SLEW_PS:g} ps load {LOAD_FF:g} fF", cell=CELL,
        connections=connections(ports, "Y", {"A": "in", "B": "high", "C": "high"}),
        t0_ps=20.0, ramp_ps=thresholds.ramp_ps(SLEW_PS, "fall"), load_ff=LOAD_FF,
        stop_ps=STOP_PS, step_ps=1.0, in_edge="fall", out_edge="rise", v_start=vdd, v_end=0.0,
        v_in=vdd * thresholds.input_fall, v_out=vdd * thresholds.output_rise,
        v_first=vdd * thresholds.lower_rise, v_second=vdd * thresholds.upper_rise,
    )
    return Fixture("sis_edge.sp.j2", params, list(measures), frozenset(optional), stop_ps=STOP_PS)


def nand3_deck(kit, corner, library, title="nand3_1 sis edge", extra="", **fixture):
    _, netlist = kit.subckt(CELL)
    # Extra lines ride on the netlist text, because the deck template has no slot of its own for them.
    return Deck(title, corner, {CELL: netlist + extra}, [edge_fixture(kit, corner, library, **fixture)], 1.0)


def entries(folder: Path) -> list[Path]:
    return sorted(path for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


@pytest.fixture
def pool(kit, tmp_path):
    return Pool(kit, jobs=1, cache_folder=tmp_path / "cache", run_folder=tmp_path / "run")


# Runs and cache hits

def test_edge_measures(pool, kit, corner, library):
    result = pool.run([nand3_deck(kit, corner, library)])[0]
    values = result.require()[0]
    assert set(values) == set(MEASURES)
    assert 5e-12 < values["delay"] < 100e-12
    assert values["slew"] > 0
    assert not result.cached


def test_second_run_hits(pool, kit, corner, library):
    deck = nand3_deck(kit, corner, library)
    first = pool.run([deck])[0]
    assert (pool.simulated, pool.hits) == (1, 0)

    second = pool.run([deck])[0]
    assert (pool.simulated, pool.hits) == (1, 1)
    assert second.cached
    assert second.values == first.values


def test_run_folder_has_spiceinit(pool, kit, tmp_path):
    copied = tmp_path / "run" / "worker0" / ".spiceinit"
    assert copied.read_bytes().startswith(kit.spiceinit.read_bytes())
    assert copied.read_text().rstrip().endswith("set num_threads=1")


def test_ngspice_runs_one_thread(pool, kit, corner, library):
    # eight fixtures took 1.26 s of CPU a second of wall time without the setting, 0.89 with it
    _, netlist = kit.subckt(CELL)
    fixtures = [edge_fixture(kit, corner, library) for _ in range(8)]
    deck = Deck("one thread", corner, {CELL: netlist}, fixtures, 1.0)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    pool.run([deck])
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert cpu <= 1.1 * wall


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


def test_key_ignores_kit_location(kit, corner, library, tmp_path):
    text = nand3_deck(kit, corner, library).render()
    copy = copy_kit(kit, tmp_path, "libs.tech/ngspice/models/cornerMOSlv.lib", b"")
    assert cache_key(copy, text) == cache_key(kit, text)


@pytest.mark.parametrize("changed", [
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
])
def test_key_follows_included_model(kit, corner, library, tmp_path, changed):
    text = nand3_deck(kit, corner, library).render()
    copy = copy_kit(kit, tmp_path, changed, b"* changed by the testbench\n")
    assert cache_key(copy, text) != cache_key(kit, text)


def test_key_follows_osdi(kit, corner, library, tmp_path):
    text = nand3_deck(kit, corner, library).render()
    copy = copy_kit(kit, tmp_path, "libs.tech/ngspice/osdi/psp103.osdi", b"\0")
    assert copy.root / "libs.tech/ngspice/osdi/psp103.osdi" in copy.osdi_files()
    assert cache_key(copy, text) != cache_key(kit, text)


# Failed measures

def test_failed_measure_is_not_cached(pool, kit, corner, library, tmp_path):
    deck = nand3_deck(kit, corner, library, extra=LATE, measures=MEASURES + ["late"])
    result = pool.run([deck])[0]
    assert result.values == [None]
    with pytest.raises(SimulationError, match="nand3_1 sis edge: fixture 0: late"):
        result.require()
    assert entries(tmp_path / "cache") == []


def test_failed_measure_is_reported_as_failed(pool, kit, corner, library):
    deck = nand3_deck(kit, corner, library, extra=LATE, measures=MEASURES + ["late"])
    result = pool.run([deck])[0]
    assert result.errors == ["late failed"]


def test_optional_measure_may_fail(pool, kit, corner, library, tmp_path):
    deck = nand3_deck(kit, corner, library, extra=LATE, measures=MEASURES + ["late"], optional={"late"})
    values = pool.run([deck])[0].require()[0]
    assert set(values) == set(MEASURES)
    assert len(entries(tmp_path / "cache")) == 1

    again = pool.run([deck])[0]
    assert again.cached and again.values == [values]


def test_cached_entry_lacks_required_measure(pool, kit, corner, library):
    optional = nand3_deck(kit, corner, library, extra=LATE, measures=MEASURES + ["late"], optional={"late"})
    required = nand3_deck(kit, corner, library, extra=LATE, measures=MEASURES + ["late"])
    pool.run([optional])[0].require()

    result = pool.run([required])[0]
    with pytest.raises(SimulationError, match="late"):
        result.require()


# Failed runs

def test_ngspice_exit_names_deck(pool, kit, corner, library, tmp_path):
    deck = nand3_deck(kit, corner, library, title="nand3_1 broken netlist", extra="Xbroken f0y 0 no_such_cell\n")
    with pytest.raises(SimulationError, match="nand3_1 broken netlist: ngspice exit 1"):
        pool.run([deck])
    assert entries(tmp_path / "cache") == []


def test_missing_include_names_deck(pool, kit, corner, library, tmp_path):
    deck = nand3_deck(kit, corner, library, title="nand3_1 missing include", extra=".include missing_models.lib\n")
    with pytest.raises(SimulationError, match="nand3_1 missing include"):
        pool.run([deck])
    assert entries(tmp_path / "cache") == []


# Cache entries

def test_racing_puts_leave_one_entry(tmp_path):
    key = "ab" + "0" * 62
    candidates = ({"f0_delay": 1.0e-11}, {"f0_delay": 2.0e-11, "f0_slew": 3.0e-11})
    for round_number in range(50):
        folder = tmp_path / f"cache{round_number}"
        cache = Cache(folder)
        barrier = threading.Barrier(len(candidates))

        def put(values):
            barrier.wait()
            cache.put(key, Measurements(dict(values)))

        threads = [threading.Thread(target=put, args=(values,)) for values in candidates]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()

        found = entries(folder)
        assert [path.name for path in found] == [f"{key}.json"]
        assert json.loads(found[0].read_text())["values"] in candidates
        assert cache.get(key)["values"] in candidates


def test_damaged_entry(tmp_path):
    key = "cd" + "0" * 62
    cache = Cache(tmp_path / "cache")
    cache.put(key, Measurements({"f0_delay": 1.0e-11}))
    entry, = entries(tmp_path / "cache")
    entry.write_text('{"values": {"f0_delay": 1.0e-')
    with pytest.raises(SimulationError, match="damaged"):
        cache.get(key)


def test_cache_without_folder():
    cache = Cache(None)
    cache.put("ef" + "0" * 62, Measurements({"f0_delay": 1.0e-11}))
    assert cache.get("ef" + "0" * 62) is None


def test_parameters_follow_the_corner_section():
    # a .param ahead of the .lib line would be overridden by the section's own values
    corner = Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, "x.lib")
    deck = Deck("order", corner, {}, [], 1.0, {"nmos_ctl": 3.0})
    deck.fixtures = [Fixture("leakage.sp.j2", dict(label="x", cell="c", connections=["out", "vdd", "vss"],
                                                   from_ps=1.0, stop_ps=2.0), ["supply"], stop_ps=2.0)]
    lines = deck.render().splitlines()
    assert lines.index(".lib cornerMOSlv.lib mos_tt") < lines.index(".param nmos_ctl=3.0")
