import pytest

from erta import corners
from erta.characterise.figures import Figures, Timing
from erta.characterise.library import cell_library
from erta.kit import CellInfo, Kit, Pin
from erta.liberty.model import table_axes, table_values
from erta.liberty.parser import parse_text
from erta.liberty.writer import write_text
from erta.units import Units

CORNER = corners.corner("slow_1p08V_125C")
INFO = CellInfo("erta_oai", 1.0, "", {"A1": Pin("A1", "input"), "A2": Pin("A2", "input"), "B1": Pin("B1", "input"),
                                      "Y": Pin("Y", "output", "!((A1+A2)&B1)")})
MEASURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall")


def rows(slews, loads, offset):
    """Corners that all differ: offset + slew + 1 ps a fF, in s."""
    return [[offset + s + c * 1e3 for c in loads] for s in slews]


def timing(when, slews, loads, offset):
    tables = {measure: rows(slews, loads, offset + number * 1e-12) for number, measure in enumerate(MEASURES)}
    for measure in ("energy_rise", "energy_fall"):
        tables[measure] = [[value * 1e-3 for value in row] for row in tables[measure]]
    sdf = None if when is None else "(A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b1)"
    return Timing("Y", "B1", "combinational", "negative_unate", when, sdf, slews, loads, tables)


def library(capacitance=None):
    kit = Kit()
    wide = timing("(!A1&A2) | (A1&A2)", [1e-11, 5e-11], [1e-15, 4e-15, 2e-14], 1e-11)
    tall = timing("A1&!A2", [1e-11, 3e-11, 5e-11], [1e-15, 2e-14], 2e-11)
    default = timing(None, [1e-11, 5e-11], [1e-15, 4e-15, 2e-14], 3e-11)
    default.sdf_cond = None
    capacitance = capacitance or {pin: (1e-15, 1e-15) for pin in ("A1", "A2", "B1")}
    figures = Figures([wide, tall, default], [1e-11, 5e-11], capacitance,
                      {}, {}, [("!A1", 1e-10), ("A1", 2e-10)])
    written = write_text(cell_library(CORNER, kit.header(CORNER), INFO, figures, Units.read(kit.liberty(CORNER))))
    return parse_text(written), (wide, tall, default)


def test_each_timing_group_carries_its_own_grid_in_row_order():
    parsed, sources = library()
    cell = parsed.group("cell", "erta_oai")
    timings = cell.group("pin", "Y").groups("timing")
    assert [group.get("when") for group in timings] == ["(!A1&A2) | (A1&A2)", "A1&!A2", None]
    assert timings[0].get("sdf_cond") == "(A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b1)"
    for group, source in zip(timings, sources):
        table = group.group("cell_rise")
        slews, loads = table_axes(table)
        # Liberty's time unit is the ns and its capacitance the pF in the kit's header
        assert slews == pytest.approx([value * 1e9 for value in source.slews])
        assert loads == pytest.approx([value * 1e12 for value in source.loads])
        expected = [[value * 1e9 for value in row] for row in source.tables["delay_rise"]]
        assert len(table_values(table)) == len(expected)
        for written, row in zip(table_values(table), expected):
            assert written == pytest.approx(row, rel=1e-5)
    # One template a shape, named by it
    names = [group.name for group in parsed.groups("lu_table_template")]
    assert names == ["erta_erta_oai_delay_2x3", "erta_erta_oai_delay_3x2"]


def test_internal_power_follows_the_timing_groups():
    parsed, sources = library()
    powers = parsed.group("cell", "erta_oai").group("pin", "Y").groups("internal_power")
    assert [group.get("when") for group in powers] == ["(!A1&A2) | (A1&A2)", "A1&!A2", None]
    table = powers[1].group("rise_power")
    assert table_axes(table)[0] == pytest.approx([value * 1e9 for value in sources[1].slews])
    assert [group.name for group in parsed.groups("power_lut_template")] == ["erta_erta_oai_power_2x3",
                                                                              "erta_erta_oai_power_3x2"]


def test_input_pins_carry_rise_and_fall_capacitance_and_their_mean_without_a_range():
    parsed, _ = library({"A1": (2.8e-15, 2.7e-15), "A2": (2.6e-15, 2.9e-15), "B1": (3e-15, 3e-15)})
    cell = parsed.group("cell", "erta_oai")
    for name, (rise, fall) in {"A1": (2.8, 2.7), "A2": (2.6, 2.9)}.items():
        pin = cell.group("pin", name)
        assert float(pin.get("rise_capacitance")) == pytest.approx(rise * 1e-3, rel=1e-5)
        assert float(pin.get("fall_capacitance")) == pytest.approx(fall * 1e-3, rel=1e-5)
        assert float(pin.get("capacitance")) == pytest.approx((rise + fall) / 2 * 1e-3, rel=1e-5)
        # OpenSTA would load a max-delay path with a range's greatest value (design review DR19)
        for edge in ("rise", "fall"):
            assert pin.get(f"{edge}_capacitance_range") is None and pin.complex(f"{edge}_capacitance_range") == []
