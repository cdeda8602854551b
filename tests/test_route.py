import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from erta.ageing.route import (ABSOLUTE, RELATIVE, aged_shifts, checked, delvto_netlist, judge, judge_sign, main,
                               measure, wrappers)
from erta.ageing.run import age
from erta.build import at
from erta.checks import CheckError
from erta.kit import Kit

CORNER = "slow_1p08V_125C"
CELL = "sg13g2_o21ai_1"
AGE = "10y"
STATES = ["A1->Y when !A2&B1", "A2->Y when !A1&B1", "B1->Y when !A1&A2", "B1->Y when A1&!A2", "B1->Y when A1&A2"]
PICOSECOND = 1e-12


def quiet(*_):
    pass


# Judge

@pytest.mark.parametrize("aged, other, missed", [
    # 1% decides above 50 ps
    (100 * PICOSECOND, 100 * PICOSECOND * (1 + RELATIVE) * 1.0001, True),
    (100 * PICOSECOND, 100 * PICOSECOND * (1 + RELATIVE) * 0.9999, False),
    (100 * PICOSECOND, 100 * PICOSECOND / ((1 + RELATIVE) * 1.0001), True),
    (100 * PICOSECOND, 100 * PICOSECOND / ((1 + RELATIVE) * 0.9999), False),
    # 0.5 ps decides below 50 ps
    (20 * PICOSECOND, 20 * PICOSECOND + ABSOLUTE * 1.02, True),
    (20 * PICOSECOND, 20 * PICOSECOND + ABSOLUTE * 0.98, False),
    (20 * PICOSECOND, 20 * PICOSECOND - ABSOLUTE * 1.02, True),
    (20 * PICOSECOND, 20 * PICOSECOND - ABSOLUTE * 0.98, False),
])
def test_judge_takes_the_larger_bound_in_either_order(aged, other, missed):
    assert bool(judge(aged, other)) is missed
    assert bool(judge(other, aged)) is missed


@pytest.mark.parametrize("aged, other", [(math.nan, 1e-10), (1e-10, None), (0.0, 1e-10), (-1e-10, 1e-10),
                                         (1e-10, math.inf)])
def test_judge_refuses_a_delay_that_is_not_a_positive_number(aged, other):
    with pytest.raises(CheckError):
        judge(aged, other)
    with pytest.raises(CheckError):
        judge(other, aged)


# Sign of delvto

def test_sign_follows_the_shift_that_lowers_the_current():
    assert judge_sign("nmos", 1e-4, 0.9e-4, 1.1e-4) == 1
    assert judge_sign("pmos", -1e-4, -1.1e-4, -0.9e-4) == -1


@pytest.mark.parametrize("fresh, plus, minus", [
    (1e-4, 1e-4, 1e-4),
    (1e-4, 1.1e-4, 1.2e-4),
    (1e-4, 0.9e-4, 0.8e-4),
    (1e-4, math.nan, 0.9e-4),
])
def test_sign_check_fails_when_the_current_does_not_fall_one_way(fresh, plus, minus):
    with pytest.raises(CheckError, match="does not fall|not a number"):
        judge_sign("nmos", fresh, plus, minus)


# Wrapper copies

@pytest.fixture
def models(tmp_path):
    """A copy of the two model files the slow section reads, which a test can garble."""
    kit = Kit()
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib"):
        shutil.copy(kit.models / name, folder / name)
    return folder


def test_wrappers_of_the_kit_take_delvto_and_read_the_kits_parameters():
    kit = Kit()
    text = wrappers(kit.models, "mos_ss")
    assert len(re.findall(r"^\.subckt sg13_lv_[np]mos_delvto d g s b$", text, re.M)) == 2
    assert text.count("delvto=delvto") == 12
    assert len(re.findall(r"\bdelvto=0\b", text)) == 2
    assert text.count(f"\"{(kit.models / 'sg13g2_moslv_parm.lib').resolve()}\"") == 2


@pytest.mark.parametrize("garble, message", [
    (lambda folder: (folder / "sg13g2_moslv_mod.lib").unlink(), "cannot read"),
    (lambda folder: (folder / "cornerMOSlv.lib").unlink(), "cannot read"),
    (lambda folder: _edit(folder / "cornerMOSlv.lib", ".ENDL mos_ss", ""), "no section mos_ss"),
    (lambda folder: _edit(folder / "sg13g2_moslv_mod.lib", "+ delvto=0", "+ delvto=0.0", 1), "fix it once"),
    (lambda folder: _edit(folder / "sg13g2_moslv_mod.lib", ".subckt sg13_lv_pmos", ".subckt sg13_lv_pfet"),
     "defines no sg13_lv_pmos"),
])
def test_missing_or_garbled_wrapper_fails(models, garble, message):
    garble(models)
    with pytest.raises(CheckError, match=message):
        wrappers(models, "mos_ss")


def _edit(path, old, new, count=-1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


# Netlists

@pytest.fixture(scope="module")
def aged_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("route")
    age(CORNER, [CELL], [AGE], build=build, workers=2, log=quiet)
    return build


def aged_text(build):
    return at(build, CORNER, AGE).netlist(CELL).read_text()


def test_delvto_netlist_gives_each_device_its_own_shift(aged_build, tmp_path):
    shifts = aged_shifts(aged_text(aged_build), CELL, AGE, CORNER)
    wrapper = tmp_path / "wrappers.lib"
    wrapper.write_text("* stand-in\n")
    text = delvto_netlist(Kit().subckt(CELL), CELL, shifts, {"nmos": 1, "pmos": -1}, wrapper)
    assert re.search(r"^XP1 Y A2 net14 VDD sg13_lv_pmos_delvto .* delvto=-0\.0165661$", text, re.M)
    assert re.search(r"^XN1 Y B1 net1 VSS sg13_lv_nmos_delvto .* delvto=0\.0071742$", text, re.M)


@pytest.mark.parametrize("old, new, message", [
    ("aged to 10y", "aged to 3y", "does not begin"),
    ("* device  type", "* name  type", "no table of shifts"),
    ("* XN1     nmos  0.375     7.1742", "* XN1     nmos  0.375", "cannot read the header row"),
    ("* XN1     nmos  0.375     7.1742", "* XN1     nmos  0.375     seven", "cannot read the header row"),
    ("* XN1     nmos  0.375     7.1742", "* XN1     nmos  0.375     -7.1742", "out of place"),
    ("* XN1     nmos  0.375     7.1742", "* XN1     pmos  0.375     7.1742", "NMOS in the kit's subckt"),
    ("* XN1     nmos  0.375     7.1742", "* XN9     nmos  0.375     7.1742", "differ"),
])
def test_garbled_aged_netlist_fails(aged_build, old, new, message):
    text = aged_text(aged_build)
    assert old in text
    with pytest.raises(CheckError, match=message):
        checked(Kit().subckt(CELL), CELL, aged_shifts(text.replace(old, new), CELL, AGE, CORNER))


def test_missing_aged_netlist_fails_before_anything_runs(tmp_path, capsys):
    assert main(["--corner", CORNER, "--cells", CELL, "--age", AGE, "--build", str(tmp_path)]) == 2
    assert "erta age writes it" in capsys.readouterr().err
    assert not (tmp_path / "checks").exists()


# Real runs

def test_both_routes_agree_on_every_state_of_o21ai(aged_build):
    result = measure(CORNER, [CELL], AGE, aged_build, workers=2, log=quiet)
    assert result.signs == {"nmos": 1, "pmos": 1}
    arcs = result.cells[CELL]
    assert [arc.key for arc in arcs] == STATES
    for arc in arcs:
        assert set(arc.delays) == {"delay_rise", "delay_fall"}
    assert result.misses == []


def test_source_on_the_wrong_side_of_the_gate_fails(aged_build, tmp_path, capsys):
    # Both nodes of every Vaged source swapped, so each aged device gets stronger
    lines = []
    for line in aged_text(aged_build).splitlines():
        words = line.split()
        if words and words[0].startswith("Vaged_"):
            words[1], words[2] = words[2], words[1]
            line = " ".join(words)
        lines.append(line)
    path = at(tmp_path, CORNER, AGE).netlist(CELL)
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")
    assert main(["--corner", CORNER, "--cells", CELL, "--age", AGE, "--build", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert printed.count("MISS ") == 2 * len(STATES)


def test_both_routes_agree_on_every_arc_of_the_aged_ci_cells(tmp_path):
    # One grid point per arc, every side state, on each cell of the CI sample that the ageing flow ages
    sample = tomllib.loads((Path(__file__).resolve().parent.parent / "config" / "ci.toml").read_text())
    cells = [cell for cell in sample["cells"] if cell not in sample.get("fresh_only", [])]
    age(CORNER, cells, [AGE], build=tmp_path, workers=2, log=quiet)
    result = measure(CORNER, cells, AGE, tmp_path, workers=2, log=quiet)
    assert set(result.cells) == set(cells)
    assert all(result.cells[cell] for cell in cells)
    assert result.misses == []
