"""A bench deck run alone in ngspice"""

import os
import shutil
import subprocess
from pathlib import Path

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def run_alone(folder, deck, netlist, cell="aaf", replace=(), timeout=300):
    """Run a bench deck from folder/benches with the kit's .spiceinit, with the cell's netlist text put where the
    deck includes it and any (old, new) lines replaced first"""
    benches, netlists = Path(folder) / "benches", Path(folder) / "build" / "netlist"
    benches.mkdir(parents=True)
    netlists.mkdir(parents=True)
    text = Path(deck).read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    (benches / Path(deck).name).write_text(text)
    shutil.copy(SPICEINIT, benches)
    (netlists / f"{cell}.spice").write_text(netlist)
    print(f"running ngspice in {benches}")
    return subprocess.run(["ngspice", "-b", Path(deck).name], cwd=benches, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=timeout)
