"""Input pin capacitance against a second simulation: an sg13g2_inv_1 drives the pin through its real output."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..build import DEFAULT
from ..characterise.logic import sensitising_states
from ..characterise.measure import MeasureError, charge as charge_between, crossing as first_crossing
from ..kit import KitError
from ..liberty.function import Function, FunctionError, vectors
from ..spice.ngspice import SpiceError
from . import (CORNER, WORKERS, CheckError, CheckMiss, attribute, cell_file, corner, deck, kit, netlist, outcome, pin,
               pool, ports, read_cell, share_off, thresholds, units)

POINTS = (("sg13g2_a221oi_1", "C1"), ("sg13g2_inv_1", "A"))
DRIVER = "sg13g2_inv_1"
LIMIT = 0.10
EDGES = ("rise", "fall")
# The driver's input ramp is searched until the pin's 20% to 80% time is this close to the slew, in at most
# SEARCH_STEPS transients an edge.
SLEW_TOLERANCE = 0.002
SEARCH_STEPS = 8
# Delay before the driver's ramp, and the largest time step as a share of the pin's 20% to 80% time
FIRST_EDGE = 100e-12
STEP_SHARE = 100


@dataclass
class Capacitance:
    cell: str
    pin: str
    corner: str
    library: dict
    slew: float = 0.0
    vdd: float = 0.0
    # [(side levels, load name, F)] of every bench, from benches(), and how many of them in turn share a side state
    benches: list = field(default_factory=list)
    shared: list = field(default_factory=list)
    states: list = field(default_factory=list)
    # [{edge: Edge}] of each bench
    by_state: list = field(default_factory=list)
    route: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


@dataclass
class Edge:
    # Charge over the window per volt the pin moved in it, the charge and the volts (both signed)
    figure: float
    charge: float
    volts: float
    pin_time: float
    drive_ramp: float
    transients: int


@dataclass
class EdgeJob:
    """One edge of the pin over every bench of a point, on one deck: the side sources and the load are set
    by alter for each bench."""
    label: str
    deck: list
    vdd: float
    rising: bool
    # 20% to 80% time that the pin must show
    target: float
    shares: dict
    # ({source: volts}, load in F) of each bench
    benches: list


def library_figures(path, cell_name, pin_name, corner_name):
    """Rise and fall capacitance of the pin, the mid-grid slew and the benches the figure averages."""
    library, cell = read_cell(path, cell_name)
    farads = units(library).capacitance
    group = pin(cell, pin_name)
    figures = {edge: attribute(group, f"{edge}_capacitance") * farads for edge in EDGES}
    result = Capacitance(cell_name, pin_name, corner_name, figures)
    slew, middle, first = mid_grid(corner_name, cell_name)
    result.slew, result.vdd = slew, corner(corner_name).vdd
    loads = {"middle": middle, "first": first}
    for side, names in benches(cell, pin_name):
        result.benches += [(side, name, loads[name]) for name in names]
        result.shared.append(len(names))
    return result, library, cell


def mid_grid(corner_name, cell_name):
    """(slew in s, middle load and first load in F) of the cell's shipped grid, where the characterisation
    takes its capacitance."""
    used_kit, used_corner = kit(), corner(corner_name)
    try:
        info = used_kit.cell(used_corner, cell_name)
        kit_units = units(used_kit.liberty(used_corner))
    except KitError as error:
        raise CheckError(str(error)) from None
    if not info.slews or not info.loads:
        raise CheckError(f"{cell_name}: the kit gives no grid")
    return (info.slews[len(info.slews) // 2] * kit_units.time, info.loads[len(info.loads) // 2] * kit_units.capacitance,
            info.loads[0] * kit_units.capacitance)


def benches(cell, pin_name):
    """(side levels, load names) of every side state our figure averages: each in which the pin switches the
    output, at the middle and the first load, and each in which it switches no output, at the first load."""
    def direction(group):
        return str(group.get("direction", "")).strip('"')

    outputs = [group for group in cell.groups("pin") if direction(group) == "output"]
    inputs = [group.name for group in cell.groups("pin") if direction(group) == "input"]
    if pin_name not in inputs:
        raise CheckError(f"cell {cell.name} has no input {pin_name}")
    if not outputs:
        raise CheckError(f"cell {cell.name} has no output")
    found = []
    for output in outputs:
        if output.get("three_state") is not None:
            raise CheckError(f"cell {cell.name}: three-state outputs are not covered by this check")
        try:
            function = Function(str(output.get("function", "")).strip('"'))
        except FunctionError as error:
            raise CheckError(f"cell {cell.name} pin {output.name}: {error}") from None
        found += [(side, ("middle", "first")) for side, _ in sensitising_states(function, pin_name, inputs)]
        others = [name for name in inputs if name != pin_name]
        found += [(side, ("first",)) for side in vectors(others)
                  if function({**side, pin_name: 0}) == function({**side, pin_name: 1})]
    return found


def finite(time, values, what):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.size != values.size or not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise CheckError(f"{what} is empty, of unequal lengths or not finite")
    return time, values


def crossing(time, volts, level, rising, after=0.0):
    """First time after `after` that the waveform crosses level in the given direction."""
    time, volts = finite(time, volts, "waveform")
    try:
        return first_crossing(time, volts, level, rising, after, float(time[-1]))
    except MeasureError:
        raise CheckError(f"the pin never crosses {level:.4g} V {'rising' if rising else 'falling'}") from None


def window(time, volts, vdd, rising, shares):
    """(start, end, 20% to 80% time) of the straight ramp through the pin's two slew crossings."""
    edge = "rise" if rising else "fall"
    lower, upper = shares[f"slew_lower_threshold_pct_{edge}"], shares[f"slew_upper_threshold_pct_{edge}"]
    # Shares of the swing done at the first and second crossing
    done = (lower, upper) if rising else (1 - upper, 1 - lower)
    levels = [vdd * share for share in done] if rising else [vdd * (1 - share) for share in done]
    first = crossing(time, volts, levels[0], rising)
    second = crossing(time, volts, levels[1], rising, first)
    length = (second - first) / (done[1] - done[0])
    return first - done[0] * length, first + (1 - done[0]) * length, second - first


def charge(time, current, start, end):
    """Charge a current carries between two times."""
    time, current = finite(time, current, "current waveform")
    try:
        return charge_between(time, current, start, end)
    except MeasureError:
        raise CheckError(f"window {start:.4g} s to {end:.4g} s lies outside the transient's "
                         f"{time[0]:.4g} s to {time[-1]:.4g} s") from None


def search(pin_time, target, first, steps=SEARCH_STEPS, tolerance=SLEW_TOLERANCE):
    """(driver ramp, pin time, figure) where the pin's 20% to 80% time is target. pin_time(ramp) gives the
    pin's time and the figure of one transient.

    The pin's time grows with the ramp but not in proportion, so each step takes the secant of the last
    two tries in log-log, and the first takes the ramp in proportion.
    """
    tried = []
    ramp = first
    for _ in range(steps):
        time, figure = pin_time(ramp)
        if not (math.isfinite(time) and time > 0):
            raise CheckError(f"driver ramp {ramp * 1e12:.4g} ps gave a pin 20% to 80% time of {time!r}")
        tried.append((ramp, time))
        if abs(time / target - 1) <= tolerance:
            return ramp, time, figure
        if len(tried) == 1 or tried[-1][1] == tried[-2][1] or tried[-1][0] == tried[-2][0]:
            slope = 1.0
        else:
            (ramp_a, time_a), (ramp_b, time_b) = tried[-2:]
            slope = math.log(time_b / time_a) / math.log(ramp_b / ramp_a)
        # A flat or falling response gives no direction, so the step is taken in proportion.
        if not slope > 0.05:
            slope = 1.0
        ramp *= (target / time) ** (1 / slope)
    shown = ", ".join(f"{ramp * 1e12:.4g} ps -> {time * 1e12:.4g} ps" for ramp, time in tried)
    raise CheckError(f"no driver ramp gives a pin 20% to 80% time of {target * 1e12:.4g} ps within "
                     f"{tolerance:.1%} in {steps} transients ({shown})")


def run_edge(sim, job):
    """Worker side: [Edge] of each bench, each from the operating point where its edge starts. The search
    of each bench starts from the ramp that the one before took."""
    found = []
    try:
        sim.circuit(job.deck)
        span = job.shares["slew_upper_threshold_pct_rise"] - job.shares["slew_lower_threshold_pct_rise"]
        ramp = job.target / span
        for levels, load in job.benches:
            for source, volts in levels.items():
                sim.command(f"alter {source} dc = {volts:.6g}")
            sim.command(f"alter cload = {load:.6g}")
            count = 0

            def pin_time(tried):
                nonlocal count
                count += 1
                return _transient(sim, job, tried)

            try:
                ramp, time, (carried, volts) = search(pin_time, job.target, ramp)
            except CheckError as error:
                shown = ", ".join(f"{source.removeprefix('vside_').upper()}={volts:g} V" for source, volts in levels.items())
                raise CheckError(f"{job.label} with {shown or 'no side inputs'}: {error}") from None
            found.append(Edge(carried / volts, carried, volts, time, ramp, count))
    except SpiceError as error:
        raise CheckError(f"{job.label}: {error}") from None
    finally:
        sim.remove_circuit()
    return found


def _transient(sim, job, ramp):
    """(pin 20% to 80% time, (charge into the pin over the window, volts the pin moved in it)) with the
    driver's input ramping over the given time. The pin rises as the driver's input falls."""
    start, end = (job.vdd, 0.0) if job.rising else (0.0, job.vdd)
    sim.command(f"alter @vdrive[pwl] = [ 0 {start:.6g} {FIRST_EDGE:.6g} {start:.6g} "
                f"{FIRST_EDGE + ramp:.6g} {end:.6g} ]")
    stop = FIRST_EDGE + ramp + 6 * job.target + 0.5e-9
    step = job.target / STEP_SHARE
    sim.command(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
    time, volts, current = sim.vector("time"), sim.vector("v(in)"), sim.vector("vpin#branch")
    sim.clear()
    begin, finish, pin_time = window(time, volts, job.vdd, job.rising, job.shares)
    moved = swing(time, volts, begin, finish, job.vdd, job.rising, job.shares)
    return pin_time, (charge(time, current, begin, finish), moved)


def swing(time, volts, begin, end, vdd, rising, shares):
    """Volts the pin moves over the window, signed. A driven pin has not left its rail when the window
    begins and has not reached the other when it ends, so we divide the window's charge by this and not by
    VDD, which the library's straight ramp covers exactly (on sg13g2_inv_1 A the pin covers 85% of VDD)."""
    moved = float(np.interp(end, time, volts) - np.interp(begin, time, volts))
    edge = "rise" if rising else "fall"
    least = (shares[f"slew_upper_threshold_pct_{edge}"] - shares[f"slew_lower_threshold_pct_{edge}"]) * vdd
    if not (moved if rising else -moved) >= least:
        raise CheckError(f"the pin moves {moved:.4g} V over its window, less than between its two slew crossings")
    return moved


def driver_text():
    """The kit's sg13g2_inv_1 under a name of its own, so that the cell under test may be the same cell."""
    text = kit().subckt(DRIVER).strip()
    return re.sub(rf"^(\.(subckt|ends)\s+){DRIVER}\b", rf"\g<1>drive_{DRIVER}", text, flags=re.M | re.I)


def jobs_for(result, library, build):
    """The rise and the fall job of one point."""
    used_kit, used_corner = kit(), corner(result.corner)
    shares, derate = thresholds(library)
    text = netlist(build, result.corner, result.cell)
    driver = driver_text()
    driver_ports = ports(driver, f"drive_{DRIVER}")
    driver_nodes = {"A": "drive_in", "Y": "drive_out", "VDD": "vdd", "VSS": "vss"}
    if sorted(driver_ports) != sorted(driver_nodes):
        raise CheckError(f"{DRIVER} has ports {' '.join(driver_ports)}, not A Y VDD VSS")
    cell_ports = ports(text, result.cell)
    sides = sorted({name for side, _, _ in result.benches for name in side})
    nodes = {"VDD": "vdd", "VSS": "vss", result.pin: "in"}
    nodes.update({name: f"side_{name.lower()}" for name in sides})
    outputs = [port for port in cell_ports if port not in nodes]
    if len(outputs) != 1:
        raise CheckError(f"{result.cell}: ports {' '.join(outputs)} are neither inputs nor supplies, "
                         f"one output is needed")
    nodes[outputs[0]] = "out"
    stimulus = "\n".join([
        driver,
        f"vdrive drive_in 0 pwl(0 0 {FIRST_EDGE:.6g} 0)",
        f"xdrive {' '.join(driver_nodes[port] for port in driver_ports)} drive_{DRIVER}",
        "vpin drive_out in 0",
        "cload out 0 1f"])
    lines = deck("check_cell.sp", used_corner, used_kit, cell=result.cell, netlist=text.strip(),
                 purpose=f"{result.pin} driven by {DRIVER}", stimulus=stimulus,
                 sides="\n".join(f"vside_{name.lower()} side_{name.lower()} 0 dc 0" for name in sides),
                 ports=" ".join(nodes[port] for port in cell_ports))
    benches = []
    for side, load, farads in result.benches:
        benches.append(({f"vside_{name.lower()}": used_corner.vdd if level else 0.0 for name, level in side.items()},
                        farads))
        side_text = ", ".join(f"{name}={level}" for name, level in side.items()) or "no side inputs"
        result.states.append(f"{side_text} at the {load} load ({farads * 1e15:.4g} fF)")
    return [EdgeJob(f"{result.cell} {result.pin} {edge} at {result.corner}", lines, used_corner.vdd, edge == "rise",
                    result.slew * derate, shares, benches) for edge in EDGES]


def route(by_state, shared, value=lambda found: found.figure):
    """{edge: F}, the mean over side states of the mean over each state's benches, as the library takes it."""
    if sum(shared) != len(by_state) or not all(count > 0 for count in shared) or not shared:
        raise CheckError(f"{len(by_state)} benches do not split into side states of {shared}")
    found, start = {edge: [] for edge in EDGES}, 0
    for count in shared:
        for edge in EDGES:
            found[edge].append(sum(value(bench[edge]) for bench in by_state[start:start + count]) / count)
        start += count
    return {edge: sum(values) / len(values) for edge, values in found.items()}


def order(figures):
    """+1 when rise is the larger, -1 when fall is, 0 when they are equal."""
    return (figures["rise"] > figures["fall"]) - (figures["rise"] < figures["fall"])


def judge(route, library, limit=LIMIT):
    """A miss for each edge that the second route puts more than the limit away from the library, and one
    when the two put rise and fall in opposite order. A library with equal edges claims no order."""
    misses = []
    for edge in EDGES:
        off = share_off(route[edge], library[edge])
        if abs(off) > limit:
            misses.append(f"{edge}_capacitance {library[edge] * 1e15:.4g} fF, second route "
                          f"{route[edge] * 1e15:.4g} fF, off by {off:+.1%}, over {limit:.0%}")
    if order(library) and order(route) != order(library):
        names = {1: "rise above fall", -1: "fall above rise", 0: "rise equal to fall"}
        misses.append(f"the library has {names[order(library)]}, the second route {names[order(route)]}")
    return misses


def measure(corner_name=CORNER, build=DEFAULT, points=POINTS, workers=WORKERS, library=None):
    results, jobs = [], []
    for cell_name, pin_name in points:
        path = Path(library) if library else cell_file(build, corner_name, cell_name)
        result, library_group, _ = library_figures(path, cell_name, pin_name, corner_name)
        jobs += jobs_for(result, library_group, build)
        results.append(result)
    with pool(build, workers) as workers_pool:
        answers = workers_pool.map(run_edge, jobs)
    for number, result in enumerate(results):
        rise, fall = answers[2 * number:2 * number + 2]
        if not len(rise) == len(fall) == len(result.benches) > 0:
            raise CheckError(f"{result.cell} {result.pin}: {len(rise)} rises and {len(fall)} falls for "
                             f"{len(result.benches)} benches")
        result.by_state = [{"rise": up, "fall": down} for up, down in zip(rise, fall)]
        result.route = route(result.by_state, result.shared)
        result.misses = judge(result.route, result.library)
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
        parts = [f"{edge} {result.library[edge] * 1e15:.4g} fF in the library, {result.route[edge] * 1e15:.4g} fF "
                 f"driven ({share_off(result.route[edge], result.library[edge]):+.2%})" for edge in EDGES]
        found.append(f"{result.cell} {result.pin} at {result.corner}, slew {result.slew * 1e12:.4g} ps, driven by "
                     f"{DRIVER}: {'; '.join(parts)}")
        over_vdd = [f"{edge} {over_supply(result, edge) * 1e15:.4g} fF" for edge in EDGES]
        found.append(f"  the window's charge over VDD instead of the volts the pin moved: {', '.join(over_vdd)}")
        for state, edges in zip(result.states, result.by_state):
            shown = ", ".join(f"{edge} {value.figure * 1e15:.4g} fF ({value.charge * 1e15:+.4g} fC over "
                              f"{value.volts:+.4g} V, pin {value.pin_time * 1e12:.4g} ps from a "
                              f"{value.drive_ramp * 1e12:.4g} ps ramp, {value.transients} transients)"
                              for edge, value in edges.items())
            found.append(f"  {state}: {shown}")
    return found


def over_supply(result, edge):
    return route(result.by_state, result.shared, lambda found: abs(found.charge))[edge] / result.vdd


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
