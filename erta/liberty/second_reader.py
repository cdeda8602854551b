"""Cross-check of our Liberty reader against the liberty-parser package."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .model import Complex, Define, Group, LibertyError, Simple, numbers, to_number
from .parser import parse_file

TABLE_NAMES = ("index_1", "index_2", "index_3", "values")

_WITH_UNIT = re.compile(r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<unit>[A-Za-z]+)")


@dataclass
class Agreement:
    path: str
    groups: int = 0
    cells: int = 0
    pins: int = 0
    attributes: int = 0
    table_entries: int = 0
    differences: list[tuple[str, str]] = field(default_factory=list)


def read_second(path):
    """The library as liberty-parser reads it."""
    from liberty.parser import parse_liberty

    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise LibertyError(f"{path}: cannot read: {problem}") from None
    return parse_liberty(text)


# Values

def _argument_key(value) -> str:
    """One text per group argument, numbers in a fixed form."""
    if isinstance(value, (int, float)):
        return repr(float(value))
    text = value.value if type(value).__name__ == "EscapedString" else str(value)
    number = to_number(text)
    return repr(number) if number is not None else text


def describe_second(value) -> str:
    kind = type(value).__name__
    if kind == "EscapedString":
        return f'string "{value.value}"'
    if kind in ("int", "float"):
        return f"number {value!r}"
    if kind == "WithUnit":
        return f"number {value.value!r} with unit {value.unit}"
    return f"{kind} {value}"


def describe_ours(text, quoted) -> str:
    return f'string "{text}"' if quoted else f"word {text}"


def value_agrees(text, quoted, second) -> bool:
    """Whether our raw text and liberty-parser's typed value mean the same thing."""
    kind = type(second).__name__
    if kind == "EscapedString":
        return quoted and text == second.value
    if quoted:
        return False
    if kind in ("int", "float"):
        number = to_number(text)
        return number is not None and number == float(second)
    if kind == "WithUnit":
        match = _WITH_UNIT.fullmatch(text)
        return (match is not None and match["unit"] == second.unit
                and float(match["number"]) == float(second.value))
    if kind == "ArithExpression":
        return " ".join(text.split()) == second.value
    return text == str(second)


# Flat views of both models

def _label(kind, args):
    return f"{kind}({','.join(args)})"


def _unique(labels):
    """Numbers repeated labels in file order, so timing() becomes timing()[0], timing()[1]."""
    totals = {}
    for label in labels:
        totals[label] = totals.get(label, 0) + 1
    seen = {}
    result = []
    for label in labels:
        count = seen.get(label, 0)
        seen[label] = count + 1
        result.append(f"{label}[{count}]" if totals[label] > 1 else label)
    return result


def _flatten_ours(group, path, out):
    groups = [e for e in group.entries if isinstance(e, Group)]
    attributes = [e for e in group.entries if isinstance(e, (Simple, Complex))]
    defines = [e for e in group.entries if isinstance(e, Define)]

    out[path] = ("group", group, None)
    for name, entry in zip(_unique([e.name for e in attributes]), attributes):
        out[f"{path}/{name}"] = ("attribute", entry, group)
    for number, entry in enumerate(defines):
        out[f"{path}/define[{number}]"] = ("define", [str(v) for v in entry.values], group)
    labels = _unique([_label(g.kind, [_argument_key(a) for a in g.args]) for g in groups])
    for label, entry in zip(labels, groups):
        _flatten_ours(entry, f"{path}/{label}", out)


def _flatten_second(group, path, out):
    out[path] = ("group", group, None)
    attributes = list(group.attributes)
    for name, entry in zip(_unique([a.name for a in attributes]), attributes):
        out[f"{path}/{name}"] = ("attribute", entry, group)
    for number, entry in enumerate(group.defines):
        out[f"{path}/define[{number}]"] = (
            "define", [str(entry.attribute_name), str(entry.group_name), str(entry.attribute_type)], group)
    labels = _unique([_label(g.group_name, [_argument_key(a) for a in g.args]) for g in group.groups])
    for label, entry in zip(labels, group.groups):
        _flatten_second(entry, f"{path}/{label}", out)


# Comparison

def _second_rows(second_group, name):
    """Table rows as liberty-parser's own get_array reads them."""
    array = second_group.get_array(name)
    if array.ndim != 2:
        raise ValueError(f"array of {array.ndim} dimensions")
    return [[float(x) for x in row] for row in array]


def _compare_table(where, ours, second_group, report):
    rows = [numbers(item) for item in ours.values]
    try:
        theirs = _second_rows(second_group, ours.name)
    except Exception as problem:
        report.differences.append((where, f"liberty-parser cannot read the table: {problem!r}"))
        return
    if [len(r) for r in rows] != [len(r) for r in theirs]:
        report.differences.append(
            (where, f"shape {[len(r) for r in rows]} in ours, {[len(r) for r in theirs]} in liberty-parser"))
        return
    for row_number, (mine, other) in enumerate(zip(rows, theirs)):
        for column, (x, y) in enumerate(zip(mine, other)):
            report.table_entries += 1
            if x != y:
                report.differences.append(
                    (f"{where}[{row_number}][{column}]", f"{x!r} in ours, {y!r} in liberty-parser"))


def _compare_attribute(where, ours, second, second_group, report):
    report.attributes += 1
    second_value = second.value
    if isinstance(ours, Simple):
        if isinstance(second_value, list):
            report.differences.append((where, "simple in ours, complex in liberty-parser"))
        elif not value_agrees(str(ours.value), ours.quoted, second_value):
            report.differences.append(
                (where, f"{describe_ours(ours.value, ours.quoted)} in ours, "
                        f"{describe_second(second_value)} in liberty-parser"))
        return

    if not isinstance(second_value, list):
        report.differences.append((where, "complex in ours, simple in liberty-parser"))
        return
    if ours.name in TABLE_NAMES:
        _compare_table(where, ours, second_group, report)
        return
    if len(ours.values) != len(second_value):
        report.differences.append(
            (where, f"{len(ours.values)} values in ours, {len(second_value)} in liberty-parser"))
        return
    flags = ours.quoted if ours.quoted and len(ours.quoted) == len(ours.values) else [False] * len(ours.values)
    for position, (text, quoted, other) in enumerate(zip(ours.values, flags, second_value)):
        if not value_agrees(str(text), quoted, other):
            report.differences.append(
                (f"{where}[{position}]", f"{describe_ours(text, quoted)} in ours, "
                                         f"{describe_second(other)} in liberty-parser"))


def compare(path) -> Agreement:
    """Reads path with both parsers and lists every place where they disagree."""
    ours = parse_file(path)
    second = read_second(path)
    report = Agreement(str(path))

    flat_ours, flat_second = {}, {}
    root = _label(ours.kind, [_argument_key(a) for a in ours.args])
    _flatten_ours(ours, root, flat_ours)
    second_root = _label(second.group_name, [_argument_key(a) for a in second.args])
    _flatten_second(second, second_root, flat_second)
    if root != second_root:
        report.differences.append((root, f"top group is {second_root} in liberty-parser"))
        return report

    # Presence
    for where in flat_ours:
        if where not in flat_second:
            report.differences.append((where, "missing in liberty-parser"))
    for where in flat_second:
        if where not in flat_ours:
            report.differences.append((where, "missing in ours"))

    # Contents
    for where, (kind, entry, _) in flat_ours.items():
        if where not in flat_second:
            continue
        _, other, other_parent = flat_second[where]
        if kind == "group":
            report.groups += 1
            if entry.kind == "cell":
                report.cells += 1
            elif entry.kind == "pin":
                report.pins += 1
        elif kind == "define":
            if entry != other:
                report.differences.append((where, f"{entry} in ours, {other} in liberty-parser"))
        else:
            _compare_attribute(where, entry, other, other_parent, report)
    return report
