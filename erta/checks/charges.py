"""Charge that a cell's supply delivers over one edge, from operating points, DC sweeps and AC runs."""

from dataclasses import dataclass, field

import numpy as np

from ..characterise.job import ramp, settle_time
from ..spice.ngspice import SpiceError
from . import CheckError, deck, ports, ratio

# Far below the pole of every held node, so that the AC current is the quasi-static charge per volt
FREQUENCY = 1e6
# Points along each stretch of a path, 10 mV apart over a 1.08 V swing
PATH_POINTS = 109
SWEEP_STEP = 1e-3
# A node that ends this share of VDD above its start, or this close to VDD, takes its charge through a
# channel from VDD.
RISE_SHARE = 0.1
# A floating node is followed this far beyond the rails, where the junctions begin to conduct.
BEYOND_RAILS = 0.25
SUPPLIES = ("VDD", "VSS")


def cell_nodes(text, cell):
    """(ports, inner nodes) of a subckt; the inner nodes are the device nodes that are not ports."""
    cell_ports = ports(text, cell)
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            if len(words) < 6:
                raise CheckError(f"device {words[0]} of {cell}: line too short: {line!r}")
            found += [node for node in words[1:5] if node not in cell_ports and node not in found]
    return cell_ports, found


class Cell:
    """Bench names of one cell's nodes. Floating nodes named together move as one: the first is held by its
    own source and each of the others by a source from the first, which keeps its offset."""

    def __init__(self, name, text, together=()):
        self.name, self.text = name, text
        self.ports, self.inner = cell_nodes(text, name)
        # ngspice takes xdut.name of a node the subckt does not have as a new node of its own, so every
        # named node must be found in the netlist first.
        for node in together:
            if node not in self.inner:
                raise CheckError(f"{name} has no inner node {node} in its netlist")
        self.together = list(together)
        self.nodes = [port for port in self.ports if port not in SUPPLIES] + self.inner

    def node(self, name):
        if name in SUPPLIES:
            return name.lower()
        return f"p_{name.lower()}" if name in self.ports else f"xdut.{name}"

    def source(self, name):
        if name in self.together[1:]:
            return f"vt_{name.lower()}"
        return f"vh_{name.lower()}"

    def levels(self, found):
        """{source: volts} of a held bench from {node: volts} of an operating point."""
        levels = {self.source(name): float(found[name]) for name in self.nodes}
        for name in self.together[1:]:
            levels[self.source(name)] -= found[self.together[0]]
        return levels

    def free_deck(self, used_corner, used_kit, inputs, purpose):
        """Inputs on sources, every other node free."""
        sources = [f"{self.source(name)} {self.node(name)} 0 dc {volts:g}" for name, volts in inputs.items()]
        return self._deck(used_corner, used_kit, sources, purpose)

    def held_deck(self, used_corner, used_kit, purpose):
        """Every node held; the levels are set by alter at each point."""
        first = self.node(self.together[0]) if self.together else "0"
        sources = [f"{self.source(name)} {self.node(name)} {first if name in self.together[1:] else 0} dc 0 ac 0"
                   for name in self.nodes]
        return self._deck(used_corner, used_kit, sources, purpose)

    def _deck(self, used_corner, used_kit, sources, purpose):
        return deck("check_cell.sp", used_corner, used_kit, cell=self.name, netlist=self.text.strip(), sides="",
                    purpose=purpose, stimulus="\n".join(sources), ports=" ".join(self.node(port) for port in self.ports))

    def reads(self):
        """(node, vector) of every node an operating point reports."""
        return [(name, f"v({self.node(name)})") for name in self.nodes]


@dataclass
class Job:
    label: str
    deck: list
    kind: str
    # op: [{source: volts}] of each vector; ac: levels at each point; sweep: the levels held while one moves
    points: list
    # op: (node, vector); ac and sweep: sources whose current is read
    reads: list
    columns: list = field(default_factory=list)
    swept: str = ""
    span: tuple = ()


def run(sim, job):
    """Worker side: operating points, a DC sweep of one source, or AC along a stretch."""
    sim.circuit(job.deck)
    try:
        if job.kind == "op":
            return [_operating_point(sim, job, levels) for levels in job.points]
        if job.kind == "sweep":
            return _sweep(sim, job)
        return [_charges(sim, job, levels) for levels in job.points]
    except SpiceError as error:
        raise CheckError(str(error)) from None
    finally:
        sim.remove_circuit()


def _hold(sim, levels):
    for name, volts in levels.items():
        sim.command(f"alter {name} dc = {volts:.9g}")


def _operating_point(sim, job, levels):
    _hold(sim, levels)
    sim.command("op")
    found = {name: float(sim.vector(vector)[0]) for name, vector in job.reads}
    sim.clear()
    return found


def _sweep(sim, job):
    _hold(sim, job.points[0])
    low, high = job.span
    count = max(int(round((high - low) / SWEEP_STEP)), 2) + 1
    sim.command(f"dc {job.swept} {low:.9g} {high:.9g} {(high - low) / (count - 1):.9g}")
    volts = sim.vector("v-sweep")
    found = {name: -sim.vector(f"{name}#branch") for name in job.reads}
    sim.clear()
    if volts.size < count - 1 or any(values.size != volts.size for values in found.values()):
        raise CheckError(f"{job.label}: the sweep gave {volts.size} points, not {count}")
    return volts, found


def _charges(sim, job, levels):
    """[column][read]: charge each read source delivers per volt on each column's node."""
    _hold(sim, levels)
    rows = []
    for column in job.columns:
        sim.command(f"alter @{column}[acmag] = 1")
        sim.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        row = []
        for name in job.reads:
            sim.command(f"let delivered = -imag(i({name})) / (2 * pi * {FREQUENCY:g})")
            value = sim.vector("delivered")
            if value.size != 1 or not np.isfinite(value[0]):
                raise CheckError(f"{job.label}: no AC current of {name} with the AC term on {column}")
            row.append(float(value[0]))
        sim.clear()
        sim.command(f"alter @{column}[acmag] = 0")
        rows.append(row)
    return rows


def stretch(label, lines, start, end, reads, count=PATH_POINTS):
    """AC job along the straight stretch from start to end ({source: volts}); each source that moves
    carries the AC term in turn."""
    columns = [name for name in start if abs(end[name] - start[name]) > 1e-9]
    points = [{name: start[name] + (end[name] - start[name]) * step / (count - 1) for name in start}
              for step in range(count)]
    return Job(label, lines, "ac", points, list(reads), columns)


def delivered(job, rows):
    """{read: {column: charge the read source delivers over the stretch as the column's node moves}}."""
    if not job.columns:
        return {read: {} for read in job.reads}
    array = np.asarray(rows, float)
    fraction = np.linspace(0, 1, len(job.points))
    first, last = job.points[0], job.points[-1]
    return {read: {column: (last[column] - first[column]) * float(np.trapezoid(array[:, number, place], fraction))
                   for number, column in enumerate(job.columns)}
            for place, read in enumerate(job.reads)}


def fed(cell, start, end, vdd, left_out=()):
    """Nodes that VDD feeds through channels over an edge: those that end within RISE_SHARE of VDD, where an
    on PMOS holds them, and those that rise by more than that share. The inputs, which their sources drive,
    are left out."""
    return [name for name in cell.nodes if name not in left_out and name not in cell.together
            and (end[name] > (1 - RISE_SHARE) * vdd or end[name] - start[name] > RISE_SHARE * vdd)]


def agreement(value, figure):
    """How far apart two energies of one sign are, as the larger of their ratio and its inverse. An edge
    can draw a negative energy (an input that rises gives its gate charge back to VDD), and two figures of
    opposite signs are infinitely far apart."""
    if value * figure < 0 or (value == 0) != (figure == 0):
        return float("inf")
    return ratio(abs(value), abs(figure))


def short_circuit_charge(volts, supply, edge_ramp):
    """Short-circuit charge of one input edge, a straight ramp of the given full length, with every node
    following the input (its DC transfer). The supply current less the straight line between its two end
    values (the leakage of each state) is integrated over the swing."""
    volts, supply = np.asarray(volts, float), np.asarray(supply, float)
    if volts.size < 3 or volts.size != supply.size:
        raise CheckError("the input sweep gave too few points")
    leakage = np.interp(volts, [volts[0], volts[-1]], [supply[0], supply[-1]])
    return edge_ramp * float(np.trapezoid(supply - leakage, volts) / (volts[-1] - volts[0]))


def elapsed(slew, shares, derate, load, max_load, edge):
    """Time from the input's threshold crossing to the end of the characterisation's window for one input
    edge, with the window that the characterisation itself sets."""
    ramps = {name: ramp(slew, shares, derate, name) for name in ("rise", "fall")}
    settle = settle_time(ramps["rise"], ramps["fall"], load, max_load)
    share = shares["input_threshold_pct_rise"] if edge == "rise" else 1 - shares["input_threshold_pct_fall"]
    return max(ramps.values()) + settle - ramps[edge] * share


class Drain:
    """A floating node moved on its own in the end vector, every other node held: the charge on the node and
    the charge VDD delivers, both from the node's start level, and the channel current out of the node."""

    def __init__(self, job, rows, volts, current, start, settled):
        source = job.columns[0]
        biases = np.array([point[source] for point in job.points])
        order = np.argsort(biases)
        rows = np.asarray(rows, float)[order, 0, :]
        self.biases, self.capacitance = biases[order], rows[:, 1]
        self.own = self._from(rows[:, 1], start)
        self.supply = self._from(rows[:, 0], start)
        self.volts, self.current = np.asarray(volts, float), np.asarray(current, float)
        self.start, self.settled = start, settled

    def _from(self, per_volt, start):
        total = np.concatenate([[0.0], np.cumsum(np.diff(self.biases) * (per_volt[1:] + per_volt[:-1]) / 2)])
        return total - np.interp(start, self.biases, total)

    def floats_to(self, held):
        """Level where the node's own charge is what it was at the start, after its source delivered held to
        keep it there while the rest of the cell moved."""
        if not self.own[0] <= -held <= self.own[-1]:
            raise CheckError(f"the floating node would leave {self.biases[0]:.3g} V to {self.biases[-1]:.3g} V")
        return float(np.interp(-held, self.own, self.biases))

    def supply_at(self, level):
        return float(np.interp(level, self.biases, self.supply))

    def stops_at(self, level, time):
        """Where the node stops within the given time, from the level it floats to.

        A PMOS that passes a low level conducts less and less as the node nears one threshold above the node
        it dumps into, and in weak inversion its current falls by e for every n kT/q the node falls. Drained
        that way from any level well above, the node is left after a time t where its own time constant C / g
        (g the channel's conductance there) equals t, a little below one threshold. We take that level, with t
        from the input's threshold crossing to the end of the bench's window, because the table's energy ends
        there too. The node's DC level in the end vector lies lower still, and leakage takes microseconds to
        bring it there. We walk from the level towards the DC level and stop where C / g first reaches the
        time. A node whose channel is off stays where it floats.
        """
        conductance = np.gradient(self.current, self.volts)
        farads = np.interp(self.volts, self.biases, self.capacitance)
        with np.errstate(divide="ignore"):
            constant = np.where(conductance > 0, farads / conductance, np.inf)
        low, high = sorted((level, self.settled))
        inside = np.nonzero((self.volts >= low) & (self.volts <= high))[0]
        for index in inside[np.argsort(np.abs(self.volts[inside] - level))]:
            if constant[index] >= time:
                return float(self.volts[index])
        return self.settled
