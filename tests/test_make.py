"""The make targets: one per cell and corner, merged into one library per corner."""

import json
import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from erta.characterise import run, simulation

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "make"
SLOW, TYPICAL = "slow_1p08V_125C", "typ_1p20V_25C"
TWO = ["sg13g2_nand2_1", "sg13g2_inv_1"]


def make(build, *arguments, sample="two.toml", stub=True, environment=None):
    venv = build.parent / "venv"
    venv.mkdir(exist_ok=True)
    (venv / "installed").touch()
    command = ["make", "--no-print-directory", "-C", str(ROOT), f"BUILD={build}", f"VENV={venv}",
               f"SAMPLE={CASES / sample}", *arguments]
    if stub:
        command.append(f"ERTA={sys.executable} {CASES / 'stub_erta.py'}")
    return subprocess.run(command, capture_output=True, text=True, env={**os.environ, **(environment or {})})


def calls(build):
    log = build / "calls.log"
    if not log.exists():
        return []
    found = [json.loads(line) for line in log.read_text().splitlines()]
    log.unlink()
    return found


def characterised(found):
    return sorted((call["corner"], tuple(call["cells"])) for call in found if call["command"] == "characterise")


def merged(found):
    return sorted((call["corner"], tuple(call["cells"])) for call in found if call["command"] == "merge")


def built(build):
    result = make(build, "libs")
    assert result.returncode == 0, result.stderr
    return calls(build)


def recipe_lines(result, word):
    return [shlex.split(line) for line in result.stdout.splitlines() if word in line.split()]


def option(words, name):
    start = words.index(name) + 1
    end = next((index for index in range(start, len(words)) if words[index].startswith("--")), len(words))
    return words[start:end]


# Dry runs

def test_one_cell_target_names_exactly_that_cell(tmp_path):
    build = tmp_path / "build"
    result = make(build, "-n", str(build / "cells" / TYPICAL / "sg13g2_inv_1.json"), stub=False)
    assert result.returncode == 0, result.stderr
    lines = recipe_lines(result, "characterise")
    assert len(lines) == 1
    assert option(lines[0], "--corner") == [TYPICAL]
    assert option(lines[0], "--cells") == ["sg13g2_inv_1"]
    assert "sg13g2_nand2_1" not in result.stdout and SLOW not in result.stdout
    assert not recipe_lines(result, "merge")


def test_library_recipe_characterises_every_cell_one_at_a_time(tmp_path):
    build = tmp_path / "build"
    result = make(build, "-n", str(build / "lib" / f"erta_{SLOW}.lib"), stub=False)
    assert result.returncode == 0, result.stderr
    lines = recipe_lines(result, "characterise")
    assert sorted(option(words, "--cells")[0] for words in lines) == sorted(TWO)
    assert all(len(option(words, "--cells")) == 1 and option(words, "--corner") == [SLOW] for words in lines)
    assert [option(words, "--cells") for words in recipe_lines(result, "merge")] == [TWO]


@pytest.mark.parametrize("flags, expected", [
    ([], None),
    (["-j1"], None),
    (["-j2"], ["1"]),
    (["-j2", "WORKERS=3"], ["3"]),
    (["WORKERS=2"], ["2"]),
])
def test_workers_per_cell(tmp_path, flags, expected):
    build = tmp_path / "build"
    result = make(build, "-n", *flags, str(build / "cells" / SLOW / "sg13g2_inv_1.json"), stub=False)
    assert result.returncode == 0, result.stderr
    [words] = recipe_lines(result, "characterise")
    assert (option(words, "--workers") if "--workers" in words else None) == expected


@pytest.mark.parametrize("sample, says", [
    ("missing.toml", "gives no cells"),
    ("garbled.toml", "gives no cells"),
    ("no_corners.toml", "gives no corners"),
])
def test_sample_that_cannot_be_read_fails(tmp_path, sample, says):
    result = make(tmp_path / "build", "-n", "libs", sample=sample, stub=False)
    assert result.returncode != 0
    assert says in result.stderr


# Builds with a stand-in for erta

def test_each_cell_file_is_a_prerequisite_of_its_library(tmp_path):
    build = tmp_path / "build"
    found = built(build)
    every = [(corner, (cell,)) for corner in (SLOW, TYPICAL) for cell in TWO]
    assert characterised(found) == sorted(every)
    assert merged(found) == [(SLOW, tuple(TWO)), (TYPICAL, tuple(TWO))]
    assert built(build) == []

    # A newer file of any one cell merges its corner again, and only that corner
    library = build / "lib" / f"erta_{SLOW}.lib"
    for cell in TWO:
        later = library.stat().st_mtime + 10
        os.utime(build / "cells" / SLOW / f"{cell}.json", (later, later))
        found = built(build)
        assert characterised(found) == []
        assert merged(found) == [(SLOW, tuple(TWO))]


def test_a_new_cell_is_characterised_alone_and_every_library_merged(tmp_path):
    build = tmp_path / "build"
    built(build)
    result = make(build, "libs", sample="three.toml")
    assert result.returncode == 0, result.stderr
    found = calls(build)
    assert characterised(found) == [(SLOW, ("sg13g2_nor2_1",)), (TYPICAL, ("sg13g2_nor2_1",))]
    three = (*TWO, "sg13g2_nor2_1")
    assert merged(found) == [(SLOW, three), (TYPICAL, three)]


def test_failed_cell_leaves_no_report_and_no_library(tmp_path):
    build = tmp_path / "build"
    result = make(build, str(build / "lib" / f"erta_{SLOW}.lib"), environment={"STUB_FAIL": "sg13g2_inv_1"})
    assert result.returncode != 0
    assert not (build / "cells" / SLOW / "sg13g2_inv_1.json").exists()
    assert not (build / "lib" / f"erta_{SLOW}.lib").exists()
    assert merged(calls(build)) == []


def test_parallel_make_builds_the_same(tmp_path):
    build = tmp_path / "build"
    result = make(build, "-j4", "libs")
    assert result.returncode == 0, result.stderr
    found = calls(build)
    assert characterised(found) == sorted((corner, (cell,)) for corner in (SLOW, TYPICAL) for cell in TWO)
    assert all(call["workers"] == 1 for call in found if call["command"] == "characterise")
    assert merged(found) == [(SLOW, tuple(TWO)), (TYPICAL, tuple(TWO))]
    for corner in (SLOW, TYPICAL):
        assert (build / "cells" / corner / "sg13g2_inv_1.json").exists()


# Every target is written again after a change of the code or config that writes it

AGES = tuple(tomllib.loads((ROOT / "config" / "ageing.toml").read_text())["ages"])
EVERY = sorted((corner, (cell,)) for corner in (SLOW, TYPICAL) for cell in TWO)
ALL_AGED = [(corner, tuple(TWO), AGES) for corner in sorted((SLOW, TYPICAL))]


def aged(found):
    return sorted((call["corner"], tuple(call["cells"]), tuple(call["ages"])) for call in found
                  if call["command"] == "age")


def built_and_aged(build, *arguments):
    result = make(build, *arguments, "libs", "age")
    assert result.returncode == 0, result.stderr
    return calls(build)


@pytest.fixture(scope="module")
def whole_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("sources") / "build"
    found = built_and_aged(build)
    assert (characterised(found), aged(found)) == (EVERY, ALL_AGED)
    for corner in (SLOW, TYPICAL):
        assert sorted(path.name for path in (build / "netlist" / f"{corner}_10y").iterdir()) == sorted(
            f"{cell}.sp" for cell in TWO)
    assert built_and_aged(build) == []
    return build


@pytest.mark.parametrize("source, fresh, ageing", [
    ("erta/characterise/job.py", True, True),
    ("erta/decks/arc.sp", True, True),
    ("erta/liberty/function.py", True, True),
    ("config/corners.toml", True, True),
    ("config/groups.toml", True, False),
    ("config/left_out.toml", True, False),
    ("erta/ageing/stress.py", False, True),
    ("erta/ageing/transform.py", False, True),
    ("config/ageing.toml", False, True),
    ("config/probabilities.toml", False, True),
    ("erta/reports/histograms.py", False, False),
    ("erta/checks/opensta.py", False, False),
])
def test_a_changed_source_rebuilds_what_it_writes(whole_build, source, fresh, ageing):
    # Each case leaves every target up to date again, so the cases share one build.
    assert (ROOT / source).is_file()
    found = built_and_aged(whole_build, "-W", source)
    assert characterised(found) == (EVERY if fresh else [])
    assert merged(found) == ([(SLOW, tuple(TWO)), (TYPICAL, tuple(TWO))] if fresh else [])
    assert aged(found) == (ALL_AGED if ageing else [])


def test_a_missing_aged_netlist_ages_its_corner_again(tmp_path):
    build = tmp_path / "build"
    built_and_aged(build)
    (build / "netlist" / f"{SLOW}_3y" / "sg13g2_inv_1.sp").unlink()
    found = built_and_aged(build)
    assert (characterised(found), aged(found)) == ([], [(SLOW, tuple(TWO), AGES)])


def test_a_changed_project_file_installs_again(tmp_path):
    result = make(tmp_path / "build", "-n", "-W", "pyproject.toml", "install", stub=False)
    assert result.returncode == 0, result.stderr
    assert any("pip install" in line for line in result.stdout.splitlines())
    result = make(tmp_path / "build", "-n", "install", stub=False)
    assert result.returncode == 0 and "pip" not in result.stdout


# Run folders of processes that run at once

class RecordingPool:
    """Runs nothing: every job fails, so every cell is left out. Records its folder."""
    folders = []
    inner = None

    def __init__(self, folder, *arguments):
        self.folder = folder
        RecordingPool.folders.append((folder, folder.is_dir()))

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, jobs, progress=None):
        if function is simulation.worker_version:
            if RecordingPool.inner:
                cell, RecordingPool.inner = RecordingPool.inner, None
                run.characterise(SLOW, [cell], self.build, workers=1, log=lambda *text: None, pool_class=RecordingPool)
            return ["ngspice-test"]
        return ["stub: nothing simulated"] * len(jobs)


def test_two_processes_at_once_run_in_folders_of_their_own(tmp_path):
    RecordingPool.folders, RecordingPool.inner, RecordingPool.build = [], "sg13g2_nand2_1", tmp_path
    runs, written = run.characterise(SLOW, ["sg13g2_inv_1"], tmp_path, workers=1, log=lambda *text: None,
                                     pool_class=RecordingPool)
    assert written == [] and runs[0].error == "stub: nothing simulated"
    (outer, outer_there), (inner, inner_there) = RecordingPool.folders
    assert outer != inner and outer_there and inner_there
    assert outer.parent == inner.parent == tmp_path / "run"
    assert not outer.exists() and not inner.exists()
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        assert (tmp_path / "cells" / SLOW / f"{cell}.miss").exists()
