"""Histograms of the Monte Carlo samples"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SAMPLES = 40
FIGURES = {"psrr": ("psrr_db", "PSRR at 1 MHz (dB)", 40, "min"), "offset": ("offset_mv", "input-referred offset (mV)", 2, "sigma")}
SAMPLE = re.compile(r"tt sample (\d+)$")


class HistogramError(Exception):
    pass


def from_values(path, row):
    """Per-sample figures of a row from signoff's values.csv, by sample number"""
    if not path.is_file():
        raise HistogramError(f"mc: no {path}; run signoff run signoff/aaf.toml first")
    samples = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") != row:
                continue
            match = SAMPLE.fullmatch(line.get("where", ""))
            if not match:
                raise HistogramError(f"mc: {path} gives row {row} at {line.get('where')!r}, not at a sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise HistogramError(f"mc: {path} gives sample {match.group(1)} of {row} the value {line['value']!r}") from None
            if not math.isfinite(value):
                raise HistogramError(f"mc: {path} gives sample {match.group(1)} of {row} the value {value}")
            samples[int(match.group(1))] = value
    return samples


def from_logs(folder, name):
    """Per-sample figures printed in the run logs of the samples, by sample number

    values.csv holds a statistic row (the offset's sigma) as one figure, so its samples are read here.
    """
    samples = {}
    for log in sorted(folder.glob("tt_sample_*/run.log")):
        number = int(log.parent.name.rsplit("_", 1)[1])
        values = [line.partition(" = ")[2] for line in log.read_text(errors="replace").splitlines()
                  if line.startswith(f"{name} = ")]
        if not values:
            raise HistogramError(f"mc: {log} prints no {name}")
        try:
            value = float(values[-1].split()[0])
        except (IndexError, ValueError):
            raise HistogramError(f"mc: {log} prints {name} as {values[-1]!r}") from None
        if not math.isfinite(value):
            raise HistogramError(f"mc: {log} prints {name} as {value}")
        samples[number] = value
    return samples


def complete(samples, row):
    missing = sorted(set(range(1, SAMPLES + 1)) - set(samples))
    if missing:
        raise HistogramError(f"mc: row {row} lacks samples {missing[:5]}{' and more' if len(missing) > 5 else ''}")
    return [samples[k] for k in range(1, SAMPLES + 1)]


def draw(values, label, limit, kind, path):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(values, bins=12, color="#4a6fa5", edgecolor="white")
    if kind == "min":
        axes.axvline(limit, color="#b03a2e", linestyle="--", label=f"limit {limit:g}")
    else:
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        axes.set_title(f"sigma {sigma:.3f} mV, limit {limit:g} mV", fontsize=9)
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    if kind == "min":
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the Monte Carlo samples of the psrr and offset rows.")
    parser.add_argument("spec", help="signoff's spec folder, such as build/signoff/aaf/spec")
    parser.add_argument("output", help="folder for the PNG files, such as build/mc")
    args = parser.parse_args(argv)
    spec, output = Path(args.spec), Path(args.output)
    try:
        values = {"psrr": complete(from_values(spec / "values.csv", "psrr"), "psrr"),
                  "offset": complete(from_logs(spec / "mc", "offset_mv"), "offset")}
    except (HistogramError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    output.mkdir(parents=True, exist_ok=True)
    for row, samples in values.items():
        name, label, limit, kind = FIGURES[row]
        path = output / f"{row}.png"
        draw(samples, label, limit, kind, path)
        print(f"mc: {row} over {len(samples)} samples from {min(samples):.4g} to {max(samples):.4g}, drawn in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
