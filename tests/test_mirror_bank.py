"""Mirror bank layout tests"""

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest
from modules import assert_refused, copy_sizing, draw_layout, load

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "aaf.json"
PORTS = "ibias tail tail_leg0 tail_leg1 cm2 icm_leg0 icm_leg1 startup vdd vss".split()

# gate and drain of each device, as the filter schematic wires them
NETS = {
    "MR": ("ibias", "ibias"),
    "MT": ("ibias", "tail"),
    "MT_LEG0": ("tail_leg0", "tail"),
    "MT_LEG1": ("tail_leg1", "tail"),
    "MCM": ("ibias", "cm2"),
    "MCM_LEG0": ("icm_leg0", "cm2"),
    "MCM_LEG1": ("icm_leg1", "cm2"),
    "MS_BIAS": ("ibias", "startup"),
}
DEVICE_OF = {nets: name for name, nets in NETS.items()}
EXAMPLE_FINGERS = {"MR": 4, "MT": 56, "MT_LEG0": 2, "MT_LEG1": 4, "MCM": 3, "MCM_LEG0": 2, "MCM_LEG1": 4, "MS_BIAS": 1}
FINGER_W = 6.45
TEXTS = {(8, 25): (8, 2), (10, 25): (10, 2)}


check = load("guard_ring_check", ROOT / "checks" / "guard_ring.py")
mirror_bank = load("mirror_bank_layout", ROOT / "layout" / "mirror_bank.py")
plain = load("aaf_plain_reader", ROOT / "generator" / "aaf_plain.py")


def draw(sizing, output):
    return draw_layout(ROOT / "layout" / "mirror_bank.py", timeout=120, sizing=sizing, gds=output)


def example(fingers=None, finger_w=FINGER_W):
    """A sizing that the filter's reader takes, with the bank's devices as given and small others."""
    fingers = {**EXAMPLE_FINGERS, **(fingers or {})}
    devices = {name: {"type": "sg13_hv_pmos", "w_um": 1.0, "l_um": 0.5, "fingers": 1} for name in plain.TRANSISTORS}
    for name, count in fingers.items():
        devices[name] = {"type": "sg13_hv_pmos", "w_um": round(count * finger_w, 4), "l_um": 1.0,
                         "fingers": count, "finger_w_um": finger_w}
    passives = {name: ({"device": "rppd", "w_um": 1.0, "l_um": 10.0, "segments": 1} if name.startswith("R")
                       else {"device": "cap_cmim", "w_um": 10.0, "l_um": 10.0, "count": 1})
                for name in plain.PASSIVES}
    return {"format": plain.SIZING_FORMAT, "devices": devices, "passives": passives}


def write(folder, sizing):
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing, indent=2))
    return path


def fingers_of(gds):
    """Every finger of the GDS as (x in um, gate, drain, source, W, L), by net name, the drain being the one off vdd"""
    layout = db.Layout()
    layout.read(str(gds))
    l2n, _ = check.extract(layout, layout.top_cell())
    circuit = l2n.netlist().circuit_by_name(l2n.internal_top_cell().name)
    fingers = []
    for device in circuit.each_device():
        gate, source, drain = (device.net_for_terminal(terminal) for terminal in ("G", "S", "D"))
        gate, source, drain = (net.name if net and net.name else "unlabelled" for net in (gate, source, drain))
        if drain == "vdd":
            source, drain = drain, source
        fingers.append((round(device.trans.disp.x, 3), gate, drain, source,
                        round(device.parameter("W"), 4), round(device.parameter("L"), 4)))
    return sorted(fingers)


def labels_of(gds):
    """Texts of the top cell on Metal1 and Metal2, each with whether a pin of its metal lies under it"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for text_layer, pin_layer in TEXTS.items():
        pins = db.Region(top.shapes(layout.layer(*pin_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found[shape.text.string] = found.get(shape.text.string, False) or not pins.interacting(spot).is_empty()
    return found


def kind_of(gate, drain, source):
    if (gate, drain, source) == ("vdd", "vdd", "vdd"):
        return "dummy"
    return DEVICE_OF.get((gate, drain), f"unknown {gate}/{drain}/{source}")


def judge(gds, sizing_path):
    """Checks the drawn row against the sizing it was drawn from"""
    sizing = json.loads(Path(sizing_path).read_text())
    fingers = fingers_of(gds)
    names = [kind_of(gate, drain, source) for _, gate, drain, source, _, _ in fingers]
    counts = {name: names.count(name) for name in names}
    widths = {name: {finger[4] for finger, kind in zip(fingers, names) if kind == name} for name in counts}
    lengths = {name: {finger[5] for finger, kind in zip(fingers, names) if kind == name} for name in counts}
    print(f"fingers by device: {counts}")
    print(f"finger widths: {widths}, lengths: {lengths}")

    # finger count, width and length of each device
    assert set(counts) == set(NETS) | {"dummy"}, f"fingers on unexpected nets: {counts}"
    for name in NETS:
        entry = sizing["devices"][name]
        assert counts[name] == entry["fingers"], f"{name}: {counts[name]} fingers, sized {entry['fingers']}"
        assert widths[name] == {round(entry["w_um"] / entry["fingers"], 4)}, f"{name}: widths {widths[name]}"
        assert lengths[name] == {entry["l_um"]}, f"{name}: lengths {lengths[name]}"

    # reference within the tail's span
    tail = [finger[0] for finger, name in zip(fingers, names) if name == "MT"]
    reference = [finger[0] for finger, name in zip(fingers, names) if name == "MR"]
    print(f"tail from {min(tail)} to {max(tail)} um, reference at {reference}")
    assert all(min(tail) < x < max(tail) for x in reference)

    # dummies at both ends
    print(f"row ends: {names[:3]} ... {names[-3:]}")
    assert names[:2] == ["dummy", "dummy"] and names[-2:] == ["dummy", "dummy"]
    assert counts["dummy"] == 4

    # placement of the drawing code against the geometry
    row = mirror_bank.plan(mirror_bank.devices_of(str(sizing_path)))
    planned = sorted((round(finger.x, 3), finger.gate, finger.drain) for finger in row.fingers)
    assert planned == [(x, gate, drain) for x, gate, drain, *_ in fingers]
    print(f"{len(planned)} fingers where the drawing code placed them")


# Placement

def test_plan_spreads_the_reference_through_the_tail(tmp_path):
    checked = 0
    for tail in range(4, 70):
        for reference in (2, 4, 6, 8):
            for others in ({}, {"MCM": 4, "MS_BIAS": 2}, {"MCM_LEG0": 3}):
                fingers = {"MT": tail, "MR": reference, **others}
                row = mirror_bank.plan(mirror_bank.devices_of(str(write(tmp_path, example(fingers)))))
                places = {name: [finger.x for finger in row.fingers if finger.device == name] for name in NETS}
                assert {name: len(places[name]) for name in NETS} == {**EXAMPLE_FINGERS, **fingers}
                assert min(places["MT"]) < min(places["MR"]) and max(places["MR"]) < max(places["MT"])
                ends = sorted(row.fingers, key=lambda finger: finger.x)
                assert [finger.device for finger in ends[:2] + ends[-2:]] == [mirror_bank.DUMMY] * 4
                checked += 1
    print(f"checked {checked} plans")


def test_plan_keeps_one_net_on_each_shared_column(tmp_path):
    sizing = write(tmp_path, example({"MT": 57, "MCM": 3, "MCM_LEG1": 5}))
    row = mirror_bank.plan(mirror_bank.devices_of(str(sizing)))
    nets = {round(x, 3): net for x, net in row.columns}
    print(f"{len(row.islands)} islands: {row.islands}")
    assert len(row.islands) == 4
    for finger in row.fingers:
        sides = {nets[round(finger.x - row.pitch / 2, 3)], nets[round(finger.x + row.pitch / 2, 3)]}
        assert sides == {"vdd", finger.drain}, f"{finger} between {sides}"


# Drawn rows

@pytest.fixture(scope="module")
def drawn_present(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_bank")
    sizing = copy_sizing(folder)
    output = folder / "mirror_bank.gds"
    result = draw(sizing, output)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    return output, sizing


def test_present_sizing_is_drawn_finger_for_finger(drawn_present):
    judge(*drawn_present)


def test_present_row_passes_the_guard_ring_check(drawn_present):
    gds, _ = drawn_present
    assert check.check(str(gds), None, "vss", "vdd") == 0


def test_every_port_is_labelled_on_a_pin(drawn_present):
    gds, _ = drawn_present
    labels = labels_of(gds)
    print(f"labels and whether each lies on a pin: {labels}")
    for port in PORTS:
        assert labels.get(port), f"port {port} has no label on a pin"


@pytest.mark.parametrize("fingers", [
    pytest.param({"MCM": 4, "MS_BIAS": 2}, id="no-single"),
    pytest.param({"MS_BIAS": 2}, id="one-single"),
    pytest.param({"MT": 57, "MCM_LEG1": 5}, id="four-singles"),
    pytest.param({"MT": 4, "MR": 2}, id="least-tail"),
])
def test_other_finger_counts_are_drawn(tmp_path, fingers):
    sizing = write(tmp_path, example(fingers))
    output = tmp_path / "mirror_bank.gds"
    result = draw(sizing, output)
    assert result.returncode == 0, result.stdout + result.stderr
    judge(output, sizing)
    assert check.check(str(output), None, "vss", "vdd") == 0


def test_least_finger_width_is_drawn(tmp_path):
    sizing = write(tmp_path, example(finger_w=4.2))
    output = tmp_path / "mirror_bank.gds"
    result = draw(sizing, output)
    assert result.returncode == 0, result.stdout + result.stderr
    judge(output, sizing)


# Refused sizings

def without(name):
    sizing = example()
    del sizing["devices"][name]
    return sizing


def changed(name, **fields):
    sizing = example()
    sizing["devices"][name].update(fields)
    return sizing


REFUSED = [
    pytest.param(without("MCM_LEG1"), "has no device MCM_LEG1", id="device-left-out"),
    pytest.param(changed("MT", w_um="361.2"), "gives MT no numeric w_um", id="width-text"),
    pytest.param(changed("MR", w_um=None), "gives MR no numeric w_um", id="width-null"),
    pytest.param(changed("MCM", fingers=2.5), "not a whole number", id="fractional-fingers"),
    pytest.param(changed("MS_BIAS", type="sg13_hv_nmos"), "not sg13_hv_pmos", id="nmos"),
    pytest.param(example(finger_w=4.19), "under the 4.2 um", id="finger-under-least"),
    pytest.param(changed("MCM", w_um=19.38), "not the reference's 6.45 um", id="finger-wider-than-reference"),
    pytest.param(changed("MT_LEG0", w_um=12.91), "not on the 10 nm grid", id="finger-off-grid"),
    pytest.param(changed("MT", l_um=1.005), "not the reference's 1 um", id="length-one-step-longer"),
    pytest.param(example({"MR": 5}), "not an even count", id="odd-reference"),
    pytest.param(example({"MT": 3}), "too few", id="tail-under-least"),
]


@pytest.mark.parametrize("sizing, message", REFUSED)
def test_refused_sizing_writes_no_gds(tmp_path, sizing, message):
    output = tmp_path / "mirror_bank.gds"
    assert_refused(draw(write(tmp_path, sizing), output), output, message)


@pytest.mark.parametrize("text, message", [
    pytest.param(None, "not found", id="missing"),
    pytest.param('{"format": "amethyst-sizing-1", "devices": {', "not valid JSON", id="cut-short"),
    pytest.param('{"format": "amethyst-sizing-0", "devices": {}}', "has format 'amethyst-sizing-0'", id="old-format"),
])
def test_garbled_sizing_writes_no_gds(tmp_path, text, message):
    sizing = tmp_path / "sizing.json"
    if text is not None:
        sizing.write_text(text)
    output = tmp_path / "mirror_bank.gds"
    assert_refused(draw(sizing, output), output, message, sizing)
