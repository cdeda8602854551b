"""OpenSTA's delay of each three-state cell from its data pin to its output at a set load, against ngspice on our
arc testbench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..build import DEFAULT, Build, at
from ..characterise import grid
from ..characterise.deck import arc_deck
from ..characterise.job import ArcJob, run_job
from ..characterise.planning import OPTIONS
from ..spice.ngspice import SpiceError
from . import (CORNER, ROOT, WORKERS, CheckError, attribute, corner, kit, netlist, outcome, pin,
               pool, ports, read_library, table, thresholds, timing, units)
from .tristate import three_state_cells

LOADS = (5e-15, 20e-15)
STA = "/usr/local/bin/sta"
SCRIPT = ROOT / "sta" / "tristate_load.tcl"
NETLIST = """module erta_tristate_load (data, enable, out);
  input data;
  input enable;
  output out;
  {cell} dut (.{data}(data), .{enable}(enable), .{output}(out));
endmodule
"""
# Numbers in the report carry six decimals.
DIGITS = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KNOWN = [
    ("library", re.compile(r"^Library: (\S+)$")),
    ("cell", re.compile(r"^Cell: (\S+)$")),
    ("sense", re.compile(r"^Arc sense: (\S+)$")),
    ("type", re.compile(r"^Arc type: (\S+)$")),
    ("arc", re.compile(r"^(\S+) (\^|v) -> (\S+) (\^|v)$")),
    ("conditions", re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$")),
    ("slew_axis", re.compile(rf"^-+ input_net_transition = ({NUMBER})$")),
    ("load_axis", re.compile(rf"^\|\s+total_output_net_capacitance = ({NUMBER})$")),
    ("index", re.compile(rf"^\|(?:\s+{NUMBER})+$")),
    ("rule", re.compile(r"^v\s+-+$")),
    ("row", re.compile(rf"^{NUMBER} \|(?:\s+{NUMBER})+$")),
    ("table_value", re.compile(rf"^Table value = ({NUMBER})$")),
    ("scale", re.compile(rf"^PVT scale factor = ({NUMBER})$")),
    ("delay", re.compile(rf"^Delay = ({NUMBER})$")),
    ("slew", re.compile(rf"^Slew = ({NUMBER})$")),
    ("driver_slew", re.compile(rf"^Driver waveform slew = ({NUMBER})$")),
    ("dots", re.compile(r"^\.+$")),
    ("blank", re.compile(r"^$")),
    ("section", re.compile(rf"^erta section load ({NUMBER})$")),
    ("end", re.compile(r"^erta end$")),
]


@dataclass
class Timed:
    cell: str
    data: str
    output: str
    corner: str
    slew: float
    pin_capacitance: dict
    sta: dict = field(default_factory=dict)
    looked_up: dict = field(default_factory=dict)
    spice: dict = field(default_factory=dict)
    table_at_load: dict = field(default_factory=dict)
    # {edge: first load of that edge's own table}
    first_index: dict = field(default_factory=dict)

    def error(self, load, edge):
        return self.sta[(load, edge)] / self.spice[(load, edge)] - 1


def parse(text, loads, tri):
    """{(load, output edge): (delay, looked-up capacitance)} in library units from the script's output. Every
    line must be one we know, every load must have its section, and every section both arcs."""
    sense = "positive_unate" if tri.positive else "negative_unate"
    found, sections, load, edge, ended = {}, [], None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        kind, match = next(((name, pattern.match(line)) for name, pattern in KNOWN if pattern.match(line)), (None, None))
        if kind is None:
            raise CheckError(f"OpenSTA output line {number} is not one we read: {line!r}")
        if ended and kind != "blank":
            raise CheckError(f"OpenSTA output line {number} comes after the end marker: {line!r}")
        if kind == "section":
            load, edge = float(match.group(1)), None
            sections.append(load)
        elif kind == "end":
            ended = True
        elif load is None and kind != "blank":
            raise CheckError(f"OpenSTA output line {number} comes before any section: {line!r}")
        elif kind == "cell" and match.group(1) != tri.cell:
            raise CheckError(f"OpenSTA reported cell {match.group(1)}, not {tri.cell}")
        elif kind == "sense" and match.group(1) != sense:
            raise CheckError(f"OpenSTA reported a {match.group(1)} arc, not {sense}")
        elif kind == "type" and match.group(1) != "combinational":
            raise CheckError(f"OpenSTA reported a {match.group(1)} arc, not combinational")
        elif kind == "arc":
            source, source_edge, sink, sink_edge = match.groups()
            if (source, sink) != (tri.data, tri.output):
                raise CheckError(f"OpenSTA reported an arc from {source} to {sink}, not {tri.data} to {tri.output}")
            if (source_edge == sink_edge) != tri.positive:
                raise CheckError(f"OpenSTA reported {source} {source_edge} -> {sink} {sink_edge}; "
                                 f"the arc is {sense.replace('_', ' ')}")
            edge = "rise" if sink_edge == "^" else "fall"
            if (load, edge) in found:
                raise CheckError(f"OpenSTA reported the {edge} arc twice at load {load:g}")
            found[(load, edge)] = {}
        elif kind in ("load_axis", "delay"):
            if edge is None:
                raise CheckError(f"OpenSTA output line {number} comes before its arc: {line!r}")
            value = float(match.group(1))
            entry = found[(load, edge)]
            if kind == "load_axis":
                if "looked_up" in entry and abs(entry["looked_up"] - value) > DIGITS:
                    raise CheckError(f"OpenSTA looked the {edge} arc at load {load:g} up at two capacitances")
                entry["looked_up"] = value
            elif "delay" in entry:
                raise CheckError(f"OpenSTA gave two delays for the {edge} arc at load {load:g}")
            else:
                entry["delay"] = value
    if not ended:
        raise CheckError("OpenSTA output has no end marker, so the script stopped early")
    result = {}
    for wanted in loads:
        matching = [section for section in sections if abs(section - wanted) <= DIGITS]
        if len(matching) != 1:
            raise CheckError(f"OpenSTA output has {len(matching)} sections for load {wanted:g}, not one")
        for edge in ("rise", "fall"):
            entry = found.get((matching[0], edge))
            if entry is None:
                raise CheckError(f"OpenSTA output has no {edge} arc at load {wanted:g}")
            if "delay" not in entry or "looked_up" not in entry:
                raise CheckError(f"OpenSTA output has no delay or no load for the {edge} arc at load {wanted:g}")
            result[(wanted, edge)] = (entry["delay"], entry["looked_up"])
    if len(sections) != len(loads):
        raise CheckError(f"OpenSTA output has {len(sections)} sections for {len(loads)} loads")
    return result


def find_sta(sta=STA):
    """The OpenSTA binary as a path to run, from a path or a name on PATH."""
    found = shutil.which(sta) if os.sep not in str(sta) else (str(sta) if Path(sta).is_file() else None)
    if not found:
        raise CheckError(f"OpenSTA not found at {sta}")
    return found


def run_sta(library, tri, slew, loads, build, sta=STA, script=SCRIPT):
    """OpenSTA's output text for one cell; slew and loads in library units."""
    sta = find_sta(sta)
    if not Path(script).is_file():
        raise CheckError(f"{script}: OpenSTA script not found")
    folder = Build(Path(build).resolve()).sta
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"erta_tristate_load_{tri.cell}.v"
    verilog.write_text(NETLIST.format(cell=tri.cell, data=tri.data, enable=tri.enable, output=tri.output))
    environment = dict(os.environ, ERTA_LIBERTY=str(Path(library).resolve()), ERTA_NETLIST=str(verilog),
                       ERTA_DATA=tri.data, ERTA_OUTPUT=tri.output, ERTA_ENABLED=str(tri.disabled ^ 1),
                       ERTA_SLEW=f"{slew:.6g}", ERTA_LOADS=" ".join(f"{load:.6g}" for load in loads))
    try:
        done = subprocess.run([str(sta), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, env=environment, cwd=folder)
    except OSError as error:
        raise CheckError(f"OpenSTA did not start: {error}") from None
    if done.returncode != 0:
        raise CheckError(f"OpenSTA exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-500:]}")
    if done.stderr.strip():
        raise CheckError(f"OpenSTA wrote to stderr: {done.stderr.strip()[:500]}")
    return done.stdout


def spice_job(result, tri, library, build, loads, largest_load):
    """ngspice on the arc testbench of the characterisation, with the load as the testbench capacitor."""
    used_kit, used_corner = kit(), corner(result.corner)
    text = netlist(build, result.corner, tri.cell)
    shares, derate = thresholds(library)
    bench = arc_deck(tri.cell, used_corner, used_kit, text, ports(text, tri.cell), tri.data, tri.output,
                     {tri.enable: tri.disabled ^ 1}, OPTIONS)
    enabled = f"{'!' if tri.disabled else ''}{tri.enable}"
    return ArcJob(f"{tri.cell} {tri.data}->{tri.output} when {enabled} at {result.corner}", bench,
                  [(result.slew, load) for load in loads], used_corner.vdd, tri.positive, shares, derate, largest_load)


def _arc_job(sim, job):
    try:
        return run_job(sim, job)
    except SpiceError as error:
        raise CheckError(str(error)) from None


def data_tables(parsed, tri, slew_index):
    """(slew, {edge: (slews, loads, rows)}) of the data arc's delay tables, each on its own axes, in library
    units. The slew is a grid slew of cell_rise, the middle one if no index is given."""
    output = pin(parsed.group("cell", tri.cell), tri.output)
    group = timing(output, tri.data, "combinational")
    tables = {edge: table(group, f"cell_{edge}", parsed) for edge in ("rise", "fall")}
    slews = tables["rise"][0]
    index = len(slews) // 2 if slew_index is None else slew_index
    if not 0 <= index < len(slews):
        raise CheckError(f"slew index {index} is outside the grid of {len(slews)} slews of {tri.cell}")
    return slews[index], tables


def timed_cell(parsed, tri, merged, corner_name, build, loads, sta, script, slew_index):
    """Timed with OpenSTA's figures filled in, and the ngspice job that gives the rest."""
    used = units(parsed)
    seconds, farads = used.time, used.capacitance
    output = pin(parsed.group("cell", tri.cell), tri.output)
    slew, tables = data_tables(parsed, tri, slew_index)
    capacitance = {edge: attribute(output, f"{edge}_capacitance") for edge in ("rise", "fall")}
    result = Timed(tri.cell, tri.data, tri.output, corner_name, slew * seconds,
                   {edge: value * farads for edge, value in capacitance.items()})

    in_units = {load / farads: load for load in loads}
    text = run_sta(merged, tri, slew, list(in_units), build, sta, script)
    for (load, edge), (delay, looked_up) in parse(text, list(in_units), tri).items():
        result.sta[(in_units[load], edge)] = delay * seconds
        result.looked_up[(in_units[load], edge)] = looked_up * farads
    fill_tables(result, tables, slew, loads, farads, seconds)
    largest = max(max(grid_loads) for _, grid_loads, _ in tables.values())
    return result, spice_job(result, tri, parsed, build, list(loads), largest * farads)


def fill_tables(result, tables, slew, loads, farads, seconds):
    """Our own tables at each set load, extrapolated below the first index as OpenSTA does."""
    for load in loads:
        for edge, (slews, grid_loads, rows) in tables.items():
            result.first_index[edge] = grid_loads[0] * farads
            value = grid.bilinear(slews, grid_loads, rows, slew, load / farads)
            result.table_at_load[(load, edge)] = value * seconds


def measure(corner_name=CORNER, build=DEFAULT, library=None, loads=LOADS, sta=STA, script=SCRIPT, workers=WORKERS,
            slew_index=None):
    """One Timed per three-state cell of the library given, or of the merged library of the corner."""
    merged = Path(library) if library else at(build, corner_name).library
    parsed = read_library(merged)
    cells = three_state_cells(parsed)
    if not cells:
        raise CheckError(f"{merged}: no cell with a three-state output")
    timed = [timed_cell(parsed, tri, merged, corner_name, build, loads, sta, script, slew_index) for tri in cells]

    with pool(build, workers) as workers_pool:
        measured = workers_pool.map(_arc_job, [job for _, job in timed])
    for (result, _), values in zip(timed, measured):
        for load, figures in zip(loads, values):
            for edge in ("rise", "fall"):
                result.spice[(load, edge)] = figures[f"delay_{edge}"]
    return [result for result, _ in timed]


def lines(results):
    return [line for result in results for line in cell_lines(result)]


def cell_lines(result):
    pins = f"{result.cell} {result.data}->{result.output}"
    found = [f"{pins} at {result.corner}, input slew {result.slew * 1e12:.4g} ps; {result.output}'s own capacitance "
             f"rise {result.pin_capacitance['rise'] * 1e15:.4g} fF, fall {result.pin_capacitance['fall'] * 1e15:.4g} fF"]
    loads = sorted({load for load, _ in result.sta})
    for load, edge in ((load, edge) for load in loads for edge in ("rise", "fall")):
        outside = " (extrapolated below the first index)" if load < result.first_index[edge] else ""
        found.append(
            f"  set_load {load * 1e15:g} fF {edge}: OpenSTA {result.sta[(load, edge)] * 1e12:.4g} ps (looked up at "
            f"{result.looked_up[(load, edge)] * 1e15:.4g} fF), ngspice {result.spice[(load, edge)] * 1e12:.4g} ps, "
            f"error {result.error(load, edge):+.1%}; our table at {load * 1e15:g} fF "
            f"{result.table_at_load[(load, edge)] * 1e12:.4g} ps{outside}")
    added = {edge: [result.looked_up[(load, edge)] - load for load in loads] for edge in ("rise", "fall")}
    found.append(f"  cause: OpenSTA looked the tables up at set_load plus "
                 f"{', '.join(f'{value * 1e15:.4g}' for value in added['rise'])} fF (rise) and "
                 f"{', '.join(f'{value * 1e15:.4g}' for value in added['fall'])} fF (fall), which is {result.output}'s "
                 f"own pin capacitance, while our index is the testbench capacitor, with {result.output}'s own "
                 f"capacitance already in the cell's netlist")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.checks.opensta", description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--build", default=str(DEFAULT))
    parser.add_argument("--library", help="per-cell or merged library to time instead of the built merged one")
    parser.add_argument("--sta", default=STA)
    parser.add_argument("--slew-index", type=int, help="grid slew to time at, counted from 0 (the middle one if not given)")
    arguments = parser.parse_args(argv)
    return outcome(lambda: measure(arguments.corner, arguments.build, arguments.library, sta=arguments.sta,
                                   slew_index=arguments.slew_index),
                   lambda results: (lines(results), []))


if __name__ == "__main__":
    sys.exit(main())
