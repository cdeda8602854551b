"""Single points of a cell's arcs on any netlist of it, run by the characteriser's own benches."""

from ..build import DEFAULT
from ..characterise import simulation
from ..characterise.run import planned, session_at
from ..kit import Kit
from ..spice.pool import Pool
from .parameters import AgeingError


def arc_points(corner_name, cell, netlist, wanted, build=DEFAULT, age=None, workers=1, kit=None, log=print,
               pool_class=Pool):
    """{state key: {(slew, load): values}} for wanted ({state key: [(slew, load)]}), on the netlist text given.
    The netlist is written to build/netlist/<corner>[_<age>]/<cell>.sp, so a netlist other than the one there
    takes a build folder of its own. The points go through the cache."""
    kit = kit or Kit()
    corner, place, kit_header, _, runs = planned(corner_name, [cell], build, kit, None, {cell: netlist}, age)
    run = runs[0]
    by_key = {state.key: state for state in run.states}
    unknown = sorted(key for key in wanted if key not in by_key)
    if unknown:
        raise AgeingError(f"{cell} has no arc {', '.join(unknown)}")
    with session_at(corner, place, kit, kit_header, workers, log, pool_class) as session:
        simulation.output_capacitance(runs, session)
        simulation.simulate(runs, [(run, run.benches[by_key[key]], list(points)) for key, points in wanted.items()],
                            session)
    if run.error:
        raise AgeingError(f"{cell} at {corner.name}: {run.error}")
    return {key: {point: run.benches[by_key[key]].results[point] for point in points} for key, points in wanted.items()}
