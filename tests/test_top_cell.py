"""Filter top cell tests"""

import shutil
from pathlib import Path

import klayout.db as db
import pytest
from modules import draw_layout

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "aaf.py"
BUILT = ROOT / "build" / "gds"
CELLS = ("capacitor_bank", "resistor_bank", "nmos_load_pair", "nmos_stage_pair", "startup", "input_pair",
         "pmos_load_pair", "mirror_bank", "trim_logic")
CENTRED = ("capacitor_bank", "resistor_bank", "nmos_load_pair", "nmos_stage_pair", "input_pair", "pmos_load_pair",
           "mirror_bank")
MIM = (36, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0)}
TEXTS = (8, 10, 30, 50, 67, 126)
EDGE = 1.0


def copy_cells(folder, leave_out=()):
    for cell in CELLS:
        if cell in leave_out:
            continue
        source = BUILT / f"{cell}.gds"
        if not source.is_file():
            raise AssertionError(f"{source} is missing; run make layout")
        shutil.copy(source, folder / source.name)
    print(f"copied {len(CELLS) - len(leave_out)} cell layouts to {folder}")


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    folder = tmp_path_factory.mktemp("top")
    copy_cells(folder)
    result = draw_layout(SCRIPT, cells=folder, gds=folder / "aaf.gds")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    layout = db.Layout()
    layout.read(str(folder / "aaf.gds"))
    return layout, layout.top_cell()


def labels(layout, cell):
    found = {}
    for number in TEXTS:
        index = layout.find_layer(number, 25)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((number, shape.dtext.x, shape.dtext.y))
    return found


def test_every_cell_placed_once_and_the_paired_cells_on_the_axis(top):
    layout, cell = top
    placed = {}
    for instance in cell.each_inst():
        placed.setdefault(instance.cell.name, []).append(instance.dbbox())
    print({name: len(boxes) for name, boxes in placed.items()})
    assert sorted(placed) == sorted(CELLS)
    assert all(len(boxes) == 1 for boxes in placed.values())
    for name in CENTRED:
        centre = placed[name][0].center().x
        print(f"{name} centred at x = {centre:.3f} um")
        assert abs(centre) < 0.01


def test_no_top_level_wire_over_a_mim_capacitor(top):
    layout, cell = top
    mim = db.Region(cell.begin_shapes_rec(layout.find_layer(*MIM)))
    assert not mim.is_empty()
    for name, (number, purpose) in METALS.items():
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        wires = db.Region(cell.shapes(index))
        overlap = wires & mim
        print(f"{name}: {overlap.area() * layout.dbu ** 2:.3f} um2 of top-level wiring over a MIM plate")
        assert overlap.is_empty()


def test_ports_on_their_edges_and_inner_nets_labelled(top):
    layout, cell = top
    box = cell.dbbox()
    found = labels(layout, cell)
    print({name: places for name, places in found.items()})
    for name in ("vinp", "vinn"):
        assert any(abs(x - box.left) <= EDGE for _, x, _ in found[name])
    for name in ("voutp", "voutn", "vdd", "vss"):
        assert any(abs(x - box.right) <= EDGE for _, x, _ in found[name])
    for name in ("ibias", "trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1"):
        assert any(abs(y - box.top) <= EDGE for _, _, y in found[name])
    for name in ("cm1", "cm2", "tail", "o1p", "o1n"):
        assert name in found


def test_missing_cell_stops_the_top_and_writes_nothing(tmp_path):
    copy_cells(tmp_path, leave_out=("startup",))
    result = draw_layout(SCRIPT, cells=tmp_path, gds=tmp_path / "aaf.gds")
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "startup.gds not found" in result.stderr
    assert not (tmp_path / "aaf.gds").exists()
