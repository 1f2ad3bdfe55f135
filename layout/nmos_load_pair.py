"""First-stage loads M3/M4"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pair


def main():
    # The ring is left off the source strap, so the source current of each NMOS stage reaches the port on a
    # route of its own while the rings of both stages meet through the substrate.
    pair.main("nmos_load_pair", ("M3", "M4"), "sg13_hv_nmos", gates=("cm1", "cm1"), drains=("o1p", "o1n"),
              source="vss", sizing=globals().get("sizing", "build/sizing/aaf.json"), gds=globals().get("gds"),
              tied=False)


if __name__ == "__main__":
    main()
