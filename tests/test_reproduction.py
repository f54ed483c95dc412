"""The committed generated files are what their generators make now."""

from conftest import ROOT, tool

CELLS = ("cap_multiplier", "charge_pump", "dc_servo", "cp_filter")


def test_design_point_reproduces(tables_folder, tmp_path):
    # Loop values first, then the sizing that reads them, as 'make design' runs them
    output = tmp_path / "cp_filter.json"
    for step in (("loop", "--output", output), ("size", "--loop", output, "--output", output)):
        done = tool(*step)
        print(done.stdout[-2000:], done.stderr)
        assert done.returncode == 0
    for name in ("cp_filter.json", "cp_filter.params.spice"):
        print(f"comparing design/{name}")
        assert (tmp_path / name).read_text() == (ROOT / "design" / name).read_text(), f"design/{name} is stale: run 'make design'"


def test_schematic_and_layout_parameters_reproduce(tmp_path):
    assert tool("schematic", "--folder", tmp_path).returncode == 0
    assert tool("layout", "--output", tmp_path / "cp_filter.tcl").returncode == 0
    made_files = [(f"{cell}.{kind}", f"xschem/{cell}.{kind}") for cell in CELLS for kind in ("sch", "sym")]
    for made, committed in made_files + [("cp_filter.tcl", "design/cp_filter.tcl")]:
        print(f"comparing {committed}")
        assert (tmp_path / made).read_text() == (ROOT / committed).read_text(), f"{committed} is stale: run 'make design'"


def test_generated_files_name_their_generator():
    for path in ["design/cp_filter.json", "design/cp_filter.params.spice", "design/cp_filter.tcl"] + [
            f"xschem/{cell}.sym" for cell in CELLS]:
        first = (ROOT / path).read_text().split("\n", 1)[0]
        print(f"{path}: {first}")
        assert "achene-loop" in first and "do not edit" in first


def test_drawn_sheets_say_that_the_tool_writes_their_sizes():
    for cell in CELLS:
        text = (ROOT / f"xschem/{cell}.sch").read_text()
        print(f"xschem/{cell}.sch: {text.splitlines()[0]}")
        assert "placed once by a script that is not kept; achene-loop schematic writes the sizes" in text
        assert text.count("\nN ") > 50, "a sheet of labels alone is not a wired drawing"
