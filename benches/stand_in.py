"""Stand-in for the extracted filter"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import SetupError, logical_lines, quantity, subcircuit, transistor  # noqa: E402

SCHEMATIC = Path("build/netlist/aaf.spice")
EXTRACTED_PAIR = Path("build/extracted/input_pair.spice")

# the input pair's ports as the filter names their nets; vss of the pair is its substrate tie
PAIR_NETS = {"gate_p": "vinp", "gate_n": "vinn", "drain_p": "o1p", "drain_n": "o1n", "source": "tail", "vss": "vss"}


def split(text):
    """The aaf subckt with every transistor of ng=N as N one-finger instances of width w/N"""
    lines = logical_lines(text)
    start, end = subcircuit(lines)
    body = []
    for line in lines[start + 1:end]:
        parsed = transistor(line)
        if parsed is None:
            body.append(line)
            continue
        nets, model, params = parsed
        fingers = int(round(quantity(params.get("ng", "1"))))
        multiple = quantity(params.get("m", "1"))
        width = quantity(params["w"]) / fingers
        others = " ".join(f"{key}={value}" for key, value in params.items() if key not in ("w", "ng", "m"))
        name = line.split()[0]
        for finger in range(fingers):
            body.append(f"{name}_f{finger} {' '.join(nets)} {model} w={width * 1e6:.6g}u ng=1 m={multiple:g} {others}")
    return lines[start], body, lines[end]


def flattened_pair(text):
    """Device, wire resistor and wire capacitor lines of the extracted input pair, on the filter's nets"""
    lines = logical_lines(text)
    start, end = subcircuit(lines, "input_pair")
    ports = [port.lower() for port in lines[start].split()[2:]]
    if sorted(ports) != sorted(PAIR_NETS):
        raise SetupError(f"stand_in: input_pair has ports {' '.join(ports)}, not {' '.join(PAIR_NETS)}")

    # rename every piece NET__x to FILTER_NET__x and every inner net to pair_NET
    def renamed(net):
        base, separator, piece = net.lower().partition("__")
        if base in PAIR_NETS:
            return PAIR_NETS[base] + separator + piece
        return f"pair_{net.lower()}"

    body = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        kind = tokens[0][0].lower()
        if kind == "x":
            positional = [k for k, token in enumerate(tokens) if "=" not in token]
            for k in positional[1:5]:
                tokens[k] = renamed(tokens[k])
        elif kind in "rc":
            tokens[1], tokens[2] = renamed(tokens[1]), renamed(tokens[2])
        else:
            raise SetupError(f"stand_in: unexpected line in input_pair: {line}")
        tokens[0] = f"{tokens[0][0]}pair_{tokens[0]}"
        body.append(" ".join(tokens))
    return body


def stand_in(text, pair_text=None):
    """The split filter, and with pair_text the extracted input pair in place of M1 and M2"""
    head, body, tail = split(text)
    if pair_text is not None:
        body = [line for line in body if not re.match(r"(xm1|xm2)_f\d+\s", line, re.I)]
        body += flattened_pair(pair_text)
    header = "* aaf stand-in: every transistor split into one-finger instances"
    if pair_text is not None:
        header += ", with the extracted input pair"
    return "\n".join([header, head] + body + [tail, ""])


def main():
    parser = argparse.ArgumentParser(description="Write the one-finger stand-in of the filter")
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--pair", action="store_true", help=f"put {EXTRACTED_PAIR} in place of M1 and M2")
    arguments = parser.parse_args()
    for path in [arguments.schematic] + ([EXTRACTED_PAIR] if arguments.pair else []):
        if not path.is_file():
            print(f"stand_in: {path} not found", file=sys.stderr)
            return 1
    try:
        text = stand_in(arguments.schematic.read_text(), EXTRACTED_PAIR.read_text() if arguments.pair else None)
    except SetupError as error:
        print(error, file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    lines = logical_lines(text)
    start, end = subcircuit(lines)
    devices = sum(1 for line in lines[start + 1:end] if line.split()[:1] and line.split()[0][0].lower() == "x")
    wires = sum(1 for line in lines[start + 1:end] if line.split()[:1] and line.split()[0][0].lower() in "rc")
    print(f"stand_in: wrote {arguments.output} with {devices} devices and {wires} wire elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
