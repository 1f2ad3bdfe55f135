"""Second-stage loads M7/M8"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pair


def main():
    pair.main("pmos_load_pair", ("M7", "M8"), "sg13_hv_pmos", gates=("cm2", "cm2"), drains=("voutp", "voutn"),
              source="vdd", well="vdd", sizing=globals().get("sizing", "build/sizing/aaf.json"),
              gds=globals().get("gds"))


if __name__ == "__main__":
    main()
