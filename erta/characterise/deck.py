"""Fill the SPICE deck templates."""

from importlib import resources
from string import Template

from .job import PULL_OHMS


def template(name):
    return Template(resources.files("erta.decks").joinpath(name).read_text())


def _common(cell, corner, kit, netlist, options):
    return dict(cell=cell, corner=corner.name, models=kit.models, section=corner.section,
                temperature=f"{corner.temperature:g}", options=options, netlist=netlist.strip(), vdd=f"{corner.vdd:g}")


def arc_deck(cell, corner, kit, netlist, ports, pin, output, side, options, kind="combinational", edge=""):
    """The testbench of one side state, with the netlist written into it.

    kind combinational or quiet: pin switches, output loaded by cload.
    enable: output starts at the rail opposite its edge. disable: output pulled to the other rail, and a held
    copy of the cell whose output a source holds there.
    capacitance: the source drives the output pin itself, with the driver off.
    """
    nodes = {"VDD": "vdd", "VSS": "vss"}
    if kind == "capacitance":
        nodes[output] = "in"
    else:
        nodes[pin] = "in"
        nodes[output] = "out"
    sides = []
    for name, level in side.items():
        nodes[name] = f"side_{name.lower()}"
        sides.append(f"v{nodes[name]} {nodes[name]} 0 {corner.vdd if level else 0}")
    for port in ports:
        if port not in nodes:
            # Outputs that this bench does not watch
            nodes[port] = f"open_{port.lower()}"
    load, extra = "cload out 0 1f", ""
    if kind == "capacitance":
        load = ""
    elif kind == "enable":
        extra = f".ic v(out)={0 if edge == 'rise' else corner.vdd:g}"
    elif kind == "disable":
        # The pull is switched on as the enable pin crosses its threshold (set per point), so the
        # output cannot move before the delay starts.
        rail = corner.vdd if edge == "rise" else 0
        # Held copy for the transition. Its enable pin follows the ramp through a controlled source, so that
        # the ramp's own charge, which gives the pin's capacitance, is the first copy's alone.
        held = {port: f"held_{node}" if node.startswith("open_") else node for port, node in nodes.items()}
        held[pin], held[output] = "in_held", "held"
        extra = ("vpullon pullon 0 pwl(0 0 1 0)\n"
                 f"bpull out 0 i=v(pullon)*(v(out)-{rail:g})/{PULL_OHMS:g}\n"
                 "ehold in_held 0 in 0 1\n"
                 f"xheld {' '.join(held[port] for port in ports)} {cell}\n"
                 f"vhold held 0 {rail:g}\n"
                 "bturnoff turnoff 0 v=abs(i(vhold))")
    text = template("arc.sp").substitute(
        **_common(cell, corner, kit, netlist, options), pin=pin,
        side=", ".join(f"{name}={level}" for name, level in side.items()) or "no side inputs",
        sides="\n".join(sides), ports=" ".join(nodes[port] for port in ports), load=load, extra=extra)
    return text.split("\n")


def leakage_deck(cell, corner, kit, netlist, ports, inputs, outputs, options):
    """All inputs on DC sources named v<pin>, which the leakage job sets by alter."""
    nodes = {"VDD": "vdd", "VSS": "vss"}
    for name in inputs:
        nodes[name] = f"pin_{name.lower()}"
    for number, name in enumerate(outputs):
        nodes[name] = "out" if number == 0 else f"out_{name.lower()}"
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise ValueError(f"{cell}: ports {', '.join(unknown)} have no node in the leakage testbench")
    sources = [f"v{nodes[name]} {nodes[name]} 0 0" for name in inputs]
    holds = []
    text = template("leakage.sp").substitute(
        **_common(cell, corner, kit, netlist, options), sources="\n".join(sources),
        ports=" ".join(nodes[port] for port in ports), holds="\n".join(holds))
    return text.split("\n")
