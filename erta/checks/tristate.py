"""Three-state cells: their pins from Liberty, and the output-stage devices that the enable pin switches off."""

from dataclasses import dataclass

from ..liberty.function import Function, FunctionError
from . import CheckError

SUPPLY = "VDD"
GROUND = "VSS"
# Per disable edge: the stack that held the output, its rail, and the level it held
EDGES = {"rise": ("nmos", GROUND, 0), "fall": ("pmos", SUPPLY, 1)}


@dataclass(frozen=True)
class TriState:
    cell: str
    output: str
    data: str
    enable: str
    disabled: int
    positive: bool

    def levels(self, data, enabled):
        return {self.data: data, self.enable: self.disabled ^ 1 if enabled else self.disabled}

    def data_for(self, output_level):
        """Data level that drives the output to output_level while enabled."""
        return output_level if self.positive else output_level ^ 1


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str

    @property
    def channel(self):
        return self.drain, self.source


def _text(value):
    return str(value if value is not None else "").strip('"').strip()


def three_state_cells(library):
    """A TriState for every output with three_state, in library order."""
    found = []
    for cell in library.groups("cell"):
        for pin_group in cell.groups("pin"):
            if pin_group.get("three_state") is not None:
                found.append(tri_state(cell, pin_group))
    return found


def tri_state(cell, output):
    try:
        function = Function(_text(output.get("function")))
        disabling = Function(_text(output.get("three_state")))
    except FunctionError as error:
        raise CheckError(f"{cell.name} pin {output.name}: {error}") from None
    if len(function.pins) != 1 or len(disabling.pins) != 1:
        raise CheckError(f"{cell.name}: {output.name} has function {function.text!r} and three_state {disabling.text!r}; "
                         f"the three-state checks take one data pin and one enable pin")
    data, enable = function.pins[0], disabling.pins[0]
    if data == enable:
        raise CheckError(f"{cell.name}: {enable} is both the data and the enable pin of {output.name}")

    inputs = {group.name for group in cell.groups("pin") if _text(group.get("direction")) == "input"}
    if inputs != {data, enable}:
        raise CheckError(f"{cell.name}: inputs {', '.join(sorted(inputs))} are not exactly {data} and {enable}")
    off = [level for level in (0, 1) if disabling({enable: level})]
    follows = [function({data: level}) for level in (0, 1)]
    if len(off) != 1 or follows[0] == follows[1]:
        raise CheckError(f"{cell.name}: {output.name} does not switch with {data} and release with {enable}")
    return TriState(cell.name, output.name, data, enable, off[0], follows[1] == 1)


# Netlist

def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subckt_span(lines, cell):
    """(first, last) line numbers of the cell's .subckt and its .ends."""
    first = next((number for number, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]), None)
    if first is None:
        raise CheckError(f"no subckt {cell} in the netlist")
    last = next((number for number in range(first + 1, len(lines))
                 if lines[number].strip().lower().startswith(".ends")), None)
    if last is None:
        raise CheckError(f"subckt {cell} has no .ends")
    return first, last


def devices(text, cell):
    """{line number: Device} of the MOS devices in the cell's subckt, nodes in upper case."""
    lines = logical_lines(text)
    first, last = subckt_span(lines, cell)
    found = {}
    for number in range(first + 1, last):
        words = lines[number].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() not in "XM":
            raise CheckError(f"{cell}: {words[0]} is not a MOS device; the three-state checks read only transistors")
        if len(words) < 6:
            raise CheckError(f"{cell}: device line too short: {lines[number]!r}")
        model = words[5].lower()
        kinds = [kind for kind in ("nmos", "pmos") if kind in model]
        if len(kinds) != 1:
            raise CheckError(f"{cell}: device {words[0]} has model {words[5]}, neither nmos nor pmos")
        drain, gate, source = (node.upper() for node in words[1:4])
        found[number] = Device(words[0].upper(), drain, gate, source, kinds[0])
    if not found:
        raise CheckError(f"{cell}: no devices in the subckt")
    return found


def _reach(start, parts, stops):
    """Nodes joined to start through the channels of parts, not passing through any node of stops."""
    seen, waiting = {start}, [start]
    while waiting:
        node = waiting.pop()
        if node in stops and node != start:
            continue
        for part in parts:
            if node in part.channel:
                other = part.source if node == part.drain else part.drain
                if other not in seen:
                    seen.add(other)
                    waiting.append(other)
    return seen


def settle(parts, levels, cell):
    """Switch-level node levels with the pins at levels: 0, 1, None where nothing drives the node,
    'x' where it is driven both ways."""
    fixed = {SUPPLY: 1, GROUND: 0, **{name.upper(): level for name, level in levels.items()}}
    nodes = {node for part in parts for node in (part.drain, part.gate, part.source)} - set(fixed)
    found = dict(fixed)
    # Each pass can settle one more stage of logic, so the count of nodes is enough.
    for _ in range(len(nodes) + 2):
        on = [part for part in parts if found.get(part.gate) == (1 if part.kind == "nmos" else 0)]
        settled = dict(fixed)
        for node in nodes:
            driven = {fixed[other] for other in _reach(node, on, fixed) if other in fixed}
            settled[node] = None if not driven else driven.pop() if len(driven) == 1 else "x"
        if settled == found:
            return found
        found = settled
    raise CheckError(f"{cell}: node levels do not settle at {levels}")


def stack(parts, tri, kind, rail):
    """Devices of one kind joined to the output through their channels, short of the rails and pins."""
    stops = {SUPPLY, GROUND, tri.data.upper(), tri.enable.upper()}
    own = [part for part in parts if part.kind == kind]
    nodes = _reach(tri.output.upper(), own, stops)
    inner = nodes - stops
    members = [part for part in own if part.drain in inner or part.source in inner]
    if rail not in nodes:
        name = "pull-down" if kind == "nmos" else "pull-up"
        raise CheckError(f"{tri.cell}: no {name} stack of {kind.upper()} devices from {tri.output} to {rail}")
    return members


def released_devices(text, tri):
    """{edge: (Device, node on the output's side of it)}: for each disable edge, the device in the stack that
    held the output which conducts while enabled and which the enable pin turns off. Its gate must follow
    the enable pin and never the data pin."""
    parts = list(devices(text, tri.cell).values())
    output = tri.output.upper()
    levels = {(data, enabled): settle(parts, tri.levels(data, enabled), tri.cell)
              for data in (0, 1) for enabled in (True, False)}
    found = {}
    for edge, (kind, rail, held) in EDGES.items():
        members = stack(parts, tri, kind, rail)
        data = tri.data_for(held)
        driven, released = levels[(data, True)].get(output), levels[(data, False)].get(output)
        if driven != held or released is not None:
            raise CheckError(f"{tri.cell}: with {tri.data}={data} the netlist gives {tri.output} {driven} enabled and "
                             f"{released} disabled, not {held} and floating")

        # On at both data levels while enabled, off at both while disabled
        on = 1 if kind == "nmos" else 0
        chosen = [part for part in members
                  if all(levels[(level, True)].get(part.gate) == on for level in (0, 1))
                  and all(levels[(level, False)].get(part.gate) == on ^ 1 for level in (0, 1))]
        if len(chosen) != 1:
            names = ", ".join(part.name for part in chosen) or "none"
            raise CheckError(f"{tri.cell}: {len(chosen)} devices in the {edge} stack ({names}) are switched off by "
                             f"{tri.enable} alone, one is needed")
        part = chosen[0]

        others = _reach(output, [member for member in members if member != part], {SUPPLY, GROUND})
        sides = [node for node in part.channel if node in others]
        if len(sides) != 1:
            raise CheckError(f"{tri.cell}: cannot tell which side of {part.name} faces {tri.output}")
        found[edge] = (part, sides[0])
    return found


def probed(text, tri, chosen):
    """The cell's netlist with a 0 V source between each chosen device and the output's side of it. The
    currents read positive while the device holds the output: into the NMOS, out of the PMOS."""
    lines = logical_lines(text)
    numbers = {part.name: number for number, part in devices(text, tri.cell).items()}
    _, last = subckt_span(lines, tri.cell)
    sources = []
    for part, side in chosen.values():
        words = lines[numbers[part.name]].split()
        node = f"probe_{part.name.lower()}"
        terminal = 1 if part.drain == side else 3
        side, words[terminal] = words[terminal], node
        lines[numbers[part.name]] = " ".join(words)
        if part.kind == "nmos":
            sources.append(f"vprobe_{part.name.lower()} {side} {node} 0")
        else:
            sources.append(f"vprobe_{part.name.lower()} {node} {side} 0")
    return "\n".join(lines[:last] + sources + lines[last:]) + "\n"
