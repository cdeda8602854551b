"""The input capacitance table of the results page: ours against the kit's figure and range."""

from pathlib import Path

import pytest

from erta.checks import CheckError
from erta.reports import capacitance

CASES = Path(__file__).resolve().parent / "cases" / "reports" / "capacitance"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"


def rows():
    return {(row.cell, row.pin): row for row in capacitance.compare(OURS, KIT)}


def test_figures_in_each_library_unit():
    # Ours are in fF, the kit's in pF
    found = rows()
    assert found[("sg13g2_nand2_1", "A")].ours["rise"] == pytest.approx(2.6e-15, rel=1e-9, abs=0)
    assert found[("sg13g2_nand2_1", "A")].kit["fall"] == pytest.approx(3.0e-15, rel=1e-9, abs=0)
    assert found[("sg13g2_nand2_1", "A")].ratio("rise") == pytest.approx(1.3)
    assert found[("sg13g2_nand2_1", "A")].ratio("fall") == pytest.approx(0.8)
    assert found[("sg13g2_nand2_1", "B")].kit_range["rise"] == pytest.approx((2.8e-15, 3.3e-15), rel=1e-9, abs=0)


def test_inside_the_range_holds_its_ends_and_not_past_them():
    found = rows()
    assert not found[("sg13g2_nand2_1", "A")].inside("rise")
    assert not found[("sg13g2_nand2_1", "A")].inside("fall")
    assert found[("sg13g2_nand2_1", "B")].inside("rise")
    assert found[("sg13g2_nand2_1", "B")].inside("fall")
    row = found[("sg13g2_nand2_1", "B")]
    row.ours["rise"] = 3.3e-15 * (1 + 1e-9)
    assert not row.inside("rise")
    row.ours["fall"] = 2.9e-15 * (1 - 1e-9)
    assert not row.inside("fall")


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_takes_the_least_and_greatest_ratio_in_either_order(reverse):
    found = capacitance.compare(OURS, KIT)
    if reverse:
        found.reverse()
    assert capacitance.summary(found) == ("2 pins: ours over the kit's figure from 0.800 to 1.300, "
                                          "2 of 4 edge figures inside the kit's range")


def test_table_has_a_row_a_pin():
    lines = capacitance.table(capacitance.compare(OURS, KIT))
    assert lines[0] == ".. list-table::"
    assert "     - 2.600 / 2.400" in lines
    assert "     - 1.300 / 0.800" in lines
    assert "     - no / no" in lines and "     - yes / yes" in lines


@pytest.mark.parametrize("ours, kit, message", [
    (OURS, CASES / "kit_without_b.lib", "has no pin B"),
    (OURS, CASES / "kit_range_reversed.lib", "rise_capacitance_range is not a least and a greatest"),
    (CASES / "ours_garbled.lib", KIT, "fall_capacitance"),
    (CASES / "missing.lib", KIT, "not found"),
])
def test_missing_or_garbled_input_fails(ours, kit, message):
    with pytest.raises(CheckError, match=message):
        capacitance.compare(ours, kit)


def test_command_line(capsys):
    assert capacitance.main(["--corner", "slow_1p08V_125C", "--library", str(OURS), "--kit-library", str(KIT)]) == 0
    assert "2 pins" in capsys.readouterr().out
    assert capacitance.main(["--corner", "slow_1p08V_125C", "--library", str(CASES / "ours_garbled.lib"),
                             "--kit-library", str(KIT)]) == 2
    assert capacitance.main(["--corner", "nokit_corner", "--library", str(OURS)]) == 2
