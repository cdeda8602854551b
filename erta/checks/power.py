"""Leakage and internal energy of sg13g2_inv_1 against figures worked from its netlist."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..spice.ngspice import SpiceError
from . import (CORNER, command, WORKERS, CheckError, CheckMiss, attribute, capacitance_unit, cell_file, corner, deck, device,
               kit, netlist, pin, pool, ports, ratio, read_cell, table, thresholds, unit)

CELL = "sg13g2_inv_1"
INPUT = "A"
OUTPUT = "Y"
OFF_DEVICE = "XN0"
FACTOR = 1.5
FREQUENCY = 1e6
BIASES = 109
# DC sweep of the input for the short-circuit current, 1 mV apart at 1.08 V
SWEEP_POINTS = 1081


@dataclass
class Power:
    corner: str
    vdd: float
    leakage: float
    energy: float
    slew: float
    load: float
    off_current: float = 0.0
    short_circuit: float = 0.0
    output_capacitance: float = 0.0
    misses: list = field(default_factory=list)

    @property
    def leakage_figure(self):
        # With A low the output sits at VDD and the PMOS is on with no voltage across it, so the supply
        # current is the off current of the NMOS at Vgs = 0 and Vds = VDD.
        return self.off_current * self.vdd

    @property
    def energy_figure(self):
        # Over one rise and one fall the supply gives the output node its own charge once, C VDD at VDD,
        # and the short-circuit charge of both input edges. The load's C VDD squared is not internal.
        return self.short_circuit * self.vdd + self.output_capacitance * self.vdd ** 2


@dataclass
class SpiceJob:
    label: str
    deck: list
    kind: str
    values: list = field(default_factory=list)


def point(slews, loads):
    """Grid point of the energy comparison.

    The fastest slew, because the input then reaches its rail before the output has moved much, so the
    two devices do not conduct together while the output charges and the energy splits into the two
    parts of the figure. At slow slews the output's charging current flows through a device that is
    also carrying short-circuit current, and the split no longer holds. The middle load, as for the
    input capacitance.
    """
    return 0, len(loads) // 2


def library_figures(path, corner_name, vdd):
    library, cell = read_cell(path, CELL)
    watts = unit(library, "leakage_power_unit")
    joules = capacitance_unit(library) * unit(library, "voltage_unit") ** 2
    seconds, farads = unit(library, "time_unit"), capacitance_unit(library)
    states = [group for group in cell.groups("leakage_power") if str(group.get("when", "")).strip('"') == f"!{INPUT}"]
    if len(states) != 1:
        raise CheckError(f"{path}: {len(states)} leakage_power groups when !{INPUT}, not one")
    leakage = attribute(states[0], "value") * watts

    output = pin(cell, OUTPUT)
    groups = [group for group in output.groups("internal_power") if str(group.get("related_pin", "")).strip('"') == INPUT]
    if len(groups) != 1:
        raise CheckError(f"{path}: pin {OUTPUT} has {len(groups)} internal_power groups from {INPUT}, not one")
    slews, loads, rise = table(groups[0], "rise_power")
    fall_axes = table(groups[0], "fall_power")
    if fall_axes[:2] != (slews, loads):
        raise CheckError(f"{path}: rise_power and fall_power have different axes")
    i, j = point(slews, loads)
    energy = (rise[i][j] + fall_axes[2][i][j]) * joules
    return Power(corner_name, vdd, leakage, energy, slews[i] * seconds, loads[j] * farads), library


def run_spice(sim, job):
    """Worker side: the off current, the short-circuit sweep, or the output capacitance at each bias."""
    sim.circuit(job.deck)
    try:
        if job.kind == "off":
            sim.command("op")
            found = -sim.vector("vdrain#branch")
            sim.clear()
            return [float(found[0])]
        if job.kind == "sweep":
            low, high, count = job.values
            sim.command(f"dc vin {low:.6g} {high:.6g} {(high - low) / (count - 1):.6g}")
            found = (sim.vector("v(in)"), -sim.vector("vvdd#branch"))
            sim.clear()
            return found
        found = []
        for input_bias, bias in job.values:
            sim.command(f"alter vin dc = {input_bias:.6g}")
            sim.command(f"alter vout dc = {bias:.6g}")
            sim.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            sim.command(f"let capacitance = -imag(i(vout)) / (2 * pi * {FREQUENCY:g})")
            found.append(float(sim.vector("capacitance")[0]))
            sim.clear()
        return found
    except SpiceError as error:
        raise CheckError(str(error)) from None
    finally:
        sim.remove_circuit()


def short_circuit_charge(volts, supply, ramp):
    """Short-circuit charge of a rising and a falling input edge, each a straight ramp of the given full
    length, with the output following the input (its DC transfer). The supply current less the straight
    line between its two end values (the leakage of each state) is integrated over the swing."""
    volts, supply = np.asarray(volts, float), np.asarray(supply, float)
    if volts.size < 3 or volts.size != supply.size:
        raise CheckError("the input sweep gave too few points")
    leakage = np.interp(volts, [volts[0], volts[-1]], [supply[0], supply[-1]])
    mean = float(np.trapezoid(supply - leakage, volts) / (volts[-1] - volts[0]))
    return 2 * ramp * mean


def simulate(result, library, build, workers):
    used_kit, used_corner = kit(), corner(result.corner)
    text = netlist(build, result.corner, CELL)
    cell_ports = ports(text, CELL)
    vdd = used_corner.vdd
    shares, derate = thresholds(library)

    nodes, model, parameters = device(text, OFF_DEVICE)
    if "nmos" not in model.lower() or nodes[0] != OUTPUT or nodes[2] != "VSS":
        raise CheckError(f"{OFF_DEVICE} of {CELL} is not the NMOS from {OUTPUT} to VSS")
    off = deck("check_device.sp", used_corner, used_kit, cell=CELL, device=OFF_DEVICE, model=model,
               parameters=parameters, gate="0", drain=f"{vdd:g}")

    names = {"VDD": "vdd", "VSS": "vss", INPUT: "in", OUTPUT: "out"}
    bench_ports = " ".join(names[port] for port in cell_ports)
    sweep = deck("check_cell.sp", used_corner, used_kit, cell=CELL, netlist=text.strip(), sides="",
                 purpose=f"DC sweep of {INPUT} with {OUTPUT} open", stimulus="vin in 0 0", ports=bench_ports)
    output = deck("check_cell.sp", used_corner, used_kit, cell=CELL, netlist=text.strip(), sides="",
                  purpose=f"admittance of {OUTPUT} with {INPUT} swinging the other way",
                  stimulus="vin in 0 dc 0 ac -1\nvout out 0 dc 0 ac 1", ports=bench_ports)
    biases = np.linspace(0, vdd, BIASES)
    jobs = [SpiceJob(f"{OFF_DEVICE} of {CELL} off at {result.corner}", off, "off"),
            SpiceJob(f"{CELL} input sweep at {result.corner}", sweep, "sweep", [0.0, vdd, SWEEP_POINTS]),
            SpiceJob(f"{CELL} output admittance at {result.corner}", output, "output",
                     [(vdd - bias, bias) for bias in biases])]
    with pool(build, workers) as workers_pool:
        off_current, (volts, supply), capacitances = workers_pool.map(run_spice, jobs)

    result.off_current = off_current[0]
    # Full length of the input ramp whose 20% to 80% time is the slew index
    span = shares["slew_upper_threshold_pct_rise"] - shares["slew_lower_threshold_pct_rise"]
    result.short_circuit = short_circuit_charge(volts, supply, result.slew * derate / span)
    # With the input and output swinging the other way round, the mean over the swing is the change of
    # the output node's charge between its two states over VDD, the gate-drain overlap counted at both ends.
    result.output_capacitance = float(np.trapezoid(capacitances, biases) / vdd)
    return result


def judge(leakage, leakage_figure, energy, energy_figure, factor=FACTOR):
    misses = []
    for name, table_value, figure, scale, shown in (("leakage when !A", leakage, leakage_figure, 1e12, "pW"),
                                                     ("rise_power + fall_power", energy, energy_figure, 1e15, "fJ")):
        found = ratio(table_value, figure)
        if found > factor:
            misses.append(f"{name}: library {table_value * scale:.4g} {shown}, worked figure {figure * scale:.4g} {shown}, "
                          f"ratio {found:.3g} is over {factor:g}")
    return misses


def measure(corner_name=CORNER, build="build", library=None, workers=WORKERS):
    used_corner = corner(corner_name)
    path = Path(library) if library else cell_file(build, corner_name, CELL)
    result, parsed = library_figures(path, corner_name, used_corner.vdd)
    simulate(result, parsed, build, workers)
    result.misses = judge(result.leakage, result.leakage_figure, result.energy, result.energy_figure)
    return result


def check(corner_name=CORNER, build="build", library=None, workers=WORKERS):
    result = measure(corner_name, build, library, workers)
    if result.misses:
        raise CheckMiss("; ".join(result.misses))
    return result


def lines(result):
    return [
        f"{CELL} at {result.corner}",
        f"  leakage when !{INPUT}: library {result.leakage * 1e12:.4g} pW, {OFF_DEVICE} off current "
        f"{result.off_current * 1e9:.4g} nA times {result.vdd:g} V = {result.leakage_figure * 1e12:.4g} pW, "
        f"ratio {ratio(result.leakage, result.leakage_figure):.3g}",
        f"  rise_power + fall_power at slew {result.slew * 1e12:.4g} ps, load {result.load * 1e15:.4g} fF: library "
        f"{result.energy * 1e15:.4g} fJ, short-circuit charge {result.short_circuit * 1e15:.4g} fC times VDD plus "
        f"output node {result.output_capacitance * 1e15:.4g} fF times VDD squared = {result.energy_figure * 1e15:.4g} fJ, "
        f"ratio {ratio(result.energy, result.energy_figure):.3g}",
    ]


def main(argv=None):
    return command("power", __doc__, measure, lines, argv)


if __name__ == "__main__":
    sys.exit(main())
