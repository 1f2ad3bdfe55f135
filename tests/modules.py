"""Scripts imported as modules of their own"""

import importlib.util
import os
import subprocess
import sys
import tempfile
from pathlib import Path


def load(name, path):
    """Import a file under a name of its own, leaving sys.path and the shared module names as they were

    The layout scripts import layout/guard_ring.py as guard_ring, which would hide the check of the same name from
    test modules collected later, and a check imported earlier would hide it from the script.
    """
    saved_path, saved = list(sys.path), {key: sys.modules.get(key) for key in ("guard_ring", "kit")}
    for key in saved:
        sys.modules.pop(key, None)
    try:
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    finally:
        sys.path[:] = saved_path
        for key, module in saved.items():
            if module is None:
                sys.modules.pop(key, None)
            else:
                sys.modules[key] = module


def draw_layout(script, timeout=300, **settings):
    """Run a layout script under klayout -zz with the kit's PCells and the -rd settings given, in a TMPDIR of its own

    The kit's PCell library writes and deletes a file of fixed name in TMPDIR as it loads.
    """
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    print("running", " ".join(command))
    with tempfile.TemporaryDirectory() as folder:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, "KLAYOUT_PATH": str(kit), "TMPDIR": folder})


def copy_sizing(folder, sizing=Path(__file__).resolve().parent.parent / "build" / "sizing" / "aaf.json"):
    """A copy of the sizer's output in folder, so a test draws from a file that no later sizer run rewrites"""
    if not sizing.is_file():
        raise AssertionError(f"{sizing} is missing; run make sizing")
    path = Path(folder) / "aaf.json"
    path.write_text(sizing.read_text())
    print(f"copied {sizing} to {path}")
    return path


def assert_refused(result, output, message, sizing=None):
    """A drawing run that stopped with one line naming the trouble, and with no GDS written"""
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    if sizing is None:
        assert len(result.stderr.strip().splitlines()) == 1
    else:
        assert f"sizing file {sizing}" in result.stderr
    assert not output.exists()
