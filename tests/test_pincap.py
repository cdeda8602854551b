"""Input capacitance against an sg13g2_inv_1 driving the pin, and the limits of that check."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from erta.checks import CheckError, pincap, read_cell

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = "slow_1p08V_125C"
CASES = Path(__file__).parent / "cases"
SHARED = CASES / "liberty" / "shared_groups.lib"
VDD = 1.08
FF = 1e-15
PS = 1e-12
SHARES = {f"slew_{bound}_threshold_pct_{edge}": share for bound, share in (("lower", 0.2), ("upper", 0.8))
          for edge in ("rise", "fall")}
POINT = pincap.POINTS[0]


# On the built library

@pytest.fixture(scope="module")
def driven():
    return pincap.measure(CORNER, BUILD)


def test_input_capacitance_agrees_with_the_driven_pin(driven):
    assert [(result.cell, result.pin) for result in driven] == list(pincap.POINTS)
    assert not [miss for result in driven for miss in result.misses], "\n".join(pincap.lines(driven))


def test_the_driven_pin_has_the_mid_grid_slew_on_every_bench(driven):
    for result in driven:
        for edges in result.by_state:
            for edge in edges.values():
                assert edge.pin_time == pytest.approx(result.slew, rel=pincap.SLEW_TOLERANCE)


def test_the_built_library_doubled_fails(driven):
    for result in driven:
        doubled = {edge: 2 * value for edge, value in result.library.items()}
        assert len(pincap.judge(result.route, doubled)) == 2


def test_the_built_library_with_its_edges_swapped_fails(driven):
    result = driven[0]
    swapped = {"rise": result.library["fall"], "fall": result.library["rise"]}
    misses = pincap.judge(result.route, swapped)
    assert any(miss.startswith("the library has") for miss in misses), misses


def test_the_point_is_the_pin_whose_edges_differ_most():
    """Among the input pins of the CI cells in the built library, the first point's rise and fall
    capacitance lie furthest apart, so that a swap shows."""
    apart = {}
    for cell_name in sample_cells():
        library, cell = read_cell(pincap.cell_file(BUILD, CORNER, cell_name), cell_name)
        for group in cell.groups("pin"):
            if str(group.get("direction", "")).strip('"') != "input":
                continue
            rise, fall = (float(group.get(f"{edge}_capacitance")) for edge in ("rise", "fall"))
            apart[(cell_name, group.name)] = abs(rise / fall - 1)
    assert max(apart, key=apart.get) == POINT, sorted(apart.items(), key=lambda item: -item[1])[:3]


def sample_cells():
    return tomllib.loads((ROOT / "config" / "ci.toml").read_text())["cells"]


# Limits

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share", [1.101, 0.899])
def test_one_edge_just_past_the_limit(edge, share):
    library = {"rise": 3.5 * FF, "fall": 2.9 * FF}
    route = dict(library)
    route[edge] *= share
    misses = pincap.judge(route, library)
    assert len(misses) == 1 and misses[0].startswith(f"{edge}_capacitance")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share", [1.099, 0.901])
def test_one_edge_just_inside_the_limit(edge, share):
    library = {"rise": 3.5 * FF, "fall": 2.9 * FF}
    route = dict(library)
    route[edge] *= share
    assert pincap.judge(route, library) == []


def test_a_library_figure_doubled_fails():
    route = {"rise": 3.1 * FF, "fall": 2.9 * FF}
    assert len(pincap.judge(route, {edge: 2 * value for edge, value in route.items()})) == 2


@pytest.mark.parametrize("route", [{"rise": 3.0 * FF, "fall": 2.9 * FF}, {"rise": 2.9 * FF, "fall": 3.0 * FF}])
def test_swapped_edges_fail_inside_the_limit(route):
    swapped = {"rise": route["fall"], "fall": route["rise"]}
    misses = pincap.judge(route, swapped)
    assert len(misses) == 1 and misses[0].startswith("the library has")
    assert pincap.judge(route, route) == []


def test_equal_edges_in_the_second_route_do_not_keep_an_order():
    misses = pincap.judge({"rise": 3.0 * FF, "fall": 3.0 * FF}, {"rise": 3.05 * FF, "fall": 2.95 * FF})
    assert len(misses) == 1 and "rise equal to fall" in misses[0]


def test_a_library_with_equal_edges_claims_no_order():
    assert pincap.judge({"rise": 3.0 * FF, "fall": 2.9 * FF}, {"rise": 2.95 * FF, "fall": 2.95 * FF}) == []


@pytest.mark.parametrize("value", [-2.9 * FF, 0.0])
def test_a_second_route_figure_of_no_charge_or_the_wrong_sign_misses(value):
    misses = pincap.judge({"rise": 3.1 * FF, "fall": value}, {"rise": 3.1 * FF, "fall": 2.9 * FF})
    assert misses and misses[0].startswith("fall_capacitance")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_second_route_figure_that_is_not_a_number_fails(value):
    with pytest.raises(CheckError):
        pincap.judge({"rise": 3.1 * FF, "fall": value}, {"rise": 3.1 * FF, "fall": 2.9 * FF})


@pytest.mark.parametrize("value", [math.nan, 0.0, -2.9 * FF])
def test_a_library_figure_that_is_not_a_capacitance_fails(value):
    with pytest.raises(CheckError):
        pincap.judge({"rise": 3.1 * FF, "fall": 2.9 * FF}, {"rise": 3.1 * FF, "fall": value})


# Libraries it cannot read

def test_a_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        pincap.measure(CORNER, tmp_path)


def test_a_garbled_library_fails():
    with pytest.raises(CheckError, match="cannot read"):
        pincap.measure(CORNER, BUILD, [("sg13g2_inv_1", "A")], library=CASES / "checks" / "garbled.lib")


def test_a_library_without_rise_capacitance_fails():
    with pytest.raises(CheckError, match="rise_capacitance"):
        pincap.measure(CORNER, BUILD, [("sg13g2_inv_1", "A")], library=CASES / "checks" / "inv_without_figures.lib")


def test_an_unknown_pin_fails():
    with pytest.raises(CheckError, match="no pin"):
        pincap.measure(CORNER, BUILD, [("sg13g2_inv_1", "B")])


def test_the_command_line_cannot_run_without_a_library(tmp_path, capsys):
    assert pincap.main(["--build", str(tmp_path)]) == 2
    assert "library not found" in capsys.readouterr().err


# Simulations that fail

@pytest.fixture
def broken_build(tmp_path):
    """A build folder for sg13g2_inv_1 whose netlist the test changes."""
    folder = tmp_path / "netlist" / CORNER
    folder.mkdir(parents=True)
    return tmp_path, folder / "sg13g2_inv_1.sp"


def test_a_netlist_ngspice_refuses_fails(broken_build):
    build, path = broken_build
    path.write_text(pincap.kit().subckt("sg13g2_inv_1").replace("sg13_lv_nmos", "sg13_lv_nmos_absent"))
    with pytest.raises(CheckError):
        pincap.measure(CORNER, build, [("sg13g2_inv_1", "A")], workers=1, library=built("sg13g2_inv_1"))


def test_a_pin_that_never_reaches_its_upper_threshold_fails(broken_build):
    # 5 kohm from the pin to VSS holds it well below 80% of VDD.
    build, path = broken_build
    text = pincap.kit().subckt("sg13g2_inv_1").replace(".ends", "rleak A VSS 5k\n.ends")
    path.write_text(text)
    with pytest.raises(CheckError, match="never crosses"):
        pincap.measure(CORNER, build, [("sg13g2_inv_1", "A")], workers=1, library=built("sg13g2_inv_1"))


def built(cell):
    return pincap.cell_file(BUILD, CORNER, cell)


# Benches

def test_benches_of_each_side_state():
    _, cell = read_cell(SHARED, "sg13g2_o21ai_1")
    both = ("middle", "first")
    assert pincap.benches(cell, "B1") == [({"A1": 0, "A2": 1}, both), ({"A1": 1, "A2": 0}, both),
                                          ({"A1": 1, "A2": 1}, both), ({"A1": 0, "A2": 0}, ("first",))]


def bench(rise, fall):
    return {"rise": pincap.Edge(rise, 0.0, 1.0, 0.0, 0.0, 1), "fall": pincap.Edge(fall, 0.0, 1.0, 0.0, 0.0, 1)}


def test_route_takes_each_side_state_once():
    # two loads of one side state, then one quiet state: the quiet state weighs as much as the pair
    by_state = [bench(2 * FF, 4 * FF), bench(4 * FF, 2 * FF), bench(6 * FF, 9 * FF)]
    found = pincap.route(by_state, [2, 1])
    assert found["rise"] == pytest.approx(4.5 * FF, rel=1e-12, abs=0)
    assert found["fall"] == pytest.approx(6 * FF, rel=1e-12, abs=0)
    assert pincap.route(by_state[::-1], [1, 2])["rise"] == pytest.approx((6 * FF + 3 * FF) / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("shared", [[2], [2, 2], [3, 0], []])
def test_route_of_benches_that_do_not_split_into_the_states_fails(shared):
    with pytest.raises(CheckError, match="do not split"):
        pincap.route([bench(2 * FF, 3 * FF)] * 3 if shared != [] else [], shared)


def test_benches_of_a_pin_the_cell_lacks():
    _, cell = read_cell(SHARED, "sg13g2_o21ai_1")
    with pytest.raises(CheckError, match="no input C1"):
        pincap.benches(cell, "C1")


def test_three_state_outputs_are_refused():
    _, cell = read_cell(CASES / "checks" / "two_three_state.lib", "sg13g2_ebufn_2")
    with pytest.raises(CheckError, match="three-state"):
        pincap.benches(cell, "A")


def test_mid_grid_of_the_kit():
    slew, middle, first = pincap.mid_grid(CORNER, "sg13g2_inv_1")
    assert (slew / PS, middle / FF, first / FF) == (pytest.approx(329.4), pytest.approx(64.8), pytest.approx(1.0))


def test_mid_grid_of_a_cell_the_kit_lacks():
    with pytest.raises(CheckError, match="unknown cell"):
        pincap.mid_grid(CORNER, "sg13g2_nokit_1")


# Window and charge

def straight(rising, begin=100 * PS, length=500 * PS, points=401):
    time = np.linspace(0, 1e-9, points)
    share = np.clip((time - begin) / length, 0, 1)
    return time, VDD * (share if rising else 1 - share)


@pytest.mark.parametrize("rising", [True, False])
def test_window_of_a_straight_ramp_is_the_ramp(rising):
    time, volts = straight(rising)
    begin, end, pin_time = pincap.window(time, volts, VDD, rising, SHARES)
    assert (begin / PS, end / PS, pin_time / PS) == (pytest.approx(100), pytest.approx(600), pytest.approx(300))


def test_window_of_a_curved_edge_runs_past_its_crossings():
    time = np.linspace(0, 2e-9, 2001)
    volts = VDD * (1 - np.exp(-np.clip(time - 100 * PS, 0, None) / (200 * PS)))
    begin, end, pin_time = pincap.window(time, volts, VDD, True, SHARES)
    twenty, eighty = 100 * PS + 200 * PS * np.log(1 / 0.8), 100 * PS + 200 * PS * np.log(1 / 0.2)
    assert pin_time == pytest.approx(eighty - twenty, rel=1e-4)
    assert begin == pytest.approx(twenty - pin_time / 3, rel=1e-4)
    assert end == pytest.approx(eighty + pin_time / 3, rel=1e-4)


def test_window_of_an_edge_that_stops_short_fails():
    time, volts = straight(True)
    with pytest.raises(CheckError, match="never crosses 0.864 V rising"):
        pincap.window(time, 0.7 * volts, VDD, True, SHARES)


def test_window_of_an_edge_the_wrong_way_fails():
    time, volts = straight(False)
    with pytest.raises(CheckError, match="never crosses"):
        pincap.window(time, volts, VDD, True, SHARES)


@pytest.mark.parametrize("garble", ["nan", "short", "empty"])
def test_window_of_a_garbled_waveform_fails(garble):
    time, volts = straight(True)
    if garble == "nan":
        volts[200] = np.nan
    elif garble == "short":
        volts = volts[:-1]
    else:
        time, volts = time[:0], volts[:0]
    with pytest.raises(CheckError):
        pincap.window(time, volts, VDD, True, SHARES)


def test_charge_takes_its_bounds_between_samples():
    time = np.linspace(0, 1e-9, 11)
    current = np.where(time < 0.5e-9, 1e-6, 3e-6)
    # 1 uA up to 0.4 ns, the ramp to 3 uA over the next 0.1 ns, 3 uA after
    found = pincap.charge(time, current, 0.35e-9, 0.75e-9)
    assert found == pytest.approx(1e-6 * 0.05e-9 + 2e-6 * 0.1e-9 + 3e-6 * 0.25e-9)


def test_charge_of_a_window_outside_the_transient_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(CheckError, match="outside"):
        pincap.charge(time, np.ones(11), -0.1e-9, 0.5e-9)


def test_charge_of_a_garbled_current_fails():
    time = np.linspace(0, 1e-9, 11)
    current = np.ones(11)
    current[3] = np.inf
    with pytest.raises(CheckError, match="not finite"):
        pincap.charge(time, current, 0.1e-9, 0.5e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_swing_over_the_window_is_signed(rising):
    time, volts = straight(rising)
    moved = pincap.swing(time, volts, 150 * PS, 550 * PS, VDD, rising, SHARES)
    assert moved == pytest.approx(0.8 * VDD if rising else -0.8 * VDD)


def test_swing_smaller_than_between_the_crossings_fails():
    time, volts = straight(True)
    with pytest.raises(CheckError, match="less than"):
        pincap.swing(time, volts, 250 * PS, 500 * PS, VDD, True, SHARES)


# The search for the driver's ramp

def test_search_finds_the_ramp_of_a_curved_response():
    def pin_time(ramp):
        return 40 * PS + 0.05 * ramp ** 0.9 * (1e-9) ** 0.1, ramp

    ramp, time, figure = pincap.search(pin_time, 330 * PS, 330 * PS / 0.6)
    assert time == pytest.approx(330 * PS, rel=pincap.SLEW_TOLERANCE) and figure == ramp


def test_search_that_cannot_reach_the_slew_fails_after_its_count():
    calls = []

    def pin_time(ramp):
        calls.append(ramp)
        return min(ramp, 200 * PS), None

    with pytest.raises(CheckError, match=f"in {pincap.SEARCH_STEPS} transients"):
        pincap.search(pin_time, 330 * PS, 330 * PS / 0.6)
    assert len(calls) == pincap.SEARCH_STEPS


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1e-12])
def test_search_refuses_a_time_that_is_not_one(bad):
    with pytest.raises(CheckError, match="pin 20% to 80% time"):
        pincap.search(lambda ramp: (bad, None), 330 * PS, 550 * PS)


def test_driver_is_renamed_so_that_it_can_drive_its_own_cell():
    text = pincap.driver_text()
    assert ".subckt drive_sg13g2_inv_1 " in text and ".subckt sg13g2_inv_1 " not in text
