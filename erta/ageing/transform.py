"""Aged netlist: a DC source of dV in series with the gate of every stressed transistor."""

from dataclasses import dataclass

from .netlist import NetlistError, read
from .parameters import assumptions, seconds

NODE_PREFIX = "aged_"
SOURCE_PREFIX = "Vaged_"


@dataclass(frozen=True)
class Shift:
    device: str
    kind: str
    stress: float
    dv: float


def shifts(cell_stress, parameters, age):
    """dV = S x dVth(t) of every device, with NBTI values for PMOS and PBTI values for NMOS."""
    time = seconds(age)
    return [Shift(device.name, device.kind, device.stress,
                  device.stress * parameters.mechanism(device.kind).shift(time)) for device in cell_stress.devices]


def shifts_at(cell_stress, parameters, nbti, pbti):
    """dV = S x the shift of the device's mechanism, for a pair of shifts (V) that need not be an age's, as the
    training pairs of the derate fit are. The mechanism of each device type is the parameters' own."""
    by_mechanism = {parameters.nbti.name: nbti, parameters.pbti.name: pbti}
    return [Shift(device.name, device.kind, device.stress,
                  device.stress * by_mechanism[parameters.mechanism(device.kind).name])
            for device in cell_stress.devices]


def transform(text, cell, found, header=()):
    """The cell's subckt with each shifted gate moved to a node of its own, the header lines first as
    comments. A PMOS gate node sits dV above the old gate net and an NMOS gate node dV below it."""
    subckt = read(text, cell)
    by_name = {shift.device: shift for shift in found}
    devices = {device.name: device for device in subckt.devices}
    missing = sorted(set(devices) - set(by_name))
    unknown = sorted(set(by_name) - set(devices))
    if missing or unknown:
        raise NetlistError(f"{cell}: shifts and devices differ: "
                           + "; ".join(part for part in (f"no shift for {', '.join(missing)}" if missing else "",
                                                         f"no device {', '.join(unknown)}" if unknown else "") if part))

    taken = subckt.nets | {device.lower() for device in devices}
    lines = list(subckt.lines)
    for device in subckt.devices:
        shift = by_name[device.name]
        if shift.kind != device.kind:
            raise NetlistError(f"{cell}: {device.name} is {device.kind.upper()}, but its shift was worked out for "
                               f"{shift.kind.upper()}")
        if not shift.dv >= 0:
            raise NetlistError(f"{cell}: {device.name} has a shift of {shift.dv} V; an aged device only gets weaker")
        if shift.dv == 0:
            continue
        node, source = NODE_PREFIX + device.name, SOURCE_PREFIX + device.name
        if {node.lower(), source.lower()} & taken:
            raise NetlistError(f"{cell}: the netlist already uses {node} or {source}")
        words = list(device.words)
        words[2] = node
        plus, minus = (node, device.gate) if device.kind == "pmos" else (device.gate, node)
        lines[device.line] = " ".join(words) + f"\n{source} {plus} {minus} dc {shift.dv:.6g}"
    return "".join(f"* {line}\n" if line else "*\n" for line in header) + "\n".join(lines).rstrip("\n") + "\n"


def header(cell_stress, parameters, age, found, pair=None):
    """Comment lines of an aged netlist: where it comes from, the assumptions, and each device's S and dV. pair:
    the (NBTI, PBTI) shifts in V of a training pair, which is no age."""
    if pair is None:
        lines = [f"{cell_stress.cell} aged to {age} at {cell_stress.corner}, written by erta age from the kit's "
                 "netlist.", *assumptions(parameters, age)]
    else:
        lines = [f"{cell_stress.cell} at the training pair {age} of the derate fit at {cell_stress.corner}, written by "
                 "erta age --training from the kit's netlist.", *assumptions(parameters),
                 f"Training pair {age}: dVth {pair[0] * 1e3:.4g} mV (NBTI), {pair[1] * 1e3:.4g} mV (PBTI), each "
                 "scaled by the device's stress probability. It is a point of the fit's design, not an age."]
    pins = ", ".join(f"{pin} {value:g}" for pin, value in cell_stress.probabilities.items())
    lines.append(f"Pin probabilities P(pin = 1): {pins}"
                 + (f", bus probability {cell_stress.bus:g}." if cell_stress.bus is not None else "."))
    width = max(len("device"), *(len(shift.device) for shift in found))
    lines.append("")
    lines.append(f"{'device':{width}}  type  S         dV (mV)")
    for shift in found:
        lines.append(f"{shift.device:{width}}  {shift.kind}  {shift.stress:<8.6g}  {shift.dv * 1e3:.6g}")
    return lines
