from pathlib import Path

import pytest

from erta import corners
from erta.kit import Kit
from erta.liberty import parse_text
from erta.units import UnitError, Units

HEADER = Path(__file__).parent / "cases" / "units" / "header.lib"


def units(**changes):
    text = HEADER.read_text()
    for old, new in changes.values():
        assert old in text
        text = text.replace(old, new)
    return Units.read(parse_text(text, str(HEADER)))


def test_header_as_written():
    read = units()
    assert read == Units(time=1e-9, capacitance=1e-12, voltage=1.0, leakage_power=1e-12)
    assert read.energy == pytest.approx(1e-12, rel=1e-12)


@pytest.mark.parametrize("old, new, field, value", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time", 1e-12),
    ('time_unit : "1ns"', 'time_unit : "100ps"', "time", 1e-10),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)", "capacitance", 1e-15),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (10,ff)", "capacitance", 1e-14),
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"', "voltage", 1e-3),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"', "leakage_power", 1e-9),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1uW"', "leakage_power", 1e-6),
])
def test_each_unit(old, new, field, value):
    assert getattr(units(change=(old, new)), field) == pytest.approx(value, rel=1e-12)


def test_energy_is_capacitance_times_voltage_squared():
    assert Units(1e-9, 1e-12, 1.0, 1e-12).energy == pytest.approx(1e-12, rel=1e-12)
    assert Units(1e-9, 1e-15, 1.2, 1e-12).energy == pytest.approx(1.44e-15, rel=1e-12)
    assert units(change=('voltage_unit : "1V"', 'voltage_unit : "100mV"')).energy == pytest.approx(1e-14, rel=1e-12)


@pytest.mark.parametrize("old, new, named", [
    ('time_unit : "1ns"', 'time_unit : "1s"', "'1s'"),
    ('voltage_unit : "1V"', 'voltage_unit : "1kV"', "'1kV'"),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1W"', "'1W'"),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,nf)", "'nf'"),
])
def test_unknown_unit_fails_and_names_it(old, new, named):
    with pytest.raises(UnitError, match=named):
        units(change=(old, new))


@pytest.mark.parametrize("line, name", [
    ('  time_unit : "1ns";\n', "time_unit"),
    ('  voltage_unit : "1V";\n', "voltage_unit"),
    ('  leakage_power_unit : "1pW";\n', "leakage_power_unit"),
    ("  capacitive_load_unit (1,pf);\n", "capacitive_load_unit"),
])
def test_missing_attribute_fails(line, name):
    with pytest.raises(UnitError, match=f"no {name}"):
        units(drop=(line, ""))


@pytest.mark.parametrize("garbled", ["(1)", "(x,pf)", "(0,pf)", "(-1,ff)", "(1,pf,1)"])
def test_garbled_capacitance_unit_fails(garbled):
    with pytest.raises(UnitError, match="capacitive_load_unit"):
        units(change=("capacitive_load_unit (1,pf)", f"capacitive_load_unit {garbled}"))


def test_kit_header():
    kit = Kit()
    read = Units.read(kit.liberty(corners.corner("slow_1p08V_125C")))
    assert read == Units(time=1e-9, capacitance=1e-12, voltage=1.0, leakage_power=1e-12)
