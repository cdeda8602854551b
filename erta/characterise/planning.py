"""Planning: the side states of every arc, and every bench a cell needs at one corner."""

from dataclasses import dataclass, field

from ..liberty.function import Function, vectors
from .deck import arc_deck, leakage_deck
from .logic import sdf_text, sensitising_states, when_text

OPTIONS = "reltol=1e-4"
KIND_OF = {"combinational": "combinational", "three_state_enable": "enable", "three_state_disable": "disable"}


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


def side_order(state):
    """Canonical order of side states: their levels as a binary number, first input most significant."""
    return tuple(level for _, level in state.side)


@dataclass(frozen=True)
class Group:
    """Side states of one arc, sense and edge that share one timing group. Members are in canonical order,
    so every library of the cell writes the same `when` and `sdf_cond`."""
    members: tuple

    def __post_init__(self):
        if not self.members:
            raise PlanError("a group needs a state")
        first = self.members[0]
        if any((state.group, state.sense, state.edge) != (first.group, first.sense, first.edge)
               for state in self.members):
            raise PlanError(f"{first.key}: a group holds states of one arc, sense and edge")
        object.__setattr__(self, "members", tuple(sorted(self.members, key=side_order)))

    @property
    def arc(self):
        return self.members[0].group

    @property
    def when(self):
        if len(self.members) == 1:
            return self.members[0].when
        return " | ".join(f"({state.when})" for state in self.members)

    @property
    def sdf_cond(self):
        if len(self.members) == 1:
            return self.members[0].sdf_cond
        return " || ".join(f"({state.sdf_cond})" for state in self.members)

    @property
    def key(self):
        first = self.members[0]
        kind = "" if first.timing_type == "combinational" else f" {first.timing_type} {first.edge}"
        return f"{first.pin}->{first.output}{kind}" + (f" when {self.when}" if first.side else "")


def singletons(states):
    return [Group((state,)) for state in states]


@dataclass(eq=False)
class Table:
    """One written timing group and its own grid. A side-state group's table is its slowest member's; an
    arc's default table (group None) holds the slowest of every group's slowest member at each point."""
    arc: tuple
    group: Group | None
    states: tuple
    slews: list
    loads: list
    # Side states each of states stands for, which weigh its energy in the default's mean
    weights: tuple = ()

    @property
    def label(self):
        output, pin, timing_type = self.arc
        if self.group is not None:
            return self.group.key
        return f"{pin}->{output} {timing_type}"

    @property
    def measures(self):
        return tuple(dict.fromkeys(measure for state in self.states for measure in state.measures))

    def having(self, measure):
        return tuple(state for state in self.states if measure in state.measures)

    def kept(self, leave_out):
        """The measures still written, less the edges left out."""
        return tuple(measure for measure in self.measures if (self.label, measure.split("_")[1]) not in leave_out)


def arcs(states):
    """{(output, pin, timing_type): [states]} in plan order."""
    grouped = {}
    for state in states:
        grouped.setdefault(state.group, []).append(state)
    return grouped


def default_sense(states):
    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


# The starting grid

def starting_loads(loads):
    """The shipped loads with the first interval cut at an eighth, a quarter and a half, where the tables of
    every cell bend (each cell of the full run of commit b653228 added these)."""
    first, second = loads[0], loads[1]
    added = [first + (second - first) / 2 ** power for power in (3, 2, 1)]
    return sorted(set(loads) | set(added))


# Benches of one cell

@dataclass(eq=False)
class Bench:
    """One deck and what it measures; results are keyed by point."""
    label: str
    deck: list
    kind: str
    rising: bool = False
    start_level: int = 0
    edge: str = ""
    when: str = ""
    results: dict = field(default_factory=dict)


@dataclass
class CellRun:
    info: object
    states: list
    benches: dict
    slews: list
    loads: list
    # Index of the shipped middle values in slews and loads
    middle_index: tuple = (0, 0)
    groups: list = field(default_factory=list)
    tables: list = field(default_factory=list)
    # {group key: its largest spread between members at the probe, as a share of the agreement bound}
    spreads: dict = field(default_factory=dict)
    # {group key: the member whose tables the group is written with}
    slowest: dict = field(default_factory=dict)
    # {(table label, edge)} not written, so neither refined nor judged
    leave_out: set = field(default_factory=set)
    quiet: dict = field(default_factory=dict)
    capacitance_benches: list = field(default_factory=list)
    leakage_bench: Bench | None = None
    leakage_vectors: list = field(default_factory=list)
    error: str = ""
    rounds: list = field(default_factory=list)
    worst_between: float = 0.0
    worst_between_at: str = ""
    simulated: int = 0
    cached: int = 0
    transients: int = 0
    time_points: int = 0
    output_capacitance: dict = field(default_factory=dict)
    # {pin: {"rise": [F at each of slews], "fall": [...]}}
    input_capacitance: dict = field(default_factory=dict)
    # An aged run's fresh run of the same cell, whose grid and steps it shares, and its age
    leader: object = None
    age: str = ""
    # The (NBTI, PBTI) shift pair of an aged run that trains the derate fit
    pair: object = None

    def all_benches(self):
        found = list(self.benches.values()) + [bench for benches in self.quiet.values() for bench in benches]
        found += self.capacitance_benches
        return found + ([self.leakage_bench] if self.leakage_bench else [])

    def bench(self, other):
        """This run's bench of the same label as another run's."""
        by_label = self.__dict__.get("_by_label")
        if by_label is None or len(by_label) != len(self.all_benches()):
            by_label = self.__dict__["_by_label"] = {bench.label: bench for bench in self.all_benches()}
        try:
            return by_label[other.label]
        except KeyError:
            raise PlanError(f"{self.info.name}: no bench {other.label}") from None

    @property
    def middle(self):
        return self.slews[self.middle_index[0]], self.loads[self.middle_index[1]]

    @property
    def probe(self):
        """The smallest, middle and largest slew and load of the starting grid."""
        slews = sorted({self.slews[0], self.middle[0], self.slews[-1]})
        loads = sorted({self.loads[0], self.middle[1], self.loads[-1]})
        return [(s, c) for s in slews for c in loads]

    @property
    def leakage_points(self):
        return [vector_key(levels) for levels in self.leakage_vectors]

    def summary(self):
        return {
            "cell": self.info.name, "states": [state.key for state in self.states],
            "slews_s": self.slews, "loads_f": self.loads,
            "probe": {"slews_s": sorted({s for s, _ in self.probe}), "loads_f": sorted({c for _, c in self.probe})},
            "groups": [{"when": group.when, "arc": group.key.split(" when ")[0],
                        "states": [state.key for state in group.members],
                        "slowest": self.slowest[group.key].key if group.key in self.slowest else None,
                        "spread_share_of_bound": self.spreads.get(group.key, 0.0)}
                       for group in self.groups if len(group.members) > 1],
            "tables": [{"table": table.label, "slews_s": table.slews, "loads_f": table.loads}
                       for table in self.tables],
            "left_out": [f"{label} {edge}" for label, edge in sorted(self.leave_out)],
            "rounds": self.rounds,
            "worst_between_share_of_bound": self.worst_between, "worst_between_at": self.worst_between_at,
            "points_simulated": self.simulated, "points_cached": self.cached, "transients": self.transients,
            "time_points": self.time_points,
            "output_capacitance_f": self.output_capacitance,
            "input_capacitance_f": {pin: {edge: spread_over_slews(figures, self.slews) for edge, figures in edges.items()}
                                    for pin, edges in self.input_capacitance.items()},
            "error": self.error,
        }


def spread_over_slews(figures, slews):
    """One pin's figure at each slew, and the least and greatest with the slew where each lies (the first
    slew of equal figures)."""
    if len(figures) != len(slews) or not figures:
        raise PlanError(f"{len(figures)} figures for {len(slews)} slews")
    least = min(range(len(figures)), key=lambda number: figures[number])
    greatest = max(range(len(figures)), key=lambda number: figures[number])
    return {"by_slew": list(figures), "least": figures[least], "least_at_slew_s": slews[least],
            "greatest": figures[greatest], "greatest_at_slew_s": slews[greatest]}


def vector_key(levels):
    return tuple(sorted(levels.items()))


def netlist_ports(text, cell):
    """The ports of a cell's .subckt line in a netlist, continuation lines included."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            if not ports:
                raise PlanError(f"{cell}: the .subckt line names no ports")
            if any("=" in port or port.lower() == "params:" for port in ports):
                raise PlanError(f"{cell}: the .subckt line carries parameters, which we do not read")
            return ports
    raise PlanError(f"{cell}: the netlist has no .subckt {cell}")


def netlist_texts(kit, cells, given=None):
    """{cell: netlist text}: the texts given, which must hold every cell, or else the kit's own subckts."""
    if given is None:
        return {cell: kit.subckt(cell) for cell in cells}
    missing = [cell for cell in cells if cell not in given]
    if missing:
        raise PlanError(f"no netlist given for {', '.join(missing)}")
    return {cell: given[cell] for cell in cells}


def plan_cell(info, corner, kit, netlist, units):
    """Every bench of one cell at one corner, on the netlist text given."""
    ports = netlist_ports(netlist, info.name)
    states = plan(info)
    benches = {}
    for state in states:
        kind = KIND_OF[state.timing_type]
        deck = arc_deck(info.name, corner, kit, netlist, ports, state.pin, state.output, state.levels, OPTIONS,
                        kind, state.edge)
        # Three-state benches move the pin from the level that disables (enable) or enables (disable).
        start = 0
        if kind != "combinational":
            disabled = Function(info.pins[state.output].three_state)
            off_level = next(level for level in (0, 1) if disabled({**state.levels, state.pin: level}))
            start = off_level if kind == "enable" else 1 - off_level
        benches[state] = Bench(state.key, deck, kind, state.sense == "positive_unate", start, state.edge)
    loads = starting_loads(info.loads)
    run = CellRun(info, states, benches, [value * units.time for value in info.slews],
                  [value * units.capacitance for value in loads],
                  middle_index=(len(info.slews) // 2, loads.index(info.loads[len(info.loads) // 2])))
    run.quiet = quiet_benches(info, corner, kit, netlist, ports)
    run.capacitance_benches = capacitance_benches(info, corner, kit, netlist, ports)
    run.leakage_vectors = list(vectors(info.inputs))
    run.leakage_bench = Bench("leakage", leakage_deck(info.name, corner, kit, netlist, ports, info.inputs, info.outputs,
                                                      OPTIONS), "leakage")
    return run


def quiet_benches(info, corner, kit, netlist, ports):
    """{pin: [Bench]}: each input in every side state that leaves its output still, one bench per edge."""
    found = {}
    for output in info.outputs:
        function = Function(info.pins[output].function)
        disabled = Function(info.pins[output].three_state) if info.pins[output].three_state else None
        for pin in info.inputs:
            others = [name for name in info.inputs if name != pin]
            for side in vectors(others):
                levels = [{**side, pin: level} for level in (0, 1)]
                if disabled and any(disabled(each) for each in levels):
                    continue
                if function(levels[0]) == function(levels[1]):
                    deck = arc_deck(info.name, corner, kit, netlist, ports, pin, output, side, OPTIONS, "quiet")
                    for level, edge in ((0, "rise"), (1, "fall")):
                        found.setdefault(pin, []).append(
                            Bench(f"{pin} quiet {edge} when {when_text(side)}", deck, "quiet", start_level=level,
                                  edge=edge, when=when_text(side)))
    return found


def capacitance_benches(info, corner, kit, netlist, ports):
    """Three-state outputs driven with the driver off, in every vector that disables them, from each rail."""
    found = []
    for output in info.outputs:
        if not info.pins[output].three_state:
            continue
        disabled = Function(info.pins[output].three_state)
        for side in vectors(info.inputs):
            if disabled(side):
                deck = arc_deck(info.name, corner, kit, netlist, ports, output, output, side, OPTIONS, "capacitance")
                for level in (0, 1):
                    found.append(Bench(f"{output} capacitance when {when_text(side)} from {level}", deck,
                                       "capacitance", start_level=level))
    return found
