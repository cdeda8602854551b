"""Checks on the libraries that `make` wrote for the CI sample (make runs before the tests)."""

from pathlib import Path

import pytest

from erta.liberty import parse_file, table_axes, table_values

BUILD = Path(__file__).resolve().parent.parent / "build"
CORNER = "slow_1p08V_125C"


def written():
    files = sorted((BUILD / "cells" / CORNER).glob("*.lib"))
    assert files, f"no cell library under {BUILD / 'cells' / CORNER}; run make first"
    return files


def test_sample_holds_a_non_square_table():
    # The planted writer fault (tests/faults/transpose_index.patch) shows only on a non-square table.
    shapes = {}
    for path in written():
        library = parse_file(path)
        for template in library.groups("lu_table_template"):
            shapes[template.name] = tuple(len(axis) for axis in table_axes(template))
    assert any(rows != columns for rows, columns in shapes.values()), shapes


def test_every_written_cell_is_in_the_merged_library():
    merged = parse_file(BUILD / "lib" / f"erta_{CORNER}.lib")
    names = {cell.name for cell in merged.groups("cell")}
    assert names == {path.stem for path in written()}


def test_output_energy_is_written_per_side_state_and_as_their_mean():
    library = parse_file(BUILD / "cells" / CORNER / "sg13g2_xnor2_1.lib")
    output = library.group("cell", "sg13g2_xnor2_1").group("pin", "Y")
    groups = [group for group in output.groups("internal_power") if str(group.get("related_pin")).strip('"') == "B"]
    whens = sorted(str(group.get("when", "")).strip('"') for group in groups)
    assert whens == ["", "!A", "A"]
    by_when = {str(group.get("when", "")).strip('"'): group for group in groups}
    for kind in ("rise_power", "fall_power"):
        rows = {when: table_values(group.groups(kind)[0]) for when, group in by_when.items()}
        for i, row in enumerate(rows[""]):
            for j, value in enumerate(row):
                assert value == pytest.approx((rows["A"][i][j] + rows["!A"][i][j]) / 2, rel=1e-5, abs=1e-9)
        # The two states differ a great deal, so a mean alone fits neither
        assert rows["A"][0][0] != pytest.approx(rows["!A"][0][0], rel=0.2)
