"""Listed misses: tests that fail today and stand on signoff/pending until they pass.

A row `test:<node id>  reason` in signoff/pending turns that test's failed assertion
into a miss, counted and printed on its own, which does not fail the run. Any other
error of a listed test fails, and so does a listed test that passes, so that its
row is removed. A timed path is an accuracy gate and is never listed: a row for a test
of tests/test_paths.py stops the run, and a listed test that times a path fails.
"""

import os
from pathlib import Path

import pytest

TIMED_PATHS = ("tests/test_paths.py",)
PENDING = Path(os.environ.get("ERTA_PENDING", Path(__file__).resolve().parent.parent / "signoff" / "pending"))


def listed_misses(path=PENDING):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("test:"):
            if len(words) < 2 or len(words[1].split()) < 3:
                raise ValueError(f"{path}: {words[0]} needs its reason, in three words or more")
            if words[0].removeprefix("test:").split("::")[0] in TIMED_PATHS:
                raise ValueError(f"{path}: {words[0]} times a whole path, an accuracy gate that fails when it "
                                 "misses and never stands on this list")
            found[words[0].removeprefix("test:")] = words[1].strip()
    return found


MISSES = listed_misses()


pytest_plugins = ["pytester"]


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    # A listed test outside tests/test_paths.py may still time a path, so we count its calls of the comparison
    # that every timed path goes through.
    if item.nodeid not in MISSES:
        yield
        return
    from erta import paths

    original, calls = paths.compare, []

    def counted(*arguments, **options):
        calls.append(arguments)
        return original(*arguments, **options)

    paths.compare = counted
    try:
        yield
    finally:
        paths.compare = original
        item.times_a_path = bool(calls)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if item.nodeid not in MISSES or report.when != "call":
        return
    if getattr(item, "times_a_path", False):
        report.outcome = "failed"
        report.longrepr = (f"{item.nodeid} times a whole path, an accuracy gate that never stands on "
                           f"signoff/pending; remove its row\n{report.longrepr}")
        return
    if report.failed:
        # Only a figure outside its bound is a miss: a test that could not run fails as ever.
        if call.excinfo is None or not call.excinfo.errisinstance(AssertionError):
            return
        report.outcome = "passed"
        report.listed_miss = MISSES[item.nodeid]
    elif report.passed:
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid} passes but stands on signoff/pending as a miss; remove its row"


def pytest_report_teststatus(report, config):
    if getattr(report, "listed_miss", None) is not None:
        return "missed", "m", "MISSED"


def pytest_terminal_summary(terminalreporter):
    missed = terminalreporter.stats.get("missed", [])
    if missed:
        terminalreporter.section("listed misses (signoff/pending)")
        for report in missed:
            terminalreporter.write_line(f"{report.nodeid}: {report.listed_miss}")
