import pytest

from erta.characterise import grid, refinement

# A table whose four corners all differ, on uneven axes
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 30.0]
VALUES = [[1.0, 3.0], [2.0, 7.0], [5.0, 11.0]]


def test_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes():
    # u = 0.5 between slews 1 and 2, v = 0.25 between loads 10 and 30
    expected = 0.75 * (0.5 * 1.0 + 0.5 * 2.0) + 0.25 * (0.5 * 3.0 + 0.5 * 7.0)
    assert grid.bilinear(SLEWS, LOADS, VALUES, 1.5, 15.0) == pytest.approx(expected)


def test_off_grid_in_last_interval():
    # u = 0.75 between slews 2 and 4, v = 0.5
    expected = 0.5 * (0.25 * 2.0 + 0.75 * 5.0) + 0.5 * (0.25 * 7.0 + 0.75 * 11.0)
    assert grid.bilinear(SLEWS, LOADS, VALUES, 3.5, 20.0) == pytest.approx(expected)


def test_axes_not_swapped():
    transposed = [list(row) for row in zip(*VALUES)]
    assert grid.bilinear(SLEWS, LOADS, VALUES, 1.5, 15.0) != pytest.approx(
        grid.bilinear(LOADS, SLEWS, transposed, 15.0, 1.5) + 1.0)
    assert grid.bilinear(LOADS, SLEWS, transposed, 15.0, 1.5) == pytest.approx(grid.bilinear(SLEWS, LOADS, VALUES, 1.5, 15.0))


def test_shape_mismatch_fails():
    with pytest.raises(ValueError):
        grid.bilinear(SLEWS, LOADS, VALUES[:2], 1.5, 15.0)


def test_refinement_bound_edges():
    # 2.5% of 100 ps is 2.5 ps; 1 ps floor below 40 ps
    bound = refinement.REFINE
    assert bound.share(100e-12, 102.49e-12) < 1 < bound.share(100e-12, 102.51e-12)
    assert bound.share(10e-12, 10.99e-12) < 1 < bound.share(10e-12, 11.01e-12)


def test_grow_keeps_shipped_values_and_caps():
    axis = [float(value) for value in range(10)]
    grown = grid.grow(axis, [0.5, 1.5, 2.5, 3.5], refinement.MAX_VALUES)
    assert len(grown) == refinement.MAX_VALUES == 12
    assert set(axis) <= set(grown)
    assert 0.5 in grown and 1.5 in grown and 2.5 not in grown


def test_worst_first_in_both_orders():
    assert grid.worst_first({1.0: 0.5, 2.0: 3.0, 3.0: 2.0}, refinement.PER_ROUND) == [2.0, 3.0]
    assert grid.worst_first({3.0: 2.0, 2.0: 3.0, 1.0: 0.5}, refinement.PER_ROUND) == [2.0, 3.0]


def test_between_point_bound_just_past_its_limit():
    # 5% of 100 ps, and 2 ps below 40 ps
    final = refinement.FINAL
    assert final.share(100e-12, 104.9e-12) < 1
    assert final.share(100e-12, 105.1e-12) > 1
    assert final.share(20e-12, 21.9e-12) < 1
    assert final.share(20e-12, 22.1e-12) > 1


def test_centre_misses_worst_first_in_both_orders():
    from erta.characterise.groups import tables
    from erta.characterise.planning import Bench, CellRun, State, singletons

    slews, loads = [1e-11, 3e-11], [1e-15, 3e-15]
    state = State("Y", "A", (), "negative_unate")

    def cell_run(centre_fall):
        values = {(s, c): {"delay_rise": 100e-12, "delay_fall": 100e-12, "slew_rise": 100e-12, "slew_fall": 100e-12}
                  for s in slews for c in loads}
        values[(2e-11, 2e-15)] = {"delay_rise": 110e-12, "delay_fall": centre_fall, "slew_rise": 100e-12, "slew_fall": 100e-12}
        bench = Bench(state.key, [], "combinational")
        bench.results.update(values)
        run = CellRun(None, [state], {state: bench}, slews, loads, groups=singletons([state]))
        run.tables = tables(run)
        return run

    worse_fall = refinement.centre_misses(cell_run(130e-12), refinement.FINAL)
    assert worse_fall[0].where.startswith("A->Y combinational delay_fall")
    assert worse_fall[0].share == pytest.approx(6.0 / 1.3, rel=1e-6)
    worse_rise = refinement.centre_misses(cell_run(101e-12), refinement.FINAL)
    assert worse_rise[0].where.startswith("A->Y combinational delay_rise")
