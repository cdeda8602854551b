"""A library cut down to some of its cells."""

from __future__ import annotations

import copy

from .model import Group, LibertyError
from .parser import parse_file
from .writer import write_file


class Refused(LibertyError):
    pass


def read_library(path) -> Group:
    library = parse_file(path)
    if library.kind != "library":
        raise Refused(f"{path}: top group is {library.kind} ({library.name}), not library")
    return library


def subset(library: Group, names) -> Group:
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
    return result


def subset_file(path, names, out_path) -> Group:
    result = subset(read_library(path), names)
    write_file(result, out_path)
    return result
