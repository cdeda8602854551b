import numpy as np
import pytest

from erta.characterise import job as arc
from erta.spice.ngspice import SpiceError, TimestepTooSmall

THRESHOLDS = {f"{key}_{edge}": value for key, value in (
    ("input_threshold_pct", 0.5), ("output_threshold_pct", 0.5),
    ("slew_lower_threshold_pct", 0.2), ("slew_upper_threshold_pct", 0.8)) for edge in ("rise", "fall")}
NO_LEAKAGE = {0: 0.0, 1: 0.0}


class FakeSpice:
    """Stands in for libngspice: an inverter-like output that follows the input 100 ps late, with an edge
    of its own length (0 follows the input ramp), and a supply that draws a constant current."""

    def __init__(self, stops=0, edge=0.0, supply=-1e-9):
        self.stops, self.edge, self.supply = stops, edge, supply
        self.commands, self.pwl, self.analysis = [], None, ""

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter @vin[pwl]"):
            self.pwl = [float(value) for value in text.split("[", 2)[2].strip(" ]").split()]
        if text == "op":
            self.analysis = "op"
        if text.startswith("tran"):
            self.analysis = "tran"
            self.stop = float(text.split()[2])
            if self.stops:
                self.stops -= 1
                raise TimestepTooSmall("Timestep too small", log=["stderr Error: Timestep too small"])
        return []

    def vector(self, name):
        if self.analysis == "op":
            return np.array([self.supply if name == "vvdd#branch" else 1.0 - self.pwl[1]])
        time = np.linspace(0, self.stop, 20001)
        source = np.interp(time, self.pwl[0::2], self.pwl[1::2])
        if name == "time":
            return time
        if name == "v(out)":
            if not self.edge:
                return 1.0 - np.interp(time - 100e-12, time, source)
            start = self.pwl[2] + (self.pwl[-2] - self.pwl[2]) / 2 + 100e-12 - self.edge / 0.6 / 2
            moved = np.clip((time - start) / (self.edge / 0.6), 0, 1)
            return 1.0 - moved if self.pwl[-1] > self.pwl[1] else moved
        if name == "vvdd#branch":
            return np.full_like(time, self.supply)
        if name == "v(in)":
            return source
        return np.gradient(source, time) * 1e-15

    def clear(self):
        self.commands.append("destroy all")

    def log_tail(self, count=20):
        return ["stderr Error: Timestep too small"]


def make_job(step=0.0, kind="combinational", level=0, edge=""):
    return arc.ArcJob("sg13g2_inv_1 A->Y at slow_1p08V_125C", [], [(100e-12, 1e-15)], 1.0, False, THRESHOLDS, 1.0,
                      0.3e-12, kind, level, edge, step=step)


def trans(sim):
    return [text for text in sim.commands if text.startswith("tran")]


def steps(sim):
    return [float(text.split()[1]) for text in trans(sim)]


def test_each_input_edge_is_a_transient_of_its_own_from_its_start_level():
    sim = FakeSpice()
    result = arc.run_point(sim, make_job(step=5e-12), 100e-12, 1e-15, leakage=NO_LEAKAGE)
    starts = [text for text in sim.commands if text.startswith("alter @vin[pwl]") and "1e-9" not in text]
    assert len(trans(sim)) == 2 and len(starts) == 2
    assert starts[0].split()[5] == "0" and starts[1].split()[5] == "1"
    assert result["delay_fall"] == pytest.approx(100e-12, rel=0.02)
    assert result["delay_rise"] == pytest.approx(100e-12, rel=0.02)
    assert result["reruns"] == 0 and result["transients"] == 2


def test_input_ramp_is_straight_and_cut_into_segments():
    sim = FakeSpice()
    arc.run_point(sim, make_job(kind="quiet", level=0, edge="rise"), 100e-12, 1e-15, leakage={0: 1e-9, 1: 1e-9})
    times, volts = np.array(sim.pwl[2::2]), np.array(sim.pwl[3::2])
    assert len(times) == arc.RAMP_SEGMENTS + 1 and np.all(np.diff(times) > 0)
    assert volts[0] == 0.0 and volts[-1] == 1.0
    # Every corner lies on the line from the first to the last, whose 20% to 80% time is the slew
    assert np.allclose(volts, (times - times[0]) / (times[-1] - times[0]), atol=1e-6)
    assert (times[-1] - times[0]) * 0.6 == pytest.approx(100e-12, rel=1e-5)


def test_output_edge_transient_ends_where_the_output_settles():
    sim = FakeSpice()
    arc.run_point(sim, make_job(step=5e-12), 100e-12, 1e-15, leakage=NO_LEAKAGE)
    conditions = [text for text in sim.commands if text.startswith("stop when")]
    assert conditions == ["stop when v(in) > 0.99995 when v(out) > -0.01 when v(out) < 0.01",
                          "stop when v(in) < 5e-05 when v(out) > 0.99 when v(out) < 1.01"]
    # Every condition is deleted before the next transient
    assert sim.commands.count("delete all") == 2


class FirstTransient(Exception):
    pass


class ConditionSpice(FakeSpice):
    """Records the commands up to the first transient, and stops there."""

    def command(self, text):
        if text.startswith("tran"):
            raise FirstTransient()
        return super().command(text)


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32, 1.0])
@pytest.mark.parametrize("level", [0, 1])
def test_transient_stops_only_past_the_end_of_the_ramp_that_the_input_charge_reads(vdd, level):
    # At 1.08 V the end that the charge reads is 1.079892 V, which six digits would round to 1.07989 V
    sim = ConditionSpice()
    job = make_job(step=5e-12)
    job.vdd = vdd
    with pytest.raises(FirstTransient):
        arc.run_edge(sim, job, 100e-12, 1e-15, level, leakage=NO_LEAKAGE)
    words = next(text for text in sim.commands if text.startswith("stop when")).split()
    assert words[2] == "v(in)"
    if level == 0:
        assert words[3] == ">" and float(words[4]) > (1 - arc.RAMP_END) * vdd
    else:
        assert words[3] == "<" and float(words[4]) < arc.RAMP_END * vdd


class MillerSpice(FakeSpice):
    """The input source charges 1 fF while it ramps and 0.5 fC more once the ramp has ended, as a pin does
    while the stage behind it is still switching. A ramp that stops short leaves the source at that share."""

    def __init__(self, short=1.0):
        super().__init__()
        self.short = short

    def vector(self, name):
        if self.analysis != "tran" or name not in ("v(in)", "vin#branch"):
            return super().vector(name)
        time, ramp = super().vector("time"), super().vector("v(in)")
        begin, end = self.pwl[1], self.pwl[-1]
        if name == "v(in)":
            return begin + (ramp - begin) * self.short
        after = (time > self.pwl[-2] + 10e-12) & (time < self.pwl[-2] + 60e-12)
        return super().vector(name) + np.where(after, 0.5e-15 / 50e-12, 0.0) * np.sign(end - begin)


@pytest.mark.parametrize("kind, level, edge", [("combinational", 0, ""), ("combinational", 1, ""),
                                               ("quiet", 0, "rise"), ("quiet", 1, "fall")])
def test_input_charge_is_taken_while_the_input_ramps(kind, level, edge):
    job = make_job(step=5e-12, kind=kind, level=level, edge=edge)
    result = arc.run_edge(MillerSpice(), job, 100e-12, 1e-15, level, leakage=NO_LEAKAGE)
    assert result[f"charge_{'rise' if level == 0 else 'fall'}"] == pytest.approx(1e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("level, edge", [(0, "rise"), (1, "fall")])
def test_three_state_output_capacitance_keeps_the_whole_swing(level, edge):
    job = make_job(kind="capacitance", level=level)
    result = arc.run_edge(MillerSpice(), job, 100e-12, 0.0, level)
    assert result[f"charge_{edge}"] == pytest.approx(1.5e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("kind, level, edge", [("combinational", 0, ""), ("quiet", 1, "fall")])
def test_input_ramp_that_never_ends_fails(kind, level, edge):
    # The source stops 0.1% of VDD short of its end rail
    job = make_job(step=5e-12, kind=kind, level=level, edge=edge)
    with pytest.raises(SpiceError, match="input ramp has no end") as error:
        arc.run_edge(MillerSpice(short=0.999), job, 100e-12, 1e-15, level, leakage=NO_LEAKAGE)
    assert "slew 100 ps" in str(error.value)


def test_combinational_bench_needs_the_leakage_of_its_end_vectors():
    with pytest.raises(SpiceError, match="supply power of its end vectors"):
        arc.run_point(FakeSpice(), make_job(), 100e-12, 1e-15)


def test_end_leakage_is_the_operating_point_at_each_input_level():
    sim = FakeSpice(supply=-2e-9)
    assert arc.end_leakage(sim, make_job()) == {0: pytest.approx(2e-9), 1: pytest.approx(2e-9)}
    assert [text for text in sim.commands if text.startswith("alter")] == [
        "alter @vin[pwl] = [ 0 0 1e-9 0 ]", "alter @vin[pwl] = [ 0 1 1e-9 1 ]"]


def test_supply_at_its_leakage_gives_no_internal_energy():
    # A rising output is charged to within SETTLED of VDD, so the rest of the load's charge is added back
    # and the load's C V2 taken off: SETTLED C V2 - C V2 with no current above leakage.
    sim = FakeSpice(supply=-1e-9)
    result = arc.run_point(sim, make_job(step=5e-12), 100e-12, 1e-15, leakage={0: 1e-9, 1: 1e-9})
    assert result["energy_fall"] == pytest.approx(0.0, abs=1e-24)
    assert result["energy_rise"] == pytest.approx(1e-15 * (arc.SETTLED - 1), rel=1e-9)


def test_stopped_point_is_rerun_with_gear_then_a_longer_step():
    sim = FakeSpice(stops=2)
    result = arc.run_point(sim, make_job(step=5e-12), 100e-12, 1e-15, leakage=NO_LEAKAGE)
    assert "option method=gear" in sim.commands
    assert steps(sim)[2] == pytest.approx(1.5 * steps(sim)[0])
    assert result["reruns"] == 2 and result["transients"] == 4
    # The stop condition of each try is deleted, the failed ones too
    assert sim.commands.count("delete all") == 4


def test_point_that_stops_every_time_names_deck_and_point():
    sim = FakeSpice(stops=3)
    with pytest.raises(SpiceError) as error:
        arc.run_point(sim, make_job(), 100e-12, 1e-15, leakage=NO_LEAKAGE)
    text = str(error.value)
    assert "sg13g2_inv_1 A->Y" in text and "slew 100 ps" in text and "load 1 fF" in text


def test_step_rule_limits():
    assert arc.step_for(10e-12) == arc.STEP_MIN
    assert arc.step_for(100e-12) == pytest.approx(5e-12)
    assert arc.step_for(1e-9) == arc.STEP_MAX


def test_first_point_without_a_neighbour_runs_the_largest_step_then_the_one_its_edge_asks_for():
    sim = FakeSpice(edge=100e-12)
    result = arc.run_point(sim, make_job(), 100e-12, 1e-15, leakage=NO_LEAKAGE)
    assert steps(sim) == [arc.STEP_MAX, pytest.approx(5e-12), arc.STEP_MAX, pytest.approx(5e-12)]
    assert result["reruns"] == 2


@pytest.mark.parametrize("edge, reruns", [(200e-12, 0), (198e-12, 1)])
def test_step_is_run_again_only_below_half_the_one_that_ran(edge, reruns):
    # The neighbour predicts a 400 ps edge, so a 20 ps step runs; an edge of 200 ps asks for exactly half.
    known = {(100e-12, 1e-15): {"slew_rise": 400e-12, "slew_fall": 400e-12}}
    sim = FakeSpice(edge=edge)
    result = arc.run_point(sim, make_job(), 100e-12, 2e-15, leakage=NO_LEAKAGE, known=known)
    assert steps(sim)[0] == pytest.approx(20e-12)
    assert result["reruns"] == 2 * reruns


def test_fixed_step_is_never_changed():
    sim = FakeSpice(edge=20e-12)
    arc.run_point(sim, make_job(step=10e-12), 100e-12, 1e-15, leakage=NO_LEAKAGE)
    assert steps(sim) == [pytest.approx(10e-12)] * 2


def test_prediction_along_the_load_axis_of_the_nearest_slew():
    known = {(10e-12, 1e-15): {"slew_rise": 10e-12}, (10e-12, 3e-15): {"slew_rise": 30e-12},
             (100e-12, 1e-15): {"slew_rise": 50e-12}, (100e-12, 3e-15): {"slew_rise": 90e-12}}
    # Between two loads, and past the last two, of the row nearer in slew
    assert arc.predicted_time(known, 20e-12, 2e-15, "slew_rise") == pytest.approx(20e-12)
    assert arc.predicted_time(known, 20e-12, 5e-15, "slew_rise") == pytest.approx(50e-12)
    assert arc.predicted_time(known, 80e-12, 2e-15, "slew_rise") == pytest.approx(70e-12)
    # Before the first load it is carried back, never below a quarter of the row's least
    assert arc.predicted_time(known, 20e-12, 0.5e-15, "slew_rise") == pytest.approx(5e-12)
    assert arc.predicted_time(known, 20e-12, 0.1e-15, "slew_rise") == pytest.approx(2.5e-12)
    assert arc.predicted_time(known, 20e-12, 2e-15, "slew_fall") == 0.0
    assert arc.predicted_time({}, 20e-12, 2e-15, "slew_rise") == 0.0


def test_prediction_takes_the_nearer_row_in_either_order():
    rows = [((10e-12, 1e-15), {"slew_rise": 10e-12}), ((1000e-12, 1e-15), {"slew_rise": 300e-12})]
    for order in (rows, rows[::-1]):
        assert arc.predicted_time(dict(order), 20e-12, 1e-15, "slew_rise") == pytest.approx(10e-12)
        assert arc.predicted_time(dict(order), 500e-12, 1e-15, "slew_rise") == pytest.approx(300e-12)


class SlowToSettleSpice(FakeSpice):
    """Two transients that never settle, then good ones."""

    def __init__(self):
        super().__init__()
        self.transients = 0

    def command(self, text):
        if text.startswith("tran"):
            self.transients += 1
        return super().command(text)

    def vector(self, name):
        if name != "v(out)" or self.analysis == "op":
            return super().vector(name)
        time = super().vector("time")
        if self.transients in (1, 2):
            return np.full_like(time, 0.5)
        return super().vector(name)


def test_window_doubles_twice_then_succeeds():
    sim = SlowToSettleSpice()
    result = arc.run_point(sim, make_job(step=5e-12), 100e-12, 1e-15, leakage=NO_LEAKAGE)
    stops = [float(text.split()[2]) for text in trans(sim)]
    assert stops[1] - arc.FIRST_EDGE > stops[0] - arc.FIRST_EDGE
    assert result["reruns"] == 2 and result["transients"] == 4


def test_window_that_never_settles_fails():
    class Never(SlowToSettleSpice):
        def vector(self, name):
            if name == "v(out)" and self.analysis == "tran":
                return np.full_like(FakeSpice.vector(self, "time"), 0.5)
            return super().vector(name)

    with pytest.raises(SpiceError, match="did not settle after doubling the window twice"):
        arc.run_point(Never(), make_job(step=5e-12), 100e-12, 1e-15, leakage=NO_LEAKAGE)


def disable_job(edge="rise"):
    return arc.ArcJob(f"sg13g2_ebufn_2 disable {edge}", [], [(100e-12, 5e-15)], 1.0, False, THRESHOLDS, 1.0, 0.6e-12,
                      "disable", 0, edge)


def test_disable_point_needs_the_current_of_its_held_copy():
    with pytest.raises(SpiceError, match="current of its held copy"):
        arc.run_point(FakeSpice(), disable_job(), 100e-12, 5e-15)


class ReleasingSpice(FakeSpice):
    """A disable bench: the output leaves its driven rail 40 ps after the pull switches on at the enable pin's
    threshold and moves 1 V/ns, and the held copy's current falls to zero over the 200 ps after that threshold."""

    def vector(self, name):
        if self.analysis == "op":
            return np.array([-2e-4]) if name == "vhold#branch" else super().vector(name)
        time = np.linspace(0, self.stop, 20001)
        threshold = self.pwl[2] + (self.pwl[-2] - self.pwl[2]) / 2
        rising = self.edge == "rise"
        if name == "v(out)":
            moved = np.clip(time - threshold - 40e-12, 0, None) * 1e9
            return np.minimum(moved, 1.0) if rising else np.maximum(1.0 - moved, 0.0)
        if name == "vhold#branch":
            return -2e-4 * np.clip(1 - (time - threshold) / 200e-12, 0, 1)
        return super().vector(name)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_point_takes_the_move_and_the_held_copys_current(edge):
    sim = ReleasingSpice(edge=edge)
    job = disable_job(edge)
    job.step = 2e-12
    driven = arc.held_current(sim, job)
    result = arc.run_point(sim, job, 100e-12, 5e-15, driven=driven)
    assert driven == pytest.approx(2e-4)
    # 40 ps before the output leaves, and 100 mV at 1 V/ns; the current falls from 80% to 20% in 120 ps
    assert result[f"delay_{edge}"] == pytest.approx(140e-12, abs=0.5e-12)
    assert result[f"slew_{edge}"] == pytest.approx(120e-12, abs=0.5e-12)
    # The transient stops once the output is 20% of VDD off its rail and the current is down to 10%
    stop = next(text for text in sim.commands if text.startswith("stop when"))
    assert f"v(out) {'>' if edge == 'rise' else '<'} {0.2 if edge == 'rise' else 0.8:g} " in stop
    assert "when v(turnoff) < 2e-05" in stop
    pulls = [text for text in sim.commands if text.startswith("alter @vpullon[pwl]")]
    threshold = arc.FIRST_EDGE + arc.ramp(100e-12, THRESHOLDS, 1.0, "rise") / 2
    assert pulls and float(pulls[0].split()[6]) == pytest.approx(threshold)


@pytest.mark.parametrize("level, edge", [(0, "rise"), (1, "fall")])
def test_quiet_edge_is_a_transient_of_its_own_from_its_start_level(level, edge):
    sim = FakeSpice()
    job = arc.ArcJob("sg13g2_nor2_1 B quiet when A", [], [(100e-12, 1e-15)], 1.0, False, THRESHOLDS, 1.0, 0.3e-12,
                     "quiet", level, edge)
    result = arc.run_point(sim, job, 100e-12, 1e-15, leakage={0: 1e-9, 1: 1e-9})
    assert len(trans(sim)) == 1
    assert not [text for text in sim.commands if text.startswith("stop when")]
    # The source sits at its start level until the one edge, and stays at the other rail after it
    assert sim.pwl[1] == sim.pwl[3] == float(level) and sim.pwl[-1] == float(1 - level)
    assert len(sim.pwl) == 2 * (arc.RAMP_SEGMENTS + 2)
    assert set(result) == {f"energy_{edge}", f"charge_{edge}", "step", f"step_{edge}", "reruns", "transients",
                           "time_points"}


def test_quiet_energy_takes_the_leakage_of_the_end_vector():
    # Constant supply current: all of it is leakage of the end vector, and none of the start's counts
    job = make_job(kind="quiet", level=0, edge="rise")
    result = arc.run_point(FakeSpice(supply=-3e-9), job, 100e-12, 1e-15, leakage={0: 1e-9, 1: 3e-9})
    assert result["energy_rise"] == pytest.approx(0.0, abs=1e-24)


def test_quiet_energies_join_the_two_edge_benches_of_a_state():
    from erta.characterise.figures import quiet_energies
    from erta.characterise.planning import Bench, CellRun
    benches = [Bench(f"B quiet {edge} when A", [], "quiet", start_level=level, edge=edge, when="A")
               for level, edge in ((0, "rise"), (1, "fall"))]
    slews, load = [1e-11, 2e-11], 1e-15
    for bench, values in zip(benches, ((-0.4e-15, -0.38e-15), (0.7e-15, 0.75e-15))):
        bench.results = {(slew, load): {f"energy_{bench.edge}": value} for slew, value in zip(slews, values)}
    cell = CellRun(None, [], {}, slews, [load], quiet={"B": benches})
    assert quiet_energies(cell) == {"B": [("A", {"rise": [-0.4e-15, -0.38e-15], "fall": [0.7e-15, 0.75e-15]})]}


@pytest.mark.parametrize("rising", [True, False])
def test_remaining_charge_carries_the_tail_on_to_the_rail(rising):
    # The output's last 10% at 2 fF of charge per volt from VDD (the load on a rising output, the cell's own
    # capacitance to VDD on a falling one), 3 fF being the load
    time = np.linspace(0, 1e-9, 1001)
    share = 0.9 + 0.099 * time / 1e-9
    output = share if rising else 1 - share
    supply = np.full_like(time, -2e-15 * 0.099 / 1e-9)
    left = arc.remaining_charge(time, output, supply, 1.0, rising, 0.0, 1e-9, 0.0, 3e-15)
    assert left == pytest.approx(2e-15 * 0.001, rel=1e-6)


@pytest.mark.parametrize("rising, expected", [(True, 3e-15 * 0.002), (False, 0.0)])
def test_remaining_charge_of_a_tail_too_short_to_read(rising, expected):
    time = np.linspace(0, 1e-9, 11)
    output = np.full_like(time, 0.998 if rising else 0.002)
    supply = np.zeros_like(time)
    assert arc.remaining_charge(time, output, supply, 1.0, rising, 0.5e-9, 1e-9, 0.0, 3e-15) == pytest.approx(expected)


# Steps shared with another netlist of the cell

def test_given_first_steps_run_first_for_each_input_edge_and_are_recorded():
    sim = FakeSpice(edge=100e-12)
    result = arc.run_point(sim, make_job(), 100e-12, 1e-15, leakage=NO_LEAKAGE, steps=(("fall", 4e-12), ("rise", 3e-12)))
    assert steps(sim) == [pytest.approx(3e-12), pytest.approx(4e-12)]
    assert (result["step_rise"], result["step_fall"], result["reruns"]) == (pytest.approx(3e-12), pytest.approx(4e-12), 0)


def test_given_first_step_still_follows_an_edge_that_asks_for_under_half_of_it():
    sim = FakeSpice(edge=100e-12)
    result = arc.run_point(sim, make_job(), 100e-12, 1e-15, leakage=NO_LEAKAGE, steps=(("fall", 20e-12), ("rise", 20e-12)))
    assert steps(sim) == [pytest.approx(20e-12), pytest.approx(5e-12)] * 2
    assert (result["step_rise"], result["step_fall"]) == (pytest.approx(5e-12), pytest.approx(5e-12))


def test_job_point_carries_its_steps():
    assert arc.split_point((1e-10, 2e-15)) == (1e-10, 2e-15, ())
    assert arc.split_point((1e-10, 2e-15, [["fall", 4e-12]])) == (1e-10, 2e-15, (("fall", 4e-12),))
