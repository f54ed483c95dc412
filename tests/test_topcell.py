"""The top cell's zero resistor: its length against a second simulation and the plan's figure."""

import re

import pytest

from achene_loop import designpoint, ngspice, spec, topcell
from achene_loop.spec import DesignError


def test_resistor_at_its_length_reads_the_loops_r(tmp_path):
    # A second run: the kit's res_xhigh_po_1p41 at the committed length, alone at tt, reads the
    # loop's R within 0.1 %
    data = designpoint.read()
    resistor, target = data["cp_filter"]["resistor"], data["loop"]["r_kohm"] * 1e3
    corner = spec.corner("tt")
    deck = "\n".join(["* R at its length", *ngspice.model_lines(corner), f".temp {corner.temp:g}", "v1 a 0 0.1",
                      f"xr a 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={resistor['l']} mult=1 m=1",
                      ".control", "op", "print 0.1/(-i(v1))", ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "resistor")
    value = float(re.search(r"0\.1/\(-i\(v1\)\) = (\S+)", log)[1])
    print(f"R at L = {resistor['l']} um: {value:.1f} ohm against {target:.1f} ohm")
    assert value == pytest.approx(target, rel=1e-3)


def test_resistor_per_um_against_the_plan():
    # The plan reads 14.82 kOhm for 1.41 um by 10 um: ends plus 10 um of body
    resistor = designpoint.read()["cp_filter"]["resistor"]
    at_ten = resistor["ends_ohm"] + 10 * resistor["ohm_per_um"]
    print(f"10 um: {at_ten:.1f} ohm")
    assert at_ten == pytest.approx(14820, rel=0.002)


def test_resistor_probe_without_values_fails(monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: "no values here\n")
    with pytest.raises(DesignError, match="printed no values"):
        topcell.resistor_length(16000, spec.corner("tt"))
