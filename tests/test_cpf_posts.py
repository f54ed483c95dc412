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
STEPS = [f"{0.40 + 0.2 * k:.2f}" for k in range(6)]
VCTRL = (0.4, 0.65, 0.9, 1.15, 1.4)
STATE_ORDER = ("off", "up", "dn")
SHORT = {("off", vctrl) for vctrl in VCTRL} | {("up", 0.9), ("dn", 0.9)}
PUMP = {"off": 0.0, "up": 5e-6, "dn": -5e-6}
OFF_POINTS = [("off", vctrl) for vctrl in VCTRL]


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


def dc_files(folder, changes=None, short=False, form=None):
    """The points of cpf_dc as its deck prints them, and its form.

    Every point has 5 uA from the pump with UP or DN on, nothing into VCTRL with both off, nothing
    through R, VMULT at VCTRL and 100 uA from VDD. changes maps (state, VCTRL) to the values that
    differ: current into VCTRL, through R, VMULT and i(vdd), which is negative when VDD sources.
    The short form holds only the points of a mismatch sample.
    """
    changes = changes or {}
    lines = []
    for index in range(15):
        state, vctrl = STATE_ORDER[index // 5], VCTRL[index % 5]
        if short and (state, vctrl) not in SHORT:
            continue
        values = {"current": PUMP[state], "through": 0.0, "vmult": vctrl, "vdd": -1e-4}
        values |= changes.get((state, vctrl), {})
        for name, value in zip(("point", "held_v", "current", "through_r", "vmult_v", "supply"),
                               (index, vctrl, values["current"], values["through"], values["vmult"], values["vdd"])):
            lines.append(f"{name} = {value:.10e}")
    (folder / "cpf_dc_points.txt").write_text("\n".join(lines) + "\n")
    (folder / "cpf_dc_form.txt").write_text(form if form is not None else f"short_form = {float(short):.10e}\n")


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
    ([(3e-7, 3e-7), (0.0, 0.0), (-5e-7, -5e-7), (0.0, 0.0), (2e-7, 2e-7)], 10.0),
    # the same values in other orders, the largest at either end
    ([(-5e-7, -5e-7), (2e-7, 2e-7), (3e-7, 3e-7), (0.0, 0.0), (0.0, 0.0)], 10.0),
    ([(2e-7, 2e-7), (0.0, 0.0), (3e-7, 3e-7), (0.0, 0.0), (-5e-7, -5e-7)], 10.0),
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
        ("up", 0.9): {"current": 5.5e-6},
        ("dn", 0.9): {"current": -4.5e-6},
        ("up", 1.4): {"current": 4.1e-6},
        ("dn", 1.15): {"current": -5.9e-6},
    })
    assert figure(run(LEAK_POST, tmp_path), "leak_pct") == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [
    # the largest at the first point, at the last point, and at points between them, each against
    # a smaller value in both orders
    ((("off", 0.4), 1.5e-4), (("dn", 1.4), 1.2e-4)),
    ((("off", 0.4), 1.2e-4), (("dn", 1.4), 1.5e-4)),
    ((("up", 1.15), 1.5e-4), (("dn", 0.9), 1.2e-4)),
    ((("up", 1.15), 1.2e-4), (("dn", 0.9), 1.5e-4)),
])
def test_supply_is_the_largest_over_every_point(tmp_path, first, second):
    dc_files(tmp_path, {place: {"vdd": -current} for place, current in (first, second)})
    assert figure(run(LEAK_POST, tmp_path), "supply_current_ua") == pytest.approx(150.0)


@pytest.mark.parametrize("current", [1e-4, 0.0])
def test_supply_that_does_not_flow_from_vdd_fails(tmp_path, current):
    dc_files(tmp_path, {("up", 0.65): {"vdd": current}})
    refused(run(LEAK_POST, tmp_path), "cpf_dc_points.txt", "0.65 V", "UP on", "does not flow out of VDD")


@pytest.mark.parametrize("place, current", [(("up", 0.9), 0.508), (("dn", 0.9), -0.508)])
def test_diverged_state_fails(tmp_path, place, current):
    # VMULT at -3.26 V and 0.508 A at 0.9 V, as one mismatch sample settled: with 0.33 uA of leak,
    # Icp would read 0.254 A and the leak 0.00013 %, a pass, if the point were not checked
    dc_files(tmp_path, leaks([(3.3e-7, 0.0)]) | {place: {"current": current, "vmult": -3.26, "vdd": -abs(current)}})
    refused(run(LEAK_POST, tmp_path), "cpf_dc_points.txt", "VCTRL 0.9 V", "-3.26 V")


@pytest.mark.parametrize("place, vmult, verdict", [
    (("off", 0.4), 0.001, "passes"), (("off", 0.4), 0.0, "passes"), (("off", 0.4), -0.001, "fails"),
    (("up", 1.4), 1.799, "passes"), (("up", 1.4), 1.8, "passes"), (("up", 1.4), 1.801, "fails"),
    (("dn", 0.4), 0.001, "passes"), (("dn", 0.4), -0.001, "fails"),
    (("dn", 1.4), 1.799, "passes"), (("dn", 1.4), 1.801, "fails"),
    (("off", 0.9), 5.44, "fails"),
])
def test_vmult_must_lie_within_the_rails(tmp_path, place, vmult, verdict):
    dc_files(tmp_path, {place: {"vmult": vmult}})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert figure(done, "leak_pct") == 0.0
    else:
        refused(done, "cpf_dc_points.txt", "outside the rails", f"{vmult:g} V")


@pytest.mark.parametrize("place", [("up", 1.4), ("dn", 0.65)])
@pytest.mark.parametrize("ratio, verdict", [(0.801, "passes"), (0.799, "fails"), (1.199, "passes"), (1.201, "fails")])
def test_pump_current_within_20_pct_of_the_prediction(tmp_path, place, ratio, verdict):
    sign = 1 if place[0] == "up" else -1
    dc_files(tmp_path, {place: {"current": sign * ratio * 5e-6}})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert figure(done, "leak_pct") == 0.0
    else:
        refused(done, "cpf_dc_points.txt", "from the predicted Icp")


@pytest.mark.parametrize("place", [
    ("up", 0.9), ("up", 1.15), ("dn", 0.4), ("dn", 0.9)])
def test_pump_current_of_the_wrong_sign_fails(tmp_path, place):
    sign = 1 if place[0] == "up" else -1
    dc_files(tmp_path, {place: {"current": -sign * 5e-6}})
    refused(run(LEAK_POST, tmp_path), "cpf_dc_points.txt", "wrong sign")


def test_pump_current_checked_against_the_corners_prediction(tmp_path):
    # 5 uA is 25 % under a prediction of 6.667 uA at ss_hot
    dc_files(tmp_path)
    refused(run(LEAK_POST, tmp_path, corner="ss_hot", icp_ua=6.667), "from the predicted Icp")


def points_text(tmp_path):
    dc_files(tmp_path)
    return (tmp_path / "cpf_dc_points.txt").read_text().splitlines()


@pytest.mark.parametrize("change, words", [
    ("missing", "cpf_dc_points.txt is missing"),
    ("empty", "not a whole number of points"),
    ("no equals sign", "expected held_v = value"),
    ("name out of order", "expected current = value"),
    ("not a number", "holds no number"),
    ("a value short", "not a whole number of points"),
    ("point twice", "comes twice"),
    ("no such point", "no point 15"),
    ("VCTRL off its point", "held VCTRL at 0.91 V, not 0.9 V"),
    ("a point left out", "other points than the form asks"),
])
def test_missing_or_garbled_points_fail(tmp_path, change, words):
    lines = points_text(tmp_path)
    path = tmp_path / "cpf_dc_points.txt"
    if change == "missing":
        path.unlink()
    else:
        if change == "empty":
            lines = []
        elif change == "no equals sign":
            lines[1] = lines[1].replace("=", "")
        elif change == "name out of order":
            lines[2], lines[3] = lines[3], lines[2]
        elif change == "not a number":
            lines[2] = "current = x"
        elif change == "a value short":
            lines = lines[:-1]
        elif change == "point twice":
            lines = lines + lines[-6:]
        elif change == "no such point":
            lines[-6] = "point = 15"
        elif change == "VCTRL off its point":
            lines[13] = "held_v = 0.91"
        else:
            lines = lines[6:]
        path.write_text("\n".join(lines) + "\n")
    refused(run(LEAK_POST, tmp_path), words)


@pytest.mark.parametrize("form", [None, "", "short_form = 2\n", "short_form = x\n", "form = 0\n"])
def test_missing_or_garbled_form_fails(tmp_path, form):
    dc_files(tmp_path, form=form if form is not None else "")
    if form is None:
        (tmp_path / "cpf_dc_form.txt").unlink()
    refused(run(LEAK_POST, tmp_path), "cpf_dc_form.txt")


def test_short_form_reads_its_seven_points(tmp_path):
    # Both off at every VCTRL with 0.2 uA at 1.15 V, and UP and DN at 0.9 V only: 4 % of 5 uA
    dc_files(tmp_path, {("off", 1.15): {"current": 2e-7}}, short=True)
    done = run(LEAK_POST, tmp_path)
    assert figure(done, "leak_pct") == pytest.approx(4.0)
    assert "7 points read" in done.stderr


@pytest.mark.parametrize("short, form", [(False, 1.0), (True, 0.0)])
def test_points_of_the_other_form_fail(tmp_path, short, form):
    # The full points under a short form, and the short form's under a full one
    dc_files(tmp_path, short=short, form=f"short_form = {form:.10e}\n")
    refused(run(LEAK_POST, tmp_path), "other points than the form asks")


@pytest.mark.parametrize("vdd", [None, "x"])
def test_leak_without_vdd_fails(tmp_path, vdd):
    dc_files(tmp_path)
    refused(run(LEAK_POST, tmp_path, vdd=vdd), "SIGNOFF_VDD")


@pytest.mark.parametrize("vdd", [None, "x"])
def test_unity_gain_without_vdd_fails(tmp_path, vdd):
    servo_files(tmp_path, [30.0] * 6)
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
    assert cpf_dc_post.VCTRL == VCTRL and cpf_dc_post.STATE_ORDER == STATE_ORDER and cpf_dc_post.SHORT == SHORT
    deck = (ROOT / "benches/cpf_dc.sp").read_text().lower()
    assert "    print point held_v current through_r vmult_v supply >> cpf_dc_points.txt\n" in deck
    assert tuple(cpf_dc_post.NAMES) == ("point", "held_v", "current", "through_r", "vmult_v", "supply")
    # The deck's two lists of points, by index, are the post script's two forms
    short, full = (set(int(k) for k in found.split()) for found in re.findall(r"set points = \( ([\d ]+) \)", deck))
    as_keys = lambda indices: {(STATE_ORDER[k // 5], VCTRL[k % 5]) for k in indices}
    assert as_keys(full) == cpf_dc_post.FULL and len(full) == 15
    assert as_keys(short) == SHORT and len(short) == 7
    # The deck's own parameters place each point where the post script reads it
    assert ".param state={floor(pt / 5)} held={0.4 + 0.25 * (pt - 5 * floor(pt / 5))}\n" in deck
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


def servo_files(folder, unity, skip=None, states=None):
    """|T| = unity / f at each VCTRL from 0.1 Hz to 1 kHz, 20 points a decade, and each step's
    operating point with VMULT at VCTRL unless states gives it."""
    for step, crossing in zip(STEPS, unity):
        vmult = (states or {}).get(step, float(step))
        (folder / f"servo_op_{step}").write_text(
            f" 0.00000000e+00  {vmult:.8e}  0.00000000e+00  {float(step):.8e}\n")
        if step == skip:
            continue
        rows = []
        for k in range(81):
            frequency = 0.1 * 10 ** (k / 20)
            rows.append(f" {frequency:.9e}  {crossing / frequency:.9e}")
        (folder / f"servo_{step}").write_text("\n".join(rows) + "\n")


def test_unity_gain_is_the_largest_crossing_times_the_factor(tmp_path):
    # |T| = f_u / f crosses 1 at f_u; the largest, 60 Hz at 0.6 V, times 1.1 is 66 Hz
    unity = [30.0] * 6
    unity[1] = 60.0
    servo_files(tmp_path, unity)
    done = run(SERVO_POST, tmp_path, factor=1.1)
    assert figure(done, "unity_gain_hz") == pytest.approx(66.0, rel=1e-3)
    assert figure(done, "unity_gain_at_v") == pytest.approx(0.6)


@pytest.mark.parametrize("place", [0, 5])
def test_unity_gain_largest_at_either_end(tmp_path, place):
    unity = [40.0] * 6
    unity[place] = 50.0
    servo_files(tmp_path, unity)
    done = run(SERVO_POST, tmp_path)
    assert figure(done, "unity_gain_hz") == pytest.approx(50.0, rel=1e-3)
    assert figure(done, "unity_gain_at_v") == pytest.approx(float(STEPS[place]))


@pytest.mark.parametrize("crossing", [99.9, 100.1])
def test_unity_gain_just_either_side_of_the_limit(tmp_path, crossing):
    servo_files(tmp_path, [crossing] * 6)
    value = figure(run(SERVO_POST, tmp_path), "unity_gain_hz")
    assert value == pytest.approx(crossing, rel=1e-4)
    assert (value <= 100) == (crossing < 100)


def test_unity_gain_without_a_crossing_fails(tmp_path):
    # A loop gain under 1 over the whole sweep gives no figure, not a small one
    servo_files(tmp_path, [0.01] * 6)
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and "does not fall through 1" in done.stderr


def test_unity_gain_with_a_missing_step_fails(tmp_path):
    servo_files(tmp_path, [30.0] * 6, skip="0.80")
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and "servo_0.80 is missing" in done.stderr


def test_unity_gain_with_a_garbled_file_fails(tmp_path):
    servo_files(tmp_path, [30.0] * 6)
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
    dc_files(tmp_path, {("off", 0.9): {"vmult": 0.903}})
    done = run(LEAK_POST, tmp_path)
    assert figure(done, "offset_mv") == pytest.approx(3.0)
    assert figure(done, "offset_to_sigma") == pytest.approx(2.0)


def test_offset_below_vctrl_is_negative(tmp_path):
    dc_files(tmp_path, {("off", 0.9): {"vmult": 0.897}})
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
    dc_files(tmp_path, {(state, 1.4): {"current": current, "through": through}})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert done.returncode == 0
    else:
        refused(done, "pump current")


@pytest.mark.parametrize("vmult, verdict", [(1.399, "passes"), (1.401, "fails"), (0.401, "passes"), (0.399, "fails")])
def test_point_where_the_bench_clamp_conducts_fails(tmp_path, vmult, verdict):
    # The clamp across R is dead within 0.5 V: VMULT 0.499 V either side of VCTRL = 0.9 V passes, 0.501 V fails
    dc_files(tmp_path, {("off", 0.9): {"vmult": vmult}})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert done.returncode == 0
    else:
        refused(done, "bench clamp")


@pytest.mark.parametrize("vmult, words", [
    # -3.7 V, the state of one ff_cold step before the bench clamp, and just outside either rail
    (-3.7, "outside the rails"), (-0.001, "outside the rails"), (1.801, "outside the rails"),
    # inside the rails but past the clamp's dead band either way, at the step of 0.8 V
    (1.301, "bench clamp"), (0.299, "bench clamp")])
def test_unity_gain_from_a_step_with_a_bad_state_fails(tmp_path, vmult, words):
    servo_files(tmp_path, [30.0] * 6, states={"0.80": vmult})
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and words in done.stderr and "unity_gain_hz" not in done.stdout


@pytest.mark.parametrize("vmult", [1.299, 0.301, 0.0, 1.8])
def test_unity_gain_from_a_state_just_inside_passes(tmp_path, vmult):
    place = {1.299: "0.80", 0.301: "0.80", 0.0: "0.40", 1.8: "1.40"}[vmult]
    servo_files(tmp_path, [30.0] * 6, states={place: vmult})
    assert figure(run(SERVO_POST, tmp_path), "unity_gain_hz") == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("text, words", [(None, "servo_op_1.00 is missing"), ("", "expected one row of four numbers"),
                                         (" 0 1.0 0 1.0 0 0\n", "expected one row of four numbers"),
                                         (" 0 x 0 1.0\n", "unreadable row"), (" 0 1.0 0 0.95\n", "not a step at 1")])
def test_unity_gain_with_a_missing_or_garbled_state_fails(tmp_path, text, words):
    servo_files(tmp_path, [30.0] * 6)
    if text is None:
        (tmp_path / "servo_op_1.00").unlink()
    else:
        (tmp_path / "servo_op_1.00").write_text(text)
    done = run(SERVO_POST, tmp_path)
    assert done.returncode != 0 and words in done.stderr


START_POST = ROOT / "benches/cpf_start_post.py"


@pytest.mark.parametrize("text, words", [
    (None, "cpf_start_travel.txt is missing"), ("", "expected 1 lines for travel_ms"),
    ("travel = 1.5\n", "expected 'travel_ms = value'"), ("travel_ms = x\n", "unreadable value"),
    ("travel_ms = 0\n", "not positive"), ("travel_ms = -1.2\n", "not positive")])
def test_recovery_from_a_missing_or_garbled_file_fails(tmp_path, text, words):
    if text is not None:
        (tmp_path / "cpf_start_travel.txt").write_text(text)
    done = run(START_POST, tmp_path, design=False)
    assert done.returncode != 0 and words in done.stderr and "travel_ms" not in done.stdout


def test_recovery_is_printed_as_the_deck_wrote_it(tmp_path):
    (tmp_path / "cpf_start_travel.txt").write_text("travel_ms = 1.483668e+00\n")
    assert figure(run(START_POST, tmp_path, design=False), "travel_ms") == pytest.approx(1.483668, rel=1e-5)


def test_start_deck_writes_the_largest_of_its_four_transients():
    deck = (ROOT / "benches/cpf_start.sp").read_text()
    assert ("let travel_ms = 1e3 * max(max(tran1.up_low, tran2.up_high), max(tran3.dn_low, tran4.dn_high))\n"
            "print travel_ms > cpf_start_travel.txt\n") in deck
    assert [int(k) for k in re.findall(r"^alterparam pt = (\d)$", deck, re.M)] == [1, 2, 3]
