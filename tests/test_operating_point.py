"""Predicted bias of cap_multiplier against an ngspice operating point of its schematic."""

import re

import pytest

from achene_loop import designpoint, ngspice, spec
from conftest import ROOT

NETLIST = ROOT / "build/xschem/cap_multiplier.spice"


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_bias_matches_schematic_operating_point(tmp_path, corner_name):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run 'make netlists' first")
    data = designpoint.read()
    corner = spec.corner(corner_name)
    predicted = data["prediction"][corner_name]
    nodes = {"v_a": "a", "v_d0": "d0", "v_d1": "d1", "vcasn": "vcasn", "vcasp": "vcasp"}
    deck = "\n".join([
        "* cap_multiplier operating point", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f".include {NETLIST}",
        f"vdd vdd 0 {corner.vdd}", f"ibias iref 0 {data['i0_ua']}u", f"vmult vmult 0 {data['vmult']}",
        "xdut vdd 0 iref iref vmult cap_multiplier",
        ".control", "op", "print " + " ".join(f"v(xdut.{node})" for node in nodes.values()) + " i(vdd)",
        ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "op")
    for key, node in nodes.items():
        value = float(re.search(rf"v\(xdut\.{node}\) = (\S+)", log)[1])
        print(f"{corner_name} {key}: predicted {predicted[key]:.4f} V, ngspice {value:.4f} V")
        assert value == pytest.approx(predicted[key], abs=0.02), key

    # VDD carries every branch but the reference, which IBIAS takes out
    supply = -float(re.search(r"i\(vdd\) = (\S+)", log)[1]) * 1e6
    print(f"{corner_name} VDD current: predicted {predicted['supply_ua']:.1f} uA, ngspice {supply:.1f} uA")
    assert supply == pytest.approx(predicted["supply_ua"], rel=0.05)
