"""Derates as quadratics in the two BTI shifts. An aged netlist depends on its age only through the NBTI shift xN
and the PBTI shift xP, so each table entry's derate - 1 is fitted by least squares in xN, xP, xN^2, xP^2 and
xN xP, with no constant term so that zero shift gives exactly 1. The fit is trained on a fixed design of shift pairs
that spans the ages asked for, and refuses a pair outside it."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .derate import KINDS, DerateError, entry_fields, file_lines, header_row, number_field, time_factor
from .parameters import AgeingError, seconds

TERMS = ("xN", "xP", "xN^2", "xP^2", "xN xP")
MINIMUM_PAIRS = 6

# Fractions of the largest asked shifts (xN, xP): a three-level design in each shift less the origin, where the fit
# is 1 by construction. The first five already fix the five terms, and each further pair adds a degree of freedom
# to the residual.
DESIGN = ((1.0, 0.0), (0.0, 1.0), (1.0, 1.0), (0.5, 0.0), (0.0, 0.5), (0.5, 1.0), (1.0, 0.5), (0.5, 0.5))

# Singular values of the design, each shift scaled by its largest, below this fraction of the largest singular value
# count as zero. Pairs on one line up to rounding are then refused.
RANK_TOLERANCE = 1e-9

# What an entry's fitted value stands for
RATIO, DIFFERENCE = "ratio", "difference"
BASE = {RATIO: 1.0, DIFFERENCE: 0.0}

KEY_FIELDS = ("kind", "pin", "related_pin", "timing_type", "timing_sense", "when", "table", "index_1", "index_2")
COEFFICIENT_COLUMNS = ("xn", "xp", "xn2", "xp2", "xnxp")
COLUMNS = KEY_FIELDS + ("basis", "fresh") + COEFFICIENT_COLUMNS + ("residual",)
TITLE = "Derate fit in the BTI shifts, written by erta.ageing.fit."
MODEL = ("value = base + xn xN + xp xP + xn2 xN^2 + xp2 xP^2 + xnxp xN xP, with xN and xP in V; base is 1 on a ratio "
         "row (aged over fresh) and 0 on a difference row (aged - fresh in library units)")
KEYS = ("cell", "corner", "time_unit", "capacitive_load_unit", "leakage_power_unit", "model")


class FitError(ValueError):
    pass


def _millivolts(value):
    return f"{value * 1e3:.4f}"


@dataclass(frozen=True)
class ShiftPair:
    """The NBTI shift xN and the PBTI shift xP of an age, in V."""
    nbti: float
    pbti: float

    def __post_init__(self):
        for name in ("nbti", "pbti"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitError(f"{name.upper()} shift {value!r} is not a finite number")
            if value < 0:
                raise FitError(f"{name.upper()} shift {value!r} V is negative; an aged device only gets weaker")
        object.__setattr__(self, "nbti", float(self.nbti))
        object.__setattr__(self, "pbti", float(self.pbti))

    def __str__(self):
        return f"({_millivolts(self.nbti)} mV, {_millivolts(self.pbti)} mV)"


def age_pair(parameters, age):
    """ShiftPair of an age label, from the laws of parameters as load() gives them."""
    try:
        time = seconds(age)
        if time == 0:
            return ShiftPair(0.0, 0.0)
        return ShiftPair(parameters.nbti.shift(time), parameters.pbti.shift(time))
    except AgeingError as error:
        raise FitError(str(error)) from None


def span(pairs):
    """ShiftPair of the largest NBTI and PBTI shift of some pairs."""
    pairs = list(pairs)
    if not pairs:
        raise FitError("no shift pairs, so there is no span")
    return ShiftPair(max(pair.nbti for pair in pairs), max(pair.pbti for pair in pairs))


def _span_text(largest):
    return f"[0, {_millivolts(largest.nbti)}] mV NBTI x [0, {_millivolts(largest.pbti)}] mV PBTI"


# Design

def training_design(age_pairs, count=MINIMUM_PAIRS):
    """The first count pairs of DESIGN, as fractions of the largest shifts of the asked ages."""
    if not MINIMUM_PAIRS <= count <= len(DESIGN):
        raise FitError(f"a design of {count} pairs; it holds {MINIMUM_PAIRS} to {len(DESIGN)}")
    age_pairs = list(age_pairs)
    if not age_pairs:
        raise FitError("no asked ages to design the training pairs for")
    largest = span(age_pairs)
    zero = [name for name, value in (("NBTI", largest.nbti), ("PBTI", largest.pbti)) if value == 0]
    if zero:
        raise FitError(f"the largest {' and '.join(zero)} shift of the asked ages is 0, so the fit has no "
                       f"{' or '.join(zero)} terms to train; every asked age needs a shift in both mechanisms")
    design = tuple(ShiftPair(nbti * largest.nbti, pbti * largest.pbti) for nbti, pbti in DESIGN[:count])
    _check_design(design)
    return design


def terms(pairs):
    """[pair, term] values of TERMS, in V and V^2."""
    nbti = np.array([pair.nbti for pair in pairs], dtype=float)
    pbti = np.array([pair.pbti for pair in pairs], dtype=float)
    return np.column_stack((nbti, pbti, nbti ** 2, pbti ** 2, nbti * pbti))


def _on_one_line(pairs):
    """Whether every pair lies on one line through the origin."""
    first = next(pair for pair in pairs if pair.nbti or pair.pbti)
    return all(math.isclose(pair.nbti * first.pbti, pair.pbti * first.nbti, rel_tol=RANK_TOLERANCE)
               for pair in pairs)


def _check_design(pairs):
    """The largest shifts of a usable design, which needs MINIMUM_PAIRS distinct pairs off the origin and rank 5."""
    pairs = list(pairs)
    if len(pairs) < MINIMUM_PAIRS:
        raise FitError(f"{len(pairs)} training pairs; the fit has {len(TERMS)} coefficients and needs at least "
                       f"{MINIMUM_PAIRS} pairs")
    seen = set()
    for pair in pairs:
        if not isinstance(pair, ShiftPair):
            raise FitError(f"training pair {pair!r} is not a ShiftPair")
        if pair == ShiftPair(0.0, 0.0):
            raise FitError("training pair (0, 0) fixes nothing, because the fit is exact at zero shift")
        if pair in seen:
            raise FitError(f"training pair {pair} is given twice")
        seen.add(pair)
    largest = span(pairs)
    zero = [name for name, value in (("NBTI", largest.nbti), ("PBTI", largest.pbti)) if value == 0]
    if zero:
        raise FitError(f"every training pair has a {' and '.join(zero)} shift of 0, so the design has rank under "
                       f"{len(TERMS)}")

    scaled = terms(pairs) / terms([largest])
    singular = np.linalg.svd(scaled, compute_uv=False)
    rank = int(np.sum(singular > RANK_TOLERANCE * singular[0]))
    if rank < len(TERMS):
        cause = (f"all {len(pairs)} pairs lie on one line through the origin, as the ages do when NBTI and PBTI "
                 "share tau and beta" if _on_one_line(pairs) else f"the {len(pairs)} pairs do not fix every term")
        raise FitError(f"the training design has rank {rank} of {len(TERMS)}: {cause}")
    return largest


def in_span(pair, design):
    """True when pair lies in [0, largest training xN] x [0, largest training xP], edges included."""
    largest = span(design)
    if pair.nbti > largest.nbti or pair.pbti > largest.pbti:
        raise FitError(f"shift pair {pair} lies outside the trained span {_span_text(largest)}")
    return True


# Fit

def fit(pairs, values, base=1.0):
    """(coefficients [entry, term], worst residual [entry]) of values [pair, entry] - base fitted in TERMS by least
    squares. The worst residual is the largest |fit - value| over the training pairs."""
    pairs = list(pairs)
    largest = _check_design(pairs)
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] != len(pairs):
        raise FitError(f"values of shape {values.shape}; [pair, entry] with {len(pairs)} pairs expected")
    if not np.all(np.isfinite(values)):
        pair, entry = np.argwhere(~np.isfinite(values))[0]
        raise FitError(f"value {values[pair, entry]!r} of entry {entry} at pair {pairs[pair]} is not finite")

    # Each shift is solved scaled by its largest to keep the design well conditioned
    scale = terms([largest])[0]
    scaled, _, _, _ = np.linalg.lstsq(terms(pairs) / scale, values - base, rcond=None)
    coefficients = (scaled / scale[:, None]).T
    residual = np.abs(evaluate(coefficients, pairs, base) - values.T).max(axis=1, initial=0.0)
    return coefficients, residual


def evaluate(coefficients, pair, base=1.0):
    """Fitted values of coefficients [entry, term] at one pair ([entry]) or a list of pairs ([entry, pair]).
    At zero shift every term is 0, so the value is exactly base."""
    coefficients = np.asarray(coefficients, dtype=float)
    if isinstance(pair, ShiftPair):
        return base + coefficients @ terms([pair])[0]
    return base + coefficients @ terms(pair).T


# A cell

@dataclass(frozen=True)
class EntryFit:
    kind: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    table: str
    index_1: float | None
    index_2: float | None
    basis: str
    fresh: float
    coefficients: tuple
    residual: float

    @property
    def key(self):
        return tuple(getattr(self, name) for name in KEY_FIELDS)

    def at(self, pair):
        """The derate of a ratio entry, or aged - fresh of a difference entry, at pair."""
        return float(evaluate(self.coefficients, pair, BASE[self.basis]))

    def apply(self, fresh, pair):
        """The scaled value of a fresh value at pair."""
        value = self.at(pair)
        return fresh * value if self.basis == RATIO else fresh + value


@dataclass(frozen=True)
class CellFit:
    cell: str
    corner: str
    time_unit: str
    capacitive_load_unit: str
    leakage_power_unit: str
    pairs: tuple
    entries: tuple

    @property
    def span(self):
        return span(self.pairs)


def entry_key(entry):
    return tuple(getattr(entry, name) for name in KEY_FIELDS)


def entry_label(key):
    fields = dict(zip(KEY_FIELDS, key))
    if fields["kind"] == "leakage":
        return f"leakage {fields['table']} when {fields['when'] or '-'}"
    pin = f"{fields['related_pin']}->{fields['pin']}" if fields["related_pin"] else fields["pin"]
    point = ", ".join(f"{value:.6g}" for value in (fields["index_1"], fields["index_2"]) if value is not None)
    detail = " ".join(value for value in (fields["timing_type"], fields["timing_sense"]) if value)
    return (f"{fields['kind']} {pin}" + (f" {detail}" if detail else "") + f" when {fields['when'] or '-'} "
            f"{fields['table']} at {point}")


def fit_cell(training):
    """CellFit of [(ShiftPair, CellDerates)]. Every derate file must hold the same cell, corner, units, entries and
    fresh values. An entry marked at any pair is fitted on aged - fresh, every other one on its derate."""
    training = list(training)
    if not training:
        raise FitError("no training derates to fit")
    for pair, derates in training:
        if not isinstance(pair, ShiftPair):
            raise FitError(f"{derates.aged}: training pair {pair!r} is not a ShiftPair")
    pairs = [pair for pair, _ in training]
    _check_design(pairs)

    # One cell, corner and set of entries
    first_pair, first = training[0]
    reference = {}
    for entry in first.entries:
        key = entry_key(entry)
        if key in reference:
            raise FitError(f"{first.aged}: {entry_label(key)} is given twice")
        reference[key] = entry
    found = [reference]
    for pair, derates in training[1:]:
        for name in ("cell", "corner", "time_unit", "capacitive_load_unit", "leakage_power_unit"):
            if getattr(derates, name) != getattr(first, name):
                raise FitError(f"{derates.aged}: {name} {getattr(derates, name)!r} at pair {pair} differs from "
                               f"{getattr(first, name)!r} at pair {first_pair}")
        entries = {}
        for entry in derates.entries:
            key = entry_key(entry)
            if key in entries:
                raise FitError(f"{derates.aged}: {entry_label(key)} is given twice")
            entries[key] = entry
        missing = [key for key in reference if key not in entries]
        extra = [key for key in entries if key not in reference]
        if missing:
            raise FitError(f"{derates.aged}: no {entry_label(missing[0])} at pair {pair}, which pair {first_pair} has")
        if extra:
            raise FitError(f"{derates.aged}: {entry_label(extra[0])} at pair {pair}, which pair {first_pair} lacks")
        for key, entry in entries.items():
            if entry.fresh != reference[key].fresh:
                raise FitError(f"{derates.aged}: fresh {entry.fresh!r} of {entry_label(key)} at pair {pair} differs "
                               f"from {reference[key].fresh!r} at pair {first_pair}")
        found.append(entries)

    # Fit each basis at once
    keys = list(reference)
    basis = {key: DIFFERENCE if any(entries[key].mark for entries in found) else RATIO for key in keys}
    fitted = {}
    for name in (RATIO, DIFFERENCE):
        chosen = [key for key in keys if basis[key] == name]
        if not chosen:
            continue
        values = [[entries[key].derate if name == RATIO else entries[key].difference for key in chosen]
                  for entries in found]
        coefficients, residual = fit(pairs, values, BASE[name])
        for key, row, worst in zip(chosen, coefficients, residual):
            fitted[key] = (tuple(float(value) for value in row), float(worst))

    entries = tuple(EntryFit(*key, basis[key], reference[key].fresh, *fitted[key]) for key in keys)
    return CellFit(first.cell, first.corner, first.time_unit, first.capacitive_load_unit, first.leakage_power_unit,
                   tuple(pairs), entries)


# Fit file

def _number_text(value):
    return "" if value is None else repr(float(value))


def _pair_line(label, pair):
    return (f"{label}: xN {pair.nbti!r} V, xP {pair.pbti!r} V "
            f"({_millivolts(pair.nbti)} mV, {_millivolts(pair.pbti)} mV)")


def write_fit(cell_fit, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    values = {"cell": cell_fit.cell, "corner": cell_fit.corner, "time_unit": cell_fit.time_unit,
              "capacitive_load_unit": cell_fit.capacitive_load_unit,
              "leakage_power_unit": cell_fit.leakage_power_unit, "model": MODEL}
    lines = [TITLE] + [f"{key}: {values[key]}" for key in KEYS] + [f"pairs: {len(cell_fit.pairs)}"]
    lines += [_pair_line(f"pair {number}", pair) for number, pair in enumerate(cell_fit.pairs, start=1)]
    lines += [_pair_line("largest shifts", cell_fit.span), f"entries: {len(cell_fit.entries)}"]
    with path.open("w", newline="") as file:
        file.write("".join(f"# {line}\n" for line in lines))
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(COLUMNS)
        for entry in cell_fit.entries:
            writer.writerow([entry.kind, entry.pin, entry.related_pin, entry.timing_type, entry.timing_sense,
                             entry.when, entry.table, _number_text(entry.index_1), _number_text(entry.index_2),
                             entry.basis, _number_text(entry.fresh),
                             *(_number_text(value) for value in entry.coefficients), _number_text(entry.residual)])
    return path


PAIR_LINE = re.compile(r"(?P<label>.+): xN (?P<nbti>\S+) V, xP (?P<pbti>\S+) V "
                       r"\((?P<nbti_mv>\S+) mV, (?P<pbti_mv>\S+) mV\)")


def _float(text, where, name, required=True):
    return number_field(text, where, name, required, FitError)


def _count(text, where, name):
    if not re.fullmatch(r"\d+", text):
        raise FitError(f"{where}: {name} {text!r} is not a count")
    return int(text)


def _read_pair(line, where, label):
    match = PAIR_LINE.fullmatch(line)
    if not match or match["label"] != label:
        raise FitError(f"{where}: '# {label}: xN ... V, xP ... V (... mV, ... mV)' expected")
    try:
        pair = ShiftPair(_float(match["nbti"], where, "xN"), _float(match["pbti"], where, "xP"))
    except FitError as error:
        raise FitError(f"{where}: {error}") from None
    if (match["nbti_mv"], match["pbti_mv"]) != (_millivolts(pair.nbti), _millivolts(pair.pbti)):
        raise FitError(f"{where}: the shifts in mV do not match those in V")
    return pair


def _comment(lines, index, path):
    if index >= len(lines) or not lines[index].startswith("# "):
        raise FitError(f"{path}:{index + 1}: comment line expected")
    return lines[index][2:]


def _read_header(path, lines):
    """({key: value}, pairs, index of the column row, entry count) of a fit file's comment block."""
    if not lines or lines[0] != f"# {TITLE}":
        raise FitError(f"{path}:1: not a fit file, the first line must read '# {TITLE}'")
    values = {}
    index = 1
    for key in (*KEYS, "pairs"):
        line = _comment(lines, index, path)
        if not line.startswith(f"{key}: "):
            raise FitError(f"{path}:{index + 1}: '# {key}: ...' expected")
        values[key] = line[len(key) + 2:]
        index += 1
    if values["model"] != MODEL:
        raise FitError(f"{path}:{len(KEYS) + 1}: model {values['model']!r} is not the model of this module")
    try:
        time_factor(values["time_unit"])
    except DerateError as error:
        raise FitError(f"{path}:{KEYS.index('time_unit') + 2}: {error}") from None
    count = _count(values["pairs"], f"{path}:{index}", "pairs")

    pairs = []
    for number in range(1, count + 1):
        pairs.append(_read_pair(_comment(lines, index, path), f"{path}:{index + 1}", f"pair {number}"))
        index += 1
    largest = _read_pair(_comment(lines, index, path), f"{path}:{index + 1}", "largest shifts")
    try:
        _check_design(pairs)
    except FitError as error:
        raise FitError(f"{path}:{len(KEYS) + 2}: {error}") from None
    if largest != span(pairs):
        raise FitError(f"{path}:{index + 1}: largest shifts {largest} are not those of the pairs, {span(pairs)}")
    index += 1
    line = _comment(lines, index, path)
    if not line.startswith("entries: "):
        raise FitError(f"{path}:{index + 1}: '# entries: ...' expected")
    entries = _count(line.removeprefix("entries: "), f"{path}:{index + 1}", "entries")
    return values, tuple(pairs), index + 1, entries


def _row(field, where):
    kind, table, index_1, index_2 = entry_fields(field, where, FitError)
    if field["basis"] not in BASE:
        raise FitError(f"{where}: basis {field['basis']!r}, {RATIO} or {DIFFERENCE} expected")
    fresh = _float(field["fresh"], where, "fresh")
    coefficients = tuple(_float(field[name], where, name) for name in COEFFICIENT_COLUMNS)
    residual = _float(field["residual"], where, "residual")
    if residual < 0:
        raise FitError(f"{where}: residual {residual!r} is negative")
    return EntryFit(kind, field["pin"], field["related_pin"], field["timing_type"], field["timing_sense"],
                    field["when"], table, index_1, index_2, field["basis"], fresh, coefficients, residual)


def read_fit(path):
    """CellFit of a fit file, read strictly."""
    path = Path(path)
    lines = file_lines(path, "fit file", FitError)
    values, pairs, index, count = _read_header(path, lines)

    rows = list(csv.reader(lines[index:]))
    header_row(rows, COLUMNS, f"{path}:{index + 1}", FitError)

    entries, seen = [], set()
    for number, row in enumerate(rows[1:], start=index + 2):
        where = f"{path}:{number}"
        if len(entries) == count:
            raise FitError(f"{where}: a row past the {count} entries the header gives")
        if len(row) != len(COLUMNS):
            raise FitError(f"{where}: {len(row)} fields, {len(COLUMNS)} expected")
        entry = _row(dict(zip(COLUMNS, row)), where)
        if entry.key in seen:
            raise FitError(f"{where}: {entry_label(entry.key)} is given twice")
        seen.add(entry.key)
        entries.append(entry)
    if len(entries) != count:
        raise FitError(f"{path}:{index}: the header gives {count} entries, the file holds {len(entries)}")
    if not entries:
        raise FitError(f"{path}:{index}: no entries")

    return CellFit(values["cell"], values["corner"], values["time_unit"], values["capacitive_load_unit"],
                   values["leakage_power_unit"], pairs, tuple(entries))


# Report

def worst(entries):
    """The entry with the greatest residual, the first in order on ties, or None."""
    found = None
    for entry in entries:
        if found is None or entry.residual > found.residual:
            found = entry
    return found


def report_lines(cell_fit):
    """Lines of a cell's fit for the derate report."""
    largest = cell_fit.span
    lines = [f"{cell_fit.cell} fit at {cell_fit.corner}",
             "  training pairs (xN, xP) in mV: " + ", ".join(
                 f"({_millivolts(pair.nbti)}, {_millivolts(pair.pbti)})" for pair in cell_fit.pairs),
             f"  largest shifts: {_millivolts(largest.nbti)} mV NBTI, {_millivolts(largest.pbti)} mV PBTI"]

    ratio = worst(entry for entry in cell_fit.entries if entry.basis == RATIO)
    lines.append("  worst residual of a derate: " + (f"{ratio.residual:.6f} ({entry_label(ratio.key)})" if ratio
                                                     else "none, every entry is fitted on its difference"))

    # Difference entries, time in ps and the rest in library units
    differences = [entry for entry in cell_fit.entries if entry.basis == DIFFERENCE]
    if not differences:
        lines.append("  difference fits: none")
        return lines
    lines.append(f"  difference fits: {len(differences)} of {len(cell_fit.entries)} entries")
    picoseconds = time_factor(cell_fit.time_unit)
    time = worst(entry for entry in differences if entry.kind == "timing")
    if time:
        lines.append(f"  worst residual of a time difference: {time.residual * picoseconds:.4g} ps "
                     f"({entry_label(time.key)})")
    other = worst(entry for entry in differences if entry.kind != "timing")
    if other:
        lines.append(f"  worst residual of an energy or leakage difference: {other.residual:.4g} in library units "
                     f"({entry_label(other.key)})")
    return lines
