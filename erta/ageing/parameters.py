"""Ageing inputs: the BTI parameters and ages of config/ageing.toml, and the pin probabilities."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import KitError

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = ROOT / "config" / "ageing.toml"
PROBABILITIES = ROOT / "config" / "probabilities.toml"

PAPER = "Impacts of NBTI/PBTI on performance of domino logic circuits with high-k metal-gate devices"
YEAR = 365.25 * 86400
# A pin or bus that the file does not name is high half of the time (BTI paper, Section 3).
DEFAULT_PROBABILITY = 0.5
AGE = re.compile(r"(?P<number>\d+(?:e\d+)?)(?P<unit>[ys])")
UNIT_SECONDS = {"y": YEAR, "s": 1.0}
MECHANISM_KEYS = ("dvmax", "tau", "beta")
FILE_KEYS = {"note", "temperature", "ages", "nbti", "pbti"}


class AgeingError(ValueError):
    pass


def dvth(time, dvmax, tau, beta):
    """Threshold shift in V after time seconds under constant stress (BTI paper, Section 2, Eq. 1)."""
    if not time >= 0:
        raise AgeingError(f"age of {time} s: an age must be 0 or more")
    return dvmax * -math.expm1(-((time / tau) ** beta))


def seconds(age):
    """Seconds of an age label: whole years (10y) or seconds (1e8s)."""
    match = AGE.fullmatch(age) if isinstance(age, str) else None
    if not match:
        raise AgeingError(f"age {age!r}: write whole years or seconds, such as 10y or 1e8s")
    return float(match["number"]) * UNIT_SECONDS[match["unit"]]


@dataclass(frozen=True)
class Mechanism:
    name: str
    device: str
    dvmax: float
    tau: float
    beta: float

    def shift(self, time):
        return dvth(time, self.dvmax, self.tau, self.beta)


@dataclass(frozen=True)
class Parameters:
    nbti: Mechanism
    pbti: Mechanism
    temperature: float
    ages: tuple
    note: str
    source: Path

    def mechanism(self, kind):
        """NBTI acts on PMOS and PBTI on NMOS."""
        if kind == "pmos":
            return self.nbti
        if kind == "nmos":
            return self.pbti
        raise AgeingError(f"device type {kind!r}: BTI parameters are given for pmos and nmos only")


def _read_toml(path, what):
    path = Path(path)
    try:
        with path.open("rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise AgeingError(f"{what} {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise AgeingError(f"{what} {path} is not valid TOML: {error}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AgeingError(f"{what} {path} cannot be read: {error}") from None


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgeingError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _mechanism(table, name, device, path):
    if not isinstance(table, dict):
        raise AgeingError(f"{path}: [{name}] must be a table of {', '.join(MECHANISM_KEYS)}")
    missing = [key for key in MECHANISM_KEYS if key not in table]
    unknown = sorted(set(table) - set(MECHANISM_KEYS))
    if missing or unknown:
        raise AgeingError(f"{path}: [{name}] " + "; ".join(
            part for part in (f"lacks {', '.join(missing)}" if missing else "",
                              f"has unknown key {', '.join(unknown)}" if unknown else "") if part))
    dvmax, tau, beta = (_number(table[key], f"{path}: {name} {key}") for key in MECHANISM_KEYS)
    if dvmax < 0:
        raise AgeingError(f"{path}: {name} dvmax is {dvmax:g} V; a shift that makes the device stronger is refused")
    if tau <= 0:
        raise AgeingError(f"{path}: {name} tau is {tau:g} s; it must be more than 0")
    if beta <= 0:
        raise AgeingError(f"{path}: {name} beta is {beta:g}; it must be more than 0")
    return Mechanism(name.upper(), device, dvmax, tau, beta)


def load(path=PARAMETERS):
    path = Path(path)
    data = _read_toml(path, "ageing parameter file")
    missing = sorted(FILE_KEYS - set(data))
    unknown = sorted(set(data) - FILE_KEYS)
    if missing:
        raise AgeingError(f"{path}: lacks {', '.join(missing)}")
    if unknown:
        raise AgeingError(f"{path}: unknown key {', '.join(unknown)}; the file holds {', '.join(sorted(FILE_KEYS))}")

    note = data["note"]
    if not isinstance(note, str) or not note.strip():
        raise AgeingError(f"{path}: note must say, in words, that the parameters are assumptions")
    ages = data["ages"]
    if not isinstance(ages, list) or not ages:
        raise AgeingError(f"{path}: ages must be a list such as [\"1y\", \"3y\", \"10y\"]")
    for age in ages:
        try:
            seconds(age)
        except AgeingError as error:
            raise AgeingError(f"{path}: {error}") from None
    repeated = sorted({age for age in ages if ages.count(age) > 1})
    if repeated:
        raise AgeingError(f"{path}: age {', '.join(repeated)} given twice")

    return Parameters(_mechanism(data["nbti"], "nbti", "pmos", path), _mechanism(data["pbti"], "pbti", "nmos", path),
                      _number(data["temperature"], f"{path}: temperature"), tuple(ages), note.strip(), path)


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def assumptions(parameters, age=None):
    """The lines every aged netlist, library, derate file and report prints, without comment marks."""
    lines = [f"Ageing assumptions ({_shown(parameters.source)}): {parameters.note}.",
             f"dVth(t) = dVmax (1 - exp(-(t/tau)^beta)), from \"{PAPER}\", Section 2, Eq. 1.",
             f"They stand for {parameters.temperature:g} C, and a year is 365.25 days."]
    for mechanism in (parameters.nbti, parameters.pbti):
        lines.append(f"{mechanism.name} on {mechanism.device.upper()}: dVmax {mechanism.dvmax:g} V, "
                     f"tau {mechanism.tau:g} s, beta {mechanism.beta:g}.")
    if age is not None:
        time = seconds(age)
        lines.append(f"Age {age} ({time:g} s): dVth {parameters.nbti.shift(time) * 1e3:.4g} mV (NBTI), "
                     f"{parameters.pbti.shift(time) * 1e3:.4g} mV (PBTI), each scaled by the device's "
                     "stress probability.")
    return lines


@dataclass(frozen=True)
class Probabilities:
    """Pin probabilities of the cells the file names; every other pin and bus is at DEFAULT_PROBABILITY."""
    cells: dict = field(default_factory=dict)
    source: Path | None = None

    def pins(self, info):
        """{input: p} of a cell, every input included."""
        given = self.cells.get(info.name, {})
        return {pin: given.get(pin, DEFAULT_PROBABILITY) for pin in info.inputs}

    def bus(self, info, output):
        return self.cells.get(info.name, {}).get(output, DEFAULT_PROBABILITY)


def load_probabilities(kit, corner, path=PROBABILITIES):
    """Every cell and pin the file names must be in the kit: an input, or a three-state output."""
    path = Path(path)
    data = _read_toml(path, "pin probability file")
    cells = {}
    for cell, table in data.items():
        if not isinstance(table, dict):
            raise AgeingError(f"{path}: {cell} must be a table of pin probabilities, such as [{cell}] with A = 0.3")
        try:
            info = kit.cell(corner, cell)
        except KitError as error:
            raise AgeingError(f"{path}: {error}") from None
        values = {}
        for pin, value in table.items():
            known = info.pins.get(pin)
            if known is None:
                raise AgeingError(f"{path}: {cell} has no pin {pin!r}; its pins are {', '.join(info.pins)}")
            if known.direction != "input" and not known.three_state:
                raise AgeingError(f"{path}: {cell} drives {pin} itself; only inputs and three-state outputs "
                                  "take a probability")
            value = _number(value, f"{path}: {cell} {pin}")
            if not 0 <= value <= 1:
                raise AgeingError(f"{path}: {cell} {pin} is {value:g}; a probability lies in [0, 1]")
            values[pin] = value
        cells[cell] = values
    return Probabilities(cells, path)
