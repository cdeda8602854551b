"""Per-edge internal energy against the load, on small cases and on the built libraries."""

from pathlib import Path

import pytest

from erta.checks import CheckError, CheckMiss, energy, sample_corners
from erta.liberty import parse_file, write_file

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = Path(__file__).parent / "cases" / "energy"
WORKED = CASES / "worked.lib"
LOADS = (1.0, 11.0, 31.0)
VDD = 1.2


def table_of(library, related, kind):
    output = library.group("cell").group("pin", "Y")
    group = next(group for group in output.groups("internal_power") if group.get("related_pin") == related)
    return group.group(kind)


def edited(tmp_path, rows=None, change=None):
    """worked.lib with new rise_power rows from A, or another change to its model, written to tmp_path."""
    library = parse_file(WORKED)
    if rows is not None:
        table_of(library, "A", "rise_power").set_complex(
            "values", [", ".join(f"{value:.12g}" for value in row) for row in rows], [True] * len(rows))
    if change is not None:
        change(library)
    path = tmp_path / "case.lib"
    write_file(library, path)
    return path


def rows_with_slope(slope):
    """Two slew rows, the first rising from 2 fJ at the given (dE/dC)/VDD^2 and the second flat."""
    span = LOADS[-1] - LOADS[0]
    return [[2.0, 2.0 + slope * VDD ** 2 * (LOADS[1] - LOADS[0]), 2.0 + slope * VDD ** 2 * span], [3.0, 3.0, 3.0]]


def found(result, related, kind):
    return next(slope for slope in result.slopes if slope.related == related and slope.kind == kind)


# Worked case

def test_slopes_of_the_worked_case():
    result = energy.measure([WORKED])

    # Rise from A: (2.6 - 2.0) fJ over 30 fF at the fast slew, the slow row falls by 0.45 fJ
    rise = found(result, "A", "rise_power")
    assert rise.value == pytest.approx(0.6 / 30 / 1.44)
    assert (rise.slew, rise.low, rise.high) == (0.02, 1.0, 31.0)

    # Fall from A: 0.75 fJ over 30 fF at the slow slew beats -0.2 fJ at the fast one
    fall = found(result, "A", "fall_power")
    assert fall.value == pytest.approx(0.75 / 30 / 1.44)
    assert fall.slew == 0.5

    # From B the same tables with the load as index_1
    assert found(result, "B", "rise_power").value == pytest.approx(rise.value)
    assert found(result, "B", "fall_power").value == pytest.approx(fall.value)
    assert found(result, "B", "rise_power").slew == 0.02

    assert len(result.slopes) == 4 and result.libraries[0].one_axis == 2
    assert result.misses == []


def test_vdd_from_the_operating_conditions(tmp_path):
    def lower_supply(library):
        library.remove("nom_voltage")
        library.group("operating_conditions").set("voltage", 0.6)

    result = energy.measure([edited(tmp_path, change=lower_supply)])
    assert found(result, "A", "rise_power").value == pytest.approx(0.6 / 30 / 0.36)


def test_library_without_vdd(tmp_path):
    def drop_supply(library):
        library.remove("nom_voltage")
        library.entries.remove(library.group("operating_conditions"))

    with pytest.raises(CheckError, match="VDD"):
        energy.measure([edited(tmp_path, change=drop_supply)])


# Limit

@pytest.mark.parametrize("sign", [1, -1])
def test_slope_just_past_the_limit(tmp_path, sign):
    result = energy.measure([edited(tmp_path, rows_with_slope(sign * energy.LIMIT * 1.001))])
    assert len(result.misses) == 1
    assert "worked_nand2 Y from A rise_power" in result.misses[0] and "at slew 0.02 ns, load 1 to 31 ff" in result.misses[0]
    with pytest.raises(CheckMiss, match="rise_power"):
        energy.check([edited(tmp_path, rows_with_slope(sign * energy.LIMIT * 1.001))])


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_just_inside_the_limit(tmp_path, sign):
    result = energy.measure([edited(tmp_path, rows_with_slope(sign * energy.LIMIT * 0.999))])
    assert found(result, "A", "rise_power").value == pytest.approx(sign * energy.LIMIT * 0.999)
    assert result.misses == []


def test_load_energy_on_the_wrong_edge(tmp_path):
    """The load's C V^2 moved from rise_power to fall_power leaves rise plus fall as it was."""
    def move_load_energy(library):
        for kind, sign in (("rise_power", 1), ("fall_power", -1)):
            table = table_of(library, "A", kind)
            rows = [[float(value) for value in row.split(",")] for row in table.complex("values")[0]]
            moved = [[value + sign * load * VDD ** 2 for value, load in zip(row, LOADS)] for row in rows]
            table.set_complex("values", [", ".join(f"{value:.12g}" for value in row) for row in moved], [True] * len(moved))

    result = energy.measure([edited(tmp_path, change=move_load_energy)])
    assert found(result, "A", "rise_power").value == pytest.approx(1 + 0.6 / 30 / 1.44)
    assert found(result, "A", "fall_power").value == pytest.approx(-1 - 0.2 / 30 / 1.44)
    assert [miss.split(": ")[1] for miss in result.misses] == ["worked_nand2 Y from A rise_power", "worked_nand2 Y from A fall_power"]


# Worst of several

@pytest.mark.parametrize("order", [1, -1])
def test_steepest_row_in_either_order(order):
    slews = [0.02, 0.5][::order]
    rows = [[0.0, 0.5, 1.5], [0.0, -1.0, -2.4]][::order]
    value, slew, low, high = energy.steepest(slews, list(LOADS), rows)
    assert value == pytest.approx(-2.4 / 30) and slew == 0.5 and (low, high) == (1.0, 31.0)


@pytest.mark.parametrize("order", [1, -1])
def test_steepest_table_in_either_order(order):
    slopes = [energy.Slope("lib", "cell", "Y", "A", "", kind, value, 0.02, 1.0, 31.0)
              for kind, value in (("rise_power", 0.05), ("fall_power", -0.07))][::order]
    assert energy.steepest_of(slopes).kind == "fall_power"


def test_load_index_that_does_not_increase():
    with pytest.raises(CheckError, match="not increasing"):
        energy.steepest([0.02], [1.0, 1.0, 31.0], [[2.0, 2.1, 2.2]])


# Inputs the check cannot read

def test_missing_library(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        energy.measure([tmp_path / "absent.lib"])


def test_garbled_library():
    with pytest.raises(CheckError, match="cannot read"):
        energy.measure([CASES / "garbled.lib"])


def test_table_with_a_short_row(tmp_path):
    with pytest.raises(CheckError, match="rise_power"):
        energy.measure([edited(tmp_path, [[2.0, 2.3], [3.0, 2.9, 2.55]])])


def test_table_without_its_template(tmp_path):
    def drop_template(library):
        library.entries.remove(library.group("power_lut_template", "power_2x3"))

    with pytest.raises(CheckError, match="power_lut_template"):
        energy.measure([edited(tmp_path, change=drop_template)])


def test_library_without_internal_power():
    with pytest.raises(CheckError, match="no internal_power table over slew and load"):
        energy.measure([CASES / "no_internal_power.lib"])


def test_library_with_slew_only_tables():
    with pytest.raises(CheckError, match="no internal_power table over slew and load"):
        energy.measure([CASES / "slew_only.lib"])


@pytest.mark.parametrize("name", ["voltage_unit", "leakage_power_unit", "time_unit"])
def test_library_without_a_unit(tmp_path, name):
    def drop_unit(library):
        library.entries.remove(next(entry for entry in library.entries if getattr(entry, "name", "") == name))

    with pytest.raises(CheckError, match=f"case.lib: library has no {name}"):
        energy.measure([edited(tmp_path, change=drop_unit)])


def test_library_with_an_unknown_unit(tmp_path):
    with pytest.raises(CheckError, match="'1kV' is not a unit we read"):
        energy.measure([edited(tmp_path, change=lambda library: library.set("voltage_unit", "1kV", True))])


def test_no_library_given():
    with pytest.raises(CheckError, match="no library"):
        energy.measure([])


# Command line

def test_command_line(tmp_path, capsys):
    assert energy.main(["--library", str(WORKED)]) == 0
    assert "4 tables over slew and load judged, 2 with one axis not judged" in capsys.readouterr().out

    assert energy.main(["--library", str(WORKED), "--library", str(edited(tmp_path, rows_with_slope(-0.2)))]) == 1
    assert "MISS energy slope over 0.1: worked_nand2 Y from A rise_power: -0.2" in capsys.readouterr().out

    assert energy.main(["--library", str(WORKED), str(WORKED)]) == 0
    assert capsys.readouterr().out.count("worked.lib: VDD 1.2 V, 4 tables") == 2

    assert energy.main(["--library", str(tmp_path / "absent.lib")]) == 2
    assert "ERROR" in capsys.readouterr().err


# Built libraries

@pytest.mark.parametrize("corner", sample_corners())
def test_energy_slopes_of_the_built_library(corner):
    result = energy.measure([BUILD / "lib" / f"erta_{corner}.lib"])
    print(f"steepest: {result.worst.line}")
    assert not result.misses, "\n".join(energy.lines(result))
