"""Predictions with the extracted wiring against the extracted top"""

import json
import shutil
from pathlib import Path

import pytest

from amethyst_sizer import extracted, predictions
from amethyst_sizer.extracted import ROWS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extracted"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
KIT = ("--design", str(ROOT / "design" / "aaf.toml"), "--limits", str(ROOT / "signoff" / "aaf.limits.toml"),
       "--tables", str(ROOT / "build" / "tables"), "--passives", str(ROOT / "build" / "passives"),
       "--junctions", str(ROOT / "build" / "junctions"), "--workers", "2")

# sign-off worst of each row in values.csv of the cases
EXTRACTED = {"gain_dc": 52.0, "zin": 40.0, "noise": 20.0, "pm_dm": 60.0, "pm_cm": 66.0, "f3db_low": 6.0,
             "f3db_high": 9.0, "idd": 2.5}


def case(name):
    return json.loads((CASES / name).read_text())


def run(tmp_path, values=None, prediction=None, pending="pending", sizing=None):
    """The comparison on the cases, with any of its inputs replaced by text written to tmp_path"""
    paths = {}
    for name, text, default in (("values.csv", values, CASES / "values.csv"),
                                ("aaf_extracted.json", prediction, CASES / "aaf_extracted.json"),
                                ("sizing.json", sizing, CASES / "sizing.json")):
        if text is None:
            paths[name] = default
        else:
            paths[name] = tmp_path / name
            paths[name].write_text(text if isinstance(text, str) else json.dumps(text, indent=1))
    output = tmp_path / "report"
    print(f"comparing {paths['values.csv'].name} with {paths['aaf_extracted.json'].name} against {pending}")
    status = extracted.main([str(paths["values.csv"]), str(paths["aaf_extracted.json"]), str(CASES / pending),
                             str(output), "--sizing", str(paths["sizing.json"])])
    print(f"exit status {status}")
    return status, output / extracted.REPORT


def with_worst(row, value):
    data = case("aaf_extracted.json")
    data["worst"][row]["worst"] = value
    return data


# bands

def test_cases_agree(tmp_path, capsys):
    status, report = run(tmp_path)
    printed = capsys.readouterr().out
    assert status == 0, printed
    assert "extracted: PASS" in printed
    text = report.read_text()
    for row in ROWS:
        assert f"| {row} |" in text
    assert "| pm_dm | ±3 deg | 60 deg | ff temp=-40 trim_icm=3 trim_tail=3 vdd=3.6 | 58 deg |" in text
    assert "| gain_dc | ±1 dB | 52 dB | ss temp=125 trim_icm=0 trim_tail=0 vdd=3.0 | 52.4 dB |" in text
    assert "the budget figure of f3db_high comes from the predictions file" in text


def band_cases():
    for row, (_, _, _, band) in ROWS.items():
        for sign in (1, -1):
            for step, within in ((-0.001, True), (0.001, False)):
                yield pytest.param(row, sign, step, within, id=f"{row}-{'over' if sign > 0 else 'under'}-"
                                                               f"{'inside' if within else 'past'}")


@pytest.mark.parametrize("row, sign, step, within", list(band_cases()))
def test_band_edges(tmp_path, capsys, row, sign, step, within):
    band, sign_off = ROWS[row][3], EXTRACTED[row]
    if band.relative:
        value = sign_off * (1 + sign * (band.limit + step))
    else:
        value = sign_off + sign * (band.limit + step * 10)
    status, report = run(tmp_path, prediction=with_worst(row, value))
    printed = capsys.readouterr().out
    print(printed)
    print(f"{row}: predicted {value:.6g} against {sign_off:g}")
    name = f"agreement:extracted:{row}"
    if within:
        assert status == 0
        assert name not in printed
    else:
        assert status == 1
        assert f"FAIL {name} misses and is not listed" in printed
        assert f"| {row} |" in report.read_text() and "| miss |" in report.read_text()


def test_relative_difference_is_taken_to_the_sign_off_figure():
    # 9 against 10 is 10 % under, and 10 against 9 is 11.1 % over
    band = ROWS["zin"][3]
    assert extracted.compare(9.0, 10.0, band) == (pytest.approx(-0.1), True)
    assert not extracted.compare(10.0, 9.0, band)[1]
    assert not extracted.compare(1.0, 0.0, band)[1]


# worst of the sign-off figures

def two_lines(row, unit, first, second):
    return (f"{row},tt temp=27 trim_icm=0 trim_tail=0 vdd=3.3,{first},{unit},layout\n"
            f"{row},ss temp=125 trim_icm=0 trim_tail=0 vdd=3.0,{second},{unit},layout\n")


@pytest.mark.parametrize("name", list(ROWS))
def test_worst_in_either_order(tmp_path, name):
    row, unit, pick, _ = ROWS[name]
    low, high = (5.5, 9.5) if row == "f3db" else (10.0, 12.0)
    expected = low if pick is min else high
    base = (CASES / "values.csv").read_text().splitlines(keepends=True)
    kept = "".join(line for line in base if not line.startswith(f"{row},"))
    for first, second in ((low, high), (high, low)):
        path = tmp_path / f"values_{first}_{second}.csv"
        path.write_text(kept + two_lines(row, unit, first, second))
        worst = extracted.extracted_worst(extracted.read_values(path))[name]
        print(f"{name}: {first} then {second} gives {worst.value} at {worst.where}")
        assert worst.value == expected
        assert worst.where.startswith("tt" if expected == first else "ss")


def test_schematic_figures_are_left_out():
    figures = extracted.read_values(CASES / "values.csv")
    worst = extracted.extracted_worst(figures)
    print(f"gain_dc: {[item.value for item in figures['gain_dc']]}, worst {worst['gain_dc'].value}")
    assert [item.value for item in figures["gain_dc"]] == [55.0, 52.0]
    assert worst["gain_dc"].value == 52.0


# inputs that cannot be judged

VALUES = (CASES / "values.csv").read_text()


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "does not begin with the header"),
    (VALUES.replace("row,where,value,unit,netlist", "row,where,value,unit"), "does not begin with the header"),
    (VALUES + "pm_dm,tt temp=27 vdd=3.3,60.0,deg\n", "line 21 has 4 fields"),
    (VALUES.replace(",60.0,deg,layout", ",sixty,deg,layout"), "gives pm_dm the value 'sixty'"),
    (VALUES.replace(",60.0,deg,layout", ",nan,deg,layout"), "gives pm_dm the value 'nan'"),
    (VALUES.replace(",2.5,mA,layout", ",2.5,uA,layout"), "gives idd in 'uA', not mA"),
    ("".join(line for line in VALUES.splitlines(keepends=True) if not line.startswith("noise")),
     "has no layout figure of row noise"),
    (VALUES.replace("schematic", "layout").replace(",layout", ",schematic"), "has no layout figure of row gain_dc"),
], ids=["missing", "empty", "header", "short line", "word", "nan", "unit", "no row", "schematic only"])
def test_bad_values_fail(tmp_path, capsys, text, message):
    if text is None:
        status = extracted.main([str(tmp_path / "values.csv"), str(CASES / "aaf_extracted.json"),
                                 str(CASES / "pending"), str(tmp_path), "--sizing", str(CASES / "sizing.json")])
        report = tmp_path / extracted.REPORT
    else:
        status, report = run(tmp_path, values=text)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert message in printed
    assert "extracted: FAIL" in printed
    assert not report.exists()


def without(data, *keys):
    table = data
    for key in keys[:-1]:
        table = table[key]
    del table[keys[-1]]
    return data


@pytest.mark.parametrize("prediction, message", [
    ('{"format": "amethyst-extracted-1", "worst": ', "is not valid JSON"),
    ({**case("aaf_extracted.json"), "format": "amethyst-grid-1"}, "has format 'amethyst-grid-1'"),
    (without(case("aaf_extracted.json"), "worst", "f3db_high"), "gives f3db_high no numeric worst"),
    (with_worst("pm_cm", "65"), "gives pm_cm no numeric worst"),
    (with_worst("idd", float("nan")), "gives idd no numeric worst"),
    (without(case("aaf_extracted.json"), "worst_with_budget"), "worst_with_budget is missing"),
    (without(case("aaf_extracted.json"), "nets_pf", "voutn"), "gives no nets_pf of every net"),
    (without(case("aaf_extracted.json"), "wiring_pf", "tail"), "gives no wiring_pf of every node"),
], ids=["garbled", "format", "no row", "text", "nan", "no budget", "no net", "no node"])
def test_bad_predictions_fail(tmp_path, capsys, prediction, message):
    status, report = run(tmp_path, prediction=prediction)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert message in printed
    assert not report.exists()


def test_wrong_unit_of_a_prediction_fails(tmp_path, capsys):
    data = case("aaf_extracted.json")
    data["worst"]["f3db_low"]["unit"] = "Hz"
    status, _ = run(tmp_path, prediction=data)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "gives f3db_low in 'Hz', not MHz" in printed


def test_missing_predictions_or_sizing_fails(tmp_path, capsys):
    status = extracted.main([str(CASES / "values.csv"), str(tmp_path / "aaf_extracted.json"), str(CASES / "pending"),
                             str(tmp_path)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "not found; write it with make predictions-extracted" in printed

    sizing = case("sizing.json")
    del sizing["predicted"]["worst"]["zin"]
    status, _ = run(tmp_path, sizing=sizing)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "gives zin no numeric worst and point in predicted.worst" in printed


def test_missing_pending_file_fails(tmp_path, capsys):
    status, report = run(tmp_path, pending="absent")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "not found" in printed
    assert not report.exists()


# listed misses

def test_listed_miss_passes(tmp_path, capsys):
    status, report = run(tmp_path, prediction=with_worst("pm_cm", 62.9), pending="pending_pm_cm")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "agreement:extracted:pm_cm is listed in" in printed
    text = report.read_text()
    assert "| miss, listed |" in text
    assert "| `agreement:extracted:pm_cm` | the sizer's first-stage CM margin reads low" in text


def test_listed_row_that_no_longer_misses_fails(tmp_path, capsys):
    status, _ = run(tmp_path, pending="pending_pm_cm")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "FAIL agreement:extracted:pm_cm is listed in" in printed and "no longer misses" in printed


def test_other_listed_rows_are_left_alone(tmp_path, capsys):
    status, _ = run(tmp_path, prediction=with_worst("noise", 23.0), pending="pending_pm_cm")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "FAIL agreement:extracted:noise misses and is not listed" in printed
    assert "FAIL agreement:extracted:pm_cm is listed" in printed


# wiring of the predictions

def test_pair_takes_the_mean_of_its_two_nets(capsys):
    totals, wiring = predictions.read_extracted_wiring(CASES / "wiring_hand.json")
    # vinp 0.21 and vinn 0.24 pF make 0.225 pF, o1 0.16 pF and vout 0.31 pF; single nets are taken as they are
    hand = {"vin": 0.225e-12, "o1": 0.16e-12, "vout": 0.31e-12, "cm1": 0.06e-12, "cm2": 0.25e-12, "tail": 0.26e-12}
    for line in predictions.wiring_text(totals, wiring):
        print(line)
    assert set(wiring) == set(hand)
    for node, value in hand.items():
        # abs=0, since pytest.approx would otherwise pass any two capacitances in farads
        assert wiring[node] == pytest.approx(value, rel=1e-12, abs=0), node
    assert totals["vinn"] == 0.24


def wiring_case(tmp_path, edit):
    data = case("wiring_hand.json")
    edit(data)
    path = tmp_path / "wiring.json"
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["nets"].pop("o1n"), "lacks net o1n"),
    (lambda data: data["nets"]["cm2"].pop("total_pf"), "gives cm2 total_pf = None"),
    (lambda data: data["nets"]["tail"].update(total_pf="0.26p"), "gives tail total_pf = '0.26p'"),
    (lambda data: data["nets"]["vinp"].update(total_pf=-0.01), "gives vinp total_pf = -0.01"),
    (lambda data: data.pop("nets"), "has no nets table"),
    (lambda data: data.update(format="amethyst-wiring-0"), "has format 'amethyst-wiring-0'"),
], ids=["no net", "no total", "text", "negative", "no nets", "format"])
def test_bad_wiring_fails_and_writes_nothing(tmp_path, capsys, edit, message):
    path = wiring_case(tmp_path, edit)
    stale = tmp_path / predictions.EXTRACTED_OUTPUT
    stale.write_text("stale\n")
    status = predictions.main([str(SIZING), "--wiring", str(path), "--output", str(tmp_path), *KIT])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert message in error
    assert not stale.exists()


def test_missing_or_garbled_wiring_fails(tmp_path, capsys):
    status = predictions.main([str(SIZING), "--wiring", str(tmp_path / "wiring.json"), "--output", str(tmp_path),
                               *KIT])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "not found; write it with make wiring" in error
    (tmp_path / "wiring.json").write_text('{"format": "amethyst-wiring-1", "nets": {"vinp": ')
    status = predictions.main([str(SIZING), "--wiring", str(tmp_path / "wiring.json"), "--output", str(tmp_path),
                               *KIT])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "is not valid JSON" in error
    assert not (tmp_path / predictions.EXTRACTED_OUTPUT).exists()


@pytest.fixture(scope="module")
def sizing():
    data = json.loads(SIZING.read_text())
    assert data["generator"] == "amethyst_sizer.sizer", "build/sizing/aaf.json was not written by make sizing"
    return data


def predict(folder, wiring):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SIZING, folder / "aaf.json")
    print(f"predicting {folder / 'aaf.json'} with {wiring.name}")
    status = predictions.main([str(folder / "aaf.json"), "--wiring", str(wiring), *KIT])
    assert status == 0
    assert not (folder / "aaf_grid.json").exists(), "the extracted-wiring run wrote the schematic predictions"
    return json.loads((folder / predictions.EXTRACTED_OUTPUT).read_text())


def test_budget_as_extracted_wiring_gives_the_sizers_worst(tmp_path, sizing):
    written = predict(tmp_path, CASES / "wiring_budget.json")
    assert written["wiring_pf"] == pytest.approx(sizing["wiring_pf"], rel=1e-12)
    for row in ("gain_dc", "zin", "noise", "pm_dm", "pm_cm", "f3db", "idd"):
        expected = sizing["predicted"]["worst"][row]
        name = extracted.f3db_end(expected) if row == "f3db" else row
        entry = written["worst"][name]
        print(f"{name}: {entry['worst']:.6f} {entry['unit']} at {entry['at']}, the sizer's {expected['worst']:.6f} at "
              f"{expected['at']}")
        assert entry["worst"] == pytest.approx(expected["worst"], rel=1e-9)
        assert entry["at"] == expected["at"]
        assert entry["unit"] == expected["unit"]
    assert written["worst"] == written["worst_with_budget"]


def test_extracted_wiring_moves_the_margins(tmp_path, sizing, capsys):
    written = predict(tmp_path, CASES / "wiring_hand.json")
    printed = capsys.readouterr().out
    print(printed)
    assert "vin takes 0.22500 pF, the mean of vinp 0.21000 pF and vinn 0.24000 pF" in printed
    assert written["wiring_pf"] == pytest.approx({"vin": 0.225, "o1": 0.16, "vout": 0.31, "cm1": 0.06, "cm2": 0.25,
                                                  "tail": 0.26}, rel=1e-12)
    assert written["budget_pf"] == pytest.approx(sizing["wiring_pf"], rel=1e-12)
    assert list(written["worst"]) == list(ROWS)
    for row in ("pm_dm", "pm_cm"):
        moved, budget = written["worst"][row]["worst"], written["worst_with_budget"][row]["worst"]
        print(f"{row}: {moved:.3f} deg with the hand wiring, {budget:.3f} deg with the budget")
        # less wiring than the budget on every node leaves more phase margin
        assert moved > budget
    assert written["worst_with_budget"]["pm_dm"]["worst"] == pytest.approx(sizing["predicted"]["worst"]["pm_dm"]["worst"],
                                                                           rel=1e-9)
