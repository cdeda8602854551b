"""A cell's subckt as the ageing flow reads it: its ports and its sg13_lv transistors."""

from dataclasses import dataclass

from .parameters import AgeingError

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class NetlistError(AgeingError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    words: tuple
    line: int


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    # Each logical line as written, continuations included
    lines: tuple

    @property
    def nets(self):
        """Every net name, in lower case as ngspice knows it."""
        found = {port.lower() for port in self.ports}
        for device in self.devices:
            found |= {device.drain.lower(), device.gate.lower(), device.source.lower(), device.bulk.lower()}
        return found


def logical_lines(text):
    """[(number, line with its + continuations joined, line as written)]"""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or _quiet(lines[-1][1]):
                raise NetlistError(f"line {number}: a continuation follows no element")
            first, joined, written = lines[-1]
            lines[-1] = (first, joined + " " + line[1:].strip(), written + "\n" + line.rstrip())
        else:
            lines.append((number, line.rstrip(), line.rstrip()))
    return lines


def _quiet(line):
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def read(text, cell):
    """The one subckt of the text, which must be the named cell. Anything but comments outside it, or
    anything but sg13_lv transistors inside it, is refused."""
    lines = logical_lines(text)
    start = end = None
    for index, (number, line, _) in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if start is not None:
                raise NetlistError(f"{cell}: line {number}: a second .subckt; we read one cell at a time")
            start = index
        elif keyword == ".ends":
            if start is None or end is not None:
                raise NetlistError(f"{cell}: line {number}: .ends without its .subckt")
            end = index
        elif not _quiet(line) and (start is None or end is not None):
            raise NetlistError(f"{cell}: line {number}: {line.strip()!r} outside the subckt")
    if start is None:
        raise NetlistError(f"{cell}: the netlist has no .subckt")
    if end is None:
        raise NetlistError(f"{cell}: .subckt on line {lines[start][0]} has no .ends")

    header = lines[start][1].split()
    if len(header) < 3 or header[1] != cell:
        raise NetlistError(f"{cell}: line {lines[start][0]}: the subckt is {' '.join(header[1:2]) or 'unnamed'}, "
                           f"not {cell}, or it has no ports")
    ports = tuple(header[2:])
    if any("=" in port or port.lower() == "params:" for port in ports):
        raise NetlistError(f"{cell}: the .subckt line carries parameters, which we do not read")

    devices, names = [], set()
    for index in range(start + 1, end):
        number, line, _ = lines[index]
        if _quiet(line):
            continue
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"{cell}: line {number}: {words[0]} is not a transistor instance; "
                               "only sg13_lv_nmos and sg13_lv_pmos are aged")
        if len(words) < 6 or words[5] not in MODELS:
            raise NetlistError(f"{cell}: line {number}: {line.strip()!r} is not X<name> d g s b sg13_lv_nmos or "
                               "sg13_lv_pmos with parameters")
        if any("=" not in word for word in words[6:]) or any("=" in word for word in words[1:5]):
            raise NetlistError(f"{cell}: line {number}: {line.strip()!r} has a node or a parameter out of place")
        if words[0].lower() in names:
            raise NetlistError(f"{cell}: line {number}: {words[0]} appears twice")
        names.add(words[0].lower())
        devices.append(Device(words[0], MODELS[words[5]], *words[1:5], tuple(words), index))
    if not devices:
        raise NetlistError(f"{cell}: the subckt holds no transistor")
    return Subckt(cell, ports, tuple(devices), tuple(written for _, _, written in lines))
