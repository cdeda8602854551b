import argparse
import subprocess
import sys
from pathlib import Path

import pytest

from erta.cli import build_parser, main
from erta.liberty import Group, first_difference, parse_file, parse_text, writer
from erta.liberty.edit import edit, find, parse_path
from erta.liberty.subset import Refused, subset

CASES = Path(__file__).parent / "cases" / "toolkit"
THREE = CASES / "three_cells.lib"


def run(capsys, *arguments):
    code = main([str(a) for a in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def refused(capsys, output, *arguments):
    """Runs a command that must be refused, and returns its message."""
    code, out, err = run(capsys, *arguments)
    assert code == 2, (out, err)
    assert err.startswith("erta: ") and err.count("\n") == 1, err
    assert not Path(output).exists()
    return err


def without_cells(library):
    return Group(library.kind, library.args,
                 [e for e in library.entries if not (isinstance(e, Group) and e.kind == "cell")])


# Subset

def test_subset_keeps_named_cells_and_header(capsys, tmp_path):
    out = tmp_path / "two.lib"
    code, text, _ = run(capsys, "subset", THREE, "--cells", "sg13g2_buf_1", "sg13g2_inv_1", "-o", out)
    assert code == 0
    assert str(out) in text and "2 cells" in text

    original, result = parse_file(THREE), parse_file(out)
    assert [c.name for c in result.groups("cell")] == ["sg13g2_inv_1", "sg13g2_buf_1"]
    assert first_difference(without_cells(original), without_cells(result)) is None
    for cell in result.groups("cell"):
        assert first_difference(original.group("cell", cell.name), cell) is None
    assert result.group("lu_table_template", "delay_2x3") is not None


def test_subset_names_a_cell_once_even_if_given_twice(tmp_path):
    result = subset(parse_file(THREE), ["sg13g2_inv_1", "sg13g2_inv_1"])
    assert [c.name for c in result.groups("cell")] == ["sg13g2_inv_1"]


def test_subset_of_a_missing_cell_is_refused(capsys, tmp_path):
    out = tmp_path / "none.lib"
    err = refused(capsys, out, "subset", THREE, "--cells", "sg13g2_inv_1", "sg13g2_nand9_1", "-o", out)
    assert "sg13g2_nand9_1" in err and "sg13g2_inv_1" not in err.split("no cell")[1]


def test_subset_names_every_missing_cell(capsys, tmp_path):
    out = tmp_path / "none.lib"
    err = refused(capsys, out, "subset", THREE, "--cells", "nokit_a", "nokit_b", "-o", out)
    assert "nokit_a" in err and "nokit_b" in err


def test_subset_keeps_an_older_output_when_refused(capsys, tmp_path):
    out = tmp_path / "old.lib"
    out.write_text("older\n")
    code, _, _ = run(capsys, "subset", THREE, "--cells", "nokit_a", "-o", out)
    assert code == 2
    assert out.read_text() == "older\n"


def test_subset_of_nothing_is_refused():
    with pytest.raises(Refused):
        subset(parse_file(THREE), [])


POWER = CASES / "power_cells.lib"


def kinds_below(group):
    return {entry.kind for entry in group.groups()} | set().union(*(kinds_below(entry) for entry in group.groups()))


def test_subset_drops_power_groups_and_the_templates_only_they_named(capsys, tmp_path):
    out = tmp_path / "timing.lib"
    code, _, _ = run(capsys, "subset", POWER, "--cells", "sg13g2_buf_1", "sg13g2_inv_1", "--drop", "internal_power",
                     "leakage_power", "-o", out)
    assert code == 0
    original, result = parse_file(POWER), parse_file(out)
    assert not {"internal_power", "leakage_power", "rise_power", "fall_power"} & kinds_below(result)
    # shared_2x2 is named by a dropped group and by a kept table, so it stays
    assert [(group.kind, group.name) for group in result.groups() if group.kind.endswith("_template")] == [
        ("lu_table_template", "delay_2x3"), ("lu_table_template", "shared_2x2")]
    for cell in result.groups("cell"):
        before = original.group("cell", cell.name)
        assert cell.get("cell_leakage_power") == before.get("cell_leakage_power")
        for pin in cell.groups("pin"):
            timing, kept = before.group("pin", pin.name).groups("timing"), pin.groups("timing")
            assert len(kept) == len(timing) and all(first_difference(a, b) is None for a, b in zip(timing, kept))


def test_subset_drops_a_template_that_the_kept_cells_no_longer_name():
    result = subset(parse_file(POWER), ["sg13g2_inv_1"], ["internal_power", "rise_transition"])
    assert [group.name for group in result.groups() if group.kind.endswith("_template")] == ["delay_2x3"]


@pytest.mark.parametrize("cells, drop, says", [
    (["sg13g2_inv_1"], ["internal_powr"], "no internal_powr group in sg13g2_inv_1"),
    (["sg13g2_buf_1"], ["internal_power", "leakage_power"], "no leakage_power group in sg13g2_buf_1"),
    (["sg13g2_inv_1"], ["cell"], "--drop removes groups inside the cells"),
])
def test_subset_drop_of_a_group_not_there_is_refused(capsys, tmp_path, cells, drop, says):
    out = tmp_path / "none.lib"
    err = refused(capsys, out, "subset", POWER, "--cells", *cells, "--drop", *drop, "-o", out)
    assert says in err


def test_subset_needs_a_library_on_top(capsys, tmp_path):
    out = tmp_path / "cell.lib"
    err = refused(capsys, out, "subset", CASES / "cell_on_top.lib", "--cells", "sg13g2_inv_1", "-o", out)
    assert "not library" in err


# Edit

def test_edit_sets_and_removes(capsys, tmp_path):
    out = tmp_path / "edited.lib"
    code, _, _ = run(capsys, "edit", THREE, "-o", out,
                     "--set", "cell(sg13g2_inv_1)/pin(A)/capacitance=0.004",
                     "--set", "library/nom_voltage=1.25",
                     "--remove", "library/default_max_transition")
    assert code == 0

    original, result = parse_file(THREE), parse_file(out)
    assert result.group("cell", "sg13g2_inv_1").group("pin", "A").get("capacitance") == "0.004"
    assert result.get("nom_voltage") == "1.25"
    assert result.get("default_max_transition") is None
    assert original.get("default_max_transition") == "2.5"

    # Nothing else moved
    original.group("cell", "sg13g2_inv_1").group("pin", "A").set("capacitance", "0.004")
    original.set("nom_voltage", "1.25")
    original.entries = [e for e in original.entries if getattr(e, "name", None) != "default_max_transition"]
    assert first_difference(original, result) is None


def test_edit_keeps_quoting(tmp_path):
    library = edit(parse_file(THREE), sets=[("cell(sg13g2_inv_1)/cell_footprint", "inverter"),
                                            ("cell(sg13g2_inv_1)/pin(A)/direction", "inout")])
    text = writer.write_text(library)
    assert 'cell_footprint : "inverter";' in text
    assert "direction : inout;" in text


def test_edit_takes_a_quoted_value_as_a_string(tmp_path):
    library = edit(parse_file(THREE), sets=[("cell(sg13g2_buf_1)/pin(A)/direction", '"input"')])
    assert 'direction : "input";' in writer.write_text(library)


def test_edit_picks_a_group_by_index(tmp_path):
    library = edit(parse_file(THREE), sets=[("cell(sg13g2_nand2_1)/pin(Y)/timing[1]/timing_sense",
                                             "positive_unate")])
    timings = library.group("cell", "sg13g2_nand2_1").group("pin", "Y").groups("timing")
    assert [t.get("timing_sense") for t in timings] == ["negative_unate", "positive_unate"]


def test_edit_leaves_its_input_alone():
    library = parse_file(THREE)
    edit(library, removes=["library/nom_voltage"], rename="other")
    assert library.get("nom_voltage") == "1.2" and library.name == "three_cells"


def test_rename(capsys, tmp_path):
    out = tmp_path / "renamed.lib"
    code, _, _ = run(capsys, "edit", THREE, "-o", out, "--rename", "erta_subset")
    assert code == 0
    original, result = parse_file(THREE), parse_file(out)
    assert result.name == "erta_subset"
    assert first_difference(original, result) == \
        "library(three_cells): arguments (three_cells) != (erta_subset)"
    original.args = ["erta_subset"]
    assert first_difference(original, result) is None


@pytest.mark.parametrize("path, message", [
    ("cell(sg13g2_nand9_1)/area", "no cell(sg13g2_nand9_1) in library(three_cells)"),
    ("cell(sg13g2_inv_1)/pin(B)/capacitance", "no pin(B) in cell(sg13g2_inv_1)"),
    ("cell(sg13g2_inv_1)/pin(A)/capacitence", "no attribute capacitence in pin(A)"),
    ("library/default_max_capacitance", "no attribute default_max_capacitance"),
    ("library(nokit)/nom_voltage", "the library is library(three_cells)"),
    ("pin(A)/capacitance", "no pin(A) in library(three_cells)"),
    # One past the last of two timing groups
    ("cell(sg13g2_nand2_1)/pin(Y)/timing[2]/timing_sense", "timing[2] is past the end"),
    ("cell(sg13g2_nand2_1)/pin(Y)/timing/timing_sense", "timing fits 2 groups"),
    ("cell(sg13g2_inv_1)/pin(Y)/timing/cell_rise", "cell_rise is a group"),
    ("library/capacitive_load_unit", "capacitive_load_unit is a complex attribute"),
    ("library/voltage_map", "voltage_map is a complex attribute"),
    ("cell(sg13g2_inv_1/area", "unbalanced"),
    ("cell(sg13g2_inv_1)/pin(A)", "the last step must be the name of a simple attribute"),
])
def test_edit_of_a_path_that_is_not_there_is_refused(capsys, tmp_path, path, message):
    out = tmp_path / "edited.lib"
    for option in (["--set", f"{path}=1"], ["--remove", path]):
        err = refused(capsys, out, "edit", THREE, "-o", out, *option)
        assert path in err and message in err


def test_edit_refuses_the_whole_edit_for_one_bad_path(capsys, tmp_path):
    out = tmp_path / "edited.lib"
    refused(capsys, out, "edit", THREE, "-o", out, "--set", "library/nom_voltage=1.3",
            "--remove", "library/nokit", "--rename", "other")


def test_edit_of_the_last_timing_group_by_index_works():
    group, entry = find(parse_file(THREE), "cell(sg13g2_nand2_1)/pin(Y)/timing[1]/related_pin")
    assert entry.value == "B" and group.kind == "timing"


def test_edit_of_one_attribute_twice_is_refused(capsys, tmp_path):
    out = tmp_path / "edited.lib"
    err = refused(capsys, out, "edit", THREE, "-o", out, "--set", "library/nom_voltage=1.3",
                  "--remove", "library(three_cells)/nom_voltage")
    assert "same attribute" in err


@pytest.mark.parametrize("option, message", [
    (["--set", "cell(sg13g2_inv_1)/area=large"], "5.4432 is a number, 'large' is not"),
    (["--set", "cell(sg13g2_inv_1)/area"], "--set needs PATH=VALUE"),
    (["--set", 'cell(sg13g2_inv_1)/cell_footprint=in"v'], "cannot write"),
    (["--rename", ""], "--rename needs a name"),
    ([], "nothing to edit"),
])
def test_edit_refuses_bad_values(capsys, tmp_path, option, message):
    out = tmp_path / "edited.lib"
    err = refused(capsys, out, "edit", THREE, "-o", out, *option)
    assert message in err


def test_edit_value_may_hold_an_equals_sign(tmp_path):
    library = edit(parse_file(THREE), sets=[("cell(sg13g2_inv_1)/pin(Y)/function", "A==0")])
    assert library.group("cell", "sg13g2_inv_1").group("pin", "Y").get("function") == "A==0"


def test_path_steps():
    steps = parse_path('library/wire_load("0_1k")/statetable("A B", int_node)[3]/table')
    assert [(s.kind, s.args, s.index) for s in steps] == [
        ("library", None, None), ("wire_load", ["0_1k"], None),
        ("statetable", ["A B", "int_node"], 3), ("table", None, None)]
    assert parse_path("cell(x)/pin(A[0])/timing()/x")[1].args == ["A[0]"]
    assert parse_path("cell(x)/pin(A[0])/timing()/x")[2].args == []


# Garbled input, the same for every command

def garbled_files(folder):
    binary = folder / "binary.lib"
    binary.write_bytes(b"\x1f\x8b\x08\x00library (x) {\x00\x01\x02}")
    latin = folder / "latin.lib"
    latin.write_bytes(b"library (x) {\n  comment : \"\xe9\xff\";\n}\n")
    empty = folder / "empty.lib"
    empty.write_text("")
    return {
        "unclosed": (CASES / "unclosed.lib", "unclosed group library (unclosed)"),
        "binary": (binary, "binary content"),
        "latin": (latin, "not UTF-8"),
        "empty": (empty, "empty file"),
        "missing": (folder / "nokit.lib", "cannot read"),
    }


@pytest.mark.parametrize("kind", ["unclosed", "binary", "latin", "empty", "missing"])
@pytest.mark.parametrize("command", ["subset", "edit", "roundtrip"])
def test_garbled_input_is_refused(capsys, tmp_path, kind, command):
    path, message = garbled_files(tmp_path)[kind]
    out = tmp_path / "out.lib"
    options = {
        "subset": ["--cells", "sg13g2_inv_1", "-o", out],
        "edit": ["--rename", "other", "-o", out],
        "roundtrip": [],
    }[command]
    err = refused(capsys, out, command, path, *options)
    assert message in err and str(path) in err


def test_unwritable_output_is_refused(capsys, tmp_path):
    out = tmp_path / "nokit" / "out.lib"
    err = refused(capsys, out, "subset", THREE, "--cells", "sg13g2_inv_1", "-o", out)
    assert "cannot write" in err
    assert list(tmp_path.iterdir()) == []


def test_exit_code_of_the_installed_command(tmp_path):
    out = tmp_path / "none.lib"
    done = subprocess.run([sys.executable, "-m", "erta.cli", "subset", str(THREE),
                           "--cells", "nokit_a", "-o", str(out)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stderr.startswith("erta: ") and "nokit_a" in done.stderr
    assert not out.exists()


# Roundtrip

def test_roundtrip_of_a_good_file(capsys):
    code, out, err = run(capsys, "roundtrip", THREE)
    assert code == 0 and err == ""
    assert out == f"erta: {THREE}: round trip equal, 19 groups, 64 attributes\n"


def _changed_on_write(monkeypatch, old, new):
    """Makes the writer put new where the model holds old."""
    format_value = writer.format_value

    def changed(value, quoted=False):
        if isinstance(value, str) and old in value:
            value = value.replace(old, new)
        return format_value(value, quoted)

    monkeypatch.setattr(writer, "format_value", changed)


@pytest.mark.parametrize("old, new, where", [
    ("0.0032", "0.0033", "cell(sg13g2_nand2_1)/pin(B)/capacitance: 0.0032 != 0.0033"),
    ("0.151", "0.152", "cell(sg13g2_nand2_1)/pin(Y)/timing[0]/cell_rise/values[0][1]: 0.151 != 0.152"),
    ("!(A&B)", "!(A|B)", 'pin(Y)/function: "!(A&B)" != "!(A|B)"'),
])
def test_roundtrip_catches_a_changed_write(capsys, monkeypatch, old, new, where):
    _changed_on_write(monkeypatch, old, new)
    code, out, err = run(capsys, "roundtrip", THREE)
    assert code == 1 and out == ""
    assert err.startswith(f"erta: {THREE}: written text reads back differently: ")
    assert where in err


def test_roundtrip_counts_what_it_read(capsys, tmp_path):
    path = tmp_path / "small.lib"
    path.write_text("library (x) {\n  a : 1;\n  b (1, 2);\n  cell (y) {\n    c : 2;\n  }\n}\n")
    code, out, _ = run(capsys, "roundtrip", path)
    assert code == 0
    assert out.endswith(": round trip equal, 2 groups, 3 attributes\n")
    assert parse_text(path.read_text()).name == "x"


# Command line

def test_every_option_of_every_command_is_explained():
    parser = build_parser()
    commands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    assert set(commands.choices) == {"characterise", "age", "groups", "merge", "derate", "fit", "scale", "sample",
                                     "subset", "edit", "roundtrip"}
    for name, command in commands.choices.items():
        assert command.description, name
        for action in command._actions:
            if not isinstance(action, argparse._HelpAction):
                assert action.help and len(action.help.split()) >= 3, (name, action.dest)


def test_merged_library_names_the_folder_it_was_merged_from(capsys, tmp_path):
    corner = "slow_1p08V_125C"
    folder = tmp_path / "my build" / "cells" / corner
    folder.mkdir(parents=True)
    built = Path(__file__).resolve().parent.parent / "build" / "cells" / corner / "sg13g2_inv_1.lib"
    (folder / "sg13g2_inv_1.lib").write_text(built.read_text())
    code, out, err = run(capsys, "merge", "--corner", corner, "--cells", "sg13g2_inv_1", "--build", tmp_path / "my build")
    assert code == 0, err
    comment = str(parse_file(tmp_path / "my build" / "lib" / f"erta_{corner}.lib").get("comment"))
    assert f"Merged from {folder}/" in comment
    assert "build/cells" not in comment.replace(str(folder), "")
