import tomllib
from pathlib import Path

import pytest

from erta import cli
from erta.ageing.parameters import assumptions, load
from erta.build import at
from erta.checks import sample_corners
from erta.characterise.figures import FiguresError, cell_figures, left_out, pending_key
from erta.characterise.library import left_out_notes
from erta.characterise.groups import tables
from erta.characterise.planning import Bench, CellRun, State, singletons
from erta.kit import CellInfo, Pin
from erta.liberty import LibertyError, parse_file, parse_text

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SLEWS, LOADS = [1e-11, 1e-10], [1e-15, 1e-14]
ENABLE_RISE = State("Z", "TE_B", (("A", 1),), "negative_unate", "three_state_enable", "rise")
ENABLE_FALL = State("Z", "TE_B", (("A", 0),), "negative_unate", "three_state_enable", "fall")


def pending_rows():
    found = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("arc:"):
            found[words[0]] = words[1] if len(words) > 1 else ""
    return found


def test_every_table_left_out_stands_on_pending_and_no_other():
    keys = {pending_key(cell, label, edge) for cell, entries in left_out().items() for label, edge in entries}
    rows = pending_rows()
    assert keys == set(rows)
    for key, reason in rows.items():
        # A measured error, or a reason that starts with tool: and says what was seen
        assert "%" in reason and " ps" in reason, key


def test_pending_key_names_cell_arc_and_edge():
    assert pending_key("sg13g2_ebufn_2", "TE_B->Z three_state_enable", "rise") == \
        "arc:sg13g2_ebufn_2/TE_B-Z/three_state_enable/rise"


def test_missing_file_leaves_nothing_out_and_a_garbled_one_fails(tmp_path):
    assert left_out(tmp_path / "none.toml") == {}
    path = tmp_path / "left_out.toml"
    path.write_text("[[table]\n")
    with pytest.raises(FiguresError):
        left_out(path)
    path.write_text('[[table]]\ncell = "c"\ntable = "A->Y combinational"\nedge = "up"\n')
    with pytest.raises(FiguresError, match="rise or fall"):
        left_out(path)
    path.write_text('[[table]]\ncell = "c"\nedge = "rise"\n')
    with pytest.raises(FiguresError, match="needs a cell, a table and an edge"):
        left_out(path)


def enable_run():
    info = CellInfo("erta_ebuf", 1.0, "", {"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
                                           "Z": Pin("Z", "output", "A", three_state="TE_B")})
    states = [ENABLE_RISE, ENABLE_FALL]
    run = CellRun(info, states, {state: Bench(state.key, [], "enable") for state in states}, SLEWS, LOADS,
                  groups=singletons(states))
    for number, state in enumerate(states, 1):
        run.benches[state].results = {(s, c): {measure: number * 1e-11 + s + c * 1e3 for measure in state.measures}
                                      for s in SLEWS for c in LOADS}
    run.tables = tables(run)
    return run


@pytest.mark.parametrize("edge, kept", [("rise", {"delay_fall", "slew_fall"}), ("fall", {"delay_rise", "slew_rise"})])
def test_one_edge_of_a_table_is_left_out(edge, kept):
    from erta.characterise.figures import timing_groups

    run = enable_run()
    assert set(timing_groups(run)[0].tables) == {"delay_rise", "slew_rise", "delay_fall", "slew_fall"}
    run.leave_out = {("TE_B->Z three_state_enable", edge)}
    assert set(timing_groups(run)[0].tables) == kept


def test_leaving_out_a_table_the_cell_has_not_fails():
    run = enable_run()
    run.leave_out = {("TE_B->Z three_state_disable", "rise")}
    with pytest.raises(FiguresError, match="no table TE_B->Z three_state_disable rise to leave out"):
        cell_figures(run, 1.2)


def test_an_edge_left_out_is_neither_refined_nor_judged():
    from erta.characterise import refinement

    run = enable_run()
    centre = (sum(SLEWS) / 2, sum(LOADS) / 2)
    for state in run.states:
        run.benches[state].results[centre] = {measure: 2e-11 + centre[0] + centre[1] * 1e3 for measure in state.measures}
    # A rise table that bends past every bound
    for point, values in run.benches[ENABLE_RISE].results.items():
        values["delay_rise"] = 1e-9 if point == (SLEWS[0], LOADS[0]) else 1e-12
    assert any("rise" in item.where and item.share > 1 for item in refinement.centre_misses(run, refinement.FINAL))

    run.leave_out = {("TE_B->Z three_state_enable", "rise")}
    assert refinement.table_states(run, run.tables[0]) == (ENABLE_FALL,)
    assert all("rise" not in item.where for item in refinement.centre_misses(run, refinement.FINAL))
    assert [bench for _, bench, _ in refinement.wanted_points(run)] == [run.benches[ENABLE_FALL]]


# The missing edge in the library header

ENABLE_CELL = """library (erta_enable) {
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        %s
      }
    }
  }
}
"""
FALL_TABLE = 'cell_fall (scalar) { values ("0.1"); }'
RISE_TABLE = 'cell_rise (scalar) { values ("0.1"); }'


def unnamed(comment, cell, entries):
    """The (table label, edge) of entries that the header comment does not name as an edge with no path."""
    found = []
    for label, edge in sorted(entries):
        name = f"{cell} has no {label} {edge} table "
        start = comment.find(name)
        end = comment.find(" has no ", start + len(name))
        if start < 0 or "OpenSTA times no path through that edge" not in comment[start:end if end > 0 else None]:
            found.append((label, edge))
    return found


def written_libraries():
    """(path, cells, age) of every written library of the CI sample, fresh and aged, that holds a cell with a
    table left out."""
    ages = [None, *tomllib.loads((ROOT / "config" / "ci.toml").read_text()).get("ages", [])]
    found = []
    for corner in sample_corners():
        for age in ages:
            place = at(BUILD, corner, age)
            found.append((place.library, sorted(left_out()), age))
            found += [(place.cell_library(cell), [cell], age) for cell in sorted(left_out())]
    return found


def test_every_written_library_names_its_missing_edges_and_its_ageing_assumptions():
    assert left_out(), "config/left_out.toml leaves nothing out, so this test reads no header"
    assert any(age for _, _, age in written_libraries()), "the CI sample has no aged corner, so no block is read"
    for path, cells, age in written_libraries():
        library = parse_file(path)
        comment = str(library.get("comment"))
        for cell in cells:
            assert library.group("cell", cell) is not None, f"{path} has no {cell}"
            assert unnamed(comment, cell, left_out()[cell]) == [], f"{path}: {comment}"
        # An aged library states dVmax, tau and beta as assumptions, merged or per cell
        if age:
            block = " ".join(assumptions(load(), age)).replace('"', "'")
            assert block in comment and "illustrative" in block, f"{path}: {comment}"


def test_header_names_the_enable_rise_of_sg13g2_ebufn_2():
    cell = parse_text(ENABLE_CELL % FALL_TABLE).group("cell", "sg13g2_ebufn_2")
    notes = left_out_notes(cell, {("TE_B->Z three_state_enable", "rise")})
    assert notes == ["sg13g2_ebufn_2 has no TE_B->Z three_state_enable rise table (TE_B falling to Z rising), which "
                     "config/left_out.toml leaves out, so OpenSTA times no path through that edge and gives no warning."]
    assert unnamed(" ".join(["Fresh, no ageing.", *notes]), "sg13g2_ebufn_2", left_out()["sg13g2_ebufn_2"]) == []


def test_header_without_the_named_edge_fails():
    entries = {("TE_B->Z three_state_enable", "rise")}
    cell = parse_text(ENABLE_CELL % FALL_TABLE).group("cell", "sg13g2_ebufn_2")
    named = " ".join(left_out_notes(cell, entries))
    assert unnamed(named, "sg13g2_ebufn_2", entries) == []
    assert unnamed("Fresh, no ageing.", "sg13g2_ebufn_2", entries) == sorted(entries)
    assert unnamed(named.replace(" rise table", " fall table"), "sg13g2_ebufn_2", entries) == sorted(entries)
    assert unnamed(named.replace("OpenSTA times no path", "OpenSTA times it"), "sg13g2_ebufn_2", entries) == \
        sorted(entries)


def test_header_of_a_cell_that_still_holds_the_table_fails():
    cell = parse_text(ENABLE_CELL % f"{RISE_TABLE} {FALL_TABLE}").group("cell", "sg13g2_ebufn_2")
    with pytest.raises(LibertyError, match="holds its cell_rise table"):
        left_out_notes(cell, {("TE_B->Z three_state_enable", "rise")})


def test_merge_refuses_a_cell_that_still_holds_a_table_left_out(tmp_path, capsys):
    corner = "slow_1p08V_125C"
    place = at(tmp_path, corner)
    place.cells.mkdir(parents=True)
    place.cell_library("sg13g2_ebufn_2").write_text(ENABLE_CELL % f"{RISE_TABLE} {FALL_TABLE}")
    assert cli.main(["merge", "--corner", corner, "--cells", "sg13g2_ebufn_2", "--build", str(tmp_path)]) == 2
    assert "holds its cell_rise table" in capsys.readouterr().err
    assert not place.library.exists()
