import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from erta.ageing.scalecheck import (FLOOR, FLOOR_BOUND_PS, RATIO, RATIO_BOUND, Direct, Judged,
                                    check_cell, judge_table, main, read_direct, refuse_training, report_lines,
                                    same_tables, table_difference, worst, write_direct)
from erta.characterise import grid
from erta.checks import CheckError, CheckMiss
from erta.liberty import parse_file
from erta.liberty.model import table_grid, table_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "scalecheck"
FRESH = CASES / "fresh.lib"
SCALED = CASES / "scaled.lib"
DIRECT = CASES / "direct.csv"
CELL = "sg13g2_inv_1"
ARC = ("Y", "A", "combinational", "negative_unate", "")
NS = 1000


def variant(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


def find(judged, table, slew, load):
    found = [entry for entry in judged if (entry.table, entry.index_1, entry.index_2) == (table, slew, load)]
    assert len(found) == 1, (table, slew, load)
    return found[0]


def mean(*values):
    return sum(values) / len(values)


@pytest.fixture(scope="module")
def checked():
    return check_cell(FRESH, SCALED, DIRECT)


# The case files

def test_every_table_corner_differs():
    for path in (FRESH, SCALED):
        library = parse_file(path)
        cell = library.group("cell", CELL)
        tables = [table for pin in cell.groups("pin") for group in pin.groups() for table in group.groups()]
        assert len(tables) == 6
        for table in tables:
            _, _, rows = table_grid(table, table_template(library, table))
            ends = [rows[0][0], rows[0][-1], rows[-1][0], rows[-1][-1]]
            assert len(set(ends)) == 4, (path.name, table.kind)


# One table: the bounds

def test_ratio_bound_just_inside_and_just_past():
    # The centre reads 0.055 ns fresh and 1.1 times that scaled
    fresh = [[0.040, 0.060], [0.050, 0.070]]
    scaled = [[0.044, 0.066], [0.055, 0.077]]
    slews, loads = [0.0186, 0.5], [0.001, 0.0648]
    centre = (0.2593, 0.0329)
    for offset, passed in ((0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)):
        [entry] = judge_table(slews, loads, fresh, scaled, [(*centre, 0.055, 0.055 * (1.1 + offset))], NS)
        assert entry.rule == RATIO and entry.bound == RATIO_BOUND == 0.01
        assert entry.scaled_read / entry.fresh_read == pytest.approx(1.1, rel=1e-12)
        assert entry.share == pytest.approx(abs(offset) / 0.01, rel=1e-9)
        assert entry.passed is passed, offset


def test_ten_ps_switch_just_past_both_ways():
    # The centre reads 10 ps fresh and 11 ps scaled. Simulated 10 ps fresh and 11.5 ps aged is a ratio of 1.15
    # against 1.1, a miss, while 9.9 ps fresh holds the scaled value to 2 ps of 11.5 ps, a pass.
    fresh = [[0.008, 0.011], [0.009, 0.012]]
    scaled = [[0.0088, 0.0121], [0.0099, 0.0132]]
    slews, loads = [0.0186, 0.5], [0.0005, 0.002]
    centre = (0.2593, 0.00125)
    [at_ten] = judge_table(slews, loads, fresh, scaled, [(*centre, 0.0100, 0.0115)], NS)
    [below] = judge_table(slews, loads, fresh, scaled, [(*centre, 0.0099, 0.0115)], NS)
    assert at_ten.rule == RATIO and at_ten.error == pytest.approx(0.05, rel=1e-9) and not at_ten.passed
    assert below.rule == FLOOR and below.error == pytest.approx(0.5, rel=1e-9) and below.passed

    # In picoseconds
    fresh_ps = [[value * NS for value in row] for row in fresh]
    scaled_ps = [[value * NS for value in row] for row in scaled]
    [at_ten] = judge_table(slews, loads, fresh_ps, scaled_ps, [(*centre, 10.0, 11.5)], 1)
    [below] = judge_table(slews, loads, fresh_ps, scaled_ps, [(*centre, 9.999, 11.5)], 1)
    assert (at_ten.rule, below.rule) == (RATIO, FLOOR)


def test_two_ps_bound_just_past_both_ways():
    # Under 10 ps fresh the scaled value, 11 ps at the centre, is held to 2 ps of the aged value
    fresh = [[0.004, 0.0075], [0.009, 0.012]]
    scaled = [[0.0088, 0.0121], [0.0099, 0.0132]]
    slews, loads = [0.0186, 0.5], [0.0005, 0.002]
    centre = (0.2593, 0.00125)
    assert FLOOR_BOUND_PS == 2
    for offset, passed in ((0.00199, True), (0.00201, False), (-0.00199, True), (-0.00201, False)):
        [entry] = judge_table(slews, loads, fresh, scaled, [(*centre, 0.005, 0.011 + offset)], NS)
        assert entry.rule == FLOOR
        assert entry.error == pytest.approx(abs(offset) * NS, rel=1e-9)
        assert entry.share == pytest.approx(abs(offset) * NS / 2, rel=1e-9)
        assert entry.passed is passed, offset


def test_library_misses_where_the_interpolated_derate_would_pass():
    # Fresh 20 ps and 80 ps with derates 1.20 and 1.08 at the two ends of the load interval, so scaled 24 ps and
    # 86.4 ps. The second slew repeats the first row, so the centre reads the middle of that interval.
    slews, loads = [0.0186, 0.5], [0.001, 0.0648]
    fresh = [[0.020, 0.080], [0.020, 0.080]]
    scaled = [[0.024, 0.0864], [0.024, 0.0864]]
    derates = [[1.20, 1.08], [1.20, 1.08]]
    centre = (0.2593, 0.0329)

    # The library reads 55.2 ps over 50 ps, the derate table 1.14
    library = grid.bilinear(slews, loads, scaled, *centre) / grid.bilinear(slews, loads, fresh, *centre)
    derate = grid.bilinear(slews, loads, derates, *centre)
    assert library == pytest.approx(55.2 / 50, rel=1e-12) == pytest.approx(1.104, rel=1e-12)
    assert derate == pytest.approx(1.14, rel=1e-12)

    # Against a simulated 57 ps over 50 ps the interpolated derate is 0 off, the library 0.036
    simulated = 0.057 / 0.050
    assert abs(derate - simulated) <= RATIO_BOUND
    [entry] = judge_table(slews, loads, fresh, scaled, [(*centre, 0.050, 0.057)], NS)
    assert entry.fresh_read == pytest.approx(0.050, rel=1e-12)
    assert entry.scaled_read == pytest.approx(0.0552, rel=1e-12)
    assert entry.error == pytest.approx(0.036, rel=1e-9)
    assert not entry.passed


# One table: interpolation and the centres

def test_interpolation_in_the_last_interval_off_the_grid(checked):
    # Centre of the last grid cell of the 3x3 cell_rise, corners 0.231, 0.822, 0.47 and 1.09 ns
    entry = find(checked.judged, "cell_rise", 1.5, 0.1824)
    assert entry.fresh_read == pytest.approx(0.65325, rel=1e-12)
    assert entry.scaled_read == pytest.approx(0.69271275, rel=1e-12)

    # Centre of the last grid cell of the 2x3 rise_transition, corners 0.011, 0.205, 0.017 and 0.26 ns
    entry = find(checked.judged, "rise_transition", 0.2593, 0.0334)
    assert entry.fresh_read == pytest.approx(0.12325, rel=1e-12)
    assert entry.scaled_read == pytest.approx(mean(0.01166, 0.21525, 0.017935, 0.27248), rel=1e-12)


def test_a_point_that_is_not_a_centre_fails():
    fresh = [[0.040, 0.060], [0.050, 0.070]]
    with pytest.raises(CheckError, match="not the centre of a grid cell"):
        judge_table([0.0186, 0.5], [0.001, 0.0648], fresh, fresh, [(0.2593, 0.0330, 0.055, 0.056)], NS)
    with pytest.raises(CheckError, match="not the centre of a grid cell"):
        judge_table([0.0186, 0.5], [0.001, 0.0648], fresh, fresh, [(0.0186, 0.001, 0.040, 0.041)], NS)


def test_a_grid_cell_without_its_centre_fails():
    fresh = [[0.04, 0.06, 0.09], [0.05, 0.07, 0.11]]
    with pytest.raises(CheckError, match="no direct run at 1 of 2 grid-cell centres, the first at slew 0.2593, "
                                         "load 0.1824"):
        judge_table([0.0186, 0.5], [0.001, 0.0648, 0.3], fresh, fresh, [(0.2593, 0.0329, 0.055, 0.056)], NS)


def test_two_runs_at_one_centre_fail():
    fresh = [[0.040, 0.060], [0.050, 0.070]]
    with pytest.raises(CheckError, match="two direct runs"):
        judge_table([0.0186, 0.5], [0.001, 0.0648], fresh, fresh,
                    [(0.2593, 0.0329, 0.055, 0.056), (0.2593, 0.0329 * (1 + 1e-12), 0.055, 0.056)], NS)


def test_a_garbled_table_or_run_fails():
    fresh = [[0.040, 0.060], [0.050, 0.070]]
    centre = [(0.2593, 0.0329, 0.055, 0.056)]
    with pytest.raises(CheckError, match="index_2 has 1 values"):
        judge_table([0.0186, 0.5], [0.001], [[0.04], [0.05]], [[0.04], [0.05]], centre, NS)
    with pytest.raises(CheckError, match="does not rise"):
        judge_table([0.5, 0.0186], [0.001, 0.0648], fresh, fresh, centre, NS)
    with pytest.raises(CheckError, match="shape"):
        judge_table([0.0186, 0.5], [0.001, 0.0648], fresh[:1], fresh, centre, NS)
    with pytest.raises(CheckError, match="not a finite number"):
        judge_table([0.0186, 0.5], [0.001, 0.0648], fresh, fresh, [(0.2593, 0.0329, math.nan, 0.056)], NS)
    with pytest.raises(CheckError, match="no ratio"):
        judge_table([0.0186, 0.5], [0.001, 0.0648], [[-0.1, -0.1], [-0.1, -0.1]], fresh, centre, NS)


# Worst

def judged(share, table="cell_rise", rule=RATIO):
    bound = RATIO_BOUND if rule == RATIO else FLOOR_BOUND_PS
    return Judged(ARC, table, 0.2593, 0.0329, 0.1, 0.11, 0.1, 0.11, rule, share * bound, bound)


def test_worst_in_both_orders_and_on_a_tie():
    small, large = judged(0.3), judged(0.7, "cell_fall")
    assert worst([small, large]) is large
    assert worst([large, small]) is large

    # Across the two rules, by share
    ratio, floor = judged(0.5), judged(0.6, "fall_transition", FLOOR)
    assert floor.error == pytest.approx(1.2)
    assert worst([ratio, floor]) is floor
    assert worst([floor, ratio]) is floor

    # A tie goes to the first given
    first, second = judged(0.5, "cell_rise"), judged(0.5, "cell_fall")
    assert worst([first, second]) is first
    assert worst([second, first]) is second
    with pytest.raises(CheckError):
        worst([])


def test_cell_entries_come_in_tie_order(checked):
    assert [(entry.table, entry.index_1, entry.index_2) for entry in checked.judged] == [
        ("cell_rise", 0.2593, 0.0329), ("cell_rise", 0.2593, 0.1824), ("cell_rise", 1.5, 0.0329),
        ("cell_rise", 1.5, 0.1824), ("rise_transition", 0.2593, 0.00125), ("rise_transition", 0.2593, 0.0334),
        ("cell_fall", 0.2593, 0.0329), ("cell_fall", 0.2593, 0.1824), ("cell_fall", 1.5, 0.0329),
        ("cell_fall", 1.5, 0.1824), ("fall_transition", 0.2593, 0.00125), ("fall_transition", 0.2593, 0.0334)]


# One cell

def test_the_case_passes(checked):
    assert (checked.cell, checked.corner, checked.age, checked.picoseconds) == (CELL, "slow_1p08V_125C", "10y", NS)
    assert len(checked.judged) == 12 and checked.misses == [] and checked.unequal is None
    assert all(entry.group == ARC for entry in checked.judged)
    assert [entry.rule for entry in checked.judged].count(FLOOR) == 1

    # cell_fall at the centre of slew 0.5 to 2.5 and load 0.001 to 0.0648, 0.2368 ns over 0.2298 ns simulated
    entry = checked.worst
    assert (entry.table, entry.index_1, entry.index_2) == ("cell_fall", 1.5, 0.0329)
    read = mean(0.0836, 0.19684, 0.2704, 0.39254) / mean(0.08, 0.19, 0.26, 0.38)
    assert entry.share == pytest.approx(abs(read - 0.2368 / 0.2298) / 0.01, rel=1e-9)
    assert entry.share == pytest.approx(0.622, abs=5e-4)

    # The floor entry, 8.206 ps fresh
    floor = find(checked.judged, "fall_transition", 0.2593, 0.00125)
    assert floor.rule == FLOOR
    assert floor.error == pytest.approx(abs(mean(0.0043, 0.0081, 0.0097, 0.013) - 0.0095) * NS, rel=1e-9)


def test_a_scaled_value_off_gives_a_miss(tmp_path):
    scaled = variant(tmp_path, SCALED, "0.10355, 0.248325", "0.12355, 0.248325")
    result = check_cell(FRESH, scaled, DIRECT)
    assert [(entry.table, entry.index_1, entry.index_2) for entry in result.misses] == [
        ("cell_rise", 0.2593, 0.0329), ("cell_rise", 1.5, 0.0329)]
    assert result.worst is result.misses[0]


def test_a_direct_file_lacking_one_centre_fails(tmp_path):
    direct = variant(tmp_path, DIRECT, "Y,A,combinational,negative_unate,,cell_fall,1.5,0.1824,0.5101,0.52507\n", "")
    with pytest.raises(CheckError, match=r"cell_fall: no direct run at 1 of 4 grid-cell centres, the first at "
                                         r"slew 1.5, load 0.1824"):
        check_cell(FRESH, SCALED, direct)


def test_a_direct_run_off_the_centres_fails(tmp_path):
    direct = variant(tmp_path, DIRECT, "cell_fall,1.5,0.1824", "cell_fall,1.4,0.1824")
    with pytest.raises(CheckError, match="slew 1.4, load 0.1824 is not the centre"):
        check_cell(FRESH, SCALED, direct)


def test_a_direct_run_with_no_table_fails(tmp_path):
    direct = variant(tmp_path, DIRECT, "0.08572,0.092776\n",
                     "0.08572,0.092776\nY,B,combinational,negative_unate,,cell_fall,1.5,0.1824,0.5101,0.52507\n")
    with pytest.raises(CheckError, match=r"direct.csv:20: B->Y .* cell_fall is a table that .* does not have"):
        check_cell(FRESH, SCALED, direct)


def test_grids_that_differ_fail(tmp_path):
    scaled = variant(tmp_path, SCALED, 'index_2 ("0.0005, 0.002, 0.0648");\n          values ("0.0043',
                     'index_2 ("0.0005, 0.0021, 0.0648");\n          values ("0.0043')
    with pytest.raises(CheckError, match="fall_transition index_2"):
        check_cell(FRESH, scaled, DIRECT)


def test_a_direct_file_of_another_cell_or_unit_fails(tmp_path):
    direct = variant(tmp_path, DIRECT, "# cell: sg13g2_inv_1", "# cell: sg13g2_nand2_1")
    with pytest.raises(CheckError, match="sg13g2_nand2_1"):
        check_cell(FRESH, SCALED, direct)
    direct = variant(tmp_path, DIRECT, "# time_unit: 1ns", "# time_unit: 1ps")
    with pytest.raises(CheckError, match="time_unit 1ps"):
        check_cell(FRESH, SCALED, direct)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        check_cell(FRESH, tmp_path / "scaled.lib", DIRECT)


# Direct runs file

def test_direct_file_reads_back_exactly(tmp_path):
    runs = read_direct(DIRECT)
    assert (runs.cell, runs.corner, runs.age, runs.time_unit) == (CELL, "slow_1p08V_125C", "10y", "1ns")
    assert len(runs.entries) == 12 and runs.entries[0].line == 8
    assert runs.entries[0] == Direct(*ARC, "cell_rise", 0.2593, 0.0329, 0.1235, 0.13369)

    # Floats written by repr
    written = replace(runs, generator="test_scalecheck", entries=runs.entries + (
        Direct(*ARC, "cell_rise", 0.1 + 0.2, 1 / 3, 2 / 3, 0.7),))
    again = read_direct(write_direct(written, tmp_path / "direct.csv"))
    assert again == written
    assert again.entries[-1].index_1 == 0.1 + 0.2


@pytest.mark.parametrize("old, new, message", [
    ("# Direct fresh", "# Direkt fresh", r"direct.csv:1: not a direct runs file"),
    ("# corner: slow_1p08V_125C", "# corner: slow_1p08V_126C", r"direct.csv:4: unknown corner"),
    ("# age: 10y", "# age: ten years", r"direct.csv:5: age 'ten years'"),
    ("# time_unit: 1ns", "# time_unit: 1s", r"direct.csv:6: time_unit '1s'"),
    ("# age: 10y\n", "", r"direct.csv:5: '# age: ...' expected"),
    ("# generator: hand-written case of the scale check tests", "# generator: ", r"generator '' must be"),
    ("index_2,fresh,aged", "index_2,fresh", r"direct.csv:7: header row .* \(missing aged\)"),
    ("index_2,fresh,aged", "index_2,aged,fresh", r"direct.csv:7: header row .* in this order"),
    ("0.1235,0.13369", "0.1235,0.1336x", r"direct.csv:8: aged '0.1336x' is not a number"),
    ("0.1235,0.13369", "0.1235,nan", r"direct.csv:8: aged 'nan' is not a finite number"),
    ("0.1235,0.13369", "inf,0.13369", r"direct.csv:8: fresh 'inf' is not a finite number"),
    ("0.1235,0.13369", "0.1235", r"direct.csv:8: 9 fields, 10 expected"),
    (",,cell_rise,1.5,0.1824", ",,cell_rize,1.5,0.1824", r"direct.csv:11: table 'cell_rize'"),
    ("Y,A,combinational,negative_unate,,cell_rise,1.5,0.1824", "Y,,combinational,negative_unate,,cell_rise,1.5,0.1824",
     r"direct.csv:11: related_pin is empty"),
    ("0.08572,0.092776\n", "0.08572,0.092776\nY,A,combinational,negative_unate,,cell_rise,1.5,0.1824,0.6598,0.7\n",
     r"direct.csv:20: the same entry as line 11"),
    ("0.08572,0.092776\n", "0.08572,0.092776\n\n", r"direct.csv:20: 0 fields"),
])
def test_a_garbled_direct_file_fails(tmp_path, old, new, message):
    path = variant(tmp_path, DIRECT, old, new)
    with pytest.raises(CheckError, match=message):
        read_direct(path)
    with pytest.raises(CheckError):
        check_cell(FRESH, SCALED, path)


def test_a_missing_or_empty_direct_file_fails(tmp_path):
    with pytest.raises(CheckError, match="direct runs file not found"):
        read_direct(tmp_path / "direct.csv")
    with pytest.raises(CheckError, match="not found"):
        check_cell(FRESH, SCALED, tmp_path / "direct.csv")
    header = "".join(DIRECT.read_text().splitlines(keepends=True)[:7])
    (tmp_path / "empty.csv").write_text(header)
    with pytest.raises(CheckError, match="no direct runs"):
        read_direct(tmp_path / "empty.csv")


def test_write_refuses_a_failed_run(tmp_path):
    runs = read_direct(DIRECT)
    failed = replace(runs, entries=runs.entries[:1] + (replace(runs.entries[1], aged=math.nan),))
    with pytest.raises(CheckError, match="aged nan is not a finite number"):
        write_direct(failed, tmp_path / "direct.csv")
    assert not (tmp_path / "direct.csv").exists()


# Training pairs

def test_a_check_pair_equal_to_a_training_pair_is_refused():
    training = [(0.0, 0.012), (0.0316, 0.0), (0.0316, 0.012), (0.05, 0.03)]
    with pytest.raises(CheckError, match=r"check pair 2 \(xN 0.0316 V, xP 0.012 V\) equals training pair 3 "
                                         r"\(xN 0.0316 V, xP 0.012 V\)"):
        refuse_training([(0.0221, 0.0096), (0.0316, 0.012)], training)

    # Compared exactly, and xN with xN
    refuse_training([(math.nextafter(0.0316, 1), 0.012), (0.012, 0.0316)], training)


def test_a_garbled_pair_fails():
    for pairs in ([(0.0316,)], [(0.0316, math.nan)], [(0.0316, "0.012")], [0.0316]):
        with pytest.raises(CheckError):
            refuse_training(pairs, [(0.05, 0.03)])
        with pytest.raises(CheckError):
            refuse_training([(0.05, 0.03)], pairs)


# Age 0

def test_same_tables_on_equal_files(tmp_path):
    renamed = variant(tmp_path, FRESH, "library (erta_slow_1p08V_125C) {", "library (erta_slow_1p08V_125C_0y) {")
    same_tables(FRESH, renamed)
    assert table_difference(FRESH, renamed) is None


def test_same_tables_fails_on_one_changed_value(tmp_path):
    changed = variant(tmp_path, FRESH, '"0.08, 0.19, 0.61"', '"0.08, 0.191, 0.61"')
    with pytest.raises(CheckMiss, match=r"cell_fall at 0.5, 0.0648: 0.191 in .*, 0.19 in "):
        same_tables(FRESH, changed)
    leakage = variant(tmp_path, FRESH, "value : 170.8;", "value : 170.9;")
    with pytest.raises(CheckMiss, match="leakage_power when A: 170.9"):
        same_tables(FRESH, leakage)
    with pytest.raises(CheckError, match="not found"):
        same_tables(FRESH, tmp_path / "missing.lib")


def age_zero(tmp_path):
    """A direct file at age 0 whose aged runs equal the fresh ones."""
    runs = read_direct(DIRECT)
    entries = tuple(replace(entry, aged=entry.fresh) for entry in runs.entries)
    return write_direct(replace(runs, age="0y", generator="test_scalecheck", entries=entries),
                        tmp_path / "direct_0y.csv")


def test_age_zero_checks_the_tables_equal(tmp_path):
    direct = age_zero(tmp_path)
    result = check_cell(FRESH, FRESH, direct)
    assert result.unequal == "" and result.misses == []
    assert all(entry.error == 0 for entry in result.judged if entry.rule == RATIO)
    assert "  age 0: every table of the scaled library equals the fresh one" in report_lines([result])

    changed = variant(tmp_path, FRESH, "value : 130.2;", "value : 130.3;", "changed.lib")
    assert "leakage_power when !A" in check_cell(FRESH, changed, direct).unequal
    assert main(["--fresh", str(FRESH), "--scaled", str(changed), "--direct", str(direct)]) == 1


# Report and command

def test_report_names_the_worst(checked):
    lines = report_lines([checked])
    assert "sg13g2_inv_1 at slow_1p08V_125C_10y: 12 centres judged, 0 beyond their bound" in lines
    assert any(line.startswith("  worst 0.622 of its bound, A->Y (combinational, negative_unate, when -) cell_fall "
                               "at slew 1.5, load 0.0329") for line in lines)


def test_command_exit_codes(tmp_path, capsys):
    arguments = ["--fresh", str(FRESH), "--scaled", str(SCALED), "--direct"]
    assert main(arguments + [str(DIRECT)]) == 0
    assert "MISS" not in capsys.readouterr().out

    scaled = variant(tmp_path, SCALED, "0.10355, 0.248325", "0.12355, 0.248325")
    assert main(["--fresh", str(FRESH), "--scaled", str(scaled), "--direct", str(DIRECT)]) == 1
    out = capsys.readouterr().out
    assert out.count("MISS ") == 2 and "MISS sg13g2_inv_1 A->Y" in out

    assert main(arguments + [str(tmp_path / "direct.csv")]) == 2
    assert "ERROR" in capsys.readouterr().err
    garbled = variant(tmp_path, DIRECT, "0.1235,0.13369", "0.1235,0.1336x")
    assert main(arguments + [str(garbled)]) == 2


def test_module_runs_as_a_command():
    done = subprocess.run([sys.executable, "-m", "erta.ageing.scalecheck", "--fresh", str(FRESH), "--scaled",
                           str(SCALED), "--direct", str(DIRECT)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "12 centres judged" in done.stdout
