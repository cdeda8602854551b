"""Fill the SPICE deck templates."""

from importlib import resources
from string import Template


def template(name):
    return Template(resources.files("erta.decks").joinpath(name).read_text())


def arc_deck(cell, corner, kit, netlist, ports, pin, output, side, options):
    """The arc testbench of one side state, with the netlist written into it."""
    nodes = {pin: "in", output: "out", "VDD": "vdd", "VSS": "vss"}
    sides = []
    for name, level in side.items():
        nodes[name] = f"side_{name.lower()}"
        sides.append(f"v{nodes[name]} {nodes[name]} 0 {corner.vdd if level else 0}")
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise ValueError(f"{cell}: ports {', '.join(unknown)} have no node in the arc testbench")
    text = template("arc.sp").substitute(
        cell=cell, corner=corner.name, pin=pin,
        side=", ".join(f"{name}={level}" for name, level in side.items()) or "no side inputs",
        models=kit.models, section=corner.section, temperature=f"{corner.temperature:g}", options=options,
        netlist=netlist.strip(), vdd=f"{corner.vdd:g}", sides="\n".join(sides),
        ports=" ".join(nodes[port] for port in ports))
    return text.split("\n")
