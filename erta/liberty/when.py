"""A group's `when` read as a Boolean function of the pins, so that a state finds its group by value."""

from __future__ import annotations

from .function import Function, FunctionError, vectors
from .model import LibertyError


def _where(group):
    return f"{group.kind} ({group.name})" if group.name else group.kind


def condition(group) -> Function | None:
    """The group's when, or None for a group without one."""
    text = group.get("when")
    if text is None:
        return None
    try:
        return Function(str(text))
    except FunctionError as error:
        raise LibertyError(f"{_where(group)} when {str(text)!r}: {error}") from None


def holds(function, levels, where="when") -> bool:
    try:
        return bool(function(levels))
    except FunctionError as error:
        raise LibertyError(f"{where} {function.text!r}: {error}") from None


def group_for(groups, levels):
    """The one group with a when that holds at levels ({pin: 0 or 1}), or None where no when holds.
    Groups without a when are passed over, and two whose when holds are an error."""
    found = []
    for group in groups:
        function = condition(group)
        if function is not None and holds(function, levels, f"{_where(group)} when"):
            found.append(group)
    if len(found) > 1:
        shown = " and ".join(repr(str(group.get("when"))) for group in found)
        raise LibertyError(f"{shown} both hold at {state_text(levels)}")
    return found[0] if found else None


def allowed(function, pins) -> set[tuple]:
    """The levels of pins, in that order, at which function holds."""
    return {tuple(levels[name] for name in pins) for levels in vectors(pins) if holds(function, levels)}


def state_text(levels) -> str:
    return "&".join(name if level else f"!{name}" for name, level in levels.items()) or "no side inputs"
