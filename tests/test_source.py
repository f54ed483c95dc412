"""The multiplier's uncascoded pfet source: its lag at the supply crossing, its trim range and its misses."""

import re

import numpy as np
import pytest

from achene_loop import capmult, designpoint, ngspice, spec, tables
from achene_loop.spec import DesignError
from conftest import ROOT

NETLISTS = [ROOT / "build/xschem/cap_multiplier.spice", ROOT / "build/xschem/charge_pump.spice"]
CROSSING = ("ff_hot", 1.62, 1.4)


@pytest.fixture(scope="module")
def found(tables_folder):
    corners = spec.corners()
    return corners, tables.load(corners, tables_folder)


def committed_design(corners, tables_found, targets=None):
    """The committed design point's multiplier, rebuilt by the tool from its unit sizes and I0."""
    data = designpoint.read()
    targets = (targets or spec.targets()["cap_multiplier"]) | {"capacitance_pf": data["capacitance_pf"]}
    part = data["devices"]["MP"]
    punit = capmult.Device("pfet", part["w"], part["l"], part["nf"])
    design = capmult.candidate(targets, corners, tables_found, data["devices"]["MN"]["w"], data["i0_ua"] * 1e-6, punit)
    design.trim = {"units": data["trim"]["units"]}
    return design, data


def supply_rows(data):
    section = data["supply"]
    return {"limit": section["limit_deg"], "vdd": section["vdd"], "vmult": section["vmult"]}


def crossing_run(folder, corner, vdd, vmult, unit):
    """capmult_ac's circuit on the schematics, with one loose pfet unit beside it on the IREF gate."""
    data = designpoint.read()
    params = ROOT / "design/cp_filter.params.spice"
    deck = "\n".join([
        "* multiplier at the supply crossing", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f".include {params}", *(f".include {path}" for path in NETLISTS),
        f"vdd vdd 0 {vdd}", "ibias vdd ibias 10u", "vcpctrl cpctrl 0 0.9",
        "xcp vdd 0 ibias 0 0 cpctrl iref charge_pump",
        f"vmult vmult 0 dc {vmult} ac 1", "xdut vdd 0 iref iref vmult cap_multiplier",
        # The loose unit: gate on IREF, drain held at VMULT, its own source at VDD
        f"vsu su 0 {vdd}", f"vdu du 0 {vmult}",
        f"xu du iref su su sky130_fd_pr__pfet_01v8 w={unit['w']} l={unit['l']} nf={unit['nf']} mult=1 m=1",
        ".control", "op", "print v(iref) i(vdu)",
        f"alter vdu dc = {vmult + 1e-3}", "op", "print i(vdu)",
        "ac lin 1 20e3 20e3", "print real(-i(vmult)) imag(-i(vmult))",
        "ac lin 25 20e3 500e3", "let lag = 180/pi*ph(-i(vmult))", "let lag_min = vecmin(lag)", "print lag_min",
        ".endc", ".end", ""])
    log = ngspice.run(deck, folder, "crossing")
    drains = [float(value) for value in re.findall(r"^i\(vdu\) = (\S+)", log, re.M)]
    return {"v_iref": float(re.search(r"^v\(iref\) = (\S+)", log, re.M)[1]),
            "gds": abs(drains[1] - drains[0]) / 1e-3,
            "re_y": float(re.search(r"^real\(-i\(vmult\)\) = (\S+)", log, re.M)[1]),
            "im_y": float(re.search(r"^imag\(-i\(vmult\)\) = (\S+)", log, re.M)[1]),
            "lag_min": float(re.search(r"^lag_min = (\S+)", log, re.M)[1]), "ratio": data["ratio"]}


def test_lag_at_the_crossing_against_ngspice_and_a_hand_calculation(found, tmp_path):
    corners, tables_found = found
    design, data = committed_design(corners, tables_found)
    name, vdd, vmult = CROSSING
    corner = spec.corner(name)
    simulated = crossing_run(tmp_path, corner, vdd, vmult, data["devices"]["MP"])
    figures = design.figures(corner, vdd, vmult)
    # The tool's admittance at 20 kHz, with C as the prediction takes it
    c = figures["c_mim_pf"] * 1e-12 * (1 + design.t["plate_parasitic_percent"] / 100)
    y = capmult.admittance(20e3, c, figures["ca_pf"] * 1e-12, figures["gm0_us"] * 1e-6, figures["gout_ns"] * 1e-9,
                           design.ratio)
    # By hand: the conductance at VMULT is the 19 source units' gds, measured on one unit at the bench's
    # own IREF, with the nfet side's and the pole's small parts left out (about 3 % each here)
    hand = simulated["ratio"] * simulated["gds"]
    print(f"{name} at VDD {vdd} V, VMULT {vmult} V: Re(Y) at 20 kHz ngspice {simulated['re_y'] * 1e6:.2f} uS, "
          f"tool {np.real(y) * 1e6:.2f} uS (source part {figures['gout_pfet_ns'] / 1e3:.2f} uS), hand 19 gds "
          f"{hand * 1e6:.2f} uS; least lag ngspice {simulated['lag_min']:.2f} deg, tool {figures['lag_min_deg']:.2f} deg; "
          f"IREF ngspice {simulated['v_iref']:.3f} V, tool {figures['v_iref']:.3f} V")
    # 20 % catches a factor of 2 in the conductance at VMULT
    assert np.real(y) == pytest.approx(simulated["re_y"], rel=0.2)
    assert hand == pytest.approx(simulated["re_y"], rel=0.2)
    assert figures["lag_min_deg"] == pytest.approx(simulated["lag_min"], abs=3.0)
    # The design point holds the same figure as the tool gives here
    stored = data["supply"]["grid"][name][f"{vdd:g} V, {vmult:g} V"]["lag_min_deg"]
    assert stored == pytest.approx(figures["lag_min_deg"], abs=1e-4)


def test_a_source_just_short_of_the_row_is_a_miss(found):
    corners, tables_found = found
    design, data = committed_design(corners, tables_found)
    rows = supply_rows(data)
    lag, where = capmult.worst_supply_lag(design, rows)
    margin = design.t["supply_lag_margin_deg"]
    print(f"least lag {lag:.3f} deg at {where}, kept margin {margin} deg")
    assert capmult.holds_supply(design, rows | {"limit": lag - margin - 0.01})
    assert not capmult.holds_supply(design, rows | {"limit": lag - margin + 0.01})


def test_a_smaller_source_is_printed_as_a_miss(found):
    # Units of W/L = 20 at L = 2 um leave too much conductance at 0.22 V: the tool keeps them, since
    # they are all it may try, and the design point lists the row's miss
    corners, tables_found = found
    data = designpoint.read()
    targets = spec.targets()["cap_multiplier"] | {"capacitance_pf": data["capacitance_pf"], "pfet_unit_lengths_um": [2.0],
                                                  "pfet_unit_aspects": [20]}
    sizing = spec.sizing_corners(corners)

    class Pelgrom:
        def vth(self, kind, length):
            return {"nfet": 3.773e-3, "pfet": 5.96e-3}[kind]

    design = capmult.size(targets, corners, sizing, tables_found, Pelgrom(), supply_rows(data))
    design.regulated = {}
    section = designpoint.supply_section(design)
    misses = designpoint.supply_misses(section)
    print(f"40/2 units: least lag {section['least_lag_deg']:.2f} deg at {section['least_at']}; {len(misses)} misses")
    assert section["least_lag_deg"] < section["limit_deg"]
    assert any(miss.startswith(f"impedance_phase_supply at {section['least_at'][0]}, ") for miss in misses)


@pytest.mark.parametrize("cases, expected", [
    ([(61.0, "a"), (60.0, "b")], (60.0, "b")), ([(60.0, "b"), (61.0, "a")], (60.0, "b")),
    ([(60.0, "a"), (60.0, "b")], (60.0, "a"))])
def test_least_in_both_orders(cases, expected):
    assert capmult.least(cases) == expected


def test_least_of_nothing_fails():
    with pytest.raises(DesignError):
        capmult.least([])


class Grid:
    """A stand-in design whose errors over the supply grid are given."""

    def __init__(self, errors):
        self.errors = errors
        self.t = {"trim_sigmas": 4}

    def supply_grid(self, supply):
        return {where: {"error_ua": error} for where, error in self.errors.items()}


@pytest.mark.parametrize("errors", [
    {("a", 1.62, 0.4): 1.5, ("a", 1.62, 1.4): -2.5}, {("a", 1.62, 1.4): -2.5, ("a", 1.62, 0.4): 1.5}])
def test_trim_need_in_both_directions(errors):
    need = capmult.trim_need(Grid(errors), {}, 1e-6)
    print(need)
    assert need["shed"] == pytest.approx(1.5e-6 + 4e-6) and need["add"] == pytest.approx(2.5e-6 + 4e-6)
    assert need["surplus_at"] == ("a", 1.62, 0.4) and need["deficit_at"] == ("a", 1.62, 1.4)


def test_trim_need_of_a_one_sided_error():
    need = capmult.trim_need(Grid({("a", 1.62, 0.4): -1.0, ("a", 1.62, 1.4): -3.0}), {}, 1e-6)
    assert need["shed"] == pytest.approx(4e-6) and need["add"] == pytest.approx(3e-6 + 4e-6)


def test_trim_range_just_past_its_limit_is_refused(found):
    corners, tables_found = found
    design, data = committed_design(corners, tables_found)
    rows = supply_rows(data)

    def top(corner, vdd):
        return vdd - 0.6

    design.trim["need"] = {"shed": 0.0, "add": 0.0}
    capacity = capmult.trim_range(design, rows, top, 0.3)
    shed = min(row["shed_ua"] for row in capacity) * 1e-6
    add = min(row["add_ua"] for row in capacity) * 1e-6
    print(f"{design.trim['units']} trim units: shed at least {shed * 1e6:.3f} uA, add at least {add * 1e6:.3f} uA")
    design.trim["need"] = {"shed": shed * (1 - 1e-6), "add": add * (1 - 1e-6)}
    capmult.trim_range(design, rows, top, 0.3)
    for direction in ("shed", "add"):
        design.trim["need"] = {"shed": shed * (1 - 1e-6), "add": add * (1 - 1e-6)} | {direction: {"shed": shed, "add": add}[direction] * (1 + 1e-6)}
        with pytest.raises(DesignError, match=f"can {direction} "):
            capmult.trim_range(design, rows, top, 0.3)


def test_trim_units_refused_past_the_source(found):
    corners, tables_found = found
    design, data = committed_design(corners, tables_found)
    rows = supply_rows(data)
    # 19 units' worth of shed needs every unit of the source, which leaves none for MP1
    with pytest.raises(DesignError, match="cannot hold"):
        capmult.trim_units(design, {"shed": design.ratio * design.current}, rows)
    assert capmult.trim_units(design, {"shed": 0.5 * design.current}, rows) == 1


def test_regulated_cascode_check(found):
    corners, tables_found = found
    design, data = committed_design(corners, tables_found)
    amplifier = design.t["regulated_cascode_amplifier"] | {"current": 1e-6}
    tight = capmult.regulated_cascode(tables_found, corners, design.punit, design.current, 0.1, amplifier)
    loose = capmult.regulated_cascode(tables_found, corners, design.punit, design.current, 1.0, amplifier)
    print(tight["tt"], loose.get("tt"))
    assert all(any("the stack needs" in reason for reason in reasons) for reasons in tight.values())
    assert not any("the stack needs" in reason for reasons in loose.values() for reason in reasons)
    # The amplifier's reach does not depend on the headroom: the cascode's VSG is near 1 V
    assert all(any("single-stage" in reason for reason in reasons) for reasons in loose.values())
