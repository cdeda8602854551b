"""Characterise cells at one corner: netlists, jobs on the pool, refinement, tables and Liberty."""

import json
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners as corner_table
from ..kit import Kit
from ..liberty.writer import write_file
from ..spice import cache as cache_module
from ..spice.ngspice import SpiceError
from ..spice.pool import Pool, core_count
from . import grid
from .deck import arc_deck, leakage_deck
from .job import PULL_OHMS, ArcJob, run_job
from .library import cell_library
from .logic import Function, vectors, when_text
from .measure import RELEASE_SHARE, SETTLED
from .plan import arcs, plan

CHUNK = 24
# Between grid points a table must hold 5% or 2 ps (the arc bound of the sign-off limits).
BOUND_PCT = 5.0
BOUND_SECONDS = 2e-12
OPTIONS = "reltol=1e-4"
KIND_OF = {"combinational": "combinational", "three_state_enable": "enable", "three_state_disable": "disable"}

UNITS = {"1ns": 1e-9, "1ps": 1e-12, "pf": 1e-12, "ff": 1e-15}


class CharacteriseError(RuntimeError):
    pass


@dataclass(eq=False)
class Bench:
    """One deck and what it measures; results are keyed by point."""
    label: str
    deck: list
    kind: str
    rising: bool = False
    start_level: int = 0
    edge: str = ""
    when: str = ""
    results: dict = field(default_factory=dict)


@dataclass
class CellRun:
    info: object
    states: list
    benches: dict
    slews: list
    loads: list
    quiet: dict = field(default_factory=dict)
    capacitance_benches: list = field(default_factory=list)
    leakage_bench: Bench | None = None
    leakage_vectors: list = field(default_factory=list)
    error: str = ""
    rounds: list = field(default_factory=list)
    worst_between: float = 0.0
    worst_between_at: str = ""
    simulated: int = 0
    cached: int = 0
    transients: int = 0
    time_points: int = 0
    output_capacitance: dict = field(default_factory=dict)

    @property
    def results(self):
        return {state: self.benches[state].results for state in self.states}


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


def power_unit(kit_header):
    unit = str(kit_header.attributes["leakage_power_unit"]).strip('"').lower()
    scales = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6}
    if unit not in scales:
        raise CharacteriseError(f"leakage_power_unit {unit!r} is not one we read")
    return scales[unit]


def _simulate_version(sim, _):
    """ngspice's version and the digest of the library this worker loaded, for the cache key."""
    with open("/proc/self/maps") as maps:
        paths = sorted({line.split()[-1] for line in maps if "libngspice" in line})
    if not paths:
        raise CharacteriseError("the worker has no libngspice mapped")
    return f"{sim.version()} {cache_module.file_digest(paths[0])}"


def make_run(info, corner, kit, netlist, ports, seconds, farads):
    states = plan(info)
    benches = {}
    for state in states:
        kind = KIND_OF[state.timing_type]
        deck = arc_deck(info.name, corner, kit, netlist, ports, state.pin, state.output, state.levels, OPTIONS,
                        kind, state.edge)
        # Three-state benches move the pin from the level that disables (enable) or enables (disable).
        start = 0
        if kind != "combinational":
            disabled = Function(info.pins[state.output].three_state)
            off_level = next(level for level in (0, 1) if disabled({**state.levels, state.pin: level}))
            start = off_level if kind == "enable" else 1 - off_level
        benches[state] = Bench(state.key, deck, kind, state.sense == "positive_unate", start, state.edge)
    run = CellRun(info, states, benches, [value * seconds for value in info.slews], [value * farads for value in info.loads])

    # Input pins that switch no output: their own energy
    for output in info.outputs:
        function = Function(info.pins[output].function)
        disabled = Function(info.pins[output].three_state) if info.pins[output].three_state else None
        for pin in info.inputs:
            others = [name for name in info.inputs if name != pin]
            for side in vectors(others):
                levels = [{**side, pin: level} for level in (0, 1)]
                if disabled and any(disabled(each) for each in levels):
                    continue
                if function(levels[0]) == function(levels[1]):
                    deck = arc_deck(info.name, corner, kit, netlist, ports, pin, output, side, OPTIONS, "quiet")
                    for level, edge in ((0, "rise"), (1, "fall")):
                        run.quiet.setdefault(pin, []).append(
                            Bench(f"{pin} quiet {edge} when {when_text(side)}", deck, "quiet", start_level=level,
                                  edge=edge, when=when_text(side)))

    # Three-state outputs: capacitance with the driver off, over the other inputs
    for output in info.outputs:
        if not info.pins[output].three_state:
            continue
        disabled = Function(info.pins[output].three_state)
        for side in vectors(info.inputs):
            if disabled(side):
                deck = arc_deck(info.name, corner, kit, netlist, ports, output, output, side, OPTIONS, "capacitance")
                for level in (0, 1):
                    run.capacitance_benches.append(
                        Bench(f"{output} capacitance when {when_text(side)} from {level}", deck, "capacitance", start_level=level))

    run.leakage_vectors = list(vectors(info.inputs))
    run.leakage_bench = Bench("leakage", leakage_deck(info.name, corner, kit, netlist, ports, info.inputs, info.outputs,
                                                      OPTIONS), "leakage")
    return run


def characterise(corner_name, cell_names, build=Path("build"), workers=None, kit=None, corners_file=None,
                 log=print, pool_class=Pool):
    build = Path(build)
    kit = kit or Kit()
    corner = corner_table.corner(corner_name, corners_file or corner_table.DEFAULT_TABLE)
    kit_header = kit.header(corner)
    infos = [kit.cell(corner, name) for name in cell_names]
    seconds, farads = time_unit(kit_header), cap_unit(kit_header)
    watts = power_unit(kit_header)

    # Netlists: the kit's subckt as it is, the same file that sign-off simulates
    netlist_folder = build / "netlist" / corner.name
    netlist_folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for info in infos:
        path = netlist_folder / f"{info.name}.sp"
        path.write_text(kit.subckt(info.name))
        runs.append(make_run(info, corner, kit, path.read_text(), kit.subckt_ports(info.name), seconds, farads))

    cache = cache_module.Cache(build / "cache")
    digests = cache_module.kit_digests(kit.pdk_root)
    workers = workers or core_count()
    # Workers rewrite .spiceinit in their folder as they start, so each process has a folder of its own.
    with tempfile.TemporaryDirectory(prefix="run-", dir=build) as folder, \
            pool_class(Path(folder), workers, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        version = pool.map(_simulate_version, [None])[0]
        context = {"version": version, "digests": digests, "code": code_digest(), "cache": cache, "pool": pool, "log": log, "workers": workers,
                   "corner": corner, "thresholds": kit_header.thresholds, "derate": kit_header.slew_derate}
        output_capacitance(runs, context)
        refine(runs, context)
        side_benches(runs, context)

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
        figures = {
            "tables": {state: {measure: [[run.benches[state].results[(s, c)][measure] for c in run.loads] for s in run.slews]
                               for measure in state.measures + energy_measures(state)} for state in run.states},
            "capacitance": input_capacitance(run, corner.vdd),
            "output_capacitance": run.output_capacitance,
            "quiet": quiet_energies(run),
            "leakage": [(when_text(levels), run.leakage_bench.results[vector_key(levels)]["leakage"])
                        for levels in run.leakage_vectors],
        }
        units = {"time": seconds, "capacitance": farads, "energy": farads, "power": watts}
        comment = (f"ERTA characterisation of {name} at {corner.name} ({corner.section}, {corner.vdd:g} V, "
                   f"{corner.temperature:g} C) with ngspice on the kit's plain netlist. Fresh, no ageing.")
        if run.capacitance_benches:
            comment += (f" Three-state disable delay runs from the enable pin at its threshold until the output has moved "
                        f"{RELEASE_SHARE:.0%} of VDD under a {PULL_OHMS / 1e3:g} kohm pull to the other rail.")
        if corner.extrapolated:
            comment += " The device models are extrapolated past the kit's highest corner temperature."
        library = cell_library(corner, kit_header, comment, run.info, run.states, figures,
                               [value / seconds for value in run.slews], [value / farads for value in run.loads], units)
        write_file(library, lib)
        written.append(lib)
        log(f"{name}: {lib} ({len(run.slews)} x {len(run.loads)} grid, worst between points "
            f"{run.worst_between:.2f} of the bound at {run.worst_between_at})")
    log(f"{corner.name}: {sum(run.transients for run in runs)} transients for {sum(run.simulated for run in runs)} "
        f"points simulated, {sum(run.cached for run in runs)} points from the cache")
    return runs, written


def energy_measures(state):
    return ("energy_rise", "energy_fall") if state.timing_type == "combinational" else ()


def vector_key(levels):
    return tuple(sorted(levels.items()))


def summary(run):
    return {
        "cell": run.info.name, "states": [state.key for state in run.states],
        "slews_s": run.slews, "loads_f": run.loads, "rounds": run.rounds,
        "worst_between_share_of_bound": run.worst_between, "worst_between_at": run.worst_between_at,
        "points_simulated": run.simulated, "points_cached": run.cached, "transients": run.transients,
        "time_points": run.time_points,
        "output_capacitance_f": run.output_capacitance, "error": run.error,
    }


def middle(run):
    return run.slews[len(run.slews) // 2], run.loads[len(run.loads) // 2]


def input_capacitance(run, vdd):
    """Charge over swing at the middle of the grid, averaged over every bench that moves the pin."""
    point = middle(run)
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


# The code that turns a point into numbers. Its text is part of every cache key, so that a change to
# the measurement is never served from results of the old code.
HERE = Path(__file__).parent
MEASUREMENT_CODE = (HERE / "job.py", HERE / "measure.py", HERE / "deck.py",
                    HERE.parent / "decks" / "arc.sp", HERE.parent / "decks" / "leakage.sp")


def code_digest(files=MEASUREMENT_CODE):
    return {Path(path).name: cache_module.file_digest(path) for path in files}


def point_record(bench, point, context):
    return {
        "format": cache_module.FORMAT, "deck": "\n".join(bench.deck), "kind": bench.kind, "start": bench.start_level,
        "edge": bench.edge, "point": point, "code": context["code"],
        "measure": {"thresholds": context["thresholds"], "derate": context["derate"], "settled": SETTLED,
                    "release": RELEASE_SHARE},
        "ngspice": context["version"], "kit": context["digests"],
    }


def simulate(runs, wanted, context):
    """wanted: [(run, bench, points)]. Fills bench.results; a failed bench marks its cell."""
    cache, jobs, owners = context["cache"], [], []
    corner = context["corner"]
    for run, bench, points in wanted:
        if run.error:
            continue
        missing = []
        for point in points:
            if point in bench.results:
                continue
            key = cache.key(point_record(bench, point if bench.kind != "leakage" else list(point), context))
            stored = cache.get(key)
            if stored is not None:
                bench.results[point] = stored
                run.cached += 1
            else:
                missing.append((point, key))
        for start in range(0, len(missing), CHUNK):
            chunk = missing[start:start + CHUNK]
            job_points = [dict((f"vpin_{name.lower()}", corner.vdd if level else 0.0) for name, level in point)
                          if bench.kind == "leakage" else point for point, _ in chunk]
            jobs.append(ArcJob(f"{run.info.name} {bench.label} at {corner.name}", bench.deck, job_points, corner.vdd,
                               bench.rising, context["thresholds"], context["derate"], max(run.loads),
                               bench.kind, bench.start_level, bench.edge, dict(bench.results)))
            owners.append((run, bench, chunk))
    if not jobs:
        return
    total = sum(len(job.points) for job in jobs)
    context["log"](f"  {len(jobs)} jobs, {total} points on {context['workers']} workers")
    cached = sum({id(run): run.cached for run, _, _ in wanted}.values())
    sizes = [len(job.points) for job in jobs]
    outcomes = context["pool"].map(_safe_job, jobs, Progress(sizes, cached, ", ".join(dict.fromkeys(
        run.info.name for run, _, _ in owners))))
    for (run, bench, chunk), outcome in zip(owners, outcomes):
        if isinstance(outcome, str):
            run.error = run.error or outcome
            continue
        for (point, key), values in zip(chunk, outcome):
            cache.put(key, values)
            bench.results[point] = values
            run.simulated += 1
            run.transients += values.get("transients", 1)
            run.time_points += values.get("time_points", 0)


class Progress:
    """Points done and cached, on one terminal line; silent when stderr is not a terminal."""

    def __init__(self, sizes, cached, cells, stream=None):
        self.sizes, self.cached, self.cells = sizes, cached, cells
        self.stream = stream or sys.stderr
        self.shown = self.stream.isatty()

    def __call__(self, finished, total):
        if not self.shown:
            return
        done = sum(self.sizes[:finished])
        self.stream.write(f"\r  {self.cells}: {done}/{sum(self.sizes)} points done, {self.cached} from the cache ")
        if finished == total:
            self.stream.write("\n")
        self.stream.flush()


def _safe_job(sim, job):
    try:
        return run_job(sim, job)
    except SpiceError as error:
        return str(error)


def output_capacitance(runs, context):
    """Three-state outputs: charge over swing with the driver off, at the middle slew. The load
    index then starts at 0.001 pF plus the rise capacitance, as the kit's does."""
    wanted = [(run, bench, [(middle(run)[0], 0.0)]) for run in runs for bench in run.capacitance_benches]
    if not wanted:
        return
    context["log"]("three-state output capacitance")
    simulate(runs, wanted, context)
    vdd = context["corner"].vdd
    for run in runs:
        if run.error or not run.capacitance_benches:
            continue
        rise = [bench.results[(middle(run)[0], 0.0)]["charge_rise"] / vdd for bench in run.capacitance_benches if bench.start_level == 0]
        fall = [bench.results[(middle(run)[0], 0.0)]["charge_fall"] / vdd for bench in run.capacitance_benches if bench.start_level == 1]
        outputs = [name for name in run.info.outputs if run.info.pins[name].three_state]
        run.output_capacitance = {name: (sum(rise) / len(rise), sum(fall) / len(fall)) for name in outputs}
        own = run.output_capacitance[outputs[0]][0]
        shift = own - (run.loads[0] - 1e-15)
        run.loads = [load + shift for load in run.loads]


def side_benches(runs, context):
    """Input pins that switch nothing, over the final slews at the first load, and leakage in every vector."""
    wanted = []
    for run in runs:
        for benches in run.quiet.values():
            wanted += [(run, bench, [(s, run.loads[0]) for s in run.slews]) for bench in benches]
        wanted.append((run, run.leakage_bench, [vector_key(levels) for levels in run.leakage_vectors]))
    context["log"]("input pin energy and leakage")
    simulate(runs, wanted, context)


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


def refine(runs, context):
    log = context["log"]
    for round_number in range(grid.MAX_ROUNDS + 1):
        log(f"round {round_number}: grid points and centres")
        simulate(runs, [(run, run.benches[state], every_point(run)) for run in runs for state in run.states], context)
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
                        for number, cells in growing.items() for state in runs[number].states], context)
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
