"""Command line of ERTA."""

import argparse
import sys
import tomllib
from pathlib import Path

from .corners import CornerError
from .kit import KIT, KitError
from .liberty.model import Complex, Group, LibertyError, Simple


def _sample(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SystemExit(f"erta: {path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"erta: {path}: {error}") from None
    if not isinstance(table.get("cells"), list) or not isinstance(table.get("corners"), list):
        raise SystemExit(f"erta: {path}: needs lists 'cells' and 'corners'")
    return table


def command_characterise(arguments):
    from .characterise.run import characterise
    from .kit import Kit

    kit = Kit(arguments.kit)
    runs, written = characterise(arguments.corner, arguments.cells, Path(arguments.build), arguments.workers, kit)
    left_out = [run.info.name for run in runs if run.error]
    print(f"erta: wrote {len(written)} cell libraries at {arguments.corner}"
          + (f"; left out: {', '.join(left_out)}" if left_out else ""))
    return 0


def command_merge(arguments):
    from .characterise.library import library_name
    from .corners import corner
    from .liberty.merge import merge_files

    place = corner(arguments.corner)
    folder = Path(arguments.build) / "cells" / place.name
    paths, left_out = [], []
    for name in arguments.cells:
        lib, miss = folder / f"{name}.lib", folder / f"{name}.miss"
        if lib.is_file():
            paths.append(lib)
        elif miss.is_file():
            left_out.append(f"{name} ({miss.read_text().strip()})")
        else:
            raise SystemExit(f"erta: {lib}: not characterised")
    if not paths:
        raise SystemExit(f"erta: no cell library to merge at {place.name}")
    out = Path(arguments.build) / "lib" / f"{library_name(place)}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    cells = ", ".join(path.stem for path in paths)
    comment = (f"ERTA library {library_name(place)}: {cells}, characterised with ngspice at {place.name} "
               f"({place.section}, {place.vdd:g} V, {place.temperature:g} C) on the kit's plain netlists. Fresh, no ageing. "
               f"Merged from build/cells/{place.name}/, whose files carry each cell's own notes.")
    if place.extrapolated:
        comment += " The device models are extrapolated past the kit's highest corner temperature."
    merge_files(paths, out, library_name(place), comment)
    print(f"erta: wrote {out} with {len(paths)} cells")
    for text in left_out:
        print(f"erta: left out of {out.name}: {text}")
    return 0


def command_sample(arguments):
    table = _sample(arguments.config)
    print(" ".join(table[arguments.list]))
    return 0


def command_subset(arguments):
    from .liberty.subset import subset_file

    result = subset_file(arguments.file, arguments.cells, arguments.output)
    print(f"erta: wrote {arguments.output} with {len(result.groups('cell'))} cells")
    return 0


def command_edit(arguments):
    from .liberty.edit import edit_file, split_assignment

    sets = [split_assignment(text) for text in arguments.set]
    edit_file(arguments.file, arguments.output, sets, arguments.remove, arguments.rename)
    print(f"erta: wrote {arguments.output}")
    return 0


def _count(group):
    groups, attributes = 1, 0
    for entry in group.entries:
        if isinstance(entry, Group):
            inner_groups, inner_attributes = _count(entry)
            groups += inner_groups
            attributes += inner_attributes
        elif isinstance(entry, (Simple, Complex)):
            attributes += 1
    return groups, attributes


def command_roundtrip(arguments):
    from .liberty import first_difference, parse_file, parse_text, write_text

    original = parse_file(arguments.file)
    again = parse_text(write_text(original), f"{arguments.file} (written)")
    difference = first_difference(original, again)
    if difference:
        print(f"erta: {arguments.file}: written text reads back differently: {difference}", file=sys.stderr)
        return 1
    groups, attributes = _count(original)
    print(f"erta: {arguments.file}: round trip equal, {groups} groups, {attributes} attributes")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erta", description="Aged Liberty for the SG13G2 standard cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("characterise", help="characterise cells at one corner")
    one.add_argument("--corner", required=True)
    one.add_argument("--cells", nargs="+", required=True)
    one.add_argument("--build", default="build")
    one.add_argument("--workers", type=int, default=None)
    one.add_argument("--kit", default=KIT)
    one.set_defaults(function=command_characterise)

    one = commands.add_parser("merge", help="merge per-cell libraries into one library per corner")
    one.add_argument("--corner", required=True)
    one.add_argument("--cells", nargs="+", required=True)
    one.add_argument("--build", default="build")
    one.set_defaults(function=command_merge)

    one = commands.add_parser("sample", help="print the cells or corners of a sample file")
    one.add_argument("config")
    one.add_argument("list", choices=("cells", "corners"))
    one.set_defaults(function=command_sample)

    one = commands.add_parser("subset", help="keep some cells of a library, with its whole header")
    one.add_argument("file")
    one.add_argument("--cells", nargs="+", required=True)
    one.add_argument("-o", "--output", required=True)
    one.set_defaults(function=command_subset)

    one = commands.add_parser("edit", help="set or remove simple attributes, rename the library")
    one.add_argument("file")
    one.add_argument("-o", "--output", required=True)
    one.add_argument("--set", action="append", default=[], metavar="PATH=VALUE",
                     help="for example cell(sg13g2_inv_1)/pin(A)/capacitance=0.004")
    one.add_argument("--remove", action="append", default=[], metavar="PATH",
                     help="for example library/default_max_transition")
    one.add_argument("--rename", metavar="NAME")
    one.set_defaults(function=command_edit)

    one = commands.add_parser("roundtrip", help="check that a library reads back the same after writing")
    one.add_argument("file")
    one.set_defaults(function=command_roundtrip)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (KitError, CornerError, LibertyError) as error:
        print(f"erta: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
