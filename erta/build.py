"""Where a build puts its files."""

from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path("build")
SCALED = "scaled"


def place_name(corner, age=None, scaled=False):
    """An aged corner is named after its fresh corner and its age (slow_1p08V_125C_10y), and a scaled one
    after both and the word scaled (slow_1p08V_125C_10y_scaled)."""
    if scaled and not age:
        raise ValueError(f"a scaled place of {corner} needs an age")
    name = f"{corner}_{age}" if age else corner
    return f"{name}_{SCALED}" if scaled else name


def library_name(corner, age=None, scaled=False):
    return f"erta_{place_name(corner, age, scaled)}"


def netlist_file(folder, cell):
    return Path(folder) / f"{cell}.sp"


@dataclass(frozen=True)
class Build:
    root: Path = DEFAULT

    def __post_init__(self):
        object.__setattr__(self, "root", Path(self.root))

    @property
    def cache(self):
        return self.root / "cache"

    @property
    def run(self):
        return self.root / "run"

    @property
    def checks(self):
        return self.root / "checks"

    @property
    def checks_run(self):
        return self.checks / "run"

    @property
    def sta(self):
        return self.checks / "sta"

    @property
    def signoff(self):
        return self.root / "signoff"

    @property
    def reports(self):
        return self.root / "reports"

    @property
    def bench(self):
        return self.root / "bench"

    def at(self, corner, age=None, scaled=False):
        return Place(self, corner, age, scaled)


@dataclass(frozen=True)
class Place:
    """The files of one corner, or of one corner and age."""
    build: Build
    corner: str
    age: str | None = None
    scaled: bool = False

    def __post_init__(self):
        place_name(self.corner, self.age, self.scaled)

    @property
    def name(self):
        return place_name(self.corner, self.age, self.scaled)

    @property
    def library_name(self):
        return library_name(self.corner, self.age, self.scaled)

    @property
    def netlists(self):
        return self.build.root / "netlist" / self.name

    def netlist(self, cell):
        return netlist_file(self.netlists, cell)

    @property
    def cells(self):
        return self.build.root / "cells" / self.name

    def cell_library(self, cell):
        return self.cells / f"{cell}.lib"

    def cell_miss(self, cell):
        return self.cells / f"{cell}.miss"

    def cell_summary(self, cell):
        return self.cells / f"{cell}.json"

    def cell_direct(self, cell):
        """An aged cell's and its fresh cell's values at the centres of every time table."""
        return self.cells / f"{cell}.direct.csv"

    @property
    def library(self):
        return self.build.root / "lib" / f"{self.library_name}.lib"

    @property
    def derates(self):
        return self.build.root / "derate" / self.name

    def derate(self, cell):
        return self.derates / f"{cell}.csv"

    @property
    def fits(self):
        """The derate fits of a fresh corner, trained on its aged places."""
        return self.build.root / "fit" / self.name

    def fit(self, cell):
        return self.fits / f"{cell}.csv"

    @property
    def checks(self):
        return self.build.checks / self.name

    def path(self, chain):
        return self.build.root / "paths" / self.name / chain


def at(root, corner, age=None, scaled=False):
    return Build(root).at(corner, age, scaled)
