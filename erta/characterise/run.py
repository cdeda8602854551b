"""Characterise cells at one corner: netlists, jobs on the pool, refinement, tables and Liberty."""

import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners as corner_table
from ..kit import Kit
from ..liberty.writer import write_file
from ..spice import cache as cache_module
from ..spice.ngspice import SpiceError
from ..spice.pool import Pool, core_count
from . import grid
from .deck import arc_deck
from .job import RULE, ArcJob, run_job
from .library import cell_library
from .measure import SETTLED
from .plan import arcs, plan

MEASURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
CHUNK = 24
# Between grid points a table must hold 5% or 2 ps (the arc bound of the sign-off limits).
BOUND_PCT = 5.0
BOUND_SECONDS = 2e-12
OPTIONS = "reltol=1e-4"

UNITS = {"1ns": 1e-9, "1ps": 1e-12, "pf": 1e-12, "ff": 1e-15}


class CharacteriseError(RuntimeError):
    pass


@dataclass
class CellRun:
    info: object
    states: list
    decks: dict
    slews: list
    loads: list
    results: dict = field(default_factory=dict)
    error: str = ""
    rounds: list = field(default_factory=list)
    worst_between: float = 0.0
    worst_between_at: str = ""
    simulated: int = 0
    cached: int = 0
    transients: int = 0


def time_unit(kit_header):
    unit = str(kit_header.attributes["time_unit"]).strip('"').lower()
    if unit not in UNITS:
        raise CharacteriseError(f"time_unit {unit!r} is not one we read")
    return UNITS[unit]


def cap_unit(kit_header):
    scale, name = kit_header.capacitive_load_unit
    name = str(name).strip('"').lower()
    if name not in UNITS:
        raise CharacteriseError(f"capacitive_load_unit {name!r} is not one we read")
    return float(scale) * UNITS[name]


def _simulate_version(sim, _):
    """ngspice's version and the digest of the library this worker loaded, for the cache key."""
    with open("/proc/self/maps") as maps:
        paths = sorted({line.split()[-1] for line in maps if "libngspice" in line})
    if not paths:
        raise CharacteriseError("the worker has no libngspice mapped")
    return f"{sim.version()} {cache_module.file_digest(paths[0])}"


def characterise(corner_name, cell_names, build=Path("build"), workers=None, kit=None, corners_file=None,
                 log=print, pool_class=Pool):
    build = Path(build)
    kit = kit or Kit()
    corner = corner_table.corner(corner_name, corners_file or corner_table.DEFAULT_TABLE)
    kit_header = kit.header(corner)
    infos = [kit.cell(corner, name) for name in cell_names]
    seconds, farads = time_unit(kit_header), cap_unit(kit_header)

    # Netlists: the kit's subckt as it is, the same file that sign-off simulates
    netlist_folder = build / "netlist" / corner.name
    netlist_folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for info in infos:
        path = netlist_folder / f"{info.name}.sp"
        path.write_text(kit.subckt(info.name))
        netlist = path.read_text()
        ports = kit.subckt_ports(info.name)
        states = plan(info)
        decks = {state: arc_deck(info.name, corner, kit, netlist, ports, state.pin, state.output, state.levels, OPTIONS)
                 for state in states}
        runs.append(CellRun(info, states, decks, [value * seconds for value in info.slews],
                            [value * farads for value in info.loads]))

    cache = cache_module.Cache(build / "cache")
    digests = cache_module.kit_digests(kit.pdk_root)
    workers = workers or core_count()
    with pool_class(build / "run", workers, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        version = pool.map(_simulate_version, [None])[0]
        context = {"version": version, "digests": digests, "cache": cache, "pool": pool, "log": log, "workers": workers,
                   "corner": corner, "thresholds": kit_header.thresholds, "derate": kit_header.slew_derate}
        refine(runs, context)

    written = []
    out_folder = build / "cells" / corner.name
    out_folder.mkdir(parents=True, exist_ok=True)
    for run in runs:
        name = run.info.name
        lib, miss, report = (out_folder / f"{name}{suffix}" for suffix in (".lib", ".miss", ".json"))
        for stale in (lib, miss):
            stale.unlink(missing_ok=True)
        report.write_text(json.dumps(summary(run), indent=1) + "\n")
        if run.error:
            miss.write_text(run.error + "\n")
            log(f"{name}: left out: {run.error}")
            continue
        tables = {state: {measure: [[run.results[state][(s, c)][measure] / seconds for c in run.loads] for s in run.slews]
                          for measure in MEASURES} for state in run.states}
        capacitance = input_capacitance(run, corner.vdd, farads)
        comment = (f"ERTA characterisation of {name} at {corner.name} ({corner.section}, {corner.vdd:g} V, "
                   f"{corner.temperature:g} C) with ngspice on the kit's plain netlist. Fresh, no ageing.")
        if corner.extrapolated:
            comment += " The device models are extrapolated past the kit's highest corner temperature."
        library = cell_library(corner, kit_header, comment, run.info, run.states, tables, capacitance,
                               [s / seconds for s in run.slews], [c / farads for c in run.loads])
        write_file(library, lib)
        written.append(lib)
        log(f"{name}: {lib} ({len(run.slews)} x {len(run.loads)} grid, worst between points "
            f"{run.worst_between:.2f} of the bound at {run.worst_between_at})")
    log(f"{corner.name}: {sum(run.transients for run in runs)} transients for {sum(run.simulated for run in runs)} "
        f"points simulated, {sum(run.cached for run in runs)} points from the cache")
    return runs, written


def summary(run):
    return {
        "cell": run.info.name, "states": [state.key for state in run.states],
        "slews_s": run.slews, "loads_f": run.loads, "rounds": run.rounds,
        "worst_between_share_of_bound": run.worst_between, "worst_between_at": run.worst_between_at,
        "points_simulated": run.simulated, "points_cached": run.cached, "transients": run.transients,
        "error": run.error,
    }


def input_capacitance(run, vdd, farads):
    """Charge over swing at the middle of the grid, averaged over the states that switch the pin."""
    slew, load = run.slews[len(run.slews) // 2], run.loads[len(run.loads) // 2]
    found = {}
    for pin in run.info.inputs:
        states = [state for state in run.states if state.pin == pin]
        if not states:
            raise CharacteriseError(f"{run.info.name}: input {pin} switches no output, so its capacitance has no bench")
        rise = sum(run.results[state][(slew, load)]["charge_rise"] for state in states) / len(states)
        fall = sum(run.results[state][(slew, load)]["charge_fall"] for state in states) / len(states)
        found[pin] = (rise / vdd / farads, fall / vdd / farads)
    return found


def point_record(run, state, slew, load, context):
    return {
        "format": cache_module.FORMAT, "deck": "\n".join(run.decks[state]), "point": [slew, load], "rule": RULE,
        "measure": {"thresholds": context["thresholds"], "derate": context["derate"], "settled": SETTLED},
        "ngspice": context["version"], "kit": context["digests"],
    }


def simulate(runs, wanted, context):
    """wanted: {run index: set of (slew, load)}. Fills run.results for every state; a failed state marks its cell."""
    cache, jobs, owners = context["cache"], [], []
    corner = context["corner"]
    for number, points in wanted.items():
        run = runs[number]
        if run.error:
            continue
        for state in run.states:
            results = run.results.setdefault(state, {})
            missing = []
            for point in sorted(points):
                if point in results:
                    continue
                key = cache.key(point_record(run, state, *point, context))
                stored = cache.get(key)
                if stored is not None:
                    results[point] = stored
                    run.cached += 1
                else:
                    missing.append((point, key))
            for start in range(0, len(missing), CHUNK):
                chunk = missing[start:start + CHUNK]
                jobs.append(ArcJob(f"{run.info.name} {state.key} at {corner.name}", run.decks[state],
                                   [point for point, _ in chunk], corner.vdd, state.sense == "positive_unate",
                                   context["thresholds"], context["derate"], max(run.loads)))
                owners.append((run, state, chunk))
    if not jobs:
        return
    context["log"](f"  {len(jobs)} jobs, {sum(len(job.points) for job in jobs)} points on {context['workers']} workers")
    for (run, state, chunk), outcome in zip(owners, context["pool"].map(_safe_job, jobs)):
        if isinstance(outcome, str):
            run.error = run.error or outcome
            continue
        for (point, key), values in zip(chunk, outcome):
            cache.put(key, values)
            run.results[state][point] = values
            run.simulated += 1
            run.transients += 1 + int(values["reruns"])


def _safe_job(sim, job):
    try:
        return run_job(sim, job)
    except SpiceError as error:
        return str(error)


def surfaces(run):
    """(label, measure, states) of every table written: each state's own, and each default group's slowest."""
    for state in run.states:
        for measure in MEASURES:
            yield state.key, measure, (state,)
    for (output, pin), group in arcs(run.states).items():
        if len(group) > 1:
            for measure in MEASURES:
                yield f"{pin}->{output} default", measure, tuple(group)


def value(run, states, measure, point):
    return max(run.results[state][point][measure] for state in states)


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
    return points


def refine(runs, context):
    log = context["log"]
    for round_number in range(grid.MAX_ROUNDS + 1):
        log(f"round {round_number}: grid points and centres")
        simulate(runs, {number: every_point(run) for number, run in enumerate(runs)}, context)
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
        simulate(runs, {number: edge_points(runs[number], cells) for number, cells in growing.items()}, context)
        for number, cells in growing.items():
            run = runs[number]
            if run.error:
                continue
            slew_values, load_values = {}, {}
            for i, j in cells:
                along_slew, along_load = axis_errors(run, i, j)
                # A miss that neither axis shows alone is a cross term: the worse axis takes it.
                if along_slew > 1 or along_slew >= along_load:
                    value = grid.midpoint(run.slews, i)
                    slew_values[value] = max(slew_values.get(value, 0.0), along_slew)
                if along_load > 1 or along_load > along_slew:
                    value = grid.midpoint(run.loads, j)
                    load_values[value] = max(load_values.get(value, 0.0), along_load)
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
