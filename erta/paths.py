"""Whole timed paths: OpenSTA on our library against one ngspice transient of the same chain."""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import corners
from .build import DEFAULT, at, netlist_file
from .characterise.deck import template
from .kit import Kit, KitError
from .liberty import parse_file
from .liberty.function import Function, FunctionError, vectors
from .liberty.model import LibertyError
from .spice.ngspice import HARMLESS_STDERR
from .units import UnitError, Units

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "path.tcl"

# Input slew of a chain that gives none (ns), a value of the library's slew index
SLEW = 0.0966
# Bound on the whole path, for each input edge
BOUND = 0.10
EDGES = ("rise", "fall")

# The named chains load their fanouts and the bus with this inverter
RECEIVER = "sg13g2_inv_1"
# Receivers on each stage output before the bus, unless the stage says otherwise
RECEIVERS = 2
IDLE_DRIVERS = 3
BUS_RECEIVERS = 4
INPUT = "chain_in"
BUS = "bus"
# Output port of a chain that ends in a load capacitor
OUTPUT = "chain_out"
NAME = re.compile(r"[A-Za-z_]\w*")

# Transient
OPTIONS = "reltol=1e-4"
# The chain's buffers switch in about 20 ps, so we take the characteriser's smallest step throughout.
STEP = 2e-12
FIRST_EDGE = 50e-12
WINDOW_BASE = 0.5e-9
WINDOW_PER_STAGE = 0.5e-9
# Every node must end each window this close to its rail, as a share of VDD.
SETTLED = 0.02
# The transient runs at least this far past the last window, so that the final levels are inside it.
TAIL = 50e-12


class PathError(RuntimeError):
    """A tool, file, report section or measurement that the check cannot do without."""


class PathMiss(AssertionError):
    def __init__(self, results, bound):
        self.results = results
        self.bound = bound
        worst = max(results, key=lambda result: abs(result.error))
        super().__init__(f"{worst.edge} input: OpenSTA {worst.sta:.5f} ns against ngspice {worst.spice:.5f} ns, "
                         f"error {worst.error:+.2%} is past the bound of {bound:.0%}")


class LoadMismatch(AssertionError):
    def __init__(self, rows):
        self.rows = rows
        self.result = None
        wrong = [row for row in rows if not row.agrees]
        super().__init__("OpenSTA's load differs from the sum of our pin figures on "
                         + "; ".join(f"{row.net} ({row.edge} input, {row.turn}): OpenSTA {row.printed} pF, "
                                     f"ours {row.ours:.7f} pF" for row in wrong))


@dataclass(frozen=True)
class Stage:
    """One cell of a chain. The path pin may be left out where one input is free, and so may the
    enable levels of a three-state cell; receivers defaults to RECEIVERS, and to 0 on the last stage."""
    cell: str
    pin: str | None = None
    sides: dict = field(default_factory=dict)
    receivers: int | None = None


@dataclass(frozen=True)
class Definition:
    """A chain as given, with its load in pF and its input slew in ns. Without a load the last stage drives the bus."""
    name: str
    stages: tuple
    receiver: str | None = None
    load: float | None = None
    slew: float = SLEW
    receiver_fanout: int = 0


# Each stage but the last also drives its receivers (inverter inputs, outputs left open unless the chain
# gives a receiver fanout, when each receiver drives that many more of the same inverter).
# The last stage drives the bus, with idle copies of its own cell, or else the chain's load.
CHAINS = {
    "ci": Definition("ci", (
        Stage("sg13g2_buf_8", "A", {}, 3),
        Stage("sg13g2_inv_1", "A", {}, 2),
        Stage("sg13g2_nand2_1", "A", {"B": 1}, 3),
        Stage("sg13g2_xnor2_1", "A", {"B": 1}, 2),
        Stage("sg13g2_o21ai_1", "A1", {"A2": 0, "B1": 1}, 3),
        Stage("sg13g2_nor2_1", "A", {"B": 0}, 2),
        Stage("sg13g2_ebufn_2", "A", {"TE_B": 0}, 0),
    ), RECEIVER),
    "full": Definition("full", (
        Stage("sg13g2_buf_8", "A", {}, 3),
        Stage("sg13g2_inv_1", "A", {}, 2),
        Stage("sg13g2_nand2_1", "A", {"B": 1}, 3),
        Stage("sg13g2_a221oi_1", "A1", {"A2": 1, "B1": 0, "B2": 0, "C1": 0}, 2),
        Stage("sg13g2_xnor2_1", "A", {"B": 1}, 3),
        Stage("sg13g2_o21ai_1", "A1", {"A2": 0, "B1": 1}, 2),
        Stage("sg13g2_mux4_1", "A0", {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}, 3),
        Stage("sg13g2_nor2_1", "A", {"B": 0}, 2),
        Stage("sg13g2_ebufn_2", "A", {"TE_B": 0}, 0),
    ), RECEIVER),
    # The enabled three-state output drives a buffer, so the slew OpenSTA gives Z reaches a later stage
    "through_z": Definition("through_z", (
        Stage("sg13g2_inv_1", "A", {}, 0),
        Stage("sg13g2_nand2_1", "A", {"B": 1}, 0),
        Stage("sg13g2_nor2_1", "A", {"B": 0}, 0),
        Stage("sg13g2_o21ai_1", "B1", {"A1": 1, "A2": 0}, 0),
        Stage("sg13g2_xnor2_1", "A", {"B": 0}, 0),
        Stage("sg13g2_ebufn_2", "A", {"TE_B": 0}, 0),
        Stage("sg13g2_buf_8", "A", {}, 0),
    ), RECEIVER, load=0.02, slew=0.05),
    # Inner nets whose receivers drive a gate of their own, or are left open
    "receivers_3": Definition("receivers_3", (
        Stage("sg13g2_nand2_1", "A", {"B": 1}, 3),
        Stage("sg13g2_inv_1", "A", {}, 3),
        Stage("sg13g2_buf_8", "A", {}, 0),
    ), RECEIVER, load=0.02, slew=0.05, receiver_fanout=1),
    "receivers_2": Definition("receivers_2", (
        Stage("sg13g2_nand2_1", "A", {"B": 1}, 2),
        Stage("sg13g2_inv_1", "A", {}, 2),
        Stage("sg13g2_buf_8", "A", {}, 0),
    ), RECEIVER, load=0.02, slew=0.05, receiver_fanout=1),
    "receivers_2_open": Definition("receivers_2_open", (
        Stage("sg13g2_nand2_1", "A", {"B": 1}, 2),
        Stage("sg13g2_inv_1", "A", {}, 2),
        Stage("sg13g2_buf_8", "A", {}, 0),
    ), RECEIVER, load=0.02, slew=0.05, receiver_fanout=0),
}


# Chain resolved against the library

@dataclass(frozen=True)
class Receiver:
    cell: str
    input: str
    output: str


@dataclass(frozen=True)
class BusDriver:
    cell: str
    output: str
    data: tuple
    enable: dict
    idle: dict


@dataclass
class Hop:
    number: int
    stage: Stage
    output: str
    inverting: bool
    source: str
    net: str

    @property
    def instance(self):
        return f"stage{self.number}"


@dataclass
class Chain:
    name: str
    hops: list
    vdd: float
    thresholds: dict
    derate: float
    seconds: float
    receiver: Receiver | None = None
    bus: BusDriver | None = None
    # Our library's figure for each (cell, pin) on a net, {edge: pF}
    capacitance: dict = field(default_factory=dict)
    # The last net, and the capacitor on it (pF) when there is no bus
    output: str = BUS
    load: float | None = None
    slew: float = SLEW
    # Inverters on each receiver's output
    receiver_fanout: int = 0

    def edges(self, edge):
        """The output edge of every hop for an input edge."""
        found, current = [], edge
        for hop in self.hops:
            if hop.inverting:
                current = "fall" if current == "rise" else "rise"
            found.append(current)
        return found


def _pins(group):
    pins = {}
    for pin in group.groups("pin"):
        pins[pin.name] = {key: str(pin.get(key, "") or "").strip('"') for key in ("direction", "function", "three_state")}
    return pins


def _cell(library, name, path):
    group = library.group("cell", name)
    if group is None:
        raise PathError(f"no cell {name} in {path}; characterise it into this build first "
                        "(python -m erta.cli characterise, then merge)")
    return _pins(group)


def _directions(pins):
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
    return inputs, outputs


def _function(text, where):
    try:
        return Function(text)
    except FunctionError as error:
        raise PathError(f"{where}: {error}") from None


def _inverter(pins):
    """(input, output) of a cell with one input and one output that is the input inverted, else None."""
    inputs, outputs = _directions(pins)
    if len(inputs) != 1 or len(outputs) != 1:
        return None
    info = pins[outputs[0]]
    if info["three_state"] or not info["function"]:
        return None
    try:
        function = Function(info["function"])
        inverted = function({inputs[0]: 0}) == 1 and function({inputs[0]: 1}) == 0
    except FunctionError:
        return None
    return (inputs[0], outputs[0]) if inverted else None


def find_receiver(library, path, name=None):
    """The named inverter, or when none is named the library's smallest, then first by name."""
    if name:
        try:
            found = _inverter(_cell(library, name, path))
        except PathError as error:
            raise PathError(f"receiver: {error}") from None
        if found is None:
            raise PathError(f"receiver {name} is not an inverter: it needs one input, one output "
                            f"and the inverse of the input as its function in {path}")
        return Receiver(name, *found)
    candidates = []
    for group in library.groups("cell"):
        found = _inverter(_pins(group))
        if found:
            candidates.append((float(group.get("area", 0) or 0), group.name, found))
    if not candidates:
        raise PathError(f"no inverter in {path}: the receivers need a cell with one input and one output "
                        "whose function is the input inverted (characterise one, for example sg13g2_inv_1)")
    _, cell, found = min(candidates)
    return Receiver(cell, *found)


def _enables(pins, output, where):
    """Enable pins of a three-state output and its three_state function, or ((), None) for a plain output."""
    text = pins[output]["three_state"]
    if not text:
        return (), None
    state = _function(text, f"{where}: three_state of {output}")
    inputs, _ = _directions(pins)
    strange = [pin for pin in state.pins if pin not in inputs]
    if strange:
        raise PathError(f"{where}: three_state {text!r} of {output} names {', '.join(strange)}, not an input")
    return tuple(pin for pin in inputs if pin in state.pins), state


def find_bus_driver(library, path, name):
    """A three-state cell's data inputs and its enable levels, found from its output's three_state function."""
    pins = _cell(library, name, path)
    inputs, outputs = _directions(pins)
    if len(outputs) != 1:
        raise PathError(f"{name}: {len(outputs)} outputs, a bus driver needs one")
    output = outputs[0]
    enables, state = _enables(pins, output, name)
    if state is None:
        raise PathError(f"{name} is not a three-state cell: its output {output} has no three_state function")
    data = tuple(pin for pin in inputs if pin not in enables)
    if not data:
        raise PathError(f"{name}: every input is in the three_state function {state.text!r}, none carries data")
    disabling = [levels for levels in vectors(enables) if state(levels)]
    enabling = [levels for levels in vectors(enables) if not state(levels)]
    if not disabling or not enabling:
        raise PathError(f"{name}: three_state {state.text!r} of {output} is "
                        f"{'never' if not disabling else 'always'} true, so {output} is never "
                        f"{'disabled' if not disabling else 'enabled'}")
    return BusDriver(name, output, data, enabling[0], disabling[0])


def _capacitance(library, path, cell, pin):
    """A pin's load for each edge as OpenSTA takes it from the library: rise_capacitance or fall_capacitance,
    else capacitance. An output without any carries none, and an input without any gets None, which the load
    check refuses."""
    group = library.group("cell", cell)
    found = next((item for item in group.groups("pin") if item.name == pin), None) if group else None
    if found is None:
        raise PathError(f"{path}: no pin {pin} on {cell}")
    figures = {}
    for edge in EDGES:
        value = found.get(f"{edge}_capacitance", found.get("capacitance"))
        if value is None:
            if str(found.get("direction", "")).strip('"') == "input":
                figures[edge] = None
                continue
            value = 0
        try:
            figures[edge] = float(value)
        except ValueError:
            raise PathError(f"{path}: {edge} capacitance {value!r} of {cell}/{pin} is not a number") from None
    return figures


def _units(library, path):
    # SLEW and the OpenSTA report we read are in ns and pF, so the library must be too.
    try:
        found = Units.read(library)
    except UnitError as error:
        raise PathError(f"{path}: {error}") from None
    if (found.time, found.capacitance) != (1e-9, 1e-12):
        raise PathError(f"{path}: units of {found.time:g} s and {found.capacitance:g} F, not 1ns and 1 pF")
    return found.time


def _stage(library, path, stage, number, last, bus):
    """The stage with its path pin, side levels and receivers filled in, its output and its sense."""
    where = f"stage {number} ({stage.cell})"
    try:
        pins = _cell(library, stage.cell, path)
    except PathError as error:
        raise PathError(f"stage {number}: {error}") from None
    inputs, outputs = _directions(pins)
    if len(outputs) != 1:
        raise PathError(f"{where}: {len(outputs)} outputs, a chain stage needs one")
    output = outputs[0]

    sides = dict(stage.sides)
    for pin, level in sides.items():
        if pin not in inputs:
            raise PathError(f"{where}: side {pin} is not an input of {stage.cell}; its inputs are {', '.join(inputs)}")
        if type(level) is not int or level not in (0, 1):
            raise PathError(f"{where}: side {pin}={level!r} is not 0 or 1")
    enables, state = _enables(pins, output, where)

    pin = stage.pin
    if pin is None:
        free = [name for name in inputs if name not in sides and name not in enables]
        if len(free) != 1:
            raise PathError(f"{where}: name the path pin, one of {', '.join(free or inputs)}")
        pin = free[0]
    if pin not in inputs:
        raise PathError(f"{where}: path pin {pin} is not an input of {stage.cell}; its inputs are {', '.join(inputs)}")
    if pin in sides:
        raise PathError(f"{where}: {pin} is both the path pin and a side input")
    if pin in enables:
        raise PathError(f"{where}: path pin {pin} is an enable pin of {output} (three_state {state.text!r})")

    # Enable levels left out are set to enable the output
    open_enables = [name for name in enables if name not in sides]
    for levels in vectors(open_enables) if open_enables else ():
        if not state({**sides, **levels}):
            sides.update(levels)
            break
    missing = [name for name in inputs if name != pin and name not in sides]
    if missing:
        raise PathError(f"{where}: no level given for the side inputs {', '.join(missing)}")

    function = _function(pins[output]["function"] or "", f"{where}: function of {output}")
    low = function({**sides, pin: 0})
    high = function({**sides, pin: 1})
    if low == high:
        raise PathError(f"{where}: sides {sides} do not sensitise {pin}")
    if state is not None and state(sides):
        raise PathError(f"{where}: sides {sides} disable {output}")

    receivers = stage.receivers
    if receivers is None:
        receivers = 0 if last else RECEIVERS
    if type(receivers) is not int or receivers < 0:
        raise PathError(f"{where}: receivers {receivers!r} is not a count")
    if last and bus and receivers:
        raise PathError(f"{where}: the last stage drives the bus, which carries {BUS_RECEIVERS} receivers; "
                        "give it no receivers of its own")
    return Stage(stage.cell, pin, sides, receivers), output, bool(low)


QUANTITIES = {"load": "capacitance in pF", "slew": "time in ns"}


def quantity(key, value):
    """A chain's load or input slew as a float, refused unless it is a positive finite number."""
    if type(value) not in (int, float) or not math.isfinite(value) or value <= 0:
        raise PathError(f"{key} {value!r} is not a positive {QUANTITIES[key]}")
    return float(value)


def fanout(value):
    """A chain's receiver fanout, refused unless it is a whole number of 0 or more."""
    if type(value) is not int or value < 0:
        raise PathError(f"receiver_fanout {value!r} is not a whole number of 0 or more")
    return value


def resolve(name, stages, liberty, receiver=None, load=None, slew=SLEW, receiver_fanout=0):
    """Check a chain against the library and find each stage's output and sense, the bus driver
    (the last stage's cell, when no load is given) and the receiver (named, or else the library's
    smallest inverter, looked for only when a stage or the bus needs receivers). A receiver fanout
    puts that many more receivers on the output of every receiver, those of the bus included."""
    if not NAME.fullmatch(name or ""):
        raise PathError(f"chain name {name!r} is not a plain name (letters, digits and _)")
    if load is not None:
        load = quantity("load", load)
    slew = quantity("slew", slew)
    receiver_fanout = fanout(receiver_fanout)
    if not Path(liberty).is_file():
        raise PathError(f"{liberty}: library not found (make writes it)")
    try:
        library = parse_file(liberty)
    except LibertyError as error:
        raise PathError(f"{liberty}: {error}") from None
    if not stages:
        raise PathError(f"chain {name} has no stages")

    ending = BUS if load is None else OUTPUT
    hops = []
    for number, stage in enumerate(stages, 1):
        last = number == len(stages)
        done, output, inverting = _stage(library, liberty, stage, number, last, ending == BUS)
        source = INPUT if number == 1 else hops[-1].net
        net = ending if last else f"n{number}"
        hops.append(Hop(number, done, output, inverting, source, net))
    bus = None
    if ending == BUS:
        try:
            bus = find_bus_driver(library, liberty, stages[-1].cell)
        except PathError as error:
            raise PathError(f"stage {len(stages)} drives the bus: {error}; a chain with a load can end "
                            "in any cell") from None
    found = None
    if receiver or bus or any(hop.stage.receivers for hop in hops):
        found = find_receiver(library, liberty, receiver)
    elif receiver_fanout:
        raise PathError(f"receiver_fanout {receiver_fanout} but chain {name} has no receivers to carry it")

    thresholds = {}
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        for edge in EDGES:
            value = library.get(f"{key}_{edge}")
            if value is None:
                raise PathError(f"{liberty}: header lacks {key}_{edge}")
            thresholds[f"{key}_{edge}"] = float(value) / 100
    voltage = library.get("nom_voltage")
    if voltage is None:
        raise PathError(f"{liberty}: header lacks nom_voltage")
    derate = float(library.get("slew_derate_from_library", 1))
    chain = Chain(name, hops, float(voltage), thresholds, derate, _units(library, liberty), found, bus,
                  output=ending, load=load, slew=slew, receiver_fanout=receiver_fanout)
    for pins in net_pins(chain).values():
        for cell, pin in pins:
            chain.capacitance[cell, pin] = _capacitance(library, liberty, cell, pin)
    return chain


def receivers(chain):
    """(instance, net) of every receiver on a net of the path, in the order of the netlist."""
    found = []
    for hop in chain.hops:
        if hop.net != BUS:
            found += [(f"{hop.instance}_load{number}", hop.net) for number in range(1, hop.stage.receivers + 1)]
    if chain.bus:
        found += [(f"bus_load{number}", BUS) for number in range(1, BUS_RECEIVERS + 1)]
    return found


def receiver_tree(chain, name, net):
    """A receiver and the receivers on its output, as (instance, input net, output net), with None for an
    output left open."""
    if not chain.receiver_fanout:
        return [(name, net, None)]
    output = f"{name}_out"
    return [(name, net, output)] + [(f"{name}_load{number}", output, None)
                                    for number in range(1, chain.receiver_fanout + 1)]


def net_pins(chain):
    """(cell, pin) of every pin on each net of the chain, in the order of the netlist, drivers included.
    The receivers' own output nets follow the path nets."""
    receiver, bus = chain.receiver, chain.bus
    nets = {INPUT: []}
    for hop in chain.hops:
        nets[hop.source].append((hop.stage.cell, hop.stage.pin))
        nets[hop.net] = [(hop.stage.cell, hop.output)]
        if hop.net != BUS and hop.stage.receivers:
            nets[hop.net] += [(receiver.cell, receiver.input)] * hop.stage.receivers
    if bus:
        nets[BUS] += [(bus.cell, bus.output)] * IDLE_DRIVERS + [(receiver.cell, receiver.input)] * BUS_RECEIVERS
    for name, net in receivers(chain) if chain.receiver_fanout else ():
        (_, _, output), *loads = receiver_tree(chain, name, net)
        nets[output] = [(receiver.cell, receiver.output)] + [(receiver.cell, receiver.input)] * len(loads)
    return nets


def side_ports(chain):
    """The input port of each side pin, with the level that case analysis holds it at, {port: (hop, pin, level)}."""
    return {f"{hop.instance}_{pin}": (hop, pin, level) for hop in chain.hops for pin, level in hop.stage.sides.items()}


# Netlist for OpenSTA

def verilog(chain):
    receiver, bus = chain.receiver, chain.bus
    sides = side_ports(chain)
    nets = [hop.net for hop in chain.hops[:-1]]
    if chain.receiver_fanout:
        nets += [receiver_tree(chain, name, net)[0][2] for name, net in receivers(chain)]
    lines = [f"module erta_path_{chain.name} ({', '.join([INPUT, *sides, chain.output])});",
             f"  input {INPUT};"]
    lines += [f"  input {port};" for port in sides]
    lines.append(f"  output {chain.output};")
    if nets:
        lines.append(f"  wire {', '.join(nets)};")

    # Side pins on ports of their own, which sta/path.tcl holds by case analysis
    ports = {(hop.number, pin): port for port, (hop, pin, _) in sides.items()}
    for hop in chain.hops:
        pins = [f".{hop.stage.pin}({hop.source})"]
        pins += [f".{pin}({ports[hop.number, pin]})" for pin in hop.stage.sides]
        pins.append(f".{hop.output}({hop.net})")
        lines.append(f"  {hop.stage.cell} {hop.instance} ({', '.join(pins)});")
        if hop.net != BUS:
            for number in range(1, hop.stage.receivers + 1):
                for name, into, output in receiver_tree(chain, f"{hop.instance}_load{number}", hop.net):
                    lines.append(f"  {receiver.cell} {name} (.{receiver.input}({into}), "
                                 f".{receiver.output}({output or ''}));")

    # Bus, whose idle copies are tied off in the netlist as they are off the path
    if bus:
        idle = [f".{pin}(1'b0)" for pin in bus.data] + [f".{pin}(1'b{level})" for pin, level in bus.idle.items()]
        for number in range(1, IDLE_DRIVERS + 1):
            lines.append(f"  {bus.cell} idle{number} ({', '.join(idle)}, .{bus.output}({BUS}));")
        for number in range(1, BUS_RECEIVERS + 1):
            for name, into, output in receiver_tree(chain, f"bus_load{number}", BUS):
                lines.append(f"  {receiver.cell} {name} (.{receiver.input}({into}), "
                             f".{receiver.output}({output or ''}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Testbench for ngspice

def _ports(netlist):
    # An aged netlist opens with comment lines on its ageing
    lines = [line for line in netlist.read_text().splitlines() if line.strip() and not line.startswith("*")]
    first = lines[0].split() if lines else []
    if len(first) < 3 or first[0].lower() != ".subckt":
        raise PathError(f"{netlist}: does not begin with a .subckt line after its comments")
    return first[1], first[2:]


def _instance(name, cell, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise PathError(f"{name} ({cell}): no node for ports {', '.join(missing)}")
    return f"x{name} {' '.join(nodes[port] for port in ports)} {cell}"


def window(chain):
    return WINDOW_BASE + WINDOW_PER_STAGE * len(chain.hops)


def ramp(chain, edge):
    span = chain.thresholds[f"slew_upper_threshold_pct_{edge}"] - chain.thresholds[f"slew_lower_threshold_pct_{edge}"]
    return chain.slew * chain.seconds * chain.derate / span


def starts(chain):
    return {"rise": FIRST_EDGE, "fall": FIRST_EDGE + window(chain)}


def stop_time(last_breakpoint, earliest):
    """The first time from earliest on that lies a whole number of steps and a quarter after the last breakpoint."""
    # After the input's last breakpoint ngspice runs on a grid of whole and half steps from it (it restarts at a
    # tenth of the step and doubles it), and a stop on that grid was reached 2e-22 s short by a sum of some 1,500
    # steps, past the 100 ulps that ngspice takes as the end. The sliver step left over cannot converge on
    # vvss#branch (C/dt of every capacitor), hence "Timestep too small"; a quarter step off the grid, the last
    # step is cut to land on the stop exactly.
    steps = math.ceil((earliest - last_breakpoint) / STEP - 0.25)
    return last_breakpoint + (steps + 0.25) * STEP


def _measures(chain):
    vdd, begin = chain.vdd, starts(chain)
    ends = {"rise": begin["fall"], "fall": begin["fall"] + window(chain)}
    lines = []
    for edge in EDGES:
        outputs = chain.edges(edge)
        inputs = [edge] + outputs[:-1]
        for hop, into, out in zip(chain.hops, inputs, outputs):
            trig = chain.thresholds[f"input_threshold_pct_{into}"] * vdd
            targ = chain.thresholds[f"output_threshold_pct_{out}"] * vdd
            lines.append(f"meas tran erta_{edge}_stage{hop.number} trig v({hop.source}) val={trig:.6g} "
                         f"td={begin[edge]:.6g} {into}=1 targ v({hop.net}) val={targ:.6g} td={begin[edge]:.6g} {out}=1")
        trig = chain.thresholds[f"input_threshold_pct_{edge}"] * vdd
        targ = chain.thresholds[f"output_threshold_pct_{outputs[-1]}"] * vdd
        lines.append(f"meas tran erta_{edge}_path trig v({INPUT}) val={trig:.6g} td={begin[edge]:.6g} {edge}=1 "
                     f"targ v({chain.output}) val={targ:.6g} td={begin[edge]:.6g} {outputs[-1]}=1")
        for hop, out in zip(chain.hops, outputs):
            low = chain.thresholds[f"slew_lower_threshold_pct_{out}"] * vdd
            high = chain.thresholds[f"slew_upper_threshold_pct_{out}"] * vdd
            first, second = (low, high) if out == "rise" else (high, low)
            lines.append(f"meas tran erta_{edge}_slew_{hop.net} trig v({hop.net}) val={first:.6g} td={begin[edge]:.6g} "
                         f"{out}=1 targ v({hop.net}) val={second:.6g} td={begin[edge]:.6g} {out}=1")
            lines.append(f"meas tran erta_{edge}_end_{hop.net} find v({hop.net}) at={ends[edge]:.6g}")
    return lines


def deck(chain, corner, kit, netlists):
    includes, ports = [], {}
    receiver, bus = chain.receiver, chain.bus
    cells = [hop.stage.cell for hop in chain.hops] + [found.cell for found in (receiver, bus) if found]
    for cell in dict.fromkeys(cells):
        netlist = netlist_file(netlists, cell)
        if not netlist.is_file():
            raise PathError(f"{netlist}: netlist not found (make writes it)")
        name, ports[cell] = _ports(netlist)
        if name != cell:
            raise PathError(f"{netlist}: holds {name}, not {cell}")
        includes.append(f".include {netlist.resolve()}")

    rails = {"VDD": "vdd", "VSS": "vss"}
    level = {0: "vss", 1: "vdd"}
    instances = []
    for hop in chain.hops:
        nodes = {**rails, hop.stage.pin: hop.source, hop.output: hop.net}
        nodes.update({pin: level[value] for pin, value in hop.stage.sides.items()})
        instances.append(_instance(hop.instance, hop.stage.cell, ports[hop.stage.cell], nodes))
        if hop.net != BUS:
            for number in range(1, hop.stage.receivers + 1):
                for name, into, output in receiver_tree(chain, f"{hop.instance}_load{number}", hop.net):
                    nodes = {**rails, receiver.input: into, receiver.output: output or f"open_{name}"}
                    instances.append(_instance(name, receiver.cell, ports[receiver.cell], nodes))
    if bus:
        for number in range(1, IDLE_DRIVERS + 1):
            nodes = {**rails, bus.output: BUS}
            nodes.update({pin: "vss" for pin in bus.data})
            nodes.update({pin: level[value] for pin, value in bus.idle.items()})
            instances.append(_instance(f"idle{number}", bus.cell, ports[bus.cell], nodes))
        for number in range(1, BUS_RECEIVERS + 1):
            for name, into, output in receiver_tree(chain, f"bus_load{number}", BUS):
                nodes = {**rails, receiver.input: into, receiver.output: output or f"open_{name}"}
                instances.append(_instance(name, receiver.cell, ports[receiver.cell], nodes))
    else:
        instances.append(f"cload {chain.output} 0 {chain.load * 1e-12:.6g}")

    # Times as ngspice reads them from the deck
    begin = starts(chain)
    points = [float(f"{value:.6g}") for value in (
        0, 0, begin["rise"], 0, begin["rise"] + ramp(chain, "rise"), chain.vdd,
        begin["fall"], chain.vdd, begin["fall"] + ramp(chain, "fall"), 0)]
    stop = stop_time(points[-2], begin["fall"] + window(chain) + TAIL)
    ending = f"a bus of {IDLE_DRIVERS + 1} drivers" if bus else f"{chain.load:g} pF"
    return template("path.sp").substitute(
        chain=chain.name, corner=corner.name, stages=len(chain.hops), ending=ending,
        models=kit.models, section=corner.section, temperature=f"{corner.temperature:g}", options=OPTIONS,
        includes="\n".join(includes), vdd=f"{chain.vdd:g}", input=INPUT,
        pwl=" ".join(f"{value:.6g}" for value in points), instances="\n".join(instances),
        step=f"{STEP:.6g}", stop=f"{stop:.9g}", measures="\n".join(_measures(chain)))


# Timings, in ns

@dataclass
class Timing:
    path: float
    stages: list
    slews: list
    loads: list = field(default_factory=list)
    # OpenSTA's load on each net as printed, {net: text in pF}
    printed: dict = field(default_factory=dict)


# OpenSTA report

# Decimals of every figure in sta/path.tcl's report
DIGITS = 5
POINT = re.compile(r"^\s*(?P<numbers>(?:-?\d+\.\d+\s+){2,4})(?P<edge>[\^v])\s+(?P<text>\S.*?)\s*$")
PIN = re.compile(r"^(?P<pin>\S+) \((?P<cell>[^()]+)\)$")
ARRIVAL = re.compile(r"^\s*(?P<time>-?\d+\.\d+)\s+data arrival time\s*$")
HEADER = (
    re.compile(r"^Startpoint: (?P<start>\S+) \(input port\)\s*$"),
    re.compile(r"^Endpoint: (?P<end>\S+) \(output port\)\s*$"),
    re.compile(r"^Path Group: \S+\s*$"),
    re.compile(r"^Path Type: max\s*$"),
    re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$"),
    re.compile(r"^-+\s*$"),
    re.compile(r"^\(Path is unconstrained\)\s*$"),
)


def _section(text, edge):
    begin, end = f"erta path {edge} begin", f"erta path {edge} end"
    lines = text.splitlines()
    if begin not in lines:
        raise PathError(f"OpenSTA report has no section for the {edge} input ({begin!r} missing)")
    first = lines.index(begin) + 1
    if end not in lines[first:]:
        raise PathError(f"OpenSTA report section for the {edge} input is not closed ({end!r} missing)")
    return lines[first:lines.index(end, first)]


def parse_sta(text, chain):
    """Path and stage delays for both input edges from sta/path.tcl's output."""
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise PathError("OpenSTA reported errors:\n  " + "\n  ".join(errors))
    found = {}
    for edge in EDGES:
        points, arrival, named = [], None, {}
        for line in _section(text, edge):
            if not line.strip():
                continue
            header = next((pattern.match(line) for pattern in HEADER if pattern.match(line)), None)
            if header:
                named.update(header.groupdict())
                continue
            match = ARRIVAL.match(line)
            if match:
                if arrival is not None:
                    raise PathError(f"OpenSTA {edge} section has two arrival lines")
                arrival = float(match.group("time"))
                continue
            match = POINT.match(line)
            if not match:
                raise PathError(f"OpenSTA {edge} section: unparsed line {line!r}")
            words = match.group("numbers").split()
            numbers = [float(value) for value in words]
            if match.group("text") == "input external delay":
                continue
            pin = PIN.match(match.group("text"))
            if not pin:
                raise PathError(f"OpenSTA {edge} section: unparsed point {line!r}")
            cap = words[0] if len(words) == 4 else None
            turn = "rise" if match.group("edge") == "^" else "fall"
            points.append((pin.group("pin"), turn, numbers[-1], numbers[-3], cap))
        if named.get("start") != INPUT or named.get("end") != chain.output:
            raise PathError(f"OpenSTA {edge} section: path from {named.get('start')} to {named.get('end')}, "
                            f"not from {INPUT} to {chain.output}")
        if arrival is None:
            raise PathError(f"OpenSTA {edge} section has no data arrival time")
        found[edge] = _timing(points, arrival, chain, edge)
    return found


def _timing(points, arrival, chain, edge):
    expected = [(INPUT, edge)]
    for hop, out in zip(chain.hops, chain.edges(edge)):
        into = expected[-1][1]
        expected += [(f"{hop.instance}/{hop.stage.pin}", into), (f"{hop.instance}/{hop.output}", out)]
    expected.append((chain.output, chain.edges(edge)[-1]))
    got = [point[:2] for point in points]
    if got != expected:
        raise PathError(f"OpenSTA {edge} path runs {_route(got)}, not {_route(expected)}")
    times = [point[2] for point in points]
    outputs = points[2:-1:2]
    printed = {}
    for net, point in zip([INPUT] + [hop.net for hop in chain.hops], [points[0]] + outputs):
        if point[4] is None:
            raise PathError(f"OpenSTA {edge} section: no load in the Cap column for net {net} at {point[0]}")
        if len(point[4].partition(".")[2]) != DIGITS:
            raise PathError(f"OpenSTA {edge} section: load {point[4]} of net {net} does not have {DIGITS} decimals")
        printed[net] = point[4]
    if not math.isclose(times[-1], arrival, abs_tol=1e-5):
        raise PathError(f"OpenSTA {edge} section: arrival {arrival} differs from the time {times[-1]} "
                        f"at {chain.output}")
    stages = [times[2 + 2 * number] - times[1 + 2 * number] for number in range(len(chain.hops))]
    return Timing(times[-1] - times[0], stages, [point[3] for point in outputs],
                  [float(printed[hop.net]) for hop in chain.hops], printed)


def _route(points):
    return " ".join(f"{pin}{'^' if turn == 'rise' else 'v'}" for pin, turn in points)


# ngspice output

MEASURE = re.compile(r"^(?P<name>erta_\w+)\s*=\s*(?P<value>\S+)")
FAILED = re.compile(r"(error|failed|aborted|timestep too small)", re.IGNORECASE)
ABORTED = re.compile(r"(aborted|timestep too small)", re.IGNORECASE)


def _expected_measures(chain):
    names = []
    for edge in EDGES:
        names += [f"erta_{edge}_stage{hop.number}" for hop in chain.hops]
        names.append(f"erta_{edge}_path")
        names += [f"erta_{edge}_slew_{hop.net}" for hop in chain.hops]
        names += [f"erta_{edge}_end_{hop.net}" for hop in chain.hops]
    return names


def parse_spice(text, chain):
    """Path and stage delays for both input edges from the ngspice run of the path deck."""
    # An aborted transient is named ahead of the measures that failed for it, which print first
    failures = []
    for line in text.splitlines():
        stripped = line.strip()
        harmless = stripped.startswith("Circuit:") or any(pattern.search(stripped) for pattern, _ in HARMLESS_STDERR)
        if FAILED.search(stripped) and not harmless:
            failures.append(stripped)
    if failures:
        first = next((line for line in failures if ABORTED.search(line)), failures[0])
        more = f" ({len(failures) - 1} more failure lines in the log)" if len(failures) > 1 else ""
        raise PathError(f"ngspice: {first}{more}")

    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.lower().startswith("erta_") or stripped == "erta_done":
            continue
        match = MEASURE.match(stripped)
        if not match:
            raise PathError(f"ngspice output: garbled line {stripped!r}")
        try:
            value = float(match.group("value"))
        except ValueError:
            raise PathError(f"ngspice output: garbled value in {stripped!r}") from None
        if not math.isfinite(value):
            raise PathError(f"ngspice output: {match.group('name')} is {value}")
        name = match.group("name").lower()
        if name in values:
            raise PathError(f"ngspice output: {name} appears twice")
        values[name] = value
    if "erta_done" not in (line.strip() for line in text.splitlines()):
        raise PathError("ngspice output ends before the deck's last command (erta_done missing)")
    missing = [name for name in _expected_measures(chain) if name not in values]
    if missing:
        raise PathError(f"ngspice output lacks {', '.join(missing)}")

    found = {}
    for edge in EDGES:
        for hop, out in zip(chain.hops, chain.edges(edge)):
            level = values[f"erta_{edge}_end_{hop.net}"]
            rail = chain.vdd if out == "rise" else 0.0
            if abs(level - rail) > SETTLED * chain.vdd:
                raise PathError(f"ngspice: {hop.net} ends the {edge} window at {level:.4g} V, "
                                f"not within {SETTLED:.0%} of {rail:g} V")
        scale = 1 / chain.seconds
        stages = [values[f"erta_{edge}_stage{hop.number}"] * scale for hop in chain.hops]
        slews = [values[f"erta_{edge}_slew_{hop.net}"] * scale / chain.derate for hop in chain.hops]
        found[edge] = Timing(values[f"erta_{edge}_path"] * scale, stages, slews)
    return found


# Comparison

@dataclass
class EdgeResult:
    edge: str
    sta: float
    spice: float

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice


def compare(sta, spice, bound=BOUND):
    """Whole-path delays {edge: ns} of both tools. Raises PathMiss when an edge misses the bound."""
    results = []
    for edge in EDGES:
        for tool, table in (("OpenSTA", sta), ("ngspice", spice)):
            value = table.get(edge)
            if value is None:
                raise PathError(f"no {tool} path delay for the {edge} input")
            if not math.isfinite(value) or value <= 0:
                raise PathError(f"{tool} path delay for the {edge} input is {value}, not a positive time")
        results.append(EdgeResult(edge, sta[edge], spice[edge]))
    if any(abs(result.error) > bound for result in results):
        raise PathMiss(results, bound)
    return results


# Net loads

@dataclass
class NetLoad:
    edge: str
    net: str
    turn: str
    printed: str
    ours: float

    @property
    def tolerance(self):
        # Decided from the printed digits alone. OpenSTA rounds the load to the decimals it prints, so a sum that
        # it took unchanged from our figures lies within half a unit of the last one. 1% of that half unit more
        # covers OpenSTA's single-precision sum.
        return 0.5 * 10.0 ** -len(self.printed.partition(".")[2]) * 1.01

    @property
    def agrees(self):
        return abs(float(self.printed) - self.ours) <= self.tolerance


def check_loads(chain, timings):
    """OpenSTA's load on every net for both input edges against the sum of our library's figures for the pins on
    the net, and the chain's load on its last net when it has one. Raises LoadMismatch when a net differs by more
    than the report's rounding."""
    pins = net_pins(chain)
    rows = []
    for edge in EDGES:
        printed = timings[edge].printed
        nets = [INPUT] + [hop.net for hop in chain.hops]
        for net, turn in zip(nets, [edge] + chain.edges(edge)):
            if net not in printed:
                raise PathError(f"OpenSTA gives no load for net {net} on the {edge} input")
            figures = [chain.capacitance[pin][turn] for pin in pins[net]]
            if None in figures:
                cell, pin = pins[net][figures.index(None)]
                raise PathError(f"input {cell}/{pin} on net {net} has no capacitance in the library")
            ours = sum(figures)
            if net == chain.output and chain.load is not None:
                ours += chain.load
            rows.append(NetLoad(edge, net, turn, printed[net], ours))
    if not all(row.agrees for row in rows):
        raise LoadMismatch(rows)
    return rows


# Runs

def tool(name):
    found = shutil.which(name)
    if not found:
        raise PathError(f"{name} not found on PATH")
    return found


def sta_settings(chain, liberty, netlist):
    """What sta/path.tcl reads from its environment. ERTA_CASES pairs each side port with its level."""
    cases = [f"{port} {level}" for port, (_, _, level) in side_ports(chain).items()]
    return {"ERTA_LIBERTY": str(Path(liberty).resolve()), "ERTA_VERILOG": str(Path(netlist).resolve()),
            "ERTA_TOP": f"erta_path_{chain.name}", "ERTA_INPUT": INPUT, "ERTA_OUTPUT": chain.output,
            "ERTA_SLEW": f"{chain.slew:.9g}", "ERTA_LOAD": f"{chain.load or 0:.9g}", "ERTA_CASES": " ".join(cases),
            "ERTA_DIGITS": str(DIGITS)}


def run_sta(chain, liberty, folder):
    netlist = Path(folder) / f"{chain.name}.v"
    netlist.write_text(verilog(chain))
    environment = {**os.environ, **sta_settings(chain, liberty, netlist)}
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                          env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / "sta.log").write_text(text)
    if done.returncode != 0:
        raise PathError(f"OpenSTA exited with {done.returncode}:\n{text[-2000:]}")
    return text


def run_spice(chain, corner, kit, netlists, folder):
    folder = Path(folder)
    text = deck(chain, corner, kit, netlists)
    (folder / f"{chain.name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n")
    environment = {**os.environ, "PDK_ROOT": str(kit.pdk_root), "PDK": kit.name, "OMP_NUM_THREADS": "1"}
    done = subprocess.run([tool("ngspice"), "-b", f"{chain.name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0:
        raise PathError(f"ngspice exited with {done.returncode}:\n{output[-2000:]}")
    return output


@dataclass
class Check:
    chain: Chain
    sta: dict
    spice: dict
    results: list = field(default_factory=list)
    miss: PathMiss | None = None
    loads: list = field(default_factory=list)


def check(corner_name, chain_name, build=ROOT / DEFAULT, folder=None, stages=None, receiver=None, age=None,
          load=None, slew=None, receiver_fanout=None):
    """Run both tools on one chain and compare. The result holds the figures and any miss of the bound.
    Raises LoadMismatch, holding the result, when OpenSTA loads a net otherwise than our pin figures add up to.

    Without stages, chain_name names one of CHAINS, whose receiver, load, slew and receiver fanout hold unless
    others are given. Given stages end in the bus unless a load is given, take SLEW unless a slew is given and
    leave the receivers' outputs open unless a receiver fanout is given. With an age, the aged library is timed
    against the chain of aged netlists."""
    corner = corners.corner(corner_name)
    kit = Kit()
    place = at(build, corner.name, age)
    liberty = place.library
    if stages is None:
        if chain_name not in CHAINS:
            raise PathError(f"unknown chain {chain_name!r}; chains: {', '.join(CHAINS)}")
        definition = CHAINS[chain_name]
        stages = definition.stages
        receiver = receiver or definition.receiver
        load = definition.load if load is None else load
        slew = definition.slew if slew is None else slew
        receiver_fanout = definition.receiver_fanout if receiver_fanout is None else receiver_fanout
    chain = resolve(chain_name, stages, liberty, receiver, load, SLEW if slew is None else slew,
                    0 if receiver_fanout is None else receiver_fanout)
    folder = Path(folder or place.path(chain_name))
    folder.mkdir(parents=True, exist_ok=True)

    sta = parse_sta(run_sta(chain, liberty, folder), chain)
    spice = parse_spice(run_spice(chain, corner, kit, place.netlists, folder), chain)
    result = Check(chain, sta, spice)
    try:
        result.results = compare({edge: sta[edge].path for edge in EDGES}, {edge: spice[edge].path for edge in EDGES})
    except PathMiss as miss:
        result.results, result.miss = miss.results, miss
    try:
        result.loads = check_loads(chain, sta)
    except LoadMismatch as mismatch:
        result.loads, mismatch.result = mismatch.rows, result
        raise
    return result


# Chains of the user's own

FILE_KEYS = {"name", "receiver", "receiver_fanout", "load", "slew", "stage"}
STAGE_KEYS = {"cell", "pin", "sides", "receivers"}


def _file_stage(entry, where):
    if not isinstance(entry, dict):
        raise PathError(f"{where} is not a table")
    unknown = sorted(set(entry) - STAGE_KEYS)
    if unknown:
        raise PathError(f"{where}: unknown key {', '.join(unknown)}; a stage has {', '.join(sorted(STAGE_KEYS))}")
    cell, pin = entry.get("cell"), entry.get("pin")
    sides, receivers = entry.get("sides", {}), entry.get("receivers")
    if not isinstance(cell, str) or not cell:
        raise PathError(f"{where}: cell must be a cell name")
    if pin is not None and not isinstance(pin, str):
        raise PathError(f"{where}: pin must be a pin name")
    if not isinstance(sides, dict) or any(type(level) is not int for level in sides.values()):
        raise PathError(f"{where}: sides must be a table of pin levels, 0 or 1, such as {{ B = 1 }}")
    if receivers is not None and type(receivers) is not int:
        raise PathError(f"{where}: receivers must be a whole number")
    return Stage(cell, pin, dict(sides), receivers)


def load_chain(path):
    """A chain from a TOML file: name, receiver, receiver_fanout, load and slew (all optional) and one [[stage]]
    table per stage."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise PathError(f"chain file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"chain file {path} is not valid TOML: {error}") from None
    except OSError as error:
        raise PathError(f"chain file {path} cannot be read: {error}") from None
    unknown = sorted(set(data) - FILE_KEYS)
    if unknown:
        raise PathError(f"{path}: unknown key {', '.join(unknown)}; a chain file has {', '.join(sorted(FILE_KEYS))}")
    name = data.get("name", re.sub(r"\W", "_", path.stem))
    receiver = data.get("receiver")
    if not isinstance(name, str) or (receiver is not None and not isinstance(receiver, str)):
        raise PathError(f"{path}: name and receiver must be strings")
    figures = {}
    for key in QUANTITIES:
        if key in data:
            try:
                figures[key] = quantity(key, data[key])
            except PathError as error:
                raise PathError(f"{path}: {error}") from None
    if "receiver_fanout" in data:
        try:
            figures["receiver_fanout"] = fanout(data["receiver_fanout"])
        except PathError as error:
            raise PathError(f"{path}: {error}") from None
    entries = data.get("stage")
    if not isinstance(entries, list) or not entries:
        raise PathError(f"{path}: no stages; give one [[stage]] table per stage, from the input to the bus or load")
    stages = tuple(_file_stage(entry, f"{path}: stage {number}") for number, entry in enumerate(entries, 1))
    return Definition(name, stages, receiver, **figures)


def parse_stage(words):
    """A stage from the words of one --stage option: CELL [PIN] [SIDE=LEVEL ...] [receivers=N]."""
    if not words:
        raise PathError("--stage needs a cell")
    cell, *rest = words
    given = f"--stage {' '.join(words)}"
    pin, sides, receivers = None, {}, None
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals:
            if pin is not None:
                raise PathError(f"{given}: two path pins, {pin} and {word}")
            pin = word
        elif key == "receivers":
            # str.isdigit takes superscripts, which int() refuses
            if not (value.isascii() and value.isdigit()):
                raise PathError(f"{given}: receivers={value} is not a whole number")
            receivers = int(value)
        elif value not in ("0", "1") or not key:
            raise PathError(f"{given}: {word} is not a side level such as B=1")
        elif key in sides:
            raise PathError(f"{given}: side {key} given twice")
        else:
            sides[key] = int(value)
    return Stage(cell, pin, sides, receivers)


def table(result):
    """Per-stage and whole-path figures of both tools, in ns and pF."""
    ours = {(row.edge, row.net): f"{row.ours:9.6f}" for row in result.loads}
    blank = f"{'-':>9}"
    lines = [f"{'input':5} {'stage':5} {'cell':16} {'out':4} {'load':>8} {'load':>9} {'delay':>9} {'delay':>9} "
             f"{'error':>8} {'slew':>9} {'slew':>9}",
             f"{'':5} {'':5} {'':16} {'':4} {'OpenSTA':>8} {'ours':>9} {'OpenSTA':>9} {'ngspice':>9} {'':8} "
             f"{'OpenSTA':>9} {'ngspice':>9}"]
    for edge in EDGES:
        sta, spice = result.sta[edge], result.spice[edge]
        outputs = result.chain.edges(edge)
        for index, hop in enumerate(result.chain.hops):
            error = f"{'-':>8}"
            if spice.stages[index] > 0:
                error = f"{(sta.stages[index] - spice.stages[index]) / spice.stages[index]:+8.2%}"
            lines.append(f"{edge:5} {hop.number:<5} {hop.stage.cell:16} {outputs[index]:4} {sta.loads[index]:8.5f} "
                         f"{ours.get((edge, hop.net), blank)} {sta.stages[index]:9.5f} {spice.stages[index]:9.5f} "
                         f"{error} {sta.slews[index]:9.5f} {spice.slews[index]:9.5f}")
        row = next(item for item in result.results if item.edge == edge)
        lines.append(f"{edge:5} {'path':5} {'':16} {outputs[-1]:4} {'':8} {'':9} {row.sta:9.5f} {row.spice:9.5f} "
                     f"{row.error:+8.2%}")
    return "\n".join(lines)


EXAMPLE = f"""\
A chain runs from the input through each stage's path pin to a bus or to a load. Without a
load its last stage is a three-state cell, which drives the bus against {IDLE_DRIVERS} disabled copies of
itself and {BUS_RECEIVERS} receivers. With a load (pF) the last stage can be any cell, and its output drives a
capacitor of that size. Every stage but the last drives its receivers, inverters whose outputs
are left open unless the chain gives a receiver fanout, which puts that many more inverters on
each receiver's output. A three-state cell can also sit inside the chain, enabled by its side
levels. OpenSTA holds every side input on a port of its own by case analysis, and ngspice ties
it to a rail. Every cell must be in BUILD/lib/erta_CORNER.lib, with its netlist in
BUILD/netlist/CORNER.

On the command line:
  python -m erta.paths --corner slow_1p08V_125C --stage sg13g2_inv_1 receivers=4 \\
      --stage sg13g2_o21ai_1 B1 A1=1 A2=0 --stage sg13g2_ebufn_2

Through an enabled three-state cell into a buffer and 20 fF, with an input slew of 50 ps:
  python -m erta.paths --corner slow_1p08V_125C --load 0.02 --slew 0.05 \\
      --stage sg13g2_xnor2_1 A B=0 receivers=4 --stage sg13g2_ebufn_2 --stage sg13g2_buf_8

The second chain in a file (--chain-file chain.toml):
  receiver = "sg13g2_inv_1"          # optional
  receiver_fanout = 0                # optional, inverters on each receiver's output, 0 by default
  load = 0.02                        # optional, pF; without it the chain ends in the bus
  slew = 0.05                        # optional, ns, {SLEW:g} by default
  [[stage]]
  cell = "sg13g2_xnor2_1"
  pin = "A"
  sides = {{ B = 0 }}                  # levels of the other inputs
  receivers = 4                      # optional, {RECEIVERS} by default and 0 on the last stage
  [[stage]]
  cell = "sg13g2_ebufn_2"            # TE_B is found from three_state
  [[stage]]
  cell = "sg13g2_buf_8"              # the path pin of a one-input cell is found

Exit status: 0 inside the bound, 1 past it, 2 when the check cannot run.
"""

DESCRIPTION = f"""\
Times a chain of cells with OpenSTA on our library and with one ngspice transient, and
compares the whole-path delay of both tools for a rising and a falling input
(bound {BOUND:.0%}, input slew {SLEW:g} ns unless the chain gives its own)."""


def _fanout(text):
    """An argparse type for --receiver-fanout."""
    if not re.fullmatch(r"[0-9]+", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of 0 or more")
    return int(text)


def _figure(key):
    """An argparse type for --load and --slew."""
    def read(text):
        try:
            return quantity(key, float(text))
        except (ValueError, PathError):
            raise argparse.ArgumentTypeError(f"{text!r} is not a positive {QUANTITIES[key]}") from None
    return read


def command_line():
    parser = argparse.ArgumentParser(
        prog="python -m erta.paths", formatter_class=argparse.RawDescriptionHelpFormatter, epilog=EXAMPLE,
        description=DESCRIPTION, add_help=False)
    parser.add_argument("-h", "--help", action="help", help="Shows this help and exits.")
    parser.add_argument("--corner", required=True,
                        help="Corner to time, for example slow_1p08V_125C; it selects the library and the netlists.")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--chain", choices=sorted(CHAINS),
                        help="A named chain: ci of the CI sample's cells, full of cells that make full "
                             "characterises, through_z, whose enabled sg13g2_ebufn_2 drives an sg13g2_buf_8 "
                             "into 20 fF, or receivers_3, receivers_2 and receivers_2_open, whose inner nets "
                             "carry 3 or 2 receivers that each drive an sg13g2_inv_1 or are left open "
                             "(ci when no chain is given).")
    source.add_argument("--chain-file", metavar="FILE",
                        help="A TOML file of your own chain, with one [[stage]] table per stage (example below).")
    source.add_argument("--stage", nargs="+", action="append", metavar=("CELL", "WORD"),
                        help="One stage of your own chain as CELL [PIN] [SIDE=LEVEL ...] [receivers=N], repeated "
                             "for each stage from the input to the bus or load. Without --load the last stage "
                             "is a three-state cell.")
    parser.add_argument("--load", metavar="PF", type=_figure("load"),
                        help="Capacitor in pF on the last output, where the chain then ends instead of the bus, "
                             "so that its last stage can be any cell (default: the chain's own, else the bus).")
    parser.add_argument("--slew", metavar="NS", type=_figure("slew"),
                        help=f"Input slew in ns, for OpenSTA and the ngspice ramp alike (default: the chain's own, "
                             f"else {SLEW:g}).")
    parser.add_argument("--receiver", metavar="CELL",
                        help="Inverter that loads every stage's fanout and the bus (default: the chain file's, "
                             f"{RECEIVER} for a named chain, else the library's smallest inverter).")
    parser.add_argument("--receiver-fanout", metavar="N", type=_fanout,
                        help="Inverters of the receiver's cell on the output of every receiver, which is left open "
                             "when N is 0 (default: the chain's own, else 0).")
    parser.add_argument("--name",
                        help="Name of a chain given by --stage or --chain-file, for its netlist and run folder "
                             "(default: user, or the file's own name).")
    parser.add_argument("--age",
                        help="Time the aged library of this age (for example 10y) against the chain of aged netlists.")
    parser.add_argument("--build", default=str(ROOT / DEFAULT),
                        help="Build folder with lib/ and netlist/ from erta characterise and merge (default: build).")
    parser.add_argument("--folder",
                        help="Folder for the run's netlist, deck and tool logs (default: BUILD/paths/CORNER/NAME).")
    return parser


def main(argv=None):
    parser = command_line()
    arguments = parser.parse_args(argv)
    if arguments.name and not (arguments.stage or arguments.chain_file):
        parser.error("--name renames a chain given by --stage or --chain-file, not a named chain")

    try:
        if arguments.stage:
            definition = Definition(arguments.name or "user", tuple(parse_stage(words) for words in arguments.stage))
        elif arguments.chain_file:
            definition = load_chain(arguments.chain_file)
            if arguments.name:
                definition = dataclasses.replace(definition, name=arguments.name)
        else:
            definition = CHAINS[arguments.chain or "ci"]
        given = {key: getattr(arguments, key) for key in (*QUANTITIES, "receiver_fanout")
                 if getattr(arguments, key) is not None}
        definition = dataclasses.replace(definition, **given)
        result = check(arguments.corner, definition.name, arguments.build, arguments.folder, definition.stages,
                       arguments.receiver or definition.receiver, arguments.age, definition.load, definition.slew,
                       receiver_fanout=definition.receiver_fanout)
    except LoadMismatch as mismatch:
        print(table(mismatch.result))
        if mismatch.result.miss:
            print(f"erta paths: miss: {mismatch.result.miss}")
        print(f"erta paths: miss: {mismatch}")
        return 1
    except (PathError, corners.CornerError, KitError) as error:
        print(f"erta paths: {error}", file=sys.stderr)
        return 2
    chain = result.chain
    if chain.bus:
        end = (f"a bus of {chain.bus.cell} with {IDLE_DRIVERS} idle copies and {BUS_RECEIVERS} "
               f"{chain.receiver.cell} receivers")
    else:
        end = f"{chain.load:g} pF on {chain.output}"
    fanned = f", {chain.receiver_fanout} {chain.receiver.cell} on each receiver" if chain.receiver_fanout else ""
    print(f"erta paths: {chain.name} chain at {arguments.corner}, {len(chain.hops)} stages into {end}{fanned}, "
          f"input slew {chain.slew:g} ns, bound {BOUND:.0%} on the whole path")
    print(table(result))
    if result.miss:
        print(f"erta paths: miss: {result.miss}")
        return 1
    print("erta paths: both edges inside the bound, and OpenSTA's load on every net is the sum of our pin figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
