"""Characterise cells at one corner, step by step."""

import json
import tempfile
from pathlib import Path

from .. import corners as corner_table
from ..build import DEFAULT, at
from ..kit import Kit
from ..liberty.writer import write_file
from ..spice.cache import Cache
from ..spice.pool import Pool, core_count
from ..units import Units
from . import simulation
from .figures import cell_figures
from .library import cell_library
from .planning import netlist_texts, plan_cell
from .refinement import refine


def characterise(corner_name, cell_names, build=DEFAULT, workers=None, kit=None, corners_file=None,
                 log=print, pool_class=Pool, netlists=None):
    """netlists: {cell: netlist text} for every cell, or None for the kit's own subckts."""
    kit = kit or Kit()
    corner = corner_table.corner(corner_name, corners_file or corner_table.DEFAULT_TABLE)
    place = at(build, corner.name)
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

    # Simulation and refinement
    workers = workers or core_count()
    # Workers rewrite .spiceinit in their folder as they start, so each process has a folder of its own.
    place.build.run.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="run-", dir=place.build.run) as folder, \
            pool_class(Path(folder), workers, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        session = simulation.start(pool, workers, Cache(place.build.cache), kit, kit_header, corner, log)
        simulation.output_capacitance(runs, session)
        refine(runs, session)
        simulation.side_benches(runs, session)

    # Liberty, or the reason a cell is left out
    written = []
    place.cells.mkdir(parents=True, exist_ok=True)
    for run in runs:
        name = run.info.name
        lib, miss = place.cell_library(name), place.cell_miss(name)
        for stale in (lib, miss):
            stale.unlink(missing_ok=True)
        place.cell_summary(name).write_text(json.dumps(run.summary(), indent=1) + "\n")
        if run.error:
            miss.write_text(run.error + "\n")
            log(f"{name}: left out: {run.error}")
            continue
        write_file(cell_library(corner, kit_header, run.info, cell_figures(run, corner.vdd), units), lib)
        written.append(lib)
        log(f"{name}: {lib} ({len(run.slews)} x {len(run.loads)} grid, worst between points "
            f"{run.worst_between:.2f} of the bound at {run.worst_between_at})")
    log(f"{corner.name}: {sum(run.transients for run in runs)} transients for {sum(run.simulated for run in runs)} "
        f"points simulated, {sum(run.cached for run in runs)} points from the cache")
    return runs, written
