"""Side states of an arc from the cell's function, and how a state is written in Liberty."""

from ..liberty.function import vectors


def sensitising_states(function, pin, inputs):
    """[(side levels, sense)] under which the output follows pin; sense is 'positive_unate' or 'negative_unate'."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in vectors(others):
        low, high = function({**side, pin: 0}), function({**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def when_text(side):
    return "&".join(name if level else f"!{name}" for name, level in side.items())


def sdf_text(side):
    return " && ".join(f"{name} == 1'b{level}" for name, level in side.items())
