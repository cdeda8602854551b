"""Device-type check of the aged netlist: one BTI mechanism at a time on sg13g2_o21ai_1 B1 to Y."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners as corner_table
from ..build import Build
from ..checks import CheckError, outcome
from ..corners import CornerError
from ..kit import Kit, KitError
from ..spice.ngspice import SpiceError
from ..spice.pool import JobError, PoolError
from . import parameters as inputs
from .netlist import NetlistError
from .points import arc_points
from .run import aged_text, stress_in

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "ageing"
BUILD = Path("build") / "ageing" / "devicetype"
CELL = "sg13g2_o21ai_1"
CORNER = "slow_1p08V_125C"
ARC = "B1->Y"
SIDES = ("A1&!A2", "!A1&A2", "A1&A2")
# The fastest slew and a middle load. At slow slews a PMOS that is turning off moves the switching
# threshold, and a correct netlist's fall derate with PBTI off drops to 0.9166 at 2507 ps and 1 fF.
POINT = (18.6e-12, 64.8e-15)
AGE = "10y"
# The edge of the unaged device type stays within this of 1, and the other edge must exceed AGED.
STEADY = 0.005
AGED = 1.02
WORKERS = 2


@dataclass(frozen=True)
class Case:
    name: str
    off: str
    path: Path

    @property
    def steady(self):
        """PBTI off leaves the NMOS pull-down alone, so the fall delay stays and the rise delay ages."""
        return "fall" if self.off == "pbti" else "rise"

    @property
    def aged(self):
        return "rise" if self.off == "pbti" else "fall"


CASE_FILES = (Case("pbti_off", "pbti", CASES / "pbti_off.toml"), Case("nbti_off", "nbti", CASES / "nbti_off.toml"))


@dataclass(frozen=True)
class Derate:
    case: str
    side: str
    edge: str
    fresh: float
    aged: float

    @property
    def value(self):
        return self.aged / self.fresh


@dataclass
class Result:
    age: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)
    derates: list = field(default_factory=list)
    misses: list = field(default_factory=list)


def chosen_age(parameters):
    """10y where the file lists it, else its largest age."""
    if AGE in parameters.ages:
        return AGE
    return max(parameters.ages, key=inputs.seconds)


def read_case(case):
    """The case's parameters, refused unless exactly its own mechanism is off."""
    try:
        parameters = inputs.load(case.path)
    except inputs.AgeingError as error:
        raise CheckError(str(error)) from None
    off = getattr(parameters, case.off)
    on = parameters.pbti if case.off == "nbti" else parameters.nbti
    if off.dvmax != 0 or not on.dvmax > 0:
        raise CheckError(f"{case.path}: {case.name} needs {off.name} dvmax at 0 and {on.name} dvmax above 0, "
                         f"not {off.dvmax:g} and {on.dvmax:g} V")
    return parameters


def derate_value(fresh, aged, where):
    for value in (fresh, aged):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"{where}: delays {fresh!r} (fresh) and {aged!r} (aged) must be positive and finite")
    return aged / fresh


def judge(derates, cases=CASE_FILES, steady=STEADY, aged=AGED):
    """Misses of the two edges of each case; a derate below 1 on the steady edge is judged like one above."""
    by_case = {case.name: case for case in cases}
    misses = []
    for derate in derates:
        case = by_case.get(derate.case)
        if case is None or derate.edge not in ("rise", "fall"):
            raise CheckError(f"derate of {derate.case} {derate.edge}: no such case or edge")
        value = derate_value(derate.fresh, derate.aged, f"{derate.case} {derate.side} {derate.edge}")
        where = f"{CELL} {ARC} when {derate.side} with {case.off.upper()} off"
        if derate.edge == case.steady and not abs(value - 1) <= steady:
            misses.append(f"{where}: {derate.edge} derate {value:.5f}, more than {steady:g} from 1")
        if derate.edge == case.aged and not value > aged:
            misses.append(f"{where}: {derate.edge} derate {value:.5f}, not above {aged:g}")
    found = {(derate.case, derate.side, derate.edge) for derate in derates}
    lacking = [f"{case.name} when {side} {edge}" for case in cases for side in SIDES for edge in ("rise", "fall")
               if (case.name, side, edge) not in found]
    if lacking:
        raise CheckError(f"no derate for {', '.join(lacking)}")
    return misses


def aged_netlists(kit, corner, build, workers, cases=CASE_FILES):
    """{case name: (age, netlist text)}: stress with every pin at 0.5, then each case's transform."""
    chosen = {case.name: (read_case(case), case) for case in cases}
    for parameters, case in chosen.values():
        if parameters.temperature != corner.temperature:
            raise CheckError(f"{case.path}: the parameters stand for {parameters.temperature:g} C, but {corner.name} "
                             f"is at {corner.temperature:g} C")
    found = stress_in(build, [kit.cell(corner, CELL)], corner, kit, inputs.Probabilities(), workers)[CELL]
    return {name: (chosen_age(parameters), aged_text(kit, found, parameters, chosen_age(parameters)))
            for name, (parameters, case) in chosen.items()}


def measure(build=BUILD, workers=WORKERS, cases=CASE_FILES, log=print):
    try:
        kit = Kit()
        corner = corner_table.corner(CORNER)
    except (KitError, CornerError) as error:
        raise CheckError(str(error)) from None
    build = Path(build)
    wanted = {f"{ARC} when {side}": [POINT] for side in SIDES}
    result = Result()
    try:
        netlists = aged_netlists(kit, corner, build / "stress", workers, cases)
        fresh = arc_points(CORNER, CELL, kit.subckt(CELL), wanted, build=build / "fresh", workers=workers, kit=kit,
                           log=log)
        for case in cases:
            label, text = netlists[case.name]
            aged = arc_points(CORNER, CELL, text, wanted, build=build / case.name, age=label, workers=workers,
                              kit=kit, log=log)
            result.age[case.name] = label
            result.netlists[case.name] = Build(build / case.name).at(CORNER, label).netlist(CELL)
            for key in wanted:
                side = key.split(" when ")[1]
                for edge in ("rise", "fall"):
                    result.derates.append(Derate(case.name, side, edge, fresh[key][POINT][f"delay_{edge}"],
                                                 aged[key][POINT][f"delay_{edge}"]))
    except (inputs.AgeingError, NetlistError, KitError, SpiceError, PoolError, JobError, KeyError) as error:
        raise CheckError(f"{CELL} at {CORNER}: {error}") from None
    result.misses = judge(result.derates, cases)
    return result


def lines(result, cases=CASE_FILES):
    slew, load = POINT
    found = [f"{CELL} {ARC} at {CORNER}, slew {slew * 1e12:g} ps, load {load * 1e15:g} fF, "
             f"every pin at 0.5, aged over fresh delay"]
    by_case = {}
    for derate in result.derates:
        by_case.setdefault(derate.case, []).append(derate)
    for case in cases:
        if case.name not in by_case:
            continue
        found.append(f"{case.off.upper()} off ({case.path.name}, {result.age[case.name]}, "
                     f"{result.netlists[case.name]}): {case.steady} within {STEADY:g} of 1, {case.aged} above {AGED:g}")
        for derate in by_case[case.name]:
            found.append(f"  when {derate.side:7} {derate.edge:4} {derate.fresh * 1e12:8.3f} ps fresh "
                         f"{derate.aged * 1e12:8.3f} ps aged  derate {derate.value:.4f}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.ageing.devicetype", description=__doc__)
    parser.add_argument("--build", default=str(BUILD), help=f"folder for its netlists, runs and cache (default: {BUILD})")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice workers (default: {WORKERS})")
    for case in CASE_FILES:
        parser.add_argument(f"--{case.off}-off", default=str(case.path), dest=case.name,
                            help=f"ageing file with {case.off.upper()} dvmax at 0 (default: {case.path.relative_to(ROOT)})")
    arguments = parser.parse_args(argv)
    cases = tuple(Case(case.name, case.off, Path(getattr(arguments, case.name))) for case in CASE_FILES)
    return outcome(lambda: measure(arguments.build, arguments.workers, cases, log=lambda line: None),
                   lambda result: (lines(result, cases), result.misses))


if __name__ == "__main__":
    sys.exit(main())
