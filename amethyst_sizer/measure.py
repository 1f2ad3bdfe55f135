"""Kit measurement runs and input checks"""

import json
import math
import numbers
import os
import resource
import shutil
import subprocess
import tomllib
from pathlib import Path

from amethyst_sizer.tables import KIT, TableError
from amethyst_sizer.tables import kit_folder as tables_kit_folder


def kit_folder(error):
    try:
        return tables_kit_folder()
    except TableError as problem:
        raise error(str(problem)) from None


def run_deck(folder, text, error):
    """Run one ngspice deck as run.sp in its own folder with the kit's .spiceinit, and return its log"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_folder(error) / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)

    # The machine's default PDK names another kit, and .spiceinit finds the OSDI models through $PDK.
    env = {**os.environ, "PDK": KIT}
    log = folder / "run.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise error(f"ngspice exited {result.returncode} in {folder}; see {log}")
    return log


def read_json(path, kind, format_tag, error, hint):
    """A JSON file of the project, checked for its format"""
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise error(f"{kind} {path} not found; {hint}") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{kind} {path} cannot be read: {problem}") from None
    except json.JSONDecodeError as problem:
        raise error(f"{kind} {path} is not valid JSON: {problem}") from None
    if not isinstance(data, dict) or data.get("format") != format_tag:
        found = data.get("format") if isinstance(data, dict) else type(data).__name__
        raise error(f"{kind} {path} has format {found!r}, not {format_tag}")
    return data


def read_report(folder, name, format_tag, module, error):
    """The measurement report name in folder, checked for its format and kit"""
    path = Path(folder) / name
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"no {path}; build it with python -m {module} {folder}") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"cannot read {path}: {problem}") from None
    except json.JSONDecodeError as problem:
        raise error(f"{path} is not valid JSON: {problem}") from None
    if not isinstance(data, dict) or data.get("format") != format_tag:
        found = data.get("format") if isinstance(data, dict) else type(data).__name__
        raise error(f"{path} has format {found!r}, not {format_tag}")
    if data.get("kit") != KIT:
        raise error(f"{path} was measured on kit {data.get('kit')!r}, not {KIT}")
    return path, data


# input checks

def read_toml(path, what, error):
    """A TOML file as a dict, or an error of the given class that names the file"""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{what} {path} not found") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"cannot read {what} {path}: {problem}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}") from None


def one_of(kind, value, allowed, error):
    if not isinstance(value, str) or value not in allowed:
        raise error(f"unknown {kind} {value!r}; the {kind}s are {', '.join(allowed)}")
    return value


def measured_temperature(temperature, allowed, error):
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or temperature not in allowed:
        raise error(f"temperature {temperature!r} is not one of the measured {', '.join(str(t) for t in allowed)} C")
    return int(temperature)


def positive(name, value, error):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise error(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def whole(name, value, error):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise error(f"{name} must be a positive whole number, not {value!r}")
    return int(value)


def cpu_seconds():
    """CPU time of this process and of the runs it has waited for"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
