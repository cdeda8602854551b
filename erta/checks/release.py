"""Three-state disable delay of sg13g2_ebufn_2 against the drain current of the device that held Z."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ..characterise import job as arc
from ..characterise.measure import MeasureError, crossing
from ..spice.ngspice import SpiceError
from . import (CORNER, command, WORKERS, CheckError, CheckMiss, capacitance_unit, cell_file, corner, deck, device, kit,
               netlist, pin, pool, ports, ratio, read_cell, table, thresholds, timing, unit)

CELL = "sg13g2_ebufn_2"
OUTPUT = "Z"
ENABLE = "TE_B"
# Liberty's disable rise is 0 to Z (A low), fall is 1 to Z (A high).
SIDES = {"rise": {"A": 0}, "fall": {"A": 1}}
HOLDING = {"rise": "XN2", "fall": "XP3"}
FACTOR = 1.5
CURRENT_SHARE = 0.1
# Below this the pull does not load the driver, and 10% of it is lost in leakage.
DRIVEN_MINIMUM = 1e-6
WINDOW_RERUNS = 2


@dataclass
class Release:
    corner: str
    slew: float
    load: float
    table: dict
    second: dict = field(default_factory=dict)
    driven: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


@dataclass
class ProbeJob:
    label: str
    deck: list
    vector: str
    begin: float
    threshold_time: float
    step: float
    window: float
    slew: float
    load: float
    edge: str
    vdd: float = 0.0


def point(slews, loads):
    """Grid point of the comparison.

    The lightest load, because there the pull's R C (0.1 R C is 6 ps at 6 fF) weighs least against the
    driver, and the middle slew, because there the table's rise and fall differ by a fifth, so that a
    swap shows. At the fastest slew they differ by half a percent.
    """
    return len(slews) // 2, 0


def table_figures(path, corner_name):
    library, cell = read_cell(path, CELL)
    output = pin(cell, OUTPUT)
    if str(output.get("function", "")).strip('"') != "A" or str(output.get("three_state", "")).strip('"') != ENABLE:
        raise CheckError(f"{path}: pin {OUTPUT} is not function A with three_state {ENABLE}")
    group = timing(output, ENABLE, "three_state_disable")
    seconds, farads = unit(library, "time_unit"), capacitance_unit(library)
    rise_axes, fall_axes = table(group, "cell_rise"), table(group, "cell_fall")
    if rise_axes[:2] != fall_axes[:2]:
        raise CheckError(f"{path}: cell_rise and cell_fall of the disable group have different axes")
    slews, loads = rise_axes[:2]
    i, j = point(slews, loads)
    figures = {"rise": rise_axes[2][i][j] * seconds, "fall": fall_axes[2][i][j] * seconds}
    return Release(corner_name, slews[i] * seconds, loads[j] * farads, figures), library


def probed(text):
    """The cell's netlist with a 0 V source in the drain of each holding device. Both currents read
    positive while the device holds Z: into the NMOS drain, out of the PMOS drain."""
    lines = text.rstrip("\n").split("\n")
    sources = []
    for name in HOLDING.values():
        nodes, model, _ = device(text, name)
        if nodes[0].upper() != OUTPUT:
            raise CheckError(f"device {name} of {CELL} has its drain on {nodes[0]}, not {OUTPUT}")
        node = f"probe_{name.lower()}"
        number = next(index for index, line in enumerate(lines) if line.split() and line.split()[0].upper() == name)
        words = lines[number].split()
        lines[number] = " ".join([words[0], node] + words[2:])
        if "nmos" in model.lower():
            sources.append(f"vprobe_{name.lower()} {OUTPUT} {node} 0")
        elif "pmos" in model.lower():
            sources.append(f"vprobe_{name.lower()} {node} {OUTPUT} 0")
        else:
            raise CheckError(f"device {name} has model {model}, neither nmos nor pmos")
    end = max(index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends"))
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def released_at(time, current, begin, threshold_time):
    """(time from the threshold until the current falls below 10% of its driven value, driven current)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    before = np.nonzero(time <= begin)[0]
    if before.size == 0:
        raise CheckError(f"no samples before {begin:.4g} s to take the driven current from")
    driven = float(current[before[-1]])
    if not driven >= DRIVEN_MINIMUM:
        raise CheckError(f"driven current {driven:.4g} A is below {DRIVEN_MINIMUM:g} A, so the pull does not load the driver")
    return crossing(time, current / driven, CURRENT_SHARE, False, begin, time[-1]) - threshold_time, driven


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
                return released_at(time, values, job.begin, job.threshold_time)
            except MeasureError:
                if attempt == WINDOW_RERUNS:
                    raise CheckError(f"{job.label}: no crossing after doubling the window twice") from None
                window *= 2
    finally:
        sim.remove_circuit()


def simulate(result, library, build, workers):
    used_kit, used_corner = kit(), corner(result.corner)
    build = Path(build).resolve()
    text = netlist(build, result.corner, CELL)
    folder = build / "checks" / result.corner
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{CELL}_probed.sp"
    copy.write_text(probed(text))

    shares, derate = thresholds(library)
    rising_ramp = arc.ramp(result.slew, shares, derate, "rise")
    threshold_time = arc.FIRST_EDGE + rising_ramp * shares["input_threshold_pct_rise"]
    # The current falls slowly at the end, so its crossing is taken at the finest step of our rule.
    step = arc.STEP_MIN
    window = 0.5e-9 + 2 * rising_ramp + 5 * arc.PULL_OHMS * result.load
    vdd = used_corner.vdd
    cell_ports = ports(text, CELL)
    nodes = {"VDD": "vdd", "VSS": "vss", ENABLE: "in", OUTPUT: "out"}

    # One probe run and one run of the table's bench with TE_B held, for each edge
    jobs, owners = [], []
    for edge, side in SIDES.items():
        name = HOLDING[edge]
        nodes.update({pin_name: f"side_{pin_name.lower()}" for pin_name in side})
        sides = "\n".join(f"vside_{pin_name.lower()} side_{pin_name.lower()} 0 {vdd if level else 0:g}"
                          for pin_name, level in side.items())
        # Unlike the table's, this pull stays on from the start, so that the driver carries a steady current
        # before TE_B moves (about 90 uA with 10 kohm). A pull switched on at the threshold would leave only
        # leakage to take 10% of.
        rail = "vdd" if edge == "rise" else "0"
        lines = deck("check_release.sp", used_corner, used_kit, cell=CELL, device=name, pin=ENABLE, output=OUTPUT,
                     netlist=copy, sides=sides, pwl=f"0 0 {arc.FIRST_EDGE:.6g} 0 {arc.FIRST_EDGE + rising_ramp:.6g} {vdd:g}",
                     ports=" ".join(nodes[port] for port in cell_ports), load=f"{result.load:.6g}", rail=rail,
                     pull=f"{arc.PULL_OHMS:g}")
        label = f"{CELL} {ENABLE}->{OUTPUT} disable {edge}, {name} drain current, at {result.corner}"
        jobs.append(ProbeJob(label, lines, f"v.xdut.vprobe_{name.lower()}#branch", arc.FIRST_EDGE, threshold_time,
                             step, window, result.slew, result.load, edge))
        owners.append(("second", edge))

    with pool(build, workers) as workers_pool:
        answers = workers_pool.map(_dispatch, jobs)
    for (_, edge), (delay, driven) in zip(owners, answers):
        result.second[edge], result.driven[edge] = delay, driven
    return result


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


def judge(table_figures, second, factor=FACTOR):
    misses = []
    for edge in ("rise", "fall"):
        found = ratio(table_figures[edge], second[edge])
        if found > factor:
            misses.append(f"disable {edge}: table {table_figures[edge] * 1e12:.4g} ps, drain current "
                          f"{second[edge] * 1e12:.4g} ps, ratio {found:.3g} is over {factor:g}")
    if not order_kept(table_figures, second):
        misses.append(f"rise and fall do not pair: table rise {table_figures['rise'] * 1e12:.4g} ps, fall "
                      f"{table_figures['fall'] * 1e12:.4g} ps, drain current rise {second['rise'] * 1e12:.4g} ps, "
                      f"fall {second['fall'] * 1e12:.4g} ps")
    return misses


def measure(corner_name=CORNER, build="build", library=None, workers=WORKERS):
    path = Path(library) if library else cell_file(build, corner_name, CELL)
    result, parsed = table_figures(path, corner_name)
    simulate(result, parsed, build, workers)
    result.misses = judge(result.table, result.second)
    return result


def check(corner_name=CORNER, build="build", library=None, workers=WORKERS):
    result = measure(corner_name, build, library, workers)
    if result.misses:
        raise CheckMiss("; ".join(result.misses))
    return result


def lines(result):
    found = [f"{CELL} three_state_disable {ENABLE}->{OUTPUT} at {result.corner}, slew {result.slew * 1e12:.4g} ps, "
             f"load {result.load * 1e15:.4g} fF"]
    for edge in ("rise", "fall"):
        found.append(f"  {edge} ({HOLDING[edge]}): table {result.table[edge] * 1e12:.4g} ps, drain current below "
                     f"{CURRENT_SHARE:.0%} of {result.driven[edge] * 1e6:.3g} uA after {result.second[edge] * 1e12:.4g} ps, "
                     f"ratio {ratio(result.table[edge], result.second[edge]):.3g}")
    return found


def main(argv=None):
    return command("release", __doc__, measure, lines, argv)


if __name__ == "__main__":
    sys.exit(main())
