"""One side state of one cell at one corner, run point by point in a worker."""

from dataclasses import dataclass, field

import numpy as np

from ..spice.ngspice import SpiceError, TimestepTooSmall
from .measure import (RAMP_END, RELEASE_SHARE, SETTLED, MeasureError, NotFinished, charge, crossing,
                      integral, output_edge, ramp_charge, release_edge, settled_time)

# Time step rule: the largest step is a twentieth of the output edge's 20% to 80%
# time, between 2 ps and 20 ps.
STEP_SHARE = 20
STEP_MIN = 2e-12
STEP_MAX = 20e-12
FIRST_EDGE = 50e-12
RAMP_SEGMENTS = 16
# A point whose output edge did not settle is rerun with a doubled window, at most twice.
WINDOW_RERUNS = 2
# Disable benches pull the released output to the other rail through this resistor.
PULL_OHMS = 10e3
# The pull is switched on over this time once the enable pin crosses its threshold.
PULL_RISE = 1e-12
# The tail over which the charge still to come is read begins this share of VDD off the rail.
TAIL = 0.1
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
    # A step that every transient of the job takes, instead of the step rule
    step: float = 0.0
    results: list = field(default_factory=list)


def ramp(slew, thresholds, derate, edge):
    span = thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]
    return slew * derate / span


def step_for(edge_time):
    return min(max(edge_time / STEP_SHARE, STEP_MIN), STEP_MAX)


def describe(point):
    return f"slew {point['slew'] * 1e12:.4g} ps, load {point['load'] * 1e15:.4g} fF"


def transient(sim, job, point, step, until=""):
    """Run one transient with the counted reruns of the step rule. Returns the step that ran.
    until is a condition on which ngspice ends the transient early."""
    attempts = [("trap", step), ("gear", step), ("trap", 1.5 * step)]
    for number, (method, size) in enumerate(attempts):
        try:
            sim.command(f"option method={method}")
            if until:
                sim.command(f"stop when {until}")
            sim.command(f"tran {size:.6g} {point['stop']:.6g} 0 {size:.6g}")
            return {"method": method, "step": size, "reruns": number}
        except TimestepTooSmall:
            point["lost"] = point.get("lost", 0) + _length(sim)
            sim.clear()
            if number == len(attempts) - 1:
                raise SpiceError(f"timestep too small after {len(attempts)} tries (trap, gear, 1.5 times the step)",
                                 deck=job.name, point=describe(point), log=sim.log_tail())
        finally:
            if until:
                sim.command("delete all")
            sim.command("option method=trap")


def _length(sim):
    """Time points of a transient that failed, counted in the cost of its point."""
    try:
        return len(sim.vector("time"))
    except SpiceError:
        return 0


def _source(job, level, edge_ramp):
    """PWL points of the switching input: one straight edge from the given start level, cut into
    RAMP_SEGMENTS. ngspice shortens its step at every corner, so the ramp is resolved whatever the step
    that the output edge asks for, and a step up to 20 ps leaves the energy within 0.2% of a 2 ps one."""
    begin, end = (0, job.vdd) if level == 0 else (job.vdd, 0)
    points = [0, begin]
    for number in range(RAMP_SEGMENTS + 1):
        points += [FIRST_EDGE + edge_ramp * number / RAMP_SEGMENTS, begin + (end - begin) * number / RAMP_SEGMENTS]
    return points


def settle_time(rise_ramp, fall_ramp, load, max_load, kind="combinational"):
    """Longest time an edge's window runs past the longer ramp, before any doubling. Benches with an output
    edge end earlier, where the output has settled."""
    settle = 0.5e-9 + 2 * max(rise_ramp, fall_ramp) + 20e-9 * load / max_load
    if kind == "disable":
        settle += 5 * PULL_OHMS * load
    return settle


def _input_time(job, start, rise_ramp, fall_ramp, rising):
    if rising:
        return start + rise_ramp * job.thresholds["input_threshold_pct_rise"]
    return start + fall_ramp * (1 - job.thresholds["input_threshold_pct_fall"])


def output_rising(job, level):
    """Direction of the output edge that an input edge from the given level makes, None for a still output."""
    if job.kind == "combinational":
        return job.rising_output_on_rise == (level == 0)
    if job.kind in ("enable", "disable"):
        return job.edge == "rise"
    return None


def predicted_time(known, slew, load, name):
    """20% to 80% time of an output edge at a point, from the points of the bench already run: along the
    load axis of the nearest slew that has run, interpolated, or carried on from the two nearest loads.
    Zero when nothing has run."""
    rows = {}
    for (known_slew, known_load), values in known.items():
        if name in values:
            rows.setdefault(known_slew, {})[known_load] = values[name]
    if not rows:
        return 0.0
    nearest = min(rows, key=lambda value: (abs(np.log(value / slew)), value))
    row = sorted(rows[nearest].items())
    loads = np.array([item[0] for item in row])
    times = np.array([item[1] for item in row])
    if len(row) == 1 or loads[0] <= load <= loads[-1]:
        return float(np.interp(load, loads, times))
    pair = slice(0, 2) if load < loads[0] else slice(-2, None)
    (first, second), (early, late) = loads[pair], times[pair]
    carried = early + (late - early) * (load - first) / (second - first)
    # Carried on to lighter loads it must not reach zero
    return float(max(carried, min(times) / 4)) if load < loads[0] else float(max(carried, late))


def first_step(job, slew, load, rising, known):
    """Maximum step of a point's first transient: the one the job fixes, else a twentieth of the output edge
    predicted from the neighbouring points. With no neighbour the largest step runs first, because a
    rerun at the step the edge then asks for costs less than a whole transient at too fine a step."""
    if job.step:
        return job.step
    if rising is None:
        return step_for(slew * job.derate)
    predicted = predicted_time(known, slew, load, f"slew_{'rise' if rising else 'fall'}")
    return step_for(predicted * job.derate) if predicted > 0 else STEP_MAX


def run_edge(sim, job, slew, load, level, driven=None, leakage=None, known=None, first=0.0):
    """One input edge from the DC operating point of the vector it starts in, in a transient of its own.
    A transient with an output edge ends where the output has settled, a disable bench's once the output has
    moved and the held copy has let go. first is the step to try first, the one the same point ran at on
    another netlist of the cell, or 0 for the prediction."""
    rise_ramp = ramp(slew, job.thresholds, job.derate, "rise")
    fall_ramp = ramp(slew, job.thresholds, job.derate, "fall")
    edge_ramp = rise_ramp if level == 0 else fall_ramp
    settle = settle_time(rise_ramp, fall_ramp, load, job.max_load, job.kind)
    rising = output_rising(job, level)
    until = ""
    if rising is not None:
        # Not before the input ramp has ended, because until then both networks may conduct. A condition
        # on time is refused once an earlier transient has passed that time, so the input's level is used.
        # It lies past the level at which the input charge ends, written in full, so that the plot always
        # holds that crossing: rounded to six digits it fell below it, and an sg13g2_mux4_1 point stopped
        # inside the condition with no crossing in its plot.
        near = RAMP_END / 2 * job.vdd
        ramp_end = f"v(in) > {job.vdd - near:.9g}" if level == 0 else f"v(in) < {near:.9g}"
        if job.kind == "disable":
            # Twice the output's share, and half the current's lower threshold, so that each crossing lies
            # inside the plot
            far = (2 * RELEASE_SHARE if rising else 1 - 2 * RELEASE_SHARE) * job.vdd
            lower = job.thresholds[f"slew_lower_threshold_pct_{'rise' if rising else 'fall'}"]
            until = (f"{ramp_end} when v(out) {'>' if rising else '<'} {far:.6g} "
                     f"when v(turnoff) < {lower / 2 * driven:.6g}")
        else:
            # Inside the band on both sides, because an output can overshoot its rail on a coarse first step
            low, high = (1 - SETTLED) * job.vdd, (1 + SETTLED) * job.vdd
            if not rising:
                low, high = -SETTLED * job.vdd, SETTLED * job.vdd
            until = f"{ramp_end} when v(out) > {low:.6g} when v(out) < {high:.6g}"
    step = first or first_step(job, slew, load, rising, known or {})
    reruns = doublings = transients = time_points = 0
    point = {"slew": slew, "load": load}
    # Window doublings and step reruns are counted apart, so that one never uses up the other's allowance.
    pwl = _source(job, level, edge_ramp)
    for _ in range(WINDOW_RERUNS + 3):
        point["stop"] = FIRST_EDGE + max(rise_ramp, fall_ramp) + settle
        sim.command("alter @vin[pwl] = [ " + " ".join(f"{value:.6g}" for value in pwl) + " ]")
        if job.kind != "capacitance":
            sim.command(f"alter cload = {load:.6g}")
        if job.kind == "disable":
            on = _input_time(job, FIRST_EDGE, rise_ramp, fall_ramp, level == 0)
            sim.command(f"alter @vpullon[pwl] = [ 0 0 {on:.6g} 0 {on + PULL_RISE:.6g} 1 ]")
        try:
            ran = transient(sim, job, point, step, until)
            reruns += ran["reruns"]
            transients += 1 + ran["reruns"]
            time_points += len(sim.vector("time"))
            measured = measure(sim, job, point, level, rise_ramp, fall_ramp, leakage)
        except NotFinished:
            sim.clear()
            if doublings >= WINDOW_RERUNS:
                raise SpiceError("the edge did not settle after doubling the window twice",
                                 deck=job.name, point=describe(point), log=sim.log_tail()) from None
            settle *= 2
            doublings += 1
            reruns += 1
            continue
        except MeasureError as error:
            sim.clear()
            raise SpiceError(f"measurement failed: {error}", deck=job.name, point=describe(point), log=sim.log_tail()) from None
        sim.clear()

        # The step follows the output edge. A point whose output edge needs less than half the step that
        # ran is run again, because smaller changes of the step move a delay by under 0.1%.
        if rising is not None and not job.step:
            wanted = step_for(measured[f"slew_{'rise' if rising else 'fall'}"] * job.derate)
            if wanted < step / 2:
                step = wanted
                reruns += 1
                continue
        input_edge = "rise" if level == 0 else "fall"
        measured.update({"step": ran["step"], f"step_{input_edge}": ran["step"]}, reruns=reruns, transients=transients,
                        time_points=time_points + point.get("lost", 0))
        return measured
    raise SpiceError("step rule did not settle", deck=job.name, point=describe(point), log=sim.log_tail())


def run_point(sim, job, slew, load, driven=None, leakage=None, known=None, steps=()):
    """One grid point: each input edge that the bench makes, in a transient of its own. driven is the current
    of the disable bench's held copy at DC, leakage the supply power at DC in the vector each edge ends in, by
    the input's end level. steps: ((input edge, step), ...) to try first."""
    if job.kind == "disable" and not driven:
        raise SpiceError("disable bench run without the current of its held copy", deck=job.name)
    if job.kind in ("combinational", "quiet") and leakage is None:
        raise SpiceError("bench run without the supply power of its end vectors", deck=job.name)
    levels = (0, 1) if job.kind == "combinational" else (job.start_level,)
    first = dict(steps)
    found = {}
    for level in levels:
        edge = "rise" if level == 0 else "fall"
        for name, value in run_edge(sim, job, slew, load, level, driven, leakage, known, first.get(edge, 0.0)).items():
            if name in found and name in ("reruns", "transients", "time_points"):
                value += found[name]
            elif name in found and name == "step":
                value = min(value, found[name])
            found[name] = value
    return found


def held_current(sim, job):
    """Current the enabled driver of the held copy carries into its output at DC, before the enable pin moves."""
    volts = job.vdd if job.start_level else 0.0
    sim.command(f"alter @vin[pwl] = [ 0 {volts:.6g} 1e-9 {volts:.6g} ]")
    sim.command("op")
    found = sim.vector("vhold#branch")
    sim.clear()
    if found.size != 1 or not np.isfinite(found[0]) or not abs(found[0]) > 0:
        raise SpiceError("operating point gave no current in the held copy", deck=job.name, log=sim.log_tail())
    return abs(float(found[0]))


def energy(time, supply, vdd, start, stop, leakage):
    """Energy the supply delivers between two times, less the leakage power of the vector the edge ends in."""
    return -vdd * integral(time, supply, start, stop) - leakage * (stop - start)


def measure(sim, job, point, level, rise_ramp, fall_ramp, leakage=None):
    """Figures of one input edge from the given start level, up to the end of its transient."""
    time = sim.vector("time")
    current = sim.vector("vin#branch")
    start, stop = FIRST_EDGE, float(time[-1])
    rising_input = level == 0
    input_edge = "rise" if rising_input else "fall"

    if job.kind == "capacitance":
        # The switching source drives the output pin itself, with the cell's driver off. No stage switches
        # on that net, so the charge is taken over the whole swing.
        return {f"charge_{input_edge}": abs(charge(time, current, start, stop))}

    output = sim.vector("v(out)")
    input_time = _input_time(job, start, rise_ramp, fall_ramp, rising_input)
    rising = output_rising(job, level)
    if job.kind == "enable":
        # The released output must wait at the rail opposite to where it goes.
        waiting = float(np.interp(start, time, output))
        opposite = 0.0 if rising else job.vdd
        if abs(waiting - opposite) > ENABLE_START:
            raise MeasureError(f"enable bench: output waits at {waiting:.4g} V, not within "
                               f"{ENABLE_START * 1e3:g} mV of {opposite:g} V")

    # Input charge only while the input ramps, which is the load a driving stage sees as it switches
    moved = ramp_charge(time, current, sim.vector("v(in)"), job.vdd, rising_input, start, stop)
    if job.kind == "quiet":
        # The output stays still, so the window is the fixed one. An inner node left floating can drain for
        # microseconds below threshold, which no window follows (design review B12).
        return {f"energy_{input_edge}": energy(time, sim.vector("vvdd#branch"), job.vdd, start, stop,
                                               leakage[1 - level]),
                f"charge_{input_edge}": moved}

    edge = "rise" if rising else "fall"
    if job.kind == "enable":
        found = output_edge(time, output, job.vdd, rising, input_time, start, stop, job.thresholds, job.derate)
        return {f"delay_{edge}": found.delay, f"slew_{edge}": found.slew, f"charge_{input_edge}": moved,
                "start_offset": abs(waiting - opposite)}
    if job.kind == "disable":
        found = release_edge(time, output, sim.vector("vhold#branch"), job.vdd, rising, input_time, start, stop,
                             job.thresholds, job.derate)
        return {f"delay_{edge}": found.delay, f"slew_{edge}": found.slew, f"charge_{input_edge}": moved}

    found = output_edge(time, output, job.vdd, rising, input_time, start, stop, job.thresholds, job.derate)
    # Energy ends where the output has settled and the input ramp has ended, a time that does not move
    # with the step. The load's whole C V2 belongs to switching power.
    # The charge still to come is read over the tail from TAIL of VDD off the rail.
    ramp_end = start + (rise_ramp if rising_input else fall_ramp)
    crossed = input_time + found.delay
    settled = min(max(settled_time(time, output, job.vdd, rising, crossed, stop), ramp_end), stop)
    tail = (1 - TAIL) * job.vdd if rising else TAIL * job.vdd
    begin = max(crossing(time, output, tail, rising, crossed, stop), ramp_end)
    supply = sim.vector("vvdd#branch")
    drawn = energy(time, supply, job.vdd, start, settled, leakage[1 - level])
    drawn += job.vdd * remaining_charge(time, output, supply, job.vdd, rising, begin, settled,
                                        leakage[1 - level], point["load"])
    if rising:
        drawn -= point["load"] * job.vdd ** 2
    return {f"delay_{edge}": found.delay, f"slew_{edge}": found.slew, f"energy_{edge}": drawn,
            f"charge_{input_edge}": moved}


def remaining_charge(time, output, supply, vdd, rising, begin, end, leakage, load):
    """Charge the supply has still to deliver after end, while the output covers the rest of its swing:
    the charge per volt of the output between begin and end, times the volts left. A tail too short to
    read takes the load alone on a rising output and nothing on a falling one, where only the cell's own
    capacitance is left."""
    rail = vdd if rising else 0.0
    at_end = float(np.interp(end, time, output))
    moved = at_end - float(np.interp(begin, time, output))
    if end <= begin or abs(moved) < SETTLED * vdd / 2:
        return load * (rail - at_end) if rising else 0.0
    delivered = -integral(time, supply, begin, end) - leakage / vdd * (end - begin)
    return delivered / moved * (rail - at_end)


def end_leakage(sim, job):
    """Supply power at DC with the switching input held low and high: {level: W}."""
    found = {}
    for level in (0, 1):
        volts = job.vdd if level else 0.0
        sim.command(f"alter @vin[pwl] = [ 0 {volts:.6g} 1e-9 {volts:.6g} ]")
        sim.command("op")
        supply = sim.vector("vvdd#branch")
        if supply.size != 1 or not np.isfinite(supply[0]):
            raise SpiceError("operating point gave no supply current", deck=job.name, log=sim.log_tail())
        found[level] = float(-job.vdd * supply[0])
        sim.clear()
    return found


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
        found.append({"leakage": float(-job.vdd * supply[0]), "output": float(sim.vector("v(out)")[0]),
                      "transients": 0, "time_points": 0})
        sim.clear()
    return found


def split_point(point):
    """(slew, load, steps) of a job point, which is (slew, load) or (slew, load, steps)."""
    if len(point) == 2:
        return point[0], point[1], ()
    slew, load, steps = point
    return slew, load, tuple((edge, float(step)) for edge, step in steps)


def run_job(sim, job):
    """Worker entry: load the deck once, run every point by alter, and drop the circuit."""
    sim.circuit(job.deck)
    try:
        if job.kind == "leakage":
            return run_leakage(sim, job)
        # The held copy's current and the leakage are DC figures of the bench, the same at every point of the job.
        driven = held_current(sim, job) if job.kind == "disable" else None
        leakage = end_leakage(sim, job) if job.kind in ("combinational", "quiet") else None
        known, found = dict(job.known), []
        for point in job.points:
            slew, load, steps = split_point(point)
            found.append(run_point(sim, job, slew, load, driven, leakage, known, steps))
            known[(slew, load)] = found[-1]
        return found
    finally:
        sim.remove_circuit()
