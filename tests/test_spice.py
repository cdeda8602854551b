import multiprocessing
import os
import pickle
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy
import pytest

from erta.spice import ngspice
from erta.spice.ngspice import NgSpice, SpiceError, TimestepTooSmall

CASES = Path(__file__).parent / "cases" / "spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

MEMORY_RUNS = 200
MEMORY_WARM_UP = 10
MEMORY_LIMIT = 5_000_000


# Decks from the kit in place

def subcircuit(name):
    lines = CELLS.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1])


def inverter_deck(corner="mos_tt", step="10p"):
    template = (CASES / "inverter.cir").read_text()
    text = template.format(pdk_root=PDK_ROOT, corner=corner, cell=subcircuit("sg13g2_inv_1"),
                           step=step)
    return text.splitlines()


def case_deck(name):
    return (CASES / name).read_text().splitlines()


# Every NgSpice lives in a spawned child, because the library can only be
# initialised once per process.

def in_child(scenario, *args):
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as executor:
        return executor.submit(scenario, *args).result()


def start(folder, pdk="ihp-sg13g2"):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    os.environ.update(PDK=pdk, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    os.chdir(folder)
    return NgSpice()


def resident_bytes():
    pages = int(Path("/proc/self/statm").read_text().split()[1])
    return pages * os.sysconf("SC_PAGE_SIZE")


def crossing(time, values, level, after):
    index = numpy.nonzero((time > after) & (values < level))[0][0]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# Scenarios run in the child

def run_inverter(folder):
    sim = start(folder)
    sim.circuit(inverter_deck())
    sim.command("run")
    vectors = {name: sim.vector(name) for name in ("time", "out", "in", "i(vdd)")}
    return vectors, sim.version()


def run_until_settled(folder):
    """The inverter's output falls after 1 ns; a stop condition ends the transient there, and a second
    transient after `delete all` runs its whole window again."""
    sim = start(folder)
    sim.circuit(inverter_deck())
    # ngspice numbers its conditions, and from 10 on it writes no space before the colon
    for _ in range(11):
        sim.command("stop when v(out) < 0.012")
        sim.command("tran 10p 5n")
        stopped = (sim.vector("time")[-1], sim.vector("out")[-1])
        sim.command("delete all")
        sim.clear()
    sim.command("tran 10p 5n")
    whole = sim.vector("time")[-1]
    sim.clear()
    return stopped, whole


def run_unknown_subcircuit(folder):
    sim = start(folder)
    sim.circuit(case_deck("unknown_subcircuit.cir"))


def run_timestep_too_small(folder):
    sim = start(folder)
    sim.circuit(case_deck("timestep_too_small.cir"))
    sim.command("run")


def run_after_timestep_too_small(folder):
    sim = start(folder)
    sim.circuit(case_deck("timestep_too_small.cir"))
    try:
        sim.command("run")
    except TimestepTooSmall:
        sim.clear()
    else:
        return None
    sim.command("alter @v1[pwl] = [ 0 0 1n 0 ]")
    sim.command("tran 1p 10n")
    return sim.vector("time")[-1], sim.vector("a").max()


def run_commands(folder, commands):
    sim = start(folder)
    sim.circuit(inverter_deck())
    outcome = []
    for command in commands:
        try:
            sim.command(command)
            outcome.append("ok")
        except TimestepTooSmall:
            outcome.append("TimestepTooSmall")
        except SpiceError:
            outcome.append("SpiceError")
    return outcome


def run_missing_vector(folder):
    sim = start(folder)
    sim.circuit(inverter_deck())
    sim.command("run")
    sim.vector("nosuch")


def run_controlled_exit(folder):
    sim = start(folder)
    outcome = []
    for action in (lambda: sim.command(f"source {folder}/missing.cir"),
                   lambda: sim.command("echo alive"),
                   lambda: sim.circuit(inverter_deck()),
                   lambda: sim.vector("time")):
        try:
            action()
            outcome.append("ok")
        except SpiceError as error:
            outcome.append(error.message)
    return sim.dead, outcome


def run_twice(folder):
    start(folder)
    NgSpice()


def run_missing_library(folder, library):
    os.environ["ERTA_LIBNGSPICE"] = library
    start(folder)


def run_gmin_stepping(folder):
    sim = start(folder)
    deck = [
        "* erta delay gate operating point",
        f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        subcircuit("sg13g2_dlygate4sd2_1"),
        "Xdut out in vdd 0 sg13g2_dlygate4sd2_1",
        "Vdd vdd 0 1.2",
        "Vin in 0 0",
        ".tran 20p 1n",
        ".end",
    ]
    sim.circuit(deck)
    printed = sim.command("run")
    return [line for line in printed if line.startswith("stderr")]


def run_memory(folder):
    # At a 10p step the plots of 200 runs add up to about 8.5 MB, so the limit
    # notices a missing clear() and the test still takes only a few seconds.
    sim = start(folder)
    sim.circuit(inverter_deck(step="10p"))
    loads = ["4f", "6f"]
    for run in range(MEMORY_WARM_UP + MEMORY_RUNS):
        if run == MEMORY_WARM_UP:
            before = resident_bytes()
        sim.command(f"alter cload {loads[run % 2]}")
        sim.command("run")
        sim.vector("out")
        sim.clear()
    return before, resident_bytes()


# Tests

def test_inverter_transient(tmp_path):
    vectors, version = in_child(run_inverter, str(tmp_path))
    time, out, vin = vectors["time"], vectors["out"], vectors["in"]

    assert len(time) > 100
    assert len(out) == len(time) == len(vin) == len(vectors["i(vdd)"])
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(5e-9)
    assert out[0] == pytest.approx(1.2, abs=1e-3)
    assert out[numpy.searchsorted(time, 2e-9)] < 0.05
    assert out[-1] > 1.15
    assert 1.03e-9 < crossing(time, out, 0.6, 1e-9) < 1.2e-9
    assert re.fullmatch(r"ngspice-\d+", version)


def test_stop_condition_ends_the_transient_early(tmp_path):
    (end, last), whole = in_child(run_until_settled, str(tmp_path))
    assert 1e-9 < end < 2e-9 and last < 0.012
    assert whole == pytest.approx(5e-9)


@pytest.mark.parametrize("line", ["stderr 1 : condition met: stop  when v(out) < 0.0108",
                                  "stderr 10: condition met: stop  when v(out) > 1.0692"])
def test_stop_lines_are_harmless_only_while_a_condition_is_set(line):
    assert ngspice._is_error(line)
    assert not ngspice._is_error(line, ngspice.STOPPED)


@pytest.mark.parametrize("lines, failures", [
    (["stderr 3 : condition met: stop  when v(out) < 0.0108", "stderr doAnalyses: Too many iterations without convergence"], 0),
    (["stderr doAnalyses: Too many iterations without convergence", "stderr 3 : condition met: stop  when v(out) < 0.0108"], 1),
    (["stderr doAnalyses: Too many iterations without convergence"], 1),
])
def test_convergence_failure_is_a_pause_only_after_a_met_condition(lines, failures):
    assert len(ngspice.stopped_errors(lines)) == failures


def test_unknown_subcircuit(tmp_path):
    with pytest.raises(SpiceError) as caught:
        in_child(run_unknown_subcircuit, str(tmp_path))
    text = str(caught.value)
    assert caught.value.deck == "* erta unknown subcircuit"
    assert "deck: * erta unknown subcircuit" in text
    assert "unknown subckt" in text
    assert any("stderr Error: unknown subckt" in line for line in caught.value.log)


def test_timestep_too_small(tmp_path):
    with pytest.raises(TimestepTooSmall) as caught:
        in_child(run_timestep_too_small, str(tmp_path))
    assert "Timestep too small" in str(caught.value)
    assert "simulation(s) aborted" in str(caught.value)


def test_rerun_after_timestep_too_small(tmp_path):
    outcome = in_child(run_after_timestep_too_small, str(tmp_path))
    assert outcome is not None
    end, highest = outcome
    assert end == pytest.approx(10e-9)
    assert highest == 0.0


def test_command_errors(tmp_path):
    commands = [
        "run",
        "meas tran fall when v(out)=0.6 fall=1",
        "meas tran never when v(out)=5 fall=1",
        "nosuchcommand",
        "let broken = 1/0",
        "alter nosuchdevice 1",
        "echo still usable",
    ]
    outcome = in_child(run_commands, str(tmp_path), commands)
    assert outcome == ["ok", "ok", "SpiceError", "SpiceError", "SpiceError", "SpiceError", "ok"]


def test_missing_vector(tmp_path):
    with pytest.raises(SpiceError, match="nosuch"):
        in_child(run_missing_vector, str(tmp_path))


def test_controlled_exit_kills_instance(tmp_path):
    dead, outcome = in_child(run_controlled_exit, str(tmp_path))
    assert dead
    assert "exited" in outcome[0]
    assert all("cannot be used again" in message for message in outcome[1:])


def test_second_instance_refused(tmp_path):
    with pytest.raises(SpiceError, match="already initialised"):
        in_child(run_twice, str(tmp_path))


def test_wrong_kit_fails_at_start(tmp_path):
    with pytest.raises(SpiceError) as caught:
        in_child(start, str(tmp_path), "nokit")
    assert "nokit" in str(caught.value)
    assert "osdi" in str(caught.value)


def test_missing_library(tmp_path):
    library = str(tmp_path / "libngspice.so.0")
    with pytest.raises(SpiceError, match=f"cannot load {library}"):
        in_child(run_missing_library, str(tmp_path), library)


def test_gmin_stepping_is_harmless(tmp_path):
    stderr = in_child(run_gmin_stepping, str(tmp_path))
    assert "stderr Note: Starting dynamic gmin stepping" in stderr


def test_memory_stays_flat(tmp_path):
    before, after = in_child(run_memory, str(tmp_path))
    assert after - before < MEMORY_LIMIT, f"grew by {(after - before) / 1e6:.2f} MB"


# Line classification

@pytest.mark.parametrize("line", [
    "stdout Circuit: * erta inverter testbench",
    "stdout Circuit: * timestep too small, error: simulation(s) aborted",
    "stdout Using SPARSE 1.3 as Direct Linear Solver",
    "stdout error_out                                 1.2",
    " Reference value :  1.00000e-09",
    "stderr Note: Starting dynamic gmin stepping",
    "stderr Note: Dynamic gmin stepping completed",
    "stderr Warning: Dynamic gmin stepping failed",
    "stderr Note: Starting true gmin stepping",
    "stderr Warning: True gmin stepping failed",
    "stderr Note: Starting source stepping",
    "stderr Note: Source stepping completed",
    "stderr Warning: source stepping failed",
    "stderr Note: Transient op started",
])
def test_harmless_lines(line):
    assert not ngspice._is_error(line)


@pytest.mark.parametrize("line", [
    "stderr Error: unknown subckt: xdut out in vdd 0 sg13g2_nosuch_1",
    "stderr Error: Transient op failed, timestep too small",
    "stderr run simulation(s) aborted",
    "stderr nosuch: no such command available in ngspice",
    "stderr out of interval",
    "stderr Warning: Model issue on line 254 :",
    "stderr Note: Starting dynamic gmin stepping now",
    "stderr Warning: vector out is not available",
    "stdout meas tran never when v(out)=5 fall=1 failed!",
    "stdout Error: circuit not parsed.",
    "stdout run simulation(s) aborted",
])
def test_error_lines(line):
    assert ngspice._is_error(line)


def test_error_text_and_pickling():
    error = TimestepTooSmall("'run': stderr Timestep too small", "* erta deck", "slew 10p load 5f",
                             [f"stdout line {n}" for n in range(30)])
    text = str(error)
    assert "deck: * erta deck" in text
    assert "point: slew 10p load 5f" in text
    assert "stdout line 29" in text
    assert "stdout line 0\n" not in text

    copy = pickle.loads(pickle.dumps(error))
    assert type(copy) is TimestepTooSmall
    assert (copy.message, copy.deck, copy.point, copy.log) == (
        error.message, error.deck, error.point, error.log)
    assert str(copy) == text
