import re
import tomllib
from pathlib import Path

import pytest

from erta.build import DEFAULT, Build, at, library_name, place_name

ROOT = Path(__file__).resolve().parent.parent


def test_fresh_corner():
    place = at("build", "slow_1p08V_125C")
    assert place.name == "slow_1p08V_125C"
    assert place.netlist("sg13g2_inv_1") == Path("build/netlist/slow_1p08V_125C/sg13g2_inv_1.sp")
    assert place.cells == Path("build/cells/slow_1p08V_125C")
    assert [place.cell_library("sg13g2_inv_1").name, place.cell_miss("sg13g2_inv_1").name,
            place.cell_summary("sg13g2_inv_1").name] == ["sg13g2_inv_1.lib", "sg13g2_inv_1.miss", "sg13g2_inv_1.json"]
    assert place.library == Path("build/lib/erta_slow_1p08V_125C.lib")
    assert place.derate("sg13g2_inv_1") == Path("build/derate/slow_1p08V_125C/sg13g2_inv_1.csv")
    assert place.checks == Path("build/checks/slow_1p08V_125C")
    assert place.path("ci") == Path("build/paths/slow_1p08V_125C/ci")


def test_aged_corner_is_named_after_its_fresh_corner_and_age():
    place = at("build", "slow_1p08V_125C", "10y")
    assert place.name == "slow_1p08V_125C_10y" == place_name("slow_1p08V_125C", "10y")
    assert place.library_name == "erta_slow_1p08V_125C_10y" == library_name("slow_1p08V_125C", "10y")
    assert place.netlist("sg13g2_inv_1") == Path("build/netlist/slow_1p08V_125C_10y/sg13g2_inv_1.sp")
    assert place.library == Path("build/lib/erta_slow_1p08V_125C_10y.lib")
    assert place.derate("sg13g2_buf_8") == Path("build/derate/slow_1p08V_125C_10y/sg13g2_buf_8.csv")
    assert at("build", "slow_1p08V_125C", "10y") != at("build", "slow_1p08V_125C")


def test_folders_shared_by_every_corner(tmp_path):
    build = Build(tmp_path)
    assert (build.cache, build.run, build.checks_run, build.sta) == (
        tmp_path / "cache", tmp_path / "run", tmp_path / "checks" / "run", tmp_path / "checks" / "sta")
    assert (build.signoff, build.reports, build.bench) == (tmp_path / "signoff", tmp_path / "reports", tmp_path / "bench")
    assert Build().root == DEFAULT == Path("build")
    assert Build("elsewhere").root == Path("elsewhere")


def test_makefile_writes_the_files_where_the_layout_has_them():
    text = (ROOT / "Makefile").read_text()
    place = at("build", "slow_1p08V_125C")
    library = re.search(r"^\$\(LIBS\): (\$\(BUILD\)/\S+%\S*):", text, re.M)
    cell = re.search(r"^(\$\(BUILD\)/cells/%\.json):", text, re.M)
    assert library and cell, "Makefile: no library rule or no cell rule under $(BUILD)"
    made = library.group(1).replace("$(BUILD)", "build").replace("%", "slow_1p08V_125C")
    assert Path(made) == place.library
    made = cell.group(1).replace("$(BUILD)", "build").replace("%", "slow_1p08V_125C/sg13g2_inv_1")
    assert Path(made) == place.cell_summary("sg13g2_inv_1")


@pytest.mark.parametrize("name, age, scaled", [("fresh", None, False), ("erta", "10y", False), ("scale", "3y", True)])
def test_signoff_reads_the_files_the_layout_writes(name, age, scaled):
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    place = at("build", "slow_1p08V_125C", age, scaled=scaled)
    pattern = config["library"]["netlist"]
    assert Path(pattern.format(corner=place.name, cell="sg13g2_inv_1")) == place.netlist("sg13g2_inv_1")
    libraries = [Path(path) for corner in config["corner"] for path in corner["lib"]]
    # The scaled cells of the scale check are judged one file per cell, and are not merged
    assert (place.library in libraries) != scaled
    assert place.cells / "*.lib" in libraries


def test_the_two_ci_configurations_judge_the_sample_cells_of_their_corners():
    sample = tomllib.loads((ROOT / "config" / "ci.toml").read_text())
    fresh = tomllib.loads((ROOT / "signoff" / "fresh.toml").read_text())
    aged = tomllib.loads((ROOT / "signoff" / "erta.toml").read_text())
    assert set(fresh["library"]["cells"]) == set(sample["cells"])
    assert set(aged["library"]["cells"]) == set(sample["cells"]) - set(sample["fresh_only"])
    assert {corner["name"] for corner in aged["corner"]} == {
        name for age in sample["ages"] for corner in sample["corners"] for name in (f"{corner}_{age}", f"{corner}_{age}_cells")}
    assert all("unlike_kit" in corner for corner in aged["corner"])
    scaled = tomllib.loads((ROOT / "signoff" / "scale.toml").read_text())
    assert set(scaled["library"]["cells"]) == set(sample["scale_cells"])
    assert {corner["name"] for corner in scaled["corner"]} == {
        f"{corner}_{sample['check_ages'][-1]}_scaled" for corner in sample["corners"]}


@pytest.mark.parametrize("age", ["", None])
def test_no_age_is_the_fresh_corner(age):
    assert at("build", "typ_1p20V_25C", age).name == "typ_1p20V_25C"
