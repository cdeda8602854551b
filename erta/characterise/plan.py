"""Arc planning: every sensitising side state of every input to every output."""

from dataclasses import dataclass

from .logic import Function, sdf_text, sensitising_states, when_text


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    output: str
    pin: str
    side: tuple
    sense: str

    @property
    def levels(self):
        return dict(self.side)

    @property
    def when(self):
        return when_text(self.levels)

    @property
    def sdf_cond(self):
        return sdf_text(self.levels)

    @property
    def key(self):
        return f"{self.pin}->{self.output}" + (f" when {self.when}" if self.side else "")


def plan(info):
    """The states of a cell, grouped by (output, related pin) in pin order."""
    states = []
    for output in info.outputs:
        text = info.pins[output].function
        if not text:
            raise PlanError(f"{info.name}: output {output} has no function")
        function = Function(text)
        unknown = set(function.pins) - set(info.inputs)
        if unknown:
            raise PlanError(f"{info.name}: function of {output} names {', '.join(sorted(unknown))}, which are not inputs")
        for pin in info.inputs:
            for side, sense in sensitising_states(function, pin, info.inputs):
                states.append(State(output, pin, tuple(side.items()), sense))
    if not states:
        raise PlanError(f"{info.name}: no input reaches an output")
    return states


def arcs(states):
    """{(output, pin): [states]} in plan order."""
    grouped = {}
    for state in states:
        grouped.setdefault((state.output, state.pin), []).append(state)
    return grouped


def default_sense(states):
    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def slowest(tables):
    """Point by point the greatest of several equal-shaped tables (lists of rows)."""
    if not tables:
        raise PlanError("no tables to take the slowest of")
    shape = (len(tables[0]), len(tables[0][0]))
    if any((len(table), len(table[0])) != shape for table in tables):
        raise PlanError("tables of unequal shape")
    return [[max(table[i][j] for table in tables) for j in range(shape[1])] for i in range(shape[0])]
