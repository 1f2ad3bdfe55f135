"""Worst-case sizer of the filter"""

import argparse
import os
import sys
import time
from pathlib import Path

from amethyst_sizer.design_input import SizingError, add_inputs
from amethyst_sizer.equations import EquationError
from amethyst_sizer.junctions import JunctionError
from amethyst_sizer.measure import cpu_seconds
from amethyst_sizer.model import ModelError
from amethyst_sizer.passives import PassiveError
from amethyst_sizer.report import write_outputs
from amethyst_sizer.search import Infeasible, Sizer
from amethyst_sizer.tables import TableError


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes the filter for the worst case over the corner grid.")
    parser.add_argument("design", help="design file, such as design/aaf.toml")
    parser.add_argument("--output", default="build/sizing")
    add_inputs(parser)
    args = parser.parse_args(argv)
    started, cpu = time.time(), cpu_seconds()
    output = Path(args.output)

    # a stale sizing must never outlive a failed run
    for name in ("aaf.json", "aaf.md", "aaf_points.json", "aaf_grid.json"):
        (output / name).unlink(missing_ok=True)
    try:
        sizer = Sizer.from_arguments(args.design, args)
        choice, evaluation = sizer.size()
        sizer.start()
        try:
            seconds = {"wall_s": 0.0, "cpu_s": 0.0, "workers": sizer.workers, "cores": os.cpu_count()}
            write_outputs(output, sizer, choice, evaluation, seconds)
            seconds.update(wall_s=round(time.time() - started, 1), cpu_s=round(cpu_seconds() - cpu, 1))
            write_outputs(output, sizer, choice, evaluation, seconds)
        finally:
            sizer.stop()
    except Infeasible as error:
        for failure in error.failures:
            print(f"sizer: {failure}", file=sys.stderr)
        print("sizer: no sizing meets every row with its margin; nothing written", file=sys.stderr)
        return 1
    except (SizingError, TableError, PassiveError, JunctionError, EquationError, ModelError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    print(f"sizer: wrote {output / 'aaf.json'} and {output / 'aaf.md'} in {seconds['wall_s']:.1f} s wall, "
          f"{seconds['cpu_s']:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
