"""The DC servo's sizing: its predicted unity-gain frequency by hand, against ngspice, and its choices."""

import math
import re

import pytest

from achene_loop import designpoint, ngspice, servo, spec
from achene_loop.spec import DesignError
from conftest import ROOT

NETLIST = ROOT / "build/xschem/dc_servo.spice"
THERMAL_VOLTAGE_27C = 0.025852  # kT/q at 300.15 K


def committed():
    return designpoint.read()["dc_servo"]


def test_unity_gain_formula_at_tt_by_hand():
    # f = gm_s g_t R / (2 pi C_int) from the figures that the tool records at tt
    tt = committed()["prediction"]["tt"]
    hand = tt["gm_s_max_ns"] * 1e-9 * tt["trim_gm_us"] * 1e-6 * tt["r_kohm"] * 1e3 / (2 * math.pi * tt["c_int_pf"] * 1e-12)
    print(f"tt: recorded {tt['unity_gain_max_hz']:.3f} Hz, by hand {hand:.3f} Hz")
    assert tt["unity_gain_max_hz"] == pytest.approx(hand, rel=1e-3)


def test_gm_against_weak_inversion_at_tt(tables_folder):
    # Each output device carries tail / (2 split); in weak inversion its gm is I / (n kT/q) with
    # the slope factor n between 1.2 and 1.6
    data = designpoint.read()
    section = data["dc_servo"]
    design = _servo(data, section["split"])
    corner = spec.corner("tt")
    gm = design.gm(corner, 0.9)
    for kind in ("n", "p"):
        current = gm[f"tail_{kind}"] / (2 * section["split"])
        slope = current / (gm[f"gm_{kind}"] * THERMAL_VOLTAGE_27C)
        print(f"tt {kind}fet pair: {current * 1e12:.1f} pA a device, gm {gm[f'gm_{kind}'] * 1e9:.3f} nS, n = {slope:.3f}")
        assert 1.2 <= slope <= 1.6


def _servo(data, split):
    from achene_loop import chargepump, mismatch, tables
    corners = spec.corners()
    found = tables.load(corners)
    targets = spec.targets()
    pump = chargepump.size(targets["charge_pump"], corners, found, mismatch.Pelgrom(),
                           data["loop"]["icp_ua"] * 1e-6, data["i0_ua"] * 1e-6)
    trim = {"device": data["devices"]["MP"], "i0": data["i0_ua"] * 1e-6, "trim_units": data["trim"]["units"],
            "trim_vds": targets["dc_servo"]["trim_vds_v"]}
    return servo.Servo(targets["dc_servo"], found, pump, trim, data["loop"], split)


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_unity_gain_against_schematic_ac(tmp_path, corner_name):
    # The servo's schematic in ngspice, with its DC loop closed through a 1e12 H inductor from TRIM
    # to VMULT and VMULT grounded in AC by 1 F: the gain from VCTRL to TRIM, times the predicted
    # g_t R of the corner, crosses 1 at the servo loop's unity-gain frequency
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run 'make netlists' first")
    data = designpoint.read()
    predicted = data["dc_servo"]["prediction"][corner_name]
    corner = spec.corner(corner_name)
    nr = data["charge_pump"]["devices"]["NR"]
    deck = "\n".join([
        "* dc_servo gain from VCTRL to TRIM", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f".include {NETLIST}", f"vdd vdd 0 {corner.vdd}", "ibias vdd ibias 10u",
        # IBIAS into the charge pump's reference device, as in cp_filter
        f"xref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w={nr['w']} l={nr['l']} nf={nr['nf']} mult=1 m=1",
        "vctrl vctrl 0 dc 0.9 ac 1", "evm vm0 0 vol='0.9 - (v(trim) - 0.7)'", "lfb vm0 vmult 1e12", "cfb vmult 0 1",
        "xdut vdd 0 ibias vctrl vmult trim dc_servo",
        ".control", "op", "print v(trim) v(vmult)", "ac dec 20 0.1 10k", "let h = mag(v(trim))",
        "wrdata gain.txt h", ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "ac")
    rows = [line.split() for line in (tmp_path / "gain.txt").read_text().splitlines()]
    frequency, gain = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    target = 1 / (predicted["trim_gm_us"] * 1e-6 * predicted["r_kohm"] * 1e3)
    crossings = [k for k in range(len(gain) - 1) if gain[k] >= target > gain[k + 1]]
    assert crossings, "the gain never crosses 1 / (g_t R)"
    k = crossings[0]
    share = (math.log(gain[k]) - math.log(target)) / (math.log(gain[k]) - math.log(gain[k + 1]))
    simulated = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    print(f"{corner_name}: unity gain at 0.9 V predicted {predicted['unity_gain_0v9_hz']:.2f} Hz, "
          f"from the schematic's AC {simulated:.2f} Hz")
    assert simulated == pytest.approx(predicted["unity_gain_0v9_hz"], rel=0.25)


class Flat(servo.Servo):
    """A servo whose gm over VCTRL is given, for the choice of the largest."""

    def __init__(self, curve):
        self.t = {"vctrl_range": [0.4, 0.5], "vctrl_step": 0.05, "vctrl": 0.45, "comparator_tail_units": 1}
        self.curve = curve

    def gm(self, corner, vin, vdd=None, bias=None):
        return {"gm": self.curve[round(vin, 2)], "tail_n": 1e-9, "tail_p": 1e-9}

    def trim_gm(self, corner):
        return 1e-3, 1.0

    def c_int(self, corner, vsg):
        # With g_t R = 1 mS x 1 kOhm = 1, f = gm / (2 pi C) is gm in nS, in Hz
        return 1e-9 / (2 * math.pi)

    def r_factor(self, corner):
        return 1.0

    def bias(self, corner, vdd=None):
        return {"i1": 0, "i2": 0, "boost_down": 1e-9, "boost_up": 1e-9}

    loop = {"r_kohm": 1.0}


@pytest.mark.parametrize("curve, worst, at", [
    ({0.4: 1e-9, 0.45: 3e-9, 0.5: 2e-9}, 3.0, 0.45),
    ({0.4: 2e-9, 0.45: 1e-9, 0.5: 3e-9}, 3.0, 0.5),
    ({0.4: 3e-9, 0.45: 1e-9, 0.5: 2e-9}, 3.0, 0.4),
])
def test_largest_unity_gain_over_vctrl_in_any_order(curve, worst, at):
    figures = Flat(curve).figures(spec.corner("tt"))
    assert figures["unity_gain_max_hz"] == pytest.approx(worst)
    assert figures["unity_gain_at_v"] == at
    assert figures["unity_gain_min_hz"] == pytest.approx(1.0)


def test_size_takes_the_smallest_split_under_the_target(tables_folder):
    # Just above and just below the committed design's largest figure
    data = designpoint.read()
    section = data["dc_servo"]
    corners = spec.corners()
    design = _servo(data, section["split"])
    worst = max(design.figures(corner)["unity_gain_max_hz"] for corner in corners)
    targets = dict(design.t)
    chosen = servo.size(targets | {"unity_gain_target_hz": worst * 1.001}, corners, design.tables, design.pump,
                        design.capmult, design.loop)
    assert chosen.split == section["split"]
    splits = [split for split in targets["splits"] if split >= section["split"]]
    chosen = servo.size(targets | {"unity_gain_target_hz": worst * 0.999, "splits": splits}, corners, design.tables,
                        design.pump, design.capmult, design.loop)
    assert chosen.split > section["split"]


def test_no_split_meets_the_target_fails(tables_folder):
    data = designpoint.read()
    design = _servo(data, 1)
    with pytest.raises(DesignError, match="no split"):
        servo.size(design.t | {"unity_gain_target_hz": 0.01, "splits": [1, 2]}, spec.corners(), design.tables,
                   design.pump, design.capmult, design.loop)


def test_committed_prediction_meets_its_target():
    section = committed()
    for name, figures in section["prediction"].items():
        assert figures["unity_gain_max_hz"] <= section["unity_gain_target_hz"], name


def test_no_split_to_try_fails(tables_folder):
    data = designpoint.read()
    design = _servo(data, 1)
    with pytest.raises(DesignError, match="no split of the input devices"):
        servo.size(design.t | {"splits": []}, spec.corners(), design.tables, design.pump, design.capmult, design.loop)
