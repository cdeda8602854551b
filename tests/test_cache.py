import dataclasses
import importlib.util
import json
import os
from pathlib import Path

import pytest

from erta import corners
from erta.characterise import simulation
from erta.characterise.job import ArcJob
from erta.characterise.planning import Bench, CellRun
from erta.kit import CellInfo, Pin
from erta.spice import cache
from erta.spice.cache import FORMAT, Cache, CacheError, file_digest, kit_digests

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def inverter_netlist():
    lines = CELLS.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt sg13g2_inv_1 "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1])


def record(netlist):
    return {
        "deck": f"* erta delay\n{netlist}\nXdut out in vdd 0 sg13g2_inv_1\n.end\n",
        "alter": ["alter cload 5f", "alter vin pwl(0 0 1n 0 1.01n 1.2)"],
        "measure": {"kind": "delay", "from": "in", "to": "out", "edge": "fall"},
        "ngspice": "ngspice-45",
        "kit": {"ihp-sg13g2/libs.tech/ngspice/.spiceinit": "0" * 64},
        "format": FORMAT,
    }


def entry_path(root, key):
    return root / key[:2] / f"{key}.json"


def test_netlist_change_misses(tmp_path):
    netlist = inverter_netlist()
    assert "w=740.00n" in netlist
    first = record(netlist)
    second = record(netlist.replace("w=740.00n", "w=750.00n", 1))

    store = Cache(tmp_path / "cache")
    store.put(Cache.key(first), {"delay": 31.5e-12})

    assert Cache.key(first) != Cache.key(second)
    assert store.get(Cache.key(first)) == {"delay": 31.5e-12}
    assert store.get(Cache.key(second)) is None


def test_key_ignores_dict_order():
    assert Cache.key({"a": 1, "b": [1, 2]}) == Cache.key({"b": [1, 2], "a": 1})
    assert Cache.key({"a": [1, 2]}) != Cache.key({"a": [2, 1]})
    assert len(Cache.key({})) == 64


def test_round_trip(tmp_path):
    store = Cache(tmp_path)
    values = {"delay": [1.5e-11, 2.25e-11], "slew": {"rise": 3e-11}, "name": "inv_1"}
    key = Cache.key({"deck": "x"})
    store.put(key, values)
    assert store.get(key) == values

    stored = json.loads(entry_path(tmp_path, key).read_text())
    assert stored == {"key": key, "format": FORMAT, "values": values}
    assert [path.name for path in entry_path(tmp_path, key).parent.iterdir()] == [f"{key}.json"]


def test_put_creates_root(tmp_path):
    root = tmp_path / "missing" / "cache"
    store = Cache(root)
    key = Cache.key({"deck": "y"})
    store.put(key, {"delay": 1e-11})
    assert entry_path(root, key).is_file()


def test_garbled_entry(tmp_path):
    store = Cache(tmp_path)
    key = Cache.key({"deck": "z"})
    path = entry_path(tmp_path, key)
    path.parent.mkdir(parents=True)
    path.write_text('{"key": "' + key[:10])
    with pytest.raises(CacheError, match=str(path)):
        store.get(key)


def test_entry_with_another_key(tmp_path):
    store = Cache(tmp_path)
    key = Cache.key({"deck": "first"})
    other = Cache.key({"deck": "second"})
    path = entry_path(tmp_path, key)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"key": other, "format": FORMAT, "values": {"delay": 2e-11}}))
    with pytest.raises(CacheError, match=str(path)):
        store.get(key)


@pytest.mark.parametrize("entry", [
    {"format": FORMAT, "values": {}},
    {"key": "KEY", "values": {}},
    {"key": "KEY", "format": FORMAT},
    {"key": "KEY", "format": FORMAT + 1, "values": {}},
    {"key": "KEY", "format": FORMAT, "values": [1, 2]},
    ["KEY", FORMAT, {}],
])
def test_malformed_entry(tmp_path, entry):
    store = Cache(tmp_path)
    key = Cache.key({"deck": "w"})
    text = json.dumps(entry).replace("KEY", key)
    path = entry_path(tmp_path, key)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(CacheError, match=str(path)):
        store.get(key)


def test_not_a_number_entry(tmp_path):
    store = Cache(tmp_path)
    key = Cache.key({"deck": "v"})
    path = entry_path(tmp_path, key)
    path.parent.mkdir(parents=True)
    path.write_text(f'{{"key": "{key}", "format": {FORMAT}, "values": {{"delay": NaN}}}}')
    with pytest.raises(CacheError, match=str(path)):
        store.get(key)


@pytest.mark.parametrize("values", [
    {"delay": float("nan")},
    {"delay": float("inf")},
    {"delay": object()},
    [1e-11],
])
def test_put_refuses_bad_values(tmp_path, values):
    store = Cache(tmp_path)
    key = Cache.key({"deck": "u"})
    with pytest.raises(CacheError):
        store.put(key, values)
    assert store.get(key) is None


@pytest.mark.parametrize("key", ["", "abc", "G" * 64, "A" * 64, "0" * 63, "../" + "0" * 61])
def test_bad_key(tmp_path, key):
    with pytest.raises(CacheError, match="not a cache key"):
        Cache(tmp_path).get(key)


def test_record_must_be_json():
    with pytest.raises(CacheError):
        Cache.key({"deck": object()})


def test_file_digest(tmp_path):
    path = tmp_path / "model.lib"
    path.write_text("* first\n")
    first = file_digest(path)
    assert first == file_digest(path)
    assert len(first) == 64

    path.write_text("* second, longer\n")
    second = file_digest(path)
    assert second != first

    # Same size and mtime come from the memo, so the new contents are not read
    stat = path.stat()
    path.write_text("* SECOND, longer\n")
    os.utime(path, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert file_digest(path) == second
    cache._digests.clear()
    assert file_digest(path) not in (first, second)


def test_file_digest_missing(tmp_path):
    with pytest.raises(CacheError, match="nothing.lib"):
        file_digest(tmp_path / "nothing.lib")


def test_kit_digests():
    digests = kit_digests(PDK_ROOT)
    assert "ihp-sg13g2/libs.tech/ngspice/.spiceinit" in digests
    assert "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" in digests
    assert "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in digests
    assert all(name.startswith("ihp-sg13g2/libs.tech/ngspice/") for name in digests)
    assert all(len(digest) == 64 for digest in digests.values())


def test_kit_digests_missing_kit(tmp_path):
    with pytest.raises(CacheError, match="nokit"):
        kit_digests(tmp_path / "nokit")


def test_kit_digests_missing_spiceinit(tmp_path):
    base = tmp_path / "ihp-sg13g2/libs.tech/ngspice"
    (base / "models").mkdir(parents=True)
    (base / "osdi").mkdir()
    (base / "models/cornerMOSlv.lib").write_text("* models\n")
    (base / "osdi/psp103.osdi").write_bytes(b"\0")
    with pytest.raises(CacheError, match="spiceinit"):
        kit_digests(tmp_path)
    (base / ".spiceinit").write_text("* init\n")
    assert sorted(kit_digests(tmp_path)) == [
        "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
    ]


# Measurement code in the key

CORNER = corners.corner("slow_1p08V_125C")


def session_for(store=None, code=None, pool=None):
    return simulation.Session(version="ngspice-45", digests={}, code=code or {}, cache=store, pool=pool,
                              log=lambda *text: None, workers=1, corner=CORNER,
                              thresholds={"input_threshold_pct_rise": 0.5}, derate=1.0)


def cell_run():
    info = CellInfo("erta_inv", 1.0, "", {"A": Pin("A", "input"), "Y": Pin("Y", "output", "!A")})
    run = CellRun(info, [], {}, [1e-11, 1e-10], [1e-15, 1e-13])
    run.leakage_bench = Bench("leakage", ["* leakage deck", ".end"], "leakage")
    run.leakage_vectors = [{"A": 0}, {"A": 1}]
    return run


def key_of(job, point, session):
    return Cache.key(simulation.point_record(job, point, session))


def test_measurement_code_covers_the_job_the_measures_and_the_decks():
    names = {Path(path).name for path in simulation.MEASUREMENT_CODE}
    assert {"job.py", "measure.py", "deck.py", "arc.sp", "leakage.sp"} <= names


def test_measurement_code_change_misses(tmp_path):
    copies = []
    for path in simulation.MEASUREMENT_CODE:
        copy = tmp_path / "code" / Path(path).name
        copy.parent.mkdir(exist_ok=True)
        copy.write_text(Path(path).read_text())
        copies.append(copy)
    run, bench = cell_run(), Bench("A rise", ["* deck", ".end"], "combinational", rising=True)
    session = session_for(code=simulation.code_digest(copies))
    job = simulation.job_for(run, bench, session)
    first = key_of(job, (1e-11, 1e-15), session)
    store = Cache(tmp_path / "cache")
    store.put(first, {"delay_rise": 31.5e-12})

    measure = tmp_path / "code" / "measure.py"
    text = measure.read_text()
    assert "SETTLED = 0.01" in text
    measure.write_text(text.replace("SETTLED = 0.01", "SETTLED = 0.015", 1))
    session.code = simulation.code_digest(copies)
    second = key_of(job, (1e-11, 1e-15), session)
    assert second != first
    assert store.get(first) == {"delay_rise": 31.5e-12}
    assert store.get(second) is None


def test_point_record_holds_every_input_of_the_job():
    from erta.characterise.measure import RELEASE_SHARE, SETTLED

    run, bench = cell_run(), Bench("A rise", ["* deck", ".end"], "disable", rising=True, start_level=1, edge="fall")
    session = session_for()
    session.version, session.digests = "ngspice-45 " + "a" * 64, {"ihp-sg13g2/x": "b" * 64}
    session.code = {"job.py": "c" * 64}
    job = simulation.job_for(run, bench, session, [(1e-11, 1e-15)], {(1e-10, 1e-15): {"slew_rise": 1e-10}})
    assert simulation.point_record(job, (1e-11, 1e-15), session) == {
        "format": FORMAT,
        "job": {"deck": ["* deck", ".end"], "vdd": CORNER.vdd, "rising_output_on_rise": True,
                "thresholds": {"input_threshold_pct_rise": 0.5}, "derate": 1.0, "max_load": 1e-13, "kind": "disable",
                "start_level": 1, "edge": "fall", "step": 0.0},
        "point": (1e-11, 1e-15), "code": {"job.py": "c" * 64},
        "measure": {"settled": SETTLED, "release": RELEASE_SHARE},
        "ngspice": "ngspice-45 " + "a" * 64, "kit": {"ihp-sg13g2/x": "b" * 64},
    }


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(ArcJob)])
def test_every_job_field_but_the_listed_ones_moves_the_key(name):
    run, bench = cell_run(), Bench("A rise", ["* deck", ".end"], "combinational", rising=True)
    session = session_for()
    job = simulation.job_for(run, bench, session, [(1e-11, 1e-15)])
    changed = dataclasses.replace(job, **{name: {
        "name": "other", "deck": ["* other deck", ".end"], "points": [(2e-11, 1e-15)], "vdd": 1.2,
        "rising_output_on_rise": False, "thresholds": {"input_threshold_pct_rise": 0.4}, "derate": 0.5,
        "max_load": 2e-13, "kind": "quiet", "start_level": 1, "edge": "rise", "known": {(1e-10, 1e-15): {}},
        "step": 2e-12, "results": [{}]}[name]})
    moved = key_of(changed, (1e-11, 1e-15), session) != key_of(job, (1e-11, 1e-15), session)
    assert moved == (name not in simulation.UNKEYED), name


def test_leakage_key_holds_the_volts_applied():
    run = cell_run()
    session = session_for()
    job = simulation.job_for(run, run.leakage_bench, session)
    point = simulation.job_point(run.leakage_bench, run.leakage_points[1], CORNER.vdd)
    assert point == {"vpin_a": CORNER.vdd}
    assert simulation.point_record(job, point, session)["point"] == {"vpin_a": CORNER.vdd}


class CountingPool:
    def __init__(self):
        self.points = []

    def map(self, function, jobs, progress=None):
        self.points += [(job.kind, point) for job in jobs for point in job.points]
        return [[{"leakage": 1e-10, "output": 0.0, "transients": 0, "time_points": 0} for _ in job.points]
                for job in jobs]


def simulation_copy(tmp_path, old="", new=""):
    """simulation.py copied with one change, loaded as a module of erta.characterise."""
    text = Path(simulation.__file__).read_text()
    assert not old or text.count(old) == 1
    path = tmp_path / "simulation_copy.py"
    path.write_text(text.replace(old, new))
    spec = importlib.util.spec_from_file_location("erta.characterise.simulation_copy", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def leakage_sent(module, store):
    run, pool = cell_run(), CountingPool()
    module.simulate([run], [(run, run.leakage_bench, run.leakage_points)], session_for(store, pool=pool))
    assert len(run.leakage_bench.results) == 2 and run.simulated + run.cached == 2
    return pool.points


@pytest.mark.parametrize("old, new, sent", [
    ("", "", 0),
    ("vdd if level else 0.0", "0.9 * vdd if level else 0.0", 1),
    ("vdd if level else 0.0", "vdd if level else 0.05", 1),
])
def test_a_change_of_the_applied_levels_misses(tmp_path, old, new, sent):
    store = Cache(tmp_path / "cache")
    assert leakage_sent(simulation, store) == [("leakage", {"vpin_a": 0.0}), ("leakage", {"vpin_a": CORNER.vdd})]
    assert len(leakage_sent(simulation_copy(tmp_path, old, new), store)) == sent


# One simulation a point in each call

class DelayPool:
    def __init__(self):
        self.points = []

    def map(self, function, jobs, progress=None):
        self.points += [point for job in jobs for point in job.points]
        return [[{"delay_fall": 1e-11 + point[0], "transients": 2} for point in job.points] for job in jobs]


def test_a_point_wanted_twice_in_one_call_is_simulated_once(tmp_path):
    store = Cache(tmp_path / "cache")
    counts = []
    for _ in ("cold", "warm"):
        run, pool = cell_run(), DelayPool()
        slowest, other = (Bench(f"A fall when {side}", [f"* {side}", ".end"], "combinational") for side in ("B", "!B"))
        group_table = [(1e-11, 1e-15), (1e-10, 1e-15), (1e-10, 1e-13)]
        default_table = [(1e-10, 1e-13), (1e-11, 1e-15), (1e-11, 1e-13), (1e-11, 1e-13)]
        wanted = [(run, slowest, group_table), (run, other, group_table[:1]), (run, slowest, default_table)]
        simulation.simulate([run], wanted, session_for(store, pool=pool))
        assert set(slowest.results) == {(1e-11, 1e-15), (1e-10, 1e-15), (1e-10, 1e-13), (1e-11, 1e-13)}
        assert set(other.results) == {(1e-11, 1e-15)}
        counts.append((len(pool.points), run.simulated, run.cached, run.transients))
    assert counts == [(5, 5, 0, 10), (0, 0, 5, 0)]
