"""Derates aged over fresh at every grid point of a cell's fresh and aged libraries. A time ratio is formed where
fresh is at least 10 ps (TIME_FLOOR_PS), an energy or leakage ratio where fresh and aged share a sign and |fresh| is at
least 1% (ENERGY_FLOOR) of the largest |fresh| of its table. Every other entry is marked."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from ..build import DEFAULT, at, place_name
from ..corners import corner as find_corner
from ..liberty import LibertyError, parse_file
from ..liberty.model import table_grid, table_template
from ..units import TIME, UnitError, Units
from .parameters import PARAMETERS, AgeingError, assumptions, load, seconds

# Marking rule
TIME_FLOOR_PS = 10
ENERGY_FLOOR = 0.01
RULE = (f"a time ratio is formed where fresh is at least {TIME_FLOOR_PS} ps, an energy or leakage ratio where fresh "
        f"and aged share a sign and |fresh| is at least {ENERGY_FLOOR:.0%} of the largest |fresh| of its table; "
        "other entries are marked")

# The order in which ties between equal derates are broken, then index_1, then index_2
TIME_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power", "power")
LEAKAGE_TABLES = ("leakage_power", "cell_leakage_power")
KINDS = {"timing": TIME_TABLES, "power": POWER_TABLES, "leakage": LEAKAGE_TABLES}

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# A marked entry's reason: fresh under its floor, or fresh and aged not of one sign
FLOOR, SIGN = "floor", "sign"
MARKS = ("", FLOOR, SIGN)

COLUMNS = ("kind", "pin", "related_pin", "timing_type", "timing_sense", "when", "table", "index_1", "index_2",
           "fresh", "aged", "difference", "derate", "mark")
TITLE = "Derates aged over fresh, written by erta derate."
KEYS = ("cell", "corner", "age", "fresh", "aged", "time_unit", "capacitive_load_unit", "leakage_power_unit", "models",
        "rule")


class DerateError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    """One grid point of one table, or one leakage value, in library units."""
    kind: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    table: str
    index_1: float | None
    index_2: float | None
    fresh: float
    aged: float
    derate: float | None
    mark: str

    @property
    def difference(self):
        return self.aged - self.fresh

    @property
    def group(self):
        """The timing group, internal_power group or leakage value the entry belongs to."""
        return self.kind, self.pin, self.related_pin, self.timing_type, self.timing_sense, self.when

    @property
    def point(self):
        return self.index_1, self.index_2


@dataclass(frozen=True)
class CellDerates:
    cell: str
    corner: str
    age: str
    fresh: str
    aged: str
    time_unit: str
    capacitive_load_unit: str
    leakage_power_unit: str
    models: str
    assumptions: tuple
    entries: tuple

    @property
    def picoseconds(self):
        """Picoseconds in one time unit of the libraries."""
        return time_factor(self.time_unit)


def time_factor(time_unit):
    # Every time unit Liberty allows is a whole number of picoseconds, so the 10 ps floor is met exactly.
    seconds_per_unit = TIME.get(str(time_unit).strip().lower())
    if seconds_per_unit is None:
        raise DerateError(f"time_unit {time_unit!r} is not a unit we read")
    return round(seconds_per_unit / 1e-12)


# Marking rule

def time_ratio(fresh, aged, picoseconds):
    """(derate, mark) of one time value pair."""
    if fresh * picoseconds >= TIME_FLOOR_PS:
        return aged / fresh, ""
    return None, FLOOR


def energy_ratio(fresh, aged, largest):
    """(derate, mark) of one energy or leakage value pair; largest is the largest |fresh| of its table."""
    if not (fresh > 0 < aged or fresh < 0 > aged):
        return None, SIGN
    if abs(fresh) < ENERGY_FLOOR * largest:
        return None, FLOOR
    return aged / fresh, ""


# Reading one side

def _text(group, name, default=""):
    value = group.get(name)
    return default if value is None else str(value).strip().strip('"')


def read_side(path, cell):
    """(library, cell group, units) of one per-cell library."""
    path = Path(path)
    if not path.is_file():
        raise DerateError(f"{path}: library not found")
    try:
        library = parse_file(path)
    except LibertyError as error:
        raise DerateError(f"{path}: cannot read: {error}") from None
    if library.kind != "library":
        raise DerateError(f"{path}: top group is {library.kind}, not library")
    found = [group for group in library.groups("cell") if group.name == cell]
    if len(found) != 1:
        raise DerateError(f"{path}: {len(found)} cell groups named {cell}, one is needed")
    for kind in ("bus", "bundle"):
        if found[0].groups(kind):
            raise DerateError(f"{path}: cell {cell} has {kind} groups, which derates do not read")
    try:
        units = Units.read(library)
    except UnitError as error:
        raise DerateError(f"{path}: {error}") from None
    return library, found[0], units


def _unique(path, items):
    found = {}
    for key, label, group in items:
        if key in found:
            raise DerateError(f"{path}: {label} is given twice")
        found[key] = (label, group)
    return found


def _timing_groups(path, cell):
    items = []
    for pin in cell.groups("pin"):
        for group in pin.groups("timing"):
            key = (pin.name, _text(group, "related_pin"), _text(group, "timing_type", "combinational"),
                   _text(group, "timing_sense"), _text(group, "when"))
            items.append((key, "timing group " + _label(key), group))
    return _unique(path, items)


def _power_groups(path, cell):
    items = []
    for pin in cell.groups("pin"):
        for group in pin.groups("internal_power"):
            key = (pin.name, _text(group, "related_pin"), _text(group, "when"))
            items.append((key, "internal_power group " + _label(key, ("pin", "related_pin", "when")), group))
    return _unique(path, items)


def _leakage(path, cell):
    items = []
    for group in cell.groups("leakage_power"):
        key = ("leakage_power", _text(group, "when"))
        items.append((key, f"leakage_power when {key[1] or '-'}", group))
    found = _unique(path, items)
    values = {}
    for key, (label, group) in found.items():
        values[key] = (label, _number(path, group, "value", label))
    if cell.get("cell_leakage_power") is not None:
        values[("cell_leakage_power", "")] = ("cell_leakage_power",
                                              _number(path, cell, "cell_leakage_power", "cell_leakage_power"))
    return values


def _number(path, group, name, label):
    value = group.get(name)
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DerateError(f"{path}: {label} {name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise DerateError(f"{path}: {label} {name} is {value!r}, not a finite number")
    return number


def _label(key, names=("pin", "related_pin", "timing_type", "timing_sense", "when")):
    return "(" + ", ".join(f"{name} {value or '-'}" for name, value in zip(names, key)) + ")"


def _paired(fresh_path, fresh, aged_path, aged):
    """[(key, label, fresh item, aged item)] of two {key: (label, item)}, in the fresh file's order."""
    for key, (label, _) in fresh.items():
        if key not in aged:
            raise DerateError(f"{aged_path}: no {label}, which {fresh_path} has")
    for key, (label, _) in aged.items():
        if key not in fresh:
            raise DerateError(f"{fresh_path}: no {label}, which {aged_path} has")
    return [(key, label, item, aged[key][1]) for key, (label, item) in fresh.items()]


def _tables(path, group, label, kinds):
    found = {}
    for table in group.groups():
        if table.kind not in kinds:
            raise DerateError(f"{path}: {label} holds a {table.kind} group, which derates do not read")
        if table.kind in found:
            raise DerateError(f"{path}: {label} has two {table.kind} tables")
        found[table.kind] = table
    return found


def _grid(path, library, table, label):
    where = f"{path}: {label} {table.kind}"
    template = table_template(library, table)
    if table.complex("index_3") or (template is not None and template.complex("index_3")):
        raise DerateError(f"{where} has three axes, derates read one or two")
    if template is not None:
        variables = (_text(template, "variable_1"), _text(template, "variable_2"))
        if variables[0] not in SLEW_VARIABLES or variables[1] not in ("", *LOAD_VARIABLES):
            raise DerateError(f"{where}: template {template.name} has variables {variables}, "
                              "derates read input slew, then load")
    try:
        index_1, index_2, rows = table_grid(table, template)
    except LibertyError as error:
        raise DerateError(f"{where}: {error}") from None
    for name, axis in (("index_1", index_1), ("index_2", index_2)):
        if any(second <= first for first, second in zip(axis, axis[1:])):
            raise DerateError(f"{where}: {name} does not rise throughout")
    if index_2:
        points = [(first, second, rows[row][column]) for row, first in enumerate(index_1)
                  for column, second in enumerate(index_2)]
    else:
        points = [(first, None, value) for first, value in zip(index_1, rows[0])]
    return index_1, index_2, points


def _table_pairs(fresh_path, fresh_library, fresh_group, aged_path, aged_library, aged_group, label, kinds):
    """[(kind, [(index_1, index_2, fresh, aged)])] of a paired group, in the order of kinds."""
    fresh_tables = _tables(fresh_path, fresh_group, label, kinds)
    aged_tables = _tables(aged_path, aged_group, label, kinds)
    for kind in kinds:
        for path, has, other, lacks in ((aged_path, aged_tables, fresh_path, fresh_tables),
                                        (fresh_path, fresh_tables, aged_path, aged_tables)):
            if kind in lacks and kind not in has:
                raise DerateError(f"{path}: {label} has no {kind}, which {other} has")
    pairs = []
    for kind in kinds:
        if kind not in fresh_tables:
            continue
        fresh_1, fresh_2, fresh_points = _grid(fresh_path, fresh_library, fresh_tables[kind], label)
        aged_1, aged_2, aged_points = _grid(aged_path, aged_library, aged_tables[kind], label)
        for name, first, second in (("index_1", fresh_1, aged_1), ("index_2", fresh_2, aged_2)):
            if first != second:
                raise DerateError(f"{aged_path}: {label} {kind} {name} {second} differs from {first} "
                                  f"in {fresh_path}")
        pairs.append((kind, [(x, y, fresh, aged) for (x, y, fresh), (_, _, aged) in zip(fresh_points, aged_points)]))
    return pairs


def pair(fresh_path, aged_path, cell):
    """Entries of one cell's fresh and aged libraries. Every group, table and grid must match."""
    return _pair(fresh_path, aged_path, cell)[1]


def _pair(fresh_path, aged_path, cell):
    fresh_library, fresh_cell, units = read_side(fresh_path, cell)
    aged_library, aged_cell, aged_units = read_side(aged_path, cell)
    if units != aged_units:
        raise DerateError(f"{aged_path}: units {_unit_text(aged_library)} differ from {_unit_text(fresh_library)} "
                          f"in {fresh_path}")
    picoseconds = time_factor(_unit_text(fresh_library)[0])
    entries = []

    # Timing
    for key, label, fresh, aged in _paired(fresh_path, _timing_groups(fresh_path, fresh_cell),
                                           aged_path, _timing_groups(aged_path, aged_cell)):
        fresh_condition, aged_condition = _text(fresh, "sdf_cond"), _text(aged, "sdf_cond")
        if fresh_condition != aged_condition:
            raise DerateError(f"{aged_path}: {label} has sdf_cond {aged_condition!r}, {fresh_path} "
                              f"{fresh_condition!r}")
        for table, points in _table_pairs(fresh_path, fresh_library, fresh, aged_path, aged_library, aged, label,
                                          TIME_TABLES):
            for x, y, fresh_value, aged_value in points:
                entries.append(Entry("timing", *key, table, x, y, fresh_value, aged_value,
                                     *time_ratio(fresh_value, aged_value, picoseconds)))

    # Internal power
    for (pin, related, when), label, fresh, aged in _paired(fresh_path, _power_groups(fresh_path, fresh_cell),
                                                            aged_path, _power_groups(aged_path, aged_cell)):
        for table, points in _table_pairs(fresh_path, fresh_library, fresh, aged_path, aged_library, aged, label,
                                          POWER_TABLES):
            largest = max(abs(point[2]) for point in points)
            for x, y, fresh_value, aged_value in points:
                entries.append(Entry("power", pin, related, "", "", when, table, x, y, fresh_value, aged_value,
                                     *energy_ratio(fresh_value, aged_value, largest)))

    # Leakage, each value a table of its own
    for (table, when), label, fresh_value, aged_value in _paired(fresh_path, _leakage(fresh_path, fresh_cell),
                                                                 aged_path, _leakage(aged_path, aged_cell)):
        entries.append(Entry("leakage", "", "", "", "", when, table, None, None, fresh_value, aged_value,
                             *energy_ratio(fresh_value, aged_value, abs(fresh_value))))
    return fresh_library, entries


@dataclass(frozen=True)
class Site:
    """One table or leakage value of a library as derates read it, with the Liberty group that holds it: the table
    group, a leakage_power group (its value) or the cell (its cell_leakage_power). points are (index_1, index_2,
    value) in row order, index_2 None on a one-axis table and both None on a leakage value."""
    group: tuple
    table: str
    owner: object
    index_1: tuple
    index_2: tuple
    points: tuple

    @property
    def kind(self):
        return self.group[0]


def sites(path, cell):
    """(library, units text, [Site]) of one per-cell library, every table and leakage value that derates read, in
    the order of a derate file."""
    library, cell_group, _ = read_side(path, cell)
    found = []
    for key, (label, group) in _timing_groups(path, cell_group).items():
        tables = _tables(path, group, label, TIME_TABLES)
        for kind in (kind for kind in TIME_TABLES if kind in tables):
            index_1, index_2, points = _grid(path, library, tables[kind], label)
            found.append(Site(("timing", *key), kind, tables[kind], tuple(index_1), tuple(index_2), tuple(points)))
    for (pin, related, when), (label, group) in _power_groups(path, cell_group).items():
        tables = _tables(path, group, label, POWER_TABLES)
        for kind in (kind for kind in POWER_TABLES if kind in tables):
            index_1, index_2, points = _grid(path, library, tables[kind], label)
            found.append(Site(("power", pin, related, "", "", when), kind, tables[kind], tuple(index_1),
                              tuple(index_2), tuple(points)))
    values = _leakage(path, cell_group)
    for group in cell_group.groups("leakage_power"):
        when = _text(group, "when")
        found.append(Site(("leakage", "", "", "", "", when), "leakage_power", group, (), (),
                          ((None, None, values[("leakage_power", when)][1]),)))
    if ("cell_leakage_power", "") in values:
        found.append(Site(("leakage", "", "", "", "", ""), "cell_leakage_power", cell_group, (), (),
                          ((None, None, values[("cell_leakage_power", "")][1]),)))
    return library, _unit_text(library), found


def _unit_text(library):
    scale_unit = library.complex("capacitive_load_unit")[0]
    return (_text(library, "time_unit"), " ".join(str(value).strip('"') for value in scale_unit),
            _text(library, "leakage_power_unit"))


def models_note(corner):
    note = f"the kit's models at {corner.temperature:g} C"
    if corner.extrapolated:
        note += ", extrapolated past the kit's highest corner temperature"
    return note


def cell_derates(corner, age, cell, fresh_path, aged_path, parameters, block=None):
    """CellDerates of one cell; corner is a Corner of the corner table, parameters as load() gives them. block:
    the assumptions block, by default that of age."""
    if block is None:
        try:
            block = assumptions(parameters, age)
        except AgeingError as error:
            raise DerateError(str(error)) from None
    library, entries = _pair(fresh_path, aged_path, cell)
    return CellDerates(cell, corner.name, age, str(fresh_path), str(aged_path), *_unit_text(library),
                       models_note(corner), tuple(block), tuple(entries))


def place_assumptions(parameters, label, build, corner_name):
    """The assumptions block of an aged place: an age, or a training place named in the corner's training design
    file, whose line gives its shift pair in place of an age."""
    # The fit imports this module, so the training design is read late
    from .training import TrainingError, design_file, read

    try:
        seconds(label)
        return assumptions(parameters, label)
    except AgeingError:
        pass
    path = design_file(build, corner_name)
    try:
        training = read(path)
    except TrainingError as error:
        raise DerateError(f"{label!r} is not an age such as 10y or 1e8s, nor a training place, because {error}") \
            from None
    places = dict(training.places)
    if training.corner != corner_name:
        raise DerateError(f"{path}: corner {training.corner!r}, not {corner_name!r}")
    if label not in places:
        raise DerateError(f"{label!r} is not an age such as 10y or 1e8s, nor a training place of {path} "
                          f"({', '.join(places)})")
    pair = places[label]
    return assumptions(parameters) + [
        f"Training pair {label}: dVth {pair.nbti * 1e3:.4g} mV (NBTI), {pair.pbti * 1e3:.4g} mV (PBTI), each scaled "
        "by the device's stress probability. It is a point of the fit's design, not an age."]


# CSV

def _number_text(value):
    return "" if value is None else repr(float(value))


def write_csv(derates, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    values = {"cell": derates.cell, "corner": derates.corner, "age": derates.age, "fresh": derates.fresh,
              "aged": derates.aged, "time_unit": derates.time_unit,
              "capacitive_load_unit": derates.capacitive_load_unit,
              "leakage_power_unit": derates.leakage_power_unit, "models": derates.models, "rule": RULE}
    lines = [f"# {TITLE}"] + [f"# {key}: {values[key]}" for key in KEYS] + [f"# {line}" for line in derates.assumptions]
    with path.open("w", newline="") as file:
        file.write("\n".join(lines) + "\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(COLUMNS)
        for entry in derates.entries:
            writer.writerow([entry.kind, entry.pin, entry.related_pin, entry.timing_type, entry.timing_sense,
                             entry.when, entry.table, _number_text(entry.index_1), _number_text(entry.index_2),
                             _number_text(entry.fresh), _number_text(entry.aged), _number_text(entry.difference),
                             _number_text(entry.derate), entry.mark])
    return path


def number_field(text, where, name, required=True, error=DerateError):
    """A finite number of a CSV field, None for an empty field that is not required; error is raised otherwise."""
    if text == "":
        if required:
            raise error(f"{where}: {name} is empty")
        return None
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {name} {text!r} is not a finite number")
    return value


_float = number_field


def entry_fields(field, where, error=DerateError):
    """(kind, table, index_1, index_2) of a row that names one entry as derate and fit files do, checked against
    what its kind has."""
    kind, table = field["kind"], field["table"]
    if kind not in KINDS:
        raise error(f"{where}: unknown kind {kind!r}, one of {', '.join(KINDS)} expected")
    if table not in KINDS[kind]:
        raise error(f"{where}: {kind} table {table!r}, one of {', '.join(KINDS[kind])} expected")
    index_1 = number_field(field["index_1"], where, "index_1", kind != "leakage", error)
    index_2 = number_field(field["index_2"], where, "index_2", kind == "timing", error)
    if kind != "timing" and (field["timing_type"] or field["timing_sense"]):
        raise error(f"{where}: a {kind} row has no timing_type or timing_sense")
    if kind == "leakage" and (field["pin"] or field["related_pin"] or index_1 is not None or index_2 is not None):
        raise error(f"{where}: a leakage row has no pin, related_pin or index")
    if kind == "timing" and not (field["pin"] and field["related_pin"]):
        raise error(f"{where}: a timing row needs its pin and related_pin")
    return kind, table, index_1, index_2


def _header(path, lines):
    """({key: value}, assumptions lines, number of the header row) of a derate file's comment block."""
    comments = []
    for line in lines:
        if not line.startswith("#"):
            break
        comments.append(line[1:].removeprefix(" "))
    if not comments or comments[0] != TITLE:
        raise DerateError(f"{path}:1: not a derate file, the first line must read '# {TITLE}'")
    values = {}
    for number, key in enumerate(KEYS, start=2):
        line = comments[number - 1] if number - 1 < len(comments) else None
        if line is None or not line.startswith(f"{key}: "):
            raise DerateError(f"{path}:{number}: '# {key}: ...' expected")
        values[key] = line[len(key) + 2:]
    if values["rule"] != RULE:
        raise DerateError(f"{path}:{len(KEYS) + 1}: rule {values['rule']!r} is not the rule of this module")
    block = tuple(comments[len(KEYS) + 1:])
    if not block or not block[0].startswith("Ageing assumptions"):
        raise DerateError(f"{path}:{len(KEYS) + 2}: the ageing assumptions block is missing")
    return values, block, len(comments) + 1


def file_lines(path, what, error=DerateError):
    """The lines of a CSV file of ours; a missing or unreadable file raises error."""
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path}: cannot read: {failure}") from None


def header_row(rows, columns, where, error=DerateError):
    """Check that the first CSV row names columns in order, saying which are missing or unknown."""
    header = tuple(rows[0]) if rows else ()
    if header == tuple(columns):
        return
    if not rows:
        raise error(f"{where}: no header row")
    missing = [name for name in columns if name not in header]
    unknown = [name for name in header if name not in columns]
    detail = "; ".join(part for part in (f"missing {', '.join(missing)}" if missing else "",
                                         f"unknown {', '.join(unknown)}" if unknown else "") if part)
    raise error(f"{where}: header row must be {','.join(columns)}" + (f" ({detail})" if detail else " in this order"))


def read_csv(path):
    """CellDerates of a derate file, read strictly: every row must carry what the rule gives for its values."""
    path = Path(path)
    lines = file_lines(path, "derate file")
    values, block, header_line = _header(path, lines)
    picoseconds = time_factor(values["time_unit"])

    rows = list(csv.reader(lines[header_line - 1:]))
    header_row(rows, COLUMNS, f"{path}:{header_line}")

    # Rows
    read, seen = [], set()
    for number, row in enumerate(rows[1:], start=header_line + 1):
        where = f"{path}:{number}"
        if len(row) != len(COLUMNS):
            raise DerateError(f"{where}: {len(row)} fields, {len(COLUMNS)} expected")
        field = dict(zip(COLUMNS, row))
        kind, table, index_1, index_2 = entry_fields(field, where)
        fresh = _float(field["fresh"], where, "fresh")
        aged = _float(field["aged"], where, "aged")
        difference = _float(field["difference"], where, "difference")
        derate = _float(field["derate"], where, "derate", False)
        mark = field["mark"]
        if mark not in MARKS:
            raise DerateError(f"{where}: mark {mark!r}, empty or one of {FLOOR}, {SIGN} expected")
        if mark and derate is not None:
            raise DerateError(f"{where}: a derate is given on a row marked {mark}")
        if not mark and derate is None:
            raise DerateError(f"{where}: an unmarked row has no derate")
        if difference != aged - fresh:
            raise DerateError(f"{where}: difference {difference!r} is not aged - fresh ({aged - fresh!r})")
        entry = Entry(kind, field["pin"], field["related_pin"], field["timing_type"], field["timing_sense"],
                      field["when"], table, index_1, index_2, fresh, aged, derate, mark)
        identity = (entry.group, table, entry.point)
        if identity in seen:
            raise DerateError(f"{where}: the same entry is given twice")
        seen.add(identity)
        read.append((where, entry))
    if not read:
        raise DerateError(f"{path}: no derate rows")

    # Each row must carry what the rule gives
    largest = {}
    for _, entry in read:
        key = (entry.group, entry.table)
        largest[key] = max(largest.get(key, 0.0), abs(entry.fresh))
    for where, entry in read:
        if entry.kind == "timing":
            expected = time_ratio(entry.fresh, entry.aged, picoseconds)
        else:
            expected = energy_ratio(entry.fresh, entry.aged, largest[(entry.group, entry.table)])
        if expected != (entry.derate, entry.mark):
            raise DerateError(f"{where}: derate {entry.derate!r} marked {entry.mark!r}, the rule gives "
                              f"{expected[0]!r} marked {expected[1]!r}")

    return CellDerates(values["cell"], values["corner"], values["age"], values["fresh"], values["aged"],
                       values["time_unit"], values["capacitive_load_unit"], values["leakage_power_unit"],
                       values["models"], block, tuple(entry for _, entry in read))


# Summaries

@dataclass(frozen=True)
class Extremes:
    """Greatest and least derate of some entries (None where every entry is marked), the marked count and
    the largest |aged - fresh| among the marked entries (None where none is marked)."""
    greatest: Entry | None
    least: Entry | None
    marked: int
    count: int
    largest_difference: float | None


def _order(entry):
    return (KINDS[entry.kind].index(entry.table), entry.index_1 if entry.index_1 is not None else -math.inf,
            entry.index_2 if entry.index_2 is not None else -math.inf)


def extremes(entries, ordered=True):
    """Greatest and least derate; a tie goes to the first entry in table order, then index_1, then index_2 for
    timing. ordered=False keeps the entries' own order for ties, as for power and leakage rows."""
    entries = sorted(entries, key=_order) if ordered else list(entries)
    greatest = least = None
    marked = [entry for entry in entries if entry.mark]
    for entry in entries:
        if entry.mark:
            continue
        if greatest is None or entry.derate > greatest.derate:
            greatest = entry
        if least is None or entry.derate < least.derate:
            least = entry
    largest = max((abs(entry.difference) for entry in marked), default=None)
    return Extremes(greatest, least, len(marked), len(entries), largest)


def arcs(derates):
    """[(timing group key, Extremes)] of every timing group, in file order."""
    groups = {}
    for entry in derates.entries:
        if entry.kind == "timing":
            groups.setdefault(entry.group, []).append(entry)
    return [(key, extremes(entries)) for key, entries in groups.items()]


def time_extremes(derates):
    """Extremes over every time entry of the cell; a tie goes to the first arc in file order."""
    found = [result for _, result in arcs(derates)]
    greatest = least = None
    for result in found:
        if result.greatest is not None and (greatest is None or result.greatest.derate > greatest.derate):
            greatest = result.greatest
        if result.least is not None and (least is None or result.least.derate < least.derate):
            least = result.least
    largest = max((result.largest_difference for result in found if result.largest_difference is not None),
                  default=None)
    return Extremes(greatest, least, sum(result.marked for result in found), sum(result.count for result in found),
                    largest)


def kind_extremes(derates, kind):
    return extremes([entry for entry in derates.entries if entry.kind == kind], ordered=False)


# Report

def _format(value):
    return "-" if value is None else f"{value:.4f}"


def _index(value):
    return "-" if value is None else f"{value:.6g}"


def arc_name(entry_or_key):
    kind, pin, related, timing_type, timing_sense, when = (
        entry_or_key.group if isinstance(entry_or_key, Entry) else entry_or_key)
    return f"{related}->{pin}"


def _where(entry):
    """Where a power or leakage entry lies, in words."""
    if entry is None:
        return "-"
    if entry.kind == "leakage":
        return entry.table if entry.table == "cell_leakage_power" else f"when {entry.when or '-'}"
    pin = f"{entry.related_pin}->{entry.pin}" if entry.related_pin else entry.pin
    point = _index(entry.index_1) + ("" if entry.index_2 is None else f", {_index(entry.index_2)}")
    return f"{pin} when {entry.when or '-'} {entry.table} at {point}"


def _aligned(rows, indent="  "):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return [indent + "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def cell_report(derates):
    lines = [derates.cell, f"  fresh {derates.fresh}", f"  aged  {derates.aged}", ""]

    # Time, arc by arc
    found = arcs(derates)
    rows = [["arc", "timing_type", "timing_sense", "when", "greatest", "table", "slew", "load", "least", "table", "slew", "load",
             "marked", "largest |aged - fresh| (ps)"]]
    for key, result in found:
        row = [arc_name(key), key[3], key[4] or "-", key[5] or "-"]
        for entry in (result.greatest, result.least):
            if entry is None:
                row += ["none", "-", "-", "-"]
            else:
                row += [_format(entry.derate), entry.table, _index(entry.index_1), _index(entry.index_2)]
        difference = result.largest_difference
        row += [f"{result.marked} of {result.count}",
                "-" if difference is None else f"{difference * derates.picoseconds:.4g}"]
        rows.append(row)
    lines += _aligned(rows)
    if any(result.greatest is None for _, result in found):
        lines.append("  An arc shown as none has every entry marked, so it has no derate.")
    lines.append("")

    # Leakage and internal power
    rows = [["kind", "least", "where", "greatest", "where", "marked"]]
    for kind, title in (("leakage", "leakage"), ("power", "internal power")):
        result = kind_extremes(derates, kind)
        rows.append([title, _format(result.least and result.least.derate), _where(result.least),
                     _format(result.greatest and result.greatest.derate), _where(result.greatest),
                     f"{result.marked} of {result.count}"])
    return lines + _aligned(rows)


def report(corner, age, block, cells, left_out=None):
    """Report text of one corner and age: cells is a list of CellDerates, left_out {cell: reason}."""
    lines = [f"Derates aged over fresh at {place_name(corner, age)}, written by erta derate.", ""]
    lines += list(block)
    lines += ["", f"Rule: {RULE}.",
              "The greatest derate of an arc serves late analysis and the least early analysis. A tie goes to the "
              "first in table order (" + ", ".join(TIME_TABLES) + "), then slew, then load."]
    units = sorted({f"time {cell.time_unit}, capacitance {cell.capacitive_load_unit}" for cell in cells})
    if units:
        lines.append(f"Slew and load are in library units ({'; '.join(units)}).")
    lines.append("")
    for cell in cells:
        lines += cell_report(cell) + [""]
    for cell, reason in (left_out or {}).items():
        lines.append(f"Left out: {cell} ({reason})")
    return "\n".join(lines).rstrip("\n") + "\n"


def report_from_csvs(paths, left_out=None):
    """The report rebuilt from derate files alone. Every file must be of one corner, age and assumptions."""
    cells = [read_csv(path) for path in paths]
    if not cells:
        raise DerateError("no derate file to report on")
    first = cells[0]
    for path, cell in zip(paths, cells):
        for name in ("corner", "age", "assumptions"):
            if getattr(cell, name) != getattr(first, name):
                raise DerateError(f"{path}: {name} differs from that of {paths[0]}")
    return report(first.corner, first.age, first.assumptions, cells, left_out)


# Command

@dataclass(frozen=True)
class Written:
    cells: list
    left_out: dict
    report: Path


def _left_out(places, cell):
    """Why a cell is left out, or None when both its libraries are there. A side without a library needs a .miss
    file on one side or the other."""
    missing = [place for place in places if not place.cell_library(cell).is_file()]
    if not missing:
        return None
    reasons = [f"{place.name}: {place.cell_miss(cell).read_text().strip()}" for place in places
               if not place.cell_library(cell).is_file() and place.cell_miss(cell).is_file()]
    if not reasons:
        library = missing[0].cell_library(cell)
        raise DerateError(f"{library}: not characterised, and no {cell}.miss says why")
    return "; ".join(reasons)


def derate(corner_name, age, cells, build=DEFAULT, parameters=PARAMETERS):
    """Write build/derate/<corner>_<age>/<cell>.csv of every cell and report.txt beside them."""
    corner = find_corner(corner_name)
    try:
        used = load(parameters)
    except AgeingError as error:
        raise DerateError(str(error)) from None
    block = place_assumptions(used, age, build, corner.name)
    fresh_place, aged_place = at(build, corner.name), at(build, corner.name, age)

    # Every cell is read before anything is written
    found, left_out = [], {}
    for cell in dict.fromkeys(cells):
        reason = _left_out((fresh_place, aged_place), cell)
        if reason:
            left_out[cell] = reason
            continue
        found.append(cell_derates(corner, age, cell, fresh_place.cell_library(cell), aged_place.cell_library(cell),
                                  used, block))

    for cell in found:
        write_csv(cell, aged_place.derate(cell.cell))
    # A left-out cell keeps no derate file from an earlier run
    for cell in left_out:
        aged_place.derate(cell).unlink(missing_ok=True)
    path = aged_place.derates / "report.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(corner.name, age, block, found, left_out))
    return Written(found, left_out, path)


def summary_line(derates):
    result = time_extremes(derates)
    if result.greatest is None:
        return f"{derates.cell}: no time derate, every time entry is marked"

    def shown(entry):
        return (f"{entry.derate:.4f} ({arc_name(entry)} {entry.table} at {_index(entry.index_1)}, "
                f"{_index(entry.index_2)})")
    return f"{derates.cell}: time derate greatest {shown(result.greatest)}, least {shown(result.least)}"
