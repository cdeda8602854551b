"""Simulation: benches on the worker pool, through the result cache."""

import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..corners import Corner
from ..spice import cache as cache_module
from ..spice.ngspice import SpiceError
from .job import ArcJob, run_job
from .measure import RELEASE_SHARE, SETTLED

# Points of one bench in one job
CHUNK = 24

# The code that turns a point into numbers. Its text is part of every cache key, so that a change to
# the measurement is never served from results of the old code.
HERE = Path(__file__).parent
MEASUREMENT_CODE = (HERE / "job.py", HERE / "measure.py", HERE / "deck.py",
                    HERE.parent / "decks" / "arc.sp", HERE.parent / "decks" / "leakage.sp")


class SimulationError(RuntimeError):
    pass


@dataclass
class Session:
    """What every point of one characterisation shares: the pool, the cache and what goes into each key."""
    version: str
    digests: dict
    code: dict
    cache: cache_module.Cache | None
    pool: object
    log: Callable
    workers: int
    corner: Corner | None
    thresholds: dict
    derate: float


def start(pool, workers, cache, kit, kit_header, corner, log):
    return Session(version=pool.map(worker_version, [None])[0], digests=cache_module.kit_digests(kit.pdk_root),
                   code=code_digest(), cache=cache, pool=pool, log=log, workers=workers, corner=corner,
                   thresholds=kit_header.thresholds, derate=kit_header.slew_derate)


def worker_version(sim, _):
    """ngspice's version and the digest of the library this worker loaded, for the cache key."""
    with open("/proc/self/maps") as maps:
        paths = sorted({line.split()[-1] for line in maps if "libngspice" in line})
    if not paths:
        raise SimulationError("the worker has no libngspice mapped")
    return f"{sim.version()} {cache_module.file_digest(paths[0])}"


def code_digest(files=MEASUREMENT_CODE):
    return {Path(path).name: cache_module.file_digest(path) for path in files}


# Job fields that are not inputs of a point. The known points only choose the first step to try, and the
# step rule then reruns any point whose edge asks for a finer one.
UNKEYED = ("name", "points", "known", "results")


def job_for(run, bench, session, points=(), known=None):
    corner = session.corner
    return ArcJob(f"{run.info.name} {bench.label} at {corner.name}", bench.deck, list(points), corner.vdd, bench.rising,
                  session.thresholds, session.derate, max(run.loads), bench.kind, bench.start_level, bench.edge,
                  dict(known or {}))


def job_point(bench, point, vdd, steps=()):
    """A point as the worker takes it. A leakage vector becomes the volts on each input's source, and a point
    that must run at the steps of another netlist carries them."""
    if bench.kind == "leakage":
        return {f"vpin_{name.lower()}": vdd if level else 0.0 for name, level in point}
    return (*point, tuple(steps)) if steps else point


def point_record(job, point, session):
    """Everything a point's result depends on: the job's inputs, the point as the worker takes it, the
    measurement code and its constants, ngspice and the kit."""
    inputs = {name: value for name, value in vars(job).items() if name not in UNKEYED}
    return {
        "format": cache_module.FORMAT, "job": inputs, "point": point, "code": session.code,
        "measure": {"settled": SETTLED, "release": RELEASE_SHARE}, "ngspice": session.version, "kit": session.digests,
    }


# Fresh and aged netlists of a cell share each point's time step, the smallest that any of them needs, so
# that step error cancels in a derate. A point is run this many times more at most to agree.
SHARED_STEP_ROUNDS = 3


def simulate(runs, wanted, session):
    """wanted: [(run, bench, points)]. Fills bench.results; a failed bench marks its cell. A point named
    twice in one call, under two tables of the same bench for example, is simulated once. A run tied to a
    leader (an aged netlist of a fresh cell) runs each point after its leader, at the leader's steps."""
    leading = [item for item in wanted if item[0].leader is None]
    following = [item for item in wanted if item[0].leader is not None]
    leading += [(run.leader, run.leader.bench(bench), points) for run, bench, points in following]
    _simulate(leading, session)
    if not following:
        return
    for run, _, _ in following:
        if run.leader.error and not run.error:
            run.error = f"the fresh run failed: {run.leader.error}"
    _simulate(following, session, steps=lambda run, bench, point: edge_steps(run.leader.bench(bench).results[point]))
    share_steps(following, session)


def edge_steps(values):
    """((input edge, step), ...) that a point ran at, for benches with a transient."""
    return tuple((edge, values[f"step_{edge}"]) for edge in ("fall", "rise") if f"step_{edge}" in values)


def share_steps(following, session):
    """Rerun each point of a leader or a follower whose step is not the least of every netlist's, at that
    least step for each input edge."""
    for _ in range(SHARED_STEP_ROUNDS):
        netlists = {}
        for run, bench, points in following:
            if run.error or run.leader.error:
                continue
            lead = run.leader.bench(bench)
            for point in points:
                netlists.setdefault((id(lead), point), [(run.leader, lead)]).append((run, bench))
        rerun, shared = [], {}
        for (_, point), members in netlists.items():
            least = {}
            for _, bench in members:
                for edge, step in edge_steps(bench.results[point]):
                    least[edge] = min(step, least.get(edge, step))
            steps = tuple(sorted(least.items()))
            for run, bench in members:
                if edge_steps(bench.results[point]) != steps:
                    shared[(id(bench), point)] = steps
                    rerun.append((run, bench, [point]))
        if not rerun:
            return
        session.log(f"  {len(rerun)} points again at the step shared by the fresh and aged netlists")
        for run, bench, points in rerun:
            for point in points:
                bench.results.pop(point, None)
        _simulate(rerun, session, steps=lambda run, bench, point: shared[(id(bench), point)])
    for run, bench, points in following:
        if run.error or run.leader.error:
            continue
        lead = run.leader.bench(bench)
        for point in points:
            if edge_steps(bench.results[point]) != edge_steps(lead.results[point]):
                run.error = (f"{bench.label} at slew {point[0] * 1e12:.4g} ps, load {point[1] * 1e15:.4g} fF: the "
                             f"fresh and aged netlists ran at different steps after {SHARED_STEP_ROUNDS} reruns")
                break


def _simulate(wanted, session, steps=None):
    cache, corner, jobs, owners, pending = session.cache, session.corner, [], [], set()
    for run, bench, points in wanted:
        if run.error:
            continue
        shared = job_for(run, bench, session)
        missing = []
        for point in points:
            if point in bench.results or (id(bench), point) in pending:
                continue
            taken = job_point(bench, point, corner.vdd, steps(run, bench, point) if steps else ())
            key = cache.key(point_record(shared, taken, session))
            stored = cache.get(key)
            if stored is not None:
                bench.results[point] = stored
                run.cached += 1
            else:
                missing.append((point, taken, key))
                pending.add((id(bench), point))
        for first in range(0, len(missing), CHUNK):
            chunk = missing[first:first + CHUNK]
            jobs.append(job_for(run, bench, session, [taken for _, taken, _ in chunk], bench.results))
            owners.append((run, bench, chunk))
    if not jobs:
        return
    total = sum(len(job.points) for job in jobs)
    session.log(f"  {len(jobs)} jobs, {total} points on {session.workers} workers")
    cached = sum({id(run): run.cached for run, _, _ in wanted}.values())
    sizes = [len(job.points) for job in jobs]
    outcomes = session.pool.map(_safe_job, jobs, Progress(sizes, cached, ", ".join(dict.fromkeys(
        run.info.name for run, _, _ in owners))))
    for (run, bench, chunk), outcome in zip(owners, outcomes):
        if isinstance(outcome, str):
            run.error = run.error or outcome
            continue
        for (point, _, key), values in zip(chunk, outcome):
            cache.put(key, values)
            bench.results[point] = values
            run.simulated += 1
            run.transients += values.get("transients", 1)
            run.time_points += values.get("time_points", 0)


class Progress:
    """Points done and cached, on one terminal line; silent when stderr is not a terminal."""

    def __init__(self, sizes, cached, cells, stream=None):
        self.sizes, self.cached, self.cells = sizes, cached, cells
        self.stream = stream or sys.stderr
        self.shown = self.stream.isatty()

    def __call__(self, finished, total):
        if not self.shown:
            return
        done = sum(self.sizes[:finished])
        self.stream.write(f"\r  {self.cells}: {done}/{sum(self.sizes)} points done, {self.cached} from the cache ")
        if finished == total:
            self.stream.write("\n")
        self.stream.flush()


def _safe_job(sim, job):
    try:
        return run_job(sim, job)
    except SpiceError as error:
        return str(error)


# Benches around the timing grid

def output_capacitance(runs, session):
    """Three-state outputs: charge over swing with the driver off, at the middle slew. The load
    index then starts at 0.001 pF plus the rise capacitance, as the kit's does."""
    wanted = [(run, bench, [(run.middle[0], 0.0)]) for run in runs for bench in run.capacitance_benches]
    if not wanted:
        return
    session.log("three-state output capacitance")
    simulate(runs, wanted, session)
    vdd = session.corner.vdd
    for run in runs:
        if run.error or not run.capacitance_benches:
            continue
        point = (run.middle[0], 0.0)
        rise = [bench.results[point]["charge_rise"] / vdd for bench in run.capacitance_benches if bench.start_level == 0]
        fall = [bench.results[point]["charge_fall"] / vdd for bench in run.capacitance_benches if bench.start_level == 1]
        outputs = [name for name in run.info.outputs if run.info.pins[name].three_state]
        run.output_capacitance = {name: (sum(rise) / len(rise), sum(fall) / len(fall)) for name in outputs}
        own = run.output_capacitance[outputs[0]][0]
        shift = own - (run.loads[0] - 1e-15)
        run.loads = [load + shift for load in run.loads]


def capacitance_row(runs, session):
    """Every bench of a side state at each starting slew with the output at the middle and at the first
    load, where input capacitance is read. Slowest members have these rows in their grid already, the
    other members only the probe's three slews."""
    # Quiet benches need no row: side_benches runs them at every slew at the first load, and with their
    # output still the load draws no charge.
    loads = lambda run: dict.fromkeys((run.middle[1], run.loads[0]))
    wanted = [(run, run.benches[state], [(s, load) for s in run.slews for load in loads(run)])
              for run in runs if not run.error for state in run.states]
    session.log("input capacitance at every slew")
    simulate(runs, wanted, session)


def side_benches(runs, session):
    """Input pins that switch nothing, over the final slews at the first load, and leakage in every vector."""
    wanted = []
    for run in runs:
        for benches in run.quiet.values():
            wanted += [(run, bench, [(s, run.loads[0]) for s in run.slews]) for bench in benches]
        wanted.append((run, run.leakage_bench, run.leakage_points))
    session.log("input pin energy and leakage")
    simulate(runs, wanted, session)
