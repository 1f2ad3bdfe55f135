"""Start-up sense and output pull-downs"""

import os
import sys
from collections import namedtuple

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import guard_ring
import kit
import small_devices as small

PORTS = "startup cm1 voutp voutn vss"
KINDS = {"MS_SENSE": small.NMOS, "MS_PULL_P": small.NMOS, "MS_PULL_N": small.NMOS}

# spacing in um
PULL_GAP = 0.8
SOURCE_TO_GATE = 1.15
RING_TO_ACTIV_X = 0.6
RING_TO_ACTIV_Y = 0.8

Plan = namedtuple("Plan", "devices ptap")


def plan(sizes):
    """Places the sense device under the two pull-downs, mirrored about x = 0; returns them and the ring's inner box"""
    sense_size, pull_p_size, pull_n_size = (sizes[name] for name in ("MS_SENSE", "MS_PULL_P", "MS_PULL_N"))
    sense = small.Device("MS_SENSE", sense_size, -small.activ_width(sense_size) / 2, 0.0, "bottom")

    # put the pull-downs' gates on one line, sources outward and drains facing each other
    pull_y = sense.y + sense.height + SOURCE_TO_GATE
    pull_p = small.Device("MS_PULL_P", pull_p_size, -PULL_GAP / 2 - small.activ_width(pull_p_size), pull_y, "bottom")
    pull_n = small.Device("MS_PULL_N", pull_n_size, PULL_GAP / 2, pull_y, "bottom", mirrored=True)

    devices = {device.name: device for device in (sense, pull_p, pull_n)}
    half = max(max(abs(device.activ[0]), abs(device.activ[2])) for device in devices.values()) + RING_TO_ACTIV_X
    ptap = small.ring_box(-half, -RING_TO_ACTIV_Y, half,
                          max(device.activ[3] for device in devices.values()) + RING_TO_ACTIV_Y)
    return Plan(devices, ptap)


def draw(top, sizes):
    layout_plan = plan(sizes)
    devices, ptap = layout_plan.devices, layout_plan.ptap
    sense, pull_p, pull_n = (devices[name] for name in ("MS_SENSE", "MS_PULL_P", "MS_PULL_N"))

    # place the devices under one thick-oxide box in a ring at vss
    cells = {}
    for device in devices.values():
        small.place(top, device, cells)
    small.cover(top, "ThickGateOx", devices.values(), small.THICK_OXIDE[small.NMOS])
    outer = guard_ring.ring(top, "ptap", *ptap, net="vss")
    bottom_edge, top_edge = outer[1], outer[3]

    # take each output up from the inner drain, and tie the outer sources to the ring
    gate_vias = []
    for device, net, inner, left, right in ((pull_p, "voutp", -1, ptap[0], None),
                                            (pull_n, "voutn", 0, None, ptap[2])):
        x_drain = small.drains(top, device)[inner]
        small.track(top, x_drain, device.middle, top_edge)
        small.port(top, net, x_drain, top_edge, -1)
        small.sources(top, device, left, right)
        x_gate = sum(device.gates[inner]) / 2
        small.gate(top, device, reach=x_gate)
        gate_vias.append((x_gate, device.gate_y))

    # join the pull-down gates to the sense drain on one Metal2 line, and bring startup out at the bottom
    x_sense = small.drains(top, sense)[-1]
    line_y = gate_vias[0][1]
    xs = [x for x, _ in gate_vias] + [x_sense]
    small.horizontal_track(top, line_y, min(xs), max(xs))
    small.track(top, x_sense, bottom_edge, line_y + small.TRACK / 2)
    small.port(top, "startup", x_sense, bottom_edge, 1)

    # bring cm1 to the sense gate from the bottom
    x_cm1 = sense.columns[0]
    small.gate(top, sense, reach=x_cm1)
    small.track(top, x_cm1, bottom_edge, sense.gate_y)
    small.port(top, "cm1", x_cm1, bottom_edge, 1)
    small.sources(top, sense, ptap[0], ptap[2])
    return layout_plan


def main():
    sizes = small.load("startup", KINDS, globals().get("sizing", "build/sizing/aaf.json"))
    layout, top = kit.new_layout("startup")
    try:
        draw(top, sizes)
    except (KeyError, ValueError) as error:
        kit.fail(f"startup: {error}")
    kit.write(layout, globals().get("gds", "build/gds/startup.gds"))


if __name__ == "__main__":
    main()
