"""erta age: stress probabilities of the cells at one corner, and their aged netlists at each age."""

import tempfile
from pathlib import Path

from .. import corners as corner_table
from ..build import Build, at
from ..kit import Kit
from ..spice.pool import Pool, core_count
from . import parameters as inputs
from .stress import stress
from .training import design_file, plan, write
from .transform import header, shifts, shifts_at, transform


def age(corner_name, cell_names, ages=None, build="build", workers=None, kit=None, parameters_file=inputs.PARAMETERS,
        probabilities_file=inputs.PROBABILITIES, log=print, pool_class=Pool, training=False):
    """[path] of the aged netlists written, build/netlist/<corner>_<age>/<cell>.sp. With training, also the
    netlists of the fit's training pairs that span the ages (build/netlist/<corner>_trainN/), and the pairs in
    build/training/<corner>.toml."""
    kit = kit or Kit()
    corner = corner_table.corner(corner_name)
    parameters = inputs.load(parameters_file)
    if corner.temperature != parameters.temperature:
        raise inputs.AgeingError(f"{corner.name} is at {corner.temperature:g} C, but the ageing parameters of "
                                 f"{parameters.source} stand for {parameters.temperature:g} C")
    ages = list(dict.fromkeys(ages or parameters.ages))
    for label in ages:
        inputs.seconds(label)
    probabilities = inputs.load_probabilities(kit, corner, probabilities_file)
    infos = [kit.cell(corner, name) for name in dict.fromkeys(cell_names)]

    # Stress on the fresh cells
    workers = workers or core_count()
    log(f"{corner.name}: operating points of {', '.join(info.name for info in infos)} on {workers} workers")
    found = stress_in(build, infos, corner, kit, probabilities, workers, pool_class)

    # One netlist per age
    written = []
    for label in ages:
        place = at(build, corner.name, label)
        place.netlists.mkdir(parents=True, exist_ok=True)
        for info in infos:
            cell_shifts = shifts(found[info.name], parameters, label)
            path = place.netlist(info.name)
            path.write_text(aged_text(kit, found[info.name], parameters, label, cell_shifts))
            aged = sum(1 for shift in cell_shifts if shift.dv > 0)
            log(f"{info.name}: {path} ({aged} of {len(cell_shifts)} devices shifted, up to "
                f"{max(shift.dv for shift in cell_shifts) * 1e3:.3g} mV)")
            written.append(path)

    # The fit's training pairs, where no asked age stands for one
    if training:
        design = plan(corner.name, ages, parameters)
        for label, pair in design.places:
            if label in ages:
                continue
            place = at(build, corner.name, label)
            place.netlists.mkdir(parents=True, exist_ok=True)
            for info in infos:
                cell_shifts = shifts_at(found[info.name], parameters, pair.nbti, pair.pbti)
                lines = header(found[info.name], parameters, label, cell_shifts, (pair.nbti, pair.pbti))
                path = place.netlist(info.name)
                path.write_text(transform(kit.subckt(info.name), info.name, cell_shifts, lines))
                log(f"{info.name}: {path} (training pair {pair})")
                written.append(path)
        log(f"{corner.name}: training pairs in {write(design, design_file(build, corner.name))}")
    return written


def stress_in(build, infos, corner, kit, probabilities, workers, pool_class=Pool):
    """{cell: CellStress}, the operating points run on a pool in a run folder of its own under build."""
    root = Build(build)
    root.run.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="age-", dir=root.run) as folder, \
            pool_class(Path(folder), workers, kit.spiceinit, {"PDK_ROOT": str(kit.pdk_root)}) as pool:
        return stress(infos, corner, kit, probabilities, pool)


def aged_text(kit, cell_stress, parameters, label, cell_shifts=None):
    """The aged netlist of one cell at one age, with its header."""
    cell_shifts = cell_shifts or shifts(cell_stress, parameters, label)
    return transform(kit.subckt(cell_stress.cell), cell_stress.cell, cell_shifts,
                     header(cell_stress, parameters, label, cell_shifts))
