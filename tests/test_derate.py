import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from erta import corners
from erta.ageing.derate import (ENERGY_FLOOR, FLOOR, SIGN, TIME_FLOOR_PS, DerateError, Entry, arcs, cell_derates,
                                energy_ratio, extremes, kind_extremes, pair, read_csv, report, report_from_csvs,
                                time_extremes, time_ratio, write_csv)
from erta.ageing.parameters import assumptions, load
from erta.cli import main
from erta.liberty import parse_file
from erta.liberty.model import table_grid, table_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "derate"
FRESH = CASES / "fresh.lib"
AGED = CASES / "aged.lib"
CELL = "sg13g2_nand2_1"
CORNER = "slow_1p08V_125C"
AGE = "10y"
RELATIVE = 1e-12


def variant(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


def find(entries, **fields):
    found = [entry for entry in entries if all(getattr(entry, key) == value for key, value in fields.items())]
    assert len(found) == 1, fields
    return found[0]


@pytest.fixture(scope="module")
def entries():
    return pair(FRESH, AGED, CELL)


@pytest.fixture(scope="module")
def derates():
    return cell_derates(corners.corner(CORNER), AGE, CELL, FRESH, AGED, load())


# The case files

def test_every_table_corner_differs():
    for path in (FRESH, AGED):
        library = parse_file(path)
        cell = library.group("cell", CELL)
        tables = [table for pin in cell.groups("pin") for group in pin.groups() for table in group.groups()]
        assert len(tables) == 16
        for table in tables:
            _, index_2, rows = table_grid(table, table_template(library, table))
            ends = [rows[0][0], rows[0][-1], rows[-1][0], rows[-1][-1]] if index_2 else [rows[0][0], rows[0][-1]]
            assert len(set(ends)) == len(ends), (path.name, table.kind)


# Derates

def test_derate_at_a_point_by_hand(entries):
    # 0.0231 ns over 0.0210 ns
    entry = find(entries, kind="timing", related_pin="A", table="cell_rise", index_1=0.0186, index_2=0.001)
    assert (entry.fresh, entry.aged, entry.mark) == (0.021, 0.0231, "")
    assert entry.derate == pytest.approx(1.1, rel=RELATIVE)

    # 0.2060 ns over 0.2000 ns
    entry = find(entries, kind="timing", related_pin="B", table="cell_fall", index_1=0.5, index_2=0.0648)
    assert entry.derate == pytest.approx(1.03, rel=RELATIVE)


def test_every_table_and_point_is_paired(entries):
    kinds = [entry.kind for entry in entries]
    # Two arcs of four 2x3 tables, two 2x3 and two 3-point internal_power groups of two tables, five leakage values
    assert (kinds.count("timing"), kinds.count("power"), kinds.count("leakage")) == (48, 36, 5)
    passive = [entry for entry in entries if entry.kind == "power" and entry.pin == "A"]
    assert [(entry.table, entry.index_1, entry.index_2, entry.when) for entry in passive[:3]] == [
        ("rise_power", 0.0186, None, "!B"), ("rise_power", 0.5, None, "!B"), ("rise_power", 2.5, None, "!B")]
    assert passive[0].derate == pytest.approx(0.00048 / 0.0005, rel=RELATIVE)


def test_ten_ps_rule_just_past_both_ways(entries):
    # 0.0100 ns forms a ratio, 0.0099 ns is marked and keeps fresh, aged and their difference
    formed = find(entries, kind="timing", related_pin="A", table="rise_transition", index_1=0.0186, index_2=0.001)
    assert formed.fresh == 0.01 and formed.mark == ""
    assert formed.derate == pytest.approx(1.05, rel=RELATIVE)
    marked = find(entries, kind="timing", related_pin="A", table="fall_transition", index_1=0.0186, index_2=0.001)
    assert (marked.fresh, marked.aged, marked.derate, marked.mark) == (0.0099, 0.011, None, FLOOR)
    assert marked.difference == pytest.approx(0.0011, rel=1e-9)

    # In each unit, just past 10 ps both ways
    assert TIME_FLOOR_PS == 10
    assert time_ratio(0.0100, 0.0110, 1000) == (0.0110 / 0.0100, "")
    assert time_ratio(0.0099, 0.0110, 1000) == (None, FLOOR)
    assert time_ratio(10.0, 11.0, 1) == (1.1, "")
    assert time_ratio(9.999, 11.0, 1) == (None, FLOOR)
    assert time_ratio(0.100, 0.110, 100)[1] == ""
    assert time_ratio(0.0999, 0.110, 100) == (None, FLOOR)


def test_energy_rule_sign_and_floor_just_past_both_ways(entries):
    assert ENERGY_FLOOR == 0.01

    # 1% of the table's largest |fresh|
    assert energy_ratio(0.0100, 0.0090, 1.0) == (0.0090 / 0.0100, "")
    assert energy_ratio(0.0099, 0.0090, 1.0) == (None, FLOOR)
    assert energy_ratio(-0.0100, -0.0090, 1.0) == (0.0090 / 0.0100, "")
    assert energy_ratio(-0.0099, -0.0090, 1.0) == (None, FLOOR)

    # Both of one sign, in both orders of the signs
    assert energy_ratio(0.5, -0.5, 1.0) == (None, SIGN)
    assert energy_ratio(-0.5, 0.5, 1.0) == (None, SIGN)
    assert energy_ratio(-0.5, -0.45, 1.0) == (0.9, "")
    assert energy_ratio(0.0, 0.1, 1.0) == (None, SIGN)
    assert energy_ratio(0.5, 0.0, 1.0) == (None, SIGN)

    # In the case file: a sign change and an entry under 1% of 0.0019 pJ
    changed = find(entries, kind="power", related_pin="A", table="fall_power", index_1=0.5, index_2=0.001)
    assert (changed.fresh, changed.aged, changed.derate, changed.mark) == (-0.0001, 5e-05, None, SIGN)
    small = find(entries, kind="power", related_pin="A", table="fall_power", index_1=0.5, index_2=0.0648)
    assert (small.fresh, small.derate, small.mark) == (1e-05, None, FLOOR)
    kept = find(entries, kind="power", related_pin="A", table="fall_power", index_1=0.5, index_2=0.3)
    assert kept.derate == pytest.approx(0.0018 / 0.0019, rel=RELATIVE)


def test_leakage_per_state(entries):
    state = find(entries, kind="leakage", table="leakage_power", when="A&B")
    assert state.derate == pytest.approx(88.3 / 120.4, rel=RELATIVE)
    total = find(entries, kind="leakage", table="cell_leakage_power")
    assert total.derate == pytest.approx(51.75 / 68.725, rel=RELATIVE)


# Greatest and least

def made(table, index_1, index_2, derate, mark=""):
    return Entry("timing", "Y", "A", "combinational", "negative_unate", "", table, index_1, index_2, 1.0,
                 derate or 1.0, None if mark else derate, mark)


def test_greatest_and_least_in_both_orders():
    higher, lower = made("cell_rise", 0.1, 1.0, 1.2), made("cell_rise", 0.1, 2.0, 1.1)
    for entries in ([higher, lower], [lower, higher]):
        result = extremes(entries)
        assert (result.greatest, result.least) == (higher, lower)

    # Across tables, in both orders
    higher, lower = made("fall_transition", 0.1, 1.0, 1.07), made("cell_rise", 0.2, 1.0, 1.03)
    for entries in ([higher, lower], [lower, higher]):
        result = extremes(entries)
        assert (result.greatest, result.least) == (higher, lower)


def test_a_tie_goes_to_the_first_in_table_then_slew_then_load_order():
    # Table order puts rise_transition before cell_fall, whatever the order given
    first, second = made("rise_transition", 0.5, 3.0, 1.2), made("cell_fall", 0.1, 1.0, 1.2)
    for entries in ([first, second], [second, first]):
        assert extremes(entries).greatest is first
        assert extremes(entries).least is first

    # Then the smaller slew, then the smaller load
    by_slew, later_slew = made("cell_rise", 0.1, 3.0, 1.1), made("cell_rise", 0.5, 1.0, 1.1)
    by_load, later_load = made("cell_rise", 0.1, 1.0, 1.1), made("cell_rise", 0.1, 2.0, 1.1)
    for entries in ([later_slew, by_slew], [by_slew, later_slew]):
        assert extremes(entries).greatest is by_slew
    for entries in ([later_load, by_load], [by_load, later_load]):
        assert extremes(entries).least is by_load


def test_marked_entries_are_left_out_of_greatest_and_least():
    marked = made("cell_rise", 0.1, 1.0, None, FLOOR)
    kept = made("cell_fall", 0.1, 1.0, 1.05)
    result = extremes([marked, kept])
    assert (result.greatest, result.least, result.marked, result.count) == (kept, kept, 1, 2)

    # Every entry marked: no derate, never 1
    result = extremes([marked, made("cell_fall", 0.1, 1.0, None, FLOOR)])
    assert (result.greatest, result.least, result.marked) == (None, None, 2)


def test_greatest_and_least_of_each_arc_land_on_different_corners(derates):
    (first_key, first), (second_key, second) = arcs(derates)
    assert first_key[2:4] == ("A", "combinational") and second_key[2:4] == ("B", "combinational")

    assert (first.greatest.table, first.greatest.point) == ("cell_rise", (0.0186, 0.001))
    assert first.greatest.derate == pytest.approx(1.1, rel=RELATIVE)
    assert (first.least.table, first.least.point) == ("cell_rise", (0.5, 0.3))
    assert first.least.derate == pytest.approx(0.8302 / 0.822, rel=RELATIVE)
    assert (first.marked, first.count) == (1, 24)
    assert first.largest_difference == pytest.approx(0.0011, rel=1e-9)

    assert (second.greatest.table, second.greatest.point) == ("cell_rise", (0.0186, 0.001))
    assert second.greatest.derate == pytest.approx(1.08, rel=RELATIVE)
    assert (second.least.table, second.least.point) == ("cell_rise", (0.5, 0.3))
    assert second.least.derate == pytest.approx(1.005, rel=RELATIVE)
    assert (second.marked, second.largest_difference) == (0, None)

    # Over the cell, the greatest lies on A->Y and the least on B->Y
    result = time_extremes(derates)
    assert (result.greatest.related_pin, result.least.related_pin) == ("A", "B")


def test_greatest_and_least_over_arcs_and_power_in_both_orders(derates):
    first = time_extremes(derates)
    timing = [entry for entry in derates.entries if entry.kind == "timing"]
    swapped = replace(derates, entries=tuple(timing[24:] + timing[:24]))
    assert [key[2] for key, _ in arcs(swapped)] == ["B", "A"]
    again = time_extremes(swapped)
    assert (again.greatest, again.least) == (first.greatest, first.least)

    power = kind_extremes(derates, "power")
    backwards = kind_extremes(replace(derates, entries=derates.entries[::-1]), "power")
    assert (backwards.greatest, backwards.least) == (power.greatest, power.least)
    assert power.greatest.derate > power.least.derate

    # A tie between arcs goes to the first arc in file order
    one, other = made("cell_rise", 0.1, 1.0, 1.2), replace(made("cell_rise", 0.1, 1.0, 1.2), related_pin="B")
    for entries in ((one, other), (other, one)):
        assert time_extremes(replace(derates, entries=entries)).greatest is entries[0]


def test_an_arc_with_every_entry_marked_has_no_derate(tmp_path):
    text = FRESH.read_text()
    start = text.index('        related_pin : "B";')
    body = text[start:text.index("      internal_power", start)]
    small = body
    for old in ('"0.025, 0.16, 0.78"', '"0.11, 0.25, 0.86"', '"0.015, 0.21, 1.02"', '"0.13, 0.27, 1.05"',
                '"0.02, 0.12, 0.55"', '"0.085, 0.2, 0.63"', '"0.012, 0.165, 0.82"', '"0.095, 0.2, 0.84"'):
        small = small.replace(old, '"0.001, 0.002, 0.003"')
    fresh = tmp_path / "fresh.lib"
    fresh.write_text(text.replace(body, small))
    derates = cell_derates(corners.corner(CORNER), AGE, CELL, fresh, AGED, load())
    (_, first), (_, second) = arcs(derates)
    assert first.greatest is not None
    assert (second.greatest, second.least, second.marked, second.count) == (None, None, 24, 24)
    text = report(CORNER, AGE, derates.assumptions, [derates])
    assert "none" in text and "every entry marked" in text


# Pairing failures

def test_a_mismatched_index_fails(tmp_path):
    aged = variant(tmp_path, AGED, '''        cell_fall (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0212''', '''        cell_fall (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.065, 0.3");
          values ("0.0212''')
    with pytest.raises(DerateError, match=r"aged\.lib: timing group .*related_pin B.* cell_fall index_2"):
        pair(FRESH, aged, CELL)

    aged = variant(tmp_path, AGED, '''        when : "!B";
        rise_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.5, 2.5");''', '''        when : "!B";
        rise_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.6, 2.5");''')
    with pytest.raises(DerateError, match=r"internal_power group \(pin A, related_pin -, when !B\) rise_power index_1"):
        pair(FRESH, aged, CELL)


def test_a_group_missing_in_either_file_fails(tmp_path):
    text = AGED.read_text()
    start = text.index("      timing () {\n        related_pin : \"B\";")
    end = text.index("      internal_power () {\n        related_pin : \"A\";")
    aged = tmp_path / "aged.lib"
    aged.write_text(text[:start] + text[end:])
    with pytest.raises(DerateError, match=rf"{aged}: no timing group \(pin Y, related_pin B, timing_type "
                                          rf"combinational, timing_sense negative_unate, when -\), which .*fresh.lib"):
        pair(FRESH, aged, CELL)
    with pytest.raises(DerateError, match=rf"{aged}: no timing group .*related_pin B"):
        pair(aged, FRESH, CELL)

    # A leakage state, a table and the cell itself
    aged = variant(tmp_path, AGED, '''    leakage_power () {
      value : 45.7;
      when : "!A&B";
    }
''', "")
    with pytest.raises(DerateError, match=r"no leakage_power when !A&B"):
        pair(FRESH, aged, CELL)
    aged = variant(tmp_path, AGED, '    cell_leakage_power : 51.75;\n', "")
    with pytest.raises(DerateError, match=r"no cell_leakage_power"):
        pair(FRESH, aged, CELL)
    aged = variant(tmp_path, AGED, '''        fall_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.011''', '''        rise_constraint (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.011''')
    with pytest.raises(DerateError, match=r"related_pin A.* holds a rise_constraint group"):
        pair(FRESH, aged, CELL)
    aged = variant(tmp_path, AGED, "cell (sg13g2_nand2_1)", "cell (sg13g2_nand2_2)")
    with pytest.raises(DerateError, match=rf"{aged}: 0 cell groups named {CELL}"):
        pair(FRESH, aged, CELL)


def test_a_three_state_group_pairs_by_its_timing_type(tmp_path):
    group = '''      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        when : "A";
        cell_rise (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("%s, 0.1, 0.5", "0.07, 0.2, 0.6");
        }
      }
'''
    anchor = '      internal_power () {\n        related_pin : "A";'
    fresh = variant(tmp_path, FRESH, anchor, group % "0.02" + anchor)
    aged = variant(tmp_path, AGED, anchor, group % "0.022" + anchor)
    found = find(pair(fresh, aged, CELL), timing_type="three_state_enable", index_1=0.0186, index_2=0.001)
    assert (found.when, found.derate) == ("A", pytest.approx(1.1, rel=RELATIVE))

    other = variant(tmp_path, aged, "three_state_enable", "three_state_disable", "other.lib")
    with pytest.raises(DerateError, match=r"no timing group .*three_state_enable"):
        pair(fresh, other, CELL)


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(DerateError, match=rf"{tmp_path / 'none.lib'}: library not found"):
        pair(FRESH, tmp_path / "none.lib", CELL)
    with pytest.raises(DerateError, match=rf"{tmp_path / 'none.lib'}: library not found"):
        pair(tmp_path / "none.lib", AGED, CELL)

    # A group left open, a value that is not a number, a table of the wrong shape
    text = AGED.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(DerateError, match=rf"{garbled}: cannot read: .*unclosed group"):
        pair(FRESH, garbled, CELL)
    garbled = variant(tmp_path, AGED, "value : 88.3;", "value : 88.3x;", "value.lib")
    with pytest.raises(DerateError, match=rf"{garbled}: leakage_power when A&B value is '88.3x'"):
        pair(FRESH, garbled, CELL)
    garbled = variant(tmp_path, AGED, '"0.0231, 0.1505, 0.7602"', '"0.0231, 0.1505"', "shape.lib")
    with pytest.raises(DerateError, match=rf"{garbled}: cannot read: .*values row 0 has 2 entries"):
        pair(FRESH, garbled, CELL)
    garbled = variant(tmp_path, AGED, 'time_unit : "1ns";', 'time_unit : "1ps";', "unit.lib")
    with pytest.raises(DerateError, match=r"units .* differ"):
        pair(FRESH, garbled, CELL)


# CSV

def test_csv_round_trip(tmp_path, derates):
    path = write_csv(derates, tmp_path / f"{CELL}.csv")
    again = read_csv(path)
    assert again == derates
    lines = path.read_text().splitlines()
    assert lines[0] == "# Derates aged over fresh, written by erta derate."
    block = [f"# {line}" for line in assumptions(load(), AGE)]
    assert lines[11:11 + len(block)] == block
    assert lines[11 + len(block)] == ("kind,pin,related_pin,timing_type,timing_sense,when,table,index_1,index_2,"
                                      "fresh,aged,difference,derate,mark")
    assert report_from_csvs([path]) == report(CORNER, AGE, derates.assumptions, [derates])


def csv_variant(tmp_path, derates, old, new):
    path = write_csv(derates, tmp_path / "written.csv")
    lines = path.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if old in line]
    assert found, old
    lines[found[0]] = lines[found[0]].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    return path, found[0] + 1


def test_a_missing_or_garbled_csv_fails(tmp_path, derates):
    with pytest.raises(DerateError, match=rf"{tmp_path / 'none.csv'}: derate file not found"):
        read_csv(tmp_path / "none.csv")

    # A number that does not parse
    path, line = csv_variant(tmp_path, derates, ",cell_rise,0.0186,0.001,0.021,", ",cell_rise,0.0186,0.001,0.02x1,")
    with pytest.raises(DerateError, match=rf"{path}:{line}: fresh '0.02x1' is not a number"):
        read_csv(path)

    # A missing column
    path, line = csv_variant(tmp_path, derates, ",derate,mark", ",derate")
    with pytest.raises(DerateError, match=rf"{path}:{line}: header row .*missing mark"):
        read_csv(path)

    # A derate on a marked row, and none on an unmarked one
    path, line = csv_variant(tmp_path, derates, ",,floor", ",1.111,floor")
    with pytest.raises(DerateError, match=rf"{path}:{line}: a derate is given on a row marked floor"):
        read_csv(path)
    path, line = csv_variant(tmp_path, derates, ",1.0999999999999999,", ",,")
    with pytest.raises(DerateError, match=rf"{path}:{line}: an unmarked row has no derate"):
        read_csv(path)

    # An unknown kind, a derate the values do not give, a mark the rule does not give
    path, line = csv_variant(tmp_path, derates, "timing,Y,A", "delay,Y,A")
    with pytest.raises(DerateError, match=rf"{path}:{line}: unknown kind 'delay'"):
        read_csv(path)
    path, line = csv_variant(tmp_path, derates, ",1.0999999999999999,", ",1.2,")
    with pytest.raises(DerateError, match=rf"{path}:{line}: derate 1.2 .* the rule gives 1.0999999999999999"):
        read_csv(path)
    path, line = csv_variant(tmp_path, derates, "0.0099,0.011,0.0010999999999999985,,floor",
                             "0.0099,0.011,0.0010999999999999985,1.1111111111111112,")
    with pytest.raises(DerateError, match=rf"{path}:{line}: derate 1.1111111111111112 marked '', the rule gives None "
                                          "marked 'floor'"):
        read_csv(path)

    # A row cut short, and a comment block without its keys or assumptions
    path, line = csv_variant(tmp_path, derates, ",cell_rise,0.0186,0.001,0.021,0.0231,", ",cell_rise,0.0186,")
    with pytest.raises(DerateError, match=rf"{path}:{line}: \d+ fields, 14 expected"):
        read_csv(path)
    path, line = csv_variant(tmp_path, derates, "# age: 10y", "# aged: 10y")
    with pytest.raises(DerateError, match=rf"{path}:{line}: '# age: ...' expected"):
        read_csv(path)
    path, line = csv_variant(tmp_path, derates, "# Ageing assumptions", "# Assumptions")
    with pytest.raises(DerateError, match=rf"{path}:{line}: the ageing assumptions block is missing"):
        read_csv(path)


# Report

def test_report_gives_each_arc_with_where_its_derates_lie(derates):
    text = report(CORNER, AGE, derates.assumptions, [derates], {"sg13g2_inv_1": "slow_1p08V_125C: no bound"})
    lines = text.splitlines()
    assert lines[2:2 + len(derates.assumptions)] == list(derates.assumptions)
    first = next(line.split() for line in lines if line.strip().startswith("A->Y"))
    assert first == ["A->Y", "combinational", "negative_unate", "-", "1.1000", "cell_rise", "0.0186", "0.001", "1.0100", "cell_rise",
                     "0.5", "0.3", "1", "of", "24", "1.1"]
    leakage = next(line for line in lines if line.strip().startswith("leakage"))
    assert f"{88.3 / 120.4:.4f}" in leakage and "when A&B" in leakage
    assert f"{28.1 / 35.5:.4f}" in leakage and "when !A&!B" in leakage
    power = next(line for line in lines if line.strip().startswith("internal power"))
    assert f"{0.0010 / 0.0011:.4f}" in power and "2 of 36" in power
    assert lines[-1] == "Left out: sg13g2_inv_1 (slow_1p08V_125C: no bound)"


def test_report_from_csvs_of_other_ages_fails(tmp_path, derates):
    first = write_csv(derates, tmp_path / "first.csv")
    other = cell_derates(corners.corner(CORNER), "1y", CELL, FRESH, AGED, load())
    second = write_csv(other, tmp_path / "second.csv")
    with pytest.raises(DerateError, match=rf"{second}: age differs"):
        report_from_csvs([first, second])
    with pytest.raises(DerateError, match="no derate file"):
        report_from_csvs([])


# Command line

def build_folder(tmp_path):
    build = tmp_path / "build"
    (build / "cells" / CORNER).mkdir(parents=True)
    (build / "cells" / f"{CORNER}_{AGE}").mkdir(parents=True)
    shutil.copy(FRESH, build / "cells" / CORNER / f"{CELL}.lib")
    shutil.copy(AGED, build / "cells" / f"{CORNER}_{AGE}" / f"{CELL}.lib")
    return build


def test_command_writes_csv_and_report(tmp_path, capsys):
    build = build_folder(tmp_path)
    (build / "cells" / CORNER / "sg13g2_inv_1.miss").write_text("cell_rise misses the bound between grid points\n")
    # A derate file of an earlier run does not outlive its cell's leaving
    folder = build / "derate" / f"{CORNER}_{AGE}"
    folder.mkdir(parents=True)
    (folder / "sg13g2_inv_1.csv").write_text("stale\n")

    status = main(["derate", "--corner", CORNER, "--age", AGE, "--cells", CELL, "sg13g2_inv_1", "--build", str(build)])
    output = capsys.readouterr().out
    assert status == 0
    assert (f"erta: {CELL}: time derate greatest 1.1000 (A->Y cell_rise at 0.0186, 0.001), least 1.0050 "
            "(B->Y cell_rise at 0.5, 0.3)") in output
    assert "left out sg13g2_inv_1" in output

    block = assumptions(load(), AGE)
    csv_text = (folder / f"{CELL}.csv").read_text()
    assert all(f"# {line}\n" in csv_text for line in block)
    assert not (folder / "sg13g2_inv_1.csv").exists()
    text = (folder / "report.txt").read_text()
    assert all(f"{line}\n" in text for line in block)
    assert "Left out: sg13g2_inv_1 (slow_1p08V_125C: cell_rise misses the bound between grid points)" in text
    assert text == report_from_csvs([folder / f"{CELL}.csv"],
                                    {"sg13g2_inv_1": "slow_1p08V_125C: cell_rise misses the bound between grid points"})
    assert read_csv(folder / f"{CELL}.csv").entries == tuple(pair(FRESH, AGED, CELL))


def test_command_fails_on_a_cell_with_neither_library_nor_miss(tmp_path, capsys):
    build = build_folder(tmp_path)
    status = main(["derate", "--corner", CORNER, "--age", AGE, "--cells", CELL, "sg13g2_inv_1", "--build", str(build)])
    assert status == 2
    assert "sg13g2_inv_1.lib: not characterised, and no sg13g2_inv_1.miss says why" in capsys.readouterr().err
    assert not (build / "derate").exists()

    # Only the aged side missing, with no .miss either
    (build / "cells" / f"{CORNER}_{AGE}" / f"{CELL}.lib").unlink()
    assert main(["derate", "--corner", CORNER, "--age", AGE, "--cells", CELL, "--build", str(build)]) == 2


def test_command_fails_on_a_garbled_parameter_file(tmp_path, capsys):
    build = build_folder(tmp_path)
    parameters = tmp_path / "ageing.toml"
    parameters.write_text("note = \"x\"\n")
    status = main(["derate", "--corner", CORNER, "--age", AGE, "--cells", CELL, "--build", str(build),
                   "--parameters", str(parameters)])
    assert status == 2
    assert "lacks" in capsys.readouterr().err
