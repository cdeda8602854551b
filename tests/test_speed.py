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


def test_standalone_deck_writes_the_last_transient():
    speed = bench()
    deck = ["* title", "r1 a 0 1k", ".end"]
    commands = ["alter cload = 1e-15", "tran 1e-12 1e-9 0 1e-12", "destroy all", "tran 5e-13 1e-9 0 5e-13",
                "option method=trap", "destroy all"]
    lines = speed.standalone(deck, commands)
    assert lines[:2] == deck[:2] and lines[-1] == ".end"
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[:4] == commands[:4]
    assert control[4] == f"write wave.raw {speed.SAVED}"
    assert control[5:7] == commands[4:]
    assert control[-1] == "rusage all"

    with pytest.raises(speed.BenchError, match="no .end"):
        speed.standalone(deck[:2], commands)
    with pytest.raises(speed.BenchError, match="no transient"):
        speed.standalone(deck, ["destroy all"])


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


def test_spread_takes_both_ends():
    speed = bench()
    assert speed.spread(list(range(7)), 4) == [0, 2, 4, 6]
    assert speed.spread(list(range(7)), 7) == list(range(7))
    assert speed.spread(list(range(7)), 1) == [0]
    with pytest.raises(speed.BenchError):
        speed.spread(list(range(7)), 8)
    with pytest.raises(speed.BenchError):
        speed.spread(list(range(7)), 0)
