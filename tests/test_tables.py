"""Device tables against a direct operating point."""

import re

import pytest

from achene_loop import ngspice, spec, tables


@pytest.mark.parametrize("device, vgs, vds", [("nfet", 0.71, 0.93), ("pfet", 0.88, 0.47)])
def test_table_point_matches_operating_point(tables_folder, tmp_path, device, vgs, vds):
    corner = spec.corner("tt")
    table = tables.load([corner], tables_folder)["tt"]
    looked_up = table.at(device, 0.5, tables.WIDTH, vgs, vds)

    # Second simulation: one device at the same bias, off the table's grid
    sign = 1 if device == "nfet" else -1
    deck = "\n".join([
        "* one operating point", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}",
        f"x1 d g 0 0 sky130_fd_pr__{device}_01v8 w={tables.WIDTH:g} l=0.5 nf=1 mult=1 m=1",
        ".control", "op", f"print @m.x1.msky130_fd_pr__{device}_01v8[id] @m.x1.msky130_fd_pr__{device}_01v8[gm]",
        ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "op")
    current = abs(float(re.search(r"\[id\] = (\S+)", log)[1]))
    gm = float(re.search(r"\[gm\] = (\S+)", log)[1])
    print(f"{device}: table ID {looked_up.id:.4g} A, gm {looked_up.gm:.4g} S; op ID {current:.4g} A, gm {gm:.4g} S")
    assert looked_up.id == pytest.approx(current, rel=0.05)
    assert looked_up.gm == pytest.approx(gm, rel=0.05)


def test_current_lookup_inverts_table(tables_folder):
    table = tables.load([spec.corner("ss_hot")], tables_folder)["ss_hot"]
    bias = table.for_current("nfet", 0.5, 10.0, 3.5e-6, 0.9)
    print(f"VGS for 3.5 uA: {bias.vgs:.4f} V, gm/ID {bias.gm_id:.2f}")
    assert table.at("nfet", 0.5, 10.0, bias.vgs, 0.9).id == pytest.approx(3.5e-6, rel=0.01)
    assert 10 < bias.gm_id < 25


def test_mim_fit_matches_kit_parameters(tables_folder):
    # Nominal MiM: 2 fF/um2 on sides grown by 0.15 um, from the kit's parameters_cap_nom
    table = tables.load([spec.corner("tt")], tables_folder)["tt"]
    print(f"tt MiM: {table.mim}")
    assert table.mim_capacitance(25.0, 25.0) == pytest.approx(2e-15 * 25.15 ** 2, rel=1e-3)


def test_unknown_length_is_refused(tables_folder):
    table = tables.load([spec.corner("tt")], tables_folder)["tt"]
    with pytest.raises(spec.DesignError, match="not in the tables"):
        table.at("nfet", 0.45, 1.0, 0.7, 0.9)
