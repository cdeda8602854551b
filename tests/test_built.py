"""Checks on the libraries that `make` wrote for the CI sample (make runs before the tests)."""

from pathlib import Path

from erta.liberty import parse_file, table_axes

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
