"""Listed misses of the tests"""

import re
from pathlib import Path

import pytest

from conftest import PENDING, listed_misses

ROOT = Path(__file__).resolve().parent.parent


def test_every_listed_miss_names_a_test_that_exists():
    misses = listed_misses()
    print(f"{len(misses)} listed misses in {PENDING.name}")
    for node, reason in misses.items():
        match = re.fullmatch(r"(tests/[\w/]+\.py)::(\w+)(\[[^\]]+\])?", node)
        assert match, f"miss:{node} is not a test node id such as tests/test_x.py::test_y"
        path = ROOT / match.group(1)
        assert path.is_file(), f"miss:{node} names {path}, which does not exist"
        assert re.search(rf"^def {match.group(2)}\(", path.read_text(), re.M), f"miss:{node} names no test of {path}"
        assert reason, f"miss:{node} gives no figures"
        print(f"{node}: {reason}")


def test_rows_are_read_as_node_and_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("todo:x  not built\nmiss:tests/test_a.py::test_b[c]  figure 1 against 2\n\nmiss:tests/test_a.py::test_d\n")
    assert listed_misses(path) == {"tests/test_a.py::test_b[c]": "figure 1 against 2", "tests/test_a.py::test_d": ""}


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "nokit")
