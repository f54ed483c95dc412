"""The post script of capmult_ac."""

import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches/capmult_post.py"


def run_post(folder, corner, design=None):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    cwd = ROOT
    if design is not None:
        (folder / "design").mkdir(exist_ok=True)
        (folder / "design/cp_filter.json").write_text(json.dumps(design))
        cwd = folder
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=cwd, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_ratio_against_hand_calculation(tmp_path):
    # 231 pF simulated against 210 pF predicted is 1.1
    (tmp_path / "ceff_1k.txt").write_text("ceff_1k = 2.310000e-10\n")
    done = run_post(tmp_path, "tt", {"prediction": {"tt": {"ceff_pf": 210.0}}})
    assert done.returncode == 0
    assert done.stdout.strip() == "ceff_to_prediction = 1.1"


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
    assert done.returncode != 0 and "no Ceff prediction" in done.stderr
