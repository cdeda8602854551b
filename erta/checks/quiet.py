"""Input pin energy in a state that leaves the outputs still, against the charge the supply delivers to the
couplings of the pin and of an inner node that floats in that state."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..build import DEFAULT
from ..characterise.job import ramp
from . import (CORNER, WORKERS, CheckError, cell_file, corner, end_loads, kit, netlist, outcome,
               pin, pool, read_cell, slew_table, thresholds, units, when_group)
from .charges import BEYOND_RAILS, Cell, Drain, Job, agreement, delivered, elapsed, fed, run, short_circuit_charge, stretch

# sg13g2_nor2_1: with A high, net1 sits between XP0 and XP1, both off, and leakage settles it near VDD.
# When B falls, XP1 dumps it into Y, which XN0 holds low.
CELL = "sg13g2_nor2_1"
PIN = "B"
WHEN = "A"
NODES = ("net1",)
FACTOR = 1.5
EDGES = {"rise": 0, "fall": 1}


@dataclass
class Quiet:
    cell: str
    pin: str
    when: str
    nodes: tuple
    corner: str
    vdd: float
    slews: list
    table: dict
    first_load: float
    largest_load: float
    figure: dict = field(default_factory=dict)
    parts: dict = field(default_factory=dict)
    start: dict = field(default_factory=dict)
    floats: dict = field(default_factory=dict)
    end: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def side_levels(when, cell, pin_name):
    """{pin: 0 or 1} from a when text such as A1&A2&B1&!B2."""
    found = {}
    for term in str(when).split("&"):
        term = term.strip()
        name = term.lstrip("!")
        if not name or name in found or name == pin_name or term.count("!") > 1:
            raise CheckError(f"when {when!r} is not a conjunction of the other inputs of {cell}")
        found[name] = 0 if term.startswith("!") else 1
    return found


def library_figures(path, corner_name, cell_name, pin_name, when, nodes, vdd):
    library, cell = read_cell(path, cell_name)
    used = units(library)
    joules, seconds, farads = used.energy, used.time, used.capacitance
    # The state finds its group by the value of each when, and falls back to a group without one
    groups = pin(cell, pin_name).groups("internal_power")
    levels = side_levels(when, cell_name, pin_name)
    group = when_group(groups, levels, f"{path}: pin {pin_name}")
    if group is None:
        defaults = [group for group in groups if group.get("when") is None]
        if len(defaults) != 1:
            raise CheckError(f"{path}: pin {pin_name} has no internal_power group whose when holds at {when}, "
                             f"and {len(defaults)} without when")
        group = defaults[0]
    slews, rise = slew_table(group, "rise_power", library)
    fall_slews, fall = slew_table(group, "fall_power", library)
    if fall_slews != slews:
        raise CheckError(f"{path}: rise_power and fall_power have different axes")
    first_load, largest_load = end_loads(library, cell)
    table = {"rise": [value * joules for value in rise], "fall": [value * joules for value in fall]}
    return Quiet(cell_name, pin_name, when, tuple(nodes), corner_name, vdd, [value * seconds for value in slews], table,
                 first_load * farads, largest_load * farads), library


def worked(result, build, shares, derate, workers=WORKERS):
    """Each edge's energy from the operating points of its two vectors, a DC sweep and AC runs of the held cell.

    The path runs in two stretches: the pin and every other node move first, with the floating nodes held at
    their start levels, and then the floating nodes move on their own in the end vector. Over it VDD delivers
    the change of the charge on its own side of every capacitance that ends on VDD or the n-well, the charge
    of the nodes it feeds through an on PMOS, and the short-circuit charge. The floating nodes keep their
    charge while the pin moves and then drain through whatever channel the end vector opens.
    """
    used_kit, used_corner = kit(), corner(result.corner)
    vdd = result.vdd
    cell = Cell(result.cell, netlist(build, result.corner, result.cell), result.nodes)
    side = side_levels(result.when, result.cell, result.pin)
    inputs = [result.pin, *side]
    missing = [name for name in inputs if name not in cell.ports]
    if missing:
        raise CheckError(f"{result.cell} has no port {', '.join(missing)}")
    levels = {level: {name: vdd * value for name, value in {**side, result.pin: level}.items()} for level in (0, 1)}
    vectors = {level: {cell.source(name): volts for name, volts in levels[level].items()} for level in (0, 1)}
    where = f"{result.cell} {result.pin} when {result.when} at {result.corner}"
    group = cell.source(result.nodes[0])
    ties = [cell.source(node) for node in result.nodes[1:]]
    named = ", ".join(result.nodes)

    # Operating points of both vectors, and the input swept for the short-circuit current
    free = cell.free_deck(used_corner, used_kit, levels[0], f"{result.pin} when {result.when}, nodes free")
    first = [Job(f"{where}: operating points", free, "op", [vectors[0], vectors[1]], cell.reads()),
             Job(f"{where}: {result.pin} swept", free, "sweep", [vectors[0]], ["vvdd"], swept=cell.source(result.pin),
                 span=(0.0, vdd))]
    with pool(build, workers) as workers_pool:
        operating, (volts, supply) = workers_pool.map(run, first)

        # The pin and every other node first, with the floating nodes held where the start vector left them,
        # then the floating nodes on their own in the end vector, over the rails and both their levels.
        held = cell.held_deck(used_corner, used_kit, f"{result.pin} when {result.when}, every node held")
        jobs, plans = [], {}
        for edge, level in EDGES.items():
            start, end = operating[level], operating[1 - level]
            before, after = cell.levels(start), cell.levels(end)
            after.update({tie: before[tie] for tie in ties})
            fed_nodes = [cell.source(name) for name in fed(cell, start, end, vdd, inputs)]
            low = min(-BEYOND_RAILS * vdd, before[group], after[group])
            high = max((1 + BEYOND_RAILS) * vdd, before[group], after[group])
            jobs += [stretch(f"{where}: {edge}, {result.pin} and the other nodes", held, before,
                             {**after, group: before[group]}, ["vvdd", group, *fed_nodes]),
                     stretch(f"{where}: {edge}, {named} alone in the end vector", held, {**after, group: low},
                             {**after, group: high}, ["vvdd", group]),
                     Job(f"{where}: {edge}, {named} swept in the end vector", held, "sweep", [after], [group],
                         swept=group, span=(low, high))]
            plans[edge] = (start, before, after, fed_nodes)
        answers = workers_pool.map(run, jobs)

    pin_source = cell.source(result.pin)
    count = len(result.slews)
    for number, edge in enumerate(EDGES):
        start, before, after, fed_nodes = plans[edge]
        moved, alone = jobs[3 * number:3 * number + 2]
        moved_rows, alone_rows, (node_volts, node_current) = answers[3 * number:3 * number + 3]
        charges = delivered(moved, moved_rows)
        parts = {"pin coupling": vdd * charges["vvdd"].get(pin_source, 0.0),
                 "other nodes' coupling": vdd * sum(value for column, value in charges["vvdd"].items() if column != pin_source),
                 "nodes VDD feeds": vdd * sum(sum(charges[name].values()) for name in fed_nodes)}
        result.parts[edge] = {name: [value] * count for name, value in parts.items()}

        drain = Drain(alone, alone_rows, node_volts, node_current[group], before[group], after[group])
        floats = drain.floats_to(sum(charges[group].values()))
        stops = [drain.stops_at(floats, elapsed(slew, shares, derate, result.first_load, result.largest_load, edge))
                 for slew in result.slews]
        result.start[edge] = {node: start[node] for node in result.nodes}
        result.floats[edge] = {node: start[node] + floats - before[group] for node in result.nodes}
        result.end[edge] = {node: [start[node] + stop - before[group] for stop in stops] for node in result.nodes}
        result.parts[edge][named] = [vdd * drain.supply_at(stop) for stop in stops]
        result.parts[edge]["short-circuit"] = [vdd * short_circuit_charge(volts, supply["vvdd"], ramp(slew, shares, derate, edge))
                                               for slew in result.slews]
        result.figure[edge] = [sum(values) for values in zip(*result.parts[edge].values())]
    return result


def judge(slews, table, figure, factor=FACTOR):
    """A miss for each edge whose worst slew is off by more than the factor either way."""
    misses = []
    for edge in EDGES:
        worst = None
        for slew, value, worked in zip(slews, table[edge], figure[edge]):
            found = agreement(value, worked)
            if worst is None or found > worst[0]:
                worst = (found, slew, value, worked)
        found, slew, value, worked = worst
        if found > factor:
            misses.append(f"{edge}_power at slew {slew * 1e12:.4g} ps: library {value * 1e15:.4g} fJ, worked figure "
                          f"{worked * 1e15:.4g} fJ, " + (f"ratio {found:.3g} is over {factor:g}" if found < float("inf")
                                                         else "of the other sign"))
    return misses


def measure(corner_name=CORNER, build=DEFAULT, cell=CELL, pin_name=PIN, when=WHEN, nodes=NODES, library=None,
            workers=WORKERS):
    used_corner = corner(corner_name)
    path = Path(library) if library else cell_file(build, corner_name, cell)
    result, parsed = library_figures(path, corner_name, cell, pin_name, when, nodes, used_corner.vdd)
    shares, derate = thresholds(parsed)
    worked(result, build, shares, derate, workers)
    result.misses = judge(result.slews, result.table, result.figure)
    return result



def lines(result):
    found = [f"{result.cell} {result.pin} when {result.when} at {result.corner}, floating {', '.join(result.nodes)}"]
    for edge in EDGES:
        parts = ", ".join(f"{name} {values[0] * 1e15:.4g} fJ" for name, values in result.parts[edge].items())
        shares = [value / worked for value, worked in zip(result.table[edge], result.figure[edge])]
        found.append(f"  {edge}:")
        found += [f"    {node} starts at {result.start[edge][node]:.4g} V, floats to {result.floats[edge][node]:.4g} V and "
                  f"ends at {result.end[edge][node][0]:.4g} V to {result.end[edge][node][-1]:.4g} V over the slews"
                  for node in result.nodes]
        found += [f"    slew {result.slews[0] * 1e12:.4g} ps: {parts}; figure {result.figure[edge][0] * 1e15:.4g} fJ, "
                  f"library {result.table[edge][0] * 1e15:.4g} fJ",
                  f"    library over figure at the {len(shares)} slews: " + " ".join(f"{share:.3g}" for share in shares)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.checks.quiet", description=__doc__)
    parser.add_argument("--corner", default=CORNER, help="corner of the library and netlist")
    parser.add_argument("--build", default=str(DEFAULT), help="build folder that holds cells/ and netlist/")
    parser.add_argument("--library", help="per-cell library to read instead of the built one")
    parser.add_argument("--cell", default=CELL, help="cell to check")
    parser.add_argument("--pin", default=PIN, help="input pin whose internal_power is checked")
    parser.add_argument("--when", default=WHEN, help="state of the other inputs, as in the library (A1&A2&B1&!B2)")
    parser.add_argument("--nodes", default=",".join(NODES),
                        help="floating inner nodes by comma, which move as one (net1,net3 of sg13g2_a221oi_1)")
    arguments = parser.parse_args(argv)
    return outcome(lambda: measure(arguments.corner, arguments.build, arguments.cell, arguments.pin, arguments.when,
                                   tuple(arguments.nodes.split(",")), arguments.library),
                   lambda result: (lines(result), result.misses))


if __name__ == "__main__":
    sys.exit(main())
