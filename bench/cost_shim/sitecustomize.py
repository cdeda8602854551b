"""Counts the ngspice analyses of every process of a characterisation run, for bench/cost.py."""

import importlib.abc
import importlib.machinery
import importlib.util
import os
import sys
import time

# Folder for the counts, one file per process
VARIABLE = "ERTA_COST_COUNTS"
KINDS = ("tran", "tran-failed", "op", "op-failed")
MODULE = "erta.spice.ngspice"


class CountError(RuntimeError):
    pass


def run_hidden():
    """Run the sitecustomize that this one hides on sys.path, so that its settings still apply."""
    here = os.path.dirname(os.path.abspath(__file__))
    rest = [entry for entry in sys.path if os.path.abspath(entry or os.curdir) != here]
    spec = importlib.machinery.PathFinder.find_spec("sitecustomize", rest)
    if spec is None:
        return
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except ImportError as error:
        # As site.py does, where there is no further file
        if error.name != "sitecustomize":
            raise


class Counts:
    """Appends one line per analysis to this process's own file, flushed at once, because workers may end
    without running exit handlers."""

    def __init__(self, folder, package):
        self.folder = folder
        self.package = package
        self.pid = None
        self.file = None

    def begin(self):
        # A forked child writes a file of its own
        if self.pid != os.getpid():
            self.pid = os.getpid()
            path = os.path.join(self.folder, f"{self.pid}-{os.urandom(4).hex()}.txt")
            self.file = open(path, "a", buffering=1)
            self.file.write(f"erta {self.package}\n")
            self.file.flush()

    def analysis(self, kind, points):
        self.begin()
        self.file.write(f"{kind} {points} {time.process_time():.6f}\n")
        self.file.flush()


def install(ngspice_class, folder, package):
    """Wrap ngspice_class.command so that every tran and op is counted, with the length of the transient's
    time vector."""
    counts = Counts(folder, package)
    original = ngspice_class.command

    def command(self, text):
        words = text.split(maxsplit=1)
        kind = words[0].lower() if words else ""
        if kind not in ("tran", "op"):
            return original(self, text)
        try:
            result = original(self, text)
        except BaseException:
            points = 0
            if kind == "tran":
                # A failed transient may leave a partial plot, or none
                try:
                    points = len(self.vector("time"))
                except Exception:
                    points = 0
            counts.analysis(f"{kind}-failed", points)
            raise
        counts.analysis(kind, len(self.vector("time")) if kind == "tran" else 0)
        return result

    ngspice_class.command = command
    counts.begin()
    return counts


def read(folder):
    """{"processes", "packages", kind: count, "time_points", "failed_time_points", "cpu"} summed over the
    per-process files. time_points counts every transient, failed ones too, and cpu is the sum of each
    process's CPU seconds at its last analysis."""
    if not os.path.isdir(folder):
        raise CountError(f"{folder}: no count folder")
    names = sorted(name for name in os.listdir(folder) if name.endswith(".txt"))
    if not names:
        raise CountError(f"{folder}: no process wrote a count file")
    found = {"processes": len(names), "packages": set(), "time_points": 0, "failed_time_points": 0, "cpu": 0.0,
             **{kind: 0 for kind in KINDS}}
    for name in names:
        path = os.path.join(folder, name)
        try:
            with open(path) as file:
                lines = file.read().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise CountError(f"{path}: unreadable: {error}") from None
        if not lines or not lines[0].startswith("erta "):
            raise CountError(f"{path}: does not begin with the erta package")
        found["packages"].add(lines[0][len("erta "):])
        last = 0.0
        for number, line in enumerate(lines[1:], 2):
            words = line.split()
            try:
                kind, points, cpu = words[0], int(words[1]), float(words[2])
            except (IndexError, ValueError):
                kind = None
            if kind not in KINDS or len(words) != 3 or points < 0 or cpu < 0:
                raise CountError(f"{path}:{number}: unparsed line {line!r}")
            found[kind] += 1
            found["time_points"] += points
            if kind == "tran-failed":
                found["failed_time_points"] += points
            last = max(last, cpu)
        found["cpu"] += last
    return found


class Loader(importlib.abc.Loader):
    """Loads erta.spice.ngspice as usual, then wraps its NgSpice."""

    def __init__(self, loader, folder):
        self.loader = loader
        self.folder = folder

    def create_module(self, spec):
        return self.loader.create_module(spec)

    def exec_module(self, module):
        self.loader.exec_module(module)
        package = os.path.dirname(os.path.dirname(os.path.abspath(module.__file__)))
        install(module.NgSpice, self.folder, package)


class Finder(importlib.abc.MetaPathFinder):
    """Finds erta.spice.ngspice through the other finders, so that the erta of this process is the one counted.
    erta is not imported here, so a process that never loads it (multiprocessing's resource tracker) pays
    nothing."""

    def __init__(self, folder):
        self.folder = folder

    def find_spec(self, name, path, target=None):
        if name != MODULE:
            return None
        for finder in sys.meta_path:
            if finder is self or not hasattr(finder, "find_spec"):
                continue
            spec = finder.find_spec(name, path, target)
            if spec is not None:
                spec.loader = Loader(spec.loader, self.folder)
                return spec
        return None


if __name__ == "sitecustomize":
    run_hidden()
    if os.environ.get(VARIABLE):
        sys.meta_path.insert(0, Finder(os.environ[VARIABLE]))
