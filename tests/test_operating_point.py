"""Predicted bias of cap_multiplier against an ngspice operating point of its schematic."""

import re

import pytest

from achene_loop import designpoint, ngspice, spec
from conftest import ROOT

NETLIST = ROOT / "build/xschem/cap_multiplier.spice"


def operating_point(folder, corner, vdd, vmult, nodes, name="op"):
    """Node voltages, the VDD current and the current into the held VMULT, with TRIM tied to IREF."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run 'make netlists' first")
    data = designpoint.read()
    deck = "\n".join([
        "* cap_multiplier operating point", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f".include {NETLIST}",
        f"vdd vdd 0 {vdd}", f"ibias iref 0 {data['i0_ua']}u", f"vmult vmult 0 {vmult}",
        "xdut vdd 0 iref iref vmult cap_multiplier",
        ".control", "op", "print " + " ".join(f"v(xdut.{node})" for node in nodes) + " i(vdd) i(vmult)",
        ".endc", ".end", ""])
    log = ngspice.run(deck, folder, name)
    found = {node: float(re.search(rf"v\(xdut\.{node}\) = (\S+)", log)[1]) for node in nodes}
    found["supply"] = -float(re.search(r"i\(vdd\) = (\S+)", log)[1])
    # The source's surplus over MN1 flows from VMULT into the source's positive node, which ngspice
    # counts as positive
    found["error"] = float(re.search(r"i\(vmult\) = (\S+)", log)[1])
    return found


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_bias_matches_schematic_operating_point(tmp_path, corner_name):
    data = designpoint.read()
    corner = spec.corner(corner_name)
    predicted = data["prediction"][corner_name]
    nodes = {"v_a": "a", "v_d0": "d0", "v_d1": "d1", "vcasn": "vcasn"}
    found = operating_point(tmp_path, corner, corner.vdd, data["vmult"], nodes.values())
    for key, node in nodes.items():
        print(f"{corner_name} {key}: predicted {predicted[key]:.4f} V, ngspice {found[node]:.4f} V")
        assert found[node] == pytest.approx(predicted[key], abs=0.02), key

    # With TRIM on IREF the source supplies the error current beyond what the servo would leave
    supply = found["supply"] * 1e6
    nominal = predicted["supply_ua"] + predicted["error_ua"]
    print(f"{corner_name} VDD current: predicted {nominal:.1f} uA, ngspice {supply:.1f} uA")
    assert supply == pytest.approx(nominal, rel=0.05)


@pytest.mark.parametrize("corner_name, vdd", [("tt", 1.62), ("ff_hot", 1.62)])
def test_error_swing_over_vmult_against_schematic(tmp_path, corner_name, vdd):
    # The change of the DC error from VMULT = 0.4 to 1.4 V is what the servo follows; 25 % catches
    # a factor of 2 or a swapped sense
    data = designpoint.read()
    corner = spec.corner(corner_name)
    grid = data["supply"]["grid"][corner_name]
    ends = {vmult: operating_point(tmp_path, corner, vdd, vmult, ["a"], f"op{vmult:g}")["error"] for vmult in (0.4, 1.4)}
    simulated = (ends[1.4] - ends[0.4]) * 1e6
    predicted = grid[f"{vdd:g} V, 1.4 V"]["error_ua"] - grid[f"{vdd:g} V, 0.4 V"]["error_ua"]
    stored = data["supply"]["error_swing_ua"][f"{corner_name} {vdd:g} V"]
    print(f"{corner_name} at VDD {vdd} V: error {ends[0.4] * 1e6:+.2f} uA at 0.4 V and {ends[1.4] * 1e6:+.2f} uA at 1.4 V; "
          f"swing ngspice {simulated:+.2f} uA, tool {predicted:+.2f} uA")
    assert predicted == pytest.approx(stored, abs=1e-5)
    assert predicted == pytest.approx(simulated, rel=0.25)
