"""Three-state disable tables of every three-state cell against direct runs of the disable bench at points
between the grid lines."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from ..build import DEFAULT, at, place_name
from ..liberty.model import table_template
from ..spice.ngspice import SpiceError
from ..spice.pool import PoolError
from . import (CORNER, WORKERS, CheckError, corner, kit, outcome, pin, pool, ports, read_library, table,
               thresholds, timing, units, value_at)
from .tristate import GROUND, SUPPLY, three_state_cells

# A table value may stand off the direct figure by 5% of it or 2 ps, whichever is larger.
SHARE = 0.05
FLOOR = 2e-12

PULL_OHMS = 10e3
MOVED = 0.1
START = 20e-12
# The pull is switched on over this edge at the enable pin's threshold crossing.
PULL_EDGE = 10e-15
OPTIONS = "method=gear reltol=1e-4"

# Time step rule: at least 50 steps in the enable pin's 20% to 80% time, and never more than 1 ps
STEP_MOST = 1e-12
STEPS_PER_SLEW = 50
# A run in which a crossing is missing is rerun with a doubled window, at most twice.
WINDOW_RERUNS = 2
VECTORS = ("time", "enable", "out", "vhold#branch")

# Per disable edge: the tables it feeds and the level the enabled cell drives the output to
EDGES = {"rise": (("cell_rise", "rise_transition"), 0), "fall": (("cell_fall", "fall_transition"), 1)}
AXES = ("input_net_transition", "total_output_net_capacitance")


class Unfinished(CheckError):
    """A run ended before one of its crossings."""


@dataclass(frozen=True)
class Bench:
    label: str
    deck: tuple
    edge: str
    vdd: float
    start: float
    threshold: float
    threshold_volts: float
    enable_rises: bool
    derate: float
    step: float
    window: float
    # Shares of the holding current's driven value between which its fall is timed: the slew thresholds
    upper: float = 0.8
    lower: float = 0.2


@dataclass(frozen=True)
class Direct:
    delay: float
    transition: float
    driven: float
    level: float
    window: float
    reruns: int


@dataclass
class Compared:
    table: str
    slew: float
    load: float
    value: float
    direct: float

    @property
    def error(self):
        return self.value - self.direct

    @property
    def bound(self):
        return bound(self.direct)

    @property
    def share(self):
        return abs(self.error) / self.bound

    @property
    def missed(self):
        return abs(self.error) > self.bound


@dataclass
class Checked:
    cell: str
    enable: str
    output: str
    place: str
    compared: list = field(default_factory=list)
    runs: dict = field(default_factory=dict)

    def worst(self, kind):
        found = [entry for entry in self.compared if entry.table == kind]
        if not found:
            raise CheckError(f"{self.cell}: no point of {kind}")
        return max(found, key=lambda entry: entry.share)

    @property
    def tables(self):
        return list(dict.fromkeys(entry.table for entry in self.compared))


def bound(direct):
    if not math.isfinite(direct):
        raise CheckError(f"direct figure {direct!r} is not a number")
    return max(SHARE * abs(direct), FLOOR)


def step_for(slew):
    """Largest time step for an enable ramp whose 20% to 80% time is slew."""
    if not slew > 0:
        raise CheckError(f"slew {slew!r} is not positive")
    return min(STEP_MOST, slew / STEPS_PER_SLEW)


# Points between the grid lines

def intervals(axis, name):
    """The first, a middle and the last interval of an axis, each once."""
    if len(axis) < 2:
        raise CheckError(f"{name} has {len(axis)} value, two are needed")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise CheckError(f"{name} does not rise: {', '.join(f'{value:g}' for value in axis)}")
    last = len(axis) - 2
    return sorted({0, (last + 1) // 2, last})


def points(index_1, index_2):
    """(slew, load) at the centre of each chosen grid cell, in the table's units."""
    return [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)
            for i in intervals(index_1, "index_1") for j in intervals(index_2, "index_2")]


# Library

def libraries(build, corner_name, age=None, library=None):
    if library:
        return [Path(library)]
    folder = at(build, corner_name, age).cells
    found = sorted(folder.glob("*.lib"))
    if not found:
        raise CheckError(f"{folder}: no per-cell libraries")
    return found


def disable_tables(library, tri, where):
    """{kind: (index_1, index_2, rows)} of the cell's three_state_disable group, in library units."""
    cell = library.group("cell", tri.cell)
    group = timing(pin(cell, tri.output), tri.enable, "three_state_disable")
    found = {}
    for kinds, _ in EDGES.values():
        for kind in kinds:
            found[kind] = table(group, kind, library)
            named = table_template(library, group.groups(kind)[0])
            variables = tuple(str(named.get(f"variable_{number}", "")).strip('"') for number in (1, 2)) if named else ()
            if variables != AXES:
                raise CheckError(f"{where} {kind}: axes are {', '.join(variables) or 'not named'}, "
                                 f"not {' and '.join(AXES)}")
    return found


# Bench

def netlist_path(build, corner_name, age, cell):
    path = at(build, corner_name, age).netlist(cell)
    if not path.is_file():
        raise CheckError(f"{path}: netlist not found")
    return path.resolve()


def bench(tri, edge, slew, load, netlist, text, library, place, used_corner, used_kit):
    """The two-copy disable testbench of one edge at slew (s) and load (F)."""
    shares, derate = thresholds(library)
    vdd = used_corner.vdd
    enable_rises = tri.disabled == 1
    enable_edge = "rise" if enable_rises else "fall"
    span = shares[f"slew_upper_threshold_pct_{enable_edge}"] - shares[f"slew_lower_threshold_pct_{enable_edge}"]
    if not span > 0:
        raise CheckError(f"slew thresholds of {enable_edge} span {span:.3g} of VDD")
    share = shares[f"input_threshold_pct_{enable_edge}"]
    ramp = slew * derate / span
    threshold = START + ramp * (share if enable_rises else 1 - share)
    first, last = (0.0, vdd) if enable_rises else (vdd, 0.0)

    _, driven = EDGES[edge]
    rail = vdd if edge == "rise" else 0.0
    nodes = {SUPPLY: "vdd", GROUND: "vss", tri.data: "data", tri.enable: "enable", tri.output: "out"}
    cell_ports = ports(text, tri.cell)
    unknown = [port for port in cell_ports if port not in nodes]
    absent = [port for port in nodes if port not in cell_ports]
    if unknown or absent:
        raise CheckError(f"{tri.cell}: netlist ports {' '.join(cell_ports)} are not {', '.join(nodes)}")
    held = dict(nodes, **{tri.output: "held"})

    text = Template(resources.files("erta.decks").joinpath("check_disable.sp").read_text()).substitute(
        cell=tri.cell, place=place, enable=tri.enable, output=tri.output, edge=edge,
        slew=f"{slew * 1e12:.4g} ps", load=f"{load:.6g}", models=used_kit.models, section=used_corner.section,
        temperature=f"{used_corner.temperature:g}", options=OPTIONS, netlist=netlist, vdd=f"{vdd:g}",
        data=f"{vdd if tri.data_for(driven) else 0:g}",
        ramp=f"0 {first:g} {START:.6g} {first:g} {START + ramp:.6g} {last:g}",
        switch=f"0 0 {threshold:.6g} 0 {threshold + PULL_EDGE:.6g} 1",
        first=" ".join(nodes[port] for port in cell_ports), second=" ".join(held[port] for port in cell_ports),
        rail=f"{rail:g}", ohms=f"{PULL_OHMS:g}")
    # The output moves 10% of VDD in about 0.1 R C once the driver lets go, and the holding current falls
    # while the enable pin still ramps, so this window holds both with room to spare.
    window = ramp + 0.25 * PULL_OHMS * load + 100e-12
    label = (f"{tri.cell} {tri.enable}->{tri.output} disable {edge} at {place}, slew {slew * 1e12:.4g} ps, "
             f"load {load * 1e15:.4g} fF")
    return Bench(label, tuple(text.split("\n")), edge, vdd, START, threshold, share * vdd, enable_rises,
                 derate, step_for(slew * derate), window, shares[f"slew_upper_threshold_pct_{edge}"],
                 shares[f"slew_lower_threshold_pct_{edge}"])


# Measurement

def crossing(time, values, level, rising, start):
    """First time at or after start at which values reach level going up (rising) or down, linear between
    samples, or None where they never do. Values already past level at start fail."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1:
        raise CheckError(f"{values.size} values against {time.size} time points")
    past = (values - level) * (1 if rising else -1) >= 0
    found = np.nonzero(past & (time >= start))[0]
    if not found.size:
        return None
    index = int(found[0])
    if index == 0 or past[index - 1]:
        raise CheckError(f"values are already past {level:.4g} at {start:.4g} s")
    before, after = index - 1, index
    return float(time[before] + (level - values[before]) * (time[after] - time[before])
                 / (values[after] - values[before]))


def figures(bench, time, enable, output, current, window=0.0, reruns=0):
    """Direct delay and transition of one run from its vectors."""
    threshold = crossing(time, enable, bench.threshold_volts, bench.enable_rises, 0.0)
    if threshold is None:
        raise CheckError(f"{bench.label}: the enable pin never crosses {bench.threshold_volts:.4g} V")
    driven = float(np.interp(bench.start, time, current))
    # The source holds the second copy's output at the rail the first is released toward, so while enabled
    # the cell draws current from it at VDD (negative in ngspice) and pushes current into it at 0 V.
    sign = -1 if bench.edge == "rise" else 1
    if not (math.isfinite(driven) and driven * sign > 0):
        raise CheckError(f"{bench.label}: the holding source carries {driven:.4g} A before the ramp, "
                         f"so the cell does not drive against it")
    rising = bench.edge == "rise"
    level = float(np.interp(threshold, time, output))
    target = level + (MOVED if rising else -MOVED) * bench.vdd
    moved = crossing(time, output, target, rising, threshold)
    if moved is None:
        raise Unfinished(f"the output never reaches {target:.4g} V from {level:.4g} V")
    share = np.asarray(current, float) / driven
    upper = crossing(time, share, bench.upper, False, bench.start)
    lower = crossing(time, share, bench.lower, False, upper) if upper is not None else None
    if lower is None:
        raise Unfinished(f"the holding current never falls to {bench.lower:.0%} of {driven:.4g} A")
    return Direct(moved - threshold, (lower - upper) / bench.derate, driven, level, window, reruns)


def run_bench(sim, bench):
    """Worker side: one transient, rerun with a doubled window while a crossing is missing."""
    try:
        sim.circuit(list(bench.deck))
        try:
            window = bench.window
            for reruns in range(WINDOW_RERUNS + 1):
                sim.command(f"tran {bench.step:.6g} {bench.threshold + window:.6g} 0 {bench.step:.6g}")
                vectors = [sim.vector(name) for name in VECTORS]
                sim.clear()
                try:
                    return figures(bench, *vectors, window, reruns)
                except Unfinished as error:
                    missing = error
                    window *= 2
            raise CheckError(f"{bench.label}: {missing} by {(bench.threshold + window / 2) * 1e12:.5g} ps, "
                             f"after doubling the window {WINDOW_RERUNS} times")
        finally:
            sim.remove_circuit()
    except SpiceError as error:
        raise CheckError(f"{bench.label}: {error}") from None


def simulate(benches, build, workers):
    try:
        with pool(build, workers) as used:
            return used.map(run_bench, benches)
    except PoolError as error:
        raise CheckError(str(error)) from None


# Check

def plan(paths, build, corner_name, age):
    """[(Checked, {kind: table}, units)] and {(cell, edge, slew, load): Bench}, each run once."""
    build = Path(build).resolve()
    used_kit, used_corner = kit(), corner(corner_name)
    place = place_name(corner_name, age)
    planned, benches = [], {}
    for path in paths:
        library = read_library(path)
        used_units = units(library)
        for tri in three_state_cells(library):
            where = f"{path}: {tri.cell} {tri.output} three_state_disable from {tri.enable}"
            tables = disable_tables(library, tri, where)
            netlist = netlist_path(build, corner_name, age, tri.cell)
            text = netlist.read_text()
            checked = Checked(tri.cell, tri.enable, tri.output, place)
            planned.append((checked, tables, used_units))
            for edge, (kinds, _) in EDGES.items():
                for kind in kinds:
                    for slew, load in points(*tables[kind][:2]):
                        key = (tri.cell, edge, slew * used_units.time, load * used_units.capacitance)
                        if key not in benches:
                            benches[key] = bench(tri, edge, *key[2:], netlist, text, library, place,
                                                 used_corner, used_kit)
    if not planned:
        raise CheckError(f"{', '.join(str(path) for path in paths)}: no cell with a three-state output")
    return planned, benches


def compare(checked, tables, used_units, runs):
    for edge, (kinds, _) in EDGES.items():
        for kind in kinds:
            index_1, index_2, rows = tables[kind]
            for slew, load in points(index_1, index_2):
                key = (checked.cell, edge, slew * used_units.time, load * used_units.capacitance)
                direct = runs[key]
                checked.runs[key[1:]] = direct
                value = value_at(index_1, index_2, rows, slew, load, f"{checked.cell} {kind}") * used_units.time
                if not math.isfinite(value):
                    raise CheckError(f"{checked.cell} {kind} at {slew:g}, {load:g}: table value {value!r}")
                figure = direct.delay if kind.startswith("cell_") else direct.transition
                checked.compared.append(Compared(kind, key[2], key[3], value, figure))
    return checked


def measure(corner_name=CORNER, build=DEFAULT, library=None, age=None, workers=WORKERS):
    """One Checked per three-state cell of the library given, or of the built per-cell libraries."""
    planned, benches = plan(libraries(build, corner_name, age, library), build, corner_name, age)
    runs = dict(zip(benches, simulate(list(benches.values()), build, workers)))
    return [compare(checked, tables, used_units, runs) for checked, tables, used_units in planned]


def misses(results):
    return [f"{result.cell} {entry.table} at slew {entry.slew * 1e12:.4g} ps, load {entry.load * 1e15:.4g} fF: "
            f"table {entry.value * 1e12:.4g} ps, direct {entry.direct * 1e12:.4g} ps, error "
            f"{entry.error * 1e12:+.4g} ps is over the bound of {entry.bound * 1e12:.3g} ps"
            for result in results for entry in result.compared if entry.missed]


def row(entry):
    return (f"{entry.table:<16} {entry.slew * 1e12:9.2f} {entry.load * 1e15:9.3f} {entry.value * 1e12:10.2f} "
            f"{entry.direct * 1e12:10.2f} {entry.error * 1e12:+10.2f} {entry.share:7.2f}")


def lines(results):
    found = []
    for result in results:
        reruns = sum(direct.reruns for direct in result.runs.values())
        found.append(f"{result.cell} {result.enable}->{result.output} three_state_disable at {result.place}: "
                     f"{len(result.runs)} runs ({reruns} window reruns), {len(result.compared)} points, "
                     f"bound {SHARE:.0%} or {FLOOR * 1e12:g} ps")
        found.append(f"  {'table':<16} {'slew ps':>9} {'load fF':>9} {'table ps':>10} {'direct ps':>10} "
                     f"{'error ps':>10} {'share':>7}")
        found += [f"  {row(entry)}" for entry in result.compared]
        found.append("  worst of each table")
        found += [f"  {row(result.worst(kind))}" for kind in result.tables]
        missed = sum(entry.missed for entry in result.compared)
        found.append(f"  {missed} of {len(result.compared)} points miss")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.checks.disable", description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--age", help="age of the built libraries and netlists, such as 10y")
    parser.add_argument("--build", default=str(DEFAULT))
    parser.add_argument("--library", help="per-cell or merged library to read instead of the built per-cell ones")
    arguments = parser.parse_args(argv)
    return outcome(lambda: measure(arguments.corner, arguments.build, arguments.library, arguments.age),
                   lambda results: (lines(results), misses(results)))


if __name__ == "__main__":
    sys.exit(main())
