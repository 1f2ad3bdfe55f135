"""Deck benches of the filter on its reduced netlist"""

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import closed_post  # noqa: E402
import loop  # noqa: E402
import startup_post  # noqa: E402
import trim_post  # noqa: E402
from runlog import RunError, least_idd_ma, printed  # noqa: E402

# each deck's judge, as its post script applies it to a run's log and folder
JUDGES = {
    "closed": lambda log, folder: closed_post.judge(log, folder, least_idd_ma()),
    "startup": lambda log, folder: startup_post.judge(log, least_idd_ma()),
    "trim": lambda log, folder: trim_post.judge(log, least_idd_ma(), trim_post.nominal_codes()),
}
DROPPED = (".lib", ".include")


class SetupError(RunError):
    """A bench that cannot be set up or run, which is never a circuit result"""


def header_parameters(header):
    """Names of the parameters that a signoff header sets"""
    names = set()
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            names |= {word.split("=", 1)[0].lower() for word in words[1:] if "=" in word}
    return names


def deck(template, header, netlist, parameters):
    """A deck with the corner's header and the netlist given in place of its own models, cells and the settings
    of the parameters that the header sets"""
    lines = template.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SetupError("reduced: the deck has no title line")
    kept = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() in DROPPED:
            continue
        if words and words[0].lower() == ".param":
            if any("=" not in word for word in words[1:]):
                raise SetupError(f"reduced: the deck line {line.strip()!r} is not a list of name=value settings")
            own = [word for word in words[1:] if word.split("=", 1)[0].lower() not in parameters]
            if own:
                kept.append(" ".join([words[0], *own]))
            continue
        kept.append(line)
    if not any(line.split()[:1] == [".control"] for line in kept):
        raise SetupError("reduced: the deck has no control block")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *kept]) + "\n"


def run(bench, folder, header, netlist, reduced=True, timeout=1800):
    """Figures of one run of a deck bench in the order the deck and its judge print them, and the notes to print"""
    if bench not in JUDGES:
        raise SetupError(f"reduced: no deck bench {bench}")
    folder, text, notes = Path(folder), Path(netlist).read_text(), []
    if reduced:
        text, counts = loop.reduce(text)
        notes.append(f"{bench}: reduction shorts {counts['shorted']} of {counts['resistors']} resistors and merges "
                     f"{counts['devices_before']} transistors into {counts['devices_after']}")
    (folder / "reduced.spice").write_text(text)
    template = (HERE / f"{bench}.sp").read_text()
    (folder / "run.sp").write_text(deck(template, header, folder / "reduced.spice", header_parameters(header)))

    # run the deck, then judge it as its post script does
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SetupError(f"{bench}: ngspice exited {result.returncode}; see {folder / 'run.log'}")
    figures = {name: value for name, value in printed(log).items() if name.isidentifier()}
    added, reason = JUDGES[bench](log, folder)
    if reason:
        notes.append(reason)
    figures.update(added)
    return figures, notes


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SetupError(f"reduced: {name} is not set; the bench runs under signoff")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise SetupError(f"reduced: give one deck bench of {', '.join(JUDGES)}")
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), Path(environment("SIGNOFF_NETLIST"))
        if not netlist.is_file():
            raise SetupError(f"reduced: {netlist} not found")
        figures, notes = run(argv[0], folder, header, netlist)
    except (RunError, loop.SetupError, OSError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
