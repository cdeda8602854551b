#!/usr/bin/env python3
"""Points per core-second of our worker pool against one `ngspice -b` per point, on the same points of one arc."""

import argparse
import copy
import io
import math
import os
import pickle
import platform
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from erta import corners as corner_table
from erta.build import Build
from erta.characterise import job as arc
from erta.characterise.deck import arc_deck
from erta.characterise.planning import OPTIONS, plan
from erta.characterise.simulation import CHUNK
from erta.kit import Kit
from erta.spice.ngspice import TimestepTooSmall, stopped_errors
from erta.spice.pool import Pool, core_count
from erta.units import Units

CELL = "sg13g2_o21ai_1"
CORNER = "slow_1p08V_125C"
# Both routes must give the same delay within this share on every point.
TOLERANCE = 0.005
DELAYS = ("delay_rise", "delay_fall")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# Worker side

class Snapshot(pickle.Pickler):
    """Pickles a measure call as it was made, with the simulator left as a name to fill in on replay."""

    def __init__(self, file, sims):
        super().__init__(file, protocol=pickle.HIGHEST_PROTOCOL)
        self.sims = sims

    def persistent_id(self, obj):
        return "sim" if any(obj is sim for sim in self.sims) else None


class Replay(pickle.Unpickler):
    def __init__(self, data, sim):
        super().__init__(io.BytesIO(data))
        self.sim = sim

    def persistent_load(self, name):
        if name != "sim":
            raise pickle.UnpicklingError(f"unknown reference {name!r} in a recorded measure call")
        return self.sim


def snapshot(value, sims):
    buffer = io.BytesIO()
    Snapshot(buffer, sims).dump(value)
    return buffer.getvalue()


def first_word(command):
    words = command.split(maxsplit=1)
    return words[0].lower() if words else ""


class Recorder:
    """Passes every call to the worker's ngspice, and keeps the job's commands, the vectors read from each
    transient's plot and the CPU time of the analyses."""

    def __init__(self, sim):
        self.sim = sim
        self.log = []
        # Place in the log of the transient whose plot is current, if any
        self.plot = None
        self.reads = {}
        self.stuck = []
        self.analysis = 0.0

    def command(self, text):
        word = first_word(text)
        self.log.append(text)
        if word not in ("tran", "op"):
            return self.sim.command(text)
        self.plot = len(self.log) - 1 if word == "tran" else None
        start = time.process_time()
        try:
            return self.sim.command(text)
        except TimestepTooSmall:
            self.stuck.append(len(self.log) - 1)
            raise
        finally:
            self.analysis += time.process_time() - start

    def vector(self, name):
        if self.plot is not None:
            names = self.reads.setdefault(self.plot, [])
            if name not in names:
                names.append(name)
        return self.sim.vector(name)

    def clear(self):
        self.log.append("destroy all")
        self.plot = None
        self.sim.clear()

    def __getattr__(self, name):
        return getattr(self.sim, name)


def worker_start(sim, _):
    """CPU seconds of this worker before its first job (interpreter, imports, ngspice and .spiceinit)."""
    return time.process_time(), sim.version()


def timed_job(sim, job):
    """run_job on a recording simulator, with every run_point and measure call kept with its arguments."""
    start = time.process_time()
    recorder = Recorder(sim)
    original_measure, original_point = arc.measure, arc.run_point
    points, outside = [], []
    current = None

    def measure(*args, **kwargs):
        call = {"transient": recorder.plot, "arguments": snapshot((args, kwargs), (sim, recorder))}
        (current["calls"] if current is not None else outside).append(call)
        try:
            result = original_measure(*args, **kwargs)
        except Exception as error:
            call["raised"] = type(error).__name__
            raise
        # run_point adds its own counts to the returned dict
        call["result"] = copy.deepcopy(result)
        return result

    def run_point(*args, **kwargs):
        nonlocal current
        if current is not None:
            raise BenchError("run_point was called from inside another point")
        current = {"start": len(recorder.log), "calls": [], "analysis": recorder.analysis}
        try:
            values = original_point(*args, **kwargs)
            current.update(values=copy.deepcopy(values), end=len(recorder.log),
                           analysis=recorder.analysis - current["analysis"])
            points.append(current)
            return values
        finally:
            current = None

    arc.measure, arc.run_point = measure, run_point
    try:
        arc.run_job(recorder, job)
    finally:
        arc.measure, arc.run_point = original_measure, original_point
    return {"cpu": time.process_time() - start, "log": recorder.log, "reads": recorder.reads,
            "stuck": recorder.stuck, "points": points, "outside": outside}


def point_records(job, result):
    """One record per grid point: the commands a standalone deck runs for it, and its measure calls.

    A point's deck runs the job's commands made outside any point before it, then its own. Each measure call
    is tied to the transient it read, numbered within that deck."""
    if result["outside"]:
        raise BenchError(f"{job.name}: {len(result['outside'])} measure call(s) outside run_point")
    if len(result["points"]) != len(job.points):
        raise BenchError(f"{job.name}: run_job ran {len(result['points'])} points through run_point, "
                         f"not the job's {len(job.points)}")
    log, inside = result["log"], set()
    for point in result["points"]:
        inside.update(range(point["start"], point["end"]))
    records = []
    for (slew, load), point in zip(job.points, result["points"]):
        places = [index for index in range(point["start"]) if index not in inside]
        places += range(point["start"], point["end"])
        stuck = [index for index in places if index in result["stuck"]]
        transients = [index for index in places if first_word(log[index]) == "tran"]
        numbers = {index: number for number, index in enumerate(transients, 1)}
        calls = []
        for call in point["calls"]:
            if call["transient"] not in numbers:
                raise BenchError(f"{job.name}, slew {slew:.4g} s, load {load:.4g} F: a measure call read no "
                                 "transient of its point")
            calls.append({**call, "transient": numbers[call["transient"]]})
        records.append({"slew": slew, "load": load, "values": point["values"], "analysis": point["analysis"],
                        "commands": [log[index] for index in places], "stuck": len(stuck),
                        "saved": [result["reads"].get(index, []) for index in transients], "calls": calls})
    return records


# Standalone decks

def standalone(deck, commands, saved):
    """The bench deck with the point's commands in a .control block, the K-th transient written to wave_K.raw
    with the vectors that were read from it."""
    ends = [number for number, line in enumerate(deck) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError("the bench deck has no .end line")
    control, number = [], 0
    for command in commands:
        control.append(command)
        if first_word(command) == "tran":
            if number >= len(saved):
                raise BenchError(f"the point ran more transients than the {len(saved)} with vectors to save")
            names = ["time"] + [name for name in saved[number] if name != "time"]
            number += 1
            control.append(f"write wave_{number}.raw {' '.join(names)}")
    if number == 0:
        raise BenchError("the point ran no transient")
    if number != len(saved):
        raise BenchError(f"the point ran {number} transients, not the {len(saved)} with vectors to save")
    control.append("rusage all")
    return deck[:ends[-1]] + [".control", *control, ".endc"] + deck[ends[-1]:]


class RawSim:
    """The vectors of an ngspice binary raw file, read as the worker reads them from libngspice."""

    def __init__(self, path):
        data = Path(path).read_bytes()
        head, marker, body = data.partition(b"Binary:\n")
        if not marker:
            raise BenchError(f"{path}: not a binary raw file")
        lines = head.decode("ascii", errors="replace").splitlines()
        fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in lines if ":" in line}
        if fields.get("Flags") != "real":
            raise BenchError(f"{path}: flags {fields.get('Flags')!r}, not real")
        count, length = int(fields["No. Variables"]), int(fields["No. Points"])
        start = next(number for number, line in enumerate(lines) if line.startswith("Variables:")) + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = np.frombuffer(body, dtype=np.float64)
        if values.size != count * length:
            raise BenchError(f"{path}: {values.size} values, not {count} x {length}")
        table = values.reshape(length, count)
        self.vectors = {re.sub(r"^i\((.+)\)$", r"\1#branch", name.lower()): table[:, index].copy()
                        for index, name in enumerate(names)}

    def vector(self, name):
        if name not in self.vectors:
            raise BenchError(f"vector {name!r} is not in the raw file ({', '.join(self.vectors)})")
        return self.vectors[name]


def log_errors(stdout, stderr):
    """Error lines of a batch run, judged as the worker judges libngspice's output, stop conditions included."""
    lines = [f"stdout {line}" for line in stdout.splitlines()] + [f"stderr {line}" for line in stderr.splitlines()]
    return [line.split(" ", 1)[1].strip() for line in stopped_errors(lines)]


def replay(folder, calls):
    """Every measure call of a point again, each on the raw file of its transient. Returns the values merged in
    call order, as run_point keeps the last, and the delays that differ from the pool's call."""
    merged, differences = {}, []
    for number, call in enumerate(calls, 1):
        raw = RawSim(folder / f"wave_{call['transient']}.raw")
        args, kwargs = Replay(call["arguments"], raw).load()
        try:
            found = arc.measure(*args, **kwargs)
        except Exception as error:
            if call.get("raised") != type(error).__name__:
                raise BenchError(f"{folder}: measure call {number} raised {type(error).__name__}: {error}, "
                                 f"where the pool's {'raised ' + call['raised'] if 'raised' in call else 'did not'}")
            continue
        if "raised" in call:
            raise BenchError(f"{folder}: measure call {number} returned, where the pool's raised {call['raised']}")
        for name, ours in call["result"].items():
            if name.startswith("delay_") and delay_share(ours, found.get(name)) > TOLERANCE:
                differences.append(f"measure call {number} {name}: pool {ours * 1e12:.5g} ps, "
                                   f"ngspice -b {found.get(name, math.nan) * 1e12:.5g} ps")
        merged.update(found)
    return merged, differences


def delay_share(ours, theirs):
    if theirs is None or not ours:
        return math.inf
    return abs(theirs / ours - 1)


def batch_point(folder, deck, record, init, environment):
    """One `ngspice -b` run in its own folder: (child CPU s, analysis s, measured values, differences)."""
    # A failed transient ends a batch run's control block, so such a point cannot be replayed.
    if record["stuck"]:
        raise BenchError(f"slew {record['slew']:.4g} s, load {record['load']:.4g} F: the pool reran "
                         "a transient after 'timestep too small', which a standalone deck cannot repeat")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text("\n".join(standalone(deck, record["commands"], record["saved"])) + "\n")
    with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.txt", "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    out, err = (folder / "stdout.txt").read_text(), (folder / "stderr.txt").read_text()
    errors = log_errors(out, err)
    if process.returncode != 0 or errors:
        raise BenchError(f"{folder}: ngspice -b returned {process.returncode}, errors: {errors[:3] or 'none'}")
    found = ANALYSIS.findall(out)
    if len(found) != 1:
        raise BenchError(f"{folder}: {len(found)} 'Total analysis time' lines, not one")
    values, differences = replay(folder, record["calls"])
    return usage.ru_utime + usage.ru_stime, float(found[0]), values, differences


# Set-up

def spread(values, count):
    if not 1 <= count <= len(values):
        raise BenchError(f"cannot take {count} of {len(values)} index values")
    if count == 1:
        return [values[0]]
    return [values[round(number * (len(values) - 1) / (count - 1))] for number in range(count)]


def binary_version():
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    match = re.search(r"\*\* (ngspice-\S+)", text)
    if not match:
        raise BenchError("no version line from 'ngspice -v'")
    return match.group(1)


def spiceinit_text(kit):
    return kit.spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n"


def pool_route(folder, kit, jobs, workers, environment):
    """Our worker pool, as the characteriser runs it."""
    workers = min(workers, len(jobs))
    with Pool(folder, workers, kit.spiceinit, environment) as pool:
        started = pool.map(worker_start, [None] * workers)
        parent, wall = time.process_time(), time.perf_counter()
        results = pool.map(timed_job, jobs)
        parent, wall = time.process_time() - parent, time.perf_counter() - wall
    records = [record for job, result in zip(jobs, results) for record in point_records(job, result)]
    return {"records": records, "workers": workers, "version": started[0][1], "wall": wall,
            "jobs": sum(result["cpu"] for result in results) + parent, "start": sum(cpu for cpu, _ in started),
            "analysis": sum(record["analysis"] for record in records)}


def batch_route(folder, deck, records, init, environment):
    """One ngspice -b per point, one at a time, so that neither route shares a core with the other."""
    values, children, analysis, differences = [], 0.0, 0.0, []
    parent, wall = time.process_time(), time.perf_counter()
    for number, record in enumerate(records):
        child, spent, found, different = batch_point(folder / f"p{number:02d}", deck, record, init, environment)
        children += child
        analysis += spent
        values.append(found)
        differences += [f"slew {record['slew'] * 1e12:.4g} ps, load {record['load'] * 1e15:.4g} fF, {line}"
                        for line in different]
    parent, wall = time.process_time() - parent, time.perf_counter() - wall
    return {"values": values, "children": children, "parent": parent, "total": children + parent,
            "analysis": analysis, "wall": wall, "differences": differences}


def compare(records, values):
    """Rows of the point table, the worst delay difference and the mismatches."""
    rows, worst, mismatches = [], 0.0, []
    for record, found in zip(records, values, strict=True):
        row = [record["slew"] * 1e12, record["load"] * 1e15]
        for name in DELAYS:
            if name not in record["values"] or name not in found:
                raise BenchError(f"slew {row[0]:.4g} ps, load {row[1]:.4g} fF: no {name} from "
                                 f"{'the pool' if name not in record['values'] else 'the replayed measure calls'}")
            ours, theirs = record["values"][name], found[name]
            share = delay_share(ours, theirs)
            worst = max(worst, share)
            if share > TOLERANCE:
                mismatches.append(f"{name} at slew {row[0]:.4g} ps, load {row[1]:.4g} fF: "
                                  f"pool {ours * 1e12:.5g} ps, ngspice -b {theirs * 1e12:.5g} ps")
            row += [ours * 1e12, theirs * 1e12, share * 100]
        rows.append(row)
    return rows, worst, mismatches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--state", type=int, default=0, help="side state of the cell, by its place in the plan")
    parser.add_argument("--slews", type=int, default=4, help="slew index values taken, spread over the axis")
    parser.add_argument("--loads", type=int, default=5, help="load index values taken, spread over the axis")
    parser.add_argument("--rounds", type=int, default=3, help="rounds of both routes, the first route alternating")
    parser.add_argument("--workers", type=int, default=core_count(),
                        help="pool workers, at most one per job (default: the usable cores)")
    parser.add_argument("--build", type=Path, default=Build().bench / "speed")
    arguments = parser.parse_args()
    if arguments.rounds < 1:
        parser.error("--rounds must be at least 1")
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    kit = Kit()
    corner = corner_table.corner(CORNER)
    header = kit.header(corner)
    info = kit.cell(corner, CELL)
    states = plan(info)
    if not 0 <= arguments.state < len(states):
        raise BenchError(f"{CELL} has {len(states)} side states, so --state must be below that")
    state = states[arguments.state]
    if state.timing_type != "combinational":
        raise BenchError(f"state {state.key} is not combinational")

    units = Units.read(kit.liberty(corner))
    seconds, farads = units.time, units.capacitance
    slews = [value * seconds for value in spread(info.slews, arguments.slews)]
    loads = [value * farads for value in spread(info.loads, arguments.loads)]
    points = [(slew, load) for slew in slews for load in loads]
    deck = arc_deck(info.name, corner, kit, kit.subckt(info.name), kit.subckt_ports(info.name), state.pin,
                    state.output, state.levels, OPTIONS)
    jobs = [arc.ArcJob(f"{CELL} {state.key} at {CORNER}", deck, points[start:start + CHUNK], corner.vdd,
                       state.sense == "positive_unate", header.thresholds, header.slew_derate,
                       max(info.loads) * farads)
            for start in range(0, len(points), CHUNK)]

    build = arguments.build
    if build.exists():
        shutil.rmtree(build)
    environment = {"PDK_ROOT": str(kit.pdk_root)}
    batch_environment = {**os.environ, **environment, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    init = spiceinit_text(kit)

    # The standalone decks replay the first pool run's commands, so every later pool run must repeat them.
    first = pool_route(build / "pool", kit, jobs, arguments.workers, environment)
    commands = [record["commands"] for record in first["records"]]
    rounds, mismatches, worst = [], [], 0.0
    for number in range(arguments.rounds):
        folder = build / "points" / f"r{number}"
        if number % 2 == 0:
            pool = first if number == 0 else pool_route(build / "pool", kit, jobs, arguments.workers, environment)
            batch = batch_route(folder, deck, first["records"], init, batch_environment)
        else:
            batch = batch_route(folder, deck, first["records"], init, batch_environment)
            pool = pool_route(build / "pool", kit, jobs, arguments.workers, environment)
        if [record["commands"] for record in pool["records"]] != commands:
            raise BenchError(f"round {number + 1}: the pool ran other commands than in the first round")
        rows, round_worst, round_mismatches = compare(pool["records"], batch["values"])
        worst = max(worst, round_worst)
        mismatches += [f"round {number + 1}: {line}" for line in round_mismatches + batch["differences"]]
        rounds.append((pool, batch, rows))

    # Report
    records = first["records"]
    usable = len(os.sched_getaffinity(0))
    transients = sum(len(record["saved"]) for record in records)
    calls = sum(len(record["calls"]) for record in records)
    load = ", ".join(f"{value:.1f}" for value in os.getloadavg())
    print(f"machine: {os.cpu_count()} cores, {usable} usable, {platform.machine()}, {platform.system()} "
          f"{platform.release()}, load {load}")
    print(f"ngspice: {first['version']} in the pool (libngspice), {binary_version()} as ngspice -b")
    print(f"arc: {CELL} at {CORNER}, {state.key}, {len(points)} points ({len(slews)} slews x {len(loads)} loads), "
          f"{len(jobs)} job(s) on {first['workers']} worker(s), {transients} transients and {calls} measure calls on "
          "each route")
    print()
    print("delays of the first round, ps")
    print(f"{'slew ps':>8s} {'load fF':>8s} {'rise pool':>10s} {'rise -b':>10s} {'diff %':>7s} "
          f"{'fall pool':>10s} {'fall -b':>10s} {'diff %':>7s}")
    for row in rounds[0][2]:
        print(f"{row[0]:8.4g} {row[1]:8.4g} {row[2]:10.3f} {row[3]:10.3f} {row[4]:7.4f} "
              f"{row[5]:10.3f} {row[6]:10.3f} {row[7]:7.4f}")
    print()
    print("core seconds (CPU of the workers or children and of this process) and the share outside ngspice's "
          "analysis")
    print(f"{'round':>5s} {'first':>10s} {'pool s':>7s} {'outside':>8s} {'start s':>8s} {'-b s':>7s} {'outside':>8s} "
          f"{'ratio':>6s} {'with start':>10s}")
    ratios, started_ratios = [], []
    for number, (pool, batch, _) in enumerate(rounds):
        ratio = batch["total"] / pool["jobs"]
        with_start = batch["total"] / (pool["jobs"] + pool["start"])
        ratios.append(ratio)
        started_ratios.append(with_start)
        print(f"{number + 1:5d} {'pool' if number % 2 == 0 else 'ngspice -b':>10s} {pool['jobs']:7.3f} "
              f"{1 - pool['analysis'] / pool['jobs']:8.1%} {pool['start']:8.3f} {batch['total']:7.3f} "
              f"{1 - batch['analysis'] / batch['total']:8.1%} {ratio:6.2f} {with_start:10.2f}")
    print()
    pool_rate = [len(points) / pool["jobs"] for pool, _, _ in rounds]
    batch_rate = [len(points) / batch["total"] for _, batch, _ in rounds]
    print(f"points per core s: pool {statistics.median(pool_rate):.2f}, ngspice -b {statistics.median(batch_rate):.2f} "
          f"(medians over {len(rounds)} rounds)")
    print(f"ratio, pool over ngspice -b: {statistics.median(ratios):.2f} (median; {min(ratios):.2f} to "
          f"{max(ratios):.2f}), {statistics.median(started_ratios):.2f} with the workers' start")
    print(f"worst delay difference: {worst:.4%} (at most {TOLERANCE:.1%})")
    if mismatches:
        print(f"error: {len(mismatches)} delays differ by more than {TOLERANCE:.1%}:", file=sys.stderr)
        for line in mismatches:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
