"""Arc planning: every sensitising side state of every input to every output."""

from dataclasses import dataclass

from .logic import Function, sdf_text, sensitising_states, vectors, when_text


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    output: str
    pin: str
    side: tuple
    sense: str
    timing_type: str = "combinational"
    edge: str = ""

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
        kind = "" if self.timing_type == "combinational" else f" {self.timing_type} {self.edge}"
        return f"{self.pin}->{self.output}{kind}" + (f" when {self.when}" if self.side else "")

    @property
    def measures(self):
        if self.timing_type == "combinational":
            return ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
        return (f"delay_{self.edge}", f"slew_{self.edge}")

    @property
    def group(self):
        return (self.output, self.pin, self.timing_type)


def plan(info):
    """The states of a cell in pin order: combinational arcs, then three-state enable and disable arcs."""
    states = []
    for output in info.outputs:
        source = info.pins[output]
        if not source.function:
            raise PlanError(f"{info.name}: output {output} has no function")
        function = Function(source.function)
        disabled = Function(source.three_state) if source.three_state else None
        used = set(function.pins) | set(disabled.pins if disabled else ())
        unknown = used - set(info.inputs)
        if unknown:
            raise PlanError(f"{info.name}: {output} names {', '.join(sorted(unknown))}, which are not inputs")

        for pin in info.inputs:
            for side, sense in sensitising_states(function, pin, info.inputs):
                # The output follows only while its driver is on, whatever the pin does.
                if disabled and any(disabled({**side, pin: level}) for level in (0, 1)):
                    continue
                states.append(State(output, pin, tuple(side.items()), sense))

        if disabled:
            for pin in info.inputs:
                others = [name for name in info.inputs if name != pin]
                for side in vectors(others):
                    off = [level for level in (0, 1) if disabled({**side, pin: level})]
                    if len(off) != 1:
                        continue
                    driven = function({**side, pin: 1 - off[0]})
                    rising_pin_enables = off[0] == 0
                    # Liberty: enable tables are 0/1 as Z leaves for the driven level; disable tables are
                    # rise for 0 to Z and fall for 1 to Z.
                    states.append(State(output, pin, tuple(side.items()),
                                        "positive_unate" if rising_pin_enables else "negative_unate",
                                        "three_state_enable", "rise" if driven else "fall"))
                    states.append(State(output, pin, tuple(side.items()),
                                        "negative_unate" if rising_pin_enables else "positive_unate",
                                        "three_state_disable", "fall" if driven else "rise"))
    if not states:
        raise PlanError(f"{info.name}: no input reaches an output")
    return states


def arcs(states):
    """{(output, pin, timing_type): [states]} in plan order."""
    grouped = {}
    for state in states:
        grouped.setdefault(state.group, []).append(state)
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
