"""Listed misses of the tests"""

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
PREFIX = "miss:"


def listed_misses(path=PENDING):
    """Test node ids that signoff/pending lists as misses, with their reasons"""
    rows = {}
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].startswith(PREFIX):
            rows[words[0][len(PREFIX):]] = words[1] if len(words) > 1 else ""
    return rows


def pytest_collection_modifyitems(config, items):
    # a listed miss is expected to fail, and strictly, so a miss that starts to pass fails until its row goes
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=True))
