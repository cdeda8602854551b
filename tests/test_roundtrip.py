import os
from pathlib import Path

import pytest
from liberty.types import EscapedString, NameBitSelection, WithUnit

from erta.cli import main
from erta.liberty import (
    Complex,
    Define,
    LibertyError,
    Simple,
    first_difference,
    parse_file,
    parse_text,
    write_text,
)
from erta.liberty import second_reader
from erta.liberty.second_reader import compare, read_second, value_agrees

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = Path(__file__).parent / "cases" / "toolkit"

from test_liberty import KIT_FILES


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def our_libraries():
    return sorted((BUILD / "lib").glob("*.lib")) + sorted((BUILD / "cells").glob("*/*.lib"))


# `make` writes the libraries before the tests run. Without them the list holds
# one path that does not exist, so the tests below fail rather than collect nothing.
OURS = our_libraries() or [BUILD / "lib" / "no-library-written.lib"]
KIT = [kit_folder() / name for name in KIT_FILES]


def name_of(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def test_kit_holds_six_libraries():
    assert sorted(p.name for p in kit_folder().glob("*.lib")) == KIT_FILES


def test_build_holds_our_libraries():
    assert list((BUILD / "lib").glob("*.lib")), f"no library in {BUILD / 'lib'}, run make first"


# Round trip through our writer

def exact_entries(group, path=""):
    """Every entry with its exact text and quoting. first_difference sees neither
    quoting nor digits past the sixth significant one."""
    here = f"{path}/{group.kind}({','.join(map(str, group.args))})"
    yield here, "group", tuple(group.args), tuple(group.args_quoted or ())
    for entry in group.entries:
        if isinstance(entry, Simple):
            yield here, entry.name, entry.value, entry.quoted
        elif isinstance(entry, Complex):
            yield here, entry.name, tuple(entry.values), tuple(entry.quoted or ())
        elif isinstance(entry, Define):
            yield here, "define", tuple(entry.values), ()
        else:
            yield from exact_entries(entry, here)


@pytest.mark.parametrize("path", KIT + OURS, ids=name_of)
def test_roundtrip(capsys, path):
    code = main(["roundtrip", str(path)])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert err == ""
    assert out.startswith(f"erta: {path}: round trip equal, ") and out.count("\n") == 1

    original = parse_file(path)
    again = parse_text(write_text(original), "<written>")
    for before, after in zip(exact_entries(original), exact_entries(again), strict=True):
        assert before == after


@pytest.mark.parametrize("changed", [
    'library (x) { function : !A; v : 0.1234567; }',
    'library (x) { function : "!A"; v : 0.1234568; }',
    'library ("x") { function : "!A"; v : 0.1234567; }',
])
def test_exact_entries_see_what_first_difference_lets_pass(changed):
    original = parse_text('library (x) { function : "!A"; v : 0.1234567; }')
    other = parse_text(changed)
    assert first_difference(original, other) is None
    assert list(exact_entries(original)) != list(exact_entries(other))


# Second reader
#
# liberty-parser 0.0.29 reads a kit file in about a second, so both readers see
# every file whole, kit and ours, with no subset. Compared are every group,
# found by kind and arguments at every level (library, cell, pin, timing, table),
# every simple attribute (its value and whether it is quoted), every value of a
# complex attribute, every define, and every entry of index_1, index_2, index_3
# and values as a float, exactly. Not compared are the order of attributes
# against groups within one group (liberty-parser keeps them in two lists),
# comments and layout, and the meaning of function and when strings.

# Disagreements that are liberty-parser's fault, by path below the library
SECOND_READER_FAULTS = {
    "wire_load_selection(4_metls_routing)/wire_load_from_area[0][2]":
        "liberty-parser reads the wire load name 0_1k as the number 1 with unit k, because "
        "it passes 0_1 to Python's float(), which takes an underscore between digits. "
        "The name is that of wire_load (\"0_1k\"), and liberty-parser reads 1k the same way.",
    "wire_load_selection(4_metls_routing)/wire_load_from_area[1][2]":
        "liberty-parser reads the wire load name 0_5k as the number 5 with unit k, for the "
        "same reason as 0_1k.",
}


def expected_faults(path):
    return set(SECOND_READER_FAULTS) if Path(path).name in KIT_FILES else set()


@pytest.mark.parametrize("path", KIT + OURS, ids=name_of)
def test_second_reader_agrees(path):
    report = compare(path)
    ours = parse_file(path)

    # Whole file seen
    assert report.cells == len(ours.groups("cell")) > 0
    assert report.pins > 0 and report.attributes > 0 and report.table_entries > 0

    found = {where.split("/", 1)[1]: message for where, message in report.differences}
    unexplained = {where: message for where, message in found.items()
                   if where not in expected_faults(path)}
    assert not unexplained, "\n".join(f"{w}: {m}" for w, m in unexplained.items())

    # A recorded fault that went away must leave the list
    assert set(found) == expected_faults(path)


def test_second_reader_fault_on_wire_load_names():
    library = read_second(CASES / "wire_load_names.lib")
    rows = library.get_group("wire_load_selection").get_attributes("wire_load_from_area")
    assert rows[0][2] == WithUnit(1.0, "k") == rows[1][2]
    assert [g.args[0].value for g in library.get_groups("wire_load")] == ["0_1k", "1k"]

    report = compare(CASES / "wire_load_names.lib")
    assert report.differences == [
        ("library(wire_load_names)/wire_load_selection(routing)/wire_load_from_area[0][2]",
         "word 0_1k in ours, number 1.0 with unit k in liberty-parser")]


# The comparison itself

@pytest.mark.parametrize("text, quoted, second, agrees", [
    ("input", True, EscapedString("input"), True),
    ("input", False, EscapedString("input"), False),
    ("input", True, "input", False),
    ("inputs", True, EscapedString("input"), False),
    ("0.5", False, 0.5, True),
    ("0.50", False, 0.5, True),
    ("0.5", False, 0.51, False),
    ("0.51", False, 0.5, False),
    ("0.5", True, 0.5, False),
    ("1ns", False, WithUnit(1.0, "ns"), True),
    ("1ns", False, WithUnit(1.0, "ps"), False),
    ("2ns", False, WithUnit(1.0, "ns"), False),
    ("A[3:0]", False, NameBitSelection("A", 3, 0), True),
    ("table_lookup", False, "table_lookup", True),
    ("table_lookup", False, "table", False),
])
def test_value_agrees(text, quoted, second, agrees):
    assert value_agrees(text, quoted, second) is agrees


def _changed_copy(folder, old, new):
    text = (CASES / "three_cells.lib").read_text()
    assert old in text
    changed = folder / "changed.lib"
    changed.write_text(text.replace(old, new, 1))
    return changed


@pytest.mark.parametrize("reader", ["ours", "second"])
def test_compare_finds_a_changed_table_entry(monkeypatch, tmp_path, reader):
    changed = _changed_copy(tmp_path, "0.151, 0.744", "0.151, 0.745")
    if reader == "second":
        monkeypatch.setattr(second_reader, "read_second", lambda path: read_second(changed))
    else:
        monkeypatch.setattr(second_reader, "parse_file", lambda path: parse_file(changed))
    report = compare(CASES / "three_cells.lib")
    assert len(report.differences) == 1
    where, message = report.differences[0]
    assert where == ("library(three_cells)/cell(sg13g2_nand2_1)/pin(Y)/timing()[0]"
                     "/cell_rise(delay_2x3)/values[0][2]")
    assert "0.744" in message and "0.745" in message


@pytest.mark.parametrize("reader, missing", [("ours", "missing in ours"),
                                             ("second", "missing in liberty-parser")])
def test_compare_finds_a_missing_pin(monkeypatch, tmp_path, reader, missing):
    changed = _changed_copy(tmp_path, "pin (X)", "pin (Z)")
    if reader == "second":
        monkeypatch.setattr(second_reader, "read_second", lambda path: read_second(changed))
    else:
        monkeypatch.setattr(second_reader, "parse_file", lambda path: parse_file(changed))
    report = compare(CASES / "three_cells.lib")
    assert (f"library(three_cells)/cell(sg13g2_buf_1)/pin(X)", missing) in report.differences


def test_compare_finds_a_changed_simple_attribute(monkeypatch, tmp_path):
    changed = _changed_copy(tmp_path, "direction : input;", 'direction : "input";')
    monkeypatch.setattr(second_reader, "read_second", lambda path: read_second(changed))
    report = compare(CASES / "three_cells.lib")
    assert report.differences == [(
        "library(three_cells)/cell(sg13g2_inv_1)/pin(A)/direction",
        'word input in ours, string "input" in liberty-parser')]


def test_compare_of_a_garbled_file_fails():
    with pytest.raises(LibertyError, match="unclosed group"):
        compare(CASES / "unclosed.lib")
