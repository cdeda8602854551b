import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).parent.parent / "bench" / "speed.py"


def bench():
    spec = importlib.util.spec_from_file_location("speed_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_standalone_deck_writes_each_transient():
    speed = bench()
    deck = ["* title", "r1 a 0 1k", ".end"]
    commands = ["op", "destroy all", "alter cload = 1e-15", "tran 1e-12 1e-9 0 1e-12", "destroy all",
                "tran 5e-13 1e-9 0 5e-13", "option method=trap", "destroy all"]
    saved = [["v(out)"], ["time", "vvdd#branch", "v(out)"]]
    lines = speed.standalone(deck, commands, saved)
    assert lines[:2] == deck[:2] and lines[-1] == ".end"
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[:4] == commands[:4]
    assert control[4] == "write wave_1.raw time v(out)"
    assert control[5:7] == commands[4:6]
    assert control[7] == "write wave_2.raw time vvdd#branch v(out)"
    assert control[8:10] == commands[6:]
    assert control[-1] == "rusage all"

    with pytest.raises(speed.BenchError, match="no .end"):
        speed.standalone(deck[:2], commands, saved)
    with pytest.raises(speed.BenchError, match="no transient"):
        speed.standalone(deck, ["destroy all"], [])
    with pytest.raises(speed.BenchError, match="more transients"):
        speed.standalone(deck, commands, saved[:1])
    with pytest.raises(speed.BenchError, match="ran 2 transients, not the 3"):
        speed.standalone(deck, commands, saved + [["v(out)"]])


class FakeSim:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []

    def vector(self, name):
        return np.array([len(self.commands), 0.0])

    def clear(self):
        self.commands.append("destroy all")


def test_recorder_ties_vector_reads_to_the_transient_before_them():
    speed = bench()
    sim = FakeSim()
    recorder = speed.Recorder(sim)
    recorder.command("op")
    recorder.vector("v(out)")
    recorder.clear()
    recorder.command("alter cload = 1e-15")
    recorder.command("tran 1e-12 1e-9 0 1e-12")
    recorder.vector("time")
    recorder.vector("v(out)")
    recorder.vector("time")
    recorder.clear()
    recorder.vector("v(in)")
    recorder.command("tran 1e-12 2e-9 0 1e-12")
    recorder.vector("vvdd#branch")
    assert sim.commands == recorder.log
    assert recorder.reads == {3: ["time", "v(out)"], 5: ["vvdd#branch"]}
    assert recorder.plot == 5 and recorder.stuck == []


def test_measure_call_replays_on_the_simulator_it_is_given():
    speed = bench()
    sim, recorder, raw = FakeSim(), object(), object()
    point = {"slew": 1e-11, "stop": 1e-9}
    data = speed.snapshot(((recorder, {"name": "job"}, point), {"held": 0.5, "sim": sim}), (sim, recorder))
    point["stop"] = 2e-9
    args, kwargs = speed.Replay(data, raw).load()
    assert args[0] is raw and kwargs["sim"] is raw
    assert args[1:] == ({"name": "job"}, {"slew": 1e-11, "stop": 1e-9}) and kwargs["held"] == 0.5


def recorded_job(speed, calls_first, calls_second, points=2):
    """A job log: an op outside the points, then two points of two transients each."""
    log = ["op", "destroy all",
           "alter a", "tran 1", "destroy all", "tran 2", "destroy all",
           "alter b", "tran 3", "destroy all", "tran 4", "destroy all"]
    job = type("Job", (), {"name": "job", "points": [(1e-11, 1e-15), (2e-11, 2e-15)][:points]})()
    result = {"log": log, "reads": {3: ["v(out)"], 5: ["time"], 8: ["v(out)"], 10: ["vvdd#branch"]},
              "stuck": [], "outside": [],
              "points": [{"start": 2, "end": 7, "calls": calls_first, "values": {"delay_rise": 1.0}, "analysis": 0.1},
                         {"start": 7, "end": 12, "calls": calls_second, "values": {"delay_rise": 2.0},
                          "analysis": 0.2}]}
    return job, result


def test_point_records_number_transients_within_each_deck():
    speed = bench()
    calls = [{"transient": 8, "arguments": b""}, {"transient": 10, "arguments": b""}]
    job, result = recorded_job(speed, [{"transient": 5, "arguments": b""}], calls)
    first, second = speed.point_records(job, result)
    assert first["commands"] == ["op", "destroy all", "alter a", "tran 1", "destroy all", "tran 2", "destroy all"]
    assert second["commands"] == ["op", "destroy all", "alter b", "tran 3", "destroy all", "tran 4", "destroy all"]
    assert first["saved"] == [["v(out)"], ["time"]] and second["saved"] == [["v(out)"], ["vvdd#branch"]]
    assert [call["transient"] for call in first["calls"]] == [2]
    assert [call["transient"] for call in second["calls"]] == [1, 2]
    assert (second["slew"], second["load"], second["values"]) == (2e-11, 2e-15, {"delay_rise": 2.0})

    # A call that read a transient of another point cannot be replayed
    job, result = recorded_job(speed, [{"transient": 8, "arguments": b""}], calls)
    with pytest.raises(speed.BenchError, match="read no transient of its point"):
        speed.point_records(job, result)
    job, result = recorded_job(speed, [{"transient": None, "arguments": b""}], calls)
    with pytest.raises(speed.BenchError, match="read no transient of its point"):
        speed.point_records(job, result)
    job, result = recorded_job(speed, [], calls, points=1)
    with pytest.raises(speed.BenchError, match="ran 2 points through run_point, not the job's 1"):
        speed.point_records(job, result)
    job, result = recorded_job(speed, [], calls)
    result["outside"] = [{"transient": 3, "arguments": b""}]
    with pytest.raises(speed.BenchError, match="outside run_point"):
        speed.point_records(job, result)
    job, result = recorded_job(speed, [], calls)
    result["stuck"] = [8]
    assert [record["stuck"] for record in speed.point_records(job, result)] == [0, 1]


def test_raw_file_columns_follow_their_names(tmp_path):
    speed = bench()
    tau = 1e-10
    (tmp_path / "rc.sp").write_text("\n".join([
        "* rc step",
        "vin in 0 pwl(0 0 1p 1)",
        "r1 in out 1k",
        "c1 out 0 100f",
        ".control",
        "tran 1p 1n 0 1p",
        "write wave.raw time v(out) vin#branch",
        ".endc",
        ".end",
    ]) + "\n")
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr

    raw = speed.RawSim(tmp_path / "wave.raw")
    time, out, current = raw.vector("time"), raw.vector("v(out)"), raw.vector("vin#branch")
    assert time.size == out.size == current.size > 100
    assert np.all(np.diff(time) > 0)
    late = time > 3e-12
    expected = 1 - np.exp(-(time[late] - 1e-12) / tau)
    assert np.max(np.abs(out[late] - expected)) < 0.02
    # The source delivers the charging current, so its branch current is negative
    assert current[np.argmin(np.abs(time - tau))] == pytest.approx(-math.exp(-1) / 1e3, rel=0.05)
    with pytest.raises(speed.BenchError, match="not in the raw file"):
        raw.vector("v(in)")

    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(speed.BenchError, match="not a binary raw file"):
        speed.RawSim(tmp_path / "text.raw")


def test_batch_log_errors():
    speed = bench()
    assert speed.log_errors("Circuit: * error: in a title\nNo. of Data Rows : 10\n", "") == []
    assert speed.log_errors("Error: unknown subckt: x1\n", "") == ["Error: unknown subckt: x1"]
    assert speed.log_errors("doAnalyses: TRAN:  Timestep too small\n", "") != []
    assert speed.log_errors("", "Note: Starting dynamic gmin stepping\n") == []
    assert speed.log_errors("", "Warning: something else\n") == ["Warning: something else"]


def test_batch_log_of_a_stopped_transient():
    speed = bench()
    met = "12: condition met: stop  when v(out) > 1.0692 when v(out) < 1.0908\n"
    failure = "doAnalyses: Too many iterations without convergence\n"
    assert speed.log_errors("", met + "doAnalyses: pause requested\ntran simulation interrupted\n") == []
    assert speed.log_errors("", met + failure + "tran simulation interrupted\n") == []
    # Before any met condition the failure is the simulator's own
    assert speed.log_errors("", failure + met) == [failure.strip()]


def test_spread_takes_both_ends():
    speed = bench()
    assert speed.spread(list(range(7)), 4) == [0, 2, 4, 6]
    assert speed.spread(list(range(7)), 7) == list(range(7))
    assert speed.spread(list(range(7)), 1) == [0]
    with pytest.raises(speed.BenchError):
        speed.spread(list(range(7)), 8)
    with pytest.raises(speed.BenchError):
        speed.spread(list(range(7)), 0)


def test_compare_keeps_the_worst_point_in_either_order():
    speed = bench()
    near = {"slew": 1e-11, "load": 1e-15, "values": {"delay_rise": 100e-12, "delay_fall": 50e-12}}
    far = {"slew": 2e-11, "load": 2e-15, "values": {"delay_rise": 100e-12, "delay_fall": 50e-12}}
    close = {"delay_rise": 100.1e-12, "delay_fall": 50e-12}
    off = {"delay_rise": 100e-12, "delay_fall": 50.5e-12}
    for records, values in (([near, far], [close, off]), ([far, near], [off, close])):
        rows, worst, mismatches = speed.compare(records, values)
        assert worst == pytest.approx(0.01)
        assert len(rows) == 2 and len(mismatches) == 1 and "delay_fall" in mismatches[0]
    # Just inside the tolerance is no mismatch
    _, worst, mismatches = speed.compare([near], [{"delay_rise": 100.049e-12, "delay_fall": 50e-12}])
    assert worst < speed.TOLERANCE and mismatches == []
    with pytest.raises(speed.BenchError, match="no delay_fall from the replayed measure calls"):
        speed.compare([near], [{"delay_rise": 100e-12}])


def test_replay_runs_each_call_on_its_own_transient(tmp_path, monkeypatch):
    speed = bench()
    opened = []
    monkeypatch.setattr(speed, "RawSim", lambda path: opened.append(path.name) or path.name)
    # The replayed measure returns a rise delay that depends on the file it read
    delays = {"wave_1.raw": 100e-12, "wave_2.raw": 200e-12}

    def measure(sim, edge):
        if edge == "stuck":
            raise speed.arc.NotFinished("edge did not settle")
        return {f"delay_{edge}": delays[sim], "step": 1.0}

    monkeypatch.setattr(speed.arc, "measure", measure)
    calls = [{"transient": 1, "arguments": speed.snapshot(((None, "stuck"), {}), (None,)), "raised": "NotFinished"},
             {"transient": 1, "arguments": speed.snapshot(((None, "rise"), {}), (None,)),
              "result": {"delay_rise": 100e-12}},
             {"transient": 2, "arguments": speed.snapshot(((None, "fall"), {}), (None,)),
              "result": {"delay_fall": 190e-12}}]
    merged, differences = speed.replay(tmp_path, calls)
    assert opened == ["wave_1.raw", "wave_1.raw", "wave_2.raw"]
    assert merged == {"delay_rise": 100e-12, "delay_fall": 200e-12, "step": 1.0}
    assert len(differences) == 1 and differences[0].startswith("measure call 3 delay_fall")

    with pytest.raises(speed.BenchError, match="measure call 1 returned, where the pool's raised NotFinished"):
        speed.replay(tmp_path, [{**calls[1], "raised": "NotFinished"}])
    with pytest.raises(speed.BenchError, match="raised NotFinished: edge did not settle, where the pool's did not"):
        speed.replay(tmp_path, [{"transient": 1, "arguments": calls[0]["arguments"], "result": {}}])
