"""Refinement: grow each cell's grid until every written table holds the bound between points."""

from dataclasses import dataclass
from typing import NamedTuple

from . import grid
from .planning import arcs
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
# Past that budget a cell whose tables still miss the final bound refines on, up to these limits. The
# enable rise of sg13g2_ebufn_2 needed 13 to 15 load values at five corners.
EXTRA_ROUNDS = 3
LIMIT_VALUES = 20
# Values added to one axis in one round, so that later rounds still have room
PER_ROUND = 2


class Share(NamedTuple):
    """A criterion at one grid-cell centre: its error as a share of its bound."""
    share: float
    i: int
    j: int
    where: str


def misses(simulated, interpolated, bound=REFINE):
    return bound.share(simulated, interpolated) > 1


def surfaces(run):
    """(label, measure, states) of every timing table written: each state's own, and each group's slowest."""
    for state in run.states:
        for measure in state.measures:
            yield state.key, measure, (state,)
    for (output, pin, timing_type), group in arcs(run.states).items():
        for measure in dict.fromkeys(measure for state in group for measure in state.measures):
            having = tuple(state for state in group if measure in state.measures)
            if len(having) > 1:
                yield f"{pin}->{output} {timing_type}", measure, having


def value(run, states, measure, point):
    return max(run.benches[state].results[point][measure] for state in states)


def table(run, states, measure, slews, loads):
    return [[value(run, states, measure, (s, c)) for c in loads] for s in slews]


def centre_misses(run, bound):
    """[Share] for every centre of every written table, worst first."""
    found = []
    for label, measure, states in surfaces(run):
        values = table(run, states, measure, run.slews, run.loads)
        for s, c, i, j in grid.centres(run.slews, run.loads):
            share = bound.share(value(run, states, measure, (s, c)), grid.bilinear(run.slews, run.loads, values, s, c))
            found.append(Share(share, i, j, f"{label} {measure} slew {s * 1e12:.4g} ps load {c * 1e15:.4g} fF"))
    return sorted(found, key=lambda item: -item.share)


class CentreTest:
    """Each written table at each grid-cell centre against its bilinear interpolation."""

    def __init__(self, bound):
        self.bound = bound

    def __call__(self, run):
        return centre_misses(run, self.bound)


# A criterion takes a run and gives a Share at each grid-cell centre. A cell whose share is over 1 on
# any of them is split.
CRITERIA = (CentreTest(REFINE),)


def every_point(run):
    points = {(s, c) for s in run.slews for c in run.loads}
    points |= {(s, c) for s, c, _, _ in grid.centres(run.slews, run.loads)}
    return sorted(points)


def edge_points(run, cells):
    points = set()
    for i, j in cells:
        sm, cm = grid.midpoint(run.slews, i), grid.midpoint(run.loads, j)
        points |= {(sm, run.loads[j]), (sm, run.loads[j + 1]), (run.slews[i], cm), (run.slews[i + 1], cm)}
    return points


def axis_errors(run, i, j):
    """Worst share of the refinement bound along the slew axis and along the load axis of one grid cell."""
    sm, cm = grid.midpoint(run.slews, i), grid.midpoint(run.loads, j)
    along_slew = along_load = 0.0
    for _, measure, states in surfaces(run):
        def at(s, c):
            return value(run, states, measure, (s, c))
        for c in (run.loads[j], run.loads[j + 1]):
            linear = (at(run.slews[i], c) + at(run.slews[i + 1], c)) / 2
            along_slew = max(along_slew, REFINE.share(at(sm, c), linear))
        for s in (run.slews[i], run.slews[i + 1]):
            linear = (at(s, run.loads[j]) + at(s, run.loads[j + 1])) / 2
            along_load = max(along_load, REFINE.share(at(s, cm), linear))
    return along_slew, along_load


def worst_shares(run, criteria):
    return sorted((share for criterion in criteria for share in criterion(run)), key=lambda item: -item.share)


def refine(runs, session, criteria=CRITERIA):
    log = session.log
    last = MAX_ROUNDS + EXTRA_ROUNDS
    for round_number in range(last + 1):
        log(f"round {round_number}: grid points and centres")
        simulate(runs, [(run, run.benches[state], every_point(run)) for run in runs for state in run.states], session)
        growing = {}
        for number, run in enumerate(runs):
            if run.error:
                continue
            missed = worst_shares(run, criteria)
            cells = list(dict.fromkeys((item.i, item.j) for item in missed if item.share > 1))
            run.rounds.append({"grid": [len(run.slews), len(run.loads)], "centres_missed": len(cells),
                               "worst_share": missed[0].share if missed else 0.0})
            if cells and grows(run, round_number):
                growing[number] = cells
        if not growing:
            break
        log(f"round {round_number}: edge midpoints of {sum(map(len, growing.values()))} missed grid cells")
        simulate(runs, [(runs[number], runs[number].benches[state], sorted(edge_points(runs[number], cells)))
                        for number, cells in growing.items() for state in runs[number].states], session)
        for number, cells in growing.items():
            if not runs[number].error:
                split(runs[number], cells, MAX_VALUES if round_number < MAX_ROUNDS else LIMIT_VALUES)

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


def grows(run, round_number):
    """Within the budget every cell with a missed centre grows; past it only one whose tables miss the
    final bound, until the last round."""
    if round_number < MAX_ROUNDS:
        return True
    if round_number >= MAX_ROUNDS + EXTRA_ROUNDS:
        return False
    missed = centre_misses(run, FINAL)
    return bool(missed) and missed[0].share > 1


def split(run, cells, limit=MAX_VALUES):
    """Add the midpoint of each missed grid cell to the axis along which it misses, an axis holding at most
    limit values."""
    added = {"slew": {}, "load": {}}
    full = {"slew": len(run.slews) >= limit, "load": len(run.loads) >= limit}
    for i, j in cells:
        errors = dict(zip(("slew", "load"), axis_errors(run, i, j)))
        targets = [axis for axis in ("slew", "load") if errors[axis] > 1 and not full[axis]]
        if not targets:
            # A cross term that neither axis shows alone, or a miss along an axis that is full:
            # the worse axis with room takes it.
            order = sorted(errors, key=lambda axis: -errors[axis])
            targets = [axis for axis in order if not full[axis]][:1]
        for axis in targets:
            middle_value = grid.midpoint(run.slews if axis == "slew" else run.loads, i if axis == "slew" else j)
            added[axis][middle_value] = max(added[axis].get(middle_value, 0.0), errors[axis])
    run.slews = grid.grow(run.slews, grid.worst_first(added["slew"], PER_ROUND), limit)
    run.loads = grid.grow(run.loads, grid.worst_first(added["load"], PER_ROUND), limit)
