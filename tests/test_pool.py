import os
import signal
from pathlib import Path

import numpy
import pytest

from erta.spice.ngspice import SpiceError
from erta.spice.pool import JobError, Pool, PoolError, core_count

CASES = Path(__file__).parent / "cases" / "spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def inverter_deck(step="20p"):
    lines = CELLS.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt sg13g2_inv_1 "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    cell = "\n".join(lines[start:end + 1])
    template = (CASES / "inverter.cir").read_text()
    return template.format(pdk_root=PDK_ROOT, corner="mos_tt", cell=cell, step=step).splitlines()


class Unpicklable(Exception):
    def __init__(self, first, second):
        super().__init__(f"{first} and {second}")


# Jobs

def where(sim, job):
    spiceinit = Path(".spiceinit").read_text().splitlines()
    return {
        "job": job,
        "folder": os.getcwd(),
        "pid": os.getpid(),
        "last line": spiceinit[-1],
        "environment": {name: os.environ.get(name) for name in
                        ("PDK", "PDK_ROOT", "OMP_NUM_THREADS", "ERTA_TEST")},
    }


def fall_delay(sim, job):
    load, repeats = job
    sim.circuit(inverter_deck())
    for _ in range(repeats):
        sim.command(f"alter cload {load}")
        sim.command("run")
        time, out = sim.vector("time"), sim.vector("out")
        sim.clear()
    sim.remove_circuit()
    index = numpy.nonzero((time > 1e-9) & (out < 0.6))[0][0]
    return load, float(time[index])


def unknown_subcircuit(sim, job):
    sim.circuit((CASES / "unknown_subcircuit.cir").read_text().splitlines())


def value_error(sim, job):
    raise ValueError(f"bad job {job}")


def unpicklable_error(sim, job):
    raise Unpicklable(job, "more")


def exit_worker(sim, job):
    if job == "exit":
        os._exit(3)
    return job


def crash_worker(sim, job):
    os.kill(os.getpid(), signal.SIGSEGV)


def controlled_exit(sim, job):
    sim.command("source /nonexistent/missing.cir")


# Tests

@pytest.fixture
def pool(tmp_path):
    with Pool(tmp_path / "runs", 2, SPICEINIT, {"ERTA_TEST": "yes"}) as pool:
        yield pool


def test_core_count():
    assert core_count() == len(os.sched_getaffinity(0)) >= 1


def test_workers_own_folders(pool, tmp_path):
    results = pool.map(where, ["a", "b", "c", "d"])
    assert [result["job"] for result in results] == ["a", "b", "c", "d"]

    folders = {result["folder"] for result in results}
    assert folders == {str(tmp_path / "runs" / "w0"), str(tmp_path / "runs" / "w1")}
    assert len({result["pid"] for result in results}) == 2
    assert len({result["pid"] for result in results} | {os.getpid()}) == 3

    for result in results:
        assert result["last line"] == "set num_threads=1"
        assert result["environment"] == {
            "PDK": "ihp-sg13g2",
            "PDK_ROOT": str(PDK_ROOT),
            "OMP_NUM_THREADS": "1",
            "ERTA_TEST": "yes",
        }


@pytest.mark.parametrize("repeats", [(8, 1), (1, 8)])
def test_results_in_job_order(pool, repeats):
    # The slow job goes first in one order and last in the other
    jobs = [("2f", repeats[0]), ("10f", 1), ("20f", 1), ("40f", repeats[1])]
    results = pool.map(fall_delay, jobs)
    assert [load for load, _delay in results] == ["2f", "10f", "20f", "40f"]
    delays = [delay for _load, delay in results]
    assert delays == sorted(delays)
    assert delays[0] < delays[-1]


def test_single_worker(tmp_path):
    with Pool(tmp_path / "runs", 1, SPICEINIT) as pool:
        results = pool.map(where, [1, 2, 3])
    assert [result["job"] for result in results] == [1, 2, 3]
    assert {result["folder"] for result in results} == {str(tmp_path / "runs" / "w0")}


def test_empty_job_list(pool):
    assert pool.map(where, []) == []


def test_spice_error_reaches_caller(pool):
    with pytest.raises(SpiceError) as caught:
        pool.map(unknown_subcircuit, ["first"])
    error = caught.value
    assert "unknown subckt" in error.message
    assert error.deck == "* erta unknown subcircuit"
    assert any("unknown subckt" in line for line in error.log)
    assert any("job 0" in note for note in error.__notes__)

    # The pool is still usable after a failed job
    assert [result["job"] for result in pool.map(where, [5, 6])] == [5, 6]


def test_first_failing_job_is_raised(pool):
    with pytest.raises(ValueError, match="bad job 1"):
        pool.map(value_error, [1, 2, 3])


def test_unpicklable_error(pool):
    with pytest.raises(JobError, match="Unpicklable: x and more") as caught:
        pool.map(unpicklable_error, ["x"])
    assert caught.value.type_name == "Unpicklable"


def test_worker_death_is_an_error(pool):
    with pytest.raises(PoolError, match=r"died \(exit code 3\) while running job 1: 'exit'"):
        pool.map(exit_worker, ["before", "exit", "after"])

    # A fresh worker takes the dead one's place
    assert pool.map(exit_worker, ["a", "b", "c"]) == ["a", "b", "c"]


def test_worker_crash_is_an_error(pool):
    with pytest.raises(PoolError, match=r"w0 died \(killed by SIGSEGV\) while running job 0: 'x'"):
        pool.map(crash_worker, ["x"])


def test_controlled_exit_replaces_worker(pool):
    with pytest.raises(SpiceError, match="exited"):
        pool.map(controlled_exit, [0])
    assert len({result["pid"] for result in pool.map(where, [1, 2])}) == 2


def test_unpicklable_function_fails_before_running(pool):
    with pytest.raises(PoolError, match="job 0 cannot be sent"):
        pool.map(lambda sim, job: job, [1])


def test_missing_spiceinit(tmp_path):
    with pytest.raises(PoolError, match="w0 could not start") as caught:
        Pool(tmp_path / "runs", 1, tmp_path / "missing" / ".spiceinit")
    assert isinstance(caught.value.__cause__, FileNotFoundError)


def test_wrong_kit(tmp_path):
    with pytest.raises(PoolError, match="could not start") as caught:
        Pool(tmp_path / "runs", 1, SPICEINIT, {"PDK": "nokit"})
    assert isinstance(caught.value.__cause__, SpiceError)
    assert "nokit" in str(caught.value.__cause__)


def test_no_workers(tmp_path):
    with pytest.raises(ValueError):
        Pool(tmp_path / "runs", 0, SPICEINIT)


def test_closed_pool(tmp_path):
    pool = Pool(tmp_path / "runs", 1, SPICEINIT)
    pool.close()
    with pytest.raises(PoolError, match="closed"):
        pool.map(where, [1])
