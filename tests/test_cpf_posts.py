"""The post scripts of cpf_dc and cpf_servo against hand calculations, and their refusals."""

import json
import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT

LEAK_POST = ROOT / "benches/cpf_dc_post.py"
SERVO_POST = ROOT / "benches/cpf_servo_post.py"
STEPS = [f"{0.40 + 0.05 * k:.2f}" for k in range(21)]


def run(script, folder, corner="tt", factor=1.0, design=True, vdd="1.8"):
    if design:
        (folder / "design").mkdir(exist_ok=True)
        (folder / "design/cp_filter.json").write_text(json.dumps({"cp_filter": {"r_temperature_factor": {corner: factor}}}))
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, str(script)], cwd=folder, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def leak_file(folder, icp, points, vmult=None):
    """Icp, and the points as (current into VCTRL, part through R): three on the sweep down from
    0.9 V and the rest on the sweep up, with VMULT at VCTRL unless given."""
    (folder / "cpf_dc.txt").write_text(f"icp = {icp}\n")
    for name, part, offset, step in (("cpf_dc_low.txt", points[:3], 0, -0.25), ("cpf_dc_high.txt", points[3:], 3, 0.25)):
        rows = []
        for k, (leak, through) in enumerate(part):
            vctrl = 0.9 + (k if name == "cpf_dc_low.txt" else k + 1) * step
            node = vctrl if vmult is None else vmult.get(offset + k, vctrl)
            rows.append(f" {vctrl:.8e} {leak:.8e} {vctrl:.8e} {through:.8e} {vctrl:.8e} {node:.8e}")
        (folder / name).write_text("\n".join(rows) + "\n")


def figure(done, name):
    assert done.returncode == 0
    return float(done.stdout.split(f"{name} = ")[1].split()[0])


@pytest.mark.parametrize("points, worst", [
    # 0.3, 0.5 and 0.2 uA of 5 uA, all through R: the largest is 10 %
    ([(3e-7, 3e-7), (0.0, 0.0), (-5e-7, -5e-7), (2e-7, 2e-7), (0.0, 0.0)], 10.0),
    # the same values in other orders, the largest at either end
    ([(-5e-7, -5e-7), (2e-7, 2e-7), (3e-7, 3e-7), (0.0, 0.0), (0.0, 0.0)], 10.0),
    ([(2e-7, 2e-7), (0.0, 0.0), (3e-7, 3e-7), (0.0, 0.0), (-5e-7, -5e-7)], 10.0),
])
def test_leak_is_the_largest_share_of_icp(tmp_path, points, worst):
    leak_file(tmp_path, 5e-6, points)
    assert figure(run(LEAK_POST, tmp_path), "leak_pct") == pytest.approx(worst)


def test_leak_scales_only_the_part_through_r(tmp_path):
    # 0.1 uA from the switches and 0.4 uA through R; with R 1.25 times its simulated value the part
    # through R is 0.32 uA, so 0.42 uA of 5 uA is 8.4 %
    leak_file(tmp_path, 5e-6, [(5e-7, 4e-7)] + [(0.0, 0.0)] * 4)
    assert figure(run(LEAK_POST, tmp_path, factor=1.25), "leak_pct") == pytest.approx(8.4)


@pytest.mark.parametrize("leak, verdict", [(5.0e-7, "met"), (5.01e-7, "missed")])
def test_leak_just_either_side_of_the_limit(tmp_path, leak, verdict):
    # The row's limit is 10 % of Icp: 0.5 uA of 5 uA is on it, 0.501 uA past it
    leak_file(tmp_path, 5e-6, [(0.0, 0.0), (0.0, 0.0), (leak, 0.0), (0.0, 0.0), (0.0, 0.0)])
    value = figure(run(LEAK_POST, tmp_path), "leak_pct")
    assert (value <= 10) == (verdict == "met")


@pytest.mark.parametrize("content, words", [
    (None, "is missing"),
    ("rsim = 1\n", "expected 'icp = value'"),
    ("icp = x\n", "unreadable value"),
    ("icp = -5e-6\n", "must be positive"),
])
def test_leak_refuses_missing_or_garbled_icp(tmp_path, content, words):
    leak_file(tmp_path, 5e-6, [(1e-7, 0.0)] * 5)
    if content is None:
        (tmp_path / "cpf_dc.txt").unlink()
    else:
        (tmp_path / "cpf_dc.txt").write_text(content)
    done = run(LEAK_POST, tmp_path)
    assert done.returncode != 0 and words in done.stderr


@pytest.mark.parametrize("text, words", [
    (None, "cpf_dc_high.txt is missing"),
    (" 1.15 0 1.15 0 1.15\n 1.4 0 1.4 0 1.4 1.4\n", "expected 6 finite numbers"),
    (" 1.15 0 1.15 0 1.2 1.15\n 1.4 0 1.4 0 1.4 1.4\n", "VCTRL differs between the columns"),
    (" 1.15 0 1.15 nan 1.15 1.15\n 1.4 0 1.4 0 1.4 1.4\n", "expected 6 finite numbers"),
    (" 1.15 x 1.15 0 1.15 1.15\n 1.4 0 1.4 0 1.4 1.4\n", "unreadable line"),
    (" 1.15 0 1.15 0 1.15 1.15\n", "fewer than two points"),
])
def test_leak_refuses_missing_or_garbled_sweep(tmp_path, text, words):
    leak_file(tmp_path, 5e-6, [(1e-7, 0.0)] * 5)
    if text is None:
        (tmp_path / "cpf_dc_high.txt").unlink()
    else:
        (tmp_path / "cpf_dc_high.txt").write_text(text)
    done = run(LEAK_POST, tmp_path)
    assert done.returncode != 0 and words in done.stderr


@pytest.mark.parametrize("place, vmult, verdict", [
    # VMULT at most 0.1 V outside the rails passes; just past it, on either side, fails the run
    (2, -0.1, "passes"), (2, -0.101, "fails"), (4, 1.9, "passes"), (4, 1.901, "fails"), (0, 5.44, "fails")])
def test_leak_refuses_vmult_outside_the_rails(tmp_path, place, vmult, verdict):
    leak_file(tmp_path, 5e-6, [(1e-7, 0.0)] * 5, {place: vmult})
    done = run(LEAK_POST, tmp_path)
    if verdict == "passes":
        assert done.returncode == 0
    else:
        assert done.returncode != 0 and "outside the rails" in done.stderr


def test_leak_without_vdd_fails(tmp_path):
    leak_file(tmp_path, 5e-6, [(1e-7, 0.0)] * 5)
    done = run(LEAK_POST, tmp_path, vdd=None)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


def test_leak_without_the_corners_factor_fails(tmp_path):
    leak_file(tmp_path, 5e-6, [(1e-7, 0.0)] * 5)
    done = run(LEAK_POST, tmp_path, design=False)
    assert done.returncode != 0 and "no prediction" in done.stderr


def servo_files(folder, unity, skip=None):
    """|T| = unity / f at each VCTRL from 0.1 Hz to 1 kHz, 20 points a decade."""
    for step, crossing in zip(STEPS, unity):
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
