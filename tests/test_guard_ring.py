"""Guard-ring check of the charge pump's transistors in the GDS."""

import importlib.util
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

BUILT = ROOT / "build/gds/charge_pump.gds"
MAGICRC = "/opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc"
FOUND = re.compile(r"found (\d+) nfet and (\d+) pfet gates")

spec = importlib.util.spec_from_file_location("guard_ring_draw", CASES / "guard_ring/draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def check(gds, cell="guard_test"):
    """Run the check from the project root and return the finished process."""
    command = [sys.executable, "checks/guard_ring.py", str(gds), "--cell", cell]
    print(f"running {' '.join(command[1:])}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr, flush=True)
    assert "Traceback" not in done.stderr
    return done


def drawn(tmp_path, name):
    print(f"drawing {name}", flush=True)
    return draw.draw(name, tmp_path / f"{name}.gds")


def test_closed_rings_pass(tmp_path):
    done = check(drawn(tmp_path, "closed"))
    assert done.returncode == 0 and "guard_ring: PASS" in done.stdout


def test_gap_just_wider_than_a_contact_fails(tmp_path):
    # A 0.2 um gap, against the 0.17 um licon, opens the top side of the nfet's ring at x = 1 um
    done = check(drawn(tmp_path, "gap"))
    assert done.returncode == 1
    assert "nfet gate at (0.800, 0.000) to (1.200, 2.000) um not inside a closed" in done.stdout
    assert "gap in the p+ substrate ring at (0.900, 3.500) to (1.100, 4.000) um" in done.stdout


def test_ring_around_the_nfets_but_not_one_pfet_fails(tmp_path):
    done = check(drawn(tmp_path, "pfet_outside"))
    assert done.returncode == 1
    assert "found 2 nfet and 2 pfet gates" in done.stdout
    assert "pfet gate at (22.800, 0.000) to (23.200, 2.000) um not inside" in done.stdout
    assert "FAIL: 1 of 4 gates" in done.stdout


@pytest.mark.parametrize("name, unringed", [("ringed_first", "(10.800, 0.000)"), ("ringed_last", "(0.800, 0.000)")])
def test_one_ringed_one_not_fails_in_either_order(tmp_path, name, unringed):
    done = check(drawn(tmp_path, name))
    assert done.returncode == 1
    assert f"nfet gate at {unringed}" in done.stdout and "FAIL: 1 of 2 gates" in done.stdout


def test_ring_on_the_wrong_net_fails(tmp_path):
    done = check(drawn(tmp_path, "wrong_net"))
    assert done.returncode == 1 and "closed only by tap on VDD, not VSS" in done.stdout


def test_cell_without_transistors_fails(tmp_path):
    done = check(drawn(tmp_path, "empty"))
    assert done.returncode == 1 and "holds no transistor" in done.stdout


@pytest.mark.parametrize("content, words", [(None, "not found"), (b"", "not a GDS file"),
                                            (b"garbled text, not a layout\n", "not a GDS file"),
                                            (b"\x00\x06\x00\x02\x02\x58\x00\x1c", "cannot be read")])
def test_missing_empty_or_garbled_gds_fails(tmp_path, content, words):
    path = tmp_path / "input.gds"
    if content is not None:
        path.write_bytes(content)
    done = check(path)
    assert done.returncode == 2 and "cannot read input" in done.stdout and words in done.stdout


def test_unknown_cell_fails(tmp_path):
    done = check(drawn(tmp_path, "closed"), cell="charge_pump")
    assert done.returncode == 2 and "holds no cell charge_pump" in done.stdout


def test_built_charge_pump_passes():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: run 'make gds' first")
    done = check(BUILT, cell="charge_pump")
    assert done.returncode == 0 and "guard_ring: PASS" in done.stdout


def test_device_count_against_magic_extraction(tmp_path):
    # A second reading of the same layout: Magic's own flat extraction, parallel fingers kept apart
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: run 'make gds' first")
    script = tmp_path / "extract.tcl"
    script.write_text(f"gds read {BUILT}\nload charge_pump\nextract all\next2spice lvs\next2spice hierarchy off\n"
                      "ext2spice merge none\next2spice\nquit -noprompt\n")
    print("extracting the built charge_pump with Magic", flush=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)], cwd=tmp_path,
                   capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    netlist = (tmp_path / "charge_pump.spice").read_text()
    magic = {kind: len(re.findall(rf"^X\S* .* sky130_fd_pr__{kind}_01v8 ", netlist, re.M)) for kind in ("nfet", "pfet")}
    found = FOUND.search(check(BUILT, cell="charge_pump").stdout)
    counted = {"nfet": int(found[1]), "pfet": int(found[2])}
    print(f"guard-ring check {counted}, Magic {magic}")
    assert counted == magic and counted["nfet"] > 0
