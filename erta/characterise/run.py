"""Characterise cells at one corner, step by step."""

import json
import tempfile
from contextlib import contextmanager
from pathlib import Path

from .. import corners as corner_table
from ..build import DEFAULT, at, place_name
from ..kit import Kit
from ..liberty.writer import write_file
from ..spice.cache import Cache
from ..spice.pool import Pool, core_count
from ..units import Units
from . import groups, simulation
from ..ageing.parameters import AgeingError, seconds
from ..ageing.scalecheck import Direct, DirectRuns, write_direct
from ..ageing.training import design_file, read as read_training
from .figures import capacitance_over_slews, cell_figures, centre_values, left_out
from .library import cell_library
from .planning import netlist_texts, plan_cell
from .refinement import refine


def planned(corner_name, cell_names, build, kit, corners_file, netlists, age=None):
    """(corner, layout, kit header, units, runs): every cell planned at one corner (and age, for an aged
    netlist), its netlist written."""
    corner = corner_table.corner(corner_name, corners_file or corner_table.DEFAULT_TABLE)
    place = at(build, corner.name, age)
    kit_header = kit.header(corner)
    units = Units.read(kit.liberty(corner))
    infos = [kit.cell(corner, name) for name in cell_names]

    # Netlists: the same files that sign-off simulates
    texts = netlist_texts(kit, cell_names, netlists)
    place.netlists.mkdir(parents=True, exist_ok=True)
    runs = []
    for info in infos:
        path = place.netlist(info.name)
        path.write_text(texts[info.name])
        runs.append(plan_cell(info, corner, kit, path.read_text(), units))
    return corner, place, kit_header, units, runs


@contextmanager
def session_at(corner, place, kit, kit_header, workers, log, pool_class):
    workers = workers or core_count()
    # Workers rewrite .spiceinit in their folder as they start, so each process has a folder of its own.
    place.build.run.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="run-", dir=place.build.run) as folder, \
            pool_class(Path(folder), workers, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        yield simulation.start(pool, workers, Cache(place.build.cache), kit, kit_header, corner, log)


class AgedNetlistError(FileNotFoundError):
    pass


def aged_netlists(build, corner_name, age, cell_names):
    """{cell: text} of the aged netlists that erta age wrote for one age."""
    place = at(build, corner_name, age)
    texts = {}
    for cell in cell_names:
        path = place.netlist(cell)
        if not path.is_file():
            raise AgedNetlistError(f"{path}: no aged netlist (make age writes it)")
        texts[cell] = path.read_text()
    return texts


def aged_notes(text):
    """The opening comment of an aged netlist, down to its table of devices: where it comes from, the ageing
    assumptions and the pin probabilities."""
    notes = []
    for line in text.splitlines():
        if not line.startswith("*") or line.strip() == "*":
            break
        notes.append(line[1:].strip())
    if not notes:
        raise AgedNetlistError("the aged netlist opens with no notes of its ageing")
    return notes


def is_age(label):
    """An age label, not a training pair's place."""
    try:
        seconds(label)
    except AgeingError:
        return False
    return True


def written(axis, unit):
    """An index as the library writes it."""
    return [float(format(value / unit, ".6g")) for value in axis]


def direct_runs(run, corner, units, time_unit):
    """The aged run's and its fresh run's values at every centre of every written time table, in library units,
    for the scale check."""
    aged, fresh = centre_values(run), centre_values(run.leader)
    if aged.keys() != fresh.keys():
        raise ValueError(f"{run.info.name}: the fresh and aged centres differ")
    entries = []
    for key, value in aged.items():
        number, i, j = key[6:]
        table = run.tables[number]
        # The centre of the grid as the library writes it, to six digits. The point ran at the unrounded centre,
        # a millionth away, as with the three-state loads that start at the output capacitance.
        slews, loads = written(table.slews, units.time), written(table.loads, units.capacitance)
        entries.append(Direct(*key[:6], (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2,
                              fresh[key] / units.time, value / units.time))
    return DirectRuns("erta characterise", run.info.name, corner.name, run.age, time_unit, tuple(entries))


def characterise(corner_name, cell_names, build=DEFAULT, workers=None, kit=None, corners_file=None,
                 log=print, pool_class=Pool, netlists=None, settled=None, left_out_file=None, ages=()):
    """netlists: {cell: netlist text} for every cell, or None for the kit's own subckts. settled: the
    settled groups ({cell: [[state key, ...]]}), or None for config/groups.toml. left_out_file: tables
    not written, or None for config/left_out.toml. ages: each age's aged netlists (build/netlist/CORNER_AGE)
    are characterised with the fresh ones, on one grid and at one step a point."""
    kit = kit or Kit()
    corner, place, kit_header, units, runs = planned(corner_name, cell_names, build, kit, corners_file, netlists)
    places = {id(run): place for run in runs}
    aged = []
    for age in dict.fromkeys(ages):
        texts = aged_netlists(build, corner.name, age, cell_names)
        _, aged_place, _, _, aged_runs = planned(corner_name, cell_names, build, kit, corners_file, texts, age)
        for run, fresh in zip(aged_runs, runs):
            run.leader, run.age = fresh, age
            places[id(run)] = aged_place
        aged += aged_runs
    runs += aged

    # Aged runs at the derate fit's training pairs refine the common grid for the scaled tables too
    design = design_file(build, corner.name)
    if aged and design.is_file():
        pairs = dict(read_training(design).places)
        for run in aged:
            run.pair = pairs.get(run.age)

    leaving = left_out(left_out_file) if left_out_file else left_out()
    for run in runs:
        run.leave_out = leaving.get(run.info.name, set())

    # Simulation and refinement
    with session_at(corner, place, kit, kit_header, workers, log, pool_class) as session:
        simulation.output_capacitance(runs, session)
        for run in aged:
            # The derate lies on the fresh grid, whose loads start at the fresh output capacitance
            run.loads = list(run.leader.loads)
        groups.probe(runs, session, settled)
        refine(runs, session)
        simulation.capacitance_row(runs, session)
        simulation.side_benches(runs, session)

    # Liberty, or the reason a cell is left out
    written = []
    for run in runs:
        name, place = run.info.name, places[id(run)]
        place.cells.mkdir(parents=True, exist_ok=True)
        lib, miss = place.cell_library(name), place.cell_miss(name)
        for stale in (lib, miss, place.cell_direct(name)):
            stale.unlink(missing_ok=True)
        if not run.error:
            run.input_capacitance = capacitance_over_slews(run, corner.vdd)
        place.cell_summary(name).write_text(json.dumps(run.summary(), indent=1) + "\n")
        if run.error:
            miss.write_text(run.error + "\n")
            log(f"{name}: left out: {run.error}")
            continue
        for label, edge in sorted(run.leave_out):
            log(f"{name}: {label} {edge} left out (config/left_out.toml)")
        notes = aged_notes(place.netlist(name).read_text()) if run.age else ()
        write_file(cell_library(corner, kit_header, run.info, cell_figures(run, corner.vdd), units, run.leave_out,
                                run.age, notes), lib)
        if run.age and is_age(run.age) and not run.leader.error:
            write_direct(direct_runs(run, corner, units, str(kit_header.attributes["time_unit"]).strip('"')),
                         place.cell_direct(name))
        written.append(lib)
        shapes = sorted({(len(table.slews), len(table.loads)) for table in run.tables})
        log(f"{name}{' aged ' + run.age if run.age else ''}: {lib} ({len(run.tables)} tables on {', '.join(f'{a} x {b}' for a, b in shapes)} grids, "
            f"worst between points {run.worst_between:.2f} of the bound at {run.worst_between_at})")
    log(f"{corner.name}: {sum(run.transients for run in runs)} transients for {sum(run.simulated for run in runs)} "
        f"points simulated, {sum(run.cached for run in runs)} points from the cache")
    return runs, written


def settle(corner_names, cell_names, build=DEFAULT, workers=None, kit=None, corners_file=None, log=print,
           pool_class=Pool, ages=(), aged_corners=()):
    """([(cell, [(group, spread)])], [place name]): every state of each cell probed at every corner and
    place, and the groups of states that agree at all of them. A cell whose probe fails anywhere stops the
    settling. Each of aged_corners at each of ages is a place of its own, on the aged netlists of every cell
    (build/netlist/CORNER_AGE, from erta age), which must be there."""
    kit = kit or Kit()
    probes, plans = {}, {}
    places = [(corner_name, None, cell_names) for corner_name in corner_names]
    places += [(corner_name, age, cell_names) for corner_name in dict.fromkeys(aged_corners)
               for age in dict.fromkeys(ages)]
    for corner_name, age, cells in places:
        texts = aged_netlists(build, corner_name, age, cells) if age else None
        corner, place, kit_header, _, runs = planned(corner_name, cells, build, kit, corners_file, texts, age)
        with session_at(corner, place, kit, kit_header, workers, log, pool_class) as session:
            simulation.output_capacitance(runs, session)
            simulation.simulate(runs, [(run, run.benches[state], run.probe) for run in runs for state in run.states],
                                session)
        for run in runs:
            if run.error:
                raise groups.GroupError(f"{run.info.name} at {place.name}: {run.error}")
            plans[run.info.name] = run.states
            probes.setdefault(run.info.name, []).append(
                ({state: run.benches[state].results for state in run.states}, run.probe))
    found = []
    for cell in cell_names:
        formed = groups.form(plans[cell], probes[cell])
        found.append((cell, [(group, groups.largest_spread(group, probes[cell])) for group in formed
                             if len(group.members) > 1]))
    return found, [place_name(corner_name, age) for corner_name, age, _ in places]
