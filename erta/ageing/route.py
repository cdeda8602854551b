"""Second route for the aged netlist: the same shifts given as delvto through a copy of the kit's wrappers."""

import argparse
import hashlib
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..build import DEFAULT, Build, at
from ..characterise.planning import PlanError, plan
from ..kit import KitError
from ..spice.ngspice import SpiceError
from ..units import UnitError, Units
from ..checks import CORNER, WORKERS, CheckError, corner, deck, kit, outcome, pool, ratio
from ..checks.charges import Job, run
from .netlist import MODELS, read
from .parameters import AgeingError, seconds
from .points import arc_points

# The copies take new names, so the deck never depends on which of two subckts of one name ngspice keeps.
COPIES = {"sg13_lv_nmos": "sg13_lv_nmos_delvto", "sg13_lv_pmos": "sg13_lv_pmos_delvto"}

# Agreement of the two routes
RELATIVE = 0.01
ABSOLUTE = 0.5e-12

# Sign check device
SIGN_SHIFT = 0.05
SIGN_SIZE = "w=1u l=0.13u"
FIXED = re.compile(r"\bdelvto\s*=\s*0(?![\w.])", re.I)
TABLE_TITLE = re.compile(r"^\*\s*device\s+type\s+S\s+dV \(mV\)\s*$")


@dataclass
class Arc:
    key: str
    # {measure: (aged netlist, delvto netlist)} in seconds
    delays: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


@dataclass
class Route:
    corner: str
    age: str
    signs: dict
    cells: dict = field(default_factory=dict)
    # {cell: (slew, load)}
    points: dict = field(default_factory=dict)

    @property
    def misses(self):
        return [f"{cell} {arc.key}: {miss}" for cell, arcs in self.cells.items() for arc in arcs for miss in arc.misses]


# Wrapper copies

def section_files(models, section):
    """The files the corner's section of cornerMOSlv.lib includes, in order."""
    path = Path(models) / "cornerMOSlv.lib"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read: {error}") from None
    found, inside, closed = [], False, False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == section:
            inside = True
        elif inside and words and words[0].lower() in (".endl", ".lib"):
            closed = words[0].lower() == ".endl"
            break
        elif inside and len(words) >= 2 and words[0].lower() == ".include":
            found.append(Path(models) / words[1].strip("\"'"))
    if not inside or not closed:
        raise CheckError(f"{path}: no section {section} closed by .endl")
    return found


def wrapper_text(text, name, folder):
    """The kit's subckt of one wrapper, renamed, with delvto as a parameter, and its includes made absolute."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        return None
    lines = match.group(0).splitlines()
    lines[0] = lines[0].replace(name, COPIES[name], 1)
    end = 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    if end == 1:
        raise CheckError(f"{name}: the wrapper has no parameter line to add delvto to")
    lines[end - 1] += " delvto=0"

    instances = fixed = 0
    for number in range(end, len(lines)):
        words = lines[number].split()
        if not words:
            continue
        if words[0][0] in "nN":
            instances += 1
        if words[0].lower() == ".include" and len(words) == 2:
            included = (folder / words[1].strip("\"'")).resolve()
            lines[number] = lines[number].replace(words[1], f"\"{included}\"")
        lines[number], count = FIXED.subn("delvto=delvto", lines[number])
        fixed += count
    if instances == 0 or fixed != instances:
        raise CheckError(f"{name}: the wrapper has {instances} device instances and {fixed} that fix delvto = 0; "
                         "each instance must fix it once")
    return "\n".join(lines)


def wrappers(models, section):
    """Text of the two renamed copies, taken from the files the section includes."""
    found = {}
    for path in section_files(models, section):
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"{path}: cannot read: {error}") from None
        for name in COPIES:
            copy = wrapper_text(text, name, path.parent)
            if copy is None:
                continue
            if name in found:
                raise CheckError(f"{name} is defined twice in section {section} ({found[name][0]} and {path})")
            found[name] = (path, copy)
    missing = [name for name in COPIES if name not in found]
    if missing:
        raise CheckError(f"section {section} of {Path(models) / 'cornerMOSlv.lib'} defines no {', '.join(missing)}")
    sources = ", ".join(sorted({str(path) for path, _ in found.values()}))
    return (f"* The kit's sg13_lv_nmos and sg13_lv_pmos ({sources}) renamed, with delvto passed in.\n"
            "* Written by python -m erta.ageing.route at run time.\n\n"
            + "\n\n".join(copy for _, copy in found.values()) + "\n")


def write_wrappers(build, used_corner, models):
    path = (Build(build).root / "ageing" / "route" / f"wrappers_{used_corner.name}.lib").resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(wrappers(models, used_corner.section))
    return path


# Sign of delvto that weakens each type

def sign_deck(kind, used_corner, used_kit, path):
    model = COPIES[f"sg13_lv_{kind}"]
    shifts = {"fresh": 0.0, "plus": SIGN_SHIFT, "minus": -SIGN_SHIFT}
    lines = []
    for label, shift in shifts.items():
        if kind == "nmos":
            lines.append(f"vdrain_{label} drain_{label} 0 {used_corner.vdd:g}")
            lines.append(f"x{label} drain_{label} rail 0 0 {model} {SIGN_SIZE} delvto={shift:g}")
        else:
            lines.append(f"vdrain_{label} drain_{label} 0 0")
            lines.append(f"x{label} drain_{label} 0 rail rail {model} {SIGN_SIZE} delvto={shift:g}")
    return deck("check_delvto.sp", used_corner, used_kit, model=model, shift=f"{SIGN_SHIFT:g}", wrappers=str(path),
                devices="\n".join(lines)), [(label, f"vdrain_{label}#branch") for label in shifts]


def judge_sign(kind, fresh, plus, minus):
    """+1 or -1, the sign of delvto whose +50 mV makes the drain current of the type fall."""
    for value in (fresh, plus, minus):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise CheckError(f"{kind.upper()} drain current {value!r} is not a number")
    fresh, plus, minus = abs(fresh), abs(plus), abs(minus)
    if plus < fresh < minus:
        return 1
    if minus < fresh < plus:
        return -1
    raise CheckError(f"{kind.upper()}: the drain current does not fall with delvto of either sign "
                     f"({fresh:.6g} A at 0, {plus:.6g} A at +{SIGN_SHIFT * 1e3:g} mV, "
                     f"{minus:.6g} A at -{SIGN_SHIFT * 1e3:g} mV)")


def signs(used_corner, used_kit, path, build=DEFAULT, workers=WORKERS):
    jobs = []
    for kind in ("nmos", "pmos"):
        lines, reads = sign_deck(kind, used_corner, used_kit, path)
        jobs.append(Job(f"delvto sign of {kind.upper()} at {used_corner.name}", lines, "op", [{}], reads))
    try:
        with pool(build, min(workers, len(jobs))) as workers_pool:
            found = workers_pool.map(run, jobs)
    except SpiceError as error:
        raise CheckError(str(error)) from None
    return {kind: judge_sign(kind, currents["fresh"], currents["plus"], currents["minus"])
            for kind, (currents,) in zip(("nmos", "pmos"), found)}


# Netlists of the two routes

def aged_shifts(text, cell, age, corner_name):
    """{device: (type, dV in V)} from the header table of an aged netlist, which must be the cell's at the
    corner and age."""
    lines = text.splitlines()
    first = lines[0] if lines else ""
    if not first.startswith(f"* {cell} aged to {age} at {corner_name},"):
        raise CheckError(f"the aged netlist of {cell} does not begin with its cell, age {age} and corner "
                         f"{corner_name}: {first!r}")
    title = next((number for number, line in enumerate(lines) if TABLE_TITLE.match(line)), None)
    if title is None:
        raise CheckError(f"the aged netlist of {cell} has no table of shifts in its header")
    found = {}
    for line in lines[title + 1:]:
        if not line.startswith("*"):
            break
        words = line[1:].split()
        if not words:
            break
        try:
            name, kind, _, shift = words
            shift = float(shift) * 1e-3
        except ValueError:
            raise CheckError(f"the aged netlist of {cell}: cannot read the header row {line!r}") from None
        if kind not in MODELS.values() or not math.isfinite(shift) or shift < 0 or name in found:
            raise CheckError(f"the aged netlist of {cell}: header row {line!r} is out of place")
        found[name] = (kind, shift)
    if not found:
        raise CheckError(f"the aged netlist of {cell} has an empty table of shifts")
    return found


def checked(fresh, cell, shifts):
    """The kit's subckt, whose devices must be those of the aged header, each of the same type."""
    try:
        subckt = read(fresh, cell)
    except AgeingError as error:
        raise CheckError(str(error)) from None
    names = {device.name for device in subckt.devices}
    if names != set(shifts):
        raise CheckError(f"{cell}: the devices of the kit's subckt ({', '.join(sorted(names))}) and of the aged "
                         f"header ({', '.join(sorted(shifts))}) differ")
    for device in subckt.devices:
        if shifts[device.name][0] != device.kind:
            raise CheckError(f"{cell}: {device.name} is {device.kind.upper()} in the kit's subckt but "
                             f"{shifts[device.name][0].upper()} in the aged header")
    return subckt


def delvto_netlist(fresh, cell, shifts, signs_found, wrapper_path):
    """The kit's subckt with every transistor calling the copy of its wrapper, with its own shift as delvto."""
    subckt = checked(fresh, cell, shifts)
    lines = list(subckt.lines)
    for device in subckt.devices:
        kind, shift = shifts[device.name]
        words = list(device.words)
        if any(word.lower().startswith("delvto=") for word in words[6:]):
            raise CheckError(f"{cell}: {device.name} already sets delvto in the kit's subckt")
        words[5] = COPIES[words[5]]
        words.append(f"delvto={signs_found[kind] * shift:.6g}")
        lines[device.line] = " ".join(words)

    # The deck includes the copy by path, so its digest goes into the text to key the cache on its content.
    digest = hashlib.sha256(Path(wrapper_path).read_bytes()).hexdigest()
    return (f"* {cell} with each device's shift as delvto, for the second route of the aged netlist\n"
            f"* wrappers sha256 {digest}\n"
            f".include \"{Path(wrapper_path).resolve()}\"\n" + "\n".join(lines).rstrip("\n") + "\n")


# Judge

def judge(aged, other, relative=RELATIVE, absolute=ABSOLUTE):
    """A miss when the two delays are further apart than the larger of the relative and absolute bounds."""
    found = ratio(aged, other)
    apart = abs(aged - other)
    if apart > absolute and found - 1 > relative:
        return [f"{aged * 1e12:.4f} ps against {other * 1e12:.4f} ps, {apart * 1e12:.4f} ps and "
                f"{(found - 1):.3%} apart, over {relative:.0%} and {absolute * 1e12:g} ps"]
    return []


def grid_point(info, units):
    """The kit grid's first slew and middle load, in seconds and farads."""
    return info.slews[0] * units.time, info.loads[len(info.loads) // 2] * units.capacitance


def measure(corner_name=CORNER, cells=("sg13g2_o21ai_1",), age="10y", build=DEFAULT, workers=WORKERS, keys=None,
            log=print):
    """keys: {cell: [state key]} to run only those states of a cell, else every state of every arc."""
    used_kit, used_corner = kit(), corner(corner_name)
    try:
        seconds(age)
    except AgeingError as error:
        raise CheckError(str(error)) from None
    try:
        units = Units.read(used_kit.liberty(used_corner))
        infos = [used_kit.cell(used_corner, name) for name in dict.fromkeys(cells)]
    except (KitError, UnitError) as error:
        raise CheckError(str(error)) from None

    # Every input is read before anything runs
    inputs = []
    for info in infos:
        path = at(build, used_corner.name, age).netlist(info.name)
        try:
            aged = path.read_text()
            fresh = used_kit.subckt(info.name)
            states = [state.key for state in plan(info)]
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"{path}: cannot read the aged netlist ({error}); erta age writes it") from None
        except (KitError, PlanError) as error:
            raise CheckError(str(error)) from None
        if keys and info.name in keys:
            unknown = [key for key in keys[info.name] if key not in states]
            if unknown:
                raise CheckError(f"{info.name} has no arc {', '.join(unknown)}")
            states = list(keys[info.name])
        shifts = aged_shifts(aged, info.name, age, used_corner.name)
        checked(fresh, info.name, shifts)
        inputs.append((info, aged, fresh, shifts, states))

    wrapper_path = write_wrappers(build, used_corner, used_kit.models)
    found_signs = signs(used_corner, used_kit, wrapper_path, build, workers)
    result = Route(used_corner.name, age, found_signs)

    for info, aged, fresh, shifts, states in inputs:
        other = delvto_netlist(fresh, info.name, shifts, found_signs, wrapper_path)

        # One point of each state on both netlists
        wanted = {key: [grid_point(info, units)] for key in states}
        try:
            first = arc_points(used_corner.name, info.name, aged, wanted, build, age, workers, used_kit, log)
            second = arc_points(used_corner.name, info.name, other, wanted, Build(build).root / "ageing" / "route",
                                age, workers, used_kit, log)
        except (AgeingError, KitError, PlanError) as error:
            raise CheckError(str(error)) from None

        arcs = []
        for key in states:
            point = wanted[key][0]
            values, others = first[key][point], second[key][point]
            arc = Arc(key)
            for name in sorted(name for name in values if name.startswith("delay_")):
                if name not in others:
                    raise CheckError(f"{info.name} {key}: the delvto netlist gave no {name}")
                arc.delays[name] = (values[name], others[name])
                arc.misses += [f"{name} {miss}" for miss in judge(values[name], others[name])]
            if not arc.delays:
                raise CheckError(f"{info.name} {key}: no delay was measured")
            arcs.append(arc)
        result.cells[info.name] = arcs
        result.points[info.name] = grid_point(info, units)
    return result


def lines(result):
    signs_text = ", ".join(f"{kind.upper()} {'+' if sign > 0 else '-'}dV" for kind, sign in result.signs.items())
    found = [f"Aged netlist against delvto at {result.corner}, {result.age}; delvto that weakens: {signs_text}"]
    for cell, arcs in result.cells.items():
        slew, load = result.points[cell]
        found.append(f"  {cell} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF")
        for arc in arcs:
            figures = "; ".join(f"{name} {aged * 1e12:.4f} ps against {other * 1e12:.4f} ps "
                                f"({(aged - other) * 1e12:+.4f} ps)" for name, (aged, other) in arc.delays.items())
            found.append(f"    {arc.key}: {figures}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erta.ageing.route", description=__doc__)
    parser.add_argument("--corner", default=CORNER, help=f"the corner of the aged netlists (default: {CORNER})")
    parser.add_argument("--cells", nargs="+", required=True, help="the cells whose aged netlists are checked")
    parser.add_argument("--age", required=True, help="an age the aged netlists were written for, such as 10y")
    parser.add_argument("--build", default=str(DEFAULT), help="the build folder that erta age wrote to (default: build)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice workers (default: {WORKERS})")
    arguments = parser.parse_args(argv)
    return outcome(lambda: measure(arguments.corner, arguments.cells, arguments.age, arguments.build,
                                   arguments.workers),
                   lambda result: (lines(result), result.misses))


if __name__ == "__main__":
    sys.exit(main())
