# ======================================================================
# test_listed_miss.py       the miss marker of conftest.py
# ======================================================================

import shutil
from pathlib import Path

import pytest

import conftest

pytest_plugins = ["pytester"]

HERE = Path(__file__).resolve().parent
CASES = '''
import pytest

@pytest.mark.miss("benches:listed")
def test_listed_and_failing():
    assert False

@pytest.mark.miss("benches:listed")
def test_listed_and_passing():
    assert True

@pytest.mark.miss("benches:unlisted")
def test_unlisted_and_failing():
    assert False
'''


# ------------------------------------------------------------ pending rows
def test_rows_skip_comments_and_blank_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# title\n\nbenches:one   first reason\n  # indented\ncells:two\n")
    assert conftest.pending_rows(path) == {"benches:one": "first reason", "cells:two": ""}


def test_missing_pending_list_is_refused(tmp_path):
    with pytest.raises(pytest.UsageError, match="is missing"):
        conftest.pending_rows(tmp_path / "nokit")


# ------------------------------------------------------------ marker
def run_cases(pytester, pending):
    (pytester.path / "signoff").mkdir()
    (pytester.path / "signoff" / "pending").write_text(pending)
    tests = pytester.path / "tests"
    tests.mkdir()
    shutil.copy(HERE / "conftest.py", tests / "conftest.py")
    (tests / "test_cases.py").write_text(CASES)
    return pytester.runpytest("-p", "no:cacheprovider", str(tests))


def test_listed_case_is_strict_expected_failure(pytester):
    result = run_cases(pytester, "benches:listed   a reason\n")
    result.assert_outcomes(xfailed=1, failed=2)
    result.stdout.fnmatch_lines(["*test_listed_and_passing*XPASS(strict)*",
                                 "*FAILED*test_unlisted_and_failing*"])


def test_without_its_row_a_case_is_plain(pytester):
    result = run_cases(pytester, "cells:other   a reason\n")
    result.assert_outcomes(passed=1, failed=2)
