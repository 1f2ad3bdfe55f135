"""Input pair M1/M2"""

import importlib.util
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import kit
import pair
from pair import pattern  # noqa: F401, the tests read the unit order here

# Read the size with the schematic generator's own reader, so the layout and the
# schematic always take the same device through the same checks.
_spec = importlib.util.spec_from_file_location(
    "input_pair_schematic", os.path.join(HERE, os.pardir, "generator", "input_pair.py"))
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)


def draw(size, top):
    if size["dummy"] != 2:
        raise ValueError("the layout draws one two-finger dummy unit at each end")

    # tie the well to the common source, so the pair has no body effect
    return pair.draw(top, "sg13_hv_pmos", size["fingers"], size["finger_w"], size["l"],
                     gates=("gate_p", "gate_n"), drains=("drain_p", "drain_n"), source="source", well="source")


def main():
    try:
        size = schematic.load(globals().get("design", "design/input_pair.toml"), globals().get("sizing"))
    except schematic.SizeError as error:
        kit.fail(str(error))
    print(f"sized {size['fingers']} fingers of {size['finger_w']:g} um / {size['l']:g} um per device")
    layout, top = kit.new_layout("input_pair")
    try:
        draw(size, top)
    except (KeyError, ValueError) as error:
        kit.fail(f"input_pair: {error}")
    kit.write(layout, globals().get("gds", "build/gds/input_pair.gds"))


if __name__ == "__main__":
    main()
