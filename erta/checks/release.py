"""Three-state disable figures of every three-state cell by a second route: the transition against the drain
current of the output-stage device that the enable pin switches off, and the delay at the heaviest load against
the pull's own time."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ..build import DEFAULT, at
from ..characterise import job as arc
from ..characterise.measure import RELEASE_SHARE, MeasureError, crossing
from ..spice.ngspice import SpiceError
from . import (CORNER, WORKERS, CheckError, corner, deck, kit, netlist, outcome, pin,
               pool, ports, ratio, read_library, table, thresholds, timing, units, value_at)
from .tristate import EDGES, probed, released_devices, three_state_cells

FACTOR = 1.5
# The second slew of the kit's grid
SLEW = 96.6e-12
# Below this the pull does not load the driver, and 10% of it is lost in leakage.
DRIVEN_MINIMUM = 1e-6
WINDOW_RERUNS = 2


@dataclass
class Release:
    """table holds the transitions at (slew, load), second the drain-current route's fall times; delays holds
    the delays at the slew and each delay table's heaviest load, and pulled the pull's own time there."""
    cell: str
    corner: str
    slew: float
    load: float
    table: dict
    enable: str = ""
    output: str = ""
    devices: dict = field(default_factory=dict)
    second: dict = field(default_factory=dict)
    driven: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    heaviest: dict = field(default_factory=dict)
    delays: dict = field(default_factory=dict)
    pulled: dict = field(default_factory=dict)


@dataclass
class ProbeJob:
    label: str
    deck: list
    vector: str
    begin: float
    threshold_time: float
    shares: tuple
    step: float
    window: float
    slew: float
    load: float
    edge: str
    vdd: float = 0.0
    derate: float = 1.0


def point(slews, loads, seconds):
    """Grid point of the transitions' comparison: the table's slew nearest SLEW, and the lightest load.

    There the enable pin's edge is fast against the driver's own turn-off, so the two benches see the same
    turn-off. At the fastest slew the held output's current goes on falling while net2 empties through XP3
    after XP2 is off (1.50 times the drain current's time at slow_1p08V_125C), and at slow slews the permanent
    pull keeps the released device in its linear region, where its current falls differently (1.3 to 1.9
    times at 640.8 ps over the six corners). Rise and fall differ by half at SLEW, so a swap shows. The
    transition does not depend on the load.
    """
    return min(range(len(slews)), key=lambda number: abs(slews[number] * seconds - SLEW)), 0


def pulled(resistance, capacitance):
    """Time for a pull through resistance to move capacitance from one rail by RELEASE_SHARE of VDD."""
    return resistance * capacitance * math.log(1 / (1 - RELEASE_SHARE))


def libraries(build, corner_name, library=None):
    if library:
        return [Path(library)]
    folder = at(build, corner_name).cells
    found = sorted(folder.glob("*.lib"))
    if not found:
        raise CheckError(f"{folder}: no per-cell libraries")
    return found


def table_figures(library, tri, corner_name, path):
    cell = library.group("cell", tri.cell)
    output = pin(cell, tri.output)
    group = timing(output, tri.enable, "three_state_disable")
    used = units(library)
    seconds, farads = used.time, used.capacitance

    # The point is taken on rise_transition's own grid, and fall_transition is read there on its own
    rise, fall = table(group, "rise_transition", library), table(group, "fall_transition", library)
    slews, loads = rise[:2]
    i, j = point(slews, loads, seconds)
    where = f"{path}: {tri.cell} {tri.output} three_state_disable from {tri.enable}"
    figures = {"rise": rise[2][i][j] * seconds,
               "fall": value_at(*fall, slews[i], loads[j], f"{where} fall_transition") * seconds}
    result = Release(tri.cell, corner_name, slews[i] * seconds, loads[j] * farads, figures, tri.enable, tri.output)

    # Delays at the heaviest load of each delay table, where the pull's own time is nearly all of them. The
    # output's own capacitance, with the driver off, is on the net too.
    for edge in ("rise", "fall"):
        found = table(group, f"cell_{edge}", library)
        own = output.get(f"{edge}_capacitance", output.get("capacitance"))
        if own is None:
            raise CheckError(f"{where}: {tri.output} has no {edge}_capacitance")
        heaviest = found[1][-1]
        result.heaviest[edge] = heaviest * farads
        result.delays[edge] = value_at(*found, slews[i], heaviest, f"{where} cell_{edge}") * seconds
        result.pulled[edge] = pulled(arc.PULL_OHMS, (heaviest + float(own)) * farads)
    return result


def planned(paths, corner_name):
    """[(Release, TriState, library)] for every three-state cell of the libraries."""
    found = []
    for path in paths:
        library = read_library(path)
        for tri in three_state_cells(library):
            found.append((table_figures(library, tri, corner_name, path), tri, library))
    if not found:
        raise CheckError(f"{', '.join(str(path) for path in paths)}: no cell with a three-state output")
    return found


def released_at(time, current, begin, shares):
    """(time the current takes to fall from the upper to the lower share of its driven value, driven current)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    before = np.nonzero(time <= begin)[0]
    if before.size == 0:
        raise CheckError(f"no samples before {begin:.4g} s to take the driven current from")
    driven = float(current[before[-1]])
    if not driven >= DRIVEN_MINIMUM:
        raise CheckError(f"driven current {driven:.4g} A is below {DRIVEN_MINIMUM:g} A, so the pull does not load the driver")
    lower, upper = shares
    upper_time = crossing(time, current / driven, upper, False, begin, time[-1])
    return crossing(time, current / driven, lower, False, upper_time, time[-1]) - upper_time, driven


def run_probe(sim, job):
    """Worker side: one transient, rerun with a doubled window while the current has not fallen."""
    sim.circuit(job.deck)
    try:
        window = job.window
        for attempt in range(WINDOW_RERUNS + 1):
            where = {"slew": job.slew, "load": job.load, "stop": job.threshold_time + window}
            arc.transient(sim, SimpleNamespace(name=job.label), where, job.step)
            time, values = sim.vector("time"), sim.vector(job.vector)
            sim.clear()
            try:
                fall, driven = released_at(time, values, job.begin, job.shares)
                return fall / job.derate, driven
            except MeasureError:
                if attempt == WINDOW_RERUNS:
                    raise CheckError(f"{job.label}: no crossing after doubling the window twice") from None
                window *= 2
    finally:
        sim.remove_circuit()


def probe_jobs(result, tri, library, build):
    """The two probe runs of one cell, one per disable edge."""
    used_kit, used_corner = kit(), corner(result.corner)
    text = netlist(build, result.corner, tri.cell)
    chosen = released_devices(text, tri)
    result.devices = {edge: part.name for edge, (part, _) in chosen.items()}
    folder = at(build, result.corner).checks
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{tri.cell}_probed.sp"
    copy.write_text(probed(text, tri, chosen))

    shares, derate = thresholds(library)
    vdd = used_corner.vdd
    rising = tri.disabled == 1
    enable_ramp = arc.ramp(result.slew, shares, derate, "rise" if rising else "fall")
    if rising:
        threshold_time = arc.FIRST_EDGE + enable_ramp * shares["input_threshold_pct_rise"]
    else:
        threshold_time = arc.FIRST_EDGE + enable_ramp * (1 - shares["input_threshold_pct_fall"])
    start, end = (0, vdd) if rising else (vdd, 0)
    pwl = f"0 {start:g} {arc.FIRST_EDGE:.6g} {start:g} {arc.FIRST_EDGE + enable_ramp:.6g} {end:g}"
    # The finest step of our rule, because the fall is short at fast slews
    step = arc.STEP_MIN
    window = 0.5e-9 + 2 * enable_ramp + 5 * arc.PULL_OHMS * result.load

    nodes = {"VDD": "vdd", "VSS": "vss", tri.enable: "in", tri.output: "out", tri.data: f"side_{tri.data.lower()}"}
    cell_ports = ports(text, tri.cell)
    unknown = [port for port in cell_ports if port not in nodes]
    if unknown:
        raise CheckError(f"{tri.cell}: ports {', '.join(unknown)} are not its data, enable, output or supply pins")

    jobs = []
    for edge, (part, _) in chosen.items():
        _, _, held = EDGES[edge]
        level = tri.data_for(held)
        sides = f"vside_{tri.data.lower()} side_{tri.data.lower()} 0 {vdd if level else 0:g}"
        # Unlike the table's, this pull stays on from the start, so that the device carries a steady current
        # before the enable pin moves (about 90 uA with 10 kohm)
        rail = "vdd" if edge == "rise" else "0"
        fall_shares = (shares[f"slew_lower_threshold_pct_{edge}"], shares[f"slew_upper_threshold_pct_{edge}"])
        lines = deck("check_release.sp", used_corner, used_kit, cell=tri.cell, device=part.name, pin=tri.enable,
                     output=tri.output, netlist=copy, sides=sides, pwl=pwl,
                     ports=" ".join(nodes[port] for port in cell_ports), load=f"{result.load:.6g}", rail=rail,
                     pull=f"{arc.PULL_OHMS:g}")
        label = f"{tri.cell} {tri.enable}->{tri.output} disable {edge}, {part.name} drain current, at {result.corner}"
        jobs.append(ProbeJob(label, lines, f"v.xdut.vprobe_{part.name.lower()}#branch", arc.FIRST_EDGE,
                             threshold_time, fall_shares, step, window, result.slew, result.load, edge, derate=derate))
    return jobs


def simulate(plan, build, workers):
    build = Path(build).resolve()
    jobs, owners = [], []
    for result, tri, library in plan:
        for job in probe_jobs(result, tri, library, build):
            jobs.append(job)
            owners.append((result, job.edge))
    with pool(build, workers) as workers_pool:
        answers = workers_pool.map(_dispatch, jobs)
    for (result, edge), (delay, driven) in zip(owners, answers):
        result.second[edge], result.driven[edge] = delay, driven


def _dispatch(sim, job):
    try:
        return run_probe(sim, job)
    except SpiceError as error:
        raise CheckError(str(error)) from None


def order_kept(table_figures, second):
    """Whether pairing rise with rise and fall with fall fits better than the crossed pairing, by the sum of
    squared log distances. That holds exactly when both routes put rise and fall in the same order, whatever
    the scale between them, so a table with rise and fall swapped fails, and so do equal entries."""
    def distance(first, other):
        return math.log(first / other) ** 2

    straight = distance(second["rise"], table_figures["rise"]) + distance(second["fall"], table_figures["fall"])
    crossed = distance(second["rise"], table_figures["fall"]) + distance(second["fall"], table_figures["rise"])
    return straight < crossed


def over_factor(ours, theirs, what, route, factor):
    """A miss for each edge whose figures lie further apart than factor."""
    misses = []
    for edge in ("rise", "fall"):
        found = ratio(ours[edge], theirs[edge])
        if found > factor:
            misses.append(f"disable {edge} {what}: table {ours[edge] * 1e12:.4g} ps, {route} "
                          f"{theirs[edge] * 1e12:.4g} ps, ratio {found:.3g} is over {factor:g}")
    return misses


def judge(table_figures, second, factor=FACTOR):
    """Misses of the transitions against the drain-current route."""
    misses = over_factor(table_figures, second, "transition", "drain current", factor)
    if not order_kept(table_figures, second):
        misses.append(f"rise and fall do not pair: table rise {table_figures['rise'] * 1e12:.4g} ps, fall "
                      f"{table_figures['fall'] * 1e12:.4g} ps, drain current rise {second['rise'] * 1e12:.4g} ps, "
                      f"fall {second['fall'] * 1e12:.4g} ps")
    return misses


def judge_delays(delays, pulled_times, factor=FACTOR):
    """Misses of the delays at the heaviest load against the pull's own time."""
    return over_factor(delays, pulled_times, "delay at the heaviest load", "pull", factor)


def measure(corner_name=CORNER, build=DEFAULT, library=None, workers=WORKERS):
    """One Release per three-state cell of the library given, or of the built per-cell libraries."""
    plan = planned(libraries(build, corner_name, library), corner_name)
    simulate(plan, build, workers)
    results = [result for result, _, _ in plan]
    for result in results:
        result.misses = judge(result.table, result.second) + judge_delays(result.delays, result.pulled)
    return results


def misses(results):
    return [f"{result.cell}: {miss}" for result in results for miss in result.misses]



def lines(results):
    found = []
    for result in results:
        found.append(f"{result.cell} three_state_disable {result.enable}->{result.output} at {result.corner}, "
                     f"slew {result.slew * 1e12:.4g} ps, load {result.load * 1e15:.4g} fF")
        for edge in ("rise", "fall"):
            found.append(f"  {edge} transition ({result.devices[edge]}): table {result.table[edge] * 1e12:.4g} ps, "
                         f"drain current of {result.driven[edge] * 1e6:.3g} uA falls between the slew thresholds in "
                         f"{result.second[edge] * 1e12:.4g} ps, ratio {ratio(result.table[edge], result.second[edge]):.3g}")
        for edge in ("rise", "fall"):
            found.append(f"  {edge} delay at {result.heaviest[edge] * 1e15:.4g} fF: table {result.delays[edge] * 1e12:.4g} ps, "
                         f"pull {result.pulled[edge] * 1e12:.4g} ps (R C ln(10/9) with Z's own capacitance), ratio "
                         f"{ratio(result.delays[edge], result.pulled[edge]):.3g}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.checks.release", description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--build", default=str(DEFAULT))
    parser.add_argument("--library", help="per-cell or merged library to read instead of the built per-cell ones")
    arguments = parser.parse_args(argv)
    return outcome(lambda: measure(arguments.corner, arguments.build, arguments.library),
                   lambda results: (lines(results), misses(results)))


if __name__ == "__main__":
    sys.exit(main())
