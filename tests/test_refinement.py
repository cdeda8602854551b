import pytest

from erta import corners
from erta.characterise import refinement
from erta.characterise.planning import Bench, CellRun, State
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
    return CellRun(info, [STATE], {STATE: Bench(STATE.key, ["* bench", ".end"], "combinational")}, list(SLEWS), list(LOADS))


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
    assert (run.slews, run.loads, run.error) == (SLEWS, LOADS, "")
    assert run.rounds == [{"grid": [3, 3], "centres_missed": 0, "worst_share": pytest.approx(0.0, abs=1e-9)}]
    assert run.worst_between == pytest.approx(0.0, abs=1e-9)


class FirstCell:
    """A criterion of another kind, which always misses the first grid cell."""

    def __call__(self, run):
        return [refinement.Share(2.0, 0, 0, "first cell"), refinement.Share(0.5, 1, 1, "last cell")]


def test_added_criterion_splits_the_cell_it_misses(tmp_path):
    run = cell_run()
    refinement.refine([run], session(tmp_path, FormulaPool(linear)), refinement.CRITERIA + (FirstCell(),))
    # Neither axis shows the miss along an edge, so the slew axis (the first of equals) takes the midpoint each round.
    # Rounds 0 to 2 grow the grid, and round 3 is the last.
    assert run.slews == pytest.approx([1e-11, 1.5e-11, 2e-11, 3e-11, 5e-11, 2e-10], rel=1e-12)
    assert run.loads == LOADS
    assert [entry["centres_missed"] for entry in run.rounds] == [1, 1, 1, 1]
    assert [entry["worst_share"] for entry in run.rounds] == [2.0] * 4
    assert run.error == ""


def test_worst_share_is_taken_over_every_criterion_in_both_orders(tmp_path):
    run = cell_run()
    for order in ((refinement.CentreTest(refinement.REFINE), FirstCell()),
                  (FirstCell(), refinement.CentreTest(refinement.REFINE))):
        shares = refinement.worst_shares(run_with_results(tmp_path, run), order)
        assert shares[0] == refinement.Share(2.0, 0, 0, "first cell")
        assert [item.share for item in shares] == sorted((item.share for item in shares), reverse=True)


def run_with_results(tmp_path, run):
    if not run.benches[STATE].results:
        refinement.simulate([run], [(run, run.benches[STATE], refinement.every_point(run))],
                            session(tmp_path, FormulaPool(linear)))
    return run


def test_table_that_misses_grows_and_the_final_bound_judges_it(tmp_path):
    def bent(point):
        slew, load = point
        return {measure: 2e-11 + 1e12 * slew ** 2 + 3e3 * load for measure in STATE.measures}

    run = cell_run()
    refinement.refine([run], session(tmp_path, FormulaPool(bent)))
    assert len(run.slews) > len(SLEWS) and run.loads == LOADS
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
    assert len(run.slews) <= refinement.LIMIT_VALUES
    assert (run.error == "") == (run.worst_between <= 1)


def test_cell_within_the_final_bound_stops_at_the_budget(tmp_path):
    # The added criterion misses every round, the tables themselves are exact
    run = cell_run()
    refinement.refine([run], session(tmp_path, FormulaPool(linear)), refinement.CRITERIA + (FirstCell(),))
    assert len(run.rounds) == refinement.MAX_ROUNDS + 1


def test_grows_within_the_budget_then_only_past_the_final_bound(tmp_path):
    exact, bent = cell_run(), cell_run()
    run_with_results(tmp_path, exact)
    refinement.simulate([bent], [(bent, bent.benches[STATE], refinement.every_point(bent))],
                        session(tmp_path / "bent", FormulaPool(sharp)))
    last = refinement.MAX_ROUNDS + refinement.EXTRA_ROUNDS
    assert refinement.grows(exact, refinement.MAX_ROUNDS - 1) and refinement.grows(bent, refinement.MAX_ROUNDS - 1)
    assert not refinement.grows(exact, refinement.MAX_ROUNDS)
    assert refinement.grows(bent, refinement.MAX_ROUNDS) and refinement.grows(bent, last - 1)
    assert not refinement.grows(bent, last)

