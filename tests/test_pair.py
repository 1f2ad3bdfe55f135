"""Matched rppd pair tests"""

import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import binom

from amethyst_sizer import pair
from amethyst_sizer.pair import Fit, Group, Pair, PairError, Size
from amethyst_sizer.passives import Passives

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "design" / "rpair.toml"
LIMITS_FILE = ROOT / "signoff" / "rpair.limits.toml"
PASSIVES = ROOT / "build" / "passives"
CASES = ROOT / "tests" / "cases" / "pair"

DESIGN = pair.load_design(DESIGN_FILE)
BENCH = pair.load_bench(LIMITS_FILE, DESIGN)

# coefficients near the kit's, for searches that need no ngspice run
NEAR_KIT = Fit(2.14, 1.36, ())


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rpair")
    command = [sys.executable, "-m", "amethyst_sizer.pair", str(DESIGN_FILE), "--passives", str(PASSIVES),
               "--output", str(folder)]
    print("running " + " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    return folder, result.stdout, json.loads((folder / "rpair.json").read_text())


@pytest.fixture(scope="module")
def passives():
    return Passives(PASSIVES)


@pytest.fixture(scope="module")
def measured(run, passives):
    """Coefficients of the real run, fitted again from the sizes that its sizing holds"""
    data = run[2]["pelgrom"]
    sizes = [Size(s["w_um"], s["l_um"], s["sigma_pct"], pair.body_share(passives, s["w_um"], s["l_um"], BENCH.temperature),
                  s["samples"]) for s in data["sizes"]]
    model = pair.fit(sizes)
    assert model.a_pct_um == pytest.approx(data["a_pct_um"], abs=1e-4)
    return model


def pair_of_area(passives, model, area, strips=2):
    """Pair of strips on the kit's grid whose area a resistor lies nearest to area um^2"""
    candidates = [pair.strip_pair(passives, DESIGN, BENCH, model, strips, 7.0 + k * 0.005) for k in range(600)]
    return min(candidates, key=lambda p: abs(p.area_um2 - area))


def design_variant(tmp_path, old, new):
    text = DESIGN_FILE.read_text()
    assert old in text
    path = tmp_path / "rpair.toml"
    path.write_text(text.replace(old, new))
    return path


# Limits and design

def test_bench_comes_from_the_locked_row():
    print(f"pair: bench {BENCH}")
    assert (BENCH.share, BENCH.samples, BENCH.least_passing) == (0.95, 200, 190)
    assert BENCH.window_pct == DESIGN.window_pct == 0.3
    assert BENCH.temperature == 27


@pytest.mark.parametrize("case, message", [
    ("nokit.toml", "design file .*nokit.toml not found"),
    ("garbled.toml", "is not valid TOML"),
    ("no_target.toml", r"lacks its \[target\] table"),
    ("alike_sizes.toml", "must differ in 1/w"),
])
def test_design_file_that_is_missing_or_garbled_fails(case, message):
    with pytest.raises(PairError, match=message):
        pair.load_design(CASES / case)


@pytest.mark.parametrize("old, new, message", [
    ("sigma_pct = 0.12", 'sigma_pct = "0.12"', "sigma_pct = '0.12', not a number"),
    ("width_step_um = 0.1", "width_step_um = 0.003", "not a whole number of the kit's 0.005 um grid"),
    ("most_strips = 16", "most_strips = 1", "an even count of 2 or more"),
    ("pairs = 2000", "pairs = 2000.5", "not a whole number"),
    ("pass_probability = 0.99", "pass_probability = 1.5", "must be under 1"),
])
def test_design_entry_that_is_wrong_fails(tmp_path, old, new, message):
    with pytest.raises(PairError, match=message):
        pair.load_design(design_variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("window_pct = 0.3", "window_pct = 0.5", "counts pairs within 0.3 %, but design file"),
    ('corner = "tt"', 'corner = "nokit"', "no single corner named 'nokit'"),
    ('corner = "tt"', 'corner = "ss"', "mismatch library only at typ"),
])
def test_design_that_disagrees_with_the_limits_fails(tmp_path, old, new, message):
    with pytest.raises(PairError, match=message):
        pair.load_bench(LIMITS_FILE, pair.load_design(design_variant(tmp_path, old, new)))


def test_garbled_design_removes_a_stale_sizing_and_writes_nothing(tmp_path, capsys):
    for name in ("rpair.json", "rpair.md"):
        (tmp_path / name).write_text("stale\n")
    status = pair.main([str(CASES / "garbled.toml"), "--limits", str(LIMITS_FILE), "--passives", str(PASSIVES),
                        "--output", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "is not valid TOML" in error
    assert not (tmp_path / "rpair.json").exists() and not (tmp_path / "rpair.md").exists()


# Monte Carlo logs

def test_log_gives_each_pair_its_relative_difference():
    # 10 mV over 10 ohm and 9.98004 ohm: (10 - 9.98004)/9.99002 = 0.1998 %, and the second pair is equal
    text = "va0#branch = -1.000e-03\nvb0#branch = -1.002e-03\na0 = 1.0e-02\nvb1#branch = -5e-4\nva1#branch = -5e-4\n"
    differences = pair.parse_log(text, 2, "run.log")
    print(f"pair: differences {differences}")
    assert differences == pytest.approx([0.001998002, 0.0], abs=1e-9)


@pytest.mark.parametrize("case, pairs, message", [
    ("garbled.log", 2, "unparsed line: 'vb1#branch = -9.0739#4911928e-06'"),
    ("short.log", 2, "lacks the current of vb1"),
    ("short.log", 1, "prints 3 source currents, not 2"),
])
def test_log_that_is_garbled_or_short_fails(case, pairs, message):
    with pytest.raises(PairError, match=message):
        pair.parse_log((CASES / case).read_text(), pairs, case)


@pytest.mark.parametrize("text, message", [
    ("va0#branch = -1e-3\nvb0#branch = nan\n", "not one that a resistor draws"),
    ("va0#branch = -1e-3\nvb0#branch = 1e-3\n", "not one that a resistor draws"),
    ("va0#branch = -1e-3\nva0#branch = -1e-3\nvb0#branch = -1e-3\n", "twice"),
    ("va0#branch = -1e-3\nvb0 = 1e-3\n", "unparsed line"),
    ("", "lacks the current of va0"),
])
def test_log_figure_that_is_not_a_current_fails(text, message):
    with pytest.raises(PairError, match=message):
        pair.parse_log(text, 1, "run.log")


def test_run_that_ngspice_cannot_finish_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pair, "LIBRARY", "nokit.lib")
    with pytest.raises(PairError, match="ngspice exited 1"):
        pair.simulate(tmp_path, pair.MISMATCH, 27, 1, [Group(2.0, 8.0, 1, 2)])


@pytest.mark.parametrize("mismatch, plain, message", [
    ([np.array([1e-3, 0.0])], [np.zeros(2)], "did not draw their own mismatch"),
    ([np.array([1e-3, 1e-3])], [np.zeros(2)], "two pairs .* the same difference"),
    ([np.array([1e-3, 2e-3])], [np.array([0.0, 1e-6])], "spreads a pair by 0.0001 %"),
])
def test_draws_that_are_shared_or_spread_fail(mismatch, plain, message):
    with pytest.raises(PairError, match=message):
        pair.check_draws(mismatch, plain, "run.log")


# Kit draws

def test_draws_repeat_with_the_seed_and_each_instance_draws_its_own(tmp_path):
    groups = [Group(2.0, 8.0, 1, 20)]
    first = pair.simulate(tmp_path / "first", pair.MISMATCH, 27, 7, groups)[0]
    again = pair.simulate(tmp_path / "again", pair.MISMATCH, 27, 7, groups)[0]
    other = pair.simulate(tmp_path / "other", pair.MISMATCH, 27, 8, groups)[0]
    plain = pair.simulate(tmp_path / "plain", pair.PLAIN, 27, 7, groups)[0]
    print(f"pair: seed 7 {first[:3]}, again {again[:3]}, seed 8 {other[:3]}, plain {plain[:3]}")
    assert np.array_equal(first, again)
    assert not np.any(first == other)
    assert np.all(first != 0) and len(np.unique(first)) == len(first)
    assert np.all(plain == 0)


# Fit

def test_fit_by_hand_gives_one_result_in_either_order():
    # y = sigma^2 w l: 1.25^2 * 4 = 6.25 at 1/w + 1/l = 1.25, 0.14^2 * 256 = 5.0176 at 0.15625
    # B^2 = (6.25 - 5.0176)/(1.25 - 0.15625) = 1.12677, A^2 = 6.25 - 1.25 * 1.12677 = 4.84154
    # A = 2.20035 %.um, B = 1.06149 %.um^1.5
    small, large = Size(1.0, 4.0, 1.25, 1.0, 2000), Size(8.0, 32.0, 0.14, 1.0, 2000)
    forward, backward = pair.fit([small, large]), pair.fit([large, small])
    print(f"pair: fit {forward.a_pct_um:.5f} %.um, {forward.b_pct_um15:.5f} %.um^1.5 and "
          f"{backward.a_pct_um:.5f}, {backward.b_pct_um15:.5f} in the other order")
    assert forward.a_pct_um == pytest.approx(2.20035, abs=1e-5)
    assert forward.b_pct_um15 == pytest.approx(1.06149, abs=1e-5)
    assert (backward.a_pct_um, backward.b_pct_um15) == pytest.approx((forward.a_pct_um, forward.b_pct_um15), rel=1e-12)


def test_fit_takes_out_the_contact_heads():
    # the same sigma over a body share of 0.9 is 1/0.9 of it without heads, so A and B grow by 1/0.9
    heads = pair.fit([Size(1.0, 4.0, 1.25 * 0.9, 0.9, 2000), Size(8.0, 32.0, 0.14 * 0.9, 0.9, 2000)])
    assert (heads.a_pct_um, heads.b_pct_um15) == pytest.approx((2.20035, 1.06149), abs=1e-5)


def test_fit_that_gives_a_negative_term_fails():
    with pytest.raises(PairError, match="B\\^2 = -"):
        pair.fit([Size(1.0, 4.0, 1.0, 1.0, 2000), Size(8.0, 32.0, 0.14, 1.0, 2000)])


# Share within the window and pass probability

@pytest.mark.parametrize("sigma, share, probability", [
    # 0.3/0.152 = 1.9737 sigma, erf(1.9737/sqrt 2) = 0.95158, so 9.68 of 200 pairs miss on average.
    # The binomial sum of k = 190 to 200 of C(200, k) 0.95158^k 0.04842^(200 - k) is 0.6236 (Poisson of 9.68: 0.6226).
    (0.152, 0.95158, 0.6236),
    # 0.3/0.12 = 2.5 sigma, erf(2.5/sqrt 2) = 0.98758, 2.48 misses on average, and 10 or fewer have 0.99995
    (0.12, 0.98758, 0.99995),
])
def test_share_and_pass_probability_by_hand(sigma, share, probability):
    found = pair.within_share(sigma, 0.3)
    chance = pair.pass_probability(found, 200, 190)
    print(f"pair: sigma {sigma} % gives {found:.5f} within 0.3 % and {chance:.5f} that 190 of 200 pass")
    assert found == pytest.approx(share, abs=1e-5)
    assert chance == pytest.approx(probability, abs=1e-4)
    assert chance == pytest.approx(binom.sf(189, 200, found), rel=1e-9)


@pytest.mark.parametrize("sigma, refused", [
    # 0.3/0.1331 = 2.2539 sigma, share 0.97580, 4.84 misses on average, probability 0.98993
    (0.1331, True),
    # 0.3/0.1330 = 2.2556 sigma, share 0.97591, 4.82 misses on average, probability 0.99023
    (0.1330, False),
])
def test_probability_just_under_the_floor_is_refused(sigma, refused):
    candidate = Pair(2, 9.0, 17.0, 500.0, 250.0, 1.0, sigma)
    if refused:
        with pytest.raises(PairError, match="190 of 200 samples pass is 0.990, under the floor of 0.99"):
            pair.judge(candidate, DESIGN, BENCH)
    else:
        share, probability = pair.judge(candidate, DESIGN, BENCH)
        print(f"pair: sigma {sigma} % passes with {probability:.5f}")
        assert probability == pytest.approx(0.99023, abs=1e-5)


# Sizing

def test_sigma_just_over_the_target_is_not_chosen(passives):
    chosen = pair.choose(DESIGN, BENCH, passives, NEAR_KIT)
    narrower = pair.strip_pair(passives, DESIGN, BENCH, NEAR_KIT, chosen.strips, chosen.w_um - DESIGN.width_step_um)
    print(f"pair: chose {chosen}, one step narrower {narrower}")
    assert chosen.sigma_pct <= 0.12 < narrower.sigma_pct
    assert chosen.strips % 2 == 0

    # hold the target just under and just at the chosen sigma
    tight = pair.choose(replace(DESIGN, sigma_pct=chosen.sigma_pct * (1 - 1e-9)), BENCH, passives, NEAR_KIT)
    exact = pair.choose(replace(DESIGN, sigma_pct=chosen.sigma_pct), BENCH, passives, NEAR_KIT)
    assert tight.area_um2 > chosen.area_um2
    assert exact == chosen


def test_pair_of_250_um2_is_refused_with_the_review_coefficient(passives):
    # A of 0.152 % times sqrt(area)/s with no edge term gives the review's 0.152 % at this size
    probe = pair_of_area(passives, NEAR_KIT, 250.0)
    model = Fit(0.152 * math.sqrt(probe.area_um2) / probe.body, 0.0, ())
    candidate = pair.strip_pair(passives, DESIGN, BENCH, model, probe.strips, probe.w_um)
    print(f"pair: {candidate}")
    assert candidate.area_um2 == pytest.approx(250.0, abs=0.5)
    assert candidate.sigma_pct == pytest.approx(0.152, rel=1e-9)
    with pytest.raises(PairError, match="95.16 % of pairs .* 190 of 200 samples pass is 0.624, under the floor"):
        pair.judge(candidate, DESIGN, BENCH)


def test_pair_of_250_um2_is_refused_with_the_measured_coefficients(passives, measured):
    candidate = pair_of_area(passives, measured, 250.0)
    share, probability = pair.figures(candidate.sigma_pct, BENCH)
    print(f"pair: {candidate} gives {share:.4f} within 0.3 % and {probability:.4f} that 190 of 200 pass")
    assert candidate.area_um2 == pytest.approx(250.0, abs=0.5)
    with pytest.raises(PairError, match=f"samples pass is {probability:.3f}, under the floor of 0.99"):
        pair.judge(candidate, DESIGN, BENCH)


def test_sizer_that_settles_for_250_um2_writes_nothing(tmp_path, passives, monkeypatch, capsys):
    probe = pair_of_area(passives, NEAR_KIT, 250.0)
    model = Fit(0.152 * math.sqrt(probe.area_um2) / probe.body, 0.0, ())
    monkeypatch.setattr(pair, "measure", lambda design, bench, kit, folder: model)
    design = design_variant(tmp_path, "sigma_pct = 0.12", "sigma_pct = 0.152")
    output = tmp_path / "sizing"
    output.mkdir()
    (output / "rpair.json").write_text("stale\n")
    status = pair.main([str(design), "--limits", str(LIMITS_FILE), "--passives", str(PASSIVES),
                        "--output", str(output)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert status == 1
    assert "under the floor of 0.99; nothing written" in captured.err
    assert list(output.iterdir()) == []


# Real run

def test_run_writes_the_sizing_format(run, passives):
    folder, printed, data = run
    assert list(data) == ["format", "generator", "about", "resistor", "pelgrom", "predicted", "run"]
    assert (data["format"], data["generator"]) == ("amethyst-rpair-1", "amethyst_sizer.pair")
    assert "do not edit" in data["about"]
    assert (folder / "rpair.md").read_text().startswith("# Matched rppd pair sizing\n\nWritten by")

    # resistor
    resistor = data["resistor"]
    assert list(resistor) == ["device", "strips", "strip_w_um", "strip_l_um", "strip_ohm", "value_ohm", "area_um2"]
    strips, w, l = resistor["strips"], resistor["strip_w_um"], resistor["strip_l_um"]
    assert resistor["device"] == "rppd" and strips % 2 == 0 and strips >= 2
    assert round(w / 0.1) * 0.1 == pytest.approx(w, abs=1e-9) and round(l / 0.005) * 0.005 == pytest.approx(l, abs=1e-9)
    assert resistor["strip_ohm"] == pytest.approx(passives.rppd(w, l, "typ", 27), abs=1e-3)
    assert resistor["value_ohm"] == pytest.approx(250.0, rel=2e-4)
    assert resistor["area_um2"] == pytest.approx(strips * w * l, abs=1e-3)

    # predicted figures
    predicted = data["predicted"]
    share = pair.within_share(predicted["sigma_pct"], 0.3)
    assert predicted["sigma_pct"] <= 0.12
    assert predicted["yield"] == pytest.approx(share, abs=1e-5)
    assert predicted["pass_probability"] == pytest.approx(binom.sf(189, 200, share), abs=1e-5)
    assert predicted["pass_probability"] >= 0.99
    assert (predicted["samples"], predicted["within_pct"], predicted["least_passing"]) == (200, 0.3, 190)
    assert f"probability {predicted['pass_probability']:.5f} that 190 of 200 samples pass" in printed
    assert data["pelgrom"]["seed"] == DESIGN.seed and len(data["pelgrom"]["sizes"]) == 2


def test_predicted_sigma_matches_a_direct_monte_carlo(run, measured, tmp_path):
    resistor = run[2]["resistor"]
    predicted = run[2]["predicted"]["sigma_pct"]
    group = Group(resistor["strip_w_um"], resistor["strip_l_um"], resistor["strips"], 200)
    differences = pair.simulate(tmp_path, pair.MISMATCH, BENCH.temperature, DESIGN.seed + 1, [group])[0]
    direct = pair.sigma_pct(differences)
    print(f"pair: {group}: predicted sigma {predicted:.4f} %, direct Monte Carlo {direct:.4f} %")
    assert direct == pytest.approx(predicted, rel=0.20)
