"""Groups of side states: settled once over every corner, probed again in every run."""

import json
import tomllib
from pathlib import Path

from .planning import Group, PlanError, Table, arcs, singletons
from .refinement import Bound
from .simulation import simulate

# States that agree this closely at every probe point share one timing group
AGREE = Bound(1.0, 2e-12)
SETTLED = Path(__file__).resolve().parent.parent.parent / "config" / "groups.toml"


class GroupError(ValueError):
    pass


def spread(first, second, points, measures):
    """Largest difference of two states' results over points and measures, as a share of AGREE.
    first and second: {point: {measure: value}}."""
    worst = 0.0
    for point in points:
        for measure in measures:
            a, b = first[point][measure], second[point][measure]
            worst = max(worst, AGREE.share(max(a, b), min(a, b)))
    return worst


def comparable(first, second):
    return (first.group, first.sense, first.edge, first.measures) == (second.group, second.sense, second.edge,
                                                                       second.measures)


def form(states, probes):
    """Groups of states that agree at every probe point of every run. probes: [({state: {point: values}},
    points)], one entry a corner. Each state joins the first group with which it is comparable and agrees
    with every member, in plan order, so the result does not depend on the order of the runs."""
    formed = []
    for state in states:
        for members in formed:
            if comparable(members[0], state) and all(
                    spread(results[member], results[state], points, state.measures) <= 1
                    for member in members for results, points in probes):
                members.append(state)
                break
        else:
            formed.append([state])
    return [Group(tuple(members)) for members in formed]


def largest_spread(group, probes):
    """Largest spread between two members of a group over every probe."""
    return max((spread(results[first], results[second], points, first.measures)
                for results, points in probes
                for number, first in enumerate(group.members) for second in group.members[number + 1:]),
               default=0.0)


# The settled file

def read(path=SETTLED):
    """{cell: [[state key, ...], ...]} of a settled file; a missing file settles no group."""
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GroupError(f"{path}: {error}") from None
    unknown = sorted(set(table) - {"corners", "group"})
    if unknown:
        raise GroupError(f"{path}: unknown key {', '.join(unknown)}")
    found = {}
    for number, entry in enumerate(table.get("group", []), 1):
        cell, states = entry.get("cell"), entry.get("states")
        if not isinstance(cell, str) or not isinstance(states, list) or len(states) < 2 \
                or not all(isinstance(key, str) for key in states):
            raise GroupError(f"{path}: group {number} needs a cell and two or more state keys")
        if len(set(states)) != len(states):
            raise GroupError(f"{path}: group {number} names a state twice")
        found.setdefault(cell, []).append(states)
    return found


def settled_corners(path=SETTLED):
    """The corners a settled file was made over; none for a missing file."""
    path = Path(path)
    if not path.is_file():
        return []
    return list(tomllib.loads(path.read_text()).get("corners", []))


def settled_groups(cell, states, settled):
    """Every state of the cell in a group: those the settled file names together, the rest alone."""
    by_key = {state.key: state for state in states}
    groups, placed = [], set()
    for keys in settled.get(cell, []):
        unknown = [key for key in keys if key not in by_key]
        if unknown:
            raise GroupError(f"{cell}: the settled groups name {', '.join(unknown)}, which the plan has not")
        again = [key for key in keys if key in placed]
        if again:
            raise GroupError(f"{cell}: {', '.join(again)} stands in two settled groups")
        placed |= set(keys)
        try:
            groups.append(Group(tuple(by_key[key] for key in keys)))
        except PlanError as error:
            raise GroupError(str(error)) from None
    groups += singletons([state for state in states if state.key not in placed])
    order = {state: number for number, state in enumerate(states)}
    return sorted(groups, key=lambda group: order[group.members[0]])


def text(groups_by_cell, corners, command):
    """The settled file from [(cell, [(group, spread)])]: a header saying how it was made, then one [[group]]
    a shared timing group."""
    lines = [f"# Groups of side states that agree within {AGREE.pct:g}% or {AGREE.seconds * 1e12:g} ps at every "
             "probe point of every corner below.",
             f"# Generated by `{command}`; do not edit. States not named here have a timing group each.",
             f"corners = {json.dumps(list(corners))}", ""]
    for cell, groups in groups_by_cell:
        for group, worst in groups:
            lines += ["[[group]]", f'cell = "{cell}"', "states = ["]
            lines += [f"  {json.dumps(state.key)}," for state in group.members]
            lines += ["]", f"# largest spread over the probe: {worst:.2f} of the bound", ""]
    return "\n".join(lines)


# Each run

def probe(runs, session, settled=None):
    """Every state at the probe points; each settled group checked to agree there, its slowest member
    found, and the cell's tables laid out on the starting grid."""
    if settled is None:
        settled = read()
        places = dict.fromkeys(f"{session.corner.name}_{run.age}" if run.age else session.corner.name for run in runs)
        for place in places:
            if place not in settled_corners():
                session.log(f"the groups were not settled over {place}; each run's probe still checks them")
    for run in runs:
        try:
            run.groups = settled_groups(run.info.name, run.states, settled)
        except GroupError as error:
            run.error = str(error)
    session.log("probe of every side state")
    simulate(runs, [(run, run.benches[state], run.probe) for run in runs if not run.error for state in run.states],
             session)
    for run in runs:
        if not run.error:
            check(run)
        if not run.error:
            run.tables = tables(run)


def check(run):
    """Each group's spread at this run's probe. A member past the bound stops the cell, naming the group."""
    for group in run.groups:
        if len(group.members) < 2:
            continue
        results = {state: run.benches[state].results for state in group.members}
        worst, pair = 0.0, None
        for number, first in enumerate(group.members):
            for second in group.members[number + 1:]:
                share = spread(results[first], results[second], run.probe, first.measures)
                if share > worst:
                    worst, pair = share, (first, second)
        run.spreads[group.key] = worst
        if worst > 1:
            run.error = (f"side states of the group {group.key} differ by {worst:.2f} times {AGREE.pct:g}% or "
                         f"{AGREE.seconds * 1e12:g} ps at the probe ({pair[0].key} and {pair[1].key}); "
                         "settle the groups again")
            return


def slowest_member(run, group):
    """The member with the greatest delays summed over the probe; the first in canonical order of equals."""
    def total(state):
        return sum(run.benches[state].results[point][measure] for point in run.probe
                   for measure in state.measures if measure.startswith("delay_"))
    best = group.members[0]
    for state in group.members[1:]:
        if total(state) > total(best):
            best = state
    return best


def tables(run):
    """The written tables of a cell, each on a copy of the starting grid. A combinational arc of several
    groups gets one table a group and its default; any other arc its default alone."""
    found = []
    for arc in arcs(run.states):
        groups = [group for group in run.groups if group.arc == arc]
        slowest = [slowest_member(run, group) for group in groups]
        run.slowest.update({group.key: state for group, state in zip(groups, slowest)})
        weights = tuple(len(group.members) for group in groups)
        if arc[2] == "combinational" and len(groups) > 1:
            found += [Table(arc, group, (state,), list(run.slews), list(run.loads), (weight,))
                      for group, state, weight in zip(groups, slowest, weights)]
        found.append(Table(arc, None, tuple(slowest), list(run.slews), list(run.loads), weights))
    return found
