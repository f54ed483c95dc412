"""Each bench kind run on the schematics with ngspice's default solver and with KLU."""

import os
import re
import subprocess
import sys

import pytest

from achene_loop import ngspice, spec
from conftest import ROOT

# signoff runs every bench with KLU ([spice] options). Each kind is compared at one corner within a
# tolerance that a real difference would exceed; the tolerances are stated by kind below.
# bench: (corner, cell netlist, post script or None, {figure: relative tolerance})
KINDS = {
    # A DC sweep of the charge pump: the mismatch is a difference of two currents at 0.1 % of Icp,
    # which agreed to seven digits on the RC charge pump on main at 7b427c2
    "cp_dc": ("tt", "charge_pump", None, {"mismatch_0v9_pct": 1e-4, "mismatch_range_pct": 1e-4, "dummy_error_mv": 1e-4}),
    # The servo's nA operating points: the leak and the offset, VMULT - VCTRL of under a mV, agreed
    # to about 1e-5 at tt, and 1 % still catches the servo settled at another balance. The supply
    # current, the largest over 18 points, differed by 0.07 % at tt: at VCTRL = 0.65 V the two
    # solvers settled the VDD current 0.13 to 0.26 uA apart. A branch switched on or off (the
    # 1.6 uA cascode bias, a pump output) would move it by 0.8 % or more.
    "cpf_dc": ("tt", "cp_filter", "benches/cpf_dc_post.py",
               {"supply_current_ua": 2e-3, "leak_pct": 0.01, "offset_mv": 0.01}),
    # An AC run of the multiplier, biased by the charge pump
    "capmult_ac": ("ss_hot", "cap_multiplier", "benches/prediction_post.py ceff_1k.txt ceff_1k prediction.CORNER.ceff_pf "
                   "1e-12 ceff_to_prediction", {"ceff_ratio_1k": 1e-5, "phase_lag_min_deg": 1e-5, "phase_1k_deg": 1e-5}),
    # A transient: the servo's settling after a step, which moves with the time steps
    "cpf_track": ("tt", "cp_filter", "benches/cpf_track_post.py", {"settle_ms": 0.05}),
}
NETLISTS = {"charge_pump": ["charge_pump"], "cp_filter": ["cp_filter"], "cap_multiplier": ["cap_multiplier", "charge_pump"]}


def run(folder, bench, klu):
    """The bench at its corner on the schematics, as signoff assembles it; its printed figures."""
    corner_name, cell, post, _ = KINDS[bench]
    corner = spec.corner(corner_name)
    lines = (ROOT / f"benches/{bench}.sp").read_text().splitlines()
    body = [f".include {ROOT}/{line.split()[1]}" if line.startswith(".include ") else line for line in lines[1:]]
    body = ["\n".join([".control", "set numdgt=10"]) if line.strip() == ".control" else line for line in body]
    netlists = [ROOT / f"build/xschem/{name}.spice" for name in NETLISTS[cell]]
    for path in netlists:
        if not path.is_file():
            pytest.fail(f"{path} is missing: run 'make netlists' first")
    deck = "\n".join([lines[0], *ngspice.model_lines(corner), ".option seed=1", *([".option klu"] if klu else []),
                      f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", *(f".include {path}" for path in netlists),
                      *body, ""])
    log = ngspice.run(deck, folder, bench)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    if post:
        environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner_name, "SIGNOFF_VDD": f"{corner.vdd:g}"}
        done = subprocess.run([sys.executable, *post.split()], cwd=ROOT, env=environment, capture_output=True, text=True)
        print(done.stderr)
        assert done.returncode == 0, done.stderr
        values |= {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return values


@pytest.mark.parametrize("bench", list(KINDS))
def test_klu_gives_the_figures_of_the_default_solver(tmp_path, bench):
    default = run(tmp_path / "sparse", bench, False)
    klu = run(tmp_path / "klu", bench, True)
    for name, tolerance in KINDS[bench][3].items():
        print(f"{bench} {name}: default {default[name]:.10g}, KLU {klu[name]:.10g}, "
              f"relative change {abs(klu[name] / default[name] - 1):.3g} (tolerance {tolerance:g})")
        assert klu[name] == pytest.approx(default[name], rel=tolerance), name
