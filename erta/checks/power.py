"""Leakage of sg13g2_inv_1 and internal energy of output arcs against figures worked from the netlist."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..build import DEFAULT
from ..characterise.job import ramp
from ..characterise.logic import sensitising_states, when_text
from ..liberty.function import Function, FunctionError
from . import (CORNER, WORKERS, CheckError, CheckMiss, attribute, cell_file, corner, deck, device, kit,
               netlist, outcome, pin, pool, ratio, read_cell, table, thresholds, units, value_at, when_group)
from .charges import Cell, Job, agreement, delivered, fed, run, short_circuit_charge, stretch

LEAKAGE_CELL = "sg13g2_inv_1"
LEAKAGE_INPUT = "A"
LEAKAGE_OUTPUT = "Y"
OFF_DEVICE = "XN0"
# inv_1 as the single-stage case, and xnor2_1 Y from A, whose state with B high switches Y through the
# inner NAND stage (net1)
ARCS = (("sg13g2_inv_1", "A", "Y"), ("sg13g2_xnor2_1", "A", "Y"))
FACTOR = 1.5
EDGES = ("rise", "fall")


@dataclass
class Leakage:
    cell: str
    corner: str
    vdd: float
    table: float
    off_current: float = 0.0
    misses: list = field(default_factory=list)

    @property
    def figure(self):
        # With A low the output sits at VDD and the PMOS is on with no voltage across it, so the supply
        # current is the off current of the NMOS at Vgs = 0 and Vds = VDD.
        return self.off_current * self.vdd


@dataclass
class Table:
    """One energy table in SI units on its own axes: J at [slew][load]."""
    slews: list
    loads: list
    rows: list

    def at(self, slew, load, where):
        return value_at(self.slews, self.loads, self.rows, slew, load, where)


@dataclass
class Energy:
    cell: str
    pin: str
    output: str
    corner: str
    vdd: float
    # The slews of the group without when, both edges, at which the figures are worked
    slews: list
    # {edge: Table} of the group without when
    grid: dict
    # (slew, load) of the comparison
    point: tuple
    # {side state: {output edge: {part: J at each slew}}}
    parts: dict = field(default_factory=dict)
    # {when: {edge: Table}} of the groups with a when, and {when: [side states]} of the states each holds at
    state_grids: dict = field(default_factory=dict)
    members: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    @property
    def slew(self):
        return self.point[0]

    @property
    def load(self):
        return self.point[1]

    def _at(self, table, edge, when=None):
        where = f"{self.cell} {self.output} from {self.pin}" + (f" when {when}" if when else "") + f" {edge}_power"
        return table.at(*self.point, where)

    @property
    def table(self):
        return {edge: self._at(self.grid[edge], edge) for edge in EDGES}

    def state_figure(self, state, edge):
        return [sum(values) for values in zip(*self.parts[state][edge].values())]

    def figures(self, edge):
        """At each slew, the mean over the side states, as the table without when takes it (each group's
        slowest member standing for its members)."""
        return list(np.mean([self.state_figure(state, edge) for state in self.parts], axis=0))

    @property
    def figure(self):
        return {edge: self.figures(edge)[self.slews.index(self.slew)] for edge in EDGES}

    def state_table(self, when):
        return {edge: self._at(self.state_grids[when][edge], edge, when) for edge in EDGES}

    def state_figures(self, state):
        return {edge: self.state_figure(state, edge)[self.slews.index(self.slew)] for edge in EDGES}

    def spread(self, edge):
        """(least, greatest) library over figure over the whole grid."""
        figures = dict(zip(self.slews, self.figures(edge)))
        table = self.grid[edge]
        shares = [value / figures[slew] for slew, row in zip(table.slews, table.rows) for value in row]
        return min(shares), max(shares)


def point(slews, loads):
    """Grid point of the energy comparison.

    The fastest slew, because the input then reaches its rail before the output has moved much, so the
    two devices do not conduct together while the output charges and the energy splits into the parts of
    the figure. At slow slews the output's charging current flows through a device that is also carrying
    short-circuit current, and the split no longer holds. The middle load, one of the two that input
    capacitance is read at.
    """
    return 0, len(loads) // 2


# Leakage

def leakage_table(path, corner_name, vdd):
    library, cell = read_cell(path, LEAKAGE_CELL)
    watts = units(library).leakage_power
    states = [group for group in cell.groups("leakage_power") if str(group.get("when", "")).strip('"') == f"!{LEAKAGE_INPUT}"]
    if len(states) != 1:
        raise CheckError(f"{path}: {len(states)} leakage_power groups when !{LEAKAGE_INPUT}, not one")
    return Leakage(LEAKAGE_CELL, corner_name, vdd, attribute(states[0], "value") * watts)


def measure_leakage(corner_name=CORNER, build=DEFAULT, library=None):
    used_kit, used_corner = kit(), corner(corner_name)
    path = Path(library) if library else cell_file(build, corner_name, LEAKAGE_CELL)
    result = leakage_table(path, corner_name, used_corner.vdd)
    nodes, model, parameters = device(netlist(build, corner_name, LEAKAGE_CELL), OFF_DEVICE)
    if "nmos" not in model.lower() or nodes[0] != LEAKAGE_OUTPUT or nodes[2] != "VSS":
        raise CheckError(f"{OFF_DEVICE} of {LEAKAGE_CELL} is not the NMOS from {LEAKAGE_OUTPUT} to VSS")
    off = deck("check_device.sp", used_corner, used_kit, cell=LEAKAGE_CELL, device=OFF_DEVICE, model=model,
               parameters=parameters, gate="0", drain=f"{used_corner.vdd:g}")
    job = Job(f"{OFF_DEVICE} of {LEAKAGE_CELL} off at {corner_name}", off, "op", [{}], [("drain", "vdrain#branch")])
    with pool(build, 1) as workers_pool:
        (found,), = workers_pool.map(run, [job])
    result.off_current = -found["drain"]
    result.misses = judge_leakage(result.table, result.figure)
    return result


def judge_leakage(value, figure, factor=FACTOR):
    found = ratio(value, figure)
    if found > factor:
        return [f"leakage when !{LEAKAGE_INPUT}: library {value * 1e12:.4g} pW, worked figure {figure * 1e12:.4g} pW, "
                f"ratio {found:.3g} is over {factor:g}"]
    return []


# Internal energy of an output arc

def energy_table(path, corner_name, cell_name, pin_name, output_name, vdd):
    library, cell = read_cell(path, cell_name)
    used = units(library)
    joules, seconds, farads = used.energy, used.time, used.capacitance
    output = pin(cell, output_name)
    groups = [group for group in output.groups("internal_power") if str(group.get("related_pin", "")).strip('"') == pin_name]
    defaults = [group for group in groups if group.get("when") is None]
    if len(defaults) != 1:
        raise CheckError(f"{path}: pin {output_name} has {len(defaults)} internal_power groups from {pin_name} "
                         f"without when, not one")

    # Each table on its own axes
    def grid_of(group):
        found = {}
        for edge in EDGES:
            slews, loads, rows = table(group, f"{edge}_power", library)
            found[edge] = Table([value * seconds for value in slews], [value * farads for value in loads],
                                [[value * joules for value in row] for row in rows])
        return found

    grid = grid_of(defaults[0])
    first = grid["rise"]
    slews = sorted(set(first.slews) | set(grid["fall"].slews))
    at = point(first.slews, first.loads)
    result = Energy(cell_name, pin_name, output_name, corner_name, vdd, slews, grid,
                    (first.slews[at[0]], first.loads[at[1]]))

    inputs = [group.name for group in cell.groups("pin") if str(group.get("direction", "")).strip('"') == "input"]
    try:
        function = Function(str(output.get("function", "")).strip('"'))
    except FunctionError as error:
        raise CheckError(f"{path}: pin {output_name}: {error}") from None

    # The groups with a when, each with the side states its when holds at
    states = sensitising_states(function, pin_name, inputs)
    where = f"{path}: internal_power of {output_name} from {pin_name}"
    for group in groups:
        if group.get("when") is not None:
            result.state_grids[str(group.get("when"))] = grid_of(group)
            result.members[str(group.get("when"))] = []
    for side, _ in states:
        chosen = when_group(groups, side, where)
        if chosen is not None:
            result.members[str(chosen.get("when"))].append(when_text(side) or "no side inputs")
    empty = [when for when, members in result.members.items() if not members]
    if empty:
        raise CheckError(f"{where}: when {', '.join(empty)} holds at no side state of {pin_name}")
    return result, library, function, inputs


def worked(result, function, inputs, build, shares, derate, workers=WORKERS):
    """Each side state's two edges, from the operating points of their vectors, a DC sweep and AC runs.

    Over one edge VDD delivers the change of the charge on its own side of every capacitance that ends on
    VDD or the n-well (the input's gate, which gives its charge back on the input's rise, and every node
    that moves), the charge of the nodes it feeds through an on PMOS (the output on its rising edge, an
    inner node that rises, or one held at VDD while its neighbours couple into it), and the short-circuit
    charge. Every node starts and ends at the DC operating point of its vector. A node passed a level
    through a device near threshold (net3 and net4 of xnor2_1 with B low) stops short of that level within
    the bench's window, so the figure counts a little more than the bench draws on that edge.
    """
    used_kit, used_corner = kit(), corner(result.corner)
    vdd = result.vdd
    cell = Cell(result.cell, netlist(build, result.corner, result.cell))
    missing = [name for name in inputs + [result.output] if name not in cell.ports]
    if missing:
        raise CheckError(f"{result.cell} has no port {', '.join(missing)}")
    states = sensitising_states(function, result.pin, inputs)
    if not states:
        raise CheckError(f"{result.output} of {result.cell} does not follow {result.pin} in any state")
    where = f"{result.cell} {result.pin}->{result.output} at {result.corner}"

    # Operating points of both vectors of each state, and the input swept for the short-circuit current
    first, benches = [], {}
    for side, _ in states:
        state = when_text(side) or "no side inputs"
        levels = [{cell.source(name): vdd * value for name, value in {**side, result.pin: level}.items()} for level in (0, 1)]
        free = cell.free_deck(used_corner, used_kit, {name: vdd * value for name, value in {**side, result.pin: 0}.items()},
                              f"{result.pin} switching with {state}, nodes free")
        first += [Job(f"{where} when {state}: operating points", free, "op", levels, cell.reads()),
                  Job(f"{where} when {state}: {result.pin} swept", free, "sweep", [levels[0]], ["vvdd"],
                      swept=cell.source(result.pin), span=(0.0, vdd))]
        benches[state] = side
    with pool(build, workers) as workers_pool:
        found = workers_pool.map(run, first)

        # Each edge along a straight path from its start to its end state, with every node held
        held = cell.held_deck(used_corner, used_kit, f"{result.pin} switching, every node held")
        jobs, plans = [], []
        for number, (state, side) in enumerate(benches.items()):
            operating, (volts, supply) = found[2 * number:2 * number + 2]
            for level in (0, 1):
                start, end = operating[level], operating[1 - level]
                fed_nodes = fed(cell, start, end, vdd, inputs)
                edge = "rise" if function({**side, result.pin: 1 - level}) else "fall"
                jobs.append(stretch(f"{where} when {state}: {result.output} {edge}", held, cell.levels(start),
                                    cell.levels(end), ["vvdd", *[cell.source(name) for name in fed_nodes]]))
                plans.append((state, edge, "rise" if level == 0 else "fall", fed_nodes, volts, supply["vvdd"]))
        answers = workers_pool.map(run, jobs)

    source = cell.source(result.pin)
    for job, rows, (state, edge, input_edge, fed_nodes, volts, supply) in zip(jobs, answers, plans):
        charges = delivered(job, rows)
        parts = {"input coupling": vdd * charges["vvdd"].get(source, 0.0),
                 "other nodes' coupling": vdd * sum(value for column, value in charges["vvdd"].items() if column != source)}
        for name in fed_nodes:
            parts[f"{name} fed"] = vdd * sum(charges[cell.source(name)].values())
        count = len(result.slews)
        parts = {name: [value] * count for name, value in parts.items()}
        parts["short-circuit"] = [vdd * short_circuit_charge(volts, supply, ramp(slew, shares, derate, input_edge))
                                  for slew in result.slews]
        result.parts.setdefault(state, {})[edge] = parts
    return result


def judge(table_figures, figure, factor=FACTOR):
    misses = []
    for edge in EDGES:
        found = agreement(table_figures[edge], figure[edge])
        if found > factor:
            misses.append(f"{edge}_power: library {table_figures[edge] * 1e15:.4g} fJ, worked figure "
                          f"{figure[edge] * 1e15:.4g} fJ, " + (f"ratio {found:.3g} is over {factor:g}"
                                                                if found < float("inf") else "of the other sign"))
    return misses


def measure(corner_name=CORNER, build=DEFAULT, arcs=ARCS, library=None, workers=WORKERS):
    used_corner = corner(corner_name)
    results = []
    for cell_name, pin_name, output_name in arcs:
        path = Path(library) if library else cell_file(build, corner_name, cell_name)
        result, parsed, function, inputs = energy_table(path, corner_name, cell_name, pin_name, output_name, used_corner.vdd)
        shares, derate = thresholds(parsed)
        worked(result, function, inputs, build, shares, derate, workers)
        result.misses = judge(result.table, result.figure)
        for when, members in result.members.items():
            for state in members:
                label = f"when {when}" if state == when else f"when {when} ({state})"
                misses = judge(result.state_table(when), result.state_figures(state))
                result.misses += [f"{label}: {miss}" for miss in misses]
        results.append(result)
    return results


def check(corner_name=CORNER, build=DEFAULT, arcs=ARCS, workers=WORKERS):
    misses = measure_leakage(corner_name, build).misses
    misses += [f"{result.cell} {result.pin}->{result.output}: {miss}"
               for result in measure(corner_name, build, arcs, workers=workers) for miss in result.misses]
    if misses:
        raise CheckMiss("; ".join(misses))


def leakage_lines(result):
    return [f"{result.cell} at {result.corner}: leakage when !{LEAKAGE_INPUT}: library {result.table * 1e12:.4g} pW, "
            f"{OFF_DEVICE} off current {result.off_current * 1e9:.4g} nA times {result.vdd:g} V = "
            f"{result.figure * 1e12:.4g} pW, ratio {ratio(result.table, result.figure):.3g}"]


def lines(results):
    found = []
    for result in results:
        at = result.slews.index(result.slew)
        found.append(f"{result.cell} {result.pin}->{result.output} at {result.corner}, slew {result.slew * 1e12:.4g} ps, "
                     f"load {result.load * 1e15:.4g} fF")
        for edge in EDGES:
            found.append(f"  {edge}_power: library {result.table[edge] * 1e15:.4g} fJ, worked figure "
                         f"{result.figure[edge] * 1e15:.4g} fJ, apart {agreement(result.table[edge], result.figure[edge]):.3g} times; "
                         "library over figure over the grid {:.3g} to {:.3g}".format(*result.spread(edge)))
            for state, edges in result.parts.items():
                parts = ", ".join(f"{name} {values[at] * 1e15:.4g} fJ" for name, values in edges[edge].items())
                found.append(f"    when {state}: {parts}")
                for when, members in result.members.items():
                    if state in members:
                        table_value, figure = result.state_table(when)[edge], result.state_figures(state)[edge]
                        found.append(f"    when {state}: library {table_value * 1e15:.4g} fJ (group when {when}), "
                                     f"worked figure {figure * 1e15:.4g} fJ, apart {agreement(table_value, figure):.3g} times")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.checks.power", description=__doc__)
    parser.add_argument("--corner", default=CORNER, help="corner of the libraries and netlists")
    parser.add_argument("--build", default=str(DEFAULT), help="build folder that holds cells/ and netlist/")
    parser.add_argument("--library", help="per-cell library to read instead of the built one, for every energy arc; "
                                           "the leakage figure always reads the built sg13g2_inv_1")
    parser.add_argument("--arcs", default=",".join(":".join(arc) for arc in ARCS),
                        help="output arcs as cell:pin:output, by comma")
    arguments = parser.parse_args(argv)

    def both():
        arcs = [tuple(text.split(":")) for text in arguments.arcs.split(",")]
        if any(len(arc) != 3 for arc in arcs):
            raise CheckError(f"--arcs {arguments.arcs!r}: each arc is cell:pin:output")
        return measure_leakage(arguments.corner, arguments.build), measure(arguments.corner, arguments.build, arcs,
                                                                           arguments.library)

    def printed(found):
        leakage, results = found
        misses = leakage.misses + [f"{result.cell} {result.pin}->{result.output}: {miss}"
                                   for result in results for miss in result.misses]
        return leakage_lines(leakage) + lines(results), misses

    return outcome(both, printed)


if __name__ == "__main__":
    sys.exit(main())
