"""Characterise cells at one corner: netlists, jobs on the pool, refinement, tables and Liberty."""

import json
from pathlib import Path

from .. import corners as corner_table
from ..kit import Kit
from ..liberty.writer import write_file
from ..spice.cache import Cache
from ..spice.pool import Pool, core_count
from ..units import Units
from . import simulation
from .job import PULL_OHMS
from .library import cell_library
from .logic import when_text
from .measure import RELEASE_SHARE
from .planning import plan_cell, vector_key
from .refinement import refine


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
