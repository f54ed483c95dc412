"""The post script of cpf_track on waveforms written for the test."""

import json
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

POST = ROOT / "benches/cpf_track_post.py"
DECK = ROOT / "benches/cpf_track.sp"
START, RAMP, HOLD, STEP = 2e-4, 5e-5, 3e-3, 1e-4
R = 10e3
ICP = 5e-6


def write(folder, up, down, high=1e-6, low=0.1e-6, factor=1.0, changes=None, times=None):
    """Files as the deck writes them: VCTRL held at 0.4 V, ramped to 1.4 V, held, ramped back and held.

    The current through R (from VMULT into VCTRL) is high for the first up (or down) steps of 0.1 ms
    of each hold and low after; changes maps a row index to values that replace (vctrl, vmult).
    """
    changes = changes or {}
    rows = []
    holds = [(START + RAMP, 1.4, up), (START + 2 * RAMP + HOLD, 0.4, down)]
    grid = [k * STEP for k in range(int(START / STEP) + 1)]
    for begin, _, _ in holds:
        grid += [begin + k * STEP for k in range(int(round(HOLD / STEP)) + 1)]
    for index, time in enumerate(grid):
        vctrl, current = 0.4, 0.0
        for begin, level, steps in holds:
            if begin - 1e-12 <= time <= begin + HOLD + 1e-12:
                vctrl = level
                current = high if time <= begin + steps * STEP + 1e-12 else low
        vmult = vctrl + current * R * factor
        vctrl, vmult = changes.get(index, (vctrl, vmult))
        rows.append(f"{time:.9e} {vctrl:.9e} {time:.9e} {vmult:.9e} {time:.9e} {0.1 / R:.9e}")
    (folder / "cpf_track.txt").write_text("\n".join(rows) + "\n")
    (folder / "cpf_track_times.txt").write_text(
        times if times is not None else f"start_s = {START}\nramp_s = {RAMP}\nhold_s = {HOLD}\n")
    point = {"charge_pump": {"prediction": {"tt": {"icp_ua": ICP * 1e6}}},
             "cp_filter": {"r_temperature_factor": {"tt": factor}}, "loop": {"r_kohm": R / 1e3}}
    (folder / "design").mkdir(exist_ok=True)
    (folder / "design/cp_filter.json").write_text(json.dumps(point))


def run(folder, vdd="1.8"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": vdd}
    done = subprocess.run([sys.executable, str(POST)], cwd=folder, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def settle(done):
    assert done.returncode == 0, done.stderr
    return float(re.fullmatch(r"settle_ms = (\S+)\n", done.stdout)[1])


@pytest.mark.parametrize("up, down", [(20, 5), (5, 20)])
def test_the_longer_settle_in_both_orders(tmp_path, up, down):
    # 20 steps of 0.1 ms above the limit, then under it: 2.0 ms, whichever hold it falls in
    write(tmp_path, up, down)
    assert settle(run(tmp_path)) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("high, expected", [(0.5e-6, 1.5), (0.4999e-6, 0.0)])
def test_a_current_just_at_and_under_the_limit(tmp_path, high, expected):
    # 10 % of 5 uA is 0.5 uA: a current at it has not settled, one just under it has
    write(tmp_path, 15, 10, high=high)
    assert settle(run(tmp_path)) == pytest.approx(expected, abs=1e-9)


def test_the_part_through_r_scaled_by_its_temperature_factor(tmp_path):
    # 0.8 uA at the simulated R is 0.4 uA at R times 2, under the limit
    write(tmp_path, 15, 10, high=0.4e-6, factor=2.0)
    assert settle(run(tmp_path)) == pytest.approx(0.0, abs=1e-9)


def test_a_hold_that_ends_above_the_limit_fails(tmp_path):
    write(tmp_path, 30, 10, low=0.6e-6)
    done = run(tmp_path)
    assert done.returncode != 0 and "has not followed the step" in done.stderr


@pytest.mark.parametrize("change, words", [
    ((0.4, 1.9), "outside the rails"), ((0.4, 0.95), "bench clamp"), ((0.41, 0.41), "during its hold")])
def test_a_bad_state_fails(tmp_path, change, words):
    # Row 40 lies in the second hold, at 0.4 V
    write(tmp_path, 15, 10, changes={40: change})
    done = run(tmp_path)
    assert done.returncode != 0 and words in done.stderr


@pytest.mark.parametrize("name, text, words", [
    ("cpf_track.txt", None, "is missing"), ("cpf_track.txt", "0 0.4 0 0.4 0 1e-5\nnot a number\n", "unreadable line"),
    ("cpf_track_times.txt", None, "is missing"), ("cpf_track_times.txt", "start_s = 2e-4\nramp_s = x\nhold_s = 3e-3\n",
                                                 "unreadable value")])
def test_a_missing_or_garbled_file_fails(tmp_path, name, text, words):
    write(tmp_path, 15, 10)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    done = run(tmp_path)
    assert done.returncode != 0 and words in done.stderr


def test_a_run_that_ends_before_the_last_hold_fails(tmp_path):
    write(tmp_path, 15, 10, times=f"start_s = {START}\nramp_s = {RAMP}\nhold_s = {2 * HOLD}\n")
    done = run(tmp_path)
    assert done.returncode != 0 and "before the last hold ends" in done.stderr


def test_without_vdd_fails(tmp_path):
    write(tmp_path, 15, 10)
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"}
    environment.pop("SIGNOFF_VDD", None)
    done = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


def test_deck_writes_what_the_post_script_reads():
    deck = DECK.read_text()
    assert "wrdata cpf_track.txt v(vctrl) v(vmult) rr_current" in deck
    written = re.findall(r"^print (\w+) >>? cpf_track_times\.txt$", deck, re.M)
    assert written == ["start_s", "ramp_s", "hold_s"]
