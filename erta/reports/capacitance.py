"""Input pin capacitance of our library against the kit's figure and range, as a table for the results page."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..checks import CheckError, attribute, read_library, units
from ..corners import corner as corner_named
from ..kit import Kit, KitError
from ..liberty.model import numbers

EDGES = ("rise", "fall")


@dataclass
class PinFigures:
    cell: str
    pin: str
    # {edge: F}
    ours: dict
    kit: dict
    # {edge: (least F, greatest F)}
    kit_range: dict

    def ratio(self, edge):
        return self.ours[edge] / self.kit[edge]

    def inside(self, edge):
        least, greatest = self.kit_range[edge]
        return least <= self.ours[edge] <= greatest


def input_pins(cell):
    pins = [group for group in cell.groups("pin") if str(group.get("direction", "")).strip('"') == "input"]
    if not pins:
        raise CheckError(f"cell {cell.name} has no input pin")
    return pins


def kit_range(group, edge, farads):
    values = group.complex(f"{edge}_capacitance_range")
    if len(values) != 1:
        raise CheckError(f"pin ({group.name}) has no single {edge}_capacitance_range")
    found = numbers(values[0])
    if len(found) != 2 or found[0] > found[1]:
        raise CheckError(f"pin ({group.name}) {edge}_capacitance_range is not a least and a greatest: {values[0]!r}")
    return found[0] * farads, found[1] * farads


def compare(ours_path, kit_path):
    """[PinFigures] for every input pin of every cell of our library, in our library's order."""
    ours, shipped = read_library(ours_path), read_library(kit_path)
    our_farads, kit_farads = units(ours).capacitance, units(shipped).capacitance
    found = []
    for cell in ours.groups("cell"):
        kit_cell = shipped.group("cell", cell.name)
        if kit_cell is None:
            raise CheckError(f"{kit_path}: no cell {cell.name}")
        for pin in input_pins(cell):
            kit_pin = kit_cell.group("pin", pin.name)
            if kit_pin is None:
                raise CheckError(f"{kit_path}: cell {cell.name} has no pin {pin.name}")
            found.append(PinFigures(
                cell.name, pin.name,
                {edge: attribute(pin, f"{edge}_capacitance") * our_farads for edge in EDGES},
                {edge: attribute(kit_pin, f"{edge}_capacitance") * kit_farads for edge in EDGES},
                {edge: kit_range(kit_pin, edge, kit_farads) for edge in EDGES}))
    return found


def table(rows):
    """The rows as an RST list-table, capacitances in fF."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - pin", "     - ours rise / fall (fF)", "     - kit rise / fall (fF)",
             "     - ours over kit", "     - kit range rise; fall (fF)", "     - inside the kit's range"]
    for row in rows:
        ranges = "; ".join(f"{row.kit_range[edge][0] * 1e15:.3f} to {row.kit_range[edge][1] * 1e15:.3f}"
                           for edge in EDGES)
        inside = " / ".join("yes" if row.inside(edge) else "no" for edge in EDGES)
        lines += [f"   * - {row.cell}", f"     - {row.pin}",
                  f"     - {row.ours['rise'] * 1e15:.3f} / {row.ours['fall'] * 1e15:.3f}",
                  f"     - {row.kit['rise'] * 1e15:.3f} / {row.kit['fall'] * 1e15:.3f}",
                  f"     - {row.ratio('rise'):.3f} / {row.ratio('fall'):.3f}",
                  f"     - {ranges}", f"     - {inside}"]
    return lines


def summary(rows):
    ratios = [row.ratio(edge) for row in rows for edge in EDGES]
    inside = sum(row.inside(edge) for row in rows for edge in EDGES)
    return (f"{len(rows)} pins: ours over the kit's figure from {min(ratios):.3f} to {max(ratios):.3f}, "
            f"{inside} of {len(ratios)} edge figures inside the kit's range")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.reports.capacitance", description=__doc__)
    parser.add_argument("--corner", required=True, help="corner of config/corners.toml, whose shipped library is read")
    parser.add_argument("--library", required=True, help="our merged library at that corner")
    parser.add_argument("--kit-library", help="the kit's library to compare with instead of the shipped one")
    arguments = parser.parse_args(argv)
    try:
        kit_path = arguments.kit_library or Kit().liberty_path(corner_named(arguments.corner))
        rows = compare(Path(arguments.library), Path(kit_path))
    except (CheckError, KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(rows)))
    print()
    print(summary(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
