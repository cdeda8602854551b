"""Whole timed paths: OpenSTA on our library against one ngspice transient of the same chain."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import corners
from .characterise.deck import template
from .characterise.logic import Function
from .kit import Kit, KitError
from .liberty import parse_file
from .spice.ngspice import HARMLESS_STDERR

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "path.tcl"

# Input slew of the chain (ns), a value of the library's slew index
SLEW = 0.0966
# Bound on the whole path, for each input edge
BOUND = 0.10
EDGES = ("rise", "fall")

RECEIVER = "sg13g2_inv_1"
BUS_DRIVER = "sg13g2_ebufn_2"
IDLE_DRIVERS = 3
BUS_RECEIVERS = 4
INPUT = "chain_in"
BUS = "bus"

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


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    sides: dict = field(default_factory=dict)
    receivers: int = 2


# Each stage but the last also drives its receivers (sg13g2_inv_1 inputs, outputs left open).
# The last stage drives the bus.
CHAINS = {
    "ci": (
        Stage("sg13g2_buf_8", "A", {}, 3),
        Stage("sg13g2_inv_1", "A", {}, 2),
        Stage("sg13g2_nand2_1", "A", {"B": 1}, 3),
        Stage("sg13g2_xnor2_1", "A", {"B": 1}, 2),
        Stage("sg13g2_o21ai_1", "A1", {"A2": 0, "B1": 1}, 3),
        Stage("sg13g2_nor2_1", "A", {"B": 0}, 2),
        Stage("sg13g2_ebufn_2", "A", {"TE_B": 0}, 0),
    ),
    "full": (
        Stage("sg13g2_buf_8", "A", {}, 3),
        Stage("sg13g2_inv_1", "A", {}, 2),
        Stage("sg13g2_nand2_1", "A", {"B": 1}, 3),
        Stage("sg13g2_a221oi_1", "A1", {"A2": 1, "B1": 0, "B2": 0, "C1": 0}, 2),
        Stage("sg13g2_xnor2_1", "A", {"B": 1}, 3),
        Stage("sg13g2_o21ai_1", "A1", {"A2": 0, "B1": 1}, 2),
        Stage("sg13g2_mux4_1", "A0", {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}, 3),
        Stage("sg13g2_nor2_1", "A", {"B": 0}, 2),
        Stage("sg13g2_ebufn_2", "A", {"TE_B": 0}, 0),
    ),
}


# Chain resolved against the library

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

    def edges(self, edge):
        """The output edge of every hop for an input edge."""
        found, current = [], edge
        for hop in self.hops:
            if hop.inverting:
                current = "fall" if current == "rise" else "rise"
            found.append(current)
        return found


def _cell(library, name, path):
    group = library.group("cell", name)
    if group is None:
        raise PathError(f"{path}: no cell {name} (make full characterises every cell)")
    pins = {}
    for pin in group.groups("pin"):
        pins[pin.name] = {key: str(pin.get(key, "") or "").strip('"') for key in ("direction", "function", "three_state")}
    return pins


def _units(library, path):
    time = str(library.get("time_unit", "")).strip('"')
    load = library.complex("capacitive_load_unit")
    if time != "1ns" or not load or [str(value).lower() for value in load[0]] not in (["1", "pf"], ["1.0", "pf"]):
        raise PathError(f"{path}: units {time or '(none)'} and {load or '(none)'}, not 1ns and 1 pF")
    return 1e-9


def resolve(name, stages, liberty):
    """Check a chain against the library and find each stage's output and sense."""
    if not Path(liberty).is_file():
        raise PathError(f"{liberty}: library not found (make writes it)")
    library = parse_file(liberty)
    if not stages:
        raise PathError(f"chain {name} has no stages")
    if stages[-1].cell != BUS_DRIVER:
        raise PathError(f"chain {name} must end in {BUS_DRIVER}, not {stages[-1].cell}")

    hops = []
    for number, stage in enumerate(stages, 1):
        pins = _cell(library, stage.cell, liberty)
        inputs = {pin for pin, info in pins.items() if info["direction"] == "input"}
        outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
        if len(outputs) != 1:
            raise PathError(f"{stage.cell}: {len(outputs)} outputs, a chain stage needs one")
        if any(level not in (0, 1) for level in stage.sides.values()):
            raise PathError(f"stage {number} ({stage.cell}): side levels {stage.sides} are not 0 or 1")
        if inputs != {stage.pin, *stage.sides}:
            raise PathError(f"stage {number} ({stage.cell}): path pin {stage.pin} and sides {sorted(stage.sides)} "
                            f"do not cover the inputs {sorted(inputs)}")
        output = outputs[0]
        function = Function(pins[output]["function"])
        low = function({**stage.sides, stage.pin: 0})
        high = function({**stage.sides, stage.pin: 1})
        if low == high:
            raise PathError(f"stage {number} ({stage.cell}): sides {stage.sides} do not sensitise {stage.pin}")
        if pins[output]["three_state"] and Function(pins[output]["three_state"])(stage.sides):
            raise PathError(f"stage {number} ({stage.cell}): sides {stage.sides} disable {output}")
        source = INPUT if number == 1 else hops[-1].net
        net = BUS if number == len(stages) else f"n{number}"
        hops.append(Hop(number, stage, output, bool(low), source, net))

    bus = _cell(library, BUS_DRIVER, liberty)
    if not bus["Z"]["three_state"] or not Function(bus["Z"]["three_state"])({"A": 0, "TE_B": 1}):
        raise PathError(f"{BUS_DRIVER}: Z is not disabled with TE_B high in {liberty}")
    _cell(library, RECEIVER, liberty)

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
    return Chain(name, hops, float(voltage), thresholds, derate, _units(library, liberty))


# Netlist for OpenSTA

def verilog(chain):
    nets = [hop.net for hop in chain.hops[:-1]]
    lines = [f"module erta_path_{chain.name} ({INPUT}, {BUS});",
             f"  input {INPUT};", f"  output {BUS};"]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    for hop in chain.hops:
        pins = [f".{hop.stage.pin}({hop.source})"]
        pins += [f".{pin}(1'b{level})" for pin, level in hop.stage.sides.items()]
        pins.append(f".{hop.output}({hop.net})")
        lines.append(f"  {hop.stage.cell} {hop.instance} ({', '.join(pins)});")
        if hop.net != BUS:
            for number in range(1, hop.stage.receivers + 1):
                lines.append(f"  {RECEIVER} {hop.instance}_load{number} (.A({hop.net}), .Y());")
    for number in range(1, IDLE_DRIVERS + 1):
        lines.append(f"  {BUS_DRIVER} idle{number} (.A(1'b0), .TE_B(1'b1), .Z({BUS}));")
    for number in range(1, BUS_RECEIVERS + 1):
        lines.append(f"  {RECEIVER} bus_load{number} (.A({BUS}), .Y());")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Testbench for ngspice

def _ports(netlist):
    first = netlist.read_text().lstrip().split("\n", 1)[0].split()
    if len(first) < 3 or first[0].lower() != ".subckt":
        raise PathError(f"{netlist}: does not begin with a .subckt line")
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
    return SLEW * chain.seconds * chain.derate / span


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
                     f"targ v({BUS}) val={targ:.6g} td={begin[edge]:.6g} {outputs[-1]}=1")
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
    cells = [hop.stage.cell for hop in chain.hops] + [RECEIVER, BUS_DRIVER]
    for cell in dict.fromkeys(cells):
        netlist = Path(netlists) / f"{cell}.sp"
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
                name = f"{hop.instance}_load{number}"
                nodes = {**rails, "A": hop.net, "Y": f"open_{name}"}
                instances.append(_instance(name, RECEIVER, ports[RECEIVER], nodes))
    for number in range(1, IDLE_DRIVERS + 1):
        nodes = {**rails, "A": "vss", "TE_B": "vdd", "Z": BUS}
        instances.append(_instance(f"idle{number}", BUS_DRIVER, ports[BUS_DRIVER], nodes))
    for number in range(1, BUS_RECEIVERS + 1):
        nodes = {**rails, "A": BUS, "Y": f"open_bus_load{number}"}
        instances.append(_instance(f"bus_load{number}", RECEIVER, ports[RECEIVER], nodes))

    # Times as ngspice reads them from the deck
    begin = starts(chain)
    points = [float(f"{value:.6g}") for value in (
        0, 0, begin["rise"], 0, begin["rise"] + ramp(chain, "rise"), chain.vdd,
        begin["fall"], chain.vdd, begin["fall"] + ramp(chain, "fall"), 0)]
    stop = stop_time(points[-2], begin["fall"] + window(chain) + TAIL)
    return template("path.sp").substitute(
        chain=chain.name, corner=corner.name, stages=len(chain.hops), drivers=IDLE_DRIVERS + 1,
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


# OpenSTA report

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
            numbers = [float(value) for value in match.group("numbers").split()]
            if match.group("text") == "input external delay":
                continue
            pin = PIN.match(match.group("text"))
            if not pin:
                raise PathError(f"OpenSTA {edge} section: unparsed point {line!r}")
            cap = numbers[0] if len(numbers) == 4 else None
            turn = "rise" if match.group("edge") == "^" else "fall"
            points.append((pin.group("pin"), turn, numbers[-1], numbers[-3], cap))
        if named.get("start") != INPUT or named.get("end") != BUS:
            raise PathError(f"OpenSTA {edge} section: path from {named.get('start')} to {named.get('end')}, "
                            f"not from {INPUT} to {BUS}")
        if arrival is None:
            raise PathError(f"OpenSTA {edge} section has no data arrival time")
        found[edge] = _timing(points, arrival, chain, edge)
    return found


def _timing(points, arrival, chain, edge):
    expected = [(INPUT, edge)]
    for hop, out in zip(chain.hops, chain.edges(edge)):
        into = expected[-1][1]
        expected += [(f"{hop.instance}/{hop.stage.pin}", into), (f"{hop.instance}/{hop.output}", out)]
    expected.append((BUS, chain.edges(edge)[-1]))
    got = [point[:2] for point in points]
    if got != expected:
        raise PathError(f"OpenSTA {edge} path runs {_route(got)}, not {_route(expected)}")
    times = [point[2] for point in points]
    outputs = points[2:-1:2]
    if any(point[4] is None for point in outputs):
        raise PathError(f"OpenSTA {edge} section: a stage output has no load in the Cap column")
    if not math.isclose(times[-1], arrival, abs_tol=1e-5):
        raise PathError(f"OpenSTA {edge} section: arrival {arrival} differs from the time {times[-1]} at {BUS}")
    stages = [times[2 + 2 * number] - times[1 + 2 * number] for number in range(len(chain.hops))]
    return Timing(times[-1] - times[0], stages, [point[3] for point in outputs], [point[4] for point in outputs])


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


# Runs

def tool(name):
    found = shutil.which(name)
    if not found:
        raise PathError(f"{name} not found on PATH")
    return found


def run_sta(chain, liberty, folder):
    netlist = Path(folder) / f"{chain.name}.v"
    netlist.write_text(verilog(chain))
    environment = {**os.environ, "ERTA_LIBERTY": str(Path(liberty).resolve()), "ERTA_VERILOG": str(netlist.resolve()),
                   "ERTA_TOP": f"erta_path_{chain.name}", "ERTA_INPUT": INPUT, "ERTA_OUTPUT": BUS,
                   "ERTA_SLEW": f"{SLEW:g}"}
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


def check(corner_name, chain_name, build=ROOT / "build", folder=None, stages=None):
    """Run both tools on one chain and compare. The result holds the figures and any miss."""
    corner = corners.corner(corner_name)
    kit = Kit()
    build = Path(build)
    liberty = build / "lib" / f"erta_{corner.name}.lib"
    if stages is None:
        if chain_name not in CHAINS:
            raise PathError(f"unknown chain {chain_name!r}; chains: {', '.join(CHAINS)}")
        stages = CHAINS[chain_name]
    chain = resolve(chain_name, stages, liberty)
    folder = Path(folder or build / "paths" / corner.name / chain_name)
    folder.mkdir(parents=True, exist_ok=True)

    sta = parse_sta(run_sta(chain, liberty, folder), chain)
    spice = parse_spice(run_spice(chain, corner, kit, build / "netlist" / corner.name, folder), chain)
    result = Check(chain, sta, spice)
    try:
        result.results = compare({edge: sta[edge].path for edge in EDGES}, {edge: spice[edge].path for edge in EDGES})
    except PathMiss as miss:
        result.results, result.miss = miss.results, miss
    return result


def table(result):
    """Per-stage and whole-path figures of both tools, in ns and pF."""
    lines = [f"{'input':5} {'stage':5} {'cell':16} {'out':4} {'load':>8} {'delay':>9} {'delay':>9} {'error':>8} "
             f"{'slew':>9} {'slew':>9}",
             f"{'':5} {'':5} {'':16} {'':4} {'OpenSTA':>8} {'OpenSTA':>9} {'ngspice':>9} {'':8} {'OpenSTA':>9} {'ngspice':>9}"]
    for edge in EDGES:
        sta, spice = result.sta[edge], result.spice[edge]
        outputs = result.chain.edges(edge)
        for index, hop in enumerate(result.chain.hops):
            error = f"{'-':>8}"
            if spice.stages[index] > 0:
                error = f"{(sta.stages[index] - spice.stages[index]) / spice.stages[index]:+8.2%}"
            lines.append(f"{edge:5} {hop.number:<5} {hop.stage.cell:16} {outputs[index]:4} {sta.loads[index]:8.5f} "
                         f"{sta.stages[index]:9.5f} {spice.stages[index]:9.5f} {error} "
                         f"{sta.slews[index]:9.5f} {spice.slews[index]:9.5f}")
        row = next(item for item in result.results if item.edge == edge)
        lines.append(f"{edge:5} {'path':5} {'':16} {outputs[-1]:4} {'':8} {row.sta:9.5f} {row.spice:9.5f} {row.error:+8.2%}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.paths",
                                     description="Chain delay from OpenSTA on our library against ngspice.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--chain", default="ci", choices=sorted(CHAINS))
    parser.add_argument("--build", default=str(ROOT / "build"))
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.corner, arguments.chain, arguments.build)
    except (PathError, corners.CornerError, KitError) as error:
        print(f"erta paths: {error}", file=sys.stderr)
        return 2
    print(f"erta paths: {arguments.chain} chain at {arguments.corner}, input slew {SLEW:g} ns, "
          f"bound {BOUND:.0%} on the whole path")
    print(table(result))
    if result.miss:
        print(f"erta paths: miss: {result.miss}")
        return 1
    print("erta paths: both edges inside the bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
