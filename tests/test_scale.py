import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from erta import corners
from erta.ageing.derate import (CellDerates, energy_ratio, models_note, pair, place_assumptions, read_csv, sites,
                                time_ratio, write_csv)
from erta.ageing.fit import RATIO, EntryFit, ShiftPair, age_pair, read_fit, report_lines, training_design, write_fit
from erta.ageing.parameters import assumptions, load
from erta.ageing.scale import NOTICE, ScaleError, opening, residual_text, scale_cell
from erta.ageing.scalecheck import same_tables
from erta.ageing.training import Training, design_file, plan, write
from erta.build import at
from erta.checks import CheckMiss
from erta.cli import main
from erta.liberty import parse_file, write_file
from erta.liberty.model import table_grid, table_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "scale"
INV = CASES / "inv.lib"
INV_FIT = CASES / "inv.csv"
NAND2 = ROOT / "tests" / "cases" / "derate" / "fresh.lib"
NAND2_AGED = ROOT / "tests" / "cases" / "derate" / "aged.lib"
SHARED = ROOT / "tests" / "cases" / "fit" / "shared.toml"
CORNER = "slow_1p08V_125C"
INV_CELL, NAND2_CELL = "sg13g2_inv_1", "sg13g2_nand2_1"
CASE_PAIR = ShiftPair(0.04, 0.02)
# 3y + 1 s
PAST_THREE_YEARS = "94672801s"
# Libraries are written at six significant digits
SIX_DIGITS = 5e-6

# a xN + b xP + c xN^2 + d xP^2 + e xN xP of the derate files written for erta fit
KNOWN = (2.0, 1.5, 8.0, -6.0, 12.0)


def quadratic(coefficients, pair):
    a, b, c, d, e = coefficients
    return a * pair.nbti + b * pair.pbti + c * pair.nbti ** 2 + d * pair.pbti ** 2 + e * pair.nbti * pair.pbti


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def refused(capsys, *arguments):
    code, out, err = run(capsys, *arguments)
    assert code == 2, (out, err)
    assert err.startswith("erta: ") and err.count("\n") == 1, err
    return err


def table(library_path, cell, pin, group_kind, table_kind, related="A"):
    library = parse_file(library_path)
    found = library.group("cell", cell).group("pin", pin)
    for group in found.groups(group_kind):
        if str(group.get("related_pin", "")).strip('"') == related:
            tables = group.group(table_kind)
            return table_grid(tables, table_template(library, tables))[2]
    raise AssertionError(f"no {group_kind} {related}->{pin} {table_kind}")


def leakage(library_path, cell):
    found = parse_file(library_path).group("cell", cell)
    values = {str(group.get("when")).strip('"'): float(group.get("value")) for group in found.groups("leakage_power")}
    return float(found.get("cell_leakage_power")), values


def inv_build(tmp_path, cell_fit=None):
    build = tmp_path / "build"
    fresh = at(build, CORNER)
    fresh.cells.mkdir(parents=True)
    shutil.copy(INV, fresh.cell_library(INV_CELL))
    fresh.fits.mkdir(parents=True)
    if cell_fit is None:
        shutil.copy(INV_FIT, fresh.fit(INV_CELL))
    else:
        write_fit(cell_fit, fresh.fit(INV_CELL))
    return build


def scaled_path(build, age, cell=INV_CELL):
    return at(build, CORNER, age, scaled=True).cell_library(cell)


@pytest.fixture(scope="module")
def parameters():
    return load()


@pytest.fixture(scope="module")
def inv_fit():
    return read_fit(INV_FIT)


# Case files

def test_inv_case_has_every_table_corner_different_and_a_row_per_entry(inv_fit):
    library = parse_file(INV)
    tables = [found for pin in library.group("cell", INV_CELL).groups("pin") for group in pin.groups()
              for found in group.groups()]
    assert len(tables) == 8
    for found in tables:
        rows = table_grid(found, table_template(library, found))[2]
        values = [value for row in rows for value in row]
        assert len(set(values)) == len(values)
    entries = pair(INV, INV, INV_CELL)
    assert [(entry.kind, entry.pin, entry.related_pin, entry.timing_type, entry.timing_sense, entry.when, entry.table,
             entry.index_1, entry.index_2) for entry in entries] == [entry.key for entry in inv_fit.entries]
    assert [entry.fresh for entry in entries] == [entry.fresh for entry in inv_fit.entries]


@pytest.mark.parametrize("path, cell", [(INV, INV_CELL), (NAND2, NAND2_CELL)])
def test_sites_are_the_entries_of_a_derate_file_in_its_order(path, cell):
    _, units, found = sites(path, cell)
    assert units == ("1ns", "1 pf", "1pW")
    keys = [(*site.group, site.table, index_1, index_2, value) for site in found for index_1, index_2, value in
            site.points]
    assert keys == [(entry.kind, entry.pin, entry.related_pin, entry.timing_type, entry.timing_sense, entry.when,
                     entry.table, entry.index_1, entry.index_2, entry.fresh) for entry in pair(path, path, cell)]


# Scaling one library

def scaled_inv(tmp_path, cell_fit, scale_pair=CASE_PAIR):
    path = tmp_path / "scaled.lib"
    write_file(scale_cell(INV, INV_CELL, cell_fit, scale_pair), path)
    return path


def test_worked_entries_by_hand(tmp_path, inv_fit):
    path = scaled_inv(tmp_path, inv_fit)

    # Ratio row: 1 + 2.0 x 0.04 + 1.0 x 0.02 = 1.1, so 0.0210 ns becomes 0.0231 ns
    assert inv_fit.entries[0].at(CASE_PAIR) == pytest.approx(1.1, rel=1e-12)
    assert table(path, INV_CELL, "Y", "timing", "cell_rise")[0][0] == 0.0231
    # Difference row: 0.0099 ns + 0.05 x 0.04 = 0.0119 ns
    assert table(path, INV_CELL, "Y", "timing", "rise_transition")[0][0] == 0.0119
    # A negative energy on a difference row: -0.0002 + 0.002 x 0.02
    assert table(path, INV_CELL, "Y", "internal_power", "fall_power")[1][0] == -0.00016
    # A one-axis table: 0.0004 x (1 + 0.5 x 0.04 + 0.2 x 0.02) and 0.00071 x (1 + 0.4 x 0.04 + 0.3 x 0.02)
    assert table(path, INV_CELL, "A", "internal_power", "rise_power", related="")[0] == [0.0004096, 0.00072562]
    # An entry with second-order terms: 0.356 x (1 + 0.072 + 0.018 + 0.008 - 0.0008 + 0.0008)
    assert table(path, INV_CELL, "Y", "timing", "cell_rise")[0][1] == pytest.approx(0.390888, rel=1e-12)

    cell_leakage, per_state = leakage(path, INV_CELL)
    assert cell_leakage == pytest.approx(32.8 * 1.13, rel=1e-12)
    assert per_state == pytest.approx({"!A": 21.7 * 1.14, "A": 43.9 * 1.12}, rel=1e-12)

    # Pin capacitance stays fresh
    pin = parse_file(path).group("cell", INV_CELL).group("pin", "A")
    assert float(pin.get("capacitance")) == 0.0031


def test_every_value_moves_by_its_own_row(tmp_path, inv_fit):
    path = scaled_inv(tmp_path, inv_fit)
    fresh = {entry.key: entry.fresh for entry in inv_fit.entries}
    found = pair(INV, path, INV_CELL)
    assert len(found) == len(inv_fit.entries)
    rows = {entry.key: entry for entry in inv_fit.entries}
    for entry in found:
        key = (entry.kind, entry.pin, entry.related_pin, entry.timing_type, entry.timing_sense, entry.when,
               entry.table, entry.index_1, entry.index_2)
        assert entry.fresh == fresh[key]
        assert entry.aged == pytest.approx(rows[key].apply(entry.fresh, CASE_PAIR), rel=SIX_DIGITS)
        assert entry.aged != entry.fresh


def test_fresh_value_within_its_match_and_just_past(tmp_path, inv_fit):
    entries = list(inv_fit.entries)
    entries[9] = replace(entries[9], fresh=0.241 * (1 + 0.5e-9))
    scale_cell(INV, INV_CELL, replace(inv_fit, entries=tuple(entries)), CASE_PAIR)
    for factor in (1 + 2e-9, 1 - 2e-9):
        entries[9] = replace(entries[9], fresh=0.241 * factor)
        with pytest.raises(ScaleError, match=r"inv.lib: timing A->Y combinational negative_unate when - cell_fall at "
                                             rf"0.0186, 0.0648 is 0.241, but the fit was trained on a fresh value of "
                                             rf"{0.241 * factor!r}, so it belongs to another fresh library"):
            scale_cell(INV, INV_CELL, replace(inv_fit, entries=tuple(entries)), CASE_PAIR)


def test_a_library_entry_with_no_fitted_row_is_refused(inv_fit):
    entries = inv_fit.entries[:29] + inv_fit.entries[30:]
    with pytest.raises(ScaleError, match=r"inv.lib: leakage leakage_power when A has no fitted row"):
        scale_cell(INV, INV_CELL, replace(inv_fit, entries=entries), CASE_PAIR)
    entries = inv_fit.entries[1:]
    with pytest.raises(ScaleError, match=r"cell_rise at 0.0186, 0.001 has no fitted row"):
        scale_cell(INV, INV_CELL, replace(inv_fit, entries=entries), CASE_PAIR)


def test_a_fitted_row_with_no_library_entry_is_refused(inv_fit):
    extra = replace(inv_fit.entries[29], when="!A&B")
    with pytest.raises(ScaleError, match=r"inv.lib: the fit holds leakage leakage_power when !A&B, which this "
                                         r"library does not have"):
        scale_cell(INV, INV_CELL, replace(inv_fit, entries=inv_fit.entries + (extra,)), CASE_PAIR)
    moved = replace(inv_fit.entries[3], index_2=0.0649)
    entries = inv_fit.entries[:3] + (moved,) + inv_fit.entries[4:]
    with pytest.raises(ScaleError, match=r"cell_rise at 0.5, 0.0648 has no fitted row"):
        scale_cell(INV, INV_CELL, replace(inv_fit, entries=entries), CASE_PAIR)


def test_a_fit_in_other_units_is_refused(inv_fit):
    with pytest.raises(ScaleError, match=r"units 1ns, 1 pf, 1pW, the fit's are 1ps, 1 pf, 1pW"):
        scale_cell(INV, INV_CELL, replace(inv_fit, time_unit="1ps"), CASE_PAIR)


def test_zero_shift_gives_the_fresh_tables_exactly(tmp_path, inv_fit):
    path = scaled_inv(tmp_path, inv_fit, ShiftPair(0.0, 0.0))
    same_tables(INV, path)
    with pytest.raises(CheckMiss, match="differs from the fresh one"):
        same_tables(INV, scaled_inv(tmp_path, inv_fit, ShiftPair(1e-4, 0.0)))


# The command

def test_scale_command_writes_the_scaled_library(tmp_path, capsys, parameters, inv_fit):
    build = inv_build(tmp_path)
    code, out, err = run(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)
    assert code == 0, err
    path = scaled_path(build, "1y")
    assert path == build / "cells" / f"{CORNER}_1y_scaled" / f"{INV_CELL}.lib"
    assert f"wrote {path}" in out
    library = parse_file(path)
    assert library.name == f"erta_{CORNER}_1y_scaled"

    shift = age_pair(parameters, "1y")
    expected = 0.021 * (1 + 2.0 * shift.nbti + 1.0 * shift.pbti)
    assert table(path, INV_CELL, "Y", "timing", "cell_rise")[0][0] == pytest.approx(expected, rel=SIX_DIGITS)


def test_scaled_header_holds_the_notice_the_age_and_the_assumptions(tmp_path, capsys, parameters):
    build = inv_build(tmp_path)
    assert run(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)[0] == 0
    text = scaled_path(build, "1y").read_text()
    comment = str(parse_file(scaled_path(build, "1y")).get("comment"))
    assert comment in text

    shift = age_pair(parameters, "1y")
    assert comment.startswith(f"ERTA scaled library of {INV_CELL} at {CORNER} aged to 1y, made from a fresh library "
                              "described as 'Scale test case, fresh'.")
    assert (f"The fit is evaluated at the shift pair of age 1y, xN {shift.nbti * 1e3:.4f} mV (NBTI) and xP "
            f"{shift.pbti * 1e3:.4f} mV (PBTI).") in comment
    assert ("Its training pairs (xN, xP) in mV are (40.0000, 0.0000), (0.0000, 20.0000), (40.0000, 20.0000), "
            "(20.0000, 0.0000), (0.0000, 10.0000), (20.0000, 20.0000).") in comment
    assert ("The fit's worst residual on its training pairs is 0.0007 in derate (timing A->Y combinational "
            "negative_unate when - cell_fall at 0.0186, 0.0648), 0.004 ps on a time difference (timing A->Y "
            "combinational negative_unate when - fall_transition at 0.0186, 0.001) and 2e-07 in library units on an "
            "energy or leakage difference (power A->Y when - fall_power at 0.5, 0.001).") in comment
    for line in assumptions(parameters, "1y"):
        assert line.replace('"', "'") in comment
    assert "Ageing assumptions (config/ageing.toml)" in comment and "from 'Impacts of NBTI/PBTI" in comment
    assert "Pin capacitances are those of the fresh library." in comment
    assert comment.endswith(NOTICE)
    assert NOTICE == "The tables are scaled from the fresh library by fitted derates, not simulated."
    assert '"' not in comment


def test_opening_rewrites_a_characterised_first_sentence():
    fresh = (f"ERTA characterisation of {INV_CELL} at {CORNER} (mos_ss, 1.08 V, 125 C) with ngspice on the kit's "
             "plain netlist. Fresh, no ageing.")
    assert opening(fresh, INV_CELL, CORNER, "3y") == (
        f"ERTA scaled library of {INV_CELL} at {CORNER} (mos_ss, 1.08 V, 125 C) aged to 3y, made from the fresh "
        "library, which was characterised with ngspice on the kit's plain netlist.")
    assert opening("Hand-written, fresh", INV_CELL, CORNER, "3y") == (
        f"ERTA scaled library of {INV_CELL} at {CORNER} aged to 3y, made from a fresh library described as "
        "'Hand-written, fresh'.")


def test_worst_residual_in_both_orders(inv_fit):
    small = replace(inv_fit.entries[0], residual=0.0003)
    large = replace(inv_fit.entries[5], residual=0.0009)
    for entries in ((small, large), (large, small)):
        text = residual_text(replace(inv_fit, entries=entries), 1000)
        assert text == ("The fit's worst residual on its training pairs is 0.0009 in derate (timing A->Y "
                        "combinational negative_unate when - rise_transition at 0.0186, 0.0648).")
    time = replace(inv_fit.entries[4], residual=3e-6)
    energy = replace(inv_fit.entries[26], residual=5e-7)
    for entries in ((time, energy), (energy, time)):
        text = residual_text(replace(inv_fit, entries=entries), 1000)
        assert "is 0.003 ps on a time difference (timing A->Y" in text
        assert "and 5e-07 in library units on an energy or leakage difference (power A->Y when - fall_power" in text


def test_age_zero_equals_the_fresh_library(tmp_path, capsys):
    build = inv_build(tmp_path)
    assert run(capsys, "scale", "--corner", CORNER, "--age", "0y", "--cells", INV_CELL, "--build", build)[0] == 0
    same_tables(INV, scaled_path(build, "0y"))


def spanning(inv_fit, largest):
    return replace(inv_fit, pairs=training_design([largest]))


def test_an_age_on_the_edge_of_the_span_is_accepted(tmp_path, capsys, parameters, inv_fit):
    edge = age_pair(parameters, "3y")
    build = inv_build(tmp_path, spanning(inv_fit, edge))
    code, _, err = run(capsys, "scale", "--corner", CORNER, "--age", "3y", "--cells", INV_CELL, "--build", build)
    assert code == 0, err
    assert scaled_path(build, "3y").is_file()


@pytest.mark.parametrize("stretch, outside", [((1.0, 2.0), "NBTI"), ((2.0, 1.0), "PBTI")])
def test_an_age_just_past_the_span_is_refused(tmp_path, capsys, parameters, inv_fit, stretch, outside):
    edge = age_pair(parameters, "3y")
    past = age_pair(parameters, PAST_THREE_YEARS)
    assert past.nbti > edge.nbti and past.pbti > edge.pbti
    largest = ShiftPair(edge.nbti * stretch[0], edge.pbti * stretch[1])
    assert (past.nbti > largest.nbti) == (outside == "NBTI") and (past.pbti > largest.pbti) == (outside == "PBTI")
    build = inv_build(tmp_path, spanning(inv_fit, largest))
    err = refused(capsys, "scale", "--corner", CORNER, "--age", PAST_THREE_YEARS, "--cells", INV_CELL, "--build",
                  build)
    assert f"age {PAST_THREE_YEARS}: shift pair {past} lies outside the trained span [0, " in err
    assert f"{INV_CELL}.csv" in err
    assert not scaled_path(build, PAST_THREE_YEARS).exists()


def test_a_missing_or_garbled_fit_file_fails(tmp_path, capsys):
    build = inv_build(tmp_path)
    fit_path = at(build, CORNER).fit(INV_CELL)
    fit_path.unlink()
    err = refused(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)
    assert f"{fit_path}: fit file not found" in err

    fit_path.write_text(INV_FIT.read_text().replace("0.5,2.1,1.0", "0.5,2.1,one", 1))
    err = refused(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)
    assert f"{fit_path}:27: xn2 'one' is not a number" in err

    fit_path.write_text(INV_FIT.read_text().replace("# cell: sg13g2_inv_1", "# cell: sg13g2_nand2_1", 1))
    err = refused(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)
    assert f"{fit_path}: cell 'sg13g2_nand2_1', not '{INV_CELL}'" in err
    assert not scaled_path(build, "1y").exists()


def test_a_missing_fresh_library_fails(tmp_path, capsys):
    build = inv_build(tmp_path)
    library = at(build, CORNER).cell_library(INV_CELL)
    library.unlink()
    err = refused(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)
    assert f"{library}: no fresh library of {INV_CELL}" in err
    assert not scaled_path(build, "1y").exists()


def test_a_garbled_fresh_library_or_age_fails(tmp_path, capsys):
    build = inv_build(tmp_path)
    library = at(build, CORNER).cell_library(INV_CELL)
    library.write_text(INV.read_text().replace('"0.021, 0.356"', '"0.021, 0.35x"', 1))
    err = refused(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)
    assert str(library) in err
    err = refused(capsys, "scale", "--corner", CORNER, "--age", "ten years", "--cells", INV_CELL, "--build", build)
    assert "age 'ten years'" in err
    err = refused(capsys, "scale", "--corner", "nokit_corner", "--age", "1y", "--cells", INV_CELL, "--build", build)
    assert "unknown corner 'nokit_corner'" in err


def test_a_second_cell_refused_writes_nothing(tmp_path, capsys):
    build = inv_build(tmp_path)
    err = refused(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, NAND2_CELL, "--build",
                  build)
    assert NAND2_CELL in err
    assert not scaled_path(build, "1y").exists()


# Merging a scaled place

def test_merge_of_a_scaled_place(tmp_path, capsys):
    build = inv_build(tmp_path)
    assert run(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)[0] == 0
    code, out, err = run(capsys, "merge", "--corner", CORNER, "--age", "1y", "--scaled", "--cells", INV_CELL,
                         "--build", build)
    assert code == 0, err
    merged = build / "lib" / f"erta_{CORNER}_1y_scaled.lib"
    assert f"wrote {merged} with 1 cells" in out
    library = parse_file(merged)
    assert library.name == f"erta_{CORNER}_1y_scaled"
    comment = str(library.get("comment"))
    assert comment.startswith(f"ERTA library erta_{CORNER}_1y_scaled: {INV_CELL}, scaled from cells characterised "
                              f"with ngspice at {CORNER}")
    assert "The tables are scaled, not simulated" in comment
    assert "characterised with ngspice at" not in comment.replace("scaled from cells characterised with ngspice at", "")
    assert f"Merged from {at(build, CORNER, '1y', scaled=True).cells}/" in comment
    assert table(merged, INV_CELL, "Y", "timing", "cell_rise") == table(scaled_path(build, "1y"), INV_CELL, "Y",
                                                                         "timing", "cell_rise")
    # The header states the ageing assumptions itself, as each scaled cell's file does
    block = " ".join(assumptions(load(), "1y")).replace('"', "'")
    assert block in comment and "dVmax" in block and "illustrative" in block


def test_merge_of_scaled_cells_aged_with_other_assumptions_fails(tmp_path, capsys):
    build = inv_build(tmp_path)
    assert run(capsys, "scale", "--corner", CORNER, "--age", "1y", "--cells", INV_CELL, "--build", build)[0] == 0
    with pytest.raises(SystemExit, match="does not carry the ageing assumptions"):
        main(["merge", "--corner", CORNER, "--age", "1y", "--scaled", "--cells", INV_CELL, "--build", str(build),
              "--parameters", str(CASES.parent / "ageing" / "nbti_off.toml")])
    assert not (build / "lib" / f"erta_{CORNER}_1y_scaled.lib").exists()


def test_merge_of_the_fresh_place_is_unchanged(tmp_path, capsys):
    build = inv_build(tmp_path)
    code, _, err = run(capsys, "merge", "--corner", CORNER, "--cells", INV_CELL, "--build", build)
    assert code == 0, err
    comment = str(parse_file(build / "lib" / f"erta_{CORNER}.lib").get("comment"))
    assert comment.startswith(f"ERTA library erta_{CORNER}: {INV_CELL}, characterised with ngspice at {CORNER}")
    assert "Fresh, no ageing." in comment and "scaled" not in comment


def test_merge_scaled_needs_an_age(tmp_path, capsys):
    build = inv_build(tmp_path)
    with pytest.raises(SystemExit, match="--scaled needs --age"):
        main(["merge", "--corner", CORNER, "--scaled", "--cells", INV_CELL, "--build", str(build)])


def test_a_scaled_place_needs_an_age(tmp_path):
    with pytest.raises(ValueError, match="needs an age"):
        at(tmp_path, CORNER, scaled=True)


# erta fit on hand-made derate files of six training places

def derates_at(label, shift, block, path=NAND2):
    """CellDerates of sg13g2_nand2_1 aged by 1 + KNOWN at shift, every entry with the derate and mark of the rule."""
    found = pair(path, path, NAND2_CELL)
    largest = {}
    for entry in found:
        largest[(entry.group, entry.table)] = max(largest.get((entry.group, entry.table), 0.0), abs(entry.fresh))
    entries = []
    for entry in found:
        aged = entry.fresh * (1 + quadratic(KNOWN, shift))
        if entry.kind == "timing":
            rule = time_ratio(entry.fresh, aged, 1000)
        else:
            rule = energy_ratio(entry.fresh, aged, largest[(entry.group, entry.table)])
        entries.append(replace(entry, aged=aged, derate=rule[0], mark=rule[1]))
    return CellDerates(NAND2_CELL, CORNER, label, str(path), f"{label}.lib", "1ns", "1 pf", "1pW",
                       models_note(corners.corner(CORNER)), tuple(block), tuple(entries))


def training_build(tmp_path, parameters, skip=None):
    build = tmp_path / "build"
    training = plan(CORNER, ["10y"], parameters)
    write(training, design_file(build, CORNER))
    for label, shift in training.places:
        if label == skip:
            continue
        block = place_assumptions(parameters, label, build, CORNER)
        write_csv(derates_at(label, shift, block), at(build, CORNER, label).derate(NAND2_CELL))
    fresh = at(build, CORNER)
    fresh.cells.mkdir(parents=True)
    shutil.copy(NAND2, fresh.cell_library(NAND2_CELL))
    return build, training


def test_training_places_are_six_and_not_all_ages(parameters, tmp_path):
    _, training = training_build(tmp_path, parameters)
    labels = [label for label, _ in training.places]
    assert labels == ["train1", "train2", "10y", "train4", "train5", "train6"]


def test_fit_command_recovers_the_coefficients(tmp_path, capsys, parameters):
    build, training = training_build(tmp_path, parameters)
    code, out, err = run(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", build)
    assert code == 0, err
    path = build / "fit" / CORNER / f"{NAND2_CELL}.csv"
    assert f"wrote {path}" in out
    cell_fit = read_fit(path)
    assert cell_fit.pairs == training.pairs
    entries = pair(NAND2, NAND2, NAND2_CELL)
    assert [entry.key for entry in cell_fit.entries] == [
        (entry.kind, entry.pin, entry.related_pin, entry.timing_type, entry.timing_sense, entry.when, entry.table,
         entry.index_1, entry.index_2) for entry in entries]

    # Ratio rows recover KNOWN, difference rows fresh x KNOWN
    bases = {}
    for entry in cell_fit.entries:
        bases[entry.basis] = bases.get(entry.basis, 0) + 1
        scale = 1.0 if entry.basis == RATIO else entry.fresh
        for value, known in zip(entry.coefficients, KNOWN):
            assert value == pytest.approx(known * scale, rel=1e-6, abs=1e-12)
    assert bases == {"ratio": 87, "difference": 2}

    report = (build / "fit" / CORNER / "report.txt").read_text()
    assert report.startswith(f"Derate fit at {CORNER} in the BTI shifts, written by erta fit.\n\n")
    for line in assumptions(parameters) + report_lines(cell_fit):
        assert line in report
    assert "Training places of " in report and "train1 (44.1763 mV, 0.0000 mV)" in report


def test_fit_then_scale_then_merge(tmp_path, capsys, parameters):
    build, _ = training_build(tmp_path, parameters)
    assert run(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", build)[0] == 0
    code, _, err = run(capsys, "scale", "--corner", CORNER, "--age", "3y", "--cells", NAND2_CELL, "--build", build)
    assert code == 0, err
    path = scaled_path(build, "3y", NAND2_CELL)
    shift = age_pair(parameters, "3y")
    # cell_rise A->Y at the first slew and load, a ratio row
    assert table(path, NAND2_CELL, "Y", "timing", "cell_rise")[0][0] == pytest.approx(
        0.021 * (1 + quadratic(KNOWN, shift)), rel=SIX_DIGITS)
    # fall_transition A->Y at the first slew and load is under 10 ps, a difference row
    assert table(path, NAND2_CELL, "Y", "timing", "fall_transition")[0][0] == pytest.approx(
        0.0099 * (1 + quadratic(KNOWN, shift)), rel=SIX_DIGITS)

    assert run(capsys, "scale", "--corner", CORNER, "--age", "0y", "--cells", NAND2_CELL, "--build", build)[0] == 0
    same_tables(NAND2, scaled_path(build, "0y", NAND2_CELL))

    err = refused(capsys, "scale", "--corner", CORNER, "--age", "11y", "--cells", NAND2_CELL, "--build", build)
    assert "age 11y: shift pair" in err and "outside the trained span" in err

    code, _, err = run(capsys, "merge", "--corner", CORNER, "--age", "3y", "--scaled", "--cells", NAND2_CELL,
                       "--build", build)
    assert code == 0, err
    assert "scaled, not simulated" in str(parse_file(build / "lib" / f"erta_{CORNER}_3y_scaled.lib").get("comment"))


def test_fit_with_a_missing_derate_file_fails(tmp_path, capsys, parameters):
    build, _ = training_build(tmp_path, parameters, skip="train5")
    err = refused(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", build)
    missing = at(build, CORNER, "train5").derate(NAND2_CELL)
    assert f"{missing}: no derate file of {NAND2_CELL} at the training place train5" in err
    assert not (build / "fit").exists()


def test_fit_with_a_derate_file_of_other_assumptions_fails(tmp_path, capsys, parameters):
    build, training = training_build(tmp_path, parameters)
    label, shift = training.places[3]
    other = place_assumptions(load(SHARED), label, build, CORNER)
    write_csv(derates_at(label, shift, other), at(build, CORNER, label).derate(NAND2_CELL))
    err = refused(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", build)
    assert f"train4/{NAND2_CELL}.csv: its ageing assumptions are not those of" in err


def test_fit_with_a_derate_file_of_another_place_fails(tmp_path, capsys, parameters):
    build, training = training_build(tmp_path, parameters)
    label, shift = training.places[1]
    block = place_assumptions(parameters, label, build, CORNER)
    write_csv(derates_at("train6", shift, block), at(build, CORNER, label).derate(NAND2_CELL))
    err = refused(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", build)
    assert "age 'train6', not 'train2'" in err


def test_fit_with_a_garbled_derate_or_design_file_fails(tmp_path, capsys, parameters):
    build, training = training_build(tmp_path, parameters)
    path = at(build, CORNER, "train2").derate(NAND2_CELL)
    path.write_text(path.read_text().replace(",cell_rise,0.0186,0.001,", ",cell_rise,0.0186,0.00l,", 1))
    err = refused(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", build)
    assert f"{path}:" in err and "index_2 '0.00l' is not a number" in err

    design = design_file(build, CORNER)
    design.write_text(design.read_text().replace("nbti = ", "nbti = x", 1))
    err = refused(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", build)
    assert str(design) in err
    assert not (build / "fit").exists()


def test_fit_without_a_design_file_fails(tmp_path, capsys):
    err = refused(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", tmp_path)
    assert "no training pairs (erta age --training writes them)" in err


def test_fit_on_a_design_of_another_corner_fails(tmp_path, capsys, parameters):
    training = plan("typ_1p20V_25C", ["10y"], parameters)
    write(training, design_file(tmp_path, CORNER))
    err = refused(capsys, "fit", "--corner", CORNER, "--cells", NAND2_CELL, "--build", tmp_path)
    assert "corner 'typ_1p20V_25C', not 'slow_1p08V_125C'" in err


# erta derate at a training place

def derate_build(tmp_path, parameters, design=True):
    build = tmp_path / "build"
    for place in (at(build, CORNER), at(build, CORNER, "train1")):
        place.cells.mkdir(parents=True)
    shutil.copy(NAND2, at(build, CORNER).cell_library(NAND2_CELL))
    shutil.copy(NAND2_AGED, at(build, CORNER, "train1").cell_library(NAND2_CELL))
    if design:
        write(plan(CORNER, ["10y"], parameters), design_file(build, CORNER))
    return build


def test_derate_at_a_training_place(tmp_path, capsys, parameters):
    build = derate_build(tmp_path, parameters)
    code, _, err = run(capsys, "derate", "--corner", CORNER, "--age", "train1", "--cells", NAND2_CELL, "--build",
                       build)
    assert code == 0, err
    derates = read_csv(at(build, CORNER, "train1").derate(NAND2_CELL))
    assert derates.age == "train1"
    assert derates.assumptions[:-1] == tuple(assumptions(parameters))
    assert derates.assumptions[-1] == ("Training pair train1: dVth 44.18 mV (NBTI), 0 mV (PBTI), each scaled by the "
                                       "device's stress probability. It is a point of the fit's design, not an age.")
    report = (at(build, CORNER, "train1").derates / "report.txt").read_text()
    assert derates.assumptions[-1] in report


def test_derate_at_an_unknown_place_or_without_a_design_fails(tmp_path, capsys, parameters):
    build = derate_build(tmp_path, parameters)
    err = refused(capsys, "derate", "--corner", CORNER, "--age", "train9", "--cells", NAND2_CELL, "--build", build)
    assert ("'train9' is not an age such as 10y or 1e8s, nor a training place of "
            f"{design_file(build, CORNER)} (train1, train2, 10y, train4, train5, train6)") in err

    build = derate_build(tmp_path / "bare", parameters, design=False)
    err = refused(capsys, "derate", "--corner", CORNER, "--age", "train1", "--cells", NAND2_CELL, "--build", build)
    assert "'train1' is not an age such as 10y or 1e8s, nor a training place" in err
    assert "no training pairs" in err


def test_derate_on_a_design_of_another_corner_fails(tmp_path, capsys, parameters):
    build = derate_build(tmp_path, parameters, design=False)
    training = plan(CORNER, ["10y"], parameters)
    write(Training("typ_1p20V_25C", training.ages, training.places), design_file(build, CORNER))
    err = refused(capsys, "derate", "--corner", CORNER, "--age", "train1", "--cells", NAND2_CELL, "--build", build)
    assert "corner 'typ_1p20V_25C', not 'slow_1p08V_125C'" in err


def test_entry_fit_applies_ratio_and_difference(inv_fit):
    ratio, difference = inv_fit.entries[0], inv_fit.entries[4]
    assert isinstance(ratio, EntryFit) and ratio.basis == RATIO
    assert ratio.apply(0.021, CASE_PAIR) == pytest.approx(0.0231, rel=1e-12)
    assert difference.apply(0.0099, CASE_PAIR) == pytest.approx(0.0119, rel=1e-12)
    assert ratio.apply(0.021, ShiftPair(0.0, 0.0)) == 0.021 and difference.apply(0.0099, ShiftPair(0, 0)) == 0.0099
