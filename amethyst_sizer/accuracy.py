"""Lookup accuracy against direct operating points"""

import argparse
import os
import random
import shutil
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from amethyst_sizer import tables
from amethyst_sizer.lookup import Tables
from amethyst_sizer.tables import TableError

COMPARED = ("ids", "gm", "gds", "cgg", "sid", "sfl")
SEED = 1


def points(count, seed=SEED):
    """Fixed-seed biases spread over the grid, half of them at short L"""
    draw = random.Random(seed)
    result = []
    for n in range(count):
        result.append((draw.choice(tables.DEVICES), draw.choice(tables.CORNERS), draw.choice(tables.TEMPERATURES),
                       round(draw.uniform(0.45, 1.2) if n % 2 else draw.uniform(0.45, 5.0), 3),
                       round(draw.uniform(0.6, 3.3), 3), round(draw.uniform(0.0, 1.0), 3),
                       round(draw.uniform(0.45, 1.4), 3)))
    return result


def operating_point(job):
    """Direct ngspice .op of one 5 um device"""
    (device, corner, temperature, l, vds, vsb, vgs), folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(tables.kit_folder() / ".spiceinit", folder / ".spiceinit")
    sign = 1 if device.endswith("nmos") else -1
    names = tables.SAVED
    instance = f"@n.xm.n{device}"
    (folder / "op.sp").write_text("\n".join([
        f"* {device} operating point", f".lib cornerMOShv.lib mos_{corner}", f".temp {temperature}",
        ".option num_threads=1", f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}", "vs s 0 0",
        f"vb b 0 {-sign * vsb}", f"xm d g s b {device} w={tables.FINGER_WIDTH:g}u l={l}u ng=1",
        ".control", "op", "print " + " ".join(f"{instance}[{n}]" for n in names), ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": tables.KIT}, stdin=subprocess.DEVNULL)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().startswith(instance):
            values[name.strip()[len(instance) + 1:-1]] = float(value)
    if result.returncode != 0 or set(values) != set(names):
        raise TableError(f"ngspice gave no operating point in {folder}; see {folder / 'op.log'}")
    return tables.figures(values)


def summarise(biases, errors):
    """Markdown table of the median and the worst relative error of each quantity"""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (len(biases), len(COMPARED)) or not np.all(np.isfinite(errors)):
        raise TableError(f"{errors.shape} errors do not match {len(biases)} points of {len(COMPARED)} quantities")
    lines = [f"Lookup against direct ngspice .op at {len(biases)} points (seed {SEED})", "",
             "| Quantity | Median error | Worst error | Worst point |", "|---|---|---|---|"]
    for column, name in enumerate(COMPARED):
        worst = int(np.argmax(np.abs(errors[:, column])))
        device, corner, temperature, l, vds, vsb, vgs = biases[worst]
        lines.append(f"| {name} | {np.median(np.abs(errors[:, column])) * 100:.2f} % | "
                     f"{errors[worst, column] * 100:+.2f} % | {device} {corner} {temperature} C, "
                     f"L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V, VGS {vgs:g} V |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Compares table lookups with direct ngspice operating points.")
    parser.add_argument("tables", help="folder of the tables, such as build/tables")
    parser.add_argument("folder", help="run folder, such as build/accuracy")
    parser.add_argument("--points", type=int, default=60, help="number of fixed-seed points (default 60)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    if args.points < 1 or args.workers < 1:
        parser.error("--points and --workers must be 1 or more")
    folder = Path(args.folder)
    try:
        lookup = Tables(args.tables)
        biases = points(args.points)
        with Pool(args.workers) as pool:
            direct = pool.map(operating_point, [(bias, str(folder / f"point{n:03d}")) for n, bias in enumerate(biases)])
        errors = np.array([[lookup.table(*bias[:3]).at(*bias[3:])[name] / simulated[name] - 1 for name in COMPARED]
                           for bias, simulated in zip(biases, direct)])
        report = summarise(biases, errors)
    except TableError as error:
        sys.exit(f"accuracy: {error}")

    (folder / "accuracy.md").write_text(report)
    print(report, end="")
    print(f"accuracy: wrote {folder / 'accuracy.md'}")


if __name__ == "__main__":
    main()
