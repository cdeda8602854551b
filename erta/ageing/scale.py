"""The derate fit of a corner's cells from the derate files of its training places (erta fit), and the scaled
library of an age, the fresh library with every table entry and leakage value set by its fitted derate (erta
scale)."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..build import DEFAULT, at
from ..characterise.figures import FiguresError, left_out as left_out_tables
from ..characterise.library import library_notes
from ..corners import corner as find_corner
from ..liberty import LibertyError, write_file
from ..liberty.model import number_list
from .derate import DerateError, place_assumptions, read_csv, sites, time_factor
from .fit import (DIFFERENCE, RATIO, FitError, age_pair, entry_label, fit_cell, in_span, read_fit, report_lines,
                  worst, write_fit)
from .parameters import PARAMETERS, AgeingError, assumptions, load
from .training import TrainingError, design_file, read

# A fitted row names the fresh library it was trained on when its fresh value lies this close to the library's
FRESH_MATCH = 1e-9

CHARACTERISED = "ERTA characterisation of "
NOTICE = "The tables are scaled from the fresh library by fitted derates, not simulated."
CAPACITANCE = "Pin capacitances are those of the fresh library."


class ScaleError(ValueError):
    pass


def _parameters(path):
    try:
        return load(path)
    except AgeingError as error:
        raise ScaleError(str(error)) from None


# Fit

@dataclass(frozen=True)
class FitWritten:
    fits: list
    paths: list
    report: Path


def training_derates(build, corner, cell, training, parameters):
    """[(ShiftPair, CellDerates)] of one cell, one derate file per training place."""
    found = []
    for label, pair in training.places:
        path = at(build, corner, label).derate(cell)
        if not path.is_file():
            raise ScaleError(f"{path}: no derate file of {cell} at the training place {label} "
                             f"(erta derate --corner {corner} --age {label} writes it)")
        derates = read_csv(path)
        for name, expected in (("cell", cell), ("corner", corner), ("age", label)):
            if getattr(derates, name) != expected:
                raise ScaleError(f"{path}: {name} {getattr(derates, name)!r}, not {expected!r}")
        block = tuple(place_assumptions(parameters, label, build, corner))
        if derates.assumptions != block:
            raise ScaleError(f"{path}: its ageing assumptions are not those of {parameters.source} at {label}")
        found.append((pair, derates))
    return found


def fit_corner(corner_name, cells, build=DEFAULT, parameters_file=PARAMETERS):
    """Fit every cell on the derate files of the corner's training places, and write build/fit/<corner>/<cell>.csv
    and report.txt beside them. Every cell is read and fitted before anything is written."""
    corner = find_corner(corner_name)
    parameters = _parameters(parameters_file)
    path = design_file(build, corner.name)
    try:
        training = read(path)
    except TrainingError as error:
        raise ScaleError(str(error)) from None
    if training.corner != corner.name:
        raise ScaleError(f"{path}: corner {training.corner!r}, not {corner.name!r}")

    fits = []
    for cell in dict.fromkeys(cells):
        try:
            fits.append(fit_cell(training_derates(build, corner.name, cell, training, parameters)))
        except (DerateError, FitError) as error:
            raise ScaleError(f"{cell}: {error}") from None

    place = at(build, corner.name)
    paths = [write_fit(cell_fit, place.fit(cell_fit.cell)) for cell_fit in fits]
    lines = [f"Derate fit at {corner.name} in the BTI shifts, written by erta fit.", "", *assumptions(parameters), "",
             f"Training places of {path}: " + ", ".join(f"{label} {pair}" for label, pair in training.places), ""]
    for cell_fit in fits:
        lines += report_lines(cell_fit) + [""]
    report = place.fits / "report.txt"
    report.write_text("\n".join(lines).rstrip("\n") + "\n")
    return FitWritten(fits, paths, report)


# Scale

def scale_cell(fresh_path, cell, cell_fit, pair):
    """The fresh library of one cell with every table entry and leakage value replaced by its fitted value at pair.
    Every entry must have its fitted row, trained on this library's fresh value, and every row its entry."""
    library, units, found = sites(fresh_path, cell)
    expected = (cell_fit.time_unit, cell_fit.capacitive_load_unit, cell_fit.leakage_power_unit)
    if units != expected:
        raise ScaleError(f"{fresh_path}: units {', '.join(units)}, the fit's are {', '.join(expected)}")
    rows = {entry.key: entry for entry in cell_fit.entries}

    used = set()
    for site in found:
        values = []
        for index_1, index_2, fresh in site.points:
            key = (*site.group, site.table, index_1, index_2)
            entry = rows.get(key)
            if entry is None:
                raise ScaleError(f"{fresh_path}: {entry_label(key)} has no fitted row")
            if not math.isclose(entry.fresh, fresh, rel_tol=FRESH_MATCH, abs_tol=0.0):
                raise ScaleError(f"{fresh_path}: {entry_label(key)} is {fresh!r}, but the fit was trained on a fresh "
                                 f"value of {entry.fresh!r}, so it belongs to another fresh library")
            used.add(key)
            values.append(entry.apply(fresh, pair))

        # Tables are written row by row, leakage as its own value
        if site.kind == "leakage":
            site.owner.set("value" if site.table == "leakage_power" else site.table, values[0])
            continue
        width = len(site.index_2) or len(site.index_1)
        table = [values[start:start + width] for start in range(0, len(values), width)]
        site.owner.set_complex("values", [number_list(row) for row in table], [True] * len(table))

    extra = [entry for entry in cell_fit.entries if entry.key not in used]
    if extra:
        raise ScaleError(f"{fresh_path}: the fit holds {entry_label(extra[0].key)}, which this library does not have")
    return library


def _first_sentence(text):
    head, separator, _ = text.partition(". ")
    return head + "." if separator else text


def opening(fresh_comment, cell, corner, age):
    """The fresh comment's first sentence, rewritten for the scaled library of age."""
    first = _first_sentence(fresh_comment.strip()).rstrip(".")
    if first.startswith(CHARACTERISED):
        subject, separator, method = first[len(CHARACTERISED):].partition(" with ")
        if separator:
            return (f"ERTA scaled library of {subject} aged to {age}, made from the fresh library, which was "
                    f"characterised with {method}.")
    return f"ERTA scaled library of {cell} at {corner} aged to {age}, made from a fresh library described as '{first}'."


def residual_text(cell_fit, time_unit_ps):
    ratio = worst(entry for entry in cell_fit.entries if entry.basis == RATIO)
    parts = []
    if ratio:
        parts.append(f"{ratio.residual:.4g} in derate ({entry_label(ratio.key)})")
    time = worst(entry for entry in cell_fit.entries if entry.basis == DIFFERENCE and entry.kind == "timing")
    if time:
        parts.append(f"{time.residual * time_unit_ps:.4g} ps on a time difference ({entry_label(time.key)})")
    other = worst(entry for entry in cell_fit.entries if entry.basis == DIFFERENCE and entry.kind != "timing")
    if other:
        parts.append(f"{other.residual:.4g} in library units on an energy or leakage difference "
                     f"({entry_label(other.key)})")
    listed = ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]
    return f"The fit's worst residual on its training pairs is {listed}."


def comment(fresh_comment, cell_fit, corner, age, pair, block, time_unit_ps):
    """The header comment of a scaled library. A Liberty string cannot hold a double quote, and the assumptions
    quote the paper's title, so quotes become single quotes."""
    lines = [opening(fresh_comment, cell_fit.cell, corner.name, age),
             f"The fit is evaluated at the shift pair of age {age}, xN {pair.nbti * 1e3:.4f} mV (NBTI) and xP "
             f"{pair.pbti * 1e3:.4f} mV (PBTI).",
             "Its training pairs (xN, xP) in mV are " + ", ".join(
                 f"({value.nbti * 1e3:.4f}, {value.pbti * 1e3:.4f})" for value in cell_fit.pairs) + ".",
             residual_text(cell_fit, time_unit_ps), *block, CAPACITANCE, NOTICE]
    if corner.extrapolated:
        lines.append("The device models are extrapolated past the kit's highest corner temperature.")
    return " ".join(lines).replace('"', "'")


def scale(corner_name, age, cells, build=DEFAULT, parameters_file=PARAMETERS):
    """[path] of build/cells/<corner>_<age>_scaled/<cell>.lib, the fresh library of every cell scaled to age by its
    fit. Every cell is scaled before anything is written."""
    corner = find_corner(corner_name)
    parameters = _parameters(parameters_file)
    try:
        pair = age_pair(parameters, age)
        block = assumptions(parameters, age)
    except (FitError, AgeingError) as error:
        raise ScaleError(str(error)) from None
    fresh, scaled = at(build, corner.name), at(build, corner.name, age, scaled=True)
    try:
        leaving = left_out_tables()
    except FiguresError as error:
        raise ScaleError(str(error)) from None

    libraries = []
    for cell in dict.fromkeys(cells):
        fresh_path, fit_path = fresh.cell_library(cell), fresh.fit(cell)
        if not fresh_path.is_file():
            raise ScaleError(f"{fresh_path}: no fresh library of {cell}")
        try:
            cell_fit = read_fit(fit_path)
        except FitError as error:
            raise ScaleError(str(error)) from None
        for name, expected in (("cell", cell), ("corner", corner.name)):
            if getattr(cell_fit, name) != expected:
                raise ScaleError(f"{fit_path}: {name} {getattr(cell_fit, name)!r}, not {expected!r}")
        try:
            in_span(pair, cell_fit.pairs)
        except FitError as error:
            raise ScaleError(f"{fit_path}: age {age}: {error}") from None
        try:
            library = scale_cell(fresh_path, cell, cell_fit, pair)
            fresh_comment = str(library.get("comment", "")).strip('"')
            library.args = [scaled.library_name]
            library.set("comment", comment(fresh_comment, cell_fit, corner, age, pair, block,
                                           time_factor(cell_fit.time_unit)), True)
            notes = library_notes(library, leaving)
        except (DerateError, LibertyError) as error:
            raise ScaleError(str(error)) from None
        if notes:
            library.set("comment", " ".join([str(library.get("comment")), *notes]), True)
        libraries.append((cell, library))

    written = []
    for cell, library in libraries:
        path = scaled.cell_library(cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        write_file(library, path)
        written.append(path)
    return written
