"""The measurements of capmult_ac on stand-ins of known admittance."""

import math
import os
import re
import subprocess
import sys

import pytest

from achene_loop import designpoint, ngspice, spec
from conftest import CASES, ROOT

BENCH = ROOT / "benches/capmult_ac.sp"
PUMP = ROOT / "build/xschem/charge_pump.spice"


def run_bench(folder, stand_in, sample=False):
    """The bench's own lines, with models at tt, the design point's sizes, the charge pump's schematic and a stand-in
    for the multiplier."""
    data = designpoint.read()
    mim = data["mim"]
    # The kit's nominal MiM: 2 fF/um2 on sides grown by 0.15 um
    cref = mim["units"] * 2e-15 * (mim["w"] + 0.15) * (mim["l"] + 0.15)
    lines = BENCH.read_text().splitlines()
    body = [line.replace("design/", f"{ROOT}/design/") if line.startswith(".include") else line for line in lines[1:]]
    body = [re.sub(r" cap_multiplier$", f" {stand_in}", line) for line in body]
    models = ngspice.model_lines(spec.corner("tt"))
    if sample:
        # A mismatch sample's run, as signoff gives it
        models = [".param MC_MM_SWITCH=1" if line == ".param MC_MM_SWITCH=0" else line for line in models]
    deck = "\n".join([lines[0], *models, ".param vdd=1.8", f".param cref={cref}",
                      f".include {CASES / 'capmult_fakes.spice'}", f".include {PUMP}", *body, ""])
    log = ngspice.run(deck, folder, "bench")
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}
    print(f"{stand_in}: {values}")
    return values


def test_least_lag_at_the_low_end(tmp_path):
    values = run_bench(tmp_path, "fake_parallel")
    assert values["phase_lag_min_deg"] == pytest.approx(80.0, abs=0.05)
    assert values["ceff_ratio_1k"] == pytest.approx(20.0, rel=1e-4)


def test_least_lag_at_the_high_end(tmp_path):
    values = run_bench(tmp_path, "fake_series")
    assert values["phase_lag_min_deg"] == pytest.approx(70.0, abs=0.05)
    # Below the series pole Ceff is 20 C less a part in (omega R C) squared
    assert values["ceff_ratio_1k"] == pytest.approx(20.0, rel=1e-4)


def test_post_script_reads_the_bench(tmp_path):
    run_bench(tmp_path, "fake_parallel")
    data = designpoint.read()
    simulated = float((tmp_path / "ceff_1k.txt").read_text().split("=")[1])
    arguments = ["ceff_1k.txt", "ceff_1k", "prediction.CORNER.ceff_pf", "1e-12", "ceff_to_prediction"]
    done = subprocess.run([sys.executable, str(ROOT / "benches/prediction_post.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"})
    print(done.stdout, done.stderr)
    hand = simulated / (data["prediction"]["tt"]["ceff_pf"] * 1e-12)
    assert float(done.stdout.split("=")[1]) == pytest.approx(hand, rel=1e-5)
    assert math.isfinite(hand)


def test_short_form_of_a_sample_reads_ceff_alone(tmp_path):
    # The kit's mismatch, switched on for the sample, moves the reference MiM by about 1e-5 here
    full = run_bench(tmp_path / "full", "fake_series")
    short = run_bench(tmp_path / "short", "fake_series", sample=True)
    assert short["ceff_ratio_1k"] == pytest.approx(full["ceff_ratio_1k"], rel=1e-3)
    assert "phase_lag_min_deg" in full and "phase_lag_min_deg" not in short

