import math
import os
import re
from pathlib import Path

import pytest

from erta.liberty import (
    Complex,
    Define,
    Group,
    LibertyError,
    MergeError,
    Simple,
    first_difference,
    make_table,
    merge,
    merge_files,
    numbers,
    parse_file,
    parse_text,
    table_axes,
    table_values,
    write_file,
    write_text,
)
from erta.liberty import writer

CASES = Path(__file__).parent / "cases" / "liberty"
LOCATION = re.compile(r":\d+:\d+: ")

KIT_FILES = [
    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "sg13g2_stdcell_fast_1p65V_m40C.lib",
    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "sg13g2_stdcell_slow_1p35V_125C.lib",
    "sg13g2_stdcell_typ_1p20V_25C.lib",
    "sg13g2_stdcell_typ_1p50V_25C.lib",
]


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def roundtrip(group):
    return parse_text(write_text(group), "<written>")


def one_cell(cell="sg13g2_inv_1", **replace):
    text = (CASES / "one_cell.lib").read_text().replace("CELL_NAME", cell)
    for old, new in replace.items():
        assert old in text, old
        text = text.replace(old, new)
    return text


def library(cell="sg13g2_inv_1", source=None, **replace):
    return parse_text(one_cell(cell, **replace), source or f"{cell}.lib")


# Parsing of each construct

@pytest.fixture(scope="module")
def constructs():
    return parse_file(CASES / "constructs.lib")


def test_header_attributes(constructs):
    assert constructs.kind == "library"
    assert constructs.name == "constructs"
    assert constructs.get("delay_model") == "table_lookup"
    assert constructs.get("time_unit") == "1ns"
    assert constructs.complex("capacitive_load_unit") == [["1", "pf"]]
    assert constructs.source.endswith("constructs.lib")


def test_number_forms(constructs):
    assert numbers(constructs.get("small_value")) == [0.5]
    assert numbers(constructs.get("negative_value")) == [-0.5]
    assert numbers(constructs.get("exponent_value")) == [0.001]
    assert numbers(constructs.get("upper_exponent")) == [120.0]


def test_define_and_complex(constructs):
    defines = [e for e in constructs.entries if isinstance(e, Define)]
    assert defines == [Define(["drive_class", "cell", "string"])]
    wire_load = constructs.group("wire_load", "0_1k")
    assert wire_load.args_quoted == [True]
    assert wire_load.complex("fanout_length") == [["5", "38.56"]]
    selection = constructs.group("wire_load_selection")
    assert selection.complex("wire_load_from_area") == [["0", "635", "0_1k"], ["635", "3175", "1k"]]


def test_group_arguments(constructs):
    cell = constructs.group("cell", "demo_and2")
    assert cell.args_quoted == [True]
    assert [p.name for p in cell.groups("pin")] == ["A[0]", "B", "Y"]
    assert cell.group("statetable").args == ["A B", "int_node"]
    assert cell.group("test_cell").args == []
    timing = cell.group("pin", "Y").group("timing")
    assert timing.args == [] and timing.get("related_pin") == "A[0]"


def test_quoting_is_kept(constructs):
    pin = constructs.group("cell").group("pin", "Y")
    function = [e for e in pin.entries if isinstance(e, Simple) and e.name == "function"][0]
    assert function == Simple("function", "A[0]&B", True)
    sense = pin.group("timing").entries[1]
    assert sense == Simple("timing_sense", "positive_unate", False)
    text = write_text(constructs)
    assert 'function : "A[0]&B";' in text
    assert "timing_sense : positive_unate;" in text
    assert 'cell ("demo_and2") {' in text


def test_string_with_line_continuation(constructs):
    table = constructs.group("cell").group("statetable").get("table")
    assert table.count("\\\n") == 1
    assert 'table : "L L : - : L ,\\\n               H - : - : N ";' in write_text(constructs)


def test_tables(constructs):
    timing = constructs.group("cell").group("pin", "Y").group("timing")
    rise = timing.group("cell_rise")
    assert table_axes(rise) == ([0.01, 0.1], [0.001, 0.01, 0.1])
    assert table_values(rise) == [[0.02, 0.03, 0.09], [0.04, 0.05, 0.11]]
    one_dimensional = timing.group("rise_transition")
    assert table_axes(one_dimensional) == ([0.01, 0.1, 1.0], [])
    assert table_values(one_dimensional) == [[0.011, 0.022, 0.033]]
    scalar = constructs.group("cell").group("pin", "Y").group("internal_power").group("rise_power")
    assert table_values(scalar) == [[0.0]]


def test_constructs_write_back_equal(constructs):
    again = roundtrip(constructs)
    assert first_difference(constructs, again) is None
    assert write_text(again) == write_text(constructs)


def test_table_layout(constructs):
    text = write_text(constructs)
    expected = (
        "        cell_rise (delay_2x3) {\n"
        '          index_1 ("0.01, 0.1");\n'
        '          index_2 ("0.001, 0.01, 0.1");\n'
        "          values ( \\\n"
        '            "0.02, 0.03, 0.09", \\\n'
        '            "0.04, 0.05, 0.11" \\\n'
        "          );\n"
        "        }\n"
    )
    assert expected in text


def test_identifiers_and_comments():
    text = """// leading
    library (x) { /* inside */
      a : 1k; b : 0_1k; c : a/b; d : A[0]; e : D[3:0]; // trailing
      f : "" ; g : "say \\"hi\\"";
    }"""
    group = parse_text(text)
    assert [e.value for e in group.entries] == ["1k", "0_1k", "a/b", "A[0]", "D[3:0]", "", 'say \\"hi\\"']
    assert first_difference(group, roundtrip(group)) is None


def test_windows_line_ends():
    text = 'library (x) {\r\n  a : 1;\r\n  values ( \\\r\n    "1, 2" \\\r\n  );\r\n}\r\n'
    group = parse_text(text)
    assert group.get("a") == "1" and group.complex("values") == [["1, 2"]]


def test_nesting_limit():
    def nested(depth):
        return "".join(f"g{i} () {{\n" for i in range(depth)) + "}\n" * depth

    assert parse_text(nested(100)).kind == "g0"
    with pytest.raises(LibertyError, match="101:1: groups nested deeper than 100"):
        parse_text(nested(101))


def test_utf8_text_is_read(tmp_path):
    path = tmp_path / "unicode.lib"
    path.write_text('library (x) {\n  comment : "µm";\n}\n', encoding="utf-8")
    assert parse_file(path).get("comment") == "µm"


# Errors with file, line and column

GARBLED = {
    "unclosed group": ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "unclosed group", 5, 1),
    "missing semicolon before a brace": ("library (x) {\n  area : 1 }\n", "missing ';'", 2, 11),
    "missing semicolon at a line end": ("library (x) {\n  area : 1\n  b : 2;\n}\n", "missing ';'", 2, 11),
    "missing semicolon after a complex attribute": (
        "library (x) {\n  fanout_length (1, 2)\n}\n", "missing ';'", 2, 23),
    "unterminated string": ('library (x) {\n  comment : "abc;\n}\n', "unterminated string", 2, 13),
    "string at the end of file": ('library (x) {\n  comment : "abc', "unterminated string", 2, 13),
    "end of file in an attribute": ("library (x) {\n  area :", "end of file", 2, 9),
    "empty file": ("", "empty file", 1, 1),
    "comments only": ("/* nothing */\n// here\n", "empty file", 1, 1),
    "text after the library": ("library (x) {\n}\n}\n", "after the end", 3, 1),
    "stray backslash": ("library (x) {\n  a \\ : 1;\n}\n", "unexpected character", 2, 5),
    "unterminated comment": ("library (x) {\n  /* open\n}\n", "unterminated comment", 2, 3),
    "missing comma": ("library (x) {\n  a (1 2);\n}\n", "expected ','", 2, 8),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_text(case):
    text, words, line, column = GARBLED[case]
    with pytest.raises(LibertyError) as raised:
        parse_text(text, "bad.lib")
    message = str(raised.value)
    assert message.startswith(f"bad.lib:{line}:{column}: "), message
    assert words in message


def table_text(rows, index_2="0.1, 0.2, 0.3"):
    body = ", \\\n".join(f'"{row}"' for row in rows)
    return (
        "library (x) {\n  cell (a) {\n    pin (Y) {\n      timing () {\n"
        "        cell_rise (t) {\n"
        '          index_1 ("1, 2");\n'
        f'          index_2 ("{index_2}");\n'
        f"          values ( \\\n{body} \\\n          );\n"
        "        }\n      }\n    }\n  }\n}\n"
    )


@pytest.mark.parametrize("rows, words", [
    (["1, 2, 3"], "1 rows"),
    (["1, 2, 3", "4, 5, 6", "7, 8, 9"], "3 rows"),
    (["1, 2, 3", "4, 5"], "row 1 has 2 entries"),
    (["1, 2, 3, 4", "4, 5, 6"], "row 0 has 4 entries"),
    (["1, 2, 3", "4, x, 6"], "not a number"),
])
def test_table_that_does_not_match_its_indices(rows, words):
    with pytest.raises(LibertyError) as raised:
        parse_text(table_text(rows), "bad.lib")
    assert str(raised.value).startswith("bad.lib:5:9: cell_rise (t)")
    assert words in str(raised.value)


def test_table_that_matches_passes_and_check_can_be_off():
    assert parse_text(table_text(["1, 2, 3", "4, 5, 6"]))
    loose = parse_text(table_text(["1, 2, 3"]), check_tables=False)
    with pytest.raises(LibertyError):
        table_values(loose.group("cell").group("pin").group("timing").group("cell_rise"))


def test_one_dimensional_table_limits():
    good = Group("rise_power", ["t"], [Complex("index_1", ["1, 2, 3"]), Complex("values", ["4, 5, 6"])])
    assert table_values(good) == [[4.0, 5.0, 6.0]]
    for values in (["4, 5"], ["4, 5, 6, 7"], ["4, 5, 6", "7, 8, 9"]):
        table = Group("rise_power", ["t"], [Complex("index_1", ["1, 2, 3"]), Complex("values", values)])
        with pytest.raises(LibertyError):
            table_values(table)


def test_binary_files(tmp_path):
    nul = tmp_path / "nul.lib"
    nul.write_bytes(b"library (x) {\n  area : 1;\x00\n}\n")
    with pytest.raises(LibertyError) as raised:
        parse_file(nul)
    assert f"{nul}:2:12: binary content" in str(raised.value)

    latin = tmp_path / "latin.lib"
    latin.write_bytes(b"library (x) {\n  comment : \"\xb5m\";\n}\n")
    with pytest.raises(LibertyError) as raised:
        parse_file(latin)
    assert f"{latin}:2:14: binary content" in str(raised.value)


def test_empty_and_missing_files(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_bytes(b"")
    with pytest.raises(LibertyError, match=LOCATION):
        parse_file(empty)
    with pytest.raises(LibertyError, match="cannot read"):
        parse_file(tmp_path / "absent.lib")


# Numbers and tables

def test_numbers():
    assert numbers("0.1, 0.2") == [0.1, 0.2]
    assert numbers(["0.1, 0.2", "0.3, 0.4"]) == [0.1, 0.2, 0.3, 0.4]
    assert numbers([1, 2.5, "3"]) == [1.0, 2.5, 3.0]
    assert numbers("1e-3, -.5, +2E+1") == [0.001, -0.5, 20.0]
    for garbage in ("0.1, abc", "nan", "inf", "1_0", "0x10", "1.2.3", ["0.1", None], True):
        with pytest.raises(LibertyError):
            numbers(garbage)


def test_table_axes_needs_index_1():
    with pytest.raises(LibertyError, match="no index_1"):
        table_axes(Group("cell_rise", ["t"], [Complex("values", ["1"])]))


def test_make_table():
    table = make_table("cell_fall", "delay_2x3", [0.02, 0.5], [0.001, 0.05, 0.3],
                       [[0.1, 0.2, 0.3], [0.4, 0.5, 1 / 3]])
    assert table.kind == "cell_fall" and table.args == ["delay_2x3"]
    assert [e.name for e in table.entries] == ["index_1", "index_2", "values"]
    assert table_axes(table) == ([0.02, 0.5], [0.001, 0.05, 0.3])
    assert table_values(table)[1][2] == 0.333333
    assert first_difference(table, roundtrip(table)) is None

    one_dimensional = make_table("rise_power", "power_3", [1, 2, 3], [], [[4, 5, 6]])
    assert table_values(one_dimensional) == [[4.0, 5.0, 6.0]]

    with pytest.raises(LibertyError):
        make_table("cell_fall", "t", [1, 2], [1, 2, 3], [[1, 2, 3]])
    with pytest.raises(LibertyError):
        make_table("cell_fall", "t", [1, 2], [1, 2, 3], [[1, 2, 3], [1, 2]])
    with pytest.raises(LibertyError):
        make_table("cell_fall", "t", [1, 2], [1, 2], [[1, 2], [1, math.nan]])


# Group interface

def test_group_interface():
    group = Group("pin", ["Y"])
    assert group.name == "Y" and Group("timing").name == ""
    group.add(Simple("direction", "output"))
    group.add(Simple("capacitance", "0.1"))
    group.add(Simple("capacitance", "0.2"))
    assert group.get("capacitance") == "0.2"
    assert group.get("absent", 7) == 7

    group.set("capacitance", 0.5)
    assert group.entries[1] == Simple("capacitance", 0.5, False)
    group.set("function", "!A", quoted=True)
    assert group.entries[-1] == Simple("function", "!A", True)

    group.add(Complex("capacitance", ["1", "2"]))
    assert group.remove("capacitance") == 3
    assert group.remove("capacitance") == 0

    group.set_complex("fanout_length", [1, 2.5])
    group.set_complex("fanout_length", [5, 38.56])
    assert group.complex("fanout_length") == [[5, 38.56]]

    timing = group.add(Group("timing"))
    assert group.groups("timing") == [timing] and group.group("timing") is timing
    assert group.groups() == [timing] and group.group("pin") is None
    twin = group.copy()
    twin.group("timing").set("related_pin", "A")
    assert timing.get("related_pin") is None
    with pytest.raises(LibertyError):
        group.add("direction : input;")


def test_values_set_in_memory():
    group = Group("library", ["x"])
    group.set("nom_voltage", 1.2)
    group.set("small", 1.23456789e-12)
    group.set("count", 8)
    group.set("flag", True)
    group.set("note", "two words")
    text = write_text(group)
    assert "nom_voltage : 1.2;\n" in text
    assert "small : 1.23457e-12;\n" in text
    assert "count : 8;\n" in text
    assert "flag : true;\n" in text
    assert 'note : "two words";\n' in text
    assert first_difference(group, roundtrip(group)) is None


def test_unwritable_values():
    for value in (math.nan, math.inf, 'say "hi"', None):
        group = Group("library", ["x"], [Simple("bad", value)])
        with pytest.raises(LibertyError):
            write_text(group)


def test_write_file_is_atomic(tmp_path):
    good = parse_text(one_cell())
    path = tmp_path / "out.lib"
    write_file(good, path)
    assert first_difference(good, parse_file(path)) is None

    bad = good.copy()
    bad.group("cell").set("area", math.nan)
    with pytest.raises(LibertyError):
        write_file(bad, tmp_path / "never.lib")
    with pytest.raises(LibertyError):
        write_file(bad, path)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out.lib"]
    assert first_difference(good, parse_file(path)) is None

    with pytest.raises(LibertyError):
        write_file(good, tmp_path / "absent" / "out.lib")


def test_transposed_index_is_caught(monkeypatch):
    table = make_table("cell_rise", "t", [0.1, 0.2], [1, 2, 3], [[1, 2, 3], [4, 5, 6]])
    cell = Group("library", ["x"], [Group("cell", ["a"], [table])])
    original = writer.index_lines

    def transposed(group, indent):
        lines = original(group, indent)
        return [lines[1].replace("index_2", "index_1"), lines[0].replace("index_1", "index_2")]

    monkeypatch.setattr(writer, "index_lines", transposed)
    text = write_text(cell)
    with pytest.raises(LibertyError, match="values has 2 rows"):
        parse_text(text)
    difference = first_difference(cell, parse_text(text, check_tables=False))
    assert difference.startswith("library(x)/cell(a)/cell_rise/index_1")


# Kit files, read in place

def kit_file(name):
    folder = kit_folder()
    found = sorted(p.name for p in folder.glob("*.lib")) if folder.is_dir() else []
    assert found == KIT_FILES, f"the kit Liberty files are missing under {folder}"
    return folder / name


@pytest.mark.parametrize("name", KIT_FILES)
def test_kit_file_parses(name):
    path = kit_file(name)
    top = parse_file(path)
    raw = path.read_text()
    assert top.kind == "library" and top.name == path.stem
    assert len(top.groups("cell")) == len(re.findall(r"^  cell \(", raw, re.M)) > 0
    assert top.group("lu_table_template", "TIMING_DELAY_7x7ds1") is not None


def test_kit_file_write_then_parse():
    path = kit_file("sg13g2_stdcell_typ_1p20V_25C.lib")
    top = parse_file(path)
    again = roundtrip(top)
    assert first_difference(top, again) is None

    inverter = again.group("cell", "sg13g2_inv_1")
    timing = inverter.group("pin", "Y").group("timing")
    rows = table_values(timing.group("cell_rise"))
    assert len(rows) == 7 and all(len(row) == 7 for row in rows)


# Merge

def test_merge_joins_cells_and_templates():
    first = library("sg13g2_inv_1")
    extra = "  lu_table_template (delay_2x3) {"
    second = library("sg13g2_buf_1", **{extra: (
        "  lu_table_template (mpw_2) {\n    variable_1 : constrained_pin_transition;\n"
        '    index_1 ("0.1, 0.2");\n  }\n' + extra)})
    merged = merge([first, second], "merged_typ")

    assert merged.kind == "library" and merged.args == ["merged_typ"]
    assert [c.name for c in merged.groups("cell")] == ["sg13g2_inv_1", "sg13g2_buf_1"]
    assert [t.name for t in merged.groups("lu_table_template")] == ["delay_2x3", "mpw_2"]
    assert merged.get("time_unit") == "1ns"
    kinds = [e.kind for e in merged.entries if isinstance(e, Group)]
    assert kinds.index("lu_table_template") < kinds.index("cell")
    assert first_difference(merged, roundtrip(merged)) is None

    merged.group("cell").set("area", 1)
    assert first.group("cell").get("area") == "5.4432"


def test_merge_accepts_equal_numbers_written_differently():
    first = library("sg13g2_inv_1")
    second = library("sg13g2_buf_1", **{"nom_voltage : 1.2;": "nom_voltage : 1.20;",
                                          "input_threshold_pct_rise : 50;": "input_threshold_pct_rise : 50.0;"})
    assert len(merge([first, second], "x").groups("cell")) == 2


HEADER_CHANGES = {
    "time_unit": {'time_unit : "1ns";': 'time_unit : "1ps";'},
    "capacitive_load_unit": {"capacitive_load_unit (1,pf);": "capacitive_load_unit (1,ff);"},
    "slew_lower_threshold_pct_rise": {"slew_lower_threshold_pct_rise : 20;": "slew_lower_threshold_pct_rise : 10;"},
    "slew_derate_from_library": {"slew_derate_from_library : 1;": "slew_derate_from_library : 0.5;"},
    "operating_conditions (typ_1p20V_25C) temperature": {"    temperature : 25;": "    temperature : 26;"},
    "nom_voltage": {"nom_voltage : 1.2;": "nom_voltage : 1.21;"},
    "voltage_map": {"voltage_map (VDD, 1.2);": "voltage_map (VDD, 1.5);"},
    "lu_table_template (delay_2x3) index_2": {'index_2 ("0.001, 0.05, 0.3");\n  }':
                                              'index_2 ("0.001, 0.05, 0.31");\n  }'},
    "lu_table_template (delay_2x3) variable_1": {"variable_1 : input_net_transition;":
                                                 "variable_1 : constrained_pin_transition;"},
}


@pytest.mark.parametrize("attribute", sorted(HEADER_CHANGES))
@pytest.mark.parametrize("order", ["kit first", "changed first"])
def test_merge_refuses_header_difference(attribute, order):
    plain = library("sg13g2_inv_1", "plain.lib")
    changed = library("sg13g2_buf_1", "changed.lib", **HEADER_CHANGES[attribute])
    pair = [plain, changed] if order == "kit first" else [changed, plain]
    with pytest.raises(MergeError) as raised:
        merge(pair, "x")
    message = str(raised.value)
    assert "plain.lib" in message and "changed.lib" in message
    assert attribute in message


def test_merge_refuses_missing_header_attribute():
    plain = library("sg13g2_inv_1", "plain.lib")
    changed = library("sg13g2_buf_1", "changed.lib", **{'  current_unit : "1uA";\n': ""})
    for pair in ([plain, changed], [changed, plain]):
        with pytest.raises(MergeError, match="current_unit differs"):
            merge(pair, "x")


def test_merge_refuses_duplicated_cell():
    with pytest.raises(MergeError) as raised:
        merge([library("sg13g2_inv_1", "a.lib"), library("sg13g2_inv_1", "b.lib")], "x")
    assert "a.lib" in str(raised.value) and "b.lib" in str(raised.value)
    assert "sg13g2_inv_1" in str(raised.value)


def test_merge_files(tmp_path):
    paths = []
    for cell in ("sg13g2_inv_1", "sg13g2_buf_1"):
        paths.append(tmp_path / f"{cell}.lib")
        paths[-1].write_text(one_cell(cell))
    out = tmp_path / "merged.lib"
    merged = merge_files(paths, out, "erta_typ")
    assert first_difference(merged, parse_file(out)) is None
    assert parse_file(out).name == "erta_typ"

    bad = tmp_path / "sg13g2_nand2_1.lib"
    bad.write_text(one_cell("sg13g2_nand2_1", **{'time_unit : "1ns";': 'time_unit : "1ps";'}))
    refused = tmp_path / "refused.lib"
    with pytest.raises(MergeError, match="time_unit"):
        merge_files(paths + [bad], refused, "erta_typ")
    with pytest.raises(MergeError, match="sg13g2_inv_1"):
        merge_files([paths[0], paths[0]], refused, "erta_typ")
    assert not refused.exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(
        ["merged.lib", "sg13g2_inv_1.lib", "sg13g2_buf_1.lib", "sg13g2_nand2_1.lib"])


# Deep comparison

def test_first_difference_names_a_table_entry():
    a = library("sg13g2_inv_1", **{"library (one_cell)": "library (x)"})
    b = library("sg13g2_inv_1", **{"library (one_cell)": "library (x)",
                                   '"0.095, 0.231, 0.822"': '"0.095, 0.231, 0.823"'})
    path = "library(x)/cell(sg13g2_inv_1)/pin(Y)/timing[0]/cell_rise/values[1][2]"
    assert first_difference(a, b) == f"{path}: 0.822 != 0.823"
    assert first_difference(b, a) == f"{path}: 0.823 != 0.822"


def test_first_difference_numbers_as_numbers():
    a = library()
    b = library(**{'"0.021, 0.142, 0.731"': '"0.0210, 1.42e-1, 0.73100"', "area : 5.4432;": "area : 5.44320;"})
    assert first_difference(a, b) is None
    b.group("cell").set("area", 5.4432)
    assert first_difference(a, b) is None


def test_first_difference_names_swapped_attributes():
    a = library()
    b = library(**{"      direction : input;\n      capacitance : 0.003;":
                   "      capacitance : 0.003;\n      direction : input;"})
    found = first_difference(a, b)
    assert found.startswith("library(one_cell)/cell(sg13g2_inv_1)/pin(A): order differs")
    assert "direction" in found and "capacitance" in found


def test_first_difference_names_missing_group():
    a = library()
    b = a.copy()
    pin = b.group("cell").group("pin", "Y")
    pin.entries.remove(pin.group("timing"))
    path = "library(one_cell)/cell(sg13g2_inv_1)/pin(Y)/timing[0]"
    assert first_difference(a, b) == f"{path}: group missing in b"
    assert first_difference(b, a) == f"{path}: group missing in a"


def test_first_difference_names_missing_attribute_and_values():
    a = library()
    b = a.copy()
    b.group("cell").remove("area")
    assert first_difference(a, b) == "library(one_cell)/cell(sg13g2_inv_1)/area: attribute missing in b"

    c = a.copy()
    c.group("cell").group("pin", "Y").set("function", "A", quoted=True)
    assert first_difference(a, c) == 'library(one_cell)/cell(sg13g2_inv_1)/pin(Y)/function: "!A" != "A"'

    d = a.copy()
    d.set_complex("capacitive_load_unit", ["1", "ff"])
    assert first_difference(a, d) == 'library(one_cell)/capacitive_load_unit[1]: "pf" != "ff"'

    e = a.copy()
    e.group("cell").args = ["other"]
    assert first_difference(a, e) == "library(one_cell)/cell(sg13g2_inv_1): group missing in b"
