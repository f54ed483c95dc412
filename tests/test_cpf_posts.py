"""The post scripts of cpf_dc and cpf_servo against hand calculations, and their refusals."""

import json
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

LEAK_POST = ROOT / "benches/cpf_dc_post.py"
SERVO_POST = ROOT / "benches/cpf_servo_post.py"
STEPS = [f"{0.40 + 0.05 * k:.2f}" for k in range(21)]
SWEEPS = {
    "cpf_dc_off_low.txt": (0.9, 0.65, 0.4),
    "cpf_dc_off_high.txt": (0.9, 1.15, 1.4),
    "cpf_dc_up_low.txt": (0.9, 0.65, 0.4),
    "cpf_dc_up_high.txt": (0.9, 1.15, 1.4),
    "cpf_dc_dn_low.txt": (0.9, 0.65, 0.4),
    "cpf_dc_dn_high.txt": (0.9, 1.15, 1.4),
}
PUMP = {"off": 0.0, "up": 5e-6, "dn": -5e-6}
OFF_POINTS = [(name, k) for name in ("cpf_dc_off_low.txt", "cpf_dc_off_high.txt") for k in range(3)]


def run(script, folder, corner="tt", factor=1.0, design=True, vdd="1.8", icp_ua=5.0, offset_sigma_mv=1.5):
    if design:
        point = {"cp_filter": {"r_temperature_factor": {corner: factor}}}
        if icp_ua is not None:
            point["charge_pump"] = {"prediction": {corner: {"icp_ua": icp_ua}}}
        if offset_sigma_mv is not None:
            point["dc_servo"] = {"offset_sigma": {"tt": {"0v9": {"sigma_mv": offset_sigma_mv}}}}
        (folder / "design").mkdir(exist_ok=True)
        (folder / "design/cp_filter.json").write_text(design if isinstance(design, str) else json.dumps(point))
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    print(f"running {script.name} at {corner} in {folder}", flush=True)
    done = subprocess.run([sys.executable, str(script)], cwd=folder, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def dc_files(folder, changes=None):
    """The six sweeps of cpf_dc as ngspice's wrdata writes them.

    Every point has 5 uA from the pump with UP or DN on, nothing into VCTRL with both off, nothing
    through R, VMULT at VCTRL and 100 uA from VDD. changes maps (file, row) to the values that
    differ: current into VCTRL, through R, VMULT and i(vdd), which is negative when VDD sources.
    """
    changes = changes or {}
    for name, points in SWEEPS.items():
        rows = []
        for k, vctrl in enumerate(points):
            values = {"current": PUMP[name.split("_")[2]], "through": 0.0, "vmult": vctrl, "vdd": -1e-4}
            values |= changes.get((name, k), {})
            columns = (values[key] for key in ("current", "through", "vmult", "vdd"))
            rows.append("".join(f" {vctrl:.10e} {value:.10e}" for value in columns))
        (folder / name).write_text("\n".join(rows) + "\n")


def leaks(values):
    """Changes that put (current into VCTRL, part through R) pairs on the six points with both off."""
    return {place: {"current": leak, "through": through} for place, (leak, through) in zip(OFF_POINTS, values)}


def figure(done, name):
    assert done.returncode == 0
    return float(done.stdout.split(f"{name} = ")[1].split()[0])


def refused(done, *words):
    assert done.returncode != 0, "the run passed"
    assert "leak_pct" not in done.stdout and "supply_current_ua" not in done.stdout
    for word in words:
        assert word in done.stderr


def test_leak_figures_of_a_clean_run(tmp_path):
    dc_files(tmp_path)
    done = run(LEAK_POST, tmp_path)
    assert figure(done, "supply_current_ua") == pytest.approx(100.0)
    assert figure(done, "leak_pct") == 0.0


@pytest.mark.parametrize("values, worst", [
    # 0.3, 0.5 and 0.2 uA of 5 uA, all through R: the largest is 10 %
    ([(3e-7, 3e-7), (0.0, 0.0), (-5e-7, -5e-7), (0.0, 0.0), (2e-7, 2e-7), (0.0, 0.0)], 10.0),
    # the same values in other orders, the largest at either end
    ([(-5e-7, -5e-7), (2e-7, 2e-7), (3e-7, 3e-7), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0)], 10.0),
    ([(2e-7, 2e-7), (0.0, 0.0), (3e-7, 3e-7), (0.0, 0.0), (0.0, 0.0), (-5e-7, -5e-7)], 10.0),
])
def test_leak_is_the_largest_share_of_icp(tmp_path, values, worst):
    dc_files(tmp_path, leaks(values))
    assert figure(run(LEAK_POST, tmp_path), "leak_pct") == pytest.approx(worst)


def test_leak_scales_only_the_part_through_r(tmp_path):
    # 0.1 uA from the switches and 0.4 uA through R; with R 1.25 times its simulated value the part
    # through R is 0.32 uA, so 0.42 uA of 5 uA is 8.4 %
    dc_files(tmp_path, leaks([(5e-7, 4e-7)]))
    assert figure(run(LEAK_POST, tmp_path, factor=1.25), "leak_pct") == pytest.approx(8.4)


@pytest.mark.parametrize("leak, verdict", [(5.0e-7, "met"), (5.01e-7, "missed")])
def test_leak_just_either_side_of_the_limit(tmp_path, leak, verdict):
    # The row's limit is 10 % of Icp: 0.5 uA of 5 uA is on it, 0.501 uA past it
    dc_files(tmp_path, leaks([(0.0, 0.0)] * 4 + [(leak, 0.0)]))
    value = figure(run(LEAK_POST, tmp_path), "leak_pct")
    assert (value <= 10) == (verdict == "met")


def test_icp_is_the_mean_of_up_and_dn_at_0v9(tmp_path):
    # UP 5.5 uA and DN 4.5 uA at 0.9 V give Icp 5 uA, the other points do not count
    dc_files(tmp_path, leaks([(5e-7, 0.0)]) | {
        ("cpf_dc_up_low.txt", 0): {"current": 5.5e-6},
        ("cpf_dc_dn_low.txt", 0): {"current": -4.5e-6},
        ("cpf_dc_up_high.txt", 2): {"current": 4.1e-6},
        ("cpf_dc_dn_high.txt", 1): {"current": -5.9e-6},
    })
    assert figure(run(LEAK_POST, tmp_path), "leak_pct") == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [
    # the largest at the first point of the first sweep, at the last point of the last, and in
    # sweeps between them, each against a smaller value in both orders
    ((("cpf_dc_off_low.txt", 0), 1.5e-4), (("cpf_dc_dn_high.txt", 2), 1.2e-4)),
    ((("cpf_dc_off_low.txt", 0), 1.2e-4), (("cpf_dc_dn_high.txt", 2), 1.5e-4)),
    ((("cpf_dc_up_high.txt", 1), 1.5e-4), (("cpf_dc_dn_low.txt", 0), 1.2e-4)),
    ((("cpf_dc_up_high.txt", 1), 1.2e-4), (("cpf_dc_dn_low.txt", 0), 1.5e-4)),
])
def test_supply_is_the_largest_over_every_point(tmp_path, first, second):
    dc_files(tmp_path, {place: {"vdd": -current} for place, current in (first, second)})
    assert figure(run(LEAK_POST, tmp_path), "supply_current_ua") == pytest.approx(150.0)


@pytest.mark.parametrize("current", [1e-4, 0.0])
def test_supply_that_does_not_flow_from_vdd_fails(tmp_path, current):
    dc_files(tmp_path, {("cpf_dc_up_low.txt", 1): {"vdd": current}})
    refused(run(LEAK_POST, tmp_path), "cpf_dc_up_low.txt", "0.65 V", "does not flow out of VDD")


@pytest.mark.parametrize("place, current", [(("cpf_dc_up_low.txt", 0), 0.508), (("cpf_dc_dn_low.txt", 0), -0.508)])
def test_diverged_state_fails(tmp_path, place, current):
    # VMULT at -3.26 V and 0.508 A at 0.9 V, as one mismatch sample settled: with 0.33 uA of leak,
    # Icp would read 0.254 A and the leak 0.00013 %, a pass, if the point were not checked
    dc_files(tmp_path, leaks([(3.3e-7, 0.0)]) | {place: {"current": current, "vmult": -3.26, "vdd": -abs(current)}})
    refused(run(LEAK_POST, tmp_path), place[0], "VCTRL 0.9 V", "-3.26 V")


@pytest.mark.parametrize("place, vmult, verdict", [
    (("cpf_dc_off_low.txt", 2), 0.001, "passes"), (("cpf_dc_off_low.txt", 2), 0.0, "passes"),
    (("cpf_dc_off_low.txt", 2), -0.001, "fails"),
    (("cpf_dc_up_high.txt", 2), 1.799, "passes"), (("cpf_dc_up_high.txt", 2), 1.8, "passes"),
    (("cpf_dc_up_high.txt", 2), 1.801, "fails"),
    (("cpf_dc_dn_low.txt", 2), 0.001, "passes"), (("cpf_dc_dn_low.txt", 2), -0.001, "fails"),
    (("cpf_dc_dn_high.txt", 2), 1.799, "passes"), (("cpf_dc_dn_high.txt", 2), 1.801, "fails"),
    (("cpf_dc_off_high.txt", 0), 5.44, "fails"),
])
def test_vmult_must_lie_within_the_rails(tmp_path, place, vmult, verdict):
    dc_files(tmp_path, {place: {"vmult": vmult}})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert figure(done, "leak_pct") == 0.0
    else:
        refused(done, place[0], "outside the rails", f"{vmult:g} V")


@pytest.mark.parametrize("place", [("cpf_dc_up_high.txt", 2), ("cpf_dc_dn_low.txt", 1)])
@pytest.mark.parametrize("ratio, verdict", [(0.801, "passes"), (0.799, "fails"), (1.199, "passes"), (1.201, "fails")])
def test_pump_current_within_20_pct_of_the_prediction(tmp_path, place, ratio, verdict):
    sign = 1 if "_up_" in place[0] else -1
    dc_files(tmp_path, {place: {"current": sign * ratio * 5e-6}})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert figure(done, "leak_pct") == 0.0
    else:
        refused(done, place[0], "from the predicted Icp")


@pytest.mark.parametrize("place", [
    ("cpf_dc_up_low.txt", 0), ("cpf_dc_up_high.txt", 1), ("cpf_dc_dn_low.txt", 2), ("cpf_dc_dn_high.txt", 0)])
def test_pump_current_of_the_wrong_sign_fails(tmp_path, place):
    sign = 1 if "_up_" in place[0] else -1
    dc_files(tmp_path, {place: {"current": -sign * 5e-6}})
    refused(run(LEAK_POST, tmp_path), place[0], "wrong sign")


def test_pump_current_checked_against_the_corners_prediction(tmp_path):
    # 5 uA is 25 % under a prediction of 6.667 uA at ss_hot
    dc_files(tmp_path)
    refused(run(LEAK_POST, tmp_path, corner="ss_hot", icp_ua=6.667), "from the predicted Icp")


GARBLED = [
    (None, "is missing"),
    (" 0.9 0 0.9 0 0.9 0.9 0.9\n 0.65 0 0.65 0 0.65 0.65 0.65 -1e-4\n 0.4 0 0.4 0 0.4 0.4 0.4 -1e-4\n",
     "expected 8 finite numbers"),
    (" 0.9 0 0.9 0 0.9 0.9 0.9 -1e-4 0\n 0.65 0 0.65 0 0.65 0.65 0.65 -1e-4\n 0.4 0 0.4 0 0.4 0.4 0.4 -1e-4\n",
     "expected 8 finite numbers"),
    (" 0.9 nan 0.9 0 0.9 0.9 0.9 -1e-4\n 0.65 0 0.65 0 0.65 0.65 0.65 -1e-4\n 0.4 0 0.4 0 0.4 0.4 0.4 -1e-4\n",
     "expected 8 finite numbers"),
    (" 0.9 x 0.9 0 0.9 0.9 0.9 -1e-4\n 0.65 0 0.65 0 0.65 0.65 0.65 -1e-4\n 0.4 0 0.4 0 0.4 0.4 0.4 -1e-4\n",
     "unreadable line"),
    ("", "fewer than two points"),
]


@pytest.mark.parametrize("name", list(SWEEPS))
@pytest.mark.parametrize("text, words", GARBLED)
def test_missing_or_garbled_sweep_fails(tmp_path, name, text, words):
    dc_files(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    refused(run(LEAK_POST, tmp_path), name, words)


@pytest.mark.parametrize("name", list(SWEEPS))
def test_vctrl_that_differs_between_columns_fails(tmp_path, name):
    dc_files(tmp_path)
    path = tmp_path / name
    rows = path.read_text().splitlines()
    columns = rows[1].split()
    columns[6] = f"{float(columns[6]) + 0.05:.10e}"
    rows[1] = " " + " ".join(columns)
    path.write_text("\n".join(rows) + "\n")
    refused(run(LEAK_POST, tmp_path), name, "VCTRL differs between the columns")


@pytest.mark.parametrize("name", list(SWEEPS))
@pytest.mark.parametrize("change", ["drop the last", "drop the first", "repeat one", "shift one"])
def test_sweep_without_its_expected_points_fails(tmp_path, name, change):
    dc_files(tmp_path)
    path = tmp_path / name
    rows = path.read_text().splitlines()
    if change == "drop the last":
        rows = rows[:-1]
    elif change == "drop the first":
        rows = rows[1:]
    elif change == "repeat one":
        rows = rows + rows[-1:]
    else:
        vctrl = float(rows[1].split()[0]) + 0.01
        rows[1] = " ".join(f"{vctrl:.10e}" if k % 2 == 0 else part for k, part in enumerate(rows[1].split()))
    path.write_text("\n".join(rows) + "\n")
    refused(run(LEAK_POST, tmp_path), name, "expected VCTRL at")


@pytest.mark.parametrize("vdd", [None, "x"])
def test_leak_without_vdd_fails(tmp_path, vdd):
    dc_files(tmp_path)
    refused(run(LEAK_POST, tmp_path, vdd=vdd), "SIGNOFF_VDD")


@pytest.mark.parametrize("vdd", [None, "x"])
def test_unity_gain_without_vdd_fails(tmp_path, vdd):
    servo_files(tmp_path, [30.0] * 21)
    done = run(SERVO_POST, tmp_path, vdd=vdd)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr and "unity_gain_hz" not in done.stdout


def test_leak_without_the_corners_factor_fails(tmp_path):
    dc_files(tmp_path)
    refused(run(LEAK_POST, tmp_path, design=False), "no prediction")


def test_leak_without_the_predicted_icp_fails(tmp_path):
    dc_files(tmp_path)
    refused(run(LEAK_POST, tmp_path, icp_ua=None), "no prediction charge_pump.prediction.CORNER.icp_ua")


def test_leak_with_a_garbled_design_point_fails(tmp_path):
    dc_files(tmp_path)
    refused(run(LEAK_POST, tmp_path, design='{"charge_pump": '), "no prediction")


def test_deck_writes_what_the_post_script_reads():
    sys.path.insert(0, str(ROOT / "benches"))
    import cpf_dc_post
    assert set(cpf_dc_post.SWEEPS) == set(SWEEPS)
    deck = (ROOT / "benches/cpf_dc.sp").read_text().lower()
    # The deck writes one file for each state of its outer loop and each side of its inner loop
    states = re.search(r"^foreach name (.+)$", deck, re.M).group(1).split()
    sides = re.search(r"^  foreach side (.+)$", deck, re.M).group(1).split()
    assert "    wrdata cpf_dc_{$name}_{$side}.txt i(vctrl) through_r v(vmult) i(vdd)\n" in deck
    assert {f"cpf_dc_{state}_{side}.txt" for state in states for side in sides} == set(SWEEPS)
    assert "print supply_current_ua" not in deck
    # Each sweep has its retries, forward and from the far end, inside both loops
    assert deck.count("foreach limit 20 50 100 35") == 2
    assert deck.index("  foreach side") < deck.index("foreach limit") < deck.index("wrdata")
    assert ".include benches/bench_clamp.spice\n" in deck


@pytest.mark.parametrize("bench", ["cpf_dc", "cpf_servo", "cpf_track"])
def test_benches_share_the_clamp_of_the_post_scripts(bench):
    # One clamp for the three decks, dead within the band that the post scripts check
    sys.path.insert(0, str(ROOT / "benches"))
    import prediction_post
    assert ".include benches/bench_clamp.spice" in (ROOT / f"benches/{bench}.sp").read_text().splitlines()
    clamp = [line for line in (ROOT / "benches/bench_clamp.spice").read_text().splitlines() if line.startswith("bclamp ")]
    band = prediction_post.CLAMP_V
    assert clamp == [f"bclamp vmult vctrl i = 1 * (tanh(20 * max(v(vmult, vctrl) - {band:g}, 0)) + "
                     f"tanh(20 * min(v(vmult, vctrl) + {band:g}, 0)))"]


def servo_files(folder, unity, skip=None, states=None, pins=None):
    """|T| = unity / f at each VCTRL from 0.1 Hz to 1 kHz, 20 points a decade, and each step's
    operating point with VMULT at VCTRL and nothing in the pin unless states and pins give them."""
    for step, crossing in zip(STEPS, unity):
        vmult = (states or {}).get(step, float(step))
        pin = (pins or {}).get(step, 0.0)
        (folder / f"servo_op_{step}").write_text(
            f" 0.00000000e+00  {vmult:.8e}  0.00000000e+00  {float(step):.8e}  0.00000000e+00  {pin:.8e}\n")
        if step == skip:
            continue
        rows = []
        for k in range(81):
            frequency = 0.1 * 10 ** (k / 20)
            rows.append(f" {frequency:.9e}  {crossing / frequency:.9e}")
        (folder / f"servo_{step}").write_text("\n".join(rows) + "\n")


def test_unity_gain_is_the_largest_crossing_times_the_factor(tmp_path):
    # |T| = f_u / f crosses 1 at f_u; the largest, 60 Hz at 0.65 V, times 1.1 is 66 Hz
    unity = [30.0] * 21
    unity[5] = 60.0
    servo_files(tmp_path, unity)
    done = run(SERVO_POST, tmp_path, factor=1.1)
    assert figure(done, "unity_gain_hz") == pytest.approx(66.0, rel=1e-3)
    assert figure(done, "unity_gain_at_v") == pytest.approx(0.65)


@pytest.mark.parametrize("place", [0, 20])
def test_unity_gain_largest_at_either_end(tmp_path, place):
    unity = [40.0] * 21
    unity[place] = 50.0
    servo_files(tmp_path, unity)
    done = run(SERVO_POST, tmp_path)
    assert figure(done, "unity_gain_hz") == pytest.approx(50.0, rel=1e-3)
    assert figure(done, "unity_gain_at_v") == pytest.approx(float(STEPS[place]))


@pytest.mark.parametrize("crossing", [99.9, 100.1])
def test_unity_gain_just_either_side_of_the_limit(tmp_path, crossing):
    servo_files(tmp_path, [crossing] * 21)
    value = figure(run(SERVO_POST, tmp_path), "unity_gain_hz")
    assert value == pytest.approx(crossing, rel=1e-4)
    assert (value <= 100) == (crossing < 100)


def test_unity_gain_without_a_crossing_fails(tmp_path):
    # A loop gain under 1 over the whole sweep gives no figure, not a small one
    servo_files(tmp_path, [0.01] * 21)
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and "does not fall through 1" in done.stderr


def test_unity_gain_with_a_missing_step_fails(tmp_path):
    servo_files(tmp_path, [30.0] * 21, skip="0.90")
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and "servo_0.90 is missing" in done.stderr


def test_unity_gain_with_a_garbled_file_fails(tmp_path):
    servo_files(tmp_path, [30.0] * 21)
    (tmp_path / "servo_1.00").write_text("frequency gain\n")
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and "unreadable line" in done.stderr


def test_crossing_by_hand():
    # Between (10 Hz, 2) and (100 Hz, 0.5) in log-log, 1 is crossed at 10^(1 + log 2 / log 4) Hz
    sys.path.insert(0, str(ROOT / "benches"))
    import cpf_servo_post
    found = cpf_servo_post.crossing([(10.0, 2.0), (100.0, 0.5)])
    assert found == pytest.approx(10 ** (1 + math.log(2) / math.log(4)))


def test_offset_over_its_predicted_sigma_by_hand(tmp_path):
    # VMULT 3 mV above VCTRL at 0.9 V with both off, against a predicted sigma of 1.5 mV: 2.0
    dc_files(tmp_path, {("cpf_dc_off_low.txt", 0): {"vmult": 0.903}})
    done = run(LEAK_POST, tmp_path)
    assert figure(done, "offset_mv") == pytest.approx(3.0)
    assert figure(done, "offset_to_sigma") == pytest.approx(2.0)


def test_offset_below_vctrl_is_negative(tmp_path):
    dc_files(tmp_path, {("cpf_dc_off_low.txt", 0): {"vmult": 0.897}})
    assert figure(run(LEAK_POST, tmp_path), "offset_to_sigma") == pytest.approx(-2.0)


def test_offset_without_a_predicted_sigma_fails(tmp_path):
    dc_files(tmp_path)
    refused(run(LEAK_POST, tmp_path, offset_sigma_mv=None), "no prediction dc_servo.offset_sigma")


@pytest.mark.parametrize("state, through, current, verdict", [
    # 2 uA through R from the servo's error: the pump's own 5 uA is what is checked
    ("up", 2e-6, 7e-6, "passes"), ("up", 2e-6, 5e-6, "fails"),
    ("dn", -2e-6, -7e-6, "passes"), ("dn", -2e-6, -5e-6, "fails"),
])
def test_pump_current_is_taken_less_the_part_through_r(tmp_path, state, through, current, verdict):
    dc_files(tmp_path, {(f"cpf_dc_{state}_high.txt", 2): {"current": current, "through": through}})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert done.returncode == 0
    else:
        refused(done, "pump current")


@pytest.mark.parametrize("vmult, verdict", [(1.399, "passes"), (1.401, "fails"), (0.401, "passes"), (0.399, "fails")])
def test_point_where_the_bench_clamp_conducts_fails(tmp_path, vmult, verdict):
    # The clamp across R is dead within 0.5 V: VMULT 0.499 V either side of VCTRL = 0.9 V passes, 0.501 V fails
    dc_files(tmp_path, {("cpf_dc_off_low.txt", 0): {"vmult": vmult}})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert done.returncode == 0
    else:
        refused(done, "bench clamp")


@pytest.mark.parametrize("vmult, words", [
    # -3.7 V, the state of one ff_cold step before the bench clamp, and just outside either rail
    (-3.7, "outside the rails"), (-0.001, "outside the rails"), (1.801, "outside the rails"),
    # inside the rails but past the clamp's dead band either way
    (1.401, "bench clamp"), (0.399, "bench clamp")])
def test_unity_gain_from_a_step_with_a_bad_state_fails(tmp_path, vmult, words):
    servo_files(tmp_path, [30.0] * 21, states={"0.90": vmult})
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and words in done.stderr and "unity_gain_hz" not in done.stdout


@pytest.mark.parametrize("vmult", [1.399, 0.401, 0.0, 1.8])
def test_unity_gain_from_a_state_just_inside_passes(tmp_path, vmult):
    place = {1.399: "0.90", 0.401: "0.90", 0.0: "0.40", 1.8: "1.40"}[vmult]
    servo_files(tmp_path, [30.0] * 21, states={place: vmult})
    assert figure(run(SERVO_POST, tmp_path), "unity_gain_hz") == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("text, words", [(None, "servo_op_1.00 is missing"), ("", "expected one row of six numbers"),
                                         (" 0 1.0 0 1.0\n", "expected one row of six numbers"),
                                         (" 0 x 0 1.0 0 0\n", "unreadable row"), (" 0 1.0 0 0.95 0 0\n", "not a step at 1")])
def test_unity_gain_with_a_missing_or_garbled_state_fails(tmp_path, text, words):
    servo_files(tmp_path, [30.0] * 21)
    if text is None:
        (tmp_path / "servo_op_1.00").unlink()
    else:
        (tmp_path / "servo_op_1.00").write_text(text)
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and words in done.stderr


@pytest.mark.parametrize("pin, verdict", [(1e-6, "passes"), (-1e-6, "passes"), (1.01e-6, "fails"), (-1.01e-6, "fails")])
def test_unity_gain_with_the_pin_off_balance_fails(tmp_path, pin, verdict):
    # The pin on VMULT may carry 1 uA at a step, either way, and no more
    servo_files(tmp_path, [30.0] * 21, pins={"0.65": pin})
    done = run(SERVO_POST, tmp_path)
    if verdict == "passes":
        assert figure(done, "unity_gain_hz") == pytest.approx(30.0, rel=1e-3)
    else:
        assert done.returncode != 0 and "pin on VMULT" in done.stderr


def test_a_sweep_written_from_its_far_end_is_read_in_order(tmp_path):
    # The sweep up, run again from 1.4 V, writes 1.4, 1.15 and 0.9 V; the leak at 1.4 V is still read there
    dc_files(tmp_path, leaks([(0.0, 0.0)] * 5 + [(4e-7, 0.0)]))
    path = tmp_path / "cpf_dc_off_high.txt"
    path.write_text("\n".join(reversed(path.read_text().strip().splitlines())) + "\n")
    assert figure(run(LEAK_POST, tmp_path), "leak_pct") == pytest.approx(8.0)
