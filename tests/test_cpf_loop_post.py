"""The post script of cpf_loop against the loop step, R's scaling by hand, and its refusals."""

import cmath
import json
import math
import os
import re
import subprocess
import sys

import pytest
from scipy import optimize

from achene_loop import loop, ngspice
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import cpf_loop_post  # noqa: E402

POST = ROOT / "benches/cpf_loop_post.py"
DECK = ROOT / "benches/cpf_loop.sp"
DESIGN = json.loads((ROOT / "design/cp_filter.json").read_text())
R = DESIGN["loop"]["r_kohm"] * 1e3
C1 = DESIGN["loop"]["c1_pf"] * 1e-12
C3 = DESIGN["loop"]["c3_pf"] * 1e-12
DIVIDE = DESIGN["loop"]["divide_ratio"]
ICP = DESIGN["charge_pump"]["prediction"]["tt"]["icp_ua"] * 1e-6
# R at 27 C over R at the card's 25 C, which the post script applies at tt too
FACTOR = DESIGN["cp_filter"]["r_temperature_factor"]
FREQUENCIES = [1e3 * 10 ** (step / 20) for step in range(81)]
AC_FILES = {0.4: 0, 0.9: 2, 1.4: 4}
NAMES = ("point", "held_v", "current", "through_r", "vmult_v", "supply")


def expected(kvco_mhz, fref_mhz, r=R, c1=C1, c3=C3, icp=ICP, corner="tt"):
    """The loop step's crossover and margin for the same values, R at the corner's factor."""
    return loop.margin(loop.Filter(icp, c1, r * FACTOR[corner], c3), kvco_mhz * 1e6, DIVIDE, fref_mhz * 1e6)


def run_post(folder, corner="tt", kvco="100", fref="8", vdd="1.8"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    for name, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_KVCO_MHZ", kvco), ("SIGNOFF_FREF_MHZ", fref)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = value
    print(f"running cpf_loop_post at {corner}, Kvco {kvco} MHz/V, fref {fref} MHz in {folder}", flush=True)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", done.stdout, re.M)}


def write_files(folder, networks=None, icp=ICP, rsim=R, frequencies=FREQUENCIES, skip=()):
    """The files that the deck writes, for ideal networks (R, C1, C3) at each VCTRL and 1 A into VCTRL."""
    networks = networks or {}
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for index, state in ((0, "off"), (2, "off"), (4, "off"), (7, "up"), (12, "dn")):
        vctrl = 0.4 + 0.25 * (index % 5)
        current = {"off": 0.0, "up": icp, "dn": -icp}[state]
        for name, value in zip(NAMES, (index, vctrl, current, 0.0, vctrl, -1e-4)):
            lines.append(f"{name} = {value:.10e}")
    if "points" not in skip:
        (folder / "cpf_loop_points.txt").write_text("\n".join(lines) + "\n")
    if "r" not in skip:
        (folder / "cpf_loop_r.txt").write_text(f"rsim = {rsim:.10e}\n" * 5)
    for vctrl, point in AC_FILES.items():
        r, c1, c3 = networks.get(vctrl, (R, C1, C3))
        rows = []
        for frequency in frequencies:
            s = 2j * math.pi * frequency
            impedance = cpf_loop_post.ideal(frequency, r, c1, c3)
            vmult = impedance - impedance / (r + 1 / (s * c1)) * r
            rows.append(f"{frequency:.10e} {impedance.real:.10e} {impedance.imag:.10e} "
                        f"{frequency:.10e} {vmult.real:.10e} {vmult.imag:.10e}")
        if f"ac_{point}" not in skip:
            (folder / f"cpf_loop_ac_{point}").write_text("\n".join(rows) + "\n")
    return folder


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    """The bench's deck on R, C1 and C3 as plain elements at the loop step's values."""
    folder = tmp_path_factory.mktemp("ideal")
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".nodeset"):
            continue
        line = line.replace(".include design/", f".include {ROOT}/design/").replace(".include benches/", f".include {ROOT}/benches/")
        body.append(re.sub(r" cp_filter$", " ideal_filter", line))
    deck = "\n".join([lines[0], ".param vdd=1.8", f".param r_filter={R} c1_filter={C1} c3_filter={C3} icp_fake={ICP}",
                      f".include {CASES / 'cpf_loop_ideal.spice'}", *body, ""])
    ngspice.run(deck, folder, "cpf_loop")
    return folder


@pytest.mark.parametrize("kvco, fref", [(100, 8), (300, 12), (200, 8)])
def test_ideal_network_against_the_loop_step(ideal_run, kvco, fref):
    # ngspice's AC run of plain elements, through the post script, against the sympy loop
    found = figures(run_post(ideal_run, kvco=str(kvco), fref=str(fref)))
    step = expected(kvco, fref)
    print(f"post {found['phase_margin_deg']:.4f} deg at {found['crossover_khz']:.3f} kHz, "
          f"loop step {step['margin_deg']:.4f} deg at {step['crossover_khz']:.3f} kHz")
    assert found["phase_margin_deg"] == pytest.approx(step["margin_deg"], abs=0.5)
    assert found["crossover_khz"] == pytest.approx(step["crossover_khz"], rel=0.01)
    assert found["icp_ua"] == pytest.approx(ICP * 1e6, rel=1e-6)


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_r_scaled_by_the_corners_factor(ideal_run, corner):
    # The same network at a corner whose R factor is 1.18 (ss_cold) or 0.80 (ff_hot): the margin of
    # the loop with R times that factor
    found = figures(run_post(ideal_run, corner=corner, kvco="100", fref="8"))
    step = expected(100, 8, corner=corner)
    unscaled = loop.margin(loop.Filter(ICP, C1, R, C3), 100e6, DIVIDE, 8e6)
    print(f"factor {FACTOR[corner]}: post {found['phase_margin_deg']:.4f}, scaled {step['margin_deg']:.4f}, "
          f"unscaled {unscaled['margin_deg']:.4f} deg")
    assert abs(step["margin_deg"] - unscaled["margin_deg"]) > 1.5
    assert found["phase_margin_deg"] == pytest.approx(step["margin_deg"], abs=0.5)


def test_rebuilt_impedance_against_a_hand_calculation():
    # 16 kOhm, 300 pF and 9 pF at 100 kHz, with 1 A into VCTRL: R's current is V(VCTRL) over
    # R + 1/(s C1). With R scaled by 0.7 the filter is 11.2 kOhm in series with 300 pF, across
    # 9 pF: 1/(s 300p) = -j5305.16 Ohm and 1/(s 9p) = -j176838.8 Ohm, so Z = a b/(a + b) with
    # a = 11200 - j5305.16 and b = -j176838.8: a b = -9.38165e8 - j1.980595e9, a + b = 11200 - j182144.0,
    # and Z = (3.502461e14 - j1.930668e14)/3.330178e10 = 10517.31 - j5797.35 Ohm
    s = 2j * math.pi * 100e3
    series = 16e3 + 1 / (s * 300e-12)
    vctrl = 1 / (s * 9e-12 + 1 / series)
    vmult = vctrl / series / (s * 300e-12)
    found = cpf_loop_post.rebuilt(vctrl, vmult, 16e3, 0.7)
    assert found.real == pytest.approx(10517.31, rel=1e-4)
    assert found.imag == pytest.approx(-5797.35, rel=1e-4)
    # The loop step's filter, which the plots draw, at the same values
    assert loop.impedance(loop.Filter(0.0, 300e-12, 11.2e3, 9e-12), 100e3) == pytest.approx(complex(10517.31, -5797.35), rel=1e-5)
    # With the factor at 1 the rebuilt impedance is the simulated one
    assert cpf_loop_post.rebuilt(vctrl, vmult, 16e3, 1.0) == pytest.approx(vctrl, rel=1e-12)


def test_synthetic_files_give_the_loop_steps_margin(tmp_path):
    found = figures(run_post(write_files(tmp_path), kvco="100", fref="8"))
    assert found["phase_margin_deg"] == pytest.approx(expected(100, 8)["margin_deg"], abs=0.05)
    # The record for the plots holds the open loop, whose phase at the crossover is the margin less 180 deg
    record = json.loads((tmp_path / "cpf_loop.json").read_text())
    point = record["vctrl"]["0.90"]
    frequencies = record["frequency_hz"]
    index = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / point["crossover_hz"])))
    gain = complex(*point["open_loop"][index])
    assert abs(gain) == pytest.approx(1, rel=0.1)
    assert math.degrees(cmath.phase(gain)) + 180 == pytest.approx(point["margin_deg"], abs=2)


@pytest.mark.parametrize("target", [44.9, 45.1])
def test_margin_just_past_45_deg(tmp_path, target):
    # A reference that puts the ideal loop 0.1 deg either side of the row's 45 deg; the printed
    # margin must land on the same side
    fref = optimize.brentq(lambda mhz: expected(300, mhz)["margin_deg"] - target, 1.0, 8.0, xtol=1e-9)
    found = figures(run_post(write_files(tmp_path), kvco="300", fref=f"{fref:.9f}"))
    print(f"fref {fref:.6f} MHz: {found['phase_margin_deg']:.4f} deg")
    assert (found["phase_margin_deg"] >= 45) == (target >= 45)
    assert found["phase_margin_deg"] == pytest.approx(target, abs=0.05)


@pytest.mark.parametrize("low", [0.4, 1.4])
def test_least_margin_in_either_order(tmp_path, low):
    # C1 at 0.8 times at one end of the range moves the zero up and takes margin there; C1 at 0.9
    # times in the middle takes less
    networks = {low: (R, 0.8 * C1, C3), 0.9: (R, 0.9 * C1, C3)}
    found = figures(run_post(write_files(tmp_path, networks), kvco="100", fref="8"))
    least = expected(100, 8, c1=0.8 * C1)
    assert found["least_at_v"] == low
    assert found["phase_margin_deg"] == pytest.approx(least["margin_deg"], abs=0.05)
    assert found["crossover_khz"] == pytest.approx(least["crossover_khz"], rel=0.01)
    assert found["margin_090_deg"] == pytest.approx(expected(100, 8, c1=0.9 * C1)["margin_deg"], abs=0.05)
    assert found["margin_090_deg"] > found["phase_margin_deg"]


def test_least_picks_the_smallest():
    rows = [(0.4, 1e5, 50.0), (0.9, 1e5, 48.0), (1.4, 1e5, 52.0)]
    assert cpf_loop_post.least(rows) == (0.9, 1e5, 48.0)
    assert cpf_loop_post.least(rows[::-1]) == (0.9, 1e5, 48.0)


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "cpf_loop_points.txt").unlink(), "cpf_loop_points.txt is missing"),
    (lambda folder: (folder / "cpf_loop_ac_2").unlink(), "cpf_loop_ac_2 is missing"),
    (lambda folder: (folder / "cpf_loop_r.txt").unlink(), "cpf_loop_r.txt is missing"),
    (lambda folder: garble(folder / "cpf_loop_ac_0", " ", " x"), "unreadable line"),
    (lambda folder: garble(folder / "cpf_loop_ac_4", "1.0000000000e+03 ", "1.0000000000e+03 1 "), "expected 6 finite numbers"),
    (lambda folder: garble(folder / "cpf_loop_ac_2", "\n1.1220184543e+03 ", "\n1.1300000000e+03 "), "two columns of frequency differ"),
    (lambda folder: garble(folder / "cpf_loop_r.txt", "rsim = ", "rsim = 2"), "one equal R"),
    (lambda folder: garble(folder / "cpf_loop_r.txt", "rsim", "rsym"), "expected 'rsim = value'"),
    (lambda folder: (folder / "cpf_loop_points.txt").write_text(
        (folder / "cpf_loop_points.txt").read_text().rsplit("point =", 1)[0]), "holds other points"),
    (lambda folder: garble(folder / "cpf_loop_points.txt", f"current = {ICP:.10e}", f"current = {-ICP:.10e}"), "wrong sign"),
    (lambda folder: garble(folder / "cpf_loop_points.txt", "vmult_v = 9.0000000000e-01", "vmult_v = -3.26"), "outside the rails"),
])
def test_missing_or_garbled_input_fails(tmp_path, damage, words):
    folder = write_files(tmp_path)
    damage(folder)
    done = run_post(folder)
    assert done.returncode != 0 and words in done.stderr
    assert "phase_margin_deg" not in done.stdout


@pytest.mark.parametrize("changes, words", [
    ({"kvco": None}, "SIGNOFF_KVCO_MHZ is not set"), ({"kvco": "fast"}, "SIGNOFF_KVCO_MHZ is not set"),
    ({"fref": None}, "SIGNOFF_FREF_MHZ is not set"), ({"fref": "0"}, "not a positive number"),
    ({"vdd": None}, "SIGNOFF_VDD is not set"),
    # At 10 kHz/V the loop gain stays under 1 over the whole sweep
    ({"kvco": "0.01"}, "must fall through 1 once")])
def test_missing_or_unusable_setting_fails(tmp_path, changes, words):
    done = run_post(write_files(tmp_path), **changes)
    assert done.returncode != 0 and words in done.stderr


@pytest.mark.parametrize("scale, passes", [(1.9, True), (2.1, False), (1 / 1.9, True), (1 / 2.1, False)])
def test_impedance_just_either_side_of_twice_the_loop_steps(tmp_path, scale, passes):
    # The impedance at 0.9 V scaled by R x scale and both C / scale, against the check's factor of 2
    done = run_post(write_files(tmp_path, {0.9: (scale * R, C1 / scale, C3 / scale)}))
    assert (done.returncode == 0) == passes
    if not passes:
        assert "times the loop step's filter" in done.stderr


@pytest.mark.parametrize("scale, passes", [(1.9, True), (2.1, False), (0.55, True), (0.45, False)])
def test_replica_just_either_side_of_its_range(tmp_path, scale, passes):
    done = run_post(write_files(tmp_path, rsim=scale * R))
    assert (done.returncode == 0) == passes
    if not passes:
        assert "not within" in done.stderr


def test_sweeps_of_unequal_frequencies_fail(tmp_path):
    folder = write_files(tmp_path)
    write_files(tmp_path / "other", frequencies=[1e3 * 10 ** (step / 10) for step in range(41)])
    (folder / "cpf_loop_ac_4").write_text((tmp_path / "other/cpf_loop_ac_4").read_text())
    done = run_post(folder)
    assert done.returncode != 0 and "differ from the other points'" in done.stderr


def test_sweep_short_of_10_mhz_fails(tmp_path):
    done = run_post(write_files(tmp_path, frequencies=FREQUENCIES[:61]))
    assert done.returncode != 0 and "not over" in done.stderr


def test_inductive_impedance_fails(tmp_path):
    folder = write_files(tmp_path)
    path = folder / "cpf_loop_ac_0"
    rows = path.read_text().splitlines()
    values = rows[40].split()
    values[2] = f"{abs(float(values[2])):.10e}"
    rows[40] = " ".join(values)
    path.write_text("\n".join(rows) + "\n")
    done = run_post(folder)
    assert done.returncode != 0 and "not that of a capacitive filter" in done.stderr


def test_deck_and_script_agree_on_points_and_sweep():
    text = DECK.read_text()
    points = [int(word) for word in re.search(r"^foreach k ([0-9 ]+)$", text, re.M)[1].split()]
    assert sorted(points) == sorted([*AC_FILES.values(), 7, 12])
    assert re.search(r"^\s*if \$k < 5$", text, re.M)
    assert cpf_loop_post.AC_POINTS == AC_FILES
    start, stop = re.search(r"^\s*ac dec 20 (\S+) (\S+)$", text, re.M).groups()
    assert (start, stop) == ("1k", "10meg") and cpf_loop_post.BAND_HZ == (1e3, 10e6)
