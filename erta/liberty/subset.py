"""A library cut down to some of its cells."""

from __future__ import annotations

import copy

from .model import Complex, Group, LibertyError
from .parser import parse_file
from .writer import write_file


class Refused(LibertyError):
    pass


def read_library(path) -> Group:
    library = parse_file(path)
    if library.kind != "library":
        raise Refused(f"{path}: top group is {library.kind} ({library.name}), not library")
    return library


def subset(library: Group, names, drop=()) -> Group:
    names = list(dict.fromkeys(names))
    if not names:
        raise Refused("no cell named for the subset")

    present = {cell.name for cell in library.groups("cell")}
    missing = [name for name in names if name not in present]
    if missing:
        where = library.source or f"library {library.name}"
        raise Refused(f"{where}: no cell {', '.join(missing)}")

    # Header and templates stay whole, cells keep their file order
    wanted = set(names)
    kept = [entry for entry in library.entries
            if not (isinstance(entry, Group) and entry.kind == "cell") or entry.name in wanted]
    result = Group(library.kind, library.args, copy.deepcopy(kept))
    result.args_quoted = library.args_quoted
    if drop:
        _drop(result, list(dict.fromkeys(drop)))
    return result


def _template_names(group):
    """Templates that group and the tables below it name."""
    found = set()
    if group.args and any(isinstance(entry, Complex) and entry.name == "values" for entry in group.entries):
        found.add(group.name)
    for entry in group.groups():
        found |= _template_names(entry)
    return found


def _drop(library, kinds):
    """Removes every group of these kinds from the cells, and the templates that only those groups named."""
    if "cell" in kinds:
        raise Refused("--drop removes groups inside the cells; name the cells to keep with --cells")
    counts = {kind: 0 for kind in kinds}
    named = set()

    def walk(group):
        kept = []
        for entry in group.entries:
            if isinstance(entry, Group) and entry.kind in counts:
                counts[entry.kind] += 1
                named.update(_template_names(entry))
                continue
            if isinstance(entry, Group):
                walk(entry)
            kept.append(entry)
        group.entries = kept

    cells = library.groups("cell")
    for cell in cells:
        walk(cell)
    absent = [kind for kind, count in counts.items() if not count]
    if absent:
        raise Refused(f"no {', '.join(absent)} group in {', '.join(cell.name for cell in cells)}")

    still = set().union(*(_template_names(cell) for cell in cells))
    library.entries = [entry for entry in library.entries
                       if not (isinstance(entry, Group) and entry.kind.endswith("_template")
                               and entry.name in named - still)]


def subset_file(path, names, out_path, drop=()) -> Group:
    result = subset(read_library(path), names, drop)
    write_file(result, out_path)
    return result
