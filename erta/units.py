"""Liberty units in SI, read once from a library header."""

import math
from dataclasses import dataclass

from .liberty.model import LibertyError

# The values Liberty allows for each unit attribute, lower case
TIME = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
VOLTAGE = {"1mv": 1e-3, "10mv": 1e-2, "100mv": 1e-1, "1v": 1.0}
LEAKAGE_POWER = {"1pw": 1e-12, "10pw": 1e-11, "100pw": 1e-10, "1nw": 1e-9, "10nw": 1e-8, "100nw": 1e-7,
                 "1uw": 1e-6, "10uw": 1e-5, "100uw": 1e-4, "1mw": 1e-3}
CAPACITANCE = {"pf": 1e-12, "ff": 1e-15}


class UnitError(LibertyError):
    pass


@dataclass(frozen=True)
class Units:
    """What one unit of a library's numbers is worth: seconds, farads, volts and watts."""
    time: float
    capacitance: float
    voltage: float
    leakage_power: float

    @property
    def energy(self):
        # Internal power tables are in the capacitance unit times the voltage unit squared.
        return self.capacitance * self.voltage ** 2

    @classmethod
    def read(cls, library):
        return cls(_simple(library, "time_unit", TIME), _capacitance(library),
                   _simple(library, "voltage_unit", VOLTAGE), _simple(library, "leakage_power_unit", LEAKAGE_POWER))


def _simple(library, name, known):
    value = library.get(name)
    if value is None:
        raise UnitError(f"library has no {name}")
    spelled = str(value).strip('"').strip()
    if spelled.lower() not in known:
        raise UnitError(f"{name} {spelled!r} is not a unit we read")
    return known[spelled.lower()]


def _capacitance(library):
    found = library.complex("capacitive_load_unit")
    if not found:
        raise UnitError("library has no capacitive_load_unit")
    if len(found[0]) != 2:
        raise UnitError(f"capacitive_load_unit {found[0]} is not (scale, unit)")
    scale, name = found[0]
    name = str(name).strip('"').strip().lower()
    if name not in CAPACITANCE:
        raise UnitError(f"capacitive_load_unit {name!r} is not a unit we read")
    try:
        scale = float(scale)
    except (TypeError, ValueError):
        raise UnitError(f"capacitive_load_unit scale {scale!r} is not a number") from None
    if not (math.isfinite(scale) and scale > 0):
        raise UnitError(f"capacitive_load_unit scale {scale:g} is not positive")
    return scale * CAPACITANCE[name]
