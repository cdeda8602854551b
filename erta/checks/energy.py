"""Internal energy of each output edge against its load: with the load's C V^2 taken out, it hardly moves."""

import argparse
import math
import sys
from dataclasses import dataclass, field

from ..liberty import LibertyError
from ..liberty.model import table_grid
from ..liberty.when import condition
from . import CheckError, CheckMiss, attribute, outcome, read_library, units
# Largest |dE/dC| / VDD^2 of a slew row, from its first load to its last. Over the CI sample the steepest
# row is below 0.01, and a load's C V^2 booked on the wrong edge gives 1.
LIMIT = 0.1
EDGES = ("rise_power", "fall_power")
LOAD = "total_output_net_capacitance"
SHOWN = 5


@dataclass
class Slope:
    library: str
    cell: str
    pin: str
    related: str
    when: str
    kind: str
    value: float
    slew: float
    low: float
    high: float
    units: tuple = ("", "")

    @property
    def place(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.pin} from {self.related}{when} {self.kind}"

    @property
    def line(self):
        time_name, load_name = self.units
        return (f"{self.place}: {self.value:+.4g} at slew {self.slew:g} {time_name}, "
                f"load {self.low:g} to {self.high:g} {load_name}")


@dataclass
class Library:
    path: str
    vdd: float
    slopes: list = field(default_factory=list)
    one_axis: int = 0


@dataclass
class Energy:
    libraries: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    @property
    def slopes(self):
        return [slope for library in self.libraries for slope in library.slopes]

    @property
    def worst(self):
        return steepest_of(self.slopes)


def steepest_of(slopes):
    """The slope of largest magnitude; the first of equals."""
    worst = None
    for slope in slopes:
        if worst is None or abs(slope.value) > abs(worst.value):
            worst = slope
    return worst


def steepest(slews, loads, rows):
    """(dE/dC, slew, first load, last load) of the slew row whose energy moves most over the loads, in table units."""
    if len(loads) < 2:
        raise CheckError("a table over load needs two loads at least")
    for low, high in zip(loads, loads[1:]):
        if not high > low:
            raise CheckError(f"load index is not increasing at {low:g}, {high:g}")
    worst = None
    for slew, row in zip(slews, rows, strict=True):
        value = (row[-1] - row[0]) / (loads[-1] - loads[0])
        if worst is None or abs(value) > abs(worst[0]):
            worst = (value, slew, loads[0], loads[-1])
    return worst


def supply(library, volts):
    """VDD in volts, from nom_voltage or else the operating conditions; volts is the voltage unit."""
    if library.get("nom_voltage") is not None:
        value = attribute(library, "nom_voltage")
    else:
        default = str(library.get("default_operating_conditions", "")).strip('"')
        conditions = [group for group in library.groups("operating_conditions") if not default or group.name == default]
        if len(conditions) != 1:
            raise CheckError("library has no nom_voltage and no single operating_conditions to take VDD from")
        value = attribute(conditions[0], "voltage")
    if not (math.isfinite(value) and value > 0):
        raise CheckError(f"library VDD {value!r} is not a positive voltage")
    return value * volts


def unit_names(library):
    """Time and load units as the library spells them, for the printed slews and loads."""
    time_name = str(library.get("time_unit", "")).strip('"').removeprefix("1")
    scale, name = library.complex("capacitive_load_unit")[0]
    name = str(name).strip('"')
    return time_name, name if float(scale) == 1 else f"times {float(scale):g} {name}"


def load_axis(table_group, templates):
    """1 or 2: which index of a two-axis table is the load, by its template's variables."""
    template = templates.get(table_group.name)
    if template is None:
        raise CheckError(f"{table_group.kind} ({table_group.name}): no power_lut_template of that name")
    variables = [str(template.get(f"variable_{number}", "")).strip('"') for number in (1, 2)]
    if variables.count(LOAD) != 1:
        raise CheckError(f"power_lut_template ({template.name}) has variables {variables}, not one {LOAD}")
    return variables.index(LOAD) + 1


def library_slopes(path):
    library = read_library(path)
    try:
        volts = units(library).voltage
        vdd = supply(library, volts)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None
    # Energy unit is the capacitance unit times the voltage unit squared, so dE/dC comes out in volts squared.
    scale = volts ** 2 / vdd ** 2
    templates = {group.name: group for group in library.groups("power_lut_template")}
    found = Library(str(path), vdd)
    names = unit_names(library)

    for cell in library.groups("cell"):
        for pin_group in cell.groups("pin"):
            for group in pin_group.groups("internal_power"):
                related = str(group.get("related_pin", "")).strip('"')
                when = str(group.get("when", "")).strip('"')
                try:
                    condition(group)
                except LibertyError as error:
                    raise CheckError(f"{path}: {cell.name} {pin_group.name} from {related}: {error}") from None
                for kind in EDGES:
                    for table_group in group.groups(kind):
                        where = f"{path}: {cell.name} {pin_group.name} from {related} {kind}"
                        # Axes of the table's own where it gives them, else of its template
                        template = templates.get(table_group.name)
                        try:
                            first, second, rows = table_grid(table_group, template)
                        except LibertyError as error:
                            raise CheckError(f"{where}: {error}") from None
                        if table_group.complex("index_3") or (template is not None and template.complex("index_3")):
                            raise CheckError(f"{where}: three axes, which we do not read")
                        if not second:
                            found.one_axis += 1
                            continue
                        try:
                            if load_axis(table_group, templates) == 1:
                                first, second = second, first
                                rows = [list(column) for column in zip(*rows)]
                            value, slew, low, high = steepest(first, second, rows)
                        except CheckError as error:
                            raise CheckError(f"{where}: {error}") from None
                        found.slopes.append(Slope(str(path), cell.name, pin_group.name, related, when, kind,
                                                  value * scale, slew, low, high, names))
    if not found.slopes:
        raise CheckError(f"{path}: no internal_power table over slew and load")
    return found


def judge(libraries, limit=LIMIT):
    return [f"energy slope over {limit:g}: {slope.line} in {slope.library}"
            for library in libraries for slope in library.slopes if abs(slope.value) > limit]


def measure(paths):
    if not paths:
        raise CheckError("no library given")
    result = Energy([library_slopes(path) for path in paths])
    result.misses = judge(result.libraries)
    return result


def check(paths):
    result = measure(paths)
    if result.misses:
        raise CheckMiss("; ".join(result.misses))
    return result


def lines(result):
    found = []
    for library in result.libraries:
        found.append(f"{library.path}: VDD {library.vdd:g} V, {len(library.slopes)} tables over slew and load judged, "
                     f"{library.one_axis} with one axis not judged")
        found.append("  (dE/dC)/VDD^2 of the steepest slew row of each table, from its first load to its last")
        found += [f"  {slope.line}" for slope in library.slopes]
    ranked = sorted(result.slopes, key=lambda slope: -abs(slope.value))[:SHOWN]
    found.append(f"Steepest of {len(result.slopes)} tables (limit {LIMIT:g} in magnitude):")
    found += [f"  {slope.line} in {slope.library}" for slope in ranked]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.checks.energy", description=__doc__)
    parser.add_argument("--library", action="extend", nargs="+", required=True, help="Liberty files, merged or per cell")
    arguments = parser.parse_args(argv)
    return outcome(lambda: measure(arguments.library), lambda result: (lines(result), result.misses))


if __name__ == "__main__":
    sys.exit(main())
