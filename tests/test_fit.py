import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from erta.ageing.derate import CellDerates, Entry, energy_ratio, read_csv, time_ratio, write_csv
from erta.ageing.fit import (DIFFERENCE, RATIO, TERMS, EntryFit, FitError, ShiftPair, age_pair, evaluate, fit,
                             fit_cell, in_span, read_fit, report_lines, span, terms, training_design, worst,
                             write_fit)
from erta.ageing.parameters import assumptions, load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fit"
SHARED = CASES / "shared.toml"
PBTI_OFF = ROOT / "tests" / "cases" / "ageing" / "pbti_off.toml"
CASE_FIT = CASES / "nand2.csv"
CELL = "sg13g2_nand2_1"
CORNER = "slow_1p08V_125C"
RELATIVE = 1e-9

# a xN + b xP + c xN^2 + d xP^2 + e xN xP, every coefficient of its own size and sign
KNOWN = (2.0, 1.5, 8.0, -6.0, 12.0)


def quadratic(coefficients, pair):
    a, b, c, d, e = coefficients
    return a * pair.nbti + b * pair.pbti + c * pair.nbti ** 2 + d * pair.pbti ** 2 + e * pair.nbti * pair.pbti


@pytest.fixture(scope="module")
def parameters():
    return load()


@pytest.fixture(scope="module")
def asked(parameters):
    return [age_pair(parameters, age) for age in parameters.ages]


@pytest.fixture(scope="module")
def design(asked):
    return training_design(asked, count=7)


# Shift pairs

def test_age_zero_is_zero_shift(parameters):
    assert age_pair(parameters, "0y") == ShiftPair(0.0, 0.0)
    assert age_pair(parameters, "0s") == ShiftPair(0.0, 0.0)


def test_age_pair_against_the_law(parameters):
    time = 10 * 365.25 * 86400
    pair = age_pair(parameters, "10y")
    assert pair.nbti == pytest.approx(0.06 * (1 - math.exp(-(time / 1e8) ** 0.25)), rel=RELATIVE)
    assert pair.pbti == pytest.approx(0.03 * (1 - math.exp(-(time / 3e8) ** 0.3)), rel=RELATIVE)
    # 44.18 mV and 19.13 mV, NBTI and PBTI kept apart
    assert (round(pair.nbti * 1e3, 2), round(pair.pbti * 1e3, 2)) == (44.18, 19.13)


def test_a_garbled_age_or_shift_fails(parameters):
    with pytest.raises(FitError, match="ten years"):
        age_pair(parameters, "ten years")
    with pytest.raises(FitError, match="negative"):
        ShiftPair(-1e-6, 0.0)
    with pytest.raises(FitError, match="finite"):
        ShiftPair(0.01, math.nan)
    with pytest.raises(FitError, match="finite"):
        ShiftPair("0.01", 0.0)


# Training design

def test_design_has_full_rank_and_spans_the_asked_ages(asked, design):
    assert len(design) == 7
    assert np.linalg.matrix_rank(terms(design)) == len(TERMS)
    largest = span(design)
    assert largest == ShiftPair(max(pair.nbti for pair in asked), max(pair.pbti for pair in asked))
    for pair in asked:
        assert in_span(pair, design)


def test_design_of_six_pairs_has_full_rank(asked):
    design = training_design(asked)
    assert len(design) == 6
    assert np.linalg.matrix_rank(terms(design)) == len(TERMS)


def test_design_size_limits(asked):
    assert len(training_design(asked, count=8)) == 8
    with pytest.raises(FitError, match="5 pairs"):
        training_design(asked, count=5)
    with pytest.raises(FitError, match="9 pairs"):
        training_design(asked, count=9)


def test_design_refuses_a_mechanism_without_shift(parameters):
    off = load(PBTI_OFF)
    with pytest.raises(FitError, match="largest PBTI shift .* is 0"):
        training_design([age_pair(off, "10y")])
    with pytest.raises(FitError, match="NBTI and PBTI shift"):
        training_design([age_pair(parameters, "0y")])
    with pytest.raises(FitError, match="no asked ages"):
        training_design([])


def test_ages_sharing_tau_and_beta_lie_on_a_line_the_design_does_not():
    shared = load(SHARED)
    pairs = [age_pair(shared, age) for age in shared.ages]
    assert len(set(pairs)) == 6
    with pytest.raises(FitError, match="rank 2 of 5: all 6 pairs lie on one line through the origin"):
        fit(pairs, np.ones((6, 1)))
    design = training_design(pairs)
    assert np.linalg.matrix_rank(terms(design)) == len(TERMS)


# Fit

def test_known_quadratic_recovered_from_seven_pairs(design):
    other = (-1.0, 4.0, 3.0, 20.0, -7.0)
    values = np.array([[1 + quadratic(KNOWN, pair), 1 + quadratic(other, pair)] for pair in design])
    coefficients, residual = fit(design, values)
    assert coefficients.shape == (2, 5)
    for found, expected in zip(coefficients, (KNOWN, other)):
        for value, known in zip(found, expected):
            assert value == pytest.approx(known, rel=RELATIVE)
    assert residual.max() < 1e-12

    # Off the training pairs too
    pair = ShiftPair(0.013, 0.0071)
    assert evaluate(coefficients, pair)[0] == pytest.approx(1 + quadratic(KNOWN, pair), rel=1e-12)


def test_zero_shift_gives_exactly_one(design):
    values = np.array([[1.0 + quadratic(KNOWN, pair) + 0.003 * (index % 2)] for index, pair in enumerate(design)])
    coefficients, residual = fit(design, values)
    assert residual[0] > 0
    assert evaluate(coefficients, ShiftPair(0.0, 0.0))[0] == 1.0
    assert evaluate(np.array([[-3.0, -2.0, -1.0, -5.0, -0.5]]), ShiftPair(0.0, 0.0))[0] == 1.0
    assert evaluate(coefficients, ShiftPair(0.0, 0.0), base=0.0)[0] == 0.0


def test_five_pairs_are_refused(design):
    with pytest.raises(FitError, match="5 training pairs.*at least 6"):
        fit(design[:5], np.ones((5, 1)))


def test_a_pair_twice_or_at_the_origin_is_refused(design):
    pairs = list(design[:5]) + [design[0]]
    with pytest.raises(FitError, match="given twice"):
        fit(pairs, np.ones((6, 1)))
    pairs = list(design[:5]) + [ShiftPair(0.0, 0.0)]
    with pytest.raises(FitError, match=r"\(0, 0\) fixes nothing"):
        fit(pairs, np.ones((6, 1)))


def test_garbled_values_are_refused(design):
    with pytest.raises(FitError, match="shape"):
        fit(design, np.ones((6, 1)))
    with pytest.raises(FitError, match="shape"):
        fit(design, np.ones(7))
    values = np.ones((7, 2))
    values[3, 1] = math.inf
    with pytest.raises(FitError, match="entry 1 .* not finite"):
        fit(design, values)


def test_worst_residual_over_pairs_in_both_orders(design):
    base = [1.0 + quadratic(KNOWN, pair) for pair in design]
    values = np.array(base)[:, None] + np.array([0.0, 0.002, 0.0, 0.0, 0.0, -0.004, 0.0])[:, None]
    for order in (list(range(7)), list(range(6, -1, -1))):
        pairs = [design[index] for index in order]
        coefficients, residual = fit(pairs, values[order])
        by_hand = np.abs(evaluate(coefficients, pairs)[0] - values[order, 0]).max()
        assert residual[0] == by_hand
        assert residual[0] > 0.001
    _, forward = fit(design, values)
    _, backward = fit(design[::-1], values[::-1])
    assert forward[0] == pytest.approx(backward[0], rel=1e-9)


# Span

def test_in_span_inside_on_the_edge_and_past(design):
    largest = span(design)
    assert in_span(ShiftPair(largest.nbti * (1 - 1e-9), largest.pbti * (1 - 1e-9)), design)
    assert in_span(ShiftPair(largest.nbti, 0.0), design)
    assert in_span(ShiftPair(0.0, largest.pbti), design)
    assert in_span(largest, design)
    assert in_span(ShiftPair(0.0, 0.0), design)
    for past in (ShiftPair(math.nextafter(largest.nbti, 1.0), largest.pbti),
                 ShiftPair(largest.nbti, math.nextafter(largest.pbti, 1.0)),
                 ShiftPair(largest.nbti + 1e-6, 0.0),
                 ShiftPair(0.0, largest.pbti + 1e-6)):
        with pytest.raises(FitError, match=r"shift pair \(.* mV, .* mV\) lies outside the trained span \[0, 44\.1"):
            in_span(past, design)


def test_span_takes_the_greatest_of_each_shift_in_both_orders():
    pairs = [ShiftPair(0.03, 0.01), ShiftPair(0.02, 0.015)]
    assert span(pairs) == span(pairs[::-1]) == ShiftPair(0.03, 0.015)


def test_in_span_of_no_design_fails():
    with pytest.raises(FitError, match="no shift pairs"):
        in_span(ShiftPair(0.0, 0.0), [])


# A cell from its derate files

FRESH = (
    # time above the 10 ps floor: ratio
    ("timing", "cell_rise", 0.0186, 0.001, 0.021),
    ("timing", "cell_rise", 0.5, 0.001, 0.2),
    # time under the floor: difference
    ("timing", "rise_transition", 0.0186, 0.001, 0.0099),
    # an energy that changes sign at the far corner of the design only: difference
    ("power", "rise_power", 0.0186, 0.001, 0.0001),
    ("leakage", "leakage_power", None, None, 12.5),
)
RATIO_KNOWN = {0: KNOWN, 1: (1.0, 2.0, -4.0, 3.0, 5.0), 4: (0.5, 3.0, 0.0, 0.0, 1.0)}
DIFFERENCE_KNOWN = {2: (0.05, 0.01, 0.2, 0.0, -0.1), 3: (0.0, 0.001, 0.0, 0.0, -0.18)}


def entry_at(index, pair):
    kind, table, index_1, index_2, fresh = FRESH[index]
    if index in RATIO_KNOWN:
        aged = fresh * (1 + quadratic(RATIO_KNOWN[index], pair))
    else:
        aged = fresh + quadratic(DIFFERENCE_KNOWN[index], pair)
    if kind == "timing":
        derate, mark = time_ratio(fresh, aged, 1000)
        group = ("Y", "A", "combinational", "negative_unate", "")
    elif kind == "power":
        derate, mark = energy_ratio(fresh, aged, abs(fresh))
        group = ("Y", "A", "", "", "")
    else:
        derate, mark = energy_ratio(fresh, aged, abs(fresh))
        group = ("", "", "", "", "A&B")
    return Entry(kind, *group, table, index_1, index_2, fresh, aged, derate, mark)


def training_derates(pair, number, parameters):
    return CellDerates(CELL, CORNER, f"training{number}", "fresh.lib", f"training{number}.lib", "1ns", "1 pf", "1pW",
                       "the kit's models at 125 C", tuple(assumptions(parameters)),
                       tuple(entry_at(index, pair) for index in range(len(FRESH))))


@pytest.fixture(scope="module")
def training(design, parameters, tmp_path_factory):
    """The training derates written and read back as derate files."""
    folder = tmp_path_factory.mktemp("training")
    found = []
    for number, pair in enumerate(design, start=1):
        path = write_csv(training_derates(pair, number, parameters), folder / f"training{number}.csv")
        found.append((pair, read_csv(path)))
    return found


def test_the_sign_entry_is_marked_at_one_pair_only(training):
    marks = [derates.entries[3].mark for _, derates in training]
    assert marks.count("sign") == 1 and marks.count("") == len(marks) - 1


def test_fit_cell_recovers_each_entry(training):
    cell_fit = fit_cell(training)
    assert (cell_fit.cell, cell_fit.corner, len(cell_fit.entries)) == (CELL, CORNER, len(FRESH))
    assert [entry.basis for entry in cell_fit.entries] == [RATIO, RATIO, DIFFERENCE, DIFFERENCE, RATIO]
    for index, entry in enumerate(cell_fit.entries):
        known = RATIO_KNOWN.get(index) or DIFFERENCE_KNOWN[index]
        for value, expected in zip(entry.coefficients, known):
            assert value == pytest.approx(expected, rel=1e-6, abs=1e-9)
        assert entry.fresh == FRESH[index][4]
        assert entry.residual < 1e-12


def test_a_difference_fitted_entry(training):
    entry = fit_cell(training).entries[2]
    assert (entry.table, entry.basis, entry.fresh) == ("rise_transition", DIFFERENCE, 0.0099)
    pair = ShiftPair(0.031, 0.012)
    assert entry.at(pair) == pytest.approx(quadratic(DIFFERENCE_KNOWN[2], pair), rel=1e-9)
    assert entry.apply(0.0099, pair) == pytest.approx(0.0099 + quadratic(DIFFERENCE_KNOWN[2], pair), rel=1e-9)
    assert entry.at(ShiftPair(0.0, 0.0)) == 0.0
    assert entry.apply(0.0099, ShiftPair(0.0, 0.0)) == 0.0099

    ratio = fit_cell(training).entries[0]
    assert ratio.apply(0.021, pair) == pytest.approx(0.021 * (1 + quadratic(KNOWN, pair)), rel=1e-9)
    assert ratio.apply(0.021, ShiftPair(0.0, 0.0)) == 0.021


def test_fit_cell_refuses_a_missing_entry(training):
    changed = list(training)
    pair, derates = changed[2]
    changed[2] = (pair, replace(derates, entries=derates.entries[:1] + derates.entries[2:]))
    with pytest.raises(FitError, match=r"training3\.lib: no timing A->Y combinational negative_unate when - "
                                       r"cell_rise at 0\.5, 0\.001 at pair"):
        fit_cell(changed)


def test_fit_cell_refuses_an_extra_entry(training):
    changed = list(training)
    pair, derates = changed[4]
    extra = replace(derates.entries[4], when="!A&B")
    changed[4] = (pair, replace(derates, entries=derates.entries + (extra,)))
    with pytest.raises(FitError, match=r"training5\.lib: leakage leakage_power when !A&B at pair .* lacks"):
        fit_cell(changed)


def test_fit_cell_refuses_another_cell_or_fresh_value(training):
    changed = list(training)
    pair, derates = changed[1]
    changed[1] = (pair, replace(derates, cell="sg13g2_nor2_1"))
    with pytest.raises(FitError, match="cell 'sg13g2_nor2_1'"):
        fit_cell(changed)
    changed = list(training)
    pair, derates = changed[5]
    moved = replace(derates.entries[1], fresh=0.2000001)
    changed[5] = (pair, replace(derates, entries=derates.entries[:1] + (moved,) + derates.entries[2:]))
    with pytest.raises(FitError, match="fresh 0.2000001 of timing A->Y"):
        fit_cell(changed)


def test_fit_cell_refuses_too_few_pairs(training):
    with pytest.raises(FitError, match="5 training pairs"):
        fit_cell(training[:5])
    with pytest.raises(FitError, match="no training derates"):
        fit_cell([])


# Fit file

def test_fit_file_round_trip(training, tmp_path):
    cell_fit = fit_cell(training)
    path = write_fit(cell_fit, tmp_path / f"{CELL}.csv")
    assert read_fit(path) == cell_fit
    text = path.read_text()
    assert f"# pair 1: xN {cell_fit.pairs[0].nbti!r} V, xP 0.0 V (44.1763 mV, 0.0000 mV)" in text


def test_case_fit_file_by_hand():
    cell_fit = read_fit(CASE_FIT)
    assert cell_fit.span == ShiftPair(0.04, 0.02)
    assert [entry.basis for entry in cell_fit.entries] == [RATIO, DIFFERENCE, DIFFERENCE, RATIO]
    # 1 + 0.08 + 0.01 + 0.016 + 0.0016 - 0.0024
    assert cell_fit.entries[0].at(ShiftPair(0.04, 0.02)) == pytest.approx(1.1052, rel=1e-12)
    # 0.05 x 0.02 + 0.01 x 0.01
    assert cell_fit.entries[1].at(ShiftPair(0.02, 0.01)) == pytest.approx(0.0011, rel=1e-12)


def garbled(tmp_path, old, new):
    text = CASE_FIT.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "garbled.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="missing.csv: fit file not found"):
        read_fit(tmp_path / "missing.csv")


@pytest.mark.parametrize("old, new, message", [
    ("xnxp,residual\n", "xnxp\n", r"garbled.csv:17: header row .*\(missing residual\)"),
    ("10.0,4.0,-3.0", "10.0,4.0,-3.0x", r"garbled.csv:18: xnxp '-3.0x' is not a number"),
    ("# entries: 4", "# entries: 5", r"garbled.csv:16: the header gives 5 entries, the file holds 4"),
    ("# entries: 4", "# entries: 3", r"garbled.csv:21: a row past the 3 entries"),
    ("ratio,12.5", "product,12.5", r"garbled.csv:21: basis 'product'"),
    ("0.0,0.0005", "0.0,-0.0005", r"garbled.csv:21: residual -0.0005 is negative"),
    ("xP 0.01 V (0.0000 mV, 10.0000 mV)", "xP 0.01 V (0.0000 mV, 1.0000 mV)", r"garbled.csv:13: .* mV do not match"),
    ("largest shifts: xN 0.04 V, xP 0.02 V (40.0000", "largest shifts: xN 0.05 V, xP 0.02 V (50.0000",
     r"garbled.csv:15: largest shifts \(50.0000 mV, 20.0000 mV\) are not those of the pairs"),
    ("# pairs: 6", "# pairs: 7", r"garbled.csv:15: '# pair 7: xN"),
    ("# pairs: 6", "# pairs: 5", r"garbled.csv:14: '# largest shifts: xN"),
    ("# pairs: 6", "# pairs: six", r"garbled.csv:8: pairs 'six' is not a count"),
    ("# cell: sg13g2_nand2_1\n", "", r"garbled.csv:2: '# cell: ...' expected"),
    ("ratio row", "ratio rows", r"garbled.csv:7: model"),
    ("leakage,,,,,A&B,leakage_power,,,", "leakage,,,,,A&B,leakage_power,,", r"garbled.csv:21: 16 fields, 17"),
])
def test_a_garbled_fit_file_fails(tmp_path, old, new, message):
    with pytest.raises(FitError, match=message):
        read_fit(garbled(tmp_path, old, new))


def test_a_fit_file_on_one_line_fails(tmp_path):
    text = CASE_FIT.read_text()
    lines = text.splitlines(keepends=True)
    assert lines[8].startswith("# pair 1:") and lines[13].startswith("# pair 6:")
    line = [(0.04, 0.02), (0.01, 0.005), (0.02, 0.01), (0.03, 0.015), (0.024, 0.012), (0.036, 0.018)]
    lines[8:14] = [f"# pair {number}: xN {nbti!r} V, xP {pbti!r} V ({nbti * 1e3:.4f} mV, {pbti * 1e3:.4f} mV)\n"
                   for number, (nbti, pbti) in enumerate(line, start=1)]
    path = tmp_path / "line.csv"
    path.write_text("".join(lines))
    with pytest.raises(FitError, match="line.csv:8: the training design has rank 2 of 5: all 6 pairs lie on one "
                                       "line through the origin"):
        read_fit(path)


# Report

def fitted(residual, basis=RATIO, table="cell_rise", index_1=0.0186):
    return EntryFit("timing", "Y", "A", "combinational", "negative_unate", "", table, index_1, 0.001, basis, 0.021,
                    (0.0,) * 5, residual)


@pytest.mark.parametrize("residuals, chosen", [
    ((0.0002, 0.0007), 1),
    ((0.0007, 0.0002), 0),
    ((0.0007, 0.0007), 0),
])
def test_worst_residual_in_both_orders_and_a_tie(residuals, chosen):
    entries = [fitted(residuals[0], index_1=0.0186), fitted(residuals[1], index_1=0.5)]
    assert worst(entries) is entries[chosen]
    assert worst([]) is None


def test_report_block(training):
    cell_fit = fit_cell(training)
    bumped = replace(cell_fit.entries[1], residual=0.0008)
    cell_fit = replace(cell_fit, entries=cell_fit.entries[:1] + (bumped,) + cell_fit.entries[2:])
    lines = report_lines(cell_fit)
    assert lines[0] == f"{CELL} fit at {CORNER}"
    assert lines[1].startswith("  training pairs (xN, xP) in mV: (44.1763, 0.0000), (0.0000, 19.1312), "
                               "(44.1763, 19.1312), (22.0881, 0.0000)")
    assert lines[2] == "  largest shifts: 44.1763 mV NBTI, 19.1312 mV PBTI"
    assert lines[3] == ("  worst residual of a derate: 0.000800 (timing A->Y combinational negative_unate when - "
                        "cell_rise at 0.5, 0.001)")
    assert lines[4] == "  difference fits: 2 of 5 entries"
    assert lines[5].startswith("  worst residual of a time difference: ")
    assert lines[6].startswith("  worst residual of an energy or leakage difference: ")


def test_report_block_with_every_entry_on_its_difference():
    cell_fit = read_fit(CASE_FIT)
    cell_fit = replace(cell_fit, entries=cell_fit.entries[1:3])
    lines = report_lines(cell_fit)
    assert lines[3] == "  worst residual of a derate: none, every entry is fitted on its difference"
    assert lines[5] == ("  worst residual of a time difference: 0.003 ps (timing A->Y combinational negative_unate "
                        "when - rise_transition at 0.0186, 0.001)")
