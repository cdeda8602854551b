"""Second-route checks of the built libraries (make runs before the tests), and their limits."""

import functools
import math
from pathlib import Path

import numpy as np
import pytest

from erta.checks import CheckError, opensta, ratio, read_library, release, sample_corners, tristate
from erta.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = "slow_1p08V_125C"
CASES = Path(__file__).parent / "cases" / "checks"
PS = 1e-12
FF = 1e-15


# Three-state disable transition and delay by a second route

@pytest.fixture(scope="module", params=sample_corners())
def released(request):
    return release.measure(request.param, BUILD)


@pytest.fixture(scope="module")
def two_cell_build(tmp_path_factory):
    """A build folder with the kit's netlists of the two three-state cells of two_three_state.lib."""
    build = tmp_path_factory.mktemp("two_cells")
    folder = build / "netlist" / CORNER
    folder.mkdir(parents=True)
    for cell in ("sg13g2_ebufn_2", "sg13g2_einvn_2"):
        (folder / f"{cell}.sp").write_text(release.kit().subckt(cell))
    return build


@functools.cache
def kit_three_state():
    """{cell: TriState} from the kit's Liberty."""
    used = release.kit()
    return {tri.cell: tri for tri in tristate.three_state_cells(used.liberty(release.corner(CORNER)))}


def kit_cell(cell):
    return kit_three_state()[cell], release.kit().subckt(cell)


def chosen_names(text, tri):
    return {edge: (part.name, side) for edge, (part, side) in tristate.released_devices(text, tri).items()}


def test_disable_figures_agree_with_the_second_route(released):
    assert released and not release.misses(released), "\n".join(release.lines(released))


def test_disable_transition_rise_and_fall_keep_their_order_on_the_built_library(released):
    for result in released:
        swapped = {"rise": result.table["fall"], "fall": result.table["rise"]}
        assert release.order_kept(result.table, result.second), "\n".join(release.lines(released))
        assert not release.order_kept(swapped, result.second)


def test_disable_transition_probes_the_devices_the_enable_pin_switches_off(released):
    assert [(result.cell, result.devices) for result in released] == [("sg13g2_ebufn_2", {"rise": "XN3", "fall": "XP2"})]


@pytest.mark.parametrize("scale", [1.51, 1 / 1.51])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_transition_just_past_the_factor(scale, edge):
    table = {"rise": 20 * PS, "fall": 10 * PS}
    second = dict(table)
    second[edge] = table[edge] * scale
    misses = release.judge(table, second)
    assert len(misses) == 1 and f"disable {edge} transition" in misses[0] and "1.51" in misses[0]


@pytest.mark.parametrize("scale", [1.49, 1 / 1.49])
def test_disable_transition_inside_the_factor(scale):
    table = {"rise": 20 * PS, "fall": 14 * PS}
    assert release.judge(table, {edge: value * scale for edge, value in table.items()}) == []


@pytest.mark.parametrize("scale", [1.51, 1 / 1.51])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_delay_just_past_the_factor_of_the_pull(scale, edge):
    pulled = {"rise": 640 * PS, "fall": 650 * PS}
    delays = dict(pulled)
    delays[edge] = pulled[edge] * scale
    misses = release.judge_delays(delays, pulled)
    assert len(misses) == 1 and f"disable {edge} delay" in misses[0] and "1.51" in misses[0]


@pytest.mark.parametrize("scale", [1.49, 1 / 1.49])
def test_disable_delay_inside_the_factor_of_the_pull(scale):
    pulled = {"rise": 640 * PS, "fall": 650 * PS}
    assert release.judge_delays({edge: value * scale for edge, value in pulled.items()}, pulled) == []


def test_pull_time_by_hand():
    # 10 kohm and 100 fF: R C ln(10/9) = 1 ns x 0.10536
    assert release.pulled(10e3, 100 * FF) == pytest.approx(105.36 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("value", [0.0, -3 * PS, math.nan])
def test_disable_delay_unusable_figure_fails(value):
    with pytest.raises(CheckError):
        release.judge_delays({"rise": value, "fall": 650 * PS}, {"rise": 640 * PS, "fall": 650 * PS})


def test_disable_transition_swapped_rise_and_fall_fail():
    table = {"rise": 20 * PS, "fall": 14 * PS}
    second = {"rise": 14.5 * PS, "fall": 19.5 * PS}
    misses = release.judge(table, second)
    assert len(misses) == 1 and "do not pair" in misses[0]
    assert release.judge({"rise": table["fall"], "fall": table["rise"]}, second) == []


def test_disable_transition_order_holds_whatever_the_scale():
    # Both routes say rise is slower, one of them ten times slower throughout
    assert release.order_kept({"rise": 17 * PS, "fall": 14 * PS}, {"rise": 200 * PS, "fall": 96 * PS})
    assert not release.order_kept({"rise": 14 * PS, "fall": 17 * PS}, {"rise": 200 * PS, "fall": 96 * PS})


def test_disable_transition_equal_entries_cannot_show_a_swap():
    assert not release.order_kept({"rise": 17 * PS, "fall": 17 * PS}, {"rise": 20 * PS, "fall": 15 * PS})


@pytest.mark.parametrize("value", [0.0, -3 * PS, math.nan, math.inf])
def test_disable_transition_unusable_figure_fails(value):
    with pytest.raises(CheckError):
        release.judge({"rise": value, "fall": 14 * PS}, {"rise": 20 * PS, "fall": 14 * PS})


def test_disable_check_runs_on_every_three_state_cell_of_the_library(two_cell_build):
    results = release.measure(CORNER, two_cell_build, CASES / "two_three_state.lib")
    assert [(result.cell, result.devices) for result in results] == [
        ("sg13g2_ebufn_2", {"rise": "XN3", "fall": "XP2"}), ("sg13g2_einvn_2", {"rise": "XN2", "fall": "XP1"})]
    for result in results:
        assert result.slew == pytest.approx(50 * PS) and result.load == pytest.approx(6 * FF)
        assert result.heaviest == {"rise": pytest.approx(30 * FF), "fall": pytest.approx(30 * FF)}
        assert all(result.second[edge] > 0 and result.driven[edge] >= release.DRIVEN_MINIMUM for edge in ("rise", "fall"))
    # The pull's time counts Z's own capacitance: 5 fF on sg13g2_ebufn_2, 4 fF rising on sg13g2_einvn_2
    assert results[0].pulled["rise"] == pytest.approx(release.pulled(10e3, 35 * FF))
    assert results[1].pulled["rise"] == pytest.approx(release.pulled(10e3, 34 * FF))
    assert len(release.lines(results)) == 10
    # The case's transitions are of the size of a pull's own (300 ps and 1.2 ns, rise equal to fall) and its
    # delays about five times the pull's time, so every figure of the second route misses
    for result in results:
        assert [miss.split(":")[0] for miss in result.misses] == [
            "disable rise transition", "disable fall transition", "rise and fall do not pair",
            "disable rise delay at the heaviest load", "disable fall delay at the heaviest load"]


@pytest.mark.parametrize("missing", [0, 1])
def test_disable_delay_misses_name_their_cell(missing):
    results = [release.Release(cell, CORNER, 300 * PS, 6 * FF, {}) for cell in ("sg13g2_ebufn_2", "sg13g2_einvn_2")]
    results[missing].misses = ["disable rise: ratio 1.51 is over 1.5"]
    assert release.misses(results) == [f"{results[missing].cell}: disable rise: ratio 1.51 is over 1.5"]


def test_disable_delay_missing_library(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        release.measure(CORNER, BUILD, tmp_path / "sg13g2_ebufn_2.lib")


def test_disable_delay_build_without_libraries(tmp_path):
    with pytest.raises(CheckError, match="no per-cell libraries"):
        release.measure(CORNER, tmp_path)


def test_disable_delay_library_without_a_three_state_cell():
    with pytest.raises(CheckError, match="no cell with a three-state output"):
        release.measure(CORNER, BUILD, CASES / "inv_without_figures.lib")


def test_disable_delay_library_without_the_group():
    with pytest.raises(CheckError, match="three_state_disable"):
        release.measure(CORNER, BUILD, CASES / "ebufn_without_disable.lib")


def test_disable_delay_garbled_library():
    with pytest.raises(CheckError, match="cannot read"):
        release.measure(CORNER, BUILD, CASES / "garbled.lib")


def test_disable_delay_missing_netlist(tmp_path):
    with pytest.raises(CheckError, match="netlist not found"):
        release.measure(CORNER, tmp_path, BUILD / "cells" / CORNER / "sg13g2_ebufn_2.lib")


# Three-state cells and the devices their enable pin switches off

def test_three_state_cells_of_a_library():
    library = read_library(CASES / "two_three_state.lib")
    assert tristate.three_state_cells(library) == [
        tristate.TriState("sg13g2_ebufn_2", "Z", "A", "TE_B", 1, True),
        tristate.TriState("sg13g2_einvn_2", "Z", "A", "TE_B", 1, False)]


@pytest.mark.parametrize("old, new, message", [
    ('function : "A";', 'function : "A&TE_B";', "one data pin"),
    ('three_state : "TE_B";', 'three_state : "TE_B&(";', r"function 'TE_B&\(': unexpected"),
    ('three_state : "TE_B";', 'three_state : "A";', "both the data and the enable pin"),
    ('pin (TE_B) {', 'pin (EN) {', "not exactly A and TE_B"),
])
def test_three_state_pins_that_do_not_fit(tmp_path, old, new, message):
    path = tmp_path / "changed.lib"
    path.write_text((CASES / "two_three_state.lib").read_text().replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        tristate.three_state_cells(read_library(path))


def test_three_state_cells_of_the_kit():
    expected = [tristate.TriState(f"sg13g2_{name}_{size}", "Z", "A", "TE_B", 1, name == "ebufn")
                for name in ("ebufn", "einvn") for size in (2, 4, 8)]
    assert list(kit_three_state().values()) == expected


@pytest.mark.parametrize("cell, rise, fall", [
    ("sg13g2_ebufn_2", ("XN3", "NET4"), ("XP2", "NET2")),
    ("sg13g2_ebufn_4", ("XN3", "NET22"), ("XP2", "NET24")),
    ("sg13g2_ebufn_8", ("XN3", "NET23"), ("XP2", "NET24")),
    ("sg13g2_einvn_2", ("XN2", "NET1"), ("XP1", "NET2")),
    ("sg13g2_einvn_4", ("XN2", "NET16"), ("XP1", "NET17")),
    ("sg13g2_einvn_8", ("XN2", "NET29"), ("XP1", "NET28")),
])
def test_devices_the_enable_pin_switches_off_in_the_kit_cells(cell, rise, fall):
    # In each stack, the device whose gate is TE_B or its inverse, never A or its inverse
    tri, text = kit_cell(cell)
    assert chosen_names(text, tri) == {"rise": rise, "fall": fall}


def test_probe_goes_between_each_chosen_device_and_the_output():
    tri, text = kit_cell("sg13g2_ebufn_2")
    probed = tristate.probed(text, tri, tristate.released_devices(text, tri))
    assert "XN3 probe_xn3 net3 VSS VSS" in probed and "vprobe_xn3 net4 probe_xn3 0" in probed
    assert "XP2 probe_xp2 TE_B VDD VDD" in probed and "vprobe_xp2 probe_xp2 net2 0" in probed
    assert "XN2 Z net1 net4 VSS" in probed and "XP3 Z net1 net2 VDD" in probed
    assert probed.rstrip().endswith(".ends")


def test_probe_of_the_second_kit_cell():
    tri, text = kit_cell("sg13g2_einvn_2")
    probed = tristate.probed(text, tri, tristate.released_devices(text, tri))
    assert "XN2 probe_xn2 TE VSS VSS" in probed and "vprobe_xn2 net1 probe_xn2 0" in probed
    assert "XP1 probe_xp1 TE_B VDD VDD" in probed and "vprobe_xp1 probe_xp1 net2 0" in probed


def test_probe_of_an_enable_device_on_the_output():
    tri, text = kit_cell("sg13g2_ebufn_2")
    text = text.replace("XN3 net4 net3 VSS VSS", "XN3 Z net3 net4 VSS")
    text = text.replace("XN2 Z net1 net4 VSS", "XN2 net4 net1 VSS VSS")
    assert chosen_names(text, tri)["rise"] == ("XN3", "Z")
    assert "vprobe_xn3 Z probe_xn3 0" in tristate.probed(text, tri, tristate.released_devices(text, tri))


def test_probe_of_a_device_written_source_first():
    tri, text = kit_cell("sg13g2_ebufn_2")
    text = text.replace("XN3 net4 net3 VSS VSS", "XN3 VSS net3 net4 VSS")
    assert "XN3 VSS net3 probe_xn3 VSS" in tristate.probed(text, tri, tristate.released_devices(text, tri))


# XP2 gated by TE_B | !A: a NOR of TE_B and net1, then an inverter. XP2's own parameters follow the last line.
GATED_BY_DATA = """XP5 nor6 TE_B VDD VDD sg13_lv_pmos w=1u l=130n
XP6 nor5 net1 nor6 VDD sg13_lv_pmos w=1u l=130n
XN5 nor5 TE_B VSS VSS sg13_lv_nmos w=1u l=130n
XN6 nor5 net1 VSS VSS sg13_lv_nmos w=1u l=130n
XP7 or5 nor5 VDD VDD sg13_lv_pmos w=1u l=130n
XN7 or5 nor5 VSS VSS sg13_lv_nmos w=1u l=130n
XP2 net2 or5 VDD VDD sg13_lv_pmos"""


@pytest.mark.parametrize("old, new, message", [
    # the pull-down ends before VSS
    ("XN3 net4 net3 VSS VSS", "XN3 net4 net3 net5 VSS", "no pull-down stack"),
    # the pull-up's enable device gated by A as well, through TE_B | !A
    ("XP2 net2 TE_B VDD VDD sg13_lv_pmos", GATED_BY_DATA, r"0 devices in the fall stack \(none\)"),
    # both devices of the pull-up follow A, so Z is driven while disabled
    ("XP2 net2 TE_B VDD VDD", "XP2 net2 net1 VDD VDD", "not 1 and floating"),
    # a second device beside XN3
    ("XN1 net3 TE_B", "XN4 net4 net3 VSS VSS sg13_lv_nmos w=1u l=130n\nXN1 net3 TE_B", r"\(XN3, XN4\)"),
    # a resistor in the stack
    ("XN1 net3 TE_B", "R1 net4 VSS 1k\nXN1 net3 TE_B", "not a MOS device"),
    ("sg13_lv_nmos w=640.00n", "sg13_lv_res w=640.00n", "neither nmos nor pmos"),
    (".subckt sg13g2_ebufn_2", ".subckt nokit_ebufn_2", "no subckt sg13g2_ebufn_2"),
])
def test_device_choice_refuses_a_netlist_it_cannot_read(old, new, message):
    tri, text = kit_cell("sg13g2_ebufn_2")
    assert old in text
    with pytest.raises(CheckError, match=message):
        tristate.released_devices(text.replace(old, new, 1), tri)


def test_device_choice_refuses_a_netlist_of_another_function():
    tri, _ = kit_cell("sg13g2_ebufn_2")
    text = release.kit().subckt("sg13g2_einvn_2").replace("sg13g2_einvn_2", "sg13g2_ebufn_2")
    with pytest.raises(CheckError, match="not 0 and floating"):
        tristate.released_devices(text, tri)


def test_switch_levels_of_an_inverter_chain():
    parts = [tristate.Device("XN0", "N1", "A", "VSS", "nmos"), tristate.Device("XP0", "N1", "A", "VDD", "pmos"),
             tristate.Device("XN1", "N2", "N1", "VSS", "nmos"), tristate.Device("XP1", "N2", "N1", "VDD", "pmos"),
             tristate.Device("XN2", "N3", "A", "VSS", "nmos")]
    assert {node: level for node, level in tristate.settle(parts, {"A": 1}, "chain").items() if node.startswith("N")} == \
        {"N1": 0, "N2": 1, "N3": 0}
    assert tristate.settle(parts, {"A": 0}, "chain")["N3"] is None


def test_release_time_of_a_decaying_current():
    time = np.linspace(0, 1e-9, 10001)
    current = np.where(time < 100e-12, 80e-6, 80e-6 * np.exp(-(time - 100e-12) / 50e-12))
    fall, driven = release.released_at(time, current, 50e-12, (0.2, 0.8))
    assert driven == pytest.approx(80e-6)
    # From 80% to 20% of an exponential: tau (ln 5 - ln 1.25)
    assert fall == pytest.approx(50e-12 * math.log(4), rel=1e-3)


def test_release_time_needs_a_driven_current():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(CheckError, match="driven current"):
        release.released_at(time, np.full(time.size, 1e-9), 50e-12, (0.2, 0.8))


def test_release_time_of_a_current_that_never_falls():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        release.released_at(time, np.full(time.size, 80e-6), 50e-12, (0.2, 0.8))


# OpenSTA at a set load

EBUFN = tristate.TriState("sg13g2_ebufn_2", "Z", "A", "TE_B", 1, True)
EINVN = tristate.TriState("sg13g2_einvn_2", "Z", "A", "TE_B", 1, False)
LOOKUP_LIBRARY = CASES / "ebufn_lookup.lib"
# The slew of sta_lookup.txt in ns, off the grid of ebufn_lookup.lib
LOOKUP_SLEW = 0.45
NS, PF = 1e-9, 1e-12


@pytest.fixture(scope="module")
def timed():
    return opensta.measure(CORNER, BUILD)


def lookup_report():
    return (CASES / "sta_lookup.txt").read_text()


def lookup_timed(report=None):
    """Timed of ebufn_lookup.lib with OpenSTA's figures from its report and ngspice set to our table at the load."""
    library = read_library(LOOKUP_LIBRARY)
    tri = tristate.three_state_cells(library)[0]
    _, tables = opensta.data_tables(library, tri, None)
    result = opensta.prepared(library, tri, CORNER, LOOKUP_SLEW, tables, opensta.LOADS)
    opensta.take_report(result, lookup_report() if report is None else report, library, tri, opensta.LOADS)
    result.spice = dict(result.table_at_load)
    return result


def made_up(sta=300, lookup=300, table=100, spice=100):
    """Timed with one load and edge, delays in ps."""
    result = opensta.Timed("sg13g2_ebufn_2", "A", "Z", CORNER, 300 * PS, {"rise": 5 * FF, "fall": 5 * FF})
    key = (10 * FF, "rise")
    result.sta[key], result.table_at_lookup[key] = sta * PS, lookup * PS
    result.table_at_load[key], result.spice[key] = table * PS, spice * PS
    result.looked_up[key] = 15 * FF
    return result


def sta_report():
    return (CASES / "sta_report.txt").read_text()


def inverted(text):
    """The report as OpenSTA writes it for a negative unate cell with the same tables."""
    text = text.replace("Cell: sg13g2_ebufn_2", "Cell: sg13g2_einvn_2").replace("positive_unate", "negative_unate")
    return text.replace("A ^ -> Z ^", "A v -> Z ^").replace("A v -> Z v", "A ^ -> Z v")


def test_opensta_stand_in_holds_on_the_built_library(timed):
    assert timed and not opensta.misses(timed), "\n".join(opensta.lines(timed) + opensta.misses(timed))


def test_opensta_figure_on_the_built_library(timed):
    keys = {(load, edge) for load in opensta.LOADS for edge in ("rise", "fall")}
    assert [(result.cell, result.data, result.output) for result in timed] == [("sg13g2_ebufn_2", "A", "Z")]
    for result in timed:
        assert set(result.sta) == set(result.spice) == keys
        for key in keys:
            assert math.isfinite(result.error(*key)) and result.sta[key] > 0 and result.spice[key] > 0


def test_opensta_looks_up_the_load_plus_the_pin_capacitance(timed):
    for result in timed:
        for (load, edge), looked_up in result.looked_up.items():
            assert looked_up == pytest.approx(load + result.pin_capacitance[edge], abs=1e-18), opensta.lines(timed)


def test_opensta_report_is_what_opensta_writes(tmp_path):
    library = read_library(LOOKUP_LIBRARY)
    tri = tristate.three_state_cells(library)[0]
    loads = [load / PF for load in opensta.LOADS]
    assert opensta.run_sta(LOOKUP_LIBRARY, tri, LOOKUP_SLEW, loads, tmp_path) == lookup_report()


def test_opensta_agrees_with_our_table_at_the_load_plus_the_pin_capacitance():
    result = lookup_timed()
    assert result.pin_capacitance == {"rise": pytest.approx(5.2 * FF), "fall": pytest.approx(4.8 * FF)}
    # Rise at 10 fF looked up at 15.2 fF, off the grid in both axes and in the last interval of each
    assert result.table_at_lookup[(opensta.LOADS[0], "rise")] == pytest.approx(
        (0.5 * (0.171 + 0.233) * (1 - 0.2 / 15) + 0.5 * (0.229 + 0.298) * 0.2 / 15) * NS)
    for load, edge in result.keys:
        assert result.looked_up[(load, edge)] == pytest.approx(result.lookup_load(load, edge), abs=1e-18)
        assert abs(result.lookup_error(load, edge)) < 1e-5
        # At the bare load our table is well away, so the check sees where OpenSTA looked
        assert result.sta[(load, edge)] / result.table_at_load[(load, edge)] - 1 > 0.05
    assert opensta.misses([result]) == []


@pytest.mark.parametrize("scale, missed", [(1.0051, True), (0.9949, True), (1.0049, False), (0.9951, False)])
def test_opensta_report_against_our_table_at_the_lookup(scale, missed):
    text = lookup_report()
    assert text.count("Delay = 0.202820\n") == 1
    result = lookup_timed(text.replace("Delay = 0.202820\n", f"Delay = {0.202820 * scale:.6f}\n"))
    found = opensta.misses([result])
    if missed:
        assert len(found) == 1 and "rise at 10 fF" in found[0] and "past 0.5%" in found[0], found
    else:
        assert found == []


@pytest.mark.parametrize("sta", [301.53, 298.47])
def test_opensta_just_past_the_lookup_bound(sta):
    found = opensta.misses([made_up(sta=sta)])
    assert len(found) == 1 and "past 0.5%" in found[0] and "from our table at 15 fF" in found[0]


@pytest.mark.parametrize("sta", [301.47, 298.53])
def test_opensta_just_inside_the_lookup_bound(sta):
    assert opensta.misses([made_up(sta=sta)]) == []


# 5% is the larger at 100 ps and 2 ps at 20 ps
@pytest.mark.parametrize("spice, table", [(100, 105.1), (100, 94.9), (20, 22.1), (20, 17.9)])
def test_our_table_just_past_ngspice(spice, table):
    found = opensta.misses([made_up(table=table, spice=spice)])
    assert len(found) == 1 and "of 5% or 2 ps" in found[0] and f"ngspice {spice:g} ps" in found[0]


# Each passes only by the larger of the two bounds: 4.9 ps is past 2 ps, and 1.9 ps is 9.5% of 20 ps
@pytest.mark.parametrize("spice, table", [(100, 104.9), (100, 95.1), (20, 21.9), (20, 18.1)])
def test_our_table_just_inside_ngspice(spice, table):
    assert opensta.misses([made_up(table=table, spice=spice)]) == []


def test_opensta_misses_both_requirements_at_once():
    assert len(opensta.misses([made_up(sta=310, table=110)])) == 2


@pytest.mark.parametrize("figures", ["sta", "spice", "table_at_load", "table_at_lookup"])
def test_opensta_missing_figure_fails(figures):
    result = made_up()
    getattr(result, figures).clear()
    with pytest.raises(CheckError, match="no .* figure for rise at 10 fF"):
        opensta.misses([result])


@pytest.mark.parametrize("first, second", [((108, 100), (91, 100)), ((91, 100), (108, 100))])
def test_opensta_largest_error_either_order(first, second):
    results = [made_up(sta=sta, lookup=sta, spice=spice) for sta, spice in (first, second)]
    error, result, _, _ = opensta.worst(results)
    assert error == pytest.approx(-0.09) and result.sta[(10 * FF, "rise")] == pytest.approx(91 * PS)
    assert "largest OpenSTA error against ngspice: -9.0%" in opensta.lines(results)[-1]


def test_opensta_check_exits_with_a_miss(monkeypatch, capsys):
    monkeypatch.setattr(opensta, "measure", lambda *arguments, **options: [made_up(sta=310, lookup=300)])
    assert opensta.main([]) == 1
    assert "MISS sg13g2_ebufn_2 A->Z rise at 10 fF" in capsys.readouterr().out


def test_opensta_check_of_a_garbled_report_fails(tmp_path, capsys):
    tool = tmp_path / "sta"
    tool.write_text(f"#!/bin/sh\ncat {CASES / 'sta_garbled.txt'}\n")
    tool.chmod(0o755)
    assert opensta.main(["--library", str(LOOKUP_LIBRARY), "--build", str(tmp_path), "--sta", str(tool)]) == 2
    assert "not one we read" in capsys.readouterr().err


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_opensta_check_of_a_library_without_a_table_fails(tmp_path, capsys, kind):
    text = LOOKUP_LIBRARY.read_text()
    start = text.index(f"        {kind} (")
    path = tmp_path / "ebufn_lookup.lib"
    path.write_text(text[:start] + text[text.index("}\n", start) + 2:])
    assert opensta.main(["--library", str(path), "--build", str(tmp_path)]) == 2
    assert f"0 {kind} tables, not one" in capsys.readouterr().err


@pytest.mark.parametrize("loads", [(5 * FF, 20 * FF), (10 * FF, 30 * FF)])
def test_opensta_refuses_a_load_outside_the_index(tmp_path, loads):
    with pytest.raises(CheckError, match="lies outside index_2"):
        opensta.measure(CORNER, tmp_path, LOOKUP_LIBRARY, loads=loads)


def test_opensta_refuses_5_ff_on_the_built_library():
    with pytest.raises(CheckError, match="lies outside index_2"):
        opensta.measure(CORNER, BUILD, loads=(5 * FF, 20 * FF))


def test_opensta_figure_on_every_three_state_cell_of_the_library(two_cell_build):
    timed = opensta.measure(CORNER, two_cell_build, CASES / "two_three_state.lib")
    assert [(result.cell, result.data, result.output) for result in timed] == [
        ("sg13g2_ebufn_2", "A", "Z"), ("sg13g2_einvn_2", "A", "Z")]
    assert timed[1].pin_capacitance == {"rise": pytest.approx(4 * FF), "fall": pytest.approx(7 * FF)}
    for result in timed:
        assert len(result.spice) == 4 and all(value > 0 for value in result.spice.values())
        for (load, edge), looked_up in result.looked_up.items():
            assert looked_up == pytest.approx(load + result.pin_capacitance[edge], abs=1e-18)


def test_opensta_report_parses():
    found = opensta.parse(sta_report(), [0.005, 0.02], EBUFN)
    assert found[(0.005, "rise")] == (0.249596, 0.010065)
    assert found[(0.02, "fall")] == (0.296812, 0.025045)


def test_opensta_report_of_a_negative_unate_cell():
    assert opensta.parse(inverted(sta_report()), [0.005, 0.02], EINVN) == opensta.parse(sta_report(), [0.005, 0.02], EBUFN)


def test_opensta_report_in_the_other_order():
    text = sta_report()
    first, second = text.split("erta section load 0.02\n")
    reordered = "erta section load 0.02\n" + second.replace("erta end\n", "") + first + "erta end\n"
    assert opensta.parse(reordered, [0.005, 0.02], EBUFN) == opensta.parse(text, [0.005, 0.02], EBUFN)


@pytest.mark.parametrize("text, tri, message", [
    (sta_report().replace("A v -> Z v", "A v -> Z ^", 1), EBUFN, "the arc is positive unate"),
    (inverted(sta_report()).replace("A ^ -> Z v", "A v -> Z v", 1), EINVN, "the arc is negative unate"),
    (sta_report().replace("A ^ -> Z ^", "TE_B ^ -> Z ^", 1), EBUFN, "from TE_B to Z, not A to Z"),
    (sta_report(), EINVN, "cell sg13g2_ebufn_2, not sg13g2_einvn_2"),
    (inverted(sta_report()).replace("negative_unate", "positive_unate", 1), EINVN, "not negative_unate"),
])
def test_opensta_report_of_another_arc(text, tri, message):
    with pytest.raises(CheckError, match=message):
        opensta.parse(text, [0.005, 0.02], tri)


def test_opensta_garbled_report():
    with pytest.raises(CheckError, match="line 16 is not one we read"):
        opensta.parse((CASES / "sta_garbled.txt").read_text(), [0.005, 0.02], EBUFN)


def test_opensta_report_without_a_section():
    first = sta_report().split("erta section load 0.02\n")[0]
    with pytest.raises(CheckError, match="0 sections for load 0.02"):
        opensta.parse(first + "erta end\n", [0.005, 0.02], EBUFN)


def test_opensta_report_without_an_arc():
    text = sta_report()
    cut = text.index("A v -> Z v")
    end = text.index("erta section load 0.02")
    with pytest.raises(CheckError, match="no fall arc at load 0.005"):
        opensta.parse(text[:cut] + text[end:], [0.005, 0.02], EBUFN)


def test_opensta_report_cut_short():
    text = sta_report()
    with pytest.raises(CheckError, match="no end marker"):
        opensta.parse(text[:text.index("erta end")], [0.005, 0.02], EBUFN)


def test_opensta_empty_report():
    with pytest.raises(CheckError):
        opensta.parse("", [0.005, 0.02], EBUFN)


def test_opensta_missing_tool(tmp_path):
    with pytest.raises(CheckError, match="OpenSTA not found"):
        opensta.measure(CORNER, BUILD, sta=tmp_path / "sta")


def test_opensta_missing_script(tmp_path):
    with pytest.raises(CheckError, match="script not found"):
        opensta.measure(CORNER, BUILD, script=tmp_path / "tristate_load.tcl")


def test_opensta_missing_library(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        opensta.measure(CORNER, tmp_path)


def test_opensta_library_without_a_three_state_cell():
    with pytest.raises(CheckError, match="no cell with a three-state output"):
        opensta.measure(CORNER, BUILD, CASES / "inv_without_figures.lib")


# Shared comparison

@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_ratio_is_the_same_both_ways(first, second):
    assert ratio(first, second) == 2.0
