"""Closed bench as a command on the reduced netlist"""

import os
import shutil
import sys
from pathlib import Path

import pytest
from bench_alone import SPICEINIT, run_alone

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import closed  # noqa: E402
import closed_post  # noqa: E402
from runlog import least_idd_ma  # noqa: E402

from amethyst_sizer.spice import printed  # noqa: E402

DECK = ROOT / "benches" / "closed.sp"
SCHEMATIC = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
POINT = "tt temp=27 trim_icm=0 trim_tail=0 vdd=3.3"
FIGURES = ("f3db_mhz", "zin_ohm", "in_pa", "idd_ma")
# The deck alone runs at trim codes 1 and 1, so its parameter line is set to the codes of the header.
DECK_PARAMETERS = ".param vdd=3.3 trim_tail=1 trim_icm=1"
HEADER_PARAMETERS = ".param vdd=3.3 trim_tail=0 trim_icm=0"
MOST_RELATIVE = 1e-3


def write_header(folder):
    """A header as sign-off writes it for tt, 3.3 V and 27 C with both trim codes at 0"""
    kit = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = (("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
                ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt"))
    lines = [f"* {POINT}"] + [f".lib {kit / name}.lib {section}" for name, section in sections]
    lines += [f".include {kit / 'sg13g2_bondpad.lib'}", ".option seed=1 itl1=500", ".temp 27", ".param vdd=3.3",
              ".param trim_icm=0", ".param trim_tail=0"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def control_block(lines):
    start = next(k for k, line in enumerate(lines) if line.split()[:1] == [".control"])
    end = next(k for k, line in enumerate(lines) if line.split()[:1] == [".endc"])
    return lines[start:end + 1]


def dropped(line):
    words = line.split()
    return bool(words) and words[0].lower() in (".lib", ".include", ".param")


def needs(*paths):
    for path in paths:
        if not Path(path).is_file():
            pytest.fail(f"no {path}; run make sizing netlist and set PDK_ROOT")


# deck

def test_deck_keeps_its_control_block_and_drops_its_own_models_and_parameters(tmp_path):
    header, netlist = write_header(tmp_path), tmp_path / "reduced.spice"
    template = DECK.read_text().splitlines()
    lines = closed.deck(DECK.read_text(), header, netlist).splitlines()
    print("\n".join(lines[:8]))
    assert lines[:3] == [template[0], f".include {header}", f".include {netlist}"]
    assert control_block(lines) == control_block(template)

    # check the rest against the template without its own models, cells and parameters
    assert not [line for line in lines[3:] if dropped(line)]
    assert lines[3:] == [line for line in template[1:] if not dropped(line)]
    assert sum(dropped(line) for line in template) == 5


@pytest.mark.parametrize("change, reason", [("title", "has no title line"), ("control", "has no control block")])
def test_deck_without_a_title_or_a_control_block_is_refused(tmp_path, change, reason):
    lines = DECK.read_text().splitlines()
    if change == "title":
        lines = lines[1:]
    else:
        block = control_block(lines)
        start = lines.index(block[0])
        lines = lines[:start] + lines[start + len(block):]
    with pytest.raises(closed.SetupError, match=reason):
        closed.deck("\n".join(lines) + "\n", write_header(tmp_path), tmp_path / "reduced.spice")
    print(f"{change} removed: refused")


# run against the deck alone

@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    """Figures of benches/closed.sp run alone on the schematic, judged as closed_post.py judges a deck run"""
    needs(SCHEMATIC, SIZING, SPICEINIT)
    folder = tmp_path_factory.mktemp("alone")
    result = run_alone(folder, DECK, SCHEMATIC.read_text(), replace=[(DECK_PARAMETERS, HEADER_PARAMETERS)])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    log = result.stdout + result.stderr
    figures = printed(log)
    added, reason = closed_post.judge(log, folder / "benches", least_idd_ma(SIZING))
    assert not reason, reason
    figures.update(added)
    print("alone: " + ", ".join(f"{name} {figures[name]:.6g}" for name in FIGURES))
    return figures


@pytest.mark.parametrize("reduced", [True, False], ids=["reduced", "unreduced"])
def test_run_on_the_schematic_gives_the_figures_of_the_deck_alone(tmp_path, monkeypatch, alone, reduced):
    needs(SCHEMATIC, SIZING, SPICEINIT)

    # run in a folder that holds the kit's start-up file, from the project for the sizing
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(SPICEINIT, folder)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    figures, notes = closed.run(folder, write_header(tmp_path), SCHEMATIC, reduced=reduced, timeout=300)
    for note in notes:
        print(note)
    print("command: " + ", ".join(f"{name} {figures.get(name, float('nan')):.6g}" for name in FIGURES))

    # compare each figure with the deck alone
    assert figures.get("alive") == alone.get("alive") == 1
    for name in FIGURES:
        assert name in figures, f"the command run gave no {name}"
        relative = figures[name] / alone[name] - 1
        print(f"{name}: {figures[name]:.6g} against {alone[name]:.6g} alone, {100 * relative:+.4f} %")
        assert abs(relative) <= MOST_RELATIVE
    assert any(line.startswith(".include") and "header.spice" in line
               for line in (folder / "run.sp").read_text().splitlines())


def test_deck_keeps_the_settings_that_the_header_leaves_to_it(tmp_path):
    # the trim bench's header sets vdd alone, since the deck sweeps both trim codes itself
    header = tmp_path / "header.spice"
    header.write_text("* ff temp=-40 vdd=3.0\n.temp -40\n.param vdd=3.0\n")
    text = closed.deck((ROOT / "benches" / "trim.sp").read_text(), header, tmp_path / "reduced.spice")
    settings = [line for line in text.splitlines() if line.split()[:1] == [".param"]]
    print(settings)
    assert settings[0] == ".param trim_tail=1 trim_icm=1"
    assert not any("vdd=" in line for line in settings)


def test_deck_with_a_garbled_parameter_line_is_refused(tmp_path):
    header = write_header(tmp_path)
    template = DECK.read_text().replace(DECK_PARAMETERS, ".param vdd 3.3 trim_tail=1")
    with pytest.raises(closed.SetupError, match="not a list of name=value settings"):
        closed.deck(template, header, tmp_path / "reduced.spice")
