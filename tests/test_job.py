import numpy as np
import pytest

from erta.characterise import job as arc
from erta.spice.ngspice import SpiceError, TimestepTooSmall

THRESHOLDS = {f"{key}_{edge}": value for key, value in (
    ("input_threshold_pct", 0.5), ("output_threshold_pct", 0.5),
    ("slew_lower_threshold_pct", 0.2), ("slew_upper_threshold_pct", 0.8)) for edge in ("rise", "fall")}


class FakeSpice:
    """Stands in for libngspice: an inverter-like output that follows the input ramp 100 ps late."""

    def __init__(self, stops=0):
        self.stops, self.commands, self.pwl = stops, [], None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter @vin[pwl]"):
            self.pwl = [float(value) for value in text.split("[", 2)[2].strip(" ]").split()]
        if text.startswith("tran"):
            self.stop = float(text.split()[2])
            if self.stops:
                self.stops -= 1
                raise TimestepTooSmall("Timestep too small", log=["stderr Error: Timestep too small"])
        return []

    def vector(self, name):
        time = np.linspace(0, self.stop, 20001)
        source = np.interp(time, self.pwl[0::2], self.pwl[1::2])
        if name == "time":
            return time
        if name == "v(out)":
            return 1.0 - np.interp(time - 100e-12, time, source)
        return np.gradient(source, time) * 1e-15

    def clear(self):
        self.commands.append("destroy all")

    def log_tail(self, count=20):
        return ["stderr Error: Timestep too small"]


def make_job():
    return arc.ArcJob("sg13g2_inv_1 A->Y at slow_1p08V_125C", [], [(100e-12, 1e-15)], 1.0, False, THRESHOLDS, 1.0, 0.3e-12)


def trans(sim):
    return [text for text in sim.commands if text.startswith("tran") or text.startswith("option method=gear")]


def test_point_without_stops():
    sim = FakeSpice()
    result = arc.run_point(sim, make_job(), 100e-12, 1e-15)
    assert result["delay_fall"] == pytest.approx(100e-12, rel=0.02)
    assert result["delay_rise"] == pytest.approx(100e-12, rel=0.02)
    assert result["reruns"] == 0


def test_stopped_point_is_rerun_with_gear_then_a_longer_step():
    sim = FakeSpice(stops=2)
    result = arc.run_point(sim, make_job(), 100e-12, 1e-15)
    steps = [float(text.split()[1]) for text in sim.commands if text.startswith("tran")]
    assert "option method=gear" in sim.commands
    assert steps[2] == pytest.approx(1.5 * steps[0])
    assert result["reruns"] == 2


def test_point_that_stops_every_time_names_deck_and_point():
    sim = FakeSpice(stops=3)
    with pytest.raises(SpiceError) as error:
        arc.run_point(sim, make_job(), 100e-12, 1e-15)
    text = str(error.value)
    assert "sg13g2_inv_1 A->Y" in text and "slew 100 ps" in text and "load 1 fF" in text


def test_step_rule_limits():
    assert arc.step_for(10e-12) == arc.STEP_MIN
    assert arc.step_for(100e-12) == pytest.approx(5e-12)
    assert arc.step_for(1e-9) == arc.STEP_MAX


class SlowToSettleSpice(FakeSpice):
    """A fast output edge on the first transient (a step rerun), then two that never settle, then a good one."""

    def __init__(self):
        super().__init__()
        self.transients = 0

    def command(self, text):
        if text.startswith("tran"):
            self.transients += 1
        return super().command(text)

    def vector(self, name):
        if name != "v(out)":
            return super().vector(name)
        time = super().vector("time")
        if self.transients in (2, 3):
            return np.full_like(time, 0.5)
        # A 10 ps edge after each input edge
        source = np.interp(time, self.pwl[0::2], self.pwl[1::2])
        return 1.0 - np.round(source)


def test_step_rerun_leaves_both_window_doublings():
    sim = SlowToSettleSpice()
    result = arc.run_point(sim, make_job(), 100e-12, 1e-15)
    assert sim.transients == 4
    assert result["reruns"] == 3
    assert result["step"] == pytest.approx(arc.STEP_MIN)


def test_disable_point_needs_the_held_level():
    job = arc.ArcJob("sg13g2_ebufn_2 disable rise", [], [(100e-12, 5e-15)], 1.0, False, THRESHOLDS, 1.0, 0.6e-12,
                     "disable", 0, "rise")
    with pytest.raises(SpiceError, match="held level"):
        arc.run_point(FakeSpice(), job, 100e-12, 5e-15)


@pytest.mark.parametrize("level, edge", [(0, "rise"), (1, "fall")])
def test_quiet_edge_is_a_transient_of_its_own_from_its_start_level(level, edge):
    sim = FakeSpice()
    job = arc.ArcJob("sg13g2_nor2_1 B quiet when A", [], [(100e-12, 1e-15)], 1.0, False, THRESHOLDS, 1.0, 0.3e-12,
                     "quiet", level, edge)
    result = arc.run_point(sim, job, 100e-12, 1e-15)
    assert len([text for text in sim.commands if text.startswith("tran")]) == 1
    # The source sits at its start level until the one edge, and stays at the other rail after it
    assert sim.pwl[1] == sim.pwl[3] == float(level) and sim.pwl[-1] == float(1 - level)
    assert len(sim.pwl) == 6
    assert set(result) == {f"energy_{edge}", f"charge_{edge}", "step", "reruns", "transients", "time_points"}


def test_quiet_energies_join_the_two_edge_benches_of_a_state():
    from erta.characterise import run
    benches = [run.Bench(f"B quiet {edge} when A", [], "quiet", start_level=level, edge=edge, when="A")
               for level, edge in ((0, "rise"), (1, "fall"))]
    slews, load = [1e-11, 2e-11], 1e-15
    for bench, values in zip(benches, ((-0.4e-15, -0.38e-15), (0.7e-15, 0.75e-15))):
        bench.results = {(slew, load): {f"energy_{bench.edge}": value} for slew, value in zip(slews, values)}
    cell = run.CellRun(None, [], {}, slews, [load], quiet={"B": benches})
    assert run.quiet_energies(cell) == {"B": [("A", {"rise": [-0.4e-15, -0.38e-15], "fall": [0.7e-15, 0.75e-15]})]}
