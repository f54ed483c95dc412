"""The DC servo's sizing against hand calculations and the schematic in ngspice."""

import math
import re

import pytest

from achene_loop import designpoint, mismatch, ngspice, servo, spec
from achene_loop.spec import DesignError
from conftest import ROOT

NETLIST = ROOT / "build/xschem/dc_servo.spice"
THERMAL_VOLTAGE_27C = 0.025852  # kT/q at 300.15 K
SIGNAL_PATH = ("MIN1", "MIN2", "MLP1", "MLP2", "MLP3", "MLP4", "MLN3", "MLN4",
               "MIP1", "MIP2", "MLN1", "MLN2", "MLN5", "MLN6", "MLP5", "MLP6")


def committed():
    return designpoint.read()["dc_servo"]


def _servo(data, split=None, width=None, targets=None):
    from achene_loop import chargepump, tables
    corners = spec.corners()
    found = tables.load(corners)
    every = spec.targets()
    pump = chargepump.size(every["charge_pump"], corners, found, mismatch.Pelgrom(),
                           data["loop"]["icp_ua"] * 1e-6, data["i0_ua"] * 1e-6)
    trim = {"device": data["devices"]["MP"], "i0": data["i0_ua"] * 1e-6, "trim_units": data["trim"]["units"],
            "trim_vds": every["dc_servo"]["trim_vds_v"]}
    section = data["dc_servo"]
    return servo.Servo(targets or every["dc_servo"], found, pump, trim, data["loop"],
                       split or section["split"], width or section["width_um"])


@pytest.fixture(scope="module")
def design(tables_folder):
    return _servo(designpoint.read())


def harness(corner, vdd, vctrl, dv=0.0, trim=None, gates=(), extra=()):
    """dc_servo's schematic with both inputs held and TRIM held at a voltage, as ngspice deck lines.

    IBIAS flows into the charge pump's reference device, as in cp_filter. gates names devices whose
    gate is moved off its net through a source of its own, v_NAME, so that a run can offset it.
    """
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run 'make netlists' first")
    text = NETLIST.read_text()
    sources = []
    for name in gates:
        found = re.search(rf"^X{name} (\S+) (\S+) ", text, re.M)
        assert found, f"X{name} is not in {NETLIST}"
        text = text.replace(found[0], f"X{name} {found[1]} g_{name} ", 1)
        text = text.replace(".ends", f"v_{name} g_{name} {found[2]} dc 0\n.ends", 1)
        sources.append(name)
    nr = designpoint.read()["charge_pump"]["devices"]["NR"]
    lines = ["* dc_servo held", *ngspice.model_lines(corner), f".temp {corner.temp:g}", text,
             f"vdd vdd 0 {vdd}", "ibias vdd ibias 10u",
             f"xref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w={nr['w']} l={nr['l']} nf={nr['nf']} mult=1 m=1",
             f"vctrl vctrl 0 {vctrl}", f"vmult vmult vctrl dc {dv}", f"vtrim trim 0 {trim}",
             "xdut vdd 0 ibias vctrl vmult trim dc_servo", *extra]
    return lines


def run(lines, folder, name="op"):
    return ngspice.run("\n".join(lines + [".end", ""]), folder, name)


def values(log, names):
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)$", log, re.M)
        assert match, f"ngspice printed no {name}"
        found[name] = float(match[1])
    return found


def test_unity_gain_formula_at_tt_by_hand():
    # f = gm_s g_t R / (2 pi C_int) from the figures that the tool records at tt
    tt = committed()["prediction"]["tt"]
    hand = tt["gm_s_max_ns"] * 1e-9 * tt["trim_gm_us"] * 1e-6 * tt["r_kohm"] * 1e3 / (2 * math.pi * tt["c_int_pf"] * 1e-12)
    print(f"tt: recorded {tt['unity_gain_max_hz']:.3f} Hz, by hand {hand:.3f} Hz")
    assert tt["unity_gain_max_hz"] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_gm_of_a_signal_part_against_an_operating_point(design, tmp_path, kind):
    # One signal part of each pair at tt with both inputs at 0.9 V: at the tool's VGS and source
    # voltage, ngspice gives gm/ID within 5 % and the current within 15 %; in weak inversion n is
    # about 1.1 to 1.6, lower under the body bias of the nfet pair's tail node
    corner = spec.corner("tt")
    pair = design.gm(corner, 0.9)["n" if kind == "nfet" else "p"]
    current = pair["tail"] / (2 * design.split)
    part = design.classes["IN" if kind == "nfet" else "IP"]
    sign = 1 if kind == "nfet" else -1
    source = pair["drop"] if kind == "nfet" else corner.vdd - pair["drop"]
    bulk = 0.0 if kind == "nfet" else corner.vdd
    deck = "\n".join([
        "* one signal part", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f"vs s 0 {source}", f"vg g 0 {source + sign * pair['vgs']}", f"vd d 0 {source + sign * 0.6}", f"vb b 0 {bulk}",
        f"x1 d g s b sky130_fd_pr__{kind}_01v8 w={part.w:g} l={part.l:g} nf=1 ad={part.w * 0.29:g} as={part.w * 0.29:g} "
        f"pd={2 * (part.w + 0.29):g} ps={2 * (part.w + 0.29):g} mult=1 m=1",
        ".control", "op", f"print @m.x1.msky130_fd_pr__{kind}_01v8[gm] @m.x1.msky130_fd_pr__{kind}_01v8[id]", ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "op")
    gm = abs(float(re.search(r"\[gm\] = (\S+)", log)[1]))
    drain = abs(float(re.search(r"\[id\] = (\S+)", log)[1]))
    slope = 1 / (pair["gm_id"] * THERMAL_VOLTAGE_27C)
    print(f"tt {kind} part: tool {current * 1e12:.1f} pA and gm/ID {pair['gm_id']:.2f} /V (n = {slope:.3f}); "
          f"operating point {drain * 1e12:.1f} pA and {gm / drain:.2f} /V")
    assert pair["gm_id"] == pytest.approx(gm / drain, rel=0.05)
    assert current == pytest.approx(drain, rel=0.15)
    assert 1.05 <= slope <= 1.6


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_unity_gain_against_schematic_ac(tmp_path, corner_name):
    # The servo's schematic with its DC loop closed through a 1e12 H inductor from TRIM to VMULT and
    # VMULT grounded in AC by 1 F: the gain from VCTRL to TRIM, times the predicted g_t R of the
    # corner, crosses 1 at the servo loop's unity-gain frequency
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run 'make netlists' first")
    data = designpoint.read()
    predicted = data["dc_servo"]["prediction"][corner_name]
    corner = spec.corner(corner_name)
    nr = data["charge_pump"]["devices"]["NR"]
    balance = corner.vdd - predicted["trim_vsg"]
    deck = "\n".join([
        "* dc_servo gain from VCTRL to TRIM", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f".include {NETLIST}", f"vdd vdd 0 {corner.vdd}", "ibias vdd ibias 10u",
        f"xref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w={nr['w']} l={nr['l']} nf={nr['nf']} mult=1 m=1",
        "vctrl vctrl 0 dc 0.9 ac 1", f"evm vm0 0 vol='0.9 - (v(trim) - {balance:.4f})'", "lfb vm0 vmult 1e12",
        "cfb vmult 0 1", "xdut vdd 0 ibias vctrl vmult trim dc_servo",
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


def test_headroom_against_an_operating_point_at_the_low_supply(design, tmp_path):
    # ff_cold, VDD = 1.62 V, both inputs at 1.4 V, TRIM held at its balance: the nfet tail, the nfet
    # pair's drop and the level-shifted pfet diodes' drop, each within 40 mV of the prediction
    corner = spec.corner("ff_cold")
    state = design.balance(corner, 1.4, bias=design.bias(corner, 1.62))
    nodes = state["nodes"]
    lines = harness(corner, 1.62, 1.4, trim=nodes["TRIM"]) + [
        ".control", "op", "print v(xdut.tn) v(xdut.lp1) v(xdut.lp2) v(xdut.gp1)", ".endc"]
    log = run(lines, tmp_path)
    found = values(log, ["v(xdut.tn)", "v(xdut.lp1)", "v(xdut.lp2)", "v(xdut.gp1)"])
    simulated = {"nfet tail MTN": found["v(xdut.tn)"], "nfet pair MIN1, MIN2": found["v(xdut.lp1)"] - found["v(xdut.tn)"],
                 "pfet diodes MLP1, MLP3": 1.62 - found["v(xdut.lp1)"]}
    for name, value in simulated.items():
        print(f"ff_cold 1.62 V, 1.4 V: {name} predicted {state['drops'][name] * 1e3:.0f} mV, "
              f"operating point {value * 1e3:.0f} mV")
        assert state["drops"][name] == pytest.approx(value, abs=0.04), name
    # The pfet pair is off there, so the prediction has no drop for it
    assert "pfet tail MTP" not in state["drops"]


def _held_offset(corner, vdd, vctrl, trim, folder, gates=()):
    """VMULT - VCTRL that cancels the current into TRIM, from two operating points 1 mV apart."""
    lines = harness(corner, vdd, vctrl, trim=trim, gates=gates)
    lines += [".control", "op", "let i0 = i(vtrim)", "alter vmult dc = 1m", "op", "let gm = (i(vtrim) - op1.i0) / 1m",
              "let offset = -op1.i0 / gm", "echo offset = $&offset", "echo gm = $&gm", "alter vmult dc = 0"]
    # A source inside the cell takes the flattened name v.xdut.NAME
    for name in gates:
        lines += [f"alter v.xdut.v_{name.lower()} dc = 1m", "op", "let shift = -(i(vtrim) - op1.i0) / op2.gm",
                  f"echo shift_{name} = $&shift", f"alter v.xdut.v_{name.lower()} dc = 0"]
    lines += [".endc"]
    log = run(lines, folder)
    return values(log, ["offset", "gm"] + [f"shift_{name}" for name in gates])


def test_offset_sigma_against_a_hand_sum_of_sensitivities_at_tt(design, tmp_path):
    # Each signal-path device's gate moved by 1 mV in turn gives its input-referred shift; weighted
    # by the device's Vth sigma from the measured coefficients and summed in squares, the sigma
    # lies within 20 % of the tool's prediction at VCTRL = 0.9 V
    corner = spec.corner("tt")
    pelgrom = mismatch.Pelgrom()
    trim = corner.vdd - design.trim_gm(corner)[1]
    found = _held_offset(corner, corner.vdd, 0.9, trim, tmp_path, SIGNAL_PATH)
    classes = {row[0]: row[1] for row in design.instances()}
    variance = 0.0
    for name in SIGNAL_PATH:
        part = design.classes[classes[name]]
        sigma_vth = pelgrom.sigma_vth(part.kind, part.w, part.l)
        share = (found[f"shift_{name}"] / 1e-3 * sigma_vth) ** 2
        print(f"tt {name}: {found[f'shift_{name}'] * 1e3:+.3f} mV per mV, Vth sigma {sigma_vth * 1e3:.2f} mV")
        variance += share
    predicted = design.offset_sigma(corner, 0.9, pelgrom)["sigma"]
    print(f"tt 0.9 V: offset sigma by the sensitivities {math.sqrt(variance) * 1e3:.3f} mV, predicted {predicted * 1e3:.3f} mV")
    assert predicted == pytest.approx(math.sqrt(variance), rel=0.2)


@pytest.mark.parametrize("corner_name, vctrl", [("tt", 0.9), ("ss_cold", 1.4)])
def test_systematic_offset_against_an_operating_point(design, tmp_path, corner_name, vctrl):
    # With TRIM held at its balance, the offset that cancels the current into TRIM, at VDD = 1.62 V:
    # the same sign as the prediction and within a factor of 1.5
    corner = spec.corner(corner_name)
    state = design.balance(corner, vctrl, bias=design.bias(corner, 1.62))
    found = _held_offset(corner, 1.62, vctrl, state["nodes"]["TRIM"], tmp_path)
    print(f"{corner_name} 1.62 V, {vctrl} V: systematic offset predicted {state['offset'] * 1e3:+.3f} mV, "
          f"operating point {found['offset'] * 1e3:+.3f} mV")
    ratio = state["offset"] / found["offset"]
    assert 1 / 1.5 <= ratio <= 1.5


@pytest.mark.xfail(reason="known miss: at 125 C the prediction follows each diode's junction but not every one that "
                          "ngspice sees, and reads +1.81 mV against +0.29 mV at ff_hot, 1.62 V, 0.9 V",
                   strict=False)
def test_systematic_offset_against_an_operating_point_hot(design, tmp_path):
    corner = spec.corner("ff_hot")
    state = design.balance(corner, 0.9, bias=design.bias(corner, 1.62))
    found = _held_offset(corner, 1.62, 0.9, state["nodes"]["TRIM"], tmp_path)
    print(f"ff_hot 1.62 V, 0.9 V: systematic offset predicted {state['offset'] * 1e3:+.3f} mV, "
          f"operating point {found['offset'] * 1e3:+.3f} mV")
    assert 1 / 1.5 <= state["offset"] / found["offset"] <= 1.5


@pytest.mark.parametrize("direction", ["up", "down"])
def test_trip_point_against_a_sweep_at_the_low_supply(design, tmp_path, direction):
    # tt, VDD = 1.62 V, VCTRL = 0.9 V, TRIM held: the offset where the decision node crosses mid-supply
    corner = spec.corner("tt")
    bias = design.bias(corner, 1.62)
    predicted = design.trip(corner, 0.9, direction, bias)
    node = "xu" if direction == "up" else "xd"
    trim = design.balance(corner, 0.9, bias=bias)["nodes"]["TRIM"]
    lines = harness(corner, 1.62, 0.9, trim=trim) + [
        ".control", "dc vmult -0.1 0.1 0.5m", f"let x = v(xdut.{node})", "wrdata trip.txt x", ".endc"]
    run(lines, tmp_path)
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "trip.txt").read_text().splitlines()]
    middle = 0.81
    crossings = [rows[k][0] for k in range(len(rows) - 1) if (rows[k][1] - middle) * (rows[k + 1][1] - middle) <= 0]
    assert len(crossings) == 1, f"{node} crosses mid-supply at {crossings}"
    print(f"tt 1.62 V, 0.9 V: boost {direction} trips at {crossings[0] * 1e3:+.1f} mV, predicted {predicted * 1e3:+.1f} mV")
    assert predicted == pytest.approx(crossings[0], rel=0.3)


class Flat(servo.Servo):
    """A servo whose gm over VCTRL is given, for the choice of the largest."""

    def __init__(self, curve):
        self.t = {"vctrl_range": [0.4, 0.5], "vctrl_step": 0.05, "vctrl": 0.45, "vdd_range": [1.8]}
        self.curve = curve

    def gm(self, corner, vin, vdd=None, bias=None):
        off = {"tail": 0.0, "gm": 0.0, "gm_id": 0.0}
        return {"gm": self.curve[round(vin, 2)], "tail_n": 1e-9, "tail_p": 1e-9, "n": off, "p": off}

    def trim_gm(self, corner):
        return 1e-3, 1.0

    def c_int(self, corner, vsg):
        # With g_t R = 1 mS x 1 kOhm = 1, f = gm / (2 pi C) is gm in nS, in Hz
        return 1e-9 / (2 * math.pi)

    def r_factor(self, corner):
        return 1.0

    def bias(self, corner, vdd=None):
        return {"i1": 0, "i2": 0, "boost_down": 1e-9, "boost_up": 1e-9, "vdd": 1.8}

    def trip(self, corner, vin, direction, bias=None):
        return None

    def decision(self, corner, vin, vdd=None, bias=None):
        return {"n": {"tail": 0.0}, "p": {"tail": 0.0}}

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


@pytest.mark.parametrize("margin, met", [(1.001, True), (0.999, False)])
def test_offset_budget_just_either_side_of_its_limit(design, margin, met):
    # The limit share that puts the allowed sigma just above and just below the predicted one
    pelgrom = mismatch.Pelgrom()
    budget = design.offset_budget(spec.corners(), pelgrom)
    sigma, systematic = budget["sigma_mv"] * 1e-3, budget["systematic_mv"] * 1e-3
    icp_r = budget["limit_mv"] * 1e-3 / design.t["leak_limit_share"]
    share = (design.t["offset_sigmas"] * sigma * margin + systematic) / icp_r
    tuned = _servo(designpoint.read(), targets=design.t | {"leak_limit_share": share})
    found = tuned.offset_budget(spec.corners(), pelgrom)
    print(f"share {share:.5f}: sigma {found['sigma_mv']:.4f} mV against {found['allowed_sigma_mv']:.4f} mV allowed")
    assert found["met"] is met
    tuned.budget, tuned.pelgrom = found, pelgrom
    offset_misses = [miss for miss in servo.offset_misses(tuned) if "offset sigma" in miss]
    assert bool(offset_misses) is not met


def test_offset_budget_by_hand(design):
    # (0.1 Icp R_min - largest systematic offset) / 4, with R_min the least R of the corners from the card
    budget = committed()["offset_budget"]
    loop = designpoint.read()["loop"]
    r_min = loop["r_kohm"] * 1e3 * min(loop["ranges"]["r_factor_by_corner"].values())
    hand = (0.1 * loop["icp_ua"] * 1e-6 * r_min * 1e3 - budget["systematic_mv"]) / 4
    print(f"R_min {r_min / 1e3:.3f} kOhm: allowed sigma {budget['allowed_sigma_mv']:.4f} mV, by hand {hand:.4f} mV")
    assert budget["allowed_sigma_mv"] == pytest.approx(hand, rel=1e-3)


def test_committed_prediction_meets_its_unity_gain_target():
    section = committed()
    for name, figures in section["prediction"].items():
        for key in ("unity_gain_max_hz", "unity_gain_low_vdd_hz", "unity_gain_high_vdd_hz"):
            assert figures[key] <= section["unity_gain_target_hz"], (name, key)


def test_committed_design_prints_its_offset_miss():
    # The offset budget is not met by any width tried; the design point says so rather than hide it
    section = committed()
    assert not section["offset_budget"]["met"]
    assert any("offset sigma" in miss for miss in section["misses"])


def test_no_split_to_try_fails(design):
    with pytest.raises(DesignError, match="no split of the input devices"):
        servo.size(design.t | {"splits": []}, spec.corners(), design.tables, design.pump, design.capmult, design.loop,
                   mismatch.Pelgrom())


def test_no_width_to_try_fails(design):
    with pytest.raises(DesignError, match="no signal-path width"):
        servo.size(design.t | {"offset_widths_um": []}, spec.corners(), design.tables, design.pump, design.capmult,
                   design.loop, mismatch.Pelgrom())


def test_no_split_meets_the_unity_gain_target_fails(design):
    with pytest.raises(DesignError, match="no split"):
        servo.size(design.t | {"unity_gain_target_hz": 0.01, "splits": [1, 2], "offset_widths_um": [design.width]},
                   spec.corners(), design.tables, design.pump, design.capmult, design.loop, mismatch.Pelgrom())
