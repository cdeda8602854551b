"""OpenSTA's delay of each three-state cell from its data pin to its output at a set load, against our own
table and against ngspice on our arc testbench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..build import DEFAULT, Build, at
from ..characterise.deck import arc_deck
from ..characterise.job import ArcJob, run_job
from ..characterise.planning import OPTIONS
from ..characterise.refinement import Bound
from ..spice.ngspice import SpiceError
from . import (CORNER, ROOT, WORKERS, CheckError, attribute, corner, kit, netlist, outcome, pin,
               pool, ports, read_library, share_off, table, thresholds, timing, units, value_at)
from .tristate import three_state_cells

# External loads, both inside the three-state load index with and without Z's own capacitance
LOADS = (10e-15, 20e-15)
# OpenSTA against our table at the load plus Z's own capacitance
LOOKUP = 0.005
# Our table at the load against ngspice there
AGREEMENT = Bound(5.0, 2e-12)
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
    # Our table at the load plus the output's own capacitance, where OpenSTA looks it up
    table_at_lookup: dict = field(default_factory=dict)

    def error(self, load, edge):
        return share_off(self.sta[(load, edge)], self.spice[(load, edge)])

    def lookup_error(self, load, edge):
        return share_off(self.sta[(load, edge)], self.table_at_lookup[(load, edge)])

    def agreement(self, load, edge):
        """Our table at the load against ngspice there, as a share of 5% or 2 ps."""
        return AGREEMENT.share(self.spice[(load, edge)], self.table_at_load[(load, edge)])

    def lookup_load(self, load, edge):
        return load + self.pin_capacitance[edge]

    @property
    def keys(self):
        """(load, edge) in load order, once every figure is there for each."""
        figures = {"OpenSTA": self.sta, "ngspice": self.spice, "table at the load": self.table_at_load,
                   "table at the lookup": self.table_at_lookup}
        every = set().union(*figures.values())
        for name, values in figures.items():
            missing = sorted(every - set(values))
            if missing:
                load, edge = missing[0]
                raise CheckError(f"{self.cell} {self.data}->{self.output}: no {name} figure for {edge} at "
                                 f"{load * 1e15:g} fF")
        if not every:
            raise CheckError(f"{self.cell} {self.data}->{self.output}: no figures")
        return sorted(every, key=lambda key: (key[0], key[1] != "rise"))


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
    """Timed with OpenSTA's figures and our tables filled in, and the ngspice job that gives the rest."""
    slew, tables = data_tables(parsed, tri, slew_index)
    result = prepared(parsed, tri, corner_name, slew, tables, loads)
    farads = units(parsed).capacitance
    text = run_sta(merged, tri, slew, [load / farads for load in loads], build, sta, script)
    take_report(result, text, parsed, tri, loads)
    largest = max(max(grid_loads) for _, grid_loads, _ in tables.values())
    return result, spice_job(result, tri, parsed, build, list(loads), largest * farads)


def prepared(parsed, tri, corner_name, slew, tables, loads):
    """Timed with the output's capacitance and our tables at each load; slew in library units, loads in F."""
    used = units(parsed)
    output = pin(parsed.group("cell", tri.cell), tri.output)
    capacitance = {edge: attribute(output, f"{edge}_capacitance") * used.capacitance for edge in ("rise", "fall")}
    result = Timed(tri.cell, tri.data, tri.output, corner_name, slew * used.time, capacitance)
    fill_tables(result, tables, slew, loads, used.capacitance, used.time)
    return result


def take_report(result, text, parsed, tri, loads):
    """OpenSTA's delay and looked-up load at each load (in F) from its report."""
    used = units(parsed)
    in_units = {load / used.capacitance: load for load in loads}
    for (load, edge), (delay, looked_up) in parse(text, list(in_units), tri).items():
        result.sta[(in_units[load], edge)] = delay * used.time
        result.looked_up[(in_units[load], edge)] = looked_up * used.capacitance


def fill_tables(result, tables, slew, loads, farads, seconds):
    """Our own tables at each set load and at that load plus the output's own capacitance. A load that puts
    either outside a table's index fails, so nothing is extrapolated."""
    for load in loads:
        for edge, (slews, grid_loads, rows) in tables.items():
            where = f"{result.cell} {result.data}->{result.output} cell_{edge}"
            lookup = load + result.pin_capacitance[edge]
            result.table_at_load[(load, edge)] = value_at(slews, grid_loads, rows, slew, load / farads, where) * seconds
            result.table_at_lookup[(load, edge)] = value_at(slews, grid_loads, rows, slew, lookup / farads,
                                                            where) * seconds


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


def misses(results):
    """OpenSTA away from our table at the load plus the output's capacitance, or our table at the load away
    from ngspice."""
    found = []
    for result in results:
        for load, edge in result.keys:
            where = f"{result.cell} {result.data}->{result.output} {edge} at {load * 1e15:g} fF"
            lookup = result.lookup_error(load, edge)
            if not abs(lookup) <= LOOKUP:
                found.append(f"{where}: OpenSTA {result.sta[(load, edge)] * 1e12:.4g} ps is {lookup:+.2%} from our "
                             f"table at {result.lookup_load(load, edge) * 1e15:.4g} fF "
                             f"({result.table_at_lookup[(load, edge)] * 1e12:.4g} ps), past {LOOKUP:.1%}")
            share = result.agreement(load, edge)
            if not share <= 1:
                found.append(f"{where}: our table {result.table_at_load[(load, edge)] * 1e12:.4g} ps against ngspice "
                             f"{result.spice[(load, edge)] * 1e12:.4g} ps, {share:.2f} of {AGREEMENT.pct:g}% or "
                             f"{AGREEMENT.seconds * 1e12:g} ps")
    return found


def worst(results):
    """(error, result, load, edge) of the largest OpenSTA error against ngspice, by size."""
    found = [(result.error(load, edge), result, load, edge) for result in results for load, edge in result.keys]
    if not found:
        raise CheckError("no OpenSTA delay to compare")
    return max(found, key=lambda entry: abs(entry[0]))


def lines(results):
    found = [line for result in results for line in cell_lines(result)]
    error, result, load, edge = worst(results)
    found.append(f"largest OpenSTA error against ngspice: {error:+.1%} ({result.cell} {result.data}->{result.output} "
                 f"{edge} at {load * 1e15:g} fF)")
    return found


def cell_lines(result):
    pins = f"{result.cell} {result.data}->{result.output}"
    found = [f"{pins} at {result.corner}, input slew {result.slew * 1e12:.4g} ps; {result.output}'s own capacitance "
             f"rise {result.pin_capacitance['rise'] * 1e15:.4g} fF, fall {result.pin_capacitance['fall'] * 1e15:.4g} fF"]
    for load, edge in result.keys:
        found.append(
            f"  set_load {load * 1e15:g} fF {edge}: OpenSTA {result.sta[(load, edge)] * 1e12:.4g} ps looked up at "
            f"{result.looked_up[(load, edge)] * 1e15:.4g} fF, our table at "
            f"{result.lookup_load(load, edge) * 1e15:.4g} fF {result.table_at_lookup[(load, edge)] * 1e12:.4g} ps "
            f"({result.lookup_error(load, edge):+.2%}); our table at {load * 1e15:g} fF "
            f"{result.table_at_load[(load, edge)] * 1e12:.4g} ps, ngspice {result.spice[(load, edge)] * 1e12:.4g} ps "
            f"({result.agreement(load, edge):.2f} of {AGREEMENT.pct:g}% or {AGREEMENT.seconds * 1e12:g} ps); "
            f"OpenSTA against ngspice {result.error(load, edge):+.1%}")
    found.append(f"  OpenSTA adds {result.output}'s own capacitance to the load, while our index is the testbench "
                 f"capacitor and that capacitance is already in the cell's netlist, so it is counted twice")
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
                   lambda results: (lines(results), misses(results)))


if __name__ == "__main__":
    sys.exit(main())
