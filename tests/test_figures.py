import pytest

from erta.characterise.figures import Figures, FiguresError, cell_figures
from erta.characterise.planning import Bench, CellRun, State, vector_key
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
    run = CellRun(info, [STATE], {STATE: bench}, list(SLEWS), list(LOADS))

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
    assert figures.states == [STATE] and figures.slews == SLEWS and figures.loads == LOADS
    rows = figures.tables[STATE]["delay_fall"]
    assert rows == [[point_values(s, c)["delay_fall"] for c in LOADS] for s in SLEWS]
    assert set(figures.tables[STATE]) == set(MEASURES)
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
