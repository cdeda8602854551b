"""Yosys mapping of a small design onto one written library, with an equivalence check."""

from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .liberty.model import LibertyError
from .liberty.parser import parse_file

SYNTH = Path(__file__).resolve().parent.parent / "synth"
DESIGN = SYNTH / "mapping_demo.v"
HELPERS = ("map.ys", "equiv.ys", "tbuf_map.v", "tribuf_undef.v")

TRISTATE = "sg13g2_ebufn_2"
# ABC asserts in Nf_ManCutMatch on a library without the first three cells
REQUIRED = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", TRISTATE)

PROVED = "SAT proof finished - no model found: SUCCESS!"
ABC_TROUBLE = re.compile(r"error|assert|abort|segmentation|cannot|failed", re.IGNORECASE)
ABC_SUMMARY = re.compile(r'^Library ".*" has \d+ cells \((\d+) skipped:.*; (\d+) dont_use;')

# Warnings that the design's own bus and a combinational network always raise
EXPECTED = (
    re.compile(r"Yosys has only limited support for tri-state logic"),
    re.compile(r"multiple conflicting drivers for \S+\.\\bus:"),
    re.compile(r"The network is combinational"),
)


class MappingError(Exception):
    pass


@dataclass
class Mapping:
    library: Path
    folder: Path
    netlist: Path
    counts: dict[str, int]
    warnings: list[str] = field(default_factory=list)


def map_design(liberty_path, work_folder, design=DESIGN, required=REQUIRED) -> Mapping:
    library = Path(liberty_path)
    cells = library_cells(library)
    missing = [name for name in required if name not in cells]
    if missing:
        raise MappingError(f"{library}: no cell {', '.join(missing)}, which the mapping needs")

    folder = _prepare(library, Path(design), Path(work_folder))
    warnings = _abc_library_notes(library, folder)

    log = _yosys(library, folder, "map.ys", "map.log")
    abc = [line for line in log.splitlines() if line.startswith("ABC:")]
    trouble = [line for line in abc if ABC_TROUBLE.search(line)]
    if trouble:
        raise MappingError(f"{library}: ABC reported: {trouble[0]}")
    if not any("YOSYS_ABC_DONE" in line for line in abc):
        raise MappingError(f"{library}: ABC did not run to its end (see {folder / 'map.log'})")
    warnings += _warnings(log)

    netlist = folder / "mapped.v"
    if not netlist.is_file():
        raise MappingError(f"{library}: Yosys wrote no {netlist}")
    counts, more = _check(library, cells, folder, netlist)
    return Mapping(library, folder, netlist, counts, list(dict.fromkeys(warnings + more)))


def check_netlist(liberty_path, netlist_path, work_folder, design=DESIGN) -> dict[str, int]:
    """Cell counts of a mapped netlist that uses only library cells and matches the design."""
    library = Path(liberty_path)
    folder = _prepare(library, Path(design), Path(work_folder))
    counts, _ = _check(library, library_cells(library), folder, Path(netlist_path))
    return counts


def library_cells(library: Path) -> set[str]:
    try:
        top = parse_file(library)
    except (OSError, LibertyError) as error:
        raise MappingError(f"{library}: cannot read the library: {error}") from None
    if top.kind != "library":
        raise MappingError(f"{library}: top group is {top.kind}, not library")
    cells = {cell.name for cell in top.groups("cell")}
    if not cells:
        raise MappingError(f"{library}: holds no cell")
    return cells


def _prepare(library: Path, design: Path, work_folder: Path) -> Path:
    if not design.is_file():
        raise MappingError(f"{design}: design not found")

    # Yosys caches ABC's reading of a library under TMPDIR by path and by mtime in
    # whole seconds, so a library rewritten in place can be read stale. Each library
    # content gets a folder of its own to avoid that.
    text = library.read_bytes()
    digest = hashlib.sha256(text).hexdigest()[:16]
    folder = (work_folder / f"{library.stem}-{digest}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "library.lib").write_bytes(text)
    shutil.copyfile(design, folder / "design.v")
    for name in HELPERS:
        shutil.copyfile(SYNTH / name, folder / name)
    return folder


def _run(library: Path, command: list[str], folder: Path) -> subprocess.CompletedProcess:
    # ABC hangs on a long TMPDIR when TERM is unset or dumb
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        return subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise MappingError(f"{library}: {command[0]} not found on PATH") from None


def _yosys(library: Path, folder: Path, script: str, log_name: str) -> str:
    log_path = folder / log_name
    log_path.unlink(missing_ok=True)
    result = _run(library, ["yosys", "-q", "-l", log_name, "-s", script], folder)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""

    if result.returncode != 0:
        if "proof did fail" in log:
            raise MappingError(f"{library}: netlist.v in {folder} is not equivalent to the design\n"
                               + _counterexample(log))
        errors = [line.strip() for line in (log + "\n" + result.stderr).splitlines()
                  if "ERROR" in line or "Assertion" in line]
        reason = "; ".join(dict.fromkeys(errors)) or f"exit status {result.returncode}"
        raise MappingError(f"{library}: yosys -s {script} failed: {reason} (see {log_path})")
    if "End of script." not in log:
        raise MappingError(f"{library}: yosys -s {script} left an unfinished log {log_path}")
    return log


def _warnings(log: str) -> list[str]:
    found = []
    for line in log.splitlines():
        text = line.removeprefix("ABC: ").strip()
        if not re.search(r"\bwarning\b", text, re.IGNORECASE) or text.startswith("Warnings:"):
            continue
        if not any(pattern.search(text) for pattern in EXPECTED):
            found.append(text)
    return list(dict.fromkeys(found))


def _abc_library_notes(library: Path, folder: Path) -> list[str]:
    # Yosys hands ABC a cached conversion and never logs what ABC said on reading
    # the library, so ABC reads it once more here.
    command = ["yosys-abc", "-c", f"read_lib -X {TRISTATE} -w library.lib"]
    result = _run(library, command, folder)
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines()]
    summaries = [line for line in lines if ABC_SUMMARY.match(line)]
    if result.returncode != 0 or len(summaries) != 1:
        tail = next((line for line in reversed(lines) if line), f"exit status {result.returncode}")
        raise MappingError(f"{library}: ABC cannot read the library: {tail}")

    notes = []
    for line in lines:
        if not line or line.startswith(("========", "Parsing finished", "Memory =")):
            continue
        if ABC_SUMMARY.match(line):
            skipped, dont_use = (int(number) for number in ABC_SUMMARY.match(line).groups())
            if skipped > dont_use:
                notes.append(f"ABC: {line}")
        elif f'"{TRISTATE}" due to dont_use' not in line:
            notes.append(f"ABC: {line}")
    return notes


def _check(library: Path, cells: set[str], folder: Path, netlist: Path) -> tuple[dict[str, int], list[str]]:
    checked = folder / "netlist.v"
    try:
        text = netlist.read_bytes()
    except OSError as error:
        raise MappingError(f"{library}: cannot read the netlist {netlist}: {error}") from None
    checked.write_bytes(text)

    # Cells of the netlist
    (folder / "netlist.json").unlink(missing_ok=True)
    result = _run(library, ["yosys", "-q", "-p", "read_verilog netlist.v; proc; write_json netlist.json"],
                  folder)
    if result.returncode != 0 or not (folder / "netlist.json").is_file():
        reason = next((line for line in result.stderr.splitlines() if "ERROR" in line),
                      f"exit status {result.returncode}")
        raise MappingError(f"{library}: Yosys cannot read the netlist {netlist}: {reason}")
    modules = json.loads((folder / "netlist.json").read_text())["modules"]
    if len(modules) != 1:
        raise MappingError(f"{library}: netlist {netlist} holds {len(modules)} modules, not one")
    (top,) = modules.values()
    # An instance of \$_DFF_P_ reads back as a public name until hierarchy runs
    counts = Counter(cell["type"].removeprefix("\\") for cell in top["cells"].values())

    internal = sorted(kind for kind in counts if kind.startswith("$"))
    if internal:
        raise MappingError(f"{library}: netlist {netlist} has unmapped cells {', '.join(internal)}")
    foreign = sorted(kind for kind in counts if kind not in cells)
    if foreign:
        raise MappingError(f"{library}: netlist {netlist} uses {', '.join(foreign)}, "
                           "which the library does not hold")
    if not counts:
        raise MappingError(f"{library}: netlist {netlist} holds no cell")

    # Equivalence
    log = _yosys(library, folder, "equiv.ys", "equiv.log")
    unmodelled = [line for line in log.splitlines() if "Failed to import cell" in line]
    if unmodelled:
        raise MappingError(f"{library}: the check has no model for a cell: {unmodelled[0]}")
    if log.count(PROVED) != 1:
        raise MappingError(f"{library}: no equivalence result in {folder / 'equiv.log'}")
    return dict(sorted(counts.items())), _warnings(log)


def _counterexample(log: str) -> str:
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if line.strip().startswith("Signal Name"):
            table = []
            for row in lines[number:]:
                if not row.strip():
                    break
                table.append(row)
            return "\n".join(table)
    return "(no counterexample in the log)"
