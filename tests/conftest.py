"""Listed misses: tests that fail today and stand on signoff/pending until they pass.

A row `test:<node id>  reason` in signoff/pending turns that test's failed assertion
into a miss, counted and printed on its own, which does not fail the run. Any other
error of a listed test fails, and so does a listed test that passes, so that its
row is removed.
"""

import os
from pathlib import Path

import pytest

PENDING = Path(os.environ.get("ERTA_PENDING", Path(__file__).resolve().parent.parent / "signoff" / "pending"))


def listed_misses(path=PENDING):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("test:"):
            if len(words) < 2 or len(words[1].split()) < 3:
                raise ValueError(f"{path}: {words[0]} needs its reason, in three words or more")
            found[words[0].removeprefix("test:")] = words[1].strip()
    return found


MISSES = listed_misses()


pytest_plugins = ["pytester"]


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if item.nodeid not in MISSES or report.when != "call":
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
