"""Filter netlist tests"""

import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "aaf.json"
CASES = ROOT / "tests" / "cases" / "aaf_netlist"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
WRITERS = {"hdl21": ROOT / "generator" / "aaf.py", "plain": ROOT / "generator" / "aaf_plain.py"}
TITLES = {"hdl21": "written by generator/aaf.py with Hdl21 from", "plain": "written by generator/aaf_plain.py from"}

PORTS = ["vdd", "vss", "vinp", "vinn", "voutp", "voutn", "ibias", "trim_tail0", "trim_tail1", "trim_icm0",
         "trim_icm1"]
INTERNAL_NETS = {"tail", "o1p", "o1n", "cm1", "cm2", "zp", "zn", "startup", "tail_leg0", "tail_leg1", "icm_leg0",
                 "icm_leg1", "trim_tail0_n", "trim_tail1_n", "trim_icm0_n", "trim_icm1_n"}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
QUANTITY = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
RESISTOR = re.compile(r"(rcm1|rcm2|rz|rf)([pn])_(\d+)")
CAPACITOR = re.compile(r"(ccm1|ccm2|cc|cf)([pn])")

# bench of the specification's conditions
VDD = 3.3
IREF = 20e-6
RS = 250.0
LOAD = 1e-12
POINTS = [(trim, code) for trim in ("tail", "icm") for code in range(4)]


def quantity(text, prefixed=False):
    """Value of a SPICE number, or None when it is not one"""
    match = QUANTITY.fullmatch(text)
    if match is None or (prefixed and match.group(2) is None):
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def statements(text):
    """Lines of a deck with continuations joined and comments dropped"""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert joined, f"continuation with nothing to continue: {raw!r}"
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_netlist(path):
    """Ports and instances of subcircuit aaf; a line that is not understood fails"""
    lines = statements(path.read_text())
    assert lines, f"{path.name} holds no statements"
    head = lines[0].split()
    assert head[0].lower() == ".subckt" and head[1] == "aaf", f"{path.name} opens with {lines[0]!r}"
    assert lines[-1].split()[0].lower() == ".ends", f"{path.name} closes with {lines[-1]!r}"
    assert lines[-1].split()[1:] in ([], ["aaf"]), f"{path.name} closes with {lines[-1]!r}"

    # instances
    instances = {}
    for line in lines[1:-1]:
        tokens = line.split()
        name = tokens[0]
        assert name[0].lower() not in "rcviegfhb", f"ideal element in {path.name}: {line!r}"
        assert name[0].lower() == "x", f"element that is no kit subcircuit in {path.name}: {line!r}"
        positional = [token for token in tokens if "=" not in token]
        assert tokens[:len(positional)] == positional, f"unparsed line in {path.name}: {line!r}"
        params = {}
        for token in tokens[len(positional):]:
            key, _, value = token.partition("=")
            assert key and value, f"unparsed parameter {token!r} in {path.name}: {line!r}"
            params[key.lower()] = value.strip("'\"")
        model = positional[-1]
        assert model in KIT_DEVICES, f"{model} is no kit device, in {path.name}: {line!r}"
        assert name.lower() not in instances, f"{name} twice in {path.name}"
        instances[name.lower()] = {"model": model, "nets": [net.lower() for net in positional[1:-1]],
                                   "params": params, "line": line}
    return head[2:], instances


def sizing_entry(sizing, name):
    """Sizing entry of an instance, with the number of segments or units the writers split it into"""
    bare = name.removeprefix("x")
    if bare.upper() in sizing["devices"]:
        return sizing["devices"][bare.upper()]
    match = RESISTOR.fullmatch(bare) or CAPACITOR.fullmatch(bare)
    assert match, f"instance {name} names no device of the sizing"
    passives = {key.lower(): entry for key, entry in sizing["passives"].items()}
    return passives[match.group(1)]


def descriptions(instances):
    """Each instance as (device type, nets, W, L, fingers or units), with lengths in tenths of a nm"""
    described = Counter()
    for instance in instances.values():
        params = instance["params"]
        count = params.get("ng") if instance["model"] in MOS else params.get("m", "1")
        width, length = (round(quantity(params[key]) * 1e10) for key in ("w", "l"))
        described[(instance["model"], tuple(instance["nets"]), width, length, round(quantity(count)))] += 1
    return described


def hdl21_python():
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"no {HDL21_PYTHON.relative_to(ROOT)}; run make netlist to install Hdl21 and write the netlist")
    return str(HDL21_PYTHON)


def write(writer, sizing, output):
    python = hdl21_python() if writer == "hdl21" else sys.executable
    command = [python, str(WRITERS[writer]), str(sizing), str(output)]
    print(f"writing {output.name} with {WRITERS[writer].relative_to(ROOT)} from {sizing}")
    return subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT)


@pytest.fixture(scope="module")
def sizing():
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING.relative_to(ROOT)}; run make sizing first")
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def netlist(sizing, tmp_path_factory):
    """Netlist of a writer from the built sizing, written once"""
    folder = tmp_path_factory.mktemp("netlists")
    written = {}

    def make(writer):
        if writer not in written:
            output = folder / f"{writer}.spice"
            result = write(writer, SIZING.relative_to(ROOT), output)
            assert result.returncode == 0, result.stdout + result.stderr
            written[writer] = output
        return written[writer]
    return make


# Netlist read back

@pytest.mark.parametrize("writer", WRITERS)
def test_title_names_the_writer(writer, netlist):
    title = netlist(writer).read_text().splitlines()[0]
    print(f"{writer}: {title}")
    assert title == f"* aaf schematic, {TITLES[writer]} build/sizing/aaf.json; do not edit"


@pytest.mark.parametrize("writer", WRITERS)
def test_ports_and_device_counts(writer, sizing, netlist):
    ports, instances = read_netlist(netlist(writer))
    assert ports == PORTS

    # one instance per transistor, per rppd segment and per cap_cmim group of each side
    expected = Counter(entry["type"] for entry in sizing["devices"].values())
    expected["rppd"] = 2 * sum(entry["segments"] for entry in sizing["passives"].values() if entry["device"] == "rppd")
    expected["cap_cmim"] = 2 * sum(1 for entry in sizing["passives"].values() if entry["device"] == "cap_cmim")
    found = Counter(instance["model"] for instance in instances.values())
    print(f"{writer}: " + ", ".join(f"{count} {model}" for model, count in sorted(found.items())))
    assert found == expected
    for name in sizing["devices"]:
        assert f"x{name.lower()}" in instances, f"no instance of {name}"

    # named internal nets
    nets = {net for instance in instances.values() for net in instance["nets"]} - set(PORTS)
    series = {f"{name.lower()}{side}_{k}" for name, entry in sizing["passives"].items() if entry["device"] == "rppd"
              for side in "pn" for k in range(1, entry["segments"])}
    assert nets == INTERNAL_NETS | series


@pytest.mark.parametrize("writer", WRITERS)
def test_sizes_match_the_sizing(writer, sizing, netlist):
    _, instances = read_netlist(netlist(writer))
    worst = 0.0
    for name, instance in instances.items():
        params, line = instance["params"], instance["line"]
        entry = sizing_entry(sizing, name)

        # widths and lengths with their prefix
        for key, field in (("w", "w_um"), ("l", "l_um")):
            assert key in params, f"no {key} in {line!r}"
            value = quantity(params[key], prefixed=True)
            assert value is not None, f"{key}={params[key]} is no prefixed quantity in {line!r}"
            error = abs(value / (entry[field] * 1e-6) - 1)
            assert error < 0.01, f"{key}={params[key]} is {error:.1%} off the sizing's {entry[field]} um in {line!r}"
            worst = max(worst, error)

        # fingers, bends and units
        if instance["model"] in MOS:
            assert "nf" not in params, f"nf in {line!r}; the kit's MOS subcircuit takes ng"
            assert quantity(params.get("ng", "")) == entry["fingers"], f"not {entry['fingers']} fingers: {line!r}"
            assert quantity(params.get("m", "1")) == 1, f"a multiplier in {line!r}"
        elif instance["model"] == "rppd":
            assert quantity(params.get("b", "")) == 0, f"no b=0 in {line!r}"
            assert quantity(params.get("m", "1")) == 1, f"a multiplier in {line!r}"
        else:
            assert quantity(params.get("m", "1")) == entry["count"], f"not {entry['count']} units: {line!r}"
    print(f"{writer}: {len(instances)} instances, largest size error {worst:.2e}")


def test_both_writers_describe_one_circuit(netlist):
    hdl21_ports, hdl21 = read_netlist(netlist("hdl21"))
    plain_ports, plain = read_netlist(netlist("plain"))
    assert hdl21_ports == plain_ports
    assert sorted(hdl21) == sorted(plain), "the writers name their instances differently"
    hdl21_set, plain_set = descriptions(hdl21), descriptions(plain)
    print(f"{sum(hdl21_set.values())} instances from Hdl21, {sum(plain_set.values())} from the plain writer")
    assert hdl21_set == plain_set, (f"only from Hdl21: {sorted(hdl21_set - plain_set)}; "
                                    f"only from the plain writer: {sorted(plain_set - hdl21_set)}")


# Sizing files that both writers must refuse

def text_fingers(folder):
    entries = json.loads(SIZING.read_text())
    entries["devices"]["M5"]["fingers"] = "8"
    path = folder / "text_fingers.json"
    path.write_text(json.dumps(entries))
    return path


BAD_SIZINGS = [
    pytest.param(lambda folder: folder / "missing.json", "not found", id="missing"),
    pytest.param(lambda folder: CASES / "garbled.json", "is not valid JSON", id="garbled"),
    pytest.param(lambda folder: CASES / "wrong_format.json", "has format 'amethyst-sizing-0'", id="wrong-format"),
    pytest.param(text_fingers, "gives M5 no numeric fingers", id="text-fingers"),
]


@pytest.mark.parametrize("writer", WRITERS)
@pytest.mark.parametrize("make_sizing, message", BAD_SIZINGS)
def test_bad_sizing_is_refused(writer, make_sizing, message, sizing, tmp_path):
    output = tmp_path / "netlist" / "aaf.spice"
    result = write(writer, make_sizing(tmp_path), output)
    print(f"{writer}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.parent.exists(), "a refused sizing left a netlist folder behind"


# Trim legs and start-up path in ngspice

def deck():
    lines = ["* aaf trim legs and start-up path at tt, 3.3 V, 27 C",
             ".lib cornerMOShv.lib mos_tt",
             ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ",
             ".include aaf.spice",
             ".temp 27",
             ".option num_threads=1",
             f"vdd vdd 0 {VDD}",
             f"iref ibias 0 {IREF}",
             *(f"v{pin} {pin} 0 0" for pin in PORTS[7:]),
             "xdut vdd 0 vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1 aaf"]
    for side in "pn":
        lines += [f"rs{side} vin{side} s{side} {RS}", f"cs{side} s{side} 0 1", f"cl{side} vout{side} 0 {LOAD}"]

    # one operating point per code of each trim, the other trim at code 0
    lines.append(".control")
    for trim, code in POINTS:
        point = f"{trim}{code}"
        for bit in (0, 1):
            for pin in ("tail", "icm"):
                level = VDD if pin == trim and code >> bit & 1 else 0
                lines.append(f"alter vtrim_{pin}{bit} dc = {level}")
        lines += ["op",
                  f"let itail_{point} = " + " + ".join(f"@n.xdut.{name}.nsg13_hv_pmos[ids]"
                                                      for name in ("xmt", "xmt_leg0", "xmt_leg1")),
                  f"let icm_{point} = " + " + ".join(f"@n.xdut.{name}.nsg13_hv_pmos[ids]"
                                                    for name in ("xmcm", "xmcm_leg0", "xmcm_leg1")),
                  f"let ipullp_{point} = @n.xdut.xms_pull_p.nsg13_hv_nmos[ids]",
                  f"let ipulln_{point} = @n.xdut.xms_pull_n.nsg13_hv_nmos[ids]",
                  f"let vsense_{point} = v(xdut.startup)",
                  f"print itail_{point} icm_{point} ipullp_{point} ipulln_{point} vsense_{point}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module", params=list(WRITERS))
def simulated(request, netlist, tmp_path_factory):
    assert shutil.which("ngspice"), "no ngspice on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    writer = request.param
    source = netlist(writer)
    folder = tmp_path_factory.mktemp(f"trim_{writer}")
    shutil.copy(source, folder / "aaf.spice")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "deck.sp").write_text(deck())
    print(f"running ngspice on the {writer} netlist in {folder}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    values = printed(result.stdout)
    for trim, code in POINTS:
        for name in ("itail", "icm", "ipullp", "ipulln", "vsense"):
            assert f"{name}_{trim}{code}" in values, f"ngspice printed no {name}_{trim}{code}: {result.stdout[-2000:]}"
    return writer, values


def test_trim_codes_step_by_one_leg(simulated, sizing):
    writer, values = simulated
    devices = sizing["devices"]
    for trim, current, base in (("tail", "itail", "MT"), ("icm", "icm", "MCM")):
        step = devices[f"{base}_LEG0"]["fingers"] / devices["MR"]["fingers"] * IREF
        assert devices[f"{base}_LEG1"]["fingers"] == 2 * devices[f"{base}_LEG0"]["fingers"]
        currents = [values[f"{current}_{trim}{code}"] for code in range(4)]
        print(f"{writer}: {trim} current at codes 0..3: " + ", ".join(f"{value * 1e6:.2f}" for value in currents)
              + f" uA, one leg {step * 1e6:.1f} uA")
        for code in range(1, 4):
            rise = currents[code] - currents[code - 1]
            assert rise == pytest.approx(step, rel=0.1), f"{trim} code {code - 1} to {code} rises {rise * 1e6:.2f} uA"


def test_currents_at_code_0_by_hand(simulated, sizing):
    # The mirrors share L and finger width with MR, so the finger ratio sets the current. Channel-length
    # modulation leaves a few percent.
    writer, values = simulated
    devices = sizing["devices"]
    finger = devices["MR"]["w_um"] / devices["MR"]["fingers"]
    for trim, current, base in (("tail", "itail", "MT"), ("icm", "icm", "MCM")):
        assert devices[base]["w_um"] / devices[base]["fingers"] == pytest.approx(finger)
        assert devices[base]["l_um"] == devices["MR"]["l_um"]
        hand = devices[base]["fingers"] / devices["MR"]["fingers"] * IREF
        found = values[f"{current}_{trim}0"]
        print(f"{writer}: {trim} current at code 0: hand {hand * 1e6:.2f} uA, ngspice {found * 1e6:.2f} uA "
              f"({found / hand - 1:+.2%})")
        assert found == pytest.approx(hand, rel=0.03)


def test_start_up_path_is_idle(simulated):
    writer, values = simulated
    pull = max(abs(values[f"ipull{side}_{trim}{code}"]) for side in "pn" for trim, code in POINTS)
    sense = max(values[f"vsense_{trim}{code}"] for trim, code in POINTS)
    print(f"{writer}: largest pull-down current {pull * 1e9:.4f} nA, highest sense node {sense:.3f} V "
          f"over {len(POINTS)} trim settings")
    assert pull < 1e-9
    assert sense < 0.3


def test_input_pair_is_the_cell_of_the_same_sizing(netlist):
    # the input_pair cell and the filter take M1 and M2 from one sizing entry
    cell = ROOT / "build" / "netlist" / "input_pair.spice"
    if not cell.is_file():
        pytest.fail(f"no {cell}; run make netlist")
    pair = {}
    for line in statements(cell.read_text()):
        tokens = line.split()
        if tokens[0].upper() in ("XM1", "XM2"):
            pair[tokens[0].lower()] = {key: quantity(value) for key, _, value in
                                       (token.partition("=") for token in tokens[6:])}
    _, instances = read_netlist(netlist("hdl21"))
    for name in ("xm1", "xm2"):
        filter_device = {key: quantity(instances[name]["params"][key]) for key in ("w", "l", "ng")}
        print(f"{name}: input_pair {pair[name]}, filter {filter_device}")
        assert filter_device == pytest.approx(pair[name], rel=1e-9)
        assert instances[name]["model"] == "sg13_hv_pmos"
