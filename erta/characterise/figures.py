"""Figures: one cell's tables and values in SI units, taken from a finished run for the library writer."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import grid
from .logic import when_text
from .planning import arcs, default_sense, vector_key


LEFT_OUT = Path(__file__).resolve().parent.parent.parent / "config" / "left_out.toml"
EDGES = ("rise", "fall")


class FiguresError(RuntimeError):
    pass


def pending_key(cell, label, edge):
    """The signoff/pending key of a table left out: arc:CELL/PIN-OUTPUT/TIMING_TYPE/EDGE."""
    return f"arc:{cell}/{label.replace('->', '-').replace(' ', '/')}/{edge}"


def left_out(path=LEFT_OUT):
    """{cell: {(table label, edge)}} of the tables left out of every written library of the cell."""
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        entries = tomllib.loads(path.read_text()).get("table", [])
    except tomllib.TOMLDecodeError as error:
        raise FiguresError(f"{path}: {error}") from None
    found = {}
    for number, entry in enumerate(entries, 1):
        words = [entry.get(name) for name in ("cell", "table", "edge")]
        if not all(isinstance(word, str) and word for word in words) or words[2] not in EDGES:
            raise FiguresError(f"{path}: table {number} needs a cell, a table and an edge (rise or fall)")
        found.setdefault(words[0], set()).add(tuple(words[1:]))
    return found


@dataclass
class Timing:
    """One timing group on its own grid; when is None for an arc's default group. Tables are rows over
    slews by loads: timing and, for a combinational arc, energy."""
    output: str
    pin: str
    timing_type: str
    sense: str
    when: str | None
    sdf_cond: str | None
    slews: list
    loads: list
    tables: dict


@dataclass
class Figures:
    """Times in s, capacitances in F, energies in J and leakage in W."""
    timing: list
    # The starting slews, over which the quiet-input energies run
    slews: list
    # {pin: (rise, fall)}
    capacitance: dict
    output_capacitance: dict
    # {pin: [(when, {"rise": [J at each slew], "fall": [...]})]}
    quiet: dict
    # [(when, W)] in vector order
    leakage: list
    # The largest spread inside each timing group of several side states, as a share of the agreement bound
    spreads: list = field(default_factory=list)


def energy_measures(state):
    return ("energy_rise", "energy_fall") if state.timing_type == "combinational" else ()


def cell_figures(run, vdd):
    leakage = [(when_text(levels), run.leakage_bench.results[vector_key(levels)]["leakage"])
               for levels in run.leakage_vectors]
    spreads = [run.spreads.get(group.key, 0.0) for group in run.groups if len(group.members) > 1]
    return Figures(timing_groups(run), list(run.slews), input_capacitance(run, vdd), dict(run.output_capacitance),
                   quiet_energies(run), leakage, spreads)


def timing_groups(run):
    """A Timing for each written table, less the edges of run.leave_out. Timing takes the slowest of the
    table's states at each point. Energy is the mean over the side states, each group's slowest member
    standing for its members."""
    labels = {table.label for table in run.tables}
    unknown = sorted(f"{label} {edge}" for label, edge in run.leave_out if label not in labels)
    if unknown:
        raise FiguresError(f"{run.info.name}: no table {', '.join(unknown)} to leave out")
    found = []
    senses = {arc: default_sense(states) for arc, states in arcs(run.states).items()}
    for table in run.tables:
        output, pin, timing_type = table.arc
        tables = {}
        for measure in table.kept(run.leave_out):
            states = table.having(measure)
            tables[measure] = [[max(run.benches[state].results[(s, c)][measure] for state in states)
                                for c in table.loads] for s in table.slews]
        weights = table.weights or (1,) * len(table.states)
        for measure in energy_measures(table.states[0]):
            tables[measure] = [[sum(weight * run.benches[state].results[(s, c)][measure]
                                    for state, weight in zip(table.states, weights)) / sum(weights)
                                for c in table.loads] for s in table.slews]
        group = table.group
        found.append(Timing(output, pin, timing_type, group.members[0].sense if group else senses[table.arc],
                            group.when if group else None, group.sdf_cond if group else None,
                            list(table.slews), list(table.loads), tables))
    return found


TIME_TABLES = {"delay_rise": "cell_rise", "slew_rise": "rise_transition", "delay_fall": "cell_fall",
               "slew_fall": "fall_transition"}


def centre_values(run):
    """{(output, pin, timing_type, sense, when, table, table number, i, j): seconds} of every written time table at
    the centre of each grid cell (i, j), the slowest of its states as the table's own points are."""
    found = {}
    senses = {arc: default_sense(states) for arc, states in arcs(run.states).items()}
    for number, table in enumerate(run.tables):
        output, pin, timing_type = table.arc
        group = table.group
        sense = group.members[0].sense if group else senses[table.arc]
        when = group.when if group else ""
        for measure in table.kept(run.leave_out):
            states = table.having(measure)
            for s, c, i, j in grid.centres(table.slews, table.loads):
                value = max(run.benches[state].results[(s, c)][measure] for state in states)
                found[(output, pin, timing_type, sense, when, TIME_TABLES[measure], number, i, j)] = value
    return found


def capacitance_over_slews(run, vdd):
    """{pin: {"rise": [F at each starting slew], "fall": [...]}}: the charge drawn while the input ramps over
    the swing, the mean over every bench that moves the pin. A bench of a side state counts the mean of its
    charge at the middle load and at the first load, and a quiet one its charge at the first load."""
    # At the middle load a receiver's output moves only after its input has ramped, so the charge is what the
    # driving stage sees up to its 50% delay. At the first load the output swings within the ramp and the
    # Miller charge comes too, as it does in the last part of a driven net's 20% to 80% time. One
    # capacitance per edge has to serve both, so we take their mean.
    found = {}
    for pin in run.info.inputs:
        benches = [(run.benches[state], (run.middle[1], run.loads[0])) for state in run.states if state.pin == pin]
        benches += [(bench, (run.loads[0],)) for bench in run.quiet.get(pin, [])]
        rows = {edge: [] for edge in EDGES}
        for slew in run.slews:
            for edge, row in rows.items():
                key = f"charge_{edge}"
                charges = []
                for bench, loads in benches:
                    results = [bench.results[(slew, load)] for load in loads]
                    if all(key in result for result in results):
                        charges.append(sum(result[key] for result in results) / len(results))
                if not charges:
                    raise FiguresError(f"{run.info.name}: input {pin} has no bench that moves it both ways")
                row.append(sum(charges) / len(charges) / vdd)
        found[pin] = rows
    return found


def input_capacitance(run, vdd):
    """{pin: (rise, fall)} at the middle slew."""
    middle = run.middle_index[0]
    return {pin: (rows["rise"][middle], rows["fall"][middle]) for pin, rows in capacitance_over_slews(run, vdd).items()}


def quiet_energies(run):
    """One entry for each state that leaves every output still, because the energy differs a great deal
    between them (a mux's unselected input). Each edge comes from its own bench."""
    found = {}
    for pin, benches in run.quiet.items():
        states = {}
        for bench in benches:
            states.setdefault(bench.when, {})[bench.edge] = [
                bench.results[(s, run.loads[0])][f"energy_{bench.edge}"] for s in run.slews]
        found[pin] = list(states.items())
    return found
