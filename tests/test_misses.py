from pathlib import Path

import pytest

CONFTEST = (Path(__file__).parent / "conftest.py").read_text()


CASE = "def test_fails():\n    assert 1 == 2\n\ndef test_passes():\n    assert True\n"


def run(pytester, monkeypatch, rows, case=CASE):
    pending = pytester.path / "pending"
    pending.write_text(rows)
    monkeypatch.setenv("ERTA_PENDING", str(pending))
    pytester.makeconftest(CONFTEST.replace('pytest_plugins = ["pytester"]', ""))
    pytester.makepyfile(test_case=case)
    return pytester.runpytest_subprocess("-q")


def test_listed_failure_is_a_miss(pytester, monkeypatch):
    result = run(pytester, monkeypatch, "test:test_case.py::test_fails   fails on a stated figure\n")
    result.stdout.fnmatch_lines(["*test_case.py::test_fails: fails on a stated figure*", "*1 passed, 1 missed*"])
    assert result.ret == 0


def test_unlisted_failure_fails(pytester, monkeypatch):
    result = run(pytester, monkeypatch, "")
    result.stdout.fnmatch_lines(["*1 failed, 1 passed*"])
    assert result.ret == 1


def test_listed_test_that_passes_fails(pytester, monkeypatch):
    result = run(pytester, monkeypatch, "test:test_case.py::test_passes   once failed on a figure\n")
    result.stdout.fnmatch_lines(["*passes but stands on signoff/pending*"])
    assert result.ret == 1


def test_row_without_reason_fails(pytester, monkeypatch):
    result = run(pytester, monkeypatch, "test:test_case.py::test_fails\n")
    assert result.ret != 0
    assert "needs its reason" in result.stdout.str() + result.stderr.str()


def test_listed_test_that_cannot_run_fails(pytester, monkeypatch):
    case = CASE + "\ndef test_cannot_run():\n    raise RuntimeError('no library')\n"
    rows = "test:test_case.py::test_fails   fails on a stated figure\ntest:test_case.py::test_cannot_run   fails on a figure\n"
    result = run(pytester, monkeypatch, rows, case)
    result.stdout.fnmatch_lines(["*RuntimeError: no library*", "*1 failed, 1 passed, 1 missed*"])
    assert result.ret == 1


def test_row_for_a_timed_path_test_fails(pytester, monkeypatch):
    rows = "test:tests/test_paths.py::test_short_chain   misses the 10% bound on the fall input\n"
    result = run(pytester, monkeypatch, rows)
    assert result.ret != 0
    assert "times a whole path, an accuracy gate" in result.stdout.str() + result.stderr.str()


PATH_CASE = """from erta import paths

def test_times_a_path():
    paths.compare({"rise": 1.5, "fall": 1.2}, {"rise": 1.2, "fall": 1.2})
"""


def test_listed_test_that_times_a_path_fails(pytester, monkeypatch):
    rows = "test:test_case.py::test_times_a_path   misses the 10% bound on the rise input\n"
    result = run(pytester, monkeypatch, rows, PATH_CASE)
    result.stdout.fnmatch_lines(["*times a whole path, an accuracy gate that never stands on signoff/pending*",
                                 "*PathMiss: rise input*", "*1 failed*"])
    assert "missed" not in result.stdout.str()
    assert result.ret == 1


def test_unlisted_test_that_times_a_path_fails_as_ever(pytester, monkeypatch):
    result = run(pytester, monkeypatch, "", PATH_CASE)
    result.stdout.fnmatch_lines(["*PathMiss: rise input*", "*1 failed*"])
    assert result.ret == 1
