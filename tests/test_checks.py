"""Second-route checks of the built libraries (make runs before the tests), and their limits."""

import math
from pathlib import Path

import numpy as np
import pytest

from erta.checks import CheckError, opensta, pincap, ratio, release, sample_corners
from erta.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = "slow_1p08V_125C"
CASES = Path(__file__).parent / "cases" / "checks"
PS = 1e-12
FF = 1e-15


# Three-state disable delay

@pytest.fixture(scope="module", params=sample_corners())
def released(request):
    return release.measure(request.param, BUILD)


def test_disable_delay_agrees_with_the_drain_current(released):
    assert not released.misses, "\n".join(release.lines(released))


def test_disable_delay_rise_and_fall_keep_their_order_on_the_built_library(released):
    swapped = {"rise": released.table["fall"], "fall": released.table["rise"]}
    assert release.order_kept(released.table, released.second), "\n".join(release.lines(released))
    assert not release.order_kept(swapped, released.second)


@pytest.mark.parametrize("scale", [1.51, 1 / 1.51])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_delay_just_past_the_factor(scale, edge):
    table = {"rise": 20 * PS, "fall": 10 * PS}
    second = dict(table)
    second[edge] = table[edge] * scale
    misses = release.judge(table, second)
    assert len(misses) == 1 and f"disable {edge}" in misses[0] and "1.51" in misses[0]


@pytest.mark.parametrize("scale", [1.49, 1 / 1.49])
def test_disable_delay_inside_the_factor(scale):
    table = {"rise": 20 * PS, "fall": 14 * PS}
    assert release.judge(table, {edge: value * scale for edge, value in table.items()}) == []


def test_disable_delay_swapped_rise_and_fall_fail():
    table = {"rise": 20 * PS, "fall": 14 * PS}
    second = {"rise": 14.5 * PS, "fall": 19.5 * PS}
    misses = release.judge(table, second)
    assert len(misses) == 1 and "do not pair" in misses[0]
    assert release.judge({"rise": table["fall"], "fall": table["rise"]}, second) == []


def test_disable_delay_order_holds_whatever_the_scale():
    # Both routes say rise is slower, one of them ten times slower throughout
    assert release.order_kept({"rise": 17 * PS, "fall": 14 * PS}, {"rise": 200 * PS, "fall": 96 * PS})
    assert not release.order_kept({"rise": 14 * PS, "fall": 17 * PS}, {"rise": 200 * PS, "fall": 96 * PS})


def test_disable_delay_equal_entries_cannot_show_a_swap():
    assert not release.order_kept({"rise": 17 * PS, "fall": 17 * PS}, {"rise": 20 * PS, "fall": 15 * PS})


@pytest.mark.parametrize("value", [0.0, -3 * PS, math.nan, math.inf])
def test_disable_delay_unusable_figure_fails(value):
    with pytest.raises(CheckError):
        release.judge({"rise": value, "fall": 14 * PS}, {"rise": 20 * PS, "fall": 14 * PS})


def test_disable_delay_missing_library(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        release.measure(CORNER, BUILD, tmp_path / "sg13g2_ebufn_2.lib")


def test_disable_delay_library_without_the_group():
    with pytest.raises(CheckError, match="three_state_disable"):
        release.measure(CORNER, BUILD, CASES / "ebufn_without_disable.lib")


def test_disable_delay_garbled_library():
    with pytest.raises(CheckError, match="cannot read"):
        release.measure(CORNER, BUILD, CASES / "garbled.lib")


def test_disable_delay_missing_netlist(tmp_path):
    with pytest.raises(CheckError, match="netlist not found"):
        release.measure(CORNER, tmp_path, BUILD / "cells" / CORNER / "sg13g2_ebufn_2.lib")


def test_probe_goes_into_the_drain_of_each_holding_device():
    text = (BUILD / "netlist" / CORNER / "sg13g2_ebufn_2.sp").read_text()
    probed = release.probed(text)
    assert "XN2 probe_xn2 net1 net4 VSS" in probed and "vprobe_xn2 Z probe_xn2 0" in probed
    assert "XP3 probe_xp3 net1 net2 VDD" in probed and "vprobe_xp3 probe_xp3 Z 0" in probed
    assert probed.rstrip().endswith(".ends")


def test_probe_refuses_a_device_not_on_the_output():
    text = ".subckt sg13g2_ebufn_2 Z A TE_B VDD VSS\nXN2 net9 net1 net4 VSS sg13_lv_nmos w=1u l=130n\n.ends\n"
    with pytest.raises(CheckError, match="drain on net9"):
        release.probed(text)


def test_release_time_of_a_decaying_current():
    time = np.linspace(0, 1e-9, 10001)
    current = np.where(time < 100e-12, 80e-6, 80e-6 * np.exp(-(time - 100e-12) / 50e-12))
    delay, driven = release.released_at(time, current, 50e-12, 100e-12)
    assert driven == pytest.approx(80e-6)
    assert delay == pytest.approx(50e-12 * math.log(10), rel=1e-3)


def test_release_time_needs_a_driven_current():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(CheckError, match="driven current"):
        release.released_at(time, np.full(time.size, 1e-9), 50e-12, 100e-12)


def test_release_time_of_a_current_that_never_falls():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        release.released_at(time, np.full(time.size, 80e-6), 50e-12, 100e-12)


# Input pin capacitance

@pytest.fixture(scope="module")
def capacitances():
    return pincap.measure(CORNER, BUILD)


def test_input_capacitance_agrees_with_ac(capacitances):
    assert [(result.cell, result.pin) for result in capacitances] == list(pincap.POINTS)
    assert not [miss for result in capacitances for miss in result.misses], "\n".join(pincap.lines(capacitances))


def test_input_capacitance_check_on_the_built_libraries():
    pincap.check(CORNER, BUILD)


def test_input_capacitance_averages_every_state_of_our_charge_figure(capacitances):
    o21ai = capacitances[1]
    assert len(o21ai.by_state) == 4
    assert sum(1 for state in o21ai.states if "middle load" in state) == 1


@pytest.mark.parametrize("share", [1.105, 0.895])
def test_input_capacitance_just_past_the_limit(share):
    library = {"rise": 3.5 * FF, "fall": 3.5 * FF}
    assert len(pincap.judge(3.5 * FF * share, library)) == 2


@pytest.mark.parametrize("share", [1.095, 0.905])
def test_input_capacitance_inside_the_limit(share):
    assert pincap.judge(3.5 * FF * share, {"rise": 3.5 * FF, "fall": 3.5 * FF}) == []


@pytest.mark.parametrize("off", ["rise", "fall"])
def test_input_capacitance_takes_the_worse_edge(off):
    library = {"rise": 3.5 * FF, "fall": 3.5 * FF}
    library[off] = 3.5 * FF / 1.105
    misses = pincap.judge(3.5 * FF, library)
    assert len(misses) == 1 and misses[0].startswith(f"{off}_capacitance")


def test_input_capacitance_missing_library(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        pincap.measure(CORNER, tmp_path)


def test_input_capacitance_library_without_rise_capacitance():
    with pytest.raises(CheckError, match="rise_capacitance"):
        pincap.measure(CORNER, BUILD, [("sg13g2_inv_1", "A")], library=CASES / "inv_without_figures.lib")


def test_input_capacitance_garbled_library():
    with pytest.raises(CheckError, match="cannot read"):
        pincap.measure(CORNER, BUILD, [("sg13g2_inv_1", "A")], library=CASES / "garbled.lib")


def test_input_capacitance_unknown_pin():
    with pytest.raises(CheckError, match="no pin"):
        pincap.measure(CORNER, BUILD, [("sg13g2_inv_1", "B")])


def test_swing_mean_of_a_step():
    biases = np.linspace(0, 1, 101)
    assert pincap.swing_mean(biases, np.where(biases < 0.5, 2.0, 4.0)) == pytest.approx(3.0, abs=0.02)


# OpenSTA at a set load

@pytest.fixture(scope="module")
def timed():
    return opensta.measure(CORNER, BUILD)


def test_opensta_figure_on_the_built_library(timed):
    keys = {(load, edge) for load in opensta.LOADS for edge in ("rise", "fall")}
    assert set(timed.sta) == set(timed.spice) == keys
    for key in keys:
        assert math.isfinite(timed.error(*key)) and timed.sta[key] > 0 and timed.spice[key] > 0


def test_opensta_looks_up_the_load_plus_the_pin_capacitance(timed):
    for (load, edge), looked_up in timed.looked_up.items():
        assert looked_up == pytest.approx(load + timed.pin_capacitance[edge], abs=1e-18), opensta.lines(timed)


def test_opensta_report_parses():
    found = opensta.parse((CASES / "sta_report.txt").read_text(), [0.005, 0.02])
    assert found[(0.005, "rise")] == (0.249596, 0.010065)
    assert found[(0.02, "fall")] == (0.296812, 0.025045)


def test_opensta_report_in_the_other_order():
    text = (CASES / "sta_report.txt").read_text()
    first, second = text.split("erta section load 0.02\n")
    reordered = "erta section load 0.02\n" + second.replace("erta end\n", "") + first + "erta end\n"
    assert opensta.parse(reordered, [0.005, 0.02]) == opensta.parse(text, [0.005, 0.02])


def test_opensta_report_with_a_crossed_arc():
    text = (CASES / "sta_report.txt").read_text().replace("A v -> Z v", "A v -> Z ^", 1)
    with pytest.raises(CheckError, match="positive unate"):
        opensta.parse(text, [0.005, 0.02])


def test_opensta_garbled_report():
    with pytest.raises(CheckError, match="line 16 is not one we read"):
        opensta.parse((CASES / "sta_garbled.txt").read_text(), [0.005, 0.02])


def test_opensta_report_without_a_section():
    text = (CASES / "sta_report.txt").read_text()
    first = text.split("erta section load 0.02\n")[0]
    with pytest.raises(CheckError, match="0 sections for load 0.02"):
        opensta.parse(first + "erta end\n", [0.005, 0.02])


def test_opensta_report_without_an_arc():
    text = (CASES / "sta_report.txt").read_text()
    cut = text.index("A v -> Z v")
    end = text.index("erta section load 0.02")
    with pytest.raises(CheckError, match="no fall arc at load 0.005"):
        opensta.parse(text[:cut] + text[end:], [0.005, 0.02])


def test_opensta_report_cut_short():
    text = (CASES / "sta_report.txt").read_text()
    with pytest.raises(CheckError, match="no end marker"):
        opensta.parse(text[:text.index("erta end")], [0.005, 0.02])


def test_opensta_empty_report():
    with pytest.raises(CheckError):
        opensta.parse("", [0.005, 0.02])


def test_opensta_missing_tool(tmp_path):
    with pytest.raises(CheckError, match="OpenSTA not found"):
        opensta.measure(CORNER, BUILD, sta=tmp_path / "sta")


def test_opensta_missing_script(tmp_path):
    with pytest.raises(CheckError, match="script not found"):
        opensta.measure(CORNER, BUILD, script=tmp_path / "ebufn_load.tcl")


def test_opensta_missing_library(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        opensta.measure(CORNER, tmp_path)


# Shared comparison

@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_ratio_is_the_same_both_ways(first, second):
    assert ratio(first, second) == 2.0
