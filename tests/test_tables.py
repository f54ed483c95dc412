"""Device tables against a direct operating point."""

import json
import re

import numpy as np
import pytest

from achene_loop import ngspice, spec, tables


# Quantities compared, with the relative error allowed; gds is steep in VDS between grid lines
TOLERANCES = {"id": 0.05, "gm": 0.05, "gds": 0.15, "vth": 0.02, "vdsat": 0.05, "cgg": 0.05, "ibd": 0.05}


@pytest.mark.parametrize("device, width, vgs, vds, vsb, corner_name", [
    ("nfet", 5.0, 0.71, 0.93, 0.0, "tt"), ("pfet", 5.0, 0.88, 0.47, 0.0, "tt"), ("nfet", 0.9, 0.83, 0.21, 0.0, "tt"),
    # Below threshold between two VSB grid lines, where the current and gm are blended in log, and
    # hot, where the drain junction's current is tens of pA
    ("nfet", 3.0, 0.31, 0.6, 0.55, "tt"), ("pfet", 3.0, 0.52, 0.6, 0.73, "ff_hot")])
def test_table_point_matches_operating_point(tables_folder, tmp_path, device, width, vgs, vds, vsb, corner_name):
    corner = spec.corner(corner_name)
    table = tables.load([corner], tables_folder)[corner_name]
    looked_up = table.at(device, 0.5, width, vgs, vds, vsb)

    # Second simulation: one device at the same bias, off the table's grid
    sign = 1 if device == "nfet" else -1
    deck = "\n".join([
        "* one operating point", *ngspice.model_lines(corner), f".temp {corner.temp:g}",
        f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}", f"vb b 0 {-sign * vsb}",
        f"x1 d g 0 b sky130_fd_pr__{device}_01v8 w={width:g} l=0.5 nf=1 ad={width * 0.29:g} as={width * 0.29:g} "
        f"pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g} nrd={0.29 / width:g} nrs={0.29 / width:g} mult=1 m=1",
        ".control", "op", "print " + " ".join(f"@m.x1.msky130_fd_pr__{device}_01v8[{name}]" for name in TOLERANCES),
        ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "op")
    for name, tolerance in TOLERANCES.items():
        simulated = abs(float(re.search(rf"\[{name}\] = (\S+)", log)[1]))
        value = getattr(looked_up, name)
        print(f"{device} W={width}: {name} table {value:.4g}, operating point {simulated:.4g}")
        assert value == pytest.approx(simulated, rel=tolerance), name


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


def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(spec.DesignError, match="unreadable device table"):
        tables.Table(path)


@pytest.mark.parametrize("change", ["quantities", "vsb"])
def test_table_swept_for_another_grid_is_refused(tables_folder, tmp_path, change):
    # A table from before the junction current and the wider VSB sweep, made by editing the real one's record
    with np.load(tables_folder / "tt.npz") as data:
        arrays = {name: data[name] for name in data.files}
    meta = json.loads(str(arrays["meta"]))
    if change == "quantities":
        meta["quantities"] = [name for name in meta["quantities"] if name != "ibd"]
    else:
        meta["vsb"] = meta["vsb"][:3]
    arrays["meta"] = np.array(json.dumps(meta))
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    with pytest.raises(spec.DesignError, match="run 'achene-loop tables' again"):
        tables.Table(path)
    # The real one is read
    tables.Table(tables_folder / "tt.npz")


@pytest.mark.parametrize("device, width, vds, fingers", [("nfet", 3.0, 0.6, 1), ("pfet", 12.0, 1.1, 4)])
def test_junction_lookup_matches_the_bias_at_zero_gate(tables_folder, device, width, vds, fingers):
    # The fast junction lookup is the drain junction's current of a full bias at VGS = 0 and VSB = 0,
    # whose ibd is held against ngspice in test_table_point_matches_operating_point
    table = tables.load([spec.corner("ff_hot")], tables_folder)["ff_hot"]
    fast = table.junction(device, 0.5, width, vds, fingers)
    full = table.at(device, 0.5, width, 0.0, vds, 0.0, fingers).ibd
    assert fast > 0 and fast == pytest.approx(full, rel=1e-9)
