"""Sizing of the capacitance multiplier against ngspice and hand calculations."""

import math
import re

import numpy as np
import pytest

from achene_loop import capmult, designpoint, mismatch, ngspice, spec, tables

UNIT_WIDTH, UNIT_LENGTH, FINGERS = 10.0, 0.5, 2
# A pfet source unit for the candidates below: the tool's own choice at the committed point
PUNIT = capmult.Device("pfet", 100.0, 4.0, 20)


@pytest.fixture(scope="module")
def every(tables_folder):
    corners = spec.corners()
    return corners, tables.load(corners, tables_folder)


def targets_at_default_c():
    found = spec.targets()["cap_multiplier"]
    return found | {"capacitance_pf": 12.2}


def unit_mirror_lag(tmp_path, corner, current, frequency=500e3, capacitance=12.2e-12):
    """Lag of a plain diode mirror with ideal bias and an ideal C, simulated directly."""
    deck = "\n".join([
        "* unit mirror", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        "vdd vdd 0 1.8", f"i0 vdd a {current}", f"i1 vdd vm {19 * current}",
        f"x0 a a 0 0 sky130_fd_pr__nfet_01v8 w={UNIT_WIDTH:g} l={UNIT_LENGTH:g} nf={FINGERS} mult=1 m=1",
        f"x1 vm a 0 0 sky130_fd_pr__nfet_01v8 w={UNIT_WIDTH:g} l={UNIT_LENGTH:g} nf={FINGERS} mult=19 m=19",
        f"c1 vm a {capacitance}", "vm vm 0 dc 0.9 ac 1",
        ".control", f"ac lin 1 {frequency} {frequency}", "let lagdeg = 180/pi*ph(-i(vm))", "print lagdeg",
        ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "mirror")
    return float(re.search(r"lagdeg = (\S+)", log)[1])


def unit_mirror_model(table, current, frequency=500e3, capacitance=12.2e-12):
    """The same mirror from the tables and the tool's admittance."""
    vgs = table.diode_vgs("nfet", UNIT_LENGTH, UNIT_WIDTH, current)
    sense = table.at("nfet", UNIT_LENGTH, UNIT_WIDTH, vgs, vgs)
    mirror = table.at("nfet", UNIT_LENGTH, UNIT_WIDTH, vgs, 0.9)
    y = capmult.admittance(frequency, capacitance, 20 * sense.cgg, sense.gm, 19 * mirror.gds, 19)
    return float(capmult.lag_deg(y))


@pytest.mark.parametrize("frequency, low, high", [(500e3, 50, 60), (20e3, 70, 89)])
def test_unit_mirror_model_matches_ngspice(every, tmp_path, frequency, low, high):
    # At 500 kHz the pole sets the lag, at 20 kHz the output conductance of MN1
    corners, found = every
    corner = spec.corner("ss_hot")
    simulated = unit_mirror_lag(tmp_path, corner, 3.5e-6, frequency)
    modelled = unit_mirror_model(found["ss_hot"], 3.5e-6, frequency)
    print(f"unit mirror at ss_hot, I0 = 3.5 uA, {frequency / 1e3:g} kHz: ngspice {simulated:.2f} deg, model {modelled:.2f} deg")
    assert low < simulated < high
    assert modelled == pytest.approx(simulated, abs=1.5)


def test_sizing_rejects_3u5_and_accepts_about_5u(every):
    corners, found = every
    targets = targets_at_default_c()
    hot = [spec.corner("ss_hot")]
    low = capmult.candidate(targets, corners, found, UNIT_WIDTH, 3.5e-6, PUNIT)
    print(f"I0 = 3.5 uA at ss_hot: {low.figures(hot[0])['lag_high_deg']:.2f} deg at 500 kHz, "
          f"budget used {low.figures(hot[0])['budget_used_deg']:.2f} deg")
    assert not capmult.meets_budget(low, hot)

    # Least passing I0 on the tool's grid, at this unit size and corner
    passing = None
    for step in range(0, 25):
        current = (3.5 + 0.25 * step) * 1e-6
        if capmult.meets_budget(capmult.candidate(targets, corners, found, UNIT_WIDTH, current, PUNIT), hot):
            passing = current
            break
    print(f"least passing I0 at ss_hot with W = 10 um: {passing}")
    assert passing is not None and 4.5e-6 <= passing <= 6.0e-6


def test_admittance_against_hand_calculation():
    # Far below the pole, Ceff is C (M + 1); at the pole the lag loses about 45 deg
    c, ca, gm0, ratio = 12e-12, 0.5e-12, 80e-6, 19
    low = capmult.admittance(1e3, c, ca, gm0, 0.0, ratio)
    print(f"Ceff at 1 kHz: {np.imag(low) / (2 * math.pi * 1e3):.4g} F")
    assert np.imag(low) / (2 * math.pi * 1e3) == pytest.approx(c * (ratio + 1), rel=1e-3)
    pole = gm0 / (2 * math.pi * (c + ca))
    lag = float(capmult.lag_deg(capmult.admittance(pole, c, ca, gm0, 0.0, ratio)))
    hand = 90 - 45 + math.degrees(math.atan(2 * math.pi * pole * ca / (gm0 * (ratio + 1))))
    print(f"lag at the pole {pole:.4g} Hz: {lag:.3f} deg, by hand {hand:.3f} deg")
    assert lag == pytest.approx(hand, abs=0.01)
    # An output conductance equal to the capacitive part takes 45 deg at low frequency
    omega = 2 * math.pi * 1e3
    lossy = capmult.admittance(1e3, c, ca, gm0, omega * c * (ratio + 1), ratio)
    assert float(capmult.lag_deg(lossy)) == pytest.approx(45, abs=0.1)


def test_error_sigma_against_hand_calculation(every):
    corners, found = every
    design = capmult.candidate(targets_at_default_c(), corners, found, UNIT_WIDTH, 5e-6, PUNIT)
    corner = spec.corner("tt")
    figures = design.figures(corner)
    pelgrom = {"nfet": 3.356e-3, "pfet": 5.856e-3}
    unit, punit = design.unit, design.punit
    sense = 3.356e-3 / math.sqrt(unit.w * unit.l) * figures["unit_gm_id"]
    source = 5.856e-3 / math.sqrt(punit.w * punit.l) * figures["punit_gm_id"]
    hand = 19 * 5e-6 * math.hypot(sense, source) * math.sqrt(20 / 19)
    print(f"error sigma at tt: tool {design.error_sigma(corner, pelgrom) * 1e6:.3f} uA, hand {hand * 1e6:.3f} uA")
    assert design.error_sigma(corner, pelgrom) == pytest.approx(hand, rel=1e-6)
    assert mismatch.kit_vth() == pytest.approx(pelgrom)

    # Error at the nominal TRIM: the source units' current less MN1's, from the tables at one point
    table = found["tt"]
    op = design.operating_point(corner, 1.8, 1.4)
    source = table.current("pfet", punit.l, punit.w, op["vsg_ref"], 1.8 - 1.4, 0.0, punit.nf)
    sink = table.current("nfet", unit.l, unit.w, op["v_a"], op["d1"], 0.0, unit.nf)
    print(f"error at tt, VMULT 1.4 V: tool {design.figures(corner, 1.8, 1.4)['error_ua']:.3f} uA, "
          f"hand {19 * (source - sink) * 1e6:.3f} uA")
    assert design.figures(corner, 1.8, 1.4)["error_ua"] == pytest.approx(19 * (source - sink) * 1e6, rel=1e-6)


def test_design_point_is_consistent():
    data = designpoint.read()
    print(f"design point: I0 {data['i0_ua']} uA, trim {data['trim']['units']} units, MiM {data['mim']}")
    for name, figures in data["prediction"].items():
        assert figures["lag_min_deg"] >= 60, name
        assert figures["budget_used_deg"] <= data["lag_budget_deg"], name
    assert data["mim"]["w"] <= 30 and data["mim"]["l"] <= 30


@pytest.mark.parametrize("first, second, expected", [
    ((10, 5.5e-6), (20, 5.25e-6), False), ((20, 5.25e-6), (10, 5.5e-6), True),
    ((10, 5.5e-6), (20, 5.5e-6), False), ((20, 5.5e-6), (10, 5.5e-6), True),
    ((20, 5.75e-6), (8, 5.5e-6), False), ((8, 5.5e-6), (20, 5.75e-6), True)])
def test_preferred_design_in_both_orders(first, second, expected):
    print(f"{first} against {second}: {'first' if expected else 'second'} wins")
    assert capmult.preferred(first, second) is expected


def test_budget_just_past_its_limit(every):
    corners, found = every
    hot = [spec.corner("ss_hot")]
    used = capmult.candidate(targets_at_default_c(), corners, found, UNIT_WIDTH, 5.75e-6, PUNIT).figures(hot[0])["budget_used_deg"]
    for budget, expected in ((used - 0.01, False), (used + 0.01, True)):
        design = capmult.candidate(targets_at_default_c() | {"lag_budget_deg": budget}, corners, found, UNIT_WIDTH, 5.75e-6, PUNIT)
        print(f"budget {budget:.3f} deg against {used:.3f} deg used: {'meets' if expected else 'misses'}")
        assert capmult.meets_budget(design, hot) is expected


@pytest.mark.parametrize("side, units", [(29.99, 4), (30.01, 6)])
def test_mim_units_just_past_the_largest_side(every, side, units):
    # Four units of this side at the typical corner; past 30 um the array needs more units
    corners, found = every
    table = found["tt"]
    capacitance = table.mim_capacitance(side, side, 4)
    array = capmult.mim_array({"capacitance_pf": capacitance * 1e12, "mim_unit_max_um": 30}, table)
    print(f"{capacitance * 1e12:.4f} pF: {array}")
    assert array["units"] == units and array["w"] <= 30


def test_committed_ceff_prediction_against_hand_calculation():
    # Hand: far below the mirror's pole Ceff = C (M + 1), with C the MiM plus its plates' 5 % coupling
    data = designpoint.read()
    for corner in ("tt", "ss_hot"):
        figures = data["prediction"][corner]
        hand = figures["c_mim_pf"] * 1.05 * (data["ratio"] + 1)
        print(f"{corner}: predicted Ceff {figures['ceff_pf']:.2f} pF, hand {hand:.2f} pF")
        assert figures["ceff_pf"] == pytest.approx(hand, rel=0.002)
