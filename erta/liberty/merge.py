"""Join complete Liberty libraries that share one header."""

from __future__ import annotations

import copy

from .compare import first_difference
from .model import Complex, Group, LibertyError, Simple, numbers, to_number
from .parser import parse_file
from .writer import write_file


class MergeError(LibertyError):
    pass


UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "capacitive_load_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
THRESHOLD_PREFIXES = (
    "input_threshold_pct_",
    "output_threshold_pct_",
    "slew_lower_threshold_pct_",
    "slew_upper_threshold_pct_",
)
NOMINAL = ("nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions")


def is_template(entry) -> bool:
    return isinstance(entry, Group) and entry.kind.endswith("_template")


def _source(library, position):
    return library.source or f"<library {position} {library.name}>"


def _normal(value):
    """Numbers and number lists become tuples of six-digit text, so 0.10 equals 0.1."""
    if isinstance(value, bool):
        return "true" if value else "false"
    number = to_number(value)
    if number is not None:
        return (format(number, ".6g"),)
    if isinstance(value, str):
        try:
            found = numbers(value)
        except LibertyError:
            return value
        if found:
            return tuple(format(x, ".6g") for x in found)
    return str(value)


def _attribute(group, name):
    found = []
    for entry in group.entries:
        if isinstance(entry, Simple) and entry.name == name:
            found.append(_normal(entry.value))
        elif isinstance(entry, Complex) and entry.name == name:
            found.append(tuple(_normal(v) for v in entry.values))
    return tuple(found)


def _show(group, name):
    shown = []
    for entry in group.entries:
        if isinstance(entry, Simple) and entry.name == name:
            shown.append(str(entry.value))
        elif isinstance(entry, Complex) and entry.name == name:
            shown.append("(" + ", ".join(str(v) for v in entry.values) + ")")
    return " ".join(shown) if shown else "missing"


def _attribute_names(group, accept):
    names = []
    for entry in group.entries:
        if isinstance(entry, (Simple, Complex)) and accept(entry.name) and entry.name not in names:
            names.append(entry.name)
    return names


class _Check:
    def __init__(self, first, first_source, other, other_source):
        self.first, self.other = first, other
        self.first_source, self.other_source = first_source, other_source

    def refuse(self, what):
        raise MergeError(f"cannot merge {self.other_source} into {self.first_source}: {what}")

    def same(self, group_a, group_b, names, where=""):
        for name in names:
            a, b = _attribute(group_a, name), _attribute(group_b, name)
            if a != b:
                self.refuse(f"{where}{name} differs ({_show(group_a, name)} in {self.first_source}, "
                            f"{_show(group_b, name)} in {self.other_source})")

    def union(self, accept, group_a=None, group_b=None):
        group_a = group_a if group_a is not None else self.first
        group_b = group_b if group_b is not None else self.other
        names = _attribute_names(group_a, accept)
        names += [n for n in _attribute_names(group_b, accept) if n not in names]
        return names

    def header(self):
        self.same(self.first, self.other, UNITS)

        thresholds = self.union(
            lambda n: n.startswith(THRESHOLD_PREFIXES) or n == "slew_derate_from_library")
        self.same(self.first, self.other, thresholds)

        self.same(self.first, self.other, NOMINAL)
        self.operating_conditions()

        maps_a = sorted(_attribute(self.first, "voltage_map"), key=repr)
        maps_b = sorted(_attribute(self.other, "voltage_map"), key=repr)
        if maps_a != maps_b:
            self.refuse(f"voltage_map differs ({_show(self.first, 'voltage_map')} in {self.first_source}, "
                        f"{_show(self.other, 'voltage_map')} in {self.other_source})")

    def operating_conditions(self):
        groups_a = {g.name: g for g in self.first.groups("operating_conditions")}
        groups_b = {g.name: g for g in self.other.groups("operating_conditions")}
        for name in list(groups_a) + [n for n in groups_b if n not in groups_a]:
            if name not in groups_b:
                self.refuse(f"operating_conditions ({name}) is missing in {self.other_source}")
            if name not in groups_a:
                self.refuse(f"operating_conditions ({name}) is missing in {self.first_source}")
            a, b = groups_a[name], groups_b[name]
            names = self.union(lambda n: True, a, b)
            self.same(a, b, names, f"operating_conditions ({name}) ")

            # Nested groups such as power rails must match exactly
            nested_a = [g for g in a.entries if isinstance(g, Group)]
            nested_b = [g for g in b.entries if isinstance(g, Group)]
            if len(nested_a) != len(nested_b):
                self.refuse(f"operating_conditions ({name}) has other subgroups")
            for x, y in zip(nested_a, nested_b):
                found = first_difference(x, y)
                if found:
                    self.refuse(f"operating_conditions ({name}) {found}")

    def template(self, kept, kept_source, template):
        """Two templates of one name must hold the same, since every table that names either reads its
        missing axes from the one that is kept."""
        def refuse(what):
            raise MergeError(f"cannot merge {self.other_source} with {kept_source}: "
                             f"{template.kind} ({template.name}) {what}")

        for name in self.union(lambda n: True, kept, template):
            a, b = _attribute(kept, name), _attribute(template, name)
            if a != b:
                refuse(f"{name} differs ({_show(kept, name)} in {kept_source}, {_show(template, name)} in "
                       f"{self.other_source})")
        nested_a = [g for g in kept.entries if isinstance(g, Group)]
        nested_b = [g for g in template.entries if isinstance(g, Group)]
        if len(nested_a) != len(nested_b):
            refuse("has other subgroups")
        for x, y in zip(nested_a, nested_b):
            found = first_difference(x, y)
            if found:
                refuse(found)


def _tables(group):
    """Every table group below group: a group with values that names a template."""
    for entry in group.groups():
        if entry.args and any(isinstance(e, Complex) and e.name == "values" for e in entry.entries):
            yield entry
        else:
            yield from _tables(entry)


def merge(libraries: list[Group], name: str) -> Group:
    if not libraries:
        raise MergeError("nothing to merge")
    sources = [_source(library, position) for position, library in enumerate(libraries)]
    for library, source in zip(libraries, sources):
        if not isinstance(library, Group) or library.kind != "library":
            raise MergeError(f"{source}: top group is not a library")

    first, first_source = libraries[0], sources[0]

    # Templates, one copy of each name
    templates = {}
    extra_templates = []
    for position, (library, source) in enumerate(zip(libraries, sources)):
        check = _Check(first, first_source, library, source)
        if position:
            check.header()
        for template in filter(is_template, library.entries):
            key = (template.kind, template.name)
            if key in templates:
                kept, kept_source = templates[key]
                check.template(kept, kept_source, template)
                continue
            templates[key] = (template, source)
            if position:
                extra_templates.append(template)

    # Cells, refusing a name seen before
    cells = []
    owners = {}
    for library, source in zip(libraries, sources):
        for cell in library.groups("cell"):
            if cell.name in owners:
                if owners[cell.name] == source:
                    raise MergeError(f"cannot merge {source}: cell {cell.name} appears twice")
                raise MergeError(
                    f"cannot merge {source} with {owners[cell.name]}: "
                    f"cell {cell.name} is in both")
            owners[cell.name] = source
            cells.append(cell)

            # Each table's template must be in the merged header
            for table in _tables(cell):
                if table.name != "scalar" and not any(name == table.name for _, name in templates):
                    raise MergeError(f"cannot merge {source}: {table.kind} of cell {cell.name} names the template "
                                     f"{table.name}, which no library defines")

    # Header of the first library with the added templates after its own
    header = [entry for entry in first.entries
              if not (isinstance(entry, Group) and entry.kind == "cell")]
    last_template = max((i for i, e in enumerate(header) if is_template(e)), default=len(header) - 1)
    header[last_template + 1:last_template + 1] = extra_templates

    return Group("library", [name], copy.deepcopy(header + cells))


def merge_files(paths, out_path, name, comment=None) -> Group:
    paths = list(paths)
    if not paths:
        raise MergeError("nothing to merge")
    libraries = [parse_file(path) for path in paths]
    merged = merge(libraries, name)
    if comment is not None:
        merged.set("comment", comment, True)
    write_file(merged, out_path)
    return merged
