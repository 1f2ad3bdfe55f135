"""gm/ID design charts"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from amethyst_sizer.lookup import Tables  # noqa: E402
from amethyst_sizer.tables import TableError  # noqa: E402

VDS = 1.0
CORNER_L = 1.0
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
STYLES = {-40: ":", 27: "-", 125: "--"}


def branch(tables, device, corner, temperature, l):
    """gm/ID, ID/W, gm/gds and fT from the gm/ID peak towards strong inversion"""
    table = tables.table(device, corner, temperature)
    column = table.values(l, VDS, 0.0, table.vgs)
    gm_id = column["gm"] / column["ids"]
    keep = slice(int(np.argmax(gm_id)), None)
    return (gm_id[keep], column["ids"][keep] / table.width, gm_id[keep] * column["ids"][keep] / column["gds"][keep],
            column["gm"][keep] / (2 * np.pi * column["cgg"][keep]))


def chart(title, curves, path):
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.8), dpi=80)
    for label, colour, style, (gm_id, id_w, gain, ft) in curves:
        axes[0].semilogy(gm_id, id_w, color=colour, linestyle=style, linewidth=1, label=label)
        axes[1].plot(gm_id, gain, color=colour, linestyle=style, linewidth=1)
        axes[2].semilogy(gm_id, ft, color=colour, linestyle=style, linewidth=1)
    for axis, name in zip(axes, ("ID/W (A/µm)", "gm/gds", "fT (Hz)")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(name)
        axis.grid(True, which="both", linewidth=0.3)
    axes[1].set_yscale("log")
    axes[0].legend(fontsize=7, ncol=2)
    figure.suptitle(title, fontsize=10)
    figure.text(0.99, 0.01, "made by make plots from build/tables", ha="right", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draws gm/ID design charts from the gm/ID tables.")
    parser.add_argument("tables", help="folder of the tables, such as build/tables")
    parser.add_argument("folder", help="output folder, such as build/plots")
    args = parser.parse_args()
    output = Path(args.folder)
    output.mkdir(parents=True, exist_ok=True)
    try:
        tables = Tables(args.tables)
        lengths = tables.manifest["l"]
        for device in tables.manifest["devices"]:
            # every L at tt and 27 C
            curves = []
            for n, l in enumerate(lengths):
                colour = plt.get_cmap("viridis")(n / max(1, len(lengths) - 1))
                curves.append((f"L {l:g} µm", colour, "-", branch(tables, device, "tt", 27, l)))
            chart(f"{device}, tt, 27 °C, VDS {VDS:g} V, VSB 0 V, W 5 µm fingers", curves,
                  output / f"{device}_tt_27C.png")

            # every corner and temperature at one L
            curves = [(f"{corner} {temperature} °C", COLOURS[corner], STYLES[temperature],
                       branch(tables, device, corner, temperature, CORNER_L))
                      for corner in tables.manifest["corners"] for temperature in tables.manifest["temperatures"]]
            chart(f"{device}, L {CORNER_L:g} µm, VDS {VDS:g} V, VSB 0 V, over corners and temperatures", curves,
                  output / f"{device}_corners.png")
    except TableError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
