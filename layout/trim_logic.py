"""Trim switches"""

import os
import sys
from collections import namedtuple

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import guard_ring
import kit
import small_devices as small

PORTS = "trim_tail0 trim_tail1 trim_icm0 trim_icm1 tail_leg0 tail_leg1 icm_leg0 icm_leg1 ibias vdd vss"

# one column a bit: the trim's device prefix, the bit, its input pin and the leg gate it drives
BITS = (("MT", 0, "trim_tail0", "tail_leg0"), ("MT", 1, "trim_tail1", "tail_leg1"),
        ("MCM", 0, "trim_icm0", "icm_leg0"), ("MCM", 1, "trim_icm1", "icm_leg1"))

# rows from the top of a column, with the side of each row's gates
ROLES = {"OFF": small.PMOS, "PASS": small.PMOS, "INVP": small.PMOS, "INVN": small.NMOS}
GATE_SIDES = {"OFF": "bottom", "PASS": "bottom", "INVP": "top", "INVN": "top"}

# spacing in um
BIT_TO_ACTIV = 0.45
COLUMN_GAP = 0.4
DRAIN_TO_BIT = 0.55
RISER_TO_BIT = 0.55
RING_TO_METAL = 0.25
RING_TO_ACTIV_X = 0.6
RING_TO_ACTIV_Y = 0.8
WELL_RING_TO_ACTIV = 0.9
GATE_TO_GATE = 1.2
SOURCE_TO_GATE = 1.15
NTAP_TO_NMOS = 1.15
PTAP_TO_NWELL = 0.4

Plan = namedtuple("Plan", "devices columns tracks riser ntap ptap")


def device_name(trim, bit, role):
    if role.startswith("INV"):
        return f"{trim}_INV{bit}{role[-1]}"
    return f"{trim}_{role}{bit}"


KINDS = {device_name(trim, bit, role): kind for trim, bit, _, _ in BITS for role, kind in ROLES.items()}


def plan(sizes):
    """Places every device, the bit and drain tracks of each column, the ibias riser and both rings' inner boxes"""
    columns = [{role: device_name(trim, bit, role) for role in ROLES} for trim, bit, _, _ in BITS]

    def tallest(role):
        return max(sizes[column[role]].finger_w for column in columns)

    # stack the rows, INVN and INVP aligned on their sources at the bottom, PASS and OFF on theirs at the top
    ntap_bottom = tallest("INVN") + NTAP_TO_NMOS
    invp_y = ntap_bottom + guard_ring.WIDTH + WELL_RING_TO_ACTIV
    pass_top = invp_y + tallest("INVP") + GATE_TO_GATE + tallest("PASS")
    off_top = pass_top + SOURCE_TO_GATE + tallest("OFF")
    bottoms = {"INVN": lambda height: 0.0, "INVP": lambda height: invp_y,
               "PASS": lambda height: pass_top - height, "OFF": lambda height: off_top - height}

    # set the columns side by side, each device's rightmost drain on its column's drain track
    devices, tracks = {}, []
    x_bit = 0.0
    for column in columns:
        offsets = {role: small.drain_offset(sizes[name]) for role, name in column.items()}
        x_drain = kit.snap(x_bit + BIT_TO_ACTIV + max(offsets.values()))
        for role, name in column.items():
            size = sizes[name]
            devices[name] = small.Device(name, size, x_drain - offsets[role], bottoms[role](size.finger_w),
                                         GATE_SIDES[role])
        tracks.append((x_bit, x_drain))
        right = max(devices[name].activ[2] for name in column.values())
        x_bit = kit.snap(max(right + COLUMN_GAP, x_drain + DRAIN_TO_BIT))

    # frame the well and the whole cell
    pmos = [device for device in devices.values() if device.size.kind == small.PMOS]
    nmos = [device for device in devices.values() if device.size.kind == small.NMOS]
    riser = tracks[0][0] - RISER_TO_BIT
    pmos_left = min(device.activ[0] for device in pmos)
    pmos_right = max(device.activ[2] for device in pmos)
    ntap = small.ring_box(min(riser - small.LANDING - RING_TO_METAL, pmos_left - WELL_RING_TO_ACTIV),
                          ntap_bottom + guard_ring.WIDTH,
                          max(tracks[-1][1] + small.LANDING + RING_TO_METAL, pmos_right + WELL_RING_TO_ACTIV),
                          off_top + WELL_RING_TO_ACTIV)
    well = guard_ring.nwell_edge((ntap[0] - guard_ring.WIDTH, ntap[1] - guard_ring.WIDTH,
                                  ntap[2] + guard_ring.WIDTH, ntap[3] + guard_ring.WIDTH))
    ptap = small.ring_box(min(well[0] - PTAP_TO_NWELL, min(device.activ[0] for device in nmos) - RING_TO_ACTIV_X),
                          -RING_TO_ACTIV_Y,
                          max(well[2] + PTAP_TO_NWELL, max(device.activ[2] for device in nmos) + RING_TO_ACTIV_X),
                          well[3] + PTAP_TO_NWELL)
    return Plan(devices, columns, tracks, riser, ntap, ptap)


def bus(top, device, x1, x2):
    """Metal1 along a row's source band"""
    y1, y2 = device.band(device.source_side, *small.BAR)
    kit.rect(top, "Metal1", x1, y1, x2, y2)


def draw(top, sizes):
    layout_plan = plan(sizes)
    devices, ntap, ptap = layout_plan.devices, layout_plan.ntap, layout_plan.ptap
    pmos = [device for device in devices.values() if device.size.kind == small.PMOS]
    nmos = [device for device in devices.values() if device.size.kind == small.NMOS]

    # place the devices, with one thick-oxide box for each region and one p+ box over the PMOS
    cells = {}
    for device in devices.values():
        small.place(top, device, cells)
    small.cover(top, "ThickGateOx", pmos, small.THICK_OXIDE[small.PMOS])
    small.cover(top, "pSD", pmos, small.PSD)
    small.cover(top, "ThickGateOx", nmos, small.THICK_OXIDE[small.NMOS])

    # ring the PMOS in their well at vdd, and the whole cell at vss
    guard_ring.ring(top, "ntap", *ntap, net="vdd")
    outer = guard_ring.ring(top, "ptap", *ptap, net="vss")
    bottom_edge, top_edge = outer[1], outer[3]

    for (_, _, pin, leg), column, (x_bit, x_drain) in zip(BITS, layout_plan.columns, layout_plan.tracks):
        off, switch, inverter_p, inverter_n = (devices[column[role]] for role in ROLES)
        for device in (off, switch, inverter_p, inverter_n):
            small.drains(top, device)
            small.sources(top, device)

        # bring the bit up to the OFF switch and both inverter gates
        top_gate = small.gate(top, off, reach=x_bit)
        small.gate(top, inverter_p, reach=x_bit)
        small.gate(top, inverter_n, reach=x_bit)
        small.track(top, x_bit, bottom_edge, top_gate)
        small.port(top, pin, x_bit, bottom_edge, 1)

        # join the inverter's drains to the pass gate
        pass_gate = small.gate(top, switch, reach=x_drain)
        small.track(top, x_drain, inverter_n.middle, pass_gate)

        # take the switched node out to the leg gate
        small.track(top, x_drain, switch.middle, top_edge)
        small.port(top, leg, x_drain, top_edge, -1)

    # run the vdd and vss rows into the rings' sides
    first = layout_plan.columns[0]
    bus(top, devices[first["OFF"]], ntap[0], ntap[2])
    bus(top, devices[first["INVP"]], ntap[0], ntap[2])
    bus(top, devices[first["INVN"]], ptap[0], ptap[2])

    # collect the pass sources on one row and lift ibias out of the top
    switches = [devices[column["PASS"]] for column in layout_plan.columns]
    riser = layout_plan.riser
    bus(top, switches[0], riser - small.LANDING, switches[-1].sources[-1] + small.COLUMN / 2)
    small.via(top, riser, switches[0].source_y)
    small.track(top, riser, switches[0].source_y, top_edge)
    small.port(top, "ibias", riser, top_edge, -1)
    return layout_plan


def main():
    sizes = small.load("trim_logic", KINDS, globals().get("sizing", "build/sizing/aaf.json"))
    layout, top = kit.new_layout("trim_logic")
    try:
        draw(top, sizes)
    except (KeyError, ValueError) as error:
        kit.fail(f"trim_logic: {error}")
    kit.write(layout, globals().get("gds", "build/gds/trim_logic.gds"))


if __name__ == "__main__":
    main()
