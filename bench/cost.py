#!/usr/bin/env python3
"""The cost of a corner: points, transients, ngspice time points and core-seconds per cell, for this code
against the code of an earlier commit, each characterising the same cells from an empty cache in the same run."""

import argparse
import importlib.util
import json
import os
import platform
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHIM = Path(__file__).resolve().parent / "cost_shim"
BASE = "4e023eb"
CORNER = "slow_1p08V_125C"
CELLS = ("sg13g2_mux4_1", "sg13g2_a221oi_1", "sg13g2_xnor2_1", "sg13g2_o21ai_1", "sg13g2_buf_8", "sg13g2_ebufn_2",
         "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")
# Figures compared, in the order of the table, and whether they must be above zero
FIGURES = (("points", "points", True), ("transients", "transients", True), ("tran commands", "tran_commands", True),
           ("operating points", "op", False), ("time points", "time_points", True),
           ("core-seconds", "core_seconds", True), ("wall seconds", "wall_seconds", True))
# Rounding allowed between a process's own CPU clock and the rusage of the run, per process
CPU_SLACK = 0.02
LOG_LINES = 15


class CostError(RuntimeError):
    pass


def load_shim():
    spec = importlib.util.spec_from_file_location("erta_cost_shim", SHIM / "sitecustomize.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


shim = load_shim()


# Trees

def git(folder, *arguments):
    run = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        raise CostError(f"git {' '.join(arguments)} in {folder}: {run.stderr.strip() or run.returncode}")
    return run.stdout.strip()


def base_tree(folder, commit):
    """A worktree of commit at folder, reused when it is already one at that commit with no changed file."""
    full = git(ROOT, "rev-parse", "--verify", f"{commit}^{{commit}}")
    if folder.exists():
        reusable = False
        if (folder / ".git").is_file():
            try:
                reusable = (Path(git(folder, "rev-parse", "--show-toplevel")).resolve() == folder.resolve()
                            and git(folder, "rev-parse", "HEAD") == full
                            and git(folder, "status", "--porcelain", "--untracked-files=no") == "")
            except CostError:
                reusable = False
        if reusable:
            return full
        subprocess.run(["git", "-C", str(ROOT), "worktree", "remove", "--force", str(folder)],
                       capture_output=True, stdin=subprocess.DEVNULL)
        shutil.rmtree(folder, ignore_errors=True)
    # make clean removes the folder but leaves git's record of the worktree
    git(ROOT, "worktree", "prune")
    folder.parent.mkdir(parents=True, exist_ok=True)
    git(ROOT, "worktree", "add", "--detach", str(folder), full)
    return full


def this_code():
    text = git(ROOT, "rev-parse", "--short", "HEAD")
    if git(ROOT, "status", "--porcelain", "--untracked-files=no"):
        text += " with changes"
    return text


# One run

def read_summary(path, cell):
    """points, transients and the summary's own time points, if it has them, from a cell's summary."""
    try:
        summary = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CostError(f"{path}: no summary") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CostError(f"{path}: unreadable summary: {error}") from None
    if not isinstance(summary, dict):
        raise CostError(f"{path}: the summary is not a table")
    if summary.get("cell") != cell:
        raise CostError(f"{path}: summary of {summary.get('cell')!r}, not {cell}")
    if summary.get("error"):
        raise CostError(f"{path}: {cell} was left out: {summary['error']}")
    found = {}
    for name, key in (("points", "points_simulated"), ("cached", "points_cached"), ("transients", "transients"),
                      ("summary_time_points", "time_points")):
        value = summary.get(key)
        if value is None and key in ("transients", "time_points"):
            continue
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise CostError(f"{path}: {key} is {value!r}, not a count")
        found[name] = value
    if found["cached"]:
        raise CostError(f"{path}: {found['cached']} points came from the cache, which must start empty")
    return found


def read_counts(folder, tree, workers):
    """The shim's counts of one run, checked to come from tree and from every worker."""
    try:
        counts = shim.read(str(folder))
    except shim.CountError as error:
        raise CostError(str(error)) from None
    package = str((tree / "erta").resolve())
    strange = sorted(path for path in counts["packages"] if str(Path(path).resolve()) != package)
    if strange:
        raise CostError(f"{folder}: the run imported erta from {', '.join(strange)}, not from {package}")
    if counts["processes"] < workers + 1:
        raise CostError(f"{folder}: {counts['processes']} processes counted, fewer than the characteriser "
                        f"and its {workers} workers")
    return counts


def check_waited(core_seconds, counts, what):
    """The run's own CPU must hold what its processes had used at their last analysis, or a worker's time is
    missing from it."""
    if core_seconds + CPU_SLACK * counts["processes"] < counts["cpu"]:
        raise CostError(f"{what}: the run's CPU is {core_seconds:.2f} s, less than the {counts['cpu']:.2f} s its "
                        "processes had used at their last analysis, so a worker was not waited for")


def characterise(tree, cell, corner, workers, folder):
    """One characterisation from an empty cache as a subprocess running tree's code: its figures."""
    if folder.exists():
        shutil.rmtree(folder)
    build, counts = folder / "build", folder / "counts"
    counts.mkdir(parents=True)
    environment = {**os.environ, "PYTHONPATH": f"{SHIM}{os.pathsep}{tree}", shim.VARIABLE: str(counts),
                   "OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    command = [sys.executable, "-m", "erta.cli", "characterise", "--corner", corner, "--cells", cell,
               "--build", str(build), "--workers", str(workers)]
    log = folder / "run.log"
    with open(log, "w") as output:
        start = time.perf_counter()
        # A session of its own, so that an interrupted bench can end the workers with the run
        process = subprocess.Popen(command, cwd=tree, env=environment, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            # wait4 gives the CPU of the subprocess and of every child it waited for, the pool's workers among them
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.perf_counter() - start
    if process.returncode != 0:
        tail = "\n".join(f"    {line}" for line in log.read_text(errors="replace").splitlines()[-LOG_LINES:])
        raise CostError(f"{cell} with the code in {tree}: erta characterise returned {process.returncode}; "
                        f"the end of {log}:\n{tail}")

    found = read_summary(build / "cells" / corner / f"{cell}.json", cell)
    counts = read_counts(counts, tree, workers)
    core_seconds = usage.ru_utime + usage.ru_stime
    check_waited(core_seconds, counts, f"{cell} with the code in {tree}")
    found.setdefault("transients", counts["tran"] + counts["tran-failed"])
    found.update({kind: counts[kind] for kind in shim.KINDS}, tran_commands=counts["tran"] + counts["tran-failed"],
                 time_points=counts["time_points"],
                 failed_time_points=counts["failed_time_points"], processes=counts["processes"],
                 core_seconds=core_seconds, wall_seconds=wall)
    return found


# Earlier results of the base code

def save_figures(folder, found, commit, corner, workers):
    record = {"commit": commit, "corner": corner, "workers": workers, "figures": found}
    (folder / "figures.json").write_text(json.dumps(record, indent=1))


def saved_figures(folder, commit, corner, workers):
    """The figures of an earlier run of the base code in folder, or None when there is none of this commit,
    corner and worker count."""
    try:
        saved = json.loads((folder / "figures.json").read_text())
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CostError(f"{folder}: unreadable saved figures: {error}") from None
    if not isinstance(saved, dict) or not isinstance(saved.get("figures"), dict):
        raise CostError(f"{folder}: the saved figures are not a table")
    if (saved.get("commit"), saved.get("corner"), saved.get("workers")) != (commit, corner, workers):
        return None
    missing = [key for _, key, _ in FIGURES if key not in saved["figures"]]
    if missing:
        raise CostError(f"{folder}: the saved figures lack {', '.join(missing)}")
    return saved["figures"]


# Report

def ratio_rows(base, this):
    """(figure, base, this, this over base) for each figure; a figure that must count something and is zero
    is an error."""
    rows = []
    for label, key, counted in FIGURES:
        for name, figures in (("base", base), ("this", this)):
            if key not in figures:
                raise CostError(f"{label}: no figure for the {name} code")
            if counted and not figures[key] > 0:
                raise CostError(f"{label}: {figures[key]} for the {name} code, where the run must count some")
        ratio = this[key] / base[key] if base[key] else None
        rows.append((label, base[key], this[key], ratio))
    return rows


def total(figures):
    keys = {key for _, key, _ in FIGURES}
    return {key: sum(one[key] for one in figures) for key in keys}


def number(value):
    return f"{value:.1f}" if isinstance(value, float) else f"{value:,}"


def table(title, base_name, this_name, rows):
    lines = [title, f"{'':18s} {base_name:>14s} {this_name:>14s} {'ratio':>7s}"]
    for label, base, this, ratio in rows:
        lines.append(f"{label:18s} {number(base):>14s} {number(this):>14s} "
                     f"{'(none)' if ratio is None else f'{ratio:.3f}':>7s}")
    return lines


def notes(cell, figures, names):
    """Lines on what the table does not show: failed transients and each summary's own time points."""
    lines = []
    for name, found in zip(names, figures):
        if found["tran-failed"] or found["op-failed"]:
            lines.append(f"  {name}: {found['tran-failed']} failed transients ({found['failed_time_points']:,} time "
                         f"points of their partial plots, counted above) and {found['op-failed']} failed operating "
                         "points")
        if "summary_time_points" in found:
            ran = found["time_points"] - found["failed_time_points"]
            lines.append(f"  {name}: the summary counts {found['summary_time_points']:,} time points, ngspice ran "
                         f"{ran:,} in transients that finished")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", default=list(CELLS), metavar="CELL")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--base", default=BASE, help=f"the commit compared against (default: {BASE})")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice workers of each run (default: the usable cores)")
    parser.add_argument("--build", type=Path, default=Path("build/bench/cost"))
    parser.add_argument("--report", type=Path, default=Path("build/bench/cost.txt"))
    parser.add_argument("--reuse-base", action="store_true",
                        help="take the base code's figures of an earlier run of the same commit and corner, "
                             "where they were saved")
    parser.add_argument("--only-base", action="store_true", help="run the base code alone and save its figures")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    build = arguments.build.resolve()
    arguments.report.unlink(missing_ok=True)
    if shutil.which("git") is None:
        raise CostError("git is not on PATH")
    base = build / f"tree-{arguments.base}"
    commit = base_tree(base, arguments.base)
    ours = this_code()
    base_name, this_name = arguments.base, "this code"

    # Each cell: the earlier code first, then ours
    results, reused = {}, []
    for cell in arguments.cells:
        for name, tree in ((base_name, base), (this_name, ROOT)):
            folder = build / ("base" if tree == base else "this") / cell
            if tree == base and arguments.reuse_base:
                saved = saved_figures(folder, commit, arguments.corner, arguments.workers)
                if saved is not None:
                    results[(cell, name)] = saved
                    reused.append(cell)
                    continue
            if tree == ROOT and arguments.only_base:
                continue
            print(f"{cell}: characterising with {name} on {arguments.workers} workers", file=sys.stderr, flush=True)
            results[(cell, name)] = characterise(tree, cell, arguments.corner, arguments.workers, folder)
            if tree == base:
                save_figures(folder, results[(cell, name)], commit, arguments.corner, arguments.workers)
    if arguments.only_base:
        print(f"{base_name}: figures saved under {build / 'base'}", file=sys.stderr)
        return 0

    load = ", ".join(f"{value:.1f}" for value in os.getloadavg())
    lines = [f"machine: {os.cpu_count()} cores, {len(os.sched_getaffinity(0))} usable, {platform.machine()}, "
             f"load {load} at the end",
             f"{base_name}: commit {commit[:12]}, worktree {base}",
             f"this code: {ours} in {ROOT}",
             f"corner {arguments.corner}, {arguments.workers} workers, an empty cache for each run, "
             f"{base_name} first; ratios are this code over {base_name}",
             f"{base_name} figures of an earlier run of this bench, from an empty cache: "
             f"{', '.join(reused) if reused else 'none'}",
             "points and transients are each cell's summary; tran commands (failed ones too), operating points and "
             "time points are counted at ngspice in every process of the run; core-seconds are the run's user and "
             "system CPU, its workers included",
             ""]
    for cell in arguments.cells:
        figures = (results[(cell, base_name)], results[(cell, this_name)])
        lines += table(cell, base_name, this_name, ratio_rows(*figures))
        lines += notes(cell, figures, (base_name, this_name))
        lines.append("")
    if len(arguments.cells) > 1:
        totals = [total([results[(cell, name)] for cell in arguments.cells]) for name in (base_name, this_name)]
        lines += table(f"total of {len(arguments.cells)} cells", base_name, this_name, ratio_rows(*totals))
    text = "\n".join(lines).rstrip("\n") + "\n"
    print(text, end="")
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CostError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
