"""Stands in for `python -m erta.cli` in the make tests: writes the files make looks at and logs each call."""

import argparse
import json
import os
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("command", choices=["characterise", "merge", "age"])
parser.add_argument("--corner", required=True)
parser.add_argument("--cells", nargs="+", required=True)
parser.add_argument("--build", required=True)
parser.add_argument("--workers", type=int)
parser.add_argument("--ages", nargs="+")
arguments = parser.parse_args()

build = Path(arguments.build)
build.mkdir(parents=True, exist_ok=True)
with open(build / "calls.log", "a") as log:
    log.write(json.dumps(vars(arguments)) + "\n")

if arguments.command == "characterise":
    folder = build / "cells" / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    for cell in arguments.cells:
        (folder / f"{cell}.json").write_text(json.dumps({"cell": cell}) + "\n")
        (folder / f"{cell}.lib").write_text(f"cell ({cell}) {{ }}\n")
        (build / "netlist" / arguments.corner).mkdir(parents=True, exist_ok=True)
        if cell == os.environ.get("STUB_FAIL"):
            sys.exit(f"stub: {cell} fails after its report is written")
elif arguments.command == "age":
    for age in arguments.ages:
        folder = build / "netlist" / f"{arguments.corner}_{age}"
        folder.mkdir(parents=True, exist_ok=True)
        for cell in arguments.cells:
            (folder / f"{cell}.sp").write_text(f".subckt {cell}\n.ends\n")
else:
    out = build / "lib" / f"erta_{arguments.corner}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join((build / "cells" / arguments.corner / f"{cell}.lib").read_text() for cell in arguments.cells))
