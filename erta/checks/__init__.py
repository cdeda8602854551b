"""Checks of the written libraries by a second route: simulations and figures that signoff does not make."""

import math
import sys
import os
import re
import tomllib
from pathlib import Path

from ..build import Build, at
from ..characterise import grid
from ..characterise.deck import template
from ..characterise.planning import OPTIONS
from ..corners import CornerError, corner as find_corner
from ..kit import Kit, KitError
from ..liberty import LibertyError, parse_file
from ..liberty.model import table_grid, table_template
from ..liberty.when import group_for
from ..spice.pool import Pool
from ..units import UnitError, Units

CORNER = "slow_1p08V_125C"
# The checks run beside `make`, so they keep to two workers.
WORKERS = 2
ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "config" / "ci.toml"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

class CheckError(RuntimeError):
    """The check could not run: a missing file, group, tool or figure, or output it cannot read."""


class CheckMiss(CheckError):
    """The check ran and a figure is outside its limit."""


def sample_corners(path=SAMPLE):
    try:
        return list(tomllib.loads(Path(path).read_text())["corners"])
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: no corner list ({error})") from None


def kit():
    try:
        return Kit(pdk_root=os.environ.get("PDK_ROOT") or "/opt/pdk")
    except KitError as error:
        raise CheckError(str(error)) from None


def corner(name):
    try:
        return find_corner(name)
    except CornerError as error:
        raise CheckError(str(error)) from None


def pool(build, workers=WORKERS):
    used = kit()
    return Pool(Build(build).checks_run, workers, used.spiceinit, {"PDK_ROOT": str(used.pdk_root)})


def cell_file(build, corner_name, cell):
    return at(build, corner_name).cell_library(cell)


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: library not found")
    try:
        library = parse_file(path)
    except (LibertyError, OSError) as error:
        raise CheckError(f"{path}: cannot read: {error}") from None
    if library.kind != "library":
        raise CheckError(f"{path}: top group is {library.kind}, not library")
    return library


def read_cell(path, cell):
    """(library group, cell group) of a written per-cell library."""
    library = read_library(path)
    group = library.group("cell", cell)
    if group is None:
        raise CheckError(f"{path}: no cell {cell}")
    return library, group


def pin(cell, name):
    group = cell.group("pin", name)
    if group is None:
        raise CheckError(f"cell {cell.name} has no pin {name}")
    return group


def attribute(group, name):
    value = group.get(name)
    if value is None:
        raise CheckError(f"{group.kind} ({group.name}) has no {name}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise CheckError(f"{group.kind} ({group.name}) {name} is not a number: {value!r}") from None


def timing(pin_group, related, timing_type):
    found = [group for group in pin_group.groups("timing")
             if str(group.get("related_pin", "")).strip('"') == related
             and str(group.get("timing_type", "combinational")) == timing_type and group.get("when") is None]
    if len(found) != 1:
        raise CheckError(f"pin {pin_group.name} has {len(found)} {timing_type} groups from {related} without when, not one")
    return found[0]


def table(group, kind, library):
    """(index_1, index_2, rows) of one table of a group, on its own axes or else its template's."""
    index_1, index_2, rows = _table(group, kind, library)
    if not index_2:
        raise CheckError(f"{kind} has one axis, two are needed")
    return index_1, index_2, rows


def slew_table(group, kind, library):
    """(index_1, values) of one table over input slew alone."""
    index_1, index_2, rows = _table(group, kind, library)
    if index_2 or len(rows) != 1 or len(rows[0]) != len(index_1):
        raise CheckError(f"{kind} is not one row over index_1")
    return index_1, rows[0]


def _table(group, kind, library):
    found = group.groups(kind)
    if len(found) != 1:
        raise CheckError(f"{group.kind} of pin {group.get('related_pin', '')} has {len(found)} {kind} tables, not one")
    try:
        return table_grid(found[0], table_template(library, found[0]))
    except LibertyError as error:
        raise CheckError(f"{kind}: {error}") from None


def value_at(index_1, index_2, rows, x, y, where):
    """A table's value at (x, y), bilinear between its points as OpenSTA reads it. A point outside the
    table's own grid fails rather than extrapolate."""
    for axis, value, name in ((index_1, x, "index_1"), (index_2, y, "index_2")):
        if len(axis) < 2:
            raise CheckError(f"{where}: {name} has {len(axis)} value, two are needed")
        slack = 1e-9 * max(abs(axis[0]), abs(axis[-1]))
        if not axis[0] - slack <= value <= axis[-1] + slack:
            raise CheckError(f"{where}: {value:.6g} lies outside {name}, {axis[0]:.6g} to {axis[-1]:.6g}")
    try:
        return grid.bilinear(index_1, index_2, rows, x, y)
    except ValueError as error:
        raise CheckError(f"{where}: {error}") from None


def when_group(groups, levels, where):
    """The group whose when holds at levels, else None. A garbled when, or two that hold, fail."""
    try:
        return group_for(groups, levels)
    except LibertyError as error:
        raise CheckError(f"{where}: {error}") from None


def delay_tables(library, cell):
    """(where, index_1, index_2, rows) of every delay and transition table of the cell."""
    found = []
    for output in cell.groups("pin"):
        for number, group in enumerate(output.groups("timing")):
            for kind in DELAY_TABLES:
                for table_group in group.groups(kind):
                    where = f"cell {cell.name} pin {output.name} timing {number} {kind}"
                    try:
                        found.append((where, *table_grid(table_group, table_template(library, table_group))))
                    except LibertyError as error:
                        raise CheckError(f"{where}: {error}") from None
    return found


def end_loads(library, cell):
    """(first, largest) load of the cell's delay tables. Each table has its own load axis, but every one
    starts and ends where the characterisation's grid does, so tables that disagree fail."""
    ends = {}
    for where, _, loads, _ in delay_tables(library, cell):
        if not loads:
            raise CheckError(f"{where} has no load axis")
        ends.setdefault((loads[0], max(loads)), where)
    if not ends:
        raise CheckError(f"cell {cell.name} has no delay table to take its loads from")
    if len(ends) > 1:
        shown = "; ".join(f"{where} from {first:g} to {last:g}" for (first, last), where in ends.items())
        raise CheckError(f"cell {cell.name}: load axes end in different places ({shown})")
    return next(iter(ends))


def units(library):
    try:
        return Units.read(library)
    except UnitError as error:
        raise CheckError(str(error)) from None


def thresholds(library):
    """Threshold shares and the slew derate, as the characterisation reads them from the header."""
    found = {}
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        for edge in ("rise", "fall"):
            found[f"{key}_{edge}"] = attribute(library, f"{key}_{edge}") / 100
    return found, float(library.get("slew_derate_from_library", 1))


def netlist(build, corner_name, cell):
    path = at(build, corner_name).netlist(cell)
    if not path.is_file():
        raise CheckError(f"{path}: netlist not found")
    return path.read_text()


def device(text, name):
    """(nodes, model, parameters) of one device line of a subckt."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == name.upper():
            if len(words) < 6:
                raise CheckError(f"device {name}: line too short: {line!r}")
            return words[1:5], words[5], " ".join(words[6:])
    raise CheckError(f"no device {name} in the netlist")


def ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CheckError(f"no subckt {cell} in the netlist")
    return match.group(1).split()


def ratio(first, second):
    """The larger of first / second and its inverse; both must be positive and finite."""
    for value in (first, second):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CheckError(f"cannot compare {first!r} with {second!r}: both must be positive and finite")
    return max(first / second, second / first)


def share_off(value, reference):
    """(value - reference) / reference, for a positive, finite reference."""
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
        raise CheckError(f"cannot compare {value!r} with {reference!r}")
    return value / reference - 1


def report(lines, misses):
    """Print the figures, then each miss; returns the exit status of a command-line entry."""
    for line in lines:
        print(line)
    for miss in misses:
        print(f"MISS {miss}")
    return 1 if misses else 0


def deck(name, used_corner, used_kit, **values):
    """A check deck filled the way the characterisation fills its own, as a list of lines."""
    common = dict(corner=used_corner.name, models=used_kit.models, section=used_corner.section,
                  temperature=f"{used_corner.temperature:g}", options=OPTIONS, vdd=f"{used_corner.vdd:g}")
    return template(name).substitute(**common, **values).split("\n")


def outcome(measure, printed):
    """Exit status of a check's command line: 2 when it can't run, else that of report().
    printed(result) gives the lines and the misses."""
    try:
        result = measure()
        found, misses = printed(result)
    except CheckError as error:
        print(f"ERROR {error}", file=sys.stderr)
        return 2
    return report(found, misses)
