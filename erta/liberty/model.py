"""Ordered in-memory model of a Liberty file."""

from __future__ import annotations

import copy as _copy
import math
import re
from dataclasses import dataclass


class LibertyError(Exception):
    pass


@dataclass
class Simple:
    name: str
    value: str | int | float
    quoted: bool = False


@dataclass
class Complex:
    name: str
    values: list
    quoted: list[bool] | None = None


@dataclass
class Define:
    values: list[str]


class Group:
    def __init__(self, kind: str, args: list | None = None, entries: list | None = None):
        self.kind = kind
        self.args = list(args) if args is not None else []
        self.entries = list(entries) if entries is not None else []

        # Parser bookkeeping, never written to the Liberty text
        self.args_quoted: list[bool] | None = None
        self.source: str | None = None

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, <{len(self.entries)} entries>)"

    @property
    def name(self) -> str:
        return str(self.args[0]) if self.args else ""

    # Simple attributes

    def get(self, name, default=None):
        for entry in reversed(self.entries):
            if isinstance(entry, Simple) and entry.name == name:
                return entry.value
        return default

    def set(self, name, value, quoted=False):
        for entry in self.entries:
            if isinstance(entry, Simple) and entry.name == name:
                entry.value = value
                entry.quoted = quoted
                return entry
        return self.add(Simple(name, value, quoted))

    def remove(self, name) -> int:
        kept = [e for e in self.entries
                if not (isinstance(e, (Simple, Complex)) and e.name == name)]
        count = len(self.entries) - len(kept)
        self.entries = kept
        return count

    # Complex attributes

    def complex(self, name) -> list[list]:
        return [list(e.values) for e in self.entries
                if isinstance(e, Complex) and e.name == name]

    def set_complex(self, name, values, quoted=None):
        values = list(values)
        quoted = list(quoted) if quoted is not None else None
        for entry in self.entries:
            if isinstance(entry, Complex) and entry.name == name:
                entry.values = values
                entry.quoted = quoted
                return entry
        return self.add(Complex(name, values, quoted))

    # Subgroups

    def groups(self, kind=None) -> list[Group]:
        return [e for e in self.entries
                if isinstance(e, Group) and (kind is None or e.kind == kind)]

    def group(self, kind, name=None) -> Group | None:
        for entry in self.entries:
            if isinstance(entry, Group) and entry.kind == kind:
                if name is None or entry.name == name:
                    return entry
        return None

    def add(self, entry):
        if not isinstance(entry, (Simple, Complex, Define, Group)):
            raise LibertyError(f"cannot add {type(entry).__name__} to group {self.kind}")
        self.entries.append(entry)
        return entry

    def copy(self) -> Group:
        return _copy.deepcopy(self)


# Numbers

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_SEPARATOR = re.compile(r"(?:\s|,|\\\r?\n)+")


def to_number(value) -> float | None:
    """The value as a float, or None when it is not a plain number."""
    if isinstance(value, bool):
        return None
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, str):
        text = value.strip()
        if NUMBER.fullmatch(text):
            return float(text)
    return None


def numbers(text_or_list) -> list[float]:
    items = text_or_list if isinstance(text_or_list, (list, tuple)) else [text_or_list]
    result = []
    for item in items:
        if isinstance(item, bool):
            raise LibertyError(f"not a number: {item!r}")
        if isinstance(item, (int, float)):
            if not math.isfinite(item):
                raise LibertyError(f"not a finite number: {item!r}")
            result.append(float(item))
            continue
        if not isinstance(item, str):
            raise LibertyError(f"not a number list: {item!r}")
        for word in _SEPARATOR.split(item):
            if not word:
                continue
            if not NUMBER.fullmatch(word):
                raise LibertyError(f"not a number: {word!r} in {item!r}")
            result.append(float(word))
    return result


# Tables

def _single_complex(group, name):
    found = [e for e in group.entries if isinstance(e, Complex) and e.name == name]
    if len(found) > 1:
        raise LibertyError(f"{group.kind} ({group.name}) has {len(found)} {name} attributes")
    return found[0] if found else None


def _numbers_in(group, entry, values=None):
    try:
        return numbers(entry.values if values is None else values)
    except LibertyError as problem:
        raise LibertyError(f"{group.kind} ({group.name}) {entry.name}: {problem}") from None


POWER_TABLES = ("rise_power", "fall_power", "power")


def template_kind(table_kind) -> str:
    return "power_lut_template" if table_kind in POWER_TABLES else "lu_table_template"


def table_template(library, table) -> Group | None:
    """The template that a table names in library, or None where the library has none of that name."""
    return library.group(template_kind(table.kind), table.name)


def _axis(group, template, name):
    """One index: the table's own, else its template's, else None."""
    for owner in (group, template):
        if owner is None:
            continue
        entry = _single_complex(owner, name)
        if entry is not None:
            found = _numbers_in(owner, entry)
            if not found:
                raise LibertyError(f"{owner.kind} ({owner.name}) has an empty {name}")
            return found
    return None


def table_axes(group, template=None) -> tuple[list[float], list[float]]:
    """index_1 and index_2 of a table. Liberty lets each table give its own; an index the table leaves
    out comes from the template, where one is given."""
    first = _axis(group, template, "index_1")
    if first is None:
        where = f" or in its template {template.name}" if template is not None else ""
        raise LibertyError(f"{group.kind} ({group.name}) has no index_1{where}")
    second = _axis(group, template, "index_2")
    return first, second or []


def table_grid(group, template=None) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, rows) of a table, checked for shape."""
    rows = table_values(group, template)
    first, second = table_axes(group, template)
    return first, second, rows


def table_values(group, template=None) -> list[list[float]]:
    where = f"{group.kind} ({group.name})"
    values = _single_complex(group, "values")
    if values is None:
        raise LibertyError(f"{where} has no values")
    rows = [_numbers_in(group, values, row) for row in values.values]
    if not rows or any(not row for row in rows):
        raise LibertyError(f"{where} has an empty values row")

    # A table with no index of its own and no template given is only checked for shape
    if _axis(group, template, "index_1") is None:
        width = len(rows[0])
        for number, row in enumerate(rows):
            if len(row) != width:
                raise LibertyError(
                    f"{where}: values row {number} has {len(row)} entries, row 0 has {width}")
        return rows

    first, second = table_axes(group, template)
    third = _axis(group, template, "index_3")
    if template is None and not second and third is None and len(rows) > 1:
        # Several rows with index_1 alone take index_2 from a template we were not given, so only the
        # row count is known.
        return _shaped(rows, len(first), len(rows[0]), where, f"index_1 has {len(first)} entries, row 0 "
                                                                f"{len(rows[0])}")
    if third is not None:
        expected_rows, expected_columns = len(first) * len(second), len(third)
        shape = f"index_1 x index_2 x index_3 is {len(first)} x {len(second)} x {len(third)}"
    elif second:
        expected_rows, expected_columns = len(first), len(second)
        shape = f"index_1 x index_2 is {len(first)} x {len(second)}"
    else:
        # One-dimensional tables hold a single row along index_1
        expected_rows, expected_columns = 1, len(first)
        shape = f"index_1 has {len(first)} entries"

    return _shaped(rows, expected_rows, expected_columns, where, shape)


def _shaped(rows, expected_rows, expected_columns, where, shape):
    if len(rows) != expected_rows:
        raise LibertyError(f"{where}: values has {len(rows)} rows, {shape}")
    for number, row in enumerate(rows):
        if len(row) != expected_columns:
            raise LibertyError(
                f"{where}: values row {number} has {len(row)} entries, {shape}")
    return rows


def format_number(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise LibertyError(f"cannot write the non-finite number {value!r}")
    return format(value, ".6g")


def number_list(values) -> str:
    return ", ".join(format_number(float(v)) for v in values)


def make_table(kind, template, index_1, index_2, rows) -> Group:
    first = [float(x) for x in index_1]
    second = [float(x) for x in index_2] if index_2 else []
    table = [[float(x) for x in row] for row in rows]
    if not first:
        raise LibertyError(f"{kind} ({template}): empty index_1")

    # Shape check
    expected_rows = len(first) if second else 1
    expected_columns = len(second) if second else len(first)
    if len(table) != expected_rows or any(len(row) != expected_columns for row in table):
        widths = sorted({len(row) for row in table})
        raise LibertyError(
            f"{kind} ({template}): {len(table)} rows of {widths} entries "
            f"do not fit {expected_rows} x {expected_columns}")

    group = Group(kind, [template])
    group.add(Complex("index_1", [number_list(first)], [True]))
    if second:
        group.add(Complex("index_2", [number_list(second)], [True]))
    group.add(Complex("values", [number_list(row) for row in table], [True] * len(table)))
    return group
