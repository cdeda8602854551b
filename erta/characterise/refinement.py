"""Refinement: grow each written table's own grid until it holds the bound between points."""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from . import grid
from .simulation import simulate


@dataclass(frozen=True)
class Bound:
    """pct of the simulated value, or seconds where that is larger."""
    pct: float
    seconds: float

    def share(self, simulated, interpolated):
        return abs(interpolated - simulated) / max(self.pct / 100 * abs(simulated), self.seconds)


# Between grid points a table must hold 5% or 2 ps (the arc bound of the sign-off limits). A centre
# that misses half of it gains points.
FINAL = Bound(5.0, 2e-12)
REFINE = Bound(2.5, 1e-12)
MAX_ROUNDS = 3
MAX_VALUES = 12
# Past that budget a table that still misses the final bound refines on, up to these limits. The
# enable rise of sg13g2_ebufn_2 needed 13 to 15 load values at five corners.
EXTRA_ROUNDS = 3
LIMIT_VALUES = 20
# Values added to one axis in one round, so that later rounds still have room
PER_ROUND = 2


class Share(NamedTuple):
    """A criterion at one grid-cell centre of one table: its error as a share of its bound."""
    share: float
    table: int
    i: int
    j: int
    where: str


def value(run, states, measure, point):
    return max(run.benches[state].results[point][measure] for state in states)


def values(run, table, measure):
    states = table.having(measure)
    return [[value(run, states, measure, (s, c)) for c in table.loads] for s in table.slews]


def centre_misses(run, bound):
    """[Share] for every centre of every written table, worst first."""
    found = []
    for number, table in enumerate(run.tables):
        for measure in table.kept(run.leave_out):
            rows, states = values(run, table, measure), table.having(measure)
            for s, c, i, j in grid.centres(table.slews, table.loads):
                share = bound.share(value(run, states, measure, (s, c)),
                                    grid.bilinear(table.slews, table.loads, rows, s, c))
                found.append(Share(share, number, i, j, f"{table.label} {measure} slew {s * 1e12:.4g} ps "
                                                        f"load {c * 1e15:.4g} fF"))
    return sorted(found, key=lambda item: -item.share)


class CentreTest:
    """Each written table at each grid-cell centre against its bilinear interpolation."""

    def __init__(self, bound):
        self.bound = bound

    def __call__(self, run):
        return centre_misses(run, self.bound)


# A criterion takes a run and gives a Share at each grid-cell centre of each table. A grid cell whose
# share is over 1 on any of them is split.
CRITERIA = (CentreTest(REFINE),)

# On the training runs of the derate fit, the scaled table over the fresh one, each read bilinearly, must agree
# with the simulated ratio at each centre to this much (0.004 of the 0.01 of the scale check goes to
# interpolation); a fresh value under the floor has no ratio and is left to the scale check's 2 ps.
RATIO_TRIGGER = 0.004
RATIO_FLOOR = 10e-12


def ratio_misses(members):
    """{table number: [(i, j)]} of the grid cells where a training run's scaled over fresh reading misses its
    simulated ratio at the centre by more than RATIO_TRIGGER. members: a fresh run and its aged runs."""
    from ..ageing.fit import MINIMUM_PAIRS, evaluate, fit

    fresh = members[0]
    training = [run for run in members[1:] if run.pair is not None and not run.error]
    if fresh.leader is not None or len(training) < MINIMUM_PAIRS or fresh.error:
        return {}
    pairs = [run.pair for run in training]
    found = {}
    for number, table in enumerate(fresh.tables):
        for measure in table.kept(fresh.leave_out):
            rows = np.array(values(fresh, table, measure))
            aged = np.array([values(run, run.tables[number], measure) for run in training])
            shape = rows.shape
            ratios = (aged / rows).reshape(len(training), -1)
            coefficients, _ = fit(pairs, ratios)
            states = table.having(measure)
            for k, (run, pair) in enumerate(zip(training, pairs)):
                scaled = rows * np.asarray(evaluate(coefficients, pair)).reshape(shape)
                for s, c, i, j in grid.centres(table.slews, table.loads):
                    simulated_fresh = value(fresh, states, measure, (s, c))
                    if simulated_fresh < RATIO_FLOOR:
                        continue
                    read = grid.bilinear(table.slews, table.loads, scaled, s, c) / \
                        grid.bilinear(table.slews, table.loads, rows, s, c)
                    simulated = value(run, run.tables[number].having(measure), measure, (s, c)) / simulated_fresh
                    if abs(read - simulated) > RATIO_TRIGGER and (i, j) not in found.get(number, []):
                        found.setdefault(number, []).append((i, j))
    return found


def table_points(table):
    points = {(s, c) for s in table.slews for c in table.loads}
    points |= {(s, c) for s, c, _, _ in grid.centres(table.slews, table.loads)}
    return points


def table_states(run, table):
    """The states behind the measures of a table that are written."""
    return tuple(dict.fromkeys(state for measure in table.kept(run.leave_out) for state in table.having(measure)))


def wanted_points(run):
    """[(run, bench, points)]: each state at the points and centres of every table it is part of."""
    points = {}
    for table in run.tables:
        for state in table_states(run, table):
            points.setdefault(state, set()).update(table_points(table))
    return [(run, run.benches[state], sorted(found)) for state, found in points.items()]


def edge_points(table, cells):
    points = set()
    for i, j in cells:
        sm, cm = grid.midpoint(table.slews, i), grid.midpoint(table.loads, j)
        points |= {(sm, table.loads[j]), (sm, table.loads[j + 1]), (table.slews[i], cm), (table.slews[i + 1], cm)}
    return points


def axis_errors(run, table, i, j):
    """Worst share of the refinement bound along the slew axis and along the load axis of one grid cell."""
    slews, loads = table.slews, table.loads
    sm, cm = grid.midpoint(slews, i), grid.midpoint(loads, j)
    along_slew = along_load = 0.0
    for measure in table.kept(run.leave_out):
        states = table.having(measure)

        def at(s, c):
            return value(run, states, measure, (s, c))
        for c in (loads[j], loads[j + 1]):
            linear = (at(slews[i], c) + at(slews[i + 1], c)) / 2
            along_slew = max(along_slew, REFINE.share(at(sm, c), linear))
        for s in (slews[i], slews[i + 1]):
            linear = (at(s, loads[j]) + at(s, loads[j + 1])) / 2
            along_load = max(along_load, REFINE.share(at(s, cm), linear))
    return along_slew, along_load


def worst_shares(run, criteria):
    return sorted((share for criterion in criteria for share in criterion(run)), key=lambda item: -item.share)


def families(runs):
    """[[run, ...]]: each fresh run with the aged runs that share its grid, the fresh run first."""
    found = {}
    for run in runs:
        found.setdefault(id(run.leader or run), []).append(run)
    return [sorted(members, key=lambda run: run.leader is not None) for members in found.values()]


def refine(runs, session, criteria=CRITERIA):
    """Each table grows on its own grid until its centres hold the refinement bound or its budget ends. The
    fresh and aged runs of a cell grow one grid: a grid cell that misses on any of them is split on all."""
    log = session.log
    last = MAX_ROUNDS + EXTRA_ROUNDS
    for round_number in range(last + 1):
        log(f"round {round_number}: grid points and centres")
        simulate(runs, [item for run in runs if not run.error for item in wanted_points(run)], session)
        growing = []
        for members in families(runs):
            cells = {}
            for run in members:
                if run.error:
                    continue
                missed = worst_shares(run, criteria)
                found = {}
                for item in missed:
                    if item.share > 1:
                        found.setdefault(item.table, [])
                        if (item.i, item.j) not in found[item.table]:
                            found[item.table].append((item.i, item.j))
                run.rounds.append({"grids": {table.label: [len(table.slews), len(table.loads)] for table in run.tables},
                                   "centres_missed": sum(map(len, found.values())),
                                   "worst_share": missed[0].share if missed else 0.0})
                for table, grid_cells in found.items():
                    cells.setdefault(table, [])
                    cells[table] += [cell for cell in grid_cells if cell not in cells[table]]
            for table, grid_cells in ratio_misses(members).items():
                cells.setdefault(table, [])
                cells[table] += [cell for cell in grid_cells if cell not in cells[table]]
            live = [run for run in members if not run.error]
            cells = {table: found for table, found in cells.items()
                     if any(grows(run, run.tables[table], round_number) for run in live)}
            if live and cells:
                growing.append((live, cells))
        if not growing:
            break
        log(f"round {round_number}: edge midpoints of "
            f"{sum(len(found) for _, cells in growing for found in cells.values())} missed grid cells")
        wanted = []
        for live, cells in growing:
            for run in live:
                for table, found in cells.items():
                    points = sorted(edge_points(run.tables[table], found))
                    wanted += [(run, run.benches[state], points) for state in table_states(run, run.tables[table])]
        simulate(runs, wanted, session)
        for live, cells in growing:
            live = [run for run in live if not run.error]
            if not live:
                continue
            for table, found in cells.items():
                split([(run, run.tables[table]) for run in live], found,
                      MAX_VALUES if round_number < MAX_ROUNDS else LIMIT_VALUES)

    # Final check between points against the full bound
    for run in runs:
        if run.error:
            continue
        missed = centre_misses(run, FINAL)
        run.worst_between, run.worst_between_at = (missed[0].share, missed[0].where) if missed else (0.0, "")
        if run.worst_between > 1:
            run.error = (f"between grid points the table misses {FINAL.pct:g}% or {FINAL.seconds * 1e12:g} ps by "
                         f"{run.worst_between:.2f} times the bound at {run.worst_between_at}, after "
                         f"{len(run.rounds) - 1} rounds")


def table_misses_final(run, table):
    for measure in table.kept(run.leave_out):
        rows, states = values(run, table, measure), table.having(measure)
        for s, c, _, _ in grid.centres(table.slews, table.loads):
            if FINAL.share(value(run, states, measure, (s, c)), grid.bilinear(table.slews, table.loads, rows, s, c)) > 1:
                return True
    return False


def grows(run, table, round_number):
    """Within the budget every table with a missed centre grows; past it only one that misses the final
    bound, until the last round."""
    if round_number < MAX_ROUNDS:
        return True
    if round_number >= MAX_ROUNDS + EXTRA_ROUNDS:
        return False
    return table_misses_final(run, table)


def split(tables, cells, limit=MAX_VALUES):
    """Add the midpoint of each missed grid cell to the axis along which it misses, an axis holding at most
    limit values. tables: [(run, table)] that share one grid (a fresh run and its aged runs), split alike by
    the worst error of any of them."""
    first = tables[0][1]
    added = {"slew": {}, "load": {}}
    full = {"slew": len(first.slews) >= limit, "load": len(first.loads) >= limit}
    for i, j in cells:
        errors = {"slew": 0.0, "load": 0.0}
        for run, table in tables:
            along = dict(zip(("slew", "load"), axis_errors(run, table, i, j)))
            errors = {axis: max(errors[axis], along[axis]) for axis in errors}
        targets = [axis for axis in ("slew", "load") if errors[axis] > 1 and not full[axis]]
        if not targets:
            # A cross term that neither axis shows alone, or a miss along an axis that is full:
            # the worse axis with room takes it.
            order = sorted(errors, key=lambda axis: -errors[axis])
            targets = [axis for axis in order if not full[axis]][:1]
        for axis in targets:
            middle_value = grid.midpoint(first.slews if axis == "slew" else first.loads, i if axis == "slew" else j)
            added[axis][middle_value] = max(added[axis].get(middle_value, 0.0), errors[axis])
    slews = grid.grow(first.slews, grid.worst_first(added["slew"], PER_ROUND), limit)
    loads = grid.grow(first.loads, grid.worst_first(added["load"], PER_ROUND), limit)
    for _, table in tables:
        if (table.slews, table.loads) != (first.slews, first.loads):
            raise ValueError(f"{table.label}: the grids of one cell's netlists differ before a split")
    for _, table in tables:
        table.slews, table.loads = list(slews), list(loads)
