"""Fresh and aged netlists of one cell: one grid a table, one time step a point."""

import pytest

from erta.characterise import refinement, simulation
from erta.characterise.groups import tables
from erta.characterise.planning import Bench, CellRun, State, singletons

from test_refinement import LOADS, SLEWS, STATE, linear, session, sharp
from erta.kit import CellInfo, Pin

FRESH, AGED = ["* fresh", ".end"], ["* aged", ".end"]


def cell_run(deck, leader=None):
    info = CellInfo("erta_inv", 1.0, "", {"A": Pin("A", "input"), "Y": Pin("Y", "output", "!A")})
    run = CellRun(info, [STATE], {STATE: Bench(STATE.key, deck, "combinational")}, list(SLEWS), list(LOADS),
                  groups=singletons([STATE]), leader=leader, age="10y" if leader else "")
    run.tables = tables(run)
    return run


class StepPool:
    """Each netlist asks for its own step at each input edge. A point that is given steps runs at them unless
    its netlist asks for under half of one, as the step rule does."""

    def __init__(self, wanted, formulas=None):
        self.wanted, self.formulas, self.jobs = wanted, formulas or {}, []

    def map(self, function, jobs, progress=None):
        self.jobs += jobs
        found = []
        for job in jobs:
            netlist = job.deck[0]
            rows = []
            for point in job.points:
                slew, load, given = (*point, ()) if len(point) == 2 else point
                given = dict(given)
                values = self.formulas.get(netlist, linear)((slew, load))
                for edge in ("rise", "fall"):
                    wanted = self.wanted[netlist][edge]
                    step = given.get(edge, wanted)
                    values[f"step_{edge}"] = wanted if wanted < step / 2 else step
                rows.append(values)
            found.append(rows)
        return found


def pair():
    fresh = cell_run(FRESH)
    return fresh, cell_run(AGED, fresh)


def steps_of(run, point):
    return simulation.edge_steps(run.benches[STATE].results[point])


def test_aged_points_run_at_the_fresh_steps(tmp_path):
    fresh, aged = pair()
    pool = StepPool({"* fresh": {"rise": 3e-12, "fall": 4e-12}, "* aged": {"rise": 3.3e-12, "fall": 4.5e-12}})
    point = (SLEWS[0], LOADS[0])
    simulation.simulate([fresh, aged], [(aged, aged.benches[STATE], [point])], session(tmp_path, pool))
    assert steps_of(fresh, point) == steps_of(aged, point) == (("fall", 4e-12), ("rise", 3e-12))
    assert [job.deck[0] for job in pool.jobs] == ["* fresh", "* aged"]
    assert pool.jobs[1].points == [(*point, (("fall", 4e-12), ("rise", 3e-12)))]


@pytest.mark.parametrize("fresh_fall, aged_fall", [(4e-12, 1.5e-12), (1.5e-12, 4e-12)])
def test_the_least_step_of_either_netlist_is_shared(tmp_path, fresh_fall, aged_fall):
    fresh, aged = pair()
    pool = StepPool({"* fresh": {"rise": 3e-12, "fall": fresh_fall}, "* aged": {"rise": 3e-12, "fall": aged_fall}})
    point = (SLEWS[1], LOADS[2])
    simulation.simulate([fresh, aged], [(fresh, fresh.benches[STATE], [point]), (aged, aged.benches[STATE], [point])],
                        session(tmp_path, pool))
    assert steps_of(fresh, point) == steps_of(aged, point) == (("fall", 1.5e-12), ("rise", 3e-12))
    assert fresh.error == aged.error == ""


class Restless(StepPool):
    """Netlists that always ask for under half the step they are given."""

    def map(self, function, jobs, progress=None):
        found = super().map(function, jobs, progress)
        for job, rows in zip(jobs, found):
            for point, values in zip(job.points, rows):
                if len(point) == 3:
                    values["step_fall"] /= 3
        return found


def test_steps_that_never_agree_fail_the_aged_run(tmp_path):
    fresh, aged = pair()
    pool = Restless({"* fresh": {"rise": 3e-12, "fall": 4e-12}, "* aged": {"rise": 3e-12, "fall": 4e-12}})
    point = (SLEWS[0], LOADS[1])
    simulation.simulate([fresh, aged], [(aged, aged.benches[STATE], [point])], session(tmp_path, pool))
    assert "ran at different steps" in aged.error
    assert fresh.error == ""


def test_a_failed_fresh_run_fails_its_aged_run(tmp_path):
    fresh, aged = pair()
    fresh.error = "between grid points the table misses"
    simulation.simulate([fresh, aged], [(aged, aged.benches[STATE], [(SLEWS[0], LOADS[0])])],
                        session(tmp_path, StepPool({"* fresh": {"rise": 3e-12, "fall": 4e-12},
                                                    "* aged": {"rise": 3e-12, "fall": 4e-12}})))
    assert aged.error == "the fresh run failed: between grid points the table misses"


# One grid

def grids(run):
    return [(table.slews, table.loads) for table in run.tables]


@pytest.mark.parametrize("bent", ["* fresh", "* aged"])
def test_a_cell_that_misses_on_either_netlist_splits_both(tmp_path, bent):
    fresh, aged = pair()
    pool = StepPool({"* fresh": {"rise": 3e-12, "fall": 4e-12}, "* aged": {"rise": 3e-12, "fall": 4e-12}},
                    {bent: sharp})
    refinement.refine([fresh, aged], session(tmp_path, pool))
    assert grids(fresh) == grids(aged)
    assert grids(fresh) != [(SLEWS, LOADS)]
    alone = cell_run(FRESH)
    refinement.refine([alone], session(tmp_path / "alone", StepPool(
        {"* fresh": {"rise": 3e-12, "fall": 4e-12}}, {bent: sharp})))
    assert (grids(alone) == grids(fresh)) == (bent == "* fresh")


def test_families_put_each_fresh_run_first():
    fresh, aged = pair()
    other = cell_run(FRESH)
    assert refinement.families([aged, other, fresh]) == [[fresh, aged], [other]]


def test_split_refuses_grids_that_already_differ():
    fresh, aged = pair()
    aged.tables[0].loads = aged.tables[0].loads[:-1]
    for run in (fresh, aged):
        for point in refinement.table_points(run.tables[0]) | refinement.edge_points(run.tables[0], [(0, 0)]):
            run.benches[STATE].results[point] = sharp(point)
    with pytest.raises(ValueError, match="grids of one cell's netlists differ"):
        refinement.split([(fresh, fresh.tables[0]), (aged, aged.tables[0])], [(0, 0)])


# Halving the shared step (DR16)

def test_halving_the_shared_step_moves_a_buf_8_derate_by_under_0002(tmp_path):
    # One rise_transition point of sg13g2_buf_8 at slow_1p08V_125C, fresh and aged to 10y (the CI build's
    # netlists), each run at the step the rule gives the fresh edge and at half of it. Step error must cancel in
    # the derate to well inside the 0.002 that the scale check's budget gives simulation.
    from pathlib import Path

    from erta import corners
    from erta.characterise import job as arc
    from erta.characterise.planning import plan_cell
    from erta.kit import Kit
    from erta.spice.pool import Pool
    from erta.units import Units

    build = Path(__file__).resolve().parent.parent / "build" / "netlist"
    kit, corner = Kit(), corners.corner("slow_1p08V_125C")
    info = kit.cell(corner, "sg13g2_buf_8")
    header, units = kit.header(corner), Units.read(kit.liberty(corner))
    point = (95.8e-12, 12.64e-15)

    def jobs(step):
        found = []
        for folder in ("slow_1p08V_125C", "slow_1p08V_125C_10y"):
            run = plan_cell(info, corner, kit, (build / folder / "sg13g2_buf_8.sp").read_text(), units)
            (bench,) = run.benches.values()
            found.append(arc.ArcJob(f"{folder} {bench.label}", bench.deck, [point], corner.vdd, bench.rising,
                                    header.thresholds, header.slew_derate, max(run.loads), bench.kind, step=step))
        return found

    with Pool(tmp_path, 2, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        (fresh,), _ = pool.map(arc.run_job, jobs(0.0))
        shared = fresh["step_rise"]
        derates = []
        for step in (shared, shared / 2):
            (fresh,), (aged,) = pool.map(arc.run_job, jobs(step))
            assert fresh["step_rise"] == aged["step_rise"] == pytest.approx(step)
            derates.append(aged["slew_rise"] / fresh["slew_rise"])
    assert derates[0] > 1.0
    print(f"derates at steps {shared * 1e12:.4g} ps and half: {derates[0]:.6f} {derates[1]:.6f}")
    assert abs(derates[1] - derates[0]) < 0.002, derates
