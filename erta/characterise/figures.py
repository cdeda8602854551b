"""Figures: one cell's tables and values in SI units, taken from a finished run for the library writer."""

from dataclasses import dataclass

from .logic import when_text
from .planning import vector_key


class FiguresError(RuntimeError):
    pass


@dataclass
class Figures:
    """Times in s, capacitances in F, energies in J and leakage in W. Tables are rows over slews by loads."""
    states: list
    slews: list
    loads: list
    # {state: {measure: rows}}, timing and, for combinational states, energy
    tables: dict
    # {pin: (rise, fall)}
    capacitance: dict
    output_capacitance: dict
    # {pin: [(when, {"rise": [J at each slew], "fall": [...]})]}
    quiet: dict
    # [(when, W)] in vector order
    leakage: list


def energy_measures(state):
    return ("energy_rise", "energy_fall") if state.timing_type == "combinational" else ()


def cell_figures(run, vdd):
    tables = {state: {measure: [[run.benches[state].results[(s, c)][measure] for c in run.loads] for s in run.slews]
                      for measure in state.measures + energy_measures(state)} for state in run.states}
    leakage = [(when_text(levels), run.leakage_bench.results[vector_key(levels)]["leakage"])
               for levels in run.leakage_vectors]
    return Figures(list(run.states), list(run.slews), list(run.loads), tables, input_capacitance(run, vdd),
                   dict(run.output_capacitance), quiet_energies(run), leakage)


def input_capacitance(run, vdd):
    """Charge over swing at the middle of the grid, averaged over every bench that moves the pin."""
    point = run.middle
    found = {}
    for pin in run.info.inputs:
        results = [run.benches[state].results[point] for state in run.states if state.pin == pin]
        results += [bench.results[(point[0], run.loads[0])] for bench in run.quiet.get(pin, [])]
        rise = [result["charge_rise"] for result in results if "charge_rise" in result]
        fall = [result["charge_fall"] for result in results if "charge_fall" in result]
        if not rise or not fall:
            raise FiguresError(f"{run.info.name}: input {pin} has no bench that moves it both ways")
        found[pin] = (sum(rise) / len(rise) / vdd, sum(fall) / len(fall) / vdd)
    return found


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
