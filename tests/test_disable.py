"""Three-state disable tables against direct runs of the disable bench, and the limits of that check."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from erta.checks import CheckError, disable, read_library, value_at
from erta.checks.tristate import three_state_cells

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = "slow_1p08V_125C"
CASES = Path(__file__).parent / "cases" / "disable"
GRID = CASES / "ebufn_grid.lib"
BUILT = BUILD / "cells" / CORNER / "sg13g2_ebufn_2.lib"
PS = 1e-12
FF = 1e-15


def grid_cell():
    library = read_library(GRID)
    return library, three_state_cells(library)[0]


def grid_bench(edge="rise", slew=60 * PS, load=12.5 * FF):
    library, tri = grid_cell()
    netlist = disable.netlist_path(BUILD, CORNER, None, tri.cell)
    return disable.bench(tri, edge, slew, load, netlist, netlist.read_text(), library, CORNER,
                         disable.corner(CORNER), disable.kit())


# Gates on the built libraries

@pytest.fixture(scope="module", params=[None, "10y"], ids=["fresh", "10y"])
def checked(request):
    return disable.measure(CORNER, BUILD, age=request.param)


def test_disable_tables_hold_their_direct_runs(checked):
    assert not disable.misses(checked), "\n".join(disable.lines(checked) + disable.misses(checked))


def test_disable_check_runs_each_point_once_for_both_tables_of_its_edge(checked):
    assert [result.cell for result in checked] == ["sg13g2_ebufn_2"]
    result = checked[0]
    assert result.tables == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert len(result.compared) == 36 and len(result.runs) == 18


# Bound

@pytest.mark.parametrize("direct, value, missed", [
    (100 * PS, 105.01 * PS, True), (100 * PS, 104.99 * PS, False),
    (100 * PS, 94.99 * PS, True), (100 * PS, 95.01 * PS, False),
    (20 * PS, 22.01 * PS, True), (20 * PS, 21.99 * PS, False),
    (20 * PS, 17.99 * PS, True), (20 * PS, 18.01 * PS, False),
])
def test_bound_is_five_percent_or_two_picoseconds(direct, value, missed):
    entry = disable.Compared("cell_rise", 60 * PS, 10 * FF, value, direct)
    assert entry.missed == missed
    assert (entry.share > 1) == missed
    assert disable.misses([disable.Checked("sg13g2_ebufn_2", "TE_B", "Z", CORNER, [entry])]) == (
        [f"sg13g2_ebufn_2 cell_rise at slew 60 ps, load 10 fF: table {value / PS:.4g} ps, direct {direct / PS:.4g} ps, "
         f"error {(value - direct) / PS:+.4g} ps is over the bound of {entry.bound / PS:.3g} ps"] if missed else [])


def test_direct_figure_that_is_not_a_number_fails():
    with pytest.raises(CheckError, match="not a number"):
        disable.Compared("cell_rise", 60 * PS, 10 * FF, 20 * PS, float("nan")).missed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_table_takes_the_largest_share(order):
    entries = [disable.Compared("cell_fall", 60 * PS, 10 * FF, 27.0 * PS, 20 * PS),
               disable.Compared("cell_fall", 300 * PS, 50 * FF, 91.0 * PS, 100 * PS)]
    other = disable.Compared("fall_transition", 60 * PS, 10 * FF, 90 * PS, 30 * PS)
    result = disable.Checked("sg13g2_ebufn_2", "TE_B", "Z", CORNER, [entries[order[0]], entries[order[1]], other])
    assert result.worst("cell_fall") is entries[0]
    assert result.worst("fall_transition") is other
    assert result.worst("cell_fall").share == pytest.approx(3.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_table_weighs_errors_of_either_sign(order):
    entries = [disable.Compared("rise_transition", 60 * PS, 10 * FF, 100 * PS, 110 * PS),
               disable.Compared("rise_transition", 300 * PS, 50 * FF, 104 * PS, 100 * PS)]
    result = disable.Checked("sg13g2_ebufn_2", "TE_B", "Z", CORNER, [entries[order[0]], entries[order[1]]])
    assert result.worst("rise_transition") is entries[0]


# Points between the grid lines

def test_points_of_the_built_grid():
    slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    loads = [0.00606858, 0.0117936, 0.0175186, 0.0289686, 0.0518686, 0.0830686, 0.134669, 0.221069, 0.365069,
             0.605069]
    found = disable.points(slews, loads)
    assert len(found) == len(set(found)) == 9
    assert sorted({slew for slew, _ in found}) == pytest.approx([0.0576, 0.4851, 1.8852])
    assert sorted({load for _, load in found}) == pytest.approx([0.00893109, 0.0674686, 0.485069])


def test_points_lie_off_the_grid_and_take_the_last_interval():
    library, tri = grid_cell()
    tables = disable.disable_tables(library, tri, "grid")
    index_1, index_2, _ = tables["rise_transition"]
    found = disable.points(index_1, index_2)
    assert [value for point in found for value in point] == pytest.approx(
        [0.06, 0.0125, 0.06, 0.05, 0.06, 0.29, 0.3, 0.0125, 0.3, 0.05, 0.3, 0.29])
    for slew, load in found:
        assert all(abs(slew - value) > 1e-9 for value in index_1)
        assert all(abs(load - value) > 1e-9 for value in index_2)
    assert max(slew for slew, _ in found) == pytest.approx((index_1[-2] + index_1[-1]) / 2)
    assert max(load for _, load in found) == pytest.approx((index_2[-2] + index_2[-1]) / 2)


@pytest.mark.parametrize("axis, expected", [([1, 2], [0]), ([1, 2, 3], [0, 1]), ([1, 2, 3, 4], [0, 1, 2]),
                                            ([1, 2, 3, 4, 5, 6, 7], [0, 3, 5])])
def test_intervals_are_each_taken_once(axis, expected):
    assert disable.intervals(axis, "index_1") == expected


@pytest.mark.parametrize("axis", [[0.1], [], [0.1, 0.1, 0.3], [0.3, 0.1]])
def test_axis_that_has_no_interval_or_does_not_rise_fails(axis):
    with pytest.raises(CheckError, match="index_2"):
        disable.intervals(axis, "index_2")


def test_table_read_at_its_last_point_against_a_hand_figure():
    """The four corners around (0.3 ns, 0.19 pf) of cell_rise are 0.095, 0.305, 0.103 and 0.331 ns, and at
    the centre of the grid cell each weighs a quarter."""
    library, tri = grid_cell()
    tables = disable.disable_tables(library, tri, "grid")
    _, benches = disable.plan([GRID], BUILD, CORNER, None)
    runs = {key: disable.Direct(50 * PS, 40 * PS, -1e-4, 0.0, 1e-9, 0) for key in benches}
    result = disable.compare(disable.Checked(tri.cell, tri.enable, tri.output, CORNER), tables,
                             disable.units(library), runs)
    last = [entry for entry in result.compared if entry.table == "cell_rise"][-1]
    assert (last.slew, last.load) == pytest.approx((0.3e-9, 0.19e-12))
    assert last.value == pytest.approx(0.2085e-9)
    assert last.error == pytest.approx(0.1585e-9)

    # Off the centre, a quarter of the way along both axes of the same grid cell
    assert value_at(*tables["cell_rise"], 0.2, 0.135, "grid") == pytest.approx(
        0.5625 * 0.095 + 0.1875 * 0.103 + 0.1875 * 0.305 + 0.0625 * 0.331)


def test_each_point_runs_once_for_every_table_of_its_edge():
    _, benches = disable.plan([GRID], BUILD, CORNER, None)
    # cell_rise and rise_transition share four of their six points, and the fall tables all six
    assert sorted((edge, round(slew / PS, 6), round(load / FF, 6)) for _, edge, slew, load in benches) == sorted(
        [("rise", slew, load) for slew in (60, 300) for load in (12.5, 50, 190, 290)]
        + [("fall", slew, load) for slew in (60, 300) for load in (12.5, 50, 190)])


def test_template_whose_axes_are_swapped_fails(tmp_path):
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(GRID.read_text().replace("variable_1 : input_net_transition",
                                                "variable_1 : total_output_net_capacitance", 1)
                       .replace("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition", 1))
    with pytest.raises(CheckError, match="axes are total_output_net_capacitance, input_net_transition"):
        disable.measure(CORNER, BUILD, swapped)


# Bench

@pytest.mark.parametrize("edge, data, rail", [("rise", "0", "1.08"), ("fall", "1.08", "0")])
def test_bench_holds_the_data_pin_and_pulls_to_the_released_rail(edge, data, rail):
    bench = grid_bench(edge)
    deck = "\n".join(bench.deck)
    assert "vdata data 0 " + data in deck
    assert f"bpull out 0 i=v(pullon)*(v(out)-{rail})/10000" in deck
    assert f"vhold held 0 {rail}" in deck
    assert "xfirst out data enable vdd vss sg13g2_ebufn_2" in deck
    assert "xsecond held data enable vdd vss sg13g2_ebufn_2" in deck
    # 60 ps between 20% and 80% is a 100 ps ramp from 20 ps, at 50% 50 ps later
    assert "venable enable 0 pwl(0 0 2e-11 0 1.2e-10 1.08)" in deck
    assert bench.threshold == pytest.approx(70 * PS)
    assert "vpullon pullon 0 pwl(0 0 7e-11 0 7.001e-11 1)" in deck
    assert deck.startswith("* ERTA check: sg13g2_ebufn_2 at slow_1p08V_125C, TE_B releases Z")
    assert ".lib " in deck and "cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck


@pytest.mark.parametrize("slew, step", [(18.6 * PS, 0.372 * PS), (50 * PS, 1 * PS), (57.6 * PS, 1 * PS),
                                        (2507.4 * PS, 1 * PS)])
def test_step_rule(slew, step):
    assert disable.step_for(slew) == pytest.approx(step)


@pytest.fixture(scope="module")
def step_halved():
    """The fastest point of the built grid and the first chosen point, each at the step of the rule and at a
    quarter of it."""
    library = read_library(BUILT)
    tri = three_state_cells(library)[0]
    netlist = disable.netlist_path(BUILD, CORNER, None, tri.cell)
    benches = []
    for slew, load in ((18.6 * PS, 6.06858 * FF), (57.6 * PS, 8.93109 * FF)):
        for edge in ("rise", "fall"):
            bench = disable.bench(tri, edge, slew, load, netlist, netlist.read_text(), library, CORNER,
                                  disable.corner(CORNER), disable.kit())
            benches += [bench, dataclasses.replace(bench, step=bench.step / 4)]
    return disable.simulate(benches, BUILD, disable.WORKERS)


def test_step_rule_holds_the_figures_to_a_tenth_of_the_smallest_bound(step_halved):
    for ruled, finer in zip(step_halved[::2], step_halved[1::2]):
        assert ruled.delay == pytest.approx(finer.delay, abs=0.2 * PS)
        assert ruled.transition == pytest.approx(finer.transition, abs=0.2 * PS)


# Measurement

def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert disable.crossing(time, [0.0, 0.2, 0.6, 1.0], 0.5, True, 0.0) == pytest.approx(1.75)
    assert disable.crossing(time, [1.0, 0.8, 0.4, 0.0], 0.5, False, 0.5) == pytest.approx(1.75)
    assert disable.crossing(time, [0.0, 0.2, 0.3, 0.4], 0.5, True, 0.0) is None


def test_crossing_already_past_at_its_start_fails():
    with pytest.raises(CheckError, match="already past"):
        disable.crossing([0.0, 1.0, 2.0], [0.6, 0.7, 0.8], 0.5, True, 0.0)


def synthetic(edge="rise", moves=True, falls=True):
    """Vectors of a rise bench: the enable pin crosses 0.54 V at 70 ps, the output leaves 0.01 V at 2 mV/ps
    from there and the holding current falls linearly from -100 uA to 0 between 50 ps and 150 ps."""
    time = np.arange(0, 401) * 1e-12
    enable = np.clip((time - 20e-12) / 100e-12, 0, 1) * 1.08
    output = 0.01 + (2e9 * np.clip(time - 70e-12, 0, None) if moves else 0 * time)
    current = -100e-6 * (np.clip(1 - (time - 50e-12) / 100e-12, 0, 1) if falls else np.ones_like(time))
    return dataclasses.replace(grid_bench(edge)), time, enable, output, current


def test_figures_of_a_synthetic_run():
    bench, *vectors = synthetic()
    found = disable.figures(bench, *vectors)
    assert found.level == pytest.approx(0.01)
    assert found.delay == pytest.approx(54 * PS)
    # 80% at 70 ps, 20% at 130 ps
    assert found.transition == pytest.approx(60 * PS)
    assert found.driven == pytest.approx(-100e-6)


def test_transition_is_divided_by_the_slew_derate():
    bench, *vectors = synthetic()
    assert disable.figures(dataclasses.replace(bench, derate=0.5), *vectors).transition == pytest.approx(120 * PS)


def test_transition_takes_the_slew_thresholds_of_its_edge():
    bench, *vectors = synthetic()
    # 90% at 60 ps, 10% at 140 ps
    assert disable.figures(dataclasses.replace(bench, upper=0.9, lower=0.1), *vectors).transition == \
        pytest.approx(80 * PS)


@pytest.mark.parametrize("moves, falls, message", [(False, True, "output never reaches"),
                                                   (True, False, "never falls")])
def test_figures_without_a_crossing_are_unfinished(moves, falls, message):
    bench, *vectors = synthetic(moves=moves, falls=falls)
    with pytest.raises(disable.Unfinished, match=message):
        disable.figures(bench, *vectors)


def test_holding_current_of_the_wrong_sign_fails():
    bench, time, enable, output, current = synthetic()
    with pytest.raises(CheckError, match="does not drive against it"):
        disable.figures(bench, time, enable, output, -current)


class Simulator:
    """Stands in for a worker's ngspice: each transient gives the vectors of the next run in the list."""

    def __init__(self, runs):
        self.runs, self.commands = list(runs), []

    def circuit(self, lines):
        self.commands.append("circuit")

    def command(self, text):
        self.commands.append(text)
        self.vectors = dict(zip(disable.VECTORS, self.runs.pop(0)))

    def vector(self, name):
        return self.vectors[name]

    def clear(self):
        pass

    def remove_circuit(self):
        self.commands.append("remcirc")


def test_run_whose_crossing_never_comes_fails_after_two_doubled_windows():
    bench, *vectors = synthetic(moves=False)
    simulator = Simulator([vectors] * 3)
    with pytest.raises(CheckError, match="after doubling the window 2 times") as raised:
        disable.run_bench(simulator, bench)
    assert not isinstance(raised.value, disable.Unfinished)
    stops = [float(text.split()[2]) for text in simulator.commands if text.startswith("tran")]
    assert stops == pytest.approx([bench.threshold + bench.window * factor for factor in (1, 2, 4)])
    assert simulator.commands[-1] == "remcirc"


def test_run_whose_crossing_comes_in_the_doubled_window():
    bench, *late = synthetic(moves=False)
    _, *vectors = synthetic()
    found = disable.run_bench(Simulator([late, vectors]), bench)
    assert found.reruns == 1 and found.window == pytest.approx(2 * bench.window)
    assert found.delay == pytest.approx(54 * PS)


def test_direct_run_too_short_for_its_crossing_fails():
    bench = grid_bench("fall", 300 * PS, 190 * FF)
    with pytest.raises(CheckError, match="output never reaches .* after doubling the window 2 times"):
        disable.simulate([dataclasses.replace(bench, window=1 * PS)], BUILD, 1)


# Inputs that stop the check

def test_missing_library(tmp_path):
    with pytest.raises(CheckError, match="library not found"):
        disable.measure(CORNER, BUILD, tmp_path / "sg13g2_ebufn_2.lib")


def test_build_without_libraries(tmp_path):
    with pytest.raises(CheckError, match="no per-cell libraries"):
        disable.measure(CORNER, tmp_path)


def test_library_without_the_disable_group():
    with pytest.raises(CheckError, match="0 three_state_disable groups from TE_B"):
        disable.measure(CORNER, BUILD, CASES / "ebufn_without_disable.lib")


@pytest.mark.parametrize("table", ["cell_fall", "rise_transition"])
def test_disable_group_without_one_of_its_tables(tmp_path, table):
    start = GRID.read_text().index(f"        {table} (")
    text = GRID.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:start] + text[text.index("        }\n", start) + len("        }\n"):])
    with pytest.raises(CheckError, match=f"0 {table} tables"):
        disable.measure(CORNER, BUILD, cut)


def test_garbled_library():
    with pytest.raises(CheckError, match="cannot read"):
        disable.measure(CORNER, BUILD, CASES / "garbled.lib")


def test_library_without_a_three_state_cell():
    with pytest.raises(CheckError, match="no cell with a three-state output"):
        disable.measure(CORNER, BUILD, BUILD / "cells" / CORNER / "sg13g2_inv_1.lib")


def test_missing_netlist(tmp_path):
    with pytest.raises(CheckError, match="netlist not found"):
        disable.measure(CORNER, tmp_path, GRID)


def test_missing_aged_netlist():
    with pytest.raises(CheckError, match=f"{CORNER}_7y/sg13g2_ebufn_2.sp: netlist not found"):
        disable.measure(CORNER, BUILD, GRID, age="7y")


def test_command_line_that_cannot_run_exits_with_two(tmp_path, capsys):
    assert disable.main(["--corner", CORNER, "--build", str(BUILD), "--library", str(tmp_path / "none.lib")]) == 2
    assert "library not found" in capsys.readouterr().err
