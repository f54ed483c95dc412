"""The prediction post script of capmult_ac and cp_dc."""

import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches/prediction_post.py"
PUMP_POST = ROOT / "benches/cp_dc_post.py"
CEFF = ["ceff_1k.txt", "ceff_1k", "prediction.CORNER.ceff_pf", "1e-12", "ceff_to_prediction"]


def run_post(folder, corner, design=None, arguments=CEFF, script=SCRIPT):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    cwd = ROOT
    if design is not None:
        (folder / "design").mkdir(exist_ok=True)
        (folder / "design/cp_filter.json").write_text(json.dumps(design))
        cwd = folder
    done = subprocess.run([sys.executable, str(script), *arguments], cwd=cwd, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_ratio_against_hand_calculation(tmp_path):
    # 231 pF simulated against 210 pF predicted is 1.1
    (tmp_path / "ceff_1k.txt").write_text("ceff_1k = 2.310000e-10\n")
    done = run_post(tmp_path, "tt", {"prediction": {"tt": {"ceff_pf": 210.0}}})
    assert done.returncode == 0
    assert done.stdout.strip() == "ceff_to_prediction = 1.1"


def run_pump_post(folder, corner, design=None):
    return run_post(folder, corner, design, [], PUMP_POST)


PUMP_DESIGN = {"charge_pump": {"prediction": {"ss_cold": {"icp_ua": 6.5, "mismatch_sigma_pct": 0.4}}}}


@pytest.mark.parametrize("signed, ratio", [("3.000000e-01", "0.75"), ("-3.000000e-01", "-0.75")])
def test_pump_ratios_against_hand_calculation(tmp_path, signed, ratio):
    # 5.85 uA against 6.5 uA is 0.9; a signed mismatch of 0.3 % against a sigma of 0.4 % is 0.75, either sign
    (tmp_path / "cp_dc.txt").write_text(f"icp = 5.850000e-06\nmismatch_signed = {signed}\nshort_form = 1\n")
    done = run_pump_post(tmp_path, "ss_cold", PUMP_DESIGN)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["icp_to_prediction = 0.9", f"mismatch_to_sigma = {ratio}"]


def test_committed_pump_predictions_are_read(tmp_path):
    predicted = json.loads((ROOT / "design/cp_filter.json").read_text())["charge_pump"]["prediction"]["tt_hot"]
    (tmp_path / "cp_dc.txt").write_text(f"icp = {predicted['icp_ua'] * 1e-6:.9e}\n"
                                        f"mismatch_signed = {predicted['mismatch_sigma_pct']:.9e}\nshort_form = 1\n")
    done = run_pump_post(tmp_path, "tt_hot")
    assert done.returncode == 0
    values = [float(line.split("=")[1]) for line in done.stdout.split("\n")[:2]]
    assert values == pytest.approx([1.0, 1.0], rel=1e-6)


@pytest.mark.parametrize("content", [None, "", "icp = 6.5e-06\n", "mismatch_signed = 0.1\nicp = 6.5e-06\nshort_form = 1\n",
                                     "icp = 6.5e-06\nmismatch_signed = nan\nshort_form = 1\n",
                                     "icp = -6.5e-06\nmismatch_signed = 0.1\nshort_form = 1\n",
                                     "icp = 6.5e-06\nmismatch_signed = x\nshort_form = 1\n",
                                     "icp = 6.5e-06\nmismatch_signed = 0.1\n", "icp = 6.5e-06\nmismatch_signed = 0.1\nshort_form = 2\n"])
def test_missing_or_garbled_pump_values_fail(tmp_path, content):
    if content is not None:
        (tmp_path / "cp_dc.txt").write_text(content)
    done = run_pump_post(tmp_path, "ss_cold", PUMP_DESIGN)
    assert done.returncode != 0 and "error" in done.stderr
    assert "=" not in done.stdout


def test_pump_without_prediction_fails(tmp_path):
    (tmp_path / "cp_dc.txt").write_text("icp = 6.5e-06\nmismatch_signed = 0.1\nshort_form = 1\n")
    done = run_pump_post(tmp_path, "tt", PUMP_DESIGN)
    assert done.returncode != 0 and "no prediction" in done.stderr


def test_committed_prediction_is_read(tmp_path):
    predicted = json.loads((ROOT / "design/cp_filter.json").read_text())["prediction"]["ss_hot"]["ceff_pf"]
    (tmp_path / "ceff_1k.txt").write_text(f"ceff_1k = {predicted * 1e-12:.9e}\n")
    done = run_post(tmp_path, "ss_hot")
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("content", [None, "", "ceff_1k = \n", "ceff_1k = abc\n", "ceff = 1e-10\n",
                                     "ceff_1k = 1e-10\nceff_1k = 2e-10\n", "ceff_1k = -1e-10\n"])
def test_missing_or_garbled_value_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "ceff_1k.txt").write_text(content)
    done = run_post(tmp_path, "tt")
    assert done.returncode != 0 and "error" in done.stderr
    assert "ceff_to_prediction" not in done.stdout


def test_unknown_corner_fails(tmp_path):
    (tmp_path / "ceff_1k.txt").write_text("ceff_1k = 2.3e-10\n")
    done = run_post(tmp_path, "nosuch")
    assert done.returncode != 0 and "no prediction" in done.stderr


def write_sweep(folder, up=None, dn=None, points=None):
    """cp_dc_sweep.txt as wrdata writes it: 21 points of 6.5 uA rising by 0.01 % a step, with changes {index: value}."""
    points = points or [round(0.4 + 0.05 * k, 2) for k in range(21)]
    base = [6.5e-6 * (1 + 1e-4 * k) for k in range(len(points))]
    ups, dns = list(base), list(base)
    for index, value in (up or {}).items():
        ups[index] = value
    for index, value in (dn or {}).items():
        dns[index] = value
    (folder / "cp_dc_sweep.txt").write_text("".join(f" {v:.10e} {a:.10e} {v:.10e} {b:.10e}\n" for v, a, b in zip(points, ups, dns)))
    (folder / "cp_dc.txt").write_text("icp = 6.5e-06\nmismatch_signed = 0.1\nshort_form = 0\n")


def test_a_smooth_sweep_passes(tmp_path):
    write_sweep(tmp_path)
    assert run_pump_post(tmp_path, "ss_cold", PUMP_DESIGN).returncode == 0


@pytest.mark.parametrize("side", ["up", "dn"])
@pytest.mark.parametrize("index, shift, verdict", [
    # The glitch that KLU gave at ff_hot, 1.4 % low at 0.85 V, at an inner point and at each end
    (9, -0.014, False), (0, -0.014, False), (20, 0.014, False),
    # Just either side of 0.2 % off the line through the neighbours, which rise 0.01 % a step
    (9, 0.0019, True), (9, 0.0021, False), (0, -0.0019, True), (0, -0.0021, False)])
def test_a_point_off_its_neighbours_fails(tmp_path, side, index, shift, verdict):
    value = 6.5e-6 * (1 + 1e-4 * index) * (1 + shift)
    write_sweep(tmp_path, **{side: {index: value}})
    done = run_pump_post(tmp_path, "ss_cold", PUMP_DESIGN)
    assert (done.returncode == 0) is verdict
    if not verdict:
        assert "off the line through its neighbours" in done.stderr and "=" not in done.stdout


@pytest.mark.parametrize("change, words", [
    ({"up": {3: -1e-9}}, "not positive"), ({"points": [round(0.4 + 0.05 * k, 2) for k in range(20)]}, "expected VCTRL")])
def test_a_bad_sweep_fails(tmp_path, change, words):
    write_sweep(tmp_path, **change)
    done = run_pump_post(tmp_path, "ss_cold", PUMP_DESIGN)
    assert done.returncode != 0 and words in done.stderr


@pytest.mark.parametrize("text", [None, "0.4 6.5e-6 0.4\n", "garbled\n"])
def test_a_missing_or_garbled_sweep_fails(tmp_path, text):
    write_sweep(tmp_path)
    if text is None:
        (tmp_path / "cp_dc_sweep.txt").unlink()
    else:
        (tmp_path / "cp_dc_sweep.txt").write_text(text)
    done = run_pump_post(tmp_path, "ss_cold", PUMP_DESIGN)
    assert done.returncode != 0 and "error" in done.stderr


@pytest.mark.parametrize("icp, verdict", [(3.2435e-06, False), (3.2565e-06, True), (9.7565e-06, False), (9.7435e-06, True),
                                          (4.875e-06, True)])
def test_icp_just_either_side_of_50_pct(tmp_path, icp, verdict):
    # 6.5 uA predicted: 3.25 and 9.75 uA are the limits; an UP source of half its width gives 4.875 uA,
    # whose mismatch must still be printed
    (tmp_path / "cp_dc.txt").write_text(f"icp = {icp}\nmismatch_signed = 0.1\nshort_form = 1\n")
    assert (run_pump_post(tmp_path, "ss_cold", PUMP_DESIGN).returncode == 0) is verdict

