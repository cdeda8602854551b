import re
import tomllib
from pathlib import Path

import pytest

from erta.checks import CheckError, corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"
# The CI library, its aged corner, and a second corner of sg13g2_mux4_1 (make corner-sample), whose timing
# groups of several side states the aged corner lacks
BUILT = ROOT / "build" / "lib" / "erta_slow_1p08V_125C.lib"
SECOND = CASES / "erta_typ_1p20V_25C.lib"
SAMPLE = tomllib.loads((ROOT / "config" / "ci.toml").read_text())
AGED = [ROOT / "build" / "lib" / f"erta_slow_1p08V_125C_{age}.lib" for age in SAMPLE["ages"]]

CELL = "erta_test_xnor2"
WHEN_B = (CELL, "A", "Y", "B")
WHEN_NOT_B = (CELL, "A", "Y", "!B")
MERGED = (CELL, "A", "Y", "!B|B")
PS = 1e-12


def measure(tmp_path, *names, **options):
    return corners.measure([CASES / name for name in names], folder=tmp_path / "sta", **options)


def delays(result, corner):
    return {(source, sink): value for (name, source, sink), value in result.delays.items() if name == corner}


def not_found(first, second, pin="A"):
    return (f"Warning 1111: cell {first}/{CELL} {pin} -> Y timing group combinational not found in cell "
            f"{second}/{CELL}.")


def fake_sta(tmp_path, body):
    path = tmp_path / "fake_sta"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


def clean_log(tmp_path):
    measure(tmp_path / "clean", "typ.lib", "slow.lib", arc=WHEN_B)
    return (tmp_path / "clean" / "sta" / "sta.log").read_text()


# Libraries that agree

@pytest.mark.parametrize("arc, typ, slow", [
    (WHEN_B, {("^", "^"): 100, ("v", "v"): 90}, {("^", "^"): 200, ("v", "v"): 180}),
    (None, {("^", "v"): 120, ("v", "^"): 110}, {("^", "v"): 240, ("v", "^"): 220}),
])
def test_same_when_lists_read_clean_and_each_corner_keeps_its_own_table(tmp_path, arc, typ, slow):
    result = measure(tmp_path, "typ.lib", "slow.lib", arc=arc)
    assert result.warnings == []
    assert result.cells == [CELL] and result.left_out == {}
    for corner, expected in (("erta_test_typ", typ), ("erta_test_slow", slow)):
        found = delays(result, corner)
        assert found.keys() == expected.keys()
        for key, value in expected.items():
            assert found[key] == pytest.approx(value * PS, rel=1e-6), (corner, key)
    netlist = (tmp_path / "sta" / "erta_corners.v").read_text()
    assert f"{CELL} u1 (.A(u1_A), .B(u1_B), .Y(u1_Y));" in netlist


def test_corners_keep_their_own_tables_in_either_order(tmp_path):
    result = measure(tmp_path, "slow.lib", "typ.lib", arc=WHEN_B)
    assert result.warnings == []
    assert delays(result, "erta_test_slow")[("^", "^")] == pytest.approx(200 * PS, rel=1e-6)
    assert delays(result, "erta_test_typ")[("^", "^")] == pytest.approx(100 * PS, rel=1e-6)


def test_timing_groups_in_another_order_read_clean(tmp_path):
    # OpenSTA pairs timing groups by pins, role, when and sdf_cond, not by their place in the cell.
    result = measure(tmp_path, "typ.lib", "slow_reordered.lib", arc=WHEN_B)
    assert result.warnings == []
    assert delays(result, "erta_test_slow") == pytest.approx({("^", "^"): 200 * PS, ("v", "v"): 180 * PS}, rel=1e-6)


def test_a_group_merged_at_both_corners_reads_clean(tmp_path):
    result = measure(tmp_path, "typ_merged.lib", "slow_merged.lib", arc=MERGED)
    assert result.warnings == []
    for corner, rise, fall in (("erta_test_typ", 115, 125), ("erta_test_slow", 230, 250)):
        found = delays(result, corner)
        assert found == pytest.approx({("^", "^"): rise * PS, ("v", "^"): rise * PS,
                                       ("^", "v"): fall * PS, ("v", "v"): fall * PS}, rel=1e-6), corner


# Libraries that differ

def test_a_group_merged_at_one_corner_warns_and_that_corner_reads_the_first_table(tmp_path):
    result = measure(tmp_path, "typ.lib", "slow_merged.lib", arc=WHEN_B)
    assert set(result.warnings) == {not_found("erta_test_typ", "erta_test_slow"),
                                    not_found("erta_test_slow", "erta_test_typ")}
    # The slow corner's own tables hold 200 and 180 ps for this group, which it no longer has.
    assert delays(result, "erta_test_slow") == pytest.approx({("^", "^"): 100 * PS, ("v", "v"): 90 * PS}, rel=1e-6)


def test_terms_of_a_when_in_another_order_warn(tmp_path):
    result = measure(tmp_path, "typ_merged.lib", "slow_merged_swapped.lib", arc=MERGED)
    assert set(result.warnings) == {not_found("erta_test_typ", "erta_test_slow"),
                                    not_found("erta_test_slow", "erta_test_typ")}


def test_a_when_on_a_pin_the_cell_lacks_warns(tmp_path):
    result = measure(tmp_path, "typ.lib", "slow_unknown_pin.lib", arc=WHEN_B)
    assert any(line.startswith("Warning 1130: ") and line.endswith("when references unknown port C.")
               for line in result.warnings), result.warnings
    assert not_found("erta_test_typ", "erta_test_slow", "B") in result.warnings


@pytest.mark.parametrize("names, status, printed", [
    (("typ.lib", "slow.lib"), 0, "0 warnings or errors"),
    (("typ.lib", "slow_merged.lib"), 1, f"MISS {not_found('erta_test_typ', 'erta_test_slow')}"),
    (("typ.lib", "missing.lib"), 2, "library not found"),
])
def test_exit_status(tmp_path, capsys, names, status, printed):
    arguments = [word for name in names for word in ("--library", str(CASES / name))]
    assert corners.main([*arguments, "--folder", str(tmp_path)]) == status
    output = capsys.readouterr()
    assert printed in output.out + output.err


# Inputs the check cannot read

@pytest.mark.parametrize("name, message", [
    ("missing.lib", "library not found"),
    ("slow_truncated.lib", "cannot read"),
])
def test_missing_or_garbled_library_fails(tmp_path, name, message):
    with pytest.raises(CheckError, match=message):
        measure(tmp_path, "typ.lib", name)


def test_one_library_fails(tmp_path):
    with pytest.raises(CheckError, match="two or more"):
        measure(tmp_path, "typ.lib")


def test_the_same_library_twice_fails(tmp_path):
    with pytest.raises(CheckError, match="a second library named erta_test_typ"):
        measure(tmp_path, "typ.lib", "typ.lib")


def test_libraries_that_share_no_cell_fail(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text((CASES / "slow.lib").read_text().replace(CELL, "erta_test_other"))
    with pytest.raises(CheckError, match="share no cell"):
        corners.measure([CASES / "typ.lib", other], folder=tmp_path / "sta")


def test_libraries_without_a_when_group_fail(tmp_path):
    paths = []
    for name in ("typ.lib", "slow.lib"):
        text = "".join(line for line in (CASES / name).read_text().splitlines(keepends=True)
                       if not line.strip().startswith(("when", "sdf_cond")))
        paths.append(tmp_path / name)
        paths[-1].write_text(text)
    with pytest.raises(CheckError, match="no shared cell has a timing group with when"):
        corners.measure(paths, folder=tmp_path / "sta")


def test_an_arc_the_first_library_lacks_fails(tmp_path):
    with pytest.raises(CheckError, match="no timing group erta_test_xnor2 A -> Y when A"):
        measure(tmp_path, "typ.lib", "slow.lib", arc=(CELL, "A", "Y", "A"))


# OpenSTA itself

def test_missing_opensta_fails(tmp_path):
    with pytest.raises(CheckError, match="OpenSTA not found"):
        measure(tmp_path, "typ.lib", "slow.lib", sta=tmp_path / "sta")


def test_opensta_past_its_time_fails(tmp_path):
    with pytest.raises(CheckError, match="did not finish"):
        measure(tmp_path, "typ.lib", "slow.lib", sta=fake_sta(tmp_path, "exec sleep 30"), timeout=1)


def test_opensta_crash_fails(tmp_path):
    with pytest.raises(CheckError, match="exited with -11"):
        measure(tmp_path, "typ.lib", "slow.lib", sta=fake_sta(tmp_path, "kill -SEGV $$"))


def test_output_cut_short_fails(tmp_path):
    (tmp_path / "log.txt").write_text(clean_log(tmp_path).replace("erta end\n", ""))
    with pytest.raises(CheckError, match="no end marker"):
        measure(tmp_path, "typ.lib", "slow.lib", arc=WHEN_B, sta=fake_sta(tmp_path, f"cat {tmp_path / 'log.txt'}"))


def test_an_error_line_in_a_full_report_is_a_miss(tmp_path):
    lines = clean_log(tmp_path).splitlines(keepends=True)
    lines.insert(len(lines) // 2, "Error: 1234 made up for the test\n")
    (tmp_path / "log.txt").write_text("".join(lines))
    result = measure(tmp_path, "typ.lib", "slow.lib", arc=WHEN_B, sta=fake_sta(tmp_path, f"cat {tmp_path / 'log.txt'}"))
    assert result.warnings == ["Error: 1234 made up for the test"]


def test_other_text_on_stderr_fails(tmp_path):
    (tmp_path / "log.txt").write_text(clean_log(tmp_path))
    body = f"cat {tmp_path / 'log.txt'}\necho 'Segmentation fault in a child' >&2"
    with pytest.raises(CheckError, match="wrote to stderr"):
        measure(tmp_path, "typ.lib", "slow.lib", arc=WHEN_B, sta=fake_sta(tmp_path, body))


# Reading the arcs

ARC = corners.Arc(CELL, "A", "Y", "B")
SECTIONS = "erta checks typ\ndata arrival time\nerta checks slow\ndata arrival time\nerta arcs\n{arcs}erta end\n"


@pytest.mark.parametrize("arcs, message", [
    ("erta arc {B} ^ ^ 1e-10 1e-10 2e-10\n", "not a minimum and a maximum"),
    ("erta arc {B} ^ ^ 1e-10 1e-10 2e-10 x\n", "not a minimum and a maximum"),
    ("erta arc {B} ^ ^ 1e-10 1e-10 2e-10 2e-10\nerta arc {B} ^ ^ 1e-10 1e-10 2e-10 2e-10\n", "two"),
    ("erta arc {!B} ^ v 1e-10 1e-10 2e-10 2e-10\n", "no arc"),
    ("erta arc B ^ ^ 1e-10 1e-10 2e-10 2e-10\n", "not one we read"),
])
def test_arcs_that_cannot_be_read_fail(arcs, message):
    with pytest.raises(CheckError, match=message):
        corners.parse(SECTIONS.format(arcs=arcs), ["typ", "slow"], ARC, [])


def test_arcs_take_each_corners_maximum():
    text = SECTIONS.format(arcs="erta arc {B} ^ ^ 1e-10 1.5e-10 2e-10 2.5e-10\n")
    assert corners.parse(text, ["typ", "slow"], ARC, []) == {("typ", "^", "^"): 1.5e-10, ("slow", "^", "^"): 2.5e-10}


def test_a_corner_without_a_path_fails():
    text = SECTIONS.format(arcs="").replace("erta checks slow\ndata arrival time\n", "erta checks slow\n")
    with pytest.raises(CheckError, match="no path at corner slow"):
        corners.parse(text, ["typ", "slow"], ARC, [])


# The CI library and a second corner of its cells

def test_ci_library_and_a_second_corner_read_clean(tmp_path):
    result = corners.measure([BUILT, SECOND], folder=tmp_path)
    assert result.warnings == [], "\n".join(result.warnings)
    # The second corner holds the cells of corner_sample, and no other is missing
    sample = SAMPLE
    assert set(result.cells) == set(sample["corner_sample"]), result.cells
    assert set(result.left_out) == set(sample["cells"]) - set(sample["corner_sample"]), result.left_out
    # Timing groups of several side states were read at both corners
    assert "|" in "".join(arc.when for arc, _ in corners.when_groups(corners.read_library(SECOND), result.cells))
    slow, typical = delays(result, "erta_slow_1p08V_125C"), delays(result, "erta_typ_1p20V_25C")
    assert slow and slow.keys() == typical.keys()
    for key in slow:
        assert slow[key] > typical[key], (result.arc, key, slow[key], typical[key])


def test_fresh_and_aged_ci_libraries_read_clean_as_two_corners(tmp_path):
    result = corners.measure([BUILT, *AGED], folder=tmp_path)
    assert result.warnings == [], "\n".join(result.warnings)
    aged_cells = [cell for cell in SAMPLE["cells"] if cell not in SAMPLE["fresh_only"]]
    assert set(result.cells) == set(aged_cells), result.cells
    assert set(result.left_out) == set(SAMPLE["fresh_only"]), result.left_out
    fresh = delays(result, "erta_slow_1p08V_125C")
    for age in SAMPLE["ages"]:
        aged = delays(result, f"erta_slow_1p08V_125C_{age}")
        assert fresh and aged.keys() == fresh.keys()
        # Each corner keeps its own table: ageing only slows the arc
        for key in fresh:
            assert aged[key] > fresh[key], (result.arc, key, fresh[key], aged[key])


# The committed second corner is a small generated file

SAMPLE_BYTES = 100_000
GENERATED = re.compile(r"/\* Generated by make corner-sample from the full run of commit [0-9a-f]{7,40}: .* \*/")


def sample_problems(path):
    path = Path(path)
    if not path.is_file():
        return [f"{path} is missing"]
    problems = []
    if path.stat().st_size >= SAMPLE_BYTES:
        problems.append(f"{path} has {path.stat().st_size} bytes, not under {SAMPLE_BYTES}")
    first = path.read_text().partition("\n")[0]
    if not GENERATED.fullmatch(first):
        problems.append(f"{path} does not begin with the line that make corner-sample writes: {first[:100]!r}")
    return problems


def test_second_corner_is_small_and_says_how_it_was_made():
    assert sample_problems(SECOND) == []


@pytest.mark.parametrize("size, first, problems", [
    (SAMPLE_BYTES - 1, "ok", 0),
    (SAMPLE_BYTES, "ok", 1),
    (SAMPLE_BYTES - 1, "/* Written from the full run of commit 75bb970 */", 1),
    (SAMPLE_BYTES - 1, "/* Generated by make corner-sample from the full run of commit : cells */", 1),
    (200, "", 1),
])
def test_a_sample_too_large_or_without_its_line_fails(tmp_path, size, first, problems):
    line = SECOND.read_text().partition("\n")[0] if first == "ok" else first
    text = line + "\nlibrary (erta_typ_1p20V_25C) {\n}\n"
    path = tmp_path / "sample.lib"
    path.write_text(text + " " * (size - len(text)))
    assert path.stat().st_size == size
    assert len(sample_problems(path)) == problems, sample_problems(path)


def test_a_missing_sample_fails(tmp_path):
    assert sample_problems(tmp_path / "none.lib") == [f"{tmp_path / 'none.lib'} is missing"]


def test_relative_build_folder_and_library_paths(tmp_path, monkeypatch):
    # make full runs the check from the project's root with build/ and the libraries given relative to it
    for name in ("typ.lib", "slow.lib"):
        (tmp_path / name).write_text((CASES / name).read_text())
    monkeypatch.chdir(tmp_path)
    result = corners.measure(["typ.lib", "slow.lib"], build=Path("build"))
    assert result.warnings == [] and result.folder == tmp_path / "build" / "checks" / "sta" / "corners"
