"""Bad inputs fail with a clear message and write nothing."""

import shutil

import pytest

from conftest import CASES, ROOT, TABLES, copy_tables, tool


def test_missing_corner_table_fails_and_writes_nothing(tables_folder, tmp_path):
    partial = copy_tables(tmp_path / "tables", skip=("ss_hot",))
    output = tmp_path / "out" / "cp_filter.json"
    output.parent.mkdir()
    done = tool("size", "--tables", partial, "--output", output)
    print(done.stderr)
    assert done.returncode != 0
    assert "ss_hot.npz: no device table" in done.stderr
    assert list(output.parent.iterdir()) == []


def test_garbled_targets_fail_and_write_nothing(tables_folder, tmp_path):
    output = tmp_path / "cp_filter.json"
    for case, words in (("garbled.targets.toml", "not valid TOML"), ("incomplete.targets.toml", "lacks"),
                        ("no_pump.targets.toml", "no [charge_pump] table")):
        done = tool("size", "--targets", CASES / case, "--output", output)
        print(done.stderr)
        assert done.returncode != 0 and words in done.stderr
        assert "Traceback" not in done.stderr
        assert list(tmp_path.iterdir()) == []


def test_corner_not_in_limits_fails_and_writes_nothing(tmp_path):
    done = tool("tables", "--corner", "nosuch", "--tables", tmp_path)
    print(done.stderr)
    assert done.returncode != 0 and "corner 'nosuch' is not in" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_kit_not_on_this_machine_is_refused(tmp_path):
    done = tool("--limits", CASES / "nokit.limits.toml", "tables", "--tables", tmp_path)
    print(done.stderr)
    assert done.returncode != 0 and "kit 'nokit' is not supported" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_stale_table_is_refused(tables_folder, tmp_path):
    # A table swept at another temperature than the locked corner's
    stale = copy_tables(tmp_path / "tables")
    shutil.copy(TABLES / "tt_hot.npz", stale / "tt.npz")
    output = tmp_path / "cp_filter.json"
    done = tool("size", "--tables", stale, "--output", output)
    print(done.stderr)
    assert done.returncode != 0 and "was swept for" in done.stderr
    assert not output.exists()


def test_inconsistent_design_point_is_rejected(tmp_path):
    # M = 9 with 19 MN1 units, as a design point left over from another ratio
    text = (ROOT / "design/cp_filter.json").read_text().replace('"ratio": 19,', '"ratio": 9,', 1)
    path = tmp_path / "cp_filter.json"
    path.write_text(text)
    done = tool("layout", "--design", path, "--output", tmp_path / "cp_filter.tcl")
    print(done.stderr)
    assert done.returncode != 0 and "inconsistent with M = 9" in done.stderr
    assert not (tmp_path / "cp_filter.tcl").exists()


@pytest.mark.parametrize("row, words", [
    ({"name": "impedance_phase_supply", "min": 60}, "lacks its min or its VDD and VMULT"),
    ({"name": "impedance_phase_supply", "at": {"vdd": [1.62], "vmult": [1.4]}}, "lacks its min"),
    ({"name": "impedance_phase_supply", "min": 60, "at": {"vdd": "x", "vmult": [1.4]}}, "lacks its min"),
    ({"name": "impedance_phase_supply", "min": 60, "at": {"vdd": [], "vmult": [1.4]}}, "no VDD or VMULT"),
    ({"name": "impedance_phase", "min": 60}, "no row 'impedance_phase_supply'")])
def test_supply_row_missing_or_garbled_is_refused(row, words):
    from achene_loop import cli
    from achene_loop.spec import DesignError
    with pytest.raises(DesignError, match=words):
        cli._supply({"spec": [row]})


def test_supply_row_is_read():
    from achene_loop import cli
    row = {"name": "impedance_phase_supply", "min": 60, "at": {"vdd": [1.62, 1.98], "vmult": [0.4, 1.4]}}
    assert cli._supply({"spec": [row]}) == {"limit": 60.0, "vdd": [1.62, 1.98], "vmult": [0.4, 1.4]}
