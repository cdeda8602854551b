import math
import subprocess
from pathlib import Path

import pytest

from erta import corners
from erta.ageing import parameters as inputs
from erta.ageing.netlist import NetlistError, read
from erta.ageing.parameters import AgeingError, Probabilities, assumptions, dvth, load, load_probabilities, seconds
from erta.ageing.points import arc_points
from erta.ageing.stress import (HOLD_LIMIT, CellStress, DeviceStress, OperatingPoints, StressError, Vector, check_hold,
                                operating_points, stress)
from erta.ageing.transform import Shift, shifts, shifts_at, transform
from erta.characterise.deck import leakage_deck
from erta.characterise.planning import OPTIONS
from erta.cli import main
from erta.kit import Kit
from erta.spice.ngspice import SpiceError
from erta.spice.pool import Pool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ageing"
CORNER = "slow_1p08V_125C"
RELATIVE = 1e-9

# dVth(t) = dVmax (1 - exp(-(t/tau)^beta)) with the values of tests/cases/ageing/ageing.toml, worked with
# bc -l to 20 digits.
# NBTI (0.05 V, tau one year, beta 0.5): at 10y (t/tau)^beta = sqrt(10) and exp(-sqrt(10)) =
# 0.04232921962320499766, so 0.05 x 0.95767078037679500234. At 1y exp(-1) = 0.36787944117144232159,
# so 0.05 x 0.63212055882855767841.
# PBTI (0.02 V, tau ten years, beta 1): at 10y 0.02 x (1 - exp(-1)). At 1y exp(-0.1) =
# 0.90483741803595957316, so 0.02 x 0.09516258196404042684.
HAND_DVTH = {
    ("nbti", "10y"): 0.04788353901883975011,
    ("nbti", "1y"): 0.03160602794142788392,
    ("pbti", "10y"): 0.01264241117657115356,
    ("pbti", "1y"): 0.00190325163928080853,
}

# Stress of sg13g2_o21ai_1 with P(A1) = 0.2, P(A2) = 0.7 and P(B1) = 0.9 (tests/cases/ageing), read off
# the kit's netlist:
#   XP0 (net14 A1 VDD) is stressed when A1 = 0: 0.8.
#   XP1 (Y A2 net14) needs A2 = 0 and a high end. net14 is at VDD when A1 = 0, and Y is at VDD when
#   B1 = 0, with net14 following it through XP1. With A1 = B1 = 1, Y is low and net14 sits near 0.2 V,
#   under VDD/2: 0.3 x (1 - 0.2 x 0.9) = 0.246.
#   XP2 (Y B1 VDD) when B1 = 0: 0.1. XN0 (net1 A2 VSS) when A2 = 1: 0.7. XN2 (net1 A1 VSS) when A1 = 1: 0.2.
#   XN1 (Y B1 net1) needs B1 = 1 and net1 low, so A1 = 1 or A2 = 1. With A1 = A2 = 0, Y is high and net1
#   rises through XN1 to about 0.89 V, a Vgs of 0.19 V: 0.9 x (1 - 0.8 x 0.3) = 0.684.
HAND_STRESS = {"XP0": 0.8, "XP1": 0.246, "XP2": 0.1, "XN0": 0.7, "XN2": 0.2, "XN1": 0.684}

# dV = S x dVth(10y) of those devices, NBTI on PMOS and PBTI on NMOS (bc -l)
HAND_SHIFT = {"XP0": 0.03830683121507180008, "XP1": 0.01177935059863457852, "XP2": 0.00478835390188397501,
              "XN0": 0.00884968782359980749, "XN2": 0.00252848223531423071, "XN1": 0.00864740924477466903}

# sg13g2_ebufn_2 with every pin at 0.5. XP3 (Z net1 net2) is stressed with A = 1 (net1 low) when Z and net2
# are high: enabled with TE_B = 0 (0.25), and disabled with the bus holding Z at VDD (0.25 x q). XN2
# (Z net1 net4) likewise with A = 0: enabled (0.25) and disabled with Z held at 0 (0.25 x (1 - q)). Every
# other device switches with one input, 0.5.
def ebufn_hand_stress(bus):
    found = {name: 0.5 for name in ("XN3", "XN1", "XN0", "XP2", "XP1", "XP0")}
    found.update(XP3=0.25 + 0.25 * bus, XN2=0.25 + 0.25 * (1 - bus))
    return found


def variant(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def corner():
    return corners.corner(CORNER)


@pytest.fixture(scope="module")
def pool(kit, tmp_path_factory):
    with Pool(tmp_path_factory.mktemp("ageing-run"), 1, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as running:
        yield running


# Threshold shift

@pytest.mark.parametrize("mechanism, age", HAND_DVTH)
def test_dvth_against_hand_calculation(mechanism, age):
    parameters = load(CASES / "ageing.toml")
    found = getattr(parameters, mechanism).shift(seconds(age))
    assert found == pytest.approx(HAND_DVTH[(mechanism, age)], rel=RELATIVE, abs=0)


@pytest.mark.parametrize("path", [CASES / "ageing.toml", inputs.PARAMETERS])
def test_age_zero_gives_exactly_no_shift(path):
    parameters = load(path)
    for mechanism in (parameters.nbti, parameters.pbti):
        assert mechanism.shift(seconds("0y")) == 0.0
        assert mechanism.shift(seconds("0s")) == 0.0


def test_negative_age_is_refused():
    with pytest.raises(AgeingError, match="0 or more"):
        dvth(-1.0, 0.05, 1e8, 0.25)


@pytest.mark.parametrize("age, expected", [("10y", 315576000.0), ("1y", 31557600.0), ("1e8s", 1e8), ("0y", 0.0)])
def test_age_labels(age, expected):
    assert seconds(age) == expected


@pytest.mark.parametrize("age", ["10", "10 y", "-1y", "1.5y", "ten years", "10Y", "", 10])
def test_garbled_age_label_is_refused(age):
    with pytest.raises(AgeingError, match="whole years or seconds"):
        seconds(age)


def test_shipped_parameters_give_tens_of_millivolts_at_ten_years():
    parameters = load()
    assert parameters.ages == ("1y", "3y", "10y")
    assert parameters.temperature == 125
    for mechanism, low, high in ((parameters.nbti, 0.03, 0.06), (parameters.pbti, 0.01, 0.03)):
        assert low <= mechanism.shift(seconds("10y")) <= high


# Parameter file

@pytest.mark.parametrize("old, new, message", [
    ("dvmax = 0.05", "dvmax = -1e-12", "nbti dvmax is -1e-12 V"),
    ("dvmax = 0.02", "dvmax = -1e-12", "pbti dvmax is -1e-12 V"),
    ("tau = 31557600", "tau = 0", "nbti tau is 0 s"),
    ("tau = 315576000", "tau = -1e-300", "pbti tau is -1e-300 s"),
    ("beta = 0.5", "beta = 0", "nbti beta is 0"),
    ("beta = 1\n", "beta = -1e-300\n", "pbti beta is -1e-300"),
    ("beta = 0.5", 'beta = "0.5"', "not a finite number"),
    ("beta = 0.5", "beta = true", "not a finite number"),
    ("tau = 31557600", "tau = nan", "not a finite number"),
    ("dvmax = 0.05", "dvmax = inf", "not a finite number"),
    ("beta = 0.5\n", "", "[nbti] lacks beta"),
    ("beta = 0.5", "beta = 0.5\ngamma = 1", "[nbti] has unknown key gamma"),
    ('note = "test values for hand calculations, not a model of any device"\n', "", "lacks note"),
    ('note = "test values for hand calculations, not a model of any device"', 'note = " "', "note must say"),
    ("temperature = 125", 'temperature = "hot"', "temperature is 'hot'"),
    ("temperature = 125", "temperature = 125\nyears = 10", "unknown key years"),
    ('ages = ["1y", "10y"]', 'ages = ["1y", "10 y"]', "age '10 y'"),
    ('ages = ["1y", "10y"]', "ages = []", "ages must be a list"),
    ('ages = ["1y", "10y"]', 'ages = ["1y", "1y"]', "age 1y given twice"),
    ("[pbti]", "[pbti_old]", "lacks pbti"),
])
def test_parameter_just_past_its_limit_is_refused(tmp_path, old, new, message):
    path = variant(tmp_path, "ageing.toml", old, new)
    with pytest.raises(AgeingError) as error:
        load(path)
    assert message in str(error.value) and str(path) in str(error.value)


@pytest.mark.parametrize("old, new", [
    ("dvmax = 0.05", "dvmax = 0"),
    ("tau = 31557600", "tau = 1e-300"),
    ("beta = 0.5", "beta = 1e-300"),
])
def test_parameter_at_its_limit_is_taken(tmp_path, old, new):
    load(variant(tmp_path, "ageing.toml", old, new))


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(AgeingError, match="not found"):
        load(tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[nbti\ndvmax = ")
    with pytest.raises(AgeingError, match="not valid TOML"):
        load(garbled)
    binary = tmp_path / "binary.toml"
    binary.write_bytes(b"\x1f\x8b\x08\x00\xff\xfe")
    with pytest.raises(AgeingError, match="cannot be read|not valid TOML"):
        load(binary)


def test_assumptions_block_states_every_parameter():
    parameters = load(CASES / "ageing.toml")
    text = "\n".join(assumptions(parameters, "10y"))
    for value in ("NBTI on PMOS: dVmax 0.05 V, tau 3.15576e+07 s, beta 0.5",
                  "PBTI on NMOS: dVmax 0.02 V, tau 3.15576e+08 s, beta 1", "125 C", "365.25 days",
                  "test values for hand calculations", "assumptions", "Section 2, Eq. 1",
                  "Impacts of NBTI/PBTI on performance of domino logic circuits with high-k metal-gate devices",
                  "Age 10y (3.15576e+08 s): dVth 47.88 mV (NBTI), 12.64 mV (PBTI)"):
        assert value in text


# Pin probabilities

@pytest.mark.parametrize("old, new, message", [
    ("A1 = 0.2", "A1 = -1e-9", "A1 is -1e-09; a probability lies in [0, 1]"),
    ("B1 = 0.9", "B1 = 1.000000001", "B1 is 1; a probability lies in [0, 1]"),
    ("A1 = 0.2", 'A1 = "low"', "not a finite number"),
    ("A1 = 0.2", "A3 = 0.2", "sg13g2_o21ai_1 has no pin 'A3'"),
    ("A1 = 0.2", "Y = 0.2", "drives Y itself"),
    ("[sg13g2_o21ai_1]", "[sg13g2_nokit_1]", "unknown cell 'sg13g2_nokit_1'"),
    ("[sg13g2_o21ai_1]\nA1 = 0.2\nA2 = 0.7\nB1 = 0.9", "sg13g2_o21ai_1 = 0.5", "must be a table"),
])
def test_probability_just_past_its_limit_is_refused(tmp_path, kit, corner, old, new, message):
    path = variant(tmp_path, "probabilities.toml", old, new)
    with pytest.raises(AgeingError) as error:
        load_probabilities(kit, corner, path)
    assert message in str(error.value) and str(path) in str(error.value)


def test_probabilities_at_their_limits_are_taken(tmp_path, kit, corner):
    path = variant(tmp_path, "probabilities.toml", "A1 = 0.2\nA2 = 0.7", "A1 = 0\nA2 = 1")
    info = kit.cell(corner, "sg13g2_o21ai_1")
    assert load_probabilities(kit, corner, path).pins(info) == {"A1": 0.0, "A2": 1.0, "B1": 0.9}


def test_unnamed_pins_and_bus_take_one_half(tmp_path, kit, corner):
    path = variant(tmp_path, "probabilities.toml", "A2 = 0.7\nB1 = 0.9\n", "")
    probabilities = load_probabilities(kit, corner, path)
    assert probabilities.pins(kit.cell(corner, "sg13g2_o21ai_1")) == {"A1": 0.2, "A2": 0.5, "B1": 0.5}
    ebufn = kit.cell(corner, "sg13g2_ebufn_2")
    assert probabilities.pins(ebufn) == {"A": 0.5, "TE_B": 0.5}
    assert probabilities.bus(ebufn, "Z") == 0.5


def test_shipped_probabilities_load(kit, corner):
    probabilities = load_probabilities(kit, corner)
    assert probabilities.bus(kit.cell(corner, "sg13g2_ebufn_2"), "Z") == 0.5


def test_missing_or_garbled_probability_file_fails(tmp_path, kit, corner):
    with pytest.raises(AgeingError, match="not found"):
        load_probabilities(kit, corner, tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[sg13g2_o21ai_1]\nA1 = = 0.2\n")
    with pytest.raises(AgeingError, match="not valid TOML"):
        load_probabilities(kit, corner, garbled)


# Stress probabilities

def test_stress_of_o21ai_against_hand_calculation(kit, corner, pool):
    probabilities = load_probabilities(kit, corner, CASES / "probabilities.toml")
    found = stress([kit.cell(corner, "sg13g2_o21ai_1")], corner, kit, probabilities, pool)["sg13g2_o21ai_1"]
    assert {device.name: device.kind for device in found.devices} == {
        "XP0": "pmos", "XP1": "pmos", "XP2": "pmos", "XN0": "nmos", "XN2": "nmos", "XN1": "nmos"}
    for device in found.devices:
        assert device.stress == pytest.approx(HAND_STRESS[device.name], rel=RELATIVE, abs=0), device.name
    assert math.fsum(vector.probability for vector, _, _ in found.vectors) == pytest.approx(1, rel=1e-12)

    # The two vectors the hand calculation leaves out on their inner nodes
    voltages = {tuple(vector.levels.values()): nets for vector, nets, _ in found.vectors}
    assert voltages[(1, 0, 1)]["net14"] < corner.vdd / 2
    assert corner.vdd - voltages[(0, 0, 1)]["net1"] < corner.vdd / 2


@pytest.mark.parametrize("bus", [0.5, 0.8, 0.2])
def test_stress_of_ebufn_weighs_the_held_bus(kit, corner, pool, bus):
    probabilities = Probabilities({"sg13g2_ebufn_2": {"Z": bus}})
    found = stress([kit.cell(corner, "sg13g2_ebufn_2")], corner, kit, probabilities, pool)["sg13g2_ebufn_2"]
    expected = ebufn_hand_stress(bus)
    for device in found.devices:
        assert device.stress == pytest.approx(expected[device.name], rel=RELATIVE, abs=0), device.name


def test_disabled_ebufn_output_sits_at_the_held_level(kit, corner, pool):
    found = stress([kit.cell(corner, "sg13g2_ebufn_2")], corner, kit, Probabilities(), pool)["sg13g2_ebufn_2"]
    held = [(vector, nets) for vector, nets, _ in found.vectors if vector.bus is not None]
    assert sorted((vector.levels["A"], vector.levels["TE_B"], vector.bus) for vector, _ in held) == [
        (0, 1, 0), (0, 1, 1), (1, 1, 0), (1, 1, 1)]
    for vector, nets in held:
        assert abs(nets["z"] - corner.vdd * vector.bus) <= HOLD_LIMIT


def loose_hold(node):
    """The hold of DR4, a 1 Gohm resistor, which off leakage overcomes."""
    return ["vhold held 0 0", f"rhold {node} held 1g"]


def misplaced_hold(node):
    return ["vhold elsewhere 0 0"]


@pytest.mark.parametrize("hold", [loose_hold, misplaced_hold])
def test_output_not_held_fails(kit, corner, pool, hold):
    with pytest.raises(StressError, match="disabled Z sits at .* over the 10 mV limit"):
        stress([kit.cell(corner, "sg13g2_ebufn_2")], corner, kit, Probabilities(), pool, hold)


@pytest.mark.parametrize("bus, offset, passes", [
    (0, 9.9e-3, True), (0, 10.1e-3, False), (0, -10.1e-3, False),
    (1, -9.9e-3, True), (1, -10.1e-3, False), (1, 10.1e-3, False),
])
def test_hold_judge_at_its_limit(bus, offset, passes):
    vector = Vector({"A": 0, "TE_B": 1}, 0.125, bus)
    vdd = 1.08
    measured = vdd * bus + offset
    if passes:
        check_hold("sg13g2_ebufn_2", "Z", vector, measured, vdd)
    else:
        with pytest.raises(StressError, match="over the 10 mV limit"):
            check_hold("sg13g2_ebufn_2", "Z", vector, measured, vdd)


def test_hold_judge_refuses_a_missing_voltage():
    with pytest.raises(StressError):
        check_hold("sg13g2_ebufn_2", "Z", Vector({"TE_B": 1}, 0.5, 0), math.nan, 1.08)


class FailingPool:
    def map(self, function, jobs, progress=None):
        raise SpiceError("operating point did not converge", deck=jobs[0].name)


def test_failed_operating_point_fails_the_stress(kit, corner):
    with pytest.raises(StressError, match="did not converge"):
        stress([kit.cell(corner, "sg13g2_o21ai_1")], corner, kit, Probabilities(), FailingPool())


# Transform

PAIR_SHIFTS = [Shift("XP0", "pmos", 0.5, 0.02), Shift("XN0", "nmos", 0.25, 0.005), Shift("XP1", "pmos", 0.0, 0.0),
               Shift("XN1", "nmos", 1.0, 0.01)]


def test_transform_places_each_source_on_the_weaker_side():
    text = (CASES / "pair.sp").read_text()
    aged = transform(text, "pair", PAIR_SHIFTS, ["first line", "second line"])
    lines = aged.splitlines()
    assert lines[:2] == ["* first line", "* second line"]
    assert "XP0 mid aged_XP0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1" in lines
    assert "XN0 mid aged_XN0 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1" in lines

    # V(plus) - V(minus) = dV: a PMOS gate node dV above A, an NMOS gate node dV below its gate net
    assert "Vaged_XP0 aged_XP0 A dc 0.02" in lines
    assert "Vaged_XN0 A aged_XN0 dc 0.005" in lines
    assert "Vaged_XN1 mid aged_XN1 dc 0.01" in lines
    assert sum(line.startswith("Vaged_") for line in lines) == 3

    # XP1 (S = 0) is left as written, continuation line and all
    assert "XP1 Y mid VDD VDD sg13_lv_pmos w=1.12u\n+ l=130.00n ng=1 m=1\n" in aged
    assert "aged_XP1" not in aged

    # Name, ports and every other word of each device
    again = read("\n".join(line for line in lines if not line.startswith("Vaged_")), "pair")
    assert again.ports == ("Y", "A", "VDD", "VSS")
    fresh = read(text, "pair")
    for before, after in zip(fresh.devices, again.devices):
        assert before.name == after.name and before.kind == after.kind
        assert before.words[:2] + before.words[3:] == after.words[:2] + after.words[3:]


def test_transform_with_no_shift_keeps_the_netlist():
    text = (CASES / "pair.sp").read_text()
    none = [Shift(shift.device, shift.kind, shift.stress, 0.0) for shift in PAIR_SHIFTS]
    assert transform(text, "pair", none) == text


def test_shifts_against_hand_calculation():
    parameters = load(CASES / "ageing.toml")
    kinds = {"XP0": "pmos", "XP1": "pmos", "XP2": "pmos", "XN0": "nmos", "XN2": "nmos", "XN1": "nmos"}
    cell = CellStress("sg13g2_o21ai_1", CORNER, 1.08, {}, None,
                      [DeviceStress(name, kinds[name], value) for name, value in HAND_STRESS.items()])
    for shift in shifts(cell, parameters, "10y"):
        assert shift.kind == kinds[shift.device]
        assert shift.dv == pytest.approx(HAND_SHIFT[shift.device], rel=RELATIVE, abs=0), shift.device
    assert all(shift.dv == 0.0 for shift in shifts(cell, parameters, "0y"))


@pytest.mark.parametrize("nbti, pbti", [(0.05, 0.01), (0.01, 0.05)])
def test_shifts_at_a_pair_scale_each_device_by_its_own_mechanism(nbti, pbti):
    kinds = {"XP0": "pmos", "XP1": "pmos", "XP2": "pmos", "XN0": "nmos", "XN2": "nmos", "XN1": "nmos"}
    cell = CellStress("sg13g2_o21ai_1", CORNER, 1.08, {}, None,
                      [DeviceStress(name, kinds[name], value) for name, value in HAND_STRESS.items()])
    parameters = load(CASES / "ageing.toml")
    for shift in shifts_at(cell, parameters, nbti, pbti):
        assert shift.dv == HAND_STRESS[shift.device] * (nbti if shift.kind == "pmos" else pbti), shift.device
    time = seconds("10y")
    assert shifts_at(cell, parameters, parameters.nbti.shift(time), parameters.pbti.shift(time)) == \
        shifts(cell, parameters, "10y")


def test_shifts_at_a_pair_refuse_a_device_of_another_type():
    cell = CellStress("sg13g2_o21ai_1", CORNER, 1.08, {}, None, [DeviceStress("XQ0", "npn", 0.5)])
    with pytest.raises(AgeingError, match="pmos and nmos only"):
        shifts_at(cell, load(CASES / "ageing.toml"), 0.01, 0.01)


GARBLED = {
    "no ends": (".subckt pair Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n", "has no .ends"),
    "no subckt": ("XN0 Y A VSS VSS sg13_lv_nmos w=1u\n", "outside the subckt"),
    "other name": (".subckt other Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n.ends\n", "not pair"),
    "resistor": (".subckt pair Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\nR1 Y A 1k\n.ends\n",
                 "R1 is not a transistor instance"),
    "short line": (".subckt pair Y A VDD VSS\nXN0 Y A VSS sg13_lv_nmos w=1u\n.ends\n", "is not X<name>"),
    "other model": (".subckt pair Y A VDD VSS\nXN0 Y A VSS VSS sg13_hv_nmos w=1u\n.ends\n", "is not X<name>"),
    "loose word": (".subckt pair Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u extra\n.ends\n", "out of place"),
    "twice": (".subckt pair Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\nXN0 Y A VSS VSS sg13_lv_nmos\n.ends\n",
              "XN0 appears twice"),
    "two cells": (".subckt pair Y A VDD VSS\n.subckt pair Y A VDD VSS\n.ends\n", "a second .subckt"),
    "empty": ("", "has no .subckt"),
    "stray continuation": ("+ w=1u\n.subckt pair Y A VDD VSS\n.ends\n", "continuation follows no element"),
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_netlist_is_refused(kind):
    text, message = GARBLED[kind]
    shift = [Shift("XN0", "nmos", 0.5, 0.01)]
    with pytest.raises(NetlistError, match=message.replace("<", ".").replace(">", ".")):
        transform(text, "pair", shift)


@pytest.mark.parametrize("found, message", [
    (PAIR_SHIFTS[:3], "no shift for XN1"),
    (PAIR_SHIFTS + [Shift("XP9", "pmos", 0.5, 0.01)], "no device XP9"),
    ([Shift("XP0", "nmos", 0.5, 0.02)] + PAIR_SHIFTS[1:], "XP0 is PMOS"),
    ([Shift("XP0", "pmos", 0.5, -1e-6)] + PAIR_SHIFTS[1:], "only gets weaker"),
])
def test_shifts_that_do_not_fit_the_netlist_are_refused(found, message):
    with pytest.raises(NetlistError, match=message):
        transform((CASES / "pair.sp").read_text(), "pair", found)


def test_new_node_that_is_taken_is_refused():
    text = (CASES / "pair.sp").read_text().replace("mid", "aged_XN1")
    with pytest.raises(NetlistError, match="already uses aged_XN1"):
        transform(text, "pair", PAIR_SHIFTS)


# erta age

def age(capsys, *arguments):
    code = main(["age", *(str(argument) for argument in arguments)])
    out, err = capsys.readouterr()
    return code, out, err


def test_age_writes_one_netlist_per_age(capsys, tmp_path, kit, corner):
    code, out, err = age(capsys, "--corner", CORNER, "--cells", "sg13g2_o21ai_1", "--ages", "0y", "10y",
                         "--build", tmp_path, "--workers", 1, "--parameters", CASES / "ageing.toml",
                         "--probabilities", CASES / "probabilities.toml")
    assert code == 0, err
    assert "wrote 2 aged netlists" in out
    fresh = kit.subckt("sg13g2_o21ai_1")

    # Age 0 leaves every device as the kit has it
    zero = (tmp_path / "netlist" / f"{CORNER}_0y" / "sg13g2_o21ai_1.sp").read_text()
    assert [line for line in zero.splitlines() if not line.startswith("*")] == fresh.rstrip("\n").splitlines()

    # Header: assumptions, pin probabilities and each device's type, S and dV
    ten = (tmp_path / "netlist" / f"{CORNER}_10y" / "sg13g2_o21ai_1.sp").read_text()
    comments = [line[2:] for line in ten.splitlines() if line.startswith("* ")]
    parameters = load(CASES / "ageing.toml")
    for line in assumptions(parameters, "10y"):
        assert line in comments
    assert "Pin probabilities P(pin = 1): A1 0.2, A2 0.7, B1 0.9." in comments
    rows = {words[0]: words[1:] for words in (line.split() for line in comments) if words[0] in HAND_STRESS}
    for name, (kind, value, dv) in rows.items():
        assert float(value) == pytest.approx(HAND_STRESS[name], rel=1e-5)
        assert float(dv) * 1e-3 == pytest.approx(HAND_SHIFT[name], rel=1e-5)
    assert [line for line in ten.splitlines() if line.startswith(".subckt")] == [fresh.splitlines()[0]]

    # ngspice reads the aged netlist, and each gate node sits dV from its input on the weaker side
    info = kit.cell(corner, "sg13g2_o21ai_1")
    deck = leakage_deck(info.name, corner, kit, ten, ["Y", "A1", "A2", "B1", "VDD", "VSS"], info.inputs,
                        info.outputs, OPTIONS)
    job = OperatingPoints("aged o21ai", deck, [{"vpin_a1": 1.08, "vpin_a2": 0.0, "vpin_b1": 1.08}],
                          ["pin_a1", "pin_a2", "xdut.aged_xp0", "xdut.aged_xn0"])
    with Pool(tmp_path / "run", 1, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        [[voltages]] = pool.map(operating_points, [job])
    assert voltages["xdut.aged_xp0"] - voltages["pin_a1"] == pytest.approx(HAND_SHIFT["XP0"], rel=1e-5)
    assert voltages["pin_a2"] - voltages["xdut.aged_xn0"] == pytest.approx(HAND_SHIFT["XN0"], rel=1e-5)


def test_aged_delay_follows_the_hand_stress(capsys, tmp_path, kit):
    code, _, err = age(capsys, "--corner", CORNER, "--cells", "sg13g2_o21ai_1", "--ages", "10y", "--build",
                       tmp_path / "age", "--workers", 1, "--parameters", CASES / "ageing.toml",
                       "--probabilities", CASES / "probabilities.toml")
    assert code == 0, err
    written = (tmp_path / "age" / "netlist" / f"{CORNER}_10y" / "sg13g2_o21ai_1.sp").read_text()
    kinds = {"XP0": "pmos", "XP1": "pmos", "XP2": "pmos", "XN0": "nmos", "XN2": "nmos", "XN1": "nmos"}
    by_hand = transform(kit.subckt("sg13g2_o21ai_1"), "sg13g2_o21ai_1",
                        [Shift(name, kinds[name], HAND_STRESS[name], HAND_SHIFT[name]) for name in HAND_SHIFT])

    # B1 to Y rise goes through XP2 (S 0.1) and fall through XN1 (S 0.684), so 1 - p moves both
    wanted = {"B1->Y when A1&!A2": [(18.6e-12, 64.8e-15)]}
    delays = [arc_points(CORNER, "sg13g2_o21ai_1", text, wanted, build=tmp_path / name, age="10y", workers=1,
                         kit=kit, log=lambda line: None)["B1->Y when A1&!A2"][(18.6e-12, 64.8e-15)]
              for name, text in (("written", written), ("hand", by_hand))]
    for edge in ("delay_rise", "delay_fall"):
        assert delays[0][edge] == pytest.approx(delays[1][edge], rel=1e-3), edge


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "typ_1p20V_25C", "--cells", "sg13g2_inv_1"], "typ_1p20V_25C is at 25 C"),
    (["--corner", CORNER, "--cells", "sg13g2_inv_1", "--ages", "10"], "age '10'"),
    (["--corner", CORNER, "--cells", "sg13g2_nokit_1"], "unknown cell 'sg13g2_nokit_1'"),
    (["--corner", CORNER, "--cells", "sg13g2_inv_1", "--probabilities", CASES / "pair.sp"], "not valid TOML"),
    (["--corner", CORNER, "--cells", "sg13g2_inv_1", "--parameters", CASES / "nokit.toml"], "not found"),
])
def test_age_refuses_what_it_cannot_use(capsys, tmp_path, arguments, message):
    code, out, err = age(capsys, *arguments, "--build", tmp_path)
    assert code == 2
    assert err.startswith("erta: ") and message in err
    assert not (tmp_path / "netlist").exists()


def test_make_age_takes_the_ci_cells_less_fresh_only(tmp_path):
    venv = tmp_path / "venv"
    venv.mkdir()
    (venv / "installed").touch()
    result = subprocess.run(["make", "--no-print-directory", "-n", "-C", str(ROOT), f"BUILD={tmp_path / 'build'}",
                             f"VENV={venv}", "SAMPLE=config/ci.toml", "age"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    [line] = [line.split() for line in result.stdout.splitlines() if "age" in line.split()]
    cells = line[line.index("--cells") + 1:line.index("--build")]
    assert line[line.index("--corner") + 1] == CORNER
    assert cells == ["sg13g2_inv_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1", "sg13g2_buf_8", "sg13g2_ebufn_2",
                     "sg13g2_nand2_1", "sg13g2_nor2_1"]
