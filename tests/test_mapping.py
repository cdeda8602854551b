"""Yosys mapping of synth/mapping_demo.v onto every written library, and what it must refuse."""

import os
import re
import shutil
from pathlib import Path

import pytest

from erta import mapping
from erta.cli import main as erta
from erta.corners import corner
from erta.kit import Kit
from erta.mapping import REQUIRED, TRISTATE, MappingError, check_netlist, library_cells, map_design

ROOT = Path(__file__).resolve().parent.parent
WRITTEN = ROOT / "build" / "lib"
CASES = Path(__file__).parent / "cases" / "mapping"

# Kit cells for the refusal cases only, never in place of a written library
NINE = ("sg13g2_a221oi_1", "sg13g2_mux4_1", "sg13g2_xnor2_1", "sg13g2_o21ai_1", "sg13g2_buf_8",
        TRISTATE, "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")


def kit_subset(folder, cells, name):
    kit = Kit(pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"))
    source = kit.liberty_path(corner("slow_1p08V_125C"))
    out = folder / f"{name}.lib"
    assert erta(["subset", str(source), "--cells", *cells, "-o", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def nine(tmp_path_factory):
    return kit_subset(tmp_path_factory.mktemp("kit"), NINE, "nine")


@pytest.fixture(scope="module")
def mapped(nine, tmp_path_factory):
    return map_design(nine, tmp_path_factory.mktemp("mapped"))


def edited(result, folder, old, new):
    text = result.netlist.read_text()
    assert old in text, f"{old!r} not in {result.netlist}"
    path = folder / "edited.v"
    path.write_text(text.replace(old, new, 1))
    return path


def instance(text, kind, net):
    """The text of the one instance of kind that connects to net."""
    found = [match.group(0) for match in re.finditer(rf"  {kind} \S+ \([^;]*?\);\n", text)
             if f"({net})" in match.group(0)]
    assert len(found) == 1, (kind, net, found)
    return found[0]


# Written libraries

def test_every_written_library_maps(tmp_path):
    libraries = sorted(WRITTEN.glob("*.lib"))
    assert libraries, f"no library under {WRITTEN}; make writes them before the tests"

    failures = []
    for library in libraries:
        try:
            result = map_design(library, tmp_path)
        except MappingError as error:
            failures.append(str(error))
            continue
        assert result.counts.get(TRISTATE) == 2, result.counts
        assert set(result.counts) <= library_cells(library)
    assert not failures, "\n".join(failures)


# Kit subset, as a reference for the refusal cases

def test_kit_subset_maps_and_checks(nine, mapped, tmp_path):
    assert mapped.counts[TRISTATE] == 2
    assert sum(mapped.counts.values()) >= 5
    assert check_netlist(nine, mapped.netlist, tmp_path) == mapped.counts


def test_the_same_library_maps_twice_alike(nine, mapped, tmp_path):
    assert map_design(nine, tmp_path).counts == mapped.counts


# Libraries

@pytest.mark.parametrize("cell", REQUIRED)
def test_a_library_without_a_required_cell_is_refused(cell, tmp_path):
    library = kit_subset(tmp_path, [name for name in NINE if name != cell], f"without_{cell}")
    with pytest.raises(MappingError, match=rf"without_{cell}\.lib: no cell {cell}\b"):
        map_design(library, tmp_path)


def test_an_abc_failure_is_an_error(tmp_path):
    # No two-input NAND or NOR, so ABC asserts
    library = kit_subset(tmp_path, ["sg13g2_inv_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1", "sg13g2_buf_8", TRISTATE],
                         "five")
    with pytest.raises(MappingError, match=r"five\.lib: .*(ABC|Assertion)"):
        map_design(library, tmp_path, required=())


def test_a_missing_library_is_an_error(tmp_path):
    with pytest.raises(MappingError, match="absent.lib: cannot read the library"):
        map_design(tmp_path / "absent.lib", tmp_path)


def test_a_garbled_library_is_an_error(nine, tmp_path):
    text = nine.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(MappingError, match="garbled.lib: cannot read the library"):
        map_design(garbled, tmp_path)


def test_a_library_that_is_not_a_library_is_an_error(tmp_path):
    cell = tmp_path / "cell.lib"
    cell.write_text("cell (sg13g2_inv_1) {\n  area : 1;\n}\n")
    with pytest.raises(MappingError, match="cell.lib: top group is cell"):
        map_design(cell, tmp_path)


# Designs

def test_a_register_stays_unmapped(nine, tmp_path):
    with pytest.raises(MappingError, match=r"unmapped cells \$_DFF_P_"):
        map_design(nine, tmp_path, design=CASES / "register.v")


def test_a_garbled_design_is_an_error(nine, tmp_path):
    design = tmp_path / "garbled.v"
    design.write_text("module garbled (input a, output y);\n  assign y = a &;\nendmodule\n")
    with pytest.raises(MappingError, match=r"nine.lib: yosys -s map.ys failed: design.v:2: ERROR: syntax error"):
        map_design(nine, tmp_path, design=design)


def test_a_missing_design_is_an_error(nine, tmp_path):
    with pytest.raises(MappingError, match="absent.v: design not found"):
        map_design(nine, tmp_path, design=tmp_path / "absent.v")


# Edited netlists

def test_a_cell_outside_the_library_is_refused(nine, mapped, tmp_path):
    netlist = edited(mapped, tmp_path, "sg13g2_inv_1 ", "sg13g2_inv_2 ")
    with pytest.raises(MappingError, match="uses sg13g2_inv_2, which the library does not hold"):
        check_netlist(nine, netlist, tmp_path)


def test_a_generic_gate_left_in_the_netlist_is_refused(nine, mapped, tmp_path):
    netlist = edited(mapped, tmp_path, "endmodule", "  wire spare;\n  assign spare = ~a;\nendmodule")
    with pytest.raises(MappingError, match=r"unmapped cells \$not"):
        check_netlist(nine, netlist, tmp_path)


def test_an_inverted_output_is_not_equivalent(nine, mapped, tmp_path):
    netlist = edited(mapped, tmp_path, ".Y(same)", ".Y(same_inverted)")
    text = netlist.read_text().replace(
        "endmodule", "  wire same_inverted;\n  sg13g2_inv_1 flip (.A(same_inverted), .Y(same));\nendmodule")
    netlist.write_text(text)
    with pytest.raises(MappingError, match=r"not equivalent to the design\n.*Signal Name"):
        check_netlist(nine, netlist, tmp_path)


def test_an_enable_of_wrong_polarity_is_not_equivalent(nine, mapped, tmp_path):
    driver = instance(mapped.netlist.read_text(), TRISTATE, "drive_0")
    wrong = re.sub(r"\.TE_B\([^)]*\)", ".TE_B(enable_0)", driver)
    netlist = edited(mapped, tmp_path, driver, wrong)
    with pytest.raises(MappingError, match="not equivalent to the design"):
        check_netlist(nine, netlist, tmp_path)


def test_a_driver_that_never_releases_the_bus_is_not_equivalent(nine, mapped, tmp_path):
    driver = instance(mapped.netlist.read_text(), TRISTATE, "drive_1")
    netlist = edited(mapped, tmp_path, driver, "  sg13g2_buf_8 driver (.A(drive_1), .X(bus));\n")
    with pytest.raises(MappingError, match="not equivalent to the design"):
        check_netlist(nine, netlist, tmp_path)


def test_drivers_in_another_order_are_equivalent(nine, mapped, tmp_path):
    text = mapped.netlist.read_text()
    first, second = (instance(text, TRISTATE, name) for name in ("drive_0", "drive_1"))
    swapped = text.replace(first, "FIRST").replace(second, first).replace("FIRST", second)
    netlist = tmp_path / "swapped.v"
    netlist.write_text(swapped)
    assert check_netlist(nine, netlist, tmp_path) == mapped.counts


def test_a_garbled_netlist_is_an_error(nine, mapped, tmp_path):
    netlist = edited(mapped, tmp_path, "endmodule", "  sg13g2_inv_1 (\nendmodule")
    with pytest.raises(MappingError, match="Yosys cannot read the netlist"):
        check_netlist(nine, netlist, tmp_path)


def test_a_netlist_of_two_modules_is_refused(nine, mapped, tmp_path):
    netlist = edited(mapped, tmp_path, "endmodule", "endmodule\nmodule extra (input a, output y);\n"
                     "  sg13g2_inv_1 one (.A(a), .Y(y));\nendmodule")
    with pytest.raises(MappingError, match="holds 2 modules, not one"):
        check_netlist(nine, netlist, tmp_path)


def test_an_empty_netlist_is_refused(nine, tmp_path):
    netlist = tmp_path / "empty.v"
    netlist.write_text("")
    with pytest.raises(MappingError, match="holds 0 modules, not one"):
        check_netlist(nine, netlist, tmp_path)


def test_a_netlist_with_other_ports_is_an_error(nine, mapped, tmp_path):
    netlist = tmp_path / "renamed.v"
    netlist.write_text(re.sub(r"\bsame\b", "equal", mapped.netlist.read_text()))
    with pytest.raises(MappingError, match="yosys -s equiv.ys failed: ERROR"):
        check_netlist(nine, netlist, tmp_path)


def test_a_missing_netlist_is_an_error(nine, tmp_path):
    with pytest.raises(MappingError, match="cannot read the netlist"):
        check_netlist(nine, tmp_path / "absent.v", tmp_path)


# Tools

def test_a_check_without_a_result_is_an_error(nine, mapped, tmp_path, monkeypatch):
    synth = tmp_path / "synth"
    shutil.copytree(mapping.SYNTH, synth)
    script = synth / "equiv.ys"
    script.write_text(re.sub(r"(?m)^sat .*$", "stat", script.read_text()))
    monkeypatch.setattr(mapping, "SYNTH", synth)
    with pytest.raises(MappingError, match="no equivalence result"):
        check_netlist(nine, mapped.netlist, tmp_path)


def test_a_missing_yosys_is_an_error(nine, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="not found on PATH"):
        map_design(nine, tmp_path)
