"""Corner libraries read by OpenSTA as corners of one design, where any warning or error is a miss."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..build import DEFAULT, Build
from . import CheckError, outcome, read_library, table
from .opensta import STA, find_sta

TOP = "erta_corners"
# Two full libraries are read and timed in under a second, so this only catches a run that hangs.
TIMEOUT = 120
# In the first library's time unit. Slack is not judged, so the clock only has to be slow.
PERIOD = 100
NAME = re.compile(r"[A-Za-z_]\w*")
DIRECTIONS = ("input", "output", "inout")
FLAGGED = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)
ARC = re.compile(r"^erta arc \{(?P<condition>[^{}]*)\} (?P<source>[\^v]) (?P<sink>[\^v]) (?P<delays>.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Corner:
    name: str
    path: Path
    library: object


@dataclass
class Arc:
    cell: str
    pin: str
    output: str
    when: str
    instance: str = ""
    slew: float = 0.0

    def __str__(self):
        return f"{self.cell} {self.pin} -> {self.output} when {self.when}"


@dataclass
class Result:
    corners: list
    cells: list
    left_out: dict
    arc: Arc
    folder: Path
    # {(corner, input edge, output edge): delay in seconds}, edges as OpenSTA writes them (^ or v)
    delays: dict = field(default_factory=dict)
    warnings: list = field(default_factory=list)


def load(paths):
    if len(paths) < 2:
        raise CheckError(f"the check reads two or more libraries, one corner each, and {len(paths)} was given")
    corners = []
    for path in paths:
        library = read_library(path)
        place = Path(path).resolve()
        if not NAME.fullmatch(library.name):
            raise CheckError(f"{path}: library name {library.name!r} cannot name a corner")
        if any(corner.name == library.name for corner in corners):
            raise CheckError(f"{path}: a second library named {library.name}; each corner needs a name of its own")
        if set(str(place)) & set("{}\\"):
            raise CheckError(f"{place}: a path with braces or backslashes cannot go into the Tcl script")
        corners.append(Corner(library.name, place, library))
    return corners


def shared(corners):
    """Cells in every library, in the first library's order, and {cell: corners without it} for the rest."""
    names = [[cell.name for cell in corner.library.groups("cell")] for corner in corners]
    everywhere = [name for name in names[0] if all(name in others for others in names[1:])]
    left_out = {}
    for own in names:
        for name in own:
            if name not in everywhere:
                left_out[name] = [corner.name for corner, others in zip(corners, names) if name not in others]
    if not everywhere:
        raise CheckError(f"the libraries share no cell: {', '.join(str(corner.path) for corner in corners)}")
    return everywhere, left_out


def ports(cell):
    """(pin, direction) of each pin the netlist connects."""
    if cell.groups("bus") or cell.groups("bundle"):
        raise CheckError(f"cell {cell.name} has bus or bundle pins, which the netlist does not connect")
    found = []
    for group in cell.groups("pin"):
        direction = str(group.get("direction", "")).strip('"')
        if direction == "internal":
            continue
        if len(group.args) != 1 or not NAME.fullmatch(group.name):
            raise CheckError(f"cell {cell.name}: pin ({', '.join(map(str, group.args))}) is not one plain name")
        if direction not in DIRECTIONS:
            raise CheckError(f"cell {cell.name} pin {group.name} has direction {direction!r}")
        found.append((group.name, direction))
    return found


def verilog(instances):
    """A module with every instance's pins on ports of their own; instances are (name, cell, ports)."""
    names = [(f"{instance}_{pin}", direction) for instance, _, pins in instances for pin, direction in pins]
    lines = ["// Every cell the corner libraries share, written by erta.checks.corners",
             f"module {TOP} ({', '.join(name for name, _ in names)});"]
    lines += [f"  {direction} {name};" for name, direction in names]
    for instance, cell, pins in instances:
        lines.append(f"  {cell} {instance} ({', '.join(f'.{pin}({instance}_{pin})' for pin, _ in pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def when_groups(library, cells):
    """(Arc, timing group) of every timing group with when, in the library's order."""
    for name in cells:
        cell = library.group("cell", name)
        for output in cell.groups("pin"):
            for group in output.groups("timing"):
                when = group.get("when")
                if when is None:
                    continue
                for related in str(group.get("related_pin", "")).strip('"').split():
                    yield Arc(name, related, output.name, str(when).strip('"')), group


def condition(text):
    """A when as OpenSTA writes it (A1*!A2, !B+B, with parentheses), or as we do (A1&!A2, !B|B)."""
    return re.sub(r"[\s()]", "", text).replace("&", "*").replace("|", "+")


def choose(groups, library, wanted=None):
    """The arc to report: the one wanted as (cell, pin, output, when), else the first with when."""
    for arc, group in groups:
        if wanted is None or (arc.cell, arc.pin, arc.output, condition(arc.when)) == (*wanted[:3], condition(wanted[3])):
            for kind in ("cell_rise", "cell_fall"):
                if group.groups(kind):
                    slews = table(group, kind, library)[0]
                    arc.slew = slews[len(slews) // 2]
                    return arc
            raise CheckError(f"{arc}: no cell_rise or cell_fall table")
    if wanted is None:
        raise CheckError("no shared cell has a timing group with when, so no arc would show a corner read with "
                         "another corner's table")
    raise CheckError(f"no timing group {wanted[0]} {wanted[1]} -> {wanted[2]} when {wanted[3]} in the first library")


def script(corners, netlist, pairs, arc, endpoints):
    lines = ["# Corner libraries read as corners of one design, written by erta.checks.corners",
             f"define_corners {' '.join(corner.name for corner in corners)}"]
    lines += [f"read_liberty -corner {corner.name} {{{corner.path}}}" for corner in corners]
    lines += [f"read_verilog {{{netlist}}}",
              f"link_design {TOP}",
              "",
              f"create_clock -name erta_clock -period {PERIOD}",
              "set_input_delay 0 -clock erta_clock [all_inputs]",
              "set_output_delay 0 -clock erta_clock [all_outputs]",
              f"set_input_transition {arc.slew:.6g} [all_inputs]"]
    for corner in corners:
        lines += ["",
                  f'puts "erta checks {corner.name}"',
                  f"report_checks -scenes {corner.name} -path_delay max -group_path_count {endpoints} "
                  f"-endpoint_path_count 1 -digits 6"]
        for instance, pin, output in pairs:
            lines += [f'puts "erta dcalc {corner.name} {instance}/{pin} {instance}/{output}"',
                      f"report_dcalc -scene {corner.name} -from {instance}/{pin} -to {instance}/{output} -max -digits 6"]
    lines += ["",
              'puts "erta arcs"',
              f"foreach edge [get_timing_edges -from {arc.instance}/{arc.pin} -to {arc.instance}/{arc.output}] {{",
              "  foreach arc [$edge timing_arcs] {",
              '    puts "erta arc {[$edge cond]} [$arc from_edge] [$arc to_edge] [$edge arc_delays $arc]"',
              "  }",
              "}",
              'puts "erta end"']
    return "\n".join(lines) + "\n"


def run(path, folder, sta=STA, timeout=TIMEOUT):
    """OpenSTA's stdout and stderr for the script, also kept in the folder as sta.log."""
    binary = find_sta(sta)
    try:
        done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(path)], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"OpenSTA did not finish {path.name} within {timeout:g} s") from None
    except OSError as error:
        raise CheckError(f"OpenSTA did not start: {error}") from None
    (Path(folder) / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"OpenSTA exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-800:]}")
    return done.stdout, done.stderr


def sections(text):
    """{marker line: lines up to the next marker}; markers begin with 'erta '."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("erta ") and not line.startswith("erta arc "):
            if line in found:
                raise CheckError(f"OpenSTA output has {line!r} twice")
            current = found[line] = []
        elif current is not None:
            current.append(line)
    return found


def parse(text, names, arc, pairs):
    """Delays of the reported arc at every corner; every report the script asks for must be there."""
    found = sections(text)
    if "erta end" not in found:
        raise CheckError("OpenSTA output has no end marker, so the script stopped early")
    for name in names:
        if not any("data arrival time" in line for line in found.get(f"erta checks {name}", [])):
            raise CheckError(f"OpenSTA reported no path at corner {name}")
        for instance, pin, output in pairs:
            if not any(line.startswith("Delay = ") for line in found.get(f"erta dcalc {name} {instance}/{pin} {instance}/{output}", [])):
                raise CheckError(f"OpenSTA gave no delay from {instance}/{pin} to {instance}/{output} at corner {name}")
    if "erta arcs" not in found:
        raise CheckError("OpenSTA output has no arcs section")

    # arc_delays gives a minimum and a maximum for each corner, in the order of define_corners.
    delays, wanted = {}, condition(arc.when)
    for line in found["erta arcs"]:
        if not line.strip():
            continue
        match = ARC.match(line)
        if not match:
            raise CheckError(f"OpenSTA arcs line is not one we read: {line!r}")
        if condition(match["condition"]) != wanted:
            continue
        values = match["delays"].split()
        if len(values) != 2 * len(names) or not all(NUMBER.fullmatch(value) for value in values):
            raise CheckError(f"OpenSTA gave {match['delays']!r} for {arc}, not a minimum and a maximum at each of "
                             f"{len(names)} corners")
        for index, name in enumerate(names):
            key = (name, match["source"], match["sink"])
            if key in delays:
                raise CheckError(f"OpenSTA has two {match['source']} -> {match['sink']} arcs for {arc}")
            delays[key] = float(values[2 * index + 1])
    if not delays:
        raise CheckError(f"OpenSTA has no arc {arc}")
    return delays


def flagged(text):
    return [line.strip() for line in text.splitlines() if FLAGGED.match(line)]


def measure(libraries, build=DEFAULT, folder=None, sta=STA, timeout=TIMEOUT, arc=None):
    """Read the libraries as corners of one design of every cell they share. arc is (cell, pin, output, when)."""
    corners = load([Path(path) for path in libraries])
    cells, left_out = shared(corners)
    first = corners[0].library
    instances = [(f"u{number}", name, ports(first.group("cell", name))) for number, name in enumerate(cells, 1)]
    instance_of = {cell: instance for instance, cell, _ in instances}
    groups = list(when_groups(first, cells))
    chosen = choose(groups, first, arc)
    chosen.instance = instance_of[chosen.cell]
    pairs = list(dict.fromkeys((instance_of[item.cell], item.pin, item.output) for item, _ in groups))
    endpoints = sum(direction != "input" for _, _, pins in instances for _, direction in pins)

    # OpenSTA runs in the folder, so every path it is given must stand on its own
    folder = (Path(folder) if folder else Build(build).sta / "corners").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    netlist.write_text(verilog(instances))
    path = folder / f"{TOP}.tcl"
    path.write_text(script(corners, netlist.resolve(), pairs, chosen, max(endpoints, 1)))

    stdout, stderr = run(path, folder, sta, timeout)
    warnings = flagged(stdout) + flagged(stderr)
    unflagged = [line for line in stderr.splitlines() if line.strip() and not FLAGGED.match(line)]
    if unflagged:
        raise CheckError(f"OpenSTA wrote to stderr: {' / '.join(unflagged)[:500]}")
    names = [corner.name for corner in corners]
    try:
        delays = parse(stdout, names, chosen, pairs)
    except CheckError as error:
        if warnings:
            raise CheckError(f"{error}; OpenSTA said: {' / '.join(warnings)[:800]}") from None
        raise
    return Result(corners, cells, left_out, chosen, folder, delays, warnings)


def lines(result):
    found = [f"OpenSTA read {len(result.corners)} libraries as corners: "
             + ", ".join(f"{corner.name} ({corner.path})" for corner in result.corners),
             f"  {len(result.cells)} shared cells in one netlist: {' '.join(result.cells)}"]
    for cell, missing in result.left_out.items():
        found.append(f"  {cell} left out, not in {', '.join(missing)}")
    found.append(f"  {result.arc}, input slew {result.arc.slew:.6g} (first library's time unit):")
    for corner in result.corners:
        arcs = sorted((source, sink) for name, source, sink in result.delays if name == corner.name)
        figures = ", ".join(f"{result.arc.pin} {source} -> {result.arc.output} {sink} "
                            f"{result.delays[(corner.name, source, sink)] * 1e12:.6g} ps" for source, sink in arcs)
        found.append(f"    {corner.name}: {figures}")
    found.append(f"  {len(result.warnings)} warnings or errors from OpenSTA; its log is {result.folder / 'sta.log'}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.checks.corners", description=__doc__)
    parser.add_argument("--library", action="append", required=True,
                        help="a corner library, given once for each corner (two or more)")
    parser.add_argument("--arc", nargs=4, metavar=("CELL", "PIN", "OUTPUT", "WHEN"),
                        help="timing group whose delay is reported at each corner (the first with when if not given)")
    parser.add_argument("--build", default=str(DEFAULT))
    parser.add_argument("--folder", help="folder for the netlist, script and log (default: BUILD/checks/sta/corners)")
    parser.add_argument("--sta", default=STA)
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds OpenSTA may take")
    arguments = parser.parse_args(argv)
    return outcome(lambda: measure(arguments.library, arguments.build, arguments.folder, arguments.sta,
                                   arguments.timeout, arguments.arc),
                   lambda result: (lines(result), result.warnings))


if __name__ == "__main__":
    sys.exit(main())
