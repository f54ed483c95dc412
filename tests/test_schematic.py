"""Sizes and figures written into the drawn sheets."""

import copy
import json

import pytest

from achene_loop import schematic
from achene_loop.spec import DesignError
from conftest import ROOT

DESIGN = json.loads((ROOT / "design/cp_filter.json").read_text())
SHEET = (ROOT / "xschem/charge_pump.sch").read_text()


def rewrite(text, data=DESIGN, cell="charge_pump"):
    return schematic.sized_sheet(text, data, cell, "test.sch")


def test_committed_sheets_are_unchanged_by_a_rewrite():
    for cell in ("cap_multiplier", "charge_pump", "dc_servo", "cp_filter"):
        text = (ROOT / f"xschem/{cell}.sch").read_text()
        print(f"rewriting {cell}")
        assert rewrite(text, cell=cell) == text


def test_new_sizes_change_only_the_sized_attributes():
    # Double the UP source: its line changes, every wire, label and other device stays as drawn
    data = copy.deepcopy(DESIGN)
    data["charge_pump"]["devices"]["PO"]["w"] *= 2
    new = rewrite(SHEET, data).splitlines()
    old = SHEET.splitlines()
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    print("changed lines:", *[b[:90] for _, b in changed], sep="\n    ")
    assert len(old) == len(new)
    assert {line.split("name=")[1].split()[0] for _, line in changed} == {"MPR", "MPU"}
    assert all(f"W={2 * DESIGN['charge_pump']['devices']['PO']['w']:g} " in line for _, line in changed)


def test_figures_follow_the_design_point():
    data = copy.deepcopy(DESIGN)
    data["charge_pump"]["prediction"]["tt"]["vcn"] = 0.8
    assert "T {VCN 0.800 V at tt}" in rewrite(SHEET, data)


def test_sheet_that_lacks_an_instance_fails():
    text = "\n".join(line for line in SHEET.splitlines() if "name=MNR " not in line) + "\n"
    with pytest.raises(DesignError, match="lacks the design point's instances MNR"):
        rewrite(text)


def test_instance_unknown_to_the_design_point_fails():
    line = next(line for line in SHEET.splitlines() if "name=MNR " in line)
    text = SHEET + line.replace("name=MNR ", "name=MNEXTRA ") + "\n"
    with pytest.raises(DesignError, match="instance MNEXTRA is not in the design point"):
        rewrite(text)


def test_instance_drawn_twice_fails():
    line = next(line for line in SHEET.splitlines() if "name=MNR " in line)
    with pytest.raises(DesignError, match="MNR is drawn twice"):
        rewrite(SHEET + line + "\n")


def test_instance_drawn_as_the_other_kind_fails():
    line = next(line for line in SHEET.splitlines() if "name=MNR " in line)
    text = SHEET.replace(line, line.replace("nfet_01v8.sym", "pfet_01v8.sym"))
    with pytest.raises(DesignError, match="MNR is drawn as sky130_fd_pr/pfet_01v8.sym"):
        rewrite(text)


def test_unknown_annotation_fails():
    with pytest.raises(DesignError, match="annotation cp_nothing"):
        rewrite(SHEET + "T {x} 0 0 0 0 0.3 0.3 {annotation=cp_nothing}\n")


def test_missing_sheet_fails(tmp_path):
    with pytest.raises(DesignError, match="no drawn sheet for cap_multiplier"):
        schematic.write(DESIGN, tmp_path / "out", tmp_path)


TOP = (ROOT / "xschem/cp_filter.sch").read_text()


def test_top_sheet_takes_the_resistor_length_from_the_design_point():
    data = copy.deepcopy(DESIGN)
    data["cp_filter"]["resistor"]["l"] = 12.34
    changed = [line for line in rewrite(TOP, data, "cp_filter").splitlines() if line not in TOP.splitlines()]
    print(*changed, sep="\n")
    # The resistor's L and the figure on the sheet that names its size, and nothing else
    assert len(changed) == 2
    assert any("name=R1 L=12.34 " in line for line in changed)
    assert any(line.startswith("T {R ") and "1.41 x 12.34 um" in line for line in changed)


def test_top_sheet_without_its_resistor_fails():
    text = "\n".join(line for line in TOP.splitlines() if "name=R1 " not in line)
    with pytest.raises(DesignError, match="lacks the design point's instances R1"):
        rewrite(text, cell="cp_filter")


def test_top_sheet_with_an_unknown_resistor_fails():
    with pytest.raises(DesignError, match="resistor R2 is not in the design point"):
        rewrite(TOP.replace("name=R1 ", "name=R2 "), cell="cp_filter")
