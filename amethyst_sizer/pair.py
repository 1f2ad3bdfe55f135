"""Matched rppd pair sizer"""

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from amethyst_sizer.measure import cpu_seconds, run_deck
from amethyst_sizer.measure import read_toml as read_toml_file
from amethyst_sizer.passives import (GRID_NM, GRID_UM, RPPD_MAX_L_UM, RPPD_MAX_W_UM, RPPD_MIN_L_UM, RPPD_MIN_W_UM,
                                     PassiveError, Passives, on_grid)

FORMAT = "amethyst-rpair-1"
GENERATOR = "amethyst_sizer.pair"
ROW = "match_yield"
LIBRARY = "cornerRES.lib"
MISMATCH = "res_typ_mismatch"
PLAIN = "res_typ"
PASSIVE_CORNER = "typ"
TEST_VOLTAGE = 0.01

# largest relative difference of a pair that still counts as none in the plain run, far under any mismatch
NO_SPREAD = 1e-9


class PairError(ValueError):
    """A design, limits or run that cannot be read, or a pair that cannot be sized"""


@dataclass(frozen=True)
class Design:
    path: str
    value_ohm: float
    width_step_um: float
    most_strips: int
    corner: str
    window_pct: float
    sigma_pct: float
    probability_floor: float
    seed: int
    pairs: int
    sizes_um: tuple


@dataclass(frozen=True)
class Bench:
    path: str
    share: float
    samples: int
    least_passing: int
    window_pct: float
    temperature: int


@dataclass(frozen=True)
class Group:
    """Pairs of one resistor shape in a Monte Carlo deck"""
    w_um: float
    l_um: float
    strips: int
    pairs: int


@dataclass(frozen=True)
class Size:
    """Measured pair sigma of one-strip resistors of one shape"""
    w_um: float
    l_um: float
    sigma_pct: float
    body: float
    samples: int


@dataclass(frozen=True)
class Fit:
    a_pct_um: float
    b_pct_um15: float
    sizes: tuple


@dataclass(frozen=True)
class Pair:
    strips: int
    w_um: float
    l_um: float
    strip_ohm: float
    value_ohm: float
    body: float
    sigma_pct: float

    @property
    def area_um2(self):
        return self.strips * self.w_um * self.l_um


# input files

def read_toml(path, what):
    return read_toml_file(path, what, PairError)


def table(data, name, where):
    value = data.get(name)
    if not isinstance(value, dict):
        raise PairError(f"{where} lacks its [{name}] table")
    return value


def number(entries, key, where, whole=False):
    if key not in entries:
        raise PairError(f"{where} lacks {key}")
    value = entries[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PairError(f"{where} gives {key} = {value!r}, not a number")
    if whole and value != int(value):
        raise PairError(f"{where} gives {key} = {value!r}, not a whole number")
    if value <= 0:
        raise PairError(f"{where} gives {key} = {value!r}, which must be positive")
    return int(value) if whole else float(value)


def grid_multiple(value, where, key):
    steps = round(value / GRID_UM)
    if steps < 1 or abs(value / GRID_UM - steps) > 1e-6:
        raise PairError(f"{where} gives {key} = {value:g} um, not a whole number of the kit's {GRID_UM:g} um grid")
    return on_grid(steps)


def load_design(path):
    data = read_toml(path, "design file")
    where = f"design file {path}"
    resistor = table(data, "resistor", where)
    bench = table(data, "bench", where)
    target = table(data, "target", where)
    monte_carlo = table(data, "monte_carlo", where)

    # resistor and search
    at = f"{where} [resistor]"
    most_strips = number(resistor, "most_strips", at, whole=True)
    if most_strips < 2:
        raise PairError(f"{at} gives most_strips = {most_strips}; each resistor needs an even count of 2 or more")
    width_step = grid_multiple(number(resistor, "width_step_um", at), at, "width_step_um")

    # bench and target
    corner = bench.get("corner")
    if not isinstance(corner, str):
        raise PairError(f"{where} [bench] lacks the name of its corner")
    floor = number(target, "pass_probability", f"{where} [target]")
    if floor >= 1:
        raise PairError(f"{where} [target] gives pass_probability = {floor:g}, which must be under 1")

    # Monte Carlo sizes
    at = f"{where} [monte_carlo]"
    sizes = monte_carlo.get("sizes_um")
    if (not isinstance(sizes, list) or len(sizes) < 2
            or not all(isinstance(s, list) and len(s) == 2 for s in sizes)):
        raise PairError(f"{at} sizes_um must list two or more [w, l] strip sizes in um")
    checked = []
    for n, (w, l) in enumerate(sizes):
        shape = {"w": w, "l": l}
        w = grid_multiple(number(shape, "w", f"{at} size {n}"), f"{at} size {n}", "w")
        l = grid_multiple(number(shape, "l", f"{at} size {n}"), f"{at} size {n}", "l")
        if not (RPPD_MIN_W_UM <= w <= RPPD_MAX_W_UM and RPPD_MIN_L_UM <= l <= RPPD_MAX_L_UM):
            raise PairError(f"{at} size {n} of {w:g} x {l:g} um is outside the PCell's limits")
        checked.append((w, l))
    if len({1 / w + 1 / l for w, l in checked}) < 2:
        raise PairError(f"{at} sizes_um must differ in 1/w + 1/l, or the edge term cannot be told from the area term")

    return Design(str(path), number(resistor, "value_ohm", f"{where} [resistor]"), width_step, most_strips, corner,
                  number(bench, "window_pct", f"{where} [bench]"), number(target, "sigma_pct", f"{where} [target]"),
                  floor, number(monte_carlo, "seed", at, whole=True), number(monte_carlo, "pairs", at, whole=True),
                  tuple(checked))


def load_bench(path, design):
    """Share, sample count and window of the row match_yield, and the temperature of the design's corner"""
    data = read_toml(path, "limits file")
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == ROW]
    if len(rows) != 1:
        raise PairError(f"limits file {path} must hold exactly one row {ROW}, not {len(rows)}")
    row = rows[0]
    where = f"limits file {path} row {ROW}"
    share = number(row, "min", where)
    if share >= 1:
        raise PairError(f"{where} gives min = {share:g}, a share that must be under 1")
    samples = number(row, "samples", where, whole=True)

    # window, named in the row's text only
    match = re.search(r"within ([0-9.]+) ?%", str(row.get("about", "")))
    if not match:
        raise PairError(f"{where} names no window as 'within ... %' in its about text")
    window = float(match.group(1))
    if abs(window - design.window_pct) > 1e-9 * window:
        raise PairError(f"{where} counts pairs within {window:g} %, but design file {design.path} "
                        f"sets the bench window to {design.window_pct:g} %")

    # corner of the row
    corners = [c for c in data.get("corner", []) if isinstance(c, dict) and c.get("name") == design.corner]
    if len(corners) != 1:
        raise PairError(f"limits file {path} has no single corner named {design.corner!r}")
    corner = corners[0]
    if corner.get("res", "typ") != PASSIVE_CORNER:
        raise PairError(f"limits file {path} corner {design.corner} takes res {corner.get('res')}, but the kit "
                        f"has a mismatch library only at {PASSIVE_CORNER}")
    temperature = corner.get("temp")
    if isinstance(temperature, bool) or not isinstance(temperature, int):
        raise PairError(f"limits file {path} corner {design.corner} gives temp = {temperature!r}, "
                        "not a whole temperature in C")

    # Take the least count at or over the share. The slack keeps 0.95 of 200 at 190.
    least = math.ceil(share * samples - 1e-9)
    return Bench(str(path), share, samples, least, window, temperature)


# Monte Carlo runs

def deck(section, temperature, seed, groups):
    """ngspice deck of pairs: every resistor on its own source, every strip its own instance"""
    if section not in (MISMATCH, PLAIN):
        raise PairError(f"unknown rppd library section {section!r}; the sections are {MISMATCH} and {PLAIN}")

    # ngspice 45 takes the seed of the kit's gauss() draws from .option seed, and not from
    # rndseed set in .spiceinit, which left the draws changing from run to run.
    lines = [
        f"* rppd pairs: {section} {temperature} C seed {seed}",
        f".lib {LIBRARY} {section}",
        f".temp {temperature}",
        ".option num_threads=1",
        f".option seed={seed}",
    ]

    # add both resistors of each pair
    n = 0
    for group in groups:
        for _ in range(group.pairs):
            for side in "ab":
                lines.append(f"v{side}{n} {side}{n} 0 dc {TEST_VOLTAGE:g}")
                lines += [f"x{side}{n}_{s} {side}{n} 0 0 rppd w={group.w_um:.10g}u l={group.l_um:.10g}u b=0"
                          for s in range(group.strips)]
            n += 1

    # A let of each pair takes minutes at these counts, so every vector is printed once and read here.
    lines += [".control", "set numdgt=12", "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text, pairs, path):
    """Relative difference (Ra - Rb)/mean of each pair, in pair order, from the source currents"""
    currents = {}
    for line in text.splitlines():
        line = line.strip()
        if not re.match(r"v[ab]\d", line):
            continue
        match = re.fullmatch(r"v([ab])(\d+)#branch = (\S+)", line)
        if not match:
            raise PairError(f"{path} holds an unparsed line: {line!r}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise PairError(f"{path} holds an unparsed line: {line!r}") from None
        key = (match.group(1), int(match.group(2)))
        if key in currents:
            raise PairError(f"{path} prints v{key[0]}{key[1]} twice")
        currents[key] = value

    differences = []
    for n in range(pairs):
        for side in "ab":
            if (side, n) not in currents:
                raise PairError(f"{path} lacks the current of v{side}{n}")
            value = currents[side, n]
            if not math.isfinite(value) or value >= 0:
                raise PairError(f"{path} gives v{side}{n} a current of {value}, not one that a resistor draws")
        a, b = currents["a", n], currents["b", n]
        differences.append(2 * (b - a) / (a + b))
    if len(currents) != 2 * pairs:
        raise PairError(f"{path} prints {len(currents)} source currents, not {2 * pairs}")
    return np.array(differences)


def simulate(folder, section, temperature, seed, groups):
    """Relative differences of the pairs of each group, from one ngspice run in its own folder"""
    log = run_deck(folder, deck(section, temperature, seed, groups), PairError)
    differences = parse_log(log.read_text(errors="replace"), sum(g.pairs for g in groups), log)
    result, start = [], 0
    for group in groups:
        result.append(differences[start:start + group.pairs])
        start += group.pairs
    return result


def sigma_pct(differences):
    """Pair sigma in %, as the RMS about zero, since both resistors of a pair are drawn alike"""
    return float(np.sqrt(np.mean(np.square(differences)))) * 100


def check_draws(mismatch, plain, path):
    """Every instance of the mismatch run drew its own figures, and the plain run none"""
    for differences in mismatch:
        if np.any(differences == 0):
            raise PairError(f"a pair of {path} shows no difference between its resistors, "
                            "so its instances did not draw their own mismatch")
        if len(np.unique(differences)) != len(differences):
            raise PairError(f"two pairs of {path} show the same difference, so they did not draw their own mismatch")
    worst = max(float(np.max(np.abs(d))) for d in plain)
    if worst > NO_SPREAD:
        raise PairError(f"the {PLAIN} run beside {path} spreads a pair by {worst * 100:.3g} %, "
                        "so the pairs are not drawn alike")


# model

def body_share(passives, w, l, temperature):
    """Share of a strip's resistance outside its contact heads, which carry no mismatch in r3_cmc"""
    heads = passives.coefficients("rppd", PASSIVE_CORNER, temperature)["rend"] / w
    return 1 - heads / passives.rppd(w, l, PASSIVE_CORNER, temperature)


def fit(sizes):
    """Pair mismatch coefficients A and B from the measured sigma of two or more strip sizes

    With sw_mman = 1, r3_cmc draws three independent terms for each rppd instance on its drawn size:
    the sheet resistance by smm_rsh/sqrt(w l), the width by smm_w/sqrt(l) and the length by smm_l/sqrt(w).
    Their relative variances add as smm_rsh^2/(w l) + smm_w^2/(w^2 l) + smm_l^2/(w l^2), and the kit gives
    smm_w and smm_l the same value. The contact heads do not vary, so the relative difference of a pair of
    resistors of N strips in parallel follows

        sigma^2 = s^2 (A^2 + B^2 (1/w + 1/l)) / (N w l)

    with s the body share of a strip, A the Pelgrom area coefficient of the pair in %.um and B its edge
    coefficient in %.um^1.5. A^2 and B^2 are linear in sigma^2, so they are fitted by least squares with
    every size weighted by its own relative error.
    """
    if len(sizes) < 2:
        raise PairError(f"the fit needs two or more sizes, not {len(sizes)}")
    for size in sizes:
        if not (size.sigma_pct > 0 and math.isfinite(size.sigma_pct) and 0 < size.body <= 1):
            raise PairError(f"size {size.w_um:g} x {size.l_um:g} um gives sigma {size.sigma_pct!r} % "
                            f"and body share {size.body!r}")
    w = np.array([s.w_um for s in sizes])
    l = np.array([s.l_um for s in sizes])
    measured = np.array([(s.sigma_pct / s.body) ** 2 * s.w_um * s.l_um for s in sizes])
    basis = np.column_stack([np.ones_like(w), 1 / w + 1 / l]) / measured[:, None]
    if np.linalg.matrix_rank(basis) < 2:
        raise PairError("the sizes must differ in 1/w + 1/l, or the edge term cannot be told from the area term")
    a2, b2 = np.linalg.lstsq(basis, np.ones_like(w), rcond=None)[0]
    if a2 <= 0 or b2 < 0:
        raise PairError(f"the fit gives A^2 = {a2:.4g} and B^2 = {b2:.4g} (%.um)^2, but neither may be negative, "
                        "so the sizes are too alike for their sample count")
    return Fit(math.sqrt(a2), math.sqrt(b2), tuple(sizes))


def predict(model, w, l, strips, body):
    """Pair sigma in % of two resistors of strips equal w x l um strips in parallel"""
    variance = (model.a_pct_um ** 2 + model.b_pct_um15 ** 2 * (1 / w + 1 / l)) / (strips * w * l)
    return body * math.sqrt(variance)


def within_share(sigma, window):
    """P(|x| <= window) for a normal x of zero mean, both in %"""
    return math.erf(window / (sigma * math.sqrt(2)))


def pass_probability(share, samples, least):
    """Probability that least or more of samples independent pairs lie within the window"""
    return math.fsum(math.comb(samples, k) * share ** k * (1 - share) ** (samples - k)
                     for k in range(least, samples + 1))


def figures(sigma, bench):
    share = within_share(sigma, bench.window_pct)
    return share, pass_probability(share, bench.samples, bench.least_passing)


# sizing

def strip_pair(passives, design, bench, model, strips, w):
    """Pair of strips equal rppd strips of width w in parallel, each resistor of the design's value"""
    length = passives.rppd_length(design.value_ohm * strips, w, PASSIVE_CORNER, bench.temperature)
    l = on_grid(math.floor(length / GRID_UM + 0.5))
    if not RPPD_MIN_L_UM <= l <= RPPD_MAX_L_UM:
        return None
    strip_ohm = passives.rppd(w, l, PASSIVE_CORNER, bench.temperature)
    body = body_share(passives, w, l, bench.temperature)
    return Pair(strips, w, l, strip_ohm, strip_ohm / strips, body, predict(model, w, l, strips, body))


def choose(design, bench, passives, model):
    """Least-area pair whose predicted sigma meets the design's target"""
    step = round(design.width_step_um * 1000 / GRID_NM)
    first = math.ceil(RPPD_MIN_W_UM / design.width_step_um - 1e-9)
    last = math.floor(RPPD_MAX_W_UM / design.width_step_um + 1e-9)
    best = None
    for strips in range(2, design.most_strips + 1, 2):

        # The area grows with the width, so the first width that meets the target is the least of its count.
        for k in range(first, last + 1):
            pair = strip_pair(passives, design, bench, model, strips, on_grid(k * step))
            if pair is None or pair.sigma_pct > design.sigma_pct:
                continue
            if best is None or pair.area_um2 < best.area_um2:
                best = pair
            break
    if best is None:
        raise PairError(f"no even count of up to {design.most_strips} strips, {RPPD_MAX_W_UM:g} um wide or less, "
                        f"gives a pair sigma of {design.sigma_pct:g} % or less")
    return best


def judge(pair, design, bench):
    """Share within the window and pass probability of a pair, refused under the design's floor"""
    share, probability = figures(pair.sigma_pct, bench)
    if probability < design.probability_floor:
        raise PairError(f"a pair of {pair.strips} strips of {pair.w_um:g} x {pair.l_um:g} um "
                        f"({pair.area_um2:.0f} um^2 a resistor) has a predicted sigma of {pair.sigma_pct:.4f} %, "
                        f"so {share * 100:.2f} % of pairs lie within {bench.window_pct:g} % and the probability that "
                        f"{bench.least_passing} of {bench.samples} samples pass is {probability:.3f}, under the "
                        f"floor of {design.probability_floor:g}; nothing written")
    return share, probability


def measure(design, bench, passives, folder):
    """Pelgrom coefficients from one mismatch run and one plain run of the design's sizes"""
    folder = Path(folder)
    groups = [Group(w, l, 1, design.pairs) for w, l in design.sizes_um]
    runs = {section: folder / section for section in (MISMATCH, PLAIN)}
    print(f"pair: {len(groups)} sizes of {design.pairs} pairs in {MISMATCH} and {PLAIN}, seed {design.seed}",
          flush=True)

    # run both libraries, one run folder a worker
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {section: pool.submit(simulate, path, section, bench.temperature, design.seed, groups)
                   for section, path in runs.items()}
        results = {section: future.result() for section, future in futures.items()}
    for section, path in runs.items():
        print(f"pair: ngspice ran {path / 'run.sp'}", flush=True)
    check_draws(results[MISMATCH], results[PLAIN], runs[MISMATCH] / "run.log")

    # fit the coefficients
    sizes = [Size(g.w_um, g.l_um, sigma_pct(d), body_share(passives, g.w_um, g.l_um, bench.temperature), g.pairs)
             for g, d in zip(groups, results[MISMATCH])]
    model = fit(sizes)
    for size in sizes:
        print(f"pair: {size.w_um:g} x {size.l_um:g} um strips, {size.samples} pairs: sigma {size.sigma_pct:.4f} %, "
              f"fit {predict(model, size.w_um, size.l_um, 1, size.body):.4f} %", flush=True)
    print(f"pair: fit sigma^2 = s^2 (A^2 + B^2 (1/w + 1/l)) / (N w l): A = {model.a_pct_um:.4f} %.um, "
          f"B = {model.b_pct_um15:.4f} %.um^1.5", flush=True)
    return model


# outputs

def sizing(design, bench, model, pair, share, probability, seconds):
    resistor = {"device": "rppd", "strips": pair.strips, "strip_w_um": pair.w_um, "strip_l_um": pair.l_um,
                "strip_ohm": round(pair.strip_ohm, 4), "value_ohm": round(pair.value_ohm, 4),
                "area_um2": round(pair.area_um2, 4)}
    sizes = [{"w_um": s.w_um, "l_um": s.l_um, "area_um2": round(s.w_um * s.l_um, 4),
              "sigma_pct": round(s.sigma_pct, 5), "samples": s.samples} for s in model.sizes]
    predicted = {"sigma_pct": round(pair.sigma_pct, 5), "yield": round(share, 5),
                 "pass_probability": round(probability, 5), "samples": bench.samples,
                 "within_pct": bench.window_pct, "least_passing": bench.least_passing}
    return {"format": FORMAT, "generator": GENERATOR,
            "about": f"written by amethyst_sizer/pair.py from {design.path}; do not edit",
            "resistor": resistor,
            "pelgrom": {"a_pct_um": round(model.a_pct_um, 4), "b_pct_um15": round(model.b_pct_um15, 4), "sizes": sizes,
                        "seed": design.seed},
            "predicted": predicted, "run": seconds}


def report(design, bench, model, pair, share, probability, seconds):
    lines = [
        "# Matched rppd pair sizing",
        "",
        f"Written by `amethyst_sizer/pair.py` from `{design.path}` and `{bench.path}` (`make sizing`). "
        "Do not edit it, run `make sizing` again.",
        "",
        f"Each resistor of the pair is made of {pair.strips} equal rppd strips in parallel. The strips of both "
        "resistors are interdigitated with a dummy strip at each end. The size below is the least area "
        f"whose predicted pair sigma is {design.sigma_pct:g} % or less at {PASSIVE_CORNER}, {bench.temperature} C.",
        "",
        "## Resistor",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Strips | {pair.strips} |",
        f"| Strip width | {pair.w_um:g} um |",
        f"| Strip length | {pair.l_um:g} um |",
        f"| One strip | {pair.strip_ohm:.2f} ohm |",
        f"| Resistor | {pair.value_ohm:.3f} ohm |",
        f"| Area of one resistor | {pair.area_um2:.1f} um^2 |",
        "",
        "## Mismatch coefficients",
        "",
        f"The coefficients were measured in one ngspice run of the kit's {MISMATCH} library, {design.pairs} pairs "
        f"of one-strip resistors of each size below with seed {design.seed}. A run of the same deck with the "
        f"plain {PLAIN} library showed no spread. The fit follows the mismatch terms of the r3_cmc model:",
        "",
        "sigma^2 = s^2 (A^2 + B^2 (1/w + 1/l)) / (N w l)",
        "",
        "Here s is the share of a strip's resistance outside its contact heads, which do not vary, and N the "
        f"strip count. The fit gives A = {model.a_pct_um:.4f} %.um and B = {model.b_pct_um15:.4f} %.um^1.5.",
        "",
        "| Strip | Area | Pairs | Measured sigma | Fitted sigma |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {s.w_um:g} x {s.l_um:g} um | {s.w_um * s.l_um:g} um^2 | {s.samples} | {s.sigma_pct:.4f} % | "
              f"{predict(model, s.w_um, s.l_um, 1, s.body):.4f} % |" for s in model.sizes]
    lines += [
        "",
        "## Predicted match",
        "",
        f"The row {ROW} counts the pairs whose relative difference lies within {bench.window_pct:g} %, and needs "
        f"{bench.least_passing} of {bench.samples} samples. The share within the window assumes a normal "
        "difference of the predicted sigma, and the pass probability is the binomial chance of that count.",
        "",
        "| Figure | Predicted | Required |",
        "|---|---|---|",
        f"| Pair sigma | {pair.sigma_pct:.4f} % | {design.sigma_pct:g} % or less |",
        f"| Share within {bench.window_pct:g} % | {share * 100:.2f} % | {bench.share * 100:g} % or more |",
        f"| Probability that {bench.least_passing} of {bench.samples} pass | {probability:.5f} | "
        f"{design.probability_floor:g} or more |",
        "",
        f"The run took {seconds['wall_s']:.1f} s wall and {seconds['cpu_s']:.1f} s CPU.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes the matched rppd pair from the kit's mismatch model.")
    parser.add_argument("design", help="design file, such as design/rpair.toml")
    parser.add_argument("--limits", default="signoff/rpair.limits.toml")
    parser.add_argument("--passives", default="build/passives")
    parser.add_argument("--output", default="build/sizing")
    args = parser.parse_args(argv)
    started, cpu = time.time(), cpu_seconds()
    output = Path(args.output)

    # a stale sizing must never outlive a failed run
    for name in ("rpair.json", "rpair.md"):
        (output / name).unlink(missing_ok=True)
    try:
        design = load_design(args.design)
        bench = load_bench(args.limits, design)
        passives = Passives(args.passives)
        model = measure(design, bench, passives, output / "rpair_runs")
        pair = choose(design, bench, passives, model)
        print(f"pair: {pair.strips} strips of {pair.w_um:g} x {pair.l_um:g} um, {pair.value_ohm:.3f} ohm, "
              f"{pair.area_um2:.1f} um^2 a resistor, predicted sigma {pair.sigma_pct:.4f} %", flush=True)
        share, probability = figures(pair.sigma_pct, bench)
        print(f"pair: {share * 100:.2f} % within {bench.window_pct:g} %, probability {probability:.5f} that "
              f"{bench.least_passing} of {bench.samples} samples pass", flush=True)
        judge(pair, design, bench)
    except (PairError, PassiveError) as error:
        print(f"pair: {error}", file=sys.stderr)
        return 1

    # write both files
    seconds = {"wall_s": round(time.time() - started, 1), "cpu_s": round(cpu_seconds() - cpu, 1)}
    output.mkdir(parents=True, exist_ok=True)
    (output / "rpair.json").write_text(
        json.dumps(sizing(design, bench, model, pair, share, probability, seconds), indent=1) + "\n")
    (output / "rpair.md").write_text(report(design, bench, model, pair, share, probability, seconds))
    print(f"pair: wrote {output / 'rpair.json'} and {output / 'rpair.md'} in {seconds['wall_s']:.1f} s wall, "
          f"{seconds['cpu_s']:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
