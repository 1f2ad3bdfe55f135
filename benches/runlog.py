"""Figures of a bench run and the sizing they are judged against"""

import json
from pathlib import Path

SIZING = Path("build/sizing/aaf.json")


class RunError(Exception):
    """A run whose log or sizing cannot be read, which is never a pass"""


def printed(text):
    """Every "name = number" line of a run log, by name, the last value of a name kept"""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return values


def run_log(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise RunError(f"no {log}")
    return log.read_text(errors="replace")


def least_idd_ma(path=SIZING):
    """The least supply current that the sizing predicts over its grid, in mA"""
    try:
        return float(json.loads(Path(path).read_text())["predicted"]["least_idd_ma"])
    except FileNotFoundError:
        raise RunError(f"no {path}; run make sizing") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"{path} gives no least_idd_ma: {error}") from None
