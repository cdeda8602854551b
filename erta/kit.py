"""Kit paths, shipped Liberty headers, cell pins and functions, and cell subckts."""

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .liberty.model import table_axes
from .liberty.parser import parse_file

KIT = "ihp-sg13g2"

# Header attributes we repeat from the shipped library. Wire loads, dates and
# the library's own comment are left out.
HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_output_pin_cap", "default_leakage_power_density",
    "default_max_transition", "default_max_fanout", "default_max_capacitance", "in_place_swap_mode",
)
UNIT_ATTRIBUTES = ("capacitive_load_unit",)


class KitError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""
    max_capacitance: float | None = None
    min_capacitance: float | None = None


@dataclass
class CellInfo:
    name: str
    area: float
    footprint: str
    pins: dict = field(default_factory=dict)
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]


@dataclass
class Header:
    attributes: dict
    capacitive_load_unit: list
    thresholds: dict

    @property
    def slew_derate(self):
        return float(self.attributes.get("slew_derate_from_library", 1))


class Kit:
    def __init__(self, name=KIT, pdk_root=None):
        if name != KIT:
            raise KitError(f"unknown kit {name!r}: ERTA characterises {KIT} only")
        self.name = name
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
        self.pdk_root = Path(root)
        self.root = self.pdk_root / name
        self.spice = self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.liberty_folder = self.root / "libs.ref/sg13g2_stdcell/lib"
        self.models = self.root / "libs.tech/ngspice/models"
        self.spiceinit = self.root / "libs.tech/ngspice/.spiceinit"
        for path in (self.root, self.spice, self.liberty_folder, self.models / "cornerMOSlv.lib", self.spiceinit):
            if not path.exists():
                raise KitError(f"kit file missing: {path}")

    def liberty_path(self, corner):
        path = self.liberty_folder / corner.library
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    def liberty(self, corner):
        return _parsed(str(self.liberty_path(corner)))

    def header(self, corner):
        library = self.liberty(corner)
        attributes = {}
        for name in HEADER_ATTRIBUTES:
            value = library.get(name)
            if value is None:
                raise KitError(f"{self.liberty_path(corner)}: header lacks {name}")
            attributes[name] = value
        unit = library.complex("capacitive_load_unit")
        if not unit:
            raise KitError(f"{self.liberty_path(corner)}: header lacks capacitive_load_unit")
        if float(attributes["nom_voltage"]) != corner.vdd:
            raise KitError(f"{self.liberty_path(corner)}: nom_voltage {attributes['nom_voltage']} is not the corner's {corner.vdd}")
        thresholds = {}
        for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
            for edge in ("rise", "fall"):
                thresholds[f"{key}_{edge}"] = float(attributes[f"{key}_{edge}"]) / 100
        return Header(attributes, unit[0], thresholds)

    def cell(self, corner, name):
        library = self.liberty(corner)
        group = library.group("cell", name)
        if group is None:
            raise KitError(f"unknown cell {name!r}: not in {self.liberty_path(corner).name}")
        pins = {}
        for pin in group.groups("pin"):
            direction = str(pin.get("direction", "")).strip('"')
            pins[pin.name] = Pin(
                pin.name, direction, str(pin.get("function", "") or "").strip('"'),
                str(pin.get("three_state", "") or "").strip('"'),
                _number(pin.get("max_capacitance")), _number(pin.get("min_capacitance")))
        tables = [table for pin in group.groups("pin") for timing in pin.groups("timing")
                  for table in timing.groups("cell_rise")]
        if not tables:
            raise KitError(f"{name}: the shipped cell has no cell_rise table to take its grid from")
        slews, loads = table_axes(tables[0])
        return CellInfo(name, float(group.get("area")), str(group.get("cell_footprint", "") or "").strip('"'),
                        pins, list(slews), list(loads))

    def subckt(self, name):
        text = _spice_text(str(self.spice))
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise KitError(f"unknown cell {name!r}: no subckt in {self.spice}")
        return match.group(0) + "\n"

    def subckt_ports(self, name):
        first = self.subckt(name).split("\n", 1)[0].split()
        return first[2:]


def _number(value):
    return None if value is None else float(value)


@functools.cache
def _parsed(path):
    return parse_file(path)


@functools.cache
def _spice_text(path):
    return Path(path).read_text()
