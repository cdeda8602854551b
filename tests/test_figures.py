import pytest

from erta.characterise.figures import Figures, FiguresError, cell_figures
from erta.characterise.groups import tables
from erta.characterise.planning import Bench, CellRun, Group, State, singletons, vector_key
from erta.kit import CellInfo, Pin

VDD = 1.2
SLEWS = [1e-11, 1e-10]
LOADS = [1e-15, 1e-14]
STATE = State("Y", "A", (("B", 1),), "negative_unate")
MEASURES = STATE.measures + ("energy_rise", "energy_fall")


def point_values(slew, load, rise_charge=2.4e-15, fall_charge=1.2e-15):
    values = {measure: number * 1e-12 + slew + load for number, measure in enumerate(MEASURES, 1)}
    return {**values, "charge_rise": rise_charge, "charge_fall": fall_charge}


def cell_run():
    info = CellInfo("erta_nand", 1.0, "", {"A": Pin("A", "input"), "B": Pin("B", "input"),
                                           "Y": Pin("Y", "output", "!(A&B)")})
    bench = Bench(STATE.key, [], "combinational")
    bench.results = {(s, c): point_values(s, c) for s in SLEWS for c in LOADS}
    run = CellRun(info, [STATE], {STATE: bench}, list(SLEWS), list(LOADS), groups=singletons([STATE]))
    run.tables = tables(run)

    # B moves the output only while A is high; with A low it is quiet
    for level, edge in ((0, "rise"), (1, "fall")):
        quiet = Bench(f"B quiet {edge} when !A", [], "quiet", start_level=level, edge=edge, when="!A")
        quiet.results = {(s, LOADS[0]): {f"energy_{edge}": (3e-15 if edge == "rise" else -1e-15) * (1 + s * 1e10),
                                          "charge_rise": 1.2e-15, "charge_fall": 3.6e-15} for s in SLEWS}
        run.quiet.setdefault("B", []).append(quiet)
    run.leakage_vectors = [{"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 1}]
    run.leakage_bench = Bench("leakage", [], "leakage")
    run.leakage_bench.results = {vector_key(levels): {"leakage": 1e-10 * (number + 1)}
                                 for number, levels in enumerate(run.leakage_vectors)}
    return run


def test_figures_of_a_run():
    figures = cell_figures(cell_run(), VDD)
    assert isinstance(figures, Figures)
    assert figures.slews == SLEWS and len(figures.timing) == 1
    timing = figures.timing[0]
    assert (timing.output, timing.pin, timing.timing_type, timing.sense, timing.when) == \
        ("Y", "A", "combinational", "negative_unate", None)
    assert (timing.slews, timing.loads) == (SLEWS, LOADS)
    assert timing.tables["delay_fall"] == [[point_values(s, c)["delay_fall"] for c in LOADS] for s in SLEWS]
    assert set(timing.tables) == set(MEASURES)
    assert figures.capacitance["A"] == pytest.approx((2.4e-15 / VDD, 1.2e-15 / VDD))
    # B's only benches are its quiet ones, taken at the middle slew and the first load
    assert figures.capacitance["B"] == pytest.approx((1.2e-15 / VDD, 3.6e-15 / VDD))
    assert figures.quiet["B"] == [("!A", {"rise": [3e-15 * (1 + s * 1e10) for s in SLEWS],
                                          "fall": [-1e-15 * (1 + s * 1e10) for s in SLEWS]})]
    assert figures.leakage == [("!A&!B", 1e-10), ("A&!B", 2e-10), ("!A&B", 3e-10), ("A&B", 4e-10)]
    assert figures.output_capacitance == {}


def test_input_that_no_bench_moves_fails():
    run = cell_run()
    run.quiet.clear()
    with pytest.raises(FiguresError, match="input B has no bench that moves it both ways"):
        cell_figures(run, VDD)


def test_missing_point_fails():
    run = cell_run()
    del run.benches[STATE].results[(SLEWS[-1], LOADS[-1])]
    with pytest.raises(KeyError):
        cell_figures(run, VDD)


def test_missing_leakage_vector_fails():
    run = cell_run()
    del run.leakage_bench.results[vector_key({"A": 1, "B": 1})]
    with pytest.raises(KeyError):
        cell_figures(run, VDD)


def test_group_writes_its_slowest_member_and_the_default_the_mean_energy_of_the_groups():
    run = cell_run()
    # A three-input cell: A moves Y with B high, whatever C is; B&C and B&!C agree and share a group
    with_c, without_c = State("Y", "A", (("B", 1), ("C", 1)), "negative_unate"), \
        State("Y", "A", (("B", 1), ("C", 0)), "negative_unate")
    other = State("Y", "A", (("B", 0), ("C", 1)), "negative_unate")
    run.states = [without_c, with_c, other]
    for state, offset in ((without_c, 0.0), (with_c, 1e-13), (other, -5e-12)):
        bench = Bench(state.key, [], "combinational")
        bench.results = {(s, c): {measure: value + offset for measure, value in point_values(s, c).items()}
                         for s in SLEWS for c in LOADS}
        run.benches[state] = bench
    run.groups = [Group((with_c, without_c)), Group((other,))]
    run.tables = tables(run)
    # the slowest member is chosen at the probe; here every point is one
    assert run.tables[0].states == (with_c,)
    timing = cell_figures(run, VDD).timing
    assert [entry.when for entry in timing] == ["(B&!C) | (B&C)", "!B&C", None]
    assert timing[0].sdf_cond == "(B == 1'b1 && C == 1'b0) || (B == 1'b1 && C == 1'b1)"
    point = (SLEWS[1], LOADS[0])
    assert timing[0].tables["delay_rise"][1][0] == pytest.approx(point_values(*point)["delay_rise"] + 1e-13)
    assert timing[2].tables["delay_rise"][1][0] == pytest.approx(point_values(*point)["delay_rise"] + 1e-13)
    # energy of the default: the mean over the three states, the group's slowest member counted for both
    assert timing[2].tables["energy_rise"][1][0] == pytest.approx(point_values(*point)["energy_rise"]
                                                                  + (2 * 1e-13 - 5e-12) / 3)
