"""Readers of our Liberty on tables with their own grids and on groups that side states share under an OR'ed when."""

import json
import shutil
from pathlib import Path

import pytest

from erta.checks import CheckError, end_loads, energy, opensta, power, quiet, release, tristate, value_at
from erta.liberty import LibertyError, MergeError, first_difference, merge, parse_file, parse_text, write_text
from erta.liberty.model import Group, table_axes, table_grid, table_template, table_values
from erta.liberty.subset import subset
from erta.liberty.when import group_for
from erta.reports.histograms import ReportError, collect

CASES = Path(__file__).parent / "cases"
SHARED = CASES / "liberty" / "shared_groups.lib"
CORNER = "slow_1p08V_125C"
OR_WHEN = "(!A1&A2) | (A1&!A2)"
NS, FF, FJ = 1e-9, 1e-15, 1e-15
VDD = 1.08


def changed(tmp_path, *replacements):
    """The shared case with each (old, new) replaced once, written to tmp_path."""
    text = SHARED.read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "shared_groups.lib"
    path.write_text(text)
    return path


def bilinear_by_hand(x0, x1, y0, y1, corners, x, y):
    """corners = (f(x0, y0), f(x0, y1), f(x1, y0), f(x1, y1)), written out apart from the code under test."""
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    f00, f01, f10, f11 = corners
    return (1 - u) * (1 - v) * f00 + (1 - u) * v * f01 + u * (1 - v) * f10 + u * v * f11


# Tables on their own axes, or their template's

def test_table_takes_its_own_axes_before_its_template():
    library = parse_file(SHARED)
    output = library.group("cell", "sg13g2_o21ai_1").group("pin", "Y")
    shared = next(group for group in output.groups("timing") if group.get("when") == OR_WHEN).group("cell_rise")
    assert table_axes(shared, table_template(library, shared)) == ([0.02, 0.5], [1, 5, 100])

    # A1's cell_fall has no index and reads both from erta_sg13g2_o21ai_1_delay_2x3
    fall = output.group("timing").group("cell_fall")
    template = table_template(library, fall)
    assert template.name == "erta_sg13g2_o21ai_1_delay_2x3"
    assert table_grid(fall, template) == ([0.02, 0.5], [1, 10, 100], [[0.018, 0.045, 0.3], [0.07, 0.11, 0.39]])


def test_table_takes_index_2_alone_from_its_template():
    library = parse_file(SHARED)
    fall = library.group("cell", "sg13g2_o21ai_1").group("pin", "Y").group("timing").group("cell_fall")
    fall.add(parse_text('library (x) { index_1 ("0.03, 0.4"); }').entries[0])
    assert table_axes(fall, table_template(library, fall)) == ([0.03, 0.4], [1, 10, 100])


def test_table_without_index_or_template_fails():
    library = parse_file(SHARED)
    fall = library.group("cell", "sg13g2_o21ai_1").group("pin", "Y").group("timing").group("cell_fall")
    with pytest.raises(LibertyError, match="has no index_1"):
        table_axes(fall)
    empty = Group("lu_table_template", ["erta_sg13g2_o21ai_1_delay_2x3"])
    with pytest.raises(LibertyError, match="has no index_1 or in its template"):
        table_axes(fall, empty)


def test_table_that_does_not_fit_its_template_fails():
    library = parse_file(SHARED)
    fall = library.group("cell", "sg13g2_o21ai_1").group("pin", "Y").group("timing").group("cell_fall")
    fall.set_complex("values", ["0.018, 0.045", "0.070, 0.110"])
    with pytest.raises(LibertyError, match="values row 0 has 2 entries, index_1 x index_2 is 2 x 3"):
        table_values(fall, table_template(library, fall))


def test_parser_reads_a_table_with_index_1_alone():
    text = ('library (x) { cell (y) { cell_rise (t) { index_1 ("0.1, 0.2"); values ("1, 2, 3", "4, 5, 6"); } } }')
    assert len(table_values(parse_text(text).group("cell").group("cell_rise"))) == 2
    with pytest.raises(LibertyError, match="values has 3 rows, index_1 has 2 entries"):
        parse_text(text.replace('"4, 5, 6")', '"4, 5, 6", "7, 8, 9")'))


# A when as a Boolean function

def test_state_finds_the_group_whose_when_holds():
    output = parse_file(SHARED).group("cell", "sg13g2_o21ai_1").group("pin", "Y")
    groups = [group for group in output.groups("timing") if group.get("related_pin") == "B1"]
    assert group_for(groups, {"A1": 0, "A2": 1}).get("when") == OR_WHEN
    assert group_for(groups, {"A1": 1, "A2": 0}).get("when") == OR_WHEN
    assert group_for(groups, {"A1": 1, "A2": 1}).get("when") == "A1&A2"
    assert group_for(groups, {"A1": 0, "A2": 0}) is None


@pytest.mark.parametrize("when", ["(!A1&A2) | (A1&!", "A1 &| A2", "", "A1 == 1"])
def test_garbled_when_fails(when):
    output = parse_file(SHARED).group("cell", "sg13g2_o21ai_1").group("pin", "Y")
    groups = [group for group in output.groups("timing") if group.get("related_pin") == "B1"]
    groups[0].set("when", when, True)
    with pytest.raises(LibertyError, match="when"):
        group_for(groups, {"A1": 1, "A2": 1})


@pytest.mark.parametrize("order", [1, -1])
def test_two_whens_that_hold_fail(order):
    output = parse_file(SHARED).group("cell", "sg13g2_o21ai_1").group("pin", "Y")
    groups = [group for group in output.groups("timing") if group.get("when") is not None]
    groups[1].set("when", "A1", True)
    with pytest.raises(LibertyError, match="both hold at A1&!A2"):
        group_for(groups[::order], {"A1": 1, "A2": 0})


def test_when_naming_a_pin_without_a_level_fails():
    output = parse_file(SHARED).group("cell", "sg13g2_o21ai_1").group("pin", "Y")
    groups = [group for group in output.groups("timing") if group.get("when") is not None]
    with pytest.raises(LibertyError, match="no level given for pin A2"):
        group_for(groups, {"A1": 1})


# Reading a table between its points

def test_value_off_the_grid_in_both_axes_in_the_last_interval():
    # Corners 1.0, 1.4, 1.3 and 1.9 all differ, and (0.02, 10) lies in the last interval of both axes.
    slews, loads = [0.01, 0.03], [1, 4, 20]
    rows = [[0.9, 1.0, 1.4], [1.1, 1.3, 1.9]]
    expected = bilinear_by_hand(0.01, 0.03, 4, 20, (1.0, 1.4, 1.3, 1.9), 0.02, 10)
    assert expected == pytest.approx(1.3375)
    assert value_at(slews, loads, rows, 0.02, 10, "case") == pytest.approx(expected)
    assert value_at(slews, loads, rows, 0.03, 20, "case") == pytest.approx(1.9)


@pytest.mark.parametrize("x, y", [(0.005, 10), (0.031, 10), (0.02, 0.5), (0.02, 21)])
def test_value_outside_the_grid_fails(x, y):
    with pytest.raises(CheckError, match="lies outside"):
        value_at([0.01, 0.03], [1, 4, 20], [[0.9, 1.0, 1.4], [1.1, 1.3, 1.9]], x, y, "case")


def test_value_on_an_axis_of_one_point_fails():
    with pytest.raises(CheckError, match="index_1 has 1 value"):
        value_at([0.01], [1, 4], [[0.9, 1.0]], 0.01, 2, "case")


# Loads of the cell

def test_end_loads_of_tables_on_their_own_grids():
    library = parse_file(SHARED)
    assert end_loads(library, library.group("cell", "sg13g2_o21ai_1")) == (1, 100)


@pytest.mark.parametrize("axis", ['index_2 ("1, 40, 60, 90")', 'index_2 ("1, 40, 60, 110")'])
def test_end_loads_that_disagree_fail(tmp_path, axis):
    library = parse_file(changed(tmp_path, ('index_2 ("1, 40, 60, 100")', axis)))
    with pytest.raises(CheckError, match="load axes end in different places"):
        end_loads(library, library.group("cell", "sg13g2_o21ai_1"))


# Energy slopes

def test_energy_slopes_on_own_grids_and_from_the_template():
    result = energy.measure([SHARED])
    slopes = {(slope.related, slope.when, slope.kind): slope for slope in result.slopes}
    assert len(slopes) == 8 and result.misses == []

    # A1's tables have no index and take the template's loads, 1 to 100 fF
    assert slopes[("A1", "", "rise_power")].value == pytest.approx((2.6 - 1.4) / 99 / VDD ** 2)
    assert slopes[("B1", OR_WHEN, "rise_power")].value == pytest.approx((3.4 - 1.6) / 99 / VDD ** 2)
    assert slopes[("B1", "A1&A2", "rise_power")].value == pytest.approx((1.9 - 1.1) / 19 / VDD ** 2)
    assert (slopes[("B1", "A1&A2", "rise_power")].low, slopes[("B1", "A1&A2", "rise_power")].high) == (1, 20)


def test_energy_garbled_when_fails(tmp_path):
    with pytest.raises(CheckError, match="when"):
        energy.measure([changed(tmp_path, (f'when : "{OR_WHEN}"', 'when : "(!A1&A2) |"'))])


# Output energy

def test_output_energy_groups_hold_their_states_on_their_own_grids():
    result, _, _, _ = power.energy_table(SHARED, CORNER, "sg13g2_o21ai_1", "B1", "Y", VDD)
    assert result.members == {OR_WHEN: ["!A1&A2", "A1&!A2"], "A1&A2": ["A1&A2"]}
    assert result.point == (pytest.approx(0.02 * NS), pytest.approx(10 * FF))
    assert result.slews == pytest.approx([0.02 * NS, 0.1 * NS, 0.5 * NS])

    # The group without when on its own grid, rise and fall on other axes
    assert result.table == {"rise": pytest.approx(1.2 * FJ), "fall": pytest.approx(0.6 * FJ)}

    # The shared group: its slew on the grid, the load in its last interval
    shared = result.state_table(OR_WHEN)
    assert shared["rise"] == pytest.approx(bilinear_by_hand(0.02, 0.5, 5, 100, (1.2, 2.3, 1.8, 3.4), 0.02, 10) * FJ)
    assert shared["fall"] == pytest.approx((0.7 + 0.6 * 5 / 95) * FJ)

    # A1&A2 off its grid in both axes, in the last interval of each
    own = result.state_table("A1&A2")
    assert own["rise"] == pytest.approx(1.3375 * FJ)
    assert own["fall"] == pytest.approx(bilinear_by_hand(0.01, 0.03, 4, 20, (0.5, 0.9, 0.8, 1.2), 0.02, 10) * FJ)


def test_output_energy_judges_every_state_of_a_shared_group():
    result, _, _, _ = power.energy_table(SHARED, CORNER, "sg13g2_o21ai_1", "B1", "Y", VDD)
    shared = result.state_table(OR_WHEN)
    figures = {"!A1&A2": shared, "A1&!A2": {edge: value * 1.6 for edge, value in shared.items()}}
    misses = [state for state in result.members[OR_WHEN] if power.judge(shared, figures[state])]
    assert misses == ["A1&!A2"]


@pytest.mark.parametrize("old, new, message", [
    (f'when : "{OR_WHEN}";\n        rise_power', 'when : "(!A1&A2) | (A1&!";\n        rise_power', "when"),
    ('when : "A1&A2";\n        rise_power', 'when : "A1";\n        rise_power', "both hold"),
    ('when : "A1&A2";\n        rise_power', 'when : "!A1&!A2";\n        rise_power', "holds at no side state"),
])
def test_output_energy_group_that_fits_no_state_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        power.energy_table(changed(tmp_path, (old, new)), CORNER, "sg13g2_o21ai_1", "B1", "Y", VDD)


def test_output_energy_point_outside_a_group_grid_fails(tmp_path):
    path = changed(tmp_path, ('index_1 ("0.01, 0.03");\n          index_2 ("1, 4, 20");\n          values ("0.9',
                              'index_1 ("0.01, 0.03");\n          index_2 ("1, 4, 8");\n          values ("0.9'))
    result, _, _, _ = power.energy_table(path, CORNER, "sg13g2_o21ai_1", "B1", "Y", VDD)
    with pytest.raises(CheckError, match="when A1&A2 rise_power: 1e-14 lies outside index_2"):
        result.state_table("A1&A2")


# Input energy in a quiet state

@pytest.mark.parametrize("when, rise", [("A2&!B1", [0.12, 0.15]), ("!A2&!B1", [0.12, 0.15]), ("A2&B1", [0.21, 0.26])])
def test_input_energy_state_finds_its_group(when, rise):
    result, _ = quiet.library_figures(SHARED, CORNER, "sg13g2_o21ai_1", "A1", when, ("net1",), VDD)
    assert result.slews == pytest.approx([0.02 * NS, 0.5 * NS])
    assert result.table["rise"] == pytest.approx([value * FJ for value in rise])
    assert (result.first_load, result.largest_load) == (pytest.approx(1 * FF), pytest.approx(100 * FF))


def test_input_energy_state_of_no_group_fails():
    with pytest.raises(CheckError, match="no internal_power group whose when holds at !A2&B1, and 0 without when"):
        quiet.library_figures(SHARED, CORNER, "sg13g2_o21ai_1", "A1", "!A2&B1", ("net1",), VDD)


def test_input_energy_garbled_when_fails(tmp_path):
    path = changed(tmp_path, ('when : "(!A2&!B1) | (A2&!B1)"', 'when : "(!A2&!B1) | (A2&!B1"'))
    with pytest.raises(CheckError, match="unclosed parenthesis"):
        quiet.library_figures(path, CORNER, "sg13g2_o21ai_1", "A1", "A2&B1", ("net1",), VDD)


# Three-state cells

def test_opensta_reads_each_table_on_its_own_axes():
    library = parse_file(SHARED)
    tri = tristate.three_state_cells(library)[0]
    slew, tables = opensta.data_tables(library, tri, None)
    assert slew == 0.1 and [tables[edge][:2] for edge in ("rise", "fall")] == [
        ([0.02, 0.1, 0.5], [1, 10, 100]), ([0.02, 0.5], [1, 20, 100])]

    # Z's own capacitance is 3.2 fF (rise) and 3.4 fF (fall)
    result = opensta.prepared(library, tri, CORNER, slew, tables, opensta.LOADS)
    assert result.pin_capacitance == {"rise": pytest.approx(3.2 * FF), "fall": pytest.approx(3.4 * FF)}
    light, heavy = opensta.LOADS
    assert (light, heavy) == (pytest.approx(10 * FF), pytest.approx(20 * FF))
    rise_corners = (0.09, 0.31, 0.14, 0.36)
    assert result.table_at_load[(light, "rise")] == pytest.approx(0.09 * NS)
    assert result.table_at_lookup[(light, "rise")] == pytest.approx(
        bilinear_by_hand(0.1, 0.5, 10, 100, rise_corners, 0.1, 13.2) * NS)
    assert result.table_at_load[(heavy, "rise")] == pytest.approx(
        bilinear_by_hand(0.1, 0.5, 10, 100, rise_corners, 0.1, 20) * NS)
    assert result.table_at_lookup[(heavy, "rise")] == pytest.approx(
        bilinear_by_hand(0.1, 0.5, 10, 100, rise_corners, 0.1, 23.2) * NS)

    # Fall: off the grid in both axes, in the first load interval and in the last
    first, last = (0.05, 0.09, 0.10, 0.15), (0.09, 0.25, 0.15, 0.32)
    assert result.table_at_load[(light, "fall")] == pytest.approx(bilinear_by_hand(0.02, 0.5, 1, 20, first, 0.1, 10) * NS)
    assert result.table_at_lookup[(light, "fall")] == pytest.approx(
        bilinear_by_hand(0.02, 0.5, 1, 20, first, 0.1, 13.4) * NS)
    assert result.table_at_load[(heavy, "fall")] == pytest.approx((0.09 + (0.15 - 0.09) / 6) * NS)
    assert result.table_at_lookup[(heavy, "fall")] == pytest.approx(
        bilinear_by_hand(0.02, 0.5, 20, 100, last, 0.1, 23.4) * NS)


@pytest.mark.parametrize("loads", [(0.5 * FF, 20 * FF), (10 * FF, 97 * FF)])
def test_opensta_load_outside_the_index_fails(loads):
    library = parse_file(SHARED)
    tri = tristate.three_state_cells(library)[0]
    slew, tables = opensta.data_tables(library, tri, None)
    with pytest.raises(CheckError, match="lies outside index_2"):
        opensta.prepared(library, tri, CORNER, slew, tables, loads)


def test_disable_check_reads_each_table_on_its_own_axes():
    library = parse_file(SHARED)
    tri = tristate.three_state_cells(library)[0]
    found = release.table_figures(library, tri, CORNER, SHARED)
    # The rise transition's slew nearest 96.6 ps and its lightest load, where fall_transition is read off its grid
    assert (found.slew, found.load) == (pytest.approx(0.1 * NS), pytest.approx(1 * FF))
    assert found.table["rise"] == pytest.approx(0.028 * NS)
    fall = bilinear_by_hand(0.05, 0.3, 0.5, 2, (0.033, 0.035, 0.180, 0.184), 0.1, 1)
    assert found.table["fall"] == pytest.approx(fall * NS) and fall == pytest.approx(0.0632, rel=1e-5)
    # Each delay at the slew and the heaviest load of its own table
    assert found.heaviest == {"rise": pytest.approx(100 * FF), "fall": pytest.approx(3 * FF)}
    assert found.delays["rise"] == pytest.approx(0.064 * NS)
    assert found.delays["fall"] == pytest.approx(bilinear_by_hand(0.05, 0.3, 0.6, 3, (0.036, 0.046, 0.055, 0.070),
                                                                  0.1, 3) * NS)


def test_disable_check_point_outside_fall_transition_fails(tmp_path):
    path = changed(tmp_path, ('index_2 ("0.5, 2, 4")', 'index_2 ("2, 2.6, 4")'))
    library = parse_file(path)
    with pytest.raises(CheckError, match="fall_transition: 1 lies outside index_2"):
        release.table_figures(library, tristate.three_state_cells(library)[0], CORNER, path)


# Histograms against the kit

def histogram_run(tmp_path, rows, library=SHARED):
    folder = tmp_path / "signoff" / "case"
    (folder / "models").mkdir(parents=True)
    header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
    (folder / "models" / f"reference.{CORNER}.csv").write_text(header + "".join(
        f"sg13g2_o21ai_1,{arc},combinational,cell_rise,0 {number},101,100\n" for number, arc in enumerate(rows)))
    shutil.copy(CASES / "reports" / "report.json", folder / "report.json")
    config = tmp_path / "case.toml"
    config.write_text(f'[[corner]]\nname = "{CORNER}"\nlib = ["{library}"]\n')
    return collect(folder, config)[2][0].entries


def test_histogram_rows_find_the_group_whose_when_holds(tmp_path):
    rows = ["B1-Y@!A1&A2", "B1-Y@A1&!A2", "B1-Y@(A1&!A2)|(!A1&A2)", "B1-Y@A1&A2", "B1-Y", "A1-Y@!A2&B1", "A1-Y"]
    entries = histogram_run(tmp_path, rows)
    shared = OR_WHEN.replace(" ", "")
    assert [entry.group for entry in entries] == [shared, shared, shared, "A1&A2", "", "", ""]
    assert {entry.sense for entry in entries} == {"negative_unate"}


@pytest.mark.parametrize("arc, message", [
    ("B1-Y@A1", "split between groups"),
    ("B1-Y@A1&", "unexpected"),
    ("B1-Y@C1", "names C1, no pin of sg13g2_o21ai_1"),
    ("B1-Y@A1&!A1", "holds in no state"),
    ("A2-Y@!A1&B1&C", "names C, no pin"),
    ("A1-Y@A2&!A2", "holds in no state"),
])
def test_histogram_row_that_fits_no_group_fails(tmp_path, arc, message):
    with pytest.raises(ReportError, match=message):
        histogram_run(tmp_path, [arc])


def test_histogram_row_under_two_whens_fails(tmp_path):
    library = changed(tmp_path, ('when : "A1&A2";\n        sdf_cond', 'when : "A1";\n        sdf_cond'))
    with pytest.raises(ReportError, match="all hold in its states"):
        histogram_run(tmp_path, ["B1-Y@A1&!A2"], library)


def test_histogram_garbled_when_in_the_library_fails(tmp_path):
    library = changed(tmp_path, ('when : "A1&A2";\n        sdf_cond', 'when : "A1&(A2";\n        sdf_cond'))
    with pytest.raises(ReportError, match="unclosed parenthesis"):
        histogram_run(tmp_path, ["B1-Y"], library)


# Merge of per-cell libraries

def per_cell(library, cell, other):
    """The cell alone with its own templates, as its per-cell library holds them."""
    found = subset(library, [cell])
    found.entries = [entry for entry in found.entries if not (isinstance(entry, Group) and other in entry.name)]
    found.source = f"{cell}.lib"
    return found


def test_merge_keeps_the_templates_of_every_shape():
    library = parse_file(SHARED)
    first = per_cell(library, "sg13g2_o21ai_1", "ebufn")
    second = per_cell(library, "sg13g2_ebufn_2", "o21ai")
    merged = merge([first, second], "erta_slow_1p08V_125C")
    names = [group.name for group in library.entries if isinstance(group, Group) and group.kind.endswith("_template")]
    assert [group.name for group in merged.entries if isinstance(group, Group) and group.kind.endswith("_template")] == names
    for cell in library.groups("cell"):
        assert first_difference(cell, merged.group("cell", cell.name)) is None
    assert parse_text(write_text(merged)) is not None


def test_merge_refuses_a_template_of_one_name_with_other_contents():
    library = parse_file(SHARED)
    first = per_cell(library, "sg13g2_o21ai_1", "ebufn")
    second = per_cell(library, "sg13g2_ebufn_2", "o21ai")
    clash = first.group("lu_table_template", "erta_sg13g2_o21ai_1_delay_2x3").copy()
    clash.set_complex("index_2", ["1, 10, 90"], [True])
    second.entries.insert(second.entries.index(second.group("lu_table_template")), clash)
    for pair in ([first, second], [second, first]):
        with pytest.raises(MergeError, match="erta_sg13g2_o21ai_1_delay_2x3\\) index_2 differs"):
            merge(pair, "x")


def test_merge_refuses_a_table_whose_template_no_library_defines():
    library = parse_file(SHARED)
    first = per_cell(library, "sg13g2_o21ai_1", "ebufn")
    first.entries.remove(first.group("lu_table_template", "erta_sg13g2_o21ai_1_delay_3x4"))
    second = per_cell(library, "sg13g2_ebufn_2", "o21ai")
    with pytest.raises(MergeError, match="names the template erta_sg13g2_o21ai_1_delay_3x4, which no library defines"):
        merge([first, second], "x")
