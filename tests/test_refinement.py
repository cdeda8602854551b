import pytest

from erta import corners
from erta.characterise import refinement
from erta.characterise.groups import tables
from erta.characterise.planning import Bench, CellRun, State, singletons
from erta.characterise.simulation import Session
from erta.kit import CellInfo, Pin
from erta.spice.cache import Cache

STATE = State("Y", "A", (), "negative_unate")
SLEWS = [1e-11, 5e-11, 2e-10]
LOADS = [1e-15, 1e-14, 1e-13]


def linear(point):
    """Exact under bilinear interpolation, so the centre test never misses."""
    slew, load = point
    return {measure: 2e-11 + 0.5 * slew + 3e3 * load for measure in STATE.measures}


class FormulaPool:
    def __init__(self, formula):
        self.formula, self.points = formula, 0

    def map(self, function, jobs, progress=None):
        self.points += sum(len(job.points) for job in jobs)
        return [[self.formula(point) for point in job.points] for job in jobs]


def cell_run():
    info = CellInfo("erta_inv", 1.0, "", {"A": Pin("A", "input"), "Y": Pin("Y", "output", "!A")})
    run = CellRun(info, [STATE], {STATE: Bench(STATE.key, ["* bench", ".end"], "combinational")}, list(SLEWS),
                  list(LOADS), groups=singletons([STATE]))
    run.tables = tables(run)
    return run


def grid_of(run, number=0):
    return run.tables[number].slews, run.tables[number].loads


def session(tmp_path, pool):
    return Session(version="test", digests={}, code={}, cache=Cache(tmp_path / "cache"), pool=pool,
                   log=lambda *text: None, workers=1, corner=corners.corner("slow_1p08V_125C"), thresholds={},
                   derate=1.0)


def test_centre_test_is_the_first_criterion():
    first = refinement.CRITERIA[0]
    assert isinstance(first, refinement.CentreTest) and first.bound == refinement.REFINE
    assert (refinement.REFINE.pct, refinement.REFINE.seconds) == (2.5, 1e-12)
    assert (refinement.FINAL.pct, refinement.FINAL.seconds) == (5.0, 2e-12)


def test_table_that_interpolates_exactly_keeps_its_grid(tmp_path):
    run = cell_run()
    refinement.refine([run], session(tmp_path, FormulaPool(linear)))
    assert (*grid_of(run), run.error) == (SLEWS, LOADS, "")
    assert run.rounds == [{"grids": {"A->Y combinational": [3, 3]}, "centres_missed": 0,
                           "worst_share": pytest.approx(0.0, abs=1e-9)}]
    assert run.worst_between == pytest.approx(0.0, abs=1e-9)


class FirstCell:
    """A criterion of another kind, which always misses the first grid cell."""

    def __call__(self, run):
        return [refinement.Share(2.0, 0, 0, 0, "first cell"), refinement.Share(0.5, 0, 1, 1, "last cell")]


def test_added_criterion_splits_the_cell_it_misses(tmp_path):
    run = cell_run()
    refinement.refine([run], session(tmp_path, FormulaPool(linear)), refinement.CRITERIA + (FirstCell(),))
    # Neither axis shows the miss along an edge, so the slew axis (the first of equals) takes the midpoint each round.
    # Rounds 0 to 2 grow the grid, and round 3 is the last.
    slews, loads = grid_of(run)
    assert slews == pytest.approx([1e-11, 1.5e-11, 2e-11, 3e-11, 5e-11, 2e-10], rel=1e-12)
    assert loads == LOADS
    assert [entry["centres_missed"] for entry in run.rounds] == [1, 1, 1, 1]
    assert [entry["worst_share"] for entry in run.rounds] == [2.0] * 4
    assert run.error == ""


def test_worst_share_is_taken_over_every_criterion_in_both_orders(tmp_path):
    run = cell_run()
    for order in ((refinement.CentreTest(refinement.REFINE), FirstCell()),
                  (FirstCell(), refinement.CentreTest(refinement.REFINE))):
        shares = refinement.worst_shares(run_with_results(tmp_path, run), order)
        assert shares[0] == refinement.Share(2.0, 0, 0, 0, "first cell")
        assert [item.share for item in shares] == sorted((item.share for item in shares), reverse=True)


def run_with_results(tmp_path, run):
    if not run.benches[STATE].results:
        refinement.simulate([run], refinement.wanted_points(run), session(tmp_path, FormulaPool(linear)))
    return run


def test_table_that_misses_grows_and_the_final_bound_judges_it(tmp_path):
    def bent(point):
        slew, load = point
        return {measure: 2e-11 + 1e12 * slew ** 2 + 3e3 * load for measure in STATE.measures}

    run = cell_run()
    refinement.refine([run], session(tmp_path, FormulaPool(bent)))
    slews, loads = grid_of(run)
    assert len(slews) > len(SLEWS) and loads == LOADS
    assert run.rounds[0]["centres_missed"] > 0
    assert (run.error == "") == (run.worst_between <= 1)


def sharp(point):
    """Bends so hard near the last slew that three rounds cannot bring it within the final bound."""
    slew, load = point
    return {measure: 2e-11 + 1e-9 * (slew / 2e-10) ** 12 + 3e3 * load for measure in STATE.measures}


def test_cell_that_misses_the_final_bound_refines_past_the_budget(tmp_path):
    run = cell_run()
    refinement.refine([run], session(tmp_path, FormulaPool(sharp)))
    grown = len(run.rounds) - 1
    assert grown > refinement.MAX_ROUNDS
    assert grown <= refinement.MAX_ROUNDS + refinement.EXTRA_ROUNDS
    assert len(grid_of(run)[0]) <= refinement.LIMIT_VALUES
    assert (run.error == "") == (run.worst_between <= 1)


def test_cell_within_the_final_bound_stops_at_the_budget(tmp_path):
    # The added criterion misses every round, the tables themselves are exact
    run = cell_run()
    refinement.refine([run], session(tmp_path, FormulaPool(linear)), refinement.CRITERIA + (FirstCell(),))
    assert len(run.rounds) == refinement.MAX_ROUNDS + 1


def test_grows_within_the_budget_then_only_past_the_final_bound(tmp_path):
    exact, bent = cell_run(), cell_run()
    run_with_results(tmp_path, exact)
    refinement.simulate([bent], refinement.wanted_points(bent), session(tmp_path / "bent", FormulaPool(sharp)))
    last = refinement.MAX_ROUNDS + refinement.EXTRA_ROUNDS
    exact_table, bent_table = exact.tables[0], bent.tables[0]
    assert refinement.grows(exact, exact_table, refinement.MAX_ROUNDS - 1)
    assert refinement.grows(bent, bent_table, refinement.MAX_ROUNDS - 1)
    assert not refinement.grows(exact, exact_table, refinement.MAX_ROUNDS)
    assert refinement.grows(bent, bent_table, refinement.MAX_ROUNDS) and refinement.grows(bent, bent_table, last - 1)
    assert not refinement.grows(bent, bent_table, last)



# Tables on grids of their own

A_STATE = State("Y", "A", (("B", 1),), "negative_unate")
B_STATE = State("Y", "B", (("A", 1),), "negative_unate")


class PinPool:
    """Bent values for the benches of pin A, straight ones for pin B; counts the points of each."""

    def __init__(self):
        self.points = {"A": 0, "B": 0}

    def map(self, function, jobs, progress=None):
        found = []
        for job in jobs:
            pin = "A" if " A->Y" in job.name else "B"
            self.points[pin] += len(job.points)
            found.append([bent(point) if pin == "A" else linear(point) for point in job.points])
        return found


def bent(point):
    slew, load = point
    return {measure: 2e-11 + 1e12 * slew ** 2 + 3e3 * load for measure in STATE.measures}


def two_arc_run():
    info = CellInfo("erta_nand", 1.0, "", {"A": Pin("A", "input"), "B": Pin("B", "input"),
                                           "Y": Pin("Y", "output", "!(A&B)")})
    states = [A_STATE, B_STATE]
    run = CellRun(info, states, {state: Bench(state.key, ["* bench", ".end"], "combinational") for state in states},
                  list(SLEWS), list(LOADS), groups=singletons(states))
    run.tables = tables(run)
    return run


def test_table_that_bends_grows_alone(tmp_path):
    run, pool = two_arc_run(), PinPool()
    refinement.refine([run], session(tmp_path, pool))
    grids = {table.label: (table.slews, table.loads) for table in run.tables}
    assert len(grids["A->Y combinational"][0]) > len(SLEWS)
    assert grids["B->Y combinational"] == (SLEWS, LOADS)
    # B ran its 9 grid points and 4 centres only
    assert pool.points["B"] == 13 and pool.points["A"] > 13
    assert run.error == ""


def test_group_tables_and_the_default_share_the_slowest_member(tmp_path):
    # Two groups of one arc: one table each and the default, which takes the slower at each point
    fast = State("Y", "A", (("B", 0),), "negative_unate")
    slow = State("Y", "A", (("B", 1),), "negative_unate")
    info = CellInfo("erta_gate", 1.0, "", {"A": Pin("A", "input"), "B": Pin("B", "input"),
                                           "Y": Pin("Y", "output", "!A")})
    run = CellRun(info, [fast, slow], {state: Bench(state.key, [], "combinational") for state in (fast, slow)},
                  list(SLEWS), list(LOADS), groups=singletons([fast, slow]))
    run.tables = tables(run)
    assert [table.label for table in run.tables] == ["A->Y when !B", "A->Y when B", "A->Y combinational"]
    assert run.tables[2].states == (fast, slow)
    for state, offset in ((fast, 0.0), (slow, 1e-12)):
        run.benches[state].results = {point: {measure: value + offset for measure, value in linear(point).items()}
                                       for point in refinement.table_points(run.tables[2])}
    for order in ((fast, slow), (slow, fast)):
        run.tables[2].states = order
        point = (SLEWS[1], LOADS[1])
        assert refinement.value(run, run.tables[2].having("delay_rise"), "delay_rise", point) == \
            pytest.approx(linear(point)["delay_rise"] + 1e-12)
