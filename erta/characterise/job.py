"""One side state of one cell at one corner, run point by point in a worker."""

from dataclasses import dataclass, field

from ..spice.ngspice import SpiceError, TimestepTooSmall
from .measure import MeasureError, NotFinished, charge, output_edge

# Time step rule: the largest step is a twentieth of the fastest edge in the
# transient, between 2 ps and 20 ps.
STEP_SHARE = 20
STEP_MIN = 2e-12
STEP_MAX = 20e-12
FIRST_EDGE = 50e-12
# A point whose output edge did not settle is rerun with a doubled window, at most twice.
WINDOW_RERUNS = 2
RULE = "arc-1: step edge/20 in [2 ps, 20 ps]; reruns gear, 1.5 step; window 0.5 ns + 2 ramp + 20 ns load/max, doubled twice"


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
    results: list = field(default_factory=list)


def ramp(slew, thresholds, derate, edge):
    span = thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]
    return slew * derate / span


def step_for(edge_time):
    return min(max(edge_time / STEP_SHARE, STEP_MIN), STEP_MAX)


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


def describe(point):
    return f"slew {point['slew'] * 1e12:.4g} ps, load {point['load'] * 1e15:.4g} fF"


def run_point(sim, job, slew, load):
    rise_ramp = ramp(slew, job.thresholds, job.derate, "rise")
    fall_ramp = ramp(slew, job.thresholds, job.derate, "fall")
    settle = 0.5e-9 + 2 * max(rise_ramp, fall_ramp) + 20e-9 * load / job.max_load
    # Edges are compared by their 20% to 80% time
    step = step_for(slew * job.derate)
    reruns = 0
    point = {"slew": slew, "load": load}
    for attempt in range(WINDOW_RERUNS + 1):
        length = max(rise_ramp, fall_ramp) + settle
        second = FIRST_EDGE + length
        point["stop"] = second + length
        sim.command(f"alter @vin[pwl] = [ 0 0 {FIRST_EDGE:.6g} 0 {FIRST_EDGE + rise_ramp:.6g} {job.vdd:g} "
                    f"{second:.6g} {job.vdd:g} {second + fall_ramp:.6g} 0 ]")
        sim.command(f"alter cload = {load:.6g}")
        try:
            ran = transient(sim, job, point, step)
            reruns += ran["reruns"]
            measured = measure(sim, job, point, rise_ramp, fall_ramp, second)
        except NotFinished:
            sim.clear()
            if attempt == WINDOW_RERUNS:
                raise SpiceError("output edge did not settle after doubling the window twice",
                                 deck=job.name, point=describe(point), log=sim.log_tail())
            settle *= 2
            reruns += 1
            continue
        except MeasureError as error:
            sim.clear()
            raise SpiceError(f"measurement failed: {error}", deck=job.name, point=describe(point), log=sim.log_tail()) from None
        sim.clear()

        # The step must follow the fastest edge in the transient, so a point
        # whose output turned out faster than its input runs once more.
        fastest = min(measured["slew_rise"], measured["slew_fall"]) * job.derate
        wanted = step_for(min(fastest, slew * job.derate))
        if wanted < 0.99 * step:
            step = wanted
            reruns += 1
            continue
        measured.update(step=ran["step"], reruns=reruns)
        return measured
    raise SpiceError("step rule did not settle", deck=job.name, point=describe(point), log=sim.log_tail())


def measure(sim, job, point, rise_ramp, fall_ramp, second):
    time, output = sim.vector("time"), sim.vector("v(out)")
    current = sim.vector("vin#branch")
    first = FIRST_EDGE
    rising = job.rising_output_on_rise
    up = output_edge(time, output, job.vdd, rising, first + rise_ramp * job.thresholds["input_threshold_pct_rise"],
                     first, second, job.thresholds, job.derate)
    down = output_edge(time, output, job.vdd, not rising, second + fall_ramp * (1 - job.thresholds["input_threshold_pct_fall"]),
                       second, point["stop"], job.thresholds, job.derate)
    by_edge = {rising: up, not rising: down}
    return {
        "delay_rise": by_edge[True].delay, "delay_fall": by_edge[False].delay,
        "slew_rise": by_edge[True].slew, "slew_fall": by_edge[False].slew,
        "charge_rise": abs(charge(time, current, first, second)),
        "charge_fall": abs(charge(time, current, second, point["stop"])),
    }


def run_job(sim, job):
    """Worker entry: load the deck once, run every point by alter, and drop the circuit."""
    sim.circuit(job.deck)
    try:
        return [run_point(sim, job, slew, load) for slew, load in job.points]
    finally:
        sim.remove_circuit()
