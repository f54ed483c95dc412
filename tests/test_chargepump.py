"""Charge pump sizing: Pelgrom coefficients, Icp and mismatch predictions, and the source search."""

import json
import math

import pytest

from achene_loop import chargepump, designpoint, mismatch, spec, tables
from achene_loop.spec import DesignError
from conftest import ROOT, TABLES


@pytest.fixture(scope="module")
def every(tables_folder):
    corners = spec.corners()
    return corners, tables.load(corners, tables_folder), mismatch.Pelgrom(tables_folder)


def pump_targets():
    return spec.targets()["charge_pump"]


def test_pelgrom_coefficients_against_the_kit(tables_folder):
    # The kit's cards give 3.356 and 5.856 mV um for Vth, times geometry factors near 1 at L = 4 um
    # and W = 20 um: (0.008 8/4 + 0.992)(0.035 7/20 + 0.965)(0.001 56/80 + 0.999) = 0.9848 for the
    # nfet and (0.023 8/4 + 0.977)(0.028 7/20 + 0.972)(0.0005 56/80 + 0.9995) = 1.0042 for the pfet.
    # Each figure is the spread of 400 draws, about 3.5 % of sampling error.
    found = mismatch.Pelgrom(tables_folder)
    kit = mismatch.kit_vth()
    assert kit == pytest.approx({"nfet": 3.356e-3, "pfet": 5.856e-3})
    for device, kit, factor in (("nfet", kit["nfet"] * 1e3, 0.9848), ("pfet", kit["pfet"] * 1e3, 1.0042)):
        value = found.vth(device, 4.0) * 1e3
        print(f"{device} at L = 4 um: measured {value:.3f} mV um, kit {kit} x {factor} = {kit * factor:.3f} mV um")
        assert value == pytest.approx(kit * factor, rel=0.1)


def test_pelgrom_interpolation_and_range(tables_folder):
    found = mismatch.Pelgrom(tables_folder)
    low, high = found.vth("nfet", 4.0), found.vth("nfet", 8.0)
    middle = found.vth("nfet", 1 / ((1 / 4 + 1 / 8) / 2))
    print(f"nfet: {low * 1e3:.3f} at 4 um, {high * 1e3:.3f} at 8 um, {middle * 1e3:.3f} half way in 1/L")
    assert middle == pytest.approx((low + high) / 2, rel=1e-9)
    with pytest.raises(DesignError, match="outside the measured lengths"):
        found.vth("nfet", 9.0)


@pytest.mark.parametrize("content", [None, "", "{}", '{"vth_v_um": {"nfet": {"1": 0.003}}}',
                                     '{"vth_v_um": {"nfet": {"1": 0.003, "2": -1}, "pfet": {"1": 0.005, "2": 0.005}}}'])
def test_missing_or_garbled_coefficients_fail(tmp_path, content):
    if content is not None:
        (tmp_path / mismatch.PATH_NAME).write_text(content)
    with pytest.raises(DesignError) as error:
        mismatch.Pelgrom(tmp_path)
    print(f"refused: {error.value}")


def test_icp_prediction_against_hand_calculation():
    # Hand: IBIAS into 20 reference fingers, 13 fingers on each output, so Icp = 10 uA x 13 / 20
    data = designpoint.read()["charge_pump"]
    fingers = data["fingers"]
    hand = data["ibias_ua"] * fingers["output"] / fingers["reference"]
    predicted = data["prediction"]["tt"]["icp_ua"]
    print(f"Icp at tt: predicted {predicted:.4f} uA, hand {hand:.4f} uA")
    assert hand == pytest.approx(6.5)
    assert predicted == pytest.approx(hand, rel=0.005)


def test_sigma_prediction_against_hand_calculation(every):
    # Hand: four devices, each contributing gm/ID times its Vth sigma; Pelgrom's A/sqrt(W L)
    corners, found, pelgrom = every
    design = chargepump.size(pump_targets(), corners, found, pelgrom, 6.5e-6, 6.5e-6)
    corner = spec.corner("tt")
    op = design.operating_point(corner, 0.9)
    devices = design.devices()
    table = found["tt"]
    parts = []
    for device, current, vds in ((devices["NO"], op["idn"], op["d_d"]), (devices["NO"], op["ip"], op["d_p"]),
                                 (devices["PO"], op["ip"], op["s_r"]), (devices["PO"], op["iup"], op["s_u"])):
        gm_id = table.for_current(device.kind, device.l, device.w, current, vds, 0.0, device.nf).gm_id
        parts.append(gm_id * pelgrom.vth(device.kind, device.l) / math.sqrt(device.w * device.l))
    hand = 100 * math.sqrt(sum(part ** 2 for part in parts))
    print(f"sigma at tt: tool {design.sigma(corner):.4f} %, hand {hand:.4f} %")
    assert design.sigma(corner) == pytest.approx(hand, rel=1e-9)
    assert design.sizing_sigma_pct <= design.sigma_target_pct


def test_sigma_target_just_past_its_limit(every):
    # A target just under the chosen design's sigma needs more area; one far under cannot be met
    corners, found, pelgrom = every
    targets = pump_targets()
    design = chargepump.size(targets, corners, found, pelgrom, 6.5e-6, 6.5e-6)
    area = design.nfinger.w * design.nfinger.l + design.pfinger.w * design.pfinger.l
    tighter = targets | {"mismatch_sigmas": targets["mismatch_sigmas"] * design.sigma_target_pct / design.sizing_sigma_pct * 1.01}
    smaller = chargepump.size(tighter, corners, found, pelgrom, 6.5e-6, 6.5e-6)
    print(f"sigma {design.sizing_sigma_pct:.4f} % at target {design.sigma_target_pct:.4f} %; "
          f"a 1 % tighter target gives {smaller.sizing_sigma_pct:.4f} %")
    assert smaller.sizing_sigma_pct < design.sizing_sigma_pct
    assert smaller.nfinger.w * smaller.nfinger.l + smaller.pfinger.w * smaller.pfinger.l != area
    with pytest.raises(DesignError, match="reach a mismatch sigma"):
        chargepump.size(targets | {"mismatch_sigmas": 10.0}, corners, found, pelgrom, 6.5e-6, 6.5e-6)


@pytest.mark.parametrize("nfet, pfet, worst", [
    ([1.0, 2.0], [2.0, 0.0], 6.0), ([2.0, 1.0], [0.0, 2.0], 6.0),
    ([3.0, 1.0], [0.0, 1.0], 6.0), ([1.0, 3.0], [1.0, 0.0], 6.0)])
def test_worst_variance_is_taken_corner_by_corner_in_either_order(nfet, pfet, worst):
    # Corner by corner, not the sum of each kind's own worst (which would be 8 in the first two cases)
    print(f"nfet {nfet}, pfet {pfet}: worst {chargepump.worst_variance(nfet, pfet)}")
    assert chargepump.worst_variance(nfet, pfet) == worst


def test_worst_variance_needs_every_corner():
    with pytest.raises(ValueError):
        chargepump.worst_variance([1.0, 2.0], [1.0])


@pytest.mark.parametrize("icp, message", [(6.25e-6, "not a whole number"), (0.0, "not a whole number")])
def test_icp_off_the_finger_grid_is_refused(every, icp, message):
    corners, found, pelgrom = every
    with pytest.raises(DesignError, match=message):
        chargepump.size(pump_targets(), corners, found, pelgrom, icp, 6.5e-6)


def test_committed_design_point_meets_its_own_targets():
    data = designpoint.read()["charge_pump"]
    print(f"sigma at the cold corners {data['sigma_cold_pct']} % against {data['sigma_target_pct']} %")
    assert data["sigma_cold_pct"] <= data["sigma_target_pct"]
    for name, figures in data["prediction"].items():
        assert figures["systematic_pct"] < 0.25, name
        assert 0.8 < figures["icp_ua"] / data["icp_ua"] < 1.2, name
