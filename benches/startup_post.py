"""Supply check of a start-up run's reference point"""

import sys

from runlog import RunError, least_idd_ma, post, printed, run_log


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
    return post("startup", lambda folder: judge(run_log(folder), least_idd_ma()))


if __name__ == "__main__":
    sys.exit(main())
