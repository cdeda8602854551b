import pytest

from erta.characterise.figures import Figures, FiguresError, capacitance_over_slews, cell_figures
from erta.characterise.groups import tables
from erta.characterise.planning import (Bench, CellRun, Group, PlanError, State, singletons, spread_over_slews,
                                        vector_key)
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
    assert figures.capacitance["A"] == pytest.approx((2.4e-15 / VDD, 1.2e-15 / VDD), rel=1e-9, abs=0)
    # B's only benches are its quiet ones, taken at the middle slew and the first load
    assert figures.capacitance["B"] == pytest.approx((1.2e-15 / VDD, 3.6e-15 / VDD), rel=1e-9, abs=0)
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
    assert timing[0].tables["delay_rise"][1][0] == pytest.approx(point_values(*point)["delay_rise"] + 1e-13, rel=1e-9, abs=0)
    assert timing[2].tables["delay_rise"][1][0] == pytest.approx(point_values(*point)["delay_rise"] + 1e-13, rel=1e-9, abs=0)
    # energy of the default: the mean over the three states, the group's slowest member counted for both
    assert timing[2].tables["energy_rise"][1][0] == pytest.approx(point_values(*point)["energy_rise"]
                                                                  + (2 * 1e-13 - 5e-12) / 3, rel=1e-9, abs=0)


# Input capacitance over the slews

SLOW_SLEWS, SLOW_LOADS = [1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13]


def ramp_charge(edge, slew, load):
    """Rise charge grows with the slew and fall charge shrinks, and both grow with the load, so a figure
    read at another slew or load differs."""
    grows = slew * 1e9 if edge == "rise" else 1 - slew * 1e9
    return 2e-15 + 1e-15 * grows + load * 1e-2


def slew_run():
    run = cell_run()
    run.slews, run.loads, run.middle_index = list(SLOW_SLEWS), list(SLOW_LOADS), (1, 1)
    run.benches[STATE].results = {(s, c): {**point_values(s, c, ramp_charge("rise", s, c), ramp_charge("fall", s, c))}
                                  for s in SLOW_SLEWS for c in SLOW_LOADS}
    # B's quiet benches each move it one way, at the first load only
    for bench in run.quiet["B"]:
        bench.results = {(s, SLOW_LOADS[0]): {f"charge_{bench.edge}": 3 * ramp_charge(bench.edge, s, 0.0),
                                              f"energy_{bench.edge}": 1e-15} for s in SLOW_SLEWS}
    return run


def both_loads(edge, slew):
    return (ramp_charge(edge, slew, SLOW_LOADS[1]) + ramp_charge(edge, slew, SLOW_LOADS[0])) / 2


def test_capacitance_is_the_mean_of_the_middle_and_first_loads_at_the_middle_slew():
    figures = cell_figures(slew_run(), VDD)
    assert figures.capacitance["A"] == pytest.approx(
        (both_loads("rise", 1e-10) / VDD, both_loads("fall", 1e-10) / VDD), rel=1e-12, abs=0)
    # neither load alone
    for load in SLOW_LOADS[:2]:
        assert abs(figures.capacitance["A"][0] / (ramp_charge("rise", 1e-10, load) / VDD) - 1) > 1e-3
    # quiet benches at the first load
    assert figures.capacitance["B"] == pytest.approx(
        (3 * ramp_charge("rise", 1e-10, 0.0) / VDD, 3 * ramp_charge("fall", 1e-10, 0.0) / VDD), rel=1e-12, abs=0)


def test_capacitance_at_every_slew_goes_into_the_summary():
    run = slew_run()
    run.input_capacitance = capacitance_over_slews(run, VDD)
    found = run.summary()["input_capacitance_f"]
    assert set(found) == {"A", "B"}
    rise, fall = found["A"]["rise"], found["A"]["fall"]
    assert rise["by_slew"] == pytest.approx([both_loads("rise", s) / VDD for s in SLOW_SLEWS], rel=1e-12, abs=0)
    assert (rise["least_at_slew_s"], rise["greatest_at_slew_s"]) == (1e-11, 1e-9)
    assert (fall["least_at_slew_s"], fall["greatest_at_slew_s"]) == (1e-9, 1e-11)
    assert fall["least"] == pytest.approx(both_loads("fall", 1e-9) / VDD, rel=1e-12, abs=0)
    assert fall["greatest"] == pytest.approx(both_loads("fall", 1e-11) / VDD, rel=1e-12, abs=0)


@pytest.mark.parametrize("load", SLOW_LOADS[:2])
def test_missing_point_of_either_capacitance_row_fails(load):
    run = slew_run()
    del run.benches[STATE].results[(SLOW_SLEWS[0], load)]
    with pytest.raises(KeyError):
        capacitance_over_slews(run, VDD)


def test_side_state_point_without_the_edge_charge_at_one_load_is_not_counted():
    run = slew_run()
    del run.benches[STATE].results[(SLOW_SLEWS[1], SLOW_LOADS[0])]["charge_rise"]
    # B is moved both ways by its quiet benches, A by its side state alone
    with pytest.raises(FiguresError, match="input A has no bench"):
        capacitance_over_slews(run, VDD)


def test_no_summary_entry_before_the_figures():
    assert cell_run().summary()["input_capacitance_f"] == {}


@pytest.mark.parametrize("figures, least, greatest", [([1e-15, 2e-15], 0, 1), ([2e-15, 1e-15], 1, 0),
                                                      ([2e-15, 1e-15, 3e-15], 1, 2), ([3e-15, 1e-15, 2e-15], 1, 0)])
def test_spread_picks_the_least_and_the_greatest_in_either_order(figures, least, greatest):
    slews = SLOW_SLEWS[:len(figures)]
    found = spread_over_slews(figures, slews)
    assert found["by_slew"] == figures
    assert (found["least"], found["least_at_slew_s"]) == (figures[least], slews[least])
    assert (found["greatest"], found["greatest_at_slew_s"]) == (figures[greatest], slews[greatest])


def test_spread_of_equal_figures_names_the_first_slew():
    found = spread_over_slews([2e-15, 2e-15], SLEWS)
    assert found["least_at_slew_s"] == found["greatest_at_slew_s"] == SLEWS[0]


@pytest.mark.parametrize("figures", [[], [1e-15], [1e-15, 2e-15, 3e-15]])
def test_spread_of_figures_that_do_not_match_the_slews_fails(figures):
    with pytest.raises(PlanError):
        spread_over_slews(figures, SLEWS)


def test_capacitance_row_asks_every_state_bench_for_each_slew_at_the_middle_and_first_loads(monkeypatch):
    from erta.characterise import simulation
    asked = []
    monkeypatch.setattr(simulation, "simulate", lambda runs, wanted, session: asked.extend(wanted))
    run, failed = slew_run(), slew_run()
    failed.error = "a point failed"
    simulation.capacitance_row([run, failed], type("Session", (), {"log": staticmethod(lambda text: None)}))
    assert [(owner, bench) for owner, bench, _ in asked] == [(run, run.benches[STATE])]
    assert asked[0][2] == [(s, load) for s in SLOW_SLEWS for load in (1e-14, 1e-15)]
