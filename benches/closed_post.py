"""Noise average and supply check of a closed-bench run"""

import math
import sys

import numpy as np
from runlog import RunError, least_idd_ma, post, printed, run_log

NOISE_FILE = "closed_noise.txt"
BAND = (1e5, 5.6e6)
DEAD = {"alive": 0, "f3db_mhz": 0, "zin_ohm": 1e9, "in_pa": 1e9, "idd_ma": 1e9}


class PostError(RunError):
    pass


def per_node_noise(path):
    """Per-node input-referred noise in pA/rtHz, the rms average over the band of twice the differential PSD"""
    if not path.is_file():
        raise PostError(f"closed: the run wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PostError(f"closed: {path.name} is garbled: {error}") from None
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise PostError(f"closed: {path.name} holds {data.shape} values, not two finite columns")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999 or np.any(np.diff(frequency) <= 0):
        raise PostError(f"closed: {path.name} spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the band "
                        f"{BAND[0]:g} to {BAND[1]:g} Hz")
    return math.sqrt(2 * np.trapezoid(density ** 2, frequency) / (frequency[-1] - frequency[0])) * 1e12


def judge(log, folder, least_idd_ma):
    """The figures that the post adds to a run, and the line that says why a run is dead"""
    values = printed(log)
    if values.get("alive") == 0:
        return {}, ""
    if "idd_ma" not in values:
        raise PostError("closed: the run printed no idd_ma")
    if values["idd_ma"] < least_idd_ma / 2:
        return DEAD, (f"closed: the supply carries {values['idd_ma']:.3f} mA, under half the {least_idd_ma:.3f} mA "
                      "that the sizing predicts, so the figures fail their rows")
    return {"alive": 1, "in_pa": per_node_noise(folder / NOISE_FILE)}, ""


def main():
    return post("closed", lambda folder: judge(run_log(folder), folder, least_idd_ma()))


if __name__ == "__main__":
    sys.exit(main())
