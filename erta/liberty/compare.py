"""Deep comparison of two Liberty models."""

from __future__ import annotations

from collections import Counter

from .model import Complex, Define, Group, LibertyError, Simple, numbers, to_number


def _text(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return format(value, ".6g")
    return str(value)


def _show(value) -> str:
    if isinstance(value, str) and to_number(value) is None:
        return f'"{value}"'
    return _text(value)


def numbers_equal(x: float, y: float) -> bool:
    # Floats set in memory are written with six significant digits, so two
    # numbers that agree to that precision are the same Liberty value
    return x == y or format(x, ".6g") == format(y, ".6g")


def values_equal(a, b) -> bool:
    if _text(a) == _text(b):
        return True
    x, y = to_number(a), to_number(b)
    return x is not None and y is not None and numbers_equal(x, y)


def _number_list(value):
    if not isinstance(value, str) or not value:
        return None
    try:
        return numbers(value)
    except LibertyError:
        return None


def _is_table(group) -> bool:
    names = {e.name for e in group.entries if isinstance(e, Complex)}
    return "values" in names


def _argument_key(args):
    return tuple(_text(v) if to_number(v) is None else format(to_number(v), ".6g") for v in args)


def _keyed(group):
    """(key, label, entry) for every entry, keys unique within the group."""
    bases = []
    for entry in group.entries:
        if isinstance(entry, Simple):
            bases.append((("attribute", entry.name), entry.name, False))
        elif isinstance(entry, Complex):
            bases.append((("attribute", "()", entry.name), entry.name, False))
        elif isinstance(entry, Define):
            bases.append((("define",), "define", False))
        elif not entry.args or _is_table(entry):
            # Tables are known by their kind, their argument is only the template
            bases.append((("group", entry.kind), entry.kind, not entry.args))
        else:
            label = f"{entry.kind}({','.join(_text(v) for v in entry.args)})"
            bases.append((("group", entry.kind, _argument_key(entry.args)), label, False))

    totals = Counter(base for base, _, _ in bases)
    seen = Counter()
    result = []
    for entry, (base, label, always_number) in zip(group.entries, bases):
        occurrence = seen[base]
        seen[base] += 1
        if always_number or totals[base] > 1:
            label = f"{label}[{occurrence}]"
        result.append((base + (occurrence,), label, entry))
    return result


def _noun(entry) -> str:
    if isinstance(entry, Group):
        return "group"
    if isinstance(entry, Define):
        return "define"
    return "attribute"


def _compare_complex(a, b, path):
    if len(a.values) != len(b.values):
        return f"{path}: {len(a.values)} values != {len(b.values)} values"

    always_index = a.name == "values" or len(a.values) > 1
    for position, (x, y) in enumerate(zip(a.values, b.values)):
        if values_equal(x, y):
            continue
        where = f"{path}[{position}]" if always_index else path
        list_x, list_y = _number_list(x), _number_list(y)
        if list_x is None or list_y is None:
            return f"{where}: {_show(x)} != {_show(y)}"
        if len(list_x) == 1 and len(list_y) == 1:
            return f"{where}: {_text(list_x[0])} != {_text(list_y[0])}"
        if len(list_x) != len(list_y):
            return f"{where}: {len(list_x)} numbers != {len(list_y)} numbers"
        for column, (u, v) in enumerate(zip(list_x, list_y)):
            if not numbers_equal(u, v):
                return f"{where}[{column}]: {_text(u)} != {_text(v)}"
    return None


def _compare_group(a, b, path):
    if a.kind != b.kind:
        return f"{path}: group kind {a.kind} != {b.kind}"
    if len(a.args) != len(b.args) or not all(values_equal(x, y) for x, y in zip(a.args, b.args)):
        shown_a = ", ".join(_text(v) for v in a.args)
        shown_b = ", ".join(_text(v) for v in b.args)
        return f"{path}: arguments ({shown_a}) != ({shown_b})"

    keyed_a, keyed_b = _keyed(a), _keyed(b)
    by_key_a = {key: (label, entry) for key, label, entry in keyed_a}
    by_key_b = {key: (label, entry) for key, label, entry in keyed_b}

    # Presence
    for key, label, entry in keyed_a:
        if key not in by_key_b:
            return f"{path}/{label}: {_noun(entry)} missing in b"
    for key, label, entry in keyed_b:
        if key not in by_key_a:
            return f"{path}/{label}: {_noun(entry)} missing in a"

    # Order
    for position, ((key_a, label_a, _), (key_b, label_b, _)) in enumerate(zip(keyed_a, keyed_b)):
        if key_a != key_b:
            return (f"{path}: order differs at entry {position}, "
                    f"a has {label_a} where b has {label_b}")

    # Contents
    for key, label, x in keyed_a:
        y = by_key_b[key][1]
        where = f"{path}/{label}"
        if isinstance(x, Simple):
            if not values_equal(x.value, y.value):
                return f"{where}: {_show(x.value)} != {_show(y.value)}"
        elif isinstance(x, Complex):
            found = _compare_complex(x, y, where)
            if found:
                return found
        elif isinstance(x, Define):
            if [_text(v) for v in x.values] != [_text(v) for v in y.values]:
                return f"{where}: ({', '.join(map(_text, x.values))}) != ({', '.join(map(_text, y.values))})"
        else:
            found = _compare_group(x, y, where)
            if found:
                return found
    return None


def first_difference(a: Group, b: Group) -> str | None:
    if not isinstance(a, Group) or not isinstance(b, Group):
        raise LibertyError("first_difference compares two Group objects")
    root = f"{a.kind}({','.join(_text(v) for v in a.args)})" if a.args else a.kind
    return _compare_group(a, b, root)
