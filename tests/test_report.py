"""The short report of a sign-off run."""

from conftest import CASES, tool


def test_report_names_the_run_and_holds_the_table(tmp_path):
    output = tmp_path / "results.md"
    done = tool("results", "--signoff-run", CASES / "signoff_run", "--output", output, "--name", "a run written for this test")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    text = output.read_text()
    assert "from a run written for this test" in text
    assert "The run's verdict was OPEN. Only SIGNOFF PASS is signed off" in text
    assert "Checks: drc pass, spec open." in text
    assert "| 62.5 | deg | ss_hot |" in text


def test_missing_run_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "results.md"
    done = tool("results", "--signoff-run", tmp_path / "nothing", "--output", output)
    print(done.stderr)
    assert done.returncode != 0 and "holds no sign-off report" in done.stderr
    assert not output.exists()


def test_garbled_report_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text("{ not json")
    (run / "spec/table.md").write_text("| Row |\n")
    output = tmp_path / "results.md"
    done = tool("results", "--signoff-run", run, "--output", output)
    print(done.stderr)
    assert done.returncode != 0 and "Traceback" not in done.stderr
    assert not output.exists()
