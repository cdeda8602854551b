"""Leakage and internal energy against figures worked from the netlist, on the built libraries (make runs before the tests)."""

import math
from pathlib import Path

import numpy as np
import pytest

from erta.checks import CheckError, charges, power, quiet

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = "slow_1p08V_125C"
CASES = Path(__file__).parent / "cases" / "checks"
FF = 1e-15
FJ = 1e-15


# Leakage

@pytest.fixture(scope="module")
def leaking():
    return power.measure_leakage(CORNER, BUILD)


def test_leakage_agrees_with_the_off_current(leaking):
    assert not leaking.misses, "\n".join(power.leakage_lines(leaking))
    assert leaking.off_current > 0 and leaking.figure == pytest.approx(leaking.off_current * leaking.vdd)


@pytest.mark.parametrize("scale", [1.51, 1 / 1.51])
def test_leakage_just_past_the_factor(scale):
    misses = power.judge_leakage(100e-12 * scale, 100e-12)
    assert len(misses) == 1 and misses[0].startswith("leakage")


@pytest.mark.parametrize("scale", [1.49, 1 / 1.49])
def test_leakage_inside_the_factor(scale):
    assert power.judge_leakage(100e-12 * scale, 100e-12) == []


def test_leakage_library_without_the_state():
    with pytest.raises(CheckError, match="leakage_power"):
        power.measure_leakage(CORNER, BUILD, CASES / "inv_without_figures.lib")


# Output pin energy, each edge on its own

@pytest.fixture(scope="module")
def energies():
    return power.measure(CORNER, BUILD)


def test_output_energy_agrees_on_each_edge(energies):
    assert [(result.cell, result.pin, result.output) for result in energies] == list(power.ARCS)
    assert not [miss for result in energies for miss in result.misses], "\n".join(power.lines(energies))


def test_power_check_on_the_built_library():
    power.check(CORNER, BUILD)


def test_output_energy_takes_the_cells_it_is_given():
    results = power.measure(CORNER, BUILD, [("sg13g2_nand2_1", "B", "Y")])
    assert [(result.cell, result.pin) for result in results] == [("sg13g2_nand2_1", "B")]
    assert not results[0].misses, "\n".join(power.lines(results))


@pytest.mark.parametrize("arc", [("sg13g2_nor2_1", "A", "Y"), ("sg13g2_o21ai_1", "A1", "Y")],
                         ids=["sg13g2_nor2_1-A", "sg13g2_o21ai_1-A1"])
def test_output_energy_of_an_input_behind_a_series_pmos(arc):
    # The output's fall is a small difference of couplings near 1 fJ each, and part of the input's coupling
    # into the node behind the PMOS that turns off returns to VDD through it.
    results = power.measure(CORNER, BUILD, [arc])
    assert not results[0].misses, "\n".join(power.lines(results))


def test_output_energy_parts_of_each_edge(energies):
    inverter, xnor = energies
    rise, fall = (inverter.parts["no side inputs"][edge] for edge in ("rise", "fall"))
    assert "Y fed" in rise and not [name for name in fall if name.endswith("fed")]
    assert rise["input coupling"][0] == pytest.approx(-fall["input coupling"][0])
    assert rise["input coupling"][0] > 0
    # With B high, A switches Y through net1: net1 is fed on Y's fall and Y on its rise.
    assert "net1 fed" in xnor.parts["B"]["fall"] and "Y fed" in xnor.parts["B"]["rise"]
    for result in energies:
        for edge in ("rise", "fall"):
            assert result.figure[edge] == pytest.approx(
                np.mean([sum(values[0] for values in result.parts[state][edge].values()) for state in result.parts]))


@pytest.mark.parametrize("scale", [1.51, 1 / 1.51])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_energy_just_past_the_factor(scale, edge):
    figure = {"rise": 3.8 * FJ, "fall": -0.4 * FJ}
    table = dict(figure)
    table[edge] *= scale
    misses = power.judge(table, figure)
    assert len(misses) == 1 and misses[0].startswith(f"{edge}_power") and "1.51" in misses[0]


@pytest.mark.parametrize("scale", [1.49, 1 / 1.49])
def test_output_energy_inside_the_factor(scale):
    figure = {"rise": 3.8 * FJ, "fall": -0.4 * FJ}
    assert power.judge({edge: value * scale for edge, value in figure.items()}, figure) == []


def test_output_energy_half_the_figure_fails(energies):
    for result in energies:
        misses = power.judge({edge: value / 2 for edge, value in result.figure.items()}, result.figure)
        assert len(misses) == 2


@pytest.mark.parametrize("scale", [2, 0.5])
def test_output_energy_library_off_by_two_fails(energies, scale):
    for result in energies:
        assert len(power.judge({edge: value * scale for edge, value in result.table.items()}, result.figure)) == 2


def test_output_energy_of_each_side_state_on_its_own_group(energies):
    inverter, xnor = energies
    assert inverter.state_grids == {} and set(xnor.state_grids) == {"B", "!B"}
    for state in xnor.state_grids:
        assert power.judge(xnor.state_table(state), xnor.state_figures(state)) == [], "\n".join(power.lines(energies))
        assert len(power.judge({edge: 2 * value for edge, value in xnor.state_table(state).items()},
                               xnor.state_figures(state))) == 2
    # The two states' figures differ by far more than the bound, so a group judged against the wrong state fails
    assert power.judge(xnor.state_table("B"), xnor.state_figures("!B"))


def test_output_energy_of_the_other_sign_fails():
    misses = power.judge({"rise": 3.8 * FJ, "fall": 0.4 * FJ}, {"rise": 3.8 * FJ, "fall": -0.4 * FJ})
    assert len(misses) == 1 and "other sign" in misses[0]


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_output_energy_unusable_figure_fails(value):
    with pytest.raises(CheckError):
        power.judge({"rise": value, "fall": 1 * FJ}, {"rise": 1 * FJ, "fall": 1 * FJ})


def test_output_energy_missing_library(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        power.measure(CORNER, BUILD, library=tmp_path / "sg13g2_inv_1.lib")


def test_output_energy_library_without_the_table():
    with pytest.raises(CheckError, match="internal_power"):
        power.measure(CORNER, BUILD, [power.ARCS[0]], library=CASES / "inv_without_figures.lib")


def test_output_energy_garbled_library():
    with pytest.raises(CheckError, match="cannot read"):
        power.measure(CORNER, BUILD, [power.ARCS[0]], library=CASES / "garbled.lib")


# Input pin energy with a floating inner node

@pytest.fixture(scope="module")
def quieted():
    return quiet.measure(CORNER, BUILD)


def test_input_energy_with_a_floating_node_agrees(quieted):
    assert not quieted.misses, "\n".join(quiet.lines(quieted))


def test_floating_node_starts_charged_and_drains(quieted):
    vdd = quieted.vdd
    assert quieted.start["fall"]["net1"] > 0.9 * vdd
    assert all(0 < level < quieted.floats["fall"]["net1"] < quieted.start["fall"]["net1"] for level in quieted.end["fall"]["net1"])
    assert all(value > quieted.figure["fall"][0] / 2 for value in quieted.parts["fall"]["net1"])


def test_input_energy_discharged_start_fails(quieted):
    discharged = [value - node for value, node in zip(quieted.table["fall"], quieted.parts["fall"]["net1"])]
    misses = quiet.judge(quieted.slews, {"rise": quieted.table["rise"], "fall": discharged}, quieted.figure)
    assert len(misses) == 1 and misses[0].startswith("fall_power")


def test_input_energy_half_the_figure_fails(quieted):
    half = {edge: [value / 2 for value in values] for edge, values in quieted.figure.items()}
    assert len(quiet.judge(quieted.slews, half, quieted.figure)) == 2


@pytest.mark.parametrize("scale", [2, 0.5])
def test_input_energy_library_off_by_two_fails(quieted, scale):
    table = {edge: [value * scale for value in values] for edge, values in quieted.table.items()}
    assert len(quiet.judge(quieted.slews, table, quieted.figure)) == 2


@pytest.mark.parametrize("scale", [1.51, 1 / 1.51])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_energy_just_past_the_factor(scale, edge):
    figure = {"rise": [-0.4 * FJ, -0.4 * FJ], "fall": [0.7 * FJ, 0.75 * FJ]}
    table = {name: list(values) for name, values in figure.items()}
    table[edge][1] *= scale
    misses = quiet.judge([20e-12, 40e-12], table, figure)
    assert len(misses) == 1 and misses[0].startswith(f"{edge}_power at slew 40 ps") and "1.51" in misses[0]


@pytest.mark.parametrize("scale", [1.49, 1 / 1.49])
def test_input_energy_inside_the_factor(scale):
    figure = {"rise": [-0.4 * FJ, -0.4 * FJ], "fall": [0.7 * FJ, 0.75 * FJ]}
    table = {edge: [value * scale for value in values] for edge, values in figure.items()}
    assert quiet.judge([20e-12, 40e-12], table, figure) == []


@pytest.mark.parametrize("shares", [(1.6, 1.8), (1.8, 1.6)])
def test_input_energy_names_the_worst_slew(shares):
    figure = {"rise": [-0.4 * FJ, -0.4 * FJ], "fall": [0.7 * FJ, 0.7 * FJ]}
    table = {"rise": figure["rise"], "fall": [share * 0.7 * FJ for share in shares]}
    misses = quiet.judge([20e-12, 40e-12], table, figure)
    worst = [20, 40][shares.index(1.8)]
    assert len(misses) == 1 and f"slew {worst} ps" in misses[0] and "ratio 1.8 " in misses[0]


def test_input_energy_of_the_other_sign_fails():
    figure = {"rise": [-0.4 * FJ], "fall": [0.7 * FJ]}
    misses = quiet.judge([20e-12], {"rise": [0.4 * FJ], "fall": [0.7 * FJ]}, figure)
    assert len(misses) == 1 and "other sign" in misses[0]


def test_input_energy_missing_library(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        quiet.measure(CORNER, BUILD, library=tmp_path / "sg13g2_nor2_1.lib")


def test_input_energy_garbled_library():
    with pytest.raises(CheckError, match="cannot read"):
        quiet.measure(CORNER, BUILD, library=CASES / "garbled.lib")


def test_input_energy_state_not_in_the_library():
    with pytest.raises(CheckError, match="no internal_power group whose when holds at !A"):
        quiet.measure(CORNER, BUILD, when="!A")


def test_input_energy_netlist_without_the_node(tmp_path):
    folder = tmp_path / "netlist" / CORNER
    folder.mkdir(parents=True)
    text = (BUILD / "netlist" / CORNER / "sg13g2_nor2_1.sp").read_text()
    (folder / "sg13g2_nor2_1.sp").write_text(text.replace("net1", "net7"))
    with pytest.raises(CheckError, match="no inner node net1"):
        quiet.measure(CORNER, tmp_path, library=BUILD / "cells" / CORNER / "sg13g2_nor2_1.lib")


def test_input_energy_command_line_names_cell_pin_state_and_nodes(capsys):
    # sg13g2_and2_1 is not in the CI sample, so the command finds no library there
    assert quiet.main(["--build", str(BUILD), "--cell", "sg13g2_and2_1", "--pin", "A", "--when", "!B",
                       "--nodes", "net1,X"]) == 2
    assert "sg13g2_and2_1.lib: library not found" in capsys.readouterr().err


def test_input_energy_command_line_on_the_ci_case(capsys):
    assert quiet.main(["--build", str(BUILD), "--cell", "sg13g2_nor2_1", "--pin", "B", "--when", "A",
                       "--nodes", "net1"]) == 0
    assert "sg13g2_nor2_1 B when A" in capsys.readouterr().out
    assert quiet.main(["--build", str(BUILD), "--cell", "sg13g2_nor2_1", "--pin", "B", "--when", "A",
                       "--nodes", "net9"]) == 2
    assert "no inner node net9" in capsys.readouterr().err


@pytest.mark.parametrize("arcs", ["sg13g2_inv_1:A", "sg13g2_inv_1:A:Y:X", "sg13g2_inv_1:B:Y"])
def test_output_energy_command_line_with_a_garbled_arc(capsys, arcs):
    assert power.main(["--build", str(BUILD), "--arcs", arcs]) == 2
    assert capsys.readouterr().err.startswith("ERROR ")


@pytest.mark.parametrize("when", ["A&&B", "!!A", "A&A", "B"])
def test_garbled_state(when):
    with pytest.raises(CheckError, match="not a conjunction"):
        quiet.side_levels(when, "sg13g2_nor2_1", "B")


# Shared parts of the figures

def test_short_circuit_charge_of_a_triangle():
    # 10 uA at the middle of a 1 V swing, falling to nothing 0.1 V either side, over a 100 ps ramp
    volts = np.linspace(0, 1, 1001)
    supply = 1e-9 + np.clip(10e-6 * (1 - abs(volts - 0.5) / 0.1), 0, None)
    assert charges.short_circuit_charge(volts, supply, 100e-12) == pytest.approx(100e-12 * 1e-6, rel=1e-3)


def drain(volts, current, start=1.0):
    """A Drain over 0 to 1 V with 1 fF and no coupling to VDD, whose DC level is 0 V."""
    job = charges.stretch("test", [], {"vh_net1": 0.0}, {"vh_net1": 1.0}, ["vvdd", "vh_net1"])
    rows = [[[0.0, 1 * FF]] for _ in job.points]
    return charges.Drain(job, rows, volts, current, start, 0.0)


def test_drained_node_stops_where_its_time_constant_reaches_the_time():
    # Current e-fold per 50 mV, 1 uA at 0.5 V: C / g = 1 fF * 50 mV / I, so 0.5 ns is reached at I = 0.1 uA
    volts = np.linspace(0, 1, 1001)
    current = 1e-6 * np.exp((volts - 0.5) / 0.05)
    assert drain(volts, current).stops_at(1.0, 0.5e-9) == pytest.approx(0.5 - 0.05 * math.log(10), abs=2e-3)


def test_node_with_its_channel_off_stays_where_it_floats():
    volts = np.linspace(0, 1, 1001)
    assert drain(volts, np.full(volts.size, 1e-12)).stops_at(0.8, 0.5e-9) == pytest.approx(0.8)


def test_floating_node_keeps_its_charge():
    # 1 fF: a source that took 0.2 fC off the node to hold it leaves it 0.2 V higher once it floats
    assert drain(np.linspace(0, 1, 11), np.zeros(11), 0.6).floats_to(-0.2 * FF) == pytest.approx(0.8)


def test_floating_node_beyond_its_range_fails():
    with pytest.raises(CheckError, match="would leave"):
        drain(np.linspace(0, 1, 11), np.zeros(11), 0.6).floats_to(-2 * FF)


def test_inner_nodes_of_a_netlist():
    text = (BUILD / "netlist" / CORNER / "sg13g2_xnor2_1.sp").read_text()
    cell_ports, inner = charges.cell_nodes(text, "sg13g2_xnor2_1")
    assert cell_ports == ["Y", "A", "B", "VDD", "VSS"] and sorted(inner) == ["net1", "net2", "net3", "net4"]


@pytest.mark.parametrize("first, second", [(2 * FJ, 1 * FJ), (1 * FJ, 2 * FJ), (-2 * FJ, -1 * FJ), (-1 * FJ, -2 * FJ)])
def test_agreement_is_the_same_both_ways(first, second):
    assert charges.agreement(first, second) == 2.0
