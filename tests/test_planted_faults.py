"""Planted faults that the tests must catch"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUITE = ROOT / "tests" / "faults" / "suite"
SOURCES = ("amethyst_sizer", "generator", "benches", "tests", "design", "signoff", "pyproject.toml")
KIT_FIGURES = ("tables", "passives", "junctions")
PATCHES = sorted(SUITE.glob("*.patch"))


def header(patch):
    """Deliberate-bug line, the tests that must fail and the optional build command of a patch"""
    lines = patch.read_text().split("\n--- ", 1)[0].splitlines()
    if not lines or not lines[0].startswith("Deliberate test bug: "):
        raise ValueError(f"{patch.name} does not begin with 'Deliberate test bug: '")
    caught = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Caught by:")]
    builds = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Build:")]
    if not caught:
        raise ValueError(f"{patch.name} names no test in a 'Caught by:' line")
    return caught, builds


def copy_project(folder):
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        else:
            shutil.copy2(source, folder / name)

    # link the venv that the benches' post scripts run in, and the kit figures, which no patch touches, and copy
    # the sizing, which a build may write again
    (folder / ".venv").symlink_to(ROOT / ".venv")
    (folder / "build").mkdir()
    for name in KIT_FIGURES:
        (folder / "build" / name).symlink_to(ROOT / "build" / name)
    shutil.copytree(ROOT / "build" / "sizing", folder / "build" / "sizing")


def run(command, folder, timeout):
    environment = {**os.environ, "PYTHONPATH": str(folder), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)


def test_every_patch_has_a_header():
    assert PATCHES, f"no planted faults in {SUITE}"
    for patch in PATCHES:
        header(patch)


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_planted_fault_is_caught(patch, tmp_path):
    caught, builds = header(patch)
    folder = tmp_path / "copy"
    folder.mkdir()
    copy_project(folder)
    applied = subprocess.run(["patch", "-p1", "--forward", "--quiet", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply: {applied.stdout}{applied.stderr}"

    # the copy's own package must be the one imported
    where = run([sys.executable, "-c", "import amethyst_sizer; print(amethyst_sizer.__file__)"], folder, 60)
    assert Path(where.stdout.strip()).parent == folder / "amethyst_sizer", where.stdout + where.stderr

    for command in builds:
        print(f"{patch.stem}: {command}")
        words = command.split()
        if words[0] == "python":
            words[0] = sys.executable
        built = run(words, folder, 600)
        assert built.returncode == 0, f"{patch.name}: '{command}' failed, which is no catch:\n{built.stderr[-2000:]}"

    print(f"{patch.stem}: running {' '.join(caught)}")
    result = run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *caught], folder, 900)
    failed = re.findall(r"^FAILED (\S+)", result.stdout, re.M)
    assert result.returncode == 1, f"{patch.name}: pytest exited {result.returncode}, not 1:\n{result.stdout[-3000:]}"
    for node in caught:
        assert any(name == node or name.startswith(node + "[") for name in failed), \
            f"{patch.name}: {node} passed with the fault in place:\n{result.stdout[-3000:]}"
