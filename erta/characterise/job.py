"""One side state of one cell at one corner, run point by point in a worker."""

from dataclasses import dataclass, field

import numpy as np

from ..spice.ngspice import SpiceError, TimestepTooSmall
from .measure import MeasureError, NotFinished, charge, output_edge, release_edge

# Time step rule: the largest step is a twentieth of the fastest edge in the
# transient, between 2 ps and 20 ps.
STEP_SHARE = 20
STEP_MIN = 2e-12
STEP_MAX = 20e-12
FIRST_EDGE = 50e-12
# A point whose output edge did not settle is rerun with a doubled window, at most twice.
WINDOW_RERUNS = 2
# Disable benches pull the released output to the other rail through this resistor.
PULL_OHMS = 10e3
# The pull is switched on over this time once the enable pin crosses its threshold.
PULL_RISE = 1e-12
# An enable bench's output must start this close to the opposite rail.
ENABLE_START = 10e-3
KINDS = ("combinational", "quiet", "enable", "disable", "capacitance", "leakage")


@dataclass
class ArcJob:
    name: str
    deck: list
    points: list
    vdd: float
    rising_output_on_rise: bool
    thresholds: dict
    derate: float
    max_load: float
    kind: str = "combinational"
    start_level: int = 0
    edge: str = ""
    # Values of points of the same bench already run, {(slew, load): values}, from which a point's step is predicted
    known: dict = field(default_factory=dict)
    results: list = field(default_factory=list)


def ramp(slew, thresholds, derate, edge):
    span = thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]
    return slew * derate / span


def step_for(edge_time):
    return min(max(edge_time / STEP_SHARE, STEP_MIN), STEP_MAX)


def describe(point):
    return f"slew {point['slew'] * 1e12:.4g} ps, load {point['load'] * 1e15:.4g} fF"


def transient(sim, job, point, step):
    """Run one transient with the counted reruns of the step rule. Returns the step that ran."""
    attempts = [("trap", step), ("gear", step), ("trap", 1.5 * step)]
    for number, (method, size) in enumerate(attempts):
        try:
            sim.command(f"option method={method}")
            sim.command(f"tran {size:.6g} {point['stop']:.6g} 0 {size:.6g}")
            return {"method": method, "step": size, "reruns": number}
        except TimestepTooSmall:
            sim.clear()
            if number == len(attempts) - 1:
                raise SpiceError(f"timestep too small after {len(attempts)} tries (trap, gear, 1.5 times the step)",
                                 deck=job.name, point=describe(point), log=sim.log_tail())
        finally:
            sim.command("option method=trap")


def _source(job, rise_ramp, fall_ramp, length):
    """PWL points of the switching input: both edges of a combinational bench, or the one edge of any other."""
    high = job.vdd
    if job.kind == "combinational":
        second = FIRST_EDGE + length
        return [0, 0, FIRST_EDGE, 0, FIRST_EDGE + rise_ramp, high, second, high, second + fall_ramp, 0], [FIRST_EDGE, second]
    begin, end = (0, high) if job.start_level == 0 else (high, 0)
    edge_ramp = rise_ramp if job.start_level == 0 else fall_ramp
    return [0, begin, FIRST_EDGE, begin, FIRST_EDGE + edge_ramp, end], [FIRST_EDGE]


def settle_time(rise_ramp, fall_ramp, load, max_load, kind="combinational"):
    """Time an edge's window runs past the longer ramp, before any doubling."""
    settle = 0.5e-9 + 2 * max(rise_ramp, fall_ramp) + 20e-9 * load / max_load
    if kind == "disable":
        settle += 5 * PULL_OHMS * load
    return settle


def _input_time(job, start, rise_ramp, fall_ramp, rising):
    if rising:
        return start + rise_ramp * job.thresholds["input_threshold_pct_rise"]
    return start + fall_ramp * (1 - job.thresholds["input_threshold_pct_fall"])


def run_point(sim, job, slew, load, held=None):
    """One grid point. held is the disable bench's level of the enabled driver under the pull."""
    rise_ramp = ramp(slew, job.thresholds, job.derate, "rise")
    fall_ramp = ramp(slew, job.thresholds, job.derate, "fall")
    settle = settle_time(rise_ramp, fall_ramp, load, job.max_load, job.kind)
    # Edges are compared by their 20% to 80% time
    step = step_for(slew * job.derate)
    if job.kind == "disable" and held is None:
        raise SpiceError("disable bench run without the held level of its driver", deck=job.name)
    reruns = doublings = transients = time_points = 0
    point = {"slew": slew, "load": load}
    # Window doublings and step reruns are counted apart, so that one never uses up the other's allowance.
    for _ in range(WINDOW_RERUNS + 3):
        length = max(rise_ramp, fall_ramp) + settle
        pwl, starts = _source(job, rise_ramp, fall_ramp, length)
        point["stop"] = starts[-1] + length
        sim.command("alter @vin[pwl] = [ " + " ".join(f"{value:.6g}" for value in pwl) + " ]")
        if job.kind != "capacitance":
            sim.command(f"alter cload = {load:.6g}")
        if job.kind == "disable":
            on = _input_time(job, starts[0], rise_ramp, fall_ramp, job.start_level == 0)
            sim.command(f"alter @vpullon[pwl] = [ 0 0 {on:.6g} 0 {on + PULL_RISE:.6g} 1 ]")
        try:
            ran = transient(sim, job, point, step)
            reruns += ran["reruns"]
            transients += 1 + ran["reruns"]
            time_points += len(sim.vector("time"))
            measured = measure(sim, job, point, rise_ramp, fall_ramp, starts, held)
        except NotFinished:
            sim.clear()
            if doublings >= WINDOW_RERUNS:
                raise SpiceError("output edge did not settle after doubling the window twice",
                                 deck=job.name, point=describe(point), log=sim.log_tail()) from None
            settle *= 2
            doublings += 1
            reruns += 1
            continue
        except MeasureError as error:
            sim.clear()
            raise SpiceError(f"measurement failed: {error}", deck=job.name, point=describe(point), log=sim.log_tail()) from None
        sim.clear()

        # The step must follow the fastest edge in the transient, so a point
        # whose output turned out faster than its input runs once more.
        slews = [value for key, value in measured.items() if key.startswith("slew_")]
        wanted = step_for(min(slews + [slew]) * job.derate)
        if wanted < 0.99 * step:
            step = wanted
            reruns += 1
            continue
        measured.update(step=ran["step"], reruns=reruns, transients=transients, time_points=time_points)
        return measured
    raise SpiceError("step rule did not settle", deck=job.name, point=describe(point), log=sim.log_tail())


def held_level(sim, job):
    """Where the enabled driver holds its output against the pull: an operating point with the pull on."""
    sim.command("alter @vpullon[pwl] = [ 0 1 1 1 ]")
    sim.command("op")
    level = float(sim.vector("v(out)")[0])
    sim.clear()
    return level


def energy(time, supply, vdd, start, stop):
    """Energy the supply delivers between two times, less the power it still draws at the end (leakage)."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    power = -vdd * supply
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
    drawn = float(np.trapezoid(power[inside], time[inside]))
    return drawn - float(power[inside][-1]) * (time[inside][-1] - time[inside][0])


def measure(sim, job, point, rise_ramp, fall_ramp, starts, held=None):
    time = sim.vector("time")
    current = sim.vector("vin#branch")
    bounds = starts + [point["stop"]]

    if job.kind == "capacitance":
        # The switching source drives the output pin itself, with the cell's driver off.
        return {f"charge_{'rise' if job.start_level == 0 else 'fall'}": abs(charge(time, current, bounds[0], bounds[1]))}

    output = sim.vector("v(out)")
    supply = sim.vector("vvdd#branch")
    if job.kind == "quiet":
        # One edge from the operating point of its start vector, so that an inner node that floats there
        # starts where leakage has settled it, not where an earlier edge left it.
        edge = "rise" if job.start_level == 0 else "fall"
        return {f"energy_{edge}": energy(time, supply, job.vdd, bounds[0], bounds[1]),
                f"charge_{edge}": abs(charge(time, current, bounds[0], bounds[1]))}

    if job.kind in ("enable", "disable"):
        rising_input = job.start_level == 0
        input_time = _input_time(job, bounds[0], rise_ramp, fall_ramp, rising_input)
        rising = job.edge == "rise"
        if job.kind == "enable":
            # The released output must wait at the rail opposite to where it goes.
            waiting = float(np.interp(bounds[0], time, output))
            opposite = 0.0 if rising else job.vdd
            if abs(waiting - opposite) > ENABLE_START:
                raise MeasureError(f"enable bench: output waits at {waiting:.4g} V, not within "
                                   f"{ENABLE_START * 1e3:g} mV of {opposite:g} V")
            edge = output_edge(time, output, job.vdd, rising, input_time, bounds[0], bounds[1], job.thresholds, job.derate)
        else:
            edge = release_edge(time, output, job.vdd, rising, input_time, bounds[0], bounds[1], job.thresholds,
                                job.derate, held)
        moved = abs(charge(time, current, bounds[0], bounds[1]))
        found = {f"delay_{job.edge}": edge.delay, f"slew_{job.edge}": edge.slew,
                 f"charge_{'rise' if rising_input else 'fall'}": moved}
        if job.kind == "enable":
            found["start_offset"] = abs(waiting - opposite)
        return found

    rising = job.rising_output_on_rise
    up = output_edge(time, output, job.vdd, rising, _input_time(job, bounds[0], rise_ramp, fall_ramp, True),
                     bounds[0], bounds[1], job.thresholds, job.derate)
    down = output_edge(time, output, job.vdd, not rising, _input_time(job, bounds[1], rise_ramp, fall_ramp, False),
                       bounds[1], bounds[2], job.thresholds, job.derate)
    by_edge = {rising: up, not rising: down}
    energies = {rising: energy(time, supply, job.vdd, bounds[0], bounds[1]),
                not rising: energy(time, supply, job.vdd, bounds[1], bounds[2])}
    # The load's C V2 is drawn on the output's rising edge and belongs to switching power.
    load_energy = point["load"] * job.vdd ** 2
    return {
        "delay_rise": by_edge[True].delay, "delay_fall": by_edge[False].delay,
        "slew_rise": by_edge[True].slew, "slew_fall": by_edge[False].slew,
        "energy_rise": energies[True] - load_energy, "energy_fall": energies[False],
        "charge_rise": abs(charge(time, current, bounds[0], bounds[1])),
        "charge_fall": abs(charge(time, current, bounds[1], bounds[2])),
    }


def run_leakage(sim, job):
    """DC operating point of each input vector: job.points holds {source: volts} per vector."""
    found = []
    for levels in job.points:
        for source, volts in levels.items():
            sim.command(f"alter {source} dc = {volts:.6g}")
        sim.command("op")
        supply = sim.vector("vvdd#branch")
        if supply.size != 1 or not np.isfinite(supply[0]):
            raise SpiceError("operating point gave no supply current", deck=job.name, point=str(levels), log=sim.log_tail())
        found.append({"leakage": float(-job.vdd * supply[0]), "output": float(sim.vector("v(out)")[0])})
        sim.clear()
    return found


def run_job(sim, job):
    """Worker entry: load the deck once, run every point by alter, and drop the circuit."""
    sim.circuit(job.deck)
    try:
        if job.kind == "leakage":
            return run_leakage(sim, job)
        # The held level is a DC figure of the bench, the same at every point of the job.
        held = held_level(sim, job) if job.kind == "disable" else None
        return [run_point(sim, job, slew, load, held) for slew, load in job.points]
    finally:
        sim.remove_circuit()
