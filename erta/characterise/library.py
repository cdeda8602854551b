"""Liberty for one characterised cell at one corner, as a complete library."""

from .. import build
from ..liberty.model import Complex, Group, LibertyError, Simple, make_table
from .groups import AGREE
from .job import PULL_OHMS
from .measure import RELEASE_SHARE

TABLES = (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
          ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall"))
POWER = (("rise_power", "energy_rise"), ("fall_power", "energy_fall"))

EDGE_WORDS = {"rise": "rising", "fall": "falling"}
# Input edge of each output edge by timing sense
SENSE_EDGES = {"positive_unate": {"rise": "rising", "fall": "falling"},
               "negative_unate": {"rise": "falling", "fall": "rising"},
               "non_unate": {"rise": "rising or falling", "fall": "rising or falling"}}


def template_name(cell, slews, loads, kind="delay"):
    return f"erta_{cell}_{kind}_{len(slews)}x{len(loads)}" if loads else f"erta_{cell}_{kind}_{len(slews)}"


def header(corner, kit_header, comment, age=None):
    library = Group("library", [build.library_name(corner.name, age)])
    library.add(Simple("comment", comment, True))
    for name, value in kit_header.attributes.items():
        quoted = name.endswith("_unit") and name != "capacitive_load_unit"
        library.add(Simple(name, str(value).strip('"'), quoted))
    unit = kit_header.capacitive_load_unit
    library.add(Complex("capacitive_load_unit", [unit[0], str(unit[1]).strip('"')]))
    library.add(Complex("voltage_map", ["VDD", corner.vdd]))
    library.add(Complex("voltage_map", ["VSS", 0]))
    conditions = library.add(Group("operating_conditions", [corner.name]))
    conditions.add(Simple("process", kit_header.attributes["nom_process"]))
    conditions.add(Simple("temperature", corner.temperature))
    conditions.add(Simple("voltage", corner.vdd))
    library.add(Simple("default_operating_conditions", corner.name))
    return library


def _numbers(values):
    return [", ".join(format(value, ".6g") for value in values)]


def _template(library, kind, name, variables, axes):
    template = library.add(Group(kind, [name]))
    for number, variable in enumerate(variables, 1):
        template.add(Simple(f"variable_{number}", variable))
    for number, axis in enumerate(axes, 1):
        template.add(Complex(f"index_{number}", _numbers(axis), [True]))
    return template


def _scaled(rows, unit):
    return [[value / unit for value in row] for row in rows]


def cell_comment(cell, corner, three_state, spreads=(), age=None, notes=()):
    comment = (f"ERTA characterisation of {cell} at {corner.name} ({corner.section}, {corner.vdd:g} V, "
               f"{corner.temperature:g} C) with ngspice on the kit's plain netlist")
    if age:
        # A Liberty string cannot hold a double quote, and the notes quote the paper's title
        shown = " ".join(notes).replace('"', "'")
        comment += (f", on the aged netlist {age} (BTI threshold shifts in series with the gates, erta age), on the grid "
                    f"and at the time steps of the fresh library. {shown}")
    else:
        comment += ". Fresh, no ageing."
    if spreads:
        comment += (f" {len(spreads)} timing groups hold side states that agree within {AGREE.pct:g}% or "
                    f"{AGREE.seconds * 1e12:g} ps at the probe, written with the tables of their slowest member "
                    f"(largest spread {max(spreads):.2f} of that bound). The cell's summary lists them.")
    if three_state:
        comment += (f" Three-state disable delay runs from the enable pin at its threshold, where a "
                    f"{PULL_OHMS / 1e3:g} kohm pull to the other rail is switched on, until the output has moved "
                    f"{RELEASE_SHARE:.0%} of VDD from where it was then. The disable transition is the time the "
                    "current that the cell drives into its output, held at the other rail by a source, takes to fall "
                    "between the slew thresholds as shares of its value before the edge, so it does not depend on "
                    "the load.")
    if corner.extrapolated:
        comment += " The device models are extrapolated past the kit's highest corner temperature."
    return comment


def left_out_notes(cell, entries):
    """A sentence for each (table label, edge) of config/left_out.toml, checked against the written cell group.
    OpenSTA gives no warning for an edge with no table, so the header is where a user learns of it."""
    notes = []
    for label, edge in sorted(entries):
        head, _, rest = label.partition(" ")
        pin, _, output = head.partition("->")
        words = rest.split()
        timing_type = words[0] if words and words[0] != "when" else "combinational"
        through = f"{output} {EDGE_WORDS[edge]}"

        # A default group still written for the other edge gives the input edge from its sense
        if "when" not in words:
            for group in _timing_groups(cell, pin, output, timing_type):
                if group.group(f"cell_{edge}") is not None:
                    raise LibertyError(f"cell {cell.name}: config/left_out.toml leaves out {label} {edge}, "
                                       f"but the library holds its cell_{edge} table")
                sense = str(group.get("timing_sense", "")).strip('"')
                if sense in SENSE_EDGES:
                    through = f"{pin} {SENSE_EDGES[sense][edge]} to {through}"

        notes.append(f"{cell.name} has no {label} {edge} table ({through}), which config/left_out.toml leaves out, "
                     f"so OpenSTA times no path through that edge and gives no warning.")
    return notes


def _timing_groups(cell, pin, output, timing_type):
    output_pin = cell.group("pin", output)
    if output_pin is None:
        return []
    return [group for group in output_pin.groups("timing")
            if str(group.get("related_pin", "")).strip('"') == pin and group.get("when") is None
            and str(group.get("timing_type", "combinational")) == timing_type]


def library_notes(library, leaving):
    """The left-out sentences of every cell of a library; leaving is {cell: {(table label, edge)}}."""
    return [note for cell in library.groups("cell") for note in left_out_notes(cell, leaving.get(cell.name, ()))]


def cell_library(corner, kit_header, info, figures, units, left_out=(), age=None, notes=()):
    """One cell's Figures as a complete library in the units given. left_out: the (table label, edge) of
    config/left_out.toml that figures go without, named in the header comment. age and notes: an aged
    netlist's age and the opening notes of its file."""
    three_state = any(info.pins[name].three_state for name in info.outputs)
    comment = cell_comment(info.name, corner, three_state, figures.spreads, age, notes)
    library = header(corner, kit_header, comment, age)

    # Every timing group carries its own grid; a template a shape, with the first such group's axes
    grids = {}
    for timing in figures.timing:
        slews = [value / units.time for value in timing.slews]
        loads = [value / units.capacitance for value in timing.loads]
        grids[id(timing)] = (slews, loads)
    delay, power = {}, {}
    for timing in figures.timing:
        slews, loads = grids[id(timing)]
        shape = (len(slews), len(loads))
        if shape not in delay:
            delay[shape] = _template(library, "lu_table_template", template_name(info.name, slews, loads),
                                     ("input_net_transition", "total_output_net_capacitance"), (slews, loads))
    for timing in figures.timing:
        slews, loads = grids[id(timing)]
        shape = (len(slews), len(loads))
        if timing.timing_type == "combinational" and shape not in power:
            power[shape] = _template(library, "power_lut_template", template_name(info.name, slews, loads, "power"),
                                     ("input_transition_time", "total_output_net_capacitance"), (slews, loads))
    passive = None
    starting = [value / units.time for value in figures.slews]
    if figures.quiet:
        passive = _template(library, "power_lut_template", template_name(info.name, starting, [], "passive"),
                            ("input_transition_time",), (starting,))

    cell = library.add(Group("cell", [info.name]))
    cell.add(Simple("area", info.area))
    if info.footprint:
        cell.add(Simple("cell_footprint", info.footprint, True))

    # Leakage in every input state
    leakage = figures.leakage
    cell.add(Simple("cell_leakage_power", sum(watts for _, watts in leakage) / len(leakage) / units.leakage_power))
    for when, watts in leakage:
        group = cell.add(Group("leakage_power", []))
        group.add(Simple("value", watts / units.leakage_power))
        group.add(Simple("when", when, True))

    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pg = cell.add(Group("pg_pin", [name]))
        pg.add(Simple("voltage_name", name))
        pg.add(Simple("pg_type", kind))

    for name in info.inputs:
        pin = cell.add(Group("pin", [name]))
        pin.add(Simple("direction", "input"))
        pin.add(Simple("related_power_pin", "VDD", True))
        pin.add(Simple("related_ground_pin", "VSS", True))
        _capacitance(pin, figures.capacitance[name], units)
        for when, energies in figures.quiet.get(name, []):
            group = pin.add(Group("internal_power", []))
            group.add(Simple("when", when, True))
            for kind, measure in POWER:
                edge = measure.removeprefix("energy_")
                group.add(make_table(kind, passive.name, starting, None,
                                     [[value / units.energy for value in energies[edge]]]))

    for name in info.outputs:
        source = info.pins[name]
        pin = cell.add(Group("pin", [name]))
        pin.add(Simple("direction", "output"))
        pin.add(Simple("function", source.function, True))
        if source.three_state:
            pin.add(Simple("three_state", source.three_state, True))
        pin.add(Simple("related_power_pin", "VDD", True))
        pin.add(Simple("related_ground_pin", "VSS", True))
        if name in figures.output_capacitance:
            _capacitance(pin, figures.output_capacitance[name], units)
        if source.max_capacitance is not None:
            pin.add(Simple("max_capacitance", source.max_capacitance))
        if source.min_capacitance is not None:
            pin.add(Simple("min_capacitance", source.min_capacitance))

        # Timing groups of side-state groups first, then each arc's default with the slowest at each point
        own = [timing for timing in figures.timing if timing.output == name]
        for timing in own:
            slews, loads = grids[id(timing)]
            _timing(pin, delay[(len(slews), len(loads))], timing, slews, loads, units)

        # Internal energy of each side-state group, then the arc's mean over its groups with no when. The
        # groups can differ by a factor of two (sg13g2_xnor2_1 B to Y), so a mean alone would fit none of them.
        for timing in own:
            if timing.timing_type != "combinational":
                continue
            slews, loads = grids[id(timing)]
            _internal_power(pin, power[(len(slews), len(loads))], timing, slews, loads, units)

    notes = left_out_notes(cell, left_out)
    if notes:
        library.set("comment", " ".join([comment, *notes]), True)
    return library


def _internal_power(pin, template, timing, slews, loads, units):
    group = pin.add(Group("internal_power", []))
    group.add(Simple("related_pin", timing.pin, True))
    if timing.when:
        group.add(Simple("when", timing.when, True))
    for kind, measure in POWER:
        group.add(make_table(kind, template.name, slews, loads, _scaled(timing.tables[measure], units.energy)))


def _capacitance(pin, figure, units):
    rise, fall = figure
    pin.add(Simple("capacitance", (rise + fall) / 2 / units.capacitance))
    pin.add(Simple("rise_capacitance", rise / units.capacitance))
    pin.add(Simple("fall_capacitance", fall / units.capacitance))


def _timing(pin, template, timing, slews, loads, units):
    group = pin.add(Group("timing", []))
    group.add(Simple("related_pin", timing.pin, True))
    group.add(Simple("timing_sense", timing.sense))
    group.add(Simple("timing_type", timing.timing_type))
    if timing.when:
        group.add(Simple("when", timing.when, True))
        group.add(Simple("sdf_cond", timing.sdf_cond, True))
    for kind, measure in TABLES:
        if measure in timing.tables:
            group.add(make_table(kind, template.name, slews, loads, _scaled(timing.tables[measure], units.time)))
