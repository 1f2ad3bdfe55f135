"""Supply check of a start-up run's reference point"""

import os
import sys

from runlog import RunError, least_idd_ma, printed, run_log


def judge(log, least):
    """The figures that the post adds to a run, and the line that says why"""
    values = printed(log)
    if "ref_idd_ma" not in values or "settled" not in values:
        raise RunError("startup: the run printed no ref_idd_ma or no settled")
    if values["ref_idd_ma"] < least / 2:
        return {"settled": 0}, (f"startup: the reference point carries {values['ref_idd_ma']:.3f} mA, under half the "
                                f"{least:.3f} mA that the sizing predicts, so it is not the sized state")
    return {}, ""


def main():
    try:
        figures, reason = judge(run_log(os.environ.get("SIGNOFF_DIR", ".")), least_idd_ma())
    except RunError as error:
        print(error if str(error).startswith("startup:") else f"startup: {error}", file=sys.stderr)
        return 1
    if reason:
        print(reason)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
