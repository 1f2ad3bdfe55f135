"""gm/ID tables of the sg13_hv devices"""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from multiprocessing import Pool
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0)
LENGTHS = (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0)
FINGER_WIDTH = 5.0
VGS_STEP = 0.025
VDS_STEP = 0.1
VGS = np.round(np.arange(0, 145) * VGS_STEP, 6)
VDS = np.round(np.arange(1, 37) * VDS_STEP, 6)

# operating-point outputs of the kit's PSP model, saved at each sweep point
SAVED = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "cgsol", "cgdol", "lp_cgbov", "sid", "sfl", "vth", "vdss")
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "sid", "sfl", "vth", "vdsat")
FORMAT = 2


class TableError(RuntimeError):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise TableError(f"no {KIT} kit with an ngspice .spiceinit under PDK_ROOT={root}")
    return folder


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature}C.npz"


def run_name(device, corner, temperature, vsb, length):
    return f"{device}_{corner}_{temperature}C_vsb{vsb:g}_l{length:g}"


def deck(device, corner, temperature, vsb, length):
    """ngspice deck of one run: VGS swept inside VDS at one VSB and L"""
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner}")
    sign = 1 if device.endswith("nmos") else -1
    instance = f"@n.xm.n{device}"
    saves = " ".join(f"{instance}[{name}]" for name in SAVED)

    # ngspice evaluates OSDI devices on two threads unless num_threads says otherwise
    return "\n".join([
        f"* gm/ID table run: {device} {corner} {temperature} C, VSB {vsb:g} V, L {length:g} um",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temperature}",
        ".option itl1=500 itl2=200 num_threads=1",
        f"vd d 0 {sign * VDS[0]:g}",
        "vg g 0 0",
        "vs s 0 0",
        f"vb b 0 {-sign * vsb:g}",
        f"xm d g s b {device} w={FINGER_WIDTH:g}u l={length:g}u ng=1",
        ".control",
        "set filetype=binary",
        f"save v(g) v(d) v(b) {saves}",
        f"dc vg 0 {sign * VGS[-1]:g} {sign * VGS_STEP:g} vd {sign * VDS[0]:g} {sign * VDS[-1]:g} {sign * VDS_STEP:g}",
        "write table.raw",
        ".endc",
        ".end",
        "",
    ])


def read_raw(path):
    """Variables of a binary ngspice raw file, by name"""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [header[start + n].split()[1] for n in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise TableError(f"{path} has a garbled raw header") from None
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise TableError(f"{path} holds complex data, not a DC sweep")
    body = data[marker + len("Binary:\n"):]
    if len(body) != count * points * 8:
        raise TableError(f"{path} holds {len(body)} bytes of data, not {count} x {points} values")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, n].copy() for n, name in enumerate(names)}


def sweep_values(raw, device, vsb, path):
    """Quantities of one run on the (VDS, VGS) grid, voltages as magnitudes"""
    sign = 1 if device.endswith("nmos") else -1
    shape = (len(VDS), len(VGS))
    try:
        gate = sign * raw["v(g)"]
        drain = sign * raw["v(d)"]
        bulk = -sign * raw["v(b)"]
    except KeyError as error:
        raise TableError(f"{path} lacks {error}") from None
    if gate.size != shape[0] * shape[1] or drain.size != gate.size or bulk.size != gate.size:
        raise TableError(f"{path} holds {gate.size} sweep points, not {shape[0] * shape[1]}")
    if (np.abs(gate.reshape(shape) - VGS[None, :]).max() > 1e-6
            or np.abs(drain.reshape(shape) - VDS[:, None]).max() > 1e-6):
        raise TableError(f"{path} was not swept on the table's VGS and VDS grid")
    if np.abs(bulk - vsb).max() > 1e-6:
        raise TableError(f"{path} was not run at VSB {vsb:g} V")
    saved = {}
    for name in SAVED:
        key = next((k for k in raw if f".n{device}[{name}]" in k), None)
        if key is None:
            raise TableError(f"{path} lacks the model output {name}")
        column = raw[key].reshape(shape)
        if not np.all(np.isfinite(column)):
            raise TableError(f"{path} holds a non-finite {name}")
        saved[name] = column
    return figures(saved)


def figures(saved):
    """Stored quantities from the saved PSP outputs"""

    # PSP gives intrinsic gate capacitances and the overlaps apart, so they are summed here. cdg carries the
    # drain-side overlap too, so that cdg - cgd is the intrinsic transcapacitance alone.
    return {
        "ids": saved["ids"], "gm": saved["gm"], "gds": saved["gds"],
        "cgg": saved["cgg"] + saved["cgsol"] + saved["cgdol"] + saved["lp_cgbov"],
        "cgs": saved["cgs"] + saved["cgsol"], "cgd": saved["cgd"] + saved["cgdol"],
        "cdg": saved["cdg"] + saved["cgdol"],
        "sid": saved["sid"], "sfl": saved["sfl"], "vth": saved["vth"], "vdsat": saved["vdss"],
    }


def run(job):
    """Simulate one device, corner, temperature, VSB and L in its own folder"""
    device, corner, temperature, vsb, length, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_folder() / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(device, corner, temperature, vsb, length))
    env = {**os.environ, "PDK": KIT}
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise TableError(f"ngspice exited {result.returncode} in {folder}; see {folder / 'run.log'}")
    raw = folder / "table.raw"
    values = sweep_values(read_raw(raw), device, vsb, raw)
    raw.unlink()
    return job, values


def jobs(folder, devices, corners, temperatures):
    for device in devices:
        for corner in corners:
            for temperature in temperatures:
                for vsb in VSB:
                    for length in LENGTHS:
                        name = run_name(device, corner, temperature, vsb, length)
                        yield device, corner, temperature, vsb, length, str(folder / "runs" / name)


def build(folder, workers, devices=DEVICES, corners=CORNERS, temperatures=TEMPERATURES):
    """Sweep every run on the given number of workers and write one table per device, corner and temperature"""
    folder = Path(folder)
    kit_folder()
    manifest = folder / "manifest.json"
    manifest.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    todo = list(jobs(folder, devices, corners, temperatures))
    print(f"tables: {len(todo)} ngspice runs on {workers} workers", flush=True)

    start = time.monotonic()
    tables = {}
    with Pool(workers) as pool:
        for done, (job, values) in enumerate(pool.imap_unordered(run, todo), 1):
            device, corner, temperature, vsb, length, _ = job
            table = tables.setdefault((device, corner, temperature), {
                name: np.full((len(VSB), len(LENGTHS), len(VDS), len(VGS)), np.nan) for name in QUANTITIES})
            for name in QUANTITIES:
                table[name][VSB.index(vsb), LENGTHS.index(length)] = values[name]
            if done % 90 == 0 or done == len(todo):
                print(f"tables: {done} of {len(todo)} runs done", flush=True)

    files = []
    for (device, corner, temperature), table in sorted(tables.items()):
        meta = {"format": FORMAT, "kit": KIT, "device": device, "corner": corner,
                "temperature": temperature, "finger_width_um": FINGER_WIDTH}
        path = folder / table_name(device, corner, temperature)
        np.savez(path, meta=json.dumps(meta), vsb=np.array(VSB), l=np.array(LENGTHS),
                 vds=VDS, vgs=VGS, **table)
        files.append(path.name)

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    manifest.write_text(json.dumps({
        "format": FORMAT, "kit": KIT, "devices": list(devices), "corners": list(corners),
        "temperatures": list(temperatures), "vsb": list(VSB), "l": list(LENGTHS),
        "vds": VDS.tolist(), "vgs": VGS.tolist(), "finger_width_um": FINGER_WIDTH,
        "quantities": list(QUANTITIES), "files": files, "runs": len(todo), "workers": workers,
        "wall_s": round(wall, 1), "cpu_s": round(cpu, 1)}, indent=1) + "\n")
    print(f"tables: wrote {len(files)} tables to {folder} in {wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice into gm/ID tables.")
    parser.add_argument("folder", help="output folder, such as build/tables")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="parallel ngspice runs (default: the cores that nproc counts)")
    args = parser.parse_args()
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        build(args.folder, args.workers)
    except TableError as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
