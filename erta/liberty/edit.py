"""Setting, removing and renaming in a library by attribute path."""

from __future__ import annotations

import re
from dataclasses import dataclass

from .model import Complex, Group, LibertyError, Simple, to_number
from .subset import Refused, read_library
from .writer import format_value, write_file

# kind, kind(arguments), either one with [index]
_STEP = re.compile(r"(?P<kind>[^()\[\]\s]+)\s*(?:\((?P<args>.*)\))?\s*(?:\[(?P<index>\d+)\])?")


@dataclass
class Step:
    text: str
    kind: str
    args: list[str] | None
    index: int | None


def _split(text, separator):
    """Splits text at separator outside parentheses and double quotes."""
    parts, depth, quoted, start = [], 0, False, 0
    for position, char in enumerate(text):
        if char == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
            if depth < 0:
                return None
        elif char == separator and depth == 0:
            parts.append(text[start:position])
            start = position + 1
    if depth or quoted:
        return None
    parts.append(text[start:])
    return parts


def _unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def parse_path(path) -> list[Step]:
    parts = _split(path, "/")
    if parts is None:
        raise Refused(f"{path}: unbalanced parentheses or quotes")
    steps = []
    for part in parts:
        match = _STEP.fullmatch(part.strip())
        if not match:
            raise Refused(f"{path}: cannot read the step {part!r}")
        args = None
        if match["args"] is not None:
            words = _split(match["args"], ",")
            if words is None:
                raise Refused(f"{path}: cannot read the step {part!r}")
            args = [] if not match["args"].strip() else [_unquote(word) for word in words]
        index = int(match["index"]) if match["index"] is not None else None
        steps.append(Step(part.strip(), match["kind"], args, index))
    return steps


def label(group) -> str:
    return f"{group.kind}({', '.join(str(a) for a in group.args)})"


def _matches(group, step):
    if group.kind != step.kind:
        return False
    return step.args is None or [str(a) for a in group.args] == step.args


def find(library: Group, path: str) -> tuple[Group, Simple]:
    """The group and the simple attribute that path names, or a refusal naming the path."""
    steps = parse_path(path)

    # The root may be named, as library or library(name)
    group = library
    first = steps[0]
    if len(steps) > 1 and first.kind == library.kind:
        if first.index is not None or not _matches(library, first):
            raise Refused(f"{path}: the library is {label(library)}")
        steps = steps[1:]

    *walk, last = steps
    for step in walk:
        found = [g for g in group.groups() if _matches(g, step)]
        if not found:
            raise Refused(f"{path}: no {step.text} in {label(group)}")
        if step.index is not None:
            if step.index >= len(found):
                raise Refused(f"{path}: {step.text} is past the end, "
                              f"{label(group)} has {len(found)} such groups")
            group = found[step.index]
        elif len(found) > 1:
            raise Refused(f"{path}: {step.text} fits {len(found)} groups in {label(group)}, "
                          f"pick one with {step.text}[0] to {step.text}[{len(found) - 1}]")
        else:
            group = found[0]

    if last.args is not None or last.index is not None:
        raise Refused(f"{path}: the last step must be the name of a simple attribute")
    name = last.kind
    simple = [e for e in group.entries if isinstance(e, Simple) and e.name == name]
    if len(simple) == 1:
        return group, simple[0]
    if len(simple) > 1:
        raise Refused(f"{path}: {name} appears {len(simple)} times in {label(group)}")
    if any(isinstance(e, Complex) and e.name == name for e in group.entries):
        raise Refused(f"{path}: {name} is a complex attribute, only simple attributes can be edited")
    if group.groups(name):
        raise Refused(f"{path}: {name} is a group, only simple attributes can be edited")
    raise Refused(f"{path}: no attribute {name} in {label(group)}")


def split_assignment(text) -> tuple[str, str]:
    parts = _split(text, "=")
    if parts is not None and len(parts) > 1:
        return parts[0].strip(), "=".join(parts[1:])

    # Unbalanced text is split at its first '=', and the path or value check names the fault
    if parts is None and "=" in text:
        path, value = text.split("=", 1)
        return path.strip(), value
    raise Refused(f"--set needs PATH=VALUE, not {text!r}")


def edit(library: Group, sets=(), removes=(), rename=None) -> Group:
    """A changed copy of library; the library itself stays as it was."""
    if not sets and not removes and rename is None:
        raise Refused("nothing to edit, give --set, --remove or --rename")
    result = library.copy()

    # Targets first, so that one attribute named twice is refused
    targets = {}
    changes = []
    for path, value in [(p, v) for p, v in sets] + [(p, None) for p in removes]:
        group, entry = find(result, path)
        if id(entry) in targets:
            raise Refused(f"{path}: names the same attribute as {targets[id(entry)]}")
        targets[id(entry)] = path
        changes.append((path, group, entry, value))

    for path, group, entry, value in changes:
        if value is None:
            group.entries = [e for e in group.entries if e is not entry]
            continue
        quoted = entry.quoted
        if len(value) >= 2 and value[0] == value[-1] == '"':
            value, quoted = value[1:-1], True
        if to_number(entry.value) is not None and to_number(value) is None:
            raise Refused(f"{path}: {entry.value} is a number, {value!r} is not")
        try:
            format_value(value, quoted)
        except LibertyError as problem:
            raise Refused(f"{path}: {problem}") from None
        entry.value, entry.quoted = value, quoted

    if rename is not None:
        if not rename.strip():
            raise Refused("--rename needs a name")
        try:
            format_value(rename, False)
        except LibertyError as problem:
            raise Refused(f"--rename: {problem}") from None
        if result.args:
            result.args[0] = rename
        else:
            result.args = [rename]
    return result


def edit_file(path, out_path, sets=(), removes=(), rename=None) -> Group:
    result = edit(read_library(path), sets, removes, rename)
    write_file(result, out_path)
    return result
