"""Command line of ERTA."""

import argparse
import sys
import tomllib
from pathlib import Path

from .build import DEFAULT, at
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
    from .ageing.parameters import AgeingError
    from .characterise.run import characterise
    from .kit import Kit

    from .characterise.run import AgedNetlistError

    kit = Kit(arguments.kit)
    try:
        ages = list(arguments.ages or ())
        if arguments.training:
            from .ageing.training import design_file, read

            ages += [label for label, _ in read(design_file(arguments.build, arguments.corner)).places]
        runs, written = characterise(arguments.corner, arguments.cells, Path(arguments.build), arguments.workers, kit,
                                     ages=list(dict.fromkeys(ages)))
    except AgedNetlistError as error:
        print(f"erta: {error}", file=sys.stderr)
        return 2
    except AgeingError as error:
        print(f"erta: {error}", file=sys.stderr)
        return 2
    left_out = [f"{run.info.name}{' at ' + run.age if run.age else ''}" for run in runs if run.error]
    print(f"erta: wrote {len(written)} cell libraries at {arguments.corner}"
          + (f" and {', '.join(arguments.ages)}" if arguments.ages else "")
          + (f"; left out: {', '.join(left_out)}" if left_out else ""))
    return 0


def command_age(arguments):
    from .ageing.parameters import AgeingError
    from .ageing.run import age
    from .kit import Kit

    try:
        files = {name: value for name, value in (("parameters_file", arguments.parameters),
                                                 ("probabilities_file", arguments.probabilities)) if value}
        written = age(arguments.corner, arguments.cells, arguments.ages, Path(arguments.build), arguments.workers,
                      Kit(arguments.kit), training=arguments.training, **files)
    except AgeingError as error:
        print(f"erta: {error}", file=sys.stderr)
        return 2
    print(f"erta: wrote {len(written)} aged netlists at {arguments.corner}")
    return 0


def command_derate(arguments):
    from .ageing.derate import DerateError, derate, summary_line

    try:
        files = {"parameters": arguments.parameters} if arguments.parameters else {}
        written = derate(arguments.corner, arguments.age, arguments.cells, Path(arguments.build), **files)
    except DerateError as error:
        print(f"erta: {error}", file=sys.stderr)
        return 2
    for cell in written.cells:
        print(f"erta: {summary_line(cell)}")
    for cell, reason in written.left_out.items():
        print(f"erta: left out {cell} ({reason})")
    count = len(written.cells)
    print(f"erta: wrote {count} derate file{'' if count == 1 else 's'} and {written.report}")
    return 0


def command_fit(arguments):
    from .ageing.scale import ScaleError, fit_corner

    from .ageing.derate import DerateError, derate
    from .ageing.training import PREFIX, TrainingError, design_file, read

    try:
        files = {"parameters_file": arguments.parameters} if arguments.parameters else {}
        if arguments.derates:
            # An age's derate files are erta derate's of that age, whose report covers all its cells
            for label, _ in read(design_file(arguments.build, arguments.corner)).places:
                if not label.startswith(PREFIX):
                    continue
                done = derate(arguments.corner, label, arguments.cells, Path(arguments.build), **{
                    "parameters": arguments.parameters} if arguments.parameters else {})
                print(f"erta: wrote {done.report}")
        written = fit_corner(arguments.corner, arguments.cells, Path(arguments.build), **files)
    except (ScaleError, DerateError, TrainingError) as error:
        print(f"erta: {error}", file=sys.stderr)
        return 2
    for path in written.paths:
        print(f"erta: wrote {path}")
    print(f"erta: wrote {written.report}")
    return 0


def command_scale(arguments):
    from .ageing.scale import ScaleError, scale

    try:
        files = {"parameters_file": arguments.parameters} if arguments.parameters else {}
        written = scale(arguments.corner, arguments.age, arguments.cells, Path(arguments.build), **files)
    except ScaleError as error:
        print(f"erta: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"erta: wrote {path}")
    return 0


def command_groups(arguments):
    if bool(arguments.ages) != bool(arguments.aged_at):
        raise SystemExit("erta: --ages and --aged-at go together")
    from .characterise import groups
    from .characterise.run import settle
    from .kit import Kit

    from .characterise.run import AgedNetlistError

    corners = list(dict.fromkeys(arguments.corners))
    try:
        found, places = settle(corners, arguments.cells, Path(arguments.build), arguments.workers, Kit(arguments.kit),
                               ages=arguments.ages or (), aged_corners=arguments.aged_at or ())
    except (groups.GroupError, AgedNetlistError) as error:
        raise SystemExit(f"erta: {error}") from None
    command = f"erta groups --corners {' '.join(corners)} --cells {' '.join(arguments.cells)}"
    if arguments.ages:
        command += f" --ages {' '.join(arguments.ages)} --aged-at {' '.join(arguments.aged_at)}"
    output = Path(arguments.output)
    output.write_text(groups.text(found, places, command) + "\n")
    shared = sum(len(cell_groups) for _, cell_groups in found)
    print(f"erta: wrote {output} with {shared} shared timing groups of {len(found)} cells over {len(places)} corners "
          "and ages")
    return 0


def command_merge(arguments):
    from .characterise.figures import FiguresError, left_out as left_out_tables
    from .characterise.library import library_notes
    from .corners import corner
    from .liberty import merge, parse_file, write_file

    if arguments.scaled and not arguments.age:
        raise SystemExit("erta: --scaled needs --age")
    place = corner(arguments.corner)
    layout = at(arguments.build, place.name, arguments.age, arguments.scaled)
    folder = layout.cells
    paths, left_out = [], []
    for name in arguments.cells:
        lib, miss = layout.cell_library(name), layout.cell_miss(name)
        if lib.is_file():
            paths.append(lib)
        elif miss.is_file():
            left_out.append(f"{name} ({miss.read_text().strip()})")
        else:
            raise SystemExit(f"erta: {lib}: not characterised")
    if not paths:
        raise SystemExit(f"erta: no cell library to merge at {place.name}")
    out = layout.library
    out.parent.mkdir(parents=True, exist_ok=True)
    cells = ", ".join(path.stem for path in paths)
    libraries = [parse_file(path) for path in paths]
    ageing = "Fresh, no ageing."
    if arguments.age:
        block = merged_assumptions(arguments, paths, libraries)
    if arguments.scaled:
        ageing = (f"Aged to {arguments.age} by scaling the tables of the fresh library erta_{place.name} with "
                  "derates fitted in the two BTI shifts (erta fit, erta scale). The tables are scaled, not "
                  f"simulated, and pin capacitances are those of the fresh library. {block} Each cell's file in "
                  f"{folder}/ gives the shift pair of the age, the training pairs and the fit's worst residual.")
    elif arguments.age:
        ageing = (f"Aged to {arguments.age} by BTI threshold shifts in series with the gates (erta age), on the grids "
                  f"and at the time steps of the fresh library erta_{place.name}. {block} Each cell's file in "
                  f"{folder}/ gives its pin probabilities and the shift of each device.")
    source = ("scaled from cells characterised with ngspice" if arguments.scaled else "characterised with ngspice")
    comment = (f"ERTA library {layout.library_name}: {cells}, {source} at {place.name} "
               f"({place.section}, {place.vdd:g} V, {place.temperature:g} C) on the kit's plain netlists. {ageing} "
               f"Merged from {folder}/, whose files carry each cell's own notes.")
    if place.extrapolated:
        comment += " The device models are extrapolated past the kit's highest corner temperature."
    merged = merge(libraries, layout.library_name)
    try:
        notes = library_notes(merged, left_out_tables())
    except FiguresError as error:
        raise SystemExit(f"erta: {error}") from None
    merged.set("comment", " ".join([comment, *notes]), True)
    write_file(merged, out)
    print(f"erta: wrote {out} with {len(paths)} cells")
    for text in left_out:
        print(f"erta: left out of {out.name}: {text}")
    return 0


def merged_assumptions(arguments, paths, libraries):
    """The ageing assumptions of an aged or scaled merge, as one line of text. Every cell file must carry the same
    block, because a library holds one set of assumptions."""
    from .ageing.parameters import PARAMETERS, AgeingError, assumptions, load

    source = arguments.parameters or PARAMETERS
    try:
        # A Liberty string cannot hold a double quote, and the assumptions quote the paper's title
        block = " ".join(assumptions(load(source), arguments.age)).replace('"', "'")
    except AgeingError as error:
        raise SystemExit(f"erta: {error}") from None
    for path, library in zip(paths, libraries):
        if block not in str(library.get("comment") or ""):
            raise SystemExit(f"erta: {path}: its comment does not carry the ageing assumptions of {source} at "
                             f"{arguments.age}, so it was aged with other ones")
    return block


def command_sample(arguments):
    table = _sample(arguments.config)
    print(" ".join(table[arguments.list]))
    return 0


def command_subset(arguments):
    from .liberty.subset import subset_file

    result = subset_file(arguments.file, arguments.cells, arguments.output, arguments.drop)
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


def build_parser():
    parser = argparse.ArgumentParser(
        prog="erta", description="Liberty for the IHP SG13G2 standard cells, characterised with ngspice.",
        epilog="make runs characterise and merge for the cells and corners of a sample file (SAMPLE=config/ci.toml "
               "by default). Run 'erta COMMAND --help' for the options of each command.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    one = commands.add_parser(
        "characterise", help="characterise cells at one corner",
        description="Simulate every arc, capacitance, leakage state and energy of the named cells at one corner with "
                    "ngspice on the kit's own netlists, and write one Liberty file per cell to "
                    "BUILD/cells/CORNER/CELL.lib. A cell that fails a point or misses the bound between grid points is "
                    "left out, with the reason in BUILD/cells/CORNER/CELL.miss.",
        epilog="Example: erta characterise --corner slow_1p08V_125C --cells sg13g2_inv_1 sg13g2_nand2_1 --workers 4")
    one.add_argument("--corner", required=True,
                     help="a corner of config/corners.toml, for example slow_1p08V_125C or typ_1p20V_25C")
    one.add_argument("--cells", nargs="+", required=True, metavar="CELL",
                     help="kit cell names, for example sg13g2_inv_1 sg13g2_o21ai_1")
    one.add_argument("--build", default=str(DEFAULT),
                     help="folder for netlists, run folders, the result cache and the written files (default: build)")
    one.add_argument("--workers", type=int, default=None,
                     help="ngspice worker processes, one thread each (default: every core this process may use)")
    one.add_argument("--kit", default=KIT, help=f"the process kit under $PDK_ROOT; only {KIT} is known")
    one.add_argument("--ages", nargs="+", metavar="AGE",
                     help="also characterise the aged netlists of these ages (erta age writes them to "
                          "BUILD/netlist/CORNER_AGE) on the fresh grid and at the fresh time steps, written to "
                          "BUILD/cells/CORNER_AGE")
    one.add_argument("--training", action="store_true",
                     help="also characterise the derate fit's training places of BUILD/training/CORNER.toml (erta age "
                          "--training), which then refine the common grid for the scaled tables")
    one.set_defaults(function=command_characterise)

    one = commands.add_parser(
        "age", help="write aged netlists of cells at one corner",
        description="Find each transistor's BTI stress probability from DC operating points of the fresh cell in "
                    "every input vector, and write the cell's netlist with a DC source in series with each stressed "
                    "gate to BUILD/netlist/CORNER_AGE/CELL.sp, one folder per age.",
        epilog="Example: erta age --corner slow_1p08V_125C --cells sg13g2_o21ai_1 sg13g2_ebufn_2 --ages 1y 10y")
    one.add_argument("--corner", required=True,
                     help="a corner of config/corners.toml at the temperature of the ageing parameters")
    one.add_argument("--cells", nargs="+", required=True, metavar="CELL",
                     help="kit cell names, for example sg13g2_o21ai_1 sg13g2_ebufn_2")
    one.add_argument("--ages", nargs="+", metavar="AGE",
                     help="whole years or seconds, such as 1y 10y or 1e8s (default: the ages of the parameter file)")
    one.add_argument("--build", default=str(DEFAULT), help="folder for the netlists and run folders (default: build)")
    one.add_argument("--workers", type=int, default=None,
                     help="ngspice worker processes, one thread each (default: every core this process may use)")
    one.add_argument("--kit", default=KIT, help=f"the process kit under $PDK_ROOT; only {KIT} is known")
    one.add_argument("--parameters", help="the BTI parameter file (default: config/ageing.toml)")
    one.add_argument("--probabilities", help="the pin probability file (default: config/probabilities.toml)")
    one.add_argument("--training", action="store_true",
                     help="also write the netlists of the derate fit's training pairs that span the ages "
                          "(BUILD/netlist/CORNER_trainN, an age's own folder where its pair is one), and the pairs "
                          "to BUILD/training/CORNER.toml")
    one.set_defaults(function=command_age)

    one = commands.add_parser(
        "derate", help="write the derates of aged cell libraries over fresh ones",
        description="Pair every timing, internal_power and leakage_power group of BUILD/cells/CORNER/CELL.lib with "
                    "that of BUILD/cells/CORNER_AGE/CELL.lib, and write aged over fresh at every grid point to "
                    "BUILD/derate/CORNER_AGE/CELL.csv, with report.txt beside them. A cell whose fresh or aged "
                    "library was left out (a .miss file) is listed as left out.",
        epilog="Example: erta derate --corner slow_1p08V_125C --age 10y --cells sg13g2_o21ai_1 sg13g2_buf_8")
    one.add_argument("--corner", required=True, help="the fresh corner, for example slow_1p08V_125C")
    one.add_argument("--age", required=True, help="the age of the aged libraries, such as 10y or 1e8s")
    one.add_argument("--cells", nargs="+", required=True, metavar="CELL", help="kit cell names")
    one.add_argument("--build", default=str(DEFAULT), help="the build folder that holds cells/ (default: build)")
    one.add_argument("--parameters", help="the BTI parameter file (default: config/ageing.toml)")
    one.set_defaults(function=command_derate)

    one = commands.add_parser(
        "fit", help="fit the derates of cells in the two BTI shifts",
        description="Read the training places of BUILD/training/CORNER.toml (erta age --training) and each cell's "
                    "derate file at every place (BUILD/derate/CORNER_PLACE/CELL.csv, erta derate), fit each table "
                    "entry's derate as a quadratic in the NBTI and PBTI shifts, and write BUILD/fit/CORNER/CELL.csv "
                    "with report.txt beside them. A missing derate file stops the command.",
        epilog="Example: erta fit --corner slow_1p08V_125C --cells sg13g2_o21ai_1 sg13g2_buf_8")
    one.add_argument("--corner", required=True, help="the fresh corner, for example slow_1p08V_125C")
    one.add_argument("--cells", nargs="+", required=True, metavar="CELL", help="kit cell names to fit")
    one.add_argument("--build", default=str(DEFAULT),
                     help="the build folder that holds training/ and derate/ (default: build)")
    one.add_argument("--parameters", help="the BTI parameter file (default: config/ageing.toml)")
    one.add_argument("--derates", action="store_true",
                     help="first write the derate files of every training place that is no age (trainN), as erta "
                          "derate does; an age's derate files must come from erta derate of that age")
    one.set_defaults(function=command_fit)

    one = commands.add_parser(
        "scale", help="scale fresh cell libraries to an age by their fitted derates",
        description="Apply each cell's fit (BUILD/fit/CORNER/CELL.csv) at the shift pair of AGE to every table "
                    "entry and leakage value of its fresh library BUILD/cells/CORNER/CELL.lib, and write "
                    "BUILD/cells/CORNER_AGE_scaled/CELL.lib. An age outside the trained span, a fit trained on "
                    "another fresh library and an entry without its fitted row are refused.",
        epilog="Example: erta scale --corner slow_1p08V_125C --age 3y --cells sg13g2_o21ai_1 sg13g2_buf_8")
    one.add_argument("--corner", required=True, help="the fresh corner, for example slow_1p08V_125C")
    one.add_argument("--age", required=True, help="whole years or seconds, such as 3y or 1e8s")
    one.add_argument("--cells", nargs="+", required=True, metavar="CELL", help="kit cell names to scale")
    one.add_argument("--build", default=str(DEFAULT),
                     help="the build folder that holds cells/ and fit/ (default: build)")
    one.add_argument("--parameters", help="the BTI parameter file (default: config/ageing.toml)")
    one.set_defaults(function=command_scale)

    one = commands.add_parser(
        "groups", help="settle which side states share a timing group, over every corner",
        description="Probe every side state of the named cells at the smallest, middle and largest slew and load of "
                    "each corner, and write the groups of states that agree within 1% or 2 ps at every probe point of "
                    "every corner. Every characterisation reads the file, so all libraries of a cell write the same "
                    "when and sdf_cond strings, and each run checks its own probe against it.",
        epilog="Example: erta groups --corners slow_1p08V_125C typ_1p20V_25C --cells sg13g2_o21ai_1 --workers 4")
    one.add_argument("--corners", nargs="+", required=True, metavar="CORNER", help="every corner that is built")
    one.add_argument("--ages", nargs="+", metavar="AGE",
                     help="every age that is built, probed on the aged netlists (BUILD/netlist/CORNER_AGE, from "
                          "erta age) of every cell at each corner of --aged-at")
    one.add_argument("--aged-at", nargs="+", metavar="CORNER", help="the corners at which --ages are built")
    one.add_argument("--cells", nargs="+", required=True, metavar="CELL", help="kit cell names")
    one.add_argument("--build", default=str(DEFAULT), help="folder for netlists, run folders and the result cache")
    one.add_argument("--workers", type=int, default=None, help="ngspice worker processes (default: every core)")
    one.add_argument("--kit", default=KIT, help=f"the process kit under $PDK_ROOT; only {KIT} is known")
    one.add_argument("--output", default="config/groups.toml", help="the file to write (default: config/groups.toml)")
    one.set_defaults(function=command_groups)

    one = commands.add_parser(
        "merge", help="merge per-cell libraries into one library per corner",
        description="Join BUILD/cells/CORNER/CELL.lib of the named cells into BUILD/lib/erta_CORNER.lib with one "
                    "header. Cells that were left out (a .miss file) are listed and skipped. Headers that differ in "
                    "units, thresholds, operating conditions or a template of the same name are refused.")
    one.add_argument("--corner", required=True, help="the corner the cells were characterised at")
    one.add_argument("--age", help="merge the aged cells of this age (BUILD/cells/CORNER_AGE)")
    one.add_argument("--scaled", action="store_true",
                     help="merge the scaled cells of --age (BUILD/cells/CORNER_AGE_scaled, from erta scale) into "
                          "BUILD/lib/erta_CORNER_AGE_scaled.lib")
    one.add_argument("--cells", nargs="+", required=True, metavar="CELL", help="the cells to merge, in this order")
    one.add_argument("--parameters",
                     help="the BTI parameter file the cells of --age were aged with, whose assumptions the header "
                          "states (default: config/ageing.toml)")
    one.add_argument("--build", default=str(DEFAULT), help="the build folder that characterise wrote (default: build)")
    one.set_defaults(function=command_merge)

    one = commands.add_parser("sample", help="print the cells or corners of a sample file",
                              description="Print one list of a sample file (cells and corners, as in config/ci.toml) "
                                          "on one line, for make.")
    one.add_argument("config", help="a TOML file with lists 'cells' and 'corners'")
    one.add_argument("list", choices=("cells", "corners"), help="which list to print")
    one.set_defaults(function=command_sample)

    one = commands.add_parser("subset", help="keep some cells of a library, with its whole header",
                              description="Write a library that holds only the named cells of FILE and every header "
                                          "item and template of FILE, less the groups that --drop names. Works on "
                                          "any Liberty file, the kit's included.")
    one.add_argument("file", help="the Liberty file to read")
    one.add_argument("--cells", nargs="+", required=True, metavar="CELL", help="the cells to keep")
    one.add_argument("--drop", nargs="+", default=[], metavar="KIND",
                     help="remove every group of these kinds from the kept cells, for example internal_power "
                          "leakage_power, with the templates that only they named; each kind must be found")
    one.add_argument("-o", "--output", required=True, help="the Liberty file to write")
    one.set_defaults(function=command_subset)

    one = commands.add_parser("edit", help="set or remove simple attributes, rename the library",
                              description="Change simple attributes of a Liberty file by path and write the result. "
                                          "A path names groups by kind and name, separated by '/'.")
    one.add_argument("file", help="the Liberty file to read")
    one.add_argument("-o", "--output", required=True, help="the Liberty file to write")
    one.add_argument("--set", action="append", default=[], metavar="PATH=VALUE",
                     help="set an existing simple attribute, for example cell(sg13g2_inv_1)/pin(A)/capacitance=0.004; "
                          "may be given more than once")
    one.add_argument("--remove", action="append", default=[], metavar="PATH",
                     help="remove a simple attribute, for example library/default_max_transition; may be given more "
                          "than once")
    one.add_argument("--rename", metavar="NAME", help="the new name of the library group")
    one.set_defaults(function=command_edit)

    one = commands.add_parser("roundtrip", help="check that a library reads back the same after writing",
                              description="Parse FILE, write it, parse the text again and compare every group, "
                                          "attribute and value. Exits 1 and names the first difference when they "
                                          "differ.")
    one.add_argument("file", help="the Liberty file to check")
    one.set_defaults(function=command_roundtrip)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        return arguments.function(arguments)
    except (KitError, CornerError, LibertyError) as error:
        print(f"erta: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
