"""The cp_mc deck and its post script."""

import json
import math
import os
import random
import re
import statistics
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches/cp_mc_post.py"
GENERATOR = ROOT / "benches/cp_mc_deck.py"
DECK = ROOT / "benches/cp_mc.sp"
COPIES = 400
CURRENT = 6.5e-6


def prediction(sigma_pct, corner="tt"):
    return {"charge_pump": {"prediction": {corner: {"mismatch_sigma_pct": sigma_pct}}}}


def currents(mismatch_pct):
    """UP and DN currents, as positive values, whose signed mismatch is the given one in percent."""
    return [CURRENT * (1 + m / 200) for m in mismatch_pct], [CURRENT * (1 - m / 200) for m in mismatch_pct]


def write(folder, up, dn, order=None):
    """up.txt and dn.txt as ngspice prints them, copies in the given order."""
    order = range(len(up)) if order is None else order
    (folder / "up.txt").write_text("".join(f"i(vctrl{k}) = {up[k]:.6e}\n" for k in order))
    (folder / "dn.txt").write_text("".join(f"i(vctrl{k}) = {-dn[k]:.6e}\n" for k in order))


def run_post(folder, design, corner="tt"):
    (folder / "design").mkdir(exist_ok=True)
    (folder / "design/cp_filter.json").write_text(json.dumps(design))
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    print(f"running cp_mc_post in {folder}", flush=True)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def ratio(done):
    assert done.returncode == 0
    match = re.fullmatch(r"sigma_ratio = (\S+)\n", done.stdout)
    assert match, done.stdout
    return float(match[1])


def spread(sigma_pct, seed):
    """Gaussian mismatches scaled so that their sample sigma is exactly sigma_pct."""
    generator = random.Random(seed)
    values = [generator.gauss(0.1, 1.0) for _ in range(COPIES)]
    scale = sigma_pct / statistics.stdev(values)
    return [value * scale for value in values]


def test_ratio_against_hand_calculation(tmp_path):
    # Copies alternate between +1 % and -1 % (6.5325 uA against 6.4675 uA, and back), so the mean is
    # zero and the sample variance is 400 / 399. Sigma is sqrt(400 / 399) = 1.00125235 %, which against a
    # prediction of 0.5 % is a ratio of 2.0025047
    up, dn = currents([1.0 if k % 2 == 0 else -1.0 for k in range(COPIES)])
    write(tmp_path, up, dn)
    assert ratio(run_post(tmp_path, prediction(0.5))) == pytest.approx(2 * math.sqrt(400 / 399), abs=1e-6)


@pytest.mark.parametrize("target, bound", [(0.81, 0.8), (0.79, 0.8), (1.19, 1.2), (1.21, 1.2)])
def test_ratio_on_either_side_of_the_limits(tmp_path, target, bound):
    predicted = 1.6
    up, dn = currents(spread(target * predicted, seed=11))
    write(tmp_path, up, dn)
    value = ratio(run_post(tmp_path, prediction(predicted)))
    assert value == pytest.approx(target, abs=1e-4)
    assert (value > bound) == (target > bound)


@pytest.mark.parametrize("wide_first", [False, True])
def test_unequal_sigma_in_both_orders(tmp_path, wide_first):
    narrow, wide = spread(0.9, seed=3), spread(1.3, seed=5)
    shuffled = list(range(COPIES))
    random.Random(7).shuffle(shuffled)

    # Run each set as written, with its copies shuffled, and with UP and DN swapped
    results = {}
    for name, mismatch in ([("wide", wide), ("narrow", narrow)] if wide_first else [("narrow", narrow), ("wide", wide)]):
        up, dn = currents(mismatch)
        runs = [(up, dn, None), (up, dn, shuffled), (dn, up, None), (dn, up, shuffled[::-1])]
        for index, (source, sink, order) in enumerate(runs):
            folder = tmp_path / f"{name}{index}"
            folder.mkdir()
            write(folder, source, sink, order)
            results.setdefault(name, []).append(ratio(run_post(folder, prediction(1.0))))

    # Compare the ratios
    for name, sigma in [("narrow", 0.9), ("wide", 1.3)]:
        assert results[name] == pytest.approx([sigma] * 4, abs=1e-4)
    assert max(results["narrow"]) < min(results["wide"])


def lines_of(content):
    return [f"i(vctrl{k}) = {value}\n" for k, value in content]


def good():
    up, dn = currents(spread(1.0, seed=13))
    return [(k, f"{up[k]:.6e}") for k in range(COPIES)], [(k, f"{-dn[k]:.6e}") for k in range(COPIES)]


def broken(case):
    """up.txt and dn.txt text (None for a missing file) for one way of going wrong."""
    up, dn = good()
    up_lines, dn_lines = lines_of(up), lines_of(dn)
    if case == "fewer":
        up_lines = up_lines[:-1]
    elif case == "more":
        dn_lines.append(f"i(vctrl{COPIES}) = -6.5e-06\n")
    elif case == "duplicate":
        up_lines[5] = up_lines[4]
    elif case == "garbled":
        dn_lines[100] = "i(vctrl100) = -6.5e-0x\n"
    elif case == "torn":
        up_lines[200] = "i(vctrl200 = 6.5e-06\n"
    elif case == "missing up":
        up_lines = None
    elif case == "missing dn":
        dn_lines = None
    elif case == "not finite":
        up_lines[7] = "i(vctrl7) = nan\n"
    elif case == "zero":
        dn_lines[9] = "i(vctrl9) = 0.000000e+00\n"
    elif case == "wrong sign up":
        up_lines[3] = "i(vctrl3) = -6.500000e-06\n"
    elif case == "wrong sign dn":
        dn_lines[3] = "i(vctrl3) = 6.500000e-06\n"
    return up_lines, dn_lines


@pytest.mark.parametrize("case", ["fewer", "more", "duplicate", "garbled", "torn", "missing up", "missing dn",
                                  "not finite", "zero", "wrong sign up", "wrong sign dn"])
def test_bad_currents_fail(tmp_path, case):
    print(f"case: {case}")
    for name, lines in zip(["up.txt", "dn.txt"], broken(case)):
        if lines is not None:
            (tmp_path / name).write_text("".join(lines))
    done = run_post(tmp_path, prediction(1.0))
    assert done.returncode != 0 and "error" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("design", [{}, {"charge_pump": {"prediction": {}}}, prediction(1.0, corner="ss"),
                                    prediction(0.0), prediction(-1.0), prediction(None)])
def test_missing_or_bad_prediction_fails(tmp_path, design):
    up, dn = good()
    (tmp_path / "up.txt").write_text("".join(lines_of(up)))
    (tmp_path / "dn.txt").write_text("".join(lines_of(dn)))
    done = run_post(tmp_path, design)
    assert done.returncode != 0 and "prediction" in done.stderr
    assert done.stdout == ""


def test_generator_reproduces_the_deck(tmp_path):
    target = tmp_path / "cp_mc.sp"
    print(f"running {GENERATOR.name} into {target}", flush=True)
    subprocess.run([sys.executable, str(GENERATOR), str(target)], cwd=tmp_path, check=True)
    assert target.read_text() == DECK.read_text()


def test_deck_holds_every_copy():
    text = DECK.read_text()
    print(f"counting copies in {DECK}")
    assert "generated by benches/cp_mc_deck.py" in text.splitlines()[0]
    instances = re.findall(r"^xcp(\d+) vdd 0 bias\1 up dn ctrl\1 mult\1 charge_pump$", text, re.M)
    sources = re.findall(r"^vctrl(\d+) ctrl\1 0 0\.9$", text, re.M)
    assert sorted(map(int, instances)) == list(range(COPIES))
    assert sorted(map(int, sources)) == list(range(COPIES))

    # Check that each file gets every current once
    for target in ["up.txt", "dn.txt"]:
        prints = re.findall(rf"^print (.*) >>? {target}$", text, re.M)
        printed = [int(k) for line in prints for k in re.findall(r"i\(vctrl(\d+)\)", line)]
        assert sorted(printed) == list(range(COPIES))
        assert all(len(line.split()) <= 1000 for line in prints)
