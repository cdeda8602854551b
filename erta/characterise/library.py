"""Liberty for one characterised cell at one corner, as a complete library."""

from ..liberty.model import Complex, Group, Simple, make_table
from .plan import arcs, default_sense, slowest

TABLES = (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
          ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall"))


def library_name(corner):
    return f"erta_{corner.name}"


def template_name(cell, slews, loads):
    return f"erta_{cell}_{len(slews)}x{len(loads)}"


def header(corner, kit_header, comment):
    library = Group("library", [library_name(corner)])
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


def cell_library(corner, kit_header, comment, info, states, tables, capacitance, slews, loads):
    """tables: {state: {measure: rows}} in library units; capacitance: {pin: (rise, fall)} in library units."""
    library = header(corner, kit_header, comment)
    template = library.add(Group("lu_table_template", [template_name(info.name, slews, loads)]))
    template.add(Simple("variable_1", "input_net_transition"))
    template.add(Simple("variable_2", "total_output_net_capacitance"))
    template.add(Complex("index_1", [", ".join(format(value, ".6g") for value in slews)], [True]))
    template.add(Complex("index_2", [", ".join(format(value, ".6g") for value in loads)], [True]))

    cell = library.add(Group("cell", [info.name]))
    cell.add(Simple("area", info.area))
    if info.footprint:
        cell.add(Simple("cell_footprint", info.footprint, True))
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pg = cell.add(Group("pg_pin", [name]))
        pg.add(Simple("voltage_name", name))
        pg.add(Simple("pg_type", kind))

    for name in info.inputs:
        pin = cell.add(Group("pin", [name]))
        pin.add(Simple("direction", "input"))
        pin.add(Simple("related_power_pin", "VDD", True))
        pin.add(Simple("related_ground_pin", "VSS", True))
        rise, fall = capacitance[name]
        pin.add(Simple("capacitance", (rise + fall) / 2))
        pin.add(Simple("rise_capacitance", rise))
        pin.add(Simple("fall_capacitance", fall))

    grouped = arcs(states)
    for name in info.outputs:
        source = info.pins[name]
        pin = cell.add(Group("pin", [name]))
        pin.add(Simple("direction", "output"))
        pin.add(Simple("function", source.function, True))
        pin.add(Simple("related_power_pin", "VDD", True))
        pin.add(Simple("related_ground_pin", "VSS", True))
        if source.max_capacitance is not None:
            pin.add(Simple("max_capacitance", source.max_capacitance))
        if source.min_capacitance is not None:
            pin.add(Simple("min_capacitance", source.min_capacitance))
        for related in info.inputs:
            group_states = grouped.get((name, related), [])
            if not group_states:
                continue
            # State-dependent groups first, then the default group with the slowest state at each point.
            # An arc with one side state gets the default group alone.
            if len(group_states) > 1:
                for state in group_states:
                    _timing(pin, template, related, state.sense, state.when, state.sdf_cond, tables[state])
            merged = {measure: slowest([tables[state][measure] for state in group_states]) for _, measure in TABLES}
            _timing(pin, template, related, default_sense(group_states), None, None, merged)
    return library


def _timing(pin, template, related, sense, when, sdf_cond, table):
    timing = pin.add(Group("timing", []))
    timing.add(Simple("related_pin", related, True))
    timing.add(Simple("timing_sense", sense))
    timing.add(Simple("timing_type", "combinational"))
    if when:
        timing.add(Simple("when", when, True))
        timing.add(Simple("sdf_cond", sdf_cond, True))
    index_1 = [float(value) for value in template.complex("index_1")[0][0].split(",")]
    index_2 = [float(value) for value in template.complex("index_2")[0][0].split(",")]
    for kind, measure in TABLES:
        timing.add(make_table(kind, template.name, index_1, index_2, table[measure]))
