"""Stress probability of every transistor of a cell, from DC operating points of the fresh cell."""

import math
from dataclasses import dataclass, field

import numpy as np

from ..characterise.deck import leakage_deck
from ..characterise.planning import OPTIONS
from ..liberty.function import Function, FunctionError, vectors
from ..spice.ngspice import SpiceError
from ..spice.pool import JobError, PoolError
from .netlist import read
from .parameters import AgeingError

# Stressed beyond this share of VDD between gate and source
STRESS_SHARE = 0.5
# A disabled three-state output floats, and off leakage pulled it to 0.63 V through a 1 Gohm hold. We hold
# it with a source instead, and refuse a vector in which it sits further than this from the held level.
HOLD_LIMIT = 10e-3
HOLD_SOURCE = "vhold"
INSTANCE = "xdut"


class StressError(AgeingError):
    pass


def ideal_hold(node):
    """The bus that holds a disabled output: a source on the output node, set to 0 or VDD per vector."""
    return [f"{HOLD_SOURCE} {node} 0 0"]


@dataclass(frozen=True)
class Vector:
    levels: dict
    probability: float
    # Level the bus holds a disabled output at, or None where the cell drives it
    bus: int | None = None


@dataclass
class OperatingPoints:
    """Worker job: one deck, one operating point per setting of its sources."""
    name: str
    deck: list
    settings: list
    nodes: list


@dataclass(frozen=True)
class DeviceStress:
    name: str
    kind: str
    stress: float


@dataclass
class CellStress:
    cell: str
    corner: str
    vdd: float
    probabilities: dict
    bus: float | None
    devices: list
    # [(Vector, {net: V}, [stressed device names])]
    vectors: list = field(default_factory=list)

    def device(self, name):
        return next(device for device in self.devices if device.name == name)


def operating_points(sim, job):
    """[{node: V}] for each setting of job.settings."""
    sim.circuit(job.deck)
    try:
        found = []
        for setting in job.settings:
            for source, volts in setting.items():
                sim.command(f"alter {source} dc = {volts:.9g}")
            sim.command("op")
            voltages = {}
            for node in job.nodes:
                value = sim.vector(f"v({node})")
                if value.size != 1 or not np.isfinite(value[0]):
                    raise SpiceError(f"operating point gave no voltage at {node}", deck=job.name, point=str(setting),
                                     log=sim.log_tail())
                voltages[node] = float(value[0])
            found.append(voltages)
            sim.clear()
        return found
    finally:
        sim.remove_circuit()


def vector_probability(levels, probabilities):
    return math.prod(probabilities[pin] if level else 1 - probabilities[pin] for pin, level in levels.items())


def stressed(kind, gate, drain, source, vdd):
    # We take the source as the end nearer the device's own rail (the higher end of a PMOS, the lower
    # of an NMOS), because the model is symmetric and a pass gate's netlist may name either end s.
    if kind == "pmos":
        return gate - max(drain, source) < -STRESS_SHARE * vdd
    return gate - min(drain, source) > STRESS_SHARE * vdd


def check_hold(cell, output, vector, measured, vdd, limit=HOLD_LIMIT):
    held = vdd if vector.bus else 0.0
    if not abs(measured - held) <= limit:
        levels = ", ".join(f"{pin}={level}" for pin, level in vector.levels.items())
        raise StressError(f"{cell}: disabled {output} sits at {measured:.4g} V with {levels}, "
                          f"{abs(measured - held) * 1e3:.3g} mV from the {held:g} V it is held at, over the "
                          f"{limit * 1e3:g} mV limit")


@dataclass
class _Plan:
    info: object
    subckt: object
    probabilities: dict
    bus: float | None
    output: str | None
    nodes: dict
    jobs: list


def _nodes(deck, ports, cell):
    """{port: testbench node} from the instance line of the deck."""
    line = next((line.split() for line in deck if line.lower().startswith(INSTANCE + " ")), None)
    if line is None or len(line) != len(ports) + 2:
        raise StressError(f"{cell}: the testbench has no instance {INSTANCE} with the cell's {len(ports)} ports")
    return {port.lower(): node.lower() for port, node in zip(ports, line[1:-1])}


def _with_hold(deck, lines, cell):
    ends = [index for index, line in enumerate(deck) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise StressError(f"{cell}: the testbench must end in exactly one .end line")
    return deck[:ends[0]] + lines + deck[ends[0]:]


def plan(info, corner, kit, probabilities, hold=ideal_hold):
    cell = info.name
    text = kit.subckt(cell)
    subckt = read(text, cell)
    deck = leakage_deck(cell, corner, kit, text, list(subckt.ports), info.inputs, info.outputs, OPTIONS)
    nodes = _nodes(deck, subckt.ports, cell)
    for pin in info.inputs:
        source = "v" + nodes[pin.lower()]
        if not any(line.split()[:2] == [source, nodes[pin.lower()]] for line in deck if line.strip()):
            raise StressError(f"{cell}: the testbench has no source {source} on input {pin}")

    switched = [output for output in info.outputs if info.pins[output].three_state]
    if len(switched) > 1:
        raise StressError(f"{cell}: three-state outputs {', '.join(switched)}; we hold one disabled output only")
    output = switched[0] if switched else None
    disabled = None
    if output:
        try:
            disabled = Function(info.pins[output].three_state)
        except FunctionError as error:
            raise StressError(f"{cell}: three_state of {output}: {error}") from None
        strange = [pin for pin in disabled.pins if pin not in info.inputs]
        if strange:
            raise StressError(f"{cell}: three_state of {output} reads {', '.join(strange)}, which are not inputs")

    pins = probabilities.pins(info)
    bus = probabilities.bus(info, output) if output else None
    driven, held = [], []
    for levels in vectors(info.inputs):
        probability = vector_probability(levels, pins)
        if disabled is not None and disabled(levels):
            held.append(Vector(levels, probability * (1 - bus), 0))
            held.append(Vector(levels, probability * bus, 1))
        else:
            driven.append(Vector(levels, probability))

    wanted = sorted({nodes.get(net.lower(), f"{INSTANCE}.{net.lower()}") for device in subckt.devices
                     for net in (device.drain, device.gate, device.source, device.bulk)})
    if output:
        wanted = sorted(set(wanted) | {nodes[output.lower()]})

    def settings(group):
        found = []
        for vector in group:
            setting = {"v" + nodes[pin.lower()]: corner.vdd * level for pin, level in vector.levels.items()}
            if vector.bus is not None:
                setting[HOLD_SOURCE] = corner.vdd * vector.bus
            found.append(setting)
        return found

    jobs = []
    if driven:
        jobs.append((driven, OperatingPoints(f"{cell} stress at {corner.name}", deck, settings(driven), wanted)))
    if held:
        held_deck = _with_hold(deck, hold(nodes[output.lower()]), cell)
        jobs.append((held, OperatingPoints(f"{cell} stress, {output} held, at {corner.name}", held_deck,
                                           settings(held), wanted)))
    return _Plan(info, subckt, pins, bus, output, nodes, jobs)


def stress(infos, corner, kit, probabilities, pool, hold=ideal_hold):
    """{cell: CellStress} of the cells whose kit infos are given, on one map of the pool."""
    plans = [plan(info, corner, kit, probabilities, hold) for info in infos]
    jobs = [job for cell_plan in plans for _, job in cell_plan.jobs]
    try:
        results = iter(pool.map(operating_points, jobs))
    except (SpiceError, PoolError, JobError) as error:
        raise StressError(f"operating points at {corner.name} failed: {error}") from error

    found = {}
    for cell_plan in plans:
        cell = cell_plan.info.name
        points = [(vector, voltages) for group, _ in cell_plan.jobs for vector, voltages in zip(group, next(results))]

        def voltage(net, voltages):
            return voltages[cell_plan.nodes.get(net.lower(), f"{INSTANCE}.{net.lower()}")]

        rows, sums = [], {device.name: [] for device in cell_plan.subckt.devices}
        for vector, voltages in points:
            if vector.bus is not None:
                check_hold(cell, cell_plan.output, vector, voltages[cell_plan.nodes[cell_plan.output.lower()]],
                           corner.vdd)
            names = []
            for device in cell_plan.subckt.devices:
                if stressed(device.kind, voltage(device.gate, voltages), voltage(device.drain, voltages),
                            voltage(device.source, voltages), corner.vdd):
                    names.append(device.name)
                    sums[device.name].append(vector.probability)
            rows.append((vector, {net: voltage(net, voltages) for net in sorted(cell_plan.subckt.nets)}, names))
        devices = [DeviceStress(device.name, device.kind, math.fsum(sums[device.name]))
                   for device in cell_plan.subckt.devices]
        found[cell] = CellStress(cell, corner.name, corner.vdd, cell_plan.probabilities, cell_plan.bus, devices, rows)
    return found
