import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "bench" / "cost.py"


def bench():
    spec = importlib.util.spec_from_file_location("cost_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(**changes):
    found = {"points": 100, "transients": 200, "tran_commands": 190, "op": 8, "time_points": 50000,
             "core_seconds": 40.0, "wall_seconds": 25.0}
    return {**found, **changes}


# Ratio table

def test_ratios_are_this_code_over_the_base_in_either_order():
    cost = bench()
    small = figures(time_points=40000, core_seconds=20.0)
    large = figures(time_points=50000, core_seconds=40.0)
    rows = {label: (base, this, ratio) for label, base, this, ratio in cost.ratio_rows(large, small)}
    assert rows["time points"] == (50000, 40000, pytest.approx(0.8))
    assert rows["core-seconds"] == (40.0, 20.0, pytest.approx(0.5))
    assert rows["points"][2] == pytest.approx(1.0)
    rows = {label: (base, this, ratio) for label, base, this, ratio in cost.ratio_rows(small, large)}
    assert rows["time points"] == (40000, 50000, pytest.approx(1.25))
    assert rows["core-seconds"] == (20.0, 40.0, pytest.approx(2.0))
    assert [label for label, *_ in cost.ratio_rows(small, large)] == [label for label, _, _ in cost.FIGURES]


def test_a_zero_count_is_an_error_and_one_is_not():
    cost = bench()
    assert cost.ratio_rows(figures(transients=1), figures())[1][1] == 1
    with pytest.raises(cost.CostError, match="transients: 0 for the base code"):
        cost.ratio_rows(figures(transients=0), figures())
    with pytest.raises(cost.CostError, match="time points: 0 for the this code"):
        cost.ratio_rows(figures(), figures(time_points=0))
    with pytest.raises(cost.CostError, match="core-seconds: no figure for the this code"):
        this = figures()
        del this["core_seconds"]
        cost.ratio_rows(figures(), this)
    # A run without operating points has no ratio for them, but it is not an error
    rows = cost.ratio_rows(figures(op=0), figures(op=3))
    assert ("operating points", 0, 3, None) in rows
    assert "(none)" in "\n".join(cost.table("cell", "4e023eb", "this code", rows))


def test_totals_add_the_cells():
    cost = bench()
    both = cost.total([figures(points=10, core_seconds=1.5), figures(points=32, core_seconds=2.0)])
    assert both["points"] == 42 and both["core_seconds"] == pytest.approx(3.5)


# Summaries

def write_summary(folder, **changes):
    summary = {"cell": "sg13g2_o21ai_1", "points_simulated": 120, "points_cached": 0, "transients": 250,
               "time_points": 9000, "error": "", **changes}
    path = folder / "sg13g2_o21ai_1.json"
    path.write_text(json.dumps(summary))
    return path


def test_summary_counts_are_read(tmp_path):
    cost = bench()
    found = cost.read_summary(write_summary(tmp_path), "sg13g2_o21ai_1")
    assert found == {"points": 120, "cached": 0, "transients": 250, "summary_time_points": 9000}
    # The earlier code's summary has no time points, which then come from the shim alone
    path = write_summary(tmp_path)
    summary = json.loads(path.read_text())
    del summary["time_points"]
    path.write_text(json.dumps(summary))
    assert "summary_time_points" not in cost.read_summary(path, "sg13g2_o21ai_1")


@pytest.mark.parametrize("changes, message", [
    ({"points_simulated": "120"}, "points_simulated is '120', not a count"),
    ({"points_simulated": None}, "points_simulated is None, not a count"),
    ({"transients": -1}, "transients is -1, not a count"),
    ({"transients": True}, "transients is True, not a count"),
    ({"points_cached": 1}, "1 points came from the cache"),
    ({"error": "measurement failed"}, "was left out: measurement failed"),
    ({"cell": "sg13g2_inv_1"}, "summary of 'sg13g2_inv_1', not sg13g2_o21ai_1"),
])
def test_a_wrong_summary_fails(tmp_path, changes, message):
    cost = bench()
    with pytest.raises(cost.CostError, match=message):
        cost.read_summary(write_summary(tmp_path, **changes), "sg13g2_o21ai_1")


def test_a_missing_or_garbled_summary_fails(tmp_path):
    cost = bench()
    with pytest.raises(cost.CostError, match="no summary"):
        cost.read_summary(tmp_path / "sg13g2_o21ai_1.json", "sg13g2_o21ai_1")
    path = write_summary(tmp_path)
    path.write_text(path.read_text()[:40])
    with pytest.raises(cost.CostError, match="unreadable summary"):
        cost.read_summary(path, "sg13g2_o21ai_1")
    path.write_text("[1, 2]")
    with pytest.raises(cost.CostError, match="not a table"):
        cost.read_summary(path, "sg13g2_o21ai_1")
    path.write_bytes(b"\xff\xfe{}")
    with pytest.raises(cost.CostError, match="unreadable summary"):
        cost.read_summary(path, "sg13g2_o21ai_1")


# The shim

class FakeNgSpice:
    def __init__(self):
        self.length = 0
        self.plot = False

    def command(self, text):
        if text.lower().startswith("tran"):
            self.length += 100
            self.plot = "empty" not in text
            if "stuck" in text:
                raise RuntimeError("timestep too small")
        elif text == "destroy all":
            self.plot = False
        return []

    def vector(self, name):
        if name != "time" or not self.plot:
            raise RuntimeError(f"no vector {name}")
        return [0.0] * self.length


def count_file(folder):
    names = os.listdir(folder)
    assert len(names) == 1
    return Path(folder) / names[0]


def test_shim_counts_every_transient_of_a_fake_ngspice(tmp_path):
    cost = bench()
    shim = cost.shim
    shim.install(FakeNgSpice, str(tmp_path), "/somewhere/erta")
    sim = FakeNgSpice()
    sim.command("alter cload = 1e-15")
    sim.command("tran 1e-12 1e-9")
    sim.command("destroy all")
    sim.command("op")
    with pytest.raises(RuntimeError, match="timestep too small"):
        sim.command("tran 1e-12 1e-9 stuck")
    sim.command("destroy all")
    sim.command("TRAN 2e-12 1e-9")
    lines = count_file(tmp_path).read_text().splitlines()
    assert lines[0] == "erta /somewhere/erta"
    assert [line.split()[:2] for line in lines[1:]] == [["tran", "100"], ["op", "0"], ["tran-failed", "200"],
                                                        ["tran", "300"]]
    found = shim.read(str(tmp_path))
    assert (found["tran"], found["tran-failed"], found["op"], found["op-failed"]) == (2, 1, 1, 0)
    assert found["time_points"] == 600 and found["failed_time_points"] == 200
    assert found["processes"] == 1 and found["packages"] == {"/somewhere/erta"}
    assert found["cpu"] == max(float(line.split()[2]) for line in lines[1:])

    # A transient that ran but whose time points cannot be read stops the run
    with pytest.raises(RuntimeError, match="no vector time"):
        sim.command("tran 1e-12 1e-9 empty")


def test_a_missing_or_garbled_count_fails(tmp_path):
    cost = bench()
    shim = cost.shim
    with pytest.raises(shim.CountError, match="no count folder"):
        shim.read(str(tmp_path / "counts"))
    with pytest.raises(shim.CountError, match="no process wrote a count file"):
        shim.read(str(tmp_path))
    path = tmp_path / "1-0.txt"
    for text, message in (("erta /x\ntran 10\n", "unparsed line 'tran 10'"),
                          ("erta /x\ntran ten 0.1\n", "unparsed line"),
                          ("erta /x\nac 10 0.1\n", "unparsed line"),
                          ("erta /x\ntran -10 0.1\n", "unparsed line"),
                          ("erta /x\ntran 10 0.1 more\n", "unparsed line"),
                          ("tran 10 0.1\n", "does not begin"),
                          ("", "does not begin")):
        path.write_text(text)
        with pytest.raises(shim.CountError, match=message):
            shim.read(str(tmp_path))
    path.write_bytes(b"erta /x\n\xff\n")
    with pytest.raises(shim.CountError, match="unreadable"):
        shim.read(str(tmp_path))


def test_counts_must_come_from_the_tree_and_every_worker(tmp_path):
    cost = bench()
    tree = tmp_path / "tree"
    (tree / "erta").mkdir(parents=True)
    counts = tmp_path / "counts"
    counts.mkdir()
    for number in range(3):
        (counts / f"{number}.txt").write_text(f"erta {tree / 'erta'}\ntran 10 0.5\n")
    assert cost.read_counts(counts, tree, workers=2)["time_points"] == 30
    with pytest.raises(cost.CostError, match="3 processes counted, fewer than the characteriser and its 3"):
        cost.read_counts(counts, tree, workers=3)
    (counts / "3.txt").write_text(f"erta {ROOT / 'erta'}\n")
    with pytest.raises(cost.CostError, match="imported erta from"):
        cost.read_counts(counts, tree, workers=2)
    with pytest.raises(cost.CostError, match="no count folder"):
        cost.read_counts(tmp_path / "nothing", tree, workers=2)


def test_the_run_must_hold_its_workers_cpu():
    cost = bench()
    counts = {"processes": 3, "cpu": 10.0}
    cost.check_waited(10.0 - 3 * cost.CPU_SLACK, counts, "run")
    with pytest.raises(cost.CostError, match="not waited for"):
        cost.check_waited(10.0 - 3 * cost.CPU_SLACK - 0.001, counts, "run")


def test_shim_loads_in_a_python_process_and_runs_the_one_it_hides(tmp_path):
    # A sitecustomize further on the path, which the shim hides, leaves a mark
    hidden = tmp_path / "hidden"
    hidden.mkdir()
    (hidden / "sitecustomize.py").write_text("import os\nos.environ['HIDDEN_RAN'] = 'yes'\n")
    counts = tmp_path / "counts"
    counts.mkdir()
    cost = bench()
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join([str(cost.SHIM), str(ROOT), str(hidden)]),
                   cost.shim.VARIABLE: str(counts)}
    script = ("import os, erta.spice.ngspice as n; "
              "print(os.environ.get('HIDDEN_RAN'), n.NgSpice.command.__qualname__)")
    run = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode == 0 and run.stderr == "", run.stderr
    assert run.stdout.split() == ["yes", "install.<locals>.command"]
    assert cost.read_counts(counts, ROOT, workers=0)["packages"] == {str(ROOT / "erta")}


def test_a_forked_worker_writes_a_count_file_of_its_own(tmp_path):
    cost = bench()
    cost.shim.install(FakeNgSpice, str(tmp_path), "/somewhere/erta")
    sim = FakeNgSpice()
    sim.command("tran 1e-12 1e-9")
    child = os.fork()
    if child == 0:
        # Workers started by fork end without exit handlers
        sim.command("tran 1e-12 1e-9")
        os._exit(0)
    _, status = os.waitpid(child, 0)
    assert os.waitstatus_to_exitcode(status) == 0
    found = cost.shim.read(str(tmp_path))
    assert found["processes"] == 2 and found["tran"] == 2 and found["time_points"] == 300


# Saved figures of the base code

def test_saved_figures_are_reused_only_for_the_same_commit_corner_and_workers(tmp_path):
    cost = bench()
    cost.save_figures(tmp_path, figures(), "a" * 40, "slow_1p08V_125C", 4)
    assert cost.saved_figures(tmp_path, "a" * 40, "slow_1p08V_125C", 4) == figures()
    assert cost.saved_figures(tmp_path, "b" * 40, "slow_1p08V_125C", 4) is None
    assert cost.saved_figures(tmp_path, "a" * 40, "typ_1p20V_25C", 4) is None
    assert cost.saved_figures(tmp_path, "a" * 40, "slow_1p08V_125C", 5) is None
    assert cost.saved_figures(tmp_path / "none", "a" * 40, "slow_1p08V_125C", 4) is None


def test_garbled_or_short_saved_figures_fail(tmp_path):
    cost = bench()
    (tmp_path / "figures.json").write_text("{")
    with pytest.raises(cost.CostError, match="unreadable saved figures"):
        cost.saved_figures(tmp_path, "a" * 40, "slow_1p08V_125C", 4)
    short = figures()
    del short["time_points"]
    cost.save_figures(tmp_path, short, "a" * 40, "slow_1p08V_125C", 4)
    with pytest.raises(cost.CostError, match="lack time_points"):
        cost.saved_figures(tmp_path, "a" * 40, "slow_1p08V_125C", 4)
