# ======================================================================
# conftest.py               listed misses from signoff/pending
# ======================================================================

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def pending_rows(path=PENDING):
    """Key and reason of every row of the pending list."""
    if not path.is_file():
        raise pytest.UsageError(f"{path} is missing")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows[key] = reason.strip()
    return rows


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "miss(key): a case that fails while KEY stands in signoff/pending")


# A case marked miss(KEY) whose key is on the list is an expected failure,
# and strict, so that a case that starts to pass fails until its row goes.
def pytest_collection_modifyitems(config, items):
    rows = pending_rows()
    for item in items:
        for mark in item.iter_markers("miss"):
            if len(mark.args) != 1:
                raise pytest.UsageError(f"{item.nodeid}: miss takes one pending key")
            key = mark.args[0]
            if key in rows:
                item.add_marker(pytest.mark.xfail(reason=f"{key}: {rows[key]}", strict=True))
