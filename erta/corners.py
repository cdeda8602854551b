"""Corner table, read from config/corners.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

SECTIONS = ("mos_tt", "mos_ss", "mos_ff")
DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "config" / "corners.toml"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    library: str
    extrapolated: bool = False

    @property
    def process(self):
        return self.section.removeprefix("mos_")


def load(path=DEFAULT_TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: corner table not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    corners = {}
    for name, entry in table.items():
        missing = [key for key in ("section", "vdd", "temperature", "library") if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {name} lacks {', '.join(missing)}")
        if entry["section"] not in SECTIONS:
            raise CornerError(f"{path}: corner {name} has section {entry['section']!r}, not one of {', '.join(SECTIONS)}")
        corners[name] = Corner(name, entry["section"], float(entry["vdd"]), float(entry["temperature"]),
                               entry["library"], bool(entry.get("extrapolated", False)))
    return corners


def corner(name, path=DEFAULT_TABLE):
    table = load(path)
    if name not in table:
        raise CornerError(f"unknown corner {name!r}; known corners: {', '.join(table)}")
    return table[name]
