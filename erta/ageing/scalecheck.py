"""Scale check: the scaled and fresh time tables, each read bilinearly at every grid-cell centre, against direct
fresh and aged runs there."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..build import place_name
from ..characterise import grid
from ..checks import CheckError, CheckMiss, outcome, read_library
from ..corners import CornerError, corner as find_corner
from .derate import TIME_FLOOR_PS, TIME_TABLES, DerateError, file_lines, header_row, pair, read_side, time_factor, time_ratio
from .parameters import AgeingError, seconds

# Bounds at a centre
RATIO_BOUND = 0.01
FLOOR_BOUND_PS = 2
RATIO, FLOOR = "ratio", "floor"

# A direct run names a centre when it lies within this share of its grid cell's width of it on both axes, so a
# centre written with fewer digits than a float holds still names it.
MATCH = 1e-9

TITLE = "Direct fresh and aged runs at grid-cell centres for the scale check, in library units."
KEYS = ("generator", "cell", "corner", "age", "time_unit")
COLUMNS = ("pin", "related_pin", "timing_type", "timing_sense", "when", "table", "index_1", "index_2", "fresh",
           "aged")
GROUP_FIELDS = ("pin", "related_pin", "timing_type", "timing_sense", "when")


@dataclass(frozen=True)
class Direct:
    """One grid-cell centre of one time table, simulated fresh and aged, in library units."""
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    table: str
    index_1: float
    index_2: float
    fresh: float
    aged: float
    line: int | None = field(default=None, compare=False)

    @property
    def group(self):
        return self.pin, self.related_pin, self.timing_type, self.timing_sense, self.when


@dataclass(frozen=True)
class DirectRuns:
    """A direct runs file: one cell, corner and age."""
    generator: str
    cell: str
    corner: str
    age: str
    time_unit: str
    entries: tuple


@dataclass(frozen=True)
class Judged:
    """One centre judged. Under the ratio rule the error is |scaled / fresh read - aged / fresh simulated|, under
    the floor rule |scaled read - aged simulated| in ps."""
    group: tuple
    table: str
    index_1: float
    index_2: float
    fresh: float
    aged: float
    fresh_read: float
    scaled_read: float
    rule: str
    error: float
    bound: float

    @property
    def share(self):
        return self.error / self.bound

    @property
    def passed(self):
        return self.error <= self.bound


@dataclass(frozen=True)
class CellCheck:
    """Every judged centre of one cell, in the order that worst() breaks ties by. unequal is None except at age 0,
    where it holds the first difference of the scaled tables from the fresh ones, or an empty text."""
    cell: str
    corner: str
    age: str
    fresh: str
    scaled: str
    direct: str
    picoseconds: int
    judged: tuple
    unequal: str | None = None

    @property
    def worst(self):
        return worst(self.judged)

    @property
    def misses(self):
        return [entry for entry in self.judged if not entry.passed]


# Direct runs file

def _header_problem(key, value):
    """What is wrong with one value of the comment block, else None."""
    text = str(value)
    if not text or text != text.strip() or "\n" in text:
        return f"{key} {text!r} must be one line of text, not empty"
    try:
        if key == "corner":
            find_corner(text)
        elif key == "age":
            seconds(text)
        elif key == "time_unit":
            time_factor(text)
    except (CornerError, AgeingError, DerateError) as error:
        return str(error)
    return None


def _checked_entry(entry, where):
    for name in ("pin", "related_pin", "timing_type"):
        if not getattr(entry, name):
            raise CheckError(f"{where}: {name} is empty")
    if entry.table not in TIME_TABLES:
        raise CheckError(f"{where}: table {entry.table!r}, one of {', '.join(TIME_TABLES)} expected")
    for name in ("index_1", "index_2", "fresh", "aged"):
        value = getattr(entry, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{where}: {name} {value!r} is not a finite number")


def write_direct(runs, path):
    """Write a DirectRuns to path, floats by repr so that they read back exactly."""
    path = Path(path)
    for key in KEYS:
        problem = _header_problem(key, getattr(runs, key))
        if problem:
            raise CheckError(f"{path}: {problem}")
    seen = set()
    for number, entry in enumerate(runs.entries, start=1):
        where = f"{path}: entry {number}"
        _checked_entry(entry, where)
        identity = (entry.group, entry.table, entry.index_1, entry.index_2)
        if identity in seen:
            raise CheckError(f"{where}: the same entry is given twice")
        seen.add(identity)
    if not runs.entries:
        raise CheckError(f"{path}: no direct runs to write")

    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.write("\n".join([f"# {TITLE}"] + [f"# {key}: {getattr(runs, key)}" for key in KEYS]) + "\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(COLUMNS)
        for entry in runs.entries:
            writer.writerow([*entry.group, entry.table, repr(float(entry.index_1)), repr(float(entry.index_2)),
                             repr(float(entry.fresh)), repr(float(entry.aged))])
    return path


def _number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {name} {text!r} is not a finite number")
    return value


def read_direct(path):
    """DirectRuns of a direct runs file, read strictly."""
    path = Path(path)
    lines = file_lines(path, "direct runs file", CheckError)

    # Comment block
    if not lines or lines[0] != f"# {TITLE}":
        raise CheckError(f"{path}:1: not a direct runs file, the first line must read '# {TITLE}'")
    values = {}
    for number, key in enumerate(KEYS, start=2):
        line = lines[number - 1] if number - 1 < len(lines) else ""
        if not line.startswith(f"# {key}: "):
            raise CheckError(f"{path}:{number}: '# {key}: ...' expected")
        values[key] = line[len(key) + 4:]
        problem = _header_problem(key, values[key])
        if problem:
            raise CheckError(f"{path}:{number}: {problem}")
    header_line = len(KEYS) + 2

    # Header row
    rows = list(csv.reader(lines[header_line - 1:]))
    header_row(rows, COLUMNS, f"{path}:{header_line}", CheckError)

    # Rows
    entries, seen = [], {}
    for number, row in enumerate(rows[1:], start=header_line + 1):
        where = f"{path}:{number}"
        if len(row) != len(COLUMNS):
            raise CheckError(f"{where}: {len(row)} fields, {len(COLUMNS)} expected")
        found = dict(zip(COLUMNS, row))
        numbers = {name: _number(found[name], where, name) for name in ("index_1", "index_2", "fresh", "aged")}
        entry = Direct(*(found[name] for name in GROUP_FIELDS), found["table"], **numbers, line=number)
        _checked_entry(entry, where)
        identity = (entry.group, entry.table, entry.index_1, entry.index_2)
        if identity in seen:
            raise CheckError(f"{where}: the same entry as line {seen[identity]}")
        seen[identity] = number
        entries.append(entry)
    if not entries:
        raise CheckError(f"{path}: no direct runs")
    return DirectRuns(**values, entries=tuple(entries))


# One table

def _label(group, table):
    if not group:
        return table or "table"
    pin, related, timing_type, timing_sense, when = group
    return f"{related}->{pin} ({timing_type}, {timing_sense or '-'}, when {when or '-'}) {table}"


def _centre_interval(axis, value):
    """Index of the interval whose midpoint value is, else None."""
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        if abs(value - (low + high) / 2) <= MATCH * (high - low):
            return index
    return None


def judge_table(index_1, index_2, fresh_rows, scaled_rows, centres, picoseconds, group=(), table=""):
    """[Judged] of one time table, by grid cell, smaller slew first, then smaller load. centres holds
    (slew, load, fresh, aged) of the direct runs, one at every grid-cell centre and nowhere else; picoseconds is
    the size of the library time unit."""
    where = _label(group, table)
    for name, axis in (("index_1", index_1), ("index_2", index_2)):
        if len(axis) < 2:
            raise CheckError(f"{where}: {name} has {len(axis)} values, a grid cell needs two on each axis")
        if any(second <= first for first, second in zip(axis, axis[1:])):
            raise CheckError(f"{where}: {name} does not rise throughout")

    # Every centre exactly once
    found = {}
    for slew, load, fresh, aged in centres:
        for name, value in (("slew", slew), ("load", load), ("fresh", fresh), ("aged", aged)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"{where}: direct {name} {value!r} is not a finite number")
        cell = _centre_interval(index_1, slew), _centre_interval(index_2, load)
        if None in cell:
            raise CheckError(f"{where}: slew {slew:.6g}, load {load:.6g} is not the centre of a grid cell")
        if cell in found:
            raise CheckError(f"{where}: two direct runs at the centre of slew {slew:.6g}, load {load:.6g}")
        found[cell] = (slew, load, fresh, aged)
    cells = grid.centres(index_1, index_2)
    missing = [(x, y) for x, y, i, j in cells if (i, j) not in found]
    if missing:
        raise CheckError(f"{where}: no direct run at {len(missing)} of {len(cells)} grid-cell centres, the first at "
                         f"slew {missing[0][0]:.6g}, load {missing[0][1]:.6g}")

    judged = []
    for _, _, i, j in cells:
        slew, load, fresh, aged = found[(i, j)]
        try:
            fresh_read = grid.bilinear(index_1, index_2, fresh_rows, slew, load)
            scaled_read = grid.bilinear(index_1, index_2, scaled_rows, slew, load)
        except ValueError as error:
            raise CheckError(f"{where}: {error}") from None
        simulated, mark = time_ratio(fresh, aged, picoseconds)
        if mark:
            judged.append(Judged(group, table, slew, load, fresh, aged, fresh_read, scaled_read, FLOOR,
                                 abs(scaled_read - aged) * picoseconds, FLOOR_BOUND_PS))
            continue
        if not fresh_read > 0:
            raise CheckError(f"{where}: the fresh table reads {fresh_read:.6g} at slew {slew:.6g}, load {load:.6g}, "
                             "so no ratio can be formed")
        judged.append(Judged(group, table, slew, load, fresh, aged, fresh_read, scaled_read, RATIO,
                             abs(scaled_read / fresh_read - simulated), RATIO_BOUND))
    return judged


def worst(judged):
    """The entry of greatest share. A tie goes to the first in the order given, which for check_cell is the
    fresh library's order of timing groups, then cell_rise, rise_transition, cell_fall, fall_transition, then the
    smaller slew, then the smaller load."""
    found = None
    for entry in judged:
        if found is None or entry.share > found.share:
            found = entry
    if found is None:
        raise CheckError("no centre was judged")
    return found


# One cell

def _grids(entries):
    """{(group, table): (index_1, index_2, fresh rows, scaled rows)} of the time tables of paired entries, in
    their order."""
    points = {}
    for entry in entries:
        if entry.kind == "timing":
            points.setdefault((entry.group[1:], entry.table), {})[entry.point] = entry
    tables = {}
    for (group, table), found in points.items():
        index_1 = list(dict.fromkeys(x for x, _ in found))
        index_2 = list(dict.fromkeys(y for _, y in found))
        if index_2 == [None]:
            raise CheckError(f"{_label(group, table)} has one axis, the scale check reads slew and load")
        tables[(group, table)] = (index_1, index_2,
                                  [[found[(x, y)].fresh for y in index_2] for x in index_1],
                                  [[found[(x, y)].aged for y in index_2] for x in index_1])
    return tables


def check_cell(fresh_path, scaled_path, direct_path):
    """CellCheck of one cell: its fresh and scaled per-cell libraries against its direct runs file."""
    runs = read_direct(direct_path)
    try:
        _, _, units = read_side(fresh_path, runs.cell)
        entries = pair(fresh_path, scaled_path, runs.cell)
    except DerateError as error:
        raise CheckError(str(error)) from None
    picoseconds = time_factor(runs.time_unit)
    if round(units.time / 1e-12) != picoseconds:
        raise CheckError(f"{direct_path}: time_unit {runs.time_unit} is not that of {fresh_path}")

    direct = {}
    for entry in runs.entries:
        direct.setdefault((entry.group, entry.table), []).append(entry)

    judged = []
    for (group, table), (index_1, index_2, fresh_rows, scaled_rows) in _grids(entries).items():
        centres = [(entry.index_1, entry.index_2, entry.fresh, entry.aged) for entry in direct.pop((group, table), [])]
        try:
            judged += judge_table(index_1, index_2, fresh_rows, scaled_rows, centres, picoseconds, group, table)
        except CheckError as error:
            raise CheckError(f"{direct_path}: {error}") from None
    if direct:
        (group, table), left = next(iter(direct.items()))
        raise CheckError(f"{direct_path}:{left[0].line}: {_label(group, table)} is a table that {fresh_path} "
                         "does not have")
    if not judged:
        raise CheckError(f"{fresh_path}: cell {runs.cell} has no time table")

    unequal = None
    if seconds(runs.age) == 0:
        unequal = table_difference(fresh_path, scaled_path) or ""
    return CellCheck(runs.cell, runs.corner, runs.age, str(fresh_path), str(scaled_path), str(direct_path),
                     picoseconds, tuple(judged), unequal)


# Age 0

def _entry_label(entry):
    if entry.kind == "leakage":
        return entry.table if entry.table == "cell_leakage_power" else f"leakage_power when {entry.when or '-'}"
    if entry.kind == "timing":
        name = _label(entry.group[1:], entry.table)
    else:
        name = f"{entry.related_pin}->{entry.pin} internal_power when {entry.when or '-'} {entry.table}"
    point = f"{entry.index_1:.6g}" + ("" if entry.index_2 is None else f", {entry.index_2:.6g}")
    return f"{name} at {point}"


def table_difference(fresh_path, scaled_path):
    """The first table value or leakage value that differs between two libraries, in words, else None. Cells,
    groups, tables and grids must match."""
    names = []
    for path in (fresh_path, scaled_path):
        names.append([cell.name for cell in read_library(path).groups("cell")])
    if not names[0]:
        raise CheckError(f"{fresh_path}: no cell")
    if names[0] != names[1]:
        raise CheckError(f"{scaled_path}: cells {', '.join(names[1])} differ from {', '.join(names[0])} in "
                         f"{fresh_path}")
    for cell in names[0]:
        try:
            entries = pair(fresh_path, scaled_path, cell)
        except DerateError as error:
            raise CheckError(str(error)) from None
        for entry in entries:
            if entry.fresh != entry.aged:
                return (f"{cell} {_entry_label(entry)}: {entry.aged!r} in {scaled_path}, {entry.fresh!r} in "
                        f"{fresh_path}")
    return None


def same_tables(fresh_path, scaled_path):
    """At age 0 the scaled library must equal the fresh one, every table and leakage value exactly."""
    difference = table_difference(fresh_path, scaled_path)
    if difference:
        raise CheckMiss(f"at age 0 the scaled library differs from the fresh one: {difference}")


# Training pairs

def _shift_pair(value, name, number):
    try:
        first, second = value
    except (TypeError, ValueError):
        raise CheckError(f"{name} pair {number} {value!r} is not (xN, xP)") from None
    for shift in (first, second):
        if isinstance(shift, bool) or not isinstance(shift, (int, float)) or not math.isfinite(shift):
            raise CheckError(f"{name} pair {number} {value!r}: {shift!r} is not a finite number of volts")
    return float(first), float(second)


def refuse_training(check_pairs, training_pairs):
    """Refuse a check whose (xN, xP) shift pair in volts equals a training pair exactly, because its direct runs
    would then test the fit on a point it was fitted to."""
    checks = [_shift_pair(value, "check", number) for number, value in enumerate(check_pairs, start=1)]
    trainings = [_shift_pair(value, "training", number) for number, value in enumerate(training_pairs, start=1)]
    for number, check in enumerate(checks, start=1):
        for other, training in enumerate(trainings, start=1):
            if check == training:
                raise CheckError(f"check pair {number} (xN {check[0]!r} V, xP {check[1]!r} V) equals training pair "
                                 f"{other} (xN {training[0]!r} V, xP {training[1]!r} V)")


# Report

def describe(entry, picoseconds):
    where = f"{_label(entry.group, entry.table)} at slew {entry.index_1:.6g}, load {entry.index_2:.6g}"
    if entry.rule == RATIO:
        return (f"{where}: scaled over fresh reads {entry.scaled_read / entry.fresh_read:.4f}, simulated aged over "
                f"fresh {entry.aged / entry.fresh:.4f}, {entry.error:.4f} apart (bound {RATIO_BOUND:g})")
    return (f"{where}: fresh simulated {entry.fresh * picoseconds:.3f} ps, under {TIME_FLOOR_PS} ps, scaled reads "
            f"{entry.scaled_read * picoseconds:.3f} ps, simulated aged {entry.aged * picoseconds:.3f} ps, "
            f"{entry.error:.3f} ps apart (bound {FLOOR_BOUND_PS} ps)")


def report_lines(checks):
    """Per cell the count judged, the misses, and the worst entry as a share of its bound."""
    lines = [f"Scale check: scaled and fresh tables read bilinearly at every grid-cell centre. Where the simulated "
             f"fresh value is at least {TIME_FLOOR_PS} ps their ratio is held to {RATIO_BOUND:g} of the simulated "
             f"ratio, else the scaled value to {FLOOR_BOUND_PS} ps of the simulated aged one. Slew and load are in "
             "library units."]
    for check in checks:
        entry = check.worst
        lines += [f"{check.cell} at {place_name(check.corner, check.age)}: {len(check.judged)} centres judged, "
                  f"{len(check.misses)} beyond their bound",
                  f"  fresh  {check.fresh}", f"  scaled {check.scaled}", f"  direct {check.direct}",
                  f"  worst {entry.share:.3f} of its bound, {describe(entry, check.picoseconds)}"]
        if check.unequal is not None:
            lines.append(f"  age 0: {check.unequal or 'every table of the scaled library equals the fresh one'}")
    return lines


def miss_lines(checks):
    found = []
    for check in checks:
        found += [f"{check.cell} {describe(entry, check.picoseconds)}" for entry in check.misses]
        if check.unequal:
            found.append(f"{check.cell} at age 0 the scaled library differs from the fresh one: {check.unequal}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.ageing.scalecheck", description=__doc__)
    parser.add_argument("--fresh", required=True, help="the cell's fresh per-cell library")
    parser.add_argument("--scaled", required=True, help="the cell's scaled per-cell library")
    parser.add_argument("--direct", required=True, help="the cell's direct runs file at the same corner and age")
    arguments = parser.parse_args(argv)
    return outcome(lambda: check_cell(arguments.fresh, arguments.scaled, arguments.direct),
                   lambda result: (report_lines([result]), miss_lines([result])))


if __name__ == "__main__":
    sys.exit(main())
