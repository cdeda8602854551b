"""Characterise cells at one corner: netlists, jobs on the pool, refinement, tables and Liberty."""

import json
from pathlib import Path

from .. import corners as corner_table
from ..kit import Kit
from ..liberty.writer import write_file
from ..spice.cache import Cache
from ..spice.pool import Pool, core_count
from . import grid, simulation
from ..units import Units
from .job import PULL_OHMS
from .library import cell_library
from .logic import when_text
from .measure import RELEASE_SHARE
from .planning import arcs, plan_cell, vector_key
from .simulation import simulate

# Between grid points a table must hold 5% or 2 ps (the arc bound of the sign-off limits).
BOUND_PCT = 5.0
BOUND_SECONDS = 2e-12


class CharacteriseError(RuntimeError):
    pass


def characterise(corner_name, cell_names, build=Path("build"), workers=None, kit=None, corners_file=None,
                 log=print, pool_class=Pool):
    build = Path(build)
    kit = kit or Kit()
    corner = corner_table.corner(corner_name, corners_file or corner_table.DEFAULT_TABLE)
    kit_header = kit.header(corner)
    infos = [kit.cell(corner, name) for name in cell_names]
    units = Units.read(kit.liberty(corner))
    seconds, farads, watts = units.time, units.capacitance, units.leakage_power

    # Netlists: the kit's subckt as it is, the same file that sign-off simulates
    netlist_folder = build / "netlist" / corner.name
    netlist_folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for info in infos:
        path = netlist_folder / f"{info.name}.sp"
        path.write_text(kit.subckt(info.name))
        runs.append(plan_cell(info, corner, kit, path.read_text(), units))

    workers = workers or core_count()
    with pool_class(build / "run", workers, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        session = simulation.start(pool, workers, Cache(build / "cache"), kit, kit_header, corner, log)
        simulation.output_capacitance(runs, session)
        refine(runs, session)
        simulation.side_benches(runs, session)

    written = []
    out_folder = build / "cells" / corner.name
    out_folder.mkdir(parents=True, exist_ok=True)
    for run in runs:
        name = run.info.name
        lib, miss, report = (out_folder / f"{name}{suffix}" for suffix in (".lib", ".miss", ".json"))
        for stale in (lib, miss):
            stale.unlink(missing_ok=True)
        report.write_text(json.dumps(run.summary(), indent=1) + "\n")
        if run.error:
            miss.write_text(run.error + "\n")
            log(f"{name}: left out: {run.error}")
            continue
        figures = {
            "tables": {state: {measure: [[run.benches[state].results[(s, c)][measure] for c in run.loads] for s in run.slews]
                               for measure in state.measures + energy_measures(state)} for state in run.states},
            "capacitance": input_capacitance(run, corner.vdd),
            "output_capacitance": run.output_capacitance,
            "quiet": quiet_energies(run),
            "leakage": [(when_text(levels), run.leakage_bench.results[vector_key(levels)]["leakage"])
                        for levels in run.leakage_vectors],
        }
        scales = {"time": seconds, "capacitance": farads, "energy": units.energy, "power": watts}
        comment = (f"ERTA characterisation of {name} at {corner.name} ({corner.section}, {corner.vdd:g} V, "
                   f"{corner.temperature:g} C) with ngspice on the kit's plain netlist. Fresh, no ageing.")
        if run.capacitance_benches:
            comment += (f" Three-state disable delay runs from the enable pin at its threshold until the output has moved "
                        f"{RELEASE_SHARE:.0%} of VDD under a {PULL_OHMS / 1e3:g} kohm pull to the other rail.")
        if corner.extrapolated:
            comment += " The device models are extrapolated past the kit's highest corner temperature."
        library = cell_library(corner, kit_header, comment, run.info, run.states, figures,
                               [value / seconds for value in run.slews], [value / farads for value in run.loads], scales)
        write_file(library, lib)
        written.append(lib)
        log(f"{name}: {lib} ({len(run.slews)} x {len(run.loads)} grid, worst between points "
            f"{run.worst_between:.2f} of the bound at {run.worst_between_at})")
    log(f"{corner.name}: {sum(run.transients for run in runs)} transients for {sum(run.simulated for run in runs)} "
        f"points simulated, {sum(run.cached for run in runs)} points from the cache")
    return runs, written


def energy_measures(state):
    return ("energy_rise", "energy_fall") if state.timing_type == "combinational" else ()


def input_capacitance(run, vdd):
    """Charge over swing at the middle of the grid, averaged over every bench that moves the pin."""
    point = run.middle
    found = {}
    for pin in run.info.inputs:
        results = [run.benches[state].results[point] for state in run.states if state.pin == pin]
        results += [bench.results[(point[0], run.loads[0])] for bench in run.quiet.get(pin, [])]
        rise = [result["charge_rise"] for result in results if "charge_rise" in result]
        fall = [result["charge_fall"] for result in results if "charge_fall" in result]
        if not rise or not fall:
            raise CharacteriseError(f"{run.info.name}: input {pin} has no bench that moves it both ways")
        found[pin] = (sum(rise) / len(rise) / vdd, sum(fall) / len(fall) / vdd)
    return found


def quiet_energies(run):
    """{pin: [(when, {"rise": [J at each slew], "fall": [...]})]}, one entry for each state that leaves
    every output still, because the energy differs a great deal between them (a mux's unselected input).
    Each edge comes from its own bench."""
    found = {}
    for pin, benches in run.quiet.items():
        states = {}
        for bench in benches:
            states.setdefault(bench.when, {})[bench.edge] = [
                bench.results[(s, run.loads[0])][f"energy_{bench.edge}"] for s in run.slews]
        found[pin] = list(states.items())
    return found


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


def normalised(simulated, interpolated, pct, seconds):
    return abs(interpolated - simulated) / max(pct / 100 * abs(simulated), seconds)


def centre_misses(run, pct, seconds):
    """[(share of bound, i, j, where)] for every centre of every written table, worst first."""
    found = []
    for label, measure, states in surfaces(run):
        values = table(run, states, measure, run.slews, run.loads)
        for s, c, i, j in grid.centres(run.slews, run.loads):
            share = normalised(value(run, states, measure, (s, c)),
                               grid.bilinear(run.slews, run.loads, values, s, c), pct, seconds)
            found.append((share, i, j, f"{label} {measure} slew {s * 1e12:.4g} ps load {c * 1e15:.4g} fF"))
    return sorted(found, key=lambda item: -item[0])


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
            along_slew = max(along_slew, normalised(at(sm, c), linear, grid.REFINE_PCT, grid.REFINE_SECONDS))
        for s in (run.slews[i], run.slews[i + 1]):
            linear = (at(s, run.loads[j]) + at(s, run.loads[j + 1])) / 2
            along_load = max(along_load, normalised(at(s, cm), linear, grid.REFINE_PCT, grid.REFINE_SECONDS))
    return along_slew, along_load


def every_point(run):
    points = {(s, c) for s in run.slews for c in run.loads}
    points |= {(s, c) for s, c, _, _ in grid.centres(run.slews, run.loads)}
    return sorted(points)


def refine(runs, session):
    log = session.log
    for round_number in range(grid.MAX_ROUNDS + 1):
        log(f"round {round_number}: grid points and centres")
        simulate(runs, [(run, run.benches[state], every_point(run)) for run in runs for state in run.states], session)
        growing = {}
        for number, run in enumerate(runs):
            if run.error:
                continue
            missed = centre_misses(run, grid.REFINE_PCT, grid.REFINE_SECONDS)
            cells = list(dict.fromkeys((i, j) for share, i, j, _ in missed if share > 1))
            run.rounds.append({"grid": [len(run.slews), len(run.loads)], "centres_missed": len(cells),
                               "worst_share": missed[0][0] if missed else 0.0})
            if cells and round_number < grid.MAX_ROUNDS:
                growing[number] = cells
        if not growing:
            break
        log(f"round {round_number}: edge midpoints of {sum(map(len, growing.values()))} missed grid cells")
        simulate(runs, [(runs[number], runs[number].benches[state], sorted(edge_points(runs[number], cells)))
                        for number, cells in growing.items() for state in runs[number].states], session)
        for number, cells in growing.items():
            run = runs[number]
            if run.error:
                continue
            added = {"slew": {}, "load": {}}
            full = {"slew": len(run.slews) >= grid.MAX_VALUES, "load": len(run.loads) >= grid.MAX_VALUES}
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
            slew_values, load_values = added["slew"], added["load"]
            run.slews = grid.grow(run.slews, grid.worst_first(slew_values))
            run.loads = grid.grow(run.loads, grid.worst_first(load_values))

    # Final check between points against the full bound
    for run in runs:
        if run.error:
            continue
        missed = centre_misses(run, BOUND_PCT, BOUND_SECONDS)
        run.worst_between, run.worst_between_at = (missed[0][0], missed[0][3]) if missed else (0.0, "")
        if run.worst_between > 1:
            run.error = (f"between grid points the table misses {BOUND_PCT:g}% or {BOUND_SECONDS * 1e12:g} ps by "
                         f"{run.worst_between:.2f} times the bound at {run.worst_between_at}, after {grid.MAX_ROUNDS} rounds")
