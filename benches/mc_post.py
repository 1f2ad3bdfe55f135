"""Supply check of a Monte Carlo sample"""

import sys

from runlog import RunError, least_idd_ma, post, printed, run_log

DEAD = {"alive": 0, "psrr_db": 0, "offset_mv": 1e9}


def judge(log, least):
    """The figures that the post adds to a sample, and the line that says why it is dead"""
    values = printed(log)
    if values.get("alive") == 0:
        return {}, ""
    if "idd_ma" not in values:
        raise RunError("mc: the run printed no idd_ma")
    if values["idd_ma"] < least / 2:
        return DEAD, (f"mc: the supply carries {values['idd_ma']:.3f} mA, under half the {least:.3f} mA that the "
                      "sizing predicts, so the figures fail their rows")
    return {"alive": 1}, ""


def main():
    return post("mc", lambda folder: judge(run_log(folder), least_idd_ma()))


if __name__ == "__main__":
    sys.exit(main())
