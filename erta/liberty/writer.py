"""Liberty writer with one fixed layout."""

from __future__ import annotations

import os
import re
import tempfile
from pathlib import Path

from .model import Complex, Define, Group, LibertyError, Simple, format_number
from .parser import BARE_WORD

INDENT = "  "

_BARE = re.compile(BARE_WORD)
_STRING_BODY = re.compile(r'(?:[^"\\\n]|\\\r?\n|\\.)*', re.S)


def format_value(value, quoted=False) -> str:
    if isinstance(value, str):
        if not quoted and _BARE.fullmatch(value):
            return value
        if not _STRING_BODY.fullmatch(value):
            raise LibertyError(f"cannot write {value!r} as a Liberty string")
        return f'"{value}"'
    if isinstance(value, (bool, int, float)):
        text = format_number(value)
        return f'"{text}"' if quoted else text
    raise LibertyError(f"cannot write a value of type {type(value).__name__}: {value!r}")


def _flags(quoted, count):
    if quoted is None or len(quoted) != count:
        return [False] * count
    return quoted


def _value_list(values, quoted) -> str:
    flags = _flags(quoted, len(values))
    return ", ".join(format_value(v, q) for v, q in zip(values, flags))


def is_table(group) -> bool:
    names = {e.name for e in group.entries if isinstance(e, Complex)}
    return "values" in names and "index_1" in names


def index_lines(group, indent) -> list[str]:
    """The index_1, index_2 (and index_3) lines of a table group, in file order."""
    lines = []
    for entry in group.entries:
        if isinstance(entry, Complex) and entry.name in ("index_1", "index_2", "index_3"):
            lines.append(f"{indent}{entry.name} ({_value_list(entry.values, entry.quoted)});")
    return lines


def _values_lines(entry, indent, lines):
    if not entry.values:
        lines.append(f"{indent}values ();")
        return
    flags = _flags(entry.quoted, len(entry.values))
    inner = indent + INDENT
    lines.append(f"{indent}values ( \\")
    last = len(entry.values) - 1
    for number, (row, quoted) in enumerate(zip(entry.values, flags)):
        tail = ", \\" if number < last else " \\"
        lines.append(f"{inner}{format_value(row, quoted)}{tail}")
    lines.append(f"{indent});")


def _write_group(group, depth, lines):
    indent = INDENT * depth
    args = _value_list(group.args, group.args_quoted)
    lines.append(f"{indent}{group.kind} ({args}) {{")

    inner = indent + INDENT
    indexes = iter(index_lines(group, inner)) if is_table(group) else None
    for entry in group.entries:
        if isinstance(entry, Simple):
            lines.append(f"{inner}{entry.name} : {format_value(entry.value, entry.quoted)};")
        elif isinstance(entry, Complex):
            if entry.name == "values":
                _values_lines(entry, inner, lines)
            elif indexes is not None and entry.name in ("index_1", "index_2", "index_3"):
                lines.append(next(indexes))
            else:
                lines.append(f"{inner}{entry.name} ({_value_list(entry.values, entry.quoted)});")
        elif isinstance(entry, Define):
            lines.append(f"{inner}define ({_value_list(entry.values, None)});")
        elif isinstance(entry, Group):
            _write_group(entry, depth + 1, lines)
        else:
            raise LibertyError(f"{group.kind} ({group.name}): cannot write {type(entry).__name__}")

    lines.append(f"{indent}}}")


def write_text(group) -> str:
    if not isinstance(group, Group):
        raise LibertyError(f"write_text needs a Group, not {type(group).__name__}")
    lines = []
    _write_group(group, 0, lines)
    return "\n".join(lines) + "\n"


def write_file(group, path) -> None:
    # Format first, so a model that cannot be written leaves nothing behind
    text = write_text(group)

    path = Path(path)
    try:
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp",
                                             dir=path.parent)
    except OSError as problem:
        raise LibertyError(f"{path}: cannot write: {problem.strerror or problem}") from None

    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException as problem:
        try:
            os.unlink(temporary)
        except FileNotFoundError:
            pass
        if isinstance(problem, OSError):
            raise LibertyError(f"{path}: cannot write: {problem.strerror or problem}") from problem
        raise
