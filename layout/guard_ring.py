"""Guard rings"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit

WIDTH = 0.6
PSD_OVER_ACTIV = 0.1
NWELL_OVER_NTAP = 0.5


def frame(cell, name, x1, y1, x2, y2, width):
    """Four overlapping sides of a closed frame around the box."""
    kit.rect(cell, name, x1 - width, y1 - width, x2 + width, y1)
    kit.rect(cell, name, x1 - width, y2, x2 + width, y2 + width)
    kit.rect(cell, name, x1 - width, y1, x1, y2)
    kit.rect(cell, name, x2, y1, x2 + width, y2)


def frame_contacts(cell, x1, y1, x2, y2, width):
    inset = kit.CONT_IN_ACTIV
    kit.contacts(cell, x1 - width + inset, y1 - width + inset, x2 + width - inset, y1 - inset)
    kit.contacts(cell, x1 - width + inset, y2 + inset, x2 + width - inset, y2 + width - inset)

    # keep the side cuts clear of the corner cuts
    clear = inset + kit.CONT_SPACE
    kit.contacts(cell, x1 - width + inset, y1 + clear, x1 - inset, y2 - clear)
    kit.contacts(cell, x2 + inset, y1 + clear, x2 + width - inset, y2 - clear)


def ring(cell, kind, x1, y1, x2, y2, net=None, width=WIDTH):
    """Draws a closed ptap or ntap ring whose inner edge is the box; returns its outer box."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind {kind!r} is neither ptap nor ntap")
    if x2 - x1 < 1.0 or y2 - y1 < 1.0:
        raise ValueError(f"ring inner size {x2 - x1:.3f} x {y2 - y1:.3f} um is under 1 um")

    frame(cell, "Activ", x1, y1, x2, y2, width)
    frame(cell, "Metal1", x1, y1, x2, y2, width)
    frame_contacts(cell, x1, y1, x2, y2, width)

    # add the implant or the well
    if kind == "ptap":
        frame(cell, "pSD", x1 + PSD_OVER_ACTIV, y1 + PSD_OVER_ACTIV, x2 - PSD_OVER_ACTIV, y2 - PSD_OVER_ACTIV,
              width + 2 * PSD_OVER_ACTIV)
    else:
        margin = width + NWELL_OVER_NTAP
        kit.rect(cell, "NWell", x1 - margin, y1 - margin, x2 + margin, y2 + margin)

    if net:
        kit.label(cell, "Metal1.text", net, x1 - width / 2, (y1 + y2) / 2)
    return (x1 - width, y1 - width, x2 + width, y2 + width)


def nwell_edge(outer):
    x1, y1, x2, y2 = outer
    return (x1 - NWELL_OVER_NTAP, y1 - NWELL_OVER_NTAP, x2 + NWELL_OVER_NTAP, y2 + NWELL_OVER_NTAP)


def main():
    # draw an ntap ring in its n-well inside a ptap ring
    inner = float(globals().get("inner", "10"))
    path = globals().get("gds", "build/gds/guard_ring.gds")
    layout, top = kit.new_layout("guard_ring")
    outer = ring(top, "ntap", 0, 0, inner, inner, net="well")
    x1, y1, x2, y2 = nwell_edge(outer)
    ring(top, "ptap", x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0, net="vss")
    kit.write(layout, path)


if __name__ == "__main__":
    main()
