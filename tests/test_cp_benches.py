"""The measurements of cp_dc and cp_supply on stand-ins of known currents."""

import re

import pytest

from achene_loop import ngspice
from conftest import CASES, ROOT

FAKES = CASES / "cp_fakes.spice"


def run_bench(folder, bench, stand_in, sample=False):
    """The bench's own lines with a stand-in for the cell, at 1.8 V and no models; a mismatch sample's run
    has the kit's MC_MM_SWITCH at 1, as signoff gives it."""
    lines = (ROOT / f"benches/{bench}.sp").read_text().splitlines()
    body = [re.sub(r" charge_pump$", f" {stand_in}", line) for line in lines[1:]]
    deck = "\n".join([lines[0], f".param MC_MM_SWITCH={int(sample)}", ".param vdd=1.8", f".include {FAKES}", *body, ""])
    log = ngspice.run(deck, folder, bench)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}
    print(f"{bench} on {stand_in}: {values}")
    return values, log


def written(folder):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", (folder / "cp_dc.txt").read_text(), re.M)}


@pytest.mark.parametrize("stand_in, sign", [("fake_up_high", 1), ("fake_down_high", -1)])
def test_cp_dc_against_hand_calculation(tmp_path, stand_in, sign):
    # At 0.9 V the larger source gives 6.6 uA and the other 6.4 uA: Icp 6.5 uA, 0.2/6.5 = 3.0769 %.
    # The larger one moves by 1 % over half a volt, to 6.666 uA at 1.4 V for UP and at 0.4 V for
    # DOWN, so the range gives 0.266/6.5 = 4.0923 % at one end or the other. VDM is 5 mV plus 1 % of
    # 1 V above VCTRL at 1.4 V: 15 mV.
    values, _ = run_bench(tmp_path, "cp_dc", stand_in)
    assert values["mismatch_0v9_pct"] == pytest.approx(100 * 0.2 / 6.5, rel=1e-4)
    assert values["mismatch_range_pct"] == pytest.approx(100 * 0.266 / 6.5, rel=1e-4)
    assert values["dummy_error_mv"] == pytest.approx(15.0, rel=1e-4)
    found = written(tmp_path)
    assert found["icp"] == pytest.approx(6.5e-6, rel=1e-6)
    assert found["mismatch_signed"] == pytest.approx(sign * 100 * 0.2 / 6.5, rel=1e-4)


@pytest.mark.parametrize("stand_in", ["fake_supply_down", "fake_supply_up"])
def test_cp_supply_picks_the_larger_shift_in_either_order(tmp_path, stand_in):
    # One source moves 1 % a volt and the other 3 %: over 1.8 +- 0.18 V the larger shift is 0.54 %
    values, _ = run_bench(tmp_path, "cp_supply", stand_in)
    assert values["supply_shift_pct"] == pytest.approx(0.54, rel=1e-4)


@pytest.mark.parametrize("stand_in", ["fake_up_high", "fake_down_high"])
def test_cp_dc_short_form_of_a_sample_reads_the_same_point(tmp_path, stand_in):
    # A sample solves 0.9 V alone: the same mismatch, Icp and signed mismatch as the full sweep,
    # and no figure over the range
    full, _ = run_bench(tmp_path / "full", "cp_dc", stand_in)
    full_written = written(tmp_path / "full")
    short, log = run_bench(tmp_path / "short", "cp_dc", stand_in, sample=True)
    assert short["mismatch_0v9_pct"] == pytest.approx(full["mismatch_0v9_pct"], rel=1e-9)
    assert set(short) == {"mismatch_0v9_pct"}
    short_written = written(tmp_path / "short")
    assert (short_written["short_form"], full_written["short_form"]) == (1, 0)
    for name in ("icp", "mismatch_signed"):
        assert short_written[name] == pytest.approx(full_written[name], rel=1e-9)
    # Only the full form writes its sweeps for the post script's check
    assert (tmp_path / "full/cp_dc_sweep.txt").is_file() and not (tmp_path / "short/cp_dc_sweep.txt").exists()

