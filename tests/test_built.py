"""Checks on the libraries that `make` wrote for the CI sample (make runs before the tests)."""

from pathlib import Path

import pytest

from erta.liberty import parse_file
from erta.liberty.model import table_grid, table_template
from erta.liberty.when import group_for

BUILD = Path(__file__).resolve().parent.parent / "build"
CORNER = "slow_1p08V_125C"


def written():
    files = sorted((BUILD / "cells" / CORNER).glob("*.lib"))
    assert files, f"no cell library under {BUILD / 'cells' / CORNER}; run make first"
    return files


def grid_of(library, table):
    return table_grid(table, table_template(library, table))


def test_sample_holds_a_non_square_table():
    # The planted writer fault (tests/faults/transpose_index.patch) shows only on a non-square table. Each
    # table has its own axes, which need not be its template's.
    shapes = set()
    for path in written():
        library = parse_file(path)
        for output in library.group("cell").groups("pin"):
            for timing in output.groups("timing"):
                for table in timing.groups("cell_rise"):
                    slews, loads, _ = grid_of(library, table)
                    shapes.add((len(slews), len(loads)))
    assert any(rows != columns for rows, columns in shapes), shapes


def test_every_written_cell_is_in_the_merged_library():
    merged = parse_file(BUILD / "lib" / f"erta_{CORNER}.lib")
    names = {cell.name for cell in merged.groups("cell")}
    assert names == {path.stem for path in written()}


def index(axis, value):
    return next((number for number, entry in enumerate(axis) if entry == pytest.approx(value, rel=1e-6)), None)


def test_output_energy_is_written_per_side_state_and_as_their_mean():
    library = parse_file(BUILD / "cells" / CORNER / "sg13g2_xnor2_1.lib")
    output = library.group("cell", "sg13g2_xnor2_1").group("pin", "Y")
    groups = [group for group in output.groups("internal_power") if str(group.get("related_pin")).strip('"') == "B"]
    default = [group for group in groups if group.get("when") is None]
    by_state = {level: group_for(groups, {"A": level}) for level in (0, 1)}
    assert len(default) == 1 and None not in by_state.values() and by_state[0] is not by_state[1]
    for kind in ("rise_power", "fall_power"):
        slews, loads, rows = grid_of(library, default[0].group(kind))
        states = [grid_of(library, group.group(kind)) for group in by_state.values()]

        # The mean of the two states' simulated values at each point that all three grids hold. Each state's
        # grid starts from the same values, so there are such points.
        common = 0
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                at = [(index(state[0], slew), index(state[1], load)) for state in states]
                if any(None in place for place in at):
                    continue
                mean = sum(state[2][a][b] for state, (a, b) in zip(states, at)) / 2
                assert rows[i][j] == pytest.approx(mean, rel=1e-5, abs=1e-9)
                common += 1
        assert common >= 49

        # The two states differ a great deal, so a mean alone fits neither
        assert states[1][2][0][0] != pytest.approx(states[0][2][0][0], rel=0.2)


# The aged corner of the sample

def aged_places():
    import tomllib
    sample = tomllib.loads((BUILD.parent / "config" / "ci.toml").read_text())
    return [f"{CORNER}_{age}" for age in sample["ages"]], [cell for cell in sample["cells"]
                                                         if cell not in sample["fresh_only"]]


def test_each_aged_cell_lies_on_the_fresh_grid_and_names_its_ageing():
    places, cells = aged_places()
    for place in places:
        age = place.rsplit("_", 1)[1]
        for cell in cells:
            fresh, aged = parse_file(BUILD / "cells" / CORNER / f"{cell}.lib"), parse_file(BUILD / "cells" / place / f"{cell}.lib")
            assert aged.name == f"erta_{place}"
            comment = str(aged.get("comment"))
            assert f"aged to {age}" in comment and "Ageing assumptions (config/ageing.toml)" in comment, comment[:300]
            assert f"Age {age} (" in comment and "Pin probabilities" in comment, comment[:300]
            grids = []
            for library in (fresh, aged):
                found = []
                for output in library.group("cell").groups("pin"):
                    for timing in output.groups("timing"):
                        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                            for table in timing.groups(kind):
                                slews, loads, _ = grid_of(library, table)
                                found.append((output.name, str(timing.get("when")), kind, list(slews), list(loads)))
                grids.append(found)
            assert grids[0] and grids[0] == grids[1], cell


def test_merged_aged_library_holds_the_aged_cells_and_says_it_is_aged():
    places, cells = aged_places()
    for place in places:
        merged = parse_file(BUILD / "lib" / f"erta_{place}.lib")
        assert [cell.name for cell in merged.groups("cell")] == cells
        assert "Aged to" in str(merged.get("comment")) and "Fresh, no ageing" not in str(merged.get("comment"))


def test_each_aged_cell_of_an_age_writes_its_direct_runs_at_every_centre():
    from erta.ageing.scalecheck import check_cell, read_direct

    places, cells = aged_places()
    for place in places:
        for cell in cells:
            direct = BUILD / "cells" / place / f"{cell}.direct.csv"
            runs = read_direct(direct)
            assert (runs.cell, runs.corner, runs.age) == (cell, CORNER, place.rsplit("_", 1)[1])
            # The aged library read against its own centres: every centre of every time table is paired
            found = check_cell(BUILD / "cells" / CORNER / f"{cell}.lib", BUILD / "cells" / place / f"{cell}.lib", direct)
            assert len(found.judged) == len(runs.entries) > 0


# The scale check of the sample

def test_scale_check_holds_on_the_ci_scale_cells():
    import tomllib

    from erta.ageing.fit import age_pair
    from erta.ageing.parameters import load
    from erta.ageing.scalecheck import check_cell, describe, refuse_training, same_tables
    from erta.ageing.training import design_file, read

    sample = tomllib.loads((BUILD.parent / "config" / "ci.toml").read_text())
    parameters = load()
    design = read(design_file(BUILD, CORNER))
    pairs = [age_pair(parameters, age) for age in sample["check_ages"]]
    refuse_training([(pair.nbti, pair.pbti) for pair in pairs], [(pair.nbti, pair.pbti) for pair in design.pairs])
    for cell in sample["scale_cells"]:
        fresh = BUILD / "cells" / CORNER / f"{cell}.lib"
        for age in sample["check_ages"]:
            found = check_cell(fresh, BUILD / "cells" / f"{CORNER}_{age}_scaled" / f"{cell}.lib",
                               BUILD / "cells" / f"{CORNER}_{age}" / f"{cell}.direct.csv")
            assert found.judged
            assert not found.misses, "\n".join(describe(entry, found.picoseconds) for entry in found.misses[:10])
        same_tables(fresh, BUILD / "cells" / f"{CORNER}_0y_scaled" / f"{cell}.lib")
