import numpy as np
import pytest

from erta import cli
from erta.characterise import run, simulation
from erta.spice.ngspice import TimestepTooSmall


class StoppingSpice:
    """Every transient stops with 'Timestep too small', on every rerun."""

    def __init__(self):
        self.transients = 0

    def circuit(self, lines):
        self.deck = lines

    def command(self, text):
        if text.startswith("tran"):
            self.transients += 1
            raise TimestepTooSmall("Timestep too small", log=["stderr Error: Timestep too small"])
        return []

    def vector(self, name):
        # The operating points before the transients converge
        return np.array([-1e-9])

    def clear(self):
        pass

    def remove_circuit(self):
        pass

    def log_tail(self, count=20):
        return ["stderr Error: Timestep too small"]


class InProcessPool:
    def __init__(self, *arguments):
        self.spice = StoppingSpice()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, jobs, progress=None):
        if function is simulation.worker_version:
            return ["ngspice-test"]
        return [function(self.spice, job) for job in jobs]


def test_cell_whose_point_always_stops_is_left_out(tmp_path):
    runs, written = run.characterise("slow_1p08V_125C", ["sg13g2_inv_1"], tmp_path, workers=1,
                                     log=lambda *text: None, pool_class=InProcessPool)
    assert written == []
    error = runs[0].error
    assert "timestep too small after 3 tries" in error
    assert "sg13g2_inv_1 A->Y at slow_1p08V_125C" in error and "slew 18.6 ps" in error
    folder = tmp_path / "cells" / "slow_1p08V_125C"
    assert not (folder / "sg13g2_inv_1.lib").exists()
    assert "timestep too small" in (folder / "sg13g2_inv_1.miss").read_text()

    # The merge then has nothing to write, and says so
    with pytest.raises(SystemExit, match="no cell library"):
        cli.main(["merge", "--corner", "slow_1p08V_125C", "--cells", "sg13g2_inv_1", "--build", str(tmp_path)])
    assert not (tmp_path / "lib").exists()


def test_merge_refuses_a_cell_never_characterised(tmp_path):
    with pytest.raises(SystemExit, match="not characterised"):
        cli.main(["merge", "--corner", "slow_1p08V_125C", "--cells", "sg13g2_inv_1", "--build", str(tmp_path)])
    assert not (tmp_path / "lib").exists()


class Terminal:
    def __init__(self, tty):
        self.tty, self.text = tty, ""

    def isatty(self):
        return self.tty

    def write(self, text):
        self.text += text

    def flush(self):
        pass


def test_progress_is_quiet_without_a_terminal():
    stream = Terminal(False)
    progress = simulation.Progress([24, 10], 5, "sg13g2_inv_1", stream)
    progress(1, 2)
    progress(2, 2)
    assert stream.text == ""


def test_progress_on_a_terminal():
    stream = Terminal(True)
    progress = simulation.Progress([24, 10], 5, "sg13g2_inv_1", stream)
    progress(1, 2)
    assert "24/34 points done, 5 from the cache" in stream.text
    progress(2, 2)
    assert stream.text.endswith("34/34 points done, 5 from the cache \n")


def test_given_netlist_is_written_and_simulated(tmp_path):
    from erta.kit import Kit

    # The same devices with the ports in another order and a line of its own
    kit_text = Kit().subckt("sg13g2_inv_1")
    assert kit_text.startswith(".subckt sg13g2_inv_1 Y A VDD VSS\n")
    given = "* erta test netlist\n" + kit_text.replace("sg13g2_inv_1 Y A VDD VSS", "sg13g2_inv_1 A Y VDD VSS", 1)
    pool = {}

    def keep(*arguments):
        pool["used"] = InProcessPool(*arguments)
        return pool["used"]

    runs, _ = run.characterise("slow_1p08V_125C", ["sg13g2_inv_1"], tmp_path, workers=1, log=lambda *text: None,
                               pool_class=keep, netlists={"sg13g2_inv_1": given})
    assert (tmp_path / "netlist" / "slow_1p08V_125C" / "sg13g2_inv_1.sp").read_text() == given
    deck = "\n".join(pool["used"].spice.deck)
    assert given.strip() in deck
    assert "xdut in out vdd vss sg13g2_inv_1" in deck
    assert "timestep too small" in runs[0].error


def test_netlists_without_a_cell_fail(tmp_path):
    from erta.characterise.planning import PlanError

    with pytest.raises(PlanError, match="no netlist given for sg13g2_inv_1"):
        run.characterise("slow_1p08V_125C", ["sg13g2_inv_1"], tmp_path, workers=1, log=lambda *text: None,
                         pool_class=InProcessPool, netlists={"sg13g2_nand2_1": "* nand2\n"})
