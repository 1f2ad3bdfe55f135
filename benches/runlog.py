"""Figures of a bench run and the sizing they are judged against"""

import json
import os
import sys
from pathlib import Path

from amethyst_sizer.spice import printed  # noqa: F401

SIZING = Path("build/sizing/aaf.json")


class RunError(Exception):
    """A run whose log or sizing cannot be read, which is never a pass"""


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


def post(bench, judge):
    """Run a post script's judge on the run in $SIGNOFF_DIR, print its reason and figures, and give the exit code

    judge takes the run's folder and returns the figures to add and the line that says why a run is dead.
    """
    try:
        figures, reason = judge(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except RunError as error:
        text = str(error)
        print(text if text.startswith(f"{bench}:") else f"{bench}: {text}", file=sys.stderr)
        return 1
    if reason:
        print(reason)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
