"""Predictions of a written sizing"""

import json
import re
import subprocess
from pathlib import Path

import pytest

from amethyst_sizer import predictions

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing"
KIT = ("--design", str(ROOT / "design" / "aaf.toml"), "--limits", str(ROOT / "signoff" / "aaf.limits.toml"),
       "--tables", str(ROOT / "build" / "tables"), "--passives", str(ROOT / "build" / "passives"),
       "--junctions", str(ROOT / "build" / "junctions"), "--workers", "4")


def sizing():
    return json.loads((SIZING / "aaf.json").read_text())


def predict(tmp_path, data):
    """Run the predictions command on a sizing file written to tmp_path, and give its exit code and outputs"""
    path = tmp_path / "aaf.json"
    text = json.dumps(data, indent=1) if isinstance(data, dict) else data
    path.write_text(text)
    print(f"predicting {path}")
    status = predictions.main([str(path), *KIT])
    outputs = {name: json.loads((tmp_path / name).read_text()) for name in predictions.OUTPUTS
               if (tmp_path / name).exists()}
    assert path.read_text() == text, "the predictions changed the sizing file"
    return status, outputs


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    status, outputs = predict(tmp_path_factory.mktemp("clean"), sizing())
    assert status == 0
    return outputs


def test_predictions_of_the_written_sizing_equal_the_sizers(clean):
    for name in predictions.OUTPUTS:
        written = json.loads((SIZING / name).read_text())
        print(f"{name}: {len(written['points'])} points written by the sizer, {len(clean[name]['points'])} predicted")
        assert written["generator"] == "amethyst_sizer.sizer", f"{name} was not written by make sizing; run it again"
        assert clean[name]["generator"] == "amethyst_sizer.predictions"
        assert clean[name]["points"] == written["points"]


def test_hand_edited_length_moves_every_prediction(tmp_path, clean):
    # M3 and M4 from their L to the next table length, with fingers and widths kept
    data = sizing()
    before = data["devices"]["M3"]["l_um"]
    after = {0.5: 0.6, 1: 1.5, 2: 3, 3: 5}[before]
    for name in ("M3", "M4"):
        data["devices"][name]["l_um"] = after
    status, edited = predict(tmp_path, data)
    assert status == 0
    print(f"M3 and M4 moved from L = {before} um to {after} um")

    for old, new in zip(clean["aaf_points.json"]["points"], edited["aaf_points.json"]["points"]):
        assert (old["corner"], old["vdd"], old["temperature"]) == (new["corner"], new["vdd"], new["temperature"])
        vgs = (new["devices"]["M3"]["vgs_v"] - old["devices"]["M3"]["vgs_v"]) * 1e3
        gbw = new["gbw_hz"] / old["gbw_hz"] - 1
        print(f"{old['corner']} {old['vdd']} V {old['temperature']} C codes {old['trim_tail']}/{old['trim_icm']}: "
              f"VGS of M3 {vgs:+.1f} mV, GBW {gbw * 100:+.2f} %")
        assert abs(vgs) > 5
        assert abs(gbw) > 1e-3
    for old, new in zip(clean["aaf_grid.json"]["points"], edited["aaf_grid.json"]["points"]):
        assert new["gain_dc"] != pytest.approx(old["gain_dc"], abs=0.01)


def one_finger_more(entry):
    entry.update(fingers=entry["fingers"] + 1, w_um=entry["w_um"] + entry["finger_w_um"])


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["devices"]["M5"].update(w_um=data["devices"]["M5"]["w_um"] + 1),
     "device M5 gives w_um = .* edit both together"),
    (lambda data: one_finger_more(data["devices"]["M6"]), "sizes M6 apart from M5"),
    (lambda data: one_finger_more(data["devices"]["MT_LEG1"]), "MT_LEG1 .* not 2 units"),
    (lambda data: data["passives"]["Cc"].update(value_f=data["passives"]["Cc"]["value_f"] / 2),
     "passive Cc gives a value .* edit the geometry and the value together"),
    (lambda data: data["devices"].pop("MR"), "has no devices entry MR"),
    (lambda data: data["devices"]["M1"].update(l_um="0.5u"), "device M1 gives l_um = '0.5u', not a positive number"),
    (lambda data: data["passives"]["Rf"].update(segments=1.5), "passive Rf gives segments = 1.5, not a whole number"),
    (lambda data: data.update(format="amethyst-sizing-0"), "has format 'amethyst-sizing-0'"),
])
def test_bad_sizing_fails_with_a_clear_error_and_writes_nothing(tmp_path, capsys, edit, message):
    data = sizing()
    edit(data)
    for name in predictions.OUTPUTS:
        (tmp_path / name).write_text("stale\n")
    status, outputs = predict(tmp_path, data)
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert outputs == {}
    assert re.search(message, error), error


def test_garbled_or_missing_sizing_fails(tmp_path, capsys):
    status, outputs = predict(tmp_path, '{"format": "amethyst-sizing-1", "devices": ')
    assert status == 1 and outputs == {}
    assert "is not valid JSON" in capsys.readouterr().err
    assert predictions.main([str(tmp_path / "nokit.json"), *KIT]) == 1
    assert "not found; write it with make sizing" in capsys.readouterr().err


@pytest.mark.parametrize("goals", [["predictions"], ["predictions", "agreement"]])
def test_make_predictions_never_sizes_again(goals):
    # make is asked what it would run with the sizer's model and writer newer than every built file
    result = subprocess.run(["make", "-n", "-W", "amethyst_sizer/model.py", "-W", "amethyst_sizer/report.py", *goals],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "amethyst_sizer.predictions build/sizing/aaf.json" in result.stdout
    assert "amethyst_sizer.sizer" not in result.stdout
    assert "generator/" not in result.stdout
