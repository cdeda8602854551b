"""Input pin capacitance from an AC analysis against the library's charge over swing."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..build import DEFAULT
from ..characterise.logic import sensitising_states
from ..liberty.function import Function, FunctionError, vectors
from ..spice.ngspice import SpiceError
from . import (CORNER, WORKERS, CheckError, CheckMiss, attribute, cell_file, corner, deck, end_loads, kit,
               netlist, pin, pool, ports, outcome, read_cell, share_off, table, units, when_group)

POINTS = (("sg13g2_inv_1", "A"), ("sg13g2_o21ai_1", "A1"))
LIMIT = 0.10
# Far below the output pole at the middle load, so that the output follows its DC transfer and the Miller
# charge counts in full. At 100 MHz the inverter's figure is a fifth lower.
FREQUENCY = 1e6
# 10 mV apart at 1.08 V, which resolves the Miller peak at the switching point (433 biases move the
# inverter's figure by less than 0.01%).
BIASES = 109


@dataclass
class Capacitance:
    cell: str
    pin: str
    corner: str
    library: dict
    # [(side levels, load name, F)] of every bench, from states()
    benches: list = field(default_factory=list)
    states: list = field(default_factory=list)
    by_state: list = field(default_factory=list)
    ac: float = 0.0
    misses: list = field(default_factory=list)


@dataclass
class AcJob:
    label: str
    deck: list
    biases: list


def library_figures(path, cell_name, pin_name, corner_name):
    """Rise and fall capacitance of the pin, and the state and load of each bench."""
    library, cell = read_cell(path, cell_name)
    farads = units(library).capacitance
    group = pin(cell, pin_name)
    figures = {edge: attribute(group, f"{edge}_capacitance") * farads for edge in ("rise", "fall")}
    result = Capacitance(cell_name, pin_name, corner_name, figures)
    result.benches = [(side, load, farads * value) for side, load, value in states(library, cell, pin_name)]
    return result, cell


def states(library, cell, pin_name):
    """(side levels, load name, load) of every bench our charge figure averages: the arcs from the pin at the
    middle load of the timing group that holds their side state, and the states in which the pin switches no
    output at the cell's first load, in library units."""
    def direction(group):
        return str(group.get("direction", "")).strip('"')

    outputs = [group for group in cell.groups("pin") if direction(group) == "output"]
    inputs = [group.name for group in cell.groups("pin") if direction(group) == "input"]
    if pin_name not in inputs:
        raise CheckError(f"cell {cell.name} has no input {pin_name}")
    first, _ = end_loads(library, cell)
    found = []
    for output in outputs:
        if output.get("three_state") is not None:
            raise CheckError(f"cell {cell.name}: three-state outputs are not covered by this check")
        try:
            function = Function(str(output.get("function", "")).strip('"'))
        except FunctionError as error:
            raise CheckError(f"cell {cell.name} pin {output.name}: {error}") from None
        arcs = [group for group in output.groups("timing") if str(group.get("related_pin", "")).strip('"') == pin_name
                and str(group.get("timing_type", "combinational")) == "combinational"]
        defaults = [group for group in arcs if group.get("when") is None]
        where = f"cell {cell.name} pin {output.name} timing from {pin_name}"
        for side, _ in sensitising_states(function, pin_name, inputs):
            group = when_group(arcs, side, where)
            if group is None:
                if len(defaults) != 1:
                    raise CheckError(f"{where}: {len(defaults)} groups without when and none whose when holds at "
                                     f"{side}")
                group = defaults[0]
            _, loads, _ = table(group, "cell_rise", library)
            found.append((side, "middle", loads[len(loads) // 2]))
        others = [name for name in inputs if name != pin_name]
        for side in vectors(others):
            if function({**side, pin_name: 0}) == function({**side, pin_name: 1}):
                found.append((side, "first", first))
    return found


def run_ac(sim, job):
    """Worker side: the capacitance seen by vin at each DC bias, from the imaginary part of its current."""
    sim.circuit(job.deck)
    found = []
    try:
        for bias in job.biases:
            sim.command(f"alter vin dc = {bias:.6g}")
            sim.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            sim.command(f"let capacitance = -imag(i(vin)) / (2 * pi * {FREQUENCY:g})")
            value = sim.vector("capacitance")
            sim.clear()
            if value.size != 1 or not math.isfinite(value[0]):
                raise CheckError(f"{job.label}: no capacitance at {bias:.4g} V")
            found.append(float(value[0]))
    except SpiceError as error:
        raise CheckError(str(error)) from None
    finally:
        sim.remove_circuit()
    return found


def swing_mean(biases, values):
    """Mean over the swing, so that it compares with the charge moved over the swing divided by the swing."""
    biases, values = np.asarray(biases, float), np.asarray(values, float)
    return float(np.trapezoid(values, biases) / (biases[-1] - biases[0]))


def jobs_for(result, cell, build):
    used_kit, used_corner = kit(), corner(result.corner)
    text = netlist(build, result.corner, result.cell)
    outputs = [group.name for group in cell.groups("pin") if str(group.get("direction", "")).strip('"') == "output"]
    biases = list(np.linspace(0, used_corner.vdd, BIASES))
    jobs = []
    for side, load, farads in result.benches:
        nodes = {"VDD": "vdd", "VSS": "vss", result.pin: "in"}
        nodes.update({name: f"side_{name.lower()}" for name in side})
        nodes.update({name: "out" if number == 0 else f"out_{name.lower()}" for number, name in enumerate(outputs)})
        sides = "\n".join(f"vside_{name.lower()} side_{name.lower()} 0 {used_corner.vdd if level else 0:g}"
                          for name, level in side.items())
        stimulus = f"vin in 0 dc 0 ac 1\ncload out 0 {farads:.6g}"
        side_text = ", ".join(f"{name}={level}" for name, level in side.items()) or "no side inputs"
        lines = deck("check_cell.sp", used_corner, used_kit, cell=result.cell, netlist=text.strip(),
                     purpose=f"input admittance of {result.pin} with {side_text}", sides=sides, stimulus=stimulus,
                     ports=" ".join(nodes[port] for port in ports(text, result.cell)))
        jobs.append(AcJob(f"{result.cell} {result.pin} with {side_text} at {result.corner}", lines, biases))
        result.states.append(f"{side_text} at the {load} load ({farads * 1e15:.4g} fF)")
    return jobs


def judge(ac, library, limit=LIMIT):
    """A miss for each of rise and fall capacitance that the AC figure is off by more than the limit.

    Both are compared because OpenSTA takes rise_capacitance and fall_capacitance for the two input edges
    when they are given, and capacitance is only their mean, which could hide one edge that is off.
    """
    misses = []
    for edge in ("rise", "fall"):
        off = share_off(ac, library[edge])
        if abs(off) > limit:
            misses.append(f"{edge}_capacitance {library[edge] * 1e15:.4g} fF, AC {ac * 1e15:.4g} fF, "
                          f"off by {off:+.1%}, over {limit:.0%}")
    return misses


def measure(corner_name=CORNER, build=DEFAULT, points=POINTS, workers=WORKERS, library=None):
    results, jobs, owners = [], [], []
    for cell_name, pin_name in points:
        path = Path(library) if library else cell_file(build, corner_name, cell_name)
        result, cell = library_figures(path, cell_name, pin_name, corner_name)
        cell_jobs = jobs_for(result, cell, build)
        jobs += cell_jobs
        owners += [result] * len(cell_jobs)
        results.append(result)
    with pool(build, workers) as workers_pool:
        answers = workers_pool.map(run_ac, jobs)
    for result, job, values in zip(owners, jobs, answers):
        result.by_state.append(swing_mean(job.biases, values))
    for result in results:
        result.ac = sum(result.by_state) / len(result.by_state)
        result.misses = judge(result.ac, result.library)
    return results


def check(corner_name=CORNER, build=DEFAULT, points=POINTS, workers=WORKERS):
    results = measure(corner_name, build, points, workers)
    misses = [f"{result.cell} {result.pin}: {miss}" for result in results for miss in result.misses]
    if misses:
        raise CheckMiss("; ".join(misses))
    return results


def lines(results):
    found = []
    for result in results:
        found.append(f"{result.cell} {result.pin} at {result.corner}: AC at {FREQUENCY / 1e6:g} MHz over {BIASES} biases "
                     f"{result.ac * 1e15:.4g} fF; library rise {result.library['rise'] * 1e15:.4g} fF "
                     f"({share_off(result.ac, result.library['rise']):+.2%}), fall {result.library['fall'] * 1e15:.4g} fF "
                     f"({share_off(result.ac, result.library['fall']):+.2%})")
        for state, value in zip(result.states, result.by_state):
            found.append(f"  {state}: {value * 1e15:.4g} fF")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.checks.pincap", description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--build", default=str(DEFAULT))
    arguments = parser.parse_args(argv)
    return outcome(lambda: measure(arguments.corner, arguments.build),
                   lambda results: (lines(results), [f"{result.cell} {result.pin}: {miss}"
                                                     for result in results for miss in result.misses]))


if __name__ == "__main__":
    sys.exit(main())
