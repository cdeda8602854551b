#!/usr/bin/env python3
"""Parse and write speed of our Liberty package against liberty-parser, on one kit file."""

import argparse
import os
import platform
import statistics
import sys
import time
from importlib.metadata import version
from pathlib import Path

from liberty.parser import parse_liberty

from erta.liberty import parse_file, parse_text, write_text

KIT_FILE = "sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_file():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_FILE


def timed(function, repeat):
    times = []
    for _ in range(repeat):
        start = time.perf_counter()
        function()
        times.append(time.perf_counter() - start)
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", type=Path, default=kit_file())
    parser.add_argument("--repeat", type=int, default=5)
    arguments = parser.parse_args()
    if arguments.repeat < 1:
        parser.error("--repeat must be at least 1")

    path = arguments.file
    text = path.read_text(encoding="utf-8")
    library = parse_file(path)

    # Every reader sees the same text already in memory, our parse_file adds the file read
    results = {
        "erta parse_file": timed(lambda: parse_file(path), arguments.repeat),
        "erta parse_text": timed(lambda: parse_text(text, str(path)), arguments.repeat),
        "erta write_text": timed(lambda: write_text(library), arguments.repeat),
        "liberty-parser parse_liberty": timed(lambda: parse_liberty(text), arguments.repeat),
    }

    lines = text.count("\n")
    print(f"file: {path} ({lines} lines, {len(text.encode())} bytes)")
    load = ", ".join(f"{x:.1f}" for x in os.getloadavg())
    print(f"machine: {os.cpu_count()} cores, {len(os.sched_getaffinity(0))} usable, {platform.machine()}, "
          f"load {load}")
    print(f"python: {platform.python_implementation()} {platform.python_version()}, "
          f"liberty-parser {version('liberty-parser')}")
    print(f"repetitions: {arguments.repeat}")
    print(f"{'step':30s} {'best s':>8s} {'median s':>9s} {'worst s':>8s}")
    for name, times in results.items():
        print(f"{name:30s} {min(times):8.3f} {statistics.median(times):9.3f} {max(times):8.3f}")

    ours, theirs = results["erta parse_text"], results["liberty-parser parse_liberty"]
    print(f"liberty-parser parse over erta parse_text: {min(theirs) / min(ours):.2f} (best), "
          f"{statistics.median(theirs) / statistics.median(ours):.2f} (median)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
