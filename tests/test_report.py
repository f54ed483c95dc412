"""The short report and the loop filter's plots of a sign-off run."""

import json
import shutil

import pytest

from conftest import CASES, tool

RUN = CASES / "signoff_run"
LEAST = "results: wrote {folder}/loop_impedance.png and {folder}/loop_bode.png, the open loop of run {run} at VCTRL = {vctrl} V"


def results(tmp_path, run=RUN):
    output, plots = tmp_path / "results.md", tmp_path / "plots"
    done = tool("results", "--signoff-run", run, "--output", output, "--plots", plots, "--name", "a run written for this test")
    print(done.stdout, done.stderr)
    return done, output, plots


def test_report_names_the_run_and_holds_the_table(tmp_path):
    done, output, plots = results(tmp_path)
    assert done.returncode == 0
    text = output.read_text()
    assert "from a run written for this test" in text
    assert "The run's verdict was OPEN. Only SIGNOFF PASS is signed off" in text
    assert "Checks: drc pass, spec open." in text
    assert "| 62.5 | deg | ss_hot |" in text
    for name in ("loop_impedance.png", "loop_bode.png"):
        assert (plots / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    # The Bode plot is of the least margin over every run and VCTRL: 53.4 deg at ff_hot, 0.9 V
    assert LEAST.format(folder=plots, run="ff_hot_fref_mhz_8_kvco_mhz_100", vctrl="0.9") in done.stdout


@pytest.mark.parametrize("least", [("tt_fref_mhz_8_kvco_mhz_200", "0.40"), ("ff_hot_fref_mhz_8_kvco_mhz_100", "0.40")])
def test_bode_of_the_least_margin_in_either_place(tmp_path, least):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    name, vctrl = least
    path = run / "spec/cpf_loop" / name / "cpf_loop.json"
    record = json.loads(path.read_text())
    record["vctrl"][vctrl]["margin_deg"] = 47.0
    path.write_text(json.dumps(record))
    done, _, plots = results(tmp_path, run)
    assert done.returncode == 0
    assert LEAST.format(folder=plots, run=name, vctrl="0.4") in done.stdout


def test_missing_run_fails_and_writes_nothing(tmp_path):
    done, output, plots = results(tmp_path, tmp_path / "nothing")
    assert done.returncode != 0 and "holds no sign-off report" in done.stderr
    assert not output.exists() and not plots.exists()


def test_garbled_report_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text("{ not json")
    (run / "spec/table.md").write_text("| Row |\n")
    done, output, _ = results(tmp_path, run)
    assert done.returncode != 0 and "Traceback" not in done.stderr
    assert not output.exists()


def test_run_without_cpf_loop_fails_and_writes_nothing(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.rmtree(run / "spec/cpf_loop")
    done, output, plots = results(tmp_path, run)
    assert done.returncode != 0 and "holds no cpf_loop.json" in done.stderr
    assert not output.exists() and not plots.exists()


@pytest.mark.parametrize("change, words", [
    (lambda record: record.pop("kvco_hz"), "lacks kvco_hz"),
    (lambda record: record["vctrl"]["0.40"]["impedance"].pop(), "points of impedance for"),
    (lambda record: record["vctrl"]["0.90"].pop("open_loop"), "unreadable cpf_loop record"),
    (lambda record: record.update(kvco_hz="high"), "unreadable cpf_loop record"),
    (lambda record: record["vctrl"]["0.40"].update(margin_deg="wide"), "unreadable cpf_loop record"),
    (lambda record: record.update(vctrl={}), "lacks its points")])
def test_garbled_cpf_loop_record_fails(tmp_path, change, words):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    path = run / "spec/cpf_loop/tt_fref_mhz_8_kvco_mhz_200/cpf_loop.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    done, output, _ = results(tmp_path, run)
    assert done.returncode != 0 and words in done.stderr and "Traceback" not in done.stderr
    assert not output.exists()
