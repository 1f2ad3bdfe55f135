"""Input pair schematic"""

import argparse
import os
import sys
import tomllib

PORTS = "gate_p gate_n drain_p drain_n source vss"


def load(path):
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        sys.exit(f"input_pair: design file {path} not found")
    except tomllib.TOMLDecodeError as error:
        sys.exit(f"input_pair: design file {path} is not valid TOML: {error}")
    try:
        device = design["device"]
        sizes = (float(device["w_um"]), float(device["l_um"]), int(device["fingers"]),
                 int(design["dummies"]["fingers_each_end"]), device["model"])
    except (KeyError, TypeError, ValueError) as error:
        sys.exit(f"input_pair: design file {path} lacks or garbles {error}")
    w, l, fingers, dummy, model = sizes
    if w <= 0 or l <= 0 or fingers < 1 or dummy < 0:
        sys.exit(f"input_pair: design file {path} gives a size that is not positive")
    return w, l, fingers, dummy, model


def netlist(w, l, fingers, dummy, model):
    finger_w = w / fingers
    lines = [
        "* Input pair M1/M2, written by generator/input_pair.py from design/input_pair.toml",
        f".subckt input_pair {PORTS}",
        f"XM1 drain_p gate_p source source {model} w={w:g}u l={l:g}u ng={fingers}",
        f"XM2 drain_n gate_n source source {model} w={w:g}u l={l:g}u ng={fingers}",
    ]

    # short the dummies to the common source
    for index in (1, 2):
        if dummy:
            lines.append(f"XMD{index} source source source source {model} w={finger_w * dummy:g}u l={l:g}u ng={dummy}")
    lines.append(".ends input_pair")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Writes the input pair's SPICE schematic.")
    parser.add_argument("design")
    parser.add_argument("output")
    args = parser.parse_args()
    text = netlist(*load(args.design))
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
