"""Closed-loop figures of the filter on its reduced netlist"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import reduced as runner  # noqa: E402

SetupError = runner.SetupError


def deck(template, header, netlist):
    return runner.deck(template, header, netlist, runner.header_parameters(header))


def run(folder, header, netlist, reduced=True, timeout=1800):
    return runner.run("closed", folder, header, netlist, reduced, timeout)


if __name__ == "__main__":
    sys.exit(runner.main(["closed"]))
