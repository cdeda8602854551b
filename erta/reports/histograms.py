"""Error histograms of our timing tables against the kit's and against ngspice, from one sign-off run."""

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..build import Build
from ..liberty import LibertyError, parse_file
from ..liberty.function import Function, FunctionError
from ..liberty.when import allowed, condition

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TITLES = {"cell_rise": "cell rise", "cell_fall": "cell fall", "rise_transition": "rise transition",
          "fall_transition": "fall transition"}
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
KIT_BIN_PCT = 1.0
NGSPICE_BIN_PCT = 0.25
INDEX = re.compile(r"\d+ \d+")
WIDTH = 100

MATCHING = ("Each row is matched to a timing group of our library with the same cell, related pin, output pin "
            "and timing_type. The arc column reads PIN-OUTPUT, or PIN-OUTPUT@WHEN for a row with a when. A row with "
            "a when goes to the group whose when holds in every state that the row's when allows, so a row of one "
            "side state finds the group that it shares with other states. A row whose states no when covers, or a "
            "row without when, goes to the group without when.")


class ReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    pin: str
    output: str
    when: str
    timing_type: str
    table: str
    index: str
    own: float
    kit: float
    sense: str = ""
    # when of our timing group that the row was matched to, "" for the group without when
    group: str = ""

    @property
    def error(self):
        return (self.own / self.kit - 1) * 100

    @property
    def place(self):
        arc = f"{self.pin}-{self.output}" + (f"@{self.when}" if self.when else "")
        return f"{self.cell} {arc} {self.table} [{self.index}]"


@dataclass(frozen=True)
class ArcItem:
    name: str
    corner: str
    between: bool
    table: float
    low: float
    high: float

    @property
    def error(self):
        """Percent to the nearer end of ngspice's range, 0 inside it."""
        if self.low <= self.table <= self.high:
            return 0.0
        end = self.low if self.table < self.low else self.high
        return (self.table / end - 1) * 100


@dataclass(frozen=True)
class Summary:
    count: int
    median: float
    p90: float
    worst: float
    worst_at: str


# Binning and figures

def bin_edges(values, width):
    """Edges at whole multiples of width that hold every value in a half-open bin."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise ReportError("no values to bin")
    if not np.all(np.isfinite(values)):
        raise ReportError("a value to bin is not finite")
    if not (width > 0 and math.isfinite(width)):
        raise ReportError(f"bin width {width!r} is not a positive number")
    low, high = float(values.min()), float(values.max())
    first, last = math.floor(low / width), math.floor(high / width) + 1

    # The quotient can round across an edge, so the ends are checked against the values themselves
    while first * width > low:
        first -= 1
    while last * width <= high:
        last += 1
    return np.arange(first, last + 1) * width


def bin_counts(values, width, edges=None):
    """(edges, counts) over bins [edge, next edge): a value on an edge goes to the bin above it."""
    values = np.asarray(values, float)
    edges = bin_edges(values, width) if edges is None else np.asarray(edges, float)
    if values.size and not (edges[0] <= values.min() and values.max() < edges[-1]):
        raise ReportError(f"a value lies outside the edges {edges[0]:g} to {edges[-1]:g}")
    where = np.searchsorted(edges, values, side="right") - 1
    return edges, np.bincount(where, minlength=len(edges) - 1)


def summarise(errors, places=None):
    """Count, median and 90th percentile of the magnitude (linear between ranks), and the worst entry."""
    magnitude = np.abs(np.asarray(errors, float))
    if magnitude.size == 0:
        raise ReportError("no errors to summarise")
    if not np.all(np.isfinite(magnitude)):
        raise ReportError("an error to summarise is not finite")
    worst = int(np.argmax(magnitude))
    return Summary(int(magnitude.size), float(np.median(magnitude)), float(np.percentile(magnitude, 90)),
                   float(np.asarray(errors, float)[worst]), places[worst] if places else "")


# Reading

def split_arc(text):
    """(related pin, output, when) of an arc column such as B1-Y@!A1&A2."""
    arc, _, when = text.partition("@")
    pins = arc.split("-")
    if len(pins) != 2 or not all(pins):
        raise ReportError(f"arc {text!r} is not PIN-OUTPUT or PIN-OUTPUT@WHEN")
    return pins[0], pins[1], compact(when)


def compact(text):
    return re.sub(r"\s+", "", str(text or "")).strip('"')


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: not found")
    entries, seen = [], set()
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise ReportError(f"{path}: the header lacks the column(s) {', '.join(missing)}")
        for row in reader:
            line = reader.line_num
            if None in row or any(row[column] is None for column in COLUMNS):
                raise ReportError(f"{path}:{line}: the row does not have the header's {len(header)} fields")
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                raise ReportError(f"{path}:{line}: own_ps {row['own_ps']!r} or kit_ps {row['kit_ps']!r} "
                                  "is not a number") from None
            if not (math.isfinite(own) and math.isfinite(kit)):
                raise ReportError(f"{path}:{line}: own_ps or kit_ps is not finite")
            if kit == 0:
                raise ReportError(f"{path}:{line}: kit_ps is 0, so own/kit is undefined")
            if row["table"] not in TABLES:
                raise ReportError(f"{path}:{line}: table {row['table']!r} is not one of {', '.join(TABLES)}")
            if not INDEX.fullmatch(row["index"]):
                raise ReportError(f"{path}:{line}: index {row['index']!r} is not two whole numbers")
            try:
                pin, output, when = split_arc(row["arc"])
            except ReportError as error:
                raise ReportError(f"{path}:{line}: {error}") from None
            entry = Entry(row["cell"], pin, output, when, row["timing_type"], row["table"], row["index"], own, kit)
            key = (entry.cell, pin, output, when, entry.timing_type, entry.table, entry.index)
            if key in seen:
                raise ReportError(f"{path}:{line}: {entry.place} ({entry.timing_type}) appears twice")
            seen.add(key)
            entries.append(entry)
    if not entries:
        raise ReportError(f"{path}: no rows")
    return entries


def timing_senses(paths):
    """{(cell, related pin, output, timing_type): {when: (Function or None, timing_sense)}} over every timing
    group of the files, and {cell: pin names}."""
    found, pins = {}, {}
    for path in paths:
        try:
            library = parse_file(path)
        except LibertyError as error:
            raise ReportError(str(error)) from None
        for cell in library.groups("cell"):
            pins.setdefault(cell.name, set()).update(pin.name for pin in cell.groups("pin"))
            for pin in cell.groups("pin"):
                for timing in pin.groups("timing"):
                    related = compact(timing.get("related_pin", ""))
                    sense = compact(timing.get("timing_sense", ""))
                    kind = compact(timing.get("timing_type", "combinational"))
                    if not related or not sense:
                        raise ReportError(f"{path}: a timing group of {cell.name} pin {pin.name} "
                                          "has no related_pin or no timing_sense")
                    try:
                        function = condition(timing)
                    except LibertyError as error:
                        raise ReportError(f"{path}: {cell.name} pin {pin.name}: {error}") from None
                    when = compact(timing.get("when", ""))
                    for name in str(timing.get("related_pin")).strip('"').split():
                        groups = found.setdefault((cell.name, name, pin.name, kind), {})
                        if groups.setdefault(when, (function, sense))[1] != sense:
                            raise ReportError(f"{path}: {cell.name} {name}-{pin.name} {kind} has two senses")
    return found, pins


def group_of(entry, groups, pins):
    """(when, timing_sense) of the group that the entry's row belongs to, by the value of each when."""
    place = f"{entry.place} ({entry.timing_type})"
    default = groups.get("")
    if not entry.when:
        if default is None:
            raise ReportError(f"{place} has no timing group without when")
        return "", default[1]
    try:
        row = Function(entry.when)
    except FunctionError as error:
        raise ReportError(f"{place}: {error}") from None
    strange = [name for name in row.pins if name not in pins]
    if strange:
        raise ReportError(f"{place}: when names {', '.join(strange)}, no pin of {entry.cell}")
    if not allowed(row, row.pins):
        raise ReportError(f"{place}: when {entry.when!r} holds in no state")

    covering, crossing = [], []
    for when, (function, sense) in groups.items():
        if function is None:
            continue
        names = sorted(set(row.pins) | set(function.pins))
        states = allowed(row, names)
        held = allowed(function, names)
        if states <= held:
            covering.append((when, sense))
        elif states & held:
            crossing.append(when)
    if len(covering) > 1:
        raise ReportError(f"{place}: the whens {', '.join(when for when, _ in covering)} all hold in its states")
    if covering:
        return covering[0]
    if crossing:
        raise ReportError(f"{place}: its states are split between groups ({', '.join(crossing)})")
    if default is None:
        raise ReportError(f"{place} has no timing group whose when holds in its states, and none without when")
    return "", default[1]


def with_senses(entries, senses, where):
    groups, pins = senses
    matched = []
    for entry in entries:
        key = (entry.cell, entry.pin, entry.output, entry.timing_type)
        if key not in groups:
            raise ReportError(f"{entry.place} ({entry.timing_type}) has no timing group in {where}")
        try:
            group, sense = group_of(entry, groups[key], pins.get(entry.cell, set()))
        except ReportError as error:
            raise ReportError(f"{error} in {where}") from None
        matched.append(replace(entry, sense=sense, group=group))
    return matched


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: not found")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no checks")
    return path, report


def arc_items(report, path):
    arcs = report["checks"].get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError(f"{path}: no arcs check with items")
    found = []
    for item in arcs["items"]:
        name = str(item.get("name", ""))
        present = [key in item for key in ("table_ps", "ngspice_ps")]
        # Capacitance, leakage and energy items carry neither
        if not any(present):
            continue
        if not all(present):
            raise ReportError(f"{path}: arcs item {name!r} has only one of table_ps and ngspice_ps")
        parts = name.split("/")
        if len(parts) < 5:
            raise ReportError(f"{path}: arcs item name {name!r} is not CELL/CORNER/MEASURE/ARC/EDGE")
        table, ngspice = item["table_ps"], item["ngspice_ps"]
        if not isinstance(ngspice, list) or not ngspice:
            raise ReportError(f"{path}: arcs item {name!r}: ngspice_ps is not a list of numbers")
        values = [table, *ngspice]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values):
            raise ReportError(f"{path}: arcs item {name!r}: table_ps or ngspice_ps holds a value that is not a number")
        low, high = min(ngspice), max(ngspice)
        if (table < low and low == 0) or (table > high and high == 0):
            raise ReportError(f"{path}: arcs item {name!r}: ngspice's nearer end is 0 ps")
        found.append(ArcItem(name, parts[1], parts[-1] == "between", float(table), float(low), float(high)))
    if not found:
        raise ReportError(f"{path}: no arcs item has table_ps and ngspice_ps")
    return found


def corner_libraries(config):
    """{corner: [Liberty files]} of the sign-off configuration and the files it includes."""
    corners, pending, read = {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in read:
            continue
        read.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise ReportError(f"{path}: not found") from None
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{path}: {error}") from None
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for corner in data.get("corner", []):
            files = []
            for pattern in corner.get("lib", []):
                matches = sorted(glob.glob(os.path.expandvars(pattern)))
                if not matches:
                    raise ReportError(f"{path}: corner {corner.get('name')}: no file matches {pattern}")
                files += [Path(match) for match in matches]
            corners[corner.get("name")] = files
    return corners


# Writing

def stamp(path):
    return datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise ReportError("matplotlib is not installed; install the reports extra: pip install -e '.[reports]'") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def draw(path, title, label, series, width):
    """One histogram of overlaid series {name: errors} on common edges."""
    plt = pyplot()
    edges = bin_edges(np.concatenate([np.asarray(values, float) for values in series.values()]), width)
    figure, axes = plt.subplots(figsize=(8, 4.5))
    for name, values in series.items():
        _, counts = bin_counts(values, width, edges)
        axes.stairs(counts, edges, label=f"{name} ({len(values)})")
    axes.set_title(title)
    axes.set_xlabel(label)
    axes.set_ylabel("entries")
    axes.legend(fontsize="small")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def wrap(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False)


def row(cells, widths):
    return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()


def numbers(summary):
    return [summary.count, f"{summary.median:.2f}", f"{summary.p90:.2f}", f"{summary.worst:+.2f}", summary.worst_at]


def groups_of(entries):
    keys = sorted({(entry.timing_type, entry.sense) for entry in entries})
    return {key: [entry for entry in entries if (entry.timing_type, entry.sense) == key] for key in keys}


@dataclass
class CornerData:
    name: str
    entries: list
    items: list
    reference: Path
    libraries: list


def kit_figures(corner):
    """Table rows of the report and {table: {group: errors}} for the histograms."""
    rows, series = [], {}
    for table in TABLES:
        chosen = [entry for entry in corner.entries if entry.table == table]
        if not chosen:
            raise ReportError(f"{corner.reference}: no {table} rows")
        whole = summarise([entry.error for entry in chosen], [entry.place for entry in chosen])
        rows.append([TITLES[table], "all", "all", *numbers(whole)])
        series[table] = {}
        for (kind, sense), members in groups_of(chosen).items():
            part = summarise([entry.error for entry in members], [entry.place for entry in members])
            rows.append(["", sense, kind, *numbers(part)])
            series[table][f"{sense}, {kind}"] = [entry.error for entry in members]
    return rows, series


def ngspice_figures(corner, report_path):
    rows, series = [], {}
    for between, name in ((False, "grid points"), (True, "between points")):
        chosen = [item for item in corner.items if item.between == between]
        if not chosen:
            raise ReportError(f"{report_path}: no arcs item at {name} for {corner.name}")
        part = summarise([item.error for item in chosen], [item.name for item in chosen])
        inside = sum(item.error == 0 for item in chosen)
        rows.append([name, part.count, inside, f"{part.median:.3f}", f"{part.p90:.3f}", f"{part.worst:+.3f}",
                     part.worst_at])
        series[name] = [item.error for item in chosen]
    return rows, series


def text_table(header, rows):
    text = [[str(cell) for cell in line] for line in [header] + rows]
    widths = [max(len(line[column]) for line in text) for column in range(len(header))]
    lines = [row(text[0], widths), row(["-" * width for width in widths], widths)]
    return lines + [row(line, widths) for line in text[1:]]


def report_text(corner, report, report_path):
    kit_rows, _ = kit_figures(corner)
    ngspice_rows, _ = ngspice_figures(corner, report_path)
    reference = [item for item in report["checks"].get("reference", {}).get("items", [])
                 if str(item.get("name", "")).split("/")[0] == corner.name]
    quoted = [f"signoff's reference item {item['name']} ({item.get('status')}): {item.get('text')}" for item in reference]
    lines = [
        f"Errors of the ERTA tables at {corner.name}",
        "",
        f"Sign-off run: {report_path}, signoff {report.get('version')}, verdict {report.get('verdict')}, "
        f"written {stamp(report_path)}.",
        f"Kit comparison: {corner.reference} ({len(corner.entries)} entries).",
        *wrap(f"Timing senses: {', '.join(str(path) for path in corner.libraries)}."),
        *(quoted or ["signoff's reference check has no item for this corner."]),
        "",
        "Against the kit",
        "---------------",
        "",
        *wrap("The error of an entry is own/kit - 1. The figures are of its magnitude in percent, and the "
              "90th percentile interpolates linearly between ranks. The worst entry is given with its sign "
              "and its index in our table (slew, load). " + MATCHING),
        "",
        *text_table(["class", "sense", "timing type", "count", "median %", "p90 %", "worst %", "worst at"], kit_rows),
        "",
        "Against ngspice",
        "---------------",
        "",
        *wrap("The arcs items of report.json compare the table with ngspice's range over the side states. "
              "The error is table/end - 1 to the nearer end of that range, and 0 inside it. A histogram bin "
              "holds its lower edge, so the entries inside the range count in the bin above 0."),
        "",
        *text_table(["points", "count", "inside", "median %", "p90 %", "worst %", "worst at"], ngspice_rows),
    ]
    return "\n".join(lines) + "\n"


def collect(signoff, config=None):
    """Read and match every input of the run: (report path, report, [CornerData])."""
    signoff = Path(signoff)
    report_path, report = read_report(signoff)
    config = Path(config) if config else Path("signoff") / f"{report.get('name')}.toml"
    libraries = corner_libraries(config)
    items = arc_items(report, report_path)

    models = signoff / "models"
    files = {path.name[len("reference."):-len(".csv")]: path for path in sorted(models.glob("reference.*.csv"))}
    if not files:
        raise ReportError(f"{models}: no reference.<CORNER>.csv")

    corners = []
    for name in sorted(set(files) | {item.corner for item in items}):
        if name not in files:
            raise ReportError(f"{models}: report.json has arcs items for {name} but there is no reference.{name}.csv")
        if name not in libraries:
            raise ReportError(f"{config}: no [[corner]] named {name}")
        entries = with_senses(read_reference(files[name]), timing_senses(libraries[name]),
                              ", ".join(str(path) for path in libraries[name]))
        chosen = [item for item in items if item.corner == name]
        if not chosen:
            raise ReportError(f"{report_path}: no arcs items for {name}")
        corners.append(CornerData(name, entries, chosen, files[name], libraries[name]))
    return report_path, report, corners


def build(signoff, out, config=None, kit_width=KIT_BIN_PCT, ngspice_width=NGSPICE_BIN_PCT, plots=True):
    report_path, report, corners = collect(signoff, config)
    texts = {corner.name: report_text(corner, report, report_path) for corner in corners}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for pattern in ("kit_errors_*.txt", "kit_*.png", "table_vs_ngspice_*.png"):
        for stale in out.glob(pattern):
            stale.unlink()
    written = []
    for corner in corners:
        path = out / f"kit_errors_{corner.name}.txt"
        path.write_text(texts[corner.name])
        written.append(path)
        if not plots:
            continue
        _, kit_series = kit_figures(corner)
        for table, series in kit_series.items():
            path = out / f"kit_{corner.name}_{table}.png"
            draw(path, f"{TITLES[table]} at {corner.name}: own/kit - 1", "error (%)", series, kit_width)
            written.append(path)
        _, series = ngspice_figures(corner, report_path)
        path = out / f"table_vs_ngspice_{corner.name}.png"
        draw(path, f"table against ngspice at {corner.name}: to the nearer end of ngspice's range", "error (%)",
             series, ngspice_width)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.reports.histograms",
                                     description="Error histograms of one sign-off run, against the kit and ngspice.")
    parser.add_argument("--signoff", type=Path, default=Build().signoff / "erta", help="the run's out folder")
    parser.add_argument("--out", type=Path, default=Build().reports)
    parser.add_argument("--config", type=Path, help="sign-off configuration (default: signoff/<run name>.toml)")
    parser.add_argument("--kit-bin", type=float, default=KIT_BIN_PCT, help="bin width against the kit, percent")
    parser.add_argument("--ngspice-bin", type=float, default=NGSPICE_BIN_PCT,
                        help="bin width against ngspice, percent")
    parser.add_argument("--text-only", action="store_true", help="write the text reports and draw nothing")
    arguments = parser.parse_args(argv)
    try:
        written = build(arguments.signoff, arguments.out, arguments.config, arguments.kit_bin, arguments.ngspice_bin,
                        not arguments.text_only)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
