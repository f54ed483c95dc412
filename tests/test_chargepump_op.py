"""Predicted bias of charge_pump against an ngspice operating point of its schematic."""

import re

import pytest

from achene_loop import designpoint, ngspice, spec
from conftest import ROOT

NETLIST = ROOT / "build/xschem/charge_pump.spice"


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
def test_bias_matches_schematic_operating_point(tmp_path, corner_name):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run 'make netlists' first")
    data = designpoint.read()["charge_pump"]
    corner = spec.corner(corner_name)
    predicted = data["prediction"][corner_name]
    nodes = {"vcn": "xdut.vcn", "vcp": "xdut.vcp", "v_ibias": "ibias", "v_pr": "xdut.pr"}
    deck = "\n".join([
        "* charge_pump operating point", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f".include {NETLIST}",
        f"vdd vdd 0 {corner.vdd}", f"ibias vdd ibias {data['ibias_ua']}u", "vup up 0 0", "vdn dn 0 0",
        "vctrl vctrl 0 0.9", "vimult imult 0 1.2",
        "xdut vdd 0 ibias up dn vctrl imult charge_pump",
        ".control", "op", "print " + " ".join(f"v({node})" for node in nodes.values()) + " i(vdd) i(vimult)",
        ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "op")
    for key, node in nodes.items():
        value = float(re.search(rf"v\({re.escape(node)}\) = (\S+)", log)[1])
        print(f"{corner_name} {key}: predicted {predicted[key]:.4f} V, ngspice {value:.4f} V")
        assert value == pytest.approx(predicted[key], abs=0.03), key

    # VDD carries every branch but the reference, which the bench's IBIAS source adds
    supply = -float(re.search(r"i\(vdd\) = (\S+)", log)[1]) * 1e6
    print(f"{corner_name} VDD plus IBIAS: predicted {predicted['supply_ua']:.1f} uA, ngspice {supply:.1f} uA")
    assert supply == pytest.approx(predicted["supply_ua"], rel=0.1)

    # The multiplier's bias output sinks I0
    imult = -float(re.search(r"i\(vimult\) = (\S+)", log)[1]) * 1e6
    print(f"{corner_name} IMULT: {imult:.3f} uA against I0 = {data['imult_ua']} uA")
    assert imult == pytest.approx(data["imult_ua"], rel=0.02)


@pytest.mark.parametrize("corner_name", ["ss_cold", "tt"])
@pytest.mark.parametrize("end, device, kind", [("buffer_low_v", "xmbnt", "nfet"), ("buffer_high_v", "xmbpt", "pfet")])
def test_buffer_range_ends_against_schematic(tmp_path, corner_name, end, device, kind):
    # At the predicted end of an input pair's range, with VDD = 1.62 V, the pair's tail sits at the
    # edge of saturation: its VDS equals its Vdsat in ngspice
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run 'make netlists' first")
    data = designpoint.read()["charge_pump"]
    corner = spec.corner(corner_name)
    vctrl = data["prediction"][corner_name][end]
    saves = [f"@m.xdut.{device}.msky130_fd_pr__{kind}_01v8[{quantity}]" for quantity in ("vds", "vdsat")]
    deck = "\n".join([
        "* charge_pump buffer tail", *ngspice.model_lines(corner), f".temp {corner.temp:g}", f".include {NETLIST}",
        "vdd vdd 0 1.62", f"ibias vdd ibias {data['ibias_ua']}u", "vup up 0 0", "vdn dn 0 0",
        f"vctrl vctrl 0 {vctrl}", "vimult imult 0 1.2", "xdut vdd 0 ibias up dn vctrl imult charge_pump",
        ".control", "save " + " ".join(saves), "op", "print " + " ".join(saves), ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "tail")
    vds, vdsat = (abs(float(value)) for value in re.findall(r"\] = (\S+)", log))
    print(f"{corner_name} {end} at VCTRL {vctrl:.3f} V: tail VDS {vds:.4f} V, Vdsat {vdsat:.4f} V")
    assert vds == pytest.approx(vdsat, abs=0.02)
